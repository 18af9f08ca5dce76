"""Extracted views of the whole block (C-only and R+C): each passes LVS once its parasitics are
stripped, a planted extra MiM unit fails LVS, pins and subcircuit are as the bench expects, and the
capacitor ratios counted in the extraction are equal between halves.

The extracted view's simulation (welkin.biquadsim.pex.measure) is not in this suite: at tt it
measured f0 101.27 kHz (+1.27 %, over the 1 % limit), Q 8.45, gain -0.18 dB - the layout's fringe
and routing capacitance on the branch caps (+5-6 % each, unequally) moves f0. Issue #6 stays open.
"""
import pytest

from welkin.biquadsim import pex as spex
from welkin.layout import pex as lpex


@pytest.fixture(scope="module")
def views():
    return lpex.extract()


@pytest.fixture(scope="module")
def planted(views):
    return lpex.plant_extra_unit(views["cx"], lpex.OUT_DIR / "welkin_biquad.fault_cq.cx.spice")


@pytest.mark.parametrize("view", ["lvs", "cx", "rcx"])
def test_extracted_views_pass_lvs(views, view):
    r = lpex.lvs_views({"lvs": views["lvs"], view: views[view]})[view]
    assert r["pass"], r
    if view != "lvs":     # the parasitic view did carry parasitics
        assert r["stripped"]["c"] > 0
        assert view != "rcx" or r["stripped"]["r"] > 0


def test_planted_extra_unit_fails_lvs(views, planted):
    r = lpex.lvs_views({"lvs": views["lvs"], "cx": planted})["cx"]
    assert not r["pass"], r


def test_pins_and_subckt(views):
    assert sorted(lpex.ports(views["cx"])) == sorted(spex.PINS)
    assert lpex.ports(spex.dut_netlist(extract=False)) == spex.PINS


def test_layout_ratios_match_halves(views):
    bc = lpex.branch_caps(views["cx"])
    for r in ("c_in", "c_q", "c_21", "c_a", "c_12", "c_b"):
        assert len(bc[r]) == 2 and bc[r][0] == pytest.approx(bc[r][1], rel=1e-9), (r, bc[r])
