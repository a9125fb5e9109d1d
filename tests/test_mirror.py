# ----------------------------------------------------------------
# test_mirror.py: mirror limits, layout and ratio bench
# ----------------------------------------------------------------

from pathlib import Path

import pytest

from husaro import HusaroError
from husaro import mirror
from husaro import wiring
from husaro.mirror import Mirror

from conftest import run_bench

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "blocks" / "primitives" / "current_mirror.spice"
BENCH = ROOT / "benches" / "primitives" / "current_mirror.sp"
CASES = Path(__file__).resolve().parent / "cases" / "primitives"
FIGURES = ("ratio_error_pct", "iout_ua", "vin_mv")


def nfet_mirror(**changes):
    values = {"reference": "nfet_01v8", "output": "nfet_01v8", "w": 9.65, "l": 2.0, "ratio": 4}
    values.update(changes)
    return Mirror(**values)


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("name, value, high", [
    ("ratio", 0, mirror.RATIO_MAX),
    ("ratio", mirror.RATIO_MAX + 1, mirror.RATIO_MAX),
    ("reference_units", 0, mirror.REFERENCE_UNITS_MAX),
    ("reference_units", mirror.REFERENCE_UNITS_MAX + 1, mirror.REFERENCE_UNITS_MAX),
])
def test_counts_just_past_their_limits_are_refused(name, value, high):
    with pytest.raises(HusaroError, match=rf"mirror {name} {value} is outside the library's range of 1 to {high}"):
        nfet_mirror(**{name: value})


@pytest.mark.parametrize("name", ["ratio", "reference_units"])
def test_counts_at_their_limits_are_built(name):
    high = mirror.RATIO_MAX if name == "ratio" else mirror.REFERENCE_UNITS_MAX
    assert nfet_mirror(**{name: 1}).row.pattern.count("A") >= 1
    built = nfet_mirror(**{name: high})
    assert len(built.row.pattern) == built.reference_units * (built.ratio + 1)


def test_fractional_ratio_is_refused():
    with pytest.raises(HusaroError, match=r"mirror ratio must be a whole number, got 2\.5"):
        nfet_mirror(ratio=2.5)


def test_nfet_with_pfet_is_refused():
    with pytest.raises(HusaroError, match=r"both nfet or both pfet, got reference nfet_01v8 and output pfet_01v8"):
        nfet_mirror(output="pfet_01v8")


def test_two_different_nfets_are_refused():
    with pytest.raises(HusaroError, match=r"the same device, got reference nfet_01v8 and output nfet_01v8_lvt"):
        nfet_mirror(output="nfet_01v8_lvt")


def test_device_that_is_no_mos_is_refused():
    with pytest.raises(HusaroError, match=r"mirror device 'cap_mim_m3_1' is neither an nfet nor a pfet"):
        nfet_mirror(reference="cap_mim_m3_1", output="cap_mim_m3_1")


def test_shared_nets_are_refused():
    with pytest.raises(HusaroError, match=r"mirror nets input, out and rail must differ, got IN, IN, AVSS"):
        nfet_mirror(out="IN")


@pytest.mark.parametrize("name, value, message", [
    ("w", 0.41, r"w = 0\.41 um is below the kit's minimum of 0\.42 um"),
    ("l", 0.14, r"l = 0\.14 um is below the kit's minimum of 0\.15 um"),
])
def test_sizes_just_below_the_kit_are_refused(name, value, message):
    with pytest.raises(HusaroError, match=message):
        nfet_mirror(**{name: value}).requests()


def test_pfet_mirror_is_a_row_of_pfets():
    built = nfet_mirror(reference="pfet_01v8", output="pfet_01v8")
    assert {request.generator for request in built.requests()} == {"pfet_01v8"}


# ---------------------------------------------------------------- pattern

@pytest.mark.parametrize("ratio, units, pattern", [
    (1, 1, "BA"),
    (3, 1, "BABB"),
    (4, 1, "BBABB"),
    (2, 2, "BBAABB"),
])
def test_output_leads_and_surrounds_the_reference(ratio, units, pattern):
    built = nfet_mirror(ratio=ratio, reference_units=units)
    assert built.pattern == pattern
    assert built.fingers() == (2 * units, 2 * units * ratio)


def test_one_device_for_units_and_dummies():
    # tied gates need one bar, so units and dummies are the same top-contacted cell
    requests = nfet_mirror().requests()
    assert len({request.key for request in requests}) == 1
    assert requests[0].get("topc") == 1 and requests[0].get("botc") == 0


# ---------------------------------------------------------------- schematic

def test_schematic_reads_as_one_to_four(gallery):
    built = gallery("current_mirror").mirror(SCHEMATIC)
    assert (built.reference, built.w, built.l, built.ratio, built.reference_units) == ("nfet_01v8", 9.65, 2.0, 4, 1)


@pytest.mark.parametrize("case, message", [
    ("mirror_odd_fingers", r"XM1 needs an even number of fingers that divides XM2's, got 3 and 12"),
    ("mirror_unequal_fingers", r"XM1 and XM2 need the same finger"),
    ("mirror_mixed_types", r"both nfet or both pfet"),
    ("mirror_no_output", r"subcircuit current_mirror has no instance XM2"),
    ("missing", r"netlist .*missing\.spice does not exist"),
])
def test_bad_schematic_is_refused(gallery, case, message):
    with pytest.raises(HusaroError, match=message):
        gallery("current_mirror").mirror(CASES / f"{case}.spice")


def test_unknown_kit_is_refused(gallery, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(HusaroError, match=r"unknown kit 'nokit'"):
        gallery("current_mirror").build(build=tmp_path)


# ---------------------------------------------------------------- layout

@pytest.fixture(scope="module")
def drawn(build_folder, gallery):
    return gallery("current_mirror").build(build=build_folder)


def test_row_columns_carry_the_mirror_nets(drawn):
    nets = [net for _, net in drawn.mirror.row.columns]
    assert nets == ["AVSS"] * 3 + ["OUT", "AVSS"] * 2 + ["IN", "AVSS"] + ["OUT", "AVSS"] * 2 + ["AVSS"] * 2


def test_input_strap_is_on_top_and_risen_to_the_gate_bar(drawn):
    straps = drawn.mirror.row.straps
    assert max(straps.values(), key=lambda strap: strap.bottom) is straps["IN"]
    riser = drawn.mirror.riser
    bar = [bar for side, bar in drawn.mirror.row.gate_bars["A"] if side == "top"][0]
    assert riser.bottom == pytest.approx(straps["IN"].bottom) and riser.top == pytest.approx(bar.top)
    for net in ("OUT", "AVSS"):
        assert riser.bottom > straps[net].top, f"riser crosses the {net} strap"
    assert not (drawn.region("via1") & drawn.region("met2")).is_empty()


def test_gate_bar_spans_every_unit(drawn):
    row = drawn.mirror.row
    bars = [bar for letter in "AB" for side, bar in row.gate_bars[letter] if side == "top"]
    assert all(side == "top" for letter in "AB" for side, _ in row.gate_bars[letter])
    columns = [center for center, _ in row.columns[2:-2]]
    fingers = [(left + right) / 2 for left, right in zip(columns, columns[1:])]
    assert len(fingers) == 10
    for finger in fingers:
        assert any(bar.left < finger < bar.right for bar in bars), f"finger at {finger} um has no gate bar"


def test_dummies_are_tied_to_the_ring(drawn):
    ring = drawn.ring
    assert len(drawn.mirror.row.dummy_gates) == 4
    for pad in drawn.mirror.row.dummy_gates:
        assert drawn.covers("met1", pad.center())
        assert drawn.covers("met1", wiring.point(pad.center().x, ring.inner.top + 0.005))


def test_ring_is_closed_around_the_row(drawn):
    ring = drawn.ring
    assert ring.inner.contains(drawn.mirror.row.box.p1) and ring.inner.contains(drawn.mirror.row.box.p2)
    drawn_tap = drawn.region("tap").merged()
    assert drawn_tap.count() == 1 and drawn_tap.holes().count() == 1


def test_every_port_is_labelled_on_met2(drawn):
    texts = sorted(shape.text.string for shape in drawn.top.shapes(drawn.layer("met2.label")).each())
    assert texts == ["AVSS", "IN", "OUT"]


def test_area_report_is_the_outline(drawn):
    report = drawn.area()
    assert report["cell"] == "current_mirror"
    assert report["area_um2"] == pytest.approx(report["width_um"] * report["height_um"], abs=0.01)


# ---------------------------------------------------------------- bench

def test_bench_ratio_by_hand(tmp_path):
    # Iout = 4 x 10 uA, raised by channel-length modulation over 0.7 V - VGS, about 70 mV at L 2 um
    figures = run_bench(tmp_path, BENCH, SCHEMATIC, FIGURES)
    assert figures["iout_ua"] == pytest.approx(40.0, rel=0.02)
    assert figures["iout_ua"] > 40.0
    assert 500.0 < figures["vin_mv"] < 700.0
    assert figures["ratio_error_pct"] == pytest.approx(abs(figures["iout_ua"] / 40.0 - 1) * 100, abs=1e-3)
    assert figures["ratio_error_pct"] < 2.0


def test_bench_sees_a_three_to_four_error(tmp_path):
    # 1:3 drawn where 1:4 is claimed: 30 uA out, 25 % short
    wrong = SCHEMATIC.read_text().replace("W=77.2 nf=8", "W=57.9 nf=6")
    assert wrong != SCHEMATIC.read_text()
    copy = tmp_path / "current_mirror.spice"
    copy.write_text(wrong)
    figures = run_bench(tmp_path, BENCH, copy, FIGURES)
    assert figures["iout_ua"] == pytest.approx(30.0, rel=0.02)
    assert figures["ratio_error_pct"] == pytest.approx(25.0, abs=1.0)
