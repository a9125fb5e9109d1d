# ----------------------------------------------------------------
# mos_capacitor.py: layout of the channel's nfet filter capacitor
# ----------------------------------------------------------------

import sys
from pathlib import Path

from husaro import HusaroError
from husaro import netlist
from husaro.block import Block
from husaro.moscap import MosCapacitor

HERE = Path(__file__).parent
INSTANCE = "XCN"
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


def capacitor(schematic=HERE / "mos_capacitor.spice"):
    """The capacitor of the schematic, with its drain, source and body checked to be one plate."""
    circuit = netlist.read(schematic, "mos_capacitor")
    width, length, fingers = netlist.size(circuit, INSTANCE, "w", "l", "nf")
    instance = circuit.instances[INSTANCE]
    if instance.model not in MODELS:
        raise HusaroError(f"{INSTANCE} is a {instance.model}; a MOS capacitor is one of {', '.join(MODELS)}")
    drain, gate, source, body = instance.nodes
    if not drain == source == body:
        raise HusaroError(f"{INSTANCE} has drain {drain}, source {source} and body {body}; "
                          "a MOS capacitor ties them into one plate")
    return MosCapacitor(MODELS[instance.model], width, length, int(fingers), gate=gate, plate=body)


def build(schematic=HERE / "mos_capacitor.spice", build=None):
    found = capacitor(schematic)
    block = Block("mos_capacitor", build=build)
    block.prepare([found.request()])
    found.draw(block, 0.0, 0.0)
    block.capacitor = found
    return block


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"mos_capacitor: {error}")
    print(f"mos_capacitor: wrote {gds} and {report}")
