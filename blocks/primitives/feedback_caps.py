# ----------------------------------------------------------------
# feedback_caps.py: layout of the channel's Cf and C2 array
# ----------------------------------------------------------------

import json
import sys
from pathlib import Path

from husaro import HusaroError
from husaro import netlist
from husaro.block import Block
from husaro.capacitor import Array, from_schematic

HERE = Path(__file__).parent
PLATES = {"XCF": "CF", "XC2": "C2"}
VALUES = {"CF": 185.0, "C2": 125.0}


def capacitors(schematic):
    return from_schematic(netlist.read(schematic, "feedback_caps"), PLATES)


def build(schematic=HERE / "feedback_caps.spice", build=None):
    array = Array(capacitors(schematic), dummy_net="AVSS")
    block = Block("feedback_caps", build=build)
    block.prepare(array.requests())
    array.draw(block, 0.0, 0.0)
    block.array = array
    return block


if __name__ == "__main__":
    try:
        block = build()
        gds, report = block.write()
    except HusaroError as error:
        sys.exit(f"feedback_caps: {error}")
    values = block.build / "area" / "feedback_caps.capacitors.json"
    values.write_text(json.dumps(block.array.report(), indent=2) + "\n")
    print(f"feedback_caps: wrote {gds}, {report} and {values}")
