"""The design file on disk is exactly what the analysis writes now (nobody hand-edits it)."""
import pytest

from welkin.analysis import run
from welkin.analysis.design import analyse

KEYS = {"f_clk_hz", "f0_hz", "q", "gain_center", "cap_unit", "caps", "ota", "switch", "clock"}
SUB = {"cap_unit": {"w_um", "l_um", "c_f"}, "caps": {"c_in", "c_q", "c_21", "c_a", "c_12", "c_b"},
       "ota": {"gbw_min_hz", "dc_gain_min_db", "c_load_f", "beta", "settle_ns", "settle_tol",
               "i_total_max_a", "input_noise_max_v_rthz"},
       "switch": {"type", "nmos_w_um", "pmos_w_um", "l_um", "ron_max_ohm"},
       "clock": {"t_nonoverlap_ns", "t_delay_ns"}}


@pytest.fixture(scope="module")
def result():
    return analyse()


def test_design_file_is_current(result):
    design, _ = result
    assert run.DESIGN_FILE.read_text() == run.design_text(design), \
        "design/welkin_biquad_design.yaml differs from the analysis: run python -m welkin.analysis.run"


def test_design_keys(result):
    design, _ = result
    assert KEYS <= set(design)
    for k, sub in SUB.items():
        assert sub <= set(design[k]), k
    assert all(isinstance(v, int) and v >= 1 for v in design["caps"].values())


def test_budgets_within_spec(result):
    from welkin import spec as wspec
    s = wspec.load()
    design, data = result
    p = design["predicted"]
    assert s["noise_out"].check(p["noise_out_vrms"] * 1e6)
    assert s["area"].check(p["area_mm2"])
    assert design["ota"]["gbw_min_hz"] >= s["ota_gbw"].minimum * 1e6
    assert p["i_ota_need_a"] <= design["ota"]["i_total_max_a"]
    assert data["sw"]["ron_ohm"] <= design["switch"]["ron_max_ohm"]
    assert 3 * data["sigma_f0"] * 100 < s["f0_error"].maximum / 2
