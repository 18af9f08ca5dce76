"""Monte Carlo of the block's MiM capacitors as netlisted, against the kit's mismatch model.

Every cap_mim_m3_1 instance of welkin_biquad (welkin.layout.lvs.flatten: the block's own cap lines
with their W, L, m and mult as evaluated from the design file) is placed COPIES times in one deck
under the kit's mismatch section; each copy draws its own mismatch. The relative spread of each
instance over its copies is held against the spread of the array the layout draws: m units of
W x L, sigma_unit/sqrt(m) (welkin.analysis.kitdata.mim_sigma). The kit model divides its mismatch
by `mult`, not `m`: an array netlisted with m= alone draws the spread of one unit.

measure(corner, seed, lib_suffix) -> {"mim_sigma_ratio": pooled (sigma measured / expected),
"mim_spread_pass": within the chi-square bounds (spread_check), ...}; evaluate() is its pure part.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from welkin.analysis.kitdata import mim_sigma
from welkin.ngspice import corner_header, run_deck

COPIES = 40
F_AC = 1e6


def deck(caps: list[dict], corner: dict, seed: int, lib_suffix: str, copies: int = COPIES) -> str:
    """One AC point; every copy of every cap driven by its own 1 V AC source, top plate to ground."""
    lines = [f"* MiM arrays of welkin_biquad, {copies} mismatch draws of each (welkin/biquadsim/mim_mc.py)",
             corner_header(corner["lib"] + lib_suffix, corner["temperature"], corner["vdd"], seed).rstrip()]
    ctl = []
    for i, c in enumerate(caps):
        for k in range(copies):
            n = f"c{i}_{k}"
            lines.append(f"X{n} t{n} 0 {c['model']} W={c['w']:.6g} L={c['l']:.6g} mult={c['mult']} m={c['m']}")
            lines.append(f"V{n} t{n} 0 dc 0 ac 1")
            ctl += [f"let {n} = abs(imag(i(v{n})))/(2*pi*{F_AC:g})", f"echo RESULT {n} $&{n}"]
    return "\n".join(lines + [".control", f"ac lin 1 {F_AC:g} {F_AC:g}"] + ctl + [".endc", ".end"]) + "\n"


def spread(caps: list[dict], results: dict, copies: int = COPIES) -> list[dict]:
    """Pure: per instance, the relative sample sigma over its copies and the array's expected one."""
    out = []
    for i, c in enumerate(caps):
        v = np.array([results[f"c{i}_{k}"] for k in range(copies)])
        out.append({"name": c["name"], "units": c["m"], "c_f": float(v.mean()),
                    "sigma_rel": float(v.std(ddof=1) / v.mean()),
                    "expected_rel": mim_sigma(c["w"], c["l"], c["m"])})
    return out


def pooled_ratio(rows: list[dict]) -> float:
    """sqrt of the mean of (sigma/expected)^2 over the instances: 1 when the spread is the array's."""
    return math.sqrt(sum((r["sigma_rel"] / r["expected_rel"]) ** 2 for r in rows) / len(rows))


def ratio_bounds(n_rows: int, copies: int = COPIES, p: float = 1e-3) -> tuple[float, float]:
    """Two-sided bounds (probability p outside) on pooled_ratio, or on one sample sigma over the
    true one, for a correct model: chi-square with n_rows * (copies - 1) degrees of freedom."""
    from scipy.stats import chi2
    dof = n_rows * (copies - 1)
    return math.sqrt(chi2.ppf(p / 2, dof) / dof), math.sqrt(chi2.ppf(1 - p / 2, dof) / dof)


def spread_check(rows: list[dict], copies: int = COPIES, p: float = 1e-3) -> tuple[bool, float, tuple[float, float]]:
    """Pure gate on the pooled spread: (passed, pooled_ratio, (lo, hi)); passed when the ratio lies
    strictly inside ratio_bounds (a spread too narrow fails as well as one too wide)."""
    r = pooled_ratio(rows)
    lo, hi = ratio_bounds(len(rows), copies, p)
    return lo < r < hi, r, (lo, hi)


def evaluate(caps: list[dict], results: dict, copies: int = COPIES) -> dict:
    """Pure: the measure's figures from the deck's results (RESULT c<i>_<k> values)."""
    rows = spread(caps, results, copies)
    ok, ratio, (lo, hi) = spread_check(rows, copies)
    return {"mim_sigma_ratio": ratio, "mim_ratio_bounds": [lo, hi], "mim_spread_pass": ok,
            "mim_rows": rows, "mim_copies": copies}


def caps_of_netlist(path: Path) -> list[dict]:
    """The MiM instances of a flat netlist (an extracted view for simulation) as flatten lists them."""
    from welkin.layout.lvs import _kv
    out = []
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        if t and t[0][:1] in "Xx" and any(w.endswith("cap_mim_m3_1") for w in t):
            pos, kv = _kv(t[1:])
            out.append({"name": t[0].lower(), "model": pos[-1], "w": float(kv["w"]), "l": float(kv["l"]),
                        "m": int(kv.get("m", 1)), "mult": int(kv.get("mult", 1))})
    return out


def measure(corner: dict, seed: int, lib_suffix: str, cells: Path | None = None, tag: str = "",
            caps: list[dict] | None = None) -> dict:
    """cells: a folder with copies of the cell files (a planted fault); else netlist/. caps: other
    instances (caps_of_netlist of an extracted view) in place of the block's netlisted ones."""
    from welkin.layout.lvs import flatten
    caps = caps if caps is not None else flatten("welkin_biquad", cells)["caps"]
    r = run_deck(deck(caps, corner, seed, lib_suffix), Path("bench") / "mim_mc" / (tag or corner["name"]),
                 name="mim_mc")
    return evaluate(caps, r.results)
