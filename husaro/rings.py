# ----------------------------------------------------------------
# rings.py: substrate-tap guard rings
# ----------------------------------------------------------------

from dataclasses import dataclass

from husaro import HusaroError
from husaro import tech
from husaro import wiring

RING_WIDTH = 0.29
CLEARANCE = 0.30
CUT_PITCH = 0.51
CORNER_KEEP = 0.30


@dataclass
class Ring:
    """A closed ring: its inner and outer edge and the four sides as boxes."""

    inner: object
    outer: object
    net: str

    def sides(self):
        inner, outer = self.inner, self.outer
        return {
            "bottom": wiring.box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top":    wiring.box(outer.left, inner.top, outer.right, outer.top),
            "left":   wiring.box(outer.left, outer.bottom, inner.left, outer.top),
            "right":  wiring.box(inner.right, outer.bottom, outer.right, outer.top),
        }


def substrate_ring(block, around, net, clearance=CLEARANCE, width=RING_WIDTH):
    """A p+ tap ring with li and met1 on top, closed around the box 'around'."""
    if width < RING_WIDTH - 1e-9:
        raise HusaroError(f"ring width {width} um is below the library's minimum of {RING_WIDTH} um")
    if clearance < CLEARANCE - 1e-9:
        raise HusaroError(f"ring clearance {clearance} um is below the library's minimum of {CLEARANCE} um")
    inner = wiring.box(around.left - clearance, around.bottom - clearance,
                       around.right + clearance, around.top + clearance)
    outer = inner.enlarged(width, width)
    ring = Ring(inner, outer, net)

    implant = outer.enlarged(tech.TAP_IMPLANT_ENCLOSURE, tech.TAP_IMPLANT_ENCLOSURE)
    hole = inner.enlarged(-tech.TAP_IMPLANT_ENCLOSURE, -tech.TAP_IMPLANT_ENCLOSURE)
    block.draw_ring("psdm", implant, hole)
    for layer in ("tap", "li", "met1"):
        block.draw_ring(layer, outer, inner)

    for name, side in ring.sides().items():
        along_x = name in ("top", "bottom")
        length = side.width() if along_x else side.height()
        start = (side.left if along_x else side.bottom) + width + CORNER_KEEP
        count = int((length - 2 * (width + CORNER_KEEP) - 0.17) / CUT_PITCH) + 1
        if count < 1:
            raise HusaroError(f"ring side {name} is too short for a contact")
        middle = (side.center().y if along_x else side.center().x)
        for number in range(count):
            position = tech.snap(start + number * CUT_PITCH)
            if along_x:
                cut = wiring.box(position, middle - 0.085, position + 0.17, middle + 0.085)
            else:
                cut = wiring.box(middle - 0.085, position, middle + 0.085, position + 0.17)
            block.draw("licon", cut)
            block.draw("mcon", cut)
    return ring


def tie(block, ring, pads):
    """Met1 from each pad straight up or down to the nearer side of the ring."""
    for pad in pads:
        if pad.center().y > ring.inner.center().y:
            block.draw("met1", wiring.box(pad.left, pad.bottom, pad.right, ring.inner.top + 0.01))
        else:
            block.draw("met1", wiring.box(pad.left, ring.inner.bottom - 0.01, pad.right, pad.top))
