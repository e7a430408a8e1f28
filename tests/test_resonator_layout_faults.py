"""Planted layout faults 2-5 on the resonator, each against the good layout with the same check.

2. output shorted in the layout -> LVS fails
3. a key device mis-sized in the layout -> LVS reports the W property error
4. a net opened in the layout -> LVS fails
5. a spacing cut below its rule -> DRC fails (and the good layout is DRC clean)
"""
from concurrent.futures import ThreadPoolExecutor

import pytest

from sorezo import faults
from sorezo.cells.resonator import LAYOUT_N_VIA, ResonatorParams, build_circuit
from sorezo.flows.drc import run_drc
from sorezo.flows.lvs import run_lvs
from sorezo.layout import layout_circuit
from sorezo.netlist import lvs_netlist, write_atomic

TOP = "resonator"


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    d = tmp_path_factory.mktemp("res_layout")
    c = build_circuit(ResonatorParams())
    cdl = d / "resonator.cdl"
    write_atomic(cdl, lvs_netlist(c))
    res = layout_circuit(c, d / "resonator.gds", top=TOP, n_via=LAYOUT_N_VIA)   # as the cell draws it
    return d, c, cdl, res


@pytest.fixture(scope="module")
def lvs_runs(good):
    """All LVS runs at once (each about 5 s)."""
    d, c, cdl, res = good
    views = {
        "good": res.gds,
        "short": faults.short_pins(res.gds, d / "short.gds", TOP, res.pins, "outp", "outn"),
        "missized": layout_circuit(faults.resize_device(c, "M1P", 2 * c.devices[[x.name for x in c.devices].index("M1P")].nf),
                                   d / "missized.gds", top=TOP, n_via=LAYOUT_N_VIA).gds,
        "open": layout_circuit(faults.open_terminal(c, "M2P", 1), d / "open.gds", top=TOP, n_via=LAYOUT_N_VIA).gds,
    }
    with ThreadPoolExecutor(4) as ex:
        futs = {k: ex.submit(run_lvs, g, TOP, cdl, d / f"lvs_{k}") for k, g in views.items()}
        return {k: f.result() for k, f in futs.items()}


def test_good_layout_matches(lvs_runs):
    r = lvs_runs["good"]
    assert r.match, r.reasons


def test_fault2_output_short_fails_lvs(lvs_runs):
    r = lvs_runs["short"]
    assert not r.match
    assert any("outp" in x.lower() or "outn" in x.lower() for x in r.reasons), r.reasons


def test_fault3_missized_device_reports_property_error(lvs_runs):
    r = lvs_runs["missized"]
    assert not r.match
    assert any("M1P" in x.upper() and " W " in x for x in r.reasons), r.reasons


def test_fault4_open_net_fails_lvs(lvs_runs):
    r = lvs_runs["open"]
    assert not r.match and r.reasons


def test_fault5_spacing_cut_fails_drc_and_good_is_clean(good):
    d, c, cdl, res = good
    bad = faults.spacing_cut(res.gds, d / "spacing.gds", TOP, "Metal1")
    with ThreadPoolExecutor(2) as ex:
        fg = ex.submit(run_drc, res.gds, TOP, d / "drc_good")
        fb = ex.submit(run_drc, bad, TOP, d / "drc_bad")
        rg, rb = fg.result(), fb.result()
    assert rg.errors == 0, rg.by_rule
    assert rb.errors >= 1 and any(k.startswith("M1.b") or k.startswith("M1.e") for k in rb.by_rule), rb.by_rule
