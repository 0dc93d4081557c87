Second stage that tripped low
=============================

With the second-stage PMOS at half the mirror's width and its sink at a quarter of the tail, both in
1 um bias units, the comparators tripped 1.1 to 2.9 mV below their taps (``trip`` bench, all four
corners), and the rail thresholds were off by up to 5.05 mV at ss_hot against the 5 mV row
``threshold_error``.

The cause is barrier lowering in the sinks. NBIAS sits at 0.31 V at ss_hot, so the sinks run in weak
inversion, where their current still rises with drain voltage. At the trip the second-stage sink sees
about 0.55 V, the output inverter's threshold, and the tail sees 0.22 V at TAP0 to 0.37 V at TAP7. An
operating point of comparator 0 at ss_hot with the input 2.8 mV below TAP0 gave 22.8 uA in the sink
against 75.3 uA in the tail, not the 1 to 4 the widths give, so the first-stage output had to fall below
the mirror node to balance the second stage.

Making the sink longer did not help: at 2 um and 4 um, with the same W/L, it carried more current still
(the longer device has the lower threshold in this kit), and the trip fell to -5 and -8 mV at tt. The
fix taken is the second-stage PMOS at 0.575 of the mirror's width (4.6 um in two 2.3 um fingers). A DC
sweep of comparator 0 with INN at 0.640, 0.733 and 0.827 V then trips within 1.3 mV at all four corners.

The trip spread that remains, from -1.2 mV at TAP0 to +0.6 mV at TAP7, follows the tail's drain voltage,
and goes with the tail's headroom (``tail_headroom.rst``).

With the trip centred, rising steps lost the 2 mV of extra overdrive the error had given them, and the
dispersion bench at tt rose from 690 ps to 799 ps: the rising edge is slower than the falling one at
every overdrive (0.83 ns against 0.61 ns at 200 mV at comparator 0), which points to the second-stage
sink, which pulls its output down with a fixed 20 to 23 uA. That gap is the next part of the comparator's
dispersion work.
