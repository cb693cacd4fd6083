# VSS rail 5 nm narrow
# source: egret_inv_x1
# expect: vss_rail
#
# The top edge of the VSS rail (Metal1 and its pin shape) moves down from
# y = 0.220 to 0.215 um, so a 5 nm strip of the rail band lacks Metal1 wherever
# no other Metal1 joins the rail.

import pya

RAIL = (-0.22, 0.22)
NARROWING = 0.005

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()
dbu = layout.dbu
bottom, rail_top = (round(value / dbu) for value in RAIL)

# lower the top edge of the rail boxes
changed = 0
for datatype in (0, 2):
    for shape in list(top.shapes(layout.find_layer(8, datatype)).each()):
        if shape.is_box() and shape.box.bottom == bottom and shape.box.top == rail_top:
            box = shape.box
            box.top -= round(NARROWING / dbu)
            shape.box = box
            changed += 1
if changed == 0:
    raise RuntimeError(f"{input}: no VSS rail box from y {RAIL[0]} to {RAIL[1]}")

layout.write(output)
print(f"{top.name}: {changed} VSS rail boxes narrowed by {NARROWING:.3f} um, wrote {output}")
