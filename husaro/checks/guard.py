# ----------------------------------------------------------------
# guard.py: input guard ring, shield and plate check
# ----------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from husaro import HusaroError
from husaro import tech
from husaro.block import read_top

SIGNAL = "IN"
GROUND = "AVSS"
# nets whose wires may lie under a MiM plate of SIGNAL besides its own
QUIET = ("AVSS", "AVDD")
# wires that may not lie under a MiM plate of SIGNAL; the lowest must be GROUND throughout
UNDER = ("met1", "met2")
BODY_REACH = 10.0

# Wiring layers bottom up. A wire is shielded only by AVSS on a layer above
# it, so li or any metal covers a poly wire, and capm never counts as a shield.
WIRES = ("poly", "li", "met1", "met2", "met3", "capm", "met4", "met5")
LABELS = {f"{name}.label": name for name in ("li", "met1", "met2", "met3", "met4", "met5")}


class Undecided(HusaroError):
    """Layout the check cannot judge"""


# ---------------------------------------------------------------- connectivity

class Nets:
    """Extracted nets and MOS devices of one top cell"""

    @classmethod
    def read(cls, path):
        layout, top = read_top(path, Undecided)
        return cls(layout, top)

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = self.layout.dbu

        # drawn layers
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        drawn = {name: self.l2n.make_polygon_layer(self._index(name), name) for name in
                 ("diff", "tap", "poly", "poly.res", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3",
                  "via3", "met4", "via4", "met5", "capm", "psdm")}
        self.drawn = drawn

        # A resistor body joins nothing, and a via3 over capm lands on the
        # capacitor's top plate rather than on met3.
        self.layers = dict(drawn)
        derived = {"sd": drawn["diff"] - drawn["poly"], "gate": drawn["diff"] & drawn["poly"],
                   "wire": drawn["poly"] - drawn["poly.res"], "plain": drawn["via3"] - drawn["capm"],
                   "capvia": drawn["via3"] & drawn["capm"]}
        for name, region in derived.items():
            self.l2n.register(region, name)
            self.layers[name] = region
        self.layers["poly"] = self.layers.pop("wire")
        self.layers["via3"] = self.layers.pop("plain")
        # The body terminal is not judged, so one blob round every diffusion
        # stands for it.
        self.layers["bulk"] = drawn["diff"].sized(round(BODY_REACH / self.dbu))
        self.l2n.register(self.layers["bulk"], "bulk")

        # devices and connectivity
        extractor = db.DeviceExtractorMOS4Transistor("MOS")
        self.l2n.extract_devices(extractor, {"SD": self.layers["sd"], "G": self.layers["gate"],
                                             "P": self.layers["poly"], "W": self.layers["bulk"]})
        chain = [("sd", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
                 ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
                 ("met3", "via3"), ("via3", "met4"), ("capm", "capvia"), ("capvia", "met4"), ("met4", "via4"),
                 ("via4", "met5")]
        for lower, upper in chain:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for name in ("sd", "poly", "tap", "li", "met1", "met2", "met3", "capm", "met4", "met5", "bulk"):
            self.l2n.connect(self.layers[name])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_cell_index(self.top.cell_index())
        if self.circuit is None:
            raise Undecided(f"cell {top.name} gave no netlist")

    def _index(self, name):
        index = self.layout.find_layer(*tech.LAYERS[name])
        return self.layout.layer() if index is None else index

    # ------------------------------------------------------------ nets

    def labels(self):
        """Each label as (text, its point in dbu, the layer it is drawn on, the net under it or None)"""
        for label, drawn in LABELS.items():
            index = self.layout.find_layer(*tech.LAYERS[label])
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = shapes.trans() * shape.text.trans.disp
                    net = self.l2n.probe_net(self.layers[drawn], db.Point(point.x, point.y))
                    yield shape.text.string, point, drawn, net
                shapes.next()

    def labelled(self, text):
        """Net of every label reading text, or None"""
        found = set()
        for string, point, drawn, net in self.labels():
            if string != text:
                continue
            if net is None:
                raise Undecided(f"label {text} at {point.x * self.dbu:.3f}, {point.y * self.dbu:.3f} "
                                f"is not on {drawn}")
            found.add(net.cluster_id)
        if len(found) > 1:
            raise Undecided(f"labels {text} sit on {len(found)} different nets")
        if not found:
            return None
        return self.circuit.net_by_cluster_id(found.pop())

    def names(self):
        """The text of a label on each labelled net, by cluster id"""
        found = {}
        for string, _, _, net in self.labels():
            if net is not None:
                found.setdefault(net.cluster_id, string)
        return found

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()


# ---------------------------------------------------------------- verdicts

@dataclass
class Verdict:
    """One requirement's verdict and reason"""

    name: str
    passed: bool
    text: str


@dataclass
class Report:
    verdicts: list = field(default_factory=list)

    @property
    def passed(self):
        return bool(self.verdicts) and all(verdict.passed for verdict in self.verdicts)

    def lines(self):
        return [f"{'PASS' if verdict.passed else 'FAIL'}  {verdict.name:6s} {verdict.text}"
                for verdict in self.verdicts]


def device(nets, signal):
    """Gate region of the one device on signal"""
    candidates = {}
    for found in nets.circuit.each_device():
        kind = found.device_class()
        gate = found.net_for_terminal(kind.terminal_id("G"))
        if gate is None or gate.cluster_id != signal.cluster_id:
            continue
        ends = [found.net_for_terminal(kind.terminal_id(name)) for name in ("S", "D")]
        key = tuple(sorted(end.cluster_id for end in ends if end is not None))
        candidates.setdefault(key, []).append(found)
    if not candidates:
        raise Undecided(f"no device has its gate on {SIGNAL}")
    if len(candidates) > 1:
        raise Undecided(f"{len(candidates)} candidate devices have their gate on {SIGNAL}")
    gate = nets.shapes(signal, "poly") & nets.drawn["diff"]
    if gate.is_empty():
        raise Undecided(f"the device on {SIGNAL} has no gate area")
    return gate.merged()


def ring(nets, gate, ground):
    """Hole of the closed p+ tap ring round gate, and its verdict"""
    taps = (nets.drawn["tap"] & nets.drawn["psdm"]).merged()
    box = gate.bbox()
    closed = []
    for polygon in taps.each():
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            if (db.Region(box) - db.Region(hole)).is_empty():
                closed.append((polygon, hole))
    where = f"the device at {_um(box, nets.dbu)}"
    if not closed:
        return None, Verdict("ring", False, f"no closed p+ tap ring surrounds {where}")
    polygon, hole = min(closed, key=lambda pair: pair[1].area())
    net = nets.l2n.probe_net(nets.layers["tap"], next(polygon.each_point_hull()))
    if ground is None:
        raise Undecided(f"no {GROUND} label tells the ring's net")
    if net is None or net.cluster_id != ground.cluster_id:
        return hole, Verdict("ring", False, f"the tap ring round {where} is not on {GROUND}")
    return hole, Verdict("ring", True, f"a closed p+ tap ring on {GROUND} surrounds {where}")


def _um(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.2f}, {box.bottom:.2f}; {box.right:.2f}, {box.top:.2f})"


def shield(nets, signal, ground, inside):
    """Ground above every wire of signal outside inside"""
    if ground is None:
        raise Undecided(f"no {GROUND} label tells the shield's net")
    wires = []
    for number, layer in enumerate(WIRES):
        above = db.Region()
        for upper in WIRES[number + 1:]:
            if upper != "capm":
                above += nets.shapes(ground, upper)
        above.merge()
        for polygon in (nets.shapes(signal, layer) - inside).each():
            bare = (db.Region(polygon) - above).area()
            wires.append((1 - bare / polygon.area(), number, polygon.bbox()))

    # A net wholly within the ring has nothing outside to shield. Its gate was
    # found on IN first, so the net is known and the count is a measured zero.
    if not wires:
        return Verdict("shield", True, f"no wire of {SIGNAL} lies outside the device, so none needs {GROUND} above it")

    short = sorted((wire for wire in wires if wire[0] < 1), key=lambda wire: wire[:2])
    if short:
        covered, number, box = short[0]
        layers = sorted({WIRES[wire[1]] for wire in short}, key=WIRES.index)
        return Verdict("shield", False, f"the worst wire of {SIGNAL}, on {WIRES[number]} at {_um(box, nets.dbu)}, "
                                        f"is {100 * covered:.1f} % covered by {GROUND} above it, and {len(short)} of "
                                        f"{len(wires)} wires are short of full cover ({', '.join(layers)})")
    return Verdict("shield", True, f"every one of {len(wires)} wires of {SIGNAL} outside the device lies under "
                                   f"{GROUND} on a layer above it")


def plates(nets, signal, ground):
    """An AVSS met2 plane under every MiM plate of signal, and no met1 or met2 of another net there.

    A plate of signal is its capm (top plate), or its met3 under a capm (bottom plate)."""
    plate = (nets.shapes(signal, "capm") + (nets.shapes(signal, "met3") & nets.drawn["capm"])).merged()
    if plate.is_empty():
        return Verdict("plates", True, f"{SIGNAL} has no MiM plate, so none needs a plane under it")
    if ground is None:
        raise Undecided(f"no {GROUND} label tells the plane's net")
    total = plate.area() * nets.dbu ** 2
    bare = plate - nets.shapes(ground, UNDER[-1])
    if not bare.is_empty():
        share = 100 * bare.area() * nets.dbu ** 2 / total
        return Verdict("plates", False, f"{share:.1f} % of the {total:.1f} um2 of MiM plates of {SIGNAL} has no "
                                        f"{GROUND} {UNDER[-1]} under it, first near {_um(bare.bbox(), nets.dbu)}")
    quiet = {signal.cluster_id}
    for name in QUIET:
        found = nets.labelled(name)
        if found is not None:
            quiet.add(found.cluster_id)
    names = None
    for layer in UNDER:
        if (nets.drawn[layer] & plate).is_empty():
            continue
        names = names if names is not None else nets.names()
        for net in nets.circuit.each_net():
            if net.cluster_id in quiet:
                continue
            under = nets.shapes(net, layer) & plate
            if not under.is_empty():
                name = names.get(net.cluster_id, "an unnamed net")
                return Verdict("plates", False, f"{layer} of {name} lies under a MiM plate of {SIGNAL} at "
                                                f"{_um(under.bbox(), nets.dbu)}")
    return Verdict("plates", True, f"every MiM plate of {SIGNAL} ({total:.1f} um2) lies over {GROUND} "
                                   f"{UNDER[-1]}, with no {' or '.join(UNDER)} of another net under it")


def locate(nets):
    """Signal and ground nets, the device's inside, and the ring's verdict"""
    signal = nets.labelled(SIGNAL)
    if signal is None:
        raise Undecided(f"no {SIGNAL} label in cell {nets.top.name}")
    ground = nets.labelled(GROUND)
    gate = device(nets, signal)
    hole, around = ring(nets, gate, ground)
    inside = db.Region(hole) if hole is not None else db.Region(gate.bbox())
    return signal, ground, inside, around


def outside(nets):
    """Wires of IN outside the ring's hole, or the gate where no ring closes"""
    signal, _, inside, _ = locate(nets)
    return {layer: nets.shapes(signal, layer) - inside for layer in WIRES}


def check(path):
    """Verdicts on the layout at path"""
    nets = Nets.read(path)
    signal, ground, inside, around = locate(nets)
    return Report([around, shield(nets, signal, ground, inside), plates(nets, signal, ground)])
