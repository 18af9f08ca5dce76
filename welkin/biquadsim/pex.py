"""The extracted layout view of welkin_biquad on the block's own bench (bench/biquad_tran.spice).

measure(corner, short, ...) -> the figures of welkin.measures.biquad with a pex_ prefix (pex_f0,
pex_q, pex_gain_center, pex_supply_current, pex_thd, ...). The DUT is the flat C-only extraction
(build/layout/pex/welkin_biquad.mag.cx.spice, written by welkin.layout.pex from the one layout
build, build/layout/top/): leaf cells are flattened into it, so it is the only cell file the deck
includes. view="rcx": the R+C view reduced for simulation (welkin.layout.rc_reduce), prefix rcx_.
Same tones, windows and fit as welkin.biquadsim.block (its module constants), so the two views
differ only by the DUT netlist.
"""
from __future__ import annotations

import os
from pathlib import Path

from welkin.biquadsim import block

PINS = ["inp", "inn", "outp", "outn", "clk", "vcm", "ibias_10u", "avdd", "avss"]
VIEW = os.environ.get("WELKIN_PEX_VIEW", "cx")
# figure names of each view in the runner's results: pex_f0 (C-only), rcx_f0 (R+C, reduced)
PREFIX = {"cx": "pex_", "rcx": "rcx_"}


def dut_netlist(view: str = VIEW, extract: bool | None = None, reduce: bool = True) -> Path:
    """Bench-ready extracted netlist under build/layout/pex/ (extracting first when missing).
    The R+C view is reduced for simulation (welkin.layout.rc_reduce.SIM: its cost and accuracy
    against the unreduced view in that module's docstring) unless reduce=False
    (welkin_biquad.rcx_full.sim.spice)."""
    from welkin.layout import pex as lpex
    src = lpex.OUT_DIR / lpex.VIEWS[view]
    if extract or (extract is None and not src.exists()):
        # both views at once (seconds): extracting one view removes the other's file
        lpex.extract(rc=True)
    name = view
    if view == "rcx" and reduce:
        from welkin.layout import rc_reduce
        src = rc_reduce.write_reduced(src, lpex.OUT_DIR / "welkin_biquad.rcx.reduced.spice")
    elif view == "rcx":
        name = "rcx_full"
    return lpex.sim_netlist(src, lpex.OUT_DIR / f"welkin_biquad.{name}.sim.spice", PINS)


def prepare() -> dict:
    """Extract the one layout build (building it when missing) and write every bench-ready
    extracted netlist once (before parallel runs): {"cx", "rcx": the block's views, "ota": the
    OTA cell's C-only view}."""
    return {"cx": dut_netlist("cx", extract=True), "rcx": dut_netlist("rcx", extract=False),
            "ota": ota_netlist(extract=True)}


def ota_netlist(extract: bool | None = None) -> Path:
    """The OTA cell as laid out in the block, C-only extraction, ports in the schematic's order
    (build/layout/pex/welkin_ota.pex.spice), for the OTA benches and the noise bench."""
    from welkin.layout import pex as lpex
    from welkin.paths import ROOT
    dst = lpex.OUT_DIR / "welkin_ota.pex.spice"
    if not (extract if extract is not None else not dst.exists()):
        return dst
    src = lpex.extract_cell("welkin_ota")
    pins = lpex.ports(ROOT / "netlist" / "welkin_ota.spice", "welkin_ota")
    return lpex.with_port_order(src, dst, "welkin_ota", pins)


def measure_ota(corner: dict, tag: str = "") -> dict:
    """The OTA benches on the extracted OTA: {ota figure: value} as welkin.ota.benches.run_corner."""
    from welkin.ota import benches
    return benches.run_corner(corner, tag=f"pex_{tag or corner['name']}",
                              cells=[str(ota_netlist()), "welkin_bias.spice"])


def measure_noise(corner: dict, short: bool = True, tag: str = "") -> dict:
    """In-band output noise with the extracted OTA's noise densities and noise bandwidth."""
    from welkin.biquadsim import noise
    cells = [c if c != "welkin_ota.spice" else str(ota_netlist()) for c in noise.STATIC_CELLS]
    t = f"pex_{tag or corner['name']}"
    st = noise.static_noise(corner, tag=t, cells=cells)
    return noise.measure(corner, short=short, tag=t, st=st)


# Open figure pex_vs_schematic_gap (spec/open_figures.yaml): at each condition, the extracted view's
# figures minus the schematic's within welkin.layout.pex.GAP_LIMITS (f0 0.2 %, Q 1 %, centre gain
# 0.1 dB) and THD 3 dB, either way.
THD_GAP_DB = 3.0
# schematic_gap's figures: (runner figure, relative in %?)
GAP_FIGURES = {"f0_pct": ("f0", True), "q_pct": ("q", True), "gain_db": ("gain_center", False),
               "thd_db": ("thd", False)}


def schematic_gap(r: dict, view: str = VIEW) -> dict:
    """Extracted minus schematic of one condition's runner figures (r holds f0, q, gain_center,
    thd and the view's PREFIX-ed ones): f0 and Q in %, gain and THD in dB; a figure either view
    lacks is left out."""
    out = {}
    for k, (fig, rel) in GAP_FIGURES.items():
        if fig in r and PREFIX[view] + fig in r:
            e, s = r[PREFIX[view] + fig], r[fig]
            out[k] = 100 * (e / s - 1) if rel else e - s
    return out


def gap_failures(r: dict, view: str = VIEW, figures=tuple(GAP_FIGURES)) -> list[str]:
    """The figures (schematic_gap's names) of one condition outside the open figure's gap; one
    missing from either view fails. figures: those the condition ran (no THD per MC sample)."""
    from welkin.layout import pex as lpex
    lim = {**lpex.GAP_LIMITS, "thd_db": THD_GAP_DB}
    return lpex.gap_failures(schematic_gap(r, view), {k: lim[k] for k in figures})


def dut(view: str = VIEW) -> "block.Dut":
    return block.extracted(dut_netlist(view), view)


def measure(corner: dict, short: bool = True, seed=None, lib_suffix: str = "", tag: str = "",
            thd: bool | None = None, view: str = VIEW, dut_: "block.Dut | None" = None) -> dict:
    """Runner adapter: the block bench (welkin.biquadsim.block.measure, same code as the
    schematic's) on the extracted view, figures named as the spec names them and prefixed with
    the view's PREFIX. THD only without a MC seed. dut_: another DUT (a planted fault), else the
    extracted view."""
    from welkin import measures
    m = block.measure(corner, dut=dut_ or dut(view), tag=tag or None, seed=seed,
                      lib_suffix=lib_suffix, thd=seed is None if thd is None else thd,
                      allow_fit_error=True)
    return {f"{PREFIX[view]}{k}": v for k, v in measures.spec_figures(m).items()}
