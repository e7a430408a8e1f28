"""Cheap unit checks of the resonator bench reductions (no simulator): the quadrature read-out and
the compression reference of the linearity bench."""
import math

import numpy as np
import pytest

from sorezo.benches.resonator_bench import SHORT, BiasPoint, ResonatorBench


def test_quadrature_reads_gain_and_phase_of_x_against_y(tmp_path):
    f = np.linspace(290e6, 310e6, 201)
    w0, q = 2 * np.pi * 300e6, 40.0
    s = 1j * 2 * np.pi * f
    den = s ** 2 + s * w0 / q + w0 ** 2
    hx = -50 * s * w0 / den                  # band-pass, inverted: 180 deg at f0, |hx| = 50 q
    hy = 100 * (w0 ** 2) / den * 1.0          # low-pass: -90 deg at f0
    cols = [f, hy.real, f, hy.imag, f, hx.real, f, hx.imag]
    np.savetxt(tmp_path / "ac.txt", np.column_stack(cols))
    r = ResonatorBench.quadrature(tmp_path / "ac.txt", 300e6)
    assert r["gain_y_f0"] == pytest.approx(100 * q, rel=1e-3)
    assert r["x_over_y_f0"] == pytest.approx(0.5, rel=1e-3)
    assert r["x_minus_y_phase_deg"] == pytest.approx(-90.0, abs=0.1)


def test_compression_is_referred_to_the_small_signal_gain(tmp_path, monkeypatch):
    dut = tmp_path / "dut.spice"
    dut.write_text("* empty\n")
    b = ResonatorBench(dut, tmp_path, corner=None, form=SHORT)
    assert SHORT.lin_ref_mv_pp <= min(SHORT.lin_amps_mv_pp) / 5

    # a tank already compressed by 6 dB at the first sweep amplitude (1 mVpp), as the cell was:
    # the old reference (1 mVpp) would have reported no compression until about 2 mVpp
    def tone(bias, f0, amp_v):
        a_pp = 2e3 * amp_v
        gain = 100.0 / (1 + (a_pp / 0.3) ** 2) ** 0.5
        return {1: gain * amp_v, 3: 0.0}
    monkeypatch.setattr(b, "_tran_tone", tone)
    lin = b.linearity(BiasPoint(50, 5), 300e6)
    assert lin["amps_mv_pp"][0] == SHORT.lin_ref_mv_pp
    assert lin["gain_small_signal"] == pytest.approx(100.0, rel=0.02)
    # true 1 dB point of this model: 0.3 * sqrt(10**0.1 - 1) = 0.153 mVpp, between the reference and 1 mVpp
    assert SHORT.lin_ref_mv_pp < lin["p1db_in_mv_pp"] < 1.0
    assert not math.isnan(lin["p1db_in_mv_pp"])
