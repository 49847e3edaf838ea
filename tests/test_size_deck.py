"""Engine sizing on a graph deck of its cells"""

import dataclasses
import json
import logging
import math
import re
import sys
import tomllib
import types
from pathlib import Path

import pytest

from khn import model, predict

sys.path.insert(0, str(Path(__file__).resolve().parent))
import proof_benches as benches  # noqa: E402

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "khn.sizing.json"
HAND = ROOT / "design" / "khn.toml"
LIMITS = ROOT / "signoff" / "khn.limits.toml"
CORNER = "tt"
SETTING = "20hz"
TOLERANCE = 0.20

# The engine's figures at the 20 Hz setting, by the names that compare uses
FIGURES = {"q": "ac.q", "f0_hz": "ac.f0_hz", "idd_ua": "supply.idd_ua"}


@dataclasses.dataclass(frozen=True)
class Held:
    """A sizing, its 20 Hz setting at tt and the engine's figures there."""
    sizing: model.Sizing
    vcp: float
    predicted: dict
    source: str


def _shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def engine_sizing(path=SIZING):
    """The engine's sizing from khn size, with its VCP of 20 Hz and its figures at tt."""
    path = Path(path)
    if not path.is_file():
        raise AssertionError(f"{_shown(path)} does not exist: run khn size to write the engine's sizing")
    sizing = model.load_sizing(path)
    content = json.loads(path.read_text())
    try:
        vcp = content["datasheet"]["vcp_v"][CORNER][SETTING]
        figures = content["corners"][CORNER]
    except (KeyError, TypeError) as error:
        raise AssertionError(f"{_shown(path)} has no datasheet VCP or figures at {CORNER}: {error}") from None
    if isinstance(vcp, bool) or not isinstance(vcp, (int, float)):
        raise AssertionError(f"{_shown(path)} gives no VCP of {SETTING} at {CORNER}, but {vcp!r}")
    predicted = {name: figures.get(key) for name, key in FIGURES.items()}
    return Held(sizing, float(vcp), predicted, _shown(path))


def measure(held, folder):
    """Q, f0 and the whole filter's supply current from the graph deck of the sized cells."""
    # Give each cell an own output group no larger than the least load on any G, so that every G carries its
    # groups exactly; the deck's mirrors scale what that group senses back to y
    sizing = held.sizing
    wiring = model.sizing_wiring(sizing)
    loads = model.gate_units(sizing)
    own = min(sizing.output.units, *loads.values())
    sizing = dataclasses.replace(sizing, output=model.Device(sizing.output.w, sizing.output.l, own))
    log.info(f"graph deck of three sized khn_lpf cells with ideal mirrors at {CORNER}, VCP {held.vcp:.6g} V, "
             f"{', '.join(f'{units} output units' for units in loads.values())} on G and {1e15 * wiring:.1f} fF "
             f"of wiring on each G")
    point, _ = benches.run_size_sfg(sizing, held.vcp, folder, loads, wiring, CORNER)
    if not point.settled:
        raise AssertionError(f"G is unsettled: {point['g_settle_mv']:.3g} mV from Y, above "
                             f"{benches.SETTLE_LIMIT_MV} mV")

    # Form the whole filter's supply from the deck's Ibf and current per cell. The deck's mirrors are ideal and
    # draw nothing from VDD, so the engine's branches carry the rest.
    currents = [1e-6 * point[f"iout{k}_ua"] for k in (1, 2, 3)]
    ibf = sum(currents) / len(currents) * sizing.m1.units / sizing.output.units
    cell = types.SimpleNamespace(ibf=ibf, idd=1e-6 * point["idd_ua"] / 3)
    supply = 1e6 * sum(predict.supply_branches(sizing, cell).values())
    log.info(f"Ibf {1e6 * ibf:.4g} uA from the output currents "
             f"{', '.join(f'{1e6 * current:.4g}' for current in currents)} uA; cells' supply {point['idd_ua']:.4g} uA, "
             f"whole filter {supply:.4g} uA")
    return {"q": point["q"], "f0_hz": point["f0_hz"], "idd_ua": supply}


def _figure(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value != 0


def compare(predicted, measured, tolerance=TOLERANCE):
    """Log each figure's prediction against its measure, and fail on one past the tolerance, missing or zero."""
    problems = []
    log.info(f"{'figure':<8} {'predicted':>12} {'ngspice':>12} {'ratio':>8}")
    for name in dict.fromkeys([*predicted, *measured]):
        guess, value = predicted.get(name), measured.get(name)
        if not (_figure(guess) and _figure(value)):
            problems.append(f"{name} predicted {guess!r}, measured {value!r}")
            continue
        ratio = guess / value
        log.info(f"{name:<8} {guess:12.5g} {value:12.5g} {ratio:8.4f}")
        if abs(ratio - 1) > tolerance:
            problems.append(f"{name} predicted {guess:.5g}, measured {value:.5g} (ratio {ratio:.3f})")
    assert not problems, f"{len(problems)} figures do not hold within {tolerance:.0%}: " + "; ".join(problems)


def test_engine_sizing_holds_on_a_graph_deck_of_its_cells(tmp_path):
    held = engine_sizing()
    log.info(f"{held.source}: the engine's Q, f0 and supply current at its {SETTING} setting, against ngspice")
    compare(held.predicted, measure(held, tmp_path))


# The sizing file, the comparison and the sized netlist

def test_engine_sizing_reads_its_setting_and_figures_and_fails_without_them(tmp_path):
    data = tomllib.loads(HAND.read_text())
    content = {"sizing": data, "datasheet": {"vcp_v": {CORNER: {"30hz": 0.035, SETTING: 0.05, "15hz": 0.06}}},
               "corners": {CORNER: {"ac.q": 0.7, "ac.f0_hz": 20.0, "supply.idd_ua": 84.5}}}
    path = tmp_path / "khn.sizing.json"
    path.write_text(json.dumps(content))
    held = engine_sizing(path)
    assert held.vcp == 0.05 and held.predicted == {"q": 0.7, "f0_hz": 20.0, "idd_ua": 84.5}
    assert held.sizing == model.load_sizing(HAND)
    with pytest.raises(AssertionError, match="does not exist"):
        engine_sizing(tmp_path / "none.json")
    del content["datasheet"]
    path.write_text(json.dumps(content))
    with pytest.raises(AssertionError, match="no datasheet VCP"):
        engine_sizing(path)


def test_compare_fails_just_past_20_percent_and_on_a_missing_figure():
    for guess in (12.0, 8.0):
        compare({"q": guess}, {"q": 10.0})
    for guess in (12.01, 7.99):
        with pytest.raises(AssertionError, match="ratio"):
            compare({"q": guess}, {"q": 10.0})
    for predicted, measured in (({"q": 1.0, "f0_hz": 20.0}, {"q": 1.0}), ({"q": None}, {"q": 1.0}),
                                ({"q": 1.0}, {"q": 0.0}), ({"q": 0.0}, {"q": 1.0})):
        with pytest.raises(AssertionError, match="predicted"):
            compare(predicted, measured)


def test_sized_netlist_of_the_hand_sizing_keeps_every_drawn_device():
    drawn = {line.split()[0]: line for line in benches._logical_lines(benches.LPF_NETLIST.read_text())
             if line.startswith("X")}
    sized = {line.split()[0]: line for line in benches.sized_netlist(model.load_sizing(HAND)).splitlines()
             if line.startswith("X")}
    assert sized == drawn


@pytest.mark.parametrize("name, change, message", [
    ("XMPC", "", "no device line of XMPC"),
    ("XOB", "", "no device line of XOB"),
    ("XMN", "W=1 ", "cannot read the device line"),
    ("XMR3", "ad=0.29 ", "no number for ad"),
])
def test_sized_netlist_fails_on_a_missing_or_garbled_device(tmp_path, name, change, message):
    text = benches.LPF_NETLIST.read_text()
    if change:
        garbled = {"W=1 ": "W= ", "ad=0.29 ": "ad=0.2.9 "}[change]
        text = re.sub(rf"^({name} .*?){re.escape(change)}", rf"\g<1>{garbled}", text, count=1, flags=re.M)
    else:
        text = re.sub(rf"^{name} .*\n(\+.*\n)*", "", text, flags=re.M)
    netlist = tmp_path / "khn_lpf.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError, match=message):
        benches.sized_netlist(model.load_sizing(HAND), netlist)
