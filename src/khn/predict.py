"""Predictions of the filter for a sizing."""

import argparse
import json
import logging
import math
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from khn import area, graph, model

log = logging.getLogger(__name__)

OUT = Path("build/predict")
SIZING = Path("design/khn.sizing.json")

# Test conditions of the benches that the predictions stand for
SETTING_HZ = 20.0
TUNE_HZ = (15.0, 30.0)
LP_THD_HZ = 5.0
BP_THD_HZ = 20.0
SUPPLY_VOLTS = (1.71, 1.89)
REJECT_LOW_HZ = 1.0
REJECT_HIGH_HZ = 1000.0
HEADROOM_CORNER = "ss_cold"
HEADROOM_VDD = 1.71

# Lowest gate node of a pMOS diode, so that the cascoded nMOS group that feeds it keeps its headroom (V)
PMOS_GATE_MIN = 0.6

# VCP window in which the tuning points are searched, inside the drive table's axis (V)
SEARCH_WINDOW = (0.0, 0.2)

# Bias tree and wiring of the whole filter, which the layout generator does not draw yet (um2)
UNDRAWN_AREA_UM2 = 2000.0


class PredictError(ValueError):
    """Predictions that cannot be made or judged."""


# Rows

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    stretch: bool

    def verdict(self, value):
        """'met' or 'miss' for a value; a limit itself is met."""
        if (self.low is not None and value < self.low) or (self.high is not None and value > self.high):
            return "miss"
        return "met"

    def margin(self, value):
        """Distance inside the nearer limit, negative outside, in the figure's unit."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


def rows(limits=model.LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise PredictError(f"limits file {limits} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise PredictError(f"limits file {limits} cannot be read: {error}") from None
    result = []
    for entry in data.get("spec", []):
        try:
            low, high = entry.get("min"), entry.get("max")
            if low is None and high is None:
                raise PredictError(f"row {entry['name']} has no limit")
            result.append(Row(entry["name"], entry["figure"], None if low is None else float(low),
                              None if high is None else float(high), bool(entry.get("stretch", False))))
        except KeyError as error:
            raise PredictError(f"a [[spec]] row in {limits} has no {error.args[0]}") from None
    if not result:
        raise PredictError(f"limits file {limits} has no [[spec]] row")
    return result


# Tuning rows, which a sizing meets with its own margin
TUNING_ROWS = ("f0_reaches_30hz", "f0_reaches_15hz")

# Project rows that the model alone judges
PROJECT_ROWS = (
    Row("gp_leak", "drive.leak_gp_pct", None, 25.0, False),
)


def worst(row, values):
    """The corner whose value has the least margin to the row's limits, and that value."""
    finite = {corner: value for corner, value in values.items() if value is not None and math.isfinite(value)}
    if not finite:
        raise PredictError(f"row {row.name} has no predicted value")
    corner = min(finite, key=lambda name: row.margin(finite[name]))
    return corner, finite[corner]


def judge(predictions, limit_rows):
    """Each row with its worst corner, worst value and verdict, or why it is not predicted."""
    result = []
    for row in limit_rows:
        values = {corner: figures.get(row.figure) for corner, figures in predictions["corners"].items()}
        if row.figure in predictions.get("whole", {}):
            values = {"all": predictions["whole"][row.figure]}
        reasons = predictions.get("not_predicted", {})
        if all(value is None for value in values.values()):
            result.append({"row": row.name, "figure": row.figure, "verdict": "not predicted",
                           "reason": reasons.get(row.figure, "the model has no term for this figure"),
                           "stretch": row.stretch})
            continue
        # A corner without a value, where others have one, is a corner the sizing cannot serve
        absent = [corner for corner, value in values.items() if value is None]
        if absent:
            notes = predictions.get("notes", {})
            why = "; ".join(f"{corner}: {', '.join(notes.get(corner, {}).values()) or 'no value'}" for corner in absent)
            result.append({"row": row.name, "figure": row.figure, "corner": absent[0], "value": None,
                           "min": row.low, "max": row.high, "verdict": "miss", "reason": why,
                           "stretch": row.stretch})
            continue
        corner, value = worst(row, values)
        result.append({"row": row.name, "figure": row.figure, "corner": corner, "value": value,
                       "min": row.low, "max": row.high, "verdict": row.verdict(value), "stretch": row.stretch})
    return result


# Filter

def supply_branches(sizing, point):
    """Currents drawn from VDD, branch by branch (A), at one operating point of the cells.

    Every group carries its gain times Ibf, and so does the copy that cancels its bias. The a1 and a0
    paths have a third branch each (LPF-3's a1 group into its diode, the LP inverter's copy into X1).
    """
    g, ibf = sizing.gains, point.ibf
    bias = sizing.vbn["current"] + sizing.vbp["current"] + sizing.vbf["current"]
    return {
        "bias tree": bias,
        "input bias and input mirror": sizing.input_bias * (1 + g.h),
        "LPF-1, LPF-2 and LPF-3 (FVF bias and RG drive)": 3 * point.idd,
        "a1 group, LPF-3 counterpart and its diode": 3 * g.a1 * ibf,
        "HBP group and its compensation copy": 2 * g.hbp * ibf,
        "a0 group, LP inverter copy and its bias copy": 3 * g.a0 * ibf,
        "LP output group and its bias copy": 2 * g.hlp * ibf,
        "BP output groups and their bias copies": 2 * g.hbpo * (1 + 1 / g.hbp) * ibf,
        "HP output groups and their bias copies": 2 * g.hhp * (1 + 2 + 1 / g.hbp) * ibf,
    }


def offsets(filter_model, vcp, compensate=True):
    """LP, BP and HP DC currents (A) with IN at zero, from each cell's own output error."""
    errors = []
    for cell in filter_model.CELLS:
        point = filter_model.point(vcp, cell)
        errors.append(point.dc_error * point.ibf)
    return graph.offset_values(filter_model.sizing.gains, tuple(errors), compensate=compensate)


def rejection(filter_model, vcp, f0):
    frequencies = [REJECT_LOW_HZ, f0, REJECT_HIGH_HZ]
    response = filter_model.response(vcp, frequencies)
    bp = abs(response["bp"])
    hp = abs(response["hp"])

    def db(ratio):
        return 20 * math.log10(ratio) if ratio > 0 else math.inf

    return db(bp[1] / bp[0]) if bp[0] > 0 else math.inf, db(hp[2] / hp[0]) if hp[0] > 0 else math.inf


def prres_sizes(sizing):
    """Device sizes and finger counts of khn_prres for a sizing, as area.prres_block takes them."""
    divider = (sizing.divider.w, sizing.divider.l)
    sizes = {"XMP": tuple(sizing.pfet), "XMN": tuple(sizing.nfet), "XMR": tuple(sizing.pfet),
             "XMPD": divider, "XMND": divider}
    return sizes, {"XMR": sizing.replica, "XMPD": sizing.divider.units, "XMND": sizing.divider.units}


def pmos_mirror_units(sizing):
    """Units of the source's size in the pMOS mirrors: the LP inverter's diode and copy, and the VBP diode."""
    mirrors = sum(sum(entry.get("mirror", (0, 0))) for entry in sizing.counts.values())
    vbp = sizing.vbp["w"] * sizing.vbp.get("units", 1) / sizing.source.w
    return mirrors + max(1, round(vbp))


def filter_area(sizing, generators=None):
    """Bounding box of the filter from the layout generator's pitches, and its parts (um2)."""
    generators = generators or area.Generators()
    m1 = sizing.m1.units
    loads = model.gate_units(sizing)
    block = area.prres_block(generators, *prres_sizes(sizing))
    c = sizing.capacitor
    capacitor = area.Capacitor(c.w, c.l, c.units) if sizing.capacitor_kind == "cap_mim_m3_1" else None
    parts = {}
    for name, units, has_capacitor in (("LPF-1", loads["lpf1"], True), ("LPF-2", loads["lpf2"], True),
                                       ("LPF-3", loads["lpf3"], False)):
        over = has_capacitor and capacitor is not None and sizing.capacitor_place == "over"
        counts_of_cell = area.LpfCounts(
            m1, units, sizing.follower.units, sizing.source.units, (sizing.m1.w, sizing.m1.l),
            (sizing.output.w, sizing.output.l), (sizing.follower.w, sizing.follower.l),
            (sizing.cascode.w, sizing.cascode.l), (sizing.source.w, sizing.source.l), capacitor if over else None)
        parts[name] = area.lpf_cell(counts_of_cell, generators, block).area

        # A capacitor that is not drawn over the rows takes its own footprint
        if has_capacitor and not over:
            if capacitor is not None:
                width, height = area.capacitor_footprint(capacitor, generators)
                parts[f"{name} capacitor beside"] = width * height
            else:
                parts[f"{name} MOS capacitor"] = area.mirror_row(c.units, c.w, c.l, "nfet", generators).area
    parts["pMOS mirrors"] = area.mirror_row(pmos_mirror_units(sizing), sizing.source.w, sizing.source.l, "pfet",
                                            generators).area
    parts["bias tree and wiring, not drawn yet"] = UNDRAWN_AREA_UM2
    return sum(parts.values()), parts


def headroom(sizing, folder=None, corner_name=HEADROOM_CORNER, vdd=HEADROOM_VDD, limits=model.LIMITS):
    """VDS less VDSAT of every signal device of a cell, and the VBP diode's gate node, at a corner and VDD."""
    corner = model.corners(limits)[corner_name]
    cell = model.CellModel(sizing, corner, folder, vdd)
    x, y, ibf = cell.solve_xy()
    devices, bias = cell.devices, cell.bias
    i_out, oc = cell.output(y, sizing.vout)
    vbf = bias.vbf
    entries = [
        ("M1", "nfet", sizing.m1, y, x, 0.0),
        ("Mf", "nfet", sizing.follower, vbf - x, y - x, x),
        ("Ibf source", "pfet", sizing.source, bias.vbp, vdd - y, 0.0),
        ("output group", "nfet", sizing.output, y, oc, 0.0),
        ("output cascode", "nfet", sizing.cascode, vbf - oc, sizing.vout - oc, oc),
    ]
    result = {}
    for name, kind, device, vgs, vds, vsb in entries:
        vdsat = devices.look(kind, "vdsat", device, vgs, vds, vsb)
        result[name] = {"vds": vds, "vdsat": abs(vdsat), "margin": vds - abs(vdsat)}
    result["VBP diode gate node"] = {"vds": vdd - bias.vbp, "vdsat": PMOS_GATE_MIN,
                                     "margin": vdd - bias.vbp - PMOS_GATE_MIN}

    # The LP inverter's diode carries the a0 group's current
    a0 = sizing.counts["a0"]
    if "mirror" in a0:
        diode = model.Device(sizing.source.w, sizing.source.l, a0["mirror"][0])
        try:
            node = vdd - devices.vgs("pfet", diode, a0["units"] / a0["over"] * ibf)
        except model.ModelError:
            node = vdd - 1.8
        result["LP inverter diode gate node"] = {"vds": node, "vdsat": PMOS_GATE_MIN, "margin": node - PMOS_GATE_MIN}
    return {"corner": corner_name, "vdd": vdd, "devices": result}


def corner_figures(sizing, corner, folder=None, thd=True):
    """Every figure that the model predicts at one corner, under the benches' names."""
    filter_model = model.FilterModel(sizing, corner, folder)
    low, high = sizing.vcp_range
    figures = {"tune.f0_max_hz": filter_model.f0(low), "tune.f0_min_hz": filter_model.f0(high)}
    notes = {}

    # Tuning points, searched beyond the datasheet range so that a range too narrow still shows them
    for target in TUNE_HZ:
        figures[f"tune.vcp_{target:g}hz_v"] = filter_model.vcp_for(target, SEARCH_WINDOW)

    # Drive at the ends of the range
    ends = [filter_model.point(vcp) for vcp in (low, high)]
    figures["drive.rg_max_ohm"] = max(point.rg for point in ends)
    top = ends[1]
    figures.update({"drive.leak_gp_pct": 100 * top.leak_gp / top.i_t, "drive.i_t_top_pa": 1e12 * top.i_t,
                    "drive.leak_gp_top_pa": 1e12 * top.leak_gp})

    setting = filter_model.vcp_for(SETTING_HZ)
    figures["ac.vcp_v"] = setting
    if setting is None:
        notes["ac"] = f"no VCP in {low:g} V to {high:g} V gives {SETTING_HZ:g} Hz"
        return figures, notes

    f0, q = filter_model.f0_q(setting)
    point = filter_model.point(setting)
    second = filter_model.point(setting, "lpf2")
    figures.update({"ac.f0_hz": f0, "ac.q": q, "cell.psi1_hz": point.f_cell, "cell.psi2_hz": second.f_cell,
                    "cell.rg_ohm": point.rg, "cell.c1_f": point.c + point.c_parasitic,
                    "cell.c2_f": second.c + second.c_parasitic, "cell.y_v": point.y, "cell.x_v": point.x,
                    "cell.ibf_ua": 1e6 * point.ibf, "cell.n": point.n_factor, "cell.sp_v": point.sp,
                    "cell.sn_v": point.sn, "cell.dc_err_pct": 100 * point.dc_error,
                    "drive.i_sink_na": 1e9 * point.sink_p, "drive.i_t_pa": 1e12 * point.i_t,
                    "drive.leak_gp_pa": 1e12 * point.leak_gp, "drive.i_y_pa": 1e12 * point.i_y})
    figures["ac.bp_reject_db"], figures["ac.hp_reject_db"] = rejection(filter_model, setting, f0)

    # f0 at the held VCP with VDD at the ends of the operating range
    shifts = []
    for vdd in SUPPLY_VOLTS:
        moved = model.FilterModel(sizing, corner, folder, vdd=vdd)
        shifts.append(abs(moved.f0(setting) / f0 - 1))
    figures["ac.f0_vdd_shift_pct"] = 100 * max(shifts)

    # Supply current branch by branch
    branches = supply_branches(sizing, point)
    figures["supply.idd_ua"] = 1e6 * sum(branches.values())
    figures["supply.branches_ua"] = {name: 1e6 * value for name, value in branches.items()}

    # Offsets over the VCP range, with and without compensation
    worst_values = {"lp": 0.0, "bp": 0.0}
    for vcp in (low, setting, high):
        values = offsets(filter_model, vcp)
        for name in worst_values:
            worst_values[name] = max(worst_values[name], abs(values[name]))
    figures["offset.bp_offset_pct"] = 100 * worst_values["bp"] / sizing.ib
    figures["offset.lp_offset_pct"] = 100 * worst_values["lp"] / sizing.ib
    uncompensated = offsets(filter_model, setting, compensate=False)
    figures["offset.bp_uncompensated_pct"] = 100 * uncompensated["bp"] / sizing.ib

    # Distortion at the setting
    if thd:
        amplitude = sizing.ib / 2
        lp = model.filter_thd(filter_model, setting, amplitude, LP_THD_HZ, "lp")
        figures.update({"thd.lp_thd_pct": lp["thd_pct"], "thd.lp_h2_pct": lp["h2_pct"], "thd.lp_h3_pct": lp["h3_pct"],
                        "thd.rg_across_mv": lp["across_mv"]})

        # BP at 20 Hz swings RG furthest, and may leave the pair's table
        try:
            bp = model.filter_thd(filter_model, setting, amplitude, BP_THD_HZ, "bp")
        except model.ModelError as error:
            notes["thd.bp_thd_pct"] = f"the large-signal model cannot follow BP at {BP_THD_HZ:g} Hz: {error}"
        else:
            figures.update({"thd.bp_thd_pct": bp["thd_pct"], "thd.bp_h2_pct": bp["h2_pct"],
                            "thd.bp_h3_pct": bp["h3_pct"],
                            "thd.rg_across_mv": max(lp["across_mv"], bp["across_mv"])})
    return figures, notes


NOT_PREDICTED = {
    "noise.lp_noise_pct": "the model has no noise term yet",
    "psrr.lp_psrr_db": "the model has no supply path yet",
    "offset.bp_dc_pct": "the model has no mismatch term for the BP output yet",
    "acmc.q": "the model has no mismatch term for psi yet",
}


def predict(sizing, limits=model.LIMITS, folder=None, thd=True):
    corners = model.corners(limits)
    result = {"corners": {}, "notes": {}, "whole": {}, "not_predicted": dict(NOT_PREDICTED)}
    for name, corner in corners.items():
        log.info(f"predicting corner {name}")
        figures, notes = corner_figures(sizing, corner, folder, thd)
        result["corners"][name] = figures
        if notes:
            result["notes"][name] = notes
    total, parts = filter_area(sizing)
    result["whole"]["khn_filter.area_um2"] = total
    result["range"] = tuning_range(sizing, result["corners"])
    result["margins"] = tuning_margins(sizing, result["corners"], rows(limits))
    result["gate_units"] = model.gate_units(sizing)
    result["wiring_f"] = model.sizing_wiring(sizing)
    result["area_parts_um2"] = parts
    if HEADROOM_CORNER in corners:
        result["headroom"] = headroom(sizing, folder, limits=limits)
    return result


def tuning_range(sizing, corner_figures):
    """The VCP span that 15 Hz to 30 Hz needs over the corners, against the datasheet range."""
    ends = {target: [figures.get(f"tune.vcp_{target:g}hz_v") for figures in corner_figures.values()]
            for target in TUNE_HZ}
    found = all(value is not None for values in ends.values() for value in values)
    needed = (min(ends[max(TUNE_HZ)]), max(ends[min(TUNE_HZ)])) if found else None
    low, high = sizing.vcp_range
    return {
        "datasheet_v": [low, high],
        "needed_v": list(needed) if needed else None,
        "covered": bool(needed) and low <= needed[0] and needed[1] <= high,
        "rg_max_ohm": max(figures["drive.rg_max_ohm"] for figures in corner_figures.values()),
    }


def tuning_margins(sizing, corner_figures, limit_rows):
    """Each tuning row against its limit moved inward by the sizing's margin, at its worst corner."""
    margin = sizing.tuning_margin_pct / 100
    found = {row.name: row for row in limit_rows}
    result = {}
    for name in TUNING_ROWS:
        if name not in found:
            raise PredictError(f"the limits have no row {name}")
        row = found[name]
        values = {corner: figures.get(row.figure) for corner, figures in corner_figures.items()}
        if any(value is None for value in values.values()):
            raise PredictError(f"row {name} has no {row.figure} at "
                               f"{', '.join(c for c, v in values.items() if v is None)}")
        if row.low is not None:
            target = row.low * (1 + margin)
            corner = min(values, key=values.get)
            met = values[corner] >= target
        else:
            target = row.high * (1 - margin)
            corner = max(values, key=values.get)
            met = values[corner] <= target
        result[name] = {"figure": row.figure, "bound": "min" if row.low is not None else "max",
                        "target_hz": target, "corner": corner, "value_hz": values[corner], "met": met}
    return result


# Report

def limit_text(entry):
    """A row's limits in words, from its min and max."""
    if entry["min"] is None:
        return f"at most {entry['max']:g}"
    if entry["max"] is None:
        return f"at least {entry['min']:g}"
    return f"{entry['min']:g} to {entry['max']:g}"


def report(predictions, verdicts):
    lines = ["# Predictions of khn predict", "",
             "| row | figure | worst corner | value | limit | verdict |", "| --- | --- | --- | --- | --- | --- |"]
    for entry in verdicts:
        if entry["verdict"] == "not predicted":
            lines.append(f"| {entry['row']} | `{entry['figure']}` | | | | not predicted: {entry['reason']} |")
            continue
        limit = limit_text(entry)
        kind = " (stretch)" if entry["stretch"] else ""
        value = "none" if entry["value"] is None else f"{entry['value']:.4g}"
        verdict = entry["verdict"] + (f": {entry['reason']}" if "reason" in entry else "")
        lines.append(f"| {entry['row']}{kind} | `{entry['figure']}` | {entry['corner']} | {value} | "
                     f"{limit} | {verdict} |")
    if "range" in predictions:
        span = predictions["range"]
        low, high = span["datasheet_v"]
        needed = span["needed_v"]
        need = "not found in the search window" if needed is None else f"{needed[0]:.4f} V to {needed[1]:.4f} V"
        lines += ["", f"Datasheet VCP range {low:g} V to {high:g} V; 15 Hz to 30 Hz at every corner needs {need}, "
                  f"{'covered' if span['covered'] else 'not covered'}. Largest RG over the range "
                  f"{span['rg_max_ohm']:.3g} ohm.", "",
                  "| corner | VCP of 30 Hz (V) | VCP of 20 Hz (V) | VCP of 15 Hz (V) | largest RG (ohm) | "
                  "I_t at the top (pA) | leak at GP (pA) |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for corner, figures in predictions["corners"].items():
            values = [figures.get("tune.vcp_30hz_v"), figures.get("ac.vcp_v"), figures.get("tune.vcp_15hz_v")]
            cells = " | ".join("none" if value is None else f"{value:.4f}" for value in values)
            lines.append(f"| {corner} | {cells} | {figures['drive.rg_max_ohm']:.3g} | "
                         f"{figures['drive.i_t_top_pa']:.3g} | {figures['drive.leak_gp_top_pa']:.3g} |")
    if "gate_units" in predictions:
        units = predictions["gate_units"]
        lines += ["", f"Gate load on G: LPF-1 {units['lpf1']}, LPF-2 {units['lpf2']} and LPF-3 {units['lpf3']} output "
                  f"units; wiring on each G {1e15 * predictions['wiring_f']:.1f} fF, the drawn khn_lpf's with its part to VSS "
                  f"scaled with the MIM area."]
    if "margins" in predictions:
        lines += ["", "| tuning row | worst corner | value (Hz) | with the sizing's margin (Hz) | verdict |",
                  "| --- | --- | --- | --- | --- |"]
        for name, entry in predictions["margins"].items():
            bound = "at least" if entry["bound"] == "min" else "at most"
            lines.append(f"| {name} | {entry['corner']} | {entry['value_hz']:.4g} | {bound} {entry['target_hz']:.4g} | "
                         f"{'met' if entry['met'] else 'short'} |")
    if "headroom" in predictions:
        room = predictions["headroom"]
        lines += ["", f"Headroom at {room['corner']} and {room['vdd']:g} V:", "",
                  "| device | VDS (V) | needed (V) | margin (V) |", "| --- | --- | --- | --- |"]
        for name, entry in room["devices"].items():
            flag = " (short)" if entry["margin"] < 0 else ""
            lines.append(f"| {name} | {entry['vds']:.3f} | {entry['vdsat']:.3f} | {entry['margin']:.3f}{flag} |")
    return "\n".join(lines) + "\n"


def short_of_headroom(predictions):
    """Devices whose VDS is below what they need at the headroom corner."""
    room = predictions.get("headroom", {"devices": {}})
    return [name for name, entry in room["devices"].items() if entry["margin"] < 0]


def default_sizing(folder=None):
    """The engine's sizing where it exists, else the design file's own."""
    folder = Path(folder) if folder else model.DESIGN.parent
    engine = folder / SIZING.name
    return engine if engine.is_file() else folder / model.DESIGN.name


def _plain(value):
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="khn predict", description="Predict the filter's figures for a sizing.")
    parser.add_argument("--sizing", default=None,
                        help="the engine's sizing (JSON) or a design file (TOML); by default design/khn.sizing.json "
                             "where it exists, else design/khn.toml")
    parser.add_argument("--limits", default=str(model.LIMITS), help="limits file with the corners and rows")
    parser.add_argument("--tables", default=None, help="folder of characterisation tables (default data/tables)")
    parser.add_argument("--out", default=str(OUT), help="folder for predictions.json and predictions.md")
    parser.add_argument("--no-thd", action="store_true", help="skip the large-signal distortion model")
    arguments = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(message)s")

    start = time.monotonic()
    path = arguments.sizing or default_sizing()
    print(f"sizing: {path}")
    try:
        sizing = model.load_sizing(path)
        predictions = predict(sizing, arguments.limits, arguments.tables, thd=not arguments.no_thd)
        verdicts = judge(predictions, rows(arguments.limits) + list(PROJECT_ROWS))
    except (model.ModelError, PredictError, area.LayoutScriptError, ValueError) as error:
        print(f"khn predict: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "predictions.json").write_text(json.dumps(_plain({**predictions, "rows": verdicts}), indent=1) + "\n")
    text = report(predictions, verdicts)
    (out / "predictions.md").write_text(text)
    print(text, end="")
    misses = [entry["row"] for entry in verdicts if entry["verdict"] == "miss"]
    print(f"predicted misses: {', '.join(misses) if misses else 'none'}")
    short = [name for name, entry in predictions["margins"].items() if not entry["met"]]
    print(f"tuning rows short of the sizing's {sizing.tuning_margin_pct:g} % margin: "
          f"{', '.join(short) if short else 'none'}")
    short = short_of_headroom(predictions)
    print(f"short of headroom at {HEADROOM_CORNER} and {HEADROOM_VDD:g} V: {', '.join(short) if short else 'none'}")
    print(f"khn predict took {time.monotonic() - start:.0f} s")
    return 0
