# ----------------------------------------------------------------
# test_device.py: terminals and sizes of generated devices
# ----------------------------------------------------------------

import re

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro import device
from husaro import magic


def fresh_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def renamed_copy(source, request, folder):
    """The device at source, saved as if the generator had drawn request."""
    layout = db.Layout()
    layout.read(str(source))
    layout.top_cell().name = request.key
    target = folder / f"{request.key}.gds"
    layout.write(str(target))
    return target


# ---------------------------------------------------------------- terminals

@pytest.mark.parametrize("name, fingers, top, bottom", [
    ("two_fingers", 2, 2, 2),
    ("one_finger", 1, 1, 1),
    ("top_gate", 1, 1, 0),
])
def test_terminals_of_a_generated_device(device_requests, device_paths, name, fingers, top, bottom):
    request = device_requests[name]
    layout = fresh_layout()
    found = device.load(layout, request, device_paths[name])

    # sizes
    assert (found.w, found.l, found.nf) == (10.0, 0.5, fingers)
    assert found.key == request.key
    assert layout.cell(request.key) is not None

    # source and drain columns
    assert len(found.columns) == fingers + 1
    for column in found.columns:
        assert column.height() == pytest.approx(10.0, abs=0.01)
        assert found.box.contains(column.p1) and found.box.contains(column.p2)
    steps = [right.center().x - left.center().x for left, right in zip(found.columns, found.columns[1:])]
    assert steps == pytest.approx([found.pitch / fingers] * fingers)

    # gate pads
    assert (len(found.gates_top), len(found.gates_bottom)) == (top, bottom)
    highest = max(column.top for column in found.columns)
    lowest = min(column.bottom for column in found.columns)
    assert all(pad.bottom > highest for pad in found.gates_top)
    assert all(pad.top < lowest for pad in found.gates_bottom)
    for pads in (found.gates_top, found.gates_bottom):
        for pad, left, right in zip(pads, found.columns, found.columns[1:]):
            assert left.right < pad.left and pad.right < right.left


def test_loading_twice_reuses_the_cell(device_requests, device_paths):
    layout = fresh_layout()
    first = device.load(layout, device_requests["two_fingers"], device_paths["two_fingers"])
    cells = layout.cells()
    second = device.load(layout, device_requests["two_fingers"], device_paths["two_fingers"])
    assert layout.cells() == cells
    assert second.cell.cell_index() == first.cell.cell_index()


def test_loaded_device_is_flat_and_without_text(device_requests, device_paths):
    layout = fresh_layout()
    found = device.load(layout, device_requests["two_fingers"], device_paths["two_fingers"])
    assert found.cell.child_cells() == 0
    for index in layout.layer_indexes():
        assert not any(shape.is_text() for shape in found.cell.shapes(index).each())


# ---------------------------------------------------------------- mismatches

def test_extracted_width_that_differs_is_refused(device_paths, tmp_path):
    asked = magic.mos("nfet_01v8", 5.0, 0.5, nf=2)
    path = renamed_copy(device_paths["two_fingers"], asked, tmp_path)
    with pytest.raises(HusaroError, match=r"extracted finger is W \S+ L \S+, asked for W 5\.0 L 0\.5") as error:
        device.load(fresh_layout(), asked, path)
    extracted = float(re.search(r"extracted finger is W (\S+)", str(error.value)).group(1))
    assert extracted == pytest.approx(10.0, abs=0.002)


def test_extracted_length_that_differs_is_refused(device_paths, tmp_path):
    asked = magic.mos("nfet_01v8", 10.0, 0.15, nf=2)
    path = renamed_copy(device_paths["two_fingers"], asked, tmp_path)
    with pytest.raises(HusaroError, match=r"extracted finger is W \S+ L 0\.5\d*, asked for W 10\.0 L 0\.15"):
        device.load(fresh_layout(), asked, path)


def test_extracted_finger_count_that_differs_is_refused(device_paths, tmp_path):
    asked = magic.mos("nfet_01v8", 10.0, 0.5, nf=2)
    path = renamed_copy(device_paths["one_finger"], asked, tmp_path)
    with pytest.raises(HusaroError, match=r"extraction found 1 fingers, 2 were asked for"):
        device.load(fresh_layout(), asked, path)


def test_file_without_the_device_cell_is_refused(device_paths):
    asked = magic.mos("nfet_01v8", 5.0, 0.5, nf=2)
    with pytest.raises(HusaroError, match=rf"holds no cell {asked.key}"):
        device.load(fresh_layout(), asked, device_paths["two_fingers"])
