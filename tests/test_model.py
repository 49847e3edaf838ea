"""Engine model"""

import copy
import logging
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy

from khn import graph, model, predict, spice, tables

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "design" / "khn.toml"
LIMITS = ROOT / "signoff" / "khn.limits.toml"
TABLES = ROOT / "data" / "tables"

# Unequal cells and gains of the ideal-block deck
IDEAL = {"psi1": 100.0, "psi2": 150.0, "h": 1.0, "a1": 3.0, "a0": 2.0, "hbp": 2.0}


def design():
    return tomllib.loads(SIZING.read_text())


# Signal-flow graph

def test_closed_form_matches_a_hand_derivation():
    # Expand D = (s + p1)(s + p2) + a1 p1 (s + p2) + HBP a0 p1 p2
    values = {graph.psi1: 100, graph.psi2: 150, graph.a1: 3, graph.a0: 2, graph.HBP: 2}
    w0 = math.sqrt(100 * 150 * (1 + 3 + 2 * 2))
    q = w0 / ((1 + 3) * 100 + 150)
    form = graph.closed_form()
    log.info(f"w0 {float(form['w0'].subs(values)):.4f} rad/s against {w0:.4f}, Q {float(form['q'].subs(values)):.5f} "
             f"against {q:.5f}")
    assert float(form["w0"].subs(values)) == pytest.approx(w0, rel=1e-12)
    assert float(form["q"].subs(values)) == pytest.approx(q, rel=1e-12)

    # Equal cells give the plan's expressions
    equal = {graph.psi1: graph.psi, graph.psi2: graph.psi}
    assert sympy.simplify(form["q"].subs(equal) - sympy.sqrt(1 + graph.a1 + graph.HBP * graph.a0) / (2 + graph.a1)) == 0
    assert sympy.simplify(form["w0"].subs(equal) - graph.psi * sympy.sqrt(1 + graph.a1 + graph.HBP * graph.a0)) == 0


def test_psi_mismatch_moves_q_as_the_plan_says():
    form = graph.closed_form()
    for k in (0.4, 1.0, 1.73):
        q = float(form["q"].subs({graph.psi1: k, graph.psi2: 1, graph.a1: 2, graph.a0: 5, graph.HBP: 1}))
        assert q == pytest.approx(math.sqrt(8 * k) / (1 + 3 * k), rel=1e-12)


def test_graph_matches_an_ngspice_ac_run_of_ideal_blocks(tmp_path):
    log.info("running the signal-flow graph of ideal blocks with unequal cells")
    figures = spice.run((CASES / "sfg_ideal.sp").read_text(), 60, tmp_path, expect=("f0_hz", "q", "bp_reject_db"))
    gains = graph.Gains(h=IDEAL["h"], a1=IDEAL["a1"], a0=IDEAL["a0"], hbp=IDEAL["hbp"])
    frequencies = np.logspace(-2, 3, 5001)
    jw = 2j * math.pi * frequencies
    response = graph.response(gains, IDEAL["psi1"] / (jw + IDEAL["psi1"]), IDEAL["psi2"] / (jw + IDEAL["psi2"]))
    f0, q = graph.f0_and_q(frequencies, response["lp"])
    bp = np.abs(graph.response(gains, *[p / (2j * math.pi * np.array([1.0, f0]) + p)
                                         for p in (IDEAL["psi1"], IDEAL["psi2"])])["bp"])
    reject = 20 * math.log10(bp[1] / bp[0])
    log.info(f"f0 {f0:.4f} Hz against {figures['f0_hz']:.4f}, Q {q:.5f} against {figures['q']:.5f}, "
             f"BP rejection {reject:.3f} dB against {figures['bp_reject_db']:.3f}")
    assert f0 == pytest.approx(figures["f0_hz"], rel=2e-3)
    assert q == pytest.approx(figures["q"], rel=2e-3)
    assert reject == pytest.approx(figures["bp_reject_db"], abs=0.05)


def test_dc_offsets_follow_the_plan():
    gains = graph.Gains(h=1, a1=2, a0=5, hbp=1)
    cases = {(1, 0, 0): (1 / 8, 1 / 8, 0), (0, 1, 0): (-5 / 8, 3 / 8, -1), (0, 0, 1): (7 / 8, -1 / 8, 1)}
    for offsets, (y1, y2, bp) in cases.items():
        values = graph.offset_values(gains, offsets)
        assert (values["y1"], values["y2"], values["bp"]) == pytest.approx((y1, y2, bp), abs=1e-12)

    # Equal offsets e: HP goes to -e and LP to 3e/8 with compensation
    values = graph.offset_values(gains, (1, 1, 1))
    assert values["hp"] == pytest.approx(-1) and values["lp"] == pytest.approx(3 / 8)
    assert graph.offset_values(gains, (1, 1, 1), compensate=False)["bp"] == pytest.approx(-1)


@pytest.mark.parametrize("signs", [{"sign_a1": 1}, {"sign_hbp": -1}, {"sign_a0": 1}])
def test_a_regenerative_loop_is_refused(signs):
    with pytest.raises(graph.GraphError, match="regenerative"):
        graph.Gains(h=1, a1=2, a0=5, hbp=1, **signs)


def test_both_loops_inverted_together_still_work():
    gains = graph.Gains(h=1, a1=2, a0=5, hbp=1, sign_hbp=-1, sign_a0=1)
    frequencies = np.logspace(-1, 3, 2001)
    p = 2 * math.pi * 20 / math.sqrt(8)
    cell = p / (2j * math.pi * frequencies + p)
    f0, q = graph.f0_and_q(frequencies, graph.response(gains, cell, cell)["lp"])
    assert f0 == pytest.approx(20, rel=0.01) and q == pytest.approx(0.7071, rel=0.01)


# Sizing

@pytest.mark.parametrize("gain, entry, message", [
    ("a1", {"units": 0, "sign": -1}, "at least one unit"),
    ("hbp", {"units": 2.5, "sign": 1}, "whole number"),
    ("a0", {"units": 10, "mirror": [2, 0], "sign": -1}, "at least one unit"),
    ("a1", {"units": 4, "sign": 0}, "sign"),
    ("a1", {"units": 4, "sign": 1}, "regenerative"),
])
def test_wrong_gains_are_refused(gain, entry, message):
    data = design()
    data["gains"][gain] = entry
    with pytest.raises(model.ModelError, match=message):
        model.sizing_from(data)


def test_sizing_gains_are_count_ratios():
    sizing = model.load_sizing(SIZING)
    assert (sizing.gains.h, sizing.gains.a1, sizing.gains.a0, sizing.gains.hbp) == (1, 2, 5, 1)
    assert sizing.gains.hlp == 0.5


def test_sizing_matches_the_drawn_cell():
    netlist = (ROOT / "build" / "netlist" / "khn_lpf.spice").read_text()
    sizing = model.load_sizing(SIZING)
    parameters = dict(item.split("=") for line in netlist.splitlines()
                      if line.startswith((".param", "+ w_cap")) for item in line.split()[1 if line.startswith(".param") else 1:]
                      if "=" in item)
    expected = {"w_m1": sizing.m1.w, "l_m1": sizing.m1.l, "w_out": sizing.output.w, "l_out": sizing.output.l,
                "w_mf": sizing.follower.w, "l_mf": sizing.follower.l, "w_casc": sizing.cascode.w,
                "l_casc": sizing.cascode.l, "w_mb": sizing.source.w, "l_mb": sizing.source.l,
                "w_cap": sizing.capacitor.w, "l_cap": sizing.capacitor.l}
    for name, value in expected.items():
        assert float(parameters[name]) == value, name


def test_drive_sizing_matches_the_drawn_cell():
    netlist = (ROOT / "build" / "netlist" / "khn_prres.spice").read_text()
    sizing = model.load_sizing(SIZING)
    devices = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            sizes = dict(word.split("=") for word in words if word.startswith(("W=", "L=")))
            devices[words[0]] = (float(sizes["W"]), float(sizes["L"]))
    log.info(f"khn_prres has {len(devices)} devices")
    count = {prefix: sum(name.rstrip("0123456789") == prefix for name in devices) for prefix in ("XMR", "XMPD", "XMND")}
    assert count == {"XMR": sizing.replica, "XMPD": sizing.divider.units, "XMND": sizing.divider.units}
    assert devices["XMSP"] == (sizing.sink_p.w, sizing.sink_p.l)
    divider = (sizing.divider.w, sizing.divider.l)
    assert {devices[name] for name in devices if name.startswith(("XMPD", "XMND", "XMPC", "XMNC"))} == {divider}
    assert {devices[name] for name in devices if name.startswith("XMR")} == {sizing.pfet}
    assert devices["XMP"] == sizing.pfet and devices["XMN"] == sizing.nfet
    assert devices["XMSC"] == (sizing.sink_n.w, sizing.sink_n.l)
    assert devices["XMDP"] == devices["XMSN"] == (sizing.mirror_n.w, sizing.mirror_n.l)


def test_missing_sizing_and_missing_key_fail(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.load_sizing(tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text(SIZING.read_text().replace("[cell]", "[cells]"))
    with pytest.raises(model.ModelError, match="has no"):
        model.load_sizing(broken)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[bias\nib = ")
    with pytest.raises(model.ModelError, match="cannot be read"):
        model.load_sizing(garbled)


# Tables

def test_a_corner_missing_from_the_tables_fails(tmp_path):
    sizing = model.load_sizing(SIZING)
    for path in TABLES.glob("*.npz"):
        if ".ff_hot." not in path.name:
            shutil.copy(path, tmp_path / path.name)
    corner = model.corners(LIMITS)["ff_hot"]
    with pytest.raises(model.ModelError, match="ff_hot"):
        model.CellModel(sizing, corner, folder=tmp_path)
    unknown = model.Corner("nokit", "tt", 27.0, 1.8)
    with pytest.raises(model.ModelError, match="nokit"):
        model.CellModel(sizing, unknown)


@pytest.mark.parametrize("vcp", [0.205, -0.005])
def test_a_vcp_outside_the_tables_fails(vcp):
    sizing = model.load_sizing(SIZING)
    cell = model.CellModel(sizing, model.corners(LIMITS)["tt"])
    with pytest.raises(model.ModelError, match="VCP"):
        cell.point(vcp)


def falling(root, answerable_from, answerable_to=1.0):
    """A falling line through root that the tables answer only between two values."""
    def function(x):
        if not answerable_from <= x <= answerable_to:
            raise tables.TableError(f"x = {x:g} is outside the table's grid")
        return root - x
    return function


def test_root_search_starts_where_the_tables_answer():
    # Expect the leading points outside the tables to be passed over, wherever the search starts
    for start in (0.06, 0.2):
        assert model._root(falling(0.5, 0.15), start, 0.9, 0.02, "no root") == pytest.approx(0.5, abs=1e-9)
    assert model._root(falling(0.5, 0.0), 0.06, 0.9, 0.02, "no root") == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("function, message", [
    (falling(0.5, 2.0), "no point from 0.06 V to 0.9 V inside the tables"),
    (falling(0.5, 0.15, 0.3), "outside the table's grid"),
    (falling(0.1, 0.15), "no root above 0.16 V"),
    (falling(1.5, 0.0), "no root below 0.9 V"),
], ids=["never answered", "answered then not", "root below the start", "root past the end"])
def test_root_search_fails_without_a_root(function, message):
    with pytest.raises(model.ModelError, match=message):
        model._root(function, 0.06, 0.9, 0.02, "no root")


def test_cell_solves_at_ss_hot_and_1v71():
    sizing = model.load_sizing(SIZING)
    corner = model.corners(LIMITS)["ss_hot"]
    log.info("FVF of the cell at ss_hot, VDD 1.71 V and 1.8 V")
    low = model.CellModel(sizing, corner, vdd=1.71).solve_xy()
    nominal = model.CellModel(sizing, corner).solve_xy()
    log.info(f"X {low[0]:.4f} V, Y {low[1]:.4f} V, Ibf {1e6 * low[2]:.4f} uA at 1.71 V; "
             f"X {nominal[0]:.4f} V, Y {nominal[1]:.4f} V, Ibf {1e6 * nominal[2]:.4f} uA at 1.8 V")

    # Expect Ibf and Y to move by a small fraction of the supply's step
    assert low[1] == pytest.approx(nominal[1], abs=0.005)
    assert low[2] == pytest.approx(nominal[2], rel=0.01)
    assert 0.3 < low[0] < low[1] < 1.0


def test_rg_falls_as_the_pfet_drive_rises():
    sizing = model.load_sizing(SIZING)
    cell = model.CellModel(sizing, model.corners(LIMITS)["tt"])
    low, high = cell.point(0.04), cell.point(0.10)
    assert high.sp < low.sp and high.rg > low.rg
    assert 1.0 < high.n_factor < 2.0


def test_psi_is_one_over_rg_c_by_hand():
    sizing = model.load_sizing(SIZING)
    point = model.CellModel(sizing, model.corners(LIMITS)["tt"]).point(0.06)
    c = 2 * (22 * 22 * 2.0e-15 + 2 * 44 * 0.151e-15)
    assert point.c == pytest.approx(c, rel=0.01)
    assert point.psi == pytest.approx(1 / (point.rg * (point.c + point.c_parasitic)), rel=1e-9)


def test_idd_of_a_cell_is_ibf_and_the_drive():
    sizing = model.load_sizing(SIZING)
    point = model.CellModel(sizing, model.corners(LIMITS)["tt"]).point(0.06)
    drive = point.sink_p + point.divider_p + point.mirror_n + point.follower_n
    assert point.idd == pytest.approx(point.ibf + drive)
    assert 0 < point.idd - point.ibf < 0.02 * point.ibf


# Rows

def rows():
    return predict.rows(LIMITS)


def just_past(row, inside):
    """A value just inside or just past the row's binding limit."""
    step = 1e-6
    if row.high is not None:
        return row.high - step if inside else row.high + step
    return row.low + step if inside else row.low - step


def test_each_row_misses_just_past_its_limit():
    for row in rows() + list(predict.PROJECT_ROWS):
        for inside in (True, False):
            predictions = {"corners": {"tt": {row.figure: just_past(row, inside)}}}
            verdict = predict.judge(predictions, [row])[0]["verdict"]
            assert verdict == ("met" if inside else "miss"), (row.name, inside)


def test_a_lower_limit_of_a_two_sided_row_is_judged():
    row = next(row for row in rows() if row.low is not None and row.high is not None)
    predictions = {"corners": {"tt": {row.figure: row.low - 1e-6}}}
    assert predict.judge(predictions, [row])[0]["verdict"] == "miss"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_worst_corner_is_picked_in_either_order(order):
    row = next(row for row in rows() if row.name == "supply_current")
    values = dict(zip(order, (80.0, 95.0)))
    corner, value = predict.worst(row, values)
    assert (corner, value) == (order[1], 95.0)

    low = next(row for row in rows() if row.name == "f0_reaches_30hz")
    values = dict(zip(order, (45.0, 31.0)))
    assert predict.worst(low, values) == (order[1], 31.0)

    both = next(row for row in rows() if row.name == "q_at_20hz")
    values = dict(zip(order, (0.70, 0.62)))
    assert predict.worst(both, values) == (order[1], 0.62)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_tuning_range_takes_the_widest_corners_in_either_order(order):
    sizing = model.load_sizing(SIZING)
    low, high = sizing.vcp_range
    inside = {"tune.vcp_30hz_v": low + 0.004, "tune.vcp_15hz_v": high - 0.004, "drive.rg_max_ohm": 2e10}
    outside = {"tune.vcp_30hz_v": low - 0.001, "tune.vcp_15hz_v": high + 0.001, "drive.rg_max_ohm": 5e10}
    span = predict.tuning_range(sizing, dict(zip(order, (inside, outside))))
    assert span["needed_v"] == pytest.approx([low - 0.001, high + 0.001])
    assert span["rg_max_ohm"] == 5e10 and not span["covered"]
    assert predict.tuning_range(sizing, dict(zip(order, (inside, inside))))["covered"]
    missing = dict(inside, **{"tune.vcp_15hz_v": None})
    span = predict.tuning_range(sizing, dict(zip(order, (inside, missing))))
    assert span["needed_v"] is None and not span["covered"]


# A listed miss of the hand sizing, which khn size must close through C, the unit gate area or the VCP range
@pytest.mark.xfail(strict=True, reason="with the filter's gate loads and the drawn cell's wiring on G, 30 Hz needs "
                   "VCP below 0.035 V at tt, ss_cold, ss_hot and fs_hot")
def test_datasheet_range_covers_15_to_30_hz_at_every_corner():
    sizing = model.load_sizing(SIZING)
    figures = {}
    for name, corner in model.corners(LIMITS).items():
        log.info(f"tuning points at {name}")
        figures[name], _ = predict.corner_figures(sizing, corner, thd=False)
        log.info(f"{name}: VCP of 30 Hz {figures[name]['tune.vcp_30hz_v']:.4f} V, of 15 Hz "
                 f"{figures[name]['tune.vcp_15hz_v']:.4f} V, leak at GP {figures[name]['drive.leak_gp_pct']:.1f} % "
                 "of I_t at the top")
    span = predict.tuning_range(sizing, figures)
    assert span["covered"], f"15 Hz to 30 Hz needs {span['needed_v']} V, the datasheet range is {sizing.vcp_range}"


def test_a_row_without_a_prediction_is_listed_not_passed():
    row = next(row for row in rows() if row.figure == "noise.lp_noise_pct")
    entry = predict.judge({"corners": {"tt": {}}, "not_predicted": predict.NOT_PREDICTED}, [row])[0]
    assert entry["verdict"] == "not predicted"


def test_limits_without_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(predict.PredictError, match="no \\[\\[spec\\]\\]"):
        predict.rows(path)
    with pytest.raises(predict.PredictError, match="does not exist"):
        predict.rows(tmp_path / "absent.toml")


# Command

def test_khn_predict_writes_its_predictions(tmp_path):
    log.info("running khn predict without the distortion model")
    assert predict.main(["--sizing", str(SIZING), "--limits", str(LIMITS), "--out", str(tmp_path), "--no-thd"]) == 0
    text = (tmp_path / "predictions.md").read_text()
    assert "supply_current" in text and "q_at_20hz" in text
    assert (tmp_path / "predictions.json").stat().st_size > 0


def test_khn_predict_fails_on_a_bad_sizing(tmp_path, capsys):
    data = copy.deepcopy(SIZING.read_text()).replace("a1 = { units = 4, sign = -1 }", "a1 = { units = 0, sign = -1 }")
    path = tmp_path / "bad.toml"
    path.write_text(data)
    assert predict.main(["--sizing", str(path), "--out", str(tmp_path), "--no-thd"]) == 1
    assert "at least one unit" in capsys.readouterr().err


def test_headroom_at_ss_cold_and_1v71_by_hand():
    sizing = model.load_sizing(SIZING)
    room = predict.headroom(sizing, limits=LIMITS)
    cell = model.CellModel(sizing, model.corners(LIMITS)["ss_cold"], vdd=1.71)
    x, y, _ = cell.solve_xy()
    devices = room["devices"]
    assert devices["M1"]["vds"] == pytest.approx(x)
    assert devices["Ibf source"]["vds"] == pytest.approx(1.71 - y)
    assert devices["VBP diode gate node"]["vds"] == pytest.approx(1.71 - cell.bias.vbp)
    for entry in devices.values():
        assert entry["margin"] == pytest.approx(entry["vds"] - entry["vdsat"])


def test_short_headroom_is_listed_in_either_order():
    for order in (("a", "b"), ("b", "a")):
        devices = dict(zip(order, ({"vds": 0.5, "vdsat": 0.2, "margin": 0.3},
                                   {"vds": 0.4, "vdsat": 0.6, "margin": -0.2})))
        assert predict.short_of_headroom({"headroom": {"devices": devices}}) == [order[1]]


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_a_corner_without_a_value_is_a_miss(order):
    row = next(row for row in rows() if row.name == "q_at_20hz")
    predictions = {"corners": dict(zip(order, ({row.figure: 0.70}, {}))),
                   "notes": {order[1]: {"ac": "no VCP in 0.03 V to 0.35 V gives 20 Hz"}}}
    entry = predict.judge(predictions, [row])[0]
    assert entry["verdict"] == "miss" and entry["corner"] == order[1]
    assert "gives 20 Hz" in entry["reason"]
    assert "none" in predict.report(predictions, [entry])


# Gate load on each G

def test_gate_units_count_every_group_on_its_own_g():
    sizing = model.load_sizing(SIZING)
    units = model.gate_units(sizing)
    log.info(f"gate units: {units}")
    assert units == {"lpf1": 4 + 2 + 1 + 2 * 1, "lpf2": 10 + 1 + 1 + 1, "lpf3": 4}


def test_gate_load_and_wiring_add_to_c_by_hand():
    sizing = model.load_sizing(SIZING)
    cell = model.CellModel(sizing, model.corners(LIMITS)["tt"])
    own, nine = cell.point(0.035), cell.point(0.035, gate_units=9)
    bare = model.CellModel(sizing, model.corners(LIMITS)["tt"], wiring=0).point(0.035)

    # Expect the gate capacitance to scale with the units, and the wiring to be the drawn cell's figure
    per_unit = own.c_gate / sizing.output.units
    log.info(f"gate {1e15 * per_unit:.2f} fF a unit, wiring {1e15 * own.c_wiring:.1f} fF, C {1e12 * own.c:.4f} pF")
    assert nine.c_gate == pytest.approx(9 * per_unit, rel=1e-12)
    assert own.c_wiring == pytest.approx(1.127353e-13, rel=1e-6) and bare.c_wiring == 0
    assert 10e-15 < per_unit < 60e-15
    assert nine.psi == pytest.approx(1 / (nine.rg * (nine.c + 9 * per_unit + own.c_wiring)), rel=1e-9)
    assert own.psi / bare.psi == pytest.approx((bare.c + bare.c_gate) / (own.c + own.c_gate + own.c_wiring), rel=1e-9)


def test_filter_models_psi1_and_psi2_apart():
    sizing = model.load_sizing(SIZING)
    corner = model.corners(LIMITS)["tt"]
    loaded = model.FilterModel(sizing, corner)
    first, second = loaded.point(0.05, "lpf1"), loaded.point(0.05, "lpf2")
    log.info(f"psi1 {first.f_cell:.4f} Hz, psi2 {second.f_cell:.4f} Hz")
    assert first.gate_units == 9 and second.gate_units == 13
    assert first.psi > second.psi

    # Expect f0 to follow sqrt(psi1 psi2) between two sets of loads
    light = model.FilterModel(sizing, corner, loads={"lpf1": 2, "lpf2": 2, "lpf3": 2})
    ratio = loaded.f0(0.05) / light.f0(0.05)
    expected = math.sqrt(first.psi * second.psi) / light.point(0.05).psi
    log.info(f"f0 with the filter's loads over f0 with 2 units on each G: {ratio:.4f}, sqrt(psi1 psi2)/psi {expected:.4f}")
    assert ratio == pytest.approx(expected, rel=0.01)


def test_swapped_loads_move_q_as_the_closed_form_says():
    # Expect Q = sqrt((1 + a1 + HBP a0) psi1 psi2) / ((1 + a1) psi1 + psi2), in both orders of unequal loads
    sizing = model.load_sizing(SIZING)
    g = sizing.gains
    corner = model.corners(LIMITS)["tt"]
    for order in ((2, 40, 4), (40, 2, 4)):
        filter_model = model.FilterModel(sizing, corner, loads=dict(zip(("lpf1", "lpf2", "lpf3"), order)))
        psi1, psi2 = filter_model.point(0.05, "lpf1").psi, filter_model.point(0.05, "lpf2").psi
        expected = math.sqrt((1 + g.a1 + g.hbp * g.a0) * psi1 * psi2) / ((1 + g.a1) * psi1 + psi2)
        q = filter_model.f0_q(0.05)[1]
        log.info(f"{order[0]} and {order[1]} units on G1 and G2: psi1/psi2 {psi1 / psi2:.3f}, Q {q:.4f}, "
                 f"closed form {expected:.4f}")
        assert q == pytest.approx(expected, rel=0.02)
        assert (q < 0.7) == (psi1 > psi2)


@pytest.mark.parametrize("loads, message", [
    ({"lpf1": 9, "lpf2": 13}, "give the gate units"),
    ({"lpf1": 9, "lpf2": 0, "lpf3": 4}, "at least one unit"),
    ({"lpf1": 9, "lpf2": 1.5, "lpf3": 4}, "whole number"),
])
def test_bad_loads_fail(loads, message):
    sizing = model.load_sizing(SIZING)
    with pytest.raises(model.ModelError, match=message):
        model.FilterModel(sizing, model.corners(LIMITS)["tt"], loads=loads)


@pytest.mark.parametrize("wiring", [-1e-15, 2e-9, "0.1p", math.nan])
def test_bad_wiring_fails(wiring):
    sizing = model.load_sizing(SIZING)
    with pytest.raises(model.ModelError, match="wiring"):
        model.CellModel(sizing, model.corners(LIMITS)["tt"], wiring=wiring)


def test_a_missing_wiring_figure_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no wiring figure"):
        model.drawn_wiring(tmp_path)


# Margin on the tuning rows

def margin_figures(order, low_end, high_end):
    """Two corners' tuning figures, the second one given in the order asked."""
    other = {"tune.f0_max_hz": 40.0, "tune.f0_min_hz": 5.0}
    this = {"tune.f0_max_hz": low_end, "tune.f0_min_hz": high_end}
    return dict(zip(order, (other, this)))


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_tuning_margin_is_taken_at_the_worst_corner_in_either_order(order):
    sizing = model.load_sizing(SIZING)
    assert sizing.tuning_margin_pct == 2.0

    # Expect 30 Hz plus 2 % (30.6 Hz) and 15 Hz less 2 % (14.7 Hz), each with the worst corner named
    inside = predict.tuning_margins(sizing, margin_figures(order, 30.61, 14.69), rows())
    past = predict.tuning_margins(sizing, margin_figures(order, 30.59, 14.71), rows())
    for entry in inside.values():
        assert entry["met"] and entry["corner"] == order[1]
    for entry in past.values():
        assert not entry["met"] and entry["corner"] == order[1]
    assert inside["f0_reaches_30hz"]["target_hz"] == pytest.approx(30.6)
    assert inside["f0_reaches_15hz"]["target_hz"] == pytest.approx(14.7)


def test_tuning_margin_without_a_figure_or_a_row_fails():
    sizing = model.load_sizing(SIZING)
    figures = {"tt": {"tune.f0_max_hz": 31.0}}
    with pytest.raises(predict.PredictError, match="tune.f0_min_hz at tt"):
        predict.tuning_margins(sizing, figures, rows())
    without = [row for row in rows() if row.name != "f0_reaches_15hz"]
    with pytest.raises(predict.PredictError, match="no row f0_reaches_15hz"):
        predict.tuning_margins(sizing, margin_figures(("tt", "ss_hot"), 31.0, 14.0), without)


@pytest.mark.parametrize("value", ["-1", "100", '"two"', "true"])
def test_a_bad_tuning_margin_fails(tmp_path, value):
    path = tmp_path / "khn.toml"
    path.write_text(SIZING.read_text().replace("tuning_pct = 2.0", f"tuning_pct = {value}"))
    with pytest.raises(model.ModelError, match="margins.tuning_pct"):
        model.load_sizing(path)
