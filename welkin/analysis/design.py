"""The hand analysis as one function: spec targets in, design-file dictionary and report data out."""
from __future__ import annotations

import math

from welkin import spec as wspec
from welkin.analysis import biquad, budgets, seed, switches
from welkin.analysis.kitdata import kit, mim_sigma

# Clock generator timing chosen here (the clock generator is built to these numbers).
T_NONOVERLAP_NS = 3.0
T_DELAY_NS = 1.5
SETTLE_TOL = 1e-3   # 0.1 % settling per half period: the OTA settling budget (docs/hand_analysis.md)
F0_QUANT_TOL = 1e-3  # f0 error the integer counts may leave (well under the 1 % limit)


def analyse(sw_meas: dict | None = None) -> tuple[dict, dict]:
    sp = wspec.load()
    f_clk = sp.default("f_clk") * 1e6
    f0 = sp["f0"].typical * 1e3
    q = sp["q"].typical
    gain = 10 ** (sp["gain_center"].typical / 20)
    x0 = f0 / f_clk
    f_clk_tune = (sp["f0_tuning_min"].typical * 1e3 / x0, sp["f0_tuning_max"].typical * 1e3 / x0)

    units, search = biquad.search_units(x0, q, gain, f0_tol=F0_QUANT_TOL)
    band = budgets.noise_band(x0, q)
    noise_max = sp["noise_out"].maximum * 1e-6
    unit = budgets.choose_unit(units, noise_max, band)
    cu = unit["c_f"]
    fb = budgets.feedback(units, cu)

    # settling at the highest clock of the tuning range (shortest phase)
    st = budgets.settling(f_clk_tune[1], T_NONOVERLAP_NS, T_DELAY_NS, SETTLE_TOL)
    beta = min(fb["beta1"], fb["beta2"])
    gbw_settle = budgets.gbw_from_settling(beta, st["tau_max_s"])
    gbw_min = max(sp["ota_gbw"].minimum * 1e6, gbw_settle)
    tau_ota = 1 / (2 * math.pi * beta * gbw_min)
    c_branch_max = max(units[k] for k in ("c_in", "c_q", "c_21", "c_12")) * cu
    ron_max = (st["tau_max_s"] - tau_ota) / (2 * c_branch_max)
    a_db = budgets.dc_gain_min_db(units, x0, q, cu)

    sw_meas = sw_meas or switches.measure()
    sw = switches.size(ron_max, sw_meas)
    n_tgates = 2 * 4 * 4                                  # 2 sides x 4 branches x 4 switches
    i_clk = budgets.clock_current(n_tgates, sw["cgg_f"], sp.default("vdd"), f_clk_tune[1])
    c_load = max(fb["c_load1_f"], fb["c_load2_f"])
    i_ota_need = budgets.ota_current(gbw_min, c_load)
    i_limit = sp["supply_current"].maximum * 1e-6
    i_ota_max = (budgets.CURRENT_MARGIN * i_limit - budgets.I_BIAS_A - i_clk) / 2

    vn = budgets.vn_max(units, cu, gbw_min, band, f_clk, noise_max, unit["kt_noise_v"])
    noise_total = math.hypot(unit["kt_noise_v"], budgets.ota_noise_vrms(units, cu, vn, gbw_min, band, f_clk))
    ar = budgets.area(units, unit, n_tgates, sw["nmos_w_um"], sw["pmos_w_um"])

    f0_q, q_q, g_q = biquad.f0_q_gain(units, f_clk)
    # f0/Q error left by an OTA at exactly the targets, with settling error at 4 MHz and 6 MHz
    eps = {}
    for fc in (f_clk, f_clk_tune[1]):
        s = budgets.settling(fc, T_NONOVERLAP_NS, T_DELAY_NS, SETTLE_TOL)
        tau = tau_ota + 2 * sw["ron_ohm"] * c_branch_max
        eps[fc] = math.exp(-(1 - budgets.SLEW_SHARE) * s["t_avail_s"] / tau)
    ota_err = {fc: budgets.error_from_ota(units, x0, q, a0=10 ** (a_db / 20), eps=e, c_unit_f=cu)
               for fc, e in eps.items()}
    # random mismatch of f0: f0 ~ sqrt(c_21 c_12 / (c_a c_b)), each cap of n units sigma/sqrt(n);
    # the differential response averages the p and n halves' independent draws: 1/sqrt(2)
    s_u = mim_sigma(unit["w_um"], unit["l_um"])
    sigma_f0 = 0.5 * s_u * math.sqrt(sum(1 / units[k] for k in ("c_21", "c_12", "c_a", "c_b")) / 2)
    sigma_q = s_u * math.sqrt((1 / units["c_q"] + 1 / units["c_a"]) / 2)  # Q ~ c_a/c_q to first order

    design = {
        "f_clk_hz": f_clk, "f0_hz": f0, "q": q, "gain_center": gain,
        "cap_unit": {"w_um": unit["w_um"], "l_um": unit["l_um"], "c_f": _r(cu)},
        "caps": {k: int(units[k]) for k in biquad.CAPS},
        "ota": {"gbw_min_hz": _r(gbw_min), "dc_gain_min_db": a_db, "c_load_f": _r(c_load),
                "beta": _r(beta), "settle_ns": _r(st["t_avail_s"] * 1e9), "settle_tol": SETTLE_TOL,
                "settle_f_clk_hz": _r(f_clk_tune[1]), "i_total_max_a": _r(i_ota_max),
                "input_noise_max_v_rthz": _r(vn)},
        "switch": {"type": "tgate", "nmos_w_um": sw["nmos_w_um"], "pmos_w_um": sw["pmos_w_um"],
                   "l_um": sw["l_um"], "ron_max_ohm": _r(ron_max)},
        "clock": {"t_nonoverlap_ns": T_NONOVERLAP_NS, "t_delay_ns": T_DELAY_NS},
        "predicted": {"f0_hz": _r(f0_q, 7), "q": _r(q_q), "gain_center_db": _r(20 * math.log10(g_q)),
                      "noise_out_vrms": _r(noise_total), "area_mm2": _r(ar["total_mm2"]),
                      "i_ota_need_a": _r(i_ota_need),
                      # MiM mismatch alone, 1 sigma, relative (each array of n units sigma_unit/sqrt(n))
                      "sigma_f0_rel": _r(sigma_f0), "sigma_q_rel": _r(sigma_q)},
    }
    data = {"spec": sp, "x0": x0, "f_clk_tune": f_clk_tune, "search": search, "unit": unit, "fb": fb,
            "settle": st, "gbw_settle": gbw_settle, "tau_ota": tau_ota, "c_branch_max": c_branch_max,
            "sw_meas": sw_meas, "sw": sw, "n_tgates": n_tgates, "i_clk": i_clk, "i_ota_need": i_ota_need,
            "i_ota_max": i_ota_max, "noise_total": noise_total, "area": ar, "eps": eps,
            "ota_err": ota_err, "sigma_f0": sigma_f0, "sigma_q": sigma_q, "sigma_unit": s_u,
            "seed": seed.summary(), "kit": kit(), "band": band, "f0_q": (f0_q, q_q, g_q)}
    return design, data


def _r(v: float, digits: int = 4) -> float:
    """Round to a few significant digits so the file reads well and is stable across platforms."""
    return float(f"{float(v):.{digits}g}")
