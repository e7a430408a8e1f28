"""Loop scaling of the transistor-level modulator from the cells' MEASURED gains.

The behavioural loop (loop/ct.py, derive_scaled) is written in model units: the DAC full scale is 1, each
resonator is the unit-coefficient band-pass / low-pass pair (gain Q at f0 on both outputs), the stage
inputs are g_k * bp_{k-1}, and y = sum(A_H bp + A_L lp) - k0 dac. The circuit maps onto it with one free
voltage scale V_u (volts at a resonator's input per model unit) and these measured cell gains:

  Kx, Ky   the resonator's band-pass (outx) and low-pass (out) gain at f0 divided by its Q
           (build/resonator/report.json: gain_x_f0, gain_y_f0, q_3db; a circuit resonator is Kx times the
           model's unit band-pass), so outx_k = Kx V_u bp_k and out_k = -Ky V_u lp_k;
  P1dB     the resonator's input 1 dB compression at f0 (report: p1db_in_mv_pp) -> the largest V_u:
           V_u = margin * Q * P1dB_peak / (largest model state at -6 dBFS);
  Gs       the level shifter's gain (in situ .ac, build/modulator_shift/report.json);
  E_fs     the subtractor's differential output for the DAC's full scale (.op, d high vs low, / 2);
  kappa    the adder's gain per unit of its weight parameter (.ac of tap h1);
  Y_dir    the adder output step from the DAC's direct path through the k0 divider (.op, / 2).

Then:  attenuator 1 (subtractor -> R1)          ratio = V_u / E_fs
       attenuator k (shifter k-1 -> R_k)         ratio = g_k / (Kx Gs)
       adder weights                             a_h = A_H / (Gs Kx),  a_l = A_L / Ky
       k0 divider fraction                       so that Y_dir = kappa V_u |k0|
The divider fraction and attenuator 1 are refined from in-situ measurements (the devices are triode MOS:
their ratio is geometric but the loading by the next stage is not), `design()` iterates.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from ..errors import SorezoError
from ..flows.spice import Corner, run_deck
from ..netlist import write_atomic
from .modulator import (AttParams, FolParams, K0DivParams, ModulatorParams, bench_sim_netlist, build_circuit,
                        hier_sim_netlist)

F0_HZ = 300e6
FOL_RATIO_MAX = 0.9      # follower stages: the capacitive divider's range (FolParams)
# stages 2 and 3: the series capacitor also couples the next resonator back onto the tank through the follower
# (measured, c_tot 250 fF: stage-2 ratio 0.02 left R1 one peak, 0.4 a dip at R2's frequency, 0.9 two peaks)
FOL_RATIO_MAX_CASCADE = 0.4
FOL_RATIO_MIN = 0.005
MIN_WEIGHT_RATIO = 100.0  # smallest adder weight against the largest (the adder's narrowest pair)


def resonator_gains(build: Path, corner: str = "tt", view: str = "schematic") -> dict:
    """Kx, Ky, Q, P1dB and the trimmed bias currents from build/resonator/report.json."""
    path = Path(build) / "resonator" / "report.json"
    if not path.is_file():
        raise SorezoError(f"loop scaling: {path} missing (run the resonator flow first)")
    r = json.loads(path.read_text())
    v = r.get("views", {}).get(view, {}).get(corner)
    if not v:
        raise SorezoError(f"loop scaling: {path} has no {view}/{corner} view")
    need = ("gain_x_f0", "gain_y_f0", "q_3db", "p1db_in_mv_pp")
    miss = [k for k in need if not isinstance(v.get(k), (int, float))]
    if miss:
        raise SorezoError(f"loop scaling: {path} {view}/{corner} lacks {miss}")
    q = float(v["q_3db"])
    return {"source": str(path), "view": view, "corner": corner, "q": q, "gain_x_f0": float(v["gain_x_f0"]),
            "gain_y_f0": float(v["gain_y_f0"]), "kx": float(v["gain_x_f0"]) / q, "ky": float(v["gain_y_f0"]) / q,
            "p1db_in_mv_pp": float(v["p1db_in_mv_pp"]), "ib_f0_ua": v.get("ib_f0_ua"), "ib_q_ua": v.get("ib_q_ua"),
            "inoise_spot_nv_rthz": v.get("inoise_spot_nv_rthz"), "outx_cm_v": v.get("outx_cm_v")}


def coupler_cgd_ff(build: Path, corner: str = "tt", view: str = "schematic") -> dict:
    """The resonator coupler's gate-drain capacitance (cgdol + cgd of its device, .op of the resonator cell at
    the report's trimmed bias and its input common mode): the value of the neutralisation capacitors."""
    from ..cells.modulator import build_cell
    from ..cells import resonator as resmod
    from ..netlist import sim_netlist
    rg = resonator_gains(build, corner, view)
    rp = resmod.ResonatorParams()
    dev = resmod.HAND_ROLES["coupler"]
    res = build_cell("resonator", rp)
    wd = Path(build) / "modulator" / "scaling" / f"cgd_{corner}"
    wd.mkdir(parents=True, exist_ok=True)
    write_atomic(wd / "resonator.spice", sim_netlist(res))
    c = Corner(corner)
    kind = next(d.kind for d in res.devices if d.name == dev)
    mdl = "nsg13_lv_pmos" if kind == "pmos" else "nsg13_lv_nmos"
    ins = {"inp": "inp", "inn": "inn", "ib_f0": "ib_f0", "ib_q": "ib_q"}
    lines = [f"* coupler cgd, {corner}", _lib(c), ".include resonator.spice", f"Vdd vdd 0 {c.vdd_v}", "Vss vss 0 0",
             f"Ibf vdd ib_f0 {rg['ib_f0_ua'] or rp.ib_f0_nom_ua}u", f"Ibq vdd ib_q {rg['ib_q_ua'] or rp.ib_q_nom_ua}u",
             f"Vp inp 0 {rp.vin_cm_v}", f"Vn inn 0 {rp.vin_cm_v}",
             f"Xres {' '.join(ins.get(x, x) for x in res.pins)} resonator", ".control", "op",
             f"let cg = @n.xres.x{dev.lower()}.{mdl}[cgdol] + @n.xres.x{dev.lower()}.{mdl}[cgd]",
             'echo "SOREZO cgd $&cg"', ".endc", ".end"]
    r = run_deck("\n".join(lines) + "\n", wd, "cgd")
    return {"device": dev, "cgd_ff": float(r["cgd"]) * 1e15, "corner": corner}


def model_targets(q: float, amp_db: float = -6.0, n: int = 2 ** 13) -> dict:
    """The loop's coefficients (derive_scaled) and the largest state swing at amp_db (model units) with
    resonators of quality factor q."""
    from ..loop.ct import derive_scaled
    from ..loop.model import NonIdeal, run_tone
    c = derive_scaled()
    sndr, r = run_tone(c, amp_db, NonIdeal(q=q), N=n)
    return {"coeffs": c, "state_max": float(np.max(r.x_max)), "sndr_db": float(sndr), "amp_db": amp_db}


def _lib(corner: Corner) -> str:
    return corner.lib_lines().rstrip()


def _codes_conn(pins, codes: dict, vcode="vcode") -> list[str]:
    out = []
    for p in pins:
        if "_b" not in p:
            out.append(p)
            continue
        pre, bit = p.rsplit("_b", 1)
        code = codes.get(pre, codes[pre.split("_")[0]])      # per resonator (f0_2) or shared (f0)
        out.append(vcode if (code >> int(bit)) & 1 else "vss")
    return out


# bench-only: the adder's summing node held at AC ground (1 uF per side), to measure the taps' own coupling
Y_GROUND = ("Cyg_p yp vss 1u", "Cyg_n yn vss 1u")


def _open_deck(p: ModulatorParams, spice: Path, corner: Corner, codes: dict, analysis: list[str],
               vin_cm: float, d_high: bool = True, ac_in: bool = True, extra: tuple = ()) -> str:
    h = build_circuit(replace(p, open_loop=True))
    write_atomic(spice, bench_sim_netlist(h, p, extra))
    v = corner.vdd_v
    conn = _codes_conn(h.pins, codes)
    lines = [f"* modulator open loop, corner {corner.name}", _lib(corner), f".include {spice.resolve()}",
             f"Vdd vdd 0 {v}", "Vss vss 0 0", f"Vcode vcode 0 {v}", "Iib vcode ibias 10u",
             "Vclk clk 0 0", f"Vclkb clkb 0 {v}",
             f"Vdq dq 0 {v if d_high else 0}", f"Vdqb dqb 0 {0 if d_high else v}",
             f"Vip inp 0 dc {vin_cm} ac {0.5 if ac_in else 0}", f"Vin inn 0 dc {vin_cm} ac {-0.5 if ac_in else 0}",
             f"Xmod {' '.join(conn)} modulator", ".options klu rshunt=1e12", ".control"] + analysis + [".endc", ".end"]
    return "\n".join(lines) + "\n"


AC_NODES = ("ep", "en", "a1p", "a1n", "r1_outxp", "r1_outxn", "r1p", "r1n", "b1p", "b1n", "a2p", "a2n",
            "r2_outxp", "r2_outxn", "r2p", "r2n", "b2p", "b2n", "a3p", "a3n", "r3_outxp", "r3_outxn", "r3p", "r3n",
            "b3p", "b3n", "yp", "yn", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n")


def open_loop_ac(p: ModulatorParams, workdir: Path, corner: Corner, codes: dict, vin_cm: float,
                 y_ground: bool = False) -> dict:
    """.ac of the open-loop modulator (DAC data held): the complex response of every stage node to the
    differential input, 200..400 MHz. Returns per differential node the complex array and the freqs."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    pairs = sorted({n[:-1] for n in AC_NODES})
    # a stage without its attenuator: its input pair is the previous node (e, or the shifter output)
    alias = {f"a{k}": ("e" if k == 1 else f"b{k - 1}") for k in (1, 2, 3)
             if p.interface == "dc" and p.att[k - 1] is None}
    if p.interface == "dc" and not p.shift_lp:              # no low-pass shifters: the A_L taps are the resonator outputs themselves
        alias.update({f"s{k}": f"r{k}" for k in (1, 2, 3)})
    vec = " ".join(f"v(xmod.{alias.get(x, x)}p)-v(xmod.{alias.get(x, x)}n)" for x in pairs)
    an = ["ac lin 1041 250e6 380e6", f"wrdata ol_ac.dat {vec}", 'echo "SOREZO done 1"']
    (workdir / "ol_ac.dat").unlink(missing_ok=True)
    run_deck(_open_deck(p, workdir / "modulator_ol.spice", corner, codes, an, vin_cm,
                        extra=Y_GROUND if y_ground else ()), workdir, "ol_ac",
             timeout_s=1800)
    if not (workdir / "ol_ac.dat").is_file():
        raise SorezoError(f"open-loop .ac wrote no data: {workdir / 'ol_ac.log'}")
    d = np.loadtxt(workdir / "ol_ac.dat")
    f = d[:, 0]
    out = {"f": f}
    for i, x in enumerate(pairs):
        out[x] = d[:, 1 + 3 * i] + 1j * d[:, 2 + 3 * i]
    return out


def frontend_op(p: ModulatorParams, workdir: Path, corner: Corner, codes: dict, vin_cm: float) -> dict:
    """Subtractor output for DAC data high and low (loop open, input at its common mode):
    E_fs = |delta(ep - en)| / 2, and the common modes on the way."""
    workdir = Path(workdir)
    res = {}
    for tag, hi in (("hi", True), ("lo", False)):
        an = ["op", "let e = v(xmod.ep)-v(xmod.en)", 'echo "SOREZO e_diff $&e"',
              "let ecm = (v(xmod.ep)+v(xmod.en))/2", 'echo "SOREZO e_cm $&ecm"',
              "let bcm = (v(xmod.b1p)+v(xmod.b1n))/2", 'echo "SOREZO b_cm $&bcm"',
              "let rcm = (v(xmod.r1p)+v(xmod.r1n))/2", 'echo "SOREZO r_cm $&rcm"',
              "let xcm = (v(xmod.r1_outxp)+v(xmod.r1_outxn))/2", 'echo "SOREZO x_cm $&xcm"']
        if p.interface == "ac":
            an += ["let scm = (v(xmod.s1p)+v(xmod.s1n))/2", 'echo "SOREZO s_cm $&scm"',
                   "let acm = (v(xmod.a1p)+v(xmod.a1n))/2", 'echo "SOREZO a_cm $&acm"',
                   "let a2cm = (v(xmod.a2p)+v(xmod.a2n))/2", 'echo "SOREZO a2_cm $&a2cm"']
        deck = _open_deck(p, workdir / "modulator_ol.spice", corner, codes, an, vin_cm, d_high=hi, ac_in=False)
        res[tag] = run_deck(deck, workdir / tag, "op", timeout_s=1800)
    return {"e_fs_v": abs(res["hi"]["e_diff"] - res["lo"]["e_diff"]) / 2,
            "e_step_sign_d_high": float(np.sign(res["hi"]["e_diff"] - res["lo"]["e_diff"])), "e_cm_v": res["hi"]["e_cm"],
            "b_cm_v": res["hi"]["b_cm"], "r_cm_v": res["hi"]["r_cm"], "x_cm_v": res["hi"]["x_cm"],
            "s_cm_v": res["hi"].get("s_cm"), "a1_cm_v": res["hi"].get("a_cm"), "a2_cm_v": res["hi"].get("a2_cm")}


def backend(p: ModulatorParams, workdir: Path, corner: Corner, codes: dict, tap_cm: dict) -> dict:
    """The adder with its real neighbours (comparator chain and quantizer load, DAC direct path through
    the k0 divider, bias cell, DAC full-scale trim), its taps held at their measured common modes:
      kappa   |y / v(h1)| at 300 MHz over |a_h1| (.ac, data high);
      y_dir   half the y step between DAC data high and low (.op), the direct path's contribution."""
    h = build_circuit(replace(p, open_loop=True))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spice = workdir / "cells.spice"
    write_atomic(spice, hier_sim_netlist(h))
    keep = ("ADD", "CHAIN", "Q", "DAC", "K0", "TFS", "BIAS")
    inst = {i.name: i for i in h.instances}
    v = corner.vdd_v
    lines = [f"* adder and direct path, {corner.name}", _lib(corner), f".include {spice.resolve()}",
             f"Vdd vdd 0 {v}", "Vss vss 0 0", f"Vcode vcode 0 {v}", "Iib vcode ibias 10u",
             "Vclk clk 0 0", f"Vclkb clkb 0 {v}", f"Vdq dq 0 {v}", "Vdqb dqb 0 0",
             f"Vthp thp 0 dc {tap_cm['h']} ac 0.5", f"Vthn thn 0 dc {tap_cm['h']} ac -0.5",
             f"Vth0 th0 0 {tap_cm['h']}", f"Vtl0 tl0 0 {tap_cm['l']}"]
    add = h.cells["adder"]
    for name in keep:
        if name not in inst:
            continue
        i = inst[name]
        nets = list(i.nets)
        if name == "ADD":
            for j, pin in enumerate(add.pins):
                if pin == "h1p":
                    nets[j] = "thp"
                elif pin == "h1n":
                    nets[j] = "thn"
                elif pin[0] == "h" and pin[1:2].isdigit():
                    nets[j] = "th0"
                elif pin[0] == "l" and pin[1:2].isdigit():
                    nets[j] = "tl0"
        if name == "TFS":
            nets = _codes_conn(nets, codes)
        lines.append(f"X{name} {' '.join(nets)} {i.cell}")
    lines += [".options klu rshunt=1e12", ".control", "op", "let yy = v(yp)-v(yn)", 'echo "SOREZO y_hi $&yy"',
              "let ycm = (v(yp)+v(yn))/2", 'echo "SOREZO y_cm $&ycm"',
              "ac lin 3 299e6 301e6", "let g = mag(v(yp)-v(yn))", "meas ac gy find g at=300e6",
              'echo "SOREZO gy $&gy"', "alter vdq dc=0", f"alter vdqb dc={v}", "op", "let yy2 = v(yp)-v(yn)",
              'echo "SOREZO y_lo $&yy2"', ".endc", ".end"]
    r = run_deck("\n".join(lines) + "\n", workdir, "backend")
    w = p.cell_params("adder").weights()["h1"]
    return {"kappa_per_weight": float(r["gy"]) / abs(w), "gain_h1": float(r["gy"]),
            "y_dir_v": (r["y_hi"] - r["y_lo"]) / 2, "y_cm_v": r["y_cm"]}


def _peak_q(f, hmag):
    k = int(np.argmax(hmag))
    pk = hmag[k]
    lvl = pk / math.sqrt(2)
    lo = k
    while lo > 0 and hmag[lo] > lvl:
        lo -= 1
    hi = k
    while hi < len(hmag) - 1 and hmag[hi] > lvl:
        hi += 1
    bw = f[hi] - f[lo]
    return float(f[k]), float(pk), float(f[k] / bw) if bw > 0 else float("nan")


def in_situ(ac: dict, p: ModulatorParams | None = None, kx_ref: float = 1.0) -> dict:
    """Stage gains from the open-loop .ac: at 300 MHz (complex ratios) and each resonator's peak / Q.
    With the AC-coupled interface (p.interface == "ac") see `in_situ_ac`."""
    if p is not None and p.interface == "ac":
        return in_situ_ac(ac, kx_ref)
    f = ac["f"]
    i0 = int(np.argmin(abs(f - F0_HZ)))
    g = lambda a, b: ac[a][i0] / ac[b][i0]
    ang = lambda z: float(np.angle(z, deg=True))
    out = {"g_sub": abs(ac["e"][i0]), "att1": abs(g("a1", "e")), "att1_phase_deg": ang(g("a1", "e"))}
    for k in (1, 2, 3):
        fx, pk, q = _peak_q(f, abs(ac[f"r{k}_outx"] / ac[f"a{k}"]))
        out[f"r{k}"] = {"f_peak_mhz": fx / 1e6, "gain_x_pk": pk, "q": q, "kx": pk / q,
                        "y_over_x": abs(g(f"r{k}", f"r{k}_outx")),
                        "phase_y_minus_x_deg": float(np.angle(g(f"r{k}", f"r{k}_outx"), deg=True))}
        out[f"r{k}"]["phase_x_deg"] = ang(g(f"r{k}_outx", f"a{k}"))     # at 300 MHz (model bp: 0)
        out[f"gs{k}"] = abs(g(f"b{k}", f"r{k}_outx"))
        out[f"gs{k}_phase_deg"] = ang(g(f"b{k}", f"r{k}_outx"))
        out[f"gl{k}"] = abs(g(f"s{k}", f"r{k}_outx"))              # the A_L tap against outx
        out[f"gl{k}_phase_deg"] = ang(g(f"s{k}", f"r{k}_outx"))
        if k < 3:
            out[f"att{k + 1}"] = abs(g(f"a{k + 1}", f"b{k}"))
            out[f"stage{k + 1}"] = abs(g(f"a{k + 1}", f"r{k}_outx"))      # outx_k -> input of R_{k+1}
            out[f"stage{k + 1}_phase_deg"] = float(np.angle(g(f"a{k + 1}", f"r{k}_outx"), deg=True))
    return out


def in_situ_ac(ac: dict, kx_ref: float) -> dict:
    """In-place stages of the AC-coupled interface. The follower's output impedance and the resonator's
    resonant (Miller) input admittance make the resonator input node a itself resonant (measured: a1 / e
    peaks at 296 MHz, and outx / a is not what the loop sees: outx1 / e peaked at 296.5 MHz with Q 74 while
    outx1 / a1 showed 300.5 MHz, Q 40). So each stage is measured from its source node, which no later
    stage loads back: T_1 = outx_1 / e, T_k = outx_k / outx_(k-1). Its peak and Q are the stage's (the trim
    targets them); its phase at 300 MHz is the stage's rotation; its effective gain (peak / Q) over kx_ref
    (the resonator-alone report's gain per Q) is the stage gain in the scaling's units: V_u = E_fs x att1,
    g_k = stage_k x kx_ref. Every resonator's output is normalised with kx_ref (`kx`), the stage couplings
    carry no separate phase (their phase is in the next stage's T_k)."""
    f = ac["f"]
    i0 = int(np.argmin(abs(f - F0_HZ)))
    g = lambda a, b: ac[a][i0] / ac[b][i0]
    ang = lambda z: float(np.angle(z, deg=True))
    src = {1: "e", 2: "r1_outx", 3: "r2_outx"}
    out = {"g_sub": abs(ac["e"][i0]), "att1_phase_deg": 0.0, "a1_over_e": abs(g("a1", "e")),
           "a1_over_e_phase_deg": ang(g("a1", "e")), "kx_ref": kx_ref}
    for k in (1, 2, 3):
        T = ac[f"r{k}_outx"] / ac[src[k]]
        fx, pk, q = _peak_q(f, abs(T))
        eff = (pk / q) / kx_ref
        # a resonance with its poles in the right half plane (the NIC past the cancellation) still shows a
        # magnitude peak of some width in .ac; its phase then rises through the peak instead of falling
        # (measured at ff: R1's "Q" went 88 -> 236 -> 45 -> 40 for more NIC current). Q is signed here.
        ipk = int(np.argmax(abs(T)))
        j0, j1 = max(0, ipk - 3), min(len(f) - 1, ipk + 3)
        slope = float(np.angle(T[j1] / T[j0]))
        stable = slope < 0
        out[f"r{k}"] = {"f_peak_mhz": fx / 1e6, "gain_x_pk": pk, "q": q, "kx": kx_ref, "kx_stage": pk / q,
                        "stable": stable, "q_signed": q if stable else -q,
                        "y_over_x": abs(g(f"r{k}", f"r{k}_outx")),
                        "phase_y_minus_x_deg": float(np.angle(g(f"r{k}", f"r{k}_outx"), deg=True)),
                        "phase_x_deg": ang(T[i0]), "gain_300": abs(T[i0]),
                        "x_over_a": abs(g(f"r{k}_outx", f"a{k}")), "source": src[k]}
        if k == 1:
            out["att1"] = eff
        else:
            out[f"stage{k}"] = eff
            out[f"stage{k}_phase_deg"] = 0.0
            out[f"a{k}_over_src"] = abs(g(f"a{k}", src[k]))
        out[f"gs{k}"] = abs(g(f"b{k}", f"r{k}_outx"))
        out[f"gs{k}_phase_deg"] = ang(g(f"b{k}", f"r{k}_outx"))
        out[f"gl{k}"] = abs(g(f"s{k}", f"r{k}_outx"))
        out[f"gl{k}_phase_deg"] = ang(g(f"s{k}", f"r{k}_outx"))
    return out


def loop_in_place(ins: dict, p: ModulatorParams, g_mag: tuple, d: float | None = None) -> tuple:
    """The loop coefficients for the measured phases, and the adder weights that realise them.

    Narrow-band view at f0 (Q >> 1): a phase phi on a band-pass signal is the mix cos(phi) x1 - sin(phi)
    x2' ... written here with x2 = -j x1: c x1 = Re(c) x1 - Im(c) x2 for any complex c. Resonator k's
    circuit output is its model state rotated by: (attenuator 1 + resonator 1's own phase) for k = 1, its own
    phase for k = 2, 3; the coupling into stage k lags by -(phase of R_{k-1}'s output + phase of the stage),
    which ct.derive takes as g_lag_deg. Each adder tap (h: shifter output, l: the low-pass output, with the
    wiring's sign) is a complex multiple of the model's x1_k; per resonator the two weights solve
        w_h Re(H) + w_l Re(L) = A_H,   -(w_h Im(H) + w_l Im(L)) = A_L
    (common scale V_u dropped: only ratios and the k0 level matter). Returns (coeffs, a_h, a_l)."""
    from ..loop.ct import derive
    rad = np.radians
    rot = {1: ins["att1_phase_deg"] + ins["r1"]["phase_x_deg"], 2: ins["r2"]["phase_x_deg"],
           3: ins["r3"]["phase_x_deg"]}
    if p.interface == "ac":
        # the stage phases are measured at 300 MHz; a resonator tuned to f_k != 300 MHz (the loop's spread
        # resonators) has its own detuning phase there, which the model's resonator has too: the rotation is
        # what is left after the phase of a resonator at the stage's measured peak and Q
        for k in (1, 2, 3):
            fk, qk = ins[f"r{k}"]["f_peak_mhz"] * 1e6, ins[f"r{k}"]["q"]
            rot[k] -= float(np.degrees(-np.arctan(qk * (F0_HZ / fk - fk / F0_HZ))))
    lag = (0.0, -(rot[1] + ins["stage2_phase_deg"]), -(rot[2] + ins["stage3_phase_deg"]))
    from ..loop.ct import D_EXCESS
    co = derive(d=D_EXCESS if d is None else d, g=(1.0,) + tuple(g_mag),
                g_lag_deg=tuple(((x + 180.0) % 360.0) - 180.0 for x in lag))
    a_h, a_l = [], []
    for k in (1, 2, 3):
        r = ins[f"r{k}"]
        kx = r["kx"]
        sh = -1.0 if p.swap_h[k - 1] else 1.0
        sl = -1.0 if p.swap_l[k - 1] else 1.0
        H = sh * ins[f"gs{k}"] * kx * np.exp(1j * rad(ins[f"gs{k}_phase_deg"] + rot[k]))
        L = sl * ins[f"gl{k}"] * kx * np.exp(1j * rad(ins[f"gl{k}_phase_deg"] + rot[k]))
        M = np.array([[H.real, L.real], [-H.imag, -L.imag]])
        wh, wl = np.linalg.solve(M, [co.a_h[k - 1], co.a_l[k - 1]])
        a_h.append(float(wh))
        a_l.append(float(wl))
    m = max(abs(x) for x in a_h + a_l)
    # a weight far below the largest is kept at the smallest the adder can draw (1/MIN_WEIGHT_RATIO of the
    # largest, its sign kept): its contribution is below the loop's coefficient accuracy anyway
    lo = 1.0 / MIN_WEIGHT_RATIO
    clip = lambda x: round((x / m) if abs(x / m) >= lo else (lo if x >= 0 else -lo), 6)
    return co, tuple(clip(x) for x in a_h), tuple(clip(x) for x in a_l), m


TAPS = (("h", 1, "b1"), ("l", 1, "s1"), ("h", 2, "b2"), ("l", 2, "s2"), ("h", 3, "b3"), ("l", 3, "s3"))
Y_PROBE = ("Cyg_p yp ygp 1u", "Vygp ygp vss 0", "Cyg_n yn ygn 1u", "Vygn ygn vss 0")


def dac_ac(p: ModulatorParams, workdir: Path, corner: Corner, codes: dict, vin_cm: float, y_ground: bool,
           f_lo: float = 230e6, f_hi: float = 370e6, n: int = 561) -> dict:
    """.ac of the open-loop modulator driven from the DAC (data inputs dq / dqb at mid-level with a
    differential small signal, input at its common mode): the loop filter as the loop sees it, DAC -> y.
    y_ground: the summing node held at AC ground through 0 V probes (bench only): the adder inputs' own
    transfers (b_k, s_k) and the short-circuit current into y."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    nodes = ["y", "e"] + [t[2] for t in TAPS]
    vec = " ".join(f"v(xmod.{x}p)-v(xmod.{x}n)" for x in nodes)
    if y_ground:
        vec += " i(v.xmod.vygp)-i(v.xmod.vygn)"
    an = [f"ac lin {n} {f_lo} {f_hi}", f"wrdata dac_ac.dat {vec}", 'echo "SOREZO done 1"']
    v = corner.vdd_v
    dk = _open_deck(p, workdir / "modulator_ol.spice", corner, codes, an, vin_cm, ac_in=False,
                    extra=Y_PROBE if y_ground else ())
    dk = dk.replace(f"Vdq dq 0 {v}\n", f"Vdq dq 0 dc {v / 2} ac 0.5\n").replace(
        "Vdqb dqb 0 0\n", f"Vdqb dqb 0 dc {v / 2} ac -0.5\n")
    (workdir / "dac_ac.dat").unlink(missing_ok=True)
    run_deck(dk, workdir, "dac_ac", timeout_s=1800)
    d = np.loadtxt(workdir / "dac_ac.dat")
    out = {"f": d[:, 0]}
    for i, x in enumerate(nodes):
        out[x] = d[:, 1 + 3 * i] + 1j * d[:, 2 + 3 * i]
    if y_ground:
        i = len(nodes)
        out["isc"] = d[:, 1 + 3 * i] + 1j * d[:, 2 + 3 * i]
    return out


def model_loop_filter(f: np.ndarray, lp: dict, w_hz: tuple, q: tuple) -> np.ndarray:
    """The behavioural loop filter y / dac (e = u - dac) of loop/ct.py's structure: coefficients lp (as_dict
    form with g_lag_deg), resonators at w_hz with quality factors q."""
    from ..loop.ct import FS, state_space
    A, b = state_space([2 * np.pi * x / FS for x in w_hz], q, lp["g"], lp.get("g_lag_deg", (0.0, 0.0, 0.0)))
    c = np.zeros(6)
    c[0::2], c[1::2] = lp["A_H"], lp["A_L"]
    return np.array([-(c @ np.linalg.solve(1j * 2 * np.pi * fi / FS * np.eye(6) - A, b)) - lp["k0"] for fi in f])


def wideband_fit(p: ModulatorParams, free: dict, grounded: dict, target: np.ndarray) -> dict:
    """Adder weights and direct-path level that make the circuit's DAC -> y transfer follow the model's loop
    filter over the whole measured band (relative error, 1 / |L| weights), not only at 300 MHz: the single-
    frequency solve left the circuit's loop filter 2x high and 25..64 deg off at 260..280 MHz and 0.3..0.5 x
    at 320..340 MHz (measured), where the loop gain crosses unity, and the loop limit-cycled there.
    Model of the adder (linear, measured each time): y = Z(f) I(f), I = g_u sum_j a_j T_j(f) + c I_k0, where
    T_j are the tap nodes with y at AC ground, I the short-circuit current into y (measured with y grounded:
    g_u and the direct path's current I_k0 from a least-squares split of it, I_k0 taken flat), Z = y / I with y
    free (the summing node's impedance, with the adder inputs' feedback from y). The new a_j and c (relative
    to the present direct path) are a weighted linear least-squares fit of y to C x target (C: the present
    real scale)."""
    f = free["f"]
    ad = p.cell_params("adder")
    a_old = np.array([ad.a_h[k - 1] if t == "h" else ad.a_l[k - 1] for t, k, _ in TAPS], float)
    T = np.column_stack([grounded[n] for _, _, n in TAPS])
    Isc = grounded["isc"]
    # I = g_u (T a_old) + I_k0 (flat): complex least squares in (g_u, I_k0)
    M = np.column_stack([T @ a_old, np.ones_like(f)])
    (g_u, i_k0), *_ = np.linalg.lstsq(M, Isc, rcond=None)
    split_res = float(np.linalg.norm(M @ np.array([g_u, i_k0]) - Isc) / np.linalg.norm(Isc))
    Z = free["y"] / Isc
    W = 1.0 / np.maximum(np.abs(target), 1e-12)
    C = float(np.real(np.sum(W ** 2 * np.conj(target) * free["y"])) / np.sum(W ** 2 * np.abs(target) ** 2))
    R = np.column_stack([Z[:, None] * g_u * T, Z * i_k0])          # per unit a_j, per unit c
    rows = np.vstack([(W[:, None] * R).real, (W[:, None] * R).imag])
    rhs = np.concatenate([(W * C * target).real, (W * C * target).imag])
    u, *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    pred = R @ u
    err = lambda y: float(np.sqrt(np.mean(np.abs(W * (y - C * target)) ** 2)) / abs(C))
    return {"a": u[:6].tolist(), "c_k0": float(u[6]), "scale": C, "g_u": [float(g_u.real), float(g_u.imag)],
            "i_k0": [float(i_k0.real), float(i_k0.imag)], "split_residual": split_res, "rel_err_before": err(free["y"]),
            "rel_err_fit": err(pred)}


def wideband_refine(p: ModulatorParams, lp: dict, ins: dict, workdir: Path, corner: Corner, codes: dict,
                    vin_cm: float, steps: int = 3, log=print) -> tuple[ModulatorParams, dict]:
    """Iterate wideband_fit on the modulator (the adder's feedback and loading move a little with the weights).
    lp: the loop coefficients (as_dict + g_lag_deg), ins: in-place stages (peaks, Q) for the target."""
    f_pk = tuple(ins[f"r{k}"]["f_peak_mhz"] * 1e6 for k in (1, 2, 3))
    q_pk = tuple(ins[f"r{k}"]["q"] for k in (1, 2, 3))
    hist = []
    for it in range(steps + 1):
        wd = Path(workdir) / f"wb{it}"
        fr = dac_ac(p, wd / "free", corner, codes, vin_cm, False)
        gr = dac_ac(p, wd / "grounded", corner, codes, vin_cm, True)
        target = model_loop_filter(fr["f"], lp, f_pk, q_pk)
        fit = wideband_fit(p, fr, gr, target)
        ad = p.cell_params("adder")
        fit.update({"a_h": list(ad.a_h), "a_l": list(ad.a_l), "k0_fraction": p.k0div.fraction,
                    "k0_to_outn": p.k0_to_outn})
        hist.append(fit)
        log(f"[modulator scaling] wideband {it}: relative loop-filter error {fit['rel_err_before']:.3f} "
            f"(fit predicts {fit['rel_err_fit']:.3f}), weights {[round(x, 3) for x in fit['a']]}, k0 x{fit['c_k0']:.3f}")
        if it == steps:
            break
        a = np.array(fit["a"])
        m = float(np.max(np.abs(a)))
        lo = 1.0 / MIN_WEIGHT_RATIO
        a = [float(round((x / m) if abs(x / m) >= lo else (lo if x >= 0 else -lo), 6)) for x in a]
        c = fit["c_k0"] / m
        outn = p.k0_to_outn if c >= 0 else not p.k0_to_outn
        frac = min(0.9, max(0.0002, p.k0div.fraction * abs(c)))
        p = replace(p, adder=replace(ad, a_h=(a[0], a[2], a[4]), a_l=(a[1], a[3], a[5])),
                    k0div=replace(p.k0div, fraction=frac), k0_to_outn=outn)
    return p, {"history": hist, "loop": lp, "f_peak_hz": f_pk, "q": q_pk}


def codes_from_report(rg: dict, corner: str, build: Path) -> tuple[dict, str]:
    """Trim codes: the resonator's trimmed bias currents (its report) over the trim DACs' LSBs."""
    from ..benches.modulator_bench import codes_for, _lsbs
    if rg.get("ib_f0_ua") and rg.get("ib_q_ua"):
        d = _lsbs()
        base, _ = codes_for(corner, build)
        c = {"f0": min(d["f0"].max_code, int(round(rg["ib_f0_ua"] / d["f0"].lsb_ua))),
             "q": min(d["q"].max_code, int(round(rg["ib_q_ua"] / d["q"].lsb_ua))), "fs": base["fs"]}
        return c, f"{rg['source']} ib_f0/ib_q over the trim LSBs; fs {base['fs']}"
    return codes_for(corner, build)


def measure_delay(p: ModulatorParams, workdir: Path, corner: Corner, codes: dict, vin_cm: float,
                  n_cycles: int = 48, fclk_hz: float = 1.2e9) -> dict:
    """The excess loop delay of the closed-loop schematic, in clock periods: a short transient (no input
    tone), then
      t_chain  the comparator chain's delay (y -> quantizer input): the lag of the largest cross-correlation
               of the chain output with y;
      t_cq     clock edge (50 %) -> q - qb crossing zero, median over the decisions that changed;
      t_dac    q - qb crossing -> the subtractor output e half-way through its step, median;
    d = (t_chain + t_cq + t_dac) / T (the quantizer samples y(t - t_chain); the DAC pulse starts t_cq +
    t_dac after the edge)."""
    from ..benches.modulator_bench import TranSetup, deck as tran_deck
    from ..cells.modulator import build_circuit as _bc
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    h = _bc(p)
    spice = workdir / "modulator.spice"
    write_atomic(spice, bench_sim_netlist(h, p))
    s = TranSetup(n_cycles=n_cycles, n_settle=8, amp_v=1e-4, fclk_hz=fclk_hz, vin_cm_v=vin_cm, max_step_ps=5.0)
    dk = tran_deck(spice, h.pins, corner, codes, s, "tran.dat")
    dk = dk.replace("wrdata tran.dat v(q)-v(qb) v(xmod.yp)-v(xmod.yn) v(xmod.ep)-v(xmod.en)",
                    "wrdata tran.dat v(q)-v(qb) v(xmod.yp)-v(xmod.yn) v(xmod.ep)-v(xmod.en) v(xmod.cp)-v(xmod.cn)")
    (workdir / "tran.dat").unlink(missing_ok=True)
    run_deck(dk, workdir, "tran", timeout_s=3600)
    dat = np.loadtxt(workdir / "tran.dat")
    t, q, y, e, cq = dat[:, 0], dat[:, 1], dat[:, 3], dat[:, 5], dat[:, 7]
    T = 1.0 / fclk_hz
    tu = np.arange(8 * T, t[-1], 2e-12)
    qu, yu, eu, cu = (np.interp(tu, t, v) for v in (q, y, e, cq))
    # chain delay: cross-correlation of the chain output with y
    lags = np.arange(0, int(1.5 * T / 2e-12))
    yz, cz = yu - yu.mean(), cu - cu.mean()
    cc = [np.dot(yz[: len(yz) - k], cz[k:]) for k in lags]
    kmax = int(np.argmax(np.abs(cc)))
    t_chain = float(lags[kmax] * 2e-12)
    chain_sign = int(np.sign(cc[kmax]))
    # q crossings and their clock edges (rising clk at T/2 + kT, 50 % at + t_edge / 2)
    zc = np.where(np.diff(np.sign(qu)) != 0)[0]
    t_q = tu[zc]
    edge = lambda tt: (np.floor((tt - T / 2 - s.t_edge_ps * 0.5e-12) / T)) * T + T / 2 + s.t_edge_ps * 0.5e-12
    t_cq = float(np.median(t_q - edge(t_q))) if len(t_q) else float("nan")
    # e half-way through its step after each q crossing
    dl = []
    for tq in t_q:
        i0 = int(np.searchsorted(tu, tq))
        i1 = min(len(tu) - 1, int(np.searchsorted(tu, tq + 0.8 * T)))
        if i1 - i0 < 10:
            continue
        e0, e1 = eu[i0], eu[i1]
        mid = (e0 + e1) / 2
        seg = eu[i0:i1]
        k = np.where(np.diff(np.sign(seg - mid)) != 0)[0]
        if len(k):
            dl.append(tu[i0 + k[0]] - tq)
    t_dac = float(np.median(dl)) if dl else float("nan")
    d = (t_chain + t_cq + t_dac) / T
    if not np.isfinite(d):
        raise SorezoError(f"loop delay not measured (no decisions in {workdir})")
    return {"t_chain_ps": t_chain * 1e12, "t_cq_ps": t_cq * 1e12, "t_dac_ps": t_dac * 1e12, "d_T": float(d),
            "n_decisions": int(len(t_q)), "chain_sign": chain_sign}


def trim_in_situ(p: ModulatorParams, workdir: Path, corner: Corner, codes: dict, vin_cm: float,
                 q_target: float, f_target_hz: float | tuple = F0_HZ, steps: int = 12,
                 log=print, ac_fn=None) -> tuple[dict, dict]:
    """Per-resonator f0 / Q codes found on the open-loop modulator itself (the resonator-alone codes put the
    resonators elsewhere in place: other loads, other trim references). Secant steps on f_peak in code_f0,
    then on 1/Q in code_q, then f again (one axis at a time, slopes first from two perturbed .ac runs); the
    best codes seen are kept. f_target_hz: one frequency for all, or one per resonator (the loop's resonator
    frequencies: the NTF's zeros are spread, 296 / 300 / 304 MHz). Returns (codes with f0_k / q_k entries,
    record). ac_fn(codes, tag) -> the open-loop .ac dict of another view (the extracted netlist in place,
    `modulator_bench.in_place_ac`); by default the schematic open-loop netlist (`open_loop_ac`)."""
    from ..benches.modulator_bench import _lsbs
    mx = {k: v.max_code for k, v in _lsbs().items()}
    c = dict(codes)
    for k in (1, 2, 3):
        c.setdefault(f"f0_{k}", codes["f0"])
        c.setdefault(f"q_{k}", codes["q"])
    wd = Path(workdir)

    def meas(cc, tag):
        ins = in_situ(ac_fn(cc, tag) if ac_fn else open_loop_ac(p, wd / tag, corner, cc, vin_cm), p)
        return ins, {k: np.array([ins[f"r{k}"]["f_peak_mhz"] * 1e6, 1.0 / ins[f"r{k}"].get("q_signed", ins[f"r{k}"]["q"])])
                     for k in (1, 2, 3)}

    ins, m0 = meas(c, "base")
    df, dq = 6, 4
    cf = {**c, **{f"f0_{k}": min(mx["f0"], c[f"f0_{k}"] + df) for k in (1, 2, 3)}}
    _, mf = meas(cf, "df")
    cq = {**c, **{f"q_{k}": min(mx["q"], c[f"q_{k}"] + dq) for k in (1, 2, 3)}}
    _, mq = meas(cq, "dq")
    J = {k: np.column_stack([(mf[k] - m0[k]) / df, (mq[k] - m0[k]) / dq]) for k in (1, 2, 3)}
    ft = {k: float(f_target_hz[k - 1] if isinstance(f_target_hz, (tuple, list)) else f_target_hz) for k in (1, 2, 3)}
    tgt = {k: np.array([ft[k], 1.0 / q_target]) for k in (1, 2, 3)}
    hist = {k: [(c[f"f0_{k}"], c[f"q_{k}"], float(m0[k][0]), float(1 / m0[k][1]))] for k in (1, 2, 3)}
    m = m0

    def err(k, mk):
        return abs(mk[0] / ft[k] - 1) / 0.002 + abs(mk[1] * q_target - 1) / 0.1

    # one axis at a time (measured: Q is smooth and monotonic in the Q code at a fixed f0 code, about 0.55 per
    # code near Q 30, but moves by tens between neighbouring f0 codes, and f hardly moves with the Q code):
    # secant steps on f0 with the Q codes held until every f is within 0.2 %, then on 1/Q with the f0 codes held
    # until every Q is within 10 %, then one more f0 pass. Slopes from the two perturbed runs, then secants.
    sl = {k: [J[k][0, 0], J[k][1, 1]] for k in (1, 2, 3)}
    prev = {k: (c[f"f0_{k}"], c[f"q_{k}"], m0[k].copy()) for k in (1, 2, 3)}
    best = {k: (err(k, m0[k]), c[f"f0_{k}"], c[f"q_{k}"]) for k in (1, 2, 3)}
    f_ok = lambda k: abs(m[k][0] / ft[k] - 1) < 0.002
    q_ok = lambda k: abs(m[k][1] * q_target - 1) < 0.1
    phases = ["f", "q", "f"]
    ph = 0
    for it in range(steps):
        while ph < len(phases) and all((f_ok if phases[ph] == "f" else q_ok)(k) for k in (1, 2, 3)):
            ph += 1
        if ph >= len(phases):
            break
        axis = 0 if phases[ph] == "f" else 1
        key = "f0" if axis == 0 else "q"
        moved = False
        for k in (1, 2, 3):
            if (f_ok if axis == 0 else q_ok)(k):
                continue
            slope = sl[k][axis]
            if not np.isfinite(slope) or slope == 0:
                continue
            st = (tgt[k][axis] - m[k][axis]) / slope
            lim = 0.25 * c[f"{key}_{k}"] if axis == 0 else max(4, 0.5 * c[f"q_{k}"])
            st = float(np.clip(st, -lim, lim))
            if abs(st) < 0.5:
                st = float(np.sign(st))          # at least one code
            new = int(min(mx[key], max(1 if axis == 0 else 0, round(c[f"{key}_{k}"] + st))))
            if new != c[f"{key}_{k}"]:
                c[f"{key}_{k}"] = new
                moved = True
        if not moved:
            ph += 1
            continue
        ins, m = meas(c, f"step{it}")
        for k in (1, 2, 3):
            hist[k].append((c[f"f0_{k}"], c[f"q_{k}"], float(m[k][0]), float(1 / m[k][1])))
            dcode = c[f"{key}_{k}"] - (prev[k][0] if axis == 0 else prev[k][1])
            dm = m[k][axis] - prev[k][2][axis]
            if dcode != 0 and dm != 0 and np.sign(dm / dcode) == np.sign(sl[k][axis]):
                sl[k][axis] = dm / dcode
            prev[k] = (c[f"f0_{k}"], c[f"q_{k}"], m[k].copy())
            e = err(k, m[k])
            if e < best[k][0]:
                best[k] = (e, c[f"f0_{k}"], c[f"q_{k}"])
        log(f"[modulator scaling] trim {it} ({key}): " + "; ".join(
            f"R{k} {hist[k][-1][2] / 1e6:.1f} MHz Q {hist[k][-1][3]:.1f} codes {hist[k][-1][0]}/{hist[k][-1][1]}"
            for k in (1, 2, 3)))
    # the best codes seen per resonator (the last step may have overshot)
    if any((c[f"f0_{k}"], c[f"q_{k}"]) != best[k][1:] for k in (1, 2, 3)):
        for k in (1, 2, 3):
            c[f"f0_{k}"], c[f"q_{k}"] = best[k][1:]
        ins, m = meas(c, "best")
        log("[modulator scaling] trim best: " + "; ".join(
            f"R{k} {m[k][0] / 1e6:.1f} MHz Q {1 / m[k][1]:.1f} codes {c[f'f0_{k}']}/{c[f'q_{k}']}" for k in (1, 2, 3)))
    return c, {"history": hist, "jacobian": {k: J[k].tolist() for k in J}, "in_situ": ins}


def design(build: Path, corner: str = "tt", margin: float = 0.5, p0: ModulatorParams | None = None,
           iterations: int = 2, log=print, margin_stage: float = 0.8,
           wideband_steps: int = 3) -> tuple[ModulatorParams, dict]:
    """ModulatorParams with the attenuators, adder weights and k0 divider from the measured gains; the
    record of every input and in-situ check goes to build/modulator/scaling.json."""
    build = Path(build)
    wd = build / "modulator" / "scaling"
    c = Corner(corner)
    rg = resonator_gains(build, corner)
    mt = model_targets(rg["q"])
    co = mt["coeffs"]
    v_u = margin * rg["q"] * (rg["p1db_in_mv_pp"] * 1e-3 / 2) / mt["state_max"]
    codes, csrc = codes_from_report(rg, corner, build)
    p = p0 or ModulatorParams()
    vin_cm = p.vin_cm_v
    cgd = None
    if p.interface == "ac" and p.neut_ff:      # neutralisation: the coupler's Cgd as measured on its op point
        cgd = coupler_cgd_ff(build, corner)
        p = replace(p, neut_ff=round(cgd["cgd_ff"], 1))
        log(f"[modulator scaling] coupler {cgd['device']} Cgd {cgd['cgd_ff']:.1f} fF: neutralisation capacitors")
    f_res = tuple(float(x) for x in co.f_hz)       # each resonator at the loop's resonator frequency
    codes, trim = trim_in_situ(p, wd / "trim", c, codes, vin_cm, rg["q"], f_res, log=log)
    csrc += "; then trimmed in place (open-loop .ac, per resonator)"
    bad = [k for k in (1, 2, 3) if not (abs(trim["in_situ"][f"r{k}"]["f_peak_mhz"] * 1e6 / f_res[k - 1] - 1) < 0.03
                                         and trim["in_situ"][f"r{k}"]["q"] > 0.5 * rg["q"]
                                         and trim["in_situ"][f"r{k}"].get("stable", True))]
    if bad:
        fe = frontend_op(p, wd / "trim_op", c, codes, vin_cm)
        rp = p.cell_params("resonator")
        raise SorezoError(
            "loop scaling: the resonators cannot be trimmed in place (" + ", ".join(
                f"R{k} {trim['in_situ'][f'r{k}']['f_peak_mhz']:.0f} MHz Q {trim['in_situ'][f'r{k}']['q']:.1f}"
                for k in (1, 2, 3)) + f"; resonator-alone Q {rg['q']:.1f}); input common modes in place: "
            + (f"R1 {fe['a1_cm_v']:.2f} V, R2 {fe['a2_cm_v']:.2f} V (followers)" if p.interface == "ac" else
               f"R1 {fe['e_cm_v']:.2f} V (subtractor), R2/R3 {fe['b_cm_v']:.2f} V (level shifters)") + " against the "
            f"resonator's vin_cm_v {getattr(rp, 'vin_cm_v', float('nan')):.2f} V; tank nodes at "
            f"{fe['x_cm_v']:.2f} V")
    # the largest inter-stage gains the cells give in place (shifter straight into the next resonator)
    if p.interface == "ac":
        pmax = replace(p, fol=(p.fol[0], replace(p.fol[1], ratio=FOL_RATIO_MAX_CASCADE),
                               replace(p.fol[2], ratio=FOL_RATIO_MAX_CASCADE)))
    else:
        pmax = replace(p, att=(p.att[0], None, None))
    ins_max = in_situ(open_loop_ac(pmax, wd / "stage_max", c, codes, vin_cm), pmax, rg["kx"])
    from ..loop.ct import derive
    kx = rg["kx"]
    g2 = min(co.g[1], margin_stage * ins_max["stage2"] * kx)
    g3 = min(co.g[2] * co.g[1] / g2, margin_stage * ins_max["stage3"] * kx)
    if (g2, g3) != tuple(co.g[1:]):
        log(f"[modulator scaling] stage gains in place at most {ins_max['stage2']:.3f} / {ins_max['stage3']:.3f} "
            f"(g {ins_max['stage2'] * kx:.3f} / {ins_max['stage3'] * kx:.3f}); loop re-derived for g2 {g2:.3f}, "
            f"g3 {g3:.4f} (dynamic-range values {co.g[1]:.3f} / {co.g[2]:.4f})")
        co = derive(g=(1.0, g2, g3))
    rec = {"resonator": rg, "coupler_cgd": cgd, "stage_max": {k: ins_max[k] for k in ins_max if k.startswith("stage")},
           "model": {"g": list(co.g), "A_H": list(co.a_h), "A_L": list(co.a_l), "k0": co.k0,
                                      "state_max": mt["state_max"], "sndr_db_q": mt["sndr_db"]},
           "margin": margin, "v_u_v": v_u, "codes": codes, "codes_source": csrc, "trim": trim, "iterations": []}
    gs = None
    att_hist = ([], [], [])
    d_loop = None                     # excess loop delay: the model's 1.4 T until measured in place
    for it in range(iterations + 1):
        ac = open_loop_ac(p, wd / f"it{it}", c, codes, vin_cm)
        ins = in_situ(ac, p, rg["kx"])
        if p.interface == "ac":
            # the adder taps' own coupling, with the summing node y held at AC ground: each adder input pair's
            # Cgd couples y (mostly R2 / R3 at 300 MHz) back onto its high-impedance, capacitively coupled gate
            # (measured: b1 / outx1 at 140 deg instead of about 10, and off 300 MHz following y instead of R1),
            # which is a common, nearly flat scale on y in the loop but no part of the tap's own transfer
            ins_y0 = in_situ(open_loop_ac(p, wd / f"it{it}" / "y0", c, codes, vin_cm, y_ground=True), p, rg["kx"])
            for k in (1, 2, 3):
                for t in ("gs", "gl"):
                    ins[f"{t}{k}_with_y"], ins[f"{t}{k}_with_y_phase_deg"] = ins[f"{t}{k}"], ins[f"{t}{k}_phase_deg"]
                    ins[f"{t}{k}"], ins[f"{t}{k}_phase_deg"] = ins_y0[f"{t}{k}"], ins_y0[f"{t}{k}_phase_deg"]
        fe = frontend_op(p, wd / f"it{it}", c, codes, vin_cm)
        be = backend(p, wd / f"it{it}" / "backend", c, codes,
                     {"h": fe["b_cm_v"], "l": fe["s_cm_v"] if p.interface == "ac" else fe["r_cm_v"]})
        kap = be["kappa_per_weight"]
        step = {"params": {"interface": p.interface, "fol_full": [asdict(a) for a in p.fol], "neut_ff": p.neut_ff,
                           "fol": [a.ratio for a in p.fol],
                           "att": [a.ratio if a else None for a in p.att],
                           "att_drawn": [a.ratio_drawn() if a else None for a in p.att],
                           "att_full": [asdict(a) if a else None for a in p.att],
                           "k0_fraction": p.k0div.fraction if p.k0div else None, "k0_to_outn": p.k0_to_outn,
                           "a_h": list(p.cell_params("adder").a_h), "a_l": list(p.cell_params("adder").a_l),
                           "adder_full": asdict(p.cell_params("adder"))},
                "in_situ": ins, "frontend": fe, "backend": be, "kappa_per_weight": kap}
        # what the loop asks of this netlist, in the measured units
        gs = float(np.mean([ins[f"gs{k}"] for k in (1, 2, 3)]))
        kx = rg["kx"]
        # the AC interface: the loop is derived for the stage gains and the input scale that this netlist
        # realises (measured), so the weights fit the cascade as it is even before the dividers converge
        g_real = (ins["stage2"] * kx, ins["stage3"] * kx) if p.interface == "ac" else (co.g[1], co.g[2])
        v_u_real = fe["e_fs_v"] * ins["att1"] if p.interface == "ac" else v_u
        co_it, a_h, a_l, wscale = loop_in_place(ins, p, g_real, d_loop)
        step["loop"] = co_it.as_dict() | {"g_lag_deg": list(co_it.g_lag_deg), "weight_scale": wscale}
        # adder output per unit model state: kappa (per unit weight) x the weights' common scale 1 / wscale
        want = {"v_u_at_r1": v_u, "stage2": co.g[1] / kx, "stage3": co.g[2] / kx,
                "y_dir_v": kap * v_u_real * abs(co_it.k0) / wscale}
        got = {"v_u_at_r1": fe["e_fs_v"] * ins["att1"], "stage2": ins["stage2"], "stage3": ins["stage3"],
               "y_dir_v": abs(be["y_dir_v"])}
        step["want"], step["got"] = want, got
        rec["iterations"].append(step)
        log(f"[modulator scaling] it{it}: want {_fmt(want)} got {_fmt(got)} (Gs {gs:.3f}, kappa {kap:.3g})")
        if it == iterations:
            break
        # next parameters
        # attenuator k: in place its gain is 1 / (1/ratio_drawn + c), c = 2 R_source / R_sh (the driving
        # stage's output resistance against the shunt), measured here; the wanted in-place gain follows
        if p.interface == "ac":     # the follower stages: the divider ratio against the stage's in-place gain
            att_want = (want["v_u_at_r1"] / fe["e_fs_v"], want["stage2"], want["stage3"])
            att_got = (ins["att1"], ins["stage2"], ins["stage3"])
        else:
            att_want = (want["v_u_at_r1"] / fe["e_fs_v"], want["stage2"] / ins["gs1"], want["stage3"] / ins["gs2"])
            att_got = (ins["att1"], ins["att2"], ins["att3"])
        frac = p.k0div.fraction * want["y_dir_v"] / max(got["y_dir_v"], 1e-12)
        k0_outn = co_it.k0 < 0         # ct.py: y = taps - k0 dac; k0 < 0 adds |k0| v: dirp on the adder's outn
        if k0_outn != p.k0_to_outn:
            log(f"[modulator scaling] k0 = {co_it.k0:.3f}: direct path wired to the adder's "
                f"{'outn' if k0_outn else 'outp'}")
        adder = replace(p.cell_params("adder"), a_h=a_h, a_l=a_l)
        stages = p.fol if p.interface == "ac" else p.att
        for j in range(3):
            if stages[j] is not None:
                att_hist[j].append((1.0 / stages[j].ratio, att_got[j]))
        new = tuple(_retune(a, w, hst, FOL_RATIO_MAX if j == 0 else FOL_RATIO_MAX_CASCADE)
                    for j, (a, w, hst) in enumerate(zip(stages, att_want, att_hist)))
        p = replace(p, **({"fol": new} if p.interface == "ac" else {"att": new}),
                    k0div=replace(p.k0div, fraction=min(0.9, max(0.0002, frac))), adder=adder, k0_to_outn=k0_outn)
        if it == iterations - (4 if p.interface == "ac" else 2):    # the loop delay of this netlist (closed loop)
            rec["delay"] = measure_delay(p, wd / "delay", c, codes, vin_cm)
            d_loop = rec["delay"]["d_T"]
            log(f"[modulator scaling] excess loop delay in place {d_loop:.3f} T ({rec['delay']})")
        if it == iterations - (3 if p.interface == "ac" else 1):    # the dividers load the resonators: trim again
            codes, rec["retrim"] = trim_in_situ(p, wd / "retrim", c, codes, vin_cm, rg["q"], f_res, log=log)
            rec["codes"] = codes
    if p.interface == "ac" and wideband_steps:
        # the adder weights and the direct path fitted over the band (the single-frequency solve above sets the
        # dividers, trims and delay; its weights are the start)
        last = rec["iterations"][-1]
        p, rec["wideband"] = wideband_refine(p, last["loop"], last["in_situ"], wd / "wideband", c, codes, vin_cm,
                                             steps=wideband_steps, log=log)
        ad = p.cell_params("adder")
        last["params"].update({"a_h": list(ad.a_h), "a_l": list(ad.a_l), "adder_full": asdict(ad),
                               "k0_fraction": p.k0div.fraction, "k0_to_outn": p.k0_to_outn,
                               "weights_from": "wideband fit (rec['wideband'])"})
    rec["final"] = rec["iterations"][-1]
    rec["e_fs_v"] = rec["final"]["frontend"]["e_fs_v"]
    rec["input_fs_v"] = rec["e_fs_v"] / max(rec["final"]["in_situ"]["g_sub"], 1e-12)
    # the shifter's measured gain is the level shifter cell's report
    sh = build / "modulator_shift"
    sh.mkdir(parents=True, exist_ok=True)
    write_atomic(sh / "report.json", json.dumps({"cell": "modulator_shift", "view": "schematic", "corner": corner,
                                                 "gain_f0": [rec["final"]["in_situ"][f"gs{k}"] for k in (1, 2, 3)],
                                                 "measured_in": "open-loop modulator .ac (loaded in place)"},
                                                indent=1))
    write_atomic(build / "modulator" / "scaling.json", json.dumps(rec, indent=1, default=_plain))
    return p, rec


def _retune(a: AttParams | None, want: float, hist: list, rmax: float = FOL_RATIO_MAX) -> AttParams | None:
    """Next drawn ratio of an attenuator for the in-place gain `want`, from its history of (1/ratio drawn,
    in-place gain): the in-place gain is not the drawn ratio (the driving stage's output resistance, the
    resonator input's Miller-multiplied capacitance at resonance), so a secant on 1/gain against 1/ratio.
    The shunt is kept (a low resistance: the resonator input must be driven from a low impedance). None
    (no attenuator) when even the largest ratio gives less than wanted."""
    if a is None:
        return None
    if isinstance(a, FolParams):        # a capacitive divider: clipped to its range, never removed
        x, g = hist[-1]
        if len(hist) >= 2 and abs(hist[-1][0] - hist[-2][0]) > 1e-9 and hist[-1][1] != hist[-2][1]:
            (x0, g0), (x1, g1) = hist[-2], hist[-1]
            sl = (1 / g1 - 1 / g0) / (x1 - x0)
            xn = x1 + (1 / want - 1 / g1) / sl if sl > 0 else x1 * g1 / want
        else:
            xn = x * g / want
        return replace(a, ratio=float(min(rmax, max(FOL_RATIO_MIN, 1.0 / xn))))
    x, g = hist[-1]
    if len(hist) >= 2 and abs(hist[-1][0] - hist[-2][0]) > 1e-9 and hist[-1][1] != hist[-2][1]:
        (x0, g0), (x1, g1) = hist[-2], hist[-1]
        sl = (1 / g1 - 1 / g0) / (x1 - x0)
        xn = x1 + (1 / want - 1 / g1) / sl if sl > 0 else x1 * g1 / want
    else:
        xn = x * g / want
    if xn < 1 / 0.9:
        if x <= 1 / 0.9 + 1e-6 and g < want:
            return None
        xn = 1 / 0.9
    xn = min(xn, 1 / 0.002)
    return replace(a, ratio=_clip(1.0 / xn))


def _clip(r: float) -> float:
    return float(min(0.9, max(0.002, r)))


def _fmt(d: dict) -> str:
    return ", ".join(f"{k} {v:.4g}" for k, v in d.items())


def _plain(o):
    from dataclasses import asdict, is_dataclass
    if is_dataclass(o):
        return asdict(o)
    if isinstance(o, complex):
        return [o.real, o.imag]
    if isinstance(o, np.ndarray):
        return o.tolist()
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    raise TypeError(type(o))


def params_from_scaling(build: Path) -> ModulatorParams:
    """ModulatorParams rebuilt from build/modulator/scaling.json's final parameters."""
    path = Path(build) / "modulator" / "scaling.json"
    if not path.is_file():
        raise SorezoError(f"{path} missing: run the loop scaling first (sorezo.cells.modulator_scaling.design)")
    fin = json.loads(path.read_text())["final"]["params"]
    p = ModulatorParams()
    if fin.get("interface", "dc") == "ac":
        p = replace(p, interface="ac", fol=tuple(FolParams(**a) for a in fin["fol_full"]), neut_ff=fin.get("neut_ff"))
    return replace(p, att=tuple(AttParams(**a) if a else None for a in fin["att_full"]),
                   k0div=K0DivParams(fin["k0_fraction"]) if fin["k0_fraction"] else None,
                   k0_to_outn=bool(fin.get("k0_to_outn", True)),
                   adder=_adder_from(fin, p.cell_params("adder")))


def _adder_from(fin: dict, base):
    if fin.get("adder_full"):
        d = dict(fin["adder_full"])
        d = {k: (tuple(tuple(x) if isinstance(x, list) else x for x in v) if isinstance(v, list) else v)
             for k, v in d.items()}
        return type(base)(**d)
    return replace(base, a_h=tuple(fin["a_h"]), a_l=tuple(fin["a_l"]))


def per_corner_codes(p: ModulatorParams, build: Path, corner: str, log=print) -> dict:
    """In-place trim codes of the scaled modulator at another corner: the resonator report's codes for that
    corner as the start, then `trim_in_situ` on the open-loop modulator (the loop's resonator frequencies, Q of
    the report)."""
    rg = resonator_gains(build, corner)
    codes, _ = codes_from_report(rg, corner, build)
    from ..loop.ct import derive
    c, rec = trim_in_situ(p, Path(build) / "modulator" / "scaling" / f"trim_{corner}", Corner(corner), codes,
                          p.vin_cm_v, rg["q"], tuple(float(x) for x in derive().f_hz), log=log)
    return c
