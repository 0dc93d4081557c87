Headroom attempt 16: 2 um tail
==============================

The tail became 120u/2u (units of 4u/2u), with the bias diode at 16u/2u and the flag sink at 4u/2u.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- tail_saturation 83.0 % at ss_cold
- tail_headroom -51 mV at ss_hot
- pooled dispersion on the schematic 244, 322, 354 and 216 ps

Rejected. It meets no row. The sink still gains current with its drain voltage at a 0.1 V tail node.
