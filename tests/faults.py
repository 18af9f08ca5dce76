"""Planted layout faults, all in one place. Each copies the one layout build (build/layout/top/,
welkin.layout.top) into build/faults/<name>/ and edits the copy: a cell there with Magic, or a
generator's params file there, rerun there. The generators know no faults; build/layout/top is
only read. Each returns the copy's folder, for welkin.layout.top.lvs.

    open_s1p         s1p's met4 trunk cut between its first two columns (an opened summing node)
    short            a met4 bridge from outp's trunk to outn's
    narrow_switches  every transmission-gate nFET 0.5 um narrower than the design file's width
    drop_spare_unit  one spare (dummy) unit taken out of the capacitor array
    shrink_ring_piece  one piece of the array's dummy ring 1 um shorter
For the capacitor ratios of the extraction (welkin.layout.pex.ratio_gap), PEX_FAULTS return a flat
C-only netlist instead:
    cut_trims        the c_21/c_12 trims erased in the array of the copy, the copy extracted
    couple_c21n_c12p the extraction with 9.3 fF from c_21_n's top plate to c_12_p's bottom plate
                     (what the layout had before its tracks alternated, docs/layout_notes.md)
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

from welkin.layout import caparray, top
from welkin.layout.caparray import run_magic
from welkin.netlist import design_params
from welkin.paths import ROOT

FAULTS = ROOT / "build" / "faults"
ALL = ("open_s1p", "short", "narrow_switches", "drop_spare_unit", "shrink_ring_piece")
PEX_FAULTS = ("cut_trims", "couple_c21n_c12p")


def copy_build(name: str) -> Path:
    """build/faults/<name>/: the build's cells, params files and routing.json (no GDS, no ext)."""
    top.ensure_built()
    d = FAULTS / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    for pat in ("*.mag", "*_params.tcl", "*_plan.tcl", "routing.json"):
        for f in top.OUT_DIR.glob(pat):
            shutil.copy2(f, d)
    return d


def _edit(d: Path, cell: str, layer: str, op: str, x1, y1, x2, y2) -> None:
    """paint or erase one box (um) of layer in cell, in the copy d."""
    x1, y1, x2, y2 = (top.snap(v) for v in (x1, y1, x2, y2))
    run_magic(f"units microns\nload {cell}\nbox {x1}um {y1}um {x2}um {y2}um\n{op} {layer}\n"
              f"save {cell}", d)


def _regenerate(d: Path, generator: Path, params: Path, old: list[Path]) -> None:
    """Rerun a generator on its edited params file in d, its old cells removed first (Magic would
    load them from the folder and paint over them)."""
    for f in old:
        f.unlink()
    out = run_magic(f"set param_file {{{params}}}\nset write_gds 0\nsource {{{generator}}}", d)
    if "BBOX" not in out:
        raise RuntimeError(f"{generator.name} printed no BBOX in {d}:\n{out[-2000:]}")


def open_s1p() -> Path:
    d = copy_build("open_s1p")
    r = json.loads((d / "routing.json").read_text())
    _, _, y = r["trunks"]["s1p"][0]
    xm = sum(r["columns"]["s1p"][:2]) / 2
    _edit(d, top.CELL, "metal4", "erase", xm - 0.2, y - 0.3, xm + 0.2, y + 0.3)
    return d


def short() -> Path:
    d = copy_build("short")
    t = json.loads((d / "routing.json").read_text())["trunks"]
    (x1, _, y), (xa, _, yb) = t["outp"][0], t["outn"][0]
    x = max(x1, xa) + 0.3
    _edit(d, top.CELL, "metal4", "paint", x, min(y, yb), x + 0.4, max(y, yb))
    return d


def narrow_switches(by_um: float = 0.5) -> Path:
    """The tgate cell regenerated from its params file with every nFET W (the design file's
    switch.nmos_w_um) less by_um; the top's instances and routing stay as built."""
    d = copy_build("narrow_switches")
    w = design_params()["switch_nmos_w_um"]
    p = d / "welkin_tgate_params.tcl"
    text = p.read_text()
    nfet = re.compile(r"(\{\S+ nfet )(\S+) ")
    found = [float(m.group(2)) for m in nfet.finditer(text)]
    if not found or any(abs(x - w) > 0.005 for x in found):
        raise RuntimeError(f"{p}: nFET widths {found}, design file {w} um")
    p.write_text(nfet.sub(lambda m: f"{m.group(1)}{round(w - by_um, 3)} ", text))
    _regenerate(d, ROOT / "layout" / "welkin_tgate.tcl", p, [d / "welkin_tgate.mag"])
    return d


def _edit_array(name: str, key: str, edit) -> Path:
    """The array regenerated from its params file with the list `key` of the array cell edited."""
    d = copy_build(name)
    p = d / "caparray_params.tcl"
    head = f"set {key}({caparray.CELL}) "
    lines = p.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(head))
    items = re.findall(r"\{([^{}]*)\}", lines[i][len(head):])
    lines[i] = head + "{" + " ".join("{" + it + "}" for it in edit(items)) + "}"
    p.write_text("\n".join(lines) + "\n")
    _regenerate(d, caparray.GENERATOR, p, caparray.own_files(d))
    return d


def drop_spare_unit() -> Path:
    def edit(units):
        spare = [u for u in units if u.startswith(f"u_{caparray.DUMMY}_")]
        if not spare:
            raise RuntimeError("the array has no spare unit to take out")
        return [u for u in units if u != spare[0]]
    return _edit_array("drop_spare_unit", "units", edit)


def shrink_ring_piece() -> Path:
    def edit(pieces):
        x1, y1, x2, y2 = map(float, pieces[-1].split())
        return pieces[:-1] + [f"{x1} {y1} {x2 - 1.0:.3f} {y2}"]
    return _edit_array("shrink_ring_piece", "dummies", edit)


def _extract_cx(d: Path) -> Path:
    """Flat C-only extraction of the copy d (as welkin.layout.pex.extract does the build)."""
    out = d / "pex"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir()
    from welkin.layout.pex import extraction_commands
    cmds = extraction_commands("cx", top.CELL, f"{top.CELL}.mag.cx.spice")
    run_magic("\n".join([f"addpath {{{d}}}"] + cmds), out)
    return out / f"{top.CELL}.mag.cx.spice"


def cut_trims() -> Path:
    """The array as drawn without its trims: each trim (caparray geometry "trims") erased and the
    avss shield it replaces painted back (joined to the shield above it)."""
    d = copy_build("cut_trims")
    design = caparray.load_design()
    cu = design["cap_unit"]
    trims = [t for p in caparray.plan(design).values()
             for t in caparray.geometry(p, cu["w_um"], cu["l_um"])["trims"]]
    if not trims:
        raise RuntimeError("the array has no trims to cut")
    box = lambda b: f"box {b[0]}um {b[1]}um {b[2]}um {b[3]}um\n"  # noqa: E731
    run_magic("units microns\n" + f"load {caparray.CELL}\n" + "".join(
        box(t["box"]) + "erase metal4\n" + box(t["shield"]) + "paint metal4\n" for t in trims)
        + f"save {caparray.CELL}", d)
    return _extract_cx(d)


def couple_c21n_c12p(c_f: float = 9.3e-15) -> Path:
    """A copy of the build's C-only extraction with c_f between c_21_n's top plate (net of its
    s4 switch's a pin) and c_12_p's bottom plate (its s2 switch's a pin)."""
    from welkin.layout import pex
    src = pex.OUT_DIR / pex.VIEWS["cx"]
    text = src.read_text()
    a, b = "c_21_n_s4/a", "c_12_p_s2/a"
    for n in (a, b):
        if n not in text:
            raise RuntimeError(f"{src}: no net {n}")
    d = FAULTS / "couple_c21n_c12p"
    d.mkdir(parents=True, exist_ok=True)
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    dst = d / src.name
    dst.write_text("\n".join(lines[:k] + [f"Cplanted {a} {b} {c_f:.4g}"] + lines[k:]) + "\n")
    return dst


# ---- guard-ring faults (welkin.layout.verify.ring_check, the ring gate of `make drc`) -------------
RING_FAULTS = ("ring_gap",)


def ring_gap(cell: str = "welkin_ota", gap_um: float = top.U) -> Path:
    """A gap of gap_um (default one drawing-grid step, 0.005 um) cut across the left side of the
    outer p+ tap ring of `cell`, in the copy: tap diffusion and its contacts erased in a strip
    gap_um tall spanning the ring's width, at the side's mid-height. Returns the copy's folder."""
    d = copy_build(f"ring_gap_{cell}")
    r = top.read_cell(d / f"{cell}.mag")["rects"]
    tap = r.get("psubdiff", []) + r.get("psubdiffcont", [])
    x_out = min(t[0] for t in tap)
    side = max((t for t in tap if abs(t[0] - x_out) < 1e-6), key=lambda t: t[3] - t[1])
    y = top.snap((side[1] + side[3]) / 2)
    across = [t for t in tap if t[0] < x_out + 1.0 and t[1] <= y and t[3] >= y + gap_um]
    x_in = max(t[2] for t in across)
    run_magic(f"units microns\nload {cell}\nbox {x_out}um {y}um {top.snap(x_in)}um {y + gap_um:.3f}um\n"
              f"erase psubdiffcont\nerase psubdiff\nsave {cell}", d)
    return d
