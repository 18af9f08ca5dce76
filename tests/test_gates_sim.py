"""The simulation side's agreement gates on planted figures (pure Python, no simulation), each side
of each limit through the function the flow decides with: a case one step past the limit fails, one
step inside passes, the limit itself passes.
- short form against the long reference: welkin.biquadsim.block.off_reference with ACCURACY, from
  the stored reference figures (tests/cases/block_reference.yaml);
- the charge-path proof: welkin.layout.pex.gap_failures with GAP_LIMITS on ratio_gap's figures;
- extracted minus schematic of the simulated figures: welkin.biquadsim.pex.gap_failures.
One step is STEP of the tolerance. The cases are made from the tables themselves, so a figure
added to a table is held here at once, or fails here for want of a case."""
import math

import numpy as np
import pytest

from welkin.biquadsim import block, reference
from welkin.biquadsim import pex as spex
from welkin.layout import pex as lpex

STEP = 1e-3
SIGNS = (-1, 1)
# ACCURACY's kinds, and the sides each one limits ("bound": only a short-form reading lower than
# the reference's, i.e. a better THD)
LIMITED = {"rel": SIGNS, "abs": SIGNS, "bound": (-1,)}


def _stored() -> list[tuple[str, str, dict]]:
    rows = [(v, c, f) for v, cs in reference.load()["views"].items() for c, f in cs.items()]
    assert rows, "tests/cases/block_reference.yaml holds no reference row"
    return rows


def _value(kind: str, ref: float, err: float) -> float:
    """A short-form value whose error against ref in ACCURACY's kind is err."""
    return ref * (1 + err) if kind == "rel" else ref + err


def _off(fig: str, value: float, ref: dict) -> list[str]:
    """off_reference's failing figure names, every other figure at its reference."""
    figs = {k: ref[k] for k in block.ACCURACY}
    figs[fig] = value
    return [s.split()[0] for s in block.off_reference(figs, ref)]


def _ulp_bracket(err, target: float, v0: float) -> tuple[float, float]:
    """Two adjacent floats near v0 between which s * err(v) crosses |target| (s: target's sign):
    (the one with s * err <= |target|, the one past it). Bounded by count."""
    s, tol = math.copysign(1.0, target), abs(target)
    grows = err(v0 + abs(v0) * 1e-9 + 1e-12) > err(v0)
    out = s * math.inf if grows else -s * math.inf       # the way s * err increases
    v = v0
    for _ in range(4096):
        if s * err(v) <= tol:
            break
        v = float(np.nextafter(v, -out))
    for _ in range(4096):
        nxt = float(np.nextafter(v, out))
        if s * err(v) <= tol < s * err(nxt):
            return v, nxt
        v = nxt
    raise AssertionError(f"no crossing of {target} near {v0}")


# ---- short form against the long reference -----------------------------------------------------
def test_accuracy_table_fully_cased():
    """Every figure of ACCURACY has a known kind (so cases below), and every stored reference row
    holds it (so a value to plant against)."""
    assert set(block.ACCURACY) >= {"f0_khz", "q", "gain_db", "thd_db"}, block.ACCURACY
    for fig, (kind, tol) in block.ACCURACY.items():
        assert kind in LIMITED and tol > 0, (fig, kind, tol)
    for view, corner, ref in _stored():
        assert set(block.ACCURACY) <= set(ref), (view, corner, set(block.ACCURACY) - set(ref))


@pytest.mark.parametrize("fig", sorted(block.ACCURACY))
def test_short_form_gate_each_side(fig):
    """At every stored (view, corner): for each limited side, one step past fails (that figure
    alone), one step inside passes; an unlimited side (THD's upper one) passes past it and far."""
    kind, tol = block.ACCURACY[fig]
    cases = 0
    for view, corner, ref in _stored():
        assert not _off(fig, ref[fig], ref), (view, corner)
        for s in SIGNS:
            past = _value(kind, ref[fig], s * tol * (1 + STEP))
            inside = _value(kind, ref[fig], s * tol * (1 - STEP))
            where = (view, corner, fig, s, past, inside, ref[fig])
            if s in LIMITED[kind]:
                assert _off(fig, past, ref) == [fig], where
            else:
                far = _value(kind, ref[fig], s * 50 * tol)
                assert _off(fig, past, ref) == [] and _off(fig, far, ref) == [], where
            assert _off(fig, inside, ref) == [], where
            cases += 1
        # a figure the fit could not give (NaN) is off the reference too
        assert _off(fig, math.nan, ref) == [fig], (view, corner)
    assert cases == 2 * len(_stored())


@pytest.mark.parametrize("fig", sorted(block.ACCURACY))
def test_short_form_gate_at_the_limit(fig):
    """The floats on either side of each limited side's limit, one ulp apart: the one inside
    passes, the one past fails. For an absolute kind the error can be the limit exactly (planted at
    a reference of 0), and that passes: within means <=. A relative error, fl(value / ref) - 1,
    lies on a 2^-53 grid that misses the tolerances, so it never equals them and < or <= cannot
    differ there."""
    kind, tol = block.ACCURACY[fig]
    for view, corner, ref in _stored():
        r = ref[fig]
        err = lambda v: block.accuracy_error(fig, v, r)  # noqa: E731
        for s in LIMITED[kind]:
            v_in, v_out = _ulp_bracket(err, s * tol, _value(kind, r, s * tol))
            where = (view, corner, fig, s, v_in, v_out, err(v_in), err(v_out))
            assert _off(fig, v_in, ref) == [] and _off(fig, v_out, ref) == [fig], where
    if kind != "rel":
        # at a reference of 0 the error is the value itself, so it can sit on the limit exactly
        ref = {**_stored()[0][2], fig: 0.0}
        for s in LIMITED[kind]:
            assert block.accuracy_error(fig, s * tol, 0.0) == s * tol
            assert _off(fig, s * tol, ref) == [], (fig, s)


# ---- the charge-path proof (welkin.layout.pex.ratio_gap) ----------------------------------------
def test_charge_path_gate_each_side():
    """Each of f0, Q and gain planted one step past its GAP_LIMITS either way fails alone, one step
    inside passes, the limit itself passes and the next float past it fails; missing or NaN fails."""
    assert set(lpex.GAP_LIMITS) == {"f0_pct", "q_pct", "gain_db"}, lpex.GAP_LIMITS
    zero = {k: 0.0 for k in lpex.GAP_LIMITS}
    assert lpex.gap_failures(zero) == []
    for k, lim in lpex.GAP_LIMITS.items():
        for s in SIGNS:
            for g, want in ((s * lim * (1 + STEP), [k]), (s * lim * (1 - STEP), []), (s * lim, []),
                            (float(np.nextafter(s * lim, s * math.inf)), [k])):
                assert lpex.gap_failures({**zero, k: g}) == want, (k, s, g)
        assert lpex.gap_failures({**zero, k: math.nan}) == [k]
        assert lpex.gap_failures({x: v for x, v in zero.items() if x != k}) == [k]


# ---- extracted minus schematic, simulated (welkin.biquadsim.pex.gap_failures) -------------------
def _schematic_figures(f0_scale: float = 1.0) -> dict:
    """The runner's schematic figures (spec names) from the stored tt schematic reference; f0
    scaled (a tuned clock), so a relative figure compared in kHz shows."""
    ref = reference.load()["views"]["sch"]["tt"]
    return {"f0": ref["f0_khz"] * f0_scale, "q": ref["q"], "gain_center": ref["gain_db"],
            "thd": ref["thd_db"]}


def _planted(view: str, k: str, gap: float, f0_scale: float = 1.0) -> dict:
    """One condition's runner figures: the extracted view equal to the schematic but for figure k,
    planted gap away (the gap's units as its name says: *_pct relative in %, else dB)."""
    sch = _schematic_figures(f0_scale)
    fig = spex.GAP_FIGURES[k][0]
    r = {**sch, **{spex.PREFIX[view] + f: v for f, v in sch.items()}}
    r[spex.PREFIX[view] + fig] = sch[fig] * (1 + gap / 100) if k.endswith("_pct") else sch[fig] + gap
    return r


def test_schematic_gap_table_fully_cased():
    """The simulated gap holds the open figure's four figures, each with a limit: the charge-path
    proof's three and THD."""
    assert set(spex.GAP_FIGURES) == set(lpex.GAP_LIMITS) | {"thd_db"}
    r = _planted("cx", "f0_pct", 0.0)
    assert set(spex.schematic_gap(r, "cx")) == set(spex.GAP_FIGURES)


@pytest.mark.parametrize("view", sorted(spex.PREFIX))
@pytest.mark.parametrize("f0_scale", [1.0, 0.25])
def test_schematic_gap_each_side(view, f0_scale):
    """Each figure planted one step past its limit either way fails alone, one step inside passes;
    an absolute figure at exactly its limit passes (the relative ones' f0 and Q are held at the
    limit by the charge-path gate, the same comparison). At the stored f0 and at a quarter of it
    (the low tuning end)."""
    lim = {**lpex.GAP_LIMITS, "thd_db": spex.THD_GAP_DB}
    assert spex.gap_failures(_planted(view, "f0_pct", 0.0, f0_scale), view) == []
    for k, (fig, _) in spex.GAP_FIGURES.items():
        for s in SIGNS:
            past = _planted(view, k, s * lim[k] * (1 + STEP), f0_scale)
            inside = _planted(view, k, s * lim[k] * (1 - STEP), f0_scale)
            assert spex.gap_failures(past, view) == [k], (view, k, s, spex.schematic_gap(past, view))
            assert spex.gap_failures(inside, view) == [], (view, k, s, spex.schematic_gap(inside, view))
            if not k.endswith("_pct"):
                # schematic at 0: the gap is the extracted figure itself, on the limit exactly
                r = {**_planted(view, k, 0.0, f0_scale), fig: 0.0, spex.PREFIX[view] + fig: s * lim[k]}
                assert spex.schematic_gap(r, view)[k] == s * lim[k]
                assert spex.gap_failures(r, view) == [], (view, k, s)


def test_schematic_gap_missing_figure():
    """A figure either view lacks fails, unless the condition did not run it (MC samples carry no
    THD): figures names what it ran."""
    r = _planted("cx", "f0_pct", 0.0)
    for fig in ("thd", "pex_thd"):
        cut = {k: v for k, v in r.items() if k != fig}
        assert spex.gap_failures(cut, "cx") == ["thd_db"], fig
        assert spex.gap_failures(cut, "cx", figures=("f0_pct", "q_pct", "gain_db")) == [], fig
    assert spex.gap_failures({**r, "pex_q": math.nan}, "cx") == ["q_pct"]
