"""The block's MiM arrays draw the mismatch of the units the layout draws (m units of the design's
unit, sigma_unit/sqrt(m)), not that of one unit: the kit model divides by `mult`, not `m`."""
import re
import shutil

import numpy as np

from welkin import spec as specmod
from welkin.biquadsim import mim_mc
from welkin.paths import BUILD, ROOT


def _run(cells=None, tag="", caps=None):
    sp = specmod.load()
    mc = sp.monte_carlo
    return mim_mc.measure(sp.corner("tt"), mc["seed"], mc["lib_suffix"], cells=cells, tag=tag, caps=caps)


def test_arrays_draw_the_spread_of_their_units():
    r = _run(tag="test")
    lo, hi = r["mim_ratio_bounds"]
    assert lo < r["mim_sigma_ratio"] < hi, (r["mim_sigma_ratio"], lo, hi)
    big = [x for x in r["mim_rows"] if x["units"] > 1]
    assert {x["units"] for x in big} >= {51, 45, 8, 7}, big


def test_planted_array_without_mult_is_caught():
    """Planted: a copy of the cell files whose block caps pass m= only (the kit then draws the
    spread of one unit for the whole array)."""
    cells = BUILD / "faults" / "mim_no_mult"
    shutil.rmtree(cells, ignore_errors=True)
    shutil.copytree(ROOT / "netlist", cells)
    f = cells / "welkin_biquad.spice"
    text, n = re.subn(r" mult=\{[^}]*\}", "", f.read_text())
    assert n >= 5
    f.write_text(text)
    r = _run(cells, tag="fault_no_mult")
    assert r["mim_sigma_ratio"] > r["mim_ratio_bounds"][1], r["mim_sigma_ratio"]


def test_spread_and_pooled_ratio_on_synthetic_draws():
    """Pure post-processing: draws of the expected spread give a ratio near 1 inside the bounds;
    draws 2x too wide fall outside."""
    rng = np.random.default_rng(1)
    caps = [{"name": f"c{i}", "model": "m", "w": 8.0, "l": 8.0, "m": m, "mult": m} for i, m in
            enumerate((1, 7, 8, 45, 51) * 4)]
    for scale, inside in ((1.0, True), (2.0, False)):
        res = {}
        for i, c in enumerate(caps):
            s = mim_mc.mim_sigma(c["w"], c["l"], c["m"]) * scale
            for k, v in enumerate(1e-12 * (1 + s * rng.standard_normal(mim_mc.COPIES))):
                res[f"c{i}_{k}"] = v
        rows = mim_mc.spread(caps, res)
        lo, hi = mim_mc.ratio_bounds(len(rows))
        assert (lo < mim_mc.pooled_ratio(rows) < hi) == inside, (scale, mim_mc.pooled_ratio(rows))


def test_extracted_view_arrays_draw_the_spread_of_their_units():
    """The C-only view for simulation merges the units the layout draws one by one into one
    instance (welkin.layout.pex.merge_parallel): with mult=N it draws their spread; planted, the
    same netlist with mult dropped (the merge before this check) draws one unit's spread."""
    from welkin.biquadsim import pex
    sim = pex.dut_netlist("cx")
    caps = mim_mc.caps_of_netlist(sim)
    assert max(c["m"] for c in caps) >= 45 and all(c["mult"] == c["m"] for c in caps), caps[:3]
    r = _run(tag="extracted", caps=caps)
    lo, hi = r["mim_ratio_bounds"]
    assert lo < r["mim_sigma_ratio"] < hi, (r["mim_sigma_ratio"], lo, hi)
    bad = BUILD / "faults" / "cx_no_mult.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(re.sub(r" mult=\d+", "", sim.read_text()))
    r = _run(tag="extracted_fault", caps=mim_mc.caps_of_netlist(bad))
    assert r["mim_sigma_ratio"] > r["mim_ratio_bounds"][1], r["mim_sigma_ratio"]
