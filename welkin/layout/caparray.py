"""Capacitor arrays of the biquad: placement (common centroid) in Python, geometry in Magic Tcl.

The unit counts and unit size come from design/welkin_biquad_design.yaml. This module decides
which unit of which capacitor sits in which grid cell, writes that as a Tcl parameter file under
build/layout/, and runs layout/welkin_caparray.tcl in Magic to draw, route and label the arrays.

Placement, per integrator array (inner grid of ncols x nrows, ringed by dummies in the layout):
- columns come in mirror pairs (c, ncols-1-c), ordered from the centre out, and alternate between
  the p and n halves, so the halves are interleaved column-pair by column-pair;
- a unit at (c, r) is paired with one at the point mirror (ncols-1-c, nrows-1-r) of the same
  capacitor half, so each half with an even count has its centroid exactly at the array centre;
- odd counts leave one single unit per half: X_p and X_n take one mirror pair in the central
  columns, so X_p and X_n are offset from the centre by equal and opposite amounts (<= 1/2 pitch
  across, a row or so up/down when several caps are odd);
- small capacitors go near the centre rows, the integrating cap around them; spare cells fall on
  the outer rows of the outer columns, next to the dummy ring, and become dummies joined to it.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
from pathlib import Path

import yaml

from welkin import kit

ROOT = Path(__file__).resolve().parents[2]
DESIGN_FILE = ROOT / "design" / "welkin_biquad_design.yaml"
OUT_DIR = ROOT / "build" / "layout"
GENERATOR = ROOT / "layout" / "welkin_caparray.tcl"

# Which capacitors each integrator's array holds (fixed by the topology, not by numbers).
ARRAYS = {"int1": ("c_in", "c_q", "c_21", "c_a"), "int2": ("c_12", "c_b")}
DUMMY = "dummy"


def load_design(path: Path = DESIGN_FILE) -> dict:
    d = yaml.safe_load(Path(path).read_text())
    for k in ("w_um", "l_um"):
        if not isinstance(d["cap_unit"].get(k), (int, float)):
            raise ValueError(f"design: cap_unit.{k} missing or not a number")
    for arr in ARRAYS.values():
        for c in arr:
            n = d["caps"].get(c)
            if not isinstance(n, int) or n < 1:
                raise ValueError(f"design: caps.{c} must be a positive integer unit count, got {n!r}")
    return d


def _rows_centre_out(nrows: int) -> list[int]:
    mid = (nrows - 1) / 2
    return sorted(range(nrows), key=lambda r: (abs(r - mid), r))


def assign(counts: dict[str, int], nrows: int) -> tuple[int, dict[tuple[int, int], str]]:
    """Place units of each cap half (counts are per half). Returns (ncols, {(col,row): net})
    with net like 'c_a_p' or 'dummy'."""
    n_half = sum(counts.values())
    small_first = sorted(counts, key=lambda c: (counts[c], c))
    singles = [c for c in small_first if counts[c] % 2]
    # the p columns also hold the n twin of each odd single
    pairs_per_half = math.ceil((n_half + len(singles)) / (2 * nrows))
    ncols = 4 * pairs_per_half
    rows = _rows_centre_out(nrows)

    def cell_pairs(j):  # mirror cell pairs of column pair j (0 = centre), centre rows first
        cl, cr = ncols // 2 - 1 - j, ncols // 2 + j
        return [((cl, r), (cr, nrows - 1 - r)) for r in rows]

    slots = {"p": [cp for j in range(0, 2 * pairs_per_half, 2) for cp in cell_pairs(j)],
             "n": [cp for j in range(1, 2 * pairs_per_half, 2) for cp in cell_pairs(j)]}
    # odd singles: X_p and X_n on one mirror pair at the centre, so the pair's centroid is exact
    items = {"p": [(f"{c}_p", f"{c}_n") for c in singles], "n": []}
    for h in "pn":
        items[h] += [(f"{c}_{h}", f"{c}_{h}") for c in small_first for _ in range(counts[c] // 2)]
    grid: dict[tuple[int, int], str] = {}
    for h in "pn":
        if len(items[h]) > len(slots[h]):
            raise ValueError("placement overflow")  # cannot happen with pairs_per_half above
        for (a, b), (ca, cb) in zip(items[h], slots[h]):
            grid[ca], grid[cb] = a, b
        for ca, cb in slots[h][len(items[h]):]:
            grid[ca] = grid[cb] = DUMMY
    return ncols, grid


def channel_tracks(ncols: int, nrows: int, grid: dict) -> list[int]:
    """Tracks in each vertical channel: bottom plates of the column left, top plates right."""
    out = []
    for k in range(ncols + 1):
        left = {grid[(k - 1, r)] for r in range(nrows) if k > 0} - {DUMMY}
        right = {grid[(k, r)] for r in range(nrows) if k < ncols} - {DUMMY}
        out.append(len(left) + len(right))
    return out


def estimate_area(ncols: int, nrows: int, grid: dict, w_um: float, l_um: float) -> float:
    """Rough bbox (um2) of the generated array, only to choose the row count. It follows the
    generator's spacings (column pitch w + 3.46 + 0.7 per track, row pitch l + 1.6, a 0.9 um bus
    per net); the area reported is measured on the layout."""
    width = (w_um + 1.86) + sum(max(w_um + 3.06, w_um + 3.46 + 0.7 * t)
                                for t in channel_tracks(ncols, nrows, grid))
    nets = len(set(grid.values()) - {DUMMY})
    height = (nrows + 2) * (l_um + 1.6) + 2 * (1.2 + 0.9 * nets)
    return width * height


def choose_rows(counts: dict[str, int], w_um: float, l_um: float) -> int:
    """Row count giving the smallest estimated area with an aspect ratio within 1:2."""
    best = None
    for r in range(3, 31):
        ncols, grid = assign(counts, r)
        a = estimate_area(ncols, r, grid, w_um, l_um)
        aspect = (ncols * (w_um + 4)) / (r * (l_um + 1.6))
        if 0.5 <= aspect <= 2 and (best is None or a < best[0]):
            best = (a, r)
    return best[1]


def centroids(ncols: int, nrows: int, grid: dict) -> dict[str, tuple[float, float]]:
    """Centroid offset from the array centre, in cell pitches, per net."""
    acc: dict[str, list] = {}
    for (c, r), net in grid.items():
        acc.setdefault(net, []).append((c - (ncols - 1) / 2, r - (nrows - 1) / 2))
    return {n: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for n, v in acc.items()}


def plan(design: dict) -> dict[str, dict]:
    out = {}
    for name, capnames in ARRAYS.items():
        counts = {c: design["caps"][c] for c in capnames}
        nrows = choose_rows(counts, design["cap_unit"]["w_um"], design["cap_unit"]["l_um"])
        ncols, grid = assign(counts, nrows)
        out[name] = {"cell": f"welkin_caparray_{name}", "caps": capnames, "counts": counts,
                     "ncols": ncols, "nrows": nrows, "grid": grid}
    return out


def write_params(path: Path, design: dict, plans: dict, row_gap_cut_um: float = 0.0) -> Path:
    """Tcl parameter file sourced by the generator. row_gap_cut_um > 0 plants a spacing fault."""
    cu = design["cap_unit"]
    lines = ["# generated by welkin.layout.caparray from design/welkin_biquad_design.yaml: do not edit",
             f"set unit_w {cu['w_um']}", f"set unit_l {cu['l_um']}",
             f"set row_gap_cut {row_gap_cut_um}", f"set arrays {{{' '.join(plans)}}}"]
    for name, p in plans.items():
        cells = " ".join(f"{{{c} {r} {net}}}" for (c, r), net in sorted(p["grid"].items()))
        lines += [f"set cell({name}) {p['cell']}", f"set caps({name}) {{{' '.join(p['caps'])}}}",
                  f"set ncols({name}) {p['ncols']}", f"set nrows({name}) {p['nrows']}",
                  f"set grid({name}) {{{cells}}}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_magic(script: str, cwd: Path, timeout: float = 300) -> str:
    """Run a Tcl script in batch Magic with the kit's rc file; return stdout (raises on failure)."""
    rc = kit.kit_file("libs.tech/magic/sky130A.magicrc")
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    f = cwd / "_run.tcl"
    f.write_text(script + "\nquit -noprompt\n")
    p = subprocess.run([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(f)],
                       cwd=cwd, capture_output=True, text=True, timeout=timeout,
                       env={**os.environ, "HOME": os.environ.get("HOME", str(cwd))})
    out = p.stdout + p.stderr
    if p.returncode != 0 or "Error parsing" in out or "GENERATOR_ERROR" in out:
        raise RuntimeError(f"magic failed in {cwd}:\n{out[-3000:]}")
    return out


def build(out_dir: Path = OUT_DIR, design_file: Path = DESIGN_FILE, row_gap_cut_um: float = 0.0,
          gds: bool = True) -> dict:
    """Generate the arrays into out_dir; returns the plans with each array's bounding box (um)."""
    design = load_design(design_file)
    plans = plan(design)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for f in list(out_dir.glob("*.mag")) + list(out_dir.glob("*.gds")):
        f.unlink()  # Magic would load stale cells from the working folder
    params = write_params(out_dir / "caparray_params.tcl", design, plans, row_gap_cut_um)
    out = run_magic(f"set param_file {{{params}}}\nset write_gds {int(gds)}\nsource {{{GENERATOR}}}",
                    out_dir)
    for m in re.finditer(r"^BBOX (\S+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)$", out, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[1:])
        p = plans[m.group(1)]
        p["bbox_um"] = (x1, y1, x2, y2)
        p["area_um2"] = (x2 - x1) * (y2 - y1)
    missing = [n for n, p in plans.items() if "bbox_um" not in p]
    if missing:
        raise RuntimeError(f"generator printed no BBOX for {missing}:\n{out[-2000:]}")
    report = {p["cell"]: {"ncols": p["ncols"], "nrows": p["nrows"], "bbox_um": p["bbox_um"],
                          "area_um2": round(p["area_um2"], 1)} for p in plans.values()}
    (out_dir / "caparray_area.json").write_text(json.dumps(report, indent=1) + "\n")
    return plans


@kit.main_guard
def main():
    plans = build()
    tot = 0.0
    for name, p in plans.items():
        tot += p["area_um2"]
        print(f"{p['cell']}: {p['ncols']}x{p['nrows']} inner + dummy ring, "
              f"bbox {p['area_um2']:.0f} um2")
    print(f"total capacitor array area {tot:.0f} um2 = {tot * 1e-6:.4f} mm2")


if __name__ == "__main__":
    main()
