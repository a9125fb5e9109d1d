# ----------------------------------------------------------------
# test_routing.py: tracks, via stacks, runs and bridges over parts
# ----------------------------------------------------------------

import klayout.db as db
import pytest

from husaro import routing
from husaro import wiring
from husaro.block import Block


def stub(block, net, left, bottom, right, top, layer="met2"):
    """A part's pin: metal drawn in the block, the label's point at its left end."""
    area = wiring.box(left, bottom, right, top)
    block.draw(layer, area)
    point = wiring.point(left + 0.2, (bottom + top) / 2)
    return routing.Pin(net, layer, point, area)


def region(block, layer):
    return block.region(layer).merged()


def connected(block, one, other):
    """True if two points on met2 join through the drawn met2 to met4 and their vias."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(block.layout, block.top, []))
    layers = {name: l2n.make_polygon_layer(block.layer(name), name)
              for name in ("met2", "via2", "met3", "via3", "met4")}
    for lower, cut, upper in (("met2", "via2", "met3"), ("met3", "via3", "met4")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for name in ("met2", "met3", "met4"):
        l2n.connect(layers[name])
    l2n.extract_netlist()
    first = l2n.probe_net(layers["met2"], db.DPoint(one.x, one.y))
    second = l2n.probe_net(layers["met2"], db.DPoint(other.x, other.y))
    return first is not None and second is not None and first.cluster_id == second.cluster_id


# ---------------------------------------------------------------- tracks

def test_track_runs_over_a_met2_pin_of_another_net(tmp_path):
    block = Block("over", build=tmp_path)
    first = stub(block, "A", 0.0, 0.0, 2.0, 0.4)
    second = stub(block, "A", 0.0, 10.0, 2.0, 10.4)
    other = stub(block, "B", 3.0, 5.0, 6.0, 5.4)
    router = routing.Router(block, [first, second, other])
    router.place_vias()
    router.place_tracks({"all": [5.4, 9.0]}, ["A", "B"])
    router.place_runs()
    tracks = router.tracks
    assert tracks[("A", "all")].x == pytest.approx(5.4)
    # A's met3 crosses B's met2 pin, which is allowed: they are on different layers
    crossing = region(block, "met3") & db.Region(tracks[("A", "all")].box().to_itype(block.layout.dbu))
    assert not (crossing & db.Region(other.under.to_itype(block.layout.dbu))).is_empty()
    assert connected(block, first.point, second.point)
    assert not connected(block, first.point, other.point)


@pytest.mark.parametrize("pins, expected", [((2.0, 2.0, 10.0), 3.0), ((2.0, 10.0, 10.0), 9.0)])
def test_track_takes_the_column_of_least_run_length(tmp_path, pins, expected):
    block = Block("least", build=tmp_path)
    found = [stub(block, "A", x - 0.2, 3.0 * index, x + 0.3, 3.0 * index + 0.4) for index, x in enumerate(pins)]
    router = routing.Router(block, found)
    router.route({"all": [3.0, 9.0]}, ["A"])
    assert router.tracks[("A", "all")].x == pytest.approx(expected)


def test_two_tracks_of_one_net_are_joined_by_a_bridge(tmp_path):
    block = Block("bridge", build=tmp_path)
    left = stub(block, "A", 0.0, 5.0, 1.0, 5.4)
    right = stub(block, "A", 20.0, 8.0, 21.0, 8.4)
    left.side, right.side = "left", "right"
    router = routing.Router(block, [left, right])
    tracks = router.route({"left": [2.0], "right": [18.0]}, ["A"], below=-3.0, pitch=0.8)
    assert set(tracks) == {("A", "left"), ("A", "right")}
    bridges = [box for net, layer, box in router.wires if layer == "met4" and box.left < 2.0 < 18.0 < box.right]
    # one net bridged, so one height: the tracks reach it
    assert len(bridges) == 1 and bridges[0].center().y == pytest.approx(-3.0)
    assert tracks[("A", "left")].low == pytest.approx(-3.0) == tracks[("A", "right")].low
    assert connected(block, left.point, right.point)


def test_two_sides_without_a_bridge_height_are_refused(tmp_path):
    block = Block("nobridge", build=tmp_path)
    left = stub(block, "A", 0.0, 5.0, 1.0, 5.4)
    right = stub(block, "A", 20.0, 8.0, 21.0, 8.4)
    left.side, right.side = "left", "right"
    with pytest.raises(routing.RouteError, match="A take tracks on two sides, and no height"):
        routing.Router(block, [left, right]).route({"left": [2.0], "right": [18.0]}, ["A"])


def test_a_pin_that_cannot_reach_its_side_takes_the_other(tmp_path):
    block = Block("reach", build=tmp_path)
    pins = [stub(block, "A", 10.0, 5.0, 11.0, 5.4), stub(block, "A", 10.0, 8.0, 11.0, 8.4)]
    for pin in pins:
        pin.side = "left"
    # a wall of another net's met4 between the pins and the left band, taller than every jog
    block.draw("met4", wiring.box(4.0, -30.0, 6.0, 40.0))
    router = routing.Router(block, pins)
    router.route({"left": [2.0], "right": [15.0]}, ["A"])
    assert {pin.side for pin in pins} == {"right"}
    assert set(router.tracks) == {("A", "right")}


def test_a_run_blocked_at_its_height_jogs_on_met3(tmp_path):
    block = Block("jog", build=tmp_path)
    pin = stub(block, "A", 10.0, 5.0, 11.0, 5.4)
    other = stub(block, "A", 10.0, 15.0, 11.0, 15.4)
    # another net's met4 between the pin and its track, at the pin's height
    block.draw("met4", wiring.box(4.0, 4.5, 6.0, 5.9))
    router = routing.Router(block, [pin, other])
    router.route({"all": [2.0]}, ["A"])
    assert pin.run != pytest.approx(pin.via.y)
    assert abs(pin.run - pin.via.y) == pytest.approx(round(abs(pin.run - pin.via.y) / routing.JOG_STEP)
                                                     * routing.JOG_STEP)
    assert connected(block, pin.point, other.point)


# ---------------------------------------------------------------- refusals

def test_via_stack_that_would_land_on_a_foreign_net_is_refused(tmp_path):
    block = Block("foreign", build=tmp_path)
    pin = stub(block, "A", 0.0, 0.0, 1.0, 0.4)
    # a part's met3 of another net over the whole pin
    block.draw("met3", wiring.box(-1.0, -1.0, 2.0, 1.0))
    router = routing.Router(block, [pin])
    with pytest.raises(routing.RouteError, match="no via stack of A"):
        router.place_vias()


@pytest.mark.parametrize("gap, clear", [(0.30, True), (0.29, False)])
def test_via_stack_keeps_the_met3_spacing_and_no_less(tmp_path, gap, clear):
    """At 0.30 um from another net's met3 the stack stays at the label; at 0.29 it moves away."""
    block = Block("spacing", build=tmp_path)
    # a pin that leaves no other place for its stack than its middle
    pin = routing.Pin("A", "met2", wiring.point(0.25, 0.25), wiring.box(0.0, 0.0, 0.5, 0.5))
    block.draw("met2", pin.under)
    block.draw("met3", wiring.box(0.5 + gap, 0.0, 1.5 + gap, 0.5))
    router = routing.Router(block, [pin])
    router.place_vias()
    if clear:
        assert pin.via.x == pytest.approx(0.25)
    else:
        assert pin.via.x == pytest.approx(0.20)


def test_stack_keeps_off_a_mim_plate(tmp_path):
    block = Block("plate", build=tmp_path)
    pin = routing.Pin("A", "met2", wiring.point(0.25, 0.25), wiring.box(0.0, 0.0, 0.5, 0.5))
    block.draw("met2", pin.under)
    block.draw("capm", wiring.box(1.5, 0.0, 5.0, 5.0))
    with pytest.raises(routing.RouteError, match="no via stack"):
        routing.Router(block, [pin]).place_vias()


def test_no_clear_column_is_refused(tmp_path):
    block = Block("column", build=tmp_path)
    pins = [stub(block, "A", 0.0, 0.0, 1.0, 0.4), stub(block, "A", 0.0, 10.0, 1.0, 10.4)]
    block.draw("met3", wiring.box(4.0, -5.0, 6.0, 20.0))
    router = routing.Router(block, pins)
    with pytest.raises(routing.RouteError, match="no clear column on side all for a track of A"):
        router.route({"all": [5.0]}, ["A"])


def test_pin_off_its_metal_is_refused(tmp_path):
    block = Block("off", build=tmp_path)
    pin = routing.Pin("A", "met2", wiring.point(5.0, 5.0), wiring.box(4.0, 4.0, 6.0, 6.0))
    with pytest.raises(routing.RouteError, match="is not on met2"):
        routing.Router(block, [pin])


def test_pin_on_li_is_refused(tmp_path):
    block = Block("li", build=tmp_path)
    pin = stub(block, "A", 0.0, 0.0, 1.0, 0.4, layer="li")
    with pytest.raises(routing.RouteError, match="is on li"):
        routing.Router(block, [pin])


def test_no_pins_is_refused(tmp_path):
    with pytest.raises(routing.RouteError, match="no pins"):
        routing.Router(Block("empty", build=tmp_path), [])


def test_net_without_an_order_is_refused(tmp_path):
    block = Block("order", build=tmp_path)
    pins = [stub(block, "A", 0.0, 0.0, 1.0, 0.4)]
    with pytest.raises(routing.RouteError, match="no routing order for A"):
        routing.Router(block, pins).route({"all": [3.0]}, ["B"])


def test_side_without_columns_is_refused(tmp_path):
    block = Block("side", build=tmp_path)
    pin = stub(block, "A", 0.0, 0.0, 1.0, 0.4)
    pin.side = "left"
    with pytest.raises(routing.RouteError, match="side 'left', which has no columns"):
        routing.Router(block, [pin]).route({"right": [3.0]}, ["A"])


def test_a_wide_net_takes_wide_wires_and_more_cuts(tmp_path):
    counts = {}
    for width in (None, 1.0):
        block = Block(f"wide{width}", build=tmp_path)
        pins = [stub(block, "A", 0.0, 0.0, 2.0, 1.2), stub(block, "A", 0.0, 10.0, 2.0, 11.2)]
        router = routing.Router(block, pins, widths={"A": width} if width else None)
        tracks = router.route({"all": [6.0]}, ["A"])
        assert connected(block, pins[0].point, pins[1].point)
        track = tracks[("A", "all")]
        assert track.box().width() == pytest.approx(width or routing.PAD)
        runs = [area for net, layer, area in router.wires if layer == "met4" and area.width() > 2.0]
        assert runs and all(area.height() == pytest.approx(width or routing.RUN_WIDTH) for area in runs)
        counts[width] = {cut: block.region(cut).count() for cut in ("via2", "via3")}
    # one cut a pad at 0.5 um, 2 x 2 at 1 um
    for cut in ("via2", "via3"):
        assert counts[1.0][cut] == 4 * counts[None][cut]


def test_a_net_narrower_than_the_pads_is_refused(tmp_path):
    block = Block("narrow", build=tmp_path)
    pins = [stub(block, "A", 0.0, 0.0, 2.0, 1.2)]
    with pytest.raises(routing.RouteError, match="narrower than the 0.5 um pads"):
        routing.Router(block, pins, widths={"A": 0.4})
