"""Item 3: the biquad's H(z) against its difference equations, and f0/Q/gain from the integer counts."""
import math

import numpy as np
import pytest
import sympy as sp
import yaml

from welkin import spec as wspec
from welkin.analysis import biquad

DESIGN = yaml.safe_load((wspec.ROOT / "design" / "welkin_biquad_design.yaml").read_text())
UNITS = DESIGN["caps"]
F_CLK = DESIGN["f_clk_hz"]


def run_difference_equations(u, vin):
    """Sample by sample, written from the topology (not from H(z))."""
    v1 = v2 = 0.0
    out = []
    for x in vin:
        v2 = v2 + u["c_12"] / u["c_b"] * v1                    # phi1: int2 takes v1 of phi2 before
        v1 = v1 - u["c_q"] / u["c_a"] * v1 - u["c_21"] / u["c_a"] * v2 + u["c_in"] / u["c_a"] * x
        out.append(v1)
    return np.array(out)


@pytest.mark.parametrize("f_hz", [60e3, 100e3, 107e3])
def test_h_bp_matches_sine_steady_state(f_hz):
    n = np.arange(6000)
    w = 2 * np.pi * f_hz / F_CLK
    y = run_difference_equations(UNITS, np.cos(w * n))[-2000:]
    nn = n[-2000:]
    # least-squares amplitude/phase of the steady state
    m = np.column_stack([np.cos(w * nn), -np.sin(w * nn)])
    re, im = np.linalg.lstsq(m, y, rcond=None)[0]
    h = biquad.h_bp(f_hz, F_CLK, UNITS)
    assert complex(re, im) == pytest.approx(complex(h), abs=1e-4)


def test_symbolic_h_equals_numeric():
    h = biquad.h_ideal_symbolic()
    syms = {s.name: s for s in h.free_symbols}
    zz = np.exp(2j * np.pi * 0.0237)
    val = complex(h.subs({syms[k]: UNITS[k] for k in biquad.CAPS}).subs(biquad.z, zz))
    assert val == pytest.approx(complex(biquad.h_bp(0.0237 * F_CLK, F_CLK, UNITS)), rel=1e-12)


def test_counts_meet_spec():
    s = wspec.load()
    f0, q, g = biquad.f0_q_gain(UNITS, F_CLK)
    assert s["f0"].check(f0 / 1e3)
    assert abs(f0 / (s["f0"].typical * 1e3) - 1) < 0.003           # quantisation well under 1 %
    assert s["q"].check(q)
    assert s["gain_center"].check(20 * math.log10(g))
    assert f0 == pytest.approx(DESIGN["predicted"]["f0_hz"], rel=1e-6)


def test_f0_scales_with_clock_over_tuning_range():
    s = wspec.load()
    x0 = biquad.f0_q_gain(UNITS, F_CLK)[0] / F_CLK
    for fc in (s["f0_tuning_min"].typical * 1e3 / x0, s["f0_tuning_max"].typical * 1e3 / x0):
        assert biquad.f0_q_gain(UNITS, fc)[0] / fc == pytest.approx(x0, rel=1e-6)


@pytest.mark.parametrize("cap", ["c_21", "c_12"])
def test_planted_extra_unit_in_c1_moves_f0(cap):
    """Planted fault: one extra unit in a resistor block's C1 must move f0 by more than the 1 % limit."""
    f0 = biquad.f0_q_gain(UNITS, F_CLK)[0]
    bad = dict(UNITS, **{cap: UNITS[cap] + 1})
    f0_bad = biquad.f0_q_gain(bad, F_CLK)[0]
    assert abs(f0_bad / f0 - 1) > wspec.load()["f0_error"].maximum / 100
    assert not wspec.load()["f0"].check(f0_bad / 1e3)


def test_exact_ratios_differ_from_small_angle():
    th = 2 * math.pi / 40
    ex = biquad.exact_ratios(1 / 40, 8.0, 1.0)
    assert ex["K"] == pytest.approx(th * th, rel=0.03) and abs(ex["K"] / th ** 2 - 1) > 1e-3
    f0, q, g = biquad.metrics_from_coeffs({"p1": 1, "p2": 1, "gq": ex["kq"], "g21": math.sqrt(ex["K"]),
                                           "g12": math.sqrt(ex["K"]), "gin": ex["kin"]})
    assert (f0, q, g) == pytest.approx((1 / 40, 8.0, 1.0), rel=1e-6)


def test_finite_gain_lowers_q():
    f0, q, _ = biquad.f0_q_gain(UNITS, F_CLK)
    _, q_a, _ = biquad.f0_q_gain(UNITS, F_CLK, a0=10 ** (DESIGN["ota"]["dc_gain_min_db"] / 20))
    assert q_a < q and q_a / q > 0.98
