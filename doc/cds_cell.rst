=======================
Sampling cell datasheet
=======================

The correlated-double-sampling cell (cds_cell) stores the difference of two
samples of the channel's output on two equal cap_mim_m3_1 capacitors, as one
cell of the strip chip's analog pipeline does in Acquire mode (the strip
chip's front end note, section on Acquire mode). A write switch on S1 samples
VIN onto capacitor A and one on S2 onto capacitor B. A read switch on RD puts
each capacitor on its wire of the read bus, OUTA and OUTB, where a read
amplifier outside the cell forms the difference. The cell holds only the two
capacitors and four nfet switches, and nothing ideal.

This record holds the cell's plan, its sizing, its schematic and its benches
on the schematic. The layout is not drawn yet.


1 Pins
======

The cell has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Direction
     - Function
   * - VIN
     - in
     - the channel's output, about 0.75 V at rest and up to 650 mV lower
   * - S1
     - in
     - first write switch, active high, 1.8 V logic; A holds the baseline
   * - S2
     - in
     - second write switch, active high; B holds the signal
   * - RD
     - in
     - read switches, active high; A to OUTA and B to OUTB
   * - OUTA, OUTB
     - out
     - the two wires of the read bus
   * - AVDD, AVSS
     - supply
     - 1.8 V and ground; the capacitors' bottom plates are on AVSS


2 Timing
========

The cell follows the channel's 132 ns cycle (Husaro architecture, section
3.5). Both write switches close after the restore and track VIN. S1 opens at
52 ns, after the restore has settled and before the earliest charge at 55 ns,
and S2 opens at 130 ns, before the next reset, so A - B is the step that the
charge made at OUT. The bench's read amplifier first sets OUTA and OUTB to one
level and lets them float, and RD then shares each capacitor's charge with
its wire. Edges are 1 ns. The cell's timing is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 22 40

   * - Event
     - Time (ns)
     - Note
   * - PRST high (channel)
     - 0 to 10
     - the channel resets
   * - PHDR falls (channel)
     - 12
     - the restore step
   * - S1 and S2 close
     - 14
     - both capacitors track VIN
   * - S1 opens
     - 52
     - A holds the baseline
   * - earliest charge (channel)
     - 55
     -
   * - S2 opens
     - 130
     - B holds the signal
   * - bus set to the read level
     - read cycle, 0 to 8
     - by the bench's read amplifier
   * - RD high
     - read cycle, 10 to 40
     - the difference is read at 38 ns


3 Sizing
========

blocks/cds_cell/sizing.py sizes the capacitor by hand and the switch by
ngspice runs of a switch into the capacitor at every corner and temperature,
and prints both. The figures below come from its run of 2026-12-22 at the
commit that adds it (``python blocks/cds_cell/sizing.py``).

The capacitor is sized from kT/C. The two samples must add less noise than a
third of the channel's output noise at its ENC goal: 1000 e at 5.3 mV/fC is
849 uV, so 283 uV. Two samples give sqrt(2 kT/C), so C is at least 123.4 fF at
85 C. One square unit of 7.71 um gives 123.6 fF by the kit's formula, 283 uV
for the two samples. A second simulation, ngspice .noise of a resistor equal
to the switch's on-resistance (6.75 kOhm at tt and 27 C) into the capacitor,
integrated from 1 Hz to 1 THz, gives 183.1 uV against sqrt(kT/C) = 183.1 uV.
The switch's own channel noise, with the kit's noise model, gives about 7 %
less.

VIN rests at the channel's baseline, which its noise bench gives after
extraction: 0.744 V at ss and 85 C to 0.773 V at ff and -20 C. It is highest
at ff and -20 C and lowest at ss and 85 C, so an nfet switch has about 1 V of
gate-source voltage there and more body effect than near ground. The switch
is an nfet_01v8 of 0.6 um by 0.15 um. From a capacitor held 650 mV away, it
settles within 0.5 mV in 4.7 to 8.4 ns (worst at ss and -20 C) of the 38 ns
that S1 allows, so no transmission gate is needed. When it opens, charge
injection and clock feedthrough leave a pedestal of -2.7 to -3.1 mV at the
baseline and -3.3 to -3.7 mV at 650 mV below it. Both samples carry it, so
the difference keeps only its change with the level, 0.42 to 0.86 mV over the
full 650 mV, under 0.13 % of gain. A 1 um switch settles in 4.7 ns at worst
but leaves -4.4 to -5.3 mV, and a 0.42 um switch leaves -1.8 to -2.2 mV but
needs 18.3 ns at ss and -20 C.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 12 14 14

   * - Corner
     - Temp (C)
     - Baseline (V)
     - Settling (ns)
     - Pedestal at baseline (mV)
     - Pedestal 650 mV lower (mV)
   * - tt
     - -20
     - 0.7667
     - 6.19
     - -2.786
     - -3.416
   * - tt
     - 27
     - 0.7595
     - 6.00
     - -2.871
     - -3.524
   * - tt
     - 85
     - 0.7501
     - 5.92
     - -2.975
     - -3.649
   * - ss
     - -20
     - 0.7605
     - 8.43
     - -2.655
     - -3.475
   * - ss
     - 27
     - 0.7531
     - 7.85
     - -2.745
     - -3.585
   * - ss
     - 85
     - 0.7439
     - 7.55
     - -2.855
     - -3.712
   * - ff
     - -20
     - 0.7727
     - 4.68
     - -2.922
     - -3.345
   * - ff
     - 27
     - 0.7656
     - 4.68
     - -3.000
     - -3.451
   * - ff
     - 85
     - 0.7560
     - 4.73
     - -3.099
     - -3.573

The read shares each capacitor's charge with its bus wire, so the read level
is Cs/(Cs + Cbus) of the stored one, about the read level set before. The
transfer gain therefore needs the bus under 11 % of Cs, 13.7 fF, for its 0.90
minimum. The bus of one cell is its read switch's junction and a short wire,
a few fF, which extraction must confirm. A pipeline of five cells adds four
more read switches, which the pattern bench's line fit absorbs, but a full
46-cell pipeline would need a charge-mode read amplifier.


4 Schematic and benches
=======================

The xschem schematic blocks/cds_cell/cds_cell.sch holds the four switches
(MA on S1 and MB on S2 from VIN, MRA and MRB on RD to OUTA and OUTB) and the
two capacitors CA and CB, and ``make netlist`` writes it as
build/netlist/cds_cell.spice. The benches in benches/cds_cell are plain
ngspice decks. Each sets VIN to the channel's baseline, which it takes as
0.7595 V at 27 C falling by 0.144 mV/C, the fit of the channel's tt values.
The channel's ss and ff baselines lie within 13 mV of it. The read amplifier
of every bench is ideal: voltage-controlled switches set both bus wires to
0.9 V between 0 and 8 ns of the read cycle, and a unity-gain difference of
the two wires is read at 36 ns. The benches are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Bench
     - Stimulus and figure
   * - transfer
     - one cell; VIN falls by 300 mV at 60 to 67 ns, and gain is the read
       difference over 300 mV; no figure where the first sample lies more
       than 20 mV from the baseline
   * - pattern
     - five cells on one VIN and one read bus, written in round robin in five
       cycles with levels 0, 160, 320, 480 and 650 mV below the baseline, then
       read one at a time; benches/cds_cell/linefit.py fits a line through
       the five read levels and gives error_mv, the largest distance from it
   * - pedestal
     - one cell with no step, 40 fixed-seed mismatch samples at tt and 27 C;
       pedestal_mv is the read difference

``signoff run signoff/cds_cell.toml`` of 2026-12-22 at the commit that adds
the benches judges the rows on the schematic, since the cell has no layout.
The transfer gain reads 0.9927 to 0.9931 V/V at every corner and temperature,
against 0.90 to 1.02, the pattern error 0.25 to 0.28 mV against 5 mV, and the
pedestal's spread 0.243 mV (sigma of 40 samples) against the 2 mV stretch
limit. Both binding rows stay on signoff/pending until the layout exists.
tests/test_cds_benches.py holds the transfer bench to the stored 300 mV and a
bus of 0.2 to 5 fF, and checks that a capacitor of about half the size
doubles the sharing loss.


5 Open work
===========

The following items are not built yet: the layout (both capacitors in one
MiM array with a dummy ring, the switches in rows with end dummies, a
substrate-tap ring), its sign-off after extraction, and the fixes of the
plan's review.
