# Husaro

Husaro is a Python library of layout primitives for the front-end readout channels of photon counters and silicon strip detectors on SKY130. Every device is drawn by Magic's own sky130 generators, driven by Tcl that Python writes. The library places, abuts and wires those device cells with KLayout's Python module (klayout.db), labels the pins and reports the area of each block.

The primitives are current mirrors with dummies, interdigitated and common-centroid device rows, cap_mim_m3_1 unit arrays with a dummy ring, res_high_po strips, and substrate-tap and n-well guard rings. The first release builds a charge-sensitive channel and a correlated-double-sampling cell from them. Each primitive is exercised by a cell of the primitive gallery, which is signed off like a block.

## 1 Build flow

A block is built in six steps. Each step is a Makefile target and writes to its own folder under build/, as the following table shows.

| Target | Tool | Writes |
|---|---|---|
| sizing | ngspice sweeps, pygmid and blocks/NAME/sizing.py | build/sizing/*.pkl (gm/ID tables) and build/sizing/NAME.json |
| netlist | xschem in batch mode | build/netlist/NAME.spice |
| devices | Magic in batch mode, one run per block | build/devices/KEY.gds, one cell per distinct device |
| layout | klayout.db | build/gds/NAME.gds and build/area/NAME.json |
| views | Magic and openvaf | build/lef/NAME.lef and build/osdi/NAME.osdi |
| signoff | signoff | build/signoff/NAME/report.json |

The gm/ID tables hold nfet_01v8, nfet_01v8_lvt and pfet_01v8 at tt, ss and ff and at -20, 27 and 85 C, one single-threaded ngspice sweep each, run side by side (SIZING_JOBS, default all cores). They are written in the form that pygmid's Lookup reads, and the sizing of a block interpolates them through pygmid. The sizing prints the block's operating point and its predicted figures at every corner, and fails when one of them leaves its limit.

The devices are drawn inside the layout run of each block, so the devices and layout targets build the same files. A device key is a hash of the generator and its parameters, and an unchanged device is never generated twice. The channel's schematic is netlisted with the kit's xschemrc, and xschem runs with a home folder of its own under build/. No block has a view yet, so the views target only prints a line.

## 2 Tools

The following tools must be on the machine. PDK_ROOT must name the folder that holds the sky130A kit.

| Tool | Use |
|---|---|
| Magic | device generators of sky130A, and Magic's DRC rules and extraction run by signoff |
| KLayout | klayout.db for placement, wiring, pin labels and device terminals, and the kit's DRC deck run by signoff |
| ngspice | testbenches, run by signoff |
| netgen | LVS, run by signoff |
| xschem | schematics and their netlists |
| signoff | DRC, LVS, extraction and the specification table of every block |
| Python 3.11 or later | the library, the sizing (NumPy and pygmid from PyPI) and the tests (pytest) |

The Python that runs the library must import klayout.db. The Makefile takes it from PYTHON, else PYTHON_EXE, else python3. Magic has no Debian 13 package and is used as installed on the machine, as are netgen and signoff. CI installs make, ngspice and xschem from Debian only where they are missing.

## 3 Set-up

On a fresh machine with the tools of section 2, the package and its test dependency are installed into a virtual environment that sees the site packages of the Python holding klayout.

```
git clone REPOSITORY husaro
cd husaro
"${PYTHON_EXE:-python3}" -m venv --system-site-packages build/venv
build/venv/bin/python -m pip install -e ".[test]"
export PYTHON=$PWD/build/venv/bin/python
```

## 4 Commands

Two commands cover normal work. Both are run from the top of the work tree.

| Command | Action |
|---|---|
| `make` | builds the gm/ID tables, the sizing, every netlist and every layout from source |
| `make check` | runs the tests and every signoff run |

The other targets of section 1 and `make test` can be run alone. `make check` fails when a test fails, when pytest collects no test, or when a signoff run ends in FAIL or ERROR. The signoff runs write to separate folders, so `make -j` is safe but not needed.

## 5 Sign-off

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

## 6 Repository

The work tree is laid out as follows.

| Path | Contents |
|---|---|
| husaro/ | the library |
| blocks/NAME/ | schematic, layout script and sizing of a block (blocks/primitives holds the gallery) |
| benches/NAME/ | ngspice testbenches of a block, with their scripts |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design review table, CI budget and the records of each block |
| tests/ | pytest tests, with tests/cases for inputs the project writes and tests/fixtures for files taken from elsewhere |

GDS, extraction output, waveforms and logs are built from source and never committed.
