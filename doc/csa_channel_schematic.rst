========================
Channel schematic record
========================

The channel (csa_channel) is a cascoded common-source preamplifier with a
185 fF MiM feedback capacitor, an nfet reset switch, a 125 fF restore
capacitor on PHDR and an lvt nfet source follower. Its devices are sized by
blocks/csa_channel/sizing.py from gm/ID tables of ngspice sweeps, and its
schematic, blocks/csa_channel/csa_channel.sch, is netlisted by xschem in
batch (`make netlist`). Every figure below is measured on the schematic. The
figures after extraction are given in the channel layout record.


1 Circuit
=========

M1 carries about 400 uA. A long pfet source supplies 80 % of it at M1's drain,
and the nfet cascode, the pfet cascode and the pfet load carry the other
80 uA to the preamplifier output PRE. The plan puts 90 % in the split source.
At 90 % the pole at M1's drain (gm of the cascode over about 0.5 pF) sits
within a factor of two of the reset loop's own poles, and the loop's damping
on the schematic stays between 0.67 and 0.77 at tt and 27 C for any switch
width from 1.75 to 10 um. At 80 %,
with a 0.5 um cascode, the damping lies between 0.92 and 1.01 (section 3).
The price is an open-loop gain of about 6900 in place of 11 000, which costs
0.5 % of gain.

Every device is drawn in pairs of fingers, and the devices of one mirror share
one finger width, so that the row primitive can draw them. The split source is
64 fingers of 3.22 um with its diode as one pair, the load 32 fingers of
9.46 um with its diode as one pair, and the nfet mirror from IBIAS uses pairs
of 4.83 um fingers for 5 uA each. Every finger lies on Magic's 0.01 um grid.
The layout keeps three dummies that LVS counts, because their source and drain
sit on a signal net (XMCD on M1's drain, XMRD on PRE and XDMLC on the load's
drain), so the schematic holds them too.

The bias voltages come from the 10 uA at IBIAS through nfet mirrors and pfet
diodes. IBIAS must be fed by an on-chip 10 uA current source with no capacitor
on the pin. Capacitance there slows the bias's return after a full-scale
charge, and fed through a pad, IBIAS carries enough of it that the recovery
fails its 5 mV limit. Every figure of this record is measured with an ideal
10 uA source and nothing on OUT.

The gates of the split source and of the load are filtered by 14
res_high_po strips of 40 um (571 kOhm at tt and 27 C) and pfet MOS capacitors,
with a corner of 40 kHz. The two cascode gates are decoupled by MOS capacitors only,
with a corner near 1 MHz, because a filter below 50 kHz there holds the kick
of a full-scale charge for microseconds and spoils the recovery. Their noise
reaches the output through the drain conductance of M1 and of the split
source, and the diode of the nfet cascode gate (XMN5) gives 1.8 % of the noise
power at tt and 27 C.

PHDR is driven from 0 V to VDR = 1.0 V, rising with PRST (0 to 1 ns) and
falling at 12 ns, 2 ns after PRST falls. VDR sets the operating point after
the restore. Driven at the 1.8 V logic level, the channel saturates and fails
its gain. Every figure is measured so.

The operating point at tt and 27 C, as the sizing predicts it, is given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Quantity
     - Value
   * - M1
     - W 800 um in 80 fingers, L 0.5 um, 399 uA, gm 8.42 mS, Cgg 2.21 pF
   * - IN in reset
     - 0.617 V
   * - M1 drain
     - 0.258 V
   * - PRE after the restore, and at 120 fC
     - 1.293 V, 0.645 V
   * - OUT after the restore
     - 0.754 V
   * - split source, load branch, follower
     - 318 uA, 80.9 uA, 62.0 uA
   * - open-loop gain, follower gain
     - 6881, 0.9843
   * - reset switch
     - W 4.3 um, L 0.15 um, 349 Ohm

OUT rests at 0.74 to 0.77 V after the restore (pulse bench, every corner),
lower than the 0.85 V that the sampling-cell benches plan for their first
sample.


2 Figures over corners
======================

Each row of the specification was measured on the schematic at the three
locked corners and at -20, 27 and 85 C by `signoff run
signoff/csa_channel.toml` on 2026-12-22 at commit a124758, before the layout
joined the configuration (`signoff sim` with --schematic repeats it).
Every bench of that commit printed an M1 current of 350 to 450 uA and a
preamplifier level inside its window. The benches now hold the current from
vdd to its window instead, because extraction renumbers M1's fingers. The worst value of each row is given in the following
table, with its margin to the limit.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 18 14

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - gain
     - 4.59 to 6.21 mV/fC
     - 5.197 mV/fC
     - ff, 85 C
     - 13 %
   * - rise_time
     - 60 ns
     - 5.87 ns
     - ss, 85 C, 120 fC
     - 90 %
   * - enc
     - 2000 e
     - 863.8 e
     - ff, 85 C
     - 57 %
   * - reset_recovery
     - 5 mV
     - 0.902 mV
     - ff, -20 C
     - 82 %
   * - current
     - 600 uA
     - 478.3 uA
     - ff, 85 C
     - 20 %
   * - inl (stretch)
     - 1 %
     - 0.311 %
     - ss, 85 C
     - 69 %

The goals beyond the specification are met: ENC is at most 863.8 e at 85 C
against 1000 e, the current at most 478.3 uA against 500 uA, and every binding
row keeps more than 10 % margin at its worst corner. The supply bench of that
run read the reset state only. It now reads reset and acquisition and reports
the greater, which is acquisition everywhere: 490.3 uA at worst on the
schematic (ff, 85 C) by ``signoff sim signoff/csa_channel.toml supply
--schematic`` at commit 5d2e700 on 2026-12-23, still under the 500 uA goal.
The recovery figure of that commit is the largest distance from the baseline
between 100 and 130 ns after the reset, at most 0.902 mV on the schematic by
the same command for the reset bench. The crosstalk row (a
stretch row) needs two channels laid out side by side and is not measured.
The area row waits for the layout.

The values of the binding rows at each corner and temperature are given in
the following table. Gain is read at 20 fC, rise time at 20 fC and at 120 fC
(the larger of the two is shown) and recovery at 120 fC.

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
     - 5.209
     - 4.65
     - 681.1
     - 0.874
     - 471.0
     - 0.105
   * - tt
     - 27
     - 5.209
     - 5.13
     - 757.5
     - 0.689
     - 474.3
     - 0.154
   * - tt
     - 85
     - 5.207
     - 5.87
     - 860.7
     - 0.242
     - 476.3
     - 0.277
   * - ss
     - -20
     - 5.216
     - 4.67
     - 678.3
     - 0.816
     - 469.4
     - 0.108
   * - ss
     - 27
     - 5.217
     - 5.12
     - 754.5
     - 0.570
     - 472.5
     - 0.165
   * - ss
     - 85
     - 5.215
     - 5.87
     - 857.3
     - 0.120
     - 474.2
     - 0.311
   * - ff
     - -20
     - 5.200
     - 4.67
     - 684.0
     - 0.902
     - 472.4
     - 0.110
   * - ff
     - 27
     - 5.200
     - 5.14
     - 760.3
     - 0.757
     - 476.1
     - 0.148
   * - ff
     - 85
     - 5.197
     - 5.86
     - 863.8
     - 0.330
     - 478.3
     - 0.254

Every run was made with the resistors and capacitors of the kit at their
typical values, because the locked corners set neither, and without
mismatch.


3 Reset loop
============

While PRST is high, the switch closes a loop from IN through M1, M1's drain
and the cascode to PRE and back to IN. An error that this loop leaves on IN
when the switch opens returns about 65 times larger at OUT, so the loop must
settle within the 10 ns reset. The sizing models it on three nodes (IN, M1's
drain and PRE) from the gm/ID tables, with the junctions of each device drawn
as in a row of fingers, and sizes the switch for a damping of 1.0 at tt and
27 C. The test deck tests/cases/sizing/reset_loop.sp injects 1 fC into IN in
reset, and tests/test_csa_sizing.py fits three poles to the ringing. The
damping of both at each corner is given in the following table, as printed by
``pytest -s tests/test_csa_sizing.py -k damping_matches`` at commit 3eb1977 on
2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 16

   * - Corner
     - Temp (C)
     - Sizing
     - Schematic
   * - tt
     - -20
     - 0.983
     - 0.973
   * - tt
     - 27
     - 0.989
     - 1.012
   * - tt
     - 85
     - 1.018
     - 1.002
   * - ss
     - -20
     - 0.888
     - 0.916
   * - ss
     - 27
     - 0.917
     - 0.926
   * - ss
     - 85
     - 0.949
     - 0.932
   * - ff
     - -20
     - 1.066
     - 0.955
   * - ff
     - 27
     - 1.079
     - 0.969
   * - ff
     - 85
     - 1.057
     - 0.994

The simulated damping lies between 0.92 and 1.01 at every corner. The model
reads within 10 % of it except at ff, -20 and 27 C, where it reads 11 to 12 %
high. Both cases are listed misses (misses:case:damping_model_ff).

Before the tables held the junctions, the model read 0.1 more damping than
the schematic, whose kit symbols give every device its drain and source
areas. With a 1.75 um switch and the 90 % split, the schematic's recovery
reached 6.2 mV at ss and 85 C, against 5 mV. The switch width alone could not
mend it (2.1 mV at 2.5 um, 1.3 mV at 3.5 um, but a damping of no more than
0.77 at any width), which led to the 80 % split of section 1.


4 Gain and current
==================

The sizing recomputes the gain from 1/Cf (5.405 mV/fC for the kit's 185.09 fF)
with the open-loop gain, the follower's gain and the charge that M1's
gate-drain capacitance returns through the cascode (1.17 fF in parallel with
Cf). It predicts 5.225 to 5.233 mV/fC over corners, and the pulse bench gives
5.197 to 5.217 mV/fC. At tt and 27 C the prediction is 5.233 mV/fC against
5.209 mV/fC simulated, 0.5 % apart (tests/test_csa_sizing.py holds them within
1.5 %). Of the 3.6 % lost from 1/Cf at that point, the follower takes 1.6 %,
the open-loop gain 1.0 % and the parallel capacitance 0.6 %, and the model
leaves 0.4 % unaccounted for.

In reset OUT sits near 0.1 V and the follower's sink leaves saturation, so
the channel draws less than in acquisition. The sizing predicts 486.2 uA in
reset and 496.1 uA in acquisition at tt and 27 C. The supply bench of commit
a124758 read the reset state only and gave 474.3 uA, most of the difference
being M1's current (388 uA on the schematic against 399 uA predicted). The
bench of commit 5d2e700 reads both states and gives 484.4 uA in acquisition,
the greater, at that point.


5 Noise
=======

The noise bench prints the five largest contributors of each run through
benches/csa_channel/contributors.py. The shares at tt are given in the
following table, from the signoff run of section 2.

.. list-table::
   :header-rows: 1
   :widths: 20 18 18 18 18

   * - Device
     - 27 C (e rms)
     - 27 C (%)
     - 85 C (e rms)
     - 85 C (%)
   * - XM1, input device
     - 688.0
     - 82.5
     - 779.0
     - 81.9
   * - XMS, split source
     - 191.2
     - 6.4
     - 230.5
     - 7.2
   * - XML, load
     - 179.6
     - 5.6
     - 207.1
     - 5.8
   * - XMN5, nfet cascode gate diode
     - 102.3
     - 1.8
     - 105.1
     - 1.5
   * - XMNB, reference diode
     - 77.5
     - 1.0
     - 88.3
     - 1.1

No strip of either bias filter is among the five. The split source and the
load together give 262 e rms at 27 C, against the 1550 e of an unfiltered
mirror that the plan warns of.
