====================
Husaro design review
====================

The charge-sensitive channel (csa_channel) and the correlated-double-sampling
cell (cds_cell) are judged by signoff against the locked specification. The
design review of the plan found eight cases in which a block or its
verification can fail, and a second review of the plan found three more in the
bench stimuli. Each case is recorded here with its fix, the test or run that
closes it and its present state.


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
     - closed on the schematic: the signoff run of 2026-12-22 reads 0.12 to
       0.90 mV of recovery, and tests/test_csa_sizing.py simulates a damping
       of 0.92 to 1.01 at every corner with a 4.3 um switch (channel
       schematic record, section 3). After extraction the signoff run of
       2026-12-22 reads 0.11 to 1.61 mV (channel layout record, section 2);
       the damping has not been simulated on the extracted netlist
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
     - open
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
       record, section 2). The crossing run is
       not built yet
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
       15.7 core-minutes and the whole CI run at commit 2066153 took 1001 s
       on two cores; mismatch and the faults are not run yet
   * - R7
     - 7
     - A first sample taken at the reset level stores an inverted signal.
     - The first sample is taken at 52 ns after the restore has settled and
       the second at 130 ns, as in the Husaro architecture, section 3.5.
     - The transfer bench with a 300 mV step, its sign compared with a hand
       calculation.
     - open
   * - R8
     - 8
     - A wildcard pending row turns the regression of a met row into SIGNOFF
       OPEN.
     - Every wildcard row of a block is replaced by the exact failing items
       when the block is first run, and the locked list is narrowed to the
       same rows at each review.
     - CI prints the pending list, which holds no wildcard row for a block
       that has been run.
     - partly closed: exact rows for primitives, csa_channel and cds_cell
       in signoff/pending, where the channel keeps only its area row; the
       locked list is not narrowed yet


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
       for at least 300 ns before the next reset. OUT at 110 ns in cycle 4 is
       compared with that value.
     - reset
     - built: benches/csa_channel/reset.sp takes the baseline 306 ns after
       the restore of cycle 2
   * - 2
     - The VIN levels of a sampling-cell bench could lie 0 to 650 mV above
       ground, whereas the channel's OUT rests near 0.85 V and falls by up to
       650 mV. An nfet switch has less gate drive at 0.85 V, least at ss and
       -20 C.
     - Every sampling-cell bench takes the first sample at the channel's
       baseline for the corner (about 0.85 V) and lowers VIN by 0 to 650 mV
       for the second.
     - transfer, pattern, pedestal
     - not built yet
   * - 3
     - The rising edge of PHDR is not defined. A rise at 8 ns leaves about
       2 mV on IN, which returns 65 times larger at OUT.
     - PHDR rises together with PRST (0 to 1 ns) and stays at VDR until
       12 ns, in every bench and in the datasheet.
     - every channel bench
     - built in the pulse, noise, reset and linearity benches; the supply
       bench holds PHDR at 1.0 V
