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
from husaro import netlist  # noqa: E402
from husaro import tech  # noqa: E402
from husaro import wiring  # noqa: E402
from husaro.block import Block  # noqa: E402
from husaro.checks import guard  # noqa: E402

HERE      = Path(__file__).parent
GALLERY   = ROOT / "blocks" / "primitives"
NETLIST   = ROOT / "build" / "netlist" / "csa_channel.spice"
PORTS     = ("IN", "OUT", "PRST", "PHDR", "IBIAS", "AVDD", "AVSS")
GAP       = 1.0
STUB      = 1.2
PAD       = 0.5
TRACK     = 0.9
RUN_PITCH = 0.9
SIDE_GAP  = 4.0
RUN_WIDTH = 0.4
RUN_SPACE = 0.3
LIFTS     = 6
FLIPPED   = ("bias",)
SHIELDED  = "IN"
SHIELD_NET = "AVSS"
# met5 round a part's wire of IN: a 0.17 um li wire grows to the 1.6 um least width
SHIELD_GROWTH = 0.75
TIE       = 1.2
STAGGER   = 2
QUIET     = ("AVSS", "IN", "AVDD")
# shelves bottom up in each column, columns left to right
COLUMNS   = ((("input",), ("bias",), ("split_filter", "load_filter", "caps"), ("follower",)),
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

class RunClash(HusaroError):
    """Two nets' met4 runs too close, from pins of the two columns at nearly one height."""


def build(path=NETLIST, build=None):
    """The channel, built once to count the middle channel's tracks and again at that width.

    Where runs from the two columns meet, the second column is lifted a run pitch at a time."""
    for attempt in range(LIFTS):
        lift = attempt * RUN_PITCH
        try:
            trial = assemble(path, build, lift=lift)
            width = 2 * (STUB + STAGGER * RUN_PITCH + GAP) + (len(trial.used["right"]) - 1) * TRACK + PAD
            return assemble(path, build, width, lift=lift)
        except RunClash as clash:
            found = clash
    raise HusaroError(f"{found}, and so at every lift up to {(LIFTS - 1) * RUN_PITCH:.1f} um")


def assemble(path, build, channel_width=None, lift=0.0):
    circuit = netlist.read(path, "csa_channel")
    channel = Block("csa_channel", build=build)
    folder = channel.build / "netlist"
    folder.mkdir(parents=True, exist_ok=True)

    # parts with their pins, labels removed
    cells = []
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
        cells.append((part, cell, cell.box(), found))

    # columns of shelves stacked upwards, each gap tall enough for the runs of the pins that face it;
    # the tracks of every net run in the channel between the columns
    by_name = {part.name: (part, cell, box, found) for part, cell, box, found in cells}
    if channel_width is None:
        nets = {net for _, _, _, found in cells for net, *_ in found}
        channel_width = 2 * (STUB + STAGGER * RUN_PITCH + GAP) + len(nets) * TRACK
    placed = []
    column_x = 0.0
    for column in COLUMNS:
        shelves = [[by_name[name] for name in shelf] for shelf in column]
        y = lift if column is not COLUMNS[0] else 0.0
        right = column_x
        for index, shelf in enumerate(shelves):
            above = sum(facing(found, box, "top") for _, _, box, found in shelf)
            if index + 1 < len(shelves):
                above += sum(facing(found, box, "bottom") for _, _, box, found in shelves[index + 1])
            x = column_x
            height = max(box.height() for _, _, box, _ in shelf)
            first = len(placed)
            for part, cell, box, found in shelf:
                target = channel.layout.create_cell(f"csa_{part.name}")
                target.copy_tree(cell.top)
                # a flipped part is mirrored left to right, so that its pins face the other channel
                mirror = db.DTrans(db.DTrans.M90) if part.name in FLIPPED else db.DTrans()
                turned = mirror * box
                trans = db.DTrans(db.DVector(x - turned.left, y - turned.bottom)) * mirror
                channel.top.insert(db.DCellInstArray(target.cell_index(), trans))
                moved = trans * box
                for net, layer, point, under in found:
                    point = trans * point
                    placed.append(Pin(net, layer, point, trans * under, moved, nearest_side(point, moved)))
                x = moved.right + SIDE_GAP
            right = max(right, x - SIDE_GAP)
            for pin in placed[first:]:
                pin.shelf = db.DBox(column_x, y, x - SIDE_GAP, y + height)
            y += height + gap(above)
        column_x = right + channel_width
    channel.top.flatten(-1, True)
    channel.pins = placed
    channel.wires = []
    route(channel, placed)
    shield(channel)
    return channel


def facing(found, box, side):
    return sum(nearest_side(point, box) == side for _, _, point, _ in found)


def gap(runs):
    return max(GAP, 2 * STUB + runs * RUN_PITCH)


@dataclass
class Pin:
    net: str
    layer: str
    point: object
    under: object
    box: object
    side: str
    shelf: object = None
    stub: object = None


# ---------------------------------------------------------------- routing
# Each pin leaves its part by a stub on its own metal, climbs to met4, and runs on met4 to the
# net's met3 track in the channel on the left of the first column or in the channel between the
# columns, which the second column's pins face. Pins on a top or bottom edge take a slot of their
# own in the gap, so that no two runs share a height, and pins on one side of a part that lie
# close together climb at staggered distances.

def route(channel, placed):
    columns = sorted({round(pin.shelf.left, 3) for pin in placed})
    if len(columns) != 2:
        raise HusaroError(f"the channel routes two columns of parts, got {len(columns)}")
    first = [pin for pin in placed if round(pin.shelf.left, 3) == columns[0]]
    left = min(pin.box.left for pin in first)
    right = max(pin.box.right for pin in first)
    # the bridges cross the first column only, so they pass just above it
    top = max(pin.box.top for pin in first)

    # a pin on a top or bottom edge joins the channel that its net's other pins use, where it is one
    sides = {}
    for pin in placed:
        if pin.side in ("left", "right"):
            side = channel_of(pin, columns)
            sides[pin.net] = side if sides.get(pin.net, side) == side else None
    slots = {}
    climbs = {}
    ends = []
    for pin in sorted(placed, key=lambda pin: pin.point.y):
        if pin.side in ("top", "bottom"):
            key = (round(pin.shelf.top if pin.side == "top" else pin.shelf.bottom, 3), pin.side,
                   round(pin.shelf.left, 3))
            count = slots.get(key, 0)
            slots[key] = count + 1
            reach = STUB + count * RUN_PITCH
            channel_side = sides.get(pin.net) or ("left" if pin.point.x - left < right - pin.point.x else "right")
        else:
            key = (round(pin.box.left, 3), round(pin.box.bottom, 3), pin.side)
            near = [number for y, number in climbs.get(key, []) if abs(y - pin.point.y) < PAD + 2 * RUN_PITCH]
            count = next(number for number in range(STAGGER + 2) if number not in near)
            if count > STAGGER:
                raise HusaroError(f"pin {pin.net} at {pin.point} has more close neighbours than "
                                  f"the {STAGGER} staggered climbs")
            climbs.setdefault(key, []).append((pin.point.y, count))
            reach = STUB + count * RUN_PITCH
            channel_side = channel_of(pin, columns)
        ends.append((pin, stub(channel, pin, reach), channel_side))

    # tracks, IN between the two quiet rails and nearest the parts
    used = {"left": [], "right": []}
    for pin, _, side in ends:
        if pin.net not in used[side]:
            used[side].append(pin.net)
    for side in used:
        used[side].sort(key=lambda net: (QUIET.index(net) if net in QUIET else len(QUIET), net))
    reach = STUB + STAGGER * RUN_PITCH
    tracks = {("left", net): left - reach - GAP - index * TRACK for index, net in enumerate(used["left"])}
    tracks.update({("right", net): right + reach + GAP + index * TRACK for index, net in enumerate(used["right"])})
    channel.used = used
    second = min(pin.box.left for pin in placed if round(pin.shelf.left, 3) == columns[1])
    if used["right"] and tracks[("right", used["right"][-1])] + GAP + reach > second + 1e-6:
        raise HusaroError(f"{len(used['right'])} tracks do not fit between the columns at {right:.2f} and "
                          f"{second:.2f} um")

    spans = {}
    channel.vias = {}
    for pin, end, side in ends:
        climb(channel, pin.layer, end)
        x = tracks[(side, pin.net)]
        run = wiring.box(min(x, end.x), end.y - RUN_WIDTH / 2, max(x, end.x), end.y + RUN_WIDTH / 2)
        channel.draw("met4", run)
        channel.wires.append((pin.net, "met4", run))
        channel.wires.append((pin.net, pin.layer, pin.stub))
        via(channel, x, end.y)
        low, high = spans.get((side, pin.net), (end.y, end.y))
        spans[(side, pin.net)] = (min(low, end.y), max(high, end.y))

    # nets on both sides joined above the parts
    bridges = sorted(set(used["left"]) & set(used["right"]))
    first_y = top + STUB + max([count for (edge, side, column), count in slots.items()
                                if side == "top" and column == columns[0]] + [0]) * RUN_PITCH
    for index, net in enumerate(bridges):
        y = first_y + index * RUN_PITCH
        for side in ("left", "right"):
            low, high = spans[(side, net)]
            spans[(side, net)] = (low, max(high, y))
            via(channel, tracks[(side, net)], y)
        bridge = wiring.box(tracks[("left", net)] - PAD / 2, y - PAD / 2, tracks[("right", net)] + PAD / 2, y + PAD / 2)
        channel.draw("met4", bridge)
        channel.wires.append((net, "met4", bridge))

    # runs of two nets on met4 must keep their spacing
    runs = [(net, box) for net, layer, box in channel.wires if layer == "met4"]
    for index, (net, box) in enumerate(runs):
        for other, other_box in runs[index + 1:]:
            if net != other and box.enlarged(RUN_SPACE - 1e-6, RUN_SPACE - 1e-6).overlaps(other_box):
                raise RunClash(f"met4 runs of {net} and {other} meet near {box.center()}")

    for (side, net), (low, high) in spans.items():
        x = tracks[(side, net)]
        track = wiring.box(x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)
        channel.draw("met3", track)
        channel.wires.append((net, "met3", track))
    channel.tracks = tracks
    channel.spans = spans

    # ports, and the inner nets that the benches probe by name
    for net in sorted({net for _, net in spans}):
        for side in ("left", "right"):
            if (side, net) in spans:
                low, high = spans[(side, net)]
                wiring.label(channel, "met3", net, wiring.point(tracks[(side, net)], (low + high) / 2))
                break


def channel_of(pin, columns):
    """The channel a side pin runs to: the second column's pins and the first's right pins use the middle."""
    if round(pin.shelf.left, 3) == columns[1]:
        if pin.side != "left":
            raise HusaroError(f"pin {pin.net} of the second column faces {pin.side}, away from the channel")
        return "right"
    return pin.side


# ---------------------------------------------------------------- shield
# Met5 tied to AVSS covers every wire of IN outside M1's ring, the channel's stubs, runs and
# tracks and the parts' own, so that no other net's wire couples to IN from above. The rails'
# tracks lie beside IN's.

def shield(channel):
    if not any(net == SHIELDED for net, _, _ in channel.wires):
        raise HusaroError(f"the channel draws no wire of {SHIELDED} to shield")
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

    # each side's shield reaches down to a via stack on that side's AVSS track
    for side in ("left", "right"):
        if (side, SHIELDED) not in channel.spans:
            continue
        if (side, SHIELD_NET) not in channel.spans:
            raise HusaroError(f"the {side} channel holds {SHIELDED} but no {SHIELD_NET} track to tie its shield")
        rail, shielded = channel.tracks[(side, SHIELD_NET)], channel.tracks[(side, SHIELDED)]
        low = min(channel.spans[(side, SHIELD_NET)][0], channel.spans[(side, SHIELDED)][0])
        y = tie_height(channel, rail, low)
        channel.draw("met3", wiring.box(rail - PAD / 2, y - PAD / 2, rail + PAD / 2, low))
        tie = wiring.box(rail - TIE / 2, y - TIE / 2, rail + TIE / 2, y + TIE / 2)
        channel.draw("met4", tie)
        wiring.cuts(channel, "via3", wiring.box(rail - PAD / 2, y - PAD / 2, rail + PAD / 2, y + PAD / 2))
        # one cut, centred: the met4 pad holds it by 0.2 um and the shield by 0.4 um
        wiring.cuts(channel, "via4", tie.enlarged((width - TIE) / 2, (width - TIE) / 2))
        reach = wiring.box(min(rail, shielded) - width / 2, y - width / 2, max(rail, shielded) + width / 2,
                           channel.spans[(side, SHIELDED)][0])
        cover.insert(reach.to_itype(channel.layout.dbu))

    # closing fills gaps narrower than met5's spacing
    half = round(tech.SPACE["met5"] / 2 / dbu)
    cover = cover.merged().sized(half).sized(-half)
    narrow = cover.width_check(round(width / dbu))
    if not narrow.is_empty():
        raise HusaroError(f"the shield is narrower than {width} um near {narrow.bbox().to_dtype(dbu).center()}")
    channel.top.shapes(channel.layer("met5")).insert(cover)
    channel.shield = cover


def tie_height(channel, rail, low):
    """A height below the rail's track where its via4 pad clears every other net's met4."""
    others = db.Region()
    for net, layer, box in channel.wires:
        if layer == "met4" and net != SHIELD_NET:
            others.insert(box.to_itype(channel.layout.dbu))
    y = low - TIE
    while True:
        probe = wiring.box(rail - TIE / 2, y - TIE / 2, rail + TIE / 2, y + TIE / 2).enlarged(tech.SPACE["met4"],
                                                                                      tech.SPACE["met4"])
        if (others & db.Region(probe.to_itype(channel.layout.dbu))).is_empty():
            return tech.snap(y)
        y -= RUN_PITCH


def via(channel, x, y):
    """Met3 and met4 pads with a via3; where a pad of the same track lies close by, the metal joins it."""
    pad = wiring.box(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    channel.draw("met3", pad)
    channel.draw("met4", pad)
    placed = channel.vias.setdefault(round(x, 3), [])
    if all(abs(y - other) > PAD + tech.CUT["via3"][1] for other in placed):
        wiring.cuts(channel, "via3", pad)
        placed.append(y)


def nearest_side(point, box):
    distances = {"left": point.x - box.left, "right": box.right - point.x,
                 "bottom": point.y - box.bottom, "top": box.top - point.y}
    return min(distances, key=distances.get)


def stub(channel, pin, reach):
    """Metal from the label out of the part's box by REACH; returns the stub's end."""
    point, under, box, side, layer = pin.point, pin.under, pin.box, pin.side, pin.layer
    across = under.height() if side in ("left", "right") else under.width()
    half = max(min(PAD / 2, across / 2), tech.WIDTH[layer] / 2)
    if side == "left":
        end = db.DPoint(box.left - reach, point.y)
        area = wiring.box(end.x - PAD / 2, point.y - half, point.x, point.y + half)
    elif side == "right":
        end = db.DPoint(box.right + reach, point.y)
        area = wiring.box(point.x, point.y - half, end.x + PAD / 2, point.y + half)
    elif side == "top":
        end = db.DPoint(point.x, pin.shelf.top + reach)
        area = wiring.box(point.x - half, point.y, point.x + half, end.y + PAD / 2)
    else:
        end = db.DPoint(point.x, pin.shelf.bottom - reach)
        area = wiring.box(point.x - half, end.y - PAD / 2, point.x + half, point.y)
    channel.draw(layer, area)
    pin.stub = area
    return wiring.point(end.x, end.y)


def climb(channel, layer, end):
    pad = wiring.box(end.x - PAD / 2, end.y - PAD / 2, end.x + PAD / 2, end.y + PAD / 2)
    if layer == "met4":
        channel.draw("met4", pad)
    else:
        wiring.via_stack(channel, pad, layer, "met4")


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"csa_channel layout: {error}")
    print(f"csa_channel layout: wrote {gds} and {report}")
