"""In-band output noise of the biquad by transient noise injection.

1. bench/noise_static.spice, .noise (transistor welkin_ota, integrator 1 held in its integrate
   phase): the OTA's equivalent input noise density vn^2(f), fitted as white + K/f^alpha; the
   closed loop's noise bandwidth; and the sampled kT/C rms of each branch cap through a held
   welkin_tgate. Everything at the corner's temperature and supply.
2. Injection check (static_check): the same static circuit in .tran with the fitted trnoise source in
   place of the OTA noise (ngspice has no device noise in .tran); its output PSD must match .noise
   within TOL_DB in each check band.
3. measure(): bench/noise_biquad.spice (ideal reference biquad) with trnoise sources sized from 1.,
   no input, the differential output sampled once per clock period in v1's hold phase, in-band
   noise over the spec band f0 +/- f0/(2Q)*pi/2 by welkin.post.spectrum, held against spec noise_out.
Seeds: ngspice 45 draws trnoise values when the deck is parsed, and neither `.option seed`,
`setseed`, `set rndseed` (.spiceinit) nor `-D rndseed` made them repeatable (tried): the seed is
passed and reported but only labels a run; the tolerances are set from the measured scatter.
"""
from __future__ import annotations

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from welkin import bench, netlist, spec as spec_mod
from welkin.analysis import budgets
from welkin.biquadsim import common
from welkin.post import spectrum

STATIC_CELLS = ["welkin_tgate.spice", "welkin_bias.spice", "welkin_ota.spice"]
FULL = os.environ.get("WELKIN_FULL") == "1"
TOL_DB = 1.0                         # injection check: tran PSD against .noise, each band
FIT_BAND = (1e3, 3e6)                # OTA input noise fit band (above: loop roll-off distorts inoise)
CHECK_BANDS = ((30e3, 1e6), (1e6, 5e6))   # static check bands (1/f + white, white)
STATIC_NT = 5e-9                     # static check trnoise grid: flat to ~20 MHz
# static check record: measured scatter of the band error (6 runs of 150 us at tt) was 0.55 dB rms
# in the low band, 0.15 dB in the white band; 300 us brings the low band to ~0.4 dB against TOL_DB
STATIC_TSTOP = 600e-6 if FULL else 300e-6
N_SETTLE = 400                       # periods dropped before the noise window (start-up, 4 Q/pi f0 ~ 100 us)
N_WINDOW = 8000                      # periods in each run's noise window (2 ms)
RUNS_SHORT, RUNS_FULL = 4, 8          # independent runs averaged (short form: 2 scattered 13 uV rms), full form


def _folder_tag(corner, tag):
    return f"{corner['name']}{('_' + tag) if tag else ''}"


def static_noise(corner: dict, lib_suffix: str = "", seed=None, tag: str = "",
                 cells: list[str] = STATIC_CELLS) -> dict:
    """The .noise figures of bench/noise_static at one corner (see module doc, step 1). cells: the
    cell netlists (the extracted OTA in place of welkin_ota.spice for the layout check)."""
    netlist.write()
    r = bench.run("noise_static", corner, tag=_folder_tag(corner, tag) + "_noise", cells=cells,
                  lib_suffix=lib_suffix, seed=seed)
    f_txt = r.folder / "noise_ota.txt"
    if not f_txt.exists():
        raise RuntimeError(f"noise_static .noise failed; see {r.folder}/noise_static.log")
    d = np.loadtxt(f_txt)
    f, on, inn = d[:, 0], d[:, 1], d[:, 2]
    m = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])

    def model(p, ff):
        return np.exp(p[0]) + np.exp(p[1]) * ff ** -p[2]

    p0 = [np.log(inn[m][-1] ** 2 / 2), np.log(inn[m][0] ** 2 * f[m][0]), 1.0]
    fit = least_squares(lambda p: np.log(model(p, f[m])) - np.log(inn[m] ** 2), p0,
                        bounds=([-np.inf, -np.inf, 0.3], [np.inf, np.inf, 1.9]))
    sw, kf, alpha = math.exp(fit.x[0]), math.exp(fit.x[1]), float(fit.x[2])
    fit_err_db = float(np.max(np.abs(10 * np.log10(model(fit.x, f[m]) / inn[m] ** 2))))
    beta = float(inn[0] / on[0])          # noise gain 1/beta of the held integrator at low f
    # noise bandwidth of the closed loop for the white part: sampled variance at the summing node
    white_out = np.clip(on ** 2 - kf * f ** -alpha / beta ** 2, 0, None)
    f_nbw = float(np.trapezoid(white_out, f) / (sw / beta ** 2))
    return {"sw_v2_hz": sw, "kf_v2": kf, "alpha": alpha, "fit_err_db": fit_err_db, "beta": beta,
            "f_nbw_hz": f_nbw, "vn_f0_v_rthz": float(np.interp(common.design()["f0_hz"], f, inn)),
            "vn_1meg_v_rthz": float(np.interp(1e6, f, inn)),
            # a kT/C the bench did not print is NaN (welkin/ngspice.py): measure() then gives NaN
            "kt_vrms": {k: r.results.get(f"kt_vrms_{k}", math.nan) for k in ("c_in", "c_q", "c_21", "c_12")},
            "f": f, "onoise": on, "inoise": inn, "folder": r.folder}


def trnoise_params(st: dict, nt: float, scale: float = 1.0) -> tuple[float, float, float, float]:
    """(NA, NT, NALPHA, NAMP) of a trnoise source with the fitted input density. ngspice's
    trnoise: white points of rms NA every NT -> one-sided density 2 NA^2 NT; its 1/f^alpha part
    (Kasdin) -> 2 NAMP^2 NT (2 pi f NT)^-alpha (both checked by static_check)."""
    na = math.sqrt(st["sw_v2_hz"] / (2 * nt))
    amp = math.sqrt(st["kf_v2"] * (2 * math.pi * nt) ** st["alpha"] / (2 * nt))
    return scale * na, nt, st["alpha"], scale * amp


def _welch(t, v, dt, f_res):
    from scipy.signal import welch
    tu = np.arange(t[0], t[-1], dt)
    x = np.interp(tu, t, v)
    n = min(len(x), int(round(1 / (f_res * dt))))
    return welch(x - x.mean(), 1 / dt, nperseg=n)


def static_check(corner: dict, st: dict | None = None, seed: int = 1, scale: float = 1.0,
                 tag: str = "", tstop: float | None = None) -> dict:
    """Tran of the static case with the fitted trnoise source: output power per CHECK_BANDS
    against .noise (dB, tran - .noise). scale multiplies the source (planted fault)."""
    st = st or static_noise(corner, tag=tag)
    na, nt, alpha, amp = trnoise_params(st, STATIC_NT, scale)
    t_skip = 2e-6
    tstop = tstop or STATIC_TSTOP
    r = bench.run("noise_static", corner, tag=_folder_tag(corner, tag) + "_tran", cells=STATIC_CELLS,
                  seed=seed, params={"do_tran": 1, "tn_na": f"{na:.6g}", "tn_nt": f"{nt:.6g}",
                                     "tn_alpha": f"{alpha:.6g}", "tn_amp": f"{amp:.6g}",
                                     "tstop": f"{tstop + t_skip:.6g}", "tmax": f"{nt:.6g}"})
    w = r.folder / "wave.txt"
    if not w.exists():
        raise RuntimeError(f"noise_static tran wrote no wave.txt; see {r.folder}/noise_static.log")
    d = np.loadtxt(w)
    keep = d[:, 0] >= t_skip
    f, s = _welch(d[keep, 0], d[keep, 1], nt, 10e3)
    out = {"seed": seed, "tstop_s": tstop, "scale": scale, "nt_s": nt, "bands": []}
    for lo, hi in CHECK_BANDS:
        g = np.geomspace(lo, hi, 400)
        p_ac = np.trapezoid(np.interp(g, st["f"], st["onoise"] ** 2), g)
        m = (f >= lo) & (f <= hi)
        p_tr = np.sum(s[m]) * (f[1] - f[0])
        out["bands"].append({"lo_hz": lo, "hi_hz": hi, "noise_uv": math.sqrt(p_ac) * 1e6,
                             "tran_uv": math.sqrt(p_tr) * 1e6, "err_db": 10 * math.log10(p_tr / p_ac)})
    # np.max, not max(): an unmeasured (NaN) band makes the worst error NaN, and NaN fails
    out["max_err_db"] = float(np.max([abs(b["err_db"]) for b in out["bands"]]))
    out["pass"] = out["max_err_db"] <= TOL_DB
    return out


def biquad_params(st: dict, f_clk: float, ota_scale: float = 1.0, kt_scale: float = 1.0) -> dict:
    """trnoise sizes for bench/noise_biquad.spice. OTA grid: NT = 1/(2 f_nbw) rounded so T/2 holds
    an integer number of steps (points on the switch-opening instants): the points' variance
    Sw*f_nbw is the transistor loop's sampled variance and the density 2 NA^2 NT stays Sw."""
    half = 0.5 / f_clk
    nt = half / max(1, round(half * 2 * st["f_nbw_hz"]))
    na, nt, alpha, amp = trnoise_params(st, nt, ota_scale)
    p = {"fclk": f"{f_clk:.12g}", "tn_ota_na": f"{na:.6g}", "tn_ota_nt": f"{nt:.6g}",
         "tn_ota_alpha": f"{alpha:.6g}", "tn_ota_amp": f"{amp:.6g}", "tn_kt_nt": f"{half:.6g}"}
    for k, v in st["kt_vrms"].items():
        p[f"tn_kt_{k}"] = f"{v * kt_scale:.6g}"
    return p


def predicted_uv(st: dict, corner: dict) -> float:
    """Hand analysis (welkin.analysis.budgets) at this corner's temperature with the measured OTA
    white density and the static loop's noise bandwidth in place of beta*GB*pi/2."""
    d = common.design()
    units, cu = d["caps"], d["cap_unit"]["c_f"]
    band = budgets.noise_band(d["f0_hz"] / d["f_clk_hz"], d["q"])
    kt = budgets.kt_noise_vrms(units, cu, band) * math.sqrt(
        (corner["temperature"] + 273.15) / budgets.T_NOISE_K)
    fb = budgets.feedback(units, cu)
    vn_w = math.sqrt(st["sw_v2_hz"])
    gbw_equiv = st["f_nbw_hz"] / (fb["beta1"] * math.pi / 2)
    ota = budgets.ota_noise_vrms(units, cu, vn_w, gbw_equiv, band, d["f_clk_hz"])
    flick = st["kf_v2"] * d["f0_hz"] ** -st["alpha"] / fb["beta1"] ** 2 * (band[1] - band[0]) * d["f_clk_hz"]
    return math.sqrt(kt ** 2 + ota ** 2 + flick) * 1e6


def _biquad_run(corner, p, seed, tag):
    r = bench.run("noise_biquad", corner, tag=tag, params=p, seed=seed, cells=[])
    w = r.folder / "wave.txt"
    if not w.exists():
        raise RuntimeError(f"noise_biquad wrote no wave.txt; see {r.folder}/noise_biquad.log")
    return np.loadtxt(w, usecols=(0, 1)), r.folder


def measure(corner: dict, short: bool = True, seed=None, lib_suffix: str = "", tag: str = "",
            ota_scale: float = 1.0, kt_scale: float = 1.0, st: dict | None = None,
            n_runs: int | None = None, n_window: int | None = None) -> dict:
    """In-band differential output noise (uVrms) of the biquad at `corner`, with the figures it
    rests on. n_runs independent runs (seeds seed, seed+1, ...; in parallel) of n_window periods
    each; their periodograms are averaged (short: RUNS_SHORT x N_WINDOW; full: RUNS_FULL x
    2 N_WINDOW). ota_scale / kt_scale scale the injected OTA / kT/C sources (planted faults)."""
    d = common.design()
    f_clk, tc = d["f_clk_hz"], 1 / d["f_clk_hz"]
    seed = spec_mod.load().monte_carlo["seed"] if seed is None else int(seed)
    st = st or static_noise(corner, lib_suffix=lib_suffix, tag=tag)
    missing = [f"kt_vrms_{k}" for k, v in st["kt_vrms"].items() if not math.isfinite(v)]
    if missing:
        # no noise figure from sources sized without a kT/C: NaN, never a run with a made-up size
        lim = spec_mod.load()["noise_out"]
        return {"noise_out": math.nan, "noise_pass": False, "noise_limit_uv": lim.maximum,
                "noise_sigma_uv": math.nan, "noise_pred_uv": math.nan, "n_runs": 0, "n_samples": 0,
                "seeds": [], "corner": corner["name"], "temperature": corner["temperature"],
                "vdd": corner["vdd"], "lib": corner["lib"] + lib_suffix, "missing": missing,
                "kt_uvrms": {k: v * 1e6 for k, v in st["kt_vrms"].items()}, "folders": []}
    short = short and not FULL
    n_runs = n_runs or (RUNS_SHORT if short else RUNS_FULL)
    n_win = n_window or (N_WINDOW if short else 2 * N_WINDOW)
    p = biquad_params(st, f_clk, ota_scale, kt_scale)
    p["tstop"] = f"{(N_SETTLE + n_win + 2) * tc:.6g}"
    p["tmax"] = f"{min(10e-9, float(p['tn_ota_nt'])):.6g}"
    base = _folder_tag(corner, tag)
    # Inside the runner's pool every core is already busy: run the repeats one after another.
    workers = 1 if os.environ.get("WELKIN_IN_POOL") else max(1, min(n_runs, len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(workers) as ex:
        runs = list(ex.map(lambda k: _biquad_run(corner, p, seed + k, f"{base}_s{seed + k}"),
                           range(n_runs)))
    band = spectrum.noise_band(d["f0_hz"], d["q"])
    psds, subs = [], []
    for wave, _ in runs:
        # v1 holds during phi1: sample a quarter period into each period (as biquadsim.transfer)
        y = spectrum.sample_hold(wave[:, 0], wave[:, 1], tc, tc / 4, N_SETTLE * tc, n_win)
        f, s = spectrum.psd(y, f_clk)
        psds.append(s)
        h = n_win // 2   # half records: the spread of these estimates gives the statistical error
        subs += [spectrum.inband_noise(y[:h], f_clk, d["f0_hz"], d["q"]) ** 2,
                 spectrum.inband_noise(y[h:], f_clk, d["f0_hz"], d["q"]) ** 2]
    noise = spectrum.integrate_psd(f, np.mean(psds, axis=0), *band) * 1e6
    rel_sigma_pow = float(np.std(subs, ddof=1) / np.mean(subs) / math.sqrt(len(subs)))
    lim = spec_mod.load()["noise_out"]
    return {"noise_out": noise, "noise_pass": lim.check(noise), "noise_limit_uv": lim.maximum,
            "noise_sigma_uv": noise * rel_sigma_pow / 2,
            "noise_pred_uv": predicted_uv(st, corner),
            "noise_design_pred_uv": d["predicted"]["noise_out_vrms"] * 1e6,
            "n_runs": n_runs, "n_samples": n_runs * n_win, "seeds": [seed + k for k in range(n_runs)],
            "corner": corner["name"], "temperature": corner["temperature"], "vdd": corner["vdd"],
            "lib": corner["lib"] + lib_suffix,
            "vn_white_nv": math.sqrt(st["sw_v2_hz"]) * 1e9, "vn_f0_nv": st["vn_f0_v_rthz"] * 1e9,
            "vn_1meg_nv": st["vn_1meg_v_rthz"] * 1e9, "flicker_alpha": st["alpha"],
            "f_nbw_mhz": st["f_nbw_hz"] / 1e6,
            "kt_uvrms": {k: v * 1e6 for k, v in st["kt_vrms"].items()},
            "kt_ideal_uvrms": {k: math.sqrt(budgets.K_B * (corner["temperature"] + 273.15)
                                            / (d["caps"][k] * d["cap_unit"]["c_f"])) * 1e6
                               for k in st["kt_vrms"]},
            "ota_scale": ota_scale, "kt_scale": kt_scale,
            "ota_nt_ns": float(p["tn_ota_nt"]) * 1e9, "folders": [str(r[1]) for r in runs]}
