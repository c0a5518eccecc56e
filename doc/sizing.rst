Sizing of the oscillator core
=============================

The core is an NMOS cross-coupled pair of 160 um per device on transformer_lo,
a 400 um transformer with a 2-turn primary of 12 um traces inside a 4-turn
secondary of 10 um traces. The drains sit on the primary, whose centre tap is
the 0.9 V core supply, and the gates on the secondary, whose centre tap carries
the gate bias VB from a replica branch. Four tail segments of res_high_po in
parallel set the current, and a 5-bit binary bank on each of the four
terminals tunes the tank over the band. A buffer pair, AC-coupled to the
drains, drives a second transformer (transformer_buf) that is tuned near the
third harmonic on both windings. Every size comes from the study in
mostrix/lo/study.py, which writes mostrix/lo/sizes.spice. ``make study`` runs
the whole study, and ``make study-buffer`` sizes the buffer on the committed
core and plans the band again with the buffer's load (28 minutes on 8 cores).
``make study-band`` plans the band and tunes the buffer again on the committed
choices, where a primitive under them has changed (8 minutes).
The lo_core schematic includes the sizes file, and its layout reads it.

The sections up to the buffer's are simulated on the schematic with the kit's
devices and the lumped models of both transformers (the Transformer document,
section Model), with the next stage's input (100 fF on each output and 2 kOhm
across) on the buffer's outputs, and with the sizes before the trim on the
extraction (paddings of 302.1 and 339.67 fF, units of 19.51 and 23.94 fF). No
wiring capacitance is in those figures, apart from an allowance on the bank
units described below. The section The layout and its extraction gives every
row on lo_core's extraction at the committed sizes, which the trim set. Each
table names the run that made it. ``make study-report`` reruns the tables on
the schematic that are not signoff's.

The coupled tank
----------------

With the primary tank Lp, Cp and the secondary tank Ls, Cs coupled by k, the
two resonances w1 and w2 are the roots of

.. code-block:: text

   (1 - k^2) w^4 - (wp^2 + ws^2) w^2 + wp^2 ws^2 = 0,   wp = 1 / sqrt(Lp Cp), ws = 1 / sqrt(Ls Cs)

For w2 = 3 w1 at k = 0.466 (transformer_lo's estimate at 1.9 GHz with its leads on two sides; 0.460 now) the primary's own
frequency must sit at 2.61 w1 and the secondary's at 1.019 w1, and a change of
0.01 in k moves w2 / w1 by 0.76% (mostrix.lo.tank.tank_ratios and
ratio_sensitivity, held against hand figures in tests/test_tank.py). The drain
voltage then carries a strong third harmonic, because the tank's impedance at
3 f is several times its impedance at f, while the secondary passes little of
it to the gates.

The lossless relation is only the start. mostrix/lo/tank.py solves the tank by
nodal analysis over the four terminals with the transformer model's coupled
half-windings, its own capacitance and every device as a capacitor with its
series resistance. The oscillation frequency is taken where the loop phase is
zero, that is where the gate transimpedance turns through 180 degrees, a
little above the peak of the drain impedance. tests/test_tank.py holds
the nodal model against ngspice's .ac of the same network within 0.01%.

The transformer
---------------

The study compares nine drawable geometries, from the first transformer cell
(280 um) up to the generator's 400 um. Each gets its own band plan (below) and
the same core (32 fingers of 5 um, the replica branch below and a tail of four
4.5 um segments), and then three transients. A geometry wins when the tran
bench at ss with every unit on starts and meets h3h1 and startup with the most
margin, while the core stays near its power budget at ff.

.. list-table:: Candidates, from ``make study`` on the core before the buffer was built, leads on two sides (L, km and Q at 1.9 GHz from the model; loop gain from the loop bench; transients from the tran bench)
   :header-rows: 1

   * - name
     - outer, secondary, primary (um)
     - Lp, Ls (nH)
     - km
     - Qp, Qs
     - loop gain at ss, every unit on
     - ss, every unit on
     - ff core power, most of both codes
   * - A
     - 280, 4 x 8, 2 x 8
     - 1.65, 7.87
     - 0.438
     - 3.3, 6.3
     - 0.98
     - does not start
     - 8.52 mW
   * - B
     - 350, 4 x 10, 2 x 12
     - 1.97, 10.07
     - 0.436
     - 4.6, 7.7
     - 1.54
     - 43.3%, 18.4 ns
     - 8.88 mW
   * - C
     - 350, 3 x 10, 2 x 12
     - 2.25, 6.60
     - 0.470
     - 4.9, 6.6
     - 1.18
     - 15.2%, 42.0 ns
     - 8.39 mW
   * - D
     - 350, 3 x 8, 2 x 16
     - 2.05, 7.20
     - 0.453
     - 5.9, 5.7
     - 0.99
     - does not start
     - 8.20 mW
   * - E
     - 300, 4 x 8, 2 x 12
     - 1.56, 8.79
     - 0.423
     - 4.4, 6.4
     - 1.01
     - does not start
     - 8.74 mW
   * - F
     - 400, 4 x 10, 2 x 12
     - 2.59, 12.39
     - 0.466
     - 5.1, 8.2
     - 2.29
     - 55.7%, 9.7 ns
     - 8.33 mW
   * - G
     - 400, 4 x 12, 2 x 14
     - 2.21, 11.35
     - 0.434
     - 5.2, 8.9
     - 2.04
     - 61.9%, 12.3 ns
     - 8.72 mW
   * - H
     - 350, 4 x 12, 2 x 16
     - 1.50, 9.14
     - 0.385
     - 5.0, 8.3
     - 1.20
     - does not start
     - 8.90 mW
   * - I
     - 400, 3 x 12, 2 x 16
     - 2.37, 7.46
     - 0.454
     - 6.0, 7.5
     - 1.45
     - 38.3%, 20.7 ns
     - 8.51 mW

The ss column gives h3h1 and startup. "Does not start" means the drain
amplitude after 80 ns stays under the 100 mV floor. C starts but misses the
25% of h3h1. F is chosen: its least margin at ss is 0.81 (startup 9.7 ns
against 50 ns), against 0.75 for G and 0.63 for B, and its core stays under
the budget at ff. The start-up at ss with every unit on decides, because the
bank's on-resistance and the band's low end both cut the tank impedance
there, so the loop gain of F runs from 2.3 (ss, every unit on) to 13 (ff,
every unit off) in these runs. The larger transformers win because their
inductance raises the drain-to-gate transimpedance. F is the generator's
largest outer size, and its 188000 um2 is most of the 300000 um2 of the area
stretch row, which leaves about 110000 um2 for the buffer's transformer and the
core.

F is signed off as transformer_lo in prim_sky130, clean in DRC and LVS, with
its model figures in the Transformer document (section Figures of the signed-off cell). The candidates above were run
with its leads on two sides. The committed cell brings them out on one side
for lo_core (the Transformer document, section Leads on one side), which
takes Lp from 2.586 to 2.538 nH and km from 0.461 to 0.455, and the band was
planned again on it (the section The band). Its secondary carries 518 fF to
substrate, which the tank model spreads as a sixth at each terminal and two
thirds at the centre tap, and each tap's own metal sits at its centre tap.
km moves from 0.455 at DC to 0.460 at 1.9 GHz and 0.473 at 5.7 GHz in the
filament solution, and the model follows it.

The band
--------

Band code 0 turns every unit off and gives the highest frequency, and code 31
turns every unit on. Because ss carries the most capacitance and ff the least,
f_high binds at ss with every unit off and f_low at ff with every unit on. The
study plans f_high at 2.04 GHz at ss and f_low at 1.764 GHz at ff, 2% inside
the limits.

Each bank bit is one bank unit of its weight per terminal: a MIM of the unit's
capacitance times the weight, a switch of 16 um times the weight, and the
unit's 100 kOhm bias to vcore. The switch's gate is a DC node, so its fingers
are drawn wide: two of 8 um at weight 1, and at higher weights the bank unit
doubles the finger width up to 32 um before it adds fingers (the Primitives
document, section bank_unit and bank_array). A five-bit bank then has 18
switch fingers where 4 um fingers gave 124, and lo_core has 272 MOS fingers in
all, 72 of them in its four banks (test_netlisted_schematic_counts_its_fingers
in tests/test_lo_sizes.py prints the count). Magic extracts every finger as a
device of its own, so the count sets how fast an extracted transient runs. The
architecture's budget is about 250 instances, and the primitives' dummies
come on top of the 272, so the first extracted transient is timed before any
bench is added. The unit's on and off capacitance and
series resistance are simulated at each corner (mostrix/lo/devices.py), and
the off capacitance is raised by 0.088 fF per fF of MIM, the wiring that the
extracted bank_unit of the primitives carries over its schematic (22.7 against
13.9 fF per 100 fF), so that the layout does not eat the top edge's margin.
Padding MIM on every terminal makes up what the fixed capacitance does not
give.

The plan first solves each side's capacitance at the two binding edges, which
fixes the padding and the unit of that side by two linear equations. A Newton
trim on the whole tank then meets the two edges with the units' resistance in
and holds f2 at 3 f at both edge codes at tt. The tank is linear, so the
transient frequency differs from the plan by a few percent. Two rounds of
transients at the binding corners move the planned edges by what they found.

The buffer's input load (its coupling cap in series with its gate, about 35 fF
on each drain) is fixed capacitance on the primary, so the band was planned
and calibrated again once the buffer was sized (the section Buffer below).
When transformer_lo was redrawn with its leads on one side (Lp 2.586 to 2.538
nH, km 0.461 to 0.455) and the bank switches took wide fingers, ``make
study-band`` planned and calibrated the band again on the committed choices
and tuned the buffer again.

.. list-table:: Band calibration, from ``make study-band`` (tran bench at the binding corners)
   :header-rows: 1

   * - round
     - planned f_high at ss, f_low at ff (GHz)
     - found f_high at ss, f_low at ff (GHz)
   * - 0
     - 2.040, 1.764
     - 2.091, 1.775
   * - 1
     - 1.990, 1.754
     - 2.036, 1.764
   * - 2
     - 1.994, 1.754
     - 2.040, 1.763

.. list-table:: Bank and padding of the committed sizes (fF, from mostrix/lo/sizes.spice)
   :header-rows: 1

   * - side
     - weight-1 unit
     - units (weights 1 to 16)
     - padding per terminal
   * - primary
     - 19.51
     - 19.5 to 312
     - 302.1
   * - secondary
     - 23.94
     - 23.9 to 383
     - 339.7

.. list-table:: The tank at the edge codes, from the nodal model as tests/test_lo_band.py builds it
   :header-rows: 1

   * - corner, code
     - f (GHz)
     - f2 / f
     - Rp1 (ohm)
     - Rp3 (ohm)
     - Rp3 / Rp1
   * - tt, 31
     - 1.6684
     - 3.001
     - 71.0
     - 338.4
     - 4.77
   * - tt, 0
     - 2.0596
     - 3.009
     - 101.2
     - 462.8
     - 4.57
   * - ss, 31
     - 1.5892
     - 2.969
     - 59.8
     - 267.0
     - 4.46
   * - ss, 0
     - 1.9933
     - 2.967
     - 86.8
     - 381.8
     - 4.40
   * - ff, 31
     - 1.7536
     - 3.041
     - 90.3
     - 444.9
     - 4.93
   * - ff, 0
     - 2.1287
     - 3.057
     - 124.3
     - 553.0
     - 4.45

Over all 32 codes f2 / f stays between 3.001 and 3.009 at tt, 2.967 and 2.969 at ss and
3.041 and 3.057 at ff, inside the 3% that tests/test_lo_band.py holds at every code
and corner. The frequency falls with every code step at every corner, and Rp3
stays above Rp1 at every code.

Trim on the extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once lo_core is drawn, its wiring moves the band edges, and ``make study-trim``
trims the band on the extraction (mostrix/lo/trim.py). It reads the parasitic
capacitors of build/extracted/lo_core.spice, which ``signoff extract
signoff/lo_sky130.toml lo_core`` writes. A capacitor on a tank net (p1, p2, s1
or s2) is capacitance to ground unless its other end is another tank net, and
then it bridges the two. The wiring on each bank unit's inner node (xcs1_x0 and
so on) sits beside the off switch, so we add it to the switch's off capacitance
and put the sum in series with the unit's MIM again. The extraction holds this
wiring itself, so the allowance of 0.088 fF per fF of MIM is taken off the
characterised off state first. A capacitor from an inner node to a tank net is
counted on the tank net only. When a unit is on, its inner wiring lies across a
closed switch of a few ohms and is left out.

With these branches in the tank, the Newton trim of the band solves the padding
and both weight-1 units again. It holds the edges that the committed sizes give
on the schematic's tank, which are those the calibration on transients set, or
the edges given to it (``make study-trim EDGES="HIGH LOW"`` in GHz), and f2 at
3 f at tt at both edge codes. The overlap of each MIM's plates that Magic books
as wiring beside the device follows the MIM's area, about 0.1 fF per um2, so the
trim takes it off the extraction at the drawn sizes and adds it back at the
sizes it tries. A unit's capacitance per fF of MIM depends
on its size, so after each solve the devices are characterised again at the
units it found, and the solve is repeated until both edges hold within 0.05% on
them. The first round may move the edges by any amount, because the 2% margin
and the padding are there to take the wiring. Its sizes are written, lo_core is
drawn and extracted again, and a second round solves once more. The second
round must move each edge by less than 0.2%, with both rounds' designs taken on
the second extraction's wiring, or the trim stops because the wiring has not
settled. It also stops where a padding would go negative, or where a padding or
unit falls outside what its primitive can draw (the checks that the sizes file
is written with). The runs on the drawn lo_core are in the section The layout
and its extraction, subsection Trim and calibration on the extraction.

The pair, the bias and the tail
-------------------------------

The pair is 32 fingers of 5 um at the shortest gate, wide for a low overdrive,
because the start-up at ss sets it. VB comes from a replica branch: 50 uA,
mirrored from half of the block's reference (the section Buffer, subsection
Bias), flows through two fingers of the same 5 um device, diode-connected,
and a second part of 16 fingers shares their gate and source and drains on
vcore, so both parts sit at the core pair's drain voltage. Their 450 uA flows
through six tail segments in series, the same 5.73 x 4.5 um res_high_po
segments as the tail, so VB follows the corners' thresholds and the tail's
sheet resistance together. The second part drains on vcore rather than on
vbuf because the short devices' current moves with their drain voltage, so a
replica at a drain voltage other than the pair's does not hold the pair's
current over the corners. The DC core current of the committed sizes stays
within 5.73 to 6.07 mA over the corners and codes (table below). A 50 kOhm
res_xhigh_po and 2 pF of MIM filter VB onto the secondary's centre tap. This
filter sets the start-up from power-up, which misses 50 ns: the 50 kOhm into
the 2 pF alone is a time constant of 100 ns, and the secondary joins its
banks' and gates' capacitance to sct at DC.

The tail is the one thing that sets the power. The study sweeps its segment
length with the chosen transformer and keeps the shortest (most current) that
holds the core under 8.4 mW at ff in oscillation, which leaves the buffer 2.4
mW of the 10.8 mW budget, and at least 0.3 V across the tail at every corner.

.. list-table:: Tail sweep, from ``make study`` on the core before the buffer was built (core power in oscillation, most of both codes, and DC tail voltage)
   :header-rows: 1

   * - segment length
     - ss power
     - ff power
     - least tail voltage (ff)
     - h3h1 and startup at ss, every unit on
   * - 4.0 um
     - 6.11 mW
     - 8.80 mW
     - 0.381 V
     - 57.6%, 9.3 ns
   * - 4.5 um (chosen)
     - 5.80 mW
     - 8.33 mW
     - 0.403 V
     - 55.7%, 9.7 ns
   * - 5.0 um
     - 5.52 mW
     - 7.91 mW
     - 0.424 V
     - 52.9%, 10.2 ns
   * - 5.5 um
     - 5.26 mW
     - 7.53 mW
     - 0.444 V
     - 49.4%, 10.8 ns

.. list-table:: Operating point of the committed sizes, from ``make study-report``
   :header-rows: 1

   * - corner, code
     - core current
     - tail voltage
     - VB
     - replica current
     - DC power of the block
   * - tt, every unit on
     - 5.87 mA
     - 0.450 V
     - 1.336 V
     - 47.6 uA
     - 7.21 mW
   * - tt, every unit off
     - 5.72 mA
     - 0.450 V
     - 1.336 V
     - 47.6 uA
     - 7.08 mW
   * - ss, every unit on
     - 5.99 mA
     - 0.538 V
     - 1.464 V
     - 47.3 uA
     - 6.91 mW
   * - ss, every unit off
     - 5.87 mA
     - 0.538 V
     - 1.464 V
     - 47.3 uA
     - 6.81 mW
   * - ff, every unit on
     - 6.07 mA
     - 0.388 V
     - 1.222 V
     - 46.9 uA
     - 7.80 mW
   * - ff, every unit off
     - 5.89 mA
     - 0.388 V
     - 1.222 V
     - 46.8 uA
     - 7.63 mW

Results on the schematic
------------------------

.. list-table:: Every row at both edge codes, from ``signoff run signoff/lo_sky130.toml`` (tran and loop benches)
   :header-rows: 1

   * - corner, code
     - f (GHz)
     - h3h1
     - hrr
     - out_h3
     - power
     - startup
     - vmax
     - loop phase at f, at 3 f
     - loop gain at f
   * - tt, every unit on
     - 1.6750
     - 66.3%
     - 26.0 dB
     - 160 mV
     - 8.79 mW
     - 7.91 ns
     - 1.81 V
     - -6.6, -184.4 deg
     - 3.68
   * - tt, every unit off
     - 2.1297
     - 58.2%
     - 26.0 dB
     - 217 mV
     - 8.49 mW
     - 4.89 ns
     - 1.67 V
     - -8.0, -187.2 deg
     - 6.51
   * - ss, every unit on
     - 1.5770
     - 57.0%
     - 23.9 dB
     - 75 mV
     - 7.40 mW
     - 10.31 ns
     - 1.72 V
     - -8.1, -187.2 deg
     - 2.21
   * - ss, every unit off
     - 2.0402
     - 58.9%
     - 24.6 dB
     - 157 mV
     - 7.36 mW
     - 5.47 ns
     - 1.54 V
     - -8.9, -192.5 deg
     - 3.96
   * - ff, every unit on
     - 1.7634
     - 59.6%
     - 28.7 dB
     - 242 mV
     - 10.39 mW
     - 6.71 ns
     - 1.90 V
     - -6.6, -179.7 deg
     - 7.09
   * - ff, every unit off
     - 2.2058
     - 52.7%
     - 28.4 dB
     - 298 mV
     - 9.62 mW
     - 4.46 ns
     - 2.26 V
     - -7.6, -181.5 deg
     - 12.3

The power row is the whole block: the core, the buffer, their bias and the
reference current. The margins to the specification on the schematic are
these. f_high at ss is 2.0402 GHz, 2.01% above 2.00 GHz, and f_low at ff is
1.7634 GHz, 2.03% below 1.80 GHz, both past the 2% aim. h3h1 is at least
52.7% (25% limit), hrr at least 23.9 dB (14 dB, and the 20 dB goal is met at
every corner and code), the power at most 10.39 mW at ff (12 mW limit, under
the 10.8 mW budget, over the 9 mW goal) and startup at most 10.31 ns (50 ns).
Start-up is timed from a 100 uV differential kick on the gates with VB
settled, as the tran bench starts from its operating point. From power-up it
takes far longer than 50 ns, because VB reaches sct through the 50 kOhm filter
(section The pair, the bias and the tail), and lo_core has no enable.
The loop phase at f lies between -8.9 and -6.6 degrees, and at 3 f between
-192.5 and -179.7 degrees, so the fundamental has positive feedback and the
third-harmonic mode negative. The loop gain peaks above the transient
frequency at every corner and code: by 0.35% (every unit on) and 1.18% (every
unit off) at tt, 1.44% and 1.86% at ss and 0.57% and 1.59% at ff (peaks 1.681,
2.155, 1.600, 2.078, 1.773 and 2.241 GHz). The large swing pulls the
oscillation below the small-signal peak, and at ss with every unit off the
pull is 1.86%, inside the 2% that the design review of the plan asks of a
check in make characterise (its finding on the open-loop bench). That check
is not built.

Against the figures before transformer_lo's leads moved to one side and the
bank switches took wide fingers (the same run on the previous sizes), f_low
at ff moved from 1.7646 to 1.7634 GHz, h3h1 at least from 49.9% to 52.7%, the
power at ff from 10.28 to 10.39 mW, start-up at ss from 9.91 to 10.31 ns, and
hrr stayed at 23.9 dB at least. The lower Lp and km and the tap's capacitance
now at pct took 8 fF more padding a primary terminal.

vmax, the stretch row stress, is missed at ff with every unit off: the core
pair reaches 2.26 V against 1.98 V. At the other corners and codes vmax stays
at or under 1.90 V, and the buffer pair's own largest voltage is 1.71 V
(drain to source at ff with every unit on). The swing at ff follows its
loop gain of 12.3, which is what a core sized to start at ss (loop gain 2.21)
has at ff, and the core has no amplitude control. Two levers of the study
were read for it, from the runs of ``make study`` at ff with every unit off
before the buffer was built: a longer tail lowers vmax from 2.43 V (4.0 um)
to 2.35, 2.28 and 2.22 V (5.5 um) and costs start-up and h3h1 at ss, and
among the candidates only those that do not start at ss, or miss h3h1 there,
stay under 1.98 V (A 1.82 V, C 1.90 V, D 1.82 V, E 1.83 V, H 1.94 V against B
2.08 V, G 2.25 V, I 2.02 V). Neither lever meets the row while the core
starts at ss; an amplitude control or a VB that falls at ff is left for a
later issue. The row is on the pending list as a missed stretch row with its
best figure.

Sensitivity to km
-----------------

km is an estimate (the Transformer document, section Model), so the study moves every coupling
between primary and secondary halves of the model by 0.03 either way and runs
the binding corners again.

.. list-table:: km moved by 0.03, from ``make study-report``
   :header-rows: 1

   * - km
     - f_low at ff
     - f_high at ss
     - h3h1 at ss (low, high code)
     - h3h1 at ff (low, high code)
     - hrr, least of these
   * - 0.425 (-0.03)
     - 1.770 GHz
     - 2.049 GHz
     - 58.9%, 61.9%
     - 64.6%, 57.1%
     - 23.9 dB
   * - 0.455 (the model's)
     - 1.763 GHz
     - 2.040 GHz
     - 57.1%, 58.9%
     - 59.6%, 52.7%
     - 23.9 dB
   * - 0.485 (+0.03)
     - 1.757 GHz
     - 2.031 GHz
     - 53.7%, 54.8%
     - 53.4%, 47.3%
     - 23.8 dB

Both band edges, h3h1 and hrr hold with km 0.03 off either way. With km raised
the top edge at ss is 2.031 GHz, inside the limit but under the 2% margin, and
with km lowered the bottom edge at ff is 1.770 GHz, 1.7% inside it. h3h1
falls as km rises, to 47.3% at ff with every unit off, and stays over the
25% limit. Only the oscillator transformer's km is moved here.

The buffer
----------

The buffer is an NMOS differential pair whose gates take the oscillator's
drains through MIM coupling caps and whose drains sit on the primary of its
own transformer, transformer_buf. The primary's centre tap is vbuf and the
secondary's is vss, and the outputs outp and outn are the secondary's
terminals. A MIM from each terminal of both windings to vss tunes each winding
near the third harmonic, so the load is double-tuned. The pair's tail is a
mirror fed from the block's reference, and its gates are biased from vbuf
through poly resistors. Every size below comes from ``make study-buffer``,
which starts from the committed core.

.. list-table:: The buffer's devices, from mostrix/lo/sizes.spice
   :header-rows: 1

   * - device
     - size
   * - pair (MB1, MB2)
     - 8 fingers of 5 um at l = 0.15 um each, the devices of a cross_pair
   * - coupling caps (CC1, CC2)
     - 200 fF, a 9.85 um square from each drain of the core to a buffer gate
   * - gate bias
     - 7 of 12 equal res_xhigh_po segments (0.35 x 8.5 um) from vbuf, 1.05 V at tt,
       and one more segment to each gate
   * - tail mirror (MT1, MT2)
     - nfet 1:40, 2 reference fingers of 10 um at l = 0.5 um in one row
   * - replica's mirrors (MA1, MA2 and MS1, MS2)
     - nfet 1:1 of 4 reference fingers of 5 um (the tail's width), then pfet 1:2 of 4 fingers of 10 um at l = 1 um
   * - primary tuning caps (CTP1, CTP2)
     - 189 fF, a 9.58 um square on each terminal
   * - secondary tuning caps (CTS1, CTS2)
     - 114 fF, a 7.38 um square on each terminal

The load
~~~~~~~~

hrr is judged at both edge codes at every corner, so the load must reject
fundamentals from 1.578 GHz (ss, every unit on) to 2.206 GHz (ff, every unit
off) and pass their third harmonics, 4.73 to 6.62 GHz. One tank cannot do
both with room to spare (the design review's finding on the buffer), so both
windings are tuned. mostrix/lo/buffer.py solves the load by nodal analysis
with the transformer model, the pair's drain capacitance at its operating
point, the tuning caps at the corner's MIM value and the next stage's input,
and picks the two tuning caps that give the largest least selectivity, the
ratio of the load's transimpedance at 3 f to that at f, over the six edges of
the core's transients. tests/test_lo_buffer.py holds the load against a hand
solution of two coupled windings.

The study compares eight drawable geometries, each tuned that way. One wins
when it keeps at least 23 dB of selectivity at every edge (the 20 dB goal of
hrr plus 3 dB for the pair's large signal) with the largest least
transimpedance at 3 f, which sets out_h3.

.. list-table:: Buffer transformer candidates, from ``make study-buffer``, leads on two sides (L and km by the partial sums; tuning caps per terminal; least over the six edges)
   :header-rows: 1

   * - name
     - outer, gap, secondary, primary (um)
     - Lp, Ls (nH)
     - km
     - tuning caps, primary and secondary (fF)
     - least selectivity
     - least transimpedance at 3 f
   * - J
     - 220, 6, 2 x 10, 3 x 8
     - 2.24, 1.79
     - 0.426
     - 434, 486
     - 23.8 dB
     - 148 ohm
   * - K
     - 250, 6, 3 x 8, 3 x 8
     - 2.67, 4.37
     - 0.434
     - 353, 112
     - 23.4 dB
     - 245 ohm
   * - L
     - 250, 6, 2 x 10, 4 x 6
     - 5.03, 2.16
     - 0.453
     - 158, 366
     - 23.5 dB
     - 249 ohm
   * - M
     - 250, 6, 3 x 8, 4 x 6
     - 4.53, 4.37
     - 0.434
     - 187, 115
     - 23.4 dB
     - 320 ohm
   * - N
     - 220, 6, 2 x 8, 4 x 6
     - 4.11, 1.96
     - 0.441
     - 213, 427
     - 23.6 dB
     - 210 ohm
   * - O
     - 250, 12, 3 x 10, 3 x 8
     - 2.12, 3.93
     - 0.346
     - 498, 163
     - 25.0 dB
     - 200 ohm
   * - P
     - 230, 10, 3 x 8, 3 x 6
     - 2.37, 3.84
     - 0.377
     - 430, 171
     - 24.2 dB
     - 207 ohm
   * - Q
     - 250, 10, 3 x 8, 4 x 6
     - 4.20, 4.37
     - 0.387
     - 217, 127
     - 24.1 dB
     - 300 ohm

M is chosen and signed off as transformer_buf (the Transformer document gives
its model's figures). Every candidate keeps about 23.5 to 25 dB, because the
two tanks are tuned for the edges. The lower couplings (O, P, Q) reject a
little more and pass less, and the candidates with about 4.4 nH windings (M,
Q) give the most transimpedance. Each winding of M self-resonates at 13.2 GHz
with its leads on one side, twice the highest third harmonic. M's tuning caps
are small, 189 and 114 fF a terminal on the committed sizes, so the load's 100 fF and the winding's own capacitance make up
about half of the secondary's tuning.

The load is tolerant. In ``make study-report`` the primary tuning cap was
scaled from 0.3 to 3 times its value on the transients at every corner and
code: hrr stays at 16.9 dB or more from 0.3 to 2 times, falls to 14.21 dB at
ss with every unit off at 2.5 times and to 11.97 dB there at 3 times. The least
detuning that fails the row is therefore between 2.5 and 3 times the
capacitance, upwards; downwards nothing to 0.3 times fails it.

Input, tail and large signal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator's drains swing 0.23 V (ss, every unit on) to 0.91 V (ff, every
unit off) of differential fundamental, with 50 to 67% of third harmonic (the
tran runs of the committed sizes). The
coupling cap against the pair's gate capacitance sets how much of that the
pair sees. The study runs the tran bench at every corner and code for a grid
of pair sizes (8 and 16 fingers), coupling caps (100, 150 and 200 fF) and
tail ratios (32 and 40, the even ratios a one-unit mirror row takes above
19), with the tuning caps solved again for each pair. It keeps the choice
with the largest least out_h3 that holds hrr at 15 dB at every corner and
code and the block under 10.8 mW at ff. Every choice of the grid holds hrr at
23.7 dB or more and the power at 10.28 mW or less, and the largest coupling
and tail give the most output.

.. list-table:: Grid of the buffer, from ``make study-buffer`` (least over the six corners and codes; power the most of both codes at ff)
   :header-rows: 1

   * - fingers, coupling, tail ratio
     - least hrr
     - out_h3, least and most
     - power at ff
   * - 8, 100 fF, 32
     - 23.8 dB
     - 58.0, 219 mV
     - 9.91 mW
   * - 8, 100 fF, 40
     - 23.7 dB
     - 68.2, 261 mV
     - 10.27 mW
   * - 8, 150 fF, 32
     - 24.0 dB
     - 63.0, 231 mV
     - 9.92 mW
   * - 8, 150 fF, 40
     - 23.8 dB
     - 74.3, 277 mV
     - 10.28 mW
   * - 8, 200 fF, 32
     - 24.1 dB
     - 65.8, 238 mV
     - 9.92 mW
   * - 8, 200 fF, 40 (chosen)
     - 23.9 dB
     - 77.7, 285 mV
     - 10.28 mW
   * - 16, 100 fF, 32
     - 23.9 dB
     - 52.5, 205 mV
     - 9.90 mW
   * - 16, 100 fF, 40
     - 23.7 dB
     - 61.9, 244 mV
     - 10.26 mW
   * - 16, 150 fF, 32
     - 24.0 dB
     - 60.1, 227 mV
     - 9.91 mW
   * - 16, 150 fF, 40
     - 23.9 dB
     - 71.3, 271 mV
     - 10.27 mW
   * - 16, 200 fF, 32
     - 24.2 dB
     - 64.8, 239 mV
     - 9.91 mW
   * - 16, 200 fF, 40
     - 24.0 dB
     - 77.0, 287 mV
     - 10.27 mW

The stretch row out_h3 (100 mV) is missed at ss with every unit on, where
the oscillator's drains carry the least third harmonic (0.13 V). The chosen
point lies at the grid's largest coupling and tail. Between 150 and 200 fF the
least out_h3 grew by 4.6%, against the 27% that is missing, and the tail
ratio of 40 is the mirror's largest and leaves 0.5 mW of the 10.8 mW budget
at ff, so neither lever reaches the row. The largest transimpedance of the
candidates is already in M. The row is on the pending list with its best
figure, 74.9 mV on the committed sizes (78.9 mV before the band was planned
again on the redrawn transformer_lo).

The pair does change H3/H1 at large signal, but here it raises it. ``make
study-report`` drives the pair alone, its drains held at vbuf and its tail the
committed mirror, with the fundamental and third harmonic of the gate voltage
of each tran run, and compares its drain current's H3/H1 with the drive's. At
the drains' swing the pair limits the fundamental more than the harmonic, so
its large-signal term adds to the load's selectivity.

.. list-table:: hrr at every corner and code: the load's selectivity, the pair alone, their sum and the tran bench, from ``make study-report``
   :header-rows: 1

   * - corner, code
     - load selectivity
     - pair alone
     - sum
     - tran bench
   * - tt, every unit on
     - 24.76 dB
     - +1.35 dB
     - 26.11 dB
     - 26.05 dB
   * - tt, every unit off
     - 23.53 dB
     - +2.62 dB
     - 26.15 dB
     - 26.02 dB
   * - ss, every unit on
     - 23.52 dB
     - +0.46 dB
     - 23.98 dB
     - 23.85 dB
   * - ss, every unit off
     - 23.51 dB
     - +1.33 dB
     - 24.84 dB
     - 24.62 dB
   * - ff, every unit on
     - 25.58 dB
     - +3.40 dB
     - 28.98 dB
     - 28.69 dB
   * - ff, every unit off
     - 23.92 dB
     - +4.11 dB
     - 28.03 dB
     - 28.43 dB

The sum lies within 0.40 dB of the tran bench at every corner and code, and
at ff with every unit off, the point that the plan's review picked as the
hardest, it is 28.03 against 28.43 dB. The plan's review found the pair's
compression taking 0.6 to 3.3 dB from H3/H1 for its drain waveforms; with
this core's phase between the harmonics the sign is the other way.

Bias
~~~~

The block has one 50 uA reference. It splits equally between the diodes of
two nfet mirrors of the same width and length (20 um at l = 0.5 um). The
tail's diode is two fingers of 10 um, so its 1:40 output is 80 fingers and not
160, and the other's is four of 5 um, because a 1:1 mirror of one-unit rows
can't be drawn in common centroid. One is the buffer's tail
(1:40, 1 mA), and the other (1:1) feeds a pfet mirror (1:2) that sources the
replica's 50 uA from vbuf. The buffer's tail then follows the reference and
not the corner. The pfet mirror's output sits only 0.24 V below vbuf at ss,
and the split mirror's four 5 um fingers take a little less of the reference
than the tail's two of 10 um, so the replica gets 47.3 uA at ss (47.6 uA at
tt, 46.9 uA at ff), which the calibration of the band takes in. The gate bias is 7/12 of vbuf, so the pair's common source
falls to 0.201 V at ss. The operating point below shows the tail mirror's
output above its vdsat at every corner (the design review's finding on the
DC-coupled buffer), and tests/test_lo_buffer.py holds at least 50 mV of
headroom at ss.

.. list-table:: The buffer's operating point, from ``make study-report`` (the same at both codes)
   :header-rows: 1

   * - corner
     - gate bias
     - common source
     - tail mirror vdsat
     - headroom
     - tail current
   * - tt
     - 1.050 V
     - 0.269 V
     - 0.077 V
     - 0.192 V
     - 0.944 mA
   * - ss
     - 0.998 V
     - 0.201 V
     - 0.092 V
     - 0.109 V
     - 0.922 mA
   * - ff
     - 1.103 V
     - 0.351 V
     - 0.060 V
     - 0.291 V
     - 0.969 mA

The tail runs 3 to 8% under the 1 mA of its ratio, because the mirror's output
sits at a lower drain voltage than its diode.

The layout and its extraction
-----------------------------

lo_core is drawn by mostrix/lo/layout.py from the primitives alone, at the
sizes of the sizes file (``make build/gds/lo_core.gds``, 307.6 x 208.0 um).
transformer_lo sits above it with its leads on lo_core's top edge and
transformer_buf, flipped, below it with its leads on the bottom edge, both on
lo_core's axis, so every port of the tank lies under the lead that it meets.
The pair sits on the axis under the leads, the four tail segments under the
pair, and p1's bank, padding and coupling cap on the left with s1's bank and
padding below them. The right half is the mirror image with p2 and s2. sct
joins its lead to a pad of its own mirror image under the leads and runs down
the axis to the two VB caps, so that the gates see it alike. Below the tank a
bundle carries vss, vcore and the five bits across, and three rows hold the
replica and bias mirrors, the buffer's tail mirror and bias resistors, and
the buffer pair with its tuning caps against transformer_buf's leads. Every
primitive keeps its own guard ring. ``signoff run signoff/lo_sky130.toml``
passes drc, lvs and pex on it, and every row below is judged on its
extraction with both transformers' models at its ports.

Extraction and simulation time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted lo_core has 288 MOS devices (272 active fingers and 16 dummies),
385 devices in all and 362 wiring capacitors. The first extracted tran, the
bench of 80 ns at a 2 ps step at tt, took 3 minutes for each code on one core
of the 8-core machine, about 2.3 s per simulated ns, where the schematic takes
0.4 s. The transient was then cut to 40 ns, which leaves the 20 periods of
the measuring window 27 ns after a start-up of at most 10 ns: on the schematic
at ss this moved f_high from 2.0402 to 2.0347 GHz (0.27%) and f_low at ff by
0.24%. A 5 ps step instead of 2 ps took the run at ss from 155 to 72 s for
both codes (0.89 s per simulated ns) and moved the figures by at most 0.02% in
frequency and 0.17 points of h3h1. The first whole ``signoff run
signoff/lo_sky130.toml`` on two pinned cores (``taskset -c 0,1``, 40 ns at a
2 ps step) took 26.1 minutes, 20.1 of them the faults. With the 5 ps step it
takes 15.2 minutes in the work tree, 12.6 of them the three faults and their
clean run. The whole ``.ci/run`` on a fresh clone, with an empty HOME on two
pinned cores, takes 19.3 minutes: pytest 6.1 minutes, lo_sky130's rows 146 s
and its faults 498 s.

Tank routes
~~~~~~~~~~~

Every route of p1, p2, s1 and s2 from lo_core's port to its devices is written
beside the GDS (build/gds/lo_core.routes.json) as the bars that the generator
draws, each with the share of the net's current it carries (1 on the trunk,
the bank's, the padding's, the coupling cap's or the pair's share by
capacitance on a branch). The filament solution gives their partial
inductance and resistance (mostrix/models/routes.py), which the routed
transformer model puts in series with the windings' terminals, so that the
model's ports are lo_core's (the Transformer document, section Routes in
lo_core). ``.venv/bin/python -m mostrix.models.transformer transformer_lo
--routes build/gds/lo_core.routes.json --report`` prints:

.. list-table:: Routes of lo_core at f0 (1.9 GHz) and 3 f0
   :header-rows: 1

   * - route
     - L at f0 (nH)
     - R at f0 (ohm)
     - L at 3 f0 (nH)
   * - p1, p2 each
     - 0.0106
     - 0.149
     - 0.0106
   * - s1, s2 each
     - 0.0531
     - 0.494
     - 0.0529
   * - p1 out and p2 back
     - 0.0200
     -
     - 0.0199
   * - s1 out and s2 back
     - 0.0884
     -
     - 0.0879

The drain loop adds 0.79% of Lp and the gate loop 0.71% of Ls.
Two routes are left out of the models. The buffer's drain routes from lo_core's
bd1 and bd2 pads to the buffer pair (a 6 um met5 trunk and a 3 um met4 stub)
have 0.0236 nH each and 0.047 nH as a loop, 1.0% of transformer_buf's 4.47 nH
primary, by the same solution on their drawn bars. The sct route carries only
the common mode and is not a tank route.

``make study-routes`` runs the tran bench on the extraction with the routed
model and with the plain one at every corner and code, and solves f2/f1 on the
schematic's branches both ways (mostrix/lo/post.py). The routes lower the
transient's frequency by 0.22 to 0.36% and f2/f1 by 0.24 to 0.26%, and they
move h3h1 by -1.2 to +1.0 points. The design review of the plan expected -1.1%
on f2/f1 from two 50 um drain routes; the drawn drain loop is 0.020 nH against
the 0.046 to 0.057 nH it assumed, because each drain lead lands beside the
pair's connector.

.. list-table:: The extracted tran without and with the routes (``make study-routes``)
   :header-rows: 1

   * - corner, code
     - f2/f1 plain, routed
     - f (GHz) plain, routed
     - h3h1 (%) plain, routed
   * - tt, every unit on
     - 3.0335, 3.0261
     - 1.6950, 1.6906
     - 59.21, 59.17
   * - tt, every unit off
     - 3.0607, 3.0530
     - 2.1123, 2.1077
     - 51.62, 51.94
   * - ss, every unit on
     - 2.9977, 2.9906
     - 1.6070, 1.6013
     - 53.67, 52.46
   * - ss, every unit off
     - 3.0132, 3.0058
     - 2.0467, 2.0410
     - 50.85, 50.87
   * - ff, every unit on
     - 3.0770, 3.0694
     - 1.7685, 1.7642
     - 55.69, 56.67
   * - ff, every unit off
     - 3.1156, 3.1076
     - 2.1624, 2.1577
     - 51.14, 51.29

f2/f1 here is the tank solver's on the schematic's devices and padding without
the wiring, so only its change with the routes is meant; the trim holds f2/f1
at 3 with the wiring in.

Trim and calibration on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trim on the drawn lo_core found 121.7 fF of wiring to ground on p1
and 103.0 fF on s1, 21.0 fF between s1 and s2, about 5 fF between each drain and
each gate, and 135 to 137 fF on the inner nodes of each bank. Its first round
moved f_high at ss by +7.8% and f_low at ff by +5.9% on the tank solver, and the
paddings fell from 302.1 and 339.67 fF to 184.9 and 211.6 fF. That run stopped
at its second round, which moved both edges by 0.31 to 0.39%. Magic books the
top plate's overlap of the bottom plate as wiring beside every MIM device, about
0.1 fF per um2 (mim_cap's extraction has 4.76 fF beside the device of its
6.92 um square), so the smaller paddings and units took 7.4 fF off p1 and 8.1 fF
off s1. The trim now takes that overlap off the extraction at the drawn sizes
and puts it back at the sizes it tries, and the next run settled, with a second
round of -0.006% and +0.026%.

The trim holds the tank solver's edges that the schematic's calibration set
(f_high 1.9933 GHz at ss, f_low 1.7536 GHz at ff). On the extraction the
transients then gave 1.9929 GHz at ss, 0.35% under row f_high, and 1.7595 GHz at
ff. Against the solver, the extracted transient lies 2.3% lower at ss with every
unit off than the schematic's did, and 0.3% lower at ff with every unit on. The
extraction's own devices draw 14% more drain area than the schematic's formula
on the pair and on the bank switches, which weighs most when the units are off,
and the routes take another 0.3%. ``make study-calibrate`` runs those two
transients and moves the solver's edges by their miss of the band's aims (2.04
and 1.764 GHz), as the study's calibration does on the schematic, to 2.0410 and
1.7585 GHz. ``make study-trim EDGES="2.0410 1.7585"`` then trimmed the band
again, with rounds of +2.45% and +0.27%, then -0.013% and +0.025%. Two last
runs with the plate overlap taken by area gave -0.002% and -0.036%, and +0.012%
and +0.006%, in their second rounds; the last also wrote the wiring of the
committed layout into mostrix/lo/wiring.txt, on which tests/test_lo_band.py
holds f2/f1 within 3% of 3 at every code (2.962 to 3.044). The committed sizes
have paddings of 150.23 and 167.13 fF and units of 19.36 and 23.77 fF
(primary, secondary). The extracted transients land
on 2.0411 and 1.7647 GHz (``.ci/run`` on the committed sizes), within 0.05% of
the aims.

Note that the extraction's plate overlap is Magic's rule, 84 aF/um2 of met4
over met3, where the capm between the plates shields most of that field in the
real device. If the kit's MIM model already holds it, the extraction and the
trim overstate each MIM by about 5%, which would put the band about 1% higher
on silicon than signoff shows.

Figures on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Every row at both edge codes on lo_core's extraction, from ``signoff run signoff/lo_sky130.toml`` in ``.ci/run`` on the committed sizes
   :header-rows: 1

   * - corner, code
     - f (GHz)
     - h3h1
     - hrr
     - out_h3
     - power
     - startup
     - vmax
     - loop phase at f, at 3 f
   * - tt, every unit on
     - 1.6911
     - 59.1%
     - 30.3 dB
     - 226 mV
     - 8.84 mW
     - 7.72 ns
     - 1.81 V
     - -7.0, -190.2 deg
   * - tt, every unit off
     - 2.1078
     - 51.9%
     - 24.5 dB
     - 164 mV
     - 8.53 mW
     - 5.05 ns
     - 1.70 V
     - -8.3, -196.0 deg
   * - ss, every unit on
     - 1.6018
     - 52.4%
     - 27.3 dB
     - 96 mV
     - 7.37 mW
     - 9.82 ns
     - 1.71 V
     - -8.3, -191.7 deg
   * - ss, every unit off
     - 2.0411
     - 50.9%
     - 22.7 dB
     - 108 mV
     - 7.36 mW
     - 5.39 ns
     - 1.53 V
     - -9.2, -200.9 deg
   * - ff, every unit on
     - 1.7647
     - 56.6%
     - 33.9 dB
     - 409 mV
     - 10.51 mW
     - 6.68 ns
     - 1.90 V
     - -6.9, -186.1 deg
   * - ff, every unit off
     - 2.1579
     - 51.3%
     - 27.8 dB
     - 260 mV
     - 9.65 mW
     - 4.75 ns
     - 2.32 V
     - -7.9, -188.7 deg

Every row holds on the extraction. f_high at ss lies 2.06% over 2.00 GHz
(2.01% on the schematic) and f_low at ff 1.96% under 1.80 GHz (2.03%), h3h1 is
at least 50.9% (52.7%), hrr at least 22.7 dB (23.9 dB), the power at most
10.51 mW (10.39 mW) and the start-up, timed from the 100 uV kick on the gates
with VB settled, at most 9.82 ns (10.31 ns); from power-up it misses 50 ns,
because VB charges sct through the 50 kOhm and 2 pF filter. The loop phase
lies between -9.2 and -6.9 degrees at f (-8.9 to -6.6 on the schematic, within
the 20 degrees of row loop_f1) and between -200.9 and -186.1 degrees at 3 f
(-192.5 to -179.7, against the -225 to -135 of row loop_f3). The loop gain's
peak lies 0.10 to 1.62% above the transient's frequency, most at ss with every
unit off (2.074 against 2.041 GHz). Two stretch rows are
missed as on the schematic: out_h3 gives 96 mV at ss with every unit on
(100 mV asked) and vmax 2.32 V at ff with every unit off (1.98 V asked).

Checks against a second method
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

sct's capacitance by hand (``make study-lumped``, mostrix/lo/post.py): the two
VB caps' top plates by the kit's rules for met4 over met3 (84.03 aF/um2 of
overlap and 70.52 aF/um of edge, 92.3 fF), the met4 bar that joins the lead pads
and runs down the axis by met4's area and perimeter to the substrate (15.4 fF),
and the two met5 pads (3.2 fF) give 111.0 fF against the extraction's 124.2 fF,
10.7% under, inside the 15% asked. What the hand figure leaves out is where the
bar crosses other nets, such as the 5.1 fF to each of s1 and s2 under their
pads. The same rules give 5.42 fF of plate overlap for mim_cap against the
4.76 fF that its extraction books, 14% over.

The extracted tran at tt with every unit on against the schematic with the
extraction's tank-net wiring lumped at lo_core's ports (p1, p2, s1 and s2 to
ground, and the couplings between them): 1.6906 against 1.6876 GHz, 0.18%
apart, inside the 1% asked, but h3h1 59.2% against 66.0%, 6.8 points apart
against the 2 asked, so this check is listed as a miss. The lumped schematic
leaves out the wiring of every inner net. The tail's alone, 94 fF of which
66 fF go to the drains, brings h3h1 down by 2.0 points when it is put inside the
schematic, and the bank nodes' 135 fF a bank and the buffer's nets are the rest
of that method's blind spot. The same runs took 38 s on the extraction and 16 s
on the schematic for 40 ns.

Balance of the tank
~~~~~~~~~~~~~~~~~~~

``make check-symmetry`` extracts lo_core and holds each coupling of p1 against
p2's mirror coupling, and of s1 against s2's, within 2% (mostrix/lo/symmetry.py).
Nets of the right half are named as the left's mirror (bg2 for bg1, xcp2_x0 for
xcp1_x0), and nets that Magic names by their place are paired with the net at
the same height nearest their mirror image. Every row holds within 0.5% but
one: s1 and s2 couple 5.32 and 5.58 fF to the tail, 4.75% apart, which the
check lists as a miss and signoff/pending records. The pair is symmetric about
its own x axis with the gates exchanged, not about the y axis that mirrors
lo_core's halves, and a gate trunk narrowed over the pair, the right tail
segments mirrored, the source connectors run over the pair's whole height and
the gate landings mirrored about the pair's axis took the difference from 5.9%
to 4.75%.

Faults
------

Three faults of lo_sky130 are planted by signoff in every run, each a patch of
the sizes file that the schematic includes and the layout reads, so each build
redraws lo_core and every fault is judged on its extraction.
tail_resistor_halved shortens each tail segment from 4.5 to 1.61 um, which
halves the tail. bank_unit_missized sizes bit 4 of both secondary banks as bit
0, MIM and switch. buffer_cap_detuned sizes the buffer's primary tuning MIM for
the fundamental instead of the third harmonic, nine times its capacitance. All
three are caught in ``signoff run signoff/lo_sky130.toml`` (in ``.ci/run`` on the
committed sizes, on the extraction):

.. list-table:: Faults at every corner, on the extraction
   :header-rows: 1

   * - corner
     - halved tail: block power, most of both codes (12 mW limit)
     - missized unit: f_low (1.80 GHz limit)
     - detuned buffer cap: hrr, least of both codes (14 dB limit)
   * - tt
     - 13.54 mW (caught by 1.54 mW)
     - 1.952 GHz (caught)
     - -3.79 dB (caught)
   * - ss
     - 11.58 mW (missed by 0.42 mW)
     - 1.863 GHz (caught)
     - -4.96 dB (caught)
   * - ff
     - 14.99 mW (caught by 2.99 mW)
     - 2.025 GHz (caught)
     - -0.32 dB (caught)

The halved tail lifts the block past 12 mW at tt and ff and falls 0.42 mW short
at ss, where the core draws least. The plan no longer asks for a catch at every
corner, because the buffer would need that much more power at ss for the
fault's sake alone; the margin is reported here instead. With bit 4 of both
secondary banks missized, f_low lies 3.5 to 12.5% above its limit at every
corner. On the schematic, before the layout, the fault missized s1's bank
alone and was caught at ff only (1.882 GHz). The detuned buffer cap takes hrr
below 3 dB at every corner and code.
