Maintained VCD readers
======================

``measure/vcd.py`` reads the value-change dumps that ngspice's ``eprvcd`` and Icarus write. It was
meant to give way to a maintained reader, so pywellen 0.25.7 and vcdvcd 2.6.0 were each run on the 18
malformed dumps of ``tests/test_measure_vcd.py``, each case in a process of its own.

.. list-table::
   :header-rows: 1

   * - Reader
     - Malformed dumps accepted
     - What else it did
   * - pywellen 0.25.7
     - 7 of 18: a 3 ps timescale, no ``$timescale``, no ``$var``, a change on an undeclared
       identifier (dropped), time going back (dropped with a warning on standard error), a scalar
       change on a 3-bit vector, and a vector change cut off at the end of the file
     - Three other cases (no ``$enddefinitions``, a declaration cut off, ``$upscope`` outside a scope)
       all raised "I/O operation failed". An oversized vector and a real change in bit-vector form
       ended in a Rust panic.
   * - vcdvcd 2.6.0
     - 15 of 18, among them an empty file, a file of garbage, and lines that are neither a timestamp
       nor a value change, which it skips
     - A bad timestamp, a cut-off vector change and ``$upscope`` outside a scope raised bare
       ValueError or IndexError.

A dump that does not parse must fail the bench that reads it, with a message that says where, so
either reader would need a check of every line in front of it. That check is the reader that exists,
so ``measure/vcd.py`` stays, with its tests unchanged. Neither package is installed by ``make setup``.
