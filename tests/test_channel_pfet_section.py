# ----------------------------------------------------------------
# test_channel_pfet_section.py: channel pfet cell, sizes and pins
# ----------------------------------------------------------------

import importlib.util
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro import netlist
from husaro import tech

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "build" / "netlist" / "csa_channel.spice"
CASES = Path(__file__).resolve().parent / "cases" / "pfet_section"


def load():
    path = ROOT / "blocks" / "csa_channel" / "pfet_section.py"
    spec = importlib.util.spec_from_file_location("channel_pfet_section", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


section = load()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not CHANNEL.is_file():
        pytest.fail(f"{CHANNEL} does not exist; run make netlist", pytrace=False)
    folder = tmp_path_factory.mktemp("pfet_section")
    block = section.build(CHANNEL, build=folder)
    gds, _ = block.write()
    layout = db.Layout()
    layout.read(str(gds))
    return block, layout


# ---------------------------------------------------------------- folding

def test_split_source_folds_into_nine_rows_round_the_diode():
    # 32 + 1 units at four a row: six rows of four outside, three of three in the middle
    patterns = section.fold(32, 1, 4)
    assert patterns == ["BBBB"] * 3 + ["BBB", "BAB", "BBB"] + ["BBBB"] * 3
    assert sum(pattern.count("B") for pattern in patterns) == 32


def test_units_and_fingers_a_line_takes():
    # (85 - 1 - 2 x 1.265 - 0.65) / (2 x 4.29) = 9.42, less two dummies; L 1 takes 31.3 - 2; L 8 takes 9.75
    assert section.units_per_row(4) == 7
    assert section.units_per_row(1) == 29
    assert section.fingers_per_line(8) == 9
    assert section.split(14, 9) == [7, 7]
    assert section.split(18, 9) == [9, 9]


def test_plan_of_the_schematic_sizes():
    lines = section.plan(section.devices(CASES / "good.spice"))
    kinds = [type(line).__name__ for line in lines]
    assert kinds.count("CapacitorLine") == 2 + 1 + 2
    assert kinds.count("RowLine") == 5 + 3 + 1


def test_lone_rows_share_the_lines_beside():
    lines = section.pack(section.plan(section.devices(CASES / "good.spice")))
    groups = [[group.group for group in line] for line in lines]
    assert groups[0] == ["XMLC", "XCS"]
    assert ["XCPC", "XMP5"] in groups
    assert sum(len(line) for line in groups) == len(groups) + 2


def test_a_partner_that_is_not_drawn_is_refused(monkeypatch):
    monkeypatch.setattr(section, "BESIDE", {"XMLC": ("XCN", "left")})
    with pytest.raises(HusaroError, match="XMLC shares a line with XCN, which the section does not draw"):
        section.pack(section.plan(section.devices(CASES / "good.spice")))


def test_groups_that_share_a_net_cannot_share_a_line(monkeypatch):
    # XMLC's gate and XCPC's are both VBPC
    monkeypatch.setattr(section, "BESIDE", {"XMLC": ("XCPC", "left")})
    with pytest.raises(HusaroError, match="XMLC and XCPC share VBPC, so they cannot share a line"):
        section.pack(section.plan(section.devices(CASES / "good.spice")))


def landing(net, left, right, line):
    return section.Landing(net, "met2", db.DBox(left, 0.0, right, 0.4), line)


def test_trunk_chain_joins_landings_without_a_common_column():
    # lines 0 and 1 overlap at 5 to 10 um, lines 1 and 2 at 20 to 30 um, lines 0 and 2 nowhere
    ends = [landing("N", 0.0, 10.0, 0), landing("N", 5.0, 30.0, 1), landing("N", 20.0, 40.0, 2)]
    runs = section.chain("N", ends)
    assert [[end.line for end in run] for run in runs] == [[0, 1], [1, 2]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_trunk_chain_refuses_neighbours_that_never_meet(order):
    pair = [landing("N", 0.0, 10.0, 0), landing("N", 10.5, 30.0, 1)]
    with pytest.raises(HusaroError, match="landings on lines 0 and 1 share no column"):
        section.chain("N", [pair[index] for index in order] if order == (0, 1) else pair)


def test_trunk_chain_keeps_one_run_while_a_column_is_shared():
    ends = [landing("N", 0.0, 10.0, 0), landing("N", 8.0, 30.0, 1), landing("N", 5.0, 9.5, 2)]
    assert len(section.chain("N", ends)) == 1


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("case, message", [
    ("no_xms", "has no instance XMS"),
    ("odd_xms", "XMS: nf 63 must be even"),
    ("unequal_finger", "XMS and XMPB must share one finger, got 3.22 by 4.0 um and 3.23 by 4.0 um"),
    ("wide_xmlc", "XMLC: 30 units are more than the 29 one row"),
    ("body_xmlc", "XMLC has body PL"),
    ("nfet_xmp5", "XMP5 is a sky130_fd_pr__nfet_01v8"),
    ("garbled", "'2o6' is not a number"),
])
def test_bad_netlists_are_refused(case, message):
    with pytest.raises(HusaroError, match=re.escape(message)):
        section.plan(section.devices(CASES / f"{case}.spice"))


def test_a_full_row_is_taken():
    lines = section.plan(section.devices(CASES / "full_xmlc.spice"))
    assert any(line.row.pattern == "A" * 29 for line in lines if isinstance(line, section.RowLine))


def test_missing_netlist_is_refused():
    with pytest.raises(HusaroError, match="does not exist"):
        section.devices(CASES / "absent.spice")


def test_schematic_names_a_missing_instance(tmp_path):
    with pytest.raises(HusaroError, match="has no instance XMS"):
        section.schematic(CASES / "no_xms.spice", tmp_path / "out.spice")


def test_width_just_past_the_limit_is_refused(built, monkeypatch, tmp_path):
    block, _ = built
    width = block.box().width()
    monkeypatch.setattr(section, "WIDTH_MAX", round(width - 0.01, 2))
    with pytest.raises(HusaroError, match=rf"{width:.2f} um wide, above the {width - 0.01:.2f} um limit"):
        section.build(CHANNEL, build=tmp_path)


# ---------------------------------------------------------------- schematic

def test_schematic_holds_every_instance_and_the_kept_dummy(tmp_path):
    path = section.schematic(CASES / "good.spice", tmp_path / "pfet_section.spice")
    circuit = netlist.read(path, "pfet_section")
    assert circuit.ports == list(section.PINS)
    assert set(circuit.instances) == set(section.INSTANCES) | {"XDMLC"}
    # cascode dummies: two of two fingers of 8.87 um, source and drain on PL
    dummy = circuit.instances["XDMLC"]
    assert dummy.nodes == ["PL", "AVDD", "PL", "AVDD"]
    assert dummy.params["w"] == pytest.approx(35.48)


# ---------------------------------------------------------------- drawn cell

def test_every_device_is_drawn_with_the_netlist_size(built):
    block, _ = built
    circuit = netlist.read(CHANNEL, "csa_channel")
    drawn = section.drawn(block)
    assert set(drawn) == set(section.INSTANCES)
    for name in section.INSTANCES:
        width, length, fingers = netlist.size(circuit, name, "w", "l", "nf")
        count, finger, drawn_length = drawn[name]
        assert count == int(fingers), name
        assert count * finger == pytest.approx(width, rel=1e-3), name
        assert drawn_length == pytest.approx(length), name


def test_drawn_cells_match_the_lines(built):
    block, layout = built
    expected = Counter()
    for line in block.lines:
        if isinstance(line, section.RowLine):
            for letter in line.row.pattern:
                expected[line.row.request(letter).key] += 1
            expected[line.row.dummy_request().key] += 2
        else:
            expected[line.request().key] += 1
    top = layout.top_cell()
    found = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert found == expected
    # 64 + 2 + 2 + 4 + 8 + 32 + 2 fingers in units, 14 + 18 + 6 in capacitor devices
    assert sum(2 * len(line.row.pattern) for line in block.lines if isinstance(line, section.RowLine)) == 114


def test_pins_sit_on_their_landings(built):
    block, layout = built
    outline = block.box()
    assert outline.width() <= section.WIDTH_MAX
    labels = {}
    for name in ("met1", "met2"):
        index = layout.find_layer(*tech.LAYERS[f"{name}.label"])
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            labels[shape.text.string] = (name, shape.dtext.position())
    assert set(block.pins) == set(section.PINS) == set(labels)
    for net, area in block.pins.items():
        layer, point = labels[net]
        assert area.contains(point), net
        assert block.covers(layer, point), net
        assert block.ring.inner.contains(point), net


def test_diode_and_output_columns_align(built):
    # the diode has its gate contacts on top, the output below, so their cells differ in height
    block, _ = built
    line = next(line for line in block.lines if isinstance(line, section.RowLine) and line.diode == "XMPB")
    devices = {block.device(line.row.request(letter)).cell.cell_index(): block.device(line.row.request(letter))
               for letter in "AB"}
    bottoms = set()
    for instance in block.top.each_inst():
        device = devices.get(instance.cell_index)
        if device is not None and line.row.box.contains(instance.dcplx_trans * device.columns[0].center()):
            bottoms.add(round((instance.dcplx_trans * device.columns[0]).bottom, 3))
    assert len(bottoms) == 1
