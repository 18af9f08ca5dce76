"""H(z) of a sampled-data block identified from a short record, transient included.

An SC biquad is, per clock period, a low-order linear difference equation. With one output sample
y[n] and one input sample x[n] per period (aligned as welkin.biquadsim.transfer.sampled aligns them),

    y[n] + a1 y[n-1] + ... + a_na y[n-na] = b0 x[n] + ... + b_nb-1 x[n-nb+1]

holds in the settling transient as well as in steady state. So the record need not wait for the
transient to die: the output is fitted as

    y[n] = (B/A) x [n]  +  free response of A from a fitted state at the record's start
           +  offset  +  (d0 + d1 k) rho^k   (start-up of the bias and common-mode loops)

(output error: the model's simulated output against the samples). The last term is not part of
H(z): it is how the power-up of a block that is not quite symmetric (a layout, a Monte Carlo
sample) leaks into the differential output for a few tens of periods. arx_fit (equation error)
only gives the starting point: it weighs the solver's step-to-step errors in the output samples as
if they drove the recursion, which scatters the poles.
The record must excite the block at more frequencies than there are coefficients (a multi-tone).

kicks() is the inverse use: input signals that cancel the natural response a tone would start
(and the one the start-up left), so a THD window can open a few periods after the tone starts.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter


RHO_MAX = 0.95      # slowest start-up decay per sample the fit takes (seen: 0.87-0.93)


class IdentError(ValueError):
    """Record too short, or a model that does not describe it."""


@dataclass
class Arx:
    a: np.ndarray        # [1, a1, .., a_na]
    b: np.ndarray        # [b0, .., b_nb-1]
    c: float             # constant term of the recursion (offset c / A(1))
    rms: float           # rms residual over the fitted samples (V)
    y_rms: float         # rms of the fitted output samples (V), for scale
    zi: np.ndarray = field(default_factory=lambda: np.zeros(0))   # state at the record's start
    decay: tuple[float, float, float] = (0.0, 0.0, 0.0)           # d0, d1, rho

    def h(self, f, f_clk: float) -> np.ndarray:
        """Complex H at frequencies f (Hz)."""
        zi = np.exp(-2j * np.pi * np.asarray(f, float) / f_clk)
        return np.polyval(self.b[::-1], zi) / np.polyval(self.a[::-1], zi)

    @property
    def offset(self) -> float:
        """The output's DC level with zero input (V)."""
        return float(self.c / np.sum(self.a))

    def response(self, x) -> np.ndarray:
        """Output from zero state (no offset) for input samples x."""
        return lfilter(self.b, self.a, np.asarray(x, float))

    def natural(self, n: int) -> np.ndarray:
        """Free response from the record's starting state, samples 0..n-1 of the record."""
        if not len(self.zi):
            return np.zeros(n)
        return lfilter(self.b, self.a, np.zeros(n), zi=self.zi)[0]

    def predict(self, x) -> np.ndarray:
        """The fitted record's output continued: response to input samples x (from the record's
        start, which may run past the record) with the fitted starting state, offset and decay."""
        x = np.asarray(x, float)
        free = lfilter(self.b, self.a, x, zi=self.zi)[0] if len(self.zi) else self.response(x)
        return free + self.disturbance(len(x))

    def disturbance(self, n: int) -> np.ndarray:
        """Offset and start-up decay, samples 0..n-1 of the record."""
        d0, d1, rho = self.decay
        k = np.arange(n)
        return self.offset + (d0 + d1 * k) * rho ** k


def _rows(y, x, na, nb):
    k0 = max(na, nb - 1)
    rows = np.arange(k0, len(y))
    return rows, np.column_stack([-y[rows - i] for i in range(1, na + 1)] +
                                 [x[rows - i] for i in range(nb)] + [np.ones(len(rows))])


def arx_fit(y, x, na: int = 2, nb: int = 3, max_rel_rms: float = 1e-2) -> Arx:
    """Least-squares equation-error fit of per-period samples y (output) and x (input)."""
    y = np.asarray(y, float)
    x = np.asarray(x, float)
    if len(y) != len(x):
        raise IdentError(f"{len(y)} output samples against {len(x)} input samples")
    if len(y) < 4 * (na + nb + 4):
        raise IdentError(f"{len(y)} samples: too few to fit {na + nb + 1} coefficients and a start")
    rows, m = _rows(y, x, na, nb)
    # columns differ in scale (output, input, constant): scale them so the solve is well posed
    s = np.linalg.norm(m, axis=0)
    s[s == 0] = 1.0
    coef = np.linalg.lstsq(m / s, y[rows], rcond=None)[0] / s
    res = y[rows] - m @ coef
    fit = Arx(np.r_[1.0, coef[:na]], coef[na:na + nb], float(coef[-1]),
              float(np.sqrt(np.mean(res ** 2))), float(np.sqrt(np.mean(y[rows] ** 2))))
    _check(fit, max_rel_rms, na)
    return fit


def _check(fit: Arx, max_rel_rms: float, na: int):
    if not fit.y_rms > 0 or fit.rms > max_rel_rms * fit.y_rms:
        raise IdentError(f"order-{na} model does not describe the record: residual {fit.rms:.3g} V "
                         f"against {fit.y_rms:.3g} V rms")
    if np.any(np.abs(np.roots(fit.a)) >= 1):
        raise IdentError("identified model is unstable")


def oe_fit(y, x, na: int = 2, nb: int = 3, max_rel_rms: float = 1e-3) -> Arx:
    """Output-error fit (module doc) of per-period samples y (output) and x (input)."""
    y = np.asarray(y, float)
    x = np.asarray(x, float)
    m0 = arx_fit(y, x, na, nb, max_rel_rms=np.inf)
    nz = max(na, nb - 1)
    k = np.arange(len(y))
    i_zi, i_d = na + nb + 1, na + nb + 1 + nz

    def parts(p):
        a = np.r_[1.0, p[:na]]
        lin = lfilter(p[na:na + nb], a, x, zi=p[i_zi:i_d])[0] + p[na + nb] / np.sum(a)
        # rate as RHO_MAX/(1 + e^-u): always a decay, and faster than RHO_MAX per sample, so the
        # term cannot stand in for the offset
        rho = RHO_MAX / (1 + np.exp(-p[i_d + 2]))
        return lin + (p[i_d] + p[i_d + 1] * k) * rho ** k, rho

    p0 = np.r_[m0.a[1:], m0.b, m0.c, np.zeros(nz), 0.0, 0.0, 2.0]
    free = [lfilter(m0.b, m0.a, np.zeros(len(y)), zi=np.eye(nz)[i])[0] for i in range(nz)]
    p0[i_zi:i_d] = np.linalg.lstsq(np.column_stack(free), y - parts(p0)[0], rcond=None)[0]
    res = least_squares(lambda p: parts(p)[0] - y, p0, method="lm", xtol=1e-12, ftol=1e-12)
    p = res.x
    fit = Arx(np.r_[1.0, p[:na]], p[na:na + nb], float(p[na + nb]),
              float(np.sqrt(np.mean(res.fun ** 2))), float(np.sqrt(np.mean(y ** 2))),
              zi=p[i_zi:i_d].copy(), decay=(float(p[i_d]), float(p[i_d + 1]), float(parts(p)[1])))
    _check(fit, max_rel_rms, na)
    return fit


def steady_state(model: Arx, w: float, amp: float, phase: float, n: int) -> np.ndarray:
    """The model's steady output to amp*cos(w k + phase), k = 0..n-1 (w in rad per sample)."""
    k = np.arange(n)
    return np.real(model.h(w / (2 * np.pi), 1.0) * amp * np.exp(1j * (w * k + phase)))


def from_coeffs(b, a) -> Arx:
    """A model from known coefficients (a hand analysis' H(z)), no start-up terms."""
    return Arx(np.asarray(a, float), np.asarray(b, float), 0.0, 0.0, 0.0)


def transient_removed(model: Arx, y, x, i0: int, n: int, fs_over_f: float) -> np.ndarray:
    """Samples y[i0:i0+n] of a record continued past the fitted part, less everything linear in
    them but the steady response to the input tone there: the model's free response, offset and
    decay, and the transient of every earlier input (a kick's miss, an earlier record's tail).
    x[i0:i0+n] must be one coherent tone of fs_over_f samples per cycle; what is left is that
    tone's steady output with its distortion, the model's error times the removed part aside."""
    x = np.asarray(x, float)
    k = np.arange(n)
    xw = x[i0:i0 + n]
    w = 2 * np.pi / fs_over_f
    amp = 2 * np.vdot(np.exp(1j * w * k), xw) / n          # cosine amplitude at sample i0
    steady = np.real(model.h(1 / fs_over_f, 1.0) * amp * np.exp(1j * w * k))
    return np.asarray(y, float)[i0:i0 + n] - (model.predict(x[:i0 + n])[i0:] - steady)


def kicks(model: Arx, w: float, amp: float, phase: float, basis, n_from: int, n_fit: int = 60,
          natural=None) -> np.ndarray:
    """Weights of extra input signals (basis: rows of samples from the tone's start, zero after
    their end) that, added to a tone amp*cos(w k + phase) started at k = 0, leave the output on
    the tone's steady state from sample n_from on (least squares over n_fit samples). natural: the
    block's own free response over the same samples (what its start-up left), cancelled as well; a
    second-order block has two natural modes, so two basis signals cancel them."""
    n = n_from + n_fit
    basis = np.atleast_2d(np.asarray(basis, float))
    basis = np.pad(basis, ((0, 0), (0, max(0, n - basis.shape[1]))))[:, :n]
    k = np.arange(n)
    err = steady_state(model, w, amp, phase, n) - model.response(amp * np.cos(w * k + phase))
    if natural is not None:
        err = err - np.asarray(natural, float)[:n]
    g = np.column_stack([model.response(b) for b in basis])
    return np.linalg.lstsq(g[n_from:], err[n_from:], rcond=None)[0]
