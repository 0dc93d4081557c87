Tail sink out of saturation at the bottom threshold
===================================================

The headroom bench holds INN at TAP0 (0.640 V) and INP 100 mV below it, so the whole tail current flows
through the INN device. The tail node then sits at 153 mV at tt and 77 mV at ss_cold, and the tail sink
carries only 89 % and 78 % of the current it gives at 0.3 V. The first-stage output's low rest then
follows the common mode, which shows as a tap-dependent rise delay in the dispersion bench.

The input device takes 0.56 V of gate-source voltage at ss_cold with the whole tail current (59 uA there) in it, which leaves
the tail node 77 mV above ground. NBIAS sits at 0.31 V at tt and ss_hot and 0.37 V at ss_cold (operating
points of comparator 0 in a scratch deck), so the sinks run in weak or moderate inversion,
where they need about four thermal voltages (87 mV at -20 C) to saturate and their current still rises
with drain voltage beyond that. A bias unit at lower current density does not help much there, since even a
weak-inversion sink needs about 87 mV. The tail node has to rise: a lower
gate-source voltage in the input pair (more width or a shorter channel within the offset budget, or less
current per device), or a tail that regulates its own drain. The fix is still open, and the row
``tail_saturation`` stays on the pending list until it holds at every corner.

The same drain-voltage dependence moved the trip point, which is fixed apart in
``second_stage_ratio.rst``.
