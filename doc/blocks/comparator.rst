Comparator
==========

Each of the eight comparators compares the shared input CMP_IN with its own ladder tap and drives one
thermometer line. It is a continuous-time, two-stage design: an NMOS input pair with a PMOS mirror
load gives the first-stage output x, a PMOS common-source stage turns x into the rail-to-rail node y,
and a tapered inverter chain drives the line and the TDC input. The variable driving-current block
(VDCB) injects current into x that falls as x nears the trip, so a small overdrive does not start from
far away.

The netlist is split so that the ratio bench compares one circuit with and without the block:
``comparator_core`` holds everything but the block, ``vdcb`` holds the block's three transistors, and
``comparator`` instantiates both while ``comparator_plain`` instantiates the core alone.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp
     - input
     - CMP_IN, 0.54 to 1.03 V in the benches
   * - inn
     - input
     - the comparator's tap, 0.640 to 0.827 V
   * - out
     - output
     - thermometer line, high when inp is above inn
   * - nbias
     - input
     - shared bias from the bias mirror, one 5 uA unit per 4u/1u of sink
   * - vdda, vssa
     - supply
     - 1.08 to 1.32 V analog supply and ground

Devices
-------

The specification names the pair, the mirror, the common-source second stage, the output inverter
and the three-transistor block. The devices added beyond them, and why:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - xm1a, xm1b, xm2a, xm2b
     - 8u/0.2u, two fingers each
     - input pair, 3.2 um2 a side for the 4.2 mV offset budget, split for the common-centroid layout
   * - xm3, xm4
     - 12u/0.32u, six fingers
     - mirror load, wide enough to keep d about 40 mV higher at ss_hot (review finding R14)
   * - xrnb, xm5
     - rppd 0.5u/360u, 120u/1u
     - 150 uA tail behind its own 110 kohm filter, so the tail's gate-drain kick stays off NBIAS (R7)
   * - xm6r, xm7r
     - 1u/0.13u, 1u/0.5u
     - replica of the second stage: biases the sink so that y balances at x = d at every corner
   * - xcc
     - MIM 3u x 3u
     - about 14 fF from x to the sink's gate, which pushes the sink against each edge and carries no DC
   * - xm13
     - 1.5u/0.13u, own well tied to x
     - high-side limit on x, gated by y so that it stays off until y has switched (R2, R13)
   * - xi1, xi2, xi3
     - 0.4/0.7u, 2/1u, 4/2u
     - tapered output buffer, first stage small to keep y light, its wide NMOS balancing the two edges
   * - xm10, xm11, xm12
     - 0.5u/1u, 1u/0.5u, 1.5u/0.4u
     - the block: a trickle from the mirror into a diode that holds v one small drive above d, and a
       follower from d into x that is off at x = d

Stage delays
------------

The table gives the time from the input crossing the tap to each stage's switching point for
comparator 0 (TAP0): x reaching d, y crossing half the supply, and the output crossing half the supply.
The figures come from the ``dispersion`` bench's deck at commit 9b23426 (schematic netlists), run
with x, d and y saved (ngspice 45).

.. list-table:: Delay after the input crosses the tap (ps)
   :header-rows: 1

   * - Corner
     - Edge
     - Overdrive
     - x at d
     - y at half supply
     - output
   * - tt
     - rise
     - 20 mV
     - 207
     - 289
     - 592
   * - tt
     - rise
     - 200 mV
     - 63
     - 140
     - 346
   * - tt
     - fall
     - 20 mV
     - 151
     - 366
     - 564
   * - tt
     - fall
     - 200 mV
     - 109
     - 242
     - 384
   * - ss_hot
     - rise
     - 20 mV
     - 227
     - 329
     - 774
   * - ss_hot
     - rise
     - 200 mV
     - 71
     - 163
     - 480
   * - ss_hot
     - fall
     - 20 mV
     - 298
     - 499
     - 794
   * - ss_hot
     - fall
     - 200 mV
     - 162
     - 296
     - 504

Against the plan's stage budgets, the first stage meets its 250 ps at 20 mV on the schematic at tt and
ss_hot, except the falling edge at ss_hot (298 ps). The second stage (x at d to y at half supply) takes
82 to 215 ps at 20 mV against 200 ps, and misses on the falling edge. The output buffer takes 206 to
445 ps from y at half supply against 120 ps, because y crosses the first inverter slowly at 20 mV. The
floors at 200 mV differ by 38 ps at tt and 24 ps at ss_hot (budget 50 ps).

Rests of x
----------

x rests about 250 mV below d with the input below the tap and 180 to 315 mV above d with it above
(dispersion steps, tt and ss_hot), against the plan's 150 mV. The ``headroom`` bench measures both
rests at every corner with 200 mV of overdrive, where they are wider still, and they stand in
``signoff/pending``. The reasons are in ``doc/failures/comparator_dispersion.rst``.

Results
-------

The figures below are from ``.ci/run`` on a clean clone of commit bf4606d, at tt, with the array
simulated from its extracted layout except where the bench holds the comparator as a schematic. The
corner figures are in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Budget or row
   * - pooled dispersion, extracted
     - 252 ps
     - 250 ps budget (schematic), 150 ps stretch, 300 ps row
   * - mean delay at 20 mV, extracted
     - 0.56 ns
     - 1.0 ns budget, 1.5 ns row
   * - systematic trip error, extracted
     - 0.92 mV
     - 2 mV
   * - offset sigma, 50 samples, extracted
     - 3.64 mV
     - 4.2 mV budget, 6 mV row
   * - block current at the trip, schematic
     - 0.25 % of the tail
     - 5 %
   * - NBIAS kick, extracted
     - 0.47 mV
     - 1 mV
   * - power of the whole front end (droop bench), extracted
     - 1.70 mW
     - 1.8 mW budget, 2.0 mW row

Attempts on the tap kick
------------------------

When CMP_IN steps across a tap, that comparator's tail follows it and its INN-side devices go from
moderate inversion to off, so their gate charge leaves through INN into the ladder. In the ``dispersion``
bench at ss_cold on the extracted array (commit 3556f49, with a 0 V source in series with each tap), a
comparator that crosses moves 4 to 8 fC into its tap within 0.3 to 0.8 ns of the step. One that does
not cross still moves 1 to 2 fC, because its tail follows CMP_IN too. A TAP3 step at 200 mV crosses all
eight comparators, which gives TAP3 a 4.4 mV peak and 6.80 mV ns over the 2 ns window. The row
``tap_kick`` allows 0.3 mV ns with at most 10 pF of tap decoupling, and the ladder carries 9.3 pF.

Each attempt below changes every comparator the same way and was run with ``signoff sim
signoff/droop_monitor.toml dispersion --schematic`` on a copy of the tree. The schematic reference is
381.34 ps and 7.18 mV ns at ss_cold and 255.71 ps and 5.97 mV ns at tt. A change may not raise the
pooled dispersion at any corner above its best figure (schematic 256, 336, 381 and 227 ps at tt,
ss_hot, ss_cold and ff_cold).

.. list-table:: Tap kick attempts
   :header-rows: 1

   * - Change
     - Corner, netlist
     - tap3_kick_mvns
     - disp_ps
     - Outcome
   * - 1: 5 fF MIM (1.8 um square) from INN to b2, which swings against the tail once the comparator
       has switched
     - tt, ss_hot, ss_cold, ff_cold, schematic
     - 2.28, 2.90, 2.87, 2.97
     - 255.86, 334.14, 377.26, 227.22
     - Not kept. The integral falls by 2.5 times but the row stays about ten times over, and the
       capacitor is not drawn. At tt the figure is 0.15 ps above the reference run.
   * - 1, the same capacitors added to the extracted netlist (no routing)
     - ss_hot, ss_cold, extracted
     - 2.42, 2.76
     - 362.09, 426.61
     - As above. The extracted array without them gives 6.80 mV ns and 430.11 ps at ss_cold.
   * - 2: input pair at 20 um by 0.15 um a side (3.0 um2), for less channel charge at the same area
     - ss_cold, schematic
     - 8.07
     - 394.00
     - Rejected. Both the kick and the dispersion rise.
   * - 3: 200 fF MIM from each tail to ground, so that the tail lags CMP_IN
     - ss_cold, schematic
     - 6.99
     - 440.94
     - Rejected. The kick barely moves and the dispersion rises by 60 ps.

NBIAS moved at most 0.82 mV in every run (row ``nbias_kick``, 1 mV). None of the changes alters the
pair's area below 3 um2 a device or adds a DC path at INN, so the offset and trip rows are not
affected. They were not rerun.

The neutralising capacitor of attempt 1 leaves the 4.3 to 4.5 mV peak where it was. Most of the
charge arrives in the first 0.3 ns, while b2 switches 0.35 to 0.8 ns after the step, so the capacitor
only shortens the disturbance. It also cannot
cancel the charge of comparators that do not cross. No node inside the comparator swings against the
tail at the time of the step, so the kick cannot be cancelled there in time. The remaining means are
a smaller net charge per comparator or a lower tap impedance, and the ladder current and the
decoupling are both at their budgets. The row is therefore missed after three attempts.
