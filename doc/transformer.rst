Transformer
===========

The transformer primitive is a square met5 spiral transformer with two
symmetric, centre-tapped windings. The secondary is the outer winding, with its
terminals s1 and s2 at the bottom. The primary sits inside it in one of two
arrangements. With leads on two sides it is turned so that p1 and p2 face
left, and its three leads dip to met4 under the secondary's left side, where no
ring crosses. With leads on one side, p1 and p2 leave at the bottom beside s1
and s2, and pct leaves at the top (see Leads on one side below). Within a winding the path crosses from ring to
ring in pairs, rings 0 and 1 (and 2 and 3) at the side away from the terminals
and rings 1 and 2 at the terminal side, one of the two crossing paths on met4.
The midpoint of the path, the centre tap, lies on the innermost ring. Where a
crossing lies between it and the outside, the centre tap leaves on met4 beside
the crossings. Each half-winding ends in a 2 um res_generic_m5 marker (72/13)
at its terminal, so the nets are p1-R-pct-R-p2 and s1-R-sct-R-s2 and LVS sees
all six terminals apart. No patterned ground shield is drawn.

.. list-table:: Ranges of transformer, as the generator's check accepts them
   :header-rows: 1

   * - parameter
     - range
     - what sets the end
   * - leads
     - two_sides (the default) or one_side
     - the two arrangements drawn
   * - turns of each winding
     - 1 to 4
     - the crossings drawn at the two sides
   * - width
     - 1.6 to 20 um, an even number of 0.005 um steps
     - met5 width (m5.1), and the widest trace signed off
   * - spacing
     - 1.6 um and up, an even number of 0.005 um steps
     - met5 spacing (m5.2)
   * - outer
     - 40 to 400 um, an even number of 0.005 um steps
     - the largest cell signed off
   * - hole inside each winding, outer - 2 w - 2 (turns - 1)(w + s)
     - at least 8 (w + s)
     - room for a crossing at each side and the centre tap's route
   * - gap between the windings
     - at least 1.6 um plus half the primary's width, on the 0.005 um grid
     - the primary's met4 landings clear of the secondary
   * - lead past the secondary's outer ring
     - on the 0.005 um grid, and at least the larger of 1.6 um + 2 w (primary) + 2 um
       and 1.6 um + w (secondary) + 2 um
     - a primary lead climbs back to met5 a met5 space past the secondary and
       carries its 2 um marker beyond that landing, and a secondary lead's marker
       keeps a met5 space from ring 0
   * - primary's centre tap with leads on one side, at x_tap (below)
     - x_tap + w / 2 + 1.6 um within half the primary's hole
     - the tap rises on met4 inside the primary's hole

The primary's outer size is the secondary's hole less twice the gap, and its
own hole is held to the same rule. Either winding can set the least lead. For
the transformer cell (8 um traces in both windings) it is 19.6 um, set by the
primary, while a 12.19 um secondary around a 2.96 um primary needs 15.79 um,
set by the secondary. Every refusal names the range that was missed.

Leads on one side
~~~~~~~~~~~~~~~~~

The oscillator's pair joins each drain on the primary to the opposite gate on
the secondary, so both windings of its transformer must bring their terminals
out on the side that faces lo_core. With leads on two sides p1 and p2 leave at
the left and s1 and s2 at the bottom, about 300 um apart, and a route that long
would add about 0.3 nH to the primary that no extraction here sees.

With ``leads="one_side"`` the primary is not turned. Its leads leave ring 0 at
the bottom, dip to met4 in the gap between the windings, jog out along the gap
to x = -x_lead and +x_lead, pass under the secondary's bottom side and climb
back to met5 past it, so all four terminals end on the bottom edge. The jog
clears whatever the secondary has at the middle of its bottom side (its leads,
the crossing of rings 1 and 2 and, at an even number of turns, its centre tap),
so x_lead is the larger of w + s of the primary and w / 2 + 1.6 um plus the
reach of that metal from the axis: 1.5 w + s for the secondary's leads, 2 w + 2 s
for its crossing at 3 or 4 turns, 2.5 w + 2 s for its tap at 4 turns (w and s of
the secondary). The primary's centre tap cannot pass between its own leads
here, so it leaves its midpoint on met4, runs along the ring to x_tap, rises
through the primary's hole and under both windings' far sides, and climbs to
met5 at its port on the top edge. x_tap is the larger of 2 (w + s) of the
primary and w / 2 + 1.6 um plus the reach of the secondary's metal at the top
(w + s for its crossings, 2.5 w + 2 s for its tap at 3 turns, w / 2 at 1 turn).
Both are rounded up to the grid. A primary that fits in the secondary's hole
always leaves its leads room under the secondary's bottom side
(test_leads_on_one_side_stay_under_the_secondary checks it over the corner and
random sizes), so only the tap's room is checked.

.. list-table:: Terminals of the signed-off cells with leads on one side, from their GDS labels in build/gds (um, the cell's centre at 0)
   :header-rows: 1

   * - cell
     - p1
     - s1
     - s2
     - p2
     - pct
     - sct
   * - transformer_lo
     - (-36.6, -221.6)
     - (-12, -222.6)
     - (12, -222.6)
     - (36.6, -221.6)
     - (28, 221.6)
     - (24, -222.6)
   * - transformer_buf
     - (-24.6, -137.6)
     - (-10, -136.6)
     - (10, -136.6)
     - (24.6, -137.6)
     - (28.6, 137.6)
     - (20, 136.6)

The labels sit at the middle of each pin, a lead's width tall on the bottom
edge, so p and s differ by half the difference of their widths. In
transformer_lo each drain terminal lies 48.6 um from the opposite gate
terminal (p1 to s2 and p2 to s1, centre to centre, 37.6 um edge to edge),
against 300 um with leads on two sides. test_leads_on_one_side holds both cells
to 50 um.

The leads' own segments are in the model, because they are part of the
walked halves. Against the same sizes with leads on two sides, Lp of
transformer_lo falls and km with it:

.. list-table:: transformer_lo with leads on two sides and on one side, from make models and the partial sums of the lead segments
   :header-rows: 1

   * - figure
     - two sides
     - one side
   * - Lp at 10 MHz, f0 (1.9 GHz) and 3 f0
     - 2.586, 2.566, 2.522 nH
     - 2.538, 2.517, 2.472 nH
   * - Ls at 10 MHz, f0 and 3 f0
     - 12.39, 12.32, 12.16 nH
     - 12.39, 12.32, 12.16 nH
   * - km by the sums, at f0 and at 3 f0
     - 0.4613, 0.4662, 0.4776
     - 0.4552, 0.4604, 0.4727
   * - primary leads from port to ring 0, both
     - 146.4 um
     - 191.6 um
   * - partial L of the leads alone
     - 0.059 nH
     - 0.091 nH
   * - mutual of the leads with the rest of the primary, twice
     - +0.008 nH
     - -0.072 nH
   * - mutual of the leads with the secondary
     - +0.008 nH
     - -0.051 nH

The leads are longer and further apart, which adds 0.032 nH of their own, but
each met4 jog runs just under ring 0's bottom side with its current the other
way, and beside the secondary's innermost ring the same way.
That takes 0.080 nH off the primary and 0.059 nH off the mutual inductance,
so Lp falls by 1.9% and km by 0.006. The secondary is drawn as before.
transformer_buf moves the same way (Lp 4.530 to 4.470 nH, km 0.434 to 0.429).

A centre tap that leaves on met4 stays on met4 up to its port and climbs to
met5 in the last half width, so its met5 lies at least 3.5 um beyond the
secondary's outer ring at every lead in the table. Below 1.64 um of width the landing moves back from
the port a little, because the tap's met5 must still cover the 4 um2 of m5.4.

.. list-table:: Signed-off cells, from ``signoff run signoff/prim_sky130.toml --only drc,lvs,pex``
   :header-rows: 1

   * - cell
     - secondary
     - primary
     - outer, gap, lead (um)
     - area (um2)
   * - transformer
     - 4 turns of 8 um at 2 um
     - 2 turns of 8 um at 2 um
     - 280, 6, 20
     - 92416
   * - transformer_min
     - 1 turn of 1.6 um at 1.6 um
     - 1 turn of 1.6 um at 1.6 um
     - 60, 3.2, 10
     - 6658.6
   * - transformer_max
     - 4 turns of 20 um at 3 um
     - 4 turns of 6 um at 3 um
     - 400, 10, 30
     - 190520
   * - transformer_lead31
     - 4 turns of 20 um at 3 um
     - 4 turns of 6 um at 3 um
     - 400, 10, 31
     - 191394
   * - transformer_lo (leads on one side)
     - 4 turns of 10 um at 2 um
     - 2 turns of 12 um at 2 um
     - 400, 7.6, 27.6
     - 186880
   * - transformer_buf (leads on one side)
     - 3 turns of 8 um at 2 um
     - 4 turns of 6 um at 2 um
     - 250, 6, 15.6
     - 72300

All six are clean in DRC and match their schematics, four
sky130_fd_pr__res_generic_m5 elements, in LVS. signoff's LVS does not compare
resistor bodies, so tests/test_transformer.py holds each extracted marker's
width and length. transformer_lo is the oscillator's transformer, which the
sizing study chose (the document Sizing of the oscillator core), and
transformer_buf is the buffer's transformer. transformer_lead31 is
transformer_max with a 31 um lead. It
holds the tap's landing, because a tap that climbed to met5 a width and a half
short of its port (as the first generator drew it) comes 1 um from ring 0 there.

A short from a centre tap to its own winding joins no two nets, so neither
DRC nor LVS can see it. test_windings_are_whole_and_apart in
tests/test_transformer.py therefore draws the signed-off cells, the ends of
the ranges (least spacing, gap and lead at outer 40 and 400 um, widths 1.6 and
20 um, every pair of turn counts, both arrangements of the leads) and 200
random sizes (seed 7) with klayout.db
alone. It checks the met5 spacing, that the markers part the six pins, and that
a cut across any piece of a winding parts its two terminals, or its centre tap
from both.

Random sizes go through sign-off outside CI with

.. code-block:: sh

   make sweep-transformer SWEEP_COUNT=300 SWEEP_SEED=1

which draws the sizes uniformly over what the check accepts (spacings up to
48 um and gaps up to 184 um, beyond which no size is accepted, leads up to
60 um, and either arrangement of the leads), adds ten fixed sizes (five at the
ends of the tap's clearance, three of them again with leads on one side, and
the block's two transformers), writes their layouts, netlists and a
configuration to build/sweep and runs ``signoff run build/sweep/sweep.toml
--only drc,lvs``. With seed 1 it drew 300 sizes, 158 of them with leads on one
side, with 43682 draws refused on the way, and all 310 cells were clean in DRC
and LVS (310 DRC and 620 LVS items, 31 s of sign-off). The default run (30
sizes) takes a few seconds.

Model
-----

Magic extracts a met5 spiral as wire, so a transformer cell has no inductance
in its extracted netlist. Its lumped model is computed in
mostrix/models/transformer.py from the windings that the generator returns
with the cell, and from the kit's files. No figure is typed in by hand. The
model of each signed-off transformer cell is written as a SPICE subcircuit by

.. code-block:: sh

   python -m mostrix.models.transformer transformer --out build/models

which writes build/models/transformer.spice, subcircuit ``transformer_model``,
and prints the figures below. The subcircuit uses the kit's metal resistor
models, so a deck that includes it must also load the kit's sky130.lib.spice.

.. list-table:: Ports of NAME_model
   :header-rows: 1

   * - port
     - net
   * - p1, p2
     - primary terminals
   * - pct
     - primary centre tap
   * - s1, s2
     - secondary terminals
   * - sct
     - secondary centre tap
   * - sub
     - substrate, where the winding capacitance to substrate ends

Each winding is two halves in series, walked from its first terminal to the
centre tap and on to the second terminal. A half is an inductor and a
sky130_fd_pr__res_generic_m5 element of the half's width and met5 length for
its DC resistance. Where a half has met4 pieces or via4 cuts it also gets a
sky130_fd_pr__res_generic_m4 element. The kit's res corners and temperature
coefficients then apply to the DC part. K elements couple the four inductors
with the partial-inductance sums, so at low frequency the model is exactly
those sums.

Current crowding raises the resistance and moves the inductance as the
frequency rises. The model carries it in up to four shorted loops, each an
inductor and a res_generic_m5 element to ground, coupled by K elements to
both halves of both windings. A loop of time constant tau that couples to the
windings by the mutual inductances M adds omega^2 M M' / (R + j omega L) to
their impedance matrix, which raises the resistance and lowers the inductance
by amounts that follow from tau, and a loop coupled to the two windings with
opposite signs gives them a mutual resistance. Two time constants are picked
from a grid, and the weight of each in every entry of the 2 x 2 winding matrix
is fitted to the filament solution below at f0 and 3 f0, so that the
resistance, the inductance and the mutual resistance of both windings all move
as the filament solution moves them. Only weights that can be built from
loops are accepted, and the model is refused where the loops miss the
filament solution by more than 1% in resistance or 0.2% in inductance and km.
Because the loop resistors are kit elements too, the crowding loss falls at
the high res corner and rises at the low one, as eddy-current loss does.

Figures of the signed-off cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell transformer has a 4-turn secondary of 8 um at 2 um spacing, 280 um
across, around a 2-turn primary of 8 um at 2 um, 192 um across. f0 is 1.9 GHz.

.. list-table:: transformer, from ``python -m mostrix.models.transformer transformer`` and the tests named
   :header-rows: 1

   * - figure
     - primary
     - secondary
     - made by
   * - L, current-sheet expression
     - 1.675 nH
     - 8.065 nH
     - the command
   * - L, partial-inductance sums (the model's L at low frequency)
     - 1.649 nH
     - 7.874 nH
     - the command, test_netlist_holds_the_filament_solution
   * - L of the model at f0 and at 3 f0
     - 1.642 and 1.620 nH
     - 7.850 and 7.768 nH
     - the command, test_netlist_holds_the_filament_solution
   * - R at DC
     - 5.67 ohm
     - 14.05 ohm
     - the command
   * - R at f0
     - 5.89 ohm
     - 14.84 ohm
     - the command, test_netlist_holds_the_filament_solution
   * - R at 3 f0
     - 6.73 ohm
     - 17.78 ohm
     - the command, test_netlist_holds_the_filament_solution
   * - Q at 2 GHz, whole model (inductive part alone)
     - 3.45 (3.49)
     - 5.51 (6.61)
     - test_q_at_2_and_6_ghz
   * - Q at 6 GHz, whole model (inductive part alone)
     - 7.93 (8.98)
     - above self-resonance (16.3)
     - test_q_at_2_and_6_ghz
   * - self-resonance, driven across its terminals, the other winding open
     -
     - 9.47 GHz (9.50 GHz by hand)
     - test_self_resonance_and_q_by_hand
   * - C to substrate, model (Magic)
     - 144.7 fF (144.3 fF)
     - 310.1 fF (309.7 fF)
     - the command, test_capacitance_against_magic
   * - C between the windings, model (Magic)
     - 93.2 fF (93.2 fF)
     -
     - the command, test_capacitance_against_magic
   * - km by the sums, at f0 and at 3 f0
     - 0.436, 0.438 and 0.447
     -
     - the command, test_netlist_holds_the_filament_solution

L, R and Q are taken from terminal to terminal with the centre tap open and
the other winding open, L and R from the model without its capacitance. With
both windings walked from their first terminal the mutual inductance is
positive, so p1 and s1 carry the dots. The Q figures come from an .ac run of
the written subcircuit, which also holds the figures at f0 and 3 f0. The model
takes 0.4 s to compute for this cell and 0.9 s for transformer_max (the
command prints model_seconds).

These figures bear on the oscillator of Release 2. km is 0.44, where the
architecture plan assumed 0.61, so the ratio of the two tanks' own frequencies
that puts the upper resonance at 3 f0 moves, and the sizing study must take km
from this model at each frequency. The secondary's Q of 5.5 at 2 GHz, with its
own capacitance, is under the tank Q of about 6.8 that the plan assumed for
met5 windings, and the primary's 3.4 is half of it. Most of the loss is the
DC resistance of the 8 um traces, so wider traces are the first lever, at the
price of more capacitance to substrate.

km is an estimate from the partial-inductance method and not a field solution,
because no field solver is installed. It is the mutual inductance of the drawn
segments of the two windings over the square root of the product of their
self inductances. The sizing study must show that its rows hold for km within
0.03 of this figure. No patterned ground shield is drawn under the windings,
and the model has no substrate resistance, so eddy-current loss in the
substrate is not in its Q.

Figures of the buffer's transformer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell transformer_buf has a 3-turn secondary of 8 um at 2 um spacing, 250 um
across, around a 4-turn primary of 6 um at 2 um, 182 um across, with its leads
on one side. By the partial-inductance sums Lp is 4.470 nH, Ls 4.365 nH and km
0.429 (make models prints them), and the two windings are nearly equal. Because the buffer works
from 1.5 to 7 GHz, the model is held to the filament solution over that band
and not only at f0 and 3 f0. As in the model's own fit, the filament figure is
the partial sums moved by the filament solution's shift from DC at that
frequency.

.. list-table:: transformer_buf over the buffer's band, model (filament solution), from ``python -m pytest -s tests/test_transformer_model.py -k buffer``
   :header-rows: 1

   * - frequency
     - Lp (nH)
     - Ls (nH)
     - km
   * - 1.5 GHz
     - 4.4631 (4.4631)
     - 4.3567 (4.3566)
     - 0.4304 (0.4304)
   * - 3 GHz
     - 4.4479 (4.4478)
     - 4.3384 (4.3380)
     - 0.4332 (0.4333)
   * - 4.5 GHz
     - 4.4306 (4.4304)
     - 4.3192 (4.3189)
     - 0.4364 (0.4364)
   * - 5.7 GHz
     - 4.4176 (4.4176)
     - 4.3057 (4.3058)
     - 0.4386 (0.4386)
   * - 7 GHz
     - 4.4052 (4.4057)
     - 4.2933 (4.2939)
     - 0.4407 (0.4406)

test_buffer_model_holds_the_filament_solution asks for L within 3% and km
within 0.01, and the model meets both within 0.02% and 0.0001. Note that the
filaments are sized for the skin depth at 3 f0 (1.24 um of met5), a little
over the 1.12 um at 7 GHz. km at 3 f0 lies 0.0095 above the sums at DC, inside
the 0.01 of test_km_stays_near_the_sums_at_dc, but at 7 GHz it is 0.012 above.

Self-resonance is found by driving one winding across its terminals in
ngspice, on the written model with the kit's tt models, with the other winding
open. Each terminal carries a sixth of its winding's capacitance to substrate,
a sixth of the capacitance between the windings and a sixth of either tap's
coupling to it, so (C_sub + C_between + C_taps) / 12 lies across the winding.
The centre taps carry no differential voltage and add nothing else. With the
partial sums this puts the primary alone at 16.44 GHz and the secondary alone
at 15.05 GHz. The open winding still closes through its own capacitance,
though, and in this cell the two resonate close together and split into two
modes coupled by km. Both windings then peak at the lower mode, 13.17 GHz,
which the lossless pair gives by hand as 13.10 GHz.
The single-winding figure holds in the transformer cell, where the primary
resonates far above the secondary.

.. list-table:: Self-resonance of transformer_buf, from ``python -m pytest -s tests/test_transformer_model.py -k buffer``
   :header-rows: 1

   * - figure
     - primary
     - secondary
   * - C across the winding, (C_sub + C_between + C_taps) / 12
     - 20.96 fF
     - 25.62 fF
   * - self-resonance of the winding alone, by hand
     - 16.44 GHz
     - 15.05 GHz
   * - lower mode of the coupled pair, by hand
     - 13.10 GHz
     - 13.10 GHz
   * - peak of the impedance across the winding, ngspice
     - 13.17 GHz
     - 13.18 GHz
   * - L across the winding at 3 f0 with the capacitance, ngspice (by hand)
     - 5.187 nH (5.187 nH)
     - 5.162 nH (5.162 nH)

test_buffer_self_resonance_of_coupled_windings holds the ngspice peak within
3% of the coupled figure and at least 9.95 GHz (1.5 times 6.63 GHz), and the L
at 3 f0 within 1% of the hand figure from the model's 2 x 2 winding matrix. A
doubled capacitance moves the peak by sqrt 2, and with every capacitor of the
written model doubled (a scratch copy of build/models/transformer_buf.spice)
the primary's peak falls to 9.30 GHz, outside both bounds. The
single-winding figure stays in the tests as a known miss
(test_buffer_self_resonance_of_one_winding).

Inductance
~~~~~~~~~~

Two estimates are made of each winding. The first is the current-sheet
expression of Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions
for Planar Spiral Inductances" (IEEE JSSC, 1999, section III), with the square
coefficients and the winding's turns, outer and inner size. The second, which
the model uses, sums partial inductances over the drawn centreline segments of
both halves (Greenhouse, "Design of Planar Rectangular Microelectronic
Inductors", IEEE Trans. PHP, 1974). Each straight segment has the self
inductance of a bar of the winding's width and the layer's thickness, and each
pair of parallel segments adds the mutual inductance of two filaments, signed
by the directions in which the current walks them. For filaments from a0 to a1
and b0 to b1 along their axis, d apart,

.. code-block:: text

   M = (mu0 / 4 pi) (G(a1 - b0) - G(a0 - b0) - G(a1 - b1) + G(a0 - b1))
   G(u) = u asinh(u / d) - sqrt(u^2 + d^2)

(Grover, "Inductance Calculations", the chapter on parallel straight
filaments). d is the geometric mean distance of the two strips, in closed form
for strips in one plane and combined with the height between layers for a
met4 piece. Perpendicular segments add nothing. The metal thicknesses (1.26 um
for met5, 0.845 um for met4) and heights are read from the height lines of the
extract section of Magic's tech file for the kit, sky130A.tech.

.. list-table:: The two estimates, from tests/test_transformer_model.py
   :header-rows: 1

   * - cell
     - primary, sheet and sums
     - secondary, sheet and sums
     - test
   * - transformer
     - 1.675 and 1.649 nH
     - 8.065 and 7.874 nH
     - within 10%
   * - transformer_max
     - 5.181 and 5.147 nH
     - 8.104 and 7.925 nH
     - within 10%
   * - transformer_min
     - 0.162 and 0.143 nH
     - 0.202 and 0.174 nH
     - known miss

transformer_min has one turn of 1.6 um in each winding, and there the
current-sheet expression reads 13 to 16% above the sums. For one turn we hold
the sums against Grover's closed form for a square loop instead,
L = (2 mu0 a / pi)(ln(a / g) - 0.774), with g = 0.2235 (w + t) the bar's own
geometric mean distance and a the side of the winding's centreline. It gives
0.139 nH for the primary (a = 48.8 um) and 0.175 nH for the secondary
(a = 58.4 um), where the sums give 0.143 and 0.174 nH. The primary comes out
2.8% above the loop because its 12 um leads add more than the gap between them
takes off. test_one_turn_against_grovers_square_loop holds both windings within
3% of the loop, which a loop taken at the outer or inner edge of the metal
would not meet. The current-sheet comparison of this cell stays in the tests as
a known miss. On a closed 100 um loop of 8 um the sums give 250.9 pH against
Grover's 248.3 pH (test_square_loop_by_hand).

A secondary of four turns of 3.5 um fills the same band as one of two turns of
8 um, so the current-sheet expression gives exactly four times the inductance.
The sums give 10.67 against 2.65 nH, 4.03 times.
test_twice_the_turns_against_the_current_sheet holds that ratio within 2% of
the expression's and each of the two windings within 10% of its own expression.

Resistance
~~~~~~~~~~

The DC resistance of a half is the sum of its met5 and met4 lengths as
rsh l / (w - 2 dw), with rsh and dw of sky130_fd_pr__res_generic_m5 and _m4
read from the kit's continuous models (parameters_res_nom.spice and the model
lines of models_resistors.spice), plus its via4 landings. The met5 length runs
from the port's pin, over the marker, to the centre tap. Corners count the
centreline through, so each corner is one square, a little more than a
current takes around it.

A via4 landing is a square of the winding's width filled with 0.8 um cuts as
the generator draws it (25 cuts at 8 um). The kit gives two figures for a cut.
The continuous library's sw_rcvia4 is 3.41 ohm, the same as its via2 and via3,
while the r+c files (rcvia4 in res_typical__cap_typical.spice) and Magic's
tech file give 0.38 ohm. We take rcvia4, because Magic's extraction of the
rest of the block uses it and because a via4 cut is sixteen times the area of
a via2 cut. The r+c files also give the corners, 0.12 ohm (low) and 0.74 ohm
(high). The cuts ride on the met4 element as the met4 length of the same
resistance, because the kit's via4 model reads rcvia4 from a library that
sky130.lib.spice does not load. With 0.38 ohm the vias are 0.09 of the
primary's 5.67 ohm at DC, where 3.41 ohm made them 0.82 of 6.40 ohm. The
minimum cell, with one cut a landing, moves most (its primary from 17.8 to
5.6 ohm).

Above DC the resistance comes from a filament solution of the drawn windings
(mostrix/models/filament.py). Each centreline segment of both windings is a
bar of the winding's width and its layer's thickness, split into filaments no
wider or thicker than the skin depth at 3 f0 (1.24 um of met5). The filaments
of a bar share its two end nodes, so the current can crowd across a bar but
every bar carries its winding's current. Any two parallel filaments couple by
Grover's mutual inductance of finite filaments, so the side lengths, the
corners, the met4 crossings and the other winding's bars all enter as drawn,
and no side is taken as infinitely long. Solving at a frequency with 1 A in
one winding and the other open gives one column of the 2 x 2 impedance matrix
of the windings. The other winding's bars then carry eddy currents only, which
is its proximity loss. With both windings carrying current the loss depends
on their phase, which the matrix's mutual resistance gives. The DC limit is
the same filaments with the current spread evenly over each bar. The solution
adds its rise in resistance to the kit's DC figure, and its shift in
inductance to the partial-inductance sums. tests/test_filament.py holds it
against hand figures: the sheet-resistance figure at DC, a round wire of ten
skin depths against R_dc (r / (2 delta) + 1/4), proximity crowding to the
facing edges with opposite currents and to the far edges with equal ones, and
a doubled filament count, which moves the transformer cell's resistance at
3 f0 by 1.1%.

The first model multiplied the effective-thickness skin expression of Yue and
Wong, "Physical Modeling of Spiral Inductors on Silicon" (IEEE Trans. Electron
Devices, 2000, section II), with the first-order crowding expression of Kuhn
and Ibrahim, "Analysis of Current Crowding Effects in Multiturn Spiral
Inductors" (IEEE Trans. MTT, 2001). For a film thinner than the skin depth the
first tends to 1 + t / (2 delta), and the second grows as the square of
frequency far past its critical frequency. Both stay in the code as a check
(the command prints them as r*_closed_*), and test_closed_forms_bound_the_filament_solution
holds the filament solution between DC and them.

.. list-table:: Winding resistance (ohm), filament solution against the closed forms, from ``python -m mostrix.models.transformer``
   :header-rows: 1

   * - winding
     - DC
     - f0, filament (closed forms)
     - 3 f0, filament (closed forms)
   * - transformer primary, 2 turns of 8 um
     - 5.67
     - 5.89 (8.23)
     - 6.73 (18.0)
   * - transformer secondary, 4 turns of 8 um
     - 14.05
     - 14.84 (20.75)
     - 17.78 (46.9)
   * - transformer_max primary, 4 turns of 6 um
     - 15.24
     - 15.97 (20.61)
     - 17.79 (32.9)
   * - transformer_max secondary, 4 turns of 20 um
     - 7.30
     - 8.49 (18.18)
     - 10.40 (104.6)

The loss depends on the mode. With the secondary's current at sqrt(Lp / Ls)
of the primary's, referred to the primary, the transformer cell loses 9.89 ohm
at 3 f0 with the currents in phase (the lower mode) and 10.99 ohm in
antiphase (the upper mode, where Rp3 lives). The mutual resistance is
negative, because the current crowds to the facing edges of the two windings
when their currents oppose.

The same solution moves the inductance. At 3 f0 the primary's L is 1.8% and
the secondary's 1.3% under the sums, and their mutual inductance rises by
1.1%, so km rises from 0.436 at DC to 0.438 at f0 and 0.447 at 3 f0. The
architecture plan asked for km within 0.01 of its estimate from 10 MHz to
3 f0. The model holds the filament solution's km at each frequency within
0.002, but that solution is itself 0.012 above the sums at DC at 3 f0 (0.018
for transformer_max), so test_km_stays_near_the_sums_at_dc lists those cases as
known misses. The sizing study takes km at f0 and at 3 f0 from the model.

Capacitance
~~~~~~~~~~~

The capacitance of each winding to substrate and between the windings is
computed from the drawn metal of the two winding cells, with the rules of the
first extract style of Magic's tech file (defaultareacap, defaultperimeter,
defaultoverlap, defaultsideoverlap and defaultsidewall of met4 and met5, for
the nominal variant). It follows Magic's own use of them. Area that no lower
metal covers goes to substrate, and met5 over the other winding's met4 couples
to it. Every edge carries its fringe to substrate, (2/pi) atan(m d) of it when a
shape of the same layer lies d in front of it within the 8 um halo, with m =
0.02 /um times the layer's area capacitance, less the part that a met4 shape in
front of a met5 edge covers. Facing edges of the two windings couple by
sidewall / (d + offset), and a met5 edge over the other winding's met4 (or a
met4 edge under met5) by the side-overlap figure over the same atan profile,
up to the nearest met5 edge in front.

test_capacitance_of_shapes_against_magic draws small layouts of met4 and met5
boxes with a label on each, extracts them with Magic (ext2spice with cthresh 0)
and compares every capacitor with the model on the same boxes. The test asks
for 0.01%. The largest difference of each case is given below. Magic prints
six significant digits, so a few parts per million are its rounding.

.. list-table:: Model against Magic on small shapes, from test_capacitance_of_shapes_against_magic
   :header-rows: 1

   * - case
     - shapes (um)
     - largest difference
   * - lone_strip
     - met5, 200 x 8
     - 0
   * - lone_met4_strip
     - met4, 200 x 8
     - 0.0001%
   * - facing_strips
     - two met5 strips, 200 x 8, 2 apart
     - 0.0001%
   * - facing_strips_far
     - the same, 5 apart
     - 0.0002%
   * - facing_short_strip
     - a 70 x 4 met5 strip 2 from a 200 x 8 one
     - 0.0003%
   * - crossing
     - an 8 um met4 strip across a met5 strip
     - 0.0010%
   * - met4_in_front
     - a met4 strip 3 in front of a met5 edge
     - 0.0032%
   * - met4_half_under
     - a met4 strip half under a met5 strip
     - 0.0010%
   * - two_turns
     - two met5 strips of one net, 2 apart
     - 0.0001%
   * - crossing_under_two_turns
     - an 8 um met4 strip across two met5 strips of the other net, 2 apart
     - 0.0009%

The last case found a fault in the first version of the model, which carried
the side overlap from a met5 edge to the met4 below on to the 8 um halo, while
the other strip's edge stands 2 um in front of it. That gave 12.66 fF between
the nets against Magic's 12.44 fF, and it added 4% to the capacitance between
the windings of the transformer cell (97.2 fF). The side overlap now stops at
the nearest met5 edge in front, as Magic's does.

.. list-table:: Winding capacitance, model and Magic's extraction of the same GDS (fF), from make models and signoff extract
   :header-rows: 1

   * - cell
     - primary to substrate
     - secondary to substrate
     - between
   * - transformer
     - 144.7 (144.3)
     - 310.1 (309.7)
     - 93.2 (93.2)
   * - transformer_max
     - 253.8 (253.4)
     - 858.4 (857.6)
     - 130.7 (130.7)
   * - transformer_lead31
     - 254.1 (253.7)
     - 859.1 (858.3)
     - 130.7 (130.7)
   * - transformer_lo
     - 344.4 (343.8)
     - 517.8 (517.3)
     - 158.6 (158.6)
   * - transformer_buf
     - 200.1 (199.7)
     - 222.8 (222.3)
     - 66.2 (66.1)
   * - transformer_min
     - 15.6 (15.3)
     - 16.5 (16.3)
     - 10.1 (10.1)

Magic's figures are the sums over the winding's port nets. Its small
capacitances of the marker bodies (below 0.5 fF each) are left out.
test_capacitance_against_magic holds each signed-off cell within 3%. The
model's figures here are the winding and its tap together, as Magic's pct
and sct nets hold both. With leads on one side transformer_lo's primary tap
crosses the whole cell on met4 and carries 71.1 fF to substrate of the
primary's 344.4 fF.

In differential use the voltage along a half falls linearly from its terminal
to the centre tap, so a third of the half's capacitance placed at the terminal
stores the same energy as the whole spread along it. Each terminal therefore
carries a sixth of its winding's capacitance to substrate and the centre tap
two thirds, which keeps the total for common mode. The capacitance between the
windings is shared among the nine node pairs in the product of the same parts.

The centre tap's own metal is at the centre tap's potential all along, so the
model takes it as a net of its own. Its capacitance to substrate goes whole to
pct or sct, its coupling to the other winding goes from pct or sct to that
winding's nodes in the same parts, and its coupling to its own winding (the
tap's met4 under that winding's rings) lands as a sixth of it from each
terminal to the centre tap. In transformer_lo the primary's tap couples 60.2
fF to its own winding and 42.8 fF to the secondary, and the secondary's tap
53.8 fF to its own winding. Before the taps were taken apart, the whole
winding including its tap was shared in sixths and two thirds, which put a
third of the tap's capacitance on the terminals. The capacitance between turns
of one winding, and from its met4 crossings to the met5 above them, is not in
the model. The taps' inductance is not in the model either; a tap carries the
common-mode current alone.

Routes in lo_core
~~~~~~~~~~~~~~~~~

Inside lo_core the tank nets run on met4 and met5 from the block's ports, where
transformer_lo's terminals land, to the pair, the banks and the padding caps.
Magic extracts those routes as capacitance only, but their inductance is not
small against the tank. A 50 um drain route of 10 um met5 has 0.028 nH, and
the loop out along one drain route and back along the other, 50 um apart, has
0.046 nH, about 2% of Lp. We therefore lump the routes' series inductance and
resistance at the transformer's ports, in a second model file of the same
subcircuit.

lo_core's layout generator describes its routes in build/gds/lo_core.routes.json.
Each net is a list of straight bars, walked from the port towards the devices:

.. code-block:: json

   {"cell": "lo_core",
    "nets": {
      "p1": [{"layer": "met5", "start": [-36.6, 0.0], "end": [-36.6, -20.0], "width": 12.0, "share": 1.0},
             {"layer": "met4", "start": [-36.6, -20.0], "end": [-80.0, -20.0], "width": 3.0, "share": 0.6}]}}

.. list-table:: Fields of a bar in the routes file
   :header-rows: 1

   * - field
     - meaning
   * - layer
     - met1 to met5
   * - start, end
     - the ends of the centre line (um, lo_core's frame), along x or along y
   * - width
     - drawn width (um), above 0
   * - share
     - the part of the net's RF current that the bar carries, above 0 and at most 1

The nets are p1, p2, s1 and s2 (pct and sct are accepted too). A trunk carries
the whole current, so its share is 1. A branch carries less, and a strap that
feeds a row of devices along its length is given as several pieces of falling
share. mostrix/models/routes.py reads the file and refuses anything else, such
as an unknown key, a diagonal bar, a bar without length or two nets' metal on
each other, naming the net and the bar (counted from 0).

Every bar is a group of its own in the filament solution above, with the
thickness and height of its metal from Magic's tech file and its sheet
resistance from the kit's res_generic models. The solution gives the complex
impedance Z_ij between bars, each driven in the sense it is walked, and the
matrix between nets is the sum of share_i share_j Z_ij over the bars of the two
nets. A bar of share 0.5 thus adds a quarter of its own impedance, and two
routes whose currents run the same way have a positive mutual inductance.
With both drain routes walked from the ports, the differential loop is
L_p1 + L_p2 - 2 M_p1p2, and likewise for the gates.

.. code-block:: sh

   make build/models/transformer_lo_routed.spice
   python -m mostrix.models.transformer transformer_lo --routes build/gds/lo_core.routes.json --out build/models --name transformer_lo_routed

The Make rule runs the command on the second line. The file holds the
subcircuit ``transformer_lo_model`` with the same ports, so a bench takes the
routed model by including this file instead of transformer_lo.spice. Each
routed port gets an inductor and one res_generic element for each metal that
its route uses, in series between the port and the winding's own terminal
(node p1_winding for p1), and K elements couple the route inductors with each
other. The winding and its capacitance end at p1_winding. The values are
those at f0. The element lengths are chosen so that the resistors give the
filament solution's resistance at f0 at the nominal corner, and the kit's res
corners scale them. The file's header records each route and each loop at f0
and at 3 f0, and the command prints them. A port whose net the file does not
name is left as it is. The model is refused if two routes couple by a k of
magnitude 1 or more, or if the routes' inductance matrix is not positive
definite or their resistance matrix has a negative eigenvalue.

For the sizing document, ``--report`` prints each route's L and R at f0 and
3 f0 and both loops, and writes no model:

.. code-block:: text

   routes of lo_core from tests/cases/routes/lo_core.routes.json
   route       L (nH) at f0  R (ohm) at f0  L (nH) at 3 f0  R (ohm) at 3 f0
   p1          0.0320        0.3620         0.0320          0.3723
   p2          0.0320        0.3620         0.0320          0.3723
   s1          0.0262        0.3495         0.0261          0.3577
   s2          0.0262        0.3495         0.0261          0.3577
   p1/p2 loop  0.0614                       0.0612
   s1/s2 loop  0.0379                       0.0377

That is the test case of tests/cases/routes, not lo_core's drawn routes, whose
figures are in the Sizing document, section Tank routes (0.020 nH on the drain
loop and 0.088 nH on the gate loop at f0).

Some parts of the routes are left out. Their coupling to the windings
themselves is not in the model, because the routes file does not place the
transformer. Their capacitance is not here either, because the extraction of
lo_core has it. The vias where a route changes metal add no resistance,
because the file does not give their cuts. The resistance between routes
(under a milliohm) and the fall of the routes' L with frequency (0.3% from f0
to 3 f0) are dropped, because the netlist carries the values at f0 alone.

.. list-table:: Routes against hand figures, from tests/test_routes.py
   :header-rows: 1

   * - case
     - model
     - by hand
     - test
   * - one met5 bar, 50 x 10 um, at f0
     - 27.24 pH
     - 27.59 pH (Greenhouse's bar)
     - within 5%
   * - two such bars 50 um apart, mutual
     - 4.695 pH
     - 4.672 pH (Grover's filaments)
     - within 5%
   * - the same, loop L1 + L2 - 2 M
     - 45.09 pH
     - 45.84 pH
     - within 5%
   * - transformer_lo, rise of L across p1 and p2 in ngspice, secondary open
     - 0.06136 nH
     - 0.06136 nH (the routes' loop)
     - within 2%

At 1 MHz the bar reads 27.59 pH, Greenhouse's figure, and at f0 it reads
1.3% under it because the current crowds to the bar's edges.
