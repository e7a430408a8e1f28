"""Loop filter / NTF / CT behavioural model (issue 3, part 1)."""
import json
import time
from dataclasses import replace

import numpy as np
import pytest

from sorezo.loop import ct, model, ntf
from sorezo.loop.ct import OSR, ct_pulse_response, derive, derive_scaled
from sorezo.loop.model import NonIdeal, Tone, run_tone, simulate, tone_bin
from sorezo.loop.ntf import design_bp, loop_filter_impulse, lp_to_bp, synthesize_lp

# Golden value for the ideal SQNR.  No published peak-SQNR figure for this case (3rd-order
# low-pass prototype, optimised zeros, H_inf = 1.5, OSR 60) could be found in the references
# searched (Schreier's toolbox documentation and its Python port show the figure only in plots),
# so the check is the closed form: with the zeros at 0, +-a wb, a^2 = 3/5 (the minimiser of
# int_0^1 x^2 (x^2 - a^2)^2 dx) and wb = pi/OSR, the in-band noise gain of the NTF is
#   IBN = (1/pi) int_0^wb |NTF|^2 dw ~= (4/175) wb^7 / (pi |D(1)|^2)
# (the unoptimised (1-z^-1)^3 gives wb^7/7: the 8 dB of zero optimisation).  The tests check
# (a) the NTF against it, (b) the simulated 1-bit loop against it (tolerances in the test).
IBN_REL_TOL = 1e-3          # closed form vs numerical integral (the approximation |D| ~ |D(1)| in band)
SNDR_SPEC_DB = 55.0


@pytest.fixture(scope="module")
def design():
    lp, bp = design_bp(OSR)
    return lp, bp, derive(bp), derive_scaled(bp)


# ----------------------------------------------------------------- NTF
def test_bp_ntf_closed_form(design):
    lp, bp, *_ = design
    assert OSR == 60
    theta = np.sqrt(3 / 5) * np.pi / OSR / 2          # half the LP optimised-zero angle
    expect = np.concatenate([s * 1j * np.exp(1j * np.array([0, theta, -theta]))
                             for s in (1, -1)])
    assert np.allclose(np.abs(bp.zeros), 1, atol=1e-12)
    assert np.allclose(np.sort_complex(bp.zeros), np.sort_complex(expect), atol=1e-12)
    assert abs(bp(1e9) - 1) < 1e-8                    # NTF(inf) = 1
    # every BP pole p satisfies -p^2 = an LP pole (z^-1 -> -z^-2)
    for p in bp.poles:
        assert np.min(np.abs(-p ** 2 - lp.poles)) < 1e-12
    assert np.all(np.abs(bp.poles) < 1)
    assert bp.h_inf() == pytest.approx(1.5, abs=1e-6)
    assert lp.h_inf() == pytest.approx(1.5, abs=1e-6)
    # L1 = 1 - 1/NTF is a function of z^-2 only: odd samples vanish
    l1 = loop_filter_impulse(bp, 40)
    assert np.max(np.abs(l1[1::2])) < 1e-12 and l1[0] == 0


def _ibn_closed_form(lp, osr):
    wb = np.pi / osr
    return (4 / 175) * wb ** 7 / np.pi / abs(np.polyval(lp.a, 1.0)) ** 2


def test_ideal_in_band_noise_closed_form(design):
    from scipy.integrate import quad
    lp, bp, *_ = design
    ibn = _ibn_closed_form(lp, OSR)
    wb = np.pi / OSR
    num = quad(lambda w: abs(lp.freqresp(w)) ** 2, 0, wb, epsabs=0, epsrel=1e-10, limit=200)[0] / np.pi
    bpi = quad(lambda w: abs(bp.freqresp(w)) ** 2, np.pi / 2 - wb / 2, np.pi / 2 + wb / 2,
               epsabs=0, epsrel=1e-10, limit=200)[0] / np.pi
    assert num == pytest.approx(ibn, rel=IBN_REL_TOL)
    assert bpi == pytest.approx(num, rel=1e-6)            # z^-1 -> -z^-2 keeps the in-band noise
    # unoptimised zeros: wb^7 / 7 -> the optimisation gains 10 log10(175 / 28) = 7.96 dB
    lp0 = synthesize_lp(3, OSR, 1.5, opt=False)
    num0 = quad(lambda w: abs(lp0.freqresp(w)) ** 2, 0, wb, epsabs=0, epsrel=1e-10, limit=200)[0] / np.pi
    # (its poles sit closer to z = 1, so |D| varies more across the band: 3e-3)
    assert num0 == pytest.approx(wb ** 7 / 7 / np.pi / abs(np.polyval(lp0.a, 1.0)) ** 2, rel=3e-3)


def test_ideal_sqnr_matches_closed_form(design):
    """Simulated 1-bit DT loop against the closed form.
    (1) Zero optimisation: closed form 10 log10(175/28) = 7.96 dB; simulated (mean over -8/-6/-4 dBFS,
        2^15 points) must agree within 2 dB.
    (2) Absolute: the linear model with white e of variance Delta^2/12 = 1/3 predicts
        SQNR(-6 dBFS) = 10 log10(0.125 / (IBN / 3)) = 80.0 dB.  A 1-bit quantizer's effective gain
        makes the in-band error lower than that white model (observed about +6 dB here), so the
        simulated value must lie between +2 and +10 dB above it: a wrong zero placement (-8 dB)
        or a wrong pole set (H_inf) falls outside."""
    from sorezo.loop.model import band_bins
    lp, bp, *_ = design
    bp0 = lp_to_bp(synthesize_lp(3, OSR, 1.5, opt=False))
    N = 2 ** 15
    n = np.arange(N)
    k = tone_bin(N)
    gains, s6 = [], None
    for adb in (-8, -6, -4):
        u = 10 ** (adb / 20) * np.sin(2 * np.pi * k / N * n)
        s_opt = ntf.sndr(ntf.simulate_dt(bp, u), k, band_bins(N))
        s_0 = ntf.sndr(ntf.simulate_dt(bp0, u), k, band_bins(N))
        gains.append(s_opt - s_0)
        if adb == -6:
            s6 = s_opt
    assert abs(np.mean(gains) - 10 * np.log10(175 / 28)) < 2.0, gains
    cf = 10 * np.log10(0.125 / (_ibn_closed_form(lp, OSR) / 3))
    assert cf == pytest.approx(79.97, abs=0.05)
    assert 2.0 < s6 - cf < 10.0, (s6, cf)


def test_bp_dt_matches_lp_prototype(design):
    lp, bp, *_ = design
    s_lp = ntf.lp_sqnr_sweep(lp, OSR, [-6, -4, -3], N=2 ** 15)
    s_bp = ntf.lp_sqnr_sweep(bp, OSR, [-6, -4, -3], N=2 ** 15, bp=True)
    assert abs(s_lp.max() - s_bp.max()) < 3.0


# ----------------------------------------------------------------- CT design
def test_pinned_coefficients(design):
    *_, c, cs = design
    assert np.allclose(c.w, [1.5505174334150285, np.pi / 2, 1.5910752201747647], rtol=1e-12)
    assert np.allclose(c.a_h, [-0.5538961114250794, -0.12005966553129596, -0.01277361152614758],
                       rtol=1e-6)
    assert np.allclose(c.a_l, [-0.04049818935882962, 0.00381891991290266, 0.00102823867953213],
                       rtol=1e-6)
    assert c.k0 == pytest.approx(-0.29283514397445215, rel=1e-6)
    # scaled version: g from a simulation (state peaks) -> looser tolerance
    assert np.allclose(cs.g, [1.0, 0.5276408174293512, 0.06630537343695503], rtol=0.05)
    assert cs.k0 == pytest.approx(c.k0, rel=1e-6)       # k0 is independent of g
    assert cs.a_h[0] == pytest.approx(c.a_h[0], rel=1e-6)


def test_ct_dt_pulse_response_equivalence(design):
    _, bp, c, cs = design
    target = loop_filter_impulse(bp, 50)
    for cc in (c, cs):
        assert np.max(np.abs(ct_pulse_response(cc, 50) - target)) < 1e-9


def test_ct_simulation_equals_dt_loop(design):
    """The exact CT simulator's quantizer input equals the DT loop filter
    convolved with its own output stream (zero input, DAC off before t=0)."""
    _, bp, _, cs = design
    N = 2000
    r = simulate(np.zeros(N), cs)
    yd = np.convolve(r.v, loop_filter_impulse(bp, N))[:N]
    assert np.max(np.abs(yd - r.y)) < 1e-9


# ----------------------------------------------------------------- SNDR / faults
def _sndr(c, ni=NonIdeal()):
    return run_tone(c, -6.0, ni, N=2 ** 15)[0]


def test_good_loop_passes(design):
    *_, cs = design
    assert _sndr(cs) >= SNDR_SPEC_DB


@pytest.mark.parametrize("fault", ["k0_sign", "a_h0_sign", "delay_2T"])
def test_planted_fault_fails(design, fault):
    *_, cs = design
    ni = NonIdeal()
    if fault == "k0_sign":
        cs = replace(cs, k0=-cs.k0)
    elif fault == "a_h0_sign":
        cs = replace(cs, a_h=(-cs.a_h[0],) + cs.a_h[1:])
    else:                                 # excess delay 2T, coefficients not re-derived
        ni = NonIdeal(delay_error=2.0 - cs.d)
    assert _sndr(cs, ni) < SNDR_SPEC_DB


def test_amplitude_sweep_and_stability(design):
    *_, cs = design
    sw = model.amplitude_sweep(cs, [-10.0, -6.0, -4.0, -2.0], N=2 ** 14)
    assert sw["stable"][0] and sw["stable"][1]
    assert not sw["stable"][-1]                      # -2 dBFS overloads the 1-bit loop
    assert sw["peak_sndr_db"] > 80


def test_all_nonidealities_run_and_degrade(design):
    *_, cs = design
    full = NonIdeal(f0_error=(0.002, -0.001, 0.001), q=(50, 60, 70), gain_error=0.02,
                    input_noise_rms=1e-4, a3=1e-3, delay_error=0.02, hysteresis=1e-3,
                    dac_level_error=(0.01, -0.01), dac_tau=0.05, jitter_rms=0.3e-12, seed=3)
    s_ideal, s_full = _sndr(cs), _sndr(cs, full)
    assert np.isfinite(s_full) and 40 < s_full < s_ideal


def test_sensitivity_helpers(design):
    *_, cs = design
    q = model.sndr_vs_q(cs, qs=(20, np.inf), N=2 ** 14)
    assert q[0][1] < q[1][1]
    f = model.sndr_vs_f0_error(cs, errs=(0.0, 0.02), N=2 ** 14)
    assert f[1][1] < f[0][1]
    j = model.sndr_vs_jitter(cs, jit=(0.0, 2e-12), N=2 ** 14)
    assert j[1][1] < j[0][1]
    d = model.sndr_vs_delay_error(cs, errs=(0.0, 0.1), N=2 ** 14)
    assert len(d) == 2 and all(np.isfinite(s) for _, s in d)


def test_benchmark_full_model(design):
    *_, cs = design
    N = 2 ** 16
    full = NonIdeal(q=50, f0_error=0.002, gain_error=0.01, input_noise_rms=1e-4, a3=1e-3,
                    hysteresis=1e-3, dac_level_error=(0.01, 0.0), dac_tau=0.05,
                    jitter_rms=0.5e-12)
    t = time.perf_counter()
    r = simulate(Tone(0.5, tone_bin(N), N), cs, full)
    dt = time.perf_counter() - t
    print(f"\n2^16 cycles, full non-ideal CT model: {dt:.2f} s")
    assert len(r.v) == N and dt < 30


# ----------------------------------------------------------------- fine (non-linear) simulator
from sorezo.errors import SorezoError
from sorezo.loop import report as lrep
from sorezo.loop.fine import simulate_fine
from sorezo.loop.model import sndr_of


def test_fine_simulator_equals_exact_without_cubics(design):
    *_, cs = design
    N = 2 ** 11
    t = Tone(0.5, tone_bin(N), N, 0.3)
    ni = NonIdeal(q=40, f0_error=0.003, dac_tau=0.05, input_noise_rms=1e-3, jitter_rms=1e-12,
                  dac_level_error=(0.01, 0.0), seed=2)
    r, rf = simulate(t, cs, ni), simulate_fine(t, cs, ni)
    assert np.array_equal(r.v, rf.v)
    assert np.max(np.abs(r.y - rf.y)) < 1e-7
    # e = u - dac peaks at |u| + 1 = 1.5 FS units; every swing is recorded
    assert rf.swing["e_peak"] == pytest.approx(1.5, abs=0.02)
    assert all(x > 0 for x in rf.swing["bp_rms"] + rf.swing["in_rms"])


def test_fine_substeps_converge(design):
    *_, cs = design
    N = 400
    t = Tone(0.5, tone_bin(2 ** 12), N, 0.3)
    a = lrep.a3_from_x1db(3.0)
    r8 = simulate_fine(t, cs, NonIdeal(a3_res=(a, a, a), substeps=8))
    r32 = simulate_fine(t, cs, NonIdeal(a3_res=(a, a, a), substeps=32))
    assert np.array_equal(r8.v, r32.v) and np.max(np.abs(r8.y - r32.y)) < 5e-3   # 0.5 % of full scale


def test_cubic_and_unit_conversions():
    x = 0.8
    a = lrep.a3_from_x1db(x)
    ph = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    y = x * np.sin(ph) - a * (x * np.sin(ph)) ** 3
    fund = 2 * np.mean(y * np.sin(ph))
    assert 20 * np.log10(fund / x) == pytest.approx(-1.0, abs=1e-9)
    # bench P1dB (mVpp at f0) <-> output-referred model amplitude; 1.23 mVpp at Q 40 -> 0.49 FS
    assert lrep.x1db_from_p1db(1.23, 40.0) == pytest.approx(0.492, abs=1e-3)
    assert lrep.p1db_from_x1db(lrep.x1db_from_p1db(4.0, 33.0), 33.0) == pytest.approx(4.0)
    with pytest.raises(SorezoError):
        NonIdeal(a3_res=(0.1, 0.1))
    with pytest.raises(SorezoError):
        NonIdeal(q=0)


def test_noise_conversion_in_band(design):
    """vn (V/rtHz) -> held sample rms: with a -6 dBFS tone the SNDR equals the signal over
    vn^2 * BW / V_FS^2 (signal and noise both see the loop's STF, about +0.9 dB in band), within
    1 dB (periodogram scatter over ~270 bins is about 0.3 dB; quantization noise is 30 dB lower)."""
    *_, cs = design
    N = 2 ** 14
    vn = 25e-9
    ni = NonIdeal(input_noise_rms=lrep.noise_rms_per_sample(vn), seed=5)
    s, _ = run_tone(cs, -6.0, ni, N)
    pred = 10 * np.log10(10 ** (-6 / 10) / 2 / ((vn / lrep.V_FS_NOMINAL) ** 2 * ct.BW))
    assert s == pytest.approx(pred, abs=1.0), (s, pred)


def test_resonator_compression_needs_margin(design):
    """With the resonators' measured 1 dB point (1.23 mVpp at Q 40 -> 0.49 FS units) at all three
    outputs the loop fails; a 3 FS-unit 1 dB point passes."""
    *_, cs = design
    N = 2 ** 13
    rows = lrep.x1db_sweep(cs, N, "all", (0.49, 3.0))
    assert rows[0][1] < SNDR_SPEC_DB <= rows[1][1]
    assert lrep.threshold(rows) == 3.0


def test_dac_lag_rederivation(design):
    """A first-order DAC-path lag of 0.31 T (the subtractor's measured bandwidth) breaks the
    rectangular-pulse design; re-deriving the adder weights for it restores the SNDR."""
    _, bp, _, cs = design
    ni = NonIdeal(dac_tau=0.31)
    c2 = ct.derive(bp, cs.d, g=cs.g, dac_tau=0.31)
    assert _sndr(cs, ni) < SNDR_SPEC_DB <= _sndr(c2, ni)
    assert c2.dac_tau == 0.31 and c2.k0 != cs.k0


# ----------------------------------------------------------------- inputs and the spec row
def _write(tmp_path, cell, rep):
    d = tmp_path / cell
    d.mkdir(parents=True, exist_ok=True)
    (d / "report.json").write_text(json.dumps(rep))


def test_gather_inputs_sources(tmp_path):
    _write(tmp_path, "resonator", {"has_layout": True, "views": {
        "schematic": {"tt": {"f0_mhz": 303.0, "q_3db": 30.0, "gain_pk": 120.0, "inoise_int_uv": 10.0,
                             "p1db_in_mv_pp": 2.0}},
        "extracted": {"tt": {"f0_mhz": 297.0, "q_3db": 35.0, "gain_pk": 140.0, "inoise_int_uv": 20.0}}}})
    (tmp_path / "dac").mkdir()
    (tmp_path / "dac" / "report.json").write_text("{not json")
    inp = lrep.gather_inputs("tt", tmp_path)
    assert inp["f0_error"].value == pytest.approx(-0.01) and "extracted/tt f0_mhz" in inp["f0_error"].source
    assert inp["q"].value == 35.0
    assert inp["x1db_res"].value == pytest.approx(lrep.x1db_from_p1db(2.0, 35.0))
    assert "schematic/tt p1db_in_mv_pp" in inp["x1db_res"].source
    assert inp["vn_rthz"].value == pytest.approx(20e-6 / np.sqrt(ct.BW))
    assert inp["dac_tau"].value == 0 and inp["dac_tau"].source.startswith("nominal")
    assert inp["delay_error"].source.startswith("nominal")
    none = lrep.gather_inputs("ss", tmp_path)            # corner not reported -> nominal values
    assert none["q"].source.startswith("nominal")
    # band-limited subtractor (DAC input) and adder: their lags add to the DAC-path tau
    _write(tmp_path, "subtractor", {"has_layout": False, "views": {"schematic": {"tt": {
        "dac_bw_3db_ghz": 0.6, "inoise_int_uv": 15.0}}}})
    _write(tmp_path, "adder", {"has_layout": False, "views": {"schematic": {"tt": {
        "bw_3db_ghz": 1.5, "weight_max_err_pct": 4.0}}}})
    inp = lrep.gather_inputs("tt", tmp_path)
    tau = (1 / (2 * np.pi * 0.6e9) + 1 / (2 * np.pi * 1.5e9)) * ct.FS
    assert inp["dac_tau"].value == pytest.approx(tau) and "subtractor" in inp["dac_tau"].source
    assert inp["vn_rthz"].value == pytest.approx(np.hypot(20e-6, 15e-6) / np.sqrt(ct.BW))
    assert inp["adder_weight_err"].value == pytest.approx(0.04)
    assert lrep.nonideal_of(inp).dac_tau == pytest.approx(tau)
    # the modulator's realised scale replaces the nominal 50 mV: the resonator's 1 dB point and the input
    # noise are taken against it (x1db and the noise per sample both scale as 1 / V_FS)
    assert inp["v_fs"].source.startswith("nominal")
    n_nom, x_nom = inp["input_noise_rms"].value, inp["x1db_res"].value
    _write(tmp_path, "modulator", {"has_layout": True, "scaling": {"got": {"v_u_at_r1": 0.0086}}})
    inp = lrep.gather_inputs("tt", tmp_path)
    assert inp["v_fs"].value == 0.0086 and "v_u_at_r1" in inp["v_fs"].source
    assert inp["x1db_res"].value == pytest.approx(x_nom * 0.050 / 0.0086)
    assert inp["input_noise_rms"].value == pytest.approx(n_nom * 0.050 / 0.0086)
    # with the modulator's input full scale the subtractor's noise is referred to resonator 1 (x V_u / FS_in)
    _write(tmp_path, "modulator", {"has_layout": True, "scaling": {"got": {"v_u_at_r1": 0.0086},
                                                                    "input_fs_mv": 43.0}})
    inp = lrep.gather_inputs("tt", tmp_path)
    assert inp["vn_rthz"].value == pytest.approx(np.hypot(20e-6, 15e-6 * 0.0086 / 0.043) / np.sqrt(ct.BW))
    _write(tmp_path, "dac", {"has_layout": False, "views": {"schematic": {"tt": {"step_mv": 100.0}}}})
    assert lrep.gather_inputs("tt", tmp_path)["v_fs"].value == 0.0086    # the modulator's scale first
    _write(tmp_path, "modulator", {"has_layout": True, "scaling": {"got": {"v_u_at_r1": -1}}})
    assert lrep.gather_inputs("tt", tmp_path)["v_fs"].value == 0.1       # then the DAC's bench step
    (tmp_path / "dac" / "report.json").unlink()
    assert lrep.gather_inputs("tt", tmp_path)["v_fs"].source.startswith("nominal")


def test_adder_weight_perturbation(design):
    *_, cs = design
    assert lrep.perturb_weights(cs, 0.0, 1) == cs
    p = lrep.perturb_weights(cs, 0.1, 1)
    ratios = np.array(ct.coeff_vector(p)) / np.array(ct.coeff_vector(cs))
    assert np.allclose(np.abs(ratios - 1), 0.1)


@pytest.fixture(scope="module")
def spec_sndr_row():
    from sorezo.spec import load_spec
    corners, rows = load_spec()
    row = next(r for r in rows if r.id == "sndr")
    assert row.report == "loop" and row.views == ("behavioural",)
    return corners, row


def _spec_verdict(tmp_path, corners, row, sndr_db):
    from sorezo.spec import evaluate, format_table
    _write(tmp_path, "loop", {"cell": "loop", "has_layout": False,
                              "views": {"behavioural": {c: {"sndr_db": sndr_db} for c in corners}}})
    res = evaluate(corners, [row], build=tmp_path)[0]
    table = format_table(corners, [res])
    assert "sndr [behavioural]" in table                  # never printed as a schematic/extracted figure
    return res.passed


@pytest.mark.parametrize("fault", [None, "a_h0_sign", "k0_sign", "delay_2T"])
def test_spec_sndr_row_planted_faults(design, spec_sndr_row, tmp_path, fault):
    """The spec row `sndr` (through build/loop/report.json) passes for the good loop and fails for a
    coefficient sign flip and for 2T excess delay without re-derivation."""
    *_, cs = design
    corners, row = spec_sndr_row
    ni = NonIdeal()
    if fault == "k0_sign":
        cs = replace(cs, k0=-cs.k0)
    elif fault == "a_h0_sign":
        cs = replace(cs, a_h=(-cs.a_h[0],) + cs.a_h[1:])
    elif fault == "delay_2T":
        ni = NonIdeal(delay_error=2.0 - cs.d)
    assert _spec_verdict(tmp_path, corners, row, _sndr(cs, ni)) is (fault is None)


def test_conclusions_and_threshold():
    sens = {"q": {"unit": "", "points": [[15, 55.0], [30, 67.0], [np.inf, 86.0]]},
            "f0_error": {"unit": "rel.", "points": [[-0.02, 60.0], [-0.01, 70.0], [0.0, 86.0], [0.01, 66.0],
                                                    [0.02, 59.0]]},
            "jitter_rms": {"unit": "s", "points": [[0.0, 86.0], [1e-12, 60.0]]}}
    lines = lrep.conclusions(sens, 55.0)
    assert "for 30 .. inf" in lines[0] and "for -0.01 .. 0.01" in lines[1] and "for 0 .. 0" in lines[2]
    assert lrep.threshold([[0.5, -9.0], [1.0, 56.0], [2.0, 54.0], [3.0, 70.0]]) == 3.0
    assert lrep.threshold([[0.5, 60.0], [1.0, 70.0]]) == 0.5
    assert lrep.threshold([[0.5, 60.0], [1.0, 50.0]]) is None


def test_run_loop_smoke(tmp_path, monkeypatch, spec_sndr_row):
    """The `make run` loop entry end to end on a tiny run (2^11 cycles, one sweep): report layout,
    sources, and the spec row reading it as the behavioural view."""
    from sorezo.spec import evaluate
    monkeypatch.setattr(lrep, "FORMS", {"short": 2 ** 11})
    monkeypatch.setattr(lrep, "SWEEPS", {"q": ("q", (30, np.inf), "")})
    monkeypatch.setattr(lrep, "X1DB_SHORT", (1.0, 3.0))
    _write(tmp_path, "resonator", {"has_layout": False, "views": {"schematic": {c: {
        "f0_mhz": 300.0, "q_3db": 40.0, "gain_pk": 170.0, "inoise_int_uv": 14.0, "p1db_in_mv_pp": 10.0}
        for c in ("tt", "ss", "ff")}}})
    lines = []
    rep = lrep.run_loop(build=tmp_path, log=lines.append, plots=False)
    corners, row = spec_sndr_row
    assert set(rep["views"]["behavioural"]) == {"tt", "ss", "ff"}
    assert rep["inputs"]["tt"]["q"]["source"].startswith("build/resonator/report.json schematic/tt")
    assert rep["inputs"]["tt"]["dac_tau"]["source"].startswith("nominal")
    assert any("conclusion: q" in l for l in lines) and any(l.startswith("[loop] tt:") for l in lines)
    assert (tmp_path / "loop" / "report.json").is_file()
    res = evaluate(corners, [row], build=tmp_path)[0]
    assert res.measured and set(res.values) == {("behavioural", c) for c in corners}


def test_gather_inputs_loop_delay_is_the_whole_loop(tmp_path):
    """The model's excess delay is chain + clock-to-Q + DAC allocation, never the chain's delay alone."""
    _write(tmp_path, "comparator_chain", {"has_layout": False, "views": {"schematic": {"tt": {
        "delay_ps": 709.0, "loop_delay_with_dac_alloc_ns": 1.169}}}})
    inp = lrep.gather_inputs("tt", tmp_path)
    assert inp["delay_error"].value == pytest.approx(1.169e-9 * ct.FS - 1.4, abs=1e-9)
    assert "loop_delay_with_dac_alloc_ns" in inp["delay_error"].source
    _write(tmp_path, "comparator_chain", {"has_layout": False, "views": {"schematic": {"tt": {"delay_ps": 709.0}}}})
    assert lrep.gather_inputs("tt", tmp_path)["delay_error"].source.startswith("nominal")
