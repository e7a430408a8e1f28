"""All resonator benches at one corner and view, reduced to the named measurements of spec/spec.yaml."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..flows.spice import Corner
from ..hand import analyse
from ..netlist import MODEL
from .resonator_bench import LONG, SHORT, BiasPoint, ResonatorBench, trim_bias

KICK_SMALL_V = 1e-3   # differential kick amplitudes (V) at the input
KICK_LARGE_V = 1e-2


TANK_X = {"outxp", "outxn"}


def _no_saturation(drain: str, source: str) -> bool:
    """Devices with no saturation margin to check: MOS capacitors (drain tied to source) and the designed
    triode loss between the two tank nodes (resonator RQ: drain and source on outxp/outxn)."""
    return drain == source or {drain, source} == TANK_X


def mos_list(circuit) -> list[dict]:
    """MOS devices for the .op bench; capacitors and the triode loss device are marked (no headroom row)."""
    return [{"name": d.name, "model": MODEL[d.kind], "is_cap": _no_saturation(d.nets[0], d.nets[2])}
            for d in circuit.devices if d.kind in ("nmos", "pmos")]


def extracted_mos_list(netlist: Path) -> list[dict]:
    """MOS finger devices of an extracted netlist (X cards of the kit models), for the .op bench.
    Net names of RC-split nodes carry '.tN'/'.nN' suffixes; a MOS capacitor has drain net == source net."""
    base = lambda n: n.split(".")[0].rstrip("#")
    out = []
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if len(f) > 5 and f[0][:1] in "Xx" and f[5] in MODEL.values():
            out.append({"name": f[0][1:], "model": f[5], "is_cap": _no_saturation(base(f[1]), base(f[3]))})
    return out


def bench_load_ff(params, extracted: bool) -> float:
    """Capacitance per output pin in the benches (fF): the next stage's load, plus on the schematic the
    layout estimate of the tank nodes (the outputs are the tank nodes; the extracted netlist has its own)."""
    return params.c_load_ff + (0.0 if extracted else getattr(params, "c_layout_est_ff", 0.0))


def measure_corner(circuit, params, module, dut: Path, workdir: Path, corner: Corner, form, log=print,
                   start_bias: BiasPoint | None = None, extracted: bool = False) -> dict:
    """All benches at one corner. On an extracted netlist the .op covers every extracted finger (headroom,
    power) but the hand analysis, which needs the schematic's device roles, is not evaluated."""
    mos = extracted_mos_list(dut) if extracted else mos_list(circuit)
    bench = ResonatorBench(dut, workdir, corner, mos_devices=mos, vin_cm_v=params.vin_cm_v,
                           c_load_ff=bench_load_ff(params, extracted), form=form, klu=extracted)
    nominal = BiasPoint(params.ib_f0_nom_ua, params.ib_q_nom_ua)
    m: dict = {}
    ac_nom = bench.ac_wide(nominal)
    m["f0_nominal_bias_mhz"] = ac_nom["f0_hz"] / 1e6
    m["q_nominal_bias"] = ac_nom["q_3db"]
    bias, ac, iters = trim_bias(bench, start_bias or nominal, q_target=params.q_target,
                                log=lambda s: log(f"  [{corner.name}] {s.strip()}"))
    m.update({"ib_f0_ua": bias.ib_f0_ua, "ib_q_ua": bias.ib_q_ua, "trim_iterations": iters,
              "f0_mhz": ac["f0_hz"] / 1e6, "q_3db": ac["q_3db"], "gain_pk": ac["gain_pk"],
              "ac_damped": 1.0 if ac["damped"] else 0.0, "phase_slope_at_peak": ac["phase_slope"]})
    op = bench.op(bias, bench.OP_HEADROOM if extracted else bench.OP_ALL)
    devs = op["devices"]
    m.update({"power_mw": (op["power_w"] + 1.2 * (bias.ib_f0_ua + bias.ib_q_ua) * 1e-6) * 1e3,
              "idd_ma": op["idd_a"] * 1e3, "out_cm_v": op["out_cm_v"], "outx_cm_v": op["outx_cm_v"], "out_offset_mv": op["out_offset_v"] * 1e3,
              "min_sat_margin_mv": 1e3 * min(d["sat_margin_v"] for d in devs.values()),
              "worst_headroom_device": min(devs, key=lambda n: devs[n]["sat_margin_v"])})
    hand = None
    if not extracted:
        hand = analyse(circuit, module.HAND_ROLES, module.NIC_DEVICE_NAMES, devs, bench_load_ff(params, False) * 1e-15)
        m.update({"gnic_over_gm1": hand["gnic_over_gm1"], "gnic_over_gloss": hand["gnic_over_gloss"],
                  "f0_hand_mhz": hand["f0_with_cnic_hz"] / 1e6,
                  "f0_ac_over_hand": ac["f0_hz"] / hand["f0_with_cnic_hz"], "qn_hand": hand["qn_eq17"]})
        m["hand"] = hand
        m["op_devices"] = devs
    m["ac_file"] = bench.ac(bias, 200e6, 400e6)["file"]  # for the datasheet plot
    # quadrature (band-pass, node x) output against the y output, at the trimmed f0
    qd = bench.quadrature(ac["file"], ac["f0_hz"])
    m.update({"gain_y_f0": qd["gain_y_f0"], "gain_x_f0": qd["gain_x_f0"], "x_over_y_f0": qd["x_over_y_f0"],
              "x_minus_y_phase_deg": qd["x_minus_y_phase_deg"], "x_phase_deg": qd["x_phase_deg"],
              "y_phase_deg": qd["y_phase_deg"]})
    f0 = ac["f0_hz"]
    with ThreadPoolExecutor(max_workers=3) as ex:
        fn = ex.submit(bench.noise, bias, f0)
        # small kick (1 mV, linear: its ring-down Q must equal the .ac Q) and a large kick (10 mV, about 8x the
        # input P1dB: the tank is driven into compression and must still ring down, not lock into oscillation)
        fk = ex.submit(bench.kick, bias, f0, KICK_SMALL_V)
        fkl = ex.submit(bench.kick, bias, f0, KICK_LARGE_V)
        # linearity transients run on the schematic only: on the extracted RC netlist each takes tens of
        # minutes; post-layout sign-off reruns .op, .ac, .noise and the kick (stability)
        lin = None if extracted else bench.linearity(bias, f0)
        nz, kick, kick_l = fn.result(), fk.result(), fkl.result()
    m.update({"inoise_int_uv": nz["inoise_int_v"] * 1e6, "onoise_int_uv": nz["onoise_int_v"] * 1e6,
              "inoise_spot_nv_rthz": nz["inoise_spot_v_rthz"] * 1e9,
              "onoise_spot_nv_rthz": nz["onoise_spot_v_rthz"] * 1e9,
              "f0_noise_peak_mhz": nz["f_noise_peak_hz"] / 1e6})
    if hand:
        m["f0_noise_over_hand"] = nz["f_noise_peak_hz"] / hand["f0_with_cnic_hz"]
    if lin:
        m.update({"p1db_in_mv_pp": lin["p1db_in_mv_pp"], "p1db_is_lower_bound": lin["p1db_is_lower_bound"],
                  "tran_gain_small_signal": lin["gain_small_signal"], "linearity": lin})
    m.update({"kick_late_over_early": kick["late_over_early"], "kick_q": kick["q_ringdown"],
              "kick_oscillates": kick["oscillates"], "kick_large_late_over_early": kick_l["late_over_early"],
              "kick_large_q": kick_l["q_ringdown"], "kick_large_oscillates": kick_l["oscillates"],
              "kick_worst_late_over_early": max(kick["late_over_early"], kick_l["late_over_early"])})
    log(f"  [{corner.name}{'/pex' if extracted else ''}] f0={m['f0_mhz']:.2f} MHz Q={m['q_3db']:.1f} "
        f"P={m['power_mw']:.2f} mW noise={m['inoise_int_uv']:.1f} uV p1dB={m.get('p1db_in_mv_pp', float('nan')):.1f} mVpp "
        f"kick={m['kick_late_over_early']:.3f}")
    return m


def run_plan(views: dict[str, Path], plan: dict[str, list], measure, jobs: int = 3) -> dict:
    """Run measure(view, corner) for every (view, corner) of the plan in parallel; -> {view: {corner: m}}."""
    tasks = [(v, c) for v in views for c in plan.get(v, [])]
    out: dict = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for (view, c), m in zip(tasks, ex.map(lambda vc: measure(*vc), tasks)):
            out.setdefault(view, {})[c] = m
    return out


def run_resonator_benches(circuit, params, module, views: dict[str, Path], workdir: Path, plan: dict[str, list],
                          form_name="short", log=print, jobs: int = 3) -> dict:
    """plan: view -> corners to bench on that view."""
    form = LONG if form_name == "long" else SHORT
    out: dict = {}
    tasks = [(v, c) for v in views for c in plan.get(v, [])]

    def one(vc):
        view, c = vc
        log(f"  bench {view}/{c} ({form.name} form) ...")
        return vc, measure_corner(circuit, params, module, views[view], Path(workdir) / view / c, Corner(c), form, log,
                                  extracted=view == "extracted")

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for (view, c), m in ex.map(one, tasks):
            out.setdefault(view, {})[c] = m
    return out


def stability_check(circuit, params, dut: Path, workdir: Path, corner: Corner, bias: BiasPoint | None = None) -> dict:
    """Q, g_nic/g_m1 and the kick at one bias point (nominal by default), without trimming:
    the quick form used by the planted-fault test and by CI."""
    from ..cells import resonator as module
    bench = ResonatorBench(dut, workdir, corner, mos_devices=mos_list(circuit), vin_cm_v=params.vin_cm_v,
                           c_load_ff=bench_load_ff(params, False))
    bias = bias or BiasPoint(params.ib_f0_nom_ua, params.ib_q_nom_ua)
    ac = bench.ac_wide(bias)
    op = bench.op(bias)
    hand = analyse(circuit, module.HAND_ROLES, module.NIC_DEVICE_NAMES, op["devices"], bench_load_ff(params, False) * 1e-15)
    f0 = ac["f0_hz"] if not ac["peak_at_edge"] else 300e6
    kick = bench.kick(bias, f0, KICK_SMALL_V)
    kick_l = bench.kick(bias, f0, KICK_LARGE_V)
    q = ac["q_3db"] if ac["damped"] else float("nan")
    return {"f0_mhz": ac["f0_hz"] / 1e6, "q_3db": q, "gnic_over_gm1": hand["gnic_over_gm1"],
            "gnic_over_gloss": hand["gnic_over_gloss"], "gnic_over_gloss": hand["gnic_over_gloss"],
            "kick_late_over_early": kick["late_over_early"], "kick_oscillates": kick["oscillates"],
            "kick_worst_late_over_early": max(kick["late_over_early"], kick_l["late_over_early"])}
