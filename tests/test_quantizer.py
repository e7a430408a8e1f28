"""Quantizer: the whole chain in CI's short form (schematic tt with a 20-seed Monte Carlo offset, extracted
tt; `make run` measures tt/ss/ff in both views), every quantizer row measured, and the planted fault: the latch's cross-coupling
removed (both cross-coupled pairs' gates tied to their own drains) -> the resolve check fails where the
good latch passes, on the same bench."""
import math
from dataclasses import replace

import pytest

from sorezo.benches.quantizer_bench import QuantizerBench
from sorezo.cells.quantizer import QuantizerParams, build_circuit
from sorezo.errors import SorezoError
from sorezo.flow import run_cell
from sorezo.flows.spice import Corner
from sorezo.netlist import sim_netlist, write_atomic
from sorezo.spec import evaluate, format_table, load_spec

EXTRACTED = ("tt",)
# CI: the schematic at tt only (with the 20-seed Monte Carlo) and the extracted view at tt; `make run` benches both
# views at tt / ss / ff. On 2 cores the schematic ss / ff resolve sweeps took about 13 of the fixture's minutes
# (measured before the OpenMP fix of flows/spice.py, PORTING.md item 39).
SCHEMATIC = ("tt",)
BENCHED = {"schematic": SCHEMATIC, "extracted": EXTRACTED}


@pytest.fixture(scope="session")
def q_signoff(tmp_path_factory):
    build = tmp_path_factory.mktemp("qbuild")
    rep = run_cell("quantizer", SCHEMATIC, "short", build=build, extracted_corners=EXTRACTED)
    return build, rep


def test_layout_clean_and_matching(q_signoff):
    lay = q_signoff[1]["layout"]
    assert lay["drc_errors"] == 0, lay["drc_by_rule"]
    assert lay["lvs_match"], lay["lvs_reasons"]
    assert lay["pex_devices"] > 0 and lay["pex_caps"] > 0


def test_every_quantizer_row_measured(q_signoff):
    build, _ = q_signoff
    corners, rows = load_spec()
    res = [r for r in evaluate(corners, rows, build) if r.row.cell == "quantizer"]
    print("\n" + format_table(corners, res))
    assert res
    rep = q_signoff[1]
    for r in res:
        for (view, corner), v in r.values.items():
            if view in BENCHED and corner not in BENCHED[view]:
                continue
            m = rep["views"].get(view, {}).get(corner, {})
            if r.row.id == "q_offset" and corner != "tt":
                continue  # short form: Monte Carlo at mos_tt_mismatch only (the long form runs tt/ss/ff)
            if r.row.id == "q_offset" and math.isinf(m.get("smallest_resolved_mv", 0.0)):
                # no decision resolves within the period at this corner (the q_resolve row fails there),
                # so the staircase has no trip point: the offset is not measurable, not a passing value
                assert v is None or math.isnan(v)
                continue
            assert v is not None and not math.isnan(v), (r.row.id, view, corner)


def test_mc_uses_fixed_seeds(q_signoff):
    m = q_signoff[1]["views"]["schematic"]["tt"]
    assert m["mc_seeds"] == list(range(1, 21))
    assert len(m["mc_offsets_mv"]) == 20 and m["offset_sigma_mv"] > 0


@pytest.fixture(scope="session")
def resolve_good_and_fault(tmp_path_factory):
    d = tmp_path_factory.mktemp("qfault")
    p = QuantizerParams()
    out = {}
    for name, cc in (("good", True), ("fault", False)):
        dut = d / f"{name}.spice"
        write_atomic(dut, sim_netlist(build_circuit(p, cross_coupled=cc)))
        b = QuantizerBench(dut, d / name, Corner("tt"), vin_cm_v=p.vin_cm_v, c_load_ff=p.c_load_ff, r_src_ohm=2.5e3)
        out[name] = b.resolve(10.0)
    return out


def test_good_latch_resolves_10mv(resolve_good_and_fault):
    assert resolve_good_and_fault["good"]["resolved"]


def test_fault_no_cross_coupling_fails_resolve(resolve_good_and_fault):
    r = resolve_good_and_fault["fault"]
    assert not r["resolved"], r


def test_bad_parameter_raises_before_writing(tmp_path):
    from sorezo.flow import generate
    with pytest.raises(SorezoError):
        generate("quantizer", QuantizerParams(in_nf=0), build=tmp_path)
    with pytest.raises(SorezoError):
        replace(QuantizerParams(), vin_cm_v=0.3)    # below the NMOS input stage's range
    assert not any(tmp_path.rglob("*.*"))
