"""Ngspice runner tests."""

import logging
import time
from pathlib import Path

import pytest

from khn import spice

CASES = Path(__file__).parent / "cases"

log = logging.getLogger(__name__)


def case(name):
    return (CASES / name).read_text()


# Runs

def test_divider(tmp_path):
    log.info("running the divider (1.8 V over 10k and 20k)")
    figures = spice.run(case("divider.sp"), timeout=20, folder=tmp_path, expect=["vout_v", "idd_ua"])
    log.info("vout_v = %g V, idd_ua = %g uA", figures["vout_v"], figures["idd_ua"])
    assert figures["vout_v"] == pytest.approx(1.2, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(60, rel=1e-6)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()
    assert "vout_v" in (tmp_path / "ngspice.log").read_text()


def test_divider_in_temporary_folder():
    log.info("running the divider in a temporary folder")
    figures = spice.run(case("divider.sp"), timeout=20)
    assert figures["vout_v"] == pytest.approx(1.2, rel=1e-6)


def test_bench_with_kit(tmp_path):
    log.info("building the divider bench at tt, 77 C, 1.5 V")
    deck = spice.build_deck(case("divider_bench.sp"), corner="tt", temp=77, vdd=1.5)
    lines = deck.splitlines()
    assert lines[0] == "Resistor divider bench"
    assert lines[1].startswith(".lib ") and lines[1].endswith("combined/sky130.lib.spice tt")
    assert lines[2:4] == [".temp 77", ".param vdd=1.5"]

    # Expect R2 = 20k * (1 + 0.01 * 50) = 30k at 77 C, so vout = 1.5 V * 30k / 40k
    log.info("running it with the kit's models")
    figures = spice.run(deck, timeout=60, folder=tmp_path, expect=["vout_v"])
    log.info("vout_v = %g V", figures["vout_v"])
    assert figures["vout_v"] == pytest.approx(1.125, rel=1e-6)


def test_netlists_included(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\nR1 a b 1k\n.ends\n")
    deck = spice.build_deck(case("divider_bench.sp"), [netlist], corner="ss", temp=-40)
    lines = deck.splitlines()
    log.info("deck header:\n%s", "\n".join(lines[:5]))
    assert lines[1].endswith(" ss")
    assert lines[2:5] == [f".include {netlist.resolve()}", ".temp -40", ".param vdd=1.8"]


# Figures

@pytest.mark.parametrize("line, name, value", [
    ("f3db_hz = 7.05e+00", "f3db_hz", 7.05),
    ("vout_v = 1.2", "vout_v", 1.2),
    ("v(out) = -6.000000e-05", "v(out)", -6e-5),
    ("vmax                =  1.000000e+00 at=  1.000000e+03", "vmax", 1.0),
])
def test_figure_lines(line, name, value):
    log.info("reading %r", line)
    assert spice.read_figures(f"Circuit: x\n{line}\nNote: done\n") == {name: pytest.approx(value)}


@pytest.mark.parametrize("line", [
    "gain_db = 12.5dB",
    "gain_db = high",
    "v(out) = 1.000000e+00,0.000000e+00",
    "gain_db = nan",
    "gain_db =",
])
def test_garbled_lines(line):
    log.info("reading %r", line)
    with pytest.raises(spice.SpiceError, match="gain_db|v\\(out\\)"):
        spice.read_figures(line)


# Failures

def test_garbled_value(tmp_path):
    log.info("running a deck that prints a unit after a figure")
    with pytest.raises(spice.SpiceError, match="gain_db"):
        spice.run(case("garbled.sp"), timeout=20, folder=tmp_path)


def test_missing_figure(tmp_path):
    log.info("asking the divider for a figure it does not print")
    with pytest.raises(spice.MissingFigure, match="f3db_hz"):
        spice.run(case("divider.sp"), timeout=20, folder=tmp_path, expect=["vout_v", "f3db_hz"])


def test_error_line(tmp_path):
    log.info("running a deck that uses an unknown vector")
    with pytest.raises(spice.SpiceError, match="reported errors.*\n.*vbad"):
        spice.run(case("bad_vector.sp"), timeout=20, folder=tmp_path)


def fake_ngspice(folder, lines, status):
    """A stand-in for ngspice that prints lines and exits with a status."""
    script = folder / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f'echo "{line}"\n' for line in lines) + f"exit {status}\n")
    script.chmod(0o755)
    return str(script)


FAILED_START = ["Note: Transient op started", "Error: Transient op failed, timestep too small",
                "Error: incomplete or empty netlist", "x_v = 1.5"]
START_PATTERNS = (r"Error: Transient op failed", r"Error: incomplete or empty netlist")


def test_allowed_errors_are_left_to_the_caller(tmp_path):
    log.info("a run whose every error line is allowed, with exit status 1")
    program = fake_ngspice(tmp_path, FAILED_START, 1)
    assert spice.run("* deck\n", timeout=20, folder=tmp_path / "run", ngspice=program,
                     allow=START_PATTERNS) == {"x_v": 1.5}


@pytest.mark.parametrize("lines, status, allow, message", [
    (FAILED_START, 1, START_PATTERNS[:1], "exited with 1.*\n.*incomplete or empty netlist"),
    (FAILED_START, 2, START_PATTERNS, "exited with 2"),
    (["x_v = 1.5"], 1, START_PATTERNS, "exited with 1"),
    (FAILED_START, 0, START_PATTERNS[1:], "reported errors.*\n.*Transient op failed"),
], ids=["one not allowed", "status 2", "no error line", "status 0"])
def test_errors_outside_allow_still_fail(tmp_path, lines, status, allow, message):
    log.info("expecting: %s", message)
    program = fake_ngspice(tmp_path, lines, status)
    with pytest.raises(spice.SpiceError, match=message):
        spice.run("* deck\n", timeout=20, folder=tmp_path / "run", ngspice=program, allow=allow)


def test_environment_reaches_ngspice(tmp_path):
    program = fake_ngspice(tmp_path, ["x_v = $KHN_TEST_VALUE"], 0)
    assert spice.run("* deck\n", timeout=20, folder=tmp_path / "run", ngspice=program,
                     environment={"KHN_TEST_VALUE": "2.25"}) == {"x_v": 2.25}


def test_non_zero_exit(tmp_path):
    log.info("running a deck that calls an unknown cell")
    with pytest.raises(spice.SpiceError, match="exited with [1-9].*\n.*nosuchcell"):
        spice.run(case("unknown_cell.sp"), timeout=20, folder=tmp_path)


def test_time_out(tmp_path):
    log.info("running an endless loop with a time-out of 1 s")
    start = time.monotonic()
    with pytest.raises(spice.SpiceTimeout, match="after 1 s"):
        spice.run(case("endless.sp"), timeout=1, folder=tmp_path)
    assert time.monotonic() - start < 10


def test_ngspice_missing(tmp_path):
    log.info("running with a program that does not exist")
    with pytest.raises(spice.SpiceError, match="no-such-ngspice is not on PATH"):
        spice.run(case("divider.sp"), timeout=20, folder=tmp_path, ngspice="no-such-ngspice")


def test_missing_kit():
    log.info("building a deck for the kit nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        spice.build_deck(case("divider_bench.sp"), kit="nokit")


def test_unknown_corner():
    log.info("building a deck for the corner typical")
    with pytest.raises(ValueError, match="unknown corner 'typical'"):
        spice.build_deck(case("divider_bench.sp"), corner="typical")


def test_missing_netlist(tmp_path):
    log.info("building a deck with a netlist that does not exist")
    with pytest.raises(FileNotFoundError, match="absent.spice"):
        spice.build_deck(case("divider_bench.sp"), [tmp_path / "absent.spice"])


def test_failed_measure_allowed(tmp_path):
    log.info("running a deck whose measure vin_at_5v finds nothing, listed in may_fail")
    figures = spice.run(case("failed_measure.sp"), timeout=20, folder=tmp_path, may_fail=["vin_at_5v"])
    assert "vin_at_5v" not in figures
    assert figures["vout_max"] == pytest.approx(1.2, rel=1e-6)


def test_failed_measure_not_listed(tmp_path):
    log.info("running the same deck with another figure in may_fail")
    with pytest.raises(spice.SpiceError, match="vin_at_5v"):
        spice.run(case("failed_measure.sp"), timeout=20, folder=tmp_path, may_fail=["vout_max"])


def test_resistor_and_capacitor_corners_are_included_one_by_one():
    deck = spice.build_deck(case("divider_bench.sp"), corner="ss", temp=-40, res="high", cap="high")
    lines = deck.splitlines()
    assert not any(line.startswith(".lib ") for line in lines)
    included = [line.split("combined/")[1] for line in lines if line.startswith(".include")]
    assert included[:3] == ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
                            "continuous/parameters_cap_high.spice"]
    assert included[-2:] == ["rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"]
    nominal = spice.build_deck(case("divider_bench.sp"), corner="tt", res="nom", cap="nom")
    assert "rescap/res_typical__cap_typical.spice" in nominal


@pytest.mark.parametrize("arguments, message", [
    ({"res": "high"}, "both res and cap"),
    ({"res": "nom", "cap": "high"}, "nominal"),
    ({"res": "highest", "cap": "high"}, "unknown res corner"),
    ({"corner": "tt_mm", "res": "low", "cap": "low"}, "no resistor and capacitor corners"),
])
def test_wrong_resistor_and_capacitor_corners_fail(arguments, message):
    with pytest.raises(ValueError, match=message):
        spice.build_deck(case("divider_bench.sp"), **arguments)


def test_corner_files_of_a_missing_kit_fail():
    with pytest.raises(FileNotFoundError):
        spice.build_deck(case("divider_bench.sp"), kit="nokit", res="low", cap="low")
