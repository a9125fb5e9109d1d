=====================
Crossing study record
=====================

The locked corners hold the channel and the sampling cell at tt, ss and ff,
at 1.8 V and with typical passives. The crossing study runs each block's
shortest benches once, on the own extraction, at the corners of the
specification's ranges that the locked corners leave out. Three weaknesses of
the channel found by the plan's review (T1 and T2) and by the study itself
were mended in the circuit, and the figures before and after the mends are
given here. Two crossings are still missed, and they stand on signoff/pending.


1 Crossings
===========

The crossings are those of architecture section 6.4. Each is a corner of
signoff/crossings/csa_channel.toml or signoff/crossings/cds_cell.toml, which
include the block's own configuration and add the corners below. The supply
ranges from 1.62 to 1.98 V, and res and cap are the kit's passive corners.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 14 20

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - slow_cold
     - ss
     - 1.8
     - -20
     - res and cap low
   * - fast_hot_low
     - ff
     - 1.62
     - 85
     - res and cap high
   * - slow_hot_low
     - ss
     - 1.62
     - 85
     - typical
   * - fast_cold_high
     - ff
     - 1.98
     - -20
     - typical
   * - tt, ss and ff_cap_high
     - tt, ss, ff
     - 1.8
     - 27
     - res and cap high
   * - tt, ss and ff_cap_low
     - tt, ss, ff
     - 1.8
     - 27
     - res and cap low

``make crossings`` runs the channel's pulse, reset and supply benches and the
sampling cell's transfer bench at every crossing with ``signoff sim``, and
every bench of both blocks at the locked corners at 1.62 and 1.98 V. It keeps
each run's figures in build/crossings and does not sign anything off.

The kit carries two MiM models. The combined library that signoff loads reads
ca (w + dw) (l + dw), 185.09 fF for the 9.47 um unit of Cf at typical and
210.47 fF at cap high. The ngspice library's camimc wc lc + cpmimc 2 (wc + lc)
reads 185.59 and 210.27 fF. The library's formula (husaro/capacitor.py)
follows the combined model, which every bench simulates, and
test_formula_is_the_simulated_model holds it to that model within 0.01 % at
tt, hh and ll. At cap high the ideal gain 1/Cf is therefore 4.751 mV/fC, and
the 4.59 mV/fC limit allows a loss of 3.39 %.


2 Figures
=========

The "before" figures were measured on the landed design, commit 322e9a3, by
the same ``signoff sim`` commands in a clean worktree. The "after" figures
were measured by ``make crossings`` at commit a2ec464, the mended design
of section 4. Both runs are on the own extraction, on 2026-12-23. The gain
is read at 20 fC, the other figures are the worst of their runs.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 16 18

   * - Crossing
     - Gain (mV/fC)
     - Rise (ns)
     - Recovery (mV)
     - Current (uA)
     - CDS gain (V/V)
   * - slow_cold
     - 5.838 / 5.854
     - 6.06 / 6.05
     - 0.29 / 2.89
     - 477.8 / 503.2
     - 0.9704 / 0.9704
   * - fast_cold_high
     - 5.102 / 5.129
     - 5.38 / 5.40
     - 1.45 / 0.55
     - 490.0 / 515.9
     - 0.9713 / 0.9713
   * - fast_hot_low
     - **4.366** / **4.467**
     - 9.90 / 7.35
     - 2.04 / 0.54
     - 481.4 / 507.1
     - 0.9780 / 0.9780
   * - slow_hot_low
     - 4.857 / 5.000
     - 13.21 / 8.29
     - **7.84** / 1.01
     - 477.6 / 503.6
     - 0.9753 / 0.9753
   * - tt_cap_high
     - **4.504** / **4.529**
     - 5.67 / 5.70
     - 0.65 / 0.43
     - 484.4 / 510.2
     - 0.9765 / 0.9765
   * - ss_cap_high
     - **4.511** / **4.533**
     - 5.75 / 5.66
     - 0.29 / 0.81
     - 483.0 / 508.8
     - 0.9767 / 0.9766
   * - ff_cap_high
     - **4.497** / **4.525**
     - 5.64 / 5.75
     - 1.19 / 0.22
     - 485.8 / 511.6
     - 0.9763 / 0.9763
   * - tt_cap_low
     - 5.828 / 5.850
     - 6.68 / 6.67
     - 0.54 / 2.35
     - 484.5 / 510.3
     - 0.9700 / 0.9700
   * - ss_cap_low
     - 5.839 / 5.856
     - 6.66 / 6.66
     - 1.14 / 2.04
     - 483.1 / 508.9
     - 0.9703 / 0.9703
   * - ff_cap_low
     - 5.816 / 5.843
     - 6.70 / 6.68
     - 1.47 / 2.29
     - 485.9 / 511.7
     - 0.9697 / 0.9697

Each cell gives before / after, and a missed figure is in bold. The limits
are 4.59 to 6.21 mV/fC, 60 ns, 5 mV, 600 uA and 0.90 to 1.02 V/V. The margins
of the mended design are 2.7 % under the gain's lower limit at fast_hot_low
and 1.4 % under it at ff_cap_high, 5.7 % under its upper limit at ss_cap_low,
80 % of the recovery's limit at slow_hot_low and 42 % at slow_cold, 86 % of
the rise time's and 14 % of the current's. The sampling cell is unchanged and
keeps 7.7 % of margin to its transfer gain's lower limit and 4.1 % to its
upper limit at every crossing.

The recovery at the cap-low crossings and at slow_cold rose from 0.3 to
1.5 mV to 2.0 to 2.9 mV. The wider reset switch of section 4 injects more
charge when it opens, and the low Cf turns it into a larger step at PRE.
Every one of those figures keeps 42 % or more of the limit.


3 Low supply
============

Every row of both blocks was run at 1.62 and at 1.98 V at tt, ss and ff and
-20, 27 and 85 C by ``make crossings`` at commit a2ec464. Every row is met
at both ends. The worst value of each row and where it lies are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 18

   * - Row
     - 1.62 V
     - 1.98 V
     - Limit
   * - gain
     - 4.988, ss -20 C
     - 5.129, ff -20 C
     - 4.59 to 6.21 mV/fC
   * - rise_time
     - 8.29 ns, ss 85 C
     - 6.72 ns, ff 85 C
     - 60 ns
   * - enc
     - 876.7 e, ff 85 C
     - 893.4 e, ss 85 C
     - 2000 e
   * - reset_recovery
     - 1.01 mV, ss 85 C
     - 0.55 mV, tt -20 C
     - 5 mV
   * - current
     - 507.2 uA, ff 85 C
     - 524.6 uA, ff 85 C
     - 600 uA
   * - inl (stretch)
     - 0.136 %, ss 85 C
     - 0.119 %, ss 85 C
     - 1 %
   * - transfer_gain
     - 0.9660, worst of nine
     - 0.9713, worst of nine
     - 0.90 to 1.02
   * - write_read
     - 0.379 mV, ff -20 C
     - 0.325 mV, ss -20 C
     - 5 mV
   * - pedestal_spread (stretch)
     - 0.085 mV, tt
     - 0.107 mV, tt
     - 2 mV
   * - pipeline_gain (stretch)
     - 0.9253, ss -20 C
     - 0.9311, ss 85 C
     - 0.90

The sampling cell is the one of commit 322e9a3, unchanged.


4 Mends
=======

Three causes were found and mended in the channel's circuit. Each change is
made in the design choices of blocks/csa_channel/sizing.py, which sizes the
devices, and the schematic holds the result.

Restore drift (part of T1). The cascode gates VCN and VBPC were set by
diodes carrying 5 uA, and the step of PRE at the restore couples into them
through the cascodes' gate to drain capacitance. They recovered over hundreds
of nanoseconds, so that PRE still moved by 0.69 mV in the 200 ns after the
charge at tt and 27 C with cap high (schematic, no charge), and a 20 fC step
read 0.7 % low. The diodes now carry 20 uA (XMP5 12.88 um, XMN5 at L 1 um,
XMN4 in eight fingers), and the drift is 17 uV. The decoupling capacitors
keep their widths, so the cascode gates settle faster and filter less. Their
noise reaches the output only through the cascodes' source degeneration, and
ENC rose by 2.7 % at the worst point.

Load cascode headroom (T2). XMPC now sets AVDD - PL to the sizing's 0.15 V
target, and the load XML is sized for that drop. At tt and 27 C the schematic
reads AVDD - PL of 0.141 V against 0.245 V before, so the load cascode keeps
0.35 V at 1.8 V and about 0.17 V at 1.62 V, against 0.26 and 0.08 V before.

Reset at the low supply (U1 of the wire-resistance review). PRST swings to
AVDD, so at 1.62 V the reset switch has less overdrive and the reset loop
is slower. The switch is now sized for a damping of 1.0 at 1.62 V (8.68 um in
four fingers of 2.17 um, against 4.3 um in two), and the damping at 1.8 V
stays within 0.8 to 1.2 (0.96 to 1.07 simulated on the schematic by
test_damping_matches_reset_loop). The recovery at slow_hot_low fell from 7.84
to 1.01 mV on the own extraction.

At the locked corners the mended channel reads, on the own extraction, a gain
of 5.121 to 5.134 mV/fC (5.092 to 5.113 before), a rise time of 5.49 to
6.89 ns, an ENC of 723.5 to 894.8 e (685.2 to 871.0 before), a recovery of
0.086 to 0.566 mV (0.335 to 1.423 before), a current of 503.1 to 517.0 uA
(up to 490.8 before) and an INL of 0.052 to 0.130 %. These come from
``signoff run signoff/csa_channel.toml`` on 2026-12-23 on the layout of
commit a2ec464. The gain keeps 11.6 % of margin to its lower limit, above
the project's goal of 10 %. The layout grew to 25 071 um2 (23 404 before).


5 Misses
========

The gain at the four cap-high crossings is still missed, at fast_hot_low by
2.7 % and at 27 C by 1.2 to 1.4 %. At cap high the loss may be 3.39 %. On
the schematic the loss at tt and 27 C is 2.79 % by the pulse bench and 2.88 %
by the sizing's sum of its terms: the follower 1.57 %, the open loop 0.76 %
(open-loop gain about 7 800) and M1's drain path 0.55 %. The layout adds
1.9 %, most of it the 3.93 fF that the own extraction puts between IN and
PRE. About 1.16 fF of it is the fringe beside the Cf unit, and the wider
reset switch of section 4 added 0.95 fF (2.98 fF before). At fast_hot_low the
low supply also squeezes the load cascode. The attempts below were run on the
schematic (pulse and reset benches) after the drift mend.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Attempt
     - Gain at cap high, 27 C (mV/fC)
     - Result
   * - 1. Split of 90 %, load of 40 uA, then XMC at L 1 um
     - 4.588, then 4.554 (tt, before the drift mend)
     - no gain, because the restore drift and not the open loop was the
       limit; with the smaller cascode current the sizing found no switch
       that gives the reset loop a damping of 1.0
   * - 2. Wide load cascode (587 um at gm/ID 16.5), XMC at L 1 um, follower
       at L 2 um, sink at L 4 um
     - 4.686 to 4.696 (tt, ss, ff), loss 1.2 to 1.5 %
     - budget met on the schematic, but the recovery at ss and 85 C rose to
       5.55 to 6.47 mV at 1.8 V and 8.6 mV at slow_hot_low, and the layout
       to 27 712 um2
   * - 3. Follower at L 2 um and sink at L 4 um alone
     - 4.657 (tt, 85 C)
     - follower gain 0.9874 (0.9858 before), but the recovery at ss and
       85 C rose to 10.9 mV, because the follower's gate loads PRE and slows
       the reset loop
   * - 4. The same with the switch resized by the sizing (19.85 um)
     - 4.622 (tt)
     - the recovery at ss and 85 C stayed at 5.4 mV and the gain at
       fast_hot_low fell to 4.495 mV/fC, from the larger switch's charge
   * - 5. Attempt 2 with XMC back at L 0.5 um
     - 4.647 to 4.658
     - recovery 8.5 mV at ss and 85 C

Each change that lowers the loss adds capacitance at PRE, and the reset loop
then needs a larger switch, whose charge raises PRE and whose fingers couple
IN to PRE. The rows stand on signoff/pending as
misses:crossing:fast_hot_low_gain and misses:crossing:tt_cap_high_gain,
ss_cap_high_gain and ff_cap_high_gain, and the sizing's budget and headroom
as misses:case:loss_budget and misses:case:headroom. The next levers are the
layout's IN to PRE coupling (an AVSS line between the switch's IN and PRE
straps, and IN's wiring kept beside AVSS only) and a follower whose gain does
not load PRE in reset.


6 Kept in CI
============

The mended crossing is held by signoff/csa_channel.toml as the project's own
row reset_recovery_slow_hot_low: the recovery bench at ss, 85 C and 1.62 V
against the locked 5 mV limit. It is one reset run on the own extraction,
and doc/ci_budget.rst gives its time. The cap corners are not kept, because
their rows are missed and a [[corner]] would run every row at every
temperature there.
