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


def with_options(text, netlists=(NETLIST,)):
    """A stand-alone tt deck with the sign-off's own simulator options."""
    options = tomllib.loads((ROOT / "signoff" / "khn.toml").read_text())["spice"]["options"]
    deck = spice.build_deck(text, netlists, "tt", 27, 1.8)
    title, _, body = deck.partition("\n")
    return f"{title}\n.option {options}\n{body}"


def set_params(text, **values):
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value:.9g}", text, flags=re.M)
        assert count == 1, f"no .param {name} in the deck"
    return text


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
