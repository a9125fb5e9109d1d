# ----------------------------------------------------------------
# mirror.py: current mirror row with end dummies
# ----------------------------------------------------------------

from dataclasses import dataclass

from husaro import HusaroError
from husaro import wiring
from husaro.rows import SharedGateRow, Unit

RATIO_MAX = 16
REFERENCE_UNITS_MAX = 4
RISER_WIDTH = 1.00
KINDS = ("nfet", "pfet")


def kind(generator):
    """nfet or pfet, from the generator's name."""
    for name in KINDS:
        if generator.startswith(name):
            return name
    raise HusaroError(f"mirror device '{generator}' is neither an nfet nor a pfet")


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
        bars = [bar for letter in ("A", "B") for side, bar in row.gate_bars.get(letter, []) if side == "top"]
        if not bars:
            raise HusaroError("mirror row has no top gate bar")
        bar = bars[0]
        for other in bars[1:]:
            bar = bar + other
        if strap.bottom < max(other.bottom for other in row.straps.values()):
            raise HusaroError(f"mirror input strap {self.input} is not the top strap of the row")

        # diode riser over the reference units
        centers = [center for center, net in row.columns if net == self.input]
        middle = (min(centers) + max(centers)) / 2
        riser = wiring.box(middle - RISER_WIDTH / 2, strap.bottom, middle + RISER_WIDTH / 2, bar.top)
        wiring.strap(block, "met2", riser)
        wiring.cuts(block, "via1", wiring.box(riser.left, bar.bottom, riser.right, bar.top))
        self.riser = riser
        return row
