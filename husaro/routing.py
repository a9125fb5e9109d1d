# ----------------------------------------------------------------
# routing.py: nets routed over the parts on met3 and met4
# ----------------------------------------------------------------

# Metal already drawn counts as another net's unless it touches a pin of the net, so a
# part's own met3 or met4 is kept clear of even where it carries the same net.

from dataclasses import dataclass

import klayout.db as db

from husaro import HusaroError
from husaro import tech
from husaro import wiring

PAD = 0.50
RUN_WIDTH = 0.40
TRACK_PITCH = 0.45
JOG_STEP = 0.70
JOGS = 24
STEP = 0.05
# unrelated met3 keeps 1.34 um from a MiM top plate (capm.11)
PLATE_KEEP = 1.34
# metal at least this wide keeps tech.WIDE_SPACE from others (met3.3d, met4.5b)
WIDE = 3.0
# a via stack onto a pin runs from the pin's metal to met4
STACKED = ("met1", "met2", "met3", "met4")


class RouteError(HusaroError):
    """A net that finds no clear track, via stack or run"""


@dataclass
class Pin:
    """A part's pin: its net, the metal the label sits on, the label's point and the box of that metal."""

    net: str
    layer: str
    point: object
    under: object
    side: str = "all"
    via: object = None
    run: object = None


@dataclass
class Track:
    net: str
    side: str
    x: float
    low: float
    high: float
    width: float = PAD

    def box(self, low=None, high=None):
        low = self.low if low is None else low
        high = self.high if high is None else high
        half = self.width / 2
        return wiring.box(self.x - half, low - half, self.x + half, high + half)


class Router:
    """Routes pins of a block's top cell over what is drawn there already."""

    def __init__(self, block, pins, widths=None):
        if not pins:
            raise RouteError("nothing to route: no pins")
        for pin in pins:
            if pin.layer not in STACKED:
                raise RouteError(f"pin {pin.net} is on {pin.layer}, and a via stack starts on met1 to met4")
        self.block = block
        self.dbu = block.layout.dbu
        # a net named here takes tracks, runs and via pads this wide, with as many cuts as fit
        self.widths = dict(widths or {})
        for net, width in self.widths.items():
            if width < PAD:
                raise RouteError(f"{net}'s wires of {width} um would be narrower than the {PAD} um pads")
        self.pins = list(pins)
        self._merged = {}
        self._foreign = {}
        # metal known to be each net's, seeded with the metal under each pin
        self.owned = {}
        for pin in self.pins:
            own = self._polygons(pin.layer).interacting(self._region(db.DBox(
                pin.point.x - 0.005, pin.point.y - 0.005, pin.point.x + 0.005, pin.point.y + 0.005)))
            if own.is_empty():
                raise RouteError(f"pin {pin.net} at {pin.point} is not on {pin.layer}")
            self._own(pin.net, pin.layer, own)
        self.tracks = {}
        self.wires = []
        self.cuts = {}

    # ------------------------------------------------------------ regions
    # merged metal and each net's foreign metal are kept until the layer is drawn on

    def _region(self, area):
        return db.Region(area.to_itype(self.dbu))

    def _polygons(self, layer):
        if layer not in self._merged:
            self._merged[layer] = self.block.region(layer).merged()
        return self._merged[layer]

    def _own(self, net, layer, region):
        key = (net, layer)
        self.owned[key] = self.owned.get(key, db.Region()) + region
        self._foreign = {found: value for found, value in self._foreign.items() if found[-1] != layer}

    def foreign(self, net, layer):
        """Metal on layer that is not known to be the net's."""
        key = (net, layer)
        if key not in self._foreign:
            polygons = self._polygons(layer)
            own = self.owned.get(key)
            if own is None or own.is_empty():
                self._foreign[key] = polygons
            else:
                self._foreign[key] = polygons - polygons.interacting(own)
        return self._foreign[key]

    def clear(self, net, layer, area, plates=True):
        """True if area on layer keeps the kit's spacing from every other net's metal: the wide
        metal's spacing on met3 and met4, and on met3 the MiM plates' keep-out unless plates
        is False (a pin on the capacitor's own metal)."""
        space = tech.SPACE[layer]
        foreign = self.foreign(net, layer)
        probe = self._region(area.enlarged(space - 1e-4, space - 1e-4))
        if not (foreign & probe).is_empty():
            return False
        if layer in tech.WIDE_SPACE:
            wide = tech.WIDE_SPACE[layer]
            probe = self._region(area.enlarged(wide - 1e-4, wide - 1e-4))
            if not (self._wide(net, layer) & probe).is_empty():
                return False
        if layer == "met3" and plates:
            keep = self._region(area.enlarged(PLATE_KEEP - 1e-4, PLATE_KEEP - 1e-4))
            if not (self._polygons("capm") & keep).is_empty():
                return False
        return True

    def _wide(self, net, layer):
        """Other nets' metal wider than the kit's wide-metal width, which keeps a larger spacing."""
        key = ("wide", net, layer)
        if key not in self._foreign:
            half = round(WIDE / 2 / self.dbu)
            self._foreign[key] = self.foreign(net, layer).sized(-half + 1).sized(half - 1)
        return self._foreign[key]

    def _draw(self, net, layer, area):
        self.block.draw(layer, area)
        self._merged.pop(layer, None)
        self._own(net, layer, self._region(area))
        self.wires.append((net, layer, area))

    # ------------------------------------------------------------ via stacks

    def _pad(self, net):
        return self.widths.get(net, PAD)

    def _stack_area(self, point, net=None):
        half = self._pad(net) / 2
        return wiring.box(point.x - half, point.y - half, point.x + half, point.y + half)

    def _lower(self, pin, area):
        """The stack's pad on the pin's own metal: clipped across a pin narrower than the pad,
        but never narrower than its cut with enclosures."""
        under = pin.under
        least = PAD
        pad = area.width()
        if pin.layer != STACKED[-1]:
            size, _, below, above = tech.CUT[tech.CUTS[pin.layer]]
            least = size + 2 * max(below[0], above[0])
        centre = area.center()
        if under.height() < under.width():
            half = max(least, min(area.top, under.top) - max(area.bottom, under.bottom)) / 2
            middle = (min(area.top, under.top) + max(area.bottom, under.bottom)) / 2
            if half * 2 > pad:
                middle, half = centre.y, pad / 2
            return wiring.box(area.left, middle - half, area.right, middle + half)
        half = max(least, min(area.right, under.right) - max(area.left, under.left)) / 2
        middle = (min(area.right, under.right) + max(area.left, under.left)) / 2
        if half * 2 > pad:
            middle, half = centre.x, pad / 2
        return wiring.box(middle - half, area.bottom, middle + half, area.top)

    def _stack_clear(self, pin, point):
        area = self._stack_area(point, pin.net)
        lower = self._lower(pin, area)
        start = STACKED.index(pin.layer)
        own = pin.layer in ("met3", "met4")
        return (self.clear(pin.net, pin.layer, lower, plates=not own)
                and all(self.clear(pin.net, layer, area, plates=not own) for layer in STACKED[start + 1:]))

    def place_vias(self):
        """A via stack on each pin, at the label or the nearest clear point of the metal under it."""
        for pin in self.pins:
            for point in self._candidates(pin):
                if self._stack_clear(pin, point):
                    break
            else:
                raise RouteError(f"no via stack of {pin.net} at {pin.point} clears the metal of other nets")
            area = self._stack_area(point, pin.net)
            lower = self._lower(pin, area)
            start = STACKED.index(pin.layer)
            self._draw(pin.net, pin.layer, lower)
            for layer in STACKED[start + 1:]:
                self._draw(pin.net, layer, area)
            for index, layer in enumerate(STACKED[start:-1]):
                self._cut(pin.net, tech.CUTS[layer], lower if index == 0 else area)
            pin.via = point

    def _candidates(self, pin):
        """Points along the pin's metal box, nearest the label first."""
        under = pin.under
        found = [pin.point]
        reach = max(under.width(), under.height())
        steps = int(reach / STEP) + 1
        for step in range(1, steps + 1):
            for sign in (1, -1):
                if under.width() >= under.height():
                    x, y = pin.point.x + sign * step * STEP, pin.point.y
                else:
                    x, y = pin.point.x, pin.point.y + sign * step * STEP
                if under.contains(db.DPoint(x, y)):
                    found.append(wiring.point(x, y))
        return found

    # ------------------------------------------------------------ tracks

    def place_tracks(self, columns, order, prefer=None, floor=None):
        """A met3 track for the pins of each net on each side, nets taken in order.

        columns maps a side to the x of its candidate tracks; each track takes the clear column
        of least run length, or the one nearest the x that prefer gives its net. The tracks of
        a net on two sides reach down to floor, where their bridge runs."""
        prefer = prefer or {}
        self._check_sides(columns)
        groups = {}
        for pin in self.pins:
            groups.setdefault((pin.net, pin.side), []).append(pin)
        unknown = sorted({net for net, _ in groups if net not in order})
        if unknown:
            raise RouteError(f"no routing order for {', '.join(unknown)}")
        for key in sorted(groups, key=lambda key: (order.index(key[0]), key[1])):
            net, side = key
            pins = groups[key]
            low = min(pin.via.y for pin in pins)
            high = max(pin.via.y for pin in pins)
            if floor is not None and len({side for other, side in groups if other == net}) > 1:
                low = min(low, floor)

            def cost(x):
                if net in prefer:
                    return abs(x - prefer[net])
                return sum(abs(pin.via.x - x) for pin in pins)

            for x in sorted(columns[side], key=lambda x: (cost(x), x)):
                track = Track(net, side, tech.snap(x), low, high, self._pad(net))
                if not self.clear(net, "met3", track.box()):
                    continue
                if not all(self._direct(pin, track.x) for pin in pins):
                    continue
                break
            else:
                raise RouteError(f"no clear column on side {side} for a track of {net} from {low:.2f} to "
                                 f"{high:.2f} um")
            self._draw(net, "met3", track.box())
            self.tracks[key] = track

    def _direct(self, pin, x):
        """True if some height near the pin lets its run reach x past the metal already drawn."""
        return any(self._run_clear(pin.net, pin.via, x, y) for y in self._heights(pin))

    def _heights(self, pin):
        yield pin.via.y
        for step in range(1, JOGS + 1):
            yield tech.snap(pin.via.y + step * JOG_STEP)
            yield tech.snap(pin.via.y - step * JOG_STEP)

    def _run(self, point, x, y, net=None):
        pad = self._pad(net)
        width = self.widths.get(net, RUN_WIDTH)
        return wiring.box(min(point.x, x) - pad / 2, y - width / 2, max(point.x, x) + pad / 2, y + width / 2)

    def _run_clear(self, net, point, x, y):
        """The run and the via pads at its two ends clear other nets' met4."""
        ends = [self._stack_area(wiring.point(point.x, y), net), self._stack_area(wiring.point(x, y), net)]
        return all(self.clear(net, "met4", area) for area in [self._run(point, x, y, net)] + ends)

    # ------------------------------------------------------------ runs

    def place_runs(self):
        """Each pin's met4 run to its track, on a met3 jog where its own height is taken."""
        for pin in sorted(self.pins, key=lambda pin: (pin.via.y, pin.via.x)):
            track = self.tracks[(pin.net, pin.side)]
            for y in self._heights(pin):
                run = self._run(pin.via, track.x, y, pin.net)
                if not self._run_clear(pin.net, pin.via, track.x, y):
                    continue
                half = self._pad(pin.net) / 2
                jog = wiring.box(pin.via.x - half, min(y, pin.via.y) - half, pin.via.x + half,
                                 max(y, pin.via.y) + half)
                if y != pin.via.y and not self.clear(pin.net, "met3", jog):
                    continue
                reach = track.box(min(track.low, y), max(track.high, y))
                if not self.clear(pin.net, "met3", reach):
                    continue
                break
            else:
                raise RouteError(f"the run of {pin.net} from {pin.via} finds no clear height to its track")
            if y != pin.via.y:
                self._draw(pin.net, "met3", jog)
                self.via3(pin.net, wiring.point(pin.via.x, y))
            self._draw(pin.net, "met4", run)
            track.low, track.high = min(track.low, y), max(track.high, y)
            self._draw(pin.net, "met3", track.box())
            self.via3(pin.net, wiring.point(track.x, y))
            pin.run = y

    def via3(self, net, point):
        """A via3 at point, with pads; one cut where pads of the net lie close together."""
        area = self._stack_area(point, net)
        self._draw(net, "met3", area)
        self._draw(net, "met4", area)
        self._cut(net, "via3", area)

    def _cut(self, net, cut, area):
        """Cuts in area, unless cuts of the net already lie within a pad of it, which the pads join."""
        centre = area.center()
        placed = self.cuts.setdefault((net, cut), [])
        reach = max(area.width(), area.height()) + tech.CUT[cut][1]
        if any(abs(centre.x - x) < reach and abs(centre.y - y) < reach
               for x, y in placed):
            return
        placed.append((centre.x, centre.y))
        wiring.cuts(self.block, cut, area)

    def place_bridges(self, heights):
        """The tracks of a net on two sides joined by a met4 bridge at the first clear height."""
        nets = {}
        for (net, side), track in self.tracks.items():
            nets.setdefault(net, []).append(track)
        for net, tracks in sorted(nets.items()):
            tracks.sort(key=lambda track: track.x)
            for one, other in zip(tracks, tracks[1:]):
                self._bridge(net, one, other, heights)

    def _bridge(self, net, one, other, heights):
        def extension(y):
            return sum(max(0.0, track.low - y, y - track.high) for track in (one, other))

        for y in sorted(heights, key=lambda y: (extension(y), y)):
            bridge = self._run(wiring.point(one.x, y), other.x, y, net)
            if not self._run_clear(net, wiring.point(one.x, y), other.x, y):
                continue
            if not all(self.clear(net, "met3", track.box(min(track.low, y), max(track.high, y)))
                       for track in (one, other)):
                continue
            break
        else:
            raise RouteError(f"no clear height for a bridge of {net} between x {one.x:.2f} and {other.x:.2f} um")
        self._draw(net, "met4", bridge)
        for track in (one, other):
            track.low, track.high = min(track.low, y), max(track.high, y)
            self._draw(net, "met3", track.box())
            self.via3(net, wiring.point(track.x, y))

    def _check_sides(self, columns):
        for pin in self.pins:
            if pin.side not in columns:
                raise RouteError(f"pin {pin.net} at {pin.point} is on side {pin.side!r}, which has no columns")

    def reach_sides(self, columns):
        """A pin whose run reaches no column of its side past the metal drawn takes the first side it reaches."""
        self._check_sides(columns)
        for pin in self.pins:
            if any(self._direct(pin, x) for x in columns[pin.side]):
                continue
            for side in sorted(columns):
                if side != pin.side and any(self._direct(pin, x) for x in columns[side]):
                    pin.side = side
                    break

    def bridged(self):
        """Nets with pins on more than one side."""
        sides = {}
        for pin in self.pins:
            sides.setdefault(pin.net, set()).add(pin.side)
        return sorted(net for net, found in sides.items() if len(found) > 1)

    def route(self, columns, order, prefer=None, below=None, pitch=None):
        """Via stacks, tracks, runs, and the bridges one a net at pitch downwards from below;
        returns the tracks by (net, side)."""
        self.place_vias()
        self.reach_sides(columns)
        bridged = self.bridged()
        if bridged and below is None:
            raise RouteError(f"{', '.join(bridged)} take tracks on two sides, and no height is given for "
                             f"their bridges")
        heights = [tech.snap(below - index * pitch) for index in range(len(bridged))]
        self.place_tracks(columns, order, prefer, floor=min(heights) if heights else None)
        self.place_runs()
        self.place_bridges(heights)
        return self.tracks
