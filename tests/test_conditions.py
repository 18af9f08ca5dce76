"""Every deck the characterisation runs is set up at the spec file's conditions, and every extracted
view is made with the spec file's extraction settings.

Decks: each job of the CI (short) plan and of the full plan (welkin.runner.plan) calls its measure
(welkin.runner.MEASURES) with ngspice replaced: welkin.ngspice.run_deck writes its deck into
build/tests/conditions/runs/ (its BUILD moved there) and, where it would start ngspice, the deck is
kept and the job stopped: each job's first deck, with no earlier run needed. Then every deck of
every job of the full plan: the jobs run on, the CI plan's outputs at the typical corner standing in
for ngspice's (full_plan_every_deck), so the later decks of a job that runs several (the other
benches, f_CLK values, the second tuning end, the noise runs) are rendered by the job and checked.
The extracted views are stand-in files in build/tests/conditions/pex/ (welkin.layout.pex.OUT_DIR
moved there, extraction refused), so the pex_* and rcx_* decks are the real ones around another
DUT file, and the R+C view's reduction is recorded where the bench calls it.
Held against the spec file, recomputed here from its conditions (named corners, the section x
temperature x supply grid, the Monte Carlo section, seed + sample index), never from the runner:
the `.lib` line (the kit's simulation library, section = corner section + MC suffix for an MC
sample), `.temp`, `.param vdd` and the supply source on avdd reading it, `.option seed` (present
only for MC samples). Measures with no deck are named in NO_DECK and must stay without one.
Every deck the CI plan ran: the short characterisation (cached in build/char/) leaves each deck in
its run folder, build/bench/<bench>/<folder>/<bench>.spice; the folders each measure names
(run_folders, its first entry held to the captured first deck above) must hold all of a job's
decks, each at the job's conditions as above (a noise run's seed is its own: the spec's seed plus
its index), none written after the job's result, and no other deck may lie in a folder named for
a job of the plan.

Extraction: the Magic commands each view is written with (welkin.layout.pex.extraction_commands,
and the scripts pex.extract, pex.extract_cell and tests/faults._extract_cx run, captured without
running Magic) hold exactly the spec's cthresh, rthresh, coupling and extresist tolerance; the
reduction of the R+C view gets the spec's reduce settings; a planted wrong setting is rejected.
"""
from __future__ import annotations

import copy
import functools
import math
import re
import shutil
from collections import Counter, defaultdict
from pathlib import Path
from types import SimpleNamespace

import pytest

from welkin import kit, ngspice, runner
from welkin import spec as specmod
from welkin.biquadsim import pex as bpex
from welkin.layout import pex as lpex
from welkin.layout import rc_reduce, top
from welkin.paths import BUILD

OUT = BUILD / "tests" / "conditions"
# Measures that run no simulation (they must stay so: a deck from one fails the test).
NO_DECK = {"area": "the layout's bounding box"}
# Measures whose every run is a Monte Carlo draw: the spread of the MiM arrays under the kit's
# mismatch section and the spec's seed (welkin/biquadsim/mim_mc.py), labelled with the typical corner.
ALWAYS_MC = {"mim_arrays"}
# Decks with no supply net: the MiM capacitors alone, and the noise runs' ideal reference biquad
# (bench/noise_biquad.spice: ideal switches and amplifiers, clocks and vcm from {vdd}).
NO_SUPPLY = {"mim_mc", "noise_biquad"}


class _Stop(Exception):
    """Raised where ngspice would start: the job's first deck is kept."""


# ---------------------------------------------------------------- what the spec gives

def spec_conditions(s) -> dict:
    """The conditions the spec file asks for, from its own fields."""
    cond = s.raw["conditions"]
    named = {c["name"]: (c["lib"], float(c["temperature"]), float(c["vdd"])) for c in cond["corners"]}
    libs = list(dict.fromkeys(c["lib"] for c in cond["corners"]))
    grid = {(lib, float(t), float(v)) for lib in libs for t in cond["temperatures"] for v in cond["supplies"]}
    mc = cond["monte_carlo"]
    return {"named": named, "short": {n: named[n] for n in cond["short_corners"]}, "grid": grid,
            "mc_corner": named[s.raw["default_conditions"]["corner"]["typical"]],
            "suffix": mc["lib_suffix"], "seed": mc["seed"]}


def n_samples(s, short: bool, measure: str) -> int:
    """The spec's Monte Carlo sample count for a plan and view (extracted views: *_extracted)."""
    extracted = measure.startswith(("pex_", "rcx_"))
    return s.monte_carlo[("samples_short" if short else "samples_full") + ("_extracted" if extracted else "")]


def grid_tag(tag: str):
    """(section, temperature, supply) a grid condition's tag names (lib_tT_vV, minus as m), or None."""
    m = re.fullmatch(r"([a-z]+)_t(m?[\d.]+)_v([\d.]+)", tag)
    return m and (m.group(1), float(m.group(2).replace("m", "-")), float(m.group(3)))


# ---------------------------------------------------------------- reading a deck

def _lines(text: str) -> list[str]:
    return text.replace("\n+", " ").splitlines()


def deck_conditions(deck: str) -> dict:
    """The condition lines of a deck (every occurrence, in order)."""
    out = defaultdict(list)
    for ln in _lines(deck):
        t = ln.strip()
        low = t.lower()
        if low.startswith(".lib"):
            m = re.fullmatch(r'\.lib\s+"([^"]+)"\s+(\S+)', t, re.I)
            out["lib"].append((m.group(1), m.group(2)) if m else (t, None))
        elif low.startswith(".temp"):
            out["temp"].append(t.split()[1] if len(t.split()) > 1 else "")
        elif low.startswith(".param"):
            out["vdd"] += re.findall(r"(?<![\w.])vdd\s*=\s*(\S+)", t, re.I)
        elif low.startswith(".option"):
            out["seed"] += re.findall(r"\bseed\s*=\s*(\S+)", t, re.I)
            out["option_temp"] += re.findall(r"\b(?:temp|tnom)\s*=\s*(\S+)", t, re.I)
        elif low.startswith(".include"):
            out["include"].append(t.split(None, 1)[1].strip().strip('"'))
        elif low[:1] == "v" and len(t.split()) >= 4 and "avdd" in [x.lower() for x in t.split()[1:3]]:
            out["avdd_source"].append(" ".join(t.split()[3:]))
    return out


@functools.cache
def sim_lib() -> tuple[Path, frozenset]:
    """The kit's simulation library the decks must load, and its sections."""
    p = kit.sim_model_lib().resolve()
    return p, frozenset(m.group(1) for m in re.finditer(r"^\.lib\s+(\S+)\s*$", p.read_text(), re.M | re.I))


@functools.cache
def include_problems(path: str) -> tuple[str, ...]:
    """Condition lines inside an included file (they would override the header's)."""
    p = Path(path)
    if not p.exists():
        return (f"included file missing: {path}",)
    c = deck_conditions(p.read_text())
    return tuple(f"{path} sets {k}" for k in ("lib", "temp", "vdd", "seed", "option_temp") if c.get(k))


def check_deck(name: str, deck: str, lib: str, temp: float, vdd: float, seed) -> list[str]:
    """How a deck differs from the expected kit section, temperature, supply and seed (None: no seed)."""
    c = deck_conditions(deck)
    bad = []
    path_ok, sections = sim_lib()
    if len(c["lib"]) != 1:
        bad.append(f".lib lines {c['lib']}, expected one")
    else:
        path, sec = c["lib"][0]
        if sec is None or Path(path).resolve() != path_ok:
            bad.append(f".lib {path} {sec}: not the kit's simulation library {path_ok}")
        if sec != lib:
            bad.append(f".lib section {sec}, expected {lib}")
        elif sec not in sections:
            bad.append(f".lib section {sec} is no section of {path_ok}")
    if len(c["temp"]) != 1 or not _eq(c["temp"][0], temp):
        bad.append(f".temp {c['temp']}, expected {temp:g}")
    if c["option_temp"]:
        bad.append(f".option temp/tnom {c['option_temp']}")
    if len(c["vdd"]) != 1 or not _eq(c["vdd"][0], vdd):
        bad.append(f".param vdd {c['vdd']}, expected {vdd:g}")
    src = c["avdd_source"]
    if name in NO_SUPPLY:
        if src:
            bad.append(f"supply source on avdd {src} in a deck listed as having none (NO_SUPPLY)")
    elif not src or any(not re.fullmatch(r"(dc\s+)?\{vdd\}", s, re.I) for s in src):
        bad.append(f"supply source on avdd {src}, expected {{vdd}}")
    want_seed = [] if seed is None else [str(seed)]
    if c["seed"] != want_seed:
        bad.append(f".option seed {c['seed']}, expected {want_seed or 'none'}")
    for inc in c["include"]:
        bad += list(include_problems(inc))
    return bad


def _eq(text: str, x: float) -> bool:
    try:
        return math.isclose(float(text), x, rel_tol=0, abs_tol=1e-12)
    except ValueError:
        return False


# ---------------------------------------------------------------- capturing the decks

PEX = OUT / "pex"


def _stand_in_views():
    """Extracted views as stand-ins: the block's ports (welkin.biquadsim.pex.PINS) and the OTA's."""
    shutil.rmtree(PEX, ignore_errors=True)
    PEX.mkdir(parents=True)
    block = f".subckt {lpex.CELL} {' '.join(bpex.PINS)}\n* stand-in (tests/test_conditions.py)\n.ends\n"
    for v in ("cx", "rcx"):
        (PEX / lpex.VIEWS[v]).write_text(block)
    (PEX / "welkin_ota.pex.spice").write_text("* stand-in (tests/test_conditions.py)\n")


@pytest.fixture
def capture(monkeypatch):
    """capture(measure, corner, short, seed, lib_suffix, tag) -> ([(bench name, deck, run folder
    under build/)], [reduce() keywords]) of one job, nothing simulated or extracted."""
    import importlib
    decks: list = []
    reduced: list = []
    donors: list = []           # the run folders whose outputs stand in for ngspice's, in order

    def fake_run(cmd, cwd=None, **kw):
        f = Path(cwd) / cmd[-1]
        decks.append((f.stem, f.read_text(), Path(cwd).relative_to(OUT / "runs").as_posix()))
        if not donors:
            raise _Stop
        src = donors.pop(0) if len(donors) > 1 else donors[0]
        log = src / f"{f.stem}.log"
        assert log.exists(), f"{f}: no run of bench {f.stem} in {src} to stand in for it"
        for p in src.iterdir():
            if p.is_file() and p.suffix not in (".spice", ".log") and p.name != ".spiceinit":
                shutil.copyfile(p, Path(cwd) / p.name)
        return SimpleNamespace(returncode=0, stdout=log.read_text(), stderr="")

    def no_extract(*a, **k):
        raise AssertionError("the deck test must not extract the layout")

    def fake_reduce(text, **kw):
        reduced.append(kw)
        return text, {}

    shutil.rmtree(OUT / "runs", ignore_errors=True)
    _stand_in_views()
    monkeypatch.setattr(ngspice, "BUILD", OUT / "runs")
    monkeypatch.setattr(ngspice, "subprocess", SimpleNamespace(run=fake_run))
    monkeypatch.setattr(lpex, "OUT_DIR", PEX)
    monkeypatch.setattr(lpex, "extract", no_extract)
    monkeypatch.setattr(lpex, "extract_cell", no_extract)
    monkeypatch.setattr(rc_reduce, "reduce", fake_reduce)
    monkeypatch.setattr(top, "ensure_built", lambda *a, **k: {"area_mm2": 0.0, "leaf_area_um2": 0.0})
    monkeypatch.setenv("WELKIN_IN_POOL", "1")
    # the design and spec files are read once here (every render re-reads them; they do not
    # change while the plan is walked): a fresh copy each call, as the loaders give
    from welkin import netlist
    from welkin.biquadsim import common
    for mod, fn in ((netlist, "design_params"), (common, "design"), (specmod, "load")):
        once = functools.cache(getattr(mod, fn))
        monkeypatch.setattr(mod, fn, lambda *a, _f=once: copy.deepcopy(_f(*a)))

    def run(measure, corner, short, seed, lib_suffix, tag, stand_ins=()):
        """stand_ins: run folders of earlier real runs, one per deck the job renders (the last
        one for any further deck), whose outputs are handed back as ngspice's: the job then
        renders all its decks. Without them the job stops at its first deck."""
        mod, fn = runner.MEASURES[measure].split(":")
        n0, r0 = len(decks), len(reduced)
        donors[:] = list(stand_ins)
        run.stopped_by = None
        try:
            getattr(importlib.import_module(mod), fn)(dict(corner), short=short, seed=seed,
                                                      lib_suffix=lib_suffix, tag=tag)
        except _Stop:
            pass
        except Exception as e:   # noqa: BLE001 - named in the failure
            # on stand-ins the post-processing may refuse the borrowed outputs (a full-form window
            # on a short-form run): the decks rendered so far are kept and their count checked
            if not stand_ins:
                raise AssertionError(f"{measure} {tag}: stopped before its first deck: {e!r}") from e
            run.stopped_by = repr(e)
        return decks[n0:], reduced[r0:]
    return run


def plan_decks(capture, short: bool):
    """{(measure, tag): (first deck's bench name, deck, reduce keywords)} of every job of the plan."""
    s = specmod.load()
    jobs = runner.plan(s, short)
    out = {}
    for m, corner, sh, seed, suffix, tag in jobs:
        got, red = capture(m, corner, sh, seed, suffix, tag)
        if m in NO_DECK:
            assert not got, f"{m} ({NO_DECK[m]}) rendered a deck: its conditions are unchecked here"
            continue
        assert got, (f"{m} {tag}: no deck reached welkin.ngspice.run_deck; its conditions are "
                     "unchecked (a deck run another way, or a cached result)")
        assert (m, tag) not in out, f"{m} {tag}: two jobs"
        out[(m, tag)] = (got[0][0], got[0][1], red, got[0][2], corner)
    return s, jobs, out


def expected(s, cond, measure: str, tag: str, short: bool):
    """(condition (section, temperature, supply), kit section, seed) the spec gives a job by its tag."""
    mc = re.fullmatch(r"mc(\d+)", tag)
    if mc:
        i = int(mc.group(1))
        assert i < n_samples(s, short, measure), f"{measure} {tag}: beyond the spec's sample count"
        base = cond["mc_corner"]
        return base, base[0] + cond["suffix"], cond["seed"] + i
    if tag in cond["named"]:
        base = cond["named"][tag]
    else:
        base = grid_tag(tag)
        assert base in cond["grid"], f"{measure} {tag}: names no condition of the spec's grid"
    if measure in ALWAYS_MC:
        return base, base[0] + cond["suffix"], cond["seed"]
    return base, base[0], None


def check_plan(capture, short: bool) -> Counter:
    s, jobs, decks = plan_decks(capture, short)
    cond = spec_conditions(s)
    assert kit.pdk_dir().name == s.raw["PDK"], f"kit {kit.pdk_dir()} is not the spec's PDK {s.raw['PDK']}"
    bad = []
    seen = defaultdict(list)                    # measure -> conditions of its non-MC decks
    samples = defaultdict(set)
    n = Counter()
    for (m, tag), (name, deck, red, folder, corner) in decks.items():
        base, lib, seed = expected(s, cond, m, tag, short)
        bad += [f"{m} {tag} ({name}): {b}" for b in check_deck(name, deck, lib, base[1], base[2], seed)]
        # the job's first deck lies where run_folders says: the folders the every-deck test reads
        first = job_decks(s, m, corner, tag, short)[0][0]
        if f"{folder}/{name}.spice" != first:
            bad.append(f"{m} {tag}: first deck at {folder}/{name}.spice, run_folders names {first}")
        if tag.startswith("mc"):
            samples[m].add(int(tag[2:]))
            n["mc"] += 1
        else:
            seen[m].append(base)
            n["named" if tag in cond["named"] else "grid"] += 1
        # an extracted-view job simulates a stand-in view (the R+C one for rcx_), no other job does
        views = {Path(i).name for i in deck_conditions(deck)["include"] if Path(i).parent == PEX}
        if m.startswith(("pex_", "rcx_")) != bool(views) or \
                (m.startswith("rcx_") and views != {"welkin_biquad.rcx.sim.spice"}):
            bad.append(f"{m} {tag}: includes extracted views {sorted(views)}")
        if m.startswith("rcx_"):
            n["rcx_reduce"] += 1
            spec_red = s.raw["extraction"]["rcx"]["reduce"]
            if [reduce_mismatch(k, spec_red) for k in red] != [[]]:
                bad.append(f"{m} {tag}: the R+C view reduced with {red}, spec {spec_red}")
    # every job of a measure at its own condition, and together the conditions the spec lists
    for m, cs in seen.items():
        dup = [c for c, k in Counter(cs).items() if k > 1]
        if dup:
            bad.append(f"{m}: several jobs at {dup}")
    ran = {c for cs in seen.values() for c in cs}
    want = set(cond["short"].values()) if short else cond["grid"] | set(cond["named"].values())
    if ran != want:
        bad.append(f"conditions run {sorted(ran)} != the spec's {sorted(want)}")
    if short:
        extra = {t for (m, t) in decks if not t.startswith("mc") and t not in cond["short"]}
        if extra:
            bad.append(f"the short plan runs conditions outside the spec's short corners: {sorted(extra)}")
    for m, idx in samples.items():
        if idx != set(range(n_samples(s, short, m))):
            bad.append(f"{m}: MC samples {sorted(idx)}, spec {n_samples(s, short, m)}")
    assert not bad, f"{len(bad)} deck(s) off the spec's conditions:\n" + "\n".join(bad[:40])
    assert len(decks) == len([j for j in jobs if j[0] not in NO_DECK])
    return n


def test_ci_plan_decks_follow_spec_conditions(capture):
    n = check_plan(capture, short=True)
    s = specmod.load()
    assert n["named"] > 0 and n["mc"] > 0 and n["rcx_reduce"] > 0, n
    assert n["grid"] == 0, "the short plan runs named corners only"
    print(f"short plan: {sum(n[k] for k in ('named', 'grid', 'mc'))} decks checked {dict(n)} "
          f"(short corners {s.raw['conditions']['short_corners']})")


def test_full_plan_decks_follow_spec_conditions(capture):
    n = check_plan(capture, short=False)
    assert n["named"] > 0 and n["grid"] > 0 and n["mc"] > 0 and n["rcx_reduce"] > 0, n
    print(f"full plan: {sum(n[k] for k in ('named', 'grid', 'mc'))} decks checked {dict(n)}")


def test_deck_check_rejects_planted_conditions():
    """The deck comparison itself: a deck at 27 C / 1.8 V, in the tt section, without or with a
    stray seed, is rejected where the spec asks for another condition."""
    from welkin import bench
    s = specmod.load()
    cond = spec_conditions(s)
    tt = cond["named"]["tt"]
    # a named corner differing from tt in section, temperature and supply
    name = next(n for n, c in cond["named"].items() if all(a != b for a, b in zip(c, tt)))
    lib, t, v = cond["named"][name]
    good = bench.render("biquad_tran", s.corner(name))
    assert check_deck("biquad_tran", good, lib, t, v, None) == []
    tt_deck = bench.render("biquad_tran", s.corner("tt"))
    assert len(check_deck("biquad_tran", tt_deck, lib, t, v, None)) == 3       # section, .temp, vdd
    mc = bench.render("biquad_tran", s.corner(name), seed=cond["seed"], lib_suffix=cond["suffix"])
    assert check_deck("biquad_tran", mc, lib, t, v, None) != []
    assert check_deck("biquad_tran", mc, lib + cond["suffix"], t, v, cond["seed"]) == []
    assert check_deck("biquad_tran", mc, lib + cond["suffix"], t, v, cond["seed"] + 1) != []
    fixed = good.replace("avdd 0 {vdd}", f"avdd 0 {v}")
    assert fixed != good and check_deck("biquad_tran", fixed, lib, t, v, None) != []


# ---------------------------------------------------------------- every deck the CI plan ran

def _tuning_f_clk(s) -> list[float]:
    """The tuning ends' f_CLK as welkin.measures.tuning computes them: each end's spec f0 over the
    design's f0/f_CLK ratio."""
    from welkin.biquadsim import common
    d = common.design()
    ratio = d["f0_hz"] / d["f_clk_hz"]
    return [s[row].typical * 1e3 / ratio for row in ("f0_tuning_min", "f0_tuning_max")]


def _noise_seeds(s, short: bool) -> list[int]:
    """The seeds welkin.biquadsim.noise.measure gives its runs: the spec's Monte Carlo seed on."""
    from welkin.biquadsim import noise
    n = noise.RUNS_SHORT if short and not noise.FULL else noise.RUNS_FULL
    return [s.monte_carlo["seed"] + k for k in range(n)]


def run_folders(s, short: bool) -> dict[str, list[tuple[str, str, dict]]]:
    """{measure: [(bench, run folder template, fields)]}: every deck a job renders, in its order, in
    build/bench/<bench>/<folder>/<bench>.spice (welkin.ngspice.run_deck); {C} the corner's name, {T}
    the job's tag, the other placeholders from fields (field "seed": the deck's own .option seed).
    The names the measures give (welkin/measures.py and what it calls): block.measure and alias
    <corner>_<tag>_<view>_<form>, bench.run bench/<bench>/<tag>, noise <corner>_<tag>_noise and
    _s<seed>, clk.run char_<tag>_<corner>_<f_CLK>MHz, mim_mc bench/mim_mc/<tag>. check_plan holds
    each job's first deck to the first entry."""
    from welkin.clk import run as clk_run
    from welkin.ota import benches
    v = bpex.VIEW

    def noise(t):
        return [("noise_static", f"{{C}}_{t}_noise", {})] + \
            [("noise_biquad", f"{{C}}_{t}_s{k}", {"seed": k}) for k in _noise_seeds(s, short)]
    return {
        "area": [],
        "biquad": [("biquad_tran", "{C}_char_{T}_sch_short", {})],
        "tuning": [("biquad_tran", "{C}_char_{T}_fclk{F}M_sch_short", {"F": f"{f / 1e6:g}"})
                   for f in _tuning_f_clk(s)],
        "alias": [("biquad_tran", "{C}_char_{T}_alias_sch", {})],
        "dynamic_range": [("biquad_tran", "{C}_char_{T}_sch_dynrange", {})],
        "pex_dynamic_range": [("biquad_tran", f"{{C}}_char_pex_{{T}}_{v}_dynrange", {})],
        "pex_biquad": [("biquad_tran", f"{{C}}_{{T}}_{v}_short", {})],
        "rcx_biquad": [("biquad_tran", "{C}_{T}_rcx_short", {})],
        "noise": noise("{T}"),
        "pex_noise": noise("pex_{T}"),
        "ota": [(b, "char_{T}", {}) for b in benches.BENCHES],
        "pex_ota": [(b, "pex_{T}", {}) for b in benches.BENCHES],
        "clock": [("clk_nonoverlap", "char_{T}_{C}_{F}MHz", {"F": f"{f / 1e6:g}"})
                  for f in clk_run.f_clk_values(short)],
        "mim_arrays": [("mim_mc", "{T}", {})],
    }


def min_decks(s, m: str, short: bool) -> int:
    """The decks a job of m is known to render at least: one per tuning end, per f_CLK value of
    the clock, per OTA bench, the noise's .noise run and its transient runs; one otherwise."""
    from welkin.clk import run as clk_run
    from welkin.ota import benches
    if m in NO_DECK:
        return 0
    return {"tuning": 2, "clock": len(clk_run.f_clk_values(short)), "ota": len(benches.BENCHES),
            "pex_ota": len(benches.BENCHES), "noise": 1 + len(_noise_seeds(s, short)),
            "pex_noise": 1 + len(_noise_seeds(s, short))}.get(m, 1)


def job_decks(s, m: str, corner: dict, tag: str, short: bool, folders=None) -> list[tuple[str, int | None]]:
    """(deck path under build/, the deck's own seed or None) of every deck of one job."""
    out = []
    for bench, tmpl, f in (folders or run_folders(s, short))[m]:
        folder = tmpl.format(C=corner["name"], T=tag, **{k: x for k, x in f.items() if k != "seed"})
        out.append((f"bench/{bench}/{folder}/{bench}.spice", f.get("seed")))
    return out


def _namespace(tmpl: str, tag: str) -> str:
    """A folder template as a pattern with the job's tag fixed and every other field free: the
    folders that name this job in its measure's form, at any corner, f_CLK or seed."""
    parts = re.split(r"(\{\w+\})", tmpl)
    return "".join(re.escape(tag) if p == "{T}" else ".+" if re.fullmatch(r"\{\w+\}", p) else re.escape(p)
                   for p in parts)


def plan_run_decks(s, short: bool, root: Path = BUILD, char: Path | None = runner.CHAR):
    """The decks the plan's jobs left under root/bench/, each held against the spec's conditions
    for its job as check_plan holds a first deck. Returns (decks checked per measure, decks found
    per job, problems): a job's deck missing, a deck off its job's conditions or view, two decks
    of the plan in one folder, a deck in a folder that names a job of the plan (its measure's form
    with the job's tag, any corner, f_CLK or seed) that is none of the plan's decks, and with char
    (the runner's cache) a deck written after its job's result."""
    cond = spec_conditions(s)
    folders = run_folders(s, short)
    assert set(folders) == set(runner.MEASURES), \
        f"run_folders names {sorted(folders)}, the runner measures {sorted(runner.MEASURES)}"
    assert all(not folders[m] for m in NO_DECK)
    jobs = runner.plan(s, short)
    want: dict[str, tuple] = {}
    spaces = defaultdict(set)
    bad = []
    for job in jobs:
        m, corner, _, _, _, tag = job
        for rel, seed in job_decks(s, m, corner, tag, short, folders):
            if rel in want:
                bad.append(f"{rel}: the deck of {want[rel][0][0]} {want[rel][0][5]} and of {m} {tag}: "
                           "one overwrites the other")
            want[rel] = (job, seed)
        for bench, tmpl, _ in folders[m]:
            spaces[bench].add(_namespace(tmpl, tag))
    spaces = {b: re.compile("|".join(f"(?:{p})" for p in ps)) for b, ps in spaces.items()}
    for p in sorted((root / "bench").glob("*/*/*.spice")):
        rel = p.relative_to(root).as_posix()
        rx = spaces.get(p.parent.parent.name)
        if rel not in want and rx and rx.fullmatch(p.parent.name):
            bad.append(f"{rel}: in a run folder named for a job of the plan, yet no deck of the plan "
                       "(a deck at a wrong corner, f_CLK, seed or folder; or left by another run: "
                       "a fresh build/ has none)")
    n, found = Counter(), Counter()
    for rel, ((m, corner, _, _, _, tag), own_seed) in want.items():
        p = root / rel
        if not p.exists():
            bad.append(f"{m} {tag}: no deck {rel} (the job's result cached in build/char/ without its "
                       "decks, or the measure names its folders otherwise: see run_folders)")
            continue
        deck = p.read_text()
        base, lib, seed = expected(s, cond, m, tag, short)
        seed = seed if own_seed is None else own_seed
        bad += [f"{m} {tag} ({rel}): {b}" for b in check_deck(p.stem, deck, lib, base[1], base[2], seed)]
        incs = deck_conditions(deck)["include"]
        views = {Path(i).name for i in incs if Path(i).parent == lpex.OUT_DIR}
        # an extracted-view job's decks with cells simulate an extracted view (the R+C one for
        # rcx_); the noise runs' reference biquad includes no cell
        if (m.startswith(("pex_", "rcx_")) and bool(incs)) != bool(views) or \
                (m.startswith("rcx_") and views != {"welkin_biquad.rcx.sim.spice"}):
            bad.append(f"{m} {tag} ({rel}): includes extracted views {sorted(views)}")
        if char is not None:
            res = char / m / tag / "result.json"
            if not res.exists():
                bad.append(f"{m} {tag}: deck {rel} but no result {res}")
            elif p.stat().st_mtime > res.stat().st_mtime:
                bad.append(f"{m} {tag}: {rel} written after the job's result {res}: not the deck it ran")
        n[m] += 1
        found[(m, tag)] += 1
    for m, _, _, _, _, tag in jobs:
        if m not in NO_DECK and found[(m, tag)] < min_decks(s, m, short):
            bad.append(f"{m} {tag}: {found[(m, tag)]} deck(s) found, it renders at least "
                       f"{min_decks(s, m, short)}")
    return n, found, bad


def test_every_ci_plan_deck_follows_spec_conditions():
    """Every deck the CI plan's jobs ran, not only the first: the short characterisation (run by
    tests/test_characterisation.py, cached in build/char/) leaves each deck in its run folder under
    build/bench/; all of each job's decks are there, each at the job's conditions, and no other deck
    lies in a folder named for one of its jobs."""
    runner.characterise(short=True, quiet=True)
    s = specmod.load()
    n, found, bad = plan_run_decks(s, True)
    assert not bad, f"{len(bad)} problem(s) with the decks the CI plan ran:\n" + "\n".join(bad[:40])
    jobs = [j for j in runner.plan(s, True) if j[0] not in NO_DECK]
    assert set(found) == {(j[0], j[5]) for j in jobs}
    assert all(found[(j[0], j[5])] >= max(1, min_decks(s, j[0], True)) for j in jobs)
    assert n["tuning"] == 2 * sum(j[0] == "tuning" for j in jobs) > 0
    print(f"CI plan: {sum(n.values())} decks of {len(jobs)} jobs checked, per measure {dict(sorted(n.items()))}")


def full_plan_every_deck(capture, s, jobs) -> tuple[Counter, list[str]]:
    """Every deck of the given full-plan jobs, rendered by the job itself with the CI plan's runs
    at the typical corner (its deck of the same place in the job, the last one for further
    decks) standing in for ngspice: the decks, in order and in their folders, are those
    run_folders names for the job, each at the job's conditions (a noise run's seed its own)."""
    cond = spec_conditions(s)
    typ = s.corner(s.default("corner"))
    full, short = run_folders(s, False), run_folders(s, True)
    n, bad = Counter(), []
    for m, corner, sh, seed, suffix, tag in jobs:
        if m in NO_DECK:
            continue
        want = job_decks(s, m, corner, tag, False, full)
        ci_tag = "mc000" if tag.startswith("mc") else typ["name"]
        donors = [(BUILD / rel).parent for rel, _ in job_decks(s, m, typ, ci_tag, True, short)]
        got, _ = capture(m, corner, sh, seed, suffix, tag, stand_ins=donors)
        paths = [f"{folder}/{name}.spice" for name, _, folder in got]
        if paths != [rel for rel, _ in want]:
            bad.append(f"{m} {tag}: rendered {paths}, run_folders names {[rel for rel, _ in want]}"
                       + (f" (the job stopped: {capture.stopped_by})" if capture.stopped_by else ""))
            continue
        base, lib, job_seed = expected(s, cond, m, tag, False)
        for (name, deck, _), (rel, own_seed) in zip(got, want):
            sd = job_seed if own_seed is None else own_seed
            bad += [f"{m} {tag} ({rel}): {b}" for b in check_deck(name, deck, lib, base[1], base[2], sd)]
            n[m] += 1
    return n, bad


def test_every_full_plan_deck_follows_spec_conditions(capture):
    """Every deck of every job of the full plan, not only its first (test_full_plan_decks_...):
    the jobs run through all their decks on the CI plan's outputs (the short characterisation,
    cached in build/char/ and build/bench/), nothing simulated."""
    runner.characterise(short=True, quiet=True)
    s = specmod.load()
    jobs = runner.plan(s, False)
    n, bad = full_plan_every_deck(capture, s, jobs)
    assert not bad, f"{len(bad)} problem(s) with the full plan's decks:\n" + "\n".join(bad[:40])
    full = run_folders(s, False)
    want = sum(len(full[j[0]]) for j in jobs if j[0] not in NO_DECK)
    assert sum(n.values()) == want and n["tuning"] == 2 * sum(j[0] == "tuning" for j in jobs) > 0
    assert n["noise"] > sum(j[0] == "noise" for j in jobs) > 0
    print(f"full plan: {sum(n.values())} decks of {len(jobs)} jobs checked, per measure {dict(sorted(n.items()))}")


def test_every_full_plan_deck_check_rejects_a_planted_later_deck(capture, monkeypatch):
    """The second tuning end rendered at the typical corner whatever the job's corner: the first
    deck is right, the second is caught."""
    from welkin.biquadsim import block
    runner.characterise(short=True, quiet=True)
    s = specmod.load()
    typ = s.corner(s.default("corner"))
    job = next(j for j in runner.plan(s, False) if j[0] == "tuning" and j[1]["lib"] != typ["lib"])
    real = block.measure
    calls = []

    def planted(corner, *a, **k):
        calls.append(1)
        return real(corner if len(calls) == 1 else dict(typ, name=corner["name"]), *a, **k)
    monkeypatch.setattr(block, "measure", planted)
    n, bad = full_plan_every_deck(capture, s, [job])
    hi = job_decks(s, "tuning", job[1], job[5], False)[1][0]
    assert n["tuning"] == 2 and len(bad) >= 1 and all(hi in b for b in bad), bad


def _copy_plan_decks(s, root: Path) -> None:
    shutil.rmtree(root, ignore_errors=True)
    for m, corner, _, _, _, tag in runner.plan(s, True):
        for rel, _ in job_decks(s, m, corner, tag, True):
            (root / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(BUILD / rel, root / rel)


def test_every_deck_check_rejects_planted_decks():
    """The every-deck check on a copy of the CI plan's decks (build/tests/conditions/planted/): the
    copy passes; the second tuning end's deck at another short corner's conditions, that deck in
    the other corner's folder instead, a clock deck at an f_CLK the plan does not run, and a noise
    run's deck with another run's seed are each rejected, by that deck."""
    from welkin.clk import run as clk_run
    runner.characterise(short=True, quiet=True)
    s = specmod.load()
    root = OUT / "planted"
    _copy_plan_decks(s, root)
    n, _, bad = plan_run_decks(s, True, root, char=None)
    assert bad == [] and sum(n.values()) > 0
    tt = s.corner("tt")
    other = next(c for c in s.short_corners if all(c[k] != tt[k] for k in ("lib", "temperature", "vdd")))
    hi = job_decks(s, "tuning", tt, "tt", True)[1][0]
    head = ngspice.corner_header(tt["lib"], tt["temperature"], tt["vdd"])
    deck = (root / hi).read_text()
    assert deck.count(head) == 1
    moved = deck.replace(head, ngspice.corner_header(other["lib"], other["temperature"], other["vdd"]))
    # 1. the second end rendered at the other corner, in its own folder: section, .temp, supply
    (root / hi).write_text(moved)
    bad = plan_run_decks(s, True, root, char=None)[2]
    assert len(bad) == 3 and all(hi in b for b in bad), bad
    # 2. ... and in the other corner's folder: missing where the job writes it, unclaimed there
    away = job_decks(s, "tuning", other, "tt", True)[1][0]
    (root / away).parent.mkdir(parents=True)
    (root / hi).rename(root / away)
    bad = plan_run_decks(s, True, root, char=None)[2]
    assert len(bad) == 3 and any(f"no deck {hi}" in b for b in bad) and \
        any(b.startswith(away) for b in bad) and any("1 deck(s) found" in b for b in bad), bad
    (root / away).unlink()
    (root / hi).write_text(deck)
    assert plan_run_decks(s, True, root, char=None)[2] == []
    # 3. a clock deck at an f_CLK between two the plan runs
    f = sum(clk_run.f_clk_values(True)[:2]) / 2
    clk = job_decks(s, "clock", tt, "tt", True)[0][0]
    stray = clk.replace(f"_{clk_run.f_clk_values(True)[0] / 1e6:g}MHz/", f"_{f / 1e6:g}MHz/")
    assert stray != clk
    (root / stray).parent.mkdir(parents=True)
    shutil.copyfile(root / clk, root / stray)
    bad = plan_run_decks(s, True, root, char=None)[2]
    assert len(bad) == 1 and bad[0].startswith(stray), bad
    shutil.rmtree((root / stray).parent)
    # 4. a noise run's deck carrying the next run's seed
    (run0, seed0), (_, seed1) = job_decks(s, "noise", tt, "tt", True)[1:3]
    nd = (root / run0).read_text()
    assert nd.count(f".option seed={seed0}\n") == 1
    (root / run0).write_text(nd.replace(f".option seed={seed0}\n", f".option seed={seed1}\n"))
    bad = plan_run_decks(s, True, root, char=None)[2]
    assert len(bad) == 1 and run0 in bad[0] and ".option seed" in bad[0], bad
    print(f"{sum(n.values())} copied decks pass; 4 planted decks rejected")


# ---------------------------------------------------------------- extraction settings

EXTRACT_KEYS = ("cthresh_ff", "rthresh_ohm", "coupling", "extresist_tolerance")


def written_settings(commands: list[str]) -> dict[str, dict]:
    """{file written: the settings in force when Magic wrote it}, following the commands that set
    them; None: left at Magic's default (Magic 8.3: `ext2spice lvs` sets both thresholds infinite
    and hierarchy on)."""
    st: dict = {"coupling": None, "resistance": None, "extresist_ran": None, "extresist": False,
                "cthresh_ff": None, "rthresh_ohm": None, "flat": False}
    out = {}
    for c in commands:
        w = c.split()
        if w[:1] == ["extract"] and len(w) == 3 and w[1] in ("do", "no"):
            st[w[2]] = w[1] == "do"
        elif w[:2] == ["extresist", "tolerance"]:
            st["tolerance"] = float(w[2])
        elif w[:2] == ["extresist", "all"]:
            st["extresist_ran"] = st.get("tolerance")
        elif w[:2] == ["ext2spice", "extresist"]:
            st["extresist"] = w[2] == "on"
        elif w[:2] == ["ext2spice", "cthresh"]:
            st["cthresh_ff"] = float(w[2])
        elif w[:2] == ["ext2spice", "rthresh"]:
            st["rthresh_ohm"] = float(w[2])
        elif w[:2] == ["ext2spice", "hierarchy"]:
            st["flat"] = w[2] == "off"
        elif w[:2] == ["ext2spice", "lvs"]:
            st.update(cthresh_ff=math.inf, rthresh_ohm=math.inf, flat=False)
        elif w[:2] == ["ext2spice", "-p"] and "-o" in w:
            got = {k: st[k] for k in ("cthresh_ff", "rthresh_ohm", "coupling")}
            if st["extresist"]:
                got["extresist_tolerance"] = st["extresist_ran"] if st["resistance"] else None
            out[w[w.index("-o") + 1]] = dict(got, flat=st["flat"])
    return out


def settings_mismatch(got: dict, want: dict) -> list[str]:
    """The keys of a view's spec settings (want) that got differs in; got holds the R+C key
    exactly when want does, and the view is written flat."""
    keys = [k for k in EXTRACT_KEYS if k in want or k in got]
    bad = [k for k in keys if k not in got or k not in want or got[k] != want[k]]
    return bad + ([] if got.get("flat") else ["flat"])


def reduce_mismatch(kw: dict, red: dict) -> list[str]:
    """The reduce settings of the spec (red) that reduce()'s keywords kw differ from."""
    want = {"r_short": float(red["r_short_ohm"]), "series": bool(red["series"]),
            "short_nets": tuple(red["short_nets"]), "c_lump": float(red["c_lump_ff"]) * 1e-15}
    return [k for k in set(want) | set(kw) if want.get(k, "absent") != kw.get(k, "absent")]


def _want(view: str) -> dict:
    return {k: v for k, v in specmod.load().raw["extraction"][view].items() if k in EXTRACT_KEYS}


def _planted(d: dict, key: str) -> dict:
    p = copy.deepcopy(d)
    p[key] = (not p[key]) if isinstance(p[key], bool) else p[key] + 1
    return p


@pytest.mark.parametrize("view", ["cx", "rcx"])
def test_extraction_commands_hold_spec_settings(view):
    raw = specmod.load().raw["extraction"][view]
    want = _want(view)
    assert want.keys() == (set(EXTRACT_KEYS) - ({"extresist_tolerance"} if view == "cx" else set()))
    got = written_settings(lpex.extraction_commands(view, "cellx", "o.spice"))
    assert list(got) == ["o.spice"]
    assert settings_mismatch(got["o.spice"], want) == []
    # a planted setting in a copy of the spec's entry: a different command list, rejected by key
    planted = dict(copy.deepcopy(raw), cthresh_ff=1)
    cmds = lpex.extraction_commands(view, "cellx", "o.spice", planted)
    assert cmds != lpex.extraction_commands(view, "cellx", "o.spice")
    assert settings_mismatch(written_settings(cmds)["o.spice"], want) == ["cthresh_ff"]
    for k in want:
        bad = written_settings(lpex.extraction_commands(view, "cellx", "o.spice", _planted(raw, k)))
        assert settings_mismatch(bad["o.spice"], want) == [k]
    print(f"{view}: {len(want)} settings held, {len(want) + 1} planted ones rejected")


def test_every_extraction_script_holds_spec_settings(monkeypatch):
    """The scripts pex.extract, pex.extract_cell and tests/faults._extract_cx hand Magic (captured,
    Magic not run): each netlist written with its view's spec settings."""
    import faults
    scripts = []

    def fake_magic(script, cwd):
        cmds = script.splitlines()
        scripts.append(cmds)
        for f in written_settings(cmds):
            (Path(cwd) / f).write_text("* stand-in\n")
        return ""
    d = OUT / "extract"
    shutil.rmtree(d, ignore_errors=True)
    (d / "copy").mkdir(parents=True)
    monkeypatch.setattr(lpex, "OUT_DIR", d)
    monkeypatch.setattr(top, "magic_on_build", fake_magic)
    monkeypatch.setattr(faults, "run_magic", fake_magic)
    lpex.extract(rc=True)
    lpex.extract_cell("welkin_ota")
    faults._extract_cx(d / "copy")
    assert len(scripts) == 3
    views = {lpex.VIEWS["cx"]: "cx", lpex.VIEWS["rcx"]: "rcx", "welkin_ota.mag.cx.spice": "cx"}
    n = 0
    for cmds in scripts:
        for f, got in written_settings(cmds).items():
            if f == lpex.VIEWS["lvs"]:
                continue
            assert settings_mismatch(got, _want(views[f])) == [], (f, got)
            n += 1
    assert n == 4          # extract: cx and rcx; extract_cell: cx; _extract_cx: cx
    print(f"{n} extracted netlists' scripts hold the spec's settings")


def test_rc_reduction_uses_spec_settings(monkeypatch):
    red = specmod.load().raw["extraction"]["rcx"]["reduce"]
    assert reduce_mismatch(rc_reduce.SIM, red) == []
    assert reduce_mismatch(rc_reduce.sim_settings(red), red) == []
    calls = []
    monkeypatch.setattr(rc_reduce, "reduce", lambda text, **kw: (calls.append(kw), (text, {}))[1])
    d = OUT / "reduce"
    d.mkdir(parents=True, exist_ok=True)
    (d / "in.spice").write_text("* stand-in\n")
    rc_reduce.write_reduced(d / "in.spice", d / "out.spice")
    assert len(calls) == 1 and reduce_mismatch(calls[0], red) == []
    # each setting planted wrong in a copy of the spec's entry: rejected under its reduce() name
    planted = {"r_short_ohm": ("r_short", red["r_short_ohm"] + 1), "series": ("series", not red["series"]),
               "short_nets": ("short_nets", list(red["short_nets"])[:-1]),
               "c_lump_ff": ("c_lump", red["c_lump_ff"] + 1)}
    assert planted.keys() == red.keys()
    for k, (kw, v) in planted.items():
        assert reduce_mismatch(rc_reduce.sim_settings({**red, k: v}), red) == [kw]
