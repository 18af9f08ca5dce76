"""Render and run a bench from bench/<name>.spice.

A bench file is a standalone ngspice deck except for one line, `*@CONDITIONS`, which is replaced
by the corner library, temperature, supply (.param vdd), MC seed and the design parameters. Any
`{key}` placeholder elsewhere is NOT used: benches take their variables as `.param` overrides,
passed here as `params` and written after the design parameters so they win.
`make bench B=<name>` renders one for a user to run by hand with `ngspice -b`.
"""
from __future__ import annotations

from pathlib import Path

from welkin import netlist
from welkin.ngspice import Run, corner_header, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "bench"
CELL_DIR = ROOT / "netlist"


def render(name: str, corner: dict, params: dict | None = None, seed: int | None = None,
           lib_suffix: str = "", cells: list[str] | None = None) -> str:
    src = (BENCH_DIR / f"{name}.spice").read_text()
    if "*@CONDITIONS" not in src:
        raise ValueError(f"bench/{name}.spice has no *@CONDITIONS line")
    head = corner_header(corner["lib"] + lib_suffix, corner["temperature"], corner["vdd"], seed)
    head += netlist.params_spice()
    for k, v in (params or {}).items():
        head += f".param {k}={v}\n"
    for c in cells or []:
        head += f'.include "{CELL_DIR / c}"\n'
    return src.replace("*@CONDITIONS", head)


def run(name: str, corner: dict, tag: str | None = None, **kw) -> Run:
    """Run bench `name` at `corner` in build/bench/<name>/<tag or corner name>/."""
    threads = kw.pop("threads", None)
    deck = render(name, corner, **kw)
    return run_deck(deck, Path("bench") / name / (tag or corner["name"]), name=name, threads=threads)
