"""Render and run a bench from bench/<name>.spice.

A bench file is a standalone ngspice deck except for one line, `*@CONDITIONS`, which is replaced
by the corner library, temperature, supply (.param vdd), MC seed and the design parameters. Any
`{key}` placeholder elsewhere is NOT used: benches take their variables as `.param` overrides,
passed here as `params` and written after the design parameters so they win.
`make bench B=<name>` renders one for a user to run by hand with `ngspice -b`.
"""
from __future__ import annotations

import re
from pathlib import Path

from welkin import netlist
from welkin.ngspice import Run, corner_header, run_deck

from welkin.paths import ROOT
BENCH_DIR = ROOT / "bench"
CELL_DIR = ROOT / "netlist"


def render(name: str, corner: dict, params: dict | None = None, seed: int | None = None,
           lib_suffix: str = "", cells: list[str] | None = None) -> str:
    src = (BENCH_DIR / f"{name}.spice").read_text()
    if not re.search(r"^\*@CONDITIONS$", src, re.M):
        raise ValueError(f"bench/{name}.spice has no *@CONDITIONS line")
    head = corner_header(corner["lib"] + lib_suffix, corner["temperature"], corner["vdd"], seed)
    head += netlist.params_spice()
    for k, v in (params or {}).items():
        head += f".param {k}={v}\n"
    # Every cell netlist by default (unused subcircuits cost nothing); a planted-fault run passes
    # its own list, e.g. an altered copy under build/ by absolute path.
    if cells is None:
        cells = sorted(p.name for p in CELL_DIR.glob("*.spice"))
    for c in cells:
        head += f'.include "{CELL_DIR / c}"\n'
    # Only the line that is exactly *@CONDITIONS: a mention in a comment stays a comment. Bench-local
    # .param defaults must stand above it, since ngspice keeps the last definition.
    return re.sub(r"^\*@CONDITIONS$", lambda _: head.rstrip("\n"), src, count=1, flags=re.M)


def run(name: str, corner: dict, tag: str | None = None, **kw) -> Run:
    """Run bench `name` at `corner` in build/bench/<name>/<tag or corner name>/."""
    deck = render(name, corner, **kw)
    return run_deck(deck, Path("bench") / name / (tag or corner["name"]), name=name)


def main(argv=None) -> int:
    """Render bench/<name>.spice at a spec corner into build/bench/<name>/standalone/ for ngspice -b."""
    import argparse

    from welkin import spec as specmod
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("name")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args(argv)
    from welkin.ngspice import BUILD, SPICEINIT
    folder = BUILD / "bench" / a.name / "standalone"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{a.name}.spice").write_text(render(a.name, specmod.load().corner(a.corner)))
    print(f"cd {folder} && ngspice -b {a.name}.spice")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
