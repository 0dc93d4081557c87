Falling 20 mV step lost at the top threshold
============================================

An early comparator with a dense PMOS mirror (W = 4 um, L = 0.5 um at 40 uA) never fired on the 20 mV
falling step at TAP7 (0.827 V) at ss_hot and ss_cold. At 1.08 V the mirror's source-gate voltage of
0.72 V left the mirror node at 0.36 V, below the tail node at about 0.45 V, so the input pair left
saturation and the first stage lost its gain.

The pair is now wide (W = 16 um, L = 0.2 um) so it stays in weak inversion, and the mirror runs at
5 uA/um (W = 8 um, L = 0.32 um), which keeps the mirror node near 0.5 V at 1.08 V. The dispersion bench
at ss_hot and ss_cold covers the case.
