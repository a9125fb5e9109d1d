=======================
Primitive gallery
=======================

The gallery holds one cell for each Husaro primitive, judged like a block by
``signoff run signoff/primitives.toml`` with the project's own limits. On the
netlists of the project's own extraction (section 2) the run ends in SIGNOFF
PASS, ``taskset -c 0-3 signoff run signoff/primitives.toml`` at commit a2264d5
on 2026-12-23.

The figures below are of three kinds, and the text names the source of each.
Extracted figures are bench results on the netlist that Magic extracted from
the layout. Apart from section 2, they come from Magic's extraction with the
kit's own tech file, and the own extraction leaves them unchanged, because it
differs only at nets that touch a MiM plate. Those of sections 1 to 7 other than section 3.1, which names its
own run, the DRC and LVS results and the cell sizes come from
``signoff run signoff/primitives.toml`` as ``make check`` ran it on
2026-12-22 in a clean clone of commit 67c73bf, which wrote them to
build/signoff/primitives/spec/values.csv and build/area/NAME.json, and the
run at commit 3012f68 gave the same bench figures. The rings of that commit
keep the kit's spacings to what they surround, so four cells grew by up to
1.5 % against 3012f68. In that run every cell was clean in the kit's KLayout
deck and in Magic's full rules, and matched its schematic in LVS. Schematic figures are
bench results on blocks/primitives/NAME.spice with the kit's tt models, each
made by the test named beside it. Design values are calculations, given with
their inputs.


1 Input device
==============

The cell holds the channel's M1, an nfet_01v8 of 800 um by 0.5 um drawn as 40
two-finger units of 10 um fingers. The units abut on shared source columns, a
two-finger dummy with its gate on the ring sits at each end, and a closed
substrate-tap ring tied to AVSS surrounds the row. Sources and drains are
strapped on met2, and the gates are joined by met1 bars at both ends of the
fingers.

The cell has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 15 15 40

   * - Pin
     - Layer
     - Function
   * - D
     - met2
     - drain
   * - G
     - met2
     - gate
   * - AVSS
     - met2
     - source, body and tap ring

The bench forces 400 uA with the drain at 0.8 V and reads gm from the slope
of the drain current. The limit of 7.0 mS bounds the series noise of M1 with
the 10 pF detector behind the channel's 50 ns CR-RC shaper. For a white
density en, ENC^2 = (e^2/8) en^2 C^2 / (tau q^2), with e = 2.718. The
long-channel density en^2 = 4kT (2/3) / gm gives en = 1.37 nV/sqrt(Hz) at
85 C and 7.0 mS, and so 368 e with C = 10 pF. The kit's model is noisier. An
ngspice .noise run of the bench's circuit on the schematic at tt and 85 C,
with the gate at the 400 uA bias (gm 7.31 mS) and the drain current as
output, gives 2.08 nV/sqrt(Hz) referred to the gate at 100 MHz, or 559 e by
the same formula. Its whole spectrum, flicker noise included, weighted by the
shaper and integrated from 1 kHz to 10 GHz gives 642 e, the figure that the
row's description gives. The run was made on 2026-12-22 at commit 3012f68 from a
scratch deck, which is not committed. The extracted results of the bench are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15

   * - Corner
     - gm at -20 C (mS)
     - gm at 27 C (mS)
     - gm at 85 C (mS)
   * - tt
     - 9.32
     - 8.35
     - 7.30
   * - ss
     - 9.30
     - 8.34
     - 7.29
   * - ff
     - 9.33
     - 8.36
     - 7.31

The cell is clean in the kit's KLayout deck and in Magic's full rules, and
matches its schematic in LVS. Its area is 929.1 um2 (69.21 um by 13.43 um),
with the ring.


2 Feedback capacitors
=====================

Cf and C2 are each one square cap_mim_m3_1 unit, because few large units keep
the perimeter share and the spread at the cap corners small. The unit sides
come from the kit's model C = ca (w + dw)(l + dw) with ca = 2.00 fF/um2 and
dw = 0.15 um. The two units sit in rows of their own inside a ring of ten
dummy units, whose plates are shorted and tied to AVSS. The top plates of both
capacitors join IN on met4, and the bottom plates leave on met3, so that the
IN wiring never runs beside PRE or PHDR.

The drawn values at each cap corner are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 16 16

   * - Capacitor
     - Side (um)
     - Typical (fF)
     - High (fF)
     - Low (fF)
   * - Cf, IN to PRE
     - 9.47
     - 185.09
     - 210.47
     - 161.49
   * - C2, IN to PHDR
     - 7.76
     - 125.14
     - 142.90
     - 108.71

The typical column is the formula. The high and low columns are the bench
run on the schematic at the sections hh (cap high) and ll (cap low) of the
kit's sky130.lib.spice, which set ca to 2.23 and 1.78 fF/um2 and dw to 0.245
and 0.055 um. The runs read 210.470 and 142.898 fF high, 161.492 and
108.712 fF low, and are repeated by
``PYTHONPATH=. python -m pytest tests/test_capacitor.py -k cap_corner``, which
fails when a figure of the table lies more than 1 % from its run.

On the schematic the bench reads 185.09 fF and 125.14 fF, equal to the
formula (test_schematic_simulation_matches_formula in tests/test_capacitor.py).
With the kit's tech file, Magic's extraction puts 8.56 fF between the plates
of a lone 9.47 um kit unit and 5.89 fF between those of a lone 7.76 um unit,
and the bench reads 193.85 fF and 131.21 fF, 4.7 and 4.9 % above the formula.
The coefficients of the kit's Magic tech file, sky130A.tech, give that term by
hand from the unit's shapes, as shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 26 14 14

   * - Term
     - Coefficient (tech file line)
     - 9.47 um unit (fF)
     - 7.76 um unit (fF)
   * - Overlap, met4 top plate over met3
     - 84.03 aF/um2 (5305)
     - 6.928
     - 4.564
   * - Fringe, met4 edges to met3 beside them
     - 70.52 aF/um (5306)
     - 1.230
     - 0.999
   * - Sidewall, top plate to the met4 contact strip
     - 94.0 aF/um at 0.57 um (5273)
     - 0.443
     - 0.360
   * - Sum
     -
     - 8.602
     - 5.923
   * - Magic's extraction, kit's plane order
     -
     - 8.560
     - 5.889

The fringe term takes Magic's fall-off with the reach d of met3 beyond each
met4 edge, 0.6366 atan(0.02 x 84.03 x d), where met3 reaches 0.395 um beyond
three edges and 1.855 um beyond the fourth. The sums lie 0.5 % and 0.6 % above
the extraction. Leaving out the fringe term would miss by 14 to 16 %, and the
sidewall term by 5 to 6 %, so the test holds the sum within 2 %
(``PYTHONPATH=. python -m pytest tests/test_capacitor.py -k tech_file_term``).

The tech file's extraction section orders the planes cap1 (capm) and cap2
after metal5, so Magic counts met4 over met3 through the capm plate that lies
between them. The project therefore extracts with a copy of the tech file
whose planeorder lines put cap1 between metal3 and metal4 and cap2 between
metal4 and metal5 (husaro/extraction.py, build/tech/sky130A.tech). Capm then
shields the overlap under the whole top plate and the fringe out to capm's
edge, 0.195 um beyond each met4 edge. The sidewall term and the fringe beyond
capm's edge stay. The lone units of every size that the blocks use were
extracted both ways and run in the feedback_caps bench on the own netlist
(tests/test_capacitor.py, run on 2026-12-23 at commit a2264d5), with the
results of the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Side (um)
     - Formula (fF)
     - Kit order, plates (fF)
     - Own order, plates (fF)
     - Change (fF)
     - Shielded term (fF)
     - Bench, own (fF)
   * - 9.47 (Cf)
     - 185.089
     - 8.560
     - 1.115
     - 7.444
     - 7.444
     - 186.204 (+0.60 %)
   * - 7.76 (C2)
     - 125.136
     - 5.889
     - 0.905
     - 4.983
     - 4.983
     - 126.041 (+0.72 %)
   * - 12.05 (Cs)
     - 297.680
     - 13.520
     - 1.432
     - 12.087
     - 12.087
     - 299.112 (+0.48 %)
   * - 6.0 (chain)
     - 75.645
     - 3.653
     - 0.689
     - 2.964
     - 2.964
     - 76.334 (+0.91 %)

The change equals the shielded term to within 0.01 %, and each lone unit
reads the kit's formula within 1 %
(``PYTHONPATH=. python -m pytest tests/test_capacitor.py -k lone_unit``). On
the own netlists the gallery's bench reads Cf and C2 as given in the
following table, the same at tt, ss and ff, from
build/signoff/primitives/spec/values.csv of the runs named beside each
column. The two rows were on signoff/pending as 'tool:' rows until then.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Row
     - Limits (fF)
     - Kit's extraction (fF)
     - Own extraction (fF)
     - Own against formula
   * - feedback_cf
     - 183.2 to 186.9
     - 193.854
     - 186.365
     - +0.69 %
   * - restore_c2
     - 123.8 to 126.3
     - 131.209
     - 126.194
     - +0.84 %

The kit's column comes from ``taskset -c 0-3 signoff run`` of the
configuration of commit 6b6879f (the kit's extraction, only the spec check),
and the own column from ``taskset -c 0-3 signoff run
signoff/primitives.toml``, both on 2026-12-23 at commit a2264d5. The same
command at commit 4a19cc5 gave the same values. The array's
wiring adds about 0.16 fF across each capacitor beyond the lone unit. C2 keeps
0.11 fF (0.09 %) of margin to its upper limit. Every other row of the gallery
reads as with the kit's extraction to the last digit printed, and
chain_spread reads 0.478 % against 0.460 %.

The cell is clean in DRC and LVS. Its area is 1988 um2 (39.39 um by 50.48 um),
most of it in the dummy ring.

A net can be the top plate of one capacitor and the bottom plate of another,
as in a series chain. The array then joins that net's met3 and met4 tracks
with via3 on one edge, either on the met3 edge in the east, with its met4
tracks run out to it, or on the met4 edge in the west when the east edge
would cross another net's track. A net that would cross another net on both
edges is refused. The cell capacitor_chain holds three 6 um units in series
from A to D, so that B is joined in the west and C in the east. It is clean in
DRC and LVS. Its bench reads each capacitance from the plate current at
1 MHz, 75.645 fF on the schematic. On the own extraction it reads 76.56,
76.93 and 76.64 fF at tt, ss and ff alike, a spread of 0.478 % against the
1 % limit of the row chain_spread, where the kit's extraction gave 79.56,
79.93 and 79.64 fF and 0.460 % (the bench on build/extracted/NAME.spice and
build/extracted/kit/NAME.spice at commit a2264d5 on 2026-12-23). Each reads
about 0.9 fF over the formula for the sidewall and the fringe beyond capm, and
B to C about 0.3 fF more, because the tracks of B and C run side by side in
the channels on both sides of CB. Its area is 1379.4 um2 (28.98 um by
47.60 um).


3 Current mirror
================

The mirror is drawn on the row primitive. The reference (nfet_01v8, 19.3 um by
2 um, two fingers) sits in the middle of the row and the output (77.2 um, eight
fingers) on both sides of it, all on 9.65 um fingers, with a dummy at each end
whose gate is tied to the substrate ring. A met2 riser joins the reference's
drain to the gate bar.

The bench forces 10 uA into IN with OUT held at 0.7 V, and reports the
distance of Iout/Iin from the 1:4 ratio of the sizes. The extracted results
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 18 18 18

   * - Corner
     - -20 C (%)
     - 27 C (%)
     - 85 C (%)
   * - tt
     - 0.43
     - 0.66
     - 0.87
   * - ss
     - 0.26
     - 0.50
     - 0.73
   * - ff
     - 0.60
     - 0.81
     - 1.02

The error stays below the 2 % limit everywhere. Iout lies above 40 uA,
because OUT at 0.7 V sits above the diode's drain and channel-length
modulation lifts the output current. The cell measures 34.91 um by 11.77 um
(410.8 um2).


3.1 Mirror of 2:3
-----------------

The cell mirror_ratio draws a ratio that no whole number of two-finger units
gives. The reference (nfet_01v8, 57.9 um by 2 um) has six fingers and the
output (86.85 um) nine, on the same 9.65 um fingers as the 1:4 cell. Its row
is BABABBAb, where A and B are two-finger units of the reference and the
output and b is the output's one-finger unit. A unit of one finger ends on
its drain, so it closes the row, and the right dummy sits on OUT. The
schematic lists that dummy (XMD, gate on AVSS) for LVS. The reference's
units take the places that bring the two centroids closest (0.28 of a
finger pitch apart) and of those the ones that alternate most. The pins are
those of the 1:4 cell.

The bench forces 30 uA into IN with OUT held at 0.7 V, so that each
reference finger carries 5 uA as in the 1:4 bench, and reports the distance
of Iout/Iin from the 2:3 ratio of the sizes (row mirror_two_three). On the
schematic at tt and 27 C it reads Iout = 45.29 uA, VIN = 630.8 mV and
0.655 %, the same diode voltage as the 1:4 cell
(tests/test_mirror.py::test_ratio_bench_against_the_schematic). The
extracted results are given in the following table, from
``signoff run signoff/primitives.toml`` at commit 03057bd on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 20 18 18 18

   * - Corner
     - -20 C (%)
     - 27 C (%)
     - 85 C (%)
   * - tt
     - 0.43
     - 0.66
     - 0.87
   * - ss
     - 0.26
     - 0.50
     - 0.73
   * - ff
     - 0.60
     - 0.81
     - 1.02

The error stays below the 2 % limit everywhere. With 10 uA into IN, a third
of the current density of the 1:4 bench, VGS falls, OUT sits further above
the diode's drain and the error reads 1.06 % to 2.07 % after extraction,
2.07 % at ff and 85 C. That run used a copy of the deck with 10 uA in a
scratch configuration of this cell alone, at commit 03057bd on 2026-12-23.
The cell is clean in DRC and LVS in the run above and measures 46.36 um by
11.77 um (545.6 um2).


4 Common-centroid row
=====================

The row draws two equal nfet_01v8 devices (16 um by 1 um, four fingers each)
as ABBA, sharing gate and source, with a dummy at each end whose source and
drain sit on S.

The bench holds both drains at 0.9 V and G at 0.7 V and reports the distance
of I(D1)/I(D2) from the size ratio of 1. After extraction it reads below
1e-9 % at every corner and temperature, because the simulation holds no gradient and no mismatch.
The figure therefore checks only that both devices are drawn and wired alike.
The cell measures 18.33 um by 7.00 um (128.2 um2).

The cell centroid_cross draws the same pair as two rows, AB over BA, one
two-finger unit of each device a row, so that the centroids of both devices
coincide in both directions. Each row has its own substrate ring, since a
dummy's gate pad on the inner side of one ring round both rows could only
reach the ring across the other row, and the rows stand 1.85 um apart, so that
the implants of the two rings keep 0.38 um. Every net is joined between the
rows by a met3 trunk beside them, and the gate bars of both rows by a trunk on
the left. The cross bench is the ABBA bench on this cell. Its figure is below
1e-9 % at every corner and temperature after extraction, for the same reason.
The cell measures 15.86 um by 12.66 um (200.8 um2). Before the rows drew their
gate bars by net, the bar of each unit stood alone, so the cross's gates were
not all joined, and its first sign-off failed LVS on that.


5 Resistor strips
=================

The cell is the channel's bias-filter resistor: 14 res_high_po_0p35 strips of
40 um in series, joined head to tail on met1, with a dummy strip at each side
tied to the substrate ring. Strips are 0.83 um apart, the kit's 0.48 um
spacing. The design value is the kit's tt model at the simulation temperature,
body and heads together, including the model's narrowing of strips under
0.69 um (an effective width of 0.326 um at 0.35 um). It is 570.65 kOhm at
27 C, 558.8 kOhm at -20 C and 589.5 kOhm at 85 C, as husaro/resistor.py
computes it and test_strip_resistance_by_hand and test_channel_filter_value
in tests/test_resistor.py hold it to the hand calculation.

The bench forces 1 uA from A to B. After extraction the distance from the
design value is 0.0 % at tt, 3.24 % at ss and 3.47 % at ff, at each temperature, against the
5 % limit. The process corners move the strips' effective width, and that
shift is left in the figure. The cell measures 14.64 um by 46.88 um
(686.3 um2).


6 MOS capacitor
===============

The cell is the channel's nfet decoupling capacitor, an nfet_01v8 of 96.8 um
by 4 um in ten fingers, with source, drain and body on AVSS inside the
substrate ring.

The bench biases the gate at 1.2 V and reads the capacitance at 10 kHz. Its
design value is the gate capacitance in strong inversion that the kit's model
gives by BSIM4's charge-thickness model (capMod 2), computed by
husaro.moscap from the tt bin and checked term by term in
test_design_value_by_hand of tests/test_moscap.py. The inversion charge lies
0.57 nm below the oxide, which lowers Cox from 8.325 to 7.961 fF/um2, and the
surface potential takes 4.1 % of the gate drive, so the capacitance is
7.684 fF/um2, 7.7 % under Cox. Over 96.8 um by 3.98 um (the length less twice
the bin's dlc) and with the overlap of both edges (cgso = cgdo =
0.2449 fF/um) the design value is 3007.9 fF. Cox W L plus the overlap, 3270.8
fF, would miss the inversion terms.

On the schematic the bench reads 3003.7 fF, 0.14 % under the design value
(test_bench_capacitance_against_design_value). After extraction, in the
sign-off run of 2026-12-22 at the commit that settles the design value, the
cell reads 1.58 % over it at tt, 1.43 % at ss and 1.73 % at ff, against the
5 % limit. The extracted wiring adds about 52 fF. The cell measures 45.75 um
by 13.01 um (594.9 um2).

The cell pfet_capacitor is the pfet form of the primitive, as the channel's
pfet filter capacitors are drawn: pfet_01v8 of 49.68 um by 8 um in six
fingers, its gate on G and its source, drain and body on AVDD, in a filled
n-well ring tied to AVDD. It is built by the same script
(blocks/primitives/mos_capacitor.py pfet_capacitor) and is judged in DRC and
LVS only, since its design value would meet the same charge-centroid term as
the nfet cell's. It measures 53.65 um by 12.65 um (678.7 um2).


7 Follower in a deep n-well pocket
==================================

The cell is the channel's output stage: the lvt follower (nfet_01v8_lvt,
59.04 um by 1 um, six fingers) in an isolated p-well whose tap ring is tied
to OUT, over a deep n-well enclosed by an n-well ring on AVDD, and its sink
(nfet_01v8, 115.8 um by 2 um) outside the pocket in the substrate ring. The
n-well ring overlaps the deep n-well's edge by 0.4 um outside and 1.03 um
inside. Magic extracts the pocket's p-well as its own node, reached through
the tap ring, so the follower's body pin is OUT in the schematic and no well
device appears in LVS.

The bench sets the sink to about 60 uA and IN to about 1.29 V, and reports
the small-signal gain from IN to OUT. After extraction it reads 0.98516 to
0.98594 over every corner and temperature, against the 0.985 minimum. The margin is 0.016 % at
its worst (ff, -20 C). The cell measures 45.12 um by 17.81 um (803.4 um2).

The straps are placed above the devices' bottom edge, so the cell can be
drawn at any height. tests/test_pocket.py draws it 7.3 um up and finds the
same layout moved, with OUT and AVDD on separate nets. The outer edge of the
pocket's n-well is given by rings.pocket_outline() before the pocket is
drawn, and equals the edge that rings.pocket() then draws.


8 Rows of one device
====================

Seven cells draw one device in a row at the sizes that the channel and users
ask for: the kit's least length and width, odd and even finger counts, nfet and
pfet. blocks/primitives/device_rows.py builds each cell from its schematic
(blocks/primitives/NAME.spice), and the cells are given in the following
table. Each is clean in DRC and LVS in ``signoff run signoff/primitives.toml``
of 2026-12-22 at the commit that adds them. The cells have no bench, since a
row of one device has no figure beyond its connections.

.. list-table::
   :header-rows: 1
   :widths: 16 30 20 16

   * - Cell
     - Device
     - Drawn as
     - Size (um)
   * - nfet_short_a
     - nfet_01v8, 2 fingers of 1.3 by 0.15 um
     - one two-finger unit
     - 5.73 by 3.85
   * - nfet_short_aa
     - nfet_01v8, 4 fingers of 1.3 by 0.15 um
     - two two-finger units
     - 6.69 by 3.85
   * - nfet_odd
     - nfet_01v8, 3 fingers of 1.3 by 0.15 um
     - one three-finger unit
     - 6.21 by 3.85
   * - nfet_least
     - nfet_01v8, 2 fingers of 0.42 by 0.15 um
     - straps beside the device
     - 5.73 by 4.37
   * - pfet_row
     - pfet_01v8, 2 fingers of 1.0 by 0.5 um
     - one two-finger unit
     - 9.44 by 5.38
   * - pfet_odd
     - pfet_01v8, 7 fingers of 2.1 by 0.5 um
     - one seven-finger unit
     - 13.39 by 6.48
   * - pfet_least
     - pfet_01v8, 2 fingers of 0.42 by 0.15 um
     - straps beside the device
     - 7.58 by 6.20

Below 0.3 um of length, Magic's generator puts the gate contacts of
neighbouring fingers on opposite sides of the device, whatever the contact
flags ask, and the first finger's contact is at the bottom. A row then draws a
gate bar on both sides for each gate net, each spanning every pad of the net,
and joins the two bars with a met3 riser that lands on each bar through via1
and via2. Two gate nets in one row would share both sides, so such a row is
refused below 0.3 um. A caller that joins the bars itself (the channel's reset
switch) passes join_gates=False.

A unit of odd finger count ends on its drain, so it can only close a pattern.
The right dummy then sits on that drain with its gate on the ring, and it is
drawn mirrored where the last finger's contact is at the bottom, so that
neighbouring contacts still alternate. Such a dummy is not shorted on every
terminal, so it is listed in the schematic (XMD of nfet_odd and pfet_odd).

A row strap is a met2 band across the columns of its net, and the bands of a
row are stacked inside the fingers, each at least 0.32 um high and 0.30 um
apart. A row of two nets takes its straps beside the device where the fingers
are narrower than 0.94 um: each column of the lower net reaches down, and each
of the upper net up, on met2 to a strap beyond the gate bars. A row of three
or more nets cannot cross its straps that way and needs fingers of at least
0.32 N + 0.30 (N - 1) um for N nets, 1.56 um for three. The refusal gives that
width.

Every ring keeps the kit's spacings to the shapes inside it, and may stand
further off than its clearance on a side to do so: a p+ tap ring keeps 0.38 um
from p+ implant inside (0.505 um from its own tap edge), 0.27 um from
diffusion and 0.13 um from n-well, and an n+ tap ring the same to n+ implant
and diffusion. A substrate ring refuses to close round an n-well that holds no
n+ tap, and rings.guard draws the ring that its contents ask for: a filled
n-well ring tied to the supply round p+ diffusion, else a substrate ring. The
pfet cells hold that n-well ring on AVDD inside a substrate ring on AVSS.


9 Parts with routing or an array above them
===========================================

Three cells show the channel's ways of laying wiring and parts over a part of
the gallery. The first two are clean in the kit's DRC decks and match their
schematics in LVS in ``signoff run signoff/primitives.toml`` at commit 4943cbe
on 2026-12-23, which ends in SIGNOFF PASS with them, and grid_over_mirror in
``signoff run signoff/primitives.toml -j 1`` at commit ebc6b95 on 2026-12-24,
which ends in SIGNOFF PASS. None has a bench.

tracks_over_mirror is the 1:4 mirror of section 3 as its builder draws it,
411.42 um2, with its three nets routed by husaro.routing: each pin on the
mirror's left edge takes a via stack up to met4 and a met4 run to a met3 track
of its net, and the three tracks lie over the middle of the mirror, across its
gates. The ports are labelled on the tracks. tests/test_over_parts.py checks
that every track crosses a gate and carries its port's label.

array_over_strips is the Cf and C2 array of section 2 above forty strips of
section 5 (40 um each, in series from A to B), on an AVSS met2 plane that lies
under every plate and joins the strips' ring and the array's dummy net. The
strips' ends leave on met2 above the array. The cell takes 39.39 um by
54.91 um, 2 162.7 um2, where the two parts side by side would take about
3 800 um2. The plate verdict of the guard check (README, section 5) passes on
it: the 149.9 um2 of plates of IN lie over AVSS met2 with no met1 or met2 of
another net under them.

grid_over_mirror is tracks_over_mirror with an AVSS grid over it, drawn by
husaro.grid as the channel's supply grid is: met3 straps 2 um wide every 4 um
up the cell, each landing on the mirror's AVSS met2 with via2 cuts, and met4
straps every 4 um across it, each joined to the met3 straps by via3 cuts. The
straps keep the kit's spacing from the tracks, runs and via stacks of the
three nets. The cell keeps the mirror's 411.42 um2 and holds six met3 and two
met4 straps with 235 cuts. tests/test_over_parts.py checks that every strap
lies on the net of the AVSS port and that the straps cross the gates.
tests/test_grid.py holds the grid's own cases: a strap that lands on its own
rail and not on another net's, a strap with nothing of its net below (not
drawn), another net's metal 0.29 and 0.31 um from the strap (0.39 and 0.41 um
for wide metal), a met4 strap tied only to its own met3, cuts kept clear of
cuts already drawn, a landing on met1 through a met2 pad, and a strap as wide
as wide metal, on another layer, or of a supply with no pin (refused).
