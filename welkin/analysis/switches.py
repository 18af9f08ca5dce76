"""Transmission-gate on-resistance and gate charge, measured on the kit models (ngspice DC).

A reference tgate (nfet W=1 um, pfet W=2 um, L=0.15 um) is swept over vcm +/- 0.3 V at the worst
corner of the spec (slow, hot, low supply); R_on scales as 1/W, so the sizes follow from ron_max.
"""
from __future__ import annotations

import math

from welkin import spec as wspec
from welkin.ngspice import corner_header, run_deck

REF = {"nmos_w_um": 1.0, "pmos_w_um": 2.0, "l_um": 0.15}
SWING_V = 0.3

DECK = """* welkin tgate reference: on-resistance and gate capacitance (ideal sources only)
{header}
Vdd avdd 0 {{vdd}}
Va a 0 {vcm}
Vb b a -1m
Xmn a avdd b 0 sky130_fd_pr__nfet_01v8 W={nmos_w_um} L={l_um} nf=1 mult=1
Xmp a 0 b avdd sky130_fd_pr__pfet_01v8 W={pmos_w_um} L={l_um} nf=1 mult=1
.control
op
let cn = @m.xmn.msky130_fd_pr__nfet_01v8[cgg]
let cp = @m.xmp.msky130_fd_pr__pfet_01v8[cgg]
echo "RESULT cgg_n $&cn"
echo "RESULT cgg_p $&cp"
dc Va {lo} {hi} 0.01
let r = 0.001/abs(i(Vb))
let rmax = vecmax(r)
echo "RESULT r_max $&rmax"
.endc
.end
"""


def measure(corner_name: str = "ss_hot_low") -> dict:
    sp_ = wspec.load()
    c = sp_.corner(corner_name)
    vcm = float(sp_.default("vcm"))
    deck = DECK.format(header=corner_header(c["lib"], c["temperature"], c["vdd"]), vcm=vcm,
                       lo=vcm - SWING_V, hi=vcm + SWING_V, **REF)
    run = run_deck(deck, "analysis/tgate", name="tgate")
    r = run.results
    if run.returncode != 0 or not all(k in r and r[k] > 0 for k in ("r_max", "cgg_n", "cgg_p")):
        raise RuntimeError(f"tgate reference run failed, see {run.folder}/tgate.log")
    return {"corner": corner_name, "vdd": c["vdd"], "temperature": c["temperature"],
            "r_max_ref_ohm": r["r_max"], "cgg_n_ref_f": r["cgg_n"], "cgg_p_ref_f": r["cgg_p"], **REF}


def size(ron_max_ohm: float, meas: dict, step_um: float = 0.5) -> dict:
    """Smallest widths (step_um grid, p/n ratio of the reference) with R_on <= ron_max_ohm."""
    scale = meas["r_max_ref_ohm"] / ron_max_ohm
    wn = max(meas["nmos_w_um"], math.ceil(meas["nmos_w_um"] * scale / step_um) * step_um)
    k = wn / meas["nmos_w_um"]
    return {"nmos_w_um": wn, "pmos_w_um": meas["pmos_w_um"] * k, "l_um": meas["l_um"],
            "ron_ohm": meas["r_max_ref_ohm"] / k,
            "cgg_f": (meas["cgg_n_ref_f"] + meas["cgg_p_ref_f"]) * k,
            "qch_n_c": meas["cgg_n_ref_f"] * k * float(meas["vdd"]) / 2}
