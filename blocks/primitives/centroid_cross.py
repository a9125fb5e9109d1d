# ----------------------------------------------------------------
# centroid_cross.py: matched nfet pair drawn as AB over BA
# ----------------------------------------------------------------

import sys
from pathlib import Path

from husaro import HusaroError
from husaro import rings
from husaro import wiring
from husaro.block import Block
from husaro.centroid import Cross

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE))

# two rings of 0.59 um, their implants 0.38 um apart
GAP = 1.85

from common_centroid import units  # noqa: E402


def build(schematic=HERE / "centroid_cross.spice", build=None):
    (first, fingers), (second, _) = units(schematic, "centroid_cross")
    if fingers != 4:
        raise HusaroError(f"XM1 and XM2 need 4 fingers each for one unit a row of the cross, got {fingers}")
    cross = Cross(first, second, gap=GAP)
    block = Block("centroid_cross", build=build)
    block.prepare(cross.requests())
    cross.draw(block, 0.0, 0.0)

    # a substrate ring round each row, so that every dummy pad reaches a ring side without crossing a row
    for row in cross.rows:
        ring = rings.substrate_ring(block, row.box, "AVSS")
        rings.tie(block, ring, row.dummy_pads)

    # pins on the trunks, which lie outside the ring
    for net, trunk in cross.trunks.items():
        wiring.label(block, "met3", net, wiring.point(trunk.center().x, trunk.center().y))
    bottom = ring.sides()["bottom"]
    wiring.label(block, "met1", "AVSS", wiring.point(bottom.center().x, bottom.center().y))
    block.cross = cross
    block.ring = ring
    return block


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"centroid_cross: {error}")
    print(f"centroid_cross: wrote {gds} and {report}")
