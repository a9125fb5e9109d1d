# ----------------------------------------------------------------
# test_input_device.py: gm bench and finger limits of M1
# ----------------------------------------------------------------

import math
from pathlib import Path

import pytest

from conftest import run_bench
from husaro import HusaroError

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "blocks" / "primitives" / "input_device.spice"
BENCH     = ROOT / "benches" / "primitives" / "input_device.sp"
CASES     = ROOT / "tests" / "cases" / "input_device"

OPERATING_POINT = [
    "alter vg dc = $&vgs",
    "op",
    "let gm_device = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] * 1000",
    "let id_ua = -i(vd) * 1e6",
    'echo "gm_device = $&gm_device"',
    'echo "id_ua = $&id_ua"',
]


# ---------------------------------------------------------------- gm bench

def test_bench_gm_matches_device_gm(tmp_path):
    figures = run_bench(tmp_path, BENCH, SCHEMATIC, ("gm_ms", "vgs_mv", "gm_device", "id_ua"), OPERATING_POINT)
    assert figures["id_ua"] == pytest.approx(400.0, rel=0.005)
    assert figures["gm_ms"] == pytest.approx(figures["gm_device"], rel=0.01)


# ---------------------------------------------------------------- hand figure
# u0 and toxe of the kit's tt model bin for 10 by 0.5 um fingers (nshort), slope factor
# typical of a bulk nfet

BOLTZMANN          = 1.380649e-23
CHARGE             = 1.602177e-19
PERMITTIVITY_OXIDE = 3.9 * 8.854e-12
MOBILITY           = 0.02806
OXIDE              = 4.148e-9
SLOPE              = 1.3
TEMPERATURE        = 300.15


def ekv_gm_ms(drain_current, width, length, slope=SLOPE):
    """EKV transconductance in mS of an nfet in saturation at any inversion level, sizes in m."""
    thermal = BOLTZMANN * TEMPERATURE / CHARGE
    capacitance = PERMITTIVITY_OXIDE / OXIDE
    specific = 2 * slope * MOBILITY * capacitance * thermal ** 2 * width / length
    inversion = drain_current / specific
    return 2 * drain_current / (slope * thermal * (1 + math.sqrt(1 + 4 * inversion))) * 1e3


def test_ekv_gm_by_hand():
    # UT 25.86 mV, Cox 8.32 fF/um2, IS 650 uA, IC 0.62, gm/ID 20.8 /V
    assert ekv_gm_ms(400e-6, 800e-6, 0.5e-6) == pytest.approx(8.32, abs=0.01)
    assert ekv_gm_ms(400e-6, 800e-6, 0.5e-6, slope=1.2) == pytest.approx(8.84, abs=0.01)
    assert ekv_gm_ms(400e-6, 800e-6, 0.5e-6, slope=1.5) == pytest.approx(7.44, abs=0.01)


def test_bench_gm_by_hand_in_moderate_inversion(tmp_path):
    # M1 at 400 uA sits near IC 0.6, where neither the square law nor weak inversion holds.
    # 30 % covers a slope factor from 1.2 to 1.5, and a gm off by a factor of 2 fails.
    figures = run_bench(tmp_path, BENCH, SCHEMATIC, ("gm_ms", "vgs_mv"))
    assert figures["gm_ms"] == pytest.approx(ekv_gm_ms(400e-6, 800e-6, 0.5e-6), rel=0.3)
    assert 300.0 < figures["vgs_mv"] < 700.0


# ---------------------------------------------------------------- finger limits

@pytest.mark.parametrize("case, message", [
    ("nf_half",     r"M1 nf = 80\.5 is not a whole number of fingers"),
    ("nf_zero",     r"M1 nf = 0 is below the least count of 1 finger"),
    ("finger_wide", r"M1 finger of 10\.01 um \(W 800\.8 um in 80\) is above the library's maximum of 10 um"),
])
def test_bad_finger_count_or_width_is_refused(gallery, tmp_path, case, message, no_magic):
    with pytest.raises(HusaroError, match=message):
        gallery("input_device").build(CASES / f"{case}.spice", build=tmp_path)
    assert not list(tmp_path.iterdir())


def test_odd_finger_count_is_drawn_whole(gallery, build_folder):
    block = gallery("input_device").build(CASES / "nf_odd.spice", build=build_folder)
    gates = block.region("poly") & block.region("diff")
    dbu = block.layout.dbu
    widths = sorted(round(polygon.bbox().height() * dbu, 3) for polygon in gates.each())
    # 79 fingers of 10 um and four dummy fingers
    assert widths.count(10.0) == 83
    assert block.row.fingers == {"A": 79}
