"""Supply branches of khn_lpf against ngspice"""

import logging
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from khn import model, spice

sys.path.insert(0, str(Path(__file__).resolve().parent))
import proof_benches as benches  # noqa: E402

log = logging.getLogger(__name__)

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "khn.toml"
LIMITS = ROOT / "signoff" / "khn.limits.toml"
CASE = "supply_branches.sp"
NETLIST = benches.LPF_NETLIST
CELL = "khn_lpf"
INSTANCE = "xdut"
SUPPLY = "VDD"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
TIMEOUT = 300
GMIN_LIMIT = 1e-15

# Each term of CellPoint.idd, the node of the cell that VDD feeds through it, and its tolerance.
# The drive's branches come from the drive tables, which hold ngspice runs of the same devices at V(A) = Y,
# and the divider branch read from I_t instead lies 14 to 17 times low.
BRANCHES = {
    "ibf": ("Y", 0.02),
    "sink_p": ("PD", 0.02),
    "divider_p": ("ND", 0.02),
    "mirror_n": ("PB", 0.02),
    "follower_n": ("GN", 0.02),
}

# VCP of each corner (V): both ends of the datasheet range and a point inside it
POINTS = {
    "ss_cold": (0.035, 0.06, 0.1),
    "tt": (0.035, 0.06, 0.1),
    "ff_hot": (0.035, 0.08, 0.1),
}

# Branches that miss their tolerance and stay listed, with the reason
KNOWN_MISSES = {}

# The junction leaks of the cell run in no branch
UNACCOUNTED_LIMIT = 1e-10


class NetlistError(ValueError):
    """A netlist whose supply branches cannot be followed."""


class BranchError(AssertionError):
    """An operating point whose branches cannot be compared."""


@dataclass(frozen=True)
class Transistor:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def vector(self):
        return f"{INSTANCE}.{self.path}.m{self.model}".lower()


# Netlist

def _statements(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a line to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _terminals(words):
    """The words after an element's name, up to its first parameter."""
    terminals = []
    for word in words[1:]:
        if "=" in word:
            break
        terminals.append(word)
    return terminals


def read_subcircuits(text):
    """Each .subckt of a netlist as (ports, element lines), by upper-case name."""
    subcircuits, name = {}, None
    for line in _statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f".subckt {words[1]} opens inside .subckt {name}")
            name = words[1].upper()
            ports = [word.upper() for word in _terminals(words[1:])]
            elements = []
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends without .subckt")
            if subcircuits.setdefault(name, (ports, elements)) != (ports, elements):
                raise NetlistError(f"the netlist holds two different .subckt {name}")
            name = None
        elif name is not None and not keyword.startswith("."):
            elements.append(words)
    if name is not None:
        raise NetlistError(f".subckt {name} has no .ends")
    return subcircuits


def transistors(subcircuits, cell=CELL):
    """The cell's MOSFETs, with nodes named as the cell sees them (Y, XRG.GP).

    Any other element on the supply is refused, because ngspice gives no [id] for it.
    """
    if cell.upper() not in subcircuits:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    ports, _ = subcircuits[cell.upper()]
    if SUPPLY not in ports:
        raise NetlistError(f".subckt {cell} has no port {SUPPLY}")
    found = []

    def walk(name, nodes, prefix):
        for words in subcircuits[name][1]:
            instance = words[0].upper()
            terminals = _terminals(words)
            reference = terminals.pop().lower() if instance.startswith("X") and terminals else ""
            connections = [nodes.get(node.upper(), prefix + node.upper()) for node in terminals]
            if reference in (NFET, PFET):
                if len(connections) != 4:
                    raise NetlistError(f"{prefix}{instance} has {len(connections)} terminals, not 4")
                found.append(Transistor(prefix + instance, reference, *connections))
            elif reference.upper() in subcircuits:
                inner = subcircuits[reference.upper()][0]
                if len(inner) != len(connections):
                    raise NetlistError(f"{prefix}{instance} joins {len(connections)} nodes to the "
                                       f"{len(inner)} ports of {reference}")
                walk(reference.upper(), dict(zip(inner, connections)), f"{prefix}{instance}.")
            elif SUPPLY in connections:
                raise NetlistError(f"{prefix}{instance} is on {SUPPLY} and is no {NFET} or {PFET}")

    walk(cell.upper(), {port: port for port in ports}, "")
    return found


def supply_branches(devices):
    """The devices that carry current from the supply, by the node at their other channel terminal.

    Each entry is (device, sign), where sign times [id] is the current from the supply into that node.
    ngspice's [id] flows into the drain of an nfet and out of the drain of a pfet.
    """
    branches = {}
    for device in devices:
        if device.drain == SUPPLY and device.source == SUPPLY:
            continue
        if device.drain == SUPPLY:
            node, sign = device.source, 1 if device.model == NFET else -1
        elif device.source == SUPPLY:
            node, sign = device.drain, 1 if device.model == PFET else -1
        else:
            continue
        branches.setdefault(node, []).append((device, sign))
    return branches


def branch_nodes(branches, table=BRANCHES):
    """The netlist node of each model branch; every node that the supply feeds must have a branch."""
    by_leaf = {}
    for node in branches:
        by_leaf.setdefault(node.rsplit(".", 1)[-1], []).append(node)
    nodes = {}
    for name, (leaf, _) in table.items():
        matches = by_leaf.get(leaf.upper(), [])
        if not matches:
            raise NetlistError(f"no device carries current from {SUPPLY} into {leaf}, the node of branch {name}")
        if len(matches) > 1:
            raise NetlistError(f"branch {name}: {SUPPLY} feeds {len(matches)} nodes named {leaf}, "
                               + " and ".join(matches))
        nodes[name] = matches[0]
    unnamed = sorted(set(branches) - set(nodes.values()))
    if unnamed:
        raise NetlistError(f"{SUPPLY} feeds " + ", ".join(
            f"{node} through {' and '.join(device.path for device, _ in branches[node])}" for node in unnamed)
            + ", which no model branch names")
    return nodes


def netlist_branches(netlist=NETLIST):
    """The supply branches of the cell in a netlist, and the node of each model branch."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} does not exist, make netlists writes it")
    branches = supply_branches(transistors(read_subcircuits(netlist.read_text())))
    return branches, branch_nodes(branches)


# Bench

def checked_options(config=benches.CONFIG):
    """The sign-off's [spice] options, which must set reltol, abstol and vntol and hold gmin at 1e-15 or below."""
    options = benches.simulator_options(config=config)
    values = dict(field.lower().partition("=")[::2] for field in options.split())
    missing = [name for name in ("gmin", "reltol", "abstol", "vntol") if name not in values]
    if missing:
        raise spice.SpiceError(f"[spice] options set no {', '.join(missing)}: {options!r}")
    if not float(values["gmin"]) <= GMIN_LIMIT:
        raise spice.SpiceError(f"[spice] options hold gmin at {values['gmin']}, above {GMIN_LIMIT:g}")
    return options


def _devices(branches):
    return [device for node in branches for device, _ in branches[node]]


def read_points(figures, vcps, branches, vcn=0.3):
    """The whole supply current, each branch's current (A) and G's settling at each VCP."""
    devices = _devices(branches)
    if "vcn_v" not in figures:
        raise spice.MissingFigure("ngspice printed no vcn_v")
    if abs(figures["vcn_v"] - vcn) > 1e-9:
        raise spice.SpiceError(f"the supply branch run held VCN at {figures['vcn_v']} V, not {vcn} V")
    points = {}
    for k, vcp in enumerate(vcps, start=1):
        prefix = f"p{k}_"
        names = [f"{prefix}vcp_v", f"{prefix}g_settle_mv", f"{prefix}idd_a"]
        names += [f"{prefix}d{n}_a" for n in range(1, len(devices) + 1)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise spice.MissingFigure(f"supply branch point {k}: ngspice printed no {', '.join(missing)}")
        if abs(figures[f"{prefix}vcp_v"] - vcp) > 1e-9:
            raise spice.SpiceError(f"supply branch point {k} ran at VCP = {figures[prefix + 'vcp_v']} V, "
                                   f"not {vcp} V")
        currents = {device.path: figures[f"{prefix}d{n}_a"] for n, device in enumerate(devices, start=1)}
        points[vcp] = {
            "g_settle_mv": figures[f"{prefix}g_settle_mv"],
            "idd": figures[f"{prefix}idd_a"],
            "branches": {node: sum(sign * currents[device.path] for device, sign in entries)
                         for node, entries in branches.items()},
        }
    return points


def run_branches(corner, vcps, branches, folder, vcn=0.3):
    """ngspice's supply branches of one khn_lpf at each VCP, in one session."""
    corner = benches.corner_entry(corner)
    devices = _devices(branches)
    values = {
        "vcp_list": vcps, "point_list": tuple(range(1, len(vcps) + 1)), "vcp_lo": min(vcps), "vcn_run": vcn,
        "device_list": "( " + " ".join(device.vector for device in devices) + " )",
        "index_list": tuple(range(1, len(devices) + 1)),
    }
    text = benches.set_lines((benches.CASES / CASE).read_text(), **values)
    deck = spice.build_deck(text, [NETLIST], corner=corner.process, temp=corner.temp, vdd=corner.vdd,
                            res=corner.res, cap=corner.cap)
    title, _, body = deck.partition("\n")
    deck = f"{title}\n.option {checked_options()}\n{body}"
    log.info(f"{CASE} at {corner.name}, VCP {', '.join(f'{vcp:g}' for vcp in vcps)} V, "
             f"{len(devices)} devices on {SUPPLY}")
    start = time.monotonic()
    figures = spice.run(deck, TIMEOUT, folder)
    log.info(f"{CASE} at {corner.name} took {time.monotonic() - start:.1f} s")
    return read_points(figures, vcps, branches, vcn)


# Judgement

def check_point(point):
    """Refuse a point whose G is unsettled or whose branches leave supply current unaccounted for."""
    if not point["g_settle_mv"] <= benches.SETTLE_LIMIT_MV:
        raise BranchError(f"G is unsettled, {point['g_settle_mv']:.3g} mV from Y")
    unaccounted = point["idd"] - sum(point["branches"].values())
    if not abs(unaccounted) <= UNACCOUNTED_LIMIT:
        raise BranchError(f"{unaccounted:.4g} A of the {point['idd']:.6g} A from {SUPPLY} runs in no branch")
    return unaccounted


def compare(predicted, measured, table=BRANCHES):
    """Rows of (branch, predicted, measured, ratio, met) for each branch of the table."""
    rows = []
    for name, (_, tolerance) in table.items():
        guess, value = predicted[name], measured[name]
        ratio = guess / value if value > 0 else math.inf
        rows.append((name, guess, value, ratio, math.isfinite(ratio) and abs(ratio - 1) <= tolerance))
    return rows


def model_branches(cell, vcp):
    """The model's branch currents (A) at a VCP; together they must make the cell's idd."""
    point = cell.point(vcp)
    branches = {name: getattr(point, name) for name in BRANCHES}
    if abs(sum(branches.values()) - point.idd) > 1e-9 * point.idd:
        raise BranchError(f"the branches {', '.join(BRANCHES)} make {sum(branches.values()):.6g} A, "
                          f"and CellPoint.idd is {point.idd:.6g} A")
    return branches


# Against ngspice

@pytest.fixture(scope="module")
def netlist():
    branches, nodes = netlist_branches()
    for name, node in nodes.items():
        devices = " and ".join(device.path for device, _ in branches[node])
        log.info(f"branch {name} feeds {node} through {devices}")
    return branches, nodes


@pytest.mark.parametrize("corner", POINTS)
def test_supply_branches_match_ngspice(corner, netlist, tmp_path):
    branches, nodes = netlist
    sizing = model.load_sizing(SIZING)
    cell = model.CellModel(sizing, model.corners(LIMITS)[corner])
    points = run_branches(corner, POINTS[corner], branches, tmp_path, sizing.vcn)

    misses = []
    for vcp, point in points.items():
        unaccounted = check_point(point)
        log.info(f"{corner} VCP {vcp:g} V: {1e6 * point['idd']:.5f} uA from {SUPPLY}, {unaccounted:.3g} A in no "
                 f"branch, G {point['g_settle_mv']:.3g} mV from Y")
        measured = {name: point["branches"][node] for name, node in nodes.items()}
        for name, guess, value, ratio, met in compare(model_branches(cell, vcp), measured):
            log.info(f"  {name:<11} {nodes[name]:<7} model {guess:.5e} A, ngspice {value:.5e} A, "
                     f"{100 * (ratio - 1):+.3f} %" + ("" if met else ", miss"))
            if met:
                continue
            line = (f"{name} miss at {corner} VCP {vcp:g} V: model {guess:.5e} A, ngspice {value:.5e} A "
                    f"({100 * (ratio - 1):+.2f} %, tolerance {BRANCHES[name][1]:.0%})")
            key = f"{name} {corner} {vcp:g}"
            if key in KNOWN_MISSES:
                log.info(f"listed {line}: {KNOWN_MISSES[key]}")
            else:
                misses.append(line)
    for line in misses:
        print(line)
    assert not misses, "; ".join(misses)


def test_netlist_names_every_supply_branch(netlist):
    branches, nodes = netlist
    assert set(nodes) == set(BRANCHES)
    assert set(nodes.values()) == set(branches)


def test_a_device_that_ngspice_does_not_know_fails(netlist, tmp_path):
    branches, nodes = netlist
    ghost = Transistor("XRG.XGHOST", PFET, "PD", "PD", SUPPLY, SUPPLY)
    node = nodes["sink_p"]
    branches = dict(branches, **{node: branches[node] + [(ghost, 1)]})
    log.info(f"running ngspice with {ghost.vector}, which the netlist does not hold")
    with pytest.raises(spice.SpiceError, match="errors"):
        run_branches("tt", (0.06,), branches, tmp_path)


# Parsing and judgement

CELL_TEXT = """** test cell
.subckt khn_lpf X OUT VBF VBP VCP VCN VBN VDD VSS
XMBA Y VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1 m=1
XMBB Y VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XRG Y G VCP VCN VBN VDD VSS khn_prres
XC1 G VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ends
.subckt khn_prres A B VCP VCN VBN VDD VSS
XMDP PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=6 W=1 nf=1
XMSC PB VBN VCN VSS sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1
XMSN GN PB VDD VDD sky130_fd_pr__pfet_01v8 L=6 W=1 nf=1
XMFP VSS A GN GN sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
XMSP PD VBN VCP VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1
XMPD0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1
XMPD1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1
XMPC ND PD VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1
XMND0 ND ND VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XMNC GP ND VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XMR0 GP GP A A sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
.ends
"""


def _figures(settle="2e-05", idd="2.400702e-06",
             currents=("1.2e-06", "1.2e-06", "1e-12", "1e-12", "3e-10", "3e-10", "1e-10")):
    lines = ["vcn_v = 0.3", "p1_vcp_v = 0.045", f"p1_g_settle_mv = {settle}", f"p1_idd_a = {idd}"]
    lines += [f"p1_d{n}_a = {value}" for n, value in enumerate(currents, start=1)]
    return "\n".join(lines) + "\n"


def _cell_branches(text=CELL_TEXT):
    return supply_branches(transistors(read_subcircuits(text)))


def test_branches_follow_the_nodes_of_a_cell():
    branches = _cell_branches()
    nodes = branch_nodes(branches)
    log.info(nodes)
    assert nodes == {"ibf": "Y", "sink_p": "XRG.PD", "divider_p": "XRG.ND", "mirror_n": "XRG.PB",
                     "follower_n": "XRG.GN"}
    assert [device.vector for device, _ in branches["XRG.PD"]] == [
        "xdut.xrg.xmpd0.msky130_fd_pr__pfet_01v8", "xdut.xrg.xmpd1.msky130_fd_pr__pfet_01v8"]
    assert [device.path for device, _ in branches["Y"]] == ["XMBA", "XMBB"]
    assert [sign for _, sign in branches["Y"] + branches["XRG.PD"]] == [1, 1, 1, 1]


def test_a_branch_node_that_the_netlist_does_not_feed_fails():
    text = CELL_TEXT.replace("XMPC ND PD VDD VDD", "XMPC NQ PD VDD VDD")
    with pytest.raises(NetlistError, match="into ND, the node of branch divider_p"):
        branch_nodes(_cell_branches(text))


def test_a_supply_node_without_a_branch_fails():
    text = CELL_TEXT.replace(".ends\n.subckt khn_prres", "XMX Z Z VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1\n"
                                                          ".ends\n.subckt khn_prres")
    with pytest.raises(NetlistError, match="feeds Z through XMX, which no model branch names"):
        branch_nodes(_cell_branches(text))


def test_reversed_devices_keep_the_direction_of_their_current():
    text = CELL_TEXT.replace("XMPC ND PD VDD VDD", "XMPC VDD PD ND VDD").replace("XMDP PB PB VDD VDD",
                                                                                "XMDP VDD PB PB VDD")
    branches = _cell_branches(text)
    assert [sign for _, sign in branches["XRG.ND"] + branches["XRG.PB"]] == [-1, -1]


def test_another_element_on_the_supply_fails():
    text = CELL_TEXT.replace("XC1 G VSS", "RL VDD G 1e9\nXC1 G VSS")
    with pytest.raises(NetlistError, match="RL is on VDD"):
        _cell_branches(text)


def test_points_sum_their_branches():
    branches = _cell_branches()
    point = read_points(spice.read_figures(_figures()), (0.045,), branches)[0.045]
    assert point["branches"]["Y"] == pytest.approx(2.4e-6)
    assert point["branches"]["XRG.PD"] == pytest.approx(6e-10)
    assert point["branches"]["XRG.ND"] == pytest.approx(1e-10)
    assert check_point(point) == pytest.approx(0, abs=1e-18)


def test_a_missing_figure_fails():
    text = "".join(line + "\n" for line in _figures().splitlines() if not line.startswith("p1_d7_a"))
    with pytest.raises(spice.MissingFigure, match="p1_d7_a"):
        read_points(spice.read_figures(text), (0.045,), _cell_branches())


@pytest.mark.parametrize("garbled", ["1e-07x", "-nan", "****"])
def test_a_garbled_figure_fails(garbled):
    text = _figures().replace("p1_d7_a = 1e-10", f"p1_d7_a = {garbled}")
    with pytest.raises(spice.SpiceError, match="p1_d7_a"):
        read_points(spice.read_figures(text), (0.045,), _cell_branches())


def test_a_point_at_another_vcp_or_vcn_fails():
    with pytest.raises(spice.SpiceError, match="not 0.05 V"):
        read_points(spice.read_figures(_figures()), (0.05,), _cell_branches())
    with pytest.raises(spice.SpiceError, match="not 0.32 V"):
        read_points(spice.read_figures(_figures()), (0.045,), _cell_branches(), vcn=0.32)


@pytest.mark.parametrize("excess, fails", [(0.99e-10, False), (1.01e-10, True), (-1.01e-10, True)])
def test_current_just_past_the_unaccounted_limit(excess, fails):
    branches = _cell_branches()
    idd = 2.400702e-6 + excess
    point = read_points(spice.read_figures(_figures(idd=f"{idd:.15g}")), (0.045,), branches)[0.045]
    if fails:
        with pytest.raises(BranchError, match="runs in no branch"):
            check_point(point)
    else:
        check_point(point)


@pytest.mark.parametrize("settle, fails", [("0.0999", False), ("0.1001", True)])
def test_g_just_past_the_settling_limit(settle, fails):
    point = read_points(spice.read_figures(_figures(settle=settle)), (0.045,), _cell_branches())[0.045]
    if fails:
        with pytest.raises(BranchError, match="unsettled"):
            check_point(point)
    else:
        check_point(point)


@pytest.mark.parametrize("name", BRANCHES)
def test_a_branch_just_past_its_tolerance_fails(name):
    tolerance = BRANCHES[name][1]
    measured = {branch: 1e-7 for branch in BRANCHES}
    for factor, met in ((1 + 0.99 * tolerance, True), (1 + 1.01 * tolerance, False),
                        (1 - 0.99 * tolerance, True), (1 - 1.01 * tolerance, False)):
        predicted = dict(measured, **{name: factor * 1e-7})
        verdicts = {row[0]: row[-1] for row in compare(predicted, measured)}
        assert verdicts[name] is met
        assert all(verdicts[other] for other in BRANCHES if other != name)


def test_a_branch_that_ngspice_gives_as_zero_fails():
    measured = {branch: 1e-7 for branch in BRANCHES}
    rows = compare(dict(measured), dict(measured, sink_p=0.0))
    assert [row[0] for row in rows if not row[-1]] == ["sink_p"]


def test_bench_options_hold_gmin_low_and_set_every_tolerance(tmp_path):
    log.info(f"bench options {checked_options()}")
    config = tmp_path / "khn.toml"
    config.write_text('[spice]\noptions = "gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8"\n')
    checked_options(config)
    config.write_text('[spice]\noptions = "gmin=1.1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8"\n')
    with pytest.raises(spice.SpiceError, match="above 1e-15"):
        checked_options(config)
    config.write_text('[spice]\noptions = "gmin=1e-21 reltol=1e-5 abstol=1e-15"\n')
    with pytest.raises(spice.SpiceError, match="set no vntol"):
        checked_options(config)
