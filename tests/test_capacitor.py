# ----------------------------------------------------------------
# test_capacitor.py: MiM values against hand and simulation
# ----------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro import capacitor
from husaro import device as devices
from husaro import extraction
from husaro import magic
from husaro import tech
from husaro.block import Block
from husaro.capacitor import Array, Capacitor

from conftest import extracted, run_bench, run_channel_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "capacitor"
SCHEMATIC = ROOT / "blocks" / "primitives" / "feedback_caps.spice"
BENCH = ROOT / "benches" / "primitives" / "feedback_caps.sp"
CHAIN_SCHEMATIC = ROOT / "blocks" / "primitives" / "capacitor_chain.spice"
CHAIN_BENCH = ROOT / "benches" / "primitives" / "capacitor_chain.sp"
DOC = ROOT / "doc" / "primitives.rst"
FIGURES = {"CF": "cf_ff", "C2": "c2_ff"}


# ---------------------------------------------------------------- formula

def test_unit_capacitance_by_hand():
    # 2.00 fF/um2 x (9.47 + 0.15)^2 um2
    assert capacitor.capacitance(9.47, 9.47) == pytest.approx(185.0888, abs=1e-3)
    assert capacitor.capacitance(9.47, 9.47, "high") == pytest.approx(2.23 * 9.715 ** 2, rel=1e-9)
    assert capacitor.capacitance(9.47, 9.47, "low") == pytest.approx(1.78 * 9.525 ** 2, rel=1e-9)


def test_unit_capacitance_unknown_corner():
    with pytest.raises(HusaroError, match="unknown cap corner 'slow'"):
        capacitor.capacitance(9.47, 9.47, "slow")


def test_unit_side_for_the_channel_values(gallery):
    values = gallery("feedback_caps").VALUES
    assert capacitor.unit_side(values["CF"], 1) == pytest.approx(9.47)
    assert capacitor.unit_side(values["C2"], 1) == pytest.approx(7.76)


def test_schematic_sizes_follow_the_values(gallery):
    module = gallery("feedback_caps")
    for found in module.capacitors(SCHEMATIC):
        assert found.side == pytest.approx(capacitor.unit_side(module.VALUES[found.name], found.units))


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("side, units, message", [
    (1.99, 1, "needs 1.99 um units, below the kit's minimum of 2.0 um"),
    (1.99, 4, "needs 1.99 um units, below the kit's minimum of 2.0 um"),
    (30.01, 1, "needs 30.01 um units, above the generator's maximum of 30.0 um"),
])
def test_unit_side_just_outside_limits(side, units, message):
    with pytest.raises(HusaroError, match=re.escape(message)):
        capacitor.unit_side(units * capacitor.capacitance(side, side), units)


@pytest.mark.parametrize("side, units", [(2.0, 1), (2.0, 4), (30.0, 1)])
def test_unit_side_at_limits(side, units):
    assert capacitor.unit_side(units * capacitor.capacitance(side, side), units) == side


@pytest.mark.parametrize("value, units, message", [
    (185.0, 0, "whole number of units of at least 1"),
    (185.0, 1.0, "whole number of units of at least 1"),
    (0.0, 1, "capacitance must be positive"),
])
def test_unit_side_refuses(value, units, message):
    with pytest.raises(HusaroError, match=re.escape(message)):
        capacitor.unit_side(value, units)


@pytest.mark.parametrize("value, message", [
    ("50", "capacitance must be a finite number of fF, got '50'"),
    (math.nan, "capacitance must be a finite number of fF, got nan"),
    (math.inf, "capacitance must be a finite number of fF, got inf"),
    (True, "capacitance must be a finite number of fF, got True"),
    (-185.0, "capacitance must be positive, got -185.0 fF"),
])
def test_unit_side_refuses_a_value_that_is_no_capacitance(value, message):
    with pytest.raises(HusaroError, match=re.escape(message)):
        capacitor.unit_side(value, 1)


@pytest.mark.parametrize("side", [1.99, 30.01])
def test_capacitor_side_outside_generator(side):
    with pytest.raises(HusaroError, match="unit side"):
        Capacitor("CX", side, 1, top="A", bottom="B")


def test_capacitor_side_at_generator_limits():
    assert Capacitor("CX", 2.0, 1, top="A", bottom="B").side == 2.0
    assert Capacitor("CX", 30.0, 1, top="A", bottom="B").side == 30.0


@pytest.mark.parametrize("capacitors, message", [
    ([], "at least one capacitor"),
    ([Capacitor("CX", 5.0, 1, "A", "B"), Capacitor("CX", 5.0, 1, "A", "C")], "names repeat"),
    ([Capacitor("CX", 5.0, 1, "AVSS", "B")], "dummy net AVSS"),
    ([Capacitor("CX", 5.0, 1, "A", "A")], "both plates on A"),
])
def test_array_refuses(capacitors, message):
    with pytest.raises(HusaroError, match=message):
        Array(capacitors, dummy_net="AVSS")


def test_mim_request_limits():
    with pytest.raises(HusaroError, match="below the kit's minimum of 2.0 um"):
        magic.mim("cap_mim_m3_1", 1.99, 5.0)
    with pytest.raises(HusaroError, match="above the library's maximum of 30.0 um"):
        magic.mim("cap_mim_m3_1", 5.0, 30.01)
    with pytest.raises(HusaroError, match="off the generator's 0.01 um grid"):
        magic.mim("cap_mim_m3_1", 5.005, 5.0)


@pytest.mark.parametrize("cell, schematic, message", [
    ("feedback_caps", CASES / "feedback_caps_oblong.spice", "XCF is 9.47 by 9.48 um; the array draws square units"),
    ("capacitor_chain", CASES / "capacitor_chain_oblong.spice", "XCB is 6.01 by 6.0 um; the array draws square units"),
])
def test_gallery_refuses_a_unit_0_01_um_off_square(gallery, cell, schematic, message):
    with pytest.raises(HusaroError, match=re.escape(message)):
        gallery(cell).capacitors(schematic)


# ---------------------------------------------------------------- unit terminals
# Crafted cells of one 9.47 um unit in the generator's layers, each a step past one refusal.

SIDE = 9.47


def crafted_unit(changes=None):
    shapes = {
        "plate":       ("met3", (0.0, 0.0, SIDE + 1.86, SIDE + 0.4)),
        "capm":        ("capm", (0.2, 0.2, SIDE + 0.2, SIDE + 0.2)),
        "top":         ("met4", (0.395, 0.395, SIDE + 0.005, SIDE + 0.005)),
        "top_via":     ("via3", (2.0, 2.0, 2.2, 2.2)),
        "contact":     ("met4", (SIDE + 1.36, 0.06, SIDE + 1.84, SIDE + 0.34)),
        "contact_via": ("via3", (SIDE + 1.5, 1.0, SIDE + 1.7, 1.2)),
    }
    shapes.update(changes or {})
    request = magic.mim("cap_mim_m3_1", SIDE, SIDE)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(request.key)
    for shape in shapes.values():
        if shape is not None:
            layer, corners = shape
            cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.DBox(*corners))
    unit = devices.Device(request=request, cell=cell, box=cell.dbbox())
    devices._mim_terminals(layout, unit)
    return unit


def test_crafted_unit_plates():
    unit = crafted_unit()
    assert unit.capm.width() == pytest.approx(SIDE)
    assert unit.top_plate.left == pytest.approx(0.395)
    assert unit.bottom_contact.left == pytest.approx(SIDE + 1.36)
    assert unit.bottom_plate.right == pytest.approx(SIDE + 1.86)


@pytest.mark.parametrize("changes, message", [
    ({"capm": ("capm", (0.2, 0.2, SIDE + 0.22, SIDE + 0.2))}, "capm is 9.490 by 9.470 um, asked for 9.47 by 9.47"),
    ({"capm": ("capm", (0.2, 0.2, SIDE + 0.2, SIDE + 0.22))}, "capm is 9.470 by 9.490 um, asked for 9.47 by 9.47"),
    ({"second_capm": ("capm", (SIDE + 0.5, 1.0, SIDE + 0.9, 1.4))}, "expected one capm and one met3 plate, found 2 and 1"),
    ({"second_plate": ("met3", (SIDE + 3.0, 0.0, SIDE + 4.0, 1.0))}, "expected one capm and one met3 plate, found 1 and 2"),
    ({"capm": None}, "expected one capm and one met3 plate, found 0 and 1"),
    ({"contact": None, "contact_via": None}, "expected one met4 top plate and one met4 bottom contact"),
    ({"second_contact": ("met4", (SIDE + 0.6, 0.06, SIDE + 0.9, 1.0))}, "expected one met4 top plate and one met4 bottom contact"),
    ({"top_via": None}, "a plate has no via3 to met4"),
    ({"contact_via": None}, "a plate has no via3 to met4"),
    ({"contact_via": ("via3", (SIDE + 1.5, SIDE + 0.5, SIDE + 1.7, SIDE + 0.7))}, "a plate has no via3 to met4"),
])
def test_crafted_unit_refused(changes, message):
    with pytest.raises(HusaroError, match=re.escape(message)):
        crafted_unit(changes)


def test_crafted_unit_capm_0_01_um_off_is_kept():
    # the generator rounds to 0.01 um, so one grid step is within the check's 0.011 um
    unit = crafted_unit({"capm": ("capm", (0.2, 0.2, SIDE + 0.21, SIDE + 0.21))})
    assert unit.capm.width() == pytest.approx(SIDE + 0.01)


# ---------------------------------------------------------------- array drawing

def draw_array(folder, capacitors, name="array"):
    array = Array(capacitors, dummy_net="AVSS")
    block = Block(name, build=folder)
    block.prepare(array.requests())
    array.draw(block, 0.0, 0.0)
    return block, array


def label_nets(block, folder):
    """For each pin label of a drawn block, the nets its met3 and met4 labels sit on, via3 and capm included."""
    gds = Path(folder) / f"{block.name}.gds"
    block.layout.write(str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(block.name)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in ("met3", "met4", "via3", "capm")}

    # via3 over capm lands on the top plate, elsewhere on met3
    lower = layers["via3"] - layers["capm"]
    upper = layers["via3"] & layers["capm"]
    l2n.register(lower, "via3_met3")
    l2n.register(upper, "via3_capm")
    for name in ("met3", "met4", "capm"):
        l2n.connect(layers[name])
    for first, second in ((layers["met3"], lower), (lower, layers["met4"]), (layers["capm"], upper), (upper, layers["met4"])):
        l2n.connect(first, second)
    l2n.extract_netlist()

    found = {}
    for metal in ("met3", "met4"):
        for shape in top.shapes(layout.layer(*tech.LAYERS[f"{metal}.label"])).each():
            if shape.is_text():
                net = l2n.probe_net(layers[metal], db.DPoint(shape.text_dpos.x, shape.text_dpos.y))
                if net is None:
                    pytest.fail(f"label {shape.text_string} is on no {metal}")
                found.setdefault(shape.text_string, set()).add(net.cluster_id)
    return found


def assert_one_net_each(nets, names):
    assert set(nets) == set(names)
    assert all(len(clusters) == 1 for clusters in nets.values()), nets
    assert len(set.union(*nets.values())) == len(names), nets


def capm_sides(block):
    region = block.region("capm").merged()
    return sorted(round(polygon.bbox().width() * block.layout.dbu, 3) for polygon in region.each())


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_dummy_takes_the_largest_unit_in_either_order(tmp_path, order):
    sizes = {"small": Capacitor("CS", 3.0, 2, top="A", bottom="B"),
             "large": Capacitor("CL", 4.0, 1, top="A", bottom="C")}
    capacitors = [sizes[name] for name in order]
    assert Array(capacitors).dummy() == magic.mim(capacitor.GENERATOR, 4.0, 4.0)

    # 4 by 4 places: two small units, one large unit and 13 large dummies
    block, _ = draw_array(tmp_path, capacitors)
    assert capm_sides(block) == [3.0, 3.0] + [4.0] * 14
    assert_one_net_each(label_nets(block, tmp_path), ["A", "B", "C", "AVSS"])


def test_array_outline_does_not_depend_on_order(tmp_path):
    small = Capacitor("CS", 3.0, 2, top="A", bottom="B")
    large = Capacitor("CL", 4.0, 1, top="A", bottom="C")
    first, _ = draw_array(tmp_path / "first", [small, large])
    second, _ = draw_array(tmp_path / "second", [large, small])
    assert first.box() == second.box()


def test_edge_join_crossing_refused(tmp_path):
    # X's tops in rows 1 and 3 meet on the met4 edge across Y's track between them
    capacitors = [Capacitor("C1", 2.0, 1, top="X", bottom="B1"), Capacitor("C2", 2.0, 1, top="Y", bottom="B2"),
                  Capacitor("C3", 2.0, 1, top="X", bottom="B3")]
    with pytest.raises(HusaroError, match="the edge join of X on met4 would cross Y"):
        draw_array(tmp_path, capacitors)


def test_edge_join_of_neighbours_kept(tmp_path):
    capacitors = [Capacitor("C1", 2.0, 1, top="X", bottom="B1"), Capacitor("C2", 2.0, 1, top="X", bottom="B2"),
                  Capacitor("C3", 2.0, 1, top="Y", bottom="B3")]
    block, array = draw_array(tmp_path, capacitors)
    assert array.pins["X"][0] == "met4"
    assert_one_net_each(label_nets(block, tmp_path), ["X", "Y", "B1", "B2", "B3", "AVSS"])


# ---------------------------------------------------------------- chained capacitors

@pytest.mark.parametrize("plates, edge", [
    # B's bottom track sits under C's in channel 1, so B joins on the met4 edge
    ([("A", "B"), ("B", "C")], "met4"),
    # B's met3 and met4 tracks are the top tracks of channels 1 and 2, so B joins on the met3 edge
    ([("X", "Y"), ("Z", "B"), ("B", "W")], "met3"),
])
def test_net_on_top_and_bottom_plates_is_joined(tmp_path, plates, edge):
    capacitors = [Capacitor(f"C{number}", 3.0, 1, top=top, bottom=bottom) for number, (top, bottom) in enumerate(plates)]
    block, array = draw_array(tmp_path, capacitors)
    names = {net for pair in plates for net in pair} | {"AVSS"}
    assert_one_net_each(label_nets(block, tmp_path), names)
    assert array.pins["B"][0] == edge


def test_chained_net_refused_when_both_edges_cross(tmp_path):
    # B's tracks straddle D on met3 and C on met4
    capacitors = [Capacitor("CA", 3.0, 1, top="A", bottom="B"), Capacitor("CB", 3.0, 1, top="C", bottom="D"),
                  Capacitor("CC", 3.0, 1, top="B", bottom="E")]
    with pytest.raises(HusaroError, match="the edge join of B on met3 would cross D"):
        draw_array(tmp_path, capacitors)


def test_chain_gallery_cell_nets(tmp_path, gallery):
    block = gallery("capacitor_chain").build(build=tmp_path)
    assert_one_net_each(label_nets(block, tmp_path), ["A", "B", "C", "D", "AVSS"])
    assert {net: pin[0] for net, pin in block.array.pins.items()} == {
        "A": "met4", "B": "met4", "C": "met3", "D": "met3", "AVSS": "met3"}


# ---------------------------------------------------------------- simulation

def bench_figures(tmp_path, subcircuit, section="tt"):
    return run_bench(tmp_path, BENCH, subcircuit, tuple(FIGURES.values()), section=section)


def test_schematic_simulation_matches_formula(tmp_path, gallery):
    figures = bench_figures(tmp_path, SCHEMATIC)
    for found in gallery("feedback_caps").capacitors(SCHEMATIC):
        assert figures[FIGURES[found.name]] == pytest.approx(found.drawn(), rel=0.01)


def test_bench_sees_a_doubled_capacitor(tmp_path):
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(SCHEMATIC.read_text().replace("XCF IN PRE sky130_fd_pr__cap_mim_m3_1 W=9.47 L=9.47",
                                                     "XCF IN PRE sky130_fd_pr__cap_mim_m3_1 W=9.47 L=9.47\n"
                                                     "XCF2 IN PRE sky130_fd_pr__cap_mim_m3_1 W=9.47 L=9.47"))
    figures = bench_figures(tmp_path, doubled)
    assert figures["cf_ff"] == pytest.approx(2 * capacitor.capacitance(9.47, 9.47), rel=0.01)
    assert figures["c2_ff"] == pytest.approx(capacitor.capacitance(7.76, 7.76), rel=0.01)


def test_chain_bench_by_hand(tmp_path):
    # 2.00 fF/um2 x (6 + 0.15)^2 um2 = 75.645 fF each
    figures = run_bench(tmp_path, CHAIN_BENCH, CHAIN_SCHEMATIC, ("ca_ff", "cb_ff", "cc_ff", "spread_pct"))
    for name in ("ca_ff", "cb_ff", "cc_ff"):
        assert figures[name] == pytest.approx(75.645, rel=0.001)
    assert figures["spread_pct"] < 0.01


def test_chain_bench_sees_a_doubled_middle_capacitor(tmp_path):
    # 75.645, 151.29 and 75.645 fF spread by 75.645 / 100.86 = 75.0 %
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(CHAIN_SCHEMATIC.read_text().replace("XCC C D", "XCB2 B C sky130_fd_pr__cap_mim_m3_1 W=6 L=6\nXCC C D"))
    figures = run_bench(tmp_path, CHAIN_BENCH, doubled, ("cb_ff", "spread_pct"))
    assert figures["cb_ff"] == pytest.approx(151.29, rel=0.001)
    assert figures["spread_pct"] == pytest.approx(75.0, rel=0.01)


# ---------------------------------------------------------------- cap corners
# The kit's sky130.lib.spice takes the MiM's ca and dw from parameters_cap_high.spice in
# section hh and from parameters_cap_low.spice in section ll.

SECTIONS = [("high", "hh"), ("low", "ll")]


def corner_table(text):
    """The capacitor rows of the cap corner table in section 2 of doc/primitives.rst, by capacitor name."""
    section = re.search(r"^2 Feedback capacitors\n=+\n(.*?)(?=^\d+ [^\n]+\n=+\n|\Z)", text, re.S | re.M)
    if section is None:
        pytest.fail("doc/primitives.rst has no section 2 Feedback capacitors", pytrace=False)
    tables = []
    for block in re.findall(r"^\.\. list-table::\n((?:   .*\n|\n)+)", section.group(1), re.M):
        rows = [re.findall(r"^ {3}[* ] - (.*)$", row, re.M)
                for row in re.split(r"^(?=   \* - )", block, flags=re.M) if row.startswith("   * - ")]
        if rows and "High (fF)" in rows[0] and "Low (fF)" in rows[0]:
            tables.append(rows)
    if len(tables) != 1:
        pytest.fail(f"section 2 of doc/primitives.rst holds {len(tables)} cap corner tables, not one", pytrace=False)
    header, *rows = tables[0]
    found = {}
    for row in rows:
        if len(row) != len(header):
            pytest.fail(f"cap corner row {row} has {len(row)} cells for {len(header)} columns", pytrace=False)
        try:
            found[row[0].split(",")[0]] = {column: float(cell) for column, cell in zip(header[1:], row[1:])}
        except ValueError:
            pytest.fail(f"cap corner row {row} holds a cell that is not a number", pytrace=False)
    return found


def test_corner_table_read():
    table = corner_table(DOC.read_text())
    assert set(table) == {"Cf", "C2"}
    assert table["Cf"]["Side (um)"] == 9.47


def test_corner_table_missing_fails():
    with pytest.raises(pytest.fail.Exception, match="holds 0 cap corner tables"):
        corner_table((CASES / "primitives_no_corner_table.rst").read_text())


def test_corner_table_garbled_fails():
    garbled = DOC.read_text().replace("     - 210.47\n", "     - 210.47 fF\n")
    with pytest.raises(pytest.fail.Exception, match="not a number"):
        corner_table(garbled)


@pytest.mark.parametrize("corner, section", SECTIONS)
def test_cap_corner_table_against_kit_sections(tmp_path, corner, section):
    # a section that left the typical ca and dw would read 185.09 fF, 12 % from either column
    figures = bench_figures(tmp_path, SCHEMATIC, section)
    table = corner_table(DOC.read_text())
    for name, figure in (("Cf", "cf_ff"), ("C2", "c2_ff")):
        side = table[name]["Side (um)"]
        assert table[name][f"{corner.capitalize()} (fF)"] == pytest.approx(figures[figure], rel=0.01)
        assert capacitor.capacitance(side, side, corner) == pytest.approx(figures[figure], rel=0.01)


# ---------------------------------------------------------------- extraction

def extracted_value(row):
    """The tt value of one row from signoff's table of the last primitives run."""
    return extracted("primitives", row, "tt")[0]


def run_magic(folder, lines):
    """Runs Tcl lines in Magic with the kit's rc file in folder; a non-zero exit fails the test."""
    script = Path(folder) / "script.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(script)], cwd=folder,
                            capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"Magic exited with {result.returncode}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}",
                    pytrace=False)
    return result


def lone_plates(text):
    """Top and bottom net of the one MiM unit in an extracted netlist."""
    units = re.findall(r"^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1\b", text, re.M)
    if len(units) != 1:
        pytest.fail(f"the lone unit was extracted as {len(units)} units", pytrace=False)
    return units[0]


def plate_coupling(text):
    """Capacitance in fF that an extracted netlist of one MiM unit puts between the unit's plates."""
    plates = set(lone_plates(text))
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].startswith("C") or set(words[1:3]) != plates:
            continue
        number = re.fullmatch(r"(\d+\.?\d*(?:[eE][-+]?\d+)?)f", words[3])
        if number is None:
            pytest.fail(f"cannot read the plate capacitance in '{line}'", pytrace=False)
        values.append(float(number.group(1)))
    if not values:
        pytest.fail("the extraction puts no capacitance between the plates of the lone unit", pytrace=False)
    return sum(values)


def lone_unit(folder, side):
    request = magic.mim(capacitor.GENERATOR, side, side)
    block = Block("lone", build=folder)
    return block.prepare([request])[0], block.build / "devices" / f"{request.key}.gds"


def lone_extraction(folder, side, planes):
    """Magic's netlist of one kit unit alone, with the own plane order or the kit's."""
    folder = Path(folder) / planes
    folder.mkdir(parents=True, exist_ok=True)
    _, path = lone_unit(folder, side)
    rcfile = extraction.write_tech(folder / "tech")[1] if planes == "own" else tech.magicrc()
    extraction.flatten(path, "lone", folder / "flat.gds")
    magic.run(extraction.script("lone"), folder, rcfile)
    spice = folder / "lone.spice"
    if not spice.is_file():
        pytest.fail("Magic wrote no extraction of the lone unit", pytrace=False)
    return spice.read_text()


def lone_bench(folder, side):
    """cf_ff of the feedback_caps bench with the own extraction of a lone unit between IN and PRE."""
    text = lone_extraction(folder, side, "own")
    top, bottom = lone_plates(text)
    names = {top: "IN", bottom: "PRE", extraction.SUBSTRATE: "AVSS"}
    body = [line for line in text.splitlines() if line[:1] in ("X", "C")]
    lines = [" ".join([words[0], *(names.get(node, node) for node in words[1:3]), *words[3:]])
             for words in map(str.split, body)]
    wrapper = Path(folder) / "lone_bench.spice"
    wrapper.write_text("\n".join([".subckt feedback_caps IN PRE PHDR AVSS", *lines, ".ends feedback_caps"]) + "\n")
    return bench_figures(Path(folder) / "bench", wrapper)["cf_ff"]


def test_tech_coefficients_read():
    assert extraction.tech_coefficients() == {"sidewall": 94.0, "offset": 0.57, "overlap": 84.03, "fringe": 70.52}


@pytest.mark.parametrize("case, message", [
    ("tech_other_variant.tech", "lacks met4-to-met3 coefficients"),
    ("tech_twice.tech", "gives defaultoverlap allm4 metal4 allm3 metal3 twice"),
    ("tech_garbled.tech", "cannot read 'defaultoverlap allm4 metal4 allm3 metal3 84.O3'"),
])
def test_tech_coefficients_refuse(case, message):
    with pytest.raises(HusaroError, match=re.escape(message)):
        extraction.tech_coefficients(CASES / case)


def test_run_magic_fails_on_exit_status(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="Magic exited with 3"):
        run_magic(tmp_path, ["exit 3"])


@pytest.mark.parametrize("case, message", [
    ("lone_no_coupling.spice", "no capacitance between the plates"),
    ("lone_garbled.spice", "cannot read the plate capacitance in 'C0 m3_0_0# c1_40_40# 8.55965q'"),
    ("lone_two_units.spice", "extracted as 2 units"),
])
def test_plate_coupling_refuses(case, message):
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        plate_coupling((CASES / case).read_text())


def test_hand_plate_terms_of_the_channel_unit(tmp_path):
    # 9.08^2 um2 x 84.03 aF/um2; 9.08 um x 70.52 aF/um x (3 x 0.373 + 0.803); 94.0 x 9.08 / (1.355 + 0.57) aF
    unit, _ = lone_unit(tmp_path, 9.47)
    terms = extraction.plate_terms(unit, extraction.tech_coefficients())
    assert terms["overlap"] == pytest.approx(6.928, abs=0.002)
    assert terms["fringe"] == pytest.approx(1.231, abs=0.002)
    assert terms["sidewall"] == pytest.approx(0.443, abs=0.002)


def test_shielded_term_of_the_channel_unit(tmp_path):
    # 6.928 fF of overlap and 4 x 9.08 um x 70.52 aF/um x 0.6366 atan(1.681 x 0.195)
    unit, _ = lone_unit(tmp_path, 9.47)
    assert extraction.shielded_term(unit, extraction.tech_coefficients()) == pytest.approx(7.444, abs=0.002)


def test_hand_plate_terms_refuse_a_contact_left_of_the_plate():
    unit = crafted_unit()
    unit.bottom_contact = db.DBox(-0.6, 0.06, -0.1, SIDE + 0.34)
    with pytest.raises(HusaroError, match="does not sit on met3 left of the contact strip"):
        extraction.plate_terms(unit, extraction.tech_coefficients())


def test_shielded_term_refuses_a_top_plate_past_capm():
    unit = crafted_unit()
    unit.top_plate = db.DBox(0.1, 0.395, SIDE + 0.005, SIDE + 0.005)
    with pytest.raises(HusaroError, match="the top plate does not lie within capm"):
        extraction.shielded_term(unit, extraction.tech_coefficients())


# every unit size of the blocks and the gallery: Cf, C2, the sampling cell's Cs and the chain's
SIZES = [9.47, 7.76, 12.05, 6.0]


@pytest.mark.parametrize("side", SIZES)
def test_lone_unit_coupling_is_the_tech_file_term(tmp_path, side):
    # With the kit's plane order. The terms left out, Magic's corners and its 5 nm grid, stay
    # under 1 %; leaving out the sidewall or the fringe moves the sum by 5 % or more, so 2 %
    # tells them apart. Overlap and fringe pass through the capm plate, which shields met4
    # from met3 in silicon.
    terms = extraction.plate_terms(lone_unit(tmp_path, side)[0], extraction.tech_coefficients())
    coupling = plate_coupling(lone_extraction(tmp_path, side, "kit"))
    assert sum(terms.values()) == pytest.approx(coupling, rel=0.02)
    assert terms["overlap"] + terms["fringe"] > 0.9 * coupling


@pytest.mark.parametrize("side", SIZES)
def test_lone_unit_loses_the_shielded_term_in_order(tmp_path, side):
    term = extraction.shielded_term(lone_unit(tmp_path, side)[0], extraction.tech_coefficients())
    kit = plate_coupling(lone_extraction(tmp_path, side, "kit"))
    own = plate_coupling(lone_extraction(tmp_path, side, "own"))
    assert kit - own == pytest.approx(term, rel=extraction.TOLERANCE)


@pytest.mark.parametrize("side", SIZES)
def test_lone_unit_bench_on_own_netlist_reads_the_formula(tmp_path, side):
    assert lone_bench(tmp_path, side) == pytest.approx(capacitor.capacitance(side, side), rel=0.01)


@pytest.mark.signoff
@pytest.mark.parametrize("name, row", [("CF", "feedback_cf"), ("C2", "restore_c2")])
def test_extracted_bench_matches_formula(gallery, name, row):
    found = {item.name: item for item in gallery("feedback_caps").capacitors(SCHEMATIC)}[name]
    assert extracted_value(row) == pytest.approx(found.drawn(), rel=0.01)


# ---------------------------------------------------------------- kit sections
# The kit carries two MiM models. Its combined library, which signoff and the
# benches load, is ca (w + dw) (l + dw); the older ngspice library adds a
# perimeter term and reads 0.1 to 0.3 % more. The formula follows the first.

LONE_UNITS = ROOT / "tests" / "cases" / "capacitor" / "lone_units.sp"


@pytest.mark.parametrize("corner, section", [("typical", "tt"), ("high", "hh"), ("low", "ll")])
def test_formula_is_the_simulated_model(tmp_path, corner, section):
    figures, _ = run_channel_deck(tmp_path, LONE_UNITS, "", {}, corner=section)
    for name, (w, l) in (("one_ff", (9.47, 9.47)), ("two_ff", (7.76, 12.05)), ("six_ff", (6.0, 6.0))):
        assert capacitor.capacitance(w, l, corner) == pytest.approx(figures[name], rel=1e-4), name
