# ----------------------------------------------------------------
# moscap.py: MOS capacitors with their plate ring
# ----------------------------------------------------------------

import functools
import re
from dataclasses import dataclass

from husaro import HusaroError
from husaro import magic
from husaro import rings
from husaro import tech
from husaro import wiring

# ---------------------------------------------------------------- kinds
# plate = source, drain and body; the n-well of a pfet is tapped by a filled ring

KINDS = {
    "nfet": {"generator": "nfet_01v8", "plate": "AVSS"},
    "pfet": {"generator": "pfet_01v8", "plate": "AVDD"},
}

EPSILON_0 = 8.8541878e-12
PAD_WIDTH = 0.26
STRAP_INSET = 0.15
BAR_HEIGHT = 0.40
RISER_WIDTH = 1.00
PIN_REACH = 1.00


# ---------------------------------------------------------------- kit model

def model_file(kit=None):
    return tech.kit_root(kit) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"


@functools.lru_cache(maxsize=4)
def _model_text(path):
    return path.read_text().lower()


def _model_number(text, where):
    # overlap terms are written {value/sw_func_tox_lv_ratio}; the ratio is 1 at tt
    match = re.fullmatch(r"\{?([-+0-9.e]+)(/sw_func_tox_lv_ratio)?\}?", text)
    if not match or (text.startswith("{") and not match.group(2)):
        raise HusaroError(f"{where}: cannot read '{text}' as a number")
    return float(match.group(1))


def oxide(generator, finger, l, kit=None):
    """toxe (m), epsrox and cgso, cgdo (F/m) of the tt bin that holds one finger of finger by l um."""
    path = model_file(kit)
    if not path.is_file():
        raise HusaroError(f"kit model file {path} does not exist")
    text = _model_text(path)
    subckt = re.search(rf"^\.subckt\s+sky130_fd_pr__{generator}\s+d g s b.*?^m\S+\s+d g s b\s+(\S+)", text,
                       re.M | re.S)
    if subckt is None:
        raise HusaroError(f"{path.name} has no subcircuit sky130_fd_pr__{generator}")
    model = subckt.group(1)
    bins = re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+[np]mos(.*?)(?=^\.model|^\.ends)", text, re.M | re.S)
    for found in bins:
        body = found.group(1)

        def get(name):
            match = re.search(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|[-+0-9.e]+)", body)
            if match is None:
                raise HusaroError(f"{path.name}: bin of {model} gives no {name}")
            return _model_number(match.group(1).replace(" ", ""), f"{path.name} {model} {name}")

        length, width = l * 1e-6, finger * 1e-6
        if get("lmin") <= length < get("lmax") and get("wmin") <= width < get("wmax"):
            return {"toxe": get("toxe"), "epsrox": get("epsrox"), "cgso": get("cgso"), "cgdo": get("cgdo")}
    raise HusaroError(f"{path.name}: no bin of {model} holds a finger of {finger} by {l} um")


# ---------------------------------------------------------------- capacitor

def plate_strap(block, columns):
    """Every source-drain column joined on met2 through a met1 pad; returns the met2 strap."""
    low, high = columns[0].bottom + STRAP_INSET, columns[0].top - STRAP_INSET
    for column in columns:
        middle = column.center().x
        pad = wiring.box(middle - PAD_WIDTH / 2, low, middle + PAD_WIDTH / 2, high)
        block.draw("met1", pad)
        wiring.cuts(block, "via1", pad)
    strap = wiring.box(columns[0].center().x - PAD_WIDTH / 2, low, columns[-1].center().x + PAD_WIDTH / 2, high)
    return wiring.strap(block, "met2", strap)


@dataclass
class MosCapacitor:
    """A MOS device used as a capacitor: the gate one plate, source, drain and body the other."""

    kind: str
    w: float
    l: float
    nf: int
    gate: str = "G"
    plate: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise HusaroError(f"unknown MOS capacitor kind '{self.kind}': choose {' or '.join(KINDS)}")
        self.plate = self.plate or KINDS[self.kind]["plate"]
        if self.gate == self.plate:
            raise HusaroError(f"MOS capacitor has both plates on {self.gate}")
        self.finger = magic.finger(self.generator, self.w, self.nf)
        self.request()

    @property
    def generator(self):
        return KINDS[self.kind]["generator"]

    @property
    def drawn_w(self):
        return round(self.finger * self.nf, 2)

    def request(self):
        return magic.mos(self.generator, self.finger, self.l, nf=self.nf, topc=1, botc=1)

    def design_value(self, kit=None):
        """Cox W L plus the gate-source and gate-drain overlap along W, in fF, from the kit's tt bin."""
        model = oxide(self.generator, self.finger, self.l, kit)
        cox = model["epsrox"] * EPSILON_0 / model["toxe"] * 1e3
        overlap = (model["cgso"] + model["cgdo"]) * 1e9
        return cox * self.drawn_w * self.l + overlap * self.drawn_w

    # ------------------------------------------------------------ drawing

    def draw(self, block, x, y):
        """Device, plate strap on met2, gate bar on met1 and the plate's ring; returns the pin shapes."""
        device = block.device(self.request())
        block.place(device, x, y)
        shift_x, shift_y = x - device.box.left, y - device.box.bottom
        columns = [column.moved(shift_x, shift_y) for column in device.columns]

        strap = plate_strap(block, columns)

        # gate bar over the top pads
        pads = [pad.moved(shift_x, shift_y) for pad in device.gates_top]
        bar = wiring.box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].bottom + BAR_HEIGHT)
        block.draw("met1", bar)

        # plate ring
        inside = wiring.box(x, y, x + device.box.width(), max(y + device.box.height(), bar.top))
        if self.kind == "nfet":
            ring = rings.substrate_ring(block, inside, self.plate)
        else:
            ring = rings.nwell_ring(block, inside, self.plate, filled=True)
        block.draw("met2", wiring.box(strap.right, strap.bottom, ring.outer.right, strap.top))
        for left, right in ((ring.outer.left, ring.inner.left), (ring.inner.right, ring.outer.right)):
            tie = wiring.box(left, strap.bottom, right, strap.top)
            block.draw("met2", tie)
            wiring.cuts(block, "via1", tie)

        # pins
        edge = ring.outer.left - PIN_REACH
        lead = wiring.strap(block, "met2", wiring.box(edge, strap.bottom, strap.left, strap.top))
        middle = bar.center().x
        riser = wiring.strap(block, "met2", wiring.box(middle - RISER_WIDTH / 2, bar.bottom,
                                                        middle + RISER_WIDTH / 2, ring.outer.top + PIN_REACH))
        wiring.cuts(block, "via1", wiring.box(riser.left, bar.bottom, riser.right, bar.top))
        wiring.label(block, "met2", self.plate, wiring.point(edge + 0.2, lead.center().y))
        wiring.label(block, "met2", self.gate, wiring.point(middle, riser.top - 0.2))
        self.ring = ring
        return {self.plate: lead, self.gate: riser}
