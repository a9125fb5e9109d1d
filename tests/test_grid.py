# ----------------------------------------------------------------
# test_grid.py: supply straps over parts
# ----------------------------------------------------------------

import klayout.db as db
import pytest

from husaro import grid
from husaro import routing
from husaro import tech
from husaro import wiring
from husaro.block import Block
from husaro.checks import guard


def rail(block, net, left, bottom, right, top, layer="met2"):
    """A part's supply rail with its label, as a pin of the router."""
    area = wiring.box(left, bottom, right, top)
    block.draw(layer, area)
    point = wiring.point(left + 0.3, (bottom + top) / 2)
    block.draw_text(f"{layer}.label", net, point)
    return routing.Pin(net, layer, point, area)


def setup(tmp_path, rails, name="grid"):
    block = Block(name, build=tmp_path)
    pins = [rail(block, *found) for found in rails]
    router = routing.Router(block, pins)
    own = grid.own_metal(guard.Nets(block.layout, block.top),
                         {net: [(pin.layer, pin.point) for pin in pins if pin.net == net] for net in {pin.net for pin in pins}})
    return block, router, grid.Grid(router, own)


def count(block, layer, area):
    return (block.region(layer) & db.Region(area.to_itype(block.layout.dbu))).count()


# ---------------------------------------------------------------- stretches

def test_stretches_are_the_gaps_between_blocked_spans():
    assert grid.stretches([(3.0, 5.0), (4.0, 6.0)], 0.0, 10.0) == [(0.0, 3.0), (6.0, 10.0)]


def test_stretches_take_blocked_spans_in_either_order():
    assert grid.stretches([(6.0, 8.0), (1.0, 2.5)], 0.0, 10.0) == grid.stretches([(1.0, 2.5), (6.0, 8.0)], 0.0, 10.0)
    assert grid.stretches([(6.0, 8.0), (1.0, 2.5)], 0.0, 10.0) == [(2.5, 6.0), (8.0, 10.0)]


def test_a_stretch_just_short_of_the_least_length_is_dropped():
    assert grid.stretches([(0.0, 3.0), (4.99, 10.0)], 0.0, 10.0) == []
    assert grid.stretches([(0.0, 3.0), (5.0, 10.0)], 0.0, 10.0) == [(3.0, 5.0)]


def test_a_line_that_runs_backwards_is_refused():
    with pytest.raises(grid.GridError, match="runs backwards"):
        grid.stretches([], 5.0, 1.0)


# ---------------------------------------------------------------- straps

def test_a_met3_strap_lands_on_its_own_rail_and_not_on_another_net(tmp_path):
    block, router, straps = setup(tmp_path, [("AVSS", 0.0, 0.0, 10.0, 1.0), ("AVDD", 0.0, 6.0, 10.0, 7.0)])
    kept = straps.offer("AVSS", "met3", 5.0, -2.0, 10.0)
    assert len(kept) == 1
    strap = kept[0]
    # trimmed to its cuts on the AVSS rail, so it never reaches over the AVDD rail
    assert strap.area.top == pytest.approx(1.0) and strap.area.bottom == pytest.approx(0.0)
    assert strap.cuts > 0
    assert count(block, "via2", wiring.box(4.0, 0.0, 6.0, 1.0)) == strap.cuts
    assert count(block, "via2", wiring.box(4.0, 6.0, 6.0, 7.0)) == 0


def test_a_strap_with_nothing_of_its_net_below_is_not_drawn(tmp_path):
    block, router, straps = setup(tmp_path, [("AVSS", 0.0, 0.0, 10.0, 1.0), ("AVDD", 0.0, 6.0, 10.0, 7.0)])
    assert straps.offer("AVSS", "met3", 15.0, -2.0, 10.0) == []
    assert block.region("met3").is_empty()


def test_a_strap_keeps_the_spacing_from_other_metal_on_its_layer(tmp_path):
    block, router, straps = setup(tmp_path, [("AVSS", 0.0, 0.0, 10.0, 1.0), ("AVSS", 0.0, 8.0, 10.0, 9.0)])
    # another net's met3 across the line between the two rails
    block.draw("met3", wiring.box(3.0, 4.0, 7.0, 4.5))
    router._merged.pop("met3", None)
    kept = straps.offer("AVSS", "met3", 5.0, -1.0, 10.0)
    assert len(kept) == 2
    below, above = sorted(kept, key=lambda strap: strap.area.bottom)
    assert 4.0 - below.area.top >= tech.SPACE["met3"] - 1e-9
    assert above.area.bottom - 4.5 >= tech.SPACE["met3"] - 1e-9


@pytest.mark.parametrize("gap, width, kept", [(0.29, 1.0, 0), (0.31, 1.0, 1), (0.39, 3.5, 0), (0.41, 3.5, 1)])
def test_a_wall_just_inside_or_outside_the_spacing_of_the_only_rail(tmp_path, gap, width, kept):
    block, router, straps = setup(tmp_path, [("AVSS", 0.0, 0.0, 10.0, 1.0)])
    # other nets' met3 on both sides of the line, gap from a 2 um strap at x = 5; a wall
    # 3.5 um wide is wide metal and keeps 0.4 um
    block.draw("met3", wiring.box(4.0 - gap - width, -2.0, 4.0 - gap, 3.0))
    block.draw("met3", wiring.box(6.0 + gap, -2.0, 6.0 + gap + width, 3.0))
    router._merged.pop("met3", None)
    assert len(straps.offer("AVSS", "met3", 5.0, -2.0, 3.0)) == kept


def test_a_met4_strap_is_tied_only_to_its_own_met3(tmp_path):
    block, router, straps = setup(tmp_path, [("AVSS", 0.0, 0.0, 20.0, 1.0), ("AVDD", 0.0, 10.0, 20.0, 11.0)])
    first = straps.offer("AVSS", "met3", 3.0, -1.0, 12.0)
    second = straps.offer("AVDD", "met3", 9.0, -1.0, 12.0)
    assert first and second
    across = straps.offer("AVSS", "met4", 0.5, -1.0, 21.0)
    assert len(across) == 1
    # from the AVSS strap's cuts only: trimmed to it, over none of AVDD's met3
    assert across[0].area.left == pytest.approx(2.0) and across[0].area.right == pytest.approx(4.0)
    assert count(block, "via3", wiring.box(8.0, -1.0, 10.0, 12.0)) == 0


def test_strap_cuts_keep_clear_of_cuts_already_drawn(tmp_path):
    block, router, straps = setup(tmp_path, [("AVSS", 0.0, 0.0, 10.0, 1.0), ("AVSS", 0.0, 6.0, 10.0, 7.0)])
    # a via2 of the router on the first rail, under the line
    before = wiring.cuts(block, "via2", wiring.box(4.5, 0.2, 5.5, 0.8))
    kept = straps.offer("AVSS", "met3", 5.0, -1.0, 8.0)
    assert len(kept) == 1
    # only the second rail takes cuts, so the strap is trimmed to it
    assert kept[0].area.bottom == pytest.approx(6.0)
    assert count(block, "via2", wiring.box(4.0, 0.0, 6.0, 1.0)) == before


def test_a_strap_as_wide_as_wide_metal_is_refused(tmp_path):
    block = Block("wide", build=tmp_path)
    pin = rail(block, "AVSS", 0.0, 0.0, 10.0, 1.0)
    with pytest.raises(grid.GridError, match="wide spacing"):
        grid.Grid(routing.Router(block, [pin]), {}, width=routing.WIDE)


def test_a_strap_on_another_layer_is_refused(tmp_path):
    block, router, straps = setup(tmp_path, [("AVSS", 0.0, 0.0, 10.0, 1.0)])
    with pytest.raises(grid.GridError, match="not met2"):
        straps.offer("AVSS", "met2", 5.0, 0.0, 10.0)


def test_a_supply_without_a_pin_is_refused(tmp_path):
    block = Block("nopin", build=tmp_path)
    pin = rail(block, "AVSS", 0.0, 0.0, 10.0, 1.0)
    with pytest.raises(grid.GridError, match="no pin of AVDD"):
        grid.own_metal(guard.Nets(block.layout, block.top), {"AVSS": [(pin.layer, pin.point)], "AVDD": []})


def test_a_supply_pin_off_its_metal_is_refused(tmp_path):
    block = Block("offpin", build=tmp_path)
    rail(block, "AVSS", 0.0, 0.0, 10.0, 1.0)
    with pytest.raises(grid.GridError, match="is on no met2"):
        grid.own_metal(guard.Nets(block.layout, block.top), {"AVSS": [("met2", wiring.point(20.0, 0.5))]})


@pytest.mark.parametrize("extend, bottom, top", [(4.0, -4.0, 5.0), (8.0, -8.0, 6.0 - tech.SPACE["met3"])])
def test_a_met3_strap_reaches_the_asked_length_beyond_its_cuts_within_its_stretch(tmp_path, extend, bottom, top):
    block, router, straps = setup(tmp_path, [("AVSS", 0.0, 0.0, 10.0, 1.0)])
    block.draw("met3", wiring.box(3.0, 6.0, 7.0, 6.5))
    router._merged.pop("met3", None)
    kept = straps.offer("AVSS", "met3", 5.0, -10.0, 10.0, extend=extend)
    assert len(kept) == 1
    # extend beyond the rail, and upwards no farther than the other net's met3 allows
    assert kept[0].area.bottom == pytest.approx(bottom)
    assert kept[0].area.top == pytest.approx(top, abs=0.01)


def test_a_met3_strap_lands_on_met1_through_a_met2_pad_clear_of_other_met2(tmp_path):
    block, router, straps = setup(tmp_path, [("AVSS", 0.0, 0.0, 10.0, 1.0, "met1")])
    # another net's met2 over the left part of the rail
    block.draw("met2", wiring.box(0.0, -1.0, 4.8, 2.0))
    router._merged.pop("met2", None)
    kept = straps.offer("AVSS", "met3", 5.0, -2.0, 3.0)
    assert len(kept) == 1
    pads = block.region("met2").merged() - db.Region(wiring.box(0.0, -1.0, 4.8, 2.0).to_itype(block.layout.dbu))
    assert pads.count() == 1
    assert pads.bbox().to_dtype(block.layout.dbu).left >= 4.8 + tech.SPACE["met2"] - 1e-9
    assert count(block, "via1", wiring.box(4.0, 0.0, 6.0, 1.0)) > 0
    assert count(block, "via2", wiring.box(4.0, 0.0, 6.0, 1.0)) > 0
