# NWell pulled 0.05 um in on the left side
# source: egret_inv_x1
# expect: nwell
#
# The NWell reaches 0.24 um past the left edge in the template. Here it ends
# 0.19 um past it, so 0.05 um of the template NWell is missing.

import pya

PULL = 0.05

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()

# move the left end of the NWell box
shapes = [s for s in top.shapes(layout.find_layer(31, 0)).each() if s.is_box() and s.box.left < 0]
if len(shapes) != 1:
    raise RuntimeError(f"{input}: expected one NWell box across the left edge, found {len(shapes)}")
box = shapes[0].box
box.left += round(PULL / layout.dbu)
shapes[0].box = box

layout.write(output)
print(f"{top.name}: NWell now starts at x {box.left * layout.dbu:.3f}, wrote {output}")
