"""H(z) of a sampled-data block identified from a short record, transient included.

An SC biquad is, per clock period, a low-order linear difference equation. With one output sample
y[n] and one input sample x[n] per period (aligned as welkin.biquadsim.transfer.sampled aligns them),

    y[n] + a1 y[n-1] + ... + a_na y[n-na] = b0 x[n] + ... + b_nb-1 x[n-nb+1] + c

holds at every n, in the settling transient as well as in steady state, so a least-squares fit of
(a, b, c) over a record that starts while the block is still settling gives H(z) = B(z^-1)/A(z^-1)
without waiting for the transient to die. c carries the output offset (DC level c / A(1)).
The record must excite the block at more frequencies than there are coefficients (a multi-tone).

kicks() is the inverse use: two input pulses that cancel the natural response a tone would start,
so a THD window can open a few periods after the tone starts instead of after many time constants.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter


class IdentError(ValueError):
    """Record too short, or a model that does not describe it."""


@dataclass
class Arx:
    a: np.ndarray        # [1, a1, .., a_na]
    b: np.ndarray        # [b0, .., b_nb-1]
    c: float             # constant term (offset)
    rms: float           # rms equation residual over the fitted samples (V)
    y_rms: float         # rms of the fitted output samples (V), for scale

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


def arx_fit(y, x, na: int = 2, nb: int = 3, max_rel_rms: float = 1e-2) -> Arx:
    """Least-squares ARX fit of per-period samples y (output) and x (input), equal length."""
    y = np.asarray(y, float)
    x = np.asarray(x, float)
    if len(y) != len(x):
        raise IdentError(f"{len(y)} output samples against {len(x)} input samples")
    k0 = max(na, nb - 1)
    n = len(y) - k0
    if n < 3 * (na + nb + 1):
        raise IdentError(f"{len(y)} samples: too few to fit {na + nb + 1} coefficients")
    rows = np.arange(k0, len(y))
    m = np.column_stack([-y[rows - i] for i in range(1, na + 1)] +
                        [x[rows - i] for i in range(nb)] + [np.ones(n)])
    # Columns differ in scale (output vs input, constant): scale them so the solve is well posed.
    s = np.linalg.norm(m, axis=0)
    s[s == 0] = 1.0
    coef, *_ = np.linalg.lstsq(m / s, y[rows], rcond=None)
    coef = coef / s
    res = y[rows] - m @ coef
    y_rms = float(np.sqrt(np.mean(y[rows] ** 2)))
    fit = Arx(np.r_[1.0, coef[:na]], coef[na:na + nb], float(coef[-1]),
              float(np.sqrt(np.mean(res ** 2))), y_rms)
    if not y_rms > 0 or fit.rms > max_rel_rms * y_rms:
        raise IdentError(f"order-{na} model does not describe the record: residual {fit.rms:.3g} V "
                         f"against {y_rms:.3g} V rms")
    if np.any(np.abs(np.roots(fit.a)) >= 1):
        raise IdentError("identified model is unstable")
    return fit


def steady_state(model: Arx, w: float, amp: float, phase: float, n: int) -> np.ndarray:
    """The model's steady output to amp*cos(w k + phase), k = 0..n-1 (w in rad per sample)."""
    k = np.arange(n)
    return np.real(model.h(w / (2 * np.pi), 1.0) * amp * np.exp(1j * (w * k + phase)))


def kicks(model: Arx, w: float, amp: float, phase: float, basis, n_from: int, n_fit: int = 60
          ) -> np.ndarray:
    """Weights of extra input signals (basis: rows of samples from the tone's start, zero after
    their end) that, added to a tone amp*cos(w k + phase) started at k = 0 on a rested block,
    leave the output on the tone's steady state from sample n_from on (least squares over n_fit
    samples; a second-order block has two natural modes, so two basis signals cancel them)."""
    n = n_from + n_fit
    basis = np.atleast_2d(np.asarray(basis, float))
    basis = np.pad(basis, ((0, 0), (0, max(0, n - basis.shape[1]))))[:, :n]
    k = np.arange(n)
    err = steady_state(model, w, amp, phase, n) - model.response(amp * np.cos(w * k + phase))
    g = np.column_stack([model.response(b) for b in basis])
    c, *_ = np.linalg.lstsq(g[n_from:], err[n_from:], rcond=None)
    return c
