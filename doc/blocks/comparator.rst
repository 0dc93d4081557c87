Comparator
===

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
     - shared bias from the bias mirror, one 5 uA unit per 4u/1.5u of sink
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
     - rppd 0.5u/360u, 120u/1.5u
     - 150 uA tail behind its own 110 kohm filter, so the tail's gate-drain kick stays off NBIAS (R7),
       1.5 um long so that its current moves less with the tail node
   * - xm6r, xm7r
     - 1u/0.13u, 1u/0.5u
     - replica of the second stage: biases the sink so that y balances at x = d at every corner
   * - xcc
     - MIM 3u x 3u
     - about 14 fF from x to the sink's gate, which pushes the sink against each edge and carries no DC
   * - xm13
     - 1.75u/0.13u, own well tied to x
     - high-side limit on x, gated by y so that it stays off until y has switched (R2, R13), and
       wide enough to keep xm4 saturated while it holds x up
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

The figures below are from ``.ci/run`` on a clean clone of commit 71d7327, at tt, with the 1.5 um tail
of the headroom attempts and the array simulated from its extracted layout except where the bench holds
the comparator as a schematic. The corner figures are in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Budget or row
   * - pooled dispersion, extracted
     - 249.5 ps
     - 250 ps budget (schematic), 150 ps stretch, 300 ps row
   * - mean delay at 20 mV, extracted
     - 0.55 ns
     - 1.0 ns budget, 1.5 ns row
   * - systematic trip error, extracted
     - 0.94 mV
     - 2 mV
   * - offset sigma, 50 samples, extracted
     - 3.41 mV
     - 4.2 mV budget, 6 mV row
   * - block current at the trip, schematic
     - 0.25 % of the tail
     - 5 %
   * - NBIAS kick, extracted
     - 0.32 mV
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

Attempts on the headroom and rest rows
--------------------------------------

The comparator's own rows come from the ``headroom`` bench, which holds every comparator at its own
tap on the schematic. Each attempt below was judged first on that bench at all four corners, and
then, where it moved a row, on the ``dispersion`` bench with the schematic array at all four
corners. The kept design must not raise the pooled dispersion at any corner above its best figures,
which are 256, 336, 381 and 227 ps on the schematic and 252, 365, 430 and 221 ps extracted (tt,
ss_hot, ss_cold and ff_cold). All runs used ``signoff sim`` with ngspice 45 on one thread.

Before the attempts, the rows stood at these worst figures:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
   * - pair_headroom
     - at least 0 mV
     - -183 mV at ss_hot
   * - mirror_headroom
     - at least 0 mV
     - -21 mV at ss_hot
   * - tail_headroom
     - at least 0 mV
     - -26 mV at ss_hot
   * - tail_saturation
     - at least 95 %
     - 81.5 % at ss_cold
   * - x_low_rest
     - at most 150 mV
     - 327 mV at ss_hot
   * - x_high_rest
     - at most 150 mV
     - 440 mV at ss_cold

.. list-table:: Attempts, worst headroom figure of each row aimed at, and schematic dispersion
   :header-rows: 1

   * - No.
     - Change
     - Rows aimed at, worst figure
     - Dispersion tt, ss_hot, ss_cold, ff_cold (ps)
     - Result
   * - 1
     - comparators 0 to 3 with a 32u/0.2u pair a side, comparators 4 to 7 with a 36u mirror
     - pair -135 mV ss_hot, tail +3 mV ss_hot (met), tail_saturation 85.1 % ss_cold, mirror -31 mV
       ss_hot
     - 383, 504, 607, 344
     - rejected, TAP7 slows against TAP0 and TAP3 and the pooled figure adds the difference
   * - 2
     - comparators 0 to 3 with a 24u/0.2u pair a side
     - tail -2 mV ss_hot, tail_saturation 84.8 % ss_cold
     - 258, 360, 395, 229
     - rejected
   * - 3
     - 24u mirror on all eight
     - pair -140 mV ss_hot, mirror -3 mV ss_hot
     - 310, 384, 490, 280
     - rejected
   * - 4
     - pair 8u/0.4u a side (same area)
     - pair -207 mV ss_hot
     - not run
     - rejected on the headroom bench
   * - 5
     - tail 240u/2u (units of 8u/2u), bias diode 32u/2u, flag sink 8u/2u
     - tail_saturation 83.5 % ss_cold, tail -31 mV ss_hot
     - 234, 319, 363, 211
     - rejected, meets no row and its 480 um2 of tail gate a comparator would take the array past
       12,000 um2
   * - 6
     - tail 240u/1u at half the current density (60 units of 4u/1u), bias diode 32u/1u
     - tail -13 mV ss_hot, tail_saturation 79.8 % ss_cold
     - 248, 334, 393, 221
     - rejected
   * - 7
     - attempt 6 with a 24u/0.2u pair a side on all eight
     - tail +11 mV ss_cold (met), tail_saturation 82.7 % ss_cold
     - 257, 349, 407, 218
     - rejected
   * - 8
     - limit xm13 3u
     - mirror +86 mV ss_hot (met), x_high_rest 343 mV ss_cold
     - 302, 378, 391, 266
     - rejected
   * - 9
     - limit xm13 2u
     - mirror +27 mV ss_hot (met), x_high_rest 397 mV ss_cold
     - 271, 345, 379, 240
     - rejected
   * - 10
     - limit xm13 3u with its gate on the second buffer node in place of y
     - mirror +89 mV ss_hot (met), x_high_rest 343 mV ss_cold, and -13 mV at ff_cold
     - 225, 281, 290, no result
     - rejected, at ff_cold d (0.78 V) is above the limit's threshold, so the limit conducts at the
       trip and THERM0 never rises
   * - 11
     - y-gated 3u limit in series with a 3u device gated by the second buffer node
     - x_high_rest 452 mV ss_cold, mirror -31 mV ss_hot
     - 309, 413, 488, 271
     - rejected
   * - 12
     - follower xm12 6u/0.13u
     - x_low_rest 212 mV ss_hot
     - 270, 371, 425, 237
     - rejected
   * - 13
     - follower 6u/0.13u with four times the trickle (xm10 2u/1u, xm11 4u/0.5u, xm4 12.48u)
     - x_low_rest 234 mV ss_hot
     - 322, 371, 429, 284
     - rejected
   * - 14
     - follower 3u/0.13u
     - x_low_rest 275 mV ss_hot
     - 284, 346, 397, 257
     - rejected
   * - 15
     - attempt 5 with the limit at 2u
     - mirror +25 mV ss_hot (met)
     - 249, 327, 359, 224
     - rejected on area, as attempt 5
   * - 16
     - tail 120u/2u (units of 4u/2u), bias diode 16u/2u, flag sink 4u/2u
     - tail_saturation 83.0 % ss_cold, tail -51 mV ss_hot
     - 244, 322, 354, 216
     - rejected, meets no row
   * - 17
     - attempt 16 with the limit at 2u
     - mirror +32 mV ss_hot (met)
     - 259, 334, 350, 230
     - rejected
   * - 18
     - attempt 16 with the limit at 1.75u
     - mirror +11 mV ss_hot (met)
     - 251, 328, 351, 223
     - not drawn, since 30 fingers of 2 um do not fit the slice in two or three rows, and five rows
       would take the array to about 14,500 um2
   * - 19
     - limit 2u and a 54 fF MIM capacitor on the tail node
     - mirror +27 mV ss_hot (met)
     - 262, 340, 388, 235
     - rejected
   * - 20
     - tail 120u/1.5u (units of 4u/1.5u), bias diode 16u/1.5u, flag sink 4u/1.5u, limit 1.75u
     - mirror +9 mV ss_hot (met), tail_saturation 82.9 % ss_cold, tail -40 mV ss_hot
     - 255, 332, 358, 226
     - kept

Attempt 20 is the design now. Its tail is drawn in three rows of ten fingers and the array measures
299.8 x 37.9 um (11,350 um2). On the extracted array it gives 249.5, 347.2, 402.2 and 220.2 ps, at
or below the best figures at every corner. mirror_headroom is met at every corner, and its other
figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 20
   * - tail_headroom, worst
     - -26 mV ss_hot
     - -40 mV ss_hot
   * - tail_saturation, worst
     - 81.5 % ss_cold
     - 82.9 % ss_cold
   * - pair_headroom, worst
     - -183 mV ss_hot
     - -181 mV ss_hot
   * - x_high_rest, worst
     - 440 mV ss_cold
     - 415 mV ss_cold
   * - trip error of the array alone, extracted, worst
     - 1.43 mV
     - 1.45 mV
   * - NBIAS kick, schematic, worst
     - 0.82 mV ff_cold
     - 0.55 mV ff_cold
   * - TAP3 kick, schematic, worst
     - 7.18 mV ns ss_cold
     - 7.32 mV ns ss_cold
   * - power of the front end, droop bench at tt, extracted
     - 1.70 mW
     - 1.70 mW, no strobe errors

Note that the 1.5 um sink needs a little more drain voltage, so tail_headroom reads 14 mV worse,
while the current that the row stands for (tail_saturation) moves the right way. The offset bench
was not rerun, since the pair and the mirror are unchanged.

Why the other rows stay open
----------------------------

pair_headroom
  With INP 200 mV above TAP7 (1.027 V), the tail node plus the conducting device's saturation
  voltage comes to about 0.64 V at ss_hot, while d is held one PMOS gate-source voltage below a
  1.08 V supply, at 0.45 to 0.50 V. Twice the mirror width raised d by about 70 mV, well short of
  the 183 mV needed, and already added 50 to 110 ps of dispersion (attempt 3).
  With INP below the tap, x rests below the tail at the upper taps, so this half of the row is
  bound to x_low_rest.

tail_headroom and tail_saturation
  At TAP0 with INP 100 mV below it, the tail node is 0.64 V less one pair device's gate-source
  voltage at the whole tail current, 0.09 V at ss_cold. The kit's NMOS still gains 13 to 17 % of
  current from 0.1 V to 0.3 V of drain voltage with 1 to 4 um channels (units of 4u/1u to 8u/4u at
  5 uA, ss_cold), so 95 % needs a tail node near 0.2 V. In weak inversion the pair would have to be some
  40 times wider to give that. tail_headroom alone is met by a sink of half the current density and
  a wider pair (attempt 7), but the added capacitance raised the dispersion at 1.08 V.

x_low_rest
  The follower must carry the whole tail with x 150 mV below d and almost nothing at x = d, which is
  more than two decades over 150 mV. A follower that wide adds capacitance to x and d and keeps
  driving just below d on a 20 mV falling step, which cost more dispersion than the closer rest saved
  (attempts 12 to 14).

x_high_rest
  The limit is a PMOS whose gate can go no lower than ground, so x rests one PMOS gate-source
  voltage above ground at the full tail current, about 0.85 V at ss_cold where d is 0.43 V. A gate
  referenced to d collapses to ground at ss_cold, a gate held at ground conducts at the trip at
  ff_cold (attempt 10), and a y-gated device wide enough to come within 150 mV loads y.
