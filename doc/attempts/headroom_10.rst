Headroom attempt 10: limit gated by the second buffer node
==========================================================

xm13 became 3u wide with its gate on the second buffer node instead of y.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- mirror_headroom +89 mV at ss_hot (met)
- x_high_rest 343 mV at ss_cold, and -13 mV at ff_cold
- pooled dispersion on the schematic 225, 281 and 290 ps at tt, ss_hot and ss_cold, and no result at ff_cold

Rejected. At ff_cold d (0.78 V) is above the limit's threshold, so the limit conducts at the trip and THERM0 never rises.
