Real-number model
=================

The model stands in for the analog front end in logic simulations and carries the long droop records
that no transistor run could. It is SystemVerilog for Icarus: ``model/droop_frontend_model.sv`` scales
the rail by the divider's 2/3 (or passes the pad when ``mux_sel`` is high, as the mux does) and feeds eight
``model/comparator_model.sv`` instances, one at each ladder tap, 0.64 V + 26.67 mV k. Each comparator
reads its delays from a table that the model bench characterises on the extracted array at the same
corner.

.. code-block:: systemverilog

   droop_frontend_model #(.TABLE("model/tables/tt.tbl")) frontend (
     .rail_volts (rail), .pad_volts (pad), .mux_sel (mux_sel), .therm (therm));

With ``TABLE`` left empty, every comparator takes the table from ``+table=PATH`` on the simulator's
command line. The lines start settled on the first input value.

Firing rule
-----------

A continuous-time comparator's first stage integrates its overdrive, so a comparator in the model
integrates the overdrive V(t) from the moment the input crosses its threshold in the direction that
flips it. It fires t0 after that integral reaches

.. math::

   K(V) = (d(V) - t_0)\,V

where V is the present overdrive, d(V) the table's step delay at the comparator's tap and edge, and t0
the fixed part of the delay (second stage and buffer). A step of overdrive V therefore gets exactly d(V).
If the input turns back before the integral is reached, the integral starts again at the next crossing.
Once the integral is reached, the output flips t0 later whatever the input does.

Between table points, K is interpolated linearly in the logarithm of V, and beyond the ends it is held.
Between taps the curves are interpolated linearly in the tap voltage, so comparators 1, 2 and 4 to 6
take their delays from TAP0, TAP3 and TAP7.

Tables
------

A table is plain text, one line a value:

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``t0 TAP EDGE NS``
     - fixed part of the delay at that tap (volts) and edge (``rise`` or ``fall``)
   * - ``delay TAP EDGE MV NS``
     - step delay at that tap and edge for an overdrive in mV
   * - ``# ...``
     - comment

The model bench writes the table from the transistor delays of its grid. Each delay is referred to an
ideal step by taking off half the time that the 30 ps edge needs to reach its overdrive after the
crossing. t0 is the intercept of a least-squares fit of d = t0 + K/V, kept at least 20 ps under the
fastest point so that every K is positive. ``model/tables/tt.tbl`` is such a table, kept by
``make model-table`` for the logic bench, which runs at no corner.

Model bench
-----------

The command bench ``model`` (``model/characterise.py``) runs once a corner on the extracted
``comparator_array``, with the ladder and the TDC inverters of the dispersion bench. It writes
everything into its own run folder:

#. Two ngspice runs side by side. ``grid`` steps CMP_IN through the dispersion bench's sequence at
   TAP0, TAP3 and TAP7, both edges, at overdrives of 14, 25, 40, 70, 140 and 220 mV. ``test`` repeats
   the dispersion bench's own 30 points (20 to 200 mV), then a droop-slope ramp (5.67 mV/ns at
   CMP_IN, 1.26 V to 0.92 V at the rail in 40 ns) down through all eight taps and back.
#. The delays of both runs, measured as in the dispersion bench, and the table from the grid.
#. The model on the same CMP_IN waveform as ``test``, sampled every picosecond while it moves.
#. The long droop records (``tb/droop_records.sh``) with this corner's table.

Both runs cap the timestep at 200 ps, which gave delays within 3 ps of the dispersion bench's 50 ps in
a trial, and use the KLU solver, which gave the same delays in 20 % less time. The bench leaves
``delays.csv`` (every transistor and model delay), ``comparator.tbl`` and the waveforms, with x and d of
comparator 3, in its run folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - model_disp_ps
     - spread of the model's delays over the 30 points
   * - transistor_disp_ps
     - spread of the transistor delays over the same points in the same run
   * - model_error_ps
     - magnitude of the difference of the two (the specification's model agreement)
   * - point_error_ps
     - largest difference of model and transistor delay at any one point
   * - ramp_error_ps
     - largest difference of model and transistor delay at the 16 ramp crossings
   * - records_failures, records_crossings
     - strobe errors and true crossings in the long droop records
   * - records_strobes, records_excused_pairs
     - strobes checked in the records, and pairs of crossings that went without strobes because they lay
       inside the synchronisers' window

Results
-------

From ``.ci/run`` on a clean clone of commit 773ea1d, 25 December 2026. The tables came from the
extracted array at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - model_disp_ps
     - transistor_disp_ps
     - model_error_ps
     - point_error_ps
     - ramp_error_ps
     - records_failures
   * - tt
     - 252.9
     - 251.6
     - 1.3
     - 2.4
     - 650
     - 0 of 10,010 crossings
   * - ss_hot
     - 367.9
     - 366.1
     - 1.8
     - 3.1
     - 487
     - 0 of 10,010
   * - ss_cold
     - 435.0
     - 431.7
     - 3.3
     - 5.6
     - 399
     - 0 of 10,010
   * - ff_cold
     - 221.1
     - 221.2
     - 0.1
     - 2.7
     - 777
     - 0 of 10,010

The specification holds the model's agreement to 30 ps at tt. The project's rows hold the model's
dispersion to 300 ps at every corner (``model_dispersion``, open at ss_hot and ss_cold with the
transistors) and at tt and ff_cold (``model_dispersion_held``). With the second stage's replica sink
drawn as wide as its sink, the planted fault ``replica_sink_width``, the model's dispersion rises to
647 ps at tt and 505 ps at ff_cold, and the held row catches it.

Long droop records
------------------

``tb/droop_records_tb.sv`` runs seeded droops through the model and ``rtl/droop_logic.sv`` until at
least 10,000 true threshold crossings have passed. Droops end on a threshold, between thresholds or
below 0.92 V, with slopes of 2 to 20 mV/ns at the rail, rests of 20 to 200 ns and 4 to 8 mV of ripple
near 100 MHz. ``tb/strobe_checker.sv`` predicts the strobes from the rail's true crossings and compares
them in order. A crossing may go without a strobe only with the next crossing of its level, less than
5 ns later, since the synchronisers sample every 4 ns. The overflow flag must never rise. In the
``.ci/run`` of commit 69e1519 (seed 20261225, each corner's table), 5124 to 6648 strobes were checked,
and 1681 to 2443 pairs of crossings, a third to a half of the 10,010, were a crossing and its return
less than 5 ns apart that gave no strobe (``records_excused_pairs``).

Limits
------

The model fires late on slow ramps. At the droop slope and tt it is 0.12 to 0.23 ns behind the
transistors on falling crossings and 0.57 to 0.65 ns on rising ones, and ``ramp_error_ps`` is 399 to
777 ps over the four corners (``.ci/run`` on a clean clone of commit 773ea1d). The integral starts at the crossing, but on a slow
ramp the first stage's output x has already moved most of the way to the trip before the input crosses.
In the model bench at tt (``signoff sim signoff/droop_monitor.toml model --corner tt`` at commit
7286a22), x of comparator 3 is 8 mV (falling) and 23 mV (rising) from d as the ramp
crosses TAP3, against 200 and 244 mV at rest before a step from 100 mV away, which is what the table
holds. Droop records therefore carry the right order and level of every strobe, and their times are
late by up to that amount.

The model has no offset and no mismatch, no divider or mux settling, and no kick between
comparators. It holds the delays of the corner that made its table.
