"""Engine model of the KHN filter."""

import copy
import functools
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator
from scipy.optimize import brentq

from khn import area, characterise, graph, tables, wiring

DESIGN = Path("design/khn.toml")
LIMITS = Path("signoff/khn.limits.toml")

# Frequency grid of the model's AC response (Hz)
FREQUENCIES = np.logspace(-3, 4, 1401)


class ModelError(ValueError):
    """A sizing or a point that the model cannot answer."""


# Kinds of the integrating capacitor: the kit's MIM capacitor, or an nfet with its gate on G
CAPACITOR_KINDS = ("cap_mim_m3_1", "nfet_01v8")

# Length of the nfet of a MOS capacitor (um), and its drain and source voltage (V), at VSS
MOS_CAPACITOR_L = 8.0
MOS_CAPACITOR_VDS = 0.05


# Corners

Corner = characterise.Corner

# The replica that the drive tables hold: the pfet's W and L, and its count
_REPLICA_DEVICE = next(device for device in characterise.DRIVE_DEVICES if device.name in characterise.REPLICA)
DRAWN_REPLICA = ((_REPLICA_DEVICE.w, _REPLICA_DEVICE.l), len(characterise.REPLICA))


def corners(limits=LIMITS):
    """The specification's corners, by name."""
    try:
        return {corner.name: corner for corner in characterise.limit_corners(limits)}
    except characterise.CharacteriseError as error:
        raise ModelError(str(error)) from None


# Sizing

@dataclass(frozen=True)
class Device:
    w: float
    l: float
    units: int = 1

    @property
    def width(self):
        return self.w * self.units


@dataclass(frozen=True)
class Sizing:
    ib: float
    ibf: float
    input_bias: float
    vcn: float
    vcp_range: tuple
    vout: float
    vbn: dict
    vbp: dict
    vbf: dict
    m1: Device
    output: Device
    follower: Device
    cascode: Device
    source: Device
    capacitor: Device
    pfet: tuple
    nfet: tuple
    tie: str
    sink_p: Device
    divider: Device
    replica: int
    sink_n: Device
    mirror_n: Device
    gains: graph.Gains
    counts: dict = field(default_factory=dict)
    tuning_margin_pct: float = 0.0
    capacitor_kind: str = "cap_mim_m3_1"
    capacitor_place: str = "over"


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ModelError(f"count {name} must be a whole number of units, not {value!r}")
    if value <= 0:
        raise ModelError(f"count {name} must be at least one unit, not {value}")
    return value


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _device(name, entry, units=True):
    if not isinstance(entry, dict):
        raise ModelError(f"{name} must be a table with w and l")
    try:
        w, l = _positive(f"{name}.w", entry["w"]), _positive(f"{name}.l", entry["l"])
    except KeyError as error:
        raise ModelError(f"{name} has no {error.args[0]}") from None
    count = _count(f"{name}.units", entry.get("units", 1)) if units else 1
    return Device(w, l, count)


def load_sizing(path=DESIGN):
    """A sizing from a design file (TOML) or from the engine's sizing (JSON), with each gain made from its unit counts."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"sizing {path} does not exist") from None
    try:
        if path.suffix == ".json":
            data = json.loads(text)
            if not isinstance(data, dict) or not isinstance(data.get("sizing"), dict):
                raise ModelError(f"sizing {path} has no sizing table")
            data = data["sizing"]
        else:
            data = tomllib.loads(text)
    except (tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"sizing {path} cannot be read: {error}") from None
    try:
        return sizing_from(data)
    except KeyError as error:
        raise ModelError(f"sizing {path} has no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        if isinstance(error, ModelError):
            raise
        raise ModelError(f"sizing {path} holds a value of the wrong kind: {error}") from None


def sizing_from(data):
    bias, cell, pair, gains = data["bias"], data["cell"], data["pair"], data["gains"]
    m1 = _device("cell.m1", cell["m1"])

    # Gains from unit counts
    values, signs, counts = {}, {}, {}
    for name in graph.GAINS:
        if name not in gains:
            raise ModelError(f"the sizing has no gain {name}")
        entry = gains[name]
        units = _count(f"gains.{name}.units", entry.get("units"))
        over = _count(f"gains.{name}.over", entry.get("over", m1.units))
        value = units / over
        counts[name] = {"units": units, "over": over}
        if "mirror" in entry:
            mirror = entry["mirror"]
            if not isinstance(mirror, list) or len(mirror) != 2:
                raise ModelError(f"gains.{name}.mirror must be [diode units, copy units]")
            diode, copy = (_count(f"gains.{name}.mirror", unit) for unit in mirror)
            value *= copy / diode
            counts[name]["mirror"] = (diode, copy)
        values[name] = value
        if name in graph.SIGNED:
            sign = entry.get("sign")
            if sign not in (1, -1):
                raise ModelError(f"gains.{name}.sign must be 1 or -1, not {sign!r}")
            signs[f"sign_{name}"] = sign
    try:
        gain_set = graph.Gains(**values, **signs)
    except graph.GraphError as error:
        raise ModelError(str(error)) from None

    vcp_range = tuple(float(v) for v in bias["vcp_range"])
    if len(vcp_range) != 2 or not vcp_range[0] < vcp_range[1]:
        raise ModelError(f"bias.vcp_range must be [low, high], not {bias['vcp_range']!r}")
    margin = data.get("margins", {}).get("tuning_pct", 0.0)
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not 0 <= margin < 100:
        raise ModelError(f"margins.tuning_pct must be a percentage from 0 to 100, not {margin!r}")
    tie = pair.get("tie", "a")
    if tie not in ("a", "vdd"):
        raise ModelError(f"pair.tie must be 'a' or 'vdd', not {tie!r}")
    kind = cell["capacitor"].get("kind", "cap_mim_m3_1")
    if kind not in CAPACITOR_KINDS:
        raise ModelError(f"cell.capacitor.kind must be one of {', '.join(CAPACITOR_KINDS)}, not {kind!r}")
    place = cell["capacitor"].get("place", "over")
    if place not in ("over", "beside"):
        raise ModelError(f"cell.capacitor.place must be 'over' or 'beside', not {place!r}")
    vbp = dict(bias["vbp"])
    vbp["units"] = _count("bias.vbp.units", vbp.get("units", 1))
    return Sizing(
        ib=_positive("bias.ib", bias["ib"]), ibf=_positive("bias.ibf", bias["ibf"]),
        input_bias=_positive("bias.input", bias["input"]),
        vcn=_positive("bias.vcn", bias["vcn"]), vcp_range=vcp_range, vout=_positive("bias.vout", bias["vout"]),
        vbn=dict(bias["vbn"]), vbp=vbp, vbf=dict(bias["vbf"]),
        m1=m1, output=_device("cell.output", cell["output"]), follower=_device("cell.follower", cell["follower"]),
        cascode=_device("cell.cascode", cell["cascode"], units=False),
        source=_device("cell.source", cell["source"]), capacitor=_device("cell.capacitor", cell["capacitor"]),
        pfet=tuple(float(v) for v in pair["pfet"]), nfet=tuple(float(v) for v in pair["nfet"]), tie=tie,
        sink_p=_device("pair.sink_p", pair["sink_p"], units=False),
        divider=_device("pair.divider", pair["divider"]),
        replica=_count("pair.replica", pair["replica"]),
        sink_n=_device("pair.sink_n", pair["sink_n"], units=False),
        mirror_n=_device("pair.mirror_n", pair["mirror_n"], units=False),
        gains=gain_set, counts=counts, tuning_margin_pct=float(margin), capacitor_kind=kind,
        capacitor_place=place)


def gate_units(sizing):
    """Units of the output device whose gates sit on each cell's G, from the groups' counts.

    G1 of LPF-1 carries the a1, HBP, HBPO and HHP groups (HHP twice, for its -2 y1 term), G2 of LPF-2 the a0,
    HLP, HBPO and HHP groups, and G3 of LPF-3 the a1 group of the compensation.
    """
    counts = sizing.counts
    units = {name: counts[name]["units"] for name in graph.GAINS}
    return {"lpf1": units["a1"] + units["hbp"] + units["hbpo"] + 2 * units["hhp"],
            "lpf2": units["a0"] + units["hlp"] + units["hbpo"] + units["hhp"],
            "lpf3": units["a1"]}


def drawn_wiring(folder=None):
    """Wiring capacitance (F) on G of the drawn khn_lpf, from its committed figure."""
    try:
        return wiring.load("khn_lpf", *(() if folder is None else (folder,))).capacitance
    except wiring.WiringError as error:
        raise ModelError(f"no wiring figure of khn_lpf: {error}") from None


@functools.cache
def _drawn_capacitor():
    """MIM units (W, L, units) that khn_lpf draws, from its layout script."""
    try:
        capacitor = area.drawn_lpf().capacitor
    except (area.LayoutScriptError, ValueError) as error:
        raise ModelError(f"the drawn capacitor of khn_lpf cannot be read: {error}") from None
    return capacitor.w, capacitor.l, capacitor.units


def sizing_wiring(sizing, folder=None):
    """Wiring capacitance (F) on G for a sizing, from the drawn cell's figure.

    The part to VSS lies almost whole over the MIM units, so it is scaled with their area; the rest is
    taken as drawn. A MOS capacitor keeps only the rest.
    """
    try:
        figure = wiring.load("khn_lpf", *(() if folder is None else (folder,)))
    except wiring.WiringError as error:
        raise ModelError(f"no wiring figure of khn_lpf: {error}") from None
    to_vss = figure.to.get("VSS", 0.0)
    rest = figure.capacitance - to_vss
    if sizing.capacitor_kind != "cap_mim_m3_1":
        return rest
    w, l, units = _drawn_capacitor()
    c = sizing.capacitor
    return rest + to_vss * (c.w * c.l * c.units) / (w * l * units)


def _root(function, low, high, step, message):
    """The first root of a falling function above low, bracketed by steps and refined by Brent's method.

    The search starts at the first step that the tables can answer. Past that start, a point that a
    table cannot answer ends the search, as the end of the range does.
    """
    value = low
    while True:
        try:
            previous = function(value)
            break
        except tables.TableError as error:
            if value >= high:
                raise ModelError(f"{message} (no point from {low:g} V to {high:g} V inside the tables; "
                                 f"at {high:g} V: {error})") from None
            value = min(value + step, high)
    if previous <= 0:
        raise ModelError(f"{message} (no root above {value:g} V)")
    while value < high:
        upper = min(value + step, high)
        try:
            current = function(upper)
        except tables.TableError as error:
            raise ModelError(f"{message} ({error})") from None
        if current <= 0:
            return brentq(function, value, upper, xtol=1e-10)
        value = upper
    raise ModelError(f"{message} (no root below {high:g} V)")


# Mismatch of RG

@dataclass(frozen=True)
class RgSigma:
    sigma: float
    pair: float
    drive: float
    sp: float
    vcp: float
    note: str


def _drive_weights(divider, divider_units, replica_area, replica_units):
    """Pelgrom weights (1/um2) of the drive's devices whose mismatch reaches one copy's ln RG.

    The VCP sink counts against nothing, because the copies share the VBN diode. Each 16:1 copy counts
    against its diode, and the replica's mean against the pair's pfet, whose own mismatch the pair's
    sigma holds. n and p devices are taken to have the same Pelgrom coefficient.
    """
    sink = next(device for device in characterise.DRIVE_DEVICES if device.name == "XMSP")
    return (1 / (sink.w * sink.l)
            + 2 * (1 + 1 / divider_units) / divider
            + (1 / replica_units) / replica_area)


def rg_sigma(sizing, sp, vcp, folder=None):
    """Sigma of ln RG of one cell at tt: the pair's own, and the drive's scaled from the drawn drive's samples.

    The drawn drive's share is the sampled sigma of khn_prres less the pair's own in quadrature. It is
    scaled by the Pelgrom weights of the sizing's divider unit and replica against the drawn ones. A
    shift or VCP outside the sampled ones is taken at the nearest sampled value, and the note says so.
    """
    try:
        table = tables.MismatchTable.load(folder)
        drives = tables.DriveTable.load("tt", folder)
    except tables.TableError as error:
        raise ModelError(f"no mismatch figures: {error}") from None
    notes = []
    shifts = np.sort(table.pair_sp)
    used_sp = float(np.clip(sp, shifts[0], shifts[-1]))
    if used_sp != sp:
        notes.append(f"the pair's sigma is taken at sp = {used_sp:g} V, not {sp:.3f} V")
    points = np.sort(table.drive_vcp)
    used_vcp = float(np.clip(vcp, points[0], points[-1]))
    if used_vcp != vcp:
        notes.append(f"the drive's sigma is taken at VCP = {used_vcp:g} V, not {vcp:.5g} V")
    try:
        pair = table.pair(sizing.pfet, sizing.nfet, used_sp)
        drawn_sp = drives.shift("p", used_vcp, characterise.MISMATCH_DRIVE_VA, characterise.MISMATCH_DRIVE_IBN)
        nfet, pfet = ((device.w, device.l) for device in characterise.PAIR_DEVICES)
        drawn_pair = table.pair(pfet, nfet, float(np.clip(drawn_sp, shifts[0], shifts[-1])))
        sampled = table.drive(used_vcp)
    except tables.TableError as error:
        raise ModelError(f"no mismatch figures for this sizing: {error}") from None
    drawn_drive = sampled ** 2 - drawn_pair ** 2
    if drawn_drive <= 0:
        raise ModelError(f"the sampled sigma of khn_prres ({sampled:.3f}) is not above the drawn pair's own "
                         f"({drawn_pair:.3f}), so the drive's share cannot be found")
    copy = next(device for device in characterise.DRIVE_DEVICES if device.name == "XMPC")
    diode_units = sum(device.name.startswith("XMPD") for device in characterise.DRIVE_DEVICES)
    (replica_w, replica_l), replica_units = DRAWN_REPLICA
    drawn = _drive_weights(copy.w * copy.l, diode_units, replica_w * replica_l, replica_units)
    own = _drive_weights(sizing.divider.w * sizing.divider.l, sizing.divider.units,
                         sizing.pfet[0] * sizing.pfet[1], sizing.replica)
    drive = math.sqrt(drawn_drive * own / drawn)
    return RgSigma(sigma=math.hypot(pair, drive), pair=pair, drive=drive, sp=sp, vcp=vcp, note="; ".join(notes))


# Device currents

class Devices:
    """The nfet and pfet tables of one corner, with currents of whole devices."""

    def __init__(self, corner, folder=None):
        try:
            self.nfet = tables.DeviceTable.load("nfet", corner, folder)
            self.pfet = tables.DeviceTable.load("pfet", corner, folder)
        except tables.TableError as error:
            raise ModelError(f"corner {corner}: {error}") from None

    def table(self, kind):
        return self.nfet if kind == "nfet" else self.pfet

    def current(self, kind, device, vgs, vds, vsb=0.0):
        """Drain current (A) of a device of width device.width; pfet voltages are magnitudes."""
        return device.width * self.look(kind, "id", device, vgs, vds, vsb)

    def look(self, kind, expression, device, vgs, vds, vsb=0.0):
        """A field or ratio of the table at the device's own unit width."""
        return self.table(kind).look(expression, device.l, vgs=vgs, vds=vds, vsb=vsb, w=device.w)

    def vgs(self, kind, device, current, vds=None, vsb=0.0):
        """The VGS that gives a current, with VDS = VGS for a diode when vds is None."""
        def error(v):
            return math.log(self.current(kind, device, v, v if vds is None else vds, vsb) / current)

        low, high = 0.05, 1.8
        try:
            return brentq(error, low, high, xtol=1e-7)
        except ValueError:
            raise ModelError(f"{kind} W/L {device.width:g}/{device.l:g} cannot carry {current:.3g} A "
                             f"with VGS between {low} and {high} V") from None


# Pseudo-resistor pair

class PairModel:
    """RG of the pair against the pfet's gate shift sp, at a fixed nfet shift and V(A).

    Between table nodes, ln RG falls with sp at the weak-inversion slope 1/(n UT), which the model
    integrates from an anchor shift so that a tuning law follows from RG at one point and the slope.
    """

    def __init__(self, table, pfet, nfet, tie, sn, va, ut):
        self.ut = ut
        current = table._slice(pfet, nfet, tie)
        self.sp = table.sp
        self.vab = table.vab
        for name, axis, value in (("sn", table.sn, sn), ("va", table.va, va)):
            tables._check(axis, name, value)
        point = np.array([[sn, va]])

        # RG at zero across at every sp node, NaN where the table has an unsolved sweep
        self.ln_rg = np.array([self._ln_rg_at(table, pfet, nfet, tie, float(v), sn, va) for v in table.sp])

        # Current against the voltage across, at every sp node
        self.curves = np.array([[float(RegularGridInterpolator((table.sn, table.va), current[k, :, :, j])(point)[0])
                                 for j in range(len(table.vab))] for k in range(len(table.sp))])

    @staticmethod
    def _ln_rg_at(table, pfet, nfet, tie, sp, sn, va):
        try:
            return math.log(table.at(pfet, nfet, tie, sp, sn, va).rg)
        except tables.TableError:
            return math.nan

    def _node(self, sp):
        tables._check(self.sp, "sp", sp)
        k = int(np.clip(np.searchsorted(self.sp, sp) - 1, 0, len(self.sp) - 2))
        if not (np.isfinite(self.ln_rg[k]) and np.isfinite(self.ln_rg[k + 1])):
            raise ModelError(f"the pair table has no solved RG next to sp = {sp:g} V")
        return k

    def slope(self, sp):
        """d ln(1/RG) / d sp at sp, which is 1/(n UT) in weak inversion."""
        k = self._node(sp)
        return -(self.ln_rg[k + 1] - self.ln_rg[k]) / (self.sp[k + 1] - self.sp[k])

    def n_factor(self, sp):
        return 1.0 / (self.slope(sp) * self.ut)

    def _ln_rg_node(self, sp):
        k = self._node(sp)
        fraction = (sp - self.sp[k]) / (self.sp[k + 1] - self.sp[k])
        return self.ln_rg[k] + fraction * (self.ln_rg[k + 1] - self.ln_rg[k])

    def _slope_integral(self, start, end):
        """The integral of the slope from one shift to another."""
        low, high = sorted((start, end))
        edges = [low] + [float(v) for v in self.sp if low < v < high] + [high]
        total = sum(self.slope(0.5 * (a + b)) * (b - a) for a, b in zip(edges[:-1], edges[1:]))
        return total if end >= start else -total

    def rg(self, sp, anchor):
        """RG (ohm) at sp, from RG at the anchor shift and the slope between them."""
        return math.exp(self._ln_rg_node(anchor) - self._slope_integral(anchor, sp))

    def curve(self, sp):
        """Current into B (A) against V(A) - V(B) at sp, as a smooth function."""
        k = self._node(sp)
        fraction = (sp - self.sp[k]) / (self.sp[k + 1] - self.sp[k])
        lower, upper = self.curves[k], self.curves[k + 1]
        if not (np.all(np.isfinite(lower)) and np.all(np.isfinite(upper))):
            raise ModelError(f"the pair table has an unsolved sweep next to sp = {sp:g} V")

        # Blend the two nodes geometrically, because the channel current is exponential in sp
        same = (lower * upper) > 0
        with np.errstate(divide="ignore", invalid="ignore"):
            geometric = np.sign(lower) * np.abs(lower) ** (1 - fraction) * np.abs(upper) ** fraction
        values = np.where(same, geometric, (1 - fraction) * lower + fraction * upper)
        return PchipInterpolator(self.vab, values, extrapolate=False)

    def drop(self, sp):
        """V(A) - V(B) (V) where the pair alone holds B, solved on its own curve."""
        function = self.curve(sp)
        low, high = float(self.vab[0]), float(self.vab[-1])
        if function(low) * function(high) > 0:
            raise ModelError(f"the pair holds B beyond {low * 1e3:g} to {high * 1e3:g} mV across, outside its table")
        return brentq(lambda v: float(function(v)), low, high, xtol=1e-9)


# Cell operating point

@dataclass
class Bias:
    vbn: float
    vbp: float
    vbf: float
    nbf: float


@dataclass
class CellPoint:
    corner: str
    vdd: float
    vcp: float
    ibf: float
    x: float
    y: float
    g: float
    oc: float
    i_m1: float
    i_out: float
    sp: float
    sn: float
    rg: float
    c: float
    c_parasitic: float
    c_gate: float
    c_wiring: float
    gate_units: int
    psi: float
    n_factor: float
    sink_p: float
    divider_p: float
    mirror_n: float
    follower_n: float
    i_t: float
    leak_gp: float
    i_y: float
    pole_y: float
    pole_x: float
    gain: float

    @property
    def dc_error(self):
        """I(OUT) over M1's current, less the count ratio, as a fraction."""
        return self.i_out / self.i_m1 - 1.0

    @property
    def idd(self):
        return self.ibf + self.sink_p + self.divider_p + self.mirror_n + self.follower_n

    @property
    def f_cell(self):
        return self.psi / (2 * math.pi)


class CellModel:
    """khn_lpf at one corner: bias, operating point, RG, C and psi against VCP.

    gate_units is the number of output units on G (by default the cell's own output group, as the cell
    bench has it), and wiring the wiring capacitance on G (by default that of the drawn cell; 0 for a
    schematic netlist).
    """

    def __init__(self, sizing, corner, folder=None, vdd=None, gate_units=None, wiring=None):
        self.sizing = sizing
        self.corner = corner
        self.vdd = corner.vdd if vdd is None else vdd
        self.gate_units = sizing.output.units if gate_units is None else _count("gate units", gate_units)
        if wiring is None:
            wiring = sizing_wiring(sizing)
        if isinstance(wiring, bool) or not isinstance(wiring, (int, float)) or not 0 <= wiring < 1e-9:
            raise ModelError(f"the wiring capacitance on G must be between 0 and 1 nF, not {wiring!r}")
        self.wiring = float(wiring)
        self.devices = Devices(corner.name, folder)
        try:
            self.pairs = tables.PairTable.load(corner.name, folder)
            self.drives = tables.DriveTable.load(corner.name, folder)
            self.capacitors = tables.CapacitorTable.load(corner.name, folder)
            self.junctions = tables.JunctionTable.load(corner.name, folder)
        except tables.TableError as error:
            raise ModelError(f"corner {corner.name}: {error}") from None
        self.bias = self._bias()

    def _bias(self):
        s = self.sizing
        vbn = self.devices.vgs("nfet", Device(s.vbn["w"], s.vbn["l"]), s.vbn["current"])
        vbp = self.devices.vgs("pfet", Device(s.vbp["w"], s.vbp["l"], s.vbp.get("units", 1)), s.vbp["current"])
        upper, lower = Device(*s.vbf["upper"]), Device(*s.vbf["lower"])
        nbf = self.devices.vgs("nfet", lower, s.vbf["current"])
        vgs_upper = self.devices.vgs("nfet", upper, s.vbf["current"], vsb=nbf)
        return Bias(vbn=vbn, vbp=vbp, vbf=nbf + vgs_upper, nbf=nbf)

    def source_current(self, y):
        """Ibf from the pMOS source into Y."""
        return self.devices.current("pfet", self.sizing.source, self.bias.vbp, self.vdd - y)

    @functools.lru_cache(maxsize=8)
    def solve_xy(self, current_in=0.0):
        """X and Y of the FVF with a current into X, and Ibf."""
        s, devices, vbf = self.sizing, self.devices, self.bias.vbf

        def y_of(x):
            ibf = None
            y = 0.8
            for _ in range(50):
                ibf = self.source_current(y)
                target = ibf + current_in
                if target <= 0:
                    raise ModelError(f"M1 would carry {target:.3g} A")
                new = devices.vgs("nfet", s.m1, target, vds=x)
                if abs(new - y) < 1e-9:
                    break
                y = new
            return y, ibf

        def follower_error(x):
            # M1 cannot carry Ibf at a VDS this low, so the search steps on
            try:
                y, ibf = y_of(x)
            except ModelError as error:
                raise tables.TableError(str(error)) from None
            if y - x < 0.05:
                return -50.0
            return math.log(devices.current("nfet", s.follower, vbf - x, y - x, x) / ibf)

        x = _root(follower_error, 0.06, vbf - 0.05, 0.02,
                  f"corner {self.corner.name}: the FVF has no operating point with VBF = {vbf:.3f} V")
        y, ibf = y_of(x)
        return x, y, ibf

    def output(self, g, vout, units=None):
        """Output group current and its drain node oc, cascoded by a gate at VBF."""
        s, devices, vbf = self.sizing, self.devices, self.bias.vbf
        group = Device(s.output.w, s.output.l, units or s.output.units)
        cascode = Device(s.cascode.w, s.cascode.l, units or s.output.units)

        def error(oc):
            return math.log(devices.current("nfet", cascode, vbf - oc, vout - oc, oc)
                            / devices.current("nfet", group, g, oc))
        oc = _root(error, 0.051, min(vout, vbf) - 0.051, 0.02,
                   f"corner {self.corner.name}: the output cascode has no operating point into {vout:g} V")
        return devices.current("nfet", group, g, oc), oc

    def pair_model(self, y):
        sn = self.shift_n(y)
        s = self.sizing
        try:
            return PairModel(self.pairs, s.pfet, s.nfet, s.tie, sn, y, self.corner.ut), sn
        except tables.TableError as error:
            raise ModelError(f"corner {self.corner.name}: {error}") from None

    def pair_drop(self, vcp, va, tie=None):
        """V(A) - V(B) (V) of the pair alone with A held at va, B loaded by nothing else."""
        s = self.sizing
        sn = self.shift_n(va)
        sp = self.shift_p(vcp, va)
        try:
            pair = PairModel(self.pairs, s.pfet, s.nfet, tie or s.tie, sn, va, self.corner.ut)
        except tables.TableError as error:
            raise ModelError(f"corner {self.corner.name}: {error}") from None
        return pair.drop(sp)

    def shift_p(self, vcp, y):
        """V(A) - V(GP) that the replica drive sets at a VCP and Y.

        The drive table holds the drawn replica. A replica of another pfet, or of another count, carries
        the same channel current, and its source-gate voltage moves by the difference of the two
        replicas' VSG at that current, from the device tables.
        """
        try:
            sp = self.drives.shift("p", vcp, y, self.sizing.vbn["current"])
        except tables.TableError as error:
            raise ModelError(f"corner {self.corner.name}: VCP = {vcp:g} V: {error}") from None
        s = self.sizing
        if (tuple(s.pfet), s.replica) == DRAWN_REPLICA:
            return sp
        current = self.drive_current("i_replica", y, vcp)
        (w, l), units = DRAWN_REPLICA
        drawn = self.diode_vgs("pfet", w, l, current / units)
        return sp + self.diode_vgs("pfet", *s.pfet, current / s.replica) - drawn

    @functools.lru_cache(maxsize=8)
    def _diode_curve(self, kind, w, l):
        volts = np.arange(0.05, 1.4, 0.005)
        return volts, np.log([self.devices.current(kind, Device(w, l), float(v), float(v)) for v in volts])

    def diode_vgs(self, kind, w, l, current):
        """VGS (V) of one diode-connected device of W/L at a current, on a 5 mV grid of the device table."""
        volts, log_current = self._diode_curve(kind, float(w), float(l))
        value = math.log(current)
        if not (log_current[0] <= value <= log_current[-1] and np.all(np.diff(log_current) > 0)):
            raise ModelError(f"{kind} W/L {w:g}/{l:g} as a diode cannot carry {current:.3g} A "
                             f"with VGS from {volts[0]:g} to {volts[-1]:g} V")
        return float(np.interp(value, log_current, volts))

    def shift_n(self, y):
        """V(GN) - V(A) that the VCN drive sets at Y."""
        try:
            return self.drives.shift("n", self.sizing.vcn, y, self.sizing.vbn["current"])
        except tables.TableError as error:
            raise ModelError(f"corner {self.corner.name}: VCN = {self.sizing.vcn:g} V: {error}") from None

    def drive_current(self, name, y, vcp=None):
        """A current of the drive table at Y, against VCP for the p side or at the design's VCN."""
        vc = self.sizing.vcn if vcp is None else vcp
        try:
            return self.drives.current(name, vc, y, self.sizing.vbn["current"])
        except tables.TableError as error:
            raise ModelError(f"corner {self.corner.name}: {name} at {vc:g} V: {error}") from None

    def anchor(self, y):
        """The tuning law's anchor, the pfet shift at the low end of the VCP range."""
        return self.shift_p(self.sizing.vcp_range[0], y)

    def point(self, vcp, vout=None, gate_units=None):
        """The operating point at a VCP, with gate_units output units on G (by default the model's own)."""
        s, devices = self.sizing, self.devices
        vout = s.vout if vout is None else vout
        units = self.gate_units if gate_units is None else _count("gate units", gate_units)
        x, y, ibf = self.solve_xy()
        i_m1 = devices.current("nfet", s.m1, y, x)
        pair, sn = self.pair_model(y)
        sp = self.shift_p(vcp, y)
        rg = pair.rg(sp, self.anchor(y))
        n_factor = pair.n_factor(sp)

        # G sits at Y less the drop that the junctions at G drive through RG
        g = y - pair.drop(sp)
        i_out, oc = self.output(g, vout)

        # C at G: the capacitor, the gates of every output unit on G and the wiring
        c = self.capacitance(g)
        c_gate = units * s.output.w * devices.look("nfet", "cgg", s.output, g, oc)
        psi = 1.0 / (rg * (c + c_gate + self.wiring))

        # Poles at Y and X from the parasitic capacitance there
        gm1 = s.m1.width * devices.look("nfet", "gm", s.m1, y, x)
        gmf = s.follower.width * devices.look("nfet", "gm", s.follower, self.bias.vbf - x, y - x, x)
        c_y = (s.m1.width * devices.look("nfet", "cgg", s.m1, y, x)
               + s.follower.width * devices.look("nfet", "cgd", s.follower, self.bias.vbf - x, y - x, x)
               + s.source.width * devices.look("pfet", "cgd", s.source, self.bias.vbp, self.vdd - y))
        c_x = (s.follower.width * devices.look("nfet", "cgs", s.follower, self.bias.vbf - x, y - x, x)
               + s.m1.width * devices.look("nfet", "cgd", s.m1, y, x))
        gm_out = s.output.width * devices.look("nfet", "gm", s.output, g, oc)

        # Currents of the pair's drive
        drive = self.drive_currents(vcp, y)

        return CellPoint(
            corner=self.corner.name, vdd=self.vdd, vcp=vcp, ibf=ibf, x=x, y=y, g=g, oc=oc, i_m1=i_m1, i_out=i_out,
            sp=sp, sn=sn, rg=rg, c=c, c_parasitic=c_gate + self.wiring, c_gate=c_gate, c_wiring=self.wiring,
            gate_units=units, psi=psi, n_factor=n_factor,
            **drive,
            pole_y=gm1 / c_y, pole_x=gmf / c_x, gain=gm_out / gm1)

    def capacitance(self, g):
        """C (F) of the integrating capacitor at this corner, with G at g for a MOS capacitor."""
        s = self.sizing
        if s.capacitor_kind == "nfet_01v8":
            device = Device(s.capacitor.w, s.capacitor.l, s.capacitor.units)
            return device.width * self.devices.look("nfet", "cgg", device, g, MOS_CAPACITOR_VDS)
        try:
            return self.capacitors.capacitance(s.capacitor.w, s.capacitor.l, s.capacitor.units)
        except tables.TableError as error:
            raise ModelError(f"corner {self.corner.name}: {error}") from None

    def drive_currents(self, vcp, y):
        """Branch currents of the drive from VDD, and I_t, the leak at GP and the current from Y (A)."""
        return {
            "sink_p": self.drive_current("i_sink", y, vcp),
            "divider_p": self.drive_current("i_divider", y, vcp),
            "mirror_n": self.drive_current("i_sink_n", y),
            "follower_n": self.drive_current("i_follower_n", y),
            "i_t": self.drive_current("i_t", y, vcp),
            "leak_gp": self.drive_current("leak_gp", y, vcp),
            "i_y": self.drive_current("i_y", y, vcp),
        }

    def transfer(self, point, frequencies=FREQUENCIES):
        """The cell's small-signal transfer from X to its output, at frequencies in Hz."""
        jw = 2j * math.pi * np.asarray(frequencies, dtype=float)
        return point.gain * point.psi / (jw + point.psi) / (1 + jw / point.pole_y) / (1 + jw / point.pole_x)

    def corner_hz(self, point):
        """The -3 dB frequency (Hz) of the cell's transfer at a point, as the lpf bench measures it."""
        dc = abs(self.transfer(point, [0.0])[0])

        def excess(frequency):
            return abs(self.transfer(point, [frequency])[0]) / dc - math.sqrt(0.5)

        return brentq(excess, point.f_cell / 10, point.f_cell * 10, xtol=1e-9)


# Filter predictions

def _interval(low, high, function, target):
    """The VCP in [low, high] at which a monotonic function of VCP reaches target, by bisection on its log."""
    a, b = function(low), function(high)
    if (a - target) * (b - target) > 0:
        return None
    return brentq(lambda v: math.log(function(v) / target), low, high, xtol=1e-5)


class FilterModel:
    """The filter's signal-flow graph with table-modelled cells at one corner.

    LPF-1 and LPF-2 are the same cell with their own gate loads on G (by default the sizing's, see
    gate_units), so psi1 and psi2 differ. wiring is the wiring capacitance on each G, by default that of
    the drawn cell.
    """

    CELLS = ("lpf1", "lpf2", "lpf3")

    def __init__(self, sizing, corner, folder=None, vdd=None, loads=None, wiring=None):
        self.sizing = sizing
        self.cell = CellModel(sizing, corner, folder, vdd, wiring=wiring)
        units = gate_units(sizing)
        if loads is not None:
            if set(loads) != set(self.CELLS):
                raise ModelError(f"give the gate units of {', '.join(self.CELLS)}, not {', '.join(map(str, loads))}")
            units = {name: _count(f"gate units of {name}", loads[name]) for name in self.CELLS}
        self.loads = units

    @functools.lru_cache(maxsize=192)
    def point(self, vcp, cell="lpf1"):
        """The operating point of one cell at a VCP, with its own gate load on G."""
        if cell not in self.loads:
            raise ModelError(f"the filter has no cell {cell!r}, only {', '.join(self.CELLS)}")
        return self.cell.point(vcp, gate_units=self.loads[cell])

    def response(self, vcp, frequencies=FREQUENCIES):
        first = self.cell.transfer(self.point(vcp, "lpf1"), frequencies)
        second = self.cell.transfer(self.point(vcp, "lpf2"), frequencies)
        return graph.response(self.sizing.gains, first, second)

    def f0_q(self, vcp):
        """f0 and Q as the benches define them, on a grid of three decades either side of the cells' corners."""
        centre = math.sqrt(self.point(vcp, "lpf1").f_cell * self.point(vcp, "lpf2").f_cell)
        frequencies = centre * np.logspace(-3, 3, 1201)
        lp = self.response(vcp, frequencies)["lp"]
        try:
            return graph.f0_and_q(frequencies, lp)
        except graph.GraphError as error:
            raise ModelError(f"corner {self.cell.corner.name}, VCP = {vcp:g} V: {error}") from None

    def f0(self, vcp):
        return self.f0_q(vcp)[0]

    def vcp_for(self, f0, window=None):
        """The VCP that gives f0, inside the datasheet range or another window, or None."""
        low, high = window or self.sizing.vcp_range
        return _interval(low, high, self.f0, f0)


# Distortion

HARMONICS = 10
SAMPLES_PER_PERIOD = 400


class LargeSignalCell:
    """One cell for large signals: Y from M1's current, G from the pair's current into C, output from G."""

    # Y span around the operating point over which the pair is tabulated (V)
    SPAN = 0.08
    STEPS = 17

    def __init__(self, cell, vcp, gate_units=None):
        self.cell = cell
        s, devices = cell.sizing, cell.devices
        point = cell.point(vcp, gate_units=gate_units)
        self.point = point
        self.ibf = point.i_m1
        self.c = point.c + point.c_parasitic

        # M1 current against Y, and the output group's current against G
        volts = np.linspace(point.y - 0.25, point.y + 0.25, 501)
        self.m1_volts = volts
        self.m1_log = np.log([devices.current("nfet", s.m1, v, point.x) for v in volts])
        self.out_volts = volts
        self.out_current = np.array([devices.current("nfet", s.output, v, point.oc) for v in volts])
        self.out_zero = float(np.interp(point.g, volts, self.out_current))

        # Pair current against V(A) - V(B) at Y values around the point
        self.y_grid = np.linspace(point.y - self.SPAN, point.y + self.SPAN, self.STEPS)
        self.curves = []
        for y in self.y_grid:
            pair, _ = cell.pair_model(float(y))
            self.curves.append(pair.curve(cell.shift_p(vcp, float(y))))
        self.vab_limit = float(cell.pairs.vab[-1])

    def loaded(self, gate_units):
        """The same cell with another gate load on G, which changes only its C."""
        other = copy.copy(self)
        other.point = self.cell.point(self.point.vcp, gate_units=gate_units)
        other.c = other.point.c + other.point.c_parasitic
        return other

    def y_of(self, current):
        if current <= 0:
            raise ModelError(f"M1's current falls to {current:.3g} A, so the cell is cut off")
        value = math.log(current)
        if not self.m1_log[0] <= value <= self.m1_log[-1]:
            raise ModelError(f"M1's current {current:.3g} A is outside the modelled swing of Y")
        return float(np.interp(value, self.m1_log, self.m1_volts))

    def pair_current(self, y, g):
        """Current into G (A)."""
        across = y - g
        if abs(across) > self.vab_limit:
            raise ModelError(f"the voltage across RG leaves the pair table's {self.vab_limit * 1e3:g} mV")
        position = (y - self.y_grid[0]) / (self.y_grid[1] - self.y_grid[0])
        if not 0 <= position <= self.STEPS - 1:
            raise ModelError(f"Y = {y:.4f} V is outside the modelled swing of Y")
        k = min(int(position), self.STEPS - 2)
        fraction = position - k
        return float((1 - fraction) * self.curves[k](across) + fraction * self.curves[k + 1](across))

    def output(self, g):
        """Output current less its bias (A), at the unit gain of the cell."""
        return float(np.interp(g, self.out_volts, self.out_current)) - self.out_zero


def _harmonics(samples, count=HARMONICS):
    """Amplitude of each harmonic 1..count of a whole number of periods, sampled uniformly."""
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    return np.abs(spectrum[1:count + 1])


def _periodic(rhs, start, frequency, periods, record):
    """Integrate the cells' G values and sample the last periods uniformly."""
    from scipy.integrate import solve_ivp

    period = 1.0 / frequency
    end = periods * period
    times = np.linspace(end - record * period, end, record * SAMPLES_PER_PERIOD, endpoint=False)
    solution = solve_ivp(rhs, (0.0, end), start, method="LSODA", t_eval=times, rtol=1e-9, atol=1e-12,
                         max_step=period / 100)
    if not solution.success:
        raise ModelError(f"the large-signal model did not integrate: {solution.message}")
    return solution.t, solution.y


def cell_thd(cell, vcp, modulation, frequency=5.0, periods=8, record=2):
    """THD, second and third harmonic (%) of one cell driven with modulation * Ibf at a frequency."""
    large = LargeSignalCell(cell, vcp)
    amplitude = modulation * large.ibf
    w = 2 * math.pi * frequency

    def rhs(t, state):
        y = large.y_of(large.ibf + amplitude * math.sin(w * t))
        return [large.pair_current(y, state[0]) / large.c]

    _, states = _periodic(rhs, [large.point.g], frequency, periods, record)
    output = np.array([large.output(g) for g in states[0]])
    harmonics = _harmonics(output.reshape(record, -1).ravel(), HARMONICS * record)[record - 1::record]
    return _distortion(harmonics)


def _distortion(harmonics):
    fundamental = harmonics[0]
    if fundamental <= 0:
        raise ModelError("the output has no fundamental")
    return {"thd_pct": 100 * math.sqrt(float(np.sum(harmonics[1:] ** 2))) / fundamental,
            "h2_pct": 100 * harmonics[1] / fundamental, "h3_pct": 100 * harmonics[2] / fundamental}


def filter_thd(model, vcp, amplitude, frequency, output, periods=8, record=2):
    """THD (%) of one output of the two-cell graph with ideal mirrors, for IN = amplitude sin(2 pi f t)."""
    gains = model.sizing.gains
    first = LargeSignalCell(model.cell, vcp, model.loads["lpf1"])
    second = first.loaded(model.loads["lpf2"])
    w = 2 * math.pi * frequency
    peak = {"across_mv": 0.0}

    def currents(t, state):
        y1 = first.output(state[0])
        y2 = second.output(state[1])
        u = gains.h * amplitude * math.sin(w * t) + gains.sign_a1 * gains.a1 * y1 + gains.sign_a0 * gains.a0 * y2
        v = gains.sign_hbp * gains.hbp * y1
        return u, v, y1, y2

    def rhs(t, state):
        u, v, _, _ = currents(t, state)
        y_first = first.y_of(first.ibf + u)
        y_second = second.y_of(second.ibf + v)
        peak["across_mv"] = max(peak["across_mv"], 1e3 * abs(y_first - state[0]), 1e3 * abs(y_second - state[1]))
        return [first.pair_current(y_first, state[0]) / first.c, second.pair_current(y_second, state[1]) / second.c]

    times, states = _periodic(rhs, [first.point.g, second.point.g], frequency, periods, record)
    signals = {"lp": [], "bp": [], "hp": []}
    for t, g1, g2 in zip(times, states[0], states[1]):
        u, _, y1, y2 = currents(t, (g1, g2))
        signals["lp"].append(gains.sign_hbp * gains.hlp * y2)
        signals["bp"].append(gains.hbpo * (y1 - gains.sign_hbp * y2 / gains.hbp))
        signals["hp"].append(gains.hhp * (u - 2 * y1 + gains.sign_hbp * y2 / gains.hbp))
    samples = np.array(signals[output])
    harmonics = _harmonics(samples, HARMONICS * record)[record - 1::record]
    result = _distortion(harmonics)
    result["across_mv"] = peak["across_mv"]
    return result
