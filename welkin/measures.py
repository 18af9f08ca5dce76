"""Adapters from the cell and block benches to the runner: each returns {figure: value} for one
condition. Names that match a spec parameter are held against it; the rest feed the datasheet."""
from __future__ import annotations


def ota(corner: dict, short: bool, seed=None, lib_suffix: str = "", tag: str = "") -> dict:
    from welkin.ota import benches
    res = benches.run_corner(corner, tag=f"char_{tag}")
    out = {f"ota_{k}": v for k, v in res.items()}
    out["ota_gbw"] = res.get("gbw_hz", float("nan")) / 1e6
    return out


def clock(corner: dict, short: bool, seed=None, lib_suffix: str = "", tag: str = "") -> dict:
    """Worst case over the f_CLK range that tunes f0 across 25-150 kHz."""
    from welkin.clk import run
    runs = [run.run_clock(corner, f, tag=f"char_{tag}_") for f in run.f_clk_values(short)]
    return {"clk_gap_min_ns": min(r["fig"]["gap_min"] for r in runs),
            "clk_delay_min_ns": min(r["fig"]["delay_min"] for r in runs),
            "clk_failures": float(sum(len(r["fail"]) for r in runs))}
