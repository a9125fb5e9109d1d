=======================
Primitive gallery
=======================

The gallery holds one cell for each Husaro primitive, signed off like a block
by ``signoff run signoff/primitives.toml`` with the project's own limits. Two
cells are built so far, the channel's input transistor and its feedback and
restore capacitors. Every figure below comes from the sign-off run of
2026-12-22 in a clean clone of commit 2d7c724, on the netlist that Magic
extracted from the layout. The run on commit c8c4c7b gave the same figures.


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
