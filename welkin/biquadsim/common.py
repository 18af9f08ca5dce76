"""Design numbers the biquad benches share, read from the design file (never retyped)."""
from __future__ import annotations


import yaml

from welkin.paths import ROOT
DESIGN = ROOT / "design" / "welkin_biquad_design.yaml"


def design() -> dict:
    return yaml.safe_load(DESIGN.read_text())


def units() -> dict:
    return {k: float(v) for k, v in design()["caps"].items()}


def predicted(units_: dict, f_clk: float, **nonideal) -> tuple[float, float, float]:
    """(f0 Hz, Q, centre gain) of the hand analysis' H(z) (imported lazily: A's module)."""
    from welkin.analysis.biquad import f0_q_gain
    return f0_q_gain(units_, f_clk, **nonideal)


def h_predicted(f, f_clk: float, units_: dict, **nonideal):
    from welkin.analysis.biquad import h_bp
    return h_bp(f, f_clk, units_, **nonideal)
