Headroom attempt 6: tail at half the current density
====================================================

The tail became 240u/1u (60 units of 4u/1u), with the bias diode at 32u/1u.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- tail_headroom -13 mV at ss_hot
- tail_saturation 79.8 % at ss_cold
- pooled dispersion on the schematic 248, 334, 393 and 221 ps

Rejected. The dispersion rises at ss_cold above its best figure and neither row is met.
