"""All subtractor benches at one corner and view, reduced to the named measurements of spec/spec.yaml."""
from __future__ import annotations

import math
from pathlib import Path

from ..flows.spice import Corner
from .resonator_flow import extracted_mos_list, mos_list, run_plan
from .subtractor_bench import LONG, SHORT, F0_HZ, SubtractorBench

T_CLK_S = 1 / 1.2e9


def _triode_marked(mos: list[dict], circuit, dut: Path, extracted: bool) -> list[dict]:
    """Designed triode resistors (the load and common-mode PMOS with the gate on vss, cells/subtractor.py
    TRIODE_DEVICES) have no saturation margin to check, like the MOS capacitors: marked is_cap. On the
    extracted netlist they are found by their gate net (a PMOS finger whose gate is vss is always on)."""
    if extracted:
        base = lambda n: n.split(".")[0].rstrip("#")
        on = set()
        for line in Path(dut).read_text().splitlines():
            f = line.split()
            if len(f) > 5 and f[0][:1] in "Xx" and f[5] == "sg13_lv_pmos" and base(f[2]) == "vss":
                on.add(f[0][1:])
    else:
        from ..cells.subtractor import TRIODE_DEVICES
        on = {d.name for d in circuit.devices if d.name.split("_")[0] in TRIODE_DEVICES}
    return [{**m, "is_cap": m["is_cap"] or m["name"] in on} for m in mos]


def measure_corner(circuit, params, dut: Path, workdir: Path, corner: Corner, form, log=print,
                   extracted: bool = False) -> dict:
    mos = _triode_marked(extracted_mos_list(dut) if extracted else mos_list(circuit), circuit, dut, extracted)
    b = SubtractorBench(dut, workdir, corner, params, mos, form, klu=extracted)
    op = b.op(("vds", "vdss") if extracted else ("vds", "vdss", "gm", "ids", "vgs", "vth"))
    devs = op["devices"]
    m: dict = {"power_mw": op["power_w"] * 1e3, "out_cm_v": op["out_cm_v"], "out_offset_mv": op["out_offset_v"] * 1e3,
               "min_sat_margin_mv": 1e3 * min(d["sat_margin_v"] for d in devs.values()),
               "worst_headroom_device": min(devs, key=lambda n: devs[n]["sat_margin_v"])}
    ac = b.ac()
    u, d = ac["u"], ac["dac"]
    m.update({"gain_lf": u["gain_lf"], "gain_f0": u["gain_f0"], "bw_3db_ghz": u["bw_hz"] / 1e9,
              "delay_f0_ps": -u["phase_f0_deg"] / 360 / F0_HZ * 1e12,
              # DAC path: transresistance (ohm) from the differential DAC current, its bandwidth and delay
              # (the phase is referred to the inverting sign: the DAC subtracts)
              "dac_rt_f0_ohm": d["gain_f0"], "dac_bw_3db_ghz": d["bw_hz"] / 1e9,
              "dac_delay_f0_ps": ((180 - d["phase_f0_deg"]) % 360) / 360 / F0_HZ * 1e12,
              # the DAC full scale referred to the input: +-I_fs gives the output of +-fs_eq/2 at u
              "dac_fs_equiv_mvpp": 2 * params.dac_ifs_ua * 1e-6 * d["gain_f0"] / u["gain_f0"] * 1e3,
              "dac_node_v": op["dac_node_v"]})
    nz = b.noise()
    m.update({"inoise_int_uv": nz["inoise_int_v"] * 1e6, "inoise_spot_nv_rthz": nz["inoise_spot_v_rthz"] * 1e9})
    if not extracted:
        lin = b.linearity()
        # HD3 at -6 dBFS: half the full scale (about 100 mVpp, see dac_fs_equiv_mvpp) -> 50 mVpp
        i50 = lin["amps_mv_pp"].index(50) if 50 in lin["amps_mv_pp"] else None
        m.update({"p1db_in_mv_pp": lin["p1db_in_mv_pp"], "p1db_is_lower_bound": lin["p1db_is_lower_bound"],
                  "hd3_50mvpp_dbc": lin["hd3_db"][i50] if i50 is not None else float("nan"), "linearity": lin})
        mc = b.mc_offset(range(1, form.mc_runs + 1))
        m.update({"offset_sigma_mv": mc["in_offset_sigma_v"] * 1e3, "offset_max_abs_mv": mc["in_offset_max_abs_v"] * 1e3,
                  "offset_mc_runs": len(mc["runs"]), "mc": mc})
    log(f"  [sub {corner.name}{'/pex' if extracted else ''}] gain={m['gain_f0']:.3f} bw={m['bw_3db_ghz']:.2f} GHz "
        f"noise={m['inoise_int_uv']:.1f} uV P={m['power_mw']:.2f} mW cm={m['out_cm_v']:.3f} V "
        f"p1dB={m.get('p1db_in_mv_pp', math.nan):.0f} mVpp sat={m['min_sat_margin_mv']:.0f} mV")
    return m


def run_subtractor_benches(circuit, params, module, views: dict[str, Path], workdir: Path, plan: dict[str, list],
                           form_name="short", log=print, jobs: int = 3) -> dict:
    form = LONG if form_name == "long" else SHORT
    return run_plan(views, plan, lambda view, c: measure_corner(
        circuit, params, views[view], Path(workdir) / view / c, Corner(c), form, log,
        extracted=view == "extracted"), jobs)
