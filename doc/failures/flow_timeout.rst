Logic flow past its time-out in CI
==================================

Failure
-------

Two ``.ci/run`` runs on clean clones of commit b84fab5 on 26 December 2026 ended with the rows
``setup_slack``, ``hold_slack`` and ``route_violations`` in error: "the command of bench flow had not
finished after 10 minutes". The flow's sources were those of the runs of 25 December, which passed.
In the second run, which had the machine to itself, the detailed route was still running when the
time-out came.

Cause
-----

The machine ran the benches about twice as slowly as on 25 December: the thresholds bench at tt took
283 s in that CI run and 227 s alone, against 111 s given for it on 25 December with the drawn passives, and the
whole run took 62 minutes instead of 29 to 30. The flow runs beside the other benches on all eight
cores, so its stages stretch with them. The logic with its 16-bit counters then made the route longer
still: alone, ``flow/run.sh`` took 774 s, 545 s of it in detailed routing, against 121 s of detailed
routing for the 8-bit design (``doc/blocks/logic_flow.rst``).

Fix
---

Commit a1c550f gives the ``flow`` bench 40 minutes (``minutes`` in ``signoff/droop_monitor.toml``), a
time-out of the project's bench and not a limit. The runs of a1c550f and 2504192 passed with it.
