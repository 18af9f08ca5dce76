"""Benchmark (not a test): the block measurement's forms against each other, in one run.
`make speedbench [VIEW=sch|cx|rcx]` -> build/speedbench/<view>/report.md.

Each form (welkin.biquadsim.block.FORMS) measures f0, Q, centre gain and THD of the block at tt on
the same view: "short" (identified from a short record, kicked THD tone; what the runner uses),
"windowed" (the bench before it: window after 4 tau), "naive" (windowed, ngspice's default solver
and a 1 ns step) and "reference" (reltol 1e-4, 1 ns, window after 10 tau). Cost is the CPU time of
the ngspice runs; errors are against the reference: run here with --with-reference, else the
stored one (tests/cases/block_reference.yaml, make reference). The forms run side by side, one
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

def _one(form: str, view: str) -> tuple[str, dict, float]:
    from welkin.biquadsim import block, reference
    t0 = time.time()
    print(f"start {form} ({view})", flush=True)
    m = block.measure(specmod.load().corner("tt"), dut=reference.dut_for(view), tag="speedbench",
                      form=form)
    print(f"done {form} ({view}) in {time.time() - t0:.0f} s: " + ", ".join(
        f"{k} {m[k]:.6g}" for k, _ in FIGS) + f", cpu {m['run_s']:.0f} s", flush=True)
    return form, m, time.time() - t0


def run(view: str, with_reference: bool) -> dict:
    from welkin import netlist
    from welkin.biquadsim import reference
    netlist.write()
    if view != "sch":
        from welkin.biquadsim import pex
        pex.dut_netlist(view)  # extracts only when the view is missing
    forms = FORMS if with_reference else FORMS[:-1]
    with ProcessPoolExecutor(max_workers=len(forms)) as ex:
        res = {f: (m, wall) for f, m, wall in ex.map(_one, forms, [view] * len(forms))}
    out = {f: {**{k: float(m[k]) for k, _ in FIGS}, "cpu_s": float(m["run_s"]), "wall_s": w}
           for f, (m, w) in res.items()}
    if not with_reference:
        stored = reference.load()["views"].get(view, {}).get("tt")
        if not stored:
            raise SystemExit(f"no stored reference for {view} at tt: run make reference or --with-reference")
        out["reference"] = {**{k: stored[k] for k, _ in FIGS}, "cpu_s": stored.get("cpu_s_tf", float("nan")) + stored.get("cpu_s_thd", float("nan")),
                            "wall_s": float("nan"), "stored": stored["commit"]}
    return out


def report(res: dict, view: str) -> str:
    from welkin.biquadsim.block import accuracy_error as error, off_reference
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
        name = f + (f" (stored, {r['stored'][:8]})" if "stored" in r else "")
        lines.append(f"| {name} | {r['cpu_s']:.0f} | {naive['cpu_s'] / r['cpu_s']:.1f}x | "
                     f"{old['cpu_s'] / r['cpu_s']:.1f}x | " +
                     " | ".join(f"{r[k]:.5g}" for k, _ in FIGS) + " | " + " | ".join(fmt) + " |")
    bad = off_reference(res["short"], ref)
    lines += ["", f"short form within the tolerances: {'yes' if not bad else 'NO: ' + ', '.join(bad)}"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--view", default=os.environ.get("VIEW", "sch"), choices=("sch", "cx", "rcx"))
    ap.add_argument("--with-reference", action="store_true", help="run the reference here too")
    a = ap.parse_args(argv)
    res = run(a.view, a.with_reference)
    out = BUILD / "speedbench" / a.view
    out.mkdir(parents=True, exist_ok=True)
    text = report(res, a.view)
    (out / "report.md").write_text(text)
    (out / "result.json").write_text(json.dumps(res, indent=1))
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
