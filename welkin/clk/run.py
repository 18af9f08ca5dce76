"""Run the clock and switch benches over corners and f_CLK values (limits and ranges read, never retyped).

f_CLK range: the spec's f0 tuning rows (f0 reaches 25 kHz and 150 kHz) times the design's
f_clk_hz / f0_hz ratio (40): 1 to 6 MHz.
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from welkin import bench, netlist, spec
from welkin.clk import post

from welkin.paths import ROOT
FAULT_DIR = ROOT / "build" / "faults" / "clk"
CLK_CELLS = ["welkin_clkgen.spice", "welkin_tgate.spice"]
SW_CELLS = ["welkin_tgate.spice"]
SIGNAL_SWING_V = 0.4  # signal range vcm +/- 0.4 V: the switches must pass it (docs/clk_switch_report.md)


def f_clk_range() -> tuple[float, float, float]:
    """(low, design, high) f_CLK in Hz."""
    sp, d = spec.load(), netlist.design_params()
    ratio = d["f_clk_hz"] / d["f0_hz"]
    return (ratio * sp["f0_tuning_min"].typical * 1e3, d["f_clk_hz"],
            ratio * sp["f0_tuning_max"].typical * 1e3)


def f_clk_values(short: bool) -> list[float]:
    lo, mid, hi = f_clk_range()
    return [lo, mid, hi] if short else sorted(set(np.linspace(lo, hi, 6).tolist()) | {mid})


def corners(short: bool) -> list[dict]:
    sp = spec.load()
    return sp.short_corners if short else sp.corners


def _jobs() -> int:
    return int(os.environ.get("WELKIN_JOBS", min(2, len(os.sched_getaffinity(0)))))


def _pmap(fn, items):
    with ThreadPoolExecutor(_jobs()) as ex:
        return list(ex.map(fn, items))


def clkgen_variant_nodelay() -> str:
    """Planted fault: the clock generator with its non-overlap delay removed, written under
    build/. Each side's feedback is taken from the NOR output through a minimum-length D2 instead
    of after D1 (the phiNd delay) and the long-L D2. Returns the path for bench cells."""
    src = (ROOT / "netlist" / "welkin_clkgen.spice").read_text()
    old = "XD2A d b1 avdd avss welkin_clk_inv l={l2}"
    if src.count(old) != 1:
        raise RuntimeError("fault substitution point not found in netlist/welkin_clkgen.spice")
    FAULT_DIR.mkdir(parents=True, exist_ok=True)
    p = FAULT_DIR / "welkin_clkgen_nodelay.spice"
    p.write_text(src.replace(old, "XD2A n b1 avdd avss welkin_clk_inv"))
    return str(p)


def run_clock(corner: dict, f_clk: float, tag: str = "", clkgen: str | None = None,
              params: dict | None = None) -> dict:
    cells = [clkgen or CLK_CELLS[0], CLK_CELLS[1]]
    r = bench.run("clk_nonoverlap", corner, tag=f"{tag}{corner['name']}_{f_clk / 1e6:g}MHz",
                  params={"f_clk_hz": f_clk, **(params or {})}, cells=cells)
    fig = post.clock_figures(r.results)
    return {"corner": corner, "f_clk": f_clk, "fig": fig, "fail": post.clock_failures(fig),
            "folder": str(r.folder)}


def clock_sweep(short: bool = True) -> list[dict]:
    items = [(c, f) for c in corners(short) for f in f_clk_values(short)]
    return _pmap(lambda cf: run_clock(*cf), items)


def _range_params() -> dict:
    vcm = spec.load().default("vcm")
    return {"sw_v_lo": vcm - SIGNAL_SWING_V, "sw_v_hi": vcm + SIGNAL_SWING_V}


def run_ron(corner: dict, tag: str = "", params: dict | None = None) -> dict:
    r = bench.run("sw_ron", corner, tag=f"{tag}{corner['name']}", cells=SW_CELLS,
                  params={**_range_params(), **(params or {})})
    lim = netlist.design_params()["switch_ron_max_ohm"]
    return {"corner": corner, "res": r.results, "ron_max_ohm": lim,
            "fail": post.ron_failures(r.results, lim)}


def run_injection(corner: dict, cap_key: str = "caps_c_in") -> dict:
    r = bench.run("sw_inject", corner, tag=f"{corner['name']}_{cap_key}", cells=SW_CELLS,
                  params={**_range_params(), "sw_c_units": cap_key})
    d = netlist.design_params()
    c_f = d[cap_key] * d["cap_unit_c_f"]
    return {"corner": corner, "cap": cap_key, "c_f": c_f, **post.injection_figures(r.results)}


def switch_sweep(short: bool = True) -> tuple[list[dict], list[dict]]:
    cs = corners(short)
    ron = _pmap(run_ron, cs)
    inj = _pmap(lambda a: run_injection(*a), [(c, k) for c in cs for k in ("caps_c_in", "caps_c_a")])
    return ron, inj
