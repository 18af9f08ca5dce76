"""LEF abstract of the whole block, written by Magic's `lef write` from the generated layout.

`make lef` writes build/lef/welkin_biquad.lef and refreshes the committed view lef/welkin_biquad.lef.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from welkin.layout import top
from welkin.layout.caparray import run_magic
from welkin.paths import ROOT

BUILD_LEF = ROOT / "build" / "lef" / f"{top.CELL}.lef"
VIEW_LEF = ROOT / "lef" / f"{top.CELL}.lef"


def write(out: Path = BUILD_LEF, build: bool = True) -> Path:
    if build or not (top.OUT_DIR / f"{top.CELL}.mag").exists():
        top.build()
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    run_magic(f"load {top.CELL}\nselect top cell\nlef write {{{out}}} -hide", top.OUT_DIR)
    if not out.exists():
        raise RuntimeError(f"magic wrote no {out}")
    return out


def size(text: str) -> tuple[float, float]:
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M)
    return float(m.group(1)), float(m.group(2))


def main() -> int:
    p = write()
    VIEW_LEF.parent.mkdir(exist_ok=True)
    shutil.copyfile(p, VIEW_LEF)
    print(f"wrote {p} and {VIEW_LEF}: size {size(p.read_text())}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
