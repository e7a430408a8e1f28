"""The whole modulator: hierarchical netlists, the tile layout, and the planted top-level faults.

Cheap forms for CI: the tile is laid out once per module without fill (the full flow, `sorezo.cli run
--cell modulator`, fills it and runs the density DRC); the LVS runs are the whole hierarchy (about 70 s
each on the development machine, three in parallel); the spacing fault is checked by the full DRC deck
on a window of the routing channel around it (the good window must be clean).
"""
from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from sorezo.cells.modulator import (BIAS_CELL, AttParams, FolParams, HierCircuit, K0DivParams, ModulatorParams,
                                    TapCapParams, VrefParams, bench_sim_netlist, build_att_circuit, build_ca_circuit,
                                    build_cell, build_circuit, build_cs_circuit, hier_lvs_netlist, hier_sim_netlist,
                                    mim_ff, mim_side_um, quad_pins)
from sorezo.errors import SorezoError
from sorezo.netlist import sim_netlist

TOOLS = all(shutil.which(t) for t in ("klayout",))


def test_netlist_is_hierarchical_and_reads_the_cells():
    p = ModulatorParams()
    h = build_circuit(p)
    sim = hier_sim_netlist(h)
    cdl = hier_lvs_netlist(h)
    for cell in ("subtractor", "resonator", "adder", "comparator_chain", "quantizer", "dac", "trim_f0",
                 "trim_q", "trim_fs", BIAS_CELL):
        assert f".subckt {cell} " in sim and f".SUBCKT {cell} " in cdl
    # every leaf is today's generator output, not a copy
    for cell in ("resonator", "dac", "quantizer"):
        assert sim_netlist(build_cell(cell)) in sim
    top = sim.split(".subckt modulator ")[1]
    assert top.count("\nXR") == 3 and "\nXSUB " in top and "\nXDAC " in top
    assert not any(l.startswith("M") for l in top.splitlines())      # instances only at the top
    for pin in ("inp", "inn", "clk", "clkb", "q", "qb", "vdd", "vss", "ibias", "fs_b0", "f0_1_b0", "q_3_b0"):
        assert pin in h.pins
    conn = h.connections()
    # the loop: quantizer q drives the DAC's d, the DAC's outputs are the subtractor's summing nodes
    assert ("Q", "q") in conn["q"] and ("DAC", "d") in conn["q"]
    assert ("DAC", "outp") in conn["fbp"] and ("SUB", "dacp") in conn["fbp"]
    # direct path k0 through its current divider onto the adder output (dirp -> outn: y += |k0| v)
    assert ("DAC", "dirp") in conn["kdp"] and ("K0", "kp") in conn["kdp"]
    assert ("K0", "op") in conn["yn"] and ("ADD", "outn") in conn["yn"]
    # AC-coupled drivers in front of every resonator: MIM series pair -> follower gate -> resonator input
    for k in (1, 2, 3):
        assert (f"FO{k}", "outp") in conn[f"a{k}p"] and (f"R{k}", "inp") in conn[f"a{k}p"]
        assert (f"CS{k}", "outp") in conn[f"g{k}p"] and (f"FO{k}", "gp") in conn[f"g{k}p"]
        assert (f"FO{k}", "ib") in conn[f"ib_fol{k}"] and ("BIAS", f"ib_fol{k}") in conn[f"ib_fol{k}"]
        # the adder taps through their MIM pair, biased by the reference cell
        assert {("CA" + str(k), "ohp"), (f"VR{k}", "hp"), ("ADD", f"h{k}p")} <= set(conn[f"b{k}p"])
        assert {("CA" + str(k), "olp"), (f"VR{k}", "lp"), ("ADD", f"l{k}p")} <= set(conn[f"s{k}p"])
    assert ("SUB", "outp") in conn["ep"] and ("CS1", "inp") in conn["ep"]
    # the MIM cells hold capacitors only, in the LVS netlist as cap_cmim
    assert all(d.kind == "cmim" for d in h.cells["modulator_cs1"].devices)
    assert "cap_cmim" in cdl.split(".SUBCKT modulator_ca1 ")[1].split(".ENDS")[0]
    # the fourth session's DC interface (level shifters, triode attenuators) still builds
    hd = build_circuit(ModulatorParams(interface="dc"))
    cd = hd.connections()
    for k in (1, 2, 3):
        assert (f"AT{k}", "outp") in cd[f"a{k}p"] and (f"R{k}", "inp") in cd[f"a{k}p"]


def test_quadrature_tap_wiring_follows_the_resonator_pins():
    h = build_circuit(ModulatorParams(interface="dc"))
    quad = quad_pins(build_cell("resonator"))
    conn = h.connections()
    if quad:
        # band-pass tap -> level shifter -> next resonator and the A_H input
        assert ("LS1", "inp") in conn[f"r1_{quad[0]}"]
        assert ("LS1", "outp") in conn["b1p"] and ("AT2", "inp") in conn["b1p"] and ("ADD", "h1p") in conn["b1p"]
        # low-pass output -> its level shifter -> the A_L input (swap_l: the base output is -lp)
        assert ("LSL1", "inp") in conn["r1p"] and ("ADD", "l1n") in conn["s1p"]
    h2 = build_circuit(ModulatorParams(interface="dc", tap_source="out", att=(None, None, None), k0div=None))
    c2 = h2.connections()
    assert ("R2", "inp") in c2["r1p"] and ("ADD", "h1p") in c2["r1p"]
    assert ("DAC", "dirp") in c2["yn"]


@pytest.mark.parametrize("kw", [dict(n_decap=-1), dict(swap_h=(True,)), dict(tap_source="x"), dict(vin_cm_v=2.0),
                                dict(resonator=object()), dict(att=(None,)), dict(k0div=0.1)])
def test_bad_parameters_one_line_error(kw):
    with pytest.raises(SorezoError) as e:
        ModulatorParams(**kw)
    assert "\n" not in str(e.value)


def test_instance_pin_count_checked():
    h = build_circuit()
    bad = replace(h.instances[0], nets=h.instances[0].nets[:-1])
    with pytest.raises(SorezoError):
        HierCircuit(h.name, h.pins, (bad,) + h.instances[1:], h.cells)


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    if not TOOLS:
        pytest.skip("klayout not available")
    from sorezo.layout.floorplan import FloorplanParams, build_top, leaf_layouts
    d = tmp_path_factory.mktemp("modulator")
    h = build_circuit()
    leaves = leaf_layouts(h, d / "cells")
    top = build_top(h, FloorplanParams(), d, leaves=leaves, fill=False)
    cdl = d / "modulator.cdl"
    cdl.write_text(hier_lvs_netlist(h))
    return {"dir": d, "h": h, "leaves": leaves, "top": top, "cdl": cdl}


def test_tile_box_is_the_drawn_bounding_box(tile):
    """The area row and the density deck take the whole drawn tile: the reported box holds every shape
    (routing may reach past the last row's cells)."""
    import klayout.db as db
    top = tile["top"]
    ly = db.Layout()
    ly.read(str(top.gds))
    bb = ly.cell("modulator").bbox()
    x0, y0, x1, y1 = top.bbox_um
    assert (bb.left, bb.bottom) == (0, 0)
    assert bb.right <= round(x1 * 1000) and bb.top <= round(y1 * 1000), (bb, top.bbox_um)


def test_fill_keeps_the_deck_global_densities(tile, tmp_path):
    """Our fill on the tile: every global density of the deck's list above its minimum (the order of the
    GatPoly and Activ grid passes chosen by margin), and the margin function sees a density below its rule."""
    import klayout.db as db
    from sorezo.layout.floorplan import DENSITY_MIN, densities, density_margin, fill_best, rule
    ly = db.Layout()
    ly.read(str(tile["top"].gds))
    tc = ly.cell("modulator")
    bb = db.Box(0, 0, tc.bbox().right, tc.bbox().top)
    fill_best(ly, tc, bb, None)
    dens = densities(ly, tc, bb)
    assert density_margin(dens) > 0, dens
    low = dict(dens, Activ=rule(DENSITY_MIN["Activ"]) - 0.001)
    assert density_margin(low) < 0


def test_top_routing_has_no_shorts_and_the_check_sees_one(tile, tmp_path):
    from sorezo.layout.top_faults import merged_labels, short_pair
    top = tile["top"]
    assert merged_labels(top.gds, "modulator") == []
    # two labelled (top-level pin) nets on tracks of one channel: the input pair when it has a channel track;
    # otherwise (inp/inn dropping straight to the tile's bottom edge, as in the floorplan with the hand-drawn
    # DAC) the clock pair or the quantizer outputs
    cands = [("inp", "inn"), ("clk", "clkb"), ("q", "qb")]
    want = next(c for c in cands if any(c[0] in n and c[1] in n for n in top.spans.values()))
    bad, pair = short_pair(top.gds, tmp_path / "short.gds", "modulator", top, pair=want)
    assert pair == want
    assert merged_labels(bad, "modulator") == [",".join(sorted(pair))]


def _lvs(args):
    from sorezo.flows.lvs import run_lvs
    gds, cdl, run_dir = args
    return run_lvs(gds, "modulator", cdl, run_dir)


def test_top_level_lvs_good_and_planted_faults(tile):
    from sorezo.layout.assemble import layout_circuit
    from sorezo.layout.floorplan import FloorplanParams, build_top
    from sorezo.layout.top_faults import missized_leaf, open_track, short_pair

    d, top = tile["dir"], tile["top"]
    short, pair = short_pair(top.gds, d / "f_short" / "modulator.gds", "modulator", top)
    opened, net = open_track(top.gds, d / "f_open" / "modulator.gds", "modulator", top)
    # a device mis-sized: the bias cell's chain-bias mirror drawn 30 % wider in the layout only
    h = tile["h"]
    bad = missized_leaf(h.cells[BIAS_CELL], "NK_ib_chain", 1.3)
    leaves = dict(tile["leaves"])
    leaves[BIAS_CELL] = layout_circuit(bad, d / "f_size" / "cells" / f"{BIAS_CELL}.gds", top=BIAS_CELL)
    hb = HierCircuit(h.name, h.pins, h.instances, {**h.cells, BIAS_CELL: bad})
    sized = build_top(hb, FloorplanParams(), d / "f_size", leaves=leaves, fill=False).gds
    jobs = [(top.gds, tile["cdl"], d / "lvs_good"), (short, tile["cdl"], d / "lvs_short"),
            (opened, tile["cdl"], d / "lvs_open"), (sized, tile["cdl"], d / "lvs_size")]
    with ThreadPoolExecutor(2) as ex:
        good, r_short, r_open, r_size = list(ex.map(_lvs, jobs))
    assert good.match, good.reasons[:10]
    assert not r_short.match
    assert any(pair[0].upper() in x.upper() or pair[1].upper() in x.upper() or "short" in x for x in r_short.reasons), \
        r_short.reasons[:10]
    assert not r_open.match
    assert not r_size.match
    assert any("NK_IB_CHAIN" in x.upper() and "W " in x for x in r_size.reasons), r_size.reasons[:10]


def test_top_level_spacing_cut_caught_by_drc(tile):
    from sorezo.flows.drc import run_drc
    from sorezo.layout.top_faults import clip, spacing_cut

    d, top = tile["dir"], tile["top"]
    net = "ep"
    ch = next(c for c, nets in top.spans.items() if net in nets)
    lo, hi, y = top.spans[ch][net]
    y0, y1 = top.channels_um[ch]
    xm = (lo + hi) / 2
    win = (xm - 25.0, y0 - 1.0, xm + 25.0, y1 + 1.0)
    faulty, gap = spacing_cut(top.gds, d / "f_space" / "full.gds", "modulator", top, net)
    g = clip(top.gds, d / "drc_good" / "modulator.gds", "modulator", win)
    f = clip(faulty, d / "f_space" / "modulator.gds", "modulator", win)
    with ThreadPoolExecutor(2) as ex:
        rg, rf = list(ex.map(lambda a: run_drc(a[0], "modulator", a[1]),
                             [(g, d / "drc_good" / "run"), (f, d / "f_space" / "run")]))
    assert rg.errors == 0, rg.by_rule
    assert rf.errors > 0 and any(k.startswith("M4.b") for k in rf.by_rule), rf.by_rule


@pytest.mark.parametrize("cls,kw", [(AttParams, dict(ratio=0.0)), (AttParams, dict(ratio=1.2)),
                                    (AttParams, dict(ratio=0.002, sh_nf=1, sh_w_um=0.3, sh_l_um=1.0)),
                                    (K0DivParams, dict(fraction=0.0)), (K0DivParams, dict(fraction=1e-4)),
                                    (FolParams, dict(ratio=0.0)), (FolParams, dict(ratio=1.0)),
                                    (FolParams, dict(c_par_ff=300.0)), (FolParams, dict(fol_nf=2.5)),
                                    (TapCapParams, dict(c_h_ff=1.0)), (VrefParams, dict(pd_nf=0))])
def test_scaling_cells_bad_parameters(cls, kw):
    with pytest.raises(SorezoError) as e:
        cls(**kw)
    assert "\n" not in str(e.value)


@pytest.mark.parametrize("ratio", [0.01, 0.05, 0.2, 0.5, 0.8])
def test_attenuator_geometry_gives_its_ratio(ratio):
    """The drawn (W, L) ratio of series and shunt devices is the divider ratio within the 0.01 um grid."""
    a = AttParams(ratio)
    assert abs(a.ratio_drawn() / ratio - 1) < 0.06
    c = build_att_circuit(2, a)
    assert c.name == "modulator_att2" and len(c.devices) == 3


def test_loop_derivation_with_stage_lag():
    """ct.derive with a lagging stage coupling: no lag is the old derivation; with a lag the 7 coefficients
    still fit the NTF's loop-filter pulse response (the fit residual stays small)."""
    import numpy as np
    from sorezo.loop.ct import ct_pulse_response, derive
    from sorezo.loop.ntf import design_bp, loop_filter_impulse
    from sorezo.loop.ct import OSR
    c0 = derive(g=(1.0, 0.5, 0.07))
    c1 = derive(g=(1.0, 0.5, 0.07), g_lag_deg=(0.0, 0.0, 0.0))
    assert np.allclose(c0.a_h, c1.a_h) and np.allclose(c0.a_l, c1.a_l)
    _, ntf = design_bp(OSR)
    target = loop_filter_impulse(ntf, 64)
    for lag in ((0.0, -30.0, -100.0), (0.0, 40.0, 10.0)):
        c = derive(g=(1.0, 0.5, 0.07), g_lag_deg=lag, d=0.9)
        err = np.max(np.abs(ct_pulse_response(c, 64) - target))
        assert err < 1e-6 * max(1.0, np.max(np.abs(target)))
        assert not np.allclose(c.a_l, c0.a_l)


def test_adder_weights_from_measured_phases():
    """loop_in_place: with straight (0 deg) couplings and taps the weights are the model's A_H / A_L over the
    measured tap gains; a 90 deg rotation of a tap moves its weight to the other state."""
    import numpy as np
    from sorezo.cells.modulator_scaling import loop_in_place
    ins = {"att1_phase_deg": 0.0, "stage2_phase_deg": 0.0, "stage3_phase_deg": 0.0}
    for k in (1, 2, 3):
        ins[f"r{k}"] = {"phase_x_deg": 0.0, "kx": 2.0, "y_over_x": 2.0, "phase_y_minus_x_deg": 90.0,
                        "f_peak_mhz": 300.0, "q": 40.0}     # at 300 MHz: no detuning phase to remove
        ins[f"gs{k}"], ins[f"gs{k}_phase_deg"] = 0.5, 0.0
        ins[f"gl{k}"], ins[f"gl{k}_phase_deg"] = 2.0, 90.0      # the A_L tap against outx
    p = ModulatorParams(swap_l=(False, False, False))
    co, a_h, a_l, m = loop_in_place(ins, p, (0.5, 0.07))
    # H = 0.5 * 2 = 1 (real): w_h = A_H; L = 2 * 2 * e^{j90} = 4j -> -Im(L) w_l = A_L: w_l = -A_L / 4
    assert np.allclose(np.array(a_h) * m, co.a_h, atol=1e-5)
    # weights below 1/MIN_WEIGHT_RATIO of the largest are drawn at that size (sign kept)
    from sorezo.cells.modulator_scaling import MIN_WEIGHT_RATIO
    want = -np.array(co.a_l) / 4 / m
    want = np.where(np.abs(want) >= 1 / MIN_WEIGHT_RATIO, want, np.where(want >= 0, 1, -1) / MIN_WEIGHT_RATIO)
    assert np.allclose(np.array(a_l), want, atol=1e-5)


@pytest.mark.parametrize("c_ff", [3.0, 25.0, 100.0, 400.0])
def test_mim_size_gives_its_capacitance(c_ff):
    """The square cap_cmim side is the kit model's area + perimeter capacitance within the 0.01 um grid."""
    a = mim_side_um(c_ff)
    assert abs(mim_ff(a) / c_ff - 1) < 0.01 or a == mim_side_um(0.0)
    c = build_cs_circuit(2, FolParams(0.4))
    assert [d.kind for d in c.devices] == ["cmim", "cmim"] and c.devices[0].nets == ("outp", "inp")


def test_bench_netlist_adds_the_resonator_layout_estimate_only_in_the_bench_view():
    p = ModulatorParams()
    h = build_circuit(p)
    b = bench_sim_netlist(h, p)
    est = p.cell_params("resonator").c_layout_est_ff
    for n in ("r1_outxp", "r2p", "r3_outxn"):
        assert f"Cest_{n} {n} vss {est:g}f" in b
    assert "Cest_" not in hier_sim_netlist(h) and "Cest_" not in hier_lvs_netlist(h)


@pytest.mark.skipif(not TOOLS, reason="klayout not available")
def test_mim_cell_drc_lvs_and_a_missized_capacitor(tmp_path):
    """The MIM-only cell (layout/mim.py): full DRC deck clean, LVS match; one capacitor drawn 20 % larger
    (layout only) is caught by LVS."""
    from sorezo.flows.drc import run_drc
    from sorezo.flows.lvs import run_lvs
    from sorezo.layout.mim import draw_mim_cell
    from sorezo.netlist import Device, Circuit, lvs_netlist
    c = build_ca_circuit(1, TapCapParams(c_h_ff=60.0, c_l_ff=30.0))
    lr = draw_mim_cell(c, tmp_path / "good" / f"{c.name}.gds")
    cdl = tmp_path / "ca.cdl"
    cdl.write_text(lvs_netlist(c))
    devs = tuple(Device(d.name, d.kind, d.nets, round(d.w_um * 1.2, 2), round(d.l_um * 1.2, 2)) if d.name == "CHP" else d
                 for d in c.devices)
    bad = draw_mim_cell(Circuit(c.name, c.pins, devs), tmp_path / "bad" / f"{c.name}.gds")
    with ThreadPoolExecutor(3) as ex:
        fd = ex.submit(run_drc, lr.gds, c.name, tmp_path / "drc")
        fg = ex.submit(run_lvs, lr.gds, c.name, cdl, tmp_path / "lvs_good")
        fb = ex.submit(run_lvs, bad.gds, c.name, cdl, tmp_path / "lvs_bad")
        drc, good, badr = fd.result(), fg.result(), fb.result()
    assert drc.errors == 0, drc.by_rule
    assert good.match, good.reasons[:10]
    assert not badr.match


def test_wideband_fit_recovers_weights_and_k0():
    """wideband_fit on synthetic measurements: taps T_j(f), summing-node impedance Z(f), a known direct-path
    current; the target is what the true weights give, so the fit must return them (and the error before the
    fit must be seen)."""
    import numpy as np
    from sorezo.cells.modulator_scaling import TAPS, wideband_fit
    from sorezo.cells.adder import AdderParams
    f = np.linspace(230e6, 370e6, 141)
    rng = np.random.default_rng(1)
    T = np.column_stack([(rng.normal() + 1j * rng.normal()) / (1 + 1j * 30 * (f / (296e6 + 4e6 * k) - (296e6 + 4e6 * k) / f))
                         for k in range(6)])
    Z = 200.0 / (1 + 1j * f / 2e9)
    g_u, i_k0 = 1e-3 * (1 - 0.1j), 2e-5 + 0j
    a_old = np.array([0.5, -0.3, 1.0, 0.2, -0.7, 0.1])
    a_true = np.array([0.8, -0.1, -0.6, 0.4, 0.3, -0.2])
    c_true = 1.7
    p = ModulatorParams(adder=AdderParams(a_h=tuple(a_old[0::2]), a_l=tuple(a_old[1::2])))
    grounded = {"f": f, "isc": g_u * (T @ a_old) + i_k0, **{n: T[:, j] for j, (_, _, n) in enumerate(TAPS)}}
    free = {"f": f, "y": Z * grounded["isc"]}
    target = Z * (g_u * (T @ a_true) + c_true * i_k0)
    r = wideband_fit(p, free, grounded, target)
    assert np.allclose(np.array(r["a"]) / r["scale"], a_true, rtol=1e-6, atol=1e-9)
    assert abs(r["c_k0"] / r["scale"] - c_true) < 1e-6
    assert r["rel_err_fit"] < 1e-9 and r["rel_err_before"] > 0.1 and r["split_residual"] < 1e-9


@pytest.mark.skipif(not TOOLS, reason="klayout not available")
def test_interface_cells_drc_lvs(tmp_path):
    """The AC-interface MOS cells (follower driver, reference with bias resistors) and the neutralisation MIM
    cell, each laid out alone the way the floorplan does: full DRC deck clean, LVS match."""
    from sorezo.cells.modulator import (build_cn_circuit, build_fol_circuit, build_vref_circuit,
                                        leaf_layout_options)
    from sorezo.flows.drc import run_drc
    from sorezo.flows.lvs import run_lvs
    from sorezo.layout.assemble import layout_circuit
    from sorezo.layout.mim import draw_mim_cell
    from sorezo.netlist import lvs_netlist
    p = ModulatorParams()
    cells = [build_fol_circuit(2, p.fol[1], p.bias), build_vref_circuit(p.vref), build_cn_circuit(145.0)]
    jobs = []
    for c in cells:
        gds = tmp_path / c.name / f"{c.name}.gds"
        lr = draw_mim_cell(c, gds) if c.name.startswith("modulator_cn") else \
            layout_circuit(c, gds, top=c.name, **leaf_layout_options(c.name))
        cdl = tmp_path / c.name / f"{c.name}.cdl"
        cdl.write_text(lvs_netlist(c))
        jobs.append((c.name, lr.gds, cdl))
    with ThreadPoolExecutor(3) as ex:
        drc = list(ex.map(lambda j: run_drc(j[1], j[0], tmp_path / j[0] / "drc"), jobs))
        lvs = list(ex.map(lambda j: run_lvs(j[1], j[0], j[2], tmp_path / j[0] / "lvs"), jobs))
    for (name, _, _), d, l in zip(jobs, drc, lvs):
        assert d.errors == 0, (name, d.by_rule)
        assert l.match, (name, l.reasons[:10])


def test_merged_fingers_give_the_same_operating_point(tile, tmp_path):
    """The extracted view of the modulator transients (C only, parallel fingers merged into one instance
    with m, flows/pex.merge_parallel_fingers): the merge must be exact for the model. The bias cell (mirrors
    of many fingers) extracted C only, then .op with the fingers and merged: every pin current the same,
    and the merge must have merged (fewer instances than fingers)."""
    if not shutil.which("magic") or not shutil.which("ngspice"):
        pytest.skip("magic / ngspice not available")
    from sorezo.flows.pex import merge_parallel_fingers, run_pex, sim_check
    c = tile["h"].cells[BIAS_CELL]
    pins = list(c.pins)
    r = run_pex(tile["leaves"][BIAS_CELL].gds, BIAS_CELL, pins, tmp_path / "pex", rc=False, merge=True)
    assert r.n_instances_merged < r.n_devices / 2, (r.n_devices, r.n_instances_merged)
    fingers = tmp_path / "pex" / f"{BIAS_CELL}_pex.spice"
    text, st = merge_parallel_fingers(fingers.read_text())
    assert st["instances_out"] == r.n_instances_merged
    on = ("vdd", "ibias")
    a = sim_check(fingers, BIAS_CELL, pins, tmp_path / "op_f", vdd_pins=on)
    b = sim_check(r.netlist, BIAS_CELL, pins, tmp_path / "op_m", vdd_pins=on)
    assert abs(a["i_vdd"]) > 1e-5, a            # the mirrors conduct
    for k, v in a.items():
        assert abs(b[k] - v) <= 1e-6 * abs(a["i_vdd"]) + 1e-12, (k, v, b[k])
