Dispersion attempt 3: 120 uA tail
=================================

The tail rose to 120 uA, the mirror to 12 um, the high-side limit became 1.5 um and the follower 0.7 um, and each tail got its own 110 kohm bias filter (attempt 3 of the comparator dispersion note).

The ``dispersion`` bench's own deck with the candidate netlists, on the schematic, at the four locked corners (ngspice 45, one thread) gave:

- pooled dispersion 322, 440, 397 and 277 ps at tt, ss_hot, ss_cold and ff_cold (row at most 300 ps)

Kept as the base of attempt 4. The 1.08 V corners stay over the limit.
