# Boundary drawn as two boxes of the row height
# source: egret_inv_x1
# expect: clean
#
# The prBoundary is cut at y = 1.89 um into two boxes that meet. Merged, they
# run from y = 0 to exactly the row height (3.78 um).

import pya

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()
shapes = [s for s in top.shapes(layout.find_layer(189, 4)).each()]
if len(shapes) != 1 or not shapes[0].is_box():
    raise RuntimeError(f"{input}: expected one prBoundary box, found {len(shapes)} shapes")

# replace the boundary by its lower and upper half
box = shapes[0].box
cut = round(1.89 / layout.dbu)
top.shapes(layout.find_layer(189, 4)).erase(shapes[0])
top.shapes(layout.find_layer(189, 4)).insert(pya.Box(box.left, box.bottom, box.right, cut))
top.shapes(layout.find_layer(189, 4)).insert(pya.Box(box.left, cut, box.right, box.top))

layout.write(output)
print(f"{top.name}: prBoundary cut at y 1.890 um into two boxes, wrote {output}")
