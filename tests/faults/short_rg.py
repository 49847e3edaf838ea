# Deliberate test fault: short across the pseudo-resistor
# This script damages the built khn_lpf GDS in place. It draws a met2 strap over the A and B
# pins of XRG, so the Y and G nets of the integrator become one, and the lvs check must catch it.

import sys
from pathlib import Path

import klayout.db as db

# Target
CELL = "khn_lpf"
RESISTOR_CELL = "khn_prres"
RESISTOR_INSTANCE = "XRG"
Y_PIN = "A"
G_PIN = "B"

# Layers and GDS properties
METAL2 = (69, 20)
METAL2_LABEL = (69, 5)
METAL2_PIN = (69, 16)
INSTANCE_NAME_PROPERTY = 61


def report(message):
    print(f"short_rg: {message}", flush=True)


def fail(message):
    print(f"short_rg: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def find_instance(layout, top):
    found = [instance for instance in top.each_inst()
             if instance.cell.name == RESISTOR_CELL
             and instance.property(INSTANCE_NAME_PROPERTY) == RESISTOR_INSTANCE]
    if len(found) != 1:
        fail(f"expected one {RESISTOR_CELL} instance named {RESISTOR_INSTANCE} in {CELL}, found {len(found)}")
    return found[0]


def pin_box(layout, cell, name):
    label_layer = layout.find_layer(*METAL2_LABEL)
    pin_layer = layout.find_layer(*METAL2_PIN)
    if label_layer is None or pin_layer is None:
        fail(f"{cell.name} has no met2 port labels")

    # Take the met2 pin shape under the port label
    labels = cell.shapes(label_layer).each(db.Shapes.STexts)
    points = [db.Point(shape.text.x, shape.text.y) for shape in labels if shape.text_string == name]
    if len(points) != 1:
        fail(f"expected one met2 label {name} in {cell.name}, found {len(points)}")
    boxes = [shape.bbox() for shape in cell.shapes(pin_layer).each()
             if shape.bbox().contains(points[0])]
    if len(boxes) != 1:
        fail(f"expected one met2 pin shape under label {name} in {cell.name}, found {len(boxes)}")
    return boxes[0]


def main():
    if len(sys.argv) != 2:
        fail("usage: short_rg.py build/gds/khn_lpf.gds")
    path = Path(sys.argv[1])
    if not path.is_file():
        fail(f"{path} does not exist; build the layouts first")

    report(f"reading {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    top = layout.cell(CELL)
    if top is None:
        fail(f"{path} holds no cell {CELL}")
    instance = find_instance(layout, top)
    report(f"found {RESISTOR_INSTANCE} at {instance.dcplx_trans}")

    # Bring the two pins into the top cell
    transform = instance.cplx_trans
    y_box = transform * pin_box(layout, instance.cell, Y_PIN)
    g_box = transform * pin_box(layout, instance.cell, G_PIN)
    strap = y_box + g_box

    # Refuse a strap that would touch any met2 but the Y and G nets
    metal2 = layout.layer(*METAL2)
    nets = db.Region(top.begin_shapes_rec(metal2)).merged()
    touched = nets.interacting(db.Region(strap))
    y_net = touched.interacting(db.Region(y_box))
    g_net = touched.interacting(db.Region(g_box))
    if touched.count() != 2 or y_net.count() != 1 or g_net.count() != 1:
        fail(f"a strap over {strap.to_dtype(layout.dbu)} would not join exactly "
             f"the {Y_PIN} and {G_PIN} met2 nets")

    # Draw the strap in the top cell
    top.shapes(metal2).insert(strap)
    report(f"drew a met2 strap over {strap.to_dtype(layout.dbu)} from {Y_PIN} (Y) to {G_PIN} (G)")
    layout.write(str(path))
    report(f"wrote {path}")


if __name__ == "__main__":
    main()
