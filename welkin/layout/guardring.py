"""Guard-ring check: a layout check that fails if a cell's tap ring is missing or broken.

The cell is flattened in Magic (flatten -> <cell>_flat.mag) and the .mag rectangles are read.
Rings are tested on a 0.05 um raster (a pixel belongs to a layer if its centre is inside one of
its rectangles, so any gap >= 0.05 um stays open):
- "p": the p+ substrate tap (psubdiff + psubdiffcont) must separate every device layer of the
  cell (MOS diffusion, gates, poly, MiM) from the outside; and so must its contact strip alone
  (psubdiffcont, i.e. licon with li), so a ring of bare diffusion does not pass;
- "n": if the cell has pMOS, the n+ tap (nsubdiff + nsubdiffcont) in the n-well must likewise
  enclose every pMOS diffusion, and its contacts too.
A flood fill from the frame around the cell over the non-ring pixels must reach no device pixel.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
from scipy import ndimage

from welkin.layout.caparray import run_magic

RES = 0.05
DEVICE_LAYERS = {"p": ("nmos", "pmos", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont",
                       "mimcap", "mimcapcontact"),
                 "n": ("pmos", "pdiff", "pdiffc")}
RING_LAYERS = {"p": (("psubdiff", "psubdiffcont"), ("psubdiffcont",)),
               "n": (("nsubdiff", "nsubdiffcont"), ("nsubdiffcont",))}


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


def flatten(cell: str, cwd: Path) -> Path:
    run_magic(f"load {cell}\nflatten {cell}_flat\nload {cell}_flat\nsave {cell}_flat", Path(cwd))
    return Path(cwd) / f"{cell}_flat.mag"


def ring_encloses(rects: dict, ring_layers, dev_layers) -> tuple[bool, str]:
    devs = [r for l in dev_layers for r in rects.get(l, [])]
    ring = [r for l in ring_layers for r in rects.get(l, [])]
    if not devs:
        return True, "no devices of this kind"
    if not ring:
        return False, f"no {'/'.join(ring_layers)} at all"
    allr = devs + ring
    x0 = min(r[0] for r in allr) - 2 * RES
    y0 = min(r[1] for r in allr) - 2 * RES
    nx = int((max(r[2] for r in allr) - x0) / RES) + 3
    ny = int((max(r[3] for r in allr) - y0) / RES) + 3

    def raster(rs):
        g = np.zeros((ny, nx), bool)
        for x1, y1, x2, y2 in rs:   # pixels whose centre lies inside
            i1, i2 = int(np.ceil((x1 - x0) / RES - 0.5)), int(np.floor((x2 - x0) / RES - 0.5))
            j1, j2 = int(np.ceil((y1 - y0) / RES - 0.5)), int(np.floor((y2 - y0) / RES - 0.5))
            g[j1:j2 + 1, i1:i2 + 1] = True
        return g
    barrier, dev = raster(ring), raster(devs)
    lab, _ = ndimage.label(~barrier)
    outside = lab[0, 0]
    leak = dev & (lab == outside)
    if leak.any():
        j, i = np.argwhere(leak)[0]
        return False, f"open: device layer reachable from outside at ({x0 + i * RES:.2f}, {y0 + j * RES:.2f}) um"
    return True, "closed"


def check_ring(cell: str, cwd: Path) -> dict:
    """{"ok": bool, "p": msg, "n": msg, ...} for <cell>.mag in cwd."""
    rects = read_mag(flatten(cell, cwd))
    res = {"ok": True}
    for kind in ("p", "n"):
        tap, cont = RING_LAYERS[kind]
        for name, layers in ((kind, tap), (f"{kind}_contacted", cont)):
            ok, msg = ring_encloses(rects, layers, DEVICE_LAYERS[kind])
            res[name] = msg
            res["ok"] &= ok
    return res


if __name__ == "__main__":
    r = check_ring(sys.argv[1], Path(sys.argv[2] if len(sys.argv) > 2 else "."))
    print(r)
    raise SystemExit(0 if r["ok"] else 1)
