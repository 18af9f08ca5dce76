"""welkin_tgate: on-resistance over the signal range at tt + the extreme corners (limit from the
design file), the planted too-small switch, and the charge-injection offset as a measured figure."""
import math

from welkin import netlist, spec
from welkin.clk import run


def test_ron_below_limit_at_short_corners():
    res = [run.run_ron(c) for c in run.corners(short=True)]
    bad = [(r["corner"]["name"], r["res"], r["fail"]) for r in res if r["fail"]]
    assert not bad, bad


def test_planted_fault_small_switch_fails_ron():
    # minimum-width devices instead of the design's sizes (override, sources untouched)
    tt = spec.load().corner("tt")
    r = run.run_ron(tt, tag="fault_small_", params={"switch_nmos_w_um": 0.42, "switch_pmos_w_um": 0.84})
    assert r["fail"], r["res"]


def test_charge_injection_measured():
    tt = spec.load().corner("tt")
    small, big = (run.run_injection(tt, k) for k in ("caps_c_in", "caps_c_a"))
    for r in (small, big):
        assert math.isfinite(r["inj_abs_max_mv"]) and r["track_err_mv"] < 1.0, r
    # the same charge on a larger capacitor gives a proportionally smaller step
    d = netlist.design_params()
    if d["caps_c_a"] > d["caps_c_in"]:
        assert big["inj_abs_max_mv"] < small["inj_abs_max_mv"]
