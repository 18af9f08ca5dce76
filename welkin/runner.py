"""Characterise the block: every measurement over the declared conditions, then the spec check.

    python -m welkin.runner [--short] [--only MEASURE] [--condition TAG] [--rerun] [--jobs N]

Each (measurement, condition) runs in its own folder under build/char/<measurement>/<tag>/ and leaves
its figures in result.json there, with the commit and a hash of its inputs (the job's arguments and
the tracked sources): a later run reuses it when both are the same, so a run resumes where it stopped
and one condition can be rerun; any other result is run again. Parallel jobs are sized to the cores,
one single-threaded ngspice run per core (welkin/ngspice.py).
"""
from __future__ import annotations

import argparse
import hashlib
import importlib
import json
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

from welkin import spec as specmod
from welkin import speccheck
from welkin.kit import SetupError

from welkin.paths import ROOT
CHAR = ROOT / "build" / "char"

# name -> "module:function". Each function takes (corner: dict, short: bool, seed: int | None,
# lib_suffix: str, tag: str) and returns {spec_parameter_or_figure: value}. Figures not named in the
# spec are kept for the datasheet and reports.
MEASURES: dict[str, str] = {
    "pex_biquad": "welkin.measures:pex_biquad",
    "biquad": "welkin.measures:biquad",
    "tuning": "welkin.measures:tuning",
    "alias": "welkin.measures:alias",
    "noise": "welkin.biquadsim.noise:measure",
    "area": "welkin.measures:area",
    "ota": "welkin.measures:ota",
    "clock": "welkin.measures:clock",
    "pex_noise": "welkin.measures:pex_noise",
    "pex_ota": "welkin.measures:pex_ota",
    "mim_arrays": "welkin.measures:mim_arrays",
    "dynamic_range": "welkin.measures:dynamic_range",
    "pex_dynamic_range": "welkin.measures:pex_dynamic_range",
    "rcx_biquad": "welkin.measures:rcx_biquad",
}
# Measurements whose figures depend on matching run under Monte Carlo too.
MC_MEASURES: set[str] = {"biquad", "pex_biquad"}
# Measurements run only at the spec's named corners (full) or the typical corner (short): the
# tuning runs cost two block transients each and f0/f_CLK is set by capacitor ratios.
NAMED_ONLY: set[str] = {"tuning", "alias", "noise", "dynamic_range"}
# The amplitude ramp costs three block transients: at tt in the short run, at every named corner in
# the full run; on the C-only view (about 500 s of CPU) in the full run only.
TT_ONLY_SHORT: set[str] = {"tuning", "alias", "pex_noise", "dynamic_range"}
FULL_ONLY: set[str] = {"pex_dynamic_range"}
# The R+C view (reduced; 1.5-2x the C-only view's cost): at the spec's short corners in the full run.
SHORT_CORNERS_ONLY: set[str] = {"rcx_biquad"}
TT_ONLY_SHORT |= SHORT_CORNERS_ONLY
# Condition-independent (layout): once, labelled with the typical corner.
TT_ONLY: set[str] = {"area", "mim_arrays"}
# CPU seconds of one job on one core (measured on this project's runs; docs/speed.md): the
# runner starts the longest first so the run's critical path is one job, not a tail, and
# estimates the time left from them.
COST_S: dict[str, float] = {"pex_biquad": 180, "biquad": 70, "tuning": 130, "alias": 65, "noise": 160,
                            "area": 6, "ota": 18, "clock": 27, "pex_noise": 170, "pex_ota": 40,
                            "mim_arrays": 2, "dynamic_range": 200, "pex_dynamic_range": 500,
                            "rcx_biquad": 350}
MC_COST_FACTOR = 0.85            # an MC sample runs the transfer only (no THD)
# The extracted view: at the spec's named corners (full), at its short corners (short run).
PEX: set[str] = {m for m in MEASURES if m.startswith(("pex_", "rcx_"))}


def conditions(spec: specmod.Spec, short: bool) -> list[dict]:
    """Short: the spec's short corners. Full: every process section x temperature x supply; a
    combination that is a named corner of the spec keeps that corner's name."""
    if short:
        return [dict(c) for c in spec.short_corners]
    cond = spec.raw["conditions"]
    named = {(c["lib"], c["temperature"], c["vdd"]): c for c in spec.corners}
    out = []
    for lib in dict.fromkeys(c["lib"] for c in spec.corners):
        for t in cond["temperatures"]:
            for v in cond["supplies"]:
                c = named.pop((lib, t, v), None)
                out.append(dict(c) if c else {"name": f"{lib}_t{t}_v{v}".replace("-", "m"), "lib": lib,
                                             "temperature": t, "vdd": v, "label": ""})
    return out + [dict(c) for c in named.values()]


def _init_worker():
    os.environ["WELKIN_IN_POOL"] = "1"


def _eta(pace: float, left: float, longest: float, n_jobs: int) -> float:
    """Time left: the work left spread over the workers, or the longest job still pending if that
    is longer, at the pace measured so far (wall time of the finished jobs over their cost)."""
    return pace * max(left / n_jobs, longest)


# The full form's noise runs twice the runs (welkin.biquadsim.noise): about 630 s a job, measured.
FULL_NOISE_FACTOR = 4.0


def cost(job) -> float:
    full_noise = not job[2] and job[0] in ("noise", "pex_noise")
    return COST_S[job[0]] * (MC_COST_FACTOR if job[3] is not None else 1.0) * (FULL_NOISE_FACTOR if full_noise else 1.0)


def inputs_hash(job: tuple, state: dict) -> str:
    """Hash of a job's arguments (measure, corner, short, seed, lib_suffix, tag) and the state of
    the tracked sources it runs (welkin.release.source_state)."""
    return hashlib.sha256(json.dumps([list(job), state], sort_keys=True).encode()).hexdigest()


def reused(job: tuple, state: dict) -> dict | None:
    """The job's result.json when made at the same commit with the same inputs, else None."""
    f = CHAR / job[0] / job[5] / "result.json"
    if not f.exists():
        return None
    data = json.loads(f.read_text())
    same = data.get("git", {}).get("commit") == state["commit"] and data.get("inputs") == inputs_hash(job, state)
    return data if same else None


def _job(measure: str, corner: dict, short: bool, seed, lib_suffix: str, tag: str, rerun: bool):
    from welkin.release import source_state
    job = (measure, corner, short, seed, lib_suffix, tag)
    state = source_state()
    data = None if rerun else reused(job, state)
    if data is not None:
        return measure, tag, data, 0.0, True
    t0 = time.time()
    mod, fn = MEASURES[measure].split(":")
    res = getattr(importlib.import_module(mod), fn)(corner, short=short, seed=seed,
                                                     lib_suffix=lib_suffix, tag=tag)
    folder = CHAR / measure / tag
    folder.mkdir(parents=True, exist_ok=True)
    res_file = folder / "result.json"
    res_file.write_text(json.dumps({"corner": corner, "seed": seed, "git": state,
                                    "inputs": inputs_hash(job, state),
                                    "figures": res}, indent=1))
    return measure, tag, json.loads(res_file.read_text()), time.time() - t0, False


def job_figures(measure: str, corner: dict, short: bool = True) -> dict:
    """One measurement at one spec corner through the runner's cache (build/char/): a test that
    needs the figures the characterisation also runs reads them here, never runs them twice."""
    return _job(measure, corner, short, None, "", corner["name"], False)[2]["figures"]


def plan(spec, short: bool, only: str | None = None, condition: str | None = None):
    mc = spec.monte_carlo
    tt = dict(spec.corner("tt"))
    names = {c["name"] for c in spec.corners}
    short_names = {c["name"] for c in spec.short_corners}
    jobs = []
    for m in MEASURES:
        if (only and m not in only.split(",")) or (short and m in FULL_ONLY):
            continue
        for c in conditions(spec, short):
            if (m in NAMED_ONLY and c["name"] not in names) or (m in PEX and c["name"] not in names) or \
                    (m in SHORT_CORNERS_ONLY and c["name"] not in short_names) or \
                    ((m in TT_ONLY or (short and m in TT_ONLY_SHORT)) and c["name"] != tt["name"]):
                continue
            jobs.append((m, c, short, None, "", c["name"]))
        if m in MC_MEASURES:
            n_mc = mc[("samples_short" if short else "samples_full") + ("_extracted" if m in PEX else "")]
            for i in range(n_mc):
                jobs.append((m, tt, short, mc["seed"] + i, mc["lib_suffix"], f"mc{i:03d}"))
    if condition:
        jobs = [j for j in jobs if j[5] == condition]
    return sorted(jobs, key=lambda j: -cost(j))


def characterise(short: bool, only=None, condition=None, rerun=False, jobs=None, quiet=False,
                 cached_only=False):
    spec = specmod.load()
    todo = plan(spec, short, only, condition)
    corner_results: dict[str, dict] = {}
    mc_results: dict[str, dict] = {}

    def keep(tag: str, data: dict):
        target = mc_results if tag.startswith("mc") else corner_results
        target.setdefault(tag, {}).update(data["figures"])

    if cached_only:
        # Summarise what has been run so far (an interrupted full run), running nothing: every
        # result on file, whatever commit made it (the summary's job_commits names them).
        for j in todo:
            f = CHAR / j[0] / j[5] / "result.json"
            if f.exists():
                keep(j[5], json.loads(f.read_text()))
        return spec, corner_results, [mc_results[k] for k in sorted(mc_results)]
    from welkin.release import source_state
    state = source_state()
    # the jobs that run (the rest reuse their result.json): decided once, before any starts
    fresh = {(j[0], j[5]) for j in todo if rerun or reused(j, state) is None}

    def new(j) -> bool:
        return (j[0], j[5]) in fresh
    n_jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    t_start = time.time()
    if any(j[0] in PEX and new(j) for j in todo):
        # build and extract the layout once, before the parallel jobs read it
        from welkin.biquadsim import pex
        pex.prepare()
        if not quiet:
            print(f"layout extracted ({time.time() - t_start:.0f} s)", flush=True)
    ran_wall, ran_cost = 0.0, 0.0
    # cached results first (no work), then the rest longest first, one job per free worker: the
    # parent starts each job, so its start line carries the elapsed time and the time left
    queue = sorted(todo, key=lambda j: (new(j), -cost(j)))
    running: dict = {}
    k = 0

    def eta() -> float:
        # a running job's work left: its cost less the time it has run, at the pace so far
        pace = ran_wall / ran_cost if ran_cost else 1.0
        now = time.time()
        rest = [max(cost(j) - (now - t0) / pace, 0.05 * cost(j)) for j, t0 in running.values() if new(j)]
        waiting = [cost(j) for j in queue if new(j)]
        return _eta(pace, sum(rest) + sum(waiting), max(rest + waiting, default=0.0), n_jobs)

    def say(text: str):
        if not quiet:
            print(f"{text} (elapsed {time.time() - t_start:.0f} s, about {eta():.0f} s left)", flush=True)

    with ProcessPoolExecutor(max_workers=n_jobs, initializer=_init_worker) as ex:
        while queue or running:
            while queue and len(running) < n_jobs:
                j = queue.pop(0)
                running[ex.submit(_job, *j, rerun)] = (j, time.time())
                if new(j):
                    say(f"start {j[0]} {j[5]}")
            # a line on each job's start and end: progress by count, no clock to wait on
            finished, _ = wait(set(running), return_when=FIRST_COMPLETED)
            for f in finished:
                j = running.pop(f)[0]
                k += 1
                measure, tag, data, dt, cached = f.result()
                keep(tag, data)
                if not cached:
                    ran_wall, ran_cost = ran_wall + dt, ran_cost + cost(j)
                say(f"[{k}/{len(todo)}] done {measure} {tag} {'(cached)' if cached else f'{dt:.0f} s'}")
    return spec, corner_results, [mc_results[k] for k in sorted(mc_results)]


def extracted(corner_results: dict[str, dict], prefix: str = "pex_") -> dict[str, dict]:
    """An extracted view's figures under the spec's names ({tag: {param: value}}), for the spec
    check: pex_f0 -> f0, pex_ota_gbw -> ota_gbw, pex_noise_out -> noise_out (prefix rcx_: the
    R+C view)."""
    out = {}
    for tag, f in corner_results.items():
        d = {k[len(prefix):]: v for k, v in f.items() if k.startswith(prefix)}
        if d:
            out[tag] = d
    return out


def ota_failures(corners: dict[str, dict]) -> list[str]:
    """The OTA cell-as-laid-out checks (settling, DC gain, ...) that failed, as 'tag: check'."""
    return [f"{tag}: {r[0]}" for tag, f in corners.items() for r in f.get("pex_ota_check", []) if not r[3]]


def verdict(spec, corners: dict[str, dict], mc: list[dict]) -> tuple[dict, list[str]]:
    """The spec check of a run, as the runner prints it and the datasheet and release read it:
    ({table: rows}, the failures named 'table parameter')."""
    tables = speccheck.check(spec, corners, mc)
    mim = [f"MiM array spread at {t}" for t, f in corners.items() if f.get("mim_spread_pass") is False]
    return tables, speccheck.failed(tables) + [f"extracted OTA {n}" for n in ota_failures(corners)] + mim


def job_commits(spec, short: bool) -> list[str]:
    """The commits the plan's finished jobs ran at ("unrecorded" before jobs recorded it; "+dirty"
    with changes outside docs/)."""
    out = set()
    for j in plan(spec, short):
        f = CHAR / j[0] / j[5] / "result.json"
        if f.exists():
            g = json.loads(f.read_text()).get("git", {})
            out.add(g.get("commit", "unrecorded")[:10] + ("+dirty" if g.get("dirty") else ""))
    return sorted(out)


def _n_cached(spec, short: bool) -> int:
    return sum((CHAR / j[0] / j[5] / "result.json").exists() for j in plan(spec, short))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--short", action="store_true", default=os.environ.get("SHORT") == "1")
    ap.add_argument("--only", help="measurement names, comma separated")
    ap.add_argument("--condition")
    ap.add_argument("--rerun", action="store_true")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--cached-only", action="store_true", help="summarise finished runs, run nothing")
    a = ap.parse_args(argv)
    try:
        spec, corners, mc = characterise(a.short, a.only, a.condition, a.rerun, a.jobs,
                                         cached_only=a.cached_only)
        if a.only or a.condition:
            # a part was run: summarise it with every other finished run (marked partial if any is missing)
            a.cached_only, a.only, a.condition = True, None, None
            spec, corners, mc = characterise(a.short, cached_only=True, quiet=True)
    except SetupError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    tables, bad = verdict(spec, corners, mc)
    out = CHAR / ("summary_short.json" if a.short else "summary_full.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    n_planned = len(plan(spec, a.short, a.only, a.condition))
    from welkin.release import git_state
    out.write_text(json.dumps({"git": git_state(), "job_commits": job_commits(spec, a.short), "corners": corners, "mc": mc,
                               "tables": tables, "pex_ota_failed": ota_failures(corners),
                               "planned_runs": n_planned,
                               "complete": not a.cached_only or _n_cached(spec, a.short) == n_planned},
                              indent=1, default=str))
    for name, rows in tables.items():
        print(f"\n{speccheck.TABLES[name][0]}:")
        print(speccheck.table(rows))
    if bad:
        print(f"FAIL: {', '.join(bad)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
