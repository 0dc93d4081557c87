Transient run twice in batch mode
=================================

The first droop run stopped with "This VVP simulation has already run and can not be reused" from the
co-simulated logic. In batch mode ngspice runs the deck's ``.tran`` again after a ``.control`` block that
already called ``run``, so the d_cosim instance was asked to start a second time. The dispersion bench
had the same double run and took 11 minutes instead of about one.

Every bench with a ``.control`` block now ends it with ``quit``.
