Primitives
==========

Every primitive is a Python function that takes the kit and its sizes and
returns a cell with labelled ports. Transistors come from the kit's Magic
device generator, which mostrix runs in batch in a folder of its own under
build/magic/. Everything else (placement, wiring, vias, rings and pins) is
drawn with klayout.db. Ports are labelled on metal in the top cell, because the
sign-off reads them from the labels.

cross_pair
----------

The oscillator core is an NMOS pair whose gates sit on the transformer
secondary and whose drains sit on the primary, so the pair keeps its gates as
ports of their own. The cross connection is made by the winding polarity.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - d1, d2
     - drains of device A and device B
   * - g1, g2
     - gates of device A and device B
   * - s
     - common source (the tail node)
   * - b
     - body, the p-tap ring

Each row is one continuous diffusion. The active fingers come in units of two
(source, drain, source), so neighbouring units share a source strip, and a
dummy finger closes each end of the row. Row 1 runs A B B A and row 2 is row 1
mirrored about the x axis with A and B exchanged. The dummy gates are joined to
their outer strip, which is on s, so each dummy has gate, source and drain on
one net and LVS drops it.

The wiring follows the same mirror. Three met2 buses cross each row (d1, s and
d2), and the gate pads, which Magic alternates between the top and the bottom
of the fingers, reach met2 buses in the three channels above, between and
below the rows. Every bus runs the full width of the cell to met3 connectors on
both sides. The right-hand connectors swap d1 with d2 and g1 with g2, so each
net has one inner and one outer connector. With that, the extracted wiring
capacitance of d1 equals that of d2, and g1 equals g2, pair by pair:

.. list-table:: Wiring capacitance of the signed-off cross_pair, from ``signoff extract`` in the ``make test`` run of this commit (fF)
   :header-rows: 1

   * - pair
     - value
     - mirror pair
     - value
   * - d1 to b
     - 1.387
     - d2 to b
     - 1.387
   * - g1 to b
     - 4.833
     - g2 to b
     - 4.833
   * - d1 to s
     - 10.402
     - d2 to s
     - 10.401
   * - d1 to g1
     - 2.096
     - d2 to g2
     - 2.097
   * - d1 to g2
     - 2.239
     - d2 to g1
     - 2.240

Before the connectors were swapped, g2 (always the outer connector) carried
5.48 fF to b against 4.19 fF on g1. tests/test_extracted.py holds each pair
within 1%.

The generator takes w (per finger), l, fingers (per device) and rows. The three
source and drain buses need w of at least 2.34 um, fingers must be a multiple
of 4 so that each row holds whole units of both devices, and only two rows are
drawn. The first signed-off size is 8 fingers of 5 um at l = 0.15 um per
device, 19.23 x 19.75 um.

guard_ring
----------

The ring generator draws a closed tap ring around any box, with tap, li1 and
met1 on the same footprint, licon and mcon rows on every side, and the implant
grown over the tap. A p-tap ring sits in the substrate. An n-tap ring also gets
n-well, either as a ring at least 0.84 um wide or over the whole enclosed area
for PMOS content. The ring can be drawn around a box or around the bounding
box of a content cell at a given clearance. The signed-off cell guard_ring is a
p-tap ring 0.42 um wide around an empty 6 x 6 um area, labelled b.

The n-tap variants are not signed off yet. Both (a well ring and a full well,
around an 8 x 5 um area) were clean in a scratch ``signoff run --only drc`` of
the kit's KLayout deck and Magic's full rules, at the commit that added
draw_around.

The geometry check (mostrix/geometry.py) reads the ring back from the GDS. Tap,
li1 and met1 must each merge to one polygon with one hole that encloses the
content, and the contact rows must span every side with no gap over two
pitches. Its centroid check traces the gate nets from the labels and fails a
gate whose poly reaches no labelled net, so a device that has lost its wiring
can't leave a smaller group that still looks centred.

Sign-off figures
----------------

From ``signoff run signoff/prim_sky130.toml`` in the ``make test`` run of this
commit:

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
     - drc
     - lvs
   * - cross_pair
     - 379.79
     - 63.0
     - clean
     - 2 devices and 6 ports match
   * - guard_ring
     - 50.27
     - 0
     - clean
     - open, see below

signoff's LVS refuses a schematic with no device, and the bare ring has none,
so guard_ring's LVS stays open as a 'tool:' row of signoff/pending. In its
place tests/test_extracted.py checks that Magic's extraction of the ring is the
one port b with no device, and the ring closure check holds the ring to one
piece.
