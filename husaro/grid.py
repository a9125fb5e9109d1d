# ----------------------------------------------------------------
# grid.py: supply straps over the parts, met3 one way and met4 the other
# ----------------------------------------------------------------

# A strap is offered along a line and drawn on the stretches of that line that keep
# the kit's spacing from all metal drawn on its layer, its own net's too, so that it
# leaves no notch (and on met3 the MiM plates' keep-out). A met3 strap is kept where it
# lands on the net's own met2 with via2 cuts, or on its own met1 through a met2 pad that
# keeps met2's spacing from all met2, and a met4 strap where it crosses the net's met3
# with via3 cuts, each away from cuts already drawn. A kept strap is trimmed to its
# outermost cuts, or a given length beyond them so that a met3 strap meets the met4
# straps across it, and none floats.

from dataclasses import dataclass

import klayout.db as db

from husaro import HusaroError
from husaro import routing
from husaro import tech
from husaro import wiring

WIDTH = 2.0
# a stretch shorter than this is not drawn
LEAST = 2.0
# metal at least this wide keeps the wide spacing, so a strap stays narrower
WIDE = routing.WIDE


class GridError(HusaroError):
    """A strap that cannot be offered as asked"""


@dataclass
class Strap:
    net: str
    layer: str
    area: object
    cuts: int


def stretches(blocked, low, high, least=LEAST):
    """The parts of low..high that no (start, end) of blocked covers, each at least least long."""
    if high < low:
        raise GridError(f"a line from {low} to {high} runs backwards")
    found = []
    start = low
    for first, last in sorted(blocked):
        if last <= start:
            continue
        if first > start:
            found.append((start, min(first, high)))
        start = max(start, last)
        if start >= high:
            break
    if start < high:
        found.append((start, high))
    return [(tech.snap(a), tech.snap(b)) for a, b in found if b - a >= least - 1e-9]


class Grid:
    """Straps of supply nets drawn through a block's router, which knows every net's metal."""

    def __init__(self, router, own, width=WIDTH):
        if width >= WIDE:
            raise GridError(f"a strap {width} um wide would keep the wide spacing; keep it under {WIDE} um")
        if width < tech.WIDTH["met3"]:
            raise GridError(f"a strap {width} um wide is below the metals' least width")
        self.router = router
        self.block = router.block
        self.dbu = router.dbu
        self.width = width
        # the nets' own metal below the straps, as found by an extraction of the block
        for (net, layer), region in own.items():
            router._own(net, layer, region)
        self.own = own
        self.straps = []
        self._taken = {}

    # ------------------------------------------------------------ blocked stretches

    def _blocked(self, net, layer, line, vertical, keep=None):
        """(start, end) along the line that another net's metal, with its spacing, covers."""
        space = tech.SPACE[layer]
        drawn = self.router._polygons(layer)
        probes = [(drawn, space)]
        if layer in tech.WIDE_SPACE:
            half = round(WIDE / 2 / self.dbu)
            probes.append((drawn.sized(-half + 1).sized(half - 1), tech.WIDE_SPACE[layer]))
        if layer == "met3":
            probes.append((self.router._polygons("capm"), routing.PLATE_KEEP))
        if keep is not None:
            probes.append((keep, 0.0))
        found = []
        reach = self.router._region(line)
        for region, distance in probes:
            grown = region.sized(round((distance - 1e-4) / self.dbu)) if distance > 0 else region
            for polygon in (grown & reach).each():
                box = polygon.bbox().to_dtype(self.dbu)
                found.append((box.bottom, box.top) if vertical else (box.left, box.right))
        return found

    # ------------------------------------------------------------ straps

    def offer(self, net, layer, at, low, high, keep=None, extend=0.0):
        """A strap of net on layer along x = at (met3, vertical) or y = at (met4, horizontal)
        from low to high; draws the stretches that reach the net below, each from its first
        to its last cut and extend beyond them within the stretch, and returns them."""
        if layer not in ("met3", "met4"):
            raise GridError(f"straps run on met3 and met4, not {layer}")
        vertical = layer == "met3"
        half = self.width / 2
        if vertical:
            line = wiring.box(at - half, low, at + half, high)
        else:
            line = wiring.box(low, at - half, high, at + half)
        kept = []
        for start, end in stretches(self._blocked(net, layer, line, vertical, keep), low, high):
            if vertical:
                area = wiring.box(at - half, start, at + half, end)
            else:
                area = wiring.box(start, at - half, end, at + half)
            landed = self._landings(net, layer, area, vertical)
            if not landed:
                continue
            first = max(start, min(low for low, _ in landed) - extend)
            last = min(end, max(high for _, high in landed) + extend)
            area = (wiring.box(at - half, first, at + half, last) if vertical
                    else wiring.box(first, at - half, last, at + half))
            landings = self._overlaps(net, layer, area)
            self.router._draw(net, layer, area)
            count = 0
            for cuts, pad, place in landings:
                if pad is not None:
                    self.router._draw(net, pad, place)
                for cut in cuts:
                    count += wiring.cuts(self.block, cut, place)
                    self._taken.pop(cut, None)
            strap = Strap(net, layer, area, count)
            self.straps.append(strap)
            kept.append(strap)
        return kept

    def _below(self, layer):
        return "met2" if layer == "met3" else "met3"

    def _taken_near(self, cut, box):
        """True if a cut already drawn lies within the cut's spacing and enclosure of box."""
        if cut not in self._taken:
            self._taken[cut] = self.block.region(cut).merged()
        _, space, lower, upper = tech.CUT[cut]
        reach = space + max(lower[1], upper[1])
        return not (self._taken[cut] & self.router._region(box.enlarged(reach, reach))).is_empty()

    def _boxes(self, region, cuts):
        """Rectangles of region that hold one cut of each of cuts with its enclosures."""
        least = max(tech.CUT[cut][0] + 2 * max(tech.CUT[cut][2][1], tech.CUT[cut][3][1]) for cut in cuts)
        found = []
        for polygon in region.each():
            for piece in db.Region(polygon).decompose_convex_to_region().each():
                box = piece.bbox().to_dtype(self.dbu)
                if not piece.is_box() or box.width() < least - 1e-9 or box.height() < least - 1e-9:
                    continue
                if any(self._taken_near(cut, box) for cut in cuts):
                    continue
                found.append(box)
        return found

    def _overlaps(self, net, layer, area):
        """(cuts, pad, box) where area can reach the net's own metal below: straight down one
        layer, or from met3 down to met1 through a met2 pad clear of all met2."""
        below = self._below(layer)
        reach = self.router._region(area)
        own = self.router.owned.get((net, below), db.Region()).merged()
        found = [((tech.CUTS[below],), None, box) for box in self._boxes(own & reach, (tech.CUTS[below],))]
        if layer == "met3":
            met1 = self.router.owned.get((net, "met1"), db.Region()).merged()
            space = tech.SPACE["met2"]
            free = (met1 & reach) - self.router._polygons("met2").sized(round((space - 1e-4) / self.dbu))
            found += [(("via1", "via2"), "met2", box) for box in self._boxes(free, ("via1", "via2"))]
        return found

    def _landings(self, net, layer, area, vertical):
        """(start, end) along the strap of each place where it can cut down to the net."""
        return [(box.bottom, box.top) if vertical else (box.left, box.right)
                for _, _, box in self._overlaps(net, layer, area)]


def own_metal(nets, pins, layers=("met1", "met2", "met3", "met4")):
    """Each net's metal on each layer, from husaro.checks.guard.Nets of the block, found from
    its pins: {net: [(layer, point in um), ...]}. A pin on no metal is refused."""
    found = {}
    for name, points in pins.items():
        if not points:
            raise GridError(f"no pin of {name} in the block, so its metal is unknown")
        for layer, point in points:
            net = nets.l2n.probe_net(nets.layers[layer], db.DPoint(point.x, point.y))
            if net is None:
                raise GridError(f"the pin of {name} at {point} is on no {layer}")
            for drawn in layers:
                key = (name, drawn)
                found[key] = found.get(key, db.Region()) + nets.l2n.shapes_of_net(net, nets.layers[drawn], True)
    return {key: region.merged() for key, region in found.items()}
