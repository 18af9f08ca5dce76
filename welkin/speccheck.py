"""Hold measured figures against the spec file and print one table per view.

One check for the runner, the datasheet and the tests: `check(spec, corners, mc) -> {table: rows}`.
corners: {condition tag: {figure: value}}; mc: [{figure: value}, ...] (one per sample). Each kind of
run leaves its figures in a place of its own (TABLES: the named corners or the condition grid or
the Monte Carlo samples, under a prefix), and a row is held in a kind only where the spec's `runs`
names it, so a kind the spec declares is never held by accident or left out by accident.
"""
from __future__ import annotations

import math
import statistics

from welkin.spec import Spec

# table -> (title, [(kind, where, prefix)]); where: "named" the spec's named corners, "grid" the
# other conditions of the full grid, "conditions" every condition tag, "mc" the Monte Carlo samples.
TABLES: dict[str, tuple[str, list[tuple[str, str, str]]]] = {
    "schematic": ("Schematic", [("corner", "named", ""), ("grid", "grid", ""), ("mc", "mc", "")]),
    "cx": ("Extracted layout view (C-only)", [("cx", "conditions", "pex_"), ("cx_mc", "mc", "pex_")]),
    "rcx": ("Extracted layout view (R+C, reduced for simulation)", [("rcx", "conditions", "rcx_")]),
    "tune_lo": ("Tuning, low end of the f_CLK range", [("tuning", "conditions", "tune_lo_")]),
    "tune_hi": ("Tuning, high end of the f_CLK range", [("tuning", "conditions", "tune_hi_")]),
}


def _fmt(v, nd=4):
    if v is None:
        return "-"
    if isinstance(v, float) and not math.isfinite(v):
        return "nan"
    return f"{v:.{nd}g}"


def limit_text(lim) -> str:
    parts = []
    if lim.minimum is not None:
        parts.append(f">= {_fmt(lim.minimum)}")
    if lim.maximum is not None:
        parts.append(f"<= {_fmt(lim.maximum)}")
    return " and ".join(parts)


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def entries(spec: Spec, table: str, corners: dict[str, dict], mc: list[dict]) -> dict[str, list]:
    """{parameter: [(label, kind, value)]}: the figures a table holds, each only in a kind its row
    declares. A figure present but not a number (NaN, None, text) is kept: it fails its row."""
    named = {c["name"] for c in spec.corners}
    out: dict[str, list] = {}
    for kind, where, prefix in TABLES[table][1]:
        if where == "mc":
            places = [(f"mc{i:03d}", r) for i, r in enumerate(mc)]
        else:
            places = [(t, r) for t, r in corners.items()
                      if where == "conditions" or (t in named) == (where == "named")]
        for label, figs in places:
            for name, lim in spec.limits.items():
                if kind in lim.runs and prefix + name in figs:
                    out.setdefault(name, []).append((label, kind, figs[prefix + name]))
    return out


def rows_of(spec: Spec, held: dict[str, list], kinds: list[str], typical: str) -> list[dict]:
    """One row per spec parameter that declares one of `kinds`; unmeasured rows are marked."""
    rows = []
    for name, lim in spec.limits.items():
        if not set(lim.runs) & set(kinds):
            continue
        got = held.get(name, [])
        vals = [v for _, k, v in got if not k.endswith("mc")]
        mc = [v for _, k, v in got if k.endswith("mc")]
        row = {"name": name, "unit": lim.unit, "limit": limit_text(lim), "brief": lim.brief,
               "revised": lim.revision is not None, "n_corners": len(vals), "n_mc": len(mc),
               "runs": sorted({k for _, k, _ in got})}
        if not got:
            row.update(status="not measured", passed=None)
            rows.append(row)
            continue
        finite = [v for _, _, v in got if _finite(v)]
        row["missing"] = [lab for lab, _, v in got if not _finite(v)]
        row["min"] = min(finite) if finite else math.nan
        row["max"] = max(finite) if finite else math.nan
        row["typ"] = next((v for lab, k, v in got if lab == typical and not k.endswith("mc")), None)
        mcf = [v for v in mc if _finite(v)]
        if mcf:
            row["mc_mean"] = statistics.fmean(mcf)
            row["mc_sigma"] = statistics.stdev(mcf) if len(mcf) > 1 else 0.0
        row["margin"] = min(lim.margin(v) for v in finite) if finite else -math.inf
        row["passed"] = not row["missing"] and all(lim.check(v) for v in finite)
        row["status"] = "pass" if row["passed"] else (
            "FAIL" + (f" (no value at {', '.join(row['missing'])})" if row["missing"] else ""))
        rows.append(row)
    return rows


def check(spec: Spec, corners: dict[str, dict], mc: list[dict] | None = None,
          typical: str | None = None) -> dict[str, list[dict]]:
    """{table: rows} for every table that holds at least one measured figure (the schematic's
    table always, with its unmeasured rows marked)."""
    typical = typical or spec.default("corner")
    mc = mc or []
    out = {}
    for table, (_, places) in TABLES.items():
        held = entries(spec, table, corners, mc)
        if table == "schematic" or held:
            kinds = [k for k, _, _ in places]
            rows = rows_of(spec, held, kinds, typical)
            out[table] = rows if table == "schematic" else [r for r in rows if r["passed"] is not None]
    return out


def summarise(spec: Spec, corners: dict[str, dict], mc: list[dict] | None = None,
              table: str = "schematic") -> list[dict]:
    """The rows of one table of `check` (empty when nothing of it was measured)."""
    return check(spec, corners, mc).get(table, [])


def table(rows: list[dict]) -> str:
    head = ("| parameter | unit | limit in force | brief | min | typ | max | MC mean | MC sigma "
            "| margin | result |\n|---|---|---|---|---|---|---|---|---|---|---|")
    lines = [head]
    for r in rows:
        lines.append("| {name} | {unit} | {limit}{rev} | {brief} | {mn} | {typ} | {mx} | {mm} | {ms} "
                     "| {mg} | {st} |".format(
                         name=r["name"], unit=r["unit"], limit=r["limit"],
                         rev=" (revised)" if r["revised"] else "", brief=r["brief"],
                         mn=_fmt(r.get("min")), typ=_fmt(r.get("typ")), mx=_fmt(r.get("max")),
                         mm=_fmt(r.get("mc_mean")), ms=_fmt(r.get("mc_sigma")),
                         mg=_fmt(r.get("margin"), 3), st=r["status"]))
    return "\n".join(lines)


def failed(rows) -> list[str]:
    """Failing rows: of one table (a list) by name, of `check`'s tables as 'table name'."""
    if isinstance(rows, dict):
        return [f"{t} {n}" for t, rs in rows.items() for n in failed(rs)]
    return [r["name"] for r in rows if r["passed"] is False]
