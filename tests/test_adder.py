"""Adder (Fig. 3 Sigma): weights against the loop coefficients, planted weight fault, layout, bad input."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from sorezo.benches.adder_bench import AdderBench, weight_errors
from sorezo.benches.resonator_flow import mos_list
from sorezo.cells.adder import TERMS, AdderParams, build_circuit, layout_options, sizes
from sorezo.errors import SorezoError
from sorezo.flows.drc import run_drc
from sorezo.flows.lvs import run_lvs
from sorezo.flows.spice import Corner
from sorezo.layout import layout_circuit
from sorezo.netlist import lvs_netlist, sim_netlist, write_atomic
from sorezo.spec import load_spec

_, ROWS = load_spec()
ROW = {r.id: r for r in ROWS}


def _weights(params, d):
    c = build_circuit(params)
    write_atomic(d / "adder.spice", sim_netlist(c))
    b = AdderBench(d / "adder.spice", d / "w", Corner("tt"), params, mos_list(c))
    g = {t: b.ac_term(t) for t in TERMS}
    # accuracy is always judged against the loop's weights, not the (possibly faulty) params
    return b, g, weight_errors({t: g[t]["gain_f0"] for t in TERMS}, AdderParams().weights())


def test_default_weights_are_the_loop_coefficients():
    from sorezo.loop.ct import derive_scaled
    c = derive_scaled()
    p = AdderParams()
    for a, b in zip(p.a_h + p.a_l, c.a_h + c.a_l):
        assert abs(a - b) < 2e-6, (p.a_h, p.a_l, c.a_h, c.a_l)


@pytest.fixture(scope="session")
def good_adder(tmp_path_factory):
    return _weights(AdderParams(), tmp_path_factory.mktemp("adder_good"))


def test_good_adder_weight_rows_pass(good_adder):
    b, g, e = good_adder
    assert ROW["add_weight_err"].within(100 * e["max_abs_rel_err"]), e
    assert e["sign_ok"]
    assert ROW["add_bw"].within(min(g[t]["bw_hz"] for t in TERMS) / 1e9)
    st = b.step("h1")
    assert ROW["add_settle"].within(st["settle_1pct_s"] * 1e12), st


def test_planted_fault_missized_weight_pair_fails_accuracy(tmp_path, good_adder):
    """The A_H2 pair drawn 1.3x too wide (its tail unchanged): its gm rises by about 10 % (a wider pair at
    the same current gains less than the width ratio), the common scale absorbs part, the accuracy row fails."""
    _, _, e = _weights(AdderParams(scale_fault=(("h2", 1.3),)), tmp_path)
    assert not ROW["add_weight_err"].within(100 * e["max_abs_rel_err"]), e
    assert e["rel_err"]["h2"] > 0.05 and max(e["rel_err"], key=lambda t: abs(e["rel_err"][t])) == "h2"


@pytest.fixture(scope="session")
def adder_layout(tmp_path_factory):
    d = tmp_path_factory.mktemp("adder_layout")
    c = build_circuit(AdderParams())
    write_atomic(d / "adder.cdl", lvs_netlist(c))
    good = layout_circuit(c, d / "good.gds", top="adder", **layout_options(AdderParams()))   # the cell's layout
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(run_drc, good.gds, "adder", d / "drc")
        fl = ex.submit(run_lvs, good.gds, "adder", d / "adder.cdl", d / "lvs")
        return fd.result(), fl.result()


def test_adder_layout_drc_clean_and_lvs_match(adder_layout):
    drc, lvs = adder_layout
    assert drc.errors == 0, drc.by_rule
    assert lvs.match, lvs.reasons


@pytest.mark.parametrize("kw", [{"a_h": (1.0, 2.0)}, {"a_l": (0.0, 0.1, 0.1)}, {"load_nf": -1},
                                {"pair_w_max_um": 1.0}, {"scale_fault": (("x9", 1.2),)}, {"vin_cm_v": 0.9}])
def test_bad_adder_params_raise(kw):
    with pytest.raises(SorezoError) as e:
        AdderParams(**kw)
    assert "\n" not in str(e.value)


def test_tails_have_local_reference_and_short_strips():
    """Issue 4 (extracted weight error 20 %): each tail is mirrored from its own diode in its own placement
    group, and no pair/tail strip has more fingers than the strip limits (per-strip via-stack degeneration)."""
    p = AdderParams()
    c = build_circuit(p)
    for t in TERMS:
        tails = [d for d in c.devices if d.kind == "pmos" and d.nets[0] == f"t{t}"]
        diodes = [d for d in c.devices if d.nets[0] == d.nets[1] == f"vb{t}" and d.nets[2] == "vdd"]
        assert tails and len(diodes) == 1, t
        assert {d.nets[1] for d in tails} == {f"vb{t}"}
        assert {d.group for d in tails} == {diodes[0].group}
        assert max(d.nf for d in tails) <= p.tail_strip_nf
        pairs = [d for d in c.devices if d.nets[2] == f"t{t}"]
        assert max(d.nf for d in pairs) <= p.pair_strip_nf
        s = sizes(p)[t]
        assert sum(d.nf for d in tails) == s["tail_nf"] and sum(d.nf for d in pairs) == 2 * s["pair_nf"]
