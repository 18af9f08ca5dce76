"""A failed or missing measurement is NaN everywhere (issue 20, item 2).

No bench prints a number for a measurement that failed, welkin.ngspice reads a result with no
number as NaN and names it (Run.missing, one stderr line each), no Python reader puts 0 or -1 in
its place, and NaN fails every row. Planted: a deck whose meas fails (tests/cases/nan_meas_fails.spice),
the block bench with its supply-current window past the end of the run, and the old fallback lines
for the static check. All cheap (seconds).
"""
import math
import re
from pathlib import Path

import pytest

from welkin import bench, measures, netlist, speccheck
from welkin import spec as specmod
from welkin.ngspice import announced, missing_results, parse_results, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = sorted((ROOT / "bench").glob("*.spice"))
NAN = math.nan


# ---- (a) a meas that fails: NaN, named, its sibling a number ----

def test_failed_meas_is_nan_and_named(capsys):
    r = run_deck((CASES / "nan_meas_fails.spice").read_text(), "test/nan/meas_fails",
                 name="nan_meas_fails")
    assert r.returncode == 0, r.stdout[-2000:]
    assert r.results["v_peak"] == pytest.approx(1.0, abs=1e-3)
    for n in ("v_late", "v_late_mv", "i_win_ua"):
        assert math.isnan(r.results[n]), (n, r.results)
    assert r.missing == ["v_late", "v_late_mv", "i_win_ua"]
    err = capsys.readouterr().err.splitlines()
    for n in r.missing:
        assert [ln for ln in err if "nan_meas_fails" in ln and str(r.folder) in ln and f" {n} " in ln], err
    assert not [ln for ln in err if "v_peak" in ln]


def test_ngspice_reads_zero_for_a_window_past_the_run():
    """Why the benches hold a window to the run: ngspice 45 clamps an avg window past the end and
    reads 0 (a 0 uA supply current that passes '<= 300 uA'). If this starts failing, ngspice now
    fails such a meas itself; the check in the benches is then harmless."""
    r = run_deck((CASES / "nan_meas_fails.spice").read_text(), "test/nan/meas_fails_raw",
                 name="nan_meas_fails")
    assert r.results["i_raw_ua"] == 0.0 and "i_raw_ua" not in r.missing


def test_parse_results_reads_no_number_as_nan():
    r = parse_results("RESULT a 1.5\nRESULT b\nRESULT c \nRESULT d nan\nRESULT e inf\n"
                      "RESULT f -0\n  RESULT g 2e-3 0.1 0.2\nnot RESULT h 1\n")
    assert r["a"] == 1.5 and r["f"] == 0.0 and r["g"] == 2e-3 and "h" not in r
    assert all(math.isnan(r[k]) for k in "bcde")


def test_announced_and_missing_results():
    deck = "\n".join([
        "* echo RESULT in_a_comment 1", "V1 a 0 1", ".control", "op",
        'echo "RESULT fixed $&x"', "echo RESULT t{$w}_$s $&y",
        "if x > 0", "  echo RESULT conditional $&z", "else", "  echo RESULT other $&z", "end",
        "foreach n 1 2", "  echo RESULT in_loop $&q", "end",
        "* echo RESULT commented $&q", ".endc", ".end"])
    assert announced(deck) == ["fixed", "in_loop"]
    # a run that stopped before printing: the announced results are missing; a printed result
    # with no number is missing too; a number is not
    assert missing_results(deck, {}) == ["fixed", "in_loop"]
    assert missing_results(deck, {"fixed": 1.0, "in_loop": NAN, "t1_phi1": NAN}) == ["in_loop", "t1_phi1"]


# ---- (b) no numeric fallback in any bench (static check over bench/*.spice) ----

CONSTS = {"false", "true", "boltz", "c", "e", "echarge", "i", "kelvin", "no", "pi", "planck", "yes"}
LOOPS = ("foreach", "while", "repeat", "dowhile")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
IDENT = re.compile(r"[A-Za-z_][\w#]*")


def _control(text: str) -> list[str]:
    """The .control block's command lines (comments and blank lines dropped)."""
    out, inside = [], False
    for raw in text.splitlines():
        ln = raw.strip()
        low = ln.lower()
        if low.startswith(".control"):
            inside = True
        elif low.startswith(".endc"):
            inside = False
        elif inside and ln and not ln.startswith(("*", "#")):
            out.append(ln)
    return out


def _nodes(text: str) -> set[str]:
    """Every plain word on the deck's element lines (node names among them)."""
    net = text.split(".control")[0]
    out = set()
    for ln in net.splitlines():
        ln = ln.strip()
        if ln and ln[0] not in "*.+":
            out |= {t.lower() for t in re.split(r"[\s=(),]+", ln)[1:] if re.fullmatch(r"[A-Za-z_]\w*", t)}
    return out


def fallback_problems(text: str) -> list[str]:
    """What would let a failed measurement print a number: a numeric `let` fallback feeding a
    result, a loop pass that could print the last pass's value, a windowed meas not held to the
    run, a `when` without rise/fall/cross, a result vector named as a node or a constant."""
    ctl = _control(text)
    bad = []
    results = [ln for ln in ctl if re.match(r'echo\s+"?RESULT\b', ln, re.I)]
    echoed = {m.lower() for ln in results for m in re.findall(r"\$&([A-Za-z_]\w*)(?![\w(])", ln)}
    lets = []     # (line index, name, expression)
    meas = []     # (line index, name)
    for i, ln in enumerate(ctl):
        m = re.match(r"let\s+([A-Za-z_]\w*)\s*=\s*(.+)$", ln, re.I)
        if m:
            lets.append((i, m.group(1).lower(), m.group(2).strip()))
        m = re.match(r"meas\s+\w+\s+([A-Za-z_]\w*)\s", ln, re.I)
        if m:
            meas.append((i, m.group(1).lower()))
    # everything a result is made from (let closure)
    feeds = set(echoed)
    while True:
        more = {w.lower() for _, y, e in lets if y in feeds for w in IDENT.findall(e)} - feeds
        if not more:
            break
        feeds |= more
    for i, x, e in lets:
        if not NUMBER.match(e):
            continue
        later = [j for j, y in meas if y == x and j > i] + \
                [j for j, y, e2 in lets if y == x and j > i and x not in {w.lower() for w in IDENT.findall(e2)}]
        if later and (x in feeds or any(y == x for _, y in meas)):
            bad.append(f"fallback `let {x} = {e}` before the measurement that sets {x}")
    # blocks: which meas stand in an if, which in a loop (and what that loop body did before)
    stack: list[tuple[str, int]] = []
    for i, ln in enumerate(ctl):
        word = ln.split()[0].lower()
        if word in ("if",) + LOOPS:
            stack.append((word, i))
            continue
        if word == "end" and stack:
            stack.pop()
            continue
        m = re.match(r"meas\s+\w+\s+([A-Za-z_]\w*)\s(.*)$", ln, re.I)
        if not m:
            continue
        x, rest = m.group(1).lower(), m.group(2).lower()
        if re.search(r"\bwhen\b", rest) and not re.search(r"\b(rise|fall|cross)\s*=", rest):
            bad.append(f"`{ln}`: a when with no rise/fall/cross reads 0 on a missing vector")
        if re.search(r"\b(from|to)\s*=", rest) and not any(k == "if" for k, _ in stack):
            bad.append(f"`{ln}`: a window not held to the run (ngspice clamps it, 0 past the end)")
        loops = [j for k, j in stack if k in LOOPS]
        if loops:
            body = ctl[loops[-1] + 1:i]
            if not any(re.match(rf"unlet\b.*\b{x}\b", b, re.I) or b.lower().startswith("setplot new")
                       for b in body):
                bad.append(f"`{ln}` in a loop with no `unlet {x}` before it: a failed pass prints the last one's")
    clash = (echoed & _nodes(text)) | (echoed & CONSTS)
    bad += [f"result vector {v} is also a node or constant: a failed let prints that" for v in sorted(clash)]
    return bad


@pytest.mark.parametrize("path", [p for p in BENCHES if "meas" in p.read_text()], ids=lambda p: p.name)
def test_bench_has_no_numeric_fallback(path):
    assert fallback_problems(path.read_text()) == []


@pytest.mark.parametrize("path", BENCHES, ids=lambda p: p.name)
def test_bench_results_are_announced(path):
    """Every bench prints its results with RESULT lines run_deck can account for."""
    text = path.read_text()
    assert [ln for ln in _control(text) if re.match(r'echo\s+"?RESULT\b', ln, re.I)], path.name


PLANTED = {
    # bench/biquad_tran.spice before this change: -1 uA when the meas failed, 0 uA past the run
    "biquad_tran": """.control
run
let i_avdd = -1
meas tran i_avdd_avg avg i(vdd) from=$&t_win0 to=$&t_win1
let i_avdd = -i_avdd_avg * 1e6
echo "RESULT i_avdd_ua $&i_avdd"
.endc
""",
    # bench/clk_nonoverlap.spice before: -1 when a crossing was missing, the last pass's otherwise
    "loop": """.control
foreach s phi1 phi2
  let tx = -1
  meas tran tx when v($s)=0.9 cross=1
  echo RESULT t_$s $&tx
end
.endc
""",
    "when": """.control
meas ac gb when gdb=0
echo RESULT gbw_hz $&gb
.endc
""",
    "node": """vsp sp 0 1
.control
op
let sp = hi / 2
echo RESULT swing_pos_v $&sp
.endc
""",
}


@pytest.mark.parametrize("name", list(PLANTED))
def test_static_check_catches_planted_fallbacks(name):
    assert fallback_problems(PLANTED[name]), name


# ---- (c) end to end: the supply-current row with a failed measurement ----

def _rows(spec, corners: dict) -> list[dict]:
    """The schematic table of the spec check (the runner's, the datasheet's and release's verdict)."""
    return speccheck.check(spec, corners)["schematic"]


def _block(i_avdd_ua: float) -> dict:
    """Figures shaped as welkin.biquadsim.block.measure returns them, at the design's f0 and Q."""
    from welkin.biquadsim import common
    d = common.design()
    return {"i_avdd_ua": i_avdd_ua, "run_s": 1.0, "view": "sch", "form": "short", "offset_mv": 0.0,
            "f0_khz": d["f0_hz"] / 1e3, "q": d["q"], "gain_db": 0.0, "thd_db": -70.0, "vout_pp": 0.2}


def _supply_row(spec, i_avdd_ua: float) -> dict:
    figs = measures.spec_figures(_block(i_avdd_ua))
    return next(r for r in _rows(spec, {"tt": figs}) if r["name"] == "supply_current")


def test_supply_current_nan_fails_its_row():
    spec = specmod.load()
    assert math.isnan(measures.spec_figures(_block(NAN))["supply_current"])
    assert _supply_row(spec, NAN)["passed"] is False
    # the same figures with a measured current pass the row: the NaN alone fails it
    assert _supply_row(spec, 262.7)["passed"] is True


def test_block_bench_window_past_the_run_is_nan(capsys):
    """bench/biquad_tran.spice at tt, cut to 5 clock periods: the supply current averaged inside
    the run is a number; with its window past the end it is NaN, named, and fails the row (the
    bench before this change read 0 uA there)."""
    from welkin.biquadsim import block
    netlist.write()
    spec = specmod.load()
    c = spec.corner("tt")

    def run(tag, w0, w1):
        deck = bench.render("biquad_tran", c, cells=block.CELLS,
                            params={"tstop": "1.25u", "tmax": "10n", "t_win0": w0, "t_win1": w1})
        return run_deck(deck, f"test/nan/biquad_tran_{tag}", name="biquad_tran")

    inside = run("window_in", "0.5u", "1.25u")
    assert 50 < inside.results["i_avdd_ua"] < 1000 and not inside.missing, inside.results
    past = run("window_past", "2u", "3u")
    assert math.isnan(past.results["i_avdd_ua"]) and "i_avdd_ua" in past.missing, past.results
    assert [ln for ln in capsys.readouterr().err.splitlines() if "biquad_tran" in ln and " i_avdd_ua " in ln]
    assert _supply_row(spec, past.results["i_avdd_ua"])["passed"] is False


# ---- Python readers: NaN in, NaN out (never 0, never the other value) ----

def test_ota_check_and_noise_prediction_keep_nan():
    from welkin.ota import benches
    spec = specmod.load()
    rows = {r[0]: r for r in benches.check({"swing_pos_v": 0.5, "swing_neg_v": NAN}, spec)}
    assert math.isnan(rows["swing_se_V"][1]) and not rows["swing_se_V"][3]
    base = {"gbw_hz": 50e6, "noise_in_1meg_v_rthz": 10e-9, "noise_in_f0_v_rthz": 20e-9}
    assert math.isfinite(benches.noise_out_uv(base))
    for k in base:
        assert math.isnan(benches.noise_out_uv(dict(base, **{k: NAN}))), k
        assert math.isnan(benches.noise_out_uv({j: v for j, v in base.items() if j != k})), k


def test_noise_measure_is_nan_without_a_kt():
    """A kT/C the static bench did not print: noise_out NaN (failing its row), no run made."""
    from welkin.biquadsim import noise
    spec = specmod.load()
    st = {"kt_vrms": {"c_in": 1e-4, "c_q": 1e-4, "c_21": NAN, "c_12": 6e-5}}
    r = noise.measure(spec.corner("tt"), st=st, tag="test_nan")
    assert math.isnan(r["noise_out"]) and r["noise_pass"] is False and r["missing"] == ["kt_vrms_c_21"]
    assert not spec["noise_out"].check(r["noise_out"])


def test_level_at_limit_keeps_a_nan_point():
    from welkin.post import spectrum
    lv, ok = spectrum.level_at_limit([0.1, 0.2, 0.4, 0.8], [-70, NAN, -60, -40], -50, 0.1)
    assert math.isnan(lv) and ok is False
    lv, ok = spectrum.level_at_limit([0.1, 0.2, 0.4, 0.8], [-70, -65, -60, -40], -50, 0.1)
    assert 0.4 < lv < 0.8 and ok
