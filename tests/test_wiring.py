"""Wiring capacitance tests."""

import difflib
import logging
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from khn import wiring
from khn.wiring import WiringError

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "wiring_small.spice"
COMMITTED = ROOT / "data" / "wiring"
TIMEOUT = 120

# Sums of the small case, added up from its C lines
SMALL_TO = {"OUT": 2e-18, "VSS": 2.5e-15 + 1.25e-15 + 5e-17, "y": 3.5e-16}
SMALL_TOTAL = 4.152e-15


def variant(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text, f"{old!r} is not in {SMALL.name}"
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def refused(capsys, tmp_path, netlist, *options):
    """The message of a run that must fail, after checking that it wrote nothing."""
    out = tmp_path / "out"
    assert wiring.main([str(netlist), "--out", str(out), *options]) == 1
    error = capsys.readouterr().err
    log.info("%s", error.strip())
    assert error.startswith("khn wiring: ")
    assert not out.exists() or not any(out.iterdir()), "a failed run wrote a figure"
    return error


# Small case

def test_small_case_sums(tmp_path, capsys):
    log.info("summing G of %s: three capacitors to VSS, one to y, one to OUT, one within G", SMALL.name)
    assert wiring.main([str(SMALL), "--out", str(tmp_path)]) == 0
    log.info("%s", capsys.readouterr().out.strip())

    figure = wiring.load("khn_lpf", tmp_path)
    log.info("total %.6e F, parts %s", figure.capacitance, figure.to)
    assert figure.net == "G"
    assert figure.capacitance == pytest.approx(SMALL_TOTAL, rel=1e-12)
    assert list(figure.to) == ["OUT", "VSS", "y"]
    for name, value in SMALL_TO.items():
        assert figure.to[name] == pytest.approx(value, rel=1e-12), name

    text = (tmp_path / "khn_lpf.toml").read_text()
    assert "capacitance_f = 4.152000e-15\ncapacitors = 5\nwithin_net = 1\n" in text
    assert "VSS = 3.800000e-15\n" in text


def test_small_case_counts_upper_case_net(tmp_path, capsys):
    log.info("naming the net G in upper case gives the same figure")
    assert wiring.main([str(SMALL), "--net", "G", "--out", str(tmp_path)]) == 0
    capsys.readouterr()
    assert wiring.load("khn_lpf", tmp_path).capacitance == pytest.approx(SMALL_TOTAL, rel=1e-12)


def test_small_case_rebuilds_byte_equal(tmp_path, capsys):
    log.info("writing the small case twice")
    first, second = tmp_path / "first", tmp_path / "second"
    assert wiring.main([str(SMALL), "--out", str(first)]) == 0
    assert wiring.main([str(SMALL), "--out", str(second)]) == 0
    capsys.readouterr()
    assert (first / "khn_lpf.toml").read_bytes() == (second / "khn_lpf.toml").read_bytes()


# Failures

@pytest.mark.parametrize("value", ["2.5fF", "-2.5e-15", "0", "nan", "inf"])
def test_garbled_value(tmp_path, capsys, value):
    log.info("capacitor Cw0 with value %s", value)
    error = refused(capsys, tmp_path, variant(tmp_path, "Cw0 g VSS 2.5e-15", f"Cw0 g VSS {value}"))
    assert f"capacitor Cw0 has value {value}, which is not a positive finite number" in error


def test_garbled_value_off_the_net(tmp_path, capsys):
    log.info("a garbled capacitor away from G still fails")
    error = refused(capsys, tmp_path, variant(tmp_path, "Cw6 y__w_5_6t0 VSS 4e-15", "Cw6 y__w_5_6t0 VSS 4e-15x"))
    assert "capacitor Cw6 has value 4e-15x" in error


@pytest.mark.parametrize("line", ["Cw4 OUT__label1xn0 2e-18", "Cw4 OUT__label1xn0 g 2e-18 m=1"])
def test_wrong_field_count(tmp_path, capsys, line):
    log.info("capacitor line %r", line)
    error = refused(capsys, tmp_path, variant(tmp_path, "Cw4 OUT__label1xn0 g 2e-18", line))
    assert f"capacitor Cw4 has {len(line.split())} fields, not 4" in error


def test_missing_file(tmp_path, capsys):
    log.info("a netlist that does not exist")
    error = refused(capsys, tmp_path, tmp_path / "absent.spice")
    assert "absent.spice does not exist" in error


def test_missing_subckt(tmp_path, capsys):
    log.info("a cell that the netlist does not hold")
    error = refused(capsys, tmp_path, SMALL, "--cell", "khn_bpf")
    assert "has no .subckt khn_bpf" in error


def test_missing_ends(tmp_path, capsys):
    log.info("a subcircuit without its .ends")
    error = refused(capsys, tmp_path, variant(tmp_path, ".ends khn_lpf\n", ""))
    assert "has no .ends for .subckt khn_lpf" in error


def test_net_without_piece(tmp_path, capsys):
    log.info("a net with no piece in khn_lpf")
    error = refused(capsys, tmp_path, SMALL, "--net", "q")
    assert "no piece of net Q on any element of khn_lpf" in error


def test_net_without_capacitor(tmp_path, capsys):
    log.info("the net oc, which only a transistor touches")
    error = refused(capsys, tmp_path, SMALL, "--net", "oc")
    assert "net OC of khn_lpf has no wiring capacitor" in error


# Drawn cell

def test_committed_equals_fresh_extraction(tmp_path, capsys):
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH, so the committed figure cannot be held to the drawn cell")

    log.info("extracting khn_lpf with signoff extract")
    result = subprocess.run([signoff, "extract", "signoff/khn.toml", "khn_lpf", "--to", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, f"signoff extract failed:\n{result.stdout}{result.stderr}"

    log.info("writing the figure from %s", tmp_path / "khn_lpf.spice")
    out = tmp_path / "wiring"
    assert wiring.main([str(tmp_path / "khn_lpf.spice"), "--out", str(out)]) == 0
    log.info("%s", capsys.readouterr().out.strip())

    fresh = (out / "khn_lpf.toml").read_text()
    committed = (COMMITTED / "khn_lpf.toml").read_text()
    difference = "".join(difflib.unified_diff(committed.splitlines(True), fresh.splitlines(True),
                                              "data/wiring/khn_lpf.toml", "fresh"))
    assert (out / "khn_lpf.toml").read_bytes() == (COMMITTED / "khn_lpf.toml").read_bytes(), (
        "the drawn cell's wiring on G differs from data/wiring/khn_lpf.toml; run make wiring and copy "
        f"build/wiring/khn_lpf.toml to data/wiring\n{difference}")


# Loading

def test_load_committed():
    log.info("loading data/wiring/khn_lpf.toml")
    figure = wiring.load(folder=COMMITTED)
    log.info("G of khn_lpf: %.3f fF over %d nets", figure.capacitance * 1e15, len(figure.to))
    assert (figure.cell, figure.net) == ("khn_lpf", "G")
    assert figure.capacitance > 0 and figure.to
    assert sum(figure.to.values()) == pytest.approx(figure.capacitance, rel=1e-5)

    # Write it again from what was loaded
    text = (COMMITTED / "khn_lpf.toml").read_text()
    counts = tomllib.loads(text)
    assert wiring.render(figure, counts["capacitors"], counts["within_net"]) == text


def test_load_refuses_other_cell(tmp_path):
    log.info("loading the committed figure under another cell's name")
    shutil.copy(COMMITTED / "khn_lpf.toml", tmp_path / "khn_bpf.toml")
    with pytest.raises(WiringError, match="is for cell khn_lpf, not khn_bpf"):
        wiring.load("khn_bpf", tmp_path)


def test_load_refuses_other_net():
    log.info("loading the committed figure for the net y")
    with pytest.raises(WiringError, match="is for net G, not Y"):
        wiring.load(folder=COMMITTED, net="y")


@pytest.mark.parametrize("change, message", [
    (("capacitance_f = ", "capacitance_f = -"), "no positive capacitance_f"),
    (("[to]", "[to"), "cannot be read"),
    (("within_net = ", "within = "), "lacks its counts"),
    (("VSS = 1.", "VSS = 2."), "the \\[to\\] table sums to"),
])
def test_load_refuses_garbled(tmp_path, change, message):
    log.info("loading the committed figure with %r changed to %r", *change)
    text = (COMMITTED / "khn_lpf.toml").read_text()
    assert change[0] in text
    (tmp_path / "khn_lpf.toml").write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(WiringError, match=message):
        wiring.load(folder=tmp_path)


def test_load_missing(tmp_path):
    log.info("loading from an empty folder")
    with pytest.raises(WiringError, match="does not exist"):
        wiring.load(folder=tmp_path)
