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
    assert not r["pass"], r


def test_pins_and_subckt(views):
    assert sorted(lpex.ports(views["cx"])) == sorted(spex.PINS)
    assert lpex.ports(spex.dut_netlist(extract=False)) == spex.PINS


def test_layout_ratios_match_halves(views):
    bc = lpex.branch_caps(views["cx"])
    for r in ("c_in", "c_q", "c_21", "c_a", "c_12", "c_b"):
        assert len(bc[r]) == 2 and bc[r][0] == pytest.approx(bc[r][1], rel=1e-9), (r, bc[r])


def test_fringe_even_across_capacitors(views):
    """The capacitors that set f0 (c_21, c_a, c_12, c_b) carry about the same fringe per unit
    (shielded routed runs), so their ratios hold after extraction: within 0.6 fF per unit (0.45 %,
    about 0.2 % of f0) of each other. Unshielded, c_12 carried 1.6 fF per unit more than c_b."""
    _, info = lpex.effective_units(views["cx"])
    fr = {k: v for k, v in info["fringe_ff_per_unit"].items() if k in ("c_21", "c_a", "c_12", "c_b")}
    assert max(fr.values()) - min(fr.values()) < 0.6, fr


def test_ota_cell_view_for_benches(views):
    """The extracted OTA cell has the schematic's port order and the internal nets the OTA benches
    probe (labelled in the layout)."""
    from welkin.layout.caparray import ROOT
    p = spex.ota_netlist(extract=True)
    assert lpex.ports(p, "welkin_ota") == lpex.ports(ROOT / "netlist" / "welkin_ota.spice", "welkin_ota")
    text = p.read_text()
    for net in ("cmfb", "tail", "foldp", "srcp"):
        assert f" {net} " in text, net
