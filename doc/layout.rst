Source array layout
===================

The source array (cell ``source_array``) is the only drawn part of the macro. It holds the 256 units, the reference stack and the cascode gate diode of the bias generator, the VCAS capacitor and a ring of dummy units. ``scripts/gen_source_array.py`` writes both the netlist (spice/source_array.spice) and the map of drawn positions (layout/source_array.map), and ``layout/source_array.tcl`` draws the array from that map in Magic with the kit's sg13_lv_nmos and cap_cmim generators, so the netlist and the layout place every unit from one map. ``make`` writes build/gds/source_array.gds.

.. image:: source_array_layout.png
   :width: 240

Unit cell
---------

Every unit, reference copy and dummy is the same cell, 8 um wide and 18 um tall. The bottom device MB (5 um by 7.5 um) sits above the two 5 um by 4 um fingers of the cascode MC on one N+ strip 16.94 um long. The diffusion between MB and the upper MC finger is shared, and a Metal1 bypass on the right joins it to the source of the lower finger. Both gates are contacted on the left. The drain lies between the two MC fingers and leaves on a Metal2 stub across the cell.

A ptap tie row with its Metal1 VSS rail runs along every row boundary and serves the rows on both sides, and MB's source is strapped straight to the rail above it. No N+ point is more than 9 um from a tie. If both tie rows of one unit row are left out, the middle of that row lies 27 um from the nearest tie, while each end of its N+ strip stays 18.5 um from one.

Floor plan
----------

The map has 18 rows and 19 columns: the dummy ring, then 16 unit columns split at the centre by the reference column, which holds the 16 copies of MB and MC (drains on STACK_DRAIN, and every MB drain and MC source on one node). The group map of the units is the one printed in the netlist and is symmetric about the centre. MD and two dummies of the same size sit in a 4 um channel between rows 7 and 8 of the reference column, with a tie row on each side of the channel. The 40 um by 40 um VCAS capacitor lies over the centre of the array.

The grid is 152 um by 328 um. With the outer tie rows and the straps on them, the array measures 152.06 um by 328.4 um, 49,937 um2, within the budget of 0.05 mm2. Switch cells are meant to sit below the bottom edge.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Layer
     - Use
   * - Metal1
     - VSS rails on the tie rows, and the wiring inside each cell
   * - Metal2
     - VBN over MB and VCAS over MC, 0.4 um wide along every unit row, and the drain stubs
   * - Metal3
     - VBN and VCAS spines in both edge columns, the STACK_DRAIN and VCAS spines and the spine of the reference's shared node in the reference column, and one 0.24 um drain track for each group present in a column, down to the buses
   * - Metal4
     - 20 group buses, 0.4 um wide on a 0.8 um pitch over the bottom dummy row, each as long as the columns it serves
   * - Metal5
     - VSS grid (2 um stripes over every tie row and every column edge), strapped to every rail at every column edge, and the capacitor's bottom plate
   * - TopMetal1
     - the capacitor's top plate, taken to the VCAS spine through a Metal5 island above the capacitor

The reference's sources reach the same rails and grid as the units, at the centre. C1's bottom plate is part of the VSS grid.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Place
   * - STACK_DRAIN, VCAS
     - Metal3
     - bottom end of their spines in the reference column
   * - VBN
     - Metal3
     - bottom end of its spine in the left edge column
   * - VSS
     - Metal5
     - lower left corner of the grid
   * - D_T0 to D_T14, D_B0 to D_B3, D_DUMP
     - Metal4
     - left end of each group bus, along the bottom edge

Results
-------

The runs below were made on 2026-12-25 on the layout of this revision. DRC and LVS come from ``signoff run signoff/source_array.toml --only drc,lvs``, and the array_dnl figures from ``signoff sim signoff/source_array.toml array --corner CORNER`` on the netlist extracted with resistance (two fixed-seed mismatch samples a corner). The array testbench holds every group drain at 0.28 V and feeds VBN and VCAS with the currents of trim code 16 (6.4 uA and 1.98 uA) through sg13_lv_pmos mirrors.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check or row
     - Limit
     - Result
   * - DRC, the kit's KLayout deck
     - no errors
     - no errors
   * - LVS against spice/source_array.spice
     - match
     - match
   * - array_dnl at tt
     - at most 0.6 LSB
     - 0.109 and 0.125 LSB
   * - array_dnl at slow
     - at most 0.6 LSB
     - 0.127 and 0.144 LSB
   * - array_dnl at fast
     - at most 0.6 LSB
     - 0.090 and 0.105 LSB

The same testbench prints a full scale of 102.4 to 102.7 uA at tt, 102.1 to 102.4 uA at slow and 105.4 to 105.6 uA at fast. On the schematic at tt (``--schematic``) it gives 0.083 and 0.139 LSB. A whole ``signoff run signoff/source_array.toml`` ends in SIGNOFF PASS, judging array_dnl at tt. ``signoff extract`` took 24 s with resistance and 4 s without.

In one extracted operating point at tt (sample 1, full scale 102.36 uA), the VSS network inside the array spans 73 uV, read from every VSS node of the extracted netlist, against 0.1 mV allowed between a unit and the reference. The project's own tie-distance, wide-metal spacing and source-drop scripts, and their figures on this layout, are described in Own layout checks of the source array. Every testbench of the macro simulates this array as extracted with capacitance only (see the README, Results).

Wire capacitance
----------------

The schematic's former wire loads assumed 0.1 fF/um on an 8 um by 18 um pitch. The extracted figure is the sum of every capacitor from any piece of the net to any other net, from the netlist extracted with resistance.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - Of which to VSS (fF)
   * - VBN
     - 234
     - 1875
     - 1508
   * - VCAS
     - 234
     - 2324
     - 1496
   * - D_T0
     - 193
     - 299
     - 83
   * - D_T1
     - 141
     - 246
     - 45
   * - D_T2
     - 168
     - 294
     - 42
   * - D_T3
     - 144
     - 275
     - 23
   * - D_T4
     - 162
     - 296
     - 23
   * - D_T5
     - 186
     - 335
     - 34
   * - D_T6
     - 152
     - 273
     - 19
   * - D_T7
     - 152
     - 284
     - 18
   * - D_T8
     - 208
     - 368
     - 25
   * - D_T9
     - 171
     - 318
     - 18
   * - D_T10
     - 212
     - 360
     - 23
   * - D_T11
     - 96
     - 191
     - 12
   * - D_T12
     - 195
     - 332
     - 27
   * - D_T13
     - 189
     - 314
     - 28
   * - D_T14
     - 197
     - 284
     - 38
   * - D_B0
     - 17
     - 28
     - 2
   * - D_B1
     - 32
     - 57
     - 3
   * - D_B2
     - 56
     - 77
     - 14
   * - D_B3
     - 121
     - 149
     - 34
   * - D_DUMP
     - 15
     - 20
     - 4

Magic counts the gate area of every transistor as poly over the substrate. A lone 5 um by 7.5 um MB extracts with 4.7 fF from its gate to the substrate, so about 1.3 pF of VBN's figure (272 bottom-device gates) and a similar share of VCAS's come from gate area, which the transistor model also holds as gate capacitance. Most of a drain's figure couples to the neighbouring drain tracks and buses. A segment drain couples to VBN by 5.4 to 16.1 fF and to VCAS by 20.0 to 31.2 fF, so the segments differ by at most 11 fF on VBN.
