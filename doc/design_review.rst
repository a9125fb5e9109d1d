====================
Husaro design review
====================

The charge-sensitive channel (csa_channel) and the correlated-double-sampling
cell (cds_cell) are judged by signoff against the locked specification. The
design review of the plan found eight cases in which a block or its
verification can fail, and a second review of the plan found three more in the
bench stimuli. Each case is recorded here with its fix, the test or run that
closes it and its present state. The reviews of the library, of the sampling
cell's plan and of the landed project follow in sections 3 to 5, the own
extraction in section 6, the crossing study in section 7 and the channel's
area over its parts in section 8.


1 Findings
==========

The findings of the design review are given in the following table in order
of severity, the most severe first. A finding is closed when its test or run
exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 6 6 24 26 26 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Closed by
     - State
   * - R1
     - 1
     - An error left on IN by the reset returns about 65 times larger at OUT.
       A 1 kOhm switch leaves 18 to 99 mV against the 5 mV recovery limit.
     - The reset switch is sized for a damping of 0.8 to 1.2 at every corner
       (about 0.3 to 0.4 kOhm). The recovery row is the sizing target, with
       the output capacitance taken from extraction, and charge injection and
       leakage are checked.
     - The reset bench at every locked corner and temperature, on the
       schematic and after extraction, and a sizing test that prints the
       damping at each corner.
     - closed on the schematic: the signoff run at commit a124758
       (2026-12-22) reads 0.12 to 0.90 mV of recovery, and
       tests/test_csa_sizing.py simulates a damping of 0.92 to 1.01 at every
       corner with a 4.3 um switch (channel schematic record, section 3).
       After extraction the signoff run at commit 5d2e700 (2026-12-23), which
       reads the largest distance from 100 to 130 ns after the reset, gives
       0.36 to 1.32 mV (channel layout record, section 2), so the switch
       keeps its 4.3 um. The damping has not been simulated on the extracted
       netlist
   * - R2
     - 2
     - With PRST low the input has no DC path, so .noise and .op can pass an
       amplifier that has no gain.
     - The noise bench holds the operating point with a noiseless servo, the
       supply bench runs with PRST high and every transient bench starts in
       reset. Every channel bench gives no figure outside 350 to 450 uA in M1
       and 1.1 to 1.45 V at the preamplifier output.
     - A test that runs the noise and supply benches on a copy without the
       servo or the reset and finds no figure.
     - closed: tests/test_csa_benches.py runs both copies on the channel's
       schematic, and neither prints its figure. Because Magic's extraction
       renumbers M1's fingers, every bench now holds the current from vdd to
       440 to 550 uA (M1's 350 to 450 uA and about 95 uA of reference, bias
       and follower) in place of M1's own current
   * - R3
     - 3
     - The half-width input fault cannot fail ENC or rise time, which move by
       3 % and 1 %.
     - Both fault entries are kept and listed as misses with their figures.
       The design is not weakened to catch them.
     - Both fault runs in CI, with their figures entered in this table.
     - closed: signoff's fault check, in the run at commit 5d2e700
       (2026-12-23) as in every CI run since commit 10bd228, runs all seven
       named faults of signoff/csa_channel.toml and catches five. With M1 halved
       to 400 um, ENC after extraction reads 741.5 to 910.9 e (worst ff,
       85 C), 4.4 % above the design's 872.9 e, and the rise time 5.57 to
       7.47 ns (worst ss, 85 C, 20 fC), 10 % above 6.79 ns, against limits
       of 2000 e and 60 ns. Both stand on signoff/pending as
       csa_channel:faults:input_half_width_enc and
       csa_channel:faults:input_half_width_rise
   * - R4
     - 4
     - Gain falls to 4.42 to 4.48 mV/fC at the cap-high crossing, below the
       4.59 mV/fC minimum.
     - A loss budget of about 2 % (open-loop gain of 10 000 or more, follower
       gain of 0.985 or more and at most 1 fF across Cf), with Cf built from
       few large units.
     - The crossing run at both cap corners, and a test that computes 1/Cf
       from the kit's area and perimeter coefficients and compares it with
       the pulse bench at tt.
     - partly closed: tests/test_capacitor.py holds the kit formula to the
       capacitor bench of the gallery at tt, within 1 % on the schematic and
       after extraction once Magic's plate term is added. The sizing
       recomputes the gain as 5.225 to 5.233 mV/fC over corners, and the
       pulse bench gives 5.197 to 5.217 mV/fC on the schematic (channel
       schematic record, section 4). After extraction the gain is 4.861 to
       4.883 mV/fC, 5.9 % above the minimum. Of the 6.4 % lost against the
       schematic, Magic's capm term accounts for about 4.4 % (channel layout
       record, section 2). The crossing study (section 7) ran both cap
       corners: cap low is met (5.843 to 5.856 mV/fC), cap high is missed
       (4.525 to 4.533 mV/fC) and listed
   * - R5
     - 5
     - An unfiltered 1:40 bias mirror adds about 1550 e, for about 1650 e in
       total at tt.
     - About 90 % of the current of M1 comes from a long pfet source. Every
       bias gate feeding the drain of M1 or the output is filtered below
       50 kHz by a res_high_po strip and a MOS capacitor.
     - The noise bench with the contribution of each device printed at tt,
       and ENC at 85 C within the 1000 e budget or listed as a miss.
     - closed on the schematic: ENC is at most 863.8 e at 85 C, and the
       split source and the load give 262 e rms at tt and 27 C (channel
       schematic record, section 5). After extraction ENC is at most 867.0 e
       at 85 C, and the contributor list, which gathers the extracted fingers
       under the schematic's instances, puts M1 at 81.8 % of the noise power
       at tt and 27 C
   * - R6
     - 6
     - CI takes 90 to 130 minutes on 2 cores, against the 60 minutes allowed.
     - All signoff runs together are held to 90 core-minutes. Gain and rise
       time share one pulse deck, INL uses one transient, mismatch runs at tt
       only and extraction stays at "c" unless wire resistance moves a figure
       by more than 1 %.
     - The CI budget table with one timed extracted run of each bench, and
       the total in the CI log.
     - partly closed: each channel bench is timed after extraction (CI time
       budget, section 2), the channel's whole sign-off run takes
       15.7 core-minutes, and the whole CI run with the seven faults took
       1221 s on two cores at commit 10bd228 (CI time budget, section 2);
       mismatch runs only in the sampling cell's pedestal row. Wire
       resistance moves ENC by 5.6 % at tt and 27 C (807.8 e against
       765.3 e, channel layout record, section 2), more than the 1 % of the
       fix, but a noise run on the "rc" netlist takes 4.7 minutes without
       its transient and far longer with it, so CI keeps "c"
   * - R7
     - 7
     - A first sample taken at the reset level stores an inverted signal.
     - The first sample is taken at 52 ns after the restore has settled and
       the second at 130 ns, as in the Husaro architecture, section 3.5.
     - The transfer bench with a 300 mV step, its sign compared with a hand
       calculation.
     - closed: benches/cds_cell/transfer.sp ends the first sample at 52 ns
       and the second at 130 ns, and tests/test_cds_benches.py
       (test_transfer_by_hand) requires the stored difference to be
       300 mV within 1.5 mV and the gain to be positive on the schematic
   * - R8
     - 8
     - A wildcard pending row turns the regression of a met row into SIGNOFF
       OPEN.
     - Every wildcard row of a block is replaced by the exact failing items
       when the block is first run, and the locked list is narrowed to the
       same rows at each review.
     - CI prints the pending list, which holds no wildcard row for a block
       that has been run.
     - closed: signoff/pending holds exact rows for primitives, csa_channel
       and cds_cell, and the locked list now holds the same block rows, with
       wildcards only for the project's own misses (``signoff lock`` passes
       at commit 3eb1977 on 2026-12-23)
   * - R9
     - 9
     - Every channel bench leaves OUT bare; a sampling cell written on OUT
       raises the recovery.
     - The channel records name the bare OUT.
     - A reset bench with the cell on OUT.
     - open


2 Bench stimuli
===============

A second review of the plan found three cases in which a bench would read the
block better than it is. Each rule in the following table applies when its
bench is built, and stands as a comment above that bench in the sign-off
configuration of its block.

.. list-table::
   :header-rows: 1
   :widths: 6 28 30 16 12

   * - Case
     - Failing case
     - Rule
     - Benches
     - State
   * - 1
     - OUT at the end of cycle 2, the baseline of the recovery figure, is
       still settling from the restore step. Part of the error then cancels,
       and a true miss of 7.1 mV reads 4.5 mV.
     - The baseline is taken from a restore with no charge, left to settle
       for at least 300 ns before the next reset. OUT from 110 to 130 ns in
       cycle 4 is compared with that value.
     - reset
     - built: benches/csa_channel/reset.sp takes the baseline 306 ns after
       the restore of cycle 2, and since commit 5d2e700 reports the largest
       distance from it over the whole window
   * - 2
     - The VIN levels of a sampling-cell bench could lie 0 to 650 mV above
       ground, whereas the channel's OUT rests near 0.85 V and falls by up to
       650 mV. An nfet switch has less gate drive at 0.85 V, least at ss and
       -20 C.
     - Every sampling-cell bench takes the first sample at the channel's
       baseline for the corner (about 0.85 V) and lowers VIN by 0 to 650 mV
       for the second.
     - transfer, pattern, pedestal
     - built: the three benches of signoff/cds_cell.toml take the first
       sample at the channel's baseline after extraction, 0.744 to 0.773 V
       over corners and temperatures, and lower VIN from there
   * - 3
     - The rising edge of PHDR is not defined. A rise at 8 ns leaves about
       2 mV on IN, which returns 65 times larger at OUT.
     - PHDR rises together with PRST (0 to 1 ns) and stays at VDR until
       12 ns, in every bench and in the datasheet.
     - every channel bench
     - built in the pulse, noise, reset, linearity and supply benches with
       VDR at 1.0 V, the drive that the channel schematic record gives in
       section 1


3 First review of the library
=============================

The library was tried as a new user would try it: probe cells were built with
its rows, units, rings and wiring, signed off for DRC and LVS, and every file
was read. The cases found are given in the following table with their fix and
the cell or test that fails without it. Severity 1 leaves a cell that fails
DRC or LVS, 2 a wrong result without a word, and 3 a check that cannot fail.
Each gallery cell named below is clean in DRC and LVS in ``signoff run
signoff/primitives.toml`` of 2026-12-22 at the commit that closes the case.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Closed by
   * - 1.1
     - 1
     - Rows of 1.3 by 0.15 um nfet fingers fail LVS with floating gates, and
       DRC with via1 cuts beyond a narrow gate bar. Below 0.3 um Magic puts
       neighbouring gate pads on alternate sides, and the row joined only the
       top pads.
     - Gate bars are drawn by net on both sides, each spanning every pad of
       the net, and joined by a met3 riser. Dummy pads on both sides are tied
       to the ring, and the mirror riser cuts only where it crosses a bar. Two
       gate nets are refused below 0.3 um.
     - cells nfet_short_a and nfet_short_aa, tests/test_rows.py (gates by
       extraction, riser cuts, 0.25 and 0.3 um)
   * - 1.2
     - 1
     - A pfet row in the substrate ring breaks psdm.1 (0.23 um against
       0.38 um), and its n-well floats (nwell.4, LU.3, LVS).
     - Rings keep the kit's spacings to what is inside them. A substrate ring
       refuses an untapped n-well, and rings.guard puts an n-well ring on the
       supply round p+ diffusion.
     - cells pfet_row, pfet_odd and pfet_least, tests/test_rows.py (measured
       implant spacing, untapped well, mixed diffusion)
   * - 1.3
     - 2
     - A device of odd finger count cannot be asked for.
     - Unit.fingers takes any whole count. An odd unit closes the pattern, its
       right dummy sits on the drain and is mirrored where needed.
     - cell nfet_odd (3 fingers) and pfet_odd (7), tests of 3 and 7 fingers
       and of the 79-finger input device
   * - 1.4
     - 2
     - A row of 0.42 um fingers is refused.
     - A row of two nets takes its straps beside the device below 0.94 um. A
       row of more nets gives its least width (1.56 um for three).
     - cells nfet_least and pfet_least, tests at 0.93 and 0.94 um and at 1.55
       and 1.56 um
   * - 2.1
     - 2
     - "8OO", "10x" and "1e" read as numbers, "1mil" as 0.001.
     - Letters are taken only after a scale suffix, and mil is 25.4e-6, as
       ngspice reads it.
     - tests/test_netlist.py
   * - 2.2
     - 2
     - The input device draws 80 fingers for nf 80.5, and nf 0 divides by
       zero.
     - Refusals name the count or the finger and its limit. An odd count is
       drawn whole.
     - tests/test_input_device.py (80.5, 0, 10.01 um, 79)
   * - 2.3
     - 2
     - An empty cell reports 4.0 um2.
     - Block.area() raises.
     - tests/test_area.py
   * - 2.4
     - 2
     - A contacted side without gate pads is skipped.
     - The pad count must match nf, topc and botc, or the alternate pattern
       of short fingers.
     - tests/test_rows.py
   * - 2.5
     - 2
     - After a kit or Magic update, old device cells are reused.
     - The device key holds the kit's release and Magic's version, and a
       missing version fails.
     - tests/test_magic.py
   * - 2.6
     - 3
     - The extraction helper of one MiM unit ignores Magic's exit and returns
       0.0 when no line parses.
     - Both fail. The tech file's overlap, fringe and sidewall terms give the
       term by hand (8.60 fF against 8.56 fF extracted beside a 9.47 um unit).
     - tests/test_capacitor.py
   * - 2.7
     - 1
     - A net on the top plate of one capacitor and the bottom plate of another
       gets two labels that nothing joins.
     - The array joins the two plates of such a net with via3 on one edge, or
       refuses the net when both edges would cross another net.
     - cell capacitor_chain and its bench, tests/test_capacitor.py
   * - 2.8
     - 3
     - The cap-high and cap-low columns come from the code's own constants.
     - The bench is run at the kit's hh and ll sections and the table is held
       to it within 1 %.
     - tests/test_capacitor.py
   * - 2.9
     - 3
     - The gm test accepts 4 to 10 mS, so a halved gm passes.
     - An EKV estimate (8.32 mS) within 30 %.
     - tests/test_input_device.py
   * - 2.10
     - 3
     - Pickers are tested in one order only.
     - Via orientation, the array's largest unit and a row of two letters are
       tested in both orders.
     - tests/test_wiring.py, tests/test_capacitor.py, tests/test_rows.py
   * - 2.11
     - 3
     - The strap-band test, the area test and one row test cannot fail.
     - Each compares measured geometry.
     - tests/test_layout.py, tests/test_area.py, tests/test_rows.py
   * - 2.12
     - 3
     - Several limits have no case just past them, and the ring's cut count
       rounds toward zero.
     - Cases just past each limit, and the cut count uses floor.
     - tests/test_capacitor.py, tests/test_rows.py


4 Review of the sampling cell's plan
====================================

The cases of the issue were worked through the plan of the sampling cell
(sampling cell datasheet, sections 1 to 3) in a separate session, at the worst
corner, with ngspice runs of the cell and of the extracted channel with the
cell attached. The findings are given in the following table, with the
severity of section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Closed by
   * - S1
     - 2
     - The transfer bench reads one cell, and the pattern bench's line fit
       absorbs any read gain, so a pipeline's read gain is never held to the
       0.90 minimum. With 10 fF more on each bus wire the gain is 0.906.
     - The pipeline bench, the transfer bench with four idle cells on the
       bus, runs after extraction as the project's own stretch row.
     - closed: with 123.6 fF the pipeline read 0.864 after extraction, so
       the capacitor is sized for the read of five cells too (297.7 fF), and
       the pipeline now reads 0.935 to 0.936 (sampling cell datasheet,
       section 5)
   * - S2
     - 3
     - The restore has not settled at 52 ns: the extracted channel's OUT
       still rises until 130 ns with no charge, an offset that no cell
       bench sees.
     - The datasheet states the offset and the run that found it.
     - closed in the sampling cell datasheet, sections 2 and 5: OUT rises
       1.8 to 2.4 mV with the cell attached and 1.8 to 2.2 mV without it,
       in tests/test_cds_benches.py at commit 9474e86 on 2026-12-23. The
       0.6 to 1.2 mV first given named no run and is withdrawn
   * - S3
     - 3
     - The baseline was given as about 0.85 V in the configuration's comments
       and 0.744 to 0.773 V in the plan, and the sizing never started a
       switch above VIN.
     - One baseline, the channel's after extraction; the sizing also starts
       at the 0.9 V read level.
     - closed: signoff/cds_cell.toml and blocks/cds_cell/sizing.py (3.1 ns
       at worst from above)
   * - S4
     - 3
     - A bus preset to 0.9 V turns 1 fF of asymmetry between OUTA and OUTB
       into 1.05 mV of offset.
     - The benches preset both wires to the baseline.
     - closed in the three benches
   * - S5
     - 3
     - The sign of the stored difference was not stated, and a gain divided
       by the signed step reads -1.0.
     - The datasheet states that A - B is positive for a positive charge and
       that a gain divides by the step's size.
     - closed in the sampling cell datasheet, section 2

The review found settling (8.4 ns at ss and -20 C for the planned 0.6 um
switch), the pedestal's change with level, its mismatch spread (0.243 mV),
leakage over the hold at ff and 85 C (A - B moves less than 0.01 mV in
646 ns), the load on the channel and the coupling through an open switch
sound, all with the planned 123.6 fF capacitor. The drawn cell has the
1.88 um two-finger switch and the 297.7 fF capacitor of the datasheet's
section 3, and its load on the channel was run again with it by
benches/cds_cell/channel_load.sp (sampling cell datasheet, section 5).



5 Third review of the project
=============================

The landed project was read rule by rule, probe cells were built with the
library's own calls, and the channel's benches were run at extra points, all
in clones outside the project. The cases found are given in the following
table with the severities of section 3. Each fix landed on 2026-12-23. The
counts of failing tests in the last column come from running the new tests
on the code before the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Closed by
   * - 5.1
     - 3
     - The sampling cell's sizing judges settling, kT/C and the worst of
       three runs, but no test calls size() or main(). A settling limit ten
       times looser, a kT/C bound of 50 % and min for max pass every test.
     - Tests drive size() and main() through a stand-in simulation, with a
       case just past each limit, the worst pick in both orders and a
       missing or garbled figure. The kT/C tolerance is named once.
     - tests/test_cds_sizing.py (each of the three changes fails 2 to 6 of
       its tests)
   * - 5.2
     - 3
     - The pipeline's read gain of 0.935 is compared with nothing.
     - The hand figure is Cs / (Cs + 5 Cidle) with Cs = 297.7 fF and
       Cidle = 3.50 fF, the load of one extracted idle cell from an ac run,
       which gives 0.9445. The read share is held to it within 0.0075, the
       on switch's channel over the bus.
     - test_pipeline_read_by_hand, and
       test_pipeline_with_half_the_idle_load_misses_the_hand_figure (two
       idle cells fewer read 0.9549 and miss by 0.019)
   * - 5.3
     - 3
     - Two assertions of the sampling cell's bench tests cannot fail (a gain
       above zero after a line that forces it, and 3.0 mV where the comment
       derives 2.5 mV).
     - Every bound is the one its comment derives: the bus between the idle
       load and that load plus the switch's channel, the halved capacitor's
       ratio within 2 %, the pattern's read band of 0.972 to 0.983, the
       2.5 mV bound of the channel load.
     - tests/test_cds_benches.py
   * - 5.4
     - 2
     - The noise post-step exits 0 without the run's cells.spice, splitting
       M1 into two names and merging the strips as one.
     - A missing netlist, a device it cannot attribute or that matches two
       instances, strips of one chain under two names, a missing noise
       total and an unparsed line each fail. Strips are grouped by their
       series chain.
     - tests/test_contributors.py (40 of its 41 tests fail on the old
       script)
   * - 5.5
     - 2
     - The guard check looks for IN on metal and li only, so a bare IN wire
       on poly outside the ring is neither shielded nor reported. A missing
       AVSS label or a label off its metal is not refused.
     - Poly is the lowest wiring layer, shielded by AVSS on li or metal
       above it. A missing label, a label off its metal and labels of one
       name on two nets leave the check undecided (exit 3). A net wholly
       inside its ring passes with a note.
     - tests/test_guard.py (13 of its 48 tests fail on the old check); the
       channel's layout is unchanged and passes
   * - 5.6
     - 3
     - Three launchers run ngspice with their own rules, and the tests' one
       refuses no error line and no time-out.
     - One runner, husaro/spice.py, for the gm/ID sweeps, the sizing and
       the tests. It refuses a non-zero exit, an error line, a failed
       measure, a time-out, a missing figure, a figure line without a number
       and a figure printed with two values.
     - tests/test_spice.py, with a gallery bench that prints "Error:" and
       still echoes its figures
   * - 5.7
     - 2
     - The supply bench reads the current in reset, where the follower's
       sink is out of saturation, so the row read 478.7 uA where acquisition
       draws 490.8 uA (ff, 85 C, extracted).
     - The bench reads reset and acquisition and reports the greater, each
       state with its own operating-point window.
     - test_supply_current_is_the_greater_state and
       test_supply_window_refuses_either_state
   * - 5.8
     - 2
     - The recovery figure is one point 100 ns after the reset, so OUT that
       leaves the 5 mV band before the second sample is not seen.
     - The figure is the largest distance from the baseline, above or below,
       from 100 ns after the reset to the second sample at 130 ns.
     - test_recovery_reads_the_whole_window (at ss and -20 C the channel
       now reads 0.362 mV against 0.264 mV at the single point)
   * - 5.9
     - 2
     - The mirror's schematic reader truncates nf = 6.5 to 6, and nf = 2.5
       draws two fingers of 9.65 um. The follower's reader does the same.
     - Both refuse a fractional finger count, naming it, and take the
       finger width from the library's rounding limit. The sampling cell's
       switches and the channel's part schematics, which rounded their
       sizes to two and six digits, are mended alike.
     - test_fractional_or_unread_sizes_are_refused (tests/test_mirror.py),
       tests/test_cds_layout.py, test_part_sizes_are_written_whole
   * - 5.10
     - 2
     - capacitor.unit_side("50", 1) raises TypeError, and unit_side(nan, 1)
       and Strips(7, nan) raise ValueError.
     - Every public call of the library refuses a value that is no number,
       size, count, net or box with the library's own error, naming it.
     - tests/test_inputs.py (247 of its 388 cases fail on the old library)
   * - 5.11
     - 2
     - A mirror of 2:3 or of an odd finger count per device cannot be drawn.
     - The mirror takes a finger count per device, placed for the closest
       centroids, and an odd count closes the row.
     - cell mirror_ratio (6 and 9 fingers, BABABBAb), clean in DRC and LVS
       with its row met at every corner; tests/test_mirror.py
   * - 5.12
     - 1
     - No call gives a deep n-well pocket's outline before it is drawn, and
       a follower drawn above y = 0 shorts OUT to AVDD (met1.2 and LVS).
     - rings.pocket_outline gives the outline that pocket() draws, and the
       follower's straps are placed from the device's own bottom edge.
     - tests/test_pocket.py (the follower at y = 7.3 um is the same layout
       moved, with OUT off AVDD)
   * - 5.13
     - 2
     - The sampling cell datasheet says the write settles in well under
       1 ns, where its own table gives 3.7 to 6.0 ns within 0.5 mV. Three
       runs carry dates that git does not give, and two figures name no run.
     - The time constant (0.57 ns) and the settling time are given apart.
       Every figure names its command, commit and date, and the two figures
       without a run are removed.
     - sampling cell datasheet, sections 3 to 5; channel schematic record,
       section 3
   * - 5.14
     - 2
     - The read time is 36 ns and 38 ns in one datasheet, and the pattern
       bench lets RD fall at 38 ns against 40 ns in its timing table.
     - One timing table in the sampling cell datasheet, section 2, which
       every bench follows.
     - benches/cds_cell/pattern.sp, step_read.inc
   * - 5.15
     - 3
     - The pipeline deck repeats the transfer deck line for line, and both
       divide by a literal 0.3 instead of the step.
     - Both include benches/cds_cell/step_read.inc and divide by their
       step parameter. The figures are unchanged to every digit.
     - signoff run signoff/cds_cell.toml at commit 8c8aaff (SIGNOFF PASS)
   * - 5.16
     - 3
     - The channel's configuration names a crosstalk bench whose deck does
       not exist, and the pending list has no row for the stretch row.
     - The bench entry is removed until the deck exists, and the row
       release:stretch:crosstalk stands on signoff/pending.
     - ``signoff lock`` and signoff's note that the stretch row is not
       measured
   * - 5.17
     - 3
     - The Makefile and husaro/tech.py default PDK_ROOT to one machine's
       folder, and gallery cells that import another script are not rebuilt
       when it changes.
     - PDK_ROOT is read from the environment only and refused when unset.
       The importing cells list the script they import.
     - test_unset_kit_folder_is_refused_before_magic (tests/test_magic.py)

One case stays open. The guard check does not judge IN on diffusion outside
the ring. In the channel that diffusion is the terminal of the two devices whose
source or drain is on IN (3.335, 23.34 to 3.665, 25.49 um), and it lies
wholly under AVSS, so the
channel is not at risk. Judging it would widen the shield that the layout
draws from the check's list of wires by about 0.08 um, so it is left for the
channel's next layout change.


6 Own extraction
================

Magic's sky130 tech file orders the MiM planes after metal5 in its extraction
section, so its netlist couples a unit's met4 top plate to its met3 bottom
plate through the capm plate that lies between them. The project now extracts
every cell with a copy of the tech file whose planeorder lines put cap1
between metal3 and metal4 and cap2 between metal4 and metal5
(husaro/extraction.py), and every configuration names that netlist with
``extracted =``. The cases met on the way are given in the following table,
with the severities of section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Closed by
   * - 6.1
     - 2
     - Cf and C2 read 193.85 and 131.21 fF after extraction against 185.09
       and 125.14 fF drawn, and the channel's gain read about 4 % low at
       every corner.
     - The own extraction, with the planes in order. Cf reads 186.37 fF and
       C2 126.19 fF, and the channel's gain 5.092 to 5.113 mV/fC (3.9 %
       higher, 10.9 % of margin at ff and 85 C).
     - ``signoff run signoff/primitives.toml`` at commit a2264d5 (SIGNOFF
       PASS), and the channel's run at commit 4a19cc5 (2026-12-23); the two
       'tool:' rows and misses:case:extracted_cap_formula leave
       signoff/pending
   * - 6.2
     - 3
     - The full plate term of the tech file (overlap, fringe and sidewall,
       8.60 fF beside a 9.47 um unit) is 13 to 15 % more than the planes in
       order remove, because the met4 sidewall and the fringe beyond capm's
       edge stay in the netlist, as they do on silicon.
     - The comparison with the kit's netlist holds each plate to the part
       that capm shields: the overlap under the whole top plate and the
       fringe over the 0.195 um margin to capm's edge (7.444 fF for 9.47 um).
       Each lone unit loses that term to 0.01 %.
     - tests/test_extraction.py (a term just past 5 % on both sides, nets in
       both orders, missing and garbled capacitor lines, missing and garbled
       planeorder lines), and ``make check-extraction`` on every CI run
   * - 6.3
     - 3
     - Magic writes the coupling capacitors in an order that changes from
       run to run, so two extractions of one layout differ as text.
     - The extraction sorts the coupling lines.
     - test_subcircuit_sorts_the_couplings
   * - 6.4
     - 2
     - Unlabelled nets of the own netlist carry Magic's names, so the noise
       post-step, which finds devices by their nets, cannot attribute them.
     - Unlabelled nets take the schematic's names from a KLayout netlist
       comparison. A layout that does not match keeps Magic's names, and
       signoff's LVS refuses it.
     - test_netlist_that_does_not_match_keeps_its_names
   * - 6.5
     - 2
     - Wire resistance moves the channel's rise time by 21 to 25 %, ENC by
       4.8 to 5.2 % and the recovery from 1.40 to 4.19 mV at ff and 85 C
       (full network of 54 509 resistors), and one pulse run on it takes
       about 28 minutes.
     - No network reduced by Magic's extresist options holds rise time and
       ENC within 1 % of the full one, so the channel signs off on "c" and
       the case is listed.
     - misses:case:rc_extraction (wire resistance record, sections 2 to 5)

Three cases stay open. C2 reads 126.19 fF on the own extraction, 0.11 fF
under the 126.3 fF limit of its row, and Cf 0.53 fF under its 186.9 fF, because
about 1 fF of fringe and sidewall stays beside each unit. Sizing the units for
that term (C2 at 7.75 um, about 125.9 fF) would centre both rows, and changes
the channel too. Architecture section 3.4 credits 4.6 % of the layout loss to
the plate term, where 3.9 % goes. On the full rc network the recovery keeps
only 16 % of its margin at ff and 85 C, with M1's gate resistance overstated by
Magic's one-point gate by an amount not measured yet.


7 Crossing study
================

The crossing study (crossing study record) ran the shortest benches of both
blocks on the own extraction at every crossing of architecture section 6.4.
The findings of the plan's reviews that it was to close are given in the
following table, with the figures of ``make crossings`` and of
``signoff run signoff/csa_channel.toml`` on the design of commit a2ec464.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Closed by
   * - R4
     - 2
     - At cap high the gain read 4.497 to 4.511 mV/fC after extraction,
       against 4.59 (1/Cf 4.751 mV/fC with the combined model, so 3.39 % of
       loss is allowed).
     - The restore drift of the cascode gates removed (T1), which raised the
       gain by 0.7 % on the schematic. The cap-high crossings still read
       4.525 to 4.533 mV/fC, and five recorded attempts traded the rest of
       the loss against the recovery.
     - open: misses:crossing:tt_cap_high_gain, ss_cap_high_gain and
       ff_cap_high_gain; test_cap_corner_table_against_kit_sections and
       test_formula_is_the_simulated_model hold 1/Cf to the kit's model
   * - T1
     - 2
     - The schematic lost 3.5 % at cap high (4.587 mV/fC at tt): the
       follower 1.4 % and the preamplifier 2.0 %, of which the restore drift
       took 0.7 %. The reset switch's own capacitance across Cf is
       6e-5 fF by an ac run, not the 0.6 % estimated.
     - The cascode gate diodes carry 20 uA, so PRE drifts 17 uV in 200 ns
       instead of 0.69 mV. The sizing prints each loss term at every corner
       and both supplies; the model reads 2.88 % at tt and the pulse bench
       2.79 %. The follower gain stays 0.984 and the open-loop gain about
       7 800, because each way tried to raise them slowed the reset loop.
     - partly: test_loss_matches_pulse_bench_at_tt,
       test_switch_capacitance_across_cf and the budget tests; the budget
       itself is misses:case:loss_budget
   * - T2
     - 2
     - AVDD - PL stayed near 0.24 V, so at 1.62 V the load cascode kept
       0.07 V, and the gain at fast_hot_low read 4.366 mV/fC.
     - XMPC sized for AVDD - PL of 0.15 V (0.141 V simulated at tt), so the
       load cascode keeps about 0.17 V at 1.62 V. The gain at fast_hot_low
       rose to 4.467 mV/fC, still under 4.59. The sizing prints Vds - Vdsat
       of every device at the baseline and at 120 fC at both supplies; the
       load XML keeps 50 to 55 mV, the sink XMK is under 100 mV at 120 fC,
       and at ss, 85 C and 1.62 V the load cascode XMLC is at -12 mV.
     - partly: the headroom tests of tests/test_csa_sizing.py;
       misses:case:headroom and misses:crossing:fast_hot_low_gain
   * - U1
     - 1
     - The recovery at slow_hot_low read 7.84 mV, against 5 mV, because PRST
       drives the reset switch least at 1.62 V.
     - The switch is sized for a damping of 1.0 at 1.62 V (8.68 um in four
       fingers). The recovery there reads 1.01 mV, and at the locked corners
       0.086 to 0.566 mV.
     - the row reset_recovery_slow_hot_low of signoff/csa_channel.toml, on
       every CI run

The sampling cell met its transfer gain at every crossing before and after,
and every row of both blocks is met at 1.62 and 1.98 V at the locked corners.


8 Area over the parts
=====================

Finding T3 of the plan's review asked for the area to be budgeted part by part
from measured footprints before a floorplan was drawn. The footprints of the
following table are the boxes of the parts as blocks/csa_channel/layout.py
places them, measured by building each part at commit 9f36ffc. The pfet part
is given as the first floorplans drew it (70 um wide, every row on a line of
its own) and as it is drawn now (85 um wide, XMLC beside the first XCS line and
XMP5 beside XCPC, its trunks chained where the landings of a net share no
column).

.. list-table::
   :header-rows: 1
   :widths: 24 24 18

   * - Part
     - Footprint
     - Area
   * - pfet, first floorplans
     - 63.97 by 148.62 um
     - 9 507 um2
   * - pfet, now
     - 80.41 by 105.97 um
     - 8 521 um2
   * - caps (Cf, C2, dummy ring)
     - 39.39 by 50.48 um
     - 1 988 um2
   * - bias
     - 70.10 by 22.91 um
     - 1 606 um2
   * - follower
     - 72.60 by 17.80 um
     - 1 293 um2
   * - input
     - 69.20 by 13.42 um
     - 929 um2
   * - split_filter, load_filter
     - 14.64 by 46.88 um each
     - 686 um2 each

The parts as drawn now take 15 709 um2, so the 20 000 um2 limit leaves
4 291 um2 (27 % of the parts) for the gaps, the routing and the columns'
unequal heights. The two routing channels of the earlier floorplans took about
4 100 um2 alone, so the budget is met only by routing over the parts, and it
holds only if the two columns are of about one height: the first column is
104.6 um of parts and three 1 um gaps, and the pfet part at 85 um wide is
106.0 um high. The channel measures 159.88 um by 111.92 um, 17 893 um2, of
which the parts take 88 %, and the strip under the parts that holds the bridges of
five nets takes 4.25 um of the height. The Cf and C2 array stands beside the
filters on an AVSS met2 plane rather than above a part: above the two filters
it would leave the filters' 33.3 um beside a first column that the follower
holds at 72.6 um wide, so it would save about 450 um2 here. The gallery holds
the array above forty strips (array_over_strips), signed off, for a floorplan
where it pays.

The review of this change found the following cases.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Closed by
   * - V1
     - 1
     - The pfet part's rows at 85 um left no column common to the landings of
       VBPF (the XCS line beside XMLC, the split rows and XMP5 beside XCPC),
       so its single trunk found no place.
     - A net takes a chain of trunks, neighbours landing on one line's
       landing, which joins them.
     - test_trunk_chain_joins_landings_without_a_common_column and the
       channel's LVS
   * - V2
     - 1
     - With Cf doubled (the feedback_cap_doubled fault), a filter's pin could
       not reach its band past the larger array, so the layout was not built
       and the fault could not be judged.
     - The filters flank the array, and a pin whose run reaches no column of
       its band takes the other band, bridged under the parts.
     - test_a_pin_that_cannot_reach_its_side_takes_the_other and the fault's
       build in the sign-off run
   * - V3
     - 2
     - The planted spacing fault set the pfet part's trunk pitch to 0.6 um.
       At 85 um the closest two trunks that share lines stand 0.995 um apart
       with either pitch, since each starts where its landings allow, so the
       patch no longer moved any shape.
     - The spacing cut is now planted in the router, which keeps 0.2 um less
       than the kit's spacing from other nets, and then lays met4 runs over
       the filters closer than 0.3 um (m4.2).
     - the spacing_cut fault, caught by drc
   * - V4
     - 2
     - The plane under the array is wide metal, and 0.14 um from the via
       stack of VCN it broke the 0.28 um wide-metal spacing (met2.3b).
     - The plane keeps the wide spacing from other met2 and reaches 0.7 um
       beyond the plates.
     - test_plane_over_other_met2_is_refused and the channel's DRC


9 Supply grid
=============

The plan's review of the wire-resistance plan (findings U1 to U5) asked for
the crossing at ss 85 C 1.62 V to be mended in the circuit and for a supply
grid whose own share of the full rc network is small enough to sign off
without the supply meshes. The channel now has AVDD and AVSS straps over its
parts, its supply ports by the input device's source and the split source,
and IN's wires 1 um wide (wire resistance record, sections 3 and 4). The two
findings that this closes are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Closed by
   * - U1
     - 1
     - The recovery at ss 85 C 1.62 V read 7.84 mV on "c" and 24.66 mV on
       the full network, against 5 mV.
     - The reset switch sized for a damping of 1.0 at 1.62 V (crossing study
       record, section 4), and the grid.
     - 1.229 mV on "c" in ``signoff run signoff/csa_channel.toml -j 2``
       at commit 6c23e8b (row reset_recovery_slow_hot_low), and 2.58 mV on
       the full network in ``rc_study.sh run final 7`` (wire resistance
       record, sections 4 and 5)
   * - U2
     - 1
     - The supplies' share of the full network was 2.37 mV of recovery at
       ff 85 C and 3.50 mV at ss 85 C 1.62 V, 6.9 % and 16.7 % of rise time
       and 1.7 % of ENC (layout of commit 1d110d2), past 0.3 mV, 3 % and 1 %.
     - The supply grid, and the supplies' ports on it by M1 and the split
       source.
     - At every locked point and the kept crossing on commit 6c23e8b, at
       most +0.29 % of rise time, +0.03 % of ENC and 0.26 mV of recovery
       (wire resistance record, section 4, ``rc_table.py final --shares``)
   * - W1
     - 1
     - With the grid of commit 81da00c the full network read a recovery of
       5.21 mV at ss -20 C (signal nets alone 4.96 mV, "c" 1.02 mV), past the
       5 mV limit. IN's wiring held 63.9 ohm between M1's gates and the reset
       switch, most of it in single-cut via stacks.
     - IN's tracks, runs and via stacks 1 um wide, with 2 x 2 cuts and more
       (45.8 ohm).
     - 4.24 mV at ss -20 C on the full network in ``rc_study.sh run final
       7`` at commit 6c23e8b, and test_a_wide_net_takes_wide_wires_and_more_cuts
