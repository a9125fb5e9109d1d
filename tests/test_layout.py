# ----------------------------------------------------------------
# test_layout.py: limits of rings, rows, wiring and blocks
# ----------------------------------------------------------------

import json

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro import magic
from husaro import rings
from husaro import tech
from husaro import wiring
from husaro.block import Block
from husaro.rows import Row, Unit


@pytest.fixture
def block(tmp_path):
    return Block("limits", build=tmp_path)


def nfet(length=0.5, source="AVSS", drain="D", gate="G", width=10.0):
    return Unit("nfet_01v8", width, length, source=source, drain=drain, gate=gate)


# ---------------------------------------------------------------- block

def test_unknown_kit_is_refused_by_block(tmp_path):
    with pytest.raises(HusaroError, match=r"unknown kit 'nokit': Husaro draws only sky130A"):
        Block("x", kit="nokit", build=tmp_path)


def test_device_that_was_not_prepared_is_named(block):
    request = magic.mos("nfet_01v8", 10.0, 0.5, nf=2)
    with pytest.raises(HusaroError, match=rf"device {request.key} was not prepared for block limits"):
        block.device(request)


def test_area_report_is_the_drawn_outline(block):
    block.draw("met1", wiring.box(-1.0, -2.0, 3.0, 4.0))
    block.draw("met2", wiring.box(2.0, 3.0, 5.0, 6.5))
    block.draw_text("met2.label", "far", db.DPoint(50.0, 50.0))
    gds, report = block.write()
    assert gds == block.build / "gds" / "limits.gds" and gds.is_file()
    assert json.loads(report.read_text()) == {"cell": "limits", "width_um": 6.0, "height_um": 8.5, "area_um2": 51.0}


def test_failed_write_leaves_no_file(block, tmp_path):
    class Broken:
        def write(self, path):
            with open(path, "wb") as handle:
                handle.write(b"half")
            raise OSError("disk full")

    block.layout = Broken()
    with pytest.raises(OSError, match="disk full"):
        block.write()
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


# ---------------------------------------------------------------- rings

AROUND = db.DBox(0.0, 0.0, 5.0, 3.0)


def test_ring_just_narrower_than_the_minimum_is_refused(block):
    with pytest.raises(HusaroError, match=rf"ring width 0\.28 um is below the library's minimum of {rings.RING_WIDTH} um"):
        rings.substrate_ring(block, AROUND, "AVSS", width=0.28)


def test_ring_just_closer_than_the_minimum_is_refused(block):
    with pytest.raises(HusaroError, match=rf"ring clearance 0\.29 um is below the library's minimum of {rings.CLEARANCE} um"):
        rings.substrate_ring(block, AROUND, "AVSS", clearance=0.29)


def test_ring_at_the_minimum_is_closed(block):
    ring = rings.substrate_ring(block, AROUND, "AVSS", width=rings.RING_WIDTH, clearance=rings.CLEARANCE)
    assert ring.inner == AROUND.enlarged(rings.CLEARANCE, rings.CLEARANCE)
    assert ring.outer == ring.inner.enlarged(rings.RING_WIDTH, rings.RING_WIDTH)
    for layer in ("tap", "li", "met1"):
        drawn = block.region(layer).merged()
        assert drawn.count() == 1 and drawn.holes().count() == 1, f"{layer} ring is not closed"
    assert not block.region("licon").is_empty() and not block.region("mcon").is_empty()


# ---------------------------------------------------------------- rows

def test_row_with_an_unknown_letter_is_refused():
    with pytest.raises(HusaroError, match=r"row pattern names B, which have no unit"):
        Row({"A": nfet()}, "AB")


def test_empty_row_is_refused():
    with pytest.raises(HusaroError, match=r"a row needs at least one unit"):
        Row({"A": nfet()}, "")


def test_row_of_three_devices_is_refused():
    units = {"A": nfet(drain="D1"), "B": nfet(drain="D2"), "C": nfet(drain="D3")}
    with pytest.raises(HusaroError, match=r"a row holds at most two devices, got 3"):
        Row(units, "ABC")


@pytest.mark.parametrize("other", [
    nfet(length=0.6, drain="D2"),
    nfet(width=9.0, drain="D2"),
    Unit("pfet_01v8", 10.0, 0.5, source="AVSS", drain="D2", gate="G"),
])
def test_units_of_different_shape_are_refused(other):
    with pytest.raises(HusaroError, match=r"every unit of a row must be the same device type, width and length"):
        Row({"A": nfet(), "B": other}, "AB")


def test_abutting_units_with_different_sources_are_refused():
    units = {"A": nfet(source="S1", drain="D1"), "B": nfet(source="S2", drain="D2")}
    with pytest.raises(HusaroError, match=r"units A and B abut on a shared source but have sources S1 and S2"):
        Row(units, "AB")


def test_two_net_row_one_strap_height_too_few_goes_beside(build_folder, row_maker):
    row = row_maker(0.93, 0.5)
    block = Block("narrow", build=build_folder)
    block.prepare(row.requests())
    row.draw(block, 0.0, 0.0)
    diffusion = block.region("diff").bbox().to_dtype(block.layout.dbu)
    assert row.straps["AVSS"].top < diffusion.bottom < diffusion.top < row.straps["D"].bottom


def test_row_at_the_least_strap_height_is_drawn(build_folder, row_maker):
    row = row_maker(0.94, 0.5)
    block = Block("least", build=build_folder)
    block.prepare(row.requests())
    row.draw(block, 0.0, 0.0)
    assert sorted(row.straps) == ["AVSS", "D"]
    for strap in row.straps.values():
        assert strap.height() == pytest.approx(0.32, abs=1e-6)
    assert [net for _, net in row.columns] == ["AVSS", "AVSS", "AVSS", "D", "AVSS", "D", "AVSS", "AVSS", "AVSS"]


def test_row_at_the_kit_minimum_length_is_drawn(build_folder, row_maker):
    row = row_maker(1.0, 0.15)
    block = Block("shortest", build=build_folder)
    block.prepare(row.requests())
    row.draw(block, 0.0, 0.0)
    dbu = block.layout.dbu

    # two units and two dummies of two fingers each, abutted on one diffusion
    channels = block.region("poly") & block.region("diff")
    gates = sorted((polygon.bbox().to_dtype(dbu) for polygon in channels.each()), key=lambda gate: gate.left)
    assert len(gates) == 8
    for gate in gates:
        assert gate.width() == pytest.approx(0.15) and gate.height() == pytest.approx(1.0)
    pitches = {round(right.left - left.left, 3) for left, right in zip(gates, gates[1:])}
    assert len(pitches) == 1, f"gates are not on one pitch: {sorted(pitches)}"
    diffusion = block.region("diff").merged()
    assert diffusion.count() == 1
    strip = diffusion.bbox().to_dtype(dbu)
    assert strip.left < gates[0].left and strip.right > gates[-1].right

    # every strap drawn on met2 over the channel, and the row's box around every shape
    channel = db.DBox(gates[0].left, gates[0].bottom, gates[-1].right, gates[0].top)
    met2 = block.region("met2")
    for net, strap in row.straps.items():
        assert (db.Region(strap.to_itype(dbu)) - met2).is_empty(), f"{net} strap is not drawn on met2"
        assert strap.bottom >= channel.bottom - 1e-6 and strap.top <= channel.top + 1e-6
    assert row.box.contains(block.box().p1) and row.box.contains(block.box().p2)


# ---------------------------------------------------------------- straps

def test_strap_just_below_the_layer_width_is_refused(block):
    narrow = tech.WIDTH["met1"] - tech.GRID
    with pytest.raises(HusaroError, match=r"met1 strap .* is 0\.135 um wide, the kit's minimum is 0\.14 um"):
        wiring.strap(block, "met1", wiring.box(0.0, 0.0, narrow, 5.0))
    assert block.region("met1").is_empty()


@pytest.mark.parametrize("layer", ["met1", "met2", "met3", "met4", "met5", "li"])
def test_strap_at_the_layer_width_is_drawn(block, layer):
    width = tech.WIDTH[layer]
    wiring.strap(block, layer, wiring.box(0.0, 0.0, 10.0, width))
    assert block.region(layer).bbox().height() == round(width / block.layout.dbu)


# ---------------------------------------------------------------- cuts

@pytest.mark.parametrize("width, height", [(0.26, 0.32), (0.32, 0.26)])
def test_smallest_via1_landing_holds_one_cut(block, width, height):
    assert wiring.cuts(block, "via1", wiring.box(0.0, 0.0, width, height)) == 1
    cut = block.region("via1").bbox().to_dtype(block.layout.dbu)
    assert cut.width() == pytest.approx(0.15) and cut.height() == pytest.approx(0.15)
    assert cut.center().x == pytest.approx(width / 2) and cut.center().y == pytest.approx(height / 2)


@pytest.mark.parametrize("width, height", [(0.255, 0.32), (0.26, 0.315), (0.315, 0.26)])
def test_via1_landing_just_too_small_is_refused(block, width, height):
    with pytest.raises(HusaroError, match=r"via1: area .* is too small for one cut with its enclosure"):
        wiring.cuts(block, "via1", wiring.box(0.0, 0.0, width, height))
    assert block.region("via1").is_empty()


def test_via_stack_downwards_is_refused(block):
    with pytest.raises(HusaroError, match=r"via stack from met2 to met1 goes nowhere"):
        wiring.via_stack(block, wiring.box(0.0, 0.0, 1.0, 1.0), "met2", "met1")


# ---------------------------------------------------------------- labels

def test_label_off_metal_is_refused(block):
    with pytest.raises(HusaroError, match=r"label D at .* is not on met2"):
        wiring.label(block, "met2", "D", db.DPoint(1.0, 1.0))
    wiring.strap(block, "met2", wiring.box(0.0, 0.0, 2.0, 0.5))
    with pytest.raises(HusaroError, match=r"label D at .* is not on met2"):
        wiring.label(block, "met2", "D", db.DPoint(2.01, 0.25))
    with pytest.raises(HusaroError, match=r"label D at .* is not on met1"):
        wiring.label(block, "met1", "D", db.DPoint(1.0, 0.25))


def test_label_on_metal_is_placed(block):
    wiring.strap(block, "met2", wiring.box(0.0, 0.0, 2.0, 0.5))
    wiring.label(block, "met2", "D", db.DPoint(1.0, 0.25))
    texts = [shape.text.string for shape in block.top.shapes(block.layer("met2.label")).each() if shape.is_text()]
    assert texts == ["D"]
