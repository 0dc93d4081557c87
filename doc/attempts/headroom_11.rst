Headroom attempt 11: two limits in series
=========================================

A y-gated 3u limit in series with a 3u device gated by the second buffer node.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- x_high_rest 452 mV at ss_cold
- mirror_headroom -31 mV at ss_hot
- pooled dispersion on the schematic 309, 413, 488 and 271 ps

Rejected. A PMOS limit rests one gate-source voltage above its gate, which cannot follow d.
