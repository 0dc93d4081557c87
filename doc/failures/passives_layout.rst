First builds of the passives and the mux
========================================

The first ``signoff run`` of each new layout failed in a small way. Each fix is in its layout script
or in the project's kit rule script, and every block now ends SIGNOFF PASS in its own configuration.

.. list-table::
   :header-rows: 1

   * - Block and check
     - Cause
     - Fix
   * - divider, DRC V1.b and V2.b
     - The pin risers had two rows of Via1 and Via2 0.3 um apart, so the cuts were 0.11 um apart
       against the 0.22 um minimum.
     - The rows are 0.5 um apart on a 1 um high pin.
   * - divider, lub_untied and wide_space_violations
     - ``layout/kit_rules.py`` stopped with "no N+ active outside NWell", because a block of rppd
       units and a P+ tie has no N+ area to measure, and the stop also took the wide-metal figure
       with it.
     - The script takes ``--passive`` for a block drawn without transistors. Such a layout without N+
       has no untied N+ area and gives 0, while any N+ it does hold is still measured. Without the
       option, a layout with no N+ still fails. The ladder and divider configurations pass it.
   * - input_mux, DRC pSD.b
     - The pSD of neighbouring PMOS PCells was 0.14 and 0.24 um apart, under the 0.31 um space.
     - One pSD box covers the whole PMOS row.
   * - input_mux, DRC M1.d
     - The Metal1 strap of a single 0.13 um finger was 0.36 by 0.22 um, under the 0.09 um² minimum
       area.
     - The mux's gate strap widens a narrow strap's Metal1 to 0.46 um. The array's ``gate_strap``
       is unchanged, because the array passes DRC as it is drawn.
   * - ladder, ``tap_error`` row
     - signoff refused the row because the ladder bench never uses ``{vdd}``, which each corner sets.
     - The row gives its reason: the ladder has no supply, and the references stay fixed at every
       corner.
