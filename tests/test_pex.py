"""Extracted views of the whole block (C-only and R+C): each passes LVS once its parasitics are
stripped, a planted extra MiM unit fails LVS, pins and subcircuit are as the bench expects, and the
capacitor ratios counted in the extraction are equal between halves.

The benches on the extracted view (block at tt and the extreme corners, OTA cell, noise) run in the
short characterisation (tests/test_characterisation.py), which holds them against the spec file.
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
    # failed on the unit count (a property of the MiM instance), not by netgen stopping short
    assert not r["pass"] and r["property_errors"], r


def test_pins_and_subckt(views):
    assert sorted(lpex.ports(views["cx"])) == sorted(spex.PINS)
    assert lpex.ports(spex.dut_netlist(extract=False)) == spex.PINS


def test_layout_ratios_match_halves(views):
    bc = lpex.branch_caps(views["cx"])
    for r in ("c_in", "c_q", "c_21", "c_a", "c_12", "c_b"):
        assert len(bc[r]) == 2 and bc[r][0] == pytest.approx(bc[r][1], rel=1e-9), (r, bc[r])


def test_extracted_capacitors_keep_f0(views, planted):
    """H(z) of the capacitors read from the extraction (welkin.layout.pex.effective_units) puts f0
    within 0.6 % of the design's: the layout leaves most of the 1 % budget to corners and matching.
    The extraction with one more c_q unit per half (planted) is told apart by its Q."""
    from welkin.analysis import biquad
    from welkin.biquadsim import common
    d = common.design()
    f0, q, _ = biquad.f0_q_gain(lpex.effective_units(views["cx"])[0], d["f_clk_hz"])
    assert abs(f0 / d["f0_hz"] - 1) < 0.006, f0
    _, q_bad, _ = biquad.f0_q_gain(lpex.effective_units(planted)[0], d["f_clk_hz"])
    assert q_bad < 0.7 * q, (q, q_bad)


def test_extracted_ratios_on_schematic(views):
    """The extracted capacitors (charge-path model) give f0, Q and centre gain within the open
    figure's gap of the design file's counts (the schematic); the simulated gap is the runner's
    pex_biquad against biquad."""
    gap = lpex.ratio_gap(views["cx"])
    assert not lpex.gap_failures(gap), (lpex.gap_failures(gap), gap)


def test_planted_ratio_faults_leave_the_gap(views):
    """The trims cut from the array (f0 falls ~0.4 %) and the old 9.3 fF c_21_n/c_12_p coupling put
    back (Q rises ~3 %) each fail the check above (tests/faults.py)."""
    import faults
    cut = lpex.ratio_gap(faults.cut_trims())
    assert "f0_pct" in lpex.gap_failures(cut) and cut["f0_pct"] < 0, cut
    cpl = lpex.ratio_gap(faults.couple_c21n_c12p())
    assert {"q_pct", "gain_db"} <= set(lpex.gap_failures(cpl)), cpl
    assert cpl["q_pct"] > 0 and cpl["gain_db"] > 0, cpl


def test_ota_cell_view_for_benches(views):
    """The extracted OTA cell has the schematic's port order and the internal nets the OTA benches
    probe (labelled in the layout)."""
    from welkin.paths import ROOT
    p = spex.ota_netlist(extract=True)
    assert lpex.ports(p, "welkin_ota") == lpex.ports(ROOT / "netlist" / "welkin_ota.spice", "welkin_ota")
    text = p.read_text()
    for net in ("cmfb", "tail", "foldp", "srcp"):
        assert f" {net} " in text, net
