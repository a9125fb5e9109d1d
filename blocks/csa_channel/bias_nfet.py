# ----------------------------------------------------------------
# bias_nfet.py: nfet bias, filter and cascode devices of the channel
# ----------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

from husaro import HusaroError
from husaro import magic
from husaro import rings
from husaro import wiring
from husaro.block import Block
from husaro.mirror import Bank
from husaro.moscap import MosCapacitor
from husaro.netlist import read, size
from husaro.rows import BAR_HEIGHT, Row, Unit

ROOT = Path(__file__).resolve().parents[2]
NAME = "bias_nfet"
CHANNEL = ROOT / "build" / "netlist" / "csa_channel.spice"
MODEL_PREFIX = "sky130_fd_pr__"
GENERATORS = ("nfet_01v8",)

# instances, the mirror's reference first
MIRROR = ("XMNB", "XMN2", "XMN3", "XMN4")
DIODE = "XMN5"
CAPACITOR = "XCN"
CASCODE = "XMC"
RESET = "XMR"
INSTANCES = MIRROR + (DIODE, CAPACITOR, CASCODE, RESET)
DUMMIES = {CASCODE: "XMCD", RESET: "XMRD"}

PIN_REACH = 1.00
RING_GAP = 0.80
ROW_GAP = 1.00
TRACK = 0.40
LANDING = 1.00
RAIL_CLEARANCE = 0.40


# ---------------------------------------------------------------- devices

@dataclass
class Part:
    """One channel instance: its device, finger and nets."""

    name: str
    model: str
    w: float
    l: float
    nf: int
    drain: str
    gate: str
    source: str
    body: str

    @property
    def generator(self):
        return self.model.removeprefix(MODEL_PREFIX)

    @property
    def finger(self):
        return magic.finger(self.generator, self.w, self.nf)

    @property
    def units(self):
        return self.nf // 2


def part(circuit, name, even=True):
    width, length, fingers = size(circuit, name, "w", "l", "nf")
    instance = circuit.instances[name]
    generator = instance.model.removeprefix(MODEL_PREFIX)
    if generator == instance.model or generator not in GENERATORS:
        raise HusaroError(f"{name} is a {instance.model}; this cell draws only {', '.join(GENERATORS)}")
    if len(instance.nodes) != 4:
        raise HusaroError(f"{name} has {len(instance.nodes)} nodes, a MOS device has 4")
    if fingers != int(fingers) or fingers < 1 or (even and int(fingers) % 2):
        kind = "an even" if even else "a whole"
        raise HusaroError(f"{name} needs {kind} number of fingers, got nf {fingers:g}")
    drain, gate, source, body = instance.nodes
    # the finger must land on the generator's grid
    magic.finger(generator, width, int(fingers))
    return Part(name, instance.model, width, length, int(fingers), drain, gate, source, body)


def parts(netlist=CHANNEL):
    """Every instance of the cell, read from the channel netlist and checked for how the cell joins them."""
    circuit = read(netlist, "csa_channel")
    found = {name: part(circuit, name, even=name != CAPACITOR) for name in INSTANCES}
    reference = found[MIRROR[0]]
    rail = reference.source

    for name, item in found.items():
        if item.body != rail:
            raise HusaroError(f"{name} has body {item.body}; every device of the cell sits on {rail}")
    if reference.drain != reference.gate:
        raise HusaroError(f"{reference.name} must be diode-connected, got drain {reference.drain} "
                          f"and gate {reference.gate}")
    for name in MIRROR[1:]:
        item = found[name]
        if (item.gate, item.source) != (reference.gate, rail):
            raise HusaroError(f"{name} has gate {item.gate} and source {item.source}; the mirror needs "
                              f"{reference.gate} and {rail}")
        if (item.finger, item.l) != (reference.finger, reference.l):
            raise HusaroError(f"{name} needs the finger of {reference.name}, W/nf {reference.finger} L {reference.l}, "
                              f"got W/nf {item.finger} L {item.l}")

    diode, capacitor, cascode, reset = (found[name] for name in (DIODE, CAPACITOR, CASCODE, RESET))
    if diode.drain != diode.gate or diode.source != rail:
        raise HusaroError(f"{DIODE} must be a diode to {rail}, got drain {diode.drain}, gate {diode.gate} "
                          f"and source {diode.source}")
    if not capacitor.drain == capacitor.source == rail:
        raise HusaroError(f"{CAPACITOR} has drain {capacitor.drain} and source {capacitor.source}; "
                          f"its plate is {rail}")
    if not capacitor.gate == cascode.gate == diode.gate:
        raise HusaroError(f"{CAPACITOR}, {CASCODE} and {DIODE} share one gate net, got {capacitor.gate}, "
                          f"{cascode.gate} and {diode.gate}")
    if reset.source != cascode.drain:
        raise HusaroError(f"{RESET} source {reset.source} must be the {CASCODE} drain {cascode.drain}")
    return found


def pins(found):
    """Ports of the cell: mirror gate and outputs, filter, cascode and reset nets, then the rail."""
    reference = found[MIRROR[0]]
    cascode, reset = found[CASCODE], found[RESET]
    names = [reference.gate] + [found[name].drain for name in MIRROR[1:]]
    names += [found[DIODE].gate, cascode.drain, cascode.source, reset.drain, reset.gate, reference.source]
    if len(set(names)) != len(names):
        raise HusaroError(f"the cell's ports must be distinct nets, got {' '.join(names)}")
    return names


# ---------------------------------------------------------------- schematic

def _instance_lines(netlist, names):
    """The channel netlist's own lines of each named instance, continuations kept."""
    lines = {}
    current = None
    inside = False
    for raw in Path(netlist).read_text().splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "csa_channel"
            current = None
        elif keyword == ".ends":
            inside = False
            current = None
        elif inside and raw.startswith("+") and current:
            lines[current].append(raw)
        elif inside and not raw.startswith("*"):
            current = words[0] if words[0] in names else None
            if current:
                lines[current] = [raw]
    return ["\n".join(lines[name]) for name in names]


def _dummy_line(item):
    """Both end dummies of a row as one device: source and drain on the row's source, gate on the body."""
    width = round(4 * item.finger, 4)
    return (f"{DUMMIES[item.name]} {item.source} {item.body} {item.source} {item.body} {item.model} "
            f"L={item.l:g} W={width:g} nf=4")


def schematic(netlist=CHANNEL, path=None):
    """Writes the cell's LVS netlist from the channel's own instance lines, with the dummies the layout adds."""
    found = parts(netlist)
    path = Path(path) if path else ROOT / "build" / "netlist" / f"{NAME}.spice"
    text = [f"** {NAME}.spice: nfet bias, filter and cascode devices of csa_channel",
            f".subckt {NAME} {' '.join(pins(found))}"]
    text += _instance_lines(netlist, INSTANCES)
    text += ["* end dummies, gates on the rail"] + [_dummy_line(found[name]) for name in DUMMIES]
    text += [f".ends {NAME}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path


# ---------------------------------------------------------------- layout helpers

def _extent(block, row):
    """Bottom and top of a row drawn at y = 0."""
    first = block.device(row.request(row.pattern[0]))
    dummy = block.device(row.dummy_request())
    dummy_y = (first.columns[0].bottom - first.box.bottom) - (dummy.columns[0].bottom - dummy.box.bottom)
    return min(0.0, dummy_y), max(first.box.height(), dummy_y + dummy.box.height())


def _tie(block, ring, pads, upward):
    """Met1 from each dummy gate pad straight to the top or bottom side of its ring."""
    for pad in pads:
        if upward:
            block.draw("met1", wiring.box(pad.left, pad.bottom, pad.right, ring.inner.top + 0.01))
        else:
            block.draw("met1", wiring.box(pad.left, ring.inner.bottom - 0.01, pad.right, pad.top))


def _bridge(block, lower, upper):
    """Met1 across the gap between two rings, over the width they share."""
    left = max(lower.outer.left, upper.outer.left)
    right = min(lower.outer.right, upper.outer.right)
    block.draw("met1", wiring.box(left, lower.inner.top, right, upper.inner.bottom))


def _landing(block, area):
    """Met1 and met2 over area with via1 between them."""
    block.draw("met1", area)
    block.draw("met2", area)
    wiring.cuts(block, "via1", area)


def _top_bar(row, letter="A"):
    return next(bar for side, bar in row.gate_bars[letter] if side == "top")


def _bottom_bar(row, letter="A"):
    return next(bar for side, bar in row.gate_bars[letter] if side == "bottom")


# ---------------------------------------------------------------- layout

def build(netlist=CHANNEL, build=None):
    found = parts(netlist)
    reference = found[MIRROR[0]]
    rail = reference.source
    diode, capacitor_part, cascode_part, reset_part = (found[name] for name in (DIODE, CAPACITOR, CASCODE, RESET))

    # devices
    bank = Bank(reference.generator, reference.finger, reference.l, reference.units,
                {found[name].drain: found[name].units for name in MIRROR[1:]}, input=reference.gate, rail=rail)
    capacitor = MosCapacitor("nfet", capacitor_part.w, capacitor_part.l, capacitor_part.nf,
                             gate=capacitor_part.gate, plate=rail)
    cascode = Row({"A": Unit(cascode_part.generator, cascode_part.finger, cascode_part.l, source=cascode_part.source,
                             drain=cascode_part.drain, gate=cascode_part.gate)}, "A" * cascode_part.units)
    reset = Row({"A": Unit(reset_part.generator, reset_part.finger, reset_part.l, source=reset_part.source,
                           drain=reset_part.drain, gate=reset_part.gate)}, "A" * reset_part.units,
                join_gates=False)
    diode_request = magic.mos(diode.generator, diode.finger, diode.l, nf=diode.nf, topc=1, botc=0)

    block = Block(NAME, build=build)
    block.prepare(bank.requests() + cascode.requests() + reset.requests()
                  + [diode_request, capacitor.request()])
    margin = rings.CLEARANCE + rings.RING_WIDTH

    # rows of the middle band, tops aligned
    cascode_low, cascode_high = _extent(block, cascode)
    _, reset_high = _extent(block, reset)
    _, mirror_high = _extent(block, bank.row)
    top = cascode_high - cascode_low
    bank.draw(block, 0.0, top - mirror_high)
    mirror_ring = rings.substrate_ring(block, bank.row.box, rail)
    _tie(block, mirror_ring, bank.row.dummy_gates, upward=True)

    cascode_x = mirror_ring.outer.right + RING_GAP + margin
    cascode.draw(block, cascode_x, -cascode_low)
    reset.draw(block, cascode.box.right + ROW_GAP, top - reset_high)
    switch_ring = rings.substrate_ring(block, cascode.box + reset.box, rail)
    for row in (cascode, reset):
        _tie(block, switch_ring, row.dummy_gates, upward=True)
        _tie(block, switch_ring, row.dummy_gates_bottom, upward=False)

    # diode under the mirror's right end
    device = block.device(diode_request)
    pads = device.gates_top
    bar_height = pads[0].bottom - device.box.bottom + BAR_HEIGHT
    diode_x = mirror_ring.outer.right - margin - device.box.width()
    diode_y = mirror_ring.outer.bottom - RING_GAP - margin - bar_height
    block.place(device, diode_x, diode_y)
    shift_x, shift_y = diode_x - device.box.left, diode_y - device.box.bottom
    columns = [column.moved(shift_x, shift_y) for column in device.columns]
    pads = [pad.moved(shift_x, shift_y) for pad in pads]
    diode_bar = wiring.box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].bottom + BAR_HEIGHT)
    block.draw("met1", diode_bar)
    diode_ring = rings.substrate_ring(block, wiring.box(diode_x, diode_y, diode_x + device.box.width(),
                                                        diode_bar.top), rail)
    for index, column in enumerate(columns):
        if index % 2:
            block.draw("met1", wiring.box(column.left, column.top - 0.05, column.right, diode_bar.bottom + 0.05))
        else:
            block.draw("met1", wiring.box(column.left, diode_ring.inner.bottom - 0.01, column.right,
                                          column.bottom + 0.05))

    # filter capacitor on top, its own ring and pins
    capacitor_y = max(mirror_ring.outer.top, switch_ring.outer.top) + RING_GAP + margin
    capacitor_pins = capacitor.draw(block, 0.0, capacitor_y)
    capacitor_ring = capacitor.ring

    # rings joined on met1
    _bridge(block, mirror_ring, capacitor_ring)
    _bridge(block, switch_ring, capacitor_ring)
    _bridge(block, diode_ring, mirror_ring)

    # filter gate down the gap between the mirror and the switches
    gate = capacitor_part.gate
    trunk_x = (mirror_ring.outer.right + switch_ring.outer.left) / 2
    device = block.device(capacitor.request())
    bottoms = [pad.moved(-device.box.left, capacitor_y - device.box.bottom) for pad in device.gates_bottom]
    pad = min(bottoms, key=lambda candidate: abs(candidate.center().x - trunk_x))
    middle = pad.center().x
    # the pad is lower than a via1 landing, so met1 grows down into the ring's clearance
    landing = wiring.box(middle - LANDING / 2, pad.top - 0.30, middle + LANDING / 2, pad.top)
    _landing(block, landing)
    jog_y = (max(mirror_ring.outer.top, switch_ring.outer.top) + capacitor_ring.outer.bottom) / 2
    wiring.strap(block, "met2", wiring.box(middle - TRACK / 2, jog_y - TRACK / 2, middle + TRACK / 2, landing.top))
    wiring.strap(block, "met2", wiring.box(min(middle, trunk_x) - TRACK / 2, jog_y - TRACK / 2,
                                           max(middle, trunk_x) + TRACK / 2, jog_y + TRACK / 2))
    wiring.strap(block, "met2", wiring.box(trunk_x - TRACK / 2, diode_bar.bottom, trunk_x + TRACK / 2,
                                           jog_y + TRACK / 2))
    wiring.strap(block, "met2", wiring.box(diode_bar.right - LANDING, diode_bar.bottom, trunk_x, diode_bar.top))
    wiring.cuts(block, "via1", wiring.box(diode_bar.right - LANDING, diode_bar.bottom, diode_bar.right,
                                          diode_bar.top))
    cascode_bar = _top_bar(cascode)
    wiring.strap(block, "met2", wiring.box(trunk_x, cascode_bar.bottom, cascode_bar.left + LANDING,
                                           cascode_bar.top))
    wiring.cuts(block, "via1", wiring.box(cascode_bar.left, cascode_bar.bottom, cascode_bar.left + LANDING,
                                          cascode_bar.top))

    # cascode drain to reset source
    joined = cascode_part.drain
    upper, lower = cascode.straps[joined], reset.straps[joined]
    jumper_x = (cascode.box.right + reset.box.left) / 2
    wiring.strap(block, "met2", wiring.box(upper.right - 0.1, upper.bottom, jumper_x + TRACK / 2, upper.top))
    wiring.strap(block, "met2", wiring.box(jumper_x - TRACK / 2, min(upper.bottom, lower.bottom),
                                           jumper_x + TRACK / 2, max(upper.top, lower.top)))
    wiring.strap(block, "met2", wiring.box(jumper_x - TRACK / 2, lower.bottom, lower.left + 0.1, lower.top))

    # reset gate, top and bottom fingers joined outside the ring, so the row draws no riser
    rail_x = switch_ring.outer.right + RAIL_CLEARANCE
    right = max(capacitor_ring.outer.right, rail_x + TRACK + RAIL_CLEARANCE)
    upper_bar, lower_bar = _top_bar(reset), _bottom_bar(reset)
    block.draw("met1", wiring.box(rail_x, lower_bar.bottom, rail_x + TRACK, upper_bar.top))
    for bar, end in ((upper_bar, right), (lower_bar, rail_x + TRACK)):
        wiring.strap(block, "met2", wiring.box(bar.left, bar.bottom, end, bar.top))
        wiring.cuts(block, "via1", bar)
        wiring.cuts(block, "via1", wiring.box(rail_x, bar.bottom, rail_x + TRACK, bar.top))

    # pins: mirror on the left edge, switches on the right
    left = capacitor_ring.outer.left - PIN_REACH
    found_pins = {}
    for net, strap in bank.row.straps.items():
        found_pins[net] = wiring.strap(block, "met2", wiring.box(left, strap.bottom, strap.left + 0.1, strap.top))
    avss = bank.row.straps[rail]
    tie = wiring.box(mirror_ring.outer.left, avss.bottom, mirror_ring.inner.left, avss.top)
    block.draw("met1", tie)
    wiring.cuts(block, "via1", tie)
    for row, net in ((cascode, cascode_part.source), (reset, reset_part.source), (reset, reset_part.drain)):
        strap = row.straps[net]
        found_pins[net] = wiring.strap(block, "met2", wiring.box(strap.right - 0.1, strap.bottom, right, strap.top))
    found_pins[reset_part.gate] = wiring.box(upper_bar.left, upper_bar.bottom, right, upper_bar.top)
    for net, lead in found_pins.items():
        x = lead.left + 0.2 if lead.left <= left else lead.right - 0.2
        wiring.label(block, "met2", net, wiring.point(x, lead.center().y))
    found_pins[gate] = capacitor_pins[gate]
    found_pins[rail] = capacitor_pins[rail]

    block.pins = {net: found_pins[net] for net in pins(found)}
    block.parts = found
    block.bank = bank
    block.rows = {CASCODE: cascode, RESET: reset}
    block.rings = {"mirror": mirror_ring, "switch": switch_ring, "diode": diode_ring, "capacitor": capacitor_ring}
    block.requests = {DIODE: diode_request, CAPACITOR: capacitor.request()}
    return block


if __name__ == "__main__":
    try:
        block = build()
        gds, report = block.write()
        netlist = schematic()
    except HusaroError as error:
        sys.exit(f"{NAME}: {error}")
    print(f"{NAME}: wrote {gds}, {report} and {netlist}")
