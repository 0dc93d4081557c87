Dispersion attempt 5: 150 uA tail
=================================

The tail rose to 150 uA (30 units), within the 180 uA a comparator (attempt 5 of the comparator dispersion note).

The same deck on the schematic, and ``.ci/run`` on a clean clone of commit bf4606d with the drawn array extracted gave:

- pooled dispersion 256, 336, 381 and 227 ps on the schematic
- 252, 365, 430 and 221 ps extracted
- the model built from the extracted array, 368 ps at ss_hot and 435 ps at ss_cold (``.ci/run`` of commit 773ea1d)
- nine trials on it in the design review, third round, gave at best 311 ps at ss_hot and 359 ps at ss_cold on the schematic

Kept. The first stage and the output buffer each spread 90 to 145 ps at 1.08 V (stage split in the comparator dispersion note).
