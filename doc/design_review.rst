Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases by hand. Their findings
(R1 to R11) and two later cases found by reading the plan against the specification (C1, C2) are listed
below with the fix taken and the run that covers each. The state column gives the result of the named run
on the current sources, from ``signoff run signoff/droop_monitor.toml`` unless another command is named.
All figures are from schematic netlists.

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
       ss_hot; ``droop`` at every corner.
     - Open. See `Results`_.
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
     - Open. The integral equals the kick charge times the tap resistance, so decoupling cannot reach
       0.3 mV ns.
   * - R5
     - A population-count encoder that steps once a clock loses both strobes of a threshold when the rail
       turns back within the lag.
     - high
     - Per-line events queued in level order, one strobe a clock, 16 entries, sticky overflow.
     - ``make logic-test``, case 2 (turn-back at eight clock phases).
     - Met.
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
     - The model integrates the overdrive.
     - ``model`` bench, figure ``ramp_error_ps``.
     - Not built yet.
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
     - ``signoff`` faults group.
     - Not built yet.
   * - C1
     - The reference source resistance shifts every threshold (50 ohm loses 5 mV at each end), and no row
       checks absolute thresholds.
     - medium
     - References fed through 5 ohm in every bench, and a row on the absolute rail threshold error of all
       eight levels at every corner.
     - ``thresholds`` bench (row ``threshold_error``).
     - Open. See `Results`_.
   * - C2
     - BIAS_OK releases the logic while the comparators are still slow, and reset release queues false
       rises, so strobes appear with no crossing.
     - medium
     - Events are blanked for 256 clocks (1.02 us) after synchronised BIAS_OK rises and after reset release.
     - ``blanking`` bench; ``make logic-test`` case 3.
     - Met.

Results
-------

RESULTS_PLACEHOLDER
