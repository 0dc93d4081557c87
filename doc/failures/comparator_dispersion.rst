Comparator dispersion over 250 ps at the slow corners
======================================================

The redesigned comparator (a core with a replica-biased second stage, a y-gated high-side limit on x
and the driving-current block as a follower from d into x) does not reach the 250 ps schematic budget
at the 1.08 V corners. Each attempt below was run on the ``dispersion`` bench's own deck, as signoff
writes it, with the candidate netlists in place of the cells and the four locked corners in the header
(ngspice 45, one thread). The last row was also run with ``signoff sim signoff/droop_monitor.toml
dispersion --corner tt``, which printed the same 290.45 ps.

.. list-table:: Pooled dispersion (ps), both edges, TAP0, TAP3 and TAP7
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1: first sizes of the new topology (100 uA tail, 6 um second stage, 4 um limit, 1 um follower)
     - 431
     - 848
     - 725
     - 363
   * - 2: second stage and high-side limit cut to 2 um and 1 um
     - 299
     - 522
     - 484
     - 246
   * - 3: 120 uA tail, 12 um mirror, 1.5 um limit, 0.7 um follower, 110 kohm bias filter
     - 322
     - 440
     - 397
     - 277
   * - 4: 14 fF from x to the sink's gate, wider first-inverter NMOS, 1.5 um follower, ladder at 9.3 pF
     - 290
     - 369
     - 434
     - 254
   * - 5: tail raised to 150 uA (30 units), within the 180 uA a comparator
     - 256
     - 336
     - 381
     - 227

Attempts 1 to 3 ran with the old 40 pF of tap decoupling, attempts 4 and 5 with 9.3 pF. Attempt 5
is the design of commit 54ee212. Drawn with short x and d (``doc/failures/array_wiring.rst``), its
extracted array gave 252 ps at tt, 365 ps at ss_hot, 430 ps at ss_cold and 221 ps at ff_cold in
``.ci/run`` on a clean clone of commit bf4606d. With less decoupling
the tap kick moves the reference during the step, which cost about 20 ps at ss_cold.

Cause
-----

The stage split of attempt 5 at ss_hot on the schematic, in ps after the input crosses the tap
(comparator 0):

.. list-table::
   :header-rows: 1

   * - Edge, overdrive
     - x reaches d
     - y at half supply
     - output at half supply
   * - rise, 20 mV
     - 227
     - 329
     - 774
   * - rise, 200 mV
     - 71
     - 163
     - 480
   * - fall, 20 mV
     - 298
     - 499
     - 794
   * - fall, 200 mV
     - 162
     - 296
     - 504

Three things hold the figure up:

- x rests 250 mV below d and 315 mV above it at ss_hot (budget 150 mV). On the low side the follower
  would have to carry the whole 120 uA tail within 150 mV of cutting off, which is over two decades of
  current. A wider follower brought the low rest closer but stalled x just below d on a 20 mV falling
  step, so y rose late (a 2 um follower on the attempt 1 sizes: ss_hot 937 ps against 848 ps).
- The high-side limit is gated by y, which sits near ground, so x's upper rest follows the PMOS
  threshold, not d. At 1.08 V and -20 C it rests 350 mV above d. A wider limit holds it closer but
  loads x and y and was slower (2.5 um in place of 1.5 um before the ladder change: ss_hot 378 ps
  against 359 ps).
- The output buffer takes 210 to 445 ps at ss_hot from y at half supply, against the plan's 120 ps,
  because y crosses the first inverter slowly at 20 mV.

Stage split at ss_cold
----------------------

ss_cold is the worst corner, so the split below is taken there on the extracted array. The run is
``signoff sim signoff/droop_monitor.toml dispersion --corner ss_cold`` on commit 3556f49 (430.11 ps,
as in CI), with its deck copied and x, d and y of every slice saved (``xarray.xc0_x``,
``xarray.xc0_d``, ``xarray.xc0_xcore_y`` and so on). Times are in ps after the input crosses the tap.
The first buffer inverter switches at 0.515 V, from a .dc sweep of xi1p and xi1n at ss_cold, so y is
timed there. The operating points quoted further down come from a .op of one schematic comparator
at TAP0 and ss_cold.

.. list-table:: Extracted array at ss_cold (1.08 V, -20 C)
   :header-rows: 1

   * - Comparator
     - Edge, overdrive
     - x at rest, from d (mV)
     - x reaches d
     - y at 0.515 V
     - output at half supply
   * - 0
     - rise, 20 mV
     - -229
     - 193
     - 315
     - 707
   * - 0
     - rise, 200 mV
     - -228
     - 58
     - 152
     - 429
   * - 0
     - fall, 20 mV
     - +395
     - 365
     - 561
     - 841
   * - 0
     - fall, 200 mV
     - +385
     - 220
     - 362
     - 554
   * - 7
     - rise, 20 mV
     - -185
     - 130
     - 270
     - 650
   * - 7
     - rise, 200 mV
     - -185
     - 52
     - 154
     - 442
   * - 7
     - fall, 20 mV
     - +406
     - 350
     - 520
     - 799
   * - 7
     - fall, 200 mV
     - +399
     - 194
     - 323
     - 518

The pooled 430 ps is the 20 mV fall of comparator 3 (859 ps) less the 200 mV rise of comparator 0
(429 ps). Each edge spreads 280 to 300 ps by itself, and the two floors at 200 mV lie 125 ps apart for
comparator 0 and 76 ps apart for comparator 7. For comparator 0 the terms compare with the stage budgets
as follows:

.. list-table:: Stage terms of comparator 0 (ps)
   :header-rows: 1

   * - Stage
     - Budget
     - rise 20 mV
     - rise 200 mV
     - fall 20 mV
     - fall 200 mV
   * - First (input to x at d)
     - 250 at 20 mV
     - 193
     - 58
     - 365
     - 220
   * - Second (x at d to y at the threshold)
     - 200 at 20 mV
     - 122
     - 94
     - 196
     - 142
   * - Output buffer (y to output)
     - 120
     - 392
     - 277
     - 280
     - 192

The first stage's spread is 135 ps on the rise and 145 ps on the fall, the second stage's 27 and 53 ps
and the buffer's 116 and 88 ps. The budget of 50 ps between the floors is missed by the first stage,
whose fall floor is 162 ps above its rise floor, and partly offset by the buffer, whose rise floor is
85 ps above its fall floor.

Each term has its own floor at 1.08 V:

- First stage. x must cover its rest before it reaches the trip, and that rest is 185 to 229 mV below
  d and 385 to 406 mV above it, against the plan's 150 mV. The pair's current at 20 mV is small at
  this corner. At the trip the tail carries 122 uA rather than 150 uA, because the sink is out of
  saturation with its drain at 0.13 V, and the pair runs in moderate inversion (gm/Id about 19 V^-1,
  Vgs 0.51 V against a 0.45 V threshold). So 20 mV gives about 23 uA, 19 % of the tail, where weak
  inversion would give 29 %. x then crosses d at 0.52 mV/ps against 4.6 mV/ps at 200 mV on the rise.
  On the fall x starts about 0.26 V below VDDA, where the mirror output enters triode against the
  y-gated limit, so its high rest follows the supply and not d (0.43 V). With no block to help it, x
  falls at 1.8 mV/ps on average even at 200 mV, which sets the 220 ps fall floor.
- Second stage. At the trip xm6 has Vsg 0.63 V against a 0.51 V threshold and carries 13 uA (gm
  0.17 mS). Its current grows only as x moves past d, so y crosses the inverter's threshold at 2.5 to
  2.9 mV/ps at 20 mV against 7 to 8.6 mV/ps at 200 mV. The term meets its budget, but the 20 mV fall
  (196 ps) has no margin, because x crosses d there at only 0.54 mV/ps.
- Output buffer. Even on the fast y of a 200 mV step the three inverters take 192 ps when y rises and
  277 ps when it falls, against 120 ps. A falling y is the slower case because b1 then rises through
  the 0.4 um PMOS of xi1. At 20 mV y spends 85 to 115 ps more inside the first inverter's transition.

No one stage holds the excess. The first stage and the buffer each spread 90 to 145 ps, and the fall
floor of the one and the rise floor of the other set the floors apart. Each term would have to come
close to its budget at once, which the changes tried so far have not done. The trials in the design
review, third round, Trials, agree with this. The larger tail (165 uA) bought 22 ps at ss_cold, a
shorter pair lost 8 ps there, and a stronger block trickle moved x's low rest but not the figure.
Widening the first buffer inverter or the second stage loaded y and lost 37 and 56 ps. A keeper on y
nearly tripled the figure, and taking out the 14 fF from x to the sink's gate lost 35 ps. The best
combination gave 366 ps at ss_cold on the schematic, and extraction adds 30 to 50 ps to that.

Not yet tried: a self-biased copy of the first inverter as a reference for a swing limit on y, and
sizing by group of taps. The row stays in ``signoff/pending`` with the best figure of each corner.
