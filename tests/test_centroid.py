# ----------------------------------------------------------------
# test_centroid.py: ABBA row, AB over BA cross and pair bench
# ----------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro import centroid
from husaro import wiring
from husaro.block import Block
from husaro.centroid import Cross
from husaro.rows import Row, SharedGateRow, Unit

from conftest import Extracted, run_bench

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "blocks" / "primitives" / "common_centroid.spice"
BENCH = ROOT / "benches" / "primitives" / "common_centroid.sp"
CASES = Path(__file__).resolve().parent / "cases" / "primitives"
FIGURES = ("ratio_error_pct", "id1_ua", "id2_ua")


def pair(gate_b="G", drain_b="D2", source_b="S"):
    a = Unit("nfet_01v8", 4.0, 1.0, source="S", drain="D1", gate="G")
    b = Unit("nfet_01v8", 4.0, 1.0, source=source_b, drain=drain_b, gate=gate_b)
    return a, b


def letters(points):
    return {letter: sum(1 for name, _, _ in points if name == letter) for letter in "AB"}


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("repeat", [0, centroid.REPEAT_MAX + 1])
def test_repeat_just_past_its_limits_is_refused(repeat):
    with pytest.raises(HusaroError, match=rf"centroid repeat {repeat} is outside the library's range of 1 to "
                                          rf"{centroid.REPEAT_MAX}"):
        centroid.abba(*pair(), repeat=repeat)


def test_repeat_at_its_limits_is_built():
    assert centroid.abba(*pair(), repeat=1).pattern == "ABBA"
    assert centroid.abba(*pair(), repeat=centroid.REPEAT_MAX).pattern == "ABBA" * centroid.REPEAT_MAX


def test_fractional_repeat_is_refused():
    with pytest.raises(HusaroError, match=r"centroid repeat must be a whole number, got 1\.5"):
        centroid.abba(*pair(), repeat=1.5)


def test_pair_with_one_drain_is_refused():
    with pytest.raises(HusaroError, match=r"a matched pair needs two drains, both units have drain D1"):
        centroid.abba(*pair(drain_b="D1"))
    with pytest.raises(HusaroError, match=r"a matched pair needs two drains"):
        Cross(*pair(drain_b="D1"))


def test_pair_with_two_sources_is_refused():
    with pytest.raises(HusaroError, match=r"shares its source, got sources S and S2"):
        centroid.abba(*pair(source_b="S2"))


def test_cross_gap_just_below_the_minimum_is_refused():
    with pytest.raises(HusaroError, match=rf"cross row gap 0\.99 um is below the library's minimum of "
                                          rf"{centroid.ROW_GAP:g}"):
        Cross(*pair(), gap=centroid.ROW_GAP - 0.01)


def test_pair_of_different_widths_is_refused():
    a, _ = pair()
    b = Unit("nfet_01v8", 5.0, 1.0, source="S", drain="D2", gate="G")
    with pytest.raises(HusaroError, match=r"every unit of a row must be the same device type, width and length"):
        centroid.abba(a, b)


def test_shared_gate_row_with_two_gates_is_refused():
    a, b = pair(gate_b="G2")
    with pytest.raises(HusaroError, match=r"a shared-gate row needs one gate net, got G, G2"):
        SharedGateRow({"A": a, "B": b}, "ABBA")


def test_gates_choose_the_row():
    assert type(centroid.abba(*pair())) is SharedGateRow
    assert type(centroid.abba(*pair(gate_b="G2"))) is Row


def test_undrawn_row_has_no_positions():
    with pytest.raises(HusaroError, match=r"the row is not drawn yet"):
        centroid.unit_centers(centroid.abba(*pair()))


def test_centroid_of_an_absent_letter_is_refused():
    with pytest.raises(HusaroError, match=r"no unit B is placed"):
        centroid.centroid([("A", 0.0, 0.0)], "B")


# ---------------------------------------------------------------- ABBA

@pytest.fixture(scope="module")
def abba_block(build_folder):
    row = centroid.abba(*pair(gate_b="G2"), repeat=2)
    block = Block("abba", build=build_folder)
    block.prepare(row.requests())
    row.draw(block, 0.0, 0.0)
    return block, row


def test_abba_places_every_unit_once(abba_block):
    block, row = abba_block
    points = centroid.unit_centers(row)
    assert letters(points) == {"A": 4, "B": 4}
    assert len(list(block.top.each_inst())) == 8 + 2
    xs = [x for _, x, _ in points]
    assert xs == sorted(xs) and len(set(xs)) == 8


def test_abba_centroids_coincide(abba_block):
    _, row = abba_block
    points = centroid.unit_centers(row)
    assert centroid.centroid(points, "A") == pytest.approx(centroid.centroid(points, "B"), abs=1e-6)
    middle = (row.columns[2][0] + row.columns[-3][0]) / 2
    assert centroid.centroid(points, "A")[0] == pytest.approx(middle, abs=1e-6)


def test_abba_with_two_gates_has_a_bar_on_each_side(abba_block):
    _, row = abba_block
    assert [side for side, _ in row.gate_bars["A"]] == ["top"]
    assert [side for side, _ in row.gate_bars["B"]] == ["bottom"]


# ---------------------------------------------------------------- cross

@pytest.fixture(scope="module")
def cross_block(build_folder):
    cross = Cross(*pair())
    block = Block("cross", build=build_folder)
    block.prepare(cross.requests())
    cross.draw(block, 0.0, 0.0)
    return block, cross


def test_cross_places_two_of_each(cross_block):
    block, cross = cross_block
    assert [row.pattern for row in cross.rows] == ["AB", "BA"]
    assert letters(cross.unit_centers()) == {"A": 2, "B": 2}
    assert len(list(block.top.each_inst())) == 2 * (2 + 2)


def test_cross_centroids_coincide(cross_block):
    _, cross = cross_block
    points = cross.unit_centers()
    a, b = centroid.centroid(points, "A"), centroid.centroid(points, "B")
    assert a == pytest.approx(b, abs=1e-6)
    lower, upper = cross.rows
    assert a[1] == pytest.approx((lower.box.center().y + upper.box.center().y) / 2, abs=1e-6)
    assert upper.box.bottom - lower.box.top == pytest.approx(centroid.ROW_GAP, abs=0.006)


def test_cross_joins_every_net_between_the_rows(cross_block):
    block, cross = cross_block
    lower, upper = cross.rows
    assert sorted(cross.trunks) == ["D1", "D2", "G", "S"]
    for net, trunk in cross.trunks.items():
        if net == "G":
            ends = (centroid.top_bar(lower), centroid.top_bar(upper))
        else:
            ends = (lower.straps[net], upper.straps[net])
        assert trunk.bottom == pytest.approx(ends[0].bottom) and trunk.top == pytest.approx(ends[1].top)
        for end in ends:
            landing = wiring.box(trunk.left, end.bottom, trunk.right, end.top).to_itype(block.layout.dbu)
            assert not (block.region("via2") & db.Region(landing)).is_empty(), f"{net} trunk has no via2 at {end}"
    xs = [trunk.center().x for trunk in cross.trunks.values()]
    assert len(set(xs)) == len(xs)


# ---------------------------------------------------------------- gallery

def test_schematic_reads_as_one_abba(gallery):
    row = gallery("common_centroid").pair(SCHEMATIC)
    assert row.pattern == "ABBA"
    assert (row.units["A"].drain, row.units["B"].drain, row.units["A"].w, row.units["A"].l) == ("D1", "D2", 4.0, 1.0)


@pytest.mark.parametrize("case, message", [
    ("centroid_uneven", r"XM1 and XM2 need the same number of fingers, got 4 and 8"),
    ("centroid_six_fingers", r"XM1 needs a multiple of 4 fingers for ABBA, got 6"),
    ("missing", r"netlist .*missing\.spice does not exist"),
])
def test_bad_schematic_is_refused(gallery, case, message):
    with pytest.raises(HusaroError, match=message):
        gallery("common_centroid").pair(CASES / f"{case}.spice")


def test_unknown_kit_is_refused(gallery, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(HusaroError, match=r"unknown kit 'nokit'"):
        gallery("common_centroid").build(build=tmp_path)


@pytest.fixture(scope="module")
def drawn(build_folder, gallery):
    return gallery("common_centroid").build(build=build_folder)


def test_gallery_row_is_abba_with_one_gate_bar(drawn):
    row = drawn.row
    assert [net for _, net in row.columns] == ["S"] * 3 + ["D1", "S", "D2", "S", "D2", "S", "D1"] + ["S"] * 3
    assert all(side == "top" for letter in "AB" for side, _ in row.gate_bars[letter])
    points = centroid.unit_centers(row)
    assert centroid.centroid(points, "A") == pytest.approx(centroid.centroid(points, "B"), abs=1e-6)


def test_every_port_is_labelled(drawn):
    texts = {layer: sorted(shape.text.string for shape in drawn.top.shapes(drawn.layer(f"{layer}.label")).each())
             for layer in ("met1", "met2")}
    assert texts == {"met1": ["AVSS"], "met2": ["D1", "D2", "G", "S"]}


def test_dummies_are_tied_to_the_ring(drawn):
    assert len(drawn.row.dummy_gates) == 4
    for pad in drawn.row.dummy_gates:
        assert drawn.covers("met1", wiring.point(pad.center().x, drawn.ring.inner.top + 0.005))


# ---------------------------------------------------------------- bench

def test_bench_matched_pair_by_hand(tmp_path):
    # equal sizes at equal drain voltages carry equal currents
    figures = run_bench(tmp_path, BENCH, SCHEMATIC, FIGURES)
    assert figures["id1_ua"] == pytest.approx(figures["id2_ua"], rel=1e-6)
    assert 5.0 < figures["id1_ua"] < 200.0
    assert figures["ratio_error_pct"] < 0.01


def test_bench_sees_a_four_to_five_error(tmp_path):
    # D2 drawn five fingers where four are claimed: I(D1)/I(D2) = 0.8, 20 % off
    wrong = SCHEMATIC.read_text().replace("XM2 D2 G S AVSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4",
                                          "XM2 D2 G S AVSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=5")
    assert wrong != SCHEMATIC.read_text()
    copy = tmp_path / "common_centroid.spice"
    copy.write_text(wrong)
    figures = run_bench(tmp_path, BENCH, copy, FIGURES)
    assert figures["id1_ua"] / figures["id2_ua"] == pytest.approx(0.8, abs=0.01)
    assert figures["ratio_error_pct"] == pytest.approx(20.0, abs=1.0)


# ---------------------------------------------------------------- cross cell

CROSS_SCHEMATIC = ROOT / "blocks" / "primitives" / "centroid_cross.spice"
CROSS_BENCH = ROOT / "benches" / "primitives" / "centroid_cross.sp"


def test_cross_cell_joins_every_gate_and_drain(gallery, build_folder):
    block = gallery("centroid_cross").build(build=build_folder)
    cross = block.cross
    extracted = Extracted(block)
    gate = extracted.net("met3", cross.trunks["G"].center())
    drains = {net: extracted.net("met3", cross.trunks[net].center()) for net in ("D1", "D2", "S")}
    assert extracted.gates_on(gate) == 8
    for net in ("D1", "D2"):
        assert sum(1 for finger in extracted.fingers if drains[net] in (finger["S"], finger["D"])) == 4


def test_cross_bench_matched_pair_by_hand(tmp_path):
    # equal sizes at equal drain voltages carry equal currents, as in the ABBA row
    figures = run_bench(tmp_path, CROSS_BENCH, CROSS_SCHEMATIC, FIGURES)
    assert figures["id1_ua"] == pytest.approx(figures["id2_ua"], rel=1e-6)
    assert 5.0 < figures["id1_ua"] < 200.0
