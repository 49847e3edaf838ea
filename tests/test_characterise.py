"""Characterisation runner tests."""

import logging
import math
import os
import re
import subprocess
import sys
import zipfile
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from khn import characterise, spice
from khn.characterise import CharacteriseError, Corner, Job

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "data" / "tables"
LIMITS = ROOT / "signoff" / "khn.limits.toml"
PRRES_NETLIST = ROOT / "build" / "netlist" / "khn_prres.spice"
TT = Corner("tt", "tt", 27.0, 1.8)


# Wrdata files

VECTORS = ["v(a)", "i(vs)"]
NAMES = " v-sweep        v(a)           vs#branch\n"
ROWS = " 0.0000000e+00  8.0000000e-01 -1.0000000e-15\n 1.0000000e-01  8.0000000e-01 -2.5000000e-15\n"


def test_wrdata_good(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(NAMES + ROWS)
    log.info("reading a wrdata file of 2 rows with v(a) and i(vs)")
    array = characterise.read_wrdata(path, VECTORS, 2)
    assert array.shape == (2, 3)
    assert array[1].tolist() == [0.1, 0.8, -2.5e-15]


@pytest.mark.parametrize("text, rows, message", [
    (NAMES.replace("v(a)", "v(b)") + ROWS, 2, "names v\\(b\\) vs#branch ..., not the vectors asked for"),
    (NAMES + ROWS, 3, "has 2 rows, not 3"),
    (NAMES + ROWS + " 2.0000000e-01  8.0000000e-01\n", 3, "line 4 has 2 columns, not 3"),
    (NAMES + ROWS.replace("-2.5000000e-15", "-2.5000000e-15x"), 2, "line 3 is not numeric"),
    (NAMES + ROWS.replace("-2.5000000e-15", "nan"), 2, "holds a value that is not finite"),
    (NAMES + ROWS.replace("-2.5000000e-15", "inf"), 2, "holds a value that is not finite"),
    ("", 2, "is empty"),
], ids=["names", "rows", "columns", "text", "nan", "inf", "empty"])
def test_wrdata_bad(tmp_path, text, rows, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    log.info("expecting: %s", message)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_wrdata(path, VECTORS, rows)


def test_wrdata_missing(tmp_path):
    log.info("reading a wrdata file that was not written")
    with pytest.raises(CharacteriseError, match="absent.txt was not written"):
        characterise.read_wrdata(tmp_path / "absent.txt", VECTORS, 2)


# Limits

def describe(corners):
    return ", ".join(f"{c.name} ({c.process}, {c.temp:g} C, {c.vdd:g} V, res {c.res}, cap {c.cap})" for c in corners)


def test_corners():
    corners = characterise.corners_from_limits(LIMITS)
    log.info("corners: %s", describe(corners))
    assert [(c.name, c.process, c.temp, c.res, c.cap) for c in corners] == [
        ("tt", "tt", 27, "nom", "nom"), ("ss_cold", "ss", -40, "high", "high"), ("ff_hot", "ff", 85, "low", "low"),
        ("ss_hot", "ss", 85, "high", "high"), ("fs_hot", "fs", 85, "high", "high"),
        ("tt_cold", "tt", -40, "nom", "nom"), ("tt_hot", "tt", 85, "nom", "nom")]
    assert {c.vdd for c in corners} == {1.8}


def test_corners_rescap():
    corners = characterise.corners_from_limits(CASES / "limits_rescap.toml")
    log.info("corners: %s", describe(corners))
    assert [(c.name, c.res, c.cap) for c in corners] == [
        ("tt", "nom", "nom"), ("ss_high_low", "high", "low"), ("ff_low_high", "low", "high"),
        ("tt_cold", "nom", "nom"), ("tt_hot", "nom", "nom")]


@pytest.mark.parametrize("path, message", [
    (CASES / "absent.toml", "absent.toml does not exist"),
    (CASES / "limits_no_corner.toml", "has no \\[\\[corner\\]\\]"),
    (CASES / "limits_garbled.toml", "cannot be read: Expected ']]'"),
    (CASES / "limits_bad_res.toml", "corner ss_cold in .* has res = 'typical', not one of nom, high, low"),
    (CASES / "limits_bad_cap.toml", "corner ff_hot in .* has cap = 'lowest', not one of nom, high, low"),
], ids=["missing", "no corner", "garbled", "res", "cap"])
def test_corners_bad(path, message):
    log.info("reading %s", path.name)
    with pytest.raises(CharacteriseError, match=message):
        characterise.corners_from_limits(path)


# Fallbacks to a transient operating point

def job(kind):
    return Job(kind, f"{kind}.test", TT, "", "tt", {}, {})


@pytest.mark.parametrize("kind, case, sweeps", [
    ("pair", "ngspice_clean.txt", []),
    ("device", "ngspice_clean.txt", []),
    ("pair", "ngspice_sweep3.txt", [3]),
    ("pair", "ngspice_twice.txt", [2, 4]),
    ("mismatch", "ngspice_warm_up.txt", []),
    ("pair", "ngspice_op_failed.txt", [95]),
])
def test_fallen_back(kind, case, sweeps):
    log.info("%s job, log %s", kind, case)
    assert characterise._fallen_back(job(kind), CASES / case) == sweeps


@pytest.mark.parametrize("kind, case", [
    ("mismatch", "ngspice_sweep3.txt"),
    ("device", "ngspice_sweep3.txt"),
    ("device", "ngspice_warm_up.txt"),
    ("pair", "ngspice_warm_up.txt"),
    ("device", "ngspice_op_failed.txt"),
])
def test_fallen_back_fails(kind, case):
    log.info("%s job, log %s", kind, case)
    with pytest.raises(CharacteriseError, match=f"job {kind}.test fell back to a transient operating point"):
        characterise._fallen_back(job(kind), CASES / case)


# Pair sweeps run again

FAILED_START = ("Note: Transient op started\nError: Transient op failed, timestep too small\n"
                "Error: The operating point could not be simulated successfully.\n")


def fake_simulate(failing, retries_fail):
    """A stand-in for ngspice that fails the start of one sweep of a pair deck and writes every other file.

    failing is the sweep that fails in the job's own run, and retries_fail the number of retries that fail too.
    """
    def simulate(job, deck, folder, pdk_root, kit):
        folder.mkdir(parents=True, exist_ok=True)
        numbers = [int(line.split()[2]) for line in deck.splitlines() if line.startswith(f"echo {SWEEP}")]
        outputs = characterise.pair_deck(job.meta["tie"], job.corner, job.meta["geometry"])[1]
        names = list(outputs)
        attempt = int(folder.name.rsplit("retry", 1)[1]) if "retry" in folder.name else 0
        text = ""
        for number in numbers:
            text += f"{SWEEP} {number}\nNo. of Data Rows : 29\n"
            if number == failing and attempt <= retries_fail:
                text += FAILED_START
                continue
            vectors, rows = outputs[names[number - 1]]
            lines = [" v-sweep " + " ".join(vectors)]
            lines += [" ".join(f"{value:.7e}" for value in [0.1 + 0.025 * r] + [number * 1e-15] * len(vectors))
                      for r in range(rows)]
            (folder / names[number - 1]).write_text("\n".join(lines) + "\n")
        (folder / "ngspice.log").write_text(text)
    return simulate


SWEEP = characterise.SWEEP_MARK


def pair_job():
    return next(job for job in characterise.plan([TT], ["pair"]) if job.meta == {"tie": "a", "geometry": 0})


def test_a_sweep_whose_start_fails_is_run_again(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "_simulate", fake_simulate(failing=7, retries_fail=1))
    arrays, _, retried, unsolved = characterise.run_job(pair_job(), tmp_path)
    log.info("retried %s, unsolved %s", retried, unsolved)
    assert retried == ["7 (retry 2)"] and unsolved == []
    name = list(pair_job().outputs)[6]
    assert arrays[name][0, 1] == pytest.approx(7e-15)
    assert len(arrays) == len(pair_job().outputs)


def test_a_sweep_whose_start_always_fails_is_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "_simulate", fake_simulate(failing=3, retries_fail=len(characterise.PAIR_RETRIES)))
    arrays, _, retried, unsolved = characterise.run_job(pair_job(), tmp_path)
    log.info("retried %s, unsolved %s", retried, unsolved)
    assert retried == [] and unsolved == [3]
    name = list(pair_job().outputs)[2]
    assert np.all(np.isnan(arrays[name])) and arrays[name].shape == (len(characterise.PAIR_SP), 4)
    assert not np.any(np.isnan(arrays[list(pair_job().outputs)[3]]))


def host_has_fma():
    flags = next(line for line in Path("/proc/cpuinfo").read_text().splitlines() if line.startswith("flags"))
    return {"fma", "avx2"} <= set(flags.split())


def test_ngspice_takes_one_libm_path_on_every_host(tmp_path):
    deck = (CASES / "libm_paths.sp").read_text()
    native = spice.run(deck, 60, tmp_path / "native", expect=["exp_1", "exp_2", "exp_3"])
    pinned = spice.run(deck, 60, tmp_path / "pinned", environment=characterise.libm_baseline())
    without_fma = spice.run(deck, 60, tmp_path / "without_fma", environment=characterise.libm_baseline(
        {"GLIBC_TUNABLES": "glibc.cpu.hwcaps=-AVX2,-FMA"}))
    log.info("exp in ngspice: native %s, pinned %s, on a host without FMA %s", native, pinned, without_fma)
    assert pinned == without_fma

    # Show that the pin takes effect where glibc would pick its FMA code
    if host_has_fma():
        log.info("this host has FMA and AVX2, so the native figures must differ from the pinned ones")
        assert native != pinned
    else:
        assert native == pinned


def test_ngspice_runs_on_the_baseline_libm():
    assert characterise.libm_baseline({}) == {"GLIBC_TUNABLES": characterise.LIBM_BASELINE}
    moved = characterise.libm_baseline({"GLIBC_TUNABLES": "glibc.malloc.check=3"})
    assert moved == {"GLIBC_TUNABLES": f"glibc.malloc.check=3:{characterise.LIBM_BASELINE}"}


# Table files

def test_write_table_deterministic(tmp_path):
    header = "Generated by khn characterise; do not edit.\nTable: test\n"
    arrays = {"vgs": np.linspace(0, 1.8, 73), "id": np.arange(12, dtype=np.float32).reshape(3, 4),
              "corner": np.array("tt")}
    first, second = tmp_path / "first.npz", tmp_path / "second.npz"
    characterise.write_table(first, header, arrays)
    characterise.write_table(second, header, arrays)
    log.info("wrote the same arrays twice, %d bytes", first.stat().st_size)
    assert first.read_bytes() == second.read_bytes()
    assert zipfile.ZipFile(first).namelist() == ["header.npy", "vgs.npy", "id.npy", "corner.npy"]
    with np.load(first) as table:
        assert str(table["header"]) == header
        assert np.array_equal(table["id"], arrays["id"]) and table["id"].dtype == np.float32
        assert str(table["corner"]) == "tt"


@pytest.mark.parametrize("name", ["drive.tt.npz", "mismatch.tt.npz"])
def test_write_table_rewrites_committed(tmp_path, name):
    with np.load(TABLES / name) as table:
        arrays = {member: table[member] for member in table.files}
    header = str(arrays.pop("header"))
    characterise.write_table(tmp_path / name, header, arrays)
    log.info("rewrote %s from its own arrays", name)
    assert (tmp_path / name).read_bytes() == (TABLES / name).read_bytes()


# Plan

def test_plan():
    jobs = characterise.plan(characterise.corners_from_limits(LIMITS))
    kinds = Counter(job.kind for job in jobs)
    log.info("%d jobs: %s", len(jobs), dict(kinds))
    assert len(jobs) == 2 * 7 + 7 * 2 * 6 + 7 + 7 + 7 + 1 + 6 + 1 == 127
    assert kinds == {"device": 14, "pair": 84, "drive": 7, "junction": 7, "capacitor": 7, "mismatch": 8}
    assert len({job.name for job in jobs}) == len(jobs)
    for mismatch in (job for job in jobs if job.kind == "mismatch"):
        assert (mismatch.library, mismatch.corner.process, mismatch.corner.temp) == ("tt_mm", "tt", 27)
    capacitors = {job.name: (job.library, job.corner.res, job.corner.cap) for job in jobs if job.kind == "capacitor"}
    assert capacitors == {"capacitor.tt": ("tt", "nom", "nom"), "capacitor.ss_cold": ("ss", "high", "high"),
                          "capacitor.ff_hot": ("ff", "low", "low"), "capacitor.ss_hot": ("ss", "high", "high"),
                          "capacitor.fs_hot": ("fs", "high", "high"), "capacitor.tt_cold": ("tt", "nom", "nom"),
                          "capacitor.tt_hot": ("tt", "nom", "nom")}


def test_plan_capacitor_only():
    jobs = characterise.plan(characterise.corners_from_limits(LIMITS), ["capacitor"])
    log.info("capacitor jobs: %s", ", ".join(job.name for job in jobs))
    assert [job.kind for job in jobs] == ["capacitor"] * 7


# Device decks

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_device_deck(kind):
    deck, outputs = characterise.device_deck(kind, TT)
    instances = re.findall(rf"^x(\S+) d g 0 b {characterise.DEVICES[kind]} w=(\S+) l=(\S+) ", deck, re.M)
    log.info("%s deck: %d devices, %d output files", kind, len(instances), len(outputs))
    sizes = Counter((float(w), float(l)) for _, w, l in instances)
    assert sizes == Counter((w, l) for w in characterise.DEVICE_W for l in characterise.DEVICE_L)
    assert len({name for name, _, _ in instances}) == len(instances) == 45

    # Expect every probe of every device to be saved and written once
    saved = [vector for line in deck.splitlines() if line.startswith("save ") for vector in line.split()[1:]]
    written = [vector for vectors, _ in outputs.values() for vector in vectors[1:]]
    assert len(saved) == 1 + 45 * len(characterise.DEVICE_FIELDS) == len(set(saved))
    assert sorted(saved[1:]) == sorted(set(written)) and len(written) == 15 * len(saved[1:])
    assert len(outputs) == 5 * 5 * 3 and {rows for _, rows in outputs.values()} == {73}


def synthetic_device_arrays(scale):
    """Wrdata arrays of a device deck in which each width carries scale(W) times the figures at W = 1 um."""
    vgs = np.array(characterise.DEVICE_VGS)
    arrays = {}
    for m, width in enumerate(characterise.DEVICE_W):
        for i in range(len(characterise.DEVICE_VSB)):
            for j in range(len(characterise.DEVICE_VDS)):
                columns = [vgs, vgs]
                for k, length in enumerate(characterise.DEVICE_L):
                    for f, name in enumerate(characterise.DEVICE_FIELDS):
                        base = (1 + f) * 1e-6 * (1 + vgs) * (k + 1) * (1 + i + 10 * j)
                        columns.append(base if name in ("vth", "vdsat") else scale(width) * base)
                arrays[f"w{m}_vsb{i}_vds{j}.txt"] = np.column_stack(columns)
    return arrays


def test_device_table():
    table = characterise._device_table("nfet", TT, synthetic_device_arrays(lambda width: width))[1]
    log.info("synthetic device run scaled by W: id %s, w %s", table["id"].shape, table["w"].tolist())
    assert table["w"].tolist() == list(characterise.DEVICE_W)
    for name in characterise.DEVICE_FIELDS:
        assert table[name].shape == (5, 9, 73, 5, 3) and table[name].dtype == np.float32

        # Expect equal figures per um at every width, and the stored sign of Cgs and Cgd turned
        assert np.array_equal(table[name], np.broadcast_to(table[name][:1], table[name].shape))
    assert np.all(table["cgs"] < 0) and np.all(table["id"] > 0)
    assert table["id"][2, 0, 0, 0, 0] == pytest.approx(1e-6, rel=1e-6)


def test_device_table_binned():
    table = characterise._device_table("pfet", TT, synthetic_device_arrays(lambda width: width ** 0.8))[1]
    ratios = table["gm"][:, 0, 10, 0, 0] / table["gm"][0, 0, 10, 0, 0]
    log.info("synthetic device run scaled by W^0.8: gm per um relative to W = 1 um %s", np.round(ratios, 4).tolist())
    assert ratios == pytest.approx(np.array(characterise.DEVICE_W) ** -0.2, rel=1e-6)
    assert np.array_equal(table["vth"][0], table["vth"][4])


# Drive decks

def schematic_devices():
    """The devices of khn_prres's schematic netlist: name, model, the four nodes and the parameters."""
    assert PRRES_NETLIST.is_file(), f"{PRRES_NETLIST} is missing; run make build/netlist/khn_prres.spice"
    text = PRRES_NETLIST.read_text().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *nodes, model = line.split()[:6]
            parameters = dict(field.split("=") for field in line.split()[6:])
            devices[name] = (model, nodes, {key.lower(): float(value) for key, value in parameters.items()})
    return devices


def listed_devices(devices):
    """The same view of devices from characterise's list."""
    listed = {}
    for device in devices:
        name, *nodes, model = device.line().split()[:6]
        parameters = dict(field.split("=") for field in device.line().split()[6:])
        listed[device.name] = (model, [node.upper() for node in nodes],
                               {key.lower(): float(value) for key, value in parameters.items()})
    return listed


def test_drive_devices_match_schematic():
    drawn = schematic_devices()
    drive, pair = listed_devices(characterise.DRIVE_DEVICES), listed_devices(characterise.PAIR_DEVICES)
    log.info("schematic: %d devices; characterise: %d of the drive and the pair's %s", len(drawn), len(drive),
             ", ".join(pair))

    # Hold the pair apart, since the drive decks leave it out
    assert set(pair) == {"XMN", "XMP"}
    assert set(drive) == set(drawn) - set(pair)
    for name, (model, nodes, parameters) in {**drive, **pair}.items():
        assert (model, nodes) == drawn[name][:2], name
        assert parameters == pytest.approx(drawn[name][2], abs=1e-9), name
    assert len(characterise.REPLICA) == 16


def test_drive_deck():
    deck, outputs = characterise.drive_deck(TT)
    lines = deck.splitlines()
    instances = [line for line in lines if line.startswith("xm")]
    log.info("drive deck: %d instances, %d output files", len(instances), len(outputs))
    assert instances == [device.line() for device in characterise.DRIVE_DEVICES]
    assert not any(line.startswith(("xmn ", "xmp ")) for line in lines)
    assert "vss vss 0 0" in lines and any(line.startswith("xdn vbn vbn 0 0 ") for line in lines)

    # Expect every probe that a current reads to be saved
    saved = {vector for line in lines if line.startswith("save ") for vector in line.split()[1:]}
    for side in characterise.DRIVE_CURRENTS.values():
        for expression in side.values():
            assert set(re.findall(r"@\S+?\]", expression)) <= saved
    assert len(outputs) == 6
    for name, (vectors, rows) in outputs.items():
        side = name[0]
        axis = characterise.DRIVE_VCP if side == "p" else characterise.DRIVE_VCN
        assert rows == len(axis) * len(characterise.DRIVE_VA)
        assert vectors[3:] == list(characterise.DRIVE_CURRENTS[side])


def synthetic_drive_arrays():
    """Wrdata arrays of a drive deck whose values code the VBN current, the control voltage and V(A)."""
    arrays = {}
    for i in range(len(characterise.DRIVE_IBN)):
        for side, axis in (("p", characterise.DRIVE_VCP), ("n", characterise.DRIVE_VCN)):
            rows = []
            for va in characterise.DRIVE_VA:
                for vc in axis:
                    gate = va - 0.5 - vc if side == "p" else va + 0.5 + vc
                    currents = [(n + 1) * 1e-12 * (i + 1) * (1 + vc) * va
                                for n in range(len(characterise.DRIVE_CURRENTS[side]))]
                    rows.append([vc, va, gate, 0.6 + 0.01 * i, *currents])
            arrays[f"{side}_ibn{i}.txt"] = np.array(rows)
    return arrays


def test_drive_table():
    table = characterise._drive_table(TT, synthetic_drive_arrays())[1]
    shapes = {name: table[name].shape for name in ("shift_p", "shift_n", "i_t", "i_sink_n")}
    log.info("synthetic drive run: %s", shapes)
    p_shape = (3, len(characterise.DRIVE_VCP), len(characterise.DRIVE_VA))
    n_shape = (3, len(characterise.DRIVE_VCN), len(characterise.DRIVE_VA))
    for name in ("shift_p", "i_sink", "i_divider", "i_t", "i_replica", "leak_gp", "i_y"):
        assert table[name].shape == p_shape and table[name].dtype == np.float32
    for name in ("shift_n", "i_sink_n", "i_follower_n"):
        assert table[name].shape == n_shape and table[name].dtype == np.float32

    # Expect VC along the second axis and V(A) along the third
    vcp, va = np.array(characterise.DRIVE_VCP), np.array(characterise.DRIVE_VA)
    assert table["shift_p"][1] == pytest.approx(0.5 + vcp[:, None] + 0 * va[None, :], abs=1e-6)
    assert table["shift_n"][2, 4, 9] == pytest.approx(0.5 + characterise.DRIVE_VCN[4], abs=1e-6)
    assert table["i_t"][2, 7, 3] == pytest.approx(3 * 3e-12 * (1 + vcp[7]) * va[3], rel=1e-6)
    assert table["vbn"].tolist() == pytest.approx([0.6, 0.61, 0.62])
    assert table["device_names"].tolist() == [device.name for device in characterise.DRIVE_DEVICES]


def test_drive_mismatch_deck():
    deck, outputs = characterise.drive_mismatch_deck(characterise.MISMATCH_SEEDS["drive"], 1.8)
    lines = deck.splitlines()
    body = lines[lines.index(".subckt khn_prres a b vcp vcn vbn vdd vss") + 1:lines.index(".ends")]
    copies = [line for line in lines if re.match(r"x\d+ a b\d+ vcp vcn vbn vdd 0 khn_prres$", line)]
    log.info("drive mismatch deck: %d lines in the cell, %d copies", len(body), len(copies))
    devices = characterise.PAIR_DEVICES + characterise.DRIVE_DEVICES
    assert body == [device.line() for device in devices]
    assert len(copies) == characterise.MISMATCH_SAMPLES
    assert sum(line.startswith("xdn ") for line in lines) == 1
    assert ".options seed=108" in lines and characterise.MISMATCH_DRIVE_OPTIONS in lines
    assert outputs == {"drive.txt": ([f"i(vs{k})" for k in range(30)], 6)}


def test_drive_mismatch_statistics():
    # Give copy k an RG of 1e10 (1 + 0.01 k) ohm at each VCP
    samples = np.arange(characterise.MISMATCH_SAMPLES)
    current = 1e-3 / (1e10 * (1 + 0.01 * samples))
    data = np.array([current, current, current, -current, -current, -current])
    mean, sigma = characterise._drive_mismatch(data)
    logs = np.log(1e10 * (1 + 0.01 * samples))
    log.info("synthetic copies: mean ln RG %s, sigma %s", mean.round(6).tolist(), sigma.round(6).tolist())
    assert mean == pytest.approx([logs.mean()] * 3, rel=1e-12)
    assert sigma == pytest.approx([logs.std(ddof=1)] * 3, rel=1e-9)
    with pytest.raises(CharacteriseError, match="sample at VCP = 0.06 V has no positive RG"):
        characterise._drive_mismatch(np.array([current, -current, current, -current, current, -current]))


# Model lines of each kind

@pytest.mark.parametrize("kind, present, absent", [
    ("capacitor", ["parameters_cap_high.spice", "parameters_res_high.spice", "res_high__cap_high.spice"], [".lib "]),
    ("junction", [".lib "], ["parameters_cap_", "rescap/"]),
], ids=["capacitor", "junction"])
def test_model_lines(tmp_path, monkeypatch, kind, present, absent):
    decks = []
    monkeypatch.setattr(characterise.spice, "run", lambda deck, **options: decks.append(deck))
    corner = characterise.corners_from_limits(LIMITS)[1]
    deck, outputs = (characterise.capacitor_deck if kind == "capacitor" else characterise.junction_deck)(corner)
    log.info("building the %s deck of %s (res %s, cap %s)", kind, corner.name, corner.res, corner.cap)
    characterise._simulate(Job(kind, f"{kind}.test", corner, deck, corner.process, outputs), deck, tmp_path,
                           None, None)
    models = [line for line in decks[0].splitlines() if line.startswith((".lib", ".include"))]
    for text in present:
        assert any(text in line for line in models), text
    for text in absent:
        assert not any(text in line for line in models), text


# Capacitor fit

def kit_limits():
    """Smallest and largest side of cap_mim_m3_1 in the kit's Magic device generator."""
    kit = os.environ.get("PDK", "sky130A")
    path = Path(os.environ["PDK_ROOT"]) / kit / "libs.tech" / "magic" / f"{kit}.tcl"
    text = path.read_text()
    match = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{(.*?)\n\}", text, re.S)
    assert match, f"{path} has no defaults of sky130_fd_pr__cap_mim_m3_1"
    values = dict(re.findall(r"\b([wl](?:min|max)) ([\d.]+)", match.group(1)))
    return {name: float(values[name]) for name in ("wmin", "wmax", "lmin", "lmax")}


def test_capacitor_sizes():
    limits = kit_limits()
    log.info("kit: W %g to %g um, L %g to %g um; sizes %s", limits["wmin"], limits["wmax"], limits["lmin"],
             limits["lmax"], characterise.CAPACITOR_SIZES)
    for w, l in characterise.CAPACITOR_SIZES:
        assert limits["wmin"] <= w <= limits["wmax"] and limits["lmin"] <= l <= limits["lmax"]


def test_fit_capacitance():
    w, l = (np.array(side) for side in zip(*characterise.CAPACITOR_SIZES))
    exact = 2.1e-15 * w * l + 1.7e-16 * 2 * (w + l)
    c_area, c_perimeter, residual = characterise.fit_capacitance(w, l, exact)
    log.info("exact data: c_area %.6g F/um2, c_perimeter %.6g F/um, residual %.2g", c_area, c_perimeter, residual)
    assert c_area == pytest.approx(2.1e-15, rel=1e-9) and c_perimeter == pytest.approx(1.7e-16, rel=1e-9)
    assert residual < 1e-9

    # Move one size by 1 %, which the residual must show
    moved = exact.copy()
    moved[3] *= 1.01
    residual = characterise.fit_capacitance(w, l, moved)[2]
    log.info("one size 1 %% high: residual %.4f", residual)
    assert 0.003 < residual < 0.01


def test_fit_capacitance_against_numpy():
    # Hold the exact normal equations against numpy's least squares on measured-like data
    w, l = (np.array(side) for side in zip(*characterise.CAPACITOR_SIZES))
    measured = 2.0e-15 * w * l + 1.5e-16 * 2 * (w + l)
    measured *= 1 + np.array([3e-4, -2e-4, 1e-4, -4e-4, 2e-4])
    c_area, c_perimeter, residual = characterise.fit_capacitance(w, l, measured)
    terms = np.column_stack([w * l, 2 * (w + l)])
    (area_lstsq, perimeter_lstsq), *_ = np.linalg.lstsq(terms, measured, rcond=None)
    log.info("c_area %.12g against %.12g, c_perimeter %.12g against %.12g", c_area, area_lstsq, c_perimeter,
             perimeter_lstsq)
    assert c_area == pytest.approx(area_lstsq, rel=1e-12)
    assert c_perimeter == pytest.approx(perimeter_lstsq, rel=1e-12)
    assert residual == pytest.approx(np.max(np.abs(terms @ (area_lstsq, perimeter_lstsq) / measured - 1)), rel=1e-9)


def test_natural_log_and_sample_statistics():
    values = [1.0, 2.0, 7.3e9, 3.25e10, 1.0e-16]
    for value in values:
        log.info("ln %g = %.17g", value, characterise.natural_log(value))
        assert characterise.natural_log(value) == pytest.approx(math.log(value), rel=1e-15, abs=1e-300)
    assert characterise.natural_log(1.0) == 0.0

    # Mean and sample sigma over the last axis, against numpy
    samples = np.array([[[1.0, 1.02, 0.97, 1.01], [2.0, 2.5, 1.5, 2.25]]])
    means = characterise._over_samples(samples, characterise.statistics.mean)
    sigmas = characterise._over_samples(samples, characterise.statistics.stdev)
    assert means.shape == sigmas.shape == (1, 2)
    assert means == pytest.approx(samples.mean(axis=2), rel=1e-15)
    assert sigmas == pytest.approx(samples.std(axis=2, ddof=1), rel=1e-14)


@pytest.mark.parametrize("w, l, values, message", [
    ((10, 20), (10, 20), (2e-13, 8e-13), "2 capacitor sizes leave no residual"),
    ((10, 20, 30), (10, 20, 30), (2e-13, 8e-13), "differ in number"),
    ((10, 20, 30), (10, 20, 30), (2e-13, -8e-13, 1.8e-12), "not positive"),
    ((10, 20, 30), (10, 20, 30), (2e-13, float("nan"), 1.8e-12), "not positive"),
    ((10, 20, 30), (10, 20, 30), (9e-13, 8e-13, 2e-13), "capacitance per area of -"),
    ((10, 10, 10), (10, 10, 10), (2e-13, 2e-13, 2e-13), "do not separate area from perimeter"),
], ids=["two sizes", "lengths", "negative", "nan", "falling", "one size"])
def test_fit_capacitance_bad(w, l, values, message):
    log.info("expecting: %s", message)
    with pytest.raises(CharacteriseError, match=message):
        characterise.fit_capacitance(w, l, values)


def test_capacitor_frequency():
    count = len(characterise.CAPACITOR_SIZES)
    data = np.array([[2e3] + [0.0, -1e-9] * count])
    log.info("a capacitor run at 2 kHz")
    with pytest.raises(CharacteriseError, match="is at 2000 Hz, not 1000 Hz"):
        characterise._capacitor_table(TT, {"capacitors.txt": data})


# End to end

def test_junction_tables(tmp_path):
    log.info("characterising the junctions of every corner over 2 workers")

    # Name the arguments as main does for the default limits file
    written = characterise.characterise(LIMITS, tmp_path / "out", tmp_path / "work", 2, kinds=["junction"],
                                        arguments="--limits signoff/khn.limits.toml")
    assert written == [f"junction.{corner}.npz" for corner in ("ff_hot", "fs_hot", "ss_cold", "ss_hot", "tt", "tt_cold", "tt_hot")]
    for name in written:
        log.info("comparing %s with the committed table", name)
        assert (tmp_path / "out" / name).read_bytes() == (TABLES / name).read_bytes()


# Settings that make OpenBLAS, numpy and glibc's libm (in Python and in ngspice) take another CPU's code
HOST_SETTINGS = {
    "openblas prescott": {"OPENBLAS_CORETYPE": "Prescott"},
    "openblas haswell": {"OPENBLAS_CORETYPE": "Haswell"},
    "x86-64-v2": {"GLIBC_TUNABLES": "glibc.cpu.hwcaps=-FMA,-AVX2", "NPY_DISABLE_CPU_FEATURES": "X86_V3"},
}


@pytest.mark.parametrize("setting", HOST_SETTINGS, ids=list(HOST_SETTINGS))
def test_capacitor_tables(tmp_path, setting):
    log.info("running khn characterise --only capacitor over 2 workers with %s", HOST_SETTINGS[setting])

    # Run in a process of its own, because OpenBLAS and glibc read these settings once, as they load
    command = [sys.executable, "-m", "khn", "characterise", "--out", str(tmp_path / "out"),
               "--work", str(tmp_path / "work"), "--jobs", "2", "--only", "capacitor"]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, **HOST_SETTINGS[setting]}, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert written == [f"capacitor.{corner}.npz" for corner in ("ff_hot", "fs_hot", "ss_cold", "ss_hot", "tt", "tt_cold", "tt_hot")]
    for name in written:
        log.info("comparing %s with the committed table", name)
        assert (tmp_path / "out" / name).read_bytes() == (TABLES / name).read_bytes()
