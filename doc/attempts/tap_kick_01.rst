Tap kick attempt 1: capacitance from INN to b2
==============================================

A 5 fF MIM (1.8 um square) from INN to b2 in every comparator, so the second buffer node, which swings against the tail once the comparator has switched, returns part of the charge.

Run with ``signoff sim signoff/droop_monitor.toml`` on the ``headroom`` and ``dispersion`` benches, on a copy of the tree of commit 3556f49 with the change applied (ngspice 45, one thread), which gave:

- tap3_kick_mvns 2.28, 2.90, 2.87 and 2.97 mV ns at tt, ss_hot, ss_cold and ff_cold on the schematic (row at most 0.3 mV ns)
- 2.42 and 2.76 mV ns at ss_hot and ss_cold with the capacitors added to the extracted netlist
- pooled dispersion on the schematic 255.86, 334.14, 377.26 and 227.22 ps

Not kept. The integral falls by 2.5 times and the row stays about ten times over, and the capacitor is not drawn.
