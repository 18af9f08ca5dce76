"""Parasitic extraction of the whole block (welkin_biquad) into build/layout/pex/.

    python -m welkin.layout.pex          (extract the one build, LVS the extracted views)

Reads the one layout build, build/layout/top/ (`make layout`; built by welkin.layout.top.build
when missing, never rebuilt here), and writes into build/layout/pex/:
  welkin_biquad.mag.lvs.spice  ext2spice lvs (hierarchical, no parasitics): the LVS view
  welkin_biquad.mag.cx.spice   flat, C-only: every extracted cap to substrate/coupling
  welkin_biquad.mag.rcx.spice  flat, R+C (extresist all; extresist on)
Every threshold of each view (cthresh, rthresh, coupling, extresist tolerance) is the spec file's
`extraction` entry (extraction_commands).
The parasitic views are LVS-checked too: parasitic C/R elements are removed in Python (strip_parasitics:
every C line; every R line whose nodes are merged back into one net, i.e. the split node names
"net.n" of extresist folded onto their net) and netgen compares the rest with the schematic LVS
netlist of welkin.layout.top.schematic. So "matches" means the same devices, sizes and nets as the
LVS view, and the parasitic netlist only adds C and R.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from welkin.layout import top
from welkin.paths import ROOT

OUT_DIR = ROOT / "build" / "layout" / "pex"
CELL = top.CELL
VIEWS = {"lvs": f"{CELL}.mag.lvs.spice", "cx": f"{CELL}.mag.cx.spice", "rcx": f"{CELL}.mag.rcx.spice"}


def extraction_commands(view: str, cell: str, out_name: str, settings: dict | None = None) -> list[str]:
    """The Magic commands that extract `cell` flat and write its `view` netlist ('cx' C-only,
    'rcx' R+C) to out_name under the extraction path ext, every threshold from the view's
    settings (spec extraction.<view>, read here unless given). Magic's units: `ext2spice cthresh`
    in fF (Magic 8.3: default 2.0; cthresh 1 dropped every capacitor below 1 fF of the block),
    `ext2spice rthresh` in ohms (default infinite)."""
    if settings is None:
        from welkin import spec as specmod
        settings = specmod.load().extraction(view)
    rc = view == "rcx"
    s = [f"load {cell}", "select top cell", "extract path ext", "extract do capacitance",
         f"extract {'do' if settings['coupling'] else 'no'} coupling",
         f"extract {'do' if rc else 'no'} resistance", "extract all"]
    if rc:
        s += [f"extresist tolerance {float(settings['extresist_tolerance']):g}", "extresist all"]
    # flat: hierarchy off so each net carries one name (top port or cell path)
    return s + ["ext2spice format ngspice", "ext2spice hierarchy off", "ext2spice subcircuit top on",
                f"ext2spice extresist {'on' if rc else 'off'}",
                f"ext2spice cthresh {float(settings['cthresh_ff']):g}",
                f"ext2spice rthresh {float(settings['rthresh_ohm']):g}", f"ext2spice -p ext -o {out_name}"]


def extract(rc: bool = True) -> dict[str, Path]:
    """Write the extracted views of the one build into OUT_DIR; {view: path}."""
    out = OUT_DIR
    for v in VIEWS.values():
        (out / v).unlink(missing_ok=True)
    # the LVS view from the C-only view's .ext files (`ext2spice lvs` sets its own settings)
    s = extraction_commands("cx", CELL, VIEWS["cx"]) + ["ext2spice lvs",
                                                         f"ext2spice -p ext -o {VIEWS['lvs']}"]
    if rc:
        s += extraction_commands("rcx", CELL, VIEWS["rcx"])
    top.magic_on_build("\n".join(s), out)
    res = {k: out / v for k, v in VIEWS.items() if (out / v).exists()}
    missing = set(VIEWS) - set(res) - (set() if rc else {"rcx"})
    if missing:
        raise RuntimeError(f"extraction wrote no {sorted(missing)} in {out}")
    return res


def extract_cell(cell: str) -> Path:
    """Flat C-only extraction of one leaf cell of the one build (e.g. welkin_ota) on its own:
    OUT_DIR/<cell>.mag.cx.spice."""
    out = OUT_DIR
    dst = out / f"{cell}.mag.cx.spice"
    dst.unlink(missing_ok=True)
    top.magic_on_build("\n".join(extraction_commands("cx", cell, dst.name)), out)
    if not dst.exists():
        raise RuntimeError(f"extraction wrote no {dst}")
    return dst


def with_port_order(src: Path, dst: Path, cell: str, pins: list[str]) -> Path:
    """src with its .subckt line in the schematic's port order, so a bench instantiates the
    extracted cell in place of the schematic one (internal nets keep their labels: xota.cmfb)."""
    text = "\n".join(_lines(Path(src).read_text()))
    have = ports(src, cell)
    if sorted(have) != sorted(pins):
        raise ValueError(f"{src}: ports {have} != {pins}")
    text = re.sub(rf"^\.subckt {cell}\s+.*$", f".subckt {cell} {' '.join(pins)}", text, count=1,
                  flags=re.M | re.I)
    tmp = Path(f"{dst}.{os.getpid()}.tmp")
    tmp.write_text(text + "\n")
    os.replace(tmp, dst)
    return Path(dst)


def _lines(text: str) -> list[str]:
    return text.replace("\n+", " ").splitlines()


def strip_parasitics(src: Path, dst: Path) -> dict:
    """Copy src without parasitic C and R (extresist's split nodes "net.N" folded back onto "net").
    Returns counts {"c": removed caps, "r": removed resistors, "c_total_f": sum of removed C}."""
    lines = _lines(Path(src).read_text())
    # R elements of extresist connect net and net.N (or two net.N): union-find the names
    parent: dict[str, str] = {}

    def find(a):
        while parent.get(a, a) != a:
            a = parent[a]
        return a

    rs = [l.split() for l in lines if re.match(r"^R", l)]
    for f in rs:
        a, b = find(f[1]), find(f[2])
        if a != b:
            # keep the shorter (unsplit) name as the representative
            keep, drop = sorted((a, b), key=lambda n: (n.count("."), len(n)))
            parent[drop] = keep
    out, n_c, c_tot = [], 0, 0.0
    for l in lines:
        f = l.split()
        if f and re.match(r"^C", f[0]):
            n_c += 1
            c_tot += _value(f[3])
            continue
        if f and re.match(r"^R", f[0]):
            continue
        if f and f[0][0] in "Xx" and parent:
            # nets only (keep model and k=v params)
            f = [find(t) if (0 < i and "=" not in t) else t for i, t in enumerate(f)]
            l = " ".join(f)
        out.append(l)
    Path(dst).write_text("\n".join(out) + "\n")
    return {"c": n_c, "r": len(rs), "c_total_f": c_tot}


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}


def _value(s: str) -> float:
    m = re.match(r"^([-+\d.eE]+)([a-zA-Z]*)", s)
    v = float(m.group(1))
    suf = m.group(2).lower()
    return v * (_SCALE.get(suf[:1], 1.0) if suf and not suf.startswith("meg") else (1e6 if suf else 1))


def lvs_views(views: dict[str, Path], out: Path = OUT_DIR) -> dict[str, dict]:
    """netgen on every view against the schematic LVS netlist; parasitic views after stripping."""
    from welkin.layout.lvs import run_netgen
    out = Path(out).resolve()
    sch = top.schematic(out)
    res = {}
    for k, p in views.items():
        lay = p
        if k != "lvs":
            lay = out / f"{CELL}.{k}.stripped.spice"
            stats = strip_parasitics(p, lay)
        r = run_netgen(lay, sch, CELL, out / f"{CELL}.{k}.lvs.txt")
        if k != "lvs":
            r.update(stripped=stats)
        res[k] = r
    return res


def ports(spice: Path, cell: str = CELL) -> list[str]:
    text = "\n".join(_lines(Path(spice).read_text()))
    m = re.search(rf"^\.subckt {cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{spice}: no .subckt {cell}")
    return m.group(1).split()


def merge_parallel(lines: list[str]) -> list[str]:
    """Devices that are the same instance line but for their name (same nodes, model, sizes: the
    fingers and units the layout draws one by one) as one instance with mult=N m=N: m multiplies,
    mult divides the kit's mismatch as N devices drawn apart would spread. It cut the extracted
    block's device count from 621 to 263."""
    seen: dict[tuple, list] = {}
    out = []
    for ln in lines:
        t = ln.split()
        if t and t[0][:1] in "Xx" and "sky130_fd_pr__" in ln and not any(w.lower().startswith("m=") for w in t):
            key = tuple(t[1:])
            if key in seen:
                seen[key][1] += 1
                continue
            seen[key] = [len(out), 1]
        out.append(ln)
    for key, (i, n) in seen.items():
        if n > 1:
            out[i] = f"{out[i]} mult={n} m={n}"
    return out


def sim_netlist(view: Path, out: Path, pins: list[str]) -> Path:
    """The extracted view as a netlist the bench can include: its subckt renamed, wrapped in a
    welkin_biquad subckt with the bench's pin order (Magic orders ports as it finds them),
    parallel devices merged (merge_parallel)."""
    text = "\n".join(merge_parallel(_lines(Path(view).read_text())))
    have = ports(view)
    if sorted(have) != sorted(pins):
        raise ValueError(f"{view}: ports {have} != {pins}")
    inner = f"{CELL}_pex"
    text = re.sub(rf"^(\.subckt\s+){CELL}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M | re.I)
    wrap = (f"\n* wrapper: the bench's pin order\n.subckt {CELL} {' '.join(pins)}\n"
            f"Xpex {' '.join(have)} {inner}\n.ends {CELL}\n")
    tmp = Path(f"{out}.{os.getpid()}.tmp")      # parallel runner jobs may write it at once
    tmp.write_text(text + wrap)
    os.replace(tmp, out)
    return Path(out)


def main() -> int:
    import time
    t0 = time.time()
    views = extract()
    t1 = time.time()
    res = lvs_views(views)
    ok = True
    for k, r in res.items():
        print(f"{k}: {views[k].name}: LVS {'pass' if r['pass'] else 'FAIL'}: {r['final']}"
              f"{' stripped ' + str(r['stripped']) if 'stripped' in r else ''}")
        ok &= r["pass"]
    print(f"extraction {t1 - t0:.1f} s, LVS {time.time() - t1:.1f} s")
    return 0 if ok else 1



# ---- capacitor ratios from the extracted layout ------------------------------------------------

MIM = "sky130_fd_pr__cap_mim_m3_1"


def branch_caps(spice: Path) -> dict:
    """Sum of MiM W*L*m (um2) per role, found from terminals in a flat extracted netlist (not from
    names or the design file). Transmission gates (an nfet and a pfet on the same channel nets)
    give a switch graph; a branch cap has both plates switched to vcm, its left (bottom) plate's
    other switch goes to its source, its right (top) plate's to a summing node. An integrating cap
    has its top on a summing node and its bottom unswitched (an OTA output). Integrator 1 is the one
    whose integrating cap ends on the block outputs outp/outn (the bandpass output).
    Returns {"c_in": [p-half, n-half], ..., "unclassified": [(top, bot, area)]}."""
    devs = [l.split() for l in _lines(Path(spice).read_text()) if l[:1] in "Xx"]
    kv = lambda f: {k.lower(): float(v) for k, v in (t.split("=", 1) for t in f if "=" in t)}  # noqa: E731
    chan: dict[frozenset, set] = {}
    caps, lines_of = [], {}
    for f in devs:
        model = next((t for t in f[1:] if t.startswith("sky130_fd_pr__")), None)
        if model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            chan.setdefault(frozenset((f[1], f[3])), set()).add(model[14])
        elif model == MIM:
            p = kv(f)
            caps.append((f[1], f[2], p["w"] * p["l"] * p.get("m", 1) * p.get("mult", 1)))
            lines_of.setdefault((f[1], f[2]), []).append(" ".join(f))
    sw: dict[str, set] = {}
    for pair, kinds in chan.items():
        if kinds == {"n", "p"} and len(pair) == 2:
            a, b = tuple(pair)
            sw.setdefault(a, set()).add(b)
            sw.setdefault(b, set()).add(a)
    other = lambda n: [x for x in sw.get(n, ()) if x != "vcm"]  # noqa: E731
    branches, rest = [], []
    for top_, bot, a in caps:
        if "vcm" in sw.get(top_, ()) and "vcm" in sw.get(bot, ()) and len(other(top_)) == 1 \
                and len(other(bot)) == 1:
            branches.append((other(bot)[0], other(top_)[0], a, (top_, bot)))  # (source, summing node)
        else:
            rest.append((top_, bot, a))
    summing = {b[1] for b in branches}
    integ = [(t, b, a) for t, b, a in rest if t in summing and b not in sw.get(t, ())]
    int_out: dict[str, set] = {}                                    # summing node -> OTA outputs
    for t, b, _ in integ:
        int_out.setdefault(t, set()).add(b)
    s1 = {s for s, outs in int_out.items() if outs & {"outp", "outn"}}
    v2 = {o for s, outs in int_out.items() if s not in s1 for o in outs}
    roles = [("c_a" if t in s1 else "c_b", t, a, (t, b)) for t, b, a in integ]
    for src, s, a, key in branches:
        role = ("c_12" if s not in s1 else "c_in" if src in ("inp", "inn") else
                "c_q" if src in ("outp", "outn") else "c_21" if src in v2 else "unknown")
        roles.append((role, s, a, key))
    area: dict[tuple, float] = {}
    out: dict = {"lines": {}, "branches": {}}
    for src, s, _, (top_, bot) in branches:
        out["branches"][(top_, bot)] = (src, s)
    for role, s, a, key in roles:
        area[(role, s)] = area.get((role, s), 0.0) + a
        out["lines"].setdefault(role, set()).update(lines_of[key])
    for (role, s), a in sorted(area.items()):
        out.setdefault(role, []).append(a)
    out["unclassified"] = [c for c in rest if c not in integ]
    out["summing_nodes"] = {"int1": sorted(s1), "int2": sorted(summing - s1)}
    return out


def units_from_layout(spice: Path) -> dict:
    """Capacitor ratios for welkin.analysis.biquad.h_bp: each role's area over one unit's (the
    smallest branch cap's area per MiM); halves averaged. Same-size units: C ratio = area ratio
    (area and perimeter terms scale together)."""
    bc = branch_caps(spice)
    roles = ("c_in", "c_q", "c_21", "c_a", "c_12", "c_b")
    missing = [r for r in roles if len(bc.get(r, [])) != 2]
    if missing or "unknown" in bc:
        raise ValueError(f"{spice}: roles not found as two halves: {missing} {bc.get('unknown')}")
    unit = min(bc["c_in"] + bc["c_q"])
    return {r: sum(bc[r]) / 2 / unit for r in roles}


def parasitic_caps(spice: Path) -> dict[frozenset, float]:
    """Extracted parasitic C (F) per unordered net pair of a flat C-only netlist."""
    out: dict[frozenset, float] = {}
    for l in _lines(Path(spice).read_text()):
        f = l.split()
        if f and f[0][:1] in "Cc":
            k = frozenset(f[1:3])
            out[k] = out.get(k, 0.0) + _value(f[3])
    return out


def effective_units(spice: Path) -> tuple[dict, dict]:
    """Capacitor values in units for welkin.analysis.biquad.h_bp, all read from the extraction.
    Each branch is a charge path from a source (inp/inn, outp/outn, v2p/v2n) into a summing node:
    - its MiM (kit model, extracted W and L) plus the parasitic C between its own two plates;
    - C from its top plate (at vcm while it samples, on the summing node while it dumps) to the
      bottom plate of another branch, which holds that branch's source while it samples and vcm
      while it dumps: the same charge path from that source (same phases; negative sign from a
      branch of the other phase, c_12 for integrator 1's branches);
    an integrating capacitor: its MiM plus the C between its own plates, less the C from its summing
    node to the opposite output (a negative integrating capacitance). Couplings to quiet nodes, and
    from summing nodes to bottom plates (back at vcm when the outputs are sampled), carry no net
    charge per period and are left out. Differential values: (C from the same-polarity source minus
    C from the opposite one), halves averaged; the unit is the c_in/c_q halves' MiM alone, so a
    common fringe per unit shows as every value above its count.
    Returns ({role: units}, {"unit_f": ..., "fringe_ff_per_unit": {role: ...}, "coupled_ff": ...})."""
    from welkin.analysis.kitdata import mim_cap
    par = parasitic_caps(spice)
    bc = branch_caps(spice)
    mim, pairs = {}, {}
    for role, ls in bc["lines"].items():
        for l in ls:
            f = l.split()
            kv = {k.lower(): float(v) for k, v in (t.split("=", 1) for t in f if "=" in t)}
            m = kv.get("m", 1) * kv.get("mult", 1)
            key = tuple(f[1:3])
            mim[key] = mim.get(key, 0.0) + m * mim_cap(kv["w"], kv["l"])
            pairs.setdefault(role, set()).add(key)
    C = lambda a, b: par.get(frozenset((a, b)), 0.0)  # noqa: E731
    br = bc["branches"]                      # (top, bot) -> (source, summing node)
    int1 = set(bc["summing_nodes"]["int1"])
    phase = {k: (s in int1) for k, (_, s) in br.items()}   # integrator 1's branches share phases
    # charge path (source, summing node) -> capacitance
    path: dict[tuple, float] = {}
    coupled = 0.0
    for (t, b), (src, s) in br.items():
        path[(src, s)] = path.get((src, s), 0.0) + mim[(t, b)] + C(t, b)
        for (t2, b2), (src2, _) in br.items():
            if (t2, b2) != (t, b) and C(t, b2):
                sign = 1.0 if phase[(t2, b2)] == phase[(t, b)] else -1.0
                path[(src2, s)] = path.get((src2, s), 0.0) + sign * C(t, b2)
                coupled += C(t, b2)
    roles = ("c_in", "c_q", "c_21", "c_a", "c_12", "c_b")
    unit = sum(mim[k] for r in ("c_in", "c_q") for k in pairs[r]) / 4
    eff, fringe = {}, {}
    for role in ("c_in", "c_q", "c_21", "c_12"):
        tot = 0.0
        for t, b in pairs[role]:
            src, s = br[(t, b)]
            other = next(x for (t2, b2), (x, s2) in br.items() if (t2, b2) in pairs[role] and x != src)
            tot += path.get((src, s), 0.0) - path.get((other, s), 0.0)
        eff[role] = tot / 2 / unit
    for role in ("c_a", "c_b"):
        tot = 0.0
        for t, b in pairs[role]:
            other = next(b2 for t2, b2 in pairs[role] if b2 != b)
            tot += mim[(t, b)] + C(t, b) - C(t, other)
        eff[role] = tot / 2 / unit
    for role in roles:
        m = sum(mim[k] for k in pairs[role])
        fringe[role] = sum(C(*k) for k in pairs[role]) / (m / unit) * 1e15
    return eff, {"unit_f": unit, "fringe_ff_per_unit": fringe, "coupled_ff": coupled * 1e15}


# Open figure pex_vs_schematic_gap (spec/open_figures.yaml): extracted minus schematic within f0
# 0.2 %, Q 1 %, centre gain 0.1 dB. ratio_gap is the fast check of the layout's share of it.
GAP_LIMITS = {"f0_pct": 0.2, "q_pct": 1.0, "gain_db": 0.1}


def ratio_gap(spice: Path) -> dict:
    """f0 (%), Q (%) and centre gain (dB) of H(z) from the extracted capacitors (effective_units)
    minus those from the design file's unit counts (what the schematic carries). Predicts the
    simulated extracted-minus-schematic gap within ~0.05 %, ~1 % and ~0.09 dB
    (docs/layout_notes.md)."""
    import math

    import yaml

    from welkin.analysis.biquad import f0_q_gain
    from welkin.layout.caparray import DESIGN_FILE
    d = yaml.safe_load(Path(DESIGN_FILE).read_text())
    f_e, q_e, g_e = f0_q_gain(effective_units(spice)[0], d["f_clk_hz"])
    f_s, q_s, g_s = f0_q_gain({k: float(v) for k, v in d["caps"].items()}, d["f_clk_hz"])
    return {"f0_pct": float(100 * (f_e / f_s - 1)), "q_pct": float(100 * (q_e / q_s - 1)),
            "gain_db": float(20 * math.log10(g_e / g_s))}


def gap_failures(gap: dict, limits: dict = GAP_LIMITS) -> list[str]:
    """The figures of limits whose gap (ratio_gap's, or welkin.biquadsim.pex.schematic_gap's) is
    outside it either way; at the limit passes; a figure missing or not a number fails."""
    return [k for k, lim in limits.items() if not abs(gap.get(k, float("nan"))) <= lim]


def plant_extra_unit(src: Path, dst: Path, role: str = "c_q") -> Path:
    """A copy of an extracted netlist with one more MiM unit in each half of `role` (a layout
    fault: the array with a unit too many), for the planted-fault tests."""
    bc = branch_caps(src)
    lines = _lines(Path(src).read_text())
    seen, out = set(), []
    for l in lines:
        out.append(l)
        if " ".join(l.split()) in bc["lines"][role]:
            key = tuple(l.split()[1:3])
            if key not in seen:            # one extra unit per half (per net pair)
                seen.add(key)
                f = l.split()
                out.append(" ".join([f[0] + "_planted"] + f[1:]))
    Path(dst).write_text("\n".join(out) + "\n")
    return Path(dst)


if __name__ == "__main__":
    raise SystemExit(main())
