"""Engine predictions against ngspice"""

import logging
import math
import sys
from pathlib import Path

import pytest

from khn import model

sys.path.insert(0, str(Path(__file__).resolve().parent))
import proof_benches as benches  # noqa: E402

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "khn.toml"
LIMITS = ROOT / "signoff" / "khn.limits.toml"
TOLERANCE = 0.20
RELTOL_MOVE = 0.01
RELTOL_SCALE = 10
CORNERS = ("tt", "ss_cold", "ff_hot")
DC_VOUT = 0.9
CELL_THD_CORNER = "tt"
CELL_THD_MODULATION = 0.2
CELL_THD_F0 = 20.0
FILTER_THD_CORNER = "tt"
FILTER_THD_F0 = 20.0

# Figures that miss their 20 % and stay listed, with the reason
KNOWN_MISSES = {
    "dc_err tt": "the error is 1.2e-5 of Ibf, set by the output group's drain sitting 0.43 mV above X in ngspice "
                 "and 0.59 mV in the model, which reads it between the table's VDS points",
    "dc_err ff_hot": "G sits 21 uV below Y in the model and 10 uV from Y in ngspice, and each uV at G moves the "
                     "output by about 0.002 %, more than the error itself",
}


@pytest.fixture(scope="module")
def sizing():
    return model.load_sizing(SIZING)


@pytest.fixture(scope="module")
def corners():
    return model.corners(LIMITS)


def _gains(sizing):
    g = sizing.gains
    return {"h": g.h, "a1": g.a1, "a0": g.a0, "hbp": g.hbp}


def _loads(sizing):
    """Output units on G of LPF-1, LPF-2 and LPF-3, which the graph decks add beside each cell's own group."""
    loads = model.gate_units(sizing)
    return (loads["lpf1"], loads["lpf2"], loads["lpf3"])


def _measure(sizing, folder, reltol_scale):
    """Every compared figure from the benches, by name."""
    figures = {}
    for corner in CORNERS:
        points, _ = benches.run_sfg(corner, benches.PROOF_VCPS[corner], _gains(sizing),
                                    folder / f"sfg_{corner}", reltol_scale, _loads(sizing), sizing.output.units)
        for vcp, point in points.items():
            if not point.settled:
                raise AssertionError(f"{corner} VCP {vcp} V is unsettled ({point['g_settle_mv']:.3g} mV)")
            figures[f"f0 {corner} {vcp:g}"] = point["f0_hz"]
            figures[f"q {corner} {vcp:g}"] = point["q"]
        middle = benches.PROOF_VCPS[corner][1]
        figures[f"idd {corner}"] = points[middle]["idd_ua"]

        point, _ = benches.run_cell_dc(corner, middle, DC_VOUT, folder / f"dc_{corner}", reltol_scale)
        if not point.settled:
            raise AssertionError(f"the cell DC run at {corner} is unsettled")
        figures[f"dc_err {corner}"] = point["dc_err_pct"]

    for vcp in benches.PAIR_DROP_VCPS:
        point, _ = benches.run_pair_drop(benches.PAIR_DROP_CORNER, vcp, benches.PAIR_DROP_VA, folder / f"drop_{vcp:g}",
                                         sizing.vcn, reltol_scale)
        if not point.settled:
            raise AssertionError(f"the pair drop run at VCP {vcp} V is unsettled")
        figures[f"drop {benches.PAIR_DROP_CORNER} {vcp:g}"] = point["drop_vdd_mv"]
    return figures


def _predict(sizing, corners):
    figures = {}
    for corner in CORNERS:
        filter_model = model.FilterModel(sizing, corners[corner], wiring=0)
        for vcp in benches.PROOF_VCPS[corner]:
            f0, q = filter_model.f0_q(vcp)
            figures[f"f0 {corner} {vcp:g}"] = f0
            figures[f"q {corner} {vcp:g}"] = q
        middle = benches.PROOF_VCPS[corner][1]

        # The test deck's supply carries the three cells only
        figures[f"idd {corner}"] = 3e6 * filter_model.point(middle).idd
        cell = model.CellModel(sizing, corners[corner], wiring=0)
        figures[f"dc_err {corner}"] = 100 * cell.point(middle, vout=DC_VOUT).dc_error

    cell = model.CellModel(sizing, corners[benches.PAIR_DROP_CORNER], wiring=0)
    for vcp in benches.PAIR_DROP_VCPS:
        figures[f"drop {benches.PAIR_DROP_CORNER} {vcp:g}"] = 1e3 * cell.pair_drop(vcp, benches.PAIR_DROP_VA, tie="vdd")
    return figures


@pytest.fixture(scope="module")
def measured(sizing, tmp_path_factory):
    log.info("the whole filter is not built yet, so f0, Q and the supply current are held on a test deck of the "
             "signal-flow graph built from three khn_lpf cells with ideal mirrors, each G loaded with its groups' "
             "gates as in the filter")
    return _measure(sizing, tmp_path_factory.mktemp("proof"), 1.0)


def compare(predicted, measured, tolerance=TOLERANCE, known=KNOWN_MISSES):
    """Rows of (name, predicted, measured, ratio, verdict); a verdict is 'met', 'listed miss' or 'miss'."""
    rows = []
    for name in measured:
        if name not in predicted:
            raise KeyError(f"no prediction of {name}")
        guess, value = predicted[name], measured[name]
        ratio = guess / value if value != 0 else math.inf
        within = math.isfinite(ratio) and abs(ratio - 1) <= tolerance
        verdict = "met" if within else ("listed miss" if name in known else "miss")
        rows.append((name, guess, value, ratio, verdict))
    return rows


def report(rows):
    """Log each row and its listed miss, print each other miss and fail on it."""
    log.info(f"{'figure':<22} {'predicted':>12} {'ngspice':>12} {'ratio':>8}  verdict")
    for name, guess, value, ratio, verdict in rows:
        log.info(f"{name:<22} {guess:12.5g} {value:12.5g} {ratio:8.4f}  {verdict}")
    for name, *_, verdict in rows:
        if verdict == "listed miss":
            log.info(f"listed miss: {name}: {KNOWN_MISSES[name]}")
    misses = [row for row in rows if row[-1] == "miss"]
    for name, guess, value, ratio, _ in misses:
        kind = name.split()[0]
        print(f"{kind} miss: {name} predicted {guess:.5g}, ngspice {value:.5g} (ratio {ratio:.3f})")
    assert not misses, f"{len(misses)} predictions miss by more than {TOLERANCE:.0%}: " + ", ".join(
        row[0] for row in misses)


def test_predictions_hold_within_20_percent(sizing, corners, measured):
    report(compare(_predict(sizing, corners), measured))


def test_cell_distortion_matches_a_transient(sizing, corners, tmp_path):
    corner, modulation = CELL_THD_CORNER, CELL_THD_MODULATION

    # Take the model's 20 Hz setting, rounded to 0.1 mV as ngspice keeps six digits of a control variable
    vcp = round(model.FilterModel(sizing, corners[corner], wiring=0).vcp_for(CELL_THD_F0), 4)
    point, _ = benches.run_cell_thd(corner, vcp, modulation, tmp_path)
    assert point.settled
    cell = model.CellModel(sizing, corners[corner], wiring=0)
    predicted = model.cell_thd(cell, vcp, modulation)
    log.info(f"cell THD at {corner}, VCP {vcp} V, {modulation:.0%} modulation: predicted {predicted['thd_pct']:.3f} %, "
             f"ngspice {point['thd_pct']:.3f} %; H2 {predicted['h2_pct']:.3f} % against {point['h2_pct']:.3f} %")
    assert abs(predicted["thd_pct"] / point["thd_pct"] - 1) <= TOLERANCE
    assert abs(predicted["h2_pct"] / point["h2_pct"] - 1) <= TOLERANCE


def test_filter_distortion_matches_a_transient(sizing, corners, tmp_path):
    corner = FILTER_THD_CORNER
    filter_model = model.FilterModel(sizing, corners[corner], wiring=0)

    # Round the setting to 0.1 mV, because ngspice keeps six digits of a control variable
    vcp = round(filter_model.vcp_for(FILTER_THD_F0), 4)
    amplitude = sizing.ib / 2
    log.info(f"the whole filter is not built yet, so its THD at {corner} and VCP {vcp} V (the model's "
             f"{FILTER_THD_F0:g} Hz setting) is held on the graph deck of three khn_lpf cells with ideal mirrors")
    gains = dict(_gains(sizing), hlp=sizing.gains.hlp, hbpo=sizing.gains.hbpo)
    point, _ = benches.run_sfg_thd(corner, vcp, amplitude, gains, tmp_path, loads=_loads(sizing),
                                   own_units=sizing.output.units)
    assert point.settled, f"G is unsettled in the THD run ({point['g_settle_mv']:.3g} mV)"

    # Compare THD and H2 of LP at 5 Hz and BP at 20 Hz, and log H3
    predicted, measured = {}, {}
    for output, frequency in benches.SFG_THD_OUTPUTS.items():
        log.info(f"model of {output} at {frequency:g} Hz")
        result = model.filter_thd(filter_model, vcp, amplitude, frequency, output)
        for figure in ("thd", "h2"):
            predicted[f"{output}_{figure} {corner}"] = result[f"{figure}_pct"]
            measured[f"{output}_{figure} {corner}"] = point[f"{output}_{figure}_pct"]
        log.info(f"{output} H3 at {frequency:g} Hz: predicted {result['h3_pct']:.4g} %, "
                 f"ngspice {point[f'{output}_h3_pct']:.4g} %")
    report(compare(predicted, measured))


def test_compared_figures_move_under_1_percent_with_reltol_ten_times_tighter(sizing, measured, tmp_path):
    tight = _measure(sizing, tmp_path, RELTOL_SCALE)
    moves = {name: abs(tight[name] / measured[name] - 1) for name in measured}
    for name, move in moves.items():
        log.info(f"{name:<22} {measured[name]:12.6g} {tight[name]:12.6g} moved {100 * move:.4f} %")
    moved = [name for name, move in moves.items() if move >= RELTOL_MOVE]
    assert not moved, "figures moved by 1 % or more: " + ", ".join(moved)


# Low end of the VCP range on the extracted cell, with the filter's gate loads

LOAD_CORNERS = ("tt", "ss_hot")
LOAD_TOLERANCE = 0.03

# Loss of the cell's corner frequency with VDD at 1.71 V at ss_hot (fifth review), which the margin must hold
SUPPLY_LOSS_PCT = 0.8

# Figures that miss their 3 % and stay listed, with the cause
LOAD_MISSES = {}


@pytest.fixture(scope="module")
def extracted():
    log.info("extracting the drawn khn_lpf with signoff extract")
    return benches.extract()


def _load_figures(sizing, corners, extracted, folder):
    loads = model.gate_units(sizing)
    units = (sizing.output.units, loads["lpf1"], loads["lpf2"])
    low = sizing.vcp_range[0]
    predicted, measured = {}, {}
    for corner in LOAD_CORNERS:
        point, _ = benches.run_cell_load(corner, low, units, sizing.output.units, folder / corner, extracted)
        assert point.settled, f"G is unsettled at {corner} ({point['g_settle_mv']:.3g} mV)"
        cell = model.CellModel(sizing, corners[corner])
        for total, value in point["corners"].items():
            measured[f"f3db {corner} {total} units"] = value
            predicted[f"f3db {corner} {total} units"] = cell.corner_hz(cell.point(low, gate_units=total))
    return predicted, measured


@pytest.fixture(scope="module")
def load_rows(sizing, corners, extracted, tmp_path_factory):
    log.info("khn_lpf at the low end of the VCP range, on the extracted netlist with the gate units of the "
             "cell bench, LPF-1 and LPF-2 on G, against the engine with the drawn cell's wiring on G")
    predicted, measured = _load_figures(sizing, corners, extracted, tmp_path_factory.mktemp("load"))
    rows = compare(predicted, measured, LOAD_TOLERANCE, LOAD_MISSES)
    log.info(f"{'figure':<26} {'predicted':>10} {'ngspice':>10} {'ratio':>8}  verdict")
    for name, guess, value, ratio, verdict in rows:
        log.info(f"{name:<26} {guess:10.5g} {value:10.5g} {ratio:8.4f}  {verdict}")
    return rows


def test_cell_corner_with_the_filter_loads_holds_within_3_percent(load_rows):
    misses = [row for row in load_rows if row[-1] == "miss"]
    for name, guess, value, ratio, _ in misses:
        print(f"f3db miss: {name} predicted {guess:.5g}, ngspice {value:.5g} (ratio {ratio:.4f})")
    assert not misses, f"{len(misses)} cell corners miss by more than {LOAD_TOLERANCE:.0%}"


def test_tuning_margin_covers_the_engine_error_and_the_supply(sizing, load_rows):
    # Expect the sizing's margin to hold the largest engine error at the low end and the loss at 1.71 V
    worst = 100 * max(abs(row[3] - 1) for row in load_rows)
    needed = worst + SUPPLY_LOSS_PCT
    log.info(f"largest engine error at the low end {worst:.2f} %, with {SUPPLY_LOSS_PCT} % at 1.71 V {needed:.2f} %; "
             f"the sizing keeps {sizing.tuning_margin_pct:g} %")
    assert sizing.tuning_margin_pct >= needed


# The comparison itself

def test_compare_marks_a_figure_just_past_20_percent():
    rows = compare({"f0 tt 0.1": 12.0, "f0 tt 0.2": 12.01}, {"f0 tt 0.1": 10.0, "f0 tt 0.2": 10.0}, known={})
    assert [row[-1] for row in rows] == ["met", "miss"]
    rows = compare({"f0 tt 0.1": 8.0, "f0 tt 0.2": 7.99}, {"f0 tt 0.1": 10.0, "f0 tt 0.2": 10.0}, known={})
    assert [row[-1] for row in rows] == ["met", "miss"]


def test_compare_lists_only_named_misses():
    rows = compare({"a": 2.0, "b": 2.0}, {"a": 1.0, "b": 1.0}, known={"a": "reason"})
    assert [row[-1] for row in rows] == ["listed miss", "miss"]


def test_compare_fails_on_a_missing_prediction_and_a_zero_measurement():
    with pytest.raises(KeyError):
        compare({}, {"f0 tt 0.1": 10.0})
    assert compare({"x": 1.0}, {"x": 0.0}, known={})[0][-1] == "miss"
