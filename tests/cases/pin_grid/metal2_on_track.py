# Metal2 pin strap added on a track
# source: egret_inv_x1
# expect: clean
#
# A labelled Metal2 pin, 0.20 um wide (M2.a) from y 0.43 to 3.35 um (the bias
# pin band), is centred on the track at x = 0.96.

import pya

NAME = "VBIAS"
CENTRE = 0.96
WIDTH = 0.20
BOTTOM = 0.43
TOP = 3.35

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()
dbu = layout.dbu

# add the strap on Metal2 and its pin layer, with a label
strap = pya.DBox(CENTRE - WIDTH / 2, BOTTOM, CENTRE + WIDTH / 2, TOP).to_itype(dbu)
for datatype in (0, 2):
    top.shapes(layout.layer(10, datatype)).insert(strap)
top.shapes(layout.layer(10, 25)).insert(pya.Text(NAME, pya.Trans(strap.center())))

layout.write(output)
print(f"{top.name}: Metal2 pin {NAME} added at x {strap.left * dbu:.3f} to {strap.right * dbu:.3f}, wrote {output}")
