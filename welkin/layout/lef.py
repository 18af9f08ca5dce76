"""LEF abstract of the whole block, written by Magic's `lef write` from the one layout build,
build/layout/top/ (`make layout`; built by welkin.layout.top.build when missing, never rebuilt here).

`make lef` writes build/lef/welkin_biquad.lef and refreshes the committed view lef/welkin_biquad.lef.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from welkin.layout import top
from welkin.paths import ROOT

BUILD_LEF = ROOT / "build" / "lef" / f"{top.CELL}.lef"
VIEW_LEF = ROOT / "lef" / f"{top.CELL}.lef"


def write(out: Path = BUILD_LEF) -> Path:
    out = Path(out).resolve()
    out.unlink(missing_ok=True)
    top.magic_on_build(f"load {top.CELL}\nselect top cell\nlef write {{{out}}} -hide", out.parent)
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
