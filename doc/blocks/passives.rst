Divider, input mux and threshold ladder
=======================================

The rail reaches the comparators through three passive blocks. The divider scales RAIL by 2/3 onto DIV, the input mux passes DIV (or the test pad) to the shared comparator input, and the ladder splits the two references into the eight thresholds TAP0 to TAP7. Every resistor is the kit's rppd poly resistor, 2 um wide, and the ladder taps are decoupled with the kit's MIM capacitor. The divider ratio and the tap spacing are both ratios of equal rppd units, so they hold at every corner while the absolute values move with the sheet resistance (234 to 286 ohm per square).

Ports
-----

The ports are listed in subcircuit order.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Description
   * - divider
     - rail
     - input
     - core rail, 0.92 to 1.26 V, fed through 10 ohm
   * - divider
     - div
     - output
     - 2/3 of rail, Thevenin resistance 3.6 kohm
   * - divider
     - vssa
     - supply
     - ground and resistor body
   * - input_mux
     - div
     - input
     - divided rail, passed while sel is low
   * - input_mux
     - pad
     - input
     - analog test pad, 0.60 to 0.87 V, passed while sel is high
   * - input_mux
     - sel
     - input
     - VDDA CMOS select from the logic
   * - input_mux
     - out
     - output
     - shared comparator input (CMP_IN), about 0.3 pF of load
   * - input_mux
     - vdda, vssa
     - supply
     - 1.08 to 1.32 V
   * - ladder
     - tap0
     - input
     - bottom reference REFB, 0.640 V
   * - ladder
     - tap1 to tap6
     - output
     - thresholds, 26.67 mV apart
   * - ladder
     - tap7
     - input
     - top reference REFT, 0.8267 V
   * - ladder
     - vssa
     - supply
     - ground for the decoupling and resistor body

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Size
     - Reason
   * - divider
     - rppd, six equal units (two above DIV, four below)
     - w = 2 um, l = 20.5 um, 2.69 kohm each
     - 16.2 kohm in all, so 78 uA at 1.26 V typical and below 100 uA at the low-resistance corner
   * - input_mux
     - sg13_lv_pmos, one a gate
     - w = 20 um in 4 fingers, l = 0.13 um
     - smallest device that keeps the on-resistance below 3 kohm at 0.60 V and ss_cold
   * - input_mux
     - sg13_lv_nmos, one a gate
     - w = 1 um, l = 0.13 um
     - completes the gate at the faster corners; it is below threshold over the input range at 1.08 V
   * - input_mux
     - select inverter
     - NMOS 0.74 um, PMOS 1.12 um, l = 0.13 um
     - drives the opposite gates of both switches
   * - ladder
     - rppd, two units in parallel a segment, seven segments
     - w = 2 um, l = 3.59 um, 500 ohm each
     - 250 ohm segments, 1.75 kohm in all, about 107 uA from the references
   * - ladder
     - cap_cmim on tap1 to tap6
     - 32 um by 32 um, about 1.55 pF each, 9.3 pF in all
     - the most that fits the 10 pF budget for tap decoupling, spread evenly over the six inner taps

The mux PMOS carries almost all of the current, because the NMOS sees at most 0.48 V of gate drive against a body-raised threshold at 1.08 V. Wider PMOS devices lower the on-resistance but add gate charge and junction capacitance on OUT, which the divider must also charge. The mux switches only at a change of test mode, so the select inverter is small.

A comparator input that switches pushes a charge Q into its tap (about 6 fC for a 30 fF coupling and a 0.2 V step). The full integral of the tap disturbance is Q times the tap resistance to the references, about 1.3 mV ns at tap1 and tap6 and 2.6 mV ns at tap3, whatever the decoupling. The MIM lowers the peak (about Q/C) and spreads the disturbance over the ladder time constant, so less of it falls inside the 2 ns after the kick. To lower the integral itself you must lower the segment resistance or the kick.

Layout
------

Each block is drawn by its own klayout.db script in ``layout/``, which places the kit's SG13_dev PCells one at a time and wires them by hand, with the helpers it shares with the comparator array in ``layout/drawing.py``. ``make layout`` draws all four blocks into ``build/gds/`` and their pictures into ``doc/blocks/``, and ``make layout-ladder`` (or ``layout-divider``, ``layout-input_mux``) draws one. Each block has its own configuration, ``signoff/ladder.toml``, ``signoff/divider.toml`` and ``signoff/input_mux.toml``, which runs the kit's DRC deck, matches the layout against the netlist, extracts the wiring capacitance and simulates the extracted block at the four corners. The droop monitor's configuration gives every block its ``layout`` key, so every bench that includes the front end simulates the extracted divider, mux, ladder and array together.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um²)
     - Wiring (fF)
     - Row on the block alone
   * - ladder
     - 70.0 by 109.2
     - 7,640
     - 150
     - tap_error, at most 1 mV
   * - divider
     - 23.4 by 26.2
     - 613
     - 55
     - ratio_error, at most 0.5 mV, and rail_current, at most 100 uA
   * - input_mux
     - 9.0 by 11.0
     - 99
     - 15
     - mux_ron, at most 3 kohm

Each configuration also carries an area row and the project's LU.b and wide-metal rows from ``layout/kit_rules.py``. The ladder and divider draw no transistors, so their rule bench runs with ``--passive``, which counts a layout without N+ as having no untied N+ area.

Ladder
~~~~~~

.. image:: ladder.png
   :alt: The drawn ladder, the resistor row with its tap pins at the top and the six MIM capacitors in two columns below

The sixteen 2 um by 3.59 um rppd units stand in one row at a 3.4 um pitch: a dummy, the two units of segment 0, the two of segment 1 and so on to segment 6, and a dummy. The current runs up through the even segments and down through the odd ones, so each inner tap joins the contact heads of its four units in one straight Metal1 and Metal2 bar, above the row for taps 0, 2, 4 and 6 and below it for taps 1, 3, 5 and 7. Every tap has its own Metal3 line, run in the gap between two units, to a pin on Metal3 at the top edge. The pins read tap0 to tap7 from left to right, the order of the comparator array's tap pins, so the eight tap wires can run straight. No metal lies over a working unit's body. Each dummy has its two heads shorted and tied to the substrate, so LVS drops it.

tap0 and tap7 carry the whole ladder current of 96 to 117 uA. Each reaches its pin on a 3.9 to 5.7 um wide Metal3 plate with fields of Via1 and Via2 cuts, about 0.4 ohm at typical from the script's count of squares and cuts. That moves every tap by at most 0.05 mV.

The six decoupling MIMs, 32 um by 32 um each and 9.3 pF in all, sit in two columns of three on one Metal5 bottom plate below the row. tap1 to tap3 are in the left column and tap4 to tap6 in the right, with tap1 and tap6 nearest the row, so that no cap's track crosses another tap's line. Each top plate leaves on TopMetal1 at the outer side, steps down to Metal2 and joins its tap's Metal3 line, which runs under the bottom plate to the row. A strip of substrate tie under the plate's top edge ties the bottom plate, the dummies and the substrate to VSSA.

Divider
~~~~~~~

.. image:: divider.png
   :alt: The drawn divider, eight rppd units in one row with the rail and div pins at the top and the ground tie at the bottom

The six 2 um by 20.5 um rppd units and two dummies stand in one row at a 3 um pitch, in the order dummy B A B B A B dummy, where A is a unit of the top third (RAIL to DIV) and B a unit of the bottom two thirds (DIV to VSSA). Both arms have their centroid at the middle of the row, so a linear gradient of sheet resistance moves them alike and leaves the ratio. The two A units are joined by a Metal2 track under the row, and the four B units in series by Metal1 straps between neighbours and two Metal2 tracks. RAIL and DIV rise from their units on 2 um wide Metal1 to Metal3 pins at the top edge, and VSSA is labelled on the Metal2 strip over the substrate tie at the bottom. The dummies are shorted end to end on Metal1 and tied down to the same strip.

Input mux
~~~~~~~~~

.. image:: input_mux.png
   :alt: The drawn input mux, the PMOS row in its well above the NMOS row, with the out pin at the right edge

The PMOS row sits in one NWell with its tie along the VDDA rail at the top: from left to right the select inverter's PMOS, the DIV gate's 20 um PMOS and the PAD gate's 20 um PMOS. The NMOS row lies below it, over a substrate tie along the full-width VSSA rail. Each 1 um NMOS sits under its PMOS with its two contact columns in line with the PMOS's first two, so they join on Metal1 with no further wiring. OUT is one 0.3 um Metal2 bar across the drain columns of both PMOS devices, taken up at the right edge to a Metal4 pin, so it can meet the comparator array's CMP_IN pin, which is on Metal4 at the array's left edge. SEL and its inverse run as two nested Metal2 loops on the left side. The extracted OUT carries 6 fF of wiring, most of it between the interleaved columns of the wide PMOS devices.

Benches
-------

Each bench is a plain ngspice deck in ``benches/``. Run one at one corner with ``signoff sim signoff/divider.toml divider_current --corner tt`` (or the ladder's and the mux's configuration and bench). Every bench feeds the rail through 10 ohm and the references through 5 ohm. A 50 ohm reference feed drops about 5 mV at each end of the ladder and shrinks the thresholds, so you should keep the feed at a few ohms.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Stimulus and load
     - Figures
   * - divider_current
     - divider
     - RAIL at 1.26 V, stepped down 20 mV at 5 ns with a 30 ps edge. DIV drives the input mux (sel low, the mux as its netlist) and 0.3 pF on OUT.
     - rail_current_ua, div_ratio_error_mv (magnitude of DIV less 2/3 of the rail pin), div_tau_ns (step to 63.2% at DIV), mux_lag_ns (step to 63.2% at OUT)
   * - mux_ron
     - input_mux, droop_monitor
     - Each selection held 1 mV across with the input swept from 0.60 to 0.87 V in 5 mV steps, current read at the input.
     - mux_ron_kohm (worst of both selections)
   * - ladder_kick
     - ladder
     - 30 fF from tap1, tap3 and tap6 to a node that steps 0.2 V in 30 ps and back 40 ns later, one tap every 100 ns.
     - ladder_current_ua, tap_error_mv (worst static tap against 0.640 + 0.026667 k), tap_kick_mvns (worst integral over 2 ns), tap_kick_peak_mv, tap_kick_total_mvns (integral until settled)

Results
-------

The figures below are from ``.ci/run`` on a clean clone of commit 38e640e, run on 25 December 2026, extracted netlists, no mismatch.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - divider_current
     - rail_current_ua
     - 78.2
     - 70.1
     - 71.6
     - 87.3
   * - divider_current
     - div_ratio_error_mv
     - 0.0009
     - 0.0004
     - 0.0009
     - 0.0013
   * - divider_current
     - div_tau_ns
     - 1.32
     - 1.47
     - 1.44
     - 1.18
   * - divider_current
     - mux_lag_ns
     - 1.39
     - 1.56
     - 1.53
     - 1.24
   * - mux_ron
     - mux_ron_kohm
     - 0.88
     - 1.08
     - 2.79
     - 0.58
   * - ladder_kick
     - ladder_current_ua
     - 106.3
     - 96.3
     - 97.7
     - 117.5
   * - ladder_kick
     - tap_error_mv
     - 0.53
     - 0.48
     - 0.49
     - 0.59
   * - ladder_kick
     - tap_kick_mvns
     - 1.81
     - 1.83
     - 1.82
     - 1.77
   * - ladder_kick
     - tap_kick_peak_mv
     - 3.51
     - 3.24
     - 3.24
     - 3.83
   * - ladder_kick
     - tap_kick_total_mvns
     - 2.58
     - 2.85
     - 2.81
     - 2.33

The rail current stays below the specification's 100 uA at every corner, and the mux stays below 3 kohm at ss_cold, 7 % under the limit. The static tap error is the drop of the ladder current in the two 5 ohm feeds, so it is largest at tap0 and tap7 and smallest at the middle of the ladder. The ratio error of a few microvolts is the mux's leakage through the divider, because the extraction gives the units no resistance of their own wiring.

Note that the mux lag is measured from the rail, so it includes the divider. It is the time to 63.2 % of a 20 mV step with the comparators' inputs and wiring taken as an estimated 0.3 pF at OUT; no bench here measures the lag in the whole front end. This lag is the same for every threshold and adds to every line latency measured from RAIL. The datasheet's latency plot leaves it out, because the ``model`` bench drives CMP_IN directly.

Tap kick
--------

The ``ladder_kick`` figures come from the 1.55 pF on each inner tap. A kick of 6 fC raises its tap by about Q/C, 3.2 to 3.8 mV at the peak, and the ladder's 250 ohm segments settle it in a few nanoseconds. The full integral of the disturbance is Q times the tap's resistance to the references, about 1.3 mV ns at tap1 and tap6 and 2.6 mV ns at tap3, whatever the decoupling, so the decoupling only decides how much of it falls inside the 2 ns after the kick. To lower the integral itself you must lower the segment resistance or the kick.

In the whole front end, the project's row ``tap_kick`` (the ``dispersion`` bench's TAP3 integral over 2 ns, with every comparator switching) reads 4.59 to 6.77 mV ns on the extracted ladder and array (``.ci/run`` on a clean clone of commit 38e640e), against 0.3 mV ns. It read 4.60 to 6.80 mV ns with the ladder as its netlist, so the drawn decoupling behaves as its netlist does. The row stays out of reach with its three recorded attempts (``doc/attempts/tap_kick_*.rst``), because the charge comes from the input pairs and not from the ladder.

Reference feeds
---------------

The ladder's current, 106 uA at tt, flows in the REFT and REFB feeds, and tap0 and tap7 are REFB and REFT themselves, so every ohm in a feed moves the thresholds. The ``thresholds`` bench was run at tt with both feeds at 5 ohm, with REFT's feed at 20 ohm, and with REFB's at 20 ohm (its parameters ``reft_ohm`` and ``refb_ohm``: ``signoff sim signoff/droop_monitor.toml thresholds --corner tt --at reft_ohm=5,20`` and ``--at refb_ohm=20``, on the sources of commit 2504192, 26 December 2026). The table gives each level's threshold error in rail terms and its shift per ohm of feed.

.. list-table::
   :header-rows: 1

   * - Level
     - Error, 5 and 5 ohm (mV)
     - REFT 20 ohm (mV)
     - REFB 20 ohm (mV)
     - Shift per ohm at REFT (uV)
     - Shift per ohm at REFB (uV)
   * - 0
     - -0.58
     - -0.59
     - 1.79
     - 0
     - 158
   * - 1
     - -0.81
     - -1.15
     - 1.22
     - -23
     - 135
   * - 2
     - -1.04
     - -1.72
     - 0.65
     - -45
     - 113
   * - 3
     - -1.27
     - -2.29
     - 0.09
     - -68
     - 90
   * - 4
     - -1.50
     - -2.85
     - -0.48
     - -90
     - 68
   * - 5
     - -1.73
     - -3.42
     - -1.05
     - -113
     - 45
   * - 6
     - -1.96
     - -3.99
     - -1.62
     - -135
     - 23
   * - 7
     - -2.20
     - -4.56
     - -2.19
     - -158
     - 0

The shifts follow the ladder: an ohm at REFT lowers level k by 1.5 I k/7 at the rail, and an ohm at REFB raises it by 1.5 I (7 - k)/7, where I is the ladder current and 1.5 undoes the divider. At tt that is 158 uV per ohm at the far end level. The benches' 5 ohm feeds therefore compress the span by 0.79 mV at each end, and a 20 ohm source would compress it by 3.2 mV. Levels in the middle move by both feeds, in opposite directions, so equal feeds shift level 3 and level 4 by only 22 uV per ohm.

Offset on the drawn front end
-----------------------------

With the passives drawn, the ``offset`` bench's 50 samples give a sigma of 3.85 mV at the comparator input and 5.94 mV at the rail (``.ci/run`` on a clean clone of commit 38e640e), where the same bench gave 3.41 and 5.11 mV with the passives as netlists (``signoff sim`` of the offset bench at tt on commit af83f3b, rerun for this comparison on 25 December 2026). Both stay inside the specification's 6 and 9 mV.

The move is a new draw, not a change of the circuit. The kit's mismatch models draw each device's deviation in the order of the simulated netlist, and the extracted blocks list their devices in another order, so sample k of one netlist is a different die from sample k of the other. Per sample, the two runs are uncorrelated (correlation -0.02 at the comparator and 0.00 at the rail), and the comparator's own offset moved too, although the array did not change. A sigma from 50 samples carries about 10 % of statistical error, so two independent sets differ by 14 % on the average, and these two differ by 13 and 16 %.
