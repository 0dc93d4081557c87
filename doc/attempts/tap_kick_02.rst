Tap kick attempt 2: shorter input pair
======================================

The input pair became 20u/0.15u a side (3.0 um2), for less channel charge at the same area.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- tap3_kick_mvns 8.07 mV ns at ss_cold on the schematic
- pooled dispersion 394.00 ps at ss_cold

Rejected. Both the kick and the dispersion rise.
