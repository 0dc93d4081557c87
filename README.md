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

Figures from `.ci/run` on a clean clone of commit 773ea1d (signoff 1.6c), run on 25 December 2026 at the four corners tt, ss_hot, ss_cold and ff_cold, in 15.7 minutes on 8 cores. A second run on commit 69e1519, which adds only the records' strobe counts and documents, ended the same way in 21.2 minutes. The comparator array is simulated from the netlist that signoff extracts from its drawn layout (capacitance only). The ladder, divider, mux and the TDC inverters of the benches are still schematics, so signoff marks those rows "on the schematic"; the Netlist column below says "extracted" where the bench holds the extracted array. Rows marked schematic come from benches that hold the comparators as schematics (`headroom`, `ratio`), "model" from the real-number model, and "RTL" and "routed" from the logic. Both configurations ended without a failure outside the pending list: `comparator_array` SIGNOFF PASS and `droop_monitor` SIGNOFF OPEN.

| Row | Limit | Worst figure (corner) | Range over corners | Netlist | State |
|---|---|---|---|---|---|
| dispersion | at most 300 ps | 430 ps (ss_cold) | 221 to 430 ps (tt 252, ss_hot 365) | extracted | missed, pending |
| dispersion_typical (stretch) | at most 150 ps at tt | 252 ps (tt) | | extracted | missed |
| delay_20mv | at most 1.5 ns | 0.77 ns (ss_hot) | 0.42 to 0.77 ns | extracted | met |
| dispersion_ratio (stretch) | at most 0.4 | 1.04 (ss_cold) | 0.56 to 1.04 | schematic | missed |
| offset_sigma | at most 6 mV | 3.64 mV (tt, 50 samples) | | extracted | met |
| offset_sigma_rail | at most 9 mV | 5.62 mV (tt, 50 samples) | | extracted | met |
| droop_typical, droop | 0 strobe errors | 0 | 0 at every corner | extracted | met |
| triangle | 16 counters reading one | 16 | 16 at every corner | extracted | met |
| power | at most 2 mW at tt | 1.70 mW (tt) | | extracted | met |
| rail_current | at most 100 uA | 87.3 uA (ff_cold) | 70.1 to 87.3 uA | extracted | met |
| model_agreement | at most 30 ps at tt | 1.29 ps (tt) | 0.07 to 3.33 ps | model, extracted | met |
| logic_failures, logic_checked | 0 failures, at least 100 checked | 0 of 1132 | | model, RTL | met |
| reset_unknowns | 0 | 0 | | RTL | met |
| setup_slack, hold_slack | at least 0 ns, slow and fast, 5 % derate | 0.271 ns setup, 0.106 ns hold | | routed | met |
| route_violations | 0 | 0 | | routed | met |

The project's own rows, from the same run:

| Row | Limit | Worst figure (corner) | Range over corners | Netlist | State |
|---|---|---|---|---|---|
| dispersion_held | at most 300 ps at tt and ff_cold | 252 ps (tt) | 221 to 252 ps | extracted | met |
| model_dispersion | at most 300 ps | 435 ps (ss_cold) | 221 to 435 ps | model | missed at ss_hot and ss_cold, pending |
| model_dispersion_held | at most 300 ps at tt and ff_cold | 253 ps (tt) | 221 to 253 ps | model | met |
| records, records_crossings | 0 strobe errors in at least 10,000 crossings | 0 in 10,010 | 0 at every corner | model, RTL | met |
| trip_shift | at most 2 mV | 1.43 mV (ff_cold) | 0.64 to 1.43 mV | extracted | met |
| threshold_error | at most 5 mV | 3.03 mV (ff_cold) | 1.66 to 3.03 mV | extracted | met |
| blanking | 0 strobes | 0 | 0 at every corner | extracted | met |
| nbias_kick | at most 1 mV | 0.60 mV (ff_cold) | 0.35 to 0.60 mV | extracted | met |
| tap_kick | at most 0.3 mV ns | 6.80 mV ns (ss_cold) | 4.71 to 6.80 mV ns | extracted | missed, pending |
| mux_ron | at most 3 kohm | 2.79 kohm (ss_cold) | 0.58 to 2.79 kohm | schematic | met |
| block_current | at most 5 % of the tail | 0.44 % (ff_cold) | 0.12 to 0.44 % | schematic | met |
| tail_saturation | at least 95 % | 81.5 % (ss_cold) | 81.5 to 91.8 % | schematic | missed, pending |
| pair_headroom | at least 0 mV | -183 mV (ss_hot) | -183 to 40 mV | schematic | missed, pending |
| mirror_headroom | at least 0 mV | -21 mV (ss_hot) | -21 to 261 mV | schematic | missed, pending |
| tail_headroom | at least 0 mV | -26 mV (ss_hot) | -26 to 76 mV | schematic | missed, pending |
| x_low_rest | at most 150 mV | 327 mV (ss_hot) | 273 to 327 mV | schematic | missed, pending |
| x_high_rest | at most 150 mV | 440 mV (ss_cold) | 100 to 440 mV | schematic | missed, pending |

The drawn array (`signoff/comparator_array.toml`, same run): DRC 0 errors with the kit's deck, LVS matched, 10,418 um² against 12,000 um², trip error of the array alone 0.64 to 1.43 mV, no N+ area more than 20 um from a substrate tie, no wide-metal spacing violation.

All four planted faults are caught in the faults groups of the same run: the pair finger wired across in the layout script fails LVS; the driving-current block's follower gate on d raises the extracted dispersion to 394 ps at tt and 458 ps at ff_cold (row `dispersion_held`); the second stage's replica sink drawn as wide as its sink raises the model's dispersion to 647 ps at tt and 505 ps at ff_cold (row `model_dispersion_held`); and an encoder that skips the queue's next entry gives 115 failures in the logic bench.

The comparator meets the 300 ps dispersion limit on the extracted array at tt and ff_cold but not at the 1.08 V corners, where x rests some 250 to 440 mV from the trip and the output buffer is slow on y's 20 mV edge. `doc/failures/comparator_dispersion.rst` records the five attempts. The real-number model follows the transistors within 3.3 ps of dispersion at every corner, and fires late on slow ramps (`doc/blocks/model.rst`).

## Quick start

On a machine with the tools listed below and the kit under `$PDK_ROOT`, these two commands install the Python packages and run, first, the droop at tt through the whole circuit with the logic, then the tests:

```
make setup sim BENCH=droop CORNER=tt
make setup test
```

`bash .ci/run` runs everything that CI runs, in 16 to 21 minutes on 8 cores.

## Using it

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `divider`, `input_mux`, `ladder`, `bias_mirror`, `comparator_core`, `vdcb` (the driving-current block), `comparator` (core and block), `comparator_plain` (core alone, for comparison), `comparator_array`, `droop_monitor` |
| `layout/` | `comparator_array.py`, the klayout.db script that draws the comparator array, and `kit_rules.py`, the project's own LU.b and wide-metal spacing measurement |
| `rtl/` | `droop_logic.sv`, the synchronisers, event queue, blanking and test counters |
| `model/` | the real-number SystemVerilog model of the front end, its characterisation bench and the tt table |
| `flow/` | the script, settings and constraints that take the logic through the kit's stock OpenROAD flow |
| `benches/` | plain ngspice decks, the scripts that write their stimulus, and the co-simulation wrapper of the logic |
| `measure/` | Python measurement of delays, dispersion, disturbances, strobes and counts from the benches' waveforms |
| `tb/` | Icarus testbenches of the logic around the model, the long droop records and the reset test |
| `crossings/` | the runner of the range crossings outside CI and the ground-drop extraction run |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`droop_monitor`, and `comparator_array` for the drawn array), the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, block notes and design failure notes |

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
