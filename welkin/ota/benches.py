"""Run the OTA benches (bench/ota_*.spice) over corners and hold their figures against the limits.

Limits: OTA GB from the spec file (ota_gbw); settling, DC gain, noise, current from the design file
`ota:` section (hand analysis). Figures without a home in either file are the LOCAL targets below
(to move into the design file: see docs/ota_report.md). Running and checking are separate:
`check()` is a pure function of the RESULT dictionaries.
"""
from __future__ import annotations

import math
from pathlib import Path

import yaml

from welkin import bench, spec as spec_mod

from welkin.paths import ROOT
DESIGN = ROOT / "design" / "welkin_biquad_design.yaml"
CELLS = ["welkin_ota.spice", "welkin_bias.spice"]
BENCHES = ["ota_open", "ota_loop", "ota_settle", "ota_cmfb", "ota_swing", "ota_noise", "ota_supply"]
LOCAL = {"pm_min_deg": 60.0,        # brief: phase margin >= 60 deg
         "swing_min_v": 0.25,       # brief: aim +/-250 mV single-ended
         "cm_error_max_v": 0.05,    # output CM within 50 mV of vcm (keeps the swing above)
         "cmfb_settle_max_us": 10.0,  # CM recovers within 40 clock cycles at 4 MHz
         "i_bias_max_a": 30e-6}     # brief: bias <= 30 uA


def design() -> dict:
    return yaml.safe_load(DESIGN.read_text())


def run_corner(corner: dict, benches=BENCHES, params: dict | None = None, tag: str | None = None,
               cells: list[str] = CELLS) -> dict:
    """All RESULT values of `benches` at one corner, merged into one dict. cells: the OTA's
    netlist files (the extracted view in place of welkin_ota.spice for the layout check)."""
    out: dict[str, float] = {}
    for b in benches:
        r = bench.run(b, corner, tag=tag or corner["name"], params=params, cells=cells)
        out.update(r.results)
    return out


def check(res: dict, spec=None, des: dict | None = None) -> list[tuple[str, float, str, bool]]:
    """(figure, value, limit text, pass) for every figure present in res. A missing value fails."""
    spec = spec or spec_mod.load()
    ota = (des or design())["ota"]
    nan = float("nan")
    g = lambda k: res.get(k, nan)
    rows = []

    def row(name, val, text, ok):
        rows.append((name, val, text, bool(ok) and val == val))

    gb = spec["ota_gbw"]
    if "gbw_hz" in res:
        row("gbw_MHz", g("gbw_hz") / 1e6, f">= {gb.minimum} (spec ota_gbw)", gb.check(g("gbw_hz") / 1e6))
        row("dc_gain_dB", g("dc_gain_db"), f">= {ota['dc_gain_min_db']} (design)",
            g("dc_gain_db") >= ota["dc_gain_min_db"])
    if "loop_pm_deg" in res:
        row("loop_pm_deg", g("loop_pm_deg"), f">= {LOCAL['pm_min_deg']} (brief)",
            g("loop_pm_deg") >= LOCAL["pm_min_deg"])
    if "settle_err" in res:
        row("settle_err", g("settle_err"), f"<= {ota['settle_tol']} at {ota['settle_ns']} ns (design)",
            g("settle_err") <= ota["settle_tol"])
    if "cmfb_cm_error_v" in res:
        row("cm_error_V", g("cmfb_cm_error_v"), f"|.| <= {LOCAL['cm_error_max_v']} (local)",
            abs(g("cmfb_cm_error_v")) <= LOCAL["cm_error_max_v"])
        row("cmfb_settle_us", g("cmfb_settle_us"), f"<= {LOCAL['cmfb_settle_max_us']} (local)",
            g("cmfb_settle_us") <= LOCAL["cmfb_settle_max_us"])
    if "swing_pos_v" in res:
        # NaN when either side is not measured: Python's min(0.5, nan) is 0.5
        pos, neg = g("swing_pos_v"), g("swing_neg_v")
        sw = min(pos, neg) if math.isfinite(pos) and math.isfinite(neg) else nan
        row("swing_se_V", sw, f">= {LOCAL['swing_min_v']} (brief)", sw >= LOCAL["swing_min_v"])
    if "noise_in_1meg_v_rthz" in res:
        # the hand analysis budgets a white density over beta*GB: hold the white floor (1 MHz) to it
        row("noise_white_nV", g("noise_in_1meg_v_rthz") * 1e9,
            f"<= {ota['input_noise_max_v_rthz'] * 1e9:.3g} (design)",
            g("noise_in_1meg_v_rthz") <= ota["input_noise_max_v_rthz"])
    if "i_ota_a" in res:
        row("i_ota_uA", g("i_ota_a") * 1e6, f"<= {ota['i_total_max_a'] * 1e6:.4g} (design)",
            g("i_ota_a") <= ota["i_total_max_a"])
        row("i_bias_uA", g("i_bias_a") * 1e6, f"<= {LOCAL['i_bias_max_a'] * 1e6:.3g} (brief)",
            g("i_bias_a") <= LOCAL["i_bias_max_a"] * 1.0001)
    return rows


def noise_out_uv(res: dict, des: dict | None = None) -> float:
    """In-band output noise (uVrms) predicted from the measured OTA noise with the hand analysis'
    model (welkin.analysis.budgets): kT/C, sampled white noise at the measured GB, and the excess
    density at f0 (flicker) seen directly at the output with noise gain 1/beta1. A density or GB
    not measured (missing or NaN) gives NaN, never a smaller figure."""
    from welkin.analysis import budgets
    d = des or design()
    units, cu = d["caps"], d["cap_unit"]["c_f"]
    band = budgets.noise_band(d["f0_hz"] / d["f_clk_hz"], d["q"])
    kt = budgets.kt_noise_vrms(units, cu, band)
    vn_w, gbw = res.get("noise_in_1meg_v_rthz", math.nan), res.get("gbw_hz", math.nan)
    vn_f0 = res.get("noise_in_f0_v_rthz", math.nan)
    if not all(v is not None and math.isfinite(v) for v in (vn_w, gbw, vn_f0)):
        return math.nan
    ota = budgets.ota_noise_vrms(units, cu, vn_w, gbw, band, d["f_clk_hz"])
    beta1 = budgets.feedback(units, cu)["beta1"]
    direct = math.sqrt(max(0.0, vn_f0 ** 2 - vn_w ** 2)) / beta1 * math.sqrt((band[1] - band[0]) * d["f_clk_hz"])
    return math.sqrt(kt ** 2 + ota ** 2 + direct ** 2) * 1e6


def full_run(corners=None) -> dict:
    """Every bench at every corner of the spec (the long form)."""
    s = spec_mod.load()
    return {c["name"]: run_corner(c) for c in (corners or s.corners)}
