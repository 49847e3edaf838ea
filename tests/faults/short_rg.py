# Deliberate test fault: short across the pseudo-resistor
# This script damages the built khn_lpf GDS in place. It draws a met2 strap over the A and B
# pins of XRG, so the Y and G nets of the integrator become one, and the lvs check must catch it.

import klayout.db as db

from gdsfault import METAL2, Fault

Y_PIN = "A"
G_PIN = "B"

fault = Fault("short_rg")


def main():
    path, layout, top = fault.read()
    instance = fault.find_resistor(top)

    # Bring the two pins into the top cell
    transform = instance.cplx_trans
    y_box = transform * fault.pin_box(layout, instance.cell, Y_PIN)
    g_box = transform * fault.pin_box(layout, instance.cell, G_PIN)
    strap = y_box + g_box

    # Refuse a strap that would touch any met2 but the Y and G nets
    metal2 = layout.layer(*METAL2)
    nets = db.Region(top.begin_shapes_rec(metal2)).merged()
    touched = nets.interacting(db.Region(strap))
    y_net = touched.interacting(db.Region(y_box))
    g_net = touched.interacting(db.Region(g_box))
    if touched.count() != 2 or y_net.count() != 1 or g_net.count() != 1:
        fault.fail(f"a strap over {strap.to_dtype(layout.dbu)} would not join exactly "
             f"the {Y_PIN} and {G_PIN} met2 nets")

    # Draw the strap in the top cell
    top.shapes(metal2).insert(strap)
    fault.report(f"drew a met2 strap over {strap.to_dtype(layout.dbu)} from {Y_PIN} (Y) to {G_PIN} (G)")
    fault.write(layout, path)


if __name__ == "__main__":
    main()
