# Deliberate test fault: met2 spacing cut
# This script damages the built khn_lpf GDS in place. It moves the met2 strap of the VBN port toward
# its nearest neighbour on another net, closer than the met2 spacing rule but still apart and still on
# its own pin, so the drc check must catch it while lvs sees the same nets.

import klayout.db as db

from gdsfault import CELL, METAL2, METAL2_LABEL, METAL2_PIN, Fault

PORT = "VBN"

# Spacings (um)
METAL2_SPACE = 0.14
TARGET_GAP = 0.10
SEARCH_DISTANCE = 1.0

# Vias that may touch a met2 strap
VIA_LAYERS = [(68, 44), (69, 44)]

fault = Fault("spacing_cut")


def find_strap(layout, top):
    label_layer = layout.find_layer(*METAL2_LABEL)
    if label_layer is None:
        fault.fail(f"{CELL} has no met2 port labels")
    labels = [shape for shape in top.shapes(label_layer).each(db.Shapes.STexts) if shape.text_string == PORT]
    if len(labels) != 1:
        fault.fail(f"expected one met2 label {PORT} in {CELL}, found {len(labels)}")
    point = db.Point(labels[0].text.x, labels[0].text.y)
    metal2 = layout.layer(*METAL2)
    straps = [shape for shape in top.shapes(metal2).each() if shape.bbox().contains(point)]
    if len(straps) != 1 or not straps[0].is_box():
        fault.fail(f"expected one met2 box under the {PORT} label, found {len(straps)} shapes")
    return straps[0]


def nearest_gap(others, box, step):
    # Clip the other nets to a band beside the box and measure to the closest piece
    if step.y > 0:
        band = db.Box(box.left, box.top, box.right, box.top + step.y)
    elif step.y < 0:
        band = db.Box(box.left, box.bottom + step.y, box.right, box.bottom)
    elif step.x > 0:
        band = db.Box(box.right, box.bottom, box.right + step.x, box.top)
    else:
        band = db.Box(box.left + step.x, box.bottom, box.left, box.top)
    pieces = others & db.Region(band)
    if pieces.is_empty():
        return None
    if step.y > 0:
        return min(piece.bbox().bottom for piece in pieces.each()) - box.top
    if step.y < 0:
        return box.bottom - max(piece.bbox().top for piece in pieces.each())
    if step.x > 0:
        return min(piece.bbox().left for piece in pieces.each()) - box.right
    return box.left - max(piece.bbox().right for piece in pieces.each())


def main():
    path, layout, top = fault.read()
    metal2 = layout.layer(*METAL2)
    strap = find_strap(layout, top)
    box = strap.box
    fault.report(f"found the {PORT} strap at {box.to_dtype(layout.dbu)}")

    # Refuse a strap with vias, whose enclosure a move would break
    for via in VIA_LAYERS:
        layer = layout.find_layer(*via)
        if layer is None:
            continue
        if not db.Region(top.begin_shapes_rec(layer)).interacting(db.Region(box)).is_empty():
            fault.fail(f"the {PORT} strap carries vias on {via[0]}/{via[1]}")

    # Collect every other met2 shape of the flattened cell
    rest = db.Region()
    shapes = top.begin_shapes_rec(metal2)
    while not shapes.at_end():
        if not (shapes.cell().cell_index() == top.cell_index() and shapes.shape() == strap):
            rest.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    rest.merge()
    own = rest.interacting(db.Region(box))
    others = rest.not_interacting(db.Region(box))

    # Find the closest neighbour across the strap
    search = int(round(SEARCH_DISTANCE / layout.dbu))
    if box.width() >= box.height():
        steps = [db.Vector(0, search), db.Vector(0, -search)]
    else:
        steps = [db.Vector(search, 0), db.Vector(-search, 0)]
    gaps = [(gap, step) for step in steps if (gap := nearest_gap(others, box, step)) is not None]
    if not gaps:
        fault.fail(f"no met2 of another net lies within {SEARCH_DISTANCE} um across the {PORT} strap")
    gap, step = min(gaps, key=lambda pair: pair[0])
    target = int(round(TARGET_GAP / layout.dbu))
    if gap * layout.dbu < METAL2_SPACE or gap <= target:
        fault.fail(f"the {PORT} strap is {gap * layout.dbu:.3f} um from its neighbour already")
    distance = gap - target
    shift = db.Vector((step.x > 0) - (step.x < 0), (step.y > 0) - (step.y < 0)) * distance
    moved = box.moved(shift)

    # Keep the same nets, so that lvs sees no short and no open
    if not others.interacting(db.Region(moved)).is_empty():
        fault.fail(f"the moved {PORT} strap would touch another net")
    if own.interacting(db.Region(moved)).count() != own.count():
        fault.fail(f"the moved {PORT} strap would leave its own net")

    # Move the strap with its pin shape and label
    top.shapes(metal2).replace(strap, moved)
    for layer_pair in (METAL2_PIN, METAL2_LABEL):
        layer = layout.find_layer(*layer_pair)
        if layer is None:
            continue
        for shape in [shape for shape in top.shapes(layer).each() if shape.bbox().inside(box)]:
            shape.transform(db.Trans(shift))
    fault.report(f"moved the {PORT} strap by {shift.to_dtype(layout.dbu)} to {moved.to_dtype(layout.dbu)}, "
           f"{TARGET_GAP} um from the next net against a {METAL2_SPACE} um rule")
    fault.write(layout, path)


if __name__ == "__main__":
    main()
