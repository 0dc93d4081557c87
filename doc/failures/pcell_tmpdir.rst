Layout builds side by side
==========================

``.ci/run`` on a clean clone of commit fb585fa failed in the faults group: the build of
``vdcb_gate_on_d`` stopped with FileNotFoundError on ``via_stack_code_pre.py``. The kit's PCell
library writes a preprocessed module under that fixed name in the temporary folder and deletes it
after loading, and signoff builds the faults of a configuration side by side, so one build deleted the
other's file. Earlier runs passed by the order of events.

The layout target and the flow script now give every KLayout run a folder of its own from ``mktemp
-d`` as ``TMPDIR`` and remove it afterwards. The flow's folder stays short, since Yosys's abc hangs
on a long ``TMPDIR``. ``.ci/run`` on clean clones of commits 0e11e76 and 71d7327 passed the faults
groups of both configurations.
