# Metal1 pin moved 5 nm past its last access point
# source: egret_inv_x1
# expect: metal1_no_access
#
# The legal Via1 centres of pin A span x 0.465 to 0.480 in the top part of the
# pin, so a shift to the right keeps the track at x = 0.480 up to 0.015 um.
# At 0.020 um the range is 0.485 to 0.500, and the deck reports offset 0.005.

import pya

PIN = "A"
SHIFT = 0.02

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()
metal = layout.find_layer(8, 0)
pin_layer = layout.find_layer(8, 2)
text_layer = layout.find_layer(8, 25)

# find the pin under its label
labels = [s for s in top.shapes(text_layer).each() if s.is_text() and s.text.string == PIN]
if len(labels) != 1:
    raise RuntimeError(f"{input}: expected one label {PIN}, found {len(labels)}")
label = labels[0]
point = label.text.trans.disp.to_p()
pins = [p for p in pya.Region(top.shapes(pin_layer)).merged().each() if p.inside(point)]
if not pins:
    raise RuntimeError(f"{input}: no Metal1 pin under label {PIN}")
pin = pya.Region(pins[0])

# move the pin's Metal1, pin shapes and label
shift = pya.Trans(round(SHIFT / layout.dbu), 0)
moved = 0
for layer in (metal, pin_layer):
    for shape in list(top.shapes(layer).each()):
        if shape.is_text() or not (pya.Region(shape.polygon) - pin).is_empty():
            continue
        shape.transform(shift)
        moved += 1
label.transform(shift)

layout.write(output)
print(f"pin {PIN} of {top.name}: {moved} shapes moved by {SHIFT:+.3f} um, wrote {output}")
