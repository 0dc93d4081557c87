Driving-current block that moved the trip
=========================================

The first driving-current block injected a fixed 5 uA from VDDA into the first-stage output, as a
current source that only turns off when the node nears VDDA. At the trip it was still on, so the trip
moved by 15 to 50 mV, and the 20 mV falling steps at TAP7 never switched. Cancelling it with a 7/8
mirror ratio restored the trip but left the dispersion where it was without the block, because a
cancelled constant current changes nothing near the trip.

The block's output device now runs from the mirror node ``d`` instead of VDDA. At the trip the first-stage
output equals ``d``, so the block carries nothing there, and it feeds the output harder the further the
output swings from ``d``. This also clamps the high side of the output, which shortened the falling edge.
The trip bench covers the trip error at every corner.
