# ----------------------------------------------------------------
# grid_picture.py: picture of the channel's supply grid
# ----------------------------------------------------------------

# Draws AVDD and AVSS on met3 and met4, as the channel's extraction by
# husaro.checks.guard finds them from the port labels, over the outlines of every
# other net's met3 and met4 and of the MiM plates, and writes a PNG.
#
# Usage: python3 blocks/csa_channel/grid_picture.py GDS PNG

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from husaro import tech  # noqa: E402
from husaro.checks import guard  # noqa: E402

SUPPLIES = {"AVDD": {"met3": "#d03030", "met4": "#f0a030"}, "AVSS": {"met3": "#3050d0", "met4": "#30b0c0"}}
CONTEXT = {"met3": "#b0b0b0", "met4": "#d8d8d8", "capm": "#60a060"}
SIZE = (1400, 1000)


def picture(gds, png):
    nets = guard.Nets.read(gds)
    found = {}
    for text, point, drawn, net in nets.labels():
        if text in SUPPLIES and net is not None:
            found[text] = net
    missing = sorted(set(SUPPLIES) - set(found))
    if missing:
        raise SystemExit(f"grid_picture: no port label of {', '.join(missing)} in {gds}")
    out = db.Layout()
    out.dbu = nets.dbu
    top = out.create_cell("supply_grid")
    styles = []
    number = 1
    for layer, colour in CONTEXT.items():
        region = db.Region(nets.top.begin_shapes_rec(nets.layout.find_layer(*tech.LAYERS[layer])))
        top.shapes(out.layer(number, 0)).insert(region.merged())
        styles.append((number, colour, 1))
        number += 1
    for name, layers in SUPPLIES.items():
        for layer, colour in layers.items():
            region = nets.l2n.shapes_of_net(found[name], nets.layers[layer], True)
            top.shapes(out.layer(number, 0)).insert(region.merged())
            styles.append((number, colour, 0))
            number += 1
    scratch = Path(png).with_suffix(".gds")
    out.write(str(scratch))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(scratch), True)
    view.max_hier()
    by_number = {number: (colour, pattern) for number, colour, pattern in styles}
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current()
        colour, pattern = by_number[properties.source_layer]
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = properties.fill_color
        properties.dither_pattern = pattern
        view.set_layer_properties(entry, properties)
        entry.next()
    view.zoom_fit()
    view.save_image(str(png), *SIZE)
    scratch.unlink()
    print(f"grid_picture: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 blocks/csa_channel/grid_picture.py GDS PNG")
    picture(sys.argv[1], sys.argv[2])
