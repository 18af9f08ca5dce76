"""The open-figures list is well formed, and the release gate refuses while it holds a row."""
import subprocess
import sys

import pytest

from welkin import open_figures
from welkin.paths import BUILD, ROOT


def test_list_is_well_formed():
    rows = open_figures.load()
    assert all(set(open_figures.FIELDS) <= set(r) for r in rows)


def test_row_without_reason_is_refused():
    """Planted: a row with no 'why'."""
    p = BUILD / "tests" / "open_figures_bad.yaml"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("rows:\n  - {id: x, block: b, what: w, view: sch, condition: tt, closes: c}\n")
    with pytest.raises(ValueError, match="lacks why"):
        open_figures.load(p)


def test_release_gate_names_the_rows():
    rows = open_figures.load()
    r = subprocess.run([sys.executable, "-m", "welkin.open_figures", "--empty"], cwd=ROOT,
                       capture_output=True, text=True)
    assert (r.returncode != 0) == bool(rows)
    assert all(x["id"] in r.stderr for x in rows)
