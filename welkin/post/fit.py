"""f0, Q and centre gain from several measured tone points: a least-squares 2nd-order bandpass fit.

Model "s": |H| = K / sqrt(1 + Q^2 (f/f0 - f0/f)^2), the continuous 2nd-order bandpass.
Model "z" (needs f_clk): |H(z)| of K' z(z-1) / (z^2 - 2 r cos(th) z + r^2), the LDI bandpass shape an
SC two-integrator loop has; f0, Q and gain are then read from the fitted curve (peak, -3 dB width).
The fit is on log magnitude so the stopband points weigh as much as the peak.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar


class FitError(ValueError):
    """Too few points, or a fit that does not describe the points."""


@dataclass
class BandpassFit:
    f0: float
    q: float
    gain: float          # linear magnitude at f0
    rms_db: float        # rms residual of the fit, dB
    model: str

    @property
    def gain_db(self) -> float:
        return float(20 * np.log10(self.gain))


def mag_s(f, f0, q, k):
    f = np.asarray(f, float)
    return k / np.sqrt(1 + q ** 2 * (f / f0 - f0 / f) ** 2)


def h_z(f, f_clk, r, th, k):
    z = np.exp(2j * np.pi * np.asarray(f, float) / f_clk)
    return k * z * (z - 1) / (z * z - 2 * r * np.cos(th) * z + r * r)


def _peak_and_width(fun, f_guess, lo, hi):
    """Peak frequency, peak value and -3 dB width of a magnitude function on (lo, hi)."""
    g = np.linspace(lo, hi, 20001)
    m = fun(g)
    i = int(np.argmax(m))
    d = g[1] - g[0]
    r = minimize_scalar(lambda x: -fun(x), bounds=(g[max(i - 1, 0)], g[min(i + 1, len(g) - 1)]),
                        method="bounded", options={"xatol": d * 1e-6})
    fp, mp = float(r.x), float(fun(r.x))
    target = mp / np.sqrt(2)
    if m[0] > target or m[-1] > target:
        raise FitError("fitted bandpass has no -3 dB points inside the search range")
    f_l = brentq(lambda x: fun(x) - target, lo, fp)
    f_h = brentq(lambda x: fun(x) - target, fp, hi)
    return fp, mp, f_h - f_l


def fit_bandpass(f, h, f_clk: float | None = None, model: str = "s", max_rms_db: float = 0.5
                 ) -> BandpassFit:
    """Fit measured tone points (f in Hz, h complex or magnitude) with a 2nd-order bandpass."""
    f = np.asarray(f, float)
    m = np.abs(np.asarray(h))
    if len(f) < 4:
        raise FitError(f"{len(f)} tone points: need at least 4 to fit f0, Q and gain")
    if np.any(m <= 0) or np.any(~np.isfinite(m)):
        raise FitError("non-positive or non-finite magnitude among the points")
    i = int(np.argmax(m))
    f0g, kg = f[i], m[i]
    # Q guess from the points' spread: Q ~ f0 / (width where |H| > peak/sqrt2) or a default.
    qg = 5.0
    if model == "s":
        res = least_squares(lambda p: 20 * np.log10(mag_s(f, *p) / m), [f0g, qg, kg],
                            bounds=([f.min() / 2, 0.3, 0], [f.max() * 2, 1e3, np.inf]))
        f0, q, k = res.x
        fit = BandpassFit(float(f0), float(q), float(k), 0.0, "s")
    elif model == "z":
        if not f_clk:
            raise FitError("model 'z' needs f_clk")
        th_g = 2 * np.pi * f0g / f_clk
        r_g = 1 - th_g / (2 * qg)
        res = least_squares(lambda p: 20 * np.log10(np.abs(h_z(f, f_clk, *p)) / m),
                            [r_g, th_g, kg * (1 - r_g) * 2],
                            bounds=([0.5, 1e-4, 0], [0.99999, np.pi / 2, np.inf]))
        fun = lambda x: np.abs(h_z(x, f_clk, *res.x))  # noqa: E731
        fp, mp, bw = _peak_and_width(fun, f0g, 1e-6 * f_clk, f_clk / 2 * 0.999)
        fit = BandpassFit(float(fp), float(fp / bw), float(mp), 0.0, "z")
    else:
        raise FitError(f"unknown model '{model}'")
    fit.rms_db = float(np.sqrt(np.mean(res.fun ** 2)))
    if not f.min() < fit.f0 < f.max():
        raise FitError(f"fitted f0 {fit.f0:.6g} Hz is not bracketed by the tones "
                       f"{f.min():.6g}..{f.max():.6g} Hz")
    if fit.rms_db > max_rms_db:
        raise FitError(f"2nd-order bandpass does not fit the points: rms residual "
                       f"{fit.rms_db:.3g} dB > {max_rms_db} dB")
    return fit


def tracking(f_clk, f0, ratio_nominal: float) -> dict:
    """f0/f_CLK against its nominal ratio over a f_CLK sweep: worst error in % and f0 range held."""
    f_clk = np.asarray(f_clk, float)
    f0 = np.asarray(f0, float)
    err = (f0 / f_clk / ratio_nominal - 1) * 100
    return {"ratio": f0 / f_clk, "err_pct": err, "max_err_pct": float(np.max(np.abs(err)))}


def tuning_range(f_clk, f0, ratio_nominal: float, max_err_pct: float) -> tuple[float, float]:
    """Lowest and highest measured f0 whose f0/f_CLK stays within max_err_pct of nominal,
    over the contiguous run of good points around the nominal-closest one (nan if none)."""
    t = tracking(f_clk, f0, ratio_nominal)
    ok = np.abs(t["err_pct"]) <= max_err_pct
    order = np.argsort(f_clk)
    ok, f0s = ok[order], np.asarray(f0, float)[order]
    if not ok.any():
        return float("nan"), float("nan")
    c = int(np.argmin(np.abs(t["err_pct"][order])))
    lo = hi = c
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(ok) - 1 and ok[hi + 1]:
        hi += 1
    return float(f0s[lo]), float(f0s[hi])
