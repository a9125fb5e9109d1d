# ----------------------------------------------------------------
# test_wiring.py: via cut orientation from drawn cuts
# ----------------------------------------------------------------

import pytest

from husaro import tech
from husaro import wiring
from husaro.block import Block


def drawn_cuts(block, layer):
    """Every cut of a layer as (left, bottom, right, top) in um, lowest left first."""
    boxes = [polygon.bbox().to_dtype(block.layout.dbu) for polygon in block.region(layer).each()]
    return sorted((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
                  for box in boxes)


# ---------------------------------------------------------------- via1 orientation
# via1 is 0.15 um on a 0.32 um pitch with 0.055 um enclosure, 0.085 um on two opposite sides

@pytest.mark.parametrize("width, height", [(0.62, 0.32), (0.32, 0.62)])
def test_via1_cuts_line_up_along_the_long_side(tmp_path, width, height):
    block = Block("cuts", build=tmp_path)
    assert wiring.cuts(block, "via1", wiring.box(0.0, 0.0, width, height)) == 2
    cuts = drawn_cuts(block, "via1")
    assert len(cuts) == 2
    for left, bottom, right, top in cuts:
        assert right - left == pytest.approx(0.15) and top - bottom == pytest.approx(0.15)

    columns = sorted({cut[0] for cut in cuts})
    rows = sorted({cut[1] for cut in cuts})
    if width > height:
        assert len(columns) == 2 and len(rows) == 1
        assert columns[1] - columns[0] == pytest.approx(0.32)
    else:
        assert len(columns) == 1 and len(rows) == 2
        assert rows[1] - rows[0] == pytest.approx(0.32)

    # enclosure on each side, measured from the cuts to the landing's edges
    left = min(cut[0] for cut in cuts)
    bottom = min(cut[1] for cut in cuts)
    right = width - max(cut[2] for cut in cuts)
    top = height - max(cut[3] for cut in cuts)
    across, along = (bottom, top), (left, right)
    if height > width:
        across, along = along, across
    assert across == pytest.approx((0.085, 0.085))
    assert along == pytest.approx((0.075, 0.075))
    assert min(left, bottom, right, top) >= tech.CUT["via1"][2][0] - 1e-9
