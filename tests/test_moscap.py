# ----------------------------------------------------------------
# test_moscap.py: MOS capacitor against the kit's Cox W L
# ----------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro import moscap
from husaro.block import Block
from husaro.moscap import MosCapacitor

from conftest import run_channel_deck

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "blocks" / "primitives" / "mos_capacitor.spice"
BENCH = ROOT / "benches" / "primitives" / "mos_capacitor.sp"
CASES = Path(__file__).parent / "cases" / "moscap"
ROW_MAX = 5.0

# tt bins of the kit's models_fet.spice: toxe in m, cgso = cgdo in F/m
NFET_BIN = {"toxe": 4.148e-9, "epsrox": 3.9, "cgso": 2.449068e-10, "cgdo": 2.449068e-10}
PFET_BIN = {"toxe": 4.23e-9, "epsrox": 3.9, "cgso": 5.248925e-11, "cgdo": 5.248925e-11}


# ---------------------------------------------------------------- design value

def test_oxide_read_from_the_kit_model():
    nfet = moscap.oxide("nfet_01v8", 9.68, 4.0)
    pfet = moscap.oxide("pfet_01v8", 9.89, 8.0)
    assert {key: nfet[key] for key in NFET_BIN} == pytest.approx(NFET_BIN, rel=1e-9)
    assert {key: pfet[key] for key in PFET_BIN} == pytest.approx(PFET_BIN, rel=1e-9)
    assert nfet["vth0"] == pytest.approx(0.512817, abs=1e-6) and nfet["moin"] == pytest.approx(6.9)
    assert nfet["dlc"] == pytest.approx(9.87908e-9) and nfet["ados"] == 1.0 and nfet["bdos"] == 1.0


def test_oxide_value_by_hand():
    # 3.9 x 8.854 aF/um / 4.148 nm = 8.3248 fF/um2 over 96.8 x 4 um2, plus 2 x 0.2449 fF/um over 96.8 um
    cox = 3.9 * 8.8541878e-3 / 4.148e-3
    assert cox == pytest.approx(8.3248, abs=1e-4)
    hand = cox * 96.8 * 4 + 2 * 0.2449068 * 96.8
    assert hand == pytest.approx(3270.78, abs=0.01)
    assert MosCapacitor("nfet", 96.8, 4, 10).oxide_value() == pytest.approx(hand, rel=1e-6)


def test_design_value_by_hand():
    # BSIM4 capMod 2 at Vgs 1.2 V, tt bin: phi = 0.4 + vt ln(1.7e17 / 1.45e10) = 0.8210 V;
    # drive 1.2 - 0.5128 + 0.1729 = 0.8601 V; (0.8601 + 4 x 0.5318 x 0.9061) / 0.8296 = 3.360;
    # centroid 1.9 nm / (1 + 3.360^0.7) = 0.5696 nm, Coxeff 7.9605 fF/um2;
    # the surface potential takes 4.06 % of the drive and the moving centroid gives back 0.0613 fF/um2,
    # so C = 7.9605 x 0.9594 + (0.8601 - 0.0947) x 0.0613 = 7.6839 fF/um2 over 96.8 x (4 - 2 x 0.00988) um2,
    # plus the overlap
    per_area = 7.9605 * (1 - 0.04064) + (0.8601 - 0.0947) * 0.06127
    assert per_area == pytest.approx(7.6839, abs=2e-3)
    hand = per_area * 96.8 * (4 - 2 * 0.00987908) + 2 * 0.2449068 * 96.8
    assert hand == pytest.approx(3007.9, abs=0.7)
    assert MosCapacitor("nfet", 96.8, 4, 10).design_value() == pytest.approx(hand, rel=3e-4)


@pytest.mark.parametrize("gate, refused", [(0.38, True), (0.64, False)])
def test_design_value_needs_strong_inversion(gate, refused):
    # the drive is gate - 0.5128 + 0.1729 V; 0.38 V gives 0.040 V, 0.64 V gives 0.300 V
    capacitor = MosCapacitor("nfet", 96.8, 4, 10)
    if refused:
        with pytest.raises(HusaroError, match="not strong inversion; the capacitor needs at least 0.3 V"):
            capacitor.design_value(gate=gate)
    else:
        assert capacitor.design_value(gate=gate) < capacitor.design_value()


def test_bench_holds_the_schematic_design_value(gallery):
    found = gallery("mos_capacitor").capacitor(SCHEMATIC)
    written = float(re.search(r"^let design_ff = ([0-9.]+)$", BENCH.read_text(), re.M).group(1))
    assert written == pytest.approx(found.design_value(), abs=0.01)


def test_channel_pfet_capacitors_round_within_limit():
    for width, fingers, finger in ((128.55, 13, 9.89), (176.95, 18, 9.83), (49.45, 5, 9.89)):
        found = MosCapacitor("pfet", width, 8, fingers)
        assert found.finger == pytest.approx(finger)
        assert abs(found.drawn_w - width) <= 0.001 * width


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("arguments, message", [
    (("varactor", 96.8, 4, 10), "unknown MOS capacitor kind 'varactor'"),
    (("nfet", 4.1, 4, 10), "w = 0.41 um is below the kit's minimum of 0.42 um"),
    (("nfet", 96.8, 0.14, 10), "l = 0.14 um is below the kit's minimum of 0.15 um"),
    (("nfet", 96.8, 100.01, 10), "l = 100.01 um is above the library's maximum of 100.0 um"),
    (("nfet", 1005.0, 4, 10), "w = 100.5 um is above the library's maximum of 100.0 um"),
    (("nfet", 201.0, 4, 201), "nf 201 is above the library's limit of 200"),
    (("nfet", 4.425, 4, 1), "more than the library's 0.1% rounding limit"),
])
def test_capacitor_limits(arguments, message):
    with pytest.raises(HusaroError, match=re.escape(message)):
        MosCapacitor(*arguments)


def test_capacitor_just_inside_limits():
    assert MosCapacitor("nfet", 4.2, 0.15, 10).finger == pytest.approx(0.42)
    assert MosCapacitor("nfet", 200.0, 100.0, 200).finger == pytest.approx(1.0)
    assert MosCapacitor("nfet", 10.005, 4, 1).finger in (10.0, 10.01)


def test_capacitor_refuses_one_net_for_both_plates():
    with pytest.raises(HusaroError, match="both plates on AVSS"):
        MosCapacitor("nfet", 96.8, 4, 10, gate="AVSS")


def test_wrong_kit():
    with pytest.raises(HusaroError, match="unknown kit 'nokit'"):
        MosCapacitor("nfet", 96.8, 4, 10).design_value(kit="nokit")
    with pytest.raises(HusaroError, match="unknown kit 'nokit'"):
        Block("mos_capacitor", kit="nokit")


def test_garbled_and_missing_model(monkeypatch):
    monkeypatch.setattr(moscap, "model_file", lambda kit=None: CASES / "garbled_models.spice")
    with pytest.raises(HusaroError, match=r"cannot read '\{2.449068e-10\*sw_unknown\}'"):
        MosCapacitor("nfet", 96.8, 4, 10).design_value()
    with pytest.raises(HusaroError, match="no subcircuit sky130_fd_pr__pfet_01v8"):
        MosCapacitor("pfet", 49.45, 8, 5).design_value()
    monkeypatch.setattr(moscap, "model_file", lambda kit=None: CASES / "absent.spice")
    with pytest.raises(HusaroError, match="absent.spice does not exist"):
        MosCapacitor("nfet", 96.8, 4, 10).design_value()


def test_schematic_plate_must_be_one_net(gallery, tmp_path):
    split = tmp_path / "split.spice"
    split.write_text(SCHEMATIC.read_text().replace("XCN AVSS G AVSS AVSS", "XCN D G AVSS AVSS"))
    with pytest.raises(HusaroError, match="drain D, source AVSS and body AVSS"):
        gallery("mos_capacitor").capacitor(split)
    with pytest.raises(HusaroError, match="does not exist"):
        gallery("mos_capacitor").capacitor(tmp_path / "absent.spice")


# ---------------------------------------------------------------- bench

def bench(folder, schematic):
    figures, _ = run_channel_deck(folder, BENCH, Path(schematic), {"vdd": 1.8})
    return figures


def test_bench_capacitance_against_design_value(tmp_path, gallery):
    figures = bench(tmp_path, SCHEMATIC)
    design = gallery("mos_capacitor").capacitor(SCHEMATIC).design_value()
    assert figures["c_ff"] == pytest.approx(design, rel=ROW_MAX / 100)
    assert figures["error_pct"] <= ROW_MAX


def test_bench_capacitance_under_the_oxide_value(tmp_path, gallery):
    # inversion C lies under Cox W L by the charge centroid, some 8 %, never by half
    figures = bench(tmp_path, SCHEMATIC)
    capacitor = gallery("mos_capacitor").capacitor(SCHEMATIC)
    assert 0.88 * capacitor.oxide_value() < figures["c_ff"] < 0.95 * capacitor.oxide_value()
    design = capacitor.design_value()
    assert figures["error_pct"] == pytest.approx(100 * abs(design - figures["c_ff"]) / design, abs=0.01)


def test_bench_sees_half_the_length(tmp_path):
    full = bench(tmp_path, SCHEMATIC)
    half = tmp_path / "half.spice"
    half.write_text(SCHEMATIC.read_text().replace("L=4 ", "L=2 "))
    (tmp_path / "half").mkdir()
    shorter = bench(tmp_path / "half", half)
    ratio = MosCapacitor("nfet", 96.8, 2, 10).design_value() / MosCapacitor("nfet", 96.8, 4, 10).design_value()
    assert shorter["c_ff"] / full["c_ff"] == pytest.approx(ratio, rel=0.02)
    assert shorter["error_pct"] == pytest.approx(100 * (1 - ratio), abs=ROW_MAX + 4)


# ---------------------------------------------------------------- layout

def region(block, layer):
    return block.region(layer).merged()


def test_nfet_capacitor_layout(build_folder, gallery):
    block = gallery("mos_capacitor").build(SCHEMATIC, build=build_folder)
    ring = block.capacitor.ring
    tap = region(block, "tap")
    assert tap.count() == 1 and tap[0].holes() == 1
    inside = db.Region(ring.inner.to_itype(block.layout.dbu))
    assert (region(block, "diff") - inside).is_empty()
    assert region(block, "nwell").is_empty()
    labels = {shape.text.string for shape in block.top.shapes(block.layer("met2.label")).each()}
    assert labels == {"G", "AVSS"}


def test_pfet_capacitor_layout(build_folder):
    found = MosCapacitor("pfet", 49.45, 8, 5, gate="VBP")
    block = Block("pfet_capacitor", build=build_folder)
    block.prepare([found.request()])
    found.draw(block, 0.0, 0.0)
    well = region(block, "nwell")
    assert well.count() == 1 and well[0].holes() == 0
    tap = region(block, "tap")
    assert tap.count() == 1 and tap[0].holes() == 1
    enclosure = (well.bbox().width() - tap.bbox().width()) / 2 * block.layout.dbu
    assert enclosure >= 0.18 - 1e-9
    assert (region(block, "diff") - well).is_empty()
    labels = {shape.text.string for shape in block.top.shapes(block.layer("met2.label")).each()}
    assert labels == {"VBP", "AVDD"}
