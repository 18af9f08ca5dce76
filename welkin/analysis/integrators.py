"""Item 2: SC integrator H(z) from charge conservation (sympy), with strays and finite OTA gain.

Reference 000_c17a69c5ef1262f9.txt: parasitic-sensitive integrator lines 374-392 and 469-471,
stray-insensitive non-inverting / inverting lines 512-538. Charges are written on each isolated
node at the instants its switches open and close; sympy solves for vo[n+1]. The OTA's summing node
sits at vs = -vo/A (A -> oo for the ideal case).

Symbols: c1 switched cap, c integrating cap, cpx stray on the switched plate node(s),
cps stray on the summing node, a OTA DC gain.
"""
from __future__ import annotations

from functools import lru_cache

import sympy as sp

c1, c, cpx, cps, a = sp.symbols("c1 c cpx cps a", positive=True)
vo0, vo1, vin0, vin1, z = sp.symbols("vo0 vo1 vin0 vin1 z")
# vo0 = vo[n], vo1 = vo[n+1]; vin0 = vin[n], vin1 = vin[n+1]

KINDS = ("parasitic_sensitive", "noninverting", "inverting")


@lru_cache(maxsize=None)
def difference_equation(kind: str) -> sp.Expr:
    """vo[n+1] as a function of vo[n], vin[n], vin[n+1] for one integrator."""
    vs0, vs1 = -vo0 / a, -vo1 / a          # summing node before / after the transfer
    if kind == "parasitic_sensitive":
        # phi1: node x (C1 to ground, stray cpx) charged to vin[n]; phi2: x joined to the summing node.
        before = (c1 + cpx) * vin0 + cps * vs0 + c * (vs0 - vo0)
        after = (c1 + cpx) * vs1 + cps * vs1 + c * (vs1 - vo1)
    elif kind == "noninverting":
        # phi1: left plate to vin[n], right plate (stray cpx) to ground; phi2: left to ground,
        # right plate joined to the summing node. Left-plate stray is always driven: no effect.
        before = c1 * (0 - vin0) + cpx * 0 + cps * vs0 + c * (vs0 - vo0)
        after = c1 * (vs1 - 0) + cpx * vs1 + cps * vs1 + c * (vs1 - vo1)
    elif kind == "inverting":
        # phi2: both plates to ground (C1 emptied); phi1: left to vin[n+1], right to summing node.
        before = c1 * 0 + cpx * 0 + cps * vs0 + c * (vs0 - vo0)
        after = c1 * (vs1 - vin1) + cpx * vs1 + cps * vs1 + c * (vs1 - vo1)
    else:
        raise ValueError(kind)
    return sp.solve(sp.Eq(before, after), vo1)[0]


def h_of_z(kind: str, ideal: bool = False) -> sp.Expr:
    """H(z) = Vo/Vin by z-transform of the difference equation (vo[n+1] -> z Vo, vin[n+1] -> z Vin)."""
    Vo, Vin = sp.symbols("Vo Vin")
    eq = difference_equation(kind)
    if ideal:
        eq = sp.limit(eq, a, sp.oo)
    zeq = sp.Eq(z * Vo, eq.subs({vo0: Vo, vin0: Vin, vin1: z * Vin}))
    return sp.simplify(sp.solve(zeq, Vo)[0] / Vin)


def coefficients(kind: str, ideal: bool = True) -> tuple[sp.Expr, sp.Expr, sp.Expr]:
    """vo[n+1] = p*vo[n] + g0*vin[n] + g1*vin[n+1]: (p, g0, g1)."""
    eq = sp.expand(difference_equation(kind))
    if ideal:
        eq = sp.limit(eq, a, sp.oo)
    return tuple(sp.simplify(eq.coeff(s)) for s in (vo0, vin0, vin1))


def integrator_gain(kind: str, c1_f: float, c_f: float, c_stray_f: float,
                    a0: float = float("inf")) -> dict:
    """Integrator gain (the C1/C coefficient) and pole with a stray c_stray_f on the switched node
    and on the summing node, OTA gain a0. For the parasitic bench: compare with the ideal C1/C."""
    p_, g0, g1 = (sp.expand(difference_equation(kind)).coeff(s) for s in (vo0, vin0, vin1))
    vals = {c1: c1_f, c: c_f, cpx: c_stray_f, cps: c_stray_f}
    if a0 == float("inf"):
        f = lambda e: float(sp.limit(e.subs(vals), a, sp.oo))
    else:
        f = lambda e: float(e.subs(vals).subs(a, a0))
    gain = abs(f(g0) + f(g1))
    ideal = c1_f / c_f
    return {"gain": gain, "ideal": ideal, "error": gain / ideal - 1, "pole": f(p_)}


def simulate(kind: str, vin, values: dict, a0: float = float("inf")):
    """Sample-by-sample run of the difference equation (vo[0] = 0)."""
    eq = difference_equation(kind)
    eq = sp.limit(eq, a, sp.oo) if a0 == float("inf") else eq.subs(a, a0)
    step = sp.lambdify((vo0, vin0, vin1), eq.subs(values))
    out = [0.0]
    for n in range(len(vin) - 1):
        out.append(step(out[-1], vin[n], vin[n + 1]))
    return out
