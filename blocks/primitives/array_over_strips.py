# ----------------------------------------------------------------
# array_over_strips.py: the Cf and C2 array above a resistor part
# ----------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from husaro import HusaroError
from husaro import netlist
from husaro import tech
from husaro import wiring
from husaro.block import Block

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE))

import feedback_caps  # noqa: E402
import resistor_strips  # noqa: E402

NAME = "array_over_strips"
SCHEMATIC = HERE / f"{NAME}.spice"
PLANE_MARGIN = 1.0
# the plane keeps this far below the strips' end pads, which rise on met2
PAD_CLEARANCE = 0.5
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


def split(schematic, folder):
    """The cell's strips and capacitors as the subcircuits of their own builders."""
    circuit = netlist.read(schematic, NAME)
    groups = {"resistor_strips": ("A B AVSS", RESISTOR), "feedback_caps": ("IN PRE PHDR AVSS", CAPACITOR)}
    paths = {}
    for name, (ports, model) in groups.items():
        lines = [f"** {name} of {NAME}, written by blocks/primitives/{NAME}.py", f".subckt {name} {ports}"]
        for instance in circuit.instances.values():
            if instance.model == model:
                sizes = " ".join(f"{key.upper()}={value:.12g}" for key, value in instance.params.items()
                                 if key in ("w", "l"))
                lines.append(f"{instance.name} {' '.join(instance.nodes)} {model} {sizes}")
        if len(lines) == 2:
            raise HusaroError(f"{schematic} holds no {model}")
        lines.append(f".ends {name}")
        paths[name] = folder / f"{NAME}_{name}.spice"
        paths[name].write_text("\n".join(lines) + "\n")
    strangers = [instance.name for instance in circuit.instances.values() if instance.model not in (RESISTOR, CAPACITOR)]
    if strangers:
        raise HusaroError(f"{NAME} draws strips and MiM capacitors only, not {', '.join(strangers)}")
    return paths


def labels(block):
    found = []
    for name, info in tech.LAYERS.items():
        index = block.layout.find_layer(*info)
        if not name.endswith(".label") or index is None:
            continue
        for shape in block.top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, name.removesuffix(".label"), shape.dtext.position()))
    return found


def build(schematic=SCHEMATIC, build=None):
    block = Block(NAME, build=build)
    folder = block.build / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    paths = split(schematic, folder)
    strips = resistor_strips.build(paths["resistor_strips"], build=build)
    caps = feedback_caps.build(paths["feedback_caps"], build=build)

    # the array centred over the strips, its plates' plane clear of the strips' end pads
    ends = min(pad.bottom for pad in strips.strips.pins.values())
    array = caps.box()
    plates = db.Region(caps.top.begin_shapes_rec(caps.layer("capm"))).bbox().to_dtype(caps.layout.dbu)
    x = tech.snap(strips.ring.inner.center().x - array.center().x)
    y = tech.snap(ends - PAD_CLEARANCE - PLANE_MARGIN - plates.top)
    if plates.bottom + y - PLANE_MARGIN < strips.ring.outer.bottom - array.height():
        raise HusaroError("the array does not fit over the strips")
    for part, shift in ((strips, db.DVector(0, 0)), (caps, db.DVector(x, y))):
        target = block.layout.create_cell(part.top.name)
        target.copy_tree(part.top)
        block.top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(shift)))
    block.top.flatten(-1, True)

    # the plane, under every plate and across the ring's two sides
    ring = strips.ring
    plane = wiring.box(min(ring.outer.left, array.left + x), plates.bottom + y - PLANE_MARGIN,
                       max(ring.outer.right, array.right + x), plates.top + y + PLANE_MARGIN)
    space = tech.WIDE_SPACE["met2"]
    others = block.region("met2") & db.Region(plane.enlarged(space, space).to_itype(block.layout.dbu))
    if not others.is_empty():
        raise HusaroError(f"the plane at {plane} would meet met2 at {others.bbox().to_dtype(block.layout.dbu)}")
    block.draw("met2", plane)
    for side in ("left", "right"):
        edge = ring.sides()[side]
        wiring.cuts(block, "via1", wiring.box(edge.left, max(edge.bottom, plane.bottom), edge.right,
                                              min(edge.top, plane.top)))
    # the array's dummy net down onto the plane under its pin
    dummy = next(point for text, layer, point in labels(block) if text == "AVSS" and layer == "met3")
    tie = wiring.box(dummy.x - 0.25, dummy.y - 0.25, dummy.x + 0.25, dummy.y + 0.25)
    if not (block.covers("met3", dummy) and plane.contains(tie.p1) and plane.contains(tie.p2)):
        raise HusaroError(f"the array's {caps.array.dummy_net} pin at {dummy} does not lie over the plane")
    wiring.cuts(block, "via2", tie)

    # one AVSS label, on the strips' ring
    index = block.layer("met3.label")
    for shape in list(block.top.shapes(index).each()):
        if shape.is_text() and shape.text.string == "AVSS":
            block.top.shapes(index).erase(shape)
    block.plane = plane
    return block


if __name__ == "__main__":
    try:
        gds, report = build().write()
    except HusaroError as error:
        sys.exit(f"{NAME}: {error}")
    print(f"{NAME}: wrote {gds} and {report}")
