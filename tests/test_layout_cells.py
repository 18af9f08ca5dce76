"""Transistor-level layout (welkin_tgate, welkin_clkgen): full-deck Magic DRC, netgen LVS against
the netlists, sizes from the design file, and planted layout faults that LVS must catch.

Sources are never touched: faults are planted in copies under build/layout/cells_faults/.
"""
import re
import shutil

import pytest

from welkin.layout import cells, lvs
from welkin.layout import verify as v
from welkin.layout.caparray import run_magic
from welkin.netlist import design_params

FAULTS = cells.OUT_DIR.parent / "cells_faults"


@pytest.fixture(scope="module")
def built():
    return cells.build_all()


def test_drc_clean(built):
    res = v.drc(list(cells.CELLS), cells.OUT_DIR)
    for c in cells.CELLS:
        assert v.drc_clean(res[c]), f"{c}: {res[c]}"


@pytest.mark.parametrize("cell", cells.CELLS)
def test_lvs_clean(built, cell):
    r = v.lvs_cell(cell, build=False)
    assert r["pass"], f"{cell}: {r}"


def test_sizes_follow_design(built):
    """Switch sizes and clock chain lengths in the LVS netlist are the design file's evaluation."""
    p = design_params()
    tg = {d["model"][-9:]: d for d in lvs.flatten("welkin_tgate")["devices"]}
    assert tg["nfet_01v8"]["w"] == p["switch_nmos_w_um"]
    assert tg["pfet_01v8"]["w"] == p["switch_pmos_w_um"]
    ls = {round(d["l"], 4) for d in lvs.flatten("welkin_clkgen")["devices"]}
    l2 = max(0.15, ((p["clock_t_nonoverlap_ns"] - 0.27) / 0.81) ** 0.5)
    assert round(l2, 4) in ls
    # the extracted layout carries the same lengths (to the drawing grid)
    ext = (cells.OUT_DIR.parent / "welkin_clkgen.mag.lvs.spice")
    if not ext.exists():
        v.extract_lvs("welkin_clkgen", cells.OUT_DIR)
    lay = {float(x) for x in re.findall(r"\bl=([\d.]+)", ext.read_text())}
    assert any(abs(x - l2) / l2 < 0.01 for x in lay), (l2, lay)


def _copy(name):
    d = FAULTS / name
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(cells.OUT_DIR, d, ignore=shutil.ignore_patterns("ext", "*.gds", "*.lyrdb"))
    return d


def _edit(d, cell, tcl):
    run_magic(f"units microns\nload {cell}\n{tcl}\nsave {cell}", d)


def _label(d, cell, n):
    """Port label box (um) from the saved .mag (magscale 1 2: 5 nm units)."""
    m = re.search(rf"^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ {n}$",
                  (d / f"{cell}.mag").read_text(), re.M)
    return [int(x) / 200 for x in m.groups()]


def _paint(layer, x1, y1, x2, y2, op="paint"):
    return f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um\n{op} {layer}"


def test_fault_short_fails_lvs(built):
    d = _copy("short")
    # met2 patch joining the port tracks of a and b
    a, b = _label(d, "welkin_tgate", "a"), _label(d, "welkin_tgate", "b")
    x = max(a[0], b[0])  # both tracks run right of their labels
    _edit(d, "welkin_tgate", _paint("metal2", x, min(a[1], b[1]), x + 0.3, max(a[3], b[3])))
    r = v.lvs_cell("welkin_tgate", cwd=d, build=False)
    # failed as a short fails (netlists differ), not by netgen stopping short of a verdict
    assert not r["pass"] and r["mismatch"], r


def test_fault_opened_net_fails_lvs(built):
    d = _copy("open")
    # cut phi1's met2 track just right of its first via (the label sits on the track's left end)
    x1, y1, x2, y2 = _label(d, "welkin_clkgen", "phi1")
    _edit(d, "welkin_clkgen", _paint("metal2", x1 + 0.45, y1 - 0.1, x1 + 0.75, y2 + 0.1, "erase"))
    r = v.lvs_cell("welkin_clkgen", cwd=d, build=False)
    assert not r["pass"] and r["mismatch"], r


def test_fault_missized_device_fails_lvs(built):
    d = FAULTS / "missized"
    flat = lvs.flatten("welkin_tgate")
    for dev in flat["devices"]:
        if dev["model"].endswith("nfet_01v8"):
            dev["w"] = round(dev["w"] * 0.95, 2)  # 5 % off: beyond netgen's 1 % tolerance
    cells.build("welkin_tgate", d, flat=flat, gds=False)
    r = v.lvs_cell("welkin_tgate", cwd=d, build=False)
    assert not r["pass"] and r["property_errors"], r


def test_fault_spacing_fails_drc(built):
    """The DRC check itself can fail on these cells: a met2 sliver 0.06 um from a track."""
    d = _copy("spacing")
    x1, y1, x2, y2 = _label(d, "welkin_tgate", "a")
    _edit(d, "welkin_tgate", _paint("metal2", x1, y2 + 0.06, x1 + 1.0, y2 + 0.26))
    r = v.drc(["welkin_tgate"], d)["welkin_tgate"]
    assert not v.drc_clean(r) and any("Metal2 spacing" in w or "met2.2" in w for w in r["why"]), r
