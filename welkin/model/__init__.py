"""Verilog-A behavioural model of welkin_biquad: compile with OpenVAF, run bench/va_model_ac, compare.

The model (model/welkin_biquad.va) is a continuous-time bandpass whose poles are the biquad's
z-plane poles mapped by s = ln(z)/T and whose gain matches |H(z)| at f0. Here we compare its AC
response with H(z) computed from the same unit counts: with welkin.analysis.biquad.h_bp when
that module exists, else with h_z below (the same difference equations as the .va header).

    python -m welkin.model   # compile, run at the design file's caps and f_CLK, compare
"""
from __future__ import annotations

import math
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from welkin import netlist
from welkin.kit import main_guard, tool
from welkin.ngspice import Run, run_deck
from welkin.paths import BUILD, ROOT

VA = ROOT / "model" / "welkin_biquad.va"
BENCH = ROOT / "bench" / "va_model_ac.spice"
OUT = BUILD / "model"
OSDI = OUT / "welkin_biquad.osdi"
DESIGN = ROOT / "design" / "welkin_biquad_design.yaml"
CAP_KEYS = ("c_in", "c_q", "c_21", "c_a", "c_12", "c_b")

# Agreement the model must reach against H(z). The pole mapping is exact, so what is left is
# |e^jwT - 1| against w and the AC grid: far below the 1 % f0 spec, and tight enough that one
# extra c_a unit (~1 % in f0) or a wrong f_clk fails.
TOL = {"f0_rel": 2e-3, "q_rel": 1e-2, "gain_db": 0.1, "band_db": 0.2}


def design() -> dict:
    return yaml.safe_load(DESIGN.read_text())


def h_z(f_hz, f_clk_hz: float, units: dict):
    """H(z) of the LDI loop (topology.md): ain*z(z-1)/(z^2-(2-aq-k)z+(1-aq)), z = e^{j2pi f/f_clk}."""
    ain = units["c_in"] / units["c_a"]
    aq = units["c_q"] / units["c_a"]
    k = units["c_21"] / units["c_a"] * units["c_12"] / units["c_b"]
    z = np.exp(2j * np.pi * np.asarray(f_hz, float) / f_clk_hz)
    return ain * z * (z - 1) / (z * z - (2 - aq - k) * z + (1 - aq))


def reference():
    """The H(z) the model is compared with: helper A's h_bp when present, else h_z."""
    try:
        from welkin.analysis.biquad import h_bp
    except ImportError:
        return h_z, "welkin.model.h_z (welkin.analysis.biquad not present)"
    return h_bp, "welkin.analysis.biquad.h_bp"


def figures(f, h) -> dict:
    """f0 (peak of |h|, parabolic refinement on a fine grid), Q from the -3 dB points, gain dB."""
    db = 20 * np.log10(np.abs(h))
    i = int(np.argmax(db))
    if 0 < i < len(f) - 1:  # parabola through the three points around the peak (log f)
        x = np.log(f[i - 1:i + 2])
        c = np.polyfit(x, db[i - 1:i + 2], 2)
        f0, g = math.exp(-c[1] / (2 * c[0])), np.polyval(c, -c[1] / (2 * c[0]))
    else:
        f0, g = f[i], db[i]
    lvl = g - 10 * math.log10(2)
    lo = np.interp(lvl, db[:i + 1], f[:i + 1])          # rising edge
    hi = np.interp(-lvl, -db[i:], f[i:])                 # falling edge
    return {"f0": float(f0), "gain_db": float(g), "q": float(f0 / (hi - lo))}


def ref_figures(f_clk: float, units: dict, ref=None) -> dict:
    ref = ref or reference()[0]
    f0 = f_clk / 40  # only to place the grid: +-4x around the nominal ratio
    f = np.geomspace(f0 / 4, f0 * 4, 40001)
    return figures(f, ref(f, f_clk, units))


def compile_command() -> list[str]:
    """openvaf for any CPU of the target (generic): by default it compiles for the host's own
    (native), and the .osdi could then differ from machine to machine."""
    return [tool("openvaf"), "--target_cpu", "generic", str(VA), "-o", str(OSDI)]


def compile_model(force: bool = False) -> Path:
    """The .osdi, compiled again when the .va is newer or it was made by another command (written
    beside it): an older build's host-CPU .osdi is not kept."""
    OUT.mkdir(parents=True, exist_ok=True)
    cmd = compile_command()
    made_by = OSDI.with_name(OSDI.name + ".cmd")
    if force or not OSDI.exists() or OSDI.stat().st_mtime < VA.stat().st_mtime or \
            not made_by.exists() or made_by.read_text() != " ".join(cmd):
        made_by.unlink(missing_ok=True)
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode or not OSDI.exists():
            raise RuntimeError(f"openvaf failed on {VA}:\n{p.stdout}\n{p.stderr}")
        made_by.write_text(" ".join(cmd))
    return OSDI


@dataclass
class ModelRun:
    run: Run
    f: np.ndarray
    h: np.ndarray
    units: dict
    f_clk: float
    fclks: list = field(default_factory=list)


def run(units: dict | None = None, f_clk: float | None = None, tag: str = "typ",
        fclks: tuple[float, float] = (1e6, 6e6)) -> ModelRun:
    """Run the bench with the model at units/f_clk (default: design file); fclks are instances 1, 3."""
    compile_model()
    d = design()
    params = netlist.design_params()
    units = dict(units or d["caps"])
    f_clk = float(f_clk or d["f_clk_hz"])
    params.update({f"caps_{k}": float(units[k]) for k in CAP_KEYS})
    head = ".param vdd=1.8\n" + netlist.params_spice(params)
    head += f".param fclk_1={fclks[0]:.10g} fclk_2={f_clk:.10g} fclk_3={fclks[1]:.10g}\n"
    deck = BENCH.read_text().replace("*@CONDITIONS", head)
    # the bench's own default .param line comes after ours and would win: drop it
    deck = "\n".join(l for l in deck.splitlines() if not l.startswith(".param fclk_1=1e6")) + "\n"
    r = run_deck(deck, Path("model") / tag, name="va_model_ac")
    band = r.folder / "band.txt"
    if r.returncode or not band.exists() or "f0_2" not in r.results:
        raise RuntimeError(f"va_model_ac failed (rc {r.returncode}), see {r.folder}/va_model_ac.log")
    a = np.loadtxt(band)
    return ModelRun(r, a[:, 0], a[:, 1] + 1j * a[:, 3], units, f_clk, [fclks[0], f_clk, fclks[1]])


def compare(m: ModelRun, units: dict | None = None, f_clk: float | None = None) -> dict:
    """Model (m) against H(z) at units/f_clk (default: the same as the model's). Returns errors."""
    ref, ref_name = reference()
    units = units or design()["caps"]
    f_clk = float(f_clk or design()["f_clk_hz"])
    want = ref_figures(f_clk, units, ref)
    got = figures(m.f, m.h)
    sel = (m.f >= want["f0"] / 2) & (m.f <= want["f0"] * 2)
    err = 20 * np.log10(np.abs(m.h[sel]) / np.abs(ref(m.f[sel], f_clk, units)))
    out = {"ref": ref_name, "want": want, "got": got,
           "f0_rel": got["f0"] / want["f0"] - 1, "q_rel": got["q"] / want["q"] - 1,
           "gain_db": got["gain_db"] - want["gain_db"], "band_db": float(np.max(np.abs(err)))}
    # f0 follows the f_clk parameter: every instance has the same f0/f_clk as H(z) at that f_clk
    out["tracking"] = []
    for n, fc in enumerate(m.fclks, 1):
        w = ref_figures(fc, units, ref)["f0"]
        out["tracking"].append((fc, m.run.results.get(f"f0_{n}", math.nan), w))
    # NaN when any instance's f0 was not measured (Python's max drops a NaN that is not first)
    rel = [abs(g / w - 1) for _, g, w in out["tracking"]]
    out["track_rel"] = max(rel) if all(math.isfinite(x) for x in rel) else math.nan
    out["ok"] = (abs(out["f0_rel"]) <= TOL["f0_rel"] and abs(out["q_rel"]) <= TOL["q_rel"]
                 and abs(out["gain_db"]) <= TOL["gain_db"] and out["band_db"] <= TOL["band_db"]
                 and out["track_rel"] <= TOL["f0_rel"])
    return out


def report(c: dict) -> str:
    w, g = c["want"], c["got"]
    lines = [f"reference: {c['ref']}",
             f"f0   model {g['f0']:.2f} Hz  H(z) {w['f0']:.2f} Hz  ({c['f0_rel']*100:+.3f} %)",
             f"Q    model {g['q']:.4f}  H(z) {w['q']:.4f}  ({c['q_rel']*100:+.3f} %)",
             f"gain model {g['gain_db']:.4f} dB  H(z) {w['gain_db']:.4f} dB  ({c['gain_db']:+.4f} dB)",
             f"max |error| f0/2..2f0: {c['band_db']:.4f} dB"]
    for fc, got, want in c["tracking"]:
        lines.append(f"f_clk {fc/1e6:.3g} MHz: f0 model {got:.1f} Hz, H(z) {want:.1f} Hz, "
                     f"f_clk/f0 = {fc/got:.3f}")
    lines.append("PASS" if c["ok"] else "FAIL")
    return "\n".join(lines)


@main_guard
def main() -> int:
    c = compare(run())
    print(report(c))
    return 0 if c["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
