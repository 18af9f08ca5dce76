"""The open-figures list is well formed, and the release gate refuses while it holds a row."""

import pytest

from welkin import open_figures
from welkin.paths import BUILD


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


def test_release_refusals_name_each_reason():
    """make release: a clean full run of this commit with no open row is cut; each planted reason
    (open row, incomplete run, other commit, dirty tree, failing row, bad version) refuses."""
    from welkin.release import changelog_entry, refusals
    state = {"commit": "abc123", "dirty": False}
    good = {"complete": True, "git": {"commit": "abc123", "dirty": False}, "job_commits": ["abc123"],
            "corners": {"tt": {}}, "mc": [],
            "tables": {"schematic": [{"name": "f0", "passed": True}], "cx": []}}
    assert refusals("1.0.0", [], good, state) == []
    assert "1.0.0" in changelog_entry("1.0.0", "abc123", "2026-12-16", good)
    cases = {
        "open rows": refusals("1.0.0", [{"id": "x"}], good, state),
        "not complete": refusals("1.0.0", [], {**good, "complete": False}, state),
        "of commit": refusals("1.0.0", [], {**good, "git": {"commit": "def", "dirty": False}}, state),
        "jobs ran at": refusals("1.0.0", [], {**good, "job_commits": ["abc123", "def"]}, state),
        "work tree": refusals("1.0.0", [], good, {**state, "dirty": True}),
        "fail in the full run": refusals("1.0.0", [], {**good, "tables": {**good["tables"], "cx": [
            {"name": "q", "passed": False}]}}, state),
        "no spec table": refusals("1.0.0", [], {**good, "tables": {}}, state),
        "MAJOR.MINOR.PATCH": refusals("1.0", [], good, state),
        "no full run": refusals("1.0.0", [], None, state),
    }
    for word, reasons in cases.items():
        assert len(reasons) == 1 and word in reasons[0], (word, reasons)


def test_release_refused_on_this_tree():
    """make release on this tree: refused while the list holds a row, naming every row."""
    from welkin.release import git_state, refusals
    rows = open_figures.load()
    reasons = refusals("1.0.0", rows, None, git_state())
    assert reasons and (not rows or all(x["id"] in reasons[0] for x in rows)), reasons
