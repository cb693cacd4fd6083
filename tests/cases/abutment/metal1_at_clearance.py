# Metal1 stretched to the edge clearance
# source: egret_inv_x1
# expect: clean
#
# The Metal1 shape nearest the left edge outside the rail bands is stretched
# to x = 0.090 um, exactly half of M1.b (0.18 / 2 = 0.090 um).

import pya

EDGE = 0.090
RAILS = [(-0.22, 0.22), (3.56, 4.00)]

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()
dbu = layout.dbu
metal = top.shapes(layout.find_layer(8, 0))

# pick the Metal1 box nearest the left edge that keeps clear of the rails
def clear_of_rails(box):
    return all(box.bottom >= round(high / dbu) or box.top <= round(low / dbu) for low, high in RAILS)

boxes = [s.box for s in metal.each() if s.is_box() and clear_of_rails(s.box)]
if not boxes:
    raise RuntimeError(f"{input}: no Metal1 box outside the rail bands")
nearest = min(boxes, key=lambda box: (box.left, box.bottom))

# stretch it to the new left end
stretch = pya.Box(round(EDGE / dbu), nearest.bottom, nearest.left, nearest.top)
metal.insert(stretch)

layout.write(output)
print(f"{top.name}: Metal1 at y {nearest.bottom * dbu:.3f} to {nearest.top * dbu:.3f} stretched to x {EDGE:.3f}, wrote {output}")
