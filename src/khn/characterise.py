"""Device characterisation."""

import argparse
import decimal
import io
import logging
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

from khn import spice

log = logging.getLogger(__name__)

# Grids
DEVICE_W = (1.0, 2.0, 4.0, 8.0, 16.0)
DEVICE_L = (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0)
DEVICE_VGS = tuple(round(0.025 * k, 3) for k in range(73))
DEVICE_VDS = (0.05, 0.15, 0.4, 0.9, 1.8)
DEVICE_VSB = (0.0, 0.4, 0.8)
DEVICE_FIELDS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat")

PAIR_PFET = ((1.0, 2.0), (2.0, 2.0), (2.0, 4.0))
PAIR_NFET = ((1.0, 2.0), (1.0, 4.0))
PAIR_GEOMETRIES = tuple((pfet, nfet) for pfet in PAIR_PFET for nfet in PAIR_NFET)
PAIR_TIES = ("a", "vdd")
PAIR_SP = tuple(round(0.1 + 0.025 * k, 3) for k in range(29))
PAIR_SN = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
PAIR_VA = (0.5, 0.7, 0.9, 1.1)
PAIR_VAB = (-0.04, -0.02, -0.005, -0.001, 0.0, 0.001, 0.005, 0.02, 0.04)

DRIVE_IBN = (0.5e-6, 1e-6, 2e-6)
DRIVE_VCP = tuple(round(0.005 * k, 3) for k in range(41))
DRIVE_VCN = tuple(round(0.01 * k, 2) for k in range(36))
DRIVE_VA = tuple(round(0.4 + 0.05 * k, 2) for k in range(17))

# VBN diode of the benches (W, L in um)
VBN_DIODE = (4.0, 2.0)

JUNCTION_KINDS = ("nsd_psub", "psd_nwell_same", "psd_nwell_vdd", "nwell_psub")
JUNCTION_BIAS = tuple(round(-0.1 + 0.025 * k, 3) for k in range(81))
JUNCTION_BIAS_SAME = tuple(round(-0.1 + 0.005 * k, 3) for k in range(41))

MIRROR_UNITS = (
    ("nfet", 1.0, 8.0), ("nfet", 2.0, 2.0), ("nfet", 4.0, 2.0), ("nfet", 2.0, 4.0), ("nfet", 4.0, 4.0),
    ("pfet", 2.0, 2.0), ("pfet", 4.0, 2.0), ("pfet", 4.0, 4.0), ("pfet", 8.0, 2.0), ("pfet", 4.0, 8.0),
)
MIRROR_CURRENTS = (0.5e-6, 1e-6, 2e-6)
MISMATCH_SAMPLES = 30
MISMATCH_PAIR_SP = (0.6, 0.45, 0.3)
MISMATCH_PAIR_WARM_UP = 0.75
MISMATCH_PAIR_SN = 0.55
MISMATCH_PAIR_VA = 0.8
MISMATCH_PAIR_VAB = (-0.001, 0.001)
MISMATCH_DRIVE_VCP = (0.04, 0.06, 0.08)
MISMATCH_DRIVE_VCN = 0.3
MISMATCH_DRIVE_VA = 0.84
MISMATCH_DRIVE_IBN = 1e-6
MISMATCH_SEEDS = {"mirrors": 101, "pairs": 102, "drive": 108}

# MIM capacitor sizes (W, L in um), inside the 2 to 30 um a side of the kit's Magic device generator
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
CAPACITOR_SIZES = ((10.0, 10.0), (20.0, 20.0), (30.0, 30.0), (5.0, 30.0), (30.0, 5.0))
CAPACITOR_FREQUENCY = 1e3
CAPACITOR_VOLTS = 1.0

# Extra corners of the tables, beyond the locked ones
EXTRA_CORNERS = (("tt_cold", "tt", -40.0), ("tt_hot", "tt", 85.0))

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
NWELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pd2nw"


@dataclass(frozen=True)
class Device:
    """A device of khn_prres as its schematic draws it, nodes in the schematic's names and W, L in um.

    A drain or source strip that the device shares with its neighbour in a row carries half the area and
    half the perimeter of a strip of its own.
    """
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    shared_drain: bool = False
    shared_source: bool = False

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.body)

    def diffusion(self):
        """ad, as, pd, ps, nrd and nrs of the instance line."""
        area, perimeter = self.w * DIFFUSION, 2 * (self.w + DIFFUSION)
        drain = 0.5 if self.shared_drain else 1.0
        source = 0.5 if self.shared_source else 1.0
        return {"ad": drain * area, "as": source * area, "pd": drain * perimeter, "ps": source * perimeter,
                "nrd": DIFFUSION / self.w, "nrs": DIFFUSION / self.w}

    def line(self, **changes):
        """The instance line, with the schematic's name and nodes in lower case and any parameter changed."""
        parameters = {**self.diffusion(), **changes}
        nodes = " ".join(node.lower() for node in self.nodes)
        return (f"{self.name.lower()} {nodes} {DEVICES[self.kind]} L={self.l:g} W={self.w:g} nf=1 "
                + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
                + " sa=0 sb=0 sd=0 mult=1 m=1")


def _row(prefix, count, kind, nodes, w, l, own_sources):
    """A row of fingers that share their drains, each with its source strip of its own only where listed."""
    return tuple(Device(f"{prefix}{k}", kind, *nodes, w, l, True, k not in own_sources) for k in range(count))


# The pair of khn_prres, which the drive decks leave out
PAIR_DEVICES = (
    Device("XMN", "nfet", "A", "GN", "M", "VSS", 1.0, 2.0),
    Device("XMP", "pfet", "B", "GP", "M", "A", 2.0, 2.0),
)

# The drive of khn_prres: the VCN mirror and follower, then the VCP sink, the replica and the 16:1 divider
DRIVE_DEVICES = (
    Device("XMSC", "nfet", "PB", "VBN", "VCN", "VSS", 1.0, 6.0),
    Device("XMDP", "pfet", "PB", "PB", "VDD", "VDD", 1.0, 6.0),
    Device("XMSN", "pfet", "GN", "PB", "VDD", "VDD", 1.0, 6.0),
    Device("XMFP", "pfet", "VSS", "A", "GN", "GN", 2.0, 2.0),
    Device("XMSP", "nfet", "PD", "VBN", "VCP", "VSS", 1.0, 16.0),
    *_row("XMR", 16, "pfet", ("GP", "GP", "A", "A"), 2.0, 2.0, own_sources=(0, 15)),
    *_row("XMPD", 16, "pfet", ("PD", "PD", "VDD", "VDD"), 1.0, 2.0, own_sources=(0, 8, 15)),
    Device("XMPC", "pfet", "ND", "PD", "VDD", "VDD", 1.0, 2.0, shared_source=True),
    *_row("XMND", 16, "nfet", ("ND", "ND", "VSS", "VSS"), 1.0, 2.0, own_sources=(0, 8, 15)),
    Device("XMNC", "nfet", "GP", "ND", "VSS", "VSS", 1.0, 2.0, shared_source=True),
)
REPLICA = tuple(device.name for device in DRIVE_DEVICES if device.name.startswith("XMR"))

# Keep gmin far below the pair's 1e-19 A at its largest RG; abstol goes no finer than a strong nfet resolves
PAIR_OPTIONS = ".options gmin=1e-24 abstol=1e-20 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200"

# Retries of a pair sweep: abstol at the resolution of a strong nfet's current, then reversed, then a larger gmin
PAIR_RETRIES = (
    (PAIR_OPTIONS, False),
    (PAIR_OPTIONS.replace("abstol=1e-20", "abstol=1e-19"), False),
    (PAIR_OPTIONS.replace("abstol=1e-20", "abstol=1e-19"), True),
    (PAIR_OPTIONS.replace("gmin=1e-24", "gmin=1e-22"), False),
)

# Every junction node is held by a source, and the leakage at -40 C lies far below 1e-21 A
JUNCTION_OPTIONS = ".options gmin=1e-30 abstol=1e-30 reltol=1e-6 vntol=1e-9"

# The mismatch samples pass 1e-16 A or more, and a looser abstol lets 30 pairs share one matrix
MISMATCH_OPTIONS = PAIR_OPTIONS.replace("abstol=1e-20", "abstol=1e-19")

# With abstol=1e-19, a deck of six or more drive copies fell back to a transient operating point at VCP = 0.08 V,
# whose RG was about 7e7 ohm in every copy. 1e-18 converges and lies five decades below the change of a copy's
# current over 2 mV.
MISMATCH_DRIVE_OPTIONS = MISMATCH_OPTIONS.replace("abstol=1e-19", "abstol=1e-18")

# Keep gmin below the devices' smallest subthreshold currents
DEVICE_OPTIONS = ".options gmin=1e-21 abstol=1e-21 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200"

# Keep gmin and abstol below the replica's drain leakage, which falls to 6e-20 A at ss_cold
DRIVE_OPTIONS = ".options gmin=1e-24 abstol=1e-21 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200"

KINDS = ("device", "pair", "drive", "junction", "mismatch", "capacitor")
RUN_TIMEOUT = 900
SWEEP_MARK = "khn-sweep"
FALLBACK = "Transient op started"

# A pair sweep whose transient operating point fails is run again like one that needed it. Where it was the
# deck's only sweep, ngspice also reports that no simulation ran and exits with 1.
FALLBACK_FAILED = (r"Error: Transient op failed", r"Error: The operating point could not be simulated successfully")
NOTHING_RAN = r"Error: incomplete or empty netlist"

# Keep glibc's libm in ngspice on its baseline code on every host. Its log and exp round differently in their
# FMA variants, and a characterisation with FMA masked changed 14 of the tables and failed a pair sweep at tt_hot.
LIBM_BASELINE = "glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4"

DIFFUSION = 0.29
BOLTZMANN_OVER_Q = 8.617333262e-5


class CharacteriseError(RuntimeError):
    """A characterisation that cannot give a table."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def ut(self):
        """kT/q (V) at the corner's temperature."""
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)


@dataclass
class Job:
    kind: str
    name: str
    corner: Corner
    deck: str
    library: str
    outputs: dict = field(default_factory=dict)
    meta: dict = field(default_factory=dict)


def corners_from_limits(path):
    """The locked corners of a limits file, then tt at -40 C and 85 C."""
    corners = limit_corners(path)
    vdd = corners[0].vdd
    names = {corner.name for corner in corners}
    corners += [Corner(name, process, temp, vdd) for name, process, temp in EXTRA_CORNERS if name not in names]
    return corners


def limit_corners(path):
    """The corners of a limits file alone.

    A corner's res and cap (the resistor and capacitor corners) are "nom" where the file leaves them out.
    """
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"limits file {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"limits file {path} cannot be read: {error}") from None
    entries = limits.get("corner")
    if not entries:
        raise CharacteriseError(f"limits file {path} has no [[corner]]")
    corners = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                            entry.get("res", "nom"), entry.get("cap", "nom"))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"corner {entry!r} in {path} is incomplete: {error}") from None
        for name, value in (("res", corner.res), ("cap", corner.cap)):
            if not isinstance(value, str) or value not in spice.RESCAP:
                raise CharacteriseError(f"corner {corner.name} in {path} has {name} = {value!r}, "
                                        f"not one of {', '.join(spice.RESCAP)}")
        corners.append(corner)
    return corners


# Instances

def _fet(name, kind, drain, gate, source, body, w, l):
    area = w * DIFFUSION
    perimeter = 2 * (w + DIFFUSION)
    return (f"x{name} {drain} {gate} {source} {body} {DEVICES[kind]} w={w:g} l={l:g} nf=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} "
            f"nrd={DIFFUSION / w:.6g} nrs={DIFFUSION / w:.6g} sa=0 sb=0 sd=0")


def _probe(instance, kind, parameter):
    return f"@m.x{instance}.m{DEVICES[kind]}[{parameter}]"


def _wrdata(filename, vectors):
    return [f"wrdata {filename} " + " ".join(vectors)]


CONTROL_HEAD = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]


# Decks

def device_deck(kind, corner):
    """gm/ID deck of one device kind: every W and L at once, VGS swept for each VDS and VSB.

    The kit's models are binned in W, so each width is a device of its own and not a scaled copy of W = 1 um.
    """
    sign = 1 if kind == "nfet" else -1
    lines = [f"* {DEVICES[kind]} over W and L, corner {corner.name}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for m, width in enumerate(DEVICE_W):
        for index, length in enumerate(DEVICE_L):
            lines.append(_fet(f"w{m}l{index}", kind, "d", "g", "0", "b", width, length))
    lines += [DEVICE_OPTIONS, ".control", *CONTROL_HEAD]

    # Write one file a width, to keep the lines of each file short
    vectors = {m: ["v(g)"] + [_probe(f"w{m}l{i}", kind, p) for i in range(len(DEVICE_L)) for p in DEVICE_FIELDS]
               for m in range(len(DEVICE_W))}
    lines += ["save " + " ".join(vectors[m] if m == 0 else vectors[m][1:]) for m in vectors]
    outputs = {}
    for i, vsb in enumerate(DEVICE_VSB):
        lines.append(f"alter vb = {-sign * vsb:g}")
        for j, vds in enumerate(DEVICE_VDS):
            lines += [f"alter vd = {sign * vds:g}", f"dc vg 0 {sign * 1.8:g} {sign * 0.025:g}"]
            for m in vectors:
                filename = f"w{m}_vsb{i}_vds{j}.txt"
                lines += _wrdata(filename, vectors[m])
                outputs[filename] = (vectors[m], len(DEVICE_VGS))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def pair_deck(tie, corner, geometry, only=None, options=None, reverse=False):
    """One pseudo-resistor pair: the pfet's channel current and B's junction current against the gate
    shifts, V(A) and V(A) - V(B).

    Each geometry has a deck of its own, because ngspice fails to start some sweeps when several pairs
    share one matrix. The sweeps run back and forth, so that each starts next to where the last one ended.
    The device's own currents are read, because the branch current of a source at B resolves only 4e-19 A.
    The current into the node at B is the pfet's channel current from M plus the junction current from its well.
    With only, the deck holds that one sweep, for a retry from scratch with other options or in reverse.
    """
    (wp, lp), (wn, ln) = PAIR_GEOMETRIES[geometry]
    body = "a" if tie == "a" else "vdd"
    lines = [f"* pseudo-resistor pair, pfet {wp:g}/{lp:g}, nfet {wn:g}/{ln:g}, well on {tie}, corner {corner.name}",
             f"vdd vdd 0 {corner.vdd:g}", "va a 0 0.8", "vsp a gp 0.3", "vsn gn a 0.5", "vab a b 0", "vs b bs 0",
             _fet("n", "nfet", "a", "gn", "m", "0", wn, ln),
             _fet("p", "pfet", "bs", "gp", "m", body, wp, lp),
             options or PAIR_OPTIONS, ".control", *CONTROL_HEAD]
    vectors = [_probe("p", "pfet", "id"), _probe("p", "pfet", "ibd"), "vds_p"]
    lines.append("save v(m) v(bs) " + " ".join(vectors[:2]))
    outputs = {}
    for number, sweep in enumerate(pair_sweeps(), start=1):
        if only is not None and number != only:
            continue
        filename, alters, analysis = sweep
        if reverse:
            source, start, stop, step = analysis.split()[1:]
            analysis = f"dc {source} {stop} {start} {-float(step):g}"
        lines += [f"echo {SWEEP_MARK} {number}", *alters, analysis, "let vds_p = v(m) - v(bs)",
                  *_wrdata(filename, vectors)]
        outputs[filename] = (vectors, len(PAIR_SP))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def pair_sweeps():
    """The sweeps of a pair deck in their order: file name, the alter lines that set every source, the dc line."""
    sweeps = []
    descending = True
    for i, sn in enumerate(PAIR_SN):
        for j in _serpentine(len(PAIR_VA), i):
            for k in _serpentine(len(PAIR_VAB), i * len(PAIR_VA) + j):
                start, stop = (PAIR_SP[-1], PAIR_SP[0]) if descending else (PAIR_SP[0], PAIR_SP[-1])
                step = -0.025 if descending else 0.025
                alters = [f"alter vsn = {sn:g}", f"alter va = {PAIR_VA[j]:g}", f"alter vab = {PAIR_VAB[k]:g}"]
                sweeps.append((f"sn{i}_va{j}_vab{k}.txt", alters, f"dc vsp {start:g} {stop:g} {step:g}"))
                descending = not descending
    return sweeps


def _serpentine(count, turn):
    return range(count) if turn % 2 == 0 else range(count - 1, -1, -1)


def _drive_probe(name, parameter):
    device = next(device for device in DRIVE_DEVICES if device.name == name)
    return f"@m.{name.lower()}.m{DEVICES[device.kind]}[{parameter}]"


def _terminal(name):
    """The current that flows into a device's drain from its node (nfet) or out of it into the node (pfet):
    the channel current and the drain junction's."""
    return f"({_drive_probe(name, 'id')} - {_drive_probe(name, 'ibd')})"


# Currents of each side of the drive, as wrdata vectors and the expressions that make them
DRIVE_CURRENTS = {
    "p": {
        "i_sink": _terminal("XMSP"),
        "i_divider": _terminal("XMPC"),
        "i_t": _terminal("XMNC"),
        "i_replica": " + ".join(_drive_probe(name, "id") for name in REPLICA),
        "leak_gp": "-(" + " + ".join(_drive_probe(name, "ibd") for name in REPLICA) + ")",
        "i_y": " + ".join(_terminal(name) for name in REPLICA),
    },
    "n": {
        "i_sink_n": _terminal("XMSC"),
        "i_follower_n": _terminal("XMSN"),
    },
}


def drive_lines():
    """The drive's instance lines as the schematic writes them."""
    return [device.line() for device in DRIVE_DEVICES]


def drive_deck(corner):
    """The gate drives of the pair as khn_prres draws them: each gate's shift from A and the currents of each
    side, against VCP or VCN and V(A), for each current of the VBN diode.

    The devices' own probes are read, because the branch current of a source at A resolves only some 1e-16 A
    with the replica's sixteen fingers on that node. The drive draws from A only the replica's currents, since
    XMFP's gate takes none.
    """
    lines = [f"* gate drives of khn_prres, corner {corner.name}",
             f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0", "ibn vdd vbn 1u", "va a 0 0.8", "vcp vcp 0 0.06",
             "vcn vcn 0 0.3", _fet("dn", "nfet", "vbn", "vbn", "0", "0", *VBN_DIODE), *drive_lines(),
             DRIVE_OPTIONS, ".control", *CONTROL_HEAD]
    probes = sorted({probe for side in DRIVE_CURRENTS.values() for expression in side.values()
                     for probe in re.findall(r"@\S+?\]", expression)})
    lines.append("save v(a) v(gp) v(gn) v(vbn) " + " ".join(probes))
    va_sweep = f"va {DRIVE_VA[0]:g} {DRIVE_VA[-1]:g} {DRIVE_VA[1] - DRIVE_VA[0]:g}"
    sweeps = {"p": ("vcp", DRIVE_VCP, "gp"), "n": ("vcn", DRIVE_VCN, "gn")}
    outputs = {}
    for i, current in enumerate(DRIVE_IBN):
        lines.append(f"alter ibn = {current:g}")
        for side, (source, axis, node) in sweeps.items():
            filename = f"{side}_ibn{i}.txt"
            lines.append(f"dc {source} {axis[0]:g} {axis[-1]:g} {axis[1] - axis[0]:g} {va_sweep}")
            lines += [f"let {name} = {expression}" for name, expression in DRIVE_CURRENTS[side].items()]
            vectors = ["v(a)", f"v({node})", "v(vbn)", *DRIVE_CURRENTS[side]]
            lines += _wrdata(filename, vectors)
            outputs[filename] = (vectors, len(axis) * len(DRIVE_VA))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


# Junction variants: (area um2, perimeter um, width um) of each drain and source
JUNCTION_VARIANTS = ((10.0, 4.0, 1.0), (20.0, 4.0, 1.0), (10.0, 24.0, 1.0), (10.0, 4.0, 2.0))
WELL_VARIANTS = ((100.0, 40.0), (200.0, 40.0), (100.0, 80.0))


def junction_deck(corner):
    """Reverse current of each junction kind for a few area and perimeter variants, against the reverse bias.

    The devices' own junction currents are read, because a source's branch current resolves only 4e-19 A.
    """
    lines = [f"* junction leakage, corner {corner.name}", "vr r 0 0"]
    vectors = {"n": [], "p": [], "w": []}
    for index, (area, perimeter, width) in enumerate(JUNCTION_VARIANTS):
        # n+ in p-substrate: drain, gate and source at the bias, body at ground
        lines.append(f"xn{index} r r r 0 {DEVICES['nfet']} w={width:g} l=1 nf=1 "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} sa=0 sb=0 sd=0")
        vectors["n"] += [_probe(f"n{index}", "nfet", "ibd"), _probe(f"n{index}", "nfet", "ibs")]

        # p+ in n-well: drain, gate and source at ground, well at the bias
        lines.append(f"xp{index} 0 0 0 r {DEVICES['pfet']} w={width:g} l=1 nf=1 "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} sa=0 sb=0 sd=0")
        vectors["p"] += [_probe(f"p{index}", "pfet", "ibd"), _probe(f"p{index}", "pfet", "ibs")]
    for index, (area, perimeter) in enumerate(WELL_VARIANTS):
        lines.append(f"xw{index} 0 r {NWELL_DIODE} area={area:g} perim={perimeter:g}")
        vectors["w"].append(f"@d.xw{index}.d{NWELL_DIODE}[id]")
    every = vectors["n"] + vectors["p"] + vectors["w"]
    lines += [JUNCTION_OPTIONS, ".control", *CONTROL_HEAD, "save " + " ".join(every)]
    wide = f"dc vr {JUNCTION_BIAS[0]:g} {JUNCTION_BIAS[-1]:g} 0.025"
    fine = f"dc vr {JUNCTION_BIAS_SAME[0]:g} {JUNCTION_BIAS_SAME[-1]:g} 0.005"
    lines += [wide, *_wrdata("wide.txt", every), fine, *_wrdata("fine.txt", vectors["p"])]
    lines += [".endc", ".end"]
    outputs = {"wide.txt": (every, len(JUNCTION_BIAS)), "fine.txt": (vectors["p"], len(JUNCTION_BIAS_SAME))}
    return "\n".join(lines) + "\n", outputs


def capacitor_deck(corner):
    """MIM capacitors of several sizes, each driven by an AC source of its own at one frequency."""
    lines = [f"* {CAPACITOR} sizes, corner {corner.name} (res {corner.res}, cap {corner.cap})"]
    vectors = []
    for index, (w, l) in enumerate(CAPACITOR_SIZES):
        lines += [f"v{index} t{index} 0 dc 0 ac {CAPACITOR_VOLTS:g}",
                  f"x{index} t{index} 0 {CAPACITOR} w={w:g} l={l:g}"]
        vectors.append(f"i(v{index})")
    frequency = f"{CAPACITOR_FREQUENCY:g}"
    lines += [".control", *CONTROL_HEAD, f"ac lin 1 {frequency} {frequency}", *_wrdata("capacitors.txt", vectors),
              ".endc", ".end"]

    # Expect two columns of each current, because wrdata writes the real and imaginary parts of a complex vector
    columns = [vector for vector in vectors for _ in range(2)]
    return "\n".join(lines) + "\n", {"capacitors.txt": (columns, 1)}


def mirror_mismatch_deck(seed):
    """Unit mirror pairs with mismatch: device b copies device a's gate voltage and drain voltage."""
    lines = [f"* unit mirror pairs with mismatch, seed {seed}", "vdd vdd 0 1.8", f".options seed={seed}"]
    vectors = []
    for u, (kind, w, l) in enumerate(MIRROR_UNITS):
        for c, current in enumerate(MIRROR_CURRENTS):
            for k in range(MISMATCH_SAMPLES):
                tag = f"{u}_{c}_{k}"
                if kind == "nfet":
                    lines.append(f"i{tag} vdd g{tag} {current:g}")
                    lines.append(_fet(f"a{tag}", kind, f"g{tag}", f"g{tag}", "0", "0", w, l))
                    lines.append(_fet(f"b{tag}", kind, f"d{tag}", f"g{tag}", "0", "0", w, l))
                else:
                    lines.append(f"i{tag} g{tag} 0 {current:g}")
                    lines.append(_fet(f"a{tag}", kind, f"g{tag}", f"g{tag}", "vdd", "vdd", w, l))
                    lines.append(_fet(f"b{tag}", kind, f"d{tag}", f"g{tag}", "vdd", "vdd", w, l))
                lines.append(f"e{tag} e{tag} 0 g{tag} 0 1")
                lines.append(f"v{tag} e{tag} d{tag} 0")
                vectors.append(f"i(v{tag})")
    lines += [DEVICE_OPTIONS, ".control", *CONTROL_HEAD, "op", *_wrdata("mirrors.txt", vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", {"mirrors.txt": (vectors, 1)}


def pair_mismatch_deck(seed, geometry):
    """Copies of one pair geometry with mismatch, well on A; RG from V(A) - V(B) at -1 mV and +1 mV.

    A warm-up operating point comes first, because the first point of a deck with many pairs can fall back
    to a transient operating point that has not settled. The sweep then starts from it, and its first row
    (the warm-up shift) is dropped.
    """
    (wp, lp), (wn, ln) = PAIR_GEOMETRIES[geometry]
    lines = [f"* pseudo-resistor pair {wp:g}/{lp:g} and {wn:g}/{ln:g} with mismatch, seed {seed}",
             f".options seed={seed}", f"va a 0 {MISMATCH_PAIR_VA:g}", "vsp a gp 0.3",
             f"vsn gn a {MISMATCH_PAIR_SN:g}", "vab a b 0"]
    vectors = []
    for k in range(MISMATCH_SAMPLES):
        lines.append(f"vs{k} b b{k} 0")
        lines.append(_fet(f"n{k}", "nfet", "a", "gn", f"m{k}", "0", wn, ln))
        lines.append(_fet(f"p{k}", "pfet", f"b{k}", "gp", f"m{k}", "a", wp, lp))
        vectors.append(f"i(vs{k})")
    step = MISMATCH_PAIR_SP[1] - MISMATCH_PAIR_SP[0]
    low, high = MISMATCH_PAIR_VAB
    lines += [MISMATCH_OPTIONS, ".control", *CONTROL_HEAD,
              f"alter vsp = {MISMATCH_PAIR_WARM_UP:g}", f"alter vab = {low:g}", "op", f"echo {SWEEP_MARK} 1",
              f"dc vsp {MISMATCH_PAIR_WARM_UP:g} {MISMATCH_PAIR_SP[-1]:g} {step:g} vab {low:g} {high:g} {high - low:g}",
              *_wrdata("pairs.txt", vectors), ".endc", ".end"]
    rows = 2 * (len(MISMATCH_PAIR_SP) + 1)
    return "\n".join(lines) + "\n", {"pairs.txt": (vectors, rows)}


def drive_mismatch_deck(seed, vdd):
    """Copies of khn_prres, pair and drives, with mismatch and one VBN diode; RG of each copy from
    V(A) - V(B) at -1 mV and +1 mV against VCP.

    Each copy is an instance of the cell's subcircuit, so that every device in it draws its own sample, and
    B of each copy reaches the shared node through a zero-volt source. A warm-up operating point comes first,
    as in the pair decks.
    """
    low, high = MISMATCH_PAIR_VAB
    vcp = MISMATCH_DRIVE_VCP
    lines = [f"* khn_prres with mismatch, seed {seed}", f".options seed={seed}",
             ".subckt khn_prres a b vcp vcn vbn vdd vss",
             *(device.line() for device in PAIR_DEVICES), *drive_lines(), ".ends",
             f"vdd vdd 0 {vdd:g}", f"ibn vdd vbn {MISMATCH_DRIVE_IBN:g}",
             _fet("dn", "nfet", "vbn", "vbn", "0", "0", *VBN_DIODE),
             f"va a 0 {MISMATCH_DRIVE_VA:g}", f"vcp vcp 0 {vcp[0]:g}",
             f"vcn vcn 0 {MISMATCH_DRIVE_VCN:g}", "vab a b 0"]
    vectors = []
    for k in range(MISMATCH_SAMPLES):
        lines += [f"vs{k} b b{k} 0", f"x{k} a b{k} vcp vcn vbn vdd 0 khn_prres"]
        vectors.append(f"i(vs{k})")
    lines += [MISMATCH_DRIVE_OPTIONS, ".control", *CONTROL_HEAD, f"alter vab = {low:g}", "op", f"echo {SWEEP_MARK} 1",
              f"dc vcp {vcp[0]:g} {vcp[-1]:g} {vcp[1] - vcp[0]:g} vab {low:g} {high:g} {high - low:g}",
              *_wrdata("drive.txt", vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", {"drive.txt": (vectors, 2 * len(vcp))}


# Jobs

def plan(corners, kinds=None):
    """Every ngspice run of a full characterisation, in a fixed order."""
    kinds = set(kinds or KINDS)
    jobs = []
    for corner in corners:
        if "device" in kinds:
            for device in DEVICES:
                deck, outputs = device_deck(device, corner)
                jobs.append(Job("device", f"{device}.{corner.name}", corner, deck, corner.process, outputs,
                                {"device": device}))
        if "pair" in kinds:
            for tie in PAIR_TIES:
                for geometry in range(len(PAIR_GEOMETRIES)):
                    deck, outputs = pair_deck(tie, corner, geometry)
                    jobs.append(Job("pair", f"pair.{corner.name}.{tie}.{geometry}", corner, deck, corner.process,
                                    outputs, {"tie": tie, "geometry": geometry}))
        if "drive" in kinds:
            deck, outputs = drive_deck(corner)
            jobs.append(Job("drive", f"drive.{corner.name}", corner, deck, corner.process, outputs))
        if "junction" in kinds:
            deck, outputs = junction_deck(corner)
            jobs.append(Job("junction", f"junction.{corner.name}", corner, deck, corner.process, outputs))
        if "capacitor" in kinds:
            deck, outputs = capacitor_deck(corner)
            jobs.append(Job("capacitor", f"capacitor.{corner.name}", corner, deck, corner.process, outputs))
    if "mismatch" in kinds:
        nominal = _mismatch_corner(corners)
        deck, outputs = mirror_mismatch_deck(MISMATCH_SEEDS["mirrors"])
        jobs.append(Job("mismatch", "mismatch.mirrors", nominal, deck, "tt_mm", outputs, {"part": "mirrors"}))
        for geometry in range(len(PAIR_GEOMETRIES)):
            deck, outputs = pair_mismatch_deck(MISMATCH_SEEDS["pairs"] + geometry, geometry)
            jobs.append(Job("mismatch", f"mismatch.pair.{geometry}", nominal, deck, "tt_mm", outputs,
                            {"part": "pair", "geometry": geometry}))
        deck, outputs = drive_mismatch_deck(MISMATCH_SEEDS["drive"], nominal.vdd)
        jobs.append(Job("mismatch", "mismatch.drive", nominal, deck, "tt_mm", outputs, {"part": "drive"}))
    return jobs


def _mismatch_corner(corners):
    for corner in corners:
        if corner.process == "tt" and corner.temp == 27:
            return corner
    raise CharacteriseError("mismatch is sampled at tt and 27 C, and no corner is at tt and 27 C")


def run_job(job, work, pdk_root=None, kit=None):
    """Run one job in its own folder and return its outputs as arrays of rows by vectors, its time, the
    sweeps run again and the sweeps left unsolved.

    A point that ngspice could only reach through its transient operating point is not trusted. A pair sweep
    that needed one is run again alone, from scratch, with each of the retry settings in turn, and is left
    out of the table (as NaN) if every retry needs one too. Any other job fails.
    """
    start = time.monotonic()
    folder = Path(work) / job.name
    _simulate(job, job.deck, folder, pdk_root, kit)
    fallen = _fallen_back(job, folder / "ngspice.log")

    # Read every sweep but those that are run again, whose files a failed start may have left unwritten
    again = {}
    for number in fallen:
        _, outputs = pair_deck(job.meta["tie"], job.corner, job.meta["geometry"], only=number)
        (filename, _), = outputs.items()
        again[filename] = number
    arrays = {filename: read_wrdata(folder / filename, vectors, rows)
              for filename, (vectors, rows) in job.outputs.items() if filename not in again}

    retried, unsolved = [], []
    for number in fallen:
        for attempt, (options, reverse) in enumerate(PAIR_RETRIES, start=1):
            deck, outputs = pair_deck(job.meta["tie"], job.corner, job.meta["geometry"], only=number,
                                      options=options, reverse=reverse)
            (filename, (vectors, rows)), = outputs.items()
            retry = folder / f"sweep{number}_retry{attempt}"
            _simulate(job, deck, retry, pdk_root, kit)
            if not _fallen_back(job, retry / "ngspice.log"):
                arrays[filename] = read_wrdata(retry / filename, vectors, rows)
                retried.append(f"{number} (retry {attempt})")
                break
        else:
            # Leave the sweep out of the table rather than keep a point that has not settled
            arrays[filename] = np.full((rows, len(vectors) + 1), np.nan)
            unsolved.append(number)
    return arrays, time.monotonic() - start, retried, unsolved


def _simulate(job, deck, folder, pdk_root, kit):
    # Give only the capacitor runs the resistor and capacitor corners, so the other decks keep the library's section
    rescap = {"res": job.corner.res, "cap": job.corner.cap} if job.kind == "capacitor" else {}
    deck = spice.build_deck(deck, corner=job.library, temp=job.corner.temp, vdd=job.corner.vdd,
                            pdk_root=pdk_root, kit=kit, **rescap)
    allow = (*FALLBACK_FAILED, NOTHING_RAN) if job.kind == "pair" else ()
    try:
        spice.run(deck, timeout=RUN_TIMEOUT, folder=folder, unbuffered=True, environment=libm_baseline(),
                  allow=allow)
    except spice.SpiceError as error:
        raise CharacteriseError(f"job {job.name}: {error}") from None


def libm_baseline(environment=os.environ):
    """The GLIBC_TUNABLES that ngspice runs with, the caller's own settings first."""
    own = environment.get("GLIBC_TUNABLES")
    return {"GLIBC_TUNABLES": f"{own}:{LIBM_BASELINE}" if own else LIBM_BASELINE}


def _fallen_back(job, log_path):
    """The numbers of the sweeps in a log that fell back to a transient operating point, or failed in it.

    Only a mismatch deck may fall back before its first sweep, in its warm-up operating point.
    """
    text = log_path.read_text(errors="replace")
    sweeps, number = [], None
    for line in text.splitlines():
        if line.startswith(SWEEP_MARK):
            number = int(line.split()[1])
        elif FALLBACK in line or any(re.search(pattern, line) for pattern in FALLBACK_FAILED):
            if number is None and job.kind == "mismatch":
                continue
            if number is None or job.kind != "pair":
                raise CharacteriseError(f"job {job.name} fell back to a transient operating point (see {log_path})")
            if number not in sweeps:
                sweeps.append(number)
    return sweeps


def read_wrdata(path, vectors, rows):
    """Columns of an ngspice wrdata file written with one scale and vector names, as rows by the scale and vectors."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CharacteriseError(f"{path} was not written") from None
    if not lines:
        raise CharacteriseError(f"{path} is empty")
    names = lines[0].split()
    if [_vector_name(name) for name in names[1:]] != [_vector_name(name) for name in vectors]:
        raise CharacteriseError(f"{path} names {' '.join(names[1:5])} ..., not the vectors asked for")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(vectors) + 1:
            raise CharacteriseError(f"{path} line {number} has {len(fields)} columns, not {len(vectors) + 1}")
        try:
            values.append([float(text) for text in fields])
        except ValueError:
            raise CharacteriseError(f"{path} line {number} is not numeric: {line.strip()[:60]!r}") from None
    if len(values) != rows:
        raise CharacteriseError(f"{path} has {len(values)} rows, not {rows}")
    array = np.array(values)
    if not np.all(np.isfinite(array)):
        raise CharacteriseError(f"{path} holds a value that is not finite")
    return array


def _vector_name(name):
    name = name.lower()
    match = re.fullmatch(r"i\((\S+)\)", name)
    return f"{match.group(1)}#branch" if match else name


# Tables

def assemble(jobs, results, corners):
    """The tables of a characterisation, as a dict of file name to (title, arrays, corner).

    The corner is given only for a table whose runs included the model files one by one with its resistor and
    capacitor corners, and is None for a table made with the library's section.
    """
    tables = {}
    for corner in corners:
        for device in DEVICES:
            job = _find(jobs, f"{device}.{corner.name}")
            if job:
                tables[f"{device}_01v8.{corner.name}.npz"] = (*_device_table(device, corner, results[job.name]), None)
        pair_jobs = [job for job in jobs if job.kind == "pair" and job.corner == corner]
        if pair_jobs:
            tables[f"pair.{corner.name}.npz"] = (*_pair_table(corner, pair_jobs, results), None)
        job = _find(jobs, f"drive.{corner.name}")
        if job:
            tables[f"drive.{corner.name}.npz"] = (*_drive_table(corner, results[job.name]), None)
        job = _find(jobs, f"junction.{corner.name}")
        if job:
            tables[f"junction.{corner.name}.npz"] = (*_junction_table(corner, results[job.name]), None)
        job = _find(jobs, f"capacitor.{corner.name}")
        if job:
            tables[f"capacitor.{corner.name}.npz"] = (*_capacitor_table(corner, results[job.name]), corner)
    mismatch_jobs = [job for job in jobs if job.kind == "mismatch"]
    if mismatch_jobs:
        tables["mismatch.tt.npz"] = (*_mismatch_table(mismatch_jobs, results), None)
    return tables


def _find(jobs, name):
    return next((job for job in jobs if job.name == name), None)


def _corner_arrays(corner):
    return {"corner": np.array(corner.name), "process": np.array(corner.process),
            "temp": np.array(corner.temp), "vdd": np.array(corner.vdd)}


def _device_table(device, corner, arrays):
    shape = (len(DEVICE_W), len(DEVICE_L), len(DEVICE_VGS), len(DEVICE_VDS), len(DEVICE_VSB))
    fields = {name: np.zeros(shape) for name in DEVICE_FIELDS}
    for m in range(len(DEVICE_W)):
        for i in range(len(DEVICE_VSB)):
            for j in range(len(DEVICE_VDS)):
                data = arrays[f"w{m}_vsb{i}_vds{j}.txt"]
                for k in range(len(DEVICE_L)):
                    for f, name in enumerate(DEVICE_FIELDS):
                        fields[name][m, k, :, j, i] = data[:, 2 + k * len(DEVICE_FIELDS) + f]

    # Divide the currents, conductances and capacitances by W, so that every width gives per-um figures
    widths = np.array(DEVICE_W)[:, None, None, None, None]
    for name in ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd"):
        fields[name] /= widths

    # Store -dQg/dVs and -dQg/dVd, which are positive where ngspice reports them negative
    fields["cgs"] = -fields["cgs"]
    fields["cgd"] = -fields["cgd"]
    title = f"{DEVICES[device]} per um of width over W and L, corner {corner.name}"
    return title, {**_corner_arrays(corner), "device": np.array(DEVICES[device]), "w": np.array(DEVICE_W),
                   "l": np.array(DEVICE_L), "vgs": np.array(DEVICE_VGS), "vds": np.array(DEVICE_VDS),
                   "vsb": np.array(DEVICE_VSB), **{name: value.astype(np.float32) for name, value in fields.items()}}


def _pair_table(corner, jobs, results):
    shape = (len(PAIR_GEOMETRIES), len(PAIR_TIES), len(PAIR_SP), len(PAIR_SN), len(PAIR_VA), len(PAIR_VAB))
    channel, junction = np.full(shape, np.nan), np.full(shape, np.nan)
    for job in jobs:
        g, t = job.meta["geometry"], PAIR_TIES.index(job.meta["tie"])
        for i in range(len(PAIR_SN)):
            for j in range(len(PAIR_VA)):
                for k in range(len(PAIR_VAB)):
                    data = results[job.name][f"sn{i}_va{j}_vab{k}.txt"]
                    order = np.argsort(data[:, 0])

                    # Give the channel current, which ngspice reports as a magnitude, the sign of V(M) - V(B)
                    channel[g, t, :, i, j, k] = np.sign(data[order, 3]) * data[order, 1]

                    # Turn the bulk-to-drain current into the current that the well drives into B
                    junction[g, t, :, i, j, k] = -data[order, 2]
    missing = {(job.meta["geometry"], job.meta["tie"]) for job in jobs}
    if len(missing) != len(PAIR_GEOMETRIES) * len(PAIR_TIES):
        raise CharacteriseError(f"the pair table of {corner.name} lacks a geometry or a well tie")
    title = f"pseudo-resistor pairs, corner {corner.name}"
    return title, {**_corner_arrays(corner),
                   "pfet_w": np.array([p[0] for p, n in PAIR_GEOMETRIES]),
                   "pfet_l": np.array([p[1] for p, n in PAIR_GEOMETRIES]),
                   "nfet_w": np.array([n[0] for p, n in PAIR_GEOMETRIES]),
                   "nfet_l": np.array([n[1] for p, n in PAIR_GEOMETRIES]),
                   "tie": np.array(PAIR_TIES), "sp": np.array(PAIR_SP), "sn": np.array(PAIR_SN),
                   "va": np.array(PAIR_VA), "vab": np.array(PAIR_VAB),
                   "i_channel": channel.astype(np.float32), "i_junction": junction.astype(np.float32)}


def _drive_table(corner, arrays):
    axes = {"p": DRIVE_VCP, "n": DRIVE_VCN}
    shift = {side: np.zeros((len(DRIVE_IBN), len(axis), len(DRIVE_VA))) for side, axis in axes.items()}
    currents = {name: np.zeros_like(shift[side]) for side in axes for name in DRIVE_CURRENTS[side]}
    vbn = np.zeros(len(DRIVE_IBN))
    for i in range(len(DRIVE_IBN)):
        for side, axis in axes.items():
            data = arrays[f"{side}_ibn{i}.txt"]

            # The inner sweep is VCP or VCN, the outer one V(A)
            grid = data[:, 1:].reshape(len(DRIVE_VA), len(axis), -1).transpose(1, 0, 2)
            va, gate = grid[..., 0], grid[..., 1]
            shift[side][i] = va - gate if side == "p" else gate - va
            for column, name in enumerate(DRIVE_CURRENTS[side], start=3):
                currents[name][i] = grid[..., column]
            vbn[i] = data[0, 3]
    title = f"gate drives of the pseudo-resistor as khn_prres draws them, corner {corner.name}"
    return title, {**_corner_arrays(corner), "ibn": np.array(DRIVE_IBN), "vcp": np.array(DRIVE_VCP),
                   "vcn": np.array(DRIVE_VCN), "va": np.array(DRIVE_VA), "vbn": vbn,
                   "shift_p": shift["p"].astype(np.float32), "shift_n": shift["n"].astype(np.float32),
                   **{name: value.astype(np.float32) for name, value in currents.items()},
                   "device_names": np.array([device.name for device in DRIVE_DEVICES]),
                   "device_sizes": np.array([[device.w, device.l] for device in DRIVE_DEVICES]),
                   "vbn_diode": np.array(VBN_DIODE)}


def _junction_table(corner, arrays):
    wide, fine = arrays["wide.txt"][:, 1:], arrays["fine.txt"][:, 1:]
    count = len(JUNCTION_VARIANTS)

    def fet_densities(data):
        # Sum each variant's drain and source, whose bulk currents are negative in reverse bias
        variants = [-(data[:, 2 * v] + data[:, 2 * v + 1]) / 2 for v in range(count)]
        base, area, perimeter, width = variants
        (a0, p0, w0), (a1, _, _), (_, p2, _), (_, _, w3) = JUNCTION_VARIANTS
        return (area - base) / (a1 - a0), (perimeter - base) / (p2 - p0), (width - base) / (w3 - w0)

    def well_densities(data):
        # The diode's current is positive forward, from the substrate into the well
        (a0, p0), (a1, _), (_, p2) = WELL_VARIANTS
        base, area, perimeter = (-data[:, v] for v in range(3))
        return (area - base) / (a1 - a0), (perimeter - base) / (p2 - p0), np.zeros_like(base)

    table = {}
    for kind, bias, densities in (
            ("nsd_psub", JUNCTION_BIAS, fet_densities(wide[:, 0:2 * count])),
            ("psd_nwell_same", JUNCTION_BIAS_SAME, fet_densities(fine)),
            ("psd_nwell_vdd", JUNCTION_BIAS, fet_densities(wide[:, 2 * count:4 * count])),
            ("nwell_psub", JUNCTION_BIAS, well_densities(wide[:, 4 * count:]))):
        table[f"{kind}_bias"] = np.array(bias)
        for name, value in zip(("area", "perimeter", "gate_edge"), densities):
            table[f"{kind}_{name}"] = value
    title = f"junction reverse current per um2, per um of perimeter and per um of gate edge, corner {corner.name}"
    return title, {**_corner_arrays(corner), "kinds": np.array(JUNCTION_KINDS), **table}


def _capacitor_table(corner, arrays):
    data = arrays["capacitors.txt"]
    if not math.isclose(data[0, 0], CAPACITOR_FREQUENCY, rel_tol=1e-6):
        raise CharacteriseError(f"the capacitor run of {corner.name} is at {data[0, 0]:g} Hz, "
                                f"not {CAPACITOR_FREQUENCY:g} Hz")

    # Take C = |I| / (2 pi f V) from the real and imaginary parts of each source's current
    scale = 2 * math.pi * CAPACITOR_FREQUENCY * CAPACITOR_VOLTS
    capacitance = np.array([math.hypot(real, imaginary) / scale
                            for real, imaginary in zip(data[0, 1::2], data[0, 2::2])])
    w, l = (np.array(side) for side in zip(*CAPACITOR_SIZES))
    try:
        c_area, c_perimeter, residual = fit_capacitance(w, l, capacitance)
    except CharacteriseError as error:
        raise CharacteriseError(f"the capacitor run of {corner.name}: {error}") from None
    title = (f"{CAPACITOR} at {CAPACITOR_FREQUENCY:g} Hz, C = c_area W L + c_perimeter 2 (W + L), "
             f"corner {corner.name} (res {corner.res}, cap {corner.cap})")
    return title, {**_corner_arrays(corner), "res": np.array(corner.res), "cap": np.array(corner.cap),
                   "device": np.array(CAPACITOR), "frequency": np.array(CAPACITOR_FREQUENCY), "w": w, "l": l,
                   "c": capacitance, "c_area": np.array(c_area), "c_perimeter": np.array(c_perimeter),
                   "residual": np.array(residual)}


def fit_capacitance(w, l, capacitance):
    """Least-squares c_area (F/um2) and c_perimeter (F/um) of C = c_area W L + c_perimeter 2 (W + L), W and L
    in um, and the largest residual as a share of the measured C."""
    w, l, capacitance = (np.asarray(value, float) for value in (w, l, capacitance))
    if not w.shape == l.shape == capacitance.shape or w.ndim != 1:
        raise CharacteriseError("the capacitor sizes and values differ in number")
    if len(w) < 3:
        raise CharacteriseError(f"{len(w)} capacitor sizes leave no residual for a fit of two terms")
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise CharacteriseError("a measured capacitance is not positive")

    # Solve the normal equations in exact fractions, because numpy's least squares runs on BLAS kernels that the
    # CPU selects and so changes the last bits of the table from one host to the next
    area = [Fraction(a) * Fraction(b) for a, b in zip(w.tolist(), l.tolist())]
    perimeter = [2 * (Fraction(a) + Fraction(b)) for a, b in zip(w.tolist(), l.tolist())]
    measured = [Fraction(value) for value in capacitance.tolist()]
    s_aa = sum(a * a for a in area)
    s_ap = sum(a * p for a, p in zip(area, perimeter))
    s_pp = sum(p * p for p in perimeter)
    s_ac = sum(a * c for a, c in zip(area, measured))
    s_pc = sum(p * c for p, c in zip(perimeter, measured))
    determinant = s_aa * s_pp - s_ap * s_ap
    if determinant == 0:
        raise CharacteriseError("the capacitor sizes do not separate area from perimeter")
    c_area = float((s_pp * s_ac - s_ap * s_pc) / determinant)
    c_perimeter = float((s_aa * s_pc - s_ap * s_ac) / determinant)
    if c_area <= 0:
        raise CharacteriseError(f"the fit gives a capacitance per area of {c_area:g} F/um2")

    # Largest residual of the rounded fit
    fit_area, fit_perimeter = Fraction(c_area), Fraction(c_perimeter)
    residual = max(abs((a * fit_area + p * fit_perimeter) / c - 1) for a, p, c in zip(area, perimeter, measured))
    return c_area, c_perimeter, float(residual)


def _mismatch_table(jobs, results):
    mirrors = next(job for job in jobs if job.meta["part"] == "mirrors")
    data = results[mirrors.name]["mirrors.txt"][0, 1:]
    ratios = np.zeros((len(MIRROR_UNITS), len(MIRROR_CURRENTS), MISMATCH_SAMPLES))
    index = 0
    for u in range(len(MIRROR_UNITS)):
        for c, current in enumerate(MIRROR_CURRENTS):
            for k in range(MISMATCH_SAMPLES):
                # The copy's current flows into its drain for nfet and out of it for pfet
                sign = 1 if MIRROR_UNITS[u][0] == "nfet" else -1
                ratios[u, c, k] = sign * data[index] / current
                index += 1
    pair_sigma = np.zeros((len(PAIR_GEOMETRIES), len(MISMATCH_PAIR_SP)))
    pair_mean = np.zeros_like(pair_sigma)
    for job in (job for job in jobs if job.meta["part"] == "pair"):
        g = job.meta["geometry"]
        data = results[job.name]["pairs.txt"][:, 1:]
        block = len(MISMATCH_PAIR_SP) + 1
        for i in range(len(MISMATCH_PAIR_SP)):
            pair_mean[g, i], pair_sigma[g, i] = _ln_rg_statistics(
                data[1 + i], data[block + 1 + i], f"a mismatch sample of pair geometry {g}")
    drive = next(job for job in jobs if job.meta["part"] == "drive")
    drive_mean, drive_sigma = _drive_mismatch(results[drive.name]["drive.txt"][:, 1:])
    seeds = [MISMATCH_SEEDS["mirrors"]] + [MISMATCH_SEEDS["pairs"] + g for g in range(len(PAIR_GEOMETRIES))]
    seeds.append(MISMATCH_SEEDS["drive"])
    title = (f"mismatch at tt and 27 C, {MISMATCH_SAMPLES} samples, seeds {', '.join(map(str, seeds))} "
             f"(mirrors, then each pair geometry, then khn_prres with its drives)")
    return title, {
        "samples": np.array(MISMATCH_SAMPLES), "seeds": np.array(seeds),
        "mirror_device": np.array([unit[0] for unit in MIRROR_UNITS]),
        "mirror_w": np.array([unit[1] for unit in MIRROR_UNITS]),
        "mirror_l": np.array([unit[2] for unit in MIRROR_UNITS]),
        "mirror_current": np.array(MIRROR_CURRENTS),
        "mirror_mean": _over_samples(ratios, statistics.mean),
        "mirror_sigma": _over_samples(ratios, statistics.stdev),
        "pfet_w": np.array([p[0] for p, n in PAIR_GEOMETRIES]),
        "pfet_l": np.array([p[1] for p, n in PAIR_GEOMETRIES]),
        "nfet_w": np.array([n[0] for p, n in PAIR_GEOMETRIES]),
        "nfet_l": np.array([n[1] for p, n in PAIR_GEOMETRIES]),
        "pair_sp": np.array(MISMATCH_PAIR_SP), "pair_sn": np.array(MISMATCH_PAIR_SN),
        "pair_va": np.array(MISMATCH_PAIR_VA),
        "pair_mean_ln_rg": pair_mean, "pair_sigma_ln_rg": pair_sigma,
        "drive_vcp": np.array(MISMATCH_DRIVE_VCP), "drive_vcn": np.array(MISMATCH_DRIVE_VCN),
        "drive_va": np.array(MISMATCH_DRIVE_VA), "drive_ibn": np.array(MISMATCH_DRIVE_IBN),
        "drive_mean_ln_rg": drive_mean, "drive_sigma_ln_rg": drive_sigma}


def _drive_mismatch(data):
    """Mean and sample sigma of ln RG of the khn_prres copies at each VCP, from the rows at -1 mV and +1 mV."""
    count = len(MISMATCH_DRIVE_VCP)
    mean, sigma = np.zeros(count), np.zeros(count)
    for i, vcp in enumerate(MISMATCH_DRIVE_VCP):
        mean[i], sigma[i] = _ln_rg_statistics(data[i], data[count + i],
                                              f"a khn_prres mismatch sample at VCP = {vcp:g} V")
    return mean, sigma


def _ln_rg_statistics(low, high, sample):
    """Mean and sample sigma of ln RG over copies, from their currents at -1 mV and +1 mV across."""
    resistance = (MISMATCH_PAIR_VAB[1] - MISMATCH_PAIR_VAB[0]) / (low - high)
    if np.any(resistance <= 0):
        raise CharacteriseError(f"{sample} has no positive RG")
    logs = [natural_log(value) for value in resistance.tolist()]
    return statistics.mean(logs), statistics.stdev(logs)


def natural_log(value):
    """ln of a positive float in decimal arithmetic, which gives the same bits on every host.

    numpy's log takes SIMD code that the CPU selects, and glibc's log has its own FMA variant.
    """
    with decimal.localcontext(decimal.Context(prec=40)):
        return float(decimal.Decimal(value).ln())


def _over_samples(values, statistic):
    """A statistic over the last axis, taken in exact arithmetic by the statistics module."""
    result = np.zeros(values.shape[:-1])
    for index in np.ndindex(result.shape):
        result[index] = statistic(values[index].tolist())
    return result


def write_table(path, header, arrays):
    """An npz file whose first member is the header, written with fixed dates so that equal tables give equal bytes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with zipfile.ZipFile(partial, "w", zipfile.ZIP_DEFLATED) as archive:
        for name, value in [("header", np.array(header)), *arrays.items()]:
            buffer = io.BytesIO()
            np.lib.format.write_array(buffer, np.asarray(value), allow_pickle=False)
            info = zipfile.ZipInfo(f"{name}.npy", date_time=(1980, 1, 1, 0, 0, 0))
            info.compress_type = zipfile.ZIP_DEFLATED
            info.external_attr = 0o644 << 16
            archive.writestr(info, buffer.getvalue(), compresslevel=9)
    partial.replace(path)


# Command

def ngspice_version(ngspice="ngspice"):
    try:
        output = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError:
        raise CharacteriseError(f"{ngspice} is not on PATH") from None
    match = re.search(r"ngspice-\S+", output)
    if not match:
        raise CharacteriseError(f"{ngspice} -v printed no version")
    return match.group(0)


def characterise(limits, out, work, workers, kit=None, pdk_root=None, kinds=None, arguments=""):
    """Run every job over a process pool and write the tables into out. Nothing is written if a job fails."""
    corners = corners_from_limits(limits)
    kit = kit or os.environ.get("PDK") or "sky130A"
    kit_folder = Path(pdk_root or os.environ.get("PDK_ROOT") or "") / kit
    if not (kit_folder / spice.MODEL_LIBRARY).is_file():
        raise CharacteriseError(f"kit {kit} has no {spice.MODEL_LIBRARY} under {kit_folder.parent}")
    version = ngspice_version()
    jobs = plan(corners, kinds)
    log.info("%d ngspice runs over %d workers, %d corners: %s", len(jobs), workers, len(corners),
             ", ".join(corner.name for corner in corners))

    # Run the jobs
    results = {}
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, work, pdk_root, kit): job for job in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            job = futures[future]
            try:
                arrays, seconds, retried, unsolved = future.result()
            except Exception:
                for other in futures:
                    other.cancel()
                raise
            results[job.name] = arrays
            note = f", sweep {', '.join(retried)} run again alone" if retried else ""
            note += f", sweep {', '.join(map(str, unsolved))} unsolved" if unsolved else ""
            log.info("[%d/%d] %s in %.1f s%s", done, len(jobs), job.name, seconds, note)

    # Write the tables
    tables = assemble(jobs, results, corners)
    for filename, (title, arrays, rescap) in tables.items():
        models = f"$PDK_ROOT/{kit}/{spice.MODEL_LIBRARY}"
        if rescap is not None:
            models = (f"$PDK_ROOT/{kit}/{Path(spice.MODEL_LIBRARY).parent}, files of {rescap.process} "
                      f"with res {rescap.res} and cap {rescap.cap}")
        header = (f"Generated by khn characterise; do not edit.\n"
                  f"Arguments: {arguments}\n"
                  f"Table: {title}\n"
                  f"Models: {models}, {version}\n")
        write_table(Path(out) / filename, header, {**arrays, "kit": np.array(kit)})
        log.info("wrote %s", Path(out) / filename)
    log.info("characterisation took %.0f s", time.monotonic() - start)
    return sorted(tables)


def workers_available():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="khn characterise", description="Write the characterisation tables.")
    parser.add_argument("--limits", default="signoff/khn.limits.toml", help="locked limits file with the corners")
    parser.add_argument("--kit", default=None, help="kit under PDK_ROOT (default: PDK, else sky130A)")
    parser.add_argument("--out", default="data/tables", help="folder of the tables")
    parser.add_argument("--work", default="build/characterise", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=workers_available(), help="ngspice runs at once")
    parser.add_argument("--only", action="append", choices=KINDS,
                        help="characterise only this kind (repeatable)")
    options = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    logging.getLogger("khn.spice").setLevel(logging.WARNING)

    # Name the arguments that set the tables' content, not the folders, the worker count or the kinds run
    arguments = f"--limits {options.limits}" + (f" --kit {options.kit}" if options.kit else "")
    try:
        characterise(options.limits, options.out, options.work, max(1, options.jobs), kit=options.kit,
                     kinds=options.only, arguments=arguments)
    except (CharacteriseError, spice.SpiceError, ValueError, FileNotFoundError) as error:
        print(f"khn characterise: {error}", file=sys.stderr)
        return 1
    return 0
