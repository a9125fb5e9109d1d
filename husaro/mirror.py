# ----------------------------------------------------------------
# mirror.py: current mirror row with end dummies
# ----------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from husaro import HusaroError
from husaro import tech
from husaro import wiring
from husaro.rows import SharedGateRow, Unit

RATIO_MAX = 16
REFERENCE_UNITS_MAX = 4
RISER_WIDTH = 1.00
KINDS = ("nfet", "pfet")
OUTPUTS_MAX = 6
LETTERS = "ABCDEFG"


def kind(generator):
    """nfet or pfet, from the generator's name."""
    for name in KINDS:
        if generator.startswith(name):
            return name
    raise HusaroError(f"mirror device '{generator}' is neither an nfet nor a pfet")


def riser(block, row, net, strap, bars):
    """The diode's met2 riser from its strap to the top gate bars, over the reference units.

    Via1 cuts go only where the riser crosses a bar, since the bars of a short row may leave gaps.
    """
    centers = [center for center, name in row.columns if name == net]
    middle = (min(centers) + max(centers)) / 2
    top = max(bar.top for bar in bars)
    shape = wiring.box(middle - RISER_WIDTH / 2, strap.bottom, middle + RISER_WIDTH / 2, top)
    wiring.strap(block, "met2", shape)
    crossed = 0
    joined = db.Region()
    for bar in bars:
        joined.insert(bar.to_itype(block.layout.dbu))
    for polygon in joined.merged().each():
        bar = polygon.bbox().to_dtype(block.layout.dbu)
        left, right = max(shape.left, bar.left), min(shape.right, bar.right)
        if right - left >= tech.CUT["via1"][0] + 2 * tech.CUT["via1"][2][0] - 1e-9:
            crossed += wiring.cuts(block, "via1", wiring.box(left, bar.bottom, right, bar.top))
    if not crossed:
        raise HusaroError(f"the riser of {net} at {middle:.3f} um crosses no gate bar wide enough for a via1 cut")
    return shape


@dataclass
class Mirror:
    """A diode-connected reference and an output of RATIO times its units in one row.

    Both devices are drawn from two-finger units of finger width w and length l. The
    output's units are split on both sides of the reference's, so the row is symmetric
    about the reference when the ratio is even.
    """

    reference: str
    output: str
    w: float
    l: float
    ratio: int
    reference_units: int = 1
    input: str = "IN"
    out: str = "OUT"
    rail: str = "AVSS"

    def __post_init__(self):
        if kind(self.reference) != kind(self.output):
            raise HusaroError(f"mirror devices must be both nfet or both pfet, got reference {self.reference} "
                              f"and output {self.output}")
        if self.reference != self.output:
            raise HusaroError(f"mirror devices must be the same device, got reference {self.reference} "
                              f"and output {self.output}")
        for name, value, high in (("ratio", self.ratio, RATIO_MAX),
                                  ("reference_units", self.reference_units, REFERENCE_UNITS_MAX)):
            if not isinstance(value, int) or isinstance(value, bool):
                raise HusaroError(f"mirror {name} must be a whole number, got {value!r}")
            if not 1 <= value <= high:
                raise HusaroError(f"mirror {name} {value} is outside the library's range of 1 to {high}")
        nets = [self.input, self.out, self.rail]
        if len(set(nets)) != 3:
            raise HusaroError(f"mirror nets input, out and rail must differ, got {', '.join(nets)}")
        self.row = self._row()

    # ------------------------------------------------------------ row

    def _row(self):
        reference = Unit(self.reference, self.w, self.l, source=self.rail, drain=self.input, gate=self.input)
        output = Unit(self.output, self.w, self.l, source=self.rail, drain=self.out, gate=self.input)
        # the output leads the row, so the input strap takes the top band beside the gate bar
        units = self.ratio * self.reference_units
        left = units // 2 if units > 1 else 1
        pattern = "B" * left + "A" * self.reference_units + "B" * (units - left)
        return SharedGateRow({"A": reference, "B": output}, pattern)

    @property
    def pattern(self):
        return self.row.pattern

    def requests(self):
        return self.row.requests()

    def fingers(self):
        """Fingers of the reference and of the output."""
        return 2 * self.reference_units, 2 * self.reference_units * self.ratio

    # ------------------------------------------------------------ drawing

    def draw(self, block, x, y):
        """Draws the row and ties the reference's drain strap up to the gate bar on met2."""
        row = self.row.draw(block, x, y)
        strap = row.straps[self.input]
        bars = [bar for side, bar in row.gates.get(self.input, []) if side == "top"]
        if not bars:
            raise HusaroError("mirror row has no top gate bar")
        if strap.bottom < max(other.bottom for other in row.straps.values()):
            raise HusaroError(f"mirror input strap {self.input} is not the top strap of the row")

        self.riser = riser(block, row, self.input, strap, bars)
        return row


# ---------------------------------------------------------------- bank

def interleave(counts):
    """A row pattern centring every letter's units: odd units in the middle, pairs wrapped round them.

    Letters earlier in counts sit nearer the middle.
    """
    pattern = "".join(letter for letter, units in counts.items() if units % 2)
    for letter, units in counts.items():
        for _ in range(units // 2):
            pattern = letter + pattern + letter
    return pattern


def _whole(name, value, high):
    if not isinstance(value, int) or isinstance(value, bool):
        raise HusaroError(f"mirror {name} must be a whole number, got {value!r}")
    if not 1 <= value <= high:
        raise HusaroError(f"mirror {name} {value} is outside the library's range of 1 to {high}")


@dataclass
class Bank:
    """A diode-connected reference and several outputs on its gate, interleaved in one row.

    outputs maps each output's drain net to its count of two-finger units. The reference
    takes letter A and the outputs B, C and on in their given order; the input strap
    takes the top band so that the diode riser crosses no other strap.
    """

    device: str
    w: float
    l: float
    reference_units: int
    outputs: dict
    input: str = "IN"
    rail: str = "AVSS"

    def __post_init__(self):
        kind(self.device)
        _whole("reference_units", self.reference_units, REFERENCE_UNITS_MAX)
        _whole("outputs", len(self.outputs), OUTPUTS_MAX)
        for net, units in self.outputs.items():
            _whole(f"output {net} units", units, RATIO_MAX)
        nets = [self.input, self.rail, *self.outputs]
        if len(set(nets)) != len(nets):
            raise HusaroError(f"mirror bank nets input, rail and outputs must differ, got {', '.join(nets)}")
        self.row = self._row()

    def _row(self):
        units = {"A": Unit(self.device, self.w, self.l, source=self.rail, drain=self.input, gate=self.input)}
        counts = {"A": self.reference_units}
        for letter, (net, count) in zip(LETTERS[1:], self.outputs.items()):
            units[letter] = Unit(self.device, self.w, self.l, source=self.rail, drain=net, gate=self.input)
            counts[letter] = count
        order = (self.rail, *self.outputs, self.input)
        return SharedGateRow(units, interleave(counts), order=order)

    @property
    def pattern(self):
        return self.row.pattern

    def letter(self, net):
        """The pattern letter of the device whose drain is net."""
        for letter, unit in self.row.units.items():
            if unit.drain == net:
                return letter
        raise HusaroError(f"mirror bank has no device with drain {net}")

    def requests(self):
        return self.row.requests()

    def fingers(self):
        """Fingers of each drain net, the input first."""
        return {unit.drain: 2 * self.pattern.count(letter) for letter, unit in self.row.units.items()}

    # ------------------------------------------------------------ drawing

    def draw(self, block, x, y):
        """Draws the row and ties the input strap up to the shared gate bar on met2."""
        row = self.row.draw(block, x, y)
        strap = row.straps[self.input]
        bars = [bar for side, bar in row.gates.get(self.input, []) if side == "top"]
        if not bars:
            raise HusaroError("mirror bank row has no top gate bar")

        self.riser = riser(block, row, self.input, strap, bars)
        return row
