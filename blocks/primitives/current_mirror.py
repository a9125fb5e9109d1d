# ----------------------------------------------------------------
# current_mirror.py: layout of a 1:4 nfet bias mirror
# ----------------------------------------------------------------

import sys
from pathlib import Path

from husaro import HusaroError
from husaro import netlist
from husaro import rings
from husaro import wiring
from husaro.block import Block
from husaro.mirror import Mirror

HERE = Path(__file__).parent
PIN_REACH = 1.0


def mirror(schematic):
    circuit = netlist.read(schematic, "current_mirror")
    reference_width, reference_length, reference_fingers = netlist.size(circuit, "XM1", "w", "l", "nf")
    output_width, output_length, output_fingers = netlist.size(circuit, "XM2", "w", "l", "nf")
    reference_fingers, output_fingers = int(reference_fingers), int(output_fingers)
    if reference_fingers % 2 or output_fingers % reference_fingers:
        raise HusaroError(f"XM1 needs an even number of fingers that divides XM2's, "
                          f"got {reference_fingers} and {output_fingers}")
    finger = reference_width / reference_fingers
    if abs(output_width / output_fingers - finger) > 1e-6 or abs(output_length - reference_length) > 1e-9:
        raise HusaroError(f"XM1 and XM2 need the same finger, got W {reference_width}/{reference_fingers} "
                          f"L {reference_length} and W {output_width}/{output_fingers} L {output_length}")
    models = [circuit.instances[name].model.removeprefix("sky130_fd_pr__") for name in ("XM1", "XM2")]
    return Mirror(models[0], models[1], round(finger, 2), reference_length, output_fingers // reference_fingers,
                  reference_units=reference_fingers // 2)


def build(schematic=HERE / "current_mirror.spice", build=None):
    cell = mirror(schematic)
    block = Block("current_mirror", build=build)
    block.prepare(cell.requests())
    row = cell.draw(block, 0.0, 0.0)

    # substrate ring
    ring = rings.substrate_ring(block, row.box, "AVSS")
    rings.tie(block, ring, row.dummy_pads)

    # straps to the left edge
    edge = ring.outer.left - PIN_REACH
    for net in ("AVSS", "OUT", "IN"):
        strap = row.straps[net]
        wiring.strap(block, "met2", wiring.box(edge, strap.bottom, strap.left + 0.1, strap.top))
    avss = row.straps["AVSS"]
    tie = wiring.box(ring.outer.left, avss.bottom, ring.inner.left, avss.top)
    block.draw("met1", tie)
    wiring.cuts(block, "via1", tie)

    # pins
    for net in ("OUT", "IN", "AVSS"):
        wiring.label(block, "met2", net, wiring.point(edge + 0.2, row.straps[net].center().y))
    block.mirror = cell
    block.ring = ring
    return block


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"current_mirror: {error}")
    print(f"current_mirror: wrote {gds} and {report}")
