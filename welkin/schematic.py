"""xschem 3.4 views of the SPICE cells: one .sch and .sym per subckt of netlist/*.spice.

The SPICE stays the one source; the schematic is generated from it (`python -m welkin.schematic`
writes xschem/). Devices are instances of the kit's xschem symbols, sub-cells instances of the
generated symbols, nets joined by lab_pin labels, parameters kept as the same {expr} strings.
xschem/welkin_biquad.sym is hand-drawn (pin test): it is read, never written.

check(cell) netlists the .sch with xschem and compares it with the SPICE cell in netgen, both
sides flattened with every .param evaluated (welkin.layout.lvs parsing and evaluation)."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from welkin import kit
from welkin.layout import lvs
from welkin.netlist import ROOT, design_params

SRC = ["welkin_tgate", "welkin_clkgen", "welkin_bias", "welkin_ota", "welkin_biquad"]
XDIR = ROOT / "xschem"
OUT = ROOT / "build" / "xschem"
HAND_SYMS = {"welkin_biquad"}
VERSION = "v {xschem version=3.4.7 file_version=1.2}\n"
KIT_SYM = {"sky130_fd_pr__nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
           "sky130_fd_pr__pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
           "sky130_fd_pr__cap_mim_m3_1": "sky130_fd_pr/cap_mim_m3_1.sym"}
# Pin directions of the sub-cells (symbol arrows and ipin/opin only; netlisting ignores them).
OUT_PINS = {"welkin_ota": "outp outn", "welkin_bias": "vbn vbp vbcn vbcp", "welkin_clk_inv": "y",
            "welkin_clk_nor2": "y", "welkin_clk_pass": "y", "welkin_clk_side": "f ph ph_b phd phd_b",
            "welkin_clkgen": "phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b",
            "welkin_biquad_int2": "v2p v2n"}
IO_PINS = {"welkin_ota_sw": "a b", "welkin_tgate": "a b", "welkin_biquad_branch": "s"}
ROW_LEN = 8


def subckts() -> dict[str, dict]:
    """All subckts of the cell netlists, children before parents (file order)."""
    subs = {}
    for f in SRC:
        for name, s in lvs.parse_subckts((ROOT / "netlist" / f"{f}.spice").read_text()).items():
            subs[name] = {**s, "file": f}
    return subs


def sym_pins(text: str) -> list[tuple[str, float, float, str]]:
    """(name, x, y, dir) of each pin, in @pinlist order."""
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = map(float, line.split()[2:6])
            a = line[line.index("{"):]
            pins.append((re.search(r"name=([^\s}]+)", a).group(1), (x1 + x2) / 2, (y1 + y2) / 2,
                         re.search(r"dir=(\w+)", a).group(1)))
    return pins


def _esc(s: str) -> str:
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _dir(cell: str, pin: str) -> str:
    if pin in ("avdd", "avss") or pin in IO_PINS.get(cell, "").split():
        return "inout"
    return "out" if pin in OUT_PINS.get(cell, "").split() else "in"


def make_sym(cell: str, sub: dict) -> str:
    """Box symbol: inputs left, outputs and inouts right, pins in subckt order."""
    pins = sub["pins"]
    left = [p for p in pins if _dir(cell, p) == "in"]
    right = [p for p in pins if _dir(cell, p) != "in"]
    h = 20 * max(len(left), len(right), 2) + 20
    w = max(120, 10 * (len(cell) + 2))
    x0, y0 = -w // 2, -h // 2
    params = " ".join(f"{k}=@{k}" for k in sub["defaults"])
    templ = " ".join(["name=x1"] + [f"{k}={v}" for k, v in sub["defaults"].items()])
    fmt = "@name @pinlist @symname" + (f" {params}" if params else "")
    out = [VERSION, "G {}\n", f'K {{type=subcircuit\nformat="{fmt}"\ntemplate="{templ}"\n}}\n',
           "V {}\n", "S {}\n", "E {}\n",
           # outline as lines: a layer-4 box would be drawn filled
           f"L 4 {x0} {y0} {-x0} {y0} {{}}\n", f"L 4 {-x0} {y0} {-x0} {-y0} {{}}\n",
           f"L 4 {-x0} {-y0} {x0} {-y0} {{}}\n", f"L 4 {x0} {-y0} {x0} {y0} {{}}\n",
           f"T {{@symname}} {x0 + 10} {y0 - 25} 0 0 0.25 0.25 {{}}\n",
           f"T {{@name}} {x0} {-y0 + 5} 0 0 0.2 0.2 {{}}\n"]
    for i, k in enumerate(sub["defaults"]):
        out.append(f"T {{{k}=@{k}}} {x0 + 10} {-y0 + 25 + 15 * i} 0 0 0.15 0.15 {{}}\n")
    for p in pins:
        d = _dir(cell, p)
        side = left if d == "in" else right
        y = y0 + 20 + 20 * side.index(p)
        xe, xb = (x0, x0 - 20) if d == "in" else (-x0, -x0 + 20)
        out.append(f"B 5 {xb - 2.5} {y - 2.5} {xb + 2.5} {y + 2.5} {{name={p} dir={d}}}\n")
        out.append(f"L 4 {min(xe, xb)} {y} {max(xe, xb)} {y} {{}}\n")
        tx, flip = (xe + 5, 0) if d == "in" else (xe - 5, 1)
        out.append(f"T {{{p}}} {tx} {y - 4} 0 {flip} 0.15 0.15 {{}}\n")
    return "".join(out)


def _sym_text(model: str) -> str:
    if model in KIT_SYM:
        return kit.kit_file(f"libs.tech/xschem/{KIT_SYM[model]}").read_text()
    return (XDIR / f"{model}.sym").read_text()


def make_sch(cell: str, sub: dict, syms: dict[str, str]) -> str:
    """Instances in rows by type (pfet, nfet, MiM, sub-cell), every pin labelled with its net."""
    out = [VERSION, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n",
           f"T {{{cell}: generated from netlist/{sub['file']}.spice by welkin/schematic.py; "
           "edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}\n"]
    nlab = 0

    def label(x, y, net, right):
        nonlocal nlab
        nlab += 1
        # lab_pin's text sits left of its pin; flipped it reads to the right
        out.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {int(right)} {{name=l{nlab} sig_type=std_logic "
                   f"lab={net}}}\n")

    # ports first, in subckt order (the .subckt pin order of the netlist follows it)
    for i, p in enumerate(sub["pins"]):
        d = _dir(cell, p) if cell not in HAND_SYMS else \
            dict((n, d) for n, _, _, d in sym_pins(syms[cell]))[p]
        port = {"in": "ipin", "out": "opin", "inout": "iopin"}[d]
        out.append(f"C {{{port}.sym}} -400 {i * 30:g} 0 0 {{name=p{i + 1} lab={p}}}\n")
        label(-400, i * 30, p, d == "in")
    rows = {"pfet": [], "nfet": [], "cap": [], "sub": [], "param": []}
    for toks in sub["body"]:
        if toks[0].lower() == ".param":
            rows["param"].append(" ".join(toks))
            continue
        pos, kv = lvs._kv(toks[1:])
        model = pos[-1]
        kind = ("pfet" if "pfet" in model else "nfet" if "nfet" in model else
                "cap" if "cap_mim" in model else "sub")
        rows[kind].append((toks[0], pos[:-1], model, kv))
    top = 0  # top edge of the next row; a row's height is its tallest symbol's
    for kind, dx, per_row in (("pfet", 260, ROW_LEN), ("nfet", 260, ROW_LEN), ("cap", 260, ROW_LEN),
                              ("sub", 560, 3)):
        items = rows[kind]
        for r in range(0, len(items), per_row):
            chunk = items[r:r + per_row]
            half = max(max(abs(py) for *_, py, _ in sym_pins(syms[it[2]])) for it in chunk) + 20
            y = top + half
            for j, (name, nodes, model, kv) in enumerate(chunk):
                x = j * dx
                if kind == "sub":
                    attrs = f"name={name}" + "".join(f" {k}={_esc(v)}" for k, v in kv.items())
                    sym = f"{model}.sym"
                else:
                    attrs = f"name={name[1:]}" + _dev_attrs(kind, kv, name)
                    sym = KIT_SYM[model]
                out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}\n")
                for (_, px, py, _), net in zip(sym_pins(syms[model]), nodes):
                    label(x + px, y + py, net, px > 0)
            top += 2 * half + 60
        if items:
            top += 40
    y = top
    for i, v in enumerate(rows["param"]):
        out.append(f'C {{code_shown.sym}} 0 {y + 60 * i} 0 0 {{name=s{i + 1} only_toplevel=false '
                   f'value="{_esc(v)}"}}\n')
    return "".join(out)


def _dev_attrs(kind: str, kv: dict, name: str) -> str:
    if kind == "cap":
        # the kit's cap model ignores MF; its symbol writes m=@MF, so the count goes into MF
        n = kv.get("m", kv.get("mf", "1"))
        return f" W={_esc(kv['w'])} L={_esc(kv['l'])} MF={_esc(n)} model=cap_mim_m3_1 spiceprefix=X"
    m = kv.get("m", kv.get("mult", "1"))
    if kv.get("mult", m) != m:
        raise ValueError(f"{name}: mult={kv['mult']} differs from m={m}; the kit symbol writes both "
                         "from @mult")
    return (f" W={_esc(kv['w'])} L={_esc(kv['l'])} nf={_esc(kv.get('nf', '1'))} mult={_esc(m)} "
            f"model={kind}_01v8 spiceprefix=X")


def generate(out_dir: Path = XDIR) -> list[Path]:
    """Write <cell>.sym (except the hand-drawn ones) and <cell>.sch for every subckt."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    subs = subckts()
    syms = {m: _sym_text(m) for m in KIT_SYM}
    written = []
    for cell, sub in subs.items():
        if cell in HAND_SYMS:
            syms[cell] = (XDIR / f"{cell}.sym").read_text()
            have = [p for p, *_ in sym_pins(syms[cell])]
            if have != sub["pins"]:
                raise ValueError(f"xschem/{cell}.sym pins {have} != subckt pins {sub['pins']}")
        else:
            syms[cell] = make_sym(cell, sub)
            (out_dir / f"{cell}.sym").write_text(syms[cell])
            written.append(out_dir / f"{cell}.sym")
    for cell, sub in subs.items():
        (out_dir / f"{cell}.sch").write_text(make_sch(cell, sub, syms))
        written.append(out_dir / f"{cell}.sch")
    return written


# ---- checks -------------------------------------------------------------------------------------

def netlist(sch: Path, out_dir: Path = OUT, lib_dir: Path = XDIR, lvs_form: bool = True
            ) -> tuple[int, Path, str]:
    """xschem netlist of sch as a .subckt; LVS form uses the kit's lvs_format (no ad/as/... with
    quoted expressions), else the simulation form. Returns (rc, path, log)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    name = Path(sch).name + (".spice" if lvs_form else ".sim.spice")
    cmd = [kit.tool("xschem"), "-n", "-s", "-q", "-x",
           "--rcfile", str(kit.kit_file("libs.tech/xschem/xschemrc")),
           "--tcl", f"append XSCHEM_LIBRARY_PATH :{lib_dir}; set top_subckt 1; set lvs_netlist {int(lvs_form)}",
           "-o", str(out_dir), "-N", name, str(Path(sch).resolve())]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=out_dir)
    return p.returncode, out_dir / name, p.stdout + p.stderr


DEVS = tuple(KIT_SYM)


def flatten(netlist_path: Path, cell: str, params: dict | None = None) -> dict:
    """Flat kit devices (FETs and MiMs) with evaluated W, L, m; like lvs.flatten (which has no
    MiM) and with the same parameter scoping."""
    subs = lvs.parse_subckts(Path(netlist_path).read_text())
    base = dict(design_params() if params is None else params)
    devs = []

    def walk(name, conn, env, path):
        sub = subs[name]
        env = dict(env)
        for k, v in sub["defaults"].items():
            env.setdefault(k, lvs._eval(v, env))
        for toks in sub["body"]:
            if toks[0].lower() == ".param":
                for k, v in lvs._kv(toks[1:])[1].items():
                    env[k] = lvs._eval(v, env)
        for toks in sub["body"]:
            if not toks[0].lower().startswith("x"):
                continue
            pos, kv = lvs._kv(toks[1:])
            model, nodes = pos[-1], [conn.get(n, f"{path}{n}") for n in pos[:-1]]
            if model in DEVS:
                ev = {k: lvs._eval(kv[k], env) for k in ("w", "l")}
                m = int(round(lvs._eval(kv.get("m", "1"), env)))
                devs.append((model, nodes, ev["w"], ev["l"], m))
            elif model in subs:
                child = dict(env)
                for k in subs[model]["defaults"]:
                    child.pop(k, None)
                child.update({k: lvs._eval(v, env) for k, v in kv.items()})
                walk(model, dict(zip(subs[model]["pins"], nodes)), child,
                     f"{path}{toks[0].lower()}_")
            else:
                raise ValueError(f"{cell}: unknown model {model} in {toks[0]}")

    walk(cell, {p: p for p in subs[cell]["pins"]}, base, "")
    return {"pins": subs[cell]["pins"], "devices": devs}


def write_flat(flat: dict, cell: str, path: Path) -> Path:
    lines = [f".subckt {cell} {' '.join(flat['pins'])}"]
    for i, (model, nodes, w, l_, m) in enumerate(flat["devices"]):
        lines.append(f"X{i} {' '.join(nodes)} {model} W={w:.6g} L={l_:.6g} m={m}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines + [f".ends {cell}", ".end"]) + "\n")
    return Path(path)


def check(cell: str, sch: Path | None = None, out_dir: Path = OUT) -> dict:
    """Netlist the schematic and LVS it against netlist/<file>.spice's subckt `cell`."""
    sch = Path(sch or XDIR / f"{cell}.sch")
    out_dir = Path(out_dir)
    rc, net, log = netlist(sch, out_dir)
    text = net.read_text() if net.exists() else ""
    res = {"cell": cell, "xschem_rc": rc, "missing": "IS MISSING" in text + log, "netlist": str(net)}
    if rc != 0 or res["missing"] or not text:
        return {**res, "pass": False, "final": "xschem failed"}
    # the cells call each other across files: flatten against all of them
    src = out_dir / "cells.src.spice"
    src.write_text("\n".join((ROOT / "netlist" / f"{f}.spice").read_text() for f in SRC))
    # xschem writes a top cell's .subckt line without parameters (a child gets its symbol's
    # template): add the template's defaults, the view's own definition of them
    templ = re.search(r'template="name=\S+ ?([^"]*)"', (XDIR / f"{cell}.sym").read_text()).group(1)
    if templ:
        text = re.sub(rf"^(\.subckt {cell} .*)$", rf"\1 {templ}", text, count=1, flags=re.M)
        net.write_text(text)
    a = write_flat(flatten(net, cell), cell, out_dir / f"{cell}.sch.flat.spice")
    b = write_flat(flatten(src, cell), cell, out_dir / f"{cell}.src.flat.spice")
    r = {**res, **lvs.run_netgen(a, b, cell, out_dir / f"{cell}.lvs.txt")}
    # netgen's exit code and its "match uniquely" line say nothing of the pin check
    r["pass"] = r["pass"] and "failed pin matching" not in Path(r["report"]).read_text()
    return r


@kit.main_guard
def main() -> int:
    for p in generate():
        print(p.relative_to(ROOT))
    if "--check" in sys.argv:
        bad = 0
        for cell in subckts():
            r = check(cell)
            bad += not r["pass"]
            print(f"{cell:24s} {'PASS' if r['pass'] else 'FAIL'} {r['final']}")
        return int(bad > 0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
