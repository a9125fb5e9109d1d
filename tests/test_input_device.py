# ----------------------------------------------------------------
# test_input_device.py: gm bench against the device's own gm
# ----------------------------------------------------------------

from pathlib import Path

import pytest

from conftest import run_bench

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "blocks" / "primitives" / "input_device.spice"
BENCH = ROOT / "benches" / "primitives" / "input_device.sp"
OPERATING_POINT = [
    "alter vg dc = $&vgs",
    "op",
    "let gm_device = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] * 1000",
    "let id_ua = -i(vd) * 1e6",
    'echo "gm_device = $&gm_device"',
    'echo "id_ua = $&id_ua"',
]


def test_bench_gm_matches_device_gm(tmp_path):
    figures = run_bench(tmp_path, BENCH, SCHEMATIC, ("gm_ms", "vgs_mv", "gm_device", "id_ua"), OPERATING_POINT)
    assert figures["id_ua"] == pytest.approx(400.0, rel=0.005)
    assert figures["gm_ms"] == pytest.approx(figures["gm_device"], rel=0.01)


def test_bench_gm_by_hand_in_moderate_inversion(tmp_path):
    # gm/ID between 10 and 25 per volt at 400 uA for 800/0.5 um, so 4 to 10 mS
    figures = run_bench(tmp_path, BENCH, SCHEMATIC, ("gm_ms", "vgs_mv"))
    assert 4.0 < figures["gm_ms"] < 10.0
    assert 300.0 < figures["vgs_mv"] < 700.0
