"""Trim DACs and calibration (issue 5), CI form.

One session fixture runs, concurrently: the trim_f0 views, full DRC, LVS and the schematic static
bench at tt (PEX and the extracted benches run in `make run`), the calibration of the schematic resonator
at tt through the transistor-level trim DACs, a two-seed fixed-seed mismatch Monte Carlo with the
calibration on each run, and the planted fault (f0 trim DAC with its range cut in half) on the extracted
resonator (the extracted resonator needs 41.7-44.3 uA at tt/ss/ff, the halved DAC gives 38.25 uA) at FAULT_CORNER, beside the good DAC's f0 search at the same
corner. `make run` signs off all three DACs at tt/ss/ff and calibrates both views; `make mc` runs the
30 seeds.
"""
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from sorezo.calibrate import CalSetup, calibrate_corner, calibration_mc, run_calibration, CORNERS
from sorezo.cells import trim_f0, trim_fs, trim_q
from sorezo.cells.trim_idac import TrimDacParams, build_circuit, code_bits, unit_sequence
from sorezo.errors import SorezoError
from sorezo.flow import generate
from sorezo.flows.spice import Corner

FAULT_CORNER = "ff"     # needs the least ib_f0 of tt/ss/ff on the extracted resonator (41.7 uA): the strictest corner
                        # for the halved DAC (38.25 uA) to be caught


def half_range_f0_dac() -> TrimDacParams:
    p = trim_f0.Params()
    return trim_f0.Params(bits=p.bits - 1)   # same LSB, half the range


def _signoff_f0(build):
    from sorezo.benches.trim_bench import measure_corner
    from sorezo.flows.drc import run_drc
    from sorezo.flows.lvs import run_lvs
    p = trim_f0.Params()
    v = generate("trim_f0", p, build)
    drc = run_drc(v.gds, "trim_f0", build / "trim_f0" / "drc")
    lvs = run_lvs(v.gds, "trim_f0", v.cdl, build / "trim_f0" / "lvs")
    m = measure_corner(p, v.sim, build / "trim_f0" / "bench", Corner("tt"))
    return {"layout": {"drc_errors": drc.errors, "drc_by_rule": dict(drc.by_rule), "lvs_match": lvs.match,
                       "lvs_reasons": lvs.reasons}, "views": {"schematic": {"tt": m}}}


def _extracted_resonator(build):
    from sorezo.flows.pex import run_pex
    v = generate("resonator", None, build)
    return run_pex(v.gds, "resonator", list(v.circuit.pins), build / "resonator" / "pex").netlist


@pytest.fixture(scope="session")
def trim_runs(tmp_path_factory):
    build = tmp_path_factory.mktemp("trim_build")
    with ThreadPoolExecutor(4) as ex:
        f_pex = ex.submit(_extracted_resonator, build)
        f_cell = ex.submit(_signoff_f0, build)
        f_cal = ex.submit(run_calibration, ("tt",), None, build, 1, fault_corner=None, views=("schematic",))
        f_mc = ex.submit(calibration_mc, 2, "tt", 1, None, build, 2)
        ext = f_pex.result()
        f_fault = ex.submit(calibrate_corner, CORNERS[FAULT_CORNER], CalSetup(f0_dac=half_range_f0_dac()),
                            build / "fault", False, label="fault", res_netlist=ext)
        f_good = ex.submit(calibrate_corner, CORNERS[FAULT_CORNER], CalSetup(), build / "fault", False,
                           label="good", res_netlist=ext, f0_only=True)
        return {"build": build, "cell": f_cell.result(), "cal": f_cal.result(), "mc": f_mc.result(),
                "fault": f_fault.result(), "good": f_good.result()}


def test_bad_parameters_raise_before_writing(tmp_path):
    for kw in ({"bits": 0}, {"bits": 2.5}, {"lsb_ua": -1}, {"unit_l_um": 0.1}, {"vout_min_v": 0.9},
               {"name": "not a name"}, {"unit_w_um": 0.2}, {"rows": 0}, {"unit_fingers": 3}):
        with pytest.raises(SorezoError):
            TrimDacParams(**kw)
    with pytest.raises(SorezoError):
        CalSetup(q_min=50, q_target=40)
    with pytest.raises(SorezoError):
        code_bits(256, 8)
    with pytest.raises(SorezoError):   # bad parameters never reach the layout writer
        generate("trim_f0", trim_f0.Params(rows=-1), tmp_path)
    assert not list(tmp_path.iterdir())


def test_circuit_is_binary_weighted():
    p = trim_q.Params()
    c = build_circuit(p)
    units = {}
    for d in c.devices:
        if d.name.startswith("PM"):
            k = int(d.name[2:])
            units[k] = units.get(k, 0) + d.nf
    assert units == {k: p.unit_fingers * 2 ** k for k in range(p.bits)}
    assert c.pins == ("vdd", "vss", "iref", "iout") + tuple(f"b{k}" for k in range(p.bits))
    assert all(d.kind in ("nmos", "pmos") for d in c.devices)
    pr = next(d for d in c.devices if d.name == "PR")
    assert pr.nf == p.unit_fingers * p.ref_units_total and p.ref_units_total >= p.ref_units
    assert p.iref_ua == pytest.approx(p.ref_units_total * p.lsb_ua)


@pytest.mark.parametrize("mod", [trim_f0, trim_q, trim_fs])
def test_array_is_common_centroid(mod):
    """Every drain net's cells (column-major palindrome) have their centroid at the array centre, and
    each net gets exactly its unit count."""
    p = mod.Params()
    seq = unit_sequence(p)
    assert len(seq) == p.rows * p.cols
    for net, n in p.unit_nets().items():
        cells = [i for i, s in enumerate(seq) if s == net]
        assert len(cells) == n, net
        rc = [(i % p.rows, i // p.rows) for i in cells]
        cy = sum(r for r, _ in rc) / n - (p.rows - 1) / 2
        cx = sum(c for _, c in rc) / n - (p.cols - 1) / 2
        # nets with an odd count carry one cell next to the centre
        tol = 0.0 if n % 2 == 0 else 1.0 / n * max(p.rows, p.cols)
        assert abs(cx) <= tol + 1e-9 and abs(cy) <= tol + 1e-9, (net, cx, cy)


def test_trim_cells_are_compact(tmp_path):
    """Layout area of each trim cell (drawn, no DRC here; DRC/LVS in the sign-off test and make run):
    the three resonators' f0 and Q trims plus the feedback DAC's full-scale trim must leave the
    modulator's 0.3 mm2 for the rest (budget 0.05 mm2 together, PORTING.md "Trim DACs")."""
    area = {}
    for mod in (trim_f0, trim_q, trim_fs):
        name = mod.Params().name
        v = generate(name, None, tmp_path)
        x0, y0, x1, y1 = v.bbox_um
        area[name] = (x1 - x0) * (y1 - y0)
    total = 3 * (area["trim_f0"] + area["trim_q"]) + area["trim_fs"]
    assert total < 0.05e6, area


def test_trim_f0_signoff(trim_runs):
    rep = trim_runs["cell"]
    lay = rep["layout"]
    assert lay["drc_errors"] == 0, lay["drc_by_rule"]
    assert lay["lvs_match"], lay["lvs_reasons"]
    for view in ("schematic",):
        m = rep["views"][view]["tt"]
        assert m["monotonic"] == 1.0
        assert m["dnl_max_lsb"] < 0.5
        assert abs(m["full_scale_error_pct"]) < 5
        assert m["compliance_error_pct"] < 2


def test_calibration_tt_passes(trim_runs):
    r = trim_runs["cal"]["corners"]["tt"]
    assert r["pass"], r["reasons"]
    assert abs(r["f0_mhz"] - 300) <= 3
    assert r["q_3db"] >= 30 and r["damped"]
    assert r["gnic_over_gloss"] < 1
    assert not r["kick_oscillates"] and r["kick_late_over_early"] < 0.5
    # the code actually sets the current: ib_f0 delivered by the DAC is code x LSB within 5 %
    assert r["ib_f0_ua"] == pytest.approx(r["code_f0"] * trim_f0.Params().lsb_ua, rel=0.05)
    assert "| tt |" in trim_runs["cal"]["table"]
    assert (trim_runs["build"] / "calibration" / "report.json").is_file()


def test_calibration_mc_short_converges(trim_runs):
    mc = trim_runs["mc"]
    assert mc["n_runs"] == 2 and mc["all_converged"], [r["reasons"] for r in mc["runs"]]
    for r in mc["runs"]:
        assert abs(r["f0_mhz"] - 300) <= 3 and r["q_3db"] >= 30
    # seeds draw different mismatch: the chosen codes or the raw responses differ between runs
    a, b = mc["runs"]
    assert (a["code_f0"], a["code_q"], a["f0_mhz"]) != (b["code_f0"], b["code_q"], b["f0_mhz"])
    from pathlib import Path
    assert Path(mc["hist"]).is_file()


def test_planted_fault_half_range_is_caught(trim_runs):
    r = trim_runs["fault"]
    assert not r["pass"]
    assert "f0 out of trim range" in r["reasons"], r["reasons"]
    assert r["code_f0"] == half_range_f0_dac().max_code
    assert abs(r["f0_mhz"] / 300 - 1) > 0.01 or math.isnan(r["f0_mhz"])
    # the same search with the full-range DAC reaches 300 MHz +-1 % at the same corner, inside the range
    g = trim_runs["good"]
    assert g["pass"] and not g["f0_code_at_end"], g
    assert g["code_f0"] > half_range_f0_dac().max_code
