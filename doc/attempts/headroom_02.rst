Headroom attempt 2: wider pair on the lower taps
================================================

Comparators 0 to 3 got a 24u/0.2u input pair a side.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- tail_headroom -2 mV at ss_hot
- tail_saturation 84.8 % at ss_cold
- pooled dispersion on the schematic 258, 360, 395 and 229 ps

Rejected. Neither row is met, and the dispersion rises at every corner.
