Comparator array layout
=======================

The comparator array holds the eight comparators and the bias mirror of ``circuits/comparator_array.sp``. It is drawn by ``layout/comparator_array.py``, a klayout.db script that places the kit's SG13_dev PCells one at a time and wires them by hand. The eight comparators are identical slices at a pitch of 33.9 um, four on each side of a 28.6 um column that holds the bias mirror under its 26 x 26 um NBIAS decoupling capacitor. Each slice is the tail's filter resistor, folded into a serpentine, beside a 26.0 um wide core. The block measures 299.8 x 37.9 um.

.. image:: comparator_array.png
   :alt: The drawn comparator array, slices 0 to 3, the bias mirror column and slices 4 to 7 from left to right

Building and checking
---------------------

You draw the array with ``make layout``. It writes ``build/gds/comparator_array.gds``, prints the size and the ground bus figure, and renders the picture above into ``doc/blocks/comparator_array.png``. The target runs ``klayout -zz -r layout/comparator_array.py`` with ``KLAYOUT_PATH`` set to the kit's KLayout folder, so the SG13_dev library is loaded.

You check the drawing with ``signoff run signoff/comparator_array.toml``. It runs the kit's DRC deck, matches the layout against the circuit netlists with Magic and netgen, extracts the wiring capacitance and simulates the extracted array. Every bench that includes the array simulates this extracted netlist, because the array has its ``layout`` key in the droop monitor's configuration.

The pex check writes the extracted netlist to ``build/signoff/comparator_array/netlists/comparator_array.spice``. Each wiring capacitor in it is a ``Cw`` line between two nets, and the nets of comparator k carry the prefix ``xck_`` (``xc2_x``, ``xc2_d``, ``xc2_xcore_tail``). A net's wiring is the sum of every ``Cw`` line that names it, and the coupling between two nets is the sum of the lines that name both.

Floorplan
---------

The filter resistor xrnb fills the left of every slice. Its 360 um of rppd is drawn as an even number of equal segments at 0.7 um pitch, as many as fit between the NBIAS line and the supply bus (12 segments of 30 um at present), so both ends sit at the bottom. The first segment's foot takes NBIAS, and the last one's foot returns the filtered bias to the tail's gate bar on Metal3.

The core of every slice is built from the same rows, bottom to top. The taps enter each slice from the bottom edge on Metal3, and the thermometer lines leave from the top edge on Metal3.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - Ground bus
     - VSSA on Metal1, Metal2, Metal4 and Metal5, with a substrate tie strip along its length
   * - NBIAS line
     - Metal4, the length of the row, between the ground bus and the tail sources
   * - Tail sink
     - xm5 in three rows of 4 um fingers, sources straight down into the ground bus, drains joined by a Metal2 bar along the top of the upper row, gate bar in poly only
   * - Pair straps
     - the pair's gate straps below the pair, the CMP_IN line on Metal4 over them, and the TAP line arriving on Metal3 under the middle of the pair
   * - Pair band
     - xm1a, xm2a, xm2b and xm1b between two dummies, then the block's diode xm11 and follower xm12, the sink xm7, its replica xm7r and the buffer NMOS, with the limit xm13 in its own well under the follower
   * - Mirror band
     - the mirror load straight above the pair, then the block's trickle xm10, the replica xm6r, the second stage xm6 above xm7 and the buffer PMOS above their NMOS, with the coupling capacitor xcc over the block
   * - Supply bus
     - VDDA on Metal1 and Metal2, with an NWell tie strip along its length

The NMOS and PMOS rows right of the pair and the mirror meet 0.9 um apart, so each buffer stage has one poly gate running from its NMOS into its PMOS and one Metal1 jumper between their drains, and the stages are chained on Metal1 between the rows.

The bias mirror column places the diode xm1 and the replica sink xm2 level with the tails, so their sources return to the same ground bus. The weak pull-up xm3 and the BIAS_OK inverter sit higher in the column, and the decoupling capacitor covers the column with its bottom plate on VSSA and its top plate brought down to the NBIAS line.

Matching
--------

The pair fingers are separate instances placed ABBA (xm1a, xm2a, xm2b, xm1b) about one centre, with a dummy finger at each end and the tail sink below. The centre sits on a grounded source column of the tail sink, so the TAP line runs over ground. The mirror load is drawn as dummy, AA, BB, BB, AA, dummy, where AA is two fingers of xm3 and BB two fingers of xm4 about a shared drain, so both devices have their centroid on the pair's centre. The two BB instances share their middle source column and the dummies share the end ones. Every tail finger is 4 um wide and 1.5 um long, the same unit as the bias diode, and the diode's source reaches the ground bus the same way as the tails' sources. The dummies have gate, source and drain on their own rail (VSSA for the pair, VDDA for the mirror), so LVS drops them.

Sensitive nodes
---------------

The first-stage output x and the mirror node d set the comparator's delay, so both are kept short and apart.

- d is the mirror's gate bar, a thin poly bar just below the mirror that carries Metal1 only where it is contacted. The pair's d drains stand straight below the mirror's AA drains, and each pair of them is joined by one Metal1 jumper through the bar's contact. From the right-hand contact one Metal1 line runs under the well edge to the block (xm11, xm12), the trickle xm10 and the replica's gate.
- x runs from each of the pair's x drains straight up over the poly bar into the mirror's BB drain above it on Metal1. A Metal3 link at mid-height of the pair joins both x drains to the follower's source, and from there x goes up on Metal1 to the gate of xm6 and down to the drain of xm13. The top plate of xcc lands on the link's via stack at the follower.
- No track of x or d runs beside the tail, y, TAP or CMP_IN. Those nets cross x and d only at right angles.

NBIAS runs at the bottom of the row, just above the ground bus where only the tails' grounded source columns cross under it. It lies about 10 um below y and 12 um below the nearest thermometer node, with the tail sink in between, and the extraction finds no coupling from NBIAS to any y and 0.015 fF to therm3 beside the bias column. Each comparator takes NBIAS through its own filter resistor, and only the filtered node reaches the tail's gate.

The wiring of each slice's sensitive nets, from the pex check of ``signoff run signoff/comparator_array.toml``, is given below. It is the same in every slice to within 0.1 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Largest couplings
   * - x
     - 5.8 fF
     - tail 1.7 fF, VDDA 1.3 fF, VSSA 0.9 fF, d 0.5 fF, g7 0.5 fF
   * - d
     - 6.3 fF
     - VDDA 3.0 fF, tail 1.5 fF, VSSA 0.6 fF, x 0.5 fF
   * - tail
     - 15.0 fF
     - VSSA 6.0 fF, filtered bias 4.4 fF, x 1.7 fF, d 1.5 fF
   * - y
     - 1.9 fF
     - VSSA 0.7 fF, VDDA 0.5 fF, x 0.3 fF

Most of what remains on x and d lies in the devices' own contact columns, which Magic counts as wiring. The coupling of d to the tail comes only from the pair's d drain columns between its tail source columns, and the coupling of x to d only from the mirror's BB drain columns beside their gates.

Ground bus
----------

The eight tails return 1.2 mA to the ground bus. The bus is 3.0 um high on Metal1, Metal2, Metal4 and Metal5 in parallel, joined by via rows and Metal3 islands that leave room for the tap lines. The script takes the maximum sheet resistance of the SG13G2 Process Specification (Rev. 1.2, section 2.13), 135 mohm per square for Metal1 and 103 mohm per square for Metal2, Metal4 and Metal5 at 27 C, and raises it to 105 C with the listed temperature coefficients of 3400 and 3500 ppm/K. That gives 11.6 mohm per um of bus. With the ground fed at the VSSA pin beside the bias diode and each slice returning 1/8 of the tail current at the middle of its tail sink, the script's largest difference between the diode's source and a tail's source is 0.60 mV, within the 1 mV that the array is drawn for. The level above must connect VSSA at the pin, next to the diode, because a feed at one end of the row would add the other half's current to the near half's drop.

``make ground`` extracts the array with wire resistance and solves its operating point with every tail on. It finds at most 0.41 mV on a tail's source at tt and 0.37 mV at ss and 105 C.

Ties
----

A substrate tie strip runs along the ground bus, and each slice and the mirror column carry a vertical tie strip at both sides, so every N+ region outside a well lies within 20 um of a tie (LU.b). The right-hand strip of each slice also grounds the Metal1 rail under the sink, the replica sink and the buffer NMOS. The supply bus carries the NWell tie strip of the PMOS rows, and the well of xm13 has its own tie on x.

Device sizes
------------

The device sizes are in a table at the top of the script, which must match the netlists. ``CORE_LOW`` applies to comparators 0 to 3 and ``CORE_HIGH`` to comparators 4 to 7, so the upper group can be sized on its own. The rows stack on the tallest finger of either group, the tail takes its finger count from the table, and the serpentine is recut for the resistor's length, so you can change a size in the table and in the netlist together and redraw. The mirror is always drawn as four fingers of each device, whatever its ``ng``, and the total current of the tails in the ground bus figure follows the table at 5 uA per 4 um finger. LVS fails if the table and the netlists disagree.

Ports
-----

The ports are labelled on metal in the top cell, in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
     - Description
   * - cmp_in
     - Metal4
     - left end of the CMP_IN line
     - shared comparator input, to every pair's xm1a and xm1b
   * - tap0 to tap7
     - Metal3
     - bottom edge, under the middle of each pair
     - threshold k, to xm2a and xm2b of comparator k
   * - therm0 to therm7
     - Metal3
     - top edge, right of each slice
     - thermometer line k, VDDA CMOS
   * - nbias
     - Metal4
     - NBIAS line beside the bias diode
     - IBIAS input, the diode's gate and drain
   * - bias_ok
     - Metal3
     - top edge of the mirror column
     - high once NBIAS carries current
   * - vdda
     - Metal2
     - supply bus above the bias diode
     - 1.08 to 1.32 V
   * - vssa
     - Metal2
     - ground bus below the bias diode
     - ground, fed here

Results
-------

The figures come from the drc, lvs and pex checks of ``signoff run signoff/comparator_array.toml``, from ``python3 layout/kit_rules.py build/gds/comparator_array.gds comparator_array`` and from ``make layout``, on the current script and netlists.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck
     - 0 errors
   * - LVS
     - match, 190 devices and 21 ports
   * - LU.b and wide-line spaces
     - 0 untied N+ regions, 0 violations
   * - Area
     - 11350.4 um2, against 12,000 um2 with the decoupling
   * - Wiring capacitance, whole array
     - 1039 fF
   * - Wiring on x, d and tail of each slice
     - 5.9, 6.3 and 13.8 fF
   * - Wiring on CMP_IN and NBIAS
     - 39.2 and 87.6 fF
   * - Ground bus difference, diode to farthest tail
     - 0.60 mV at 1.2 mA and 105 C

Limitations
-----------

The pex check extracts capacitance only, so wire resistance in the tail return and the long CMP_IN and NBIAS lines is not simulated, and only ``make ground`` sees the ground bus's resistance. Antenna rules and metal density are not checked on this block.
