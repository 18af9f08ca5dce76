"""Coherent sampling of an SC output: tone phasors, THD, noise, from a sampled waveform.

An SC output is only valid in its hold phase, so the waveform is sampled once per clock period at a
fixed point of that phase; the window then holds an integer number of clock periods, and a tone whose
frequency is an integer number of cycles in that window lands on one DFT bin with no leakage.
"""
from __future__ import annotations

import numpy as np


class CoherenceError(ValueError):
    """The window does not hold an integer number of signal cycles (the reading would leak)."""


def coherent_tone(f_clk: float, f_want: float, n_periods: int) -> float:
    """Nearest tone to f_want with an integer number of cycles in n_periods clock periods."""
    k = max(1, round(f_want * n_periods / f_clk))
    return k * f_clk / n_periods


def sample_hold(t, v, t_clk: float, t_point: float, t_start: float, n_periods: int) -> np.ndarray:
    """One sample per clock period at t_start + t_point + i*t_clk (linear interpolation)."""
    t = np.asarray(t, float)
    ts = t_start + t_point + t_clk * np.arange(n_periods)
    if ts[-1] > t[-1] + 1e-15 or ts[0] < t[0]:
        raise ValueError(f"window {ts[0]:.4g}..{ts[-1]:.4g} s outside the waveform "
                         f"{t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(ts, t, np.asarray(v, float))


def _bin(n: int, fs: float, f: float, tol: float = 1e-6) -> int:
    k = f * n / fs
    if abs(k - round(k)) > tol * max(1.0, k):
        raise CoherenceError(f"{f:.6g} Hz is {k:.6f} cycles in {n} samples at {fs:.6g} Hz: "
                             "not an integer number of cycles")
    return int(round(k))


def tone(x, fs: float, f: float, tol: float = 1e-6) -> complex:
    """Complex amplitude (peak, phase of a cosine at the first sample) of tone f in samples x."""
    x = np.asarray(x, float)
    n = len(x)
    k = _bin(n, fs, f, tol)
    if not 0 < k < n / 2:
        raise CoherenceError(f"tone bin {k} is DC or beyond Nyquist for {n} samples")
    return 2.0 * np.fft.fft(x)[k] / n


def alias_bin(f: float, fs: float) -> float:
    """Where a tone at f lands in 0..fs/2 after sampling at fs."""
    r = np.mod(f, fs)
    return float(min(r, fs - r))


def thd(x, fs: float, f: float, n_harm: int = 5) -> float:
    """THD in dB: power of harmonics 2..n_harm (folded into the first Nyquist zone) over the tone."""
    x = np.asarray(x, float)
    n = len(x)
    spec = np.fft.fft(x) / n
    k1 = _bin(n, fs, f)
    fund = abs(spec[k1]) ** 2
    p = 0.0
    for h in range(2, n_harm + 1):
        kh = int(round(alias_bin(h * f, fs) * n / fs))
        if kh in (0, k1):
            continue  # a harmonic folding onto DC or the fundamental cannot be separated
        p += abs(spec[kh]) ** 2
    return float(10 * np.log10(p / fund)) if p > 0 else -np.inf


def psd(x, fs: float) -> tuple[np.ndarray, np.ndarray]:
    """One-sided periodogram (V^2/Hz) with a Hann window, mean removed."""
    x = np.asarray(x, float) - np.mean(x)
    n = len(x)
    w = np.hanning(n)
    s = np.abs(np.fft.rfft(x * w)) ** 2 / (fs * np.sum(w ** 2))
    s[1:] *= 2
    if n % 2 == 0:
        s[-1] /= 2
    return np.fft.rfftfreq(n, 1 / fs), s


def integrate_psd(f, s, f_lo: float, f_hi: float) -> float:
    """RMS (V) of a PSD s(f) (V^2/Hz) integrated from f_lo to f_hi (trapezoid on a fine grid)."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f_lo < f[0] or f_hi > f[-1]:
        raise ValueError(f"band {f_lo:.4g}..{f_hi:.4g} Hz outside the PSD {f[0]:.4g}..{f[-1]:.4g} Hz")
    g = np.linspace(f_lo, f_hi, 2001)
    return float(np.sqrt(np.trapezoid(np.interp(g, f, s), g)))


def noise_band(f0: float, q: float) -> tuple[float, float]:
    """The spec's in-band noise band: f0 +/- f0/(2Q)*pi/2 (the bandpass noise bandwidth)."""
    half = f0 / (2 * q) * np.pi / 2
    return f0 - half, f0 + half


def inband_noise(x, fs: float, f0: float, q: float) -> float:
    """In-band RMS noise of sampled output x over noise_band(f0, q)."""
    f, s = psd(x, fs)
    return integrate_psd(f, s, *noise_band(f0, q))


def level_at_limit(levels, thd_db, limit_db: float, start: float) -> tuple[float, bool]:
    """Largest level at which THD stays at or below limit_db, scanning the points at or above start
    in increasing level: (level, True) interpolated in dB between the last point inside and the
    first outside; (the largest level, False) if no point is outside (a lower bound). A point not
    measured (NaN level or THD) gives (NaN, False): a NaN THD would otherwise count as inside."""
    pairs = [(float(a), float(t)) for a, t in zip(levels, thd_db)]
    if any(np.isnan(a) or np.isnan(t) for a, t in pairs):
        return float("nan"), False
    pts = sorted(p for p in pairs if p[0] >= start)
    if not pts:
        raise ValueError(f"no point at or above {start}")
    if pts[0][1] > limit_db:
        return pts[0][0], True
    for (a0, t0), (a1, t1) in zip(pts, pts[1:]):
        if t1 > limit_db:
            g0, g1 = np.log10(a0), np.log10(a1)
            return float(10 ** (g0 + (limit_db - t0) / (t1 - t0) * (g1 - g0))), True
    return pts[-1][0], False
