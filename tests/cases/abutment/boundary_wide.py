# Cell boundary widened by 0.1 um
# source: egret_inv_x1
# expect: width vss_rail vdd_rail nwell
#
# The prBoundary grows on the right from 1.44 um (3 sites) to 1.54 um (3.208
# sites). The rails and the NWell still end at the old edge, so the deck must
# also flag vss_rail, vdd_rail and nwell at the new right edge.

import pya

GROWTH = 0.1

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()

# widen the boundary rectangle
shapes = list(top.shapes(layout.find_layer(189, 4)).each())
if len(shapes) != 1 or not shapes[0].is_box():
    raise RuntimeError(f"{input}: expected one prBoundary rectangle, found {len(shapes)} shapes")
boundary = shapes[0].box
boundary.right += round(GROWTH / layout.dbu)
shapes[0].box = boundary

layout.write(output)
print(f"{top.name}: prBoundary widened to {boundary.width() * layout.dbu:.3f} um, wrote {output}")
