"""Cell area from the layout pitches."""

import math
import re
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

LAYOUT = Path(__file__).resolve().parents[2] / "layout"

# Geometry of the kit's device generators, measured from the built GDS (um)
DIFFUSION_END = 0.29  # diffusion past the gate on each side of a contacted single finger
POLY_ENDCAP = 0.13  # poly past the diffusion on the side without the gate contact
GATE_HEAD = {"nfet": 0.44, "pfet": 0.485}  # poly of the gate contact past the diffusion
IMPLANT = 0.125  # psdm and nsdm past a tap, written by the kit's GDS output rules
CAPACITOR_MARGIN = 1.86  # bottom plate of cap_mim_m3_1 past the MIM in x (0.2 and 1.66 at its via3 strip)
CAPACITOR_RIM = 0.4  # bottom plate of cap_mim_m3_1 past the MIM in y (0.2 on each side)
NWELL_ENCLOSURE = 0.18  # n-well past p+ diffusion
NDIFF_TO_NWELL = 0.34  # n+ diffusion to n-well
MET3_SPACE = 0.3  # between the bottom plates of two capacitor pairs (met3.2)

# Offsets written inline in the expressions of khn_lpf.tcl (um)
RAIL = 0.41  # height of the tap rails at the bottom and top
FIRST_TRACK = 0.86  # bottom rail to the VBP track
GATE_BAR = 0.45  # VBF track to the gate bar of the lower rows
GATE_REACH = 0.39  # gate bar or gate edge to the diffusion of a row
ROW_TO_TRACK = 0.5  # diffusion of a row to the nearest track of the stack
GATE_TO_TRACK = 0.46  # gate edge of row A to YG, and G to the top rail
BLOCK_CLEARANCE = 0.6  # top of khn_prres to the OCA track
COLUMN_TO_ROW = 0.5  # jumper column to the end of a row
TAP_OVERHANG = 0.2  # rail taps past the VSS column
TAP_SHORT = 0.1  # top rail tap short of the right edge
VDD_STUB = 0.16  # half the via1 pad on the VDD column, inside the well of the source row
STACK_TRACKS = ("VDD", "VSSB", "OUT", "Y", "OCB", "XB", "OCA", "XA", "VSSA")
LEFT_COLUMNS = 4  # VSS, Y, X, OC
RIGHT_COLUMNS = 3  # VSSR, YR, G

# Capacitor units drawn by khn_lpf.tcl (XC1 and XC2)
DRAWN_CAPACITOR_UNITS = 2

# Devices of khn_prres, the halves of its dividers and its dummies
# Half A of a divider holds half its diodes and the copy, which takes the diodes' size.
PRRES_NFETS = ("XMN", "XMSP", "XMSC", "XMNDA", "XMNDB", "DN1", "DN2", "DN3", "DN4")
PRRES_PFETS = ("XMP", "XMR", "XMFP", "XMSN", "XMDP", "XMPDA", "XMPDB", "DP1", "DP2", "DP3", "DP4",
               "DR1", "DR2")
PRRES_DEVICES = ("XMN", "XMP", "XMR", "XMSP", "XMFP", "XMSN", "XMDP", "XMSC", "XMPD", "XMND")
PRRES_FINGERED = ("XMR", "XMPD", "XMND")
PRRES_HALVES = {"XMPDA": "XMPD", "XMPDB": "XMPD", "XMNDA": "XMND", "XMNDB": "XMND"}
PRRES_DUMMIES = {"DN1": "XMND", "DN2": "XMND", "DN3": "XMSP", "DN4": "XMSC", "DP1": "XMDP", "DP2": "XMSN",
                 "DP3": "XMPD", "DP4": "XMPD", "DR1": "XMR", "DR2": "XMR"}

DEVICES = {"nfet": "nfet", "pfet": "pfet", "nfet_01v8": "nfet", "pfet_01v8": "pfet"}

SET = re.compile(r"^set\s+(\S+)(.*)$")
ARRAY_START = re.compile(r"^array\s+set\s+(\w+)\s+\{")
ARRAY = re.compile(r"^array\s+set\s+(\w+)\s+\{([^{}]*)\}\s*(;\s*#.*)?$")
VALUE = re.compile(r"^(\{[^{}]*\}|\S+)\s*(;\s*#.*)?$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class LayoutScriptError(ValueError):
    """A constant that a layout script lacks, or gives in a form that cannot be read."""


# Script constants

class Script:
    """The numeric top-level `set` and `array set` lines of one Tcl layout script."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LayoutScriptError(f"layout script {self.path} does not exist")
        self.lines = {}
        self.broken_arrays = {}
        for number, line in enumerate(self.path.read_text().splitlines(), 1):
            if match := SET.match(line):
                name, rest = match.groups()
                self.lines.setdefault(name, []).append((number, rest.strip()))
            elif match := ARRAY.match(line):
                array, body, _ = match.groups()
                words = body.split()
                if len(words) % 2:
                    self.broken_arrays[array] = number
                for key, value in zip(words[::2], words[1::2]):
                    self.lines.setdefault(f"{array}({key})", []).append((number, value))
            elif match := ARRAY_START.match(line):
                self.broken_arrays[match.group(1)] = number

    def number(self, name):
        """The value of a constant, which must be set to one number at the top level."""
        array = name.split("(")[0]
        if array in self.broken_arrays and "(" in name:
            line = self.broken_arrays[array]
            raise LayoutScriptError(f"{self.path}: constant {name} is in a garbled 'array set {array}' "
                                    f"on line {line}")
        if name not in self.lines:
            raise LayoutScriptError(f"{self.path}: constant {name} is missing (no 'set {name}' line)")
        values = set()
        for line, text in self.lines[name]:
            match = VALUE.match(text)
            word = match.group(1).strip("{}").strip() if match else ""
            if not NUMBER.fullmatch(word):
                raise LayoutScriptError(f"{self.path}: constant {name} on line {line} is garbled "
                                        f"(expected one number, found {text!r})")
            values.add(float(word))
        if len(values) > 1:
            raise LayoutScriptError(f"{self.path}: constant {name} is set to different values "
                                    f"{sorted(values)}")
        return values.pop()

    def count(self, name):
        """The value of a constant that counts units, a whole number of at least one."""
        value = self.number(name)
        if value != int(value) or value < 1:
            raise LayoutScriptError(f"{self.path}: constant {name} is {value:g}, not a count of units")
        return int(value)


class Generators:
    """The three layout scripts of one folder."""

    def __init__(self, folder=LAYOUT):
        self.folder = Path(folder)
        self.common = Script(self.folder / "common.tcl")
        self.lpf = Script(self.folder / "khn_lpf.tcl")
        self.prres = Script(self.folder / "khn_prres.tcl")

    def snap(self, value):
        grid = self.common.number("grid")
        if grid <= 0:
            raise LayoutScriptError(f"{self.common.path}: constant grid is {grid:g}, not a grid")
        return round(value / grid) * grid


@dataclass(frozen=True)
class Outline:
    """Bounding box of a cell or block (um, um2)."""
    width: float
    height: float
    area: float

    @classmethod
    def of(cls, generators, left, bottom, right, top):
        width = generators.snap(right) - generators.snap(left)
        height = generators.snap(top) - generators.snap(bottom)
        return cls(round(width, 6), round(height, 6), round(width * height, 6))


# Arguments

def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} must be a whole number of units, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    return int(value)


def _length(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive length in um, not {value!r}")
    return float(value)


def _size(name, size):
    try:
        w, l = size
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a (W, L) pair in um, not {size!r}") from None
    return _length(f"{name} W", w), _length(f"{name} L", l)


@dataclass(frozen=True)
class Capacitor:
    """MIM units of C, each w by l um."""
    w: float
    l: float
    units: int = DRAWN_CAPACITOR_UNITS

    def __post_init__(self):
        object.__setattr__(self, "w", _length("capacitor W", self.w))
        object.__setattr__(self, "l", _length("capacitor L", self.l))
        object.__setattr__(self, "units", _count("capacitor units", self.units))


@dataclass(frozen=True)
class LpfCounts:
    """Unit counts and unit sizes (W, L in um) of one khn_lpf cell, with its capacitor or None."""
    m1_units: int
    output_units: int
    follower_units: int
    source_units: int
    m1: tuple
    output: tuple
    follower: tuple
    cascode: tuple
    source: tuple
    capacitor: Capacitor | None

    def __post_init__(self):
        for name in ("m1_units", "output_units", "follower_units", "source_units"):
            object.__setattr__(self, name, _count(name, getattr(self, name)))
        for name in ("m1", "output", "follower", "cascode", "source"):
            object.__setattr__(self, name, _size(name, getattr(self, name)))
        if self.capacitor is not None and not isinstance(self.capacitor, Capacitor):
            raise ValueError(f"capacitor must be a Capacitor or None, not {self.capacitor!r}")


def drawn_lpf(generators=None):
    """The counts and sizes that khn_lpf.tcl draws."""
    script = (generators or Generators()).lpf
    units = script.count("unit_count")

    def size(prefix):
        return script.number(f"{prefix}_w"), script.number(f"{prefix}_l")

    return LpfCounts(units, units, units, units, size("m1"), size("out"), size("follower"), size("cascode"),
                     size("bias"), Capacitor(script.number("cap_w"), script.number("cap_l")))


# Rows

def _row_length(slots, l, gap):
    return slots * (l + 2 * DIFFUSION_END + gap) - gap


def mirror_row(units, w, l, device, generators=None):
    """Outline of a row of units with a dummy at each end, at the pitch of khn_lpf.tcl.

    The outline holds the diffusion, the gates with their contacts and, for a pfet, its n-well.
    The tracks above and below the row are not counted.
    """
    units = _count("units", units)
    w, l = _length("W", w), _length("L", l)
    if device not in DEVICES:
        raise ValueError(f"device must be one of {', '.join(DEVICES)}, not {device!r}")
    kind = DEVICES[device]
    generators = generators or Generators()
    script = generators.lpf
    gap = script.number("device_gap")

    length = _row_length(units + 2, l, gap)
    left, bottom, right, top = 0.0, -POLY_ENDCAP, length, w + GATE_HEAD[kind]
    if kind == "pfet":
        margin = NWELL_ENCLOSURE + script.number("well_margin")
        left, bottom, right, top = -margin, min(bottom, -margin), length + margin, max(top, w + margin)
    return Outline.of(generators, left, bottom, right, top)


# Pseudo-resistor block

def prres_block(generators=None, sizes=None, counts=None):
    """Outline of khn_prres, computed from its script as the script places its devices.

    From the VSS rail up, row N holds the nMOS divider, row S the sinks and the pMOS mirror in its
    VDD well, row G the pair and the replica inside the guard ring, and row P the pMOS divider
    under the VDD rail. XMFP sits in its GN well at the bottom left, left of rows N and S.
    sizes gives another (W, L) of any device, and counts another finger count of XMR, XMPD or XMND,
    in place of the script's.
    """
    generators = generators or Generators()
    get = generators.prres.number
    width = {name: get(f"width({name})") for name in PRRES_DEVICES}
    length = {name: get(f"length({name})") for name in PRRES_DEVICES}
    fingers = dict.fromkeys(width, 1)
    fingers.update({name: generators.prres.count(f"fingers({name})") for name in PRRES_FINGERED})
    for name, size in (sizes or {}).items():
        if name not in width:
            raise ValueError(f"khn_prres has no device {name}")
        width[name], length[name] = _size(name, size)
    for name, count in (counts or {}).items():
        if name not in PRRES_FINGERED:
            raise ValueError(f"khn_prres has no fingered device {name}")
        fingers[name] = _count(f"fingers of {name}", count, least=2)
    for half, divider in PRRES_HALVES.items():
        width[half], length[half] = width[divider], length[divider]
        fingers[half] = fingers[divider] // 2 + (1 if half.endswith("A") else 0)
    for dummy, twin in PRRES_DUMMIES.items():
        width[dummy], length[dummy], fingers[dummy] = width[twin], get("dummy_length"), 1
    kind = {**dict.fromkeys(PRRES_NFETS, "nfet"), **dict.fromkeys(PRRES_PFETS, "pfet")}
    pad_offset = {"nfet": get("pad_offset(nfet)"), "pfet": get("pad_offset(pfet)")}
    gate_head = {"nfet": get("gate_head(nfet)"), "pfet": get("gate_head(pfet)")}
    contact_offset, diffusion_end = get("contact_offset"), get("diffusion_end")
    diffusion_space, ndiff_to_nwell = get("diffusion_space"), get("ndiff_to_nwell")
    ptap_to_nwell, poly_space, poly_endcap = get("ptap_to_nwell"), get("poly_space"), get("poly_endcap")
    contact_to_tap, contact_half = get("contact_to_tap"), get("contact_half")
    nwell_space, nwell_enclosure = get("nwell_space"), get("nwell_enclosure")
    tap_width, rail_height, metal_space = get("tap_width"), get("rail_height"), get("metal_space")
    strip_half, pad_inset = get("strip_half"), get("pad_inset")
    edge_margin, dummy_length = get("edge_margin"), get("dummy_length")
    centre = {}

    def span(name):
        return fingers[name] * (length[name] + 2 * contact_offset) - 2 * contact_offset

    def diffusion_left(name):
        return centre[name] - span(name) / 2 - diffusion_end

    def diffusion_right(name):
        return centre[name] + span(name) / 2 + diffusion_end

    def next_to(previous, name):
        return diffusion_right(previous) + diffusion_space + diffusion_end + span(name) / 2

    def after_tap(tap_x1, name):
        return tap_x1 + tap_width + diffusion_space + diffusion_end + span(name) / 2

    # Rows N and S
    rail_top = get("implant_margin") + rail_height
    row_n_top = rail_top + diffusion_space + width["XMND"]
    row_s_bottom = row_n_top + gate_head["nfet"] + poly_space + poly_endcap
    sink_width = max(width["XMSP"], width["XMSC"])
    mirror_width = max(width["XMDP"], width["XMSN"])
    well_s_y2 = row_s_bottom + mirror_width + nwell_enclosure
    row_s_pads = max(row_s_bottom + sink_width + pad_offset["nfet"],
                     row_s_bottom + mirror_width + pad_offset["pfet"])

    # Row G in the ring, with the A tap along its top
    ring_y1 = max(row_s_pads + contact_half + contact_to_tap, row_s_bottom + sink_width + diffusion_space,
                  well_s_y2 + ptap_to_nwell)
    well_a_y1 = max(well_s_y2 + nwell_space, ring_y1 + tap_width + ptap_to_nwell)
    row_g_bottom = max(well_a_y1 + nwell_enclosure,
                       ring_y1 + tap_width + contact_to_tap + contact_half + pad_offset[kind["XMR"]])
    row_g_top = row_g_bottom + max(width["XMP"], width["XMR"])
    well_a_y2 = row_g_top + diffusion_space + tap_width + nwell_enclosure
    ring_y2 = well_a_y2 + ptap_to_nwell + tap_width

    # Row P and the VDD rail
    well_p_y1 = max(well_a_y2 + nwell_space, ring_y2 + ptap_to_nwell)
    row_p_bottom = max(well_p_y1 + nwell_enclosure,
                       ring_y2 + contact_to_tap + contact_half + pad_offset[kind["XMPDA"]])
    row_p_top = row_p_bottom + width["XMPD"]
    cell_height = row_p_top + metal_space + rail_height

    # XMFP with its GN tap at the bottom left, its gate pad under the A column
    ring_x1 = edge_margin
    a_x1 = ring_x1 + tap_width + metal_space
    a_x2 = a_x1 + 2 * strip_half
    centre["XMFP"] = a_x1 - pad_inset + length["XMFP"] / 2
    well_gn_x1 = diffusion_left("XMFP") - nwell_enclosure
    well_gn_x2 = diffusion_right("XMFP") + diffusion_space + tap_width + nwell_enclosure

    # Row G
    centre["XMN"] = max(a_x2 + metal_space - pad_inset,
                        ring_x1 + tap_width + diffusion_space + diffusion_end) + length["XMN"] / 2
    well_a_x1 = diffusion_right("XMN") + ndiff_to_nwell
    centre["XMP"] = well_a_x1 + nwell_enclosure + diffusion_end + length["XMP"] / 2
    centre["DR1"] = next_to("XMP", "DR1")
    centre["XMR"] = next_to("DR1", "XMR")
    centre["DR2"] = next_to("XMR", "DR2")
    well_a_x2 = diffusion_right("DR2") + nwell_enclosure
    ring_x2 = well_a_x2 + ptap_to_nwell + tap_width

    # Rows N and S from one n+ space right of the GN well, the mirror's tap between XMDP and XMSN
    centre["DN1"] = well_gn_x2 + ndiff_to_nwell + diffusion_end + dummy_length / 2
    for previous, name in (("DN1", "XMNDA"), ("XMNDA", "XMNDB"), ("XMNDB", "DN2")):
        centre[name] = next_to(previous, name)
    centre["DN3"] = centre["DN1"]
    for previous, name in (("DN3", "XMSP"), ("XMSP", "XMSC"), ("XMSC", "DN4")):
        centre[name] = next_to(previous, name)
    centre["DP1"] = diffusion_right("DN4") + ndiff_to_nwell + nwell_enclosure + diffusion_end + dummy_length / 2
    centre["XMDP"] = next_to("DP1", "XMDP")
    centre["XMSN"] = after_tap(diffusion_right("XMDP") + diffusion_space, "XMSN")
    centre["DP2"] = next_to("XMSN", "DP2")
    well_s_x2 = diffusion_right("DP2") + nwell_enclosure

    # Row P between well taps at both ends and in the break
    tap_p_left = edge_margin
    centre["DP3"] = after_tap(tap_p_left, "DP3")
    centre["XMPDA"] = next_to("DP3", "XMPDA")
    centre["XMPDB"] = after_tap(diffusion_right("XMPDA") + diffusion_space, "XMPDB")
    centre["DP4"] = next_to("XMPDB", "DP4")
    well_p_x1 = tap_p_left - nwell_enclosure
    well_p_x2 = diffusion_right("DP4") + diffusion_space + tap_width + nwell_enclosure

    cell_width = max(max(well_a_x2, well_s_x2, well_p_x2) + get("well_edge_margin"), ring_x2 + edge_margin,
                     diffusion_right("DN2") + edge_margin)
    left = min(0.0, well_gn_x1, well_p_x1)
    top = max(cell_height, row_p_top + nwell_enclosure)
    return Outline.of(generators, left, 0.0, cell_width, top)


# Low-pass cell

def _capacitor_span(capacitor, gap):
    """Width of the MIM units, laid in mirrored pairs whose top plates face a gap of the given size."""
    unit = capacitor.w + CAPACITOR_MARGIN
    pairs, single = divmod(capacitor.units, 2)
    groups = pairs + single
    return capacitor.units * unit + (pairs + single / 2) * gap + (groups - 1) * MET3_SPACE


def capacitor_footprint(capacitor, generators=None):
    """Width and height (um) of MIM units laid as khn_lpf lays them, with their bottom plates."""
    if not isinstance(capacitor, Capacitor):
        raise ValueError(f"capacitor must be a Capacitor, not {capacitor!r}")
    generators = generators or Generators()
    return _capacitor_span(capacitor, generators.lpf.number("cap_gap")), capacitor.l + CAPACITOR_RIM


def _row_a_ends(counts, generators):
    """Left and right ends of the diffusion of row A in khn_lpf (um)."""
    get = generators.lpf.number
    row_x0 = get("column_x(VSS)") + (LEFT_COLUMNS - 1) * get("column_pitch") + COLUMN_TO_ROW
    row_a_l = max(counts.m1[1], counts.output[1])
    row_a_length = _row_length(counts.m1_units + counts.output_units + 2, row_a_l, get("device_gap"))
    return row_x0, row_x0 + row_a_length


def capacitor_block(counts, generators=None):
    """Edges (left, bottom, right, top) in um of the MIM units of khn_lpf with their bottom plates.

    The units stand on the bottom edge of the cell, centred on row A as khn_lpf.tcl centres them.
    A cell without C has no block, and the answer is None.
    """
    if not isinstance(counts, LpfCounts):
        raise ValueError(f"counts must be LpfCounts, not {counts!r}")
    if counts.capacitor is None:
        return None
    generators = generators or Generators()
    row_x0, row_a_end = _row_a_ends(counts, generators)
    centre = (row_x0 + row_a_end) / 2
    span = _capacitor_span(counts.capacitor, generators.lpf.number("cap_gap"))
    edges = (centre - span / 2, 0.0, centre + span / 2, counts.capacitor.l + CAPACITOR_RIM)
    return tuple(round(generators.snap(edge), 6) for edge in edges)


def lpf_cell(counts, generators=None, block=None):
    """Outline of khn_lpf for the given counts, arranged as khn_lpf.tcl arranges its own.

    Row A holds M1 and the output group, row B the followers and the output cascodes, and row C
    the pMOS sources of Ibf in their n-well, each row with a dummy at both ends. The tracks of
    the stack run between rows B and A. khn_prres stands below the stack at the right end of
    row A, and the MIM units lie over the rows, centred on row A. When rows B and C reach past
    the left edge of khn_prres, the block and the right-hand columns move right. block is the
    outline of another khn_prres than the script's.
    """
    if not isinstance(counts, LpfCounts):
        raise ValueError(f"counts must be LpfCounts, not {counts!r}")
    generators = generators or Generators()
    get = generators.lpf.number
    gap, well_margin = get("device_gap"), get("well_margin")
    track_pitch, column_pitch = get("track_pitch"), get("column_pitch")
    block = block or prres_block(generators)

    # Rows
    row_a_w = max(counts.m1[0], counts.output[0])
    row_b_w = max(counts.follower[0], counts.cascode[0])
    row_b_l = max(counts.follower[1], counts.cascode[1])
    row_b_length = _row_length(counts.follower_units + counts.output_units + 2, row_b_l, gap)
    row_c_length = _row_length(counts.source_units + 2, counts.source[1], gap)

    # Columns and row ends
    column_vss = get("column_x(VSS)")
    row_x0, row_a_end = _row_a_ends(counts, generators)
    row_c_x0 = row_x0 + row_b_length + NDIFF_TO_NWELL + NWELL_ENCLOSURE + well_margin + COLUMN_TO_ROW
    well_c_x2 = row_c_x0 + row_c_length + COLUMN_TO_ROW + VDD_STUB + well_margin
    block_right = max(row_a_end, well_c_x2 + well_margin + block.width)
    right_edge = block_right + COLUMN_TO_ROW + (RIGHT_COLUMNS - 1) * column_pitch + COLUMN_TO_ROW

    # Stack heights from the bottom rail up
    def oca_track(y0):
        row_b_top = y0 + FIRST_TRACK + track_pitch + GATE_BAR + GATE_REACH + max(row_b_w, counts.source[0])
        return row_b_top + ROW_TO_TRACK + STACK_TRACKS.index("OCA") * track_pitch

    y0 = max(NWELL_ENCLOSURE + well_margin, block.height + BLOCK_CLEARANCE - oca_track(0.0))
    vssa = oca_track(y0) + (len(STACK_TRACKS) - 1 - STACK_TRACKS.index("OCA")) * track_pitch
    track_g = vssa + ROW_TO_TRACK + row_a_w + GATE_REACH + GATE_TO_TRACK + track_pitch
    rail_top = track_g + GATE_TO_TRACK + RAIL

    left = min(0.0, column_vss - TAP_OVERHANG - IMPLANT)
    right = max(right_edge, right_edge - TAP_SHORT + IMPLANT)
    bottom = min(0.0, y0 - NWELL_ENCLOSURE - well_margin, y0 - IMPLANT)
    top = max(rail_top + IMPLANT, block.height)

    # Capacitor units over the rows
    if counts.capacitor is not None:
        capacitor_left, _, capacitor_right, capacitor_top = capacitor_block(counts, generators)
        left, right = min(left, capacitor_left), max(right, capacitor_right)
        top = max(top, capacitor_top)

    return Outline.of(generators, left, bottom, right, top)
