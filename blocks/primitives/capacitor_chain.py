# ----------------------------------------------------------------
# capacitor_chain.py: layout of three MiM capacitors in series
# ----------------------------------------------------------------

import sys
from pathlib import Path

from husaro import HusaroError
from husaro import netlist
from husaro.block import Block
from husaro.capacitor import Array, from_schematic

HERE = Path(__file__).parent
INSTANCES = ("XCA", "XCB", "XCC")


def capacitors(schematic):
    circuit = netlist.read(schematic, "capacitor_chain")
    return from_schematic(circuit, {instance: instance[1:] for instance in INSTANCES})


def build(schematic=HERE / "capacitor_chain.spice", build=None):
    array = Array(capacitors(schematic), dummy_net="AVSS")
    block = Block("capacitor_chain", build=build)
    block.prepare(array.requests())
    array.draw(block, 0.0, 0.0)
    block.array = array
    return block


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"capacitor_chain: {error}")
    print(f"capacitor_chain: wrote {gds} and {report}")
