# ----------------------------------------------------------------
# device_rows.py: gallery rows of one device at every size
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
PIN_REACH = 1.0
PREFIX = "sky130_fd_pr__"

# cell, and whether its fingers are drawn as two-finger units
CELLS = {
    "nfet_short_a":  "units",
    "nfet_short_aa": "units",
    "nfet_odd":      "whole",
    "nfet_least":    "units",
    "pfet_row":      "units",
    "pfet_odd":      "whole",
    "pfet_least":    "units",
}


def row(name, schematic=None):
    """The row of XM1 in the cell's schematic: two-finger units, or one unit of every finger."""
    schematic = schematic or HERE / f"{name}.spice"
    circuit = netlist.read(schematic, name)
    width, length, fingers = netlist.size(circuit, "XM1", "w", "l", "nf")
    if fingers != int(fingers) or fingers < 1:
        raise HusaroError(f"{name}: XM1 nf = {fingers:g} is not a whole number of fingers")
    fingers = int(fingers)
    device = circuit.instances["XM1"]
    drain, gate, source, _ = device.nodes
    generator = device.model.removeprefix(PREFIX)
    finger = round(width / fingers, 2)
    if abs(finger * fingers - width) > 1e-6:
        raise HusaroError(f"{name}: XM1 W = {width:g} um does not split into {fingers} fingers on the 0.01 um grid")
    if CELLS[name] == "units":
        if fingers % 2:
            raise HusaroError(f"{name}: XM1 nf = {fingers} is odd, and this cell draws two-finger units")
        unit = Unit(generator, finger, length, source=source, drain=drain, gate=gate)
        return Row({"A": unit}, "A" * (fingers // 2))
    unit = Unit(generator, finger, length, source=source, drain=drain, gate=gate, fingers=fingers)
    return Row({"A": unit}, "A")


def build(name, schematic=None, build=None):
    device_row = row(name, schematic)
    unit = device_row.units["A"]
    block = Block(name, build=build)
    block.prepare(device_row.requests())
    device_row.draw(block, 0.0, 0.0)

    # rings: an n-well ring round pfets, then the substrate ring
    inner = rings.guard(block, device_row.box, unit.source)
    rings.tie(block, inner, device_row.dummy_pads)
    outer = inner
    if inner.net != "AVSS":
        outer = rings.substrate_ring(block, inner.well, "AVSS")

    # source and drain to the left edge, the source tied to its ring
    edge = outer.outer.left - PIN_REACH
    for net in (unit.source, unit.drain):
        strap = device_row.straps[net]
        wiring.strap(block, "met2", wiring.box(edge, strap.bottom, strap.left + 0.1, strap.top))
        wiring.label(block, "met2", net, wiring.point(edge + 0.2, strap.center().y))
    source = device_row.straps[unit.source]
    tie = wiring.box(inner.outer.left, source.bottom, inner.inner.left, source.top)
    block.draw("met1", tie)
    wiring.cuts(block, "via1", tie)

    # gate and substrate labels
    bar = next(bar for side, bar in device_row.gates[unit.gate] if side == "top")
    wiring.label(block, "met1", unit.gate, wiring.point(bar.center().x, bar.center().y))
    if outer is not inner:
        side = outer.sides()["bottom"]
        wiring.label(block, "met1", "AVSS", wiring.point(side.center().x, side.center().y))
    block.row = device_row
    block.rings = (inner, outer)
    return block


if __name__ == "__main__":
    names = sys.argv[1:] or list(CELLS)
    for name in names:
        try:
            gds, report = build(name).write()
        except (HusaroError, KeyError) as error:
            sys.exit(f"{name}: {error}")
        print(f"{name}: wrote {gds} and {report}")
