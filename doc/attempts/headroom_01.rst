Headroom attempt 1: sizing by group of taps
===========================================

Comparators 0 to 3 got a 32u/0.2u input pair a side and comparators 4 to 7 a 36u mirror, everything else as the design of commit 1eadf86.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- pair_headroom -135 mV at ss_hot (row at least 0 mV)
- tail_headroom +3 mV at ss_hot (met)
- tail_saturation 85.1 % at ss_cold (row at least 95 %)
- mirror_headroom -31 mV at ss_hot
- pooled dispersion on the schematic 383, 504, 607 and 344 ps at tt, ss_hot, ss_cold and ff_cold

Rejected. Comparator 7 slows against comparators 0 and 3, and the pooled dispersion adds the difference.
