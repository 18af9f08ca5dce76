"""welkin_tgate: on-resistance over the signal range at tt + the extreme corners (limit from the
design file), the planted too-small switch, and the charge-injection offset as a measured figure."""
import math

from welkin import netlist, spec
from welkin.clk import run


def test_ron_below_limit_at_short_corners():
    res = [run.run_ron(c) for c in run.corners(short=True)]
    assert "tt" in {r["corner"]["name"] for r in res}, res
    bad = [(r["corner"]["name"], r["res"], r["fail"]) for r in res if r["fail"]]
    assert not bad, bad


def test_planted_fault_small_switch_fails_ron():
    # minimum-width devices instead of the design's sizes (override, sources untouched)
    tt = spec.load().corner("tt")
    r = run.run_ron(tt, tag="fault_small_", params={"switch_nmos_w_um": 0.42, "switch_pmos_w_um": 0.84})
    # a measured on-resistance over the limit, not a missing one (NaN fails the same check)
    ron = r["res"]["ron_max_ohm"]
    assert math.isfinite(ron) and ron > r["ron_max_ohm"] and r["fail"], r["res"]


def test_charge_injection_measured():
    tt = spec.load().corner("tt")
    runs = [run.run_injection(tt, k) for k in ("caps_c_in", "caps_c_a")]
    for r in runs:
        assert math.isfinite(r["inj_abs_max_mv"]) and r["track_err_mv"] < 1.0, r
    # the same charge on a larger capacitor gives a smaller step: the two capacitors ordered by the
    # design's counts, which must differ for the comparison to hold anything
    d = netlist.design_params()
    assert d["caps_c_a"] != d["caps_c_in"], (d["caps_c_a"], d["caps_c_in"])
    small, big = sorted(runs, key=lambda r: r["c_f"])
    assert big["inj_abs_max_mv"] < small["inj_abs_max_mv"], (small, big)
