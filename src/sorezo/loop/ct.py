"""CT loop filter in the structure of the paper's Fig. 3, coefficients by the
impulse-invariant transform of eq. (2).

Time is normalised to the clock period T (= 1/fs); angular frequencies are in
rad/sample.

Structure (our reading of Fig. 3; the paper's text names the blocks — three
resonators H, amplifier gains g, A_H, A_L, an analog adder Sigma, the direct
DAC-to-quantizer path — but gives no wiring or values, so the wiring below is
our choice, stated here so it can be checked against the drawing):

    e(t)   = u(t) - dac(t)                        input subtractor (Fig. 9)
    r1     = H1[g1 * e],  r2 = H2[g2 * r1.bp],  r3 = H3[g3 * r2.bp]   cascade
    y(t)   = sum_k (A_H[k] * r_k.bp + A_L[k] * r_k.lp) - k0 * dac(t)   adder
    v[n]   = sign(y(nT))                          1-bit clocked comparator
    dac(t) = v[n] for t in [nT + d, nT + d + T)   NRZ, excess delay d = 1.4T

Each resonator H_k is the parallel-RLC form of eq. (4) written as a 2-state
gm-C / LC model:  x1' = w_k (in - x2) - (w_k/Q_k) x1,  x2' = w_k x1, so
    bp = x1 = s w_k / (s^2 + s w_k/Q_k + w_k^2) * in    (eq. 4, A = w_k)
    lp = x2 = w_k^2 / (s^2 + s w_k/Q_k + w_k^2) * in    (the "inductor current")
g_k are the inter-stage (resonator input) gains, A_H[k]/A_L[k] the adder
weights of the band-pass / low-pass (quadrature) output of resonator k, and
k0 the direct DAC->quantizer gain that compensates the excess delay ("it is
necessary to add a direct loop between the DAC and the ADC input").  The two
adder weights per resonator are needed because with one NRZ DAC a 6th-order
G(s) has a 5th-degree numerator (eq. 3): 6 taps + k0 = 7 unknowns, matched to
7 independent conditions (6 mode residues + the partial-pulse sample).

Design is with ideal resonators (Q = inf) tuned exactly to the NTF zeros
(w_k = angles of the band-pass NTF zeros), so the CT poles map to the DT
loop-filter poles; g = 1 (unscaled).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from .ntf import NTF, design_bp, loop_filter_impulse

FS = 1.2e9
F0 = FS / 4
BW = 10e6
OSR = FS / (2 * BW)
D_EXCESS = 1.4


@dataclass(frozen=True)
class LoopCoeffs:
    w: tuple          # resonator centre frequencies (rad/sample), 3 values
    g: tuple          # inter-stage gains g1..g3
    a_h: tuple        # adder weights on band-pass outputs
    a_l: tuple        # adder weights on low-pass (quadrature) outputs
    k0: float         # direct DAC -> quantizer gain
    d: float          # excess loop delay the coefficients were derived for (units of T)
    q: tuple = (np.inf, np.inf, np.inf)
    dac_tau: float = 0.0  # DAC-path lag the coefficients were derived for (units of T)
    g_lag_deg: tuple = (0.0, 0.0, 0.0)   # phase lag of the stage-k input at f0 (k = 2, 3; entry 0 unused):
                                         # the narrow-band equivalent g (cos x1 + sin x2) of a lagging coupling

    @property
    def f_hz(self):
        return tuple(wk / (2 * np.pi) * FS for wk in self.w)

    def as_dict(self):
        return {"f_res_MHz": [f / 1e6 for f in self.f_hz], "g": list(self.g),
                "A_H": list(self.a_h), "A_L": list(self.a_l), "k0": self.k0, "d": self.d}


def state_space(w, q, g, g_lag_deg=(0.0, 0.0, 0.0)):
    """A (6x6) and the input vector b (6,) for e = u - dac entering resonator 1. g_lag_deg[k] (k = 1, 2):
    the coupling into stage k+1 lags by that phase at the resonance; with x2 = -j x1 there, the lagging
    input g e^{-j phi} x1 is g (cos phi x1 + sin phi x2) (a narrow-band equivalent, fine for Q >> 1)."""
    A = np.zeros((6, 6))
    for k in range(3):
        i = 2 * k
        wk, qk = w[k], q[k]
        A[i, i] = -wk / qk if np.isfinite(qk) else 0.0
        A[i, i + 1] = -wk
        A[i + 1, i] = wk
        if k > 0:                       # input of stage k = g_k * bp of stage k-1
            ph = np.radians(g_lag_deg[k])
            A[i, i - 2] += wk * g[k] * np.cos(ph)
            A[i, i - 1] += wk * g[k] * np.sin(ph)
    b = np.zeros(6)
    b[0] = w[0] * g[0]
    return A, b


def _phi(A, b, tau):
    """(e^{A tau}, int_0^tau e^{A s} ds b) via one augmented expm."""
    n = A.shape[0]
    M = np.zeros((n + 1, n + 1))
    M[:n, :n] = A
    M[:n, n] = b
    E = expm(M * tau)
    return E[:n, :n], E[:n, n]


def tap_pulse_responses_lag(w, q, g, d, n, tau, g_lag_deg=(0.0, 0.0, 0.0)):
    """As tap_pulse_responses, for a DAC whose output reaches the loop through a first-order lag
    of time constant tau (units of T), the direct path k0 included (the model's dac_tau)."""
    A6, b6 = state_space(w, q, g, g_lag_deg)
    A = np.zeros((7, 7))
    A[:6, :6] = A6
    A[:6, 6] = -b6
    A[6, 6] = -1.0 / tau
    bw = np.zeros(7)
    bw[6] = 1.0 / tau
    R = np.zeros((n, 7))
    _, xend = _phi(A, bw, 1.0)
    for m in range(n):
        t = m - d
        if t <= 0:
            x = np.zeros(7)
        elif t <= 1:
            _, x = _phi(A, bw, t)
        else:
            x = expm(A * (t - 1)) @ xend
        R[m, :6] = x[:6]
        R[m, 6] = -x[6]
    return R


def tap_pulse_responses(w, q, g, d, n, g_lag_deg=(0.0, 0.0, 0.0)):
    """Sampled responses y_i[m], m = 0..n-1, of the 6 states to a unit DAC pulse
    (dac = 1 on [d, d+1)) entering as e = -dac, plus the direct-path sample
    column (1 where d < m <= d+1, the quantizer seeing dac(m^-)).  Returns
    (n x 7) matrix: columns x1,x2 of H1, H2, H3, then -dac(m^-)."""
    A, b = state_space(w, q, g, g_lag_deg)
    b = -b
    R = np.zeros((n, 7))
    _, xend = _phi(A, b, 1.0)            # state at t = d + 1
    for m in range(n):
        t = m - d
        if t <= 0:
            x = np.zeros(6)
        elif t <= 1:
            _, x = _phi(A, b, t)
        else:
            x = expm(A * (t - 1)) @ xend
        R[m, :6] = x
        R[m, 6] = -1.0 if (d < m <= d + 1) else 0.0
    return R


def derive(ntf: NTF | None = None, d: float = D_EXCESS, n_fit: int = 64,
           g=(1.0, 1.0, 1.0), dac_tau: float = 0.0, g_lag_deg=(0.0, 0.0, 0.0)) -> LoopCoeffs:
    """Impulse-invariant design: choose (A_H, A_L, k0) so the sampled NRZ pulse
    response of the CT loop equals l1 = Z^-1{1 - 1/NTF} (eq. 2).  With dac_tau > 0
    the pulse is the NRZ pulse through a first-order lag (a band-limited DAC path);
    7 taps then fit the target in the least-squares sense (not exactly)."""
    if ntf is None:
        _, ntf = design_bp(OSR)
    zk = ntf.zeros[np.imag(ntf.zeros) > 0]
    w = tuple(sorted(float(np.angle(z)) for z in zk))
    assert len(w) == 3
    q = (np.inf,) * 3
    R = (tap_pulse_responses_lag(w, q, g, d, n_fit, dac_tau, g_lag_deg) if dac_tau > 0 else
         tap_pulse_responses(w, q, g, d, n_fit, g_lag_deg))
    target = loop_filter_impulse(ntf, n_fit)
    c, *_ = np.linalg.lstsq(R, target, rcond=None)
    return LoopCoeffs(w=w, g=tuple(float(x) for x in g), a_h=tuple(float(x) for x in c[0:6:2]),
                      a_l=tuple(float(x) for x in c[1:6:2]),
                      k0=float(c[6]), d=float(d), dac_tau=float(dac_tau),
                      g_lag_deg=tuple(float(x) for x in g_lag_deg))


def coeff_vector(c: LoopCoeffs) -> np.ndarray:
    return np.array([c.a_h[0], c.a_l[0], c.a_h[1], c.a_l[1], c.a_h[2], c.a_l[2], c.k0])


def ct_pulse_response(c: LoopCoeffs, n: int, d: float | None = None) -> np.ndarray:
    """Sampled pulse response of the CT loop (optionally at another delay)."""
    R = tap_pulse_responses(c.w, c.q, c.g, c.d if d is None else d, n, c.g_lag_deg)
    return R @ coeff_vector(c)


def loop_tf(c: LoopCoeffs, s):
    """G(s) from dac to y (without the e^{-sd}), for plotting / checks."""
    A, b = state_space(c.w, c.q, c.g, c.g_lag_deg)
    C = coeff_vector(c)[:6]
    s = np.atleast_1d(np.asarray(s, complex))
    out = np.empty(len(s), complex)
    I = np.eye(6)
    for i, si in enumerate(s):
        out[i] = -C @ np.linalg.solve(si * I - A, b) - c.k0
    return out


def derive_scaled(ntf: NTF | None = None, d: float = D_EXCESS, amp_db: float = -6.0,
                  N: int = 2 ** 14) -> LoopCoeffs:
    """Derive, then set g2, g3 so the three resonators' peak band-pass/low-pass
    state swings at amp_db are equal to resonator 1's (dynamic-range scaling),
    and re-derive the adder weights for the new g (the NTF is unchanged)."""
    from .model import Tone, simulate, tone_bin
    c = derive(ntf, d)
    r = simulate(Tone(10 ** (amp_db / 20), tone_bin(N), N, 0.3), c)
    m = [max(r.x_max[2 * k], r.x_max[2 * k + 1]) for k in range(3)]
    alpha = float(m[0] / m[1])
    beta = float(m[0] / (alpha * m[2]))
    return derive(ntf, d, g=(1.0, alpha, beta))
