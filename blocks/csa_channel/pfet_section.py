# ----------------------------------------------------------------
# pfet_section.py: channel pfet devices in one n-well
# ----------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from husaro import HusaroError
from husaro import magic
from husaro import moscap
from husaro import netlist as netlists
from husaro import rings
from husaro import tech
from husaro import wiring
from husaro.block import Block
from husaro.rows import Row, Unit

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist" / "csa_channel.spice"
NAME = "pfet_section"
MODEL = "sky130_fd_pr__pfet_01v8"
GENERATOR = "pfet_01v8"
RAIL = "AVDD"
PINS = ("D1", "VBP", "VBPF", "VCN", "VBL", "VBLF", "PRE", "VBPC", "AVDD")

# ---------------------------------------------------------------- devices
# bottom to top: mirrors as (output, diode reference), lone rows, capacitors

MIRRORS = {"split": ("XMS", "XMPB"), "load": ("XML", "XMPL")}
LONE = ("XMP5", "XMPC", "XMLC")
CAPACITORS = ("XCS", "XCPC", "XCL")
ORDER = ("XCS", "split", "XMP5", "XMPC", "XMLC", "XCPC", "load", "XCL")
# a lone row that shares the first line of another group, on its left or right
BESIDE = {"XMLC": ("XCS", "left"), "XMP5": ("XCPC", "right")}
INSTANCES = ("XMS", "XMPB", "XML", "XMPL", "XMP5", "XMPC", "XMLC", "XCS", "XCL", "XCPC")

# ---------------------------------------------------------------- geometry
# um; a finger of length l takes l + FINGER_SPACE, a device adds DEVICE_END

WIDTH_MAX = 85.0
FINGER_SPACE = 0.29
DEVICE_END = 0.65
LINE_GAP = 1.00
LINE_DROP = 0.40
GROUP_GAP = 1.00
TAP_WIDTH = 0.29
TAP_CLEARANCE = 0.34
PIN_REACH = 1.00
TRUNK_WIDTH = 0.40
TRUNK_PITCH = 1.00
TRUNK_MARGIN = 0.25
BAR_HEIGHT = 0.40
RISER_WIDTH = 1.00
TIE_REACH = 0.01
RING_SPAN = rings.NWELL_CLEARANCE + rings.RING_WIDTH + max(rings.NWELL_TAP_ENCLOSURE,
                                                           (rings.NWELL_WIDTH - rings.RING_WIDTH) / 2)
INSIDE = WIDTH_MAX - PIN_REACH - 2 * RING_SPAN


@dataclass
class Found:
    """One pfet of the channel: its finger, length, fingers and nets."""

    name: str
    finger: float
    l: float
    nf: int
    drain: str
    gate: str
    source: str
    body: str


def devices(path):
    """Every pfet of the section from the channel netlist, checked for the layout's needs."""
    circuit = netlists.read(path, "csa_channel")
    found = {}
    for name in INSTANCES:
        if name not in circuit.instances:
            raise HusaroError(f"channel netlist {path} has no instance {name}")
        instance = circuit.instances[name]
        if instance.model != MODEL:
            raise HusaroError(f"{name} is a {instance.model}, the pfet section draws {MODEL}")
        width, length, fingers, (drain, gate, source, body) = netlists.mos(circuit, name)
        if body != RAIL:
            raise HusaroError(f"{name} has body {body}; every device of the section sits in the {RAIL} well")
        found[name] = Found(name, magic.finger(GENERATOR, width, fingers), length, fingers, drain, gate, source, body)

    for name in (*MIRRORS["split"], *MIRRORS["load"], *LONE):
        if found[name].nf % 2:
            raise HusaroError(f"{name}: nf {found[name].nf} must be even, rows are built of two-finger units")
    for output, reference in MIRRORS.values():
        one, other = found[output], found[reference]
        if (one.finger, one.l) != (other.finger, other.l):
            raise HusaroError(f"{output} and {reference} must share one finger, got {one.finger} by {one.l} um "
                              f"and {other.finger} by {other.l} um")
        if other.drain != other.gate:
            raise HusaroError(f"{reference} must be diode-connected, got drain {other.drain} and gate {other.gate}")
    for name in CAPACITORS:
        capacitor = found[name]
        if not capacitor.drain == capacitor.source == capacitor.body:
            raise HusaroError(f"{name} has drain {capacitor.drain}, source {capacitor.source} and body "
                              f"{capacitor.body}; a MOS capacitor ties them into one plate")
    return found


# ---------------------------------------------------------------- schematic

def schematic(path, output):
    """The section's subcircuit for LVS: the channel's own lines of every instance."""
    path = Path(path)
    if not path.is_file():
        raise HusaroError(f"netlist {path} does not exist")
    kept, keep = [], False
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            if keep:
                kept.append(line)
            continue
        words = line.split()
        keep = bool(words) and words[0] in INSTANCES
        if keep:
            kept.append(line)
    named = {line.split()[0] for line in kept if not line.startswith("+")}
    missing = [name for name in INSTANCES if name not in named]
    if missing:
        raise HusaroError(f"channel netlist {path} has no instance {', '.join(missing)}")
    text = [f"** {NAME}.spice: channel pfet devices, drawn in one n-well",
            f".subckt {NAME} {' '.join(PINS)}", *kept, *dummies(plan(devices(path))), f".ends {NAME}"]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(text) + "\n")
    return output


def dummies(lines):
    """End dummies that LVS keeps: those whose source and drain are not the rail."""
    found = []
    for line in lines:
        if not isinstance(line, RowLine):
            continue
        unit = line.row.units[line.row.pattern[0]]
        if unit.source == RAIL:
            continue
        name = "XD" + line.names[line.row.pattern[0]].removeprefix("X")
        found.append(f"{name} {unit.source} {RAIL} {unit.source} {RAIL} {MODEL} L={unit.l:g} "
                     f"W={round(4 * unit.w, 2):g} nf=4")
    return ["* end dummies, gates on the ring"] + found if found else []


# ---------------------------------------------------------------- folding

def units_per_row(length):
    """Two-finger units that fit one row beside its two dummies."""
    return math.floor((INSIDE - DEVICE_END) / (2 * (length + FINGER_SPACE))) - 2


def fingers_per_line(length):
    return math.floor((INSIDE - DEVICE_END) / (length + FINGER_SPACE))


def fold(output_units, reference_units, per_row):
    """Row patterns of output units B round reference units A, the reference in the middle row."""
    if per_row < max(1, reference_units):
        raise HusaroError(f"a row takes {per_row} units, fewer than the reference's {reference_units}")
    total = output_units + reference_units
    count = math.ceil(total / per_row)
    base, extra = divmod(total, count)
    # the shorter rows sit in the middle, where the reference goes
    sizes = [base + 1] * (extra // 2) + [base] * (count - extra) + [base + 1] * (extra - extra // 2)
    middle = count // 2
    patterns = ["B" * size for size in sizes]
    left = (sizes[middle] - reference_units) // 2
    if left < 0:
        raise HusaroError(f"the middle row of {sizes[middle]} units cannot hold {reference_units} reference units")
    patterns[middle] = "B" * left + "A" * reference_units + "B" * (sizes[middle] - reference_units - left)
    return patterns


def split(fingers, per_line):
    """Fingers of each capacitor device, as even as the line allows."""
    count = math.ceil(fingers / per_line)
    base, extra = divmod(fingers, count)
    return [base + 1] * extra + [base] * (count - extra)


# ---------------------------------------------------------------- lines

@dataclass
class Landing:
    """A place where a trunk meets a net: a met2 strap or a met1 gate bar."""

    net: str
    layer: str
    area: object
    line: int


@dataclass
class RowLine:
    """One device row of the section, with the instance of each letter."""

    row: Row
    names: dict
    diode: str = ""
    group: str = ""
    landings: list = field(default_factory=list)

    def requests(self):
        return self.row.requests()

    def nets(self):
        return {net for unit in self.row.units.values() for net in (unit.source, unit.drain, unit.gate)}

    def draw(self, block, x, y, index):
        row = self.row.draw(block, x, y)
        for net, strap in row.straps.items():
            self.landings.append(Landing(net, "met2", strap, index))
        for letter, bars in sorted(row.gate_bars.items()):
            chosen = [bar for side, bar in bars if side == "top"] or [bar for _, bar in bars]
            self.landings.append(Landing(row.units[letter].gate, "met1", chosen[0], index))
        if self.diode:
            self._riser(block)
        return row.box

    def _riser(self, block):
        """Met2 from the diode's drain strap, the top band, up to its top gate bar."""
        row = self.row
        letter = next(letter for letter, name in self.names.items() if name == self.diode)
        net = row.units[letter].drain
        strap = row.straps[net]
        if strap.bottom < max(other.bottom for other in row.straps.values()):
            raise HusaroError(f"diode {self.diode}: strap {net} is not the top strap of its row")
        bar = next(bar for side, bar in row.gate_bars[letter] if side == "top")
        centers = [center for center, name in row.columns if name == net]
        middle = (min(centers) + max(centers)) / 2
        riser = wiring.box(middle - RISER_WIDTH / 2, strap.bottom, middle + RISER_WIDTH / 2, bar.top)
        wiring.strap(block, "met2", riser)
        wiring.cuts(block, "via1", wiring.box(riser.left, bar.bottom, riser.right, bar.top))

    def fingers(self):
        return {name: 2 * self.row.pattern.count(letter) for letter, name in self.names.items()}


@dataclass
class CapacitorLine:
    """Part of a MOS capacitor: one device, its columns strapped on met2, its gates on a top bar."""

    name: str
    finger: float
    l: float
    nf: int
    gate: str
    plate: str = RAIL
    landings: list = field(default_factory=list)
    strap: object = None

    @property
    def group(self):
        return self.name

    def nets(self):
        return {self.gate, self.plate}

    def request(self):
        return magic.mos(GENERATOR, self.finger, self.l, nf=self.nf, topc=1, botc=0)

    def requests(self):
        return [self.request()]

    def draw(self, block, x, y, index):
        device = block.device(self.request())
        block.place(device, x, y)
        shift_x, shift_y = x - device.box.left, y - device.box.bottom
        columns = [column.moved(shift_x, shift_y) for column in device.columns]

        self.strap = moscap.plate_strap(block, columns)

        # gate bar
        pads = [pad.moved(shift_x, shift_y) for pad in device.gates_top]
        bar = wiring.box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].bottom + BAR_HEIGHT)
        block.draw("met1", bar)
        self.landings = [Landing(self.plate, "met2", self.strap, index), Landing(self.gate, "met1", bar, index)]
        return wiring.box(x, y, x + device.box.width(), max(y + device.box.height(), bar.top))

    def fingers(self):
        return {self.name: self.nf}


def plan(found):
    """The section's lines, bottom to top."""
    lines = []
    for group in ORDER:
        if group in MIRRORS:
            output, reference = (found[name] for name in MIRRORS[group])
            units = {"A": Unit(GENERATOR, reference.finger, reference.l, source=reference.source,
                               drain=reference.drain, gate=reference.gate),
                     "B": Unit(GENERATOR, output.finger, output.l, source=output.source,
                               drain=output.drain, gate=output.gate)}
            for pattern in fold(output.nf // 2, reference.nf // 2, units_per_row(output.l)):
                lines.append(RowLine(Row(units, pattern), {"A": reference.name, "B": output.name},
                                     diode=reference.name if "A" in pattern else "", group=group))
        elif group in LONE:
            device = found[group]
            if device.nf // 2 > units_per_row(device.l):
                raise HusaroError(f"{group}: {device.nf // 2} units are more than the "
                                  f"{units_per_row(device.l)} one row of {INSIDE:.1f} um takes")
            unit = Unit(GENERATOR, device.finger, device.l, source=device.source, drain=device.drain,
                        gate=device.gate)
            diode = group if device.drain == device.gate else ""
            lines.append(RowLine(Row({"A": unit}, "A" * (device.nf // 2)), {"A": group}, diode=diode, group=group))
        else:
            capacitor = found[group]
            for fingers in split(capacitor.nf, fingers_per_line(capacitor.l)):
                lines.append(CapacitorLine(group, capacitor.finger, capacitor.l, fingers, capacitor.gate))
    return lines


# ---------------------------------------------------------------- trunks

def trunks(block, landings):
    """Met3 trunks of each net that several lines share, with a via stack on each landing; returns them by net.

    Where the landings of a net share no column, the net takes a chain of trunks, each two
    neighbours landing on one line's landing, so that the line joins them."""
    shared = {}
    for landing in landings:
        shared.setdefault(landing.net, []).append(landing)
    placed, drawn = [], {}
    for net in sorted(shared, key=lambda net: min(landing.line for landing in shared[net])):
        ends = shared[net]
        lines = {landing.line for landing in ends}
        if net == RAIL or len(lines) < 2:
            continue
        # one landing a line, the widest
        chosen = {}
        for landing in sorted(ends, key=lambda landing: -landing.area.width()):
            chosen.setdefault(landing.line, landing)
        ends = [chosen[line] for line in sorted(chosen)]
        drawn[net] = [trunk(block, net, part, placed) for part in chain(net, ends)]
    return drawn


def reach(landing):
    """Columns where a trunk can land on this landing: (low, high) of its centre line."""
    return (landing.area.left + TRUNK_MARGIN + TRUNK_WIDTH / 2, landing.area.right - TRUNK_MARGIN - TRUNK_WIDTH / 2)


def chain(net, ends):
    """Runs of landings, bottom up, each sharing a column; neighbouring runs share a landing."""
    runs, current = [], [ends[0]]
    low, high = reach(ends[0])
    for landing in ends[1:]:
        one, other = reach(landing)
        if max(low, one) <= min(high, other):
            current.append(landing)
            low, high = max(low, one), min(high, other)
            continue
        runs.append(current)
        current = [current[-1], landing]
        low, high = max(reach(current[0])[0], one), min(reach(current[0])[1], other)
        if low > high:
            raise HusaroError(f"no place for a trunk of {net}: landings on lines {current[0].line} and "
                              f"{landing.line} share no column")
    runs.append(current)
    return runs


def trunk(block, net, ends, placed):
    low = max(reach(landing)[0] for landing in ends)
    high = min(reach(landing)[1] for landing in ends)
    span = (min(landing.line for landing in ends), max(landing.line for landing in ends))
    x = tech.snap(low)
    while any(abs(x - other) < TRUNK_PITCH and not (span[1] < lines[0] or lines[1] < span[0])
              for other, lines in placed):
        x = tech.snap(x + 0.05)
    if x > high:
        raise HusaroError(f"no place for a trunk of {net}: its landings share no free column")
    placed.append((x, span))

    left, right = x - TRUNK_WIDTH / 2, x + TRUNK_WIDTH / 2
    for landing in ends:
        area = landing.area
        stack = wiring.box(left, area.bottom, right, area.top)
        if landing.layer == "met1":
            block.draw("met2", stack)
            wiring.cuts(block, "via1", stack)
        block.draw("met3", stack)
        wiring.cuts(block, "via2", stack)
    return wiring.strap(block, "met3", wiring.box(left, min(landing.area.bottom for landing in ends), right,
                                                  max(landing.area.top for landing in ends)))


# ---------------------------------------------------------------- build

def pack(groups):
    """Groups into lines bottom up: one a line, but for those of BESIDE, which join their partner's first line."""
    lines, first = [], {}
    for group in groups:
        if group.group not in BESIDE:
            lines.append([group])
            first.setdefault(group.group, lines[-1])
    for group in groups:
        if group.group not in BESIDE:
            continue
        partner, side = BESIDE[group.group]
        if partner not in first:
            raise HusaroError(f"{group.group} shares a line with {partner}, which the section does not draw")
        # trunks land once a line, so a net on both groups of a line would reach only one
        shared = sorted((group.nets() & set().union(*(other.nets() for other in first[partner]))) - {RAIL})
        if shared:
            raise HusaroError(f"{group.group} and {partner} share {', '.join(shared)}, so they cannot share a line")
        if side == "left":
            first[partner].insert(0, group)
        else:
            first[partner].append(group)
    return lines


def build(netlist=NETLIST, build=None):
    found = devices(netlist)
    block = Block(NAME, build=build)
    groups = plan(found)
    lines = pack(groups)
    wanted = {}
    for group in groups:
        for request in group.requests():
            wanted[request.key] = request
    block.prepare(list(wanted.values()))

    # lines, bottom up, each measured as drawn; the groups of a line left to right
    top = 0.0
    gaps = []
    for index, line in enumerate(lines):
        x, y = 0.0, tech.snap(top + LINE_GAP + LINE_DROP)
        for group in line:
            box = group.draw(block, x, y, index)
            x = tech.snap(box.right + GROUP_GAP)
        drawn = extent(block, top + 0.05 if index else -LINE_DROP - 1.0)
        if index:
            gaps.append((top, drawn.bottom))
        top = drawn.top

    # one filled n-well ring round every line, tap strips between lines
    ring = rings.nwell_ring(block, block.box(), RAIL, filled=True)
    strips = []
    for low, high in gaps:
        middle = (low + high) / 2
        if high - low < TAP_WIDTH + 2 * TAP_CLEARANCE - 1e-9:
            raise HusaroError(f"lines {low:.2f} and {high:.2f} um leave no room for a tap strip")
        tap = wiring.box(ring.inner.left - TIE_REACH, middle - TAP_WIDTH / 2, ring.inner.right + TIE_REACH,
                         middle + TAP_WIDTH / 2)
        block.draw("tap", tap)
        block.draw("li", tap)
        block.draw("nsdm", tap.enlarged(tech.TAP_IMPLANT_ENCLOSURE, tech.TAP_IMPLANT_ENCLOSURE))
        # contacted, since Magic's latch-up rule counts only contacted taps
        count = math.floor((ring.inner.width() - 2 * TAP_CLEARANCE - rings.CUT_SIZE) / rings.CUT_PITCH + 1e-9) + 1
        if count < 1:
            raise HusaroError(f"the tap strip at {middle:.2f} um is too short for a contact")
        half = rings.CUT_SIZE / 2
        for number in range(count):
            left = tech.snap(ring.inner.left + TAP_CLEARANCE + number * rings.CUT_PITCH)
            block.draw("licon", wiring.box(left, middle - half, left + rings.CUT_SIZE, middle + half))
        strips.append(middle)

    # dummy gates sideways to the ring where nothing lies between, else up to the strip above
    for index, line in enumerate(lines):
        for position, group in enumerate(line):
            if not isinstance(group, RowLine):
                continue
            middle = group.row.box.center().x
            for pad in group.row.dummy_gates:
                if pad.center().x < middle and position == 0:
                    block.draw("met1", wiring.box(ring.inner.left - TIE_REACH, pad.bottom, pad.right, pad.top))
                elif pad.center().x >= middle and position == len(line) - 1:
                    block.draw("met1", wiring.box(pad.left, pad.bottom, ring.inner.right + TIE_REACH, pad.top))
                elif index < len(strips):
                    upward(block, pad, strips[index])
                else:
                    block.draw("met1", wiring.box(pad.left, pad.bottom, pad.right, ring.inner.top + 0.01))

    # plate straps onto the ring's nearer free side
    for line in lines:
        for position, group in enumerate(line):
            for landing in group.landings:
                if landing.net != RAIL or landing.layer != "met2":
                    continue
                strap = landing.area
                if position == 0:
                    block.draw("met2", wiring.box(ring.outer.left, strap.bottom, strap.left + 0.1, strap.top))
                    wiring.cuts(block, "via1", wiring.box(ring.outer.left, strap.bottom, ring.inner.left, strap.top))
                elif position == len(line) - 1:
                    block.draw("met2", wiring.box(strap.right - 0.1, strap.bottom, ring.outer.right, strap.top))
                    wiring.cuts(block, "via1", wiring.box(ring.inner.right, strap.bottom, ring.outer.right, strap.top))
                else:
                    raise HusaroError(f"{group.group} lies between two groups, so its {RAIL} plate reaches no ring side")

    # met3 trunks stay inside the cell, so the level above must route round them
    landings = [landing for group in groups for landing in group.landings]
    block.trunks = trunks(block, landings)

    # each pin labelled on one of its landings, straps before bars, lowest line first;
    # the channel's router drops a via stack onto it
    block.pins = {}
    for net in PINS:
        ends = [landing for landing in landings if landing.net == net]
        if not ends:
            raise HusaroError(f"pin {net} touches no strap or gate bar of the section")
        landing = sorted(ends, key=lambda landing: (landing.layer != "met2", landing.line))[0]
        centre = landing.area.center()
        wiring.label(block, landing.layer, net, wiring.point(centre.x, centre.y))
        block.pins[net] = landing.area
    block.lines = groups
    block.rows = lines
    block.ring = ring

    width = block.box().width()
    if width > WIDTH_MAX + 1e-9:
        raise HusaroError(f"pfet section is {width:.2f} um wide, above the {WIDTH_MAX:.2f} um limit")
    return block


def upward(block, pad, strip):
    """Met1 from a dummy's gate pad up to the tap strip above, with an mcon on the strip."""
    half = tech.snap(max(pad.width(), rings.CUT_SIZE + 0.12) / 2)
    middle = pad.center().x
    block.draw("met1", wiring.box(middle - half, pad.bottom, middle + half, strip + rings.CUT_SIZE / 2 + 0.06))
    cut = wiring.box(middle - rings.CUT_SIZE / 2, strip - rings.CUT_SIZE / 2, middle + rings.CUT_SIZE / 2,
                     strip + rings.CUT_SIZE / 2)
    block.draw("mcon", cut)


def extent(block, above):
    """Box of every shape of the block that lies wholly above the height 'above'."""
    window = db.DBox(-1e4, above, 1e4, 1e4).to_itype(block.layout.dbu)
    total = db.DBox()
    for index in block.layout.layer_indexes():
        region = db.Region(block.top.begin_shapes_rec(index))
        inside = region.merged().select_inside(db.Region(window))
        if not inside.is_empty():
            total += inside.bbox().to_dtype(block.layout.dbu)
    return total


def drawn(block):
    """Fingers, finger width and length of every instance as the lines draw them."""
    total = {}
    for line in block.lines:
        if isinstance(line, RowLine):
            for letter, name in line.names.items():
                unit = line.row.units[letter]
                fingers, _, _ = total.get(name, (0, unit.w, unit.l))
                total[name] = (fingers + 2 * line.row.pattern.count(letter), unit.w, unit.l)
        else:
            fingers, _, _ = total.get(line.name, (0, line.finger, line.l))
            total[line.name] = (fingers + line.nf, line.finger, line.l)
    return total


def main(netlist=NETLIST):
    schematic(netlist, ROOT / "build" / "netlist" / f"{NAME}.spice")
    return build(netlist).write()


if __name__ == "__main__":
    try:
        gds, report = main()
    except HusaroError as error:
        sys.exit(f"{NAME}: {error}")
    print(f"{NAME}: wrote {gds} and {report}")
