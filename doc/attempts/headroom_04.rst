Headroom attempt 4: longer input pair
=====================================

The input pair became 8u/0.4u a side, the same area as before.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- pair_headroom -207 mV at ss_hot

Rejected on the headroom bench. The dispersion bench was not run.
