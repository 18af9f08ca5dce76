"""welkin.post.ident on synthetic records: the design's H(z) driven by the bench's tones from a
non-rested state, with and without sample noise like the solver's."""
import numpy as np
import pytest
from scipy.signal import lfilter

from welkin.biquadsim import block, common
from welkin.biquadsim.transfer import tones_for
from welkin.post import ident
from welkin.post.fit import fit_bandpass

F_CLK = common.design()["f_clk_hz"]
B, A = block.design_model().b, block.design_model().a
FREQS = tones_for(F_CLK, block.N_TONE_WINDOW, block.F_TARGETS)


def record(n=block.N_START + block.N_ID - block.N_REC0, noise=0.0, seed=1, offset=1e-3, b=B, a=A):
    """As the bench records: quiet from N_REC0, tones from N_START on."""
    k = np.arange(n)
    x = sum(block.TONE_AMP * np.sin(2 * np.pi * f / F_CLK * k + 0.7 * i) for i, f in enumerate(FREQS))
    x = x * (k >= block.N_START - block.N_REC0)
    zi = np.r_[0.01, -0.004, np.zeros(len(a) - 3)]
    # start-up disturbance as a laid-out block shows it (welkin.post.ident)
    k = np.arange(n)
    y = lfilter(b, a, x, zi=zi)[0] + offset + (0.02 - 1e-3 * k) * 0.9 ** k
    return y + noise * np.random.default_rng(seed).standard_normal(n), x


def figures(model):
    fit = fit_bandpass(FREQS, model.h(FREQS, F_CLK))
    return fit.f0, fit.q, fit.gain_db


TRUE = figures(ident.Arx(A, B, 0.0, 0.0, 1.0))


def test_exact_record_gives_h_z():
    m = ident.oe_fit(*record())
    assert np.allclose(m.a, A, atol=1e-9) and np.allclose(m.b, B, atol=1e-9)
    assert m.offset == pytest.approx(1e-3, rel=1e-6)


def test_noisy_record_within_tolerances():
    """Sample noise 4 uV rms (the solver's step-to-step error seen on the transistor bench) on a
    20 mV record: the output-error fit keeps f0 0.02 %, Q 0.3 %, gain 0.02 dB over seeds, where
    the equation-error fit alone scatters more."""
    errs = []
    for seed in range(10):
        f0, q, g = figures(ident.oe_fit(*record(noise=4e-6, seed=seed)))
        errs.append((abs(f0 / TRUE[0] - 1), abs(q / TRUE[1] - 1), abs(g - TRUE[2])))
    e = np.max(errs, axis=0)
    assert e[0] < 2e-4 and e[1] < 3e-3 and e[2] < 0.02, e


def test_planted_short_record_is_refused():
    # refused for its length, not for anything the short record happens to show
    with pytest.raises(ident.IdentError, match="too few"):
        ident.oe_fit(*record(n=12))


def test_planted_wrong_order_is_refused():
    """A second resonance (poles 0.85 at +-45 degrees) that a second-order model cannot describe."""
    y, x = record(a=np.convolve(A, [1, -1.2, 0.72]), b=0.5 * B, offset=0)
    with pytest.raises(ident.IdentError, match="does not describe the record"):
        ident.oe_fit(y, x)


def test_kicks_start_on_steady_state():
    m = ident.Arx(A, B, 0.0, 0.0, 1.0)
    w = 2 * np.pi * 100e3 / F_CLK
    k = np.arange(200)
    basis = np.array([np.cos(w * k) * (k < 20), np.sin(w * k) * (k < 20)])
    c = ident.kicks(m, w, 0.1, 0.3, basis, 24)
    y = lfilter(B, A, 0.1 * np.cos(w * k + 0.3) + c @ basis)
    ss = ident.steady_state(m, w, 0.1, 0.3, 200)
    assert np.max(np.abs(y - ss)[24:]) < 1e-9 * np.max(np.abs(ss))
    # without the kicks the start is far from it
    assert np.max(np.abs(lfilter(B, A, 0.1 * np.cos(w * k + 0.3)) - ss)[24:]) > 0.1 * np.max(np.abs(ss))


def test_transient_removed_leaves_the_tone_and_its_distortion():
    """The short form's one record: the tones, then the THD tone with kicks computed from a model
    0.6 % off in f0 (as the hand analysis is off from a laid-out block) and a -60 dB third harmonic
    in the output. From the model identified on the tones' part, the window keeps the tone and its
    harmonic: the tones' tail, the kicks' miss and the start-up are removed."""
    from welkin.post import spectrum
    y_rec, x_rec = record()
    m = ident.oe_fit(y_rec, x_rec)
    f0 = spectrum.coherent_tone(F_CLK, 100e3, block.N_THD)
    w = 2 * np.pi * f0 / F_CLK
    detuned = ident.from_coeffs(B, [1.0, A[1] * 1.0002, A[2]])     # its f0 0.6 % lower
    k = np.arange(block.N_KICK + block.N_KICK_SETTLE + block.N_THD)
    basis = [np.cos(w * k) * (k < block.N_KICK), np.sin(w * k) * (k < block.N_KICK)]
    c = ident.kicks(detuned, w, 0.1, 0.0, [b[:block.N_KICK] for b in basis], block.N_KICK + block.N_KICK_SETTLE)
    x = np.r_[x_rec, 0.1 * np.cos(w * k) + c @ np.array(basis)]
    n = len(x)
    kk = np.arange(n)
    zi = np.r_[0.01, -0.004]
    y = lfilter(B, A, x, zi=zi)[0] + 1e-3 + (0.02 - 1e-3 * kk) * 0.9 ** kk
    ss = ident.steady_state(m, w, 0.1, 0.0, len(k))
    h3 = np.r_[np.zeros(len(x_rec)), 1e-3 * np.abs(ss).max() * np.cos(3 * (w * k + np.angle(m.h([f0], F_CLK)[0])))]
    y = y + h3
    i0 = len(x_rec) + block.N_KICK + block.N_KICK_SETTLE
    yw = ident.transient_removed(m, y, x, i0, block.N_THD, F_CLK / f0)
    assert spectrum.thd(yw, F_CLK, f0) == pytest.approx(-60.0, abs=0.05)
    # the window as recorded holds the tail and the miss: far from -60 dB
    assert abs(spectrum.thd(y[i0:i0 + block.N_THD], F_CLK, f0) + 60.0) > 3
