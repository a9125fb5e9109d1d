=======================
Primitive gallery
=======================

The gallery holds one cell for each Husaro primitive, signed off like a block
by ``signoff run signoff/primitives.toml`` with the project's own limits. Every
figure below was measured on the netlist that Magic extracted from the layout.
The figures of sections 1 and 2 come from the sign-off run of 2026-12-22 in a
clean clone of commit 2d7c724 (the run on commit c8c4c7b gave the same
figures), and those of sections 3 to 7 from the sign-off run of 2026-12-22 at
the commit that adds them. Every cell is clean in the kit's KLayout deck and
in Magic's full rules, and matches its schematic in LVS.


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
of the drain current. The limit of 7.0 mS keeps the white series noise of M1
near 650 e at 85 C with the 10 pF detector. The results are given in the
following table.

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
matches its schematic in LVS. Its area is 915.2 um2 (69.21 um by 13.23 um),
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

A schematic-level simulation of the bench with the kit's typical models gives
185.09 fF and 125.14 fF, equal to the formula. After extraction the bench
reads 193.85 fF and 131.21 fF. Magic's sky130 extraction counts the met4 top
plate as coupled to the met3 bottom plate through the capm plate that
shields it, which adds 8.56 fF beside a lone 9.47 um kit unit and about
5.9 fF beside a lone 7.76 um unit. With that term added to the formula, the
extracted values agree within 1 %, so the wiring of the array adds about
0.2 fF across each capacitor. Both rows stand on signoff/pending as tool
items until the extraction is mended or the project signs off on its own
extraction.

The cell is clean in DRC and LVS. Its area is 1988 um2 (39.39 um by 50.48 um),
most of it in the dummy ring.


3 Current mirror
================

The mirror is drawn on the row primitive. The reference (nfet_01v8, 19.3 um by
2 um, two fingers) sits in the middle of the row and the output (77.2 um, eight
fingers) on both sides of it, all on 9.65 um fingers, with a dummy at each end
whose gate is tied to the substrate ring. A met2 riser joins the reference's
drain to the gate bar.

The bench forces 10 uA into IN with OUT held at 0.7 V, and reports the
distance of Iout/Iin from the 1:4 ratio of the sizes. The results are given
in the following table.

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
modulation lifts the output current. The cell measures 34.91 um by 11.67 um
(407.3 um2).


4 Common-centroid row
=====================

The row draws two equal nfet_01v8 devices (16 um by 1 um, four fingers each)
as ABBA, sharing gate and source, with a dummy at each end whose source and
drain sit on S. A two-row cross (AB over BA) is built by the same module and
tested for its centroids, but it is not a gallery cell and has not been
through DRC or LVS.

The bench holds both drains at 0.9 V and G at 0.7 V and reports the distance
of I(D1)/I(D2) from the size ratio of 1. It reads below 1e-9 % at every corner
and temperature, because the simulation holds no gradient and no mismatch.
The figure therefore checks only that both devices are drawn and wired alike.
The cell measures 18.33 um by 6.90 um (126.4 um2).


5 Resistor strips
=================

The cell is the channel's bias-filter resistor: 14 res_high_po_0p35 strips of
40 um in series, joined head to tail on met1, with a dummy strip at each side
tied to the substrate ring. Strips are 0.83 um apart, the kit's 0.48 um
spacing. The design value is the kit's tt model at the simulation temperature,
body and heads together, including the model's narrowing of strips under
0.69 um (an effective width of 0.326 um at 0.35 um). It is 570.65 kOhm at
27 C, 558.8 kOhm at -20 C and 589.5 kOhm at 85 C.

The bench forces 1 uA from A to B. The distance from the design value is
0.0 % at tt, 3.24 % at ss and 3.47 % at ff, at each temperature, against the
5 % limit. The process corners move the strips' effective width, and that
shift is left in the figure. The cell measures 14.59 um by 46.83 um
(683.2 um2).


6 MOS capacitor
===============

The cell is the channel's nfet decoupling capacitor, an nfet_01v8 of 96.8 um
by 4 um in ten fingers, with source, drain and body on AVSS inside the
substrate ring. The pfet kind, in an n-well with its own n-tap ring, is built
by the same module and is clean in DRC and LVS as a test build, but it is not
a gallery cell.

The design value is Cox W L plus the overlap of both edges, 3270.8 fF, from
the kit's tt model (toxe 4.148 nm, Cox 8.325 fF/um2, cgso = cgdo =
0.2449 fF/um). The bench biases the gate at 1.2 V and reads the capacitance at
10 kHz. It reads 6.58 % below the design value at tt, 6.72 % at ss and 6.45 %
at ff, against the 5 % limit. On the schematic it reads 3003.7 fF, 8.2 %
below. The kit's model uses capMod 2, whose charge-centroid term lowers the
capacitance in inversion below Cox, and the extracted wiring adds about 52 fF.
The row stays on signoff/pending. The channel's sizing takes the capacitance
from the gm/ID tables, which hold the same model, so the filter corners it
computes are not affected. The cell measures 45.75 um by 13.01 um (594.9 um2).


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
the small-signal gain from IN to OUT. It reads 0.98516 to 0.98595 over every
corner and temperature, against the 0.985 minimum. The margin is 0.016 % at
its worst (ff, -20 C). The cell measures 45.12 um by 17.81 um (803.4 um2).
