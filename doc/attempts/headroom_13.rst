Headroom attempt 13: wide follower with more trickle
====================================================

Follower 6u/0.13u with four times the trickle (xm10 2u/1u, xm11 4u/0.5u, xm4 12.48u).

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- x_low_rest 234 mV at ss_hot
- pooled dispersion on the schematic 322, 371, 429 and 284 ps

Rejected.
