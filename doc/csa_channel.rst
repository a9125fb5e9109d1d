==========================
Charge-sensitive channel
==========================

The channel's layout is assembled by blocks/csa_channel/layout.py from seven
parts. Every part reads its device sizes from the xschem netlist of the
channel, and every device is drawn by Magic's sky130 generators. The layout is
clean in DRC and LVS, but it is not yet in the channel's sign-off
configuration, so no row of the specification has been measured after
extraction. The figures of the schematic are given in the channel schematic
record.


1 Parts
=======

Five parts are built by the builders of the primitive gallery, each from a
subcircuit that layout.py writes from the channel's own instance lines. The
other two are drawn for the channel alone. The parts are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 18 30 40

   * - Part
     - Builder
     - Devices
   * - input
     - input device
     - M1, 80 fingers of 10 um in a substrate ring
   * - caps
     - feedback capacitors
     - Cf and C2 in a ring of dummy units
   * - split_filter, load_filter
     - resistor strips
     - 14 res_high_po strips each, VBP to VBPF and VBL to VBLF
   * - follower
     - follower in a deep n-well pocket
     - the lvt follower and its sink
   * - bias
     - blocks/csa_channel/bias_nfet.py
     - the nfet mirror from IBIAS, the cascode XMC, the reset switch, the
       cascode gate diode and its capacitor
   * - pfet
     - blocks/csa_channel/pfet_section.py
     - the split source and its diode, the load, the pfet cascode, their
       diodes and the three pfet capacitors, in one n-well on AVDD

The parts are placed on shelves, one above the other. Each pin leaves its
part by a short stub, climbs to met4 and runs to a met3 track of its net in a
routing channel on the left or the right of the shelves. Nets with tracks on
both sides are joined on met4 above the top shelf. The seven ports are
labelled on their met3 tracks.


2 Checks
========

`signoff run` on a scratch configuration that holds only the channel cell,
with `--only drc,lvs`, passed both checks on 2026-12-22 at the commit that
adds this record. Netgen matched 35 devices and every port uniquely. The
schematic holds three dummies that the layout needs (XMCD, XMRD and XDMLC),
because their source and drain sit on a signal net.

The layout measures 128.67 um by 296.68 um, 38 174 um2, against the 20 000 um2
limit and the 12 000 um2 goal. The pfet part alone takes 8 913 um2, and the
routing channels and the gaps between shelves take most of the rest. The
area row stays on signoff/pending.


3 Open work
===========

The following items keep the layout out of the sign-off configuration.

- Every channel bench reads M1's current by its schematic name, which Magic's
  extraction renumbers, so the benches must hold their operating-point
  window another way before the rows can be measured after extraction.
- The parts must be packed more tightly and routed over the cells, to bring
  the area under 20 000 um2.
- The extracted runs, the noise bench with "rc" extraction and the time of
  each extracted bench are not made yet.
