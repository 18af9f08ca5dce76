"""Cut a release of the blocks: `make release VERSION=1.0.0`.

Refuses, naming the reasons, while spec/open_figures.yaml holds a row not marked out of reach (with
its analysis and three attempts, welkin/open_figures.py), while an item of spec/product.yaml is neither
built nor listed, or unless the full run's summary (build/char/summary_full.json, written by `make`) is
complete and was run on this commit with a clean work tree. Then writes the datasheet with the version
in its header, adds the version to CHANGELOG.md and tags the commit v<VERSION>; committing the two
files is the releaser's step.
"""
from __future__ import annotations

import argparse
import datetime
import hashlib
import json
import re
import subprocess
import sys

from welkin import open_figures
from welkin.paths import BUILD, ROOT

CHANGELOG = ROOT / "CHANGELOG.md"
SUMMARY = BUILD / "char" / "summary_full.json"


def git_state(root=ROOT) -> dict:
    """The commit the work tree is on and whether tracked files outside docs/ differ from it (a
    run rewrites docs/datasheet.md and its plots; nothing under docs/ changes a figure)."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True).stdout.splitlines()
    return {"commit": head or "unknown", "dirty": any(not ln[3:].startswith("docs/") for ln in changed)}


def source_state(root=ROOT) -> dict:
    """git_state and a hash of the tracked files' changes from the commit outside docs/ (git diff
    HEAD): two runs with the same state ran the same sources, a dirty tree edited again differs."""
    diff = subprocess.run(["git", "diff", "--binary", "--no-ext-diff", "--no-color", "HEAD", "--", ".",
                           ":(exclude)docs"], cwd=root, capture_output=True).stdout
    return {**git_state(root), "diff": hashlib.sha256(diff).hexdigest()[:16]}


def refusals(version: str, open_rows: list[dict], summary: dict | None, state: dict,
             unlisted: list[str] = ()) -> list[str]:
    """Pure: every reason not to cut `version` (empty: cut it). A row holds the release unless it is
    marked out of reach with its analysis and attempts; `unlisted`: open_figures.unlisted."""
    out = []
    if not re.fullmatch(r"\d+\.\d+\.\d+", version or ""):
        out.append(f"version '{version}' is not MAJOR.MINOR.PATCH")
    held = [r for r in open_rows if not open_figures.out_of_reach(r)]
    if held:
        out.append(f"{len(held)} open rows: {', '.join(r['id'] for r in held)}")
    # a row marked out of reach that the loader would refuse: say what it lacks
    for r in held:
        if r.get("out_of_reach") is True:
            out.append(f"row {r['id']} {'; '.join(open_figures.problems(r))}")
    if unlisted:
        out.append(f"product items not in the list: {', '.join(unlisted)}")
    if state["dirty"]:
        out.append("the work tree differs from the commit")
    if summary is None:
        out.append("no full run (make)")
    else:
        if not summary.get("complete"):
            out.append("the full run is not complete")
        jobs = summary.get("job_commits", ["unrecorded"])
        if jobs != [state["commit"][:10]]:
            out.append(f"the full run's jobs ran at {', '.join(jobs)}, not all at {state['commit'][:10]}")
        elif summary.get("git", {}).get("commit") != state["commit"] or summary.get("git", {}).get("dirty", True):
            out.append(f"the full run is of commit {summary.get('git', {}).get('commit', 'unknown')[:10]}"
                       f"{' (dirty)' if summary.get('git', {}).get('dirty', True) else ''}, not of "
                       f"{state['commit'][:10]}")
        failed = [f"{t} {r['name']}" for t, rows in summary.get("tables", {}).items() for r in rows
                  if r.get("passed") is False]
        if not summary.get("tables", {}).get("schematic"):
            failed.append("no spec table in the run summary")
        if failed:
            out.append(f"spec rows fail in the full run: {', '.join(failed)}")
    return out


def changelog_entry(version: str, commit: str, date: str, summary: dict,
                    out_of_reach: list[str] = ()) -> str:
    n_c, n_mc = len(summary.get("corners", {})), len(summary.get("mc", []))
    left = f"out of reach: {', '.join(out_of_reach)}" if out_of_reach else "none"
    return (f"## {version} ({date})\n\nCommit {commit}. Full run: {n_c} conditions, {n_mc} Monte Carlo "
            f"samples; every spec row passes on the schematic and the extracted view "
            f"(docs/datasheet.md). Open figures: {left} (spec/open_figures.yaml).\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("version")
    a = ap.parse_args(argv)
    summary = json.loads(SUMMARY.read_text()) if SUMMARY.exists() else None
    state = git_state()
    rows = open_figures.load()
    unlisted = open_figures.unlisted(open_figures.load_product(), rows)
    bad = refusals(a.version, rows, summary, state, unlisted)
    if bad:
        print("release refused:\n- " + "\n- ".join(bad), file=sys.stderr)
        return 1
    from welkin import datasheet
    datasheet.main(["--version", a.version])
    old = CHANGELOG.read_text() if CHANGELOG.exists() else "# Changelog\n"
    head, _, rest = old.partition("\n")
    entry = changelog_entry(a.version, state["commit"], datetime.date.today().isoformat(), summary,
                            [r["id"] for r in rows if open_figures.out_of_reach(r)])
    CHANGELOG.write_text(f"{head}\n\n{entry}{rest}")
    subprocess.run(["git", "tag", f"v{a.version}"], cwd=ROOT, check=True)
    print(f"release {a.version}: docs/datasheet.md, CHANGELOG.md written, tag v{a.version}; commit them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
