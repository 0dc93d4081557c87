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

RESULTS_PLACEHOLDER

## Using it

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `divider`, `input_mux`, `ladder`, `bias_mirror`, `comparator`, `comparator_plain` (no driving-current block, for comparison), `comparator_array`, `droop_monitor` |
| `rtl/` | `droop_logic.sv`, the synchronisers, event queue, blanking and test counters |
| `benches/` | plain ngspice decks, the scripts that write their stimulus, and the co-simulation wrapper of the logic |
| `measure/` | Python measurement of delays, dispersion, disturbances, strobes and counts from the benches' waveforms |
| `tb/` | Icarus testbenches of the logic |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, block notes and design failure notes |

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` judges every figure against the specification's limits, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has rows that are still on the pending list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make test` | pytest on the measurement code, the logic testbench and the reset test |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=droop CORNER=tt` | one bench at one corner while designing |
| `make stimulus` | rewrites the generated bench inputs from their scripts |
| `bash .ci/run` | what CI runs: installs the Python packages, builds, tests and signs off |

The test command is `make test signoff`, which `.ci/run` calls.
