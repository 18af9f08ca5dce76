"""Top-level layout welkin_biquad: full-deck Magic DRC, netgen LVS against the flattened,
params-evaluated netlist, bounding-box area against the spec, and planted layout faults (an opened
summing node, a short between two nets) that LVS must catch. Faults are built into copies under
build/layout/top_fault_*, never into the sources.
"""
import json

import pytest

from welkin import spec
from welkin.layout import top
from welkin.layout.verify import drc, drc_clean

FAULT_DIR = top.OUT_DIR.parent


@pytest.fixture(scope="module")
def built():
    return top.build(gds=True)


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
                    "-rd", "beol=true", "-rd", "offgrid=true"], check=True, capture_output=True, timeout=600)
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
def test_planted_fault_fails_lvs(built, fault):
    d = FAULT_DIR / f"top_fault_{fault}"
    top.build(d, fault=fault)
    r = top.lvs(d)
    assert not r["pass"], f"{fault}: LVS did not catch it ({r['report']})"
    assert r["mismatch"], r


def test_lvs_parser_fails_subcell_property_error():
    """A narrowed switch inside a subcell: netgen ends in "Circuits match uniquely." but lists the
    cell under property errors (tests/cases/netgen/); the same report without that part passes."""
    from welkin.layout import lvs
    from welkin.paths import ROOT
    text = (ROOT / "tests" / "cases" / "netgen" / "subcell_property_error.txt").read_text()
    assert not lvs.parse_report(text)["pass"]
    clean = text.replace("Netlists match uniquely with property errors.", "Netlists match uniquely.")
    clean = "\n".join(ln for ln in clean.splitlines()
                      if "property errors" not in ln and "W circuit1" not in ln and "welkin_tgate" != ln.strip())
    assert lvs.parse_report(clean)["pass"], clean
