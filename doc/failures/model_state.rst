Model with a first-stage state
==============================

The landed model fired once the integral of the overdrive since the crossing reached a charge from the
table. It matched the step delays within 5.6 ps, but on a ramp the first stage has already moved most of
the way to the trip before the input crosses, so the model fired 0.4 to 0.8 ns late on the droop-slope
ramp of the model bench and up to 3.4 ns late on held-out slow rising ramps. The model was rebuilt with
the first stage as a state, the second stage as a state of its own and each comparator's own trip
(``doc/blocks/model.rst``). The attempts below were run with ``signoff sim signoff/droop_monitor.toml
model --corner X``, with the same bench's own fit and model runs repeated on its saved waveforms, or in
``.ci/run`` as named. Each has a record in ``doc/attempts/``. The rows are ``model_point_error`` (at most 30 ps) and ``model_ramp_error`` (at
most 100 ps).

.. list-table:: Worst model-transistor difference (ps), points and ramps
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_cold
   * - 0: landed integral model, droop-slope ramp only (CI run of commit 773ea1d)
     - 2.4, 650
     - 5.6, 399
     - 2.7, 777
   * - 1: states and trips, parameters blended linearly between TAP0, TAP3 and TAP7, buffer delay
       t0 + c / slope, ramps weighted 0.3 (array before the 1.5 um tail)
     - 18, 76
     - 38, 148
     - 59, 144
   * - 2: each comparator takes the nearest tap's parameters, a sleeping comparator is put at rest
       only when far from the trip and never on the edge of a step
     - not run
     - 47, 146
     - 54, 137
   * - 3: buffer delay t0 + c / sqrt(slope), ramps weighted 0.6, every comparator's second stage
       fitted to its own ramps, the drive's bends penalised (``.ci/run`` of commit 0e11e76)
     - 30.8, 70.4
     - 26.4, 113.4
     - 42.2, 76.6

Failures on the way
-------------------

- A comparator that slept at its rest was put back at the rest of the present input whenever it woke.
  On the 30 ps edge of a step the input crosses several wake windows, so the first stage jumped towards
  the new input and the model fired up to 100 ps early. A comparator now sleeps only while its input
  moves by less than a hundredth of its distance from the trip a step, and is put at rest only when it
  goes to sleep more than 50 mV from the trip.
- Blending the second-stage parameters of two taps for the comparators between them gave 300 ps ramp
  errors at ss_cold, since the fit reaches the same delays with rather different time constants and
  levels. Every comparator now fits its own second stage.
- With the model's own trips, the records' checker matched a strobe to the earlier crossing of a pair
  that the ripple had excused, and reported an order fault (one in about 5000 strobes at ss_cold and
  ff_cold). It now tries a pair before a match, so that of two alignments of equal cost the one that
  gives each strobe its later crossing wins. The rule that excuses a pair is unchanged.
- ngspice printed two time points 4 fs apart as one value in 9 digits, which the waveform reader
  rightly refuses. The model bench's decks set ``numdgt=12``.
- The first Icarus version of the state model took 12 to 35 us a step and would have needed half an
  hour for the records. The grid look-ups are now written out in the step, and a comparator that is
  decided and settled away from its trip sleeps until its input leaves a window around it.

Cause of the remaining error
----------------------------

The first stage is one capacitance with one drive curve per direction. On the falling edge the y-gated
limit on x sets the slew, and the drive that fits the falling steps does not give the same lag on a slow
ramp. At ff_cold the fit of the falling edge's first stage leaves 15.5 to 23.2 ps rms over the levels of
u (``.ci/run`` of commit 71d7327), and the falling steps of TAP3 missed by 42 to 46 ps whatever weight
the ramps had in the second stage's fit (0.3 to 1.0, with the buffer delay over slope or over its root),
in trials on the saved waveforms of ``.ci/run`` of commit 0e11e76. At ss_cold the misses move between
the steps and the ramps as the weight changes. The buffer's delay depends on y's slope through the first
inverter, for which the second stage's state stands in only as far as y follows p.
