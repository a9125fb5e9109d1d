# ----------------------------------------------------------------
# rows.py: interdigitated device rows with end dummies
# ----------------------------------------------------------------

from dataclasses import dataclass, field

from husaro import HusaroError
from husaro import magic
from husaro import tech
from husaro import wiring

STRAP_GAP = 0.30
STRAP_MAX = 1.00
BAR_HEIGHT = 0.40
PAD_WIDTH = 0.26
SHARED_GATE_DEVICES_MAX = 8


@dataclass
class Unit:
    """One letter of a row pattern: a two-finger device and the nets of its terminals."""

    generator: str
    w: float
    l: float
    source: str
    drain: str
    gate: str


@dataclass
class Row:
    """Two-finger units abutted on shared source columns, a two-finger dummy at each end."""

    units: dict
    pattern: str
    columns: list = field(default_factory=list)
    box: object = None
    gate_bars: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)
    dummy_gates: list = field(default_factory=list)
    order: tuple = ()
    dummy_gates_bottom: list = field(default_factory=list)

    def __post_init__(self):
        if not self.pattern:
            raise HusaroError("a row needs at least one unit in its pattern")
        unknown = sorted(set(self.pattern) - set(self.units))
        if unknown:
            raise HusaroError(f"row pattern names {', '.join(unknown)}, which have no unit")
        self._check_count()
        shapes = {(unit.generator, unit.w, unit.l) for unit in self.units.values()}
        if len({shape[1:] for shape in shapes}) != 1 or len({shape[0] for shape in shapes}) != 1:
            raise HusaroError("every unit of a row must be the same device type, width and length")
        for left, right in zip(self.pattern, self.pattern[1:]):
            if self.units[left].source != self.units[right].source:
                raise HusaroError(f"units {left} and {right} abut on a shared source but have sources "
                                  f"{self.units[left].source} and {self.units[right].source}")
        if self.order:
            nets = {net for letter in self.pattern for net in (self.units[letter].source, self.units[letter].drain)}
            if len(set(self.order)) != len(self.order) or set(self.order) != nets:
                raise HusaroError(f"row strap order {', '.join(self.order)} must name each of the row's nets "
                                  f"{', '.join(sorted(nets))} once")

    def _check_count(self):
        if len(self.units) > 2:
            raise HusaroError(f"a row holds at most two devices, got {len(self.units)}")

    # ------------------------------------------------------------ devices

    def side(self, letter):
        """Gate contact sides of a letter: both for a lone device, top then bottom for two."""
        if len(self.units) == 1:
            return (1, 1)
        return (1, 0) if letter == sorted(self.units)[0] else (0, 1)

    def request(self, letter):
        unit = self.units[letter]
        top, bottom = self.side(letter)
        return magic.mos(unit.generator, unit.w, unit.l, nf=2, topc=top, botc=bottom)

    def dummy_request(self):
        unit = next(iter(self.units.values()))
        return magic.mos(unit.generator, unit.w, unit.l, nf=2, topc=1, botc=0)

    def requests(self):
        return [self.request(letter) for letter in sorted(self.units)] + [self.dummy_request()]

    # ------------------------------------------------------------ drawing

    def draw(self, block, x, y):
        """Places the row with its lower left corner at (x, y) and straps every net on met2."""
        devices = {letter: block.device(self.request(letter)) for letter in self.units}
        dummy = block.device(self.dummy_request())
        first = devices[self.pattern[0]]
        pitch = first.pitch
        if abs(dummy.pitch - pitch) > 0.002:
            raise HusaroError("dummy pitch differs from the unit's pitch")

        # place dummies and units
        offset = first.columns[0].center().x - first.box.left
        dummy_offset = dummy.columns[0].center().x - dummy.box.left
        start = x + dummy_offset + pitch - offset
        dummy_y = tech.snap(y + (first.columns[0].bottom - first.box.bottom) - (dummy.columns[0].bottom - dummy.box.bottom))
        placed = []
        # units with gate contacts on other sides differ in height, so every unit aligns its columns
        base = first.columns[0].bottom - first.box.bottom
        lift = {letter: tech.snap(base - (device.columns[0].bottom - device.box.bottom))
                for letter, device in devices.items()}
        block.place(dummy, x, dummy_y)
        for index, letter in enumerate(self.pattern):
            unit_x = tech.snap(start + index * pitch)
            block.place(devices[letter], unit_x, y + lift[letter])
            placed.append((devices[letter], unit_x))
        last_column = start + offset + len(self.pattern) * pitch
        right_x = tech.snap(last_column - dummy_offset)
        block.place(dummy, right_x, dummy_y)

        # columns and their nets
        column = first.columns[0]
        bottom = y + column.bottom - first.box.bottom
        top = y + column.top - first.box.bottom
        first_column = start + offset
        centers = [first_column - pitch, first_column - pitch / 2]
        centers += [first_column + k * pitch / 2 for k in range(2 * len(self.pattern) + 1)]
        centers += [last_column + pitch / 2, last_column + pitch]
        head, tail = self.units[self.pattern[0]].source, self.units[self.pattern[-1]].source
        nets = [head, head]
        for letter in self.pattern:
            nets += [self.units[letter].source, self.units[letter].drain]
        nets += [tail, tail, tail]
        self.columns = [(tech.snap(center), net) for center, net in zip(centers, nets)]

        # straps, one band a net, bottom up
        order = list(self.order)
        for _, net in self.columns:
            if net not in order:
                order.append(net)
        band = (top - bottom - STRAP_GAP * (len(order) - 1)) / len(order)
        height = min(band, STRAP_MAX)
        if height < 0.32:
            raise HusaroError(f"fingers of {first.w} um leave {band:.3f} um for each of {len(order)} straps, "
                              "at least 0.32 um is needed")
        for number, net in enumerate(order):
            middle = bottom + band / 2 + number * (band + STRAP_GAP)
            low, high = tech.snap(middle - height / 2), tech.snap(middle + height / 2)
            xs = [center for center, name in self.columns if name == net]
            for center in xs:
                pad = wiring.box(center - PAD_WIDTH / 2, low, center + PAD_WIDTH / 2, high)
                block.draw("met1", pad)
                block.draw("met2", pad)
                wiring.cuts(block, "via1", pad)
            self.straps[net] = wiring.strap(block, "met2", wiring.box(min(xs) - PAD_WIDTH / 2, low,
                                                                      max(xs) + PAD_WIDTH / 2, high))

        # gate bars
        for letter, unit in self.units.items():
            top_side, bottom_side = self.side(letter)
            pads = []
            for (device, unit_x), name in zip(placed, self.pattern):
                if name != letter:
                    continue
                shift = unit_x - device.box.left
                if top_side:
                    pads += [("top", pad.moved(shift, y + lift[name] - device.box.bottom))
                             for pad in device.gates_top]
                if bottom_side:
                    pads += [("bottom", pad.moved(shift, y + lift[name] - device.box.bottom))
                             for pad in device.gates_bottom]
            for where in ("top", "bottom"):
                chosen = [pad for side, pad in pads if side == where]
                if not chosen:
                    continue
                if where == "top":
                    low, high = chosen[0].bottom, chosen[0].bottom + BAR_HEIGHT
                else:
                    low, high = chosen[0].top - BAR_HEIGHT, chosen[0].top
                bar = wiring.box(min(pad.left for pad in chosen), low, max(pad.right for pad in chosen), high)
                block.draw("met1", bar)
                self.gate_bars.setdefault(letter, []).append((where, bar))

        # dummy gate pads, tied by the ring
        for dummy_x in (x, right_x):
            self.dummy_gates += [pad.moved(dummy_x - dummy.box.left, dummy_y - dummy.box.bottom) for pad in dummy.gates_top]
            # short fingers get a bottom pad whatever was asked
            self.dummy_gates_bottom += [pad.moved(dummy_x - dummy.box.left, dummy_y - dummy.box.bottom)
                                        for pad in dummy.gates_bottom]

        # a lifted unit reaches above the first one
        top = max(y + lift[letter] + devices[letter].box.height() for letter in devices)
        self.box = wiring.box(x, min(y, dummy_y), right_x + dummy.box.width(), max(top, dummy_y + dummy.box.height()))
        return self


@dataclass
class SharedGateRow(Row):
    """A row whose units share one gate net, every gate contacted on the top bar."""

    def _check_count(self):
        if len(self.units) > SHARED_GATE_DEVICES_MAX:
            raise HusaroError(f"a shared-gate row holds at most {SHARED_GATE_DEVICES_MAX} devices, "
                              f"got {len(self.units)}")

    def __post_init__(self):
        super().__post_init__()
        gates = sorted({unit.gate for unit in self.units.values()})
        if len(gates) != 1:
            raise HusaroError(f"a shared-gate row needs one gate net, got {', '.join(gates)}")

    def side(self, letter):
        return (1, 0)
