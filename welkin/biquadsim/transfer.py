"""Transfer of an SC biquad bench by coherent sampling: several tones in one run.

The bench writes wave.txt (time, differential output, differential input). The output v1 holds
during phi1, so it is sampled a quarter period into each period; the input is sampled at the end of
phi1 (where the input branch samples it), and the output one period later, so out/in = H(z) with the
topology's indexing (v1[n+1] takes vin[n+1]).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from welkin import bench
from welkin.post import spectrum
from welkin.post.fit import BandpassFit, fit_bandpass


@dataclass
class Transfer:
    f_clk: float
    f: np.ndarray
    h: np.ndarray                 # complex out/in at each tone
    fit: BandpassFit | None
    results: dict = field(default_factory=dict)
    folder: Path | None = None


def read_wave(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    d = np.loadtxt(Path(folder) / "wave.txt")
    return d[:, 0], d[:, 1], d[:, 2]


def tones_for(f_clk: float, n_window: int, f_targets) -> list[float]:
    fs = sorted({spectrum.coherent_tone(f_clk, f, n_window) for f in f_targets})
    return fs


def tone_params(freqs, amps) -> dict:
    if len(freqs) > 8:
        raise ValueError("the benches take at most 8 tones")
    p = {}
    for i in range(8):
        f = freqs[i] if i < len(freqs) else 1e3
        a = amps[i] if i < len(amps) else 0.0
        p[f"tone_f{i + 1}"] = f"{f:.12g}"
        p[f"tone_a{i + 1}"] = f"{a:.6g}"
    return p


def sampled(t, vout, vin, f_clk: float, n_settle: int, n_window: int):
    """(output samples, input samples) one per period over the window after n_settle periods."""
    tc = 1 / f_clk
    xin = spectrum.sample_hold(t, vin, tc, tc / 2, n_settle * tc, n_window)
    yout = spectrum.sample_hold(t, vout, tc, tc + tc / 4, n_settle * tc, n_window)
    return yout, xin


def coherent_h(y, x, f_clk: float, freqs) -> np.ndarray:
    """out/in at each coherent tone of a settled window (one DFT bin per tone)."""
    return np.array([spectrum.tone(y, f_clk, f) / spectrum.tone(x, f_clk, f) for f in freqs])


def measure(t, vout, vin, f_clk, freqs, n_settle, n_window, fit=True) -> Transfer:
    y, x = sampled(t, vout, vin, f_clk, n_settle, n_window)
    h = coherent_h(y, x, f_clk, freqs)
    bp = fit_bandpass(freqs, h) if fit else None
    return Transfer(f_clk, np.asarray(freqs), h, bp)


def run_transfer(name: str, corner: dict, f_targets, amp: float, n_settle: int, n_window: int,
                 f_clk: float, params: dict | None = None, tag: str | None = None,
                 cells: list[str] | None = None, fit: bool = True, tmax: float = 10e-9) -> Transfer:
    """Run bench `name` with len(f_targets) coherent tones of differential peak amp each."""
    freqs = tones_for(f_clk, n_window, f_targets)
    tstop = (n_settle + n_window + 2) / f_clk
    p = {"fclk": f"{f_clk:.12g}", "tstop": f"{tstop:.6g}", "tmax": f"{tmax:.3g}"}
    p.update(tone_params(freqs, [amp] * len(freqs)))
    p.update(params or {})
    r = bench.run(name, corner, tag=tag, params=p, cells=cells)
    if not (r.folder / "wave.txt").exists():
        raise RuntimeError(f"bench {name} wrote no wave.txt; see {r.folder}/{name}.log")
    t, vo, vi = read_wave(r.folder)
    tr = measure(t, vo, vi, f_clk, freqs, n_settle, n_window, fit=fit)
    tr.results, tr.folder = r.results, r.folder
    return tr
