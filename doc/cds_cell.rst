=======================
Sampling cell datasheet
=======================

The correlated-double-sampling cell (cds_cell) stores the difference of two
samples of the channel's output on two equal cap_mim_m3_1 capacitors, as one
cell of the strip chip's analog pipeline does in Acquire mode (the strip
chip's front end note, section on Acquire mode). A write switch on S1 samples
VIN onto capacitor A and one on S2 onto capacitor B. The capacitors' bottom
plates sit on AVDD, which keeps the array's dummy ring alone on AVSS. A read
switch on RD puts each capacitor on its wire of the read bus, OUTA and OUTB,
where a read amplifier outside the cell forms the difference. The cell holds only the two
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
charge, and by 1.8 to 2.4 mV in the run of section 5 with the 297.7 fF
cell. The bench's read amplifier first sets OUTA and OUTB to the baseline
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

blocks/cds_cell/sizing.py sizes the capacitor from kT/C and the read's charge
share, and the switch by ngspice runs of a switch into the capacitor at every
corner and temperature, and prints both. The figures below come from its run
of 2026-12-22 at the commit that sizes the capacitor for the read (``python
blocks/cds_cell/sizing.py``), and its run of 2026-12-23 printed the same
figures.

The capacitor is sized twice, and the larger figure holds. By kT/C, the two
samples must add less noise than a third of the channel's output noise at its
ENC goal: 1000 e at 5.3 mV/fC is 849 uV, so 283 uV, and two samples give
sqrt(2 kT/C), so C is at least 123.4 fF at 85 C. By the read, the capacitor
shares its charge with a bus that every cell of a pipeline loads, 3.8 fF a
cell after extraction of a first layout with 123.6 fF (section 5). For a read
of five cells to keep 94 % of the stored level, C must be at least
19 fF x 0.94 / 0.06 = 297.7 fF. One square unit of 12.05 um gives 297.7 fF by
the kit's formula, and 182 uV for the two samples. A second simulation,
ngspice .noise of a resistor equal to the switch's on-resistance at tt and
27 C (1.90 kOhm) into the capacitor, integrated from 1 Hz to 1 THz, gives
118.0 uV against sqrt(kT/C) = 118.0 uV. The switch's own channel noise, with
the kit's noise model, gives about 7 % less.

VIN rests at the channel's baseline, which its noise bench gives after
extraction: 0.744 V at ss and 85 C to 0.773 V at ff and -20 C. It is highest
at ff and -20 C and lowest at ss and 85 C, so an nfet switch has about 1 V of
gate-source voltage there and more body effect than near ground. The switch
is an nfet_01v8 of two 0.94 um fingers at 0.15 um, 1.88 um in all. From a
capacitor held 650 mV below VIN or at the 0.9 V read level above it, it
settles within 0.5 mV in 3.7 to 6.0 ns (worst at ss and -20 C) of the 38 ns
that S1 allows, so no transmission gate is needed. When it opens, charge
injection and clock feedthrough leave a pedestal of -3.5 to -4.0 mV at the
baseline and -4.0 to -4.4 mV at 650 mV below it. Both samples carry it, so
the difference keeps only its change with the level, 0.2 to 0.7 mV over the
full 650 mV, about 0.1 % of gain.

The switch is drawn as one two-finger unit, because a one-finger device at
0.15 um cannot abut its end dummies (its column pitch is 0.44 um against the
0.48 um of a two-finger one), and 0.94 um fingers are the least that keep the
row's source and drain straps inside the device, which leaves the top gate
bar free for the gate's riser. With the first 123.6 fF capacitor, smaller
switches were sized too: one finger of 0.94 um settled in 4.9 ns and left
-4.2 to -4.8 mV, one of 0.6 um 8.4 ns and -2.7 to -3.1 mV, and one of 0.42 um
18.3 ns and -1.8 to -2.2 mV, each at its worst corner. The sizing run of the
following table is that of the commit that sizes the capacitor for the read.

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
     - 4.66
     - -3.622
     - -4.051
   * - tt
     - 27
     - 0.7595
     - 4.48
     - -3.723
     - -4.193
   * - tt
     - 85
     - 0.7501
     - 4.41
     - -3.848
     - -4.360
   * - ss
     - -20
     - 0.7605
     - 5.96
     - -3.479
     - -4.119
   * - ss
     - 27
     - 0.7531
     - 5.49
     - -3.586
     - -4.260
   * - ss
     - 85
     - 0.7439
     - 5.25
     - -3.717
     - -4.425
   * - ff
     - -20
     - 0.7727
     - 3.69
     - -3.773
     - -3.978
   * - ff
     - 27
     - 0.7656
     - 3.68
     - -3.868
     - -4.124
   * - ff
     - 85
     - 0.7560
     - 3.75
     - -3.987
     - -4.297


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
the baseline between 0 and 8 ns of the read cycle, and a unity-gain
difference of the two wires is read at 36 ns. The benches are given in the following table.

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
   * - pipeline
     - the transfer bench with four idle cells on the read bus, for the
       project's own stretch row pipeline_gain

Before the layout existed, ``signoff run signoff/cds_cell.toml`` of
2026-12-22 at commit 71ec3f0 judged the rows on the schematic of the first
plan (a 0.6 um switch and 123.6 fF, the bus set to 0.9 V): the transfer gain
read 0.9927 to 0.9931 V/V, the pattern error 0.25 to 0.28 mV and the
pedestal's spread 0.243 mV. tests/test_cds_benches.py holds the transfer
bench on the present schematic to the stored 300 mV and a bus of 0.2 to 5 fF,
and checks that a capacitor of half the size doubles the sharing loss.


5 Layout and sign-off
=====================

blocks/cds_cell/layout.py reads every size from the netlist and draws the
cell from the library's primitives: each switch as a one-unit row with its end
dummies in its own substrate-tap ring, the four rows stacked on the left, a
channel of met3 tracks (VIN, S1, S2, RD, AVSS, A, B, OUTA and OUTB), and both
capacitors in one MiM array of 12.05 um units with a ring of dummy units on
AVSS. The dummies of the switch rows sit on the rows' sources (VIN, A and B)
with their gates on the rings, so the schematic lists them (MDVIN, MDA and
MDB). A substrate-tap ring round the whole cell is tied to the AVSS track on
its bottom side. The pins are labelled on the met3 tracks, and AVDD on the
array's met3 edge. The cell measures 64.49 um by 63.25 um (4079 um2),
narrower than the channel's 168.69 um, so one cell sits beside one channel.

``signoff run signoff/cds_cell.toml`` of 2026-12-22 at the commit that sizes
the capacitor for the read ends in SIGNOFF PASS: DRC and LVS clean, and every
row met on the netlist that Magic extracted, as the following table gives.
The project's own stretch row pipeline_gain is the transfer bench with four
idle cells on the read bus.

.. list-table::
   :header-rows: 1
   :widths: 22 20 22 20

   * - Row
     - Limit
     - After extraction
     - Worst
   * - transfer_gain
     - 0.90 to 1.02 V/V
     - 0.9743 to 0.9748 V/V
     - ff, -20 C
   * - write_read
     - 5 mV
     - 0.307 to 0.341 mV
     - ss, -20 C
   * - pedestal_spread (stretch)
     - 2 mV sigma
     - 0.102 mV
     - tt, 27 C, 40 samples
   * - pipeline_gain (stretch, own)
     - at least 0.90 V/V
     - 0.9349 to 0.9363 V/V
     - ss, 85 C

A first layout with the 123.6 fF capacitor that kT/C alone asks for also
ended in SIGNOFF PASS, with a transfer gain of 0.942, but its pipeline read
only 0.864. In its extracted run at tt and 27 C the held difference just
before the read was 294.5 mV for the 300 mV step: VIN's step coupled -3.3 mV
into the held A through the write switch and the wiring, S2's edge -0.7 mV,
and the bus preset 1.9 mV more into B than into A (an ngspice run of the
signoff deck with more probes, outside CI). The read then kept 96 % of it from
one cell and 88 % on a bus of five, because each idle cell adds about 3.8 fF of
read switch and wiring to the held node's 140 fF. The capacitor is therefore
sized for the read as well (section 3), and with 297.7 fF the transfer bench
holds 297.8 mV before the read at tt and 27 C and the pipeline reads 0.935.

benches/cds_cell/channel_load.sp runs two extracted channels on the same
charge, with the extracted 297.7 fF cell writing from the first one's OUT and
its read switches off. It was run on 2026-12-23, outside signoff, on the
extracted netlists of the clean-clone CI run of commit 2de527b, whose layouts
are those of this datasheet, at three corners with a 120 fC charge at 60 ns
and with none. The results are given in the following table. The step is OUT
at 51.5 ns less OUT at 129.5 ns.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 18

   * - Corner
     - Step, loaded (mV)
     - Step, bare (mV)
     - A - B (mV)
     - A - B, no charge (mV)
   * - tt, 27 C
     - 590.08
     - 590.15
     - 591.55
     - -1.82
   * - ss, 85 C
     - 588.19
     - 588.32
     - 589.57
     - -2.31
   * - ff, -20 C
     - 589.95
     - 590.00
     - 591.47
     - -1.73

The cell changes the channel's step by at most 0.13 mV and its level before
the charge by at most 0.16 mV. A settled capacitor draws no current, and the
write settles in well under 1 ns, so a hand estimate gives no change. The
stored difference exceeds the step by 1.4 to 1.5 mV, because the pedestal of
B grows at the lower level (-5.0 mV at the baseline and -6.4 mV 590 mV below
it at tt and 27 C). The hand bound is half the extra channel charge of the
switch, 2.5 fF x 0.59 V / 2 over 298 fF, which gives 2.5 mV. With no charge,
OUT rises by 1.8 to 2.4 mV over the hold, in the bare channel too (1.79 to
2.24 mV), which is the restore's tail and not the cell's load. The design
review's run with the 123.6 fF cell gave 0.6 to 1.2 mV over 52 to 130 ns.
tests/test_cds_benches.py runs the bench at tt and 27 C on the netlists of
the last sign-off runs.


6 Open work
===========

The plan's review is recorded in the design review (section 4). The
difference between the restore tail found here and the reviewer's figure has
not been traced.
