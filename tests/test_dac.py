"""Feedback DAC (cells/dac.py): parameters, NRZ analysis, layout sign-off and the planted fault.

Planted fault (issue 4): the DAC unit current source NT drawn with half its fingers (its width cut) while
the CDL stays good. LVS must report NT's W property error, and the extracted netlist of the faulty layout
must fail the full-scale spec row while the good layout's extracted netlist passes it.
Everything expensive (layout, DRC, LVS, PEX, benches) is built once per session.
"""
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from sorezo import faults
from sorezo.benches.dac_bench import SHORT, T_BIT, DacBench, analyse_nrz
from sorezo.benches.dac_flow import measure_corner
from sorezo.cells.dac import TAIL_DEVICE, DacParams, build_circuit, draw_layout
from sorezo.errors import SorezoError
from sorezo.flows.drc import run_drc
from sorezo.flows.lvs import run_lvs
from sorezo.flows.pex import run_pex
from sorezo.flows.spice import Corner
from sorezo.netlist import lvs_netlist, sim_netlist, write_atomic
from sorezo.spec import load_spec

TOP = "dac"


def _row(rid):
    return {r.id: r for r in load_spec()[1]}[rid]


# ---------------- parameters ----------------

@pytest.mark.parametrize("kw", [{"tail_nf": 0}, {"dtail_nf": 30}, {"sw_l_um": 0.1}, {"neut_w_um": 0.2},
                                {"ref_nf": 2.5}, {"driver_stages": 3}, {"r_load_ohm": -1.0},
                                {"settle_bits": 20}, {"i_fs_target_ua": float("nan")}])
def test_bad_params_raise_one_line(kw):
    with pytest.raises(SorezoError) as e:
        DacParams(**kw)
    assert "\n" not in str(e.value)


def test_circuit_ratios():
    p = DacParams()
    c = build_circuit(p)
    dev = {d.name: d for d in c.devices}
    assert dev["NT"].w_total_um / dev["NR"].w_total_um == pytest.approx(p.i_fs_target_ua / p.ib_fs_nom_ua)
    assert dev["ND"].w_total_um / dev["NT"].w_total_um == pytest.approx(p.k0)
    # no ideal element: only kit MOS devices
    assert {d.kind for d in c.devices} <= {"nmos", "pmos"}


# ---------------- NRZ analysis on a synthetic waveform ----------------

def _single_pole(bits, t0, tau_rise, tau_fall, delay, vfs):
    t = np.arange(0, t0 + len(bits) * T_BIT, 0.2e-12)
    v = np.full_like(t, -vfs)
    for i in range(1, len(bits)):
        if bits[i] == bits[i - 1]:
            continue
        te = t0 + i * T_BIT + delay
        target, tau = (vfs, tau_rise) if bits[i] == "1" else (-vfs, tau_fall)
        sel = t >= te
        start = np.interp(te, t, v)
        v[sel] = target + (start - target) * np.exp(-(t[sel] - te) / tau)
    return t, v


def test_analyse_nrz_single_pole():
    """Single-pole edges with tau and delay: settling = delay + tau*ln(step/tol); symmetric edges have
    no code-dependent error area, a slower falling edge has (tau difference x step)."""
    bits, t0, tau, delay, vfs = "0001110100011", 1e-9, 15e-12, 40e-12, 0.05
    r = analyse_nrz(*_single_pole(bits, t0, tau, tau, delay, vfs), bits, t0, 9)
    assert r["settling_s"] == pytest.approx(delay + tau * np.log(2 * vfs / r["tol_v"]), abs=0.5e-12)
    assert r["glitch_isi_vs"] < 1e-16
    r2 = analyse_nrz(*_single_pole(bits, t0, tau, 2 * tau, delay, vfs), bits, t0, 9)
    assert r2["glitch_isi_vs"] == pytest.approx(tau * 2 * vfs, rel=0.02)


# ---------------- layout, sign-off and the planted fault ----------------

@pytest.fixture(scope="session")
def dac_views(tmp_path_factory):
    d = tmp_path_factory.mktemp("dac")
    p = DacParams()
    c = build_circuit(p)
    cdl = d / "dac.cdl"
    write_atomic(cdl, lvs_netlist(c))
    write_atomic(d / "dac.spice", sim_netlist(c))
    nt = {x.name: x for x in c.devices}[TAIL_DEVICE]
    bad_c = faults.resize_device(c, TAIL_DEVICE, nt.nf // 2)
    good = draw_layout(c, d / "good.gds", TOP, p)        # the cell's own (hand-placed) layout
    bad = draw_layout(bad_c, d / "cut.gds", TOP, p)
    pins = list(c.pins)
    with ThreadPoolExecutor(5) as ex:
        f = {"drc": ex.submit(run_drc, good.gds, TOP, d / "drc"),
             "lvs_good": ex.submit(run_lvs, good.gds, TOP, cdl, d / "lvs_good"),
             "lvs_bad": ex.submit(run_lvs, bad.gds, TOP, cdl, d / "lvs_bad"),
             "pex_good": ex.submit(run_pex, good.gds, TOP, pins, d / "pex_good", rc=True),
             "pex_bad": ex.submit(run_pex, bad.gds, TOP, pins, d / "pex_bad", rc=True)}
        r = {k: v.result() for k, v in f.items()}
    corner = Corner("tt")
    with ThreadPoolExecutor(3) as ex:
        fs = {"sch": ex.submit(measure_corner, c, p, d / "dac.spice", d / "b_sch", corner, SHORT, lambda s: None),
              "good": ex.submit(measure_corner, c, p, r["pex_good"].netlist, d / "b_good", corner, SHORT,
                                lambda s: None, True, False),
              "bad": ex.submit(measure_corner, c, p, r["pex_bad"].netlist, d / "b_bad", corner, SHORT,
                               lambda s: None, True, False)}
        r["bench"] = {k: v.result() for k, v in fs.items()}
    return r


def test_good_layout_drc_clean(dac_views):
    assert dac_views["drc"].errors == 0, dac_views["drc"].by_rule


def test_good_layout_lvs_match(dac_views):
    assert dac_views["lvs_good"].match, dac_views["lvs_good"].reasons


def test_fault_cut_unit_width_lvs_reports_w(dac_views):
    r = dac_views["lvs_bad"]
    assert not r.match
    assert any(TAIL_DEVICE in x.upper() and " W " in x for x in r.reasons), r.reasons


def test_full_scale_good_passes_fault_fails_extracted(dac_views):
    row = _row("dac_fs_error")
    good, bad = dac_views["bench"]["good"], dac_views["bench"]["bad"]
    assert row.within(good["fs_error_pct"]), good["fs_error_pct"]
    assert not row.within(bad["fs_error_pct"]), bad["fs_error_pct"]
    assert bad["i_fs_ua"] < 0.7 * good["i_fs_ua"]


def test_schematic_tt_against_spec(dac_views):
    m = dac_views["bench"]["sch"]
    for rid in ("dac_settling", "dac_fs_error", "dac_k0", "dac_glitch", "dac_power", "dac_headroom"):
        row = _row(rid)
        assert row.within(m[row.measure]), (rid, m[row.measure])
