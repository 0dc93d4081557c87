Headroom attempt 8: wider high-side limit
=========================================

The y-gated high-side limit xm13 became 3u wide.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- mirror_headroom +86 mV at ss_hot (met)
- x_high_rest 343 mV at ss_cold (row at most 150 mV)
- pooled dispersion on the schematic 302, 378, 391 and 266 ps

Rejected. The limit loads y and the dispersion rises at every corner.
