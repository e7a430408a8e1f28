"""Planted fault 1: an oversized NIC makes the resonator self-oscillate; the spec check must fail it
and pass the good design at the same bias (the bias that trims the good design to f0 and Q)."""
from dataclasses import replace
from pathlib import Path

import pytest

from sorezo.benches.resonator_bench import BiasPoint, ResonatorBench, trim_bias
from sorezo.benches.resonator_flow import bench_load_ff, stability_check
from sorezo.cells.resonator import ResonatorParams, build_circuit
from sorezo.flows.spice import Corner
from sorezo.netlist import sim_netlist, write_atomic
from sorezo.spec import load_spec

ROWS = ("res_q", "res_gnic_ratio", "res_ringdown")


@pytest.fixture(scope="module")
def trimmed_bias(tmp_path_factory):
    p = ResonatorParams()
    d = tmp_path_factory.mktemp("trim")
    write_atomic(d / "resonator.spice", sim_netlist(build_circuit(p)))
    bench = ResonatorBench(d / "resonator.spice", d / "w", Corner("tt"), vin_cm_v=p.vin_cm_v,
                           c_load_ff=bench_load_ff(p, False))
    bias, ac, _ = trim_bias(bench, BiasPoint(p.ib_f0_nom_ua, p.ib_q_nom_ua), q_target=p.q_target)
    assert ac["damped"] and abs(ac["q_3db"] / p.q_target - 1) < 0.05
    return bias


def _check(params, tmp: Path, bias):
    c = build_circuit(params)
    dut = tmp / "resonator.spice"
    write_atomic(dut, sim_netlist(c))
    m = stability_check(c, params, dut, tmp / "w", Corner("tt"), bias)
    _, rows = load_spec()
    return {r.id: r.within(m.get(r.measure)) for r in rows if r.id in ROWS}, m


def test_good_resonator_passes_stability_rows(tmp_path, trimmed_bias):
    verdict, m = _check(ResonatorParams(), tmp_path, trimmed_bias)
    assert all(verdict.values()), (verdict, m)


def test_oversized_nic_self_oscillates_and_fails(tmp_path, trimmed_bias):
    p = ResonatorParams()
    # NIC main pair and its tail 4x at the trimmed ib_q (about 21 uA, i.e. about 84 uA in the main pair, as the
    # 12x of the item-15 cell at 7 uA): the tank grows into a limit cycle. The simulated stability rows (.ac Q
    # with the sign of the phase slope, the kick) fail it (measured, PORTING.md item 16: kick late/early 4.4,
    # .ac undamped). The hand ratio g_nic/g_loss (res_gnic_ratio) is only at the boundary here (1.00): the .op
    # hand model has no term for the excess phase of the cascoded Gm2 that enhances Q (PORTING.md, topology
    # change 15); 2x already oscillates at a hand ratio of 0.66, and 12x latches the DC operating point, so the
    # row's ability to fail is checked in tests/test_hand.py on a hand-built operating point.
    k = 4
    bad = replace(p, nic_main_nf=p.nic_main_nf * k, nic_tail_main_nf=p.nic_tail_main_nf * k)
    verdict, m = _check(bad, tmp_path, trimmed_bias)
    assert m["kick_oscillates"], m
    assert not verdict["res_q"] and not verdict["res_ringdown"], (verdict, m)
