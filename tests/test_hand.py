import math

import pytest

from sorezo.hand import analyse
from sorezo.netlist import Circuit, Device


def _circuit():
    """One half of the pair gyrator: M1 (gate on the other y node, drain on x), M2 + cascode M3 (x -> y),
    a NIC pair and the designed loss RQ between the x nodes, MOS capacitors on x and y."""
    n = lambda name, d, g, s: Device(name, "nmos", (d, g, s, "vss"), 1, 0.13)
    return Circuit("t", ("vdd", "vss"), (
        n("M1", "outxp", "outn", "t1"), n("M2", "c", "outxp", "t2"), n("M3", "outp", "vbc", "c"),
        n("NA", "outxp", "outxn", "t0"), n("NB", "outxn", "outxp", "t0"),
        Device("RQ", "pmos", ("outxp", "vss", "outxn", "vdd"), 1, 0.5),
        n("CX", "vss", "outxp", "vss"), n("CY", "vss", "outp", "vss")))


def _op(gm=0.0, cgg=0.0, gds=0.0):
    return {"gm": gm, "cgg": cgg, "gds": gds}


def test_hand_analysis_against_hand_calculation():
    devs = {"M1": _op(1e-3, gds=10e-6), "M2": _op(1e-3, gds=20e-6), "M3": _op(2e-3, gds=40e-6),
            "NA": _op(15e-6), "NB": _op(15e-6), "RQ": _op(gds=5e-6),
            "CX": _op(cgg=100e-15), "CY": _op(cgg=100e-15)}
    h = analyse(_circuit(), {"M1": "M1", "M2": "M2", "M3": "M3"}, ("NA", "NB"), devs)
    # By hand: w0 = sqrt(1e-3*1e-3/(100f*100f)) = 1e10 rad/s -> 1.59155 GHz
    assert h["f0_eq14_hz"] == pytest.approx(1e10 / (2 * math.pi), rel=1e-9)
    # g_x = gds(M1) + 2 gds(RQ) = 20 uS; g_y = cascode output gds3 gds2 / gm3 = 40u 20u / 2m = 0.4 uS
    assert h["gx_s"] == pytest.approx(20e-6, rel=1e-9)
    assert h["gy_s"] == pytest.approx(0.4e-6, rel=1e-9)
    # Q0 = w0 / (g_x/Cx + g_y/Cy) = 1e10 / (2e8 + 4e6) = 49.02
    assert h["q0_eq15"] == pytest.approx(1e10 / 2.04e8, rel=1e-9)
    # NIC: symmetric pair, 15 uS per node; Qn = 1e10 / ((20u - 15u)/100f + 4e6) = 185.19
    assert h["gnic_s"] == pytest.approx(15e-6, rel=1e-9)
    assert h["qn_eq17"] == pytest.approx(1e10 / 5.4e7, rel=1e-9)
    # stability margin: g_nic / (g_x + g_y) = 15 / 20.4
    assert h["gnic_over_gloss"] == pytest.approx(15 / 20.4, rel=1e-9)
    # Lp = Cy/(gm1 gm2) = 100 nH, Rs = g_y/(gm1 gm2) = 0.4 ohm
    assert h["lp_h"] == pytest.approx(1e-7, rel=1e-9)
    assert h["rs_ohm"] == pytest.approx(0.4, rel=1e-9)


def test_stability_row_fails_when_the_nic_exceeds_the_loss():
    from sorezo.spec import load_spec
    devs = {"M1": _op(1e-3, gds=10e-6), "M2": _op(1e-3, gds=20e-6), "M3": _op(2e-3, gds=40e-6),
            "NA": _op(30e-6), "NB": _op(30e-6), "RQ": _op(gds=5e-6),
            "CX": _op(cgg=100e-15), "CY": _op(cgg=100e-15)}
    h = analyse(_circuit(), {"M1": "M1", "M2": "M2", "M3": "M3"}, ("NA", "NB"), devs)
    _, rows = load_spec()
    row = next(r for r in rows if r.id == "res_gnic_ratio")
    assert h["gnic_over_gloss"] == pytest.approx(30 / 20.4, rel=1e-9)
    assert not row.within(h["gnic_over_gloss"])
    devs["NA"] = devs["NB"] = _op(15e-6)
    assert row.within(analyse(_circuit(), {"M1": "M1", "M2": "M2", "M3": "M3"}, ("NA", "NB"), devs)["gnic_over_gloss"])
