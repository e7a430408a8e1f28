"""Continuous-time behavioural model of the 6th-order band-pass modulator.

Exact state-space integration between clock edges: the loop filter (6 states),
the input tone generator (an undamped oscillator, plus one at 3 f_in for the
input-stage HD3), and optionally a first-order DAC settling state are
integrated with matrix exponentials over the two sub-intervals of each clock
period split by the delayed DAC edge (t = nT + frac(d)).  Nothing is
approximated by a DT equivalent; the only first-order approximation is the
clock-jitter term (edge displacement -> charge error (dac_old - dac_new)*dt
injected at the edge).

Time unit T = 1/fs.  Amplitudes in DAC full-scale units (DAC levels +-1 ->
0 dBFS sine has amplitude 1).
"""
from __future__ import annotations

import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from .ct import BW, F0, FS, LoopCoeffs, coeff_vector, derive, derive_scaled, state_space
from .ntf import sndr as _sndr


@dataclass(frozen=True)
class NonIdeal:
    f0_error: float | tuple = 0.0      # relative resonator-frequency error (scalar or per resonator)
    q: float | tuple = np.inf          # resonator quality factor (scalar or per resonator)
    gain_error: float = 0.0            # relative error on the resonator input gains g (= A of eq. 4)
    input_noise_rms: float = 0.0       # input-referred noise, rms per clock sample (ZOH), FS units
    a3: float = 0.0                    # input-stage cubic: u_eff = u - a3 u^3 (exact for tone input)
    delay_error: float = 0.0           # comparator/DAC delay error, units of T (d = coeffs.d + this)
    hysteresis: float = 0.0            # comparator hysteresis (FS units at quantizer input)
    dac_level_error: tuple = (0.0, 0.0)  # (+level, -level) relative errors: +1+ep, -(1+en)
    dac_tau: float = 0.0               # DAC first-order settling time constant, units of T (0 = ideal)
    jitter_rms: float = 0.0            # rms clock jitter of the DAC edges, seconds
    seed: int = 0
    # --- handled by the sub-stepped simulator (loop/fine.py) when non-zero ---
    a3_res: tuple = (0.0, 0.0, 0.0)    # cubic on each resonator's band-pass output: f(x) = x - a3 x^3
    a3_e: float = 0.0                  # cubic on resonator 1's input e = u - dac (input coupler)
    comp_offset: float = 0.0           # comparator offset, FS units at the quantizer input
    substeps: int = 8                  # sub-steps per clock period in the fine simulator

    def __post_init__(self):
        from ..errors import SorezoError
        if len(tuple(self.a3_res)) != 3:
            raise SorezoError("NonIdeal.a3_res needs three values (one per resonator)")
        if self.dac_tau < 0 or self.jitter_rms < 0 or self.input_noise_rms < 0:
            raise SorezoError("NonIdeal: dac_tau, jitter_rms and input_noise_rms must be >= 0")
        if np.any(np.asarray(_tri(self.q), float) <= 0):
            raise SorezoError("NonIdeal.q must be > 0")
        if int(self.substeps) < 1:
            raise SorezoError("NonIdeal.substeps must be >= 1")

    @property
    def needs_fine(self) -> bool:
        return bool(any(self.a3_res) or self.a3_e)


@dataclass(frozen=True)
class Tone:
    amp: float                  # peak amplitude, FS units
    k: int                      # FFT bin (coherent over N samples)
    N: int
    phase: float = 0.0

    @property
    def w(self):               # rad/sample
        return 2 * np.pi * self.k / self.N


@dataclass
class SimResult:
    v: np.ndarray
    y: np.ndarray          # quantizer input samples y(nT^-)
    y_max: float
    x_max: np.ndarray
    seconds: float
    swing: dict | None = None   # fine simulator only: rms/peak of e and of each state (FS units)


def _tri(x):
    return tuple(x) if np.ndim(x) else (x, x, x)


def _build(coeffs: LoopCoeffs, ni: NonIdeal, tone: Tone | None):
    """Augmented continuous-time system  z' = Ac z + Bd dac + Bn n + Bu u_zoh."""
    w = tuple(wk * (1 + e) for wk, e in zip(coeffs.w, _tri(ni.f0_error)))
    q = _tri(ni.q)
    g = tuple(gk * (1 + ni.gain_error) for gk in coeffs.g)
    A6, b6 = state_space(w, q, g, getattr(coeffs, "g_lag_deg", (0.0, 0.0, 0.0)))   # b6: input of e = u - dac
    n = 6
    idx_w = idx_t = None
    if ni.dac_tau > 0:
        idx_w = n; n += 1
    if tone is not None:
        idx_t = n; n += 4
    Ac = np.zeros((n, n))
    Ac[:6, :6] = A6
    Bd = np.zeros(n); Bu = np.zeros(n)
    Bu[:6] = b6
    if idx_w is not None:
        Ac[idx_w, idx_w] = -1 / ni.dac_tau
        Bd[idx_w] = 1 / ni.dac_tau
        Ac[:6, idx_w] = -b6
    else:
        Bd[:6] = -b6
    if idx_t is not None:
        wt = tone.w
        i = idx_t  # states: c1 s1 (f_in), c3 s3 (3 f_in); u = s1 + s3
        Ac[i, i + 1] = -wt; Ac[i + 1, i] = wt
        Ac[i + 2, i + 3] = -3 * wt; Ac[i + 3, i + 2] = 3 * wt
        Ac[:6, i + 1] = b6
        Ac[:6, i + 3] = b6
    C = np.zeros(n)
    C[:6] = coeff_vector(coeffs)[:6]
    return Ac, Bd, Bu, C, idx_w, idx_t


def split_delay(coeffs: LoopCoeffs, ni: NonIdeal) -> tuple[int, float]:
    """Total loop delay (in T) split into whole periods D and the fraction dd (0 when within 1e-12)."""
    d = coeffs.d + ni.delay_error
    if d < 0:
        raise ValueError("total loop delay must be >= 0")
    D = int(np.floor(d + 1e-12))
    dd = d - D
    return D, (0.0 if dd < 1e-12 else dd)


def _disc(Ac, B, tau):
    """Phi = e^{Ac tau}, Gamma_j = int_0^tau e^{Ac s} ds B[:, j]."""
    n, m = Ac.shape[0], B.shape[1]
    M = np.zeros((n + m, n + m))
    M[:n, :n] = Ac
    M[:n, n:] = B
    E = expm(M * tau)
    return E[:n, :n], E[:n, n:]


def simulate(u, coeffs: LoopCoeffs, nonideal: NonIdeal = NonIdeal(), n: int | None = None) -> SimResult:
    """Run the CT modulator.  `u` is a Tone (exact sinusoid, n = tone.N cycles)
    or an array of per-cycle input values (held over each clock period)."""
    ni = nonideal
    if ni.needs_fine:
        from .fine import simulate_fine
        return simulate_fine(u, coeffs, ni, n)
    t0 = time.perf_counter()
    tone = u if isinstance(u, Tone) else None
    if tone is not None:
        N = tone.N if n is None else n
        uz = None
    else:
        uz = np.asarray(u, float)
        if ni.a3:
            uz = uz - ni.a3 * uz ** 3
        N = len(uz)
    Ac, Bd, Bu, C, idx_w, idx_t = _build(coeffs, ni, tone)
    ns = Ac.shape[0]
    D, dd = split_delay(coeffs, ni)
    B = np.column_stack([Bd, Bu])
    if dd > 0:
        P1, G1 = _disc(Ac, B, dd)
        P2, G2 = _disc(Ac, B, 1 - dd)
        M = P2 @ P1
        Gd1 = P2 @ G1[:, 0]; Gd2 = G2[:, 0]
        Gu = P2 @ G1[:, 1] + G2[:, 1]
        J = P2 @ Bd
    else:
        M, G = _disc(Ac, B, 1.0)
        Gd1 = np.zeros(ns); Gd2 = G[:, 0]
        Gu = G[:, 1]
        J = M @ Bd
    ep, en = ni.dac_level_error
    lev = (-(1 + en), 1 + ep, 0.0)     # index 0 -> v = -1, 1 -> v = +1, 2 -> DAC off (before t = 0)
    gtab = [[Gd1 * lev[i1] + Gd2 * lev[i2] for i2 in (0, 1, 2)] for i1 in (0, 1, 2)]

    rng = np.random.default_rng(ni.seed)
    extra = np.zeros((N, ns))
    if uz is not None:
        extra += uz[:, None] * Gu[None, :]
    if ni.input_noise_rms > 0:
        extra += (ni.input_noise_rms * rng.standard_normal(N))[:, None] * Gu[None, :]
    jit = ni.jitter_rms > 0
    if jit:
        dj = rng.standard_normal(N) * (ni.jitter_rms * FS)   # edge displacement in T
        Jd = dj[:, None] * J[None, :]
    have_extra = bool(np.any(extra))

    z = np.zeros(ns)
    if idx_t is not None:
        a = tone.amp
        a1 = a - 0.75 * ni.a3 * a ** 3
        a3 = 0.25 * ni.a3 * a ** 3
        ph = tone.phase
        # u(t) = a1 sin(w t + ph) + a3 sin(3 w t + 3 ph)  (= u - a3 u^3 for u = a sin)
        z[idx_t:idx_t + 4] = [a1 * np.cos(ph), a1 * np.sin(ph),
                              a3 * np.cos(3 * ph), a3 * np.sin(3 * ph)]
    if idx_w is not None:
        z[idx_w] = 0.0
    hist = np.full(N + D + 2, 2, dtype=np.int8)   # v index history, offset D+1; DAC off before start
    off = D + 1
    k0 = coeffs.k0
    h = ni.hysteresis
    cofs = ni.comp_offset
    Cw = C
    vprev = 0
    ymax = 0.0
    xmax = np.zeros(6)
    dot = np.dot
    out = np.empty(N, dtype=np.int8)
    ys = np.zeros(N)
    for k in range(N):
        i1 = hist[k + off - D - 1]          # v[k-D-1]: DAC value before the edge
        if idx_w is None:
            y = dot(Cw, z) - k0 * lev[i1]
        else:
            y = dot(Cw, z) - k0 * z[idx_w]
        s = y + (h if vprev else -h) if h else y
        s += cofs
        vi = 1 if s > 0 else 0
        out[k] = vi
        ys[k] = y
        hist[k + off] = vi
        vprev = vi
        i2 = hist[k + off - D]              # v[k-D]: DAC value after the edge
        i1b, i2b = i1, i2
        z = M @ z + gtab[i1b][i2b]
        if have_extra:
            z = z + extra[k]
        if jit and i1b != i2b:
            z = z + (lev[i1b] - lev[i2b]) * Jd[k]
        ay = abs(y)
        if ay > ymax:
            ymax = ay
        if (k & 255) == 0:
            np.maximum(xmax, np.abs(z[:6]), out=xmax)
            if ymax > 1e6:      # diverged: stop early
                out[k:] = 0
                break
    v = np.where(out > 0, 1.0, -1.0)
    return SimResult(v=v, y=ys, y_max=float(ymax), x_max=xmax, seconds=time.perf_counter() - t0)


# ------------------------------------------------------------------ analysis
def tone_bin(N: int, offset_hz: float = 1.0e6) -> int:
    k = int(round((F0 + offset_hz) / FS * N))
    return k | 1                                  # odd -> coprime with N = 2^m


def band_bins(N: int):
    df = FS / N
    return int(np.floor((F0 - BW / 2) / df)), int(np.ceil((F0 + BW / 2) / df))


def sndr_of(v: np.ndarray, k: int) -> float:
    """SNDR in 10 MHz around 300 MHz; Hann window, signal = bins k +- 3."""
    return _sndr(v, k, band_bins(len(v)), nsig=3)


def run_tone(coeffs, amp_db, ni=NonIdeal(), N=2 ** 15):
    k = tone_bin(N)
    r = simulate(Tone(10 ** (amp_db / 20), k, N, phase=0.3), coeffs, ni)
    return sndr_of(r.v, k), r


def amplitude_sweep(coeffs, amps_db, ni=NonIdeal(), N=2 ** 15, y_limit=50.0):
    """SNDR vs amplitude; a point is 'stable' if the quantizer input stays
    bounded (|y| < y_limit) and the SNDR is positive."""
    out = []
    for a in amps_db:
        s, r = run_tone(coeffs, a, ni, N)
        out.append((a, s, r.y_max, r.y_max < y_limit and s > 0))
    arr = np.array([(a, s, y) for a, s, y, _ in out])
    stable = np.array([st for *_, st in out])
    ipk = int(np.nanargmax(np.where(stable, arr[:, 1], -np.inf)))
    # max stable amplitude: highest amplitude such that it and all lower ones are stable
    ms = None
    for (a, *_), st in zip(out, stable):
        if st:
            ms = a
        else:
            break
    return {"amp_db": arr[:, 0], "sndr_db": arr[:, 1], "y_max": arr[:, 2], "stable": stable,
            "peak_sndr_db": float(arr[ipk, 1]), "peak_amp_db": float(arr[ipk, 0]),
            "max_stable_amp_db": ms}


def psd_plot(v, k, path, title=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    N = len(v)
    w = np.hanning(N + 1)[:N]
    X = np.abs(np.fft.rfft(v * w)) ** 2 / (np.sum(w) ** 2 / 4)   # tone of amp A -> A^2
    f = np.arange(len(X)) * FS / N
    fig, ax = plt.subplots(1, 2, figsize=(12, 4.5))
    for a, (lo, hi) in zip(ax, [(0, FS / 2), (F0 - 30e6, F0 + 30e6)]):
        m = (f >= lo) & (f <= hi)
        a.plot(f[m] / 1e6, 10 * np.log10(X[m] + 1e-30), lw=0.5)
        a.axvspan((F0 - BW / 2) / 1e6, (F0 + BW / 2) / 1e6, color="g", alpha=0.15)
        a.set_xlabel("f (MHz)"); a.set_ylabel("dBFS (Hann, per bin)"); a.grid(alpha=0.3)
    ax[0].set_title(title)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


def sweep_plot(sw, path, label=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.5, 4.5))
    ax.plot(sw["amp_db"], sw["sndr_db"], "o-", label=label or "CT model")
    ax.set_xlabel("input amplitude (dBFS)"); ax.set_ylabel("SNDR in 10 MHz (dB)")
    ax.set_title(f"peak {sw['peak_sndr_db']:.1f} dB @ {sw['peak_amp_db']} dBFS, "
                 f"max stable {sw['max_stable_amp_db']} dBFS")
    ax.grid(alpha=0.3); ax.legend()
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


# ------------------------------------------------------------ sensitivities
def _sweep(coeffs, field, values, amp_db, N, base=NonIdeal()):
    return [(v, run_tone(coeffs, amp_db, replace(base, **{field: v}), N)[0]) for v in values]


def sndr_vs_q(coeffs, qs=(20, 30, 40, np.inf), amp_db=-6.0, N=2 ** 15):
    return _sweep(coeffs, "q", qs, amp_db, N)


def sndr_vs_f0_error(coeffs, errs=(0.0, 0.005, 0.01, 0.02), amp_db=-6.0, N=2 ** 15):
    return _sweep(coeffs, "f0_error", errs, amp_db, N)


def sndr_vs_delay_error(coeffs, errs=(-0.2, -0.1, 0.0, 0.1, 0.2), amp_db=-6.0, N=2 ** 15):
    return _sweep(coeffs, "delay_error", errs, amp_db, N)


def sndr_vs_jitter(coeffs, jit=(0.0, 0.5e-12, 1e-12, 2e-12, 5e-12), amp_db=-6.0, N=2 ** 15):
    return _sweep(coeffs, "jitter_rms", jit, amp_db, N)


def main(outdir="build/loop", N=2 ** 16):
    c = derive_scaled()
    print("coefficients:", c.as_dict())
    k = tone_bin(N)
    r = simulate(Tone(10 ** (-6 / 20), k, N, 0.3), c, NonIdeal())
    print(f"benchmark: {N} cycles ideal model in {r.seconds:.2f} s")
    full = NonIdeal(f0_error=0.002, q=50, gain_error=0.02, input_noise_rms=1e-4, a3=1e-3,
                    delay_error=0.02, hysteresis=1e-3, dac_level_error=(0.01, -0.01),
                    dac_tau=0.05, jitter_rms=0.5e-12, seed=1)
    rf = simulate(Tone(10 ** (-6 / 20), k, N, 0.3), c, full)
    print(f"benchmark: {N} cycles full non-ideal model in {rf.seconds:.2f} s; "
          f"SNDR {sndr_of(rf.v, k):.1f} dB")
    print(f"SNDR ideal -6 dBFS: {sndr_of(r.v, k):.1f} dB")
    psd_plot(r.v, k, Path(outdir) / "psd_ideal.png", "ideal, -6 dBFS")
    psd_plot(rf.v, k, Path(outdir) / "psd_nonideal.png", "non-ideal, -6 dBFS")
    sw = amplitude_sweep(c, np.arange(-40, 0.1, 2.0), N=2 ** 15)
    sweep_plot(sw, Path(outdir) / "sndr_vs_amp.png")
    print("peak SNDR", sw["peak_sndr_db"], "at", sw["peak_amp_db"], "max stable", sw["max_stable_amp_db"])
    for a, s, y, st in zip(sw["amp_db"], sw["sndr_db"], sw["y_max"], sw["stable"]):
        print(f"  {a:6.1f} dBFS  SNDR {s:6.1f}  |y|max {y:8.2f}  {'ok' if st else 'UNSTABLE'}")
    sens = {"q": sndr_vs_q(c), "f0_error": sndr_vs_f0_error(c),
            "delay_error": sndr_vs_delay_error(c), "jitter_rms": sndr_vs_jitter(c)}
    for name, rows in sens.items():
        print(name, ", ".join(f"{x:g}: {s:.1f} dB" for x, s in rows))
    return c, sw, sens


if __name__ == "__main__":
    main()
