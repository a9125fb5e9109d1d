=============================================
Charge-sensitive channel at schematic level
=============================================

The channel (csa_channel) is a cascoded common-source preamplifier with a
185 fF MiM feedback capacitor, an nfet reset switch, a 125 fF restore
capacitor on PHDR and an lvt nfet source follower. Its devices are sized by
blocks/csa_channel/sizing.py from gm/ID tables of ngspice sweeps, and its
schematic, blocks/csa_channel/csa_channel.sch, is netlisted by xschem in
batch (`make netlist`). The layout is not drawn yet, so every figure below is
measured on the schematic and every row of the specification stays pending
until the extracted layout meets it.


1 Circuit
=========

M1 carries about 400 uA. A long pfet source supplies 80 % of it at M1's drain,
and the nfet cascode, the pfet cascode and the pfet load carry the other
80 uA to the preamplifier output PRE. The plan puts 90 % in the split source.
At 90 % the pole at M1's drain (gm of the cascode over about 0.5 pF) sits
within a factor of two of the reset loop's own poles, and the loop's damping
on the schematic stays between 0.67 and 0.77 at tt and 27 C for any switch
width from 1.75 to 10 um. At 80 %,
with a 0.5 um cascode, the damping lies between 0.91 and 0.99 (section 3).
The price is an open-loop gain of about 7000 in place of 11 000, which costs
0.5 % of gain.

The bias voltages come from the 10 uA at IBIAS through nfet mirrors and pfet
diodes. The gates of the split source and of the load are filtered by 14
res_high_po strips of 40 um (534 kOhm) and pfet MOS capacitors, with a corner
below 40 kHz. The two cascode gates are decoupled by MOS capacitors only,
with a corner near 1 MHz, because a filter below 50 kHz there holds the kick
of a full-scale charge for microseconds and spoils the recovery. Their noise
reaches the output through the drain conductance of M1 and of the split
source, and the diode of the nfet cascode gate (XMN5) gives 1.9 % of the noise
power at tt and 27 C.

The operating point at tt and 27 C, as the sizing predicts it, is given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Quantity
     - Value
   * - M1
     - W 800 um in 80 fingers, L 0.5 um, 399 uA, gm 8.43 mS, Cgg 2.20 pF
   * - IN in reset
     - 0.617 V
   * - M1 drain
     - 0.292 V
   * - PRE after the restore, and at 120 fC
     - 1.293 V, 0.645 V
   * - OUT after the restore
     - 0.753 V
   * - split source, load branch, follower
     - 318 uA, 80.9 uA, 62.0 uA
   * - open-loop gain, follower gain
     - 7249, 0.9843
   * - reset switch
     - W 4.3 um, L 0.15 um, 348 Ohm

OUT rests at 0.74 to 0.77 V after the restore (pulse bench, every corner),
lower than the 0.85 V that the sampling-cell benches plan for their first
sample.


2 Figures over corners
======================

Each row of the specification was measured on the schematic at the three
locked corners and at -20, 27 and 85 C by `signoff run
signoff/csa_channel.toml` on 2026-12-22, at the commit that adds this record.
Every bench printed an M1 current of 350 to 450 uA and a preamplifier level
inside its window. The worst value of each row is given in the following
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
     - 5.186 mV/fC
     - ff, 85 C
     - 13 %
   * - rise_time
     - 60 ns
     - 5.71 ns
     - ss, 85 C, 20 fC
     - 90 %
   * - enc
     - 2000 e
     - 863.7 e
     - ff, 85 C
     - 57 %
   * - reset_recovery
     - 5 mV
     - 1.094 mV
     - ff, -20 C
     - 78 %
   * - current
     - 600 uA
     - 477.5 uA
     - ff, 85 C
     - 20 %
   * - inl (stretch)
     - 1 %
     - 0.359 %
     - ss, 85 C
     - 64 %

The goals beyond the specification are met: ENC is at most 864 e at 85 C
against 1000 e, the current at most 478 uA against 500 uA, and every binding
row keeps more than 10 % margin at its worst corner. The crosstalk row (a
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
     - 5.202
     - 4.57
     - 682.1
     - 1.043
     - 470.2
     - 0.119
   * - tt
     - 27
     - 5.201
     - 5.00
     - 757.9
     - 0.905
     - 473.6
     - 0.174
   * - tt
     - 85
     - 5.194
     - 5.67
     - 860.0
     - 0.553
     - 475.6
     - 0.325
   * - ss
     - -20
     - 5.209
     - 4.63
     - 678.9
     - 0.971
     - 468.6
     - 0.120
   * - ss
     - 27
     - 5.207
     - 5.07
     - 754.4
     - 0.786
     - 471.8
     - 0.184
   * - ss
     - 85
     - 5.201
     - 5.71
     - 855.9
     - 0.419
     - 473.6
     - 0.359
   * - ff
     - -20
     - 5.194
     - 4.55
     - 685.1
     - 1.094
     - 471.6
     - 0.124
   * - ff
     - 27
     - 5.192
     - 4.98
     - 761.0
     - 0.992
     - 475.3
     - 0.168
   * - ff
     - 85
     - 5.186
     - 5.67
     - 863.7
     - 0.662
     - 477.5
     - 0.301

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
damping of both at each corner is given in the following table, from the
pytest run of 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 16

   * - Corner
     - Temp (C)
     - Sizing
     - Schematic
   * - tt
     - -20
     - 0.985
     - 0.925
   * - tt
     - 27
     - 0.991
     - 0.951
   * - tt
     - 85
     - 1.015
     - 0.989
   * - ss
     - -20
     - 0.888
     - 0.912
   * - ss
     - 27
     - 0.920
     - 0.976
   * - ss
     - 85
     - 0.945
     - 0.973
   * - ff
     - -20
     - 1.067
     - 0.926
   * - ff
     - 27
     - 1.082
     - 0.937
   * - ff
     - 85
     - 1.054
     - 0.957

The simulated damping lies between 0.91 and 0.99 at every corner. The model
reads within 10 % of it except at ff, -20 and 27 C, where it reads 14 to 15 %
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
gate-drain capacitance returns through the cascode (1.16 fF in parallel with
Cf). It predicts 5.228 to 5.236 mV/fC over corners, and the pulse bench gives
5.186 to 5.209 mV/fC. At tt and 27 C the prediction is 5.236 mV/fC against
5.201 mV/fC simulated, 0.7 % apart (tests/test_csa_sizing.py holds them within
1.5 %). Of the 3.8 % lost from 1/Cf at that point, the follower takes 1.6 %,
the open-loop gain 0.9 % and the parallel capacitance 0.6 %, and the model
leaves 0.7 % unaccounted for.

The supply bench reads the current with PRST high, where OUT sits near 0.1 V
and the follower's sink leaves saturation. The sizing predicts 486.1 uA in
reset and 496.1 uA in acquisition at tt and 27 C, and the bench gives
473.6 uA. The difference is M1's current, 388 uA on the schematic against
399 uA predicted.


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
     - 688.8
     - 82.6
     - 780.0
     - 82.2
   * - XMS, split source
     - 188.6
     - 6.2
     - 224.3
     - 6.8
   * - XML, load
     - 180.3
     - 5.7
     - 207.8
     - 5.8
   * - XMN5, nfet cascode gate diode
     - 105.4
     - 1.9
     - 107.8
     - 1.6
   * - XMNB, reference diode
     - 76.6
     - 1.0
     - 87.5
     - 1.0

No strip of either bias filter is among the five. The split source and the
load together give 261 e rms at 27 C, against the 1550 e of an unfiltered
mirror that the plan warns of.
