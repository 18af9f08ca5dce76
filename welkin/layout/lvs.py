"""LVS of transistor-level cells: schematic side rendered flat from netlist/<cell>.spice, layout
side extracted by Magic, compared by netgen with the kit's setup.

The schematic netlist is flattened to kit devices with every .param expression evaluated (design
parameters from welkin.netlist.design_params(), subckt defaults, instance overrides), written to
build/netlist/<cell>.lvs.spice. cells.py uses the same flattening for the layout generator, so
layout and LVS netlist take each size from one evaluation. netgen's exit code is 0 on mismatch:
the report is parsed by the pure lvs_passed (pass = a last final result "Circuits match uniquely."
and no property error, pin mismatch or "do not match" anywhere; tests/test_gates_layout.py holds it
against netgen reports in tests/cases/netgen_*.txt).
"""
from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

from welkin import kit
from welkin.netlist import ROOT, design_params

NETLIST_DIR = ROOT / "netlist"
NET_OUT = ROOT / "build" / "netlist"
KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
KIT_CAPS = ("sky130_fd_pr__cap_mim_m3_1",)
_FUNCS = {k: getattr(math, k) for k in ("sqrt", "exp", "log", "log10", "ceil", "floor")}
_FUNCS.update(max=max, min=min, abs=abs, pow=pow)


def _eval(v: str, env: dict) -> float:
    v = v.strip()
    if v.startswith("{") and v.endswith("}"):
        v = v[1:-1]
    try:
        return float(v)
    except ValueError:
        return float(eval(v, {"__builtins__": {}}, {**_FUNCS, **env}))  # noqa: S307 (our netlists)


def _kv(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    pos = [t for t in tokens if "=" not in t]
    kv = dict(t.split("=", 1) for t in tokens if "=" in t)
    return pos, {k.lower(): v for k, v in kv.items()}


def parse_subckts(text: str) -> dict[str, dict]:
    """{name: {"pins": [...], "defaults": {k: str}, "body": [lines]}} (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    subs, cur = {}, None
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        # params in braces may hold spaces: join "{a - b}" into one token
        toks = re.findall(r"\S+=\{[^}]*\}|\{[^}]*\}|\S+", s)
        low = toks[0].lower()
        if low == ".subckt":
            pos, kv = _kv(toks[2:])
            cur = subs[toks[1]] = {"pins": pos, "defaults": kv, "body": []}
        elif low == ".ends":
            cur = None
        elif cur is not None:
            cur["body"].append(toks)
    return subs


def flatten(cell: str, netlist: Path | None = None, params: dict | None = None) -> dict:
    """Flat kit devices of `cell`: {"pins": [...], "devices": [{name, model, d, g, s, b, w, l, m}],
    "caps": [{name, model, a, b, w, l, m, mult}]}. Internal nets are named by instance path (xs1/n)."""
    # netlist: one file, or a folder of cell files (by default netlist/: a cell may instantiate
    # cells of other files, the block its leaves)
    src = Path(netlist or NETLIST_DIR)
    files = sorted(src.glob("*.spice")) if src.is_dir() else [src]
    subs = parse_subckts("\n".join(f.read_text() for f in files))
    base = dict(design_params() if params is None else params)
    devices: list[dict] = []
    caps: list[dict] = []

    def walk(name, conn, env, path):
        sub = subs[name]
        env = dict(env)
        for k, v in sub["defaults"].items():
            env.setdefault(k, _eval(v, env))
        for toks in sub["body"]:
            if toks[0].lower() == ".param":
                for k, v in _kv(toks[1:])[1].items():
                    env[k] = _eval(v, env)
        net = lambda n: conn.get(n, f"{path}{n}")  # noqa: E731
        for toks in sub["body"]:
            if not toks[0].lower().startswith("x"):
                continue
            pos, kv = _kv(toks[1:])
            model, nodes = pos[-1], [net(n) for n in pos[:-1]]
            vals = {k: _eval(v, env) for k, v in kv.items()}
            if model in KIT_DEVICES:
                d, g, s, b = nodes
                devices.append({"name": f"{path}{toks[0]}".lower().replace("/", "_"), "model": model,
                                "d": d, "g": g, "s": s, "b": b, "w": vals["w"], "l": vals["l"],
                                "m": int(vals.get("m", 1))})
            elif model in KIT_CAPS:
                caps.append({"name": f"{path}{toks[0]}".lower().replace("/", "_"), "model": model,
                             "a": nodes[0], "b": nodes[1], "w": vals["w"], "l": vals["l"],
                             "m": int(vals.get("m", 1)), "mult": int(vals.get("mult", 1))})
            elif model in subs:
                child = {**base, **{k: v for k, v in env.items()}}
                # instance parameters override the child's defaults only
                for k in subs[model]["defaults"]:
                    child.pop(k, None)
                child.update(vals)
                walk(model, dict(zip(subs[model]["pins"], nodes)), child, f"{path}{toks[0].lower()}/")
            else:
                raise ValueError(f"{cell}: unknown model {model} in {toks[0]}")

    walk(cell, {p: p for p in subs[cell]["pins"]}, base, "")
    return {"pins": subs[cell]["pins"], "devices": devices, "caps": caps}


def write_lvs_netlist(cell: str, out_dir: Path = NET_OUT, flat: dict | None = None) -> Path:
    flat = flat or flatten(cell)
    lines = [f"* {cell}: flat LVS netlist rendered by welkin.layout.lvs from netlist/{cell}.spice",
             f".subckt {cell} {' '.join(flat['pins'])}"]
    for i, d in enumerate(flat["devices"]):
        m = f" m={d['m']}" if d["m"] != 1 else ""
        lines.append(f"XM{i} {d['d'].replace('/', '_')} {d['g'].replace('/', '_')} "
                     f"{d['s'].replace('/', '_')} {d['b'].replace('/', '_')} {d['model']} "
                     f"W={d['w']:.6g} L={d['l']:.6g}{m}")
    lines += [f".ends {cell}", ".end"]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    p = out_dir / f"{cell}.lvs.spice"
    p.write_text("\n".join(lines) + "\n")
    return p


def lvs_passed(text: str) -> tuple[bool, str]:
    """Pure verdict on a netgen (1.5) LVS report, with netgen's stdout appended (run_netgen):
    (passed, reason). Pass only when the last "Final result:" reads "Circuits match uniquely." and
    nothing else in the text contradicts it:
    - "Netlists do not match" anywhere (a subcell or the top) fails;
    - pin matching: "failed pin matching" (the top's final result) or a "**Mismatch**" row in a
      pin table fails, even where the netlists match: pins matter to the user of the block;
    - a property error anywhere fails: a size error inside a subcell shows only as "Netlists match
      uniquely with property errors." there and "The following cells had property errors:" after
      a last "Final result: Circuits match uniquely."."""
    final = re.findall(r"Final result:\s*(.*)", text)
    last = final[-1].strip() if final else ""
    if not final:
        return False, "no final result (netgen did not finish)"
    if re.search(r"Netlists do not match", text):
        return False, f"netlists do not match (final result: {last})"
    if "failed pin matching" in text or "**Mismatch**" in text:
        return False, f"pin matching failed (final result: {last})"
    m = re.search(r"following cells had property errors:\s*\n((?:[ \t]+\S+[ \t]*\n?)+)", text)
    if m or re.search(r"property error", text, re.I):
        cells = " ".join(m.group(1).split()) if m else "?"
        return False, f"property errors (cells: {cells}; final result: {last})"
    if last != "Circuits match uniquely.":
        return False, f"final result: {last}"
    return True, last


def parse_report(text: str) -> dict:
    """{"pass", "reason", "final", "property_errors", "mismatch"} of a netgen report (lvs_passed
    decides "pass"; the other keys name what the tests and summaries look for)."""
    final = re.findall(r"Final result:\s*(.*)", text)
    ok, reason = lvs_passed(text)
    return {"pass": ok, "reason": reason, "final": final[-1].strip() if final else "no final result",
            "property_errors": re.search(r"property error", text, re.I) is not None,
            "mismatch": "do not match" in text}


def run_netgen(layout_spice: Path, schematic_spice: Path, cell: str, report: Path) -> dict:
    setup = kit.kit_file("libs.tech/netgen/sky130A_setup.tcl")
    report = Path(report)
    if report.exists():
        report.unlink()
    p = subprocess.run([kit.tool("netgen"), "-batch", "lvs", f"{layout_spice} {cell}",
                        f"{schematic_spice} {cell}", str(setup), str(report)],
                       cwd=report.parent, capture_output=True, text=True)
    if not report.exists():
        raise RuntimeError(f"netgen wrote no report:\n{(p.stdout + p.stderr)[-2000:]}")
    # netgen prints some verdicts (cells with property errors) to stdout only
    res = parse_report(report.read_text() + "\n" + p.stdout)
    res["report"] = str(report)
    return res
