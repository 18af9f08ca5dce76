"""The extracted layout view of welkin_biquad on the block's own bench (bench/biquad_tran.spice).

measure(corner, short, ...) -> the figures of welkin.measures.biquad with a pex_ prefix (pex_f0,
pex_q, pex_gain_center, pex_supply_current, pex_thd, ...). The DUT is the flat C-only extraction
(build/layout/pex/welkin_biquad.mag.cx.spice, written by welkin.layout.pex): leaf cells are flattened
into it, so it is the only cell file the deck includes. WELKIN_PEX_VIEW=rcx selects the R+C view.
Same tones, windows and fit as welkin.biquadsim.block (its module constants), so the two views
differ only by the DUT netlist.
"""
from __future__ import annotations

import os
import time
from pathlib import Path

import numpy as np

from welkin import bench, netlist
from welkin.biquadsim import block, common
from welkin.biquadsim.transfer import measure as measure_transfer, read_wave, sampled, tone_params, tones_for
from welkin.ngspice import BUILD, run_deck
from welkin.post import spectrum
from welkin.post.fit import FitError

PINS = ["inp", "inn", "outp", "outn", "clk", "vcm", "ibias_10u", "avdd", "avss"]
VIEW = os.environ.get("WELKIN_PEX_VIEW", "cx")


def dut_netlist(view: str = VIEW, extract: bool | None = None) -> Path:
    """Bench-ready extracted netlist under build/layout/pex/ (extracting first when missing)."""
    from welkin.layout import pex as lpex
    src = lpex.OUT_DIR / lpex.VIEWS[view]
    if extract or (extract is None and not src.exists()):
        lpex.extract(rc=view == "rcx")
    return lpex.sim_netlist(src, lpex.OUT_DIR / f"welkin_biquad.{view}.sim.spice", PINS)


def prepare(view: str = VIEW) -> dict:
    """Build, extract and write every bench-ready extracted netlist once (before parallel runs):
    {"block": the block's view, "ota": the OTA cell's C-only view}."""
    return {"block": dut_netlist(view, extract=True), "ota": ota_netlist(extract=True)}


def ota_netlist(extract: bool | None = None) -> Path:
    """The OTA cell as laid out in the block, C-only extraction, ports in the schematic's order
    (build/layout/pex/welkin_ota.pex.spice), for the OTA benches and the noise bench."""
    from welkin.layout import pex as lpex
    from welkin.layout.caparray import ROOT
    dst = lpex.OUT_DIR / "welkin_ota.pex.spice"
    if not (extract if extract is not None else not dst.exists()):
        return dst
    if not (lpex.OUT_DIR / "welkin_ota.mag").exists():
        lpex.extract(rc=False)
    src = lpex.extract_cell("welkin_ota")
    pins = lpex.ports(ROOT / "netlist" / "welkin_ota.spice", "welkin_ota")
    return lpex.with_port_order(src, dst, "welkin_ota", pins)


def measure_ota(corner: dict, tag: str = "") -> dict:
    """The OTA benches on the extracted OTA: {ota figure: value} as welkin.ota.benches.run_corner."""
    from welkin.ota import benches
    return benches.run_corner(corner, tag=f"pex_{tag or corner['name']}",
                              cells=[str(ota_netlist()), "welkin_bias.spice"])


def measure_noise(corner: dict, short: bool = True, tag: str = "") -> dict:
    """In-band output noise with the extracted OTA's noise densities and noise bandwidth."""
    from welkin.biquadsim import noise
    cells = [c if c != "welkin_ota.spice" else str(ota_netlist()) for c in noise.STATIC_CELLS]
    t = f"pex_{tag or corner['name']}"
    st = noise.static_noise(corner, tag=t, cells=cells)
    return noise.measure(corner, short=short, tag=t, st=st)


def _run(corner, params, tag, dut: Path, seed, lib_suffix):
    netlist.write()
    deck = bench.render("biquad_tran", corner, params=params, cells=[str(dut)], seed=seed,
                        lib_suffix=lib_suffix)
    t0 = time.time()
    r = run_deck(deck, Path("bench") / "biquad_tran_pex" / tag, name="biquad_tran",
                 timeout=block.TIMEOUT * 3)
    if not (r.folder / "wave.txt").exists():
        raise RuntimeError(f"biquad_tran (pex) wrote no wave.txt; see {r.folder}/biquad_tran.log")
    return r, time.time() - t0


def measure(corner: dict, short: bool = True, seed=None, lib_suffix: str = "", tag: str = "",
            thd: bool | None = None, view: str = VIEW, dut: Path | None = None) -> dict:
    """Runner adapter: f0 (kHz), Q, centre gain (dB), supply current (uA), THD (dB) of the
    extracted view, prefixed pex_. THD only without a MC seed (as welkin.measures.biquad).
    dut: another bench-ready netlist (a planted fault), else the extracted view."""
    d = common.design()
    f_clk = d["f_clk_hz"]
    tc = 1 / f_clk
    dut = dut or dut_netlist(view)
    tag = f"{corner['name']}_{tag or 'nominal'}_{view}"
    freqs = tones_for(f_clk, block.N_WINDOW, block.F_TARGETS)
    p = {"fclk": f"{f_clk:.12g}", "tstop": f"{(block.N_SETTLE + block.N_WINDOW + 2) * tc:.6g}",
         "t_win0": f"{block.N_SETTLE * tc:.6g}", **tone_params(freqs, [0.02] * len(freqs))}
    r, dt = _run(corner, p, tag + "_tf", dut, seed, lib_suffix)
    t, vo, vi = read_wave(r.folder)
    out = {"pex_supply_current": r.results.get("i_avdd_ua", np.nan), "pex_run_s": dt,
           "pex_view": view}
    y, _ = sampled(t, vo, vi, f_clk, block.N_SETTLE, block.N_WINDOW)
    out["pex_offset_mv"] = float(np.mean(y) * 1e3)
    try:
        tr = measure_transfer(t, vo, vi, f_clk, freqs, block.N_SETTLE, block.N_WINDOW)
        out.update(pex_f0=tr.fit.f0 / 1e3, pex_q=tr.fit.q, pex_gain_center=tr.fit.gain_db,
                   pex_transfer_f_hz=[float(f) for f in tr.f],
                   pex_transfer_db=[float(20 * np.log10(abs(h))) for h in tr.h])
    except FitError as e:
        out.update(pex_f0=np.nan, pex_q=np.nan, pex_gain_center=np.nan, pex_fit_error=str(e))
    out["pex_f0_error"] = 100 * abs(out["pex_f0"] * 1e3 / d["f0_hz"] - 1)
    if (seed is None if thd is None else thd) and np.isfinite(out["pex_gain_center"]):
        f0 = spectrum.coherent_tone(f_clk, d["f0_hz"], block.N_WINDOW)
        p2 = dict(p, **tone_params([f0], [0.1 / 10 ** (out["pex_gain_center"] / 20)]))
        r2, _ = _run(corner, p2, tag + "_thd", dut, seed, lib_suffix)
        t, vo, vi = read_wave(r2.folder)
        y, _ = sampled(t, vo, vi, f_clk, block.N_SETTLE, block.N_WINDOW)
        out["pex_thd"] = spectrum.thd(y, f_clk, f0)
    return out

