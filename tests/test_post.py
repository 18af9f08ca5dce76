"""welkin.post on synthetic signals with known answers, and cases that must fail."""
import numpy as np
import pytest

from welkin.post import spectrum
from welkin.post.fit import FitError, fit_bandpass, mag_s, h_z, tracking, tuning_range

FC = 4e6
N = 800


def test_coherent_tone_amplitude_and_phase():
    f = spectrum.coherent_tone(FC, 101e3, N)
    assert f == 100e3
    n = np.arange(N)
    x = 0.3 * np.cos(2 * np.pi * f / FC * n + 0.7) + 0.05 * np.cos(2 * np.pi * 3 * f / FC * n) + 0.2
    a = spectrum.tone(x, FC, f)
    assert abs(abs(a) - 0.3) < 1e-12 and abs(np.angle(a) - 0.7) < 1e-12


def test_non_coherent_tone_refused():
    x = np.cos(2 * np.pi * 100.7e3 / FC * np.arange(N))
    with pytest.raises(spectrum.CoherenceError):
        spectrum.tone(x, FC, 100.7e3)


def test_sample_hold_picks_hold_value():
    # a staircase that changes at mid-period: sampling at T/4 reads the held value exactly
    tc = 1 / FC
    k = np.arange(50)
    t = np.repeat(k * tc, 2) + np.tile([0, 0.5 * tc], 50)
    t = np.sort(np.concatenate([t, t + 1e-12]))[:-1]
    v = np.floor(t / tc + 0.5 - 1e-9)  # value changes at (k+0.5) T
    s = spectrum.sample_hold(t, v, tc, tc / 4, 10 * tc, 20)
    assert np.allclose(s, np.arange(10, 30))
    with pytest.raises(ValueError, match="outside the waveform"):
        spectrum.sample_hold(t, v, tc, tc / 4, 40 * tc, 20)  # window beyond the waveform


@pytest.mark.parametrize("thd_db", [-40.0, -55.0, -70.0])
def test_thd_known(thd_db):
    f = spectrum.coherent_tone(FC, 100e3, N)
    n = np.arange(N)
    # split the harmonic power between 2nd and 3rd
    h = 10 ** (thd_db / 20) / np.sqrt(2)
    x = np.sin(2 * np.pi * f / FC * n) + h * np.sin(4 * np.pi * f / FC * n + 1) \
        + h * np.sin(6 * np.pi * f / FC * n + 2)
    assert abs(spectrum.thd(x, FC, f) - thd_db) < 0.01


def test_thd_catches_distortion():
    """A clipped sine must read a THD far above -50 dB (the check can fail)."""
    f = spectrum.coherent_tone(FC, 100e3, N)
    x = np.clip(np.sin(2 * np.pi * f / FC * np.arange(N)), -0.8, 0.8)
    assert spectrum.thd(x, FC, f) > -30


def test_alias_bin():
    assert spectrum.alias_bin(3.9e6, FC) == pytest.approx(100e3)
    assert spectrum.alias_bin(4.1e6, FC) == pytest.approx(100e3)


def test_inband_noise_white():
    rng = np.random.default_rng(1)
    sigma = 1e-3
    x = rng.normal(0, sigma, 2 ** 16)
    lo, hi = spectrum.noise_band(100e3, 8)
    expect = sigma * np.sqrt((hi - lo) / (FC / 2))  # white: power spread evenly to Nyquist
    got = spectrum.inband_noise(x, FC, 100e3, 8)
    assert abs(got / expect - 1) < 0.1
    # a noise 3x larger must read 3x larger (the figure is not a constant)
    assert abs(spectrum.inband_noise(3 * x, FC, 100e3, 8) / got - 3) < 1e-9


def test_inband_noise_ignores_out_of_band_tone():
    rng = np.random.default_rng(2)
    x = rng.normal(0, 1e-4, 2 ** 16) + 0.1 * np.sin(2 * np.pi * 500e3 / FC * np.arange(2 ** 16))
    assert spectrum.inband_noise(x, FC, 100e3, 8) < 3e-5


def _z_bandpass(q_units, k, g):
    q = q_units
    return lambda f: h_z(f, FC, np.sqrt(1 - q), np.arccos((2 - q - k) / (2 * np.sqrt(1 - q))), g)


@pytest.mark.parametrize("f0,q,k", [(100e3, 8.0, 1.0), (60e3, 4.0, 0.5), (140e3, 12.0, 2.0)])
def test_fit_s_model_recovers(f0, q, k):
    f = f0 * np.array([0.7, 0.85, 0.95, 0.98, 1.0, 1.03, 1.07, 1.2, 1.4])
    fit = fit_bandpass(f, mag_s(f, f0, q, k) * np.exp(1j * 0.3))
    assert fit.f0 == pytest.approx(f0, rel=1e-6)
    assert fit.q == pytest.approx(q, rel=1e-6)
    assert fit.gain == pytest.approx(k, rel=1e-6)


def test_fit_z_model_matches_s_model_on_lDI_bandpass():
    """An LDI bandpass (zeros at z=0, 1): both fits agree on f0 within 0.01 %, Q within 0.5 %."""
    f = np.array([70, 85, 92, 96, 100, 104, 108, 115, 130]) * 1e3
    h = h_z(f, FC, 0.99, 0.157, 0.01)
    a, b = fit_bandpass(f, h), fit_bandpass(f, h, FC, "z")
    assert a.f0 == pytest.approx(b.f0, rel=1e-4)
    assert a.q == pytest.approx(b.q, rel=5e-3)
    assert b.rms_db < 1e-6


def test_fit_shifted_f0_is_seen():
    """One percent of f0 shift must show as one percent in the fit (a fault is not averaged away)."""
    f = np.array([80, 90, 95, 100, 105, 110, 120]) * 1e3
    a = fit_bandpass(f, mag_s(f, 100e3, 8, 1))
    b = fit_bandpass(f, mag_s(f, 101e3, 8, 1))
    assert b.f0 / a.f0 - 1 == pytest.approx(0.01, rel=1e-4)


def test_fit_refuses_non_bandpass_and_too_few_points():
    f = np.array([80, 90, 95, 100, 105, 110, 120]) * 1e3
    # each refused for what it plants: no bandpass peak among the tones, too few tones
    with pytest.raises(FitError, match="not bracketed|does not fit"):
        fit_bandpass(f, 1 / (1 + 1j * f / 100e3) ** 4)   # 4th-order lowpass: no 2nd-order bandpass
    with pytest.raises(FitError, match="need at least 4"):
        fit_bandpass(f[:3], mag_s(f[:3], 100e3, 8, 1))


def test_fit_noisy_points():
    rng = np.random.default_rng(3)
    f = np.array([70, 85, 92, 96, 100, 104, 108, 115, 130]) * 1e3
    m = mag_s(f, 100e3, 8, 1) * (1 + rng.normal(0, 1e-3, len(f)))
    fit = fit_bandpass(f, m)
    assert abs(fit.f0 / 100e3 - 1) < 1e-3 and abs(fit.q / 8 - 1) < 0.02


def test_tracking_and_tuning_range():
    fclk = np.array([1, 2, 3, 4, 5, 6, 7]) * 1e6
    f0 = fclk / 40
    f0[-1] *= 1.03   # the top point drifts 3 %
    t = tracking(fclk, f0, 1 / 40)
    assert t["max_err_pct"] == pytest.approx(3.0)
    lo, hi = tuning_range(fclk, f0, 1 / 40, 1.0)
    assert lo == pytest.approx(25e3) and hi == pytest.approx(150e3)


def test_mc_stats_three_sigma():
    from welkin.datasheet import mc_stats
    st = mc_stats([1.0, 2.0, 3.0, float("nan"), "x"])
    assert st["n"] == 3 and st["mean"] == 2.0 and abs(st["sigma"] - 1.0) < 1e-12
    assert st["lo3"] == -1.0 and st["hi3"] == 5.0 and st["min"] == 1.0 and st["max"] == 3.0
    assert mc_stats([1.0]) is None  # planted: one sample has no spread


def test_level_at_limit_interpolates_the_crossing_in_db():
    """THD rising 20 dB per decade from -60 dB at 1 V: -50 dB is crossed at 10**0.5 V; points below
    the start level (the small-signal floor) are not read; no crossing gives a bound."""
    from welkin.post.spectrum import level_at_limit
    lv = np.array([0.01, 0.02, 0.3, 1.0, 2.0, 4.0, 8.0])
    thd = -60 + 20 * np.log10(lv)
    thd[:2] = -30.0                       # floor of the small amplitudes: above the limit
    v, reached = level_at_limit(lv, thd, -50.0, 0.2)
    assert reached and v == pytest.approx(10 ** 0.5, rel=1e-9)
    v, reached = level_at_limit(lv, thd - 30, -50.0, 0.2)
    assert not reached and v == 8.0
