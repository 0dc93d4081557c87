Droop monitor datasheet
=======================

The droop monitor watches the core rail of an accelerator die in IHP SG13G2 and reports every crossing
of eight fixed thresholds, 40 mV apart from 0.96 V to 1.24 V. It gives you two views of each crossing.
The eight thermometer lines THERM0 to THERM7 follow the rail's crossings, with the latency given
under `Line latency on a ramp`_, and are meant for your time-to-digital converter (TDC), which stamps
them directly. Beside them, the
synchronous logic turns the lines into one strobe per crossing with a 3-bit level code and a direction
bit, on your 250 MHz clock. It also counts crossings per level and direction: on the rail, for a
droop histogram over a window as long as you like, or on the pad in test mode.

The main figure is the spread of the comparators' delay over overdrive (dispersion), because every
picosecond of it is timing error in your droop records.

.. code-block:: text

   RAIL --10 ohm--> divider --> input_mux --CMP_IN--+--> comparator 0 --THERM0--+--> your TDC
                        PAD --> ^                   +--> comparator 1 --THERM1--+
                    MUX_SEL ----+                   :         ...               +--> droop_logic --> STROBE, CODE, DIR, OVERFLOW
   REFT, REFB --> ladder --> TAP0..TAP7, one to each comparator                 |    TEST_EN, COUNT_EN, CLK, RST_N, COUNT_ADDR --> COUNT_DATA
   IBIAS 20 uA --> bias_mirror --> NBIAS, BIAS_OK ------------------------------+

How it works
------------

A resistive divider scales the rail by 2/3, and a transmission-gate mux passes it, or the analog test
pad in test mode, to the eight comparators as CMP_IN. A resistor ladder between REFB (0.640 V) and
REFT (0.827 V) gives comparator k its threshold, TAPk = 0.640 V + 26.67 mV k, which is the rail
threshold 0.96 V + 40 mV k. THERMk is high while the rail is above threshold k.

Each comparator is a continuous-time two-stage design with an NMOS input pair, a PMOS mirror load, a
PMOS common-source second stage and a tapered output buffer. A variable driving-current block lifts
the first-stage output towards the trip while it is far from it, and gives nothing at the trip, so a
small overdrive does not start from far away and the delay spreads less over overdrive.

The logic samples the lines through two-flop synchronisers. Each clock, every line that changed
becomes an event (level and direction), queued in level order in a 16-entry queue, and one event
leaves the queue per clock as one strobe. A droop through all eight thresholds therefore gives codes
7 down to 0 with DIR low, and the recovery 0 up to 7 with DIR high.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - analog supply, 1.08 to 1.32 V, and ground
   * - RAIL
     - input
     - the monitored rail, 0.92 to 1.26 V
   * - PAD
     - input
     - analog test input, 0.60 to 0.87 V, selected by MUX_SEL
   * - REFT, REFB
     - input
     - ladder references, 0.82667 V and 0.64000 V
   * - IBIAS
     - input
     - bias current, 20 uA into the array (sourced from VDDA)
   * - THERM0 to THERM7
     - output
     - thermometer lines at VDDA levels, each for one TDC input (sg13g2_inv_1) and 30 fF
   * - BIAS_OK
     - output
     - high once the bias mirror carries current; goes to the logic's ``bias_ok``
   * - clk
     - input
     - 250 MHz logic clock
   * - rst_n
     - input
     - active-low reset, asserted asynchronously and released on the clock. Hold rst_n low until VDDA
       is within its operating range (see `Start-up and reset`_)
   * - test_en
     - input
     - test mode request, synchronised
   * - count_en
     - input
     - rail counting request, synchronised; test_en takes precedence
   * - count_addr[3:0]
     - input
     - counter to read, {code, direction}
   * - mux_sel
     - output
     - registered test mode, to the input mux's MUX_SEL
   * - strobe
     - output
     - high for one clock per crossing
   * - code[2:0], direction
     - output
     - level and direction (1 rising) of the crossing that the strobe reports
   * - overflow
     - output
     - sticky until reset: the event queue lost an event
   * - count_data[15:0]
     - output
     - count of the counter that count_addr selects, saturating at 65535

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - VDDA
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Junction temperature
     - -20
     - 27
     - 105
     - C
   * - RAIL, through at most 10 ohm
     - 0.92
     -
     - 1.26
     - V
   * - PAD, through at most 50 ohm
     - 0.60
     -
     - 0.87
     - V
   * - REFB
     -
     - 0.64000
     -
     - V
   * - REFT
     -
     - 0.82667
     -
     - V
   * - IBIAS
     -
     - 20
     -
     - uA
   * - clk
     -
     - 250
     -
     - MHz

The references must be stiff. Every bench feeds them through 5 ohm, and the ladder draws about 107 uA
from them. A source resistance of 50 ohm moves the end thresholds by about 5 mV.

Electrical characteristics
--------------------------

The figures come from ``.ci/run`` on a clean clone of commit 38e640e, run on 25 December 2026 at the
four corners below, unless a row names another run. The logic's rows, the rail counting row and the
worst line times of the model at tt and on ramps at ff_cold come from ``.ci/run`` on a clean clone of
commit 2504192, run on 26 December 2026, in which every other figure that a row judges was the same as
in the run of 38e640e. Min, typical and max are over the corners, and
typical is tt. The source column says what was simulated: "extracted" is the front end's netlists as
extracted from the drawn array, ladder, divider and mux (wiring capacitance), with the wires between
the blocks as estimated loads, "schematic" is a bench that holds its block as a schematic, "model" is
the real-number model, and "RTL" and "routed" are the logic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.08 V
     - 105 C
     - worst case
   * - ss_cold
     - slow
     - 1.08 V
     - -20 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -20 C
     - best case

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 14 14

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
     - Source
     - Limit
   * - Delay dispersion, 20 to 200 mV overdrive, both edges, TAP0 to TAP7
     - 220
     - 249
     - 402
     - ps
     - extracted
     - 300 (missed at ss_hot, ss_cold)
   * - Mean delay at 20 mV overdrive
     - 0.42
     - 0.55
     - 0.76
     - ns
     - extracted
     - 1.5
   * - Dispersion against the comparator without the block (stretch)
     - 0.55
     - 0.77
     - 1.05
     -
     - schematic
     - 0.4 (missed)
   * - Offset sigma at the comparator input, 50 samples at tt
     -
     - 3.85
     -
     - mV
     - extracted
     - 6
   * - Threshold sigma referred to the rail, 50 samples at tt
     -
     - 5.94
     -
     - mV
     - extracted
     - 9
   * - Rail threshold error, all eight levels, no mismatch
     - 1.63
     - 2.20
     - 3.06
     - mV
     - extracted
     - 5
   * - Trip error at TAP0, TAP3, TAP7, no mismatch
     - 0.63
     - 0.94
     - 1.45
     - mV
     - extracted
     - 2
   * - Analog supply power, droop bench
     -
     - 1.70
     -
     - mW
     - extracted
     - 2.0
   * - Current from RAIL at 1.26 V
     - 70.1
     - 78.2
     - 87.3
     - uA
     - extracted
     - 100
   * - Mux on-resistance, 0.60 to 0.87 V
     - 0.58
     - 0.88
     - 2.79
     - kohm
     - extracted
     - 3
   * - NBIAS disturbance, every comparator switching
     - 0.24
     - 0.32
     - 0.42
     - mV
     - extracted
     - 1
   * - TAP3 disturbance integral, 2 ns after a step
     - 4.59
     - 5.62
     - 6.77
     - mV ns
     - extracted
     - 0.3 (missed)
   * - Droop 1.26 V to 0.92 V and back in 40 ns each way: strobe errors
     - 0
     - 0
     - 0
     -
     - extracted
     - 0
   * - Test-mode triangle on PAD: counters that read one
     - 16
     - 16
     - 16
     -
     - extracted
     - 16
   * - Rail counting over droops to 1.10 V and to 0.93 V: counters off their crossings
     - 0
     - 0
     - 0
     -
     - extracted
     - 0 (project row)
   * - Strobes while IBIAS ramps up and during 2 ns test_en pulses
     - 0
     - 0
     - 0
     -
     - extracted
     - 0
   * - Model dispersion on the same points
     - 202
     - 261
     - 424
     - ps
     - model
     - 300 (missed at ss_hot, ss_cold)
   * - Model against transistors, dispersion difference
     - 12.0
     - 12.0
     - 21.6
     - ps
     - model
     - 30 at tt
   * - Model against transistors, worst line time at the 30 points
     - 26.5
     - 31.0
     - 42.0
     - ps
     - model
     - 30 (project row, missed at tt, ss_hot, ff_cold)
   * - Model against transistors, worst line time on rail ramps of 2 to 100 mV/ns
     - 72.6
     - 111.5
     - 117.7
     - ps
     - model
     - 100 (project row, missed at tt, ss_cold)
   * - Long droop records: strobe errors in at least 10,002 strobes and 12,054 crossings
     - 0
     - 0
     - 0
     -
     - model, RTL
     - 0
   * - Logic bench failures, 1950 strobes and counts checked
     -
     - 0
     -
     -
     - model, RTL
     - 0
   * - Logic setup slack at 250 MHz, slow and fast, 5 % derate
     -
     - 0.425
     -
     - ns
     - routed
     - 0
   * - Logic hold slack, slow and fast, 5 % derate
     -
     - 0.111
     -
     - ns
     - routed
     - 0
   * - Comparator array area with bias mirror and decoupling
     -
     - 11,350
     -
     - um²
     - layout
     - 12,000

The logic's standard cells take 63,172 um² at 50 % utilisation after the routed flow, on a die
391.54 um square, with no route violation.

Comparator delay
----------------

.. image:: datasheet_delay.png
   :alt: Delay from the input crossing the tap to THERMk at half supply against overdrive, rising and falling, at the four corners

The delay is measured from CMP_IN crossing the tap's voltage to THERMk crossing VDDA/2, for steps with
a 30 ps edge from 100 mV on the far side, and it is the mean over TAP0, TAP3 and TAP7 (``model`` bench,
extracted array). Over 20 to 200 mV of overdrive the delay spreads by 220 ps at ff_cold and 249 ps at
tt, within the specification's 300 ps, but by 346 ps at ss_hot and 402 ps at ss_cold. At 1.08 V the
first stage's output rests some 275 to 415 mV from the trip and the output buffer is slow on the
second stage's small-overdrive edge. At a 1.08 V supply, expect up to 402 ps of delay spread in your
droop records.

Threshold error
---------------

Each level trips where its line crosses VDDA/2 in a DC sweep of CMP_IN on the extracted array, with
the ladder and the references fed through 5 ohm (``model`` bench). The table refers each trip to the
rail through the divider's exact 2/3 and gives its distance from the nominal threshold, 0.96 V + 40 mV
k. The error is systematic, so take it off the nominal thresholds when you turn line times into rail
voltages. It leaves out the divider's own ratio error and the mux, which the ``thresholds`` bench
includes (threshold_error in the table above).

.. include:: datasheet_thresholds.rst

The ladder's current (106 uA at tt) flows in your REFT and REFB sources, and TAP0 and TAP7 are REFB
and REFT themselves, so a source's resistance moves the thresholds. Each ohm at REFT lowers level k
by about 1.5 I k/7 at the rail and each ohm at REFB raises it by 1.5 I (7 - k)/7, I being the ladder
current: 158 uV per ohm at the far end level at tt (``thresholds`` bench at tt with 5 and 20 ohm feeds,
recorded in ``doc/blocks/passives.rst``). The table above and every bench use 5 ohm feeds, which
already compress the span by 0.79 mV at each end. A 20 ohm source would compress it by 3.2 mV.

Line latency on a ramp
----------------------

.. image:: datasheet_latency.png
   :alt: Time from the rail crossing a level's nominal threshold to the line switching, against rail slope, both directions, at tt and ss_cold

The time from the rail crossing a level's nominal threshold to THERMk crossing VDDA/2, on rail ramps
of 2, 5.7, 20 and 100 mV/ns from 1.26 V down through every threshold to 0.92 V and back (``model``
bench, extracted array and ladder). The bench drives CMP_IN directly, at two thirds of the rail
through 50 ohm, so the plot leaves out the divider and the input mux. Their lag adds to every
latency that you measure from RAIL, so don't correct a record with this plot alone. On a slow ramp
most of the plotted latency is the comparator's own lag and its threshold error divided by the
slope, so it grows as the ramp slows. The spread over levels (the shaded band) and the dispersion
over overdrive above come on top of the static part.

In the same CI run, with CMP_IN driven directly, at tt the lines follow a 2 mV/ns fall by 2.27 ns on average (1.91 to 2.58 ns over
the levels) and a 2 mV/ns rise by 0.83 ns, and a 100 mV/ns ramp by about 0.6 ns either way. At
ss_cold the same figures are 2.88 ns, 2.10 ns and 0.79 ns. The rising edge is the quicker one at tt
because every level trips 0.6 to 2.2 mV below its nominal threshold.

Droop response
--------------

.. image:: datasheet_droop.png
   :alt: Rail droop from 1.26 V to 0.92 V and back, the eight thermometer lines, and the sixteen strobes with their codes

A droop from 1.26 V to 0.92 V in 40 ns and back in 40 ns at tt (``droop`` bench, extracted array, with
the logic in co-simulation). The lines fall from THERM7 to THERM0 and rise back in order, and the
logic gives codes 7 down to 0 with direction 0, then 0 up to 7 with direction 1. Each strobe is marked
at the clock edge that samples it.

Start-up and reset
------------------

After rst_n is released, and again whenever bias_ok falls, the logic ignores the lines for 256 clocks
(1.02 us at 250 MHz) once bias_ok has been seen high, so the comparators can settle. BIAS_OK comes from
a replica of the tail sink in the bias mirror, so a late or slowly ramping IBIAS holds the logic blank
until the comparators have current. While the logic is blank no event is queued, the queue is
cleared and no strobe appears. Reset clears the counters and the overflow flag.

Hold rst_n low until VDDA is within its operating range. BIAS_OK watches IBIAS, not VDDA. If rst_n is
released while VDDA is still ramping slowly, the lines can rise after the settle time and give
strobes without a crossing.

Strobe, code and direction
--------------------------

The logic samples the lines on every rising clock edge through two flip-flops and compares them with
the previous sample. Every line that changed between two samples becomes an event. Events that appear
on the same clock are queued in level order, highest first for falling lines and lowest first for
rising ones, so a droop that crosses several thresholds within one clock still gives its strobes in
level order.

One event leaves the queue per clock. strobe is then high for exactly one clock, and code and
direction hold the event's level and direction from the same edge until the next strobe. All three
change just after a rising clock edge, so sample them on the next one. The first strobe of a crossing appears three
to four clocks after the line changes (two synchroniser flops, the change detection and the output
register), and each event ahead of it in the queue adds one clock.

The queue holds 16 entries. If events arrive faster than one a clock for long enough to fill it, the
event that does not fit is lost and overflow goes high and stays high until reset. A line pulse
shorter than the synchronisers can see gives no strobe at all, never a wrong one. A pulse that is
seen gives a pair of strobes, the crossing and its return.

For eight clocks after mux_sel changes the logic is blank as well, because the input mux disturbs the
lines while it switches.

Droop histogram
---------------

The sixteen counters, one for each level and direction, count strobes over a window that you open
and close. With test_en low, raise count_en to count the rail's crossings. The logic synchronises
count_en through two flip-flops, clears all sixteen counters at the first clock that counts, and from
then on every strobe adds one to the counter of its {code, direction}, one clock after the strobe.
Lower count_en to close the window. The counts then hold until the next window opens, so you can read
them at leisure (see `Counter readback`_). Each counter has 16 bits and stops at 65535. Rail counting
moves no mux and blanks nothing, and strobe, code and direction still report every crossing.

Over a window of seconds of a real workload, the counts tell you how often the rail crossed each
threshold going down and going up, with no TDC record to store. A line's crossings alternate in
direction, so a level's two counts differ by at most one; they are equal when the rail is on the same
side of that threshold at both ends of the window.

To take a histogram:

1. With test_en low, raise count_en and hold it high for the window.
2. Lower count_en. The window closes at the clock on which the synchronised count_en falls, one to
   two clocks later. A crossing counts if its strobe comes before then.
3. Read the sixteen counters as below.

How a window behaves:

* A new rise of count_en opens a new window and clears the counts. count_en must stay low for at least
  one whole clock for the logic to see the fall.
* A bias_ok drop during a window pauses the count, because the logic is blank, and keeps the counts.
  Counting resumes after the 256-clock settle.
* Reset clears the counters.
* A line that toggles and returns, for example from noise while the rail rests near a threshold, adds
  one to each of its level's two counters.
* test_en takes precedence over count_en: while it is high the counters count the pad (see below). A
  change between rail and pad counting clears the counters at the first clock that counts in the new
  source, which comes after the mux's eight-clock blank. So if you drop test_en and count_en together
  at the end of a pad count, the counts are kept, whichever of the two synchronisers resolves first.

The ``histogram`` bench raises count_en once the logic has settled, drops the rail from 1.26 V to
1.10 V and back, then to 0.93 V and back, at 8.5 mV/ns, lowers count_en and reads every counter. Levels
4 to 7 must read 2 and levels 0 to 3 must read 1, each way. In ``.ci/run`` on a clean clone of commit
2504192 every counter read so at all four corners, on the whole extracted front end with the logic in
co-simulation.

Test mode
---------

Raise test_en to enter test mode. The logic synchronises it and drives mux_sel high from its own
register, so the comparators see PAD in place of the divided rail. It clears all sixteen counters at
the first clock that counts in test mode, which comes after the mux's eight-clock blank, and from then
on every strobe adds one to the counter of its {code, direction}. Leaving test mode keeps the counts
until the next window opens, in test mode or on the rail.

A triangle of 0.60 to 0.87 V on PAD crosses every pad threshold once each way, so each of the sixteen
counters reads one.

Counter readback
----------------

To read a counter, put {code, direction} on count_addr (count_addr[0] is the direction, 1 for a rising
crossing) and hold it for at least one clock. count_data[15:0] shows the counter on the next rising
edge. count_addr is not synchronised, so it must not change in the clock before you read.

Offset
------

.. image:: datasheet_offset.png
   :alt: Histogram of the offset at threshold 3 of 50 mismatch samples, at the comparator and referred to the rail

Fifty fixed-seed mismatch samples at tt (``offset`` bench), at threshold 3: 3.85 mV sigma at the
comparator input and 5.94 mV referred to the rail, through the divider, mux, ladder and comparator.

Note the margins at the ends of the range. A 1.26 V rail is only 20 mV above threshold 7 (13.3 mV at
the comparator). That is 3.4 sigma of the rail-referred offset, and about 2.9 sigma once the
systematic threshold error of up to 3 mV is taken off, so roughly one part in five hundred leaves
THERM7 low while the rail rests at 1.26 V. At 0.92 V the rail is 40 mV below threshold 0, which leaves more
margin. If your rail rests at the top of the range, expect THERM7 to stay low on such parts, so that a
droop from there starts with code 6.

Using the model
---------------

``model/droop_frontend_model.sv`` is a timed real-number model of the front end for your own
SystemVerilog simulations (Icarus). It takes RAIL and PAD as reals in volts and mux_sel, and drives the
eight lines. Each comparator follows its input with two states, the first stage's output and the second
stage's, from its own trip, and its line flips after the output buffer's delay. The ``model`` bench
fits the table at each corner on the extracted array. ``model/tables/tt.tbl`` is the table at tt. Give
the table as the ``TABLE`` parameter or as ``+table=PATH``. The model's divider is an ideal 2/3 with
no lag, so on RAIL its lines lead the front end's by the lag of the divider and input mux. The equations and the model's limits are
in ``doc/blocks/model.rst``.

Layout
------

The front end's four analog blocks are drawn, each by its own klayout.db script in ``layout/``, and
each passes the PDK's DRC deck and matches its netlist in LVS in its own configuration (``.ci/run`` on a clean clone of commit 38e640e). Every
bench of the droop monitor simulates the four extracted netlists together (wiring capacitance). The
wires between the blocks are still estimated loads in ``circuits/droop_monitor.sp`` until the blocks
are placed as one macro.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um²)
     - Configuration
   * - comparator_array
     - 299.8 by 37.9
     - 11,350
     - ``signoff/comparator_array.toml``
   * - ladder
     - 70.0 by 109.2
     - 7,640
     - ``signoff/ladder.toml``
   * - divider
     - 23.4 by 26.2
     - 613
     - ``signoff/divider.toml``
   * - input_mux
     - 9.0 by 11.0
     - 99
     - ``signoff/input_mux.toml``

.. image:: blocks/comparator_array.png
   :alt: The drawn comparator array

The comparator array holds eight comparator slices at one pitch, four on each side of the bias mirror,
with the input pairs in common centroid. The taps enter from the bottom edge and the thermometer lines
leave from the top. ``doc/blocks/comparator_array.rst`` describes the floorplan.

.. image:: blocks/ladder.png
   :alt: The drawn ladder, the resistor row with its tap pins at the top and the six MIM capacitors below

The ladder's sixteen unit resistors (a dummy at each end) stand in one row with the tap pins at its
top edge in the array's tap order, tap0 to tap7 from left to right, and its six decoupling MIMs (9.3 pF)
in two columns below the row.

.. image:: blocks/divider.png
   :alt: The drawn divider, eight rppd units in one row

The divider's six unit resistors stand in one row between two dummies, the top third's two units
interleaved with the bottom two thirds' four about the row's centre, so a gradient moves both arms
alike.

.. image:: blocks/input_mux.png
   :alt: The drawn input mux

The mux holds its two transmission gates and the select inverter, with CMP_IN on one short bar to a
Metal4 pin at its right edge. ``doc/blocks/passives.rst`` describes the ladder, divider and mux.

Limits found
------------

* Dispersion misses the 300 ps limit at the 1.08 V corners (346 ps at ss_hot, 402 ps at ss_cold). The
  design attempts and the stage split at ss_cold are in ``doc/failures/comparator_dispersion.rst``.
* The kick that the switching comparators put on the taps is 4.6 to 6.8 mV ns on TAP3, against a
  budget of 0.3 mV ns. A crossing within a few nanoseconds of another level's crossing sees its
  threshold moved by up to about 4 mV for a nanosecond or two.
* Several comparators run with devices out of saturation at the slow corners (pair and tail headroom
  rows). They still switch at every corner, and their delays are in the figures above.
* Power at fast devices, 1.32 V and -20 C with slow passives is 2.10 mW (``make crossings``, recorded
  in ``doc/crossings.rst``); the power figure above is at tt.
* The mux on-resistance at ss_cold is 2.79 kohm, 7 % under its 3 kohm budget.
* The model's line times differ from the extracted array's by up to 42 ps on steps and 118 ps on rail
  ramps (``doc/blocks/model.rst``), and the records' line latency spreads by 1.9 to 6.3 ns over their
  crossings, most of it the slope dependence plotted above.
