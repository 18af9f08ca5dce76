"""Item 1 and 2: seed numbers; each integrator H(z) against its own difference equation."""
import math

import numpy as np
import pytest
import sympy as sp
from scipy.signal import lfilter

from welkin.analysis import integrators as ig
from welkin.analysis import seed


def test_seed_case():
    s = seed.rc_integrator()
    assert s["r_ohm"] == pytest.approx(160e6, rel=0.01)       # reference line 45: 160 MOhm
    assert s["squares"] == pytest.approx(1.6e6, rel=0.01)     # reference line 51: 1.6e6


def test_kit_resistor_and_switched_cap():
    x = seed.xhigh_resistor(seed.rc_integrator()["r_ohm"])
    assert x["r_sheet"] > 100 and 0.1 < x["w_um"] < 1        # read from the kit, not the seed's 100
    assert x["squares"] == pytest.approx(seed.rc_integrator()["r_ohm"] / x["r_sheet"])
    sc = seed.switched_cap()
    assert sc["r_eq_ohm"] == pytest.approx(seed.rc_integrator()["r_ohm"], rel=1e-9)
    assert sc["ratio"] == pytest.approx(2 * math.pi * 1e3 / 4e6)
    assert sc["area_um2"] < x["area_um2"] / 10


VALUES = {ig.c1: 0.3e-12, ig.c: 1e-12, ig.cpx: 40e-15, ig.cps: 70e-15}


def _ba(h):
    num, den = sp.fraction(sp.together(h.subs(VALUES)))
    b = np.array(sp.Poly(num, ig.z).all_coeffs(), dtype=float)
    a = np.array(sp.Poly(den, ig.z).all_coeffs(), dtype=float)
    b = np.concatenate([np.zeros(len(a) - len(b)), b])
    return b / a[0], a / a[0]


@pytest.mark.parametrize("kind", ig.KINDS)
@pytest.mark.parametrize("a0", [math.inf, 300.0])
def test_h_matches_difference_equation(kind, a0):
    h = ig.h_of_z(kind, ideal=math.isinf(a0))
    if not math.isinf(a0):
        h = h.subs(ig.a, a0)
    b, a = _ba(h)
    vin = np.random.default_rng(1).standard_normal(200)
    sim = np.array(ig.simulate(kind, vin, VALUES, a0))
    # the recursion starts at vo[0] = 0; the delay-free (inverting) one would use vin[0] for vo[0]
    x = np.r_[0.0, vin[1:]] if kind == "inverting" else vin
    assert np.allclose(sim, lfilter(b, a, x), atol=1e-9)


def test_ideal_forms_match_the_reference():
    c1, c, z = ig.c1, ig.c, ig.z
    assert sp.simplify(ig.h_of_z("noninverting", True) - (c1 / c) / (z - 1)) == 0          # line 524
    assert sp.simplify(ig.h_of_z("inverting", True) + z * (c1 / c) / (z - 1)) == 0         # line 538
    assert sp.simplify(ig.h_of_z("parasitic_sensitive", True) + ((c1 + ig.cpx) / c) / (z - 1)) == 0


def test_stray_gain_error():
    sens = ig.integrator_gain("parasitic_sensitive", 0.1e-12, 1e-12, 10e-15)
    ins = ig.integrator_gain("noninverting", 0.1e-12, 1e-12, 10e-15)
    assert sens["error"] == pytest.approx(0.1, rel=1e-6)      # 10 fF on 100 fF
    assert abs(ins["error"]) < 1e-12
    # with finite gain the strays reach the stray-insensitive one too, but only as 1/A
    fin = ig.integrator_gain("noninverting", 0.1e-12, 1e-12, 10e-15, a0=1e3)
    assert 0 < -fin["error"] < 2e-3
