# ----------------------------------------------------------------
# input_device.py: layout of the channel's input transistor
# ----------------------------------------------------------------

import sys
from pathlib import Path

from husaro import HusaroError
from husaro import netlist
from husaro import rings
from husaro import wiring
from husaro.block import Block
from husaro.rows import Row, Unit

HERE = Path(__file__).parent
FINGER_MAX = 10.0
PIN_REACH = 1.0


def build(schematic=HERE / "input_device.spice", build=None):
    circuit = netlist.read(schematic, "input_device")
    width, length, fingers = netlist.size(circuit, "XM1", "w", "l", "nf")
    if fingers != int(fingers):
        raise HusaroError(f"M1 nf = {fingers:g} is not a whole number of fingers")
    if fingers < 1:
        raise HusaroError(f"M1 nf = {fingers:g} is below the least count of 1 finger")
    fingers = int(fingers)
    if width / fingers > FINGER_MAX + 1e-9:
        raise HusaroError(f"M1 finger of {width / fingers:g} um (W {width:g} um in {fingers}) is above "
                          f"the library's maximum of {FINGER_MAX:g} um")

    # an odd count is one cell of every finger, ending on its drain
    if fingers % 2:
        unit = Unit("nfet_01v8", width / fingers, length, source="AVSS", drain="D", gate="G", fingers=fingers)
        row = Row({"A": unit}, "A")
    else:
        unit = Unit("nfet_01v8", width / fingers, length, source="AVSS", drain="D", gate="G")
        row = Row({"A": unit}, "A" * (fingers // 2))
    block = Block("input_device", build=build)
    block.prepare(row.requests())
    row.draw(block, 0.0, 0.0)

    # substrate ring
    ring = rings.substrate_ring(block, row.box, "AVSS")
    rings.tie(block, ring, row.dummy_pads)

    # source and drain to the left edge
    edge = ring.outer.left - PIN_REACH
    for net in ("AVSS", "D"):
        strap = row.straps[net]
        wiring.strap(block, "met2", wiring.box(edge, strap.bottom, strap.left + 0.1, strap.top))
    avss = row.straps["AVSS"]
    tie = wiring.box(ring.outer.left, avss.bottom, ring.inner.left, avss.top)
    block.draw("met1", tie)
    wiring.cuts(block, "via1", tie)

    # gate over the top of the ring
    bar = next(bar for side, bar in row.gate_bars["A"] if side == "top")
    middle = bar.center().x
    riser = wiring.box(middle - 0.5, bar.bottom, middle + 0.5, ring.outer.top + PIN_REACH)
    wiring.strap(block, "met2", riser)
    wiring.cuts(block, "via1", wiring.box(riser.left, bar.bottom, riser.right, bar.top))

    # pins
    wiring.label(block, "met2", "D", wiring.point(edge + 0.2, row.straps["D"].center().y))
    wiring.label(block, "met2", "AVSS", wiring.point(edge + 0.2, avss.center().y))
    wiring.label(block, "met2", "G", wiring.point(middle, ring.outer.top + PIN_REACH - 0.2))
    block.row = row
    return block


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"input_device: {error}")
    print(f"input_device: wrote {gds} and {report}")
