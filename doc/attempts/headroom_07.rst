Headroom attempt 7: low-density tail with a wider pair
======================================================

Attempt 6 with a 24u/0.2u input pair a side on all eight comparators.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- tail_headroom +11 mV at ss_cold (met)
- tail_saturation 82.7 % at ss_cold
- pooled dispersion on the schematic 257, 349, 407 and 218 ps

Rejected. It meets tail_headroom, but the dispersion rises to 407 ps at ss_cold, over its best figure of 381 ps on the schematic.
