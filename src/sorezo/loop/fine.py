"""Sub-stepped CT simulator for the non-linear cases of the behavioural model.

The exact simulator in model.py integrates a linear system between clock and
DAC edges with one matrix exponential.  A cubic at a resonator output or at
the input coupler makes the loop filter non-linear, so here each of the two
sub-intervals of a clock period (split by the delayed DAC edge) is cut into
sub-steps and integrated with the second-order exponential time-differencing
scheme ETD2RK (Cox & Matthews 2002): the linear part (resonators, tone
generator, DAC settling state) stays exact, only the small non-linear forcing
is approximated (linear in time over a sub-step).  With every cubic at zero
the result equals the exact simulator (tested).

Non-linearities (all in model units, DAC full scale = 1):
  f_k(x) = x - a3_res[k] x^3 (held constant beyond its turning point, so the
           characteristic saturates instead of folding back) on the band-pass output x of resonator k, seen by
           the next resonator's input and by the adder;
  f_e(e) = e - a3_e e^3 on resonator 1's input e = u - dac (the input coupler
           sees the full DAC square wave, not only the in-band error).

The swing record (rms and peak over every sub-step, after a settling
interval of 256 clocks) is what the report uses for "the signal actually seen
at each resonator input/output".
"""
from __future__ import annotations

import time

import numpy as np
from scipy.linalg import expm

from .ct import LoopCoeffs
from .model import FS, NonIdeal, SimResult, Tone, _build, split_delay

SETTLE = 256


def _etd(Ac, h):
    """Phi = e^{A h}, G1 = int_0^h e^{A s} ds, G2 = int_0^h e^{A (h-s)} s ds / h."""
    n = Ac.shape[0]
    M = np.zeros((3 * n, 3 * n))
    M[:n, :n] = Ac
    M[:n, n:2 * n] = np.eye(n)
    M[n:2 * n, 2 * n:] = np.eye(n)
    E = expm(M * h)
    return E[:n, :n], E[:n, n:2 * n], E[:n, 2 * n:] / h


def simulate_fine(u, coeffs: LoopCoeffs, ni: NonIdeal, n: int | None = None) -> SimResult:
    t0 = time.perf_counter()
    tone = u if isinstance(u, Tone) else None
    if tone is not None:
        N = tone.N if n is None else n
        uz = np.zeros(N)
    else:
        uz = np.asarray(u, float).copy()
        if ni.a3:
            uz = uz - ni.a3 * uz ** 3
        N = len(uz)
    Ac, Bd, Bu, C, idx_w, idx_t = _build(coeffs, ni, tone)
    ns = Ac.shape[0]
    rng = np.random.default_rng(ni.seed)
    if ni.input_noise_rms > 0:
        uz = uz + ni.input_noise_rms * rng.standard_normal(N)
    dj = rng.standard_normal(N) * (ni.jitter_rms * FS) if ni.jitter_rms > 0 else None

    D, dd = split_delay(coeffs, ni)
    m = int(ni.substeps)
    parts = []                                    # (n_sub, Phi, G1, G2) per sub-interval
    for length in (dd, 1.0 - dd):
        if length <= 0:
            parts.append(None)
            continue
        k = max(1, int(round(m * length)))
        parts.append((k,) + _etd(Ac, length / k))

    # non-linear forcing: r(z) = sum_k col_k * (f_k(x_k) - x_k) + Bu' * (f_e(e) - e)
    b_in = Bu.copy()                              # input vector of e (resonator 1, gain w1 g1)
    col = [Ac[:, 2 * k].copy() for k in range(3)]  # how x_k enters the other states ...
    for k in range(3):                            # ... minus its own-resonator terms
        col[k][2 * k] = 0.0
        col[k][2 * k + 1] = 0.0
    a3r = [float(a) for a in ni.a3_res]
    a3e = float(ni.a3_e)
    ah = list(coeffs.a_h)
    k0 = coeffs.k0
    ep, en = ni.dac_level_error
    lev = (-(1 + en), 1 + ep, 0.0)
    it = idx_t

    def u_of(z, k):
        return (z[it + 1] + z[it + 3] + uz[k]) if it is not None else uz[k]

    def dac_of(z, lv):
        return z[idx_w] if idx_w is not None else lv

    xm_r = [1 / np.sqrt(3 * a) if a > 0 else np.inf for a in a3r]
    xm_e = 1 / np.sqrt(3 * a3e) if a3e > 0 else np.inf

    def dev(x, a, xm):
        """f(x) - x for the cubic f(x) = x - a x^3, held at its turning point |x| = 1/sqrt(3a)
        beyond it (a monotone saturating characteristic, not a fold-back)."""
        xc = xm if x > xm else (-xm if x < -xm else x)
        return xc - a * xc * xc * xc - x

    def forcing(z, k, lv):
        r = np.zeros(ns)
        for j in range(3):
            if a3r[j]:
                r += col[j] * dev(z[2 * j], a3r[j], xm_r[j])
        if a3e:
            e = u_of(z, k) - dac_of(z, lv)
            r += b_in * dev(e, a3e, xm_e)
        return r

    hist = np.full(N + D + 2, 2, dtype=np.int8)
    off = D + 1
    z = np.zeros(ns)
    if tone is not None:
        a = tone.amp
        a1 = a - 0.75 * ni.a3 * a ** 3
        a3 = 0.25 * ni.a3 * a ** 3
        ph = tone.phase
        z[it:it + 4] = [a1 * np.cos(ph), a1 * np.sin(ph), a3 * np.cos(3 * ph), a3 * np.sin(3 * ph)]
    out = np.empty(N, dtype=np.int8)
    ys = np.zeros(N)
    ymax = 0.0
    xmax = np.zeros(6)
    # swing accumulators: e, x1..x6, resonator inputs (g_k * w_k-scaled inputs in FS units)
    s_pk = np.zeros(7)
    s_sq = np.zeros(7)
    cnt = 0
    cofs = ni.comp_offset
    h = ni.hysteresis
    vprev = 0
    for k in range(N):
        i1 = hist[k + off - D - 1]
        lv1 = lev[i1]
        y = float(np.dot(C, z)) - k0 * dac_of(z, lv1)
        for j in range(3):
            if a3r[j]:
                y += ah[j] * dev(z[2 * j], a3r[j], xm_r[j])
        s = y + ((h if vprev else -h) if h else 0.0) + cofs
        vi = 1 if s > 0 else 0
        out[k] = vi
        ys[k] = y
        hist[k + off] = vi
        vprev = vi
        i2 = hist[k + off - D]
        for ip, (part, lv) in enumerate(((parts[0], lv1), (parts[1], lev[i2]))):
            if ip == 1 and dj is not None and i1 != i2:   # the DAC edge, displaced by the jitter
                z = z + (lev[i1] - lev[i2]) * dj[k] * Bd
            if part is None:
                continue
            nsub, P, G1, G2 = part
            b = Bd * lv + Bu * uz[k]          # uz: held input (array input) and input noise
            for _ in range(nsub):
                r0 = forcing(z, k, lv)
                zp = P @ z + G1 @ (b + r0)
                r1 = forcing(zp, k, lv)
                z = zp + G2 @ (r1 - r0)
                if k >= SETTLE:
                    e = u_of(z, k) - dac_of(z, lv)
                    v7 = np.empty(7)
                    v7[0] = e
                    v7[1:] = z[:6]
                    np.maximum(s_pk, np.abs(v7), out=s_pk)
                    s_sq += v7 * v7
                    cnt += 1
        ay = abs(y)
        if ay > ymax:
            ymax = ay
        np.maximum(xmax, np.abs(z[:6]), out=xmax)
        if ymax > 1e6:
            out[k:] = 0
            break
    v = np.where(out > 0, 1.0, -1.0)
    rms = np.sqrt(s_sq / max(cnt, 1))
    g = coeffs.g
    swing = {"e_rms": rms[0], "e_peak": s_pk[0],
             "bp_rms": rms[1:7:2].tolist(), "bp_peak": s_pk[1:7:2].tolist(),
             "lp_rms": rms[2:7:2].tolist(), "lp_peak": s_pk[2:7:2].tolist()}
    # resonator k input in FS units: g1*e for k = 1, g_k * f(bp_{k-1}) for k = 2, 3 (cubic neglected here)
    swing["in_rms"] = [g[0] * rms[0], g[1] * rms[1], g[2] * rms[3]]
    swing["in_peak"] = [g[0] * s_pk[0], g[1] * s_pk[1], g[2] * s_pk[3]]
    swing = {k: (float(v_) if np.isscalar(v_) else [float(x) for x in v_]) for k, v_ in swing.items()}
    return SimResult(v=v, y=ys, y_max=float(ymax), x_max=xmax, seconds=time.perf_counter() - t0,
                     swing=swing)
