"""Numbers the hand analysis takes from the kit's own files (parsed here, never retyped).

Every value carries the file and line it came from, so the report can cite it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache

from welkin.kit import kit_file


@dataclass(frozen=True)
class KitValue:
    value: float
    unit: str
    source: str  # "path:line"


def _find(rel: str, pattern: str, unit: str, scale: float = 1.0) -> KitValue:
    """First match of pattern (one group: the number) in a kit file."""
    path = kit_file(rel)
    rx = re.compile(pattern)
    for i, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        m = rx.search(line)
        if m:
            return KitValue(float(m.group(1)) * scale, unit, f"{rel}:{i}")
    raise ValueError(f"kit file {rel}: pattern {pattern!r} not found")


NUM = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"
MAGIC = "libs.tech/magic/sky130A.tech"
XHIGH = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice"
MIM_CONT = "libs.tech/combined/continuous/models_capacitors.spice"
MIM_NOM = "libs.tech/combined/continuous/parameters_cap_nom.spice"
MIM_GLOBAL = "libs.tech/combined/continuous/models_global.spice"
MIM_REF = "libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"


@lru_cache(maxsize=None)
def kit() -> dict[str, KitValue]:
    """The kit numbers used by the analysis (Magic DRC distances are in nm: 'scalefactor 10')."""
    nm = 1e-3  # nm -> um
    return {
        # res_xhigh_po: sheet resistance of the body in the model, min width from Magic DRC.
        "xhigh_rsheet": _find(XHIGH, r"rsheet\s*=\s*" + NUM, "ohm/sq"),
        "xhigh_w_min": _find(MAGIC, r"width\s+uhrpoly\s+" + NUM, "um", nm),
        "xhigh_spacing": _find(MAGIC, r"spacing xhrpoly,uhrpoly,xpc xhrpoly,uhrpoly,xpc\s+" + NUM, "um", nm),
        # cap_mim_m3_1 as simulated (combined library): C = ca*(w+dw)*(l+dw), mismatch sw_mm_cmim/sqrt(area).
        "mim_ca": _find(MIM_NOM, r"sw_cap_mim_ca\s*=\s*\{" + NUM, "F/um2"),
        "mim_dw": _find(MIM_NOM, r"sw_cap_mim_dw\s*=\s*\{" + NUM, "um", 1e6),
        "mim_mm": _find(MIM_GLOBAL, r"sw_mm_cmim\s*=\s*" + NUM, "um"),
        # The older r+c model adds a perimeter term; quoted for comparison only.
        "mim_ref_ca": _find(MIM_REF, r"camimc\s*=\s*" + NUM, "F/um2"),
        "mim_ref_cp": _find(MIM_REF, r"cpmimc\s*=\s*" + NUM, "F/um"),
        # MiM rules (Magic full DRC).
        "capm_w_min": _find(MAGIC, r"width \*mimcap\s+" + NUM, "um", nm),
        "capm_spacing": _find(MAGIC, r"spacing \*mimcap \*mimcap\s+" + NUM, "um", nm),
        "capm_m3_surround": _find(MAGIC, r"surround \*mimcap \*metal3/m3\s+" + NUM, "um", nm),
        "capm_m3_spacing": _find(MAGIC, r"spacing \*metal3 \*mimcap\s+" + NUM, "um", nm),
    }


def mim_cap(w_um: float, l_um: float) -> float:
    """cap_mim_m3_1 capacitance (F) as the combined model computes it at tt."""
    k = kit()
    return k["mim_ca"].value * (w_um + k["mim_dw"].value) * (l_um + k["mim_dw"].value)


def mim_sigma(w_um: float, l_um: float, mult: int = 1) -> float:
    """Relative 1-sigma mismatch of one cap_mim_m3_1 (model: sw_mm_cmim/sqrt(area*mult))."""
    k = kit()
    a = (w_um + k["mim_dw"].value) * (l_um + k["mim_dw"].value)
    return k["mim_mm"].value / (a * mult) ** 0.5
