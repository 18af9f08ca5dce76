"""Benchmark (not a test): the project's ngspice set-up for the block transient against a naive one,
at equal accuracy. `make speedbench` -> build/speedbench/report.md.

Each set-up runs the same transistor-level deck (bench/biquad_tran.spice at tt, one tone at f0) for
the same simulated time; accuracy is the largest difference of the once-per-period sampled output
from a tight reference (reltol 1e-4, 1 ns max step).
"""
from __future__ import annotations

import json
import time

import numpy as np

from welkin import bench, netlist
from welkin import spec as specmod
from welkin.biquadsim import block, common
from welkin.biquadsim.transfer import read_wave, tone_params
from welkin.kit import kit_file
from welkin.ngspice import BUILD, run_deck
from welkin.post import spectrum

N_PERIODS = 80  # 20 us at 4 MHz: start-up and the first cycles of the tone, enough to compare

# name: (model library, solver/step options line, max step, threads)
SETUPS = {
    "reference": ("combined", ".options sparse reltol=1e-4", "1n", 2),
    # ngspice's default solver (KLU) and a 1 ns step. (The kit's libs.tech/ngspice library, the other
    # naive choice, has no model bin for the 134.66 um single-finger input device: it cannot run.)
    "naive": ("combined", "", "1n", 1),
    "naive_klu_10n": ("combined", ".options klu", "10n", 2),
    "project": ("combined", ".options sparse", "10n", 2),
    "project_reltol2e-3": ("combined", ".options sparse reltol=2e-3", "10n", 2),
}


def _deck(corner, lib: str, opts: str, tmax: str) -> str:
    d = common.design()
    f_clk = d["f_clk_hz"]
    f0 = spectrum.coherent_tone(f_clk, d["f0_hz"], N_PERIODS)
    p = {"fclk": f"{f_clk:.12g}", "tstop": f"{(N_PERIODS + 2) / f_clk:.6g}", "t_win0": "1u",
         "tmax": tmax, **tone_params([f0], [0.05])}
    deck = bench.render("biquad_tran", corner, params=p, cells=block.CELLS)
    deck = deck.replace(".options sparse\n", opts + "\n")
    if lib == "ngspice":
        comb = str(kit_file("libs.tech/combined/sky130.lib.spice"))
        deck = deck.replace(comb, str(kit_file("libs.tech/ngspice/sky130.lib.spice")))
    return deck


def run(setups=SETUPS) -> dict:
    netlist.write()
    corner = specmod.load().corner("tt")
    f_clk = common.design()["f_clk_hz"]
    tc = 1 / f_clk
    out, ref = {}, None
    for name, (lib, opts, tmax, threads) in setups.items():
        t0 = time.time()
        r = run_deck(_deck(corner, lib, opts, tmax), BUILD / "speedbench" / name, name="biquad_tran",
                     threads=threads, timeout=7200)
        dt = time.time() - t0
        t, vo, _ = read_wave(r.folder)
        y = spectrum.sample_hold(t, vo, tc, tc + tc / 4, 0.0, N_PERIODS)
        if not (r.folder / "wave.txt").exists():
            out[name] = {"seconds": round(dt, 1), "max_sampled_error_v": float("nan")}
            print(f"{name}: failed, see {r.folder}", flush=True)
            continue
        if ref is None:
            ref = y
        err = float(np.max(np.abs(y - ref)))
        out[name] = {"seconds": round(dt, 1), "max_sampled_error_v": err}
        print(f"{name}: {dt:.1f} s, max sampled error {err:.2e} V", flush=True)
    return out


def main() -> int:
    res = run()
    base = res["naive"]["seconds"]
    lines = ["# Transient set-up benchmark", "",
             f"Block transient, tt 27 C 1.8 V, {N_PERIODS} clock periods at 4 MHz, one tone at f0.", "",
             "| set-up | wall time (s) | speed-up vs naive | max sampled-output error vs reference (V) |",
             "|---|---|---|---|"]
    for k, v in res.items():
        lines.append(f"| {k} | {v['seconds']} | {base / v['seconds']:.1f}x | {v['max_sampled_error_v']:.2e} |")
    (BUILD / "speedbench").mkdir(parents=True, exist_ok=True)
    (BUILD / "speedbench" / "report.md").write_text("\n".join(lines) + "\n")
    (BUILD / "speedbench" / "result.json").write_text(json.dumps(res, indent=1))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
