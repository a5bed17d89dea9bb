Own layout checks of the source array
=====================================

Two rules of the kit and the source drop of the array are measured on the
drawn GDS by the project's own scripts, which read it with KLayout's Python
database. Both print their results as ``name = number`` lines for command
benches, and both exit non-zero, printing no figure, when the GDS is missing,
empty or unreadable, when it holds no cell of the expected name (by default
the file's name, or the second argument), or when the layout has nothing to
measure.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Figures
   * - ``python3 -m baysteer.layout_rules GDS [CELL]``
     - ``lu_b_violations``, ``tie_distance_um``, one ``*_violations`` count for
       each wide-metal rule below, and ``wide_space_violations``, their sum
   * - ``python3 -m baysteer.source_drop GDS [CELL]``
     - ``units``, ``unit_current_ua``, ``reference_fingers``,
       ``reference_current_ua``, ``reference_source_mv`` and ``source_drop_mv``

Each figure line is followed, where there is a worst case, by a plain line
that gives its place in the cell's coordinates.

Tie distance (LU.b)
-------------------

N+ active outside a well and the substrate ties are derived as in the kit's
KLayout deck: N+ is Activ without pSD or nSD block, ties are Activ with pSD,
and both must lie outside NWell, PWell block and the edge of a digital
substrate. The kit's deck grows the ties by 20 um in octagon steps and flags
only N+ shapes that touch none of them, so a long N+ area with one end near a
tie passes, and so does a point up to about 21.7 um away in some directions. The own
script instead finds the farthest point of every N+ area from the nearest tie
in Euclidean distance. It samples each area on a 0.5 um grid, refines the grid
fourfold around every sample that could still hide a farther point, and stops
at a 31 nm grid, against tie outlines sampled every 0.2 um. The printed
distance is within 0.05 um of the true one above about 1 um. An area counts as
a violation when its farthest point lies more than 20 um from a tie.

Wide-metal spacing
------------------

A violation is a pair of facing edges closer than the space, where one edge
belongs to the part of a line wider than the width and the two edges overlap
over more than the run. Width and run must exceed their thresholds, and the
space must be at least its value. The wide part is the line opened by half the
width. Edges are checked rather than polygons, because a polygon check of a
layer against its own wide part lets each line's outline shield its wide part
and misses two wide lines side by side. Notches of one polygon are included.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Rule
     - Layers
     - Least space
     - Line wider than
     - Parallel run over
   * - M1.e
     - Metal1
     - 0.22 um
     - 0.3 um
     - 1 um
   * - Mn.e
     - Metal2 to Metal5
     - 0.24 um
     - 0.39 um
     - 1 um
   * - M1.f, Mn.f
     - Metal1 to Metal5
     - 0.6 um
     - 10 um
     - 10 um
   * - TM2.bR
     - TopMetal2, outside IND
     - 5 um
     - 5 um
     - 50 um

Source drop
-----------

The script extracts the flat netlist of the layout's NMOS devices and wiring
with KLayout, naming nets by the labels of the top cell. A unit is a device
with its gate on VBN and a source on VSS whose drain feeds a cascode on VCAS.
It is a reference finger when that cascode's drain is VBN. A device with its
gate and drain on VCAS and its source on VSS is the cascode gate diode. Dummies
have their gates on VSS and carry no current. Each unit and reference finger
sinks 0.4 uA scaled by its W/L against the 5 um by 7.5 um unit, so 256 units
sink 102.4 uA and 16 reference fingers 6.4 uA. The cascode gate diode sinks
2 uA. A finger's current enters the VSS metal through its own source contacts.

The VSS net's Metal1 to TopMetal2 shapes are cut into cells on a rectilinear
grid that contains every shape edge, via, contact and pin edge, with no cell
longer than 1 um. Adjacent cells of one layer are joined by their sheet
resistance, every via cut by one via resistance, and the cells of every pin
shape under a VSS label are held at 0 V. A finger's source potential is the
mean over its contacts, and the reference's is the mean over its fingers.
``source_drop_mv`` is the largest difference between a unit's source and the
reference. The contact and diffusion resistance under each source is left out,
since every finger of unit geometry has the same, and so are the substrate
path between the ties and the line width delta of narrow lines.

The resistances are the largest of the SG13G2 Process Specification, section
2.13 (sheet resistance, measured at 27 C and raised by its temperature
coefficient to 85 C) and section 2.14 (contact and via resistances).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Layer
     - Largest at 27 C
     - Used (85 C)
   * - Metal1
     - 135 mOhm/sq
     - 162 mOhm/sq
   * - Metal2 to Metal5
     - 103 mOhm/sq
     - 124 mOhm/sq
   * - TopMetal1
     - 21 mOhm/sq
     - 25.5 mOhm/sq
   * - TopMetal2
     - 14.5 mOhm/sq
     - 17.7 mOhm/sq
   * - Via1 to Via4
     - 20 Ohm
     - 20 Ohm
   * - TopVia1, TopVia2
     - 4 Ohm, 2.2 Ohm
     - 4 Ohm, 2.2 Ohm

Results on the drawn array
--------------------------

Both scripts were run on 2026-12-25 on the GDS that the source array's Magic
script wrote (build/gds/source_array.gds, drawn layout, no extraction), with
``python3 -m baysteer.layout_rules build/gds/source_array.gds`` and
``python3 -m baysteer.source_drop build/gds/source_array.gds``. They took about
3 s and 18 s.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Limit
   * - tie_distance_um
     - 8.851 um
     - at most 20 um
   * - lu_b_violations (345 N+ areas)
     - 0
     - 0
   * - wide_space_violations
     - 0
     - 0
   * - units, reference_fingers
     - 256, 16
     -
   * - source_drop_mv
     - 0.0487 mV
     - at most 0.1 mV

In the whole sign-off run that CI made on 2026-12-25 on the layout of commit 7f8203d, the same scripts gave a tie distance of 8.851 um, no LU.b or wide-metal violation, and a source drop of 0.048 mV.

The VSS pin is one 1 um square of Metal5 at the cell's corner, so the drop is
a gradient across the array. The worst unit is the one nearest that corner,
with the reference's source 0.230 mV above the pin. With the grid cells cut at
0.5 um and at 2 um instead of 1 um, the drop read 0.0482 mV and 0.0489 mV.

On a copy of the same GDS with both tie rows of map row 3 deleted (their Activ
and pSD at y = 238 um and 256 um), ``layout_rules`` printed a tie distance of
26.850 um with 19 violations, and on a copy with one 0.4 um Metal5 line added
0.2 um beside a 2 um Metal5 strap over a 5 um run, one M5.e violation at
0.200 um.
