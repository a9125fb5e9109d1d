===========================================
Wire resistance in the channel's extraction
===========================================

The channel is signed off on a netlist that Magic extracts with coupling
capacitance only ("c"). On silicon the channel has its wires' resistance too,
and on the full rc network of the layout before this record's grid the supply
wiring and IN's wiring moved the recovery by several millivolts. The channel
now carries a supply grid of AVDD and AVSS straps over its parts, with each
supply's port by the device that draws its largest current, and IN's wires are
drawn 1 um wide. This record gives where the wiring moved the rows, the grid,
and the grid's figures on the full network at every locked point and at the
kept crossing.


1 Extraction
============

Every rc netlist is extracted from build/gds/csa_channel.gds by
blocks/csa_channel/extract_rc.tcl in Magic 8.3.629, with the project's own
tech file (build/tech, whose planeorder lines put cap1 between metal3 and
metal4, as in the own extraction). The script makes the seven pins ports in
the schematic's order (IN OUT PRST PHDR IBIAS AVDD AVSS), takes every inner
label back, and fails when the subcircuit line reads otherwise. An rc netlist
keeps Magic's lumped resistances, runs ``extresist`` with simplification off,
threshold 0 and tolerance 1e-6 on every net that is not ignored, and writes
the netlist with ``ext2spice extresist on``. This is the full network, which
signoff extracts for ``parasitics = "rc"`` too.

A group of nets gets its network alone by extresist's ignore list. With
EXTRACT_KEPT set, the script reads every node of the top cell's .ext file and
ignores all but the kept nets, and a kept net that is not a node is refused.
The groups are given in the following table. PL carries no label, so its name
is read from the "c" netlist of the same layout. The groups' resistors add up
to the full network's (22 613 + 14 823 + 11 868 + 3 686 = 52 990 on the layout
before the grid).

.. list-table::
   :header-rows: 1
   :widths: 16 50 17 17

   * - Group
     - Nets with their network
     - Resistors before the grid
     - Resistors with the grid
   * - avdd
     - AVDD
     - 22 613
     - 24 300
   * - avss
     - AVSS
     - 14 823
     - 15 319
   * - bias
     - every net but the supplies and the signal nets (IBIAS, VBP, VBPF,
       VBL, VBLF, VBPC, VCN and the strips' joints)
     - 11 868
     - 11 868
   * - signal
     - IN, OUT, PRE, D1, PL, PRST, PHDR
     - 3 686
     - 3 686
   * - nosupply
     - every net but AVDD and AVSS
     - 15 554
     - 15 554
   * - full
     - every net
     - 52 990
     - 55 173

``sh blocks/csa_channel/rc_study.sh extract STAGE`` writes the "c" netlist
and the six groups' netlists into build/rc/STAGE and a configuration for each.
``sh blocks/csa_channel/rc_study.sh run STAGE JOBS GROUP:BENCH:CORNER:TEMP:VDD
...`` runs each job with ``signoff sim -j 1`` on its group's netlist, JOBS at a
time, one thread a run. The pulse and reset decks are the channel's own with
``option klu`` before their transient, and the noise deck switches back to
the default solver (``option sparse``) before its .op and .noise, because
ngspice refuses .noise with KLU. Both solvers gave the same ENC to the printed
digit on the "c" netlist at tt and 27 C (795.28 e on the layout before the
grid). ``python3 blocks/csa_channel/rc_table.py STAGE`` prints every run's
figures, with ``--groups`` each figure's change against "c" for every group,
and with ``--shares`` the supplies' share at every point.


2 Where the wiring moved the rows
=================================

The layout before the grid is that of commit 1d110d2, whose AVDD and AVSS ran
as 0.5 um met3 tracks and 0.4 um met4 runs from one via stack a pin, with the
ports at the middle of each supply's first track. Each group was run at
ff 85 C 1.8 V and ss 85 C 1.62 V (reset and pulse) and at ff 85 C 1.8 V
(noise), in ``rc_study.sh run before 6`` on 2026-12-24. The figures on "c"
and the change that each group's network gives are given in the following
table, printed by ``rc_table.py before --groups``. The recovery is given with
its sign, the farther of OUT's highest and lowest reading from the baseline.

.. list-table::
   :header-rows: 1
   :widths: 14 16 10 9 9 9 9 11 9

   * - Point
     - Figure
     - c
     - avdd
     - avss
     - bias
     - signal
     - nosupply
     - full
   * - ff 85 C
     - gain, 20 fC (mV/fC)
     - 5.056
     - +0.000
     - +0.001
     - +0.002
     - -0.001
     - +0.002
     - +0.003
   * - ff 85 C
     - rise, 20 fC (ns)
     - 7.392
     - +0.037
     - +0.443
     - -0.024
     - +1.281
     - +1.260
     - +1.854
   * - ff 85 C
     - rise, 120 fC (ns)
     - 7.463
     - +0.013
     - +0.439
     - -0.028
     - +1.229
     - +1.203
     - +1.768
   * - ff 85 C
     - ENC (e)
     - 893.5
     - -2.9
     - +20.8
     - -0.4
     - +18.6
     - +18.1
     - +33.5
   * - ff 85 C
     - recovery (mV)
     - +0.72
     - +0.82
     - -2.43
     - +0.14
     - +0.46
     - +0.69
     - -1.68
   * - ss 85 C 1.62 V
     - gain, 20 fC (mV/fC)
     - 4.955
     - -0.075
     - -0.031
     - +0.003
     - -0.009
     - -0.006
     - -0.141
   * - ss 85 C 1.62 V
     - rise, 20 fC (ns)
     - 8.641
     - +0.691
     - +0.732
     - -0.021
     - +1.236
     - +1.218
     - +2.870
   * - ss 85 C 1.62 V
     - rise, 120 fC (ns)
     - 7.776
     - +0.084
     - +0.485
     - -0.028
     - +1.185
     - +1.159
     - +1.855
   * - ss 85 C 1.62 V
     - recovery (mV)
     - -0.92
     - +1.07
     - -2.95
     - +0.43
     - -0.87
     - -0.32
     - -3.82

The supplies' own share (full against nosupply) was 2.37 mV of recovery at
ff 85 C and 3.50 mV at ss 85 C 1.62 V, 6.9 % and 16.7 % of rise time and 1.7 %
of ENC, each past the grid's bounds of 0.3 mV, 3 % and 1 %. The currents that
moved them are the following.

- AVSS carries M1's 380 to 400 uA, which returned from its 80 source
  terminals through 12.1 ohm to the port, along the input device's 1 um met2
  rail to one via stack at its left end. At each reset and restore edge M1's
  source current steps by about 90 uA (the hand check below), so M1's source
  moved with it and degenerated the device inside the reset loop. That is the
  recovery's -2.4 to -3.0 mV, the rise time's +0.44 to +0.73 ns and ENC's
  +2.3 %.
- AVDD carries the split source XMS (360 uA, 62.7 ohm from its 64 fingers to
  the port) and the load XML (40 uA, 66.0 ohm). Their 23 mV of static drop
  took the load cascode's headroom at 1.62 V (gain -1.5 %, rise +0.69 ns at
  ss 85 C 1.62 V), and the load's share of the reset and restore transient
  gave the recovery +0.8 to +1.1 mV.
- The signal nets move the rise time by +1.2 to +1.3 ns at both points and
  ENC by +2.1 %, through D1 between M1 and the cascode and IN between M1, the
  reset switch and the detector. Their recovery term is section 4's.
- The bias nets move nothing by more than 0.43 mV or 0.03 ns.

The resistances of this record are DC resistances solved by ngspice on the
netlist's resistors alone: the port grounded, 1 mA into every terminal of a
group, and the group's mean voltage over its total current. Only M1's is solved
by a committed script (rc_hand.py). The others, the resistances between two
groups of terminals of one net, and the copies of a netlist with chosen
terminals tied to the port, one net merged into one node or one net's resistors
scaled (section 3) were made by short study scripts in build/rc/ohm, which are
not committed.

One attribution was held against Ohm's law by ``python3 blocks/csa_channel/rc_hand.py
build/rc/before/avss.spice DECK build/rc/hand/before_ss``, DECK being the
reset deck of the avss run at ss 85 C 1.62 V. It solves M1's source resistance
(12.131 ohm) and runs that deck with a 0 V source in each of M1's 80 source
legs. At the fourth cycle's reset edge (585 ns) M1's source current rises
from 380.01 to 468.36 uA. That change times 12.131 ohm is 1.072 mV, and the
mean voltage of M1's source terminals moves by 0.797 mV, a ratio of 0.74,
within the factor of 1.5 asked. The static drop agrees too (4.61 mV from
current and resistance, 5.18 mV on the terminals, which also carry other
devices' currents on the shared rail). On the grid the same script reads
0.401 ohm, a step from 380.27 to 475.62 uA, 0.038 mV from current and
resistance and 0.032 mV on the terminals (ratio 0.84).


3 Supply grid
=============

AVDD and AVSS run as straps 2 um wide over the parts (husaro/grid.py). A met3
strap is offered up the channel every 4 um, for the supply with more of its
own met2 under that line first, and is drawn on each stretch that keeps the
kit's spacing from every shape on met3 (and the wide-metal spacing, and
1.34 um from the MiM plates) where it can land on its own supply's met2 with
via2 cuts, or on its own met1 through a met2 pad clear of all met2. Each met3
strap reaches 4 um beyond its outermost landing, so that the met4 straps
across it meet it. A met4 strap is offered across the channel every 4 um, the
two supplies in turn, and is drawn between its outermost via3 cuts onto its
own supply's met3. Straps keep 2 um from the MiM plates, so none lies over the
Cf and C2 array, and AVDD keeps off the input device, where only AVSS lies
above M1. The channel's supplies are found from their pins by KLayout's
extraction of the routed channel, and every strap is kept on its own
supply's metal. The AVSS port is the AVSS strap nearest to the middle of the
input device's source rail, and the AVDD port the AVDD strap nearest to the
split source's drain pin (D1 in the pfet section). The grid is shown in the
following figure, written by ``python3 blocks/csa_channel/grid_picture.py
build/gds/csa_channel.gds doc/figures/csa_channel_supply_grid.png`` at commit
6c23e8b.

.. figure:: figures/csa_channel_supply_grid.png

   AVDD on met3 (red) and met4 (orange), AVSS on met3 (blue) and met4 (teal),
   over the outlines of the other nets' met3 and met4 and the MiM plates. The
   pfet section lies on the right, the input device at the bottom left.

The grid lowers the DC resistances from each device's terminals to its
supply's port as given in the following table, solved on the avss and avdd
netlists of the layout before the grid and of commit 6c23e8b.

.. list-table::
   :header-rows: 1
   :widths: 40 14 15 15

   * - Terminals
     - Supply
     - Before (ohm)
     - Grid (ohm)
   * - M1 sources, 80 fingers
     - AVSS
     - 12.13
     - 0.40
   * - follower sink XMK sources, 24 fingers
     - AVSS
     - 19.08
     - 10.96
   * - cascode-gate mirror XMN4 sources, 8 fingers
     - AVSS
     - 18.31
     - 3.64
   * - split source XMS sources, 64 fingers
     - AVDD
     - 62.65
     - 2.13
   * - load XML sources, 32 fingers
     - AVDD
     - 65.97
     - 1.59
   * - follower XMF drains, 6 fingers
     - AVDD
     - 18.74
     - 21.57
   * - cascode-gate diode XMPC, 4 fingers
     - AVDD
     - 79.12
     - 14.78

The follower keeps most of its resistance, because its AVSS and AVDD rails
join the grid only through the straps over its own part, which the Cf and C2
array and the routing bands separate from the rest. The follower's current is
set by its sink and does not move in the reset, so this was left.

The grid was drawn in four attempts, each read at ff 85 C 1.8 V and
ss 85 C 1.62 V on the full and nosupply netlists (reset bench), as given in
the following table. grid1 and grid2 were states of the working tree that were
not committed, and the stages grid and final are commits 81da00c and 6c23e8b.

.. list-table::
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - Stage
     - Layout
     - Share at ff 85 C (mV)
     - Share at ss 85 C 1.62 V (mV)
     - M1 sources (ohm)
   * - before
     - commit 1d110d2, no grid
     - 2.37
     - 3.50
     - 12.13
   * - grid1
     - straps, met3 trimmed to its landings, ports on the old tracks
     - 0.37
     - 0.64
     - 0.91
   * - grid2
     - ports on the grid by M1 and by the split source
     - 0.05
     - 0.25
     - 0.42
   * - grid
     - met3 straps 4 um past their landings, AVDD off the input device
       (commit 81da00c)
     - not read
     - not read
     - 0.39
   * - final
     - as grid, with IN's wires 1 um wide (commit 6c23e8b)
     - 0.08
     - 0.26
     - 0.40

In grid1 the AVSS network alone still moved the recovery at ss 85 C 1.62 V by
0.45 mV against "c". Tying M1's 80 source terminals straight to the port in
a copy of that netlist took 0.40 mV of it away, and tying the follower's sink,
every body terminal, the MiM dummies or the strips' bodies took away 0.07 mV
or less, so the ports were moved to the grid by the largest currents.

The grid's run on commit 81da00c was stopped once its full-network resets
were in, so its shares at the two points were not read. It read a
full-network recovery of 5.21 mV at
ss -20 C (nosupply 5.12 mV, signal nets alone 4.96 mV, "c" 1.02 mV), past the
5 mV limit, and 4.93 mV at ss 27 C. The supplies' share there was 0.08 mV, so
the signal nets were the cause. In copies of the signal netlist with one net's
network merged into one node, IN took the recovery at ss -20 C from 4.96 to
2.92 mV, D1 to 4.45 mV and PRE to 4.61 mV, and OUT, PRST, PHDR and PL moved it
by 0.03 mV or less. Scaling IN's resistors by 0.5 gave 3.83 mV and by 0.25
3.36 mV. IN's wiring held 63.9 ohm between M1's gates and the reset switch,
31.8 ohm between M1 and the port, where the detector is connected, and most of
it lay in single-cut via stacks. IN's tracks, runs and via stacks are now
1 um wide, with 2 x 2 via2 and via3 cuts and 3 x 3 via1 cuts a stack, which
takes M1 to the switch to 45.8 ohm and M1 to the port to 20.8 ohm (commit
6c23e8b). The same width for PRE and D1 left no room for their bridges at the
0.8 um pitch below the parts, and was not kept.


4 The grid on the full network
==============================

The final layout is that of commit 6c23e8b (17 921 um2). Its full and
nosupply netlists were run at every locked point and at the kept crossing
(ss 85 C 1.62 V) in ``sh blocks/csa_channel/rc_study.sh run final 7 ...`` on
2026-12-24. The supplies' share and the full network's figures are given in
the following table, printed by ``python3 blocks/csa_channel/rc_table.py final
--shares``. The rise share is the worse of 20 and 120 fC, and the recovery
share is the difference of the signed recoveries in mV.

.. list-table::
   :header-rows: 1
   :widths: 16 12 11 10 10 10 12 11

   * - Point
     - Gain, 20 fC (mV/fC)
     - Rise (ns)
     - Rise share (%)
     - ENC (e)
     - ENC share (%)
     - Recovery (mV)
     - Recovery share (mV)
   * - tt -20 C
     - 5.065
     - 7.07
     - +0.20
     - 734.4
     - -0.00
     - 2.78
     - 0.02
   * - tt 27 C
     - 5.066
     - 7.74
     - +0.19
     - 806.6
     - +0.02
     - 2.97
     - 0.01
   * - tt 85 C
     - 5.064
     - 8.75
     - +0.17
     - 903.5
     - +0.03
     - 1.44
     - 0.10
   * - ss -20 C
     - 5.070
     - 7.02
     - +0.22
     - 735.3
     - +0.00
     - 4.24
     - 0.04
   * - ss 27 C
     - 5.071
     - 7.68
     - +0.22
     - 807.3
     - +0.02
     - 4.07
     - 0.10
   * - ss 85 C
     - 5.068
     - 8.72
     - +0.20
     - 904.0
     - +0.03
     - 1.51
     - 0.17
   * - ff -20 C
     - 5.059
     - 7.15
     - +0.15
     - 734.9
     - -0.02
     - 1.90
     - 0.05
   * - ff 27 C
     - 5.060
     - 7.82
     - +0.16
     - 806.9
     - +0.01
     - 2.17
     - 0.01
   * - ff 85 C
     - 5.058
     - 8.81
     - +0.14
     - 904.0
     - +0.02
     - 1.28
     - 0.08
   * - ss 85 C 1.62 V
     - 4.942
     - 10.09
     - +0.29
     - 871.2
     - +0.01
     - 2.58
     - 0.26

The supplies' share stays inside the grid's bounds at every point: at most
+0.29 % of rise time (ss 85 C 1.62 V) against 3 %, +0.03 % of ENC against 1 %,
and 0.26 mV of recovery (ss 85 C 1.62 V) against 0.3 mV. Every binding row is
met on the full network with nothing on OUT. The gain reads 4.942 to
5.071 mV/fC against 4.59, the rise time at most 10.09 ns against 60 ns, ENC at
most 904.0 e against 2 000 e, and the recovery at most 4.24 mV (ss -20 C)
against 5 mV, 2.58 mV at the kept crossing. The current, from the supply bench
on the full network (default solver, about 930 s a run), reads 502.4 to
516.4 uA against 600 uA and 502.9 uA at the kept crossing, within 0.1 uA of
"c".

Each supply's network alone was run at ff 85 C 1.8 V and ss 85 C 1.62 V too.
Against "c" at ff 85 C (channel layout record, section 2.5) AVDD alone
moves the rise time by at most 0.002 ns, ENC by -0.2 e and the recovery by
0.01 mV, and AVSS alone the rise time by 0.015 ns, ENC by +0.4 e and the
recovery by 0.06 mV. At ss 85 C 1.62 V, where "c" reads 1.229 mV, the recovery
reads 1.225 mV with AVDD alone and 1.394 mV with AVSS alone.

Against "c" (section 2.5 of the channel layout record) the full network still
moves the rise time by +16.3 to +18.4 % and ENC by +1.0 to +1.6 % at the
locked points, and the recovery from 1.02 to 4.24 mV at ss -20 C and from
0.85 to 2.97 mV at tt 27 C.
These are the signal nets' share (nosupply reads within 0.26 mV and 0.29 % of
the full network), which the next step, sign-off on an rc netlist without the
supply meshes, has to carry. Under seven runs side by side on eight cores a
full-network transient with KLU took 698 to 731 s on average (pulse, reset and
the noise bench's transient) and the nosupply netlist's 74 to 121 s.


5 The crossing at ss 85 C 1.62 V
================================

The crossing fails in the circuit if the reset switch lacks overdrive at the
low supply (finding U1 of the wire-resistance review). The crossing study's
mend (crossing study record, section 4) left it at 0.92 mV on "c" on the
layout before the grid, and the full network of that layout read 4.74 mV
(``rc_study.sh run before``). With the grid and IN's wider wires it reads
1.229 mV on "c" (``signoff run signoff/csa_channel.toml -j 2`` at commit
6c23e8b, channel layout record, section 2.5) and 2.58 mV on the full network
(section 4), against the 5 mV limit. The grid added 0.38 mV on "c" (1.298 mV
at commit 81da00c), the capacitance of its straps over the signal nets, and
IN's wider wires took 0.07 mV of it back.


6 Earlier measurements
======================

The following figures were measured on 2026-12-23 on the layout of commit
6b6879f, before the crossing mends and the routing over the parts, with the
extraction script of commit d06b9ae. They are kept for the next step, the
channel's sign-off on an rc netlist.

.. list-table::
   :header-rows: 1
   :widths: 50 15

   * - Run, one core unless stated
     - Wall (s)
   * - pulse at tt 27 C, both charges, full network, default solver
     - about 1 700
   * - pulse at tt 27 C, both charges, full network, KLU, 2 cores
     - 227.9
   * - pulse at ff 85 C, both charges, full network, KLU
     - 444.9
   * - reset at tt 27 C, full network, KLU
     - 409.9
   * - noise transient at tt 27 C, full network, KLU
     - 250.9
   * - noise short deck at tt 27 C, full network, default solver
     - 178.0
   * - linearity at tt 27 C, full network, KLU
     - 1 060.7
   * - supply at tt 27 C, full network, KLU
     - 121.2
   * - spec check, "c" netlist, 54 runs, 2 cores
     - 401.9

Magic's simplification of the supply meshes failed there. At 10 ohm it kept
28 700 of their 39 200 resistors and left one piece of AVSS joined to
nothing, which the match with the schematic refuses. A netlist reduced by
Magic's threshold (591 resistors, on OUT, IN, IBIAS and PRST only) read the
rise time 21 to 23 % and ENC 1.8 % below the full network, and the recovery
wrong by a factor of 4 to 8 at ff 85 C and ss 27 C, in both directions. M1's
gate is drawn by Magic as one point, with 670 ohm of poly from each end
contact of a finger to it. That is a quarter of the finger's poly in series
with its gate, three times the twelfth that a gate contacted at both ends
presents, so the gate term is an upper estimate in every rc netlist. It adds
about 4 ohm to IN's wiring with all 80 fingers in parallel.
