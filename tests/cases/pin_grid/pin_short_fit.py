# Metal1 pin cut 5 nm short of one Via1 with its enclosure
# source: egret_inv_x1
# expect: metal1_no_access
#
# The pin shapes of A are replaced by one rectangle x 0.375 to 0.580 and 0.29 um
# high, 5 nm narrower than a Via1 with its enclosure (0.21 by 0.29 um). No
# Via1 fits in either orientation, so the deck reports offset none.

import pya

PIN = "A"
WIDTH = 0.205
HEIGHT = 0.29
CENTRE = (0.4775, 1.685)

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()
pin_layer = layout.find_layer(8, 2)
text_layer = layout.find_layer(8, 25)

# find the pin under its label
labels = [s for s in top.shapes(text_layer).each() if s.is_text() and s.text.string == PIN]
if len(labels) != 1:
    raise RuntimeError(f"{input}: expected one label {PIN}, found {len(labels)}")
point = labels[0].text.trans.disp.to_p()
pins = [p for p in pya.Region(top.shapes(pin_layer)).merged().each() if p.inside(point)]
if not pins:
    raise RuntimeError(f"{input}: no Metal1 pin under label {PIN}")
pin = pya.Region(pins[0])

# replace its pin shapes by one rectangle
removed = 0
for shape in list(top.shapes(pin_layer).each()):
    if not shape.is_text() and (pya.Region(shape.polygon) - pin).is_empty():
        top.shapes(pin_layer).erase(shape)
        removed += 1
x, y = CENTRE
rectangle = pya.DBox(x - WIDTH / 2, y - HEIGHT / 2, x + WIDTH / 2, y + HEIGHT / 2).to_itype(layout.dbu)
top.shapes(pin_layer).insert(rectangle)
if not rectangle.contains(labels[0].text.trans.disp.to_p()):
    raise RuntimeError(f"{input}: label {PIN} falls outside the new pin rectangle")

layout.write(output)
print(f"pin {PIN} of {top.name}: {removed} pin shapes replaced by {rectangle.width() * layout.dbu:.3f} x {rectangle.height() * layout.dbu:.3f} um, wrote {output}")
