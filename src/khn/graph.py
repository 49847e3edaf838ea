"""Signal-flow graph of the KHN filter."""

import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy

s = sympy.Symbol("s")
iin = sympy.Symbol("iin")
l1, l2 = sympy.symbols("l1 l2")
psi, psi1, psi2 = sympy.symbols("psi psi1 psi2", positive=True)
H, a1, a0, HBP, HLP, HBPO, HHP = sympy.symbols("H a1 a0 HBP HLP HBPO HHP", positive=True)
sign_a1, sign_hbp, sign_a0 = sympy.symbols("sign_a1 sign_hbp sign_a0")
e1, e2, e3 = sympy.symbols("e1 e2 e3")
n1, n2 = sympy.symbols("n1 n2")
compensated = sympy.Symbol("compensated")

GAINS = ("h", "a1", "a0", "hbp", "hlp", "hbpo", "hhp")
SIGNED = ("a1", "hbp", "a0")
_SYMBOLS = {"h": H, "a1": a1, "a0": a0, "hbp": HBP, "hlp": HLP, "hbpo": HBPO, "hhp": HHP}
_SIGNS = {"a1": sign_a1, "hbp": sign_hbp, "a0": sign_a0}


class GraphError(ValueError):
    """Gains that do not make a working filter."""


@dataclass(frozen=True)
class Gains:
    """Every gain of the graph as a positive number, with the sign of each loop group."""

    h: float
    a1: float
    a0: float
    hbp: float
    hlp: float = 1.0
    hbpo: float = 1.0
    hhp: float = 1.0
    sign_a1: int = -1
    sign_hbp: int = 1
    sign_a0: int = -1

    def __post_init__(self):
        for name in GAINS:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise GraphError(f"gain {name} must be a positive number, not {value!r}")
        for name in SIGNED:
            if getattr(self, f"sign_{name}") not in (1, -1):
                raise GraphError(f"the sign of {name} must be 1 or -1")

        # Refuse a regenerative loop
        if self.sign_a1 > 0:
            raise GraphError("the loop through a1 is regenerative: the a1 group must take current out of adder 1")
        if self.sign_hbp * self.sign_a0 > 0:
            raise GraphError("the loop through HBP and a0 is regenerative: exactly one of its two groups must "
                             "take current out of its adder")

    def substitutions(self):
        values = {_SYMBOLS[name]: getattr(self, name) for name in GAINS}
        values.update({_SIGNS[name]: getattr(self, f"sign_{name}") for name in SIGNED})
        return values


# Node equations

def equations():
    """The graph's node equations, with each cell as a transfer l1 or l2 and an output offset e1, e2, e3.

    n1 and n2 are other currents injected at adder 1 and adder 2. LPF-3 is LPF-1's DC twin, and its
    output e3 cancels the bias of the a1 group at adder 1 and of the HBP group at adder 2 when
    compensated is 1.
    """
    u, v, y1, y2 = sympy.symbols("u v y1 y2")
    system = [
        sympy.Eq(u, H * iin + sign_a1 * a1 * y1 + sign_a0 * a0 * y2 - compensated * sign_a1 * a1 * e3 + n1),
        sympy.Eq(y1, l1 * u + e1),
        sympy.Eq(v, sign_hbp * HBP * y1 - compensated * sign_hbp * HBP * e3 + n2),
        sympy.Eq(y2, l2 * v + e2),
    ]
    return system, (u, v, y1, y2)


@functools.cache
def solve():
    """u, v, y1, y2 and the LP, BP and HP outputs in closed form."""
    system, unknowns = equations()
    solution = sympy.solve(system, unknowns, dict=True)
    if len(solution) != 1:
        raise GraphError("the node equations have no single solution")
    u, v, y1, y2 = (sympy.simplify(solution[0][name]) for name in unknowns)
    outputs = {
        "u": u, "v": v, "y1": y1, "y2": y2,
        "lp": sympy.simplify(sign_hbp * HLP * y2),
        "bp": sympy.simplify(HBPO * (y1 - sign_hbp * y2 / HBP)),
        "hp": sympy.simplify(HHP * (u - 2 * y1 + sign_hbp * y2 / HBP)),
    }
    return outputs


def _lossy(expression, first=psi1, second=psi2):
    return sympy.simplify(expression.subs({l1: first / (s + first), l2: second / (s + second)}))


@functools.cache
def transfer():
    """LP, BP and HP over iin with lossy integrators psi1/(s + psi1) and psi2/(s + psi2), no offsets."""
    outputs = solve()
    quiet = {e1: 0, e2: 0, e3: 0, n1: 0, n2: 0}
    return {name: sympy.factor(_lossy(outputs[name].subs(quiet) / iin)) for name in ("lp", "bp", "hp")}


@functools.cache
def closed_form():
    """D(s) as a monic polynomial, w0 and Q, for the signs of a working filter (a1 and a0 negative, HBP positive)."""
    signs = {sign_a1: -1, sign_hbp: 1, sign_a0: -1}
    numerator, denominator = sympy.fraction(sympy.together(transfer()["lp"].subs(signs)))
    polynomial = sympy.Poly(sympy.expand(denominator), s)
    if polynomial.degree() != 2:
        raise GraphError(f"the LP denominator is of degree {polynomial.degree()}, not 2")
    leading, middle, constant = polynomial.all_coeffs()
    w0 = sympy.sqrt(sympy.simplify(constant / leading))
    q = sympy.simplify(w0 / (middle / leading))
    monic = sympy.expand(polynomial.as_expr() / leading)
    return {"d": monic, "w0": sympy.simplify(w0), "q": q,
            "lp_dc": sympy.simplify((numerator / denominator).subs(s, 0))}


@functools.cache
def offsets():
    """DC outputs from the cells' offsets e1, e2, e3 and the injections n1, n2, with and without compensation."""
    outputs = solve()
    dc = {l1: 1, l2: 1, iin: 0}
    result = {}
    for state, flag in (("compensated", 1), ("uncompensated", 0)):
        result[state] = {name: sympy.simplify(outputs[name].subs(dc).subs(compensated, flag))
                         for name in ("y1", "y2", "lp", "bp", "hp")}
    return result


# Numbers

@functools.cache
def _response_function():
    outputs = solve()
    quiet = {e1: 0, e2: 0, e3: 0, n1: 0, n2: 0, iin: 1, compensated: 0}
    symbols = (l1, l2, H, a1, a0, HBP, HLP, HBPO, HHP, sign_a1, sign_hbp, sign_a0)
    return {name: sympy.lambdify(symbols, outputs[name].subs(quiet), "numpy") for name in ("lp", "bp", "hp")}


def response(gains, cell1, cell2):
    """LP, BP and HP for unit input, given each cell's complex transfer at the frequencies of interest."""
    arguments = (np.asarray(cell1, dtype=complex), np.asarray(cell2, dtype=complex),
                 gains.h, gains.a1, gains.a0, gains.hbp, gains.hlp, gains.hbpo, gains.hhp,
                 gains.sign_a1, gains.sign_hbp, gains.sign_a0)
    return {name: np.asarray(function(*arguments), dtype=complex) * np.ones_like(arguments[0])
            for name, function in _response_function().items()}


def offset_values(gains, cell_offsets, injections=(0.0, 0.0), compensate=True):
    """DC y1, y2, LP, BP and HP (A) from the cells' output offsets (e1, e2, e3) and adder injections (n1, n2)."""
    state = "compensated" if compensate else "uncompensated"
    values = gains.substitutions()
    values.update({e1: cell_offsets[0], e2: cell_offsets[1], e3: cell_offsets[2],
                   n1: injections[0], n2: injections[1]})
    return {name: float(expression.subs(values)) for name, expression in offsets()[state].items()}


def f0_and_q(frequencies, lp):
    """f0 where LP's phase has turned by 90 degrees from its first point, and Q = |LP(f0)| / |LP(first)|."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase = np.unwrap(np.angle(lp)) - np.angle(lp[0])
    turned = -phase
    crossing = np.flatnonzero((turned[:-1] < math.pi / 2) & (turned[1:] >= math.pi / 2))
    if crossing.size == 0:
        raise GraphError("LP's phase never turns by 90 degrees in the band")
    k = int(crossing[0])
    fraction = (math.pi / 2 - turned[k]) / (turned[k + 1] - turned[k])
    f0 = math.exp(math.log(frequencies[k]) + fraction * (math.log(frequencies[k + 1]) - math.log(frequencies[k])))
    magnitude = np.abs(lp)
    at_f0 = math.exp(np.interp(math.log(f0), np.log(frequencies), np.log(magnitude)))
    return f0, at_f0 / magnitude[0]
