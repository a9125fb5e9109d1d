# ----------------------------------------------------------------
# test_channel_layout.py: channel assembly from its parts
# ----------------------------------------------------------------

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from husaro import HusaroError
from husaro import netlist
from husaro.checks import guard

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "csa_channel.spice"

spec = importlib.util.spec_from_file_location("csa_layout", ROOT / "blocks" / "csa_channel" / "layout.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.fixture(scope="module")
def channel(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} does not exist: build it with 'make netlist'", pytrace=False)
    return layout.build(NETLIST, build=tmp_path_factory.mktemp("channel"))


def labels(block):
    found = {}
    for name in ("met3", "met4"):
        index = block.layer(f"{name}.label")
        for shape in block.top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = name
    return found


# ---------------------------------------------------------------- assembly

def test_every_port_and_probed_net_labelled_on_met3_and_the_supplies_on_their_grid(channel):
    found = labels(channel)
    assert set(layout.PORTS) <= set(found)
    assert {"PRE", "D1", "VCN"} <= set(found)
    assert set(found) == {pin.net for pin in channel.pins}
    assert {net for net, layer in found.items() if layer == "met4"} == set(layout.SUPPLIES)


def label_points(block, layer):
    index = block.layer(f"{layer}.label")
    return {shape.text.string: shape.dtext.position() for shape in block.top.shapes(index).each() if shape.is_text()}


def test_each_supply_port_lies_on_its_own_strap_by_its_largest_current(channel):
    points = label_points(channel, "met4")
    for net, (column, near) in layout.PORT_NEAR.items():
        straps = [strap for strap in channel.grid.straps if strap.net == net and strap.layer == "met4"]
        assert any(strap.area.contains(points[net]) for strap in straps), net
        anchor = layout.anchor(channel, column, near)
        # no strap of the net passes nearer to the anchor than the one that holds the port
        assert points[net].distance(anchor) <= min(
            db.DPoint(min(max(anchor.x, strap.area.left + 0.5), strap.area.right - 0.5), strap.area.center().y)
            .distance(anchor) for strap in straps) + 1e-6


def test_the_grid_keeps_off_the_array_and_avdd_off_the_input_device(channel):
    dbu = channel.layout.dbu
    plates = channel.region("capm").merged()
    device = db.Region(channel.outlines[layout.INPUT].to_itype(dbu))
    for strap in channel.grid.straps:
        area = db.Region(strap.area.to_itype(dbu))
        assert (area & plates.sized(round((layout.ARRAY_KEEP - 0.01) / dbu))).is_empty(), strap
        if strap.net == "AVDD":
            assert (area & device).is_empty(), strap
    # AVSS straps lie over the input device on both layers
    over = {strap.layer for strap in channel.grid.straps
            if strap.net == "AVSS" and not (db.Region(strap.area.to_itype(dbu)) & device).is_empty()}
    assert over == {"met3", "met4"}


def test_every_part_pin_reaches_a_track(channel):
    nets = {pin.net for pin in channel.pins}
    assert {"IN", "PRE", "D1", "VCN", "VBP", "VBPF", "VBL", "VBLF", "VBPC", "OUT", "IBIAS"} <= nets
    assert all((pin.net, pin.side) in channel.tracks for pin in channel.pins)
    assert all(pin.via is not None and pin.run is not None for pin in channel.pins)


def test_nets_on_both_sides_are_bridged_below_the_parts(channel):
    both = {net for net, side in channel.tracks if side == "left"} & {net for net, side in channel.tracks
                                                                       if side == "right"}
    assert {"AVSS", "AVDD", "D1", "PRE"} <= both
    for net in both:
        lows = {channel.tracks[(net, side)].low for side in ("left", "right")}
        assert len(lows) == 1 and lows.pop() < 0.0


def test_routing_stays_over_the_parts(channel):
    (first_left, _), (_, second_right) = channel.bounds
    for net, layer, box in channel.wires:
        assert first_left - layout.PAD <= box.left and box.right <= second_right, (net, layer, box)


def test_part_schematics_hold_the_channel_sizes(channel, tmp_path):
    circuit = netlist.read(NETLIST, "csa_channel")
    for part in layout.parts():
        if not part.subcircuit:
            continue
        written = netlist.read(layout.schematic(part, circuit, tmp_path), part.subcircuit)
        for name, local in part.instances.items():
            assert written.instances[local].params.get("w") == circuit.instances[name].params.get("w")
            assert written.instances[local].params.get("l") == circuit.instances[name].params.get("l")


# ---------------------------------------------------------------- refusals

def test_missing_instance_is_named(tmp_path):
    text = NETLIST.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("XCF ")]
    broken = tmp_path / "broken.spice"
    broken.write_text("\n".join(lines) + "\n")
    circuit = netlist.read(broken, "csa_channel")
    caps = next(part for part in layout.parts() if part.name == "caps")
    with pytest.raises(HusaroError, match="no XCF, which part caps draws"):
        layout.schematic(caps, circuit, tmp_path)


def test_foreign_net_is_named(tmp_path):
    text = NETLIST.read_text().replace("XC2 IN PHDR", "XC2 IN OUT")
    moved = tmp_path / "moved.spice"
    moved.write_text(text)
    circuit = netlist.read(moved, "csa_channel")
    caps = next(part for part in layout.parts() if part.name == "caps")
    with pytest.raises(HusaroError, match="XC2 of part caps reaches OUT"):
        layout.schematic(caps, circuit, tmp_path)


@pytest.mark.parametrize("x, y, side", [(0.5, 5.0, "left"), (9.5, 5.0, "right"), (5.0, 0.4, "bottom"),
                                        (5.0, 9.7, "top")])
def test_nearest_side(x, y, side):
    assert layout.nearest_side(db.DPoint(x, y), db.DBox(0, 0, 10, 10)) == side


# ---------------------------------------------------------------- shield

def test_shield_covers_every_wire_of_in(channel):
    dbu = channel.layout.dbu
    shield = channel.region("met5")
    wires = [box for net, _, box in channel.wires if net == "IN"]
    assert len(wires) >= 4
    for box in wires:
        assert (db.Region(box.to_itype(dbu)) - shield).is_empty(), box


def test_shield_is_tied_to_the_avss_track(channel):
    names = ("met3", "via3", "met4", "via4", "met5")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(channel.layout, channel.top, []))
    layers = {name: l2n.make_layer(channel.layer(name), name) for name in names}
    for lower, cut, upper in (("met3", "via3", "met4"), ("met4", "via4", "met5")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for name in ("met3", "met4", "met5"):
        l2n.connect(layers[name])
    l2n.extract_netlist()
    rail_track, signal_track = channel.tracks[("AVSS", "left")], channel.tracks[("IN", "left")]
    rail = db.DPoint(rail_track.x, (rail_track.low + rail_track.high) / 2)
    into = db.DPoint(signal_track.x, (signal_track.low + signal_track.high) / 2)
    assert l2n.probe_net(layers["met5"], into).cluster_id == l2n.probe_net(layers["met3"], rail).cluster_id
    assert l2n.probe_net(layers["met3"], into).cluster_id != l2n.probe_net(layers["met3"], rail).cluster_id


def test_channel_without_an_avss_track_beside_in_is_refused(channel, monkeypatch):
    tracks = {key: value for key, value in channel.tracks.items() if key[0] != "AVSS"}
    monkeypatch.setattr(channel, "tracks", tracks)
    with pytest.raises(HusaroError, match="holds IN but no AVSS track"):
        layout.shield(channel)


def test_channel_without_wires_of_in_is_refused(channel, monkeypatch):
    monkeypatch.setattr(channel, "wires", [wire for wire in channel.wires if wire[0] != "IN"])
    with pytest.raises(HusaroError, match="draws no wire of IN"):
        layout.shield(channel)


# ---------------------------------------------------------------- area

def test_area_report_is_the_measured_outline(channel, tmp_path):
    gds, report = channel.write(tmp_path / "channel.gds", tmp_path / "channel.json")
    written = db.Layout()
    written.read(str(gds))
    outline = db.DBox()
    for index in written.layer_indexes():
        info = written.get_info(index)
        if info.datatype == 5:
            continue
        region = db.Region(written.top_cell().begin_shapes_rec(index))
        if not region.is_empty():
            outline += region.bbox().to_dtype(written.dbu)
    area = __import__("json").loads(report.read_text())["area_um2"]
    assert area == pytest.approx(outline.width() * outline.height(), rel=1e-6)
    assert area < 20000


def test_channel_passes_the_guard_check(channel, tmp_path):
    gds, _ = channel.write(tmp_path / "guarded.gds", tmp_path / "guarded.json")
    report = guard.check(gds)
    assert report.passed, report.lines()


# ---------------------------------------------------------------- part schematics

@pytest.mark.parametrize("width", [1234.567, 0.4225, 800.0])
def test_part_sizes_are_written_whole(width):
    instance = netlist.Instance("XM1", ["D", "G", "S", "B"], "sky130_fd_pr__nfet_01v8",
                                {"w": width, "l": 0.15, "nf": 2.0})
    nodes, sizes = layout.words(instance, {"D": "D", "G": "G", "S": "S", "B": "B"})
    assert sizes.split() == [f"W={width:g}" if width == 800.0 else f"W={width}", "L=0.15", "nf=2"]


# ---------------------------------------------------------------- plane

def test_plane_lies_under_every_plate(channel):
    dbu = channel.layout.dbu
    plates = channel.region("capm").merged()
    assert not plates.is_empty()
    assert (plates - db.Region(channel.plane.to_itype(dbu))).is_empty()


def test_plane_over_other_met2_is_refused(channel):
    # the channel already holds its plane, so a second one would lie on met2
    with pytest.raises(HusaroError, match="would meet met2"):
        layout.plane(channel)
