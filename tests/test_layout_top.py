"""Top-level layout welkin_biquad: full-deck Magic DRC, netgen LVS against the flattened,
params-evaluated netlist (dummy MiMs from the design file), bounding-box area against the spec, the
steps that read the one build, and planted layout faults that LVS must catch (tests/faults.py:
copies under build/faults/, never the sources or build/layout/top).
"""
import json
import re
from pathlib import Path

import faults
import pytest

from welkin import spec
from welkin.layout import top
from welkin.layout.verify import drc, drc_clean
from welkin.netlist import design_params


def _state(d):
    return {f.name: (f.stat().st_mtime_ns, f.stat().st_size) for f in sorted(d.iterdir()) if f.is_file()}


@pytest.fixture(scope="module")
def built():
    return top.build(gds=True)


@pytest.fixture(scope="module")
def planted(built):
    """Every fault of tests/faults.py planted once; the build's files before and after."""
    before = _state(top.OUT_DIR)
    dirs = {name: getattr(faults, name)() for name in faults.ALL}
    return dirs, before, _state(top.OUT_DIR)


def test_klayout_drc_second_opinion(built):
    """KLayout's sky130A_mr deck on the written GDS (Magic's full deck is the sign-off)."""
    import shutil
    import subprocess
    import xml.etree.ElementTree as ET

    from welkin import kit
    if not shutil.which("klayout"):
        pytest.fail("klayout not on PATH")
    deck = kit.kit_file("libs.tech/klayout/drc/sky130A_mr.drc")
    rep = top.OUT_DIR / f"{top.CELL}.lyrdb"
    subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={top.OUT_DIR / top.CELL}.gds",
                    "-rd", f"top_cell={top.CELL}", "-rd", f"report={rep}", "-rd", "feol=true",
                    "-rd", "beol=true", "-rd", "offgrid=true"], check=True, capture_output=True)
    items = ET.parse(rep).getroot().find("items")
    assert items is not None and len(items) == 0, f"{len(items)} KLayout DRC items"


def test_drc_zero(built):
    r = drc([top.CELL], top.OUT_DIR)[top.CELL]
    assert drc_clean(r), r


def test_lvs_match(built):
    r = top.lvs()
    assert r["pass"], r


def test_area_vs_spec(built):
    """Bounding box of the top cell (area.json, written by the build) against the spec's area row."""
    lim = spec.load()["area"]
    a = json.loads((top.OUT_DIR / "area.json").read_text())["area_mm2"]
    assert a > 0
    assert a <= lim.maximum, f"block area {a:.4f} mm2 > {lim.maximum} mm2"


@pytest.mark.parametrize("fault", ["open_s1p", "short"])
def test_planted_fault_fails_lvs(planted, fault):
    r = top.lvs(planted[0][fault])
    assert not r["pass"], f"{fault}: LVS did not catch it ({r['report']})"
    assert r["mismatch"], r


def test_narrowed_switches_fail_lvs(planted):
    """Every tgate nFET 0.5 um narrower than the design file's width: netgen ends on "Circuits
    match uniquely." and reports the tgate cell's property errors, which fail LVS."""
    r = top.lvs(planted[0]["narrow_switches"])
    w = design_params()["switch_nmos_w_um"]
    assert r["final"] == "Circuits match uniquely." and not r["mismatch"], r
    assert r["property_errors"] and not r["pass"], r
    # what netgen caught is the planted width, in the tgate cell
    text = Path(r["report"]).read_text()
    assert re.search(rf"^ w circuit1: {w - 0.5:g}\s+circuit2: {w:g}\s", text, re.M), r["report"]
    assert re.search(r"had property errors:\s*\n\s*welkin_tgate\s*$", text, re.M), r["report"]


@pytest.mark.parametrize("fault", ["drop_spare_unit", "shrink_ring_piece"])
def test_dummy_fault_fails_lvs(planted, fault):
    """The array's dummies in the LVS reference come from the design file (top.dummy_caps), not
    from the layout: one spare unit missing, or one ring piece of another size, fails (as the
    dummies' property errors: every net still matches)."""
    r = top.lvs(planted[0][fault])
    assert not r["pass"], f"{fault}: LVS did not catch it ({r['report']})"
    assert r["property_errors"] and not r["mismatch"], r


def test_faults_leave_the_build_alone(planted):
    _, before, after = planted
    assert before == after


def test_steps_read_the_one_build(built, monkeypatch):
    """The area measure, the LEF and an extraction read build/layout/top and write nothing there;
    with top.build disabled they still run. Without a build the same call does reach top.build."""
    from welkin import measures
    from welkin.layout import lef
    from welkin.layout import pex as lpex

    def no_build(*a, **k):
        raise AssertionError("rebuilt the block")
    monkeypatch.setattr(top, "build", no_build)
    before = _state(top.OUT_DIR)
    assert measures.area({}, True)["area"] == built["area_mm2"]
    lef.write(faults.FAULTS / "lef" / f"{top.CELL}.lef")
    assert lpex.extract_cell("welkin_ota").exists()
    assert _state(top.OUT_DIR) == before
    monkeypatch.setattr(top, "OUT_DIR", faults.FAULTS / "no_build")
    with pytest.raises(AssertionError, match="rebuilt"):
        measures.area({}, True)
