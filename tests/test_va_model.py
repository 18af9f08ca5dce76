"""Verilog-A model (model/welkin_biquad.va, OpenVAF) against H(z) from the design file's unit counts."""
import numpy as np
import pytest

from welkin import model

pytestmark = pytest.mark.filterwarnings("ignore::RuntimeWarning")


@pytest.fixture(scope="module")
def nominal():
    m = model.run(tag="test_nominal")
    return m, model.compare(m)


def test_model_matches_hz(nominal):
    _, c = nominal
    assert c["ok"], model.report(c)


def test_model_figures_match_analysis(nominal):
    """Against the hand analysis's own f0/Q/gain routine (independent of welkin.model.figures)."""
    from welkin.analysis import biquad
    m, c = nominal
    d = model.design()
    f0, q, g = biquad.f0_q_gain(d["caps"], d["f_clk_hz"])
    r = m.run.results
    assert abs(r["f0_2"] / f0 - 1) < model.TOL["f0_rel"]
    assert abs(r["q_2"] / q - 1) < model.TOL["q_rel"]
    assert abs(r["gain_2"] - 20 * np.log10(g)) < model.TOL["gain_db"]


def test_local_hz_is_h_bp():
    """The model's coefficients (same as welkin.model.h_z) are the hand analysis's H(z)."""
    from welkin.analysis import biquad
    d = model.design()
    f = np.linspace(0.2, 3, 200) * d["f0_hz"]
    a = model.h_z(f, d["f_clk_hz"], d["caps"])
    b = biquad.h_bp(f, d["f_clk_hz"], d["caps"])
    assert np.max(np.abs(a / b - 1)) < 1e-9


def test_f0_follows_f_clk(nominal):
    m, c = nominal
    ratios = [fc / got for fc, got, _ in c["tracking"]]
    assert len(set(m.fclks)) == 3
    assert max(ratios) / min(ratios) - 1 < model.TOL["f0_rel"], c["tracking"]
    assert c["track_rel"] < model.TOL["f0_rel"]


def test_planted_wrong_f_clk_fails():
    d = model.design()
    m = model.run(f_clk=1.1 * d["f_clk_hz"], tag="fault_f_clk")
    c = model.compare(m)
    assert not c["ok"] and abs(c["f0_rel"]) > model.TOL["f0_rel"], model.report(c)


def test_planted_extra_c_a_unit_fails():
    u = dict(model.design()["caps"])
    u["c_a"] += 1
    c = model.compare(model.run(units=u, tag="fault_c_a"))
    assert not c["ok"], model.report(c)


def test_openvaf_compiles_for_a_generic_cpu(monkeypatch):
    """openvaf is run with --target_cpu generic (its default is the host CPU), and an .osdi made by
    another command (an older build's) is compiled again."""
    import subprocess
    calls = []
    real = subprocess.run

    def run(cmd, *a, **k):
        calls.append(list(cmd))
        return real(cmd, *a, **k)
    monkeypatch.setattr(subprocess, "run", run)
    cmd = model.compile_command()
    i = cmd.index("--target_cpu")
    assert cmd[i + 1] == "generic" and "native" not in cmd
    model.compile_model(force=True)
    assert calls == [cmd] and model.OSDI.exists()
    model.compile_model()
    assert len(calls) == 1, "compiled again with nothing changed"
    made_by = model.OSDI.with_name(model.OSDI.name + ".cmd")
    made_by.write_text(" ".join(c for c in cmd if c not in ("--target_cpu", "generic")))
    model.compile_model()
    assert calls == [cmd, cmd] and made_by.read_text() == " ".join(cmd)
