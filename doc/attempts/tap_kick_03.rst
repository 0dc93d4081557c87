Tap kick attempt 3: capacitance on the tail
===========================================

A 200 fF MIM from each tail to ground, so that the tail lags CMP_IN.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- tap3_kick_mvns 6.99 mV ns at ss_cold on the schematic
- pooled dispersion 440.94 ps at ss_cold

Rejected. The kick barely moves and the dispersion rises by 60 ps.
