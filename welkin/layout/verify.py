"""Magic DRC (full deck) and extraction of generated cells, parsed into Python figures.

DRC counts come from verif/drc.tcl ("drc list count total" and "drc listall why"); a cell is
clean only when its total is 0 and no rule is listed. Extraction writes an LVS-style SPICE
netlist (ext2spice lvs) under <dir>/ext/, from which unit capacitors are counted per net pair.
"""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

from welkin.layout.caparray import run_magic
from welkin.paths import ROOT

DRC_SCRIPT = ROOT / "verif" / "drc.tcl"


def drc(cells: list[str], cwd: Path) -> dict[str, dict]:
    """{cell: {"total": n, "why": {rule: boxes}}} for .mag cells in cwd."""
    out = run_magic(f"set drc_cells {{{' '.join(cells)}}}\nsource {{{DRC_SCRIPT}}}", Path(cwd))
    res: dict[str, dict] = {}
    for c in re.findall(r"^DRC_MISSING (\S+)$", out, re.M):
        raise FileNotFoundError(f"DRC: no {c}.mag in {cwd}")
    for c, n in re.findall(r"^DRC_TOTAL (\S+) (\d+)$", out, re.M):
        res[c] = {"total": int(n), "why": {}}
    for c, why, n in re.findall(r"^DRC_WHY (\S+) (.*) \| (\d+)$", out, re.M):
        res[c]["why"][why] = int(n)
    missing = set(cells) - set(res)
    if missing:
        raise RuntimeError(f"DRC printed no count for {sorted(missing)}:\n{out[-2000:]}")
    return res


def drc_clean(r: dict) -> bool:
    return r["total"] == 0 and not r["why"]


def extract(cells: list[str], cwd: Path) -> dict[str, Path]:
    """LVS netlists (ext2spice lvs) of the cells; returns {cell: spice path}."""
    cwd = Path(cwd).resolve()
    (cwd / "ext").mkdir(parents=True, exist_ok=True)
    script = "\n".join(f"load {c}\nextract path ext\nextract all\next2spice lvs\n"
                       f"ext2spice -p ext -o ext/{c}.spice" for c in cells)
    run_magic(script, cwd)
    return {c: cwd / "ext" / f"{c}.spice" for c in cells}


def mim_units(spice: Path, cell: str) -> tuple[list[str], Counter]:
    """Ports of `cell` and the count of MiM units per (top, bottom) net pair, flattening one level
    of unit subcells (each holding one sky130_fd_pr__cap_mim_m3_1)."""
    text = Path(spice).read_text().replace("\n+", " ")
    subs = {m.group(1): (m.group(2).split(), m.group(3))
            for m in re.finditer(r"^\.subckt (\S+)(.*?)\n(.*?)^\.ends", text, re.M | re.S)}
    unit_pins = {}  # subckt name -> (index of top pin, index of bottom pin)
    for name, (pins, body) in subs.items():
        devs = [l.split() for l in body.splitlines() if l.startswith("X")]
        if len(devs) == 1 and devs[0][3] == "sky130_fd_pr__cap_mim_m3_1":
            unit_pins[name] = (pins.index(devs[0][1]), pins.index(devs[0][2]))
    ports, body = subs[cell]
    count: Counter = Counter()
    for line in body.splitlines():
        f = line.split()
        if not f or not f[0].startswith("X"):
            continue
        sub = next((x for x in f[1:] if x in unit_pins), None)
        if sub is None and "sky130_fd_pr__cap_mim_m3_1" in f:  # a flat device
            count[(f[1], f[2])] += 1
        elif sub is not None:
            nets = f[1:f.index(sub)]
            it, ib = unit_pins[sub]
            count[(nets[it], nets[ib])] += 1
    return ports, count


def ring_check(folder: Path | None = None, work: Path | None = None) -> tuple[bool, dict]:
    """The guard-ring gate of `make drc`: every ring of the build in folder (default the one
    layout build, build/layout/top; only read, flat views in work, default build/guardring/<name>)
    through welkin.layout.guardring.check_build. (all closed, {cell: result})."""
    from welkin.layout import guardring, top
    folder = Path(folder or top.OUT_DIR).resolve()
    work = Path(work or ROOT / "build" / "guardring" / folder.name)
    res = guardring.check_build(folder, work)
    return all(r["ok"] for r in res.values()), res


def main() -> int:
    """`make drc`: full-deck DRC of every generated cell under build/layout/ (planted-fault and
    what-if copies and flat views excepted), and the guard-ring check of every ring of the one
    layout build (ring_check); non-zero on any DRC error or open ring."""
    import json
    from welkin.layout import top
    from welkin.layout.caparray import OUT_DIR
    groups: dict[Path, list[str]] = {}
    for p in sorted(Path(OUT_DIR).rglob("welkin_*.mag")):
        rel = p.relative_to(OUT_DIR).parts[:-1]
        if any("fault" in d or d in ("extra_unit", "ext") for d in rel) or p.stem.endswith("_flat"):
            continue
        groups.setdefault(p.parent, []).append(p.stem)
    if not groups or not (top.OUT_DIR / f"{top.CELL}.mag").exists():
        print(f"error: no generated cells or no {top.CELL}.mag in {OUT_DIR}: run make layout first")
        return 2
    res = {}   # by folder/cell: a leaf sits in its own folder and again in build/layout/top
    for folder, cells_ in groups.items():
        for c, r in drc(cells_, folder).items():
            res[(folder / c).relative_to(OUT_DIR).as_posix()] = r
    for c, r in res.items():
        print(f"{c}: {r['total']} DRC errors {r['why'] or ''}")
    rings_ok, rings = ring_check()
    for c, r in rings.items():
        print(f"guard ring {top.OUT_DIR.name}/{c}: {'closed' if r['ok'] else 'OPEN'} "
              f"{ {k: v for k, v in r.items() if k != 'ok'} }")
    (Path(OUT_DIR) / "drc_summary.json").write_text(json.dumps(
        {**res, "guard_rings": {f"{top.OUT_DIR.name}/{c}": r for c, r in rings.items()}}, indent=1))
    return 0 if all(drc_clean(r) for r in res.values()) and rings_ok else 1


# ---- LVS of transistor-level cells (welkin.layout.cells / welkin.layout.lvs) --------------------

def extract_lvs(cell: str, cwd: Path, out: Path | None = None) -> Path:
    """ext2spice lvs of cell (from cwd) to out (default build/layout/<cell>.mag.lvs.spice)."""
    from welkin.layout.caparray import OUT_DIR
    cwd = Path(cwd).resolve()
    out = Path(out or Path(OUT_DIR) / f"{cell}.mag.lvs.spice").resolve()
    (cwd / "ext").mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    run_magic(f"load {cell}\nselect top cell\nextract path ext\nextract all\next2spice lvs\n"
              f"ext2spice -p ext -o {{{out}}}", cwd)
    if not out.exists():
        raise RuntimeError(f"extraction wrote no {out}")
    return out


def lvs_cell(cell: str, cwd: Path | None = None, build: bool = True) -> dict:
    """`make lvs` for one transistor-level cell: (re)generate it (unless build=False), extract,
    render the schematic LVS netlist, run netgen. Returns {"pass", "final", "report", ...}; the
    summary line is res["final"]."""
    from welkin.layout import cells, lvs
    cwd = Path(cwd or cells.OUT_DIR)
    if build:
        cells.build(cell, cwd)
    lay = extract_lvs(cell, cwd, cwd / f"{cell}.mag.lvs.spice" if cwd != cells.OUT_DIR else None)
    sch = lvs.write_lvs_netlist(cell)
    return lvs.run_netgen(lay, sch, cell, lay.parent / f"{cell}.lvs.report")


def lvs_main(cells_: list[str] | None = None) -> int:
    """Run lvs_cell on each transistor-level cell; non-zero unless all pass."""
    from welkin.layout import cells
    ok = True
    for c in cells_ or cells.CELLS:
        r = lvs_cell(c)
        print(f"{c}: LVS {'pass' if r['pass'] else 'FAIL'}: {r['final']} ({r['report']})")
        ok &= r["pass"]
    return 0 if ok else 1


if __name__ == "__main__":
    import sys
    # `python -m welkin.layout.verify` : DRC (as before); `... verify lvs [cell ...]` : LVS
    if sys.argv[1:2] == ["lvs"]:
        raise SystemExit(lvs_main(sys.argv[2:] or None))
    raise SystemExit(main())
