"""All feedback-DAC benches at one corner and view, reduced to the named measurements of spec/spec.yaml."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..flows.spice import Corner
from ..netlist import MODEL
from .dac_bench import LONG, SHORT, DacBench

# devices whose saturation margin is the headroom figure (switch drivers and MOS capacitors excluded)
HEADROOM_DEVICES = ("NT", "NTC", "NSP", "NSN", "ND", "NDC", "NDSP", "NDSN", "NR", "NRC")


def measure_corner(circuit, params, dut: Path, workdir: Path, corner: Corner, form, log=print,
                   extracted: bool = False, tran: bool = True) -> dict:
    """.op (full scale, k0, headroom on the schematic), .ac (output impedance) and the NRZ .tran."""
    mos = [] if extracted else [{"name": d.name, "model": MODEL[d.kind]} for d in circuit.devices
                                if d.name in HEADROOM_DEVICES]
    bench = DacBench(dut, workdir, corner, params, mos_devices=mos, form=form,
                     method="gear" if extracted else "trap")
    op = bench.op()
    m: dict = {
        "i_fs_ua": op["i_fs_a"] * 1e6,
        "fs_error_pct": 100.0 * (op["i_fs_a"] * 1e6 / params.i_fs_target_ua - 1.0),
        "i_dir_ua": op["i_dir_a"] * 1e6,
        "k0_ratio": op["k0_ratio"],
        "k0_error_pct": 100.0 * (op["k0_ratio"] / _k0_target() - 1.0),
        "i_off_na": op["i_off_a"] * 1e9,
    }
    if not extracted:
        margins = op["sat_margins_v"]
        m["min_sat_margin_mv"] = 1e3 * min(margins.values())
        m["worst_headroom_device"] = min(margins, key=margins.get)
        m["v_cs_v"] = op["v_cs_v"]
    # outputs held at their loaded DC level (on side: 1.2 V - I_fs R_L; both sides at the midpoint)
    v_out = corner.vdd_v - params.r_load_ohm * op["i_fs_a"] / 2
    with ThreadPoolExecutor(max_workers=2) as ex:
        fz = ex.submit(bench.zout, v_out)
        ft = ex.submit(bench.tran) if tran else None
        z = fz.result()
        tr = ft.result() if ft else None
    m.update({"zout_on_kohm": z["z_on_ohm"] / 1e3, "zout_off_kohm": z["z_off_ohm"] / 1e3,
              "zout_kohm": min(z["z_on_ohm"], z["z_off_ohm"]) / 1e3})
    if tr:
        m.update({"settling_ps": tr["settling_s"] * 1e12, "settling_each_ps": [x * 1e12 for x in tr["settling_each_s"]],
                  "dir_settling_ps": tr["dir_settling_s"] * 1e12,
                  "glitch_pvs": tr["glitch_vs"] * 1e12, "glitch_isi_pvs": tr["glitch_isi_vs"] * 1e12,
                  "area_rise_pvs": tr["area_rise_vs"] * 1e12, "area_fall_pvs": tr["area_fall_vs"] * 1e12,
                  "step_mv": tr["step_v"] * 1e3, "dir_step_mv": tr["dir_step_v"] * 1e3,
                  "settle_tol_uv": tr["tol_v"] * 1e6, "power_mw": tr["power_w"] * 1e3,
                  "vcm_pp_mv": tr["vcm_pp_v"] * 1e3, "tran_file": tr["file"]})
    log(f"  [{corner.name}{'/pex' if extracted else ''}] I_fs={m['i_fs_ua']:.1f} uA ({m['fs_error_pct']:+.2f} %) "
        f"k0={m['k0_ratio']:.4f} Zout={m['zout_kohm']:.1f} kohm"
        + (f" settle={m['settling_ps']:.0f} ps glitch={m['glitch_pvs']:.2f} pVs P={m['power_mw']:.3f} mW" if tr else ""))
    return m


def _k0_target() -> float:
    """|k0| of the loop (src/sorezo/loop/ct.py derive()); the constant in the cell module if the loop
    synthesis cannot run."""
    try:
        from ..loop.ct import derive
        return abs(derive().k0)
    except Exception:  # pragma: no cover - loop synthesis unavailable
        from ..cells.dac import K0_LOOP
        return K0_LOOP


def run_dac_benches(circuit, params, module, views: dict[str, Path], workdir: Path, plan: dict[str, list],
                    form_name="short", log=print, jobs: int = 3) -> dict:
    """plan: view -> corners to bench on that view."""
    form = LONG if form_name == "long" else SHORT
    out: dict = {}
    tasks = [(v, c) for v in views for c in plan.get(v, [])]

    def one(vc):
        view, c = vc
        log(f"  bench {view}/{c} ({form.name} form) ...")
        return vc, measure_corner(circuit, params, views[view], Path(workdir) / view / c, Corner(c), form, log,
                                  extracted=view == "extracted")

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for (view, c), m in ex.map(one, tasks):
            out.setdefault(view, {})[c] = m
    return out
