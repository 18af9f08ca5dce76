"""Write docs/datasheet.md from the spec file, the design file and the characterisation summary.

Regenerated, never hand-edited. Without a characterisation summary (the circuit not yet run) it
still writes pinout, conditions and the spec table with 'not measured' rows.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import yaml

from welkin import spec as specmod
from welkin import runner, speccheck

from welkin.paths import ROOT
DOCS = ROOT / "docs"
CHAR = ROOT / "build" / "char"
DESIGN = ROOT / "design" / "welkin_biquad_design.yaml"


def _summary(prefer_full: bool = True) -> tuple[dict | None, str]:
    order = ["summary_full.json", "summary_short.json"] if prefer_full else ["summary_short.json"]
    for name in order:
        p = CHAR / name
        if p.exists():
            return json.loads(p.read_text()), name.split("_")[1].split(".")[0]
    return None, "none"


def _plots(summary: dict, img: Path, thd_limit: float | None = None) -> list[str]:
    """Plots from figures the measurements left (lists of points); returns markdown lines."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def lines(name, title, series, xlabel, ylabel, hline=None):
        """One line plot of series [(label, x, y, style)], if any."""
        if not series:
            return []
        fig, ax = plt.subplots(figsize=(6, 3.5))
        for label, x, y, style in series:
            ax.plot(x, y, style, ms=3, label=label)
        if hline is not None:
            ax.axhline(hline, color="k", lw=0.8)
        ax.set_xlabel(xlabel)
        ax.set_ylabel(ylabel)
        ax.grid(True)
        if len(series) <= 10:
            ax.legend(fontsize=6)
        fig.tight_layout()
        fig.savefig(img / f"{name}.png", dpi=90)
        plt.close(fig)
        return [f"![{title}](img/{name}.png)"]

    c = sorted(summary.get("corners", {}).items())
    out = lines("ds_transfer_corners", "transfer over corners",
                [(t, [f / 1e3 for f in r["biquad_transfer_f_hz"]], r["biquad_transfer_db"], "o-")
                 for t, r in c if "biquad_transfer_f_hz" in r], "f (kHz)", "gain (dB)")
    out += lines("ds_f0_vs_fclk", "f0 vs f_CLK",
                 [(t, [f / 1e6 for f in r["tuning_f_clk_hz"]], [f / 1e3 for f in r["tuning_f0_hz"]], "o-")
                  for t, r in c if "tuning_f_clk_hz" in r], "f_CLK (MHz)", "f0 (kHz)")
    out += lines("ds_thd_vs_amplitude", "THD against output amplitude",
                 [(f"{t}{' extracted' if pre else ''}", r[pre + "dr_vout_pp"], r[pre + "dr_thd_db"],
                   "s--" if pre else "o-") for t, r in c for pre in ("", "pex_") if pre + "dr_vout_pp" in r],
                 "differential output (Vpp)", "THD (dB)", thd_limit)
    mc = summary.get("mc", [])
    for p, unit in (("f0", "kHz"), ("q", "")):
        vals = [r[p] for r in mc if p in r]
        if len(vals) > 1:
            fig, ax = plt.subplots(figsize=(4, 3))
            ax.hist(vals, bins=min(12, len(vals)))
            ax.set_xlabel(f"{p} ({unit})" if unit else p)
            ax.set_ylabel("samples")
            fig.tight_layout()
            fig.savefig(img / f"ds_mc_{p}.png", dpi=90)
            plt.close(fig)
            out.append(f"![MC {p}](img/ds_mc_{p}.png)")
    return out


# Figures without a spec row, shown with where they come from.
OTHER = [("ota_loop_pm_deg", "OTA loop phase margin (probe, SC loop)", "deg"),
         ("ota_dc_gain_db", "OTA open-loop DC gain", "dB"),
         ("ota_settle_err", "OTA settling error at half period (0.2 V step)", ""),
         ("ota_noise_in_1meg_v_rthz", "OTA input noise at 1 MHz", "V/rtHz"),
         ("clk_gap_min_ns", "Clock non-overlap, smallest gap over f_CLK 1-6 MHz", "ns"),
         ("biquad_offset_mv", "Differential output offset", "mV"),
         ("alias_gain_db", "Tone at f_CLK - f0 folded onto f0: gain", "dB"),
         ("noise_pred_uv", "Output noise, hand analysis with measured OTA noise", "uVrms"),
         ("dr_vout_pp_max", "Largest differential output at the THD limit (amplitude ramp at f0)", "Vpp"),
         ("dynamic_range_db", "Dynamic range: that output (rms) over the in-band output noise", "dB"),
         ("pex_dr_vout_pp_max", "Extracted view: largest differential output at the THD limit", "Vpp"),
         ("pex_dynamic_range_db", "Extracted view: dynamic range over its in-band noise", "dB")]


def with_dynamic_range(corners: dict) -> dict:
    """Pure: each condition's dynamic range (dB) where it has both the largest output at the THD
    limit (Vpp, a sine) and the in-band output noise (uVrms) of the same view."""
    out = {}
    for tag, r in corners.items():
        r = dict(r)
        for pre in ("", "pex_"):
            v, n = r.get(pre + "dr_vout_pp_max"), r.get(pre + "noise_out")
            if isinstance(v, (int, float)) and isinstance(n, (int, float)) and n > 0:
                r[pre + "dynamic_range_db"] = 20 * math.log10(v / (2 * math.sqrt(2)) / (n * 1e-6))
        out[tag] = r
    return out


def _other_figures(summary: dict) -> list[str]:
    corners = with_dynamic_range(summary.get("corners", {}))
    L = ["## Other measured figures", "", "| figure | unit | min | typ (tt) | max | conditions |",
         "|---|---|---|---|---|---|"]
    for key, text, unit in OTHER:
        vals = [r[key] for r in corners.values() if isinstance(r.get(key), (int, float))]
        if not vals:
            continue
        typ = corners.get("tt", {}).get(key)
        L.append(f"| {text} | {unit} | {min(vals):.4g} | {typ if typ is None else f'{typ:.4g}'} | "
                 f"{max(vals):.4g} | {len(vals)} |")
    return L + [""]


# Monte Carlo rows: (key in each sample's figures, text, unit, the design file's relative sigma from
# MiM mismatch alone, if the hand analysis predicts one).
MC_ROWS = [("f0", "f0", "kHz", "sigma_f0_rel"), ("q", "Q", "", "sigma_q_rel"),
           ("gain_center", "Centre gain", "dB", None), ("supply_current", "Supply current", "uA", None),
           ("biquad_offset_mv", "Differential output offset", "mV", None),
           ("pex_f0", "Extracted view: f0", "kHz", "sigma_f0_rel"), ("pex_q", "Extracted view: Q", "", "sigma_q_rel"),
           ("pex_gain_center", "Extracted view: centre gain", "dB", None),
           ("pex_supply_current", "Extracted view: supply current", "uA", None),
           ("pex_biquad_offset_mv", "Extracted view: differential output offset", "mV", None)]


def mc_stats(values) -> dict | None:
    """Mean, sigma (sample), min, max and mean -/+ 3 sigma of the finite values (None if < 2)."""
    v = [float(x) for x in values if isinstance(x, (int, float)) and x == x]
    if len(v) < 2:
        return None
    mean = sum(v) / len(v)
    sd = (sum((x - mean) ** 2 for x in v) / (len(v) - 1)) ** 0.5
    return {"n": len(v), "mean": mean, "sigma": sd, "min": min(v), "max": max(v),
            "lo3": mean - 3 * sd, "hi3": mean + 3 * sd}


def _mc_table(summary: dict, design: dict) -> list[str]:
    mc = summary.get("mc", [])
    L = ["## Monte Carlo", "", "| figure | unit | samples | mean | sigma | sigma, MiM alone (hand analysis) | "
         "min | max | mean - 3 sigma | mean + 3 sigma |", "|---|---|---|---|---|---|---|---|---|---|"]
    for key, text, unit, hand in MC_ROWS:
        st = mc_stats([r.get(key) for r in mc])
        if st:
            h = f"{design['predicted'][hand] * abs(st['mean']):.3g}" if hand else "-"
            L.append(f"| {text} | {unit} | {st['n']} | {st['mean']:.4g} | {st['sigma']:.3g} | {h} | "
                     f"{st['min']:.4g} | {st['max']:.4g} | {st['lo3']:.4g} | {st['hi3']:.4g} |")
    if len(L) == 4:
        return []
    mim = summary.get("corners", {}).get("tt", {})
    if "mim_sigma_ratio" in mim:
        lo, hi = mim["mim_ratio_bounds"]
        L += ["", f"MiM arrays as netlisted (`welkin/biquadsim/mim_mc.py`): each of the block's "
              f"{len(mim['mim_rows'])} MiM instances drawn {mim['mim_copies']} times; measured spread over "
              f"that of the units the layout draws (sigma_unit/sqrt(units)), pooled: "
              f"{mim['mim_sigma_ratio']:.3f} (a correct model lies in {lo:.3f}..{hi:.3f})."]
    return L + [""]


def render(spec: specmod.Spec, design: dict, summary: dict | None, kind: str,
           version: str | None = None, img: Path = DOCS / "img") -> tuple[str, list[str]]:
    """The datasheet's text and the spec check's failures; plots are written into img."""
    git = (summary or {}).get("git", {})
    jobs = (summary or {}).get("job_commits", ["unrecorded"])
    run = (f"from the {kind} run summarised at commit {git.get('commit', 'unknown')[:10]}"
           f"{' with uncommitted changes' if git.get('dirty') else ''}"
           + ("" if jobs == [git.get("commit", "")[:10]] else f", its jobs run at {', '.join(jobs)}")
           ) if summary else "no run yet"
    L = [f"# {spec.raw['name']} datasheet{f' — release {version}' if version else ''}", "",
         f"_Generated by `make datasheet` (welkin/datasheet.py), {run}; do not edit._", "",
         spec.raw["description"].strip(), ""]
    L += ["## Pinout", "", "| pin | type | direction | description |", "|---|---|---|---|"]
    for pin, p in spec.raw["pins"].items():
        L.append(f"| `{pin}` | {p.get('type', '')} | {p.get('direction', '')} | {p.get('description', '')} |")
    L += ["", "## Operating conditions", "", "| condition | typical | unit |", "|---|---|---|"]
    for k, c in spec.raw["default_conditions"].items():
        L.append(f"| {c.get('description', k)} | {c['typical']} | {c.get('unit', '')} |")
    cond = spec.raw["conditions"]
    L += ["", "Corners (labelled by measured device behaviour):", ""]
    for c in spec.corners:
        L.append(f"- `{c['name']}`: kit section `{c['lib']}`, {c['temperature']} °C, {c['vdd']} V — {c.get('label', '')}")
    mc = cond["monte_carlo"]
    L += ["", f"Monte Carlo: kit `*{mc['lib_suffix']}` sections (device and MiM mismatch), seed {mc['seed']}, "
          f"{mc['samples_full']} samples full, {mc['samples_short']} short.", ""]
    corners, mc = (summary or {}).get("corners", {}), (summary or {}).get("mc", [])
    tables, bad = runner.verdict(spec, corners, mc)
    L += [f"## Specification and measured figures ({kind} run)", ""]
    if summary and not summary.get("complete", True):
        L += [f"_Partial run: {len(corners)} conditions and {len(mc)} MC samples had finished when it "
              "was summarised; a figure is held over the conditions it was measured at._", ""]
    L += [speccheck.table(tables["schematic"]), ""]
    if "cx" in tables:
        L += ["### Extracted layout view", "",
              "The C-only extraction of the whole block (Magic, `make pex`) on the same benches, at "
              + ", ".join(f"`{c}`" for c in runner.extracted(corners)) + ": f0, Q, gain, current and "
              "THD of the block, GB of the OTA cell as laid out, noise with the extracted OTA (tt).", "",
              speccheck.table(tables["cx"]), ""]
        ota_bad = runner.ota_failures(corners)
        L += ["OTA as laid out, other checks (settling, DC gain, phase margin, swing, noise density, "
              "current): " + ("all pass." if not ota_bad else "FAIL: " + "; ".join(ota_bad)), ""]
    if "rcx" in tables:
        L += ["### Extracted layout view, R+C", "",
              "The R+C extraction, reduced for simulation (`welkin/layout/rc_reduce.py`: resistors "
              "below 10 ohm and on the supplies shorted, series chains merged; within f0 0.01 %, Q "
              "0.1 %, gain 0.015 dB of the unreduced view), on the same block bench at "
              + ", ".join(f"`{c}`" for c in runner.extracted(corners, "rcx_")) + ". Magic's `extresist` "
              "adds the coupling of every net it splits to that net's capacitance to avss as well "
              "(docs/layout_notes.md), so these figures carry about 5 pF of extra load on the routed "
              "nets: a pessimistic view.", "", speccheck.table(tables["rcx"]), ""]
    for t in ("tune_lo", "tune_hi"):
        if t in tables:
            f_clk = sorted({r.get(f"{t}_f_clk_hz") for r in corners.values() if f"{t}_f_clk_hz" in r})
            L += [f"### {speccheck.TABLES[t][0]}", "",
                  f"f_CLK = {', '.join(f'{f / 1e6:.4g}' for f in f_clk)} MHz: f0 there, its error "
                  "against that end's own f0 (f_CLK times the design ratio), Q and centre gain, each "
                  "held against its row.", "", speccheck.table(tables[t]), ""]
    revs = [(n, lim.revision) for n, lim in spec.limits.items() if lim.revision]
    if revs:
        L += ["Revised limits (hand-analysis milestone):", ""]
        L += [f"- `{n}`: brief {r['brief_limit']}; reason: {r['reason']}" for n, r in revs]
        L.append("")
    ctx = spec.raw.get("context", {})
    if ctx:
        L += ["Context only, not limits: " + ctx.get("note", "").strip(), ""]
    L += ["## Design", "", f"Unit capacitor {design['cap_unit']['w_um']} µm × {design['cap_unit']['l_um']} µm "
          f"cap_mim_m3_1 (≈ {design['cap_unit']['c_f'] * 1e15:.1f} fF). Unit counts: "
          + ", ".join(f"{k} = {v}" for k, v in design["caps"].items()) + ".", ""]
    if summary:
        L += _mc_table(summary, design)
        L += _other_figures(summary)
        img.mkdir(parents=True, exist_ok=True)
        plots = _plots(summary, img, spec.limits["thd"].maximum)
        if plots:
            L += ["## Plots", ""] + plots + [""]
    L += ["## Integration notes", "",
          "- Clock: one CMOS clock on `clk`, avss..avdd, 50 % duty; f0 = f_CLK × "
          f"{design['f0_hz'] / design['f_clk_hz']:.4g}. The block makes its own non-overlapping phases.",
          "- Bias: push 10 µA into `ibias_10u` (it sinks into an nMOS diode).",
          "- Common mode: drive `vcm` with avdd/2 from a low-impedance source; inputs are sampled "
          "around it, outputs sit at it.",
          "- Output: sampled-and-held; read it late in phi1 or follow with a continuous-time stage. "
          "Anti-alias: tones near f_CLK ± f0 alias into the band.", ""]
    return "\n".join(L), bad


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--version", help="release version for the header (make release)")
    a = ap.parse_args(argv)
    spec = specmod.load()
    design = yaml.safe_load(DESIGN.read_text())
    summary, kind = _summary()
    text, bad = render(spec, design, summary, kind, a.version)
    DOCS.mkdir(exist_ok=True)
    (DOCS / "datasheet.md").write_text(text)
    print(f"wrote {DOCS / 'datasheet.md'} ({kind} run)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
