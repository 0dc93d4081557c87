Tail sink out of saturation at the bottom threshold
===================================================

The headroom bench holds INN at TAP0 (0.640 V) and INP 100 mV below it, so the whole tail current flows
through the INN device. The tail node then sits at 153 mV at tt and 77 mV at ss_cold, and the tail sink
carries only 89 % and 78 % of the current it gives at 0.3 V. The first-stage output's low rest then
follows the common mode, which shows as a tap-dependent rise delay in the dispersion bench.

The cause is the 4u/1u bias unit, which runs in moderate inversion at 5 uA, and the input pair's
gate-source voltage of about 0.5 V at ss_cold. The fix is still open: a bias unit at lower current density
(a longer diode or more fingers per unit) lowers the sink's saturation voltage for the same current. The
row ``tail_saturation`` stays on the pending list until it holds at every corner.
