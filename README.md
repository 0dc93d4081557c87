# jon-droop-crossing

jon-droop-crossing is a level-crossing supply-droop monitor for the core rail of an accelerator die in IHP SG13G2. A 2/3 resistive divider and a transmission-gate mux bring the rail (or an analog test pad) to eight continuous-time comparators, whose thresholds come from a resistor ladder 40 mV apart in rail terms, from 0.96 V to 1.24 V. Each comparator carries a variable driving-current block that evens out its delay over overdrive, because every picosecond of delay dispersion is timing error in the droop records that the die's time-to-digital converter (TDC) stamps from the eight thermometer lines. Synchronous logic beside the TDC turns the lines into one strobe, a 3-bit level code and a direction bit for each crossing, and in test mode counts crossings per level.

```
RAIL --10 ohm--> divider --DIV--> input_mux --CMP_IN--+--> comparator 0 --THERM0--+--> die TDC
                          PAD --------> ^             +--> comparator 1 --THERM1--+
                      MUX_SEL ----------+             :         ...               +--> droop_logic --> STROBE, CODE, DIR, OVERFLOW
REFT, REFB --> ladder --TAP0..TAP7, one to each comparator        BIAS_OK --------+    TEST_EN, CLK, RST_N, COUNT_ADDR --> COUNT_DATA
IBIAS (20 uA) --> bias_mirror --NBIAS--> tail and second-stage sinks, BIAS_OK        MUX_SEL back to input_mux
```

## Results

Figures from `.ci/run` on a clean clone of commit 71d7327 (signoff 1.6c), run on 25 December 2026 at the four corners tt, ss_hot, ss_cold and ff_cold, in 23.4 minutes on 8 cores. The comparator array is simulated from the netlist that signoff extracts from its drawn layout (capacitance only). The ladder, divider, mux and the TDC inverters of the benches are still schematics, so signoff marks those rows "on the schematic"; the Netlist column below says "extracted" where the bench holds the extracted array. Rows marked schematic come from benches that hold the comparators as schematics (`headroom`, `ratio`), "model" from the real-number model, and "RTL" and "routed" from the logic. Both configurations ended without a failure outside the pending list: `comparator_array` SIGNOFF PASS and `droop_monitor` SIGNOFF OPEN.

| Row | Limit | Worst figure (corner) | Range over corners | Netlist | State |
|---|---|---|---|---|---|
| dispersion | at most 300 ps | 402 ps (ss_cold) | 220 to 402 ps (tt 250, ss_hot 347) | extracted | missed, out of reach, pending |
| dispersion_typical (stretch) | at most 150 ps at tt | 250 ps (tt) | | extracted | missed |
| delay_20mv | at most 1.5 ns | 0.76 ns (ss_hot) | 0.42 to 0.76 ns | extracted | met |
| dispersion_ratio (stretch) | at most 0.4 | 1.05 (ss_cold) | 0.55 to 1.05 | schematic | missed |
| offset_sigma | at most 6 mV | 3.41 mV (tt, 50 samples) | | extracted | met |
| offset_sigma_rail | at most 9 mV | 5.11 mV (tt, 50 samples) | | extracted | met |
| droop_typical, droop | 0 strobe errors | 0 | 0 at every corner | extracted | met |
| triangle | 16 counters reading one | 16 | 16 at every corner | extracted | met |
| power | at most 2 mW at tt | 1.70 mW (tt) | | extracted | met |
| rail_current | at most 100 uA | 87.3 uA (ff_cold) | 70.1 to 87.3 uA | extracted | met |
| model_agreement | at most 30 ps at tt | 11.0 ps (tt) | 7.6 to 21.1 ps | model, extracted | met |
| logic_failures, logic_checked | 0 failures, at least 100 checked | 0 of 1128 | | model, RTL | met |
| reset_unknowns | 0 | 0 | | RTL | met |
| setup_slack, hold_slack | at least 0 ns, slow and fast, 5 % derate | 0.271 ns setup, 0.106 ns hold | | routed | met |
| route_violations | 0 | 0 | | routed | met |

The project's own rows, from the same run:

| Row | Limit | Worst figure (corner) | Range over corners | Netlist | State |
|---|---|---|---|---|---|
| dispersion_held | at most 300 ps at tt and ff_cold | 250 ps (tt) | 220 to 250 ps | extracted | met |
| model_dispersion | at most 300 ps | 424 ps (ss_cold) | 213 to 424 ps | model | missed at ss_hot and ss_cold, out of reach, pending |
| model_dispersion_held | at most 300 ps at tt and ff_cold | 260 ps (tt) | 213 to 260 ps | model | met |
| model_point_error | at most 30 ps | 42.0 ps (ff_cold) | 26.4 to 42.0 ps (tt 30.8, ss_hot 39.4) | model, extracted | missed at tt, ss_hot and ff_cold, out of reach, pending |
| model_ramp_error | at most 100 ps | 113.6 ps (ss_cold) | 75.4 to 113.6 ps (ss_hot 98.7) | model, extracted | missed at ss_cold, out of reach, pending |
| records, records_crossings, records_strobes | 0 strobe errors, at least 10,000 crossings and 10,000 strobes | 0 in 10,006 to 10,018 strobes | 12,052 to 12,324 crossings | model, RTL | met |
| trip_shift | at most 2 mV | 1.45 mV (ff_cold) | 0.63 to 1.45 mV | extracted | met |
| threshold_error | at most 5 mV | 3.06 mV (ff_cold) | 1.63 to 3.06 mV | extracted | met |
| blanking | 0 strobes | 0 | 0 at every corner | extracted | met |
| nbias_kick | at most 1 mV | 0.42 mV (ff_cold) | 0.24 to 0.42 mV | extracted | met |
| tap_kick | at most 0.3 mV ns | 6.80 mV ns (ss_cold) | 4.60 to 6.80 mV ns | extracted | missed, out of reach, pending |
| mux_ron | at most 3 kohm | 2.79 kohm (ss_cold) | 0.58 to 2.79 kohm | schematic | met |
| block_current | at most 5 % of the tail | 0.43 % (ff_cold) | 0.12 to 0.43 % | schematic | met |
| mirror_headroom | at least 0 mV | 8.7 mV (ss_hot) | 8.7 to 282 mV | schematic | met |
| tail_saturation | at least 95 % | 82.9 % (ss_cold) | 82.9 to 93.3 % | schematic | missed, out of reach, pending |
| pair_headroom | at least 0 mV | -181 mV (ss_hot) | -181 to 42 mV | schematic | missed, out of reach, pending |
| tail_headroom | at least 0 mV | -40 mV (ss_hot) | -40 to 68 mV | schematic | missed, out of reach, pending |
| x_low_rest | at most 150 mV | 326 mV (ss_hot) | 275 to 326 mV | schematic | missed, out of reach, pending |
| x_high_rest | at most 150 mV | 415 mV (ss_cold) | 78 to 415 mV | schematic | missed, out of reach, pending |

The long droop records also give the spread of each line's edge after its true crossing, over every crossing that gave a strobe: 2.0 ns at tt, 4.6 ns at ss_hot, 6.3 ns at ss_cold and 2.4 ns at ff_cold (figure `records_latency_ps`). Most of it is the latency on slow ramps, which the datasheet plots against slope.

The drawn array (`signoff/comparator_array.toml`, same run): DRC 0 errors with the kit's deck, LVS matched, 11,350 um² against 12,000 um², trip error of the array alone 0.63 to 1.45 mV, no N+ area more than 20 um from a substrate tie, no wide-metal spacing violation.

All four planted faults are caught in the faults groups of the same run: the pair finger wired across in the layout script fails LVS; the driving-current block's follower gate on d raises the extracted dispersion to 393 ps at tt and 470 ps at ff_cold (row `dispersion_held`); the second stage's replica sink drawn as wide as its sink raises the model's dispersion to 641 ps at tt and 484 ps at ff_cold (row `model_dispersion_held`); and an encoder that skips the queue's next entry gives 123 failures in the logic bench.

The comparator meets the 300 ps dispersion limit on the extracted array at tt and ff_cold but not at the 1.08 V corners, where the first stage and the output buffer each spread 90 to 145 ps. The row is out of reach after the attempts in `doc/failures/comparator_dispersion.rst`, which also gives the stage split at ss_cold. The real-number model follows the extracted array's steps within 26 to 42 ps and its ramps within 75 to 114 ps over the corners (`doc/blocks/model.rst`). Rows that stay missed after three recorded attempts carry `out_of_reach` with their records in `doc/attempts/` and stay in `signoff/pending`.

## Quick start

On a machine with the tools listed below and the kit under `$PDK_ROOT`, these two commands install the Python packages and run, first, the droop at tt through the whole circuit with the logic, then the tests:

```
make setup sim BENCH=droop CORNER=tt
make setup test
```

`bash .ci/run` runs everything that CI runs, in about 25 minutes on 8 cores (23.4 minutes for the run of 71d7327 above).

## Using it

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `divider`, `input_mux`, `ladder`, `bias_mirror`, `comparator_core`, `vdcb` (the driving-current block), `comparator` (core and block), `comparator_plain` (core alone, for comparison), `comparator_array`, `droop_monitor` |
| `layout/` | `comparator_array.py`, the klayout.db script that draws the comparator array, and `kit_rules.py`, the project's own LU.b and wide-metal spacing measurement |
| `rtl/` | `droop_logic.sv`, the synchronisers, event queue, blanking and test counters |
| `model/` | the real-number SystemVerilog model of the front end, its characterisation bench and fit, and the tt table |
| `flow/` | the script, settings and constraints that take the logic through the kit's stock OpenROAD flow |
| `benches/` | plain ngspice decks, the scripts that write their stimulus, and the co-simulation wrapper of the logic |
| `measure/` | Python measurement of delays, dispersion, disturbances, strobes and counts from the benches' waveforms |
| `tb/` | Icarus testbenches of the logic around the model, the long droop records and the reset test |
| `crossings/` | the runner of the range crossings outside CI and the ground-drop extraction run |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`droop_monitor`, and `comparator_array` for the drawn array), the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, block notes, design failure notes and, in `doc/attempts/`, the record of each attempt on a row that stays out of reach |

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, KLayout with its Python module, Magic and Netgen, OpenROAD with its flow scripts under `$FLOW_HOME` and Yosys with read_slang, Python 3 with NumPy and pytest (matplotlib for the datasheet's figures), the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` judges every figure against the specification's limits, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has rows that are still on the pending list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make setup` | installs the Python packages that the scripts import |
| `make test` | pytest on the measurement code, the logic testbench around the model and the reset test |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=droop CORNER=tt` | one bench at one corner while designing |
| `make stimulus` | rewrites the generated bench inputs from their scripts |
| `make layout` | draws the comparator array into `build/gds/` and its picture into `doc/blocks/` |
| `make flow` | places and routes the logic and times it at the slow and fast corners |
| `make model-table` | characterises the extracted array at tt and keeps its table in `model/tables/tt.tbl` |
| `make figures FIGURE_RUN=... FIGURE_LABEL=...` | draws the datasheet's plots from a sign-off run's folder, with the run's name on each |
| `make crossings` | runs each block's shortest bench at the range crossings and rewrites the table in `doc/crossings.rst` (outside CI, about 10 minutes) |
| `make ground` | extracts the drawn array with wire resistance and prints the ground drop at each tail (outside CI) |
| `bash .ci/run` | what CI runs: installs the Python packages, builds, tests and signs off |

The test command is `make test signoff`, which `.ci/run` calls.

`doc/datasheet.rst` is the user guide: pins, operating conditions, the electrical table, the timing of the logic's outputs, test mode and the limits found.
