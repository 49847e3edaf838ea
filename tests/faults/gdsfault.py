# Shared parts of the planted layout faults

import sys
from pathlib import Path

import klayout.db as db

# Target
CELL = "khn_lpf"
RESISTOR_CELL = "khn_prres"
RESISTOR_INSTANCE = "XRG"

# Layers and GDS properties
METAL2 = (69, 20)
METAL2_LABEL = (69, 5)
METAL2_PIN = (69, 16)
INSTANCE_NAME_PROPERTY = 61


class Fault:
    """One planted fault, which reads a built GDS, damages one of its cells and writes it back."""

    def __init__(self, name):
        self.name = name

    def report(self, message):
        print(f"{self.name}: {message}", flush=True)

    def fail(self, message):
        print(f"{self.name}: error: {message}", file=sys.stderr, flush=True)
        sys.exit(1)

    def read(self, cell=CELL):
        """The GDS path from the command line, its layout and the named cell in it."""
        if len(sys.argv) != 2:
            self.fail(f"usage: {self.name}.py build/gds/{cell}.gds")
        path = Path(sys.argv[1])
        if not path.is_file():
            self.fail(f"{path} does not exist; build the layouts first")

        self.report(f"reading {path}")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            self.fail(f"cannot read {path}: {error}")
        top = layout.cell(cell)
        if top is None:
            self.fail(f"{path} holds no cell {cell}")
        return path, layout, top

    def write(self, layout, path):
        layout.write(str(path))
        self.report(f"wrote {path}")

    def find_resistor(self, top):
        """The one khn_prres instance named XRG in the top cell."""
        found = [instance for instance in top.each_inst()
                 if instance.cell.name == RESISTOR_CELL
                 and instance.property(INSTANCE_NAME_PROPERTY) == RESISTOR_INSTANCE]
        if len(found) != 1:
            self.fail(f"expected one {RESISTOR_CELL} instance named {RESISTOR_INSTANCE} in {CELL}, "
                      f"found {len(found)}")
        self.report(f"found {RESISTOR_INSTANCE} at {found[0].dcplx_trans}")
        return found[0]

    def pin_box(self, layout, cell, name):
        """The met2 pin shape under a port label of a cell, in that cell's coordinates."""
        label_layer = layout.find_layer(*METAL2_LABEL)
        pin_layer = layout.find_layer(*METAL2_PIN)
        if label_layer is None or pin_layer is None:
            self.fail(f"{cell.name} has no met2 port labels")

        # Take the met2 pin shape under the port label
        labels = cell.shapes(label_layer).each(db.Shapes.STexts)
        points = [db.Point(shape.text.x, shape.text.y) for shape in labels if shape.text_string == name]
        if len(points) != 1:
            self.fail(f"expected one met2 label {name} in {cell.name}, found {len(points)}")
        boxes = [shape.bbox() for shape in cell.shapes(pin_layer).each()
                 if shape.bbox().contains(points[0])]
        if len(boxes) != 1:
            self.fail(f"expected one met2 pin shape under label {name} in {cell.name}, found {len(boxes)}")
        return boxes[0]
