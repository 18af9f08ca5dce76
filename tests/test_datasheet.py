"""The datasheet rendered from a synthetic run whose figures are all distinct and known: every cell
of every spec table (limit, min, typ at tt, max, MC mean and sigma, result) is checked, so swapped
min and max columns, a typical taken from another corner, a limit printed other than the spec's or
a view's figures shown in another view's table fail here."""
import math
import statistics

import pytest
import yaml

from welkin import datasheet, runner
from welkin import spec as specmod

SPEC = specmod.load()
GRID_TAG = next(c["name"] for c in runner.conditions(SPEC, short=False)
                if c["name"] not in {k["name"] for k in SPEC.corners})
TAGS = ["tt", "ss_hot_low", "ff_cold_high", GRID_TAG]
# each table: (its heading's start in the datasheet, the prefix its figures carry, its kinds)
TABLES = {"schematic": ("## Specification and measured figures", "", ("corner", "grid", "mc")),
          "cx": ("### Extracted layout view\n", "pex_", ("cx", "cx_mc")),
          "rcx": ("### Extracted layout view, R+C", "rcx_", ("rcx",)),
          "tune_lo": ("### Tuning, low end", "tune_lo_", ("tuning",)),
          "tune_hi": ("### Tuning, high end", "tune_hi_", ("tuning",))}
# one offset (in steps) per place, all distinct; the table index shifts them so no two tables agree
OFFSETS = {"tt": 1, "ss_hot_low": -3, "ff_cold_high": 2, GRID_TAG: 4}
MC_OFFSETS = [-2, 3, 6]


def _centre_step(lim):
    """A centre well inside the row's limits and a step such that centre +/- 6 steps stays inside
    and every value differs in the datasheet's 4 significant digits."""
    if lim.minimum is not None and lim.maximum is not None:
        span = lim.maximum - lim.minimum
        return 0.5 * (lim.minimum + lim.maximum), span / 20
    limit = lim.maximum if lim.maximum is not None else lim.minimum
    sign = 1 if lim.maximum is not None else -1
    return limit - sign * 0.3 * abs(limit), 0.02 * abs(limit)


def synthetic():
    """(summary, expected {table: {row: {cell: value}}})."""
    corners = {t: {} for t in TAGS}
    mc = [{} for _ in MC_OFFSETS]
    expected = {}
    for ti, (table, (_, prefix, kinds)) in enumerate(TABLES.items()):
        for name, lim in SPEC.limits.items():
            if not set(lim.runs) & set(kinds) or (table, name) in (("tune_lo", "f0_tuning_max"),
                                                                   ("tune_hi", "f0_tuning_min")):
                continue    # each tuning row is measured at its own end only
            c, step = _centre_step(lim)
            step *= 1 + 0.1 * ti
            vals = {}
            for tag, k in OFFSETS.items():
                if table == "schematic":
                    kind = "grid" if tag == GRID_TAG else "corner"
                elif tag == GRID_TAG:
                    continue    # the extracted views and the tuning ends run at named corners
                else:
                    kind = kinds[0]
                if kind in lim.runs:
                    corners[tag][prefix + name] = vals[tag] = c + k * step
            mcv = []
            mc_kind = {"schematic": "mc", "cx": "cx_mc"}.get(table)
            if mc_kind in lim.runs:
                for i, k in enumerate(MC_OFFSETS):
                    mc[i][prefix + name] = c + k * step
                    mcv.append(c + k * step)
            allv = list(vals.values()) + mcv
            expected.setdefault(table, {})[name] = {
                "min": min(allv), "max": max(allv), "typ": vals["tt"],
                "mc_mean": statistics.fmean(mcv) if mcv else None,
                "mc_sigma": statistics.stdev(mcv) if mcv else None}
    summary = {"git": {"commit": "0" * 40, "dirty": False}, "job_commits": ["0" * 10],
               "corners": corners, "mc": mc, "complete": True}
    return summary, expected


def _fmt(v):
    return "-" if v is None else f"{v:.4g}"


def _limit(lim):
    parts = ([f">= {lim.minimum:.4g}"] if lim.minimum is not None else []) + \
            ([f"<= {lim.maximum:.4g}"] if lim.maximum is not None else [])
    return " and ".join(parts)


def _table_rows(text: str, heading: str) -> dict[str, list[str]]:
    """The spec table under a heading: {parameter: cells}."""
    i = text.index(heading)
    rows = {}
    for line in text[i:].splitlines()[1:]:
        if line.startswith("#"):
            break
        if line.startswith("| ") and not line.startswith("| parameter") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            rows[cells[0]] = cells
    return rows


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    summary, expected = synthetic()
    design = yaml.safe_load(datasheet.DESIGN.read_text())
    text, bad = datasheet.render(SPEC, design, summary, "full", img=tmp_path_factory.mktemp("img"))
    return text, bad, expected


def test_synthetic_run_passes(rendered):
    assert rendered[1] == [], rendered[1]


@pytest.mark.parametrize("table", list(TABLES))
def test_every_cell(rendered, table):
    text, _, expected = rendered
    rows = _table_rows(text, TABLES[table][0])
    want = expected[table]
    assert set(rows) == set(want), (table, set(rows) ^ set(want))
    for name, exp in want.items():
        lim = SPEC[name]
        cells = rows[name]
        # parameter | unit | limit | brief | min | typ | max | MC mean | MC sigma | margin | result
        assert cells[1] == lim.unit and cells[2] == _limit(lim) and cells[3] == lim.brief, cells
        assert cells[4:9] == [_fmt(exp["min"]), _fmt(exp["typ"]), _fmt(exp["max"]),
                              _fmt(exp["mc_mean"]), _fmt(exp["mc_sigma"])], (table, name, cells)
        margin = min(lim.margin(v) for v in (exp["min"], exp["max"]))
        assert cells[9] == f"{margin:.3g}" and cells[10] == "pass", (table, name, cells)


def test_values_distinct_in_print(rendered):
    """The synthetic figures differ in print, so any swap of cells shows."""
    _, _, expected = rendered
    for table, rows in expected.items():
        for name, e in rows.items():
            printed = [_fmt(e[k]) for k in ("min", "typ", "max", "mc_mean") if e[k] is not None]
            assert len(set(printed)) == len(printed), (table, name, printed)


def test_a_failing_figure_shows_in_its_table(tmp_path):
    """One extracted value past its maximum fails the extracted table's row, only it."""
    summary, _ = synthetic()
    summary["corners"]["ss_hot_low"]["pex_supply_current"] = SPEC["supply_current"].maximum + 1
    design = yaml.safe_load(datasheet.DESIGN.read_text())
    text, bad = datasheet.render(SPEC, design, summary, "full", img=tmp_path)
    assert bad == ["cx supply_current"], bad
    assert _table_rows(text, TABLES["cx"][0])["supply_current"][10] == "FAIL"
    assert _table_rows(text, TABLES["schematic"][0])["supply_current"][10] == "pass"
    assert math.isfinite(float(_table_rows(text, TABLES["cx"][0])["supply_current"][6]))
