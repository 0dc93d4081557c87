Model attempt 2: nearest tap, sleeping fixed
============================================

Each comparator took the nearest characterised tap's parameters, and a sleeping comparator was put at its rest only when it fell asleep far from its trip and never on the edge of a step. The array had the 1.5 um tail.

The model bench's own fit and model runs repeated on the waveforms of ``signoff sim signoff/droop_monitor.toml model`` at ss_cold and ff_cold gave:

- point_error_ps 46.7 and 53.8 at ss_cold and ff_cold
- ramp_error_ps 146.1 and 137.3

Not kept. The ramps of comparators 5 and 6 still missed by up to 146 ps with TAP7's second stage.
