Model attempt 3: own second stages, root-slope buffer delay
===========================================================

The buffer delay became t0 + c / sqrt(slope), ramps weigh 0.6 of a step in the fit, every comparator fits its own second stage to its own ramps, and the drive's bends are penalised so that the fit cannot kink it.

``.ci/run`` on a clean clone of commit 0e11e76 gave:

- point_error_ps 30.8, 39.4, 26.4 and 42.2 at tt, ss_hot, ss_cold and ff_cold (row at most 30 ps)
- ramp_error_ps 70.4, 98.7, 113.4 and 76.6 (row at most 100 ps)
- model_error_ps 11.0 at tt (the specification's agreement, at most 30 ps)

Kept. The first stage has one capacitance and one drive per direction, so on the falling edge, whose slew the high-side limit on x shapes, the fit trades the steps against the ramps.
