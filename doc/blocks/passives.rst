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
     - 67 um by 67 um, 6.7 pF
     - kick peak within 1 mV at the low-capacitance corner

The mux PMOS carries almost all of the current, because the NMOS sees at most 0.48 V of gate drive against a body-raised threshold at 1.08 V. Wider PMOS devices lower the on-resistance but add gate charge and junction capacitance on OUT, which the divider must also charge. The mux switches only at a change of test mode, so the select inverter is small. The schematics carry estimated wire loads of 5 fF on DIV, 20 fF on OUT and 10 fF on each tap.

A comparator input that switches pushes a charge Q into its tap (about 6 fC for a 30 fF coupling and a 0.2 V step). The full integral of the tap disturbance is Q times the tap resistance to the references, about 1.3 mV ns at tap1 and tap6 and 2.6 mV ns at tap3, whatever the decoupling. The MIM lowers the peak (about Q/C) and spreads the disturbance over the ladder time constant, so less of it falls inside the 2 ns after the kick. To lower the integral itself you must lower the segment resistance or the kick.

Estimated areas
---------------

These are device areas with spacing, before routing.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Note
   * - divider
     - 450
     - six 2 um by 21.4 um resistors on a 3 um pitch
   * - input_mux
     - 200
     - both PMOS devices share one n-well
   * - ladder
     - 28 000
     - the six MIM plates (27 000 um²) dominate; they lie between Metal5 and TopMetal1 and can be placed over other circuitry

Benches
-------

Each bench is a plain ngspice deck in ``benches/``, listed in ``signoff/droop_monitor.toml``. Run one at one corner with ``make sim BENCH=mux_ron CORNER=tt``. ``signoff run`` runs ``mux_ron`` for its row ``mux_ron`` and leaves ``divider_current`` and ``ladder_kick`` out, since no row reads them: the divider's current is judged by the ``droop`` bench's ``rail_current`` row and the ladder's thresholds by the ``thresholds`` bench, so these two stay design aids. Every bench feeds the rail through 10 ohm and the references through 5 ohm. A 50 ohm reference feed drops about 5 mV at each end of the ladder and shrinks the thresholds, so you should keep the feed at a few ohms.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus and load
     - Figures
   * - divider_current
     - RAIL at 1.26 V, stepped down 20 mV at 5 ns with a 30 ps edge. DIV drives the input mux (sel low) and 0.3 pF on OUT.
     - rail_current_ua, div_ratio_error_mv (DIV less 2/3 of the rail pin), div_tau_ns (step to 63.2% at DIV)
   * - mux_ron
     - Each selection held 1 mV across with the input swept from 0.60 to 0.87 V in 5 mV steps, current read at the input. A second copy is driven by the divider into 0.3 pF with the same rail step.
     - mux_ron_kohm (worst of both selections), mux_lag_ns (rail step to 63.2% at OUT)
   * - ladder_kick
     - 30 fF from tap1, tap3 and tap6 to a node that steps 0.2 V in 30 ps and back 40 ns later, one tap every 100 ns.
     - ladder_current_ua, tap_error_mv (worst static tap against 0.640 + 0.026667 k), tap_kick_mvns (worst integral over 2 ns), tap_kick_peak_mv, tap_kick_total_mvns (integral until settled)

Results
-------

The figures below are from ``signoff sim`` runs of each bench at each corner on 24 December 2026, schematic netlists, no mismatch.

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
     - -0.001
     - 0.000
     - -0.001
     - -0.001
   * - divider_current
     - div_tau_ns
     - 1.40
     - 1.56
     - 1.52
     - 1.25
   * - mux_ron
     - mux_ron_kohm
     - 0.88
     - 1.08
     - 2.79
     - 0.58
   * - mux_ron
     - mux_lag_ns
     - 1.47
     - 1.65
     - 1.62
     - 1.31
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
     - 0.86
     - 0.85
     - 0.84
     - 0.87
   * - ladder_kick
     - tap_kick_peak_mv
     - 0.88
     - 0.80
     - 0.80
     - 0.97
   * - ladder_kick
     - tap_kick_total_mvns
     - 2.63
     - 2.92
     - 2.88
     - 2.35

The rail current stays below the specification's 100 uA at every corner, and the mux stays below 3 kohm at ss_cold. The static tap error is the drop of the ladder current in the two 5 ohm feeds, so it is largest at tap0 and tap7 and smallest at the middle of the ladder.

Note that the mux lag is measured from the rail, so it includes the divider. The droop ramp (5.67 mV/ns after the divider) reaches OUT 1.3 to 1.7 ns late, depending on the corner, and the delay is the same for every threshold.
