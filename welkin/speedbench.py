"""Benchmark (not a test): the block measurement's forms against each other, in one run.
`make speedbench [VIEW=sch|cx|rcx]` -> build/speedbench/<view>/report.md.

Each form (welkin.biquadsim.block.FORMS) measures f0, Q, centre gain and THD of the block at tt on
the same view: "short" (identified from a short record, kicked THD tone; what the runner uses),
"windowed" (the bench before it: window after 4 tau), "naive" (windowed, ngspice's default solver
and a 1 ns step) and "reference" (reltol 1e-4, 1 ns, window after 10 tau). Cost is the CPU time of
the ngspice runs; errors are against the reference of the same run. The forms run side by side, one
single-threaded ngspice each, one per core.
"""
from __future__ import annotations

import argparse
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor

from welkin import spec as specmod
from welkin.paths import BUILD

FORMS = ("short", "windowed", "naive", "reference")
FIGS = (("f0_khz", "f0 (kHz)"), ("q", "Q"), ("gain_db", "gain (dB)"), ("thd_db", "THD (dB)"))
# the accuracy the short form must keep against the reference (issue: faster at equal accuracy)
TOL = {"f0_khz": ("rel", 2e-4), "q": ("rel", 3e-3), "gain_db": ("abs", 0.02), "thd_db": ("abs", 1.0)}


def error(fig: str, value: float, ref: float) -> float:
    kind, _ = TOL[fig]
    return value / ref - 1 if kind == "rel" else value - ref


def within(fig: str, value: float, ref: float) -> bool:
    return abs(error(fig, value, ref)) <= TOL[fig][1]


def _one(form: str, view: str) -> tuple[str, dict, float]:
    os.environ["WELKIN_THREADS"] = "1"
    from welkin.biquadsim import block, reference
    t0 = time.time()
    print(f"start {form} ({view})", flush=True)
    m = block.measure(specmod.load().corner("tt"), dut=reference.dut_for(view), tag="speedbench",
                      form=form)
    print(f"done {form} ({view}) in {time.time() - t0:.0f} s", flush=True)
    return form, m, time.time() - t0


def run(view: str) -> dict:
    from welkin import netlist
    netlist.write()
    if view != "sch":
        from welkin.biquadsim import pex
        pex.prepare(view)
    with ProcessPoolExecutor(max_workers=len(FORMS)) as ex:
        res = {f: (m, wall) for f, m, wall in ex.map(_one, FORMS, [view] * len(FORMS))}
    return {f: {**{k: float(m[k]) for k, _ in FIGS}, "cpu_s": float(m["run_s"]), "wall_s": w}
            for f, (m, w) in res.items()}


def report(res: dict, view: str) -> str:
    ref, naive, old = res["reference"], res["naive"], res["windowed"]
    lines = ["# Block measurement benchmark", "",
             f"Block at tt (27 C, 1.8 V), view `{view}`; CPU time of the ngspice runs, one thread each.",
             "Errors against the reference of this run; tolerances f0 0.02 %, Q 0.3 %, gain 0.02 dB, "
             "THD 1 dB.", "",
             "| form | CPU (s) | vs naive | vs windowed | " + " | ".join(n for _, n in FIGS) +
             " | f0 err | Q err | gain err (dB) | THD err (dB) |",
             "|---|---|---|---|" + "---|" * (2 * len(FIGS))]
    for f, r in res.items():
        errs = [error(k, r[k], ref[k]) for k, _ in FIGS]
        fmt = [f"{100 * errs[0]:+.3f} %", f"{100 * errs[1]:+.2f} %", f"{errs[2]:+.3f}", f"{errs[3]:+.2f}"]
        lines.append(f"| {f} | {r['cpu_s']:.0f} | {naive['cpu_s'] / r['cpu_s']:.1f}x | "
                     f"{old['cpu_s'] / r['cpu_s']:.1f}x | " +
                     " | ".join(f"{r[k]:.5g}" for k, _ in FIGS) + " | " + " | ".join(fmt) + " |")
    ok = all(within(k, res["short"][k], ref[k]) for k, _ in FIGS)
    lines += ["", f"short form within the tolerances: {'yes' if ok else 'NO'}"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--view", default=os.environ.get("VIEW", "sch"), choices=("sch", "cx", "rcx"))
    a = ap.parse_args(argv)
    res = run(a.view)
    out = BUILD / "speedbench" / a.view
    out.mkdir(parents=True, exist_ok=True)
    text = report(res, a.view)
    (out / "report.md").write_text(text)
    (out / "result.json").write_text(json.dumps(res, indent=1))
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
