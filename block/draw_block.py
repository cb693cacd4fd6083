# Picture of the routed block

import os
import sys

import pya

gds = globals().get("gds")
layers = globals().get("layers")
png = globals().get("png")
width = int(globals().get("width") or 1600)
for name, value in (("gds", gds), ("layers", layers), ("png", png)):
    if not value:
        sys.exit(f"error: -rd {name}=... is missing")
for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"error: {path} does not exist")

# open the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Empty the kit's fill cells in memory, so that the egret cells stand out.
layout = view.active_cellview().layout()
fills = [cell for cell in layout.each_cell() if cell.name.startswith("sg13g2_fill_")]
for cell in fills:
    cell.clear()

# draw the top cell's extent
top = layout.top_cell()
box = top.dbbox()
if box.empty():
    sys.exit(f"error: {gds} has an empty top cell")
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"wrote {png}: {top.name}, {box.width():.2f} by {box.height():.2f} um, {width} by {height} pixels, "
      f"{', '.join(cell.name for cell in fills) or 'no fill cell'} emptied")
