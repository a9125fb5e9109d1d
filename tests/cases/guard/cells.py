# ----------------------------------------------------------------
# cells.py: small layouts for the guard and shield check
# ----------------------------------------------------------------

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "met1.label": (68, 5), "via1": (68, 44), "met2": (69, 20), "met2.label": (69, 5),
          "via2": (69, 44), "met3": (70, 20), "met3.label": (70, 5), "via3": (70, 44), "met4": (71, 20),
          "met4.label": (71, 5), "capm": (89, 44), "psdm": (94, 20), "nsdm": (93, 44)}
RING = (-1.0, -1.0, 3.0, 2.5)
WIRE = 10.0


class Cell:
    """Top cell drawn in um for connectivity. It keeps no design rule."""

    def __init__(self, name="guard"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[f"{layer}.label"])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cut(self, lower, cut, upper, x, y):
        for layer in (lower, upper):
            self.box(layer, x - 0.17, y - 0.17, x + 0.17, y + 0.17)
        self.box(cut, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def nfet(self, x=0.0, y=0.0, source="S", drain="D"):
        """One poly finger on 2 um of diffusion, returning its gate head"""
        self.box("diff", x, y, x + 2.0, y + 1.0)
        self.box("nsdm", x - 0.2, y - 0.2, x + 2.2, y + 1.2)
        self.box("poly", x + 0.9, y - 0.2, x + 1.1, y + 1.6)
        self.box("poly", x + 0.75, y + 1.3, x + 1.25, y + 1.8)
        self.cut("poly", "licon", "li", x + 1.0, y + 1.55)
        self.cut("li", "mcon", "met1", x + 1.0, y + 1.55)
        for column, net in ((x + 0.3, source), (x + 1.7, drain)):
            self.cut("diff", "licon", "li", column, y + 0.5)
            self.cut("li", "mcon", "met1", column, y + 0.5)
            self.label("met1", net, column, y + 0.5)
        return x + 1.0, y + 1.55

    def ring(self, inner=RING, width=0.3, gap=0.0, net="AVSS"):
        """P+ tap ring with li round inner, and met1 on all sides but the top"""
        left, bottom, right, top = inner
        outer = (left - width, bottom - width, right + width, top + width)
        sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], bottom, left, top), (right, bottom, outer[2], top)]
        middle = (left + right) / 2
        tops = [(outer[0], top, outer[2], outer[3])]
        if gap:
            tops = [(outer[0], top, middle - gap / 2, outer[3]), (middle + gap / 2, top, outer[2], outer[3])]
        for side in sides + tops:
            self.box("tap", *side)
            self.box("li", *side)
            self.box("psdm", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        for side in sides:
            self.box("met1", *side)
        x, y = outer[0] + width / 2, (bottom + top) / 2
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if net is not None:
            self.label("met1", net, x, y)
        return outer

    def wire(self, layer, x, row):
        """Wire of the riser's net from x to x + WIRE"""
        self.box(layer, x - 0.2, row, x + WIRE, row + 0.4)
        if layer == "poly":
            self.cut("poly", "licon", "li", x, row + 0.2)
        self.cut("li", "mcon", "met1", x, row + 0.2)

    def cover(self, layer, x, row, share):
        """AVSS strip on layer over about share of the wire

        The riser's own met2 strip covers the wire's first 0.7 um. A met2 strip
        overlaps it, and an li or met1 strip starts clear of the riser and is
        tied to it by a stack at x + 0.45.
        """
        right = x + 0.2 + (WIRE - 0.2) * share
        if layer == "met2":
            self.box("met2", x - 0.5, row - 0.3, right, row + 0.7)
            return
        self.box(layer, x + 0.3, row - 0.3, right, row + 0.7)
        if layer == "li":
            self.cut("li", "mcon", "met1", x + 0.45, row + 0.2)
        self.cut("met1", "via1", "met2", x + 0.45, row + 0.2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def guarded(gap=0.0, covers=(1.0,), ring_net="AVSS", signal="IN", wire="li", cover="met2", ground=True, inner=RING):
    """Nfet on signal in its ring, with wires under AVSS by covers"""
    cell = Cell()
    x, y = cell.nfet()
    outer = cell.ring(inner=inner, gap=gap, net=ring_net if ground else None)
    if ring_net != "AVSS" and ground:
        cell.box("met1", 20.0, 0.0, 21.0, 1.0)
        cell.label("met1", "AVSS", 20.5, 0.5)
    rows = [outer[3] + 1.0 + 1.5 * number for number in range(len(covers))]
    top = rows[-1] + 0.4 if rows else outer[3] + 1.0
    cell.box("met1", x - 0.2, y - 0.2, x + 0.2, top)
    cell.label("met1", signal, x, top - 0.2)
    layers = (wire,) * len(covers) if isinstance(wire, str) else wire
    for row, share, layer in zip(rows, covers, layers):
        cell.wire(layer, x, row)
        if share > 0:
            cell.cover(cover, x, row, share)

    # the riser's strip, tied to the ring's met1 on the left
    cell.box("met2", x - 0.5, inner[3], x + 0.5, top + 0.3)
    cell.box("met2", outer[0], inner[3] - 0.5, x + 0.5, inner[3])
    cell.box("met2", outer[0], inner[1], inner[0], inner[3])
    cell.box("via1", outer[0] + 0.075, inner[1] + 0.5, outer[0] + 0.225, inner[1] + 0.65)
    return cell


def nested(ground_inner=True):
    """Guarded cell in a second, larger ring, AVSS on one"""
    cell = guarded(ground=ground_inner)
    cell.ring(inner=(-2.0, -2.0, 4.0, 3.0), net=None if ground_inner else "AVSS")
    if ground_inner:
        # the outer ring on a net of its own
        cell.label("met1", "AVDD", -2.15, 0.5)
    return cell


def beneath(cell, x, row):
    """AVSS poly strip under the wire at row"""
    end = x + WIRE + 0.5
    cell.box("poly", x + 0.3, row - 0.3, end + 0.3, row + 1.2)
    cell.cut("poly", "licon", "li", end, row + 0.95)
    cell.cut("li", "mcon", "met1", end, row + 0.95)
    cell.cut("met1", "via1", "met2", end, row + 0.95)

    # back to the riser's strip, clear of the wire
    cell.box("met2", x + 0.3, row + 0.8, end + 0.17, row + 1.1)
    return cell


def strapped(net="AVSS"):
    """Guarded cell with a bare wire, under supply straps as the channel's grid draws them:
    AVSS met3 over the device, tied to the riser's strip, and a met4 strap of net over the
    device and the wire, tied to the same stack when it is AVSS"""
    cell = guarded(covers=(0.0,))
    x = 1.0
    row = RING[3] + 0.3 + 1.0
    # a stack from the riser's AVSS strip, above the wire
    y = row + 0.7
    cell.cut("met2", "via2", "met3", x, y)
    cell.box("met3", RING[0], RING[1], RING[2], y + 0.17)
    if net == "AVSS":
        cell.cut("met3", "via3", "met4", x, y)
        cell.box("met4", RING[0], RING[1], x + WIRE + 0.5, y + 0.17)
    else:
        cell.box("met4", x - 0.5, row - 0.3, x + WIRE + 0.5, row + 0.7)
        cell.label("met4", net, x + WIRE, row + 0.2)
    return cell


def enclosed(reach=0.0):
    """Nfet with IN within its ring but for reach um"""
    cell = Cell()
    x, y = cell.nfet()
    cell.ring()
    cell.box("met1", x - 0.2, y - 0.25, x + 0.2, RING[3] + reach)
    cell.label("met1", "IN", x, y)
    return cell


def floating():
    """Guarded nfet on G, and an IN label reaching no gate"""
    cell = guarded(signal="G")
    cell.box("met1", 20.0, 0.0, 21.0, 1.0)
    cell.label("met1", "IN", 20.5, 0.5)
    return cell


def two_devices():
    """Two nfets on one IN gate wire, drains apart"""
    cell = guarded()
    x, y = cell.nfet(x=8.0, drain="D2")
    cell.box("met1", 1.0 - 0.2, 1.55 - 0.2, x + 0.2, 1.55 + 0.2)
    return cell


def plate(plane=(0.0, 0.0, 12.0, 12.0), wire=None, wire_net="VBP"):
    """A MiM unit, capm of IN over a met3 bottom plate of PRE, over an AVSS met2 plane.

    plane is the plane's box, or None for no plane (AVSS then labelled on a met1 patch far
    off); wire is the box of a met1 wire of wire_net, or None."""
    cell = Cell("plate")
    cell.box("met3", 2.0, 2.0, 10.0, 10.0)
    cell.label("met3", "PRE", 2.5, 2.5)
    cell.box("capm", 3.0, 3.0, 9.0, 9.0)
    cell.box("via3", 5.9, 5.9, 6.1, 6.1)
    cell.box("met4", 5.5, 5.5, 6.5, 6.5)
    cell.label("met4", "IN", 6.0, 6.0)
    if plane is not None:
        cell.box("met2", *plane)
        cell.label("met2", "AVSS", plane[0] + 0.5, plane[1] + 0.5)
    else:
        cell.box("met1", 30.0, 0.0, 31.0, 1.0)
        cell.label("met1", "AVSS", 30.5, 0.5)
    if wire is not None:
        cell.box("met1", *wire)
        cell.label("met1", wire_net, wire[0] + 0.1, (wire[1] + wire[3]) / 2)
    return cell
