"""Loop report (issue 3): ideal SQNR, behavioural SNDR at tt/ss/ff from the cells'
measured values, sensitivities, resonator-linearity requirement; writes
build/loop/report.json (view "behavioural") and plots in build/loop/.

Every input value of the behavioural run carries its source: the cell report
and view it was read from, or "nominal" / "hand" with the reason when no cell
has measured it yet.

Units: the model works in DAC full-scale units (DAC levels +-1).  V_FS is the
differential peak voltage of one full-scale unit at the first resonator's
input: the modulator's realised scale (its loop scaling's V_u at resonator 1,
build/modulator/report.json) once the modulator has run, else a DAC report's
step into its bench load, else 50 mV (100 mVpp differential full scale,
PORTING.md noise budget).
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import BUILD_DIR
from ..errors import SorezoError
from .ct import BW, D_EXCESS, F0, FS, OSR, derive, derive_scaled
from .model import NonIdeal, Tone, amplitude_sweep, psd_plot, run_tone, simulate, sndr_of, sweep_plot, tone_bin
from .ntf import design_bp, lp_sqnr_sweep, simulate_dt

V_FS_NOMINAL = 0.050          # V peak differential per full-scale unit (PORTING.md noise budget)
AMP_DB = -6.0                 # the spec row's test tone
AMPS_SWEEP_DB = (-30.0, -20.0, -12.0, -8.0, -6.0, -4.0, -3.0, -2.0, -1.0)   # SNDR-vs-amplitude sweep (dBFS)
SNDR_LIMIT_DB = 55.0          # spec row `sndr` (read from spec.yaml when available)
C1DB = 1 - 10 ** (-1 / 20)    # 1 dB compression: 1 - 3/4 a X^2 = 10^(-1/20)
JITTER_NOMINAL_S = 0.5e-12    # no clock cell yet: an on-chip 1.2 GHz clock, hand value
FORMS = {"short": 2 ** 14, "long": 2 ** 16}
X1DB_SHORT = (0.5, 1.0, 1.5, 2.0, 3.0, 5.0)          # 1 dB points swept (FS units, output-referred)
X1DB_LONG = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0)


# ------------------------------------------------------------- unit conversions
def a3_from_x1db(x1db: float) -> float:
    """Cubic coefficient whose 1 dB compression amplitude (linear, peak) is x1db."""
    return 4 * C1DB / 3 / x1db ** 2


def x1db_from_p1db(p1db_in_mv_pp: float, q: float, v_fs: float = V_FS_NOMINAL) -> float:
    """Resonator input 1 dB point at f0 (bench, mVpp differential) -> output-referred 1 dB amplitude
    in model units.  The model resonator's gain at f0 is Q (eq. 4 with A = w0); the physical
    one's is gain_pk = (A/w0) Q, and its output unit is (A/w0) V_FS, so the output-referred
    amplitude in model units is X = (P1dB_pp / 2) Q / V_FS, independent of A/w0."""
    return p1db_in_mv_pp * 1e-3 / 2 * q / v_fs


def p1db_from_x1db(x1db: float, q: float, v_fs: float = V_FS_NOMINAL) -> float:
    """Inverse of x1db_from_p1db: the bench figure (mVpp at f0) a resonator of this Q needs."""
    return 2 * x1db * v_fs / q * 1e3


def noise_rms_per_sample(vn_rthz: float, v_fs: float = V_FS_NOMINAL) -> float:
    """Input-referred white density (V/rtHz, one-sided, differential) -> rms of the model's
    clock-held input noise sample (FS units).  Held white noise of rms s has one-sided density
    2 s^2 T sinc^2(f T); at f0 = fs/4, sinc = sin(pi/4)/(pi/4)."""
    sinc = math.sin(math.pi * F0 / FS) / (math.pi * F0 / FS)
    return vn_rthz * math.sqrt(FS / 2) / sinc / v_fs


# ------------------------------------------------------------- inputs from cell reports
@dataclass
class Value:
    value: float
    source: str

    def as_dict(self):
        return {"value": self.value, "source": self.source}


def _load(build: Path, cell: str):
    p = Path(build) / cell / "report.json"
    if not p.is_file():
        return None
    try:
        return json.loads(p.read_text())
    except (json.JSONDecodeError, OSError):
        return None


def _pick(rep, corner: str, names, views=("extracted", "schematic")):
    """First finite value of any of `names` at `corner`, preferring the extracted view.
    Returns (value, view, name) or None."""
    if not rep:
        return None
    for view in views:
        if view == "extracted" and not rep.get("has_layout"):
            continue
        m = rep.get("views", {}).get(view, {}).get(corner, {}) or {}
        for n in names:
            v = m.get(n)
            if isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v):
                return float(v), view, n
    for n in names:                               # corner-independent figures
        v = (rep.get("layout") or {}).get(n)
        if isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v):
            return float(v), "layout", n
    return None


def modulator_v_u(mod_report) -> float | None:
    """The modulator's realised full-scale voltage at resonator 1's input per model unit (V, differential
    peak), from its loop scaling (build/modulator/report.json), or None."""
    return _positive((((mod_report or {}).get("scaling") or {}).get("got") or {}).get("v_u_at_r1"))


def modulator_input_fs(mod_report) -> float | None:
    """The modulator's input full scale per model unit (V, differential peak), from its loop scaling."""
    v = _positive(((mod_report or {}).get("scaling") or {}).get("input_fs_mv"))
    return v * 1e-3 if v else None


def _positive(v) -> float | None:
    """v as a float if it is a finite positive number, else None (a report field not measured or invalid)."""
    return float(v) if isinstance(v, (int, float)) and math.isfinite(v) and v > 0 else None


def gather_inputs(corner: str, build: Path = BUILD_DIR, use_linearity: bool = True,
                  skip: tuple = ()) -> dict[str, Value]:
    """The behavioural run's inputs at one corner, each with its source (cells in `skip` are
    treated as not reported)."""
    ld = lambda cell: None if cell in skip else _load(build, cell)
    res = ld("resonator")
    dac = ld("dac")
    cmp_ = ld("comparator_chain")
    qz = ld("quantizer")
    sub = ld("subtractor")
    out: dict[str, Value] = {}

    def src(cell, hit):
        return f"build/{cell}/report.json {hit[1]}/{corner} {hit[2]}"

    # full-scale voltage at the resonator input
    h = _pick(dac, corner, ["v_fs_mv", "full_scale_mv", "step_mv"])
    mod = ld("modulator")
    v_u = modulator_v_u(mod)
    if v_u:   # the scale the transistor-level loop runs at: the resonators' P1dB and noise against it
        out["v_fs"] = Value(v_u, "build/modulator/report.json scaling.got.v_u_at_r1: the modulator's realised "
                                 "volts at resonator 1's input per model unit (loop scaling, schematic tt)")
    elif h:   # the DAC's step into its bench load: a stand-in until the modulator has been scaled
        out["v_fs"] = Value(h[0] * 1e-3, src("dac", h) + " (into the DAC bench's load, not at resonator 1)")
    else:
        out["v_fs"] = Value(V_FS_NOMINAL, "nominal: 100 mVpp differential full scale (PORTING.md noise budget)")
    v_fs = out["v_fs"].value
    # resonator
    h = _pick(res, corner, ["f0_mhz"])
    out["f0_error"] = (Value(h[0] / (F0 / 1e6) - 1, src("resonator", h)) if h else
                       Value(0.0, "nominal: no resonator report"))
    h = _pick(res, corner, ["q_3db"])
    out["q"] = Value(h[0], src("resonator", h)) if h else Value(40.0, "nominal: trim target Q = 40")
    h = _pick(res, corner, ["inoise_int_uv"])
    if h:
        vn = h[0] * 1e-6 / math.sqrt(BW)
        out["vn_rthz"] = Value(vn, src("resonator", h) + " / sqrt(10 MHz)")
    else:
        out["vn_rthz"] = Value(22e-6 / math.sqrt(BW), "nominal: the res_noise_in limit, 22 uVrms in 10 MHz")
    hs = _pick(sub, corner, ["inoise_int_uv"]) or (
        (lambda x: (x[0] * 1e6, x[1], x[2]) if x else None)(_pick(sub, corner, ["inoise_int_v"])))
    if hs:
        vs = hs[0] * 1e-6 / math.sqrt(BW)
        fs_in = modulator_input_fs(mod)
        # the subtractor's noise is referred to the modulator input: at resonator 1 it is scaled by the loop's
        # V_u over the input full scale (without the modulator's scaling both are taken at one scale)
        k = v_u / fs_in if (v_u and fs_in) else 1.0
        out["vn_rthz"] = Value(math.hypot(out["vn_rthz"].value, vs * k),
                               out["vn_rthz"].source + " (+) " + src("subtractor", hs)
                               + (f" x V_u / input full scale = {k:.3g}" if k != 1.0 else ""))
    out["input_noise_rms"] = Value(noise_rms_per_sample(out["vn_rthz"].value, v_fs),
                                   "from vn_rthz and v_fs (held-noise conversion, sinc at fs/4)")
    g = {c: _pick(res, c, ["gain_pk"]) for c in ("tt", corner)}
    qq = {c: _pick(res, c, ["q_3db"]) for c in ("tt", corner)}
    if all(g.values()) and all(qq.values()):
        ge = (g[corner][0] / qq[corner][0]) / (g["tt"][0] / qq["tt"][0]) - 1
        out["gain_error"] = Value(ge, f"(gain_pk/q_3db) at {corner} over tt, {src('resonator', g[corner])}; "
                                      "the loop's g are set for tt")
    else:
        out["gain_error"] = Value(0.0, "nominal: no resonator gain")
    h = _pick(res, corner, ["p1db_in_mv_pp"], views=("schematic", "extracted"))
    if h and use_linearity:
        x = x1db_from_p1db(h[0], out["q"].value, v_fs)
        out["x1db_res"] = Value(x, src("resonator", h) + f" -> output 1 dB point {x:.3g} FS units "
                                   "(cubic on each of the three resonator outputs)")
    else:
        out["x1db_res"] = Value(math.inf, "none: linear resonators" + ("" if use_linearity else " (disabled)"))
    # DAC
    h = _pick(dac, corner, ["tau_ps"])
    if h:
        out["dac_tau"] = Value(h[0] * 1e-12 * FS, src("dac", h))
    else:
        h = _pick(dac, corner, ["settling_ps", "settling_s"])
        if h:
            t = h[0] * (1e-12 if h[2].endswith("_ps") else 1.0)
            out["dac_tau"] = Value(t / math.log(2 ** 10) * FS,
                                   src("dac", h) + ": settling read as to 0.1 % (tau = t / ln 1024)")
        else:
            out["dac_tau"] = Value(0.0, "nominal: ideal DAC edges (no DAC report)")
    hb = _pick(sub, corner, ["dac_bw_3db_ghz"])
    if hb:   # the subtractor's DAC input is band-limited: a first-order lag in series with the DAC
        tau_s = 1 / (2 * math.pi * hb[0] * 1e9) * FS
        out["dac_tau"] = Value(out["dac_tau"].value + tau_s,
                               (out["dac_tau"].source + " + " if out["dac_tau"].value else "") +
                               src("subtractor", hb) + f": tau = 1/(2 pi bw) = {tau_s:.3f} T (modelled on the "
                               "whole DAC, the k0 path included)")
    add = ld("adder")
    ha = _pick(add, corner, ["bw_3db_ghz"])
    if ha:   # a lag at the adder output acts on every loop path (LTI: same loop as a lag after the DAC)
        tau_a = 1 / (2 * math.pi * ha[0] * 1e9) * FS
        out["dac_tau"] = Value(out["dac_tau"].value + tau_a,
                               (out["dac_tau"].source + " + " if out["dac_tau"].value else "") +
                               src("adder", ha) + f": tau = {tau_a:.3f} T (two lags summed into one tau: "
                               "a first-order approximation)")
    hw = _pick(add, corner, ["weight_max_err_pct"])
    out["adder_weight_err"] = (Value(hw[0] / 100, src("adder", hw) + ": largest weight error; per-weight "
                                     "errors are not reported, so it is a sensitivity (random signs), not "
                                     "applied to the SNDR") if hw else
                               Value(0.0, "nominal: exact adder weights (no adder report)"))
    h = _pick(dac, corner, ["level_asym", "level_mismatch", "fs_error_pct", "full_scale_error_pct"])
    if h:
        e = h[0] / 100 if h[2].endswith("pct") else h[0]
        out["dac_mismatch"] = Value(e, src("dac", h) + ": as a +level error only (asymmetry)")
    else:
        out["dac_mismatch"] = Value(0.0, "nominal: symmetric DAC levels (no DAC report)")
    # loop delay
    # the whole excess loop delay: chain 50 % delay + quantizer clock-to-Q + the DAC's 50 ps allocation
    # (the chain's own delay_ps alone is about 0.85 T and would misstate the loop)
    h = _pick(cmp_, corner, ["loop_delay_with_dac_alloc_ns"])
    if h:
        dly = h[0] * 1e-9 * FS
        out["delay_error"] = Value(dly - D_EXCESS, src("comparator_chain", h) + f" ({dly:.3f} T vs 1.4 T)")
    else:
        out["delay_error"] = Value(0.0, "nominal: 1.4 T exactly (no loop delay in the comparator_chain report)")
    h = _pick(qz, corner, ["offset_mv"]) or _pick(cmp_, corner, ["offset_mv"])
    if h:
        out["comp_offset"] = Value(h[0] * 1e-3 / v_fs, "quantizer/comparator offset_mv over v_fs "
                                   "(adder output scale taken equal to v_fs)")
    else:
        out["comp_offset"] = Value(0.0, "nominal: no offset (no quantizer report)")
    h = _pick(sub, corner, ["p1db_in_mv_pp"], views=("schematic", "extracted"))
    if h and use_linearity:
        x = h[0] * 1e-3 / 2 / v_fs
        out["x1db_u"] = Value(x, src("subtractor", h) + f" -> input 1 dB point {x:.3g} FS units, "
                                 "a cubic on u (the DAC input's cubic on +-1 is a level error only)")
    else:
        out["x1db_u"] = Value(math.inf, "none: linear input stage")
    out["jitter_rms"] = Value(JITTER_NOMINAL_S, "hand value: 0.5 ps rms, no clock cell yet")
    return out


def nonideal_of(inp: dict[str, Value], seed: int = 1) -> NonIdeal:
    x = inp["x1db_res"].value
    a3 = a3_from_x1db(x) if math.isfinite(x) else 0.0
    xu = inp.get("x1db_u", Value(math.inf, "")).value
    return NonIdeal(a3=a3_from_x1db(xu) if math.isfinite(xu) else 0.0, f0_error=inp["f0_error"].value, q=inp["q"].value, gain_error=inp["gain_error"].value,
                    input_noise_rms=inp["input_noise_rms"].value, delay_error=inp["delay_error"].value,
                    dac_level_error=(inp["dac_mismatch"].value, 0.0), dac_tau=inp["dac_tau"].value,
                    jitter_rms=inp["jitter_rms"].value, comp_offset=inp["comp_offset"].value,
                    a3_res=(a3, a3, a3), seed=seed)


# ------------------------------------------------------------- ideal figures
def ideal_sqnr(c, N: int) -> dict:
    """Ideal figures: DT NTF loop and CT loop at -6 dBFS, DT peak over amplitude, and the
    closed-form in-band noise of the 3rd-order optimised-zero prototype."""
    lp, bp = design_bp(OSR)
    d1 = abs(np.polyval(lp.a, 1.0))
    wb = math.pi / OSR
    ibn = (4 / 175) * wb ** 7 / math.pi / d1 ** 2        # int_0^wb w^2 (w^2 - 3/5 wb^2)^2 dw / (pi D(1)^2)
    amps = [-10.0, -8.0, -6.0, -5.0, -4.0, -3.0]
    dt = lp_sqnr_sweep(bp, OSR, amps, N=N, bp=True)
    s_ct, _ = run_tone(c, AMP_DB, NonIdeal(), N)
    return {"osr": OSR, "dt_sqnr_db_vs_amp": dict(zip(amps, dt.tolist())),
            "dt_peak_sqnr_db": float(dt.max()), "dt_sqnr_m6_db": float(dt[amps.index(-6.0)]),
            "ct_sqnr_m6_db": float(s_ct),
            "closed_form_ibn_over_sigma2": ibn,
            "closed_form_sqnr_m6_db": float(10 * math.log10(10 ** (AMP_DB / 10) / 2 / (ibn / 3))),
            "closed_form_note": "linear model, white e of variance 1/3 (Delta = 2), optimised zeros a^2 = 3/5"}


# ------------------------------------------------------------- sensitivities
SWEEPS = {   # name: (NonIdeal field, values, unit)
    "q": ("q", (15, 20, 30, 40, 50, 100, math.inf), ""),
    "f0_error": ("f0_error", (-0.02, -0.01, -0.005, 0.0, 0.005, 0.01, 0.02), "rel."),
    "delay_error": ("delay_error", (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3), "T"),
    "dac_tau": ("dac_tau", (0.0, 0.05, 0.1, 0.2, 0.3), "T"),
    "dac_mismatch": ("dac_level_error", (0.0, 0.01, 0.03, 0.1), "rel. (+level)"),
    "jitter_rms": ("jitter_rms", (0.0, 0.5e-12, 1e-12, 2e-12, 5e-12), "s"),
    "input_noise_rms": ("input_noise_rms", (0.0, 1e-3, 2e-3, 4e-3, 8e-3), "FS/sample"),
    "gain_error": ("gain_error", (-0.2, -0.1, 0.0, 0.1, 0.2), "rel."),
}


def sensitivities(c, N: int, base: NonIdeal = NonIdeal(), names=None) -> dict:
    out = {}
    for name in names or SWEEPS:
        fld, vals, unit = SWEEPS[name]
        rows = []
        for v in vals:
            vv = (v, 0.0) if fld == "dac_level_error" else v
            s, r = run_tone(c, AMP_DB, replace(base, **{fld: vv}), N)
            rows.append([v, float(s)])
        out[name] = {"unit": unit, "points": rows}
    return out


def x1db_sweep(c, N: int, which: str, xs, base: NonIdeal = NonIdeal()) -> list:
    """SNDR vs output-referred 1 dB point of the resonators ('all', 'res1') or the coupler ('e')."""
    rows = []
    for x in xs:
        a = a3_from_x1db(x)
        ni = replace(base, a3_e=a) if which == "e" else replace(
            base, a3_res=(a, a, a) if which == "all" else (a, 0.0, 0.0))
        s, _ = run_tone(c, AMP_DB, ni, N)
        rows.append([float(x), float(s)])
    return rows


def perturb_weights(c, err: float, seed: int):
    """Adder weights A_H, A_L, k0 each scaled by (1 +- err), signs drawn with `seed`."""
    rng = np.random.default_rng(seed)
    sg = rng.choice([-1.0, 1.0], size=7)
    ah = tuple(a * (1 + err * s_) for a, s_ in zip(c.a_h, sg[0:3]))
    al = tuple(a * (1 + err * s_) for a, s_ in zip(c.a_l, sg[3:6]))
    return replace(c, a_h=ah, a_l=al, k0=c.k0 * (1 + err * sg[6]))


def adder_weight_sweep(c, N: int, errs=(0.0, 0.02, 0.05, 0.1, 0.2), n_seeds: int = 6,
                       base: NonIdeal = NonIdeal()) -> list:
    """[err, worst SNDR, median SNDR] over n_seeds random sign patterns."""
    rows = []
    for e in errs:
        ss = [run_tone(perturb_weights(c, e, k) if e else c, AMP_DB, base, N)[0]
              for k in range(n_seeds if e else 1)]
        rows.append([float(e), float(np.min(ss)), float(np.median(ss))])
    return rows


MARGIN_DB = 10.0   # a single non-ideality may use at most 55 + 10 dB: it then costs < 0.5 dB of SNDR


def conclusions(sens: dict, limit: float = SNDR_LIMIT_DB) -> list[str]:
    """One line per sweep: the range of the parameter whose SNDR stays >= limit + MARGIN_DB
    (around the nominal value, contiguous), from the measured sweep points."""
    goal = limit + MARGIN_DB
    out = []
    for name, sw in sens.items():
        pts = [(p[0], p[1]) for p in sw["points"]]
        nominal = {"q": math.inf, "dac_mismatch": 0.0}.get(name, 0.0)
        xs = sorted(pts, key=lambda t: t[0])
        i0 = min(range(len(xs)), key=lambda i: abs(xs[i][0] - nominal) if math.isfinite(nominal)
                 else -xs[i][0] if math.isfinite(xs[i][0]) else -math.inf)
        if xs[i0][1] < goal:
            out.append(f"{name}: the nominal point itself is below {goal:g} dB")
            continue
        lo = hi = i0
        while lo > 0 and xs[lo - 1][1] >= goal:
            lo -= 1
        while hi < len(xs) - 1 and xs[hi + 1][1] >= goal:
            hi += 1
        fmt = lambda v: "inf" if not math.isfinite(v) else f"{v:g}"
        out.append(f"{name} ({sw['unit']}): SNDR >= {goal:g} dB for {fmt(xs[lo][0])} .. {fmt(xs[hi][0])} "
                   f"(swept {fmt(xs[0][0])} .. {fmt(xs[-1][0])}; next points out: "
                   f"{', '.join(f'{fmt(x)}: {v:.1f} dB' for x, v in (xs[lo - 1:lo] + xs[hi + 1:hi + 2]))})")
    return out


def threshold(rows, limit=SNDR_LIMIT_DB):
    """Smallest x such that it and every larger swept x meet the limit (None if the largest fails)."""
    ok = None
    for x, s in sorted(rows, reverse=True):
        if s >= limit:
            ok = x
        else:
            break
    return ok


def swings(c, N: int, ni: NonIdeal = NonIdeal()) -> dict:
    """rms/peak of e = u - dac and of each resonator's input and outputs at -6 dBFS (fine simulator,
    every sub-step), plus the in-band part of e: per bin, E_k = U_k - V_k P_k with the NRZ pulse
    P(f) = sinc(f T) e^{-j 2 pi f T (d + 1/2)} (the DAC holds v[n] on [nT + d, nT + d + T))."""
    from .fine import simulate_fine
    from .model import band_bins
    k = tone_bin(N)
    amp = 10 ** (AMP_DB / 20)
    ph = 0.3
    r = simulate_fine(Tone(amp, k, N, ph), c, ni)
    sw = dict(r.swing)
    V = np.fft.rfft(r.v)
    f = np.arange(len(V)) / N                         # cycles per sample
    d = c.d + ni.delay_error
    P = np.sinc(f) * np.exp(-2j * np.pi * f * (d + 0.5))
    U = np.zeros_like(V)
    U[k] = amp * N / 2 * np.exp(1j * (ph - np.pi / 2))   # u(t) = amp sin(w t + ph), coherent bin
    lo, hi = band_bins(N)
    Ek = (U - V * P)[lo:hi + 1]
    sw["e_inband_rms"] = float(np.sqrt(2 * np.sum(np.abs(Ek) ** 2)) / N)
    sw["e_inband_tone_amp"] = float(2 * abs((U - V * P)[k]) / N)
    sw["stf_at_tone_db"] = float(20 * np.log10(abs(V[k] * P[k] / U[k])))
    return sw


# ------------------------------------------------------------- plots
def _plot_sens(sens: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = list(sens)
    n = len(names)
    cols = 3
    fig, axs = plt.subplots((n + cols - 1) // cols, cols, figsize=(13, 3.2 * ((n + cols - 1) // cols)))
    for ax, name in zip(np.ravel(axs), names):
        pts = np.array([[p[0] if math.isfinite(p[0]) else np.nan, p[1]] for p in sens[name]["points"]], float)
        x = pts[:, 0]
        if name == "q":
            x = np.where(np.isnan(x), 1000.0, x)
            ax.set_xscale("log")
        ax.plot(x, pts[:, 1], "o-")
        ax.axhline(SNDR_LIMIT_DB, color="r", lw=0.8, ls="--")
        ax.set_title(f"{name} ({sens[name]['unit']})", fontsize=9)
        ax.set_ylabel("SNDR dB")
        ax.grid(alpha=0.3)
    for ax in np.ravel(axs)[n:]:
        ax.axis("off")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


def _plot_x1db(lin: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.5, 4.5))
    for key, lab in (("all", "cubic at all three resonator outputs"), ("res1", "resonator 1 output only"),
                     ("e", "resonator 1 input coupler (u - dac)")):
        pts = np.array(lin["sweeps"][key])
        ax.semilogx(pts[:, 0], pts[:, 1], "o-", label=lab)
    ax.axhline(SNDR_LIMIT_DB, color="r", lw=0.8, ls="--")
    ax.set_xlabel("1 dB compression amplitude (FS units, peak)")
    ax.set_ylabel(f"SNDR at {AMP_DB:g} dBFS (dB)")
    ax.set_ylim(-20, 95)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


# ------------------------------------------------------------- the report
def _spec_limit():
    try:
        from ..spec import load_spec
        _, rows = load_spec()
        r = next(r for r in rows if r.id == "sndr")
        return r.min if r.min is not None else SNDR_LIMIT_DB
    except Exception:
        return SNDR_LIMIT_DB


def run_loop(corners=("tt", "ss", "ff"), form: str = "short", build: Path = BUILD_DIR, log=print,
             plots: bool = True, out_dir: Path | None = None) -> dict:
    if form not in FORMS:
        raise SorezoError(f"loop: unknown bench form {form!r} (short, long)")
    t0 = time.time()
    N = FORMS[form]
    limit = _spec_limit()
    d = Path(out_dir) if out_dir else Path(build) / "loop"
    c = derive_scaled()
    rep: dict = {"cell": "loop", "form": form, "N": N, "has_layout": False, "amp_dbfs": AMP_DB,
                 "coefficients": c.as_dict(), "views": {"behavioural": {}}, "inputs": {},
                 "sndr_without_resonator_compression": {}}
    ideal = ideal_sqnr(c, N)
    rep["ideal"] = ideal
    log(f"[loop] ideal: DT NTF SQNR {ideal['dt_sqnr_m6_db']:.1f} dB at -6 dBFS (peak "
        f"{ideal['dt_peak_sqnr_db']:.1f} dB), CT loop {ideal['ct_sqnr_m6_db']:.1f} dB, closed form (linear, "
        f"sigma_e^2 = 1/3) {ideal['closed_form_sqnr_m6_db']:.1f} dB; OSR {OSR:g}, {N} points")
    # one loop design for every corner: the adder weights are re-derived for the DAC-path lag measured
    # at tt (impulse-invariant fit of the lagged NRZ pulse); the rectangular-pulse design is kept for
    # comparison ("as synthesised")
    tau_tt = gather_inputs("tt", build)["dac_tau"].value
    cd = derive(design_bp(OSR)[1], c.d, g=c.g, dac_tau=tau_tt) if tau_tt > 0 else c
    rep["coefficients_used"] = dict(cd.as_dict(), dac_tau=cd.dac_tau)
    log(f"[loop] coefficients: derive_scaled (rectangular NRZ){'' if cd is c else f', adder weights re-derived for the tt DAC-path lag tau = {tau_tt:.3f} T'}")
    s_ideal, _ = run_tone(cd, AMP_DB, NonIdeal(dac_tau=cd.dac_tau), N)   # the design used, its own DAC lag
    rep["ideal"]["ct_sqnr_m6_db_design_used"] = float(s_ideal)
    for corner in corners:
        inp = gather_inputs(corner, build)
        ni = nonideal_of(inp)
        s, r = run_tone(cd, AMP_DB, ni, N)
        s_syn, _ = run_tone(c, AMP_DB, ni, N)
        rep.setdefault("sndr_as_synthesised_rect_dac", {})[corner] = float(s_syn)
        inp_lin = dict(inp, x1db_res=Value(math.inf, "none (comparison run)"))
        s_lin, _ = run_tone(cd, AMP_DB, nonideal_of(inp_lin), N)
        rep["views"]["behavioural"][corner] = {"sndr_db": float(s), "y_max": float(r.y_max),
                                               "sqnr_ideal_db": float(s_ideal)}
        rep["sndr_without_resonator_compression"][corner] = float(s_lin)
        rep["inputs"][corner] = {k: v.as_dict() for k, v in inp.items()}
        log(f"[loop] {corner}: behavioural SNDR {s:.1f} dB at -6 dBFS ({'PASS' if s >= limit else 'FAIL'} "
            f">= {limit:g}); without the resonators' compression {s_lin:.1f} dB; with the rectangular-DAC "
            f"coefficients {s_syn:.1f} dB")
        for k, v in inp.items():
            vv = f"{v.value:.4g}" if math.isfinite(v.value) else "inf"
            log(f"        {k:16s} {vv:>10s}  <- {v.source}")
    # PSD and SNDR versus amplitude: the ideal loop (design used) and the behavioural loop at tt
    amps = AMPS_SWEEP_DB
    ni_tt = nonideal_of(gather_inputs("tt", build))
    rep["amplitude_sweep"] = {}
    for name, ni_sw in (("ideal", NonIdeal(dac_tau=cd.dac_tau)), ("behavioural_tt", ni_tt)):
        swp = amplitude_sweep(cd, amps, ni_sw, N)
        rep["amplitude_sweep"][name] = {"amp_dbfs": [float(x) for x in swp["amp_db"]],
                                        "sndr_db": [float(x) for x in swp["sndr_db"]],
                                        "stable": [bool(x) for x in swp["stable"]],
                                        "peak_sndr_db": swp["peak_sndr_db"], "peak_amp_dbfs": swp["peak_amp_db"],
                                        "max_stable_amp_dbfs": swp["max_stable_amp_db"]}
        log(f"[loop] {name}: peak SNDR {swp['peak_sndr_db']:.1f} dB at {swp['peak_amp_db']:g} dBFS, "
            f"max stable amplitude {swp['max_stable_amp_db']} dBFS (sweep {amps[0]:g}..{amps[-1]:g} dBFS)")
        if plots:
            sweep_plot(swp, d / f"sndr_vs_amplitude_{name}.png", label=name)
            _, r_psd = run_tone(cd, AMP_DB, ni_sw, N)
            psd_plot(r_psd.v, tone_bin(N), d / f"psd_{name}.png", title=f"{name}, {AMP_DB:g} dBFS, {N} points")
    # sensitivities around the ideal loop (one parameter at a time)
    ns = N   # short forms (2^13, 2^14) miss slow-onset instabilities (delay +0.2 T, DAC tau 0.2 T) that 2^16 shows
    sens = sensitivities(c, ns)
    rep["sensitivity"] = {"N": ns, "amp_dbfs": AMP_DB, "sweeps": sens}
    for name, sw in sens.items():
        log(f"[loop] SNDR vs {name} ({sw['unit']}): " +
            ", ".join(f"{p[0]:g}: {p[1]:.1f}" for p in sw["points"]))
    aw = adder_weight_sweep(cd, ns, base=NonIdeal(dac_tau=cd.dac_tau))
    rep["sensitivity"]["adder_weight_error"] = {"unit": "rel., random signs; [err, worst, median]",
                                                "points": aw, "design": "the design used, its own DAC lag"}
    log("[loop] SNDR vs adder weight error (each of A_H, A_L, k0 x (1 +- err), 6 sign patterns; worst/median): "
        + ", ".join(f"{e:g}: {w:.1f}/{m:.1f}" for e, w, m in aw))
    rep["conclusions"] = conclusions(rep["sensitivity"]["sweeps"] | {"adder_weight_error": {
        "unit": "rel., worst of 6", "points": [[e, w] for e, w, _ in aw]}}, limit)
    for line in rep["conclusions"]:
        log(f"[loop] conclusion: {line}")
    # resonator linearity
    xs = X1DB_LONG if form == "long" else X1DB_SHORT
    lin = {"sweeps": {w: x1db_sweep(c, ns, w, xs) for w in ("all", "res1", "e")}}
    q_ref = 40.0
    lin["x1db_min"] = {w: threshold(rows, limit) for w, rows in lin["sweeps"].items()}
    v_fs_tt = gather_inputs("tt", build)["v_fs"].value   # the scale the requirement is stated at
    lin["v_fs_v"] = v_fs_tt
    lin["p1db_in_mv_pp_needed_at_q40"] = {w: (p1db_from_x1db(x, q_ref, v_fs_tt) if x else None)
                                          for w, x in lin["x1db_min"].items() if w != "e"}
    lin["coupler_1db_mv_peak_needed"] = (lin["x1db_min"]["e"] * v_fs_tt * 1e3
                                         if lin["x1db_min"]["e"] else None)
    lin["swing_ideal_m6dbfs"] = swings(c, ns)
    rep["linearity"] = lin
    sw = lin["swing_ideal_m6dbfs"]
    log(f"[loop] swings at -6 dBFS (FS units, ideal loop): e = u - dac rms {sw['e_rms']:.2f} peak "
        f"{sw['e_peak']:.2f}; resonator inputs rms {', '.join(f'{x:.2f}' for x in sw['in_rms'])} peak "
        f"{', '.join(f'{x:.2f}' for x in sw['in_peak'])}; outputs (band-pass) rms "
        f"{', '.join(f'{x:.2f}' for x in sw['bp_rms'])} peak {', '.join(f'{x:.2f}' for x in sw['bp_peak'])}; "
        f"in-band part of e: rms {sw['e_inband_rms']:.4f}, at the tone {sw['e_inband_tone_amp']:.4f} (peak); "
        f"DAC fundamental / u at the tone {sw['stf_at_tone_db']:+.2f} dB")
    for w, lab in (("all", "all three resonators"), ("res1", "resonator 1 only"), ("e", "input coupler")):
        x = lin["x1db_min"][w]
        extra = (f" = {p1db_from_x1db(x, q_ref, v_fs_tt):.2g} mVpp input P1dB at f0 for Q 40, V_FS "
                 f"{v_fs_tt * 1e3:.3g} mV" if x and w != "e" else
                 (f" = {x * v_fs_tt * 1e3:.3g} mV peak at the coupler" if x else ""))
        log(f"[loop] output-referred 1 dB point needed for SNDR >= {limit:g} dB ({lab}): "
            f"{'>= %g FS units' % x if x else 'not reached in the sweep'}{extra}")
    if plots:
        _plot_sens(sens, d / "sndr_sensitivity.png")
        _plot_x1db(lin, d / "sndr_vs_x1db.png")
    rep["runtime_s"] = time.time() - t0
    d.mkdir(parents=True, exist_ok=True)
    tmp = d / "report.json.tmp"
    tmp.write_text(json.dumps(rep, indent=1, default=lambda o: None if o is None else float(o)))
    tmp.replace(d / "report.json")
    log(f"[loop] report: {d / 'report.json'} ({rep['runtime_s']:.0f} s)")
    return rep
