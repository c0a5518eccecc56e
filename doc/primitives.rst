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

The generator takes w (per finger), l, fingers (per device) and rows. Magic's
device generator rounds w and l up to the next 0.01 um, so the generator
refuses any size off that grid rather than draw a device that the schematic
does not describe. Below l = 0.26 um Magic alternates the gate contacts
between the two ends of the fingers, and from 0.26 um on it puts one at both
ends. Every contact of an active finger is wired to its gate bus, and every
contact of a dummy is joined to the dummy's outer strip by a met1 bridge.

.. list-table:: Ranges of cross_pair
   :header-rows: 1

   * - parameter
     - range
     - step
     - what sets the end
   * - w
     - 2.34 to 10 um
     - 0.01 um
     - three met2 buses over a finger; latch-up distance (LU.2) to the ring
   * - l
     - 0.15 to 4 um
     - 0.01 um
     - the kit's minimum; the longest length signed off
   * - fingers
     - 4 to 32 per device
     - 4
     - whole A B B A units in each row; the largest count signed off
   * - rows
     - 2
     -
     - one mirrored pair of rows

At w above 10 um the middle of a row lies more than 15 um from the ring, and
Magic's latch-up rule LU.2 fails (seen at w = 20 um, l = 4 um, 32 fingers).
The first signed-off size is 8 fingers of 5 um at l = 0.15 um per device,
19.23 x 19.75 um.

guard_ring
----------

The ring generator draws a closed tap ring around any box, with tap, li1 and
met1 on the same footprint, licon and mcon rows on every side, and the implant
grown over the tap. A p-tap ring sits in the substrate. An n-tap ring also gets
n-well, either as a ring at least 0.84 um wide or over the whole enclosed area
for PMOS content. The ring can be drawn around a box or around the bounding
box of a content cell at a given clearance.

Each contact row is placed from a snapped edge rather than from the ring's
centre line. With a width of an odd number of grid steps the centre line falls
between grid points, and snapping both edges of a cut about it used to leave
cuts of 0.165 um.

.. list-table:: Ranges of guard_ring
   :header-rows: 1

   * - parameter
     - range
     - what sets the end
   * - width
     - 0.41 um and up, on the 0.005 um grid
     - a licon with its tap enclosure
   * - hole, p-tap or full well
     - 0.63 um and up in each direction
     - implant spacing across the hole (0.38 um plus 0.125 um on each side)
   * - hole, n-tap on a well ring
     - 1.27 um plus twice the well margin (1.70 um at a width of 0.42 um)
     - n-well spacing across the hole (nwell.2a)
   * - corners of the hole
     - on the 0.005 um grid
     -

The well margin is the larger of 0.18 um and half of what the ring lacks of
0.84 um, plus one grid step.

A bare ring has no device, and signoff's LVS refuses a schematic without one,
so each ring style is signed off around a device of the kind it guards, with
the ring as a net that LVS compares:

.. list-table:: Guarded cells (a 2 x 0.15 um device with one finger)
   :header-rows: 1

   * - cell
     - device
     - rings, inside out
     - ports
   * - guard_ring
     - nfet_01v8
     - p-tap ring 0.425 um wide, the body b
     - d g s b
   * - guard_ring_nwell
     - pfet_01v8
     - n-tap ring 0.455 um wide over a full n-well, the body b
     - d g s b
   * - guard_ring_double
     - nfet_01v8
     - p-tap ring 0.425 um wide (b), then an n-tap ring 0.455 um wide on a
       well ring (nw)
     - d g s b nw

Both widths are odd numbers of grid steps. Magic's gate pads fall under the
met1 minimum area, so the generator grows them away from the channel.

The geometry check (mostrix/geometry.py) reads the ring back from the GDS. Tap,
li1 and met1 must each merge to one polygon with one hole that encloses the
content, and the contact rows must span every side with no gap over two
pitches. Its centroid check traces the gate nets from the labels and fails a
gate whose poly reaches no labelled net, so a device that has lost its wiring
can't leave a smaller group that still looks centred.

mirror
------

The mirror generator draws a 1:N current mirror in nfet_01v8 or pfet_01v8. It
shares the row drawing of cross_pair (mostrix/cells/rows.py): rows of
two-finger units with a dummy at each end, three met2 buses over each row,
gate buses in the channels and met3 connectors at both sides. The reference
(A) and output (B) units of a row form a palindrome with the reference spread
evenly (BBABBBBABB for 2 and 8 units), so both devices share the row's
centre, and a second row repeats the first mirrored about the x axis. The
reference is diode-connected inside the cell. An nfet mirror sits in a p-tap
ring and a pfet mirror in an n-tap ring over a full n-well, and the ring is b.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - in
     - reference drain and every gate
   * - out
     - output drain
   * - s
     - common source
   * - b
     - body, the guard ring

.. list-table:: Ranges of mirror
   :header-rows: 1

   * - parameter
     - range
     - what sets the end
   * - mos
     - nfet or pfet
     -
   * - w, l
     - as cross_pair
     - as cross_pair
   * - fingers of the reference
     - 2 to 16, a multiple of twice the rows
     - whole units of the reference in each row
   * - ratio N
     - 1 to 40
     - the buffer's tail, 1 mA from 25 uA
   * - rows
     - 1 or 2
     -
   * - units in a row
     - at most 41, and the reference and output counts not both odd
     - the size signed off; an odd pair has no palindrome

The first signed-off cell mirror is an nfet 1:4 mirror of 4 reference fingers
of 2.5 um at l = 1 um in two rows, 25.91 x 14.75 um. The mirror bench drives
50 uA into in, holds out at the voltage of in with a voltage-controlled source
and prints ratio_error_pct, the magnitude of Iout / (4 Iref) - 1 in percent.
Both drains then sit at the same voltage and every extracted finger is the
same device, so the error is at the level of the solver's tolerance:

.. list-table:: mirror_error of the extracted mirror, from ``signoff run signoff/prim_sky130.toml`` in the ``make test`` run of this commit
   :header-rows: 1

   * - corner
     - ratio_error_pct
   * - tt
     - 2.9e-11
   * - ss
     - 3.2e-11
   * - ff
     - 2.9e-12

tests/test_benches.py runs the mirror and pair benches on stand-in cells of
known error. A current-controlled source beside the output device sets the
ratio to 1.019, 1.021 and 0.979 times four, and the bench must print 1.9, 2.1
and 2.1 %. A series source of +2 and -2 mV on one gate of the pair must read
back as +2 and -2 mV.

The high ratios are there for the buffer, whose tail of 0.8 to 1 mA is
mirrored from a 25 uA share of the block's 50 uA reference (N = 32 to 40).
From N = 20 on, two reference units would need 42 units in a row, so the
reference is one unit per row (2 fingers in one row or 4 in two) and the
output count must be even. Odd ratios above 19 are refused for that reason.
At N = 40 a row holds the reference unit in the middle of 40 output units, 41
in all. Both long ends are signed off, as mirror_long (nfet, 5 x 0.5 um,
76.79 x 10.87 um) and mirror_long_p (pfet, 2.34 x 0.15 um in two rows,
51.04 x 14.79 um).

poly_resistor
-------------

The tail and bias resistors are p+ poly resistors, either res_high_po (325
ohm/sq at tt) or res_xhigh_po (2000 ohm/sq). The kit models five fixed widths of
each, and Magic has one device generator per width. A resistor is one straight
segment or several equal segments in series, side by side, in a p-tap ring.

We ask Magic's generator for all the segments at once (its nx parameter). It
places them at the kit's spacing but leaves them unconnected, and met1 jumpers
drawn in klayout.db join the heads of neighbouring segments, at the top and the
bottom in turn. Magic's snake option was not used. It draws one bent device
with a single pair of heads, so its extracted length includes the bends and
its resistance is not that of the same segments in series. Each jumper stops
at the end of the body marker, so no metal of ours lies over a body, and the
extracted length of every segment is exactly the length asked.

Magic extracts each segment as a three-terminal kit device named by its width
(sky130_fd_pr__res_high_po_2p85, for example) with its length as l and the
substrate as its body. The p-tap ring is that body and is the port b. The
schematic holds one kit instance per segment, in series, with its L and
mult=1.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - p
     - bottom head of the first segment
   * - n
     - free head of the last segment (top for an odd count, bottom for an even one)
   * - b
     - body of every segment, the p-tap ring

All three are labelled on met1.

.. list-table:: Ranges of poly_resistor
   :header-rows: 1

   * - parameter
     - range
     - grid
     - what sets the end
   * - kind
     - high (res_high_po) or xhigh (res_xhigh_po)
     -
     - the kit's two high-resistance poly devices
   * - width
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um
     -
     - the widths that the kit models, one Magic generator each
   * - length, per segment
     - 0.51 to 20 um
     - 0.01 um
     - Magic's P+ poly.1a rule; the longest length signed off
   * - segments
     - 1 to 16
     - 1
     - the largest count signed off

Magic's generator rounds the length to the nearest 0.01 um (2.004 um is
drawn as 2.00 um and 2.006 um as 2.01 um), so the generator refuses a length
off that grid. The generator itself accepts 0.50 um, but it paints the body
0.16 um shorter than l, and at 0.50 um that body is under the 0.35 um of its
own P+ poly.1a rule. Magic's DRC then fails every width, so the shortest
length is 0.51 um.

The resistance follows the kit's res_high_po model. Each segment is a head
resistor and a body resistor, so a short segment is dominated by its heads:

.. math::

   R = n \left( \frac{345.83\ \Omega}{w_\mathrm{eff} + 0.156} +
       325\ \Omega \cdot \frac{l + 0.247}{w_\mathrm{eff}} \right),
   \quad w_\mathrm{eff} = w - 0.001

with w and l in um, for w of 0.69 um and up (the model narrows w_eff further
below 0.69 um). The generator reads these numbers from the kit's model files
at each res corner.

.. list-table:: Resistance of the signed-off poly_resistor (2 segments of 2.85 x 3.13 um) at tt
   :header-rows: 1

   * - source
     - R (ohm)
   * - by hand, 2 x (115.09 + 385.23)
     - 1000.6
   * - the kit's model files, through the generator's reader
     - 1000.6
   * - ngspice on the extracted netlist, 1 V across p and n, 27 C
     - 999.5

The res corners move it to 858.1 ohm (low) and 1136.1 ohm (high).
tests/test_poly_resistor.py holds the reader within 5% of the hand figure and
the ngspice current within 10% of it.

signoff's LVS does not compare resistor bodies, and it merges series
resistors, so tests/test_poly_resistor.py reads ``signoff extract`` of each
cell and checks the count, the width (from the device name) and the length of
every segment, and that the segments form one chain from p to n.

Further sizes were tried in scratch runs of ``signoff run --only drc,lvs``
while the ranges were set. No generator of those sizes is committed, so the
evidence that the generator draws clean is the five signed-off sizes, which
include the narrowest and widest segments of both kinds.

mim_cap
-------

The fixed MIM capacitor is one sky130_fd_pr__cap_mim_m3_1 from Magic's device
generator. It is used for the buffer's coupling and tuning caps. The capm
rectangle is w wide (in x) and l long (in y), and sits on a met3 bottom plate
that surrounds it by 0.2 um. The top plate is reached through Magic's array of
via3 cuts on the capm, under a met4 plate. To the right of the capm the bottom
plate runs on as a tongue that carries a column of via3 up to a met4 strip, so
the bottom plate can also be picked up on met4 there. The generator redraws
both plates in the top cell and puts the port labels on them.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - net
   * - c1
     - met4, over the capm
     - top plate
   * - c0
     - met3, the tongue right of the capm
     - bottom plate (also on the met4 strip of that tongue)

signoff's LVS expects the top plate first, and the kit's xschem symbol puts its
pin c0 first in the netlist. In our schematics that first pin is therefore
wired to our port c1, so the netlist reads ``XC1 c1 c0
sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=1``. A schematic with the plates
exchanged fails LVS. A schematic with W and L exchanged passes it (netgen
does not tell w from l for this device, and the model is symmetric in them), so
the tests hold the drawn capm and the schematic's W and L to the signed-off
sizes instead.

Magic's generator clamps w and l to 2 to 30 um without an error and rounds
them to the nearest 0.01 um (7.005 um comes out as 7.01 um), so the generator
refuses any size off that grid or outside that range.

.. list-table:: Ranges of mim_cap
   :header-rows: 1

   * - parameter
     - range
     - step
     - what sets the end
   * - w
     - 2 to 30 um
     - 0.01 um
     - Magic's generator; 30 um is also the largest plate we would use in one piece
   * - l
     - 2 to 30 um
     - 0.01 um
     - as for w

Capacitance
~~~~~~~~~~~

The kit's model grows both sides of the capm by dw before it applies the area
capacitance, C = ca (w + dw) (l + dw). The generator reads ca and dw from the
kit's continuous model files at each cap corner (``Kit.mim_model``), so no
figure is typed in by hand. At the nominal corner ca = 2.0 fF/um2 and
dw = 0.15 um, which amounts to 0.15 fF per um of perimeter and 0.045 fF for the
corners. The first signed-off size is the square on the 0.01 um grid nearest
100 fF:

.. list-table:: Capacitance of mim_cap (6.92 x 6.92 um), fF
   :header-rows: 1

   * - source
     - value
   * - by hand: 47.886 um2 x 2.0 + 27.68 um x 0.15 + 0.045
     - 99.97
   * - kit figures, low and high cap corners
     - 86.60 and 114.48
   * - extracted wiring seen from c1 with c0 grounded (c1 to c0 4.76, c1 to substrate 0.69)
     - 5.44
   * - ngspice on the extracted netlist, 100 MHz from c1 with c0 grounded
     - 105.41

The ngspice figure equals the hand figure plus the extracted wiring to within
0.01 fF. Most of that wiring is the overlap of the met4 top plate with the met3
bottom plate, which Magic counts although the capm, itself on c1, lies between
them, so the extracted value is probably a few percent high.

Further sizes were tried in a scratch run while the ranges were set. No
generator of those sizes is committed, so the evidence is the four
signed-off sizes.

bank_unit and bank_array
------------------------

A bank unit switches a MIM capacitor onto the tank. The MIM runs from the tank
node t to an inner node x, an nfet_01v8 switch at the minimum length runs from
x to vss with the bit on its gate, and about 100 kOhm of res_xhigh_po (two
segments of 0.35 x 8.5 um) runs from x to the bias port vb. The switch sits in
a p-tap ring and the resistor in a ring of its own, and both rings are vss.

The resistor is there for the off state. With a capacitance ratio of 3, about
two thirds of the gate swing (0.83 V) reaches x when the switch is off. Held
at ground, x would swing to -0.83 V, forward-bias the drain junction and turn
the switch on backwards. Held at 1.8 V, it would peak at 2.63 V on a 1.8 V
device. We bias x from vb. For a swing of up to about 1.25 V at t, vb between
0.83 and 1.15 V keeps x between 0 and 1.98 V. A larger swing takes x past both
bounds, as in lo_core's secondary banks at ff with every unit off. The bank
bench sets vb to 0.55 vdd, and x sits at 0.94, 0.99 and 1.04 V at ss, tt and
ff. A switch that is on draws vb / 100 kOhm, about 10 uA.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - t
     - tank node, the MIM's top plate on met4
   * - g
     - the bit, the switch gates on met1 inside the switch's ring
   * - vb
     - bias of the off switch's drain, on the resistor's head
   * - vss
     - switch source and both rings

The unit takes the capacitance of weight 1, the switch's w per finger, its
fingers at weight 1 and the weight. The MIM is the square nearest the weight
times the capacitance. The switch is always w times fingers times weight wide,
in one row with sources at both ends, and its fingers widen with the weight.
Magic extracts every finger as its own device and the switch gate is a DC
node, so wide fingers keep the block's device count down at no cost at the
tank frequencies. The rule (``bank.switch_fingers``) is as follows. The
weight-1 switch has the given fingers of w. At higher weights the finger width
is doubled while it stays at or under FINGER_MAX (32 um) and the weight stays
divisible by two, and the rest of the weight multiplies the finger count. For
w = 8 um and 2 fingers, a five-bit bank draws 18 fingers:

.. list-table:: Switch fingers of a five-bit bank at w = 8 um and 2 fingers
   :header-rows: 1

   * - weight
     - 1
     - 2
     - 4
     - 8
     - 16
   * - finger width (um)
     - 8
     - 16
     - 32
     - 32
     - 32
   * - fingers
     - 2
     - 2
     - 2
     - 4
     - 8

An odd weight keeps the finger width (weight 3 at 8 um draws 6 fingers of
8 um), and weight 12 draws 6 fingers of 32 um.

The gate contacts, which Magic alternates between the two ends of the fingers,
are joined by a met1 bar at each end. Each finger is cut into sections of
about 4 um, and each section has one via1 tap from every drain strip to an x
bus on met2 a quarter section above its middle, and one from every source
strip to a vss bus a quarter section below it. A 32 um strip with a single tap
would put 4.5 ohm of via1 and most of the strip's met1 in series with each
finger. The x buses are joined over the MIM's bottom-plate tongue, which takes
them through a column of via2 cuts, and the vss buses reach both sides of the
ring when there is more than one. Where the middle of a wide, long row would
lie more than 15 um from the ring (LU.2), the row is split into two halves
with an even number of fingers each, and a p-tap column on every vss bus is
placed between them. bank_unit_max is drawn that way.

.. list-table:: Ranges of bank_unit
   :header-rows: 1

   * - parameter
     - range
     - what sets the end
   * - capacitance times weight
     - 9.2 to 1818 fF
     - one MIM of 2 to 30 um
   * - w
     - 1 to 32 um, on 0.01 um
     - FINGER_MAX, the widest finger drawn
   * - fingers
     - even, at least 2, and at most 64 drawn fingers after ``switch_fingers``
     - sources at both ends of the row; the largest row signed off
   * - weight
     - 1 to 16
     - the largest MIM

The ends of every range are signed off by bank_unit_min (one weight-1 finger
pair of 1 um) and bank_unit_max (64 fingers of 32 um at weight 16), and the
wide fingers at the MIM per um of switch of the first unit by bank_unit_wide. Random sizes between the ends are
drawn by ``bank.random_sizes``, uniformly over what ``check_unit`` accepts,
and put through ``signoff run --only drc,lvs`` by ``make sweep-bank``
(scripts/sweep_bank.py, into build/sweep_bank). The run with SWEEP_COUNT=30 and
SWEEP_SEED=1 drew 30 sizes, with 228 draws refused, and every size was clean
in DRC (30 of 30) and LVS (60 of 60 items).

bank_array places one unit per bit, weighted 1, 2, 4 and so on from bit0,
side by side. The MIM plates rise on met4 to a met5 strap (t), a met1 bus
below the units joins the rings (vss), and a met3 bus below that joins the
resistors (vb). Its ports are t, bit0 to bitN-1, vb and vss, for 1 to 5 bits.
A caller may give each bit's weight instead of the binary ones, as lo_core does
from the sizes file. The four arrays of lo_core are signed off inside it by
``signoff run signoff/lo_sky130.toml`` (drc and lvs), where each bit's gate
connector drops on met2 to a met3 bus under the array. Its tests in
tests/test_bank.py check the ports, the unit sizes and each unit's ring, and no
array is signed off on its own.

Sizing of the first unit
~~~~~~~~~~~~~~~~~~~~~~~~

The first signed-off unit has 100 fF of MIM (6.92 um square) and a switch of
12 fingers of 2.5 um, 30 um in all. The switch width trades Q against the
capacitance ratio. A wider switch has a lower on-resistance and so a higher Q,
but more drain junction and overlap capacitance on x, which raises the off
capacitance. From ngspice on the schematic at tt, with vb at 0.99 V:

.. list-table:: Switch width against Q and capacitance ratio, schematic at tt, 2 GHz
   :header-rows: 1

   * - switch w (um)
     - fingers
     - c_off (fF)
     - c_ratio
     - q_on
   * - 10
     - 4
     - 4.9
     - 19.9
     - 8.7
   * - 20
     - 8
     - 9.4
     - 10.6
     - 17.4
   * - 30
     - 12
     - 13.5
     - 7.4
     - 26.1
   * - 40
     - 16
     - 17.2
     - 5.8
     - 34.8

At ss the on-resistance rises by about 30%, so 20 um leaves Q at 13.5 and 30
um was chosen. By hand at tt for 30 um:

- MIM: 47.89 um2 at 2 fF/um2 is 95.8 fF, and the kit's growth of each side by
  0.15 um makes it 99.97 fF.
- Switch capacitance on x with the drain at 0.99 V and the gate at 0, from the
  kit's nfet_01v8 parameters for this bin: the junction bottom of the six
  drains (4.35 um2 at 1.35 fF/um2, divided by (1 + 0.99 / 0.729) to the 0.44)
  is 4.03 fF, the gate-side junction edge (30 um at 0.238 fF/um, divided by
  (1 + 0.99 / 0.956) to the 0.8) is 4.05 fF, the other junction edge is 0.13
  fF and the gate overlap (30 um at 0.245 fF/um) is 7.35 fF, 15.6 fF in all.
- c_off = 99.97 x 15.6 / 115.6 = 13.5 fF, so c_ratio = 7.4.
- The on-resistance from a .op with 1 mV across the switch is 30.6 ohm. The
  model's gds alone gives 21.3 ohm, because it leaves out the source and
  drain series resistance. q_on = 1 / (2 pi 2 GHz x 99.97 fF x 30.6 ohm) = 26.0.

These agree with the schematic row of the table within 1%. On the extracted
unit the bank bench gives the figures below. The wiring adds about 5 fF on t,
which raises c_on and q_on, and about 5 fF on x, which raises c_off.

.. list-table:: bank bench on the extracted bank_unit, from ``signoff run signoff/prim_sky130.toml`` in the ``make test`` run of this commit
   :header-rows: 1

   * - corner
     - c_on (fF)
     - c_off (fF)
     - c_ratio
     - q_on
     - q_on_6ghz
   * - tt
     - 105.24
     - 22.71
     - 4.63
     - 29.7
     - 9.97
   * - ss
     - 119.44
     - 24.15
     - 4.95
     - 18.9
     - 6.39
   * - ff
     - 91.99
     - 21.22
     - 4.34
     - 49.1
     - 16.4

bank_ratio (at least 3) and bank_q (at least 15) hold at every corner, and so
does the stretch row bank_q_6g (at least 6). tests/test_benches.py runs the
bench on a stand-in unit of ideal parts (100 fF, a 50 fF switch node and 52.3
or 53.8 ohm, which put q_on just over and just under 15) and holds every
figure within 0.2% of the complex arithmetic.

The wide unit
~~~~~~~~~~~~~

bank_unit_wide has 50 fF at weight 16 (a 19.85 um MIM, 800 fF) with w = 8 um
and 2 fingers, drawn as 8 fingers of 32 um, the switch of the block's top bit.
It has 3.1 fF of MIM per um of switch, close to bank_unit's 3.3 fF, so the two
units show what the wide fingers change at the same trade of Q against ratio.
The bank bench runs on both units, each with its own pair of sources, and
prints every figure once for each. The rows take the worst of both.

.. list-table:: bank bench on the extracted bank_unit_wide, from ``signoff run signoff/prim_sky130.toml`` in the work tree of this commit
   :header-rows: 1

   * - corner
     - c_on (fF)
     - c_off (fF)
     - c_ratio
     - q_on
     - q_on_6ghz
   * - tt
     - 836.22
     - 164.46
     - 5.08
     - 32.5
     - 10.9
   * - ss
     - 935.08
     - 175.29
     - 5.33
     - 21.9
     - 7.39
   * - ff
     - 742.38
     - 153.28
     - 4.84
     - 65.9
     - 22.0

bank_ratio, bank_q and bank_q_6g hold at every corner, and the wide unit beats
bank_unit on every figure. Its wiring adds 114.7 fF, most of it on x, where the
sidewalls of the 32 um source and drain strips face each other.

The block's own unit trades the other way. Its top bit has 24 fF at weight 16
(a 13.71 um MIM) on the same switch, 1.5 fF of MIM per um, for more Q. In a
run of the bench on that size (branch i18-bank-wide-bench, before
bank_unit_wide took 50 fF) it gave c_ratio 3.01, 3.14 and 2.88 at tt, ss and
ff and q_on 67.7, 45.5 and 137.8. Its c_ratio at ff is under the 3 of
bank_ratio, so that size is not the bench's. The block's band plan takes the
unit's own figures at each corner (the Sizing document, section The band), so
the ratio sets how much MIM the banks need, not whether the band is met. Of
the 190 fF on x at ff, 60 fF was wiring, and with one tap pair per finger in
place of eight c_ratio at ff was 2.97 in a scratch run, so the taps are not the
cause.

The switch's on-resistance was checked by hand against ngspice
(tests/test_bank.py). For the top-bit switch, 8 fingers of 32 um at tt with
the gate at 1.8 V and 1 mV across it, ngspice gives 2.94 ohm on the devices
as the schematic and the extracted netlist have them. By hand, one finger's
gds from the model at that bias is 0.0509 S (19.63 ohm), and the model bin's
rdsw of 65.97 ohm um, divided by 1 + prwg vgs, adds 1.99 ohm over 32 um. Eight
fingers give 2.70 ohm, 8% under ngspice. The model carries the channel and
that source and drain resistance. Only the layout has the contacts and
strips. From the kit's r+c figures (182 ohm per licon on n+ diffusion, 9.3
ohm per mcon, 4.5 ohm per via1, 0.125 ohm/sq of met1) and the drawn counts
(94 licon and about 90 mcon on each strip, 8 taps a strip), they come to 1.24
ohm more for the switch, most of it the licon. The bank bench runs on a
netlist without wire resistance, so it sees none of this. In a scratch
extraction of the block's top-bit unit (24 fF, before bank_unit_wide took
50 fF) with parasitics = "rc", the real part of the
impedance from t at 100 MHz with the switch on was 7.62 ohm against 2.92 ohm
from the capacitance-only netlist. About 2.9 ohm of the difference is the path
from the vss buses round the ring to the vss port, and 1.2 ohm the x path
through the tongue's via2. With 7.62 ohm, q_on at tt would be about 26. The
whole hand figure, 3.94 ohm, is 34% over ngspice's, past the 20% that the check
asks, so test_wide_switch_on_resistance_with_its_layout stays in
tests/test_bank.py as a listed miss and the pending list carries it. The
block's bank Q on the layout is then lower than the schematic and the
extraction give, by the contact, strip and return path resistance that no
netlist here carries.

Pair offset
-----------

The pair bench holds both drains of cross_pair at vdd / 2 from a source fed
by {vdd}, biases the gates at 1.1 V over a 4 mA tail and sweeps one gate by
plus and minus 1 mV. vos_mv is the drain current difference at zero input over
its slope. Over the row's 30 mismatch samples at tt the sigma is 2.68 mV,
above the stretch limit of 2 mV, so the stretch row pair_offset is printed as
missed.

The kit gives each nfet_01v8 a threshold mismatch of 3.356 mV um divided by
the square root of l w, scaled by (0.064 / l + 0.992), (0.245 / w + 0.965) and
(0.056 / (w l) + 0.999). Magic extracts each finger as its own device, so a
finger of 5 x 0.15 um has 3.875 x 1.419 x 1.014 x 1.075 = 5.99 mV, eight in
parallel give 2.12 mV, and the pair's offset is 1.41 times that, 2.99 mV. The
30 samples give 2.68 mV, 10% lower, within the spread of a sigma over 30
samples (about 13%). Meeting 2 mV would take about 2.2 times the gate area,
which the oscillator core does not need, because its offset only shifts the
start-up balance.

Sign-off figures
----------------

The fixed list in signoff/prim_sky130.toml holds, for each generator, the
first size the block needs and the ends of every range. From ``signoff run
signoff/prim_sky130.toml`` in the ``make test`` run of this commit, every cell
is clean in DRC (the kit's KLayout deck and Magic's full rules) and matches its
schematic in LVS:

.. list-table::
   :header-rows: 1

   * - cell
     - size per device
     - area (um2)
     - wiring (fF)
   * - cross_pair
     - 5 x 0.15 um, 8 fingers
     - 379.79
     - 63.0
   * - cross_pair_l050
     - 5 x 0.5 um, 8 fingers
     - 441.02
     - 69.8
   * - cross_pair_l025
     - 3 x 0.25 um, 16 fingers
     - 380.36
     - 77.0
   * - cross_pair_min
     - 2.34 x 0.15 um, 4 fingers
     - 249.78
     - 45.8
   * - cross_pair_max
     - 10 x 4 um, 32 fingers
     - 4768.63
     - 472.3
   * - guard_ring
     - 2 x 0.15 um, 1 finger
     - 15.46
     - 1.2
   * - guard_ring_nwell
     - 2 x 0.15 um, 1 finger
     - 18.00
     - 4.6
   * - guard_ring_double
     - 2 x 0.15 um, 1 finger
     - 49.47
     - 7.5
   * - mirror
     - nfet 1:4, 2.5 x 1 um, 4 fingers, 2 rows
     - 382.17
     - 55.1
   * - mirror_p
     - pfet 1:2, 3 x 0.5 um, 2 fingers, 1 row
     - 155.75
     - 39.3
   * - mirror_min
     - nfet 1:2, 2.34 x 0.15 um, 2 fingers, 1 row
     - 117.16
     - 14.3
   * - mirror_max
     - pfet 1:8, 10 x 4 um, 4 fingers, 2 rows
     - 2906.22
     - 604.6
   * - mirror_wide
     - nfet 1:1, 2.34 x 0.5 um, 16 fingers, 1 row
     - 306.15
     - 47.3
   * - mirror_long
     - nfet 1:40, 5 x 0.5 um, 2 fingers, 1 row
     - 834.71
     - 134.1
   * - mirror_long_p
     - pfet 1:40, 2.34 x 0.15 um, 4 fingers, 2 rows
     - 754.88
     - 277.3
   * - poly_resistor
     - high, 2.85 x 3.13 um, 2 segments
     - 84.79
     - 4.2
   * - poly_resistor_min
     - high, 0.35 x 0.51 um, 1 segment
     - 24.06
     - 1.2
   * - poly_resistor_max
     - high, 5.73 x 20 um, 16 segments
     - 2701.51
     - 51.7
   * - poly_resistor_xhigh
     - xhigh, 0.35 x 0.51 um, 16 segments
     - 113.20
     - 11.8
   * - poly_resistor_xhigh_max
     - xhigh, 5.73 x 20 um, 1 segment
     - 219.06
     - 3.8
   * - mim_cap
     - 6.92 x 6.92 um
     - 64.27
     - 7.9
   * - mim_cap_min
     - 2 x 2 um
     - 9.26
     - 1.4
   * - mim_cap_max
     - 30 x 30 um
     - 968.54
     - 100.4
   * - mim_cap_oblong
     - 30 x 2 um
     - 76.46
     - 11.8
   * - bank_unit
     - 100 fF x 1, switch 2.5 um x 12 fingers
     - 357.16
     - 21.7
   * - bank_unit_min
     - 9.3 fF x 1, switch 1 um x 2 fingers
     - 210.05
     - 6.5
   * - bank_unit_max
     - 110 fF x 16, switch 32 um x 64 fingers in two halves
     - 2535.95
     - 540.0
   * - bank_unit_wide
     - 50 fF x 16, switch 32 um x 8 fingers
     - 1210.82
     - 114.7

Sizes between the ends were tried in scratch runs of ``signoff run --only
drc,lvs`` while the ranges were set, and the faults that they found set the
ends of the ranges above. No generator of those sizes is committed, so the
evidence that cross_pair and guard_ring draw clean is the signed-off sizes.
