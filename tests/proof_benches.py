"""Ngspice benches of the proof test"""

import logging
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from khn import spice
from khn.characterise import Corner, corners_from_limits

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "khn.limits.toml"
CONFIG = ROOT / "signoff" / "khn_lpf.toml"
LPF_NETLIST = ROOT / "build" / "netlist" / "khn_lpf.spice"
PRRES_NETLIST = ROOT / "build" / "netlist" / "khn_prres.spice"
EXTRACTED_LPF = ROOT / "build" / "extracted" / "khn_lpf.spice"
TIMEOUT = 900
SETTLE_LIMIT_MV = 0.1
PLAN_GAINS = {"h": 1.0, "a1": 2.0, "a0": 5.0, "hbp": 1.0}
SWEEP_RATIO = 100

# Inside the datasheet range, near the VCP of 30 Hz, 20 Hz and 15 Hz that the lpf bench finds for each corner
PROOF_VCPS = {
    "tt": (0.045, 0.06, 0.075),
    "ss_cold": (0.04, 0.05, 0.065),
    "ff_hot": (0.06, 0.075, 0.095),
}

# Both ends and the middle of the datasheet range at tt and VA = 0.85 V, where the well-at-VDD pair's drop
# (about 7, 15 and 27 mV) stays inside the pair table's 40 mV. At ff_hot it passes 40 mV everywhere in the range.
PAIR_DROP_CORNER = "tt"
PAIR_DROP_VA = 0.85
PAIR_DROP_VCPS = (0.035, 0.0675, 0.1)

SFG_FIGURES = ("vcp_v", "g_op_mv", "g_ac_mv", "g_settle_mv", "idd_ua", "lp_dc",
               "y1_v", "y2_v", "y3_v", "x1_v", "x2_v", "x3_v")
SFG_SETTLED_FIGURES = ("f0_hz", "q")
CELL_DC_FIGURES = ("vcp_v", "vout_v", "dc_err_pct", "im1_ua", "iout_ua", "ibf_ua", "y_v", "x_v", "oc_v",
                   "g_settle_mv")
PAIR_DROP_FIGURES = ("vcp_v", "va_v", "vcn_v", "drop_vdd_mv", "drop_a_mv", "seed_spread_mv")
CELL_THD_FIGURES = ("vcp_v", "modulation", "ibf_ua", "g_op_mv", "g_tran_mv", "g_settle_mv", "yg_max_mv",
                    "span_s", "thd_pct", "h2_pct", "h3_pct")
SFG_THD_OUTPUTS = {"lp": 5.0, "bp": 20.0}
SFG_THD_FIGURES = ("hz", "g_tran_mv", "across1_mv", "across2_mv", "span_s", "fundamental_ua", "thd_pct", "h2_pct",
                   "h3_pct")
PLAN_OUTPUT_GAINS = {"hlp": 0.5, "hbpo": 0.5}


@dataclass(frozen=True)
class Point:
    """The figures of one operating point, and whether G was settled at it.

    An unsettled point keeps every figure that was printed, and the caller must refuse its figures.
    """
    figures: dict
    settled: bool

    def __getitem__(self, name):
        return self.figures[name]


# Set-up

def corner_entry(corner, limits=LIMITS):
    """A corner of the limits file by name, or a Corner as it is."""
    if isinstance(corner, Corner):
        return corner
    found = {entry.name: entry for entry in corners_from_limits(limits)}
    if corner not in found:
        raise ValueError(f"no corner {corner!r} in {limits}, it has {', '.join(found)}")
    return found[corner]


def simulator_options(reltol_scale=1.0, config=CONFIG):
    """The sign-off's [spice] options with reltol divided by reltol_scale."""
    if not reltol_scale > 0:
        raise ValueError(f"reltol_scale must be positive, not {reltol_scale!r}")
    try:
        options = tomllib.loads(Path(config).read_text())["spice"]["options"]
    except (KeyError, TypeError) as error:
        raise spice.SpiceError(f"{config} has no [spice] options: {error}") from None
    fields = options.split()
    names = [field.partition("=")[0] for field in fields]
    if names.count("reltol") != 1:
        raise spice.SpiceError(f"[spice] options of {config} hold no single reltol: {options!r}")
    if reltol_scale == 1:
        return options
    for index, field in enumerate(fields):
        name, _, value = field.partition("=")
        if name == "reltol":
            fields[index] = f"reltol={float(value) / reltol_scale:.6g}"
    return " ".join(fields)


def set_lines(text, **values):
    """A deck with each named .param or set line given a new value; each name must have exactly one line."""
    for name, value in values.items():
        if isinstance(value, (tuple, list)):
            value = "( " + " ".join(_number(item) for item in value) + " )"
        elif not isinstance(value, str):
            value = _number(value)
        pattern = rf"^(\s*(?:\.param|set) {re.escape(name)} = ).*$"
        text, count = re.subn(pattern, lambda match: match.group(1) + value, text, flags=re.M)
        if count != 1:
            raise ValueError(f"the deck has {count} lines that set {name}, not one")
    return text


def _number(value):
    return f"{float(value):.9g}"


def well_at_vdd_netlist(text):
    """khn_prres renamed khn_prres_well_vdd, with the body of XMP on VDD instead of A."""
    text, count = re.subn(r"^\.subckt khn_prres ", ".subckt khn_prres_well_vdd ", text, flags=re.M | re.I)
    if count != 1:
        raise ValueError("the netlist holds no single .subckt khn_prres")
    text, count = re.subn(r"^(XMP\s+B\s+GP\s+M\s+)A(\s)", r"\1VDD\2", text, flags=re.M)
    if count != 1:
        raise ValueError("the netlist holds no single XMP B GP M A line")
    return text


def _run(case, netlists, corner, reltol_scale, folder, values, expect=(), may_fail=(), lines=()):
    corner = corner_entry(corner)
    text = set_lines((CASES / case).read_text(), **values)
    if lines:
        text = with_lines(text, lines)
    deck = spice.build_deck(text, netlists, corner=corner.process, temp=corner.temp, vdd=corner.vdd,
                            res=corner.res, cap=corner.cap)
    title, _, body = deck.partition("\n")
    deck = f"{title}\n.option {simulator_options(reltol_scale)}\n{body}"
    log.info(f"{case} at {corner.name}, reltol scaled by {reltol_scale:g}")
    start = time.monotonic()
    figures = spice.run(deck, TIMEOUT, folder, expect=expect, may_fail=may_fail)
    log.info(f"{case} at {corner.name} took {time.monotonic() - start:.1f} s")
    return figures


def _require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.MissingFigure(f"{where}: ngspice printed no {', '.join(missing)}")


def _settled(figures):
    return figures["g_settle_mv"] <= SETTLE_LIMIT_MV


# Signal-flow graph

def sfg_points(figures, vcps):
    """The points of an SFG run by VCP, from its printed figures."""
    _require(figures, ("f_start_hz",), "sfg run")
    points = {}
    for k, vcp in enumerate(vcps, start=1):
        prefix = f"p{k}_"
        own = {name[len(prefix):]: value for name, value in figures.items() if name.startswith(prefix)}
        _require(own, SFG_FIGURES, f"sfg point {k}")
        if abs(own["vcp_v"] - vcp) > 1e-9:
            raise spice.SpiceError(f"sfg point {k} ran at VCP = {own['vcp_v']} V, not {vcp} V")
        settled = _settled(own)

        # An unsettled point may leave no 90 degree turn in the band
        if settled:
            _require(own, SFG_SETTLED_FIGURES, f"sfg point {k}")
            if own["f0_hz"] < SWEEP_RATIO * figures["f_start_hz"]:
                raise spice.SpiceError(f"sfg point {k}: f0 = {own['f0_hz']:.4g} Hz is less than {SWEEP_RATIO} "
                                       f"times the sweep's start at {figures['f_start_hz']:g} Hz")
        points[vcp] = Point(own, settled)
    return points


def run_sfg(corner, vcps, gains, folder, reltol_scale=1.0, loads=None, own_units=2):
    """f0, Q, supply current, Y and X of the three-cell signal-flow graph at each VCP.

    gains holds h, a1, a0 and hbp, or is None for the plan's values. loads holds the output units on G of
    LPF-1, LPF-2 and LPF-3 in all, or is None for the cells' own groups alone. Returns the points by VCP and
    the log folder.
    """
    vcps = tuple(float(vcp) for vcp in vcps)
    if not vcps or len(set(vcps)) != len(vcps):
        raise ValueError(f"give distinct VCP values, not {vcps!r}")
    gains = dict(PLAN_GAINS if gains is None else gains)
    if set(gains) != set(PLAN_GAINS):
        raise ValueError(f"gains must name exactly {', '.join(PLAN_GAINS)}, not {', '.join(gains)}")

    values = {name: float(value) for name, value in gains.items()}
    values.update(vcp_list=vcps, point_list=tuple(range(1, len(vcps) + 1)), vcp_lo=min(vcps))
    may_fail = [f"p{k}_f0_hz" for k in range(1, len(vcps) + 1)]
    folder = Path(folder)
    lines = filter_loads(loads, own_units) if loads else ()
    figures = _run("proof_sfg.sp", [LPF_NETLIST], corner, reltol_scale, folder, values, may_fail=may_fail,
                   lines=lines)
    points = sfg_points(figures, vcps)
    for vcp, point in points.items():
        log.info(f"VCP {vcp:g} V: f0 {point.figures.get('f0_hz', float('nan')):.4g} Hz, "
                 f"q {point.figures.get('q', float('nan')):.4g}, g_settle {point['g_settle_mv']:.3g} mV"
                 + ("" if point.settled else ", unsettled"))
    return points, folder


# Extracted cell

def extract(config=ROOT / "signoff" / "khn.toml"):
    """The netlist of the drawn khn_lpf as signoff extracts it, made afresh from the current layout."""
    program = shutil.which("signoff")
    if program is None:
        raise spice.SpiceError("signoff is not on PATH, so the drawn cell cannot be extracted")
    result = subprocess.run([program, "extract", str(config.relative_to(ROOT)), "khn_prres", "khn_lpf"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not EXTRACTED_LPF.is_file():
        raise spice.SpiceError(f"signoff extract failed with {result.returncode}: {result.stdout[-500:]}"
                               f"{result.stderr[-500:]}")
    return EXTRACTED_LPF


# Gate load on G

def gate_load(node, units, name, output=(1.0, 8.0), cascode=(4.0, 1.0)):
    """Netlist lines of output units of the cell on a node, each cascoded at VBF into the 0.9 V source vload.

    The units are repeated kit devices, one line each, whose drains meet at a node of their own (name).
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 0:
        raise ValueError(f"give a whole number of units, not {units!r}")
    lines = [f"x{name}g{k} {name} {node} 0 0 sky130_fd_pr__nfet_01v8 w={output[0]:g} l={output[1]:g} nf=1"
             for k in range(1, units + 1)]
    lines += [f"x{name}c{k} load vbf {name} 0 sky130_fd_pr__nfet_01v8 w={cascode[0]:g} l={cascode[1]:g} nf=1"
              for k in range(1, units + 1)]
    return lines


def filter_loads(units, own_units):
    """Lines that load G of the deck's cells xl1, xl2 and xl3 with units[k] output units in all.

    own_units is the cell's own output group, which the netlist already holds, so each G gets the rest.
    """
    units = tuple(units)
    if len(units) != 3 or min(units) < own_units:
        raise ValueError(f"give three loads of at least {own_units} units, not {units!r}")
    lines = ["vload load 0 0.9"]
    for k, total in enumerate(units, start=1):
        lines += gate_load(f"xl{k}.g", total - own_units, f"gl{k}")
    return lines


def with_lines(text, lines):
    """A deck with netlist lines added ahead of its control block."""
    if text.count("\n.control\n") != 1:
        raise ValueError("the deck has no single .control line")
    return text.replace("\n.control\n", "\n" + "".join(f"{line}\n" for line in lines) + ".control\n", 1)


def cell_load_point(figures, vcp, units):
    """The -3 dB frequency of each loaded cell by its total gate units on G."""
    names = [f"units{k}" for k in (1, 2, 3)] + [f"f3db{k}_hz" for k in (1, 2, 3)]
    _require(figures, ("vcp_v", "g_settle_mv", *names), "cell load run")
    if abs(figures["vcp_v"] - vcp) > 1e-9 or tuple(int(figures[f"units{k}"]) for k in (1, 2, 3)) != tuple(units):
        raise spice.SpiceError(f"cell load run at VCP {figures['vcp_v']} V with "
                               f"{[figures[f'units{k}'] for k in (1, 2, 3)]} units, not {vcp} V with {list(units)}")
    corners = {total: figures[f"f3db{k}_hz"] for k, total in enumerate(units, start=1)}
    return Point({"corners": corners, "g_settle_mv": figures["g_settle_mv"]}, _settled(figures))


def run_cell_load(corner, vcp, units, own_units, folder, netlist=EXTRACTED_LPF, reltol_scale=1.0):
    """-3 dB frequency of three khn_lpf cells at one VCP, with units[k] output units in all on each G.

    own_units is the cell's own output group, which the netlist already holds, so each G gets the rest.
    """
    units = tuple(int(total) for total in units)
    if len(set(units)) != len(units):
        raise ValueError(f"give three distinct loads, not {units!r}")
    folder = Path(folder)
    figures = _run("proof_cell_load.sp", [netlist], corner, reltol_scale, folder, {"vcp_run": vcp, "units_list": units},
                   lines=filter_loads(units, own_units))
    point = cell_load_point(figures, vcp, units)
    log.info(f"VCP {vcp:g} V: " + ", ".join(f"{total} units {value:.5g} Hz" for total, value in
                                              point["corners"].items()) + f", g_settle {point['g_settle_mv']:.3g} mV")
    return point, folder


# Cell alone

def cell_dc_point(figures):
    _require(figures, CELL_DC_FIGURES, "cell DC run")
    return Point(dict(figures), _settled(figures))


def run_cell_dc(corner, vcp, vout, folder, reltol_scale=1.0):
    """DC output error of one khn_lpf against M1's drain current, IN at zero and OUT held at vout."""
    folder = Path(folder)
    figures = _run("proof_cell_dc.sp", [LPF_NETLIST], corner, reltol_scale, folder,
                   {"vcp_run": vcp, "vout_run": vout})
    point = cell_dc_point(figures)
    if abs(point["vcp_v"] - vcp) > 1e-9 or abs(point["vout_v"] - vout) > 1e-9:
        raise spice.SpiceError(f"cell DC run at VCP {point['vcp_v']} V and OUT {point['vout_v']} V, "
                               f"not {vcp} V and {vout} V")
    log.info(f"dc_err {point['dc_err_pct']:.4g} %, g_settle {point['g_settle_mv']:.3g} mV")
    return point, folder


def cell_thd_point(figures):
    _require(figures, CELL_THD_FIGURES, "cell THD run")

    # Expect exactly two periods of 5 Hz, less one sample of 0.5 ms
    if abs(figures["span_s"] - 0.3995) > 1e-6:
        raise spice.SpiceError(f"the Fourier sum spans {figures['span_s']} s, not two periods")
    return Point(dict(figures), _settled(figures))


def run_cell_thd(corner, vcp, modulation, folder, reltol_scale=1.0):
    """THD, second and third harmonic of one khn_lpf at 5 Hz, IN = modulation times Ibf."""
    folder = Path(folder)
    figures = _run("proof_cell_thd.sp", [LPF_NETLIST], corner, reltol_scale, folder,
                   {"vcp_run": vcp, "modulation": modulation})
    point = cell_thd_point(figures)
    log.info(f"THD {point['thd_pct']:.4g} %, H2 {point['h2_pct']:.4g} %, H3 {point['h3_pct']:.4g} %, "
             f"g_settle {point['g_settle_mv']:.3g} mV")
    return point, folder


# Signal-flow graph distortion

def sfg_thd_point(figures, vcp, amplitude, samples):
    """LP and BP figures of an SFG THD run, each named with its output's prefix."""
    _require(figures, ("vcp_v", "amplitude_a", "periods", "samples", "g_op_mv", "g_settle_mv"), "sfg THD run")
    if abs(figures["vcp_v"] - vcp) > 1e-9 or abs(figures["amplitude_a"] / amplitude - 1) > 1e-6:
        raise spice.SpiceError(f"sfg THD run at VCP {figures['vcp_v']} V and {figures['amplitude_a']} A, "
                               f"not {vcp} V and {amplitude} A")
    for output, frequency in SFG_THD_OUTPUTS.items():
        _require(figures, [f"{output}_{name}" for name in SFG_THD_FIGURES], "sfg THD run")
        if figures[f"{output}_hz"] != frequency:
            raise spice.SpiceError(f"the {output} output ran at {figures[f'{output}_hz']} Hz, not {frequency} Hz")

        # Expect exactly two periods, less one sample
        span = (2 - 1 / samples) / frequency
        if abs(figures[f"{output}_span_s"] - span) > 1e-3 / (frequency * samples):
            raise spice.SpiceError(f"the {output} Fourier sum spans {figures[f'{output}_span_s']} s, not two periods")
    return Point(dict(figures), _settled(figures))


def run_sfg_thd(corner, vcp, amplitude, gains, folder, reltol_scale=1.0, samples=400, loads=None, own_units=2):
    """THD, second and third harmonic of LP at 5 Hz and BP at 20 Hz of the three-cell graph.

    IN = amplitude sin(2 pi f t). gains holds h, a1, a0, hbp, hlp and hbpo, or is None for the plan's values, and
    samples is the number of time steps a period, and loads and own_units are as in run_sfg.
    """
    gains = dict({**PLAN_GAINS, **PLAN_OUTPUT_GAINS} if gains is None else gains)
    if set(gains) != set(PLAN_GAINS) | set(PLAN_OUTPUT_GAINS):
        raise ValueError(f"gains must name exactly {', '.join([*PLAN_GAINS, *PLAN_OUTPUT_GAINS])}, "
                         f"not {', '.join(gains)}")
    if not amplitude > 0 or int(samples) != samples or samples < 40:
        raise ValueError(f"give a positive amplitude and at least 40 whole samples, not {amplitude!r}, {samples!r}")

    values = {name: float(value) for name, value in gains.items()}
    values.update(vcp_run=vcp, amplitude=amplitude, samples=int(samples), hz_list=tuple(SFG_THD_OUTPUTS.values()))
    folder = Path(folder)
    lines = filter_loads(loads, own_units) if loads else ()
    figures = _run("proof_sfg_thd.sp", [LPF_NETLIST], corner, reltol_scale, folder, values, lines=lines)
    point = sfg_thd_point(figures, vcp, amplitude, samples)
    for output, frequency in SFG_THD_OUTPUTS.items():
        log.info(f"{output} at {frequency:g} Hz: THD {point[f'{output}_thd_pct']:.4g} %, "
                 f"H2 {point[f'{output}_h2_pct']:.4g} %, H3 {point[f'{output}_h3_pct']:.4g} %, "
                 f"across RG up to {max(point[f'{output}_across1_mv'], point[f'{output}_across2_mv']):.3g} mV")
    log.info(f"g_settle {point['g_settle_mv']:.3g} mV")
    return point, folder


# Pseudo-resistor pair

def pair_drop_point(figures):
    """Drops of the pair; the point is settled when a second seed of B gives the same drops within 0.1 mV."""
    _require(figures, PAIR_DROP_FIGURES, "pair drop run")
    return Point(dict(figures), figures["seed_spread_mv"] <= SETTLE_LIMIT_MV)


def run_pair_drop(corner, vcp, va, folder, vcn, reltol_scale=1.0):
    """V(A) - V(B) of khn_prres with B floating, as drawn and with the pfet well on VDD."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "khn_prres_well_vdd.spice"
    copy.write_text("* khn_prres with the pfet well on VDD, made by tests/proof_benches.py\n"
                    + well_at_vdd_netlist(PRRES_NETLIST.read_text()))
    figures = _run("proof_pair_drop.sp", [PRRES_NETLIST, copy], corner, reltol_scale, folder,
                   {"vcp_run": vcp, "va_run": va, "vcn_run": vcn})
    point = pair_drop_point(figures)
    if abs(point["vcp_v"] - vcp) > 1e-9 or abs(point["va_v"] - va) > 1e-9 or abs(point["vcn_v"] - vcn) > 1e-9:
        raise spice.SpiceError(f"pair drop run at VCP {point['vcp_v']} V, VA {point['va_v']} V and VCN "
                               f"{point['vcn_v']} V, not {vcp} V, {va} V and {vcn} V")
    log.info(f"VCP {vcp:g} V: drop with the well on VDD {point['drop_vdd_mv']:.4g} mV, "
             f"as drawn {point['drop_a_mv']:.4g} mV")
    return point, folder


# Sized cells

# Unit lines of khn_lpf as drawn, by the sizing's device that sets their size, and the parameters of that size
LPF_UNITS = {"m1": ("XM1A", "XM1B"), "output": ("XOA", "XOB"), "cascode": ("XCA", "XCB"),
             "follower": ("XMFA", "XMFB"), "source": ("XMBA", "XMBB"), "capacitor": ("XC1", "XC2")}
LPF_SIZES = {"m1": ("w_m1", "l_m1"), "output": ("w_out", "l_out"), "cascode": ("w_casc", "l_casc"),
             "follower": ("w_mf", "l_mf"), "source": ("w_mb", "l_mb"), "capacitor": ("w_cap", "l_cap")}

# Replica and divider unit lines of khn_prres as drawn
PRRES_UNITS = {"replica": tuple(f"XMR{k}" for k in range(16)), "divider_p": tuple(f"XMPD{k}" for k in range(16)),
               "divider_n": tuple(f"XMND{k}" for k in range(16))}

# Length of a drain or source region of the kit's devices as xschem writes them (um)
DIFFUSION = 0.29

_DEVICE = re.compile(r"^(?P<name>X\w+)\s+(?P<nodes>(?:\S+\s+)+?)(?P<model>sky130_fd_pr__\w+)"
                     r"(?P<fields>(?:\s+\w+=(?:'[^']*'|[^\s'=]+))*)\s*$")
_FIELD = re.compile(r"(\w+)=('[^']*'|[^\s'=]+)")


@dataclass(frozen=True)
class DeviceLine:
    """One kit device of a netlist: its name, nodes, model and fields as written."""
    name: str
    nodes: tuple
    model: str
    fields: dict

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *(f"{key}={value}" for key, value in self.fields.items())])


def device_line(line, where):
    """A kit device line read into its parts; a line that does not read as one fails."""
    match = _DEVICE.match(line.strip())
    nodes = match["nodes"].split() if match else []
    fields = dict(_FIELD.findall(match["fields"])) if match else {}
    wanted = 2 if match and "cap_mim" in match["model"] else 4
    if not match or len(nodes) != wanted or not {"W", "L"} <= set(fields):
        raise ValueError(f"{where}: cannot read the device line {line.strip()!r}")
    return DeviceLine(match["name"], tuple(nodes), match["model"], fields)


def _logical_lines(text):
    """Netlist lines with each + continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subcircuit(lines, name, where):
    """First and last line index of a subcircuit's body."""
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"{where} holds {len(starts)} .subckt {name} lines, not one")
    end = next((k for k in range(starts[0] + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise ValueError(f"{where}: .subckt {name} has no .ends")
    return starts[0] + 1, end


def _instances(body, cell, where):
    """The instance lines of a subcircuit's body by name."""
    found = {}
    for line in body:
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            if fields[0] in found:
                raise ValueError(f"{where}: {cell} has two lines of {fields[0]}")
            found[fields[0]] = line
    return found


def _drawn(instances, names, cell, where):
    missing = [name for name in names if name not in instances]
    if missing:
        raise ValueError(f"{where}: {cell} has no device line of {', '.join(missing)}")
    return [device_line(instances[name], f"{where}, {cell}") for name in names]


def _letters(k):
    return chr(65 + k) if k < 26 else chr(64 + k // 26) + chr(65 + k % 26)


def _unit_name(first, k):
    """The name of unit k of a group whose first unit is first, in the group's own way of counting."""
    prefix = first.rstrip("0123456789")
    if prefix != first:
        return f"{prefix}{int(first[len(prefix):]) + k}"
    return first[:-1] + _letters(k)


def _units(drawn, count):
    """count unit lines of a group: each drawn line where the count is as drawn, else the first drawn line as the
    first unit, the last as the last and the second as each one between, so that the outer units keep their
    outer diffusion."""
    if count == len(drawn):
        templates = list(drawn)
    else:
        templates = [drawn[0] if k == 0 else drawn[-1] if k == count - 1 else drawn[1] for k in range(count)]
    return [DeviceLine(_unit_name(drawn[0].name, k), line.nodes, line.model, line.fields)
            for k, line in enumerate(templates)]


def _literal(line, name, where):
    try:
        return float(line.fields[name])
    except (KeyError, ValueError):
        raise ValueError(f"{where}: {line.name} has no number for {name}: {line.text()!r}") from None


def _resized(line, size, where):
    """A device line of literal values at a new W and L, with its diffusion and contact resistance to match.

    xschem writes a whole drain or source region as area W * 0.29 and perimeter 2 (W + 0.29), and a region
    shared with the next unit as half of each. So ad and as scale with W, and pd and ps move by the two W edges
    times the region's share; this gives back 2 (W + 0.29) or W + 0.29 for the lines as drawn. nrd and nrs are
    0.29 / W.
    """
    (w, l), old = size, _literal(line, "W", where)
    fields = dict(line.fields, W=_number(w), L=_number(l))
    for area, perimeter in (("ad", "pd"), ("as", "ps")):
        value = _literal(line, area, where)
        share = value / (DIFFUSION * old)
        fields[area] = _number(value * w / old)
        fields[perimeter] = _number(_literal(line, perimeter, where) + 2 * share * (w - old))
    for name in ("nrd", "nrs"):
        fields[name] = _number(_literal(line, name, where) * old / w)
    return DeviceLine(line.name, line.nodes, line.model, fields)


def _replaced(body, groups):
    """A body with each group of drawn lines, named by its first line, replaced by its new lines."""
    first = {names[0]: lines for names, lines in groups.items()}
    dropped = {name for names in groups for name in names[1:]}
    result = []
    for line in body:
        name = line.split()[0] if line.split() else ""
        if name in first:
            result += [device.text() for device in first[name]]
        elif name not in dropped:
            result.append(line)
    return result


def _set_sizes(body, values, where):
    """A body whose .param lines give each named parameter a new value; each must be set exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}=\S+")
        counts = [len(pattern.findall(line)) if line.lower().startswith(".param") else 0 for line in body]
        if sum(counts) != 1:
            raise ValueError(f"{where}: khn_lpf sets {name} on {sum(counts)} .param lines, not one")
        body = [pattern.sub(f"{name}={_number(value)}", line) if count else line for line, count in zip(body, counts)]
    return body


def sized_netlist(sizing, netlist=LPF_NETLIST):
    """khn_lpf and khn_prres of a netlist with the devices of a sizing, as netlist text.

    khn_lpf takes its unit sizes through its .param line, whose device lines write ad, as, pd and ps from W
    already, and its unit counts by repeating unit lines. A MOS capacitor unit is an nfet with its gate on G
    and the rest on VSS, written as M1's lines are. khn_prres takes the pair's pfet and nfet, the replica
    units and the divider's diodes and copies; the sinks and the mirror of its drive stay as drawn, as the
    model's drive tables hold them. Each device of khn_prres holds literal values, which _resized moves to the
    new W.
    """
    netlist = Path(netlist)
    where = netlist.name
    lines = _logical_lines(netlist.read_text())
    s = sizing
    devices = {"m1": s.m1, "output": s.output, "cascode": s.cascode, "follower": s.follower, "source": s.source,
               "capacitor": s.capacitor}
    counts = {"m1": s.m1.units, "output": s.output.units, "cascode": s.output.units, "follower": s.follower.units,
              "source": s.source.units, "capacitor": s.capacitor.units}

    # khn_lpf
    start, end = _subcircuit(lines, "khn_lpf", where)
    body = lines[start:end]
    sizes = {}
    for name, (w, l) in LPF_SIZES.items():
        sizes[w], sizes[l] = devices[name].w, devices[name].l
    body = _set_sizes(body, sizes, where)
    instances = _instances(body, "khn_lpf", where)
    groups = {}
    for name, names in LPF_UNITS.items():
        drawn = _drawn(instances, names, "khn_lpf", where)

        # Draw a MOS capacitor unit as M1's line with the capacitor's size
        if name == "capacitor" and s.capacitor_kind == "nfet_01v8":
            m1 = _drawn(instances, LPF_UNITS["m1"][:1], "khn_lpf", where)[0]
            fields = dict(m1.fields, L="{l_cap}", W="{w_cap}", nf="1")
            drawn = [DeviceLine(line.name, ("VSS", "G", "VSS", "VSS"), m1.model, fields) for line in drawn]
        groups[names] = _units(drawn, counts[name])
    lines[start:end] = _replaced(body, groups)

    # khn_prres
    start, end = _subcircuit(lines, "khn_prres", where)
    body = lines[start:end]
    instances = _instances(body, "khn_prres", where)
    inside = f"{where}, khn_prres"
    divider = (s.divider.w, s.divider.l)
    groups = {}
    for name, size in (("XMP", s.pfet), ("XMN", s.nfet), ("XMPC", divider), ("XMNC", divider)):
        line = _resized(_drawn(instances, (name,), "khn_prres", where)[0], size, inside)

        # Tie the pair's well to VDD where the sizing asks for it
        if name == "XMP" and s.tie == "vdd":
            line = DeviceLine(line.name, (*line.nodes[:3], "VDD"), line.model, line.fields)
        groups[(name,)] = [line]
    for name, size, count in (("replica", s.pfet, s.replica), ("divider_p", divider, s.divider.units),
                              ("divider_n", divider, s.divider.units)):
        drawn = _drawn(instances, PRRES_UNITS[name], "khn_prres", where)
        groups[PRRES_UNITS[name]] = [_resized(line, size, inside) for line in _units(drawn, count)]
    lines[start:end] = _replaced(body, groups)
    return "\n".join(lines) + "\n"


# Signal-flow graph of the sized cells

SIZE_SFG_FIGURES = ("f_start_hz", "vcp_v", "g_op_mv", "g_ac_mv", "g_settle_mv", "idd_ua", "iout1_ua", "iout2_ua",
                    "iout3_ua", "lp_dc")
SIZE_SFG_SIGNS = {"sign_a1": -1, "sign_hbp": 1, "sign_a0": -1}


def sized_loads(sizing, loads, wiring):
    """Lines of the VBP diode's units, the gate loads of the filter on each G and a wiring capacitance on each G.

    loads holds the output units on G of lpf1, lpf2 and lpf3 in all (model.gate_units), of the sizing's output
    and cascode sizes; each G gets them less the cell's own group, and wiring farads to ground.
    """
    vbp = sizing.vbp
    if vbp.get("device") != "pfet":
        raise ValueError(f"the deck draws the VBP diode as pfet units, not {vbp.get('device')!r}")
    lines = [f"xdp{k} vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w={_number(vbp['w'])} l={_number(vbp['l'])} nf=1"
             for k in range(1, vbp.get("units", 1) + 1)]
    own = sizing.output.units
    lines.append("vload load 0 {vout_run}")
    for k, cell in enumerate(("lpf1", "lpf2", "lpf3"), start=1):
        if loads[cell] < own:
            raise ValueError(f"{cell} has {loads[cell]} output units on G, fewer than its own {own}")
        lines += gate_load(f"xl{k}.g", loads[cell] - own, f"gl{k}", output=(sizing.output.w, sizing.output.l),
                           cascode=(sizing.cascode.w, sizing.cascode.l))
        lines.append(f"cw{k} xl{k}.g 0 {wiring:.6g}")
    return lines


def size_sfg_point(figures, vcp):
    """The figures of a sized graph run, checked for its VCP and its f0."""
    _require(figures, SIZE_SFG_FIGURES, "sized sfg run")
    if abs(figures["vcp_v"] - vcp) > 1e-6:
        raise spice.SpiceError(f"the sized sfg run ran at VCP = {figures['vcp_v']} V, not {vcp} V")
    point = Point(dict(figures), _settled(figures))
    if point.settled:
        _require(figures, SFG_SETTLED_FIGURES, "sized sfg run")
        if figures["f0_hz"] < SWEEP_RATIO * figures["f_start_hz"]:
            raise spice.SpiceError(f"sized sfg run: f0 = {figures['f0_hz']:.4g} Hz is less than {SWEEP_RATIO} times "
                                   f"the sweep's start at {figures['f_start_hz']:g} Hz")
    return point


def run_size_sfg(sizing, vcp, folder, loads, wiring, corner="tt", reltol_scale=1.0):
    """f0, Q, the cells' supply current and each cell's DC output current of the graph of three sized cells.

    The cells are those of sized_netlist, biased as the sizing gives it, at one VCP; loads and wiring are as in
    sized_loads.
    """
    signs = {name: getattr(sizing.gains, name) for name in SIZE_SFG_SIGNS}
    if signs != SIZE_SFG_SIGNS:
        raise ValueError(f"the deck draws the loop groups with signs {SIZE_SFG_SIGNS}, not {signs}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "khn_lpf_sized.spice"
    netlist.write_text("* khn_lpf and khn_prres with the devices of a sizing, made by tests/proof_benches.py\n"
                       + sized_netlist(sizing))

    # Scale the ideal mirrors by M1's units over the cell's own output units, which sense y
    s, g = sizing, sizing.gains
    scale = s.m1.units / s.output.units
    values = {"h": g.h, "a1": g.a1 * scale, "a0": g.a0 * scale, "hbp": g.hbp * scale, "vcp_run": vcp, "vcn_run": s.vcn, "vout_run": s.vout,
              "i_vbn": s.vbn["current"], "w_vbn": s.vbn["w"], "l_vbn": s.vbn["l"], "i_vbp": s.vbp["current"],
              "i_vbf": s.vbf["current"], "w_vbf_upper": s.vbf["upper"][0], "l_vbf_upper": s.vbf["upper"][1],
              "w_vbf_lower": s.vbf["lower"][0], "l_vbf_lower": s.vbf["lower"][1]}
    if s.vbn.get("device", "nfet") != "nfet":
        raise ValueError(f"the deck draws the VBN diode as an nfet, not {s.vbn.get('device')!r}")
    figures = _run("size_sfg.sp", [netlist], corner, reltol_scale, folder, values, may_fail=["f0_hz"],
                   lines=sized_loads(sizing, loads, wiring))
    point = size_sfg_point(figures, vcp)
    log.info(f"VCP {vcp:g} V: f0 {point.figures.get('f0_hz', float('nan')):.4g} Hz, "
             f"q {point.figures.get('q', float('nan')):.4g}, idd {point['idd_ua']:.4g} uA, "
             f"g_settle {point['g_settle_mv']:.3g} mV" + ("" if point.settled else ", unsettled"))
    return point, folder
