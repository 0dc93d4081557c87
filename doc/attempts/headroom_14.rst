Headroom attempt 14: moderate follower
======================================

The follower became 3u/0.13u.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- x_low_rest 275 mV at ss_hot
- pooled dispersion on the schematic 284, 346, 397 and 257 ps

Rejected. The follower must carry the whole tail 150 mV below d and almost nothing at d, over two decades of current.
