"""Pure post-processing for the clock and switch benches (no simulation here).

Edge times come from bench/clk_nonoverlap.spice as t<w>_<signal> in ns, one 50 % crossing per
signal near each clock edge: w=1 and w=3 (clk falls: phi2 family off, phi1 family on), w=2 (clk
rises: phi1 family off, phi2 family on). A transmission gate conducts while its ctl is high OR its
ctl_b is low, so a switch turns on at the earlier and off at the later of its two gate crossings.
"""
from __future__ import annotations

import math

# Checks that are not block specifications (the spec file has no clock rows), stated here:
# A gap measured at 50 % crossings must cover the closing gate's remaining half edge and the
# opening gate's first half, i.e. one full 10-90 % edge (0.35-0.45 ns measured at 12 switch
# loads), plus clock routing skew in layout (~0.1 ns) and corner spread not covered by the
# three corners: 1 ns is over twice that sum, and the tt design target is 3 ns.
GAP_MIN_NS = 1.0
# phiNd must fall after phiN by at least one gate edge so the right-plate switch is off before
# the left-plate switch starts to open (bottom-plate sampling).
DELAY_MIN_NS = 0.5
# The generator may take at most 10 % of each half period from a phase (OTA settling time).
WIDTH_MIN_FRAC = 0.9

FAMILIES = {1: ("phi1", "phi1d"), 2: ("phi2", "phi2d")}


def _t(res: dict, w: int, sig: str) -> float:
    v = res.get(f"t{w}_{sig}", math.nan)
    # a crossing not found is NaN (the bench prints no number: welkin/ngspice.py); a negative time
    # is no crossing either
    return v if v is not None and math.isfinite(v) and v >= 0 else math.nan


def t_on(res: dict, w: int, phase: str) -> float:
    return nanmin([_t(res, w, phase), _t(res, w, phase + "_b")])


def t_off(res: dict, w: int, phase: str) -> float:
    return nanmax([_t(res, w, phase), _t(res, w, phase + "_b")])


def clock_figures(res: dict) -> dict[str, float]:
    """Gaps (switch off -> other-phase switch on), phi->phid delays and phase widths, in ns."""
    f: dict[str, float] = {}
    for a in FAMILIES[1]:
        for b in FAMILIES[2]:
            f[f"gap_{a}_{b}"] = t_on(res, 2, b) - t_off(res, 2, a)
            f[f"gap_{b}_{a}"] = nanmin(t_on(res, w, a) - t_off(res, w, b) for w in (1, 3))
    f["delay_phi1"] = t_off(res, 2, "phi1d") - t_off(res, 2, "phi1")
    f["delay_phi2"] = nanmin(t_off(res, w, "phi2d") - t_off(res, w, "phi2") for w in (1, 3))
    for p in FAMILIES[1]:
        f[f"width_{p}"] = t_off(res, 2, p) - t_on(res, 1, p)
    for p in FAMILIES[2]:
        f[f"width_{p}"] = t_off(res, 3, p) - t_on(res, 2, p)
    f["gap_min"] = nanmin(v for k, v in f.items() if k.startswith("gap_"))
    f["delay_min"] = nanmin([f["delay_phi1"], f["delay_phi2"]])
    f["width_min"] = nanmin(v for k, v in f.items() if k.startswith("width_"))
    f["period_ns"] = res.get("period_ns", math.nan)
    f["tedge_max"] = -nanmin(-res.get(k, math.nan) for k in ("tedge_phi1", "tedge_phi1d", "tedge_phi1_b"))
    return f


def nanmin(vals) -> float:
    """min that is NaN when any value is NaN (Python's min is not: min(1, nan) is 1)."""
    vals = list(vals)
    return math.nan if any(not math.isfinite(v) for v in vals) else min(vals)


def nanmax(vals) -> float:
    """max that is NaN when any value is NaN."""
    vals = list(vals)
    return math.nan if any(not math.isfinite(v) for v in vals) else max(vals)


def clock_failures(fig: dict[str, float]) -> list[str]:
    """Names of failed checks; empty when the clock passes. NaN fails every check."""
    bad = []
    if not fig["gap_min"] >= GAP_MIN_NS:
        bad.append(f"non-overlap gap {fig['gap_min']:.3f} ns < {GAP_MIN_NS} ns")
    if not fig["delay_min"] >= DELAY_MIN_NS:
        bad.append(f"phi->phid delay {fig['delay_min']:.3f} ns < {DELAY_MIN_NS} ns")
    half = fig["period_ns"] / 2
    if not fig["width_min"] >= WIDTH_MIN_FRAC * half:
        bad.append(f"phase width {fig['width_min']:.2f} ns < {WIDTH_MIN_FRAC} x {half:.2f} ns")
    return bad


def ron_failures(res: dict, ron_max_ohm: float) -> list[str]:
    r = res.get("ron_max_ohm", math.nan)
    if not (math.isfinite(r) and 0 < r <= ron_max_ohm):
        return [f"on-resistance {r:.0f} ohm > {ron_max_ohm:.0f} ohm"]
    return []


def injection_figures(res: dict) -> dict[str, float]:
    """Offsets (mV) at the three sampled levels, the signal-dependent span and the largest |offset|."""
    inj = [res.get(f"inj_mv_{k}", math.nan) for k in (1, 2, 3)]
    vin = [res.get(f"vin_{k}", math.nan) for k in (1, 2, 3)]
    bad = any(not math.isfinite(v) for v in inj)  # an offset not measured (NaN)
    return {"vin": vin, "inj_mv": inj,
            "inj_abs_max_mv": math.nan if bad else max(abs(v) for v in inj),
            "inj_span_mv": math.nan if bad else max(inj) - min(inj),
            "track_err_mv": -nanmin(-abs(res.get(f"track_err_mv_{k}", math.nan)) for k in (1, 2, 3))}
