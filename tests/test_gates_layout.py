"""Layout-side gates, each shown to fail one step past its limit and to pass one step inside, through
the very functions the flow uses (issue 20, item 3):

- LVS report parsing (welkin.layout.lvs.lvs_passed, under run_netgen / parse_report): netgen 1.5
  reports in tests/cases/netgen_*.txt, written by netgen 1.5.321 with the kit's setup from
  tests/cases/netgen_buf.spice and one-edit layout variants of it (regenerated here and held to
  the stored verdicts);
- DRC (welkin.layout.verify.drc, verif/drc.tcl, Magic's full deck): met1 cells drawn by
  tests/cases/drc_cells.tcl one grid step (0.005 um) past and exactly at the kit's rule values;
- guard ring (welkin.layout.verify.ring_check, the ring gate of `make drc`): every ring of the one
  layout build closed; a gap of one grid step planted in a copy (tests/faults.py) open;
- MiM spread (welkin.biquadsim.mim_mc.evaluate / spread_check, under the runner's mim_arrays
  measure): synthetic draws at 0.5x, 1x and 2x the expected spread;
- area (welkin.measures.area -> welkin.speccheck.summarise): a box one spec resolution step past
  and inside the area limit.
Every file these write lies under build/ (build/gates_layout/, build/faults/, build/guardring/).
"""
import json
import math
import re
import types
from pathlib import Path

import faults
import numpy as np
import pytest

from welkin import kit, measures, spec as specmod
from welkin.biquadsim import mim_mc
from welkin.layout import caparray, guardring, lvs, top, verify
from welkin.layout.caparray import run_magic
from welkin.paths import ROOT
from welkin.speccheck import summarise

CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "gates_layout"
GRID = 0.005   # um, the drawing grid (Magic internal unit, magscale 1 2)


# ---- LVS report parsing -------------------------------------------------------------------------

# case file -> (passes, what the reason names), and the one edit of netgen_buf.spice (layout side)
# that made it: (old, new) on the text
REPORTS = {
    "netgen_unique.txt": (True, "Circuits match uniquely.", None),
    "netgen_subcell_property.txt": (False, "property errors (cells: inv;", ("W=2 L", "W=2.5 L")),
    "netgen_pins_fail.txt": (False, "pin matching failed",
                             (".subckt buf a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv",
                              ".subckt buf a yy vdd vss\nX1 a m vdd vss inv\nX2 m yy vdd vss inv")),
    "netgen_no_match.txt": (False, "netlists do not match", ("X2 m y vdd vss inv", "X2 a y vdd vss inv")),
}


@pytest.mark.parametrize("case", REPORTS)
def test_lvs_report_verdict(case):
    """Each stored report through the flow's parser: only the unique clean match passes."""
    text = (CASES / case).read_text()
    passes, reason, _ = REPORTS[case]
    ok, why = lvs.lvs_passed(text)
    assert (ok, reason in why) == (passes, True), (case, ok, why)
    assert lvs.parse_report(text)["pass"] is ok


def test_lvs_report_cases_are_what_they_claim():
    """The traps the cases hold: the subcell property error ends on "Circuits match uniquely.";
    the pin failure has every netlist matching; the mismatch ends on a pin-matching failure."""
    final = lambda n: re.findall(r"Final result:\s*(.*)", (CASES / n).read_text())[-1].strip()  # noqa: E731
    assert final("netgen_unique.txt") == final("netgen_subcell_property.txt") == "Circuits match uniquely."
    assert "had property errors" in (CASES / "netgen_subcell_property.txt").read_text()
    pins = (CASES / "netgen_pins_fail.txt").read_text()
    assert "do not match" not in pins and final("netgen_pins_fail.txt").endswith("failed pin matching.")
    assert "Netlists do not match." in (CASES / "netgen_no_match.txt").read_text()


@pytest.mark.parametrize("case", REPORTS)
def test_lvs_cases_regenerate(case):
    """netgen on the case's netlists (run_netgen: report and stdout parsed, as in the flow) gives
    the stored verdict: the stored reports are what this netgen writes."""
    passes, reason, edit = REPORTS[case]
    ref = CASES / "netgen_buf.spice"
    d = WORK / "netgen"
    d.mkdir(parents=True, exist_ok=True)
    text = ref.read_text()
    if edit:
        assert edit[0] in text, edit
        text = text.replace(edit[0], edit[1])
    lay = d / f"{Path(case).stem}.lay.spice"
    lay.write_text(text)
    r = lvs.run_netgen(lay, ref, "buf", d / case)
    assert r["pass"] is passes and reason in r["reason"], r
    assert lvs.lvs_passed((CASES / case).read_text())[0] is passes


# ---- DRC ---------------------------------------------------------------------------------------

def kit_rule_um(rule: str) -> float:
    """The value (um) of a width or spacing rule of the kit's Magic deck, by its rule name."""
    tech = kit.kit_file("libs.tech/magic/sky130A.tech").read_text()
    nm_per_lambda = int(re.search(r"^\s*scalefactor\s+(\d+)\s+nanometers", tech, re.M).group(1))
    deck = tech[re.search(r"^drc\s*$", tech, re.M).start():]
    per_lambda = int(re.search(r"^\s*scalefactor\s+(\d+)\s*$", deck, re.M).group(1))
    m = re.search(rf"^\s*(?:width|spacing)\s.*?\s(\d+)\s+(?:touching_ok\s+)?\"[^\"]*\({re.escape(rule)}\)\"",
                  deck, re.M)
    assert m, f"no rule {rule} in the kit's deck"
    return int(m.group(1)) / per_lambda * nm_per_lambda / 1000


# (rule, kind drawn by drc_cells.tcl, text Magic names the rule by)
DRC_RULES = [("met1.1", "width", "Metal1 width"), ("met1.2", "space", "Metal1 spacing")]


@pytest.fixture(scope="module")
def drc_cases():
    d = WORK / "drc"
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("*.mag"):
        f.unlink()
    cases = {}
    for rule, kind, _ in DRC_RULES:
        v = kit_rule_um(rule)
        for tag, x in (("at", v), ("past", v - GRID)):
            cases[f"drc_{rule.replace('.', '_')}_{tag}"] = (kind, round(x, 3))
    out = run_magic("set drc_cases {" + " ".join(f"{{{c} {k} {x:.3f}}}" for c, (k, x) in cases.items())
                    + f"}}\nsource {{{CASES / 'drc_cells.tcl'}}}", d)
    assert out.count("DRC_CASE ") == len(cases), out[-2000:]
    return d, verify.drc(list(cases), d)


def test_kit_rule_values():
    assert kit_rule_um("met1.1") == pytest.approx(0.14) and kit_rule_um("met1.2") == pytest.approx(0.14)


@pytest.mark.parametrize("rule,kind,name", DRC_RULES)
def test_drc_one_step_past_fails_at_rule_passes(drc_cases, rule, kind, name):
    d, res = drc_cases
    v = kit_rule_um(rule)
    at, past = (res[f"drc_{rule.replace('.', '_')}_{t}"] for t in ("at", "past"))
    assert verify.drc_clean(at), (rule, v, at)
    assert not verify.drc_clean(past), (rule, v - GRID, past)
    # it fails for that rule, named with the kit's value
    assert list(past["why"]) == [f"{name} < {v:g}um ({rule})"], past


# ---- guard ring --------------------------------------------------------------------------------

def _ring(x1, y1, x2, y2, w):
    return [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1 + w, x1 + w, y2 - w),
            (x2 - w, y1 + w, x2, y2 - w)]


def test_ring_check_is_exact_on_one_grid_step():
    """The pure check on rectangles: a square p-tap ring around a gate closes; cut by one grid step
    (0.005 um) it is open; a cut of 0 (two pieces abutting) is no gap."""
    dev = {"nmos": [(4.0, 4.0, 6.0, 6.0)]}
    ring = _ring(0.0, 0.0, 10.0, 10.0, 0.5)
    ok, msg = guardring.ring_encloses({**dev, "psubdiff": ring}, ("psubdiff",), ("nmos",))
    assert ok, msg
    left = ring[2]
    for gap, closed in ((GRID, False), (0.0, True)):
        y = 5.0
        cut = ring[:2] + ring[3:] + [(left[0], left[1], left[2], y), (left[0], y + gap, left[2], left[3])]
        ok, msg = guardring.ring_encloses({**dev, "psubdiff": cut}, ("psubdiff",), ("nmos",))
        assert ok is closed, (gap, msg)


def test_make_drc_ring_gate_on_the_build():
    """The ring gate `make drc` runs, on the one layout build: every ring closed, the designed ones
    (OTA, bias) in full, the kit devices' own rings of the switches and clock generator too."""
    top.ensure_built()
    ok, res = verify.ring_check()
    assert ok, {c: r for c, r in res.items() if not r["ok"]}
    assert set(guardring.RING_CELLS) <= set(res)
    assert all(set(res[c]) == {"ok", "p", "p_contacted", "n", "n_contacted"} for c in guardring.RING_CELLS)
    assert any(c.startswith("sky130_fd_pr__nfet") for c in res) and any(c.startswith("sky130_fd_pr__pfet") for c in res)


@pytest.fixture(scope="module")
def ring_gap_copy():
    return faults.ring_gap("welkin_ota", GRID)


def test_ring_gap_of_one_grid_step_fails(ring_gap_copy):
    """One grid step (0.005 um) cut across the OTA's outer p+ ring, in a copy of the build: the gate
    fails on that ring and only there."""
    ok, res = verify.ring_check(ring_gap_copy)
    assert not ok
    assert res["welkin_ota"]["p"].startswith("open") and res["welkin_ota"]["p_contacted"].startswith("open")
    assert [c for c, r in res.items() if not r["ok"]] == ["welkin_ota"], res


def test_make_drc_exits_nonzero_on_an_open_ring(ring_gap_copy, monkeypatch, tmp_path):
    """verify.main (`make drc`) with the DRC half stubbed clean: 0 on the build, 1 with the build
    swapped for the planted copy."""
    (tmp_path / "welkin_x.mag").write_text("magic\n")
    monkeypatch.setattr(caparray, "OUT_DIR", tmp_path)
    monkeypatch.setattr(verify, "drc", lambda cells, cwd: {c: {"total": 0, "why": {}} for c in cells})
    assert verify.main() == 0
    monkeypatch.setattr(top, "OUT_DIR", ring_gap_copy)
    assert verify.main() == 1
    summary = json.loads((tmp_path / "drc_summary.json").read_text())["guard_rings"]
    assert not summary[f"{ring_gap_copy.name}/welkin_ota"]["ok"]


# ---- MiM spread --------------------------------------------------------------------------------

def _draws(caps, scale, seed=20):
    """Synthetic deck results: each copy's capacitance with `scale` x the expected spread."""
    rng = np.random.default_rng(seed)
    res = {}
    for i, c in enumerate(caps):
        s = mim_mc.mim_sigma(c["w"], c["l"], c["m"]) * scale
        for k, v in enumerate(1e-12 * c["m"] * (1 + s * rng.standard_normal(mim_mc.COPIES))):
            res[f"c{i}_{k}"] = float(v)
    return res


@pytest.mark.parametrize("scale,passes", [(0.5, False), (1.0, True), (2.0, False)])
def test_mim_spread_gate(scale, passes, monkeypatch):
    """The runner's mim_arrays measure on the block's own MiM instances, the deck's run replaced
    by synthetic draws (fixed seed): half and twice the expected spread fail, the expected passes."""
    caps = lvs.flatten("welkin_biquad")["caps"]
    draws = _draws(caps, scale)
    monkeypatch.setattr(mim_mc, "run_deck", lambda *a, **k: types.SimpleNamespace(results=draws))
    sp = specmod.load()
    r = measures.mim_arrays(sp.corner("tt"), True, tag="gate_synthetic")
    assert r["mim_spread_pass"] is passes, (scale, r["mim_sigma_ratio"], r["mim_ratio_bounds"])
    assert r["mim_sigma_ratio"] == pytest.approx(scale, rel=0.15)
    assert mim_mc.evaluate(caps, draws)["mim_spread_pass"] is passes


# ---- area --------------------------------------------------------------------------------------

def _bbox_area(bbox):
    """The build's arithmetic (welkin.layout.top.build -> area.json): um2, and mm2 to 1e-6."""
    x1, y1, x2, y2 = bbox
    a = (x2 - x1) * (y2 - y1)
    return round(a, 1), round(a * 1e-6, 6)


def _area_row(value):
    rows = summarise(specmod.load(), {"tt": {"area": value}})
    return next(r for r in rows if r["name"] == "area")


def test_area_of_the_build():
    """The runner's area measure on the one build: area.json's figure is its bounding box's, and
    the spec row holds it."""
    info = top.ensure_built()
    assert (info["area_um2"], info["area_mm2"]) == _bbox_area(info["bbox_um"])
    a = measures.area({}, True)["area"]
    assert a == info["area_mm2"] and _area_row(a)["passed"] is True


@pytest.mark.parametrize("side,passes", [(+1, False), (-1, True)])
def test_area_one_resolution_step(side, passes, monkeypatch):
    """A bounding box as wide as the block's, its height on the drawing grid making the area one
    spec resolution step past (fails) or inside (passes) the area limit, through the runner's area
    measure (a build folder holding that box's area.json) and summarise."""
    lim = specmod.load()["area"]
    assert lim.maximum is not None and lim.minimum is None and math.isfinite(lim.resolution)
    x1, y1, x2, _ = top.ensure_built()["bbox_um"]
    target_um2 = (lim.maximum + side * lim.resolution) * 1e6
    rnd = math.ceil if side > 0 else math.floor
    h = rnd(target_um2 / (x2 - x1) / GRID) * GRID
    box = (x1, y1, x2, round(y1 + h, 3))
    um2, mm2 = _bbox_area(box)
    assert abs(mm2 - (lim.maximum + side * lim.resolution)) < lim.resolution / 10
    d = WORK / f"area_{'past' if side > 0 else 'inside'}"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{top.CELL}.mag").write_text("magic\n")
    (d / "area.json").write_text(json.dumps({"bbox_um": box, "area_um2": um2, "area_mm2": mm2,
                                             "leaf_area_um2": 0.0}) + "\n")
    monkeypatch.setattr(top, "OUT_DIR", d)
    a = measures.area({}, True)["area"]
    assert a == mm2
    row = _area_row(a)
    assert row["passed"] is passes, row
