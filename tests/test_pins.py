"""Pin lists of the top cell agree, in order, across the views: the spec file's `pins:`, the xschem
symbol (and what xschem netlists from it), the top netlist, and the layout/LEF once they exist."""
import re
import subprocess
from pathlib import Path

import pytest

from welkin import spec
from welkin.kit import kit_file, tool

ROOT = Path(__file__).resolve().parents[1]
SYM = ROOT / "xschem" / "welkin_biquad.sym"
CASE = ROOT / "tests" / "cases" / "xschem_sym" / "sym_load.sch"
TOP = ROOT / "netlist" / "welkin_biquad.spice"
OUT = ROOT / "build" / "tests" / "pins"
# Where the layout flow puts its views.
LEF = [ROOT / "lef" / "welkin_biquad.lef"]
MAG = [ROOT / "build" / "layout" / "top" / "welkin_biquad.mag"]


def spec_pins():
    return list(spec.load().raw["pins"])


def symbol_pins(path):
    """Pin names of an xschem symbol in file order (= @pinlist order), with their dir."""
    pins = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("B 5 "):
            attrs = line[line.index("{"):]
            pins.append((re.search(r"\bname=(\S+?)[\s}]", attrs).group(1),
                         re.search(r"\bdir=(\w+)", attrs).group(1)))
    return pins


def subckt_pins(text, cell="welkin_biquad"):
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        return None
    return [t for t in m.group(1).replace("\n+", " ").split() if "=" not in t]


def lef_pins(text):
    return [m.group(1) for m in re.finditer(r"^\s*PIN\s+(\S+)", text, re.M)]


def mag_pins(text):
    # Magic ports: "flabel ... <name>" followed by "port <n> ..."; order by port number
    found, last = {}, None
    for line in text.splitlines():
        w = line.split()
        if w and w[0] in ("flabel", "rlabel"):
            last = w[-1]
        elif w and w[0] == "port" and last:
            found.setdefault(last, int(w[1]))
    return sorted(found, key=found.get)


def first(paths):
    return next((p for p in paths if p.exists()), None)


def test_spec_pins_named_by_project_rules():
    pins = spec_pins()
    # order is checked against the views below; here only the naming rules of the project
    assert {"inp", "inn", "outp", "outn", "avdd", "avss"} <= set(pins), pins
    assert all(re.fullmatch(r"[a-z][a-z0-9_]*", p) for p in pins)


def test_symbol_matches_spec():
    pins = symbol_pins(SYM)
    assert [p for p, _ in pins] == spec_pins()
    dirs = {"input": "in", "output": "out", "inout": "inout"}
    raw = spec.load().raw["pins"]
    for name, d in pins:
        assert d == dirs[raw[name]["direction"]], f"symbol pin {name}: dir={d}"


def test_planted_swapped_symbol_pins_fail(tmp_path):
    bad = OUT / "fault_swapped.sym"
    bad.parent.mkdir(parents=True, exist_ok=True)
    t = SYM.read_text().replace("name=inp ", "name=TMP ").replace("name=inn ", "name=inp ")
    bad.write_text(t.replace("name=TMP ", "name=inn "))
    assert [p for p, _ in symbol_pins(bad)] != spec_pins()


def _xschem(lib_dir, name):
    OUT.mkdir(parents=True, exist_ok=True)
    cmd = [tool("xschem"), "-n", "-s", "-q", "-x", "-l", str(OUT / f"{name}.log"),
           "--rcfile", str(kit_file("libs.tech/xschem/xschemrc"))]
    if lib_dir:
        cmd += ["--tcl", f"append XSCHEM_LIBRARY_PATH :{lib_dir}"]
    cmd += ["-o", str(OUT), "-N", f"{name}.spice", str(CASE)]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=OUT)
    return p.returncode, (OUT / f"{name}.spice").read_text()


def test_symbol_loads_in_xschem():
    rc, net = _xschem(SYM.parent, "sym_load")
    assert rc == 0, f"xschem exit {rc}, see {OUT}/sym_load.log"
    assert "IS MISSING" not in net
    assert subckt_pins(net) == spec_pins()
    # the test schematic wires pin <p> to net a_<p> at the pin's place: geometry and order agree
    inst = re.search(r"^x1\s+(.*)\s+welkin_biquad\s*$", net, re.M).group(1).split()
    assert inst == [f"a_{p}" for p in spec_pins()]


def test_xschem_check_catches_missing_symbol():
    rc, net = _xschem(None, "sym_missing")  # planted: symbol not on the library path
    assert rc != 0 or "IS MISSING" in net


def test_top_netlist_matches_spec():
    if not TOP.exists():
        pytest.fail(f"{TOP.relative_to(ROOT)} does not exist yet (top netlist, written by the "
                    "netlist work): cannot compare its .subckt welkin_biquad pins")
    pins = subckt_pins(TOP.read_text())
    assert pins is not None, f"no '.subckt welkin_biquad' line in {TOP}"
    assert pins == spec_pins()


def test_lef_matches_spec():
    lef = first(LEF)
    assert lef is not None, "no lef/welkin_biquad.lef: run make lef"
    assert sorted(lef_pins(lef.read_text())) == sorted(spec_pins())


def test_lef_is_current_and_sized_as_the_layout():
    """The committed LEF is what `make lef` writes from the layout now, and its SIZE is the layout's
    bounding box."""
    import json
    from welkin.layout import lef, top
    fresh = lef.write(ROOT / "build" / "tests" / "lef" / "welkin_biquad.lef")
    assert fresh.read_text() == LEF[0].read_text(), "lef/welkin_biquad.lef is stale: run make lef"
    x1, y1, x2, y2 = json.loads((top.OUT_DIR / "area.json").read_text())["bbox_um"]
    w, h = lef.size(fresh.read_text())
    assert abs(w - (x2 - x1)) < 0.01 and abs(h - (y2 - y1)) < 0.01


def test_layout_ports_match_spec():
    from welkin.layout import top
    if first(MAG) is None:
        top.build()
    mag = first(MAG)
    assert mag is not None, "the whole-block layout was not built"
    assert mag_pins(mag.read_text()) == spec_pins()
