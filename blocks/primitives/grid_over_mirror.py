# ----------------------------------------------------------------
# grid_over_mirror.py: a part with its nets routed over it and an AVSS grid
# ----------------------------------------------------------------

import sys
from pathlib import Path

from husaro import HusaroError
from husaro import grid as supply
from husaro import tech
from husaro.checks import guard

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE))

from tracks_over_mirror import build as build_tracks  # noqa: E402

NAME = "grid_over_mirror"
SCHEMATIC = HERE / f"{NAME}.spice"
SUPPLY = "AVSS"
PITCH = 4.0
EDGE = 1.5


def build(schematic=SCHEMATIC, build=None):
    block = build_tracks(schematic, build=build, name=NAME)
    router = block.router
    pins = [(pin.layer, pin.point) for pin in router.pins if pin.net == SUPPLY]
    try:
        own = supply.own_metal(guard.Nets(block.layout, block.top), {SUPPLY: pins})
        straps = supply.Grid(router, own)
        outline = block.box()
        x = outline.left + EDGE
        while x <= outline.right - EDGE:
            straps.offer(SUPPLY, "met3", tech.snap(x), outline.bottom + EDGE, outline.top - EDGE, extend=PITCH)
            x += PITCH
        y = outline.bottom + EDGE
        while y <= outline.top - EDGE:
            straps.offer(SUPPLY, "met4", tech.snap(y), outline.left + EDGE, outline.right - EDGE)
            y += PITCH
    except supply.GridError as error:
        raise HusaroError(f"{NAME}: {error}") from None
    if not any(strap.layer == "met4" for strap in straps.straps):
        raise HusaroError(f"{NAME}: no met4 strap of {SUPPLY} found its met3")
    block.grid = straps
    return block


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"{NAME}: {error}")
    print(f"{NAME}: wrote {gds} and {report}")
