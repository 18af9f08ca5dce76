"""The biquad: ideal reference model against h_bp, the parasitic test, and the transistor-level block
on the short form (tt + the spec's extreme corners) with its planted faults.

Limits come from welkin.spec.load(). Faults are planted as bench parameter overrides or as copies
under build/ (welkin.biquadsim.faults), never in sources.
"""
import numpy as np
import pytest

from welkin.biquadsim import common, parasitic
from welkin.biquadsim.transfer import run_transfer
from welkin.spec import load

SPEC = load()
TT = SPEC.corner("tt")
F_CLK = common.design()["f_clk_hz"]
F0_NOM = common.design()["f0_hz"]
TONES = parasitic.F_TONES


def ref(tag, params=None, n_settle=800, n_window=400):
    return run_transfer("biquad_ref_ideal", TT, TONES, 0.02, n_settle, n_window, F_CLK,
                        params=params, tag=tag)


def spec_ok(fit) -> dict:
    return {"f0": SPEC["f0"].check(fit.f0 / 1e3), "q": SPEC["q"].check(fit.q),
            "gain_center": SPEC["gain_center"].check(fit.gain_db)}


@pytest.fixture(scope="module")
def ref_nominal():
    return ref("test_nominal")


def test_ref_ideal_matches_h_bp(ref_nominal):
    tr = ref_nominal
    h = common.h_predicted(tr.f, F_CLK, common.units(), a0=parasitic.A0)
    assert np.max(np.abs(np.abs(tr.h) / np.abs(h) - 1)) < 3e-3
    assert np.max(np.abs(np.angle(tr.h / h, deg=True))) < 0.5
    f0, q, g = common.predicted(common.units(), F_CLK, a0=parasitic.A0)
    assert tr.fit.f0 == pytest.approx(f0, rel=1e-3)
    assert tr.fit.q == pytest.approx(q, rel=1e-2)
    assert tr.fit.gain == pytest.approx(g, rel=3e-3)


def test_ref_ideal_meets_spec(ref_nominal):
    assert all(spec_ok(ref_nominal.fit).values()), ref_nominal.fit


def test_ref_fault_extra_unit_in_c21_moves_f0():
    """Planted: one extra unit in c_21 (the f0-setting cap chosen by the analysis)."""
    u = common.units()
    tr = ref("fault_c21", params={"caps_c_21": int(u["c_21"]) + 1})
    nom = common.predicted(common.units(), F_CLK)[0]
    assert abs(tr.fit.f0 / nom - 1) > 0.01
    assert not spec_ok(tr.fit)["f0"]


def pole_radius(swapped: bool) -> float:
    """Pole radius of the loop from the design's counts at the OTA's minimum gain
    (welkin.analysis.biquad.coeffs): denominator (z - p1 + gq)(z - p2) + g21 g12 z; with phi1<->phi2
    on c_12 and integrator 2 both integrators delay, and the loop term loses its z."""
    from welkin.analysis.biquad import coeffs
    c = coeffs(common.units(), a0=10 ** (common.design()["ota"]["dc_gain_min_db"] / 20))
    p1, k = c["p1"] - c["gq"], c["g21"] * c["g12"]
    den = [1.0, -(p1 + c["p2"]), p1 * c["p2"] + k] if swapped else [1.0, -(p1 + c["p2"] - k), p1 * c["p2"]]
    return float(max(abs(np.roots(den))))


def test_ref_fault_swapped_int2_phases_fails_q():
    """Planted: phi1<->phi2 on c_12 and integrator 2. The loop then has two delayed integrators,
    poles just outside the unit circle (radius 1.002, 0.990 unswapped): the output grows, and the
    bandpass fitted to the window reads a Q far above its window (42 on this bench). A fit that
    fails fails the test: it would not show Q leaving its gate."""
    assert pole_radius(swapped=False) < 1 < pole_radius(swapped=True)
    tr = ref("fault_swap", params={"swap_int2": 1})
    assert not SPEC["q"].check(tr.fit.q), tr.fit


# --- the parasitic test -------------------------------------------------------------------------
C_STRAY = 50e-15


def test_parasitic_integrators():
    g0 = parasitic.integrator_gains(0.0)
    g1 = parasitic.integrator_gains(C_STRAY)
    # no stray: both at C1/C
    assert g0["ps"] == pytest.approx(g0["ideal"], rel=1e-4)
    assert g0["si"] == pytest.approx(g0["ideal"], rel=1e-4)
    # with the stray: the sensitive one moves as sympy predicts, the insensitive one does not
    assert g1["ps"] == pytest.approx(g1["ps_pred"], rel=1e-3)
    assert g1["ps"] / g0["ps"] - 1 > 0.02
    assert g1["si"] == pytest.approx(g1["si_pred"], rel=1e-4)
    assert abs(g1["si"] / g0["si"] - 1) < 1e-4


def test_parasitic_biquads(ref_nominal):
    si = parasitic.biquad_f0(C_STRAY, ps=False)
    ps = parasitic.biquad_f0(C_STRAY, ps=True)
    f0_ps_pred = parasitic.biquad_prediction(C_STRAY, True)[0]
    assert abs(si.fit.f0 / ref_nominal.fit.f0 - 1) < 1e-3
    assert ps.fit.f0 / ref_nominal.fit.f0 - 1 > 0.01
    assert ps.fit.f0 == pytest.approx(f0_ps_pred, rel=2e-3)


# --- transistor level ----------------------------------------------------------------------------
from welkin.biquadsim import block  # noqa: E402


@pytest.fixture(scope="module")
def cells():
    missing = block.missing_cells()
    assert not missing, f"cells missing: {', '.join(missing)}"
    return block.CELLS


# f0, Q, gain, THD and current at the short corners are held in tests/test_characterisation.py.


@pytest.fixture(scope="module")
def block_faults(cells):
    """The planted block faults, run side by side (one ngspice each): an extra unit in c_21, and
    phi1/phi2 swapped on integrator 2."""
    from concurrent.futures import ThreadPoolExecutor
    runs = {"c21": lambda: block.measure(TT, params={"caps_c_21": int(common.units()["c_21"]) + 1},
                                         tag="fault_c21", thd=False),
            "swap": lambda: block.measure(TT, dut=block.with_block(block.swapped_int2_netlist(), "fault_swap"),
                                          tag="fault_swap", thd=False, allow_fit_error=True)}
    with ThreadPoolExecutor(len(runs)) as ex:
        futs = {k: ex.submit(f) for k, f in runs.items()}
    return {k: f.result() for k, f in futs.items()}


def test_block_fault_c21(block_faults):
    m = block_faults["c21"]
    # a measured f0 outside its window, not a missing one (NaN fails every check too)
    assert np.isfinite(m["f0_khz"]) and not SPEC["f0"].check(m["f0_khz"]), m


def test_block_fault_swap_int2(block_faults):
    """The swapped loop's poles lie outside the unit circle (pole_radius), so the block has no Q to
    read: the fault is caught by the identification finding exactly that, an unstable model, and
    not by any other refusal of the record (a NaN Q alone would fail every check)."""
    assert pole_radius(swapped=False) < 1 < pole_radius(swapped=True)
    m = block_faults["swap"]
    assert m.get("fit_error") == "identified model is unstable", m
