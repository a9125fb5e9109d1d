# ----------------------------------------------------------------
# resistor_strips.py: layout of the channel's bias filter resistor
# ----------------------------------------------------------------

import json
import sys
from pathlib import Path

from husaro import HusaroError
from husaro import netlist
from husaro import rings
from husaro import wiring
from husaro.block import Block
from husaro.resistor import Strips, TAP_SPACE

HERE      = Path(__file__).parent
MODEL     = "sky130_fd_pr__res_high_po_0p35"
PORTS     = ("A", "B", "AVSS")
PIN_REACH = 1.0


def strips(schematic):
    """The strips of the schematic: one length, body on AVSS, a chain from A to B or all from A to B."""
    circuit = netlist.read(schematic, "resistor_strips")
    head, tail, body = PORTS
    if not circuit.instances:
        raise HusaroError(f"{schematic} holds no resistor")
    lengths = set()
    pairs = []
    for instance in circuit.instances.values():
        if instance.model != MODEL:
            raise HusaroError(f"{instance.name} is a {instance.model}; the cell draws {MODEL} only")
        if len(instance.nodes) != 3 or instance.nodes[2] != body:
            raise HusaroError(f"{instance.name} must have two ends and its body on {body}, got {instance.nodes}")
        (length,) = netlist.size(circuit, instance.name, "l")
        lengths.add(length)
        pairs.append(tuple(instance.nodes[:2]))
    if len(lengths) != 1:
        raise HusaroError(f"every strip must have one length, got {sorted(lengths)} um")
    length = lengths.pop()

    if all(set(pair) == {head, tail} for pair in pairs):
        return Strips(len(pairs), length, "parallel", head, tail, body)

    # walk the chain from head to tail
    remaining = list(pairs)
    node = head
    while remaining:
        touching = [pair for pair in remaining if node in pair]
        if len(touching) != 1:
            raise HusaroError(f"the strips are neither a chain from {head} to {tail} nor all in parallel "
                              f"(node {node} meets {len(touching)} strips)")
        remaining.remove(touching[0])
        node = touching[0][1] if touching[0][0] == node else touching[0][0]
    if node != tail:
        raise HusaroError(f"the chain of strips ends on {node}, not on {tail}")
    return Strips(len(pairs), length, "series", head, tail, body)


def build(schematic=HERE / "resistor_strips.spice", build=None):
    found = strips(schematic)
    block = Block("resistor_strips", build=build)
    block.prepare(found.requests())
    found.draw(block, 0.0, 0.0)

    # substrate ring
    ring = rings.substrate_ring(block, found.poly_box, found.dummy_net, clearance=TAP_SPACE)
    # one psdm over the strips and the ring, because the strips' own psdm sits too close to the ring's
    block.draw("psdm", ring.inner)
    rings.tie(block, ring, found.dummy_ends)

    # ends out over the ring on met2
    for net in (found.head, found.tail):
        pad = found.pins[net]
        if pad.center().y > ring.inner.center().y:
            riser = wiring.box(pad.left, pad.bottom, pad.right, ring.outer.top + PIN_REACH)
            tip = riser.top - 0.2
        else:
            riser = wiring.box(pad.left, ring.outer.bottom - PIN_REACH, pad.right, pad.top)
            tip = riser.bottom + 0.2
        wiring.strap(block, "met2", riser)
        wiring.cuts(block, "via1", pad)
        wiring.label(block, "met2", net, wiring.point(pad.center().x, tip))
    left = ring.sides()["left"]
    wiring.label(block, "met1", found.dummy_net, wiring.point(left.center().x, left.center().y))

    block.strips = found
    block.ring = ring
    return block


if __name__ == "__main__":
    try:
        block = build()
        gds, report = block.write()
    except HusaroError as error:
        sys.exit(f"resistor_strips: {error}")
    values = block.build / "area" / "resistor_strips.resistance.json"
    values.write_text(json.dumps({"strips": block.strips.count, "mode": block.strips.mode,
                                  "length_um": block.strips.length,
                                  "design_ohm_27c": round(block.strips.resistance(27.0), 1)}, indent=2) + "\n")
    print(f"resistor_strips: wrote {gds}, {report} and {values}")
