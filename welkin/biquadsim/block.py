"""The transistor-level block (netlist/welkin_biquad.spice) on bench/biquad_tran.spice.

measure(corner) -> f0, Q, centre gain (fit over several coherent tones), THD at 200 mVpp output at
f0, supply current. Short form by default (few tones, short windows); WELKIN_FULL=1 for the full form.
Faults: parameter overrides, or swapped_int2_netlist(): a copy under build/ with phi1<->phi2 (and
phi1d<->phi2d) exchanged on the integrator-2 instance only.
"""
from __future__ import annotations

import os
from pathlib import Path

import numpy as np

from welkin import bench, netlist
from welkin.biquadsim import common
from welkin.biquadsim.transfer import measure as measure_transfer, read_wave, tone_params, tones_for, sampled
from welkin.ngspice import BUILD, run_deck
from welkin.post import spectrum
from welkin.post.fit import FitError

CELLS = ["welkin_tgate.spice", "welkin_clkgen.spice", "welkin_bias.spice", "welkin_ota.spice",
         "welkin_biquad.spice"]
FULL = os.environ.get("WELKIN_FULL") == "1"
# short: 100 us settling + 50 us window (tones 20 kHz apart); full: 200 us + 200 us (5 kHz)
N_SETTLE, N_WINDOW = (800, 800) if FULL else (400, 200)
F_TARGETS = (60e3, 80e3, 100e3, 120e3, 140e3) if not FULL else \
    (70e3, 85e3, 90e3, 95e3, 100e3, 105e3, 110e3, 130e3)
TIMEOUT = float(os.environ.get("WELKIN_BLOCK_TIMEOUT", "1500"))


def missing_cells() -> list[str]:
    return [c for c in CELLS if not (bench.CELL_DIR / c).exists()]


def swapped_int2_netlist() -> Path:
    src = (bench.CELL_DIR / "welkin_biquad.spice").read_text()
    out = []
    swap = {"phi1": "phi2", "phi2": "phi1", "phi1_b": "phi2_b", "phi2_b": "phi1_b",
            "phi1d": "phi2d", "phi2d": "phi1d", "phi1d_b": "phi2d_b", "phi2d_b": "phi1d_b"}
    n = 0
    for line in src.splitlines():
        if line.lower().startswith("xint2 "):
            line = " ".join(swap.get(t, t) for t in line.split())
            n += 1
        out.append(line)
    if n != 1:
        raise RuntimeError("welkin_biquad.spice: expected one Xint2 instance to plant the fault on")
    p = BUILD / "faults" / "welkin_biquad_swap_int2.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(out) + "\n")
    return p


def _run(corner, params, tag, net: Path | None, seed=None, lib_suffix=""):
    cells = CELLS[:-1] + [str(net) if net else CELLS[-1]]
    netlist.write()
    deck = bench.render("biquad_tran", corner, params=params, cells=cells, seed=seed,
                        lib_suffix=lib_suffix)
    r = run_deck(deck, Path("bench") / "biquad_tran" / tag, name="biquad_tran", timeout=TIMEOUT)
    if not (r.folder / "wave.txt").exists():
        raise RuntimeError(f"biquad_tran wrote no wave.txt; see {r.folder}/biquad_tran.log")
    return r


def measure(corner: dict, params: dict | None = None, netlist: Path | None = None,
            tag: str | None = None, thd: bool = True, allow_fit_error: bool = False,
            seed: int | None = None, lib_suffix: str = "", f_clk: float | None = None) -> dict:
    """f_clk: run at another clock (f0 tracking); the tones scale with it."""
    d = common.design()
    f_clk = f_clk or d["f_clk_hz"]
    tag = f"{corner['name']}_{tag or 'nominal'}"
    tc = 1 / f_clk
    freqs = tones_for(f_clk, N_WINDOW, [f * f_clk / d["f_clk_hz"] for f in F_TARGETS])
    p = {"fclk": f"{f_clk:.12g}", "tstop": f"{(N_SETTLE + N_WINDOW + 2) * tc:.6g}",
         "t_win0": f"{N_SETTLE * tc:.6g}", **tone_params(freqs, [0.02] * len(freqs)), **(params or {})}
    r = _run(corner, p, tag + "_tf", netlist, seed, lib_suffix)
    t, vo, vi = read_wave(r.folder)
    out = {"i_avdd_ua": r.results.get("i_avdd_ua", np.nan)}
    # Differential output offset (charge injection, OTA offset): the tones are coherent, so they
    # average to zero over the window and the mean of the samples is the offset.
    y, _ = sampled(t, vo, vi, f_clk, N_SETTLE, N_WINDOW)
    out["offset_mv"] = float(np.mean(y) * 1e3)
    try:
        tr = measure_transfer(t, vo, vi, f_clk, freqs, N_SETTLE, N_WINDOW)
        out.update(f0_khz=tr.fit.f0 / 1e3, q=tr.fit.q, gain_db=tr.fit.gain_db,
                   transfer_f_hz=[float(f) for f in tr.f],
                   transfer_db=[float(20 * np.log10(abs(h))) for h in tr.h])
    except FitError as e:
        if not allow_fit_error:
            raise
        out.update(f0_khz=np.nan, q=np.nan, gain_db=np.nan, fit_error=str(e))
    if thd:
        # 200 mVpp differential output at f0: 0.1 V peak over the measured gain
        f0 = spectrum.coherent_tone(f_clk, d["f0_hz"] * f_clk / d["f_clk_hz"], N_WINDOW)
        gain = 10 ** (out["gain_db"] / 20)
        p2 = dict(p, **tone_params([f0], [0.1 / gain]))
        r2 = _run(corner, p2, tag + "_thd", netlist, seed, lib_suffix)
        t, vo, vi = read_wave(r2.folder)
        y, _ = sampled(t, vo, vi, f_clk, N_SETTLE, N_WINDOW)
        out["thd_db"] = spectrum.thd(y, f_clk, f0)
        out["vout_pp"] = 2 * abs(spectrum.tone(y, f_clk, f0))
    return out


def alias(corner: dict, amplitude: float = 0.1, tag: str = "alias") -> dict:
    """A tone at f_CLK - f0 (what an anti-alias pre-filter must remove): where it lands in the
    sampled output and how much of it passes, against the gain of a tone at f0 itself."""
    d = common.design()
    f_clk = d["f_clk_hz"]
    tc = 1 / f_clk
    f0c = spectrum.coherent_tone(f_clk, d["f0_hz"], N_WINDOW)
    f_in = f_clk - f0c
    p = {"fclk": f"{f_clk:.12g}", "tstop": f"{(N_SETTLE + N_WINDOW + 2) * tc:.6g}",
         "t_win0": f"{N_SETTLE * tc:.6g}", **tone_params([f_in], [amplitude])}
    r = _run(corner, p, f"{corner['name']}_{tag}", None)
    t, vo, vi = read_wave(r.folder)
    y, _ = sampled(t, vo, vi, f_clk, N_SETTLE, N_WINDOW)
    lands = spectrum.alias_bin(f_in, f_clk)
    g = abs(spectrum.tone(y, f_clk, lands)) / amplitude
    return {"alias_in_hz": f_in, "alias_out_hz": lands, "alias_gain_db": float(20 * np.log10(g))}
