# Deliberate test fault: opened integrator net
# This script damages the built khn_lpf GDS in place. It cuts the met2 wire that leaves the B pin
# of XRG for the G track, so RG is no longer joined to the capacitors, and the lvs check must catch it.

import klayout.db as db

from gdsfault import METAL2, RESISTOR_INSTANCE, Fault

G_PIN = "B"

# Cut length (um) along the wire, just outside XRG
# It is kept over the 0.14 um met2 spacing, so that the cut ends leave no DRC error
# and only lvs sees the fault.
CUT_LENGTH = 0.3

fault = Fault("open_g")


def main():
    path, layout, top = fault.read()
    instance = fault.find_resistor(top)

    # Find the top-cell wire on the G pin
    metal2 = layout.layer(*METAL2)
    g_box = instance.cplx_trans * fault.pin_box(layout, instance.cell, G_PIN)
    wire = db.Region(top.shapes(metal2)).merged().interacting(db.Region(g_box))
    if wire.is_empty():
        fault.fail(f"no top-cell met2 wire leaves the {G_PIN} pin of {RESISTOR_INSTANCE}")

    # Cut the wire where it leaves the outline of XRG
    outline = db.Region(instance.bbox())
    length = int(round(CUT_LENGTH / layout.dbu))
    cut = wire & (db.Region(instance.bbox().enlarged(length, length)) - outline)
    if cut.is_empty():
        fault.fail(f"the wire on the {G_PIN} pin does not leave the outline of {RESISTOR_INSTANCE}")
    shapes = top.shapes(metal2)
    for shape in [shape for shape in shapes.each() if not (db.Region(shape.polygon) & cut).is_empty()]:
        pieces = db.Region(shape.polygon) - cut
        shapes.erase(shape)
        shapes.insert(pieces)
    fault.report(f"cut met2 over {cut.bbox().to_dtype(layout.dbu)} on the wire from {G_PIN} (G) to the capacitors")

    # Check that no top-cell met2 still leads from the pin out of XRG
    left = db.Region(shapes).merged().interacting(db.Region(g_box)) - outline
    if not left.is_empty():
        fault.fail(f"met2 over {left.bbox().to_dtype(layout.dbu)} still joins the {G_PIN} pin to the top cell")
    fault.write(layout, path)


if __name__ == "__main__":
    main()
