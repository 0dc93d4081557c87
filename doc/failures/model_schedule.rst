Model firings lost in Icarus
============================

The first cut of the comparator model scheduled each firing in a ``fork ... join_none`` block inside an
automatic task, and the forked block compared a ticket, an automatic variable of the task, with the
model's schedule count after its delay. Steps gave the table's delays, but on the model bench's droop
ramp at tt the rising crossings fired at random: comparator 0 after 0.36 ns, comparators 1 to 4 after
about 1.6 ns and comparator 5 after 0.65 ns, against 0.91 to 0.99 ns in the transistors. Icarus had
freed the task's variables when the task returned, so the forked block read whatever was left in
them.

Each firing is now a nonblocking assignment with an intra-assignment delay,
``fire_request <= #(remaining / overdrive) schedule``, which takes the schedule count when it is made and
holds no process. A firing whose count is no longer the model's own is dropped. The rising crossings then
came out in order, 1.49 to 1.60 ns after the crossing (the late firing is the model's limit on slow ramps,
described in ``doc/blocks/model.rst``).
