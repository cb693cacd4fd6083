# Layout edits for the copied cells

import pya

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)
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


def boxes_on(layout, top, layer, span=None):
    """Shapes of one layer, or those whose y span is exactly span (um); each must be a box."""
    index = layout.find_layer(*layer)
    shapes = [] if index is None else [s for s in top.shapes(index).each() if not s.is_text()]
    if span is not None:
        low, high = (round(value / layout.dbu) for value in span)
        shapes = [s for s in shapes if s.bbox().bottom == low and s.bbox().top == high]
    if any(not s.is_box() for s in shapes):
        raise RuntimeError(f"{top.name}: layer {layer[0]}/{layer[1]} holds a shape that is no box")
    return shapes


def move_edges(source, target, layers, sides, shift, span=None):
    """Moves the given sides of the one box on each layer (with that y span, if given) by shift um."""
    layout, top = open_layout(source)
    step = round(shift / layout.dbu)

    # move the sides of each layer's box
    for layer in layers:
        shapes = boxes_on(layout, top, layer, span)
        if len(shapes) != 1:
            raise RuntimeError(f"{top.name}: expected one box on {layer[0]}/{layer[1]} with y span {span}, found {len(shapes)}")
        box = shapes[0].box
        for side in sides:
            setattr(box, side, getattr(box, side) + step)
        shapes[0].box = box
        print(f"{top.name}: {' and '.join(sides)} of the {layer[0]}/{layer[1]} box moved by {shift:+.3f} um, now {box.to_dtype(layout.dbu)}")

    layout.write(target)
    print(f"wrote {target}")


def stretch_right(source, target, growth):
    """Moves the right edge of the cell out by growth um, with every box that reaches it."""
    layout, top = open_layout(source)
    boundary = boxes_on(layout, top, BOUNDARY)
    if len(boundary) != 1:
        raise RuntimeError(f"{top.name}: expected one prBoundary box, found {len(boundary)}")
    edge = boundary[0].box.right
    step = round(growth / layout.dbu)

    # stretch the boundary, rails, taps, implants and NWell
    stretched = 0
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() or shape.bbox().right < edge:
                continue
            if not shape.is_box():
                raise RuntimeError(f"{top.name}: a shape that is no box reaches the right edge on layer {layout.get_info(index)}")
            box = shape.box
            box.right += step
            shape.box = box
            stretched += 1

    layout.write(target)
    width = (edge + step) * layout.dbu
    print(f"{top.name}: {stretched} boxes stretched by {growth:.3f} um, cell now {width:.3f} um wide, wrote {target}")


def split_box(source, target, layer, span, cut, gap):
    """Cuts the one box of a layer with that y span at x = cut, leaving a gap of gap um."""
    layout, top = open_layout(source)
    shapes = boxes_on(layout, top, layer, span)
    if len(shapes) != 1:
        raise RuntimeError(f"{top.name}: expected one box on {layer[0]}/{layer[1]} with y span {span}, found {len(shapes)}")

    # replace the box by its two sides of the cut
    box = shapes[0].box
    left_end = round(cut / layout.dbu)
    right_start = left_end + round(gap / layout.dbu)
    top.shapes(layout.find_layer(*layer)).erase(shapes[0])
    top.shapes(layout.find_layer(*layer)).insert(pya.Box(box.left, box.bottom, left_end, box.top))
    top.shapes(layout.find_layer(*layer)).insert(pya.Box(right_start, box.bottom, box.right, box.top))

    layout.write(target)
    print(f"{top.name}: {layer[0]}/{layer[1]} box cut at x {cut:.3f} um with a {gap:.3f} um gap, wrote {target}")


def add_box(source, target, layer, corners):
    """Adds one box, given as (left, bottom, right, top) in um, on a layer."""
    layout, top = open_layout(source)
    box = pya.DBox(*corners).to_itype(layout.dbu)
    top.shapes(layout.layer(*layer)).insert(box)

    layout.write(target)
    print(f"{top.name}: box {box.to_dtype(layout.dbu)} added on {layer[0]}/{layer[1]}, wrote {target}")


def add_label(source, target, layer, name, point):
    """Adds one label at point (x, y) in um on a layer."""
    layout, top = open_layout(source)
    x, y = (round(value / layout.dbu) for value in point)
    top.shapes(layout.layer(*layer)).insert(pya.Text(name, pya.Trans(x, y)))

    layout.write(target)
    print(f"{top.name}: label {name} added at {point} on {layer[0]}/{layer[1]}, wrote {target}")
