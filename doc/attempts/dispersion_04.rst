Dispersion attempt 4: x coupled to the sink's gate
==================================================

14 fF from x to the second stage's sink gate, a wider first-inverter NMOS, a 1.5 um follower and 9.3 pF of tap decoupling (attempt 4 of the comparator dispersion note).

The same deck, on the schematic, at the four locked corners gave:

- pooled dispersion 290, 369, 434 and 254 ps

Kept as the base of attempt 5.
