=====================
Channel layout record
=====================

The channel's layout is assembled by blocks/csa_channel/layout.py from seven
parts. Every part reads its device sizes from the xschem netlist of the
channel, and every device is drawn by Magic's sky130 generators. The layout is
clean in DRC and LVS, and after extraction it meets every binding row of the
specification but the area at every locked corner and temperature. The
figures of the schematic are given in the channel schematic record.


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


2 Sign-off after extraction
===========================

`signoff run signoff/csa_channel.toml` on 2026-12-22, at the commit that adds
this section, found the layout clean in DRC (the kit's KLayout deck and
Magic's rules) and in LVS (netgen matched 35 devices and every port
uniquely), and measured every row on the netlist that Magic extracted with
coupling capacitance ("c"). The schematic holds three dummies that the layout
needs (XMCD, XMRD and XDMLC), because their source and drain sit on a signal
net. The worst value of each row is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 18 12

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - gain
     - 4.59 to 6.21 mV/fC
     - 4.861 mV/fC
     - ff, 85 C
     - 5.9 %
   * - rise_time
     - 60 ns
     - 7.91 ns
     - ss, 85 C, 20 fC
     - 87 %
   * - enc
     - 2000 e
     - 867.0 e
     - ff, 85 C
     - 57 %
   * - reset_recovery
     - 5 mV
     - 1.605 mV
     - ff, -20 C
     - 68 %
   * - current
     - 600 uA
     - 478.7 uA
     - ff, 85 C
     - 20 %
   * - area
     - 20 000 um2
     - 38 174 um2
     - layout
     - missed
   * - inl (stretch)
     - 1 %
     - 0.165 %
     - ss, 85 C
     - 83 %

Every binding row but the area is met at every corner and temperature. ENC
stays under the 1000 e goal at 85 C and the current under the 500 uA goal, but
the gain keeps only 5.9 % of margin at ff and 85 C, short of the 10 % goal.
The values at each corner and temperature are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 12 12 14 12 10

   * - Corner
     - Temp (C)
     - Gain (mV/fC)
     - Rise (ns)
     - ENC (e)
     - Recovery (mV)
     - Current (uA)
     - INL (%)
   * - tt
     - -20
     - 4.876
     - 6.29
     - 686.1
     - 1.093
     - 471.0
     - 0.109
   * - tt
     - 27
     - 4.875
     - 6.92
     - 761.5
     - 0.802
     - 474.4
     - 0.123
   * - tt
     - 85
     - 4.871
     - 7.87
     - 863.2
     - 1.159
     - 476.3
     - 0.161
   * - ss
     - -20
     - 4.883
     - 6.34
     - 682.7
     - 0.112
     - 468.9
     - 0.102
   * - ss
     - 27
     - 4.882
     - 6.98
     - 757.9
     - 0.238
     - 472.1
     - 0.115
   * - ss
     - 85
     - 4.878
     - 7.91
     - 858.9
     - 1.034
     - 473.9
     - 0.165
   * - ff
     - -20
     - 4.867
     - 6.32
     - 689.4
     - 1.605
     - 473.0
     - 0.116
   * - ff
     - 27
     - 4.866
     - 6.94
     - 764.9
     - 1.412
     - 476.5
     - 0.131
   * - ff
     - 85
     - 4.861
     - 7.88
     - 867.0
     - 1.404
     - 478.7
     - 0.160

The noise bench's post script, run again on the logs of that sign-off run
with the fingers gathered under the schematic's instances, gives at tt and
27 C: M1 688.8 e rms (81.8 % of the noise power), the split source 191.0 e
(6.3 %), the load 181.3 e (5.7 %), the cascode gate diode 113.1 e (2.2 %) and
the reference diode 77.9 e (1.0 %).

The gain falls by about 6.4 % from the schematic's 5.21 mV/fC at tt and 27 C. The extraction puts
11.2 fF of wiring between IN and PRE, of which about 8.6 fF is the capm term
that Magic's extraction adds beside the Cf unit (signoff/pending,
primitives:spec:feedback_cf). The rest is 36 fF between IN and M1's drain
inside the input device and smaller couplings to PHDR and PRST. An earlier
routing ran the IN track beside IBIAS and both ends of a long bridge, which
put 36 fF between IN and PRE and dropped the gain to 4.34 mV/fC. The IN track
now runs on the left only, between the AVSS and AVDD tracks.

The layout measures 128.67 um by 296.68 um, 38 174 um2, against the
20 000 um2 limit and the 12 000 um2 goal. The pfet part alone takes 8 913 um2,
and the routing channels and the gaps between shelves take most of the rest.
The area row stays on signoff/pending.


3 Open work
===========

The following items are not done yet.

- The parts must be packed more tightly and routed over the cells, to bring
  the area under 20 000 um2. The IN wiring has no metal shield yet.
- The benches hold their operating-point window on the current from vdd
  (440 to 550 uA), because Magic's extraction renumbers M1's fingers and
  their current cannot be read by name.
- The noise bench has not been run with "rc" extraction.
