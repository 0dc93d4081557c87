Model attempt 1: states and trips, blended parameters
=====================================================

The first stage as a state u with its DC rest curve, a fitted drive and a Miller load, the second stage as a state p, each comparator's own trip, the buffer delay t0 + c / slope, ramps weighted 0.3 in the fit, and the parameters of comparators 1, 2 and 4 to 6 blended linearly between TAP0, TAP3 and TAP7. The array was the one before the 1.5 um tail.

``signoff sim signoff/droop_monitor.toml model --corner X`` on the working tree after commit e9e1393 gave:

- point_error_ps 18.3, 38.4 and 59.0 at tt, ss_cold and ff_cold (row at most 30 ps)
- ramp_error_ps 75.8, 148.2 and 144.2 (row at most 100 ps)
- model_error_ps 20.6 at tt

Not kept. The blend of two taps' second-stage sets matched neither, and the ramps were fitted too loosely.
