"""Item 4: noise, OTA, switch, current and area budgets from the unit counts.

Design assumptions (choices of this analysis, not kit data) are the module constants below.
"""
from __future__ import annotations

import math

import numpy as np

from welkin.analysis import biquad
from welkin.analysis.kitdata import kit, mim_cap

K_B = 1.380649e-23
T_NOISE_K = 273.15 + 85      # noise budgeted at the hot corner
KT_SHARE = 0.5               # share of the output noise power given to kT/C
NOISE_MARGIN = 0.9           # kT/C + OTA noise power kept below 90 % of the limit
SLEW_SHARE = 0.25            # share of the settling window left for slewing
C_PAR_IN_F = 0.15e-12        # OTA input + summing-node wiring capacitance (estimate)
C_PAR_OUT_F = 0.10e-12       # OTA output node wiring/junction capacitance (estimate)
GM_ID = 20.0                 # input pair gm/Id, moderate-to-weak inversion (1/V)
OTA_I_FACTOR = 2.0           # folded cascode: total OTA current / input-pair tail current
I_BIAS_A = 20e-6             # reference branch + mirrors of welkin_bias (10 uA reference in)
CURRENT_MARGIN = 0.9         # design to 90 % of the supply-current limit
AREA_OTA_UM2 = 3000.0        # one fully differential OTA incl. CMFB (estimate, checked in layout)
AREA_MISC_UM2 = 2500.0       # clock generator, bias, routing channels (estimate)


def noise_band(f0_over_fclk: float, q: float) -> tuple[float, float]:
    """Band of the spec's noise row: f0 +/- f0/(2Q)*pi/2 (fractions of f_CLK)."""
    h = f0_over_fclk / (2 * q) * math.pi / 2
    return f0_over_fclk - h, f0_over_fclk + h


def kt_noise_vrms(units: dict, c_unit_f: float, band: tuple[float, float]) -> float:
    """Differential in-band output noise from the switched branches' kT/C (both half circuits).
    A white per-period sequence of variance s2 has density s2/(f_CLK/2) over 0..f_CLK/2."""
    lo, hi = band
    var = 0.0
    for _, node, m in biquad.kt_noise_sources(units):
        c_int = units["c_a"] if node == 1 else units["c_b"]
        s2 = m * K_B * T_NOISE_K / (c_unit_f * c_int ** 2)
        var += s2 * 2 * (hi - lo) * biquad.injection_gain2(units, node, lo, hi)
    return math.sqrt(2 * var)


def feedback(units: dict, c_unit_f: float) -> dict:
    """Feedback factor and effective load of each OTA during its integrate phase."""
    cu = c_unit_f
    c_a, c_b = units["c_a"] * cu, units["c_b"] * cu
    s1 = (units["c_in"] + units["c_q"] + units["c_21"]) * cu + C_PAR_IN_F
    s2 = units["c_12"] * cu + C_PAR_IN_F
    b1, b2 = c_a / (c_a + s1), c_b / (c_b + s2)
    # int1 integrates on phi2 while c_12 samples v1; int2 on phi1 while c_21 samples v2
    cl1 = units["c_12"] * cu + (1 - b1) * c_a + C_PAR_OUT_F
    cl2 = units["c_21"] * cu + (1 - b2) * c_b + C_PAR_OUT_F
    return {"beta1": b1, "beta2": b2, "c_load1_f": cl1, "c_load2_f": cl2,
            "sum1_f": s1, "sum2_f": s2}


def ota_noise_vrms(units: dict, c_unit_f: float, vn_rthz: float, gbw_hz: float,
                   band: tuple[float, float], f_clk_hz: float) -> float:
    """Differential in-band output noise from each OTA's white input noise vn (V/rtHz, differential):
    at the end of its integrate phase the noise at the summing node, sampled with the closed-loop
    noise bandwidth beta*GB*pi/2, leaves (sum of branch caps)/C_int of itself on the output."""
    fb = feedback(units, c_unit_f)
    lo, hi = band
    var = 0.0
    for node, beta, s, c_int in ((1, fb["beta1"], fb["sum1_f"], units["c_a"] * c_unit_f),
                                 (2, fb["beta2"], fb["sum2_f"], units["c_b"] * c_unit_f)):
        s2 = vn_rthz ** 2 * beta * gbw_hz * math.pi / 2 * (s / c_int) ** 2
        var += s2 * 2 * (hi - lo) * biquad.injection_gain2(units, node, lo, hi)
        # plus the OTA's own noise seen directly at the output in band (noise gain 1/beta)
    var += (vn_rthz / fb["beta1"]) ** 2 * (hi - lo) * f_clk_hz
    return math.sqrt(var)


def choose_unit(units: dict, noise_max_v: float, band, sides_um=np.arange(4.0, 30.01, 0.5)) -> dict:
    """Smallest square MiM unit whose kT/C noise takes at most KT_SHARE of the noise power."""
    for w in sides_um:
        c = mim_cap(w, w)
        n = kt_noise_vrms(units, c, band)
        if n ** 2 <= KT_SHARE * NOISE_MARGIN * noise_max_v ** 2:
            return {"w_um": float(w), "l_um": float(w), "c_f": c, "kt_noise_v": n}
    raise RuntimeError("no MiM unit size meets the kT/C share")


def settling(f_clk_hz: float, t_nov_ns: float, t_delay_ns: float, tol: float) -> dict:
    t_avail = 0.5 / f_clk_hz - (t_nov_ns + t_delay_ns) * 1e-9
    n_tau = math.log(1 / tol)
    tau_max = (1 - SLEW_SHARE) * t_avail / n_tau
    return {"t_avail_s": t_avail, "n_tau": n_tau, "tau_max_s": tau_max}


def gbw_from_settling(beta: float, tau_max_s: float) -> float:
    return 1 / (2 * math.pi * beta * tau_max_s)


def error_from_ota(units: dict, f0_over_fclk: float, q: float, a0: float = math.inf, eps: float = 0.0,
                   c_unit_f: float = 1e-13) -> tuple[float, float]:
    """Relative f0 and Q error that finite DC gain a0 and settling error eps leave."""
    cp = C_PAR_IN_F / c_unit_f
    ideal = biquad.metrics_from_coeffs(biquad.coeffs(units))
    real = biquad.metrics_from_coeffs(biquad.coeffs(units, a0=a0, eps=eps, c_par1=cp, c_par2=cp))
    return real[0] / ideal[0] - 1, real[1] / ideal[1] - 1


def dc_gain_min_db(units, f0_over_fclk, q, c_unit_f, f0_tol=1e-3, q_tol=0.02) -> float:
    """Lowest DC gain (5 dB steps) leaving f0 within f0_tol and Q within q_tol."""
    for db in range(30, 101, 5):
        ef, eq = error_from_ota(units, f0_over_fclk, q, a0=10 ** (db / 20), c_unit_f=c_unit_f)
        if abs(ef) <= f0_tol and abs(eq) <= q_tol:
            return float(db)
    raise RuntimeError("no DC gain up to 100 dB meets the f0/Q budget")


def vn_max(units, c_unit_f, gbw_hz, band, f_clk_hz, noise_max_v, kt_v) -> float:
    """Largest OTA input noise density keeping total noise within NOISE_MARGIN of the limit."""
    room = NOISE_MARGIN * noise_max_v ** 2 - kt_v ** 2
    unit = ota_noise_vrms(units, c_unit_f, 1.0, gbw_hz, band, f_clk_hz)
    return math.sqrt(room) / unit


def switch_ron_max(c_branch_max_f: float, tau_ota_s: float, tau_max_s: float) -> float:
    """Two series switches with the largest branch cap: their time constant may use half the
    settling time constant the OTA leaves."""
    return 0.5 * (tau_max_s - tau_ota_s) / (2 * c_branch_max_f)


def ota_current(gbw_hz: float, c_load_f: float) -> float:
    """Total current of one OTA for GB with its load: gm = 2 pi GB C_L, Id = gm/(gm/Id) per side."""
    gm = 2 * math.pi * gbw_hz * c_load_f
    return OTA_I_FACTOR * 2 * gm / GM_ID


def clock_current(n_tgates: int, c_gate_tgate_f: float, vdd: float, f_clk_hz: float) -> float:
    """Switch gate charge drawn from avdd: each tgate gate pair toggles once per period; x2 for the
    buffers' own input/output capacitance."""
    return 2 * n_tgates * c_gate_tgate_f * vdd * f_clk_hz


def area(units: dict, cap_unit: dict, n_tgates: int, nmos_w_um: float, pmos_w_um: float) -> dict:
    """Block area estimate: MiM array (pitch incl. met3 surround and capm.11 spacing), OTAs, switches."""
    k = kit()
    pitch = cap_unit["w_um"] + 2 * k["capm_m3_surround"].value + k["capm_m3_spacing"].value
    n_caps = 2 * sum(units.values())
    caps = n_caps * pitch ** 2
    sw = n_tgates * (nmos_w_um + pmos_w_um + 4.0) * 4.0   # device + guard/contact strip, 4 um tall
    total = caps + 2 * AREA_OTA_UM2 + sw + AREA_MISC_UM2
    return {"caps_um2": caps, "ota_um2": 2 * AREA_OTA_UM2, "switches_um2": sw,
            "misc_um2": AREA_MISC_UM2, "total_mm2": total * 1e-6, "unit_pitch_um": pitch}
