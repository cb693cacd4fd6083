# Layout edits for the copied cells

import pya

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
RAILS = [(-0.22, 0.22), (3.56, 4.00)]


def open_layout(path):
    layout = pya.Layout()
    layout.read(path)
    return layout, layout.top_cell()


def pin_under_label(layout, top, name):
    """Merged Metal1 pin shape under the one label of that name, and the label."""
    labels = [s for s in top.shapes(layout.find_layer(*METAL1_TEXT)).each() if s.is_text() and s.text.string == name]
    if len(labels) != 1:
        raise RuntimeError(f"{top.name}: expected one label {name}, found {len(labels)}")
    point = labels[0].text.trans.disp.to_p()
    pins = [p for p in pya.Region(top.shapes(layout.find_layer(*METAL1_PIN))).merged().each() if p.inside(point)]
    if not pins:
        raise RuntimeError(f"{top.name}: no Metal1 pin under label {name}")
    return pya.Region(pins[0]), labels[0]


def move_pin(source, target, name, shift):
    """Moves a Metal1 pin, its Metal1 and its label along x by shift um."""
    layout, top = open_layout(source)
    pin, label = pin_under_label(layout, top, name)

    # move every shape that lies inside the pin
    step = pya.Trans(round(shift / layout.dbu), 0)
    moved = 0
    for layer in (METAL1, METAL1_PIN):
        for shape in list(top.shapes(layout.find_layer(*layer)).each()):
            if shape.is_text() or not (pya.Region(shape.polygon) - pin).is_empty():
                continue
            shape.transform(step)
            moved += 1
    label.transform(step)

    layout.write(target)
    print(f"pin {name} of {top.name}: {moved} shapes moved by {shift:+.3f} um, wrote {target}")


def replace_pin(source, target, name, width, height, centre):
    """Replaces the pin shapes of a Metal1 pin by one rectangle."""
    layout, top = open_layout(source)
    pin, label = pin_under_label(layout, top, name)
    pin_shapes = top.shapes(layout.find_layer(*METAL1_PIN))

    # erase the old pin shapes
    removed = 0
    for shape in list(pin_shapes.each()):
        if not shape.is_text() and (pya.Region(shape.polygon) - pin).is_empty():
            pin_shapes.erase(shape)
            removed += 1

    # insert the rectangle, which must still hold the label
    x, y = centre
    rectangle = pya.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2).to_itype(layout.dbu)
    pin_shapes.insert(rectangle)
    if not rectangle.contains(label.text.trans.disp.to_p()):
        raise RuntimeError(f"{top.name}: label {name} falls outside the new pin rectangle")

    layout.write(target)
    size = f"{rectangle.width() * layout.dbu:.3f} x {rectangle.height() * layout.dbu:.3f} um"
    print(f"pin {name} of {top.name}: {removed} pin shapes replaced by {size}, wrote {target}")


def add_metal2_pin(source, target, name, centre, width, bottom, top_edge):
    """Adds a labelled Metal2 pin strap centred at x = centre."""
    layout, top = open_layout(source)
    strap = pya.DBox(centre - width / 2, bottom, centre + width / 2, top_edge).to_itype(layout.dbu)
    for datatype in (0, 2):
        top.shapes(layout.layer(10, datatype)).insert(strap)
    top.shapes(layout.layer(10, 25)).insert(pya.Text(name, pya.Trans(strap.center())))

    layout.write(target)
    print(f"{top.name}: Metal2 pin {name} added at x {strap.left * layout.dbu:.3f} to {strap.right * layout.dbu:.3f}, wrote {target}")


def stretch_metal1_left(source, target, edge):
    """Stretches the Metal1 box nearest the left edge, outside the rail bands, to x = edge."""
    layout, top = open_layout(source)
    dbu = layout.dbu
    metal = top.shapes(layout.find_layer(*METAL1))

    # pick the box nearest the left edge that keeps clear of the rails
    def clear_of_rails(box):
        return all(box.bottom >= round(high / dbu) or box.top <= round(low / dbu) for low, high in RAILS)

    boxes = [s.box for s in metal.each() if s.is_box() and clear_of_rails(s.box)]
    if not boxes:
        raise RuntimeError(f"{top.name}: no Metal1 box outside the rail bands")
    nearest = min(boxes, key=lambda box: (box.left, box.bottom))

    # add the stretch as a box of its own
    metal.insert(pya.Box(round(edge / dbu), nearest.bottom, nearest.left, nearest.top))

    layout.write(target)
    print(f"{top.name}: Metal1 at y {nearest.bottom * dbu:.3f} to {nearest.top * dbu:.3f} stretched to x {edge:.3f}, wrote {target}")
