# ----------------------------------------------------------------
# test_area.py: area report against measured outlines
# ----------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro.block import Block

ROOT           = Path(__file__).resolve().parents[1]
SIGNOFF_REPORT = ROOT / "build" / "signoff" / "primitives" / "report.json"
LABEL_DATATYPE = 5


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


def measured_outline(gds, name):
    """Bounding box in um of every shape of a GDS cell and its children, labels and texts left out."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    assert cell is not None, f"{gds} holds no cell {name}"
    outline = db.DBox()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == LABEL_DATATYPE:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            outline += region.bbox().to_dtype(layout.dbu)
    return outline


# ---------------------------------------------------------------- drawn outline

def test_outline_of_known_shapes_in_a_child_cell(tmp_path):
    block = Block("known", build=tmp_path)
    child = block.layout.create_cell("child")
    child.shapes(block.layer("met1")).insert(db.DBox(0.0, 0.0, 2.0, 1.0))
    child.shapes(block.layer("met1.label")).insert(db.DText("far", db.DTrans(db.DVector(40.0, 40.0))))
    # turned a quarter, the child's met1 spans x 9 to 10 and y 20 to 22
    block.top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, 90, False, db.DVector(10.0, 20.0))))
    block.draw("met2", db.DBox(-1.0, -1.0, 0.5, 0.5))
    block.draw_text("met2.label", "farther", db.DPoint(-50.0, 80.0))

    gds, report = block.write()
    assert json.loads(report.read_text()) == {"cell": "known", "width_um": 11.0, "height_um": 23.0,
                                              "area_um2": 253.0}
    assert measured_outline(gds, "known") == db.DBox(-1.0, -1.0, 10.0, 22.0)


@pytest.mark.parametrize("label", [False, True])
def test_empty_cell_has_no_area(tmp_path, label):
    block = Block("empty", build=tmp_path)
    if label:
        block.draw_text("met1.label", "alone", db.DPoint(1.0, 1.0))
    with pytest.raises(HusaroError, match=r"cell empty has no drawn shapes, so it has no area"):
        block.area()
    with pytest.raises(HusaroError, match=r"cell empty has no drawn shapes"):
        block.write()
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_input_device_report_is_the_measured_outline(build_folder, input_device_report):
    gds, report = input_device_report
    assert gds == build_folder / "gds" / "input_device.gds" and gds.is_file()
    outline = measured_outline(gds, "input_device")
    assert report["cell"] == "input_device"
    assert report["width_um"] == pytest.approx(outline.width(), abs=0.001)
    assert report["height_um"] == pytest.approx(outline.height(), abs=0.001)
    assert report["area_um2"] == pytest.approx(outline.width() * outline.height(), abs=0.01)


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
