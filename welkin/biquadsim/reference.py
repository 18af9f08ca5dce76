"""Long reference runs of the block bench (block.measure form="reference") on each view, stored in
tests/cases/block_reference.yaml with the commit and conditions they came from. The short form is
held against them (tests/test_block_reference.py, welkin.speedbench).

    python -m welkin.biquadsim.reference [--views sch,cx,rcx] [--corners tt,...]   (make reference)

Each (view, corner) is one job; jobs run one per core, longest first, each printing a line when it
starts and ends with elapsed time and an estimate of the time left.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

import yaml

from welkin import spec as specmod
from welkin.paths import BUILD, ROOT

CASES = ROOT / "tests" / "cases" / "block_reference.yaml"
FIGURES = ("f0_khz", "q", "gain_db", "thd_db", "i_avdd_ua", "offset_mv")
# relative cost of one clock period of each view (measured; README, run times)
COST = {"sch": 1.0, "cx": 3.5, "rcx": 18.0}


def dut_for(view: str):
    from welkin.biquadsim import block
    if view == "sch":
        return block.SCHEMATIC
    from welkin.biquadsim import pex
    return pex.dut(view)


def _job(view: str, corner: dict, part: str) -> tuple[str, str, dict, float]:
    """part "tf": transfer, current, offset; "thd": THD at the gain the short form measures.
    The figures are also left in build/reference/ (a job's result survives a later failure)."""
    from welkin.biquadsim import block
    done = BUILD / "reference" / f"{view}_{corner['name']}_{part}.json"
    if done.exists():
        return view, corner["name"], json.loads(done.read_text()), 0.0
    print(f"start {view} {corner['name']} {part}", flush=True)
    t0 = time.time()
    dut = dut_for(view)
    if part == "tf":
        m = block.measure(corner, dut=dut, tag="reference", form="reference", thd=False)
    else:
        g = block.measure(corner, dut=dut, tag="reference_gain", thd=False)["gain_db"]
        m = block.measure_thd(corner, g, dut, tag="reference", form="reference")
    fig = {k: float(m[k]) for k in FIGURES if k in m}
    fig[f"cpu_s_{part}"] = float(m.get("run_s", m.get("thd_run_s", float("nan"))))
    done.parent.mkdir(parents=True, exist_ok=True)
    done.write_text(json.dumps(fig))
    return view, corner["name"], fig, time.time() - t0


def load() -> dict:
    """{view: {corner: {figure: value}}} and the provenance, as stored."""
    if not CASES.exists():
        raise FileNotFoundError(f"{CASES.relative_to(ROOT)} missing: run `make reference`")
    return yaml.safe_load(CASES.read_text())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--views", default="sch,cx", help="sch, cx, rcx (rcx: hours per run)")
    ap.add_argument("--corners", default=",".join(c["name"] for c in specmod.load().short_corners))
    ap.add_argument("--parts", default="tf,thd", help="tf (transfer), thd, or both")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    a = ap.parse_args(argv)
    spec = specmod.load()
    views = a.views.split(",")
    for v in views:
        if v != "sch":
            from welkin.biquadsim import pex
            pex.dut_netlist(v)  # extracts only when the view is missing
    todo = sorted(((v, spec.corner(c), part) for v in views for c in a.corners.split(",")
                   for part in a.parts.split(",")), key=lambda j: -COST[j[0]])
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    from welkin.biquadsim import block
    t_start = time.time()
    failed = False
    work_left = total = sum(COST[j[0]] for j in todo)
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        futs = {}
        for j in todo:
            futs[ex.submit(_job, *j)] = j
        for f in as_completed(futs):
            try:
                v, name, fig, dt = f.result()
            except Exception as e:  # one failed job does not lose the others' figures
                print(f"FAILED {' '.join(map(str, futs[f][::2]))} {futs[f][1]['name']}: {e}", flush=True)
                failed = True
                continue
            # re-read: another reference run may have written the file meanwhile
            data = yaml.safe_load(CASES.read_text()) if CASES.exists() else {}
            data.setdefault("views", {})
            work_left -= COST[v]
            el = time.time() - t_start
            done = total - work_left
            print(f"done {v} {name} in {dt:.0f} s (elapsed {el:.0f} s, about "
                  f"{el / done * work_left if done else 0:.0f} s left)", flush=True)
            data["views"].setdefault(v, {}).setdefault(name, {}).update(
                {k: round(x, 6) for k, x in fig.items()})
            data["views"][v][name]["conditions"] = {k: futs[f][1][k] for k in ("lib", "temperature", "vdd")}
            data["views"][v][name]["commit"] = commit
            fm = block.FORMS["reference"]
            data["form"] = {"settle_tau": block.REF_SETTLE_TAU, "options": fm.options,
                            "tmax": fm.tmax, "window_periods": block.N_TONE_WINDOW,
                            "tones_hz_targets": list(block.F_TARGETS)}
            CASES.write_text("# Written by `make reference` (welkin.biquadsim.reference): long reference\n"
                             "# runs of the block bench; do not edit by hand.\n" +
                             yaml.safe_dump(data, sort_keys=True))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
