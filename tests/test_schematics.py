"""xschem views (xschem/*.sch, *.sym) are generated from netlist/*.spice by welkin.schematic:
they are current, netlist cleanly in xschem 3.4 with the kit's rcfile, and LVS-match (netgen,
params evaluated) the SPICE cell they view. Planted faults: a changed W, a changed MiM count."""
import re
import shutil

import pytest

from welkin import schematic as sc
from welkin.netlist import ROOT

OUT = ROOT / "build" / "tests" / "schematics"
CELLS = list(sc.subckts())


def test_schematics_current(tmp_path):
    written = sc.generate(tmp_path)
    assert written
    for p in written:
        have = sc.XDIR / p.name
        assert have.exists(), f"xschem/{p.name} missing: run python -m welkin.schematic"
        assert have.read_text() == p.read_text(), f"xschem/{p.name} stale: run python -m welkin.schematic"
    views = {p.name for p in sc.XDIR.glob("*.s[cy][hm]")}
    expected = {p.name for p in written} | {f"{c}.sym" for c in sc.HAND_SYMS}
    assert views == expected, f"views without a SPICE cell: {views - expected}"


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_spice(cell):
    r = sc.check(cell, out_dir=OUT)
    assert r["xschem_rc"] == 0 and not r["missing"], f"xschem failed: {r['netlist']}"
    assert r["pass"], f"{cell}: {r['final']}, see {r.get('report')}"


def test_simulation_netlist_clean():
    # the simulation form (kit 'format': ad/as/..., MF and m) also netlists, MiM count as m=
    rc, net, log = sc.netlist(sc.XDIR / "welkin_biquad.sch", OUT, lvs_form=False)
    text = net.read_text()
    assert rc == 0 and "IS MISSING" not in text + log, log
    assert re.search(r"^XCap s1p outp sky130_fd_pr__cap_mim_m3_1 .* m=\{caps_c_a\}", text, re.M)


def _planted(cell, old, new):
    d = OUT / f"fault_{cell}"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    text = (sc.XDIR / f"{cell}.sch").read_text()
    assert old in text
    (d / f"{cell}.sch").write_text(text.replace(old, new, 1))
    return sc.check(cell, sch=d / f"{cell}.sch", out_dir=d)


def test_planted_width_fails():
    r = _planted("welkin_tgate", r"W=\{switch_nmos_w_um\}", r"W=\{2*switch_nmos_w_um\}")
    assert r["xschem_rc"] == 0
    assert not r["pass"] and r["property_errors"], r["final"]


def test_planted_mim_count_fails():
    r = _planted("welkin_biquad", r"MF=\{caps_c_a\}", r"MF=\{caps_c_a-1\}")
    assert r["xschem_rc"] == 0
    # failed on the count (a property error), not by netgen stopping short of a verdict
    assert not r["pass"] and r["property_errors"], r["final"]


def test_planted_wrong_net_fails():
    # the nfet's gate label moved from ctl to ctl_b: both devices on one control
    r = _planted("welkin_tgate", "{name=l12 sig_type=std_logic lab=ctl}",
                 "{name=l12 sig_type=std_logic lab=ctl_b}")
    assert r["xschem_rc"] == 0
    assert not r["pass"] and r["mismatch"], r["final"]
