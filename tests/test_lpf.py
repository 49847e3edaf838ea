"""khn_lpf bench against its own parts"""

import logging
import math
import re
import tomllib
from pathlib import Path

import pytest

from khn import spice

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "lpf.sp"
NETLIST = ROOT / "build" / "netlist" / "khn_lpf.spice"
TIMEOUT = 180
MAY_FAIL = tomllib.loads((ROOT / "signoff" / "khn.toml").read_text())["bench"][0]["may_fail"]


def with_options(text, netlists=(NETLIST,), corner="tt", temp=27):
    """A stand-alone deck with the sign-off's own simulator options."""
    options = tomllib.loads((ROOT / "signoff" / "khn.toml").read_text())["spice"]["options"]
    deck = spice.build_deck(text, netlists, corner, temp, 1.8)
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

    # C of the two MIM units
    text = (CASES / "mim_pair_c.sp").read_text()
    c = spice.run(with_options(text, ()), TIMEOUT, tmp_path / "c", expect=("c_f",))["c_f"]

    # Compare
    expected = 1 / (2 * math.pi * rg * c)
    ratio = bench["f3db_mid_hz"] / expected
    log.info(f"RG = {rg:.4g} ohm, C = {c:.4g} F, 1/(2 pi RG C) = {expected:.4g} Hz, bench/expected = {ratio:.3f}")
    assert 0.75 < ratio < 1.33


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


def test_g_started_far_is_reported_unsettled(tmp_path):
    log.info("running the lpf bench at ss_cold with G started at 0 V and VCP past the solver's reach")
    text = with_options(bench_variant("lpf_g_far.sp"), corner="ss", temp=-40)
    figures = spice.run(text, TIMEOUT, tmp_path, expect=("g_settle_lo_mv", "g_settle_mid_mv", "g_settle_mv"), may_fail=MAY_FAIL)
    log.info(f"g_settle: low VCP {figures['g_settle_lo_mv']:.3g} mV, middle {figures['g_settle_mid_mv']:.4g} mV, "
             f"worst {figures['g_settle_mv']:.4g} mV")
    assert figures["g_settle_lo_mv"] < 0.1
    assert figures["g_settle_mid_mv"] > 0.1
    assert figures["g_settle_mv"] > 0.1
