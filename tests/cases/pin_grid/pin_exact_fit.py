# Metal1 pin cut to exactly one Via1 with its enclosure
# source: egret_inv_x1
# expect: clean
#
# The pin shapes of A are replaced by one rectangle 0.19 + 2 x 0.01 = 0.21 um
# wide and 0.19 + 2 x 0.05 = 0.29 um high, centred on the track at x = 0.48.
# The only legal Via1 centre is the rectangle's centre, on the track.

import pya

PIN = "A"
WIDTH = 0.21
HEIGHT = 0.29
CENTRE = (0.48, 1.685)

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
