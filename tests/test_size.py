"""Sizing engine"""

import copy
import dataclasses
import json
import logging
import math
import tomllib
from pathlib import Path

import pytest

from khn import area, characterise, graph, model, predict, size, tables

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "khn.toml"
SIZING = ROOT / "design" / "khn.sizing.json"
LIMITS = ROOT / "signoff" / "khn.limits.toml"


def hand():
    return model.load_sizing(DESIGN)


def choices():
    return size.read_choices(DESIGN)


def small_design(tmp_path, a1=4, hbp=2, a0=10):
    """The design file with a search space of one count tuple and one mirror unit."""
    text = DESIGN.read_text()
    text = text.replace("gain_units = { a1 = [1, 8], hbp = [1, 4], a0 = [1, 12] }",
                        f"gain_units = {{ a1 = [{a1}, {a1}], hbp = [{hbp}, {hbp}], a0 = [{a0}, {a0}] }}")
    text = text.replace("units = [[1.0, 8.0], [2.0, 4.0]]", "units = [[1.0, 8.0]]")
    assert f"a1 = [{a1}, {a1}]" in text and "units = [[1.0, 8.0]] " in text
    path = tmp_path / "small.toml"
    path.write_text(text)
    return path


# Picks

@pytest.mark.parametrize("values, bound, expected", [
    ({"tt": 1.0, "ss_cold": 2.0}, "min", "tt"), ({"tt": 2.0, "ss_cold": 1.0}, "min", "ss_cold"),
    ({"tt": 1.0, "ss_cold": 2.0}, "max", "ss_cold"), ({"tt": 2.0, "ss_cold": 1.0}, "max", "tt")])
def test_worst_corner_in_both_orders(values, bound, expected):
    assert size.worst_corner(values, bound) == expected


def test_worst_corner_of_nothing_or_a_bad_bound_fails():
    with pytest.raises(size.SizeError, match="no corner"):
        size.worst_corner({}, "min")
    with pytest.raises(size.SizeError, match="bound"):
        size.worst_corner({"tt": 1.0}, "least")


@pytest.mark.parametrize("first, second", [(9000.0, 9500.0), (9500.0, 9000.0)])
def test_least_area_in_both_orders(first, second):
    candidates = [{"name": "a", "area_um2": first, "least_margin": 0.1},
                  {"name": "b", "area_um2": second, "least_margin": 0.2}]
    assert size.least_area(candidates)["area_um2"] == 9000.0


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_equal_areas_keep_the_larger_margin(order):
    candidates = [{"area_um2": 9000.0, "least_margin": margin} for margin in order]
    assert size.least_area(candidates)["least_margin"] == 0.3


def test_least_area_of_nothing_fails():
    with pytest.raises(size.SizeError, match="no candidate"):
        size.least_area([])


@pytest.mark.parametrize("order", [(0.05, 0.2), (0.2, 0.05)])
def test_nearest_miss_names_the_row_of_least_shortfall(order):
    failures = [{"row": "area", "value": 16000.0, "limit": "at most 13500", "shortfall": order[0]},
                {"row": "lp_thd_5hz", "value": 2.4, "limit": "at most 1.8", "shortfall": order[1]},
                {"row": "area", "value": 17000.0, "limit": "at most 13500", "shortfall": 0.26}]
    row, value, _, _ = size.nearest_miss(failures)
    assert row == ("area" if order[0] < order[1] else "lp_thd_5hz")
    assert value == (16000.0 if row == "area" else 2.4)


# Design file

def test_garbled_design_fails_with_a_clear_message():
    with pytest.raises(size.SizeError, match="cannot be read"):
        size.read_choices(CASES / "size_garbled.toml")


def test_design_without_a_size_table_fails(tmp_path):
    data = DESIGN.read_text()
    path = tmp_path / "design.toml"
    path.write_text(data[:data.index("[size]")])
    with pytest.raises(size.SizeError, match=r"no \[size\] table"):
        size.read_choices(path)


@pytest.mark.parametrize("old, new, message", [
    ('capacitors = ["mim_over", "mim_beside", "mos"]', 'capacitors = ["paper"]', "size.capacitors"),
    ("q_sigmas = 3.0", "q_sigmas = -1.0", "size.q_sigmas"),
    ("a0 = [1, 12]", "a0 = [12, 1]", "gain_units.a0"),
    ("full_checks = 4", "full_checks = 0", "size.full_checks"),
    ("row_margin_pct = 10.0", "", "size.row_margin_pct")])
def test_a_bad_size_entry_fails_and_names_it(tmp_path, old, new, message):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(size.SizeError, match=message):
        size.read_choices(path)


def test_a_missing_corner_fails_with_a_clear_message(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    code = size.main(["--limits", str(CASES / "limits_no_corner.toml"), "--out", str(out), "--jobs", "1"])
    error = capsys.readouterr().err
    log.info(error.strip())
    assert code == 1 and "has no [[corner]]" in error and not out.exists()


def test_a_settled_corner_that_the_limits_lack_fails(tmp_path, capsys):
    text = DESIGN.read_text().replace('settled = { corner = "ss_cold"', 'settled = { corner = "nokit_cold"')
    path = tmp_path / "design.toml"
    path.write_text(text)
    code = size.main(["--design", str(path), "--out", str(tmp_path / "sizing.json"), "--jobs", "1"])
    error = capsys.readouterr().err
    assert code == 1 and "nokit_cold" in error


# Q and its spread

def test_q_sensitivity_matches_a_hand_calculation():
    # Q = sqrt(psi1 psi2 K) / ((1 + a1) psi1 + psi2), so d ln Q / d ln psi1 = 1/2 - (1 + a1)/(2 + a1) at psi1 = psi2
    gains = graph.Gains(h=1.0, a1=2.0, a0=5.0, hbp=1.0)
    first, second = size.q_sensitivity(gains)
    assert first == pytest.approx(0.5 - 3 / 4, abs=1e-12)
    assert second == pytest.approx(0.5 - 1 / 4, abs=1e-12)

    # A 10 % step of each psi moves Q by about -2.4 % and +2.3 %
    def q(psi1, psi2):
        return math.sqrt(psi1 * psi2 * 8) / (3 * psi1 + psi2)

    step1, step2 = q(1.1, 1.0) / q(1.0, 1.0) - 1, q(1.0, 1.1) / q(1.0, 1.0) - 1
    log.info(f"10 % of psi1 moves Q by {100 * step1:.2f} %, of psi2 by {100 * step2:.2f} %")
    assert first * math.log(1.1) == pytest.approx(step1, rel=0.05)
    assert second * math.log(1.1) == pytest.approx(step2, rel=0.05)


def test_count_tuples_keep_q_inside_the_band_with_its_spread():
    options = choices()
    row = next(row for row in predict.rows(LIMITS) if row.name == "q_at_20hz")
    found = size.tuples(options, row, 2)
    log.info(f"{len(found)} count tuples")
    assert found
    for entry in found:
        gains = graph.Gains(h=1.0, a1=entry["a1"] / 2, a0=entry["a0"] / 2, hbp=entry["hbp"] / 2)
        spread = options.q_sigmas * size.q_sigma(gains, options.rg_sigma_max)
        assert row.low <= entry["q"] * math.exp(-spread) and entry["q"] * math.exp(spread) <= row.high

    # The plan's gains are in, a Q of 0.577 is not
    assert {"a1": 4, "hbp": 2, "a0": 10} in [{key: entry[key] for key in ("a1", "hbp", "a0")} for entry in found]
    assert {"a1": 4, "hbp": 2, "a0": 2} not in [{key: entry[key] for key in ("a1", "hbp", "a0")} for entry in found]


# Capacitor

@pytest.mark.parametrize("option, capacitance_area", [("mim_over", 600.0), ("mim_over", 2600.0),
                                                      ("mim_beside", 968.0), ("mos", 500.0)])
def test_capacitor_geometry_keeps_its_area_and_the_kit_sides(option, capacitance_area):
    w, l, units = size.capacitor_geometry(option, capacitance_area, 16.56)
    log.info(f"{option} of {capacitance_area:g} um2: {units} units of {w:g} x {l:g} um")
    assert w * l * units == pytest.approx(capacitance_area, rel=0.02)
    if option == "mos":
        assert l == model.MOS_CAPACITOR_L and w <= size.MOS_UNIT_W
        return
    assert units % 2 == 0
    assert size.MIM_SIDES[0] <= w <= size.MIM_SIDES[1] and size.MIM_SIDES[0] <= l <= size.MIM_SIDES[1]
    if option == "mim_over":
        assert l <= 16.56 - area.CAPACITOR_RIM


def test_wiring_scales_with_the_mim_area():
    sizing = hand()
    figure = model.drawn_wiring()
    to_vss = 1.0429e-13
    assert model.sizing_wiring(sizing) == pytest.approx(figure, rel=1e-12)
    doubled = dataclasses.replace(sizing, capacitor=model.Device(sizing.capacitor.w, sizing.capacitor.l, 4))
    assert model.sizing_wiring(doubled) == pytest.approx(figure + to_vss, rel=1e-4)
    mos = dataclasses.replace(sizing, capacitor_kind="nfet_01v8")
    assert model.sizing_wiring(mos) == pytest.approx(figure - to_vss, rel=1e-3)


def test_mos_capacitor_follows_the_gate_capacitance_by_hand():
    sizing = dataclasses.replace(hand(), capacitor_kind="nfet_01v8", capacitor=model.Device(8.0, 8.0, 4))
    cell = model.CellModel(sizing, model.corners(LIMITS)["tt"], wiring=0.0)
    _, y, _ = cell.solve_xy()
    per_width = tables.DeviceTable.load("nfet", "tt").look("cgg", 8.0, vgs=y, vds=model.MOS_CAPACITOR_VDS, w=8.0)
    c = cell.capacitance(y)
    log.info(f"four 8/8 nfet units at G = {y:.3f} V: {c * 1e12:.3f} pF")
    assert c == pytest.approx(4 * 8.0 * per_width, rel=1e-12)
    assert 4 * 64 * 4e-15 < c < 4 * 64 * 12e-15


# Pair and drive

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot", "ss_hot"])
def test_replica_shift_from_the_device_tables_matches_the_drive_table(corner):
    sizing = hand()
    cell = model.CellModel(sizing, model.corners(LIMITS)[corner], wiring=0.0)
    _, y, _ = cell.solve_xy()
    (w, l), units = model.DRAWN_REPLICA
    longer = model.CellModel(dataclasses.replace(sizing, pfet=(2.0, 4.0)), model.corners(LIMITS)[corner], wiring=0.0)
    for vcp in (0.03, 0.06, 0.1):
        table = cell.shift_p(vcp, y)
        device = cell.diode_vgs("pfet", w, l, cell.drive_current("i_replica", y, vcp) / units)
        log.info(f"{corner}, VCP {vcp:g} V: sp {table:.4f} V from the drive table, {device:.4f} V from the device "
                 f"table, {longer.shift_p(vcp, y):.4f} V with a 2/4 replica")
        assert abs(device - table) < 0.5e-3

        # A longer replica needs more source-gate voltage for the same current
        assert longer.shift_p(vcp, y) > table + 0.005


def test_rg_sigma_of_the_drawn_drive_is_the_sampled_one():
    # At the samples' own shift, the pair's share is the one taken out, so the sum is the sampled sigma
    sizing = hand()
    table = tables.MismatchTable.load()
    sp = tables.DriveTable.load("tt").shift("p", 0.06, characterise.MISMATCH_DRIVE_VA, characterise.MISMATCH_DRIVE_IBN)
    figure = model.rg_sigma(sizing, sp, 0.06)
    assert figure.sigma == pytest.approx(table.drive(0.06), rel=1e-9)
    assert figure.note == ""


def test_rg_sigma_scales_the_divider_by_hand():
    # Pelgrom weights of the drawn drive: the 1/16 sink, two 1/2 copies against 16 units, the replica's mean
    sizing = hand()
    sink, copies, replica = 1 / 16, 2 * (1 + 1 / 16) / 2, (1 / 16) / 4
    drawn = model.rg_sigma(sizing, 0.5, 0.06)
    wider = model.rg_sigma(dataclasses.replace(sizing, divider=model.Device(1.0, 8.0, 16)), 0.5, 0.06)
    expected = drawn.drive * math.sqrt((sink + copies / 4 + replica) / (sink + copies + replica))
    log.info(f"drive sigma {drawn.drive:.4f} with 1/2 divider units, {wider.drive:.4f} with 1/8, "
             f"{expected:.4f} from the weights")
    assert wider.drive == pytest.approx(expected, rel=1e-9)
    assert wider.pair == drawn.pair


def test_rg_sigma_outside_the_samples_says_so():
    figure = model.rg_sigma(hand(), 0.7, 0.02)
    assert "sp = 0.6" in figure.note and "VCP = 0.04" in figure.note


def test_rg_sigma_without_a_mismatch_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no mismatch figures"):
        model.rg_sigma(hand(), 0.5, 0.06, tmp_path)


# Area

def test_prres_block_with_the_drawn_sizes_is_the_drawn_block():
    sizes, counts = predict.prres_sizes(hand())
    assert area.prres_block(sizes=sizes, counts=counts) == area.prres_block()


def test_area_of_the_hand_sizing_is_the_area_model_of_the_drawn_cells():
    sizing = hand()
    drawn = area.drawn_lpf()
    assert (drawn.m1, drawn.output, drawn.capacitor.w, drawn.capacitor.l) == \
        ((sizing.m1.w, sizing.m1.l), (sizing.output.w, sizing.output.l), sizing.capacitor.w, sizing.capacitor.l)
    total, parts = predict.filter_area(sizing)
    units = model.gate_units(sizing)
    for name, key, capacitor in (("LPF-1", "lpf1", drawn.capacitor), ("LPF-2", "lpf2", drawn.capacitor),
                                 ("LPF-3", "lpf3", None)):
        cell = dataclasses.replace(drawn, output_units=units[key], capacitor=capacitor)
        assert parts[name] == pytest.approx(area.lpf_cell(cell).area, rel=1e-12)
    assert total == pytest.approx(sum(parts.values()), rel=1e-12)


def test_a_capacitor_beside_the_rows_adds_its_footprint():
    sizing = hand()
    beside = dataclasses.replace(sizing, capacitor_place="beside")
    _, over_parts = predict.filter_area(sizing)
    _, beside_parts = predict.filter_area(beside)
    width, height = area.capacitor_footprint(area.Capacitor(sizing.capacitor.w, sizing.capacitor.l, 2))
    assert beside_parts["LPF-1 capacitor beside"] == pytest.approx(width * height)
    assert beside_parts["LPF-1"] < over_parts["LPF-1"]


# The whole search

def test_a_limit_just_past_the_least_area_ends_infeasible_and_names_it(tmp_path, capsys):
    design = small_design(tmp_path)
    options = size.read_choices(design)
    hand_sizing = model.sizing_from(copy.deepcopy(options.design))
    corners = model.corners(LIMITS)
    settled = model.CellModel(hand_sizing, corners[options.settled["corner"]]).point(options.settled["vcp"]).rg
    pair, _ = size.choose_pair(options, hand_sizing, LIMITS)
    result = size.Search(options, pair, (1.0, 8.0), {"a1": 4, "hbp": 2, "a0": 10}, LIMITS, settled).run()
    least = min(option["area_um2"] for option in result["options"] if option["feasible"])
    log.info(f"least area of the one tuple: {least:.1f} um2")

    # Tighten the area row so that its limit, less the row margin, lies 1 % under the least area
    text = LIMITS.read_text()
    data = tomllib.loads(text)
    row = next(entry for entry in data["spec"] if entry["name"] == "area")
    limit = 0.99 * least / (1 - options.row_margin_pct / 100)
    old = f'name = "area"'
    block = text[text.index(old):]
    block = block[:block.index(f"max = {row['max']}") + len(f"max = {row['max']}")]
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace(block, block.replace(f"max = {row['max']}", f"max = {limit:.1f}")))
    out = tmp_path / "sizing.json"
    code = size.main(["--design", str(design), "--limits", str(limits), "--out", str(out), "--jobs", "1"])
    error = capsys.readouterr().err
    log.info(error.strip())
    assert code == 1 and "infeasible" in error and "row area" in error and not out.exists()
    assert f"{least:.4g}" in error


def test_predict_reads_the_engine_sizing_where_it_exists(tmp_path):
    (tmp_path / "khn.toml").write_text(DESIGN.read_text())
    assert predict.default_sizing(tmp_path) == tmp_path / "khn.toml"
    (tmp_path / "khn.sizing.json").write_text("{}")
    assert predict.default_sizing(tmp_path) == tmp_path / "khn.sizing.json"


def test_a_sizing_file_without_its_sizing_table_fails(tmp_path):
    path = tmp_path / "khn.sizing.json"
    path.write_text(json.dumps({"generated": "by another tool"}))
    with pytest.raises(model.ModelError, match="no sizing table"):
        model.load_sizing(path)
    path.write_text('{"sizing": ')
    with pytest.raises(model.ModelError, match="cannot be read"):
        model.load_sizing(path)


# The committed sizing

def committed():
    if not SIZING.is_file():
        raise AssertionError(f"{SIZING.relative_to(ROOT)} does not exist: run khn size")
    return json.loads(SIZING.read_text())


def test_committed_sizing_says_it_is_generated():
    assert SIZING.read_text().splitlines()[1].startswith(' "generated": "Generated by khn size')


def test_committed_sizing_meets_every_binding_row_with_its_margins():
    content = committed()
    options = choices()
    rows = {row.name: row for row in predict.rows(LIMITS)}
    margin = options.row_margin_pct / 100
    tuning = content["sizing"]["margins"]["tuning_pct"] / 100
    for entry in content["rows"]:
        row = rows.get(entry["row"])
        if row is None or row.stretch:
            continue
        value = entry["value"]
        log.info(f"{row.name}: {value:.4g} at {entry['corner']}")
        if row.name in predict.TUNING_ROWS:
            assert value >= row.low * (1 + tuning) if row.low is not None else value <= row.high * (1 - tuning)
        elif row.low is not None and row.high is not None:
            low, high = entry["band"]
            assert row.low <= low and high <= row.high
        elif row.low is not None:
            assert value >= row.low * (1 + margin)
        else:
            assert value <= row.high * (1 - margin)


def test_committed_sizing_holds_the_drive_limits_and_the_headroom():
    content = committed()
    options = choices()
    drive = content["drive"]
    assert drive["rg_sigma"]["sigma"] <= options.rg_sigma_max
    assert drive["rg_max_ohm"] <= drive["settled_rg_ohm"]
    assert drive["leak_gp_pct"] <= options.leak_max_pct
    for name, entry in content["headroom"]["devices"].items():
        log.info(f"{name}: {entry['margin'] * 1e3:.2f} mV of headroom")
        assert entry["margin"] >= 0, name


def test_committed_sizing_range_holds_every_tuning_point():
    content = committed()
    low, high = content["datasheet"]["vcp_range_v"]
    for corner, points in content["datasheet"]["vcp_v"].items():
        assert low <= points["30hz"] < points["20hz"] < points["15hz"] <= high, corner


def test_committed_sizing_area_is_the_area_model_of_its_cells():
    content = committed()
    total, parts = predict.filter_area(model.load_sizing(SIZING))
    assert content["area_um2"] == pytest.approx(total, rel=1e-5)
    assert content["area_parts_um2"] == pytest.approx(parts, rel=1e-5)


def test_committed_sizing_matches_a_fresh_prediction():
    content = committed()
    log.info("predicting the committed sizing at every corner")
    fresh = predict.predict(model.load_sizing(SIZING), LIMITS)
    for corner, figures in content["corners"].items():
        for name, value in figures.items():
            if value is None:
                assert fresh["corners"][corner].get(name) is None, (corner, name)
                continue
            assert fresh["corners"][corner][name] == pytest.approx(value, rel=2e-3, abs=1e-9), (corner, name)


# Headroom of the pMOS diodes

def test_lp_inverter_diode_node_carries_the_a0_current_by_the_device_table():
    sizing = model.load_sizing(SIZING)
    room = predict.headroom(sizing, limits=LIMITS)["devices"]["LP inverter diode gate node"]
    cell = model.CellModel(sizing, model.corners(LIMITS)[predict.HEADROOM_CORNER], vdd=predict.HEADROOM_VDD)
    _, _, ibf = cell.solve_xy()
    a0 = sizing.counts["a0"]
    diode = model.Device(sizing.source.w, sizing.source.l, a0["mirror"][0])
    vsg = predict.HEADROOM_VDD - room["vds"]
    current = cell.devices.current("pfet", diode, vsg, vsg)
    log.info(f"LP inverter diode at {room['vds']:.4f} V carries {current * 1e6:.4f} uA against "
             f"{a0['units'] / a0['over'] * ibf * 1e6:.4f} uA of the a0 group")
    assert current == pytest.approx(a0["units"] / a0["over"] * ibf, rel=1e-4)


@pytest.mark.parametrize("ibf", [1.0e-6, 1.83e-6, 3.0e-6])
def test_pmos_units_are_the_fewest_that_keep_the_gate_node(ibf):
    devices = model.Devices(predict.HEADROOM_CORNER)
    vsg = predict.HEADROOM_VDD - predict.PMOS_GATE_MIN
    for (w, l), source, inverter, most in size.pmos_options(choices(), ibf, 2.5 * ibf, predict.HEADROOM_CORNER):
        assert most == pytest.approx(devices.current("pfet", model.Device(w, l), vsg, vsg), rel=1e-12)
        assert ibf / source <= most and (source == 2 or ibf / (source - 1) > most)
        assert 2.5 * ibf / inverter <= most and (inverter == 1 or 2.5 * ibf / (inverter - 1) > most)


def test_predict_reports_the_wiring_that_the_model_uses():
    sizing = model.load_sizing(SIZING)
    predictions = predict.predict(sizing, LIMITS, thd=False)
    cell = model.FilterModel(sizing, model.corners(LIMITS)["tt"]).point(sizing.vcp_range[0])
    log.info(f"wiring on G {predictions['wiring_f'] * 1e15:.2f} fF reported, {cell.c_wiring * 1e15:.2f} fF in the model")
    assert predictions["wiring_f"] == cell.c_wiring
    assert predictions["wiring_f"] < model.drawn_wiring()


@pytest.mark.parametrize("margin, fast, slow", [(2.0, 30.6, 14.7), (0.0, 30.0, 15.0)])
def test_tuning_targets_read_each_row_and_the_margin(margin, fast, slow):
    assert size.tuning_targets(predict.rows(LIMITS), margin) == pytest.approx((fast, slow), rel=1e-12)


def test_tuning_targets_without_a_tuning_row_fail(tmp_path):
    text = LIMITS.read_text().replace('name = "f0_reaches_15hz"', 'name = "f0_reaches_nokit"')
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(size.SizeError, match="f0_reaches_15hz"):
        size.tuning_targets(predict.rows(limits), 2.0)
