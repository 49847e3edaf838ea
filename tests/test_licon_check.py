"""Orphan licon1 check"""

import json
import logging
import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "licon_check.py"
FAULT = ROOT / "tests" / "faults" / "orphan_licon.py"
BUILT = ROOT / "build" / "gds"
DEFAULT_PYTHON = "/opt/eda/bin/python3"
TIMEOUT = 120

# Layers
POLY = (66, 20)
DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LICON_SIZE = 0.17

# Draw cells of boxes and instances with klayout.db, from a plan given as JSON on stdin
DRAW = """
import json, sys
import klayout.db as db
plan = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cells = {name: layout.create_cell(name) for name in plan["cells"]}
for name, content in plan["cells"].items():
    for layer, datatype, x1, y1, x2, y2 in content.get("boxes", []):
        cells[name].shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    for child, rotation, x, y in content.get("instances", []):
        trans = db.DTrans(rotation, False, x, y)
        cells[name].insert(db.DCellInstArray(cells[child].cell_index(), trans))
layout.write(plan["path"])
"""

ORPHAN = re.compile(r"^licon check: (.+): orphan licon1 in (\S+) at \(([^,]+),([^;]+);([^,]+),([^)]+)\) um")
SUMMARY = re.compile(r"^licon check: (.+): (\d+) licon, (\d+) orphans$")
LEFT = re.compile(r"^orphan_licon: left licon1 \(([^,]+),([^;]+);([^,]+),([^)]+)\) um")


@pytest.fixture(scope="module")
def python():
    interpreter = os.environ.get("PYTHON_EXE") or DEFAULT_PYTHON
    try:
        found = subprocess.run([interpreter, "-c", "import klayout.db"], capture_output=True, text=True,
                               timeout=TIMEOUT)
    except OSError as error:
        pytest.fail(f"cannot run {interpreter} ({error}), set PYTHON_EXE to a Python with klayout.db")
    if found.returncode != 0:
        pytest.fail(f"{interpreter} cannot import klayout.db, set PYTHON_EXE to a Python that can\n{found.stderr}")
    log.info(f"klayout.db from {interpreter}")
    return interpreter


def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def licon(x, y):
    return box(LICON, x, y, round(x + LICON_SIZE, 3), round(y + LICON_SIZE, 3))


def draw(python, path, cells):
    log.info(f"drawing {path.name} with cells {', '.join(cells)}")
    plan = json.dumps({"path": str(path), "cells": cells})
    result = subprocess.run([python, "-c", DRAW], input=plan, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, f"drawing {path} failed\n{result.stderr}"
    return path


def run(python, *arguments):
    log.info(f"running {' '.join(str(argument) for argument in arguments)}")
    result = subprocess.run([python, *map(str, arguments)], capture_output=True, text=True, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        log.info(f"  {line}")
    log.info(f"  exit {result.returncode}")
    return result.returncode, output


def orphans(output):
    """Each reported orphan as its file name, cell and box."""
    found = []
    for line in output.splitlines():
        match = ORPHAN.match(line)
        if match:
            found.append((Path(match.group(1)).name, match.group(2), tuple(float(value) for value in match.groups()[2:])))
    return found


def summaries(output):
    """Licon and orphan counts of each checked file, by file name."""
    return {Path(match.group(1)).name: (int(match.group(2)), int(match.group(3)))
            for match in map(SUMMARY.match, output.splitlines()) if match}


def same_box(first, second):
    return all(abs(a - b) < 1e-6 for a, b in zip(first, second, strict=True))


def built(name):
    path = BUILT / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make layouts first")
    return path


def clean_cell():
    return {"top": {"boxes": [box(DIFF, 0, 0, 0.5, 0.5), licon(0.165, 0.165)]}}


# Passing layouts

def test_licons_on_poly_diff_and_tap_pass(python, tmp_path):
    gds = draw(python, tmp_path / "bases.gds", {"top": {"boxes": [
        box(POLY, 0, 0, 0.5, 0.5), licon(0.165, 0.165),
        box(DIFF, 2, 0, 2.5, 0.5), licon(2.165, 0.165),
        box(TAP, 4, 0, 4.5, 0.5), licon(4.165, 0.165)]}})
    status, output = run(python, CHECK, gds)
    assert status == 0
    assert summaries(output) == {"bases.gds": (3, 0)}


def test_licon_over_abutting_pieces_passes(python, tmp_path):
    # Straddle the seam of two diff boxes, and the seam of a diff and a tap
    gds = draw(python, tmp_path / "abutting.gds", {"top": {"boxes": [
        box(DIFF, 0, 0, 0.3, 0.5), box(DIFF, 0.3, 0, 0.6, 0.5), licon(0.215, 0.165),
        box(DIFF, 2, 0, 2.3, 0.5), box(TAP, 2.3, 0, 2.6, 0.5), licon(2.215, 0.165)]}})
    status, output = run(python, CHECK, gds)
    assert status == 0
    assert summaries(output) == {"abutting.gds": (2, 0)}


# Orphans

def test_licon_past_diff_edge_is_reported(python, tmp_path):
    # One licon flush with the top edge of the diff, one a grid step past it
    gds = draw(python, tmp_path / "edge.gds", {"top": {"boxes": [
        box(DIFF, 0, 0, 1, 0.5), licon(0.1, 0.33), licon(0.5, 0.335)]}})
    status, output = run(python, CHECK, gds)
    assert status == 1
    found = orphans(output)
    assert len(found) == 1
    assert found[0][:2] == ("edge.gds", "top")
    assert same_box(found[0][2], (0.5, 0.335, 0.67, 0.505))
    assert summaries(output) == {"edge.gds": (2, 1)}


@pytest.mark.parametrize("orphan_first", [False, True], ids=["clean_first", "orphan_first"])
def test_licon_over_nothing_fails_the_run(python, tmp_path, orphan_first):
    clean = draw(python, tmp_path / "clean.gds", clean_cell())
    cells = clean_cell()
    cells["top"]["boxes"].append(licon(5, 5))
    bad = draw(python, tmp_path / "bad.gds", cells)

    files = [bad, clean] if orphan_first else [clean, bad]
    status, output = run(python, CHECK, *files)
    assert status != 0
    found = orphans(output)
    assert [(name, cell) for name, cell, _ in found] == [("bad.gds", "top")]
    assert same_box(found[0][2], (5, 5, 5.17, 5.17))
    assert summaries(output) == {"clean.gds": (1, 0), "bad.gds": (2, 1)}


def test_orphan_in_subcell_is_found_in_top_coordinates(python, tmp_path):
    # Place the subcell turned by 90 degrees and again unturned, so both boxes show the transformation
    gds = draw(python, tmp_path / "hierarchy.gds", {
        "leaf": {"boxes": [box(DIFF, 0, 0, 0.5, 0.5), licon(0.165, 0.165), licon(1, 0)]},
        "top": {"boxes": [box(POLY, 0, 0, 0.5, 0.5), licon(0.165, 0.165)],
                "instances": [["leaf", 1, 10, 20], ["leaf", 0, 30, 40]]}})
    status, output = run(python, CHECK, gds)
    assert status == 1
    found = sorted(orphans(output), key=lambda orphan: orphan[2])
    assert [(name, cell) for name, cell, _ in found] == [("hierarchy.gds", "leaf")] * 2
    assert same_box(found[0][2], (9.83, 21, 10, 21.17))
    assert same_box(found[1][2], (31, 40, 31.17, 40.17))
    assert summaries(output) == {"hierarchy.gds": (5, 2)}


# Files the check can't judge

def test_missing_file_fails(python, tmp_path):
    missing = tmp_path / "missing.gds"
    status, output = run(python, CHECK, missing)
    assert status != 0
    assert f"{missing}: error" in output


def test_no_arguments_fail(python):
    status, output = run(python, CHECK)
    assert status != 0
    assert "usage" in output


@pytest.mark.parametrize("damage", ["random_bytes", "truncated"])
def test_garbled_file_fails(python, tmp_path, damage):
    garbled = tmp_path / "garbled.gds"
    if damage == "random_bytes":
        garbled.write_bytes(random.Random(67).randbytes(4096))
    else:
        # Cut a valid stream in the middle of its shapes
        whole = draw(python, tmp_path / "whole.gds", {"top": {"boxes": [
            box(DIFF, x, 0, x + 0.5, 0.5) for x in range(40)] + [licon(x + 0.165, 0.165) for x in range(40)]}})
        data = whole.read_bytes()
        garbled.write_bytes(data[: len(data) // 2])
    status, output = run(python, CHECK, garbled)
    assert status != 0
    assert f"{garbled}: error" in output
    assert "0 orphans" not in output


def test_gds_without_licon_fails(python, tmp_path):
    gds = draw(python, tmp_path / "no_licon.gds", {"top": {"boxes": [box(DIFF, 0, 0, 0.5, 0.5)]}})
    status, output = run(python, CHECK, gds)
    assert status != 0
    assert "no licon1 shapes" in output


def test_gds_without_cell_fails(python, tmp_path):
    gds = draw(python, tmp_path / "empty.gds", {})
    status, output = run(python, CHECK, gds)
    assert status != 0
    assert "no cell" in output


def test_several_top_cells_fail(python, tmp_path):
    cells = clean_cell()
    cells["other"] = clean_cell()["top"]
    gds = draw(python, tmp_path / "two_tops.gds", cells)
    status, output = run(python, CHECK, gds)
    assert status != 0
    assert "expected one top cell, found 2" in output


# Built layouts

def test_built_layouts_pass(python):
    layouts = [built("khn_prres"), built("khn_lpf")]
    status, output = run(python, CHECK, *layouts)
    assert status == 0
    counts = summaries(output)
    assert set(counts) == {"khn_prres.gds", "khn_lpf.gds"}
    assert all(licons > 0 and orphan_count == 0 for licons, orphan_count in counts.values())


def test_deleted_dummy_poly_is_reported(python, tmp_path):
    # Plant the fault with the sign-off's own build step, which picks a PMOS dummy by its tied
    # terminals and removes its poly. The test then also covers that step.
    copy = tmp_path / "khn_prres.gds"
    shutil.copyfile(built("khn_prres"), copy)
    status, output = run(python, FAULT, copy)
    assert status == 0, "the orphan_licon fault could not be planted"
    left = [tuple(float(value) for value in match.groups())
            for match in map(LEFT.match, output.splitlines()) if match]
    assert left, "the orphan_licon fault named no licon1 left over field oxide"

    status, output = run(python, CHECK, copy)
    assert status == 1
    found = orphans(output)
    assert {cell for _, cell, _ in found} == {"khn_prres"}
    assert len(found) == len(left)
    for orphan_box in left:
        assert any(same_box(orphan_box, reported) for _, _, reported in found)
