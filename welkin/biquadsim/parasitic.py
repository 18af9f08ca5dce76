"""The parasitic test: parasitic-sensitive vs stray-insensitive integrators with equal strays.

1. bench/integrator_parasitic.spice: both integrators, same caps, the same stray on every switch
   node; the measured integrator gain against welkin.analysis.integrators.integrator_gain (sympy).
2. bench/biquad_ref_ideal.spice with ref_ps=1: the biquad built from parasitic-sensitive branches;
   its fitted f0 against h_bp with each branch cap grown by the stray (the sympy result: a
   parasitic-sensitive branch's stray adds to its switched cap), and the stray-insensitive biquad
   with the same strays, whose f0 must not move.
Run: PYTHONPATH=. .venv/bin/python -m welkin.biquadsim.parasitic [--short]
"""
from __future__ import annotations

import sys

from welkin import bench
from welkin.biquadsim import common
from welkin.biquadsim.transfer import run_transfer
from welkin.spec import load

INT_C1, INT_C = 8, 51          # integrator caps in units (a loop integrator: c_21 / c_a)
A0 = 1e5                       # the benches' ideal amplifier gain


def integrator_gains(c_stray_f: float, corner: dict | None = None) -> dict:
    from welkin.analysis.integrators import integrator_gain
    corner = corner or load().corner("tt")
    cu = common.design()["cap_unit"]["c_f"]
    r = bench.run("integrator_parasitic", corner, tag=f"cs_{c_stray_f:.3g}",
                  params={"int_cstray": c_stray_f, "int_c1": INT_C1, "int_c": INT_C, "int_a0": A0})
    out = {"c_stray_f": c_stray_f, "ps": abs(r.results["gain_ps"]), "si": abs(r.results["gain_si"])}
    for kind, key in (("parasitic_sensitive", "ps"), ("noninverting", "si")):
        out[key + "_pred"] = integrator_gain(kind, INT_C1 * cu, INT_C * cu, c_stray_f, A0)["gain"]
    out["ideal"] = INT_C1 / INT_C
    return out


F_TONES = (70e3, 85e3, 92e3, 96e3, 100e3, 104e3, 110e3, 130e3)


def biquad_f0(c_stray_f: float, ps: bool, n_settle: int = 800, n_window: int = 400,
              corner: dict | None = None):
    corner = corner or load().corner("tt")
    f_clk = common.design()["f_clk_hz"]
    tr = run_transfer("biquad_ref_ideal", corner, F_TONES, 0.02, n_settle, n_window, f_clk,
                      params={"ref_ps": int(ps), "ref_cstray": c_stray_f},
                      tag=f"{'ps' if ps else 'si'}_cs_{c_stray_f:.3g}")
    return tr


def biquad_prediction(c_stray_f: float, ps: bool) -> tuple[float, float, float]:
    d = common.design()
    u = common.units()
    if ps:
        extra = c_stray_f / d["cap_unit"]["c_f"]
        u = {k: v + (extra if k in ("c_in", "c_q", "c_21", "c_12") else 0.0) for k, v in u.items()}
    return common.predicted(u, d["f_clk_hz"], a0=A0)


def main(short: bool = False) -> int:
    strays = (0.0, 50e-15) if short else (0.0, 20e-15, 50e-15, 100e-15)
    print("integrators (c1 = %d u, c = %d u, ideal gain %.5f):" % (INT_C1, INT_C, INT_C1 / INT_C))
    for cs in strays:
        g = integrator_gains(cs)
        print(f"  stray {cs * 1e15:5.0f} fF  ps {g['ps']:.5f} (sympy {g['ps_pred']:.5f})"
              f"  si {g['si']:.5f} (sympy {g['si_pred']:.5f})")
    print("biquads (fitted f0, sympy/h_bp f0):")
    for cs in strays:
        for ps in (False, True):
            tr = biquad_f0(cs, ps)
            f0p, qp, _ = biquad_prediction(cs, ps)
            print(f"  {'ps' if ps else 'si'} stray {cs * 1e15:5.0f} fF  f0 {tr.fit.f0 / 1e3:8.3f} kHz"
                  f" (pred {f0p / 1e3:8.3f})  Q {tr.fit.q:.3f} (pred {qp:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main("--short" in sys.argv))
