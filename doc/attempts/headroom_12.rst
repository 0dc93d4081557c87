Headroom attempt 12: wide block follower
========================================

The driving-current block's follower xm12 became 6u/0.13u.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- x_low_rest 212 mV at ss_hot
- pooled dispersion on the schematic 270, 371, 425 and 237 ps

Rejected. The follower loads x and d and keeps driving just below d on a 20 mV falling step.
