==============
CI time budget
==============

CI builds every layout from source, runs every sign-off configuration and then
the tests, on one machine. The specification allows 60 minutes on 2 cores, and
the plan holds all sign-off runs together to 90 core-minutes. Each ngspice run
of a bench is single-threaded, so the budget is counted in core-minutes.


1 Measured steps
================

Each step below was timed once on 2026-12-22 in a fresh clone of commit
c8c4c7b, on an 8-core machine, with the device cache already filled by the
first build. The wall time is what the step took there, and the core time is
user plus system time of all its processes.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Step
     - Wall (s)
     - Core (s)
   * - make layout, both gallery cells, devices cached
     - 0.61
     - 0.60
   * - signoff run signoff/primitives.toml
     - 7.55
     - 22.5
   * - signoff run signoff/csa_channel.toml, no bench written yet
     - 0.55
     - 1.31
   * - signoff run signoff/cds_cell.toml, no bench written yet
     - 0.82
     - 1.58
   * - pytest, 140 tests
     - 14.4
     - 13.7
   * - bash .ci/run, whole, with an empty HOME
     - 37.4
     - 51.4

The whole CI run therefore took 0.9 core-minutes at that commit, against the
120 core-minutes that 60 minutes on 2 cores allow. At commit fd7fd36, which
adds the channel's sizing, schematic and benches, `bash .ci/run` in a fresh
clone held to two cores by taskset took 285 s wall and 377 core-seconds, of
which pytest (221 tests) took 162 s. The extracted runs of the channel's
benches and its faults are still to come. The design review, finding R6,
estimates about one minute for each extracted bench run, and each one is
timed and entered here as soon as it runs.


2 Channel benches
=================

The channel's benches were timed on 2026-12-22 on the same 8-core machine,
each by `signoff sim signoff/csa_channel.toml BENCH --corner tt --schematic`,
which runs every combination of the bench's rows at tt. The gm/ID tables and
the whole sign-off run of the channel are timed in the same way, and are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 10 15 15

   * - Step
     - Runs
     - Wall (s)
     - Core (s)
   * - pulse bench at tt (gain and rise time)
     - 6
     - 1.84
     - 6.16
   * - noise bench at tt, with the contributor list
     - 3
     - 1.57
     - 3.96
   * - reset bench at tt
     - 3
     - 1.45
     - 3.88
   * - supply bench at tt
     - 3
     - 1.05
     - 2.31
   * - linearity bench at tt
     - 3
     - 2.70
     - 7.18
   * - gm/ID tables, 27 sweeps on 6 workers (make sizing)
     - 27
     - 23.6
     - 128
   * - signoff run signoff/csa_channel.toml, schematic only
     - 54
     - 16.4
     - 44.9

Once the layout joined the channel's configuration, each bench was timed
again on the extracted netlist, by the same command without --schematic, on
2026-12-22. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 10 15 15

   * - Step
     - Runs
     - Wall (s)
     - Core (s)
   * - pulse bench at tt, extracted
     - 6
     - 11.2
     - 48.9
   * - noise bench at tt, extracted
     - 3
     - 11.8
     - 29.7
   * - reset bench at tt, extracted
     - 3
     - 16.2
     - 42.2
   * - supply bench at tt, extracted
     - 3
     - 4.8
     - 8.0
   * - linearity bench at tt, extracted
     - 3
     - 34.8
     - 97.2
   * - signoff run signoff/csa_channel.toml, with DRC, LVS and extraction
     - 54
     - 160
     - 944

At commit 2066153, which put the layout into the channel's configuration,
`bash .ci/run` in a fresh clone held to two cores by taskset took 1001 s wall
and 20.7 core-minutes, against the 60 minutes allowed.

An extracted run takes 2.7 to 32 core-seconds, four to fourteen times a run on
the schematic, because Magic's netlist holds every finger and every coupling
capacitance as a device of its own. The channel's whole sign-off run takes
15.7 core-minutes of the 90 that the plan allows for all sign-off runs.

The CI runs in fresh clones held to two cores by taskset, each with an empty
HOME, took the wall times of the following table. The times of the steps are
those that signoff and pytest print in the same runs.

.. list-table::
   :header-rows: 1
   :widths: 14 44 14

   * - Commit
     - Content
     - Wall (s)
   * - 67c73bf
     - rows at every length and finger count, seven new gallery cells
     - 856
   * - a938e20
     - the channel in two columns, with its shield over IN
     - 935
   * - 10bd228
     - the guard check and the seven faults; the channel's spec check took
       421 s, its fault check 217 s and pytest 425 s (601 tests)
     - 1221
   * - 5c7e882
     - the sampling cell laid out and signed off, with its pipeline bench
     - 1271
   * - d771c20
     - the same, README only
     - 1283
   * - 2de527b
     - the channel with its full shield; pytest 324 s (628 passed,
       4 listed misses), on 2026-12-23 after the machine was restarted
     - 1072
   * - ce28d2d
     - the channel-load bench of the sampling cell, run beside another CI
       run on the same machine
     - 1414
   * - 4b0f1f4
     - the third review's repairs; pytest 643 s (1208 passed, 4 listed
       misses), the channel's spec check 455 s and its fault check 227 s
     - 1677
   * - eb824c9
     - the own extraction; pytest 577 s (1264 passed, 2 listed misses),
       the channel's spec check 360 s and its fault check 177 s
     - 1439

The fault check runs each of the seven patches in a copy of the project: it
rebuilds the netlist and the layout, and runs only the check that the fault
must fail, so a spec fault simulates its one row at every corner and
temperature. In ``taskset -c 6,7 signoff run signoff/csa_channel.toml`` at
commit 5d2e700 on 2026-12-23, held to two cores while other runs shared the
machine, the spec check took 462 s and the fault check 180 s, as its
report.json gives them.

The sampling cell's whole sign-off run (DRC, LVS, extraction and four benches,
the pedestal bench with 40 mismatch samples) took about 2.3 minutes wall in
``taskset -c 0,1 signoff run signoff/cds_cell.toml`` at commit 8c8aaff on
2026-12-23 (06:34 to 06:36 UTC).

The own extraction adds ``make extracted check-extraction``, which took
23.2 s wall on two cores at commit 4a19cc5 on 2026-12-23 for all 20 cells,
each extracted twice (with the planes in order and with the kit's tech file)
and compared. On its netlists ``taskset -c 0-3 signoff run`` at the same
commit took 13.8 s for primitives, 56.9 s for cds_cell and 358 s for
csa_channel (spec check 215 s, fault check 142 s) on four cores. The
wire-resistance study times a channel run on the full rc network (wire
resistance record, section 3), which CI does not run.

The crossing study keeps one row in CI, reset_recovery_slow_hot_low. Its one
reset run on the own extraction took 16.9 s wall and 16.4 s of one core in
``signoff sim signoff/csa_channel.toml reset --corner ss --at temp=85 --at
vdd=1.62 -j 1`` at commit a2ec464 on 2026-12-23, which also ran the locked
reset row once at that point. ``signoff run signoff/csa_channel.toml`` on the
same design took 261 s wall and 1012 core-seconds on eight cores while other
runs shared the machine. The channel's sizing now also evaluates every corner
at 1.62 V and at cap high, which adds under a second. The clean-clone CI time
of that commit is given in its closing note.

The supply grid adds no run to CI. The wire-resistance study's runs (wire
resistance record, section 4) took about 700 s a full-network transient with
KLU, and are not part of CI. ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run`` in a fresh clone of commit ad4ba05 on 2026-12-24 passed in 1 498 s
(the tests 600 s, 1 386 passed and 2 expected failures), while the study's last
runs used the other six cores of the machine.

One run of a channel bench on the schematic takes 0.8 to 2.4
core-seconds. The core time of the tables is the sum of the sweeps' own run
times, as the table builder prints it. They are the largest new step, about
2 core-minutes.


3 Layout benchmark
==================

The gallery's layout build from an empty device cache is measured by
``make benchmark``, which draws both cells in a scratch build folder and times
the two processes with /usr/bin/time. The goal is under 20 s for both cells.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Measurement
     - Median (s)
     - Least (s)
     - Greatest (s)
   * - both gallery cells, empty cache, wall time of 5 runs after one warm-up
     - 1.58
     - 1.48
     - 1.74

The figures above come from a whole-process timing of five runs on
2026-12-22 at commit c8c4c7b. A single ``make benchmark`` on the same day gave
1.76 s.
