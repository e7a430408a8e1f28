"""The modulator's chain: views (hierarchical netlists, GDS of placed cell instances, LEF) -> DRC of the
finished tile with density (after our fill) -> LVS of the whole hierarchy -> PEX (Magic, flat) ->
transistor-level transients (power at tt/ss/ff, noise shaping at one corner) -> build/modulator/report.json.

Every leaf cell is re-generated from its generator in this run (cells/modulator.py build_circuit, then
layout/floorplan.py lays each one out with the assembler): nothing is copied from another cell's build.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, is_dataclass
from pathlib import Path

from .. import BUILD_DIR
from ..cells.modulator import ModulatorParams, bench_sim_netlist, build_circuit, hier_lvs_netlist, hier_sim_netlist
from ..flows.spice import Corner
from ..netlist import write_atomic
from .modulator_bench import TranSetup, analyse_tran, codes_for, psd_plot, run_tran

CELL = "modulator"
AMP_FS = 0.5          # noise-shaping run: input tone at -6 dBFS of the measured input full scale


@dataclass
class ModViews:
    circuit: object
    sim: Path
    cdl: Path
    gds: Path | None = None
    lef: Path | None = None
    top: object = None
    sim_bench: Path | None = None    # schematic benches: sim + the resonators' tank layout estimate


def generate_views(p: ModulatorParams | None = None, build: Path = BUILD_DIR, layout: bool = True, fp=None,
                   fill: bool = True, circuit=None, gds_name: str | None = None, leaves=None) -> ModViews:
    """Hierarchical sim/LVS netlists, and (layout=True) the GDS and LEF. `circuit` overrides the
    HierCircuit drawn in the layout (planted faults); the netlists always come from `p`."""
    from ..flow import pin_direction
    from ..cells.modulator import CELL_MODULES
    from ..layout.floorplan import FloorplanParams, build_top, leaf_layouts
    from ..layout.lef import write_lef

    p = p or ModulatorParams()
    h = build_circuit(p)
    d = Path(build) / CELL
    sim, cdl = d / f"{CELL}.spice", d / f"{CELL}.cdl"
    write_atomic(sim, hier_sim_netlist(h))
    write_atomic(cdl, hier_lvs_netlist(h))
    v = ModViews(h, sim, cdl)
    v.sim_bench = d / f"{CELL}_sch_bench.spice"
    write_atomic(v.sim_bench, bench_sim_netlist(h, p))
    if layout:
        lay = circuit or h
        if leaves is None:
            leaves = leaf_layouts(lay, d / "cells", {c: p.cell_params(c) for c in CELL_MODULES})
        if gds_name:
            import tempfile
            tdir = Path(tempfile.mkdtemp(dir=d, prefix=".lay"))
            top = build_top(lay, fp or FloorplanParams(), tdir, leaves=leaves, fill=fill)
            target = d / gds_name
            top.gds.replace(target)
            top.gds = target
        else:
            top = build_top(lay, fp or FloorplanParams(), d, leaves=leaves, fill=fill)
        v.gds, v.top = top.gds, top
        if circuit is None:
            x0, y0, x1, y1 = top.bbox_um
            pins = {}
            for name in h.pins:
                layer, r = top.pins[name]
                dirn, use = pin_direction(name)
                if name in ("clk", "clkb"):
                    use = "CLOCK"
                if name in ("q", "qb"):
                    dirn = "OUTPUT"
                pins[name] = (dirn, use, layer, [r])
            obs = {l: [(0.0, 0.0, x1 - x0, y1 - y0)] for l in
                   ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}
            v.lef = d / f"{CELL}.lef"
            write_lef(v.lef, CELL, (x1 - x0, y1 - y0), pins, obs)
    return v


def _scaling_summary(rec: dict, seconds: float) -> dict:
    """The figures of build/modulator/scaling.json that the report and the datasheet show."""
    fin = rec["final"]
    ins = fin["in_situ"]
    its = rec.get("iterations", [])
    pp = fin["params"]
    return {"seconds": seconds, "v_u_mv": rec["v_u_v"] * 1e3, "input_fs_mv": rec["input_fs_v"] * 1e3,
            "e_fs_mv": rec["e_fs_v"] * 1e3, "codes": rec["codes"], "delay": rec.get("delay"),
            "loop": (rec["wideband"]["loop"] if rec.get("wideband") else its[-2]["loop"] if len(its) >= 2
                     else fin.get("loop")), "stage_max": rec.get("stage_max"),
            "want": fin["want"], "got": fin["got"], "interface": pp.get("interface", "dc"),
            "fol_ratio": pp.get("fol"), "neut_ff": pp.get("neut_ff"), "coupler_cgd": rec.get("coupler_cgd"),
            "frontend": fin.get("frontend"), "n_iterations": len(its),
            "att_drawn": fin["params"]["att_drawn"], "k0_fraction": fin["params"]["k0_fraction"],
            "k0_to_outn": fin["params"].get("k0_to_outn"), "a_h": fin["params"]["a_h"], "a_l": fin["params"]["a_l"],
            "resonators": {k: ins[k] for k in ("r1", "r2", "r3")},
            "shifter_gain": [ins[f"gs{k}"] for k in (1, 2, 3)], "kappa_per_weight": fin["kappa_per_weight"],
            "taps": {k: ins[k] for k in ins if k.startswith(("gs", "gl"))},
            "wideband": [{k: h[k] for k in ("rel_err_before", "rel_err_fit", "a_h", "a_l", "k0_fraction", "k0_to_outn")}
                         for h in rec.get("wideband", {}).get("history", [])],
            "resonator_report": {k: rec["resonator"][k] for k in ("source", "gain_x_f0", "gain_y_f0", "q", "kx",
                                                                   "ky", "p1db_in_mv_pp")}}


def behavioural_same_stimulus(rec: dict, s, amp_fs: float, n_long: int = 2 ** 14) -> dict:
    """The behavioural loop (src/sorezo/loop) with the coefficients the transistor-level loop was scaled for
    (build/modulator/scaling.json, the solve the final parameters come from: g, A_H, A_L, k0, the measured
    excess delay and stage lags) and the
    resonators as measured in place (each stage's peak frequency and Q, `in_situ_ac`), on the transient's
    stimulus: the same tone (f0 + fs / n_rec, amp_fs of the input full scale), the same number of cycles,
    the same settling cut and the same PSD measures (`psd_metrics`). Also a long run (n_long cycles) for the
    model's SNDR in 10 MHz with this record length's coarseness removed."""
    import numpy as np
    from ..loop.ct import FS, LoopCoeffs
    from ..loop.model import NonIdeal, Tone, run_tone, simulate
    from .modulator_bench import psd_metrics
    # the coefficients the returned parameters implement: the adder weights, divider ratios and k0 fraction were
    # solved in the last-but-one iteration (the last iteration only measures them in place)
    its = rec.get("iterations", [])
    lp = its[-2]["loop"] if len(its) >= 2 else rec["final"]["loop"]
    if rec.get("wideband"):          # the adder was fitted to this loop's filter over the band
        lp = rec["wideband"]["loop"]
    ins = rec["final"]["in_situ"]
    c = LoopCoeffs(w=tuple(2 * np.pi * f * 1e6 / FS for f in lp["f_res_MHz"]), g=tuple(lp["g"]), a_h=tuple(lp["A_H"]),
                   a_l=tuple(lp["A_L"]), k0=float(lp["k0"]), d=float(lp["d"]),
                   g_lag_deg=tuple(lp.get("g_lag_deg", (0.0, 0.0, 0.0))))
    q = tuple(float(ins[f"r{k}"]["q"]) for k in (1, 2, 3))
    f0e = tuple(float(ins[f"r{k}"]["f_peak_mhz"]) / float(lp["f_res_MHz"][k - 1]) - 1.0 for k in (1, 2, 3))
    out = {"coeffs": lp, "q_in_place": q, "f0_error_in_place": f0e, "amp_fs": amp_fs}
    for tag, ni in (("ideal_resonators", NonIdeal()), ("in_place_q_f0", NonIdeal(q=q, f0_error=f0e))):
        r = simulate(Tone(amp_fs, s.n_rec + 4, 4 * s.n_rec, phase=0.0), c, ni, n=s.n_cycles)
        m = psd_metrics(np.asarray(r.v, float), s)
        sndr_long, _ = run_tone(c, 20 * np.log10(amp_fs), ni, N=n_long)
        out[tag] = {k: m[k] for k in ("shaping_db", "inband_psd_db", "flank_psd_db", "sndr_coarse_db",
                                      "max_bin_share", "f_max_bin_mhz", "noise_shaped", "ones_fraction")}
        out[tag]["sndr_10mhz_long_db"] = float(sndr_long)
        out[tag]["n_long"] = n_long
        if tag == "in_place_q_f0":
            out["_psd"] = m
    return out


def psd_compare_plot(m_ckt: dict, m_beh: dict, path: Path, title: str):
    """PSD of the transistor-level run and the behavioural loop on one stimulus."""
    psd_compare_views_plot([(m_ckt, "transistor level"), (m_beh, "behavioural model")], path, title)


def three_way(runs: list, png: Path, title: str, note: str = "") -> dict:
    """runs = [(label, result row with the PSD measures, psd metrics or None)]: the rows of the datasheet's
    extracted / schematic / behavioural table and their PSD overlay."""
    keys = ("shaping_db", "inband_psd_db", "flank_psd_db", "sndr_coarse_db", "max_bin_share", "ones_fraction",
            "power_mw", "runtime_s", "cycles", "noise_shaped", "toggles_after_settle")
    rows = [{"run": lab, **{k: r.get(k) for k in keys if k in r}} for lab, r, _ in runs]
    curves = [(m, lab) for lab, _, m in runs if m]
    if curves:
        psd_compare_views_plot(curves, png, title)
    return {"rows": rows, "png": str(png) if curves else None, "note": note}


def psd_compare_views_plot(curves: list, path: Path, title: str):
    """PSD of several runs on one stimulus: curves = [(metrics, label)]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    fig, ax = plt.subplots(figsize=(7, 4))
    for m, lab in curves:
        f = np.array(m["freq_hz"]) / 1e6
        ax.plot(f, 10 * np.log10(np.array(m["psd"]) + 1e-12), lw=0.8,
                label=f"{lab}: shaping {m['shaping_db']:.1f} dB, SNDR(+-30 MHz) {m['sndr_coarse_db']:.1f} dB")
    ax.axvspan(270, 330, color="orange", alpha=0.15)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("PSD of output bits (dB, Hann)")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="lower right", fontsize=7)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def _plain(o):
    if is_dataclass(o):
        return asdict(o)
    if isinstance(o, Path):
        return str(o)
    raise TypeError(type(o))


def run_modulator(corners=("tt", "ss", "ff"), form: str = "short", build: Path = BUILD_DIR, log=print,
                  p: ModulatorParams | None = None, do_layout: bool = True, extracted: bool = True,
                  shaping_corner: str = "tt", jobs: int = 2, extracted_corners=None,
                  extracted_shaping: bool = False, scale: bool = True) -> dict:
    """scale: the loop scaling (attenuators, adder weights, k0 divider, in-place trim codes, loop delay)
    from the cells' measured gains first (cells/modulator_scaling.py; needs build/resonator/report.json),
    and the in-place trim codes per corner. The extracted netlist gets PEX always; its transients only in
    the long form (`--long`): the flat RC netlist runs some 20x slower per cycle than the schematic.
    extracted_shaping: the noise-shaping run on the extracted netlist too (long form only)."""
    from ..flows.drc import run_drc
    from ..flows.lvs import run_lvs
    from ..flows.pex import run_pex

    t0 = time.time()
    d = Path(build) / CELL
    scaling, codes_by_corner, amp_v, scaling_rec = None, {}, None, None
    if p is None and scale:
        from ..cells.modulator_scaling import design, per_corner_codes
        from ..errors import SorezoError
        try:
            log(f"[{CELL}] loop scaling from the cells' measured gains (open-loop .ac / .op, schematic tt)")
            ts = time.time()
            p, rec = design(Path(build), "tt", iterations=6, log=log)
            scaling_rec = rec
            scaling = _scaling_summary(rec, time.time() - ts)
            codes_by_corner["tt"] = rec["codes"]
            amp_v = AMP_FS * rec["input_fs_v"]       # -6 dBFS of the measured input full scale
            for c in corners:
                if c != "tt":
                    codes_by_corner[c] = per_corner_codes(p, Path(build), c, log=log)
        except SorezoError as e:
            log(f"[{CELL}] loop scaling not done: {e}")
            scaling = {"error": str(e)}
    p = p or ModulatorParams()
    log(f"[{CELL}] generate views (every cell re-generated, layout of the tile, fill, LEF)")
    v = generate_views(p, build, layout=do_layout)
    h = v.circuit
    report = {"cell": CELL, "form": form, "has_layout": do_layout, "params": json.loads(json.dumps(p, default=_plain)),
              "scaling": scaling,
              "instances": {i.name: i.cell for i in h.instances}, "n_devices": len(h.devices),
              "n_fingers": sum(x.nf * x.m for x in h.devices), "views": {}, "layout": {},
              "files": {"sim": str(v.sim), "sim_bench": str(v.sim_bench), "cdl": str(v.cdl)}}
    views = {"schematic": v.sim_bench}
    if p.interface != "dc":
        # AC-coupled stages: the scaling measures each stage's phase in place and fits the adder taps to it
        # (modulator_scaling.py), so the structural p/n wiring check of the DC interface does not apply
        report["wiring_check"] = {"not_applicable": f"interface {p.interface!r}: the loop scaling measures the "
                                                    "stage phases in place"}
    else:
        try:
            from .modulator_bench import resonator_phases, resonator_wiring_check
            ph = resonator_phases(d / "phases")
            report["resonator_phases"] = ph
            report["wiring_check"] = resonator_wiring_check(ph, p)
            log(f"[{CELL}] resonator phases {ph}; wiring matches the model: "
                f"{report['wiring_check']['wiring_matches_model']}")
        except Exception as e:      # the check is informative; the chain goes on
            report["wiring_check"] = {"error": str(e).splitlines()[0][:200]}
    # the schematic transients run beside the layout checks (they need only the netlist)
    pool = ThreadPoolExecutor(1)
    sch_future = pool.submit(run_transients, {"schematic": v.sim_bench}, h.pins, d / "bench", corners, form, log, build,
                             shaping_corner, jobs, True, codes_by_corner, amp_v)
    if do_layout:
        x0, y0, x1, y1 = v.top.bbox_um
        w, hh = x1 - x0, y1 - y0
        report["layout"].update({"width_um": w, "height_um": hh, "area_mm2": w * hh * 1e-6,
                                 "density": v.top.density, "fill_area_um2": v.top.fill_area_um2,
                                 "placements": v.top.placements, "guard_ring_um": v.top.ring_um})
        log(f"[{CELL}] tile {w:.1f} x {hh:.1f} um = {w * hh * 1e-6:.4f} mm2")
        log(f"[{CELL}] DRC (full deck, density included, after fill)")
        drc = run_drc(v.gds, CELL, d / "drc", density=True, timeout=4 * 3600)
        log(f"[{CELL}] DRC: {drc.errors} errors {dict(drc.by_rule) if drc.errors else ''} ({drc.seconds:.0f} s)")
        log(f"[{CELL}] LVS (hierarchical)")
        lvs = run_lvs(v.gds, CELL, v.cdl, d / "lvs", timeout_s=4 * 3600)
        log(f"[{CELL}] LVS: {'match' if lvs.match else 'MISMATCH'} {'; '.join(lvs.reasons[:5])} ({lvs.runtime_s:.0f} s)")
        report["layout"].update({"drc_errors": drc.errors, "drc_by_rule": dict(drc.by_rule), "drc_s": drc.seconds,
                                 "lvs_match": lvs.match, "lvs_reasons": lvs.reasons[:50], "lvs_s": lvs.runtime_s})
        report["files"].update({"gds": str(v.gds), "lef": str(v.lef)})
        if extracted:
            log(f"[{CELL}] PEX (Magic, RC, flat)")
            pex = run_pex(v.gds, CELL, list(h.pins), d / "pex", rc=True, timeout_s=4 * 3600)
            log(f"[{CELL}] PEX: {pex.n_devices} devices, {pex.n_caps} C ({pex.total_cap_f * 1e15:.0f} fF), "
                f"{pex.n_res} R ({pex.runtime_s:.0f} s)")
            report["layout"].update({"pex_devices": pex.n_devices, "pex_caps": pex.n_caps,
                                     "pex_total_cap_ff": pex.total_cap_f * 1e15, "pex_res": pex.n_res,
                                     "pex_s": pex.runtime_s, "pex_padded_pins": pex.padded_pins})
            report["files"]["pex"] = str(pex.netlist)
            # the view the extracted transients run on: C only, nets named, parallel fingers merged
            log(f"[{CELL}] PEX (Magic, C only, nets named after the schematic, parallel fingers merged)")
            pc = run_pex(v.gds, CELL, list(h.pins), d / "pex_c", rc=False, timeout_s=4 * 3600,
                         net_labels=net_labels_for(h, v.top.placements), merge=True)
            log(f"[{CELL}] PEX C only: {pc.n_devices} fingers -> {pc.n_instances_merged} instances, {pc.n_caps} C "
                f"({pc.total_cap_f * 1e15:.0f} fF) -> {pc.n_caps_reduced} C without the {pc.n_floating} floating "
                f"nodes ({pc.runtime_s:.0f} s)")
            report["layout"].update({"pex_c_fingers": pc.n_devices, "pex_c_instances": pc.n_instances_merged,
                                     "pex_c_caps": pc.n_caps, "pex_c_total_cap_ff": pc.total_cap_f * 1e15,
                                     "pex_c_floating_nodes": pc.n_floating, "pex_c_caps_reduced": pc.n_caps_reduced,
                                     "pex_c_s": pc.runtime_s})
            report["files"]["pex_c"] = str(pc.netlist)
            views["extracted"] = pc.netlist
    write_atomic(d / "report.json", json.dumps(report, indent=1, default=_plain))
    ext = {k: v_ for k, v_ in views.items() if k != "schematic"}
    report["views"] = {}
    if ext:
        # the extracted cells trim elsewhere (other tank capacitance): in-place trim on the extracted view
        # itself at each corner, from the schematic's codes; the short form runs a 48-cycle transient per corner
        # (toggling, power from the supply current), the long form the noise-shaping run on the schematic's
        # stimulus at the shaping corner (extracted_shaping or form long)
        ext_codes = dict(codes_by_corner)
        ext_corners = corners if extracted_corners is None else extracted_corners
        trims = report["extracted_trim_corners"] = {}
        for c in ext_corners:
            if c not in codes_by_corner:
                continue
            try:
                ext_codes[c], trims[c] = extracted_trim(ext["extracted"], h.pins, p, codes_by_corner[c],
                                                        d / "bench" / ("ext_trim" if c == "tt" else f"ext_trim_{c}"),
                                                        scaling_rec, log, corner=c)
            except Exception as e:      # the run goes on with the schematic's codes, and says so
                trims[c] = {"error": str(e).splitlines()[0][:200]}
                log(f"[{CELL}] extracted in-place trim at {c} not done: {e}")
        if "tt" in trims:
            report["extracted_trim"] = trims["tt"]     # the datasheet's record (tt)
        shape_ext = shaping_corner if (extracted_shaping or form == "long") else None
        report["views"].update(run_transients(ext, h.pins, d / "bench", ext_corners, form, log, build,
                                              shape_ext, max(1, jobs - 1), True, ext_codes, amp_v,
                                              trimmed_extracted=tuple(c for c, r in trims.items() if "error" not in r)))
    report["views"].update(sch_future.result())
    pool.shutdown()
    beh_psd = None
    if scaling_rec is not None and shaping_corner in report["views"].get("schematic", {}):
        try:
            beh = behavioural_same_stimulus(scaling_rec, tran_setups(form)[1], AMP_FS)
            beh_psd = beh.pop("_psd")
            report["behavioural_same_stimulus"] = beh
            log(f"[{CELL}] behavioural loop on the same stimulus and coefficients: "
                f"{ {k: beh[k] for k in ('ideal_resonators', 'in_place_q_f0')} }")
        except Exception as e:
            report["behavioural_same_stimulus"] = {"error": str(e).splitlines()[0][:200]}
    ext_full = report["views"].get("extracted", {}).get(shaping_corner, {}).get("_full")
    sch_full = report["views"].get("schematic", {}).get(shaping_corner, {}).get("_full")
    if ext_full and scaling_rec is not None:
        try:
            from dataclasses import replace as _rep
            s_e = tran_setups(form, "extracted")[1]
            beh_e = behavioural_same_stimulus(scaling_rec, _rep(s_e, amp_v=amp_v or s_e.amp_v), AMP_FS, n_long=2 ** 12)
            m_b = beh_e.pop("_psd")
            ex, sc = report["views"]["extracted"][shaping_corner], report["views"]["schematic"].get(shaping_corner, {})
            report["three_way"] = three_way(
                [("extracted (C only, trimmed in place)", {**ex, "cycles": ex["tran_cycles"]}, ext_full["psd"]),
                 ("schematic", {**sc, "cycles": sc.get("tran_cycles")}, sch_full["psd"] if sch_full else None),
                 ("behavioural, in-place Q and f", {**beh_e["in_place_q_f0"], "cycles": s_e.n_cycles}, m_b)],
                d / f"psd_compare_three_{shaping_corner}.png",
                f"{shaping_corner}: extracted vs schematic vs behavioural, tone at "
                f"{s_e.f_in_hz / 1e6:.2f} MHz (schematic: {sc.get('tran_cycles')} cycles)")
        except Exception as e:
            report["three_way"] = {"rows": [], "note": f"not built: {str(e).splitlines()[0][:200]}"}
    for view, per in report["views"].items():
        for c, r in per.items():
            if "psd" in r.get("_full", {}):
                png = d / f"psd_{view}_{c}.png"
                full = r.pop("_full")
                psd_plot(full["psd"], png, f"modulator {view} {c}: {full['n_cycles']} clock cycles, "
                                           f"shaping {full['psd']['shaping_db']:.1f} dB")
                r["psd_png"] = str(png)
                if beh_psd is not None and view == "schematic" and c == shaping_corner:
                    cmp_png = d / f"psd_compare_{view}_{c}.png"
                    psd_compare_plot(full["psd"], beh_psd, cmp_png, f"{view} {c} transistor level vs behavioural "
                                     f"loop, {full['n_cycles']} cycles, same tone and coefficients")
                    r["psd_compare_png"] = str(cmp_png)
            r.pop("_full", None)
    report["runtime_s"] = time.time() - t0
    write_atomic(d / "report.json", json.dumps(report, indent=1, default=_plain))
    try:
        log(f"[{CELL}] datasheet: {write_docs(report)}")
    except Exception as e:
        log(f"[{CELL}] datasheet not written: {e}")
    log(f"[{CELL}] report: {d / 'report.json'} ({report['runtime_s']:.0f} s)")
    return report


def tran_setups(form: str, view: str = "schematic") -> tuple[TranSetup, TranSetup]:
    """(power run, noise-shaping run). Power: supply current averaged over the run after start-up. The
    extracted view (C only, parallel fingers merged: 626 device instances, 7.6k C) runs a 48-cycle power
    and toggling run in the short form (64 cycles measured 335 s of CPU); its long-form shaping run has the
    schematic short form's stimulus (320 cycles, same tone), so that the two and the behavioural loop compare
    on one record."""
    if view == "extracted":
        return TranSetup(n_cycles=48, n_settle=16), TranSetup(n_cycles=320, n_settle=64)
    if form == "long":
        return TranSetup(n_cycles=96, n_settle=32), TranSetup(n_cycles=1088, n_settle=64)
    return TranSetup(n_cycles=48, n_settle=16), TranSetup(n_cycles=320, n_settle=64)


def net_labels_for(h, placements: dict) -> list:
    """run_pex(net_labels=...) for the tile: each placed instance's pins named after the top-level nets."""
    return [(placements[i.name][0], placements[i.name][1], i.cell, dict(zip(h.cells[i.cell].pins, i.nets)))
            for i in h.instances if i.name in placements]


def extracted_trim(net: Path, pins, p, codes: dict, workdir: Path, scaling_rec: dict | None, log=print,
                   corner: str = "tt") -> tuple[dict, dict]:
    """In-place trim of the three resonators on the extracted view (`in_place_ac`: the loop held at q, .ac of
    the extracted netlist), targets as the schematic's (the loop's resonator frequencies, the resonator
    report's Q). Starts from the schematic's codes; when R1 is off by more than 5 % the f0 and Q codes are
    first scaled by (f_target / f_peak)^2 (the tank frequency goes with the transconductance, about the
    square root of the bias current). Returns (codes, record with the schematic codes' in-place figures)."""
    from ..cells.modulator_scaling import in_situ_ac, trim_in_situ
    from .modulator_bench import in_place_ac
    workdir = Path(workdir)
    cn = Corner(corner)
    lp = (scaling_rec or {}).get("final", {}).get("loop") or {}
    f_res = tuple(x * 1e6 for x in lp.get("f_res_MHz", (300.0, 300.0, 300.0)))
    q_t = float((scaling_rec or {}).get("resonator", {}).get("q", 40.0))
    fn = lambda cc, tag: in_place_ac(net, tuple(pins), workdir / tag, cn, cc, p.vin_cm_v)
    pick = lambda ins: {k: {q: ins[k][q] for q in ("f_peak_mhz", "q_signed", "phase_x_deg", "gain_300")}
                        for k in ("r1", "r2", "r3")}
    t0 = time.time()
    ins0 = in_situ_ac(fn(codes, "schematic_codes"), 1.0)
    rec = {"schematic_codes": dict(codes), "at_schematic_codes": pick(ins0)}
    log(f"[{CELL}] extracted view, schematic codes in place: " + "; ".join(
        f"R{k} {ins0[f'r{k}']['f_peak_mhz']:.1f} MHz Q {ins0[f'r{k}']['q_signed']:.1f}" for k in (1, 2, 3)))
    c0 = dict(codes)
    ratio = (f_res[0] / 1e6 / ins0["r1"]["f_peak_mhz"]) ** 2
    if abs(ratio - 1) > 0.1:
        for k in (1, 2, 3):
            c0[f"f0_{k}"] = max(1, int(round(codes.get(f"f0_{k}", codes["f0"]) * ratio)))
            c0[f"q_{k}"] = max(0, int(round(codes.get(f"q_{k}", codes["q"]) * ratio)))
    rec["start_codes"] = c0
    ct, tr = trim_in_situ(p, workdir, cn, c0, p.vin_cm_v, q_t, f_res, log=log, ac_fn=fn)
    rec.update({"codes": ct, "in_place": pick(tr["in_situ"]), "history": tr["history"], "seconds": time.time() - t0,
                "targets_mhz": [x / 1e6 for x in f_res], "q_target": q_t})
    log(f"[{CELL}] extracted view trimmed in place ({rec['seconds']:.0f} s): " + "; ".join(
        f"R{k} {rec['in_place'][f'r{k}']['f_peak_mhz']:.1f} MHz Q {rec['in_place'][f'r{k}']['q_signed']:.1f} "
        f"codes {ct[f'f0_{k}']}/{ct[f'q_{k}']}" for k in (1, 2, 3)))
    return ct, json.loads(json.dumps(rec, default=float))


def run_transients(views: dict, pins, workdir: Path, corners, form: str, log, build: Path,
                   shaping_corner: str | None = "tt", jobs: int = 2, rerun: bool = True,
                   codes_by_corner: dict | None = None, amp_v: float | None = None,
                   trimmed_extracted: tuple = ("tt",)) -> dict:
    """rerun=False: only re-read finished runs (a run not finished is left out of the result).
    codes_by_corner: trim codes per corner (the loop scaling's in-place codes) instead of codes_for();
    amp_v: input amplitude (differential peak) instead of TranSetup's default; trimmed_extracted: the
    corners whose extracted-view codes come from extracted_trim (for the codes' source text)."""
    from dataclasses import replace as _replace
    plan = []
    for view, net in views.items():
        s_pow, s_shape = tran_setups(form, view)
        if amp_v:
            s_pow, s_shape = _replace(s_pow, amp_v=amp_v), _replace(s_shape, amp_v=amp_v)
        for c in corners:
            s = s_shape if c == shaping_corner else s_pow
            plan.append((view, c, net, s))

    def one(item):
        view, c, net, s = item
        if codes_by_corner and c in codes_by_corner:
            codes, src = codes_by_corner[c], ("trimmed in place on the extracted view (extracted_trim)"
                                              if view == "extracted" and c in trimmed_extracted else
                                              "loop scaling: trimmed in place (build/modulator/scaling.json)")
        else:
            codes, src = codes_for(c, build)
        t = time.time()
        wd = Path(workdir) / f"{view}_{c}"
        # resume: a finished run of the same deck (same netlist file, corner, codes, setup) is re-read
        same = False
        try:
            from .modulator_bench import deck
            from ..flows.spice import decks_as_run
            same = (wd / "tran.cir").read_text() in decks_as_run(deck(net, tuple(pins), Corner(c), codes, s,
                                                                      "tran.dat", klu=view == "extracted")) and \
                "SOREZO done" in (wd / "tran.log").read_text(errors="replace") and \
                (wd / "tran.log").stat().st_mtime > Path(net).stat().st_mtime
        except OSError:
            pass
        if same:
            r = analyse_tran(wd, Corner(c), codes, s)
            log(f"[{CELL}] tran {view} {c}: re-read the finished run in {wd}")
        elif not rerun:
            log(f"[{CELL}] tran {view} {c}: no finished run in {wd}; not measured")
            return view, c, None
        else:
            r = run_tran(net, tuple(pins), wd, Corner(c), codes, s, klu=view == "extracted")
        bits = r.get("bits", [])[s.n_settle:]
        out = {"toggles_after_settle": sum(1 for a, b in zip(bits, bits[1:]) if a != b),
               "ones_after_settle": (sum(1 for b in bits if b > 0) / len(bits)) if bits else None,
               "power_mw": r["power_mw"], "i_vdd_ma": r["i_vdd_ma"], "tran_cycles": s.n_cycles,
               "codes": codes, "codes_source": src, "y_rms_mv": r["y_rms_mv"], "runtime_s": time.time() - t}
        if "psd" in r:
            m = r["psd"]
            out.update({"shaping_db": m["shaping_db"], "inband_psd_db": m["inband_psd_db"],
                        "flank_psd_db": m["flank_psd_db"], "sndr_coarse_db": m["sndr_coarse_db"],
                        "ones_fraction": m["ones_fraction"], "max_bin_share": m["max_bin_share"],
                        "f_max_bin_mhz": m["f_max_bin_mhz"], "noise_shaped": m["noise_shaped"], "f_in_mhz": r["f_in_hz"] / 1e6, "amp_v": r["amp_v"]})
            if s is s_shape:
                out["_full"] = {"psd": m, "n_cycles": s.n_cycles}
        log(f"[{CELL}] tran {view} {c}: {s.n_cycles} cycles, power {r['power_mw']:.2f} mW"
            + (f", shaping {out['shaping_db']:.1f} dB" if "shaping_db" in out else "") + f" ({out['runtime_s']:.0f} s)")
        return view, c, out

    res: dict = {}
    with ThreadPoolExecutor(jobs) as ex:
        for view, c, out in ex.map(one, plan):
            if out is not None:
                res.setdefault(view, {})[c] = out
    return res


def write_docs(report: dict, docs: Path | None = None) -> Path:
    """docs/modulator/datasheet.md from build/modulator/report.json (figures only as measured)."""
    import shutil
    from .. import PROJECT_ROOT
    docs = Path(docs or PROJECT_ROOT / "docs" / CELL)
    docs.mkdir(parents=True, exist_ok=True)
    lay = report.get("layout", {})
    f = lambda v, fmt=".2f": "-" if v is None else (format(v, fmt) if isinstance(v, (int, float)) else str(v))
    lines = ["# Modulator (whole tile): datasheet", "",
             "Generated by `sorezo.benches.modulator_flow.write_docs` from `build/modulator/report.json`. "
             "Structure and wiring: `src/sorezo/cells/modulator.py`; floorplan: `src/sorezo/layout/floorplan.py`.", "",
             "## Layout sign-off", "",
             "| figure | value |", "|---|---|",
             f"| tile | {f(lay.get('width_um'), '.1f')} x {f(lay.get('height_um'), '.1f')} um = "
             f"{f(lay.get('area_mm2'), '.4f')} mm2 (limit 0.3) |",
             f"| DRC (full deck, density after our fill) | {f(lay.get('drc_errors'), 'd')} {lay.get('drc_by_rule', {})} |",
             f"| LVS (whole hierarchy, pins, W/L) | {'match' if lay.get('lvs_match') else 'MISMATCH'} |",
             f"| densities after fill | {', '.join(f'{k} {v:.1%}' for k, v in lay.get('density', {}).items())} |",
             f"| PEX (Magic RC, flat) | {f(lay.get('pex_devices'), 'd')} devices, {f(lay.get('pex_caps'), 'd')} C "
             f"({f(lay.get('pex_total_cap_ff'), '.0f')} fF), {f(lay.get('pex_res'), 'd')} R |",
             f"| PEX for the transients (Magic C only, nets named, fingers merged, floating nodes eliminated) | "
             f"{f(lay.get('pex_c_fingers'), 'd')} fingers -> {f(lay.get('pex_c_instances'), 'd')} instances, "
             f"{f(lay.get('pex_c_caps'), 'd')} C ({f(lay.get('pex_c_total_cap_ff'), '.0f')} fF) -> "
             f"{f(lay.get('pex_c_caps_reduced'), 'd')} C, no R |", "",
             "## Transients (transistor level)", "",
             "| view | corner | cycles | power (mW) | shaping (dB) | in-band PSD (dB) | flank PSD (dB) | largest bin share "
             "| noise shaped | ones | codes |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    pngs = []
    for view, per in report.get("views", {}).items():
        for c, r in per.items():
            lines.append(f"| {view} | {c} | {r.get('tran_cycles')} | {f(r.get('power_mw'))} | {f(r.get('shaping_db'), '.1f')} | "
                         f"{f(r.get('inband_psd_db'), '.1f')} | {f(r.get('flank_psd_db'), '.1f')} | "
                         f"{f(r.get('max_bin_share'))} | {r.get('noise_shaped', '-')} | "
                         f"{f(r.get('ones_fraction'))} | {r.get('codes')} |")
            if r.get("psd_png"):
                dst = docs / Path(r["psd_png"]).name
                shutil.copy(r["psd_png"], dst)
                pngs += ["", f"![PSD {view} {c}]({dst.name})"]
    lines += ["", "Shaping: mean PSD of the output bits in 300 +-30 MHz (input tone's bins excluded) against the "
              "100..200 MHz offsets; `noise shaped` needs >= 6 dB and no bin above 10 % of the power (a limit cycle "
              "or tones also leave the band quiet). Views missing from the table were not measured."] + pngs
    sc = report.get("scaling")
    if sc and "error" in sc:
        lines += ["", "## Loop scaling from the measured cell gains (schematic tt)", "",
                  f"Not done in this run: {sc['error']}", "",
                  "The transients above then use the structural defaults of ModulatorParams (attenuator "
                  "ratios, k0 fraction and adder weights not sized for these cells): their power is measured, "
                  "their spectra say nothing about the loop. Figures of the scaling measured on the previous "
                  "resonator: PORTING.md, 'Whole modulator', items 8-11."]
    if sc and "error" not in sc:
        rr = sc["resonator_report"]
        ac_if = sc.get("interface") == "ac"
        lo = sc.get("loop") or {}
        fres = lo.get("f_res_MHz", [300.0, 300.0, 300.0])
        lines += ["", "## Loop scaling from the measured cell gains (schematic tt)", "",
                  "`src/sorezo/cells/modulator_scaling.py`: " + (
                      "the follower drivers' capacitive dividers, neutralisation, adder weights, k0 divider, "
                      if ac_if else "the attenuators, adder weights, k0 divider, ") +
                  "in-place trim codes and the loop delay of this netlist, from build/resonator/report.json and "
                  f"open-loop .ac / .op / short closed-loop runs of the modulator itself ({sc['seconds']:.0f} s, "
                  f"{sc.get('n_iterations', '-')} iterations).", "",
                  "| figure | wanted | measured in place |", "|---|---|---|",
                  f"| resonator (report {rr['source']}) | | gain x/y at f0 {rr['gain_x_f0']:.1f} / "
                  f"{rr['gain_y_f0']:.1f}, Q {rr['q']:.1f}, P1dB {rr['p1db_in_mv_pp']:.2f} mVpp |",
                  f"| volts per model unit at resonator 1 input (V_u, mV) | {sc['want']['v_u_at_r1'] * 1e3:.3f} | "
                  f"{sc['got']['v_u_at_r1'] * 1e3:.3f} |",
                  f"| stage 2 gain (model units / kx) | {sc['want']['stage2']:.4f} | {sc['got']['stage2']:.4f} |",
                  f"| stage 3 gain (model units / kx) | {sc['want']['stage3']:.4f} | {sc['got']['stage3']:.4f} |",
                  f"| direct-path step at y (uV) | {sc['want']['y_dir_v'] * 1e6:.1f} | {sc['got']['y_dir_v'] * 1e6:.1f} |",
                  f"| largest stage gains in place | | {sc['stage_max']} |",
                  f"| input full scale (mV, differential peak) | | {sc['input_fs_mv']:.1f} |",
                  f"| excess loop delay | 1.4 T (model default) | {sc['delay']['d_T']:.3f} T ({sc['delay']}) |"
                  if sc.get("delay") else "| excess loop delay | 1.4 T | not measured |"]
        if ac_if:
            fe = sc.get("frontend") or {}
            cg = sc.get("coupler_cgd") or {}
            lines += [f"| follower dividers Cs / C_tot (stages 1..3) | | "
                      f"{', '.join(f'{x:.3f}' for x in sc['fol_ratio'])} |",
                      f"| neutralisation capacitors (coupler Cgd on its op) | {cg.get('cgd_ff', float('nan')):.1f} fF | "
                      f"{sc['neut_ff']} fF |",
                      f"| input common modes R1 / R2, adder taps (V) | 0.50 / 0.50, 0.40 | "
                      f"{fe.get('a1_cm_v', float('nan')):.3f} / {fe.get('a2_cm_v', float('nan')):.3f}, "
                      f"{fe.get('b_cm_v', float('nan')):.3f} |",
                      "| adder tap couplings b/outx, s/outx (summing node held at AC ground) | | " + ", ".join(
                          f"{t}{k} {sc['taps'][f'{t}{k}']:.3f} at {sc['taps'][f'{t}{k}_phase_deg']:.0f} deg"
                          for k in (1, 2, 3) for t in ("gs", "gl")) + " |"]
        else:
            lines += [f"| attenuators (drawn ratio) | | "
                      f"{', '.join('-' if a is None else f'{a:.3f}' for a in sc['att_drawn'])} |",
                      f"| level shifter gain in place | | {', '.join(f'{x:.3f}' for x in sc['shifter_gain'])} |"]
        if sc.get("wideband"):
            wb = sc["wideband"]
            lines += ["| loop filter DAC -> y against the model's over 230..370 MHz (rms relative error, wideband "
                      "fit of the adder weights and k0) | 0 | " + " -> ".join(f"{h['rel_err_before']:.3f}" for h in wb)
                      + f" (fit predicted {wb[-1]['rel_err_fit']:.3f}) |"]
        lines += [f"| k0 divider fraction / wired to | | {sc['k0_fraction']:.4g} / {'outn' if sc['k0_to_outn'] else 'outp'} |",
                  f"| adder weights a_h / a_l | | {sc['a_h']} / {sc['a_l']} |",
                  f"| loop coefficients used | | {lo} |",
                  f"| in-place trim codes | | {sc['codes']} |"]
        for i, k in enumerate(("r1", "r2", "r3")):
            r = sc["resonators"][k]
            src = r.get("source")
            lines.append(f"| {k} in place{' (from ' + src + ')' if src else ''} | {fres[i]:.2f} MHz, Q {rr['q']:.1f} | "
                         f"{r['f_peak_mhz']:.2f} MHz, Q {r['q']:.1f}, gain/Q {r.get('kx_stage', r['kx']):.3f}, "
                         f"|y/x| {r['y_over_x']:.2f} at {r['phase_y_minus_x_deg']:.0f} deg |")
    beh = report.get("behavioural_same_stimulus")
    if beh and "error" not in beh:
        sch = report.get("views", {}).get("schematic", {}).get("tt", {})
        lines += ["", "## Transistor level against the behavioural loop (same stimulus, same coefficients)", "",
                  "Behavioural loop `src/sorezo/loop` with the coefficients the circuit was scaled to (the table above), "
                  "the same tone, cycle count, settling cut and PSD measures as the tt transient; `in place` also "
                  f"has the resonators' measured Q {', '.join(f'{x:.1f}' for x in beh['q_in_place'])} and frequency "
                  f"errors {', '.join(f'{x * 100:+.2f} %' for x in beh['f0_error_in_place'])}.", "",
                  "| run | shaping (dB) | in-band PSD (dB) | SNDR in +-30 MHz, 256 bits (dB) | largest bin share | "
                  "SNDR 10 MHz, long run (dB) |", "|---|---|---|---|---|---|",
                  f"| transistor level (schematic tt) | {f(sch.get('shaping_db'), '.1f')} | {f(sch.get('inband_psd_db'), '.1f')} | "
                  f"{f(sch.get('sndr_coarse_db'), '.1f')} | {f(sch.get('max_bin_share'))} | - |"]
        for tag, lab in (("ideal_resonators", "behavioural, ideal resonators"), ("in_place_q_f0", "behavioural, in-place Q and f")):
            m = beh[tag]
            lines.append(f"| {lab} | {m['shaping_db']:.1f} | {m['inband_psd_db']:.1f} | {m['sndr_coarse_db']:.1f} | "
                         f"{m['max_bin_share']:.2f} | {m['sndr_10mhz_long_db']:.1f} ({m['n_long']} cycles) |")
        if sch.get("psd_compare_png"):
            dst = docs / Path(sch["psd_compare_png"]).name
            shutil.copy(sch["psd_compare_png"], dst)
            lines += ["", f"![PSD transistor level vs behavioural]({dst.name})"]
    et = report.get("extracted_trim")
    if et and "error" not in et:
        lines += ["", "## The extracted view trimmed in place (tt)", "",
                  "`extracted_trim`: the loop held at q, .ac of the extracted view, the scaling's stage reading and "
                  "trim (targets " + ", ".join(f"{x:.2f}" for x in et.get("targets_mhz", [])) +
                  f" MHz, Q {et.get('q_target', float('nan')):.1f}). Q signed: negative = the phase rises through "
                  "the peak (a right-half-plane pair, or another stage's resonance coupled back).", "",
                  "| resonator | schematic codes on the extracted view | trimmed on the extracted view |",
                  "|---|---|---|"]
        for k in ("r1", "r2", "r3"):
            a, b = et["at_schematic_codes"][k], et["in_place"][k]
            n = k[1]
            lines.append(f"| {k} | codes {et['schematic_codes'].get('f0_' + n)}/{et['schematic_codes'].get('q_' + n)}: "
                         f"{a['f_peak_mhz']:.1f} MHz, Q {a['q_signed']:.1f} | codes {et['codes']['f0_' + n]}/"
                         f"{et['codes']['q_' + n]}: {b['f_peak_mhz']:.1f} MHz, Q {b['q_signed']:.1f} |")
    cmp3 = report.get("three_way")
    if cmp3:
        lines += ["", "## Extracted against schematic against behavioural (same stimulus)", "",
                  "| run | cycles | shaping (dB) | in-band PSD (dB) | SNDR in +-30 MHz (dB) | largest bin share | ones | "
                  "power (mW) | run time (s) |", "|---|---|---|---|---|---|---|---|---|"]
        for row in cmp3["rows"]:
            lines.append(f"| {row['run']} | {row.get('cycles', '-')} | {f(row.get('shaping_db'), '.1f')} | "
                         f"{f(row.get('inband_psd_db'), '.1f')} | {f(row.get('sndr_coarse_db'), '.1f')} | "
                         f"{f(row.get('max_bin_share'))} | {f(row.get('ones_fraction'))} | {f(row.get('power_mw'))} | "
                         f"{f(row.get('runtime_s'), '.0f')} |")
        if cmp3.get("png"):
            dst = docs / Path(cmp3["png"]).name
            shutil.copy(cmp3["png"], dst)
            lines += ["", f"![PSD extracted vs schematic vs behavioural]({dst.name})"]
        if cmp3.get("note"):
            lines += ["", cmp3["note"]]
    wc = report.get("wiring_check")
    if wc:
        lines += ["", "## Resonator output phases and the loop wiring", "", f"{wc}"]
    out = docs / "datasheet.md"
    write_atomic(out, "\n".join(lines) + "\n")
    return out


def finish_from_report(corners=("tt", "ss", "ff"), form: str = "short", build: Path = BUILD_DIR, log=print,
                       shaping_corner: str = "tt", jobs: int = 3, extracted_shaping: bool = False,
                       rerun: bool = True) -> dict:
    """Complete build/modulator/report.json after the layout steps (views, DRC, LVS, PEX already in it): the
    transients, re-reading every finished run of the same deck (an interrupted flow resumes here)."""
    d = Path(build) / CELL
    report = json.loads((d / "report.json").read_text())
    pins = build_circuit(ModulatorParams()).pins
    views = {"schematic": Path(report["files"].get("sim_bench", report["files"]["sim"]))}
    out = run_transients(views, pins, d / "bench", corners, form, log, build, shaping_corner, jobs, rerun)
    if "pex" in report.get("files", {}):
        out.update(run_transients({"extracted": Path(report["files"]["pex"])}, pins, d / "bench", corners, form,
                                  log, build, shaping_corner if extracted_shaping else None, jobs, rerun))
    report["views"] = out
    for view, per in report["views"].items():
        for c, r in per.items():
            full = r.pop("_full", None)
            if full:
                png = d / f"psd_{view}_{c}.png"
                psd_plot(full["psd"], png, f"modulator {view} {c}: {full['n_cycles']} clock cycles, "
                                           f"shaping {full['psd']['shaping_db']:.1f} dB")
                r["psd_png"] = str(png)
    write_atomic(d / "report.json", json.dumps(report, indent=1, default=_plain))
    log(f"[{CELL}] datasheet: {write_docs(report)}")
    return report
