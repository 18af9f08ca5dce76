"""OTA benches at tt and the spec's extreme short corners, and the planted narrowed-input-pair fault.

Short form: every bench once per short corner (~2-3 min on 2 cores). Faults are .param overrides in
the bench run (build/ only), never edits of the cells.
"""
import math

import pytest
import yaml

from welkin import runner
from welkin import spec as spec_mod
from welkin.ota import benches, sizing

SPEC = spec_mod.load()
SIZES = yaml.safe_load(sizing.OUT.read_text())["ota_dev"]
CORNERS = SPEC.short_corners


@pytest.fixture(scope="module", params=[c["name"] for c in CORNERS])
def corner_results(request):
    """The runner's OTA measurement at this corner (shared with the characterisation's cache)."""
    c = SPEC.corner(request.param)
    figs = runner.job_figures("ota", c)
    return c, {k[len("ota_"):]: v for k, v in figs.items() if k.startswith("ota_")}


def _failed(res, figure):
    """The failing rows of a figure, which must have been measured: a NaN (a failed measurement)
    fails every check and would count a planted fault as caught without its figure moving."""
    rows = [r for r in benches.check(res, SPEC) if r[0] == figure]
    assert rows and all(math.isfinite(r[1]) for r in rows), (figure, rows, res)
    return [r for r in rows if not r[3]]


def test_sizes_file_is_current():
    """design/welkin_ota_sizes.yaml is what the sizing script writes from the current design file."""
    assert sizing.size()["ota_dev"] == SIZES


@pytest.mark.parametrize("fig", ["gbw_MHz", "dc_gain_dB", "loop_pm_deg", "settle_err", "cm_error_V",
                                 "cmfb_settle_us", "swing_se_V", "i_ota_uA", "i_bias_uA"])
def test_ota_figure(corner_results, fig):
    c, res = corner_results
    rows = [r for r in benches.check(res, SPEC) if r[0] == fig]
    assert rows, f"{fig} missing at {c['name']}: {res}"
    assert rows[0][3], f"{c['name']} ({c['lib']}, {c['temperature']} C, {c['vdd']} V): {rows[0]}"


def test_ota_noise_meets_output_noise_row(corner_results):
    """The OTA's white input noise is a derived budget (design file); what binds is the spec's
    in-band output noise. Predict that from the measured OTA noise with the hand analysis' noise
    model (sampled white noise at the measured GB, plus the noise density at f0 seen directly)."""
    c, res = corner_results
    total_uv = benches.noise_out_uv(res)
    assert SPEC["noise_out"].check(total_uv), f"{c['name']}: predicted {total_uv:.1f} uVrms"


def test_loop_probe_agrees_with_open_loop(corner_results):
    """Tian/Middlebrook loop gain vs open-loop A0 * beta: within 3 dB (catches a broken probe)."""
    c, res = corner_results
    beta = benches.design()["ota"]["beta"]
    assert abs(res["loop_dc_db"] - (res["dc_gain_db"] + 20 * math.log10(beta))) < 3


def test_check_catches_values():
    """check() fails a value beyond each limit (no hard-coded pass)."""
    bad = {"gbw_hz": 30e6, "dc_gain_db": 40, "loop_pm_deg": 45, "settle_err": 0.01, "cmfb_cm_error_v": 0.2,
           "cmfb_settle_us": 50, "swing_pos_v": 0.1, "swing_neg_v": 0.1, "noise_in_1meg_v_rthz": 1e-6,
           "i_ota_a": 1e-3, "i_bias_a": 1e-4}
    assert not any(r[3] for r in benches.check(bad, SPEC))
    assert not any(r[3] for r in benches.check({"gbw_hz": float("nan")}, SPEC))
    # the old OTA's 16.7 nV/rtHz at 50 MHz predicted 206 uVrms: the noise prediction can fail
    assert not SPEC["noise_out"].check(benches.noise_out_uv({"gbw_hz": 50e6, "noise_in_1meg_v_rthz": 16.7e-9,
                                                             "noise_in_f0_v_rthz": 37e-9}))


@pytest.mark.parametrize("cname", [c["name"] for c in CORNERS[:2]])
def test_planted_narrow_input_pair(cname):
    """Input pair at W/32 (override in the run) must fail GB and settling (0.2 V step); W/4 must
    fail GB: in moderate/weak inversion gm barely follows W, so a mild narrowing is the hard case."""
    c = SPEC.corner(cname)
    res = benches.run_corner(c, ["ota_open", "ota_settle"], params={"ota_dev_w_in": SIZES["w_in"] / 32},
                             tag=f"{cname}_fault_w32")
    assert _failed(res, "gbw_MHz") and _failed(res, "settle_err")
    res4 = benches.run_corner(c, ["ota_open"], params={"ota_dev_w_in": SIZES["w_in"] / 4},
                              tag=f"{cname}_fault_w4")
    assert _failed(res4, "gbw_MHz")
