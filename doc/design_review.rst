Design review of the plan
=========================

The architecture plan went through one design review before any design work
started, and its cases were worked with numbers from hand calculation, small
models of the coupled tank and short operating-point runs on the kit models.
The table below keeps each finding with the case that failed, the change made
to the plan and the part of the project that carries it. A row whose part
is not built yet says so and names the part that will carry it. Rows 13 to 17
come from a later review of the Release 2 plan, and rows 18 to 22 from a
review of the buffer and layout plan once the core was sized.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 30 26 20

   * - \#
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The halved tail resistor did not break the power limit.
     - high
     - With 3.5 mW in the core and 5.4 mW in the buffer at tt, halving the
       tail resistor raised the core current only 1.4 to 1.75 times, because
       little voltage was left across the resistor. The fault copy drew 10.4
       to 12.2 mW at ff against the 12 mW limit, so it was caught by 0.2 mW
       at best, or not at all.
     - Power is moved into the core (about 5.5 mW core, 3.4 mW buffer and
       bias at tt). The pair is wide with a small overdrive, at least 0.3 V
       is kept across the tail resistor, and the VB branch has its own
       resistor.
     - Built on the schematic. The tail_resistor_halved fault of lo_sky130,
       planted in every sign-off run, lifts the block with its buffer to
       13.42 mW at tt and 14.79 mW at ff, caught by 1.42 and 2.79 mW, and
       to 11.56 mW at ss, 0.44 mW short (make study-report). The plan no
       longer asks for a catch at every corner, because that would add
       power to the block for the fault's sake (the buffer and layout
       review below). The sizing document's Faults section gives the margin
       at every corner. The datasheet is not written yet.
   * - 2
     - One code with Cp units scaled by Cp/Cs does not hold f2 at 3 f1.
     - high
     - The primary carries fixed capacitance that the secondary does not
       (Miller Cgd, junctions, buffer input, interwinding). With 110 fF fixed
       on the primary and 60 fF on the secondary, f2/f1 was 2.87 at 2.12 GHz
       and 2.82 at ff, and the drain H3/H1 fell from 29% to about 18%.
     - The sizing code models the fixed and bridging capacitances, picks the
       unit ratio and a padding MIM on the lighter side, and holds f2/f1
       within 3% of 3 at every code.
     - Built on the schematic. tests/test_lo_band.py holds f2/f1 within 3%
       of 3 at all 32 codes and every corner of the committed sizes in the
       tank model (2.967 to 3.057), and signoff run signoff/lo_sky130.toml
       meets h3h1 at both edge codes at every corner (least 52.7% at ff with
       every unit off). The layout's wiring is not in these figures yet.
   * - 3
     - A single marker on a centre-tapped winding shorts two terminals.
     - high
     - Wherever one res_generic_m5 marker sits on P1-CT-P2, two of the three
       terminals stay joined by met5. The transformer cell then extracts six
       labels on four nets and cannot match its schematic, and a drain
       swapped with a centre tap at lo_top would pass LVS.
     - One marker at the outer end of each half-winding, so the winding
       extracts as P1-R-CT-R-P2. The model has one res_generic_m5 element
       per half-winding.
     - Covered for the primitive: signoff's LVS of the transformer cells
       matches all six terminals and the four markers, and
       tests/test_transformer.py holds each marker's width and length in the
       extraction. A centre tap shorted to its own winding joins no two nets
       and passes LVS (the first transformer_max was drawn so), so
       test_windings_are_whole_and_apart cuts every piece of each winding in
       the drawn GDS and checks that its terminals part. LVS of lo_top is not
       built yet (Release 2).
   * - 4
     - A wildcard pending row hides a regression.
     - high
     - With lo_sky130:* still listed, a power row that was met and later
       missed at ff falls under the wildcard. The verdict stays OPEN with
       exit 0 and CI passes. A fault that stops catching is hidden the same
       way.
     - Every NAME:* row is narrowed to the failing items at the first run of
       its configuration. A row out of reach gets its record in the locked
       limits, because the project cannot change a locked row.
     - Built for prim_sky130 and lo_sky130: their wildcard rows are
       narrowed to the items that fail at their first sign-off run in CI,
       one row per item of spec with its reason. The rows of Release 3 are
       still wildcards, as nothing of it is built.
   * - 5
     - The CI time budget was about half of what the benches cost.
     - high
     - Each fault reruns its row at three corners with the two-code bench
       (18 runs, not 3). Phase noise at -105 dBc/Hz needs about 1.1 us of
       trnoise transient (14 minutes), and every deck takes about 10 s to
       start. A bank of repeated unit cells puts 124 switches into every run,
       at about 0.24 s per device instance per 80 ns.
     - One switch per bank bit and side. Mismatch runs a short two-code
       bench from a large kick. Phase noise uses trnoise scaled up by a known
       factor over a few hundred nanoseconds, checked once against an
       unscaled run. Six runs are budgeted per fault, and the first lo_core
       layout is timed before any bench is added.
     - The bank unit has one switch per bit and side (Release 1, built).
       The timed CI run on two pinned cores of each Release 2 issue is not
       built yet.
   * - 6
     - A non-starting or mode-locked oscillator passed the start-up and kick
       rows.
     - medium
     - Where the loop gain is below 1, the 100 uV kick rings down. Its final
       amplitude is the smallest of the run, the envelope sits above 90% of
       it from the start, and startup_ns reads about 0. The decaying ring is
       near 1.9 GHz, so the kick row passed too, and the kick bench never ran
       the edge codes.
     - measure.py prints nothing unless the final amplitude exceeds 100 mV
       and 1000 times the kick and is flat within 2% over 20 periods. It
       prints no frequency when the strongest gate line lies above 3 GHz.
       Kicks run at both edge codes.
     - Built for measure.py: tests/test_measure.py refuses a decaying ring,
       a slow decay above the floor, a ring still growing at the end and an
       upper-mode waveform, and holds each limit just inside and just past.
       The kick bench is not written yet and is on the pending list.
   * - 7
     - The DC-coupled buffer had no headroom.
     - medium
     - With its gates at the 0.855 V drain level at ss, the buffer's tail
       node sat between -0.06 and 0.2 V for any reasonable pair width. The
       mirror was in triode and the current followed vcore instead of ibias.
     - The buffer is AC-coupled through MIM capacitors, and its gates are
       biased near 1.05 V from the 1.8 V domain.
     - Built on the schematic. The buffer takes the drains through 200 fF
       MIMs and its gates sit at 7/12 of vbuf (0.998 V at ss). Its tail
       mirror's output is 0.109 V above its vdsat at ss (make study-report,
       in the sizing document's Bias section), and
       test_tail_mirror_is_in_saturation_at_ss holds at least 50 mV on the
       committed sizes. The tran bench at ss meets hrr (23.9 dB).
   * - 8
     - The ring-closure rule failed every correct ring.
     - medium
     - Contacts are separate squares and never form a closed loop. A rule
       that asked diffusion, contacts and metal each to be one loop failed a
       correct ring, and the fault entry could not pass on a clean copy.
     - Tap, li1 and met1 must each merge to one polygon with one hole that
       encloses the content. Contacts are checked as rows spanning each
       side, with no gap over two pitches.
     - Covered now by the geometry check's unit tests, which include a
       segment deleted in one layer only, and by the ring_segment_deleted
       fault of prim_sky130, which every sign-off run of make test plants
       and which must make the geometry check fail.
   * - 9
     - The model understated loss at 3 f0, and sign-off could not see a
       wrong km.
     - medium
     - The skin depth is 2.15 um at 1.9 GHz and 1.24 um at 5.7 GHz against
       1.26 um of met5, so Rac/Rdc is about 1.32 and 1.59, and one resistor
       understates the loss at 3 f0 by 17%. A km error of 0.01 moves f2/f1
       by 1.2%, and sign-off simulates whatever km the model states.
     - An R-L ladder per half-winding, fitted at f0 and 3 f0 with current
       crowding. km is the partial-inductance estimate, stated as an
       assumption, and the sizing study shows that the rows hold for km
       within 0.03 of it.
     - Built for the model. The loss above DC now comes from a filament
       solution of the drawn windings, which tests/test_filament.py holds
       against hand figures (the DC limit, a round wire, proximity crowding
       and a doubled filament count). It gives a far smaller rise than the
       closed forms, 1.19 times at 3 f0 for the primary of the transformer
       cell. Shorted loops fitted to it at f0 and 3 f0 carry the rise, the
       inductance shift and a mutual resistance, and
       test_netlist_holds_the_filament_solution runs every signed-off
       transformer's written model in ngspice at 10 MHz, f0 and 3 f0. The
       filament solution moves km by 0.012 at 3 f0 for the transformer cell,
       which is listed as a miss against the 0.01 asked. The sizing study
       moves km by 0.03 either way on the chosen transformer, and both band
       edges and h3h1 hold at the binding corners (the sizing document's
       section on km).
   * - 10
     - The open-loop bench could not break the loop at the gates.
     - medium
     - In the flat extraction of lo_core the gates, their wiring and the Cs
       bank are one net. A break at the gates leaves the bank on the driven
       side and moves the lower resonance up by about 1.7 times.
     - Tian's injection at the bench wires between the transformer model
       and lo_core's gate ports, which keeps the loading on both sides.
     - The loop bench injects at the bench wires, at both gate wires, and
       runs at every corner and both edge codes in every sign-off run. Its
       peak lies 0.35 to 1.86% above the transient frequency, 1.86% at ss
       with every unit off (listed, because it is near the 2%). The check
       in make characterise is not built.
   * - 11
     - The tank Q was well below the planning probe's 8.
     - medium
     - Met5 windings of the needed size give a secondary Q of 6.9 to 10.7 at
       1.9 GHz from DC resistance alone, and the winding resistance rises
       1.385 times at ss. The tank Q falls to 5.2 at f0 and 4.3 at 3 f0 at
       ss, about 0.65 of the probe's swing. A bank Q of 15 at 2 GHz is near
       6 at 5 GHz.
     - The core is sized at ss with every bank unit on. A stretch row
       records the bank unit's Q at 6 GHz.
     - The bank_q_6g row of the primitives is measured in every
       prim_sky130 run (6.39 at ss against 6). The sizing study sizes the
       core at ss with every unit on, where the tran bench starts in 9.9 ns
       with a loop gain of 2.27.
   * - 12
     - The stress figure leaves out gate-source voltage and the bank
       switches.
     - high
     - With VB = 1.1 V and 0.43 V of drain amplitude per side, the gates swing
       2.9 times as far (1.25 V). At the gate peak the gate is at 2.35 V, the
       drain at 0.47 V and the source near 0.3 V. Gate-drain is 1.88 V and
       stays under 1.98 V, but gate-source is 2.05 V and breaks it. The off
       switches of the Cs bank are not measured at all. With the required
       capacitance ratio of 3, at least two thirds of the gate swing (0.83 V)
       reaches the switch drain, which peaks at 2.63 V if its bias path holds
       it at 1.8 V.
     - vmax_v is the largest of \|vgs\|, \|vgd\| and \|vds\| over the core
       pair and every bank switch, at both end codes. The limit stays.
     - The bank unit's bias path (Release 1, built) holds the off switch's
       drain at vb through 100 kOhm, and the bank bench prints it (0.94 to
       1.04 V over the corners with vb at 0.55 vdd). measure.py computes
       vmax_v that way from the tran bench, over the pair and all 40 bank
       switches, and over the buffer pair as well. Row stress is missed at ff
       with every unit off: 2.26 V on the core pair, against the
       specification's 1.98 V (a missed stretch row on the pending list). The
       buffer pair reaches 1.71 V at most.
   * - 13
     - The loop probe reads about -180 degrees at the fundamental wherever the
       loop gain exceeds 2.
     - high
     - Broken at one gate wire, the cross-coupled pair keeps the other
       device's loop closed, so Tian's method reads T / (2 - T). With T = 2.75
       at tt the probe peaked at 3.7 with -183 degrees at 1.891 GHz.
     - Both gate wires are broken and driven antisymmetrically, which reads
       the differential loop gain.
     - measure.py's loop figures and the loop bench at both wires;
       tests/test_measure.py reads T from a probe at both wires and
       T / (2 - T) from a probe at one wire of a known network.
   * - 14
     - The power budget was planned at tt from a DC operating point.
     - high
     - An illustrative core drew 7.49 mW at tt in oscillation against 5.08 mW
       at DC, and 12.05 mW at ff. Scaled to the plan's core, ff reached
       12.4 mW with the buffer.
     - Power is budgeted at ff in oscillation with 10% to spare, and VB comes
       from a replica branch so that the DC current follows ibias.
     - The sizing study held the core under 8.4 mW at ff in oscillation and
       then sized the buffer into the rest. The block draws 10.39 mW at ff in
       oscillation on the schematic (signoff run), under the 10.8 mW budget,
       and the replica holds the DC core current within 5.73 to 6.07 mA over
       the corners (make study-report). The halved tail is caught at tt and
       ff by 1.42 and 2.79 mW and misses 12 mW at ss by 0.44 mW (row 1).
   * - 15
     - The tuning room of a large secondary was not checked at the top band
       edge.
     - medium
     - Reading the secondary's 520 fF as taken whole off the tank's total left
       25 fF of tuning room and a top edge of 1.82 GHz.
     - The model's mapping of the winding capacitance is stated, and a
       geometry that leaves no room for the top edge with every unit off is
       rejected.
     - The transformer model spreads each winding's capacitance to
       substrate as a sixth at each terminal and two thirds at the centre
       tap (tests/test_transformer_model.py). The band plan refuses a
       geometry whose fixed capacitance leaves no room for the top edge at
       ss with every unit off; the tank solver's refusal is held in
       tests/test_tank.py, and the plan's own message has no test.
   * - 16
     - The band's corner allowance used the MIM's 11.5% alone.
     - medium
     - The bank unit's on-capacitance moves by -12.4% at ff, so the plan's tt
       reach left ff with every unit on at 1.773 GHz, short of the 2% margin.
     - The reach is computed from the bank unit's value at each corner.
     - mostrix/lo/devices.py simulates the bank unit's on and off
       capacitance and resistance at each corner, and the band plan uses
       them; f_low at ff is 1.764 GHz on the schematic.
   * - 17
     - Two figures were left over from km = 0.61.
     - low
     - The gate swing is 4.4 times the drain swing lossless at km 0.436, not
       2.9, and a km error of 0.01 moves f2/f1 by 0.69%, not 1.2%.
     - Both figures are regenerated by the sizing code.
     - The sizing document's coupled-tank section takes both from
       mostrix.lo.tank (2.61 and 1.019 times w1 at k = 0.466, 0.76% per
       0.01 of k), held against hand figures in tests/test_tank.py.
   * - 18
     - One buffer tank cannot give 14 dB of rejection at the edge codes.
     - high
     - The fundamentals span 1.575 to 2.209 GHz over the corners and edge
       codes, and their third harmonics 4.73 to 6.63 GHz. One tank at 5.7 GHz
       that moves 2.8% with the MIM corners gives at most 19.5 dB at ff with
       every unit off at unlimited Q and 17.8 dB at Q 6, and the review's
       pair lost 0.6 to 3.3 dB more to compression.
     - The load is double-tuned, the secondary near 5.7 GHz as well as the
       primary, the input swing is set by the coupling caps against the
       pair's gate capacitance, and the compression is budgeted inside hrr.
     - Built on the schematic. transformer_buf is tuned on both windings,
       and the study keeps 23.4 dB of selectivity in the load alone at every
       edge (mostrix/lo/buffer.py, held against a hand solution in
       tests/test_lo_buffer.py). signoff run signoff/lo_sky130.toml gives
       hrr of 23.9 to 28.9 dB at every corner and both edge codes. At the
       drains' swing the pair raises H3/H1 by 0.5 to 4.1 dB instead of
       lowering it, and the load's selectivity plus the pair alone lies
       within 0.41 dB of the tran bench at every corner and code (the sizing
       document's Buffer section).
   * - 19
     - The extracted lo_core is about 2.6 times slower than the budget
       assumed.
     - high
     - Magic extracts every finger as its own device, so the sized lo_core
       becomes 586 MOS instances, 496 of them bank-switch fingers of 4 um,
       and 586 single-finger devices took 18.9 s per 10 ns of transient
       against 0.9 s for the 26 schematic instances.
     - An instance budget of about 250 on the extracted lo_core, with the
       bank switches' fingers drawn wide, transients cut to what each figure
       needs, and the first extracted transient timed before any bench is
       added.
     - Built. Bank switch fingers widen up to 32 um with the weight, so each
       five-bit bank has 18 fingers, and the tail mirror's diode is two
       fingers of 10 um. The extracted lo_core has 288 MOS devices (272
       active fingers and 16 dummies), over the budget of about 250. Its
       first tran, 80 ns at a 2 ps step, took about 2.3 s per simulated ns
       on one core; the bench is now 40 ns at a 5 ps step, 0.9 s per
       simulated ns, and ``signoff run signoff/lo_sky130.toml`` takes
       15.2 minutes on two pinned cores, and the whole ``.ci/run`` 19.3
       minutes (the sizing document, section Extraction and simulation
       time).
   * - 20
     - The trim's stop rule fired on the shift it exists to correct.
     - medium
     - About 0.92 pF sits on each gate net at ss with every unit off, so 19
       fF of wiring per gate net moves f_high by 1%, and the first round of
       the trim on the extraction moves an edge by 1 to 2%, which the plan's
       1% rule stopped.
     - No limit on the first correction. The second round must move each
       edge by less than 0.2%, and the study stops with an error only when
       the padding goes negative or a unit leaves its range.
     - Built. ``make study-trim`` trims the band on lo_core's extraction in
       two rounds, the first with no limit and the second under 0.2%
       (tests/test_trim.py holds 30 fF per gate net converging in two
       rounds and more than the padding stopping with an error). On the
       drawn lo_core the first round moved f_high by 7.8% and f_low by 5.9%
       and the second by 0.006% and 0.026%; trimmed again at the edges that
       the extracted transients called for, the second round moved them by
       0.002% and 0.036% (the sizing document, section Trim and calibration
       on the extraction).
   * - 21
     - Route inductance inside lo_core was never simulated.
     - medium
     - A 50 um drain route 5 to 10 um wide has 0.028 to 0.033 nH, and two
       such routes 50 um apart add 0.046 to 0.057 nH to the differential
       loop, 1.8 to 2.2% of Lp, which moves f2/f1 by -1.1%. The extraction
       is C-only and the model ended at lo_core's ports.
     - The tank routes inside lo_core are in the transformer model, lumped
       at lo_core's ports and computed by the filament solution, and a
       route too short to matter is stated with its figure.
     - Built. lo_core's generator writes its tank routes as drawn, and the
       routed model of transformer_lo, which lo_sky130 simulates, puts them
       in series at lo_core's ports: ROUTE_P_LOOP nH on the drain loop and
       ROUTE_S_LOOP nH on the gate loop at f0. ``make study-routes`` runs the
       tran bench on the extraction with and without them and compares f2/f1,
       h3h1_pct and f_high (the sizing document, section Tank routes).
   * - 22
     - The oscillator transformer's windings leave on two sides.
     - high
     - transformer_lo brings p1, pct and p2 out at the left side and s1, s2
       and sct at the bottom, about 300 um apart, so one pair of tank routes
       is about 300 um long, about 0.3 nH against a 2.6 nH primary, which
       the C-only extraction never sees.
     - The generator gets an option that brings both windings' leads out on
       one side, lo_core sits against it, and every route from a winding to
       lo_core is in the model.
     - Partly built. The generator's leads="one_side" brings p1, p2, s1
       and s2 out on the bottom edge, and the signed-off transformer_lo puts
       each drain terminal 48.6 um from the opposite gate terminal
       (test_leads_on_one_side, the Transformer document, section Leads on
       one side). The routes from the windings to lo_core come into the
       model with the issue that draws lo_core.

Second review
-------------

A second review of the plan worked its cases by reading the plan and the
specification, and nothing was simulated. Case 1 holds for the plan as
written, because the architecture plan (section Benches and figures) defines
vmax_v as gate-drain or drain-source voltage on the core pair only. It is
entered as row 12 with the rule that the tran bench's vmax_v will follow.

The largest voltage on the pair is gate-source, not gate-drain. At the gate
peak the conducting device's source sits below its drain, so the voltage that
the plan leaves out is the larger one.

The bias window for the off switch follows from the 0.83 V swing at its
drain. Held at 1.8 V the drain peaks at 2.63 V. Held at ground it swings to
-0.83 V, which forward-biases the drain junction and, with the gate at 0 V,
turns the switch on in reverse because 0.83 V is above the 0.6 V threshold.
Between 0.83 and 1.15 V the drain stays between ground and 1.98 V, and the
0.9 V core supply lies inside that window. A bank ratio above 3 brings more of
the gate swing to the drain and narrows the window, which the new vmax_v will
show at both end codes.
