# ----------------------------------------------------------------
# test_area.py: area report against the signoff figure
# ----------------------------------------------------------------

import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF_REPORT = ROOT / "build" / "signoff" / "primitives" / "report.json"


def signoff_figure(name):
    """One figure of the primitives signoff report."""
    if not SIGNOFF_REPORT.is_file():
        pytest.fail(f"{SIGNOFF_REPORT.relative_to(ROOT)} is missing: run `signoff run signoff/primitives.toml` "
                    "first, then this test", pytrace=False)
    figures = json.loads(SIGNOFF_REPORT.read_text()).get("figures", {})
    if name not in figures:
        pytest.fail(f"{SIGNOFF_REPORT.relative_to(ROOT)} holds no figure {name}: "
                    "run `signoff run signoff/primitives.toml` again", pytrace=False)
    return figures[name]


@pytest.fixture(scope="module")
def input_device_report(build_folder, gallery):
    block = gallery("input_device").build(build=build_folder)
    gds, report = block.write()
    return gds, json.loads(report.read_text())


def test_input_device_report_is_consistent(build_folder, input_device_report):
    gds, report = input_device_report
    assert gds == build_folder / "gds" / "input_device.gds" and gds.is_file()
    assert report["cell"] == "input_device"
    assert report["area_um2"] == pytest.approx(report["width_um"] * report["height_um"], abs=0.01)


@pytest.mark.signoff
def test_input_device_area_matches_signoff(input_device_report):
    expected = signoff_figure("input_device.area_um2")
    _, report = input_device_report
    assert report["area_um2"] == pytest.approx(expected, rel=0.01), (
        f"area report {report['area_um2']} um2, signoff {expected} um2")


@pytest.mark.signoff
def test_feedback_caps_area_matches_signoff(build_folder, gallery):
    block = gallery("feedback_caps").build(build=build_folder)
    _, path = block.write()
    report = json.loads(path.read_text())
    expected = signoff_figure("feedback_caps.area_um2")
    assert report["area_um2"] == pytest.approx(expected, rel=0.01), (
        f"area report {report['area_um2']} um2, signoff {expected} um2")
