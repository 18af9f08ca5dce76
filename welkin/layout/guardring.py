"""Guard-ring check: a layout check that fails if a cell's tap ring is missing or broken.

The cell is flattened in Magic (flatten -> <cell>_flat.mag, in a work folder of its own when the
cell's folder is only read) and the .mag rectangles are read. Rings are tested exactly: the plane
is cut along every rectangle edge, so each cell of that grid lies wholly inside or outside each
rectangle, and a gap of one drawing-grid step (0.005 um) stays open:
- "p": the p+ substrate tap (psubdiff + psubdiffcont) must separate every device layer of the
  cell (MOS diffusion, gates, poly, MiM) from the outside; and so must its contact strip alone
  (psubdiffcont, i.e. licon with li), so a ring of bare diffusion does not pass;
- "n": if the cell has pMOS, the n+ tap (nsubdiff + nsubdiffcont) in the n-well must likewise
  enclose every pMOS diffusion, and its contacts too.
A flood fill (4-connected) from the frame around the cell over the non-ring cells of that grid
must reach no device cell.

check_build(folder): `make drc` (welkin.layout.verify) on the one layout build, build/layout/top:
every cell there that draws a ring. RING_CELLS are held to both rings in full (a ring missing
altogether fails); every other cell that draws tap paint of its own (the kit devices' rings in
the switches and the clock generator) is held to the kind(s) it draws, as a closed tap diffusion
(the kit draws their contacts on some sides only).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
from scipy import ndimage

from welkin.layout.caparray import run_magic

RING_CELLS = ("welkin_ota", "welkin_bias")   # drawn with both rings (welkin.layout.ota_layout)
DEVICE_LAYERS = {"p": ("nmos", "pmos", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont",
                       "mimcap", "mimcapcontact"),
                 "n": ("pmos", "pdiff", "pdiffc")}
RING_LAYERS = {"p": (("psubdiff", "psubdiffcont"), ("psubdiffcont",)),
               "n": (("nsubdiff", "nsubdiffcont"), ("nsubdiffcont",))}
TAP_LAYERS = {k: v[0] for k, v in RING_LAYERS.items()}   # the tap paint of each kind


def read_mag(path: Path) -> dict[str, list[tuple[float, float, float, float]]]:
    """{layer: [(x1, y1, x2, y2) um]} from a flat .mag file."""
    text = Path(path).read_text()
    m = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    unit = 0.01 * (int(m.group(1)) / int(m.group(2)) if m else 1.0)   # sky130A: lambda = 0.01 um
    out: dict[str, list] = {}
    layer = None
    for line in text.splitlines():
        h = re.match(r"<< (\S+) >>", line)
        if h:
            layer = h.group(1)
        elif line.startswith("rect ") and layer:
            out.setdefault(layer, []).append(tuple(int(v) * unit for v in line.split()[1:5]))
    return out


def flatten(cell: str, cwd: Path, work: Path | None = None) -> Path:
    """<cell>_flat.mag of cwd's <cell>, written in work (default: cwd itself)."""
    return flatten_all([cell], cwd, work)[cell]


def flatten_all(cells: list[str], cwd: Path, work: Path | None = None) -> dict[str, Path]:
    """One Magic run: {cell: <cell>_flat.mag}. With work (a folder of its own), cwd is only read:
    Magic runs in work with cwd on its search path, and work's own .mag files are removed first
    (one there would shadow cwd's)."""
    cwd = Path(cwd).resolve()
    work = Path(work).resolve() if work else cwd
    work.mkdir(parents=True, exist_ok=True)
    head = ""
    if work != cwd:
        for f in work.glob("*.mag"):
            f.unlink()
        head = f"addpath {{{cwd}}}\n"
    out = {c: work / f"{c}_flat.mag" for c in cells}
    for f in out.values():
        f.unlink(missing_ok=True)
    run_magic(head + "\n".join(f"load {c}\nflatten {c}_flat\nload {c}_flat\nsave {{{out[c]}}}"
                                for c in cells), work)
    missing = [str(f) for f in out.values() if not f.exists()]
    if missing:
        raise RuntimeError(f"Magic wrote no flat view: {missing}")
    return out


def ring_encloses(rects: dict, ring_layers, dev_layers) -> tuple[bool, str]:
    devs = [r for l in dev_layers for r in rects.get(l, [])]
    ring = [r for l in ring_layers for r in rects.get(l, [])]
    if not devs:
        return True, "no devices of this kind"
    if not ring:
        return False, f"no {'/'.join(ring_layers)} at all"
    allr = devs + ring
    # the grid of every rectangle edge (um, rounded far below the 0.005 um drawing grid), with one
    # free cell around it: the outside
    def edges(k):
        v = np.unique(np.round([r[i] for r in allr for i in k], 4))
        return np.concatenate(([v[0] - 1.0], v, [v[-1] + 1.0]))
    xs, ys = edges((0, 2)), edges((1, 3))

    def raster(rs):
        g = np.zeros((len(ys) - 1, len(xs) - 1), bool)
        for x1, y1, x2, y2 in rs:
            i1, i2 = np.searchsorted(xs, [round(x1, 4), round(x2, 4)])
            j1, j2 = np.searchsorted(ys, [round(y1, 4), round(y2, 4)])
            g[j1:j2, i1:i2] = True
        return g
    barrier, dev = raster(ring), raster(devs)
    lab, _ = ndimage.label(~barrier)
    outside = lab[0, 0]
    leak = dev & (lab == outside)
    if leak.any():
        j, i = np.argwhere(leak)[0]
        return False, (f"open: device layer reachable from outside at "
                       f"({(xs[i] + xs[i + 1]) / 2:.3f}, {(ys[j] + ys[j + 1]) / 2:.3f}) um")
    return True, "closed"


def _check_rects(rects: dict, kinds=("p", "n"), contacted: bool = True) -> dict:
    res = {"ok": True}
    for kind in kinds:
        tap, cont = RING_LAYERS[kind]
        for name, layers in ((kind, tap), (f"{kind}_contacted", cont))[:2 if contacted else 1]:
            ok, msg = ring_encloses(rects, layers, DEVICE_LAYERS[kind])
            res[name] = msg
            res["ok"] &= ok
    return res


def check_ring(cell: str, cwd: Path, work: Path | None = None, kinds=("p", "n")) -> dict:
    """{"ok": bool, "p": msg, "n": msg, ...} for <cell>.mag in cwd (flattened in work, if given)."""
    return _check_rects(read_mag(flatten(cell, cwd, work)), kinds)


def drawn_taps(mag: Path) -> tuple[str, ...]:
    """The kinds ("p", "n") of tap a .mag paints itself (its subcells not counted)."""
    heads = set(re.findall(r"^<< (\S+) >>$", Path(mag).read_text(), re.M))
    return tuple(k for k, layers in TAP_LAYERS.items() if heads & set(layers))


def check_build(folder: Path, work: Path) -> dict[str, dict]:
    """Every ring of the build in folder (only read; flat views go to work): {cell: check_ring
    result}, RING_CELLS in full, any other cell that paints tap held to the kinds it paints, its
    tap diffusion only (the kit's device rings are contacted on some sides, not all round)."""
    folder = Path(folder).resolve()
    kinds = {}
    for mag in sorted(folder.glob("*.mag")):
        if mag.stem.endswith("_flat"):
            continue
        k = ("p", "n") if mag.stem in RING_CELLS else drawn_taps(mag)
        if k:
            kinds[mag.stem] = k
    missing = [c for c in RING_CELLS if c not in kinds]
    if missing:
        raise FileNotFoundError(f"guard ring: no {missing} in {folder}")
    flat = flatten_all(list(kinds), folder, work)
    return {c: _check_rects(read_mag(flat[c]), k, contacted=c in RING_CELLS) for c, k in kinds.items()}


if __name__ == "__main__":
    r = check_ring(sys.argv[1], Path(sys.argv[2] if len(sys.argv) > 2 else "."))
    print(r)
    raise SystemExit(0 if r["ok"] else 1)
