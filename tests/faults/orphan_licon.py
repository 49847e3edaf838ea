# Deliberate test fault: orphan licon1 over field oxide
# This script damages a built GDS that holds khn_prres in place. It deletes the poly of one PMOS dummy,
# which leaves the dummy's gate contact over field oxide. Neither DRC deck flags that, so the
# licon check must catch it.

import klayout.db as db

from gdsfault import RESISTOR_CELL, Fault

# Layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LOCAL_INTERCONNECT = (67, 20)
MCON = (67, 44)
METAL1 = (68, 20)
VIA = (68, 44)
METAL2 = (69, 20)

fault = Fault("orphan_licon")


def flat(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        fault.fail(f"{RESISTOR_CELL} has no {pair[0]}/{pair[1]} layer")
    return db.Region(cell.begin_shapes_rec(index))


def connect_nets(layout, cell):
    """Nets of the cell from source and drain up to met2, with gates cut out of the diffusion."""
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {pair: nets.make_layer(layout.find_layer(*pair), f"{pair[0]}_{pair[1]}")
              for pair in (DIFF, TAP, POLY, LICON, LOCAL_INTERCONNECT, MCON, METAL1, VIA, METAL2)}
    source_drain = layers[DIFF] - layers[POLY]
    nets.register(source_drain, "source_drain")
    stack = [layers[LICON], layers[LOCAL_INTERCONNECT], layers[MCON], layers[METAL1], layers[VIA], layers[METAL2]]
    for layer in [source_drain, layers[TAP], layers[POLY]] + stack:
        nets.connect(layer)
    for layer in (source_drain, layers[TAP], layers[POLY]):
        nets.connect(layer, layers[LICON])
    for lower, upper in zip(stack, stack[1:]):
        nets.connect(lower, upper)
    nets.extract_netlist()
    return nets, layers[POLY], source_drain


def probe(nets, layer, polygon):
    point = polygon.bbox().center()
    if not polygon.inside(point):
        fault.fail(f"the centre of {polygon} lies outside it, so its net can't be probed")
    net = nets.probe_net(layer, point)
    if net is None:
        fault.fail(f"no net at {point} on {polygon}")
    return net.cluster_id


def find_dummies(layout, cell):
    """The poly islands of PMOS dummies, whose single gate and both sides are on one net."""
    poly = flat(layout, cell, POLY).merged()
    diff = flat(layout, cell, DIFF)
    nwell = flat(layout, cell, NWELL)
    source_drain = diff - poly
    nets, poly_layer, source_drain_layer = connect_nets(layout, cell)

    dummies = []
    for island in poly.each():
        gates = (db.Region(island) & diff).merged()
        if gates.count() != 1 or gates.inside(nwell).is_empty():
            continue
        sides = source_drain.interacting(gates)
        if sides.count() != 2:
            continue
        gate_net = probe(nets, poly_layer, island)
        if all(probe(nets, source_drain_layer, side) == gate_net for side in sides.each()):
            dummies.append(island)
    return dummies


def find_orphans(layout, cell):
    base = (flat(layout, cell, POLY) + flat(layout, cell, DIFF) + flat(layout, cell, TAP)).merged()
    licons = flat(layout, cell, LICON)
    return licons.overlapping(licons - base)


def main():
    path, layout, cell = fault.read(RESISTOR_CELL)

    # Pick the leftmost PMOS dummy, which the generator draws at the end of the pMOS divider row.
    # A dummy is found by its tied terminals rather than by its place, so that a change of
    # the floor plan can't make the fault delete a working device.
    dummies = find_dummies(layout, cell)
    if not dummies:
        fault.fail(f"found no PMOS dummy with gate, source and drain on one net in {RESISTOR_CELL}")
    island = min(dummies, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    fault.report(f"found {len(dummies)} PMOS dummies, taking the one with poly over "
                 f"{island.bbox().to_dtype(layout.dbu)} um")

    # Delete the cell's own poly shapes of that island
    before = find_orphans(layout, cell)
    poly_layer = layout.find_layer(*POLY)
    shapes = cell.shapes(poly_layer)
    doomed = [shape for shape in shapes.each() if not (db.Region(shape.polygon) & db.Region(island)).is_empty()]
    if not doomed:
        fault.fail(f"the poly over {island.bbox().to_dtype(layout.dbu)} um is not drawn in {RESISTOR_CELL} itself")
    for shape in doomed:
        fault.report(f"removed poly {shape.bbox().to_dtype(layout.dbu)} um")
        shapes.erase(shape)

    # Check that the removal left new licon1 over field oxide
    orphans = find_orphans(layout, cell) - before
    if orphans.is_empty():
        fault.fail("the removal left no new licon1 outside poly, diff and tap")
    for orphan in orphans.each():
        fault.report(f"left licon1 {orphan.bbox().to_dtype(layout.dbu)} um over field oxide")
    fault.write(layout, path)


if __name__ == "__main__":
    main()
