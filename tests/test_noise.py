"""Noise: trnoise injection sized from .noise, checked on the static case, then the biquad's
in-band output noise at the spec's short corners held against spec noise_out, with planted faults.

Short form ~3 min on 2 cores. trnoise draws are not repeatable in ngspice 45 (welkin.biquadsim.noise),
so the tolerances below rest on the measured scatter, not on a fixed realisation.
"""
import math

import pytest

from welkin.biquadsim import noise
from welkin.spec import load

SPEC = load()
PRED_TOL_DB = 2.0   # measured against the hand analysis (budgets) at the same OTA noise; scatter ~0.6 dB


@pytest.fixture(scope="module")
def statics():
    return {c["name"]: noise.static_noise(c, tag="test") for c in SPEC.short_corners}


def test_static_fit_and_kt(statics):
    for name, st in statics.items():
        c = SPEC.corner(name)
        assert st["fit_err_db"] < 0.5, (name, st["fit_err_db"])
        # a held switch on a cap: .noise kT/C within 30 % (rms) below the ideal sqrt(kT/C)
        for k, v in st["kt_vrms"].items():
            cu = noise.common.design()["cap_unit"]["c_f"] * noise.common.design()["caps"][k]
            ideal = math.sqrt(1.380649e-23 * (c["temperature"] + 273.15) / cu)
            assert 0.7 * ideal < v <= 1.05 * ideal, (name, k, v, ideal)


def test_static_injection_matches_noise(statics):
    tt = SPEC.corner("tt")
    chk = noise.static_check(tt, statics["tt"], tag="test")
    # every band measured (an unmeasured one makes max_err_db NaN, welkin/biquadsim/noise.py)
    assert all(math.isfinite(b["err_db"]) for b in chk["bands"]) and chk["pass"], chk
    # planted fault: the source 1.5x too big (+3.5 dB) must fail the same check (short record), by
    # a measured error past the tolerance, not by a band that read NaN
    bad = noise.static_check(tt, statics["tt"], scale=1.5, tag="test_fault", tstop=100e-6)
    assert all(math.isfinite(b["err_db"]) for b in bad["bands"]), bad
    assert bad["max_err_db"] > noise.TOL_DB and not bad["pass"], bad


# The in-band noise at the short corners is measured by the runner (welkin.measures / noise row)
# and held in tests/test_characterisation.py, with its agreement with the hand analysis.


def test_biquad_noise_fault_ota_4x(statics):
    tt = SPEC.corner("tt")
    r = noise.measure(tt, st=statics["tt"], tag="test_fault", ota_scale=4.0, n_runs=1, n_window=4000)
    # a measured noise above the limit (a NaN noise_out fails noise_pass as well)
    assert r["noise_out"] > r["noise_limit_uv"] and not r["noise_pass"], r
