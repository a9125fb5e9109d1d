# ----------------------------------------------------------------
# mos_capacitor.py: layout of the channel's filter capacitors
# ----------------------------------------------------------------

import sys
from pathlib import Path

from husaro import HusaroError
from husaro import netlist
from husaro.block import Block
from husaro.moscap import MosCapacitor

HERE = Path(__file__).parent
INSTANCES = {"mos_capacitor": "XCN", "pfet_capacitor": "XCP"}
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


def capacitor(schematic=HERE / "mos_capacitor.spice", name="mos_capacitor"):
    """The capacitor of the schematic, with its drain, source and body checked to be one plate."""
    circuit = netlist.read(schematic, name)
    instance_name = INSTANCES[name]
    width, length, fingers = netlist.size(circuit, instance_name, "w", "l", "nf")
    instance = circuit.instances[instance_name]
    if instance.model not in MODELS:
        raise HusaroError(f"{instance_name} is a {instance.model}; a MOS capacitor is one of {', '.join(MODELS)}")
    drain, gate, source, body = instance.nodes
    if not drain == source == body:
        raise HusaroError(f"{instance_name} has drain {drain}, source {source} and body {body}; "
                          "a MOS capacitor ties them into one plate")
    if fingers != int(fingers) or fingers < 1:
        raise HusaroError(f"{instance_name} nf = {fingers:g} is not a whole number of fingers")
    return MosCapacitor(MODELS[instance.model], width, length, int(fingers), gate=gate, plate=body)


def build(schematic=None, build=None, name="mos_capacitor"):
    found = capacitor(schematic or HERE / f"{name}.spice", name)
    block = Block(name, build=build)
    block.prepare([found.request()])
    found.draw(block, 0.0, 0.0)
    block.capacitor = found
    return block


if __name__ == "__main__":
    for name in sys.argv[1:] or ["mos_capacitor"]:
        try:
            gds, report = build(name=name).write()
        except HusaroError as error:
            sys.exit(f"{name}: {error}")
        print(f"{name}: wrote {gds} and {report}")
