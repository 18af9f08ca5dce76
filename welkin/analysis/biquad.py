"""Item 3: the two-integrator-loop SC bandpass of the lead's topology (LDI loop).

Difference equations (single-ended equivalent, one clock period n; v1 settles in phi2, v2 in phi1):
    v2[n] = p2*v2[n-1] + g12*v1[n-1]                         (c_12 samples v1 on phi2, dumps on phi1)
    v1[n] = p1*v1[n-1] - gq*v1[n-1] - g21*v2[n] + gin*vin[n] (c_q, c_21, c_in sample on phi1, dump on phi2)
Each branch is a stray-insensitive resistor block (lecture lines 512-548). For OTA gain A, an
integrator with integrating cap C and branch caps Ci has (charge conservation, welkin.analysis.integrators)
    p = (C + C/A) / (C + (C + sum Ci)/A),  g_i = Ci / (C + (C + sum Ci)/A)
and incomplete settling eps scales every g_i by (1 - eps). Ideal: p = 1, g_i = Ci/C.
"""
from __future__ import annotations

import math
from functools import lru_cache

import numpy as np
import sympy as sp
from scipy.optimize import brentq, fsolve, minimize_scalar

CAPS = ("c_in", "c_q", "c_21", "c_a", "c_12", "c_b")
z = sp.symbols("z")


@lru_cache(maxsize=None)
def h_symbolic() -> sp.Expr:
    """V1/Vin from the z-transform of the difference equations (sympy)."""
    V1, V2, Vin = sp.symbols("V1 V2 Vin")
    p1, p2, gq, g21, g12, gin = sp.symbols("p1 p2 g_q g_21 g_12 g_in")
    e2 = sp.Eq(V2, p2 * V2 / z + g12 * V1 / z)
    e1 = sp.Eq(V1, p1 * V1 / z - gq * V1 / z - g21 * V2 + gin * Vin)
    sol = sp.solve([e1, e2], [V1, V2], dict=True)[0]
    return sp.factor(sp.simplify(sol[V1] / Vin))


def h_ideal_symbolic() -> sp.Expr:
    """H(z) in capacitor ratios, ideal OTAs."""
    cs = sp.symbols(" ".join(CAPS), positive=True)
    c_in, c_q, c_21, c_a, c_12, c_b = cs
    p1, p2, gq, g21, g12, gin = sp.symbols("p1 p2 g_q g_21 g_12 g_in")
    return sp.factor(h_symbolic().subs({p1: 1, p2: 1, gq: c_q / c_a, g21: c_21 / c_a,
                                        g12: c_12 / c_b, gin: c_in / c_a}))


def coeffs(units: dict, a0: float = math.inf, eps: float = 0.0, c_par1: float = 0.0,
           c_par2: float = 0.0) -> dict:
    """Difference-equation coefficients from unit counts (c_par*: summing-node strays, in units)."""
    u = {k: float(units[k]) for k in CAPS}
    s1 = u["c_in"] + u["c_q"] + u["c_21"]
    s2 = u["c_12"]
    if math.isinf(a0):
        d1, d2, p1, p2 = u["c_a"], u["c_b"], 1.0, 1.0
    else:
        d1 = u["c_a"] + (u["c_a"] + s1 + c_par1) / a0
        d2 = u["c_b"] + (u["c_b"] + s2 + c_par2) / a0
        p1 = (u["c_a"] + (u["c_a"] + c_par1) / a0) / d1
        p2 = (u["c_b"] + (u["c_b"] + c_par2) / a0) / d2
    k = 1.0 - eps
    return {"p1": p1, "p2": p2, "gq": k * u["c_q"] / d1, "g21": k * u["c_21"] / d1,
            "g12": k * u["c_12"] / d2, "gin": k * u["c_in"] / d1}


def _h(zz, c: dict):
    # Same expression as h_symbolic(), written out for speed (a test checks they agree).
    return c["gin"] * zz * (zz - c["p2"]) / ((zz - c["p1"] + c["gq"]) * (zz - c["p2"]) + c["g21"] * c["g12"] * zz)


def h_bp(f_hz, f_clk_hz: float, units: dict, **nonideal):
    """Bandpass response V1/Vin at e^(j 2 pi f / f_CLK) from integer unit counts."""
    zz = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / f_clk_hz)
    return _h(zz, coeffs(units, **nonideal))


def metrics_from_coeffs(c: dict) -> tuple[float, float, float]:
    """(f0/f_CLK, Q, peak gain): peak of |H|, Q = f0 / -3 dB bandwidth, as a bench measures them."""
    mag = lambda x: abs(_h(np.exp(2j * np.pi * x), c))
    # pole angle as the starting point
    a1 = c["gq"] - c["p1"] - c["p2"] + c["g21"] * c["g12"]
    a0 = c["p2"] * (c["p1"] - c["gq"])
    r = math.sqrt(max(a0, 1e-30))
    x0 = math.acos(max(-1.0, min(1.0, -a1 / (2 * r)))) / (2 * math.pi)
    res = minimize_scalar(lambda x: -mag(x), bounds=(0.5 * x0, min(1.5 * x0, 0.5)), method="bounded",
                          options={"xatol": 1e-12})
    xp, g = res.x, mag(res.x)
    t = g / math.sqrt(2)
    lo = brentq(lambda x: mag(x) - t, 1e-9, xp, xtol=1e-14)
    hi = brentq(lambda x: mag(x) - t, xp, 0.5, xtol=1e-14)
    return xp, xp / (hi - lo), g


def f0_q_gain(units: dict, f_clk_hz: float = 4e6, **nonideal) -> tuple[float, float, float]:
    """(f0 in Hz, Q, centre gain as a ratio) of the biquad built from unit counts."""
    x, q, g = metrics_from_coeffs(coeffs(units, **nonideal))
    return x * f_clk_hz, q, g


def exact_ratios(f0_over_fclk: float, q: float, gain: float) -> dict:
    """Continuous ratios kq = c_q/c_a, K = (c_21/c_a)(c_12/c_b), kin = c_in/c_a for the targets,
    solved on the exact |H(e^jwT)| (no small-angle approximation)."""
    th = 2 * math.pi * f0_over_fclk

    def mk(kq, kk, kin=1.0):
        return {"p1": 1.0, "p2": 1.0, "gq": kq, "g21": math.sqrt(kk), "g12": math.sqrt(kk), "gin": kin}

    def err(v):
        x, qq, _ = metrics_from_coeffs(mk(*v))
        return [x / f0_over_fclk - 1, qq / q - 1]

    kq, kk = fsolve(err, [th / q, th * th], xtol=1e-13)
    _, _, g = metrics_from_coeffs(mk(kq, kk))
    return {"kq": float(kq), "K": float(kk), "kin": float(gain / g)}


def kt_noise_sources(units: dict) -> list[tuple[str, int, float]]:
    """(name, node, charge variance per period in units of kT*C_unit) of each switched branch:
    2kT*Ci per period (kT/C on the sampling phase and on the transfer phase)."""
    return [(k, 2 if k == "c_12" else 1, 2.0 * units[k]) for k in ("c_in", "c_q", "c_21", "c_12")]


def injection_gain2(units: dict, node: int, f_lo: float, f_hi: float, n: int = 2001) -> float:
    """Mean of |V1/U|^2 over [f_lo, f_hi] (fractions of f_CLK), U a charge/C_int step added to v<node>."""
    c = coeffs(units)
    zz = np.exp(2j * np.pi * np.linspace(f_lo, f_hi, n))
    den = (zz - c["p1"] + c["gq"]) * (zz - c["p2"]) + c["g21"] * c["g12"] * zz
    if node == 1:
        h = zz * (zz - c["p2"]) / den
    else:  # u2 enters v2 and reaches v1 through -g21
        h = -c["g21"] * zz * zz / den
    return float(np.mean(np.abs(h) ** 2))


def search_units(f0_over_fclk: float, q: float, gain: float, f0_tol: float = 1e-3,
                 c21_max: int = 40, cb_max: int = 120) -> tuple[dict, dict]:
    """Integer unit counts near the exact ratios. c_q = c_in = 1 unit (the smallest branches) fixes
    c_a from Q; c_21 <= c21_max so one extra unit in it moves f0 by more than 1 %. Among counts whose
    f0 error is below f0_tol, the fewest total units with v2 swing close to v1 swing win."""
    ex = exact_ratios(f0_over_fclk, q, gain)
    th = 2 * math.pi * f0_over_fclk
    best = None
    for cq in (1, 2):
        for c_a in {math.floor(cq / ex["kq"]), math.ceil(cq / ex["kq"])}:
            c_in = max(1, round(ex["kin"] * c_a))
            for c_21 in range(2, c21_max + 1):
                for c_12 in range(2, 41):
                    cb0 = c_12 * c_21 / (c_a * ex["K"])
                    for c_b in {math.floor(cb0), math.ceil(cb0)}:
                        if not 2 <= c_b <= cb_max:
                            continue
                        u = dict(c_in=c_in, c_q=cq, c_21=c_21, c_a=c_a, c_12=c_12, c_b=c_b)
                        # quick f0 check from the pole angle before the full metric
                        kk = c_21 * c_12 / (c_a * c_b)
                        if abs(math.sqrt(kk / ex["K"]) - 1) > 3 * f0_tol:
                            continue
                        f0, qq, g = metrics_from_coeffs(coeffs(u))
                        e_f0 = abs(f0 / f0_over_fclk - 1)
                        if e_f0 > f0_tol or abs(qq / q - 1) > 0.03 or abs(20 * math.log10(g / gain)) > 0.2:
                            continue
                        swing = (c_12 / c_b) / (2 * math.sin(th / 2))  # |V2/V1| at f0
                        cost = sum(u.values()) * (1 + 2 * abs(math.log(swing))) * (1 + e_f0 / f0_tol)
                        if best is None or cost < best[0]:
                            best = (cost, u, {"f0_err": e_f0, "swing_v2_v1": swing})
    if best is None:
        raise RuntimeError("no integer unit counts meet the tolerances")
    return best[1], {**best[2], **ex}
