"""Parsing of the proof benches"""

import logging
import re

import pytest

import proof_benches as benches
from khn import model, spice
from khn.characterise import CharacteriseError

log = logging.getLogger(__name__)

CASES = benches.CASES


def sfg_text(g_settle=("3e-05", "2e-05"), f0=("36.2", "18.7"), vcps=("0.16", "0.18")):
    lines = ["Note: Compatibility modes selected: hs a", "f_start_hz = 0.001"]
    for k, (vcp, settle, frequency) in enumerate(zip(vcps, g_settle, f0), start=1):
        lines += [f"p{k}_vcp_v = {vcp}", f"p{k}_g_op_mv = {settle}", f"p{k}_idd_ua = 7.14"]
        lines += [f"p{k}_{node}{cell}_v = 0.8" for node in "yx" for cell in (1, 2, 3)]
        if frequency is not None:
            lines += [f"p{k}_f0_hz            =  {frequency}", f"p{k}_lp_f0 = 0.088", f"p{k}_q = 0.704"]
        lines += [f"p{k}_lp_dc = 0.1248", f"p{k}_g_ac_mv = {settle}", f"p{k}_g_settle_mv = {settle}"]
    return "\n".join(lines) + "\n"


def cell_dc_text(g_settle="2e-05"):
    figures = dict(vcp_v=0.18, vout_v=0.9, dc_err_pct=0.0012, im1_ua=2.37, iout_ua=2.37, ibf_ua=2.37,
                   y_v=0.84, x_v=0.54, oc_v=0.54)
    return "".join(f"{name} = {value}\n" for name, value in figures.items()) + f"g_settle_mv = {g_settle}\n"


# Signal-flow graph

def test_sfg_points_by_vcp():
    points = benches.sfg_points(spice.read_figures(sfg_text()), (0.16, 0.18))
    log.info({vcp: point["f0_hz"] for vcp, point in points.items()})
    assert list(points) == [0.16, 0.18]
    assert points[0.18]["f0_hz"] == 18.7
    assert points[0.16]["y3_v"] == 0.8
    assert all(point.settled for point in points.values())


@pytest.mark.parametrize("settle, settled", [("0.0999", True), ("0.1001", False)])
def test_sfg_point_just_past_the_settling_limit(settle, settled):
    points = benches.sfg_points(spice.read_figures(sfg_text(g_settle=("3e-05", settle))), (0.16, 0.18))
    assert points[0.16].settled
    assert points[0.18].settled is settled


def test_sfg_unsettled_point_without_f0_is_kept():
    text = sfg_text(g_settle=("3e-05", "877.5"), f0=("36.2", None))
    points = benches.sfg_points(spice.read_figures(text), (0.16, 0.18))
    assert not points[0.18].settled
    assert "f0_hz" not in points[0.18].figures
    assert points[0.18]["g_settle_mv"] == 877.5


def test_sfg_settled_point_without_f0_fails():
    text = sfg_text(f0=("36.2", None))
    with pytest.raises(spice.MissingFigure, match="point 2: ngspice printed no f0_hz, q"):
        benches.sfg_points(spice.read_figures(text), (0.16, 0.18))


def test_sfg_missing_point_fails():
    with pytest.raises(spice.MissingFigure, match="point 3"):
        benches.sfg_points(spice.read_figures(sfg_text()), (0.16, 0.18, 0.2))


def test_sfg_point_at_another_vcp_fails():
    with pytest.raises(spice.SpiceError, match="not 0.17 V"):
        benches.sfg_points(spice.read_figures(sfg_text()), (0.16, 0.17))


def test_sfg_f0_too_close_to_the_sweep_start_fails():
    with pytest.raises(spice.SpiceError, match="less than 100 times"):
        benches.sfg_points(spice.read_figures(sfg_text(f0=("36.2", "0.0999"))), (0.16, 0.18))


def test_sfg_garbled_figure_fails():
    text = sfg_text().replace("p2_q = 0.704", "p2_q = 0.7o4")
    with pytest.raises(spice.SpiceError, match="p2_q has no numeric value"):
        benches.sfg_points(spice.read_figures(text), (0.16, 0.18))


# Cell and pair

@pytest.mark.parametrize("settle, settled", [("0.0999", True), ("0.1001", False)])
def test_cell_dc_point_just_past_the_settling_limit(settle, settled):
    point = benches.cell_dc_point(spice.read_figures(cell_dc_text(settle)))
    assert point.settled is settled
    assert point["dc_err_pct"] == 0.0012


def test_cell_dc_missing_figure_fails():
    text = cell_dc_text().replace("oc_v = 0.54\n", "")
    with pytest.raises(spice.MissingFigure, match="oc_v"):
        benches.cell_dc_point(spice.read_figures(text))


def test_cell_thd_span_of_other_than_two_periods_fails():
    figures = dict(vcp_v=0.18, modulation=0.2, ibf_ua=2.37, g_op_mv=3e-5, g_tran_mv=3e-5, g_settle_mv=3e-5,
                   yg_max_mv=20.3, span_s=0.3995, thd_pct=5.7, h2_pct=5.7, h3_pct=0.28)
    assert benches.cell_thd_point(figures).settled
    with pytest.raises(spice.SpiceError, match="not two periods"):
        benches.cell_thd_point(dict(figures, span_s=0.1995))


def sfg_thd_figures():
    figures = dict(vcp_v=0.1782, amplitude_a=5e-7, periods=8, samples=400, g_op_mv=2.5e-5, g_settle_mv=2.5e-5)
    for output, frequency, thd in (("lp", 5.0, 0.94), ("bp", 20.0, 10.6)):
        figures.update({f"{output}_hz": frequency, f"{output}_g_tran_mv": 2.5e-5, f"{output}_across1_mv": 3.8,
                        f"{output}_across2_mv": 3.0, f"{output}_span_s": 1.9975 / frequency,
                        f"{output}_fundamental_ua": 0.03, f"{output}_thd_pct": thd, f"{output}_h2_pct": thd,
                        f"{output}_h3_pct": 0.06})
    return figures


def test_sfg_thd_point_of_two_periods_at_its_vcp():
    point = benches.sfg_thd_point(sfg_thd_figures(), 0.1782, 5e-7, 400)
    log.info(f"lp {point['lp_thd_pct']} %, bp {point['bp_thd_pct']} %")
    assert point.settled
    assert point["bp_h2_pct"] == 10.6


@pytest.mark.parametrize("change, message", [
    ({"bp_span_s": 0.0995}, "bp Fourier sum spans"),
    ({"lp_hz": 20.0}, "lp output ran at 20.0 Hz"),
    ({"vcp_v": 0.178225}, "not 0.1782 V"),
])
def test_sfg_thd_point_off_its_run_fails(change, message):
    with pytest.raises(spice.SpiceError, match=message):
        benches.sfg_thd_point(dict(sfg_thd_figures(), **change), 0.1782, 5e-7, 400)


def test_sfg_thd_missing_output_figure_fails():
    figures = sfg_thd_figures()
    del figures["bp_h3_pct"]
    with pytest.raises(spice.MissingFigure, match="bp_h3_pct"):
        benches.sfg_thd_point(figures, 0.1782, 5e-7, 400)


@pytest.mark.parametrize("spread, settled", [(0.0999, True), (0.1001, False)])
def test_pair_drop_second_seed_just_past_the_limit(spread, settled):
    figures = dict(vcp_v=0.12, va_v=0.85, vcn_v=0.3, drop_vdd_mv=-16.6, drop_a_mv=0.0148, seed_spread_mv=spread)
    assert benches.pair_drop_point(figures).settled is settled


def test_well_at_vdd_copy():
    text = benches.PRRES_NETLIST.read_text()
    copy = benches.well_at_vdd_netlist(text)
    lines = [line for line in copy.splitlines() if line.startswith("XMP ")]
    log.info(lines[0][:40])
    assert lines[0].startswith("XMP B GP M VDD ")
    assert ".subckt khn_prres_well_vdd A B VCP VCN VBN VDD VSS" in copy
    assert copy.count("\n") == text.count("\n")


def test_well_at_vdd_copy_of_another_cell_fails():
    with pytest.raises(ValueError, match="XMP B GP M A"):
        benches.well_at_vdd_netlist(".subckt khn_prres A B\nXMP B GP M VSS x\n.ends\n")


# Set-up

def test_reltol_scale_changes_only_reltol():
    base = benches.simulator_options()
    tight = benches.simulator_options(10)
    log.info(f"{base} -> {tight}")
    assert base == "gmin=1e-21 reltol=1e-5 abstol=1e-15 vntol=1e-8 itl1=1000 gminsteps=100 srcsteps=100 rshunt=1e18"
    assert base.replace("reltol=1e-5", "reltol=1e-06") == tight
    with pytest.raises(ValueError):
        benches.simulator_options(0)


def test_options_without_reltol_fail(tmp_path):
    config = tmp_path / "khn.toml"
    config.write_text('[spice]\noptions = "gmin=1e-21 abstol=1e-15"\n')
    for scale in (1, 10):
        with pytest.raises(spice.SpiceError, match="no single reltol"):
            benches.simulator_options(scale, config)
    config.write_text('[bench]\nname = "lpf"\n')
    with pytest.raises(spice.SpiceError, match="no \\[spice\\] options"):
        benches.simulator_options(1, config)


def test_corners_from_the_limits():
    ss_cold = benches.corner_entry("ss_cold")
    assert (ss_cold.process, ss_cold.temp, ss_cold.res, ss_cold.cap) == ("ss", -40, "high", "high")
    assert benches.corner_entry("tt").res == "nom"
    with pytest.raises(ValueError, match="no corner 'nokit'"):
        benches.corner_entry("nokit")
    with pytest.raises(CharacteriseError):
        benches.corner_entry("tt", CASES / "limits_garbled.toml")


def test_deck_lines_set_once():
    text = (CASES / "proof_sfg.sp").read_text()
    text = benches.set_lines(text, a1=3, vcp_list=(0.1, 0.2))
    assert ".param a1 = 3\n" in text
    assert "set vcp_list = ( 0.1 0.2 )\n" in text
    with pytest.raises(ValueError, match="0 lines that set gain"):
        benches.set_lines(text, gain=1)


def test_proof_points_inside_the_range():
    assert set(benches.PROOF_VCPS) == {"tt", "ss_cold", "ff_hot"}
    for name, vcps in benches.PROOF_VCPS.items():
        assert len(vcps) == 3 and all(0.03 <= vcp <= 0.35 for vcp in vcps), name


# One short run

def test_unsettled_point_is_flagged_in_a_real_run(tmp_path):
    log.info("running the signal-flow graph at ss_cold, VCP 0.03 V and 0.27 V (RG near a TOhm)")
    points, folder = benches.run_sfg("ss_cold", (0.03, 0.27), None, tmp_path)
    assert folder == tmp_path
    assert points[0.03].settled and points[0.03]["g_settle_mv"] < 0.1
    assert 20 < points[0.03]["f0_hz"] < 400
    assert not points[0.27].settled


# Decks held at the design's VCN
VCN_LINES = re.compile(r"^(?:vcnp? vcnp? 0|set vcn_run =) (\S+)$", re.M)
VCN_DECKS = [CASES / name for name in ("proof_cell_dc.sp", "proof_cell_thd.sp", "proof_sfg.sp", "proof_sfg_thd.sp",
                                       "proof_pair_drop.sp", "supply_branches.sp", "lpf_leak_at_m.sp")]
VCN_DECKS.append(benches.ROOT / "benches" / "lpf.sp")


def vcn_values(text):
    values = [float(value) for value in VCN_LINES.findall(text)]
    if not values:
        raise ValueError("the deck sets no VCN")
    return values


@pytest.mark.parametrize("deck", VCN_DECKS, ids=[deck.name for deck in VCN_DECKS])
def test_decks_hold_the_design_vcn(deck):
    vcn = model.load_sizing(benches.ROOT / "design" / "khn.toml").vcn
    values = vcn_values(deck.read_text())
    log.info(f"{deck.name}: VCN {values}, design {vcn} V")
    assert values == [vcn] * len(values)


def test_a_deck_at_another_vcn_or_without_one_is_found():
    assert vcn_values("vcn vcn 0 0.3\nset vcn_run = 0.25\n") == [0.3, 0.25]
    with pytest.raises(ValueError, match="no VCN"):
        vcn_values("vcp vcp 0 0.035\n")
