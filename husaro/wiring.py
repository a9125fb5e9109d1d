# ----------------------------------------------------------------
# wiring.py: straps, via arrays and pin labels
# ----------------------------------------------------------------

import math

import klayout.db as db

from husaro import HusaroError
from husaro import tech

# ---------------------------------------------------------------- shapes

def box(left, bottom, right, top):
    return db.DBox(tech.snap(left), tech.snap(bottom), tech.snap(right), tech.snap(top))


def point(x, y):
    return db.DPoint(tech.snap(x), tech.snap(y))


def strap(block, layer, area):
    """A rectangle of metal; refuses one below the layer's width."""
    width = min(area.width(), area.height())
    if width + 1e-9 < tech.WIDTH.get(layer, 0.0):
        raise HusaroError(f"{layer} strap {area} is {width:.3f} um wide, the kit's minimum is {tech.WIDTH[layer]} um")
    block.draw(layer, area)
    return area


# ---------------------------------------------------------------- cuts

def cuts(block, cut, area):
    """As many cuts as fit in area with both metals' enclosures; returns the count.

    The larger enclosure is kept on one pair of opposite sides, which satisfies the
    kit's rule on two adjacent edges.
    """
    size, space, lower, upper = tech.CUT[cut]
    narrow = max(lower[0], upper[0])
    wide = max(lower[1], upper[1])
    pitch = size + space
    best = None
    for margin_x, margin_y in ((narrow, wide), (wide, narrow)):
        inner = wiring_inner(area, margin_x, margin_y)
        if inner.width() < size - 1e-9 or inner.height() < size - 1e-9:
            continue
        columns = math.floor((inner.width() - size) / pitch + 1e-6) + 1
        rows = math.floor((inner.height() - size) / pitch + 1e-6) + 1
        if best is None or columns * rows > best[0] * best[1]:
            best = (columns, rows, inner)
    if best is None:
        raise HusaroError(f"{cut}: area {area} is too small for one cut with its enclosure")
    columns, rows, inner = best
    used_x = (columns - 1) * pitch + size
    used_y = (rows - 1) * pitch + size
    left = tech.snap(inner.left + (inner.width() - used_x) / 2)
    bottom = tech.snap(inner.bottom + (inner.height() - used_y) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            block.draw(cut, box(x, y, x + size, y + size))
    return columns * rows


def wiring_inner(area, margin_x, margin_y):
    return db.DBox(area.left + margin_x, area.bottom + margin_y, area.right - margin_x, area.top - margin_y)


def via_stack(block, area, lower, upper):
    """Metal on every layer from lower to upper over area, with cuts between each pair."""
    order = tech.METALS
    start, stop = order.index(lower), order.index(upper)
    if start >= stop:
        raise HusaroError(f"via stack from {lower} to {upper} goes nowhere")
    for index in range(start, stop + 1):
        block.draw(order[index], area)
    for index in range(start, stop):
        cuts(block, tech.CUTS[order[index]], area)


# ---------------------------------------------------------------- labels

def label(block, layer, text, point):
    """A pin label on metal in the top cell; the point must lie on drawn metal of that layer."""
    if not block.covers(layer, point):
        raise HusaroError(f"label {text} at {point} is not on {layer}")
    block.draw_text(f"{layer}.label", text, point)
