# Deliberate test fault: opened integrator net
# This script damages the built khn_lpf GDS in place. It cuts the met2 wire that leaves the B pin
# of XRG for the G track, so RG is no longer joined to the capacitors, and the lvs check must catch it.

import sys
from pathlib import Path

import klayout.db as db

# Target
CELL = "khn_lpf"
RESISTOR_CELL = "khn_prres"
RESISTOR_INSTANCE = "XRG"
G_PIN = "B"

# Cut length (um) along the wire, just outside XRG
# It is kept over the 0.14 um met2 spacing, so that the cut ends leave no DRC error
# and only lvs sees the fault.
CUT_LENGTH = 0.3

# Layers and GDS properties
METAL2 = (69, 20)
METAL2_LABEL = (69, 5)
METAL2_PIN = (69, 16)
INSTANCE_NAME_PROPERTY = 61


def report(message):
    print(f"open_g: {message}", flush=True)


def fail(message):
    print(f"open_g: error: {message}", file=sys.stderr, flush=True)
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
        fail("usage: open_g.py build/gds/khn_lpf.gds")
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

    # Find the top-cell wire on the G pin
    metal2 = layout.layer(*METAL2)
    g_box = instance.cplx_trans * pin_box(layout, instance.cell, G_PIN)
    wire = db.Region(top.shapes(metal2)).merged().interacting(db.Region(g_box))
    if wire.is_empty():
        fail(f"no top-cell met2 wire leaves the {G_PIN} pin of {RESISTOR_INSTANCE}")

    # Cut the wire where it leaves the outline of XRG
    outline = db.Region(instance.bbox())
    length = int(round(CUT_LENGTH / layout.dbu))
    cut = wire & (db.Region(instance.bbox().enlarged(length, length)) - outline)
    if cut.is_empty():
        fail(f"the wire on the {G_PIN} pin does not leave the outline of {RESISTOR_INSTANCE}")
    shapes = top.shapes(metal2)
    for shape in [shape for shape in shapes.each() if not (db.Region(shape.polygon) & cut).is_empty()]:
        pieces = db.Region(shape.polygon) - cut
        shapes.erase(shape)
        shapes.insert(pieces)
    report(f"cut met2 over {cut.bbox().to_dtype(layout.dbu)} on the wire from {G_PIN} (G) to the capacitors")

    # Check that no top-cell met2 still leads from the pin out of XRG
    left = db.Region(shapes).merged().interacting(db.Region(g_box)) - outline
    if not left.is_empty():
        fail(f"met2 over {left.bbox().to_dtype(layout.dbu)} still joins the {G_PIN} pin to the top cell")
    layout.write(str(path))
    report(f"wrote {path}")


if __name__ == "__main__":
    main()
