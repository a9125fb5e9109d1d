=======================
Sampling cell datasheet
=======================

The correlated-double-sampling cell (cds_cell) stores the difference of two
samples of the channel's output on two equal cap_mim_m3_1 capacitors, as one
cell of the strip chip's analog pipeline does in Acquire mode (the strip
chip's front end note, section on Acquire mode). A write switch on S1 samples
VIN onto capacitor A and one on S2 onto capacitor B. The capacitors' bottom
plates sit on AVDD, a quiet plate that keeps the array's dummy ring alone on
AVSS. A read switch on RD puts
each capacitor on its wire of the read bus, OUTA and OUTB, where a read
amplifier outside the cell forms the difference. The cell holds only the two
capacitors and four nfet switches, and nothing ideal.

The cell is drawn from the library's primitives and is signed off after
extraction at every locked corner and temperature (section 5).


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
     - 1.8 V and ground; the capacitors' bottom plates are on AVDD, the
       switches' bodies and the rings on AVSS


2 Timing
========

The cell follows the channel's 132 ns cycle (Husaro architecture, section
3.5). Both write switches close after the restore and track VIN. S1 opens at
52 ns, before the earliest charge at 55 ns, and S2 opens at 130 ns, before
the next reset. OUT falls with a positive charge, so A - B is the baseline
less the signal level, positive for a positive charge, and a gain is the read
difference over the size of the step. The restore has not quite settled at
52 ns: in the design review's run of the extracted channel with the cell
attached, OUT still rises by 0.6 to 1.2 mV between 52 and 130 ns with no
charge. The bench's read amplifier first sets OUTA and OUTB to the baseline
and lets them float, and RD then shares each capacitor's charge with its
wire. Edges are 1 ns. The cell's timing is given in the following table.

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
   * - bus set to the baseline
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
to the switch's on-resistance at tt and 27 C into the capacitor,
integrated from 1 Hz to 1 THz, gives 183.1 uV against sqrt(kT/C) = 183.1 uV
at the 1.88 um switch's 1.90 kOhm.
The switch's own channel noise, with the kit's noise model, gives about 7 %
less.

VIN rests at the channel's baseline, which its noise bench gives after
extraction: 0.744 V at ss and 85 C to 0.773 V at ff and -20 C. It is highest
at ff and -20 C and lowest at ss and 85 C, so an nfet switch has about 1 V of
gate-source voltage there and more body effect than near ground. The switch
is an nfet_01v8 of two 0.94 um fingers at 0.15 um, 1.88 um in all. From a
capacitor held 650 mV away, it settles within 0.5 mV in 2.0 to 2.8 ns (worst
at ss and -20 C) of the 38 ns that S1 allows, so no transmission gate is
needed. When it opens, charge injection and clock feedthrough leave a
pedestal of -8.3 to -9.4 mV at the baseline and -7.6 to -8.4 mV at 650 mV
below it. Both samples carry it, so the difference keeps only its change with
the level, 0.38 to 1.29 mV over the full 650 mV, under 0.2 % of gain.

The switch is drawn as one two-finger unit, because a one-finger device at
0.15 um cannot abut its end dummies (its column pitch is 0.44 um against the
0.48 um of a two-finger one), and 0.94 um fingers are the least that keep the
row's source and drain straps inside the device, which leaves the top gate
bar free for the gate's riser. Smaller switches were sized too: one finger of
0.94 um settles in 4.9 ns and leaves -4.2 to -4.8 mV, one of 0.6 um 8.4 ns
and -2.7 to -3.1 mV, and one of 0.42 um 18.3 ns and -1.8 to -2.2 mV, each
at its worst corner.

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
     - 2.34
     - -8.614
     - -7.775
   * - tt
     - 27
     - 0.7595
     - 2.31
     - -8.820
     - -7.980
   * - tt
     - 85
     - 0.7501
     - 2.31
     - -9.075
     - -8.244
   * - ss
     - -20
     - 0.7605
     - 2.76
     - -8.297
     - -7.916
   * - ss
     - 27
     - 0.7531
     - 2.67
     - -8.524
     - -8.128
   * - ss
     - 85
     - 0.7439
     - 2.62
     - -8.797
     - -8.393
   * - ff
     - -20
     - 0.7727
     - 2.00
     - -8.935
     - -7.646
   * - ff
     - 27
     - 0.7656
     - 2.02
     - -9.123
     - -7.859
   * - ff
     - 85
     - 0.7560
     - 2.05
     - -9.363
     - -8.136

The read shares each capacitor's charge with its bus wire, so the read level
is Cs/(Cs + Cbus) of the stored one, about the level set before. The transfer
gain therefore needs the bus under about 11 % of the held node's capacitance
for its 0.90 minimum, with the losses of the stored difference on top. The bus
of one cell is its read switch's junction and overlap and a short wire. A
pipeline adds one such load for each further cell (section 5).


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


5 Layout and sign-off
=====================

blocks/cds_cell/layout.py reads every size from the netlist and draws the
cell from the library's primitives: each switch as a one-unit row with its end
dummies in its own substrate-tap ring, the four rows stacked on the left, a
channel of met3 tracks (VIN, A, B, OUTA, OUTB, S1, S2, RD and AVSS), and both
capacitors in one MiM array of 7.71 um units with a ring of dummy units on
AVSS. The dummies of the switch rows sit on the rows' sources (VIN, A and B)
with their gates on the rings, so the schematic lists them (MDVIN, MDA and
MDB). A substrate-tap ring round the whole cell is tied to the AVSS track on
its bottom side. The pins are labelled on the met3 tracks, and AVDD on the
array's met3 edge. The cell measures 51.47 um by 45.89 um (2362 um2),
narrower than the channel's 168.69 um, so one cell sits beside one channel.

``signoff run signoff/cds_cell.toml`` of 2026-12-22 at the commit that adds
the layout ends in SIGNOFF PASS: DRC and LVS clean, and every binding row met
on the netlist that Magic extracted, as the following table gives. The
project's own stretch row pipeline_gain, the transfer bench with four idle
cells on the read bus, is missed and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 20 22 20

   * - Row
     - Limit
     - After extraction
     - Worst
   * - transfer_gain
     - 0.90 to 1.02 V/V
     - 0.9418 to 0.9441 V/V
     - ff, -20 C
   * - write_read
     - 5 mV
     - 0.556 to 0.706 mV
     - ss, -20 C
   * - pedestal_spread (stretch)
     - 2 mV sigma
     - 0.246 mV
     - tt, 27 C, 40 samples
   * - pipeline_gain (stretch, own)
     - at least 0.90 V/V
     - 0.8637 to 0.8648 V/V
     - ss, 85 C

The transfer gain falls from 0.993 on the schematic to 0.942 after
extraction. In the extracted run at tt and 27 C the held difference just
before the read is 294.5 mV for the 300 mV step: VIN's step couples -3.3 mV
into the held A through the write switch and the wiring, S2's edge -0.7 mV,
and the bus preset 1.9 mV more into B than into A (figures of an ngspice run of
the signoff deck with more probes, outside CI). The read then keeps 96 % of it
from one cell and 88 % on a bus of five, which reads only 0.864, because each idle cell adds about
3.5 fF of read switch and wiring to the 140 fF of the held node, so the cell
as drawn does not serve a pipeline of five with a voltage-mode read. That case
is a listed miss (misses:case:pipeline_read_gain); a larger capacitor, a
smaller read switch or a charge-mode read amplifier would mend it.


6 Open work
===========

The plan's review is recorded in the design review (section 4). The read
gain of a pipeline of five (section 5) is the open item of this cell.
