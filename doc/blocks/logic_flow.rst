Logic flow
==========

The droop logic (``rtl/droop_logic.sv``) is placed and routed on sg13g2_stdcell with the PDK's stock OpenROAD flow scripts, for one 250 MHz clock. ``flow/run.sh`` runs the flow from synthesis to the final report with the settings in ``flow/config.mk`` and the constraints in ``flow/constraint.sdc``. ``flow/report.py`` then times the routed design at the slow and the fast corner and counts the detailed-route violations.

Running the flow
----------------

You run the flow from the project root with ``make flow`` or ``bash flow/run.sh``. The work goes into ``build/flow``, or into ``$SIGNOFF_DIR`` when signoff runs it as the command bench ``flow``. Every run starts from an empty work area. ``NUM_CORES`` sets the flow's threads and defaults to 2. ``FLOW_HOME`` must point at the flow scripts.

The flow's own output is long, so it goes to ``orfs.log`` in the work area, and the script prints only the stage names, the stock flow's wall time and the figures. A failed stage, a missing result or report, or a figure that cannot be read stops the script with a non-zero exit, and no figure is printed. The final layout is ``results/ihp-sg13g2/droop_logic/base/6_final.gds`` under the work area.

The flow's DRC and LVS targets are not run. Note that its ``make lvs`` fails as installed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns
     - worst setup slack over both corners, recovery and max-delay checks included
   * - hold_slack_ns
     - worst hold slack over both corners, removal checks included
   * - route_violations
     - detailed-route violations of the final route
   * - setup_slack_ns_slow, setup_slack_ns_fast
     - worst setup slack at one corner
   * - hold_slack_ns_slow, hold_slack_ns_fast
     - worst hold slack at one corner
   * - cell_area_um2, utilisation_pct
     - standard-cell area of the finished design and its share of the core, from the flow's final report

Timing and route checks
-----------------------

Each corner is timed in its own OpenROAD session (``flow/timing.tcl``), with only that corner's Liberty loaded. The session reads the final database and the SPEF that the flow extracts with the platform's RCX rules, then the project's constraint file. Clocks are propagated and every cell and net delay is derated by 5 % (0.95 early, 1.05 late). The same SPEF serves both corners. The sessions leave ``timing_slow.log`` and ``timing_fast.log`` in the work area, with the worst path of each path group.

Every driver must be annotated from the SPEF. The only exception is the clock tree builder's dummy loads (``clkload*``), whose outputs drive no net.

The violation count is read from the detailed router's report ``5_route_drc.rpt``. That report is empty when the route is clean, so the script also reads the router's last violation count from its log and stops if the two disagree. Filler cells go in after detailed routing, so they are not in that count.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - reads the SystemVerilog with Yosys' built-in read_slang
   * - CORNERS
     - slow fast
     - repairs both corners, with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
   * - HOLD_SLACK_MARGIN
     - 0.10 ns
     - leaves room for the change from the flow's estimates to the final extraction
   * - SETUP_SLACK_MARGIN
     - 0.05 ns
     - as for hold
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 45 %, 0.60
     - room for the repair and clock buffers and for routing
   * - CTS_CLUSTER_SIZE
     - 8
     - Liberty's fanout limit of 8 binds the clock tree leaves too
   * - CTS_BUF_DISTANCE
     - 100 um
     - buffers the long wires near the root
   * - MAKE_TRACKS
     - ``flow/make_tracks.tcl``
     - puts Metal1 to Metal5 tracks on the cells' grid (0.48 um in x, 0.42 um in y), which the platform's tracks miss
   * - FASTROUTE_TCL
     - ``flow/fastroute.tcl``
     - layer adjustment of 0.3 on Metal2 to Metal5
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells, because fillers go in after detailed routing and a decap's Metal1 could meet a route unchecked
   * - OR_SEED
     - 7
     - fixes the detailed router's seed

Constraints
-----------

The 5 % derate is set in the constraint file as well, so the flow repairs against the derated timing.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - clk
     - 4.0 ns period
     - 250 MHz
   * - every input
     - driven by sg13g2_buf_4
     - on-die driver
   * - every output
     - 10 fF load, output delay 0 to 1.2 ns
     - on-die receivers and the count readout
   * - count_addr
     - input delay 0.2 to 1.6 ns, setup multicycle of 2 clocks
     - quasi-static, held for a clock before count_data is read
   * - therm, test_en, count_en, bias_ok, rst_n
     - max delay 2.0 ns without clock latency, no hold check
     - asynchronous, each enters a two-flop synchroniser (rst_n only for its release)

Results
-------

The figures below come from one run of ``bash flow/run.sh`` with ``SIGNOFF_DIR`` set to a folder of its own and ``NUM_CORES`` at 2, on the sources of commit 2504192 (the logic with its sixteen 16-bit counters), on 26 December 2026. The flow bench of ``.ci/run`` on a clean clone of 2504192 printed the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - setup_slack_ns_slow
     - 0.425 ns
     -
   * - setup_slack_ns_fast
     - 1.840 ns
     -
   * - hold_slack_ns_slow
     - 0.265 ns
     -
   * - hold_slack_ns_fast
     - 0.111 ns
     -
   * - setup_slack_ns
     - 0.425 ns
     - at least 0
   * - hold_slack_ns
     - 0.111 ns
     - at least 0
   * - route_violations
     - 0
     - at most 0
   * - cell_area_um2
     - 63,172 um²
     -
   * - utilisation_pct
     - 50 %
     -

The worst setup path now runs from the settle counter through the blank decision into the write enables of the event queue's entries, at the slow corner. The counters are off it: each increments in place from its own bit of a one-hot enable decoded from the registered strobe, code and direction, and none of their paths is among the worst. With the 8-bit counters updated through the read mux, the worst path ran through that mux and the increment at 0.271 ns (the run of commit c276c12 that this note gave before). The worst recovery path, from the reset release to a counter flip-flop through six buffers, has 0.996 ns.

The design has 2,746 cells after synthesis, 612 of them flip-flops, with 63,172 um² of cells at 50 % of the 125,204 um² core, and the die is 391.54 um square (48,709 um² and 344.69 um with the 8-bit counters). The stock flow took 774 s of wall time on 2 cores, of which detailed routing took 545 s and global routing 82 s. The detailed router's first three passes left 811, 252 and 183 violations, and nine more passes worked on the last one before the route came out clean; the 8-bit design took 121 s of detailed routing.
