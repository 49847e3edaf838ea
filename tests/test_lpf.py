"""khn_lpf bench against its own parts"""

import logging
import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

from khn import model, spice

sys.path.insert(0, str(Path(__file__).resolve().parent))
import proof_benches  # noqa: E402

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "lpf.sp"
NETLIST = ROOT / "build" / "netlist" / "khn_lpf.spice"
TIMEOUT = 180
MAY_FAIL = tomllib.loads((ROOT / "signoff" / "khn_lpf.toml").read_text())["bench"][0]["may_fail"]
DESIGN_VCN = tomllib.loads((ROOT / "design" / "khn.toml").read_text())["bias"]["vcn"]
SIZING = model.load_sizing(ROOT / "design" / "khn.toml")
LOAD_LINE = re.compile(r"^xg(\d+) lc xdut\.g 0 0 sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) nf=1$", re.M)
CASCODE_LINE = re.compile(r"^xgc(\d+) load vbf lc 0 sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) nf=1$", re.M)


def with_options(text, netlists=(NETLIST,), corner="tt", temp=27, vdd=1.8, res=None, cap=None):
    """A stand-alone deck with the sign-off's own simulator options."""
    options = tomllib.loads((ROOT / "signoff" / "khn_lpf.toml").read_text())["spice"]["options"]
    deck = spice.build_deck(text, netlists, corner, temp, vdd, res=res, cap=cap)
    title, _, body = deck.partition("\n")
    return f"{title}\n.option {options}\n{body}"


def set_params(text, **values):
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value:.9g}", text, flags=re.M)
        assert count == 1, f"no .param {name} in the deck"
    return text


def bench_variant(case):
    """The lpf bench with a case's lines in it.

    A case line with an = sign replaces the one bench line that starts with the same text up to
    that sign, and any other line is added to the netlist ahead of the control block.
    """
    text = BENCH.read_text()
    added = []
    for line in (CASES / case).read_text().splitlines()[1:]:
        if not line.strip() or line.startswith("*"):
            continue
        if "=" not in line:
            added.append(line)
            continue
        key = line.split("=")[0].rstrip()
        text, count = re.subn(rf"^{re.escape(key)}\s*=.*$", line, text, flags=re.M)
        assert count == 1, f"{case}: no single bench line for {key!r}"
    return text.replace("\n.control\n", "\n" + "".join(f"{line}\n" for line in added) + ".control\n", 1)


def settle_points(figures):
    return {name: value for name, value in figures.items()
            if name.startswith("g_settle_") and name != "g_settle_mv"}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    log.info("running the lpf bench at tt on the schematic netlist")
    folder = tmp_path_factory.mktemp("lpf")
    expect = ("y_v", "vcp_mid_v", "vcn_v", "f3db_mid_hz", "thd_mid_pct", "ibf_ua")
    figures = spice.run(with_options(BENCH.read_text()), TIMEOUT, folder, expect=expect)
    log.info(f"bench: Y = {figures['y_v']:.4f} V, f3db = {figures['f3db_mid_hz']:.4g} Hz at VCP = {figures['vcp_mid_v']} V")
    return figures


def test_corner_frequency_matches_rg_and_c(bench, tmp_path):
    # RG of the pair alone at the bench's own Y and tuning voltages
    text = set_params((CASES / "prres_dc.sp").read_text(), ya=bench["y_v"], vcpa=bench["vcp_mid_v"], vcna=bench["vcn_v"])
    rg = spice.run(with_options(text), TIMEOUT, tmp_path / "rg", expect=("rg_ohm",))["rg_ohm"]

    # Expect the probe's RG, read from its AC current, to equal the chord over 1 mV either way
    log.info(f"RG: bench probe {bench['rg_mid_gohm']:.5g} GOhm, pair alone {1e-9 * rg:.5g} GOhm")
    assert 1e9 * bench["rg_mid_gohm"] == pytest.approx(rg, rel=0.02)

    # C on G: the two MIM units and the gates of every output unit, the cell's own and the bench's load
    units = model.gate_units(SIZING)["lpf2"]
    text = set_params((CASES / "g_load_c.sp").read_text(), vg=bench["y_v"])
    lines = proof_benches.gate_load("g", units, "lc", (SIZING.output.w, SIZING.output.l),
                                    (SIZING.cascode.w, SIZING.cascode.l))
    text = proof_benches.with_lines(text, lines)
    c = spice.run(with_options(text, ()), TIMEOUT, tmp_path / "c", expect=("c_f",))["c_f"]

    # Compare
    expected = 1 / (2 * math.pi * rg * c)
    ratio = bench["f3db_mid_hz"] / expected
    log.info(f"RG = {rg:.4g} ohm, C on G with {units} output units = {c:.4g} F, 1/(2 pi RG C) = {expected:.4g} Hz, "
             f"bench/expected = {ratio:.3f}")
    assert 0.95 < ratio < 1.05


def test_bench_loads_g_as_lpf2():
    # Expect the cell's own group and the bench's units to add up to LPF-2's gate units, each unit cascoded
    text = BENCH.read_text()
    loads, cascodes = LOAD_LINE.findall(text), CASCODE_LINE.findall(text)
    total = SIZING.output.units + len(loads)
    log.info(f"the lpf bench puts {len(loads)} units on G beside the cell's {SIZING.output.units}, "
             f"LPF-2 carries {model.gate_units(SIZING)['lpf2']}")
    assert total == model.gate_units(SIZING)["lpf2"]
    assert sorted(int(k) for k, *_ in loads) == list(range(1, len(loads) + 1))
    assert len(cascodes) == len(loads)
    assert {(float(w), float(l)) for _, w, l in loads} == {(SIZING.output.w, SIZING.output.l)}
    assert {(float(w), float(l)) for _, w, l in cascodes} == {(SIZING.cascode.w, SIZING.cascode.l)}


def test_thd_matches_fourier(bench, tmp_path):
    # Replace the bench's control block by ngspice's own fourier analysis at the same point
    text = BENCH.read_text()
    text = text[: text.index(".control")] + f""".control
set num_threads=1
alter vcp = {bench['vcp_mid_v']}
alter @iin[sin] = [ 0 {0.2e-6 * bench['ibf_ua']:.9g} 5 ]
tran 0.5m 1.2 0 0.5m
fourier 5 i(vout)
.endc
.end
"""
    folder = tmp_path / "fourier"
    spice.run(with_options(text), TIMEOUT, folder)
    output = (folder / "ngspice.log").read_text()
    match = re.search(r"THD:\s*([-+0-9.eE]+)\s*%", output)
    assert match, "fourier printed no THD"
    fourier = float(match.group(1))
    log.info(f"THD: bench {bench['thd_mid_pct']:.4g} %, fourier {fourier:.4g} %")
    assert 0.85 < bench["thd_mid_pct"] / fourier < 1.18


# Settling of G

def test_worst_settling_is_the_largest_point(bench):
    points = settle_points(bench)
    log.info(f"g_settle_mv = {bench['g_settle_mv']:.3g} mV over {len(points)} points, worst at {max(points, key=points.get)}")
    assert len(points) == 8
    assert bench["g_settle_mv"] == pytest.approx(max(points.values()), rel=1e-5)
    assert bench["g_settle_mv"] < 0.1


def test_settling_matches_a_long_transient(tmp_path):
    log.info("running the lpf bench at ff_hot on the schematic netlist")
    text = with_options(BENCH.read_text(), corner="ff", temp=85)
    figures = spice.run(text, TIMEOUT, tmp_path / "bench", expect=("g_settle_mid_mv", "dc_err_pct"), may_fail=MAY_FAIL)

    # Release the same operating point into a transient of over a hundred time constants
    log.info("running the same operating point into a 2 s transient")
    netlist = BENCH.read_text()
    netlist = netlist[: netlist.index(".control")]
    release = (CASES / "lpf_g_release.sp").read_text()
    release = release[release.index(".control"):]
    text = with_options(netlist + release, corner="ff", temp=85)
    second = spice.run(text, TIMEOUT, tmp_path / "release", expect=("op_g_mv", "tran_g_mv", "tran_err_pct"))
    log.info(f"G - Y: bench {figures['g_settle_mid_mv']:.4g} mV, operating point {second['op_g_mv']:.4g} mV, "
             f"after 2 s {second['tran_g_mv']:.4g} mV")
    log.info(f"DC error: bench {figures['dc_err_pct']:.4g} %, after 2 s {second['tran_err_pct']:.4g} %")

    # Expect G some 10 uV from Y at 85 C in both runs
    assert abs(second["op_g_mv"]) == pytest.approx(figures["g_settle_mid_mv"], rel=1e-3)
    assert abs(second["tran_g_mv"]) == pytest.approx(figures["g_settle_mid_mv"], rel=0.2)
    assert abs(second["tran_err_pct"]) == pytest.approx(figures["dc_err_pct"], rel=0.2)
    assert figures["g_settle_mid_mv"] > 1e-3


def test_leak_at_g_against_hand_calculation(tmp_path):
    log.info("running the lpf bench at tt with 0.2 pA drawn out of G")
    text = with_options(bench_variant("lpf_g_leak.sp"))
    figures = spice.run(text, TIMEOUT, tmp_path, expect=("g_settle_mid_mv", "rg_mid_gohm", "g_settle_mv"), may_fail=MAY_FAIL)

    # Expect the leak times RG across the pair
    expected = 0.2e-12 * figures["rg_mid_gohm"] * 1e9 * 1e3
    points = settle_points(figures)
    log.info(f"middle VCP: G - Y = {figures['g_settle_mid_mv']:.4g} mV, leak times RG = {expected:.4g} mV")
    log.info(f"g_settle_mv = {figures['g_settle_mv']:.4g} mV, worst at {max(points, key=points.get)}")
    assert figures["g_settle_mid_mv"] == pytest.approx(expected, rel=0.2)
    assert figures["g_settle_mv"] == pytest.approx(max(points.values()), rel=1e-5)
    assert figures["g_settle_mv"] > 0.1
    assert figures["dc_err_pct"] > 1


def test_g_started_far_fails_the_run(tmp_path):
    log.info("running the lpf bench at ss_cold with G started at 0 V and VCP past the solver's reach")
    text = with_options(bench_variant("lpf_g_far.sp"), corner="ss", temp=-40)
    with pytest.raises(spice.SpiceError, match="operating point could not be simulated"):
        spice.run(text, TIMEOUT, tmp_path, may_fail=MAY_FAIL)
    output = (tmp_path / "ngspice.log").read_text()
    assert "Transient op started" not in output


# Secant search, supply shift and operating points

def test_two_equal_points_end_the_search(tmp_path):
    log.info("running the lpf bench at tt with both ends of the VCP range at 0.035 V")
    text = with_options(bench_variant("lpf_equal_points.sp"))
    figures = spice.run(text, TIMEOUT, tmp_path, expect=("f3db_lo_hz", "g_settle_mv"), may_fail=MAY_FAIL)
    output = (tmp_path / "ngspice.log").read_text()
    log.info(f"search point {figures['f3db_search_hz']:.4g} Hz at 0.035 V, g_settle_mv {figures['g_settle_mv']:.3g} mV")
    assert output.count("f3db_search_hz") == 1
    assert "gives the 7.07 Hz setting, so its figures are not printed" in output
    for name in ("vcp_set_v", "f3db_set_hz", "g_settle_set_mv", "f3db_vdd_shift_pct", "thd_set_pct"):
        assert name not in figures
    assert len(settle_points(figures)) == 4


def test_supply_shift_is_taken_at_1v71_and_1v89(tmp_path):
    log.info("running the lpf bench at tt with the corner's VDD at 1.71 V")
    figures = spice.run(with_options(BENCH.read_text(), vdd=1.71), TIMEOUT, tmp_path,
                        expect=("f3db_set_hz", "f3db_vdd_low_hz", "f3db_vdd_high_hz"), may_fail=MAY_FAIL)
    log.info(f"7.07 Hz setting at 1.71 V: {figures['f3db_set_hz']:.5g} Hz; moved to 1.71 V "
             f"{figures['f3db_vdd_low_hz']:.5g} Hz, to 1.89 V {figures['f3db_vdd_high_hz']:.5g} Hz")

    # Expect the low point to repeat the setting, which 0.95 times 1.71 V would not
    assert figures["f3db_vdd_low_hz"] == pytest.approx(figures["f3db_set_hz"], rel=1e-3)
    assert figures["f3db_vdd_high_hz"] > figures["f3db_set_hz"] * 1.002


def test_an_operating_point_that_does_not_converge_prints_no_figure(tmp_path):
    log.info("running the lpf bench at tt with two sources that fight over one node")
    text = with_options(bench_variant("lpf_no_operating_point.sp"))
    with pytest.raises(spice.SpiceError, match="operating point could not be simulated"):
        spice.run(text, TIMEOUT, tmp_path, may_fail=MAY_FAIL)
    output = (tmp_path / "ngspice.log").read_text()
    printed = spice.read_figures("\n".join(line for line in output.splitlines() if re.fullmatch(r"\s*\w+ = \S+\s*", line)))
    log.info(f"figures printed: {', '.join(printed)}")
    assert "Transient op started" not in output
    assert set(printed) == {"vcp_lo_v", "vcp_mid_v", "vcp_hi_v"}


# Drop from Y to G at 85 C

def leak_run(folder, vcn):
    text, count = re.subn(r"^set vcn_run = .*$", f"set vcn_run = {vcn}", (CASES / "lpf_leak_at_m.sp").read_text(),
                          flags=re.M)
    assert count == 1, "no single set vcn_run line in lpf_leak_at_m.sp"
    names = ("vcn_v", "drop_mv", "drop_m_mv", "leak_m_a", "channel_n_a", "leak_g_a", "gate_g_a", "drop_tight_mv",
             "drop_below_mv", "drop_above_mv")
    return spice.run(with_options(text, corner="fs", temp=85, res="high", cap="high"), TIMEOUT, folder, expect=names)


@pytest.mark.parametrize("vcn", [0.3, DESIGN_VCN], ids=["earlier", "design"])
def test_drop_at_fs_hot_is_the_leak_at_the_middle_node(tmp_path, vcn):
    log.info(f"running khn_lpf at fs_hot, VCP 0.035 V and VCN {vcn} V, with its currents at G and M")
    figures = leak_run(tmp_path, vcn)
    log.info(f"Y - G {figures['drop_mv']:.4g} mV, Y - M {figures['drop_m_mv']:.4g} mV; leak at M "
             f"{figures['leak_m_a']:.4g} A, nfet channel {figures['channel_n_a']:.4g} A, junction at G "
             f"{figures['leak_g_a']:.3g} A, gates on G {figures['gate_g_a']:.3g} A")
    log.info(f"Y - G with reltol/10 {figures['drop_tight_mv']:.4g} mV, from 5 mV below "
             f"{figures['drop_below_mv']:.4g} mV and above {figures['drop_above_mv']:.4g} mV")

    # Expect the same drop whatever the tolerance and the start, so the node is settled
    for name in ("drop_tight_mv", "drop_below_mv", "drop_above_mv"):
        assert figures[name] == pytest.approx(figures["drop_mv"], rel=0.03)

    # Expect the nfet to carry the junction leak at M, and G to see only the pair
    assert figures["channel_n_a"] == pytest.approx(figures["leak_m_a"], rel=0.03)
    assert abs(figures["leak_g_a"]) < 0.01 * figures["leak_m_a"] and figures["gate_g_a"] == 0
    assert 0.8 * figures["drop_m_mv"] < figures["drop_mv"] < figures["drop_m_mv"]
    if vcn == 0.3:
        assert figures["drop_mv"] > 0.1
    else:
        assert figures["drop_mv"] < 0.1
