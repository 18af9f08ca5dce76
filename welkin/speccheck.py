"""Hold measured figures against the spec file and print one table.

Pure functions: `summarise(spec, corner_results, mc_results) -> rows`; `table(rows) -> str`.
corner_results: {corner_name: {param: value}}; mc_results: [{param: value}, ...] (one per sample).
"""
from __future__ import annotations

import math
import statistics

from welkin.spec import Spec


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


def summarise(spec: Spec, corner_results: dict[str, dict], mc_results: list[dict] | None = None,
              typical: str = "tt") -> list[dict]:
    """One row per spec parameter that was measured; unmeasured rows are marked, not dropped."""
    rows = []
    mc_results = mc_results or []
    for name, lim in spec.limits.items():
        vals = [r[name] for r in corner_results.values() if name in r]
        mc = [r[name] for r in mc_results if name in r]
        allv = vals + mc
        row = {"name": name, "unit": lim.unit, "limit": limit_text(lim), "brief": lim.brief,
               "revised": lim.revision is not None, "n_corners": len(vals), "n_mc": len(mc)}
        if not allv:
            row.update(status="not measured", passed=None)
            rows.append(row)
            continue
        finite = [v for v in allv if v is not None and math.isfinite(v)]
        row["min"] = min(finite) if finite else math.nan
        row["max"] = max(finite) if finite else math.nan
        row["typ"] = corner_results.get(typical, {}).get(name)
        if mc:
            row["mc_mean"] = statistics.fmean(mc)
            row["mc_sigma"] = statistics.stdev(mc) if len(mc) > 1 else 0.0
        ok = all(lim.check(v) for v in allv)
        row["margin"] = min(lim.margin(v) for v in finite) if finite else -math.inf
        row["passed"] = ok and len(finite) == len(allv)
        row["status"] = "pass" if row["passed"] else "FAIL"
        rows.append(row)
    return rows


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


def failed(rows: list[dict]) -> list[str]:
    return [r["name"] for r in rows if r["passed"] is False]
