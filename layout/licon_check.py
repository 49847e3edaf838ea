#!/usr/bin/env python3
# Orphan licon1 check

import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the kit
LICON = (66, 44)
BASE_LAYERS = {"poly": (66, 20), "diff": (65, 20), "tap": (65, 44)}

# First record of every GDS stream, HEADER with a two-byte version
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def report(path, message, stream=sys.stdout):
    print(f"licon check: {path}: {message}", file=stream, flush=True)


def read_top(path):
    if not path.is_file():
        raise CheckError("no such file")

    # Refuse other formats, which KLayout would read without a word
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError("not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read the GDS: {error}") from error

    tops = list(layout.top_cells())
    if not tops:
        raise CheckError("the GDS holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"expected one top cell, found {len(tops)}: {names}")
    return layout, tops[0]


def flat_region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def find_orphans(layout, top, uncovered):
    """Each licon1 shape that overlaps the uncovered area, as its cell and its top-level box."""
    orphans = []
    shapes = top.begin_shapes_rec(layout.find_layer(*LICON))
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None:
            piece = db.Region(polygon.transformed(shapes.trans()))
            if not (piece & uncovered).is_empty():
                orphans.append((shapes.cell().name, piece.bbox().to_dtype(layout.dbu)))
        shapes.next()
    return orphans


def check(path):
    layout, top = read_top(path)
    report(path, f"top cell {top.name}")

    # Flatten licon1 and the union of what it may land on
    licons = flat_region(layout, top, LICON)
    if licons.is_empty():
        raise CheckError(f"no licon1 shapes on {LICON[0]}/{LICON[1]}, a wrong layer map or an empty layout")
    base = db.Region()
    for pair in BASE_LAYERS.values():
        base += flat_region(layout, top, pair)
    base.merge()

    # Find the shapes behind any uncovered licon1 area
    uncovered = licons - base
    orphans = []
    if not uncovered.is_empty():
        orphans = find_orphans(layout, top, uncovered)
        if not orphans:
            raise CheckError(f"licon1 over {uncovered.bbox().to_dtype(layout.dbu)} um is uncovered "
                             "but no licon1 shape was found there")

    for cell, box in orphans:
        report(path, f"orphan licon1 in {cell} at {box} um, not fully over poly, diff or tap")
    report(path, f"{licons.count()} licon, {len(orphans)} orphans")
    return 1 if orphans else 0


def main():
    if len(sys.argv) < 2:
        print("usage: licon_check.py GDS [GDS ...]", file=sys.stderr)
        return 2

    # Check every file, and let one that can't be checked fail the run
    status = 0
    for argument in sys.argv[1:]:
        path = Path(argument)
        try:
            status = max(status, check(path))
        except CheckError as error:
            report(path, f"error: {error}", sys.stderr)
            status = 2
        except Exception as error:
            report(path, f"error: the check crashed: {type(error).__name__}: {error}", sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
