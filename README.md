# jon-droop-crossing

jon-droop-crossing is a level-crossing supply-droop monitor for the core rail of an accelerator die in IHP SG13G2. A 2/3 resistive divider and a transmission-gate mux bring the rail (or an analog test pad) to eight continuous-time comparators, whose thresholds come from a resistor ladder 40 mV apart in rail terms, from 0.96 V to 1.24 V. Each comparator carries a variable driving-current block that evens out its delay over overdrive, because every picosecond of delay dispersion is timing error in the droop records that the die's time-to-digital converter (TDC) stamps from the eight thermometer lines. Synchronous logic beside the TDC turns the lines into one strobe, a 3-bit level code and a direction bit for each crossing, and counts crossings per level and direction in 16-bit counters: on the rail over a window that count_en opens, for a droop histogram, or on the pad in test mode.

```
RAIL --10 ohm--> divider --DIV--> input_mux --CMP_IN--+--> comparator 0 --THERM0--+--> die TDC
                          PAD --------> ^             +--> comparator 1 --THERM1--+
                      MUX_SEL ----------+             :         ...               +--> droop_logic --> STROBE, CODE, DIR, OVERFLOW
REFT, REFB --> ladder --TAP0..TAP7, one to each comparator        BIAS_OK --------+    TEST_EN, COUNT_EN, CLK, RST_N, COUNT_ADDR --> COUNT_DATA
IBIAS (20 uA) --> bias_mirror --NBIAS--> tail and second-stage sinks, BIAS_OK        MUX_SEL back to input_mux
```

## Results

Figures from `.ci/run` on a clean clone of commit 2504192 (signoff 1.6c), run on 26 December 2026 at the four corners tt, ss_hot, ss_cold and ff_cold, in 60 minutes on 8 cores. The later commits of the same landing change the logic bench's source without changing its log, and the documents. Every analog block of the front end is drawn, and every bench simulates it from the netlist that signoff extracts from its layout (capacitance only): the comparator array, the ladder, the divider and the input mux. The droop, triangle, histogram, blanking, offset, thresholds, dispersion, trip and model benches therefore hold the whole front end extracted end to end, with the wires between the blocks as the estimated loads of `circuits/droop_monitor.sp`. signoff still marks their rows "on the schematic", because the benches load the thermometer lines with the kit's `sg13g2_inv_1` (the TDC input), and some drive MUX_SEL through the kit's `sg13g2_buf_1`, both taken from the kit's SPICE netlist. `mux_ron`, which holds the extracted mux alone, reads as met on the layout. The Netlist column below says "extracted" for these rows. Rows marked schematic come from benches that hold the comparators as schematics (`headroom`, `ratio`), "model" from the real-number model, and "RTL" and "routed" from the logic. Every configuration ended without a failure outside the pending list: `comparator_array`, `ladder`, `divider` and `input_mux` SIGNOFF PASS, and `droop_monitor` SIGNOFF OPEN.

| Row | Limit | Worst figure (corner) | Range over corners | Netlist | State |
|---|---|---|---|---|---|
| dispersion | at most 300 ps | 402 ps (ss_cold) | 220 to 402 ps (tt 249, ss_hot 346) | extracted | missed, out of reach, pending |
| dispersion_typical (stretch) | at most 150 ps at tt | 249 ps (tt) | | extracted | missed |
| delay_20mv | at most 1.5 ns | 0.76 ns (ss_hot) | 0.42 to 0.76 ns | extracted | met |
| dispersion_ratio (stretch) | at most 0.4 | 1.05 (ss_cold) | 0.55 to 1.05 | schematic | missed |
| offset_sigma | at most 6 mV | 3.85 mV (tt, 50 samples) | | extracted | met |
| offset_sigma_rail | at most 9 mV | 5.94 mV (tt, 50 samples) | | extracted | met |
| droop_typical, droop | 0 strobe errors | 0 | 0 at every corner | extracted | met |
| triangle | 16 counters reading one | 16 | 16 at every corner | extracted | met |
| power | at most 2 mW at tt | 1.70 mW (tt) | | extracted | met |
| rail_current | at most 100 uA | 87.3 uA (ff_cold) | 70.1 to 87.3 uA | extracted | met |
| model_agreement | at most 30 ps at tt | 12.0 ps (tt) | 12.0 to 21.6 ps | model, extracted | met |
| logic_failures, logic_checked | 0 failures, at least 100 checked | 0 of 1950 | | model, RTL | met |
| reset_unknowns | 0 | 0 | | RTL | met |
| setup_slack, hold_slack | at least 0 ns, slow and fast, 5 % derate | 0.425 ns setup, 0.111 ns hold | | routed | met |
| route_violations | 0 | 0 | | routed | met |

The project's own rows, from the same run:

| Row | Limit | Worst figure (corner) | Range over corners | Netlist | State |
|---|---|---|---|---|---|
| dispersion_held | at most 300 ps at tt and ff_cold | 249 ps (tt) | 220 to 249 ps | extracted | met |
| model_dispersion | at most 300 ps | 424 ps (ss_cold) | 202 to 424 ps | model | missed at ss_hot and ss_cold, out of reach, pending |
| model_dispersion_held | at most 300 ps at tt and ff_cold | 261 ps (tt) | 202 to 261 ps | model | met |
| model_point_error | at most 30 ps | 42.0 ps (ff_cold) | 26.5 to 42.0 ps (tt 31.0, ss_hot 39.4) | model, extracted | missed at tt, ss_hot and ff_cold, out of reach, pending |
| model_ramp_error | at most 100 ps | 117.7 ps (ss_cold) | 72.6 to 117.7 ps (tt 111.5, ss_hot 76.9) | model, extracted | missed at tt and ss_cold, out of reach, pending |
| records, records_crossings, records_strobes | 0 strobe errors, at least 10,000 crossings and 10,000 strobes | 0 in 10,002 to 10,016 strobes | 12,054 to 12,312 crossings | model, RTL | met |
| trip_shift | at most 2 mV | 1.45 mV (ff_cold) | 0.63 to 1.45 mV | extracted | met |
| threshold_error | at most 5 mV | 3.06 mV (ff_cold) | 1.63 to 3.06 mV | extracted | met |
| blanking | 0 strobes | 0 | 0 at every corner | extracted | met |
| count_errors | 0 counters off the rail's crossings | 0 | 0 at every corner | extracted | met |
| nbias_kick | at most 1 mV | 0.42 mV (ff_cold) | 0.24 to 0.42 mV | extracted | met |
| tap_kick | at most 0.3 mV ns | 6.77 mV ns (ss_cold) | 4.59 to 6.77 mV ns | extracted | missed, out of reach, pending |
| mux_ron | at most 3 kohm | 2.79 kohm (ss_cold) | 0.58 to 2.79 kohm | extracted | met |
| block_current | at most 5 % of the tail | 0.43 % (ff_cold) | 0.12 to 0.43 % | schematic | met |
| mirror_headroom | at least 0 mV | 8.7 mV (ss_hot) | 8.7 to 282 mV | schematic | met |
| tail_saturation | at least 95 % | 82.9 % (ss_cold) | 82.9 to 93.3 % | schematic | missed, out of reach, pending |
| pair_headroom | at least 0 mV | -181 mV (ss_hot) | -181 to 42 mV | schematic | missed, out of reach, pending |
| tail_headroom | at least 0 mV | -40 mV (ss_hot) | -40 to 68 mV | schematic | missed, out of reach, pending |
| x_low_rest | at most 150 mV | 326 mV (ss_hot) | 275 to 326 mV | schematic | missed, out of reach, pending |
| x_high_rest | at most 150 mV | 415 mV (ss_cold) | 78 to 415 mV | schematic | missed, out of reach, pending |

The long droop records also give the spread of each line's edge after its true crossing, over every crossing that gave a strobe: 1.9 ns at tt, 4.6 ns at ss_hot, 6.3 ns at ss_cold and 2.4 ns at ff_cold (figure `records_latency_ps`). Most of it is the latency on slow ramps, which the datasheet plots against slope.

Against the run of 71d7327, in which the ladder, divider and mux were netlists, the transistor figures moved by less than 1 % but for the two offset sigmas (3.41 to 3.85 mV and 5.11 to 5.94 mV). Those moved because the mismatch draw follows the order of the simulated netlist, so the 50 samples are other dice (`doc/blocks/passives.rst`). The model's figures moved by up to 36 ps (ramp error at tt, 75.4 to 111.5 ps), because its drive fit moves by tens of picoseconds on held-out ramps when the transistors' line times move by a fraction of one (`doc/blocks/model.rst`).

Against the run of 38e640e on 25 December, which these tables gave before, every figure is the same but the logic's, which this landing changed, and two of the model's: model_point_error at tt (31.1 to 31.0 ps) and model_ramp_error at ff_cold (65.2 to 72.6 ps). In the faults group the replica fault's model dispersion at ff_cold moved too (494 to 489 ps). The run of a1c550f on 26 December, with the former logic and the same model, circuits and benches, gave the same two model figures as the run of 2504192, and the runs of e0ed254 and 65a6454 on 25 December gave those of 38e640e; so these two figures differ between the runs of the two days on the same model sources, and not with this landing. Why was not found here.

The drawn blocks, each in its own configuration of the same run, with DRC 0 errors in the kit's deck, LVS matched, no N+ area more than 20 um from a substrate tie and no wide-metal spacing violation:

| Block | Area | Row on the block alone | Range over corners |
|---|---|---|---|
| comparator_array | 11,350 um² (at most 12,000) | trip error at TAP0, TAP3, TAP7, at most 2 mV | 0.63 to 1.45 mV |
| ladder | 7,640 um² (at most 9,000) | static tap error, at most 1 mV | 0.48 to 0.59 mV |
| divider | 613 um² (at most 1,000) | ratio error at 1.26 V, at most 0.5 mV; rail current, at most 100 uA | 0.0004 to 0.0013 mV; 70.1 to 87.3 uA |
| input_mux | 99 um² (at most 500) | on-resistance over 0.60 to 0.87 V, at most 3 kohm | 0.58 to 2.79 kohm |

All six planted faults are caught in the faults groups of the same run: the pair finger wired across in the array's layout script fails LVS; two tap wires crossed in the ladder's layout script fail LVS; the driving-current block's follower gate on d raises the extracted dispersion to 393 ps at tt and 471 ps at ff_cold (row `dispersion_held`); the second stage's replica sink drawn as wide as its sink raises the model's dispersion to 641 ps at tt and 489 ps at ff_cold (494 ps in the run of 38e640e) (row `model_dispersion_held`); an encoder that skips the queue's next entry gives 123 failures in the logic bench; and a counter clear on count_en's level gives 262 failures in the logic bench.

The comparator meets the 300 ps dispersion limit on the extracted front end at tt and ff_cold but not at the 1.08 V corners, where the first stage and the output buffer each spread 90 to 145 ps. The row is out of reach after the attempts in `doc/failures/comparator_dispersion.rst`, which also gives the stage split at ss_cold. The real-number model follows the extracted array's steps within 27 to 42 ps and its ramps within 65 to 118 ps over the corners (`doc/blocks/model.rst`). Rows that stay missed after three recorded attempts carry `out_of_reach` with their records in `doc/attempts/` and stay in `signoff/pending`.

## Quick start

On a machine with the tools listed below and the kit under `$PDK_ROOT`, these two commands install the Python packages and run, first, the droop at tt through the whole circuit with the logic, then the tests:

```
make setup sim BENCH=droop CORNER=tt
make setup test
```

`bash .ci/run` runs everything that CI runs: 60 minutes on 8 cores for the run of 2504192 above, and 62 minutes for the run of a1c550f the same day, where the runs of 25 December took 29 to 30 minutes on the same sources but for the logic.

## Using it

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `divider`, `input_mux`, `ladder`, `bias_mirror`, `comparator_core`, `vdcb` (the driving-current block), `comparator` (core and block), `comparator_plain` (core alone, for comparison), `comparator_array`, `droop_monitor` |
| `layout/` | one klayout.db script a drawn block (`comparator_array.py`, `ladder.py`, `divider.py`, `input_mux.py`), the drawing helpers they share (`drawing.py`), and `kit_rules.py`, the project's own LU.b and wide-metal spacing measurement |
| `rtl/` | `droop_logic.sv`, the synchronisers, event queue, blanking and the sixteen crossing counters |
| `model/` | the real-number SystemVerilog model of the front end, its characterisation bench and fit, and the tt table |
| `flow/` | the script, settings and constraints that take the logic through the kit's stock OpenROAD flow |
| `benches/` | plain ngspice decks, the scripts that write their stimulus, and the co-simulation wrapper of the logic |
| `measure/` | Python measurement of delays, dispersion, disturbances, strobes and counts from the benches' waveforms |
| `tb/` | Icarus testbenches of the logic around the model, the long droop records, the reset test and the records' checker |
| `crossings/` | the runner of the range crossings outside CI and the ground-drop extraction run |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`droop_monitor`, and `comparator_array`, `ladder`, `divider` and `input_mux` for the drawn blocks), the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, block notes, design failure notes and, in `doc/attempts/`, the record of each attempt on a row that stays out of reach |

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, KLayout with its Python module, Magic and Netgen, OpenROAD with its flow scripts under `$FLOW_HOME` and Yosys with read_slang, Python 3 with NumPy and pytest (matplotlib for the datasheet's figures), the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` judges every figure against the specification's limits, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has rows that are still on the pending list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make setup` | installs the Python packages that the scripts import |
| `make test` | pytest on the measurement code and the records' checker, the logic testbench around the model and the reset test |
| `make signoff` | `signoff run` on every configuration in `signoff/`, side by side, each log printed when all have ended |
| `make sim BENCH=droop CORNER=tt` | one bench at one corner while designing |
| `make stimulus` | rewrites the generated bench inputs from their scripts |
| `make layout` | draws the comparator array, ladder, divider and mux into `build/gds/` and their pictures into `doc/blocks/`; `make layout-ladder` draws one block |
| `make flow` | places and routes the logic and times it at the slow and fast corners |
| `make model-table` | characterises the extracted array at tt and keeps its table in `model/tables/tt.tbl` |
| `make figures FIGURE_RUN=... FIGURE_LABEL=...` | draws the datasheet's plots from a sign-off run's folder, with the run's name on each |
| `make crossings` | runs each block's shortest bench at the range crossings and rewrites the table in `doc/crossings.rst` (outside CI, about 10 minutes) |
| `make ground` | extracts the drawn array with wire resistance and prints the ground drop at each tail (outside CI) |
| `bash .ci/run` | what CI runs: installs the Python packages, builds, tests and signs off |

The test command is `make test signoff`, which `.ci/run` calls.

`doc/datasheet.rst` is the user guide: pins, operating conditions, the electrical table, the timing of the logic's outputs, the droop histogram, test mode and the limits found.
