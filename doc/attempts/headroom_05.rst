Headroom attempt 5: longer and wider tail
=========================================

The tail became 240u/2u (units of 8u/2u), with the bias diode at 32u/2u and the flag sink at 8u/2u.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- tail_saturation 83.5 % at ss_cold
- tail_headroom -31 mV at ss_hot
- pooled dispersion on the schematic 234, 319, 363 and 211 ps

Rejected. It meets no row, and 480 um2 of tail gate a comparator would take the array past its 12,000 um2.
