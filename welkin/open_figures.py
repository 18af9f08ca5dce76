"""The list of figures, views and checks not yet met or run (spec/open_figures.yaml).

    python -m welkin.open_figures            print it (CI does, at the end of every run)
make release (welkin/release.py) refuses while it holds a row.
"""
from __future__ import annotations

import argparse
import sys

import yaml

from welkin.paths import ROOT

FILE = ROOT / "spec" / "open_figures.yaml"
FIELDS = ("id", "block", "what", "view", "condition", "why", "closes")


def load(path=FILE) -> list[dict]:
    rows = (yaml.safe_load(path.read_text()) or {}).get("rows") or []
    for r in rows:
        missing = [f for f in FIELDS if not str(r.get(f, "")).strip()]
        if missing:
            raise ValueError(f"{path.name}: row {r.get('id', '?')} lacks {', '.join(missing)}")
    ids = [r["id"] for r in rows]
    if len(ids) != len(set(ids)):
        raise ValueError(f"{path.name}: duplicate ids")
    return rows


def text(rows: list[dict]) -> str:
    if not rows:
        return "Open figures: none."
    out = [f"Open figures ({len(rows)}), {FILE.relative_to(ROOT)}:"]
    for r in rows:
        out.append(f"- {r['id']} [{r['block']}, {r['view']}, {r['condition']}]: {r['what']}\n"
                   f"    why: {r['why']}\n    closes: {r['closes']}")
    return "\n".join(out)


def main(argv=None) -> int:
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    print(text(load()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
