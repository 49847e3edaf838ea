"""Area model tests."""

import dataclasses
import json
import logging
import math
import os
import shutil
import struct
import subprocess
from numbers import Real
from pathlib import Path

import pytest

from khn import area
from khn.area import Capacitor, Generators, LayoutScriptError

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout"
BUILT = ROOT / "build" / "gds"
SCRIPTS = ("common.tcl", "khn_lpf.tcl", "khn_prres.tcl")
DEFAULT_PYTHON = "/opt/eda/bin/python3"
TIMEOUT = 120

# Outline tolerance
# The model and Magic both snap every edge to the 0.005 um grid of common.tcl, so a real error is a
# whole grid step. Half a step takes up only the rounding of floats.
GRID = 0.005
TOLERANCE = GRID / 2

# Layers
DIFF = (65, 20)
POLY = (66, 20)
NWELL = (64, 20)
CAPACITOR_LAYERS = {(70, 20), (70, 44), (71, 20), (89, 44)}

# GDSII record types
HEADER, BGNLIB, UNITS, ENDLIB, BGNSTR, STRNAME, ENDSTR = 0x00, 0x01, 0x03, 0x04, 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, AREF, TEXT, LAYER, DATATYPE, WIDTH, XY, ENDEL, SNAME, COLROW = (
    0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D, 0x0E, 0x0F, 0x10, 0x11, 0x12, 0x13)
STRANS, MAG, ANGLE, BOX, BOXTYPE = 0x1A, 0x1B, 0x1C, 0x2D, 0x2E

# Bounding boxes of every top cell, read with klayout.db
KLAYOUT_BOXES = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
boxes = {}
for cell in layout.top_cells():
    box = cell.dbbox()
    boxes[cell.name] = [box.left, box.bottom, box.right, box.top]
print(json.dumps(boxes))
"""


# GDS reading

class GdsError(ValueError):
    """A GDS file that the record parser cannot read."""


def real8(data):
    """An eight-byte GDSII real (excess-64, base 16)."""
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


def records(path):
    """Each record of a GDS file as its type and data."""
    data = Path(path).read_bytes()
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise GdsError(f"{path}: record header cut short at byte {offset}")
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or length % 2 or offset + length > len(data):
            raise GdsError(f"{path}: record of length {length} at byte {offset} does not fit the file")
        yield kind, data[offset + 4:offset + length]
        offset += length
        if kind == ENDLIB:
            return
    raise GdsError(f"{path}: no ENDLIB record")


def integers(data):
    return struct.unpack(f">{len(data) // 4}i", data)


def read_gds(path):
    """Shapes and references of every structure, with the size of a database unit in um."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path} does not exist")
    cells, cell, element, unit = {}, None, None, None
    for kind, data in records(path):
        if kind == UNITS:
            unit = real8(data[8:16]) * 1e6
        elif kind == BGNSTR:
            cell = None
        elif kind == STRNAME:
            cell = cells.setdefault(data.rstrip(b"\0").decode(), {"shapes": [], "references": []})
        elif kind in (BOUNDARY, BOX, PATH, SREF, AREF, TEXT):
            if cell is None:
                raise GdsError(f"{path}: element outside a structure")
            element = {"kind": kind, "layer": None, "datatype": 0, "width": 0, "reflect": False,
                       "magnification": 1.0, "angle": 0.0, "columns": 1, "rows": 1}
        elif element is not None and kind == LAYER:
            element["layer"] = struct.unpack(">h", data)[0]
        elif element is not None and kind in (DATATYPE, BOXTYPE):
            element["datatype"] = struct.unpack(">h", data)[0]
        elif element is not None and kind == WIDTH:
            element["width"] = abs(integers(data)[0])
        elif element is not None and kind == SNAME:
            element["name"] = data.rstrip(b"\0").decode()
        elif element is not None and kind == STRANS:
            element["reflect"] = bool(data[0] & 0x80)
        elif element is not None and kind == MAG:
            element["magnification"] = real8(data)
        elif element is not None and kind == ANGLE:
            element["angle"] = real8(data)
        elif element is not None and kind == COLROW:
            element["columns"], element["rows"] = struct.unpack(">hh", data)
        elif element is not None and kind == XY:
            values = integers(data)
            element["points"] = list(zip(values[::2], values[1::2]))
        elif kind == ENDEL:
            if element is None or "points" not in element:
                raise GdsError(f"{path}: element without coordinates")
            if element["kind"] in (SREF, AREF):
                cell["references"].append(element)
            elif element["kind"] != TEXT:
                cell["shapes"].append(element)
            element = None
        elif kind == ENDSTR:
            cell = None
    if unit is None:
        raise GdsError(f"{path}: no UNITS record")
    return cells, unit


def shape_box(shape):
    xs = [x for x, _ in shape["points"]]
    ys = [y for _, y in shape["points"]]
    half = shape["width"] / 2
    return min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half


def place(point, reference, origin):
    x, y = point
    if reference["reflect"]:
        y = -y
    x, y = x * reference["magnification"], y * reference["magnification"]
    turns = reference["angle"] / 90
    if turns != round(turns):
        raise GdsError(f"reference to {reference['name']} is turned by {reference['angle']} degrees")
    for _ in range(round(turns) % 4):
        x, y = -y, x
    return x + origin[0], y + origin[1]


def union(boxes):
    boxes = [box for box in boxes if box is not None]
    if not boxes:
        return None
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def cell_box(cells, name, skip=frozenset(), memo=None):
    """Bounding box of a cell and everything it places, in database units."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in cells:
        raise GdsError(f"cell {name} is placed but never defined")
    cell = cells[name]
    boxes = [shape_box(shape) for shape in cell["shapes"] if (shape["layer"], shape["datatype"]) not in skip]
    for reference in cell["references"]:
        child = cell_box(cells, reference["name"], skip, memo)
        if child is None:
            continue
        origins = [reference["points"][0]]
        if reference["kind"] == AREF:
            (x0, y0), (xc, yc), (xr, yr) = reference["points"][:3]
            columns, rows = reference["columns"], reference["rows"]
            origins = [(x0 + i * (xc - x0) / columns + j * (xr - x0) / rows,
                        y0 + i * (yc - y0) / columns + j * (yr - y0) / rows)
                       for i in (0, columns - 1) for j in (0, rows - 1)]
        for origin in origins:
            corners = [place(corner, reference, origin) for corner in
                       ((child[0], child[1]), (child[0], child[3]), (child[2], child[1]), (child[2], child[3]))]
            boxes.append(union([(x, y, x, y) for x, y in corners]))
    memo[name] = union(boxes)
    return memo[name]


def gds_box(path, name, skip=frozenset()):
    """Bounding box of a cell in um, leaving out the given layers."""
    cells, unit = read_gds(path)
    box = cell_box(cells, name, skip)
    if box is None:
        raise GdsError(f"{path}: cell {name} is empty")
    return tuple(round(value * unit, 6) for value in box)


def layer_box(path, name, layers):
    """Bounding box in um of a cell and everything it places, on the given layers only."""
    cells, _ = read_gds(path)
    present = {(shape["layer"], shape["datatype"]) for cell in cells.values() for shape in cell["shapes"]}
    return gds_box(path, name, present - set(layers))


def top_shapes(path, name, layers):
    """Boxes in um of the shapes that the cell itself holds on the given layers."""
    cells, unit = read_gds(path)
    return [tuple(round(value * unit, 6) for value in shape_box(shape)) for shape in cells[name]["shapes"]
            if (shape["layer"], shape["datatype"]) in layers]


# Fixtures and helpers

def built(name):
    path = BUILT / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make layouts first")
    newest = max((LAYOUT / script).stat().st_mtime for script in SCRIPTS)
    if path.stat().st_mtime < newest:
        pytest.fail(f"{path} is older than the layout scripts, run make layouts first")
    return path


def box_outline(box):
    x1, y1, x2, y2 = box
    width, height = x2 - x1, y2 - y1
    return area.Outline(round(width, 6), round(height, 6), round(width * height, 6))


def drawn(path, name, skip=frozenset()):
    return box_outline(gds_box(path, name, skip))


def check_outline(what, role, outline):
    assert isinstance(outline, area.Outline), f"{what}: the {role} outline is {outline!r}, not an Outline"
    for field in ("width", "height", "area"):
        value = getattr(outline, field)
        assert isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value) and value > 0, \
            f"{what}: the {role} {field} is {value!r}, not a positive number"

    # Allow 1e-6 um2, to which an outline rounds its figures
    assert outline.area == pytest.approx(outline.width * outline.height, abs=1e-6), \
        f"{what}: the {role} area {outline.area} is not its width times its height"


def compare(what, predicted, measured, tolerance=TOLERANCE):
    check_outline(what, "predicted", predicted)
    check_outline(what, "drawn", measured)
    log.info("%s: predicted %.3f x %.3f um (%.3f um2), drawn %.3f x %.3f um (%.3f um2), "
             "differences %+.4f um, %+.4f um and %+.4f um2", what, predicted.width, predicted.height,
             predicted.area, measured.width, measured.height, measured.area, predicted.width - measured.width,
             predicted.height - measured.height, predicted.area - measured.area)

    # Hold the sides only, as each area has been held to its own sides above
    for field in ("width", "height"):
        difference = getattr(predicted, field) - getattr(measured, field)
        assert abs(difference) <= tolerance, (
            f"{what}: predicted {field} {getattr(predicted, field):.4f} um is {difference:+.4f} um off the "
            f"drawn {getattr(measured, field):.4f} um, beyond {tolerance:.4f} um")


@pytest.fixture
def scripts(tmp_path):
    """A copy of the layout scripts that a test may edit."""
    folder = tmp_path / "layout"
    folder.mkdir()
    for script in SCRIPTS:
        shutil.copy(LAYOUT / script, folder / script)
    return folder


def edit(folder, script, old, new):
    path = folder / script
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not exactly once in {script}"
    path.write_text(text.replace(old, new))
    log.info("%s: %r replaced by %r", script, old.strip(), new.strip())


def drawn_counts(**changes):
    return dataclasses.replace(area.drawn_lpf(), **changes)


# GDS reader

def test_reader_agrees_with_klayout():
    python = os.environ.get("PYTHON_EXE") or DEFAULT_PYTHON
    for name in ("khn_prres", "khn_lpf"):
        path = built(name)
        try:
            result = subprocess.run([python, "-c", KLAYOUT_BOXES, str(path)], capture_output=True, text=True,
                                    timeout=TIMEOUT)
        except OSError as error:
            pytest.fail(f"cannot run {python} ({error}), set PYTHON_EXE to a Python with klayout.db")
        assert result.returncode == 0, f"klayout.db could not read {path}\n{result.stderr}"
        expected = json.loads(result.stdout)
        log.info("%s: klayout %s, record parser %s", name, expected[name], gds_box(path, name))
        assert gds_box(path, name) == pytest.approx(expected[name], abs=1e-6)


def test_reader_refuses_missing_and_cut_files(tmp_path):
    with pytest.raises(GdsError, match="does not exist"):
        read_gds(tmp_path / "missing.gds")

    # Cut the file inside a record, then at a record boundary before ENDLIB
    data = built("khn_prres").read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[:len(data) // 2 + 1])
    with pytest.raises(GdsError):
        read_gds(tmp_path / "cut.gds")
    (tmp_path / "short.gds").write_bytes(data[:-4])
    with pytest.raises(GdsError, match="ENDLIB"):
        read_gds(tmp_path / "short.gds")


# Outline comparison

def test_tolerance_is_half_the_script_grid():
    assert Generators().common.number("grid") == GRID


def moved(outline, field, step):
    sides = {"width": outline.width, "height": outline.height}
    sides[field] += step
    return area.Outline(sides["width"], sides["height"], sides["width"] * sides["height"])


@pytest.mark.parametrize("field", ["width", "height"])
@pytest.mark.parametrize("step", [1e-9, -1e-9, TOLERANCE * 0.99, -TOLERANCE * 0.99])
def test_compare_passes_within_the_tolerance(field, step):
    drawn_outline = area.Outline(58.33, 16.125, 940.57125)
    compare("inside", moved(drawn_outline, field, step), drawn_outline)


@pytest.mark.parametrize("field", ["width", "height"])
@pytest.mark.parametrize("step", [TOLERANCE * 1.01, -TOLERANCE * 1.01, GRID, -GRID])
def test_compare_fails_past_the_tolerance(field, step):
    drawn_outline = area.Outline(58.33, 16.125, 940.57125)
    predicted = moved(drawn_outline, field, step)
    with pytest.raises(AssertionError, match=f"predicted {field} .* beyond 0.0025 um") as error:
        compare("one step off", predicted, drawn_outline)
    log.info("refused: %s", str(error.value).splitlines()[0])


@pytest.mark.parametrize("outline, message", [
    (None, "not an Outline"),
    ((58.33, 16.125, 940.57125), "not an Outline"),
    (area.Outline(math.nan, 16.125, 940.57125), "width is nan"),
    (area.Outline(58.33, -16.125, 940.57125), "height is -16.125"),
    (area.Outline(58.33, 16.125, 0.0), "area is 0.0"),
    (area.Outline(True, 16.125, 16.125), "width is True"),
    (area.Outline(58.33, 16.125, 941.0), "not its width times its height"),
    (area.Outline(58.33, 16.125, 940.571252), "not its width times its height"),
], ids=["missing", "tuple", "nan", "negative", "zero_area", "bool", "inconsistent", "area_just_off"])
@pytest.mark.parametrize("role", ["predicted", "drawn"])
def test_compare_refuses_garbled_outline(outline, message, role):
    good = area.Outline(58.33, 16.125, 940.57125)
    outlines = {"predicted": good, "drawn": good, role: outline}
    with pytest.raises(AssertionError, match=f"the {role} .*{message}") as error:
        compare("garbled", outlines["predicted"], outlines["drawn"])
    log.info("refused: %s", str(error.value).splitlines()[0])


# Model against the drawn cells

def test_prres_block_against_gds():
    compare("khn_prres", area.prres_block(), drawn(built("khn_prres"), "khn_prres"))


def test_lpf_cell_against_gds():
    compare("khn_lpf", area.lpf_cell(area.drawn_lpf()), drawn(built("khn_lpf"), "khn_lpf"))


def test_lpf_without_capacitor_against_gds():
    # Leave out met3, via3, met4 and capm, which only the MIM units and their ties use
    predicted = area.lpf_cell(drawn_counts(capacitor=None))
    compare("khn_lpf without C", predicted, drawn(built("khn_lpf"), "khn_lpf", CAPACITOR_LAYERS))


def test_capacitor_block_against_gds():
    # Hold the MIM block by its own edges, because the device rows set the width of the cell with C
    # and would hide a wrong span or a shifted centre. The plate ties on met3 and met4 lie inside
    # the plates, so the box of the capacitor layers is the block itself.
    predicted = area.capacitor_block(area.drawn_lpf())
    measured = layer_box(built("khn_lpf"), "khn_lpf", CAPACITOR_LAYERS)
    compare("MIM block of khn_lpf", box_outline(predicted), box_outline(measured))
    for side, model_edge, drawn_edge in zip(("left", "bottom", "right", "top"), predicted, measured):
        log.info("MIM block %s edge: predicted %.3f um, drawn %.3f um", side, model_edge, drawn_edge)
        assert abs(model_edge - drawn_edge) <= TOLERANCE, (
            f"MIM block: predicted {side} edge {model_edge:.4f} um is {model_edge - drawn_edge:+.4f} um off "
            f"the drawn {drawn_edge:.4f} um, beyond {TOLERANCE:.4f} um")


def test_mirror_rows_against_gds():
    path = built("khn_lpf")
    counts = area.drawn_lpf()

    # Row A is the only device row above the stack of tracks
    row_a = union([box for box in top_shapes(path, "khn_lpf", {DIFF, POLY}) if box[1] > 10])
    measured = area.Outline(round(row_a[2] - row_a[0], 6), round(row_a[3] - row_a[1], 6), 0)
    predicted = area.mirror_row(counts.m1_units + counts.output_units, *counts.m1, "nfet")
    log.info("row A: predicted %.3f x %.3f um, drawn %.3f x %.3f um", predicted.width, predicted.height,
             measured.width, measured.height)

    # Hold the rows to the reader's rounding of 1e-6 um, since their edges lie on the grid as well
    assert (predicted.width, predicted.height) == pytest.approx((measured.width, measured.height), abs=1e-6)

    # Row C sits right of row B; its well also holds the bottom rail and the VDD column
    well = min(top_shapes(path, "khn_lpf", {NWELL}), key=lambda box: box[0])
    row_c = union([box for box in top_shapes(path, "khn_lpf", {DIFF})
                   if well[0] < box[0] and box[2] < well[2] and box[3] < 10])
    margin = well[3] - row_c[3]
    width, height = row_c[2] - row_c[0] + 2 * margin, row_c[3] - row_c[1] + 2 * margin
    predicted = area.mirror_row(counts.source_units, *counts.source, "pfet")
    log.info("row C: predicted %.3f x %.3f um, drawn diffusion with its well margin %.3f x %.3f um",
             predicted.width, predicted.height, width, height)
    assert row_c[0] - well[0] == pytest.approx(margin, abs=1e-6)
    assert (predicted.width, predicted.height) == pytest.approx((width, height), abs=1e-6)


# Pitches read from the scripts

@pytest.mark.parametrize("script, old, new, cell, capacitor, width_change, height_change", [
    # khn_prres stands right of row C, which moves by the five gaps of row B and grows by three
    ("khn_lpf.tcl", "set device_gap 0.4\n", "set device_gap 0.5\n", "lpf", True, 0.8, 0.0),
    # Ten track pitches lie between the bottom rail and G, and the seven below OCA take away the
    # 0.435 um lift that clears khn_prres
    ("khn_lpf.tcl", "set track_pitch 0.6\n", "set track_pitch 0.7\n", "lpf", False, 0.0, 0.565),
    ("khn_lpf.tcl", "set cap_l 22.0\n", "set cap_l 25.0\n", "lpf", True, 0.0, 3.0),
    # Eight diffusion spaces across row S of the block, two above the VSS rail and the replica
    ("khn_prres.tcl", "set diffusion_space 0.27\n", "set diffusion_space 0.37\n", "prres", True, 0.8, 0.2),
], ids=["device_gap", "track_pitch", "cap_l", "diffusion_space"])
def test_changed_pitch_moves_prediction(scripts, script, old, new, cell, capacitor, width_change,
                                        height_change):
    def predict(folder):
        generators = Generators(folder)
        if cell == "prres":
            return area.prres_block(generators)
        counts = area.drawn_lpf(generators)
        return area.lpf_cell(counts if capacitor else dataclasses.replace(counts, capacitor=None), generators)

    before = predict(scripts)
    edit(scripts, script, old, new)
    after = predict(scripts)
    log.info("%s: %.3f x %.3f um before, %.3f x %.3f um after", cell, before.width, before.height, after.width,
             after.height)
    assert after.width - before.width == pytest.approx(width_change, abs=1e-6)
    assert after.height - before.height == pytest.approx(height_change, abs=1e-6)


@pytest.mark.parametrize("script, line, constant", [
    ("khn_lpf.tcl", "set track_pitch 0.6\n", "track_pitch"),
    ("khn_lpf.tcl", "set unit_count 2\n", "unit_count"),
    ("khn_prres.tcl", "set diffusion_end 0.29\n", "diffusion_end"),
    ("common.tcl", "set grid 0.005\n", "grid"),
])
def test_missing_constant_fails(scripts, script, line, constant):
    edit(scripts, script, line, "")
    with pytest.raises(LayoutScriptError) as error:
        area.lpf_cell(area.drawn_lpf(Generators(scripts)), Generators(scripts))
    log.info("refused: %s", error.value)
    assert script in str(error.value) and constant in str(error.value) and "missing" in str(error.value)


@pytest.mark.parametrize("script, old, new, constant", [
    ("khn_lpf.tcl", "set device_gap 0.4\n", "set device_gap 0.4um\n", "device_gap"),
    ("khn_lpf.tcl", "set device_gap 0.4\n", "set device_gap\n", "device_gap"),
    ("khn_lpf.tcl", "set device_gap 0.4\n", "set device_gap 0.4 0.5\n", "device_gap"),
    ("khn_lpf.tcl", "set column_pitch 0.6\n", "set column_pitch 0.6\nset column_pitch 0.7\n", "column_pitch"),
    ("khn_lpf.tcl", "set unit_count 2\n", "set unit_count 2.5\n", "unit_count"),
    ("khn_prres.tcl", "XMSN 6 XMDP 6 XMSC 6}", "XMSN 6 XMDP 6 XMSC}", "length(XMN)"),
    ("khn_prres.tcl", "XMSN 6 XMDP 6 XMSC 6}", "XMSN 6 XMDP 6 XMSC 6", "length(XMN)"),
    ("khn_prres.tcl", "set pad_offset(pfet) 0.32\n", "set pad_offset(pfet) O.32\n", "pad_offset(pfet)"),
    ("common.tcl", "set grid 0.005\n", "set grid 0\n", "grid"),
], ids=["unit", "no_value", "two_values", "set_twice", "half_count", "odd_array", "open_array", "letter_o",
        "zero_grid"])
def test_garbled_constant_fails(scripts, script, old, new, constant):
    edit(scripts, script, old, new)
    with pytest.raises(LayoutScriptError) as error:
        area.lpf_cell(area.drawn_lpf(Generators(scripts)), Generators(scripts))
    log.info("refused: %s", error.value)
    assert script in str(error.value) and constant in str(error.value)


def test_missing_script_fails(scripts):
    (scripts / "khn_prres.tcl").unlink()
    with pytest.raises(LayoutScriptError, match="khn_prres.tcl does not exist"):
        Generators(scripts)


# Counts and sizes

@pytest.mark.parametrize("field", ["m1_units", "output_units", "follower_units", "source_units"])
@pytest.mark.parametrize("value", [0, -1, 2.5, 2.0, "2", True, None])
def test_bad_count_is_refused(field, value):
    with pytest.raises(ValueError, match=field):
        drawn_counts(**{field: value})


@pytest.mark.parametrize("value", [0, -2, 1.5, "2"])
def test_bad_capacitor_units_are_refused(value):
    with pytest.raises(ValueError, match="capacitor units"):
        Capacitor(22.0, 22.0, value)


@pytest.mark.parametrize("size", [(0, 8), (1, -8), (1, math.nan), (1, math.inf), (1,), "1/8"])
def test_bad_size_is_refused(size):
    with pytest.raises(ValueError, match="m1"):
        drawn_counts(m1=size)


@pytest.mark.parametrize("units, w, l, device, message", [
    (0, 4, 2, "pfet", "units"), (-1, 4, 2, "pfet", "units"), (1.5, 4, 2, "pfet", "units"),
    (2, 0, 2, "pfet", "W"), (2, 4, -2, "pfet", "L"), (2, 4, 2, "nokit", "device"),
])
def test_bad_mirror_row_is_refused(units, w, l, device, message):
    with pytest.raises(ValueError, match=message):
        area.mirror_row(units, w, l, device)


def test_smallest_counts_are_accepted():
    outline = area.lpf_cell(drawn_counts(m1_units=1, output_units=1, follower_units=1, source_units=1))
    log.info("one unit of each: %.3f x %.3f um", outline.width, outline.height)
    assert outline.area > 0
    assert area.mirror_row(1, 4, 2, "pfet").area > 0


# Arrangement

@pytest.mark.parametrize("first, second", [("m1", "output"), ("follower", "cascode")])
def test_row_takes_the_greatest_unit(first, second):
    counts = area.drawn_lpf()
    # Lengthen each unit enough that row A outgrows khn_prres, which row C pushes past its end
    larger = (getattr(counts, first)[0] + 1.0, getattr(counts, first)[1] + 4.0)
    drawn_size = area.lpf_cell(drawn_counts(capacitor=None))
    both = area.lpf_cell(drawn_counts(capacitor=None, **{first: larger, second: larger}))
    assert both.width > drawn_size.width and both.height > drawn_size.height
    for order in ((first, second), (second, first)):
        outline = area.lpf_cell(drawn_counts(capacitor=None, **{order[0]: larger}))
        log.info("%s larger than %s: %.3f x %.3f um", *order, outline.width, outline.height)
        assert outline == both


def test_output_units_widen_rows_a_and_b():
    # Each output unit adds one slot to row A (8.98 um), which still ends short of khn_prres, and one
    # to row B (1.98 um), which pushes row C, khn_prres and the right-hand columns
    before = area.lpf_cell(area.drawn_lpf())
    after = area.lpf_cell(drawn_counts(output_units=3))
    log.info("three output units: %.3f um wide against %.3f um", after.width, before.width)
    assert after.width - before.width == pytest.approx(1.98, abs=1e-6)
    assert after.height == before.height


@pytest.mark.parametrize("source_units, width_change", [(4, 5.96), (5, 8.94)])
def test_source_row_pushes_the_block(source_units, width_change):
    # khn_prres is too wide for the end of row A and already starts a well margin of 0.4 um past the
    # well of row C at 28.08 um, so each further unit of 2.98 um pushes the block by as much
    before = area.lpf_cell(area.drawn_lpf())
    after = area.lpf_cell(drawn_counts(source_units=source_units))
    log.info("%d source units: %.3f um wide against %.3f um", source_units, after.width, before.width)
    assert after.width - before.width == pytest.approx(width_change, abs=1e-6)


def test_cell_without_capacitor_has_no_block():
    assert area.capacitor_block(drawn_counts(capacitor=None)) is None
    with pytest.raises(ValueError, match="LpfCounts"):
        area.capacitor_block(Capacitor(22.0, 22.0))


def test_capacitor_units_in_pairs():
    # Two pairs of 2 x 23.86 um with a 3 um gap each, 0.3 um apart, centred on row A
    outline = area.lpf_cell(drawn_counts(capacitor=Capacitor(22.0, 22.0, 4)))
    log.info("four MIM units: %.3f x %.3f um", outline.width, outline.height)
    assert outline.width == pytest.approx(2 * (3.0 + 2 * 23.86) + 0.3, abs=1e-6)
    assert outline.height == pytest.approx(22.4, abs=1e-6)
