"""The gate table: every spec limit x side x kind of run the spec declares for it, each with a case
one resolution step past the limit that must fail, one at the limit and one a step inside that must
pass, through the runner's own verdict (welkin.runner.verdict, which the datasheet and the release
read too). The cases are derived from the spec file, so a new block's rows are covered by writing
its spec; where each kind leaves its figures is written here, independently of welkin.speccheck."""
import math

import pytest

from welkin import runner, speccheck
from welkin import spec as specmod

SPEC = specmod.load()

# Where the runner's measurements leave each kind of run's figures (welkin/measures.py): (the
# conditions of the kind, the prefix its figures carry, the table that holds them). Written by hand
# from the measures, not read from welkin.speccheck.TABLES, so a wrong place there fails here.
GRID_TAG = next(c["name"] for c in runner.conditions(SPEC, short=False)
                if c["name"] not in {k["name"] for k in SPEC.corners})
PLACES = {
    "corner": [("corner", "ss_hot_low", "", "schematic")],
    "grid": [("corner", GRID_TAG, "", "schematic")],
    "mc": [("mc", 1, "", "schematic")],
    "cx": [("corner", "ff_cold_high", "pex_", "cx")],
    "cx_mc": [("mc", 1, "pex_", "cx")],
    "rcx": [("corner", "ss_hot_low", "rcx_", "rcx")],
    "tuning": [("corner", "ss_hot_low", "tune_lo_", "tune_lo"), ("corner", "ss_hot_low", "tune_hi_", "tune_hi")],
}
SIDES = ("minimum", "maximum")


def _inside(lim) -> float:
    """A value well inside every limit of a row: its typical, else ten steps inside its limit."""
    if lim.typical is not None:
        return lim.typical
    return lim.maximum - 10 * lim.resolution if lim.maximum is not None else lim.minimum + 10 * lim.resolution


def _background() -> tuple[dict, list]:
    """Every figure of every place, inside its limits: only a planted value can fail."""
    corners = {tag: {} for tag in ("tt", "ss_hot_low", "ff_cold_high", GRID_TAG)}
    mc = [{}, {}, {}]
    for name, lim in SPEC.limits.items():
        for kind in lim.runs:
            for src, _, prefix, _ in PLACES[kind]:
                targets = corners.values() if src == "corner" else mc
                for figs in targets:
                    figs[prefix + name] = _inside(lim)
    return corners, mc


def gate_cases(spec=SPEC):
    """[(row, side, kind, place)] for every limit, side and kind the spec declares."""
    out = []
    for name, lim in spec.limits.items():
        for side in SIDES:
            if getattr(lim, side) is None:
                continue
            for kind in lim.runs:
                assert kind in PLACES, f"row {name}: kind '{kind}' has no place in the gate table"
                out += [(name, side, kind, p) for p in PLACES[kind]]
    return out


CASES = gate_cases()


def _verdict(name, place, value):
    corners, mc = _background()
    src, where, prefix, _ = place
    (corners[where] if src == "corner" else mc[where])[prefix + name] = value
    return runner.verdict(SPEC, corners, mc)


def test_background_passes_every_table():
    tables, bad = runner.verdict(SPEC, *_background())
    assert bad == [], bad
    held = {t for _, _, _, (_, _, _, t) in CASES}
    assert held <= set(tables), (held, set(tables))


@pytest.mark.parametrize("name,side,kind,place", CASES,
                         ids=[f"{n}-{s[:3]}-{k}-{p[3]}" for n, s, k, p in CASES])
def test_gate(name, side, kind, place):
    lim = SPEC[name]
    limit, step = getattr(lim, side), lim.resolution
    sign = -1 if side == "minimum" else 1
    expected_fail = [f"{place[3]} {name}"]
    tables, bad = _verdict(name, place, limit + sign * step)
    assert bad == expected_fail, (name, side, kind, bad)
    row = next(r for r in tables[place[3]] if r["name"] == name)
    assert not row["passed"] and row["margin"] == pytest.approx(-step), row
    for v in (limit, limit - sign * step):
        tables, bad = _verdict(name, place, v)
        assert bad == [], (name, side, kind, v, bad)
    # NaN and a reading that is no number both fail, naming where the value is missing
    label = place[1] if place[0] == "corner" else f"mc{place[1]:03d}"
    for v in (math.nan, None):
        tables, bad = _verdict(name, place, v)
        row = next(r for r in tables[place[3]] if r["name"] == name)
        assert bad == expected_fail and label in row["status"], (v, row)


def test_every_row_side_and_kind_has_a_case():
    """Counted from the spec itself: a row, side or kind without a case fails here."""
    want = {(n, s, k) for n, lim in SPEC.limits.items() for s in SIDES if getattr(lim, s) is not None
            for k in lim.runs}
    assert {(n, s, k) for n, s, k, _ in CASES} == want
    assert all(lim.minimum is not None or lim.maximum is not None for lim in SPEC.limits.values())
    # every kind the loader knows has a place (a new kind needs its place written above)
    assert set(PLACES) == set(specmod.KINDS)


def test_an_undeclared_kind_has_no_case():
    """A spec row declaring a kind the table does not know fails the table's construction."""
    text = specmod.SPEC_FILE.read_text().replace("runs: [corner, cx]", "runs: [corner, cx, tuning]", 1)
    spec = specmod.parse(text)
    assert "tuning" in spec["noise_out"].runs
    saved = PLACES.pop("tuning")
    try:
        with pytest.raises(AssertionError, match="no place"):
            gate_cases(spec)
    finally:
        PLACES["tuning"] = saved


def test_a_figure_in_an_undeclared_kind_is_not_held():
    """noise_out is declared at named corners and on the C-only view only: a failing value left in
    the R+C view's place is not its row's (the kinds in force are the spec's, not the data's)."""
    assert "rcx" not in SPEC["noise_out"].runs
    corners, mc = _background()
    corners["tt"]["rcx_noise_out"] = SPEC["noise_out"].maximum * 2
    assert runner.verdict(SPEC, corners, mc)[1] == []


def test_tuning_rows_are_the_f0_error_limit_about_the_ends():
    """The tuning rows' limits are derived from the f0 error row, about each end's typical f0."""
    err = SPEC["f0_error"].maximum / 100
    for row in ("f0_tuning_min", "f0_tuning_max"):
        lim = SPEC[row]
        assert lim.minimum == pytest.approx(lim.typical * (1 - err))
        assert lim.maximum == pytest.approx(lim.typical * (1 + err))


def test_verdict_holds_the_cell_checks():
    """The OTA-as-laid-out checks and the MiM arrays' spread check fail the verdict too."""
    corners, mc = _background()
    corners["tt"].update(mim_spread_pass=True, pex_ota_check=[["settle_err", 1e-4, "<= 1e-3", True]])
    assert runner.verdict(SPEC, corners, mc)[1] == []
    corners["tt"]["mim_spread_pass"] = False
    corners["ss_hot_low"]["pex_ota_check"] = [["settle_err", 2e-3, "<= 1e-3", False]]
    assert runner.verdict(SPEC, corners, mc)[1] == ["extracted OTA ss_hot_low: settle_err",
                                                    "MiM array spread at tt"]
