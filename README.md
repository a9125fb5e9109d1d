# Husaro

Husaro is a Python library of layout primitives for the front-end readout channels of photon counters and silicon strip detectors on SKY130. Every device is drawn by Magic's own sky130 generators, driven by Tcl that Python writes. The library places, abuts and wires those device cells with KLayout's Python module (klayout.db), labels the pins and reports the area of each block.

The primitives are device rows with end dummies (interdigitated and common-centroid), current mirrors, cap_mim_m3_1 unit arrays with a dummy ring, res_high_po strips, MOS capacitors, substrate-tap and n-well rings, and deep n-well pockets. The first release is to build a charge-sensitive channel and a correlated-double-sampling cell from them. Section 1 gives what is built and its sign-off state.

## 1 Primitives

Each primitive is exercised by cells of the primitive gallery. The script blocks/primitives/NAME.py draws build/gds/NAME.gds, and signoff/primitives.toml compares it with its schematic blocks/primitives/NAME.spice and runs its bench benches/primitives/NAME.sp. The gallery holds the following cells, and doc/primitives.rst records their figures.

| Primitive | Module | Gallery cells |
|---|---|---|
| row of two-finger units with end dummies | husaro/rows.py | input_device (nfet_01v8, 800 um by 0.5 um in 40 units) |
| row of one device at the kit's least sizes or an odd finger count | husaro/rows.py | nfet_short_a, nfet_short_aa, nfet_odd, nfet_least, pfet_row, pfet_odd and pfet_least, which have no bench |
| current mirror with dummies | husaro/mirror.py | current_mirror (nfet_01v8, 1:4), mirror_ratio (nfet_01v8, 2:3 in 6 and 9 fingers) |
| common-centroid row | husaro/centroid.py | common_centroid (two nfet_01v8 devices as ABBA), centroid_cross (the same pair as AB over BA) |
| cap_mim_m3_1 unit array with a dummy ring | husaro/capacitor.py | feedback_caps (Cf and C2), capacitor_chain (three units in series) |
| res_high_po strips with dummy strips | husaro/resistor.py | resistor_strips (14 strips of 40 um in series) |
| MOS capacitor | husaro/moscap.py | mos_capacitor (nfet_01v8, 96.8 um by 4 um), pfet_capacitor (pfet_01v8, 49.68 um by 8 um, no bench) |
| routing over parts: met3 tracks, met4 runs, via stacks onto pins, bridges | husaro/routing.py | tracks_over_mirror (current_mirror's nets on tracks over its devices), and the channel |
| supply grid: met3 and met4 straps over parts, tied down to each supply's own metal | husaro/grid.py | grid_over_mirror (an AVSS grid over tracks_over_mirror), and the channel's AVDD and AVSS |
| MiM array above a part on an AVSS met2 plane | blocks/primitives/array_over_strips.py | array_over_strips (Cf and C2 above 40 strips of 40 um) |
| substrate-tap ring | husaro/rings.py | every cell |
| n-well ring | husaro/rings.py | follower_pocket, pfet_row, pfet_odd, pfet_least, pfet_capacitor |
| deep n-well pocket for an isolated p-well | husaro/rings.py | follower_pocket (nfet_01v8_lvt follower with its body on OUT) |

The project's own check of the input device's guard ring, the shield over IN and the AVSS met2 plane under every MiM plate of IN (husaro/checks/guard.py) judges the channel's layout, as section 5 describes.

Every block is signed off on the netlist of the project's own extraction (section 2), named by `extracted =` for each cell of its configuration. Magic's sky130 tech file orders the MiM planes cap1 and cap2 after metal5 in its extraction section, so Magic's own netlist couples a MiM unit's met4 top plate to its met3 bottom plate through the capm plate that shields them from each other. That term read Cf as 193.85 fF and C2 as 131.21 fF against 185.09 and 125.14 fF drawn, and the two rows stood on signoff/pending as 'tool:' rows. With the planes in order, `signoff run signoff/primitives.toml` at commit a2264d5 on 2026-12-23 ends in SIGNOFF PASS, and all 18 cells are clean in DRC and LVS. doc/primitives.rst, section 2, gives the figures before and after.

The charge-sensitive channel (blocks/csa_channel) is built from the primitives, and its sign-off run ends in SIGNOFF OPEN on the two half-width input faults that its checks cannot catch (csa_channel:faults:input_half_width_enc and csa_channel:faults:input_half_width_rise); its nets are routed over its parts and it takes 17893 um2 against 20000 um2 (doc/csa_channel.rst, section 2.3). The crossing study (doc/crossings.rst) ran both blocks at the crossings of the specification's ranges. The channel was mended for the recovery at the slow, hot, low-supply crossing, which its configuration now holds as a row, and its gain is still missed at the four crossings with high caps (misses:crossing rows of signoff/pending). The correlated-double-sampling cell (blocks/cds_cell) is sized, drawn and signed off after extraction (SIGNOFF PASS), and neither block has a symbol, LEF, Verilog-A model or datasheet (the release:view rows).

## 2 Build flow

A block is built in seven steps, after a set-up step that builds the Python environment. Each step is a Makefile target and writes to its own folder under build/, as the following table shows.

| Target | Tool | Writes |
|---|---|---|
| setup | venv and pip of PYTHON_EXE | build/venv, with the package and pytest |
| sizing | ngspice sweeps, pygmid and blocks/NAME/sizing.py | build/sizing/*.pkl (gm/ID tables) and build/sizing/NAME.json |
| netlist | xschem in batch mode | build/netlist/NAME.spice |
| devices | Magic in batch mode, one run per block | build/devices/KEY.gds, one cell per distinct device |
| layout | klayout.db | build/gds/NAME.gds and build/area/NAME.json |
| extracted | Magic in batch mode, klayout.db | build/tech/sky130A.tech, build/extracted/NAME.spice and build/extracted/kit/NAME.spice |
| views | Magic and openvaf | build/lef/NAME.lef and build/osdi/NAME.osdi |
| signoff | signoff | build/signoff/NAME/report.json |

The gm/ID tables hold nfet_01v8, nfet_01v8_lvt and pfet_01v8 at tt, ss and ff and at -20, 27 and 85 C, one single-threaded ngspice sweep each, run side by side (SIZING_JOBS, default all cores). They are written in the form that pygmid's Lookup reads, with BSIM4's vdsat beside the small-signal figures, and the sizing of a block interpolates them through pygmid. The sizing prints the block's operating point and its predicted figures at every corner, and fails when one of them leaves its limit. The channel's sizing also prints, at 1.62 and 1.8 V, each term of the gain loss at cap high against its 2.5 % budget and Vds - Vdsat of every device at the baseline and at 120 fC, and names each point over the budget and each device under 100 mV at 1.8 V or under zero at a low-supply crossing. Those two lists are not met yet and stand on signoff/pending (misses:case:loss_budget and misses:case:headroom), so the sizing prints them without failing.

The extracted target runs husaro/extraction.py on every cell that a configuration lists. It copies the kit's sky130A.tech and sky130A.magicrc into build/tech, changing only the planeorder lines of the tech file, so that cap1 lies between metal3 and metal4 and cap2 between metal4 and metal5. A tech file whose planeorder lines are missing or not the kit's is refused. Each cell's GDS is flattened, its outline layer is left out, and Magic extracts it flat with coupling capacitance ("c") into build/extracted/NAME.spice, with the port order of the cell's configuration. Nets that carry no label take their schematic names from KLayout's comparison of the two netlists, because the channel's noise script finds each device by its nets. A substrate that no tap ties to a labelled net (VSUBS) is tied to the benches' ground. The same script run with the kit's own tech file writes build/extracted/kit/NAME.spice for the comparison of section 5. The parasitics parameter of husaro/extraction.py refuses anything but "c", so CI signs off on coupling capacitance. Wire resistance is extracted by the study scripts of blocks/csa_channel (extract_rc.tcl, and rc_study.sh for one group of nets at a time), whose figures the wire-resistance record gives.

The devices are drawn inside the layout run of each block, so the devices and layout targets build the same files. A device key is a hash of the generator, its parameters, the kit's release and Magic's version, and an unchanged device is never generated twice. The channel's schematic is netlisted with the kit's xschemrc, and xschem runs with a home folder of its own under build/. No block has a view yet, so the views target only prints a line.

## 3 Tools

The following tools must be on the machine. PDK_ROOT must name the folder that holds the sky130A kit.

| Tool | Use |
|---|---|
| Magic | device generators of sky130A, the project's extraction, and Magic's DRC rules and extraction run by signoff |
| KLayout | klayout.db for placement, wiring, pin labels and device terminals, and the kit's DRC deck run by signoff |
| ngspice | testbenches, run by signoff |
| netgen | LVS, run by signoff |
| xschem | schematics and their netlists |
| signoff | DRC, LVS, extraction and the specification table of every block |
| Python 3.11 or later | the library, the sizing (NumPy and pygmid from PyPI) and the tests (pytest) |

The Python named by PYTHON_EXE (python3 by default) must import klayout.db, because the library's environment is built from it (section 4). Magic has no Debian 13 package and is used as installed on the machine, as are netgen and signoff. CI installs make, ngspice and xschem from Debian only where they are missing.

## 4 Set-up

On a machine with the tools of section 3, a fresh clone is set up, built and checked by two commands, run from the top of the work tree. Nothing needs to be installed or exported first.

```
make
make check
```

The first `make` builds build/venv with `PYTHON_EXE -m venv --system-site-packages`, so that the environment sees klayout where PYTHON_EXE has it, and installs the package into it editable with its test dependency (`pip install -e ".[test]"`). pip fetches pytest, NumPy and pygmid from PyPI where PYTHON_EXE lacks them. The environment is built once and again only when pyproject.toml changes, and `make setup` builds it alone. A PYTHON given on the make command line or in the environment is used as it is, and no environment is built for it, so it must import klayout.db and hold the package's dependencies and pytest.

## 5 Commands

Two commands cover normal work. Both are run from the top of the work tree.

| Command | Action |
|---|---|
| `make` | builds the environment, the gm/ID tables, the sizing, every netlist, every layout and its extracted netlist from source |
| `make check` | runs every signoff run, the guard check, the extraction check and then the tests, building first whatever they need |

The other targets of section 2, `make guard`, `make check-extraction` and `make test` can be run alone. `make crossings` runs the crossing study outside CI: the shortest benches of both blocks at the corners of signoff/crossings/*.toml, and every bench at 1.62 and 1.98 V, with `signoff sim` on the extracted layouts, keeping the figures in build/crossings. `make check` fails when a test fails, when pytest collects no test, when the guard check or the extraction check does not pass, or when a signoff run ends in FAIL or ERROR.

`make guard` runs `husaro check-guard build/gds/csa_channel.gds`, which the package also installs as a command. It finds the input device as the one device whose gate is on the net of the IN label, and prints one line for each of three requirements: a closed p+ tap ring on AVSS round that device; AVSS on a layer above every wire of IN outside the ring, on poly, li and metal (capm never counts as a shield); and AVSS met2 under the whole of every MiM plate of IN (its capm, or its met3 under a capm), with no met1 or met2 of a net other than IN, AVSS and AVDD under a plate. When no wire of IN leaves the ring, the shield passes with a note, and when IN has no MiM plate, so does the plate verdict. It exits with 0 when all pass, 1 when one fails, 2 on a usage error, and 3 when it cannot judge the layout (no such file, an unreadable file, not exactly one top cell, no IN or AVSS label, a label off its metal, labels of one name on two nets, no device or two devices on IN). The signoff runs write to separate folders, so `make -j` is safe but not needed.

`make check-extraction` runs `husaro check-extraction` on every cell. It compares the own netlist of each cell with the kit's, pair of nets by pair of nets, and prints a line for every pair whose capacitance differs, with both values, the change and its bound. The two netlists must hold the same devices. Between the two plates of a MiM unit, the own netlist must lack the term that the capm plate stands between once the planes are in order, within 5 %. That term is the tech file's met4-to-met3 overlap (84.03 aF/um2) under the whole top plate and its fringe (70.52 aF/um, with Magic's fall-off) out to capm's edge, 7.444 fF for a 9.47 um unit. The sidewall to the unit's met4 contact strip and the fringe beyond capm's edge stay in both netlists. Any other pair at a net that touches a MiM plate may move by at most 5 % of the largest unit term at its nets, and a pair at which no plate lies must keep its value. A missing netlist, an unread line or a different device fails the check. It exits with 0 when every cell passes and 1 otherwise.

## 6 Sign-off

The command `signoff` is installed on the machine and is part of the project's tool set (`signoff help` describes it). Each block has a configuration in signoff/, listed in the following table.

| Configuration | Block |
|---|---|
| signoff/primitives.toml | primitive gallery, with the project's own limits |
| signoff/csa_channel.toml | charge-sensitive channel, with its locked limits |
| signoff/cds_cell.toml | correlated-double-sampling cell, with its locked limits |

The last line of a run gives its verdict. Only SIGNOFF PASS means that a block is signed off. The verdicts are as follows.

| Last line | Meaning | Exit |
|---|---|---|
| SIGNOFF PASS | every check passed or had nothing to judge | 0 |
| SIGNOFF OPEN | every failing item stands on signoff/pending, so the block is not signed off | 0 |
| SIGNOFF FAIL | an item failed that signoff/pending does not hold | 1 |
| SIGNOFF ERROR | the configuration could not be read | 2 |

Every row of signoff/pending names an item that is not met yet, with its reason. The list is printed by every CI run, and no release is cut while it holds a row.

## 7 Repository

The work tree is laid out as follows.

| Path | Contents |
|---|---|
| husaro/ | the library, with husaro/checks for the project's own layout checks and husaro/extraction.py for its extraction |
| blocks/NAME/ | schematic, layout script and sizing of a block (blocks/primitives holds the gallery, blocks/csa_channel the wire-resistance study: extract_rc.tcl, rc_study.sh, rc_table.py, rc_hand.py and grid_picture.py) |
| benches/NAME/ | ngspice testbenches of a block, with their scripts |
| signoff/ | sign-off configurations, locked limits and the pending list, with signoff/crossings for the crossing study's corners |
| doc/ | design review table, CI budget, the records of each block, the crossing study and the channel's wire-resistance study |
| tests/ | pytest tests, with tests/cases for inputs the project writes, tests/fixtures for files taken from elsewhere and tests/faults for the deliberate test bugs that signoff's fault check plants |

GDS, extraction output, waveforms and logs are built from source and never committed.
