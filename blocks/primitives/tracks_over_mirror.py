# ----------------------------------------------------------------
# tracks_over_mirror.py: a part with its nets routed over it
# ----------------------------------------------------------------

import sys
from pathlib import Path

from husaro import HusaroError
from husaro import routing
from husaro import tech
from husaro import wiring

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE))

from current_mirror import build as build_mirror  # noqa: E402

NAME = "tracks_over_mirror"
SCHEMATIC = HERE / f"{NAME}.spice"
PORTS = ("OUT", "IN", "AVSS")
# tracks over the middle of the mirror, clear of its pins on the left edge
REACH = (0.3, 0.7)


def build(schematic=SCHEMATIC, build=None, name=NAME):
    block = build_mirror(schematic, build=build, name=name)

    # the mirror's pins, labels removed
    index = block.layer("met2.label")
    pins = []
    for shape in list(block.top.shapes(index).each()):
        if shape.is_text():
            point = shape.dtext.position()
            under = [polygon for polygon in block.region("met2").each()
                     if polygon.inside(point.to_itype(block.layout.dbu))]
            if not under:
                raise HusaroError(f"label {shape.text.string} of the mirror is not on met2")
            pins.append(routing.Pin(shape.text.string, "met2", wiring.point(point.x, point.y),
                                    under[0].bbox().to_dtype(block.layout.dbu)))
    block.top.shapes(index).clear()
    if sorted(pin.net for pin in pins) != sorted(PORTS):
        raise HusaroError(f"the mirror's pins are {sorted(pin.net for pin in pins)}, not {sorted(PORTS)}")

    outline = block.box()
    low = outline.left + REACH[0] * outline.width()
    high = outline.left + REACH[1] * outline.width()
    count = int((high - low) / routing.TRACK_PITCH) + 1
    columns = {"all": [tech.snap(low + number * routing.TRACK_PITCH) for number in range(count)]}
    router = routing.Router(block, pins)
    try:
        router.route(columns, list(PORTS))
    except routing.RouteError as error:
        raise HusaroError(f"{NAME}: {error}") from None
    for (net, _), track in router.tracks.items():
        wiring.label(block, "met3", net, wiring.point(track.x, (track.low + track.high) / 2))
    block.router = router
    return block


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"{NAME}: {error}")
    print(f"{NAME}: wrote {gds} and {report}")
