"""Item 1: the seed case (reference 000_c17a69c5ef1262f9.txt lines 41-60) and its sky130 versions.

An RC integrator with I0 = 1/(RC) = 2*pi*1 kHz needs R = 160 MOhm from C = 1 pF: 1.6e6 squares at
100 ohm/sq. The same with the kit's res_xhigh_po, against a switched capacitor R_EQ = 1/(f_CLK*C1)
(lines 186-190) and the MiM area it really takes.
"""
from __future__ import annotations

import math

from welkin.analysis.kitdata import kit, mim_cap


def rc_integrator(f_i_hz: float = 1e3, c_f: float = 1e-12, r_sheet: float = 100.0) -> dict:
    r = 1.0 / (2 * math.pi * f_i_hz * c_f)
    return {"r_ohm": r, "squares": r / r_sheet}


def xhigh_resistor(r_ohm: float) -> dict:
    """Area of r_ohm in res_xhigh_po at minimum width, body only, strips at minimum spacing."""
    k = kit()
    rs, w, s = k["xhigh_rsheet"].value, k["xhigh_w_min"].value, k["xhigh_spacing"].value
    squares = r_ohm / rs
    length_um = squares * w
    return {"r_sheet": rs, "w_um": w, "squares": squares, "length_um": length_um,
            "area_um2": length_um * (w + s)}


def mim_side_for(c_f: float) -> float:
    """Side (um) of a square cap_mim_m3_1 of capacitance c_f, never below the kit's minimum width."""
    k = kit()
    side = math.sqrt(c_f / k["mim_ca"].value) - k["mim_dw"].value
    return max(side, k["capm_w_min"].value)


def switched_cap(f_i_hz: float = 1e3, c_f: float = 1e-12, f_clk_hz: float = 4e6) -> dict:
    """The same integrator with a switched capacitor: C1/C = w0/f_CLK, R_EQ = 1/(f_CLK*C1)."""
    k = kit()
    ratio = 2 * math.pi * f_i_hz / f_clk_hz
    c1 = ratio * c_f
    side = mim_side_for(c1)
    c1_real = mim_cap(side, side)
    # The minimum-width MiM sets a floor on C1, hence on C for this ratio.
    c_min = mim_cap(k["capm_w_min"].value, k["capm_w_min"].value)
    side_c = mim_side_for(c_f)
    # Footprint incl. the met3 surround and the capm.11 distance (1.34 um) to neighbouring met3.
    pitch = lambda a: a + 2 * k["capm_m3_surround"].value + k["capm_m3_spacing"].value
    return {"ratio": ratio, "c1_f": c1, "r_eq_ohm": 1 / (f_clk_hz * c1), "c1_side_um": side,
            "c1_real_f": c1_real, "c1_min_f": c_min, "c_side_um": side_c,
            "area_um2": pitch(side) ** 2 + pitch(side_c) ** 2}


def summary() -> dict:
    seed = rc_integrator()
    return {"seed": seed, "xhigh": xhigh_resistor(seed["r_ohm"]), "sc": switched_cap()}
