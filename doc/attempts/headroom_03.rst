Headroom attempt 3: wider mirror on all eight
=============================================

Every comparator got a 24u mirror (xm3 and xm4).

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- pair_headroom -140 mV at ss_hot
- mirror_headroom -3 mV at ss_hot
- pooled dispersion on the schematic 310, 384, 490 and 280 ps

Rejected. d rises by about 70 mV of the 183 mV the pair needs, and the dispersion rises by 50 to 110 ps.
