=====================
Channel layout record
=====================

The channel's layout is assembled by blocks/csa_channel/layout.py from seven
parts. Every part reads its device sizes from the xschem netlist of the
channel, and every device is drawn by Magic's sky130 generators. The layout is
clean in DRC and LVS, and after extraction it meets every binding row of the
specification at every locked corner and temperature, the area since the
floorplan of section 2.3. It is
signed off on the project's own extraction, whose MiM planes lie in order
(section 2.1). The figures of the schematic are given in the channel schematic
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

The parts stand in two columns 2 um apart. The first holds, bottom up, the
input device, the bias part, the feedback capacitors between the two filters,
and the follower. The second holds the pfet part alone, 85 um wide at most.
The nets are routed over the parts by the library's router (husaro.routing):
each net takes a met3 track up and down over the parts, and each pin a via
stack where its label lies and a met4 run across to its track. A run that
would meet another net's met4 climbs to a free height on a short met3 jog
beside its pin. Every shape is checked against the metal of other nets before
it is drawn, with the wide-metal spacing beside metal over 3 um wide and
1.34 um of keep-out round the MiM plates on met3. The left pins of the first
column take tracks in a band over that column's left edge, and the other pins
take tracks in a band over the seam between the columns. A net with pins in
both bands has a track in each, joined by a met4 bridge in a strip under the
parts, one height a net. The seven ports are labelled on their met3 tracks.

An AVSS met2 plane lies under the Cf and C2 array, so that no wire couples
into the plates of IN from below. Every wire of IN that the channel draws
(its via stacks, runs and track) lies under a met5 shield, which reaches down
to a via stack on AVSS's track at a height that IN's track spans too.
tests/test_channel_layout.py checks that the shield covers each of those wires
and is one net with the AVSS track, and that the plane lies under every plate.


2 Sign-off after extraction
===========================

The figures of this section before section 2.1 come from Magic's extraction
with the kit's tech file. `signoff run signoff/csa_channel.toml` on 2026-12-22
in a clean clone of commit c87397a, whose layout is attempt 4 below with the shield of section 1,
found the layout clean in DRC (the kit's KLayout deck
and Magic's rules) and in LVS (netgen matched every device and port uniquely),
and measured every row on the netlist that Magic extracted with coupling
capacitance ("c"). The schematic holds three dummies that the layout needs
(XMCD, XMRD and XDMLC), because their source and drain sit on a signal net.

The current and the recovery were measured again by ``taskset -c 6,7 signoff
run signoff/csa_channel.toml`` on 2026-12-23 at commit 5d2e700, whose layout
code is that of c87397a, and their values in both tables come from that run,
in which every other row reads as in the earlier one. The current row is the
greater of two states of the supply bench. In reset (an .op with PRST high)
the follower's sink is out of saturation. In acquisition, read as the mean
from 100 to 130 ns after a reset with no charge, the channel draws 7.9 to
14.2 uA more, so acquisition gives the row at every corner and temperature.
The recovery is the largest distance of OUT from its baseline between 100 ns
after the reset of cycle 4 and the second sample, 130 ns into that cycle. At
ss, at -20 and 27 C, that distance lies later than 100 ns and reads 0.362 and
0.583 mV, against 0.264 and 0.495 mV at the single point that the bench read
before. Each bench holds back its figure when an operating point leaves its
window. Every figure of this record is measured with IBIAS fed by an ideal
10 uA source, PHDR driven as the channel schematic record gives (section 1)
and nothing on OUT. A sampling cell on OUT raises the recovery when it is
written while it still holds a lower level, because its write switches close
at 14 ns, after the reset. The worst value of each row is given in the
following table.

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
     - 4.900 mV/fC
     - ff, 85 C
     - 6.8 %
   * - rise_time
     - 60 ns
     - 6.79 ns
     - ss, 85 C, 20 fC
     - 89 %
   * - enc
     - 2000 e
     - 872.9 e
     - ff, 85 C
     - 56 %
   * - reset_recovery
     - 5 mV
     - 1.319 mV
     - ff, 85 C
     - 74 %
   * - current
     - 600 uA
     - 490.8 uA
     - ff, 85 C
     - 18 %
   * - area
     - 20 000 um2
     - 23 404 um2
     - layout
     - missed
   * - inl (stretch)
     - 1 %
     - 0.180 %
     - ss, 85 C
     - 82 %

Every binding row but the area is met at every corner and temperature. ENC
stays under the 1000 e goal at 85 C and the current under the 500 uA goal, but
the gain keeps only 6.8 % of margin at ff and 85 C, short of the 10 % goal.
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
     - 4.913
     - 5.39
     - 689.8
     - 0.798
     - 479.3
     - 0.105
   * - tt
     - 27
     - 4.913
     - 5.92
     - 766.2
     - 0.553
     - 484.4
     - 0.121
   * - tt
     - 85
     - 4.910
     - 6.75
     - 869.3
     - 0.935
     - 489.4
     - 0.172
   * - ss
     - -20
     - 4.920
     - 5.44
     - 686.6
     - 0.362
     - 477.8
     - 0.099
   * - ss
     - 27
     - 4.920
     - 5.98
     - 762.8
     - 0.583
     - 483.0
     - 0.115
   * - ss
     - 85
     - 4.917
     - 6.79
     - 865.2
     - 0.578
     - 488.1
     - 0.180
   * - ff
     - -20
     - 4.904
     - 5.41
     - 693.0
     - 1.303
     - 480.9
     - 0.113
   * - ff
     - 27
     - 4.904
     - 5.94
     - 769.4
     - 1.187
     - 485.9
     - 0.128
   * - ff
     - 85
     - 4.900
     - 6.75
     - 872.9
     - 1.319
     - 490.8
     - 0.169

The noise bench's post script, which gathers the extracted fingers and the
strips of each filter under the schematic's instances, gives at tt and 27 C in
that run: M1 693.1 e rms
(81.8 % of the noise power), the split source 192.6 e (6.3 %), the load
182.8 e (5.7 %), the cascode gate diode 113.2 e (2.2 %) and the reference
diode 78.0 e (1.0 %).

With wire resistance extracted too ("rc", 52 786 resistors), ENC at tt and
27 C reads 807.8 e against 765.3 e with "c", 5.6 % more. The figure comes from
one ngspice run outside CI on the layout of commit 72dada0: the noise deck
that signoff wrote for that point, with its transient replaced by the two
figures the transient gives on the "c" netlist (OUT at 0.7595 V before the
pulse, 0.2869 uV at the shaper's peak per electron), on the netlist of
``signoff run`` with ``parasitics = "rc"``. The same short deck on the "c"
netlist gives 765.27 e, as the full deck does. The short deck takes 4.7
minutes on one core; the full deck on the "rc" netlist was stopped after 37
minutes in an earlier session. Scaled by the same 5.6 %, the worst "c" figure
(872.9 e at ff and 85 C) would be about 922 e, inside the 1000 e goal. The
noise bench's post script cannot gather the fingers of the "rc" netlist under
the schematic's instances, because the resistors split every net, so its
contributions were not divided there. The script stops with an error on any
device that it cannot name after exactly one instance of the schematic, and
when the run's netlist is missing beside its log.

The gain falls by about 5.8 % from the schematic's 5.21 mV/fC at tt and 27 C.
Of the 10.49 fF that the kit's extraction puts between IN and PRE, 7.44 fF is
the term that Magic counts through the capm plate beside the Cf unit, which
the own extraction leaves out (section 2.1). The rest is the coupling between IN and M1's
drain inside the input device and smaller couplings to PHDR and PRST. An
earlier routing ran the IN track beside IBIAS and both ends of a long bridge,
which put 36 fF between IN and PRE and dropped the gain to 4.34 mV/fC.

The layout measures 168.69 um by 138.74 um, 23 404 um2, against the
20 000 um2 limit and the 12 000 um2 goal. The parts alone take 15 700 um2
(the pfet part 8 880 um2, the feedback capacitors 1 990 um2, the bias part
1 270 um2, the two filters 1 370 um2, the follower 1 290 um2 and the input
device 930 um2, each the box of the part as the layout script places it on
2026-12-23; the follower is wider here than the gallery's 800 um2 cell,
because it is drawn at the channel's sizes), so the limit leaves 4 300 um2
for the gaps, the two routing channels and the pins, 27 % of the parts, where
the layout now takes 7 700 um2. The attempts so far are
given in the following table, each measured by the area report of the
layout run. Signoff's area row reads the same figure for attempts 1, 3 and 4.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20

   * - Attempt
     - Floorplan
     - Area
   * - 1
     - parts on five shelves in one column, a routing channel on each side,
       tracks 1.2 um apart
     - 38 242 um2
   * - 2
     - two columns, the pfet part 58 um wide in the second, its pins facing
       a channel between the columns
     - 29 544 um2
   * - 3
     - as 2, the pfet part 70 um wide, tracks and runs 0.9 um apart, climbs
       staggered only beside close pins
     - 24 711 um2
   * - 4
     - as 3, the bridges just above the first column, which is 20 um
       shorter than the pfet part
     - 23 404 um2

The limit is not reached by packing alone. The remaining waste is the two
channels (about 4 100 um2), the top of the first column, which holds only the
bridges, and the empty ends of the pfet part's shorter rows. The following
estimate, made on 2026-12-23 from the part boxes and tracks of attempt 4 as
the layout script places them and not from a drawn layout, shows how far
packing within this floorplan can go.

- With every pin of the first column facing the middle channel, the left
  channel (9.65 um) and the bridges go, and the middle channel takes three
  more tracks (IN, OUT and PRST, 2.7 um): 161.7 um by 138.74 um, about
  22 400 um2.
- In the pfet part, the rows of XMP5 and XMPC side by side save 4.1 um of
  height, XCS on one line of seven 17.2 um fingers about 2.9 um, and XCL on
  one line of six 27.6 um fingers about 3.9 um, the same W L in each: the
  part falls to about 127.8 um, above the first column's 118.1 um, for about
  20 700 um2 in all.

Packing alone thus stays about 3 % above the limit, and routing over the
parts, which removes most of the middle channel's 18.4 um, is the step that
can reach it. The area row stays on signoff/pending with its best figure.


2.1 Sign-off on the own extraction
----------------------------------

The configuration names build/extracted/csa_channel.spice, which
husaro/extraction.py writes with the MiM planes in order (README, section 2).
Against the kit's extraction it differs at eight pairs of nets, each at a MiM
plate: IN to PRE loses 7.484 fF (10.492 to 3.009 fF) against the 7.444 fF
shielded term of the 9.47 um unit, IN to PHDR loses 5.016 fF (6.073 to
1.057 fF) against 4.983 fF, and the six other pairs move by 0.0002 to 0.174 fF
(``make check-extraction`` at commit 5b07120 on 2026-12-23).

``taskset -c 0-3 signoff run signoff/csa_channel.toml`` at commit 5b07120 on
2026-12-23 ends in SIGNOFF OPEN on the area and on the two half-width faults
only. The same command at commit 4a19cc5, whose extraction writes its
couplings in a fixed order, gave the same values, with the spec check in
215 s and the fault check in 142 s on four cores. The kit's figures come from ``taskset -c 0-3 signoff run`` of the
configuration of commit 6b6879f, which names no extracted netlist, with only
the spec check, on the same day and layout. They equal those of section 2.
The values at each corner and temperature on the own extraction are given in
the following table, from build/signoff/csa_channel/spec/values.csv, with the
rise time at 20 fC and 120 fC.

.. list-table::
   :header-rows: 1
   :widths: 8 8 12 10 10 10 12 12 10

   * - Corner
     - Temp (C)
     - Gain (mV/fC)
     - Rise, 20 fC (ns)
     - Rise, 120 fC (ns)
     - ENC (e)
     - Recovery (mV)
     - Current (uA)
     - INL (%)
   * - tt
     - -20
     - 5.105
     - 5.49
     - 5.51
     - 688.4
     - 0.878
     - 479.3
     - 0.114
   * - tt
     - 27
     - 5.105
     - 6.02
     - 6.08
     - 764.6
     - 0.612
     - 484.4
     - 0.138
   * - tt
     - 85
     - 5.102
     - 6.80
     - 6.95
     - 867.3
     - 0.966
     - 489.4
     - 0.227
   * - ss
     - -20
     - 5.113
     - 5.54
     - 5.49
     - 685.2
     - 0.335
     - 477.8
     - 0.108
   * - ss
     - 27
     - 5.113
     - 6.10
     - 6.07
     - 761.1
     - 0.619
     - 483.0
     - 0.144
   * - ss
     - 85
     - 5.109
     - 6.92
     - 6.96
     - 863.1
     - 0.526
     - 488.1
     - 0.247
   * - ff
     - -20
     - 5.095
     - 5.47
     - 5.53
     - 691.7
     - 1.423
     - 480.9
     - 0.121
   * - ff
     - 27
     - 5.095
     - 5.98
     - 6.09
     - 767.9
     - 1.293
     - 485.9
     - 0.141
   * - ff
     - 85
     - 5.092
     - 6.73
     - 6.94
     - 871.0
     - 1.398
     - 490.8
     - 0.215

The range of each row on both extractions is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 22 22 16

   * - Row
     - Limit
     - Kit's extraction
     - Own extraction
     - Change
   * - gain
     - 4.59 to 6.21 mV/fC
     - 4.900 to 4.920
     - 5.092 to 5.113
     - +3.9 %
   * - rise_time
     - 60 ns
     - 5.35 to 6.79
     - 5.47 to 6.96
     - +1.8 to +3.0 %
   * - enc
     - 2000 e
     - 686.6 to 872.9
     - 685.2 to 871.0
     - -0.2 %
   * - reset_recovery
     - 5 mV
     - 0.362 to 1.319
     - 0.335 to 1.423
     - -9 to +11 %
   * - current
     - 600 uA
     - 477.8 to 490.8
     - 477.8 to 490.8
     - 0
   * - inl (stretch)
     - 1 %
     - 0.099 to 0.180
     - 0.108 to 0.247
     - +7 to +37 %

The gain rises by 3.9 % at every corner and temperature, because the
effective Cf falls from 185.09 + 10.49 fF to 185.09 + 3.01 fF. The worst gain
(5.092 mV/fC at ff and 85 C) keeps 10.9 % of margin to its lower limit, above
the 10 % goal. The whole plate term of 8.6 fF would have raised the gain by
about 4.6 %, but the sidewall to the unit's contact strip and the fringe
beyond capm's edge (1.16 fF for the lone unit) stay in the own extraction, as
they do in silicon. The worst rise time moves to 120 fC at ss and 85 C (6.96 ns). The
larger output step raises the INL and the recovery at most corners, and both
stay far inside their limits. At tt and 27 C the noise script names the same
five contributors as in section 2 (M1 691.8 e rms, 81.9 % of the noise power;
the split source 192.2 e; the load 182.4 e; the cascode gate diode 113.2 e;
the reference diode 76.1 e).


2.2 Sign-off after the crossing mends
-------------------------------------

The crossing study (crossing study record, section 4) biased the cascode
gates at 20 uA, set AVDD - PL to 0.15 V and sized the reset switch for the
low supply. ``signoff run signoff/csa_channel.toml`` on 2026-12-23, run on the
schematic and layout of commit a2ec464 before they were committed, gives
SIGNOFF OPEN on the area and the two half-width faults only, and the values
at each corner and temperature in the following table. The kept crossing
reset_recovery_slow_hot_low, added after that run, reads 1.01 mV at ss, 85 C
and 1.62 V in ``make crossings`` at commit a2ec464.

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
     - 5.127
     - 5.55
     - 723.5
     - 0.484
     - 504.6
     - 0.052
   * - tt
     - 27
     - 5.129
     - 6.06
     - 796.1
     - 0.092
     - 510.2
     - 0.076
   * - tt
     - 85
     - 5.128
     - 6.88
     - 894.2
     - 0.128
     - 515.7
     - 0.122
   * - ss
     - -20
     - 5.132
     - 5.52
     - 724.6
     - 0.086
     - 503.1
     - 0.052
   * - ss
     - 27
     - 5.133
     - 6.04
     - 796.9
     - 0.510
     - 508.9
     - 0.078
   * - ss
     - 85
     - 5.133
     - 6.88
     - 894.8
     - 0.188
     - 514.4
     - 0.130
   * - ff
     - -20
     - 5.121
     - 5.60
     - 723.7
     - 0.566
     - 506.1
     - 0.053
   * - ff
     - 27
     - 5.123
     - 6.10
     - 796.2
     - 0.207
     - 511.6
     - 0.074
   * - ff
     - 85
     - 5.123
     - 6.89
     - 894.5
     - 0.192
     - 517.0
     - 0.116

The gain keeps 11.6 % of margin to its lower limit at the worst point (ff,
-20 C), above the project's goal of 10 %. ENC stays under the 1000 e goal at
85 C. The current now exceeds the 500 uA goal of the plan's operating point by
up to 17 uA, because the two cascode gate diodes draw 30 uA more, and keeps
14 % of the 600 uA limit. The layout takes 25 071 um2 (168.69 um by
148.62 um).


2.3 Floorplan over the parts
----------------------------

The floorplan of section 1 routes the nets over the parts, and the pfet part
is drawn 85 um wide with XMLC beside the first XCS line and XMP5 beside XCPC,
so that the two columns stand at about one height (design review, section 8,
with the parts' footprints). Its attempts continue the table of section 2, in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20

   * - Attempt
     - Floorplan
     - Area
   * - 5
     - as 4 after the crossing mends, which made the parts larger
     - 25 071 um2
   * - 6
     - two columns 2 um apart, the nets on tracks over the parts and bridged
       under them, the pfet part 85 um wide with two lone rows beside other
       groups, the array between the filters on an AVSS met2 plane
     - 17 893 um2

The channel measures 159.88 um by 111.92 um, 17 893 um2 against the
20 000 um2 limit: 10.5 % under it, and 49 % over the plan's aim of 12 000 um2.
Its width takes the first column's 76.67 um, the 2 um between the columns and
the pfet part's 80.41 um, with 0.8 um of the met5 shield beyond the first
column's left edge. Its height takes the first column's 107.67 um and the
strip of 4.25 um under the parts that holds the bridges of AVDD, AVSS, D1, PRE
and VBPF. A tile of twenty channels side by side would be 3.2 mm wide at this
width. The tile is a later cell, and no pitch is set for it yet.

``signoff run signoff/csa_channel.toml`` at commit 4943cbe on 2026-12-23, on
two cores, ends in SIGNOFF OPEN on the two half-width faults only: DRC and LVS
clean, every row met on the own extraction, the area row met, and the five
other faults caught. The spec check took 140 s and the fault check 161 s. The
values at each corner and temperature are given in the following table, from
build/signoff/csa_channel/spec/values.csv of that run, with the rise time at
20 fC and 120 fC.

.. list-table::
   :header-rows: 1
   :widths: 8 8 12 10 10 10 12 12 10

   * - Corner
     - Temp (C)
     - Gain (mV/fC)
     - Rise, 20 fC (ns)
     - Rise, 120 fC (ns)
     - ENC (e)
     - Recovery (mV)
     - Current (uA)
     - INL (%)
   * - tt
     - -20
     - 5.064
     - 5.99
     - 5.96
     - 722.8
     - 0.193
     - 503.9
     - 0.054
   * - tt
     - 27
     - 5.065
     - 6.53
     - 6.55
     - 795.3
     - 0.546
     - 509.6
     - 0.078
   * - tt
     - 85
     - 5.062
     - 7.34
     - 7.45
     - 893.4
     - 0.507
     - 515.1
     - 0.126
   * - ss
     - -20
     - 5.069
     - 5.95
     - 5.94
     - 723.9
     - 0.518
     - 502.4
     - 0.054
   * - ss
     - 27
     - 5.069
     - 6.49
     - 6.54
     - 796.3
     - 0.853
     - 508.2
     - 0.081
   * - ss
     - 85
     - 5.066
     - 7.30
     - 7.44
     - 894.2
     - 0.396
     - 513.8
     - 0.136
   * - ff
     - -20
     - 5.058
     - 6.04
     - 6.00
     - 722.9
     - 0.165
     - 505.4
     - 0.054
   * - ff
     - 27
     - 5.059
     - 6.58
     - 6.58
     - 795.3
     - 0.482
     - 511.0
     - 0.076
   * - ff
     - 85
     - 5.056
     - 7.39
     - 7.46
     - 893.5
     - 0.716
     - 516.4
     - 0.120

The kept crossing row reset_recovery_slow_hot_low reads 0.918 mV against
5 mV. Against the layout of section 2.2 the gain fell by about 1.2 % (5.121 to
5.134 mV/fC there), the rise time rose by up to 0.6 ns and the recovery by up
to 0.29 mV, and ENC moved by less than 1 e. The own extraction puts 4.72 fF
between IN and PRE (3.93 fF before), 1.63 fF between IN and VBPF, where IN's
run from the array crosses the split filter, and 1.33 fF between IN and PRST.
The gain keeps 10.2 % of margin to its lower limit at the worst point (ff,
85 C), just above the project's goal of 10 %. The crossings were run again
on this layout with ``signoff sim -j 2 signoff/crossings/csa_channel.toml
pulse reset supply`` at the cold, hot and cap sets of the crossing study
(build/crossings, 2026-12-23, at commit 4943cbe). The runs at 1.62 and 1.98 V
at the locked corners were not run again. The gain, already missed at the
crossings with high caps, falls with the layout: 4.479, 4.482 and 4.475 mV/fC
at tt, ss and ff with high caps (4.529 to 4.533 before) and 4.423 mV/fC at
fast_hot_low (4.467 before), against 4.59, and they stay on signoff/pending. Every
other row is met at every crossing: the recovery at most 1.926 mV (slow_cold),
the kept row 0.918 mV, and the rise time at most 8.64 ns (slow_hot_low).


2.4 Filters and noise
---------------------

The area was met without trading the bias filters against the noise margin,
so XCS and XCL keep the sizes that the sizing gives for a 40 kHz corner. The
sizing now prints each filter's share of ENC at 85 C: the strips' thermal
noise reaches the source's gate through the filter and above its corner falls
as fc / f, and the source turns it into drain current that the preamplifier
takes as M1's own, so behind the 50 ns CR-RC shaper
ENC = e C_in (gm_source / gm_M1) sqrt(4kTR) pi fc sqrt(tau / 2) / q
(blocks/csa_channel/sizing.py, filter_noise). The filter's capacitance in that
model holds the gates that it drives as well as its MOS capacitor, and these
put the corners at 23.1 kHz (split: XCS, XMS and XMP5) and 33.4 kHz (load: XCL
and XML) at tt and 85 C, under the 40 kHz for which the capacitors were sized
without them. The model gives 46.6 e for the split filter and 53.0 e for the
load filter at tt and 85 C (the sizing report of commit cf8da23). The noise
bench's post script now prints every resistor of strips with its share. On
the schematic at tt and 85 C it gives 39.5 and 55.7 e, in the run of
test_filter_noise_matches_the_noise_bench, which holds the model within 25 %
of it. Run by hand on the noise log of the sign-off run of section 2.3 (own
extraction, tt, 85 C), the same script gives 38.6 and 55.9 e, 0.19 % and
0.39 % of the noise power, against 893.4 e in all there.

The filters are thus a lever that is not used yet. By the model at tt and
85 C, evaluated with the sizing's functions outside the committed code, the
split filter's gates alone (4.82 pF) put its corner at 56.0 kHz, so
XCS could fall from 6.87 pF to 0.58 pF and keep the corner at the plan's
50 kHz. The split filter's share would rise from 46.6 to about 101 e, which
adds about 4.5 e to an ENC near 894 e. XCL could fall from 6.56 to 3.87 pF on
the same terms, its share rising to about 80 e. The pfet part would then be
shorter than the first column, which sets the channel's height, so it would
save area only with a floorplan that moves parts between the columns. The
sizing's check of the corner (under 50 kHz at every corner) still leaves the
driven gates out, which errs on the safe side.


2.5 Supply grid
---------------

AVDD and AVSS now run as a grid of 2 um straps over the parts, met3 up the
channel and met4 across it every 4 um, each strap tied down to its own
supply's metal, with the AVSS port on the grid by the input device's source
rail and the AVDD port by the split source. IN's tracks, runs and via stacks
are 1 um wide. The design, its attempts and its figures on the full rc network
are given in the wire resistance record. On the own extraction ("c") the grid
adds capacitance on the nets under its straps. Against section 2.3 the
recovery rose by up to 0.50 mV (to 1.35 mV at ss and 27 C) and the rise time
by up to 0.05 ns, and gain, ENC and current moved by less than 0.1 %. The channel measures 160.13 um
by 111.92 um, 17 921 um2, 0.25 um wider for IN's track.

``signoff run signoff/csa_channel.toml -j 2`` at commit 6c23e8b on 2026-12-24
ends in SIGNOFF OPEN on the two half-width faults only: DRC and LVS clean,
every row met, the five other faults caught (spec check 534 s, fault check
343 s, while the wire-resistance runs shared the machine). The values are
given in the following table, from build/signoff/csa_channel/spec/values.csv
of that run.

.. list-table::
   :header-rows: 1
   :widths: 8 8 12 10 10 10 12 12 10

   * - Corner
     - Temp (C)
     - Gain (mV/fC)
     - Rise, 20 fC (ns)
     - Rise, 120 fC (ns)
     - ENC (e)
     - Recovery (mV)
     - Current (uA)
     - INL (%)
   * - tt
     - -20
     - 5.064
     - 6.02
     - 5.99
     - 723.4
     - 0.503
     - 503.9
     - 0.052
   * - tt
     - 27
     - 5.065
     - 6.57
     - 6.58
     - 795.9
     - 0.846
     - 509.6
     - 0.076
   * - tt
     - 85
     - 5.062
     - 7.39
     - 7.48
     - 894.1
     - 0.570
     - 515.1
     - 0.122
   * - ss
     - -20
     - 5.069
     - 5.99
     - 5.97
     - 724.5
     - 1.018
     - 502.4
     - 0.053
   * - ss
     - 27
     - 5.069
     - 6.53
     - 6.57
     - 796.9
     - 1.345
     - 508.2
     - 0.079
   * - ss
     - 85
     - 5.066
     - 7.35
     - 7.47
     - 894.9
     - 0.554
     - 513.8
     - 0.131
   * - ff
     - -20
     - 5.059
     - 6.07
     - 6.03
     - 723.5
     - 0.319
     - 505.4
     - 0.053
   * - ff
     - 27
     - 5.059
     - 6.62
     - 6.61
     - 796.0
     - 0.629
     - 511.0
     - 0.074
   * - ff
     - 85
     - 5.056
     - 7.44
     - 7.50
     - 894.3
     - 0.669
     - 516.4
     - 0.116

The gain keeps 10.2 % of margin at its worst point (ff, 85 C). The kept
crossing row reset_recovery_slow_hot_low reads 1.229 mV against 5 mV. The
crossings with high caps and the runs at 1.62 and 1.98 V at the locked corners
were not run again on this layout.

3 Guard check and faults
========================

``make guard`` runs the project's own check of the input, husaro check-guard,
on the channel's GDS. It finds M1 as the one device whose gate is on the net
of the IN label and gives three verdicts: a closed p+ tap ring on AVSS
surrounds M1; each wire of IN outside that ring lies under AVSS metal on a
layer above it (14 wires in the layout of section 2.3); and every MiM plate of
IN, 149.9 um2, lies over AVSS met2 with no met1 or met2 of another net under
it. All three pass on that layout. Extraction cannot see these requirements,
so the check stands beside signoff.

The seven faults of the following table are [[fault]] entries of
signoff/csa_channel.toml. Each patch under tests/faults is planted in a copy
of the project, which is rebuilt and judged again. Every build command ends
with the extracted target, so a fault that changes the layout is judged on its
own extracted netlist. The results come from
``signoff run signoff/csa_channel.toml -j 2`` at commit 6c23e8b on 2026-12-24
(the run of section 2.5), on the own extraction. The half-width faults read
ENC at 757.2 to 917.9 e (worst ff, 85 C) and the rise time at 6.14 to 7.53 ns
(worst ss, 85 C, 20 fC).

.. list-table::
   :header-rows: 1
   :widths: 22 34 16 28

   * - Fault
     - Patch
     - Must fail
     - Result
   * - input_half_width_enc
     - M1 at 400 um in the schematic
     - spec:enc
     - not caught, 917.9 e at worst
   * - input_half_width_rise
     - the same patch
     - spec:rise_time
     - not caught, 7.53 ns at worst
   * - feedback_cap_doubled
     - Cf drawn as one 13.45 um unit
     - spec:gain
     - caught: PRE after the restore leaves the pulse bench's window, so no
       gain is given
   * - input_guard_removed
     - M1's ring drawn into a scratch cell
     - make guard
     - caught: FAIL ring
   * - input_shield_removed
     - the met5 shield left out
     - make guard
     - caught: FAIL shield
   * - wire_opened
     - the strap from the cascode's drain to the reset switch cut
     - lvs
     - caught: PRE split in two
   * - spacing_cut
     - the router keeps 0.2 um less than the kit's spacing from other nets
     - drc
     - caught: met4 runs over the filters 0.3 um short of their spacing
       (m4.2)

The two half-width faults stay uncaught, as the design review expects
(finding R3), and stand on signoff/pending with their figures. The design is
not made weaker to catch them.


4 Open work
===========

The following items are not done yet.

- The area is 17 921 um2, under the 20 000 um2 limit, and 49 % over the plan's
  aim of 12 000 um2 (sections 2.3 and 2.5). The array stands beside the filters, not
  above a part, and the part outlines are measured by building the parts, not
  known before they are drawn.
- The gain is missed at the crossings with high caps (crossing study record,
  section 5, and section 2.3 here), and those crossings were not run again
  on the layout with the supply grid.
- The benches hold their operating-point window on the current from vdd
  (440 to 550 uA), because Magic's extraction renumbers M1's fingers and
  their current cannot be read by name.
- The noise bench runs with "c" extraction in CI, although wire resistance
  moves ENC by 5.6 % at tt and 27 C, more than the 1 % under which the plan
  keeps "c" (design review, finding R6).
