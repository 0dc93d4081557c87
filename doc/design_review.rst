Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases by hand. Their findings
(R1 to R11), two later cases found by reading the plan against the specification (C1, C2), the review of
the first landed comparator (D1 to D7), the second round on the revised plan (R12 to R16) and the third
round on the landed design (R17 to R27) are listed
below with the fix taken and the run that covers each. The state column gives the result of the named run
on the current sources, from ``signoff run signoff/droop_monitor.toml`` unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - The block's mirror device carries its full current at the trip and moves it by x/gm, so the 20 mV
       falling step and the bottom of the droop can fail to switch.
     - high
     - The block's output device runs from the mirror node ``d``, so it carries nothing at the trip.
     - ``trip`` bench at four corners (row ``trip_shift``); 20 mV falling step at TAP0 in ``dispersion`` at
       ss_hot; ``droop`` at every corner; block current at the trip in ``headroom`` (row ``block_current``).
     - Met. See `Results`_.
   * - R2
     - The block speeds one edge and opposes the other, so the uncompensated edge alone exceeds the
       dispersion limit.
     - high
     - Rise and fall dispersion are budgeted apart. The block also clamps the high side of the first-stage
       output, which shortens the falling edge.
     - ``ratio`` bench per edge, with and without the block.
     - Open. See `Results`_.
   * - R3
     - At TAP0 the tail node sits one gate-source voltage below 0.64 V, so at ss_cold the tail sink leaves
       saturation and the first-stage low rest follows the common mode.
     - high
     - Tail sink saturated with INN = 0.64 V and INP = 0.54 V at ss_cold.
     - ``headroom`` bench (row ``tail_saturation``).
     - Open, see ``doc/failures/tail_headroom.rst``.
   * - R4
     - 1 kohm ladder segments leave a 1.1 ns ladder mode and about 2 mV ns on TAP3 after a kick.
     - high
     - 250 ohm segments, references through 5 ohm in every bench, MIM on each inner tap.
     - ``dispersion`` saves TAP3 (row ``tap_kick``); ``ladder_kick`` unit bench.
     - Open. The decoupling only spreads the kicked charge over time, so the kick itself must shrink.
   * - R5
     - A population-count encoder that steps once a clock loses both strobes of a threshold when the rail
       turns back within the lag.
     - high
     - Per-line events queued in level order, one strobe a clock, 16 entries, sticky overflow.
     - ``logic`` bench around the model (rows ``logic_failures``, ``logic_checked``), its turn-back case at
       eight clock phases; the long droop records in the ``model`` bench at every corner (row ``records``).
     - Met. See `Results`_.
   * - R6
     - Offset parts add up to more than the budget, and the divider and ladder had no width.
     - medium
     - Pair 3.2 um2 and mirror 2.56 um2 a side, rppd 2 um wide.
     - ``offset`` bench, 50 samples (rows ``offset_sigma``, ``offset_sigma_rail``).
     - Met. The run with mismatch on the resistors alone has not been made.
   * - R7
     - Other comparators switch with the measured one and kick the shared taps and NBIAS, so each delay
       depends on its neighbours.
     - medium
     - NBIAS decoupled with 1 pF on top of the sink gates, 25 ns rest before each step, one step sequence
       shared with the model.
     - ``dispersion`` saves NBIAS (row ``nbias_kick``).
     - Open. The runs with the measured comparator alone and in reversed order have not been made.
   * - R8
     - A model that fires once the elapsed time reaches the delay at the present overdrive fires early on a
       ramp.
     - medium
     - The model integrates the overdrive from the crossing and fires t0 after the integral reaches
       K(V) = (d(V) - t0) V.
     - ``model`` bench, figure ``ramp_error_ps``.
     - Superseded by R18 and R23: the model's first stage is now a state. See `Third round results`_.
   * - R9
     - IBIAS arriving late after reset gives rising strobes with no crossing.
     - medium
     - BIAS_OK from a replica sink against a weak pull-up, synchronised and holding the logic blank.
     - ``blanking`` bench: IBIAS ramps over 1 us with the rail at 1.26 V.
     - Met.
   * - R10
     - A 2 ns TEST_EN pulse switches the mux and disturbs the lines where the line synchronisers see it.
     - medium
     - The mux select is the logic's registered test mode, and 8 clocks of blank follow every change.
     - ``blanking`` bench: 2 ns TEST_EN pulses at eight clock phases; ``make logic-test`` case 4.
     - Met.
   * - R11
     - A planted fault in the comparator schematic alone cannot move rows judged on the extracted array.
     - medium
     - Circuit faults patch the layout script as well and redraw; the model fault is caught by the
       project's own row on the model's dispersion.
     - ``signoff`` faults group; the replica sink width fault patches the comparator and the layout
       script, and is caught by the project row ``model_dispersion_held``.
     - Met. See `Results`_.
   * - C1
     - The reference source resistance shifts every threshold (50 ohm loses 5 mV at each end), and no row
       checks absolute thresholds.
     - medium
     - References fed through 5 ohm in every bench, and a row on the absolute rail threshold error of all
       eight levels at every corner.
     - ``thresholds`` bench (row ``threshold_error``).
     - Met. See `Results`_.
   * - C2
     - BIAS_OK releases the logic while the comparators are still slow, and reset release queues false
       rises, so strobes appear with no crossing.
     - medium
     - Events are blanked for 256 clocks (1.02 us) after synchronised BIAS_OK rises and after reset release.
     - ``blanking`` bench; ``make logic-test`` case 3.
     - Met.
   * - D1
     - The first comparator spread 675 to 929 ps: x rested 350 to 480 mV from the trip and a class-A
       second stage added 450 to 570 ps.
     - high
     - x limited on both sides (the block below, a y-gated PMOS above), a replica-biased second stage
       balanced at x = d, a tapered buffer. Stage delays in ``doc/blocks/comparator.rst``.
     - ``dispersion`` at four corners (rows ``dispersion``, ``delay_20mv``).
     - Open. See `Results`_.
   * - D2
     - The block carried 0.01 % of the tail at the trip and did nothing for the dispersion.
     - high
     - The block is a follower from d into x, gated one small drive above d by a trickle into a diode.
     - ``ratio`` at four corners (stretch row ``dispersion_ratio``); ``headroom`` (row ``block_current``).
     - Open. See `Results`_.
   * - D3
     - ``comparator_plain`` copied the whole comparator, so the ratio compared two netlists.
     - medium
     - ``comparator_core`` and ``vdcb`` are their own subcircuits; ``comparator`` and
       ``comparator_plain`` instantiate the one core.
     - ``ratio``.
     - Met.
   * - D4
     - The tail node sat 77 to 177 mV above ground, so the tail sink left saturation at ss_cold.
     - high
     - 30-unit tail sink; the row stays open (see Results).
     - ``headroom`` (rows ``tail_saturation``, ``tail_headroom``).
     - Open. See `Results`_.
   * - D5
     - NBIAS moved 8.1 to 9.7 mV when the comparators switched.
     - high
     - Each tail's gate sits behind its own 110 kohm rppd filter, and no rail-to-rail node sits on a
       device gated by NBIAS (the second-stage sink takes its gate from its replica).
     - ``dispersion`` (row ``nbias_kick``).
     - Met. See `Results`_.
   * - D6
     - The taps took 2.3 to 3.6 mV ns of kick, spread by 40 pF of MIM.
     - high
     - Tap decoupling cut to 9.3 pF in all, as the plan's budget says. The kick at its source is not cut
       yet.
     - ``dispersion`` (row ``tap_kick``).
     - Open. See `Results`_.
   * - D7
     - delay_20mv had 3 % margin at ss_hot.
     - medium
     - Budget 1.0 ns at tt and 1.3 ns at ss.
     - ``dispersion`` (row ``delay_20mv``).
     - Met. See `Results`_.
   * - R12
     - The mux's switches were estimated to be both off at ss_cold.
     - none (refuted)
     - None; the margin is kept in view.
     - ``mux_ron`` at four corners and at the crossings (``make crossings``).
     - Met. See `Results`_.
   * - R13
     - At 1.08 V a single y-gated PMOS holds x some 430 mV above the trip.
     - high
     - The y-gated PMOS limit is kept; x's rest against d is benched on both sides at every corner.
     - ``headroom`` (rows ``x_low_rest``, ``x_high_rest``).
     - Open. See `Results`_.
   * - R14
     - Comparator 7's pair has about 10 mV of drain-source voltage at ss_hot.
     - high
     - Mirror widened to 12 um for all eight comparators, which raises d; every comparator's headroom is
       benched at its own tap. Sizing by group of taps was tried and raised the dispersion.
     - ``headroom`` (rows ``pair_headroom``, ``mirror_headroom``, ``tail_headroom``).
     - Open. See `Results`_.
   * - R15
     - The tails' ground return drops about 9.5 mV along a 300 um Metal1 rail.
     - medium
     - bias_mirror mid-row and a four-metal VSSA bus; one resistance extraction run outside CI.
     - ``make ground`` (recorded in ``doc/crossings.rst``).
     - Met. See `Results`_.
   * - R16
     - Both planned circuit faults named parts that no longer exist.
     - medium
     - The block's follower gate on d (schematic and layout script) and a pair finger wired across in the
       layout script; for the model, the second stage's replica sink drawn as wide as its sink (schematic
       and layout script).
     - ``signoff`` faults group of both configurations.
     - Met. See `Results`_.

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit 71d7327 (signoff 1.6c), run on
25 December 2026 at tt, ss_hot, ss_cold and ff_cold, with the ``logic``, ``reset``, ``model`` and
``flow`` benches and the faults group in the same run. Every bench that holds the comparator array
simulates the netlist that signoff extracts from the drawn array. The ``headroom``, ``ratio`` and
``mux_ron`` benches hold their blocks as schematics. ``make crossings`` was run outside CI on the tree of
commit 54ee212 and is recorded in ``doc/crossings.rst``; it has not been run on the 1.5 um tail.

R1
  Trip errors within 1.45 mV at TAP0, TAP3 and TAP7 (0.94 mV at tt, 0.70 mV at ss_hot, 0.63 mV at
  ss_cold, 1.45 mV at ff_cold; row ``trip_shift``, met). The droop switches all eight comparators both
  ways at every corner (row ``droop``, 0 errors). The block's current at the trip is 0.12 to 0.43 % of
  the tail (row ``block_current``, met).

R2
  Ratio bench on schematic comparators: 0.77, 1.01, 1.05 and 0.55 at tt, ss_hot, ss_cold and ff_cold
  (stretch row ``dispersion_ratio``, missed). The block helps at tt and ff_cold and leaves the 1.08 V
  corners where they were.

R3 and D4
  With INN = 0.64 V and INP = 0.54 V the tail sink carries 82.9 % (ss_cold) to 93.3 % (ff_cold) of its
  current at 0.3 V (row ``tail_saturation``, out of reach), and at the worst tap it is 40 mV short of
  saturation at ss_hot (row ``tail_headroom``, out of reach).

R4 and D6
  TAP3 takes 4.60 to 6.80 mV ns over the 2 ns after a step (row ``tap_kick``, out of reach after three
  attempts, ``doc/attempts/tap_kick_*.rst``).

R5
  The ``logic`` bench, with the model as its analog side, checks 1128 strobes and counts with no
  failure, among them the turn-back from 1.18 V to 1.02 V at eight clock phases (rows
  ``logic_failures`` and ``logic_checked``, met). The long droop records run at least 10,006 strobes
  and 12,052 true crossings through the model and the logic at each corner's table with no strobe error
  and no overflow (rows ``records``, ``records_crossings`` and ``records_strobes``, met).

R6
  Offset bench, 50 fixed-seed samples at tt on the extracted array: 3.41 mV at the comparator input and
  5.11 mV at the rail (rows ``offset_sigma`` and ``offset_sigma_rail``, met).

R7 and D5
  NBIAS moves 0.24 to 0.42 mV in the dispersion steps (row ``nbias_kick``, met), against 8.1 to 9.7 mV
  before each tail had its own filter.

R8
  Superseded by R18 and R23: the model's first stage is now a state, and its ramp figures are under R18.

R9 and R10
  Blanking bench, zero strobes at every corner (row ``blanking``); the reset test gives no unknown
  output.

R11 and R16
  The block's follower gate on d, patched into ``circuits/vdcb.sp`` and the layout script and redrawn,
  raises the extracted dispersion to 393 ps at tt and 470 ps at ff_cold, caught by the project row
  ``dispersion_held`` (the locked ``dispersion`` row fails without the fault at the 1.08 V corners, and
  signoff catches a fault only with a row that passes without it). The second stage's replica sink
  drawn as wide as its sink raises the model's dispersion, rebuilt from the faulty extracted array, to
  641 ps at tt and 484 ps at ff_cold, caught by ``model_dispersion_held``. The encoder whose read index
  steps by two gives 123 failures in the ``logic`` bench. The pair finger wired across in the layout
  script fails LVS in the array's configuration. All four faults are caught.

D1 and D7
  Extracted dispersion 249.5 ps at tt, 347.2 ps at ss_hot, 402.1 ps at ss_cold and 220.2 ps at ff_cold
  (row ``dispersion``, out of reach). Mean delay at 20 mV 0.55 ns at tt and 0.76 ns at ss_hot (row
  ``delay_20mv``, met, inside the 1.0 and 1.3 ns budgets).

D2
  See R2. The block lifts x towards the trip on the rising edge, and its fault shows what it is worth at
  tt and ff_cold.

D3
  ``comparator`` and ``comparator_plain`` both instantiate ``comparator_core``.

R12
  The mux measures 0.58 to 2.79 kohm over 0.60 to 0.87 V (row ``mux_ron``, met), and 2.92 kohm at the
  crossing ss_cold_high (``doc/crossings.rst``).

R13
  x rests 275 to 326 mV below d and 78 to 415 mV above it with 200 mV of overdrive (rows
  ``x_low_rest`` and ``x_high_rest``, out of reach).

R14
  Every comparator benched at its own tap: the input pair is out of saturation by up to 181 mV at ss_hot
  (row ``pair_headroom``, out of reach), and the mirror has 8.7 mV to spare at ss_hot (row
  ``mirror_headroom``, met). Sizing by group of taps was tried (``doc/attempts/headroom_01.rst``) and
  raised the dispersion.

R15
  Resistance extraction of the drawn array (``make ground`` on the tree of commit 9197e49): the tails'
  sources sit 0.41 mV above the VSSA pin at tt and 0.37 mV at ss.

C1
  Thresholds bench: the worst threshold error is 3.06 mV at ff_cold (row ``threshold_error``, met).

C2
  Blanking bench as for R9, and the ``logic`` bench's late-bias case: zero strobes.

Third round
-----------

The third round ran the landed design on a clean clone and on held-out droop waveforms. Its finding on
the dispersion at the 1.08 V corners (365 ps at ss_hot and 430 ps at ss_cold, extracted) came with the
trials below, each one change to attempt 5 of the comparator dispersion note (Comparator dispersion
over 250 ps at the slow corners), simulated on the schematic with the ``dispersion`` bench. That
note's stage split at ss_cold shows where the figure comes from.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R17
     - ``.ci/run`` failed in the faults group: two layout builds side by side shared the kit's
       preprocessed PCell module in the temporary folder, and one deleted the other's.
     - high
     - Every KLayout run of the Makefile's layout target and of the flow gets a temporary folder of its own.
     - ``.ci/run`` twice on a clean clone.
     - See `Third round results`_.
   * - R18
     - On held-out droop waveforms the model ran 0.5 to 0.7 ns late on average and up to 3.4 ns late on
       slow rising ramps, because it started x at rest on every crossing and had no trip error.
     - high
     - The model rebuilt with its first stage as a state and each comparator's own trip.
     - ``model`` bench rows ``model_point_error`` and ``model_ramp_error``.
     - See `Third round results`_.
   * - R19
     - The records checked only 5124 to 6648 strobes and gave no timing figure.
     - medium
     - At least 10,000 checked strobes; the spread of line latency printed.
     - ``model`` bench rows ``records_strobes``; figure ``records_latency_ps``.
     - See `Third round results`_.
   * - R20
     - Dispersion at the 1.08 V corners over the limit after five attempts.
     - medium
     - The locked row carries ``out_of_reach``; the dispersion note gains the stage split at ss_cold.
     - ``dispersion`` bench.
     - See `Third round results`_.
   * - R21
     - The comparator's own rows had fewer than three recorded attempts each.
     - medium
     - Three attempts each or met, none raising the dispersion above its best figure.
     - ``headroom`` and ``dispersion`` benches.
     - See `Third round results`_.
   * - R22
     - Held-out droop shapes on the extracted array: 40 strobes each, all right.
     - none
     - None.
     - Kept for later reviews.
     - No fault.
   * - R23
     - A fixed t0 after u crosses zero serves steps only, and loses the second stage's own spread.
     - high
     - The second stage is a state of its own, and the output buffer's delay grows as it crosses slowly.
     - ``model`` bench rows ``model_point_error`` and ``model_ramp_error``.
     - See `Third round results`_.
   * - R24
     - The model's thresholds were the ideal taps, while each comparator trips 0.1 to 3 mV away.
     - high
     - Each comparator's trip from a DC sweep of the extracted array with its ladder and reference feeds,
       resolved to 0.05 mV.
     - ``model`` bench, figures ``threshold0_error_mv`` to ``threshold7_error_mv``.
     - See `Third round results`_.
   * - R25
     - A checker that predicts strobes from the ideal thresholds counts wrong strobes where the model
       trips at its own.
     - medium
     - The checker reads the trips from the model's table, and counts turns within 0.1 mV of a trip apart.
     - ``model`` bench rows ``records`` and ``records_strobes``; figure ``records_grazes``.
     - See `Third round results`_.
   * - R26
     - The first-stage equation needs the pair's drive, which the slow sweep does not give.
     - medium (partly refuted)
     - The drive is fitted to u of every grid step, whose slope just after the step is printed.
     - ``model`` bench.
     - See `Third round results`_.
   * - R27
     - A 100 mV/ns ramp turning at 0.92 V spends only 0.4 ns past TAP0.
     - medium
     - Every ramp holds 10 ns at 0.92 V and at 1.26 V before it turns.
     - ``model`` bench.
     - See `Third round results`_.

Trials
~~~~~~

.. list-table:: Pooled dispersion of each trial on the schematic (ps)
   :header-rows: 1

   * - Change to attempt 5
     - ss_hot
     - ss_cold
   * - none
     - 336
     - 381
   * - tail raised to 165 uA (33 units)
     - 327
     - 359
   * - input pair L = 0.15 um
     - 323
     - 389
   * - block trickle doubled, xm4 widened to match
     - 334
     - 380
   * - block trickle four times, xm4 widened to match (x's low rest from 327 to 288 mV at ss_hot)
     - 335
     - 378
   * - first buffer inverter 1.5 times wider
     - 359
     - 418
   * - second stage and its replica 1.5 times wider
     - 385
     - 437
   * - weak keeper on y from the first buffer inverter
     - 809
     - 1062
   * - tail 165 uA, pair L = 0.15 um and trickle four times together (256 to 261 ps at tt)
     - 311
     - 366
   * - the 14 fF from x to the sink's gate taken out
     - 464
     - 416

Third round results
~~~~~~~~~~~~~~~~~~~

The figures below come from ``.ci/run`` on a clean clone of commit 71d7327 (signoff 1.6c), run on
25 December 2026 at the four corners, unless another run is named.

R17
  Every KLayout run of the Makefile's layout target and of the flow script now has a temporary folder
  of its own. The faults groups of both configurations, which build the layout twice side by side,
  passed in ``.ci/run`` on clean clones of commits 0e11e76 and 71d7327.

R18 and R23
  The model now keeps the first stage's output and the second stage as states, with each comparator's
  own trip and the output buffer's delay growing as the second stage crosses slowly
  (``doc/blocks/model.rst``). Its line times follow the extracted array within 26.4 to 42.0 ps at the
  30 dispersion points and within 75.4 to 113.6 ps at every crossing of rail ramps of 2 to 100 mV/ns,
  against 399 to 777 ps on the droop-slope ramp alone before. The rows ``model_point_error`` (missed at
  tt, ss_hot and ff_cold) and ``model_ramp_error`` (missed at ss_cold) stay in ``signoff/pending``
  after three attempts (``doc/failures/model_state.rst``). The model's agreement on dispersion is
  11.0 ps at tt (locked row ``model_agreement``, met). The held-out waveforms were not run here.

R19
  The records check 10,006 to 10,018 strobes and 12,052 to 12,324 crossings at the corners with no
  failure (rows ``records``, ``records_crossings`` and ``records_strobes``, met). The line's edge
  after the true crossing spreads by 2.0 ns at tt, 4.6 ns at ss_hot, 6.3 ns at ss_cold and 2.4 ns at
  ff_cold (``records_latency_ps``).

R20
  Extracted dispersion 249.5 ps at tt, 347.2 ps at ss_hot, 402.1 ps at ss_cold and 220.2 ps at ff_cold,
  with the 1.5 um tail kept from the headroom attempts (row ``dispersion``, out of reach, pending).
  The stage split at ss_cold, on commit 3556f49, is in ``doc/failures/comparator_dispersion.rst``.
  signoff reads each of the lock's ``out_of_reach`` entries as a file name, so it reports the three
  text records as missing files; the row is pending either way.

R21
  mirror_headroom is met (8.7 mV at ss_hot) by a 1.5 um tail and a 1.75 um high-side limit, which also
  lowered the dispersion at every corner. pair_headroom (-181 mV), tail_headroom (-40 mV),
  tail_saturation (82.9 %), x_low_rest (326 mV), x_high_rest (415 mV) and tap_kick (6.80 mV ns) carry
  ``out_of_reach`` with three attempt records each in ``doc/attempts/`` and stay pending. All
  attempts are listed in ``doc/blocks/comparator.rst``.

R24
  The DC trips put the rail thresholds 0.06 to 3.06 mV from nominal over the levels and corners (the
  datasheet's threshold table).

R25
  The checker takes its thresholds from the table's trips. 30 to 44 turns of the rail a corner came
  within 0.1 mV of a trip and were counted apart (``records_grazes``). A second failure of the
  checker, an order fault where a strobe was matched to the earlier crossing of an excused pair, is
  described in ``doc/failures/model_state.rst``.

R26
  u's slope 50 to 150 ps after each grid step is printed in the model bench's log, and the drive is
  fitted to the times at which u reaches -60 to 50 mV after each grid step and on the fitting ramps.

R27
  Every ramp holds 10 ns at 0.92 V and at 1.26 V before it turns; no ramp grazes a tap.

Drawn front end
---------------

The ladder, divider and input mux are now drawn, and every bench of the droop monitor simulates them
extracted with the comparator array. The figures below come from ``.ci/run`` on a clean clone of commit
38e640e (signoff 1.6c), run on 25 December 2026 at the four corners. They stand beside the figures of
commit 71d7327 above, which had the three blocks as netlists.

R4 and R7
  The TAP3 disturbance integral on the extracted ladder and its drawn 9.3 pF of decoupling is 4.59 to
  6.77 mV ns (row ``tap_kick``, out of reach, pending), against 4.60 to 6.80 mV ns with the ladder as a
  netlist. NBIAS moves by 0.24 to 0.42 mV (row ``nbias_kick``, met).

R12
  The extracted mux measures 0.58 to 2.79 kohm over 0.60 to 0.87 V, both in its own configuration and in
  the droop monitor's (row ``mux_ron``, met), the same as its netlist.

R20
  Extracted dispersion 249.3 ps at tt, 346.0 ps at ss_hot, 402.1 ps at ss_cold and 220.1 ps at ff_cold
  (row ``dispersion``, out of reach, pending). The lock's ``out_of_reach`` now names the three records
  ``doc/attempts/dispersion_03.rst`` to ``dispersion_05.rst``, and signoff reads them as files.

C1
  The worst rail threshold error is 3.06 mV at ff_cold (row ``threshold_error``, met), the same as with
  the passives as netlists.

Offset
  The 50 mismatch samples give 3.85 mV at the comparator and 5.94 mV at the rail (rows
  ``offset_sigma`` and ``offset_sigma_rail``, met), against 3.41 and 5.11 mV before. The extracted
  netlists list their devices in another order, so the fixed seeds draw other dice
  (``doc/blocks/passives.rst``).

Model
  The ramp error at tt rose from 75.4 to 111.5 ps (row ``model_ramp_error``, out of reach, pending).
  In a rerun at tt with the ladder's former netlist, the transistors' line times differed by at most
  1 ps and the model's by up to 60 ps, because the drive fit moved (``doc/blocks/model.rst``).

Faults
  Two tap wires crossed in the ladder's layout script fail LVS in ``signoff/ladder.toml``. The four
  earlier faults are caught as before (README).

Power-up and latency
  The datasheet asks for rst_n held low until VDDA is in range, because BIAS_OK watches IBIAS only,
  and says that its latency plot and the model leave out the divider and mux lag.

Fourth round
------------

The fourth round ran the state model and its records against held-out droops and read the plan for
rail counting, threshold calibration and the front-end macro (R28 to R32 and R38), and a reviewer
with no part in the plan then worked cases by hand on the plan's new parts (R33 to R37). The state
column gives the result of the named run; where the fix belongs to a later issue of the project, the
column names that issue.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R28
     - The records' timing is set by the thresholds' error and offset, up to 2.7 ns on a 2 mV/ns ramp,
       not by the dispersion.
     - high
     - Rail counting, so that the die can measure its own trips through the counters; threshold
       calibration through them; the datasheet tells the reader of a record to use the die's trips.
     - ``histogram`` bench at every corner (row ``count_errors``); calibration bench and reading guide
       in the threshold calibration issue.
     - Rail counting met (see R28 below); calibration open, in the threshold calibration issue.
   * - R29
     - The records' checker excused a crossing as a graze whenever the rail later turned near that
       level's trip, however long before the turn the crossing was.
     - medium
     - A graze excuses only the last crossing of its level since the previous turn, and the next one
       before the next turn.
     - ``tests/test_strobe_checker.py`` (a strobe missing 200 ns before a graze of its level, which the
       old rule excused); rows ``records`` and ``records_strobes``.
     - Met. See R29 below.
   * - R30
     - Three scripts fell back to a fixed kit path when ``PDK_ROOT`` was unset.
     - low
     - ``mk/layout.mk``, ``crossings/run.py`` and ``model/characterise.py`` stop with a message that
       names ``PDK_ROOT``.
     - Each run once with ``PDK_ROOT`` unset.
     - Met. See R30 below.
   * - R31
     - The ladder's current in the reference feeds moves the end thresholds, and nothing said by how
       much per ohm.
     - medium
     - The ladder's note and the datasheet give each level's shift per ohm at REFT and at REFB.
     - ``thresholds`` bench at tt with 5 and 20 ohm feeds.
     - Recorded. See R31 below.
   * - R32
     - The model fires on a graze of a fraction of a millivolt that the transistors ignore.
     - medium
     - Graze cases in the model bench, scored on both.
     - ``graze_disagreements``
     - Open, in the threshold calibration issue.
   * - R33
     - A calibration by bisection on separate operating points costs too much CI time.
     - high
     - Trips from ``.dc`` sweeps; one run timed before the sample count is chosen.
     - Calibration bench's run time.
     - Open, in the threshold calibration issue.
   * - R34
     - The reference and rail wires of the macro could add ohms that move the thresholds by millivolts.
     - high
     - Each of those wires at most 1 ohm, printed by the macro script.
     - Macro configuration's threshold row.
     - Open, in the front-end macro issue.
   * - R35
     - A trip search that decides on "the counter grew" is biased by noise toggling the line.
     - medium
     - Decide on the line's final state: a toggle that returns adds one to each of the level's two
       counters.
     - Logic bench case 12; calibration bench ``noise_mv``.
     - Logic case met; ``noise_mv`` open, in the threshold calibration issue.
   * - R36
     - 16-bit counters updated through the read mux would leave the setup slack near -0.1 ns.
     - medium
     - The counters update one clock after the strobe, each in place from a one-hot enable decoded from
       the registered strobe, code and direction.
     - Flow ``setup_slack_ns`` at slow and fast.
     - Met. See R36 below.
   * - R37
     - Dropping test_en and count_en together kept or lost the pad counts by clock phase.
     - medium
     - The clear comes at the first clock that counts in the new source, which is never a clock of the
       mux's blank.
     - Logic bench case 13: both pins dropped together and either one a clock first, at eight clock
       phases each.
     - Met. See R37 below.
   * - R38
     - The README gave a figure from the run of an earlier commit, which a later run did not repeat.
     - low
     - The README's figures come from one run of the code that lands; a commit that changes a figure
       says so.
     - README against the final CI runs' values.
     - Met. See R38 below.

Fourth round results
~~~~~~~~~~~~~~~~~~~~

The figures below come from ``.ci/run`` on a clean clone of commit 2504192 (signoff 1.6c), run on
26 December 2026 at the four corners, unless another run is named.

R28
  The logic counts the rail's crossings while count_en is high (datasheet, Droop histogram). The
  ``histogram`` bench raises count_en on the whole extracted front end with the logic in
  co-simulation, drops the rail to 1.10 V and back and then to 0.93 V and back, and reads every
  counter: no counter is off its crossings at any corner (row ``count_errors``, met). The calibration that uses these counters, and the datasheet's guide to reading
  a record against the die's trips, belong to the threshold calibration issue.

R29
  The checker now excuses, at a turn within 0.1 mV of a trip, only the last crossing of that level
  since the previous turn, and the next one before the next turn. ``tests/test_strobe_checker.py``
  runs the case of the finding, a fall through level 3 without its strobe and a turn 0.05 mV short of
  trip 3 200 ns later: the old rule counted no failure and the new one counts the missing strobe. In
  the long records at tt (committed tt table, seeds 20261225 and 20261226 with 5,000 strobes each, run
  in Icarus outside signoff), the crossings that a graze excused fell from 58 to 35. The other 23 are
  now owed a strobe; every one of them had its strobe, so ``records_failures`` stayed 0 and
  ``records_strobes`` (10,022, every strobe checked either way) did not change.

R30
  With ``PDK_ROOT`` unset, ``make layout-divider`` stops with "layout: PDK_ROOT is not set",
  ``crossings/run.py`` with "error: PDK_ROOT is not set; point it at the folder that holds
  ihp-sg13g2", and ``model/characterise.py`` with "model: PDK_ROOT is not set; point it at the folder
  that holds ihp-sg13g2", each with a non-zero exit (one run each, 26 December 2026).

R31
  The ``thresholds`` bench at tt with 5 and 20 ohm feeds gives each level's shift per ohm: at REFT 0
  to -158 uV per ohm from level 0 to level 7, and at REFB +158 to 0 uV per ohm, rail terms. The table
  is in ``doc/blocks/passives.rst`` and the rule in the datasheet's threshold section.

R35
  Logic bench case 12: the rail rests at 1.215 V and pulses to 1.19 V for 8 ns, so line 6 falls and
  returns; counters {6, down} and {6, up} each read one more, and no other counter moves.

R36
  The counters update one clock after the strobe from a one-hot enable. The routed logic has 0.425 ns
  of setup slack and 0.111 ns of hold slack over the slow and fast corners with the 5 % derate, and no
  route violation (flow bench of the same run, and one run of ``flow/run.sh`` alone on the same
  sources, which gave the same figures). The worst setup path no longer touches a counter
  (``doc/blocks/logic_flow.rst``).

R37
  Logic bench case 13: after a pad count with count_en high, both pins dropped at once, test_en a
  clock first and count_en a clock first, each at eight clock phases, keep the pad counts in all 24
  cases. A rule that clears at the first clock of any new source, tried on a copy of the RTL, fails
  the cases where test_en falls a clock first, at every phase, because that clock counts the rail.

R38
  The README's and the datasheet's figures come from the CI run named above. The commits after it in
  the same landing change the logic bench's source, with its log unchanged, and the documents. Two of
  the model's figures differ from the run of 38e640e on 25 December on the same model sources
  (README); the README says so.
