# ----------------------------------------------------------------
# layout.py: channel layout from the primitive cells
# ----------------------------------------------------------------

import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from husaro import HusaroError  # noqa: E402
from husaro import grid as supply  # noqa: E402
from husaro import netlist  # noqa: E402
from husaro import routing  # noqa: E402
from husaro import tech  # noqa: E402
from husaro import wiring  # noqa: E402
from husaro.block import Block  # noqa: E402
from husaro.checks import guard  # noqa: E402

HERE      = Path(__file__).parent
GALLERY   = ROOT / "blocks" / "primitives"
NETLIST   = ROOT / "build" / "netlist" / "csa_channel.spice"
PORTS     = ("IN", "OUT", "PRST", "PHDR", "IBIAS", "AVDD", "AVSS")
GAP       = 1.0
PAD       = routing.PAD
SIDE_GAP  = 4.0
COLUMN_GAP = 2.0
# width of the band of candidate tracks over the first column's left edge; the middle band
# reaches as far into the first column and twice as far over the second
BAND      = 9.0
LEFT_CLEAR = 1.1
# the plane under the MiM plates reaches this far beyond them, and its tab this far to the left
PLANE_MARGIN = 0.7
TAB_REACH = 3.2
BRIDGE_GAP = 0.8
BRIDGE_PITCH = 0.8
FLIPPED   = ("bias",)
SHIELDED  = "IN"
SHIELD_NET = "AVSS"
# met5 round a part's wire of IN: a 0.17 um li wire grows to the 1.6 um least width
SHIELD_GROWTH = 0.75
TIE       = 1.2
# IN's wires and via stacks are wider than the others' and hold 2 x 2 cuts and more,
# because the reset loop runs through IN's wiring between M1, the reset switch and the
# detector (wire resistance record, section 4)
WIDTHS    = {SHIELDED: 1.0}
# nets in the order they take their tracks: IN, then the rails, then the nets of most pins
ORDER     = ("IN", "AVSS", "AVDD", "PRE", "D1", "VBP", "VBPF", "VBL", "VBLF", "VBPC", "VCN", "IBIAS", "OUT",
             "PRST", "PHDR")
# shelves bottom up in each column, columns left to right, parts of a shelf left to right
COLUMNS   = ((("input",), ("bias",), ("split_filter", "caps", "load_filter"), ("follower",)),
             (("pfet",),))


@dataclass
class Part:
    """One cell of the channel: its builder, the subcircuit it reads, and the channel's nets on its pins."""

    name: str
    builder: Path
    subcircuit: str
    ports: tuple
    nets: dict
    instances: dict


def parts():
    strips = {f"XRS{index}": f"XRS{index}" for index in range(1, 15)}
    loads = {f"XRL{index}": f"XRS{index}" for index in range(1, 15)}
    chain_s = {"VBP": "A", "VBPF": "B", **{f"RS{index}": f"N{index}" for index in range(1, 14)}, "AVSS": "AVSS"}
    chain_l = {"VBL": "A", "VBLF": "B", **{f"RL{index}": f"N{index}" for index in range(1, 14)}, "AVSS": "AVSS"}
    return [
        Part("input", GALLERY / "input_device.py", "input_device", ("D", "G", "AVSS"),
             {"D1": "D", "IN": "G", "AVSS": "AVSS"}, {"XM1": "XM1"}),
        Part("caps", GALLERY / "feedback_caps.py", "feedback_caps", ("IN", "PRE", "PHDR", "AVSS"),
             {"IN": "IN", "PRE": "PRE", "PHDR": "PHDR", "AVSS": "AVSS"}, {"XCF": "XCF", "XC2": "XC2"}),
        Part("split_filter", GALLERY / "resistor_strips.py", "resistor_strips", ("A", "B", "AVSS"),
             chain_s, strips),
        Part("load_filter", GALLERY / "resistor_strips.py", "resistor_strips", ("A", "B", "AVSS"),
             chain_l, loads),
        Part("follower", GALLERY / "follower_pocket.py", "follower_pocket", ("IN", "OUT", "BIAS", "AVDD", "AVSS"),
             {"PRE": "IN", "OUT": "OUT", "IBIAS": "BIAS", "AVDD": "AVDD", "AVSS": "AVSS"},
             {"XMF": "XMF", "XMK": "XMS"}),
        Part("bias", HERE / "bias_nfet.py", None, (), {}, {}),
        Part("pfet", HERE / "pfet_section.py", None, (), {}, {}),
    ]


# ---------------------------------------------------------------- part schematics

def words(instance, nets):
    nodes = [nets[node] for node in instance.nodes]
    sizes = " ".join(f"{key.upper() if key in ('w', 'l') else key}={value:.12g}"
                     for key, value in instance.params.items() if key in ("w", "l", "nf"))
    return nodes, sizes


def schematic(part, circuit, folder):
    """The part's subcircuit, written from the channel's own instance lines."""
    lines = [f"** {part.name}.spice: part of csa_channel, written by blocks/csa_channel/layout.py",
             f".subckt {part.subcircuit} {' '.join(part.ports)}"]
    for name, local in part.instances.items():
        instance = circuit.instances.get(name)
        if instance is None:
            raise HusaroError(f"the channel netlist has no {name}, which part {part.name} draws")
        missing = [node for node in instance.nodes if node not in part.nets]
        if missing:
            raise HusaroError(f"{name} of part {part.name} reaches {', '.join(missing)}, which the part does not hold")
        nodes, sizes = words(instance, part.nets)
        lines.append(f"{local} {' '.join(nodes)} {instance.model} {sizes}")
    lines.append(f".ends {part.subcircuit}")
    path = folder / f"csa_{part.name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def module(path):
    spec = importlib.util.spec_from_file_location(f"husaro_part_{path.stem}", path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


# ---------------------------------------------------------------- pins

def pins(block):
    """Every label of a part's top cell: (text, drawing layer, point, box of the metal under it)."""
    found = []
    layout, top = block.layout, block.top
    for name, info in tech.LAYERS.items():
        if not name.endswith(".label"):
            continue
        index = layout.find_layer(*info)
        if index is None:
            continue
        drawn = name.removesuffix(".label")
        metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[drawn]))).merged()
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            under = [polygon for polygon in metal.each() if polygon.inside(db.Point(point.x, point.y))]
            if not under:
                raise HusaroError(f"label {shape.text.string} of {top.name} is not on {drawn}")
            found.append((shape.text.string, drawn, db.DPoint(point.x * layout.dbu, point.y * layout.dbu),
                          under[0].bbox().to_dtype(layout.dbu)))
    return found


def strip_labels(block):
    for name, info in tech.LAYERS.items():
        index = block.layout.find_layer(*info)
        if name.endswith(".label") and index is not None:
            block.top.shapes(index).clear()


# ---------------------------------------------------------------- build

def build(path=NETLIST, build=None):
    """The channel: parts on shelves in two columns, nets routed over them."""
    circuit = netlist.read(path, "csa_channel")
    channel = Block("csa_channel", build=build)
    folder = channel.build / "netlist"
    folder.mkdir(parents=True, exist_ok=True)

    # parts with their pins, labels removed
    cells = {}
    for part in parts():
        if part.subcircuit:
            cell = module(part.builder).build(schematic(part, circuit, folder), build=build)
            local = {port: net for net, port in part.nets.items()}
        else:
            # a channel part reads the channel netlist itself and labels its pins with the channel's nets
            cell = module(part.builder).build(path, build=build)
            local = {text: text for text, *_ in pins(cell)}
        found = [(local[text], layer, point, under) for text, layer, point, under in pins(cell) if text in local]
        strip_labels(cell)
        cells[part.name] = (part, cell, cell.box(), found)

    # shelves stacked upwards in each column, the columns side by side
    placed = []
    bounds = []
    outlines = {}
    column_x = 0.0
    for column in COLUMNS:
        y = 0.0
        right = column_x
        for shelf in column:
            x = column_x
            height = 0.0
            for name in shelf:
                part, cell, box, found = cells[name]
                target = channel.layout.create_cell(f"csa_{part.name}")
                target.copy_tree(cell.top)
                # a flipped part is mirrored left to right
                mirror = db.DTrans(db.DTrans.M90) if part.name in FLIPPED else db.DTrans()
                turned = mirror * box
                trans = db.DTrans(db.DVector(x - turned.left, y - turned.bottom)) * mirror
                channel.top.insert(db.DCellInstArray(target.cell_index(), trans))
                moved = trans * box
                outlines[part.name] = moved
                for net, layer, point, under in found:
                    point = trans * point
                    placed.append((routing.Pin(net, layer, point, trans * under), nearest_side(point, moved),
                                   column is COLUMNS[0]))
                x = moved.right + SIDE_GAP
                height = max(height, moved.height())
            right = max(right, x - SIDE_GAP)
            y += height + GAP
        bounds.append((column_x, right))
        column_x = right + COLUMN_GAP
    channel.top.flatten(-1, True)
    placed.append((plane(channel), "left", True))
    channel.bounds = bounds
    channel.outlines = outlines
    channel.pins = sides(placed)
    route(channel, channel.pins)
    straps(channel)
    shield(channel)
    return channel


# ---------------------------------------------------------------- plane
# A met2 plane on AVSS under the Cf and C2 array, so that no wire couples into the plates
# of IN from below. A tab on its left, in the gap beside the array, carries its pin.

def plane(channel):
    plates = channel.region("capm")
    if plates.is_empty():
        raise HusaroError("the channel draws no MiM plate to lay a plane under")
    box = plates.bbox().to_dtype(channel.layout.dbu).enlarged(PLANE_MARGIN, PLANE_MARGIN)
    area = wiring.box(box.left, box.bottom, box.right, box.top)
    # the plane is wide metal, so it keeps the wide spacing
    space = tech.WIDE_SPACE["met2"]
    others = channel.region("met2") & db.Region(area.enlarged(space, space).to_itype(channel.layout.dbu))
    if not others.is_empty():
        raise HusaroError(f"the plane under the MiM plates at {area} would meet met2 at "
                          f"{others.bbox().to_dtype(channel.layout.dbu)}")
    middle = area.center().y
    tab = wiring.box(area.left - TAB_REACH, middle - PAD, area.left, middle + PAD)
    channel.draw("met2", area)
    channel.draw("met2", tab)
    channel.plane = area
    return routing.Pin(SHIELD_NET, "met2", wiring.point(tab.left + PAD / 2, middle), tab)


# ---------------------------------------------------------------- routing
# Every net takes a met3 track over the parts and every pin a via stack and a met4 run to
# it (husaro.routing). IN's track lies at the left edge, over the bias part's pins of IN,
# so that its runs cross the input device and the filters rather than the bias wiring.

def sides(placed):
    """Each pin's side: the left band for a left pin of the first column, the middle band for
    the rest of its side pins and for the second column; a top or bottom pin takes the side
    of its net's other pins where they agree, else the nearer band."""
    chosen = {}
    for pin, side, first in placed:
        if side in ("left", "right"):
            band = side if first else "right"
            chosen[pin.net] = band if chosen.get(pin.net, band) == band else None
    left = min(pin.point.x for pin, _, first in placed if first)
    right = max(pin.point.x for pin, _, first in placed if first)
    found = []
    for pin, side, first in placed:
        if not first:
            pin.side = "right"
        elif side in ("left", "right"):
            pin.side = side
        else:
            pin.side = chosen.get(pin.net) or ("left" if pin.point.x - left < right - pin.point.x else "right")
        found.append(pin)
    return found


def nearest_side(point, box):
    distances = {"left": point.x - box.left, "right": box.right - point.x,
                 "bottom": point.y - box.bottom, "top": box.top - point.y}
    return min(distances, key=distances.get)


def band(low, high):
    """Candidate x or y from low to high at the router's track pitch."""
    count = int((high - low) / routing.TRACK_PITCH) + 1
    return [tech.snap(low + index * routing.TRACK_PITCH) for index in range(count)]


def route(channel, placed):
    outline = channel.box()
    (first_left, first_right), (second_left, _) = channel.bounds

    # the left band starts clear of the via stacks on the left pins, at the first column's edge
    columns = {"left": band(first_left + LEFT_CLEAR, first_left + LEFT_CLEAR + BAND),
               "right": band(first_right - BAND, second_left + 2 * BAND)}
    nets = {pin.net for pin in placed}
    order = [net for net in ORDER if net in nets] + sorted(nets - set(ORDER))
    router = routing.Router(channel, placed, widths=WIDTHS)
    try:
        # bridges in a band below the parts, one height a net on both sides
        router.route(columns, order, prefer={SHIELDED: outline.left}, below=outline.bottom - BRIDGE_GAP,
                     pitch=BRIDGE_PITCH)
    except routing.RouteError as error:
        raise HusaroError(f"the channel's routing: {error}") from None
    channel.router = router
    channel.tracks = router.tracks
    channel.wires = router.wires

    # ports, and the inner nets that the benches probe by name, on each net's first track;
    # the supplies' ports lie on their grid (straps)
    labelled = set(SUPPLIES)
    for (net, side), track in sorted(router.tracks.items()):
        if net not in labelled:
            wiring.label(channel, "met3", net, wiring.point(track.x, (track.low + track.high) / 2))
            labelled.add(net)


# ---------------------------------------------------------------- supply grid
# AVDD and AVSS straps over the parts: met3 up the channel at STRAP_PITCH, each net where it
# finds its own met2 below, and met4 across at the same pitch, tied to the met3 straps and
# tracks of its net. Straps keep ARRAY_KEEP from the MiM plates, so that none runs over
# the Cf and C2 array, and AVDD keeps off the input device.

SUPPLIES = ("AVSS", "AVDD")
# each supply's port beside the widest pin of a net of the largest current: AVSS at the input
# device's source rail (the pin of AVSS in the first column with the widest metal), AVDD at
# the split source's drain (the pfet section's D1)
PORT_NEAR = {"AVSS": ("first", "AVSS"), "AVDD": ("second", "D1")}
STRAP_PITCH = 4.0
STRAP_EDGE = 1.5
ARRAY_KEEP = 2.0
INPUT = "input"


def straps(channel):
    nets = guard.Nets(channel.layout, channel.top)
    try:
        own = supply.own_metal(nets, {net: [(pin.layer, pin.point) for pin in channel.pins if pin.net == net]
                                      for net in SUPPLIES})
    except supply.GridError as error:
        raise HusaroError(f"the channel's supply grid: {error}") from None
    grid = supply.Grid(channel.router, own)
    outline = channel.box()
    dbu = channel.layout.dbu
    array = channel.region("capm").merged().sized(round(ARRAY_KEEP / dbu))
    # only AVSS lies over the input device
    keeps = {"AVSS": array, "AVDD": array + db.Region(channel.outlines[INPUT].to_itype(dbu))}
    low, high = outline.bottom + STRAP_EDGE, outline.top - STRAP_EDGE
    x = outline.left + STRAP_EDGE
    while x <= outline.right - STRAP_EDGE:
        line = channel.router._region(wiring.box(x - 1, low, x + 1, high))
        # the net with more of its met2 under the line first
        order = sorted(SUPPLIES, key=lambda net: -(own.get((net, "met2"), db.Region()) & line).area())
        for net in order:
            grid.offer(net, "met3", tech.snap(x), low, high, keeps[net], extend=STRAP_PITCH)
        x += STRAP_PITCH
    low, high = outline.left + STRAP_EDGE, outline.right - STRAP_EDGE
    y = outline.bottom + STRAP_EDGE
    index = 0
    while y <= outline.top - STRAP_EDGE:
        first = SUPPLIES[index % 2]
        for net in (first, SUPPLIES[1 - index % 2]):
            grid.offer(net, "met4", tech.snap(y), low, high, keeps[net])
        y += STRAP_PITCH
        index += 1
    channel.grid = grid
    for net, (part, near) in PORT_NEAR.items():
        port(channel, net, anchor(channel, part, near))


def anchor(channel, part, net):
    """The centre of the metal under a part's pin of net: where the largest current of the
    supply leaves or enters the part."""
    (left, right), (second, _) = channel.bounds
    found = [pin for pin in channel.pins if pin.net == net
             and (left <= pin.point.x <= right) == (part == "first")]
    if not found:
        raise HusaroError(f"the channel has no pin of {net} in its {part} column to put a supply port by")
    widest = max(found, key=lambda pin: pin.under.width() * pin.under.height())
    return widest.under.center()


def port(channel, net, near):
    """The supply's port label on its met4 strap nearest to near."""
    straps = [strap for strap in channel.grid.straps if strap.net == net and strap.layer == "met4"]
    if not straps:
        raise HusaroError(f"the channel's grid has no met4 strap of {net} for its port")

    def point(strap):
        area = strap.area
        return wiring.point(tech.snap(min(max(near.x, area.left + 0.5), area.right - 0.5)),
                            tech.snap(area.center().y))

    best = min(straps, key=lambda strap: point(strap).distance(near))
    wiring.label(channel, "met4", net, point(best))


# ---------------------------------------------------------------- shield
# Met5 tied to AVSS covers every wire of IN outside M1's ring, the channel's and the
# parts' own, so that no other net's wire couples to IN from above. It reaches down to
# a via stack on AVSS's track, at a height that IN's track spans too.

def shield(channel):
    if not any(net == SHIELDED for net, _, _ in channel.wires):
        raise HusaroError(f"the channel draws no wire of {SHIELDED} to shield")
    if (SHIELD_NET, "left") not in channel.tracks or (SHIELDED, "left") not in channel.tracks:
        raise HusaroError(f"the channel holds {SHIELDED} but no {SHIELD_NET} track to tie its shield")
    width = tech.WIDTH["met5"]
    dbu = channel.layout.dbu
    cover = db.Region()

    # every wire of IN, the channel's and the parts', but for the input device within its ring
    try:
        found = guard.outside(guard.Nets(channel.layout, channel.top))
    except guard.Undecided as error:
        raise HusaroError(f"the shield cannot find the wires of {SHIELDED}: {error}") from None
    for region in found.values():
        cover += region.sized(round(SHIELD_GROWTH / dbu))

    # the tie: a met4 pad on AVSS's track, clear of other nets, at a height of IN's track
    rail, signal = channel.tracks[(SHIELD_NET, "left")], channel.tracks[(SHIELDED, "left")]
    for y in band(max(rail.low, signal.low), min(rail.high, signal.high)):
        tie = wiring.box(rail.x - TIE / 2, y - TIE / 2, rail.x + TIE / 2, y + TIE / 2)
        pad = wiring.box(rail.x - PAD / 2, y - PAD / 2, rail.x + PAD / 2, y + PAD / 2)
        if channel.router.clear(SHIELD_NET, "met4", tie) and channel.router.clear(SHIELD_NET, "met3", pad):
            break
    else:
        raise HusaroError(f"no height where the tracks of {SHIELD_NET} and {SHIELDED} meet leaves room "
                          f"for the shield's tie")
    # through the router, which keeps one via3 where AVSS's own runs land close by
    channel.router.via3(SHIELD_NET, wiring.point(rail.x, y))
    channel.draw("met4", tie)
    # one cut, centred: the met4 pad holds it by 0.2 um and the shield by 0.4 um
    wiring.cuts(channel, "via4", tie.enlarged((width - TIE) / 2, (width - TIE) / 2))
    reach = wiring.box(min(rail.x, signal.x) - width / 2, y - width / 2, max(rail.x, signal.x) + width / 2,
                       y + width / 2)
    cover.insert(reach.to_itype(dbu))
    channel.tie = tie

    # closing fills gaps narrower than met5's spacing
    half = round(tech.SPACE["met5"] / 2 / dbu)
    cover = cover.merged().sized(half).sized(-half)
    narrow = cover.width_check(round(width / dbu))
    if not narrow.is_empty():
        raise HusaroError(f"the shield is narrower than {width} um near {narrow.bbox().to_dtype(dbu).center()}")
    channel.top.shapes(channel.layer("met5")).insert(cover)
    channel.shield = cover


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"csa_channel layout: {error}")
    print(f"csa_channel layout: wrote {gds} and {report}")
