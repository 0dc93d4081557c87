Real-number model
=================

The model stands in for the analog front end in logic simulations and carries the long droop records
that no transistor run could. It is SystemVerilog for Icarus: ``model/droop_frontend_model.sv`` scales
the rail by the divider's 2/3 (or passes the pad when ``mux_sel`` is high, as the mux does) and feeds eight
``model/comparator_model.sv`` instances. Each comparator reads its own lines of a table that the model
bench characterises on the extracted array at the same corner.

.. code-block:: systemverilog

   droop_frontend_model #(.TABLE("model/tables/tt.tbl")) frontend (
     .rail_volts (rail), .pad_volts (pad), .mux_sel (mux_sel), .therm (therm));

With ``TABLE`` left empty, every comparator takes the table from ``+table=PATH`` on the simulator's
command line. The lines start at rest on the first input value.

Equations
---------

Each comparator follows the input with two states and a delay, all referred to its own trip. The trip is
the CMP_IN at which its line crosses VDDA/2 in a DC sweep of the extracted array with its ladder and
reference feeds, so the systematic trip error of every comparator is in the model. The overdrive is
v = CMP_IN - trip.

First stage. u is the first-stage output x less the mirror node d, less its value at the trip, so
u = 0 exactly at the trip. It moves as

.. math::

   \frac{du}{dt} = \frac{G(v) - G(v_{rest}(u))}{1 + m\,A_2(u)}

where v_rest(u) is the overdrive at which u would rest (the first stage's DC transfer curve, inverted),
G the pair's drive divided by the node's capacitance, and A_2(u) the second stage's DC gain, through
which the second stage loads x by the Miller effect. G and m come in two sets, one for u rising and one
for u falling. A ramp that approaches the trip therefore finds u already near zero, and a step finds u at
its rest, some 200 mV away, and slewing from there. A step never carries u past its rest.

Second stage. p follows u with a time constant tau and is held at -hold on the side the line has just
left, as y is held at its rail:

.. math::

   \frac{dp}{dt} = \frac{u - p}{\tau}, \qquad p \ge -\mathit{hold}

in the direction of the edge the line waits for. Once p passes the fire level, the line flips after

.. math::

   t_d = t_0 + \frac{c}{\sqrt{dp/dt}}

which is the output buffer's delay, longer when the second stage crosses slowly. tau, hold, fire, t0 and c
come per edge. Once the stage has fired, the line flips whatever the input does next, and a comparator
that must flip back waits for that flip first.

Integration. Both states are integrated by forward Euler in 5 ps steps while they move faster than
0.05 mV/ps, and in 20 ps steps while they creep. Away from the trip, a decided comparator whose states
have settled sleeps until the input leaves a window of a third of its distance from the trip, so a slow
drift is followed and a step from far away starts from the rest the comparator had there.

Tables
------

A table is plain text, one value set a line, per comparator K and edge:

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``trip K VOLTS``
     - CMP_IN at the DC trip
   * - ``curve K U_MV VREST_MV MILLER``
     - the rest curve on a 1 mV grid of u, with the second stage's gain there
   * - ``drive K EDGE V_MV G``
     - G in mV/ns on a 1 mV grid of overdrive from -250 to 250 mV
   * - ``miller K EDGE M``
     - the Miller factor m
   * - ``second K EDGE TAU_NS HOLD_MV FIRE_MV DELAY_NS SLOPE_NS``
     - tau, hold, the fire level, t0 and c, with dp/dt in mV/ns under the root
   * - ``# ...``
     - comment

``model/tables/tt.tbl`` is such a table, kept by ``make model-table`` for the logic bench, which runs at
no corner.

Model bench
-----------

The command bench ``model`` (``model/characterise.py``, fit in ``model/fit.py``) runs once a corner on
the extracted ``comparator_array``, with the ladder, the references through 5 ohm and the TDC inverters
of the dispersion bench, and writes everything into its own run folder:

#. Five ngspice runs, four at a time. ``dc`` sweeps CMP_IN from 0.25 to 1.20 V in 0.5 mV steps and
   over the taps, 0.60 to 0.87 V, in 0.05 mV steps, for every comparator's trip and its curves of u and
   y. ``grid`` steps CMP_IN through the dispersion bench's sequence at TAP0, TAP3 and TAP7, both edges,
   at overdrives of 14, 25, 40, 70, 140 and 220 mV. ``fit_ramps`` runs rail ramps of 1.5, 12 and
   40 mV/ns. ``test`` repeats the dispersion bench's own 30 points (20 to 200 mV), and ``ramps`` runs
   rail ramps of 2, 5.7, 20 and 100 mV/ns. Each ramp goes from 1.26 V down through all eight thresholds
   to 0.92 V and back, holding 10 ns at each turn.
#. The fit, for each edge. At TAP0, TAP3 and TAP7 the drive (at 15 knots from -220 to 220 mV) and the
   Miller factor come from a Levenberg-Marquardt fit of the times at which u of the grid steps and the
   fitting ramps reaches -60 to 50 mV. u's slope 50 to 150 ps after each grid step is printed beside it.
   Comparators 1, 2 and 4 to 6 take the drive of the nearest of these taps (the upper one on a tie), with
   their own trips and curves. Every comparator's second stage is then fitted to the nearest tap's grid
   steps and its own fitting ramps: tau, hold and the fire level by a search of a fixed grid, t0 and c by
   a weighted least squares of the line times, with each ramp weighted 0.6 of a step.
#. The model on the transistors' own CMP_IN waveforms of ``grid``, ``test`` and ``ramps``, with the line
   times compared.
#. The long droop records (``tb/droop_records.sh``) with this corner's table, two seeds side by side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - model_disp_ps, transistor_disp_ps
     - spread of the model's and the transistors' delays over the 30 points
   * - model_error_ps
     - magnitude of the difference of the two (the specification's model agreement)
   * - point_error_ps
     - largest difference of model and transistor line time at any of the 30 points
   * - ramp_error_ps
     - largest difference at the 64 crossings of the test ramps
   * - grid_error_ps
     - largest difference on the grid the model was fitted on
   * - thresholdK_error_mv
     - each level's trip referred to the rail, less 0.96 V + 40 mV K
   * - records_failures, records_crossings, records_strobes
     - strobe errors, true crossings and strobes checked in the long droop records
   * - records_latency_ps
     - spread of the line's edge after the true crossing, over every crossing that gave a strobe
   * - records_excused_pairs, records_grazes
     - crossing pairs inside the synchronisers' window, and turns of the rail within 0.1 mV of a trip

Long droop records
------------------

``tb/droop_records_tb.sv`` runs seeded droops through the model and ``rtl/droop_logic.sv`` until at least
the given number of true threshold crossings and checked strobes have passed. Droops end on a threshold,
between thresholds or below 0.92 V, with slopes of 2 to 20 mV/ns at the rail, rests of 20 to 200 ns and
4 to 8 mV of ripple near 100 MHz. ``tb/strobe_checker.sv`` takes each level's threshold from the table's
trips, predicts the strobes from the rail's true crossings and compares them in order. A crossing may go
without a strobe only with the next crossing of its level, less than 5 ns later, since the synchronisers
sample every 4 ns. A crossing next to a turn of the rail within 0.1 mV of a trip (at the comparator) may
go either way, and is counted apart. The overflow flag must never rise.

Results
-------

From ``.ci/run`` on a clean clone of commit 38e640e, 25 December 2026. Each corner's model was fitted on
the extracted array and ladder at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - model_disp_ps
     - transistor_disp_ps
     - model_error_ps
     - point_error_ps
     - ramp_error_ps
     - grid_error_ps
   * - tt
     - 260.9
     - 248.9
     - 12.0
     - 31.1
     - 111.5
     - 32.4
   * - ss_hot
     - 359.6
     - 345.0
     - 14.6
     - 39.4
     - 76.9
     - 40.6
   * - ss_cold
     - 424.2
     - 402.6
     - 21.6
     - 26.5
     - 117.7
     - 36.7
   * - ff_cold
     - 202.1
     - 220.3
     - 18.2
     - 42.0
     - 65.2
     - 39.9

The specification holds the model's agreement to 30 ps at tt (met). The project's rows hold every point
to 30 ps (``model_point_error``) and every ramp crossing to 100 ps (``model_ramp_error``) at every corner.
Both are missed at some corners after three attempts and stay in ``signoff/pending``;
``doc/failures/model_state.rst`` gives the attempts and the cause. On the landed integral model the
droop-slope ramp alone was 399 to 777 ps out, and held-out slow rising ramps up to 3.4 ns.

.. list-table:: Long droop records, seeds 20261225 and 20261226 with 5,000 strobes each
   :header-rows: 1

   * - Corner
     - Crossings
     - Strobes checked
     - Failures
     - Excused pairs
     - Grazes
     - Latency spread (ns)
   * - tt
     - 12,312
     - 10,014
     - 0
     - 1,149
     - 44
     - 1.9
   * - ss_hot
     - 12,106
     - 10,008
     - 0
     - 1,049
     - 33
     - 4.6
   * - ss_cold
     - 12,054
     - 10,002
     - 0
     - 1,026
     - 30
     - 6.3
   * - ff_cold
     - 12,212
     - 10,016
     - 0
     - 1,098
     - 37
     - 2.4

With the second stage's replica sink drawn as wide as its sink, the planted fault ``replica_sink_width``,
the model's dispersion rises to 641 ps at tt and 494 ps at ff_cold, and ``model_dispersion_held`` catches
it (same run).

Ramp error and the fit
~~~~~~~~~~~~~~~~~~~~~~

With the ladder drawn, the ramp error at tt went from 75.4 ps (``.ci/run`` of commit 71d7327) to
111.5 ps, past its 24.6 ps of margin, and at the other corners it moved by 4 to 22 ps either way. The
transistors did not cause it. Two runs of the model bench at tt on commit 38e640e, with the ladder as
its netlist in place of its layout, gave 75.4 ps with the netlist's former estimated tap loads of 10 fF
and 111.5 ps without them, the same as the extracted ladder. Between those two runs the transistors'
line times on the test ramps differ by at most 1 ps, while the model's differ by up to 60 ps, the most
on the 5.7 mV/ns falling ramp at comparators 1 to 3. The two tables have the same trips and transfer
curves. Of their 240 fitted drive knots, half moved by less than 0.04 %, but a few moved by up to 95 %,
so the fit of the first stage's drive is poorly conditioned at some knots, and the held-out ramps show
it. The row stays out of reach and pending, and a fit that is less sensitive to its inputs belongs with
the next attempt on the model.

Limits
------

The model has no offset and no mismatch, no divider or mux settling, and no kick between comparators.
It holds the delays of the corner that made its table. Its first stage has one capacitance for both
edges, so the falling step's slew, which the high-side limit on x shapes, is matched by the fit rather
than by the circuit's own current.
