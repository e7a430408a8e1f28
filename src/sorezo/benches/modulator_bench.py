"""Transistor-level benches of the whole modulator (schematic or extracted netlist).

One ngspice deck: 1.2 V supply (the modulator's only supply: its current is the power), an ideal
1.2 GHz clock pair, a differential input tone around 300 MHz, the trim codes as DC levels on the code
pins (from a separate source, so they do not count as supply current), and `ibias` (ideal bench current
into the bias cell). Outputs: the supply current averaged over the run after the start-up window
(power), and q - qb sampled once per clock period (the output bits) -> PSD and noise shaping.

Noise-shaping measure (a few hundred cycles, so a coarse PSD, bins of fs / n_rec = 4.7 MHz for 256
recorded cycles; the 10 MHz band holds too few bins, so the window is +-30 MHz): mean PSD of the bits
within +-bw_hz of f0 (the tone's five Hann bins excluded) against the mean PSD in two flanks f0 +- (100..200) MHz. A band-pass modulator
puts a notch at f0: `shaping_db` = flank - in-band is positive when it shapes (an unstable or dead loop
gives a flat or tonal spectrum: about 0 dB or less). A limit cycle also leaves the band quiet, so the
largest non-input bin's share of the output power (`max_bin_share`, a line spectrum has most of it in
a few bins) is reported too; `noise_shaped` needs shaping_db >= 6 dB and max_bin_share < 0.1.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..flows.spice import Corner, run_deck

# Bias currents the trim DACs must deliver when no calibration report exists: the last calibration's
# currents per corner (resonator alone, schematic; docs/trim/datasheet.md: tt ib_f0 46.83 uA / ib_q 3.08 uA,
# DAC code 164 x 0.15 uA). The codes are these currents over each trim DAC's present LSB (read from the
# trim cells), so a change of the DACs' LSB does not silently change the bias.
DEFAULT_CURRENTS_UA = {"tt": {"f0": 46.83, "q": 3.08, "fs": 24.6}, "ss": {"f0": 42.3, "q": 5.24, "fs": 24.6},
                       "ff": {"f0": 50.7, "q": 1.56, "fs": 24.6}}


def _lsbs() -> dict:
    from ..cells.modulator import _default_params
    return {k: _default_params(f"trim_{k}") for k in ("f0", "q", "fs")}


def codes_for(corner: str, build: Path | None = None) -> tuple[dict, str]:
    """(codes, source) for a corner: build/calibration/report.json if it has the corner, else the default
    currents over the present LSBs."""
    dacs = _lsbs()
    if build is not None:
        p = Path(build) / "calibration" / "report.json"
        if p.is_file():
            r = json.loads(p.read_text()).get("corners", {}).get(corner)
            if r and "code_f0" in r and "dac_fs" in r:
                return {"f0": int(r["code_f0"]), "q": int(r["code_q"]), "fs": int(r["dac_fs"]["code_fs"])}, str(p)
    cur = DEFAULT_CURRENTS_UA.get(corner, DEFAULT_CURRENTS_UA["tt"])
    codes = {k: min(dacs[k].max_code, int(round(cur[k] / dacs[k].lsb_ua))) for k in ("f0", "q", "fs")}
    return codes, f"default currents {cur} uA over the trim LSBs"


@dataclass(frozen=True)
class TranSetup:
    n_cycles: int = 320          # clock cycles simulated
    n_settle: int = 64           # cycles dropped before power and PSD
    amp_v: float = 0.02          # differential input amplitude (peak, V)
    tone_bin: int = 1            # input tone at f0 + tone_bin * fs / n_rec
    fclk_hz: float = 1.2e9
    vin_cm_v: float = 0.85
    ibias_ua: float = 10.0
    max_step_ps: float = 10.0
    t_edge_ps: float = 20.0

    @property
    def n_rec(self) -> int:
        return self.n_cycles - self.n_settle

    @property
    def f_in_hz(self) -> float:
        return self.fclk_hz / 4 + self.tone_bin * self.fclk_hz / self.n_rec


def deck(dut: Path, pins: tuple[str, ...], corner: Corner, codes: dict, s: TranSetup, out: str,
         probes: bool = True, klu: bool = False) -> str:
    """probes=False: only the output bits are written (a flat extraction without `net_labels` has no
    internal net names, so v(xmod.yp) does not exist there). klu: the KLU sparse solver (the extracted
    view: 64 cycles in 849 s with KLU, the default solver had not finished at 944 s, same load)."""
    T = 1.0 / s.fclk_hz
    tr = s.t_edge_ps * 1e-12
    lines = [f"* sorezo modulator transient, corner {corner.name}", corner.lib_lines().rstrip(),
             f".include {Path(dut).resolve()}", f"Vdd vdd 0 {corner.vdd_v}", "Vss vss 0 0",
             f"Vcode vcode 0 {corner.vdd_v}",
             f"Iib vcode ibias {s.ibias_ua}u",
             f"Vclk clk 0 pulse(0 {corner.vdd_v} {T / 2} {tr} {tr} {T / 2 - tr} {T})",
             f"Vclkb clkb 0 pulse({corner.vdd_v} 0 {T / 2} {tr} {tr} {T / 2 - tr} {T})",
             f"Vip inp 0 sin({s.vin_cm_v} {s.amp_v / 2} {s.f_in_hz})",
             f"Vin inn 0 sin({s.vin_cm_v} {-s.amp_v / 2} {s.f_in_hz})"]
    conn = []
    for p in pins:
        if p in ("vdd", "vss", "inp", "inn", "clk", "clkb", "q", "qb", "ibias"):
            conn.append(p)
            continue
        pre, bit = p.rsplit("_b", 1)
        kind = pre.split("_")[0]          # f0_1 -> f0, q_2 -> q, fs -> fs
        on = (codes.get(pre, codes[kind]) >> int(bit)) & 1   # per resonator (f0_2) when given
        conn.append("vcode" if on else "vss")
    lines.append(f"Xmod {' '.join(conn)} modulator")
    lines += ["Cq q 0 5f", "Cqb qb 0 5f"]
    t_stop = s.n_cycles * T
    lines += [".options method=gear" + (" klu" if klu else ""), ".control",
              f"tran {s.max_step_ps}p {t_stop} 0 {s.max_step_ps}p",
              f"meas tran iavg avg i(Vdd) from={s.n_settle * T} to={t_stop}",
              'echo "SOREZO i_vdd_avg $&iavg"',
              f"wrdata {out} v(q)-v(qb)" + (" v(xmod.yp)-v(xmod.yn) v(xmod.ep)-v(xmod.en)" if probes else ""),
              'echo "SOREZO done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_bits(t: np.ndarray, v: np.ndarray, s: TranSetup) -> np.ndarray:
    """q - qb sampled 3/4 of a period after each rising clock edge (T/2 + kT), as +-1."""
    T = 1.0 / s.fclk_hz
    ts = T / 2 + np.arange(s.n_cycles) * T + 0.75 * T
    ts = ts[ts < t[-1]]
    return np.sign(np.interp(ts, t, v))


def psd_metrics(bits: np.ndarray, s: TranSetup, bw_hz: float = 30e6) -> dict:
    x = bits[s.n_settle: s.n_settle + s.n_rec].astype(float)
    n = len(x)
    w = np.hanning(n)
    X = np.fft.rfft((x - x.mean()) * w)
    p = np.abs(X) ** 2 / np.sum(w ** 2)
    f = np.fft.rfftfreq(n, 1.0 / s.fclk_hz)
    f0 = s.fclk_hz / 4
    k_in = int(round(s.f_in_hz * n / s.fclk_hz))
    tone = set(range(k_in - 2, k_in + 3))
    inb = [k for k in range(len(f)) if abs(f[k] - f0) <= bw_hz and k not in tone]
    flank = [k for k in range(len(f)) if 100e6 <= abs(f[k] - f0) <= 200e6]
    p_in = float(np.mean(p[inb])) if inb else float("nan")
    p_fl = float(np.mean(p[flank]))
    sig = float(np.sum(p[k_in - 2: k_in + 3]))
    noise = float(np.sum(p[inb])) if inb else float("nan")
    other = [k for k in range(1, len(f)) if k not in tone]
    share = float(np.max(p[other]) / np.sum(p[other])) if other else float("nan")
    k_pk = other[int(np.argmax(p[other]))] if other else 0
    shaping = 10 * np.log10((p_fl + 1e-30) / (p_in + 1e-30))
    return {"max_bin_share": share, "f_max_bin_mhz": float(f[k_pk] / 1e6),
            "noise_shaped": bool(shaping >= 6.0 and share < 0.1),
            "n_bits": n, "inband_psd_db": 10 * np.log10(p_in + 1e-30), "flank_psd_db": 10 * np.log10(p_fl + 1e-30),
            "shaping_db": 10 * np.log10((p_fl + 1e-30) / (p_in + 1e-30)),
            "sndr_coarse_db": 10 * np.log10((sig + 1e-30) / (noise + 1e-30)) if inb else float("nan"),
            "ones_fraction": float(np.mean(x > 0)), "freq_hz": f.tolist(), "psd": p.tolist()}


def psd_plot(m: dict, path: Path, title: str):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.array(m["freq_hz"]) / 1e6
    p = 10 * np.log10(np.array(m["psd"]) + 1e-12)
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.plot(f, p, lw=0.8)
    ax.axvspan(270, 330, color="orange", alpha=0.2, label="shaping window 300 MHz +-30 MHz")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("PSD of output bits (dB, Hann)")
    ax.set_title(title)
    ax.legend(loc="lower right")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def run_tran(dut: Path, pins: tuple[str, ...], workdir: Path, corner: Corner, codes: dict,
             s: TranSetup = TranSetup(), name: str = "tran", timeout_s: float = 4 * 3600,
             probes: bool = True, klu: bool = False) -> dict:
    """Run the transient; return power, bits, PSD metrics."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = f"{name}.dat"
    (workdir / out).unlink(missing_ok=True)
    run_deck(deck(dut, pins, corner, codes, s, out, probes, klu), workdir, name, timeout_s=timeout_s)
    return analyse_tran(workdir, corner, codes, s, name)


def analyse_tran(workdir: Path, corner: Corner, codes: dict, s: TranSetup, name: str = "tran") -> dict:
    """Power, bits and PSD metrics from a finished run's log and wrdata file."""
    import re
    workdir = Path(workdir)
    log = (workdir / f"{name}.log").read_text(errors="replace")
    m = re.search(r"^SOREZO\s+i_vdd_avg\s+(\S+)", log, re.M)
    if not m:
        raise ValueError(f"no supply current in {workdir / (name + '.log')}")
    i_avg = float(m.group(1))
    d = np.loadtxt(workdir / f"{name}.dat")
    t, vq = d[:, 0], d[:, 1]
    bits = sample_bits(t, vq, s)
    res = {"corner": corner.name, "codes": codes, "power_mw": -i_avg * corner.vdd_v * 1e3,
           "i_vdd_ma": -i_avg * 1e3, "n_cycles": s.n_cycles, "f_in_hz": s.f_in_hz, "amp_v": s.amp_v,
           "y_rms_mv": float(np.std(d[:, 3]) * 1e3) if d.shape[1] >= 6 else None,
           "e_rms_mv": float(np.std(d[:, 5]) * 1e3) if d.shape[1] >= 6 else None,
           "bits": bits.astype(int).tolist()}
    if len(bits) >= s.n_settle + 32:
        s2 = s if len(bits) >= s.n_cycles else TranSetup(**{**s.__dict__, "n_cycles": len(bits)})
        res["psd"] = psd_metrics(bits, s2)
    return res


def resonator_phases(workdir: Path, corner: Corner = Corner(), ib_f0_ua: float | None = None,
                     ib_q_ua: float | None = None) -> dict:
    """.ac of the resonator cell (its own generator, default parameters, nominal bias, 20 fF loads):
    phase (deg) of each output pair against the differential input at the peak of |out|. The modulator
    wires the cascade / A_H taps to the band-pass output (model: 0 deg) and the A_L taps to the low-pass
    output (model: -90 deg); `resonator_wiring_check` compares the wiring with these phases."""
    from ..cells.modulator import RES_BASE_PINS, build_cell, quad_pins
    from ..cells.resonator import ResonatorParams
    from ..netlist import sim_netlist

    rp = ResonatorParams()
    res = build_cell("resonator", rp)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "resonator.spice").write_text(sim_netlist(res))
    quad = quad_pins(res)
    conn = {p: p for p in res.pins}
    loads = ["Clp outp 0 20f", "Cln outn 0 20f"] + ([f"Clxp {quad[0]} 0 20f", f"Clxn {quad[1]} 0 20f"] if quad else [])
    ibf = ib_f0_ua if ib_f0_ua is not None else rp.ib_f0_nom_ua
    ibq = ib_q_ua if ib_q_ua is not None else rp.ib_q_nom_ua
    lines = [f"* resonator output phases, corner {corner.name}", corner.lib_lines().rstrip(),
             ".include resonator.spice", f"Vdd vdd 0 {corner.vdd_v}", "Vss vss 0 0",
             f"Ibf vdd ib_f0 {ibf}u", f"Ibq vdd ib_q {ibq}u",
             f"Vp inp 0 dc {rp.vin_cm_v} ac 0.5", f"Vn inn 0 dc {rp.vin_cm_v} ac -0.5", *loads,
             f"Xres {' '.join(conn[p] for p in res.pins)} resonator",
             ".control", "ac lin 801 150e6 500e6", "let h = v(outp)-v(outn)", "let m = mag(h)",
             "meas ac fpk max_at m", "let ph = cph(h)*180/pi", "meas ac ph_out find ph at=fpk",
             'echo "SOREZO f_peak $&fpk"', 'echo "SOREZO ph_out $&ph_out"']
    if quad:
        lines += [f"let hx = v({quad[0]})-v({quad[1]})", "let phx = cph(hx)*180/pi", "meas ac ph_x find phx at=fpk",
                  'echo "SOREZO ph_x $&ph_x"']
    lines += [".endc", ".end"]
    r = run_deck("\n".join(lines) + "\n", workdir, "phases")
    out = {"f_peak_mhz": r["f_peak"] / 1e6, "ph_out_deg": r["ph_out"], "has_quad": bool(quad)}
    if quad:
        out["ph_quad_deg"] = r["ph_x"]
    return out


def _wrap(a: float) -> float:
    return (a + 180.0) % 360.0 - 180.0


def resonator_wiring_check(ph: dict, p) -> dict:
    """Does the modulator's p/n orientation put each tap within 45 deg of the model's phase?"""
    if ph["has_quad"]:
        bp, lp = ph["ph_quad_deg"], ph["ph_out_deg"]
    else:
        bp, lp = ph["ph_out_deg"], None
    res = {}
    for k in range(3):
        b = _wrap(bp + (180 if p.swap_h[k] else 0))
        res[f"h{k + 1}_phase_deg"] = b
        if lp is not None:
            res[f"l{k + 1}_phase_deg"] = _wrap(lp + (180 if p.swap_l[k] else 0))
    for k in range(2):
        res[f"cascade{k + 1}_phase_deg"] = _wrap(bp + (180 if p.swap_cascade[k] else 0))
    ok = all(abs(v) <= 45 for k, v in res.items() if not k.startswith("l")) and \
        all(abs(_wrap(v + 90)) <= 45 for k, v in res.items() if k.startswith("l"))
    res["wiring_matches_model"] = bool(ok and ph["has_quad"])
    return res


def in_place_ac(dut: Path, pins: tuple[str, ...], workdir: Path, corner: Corner, codes: dict, vin_cm: float,
                name: str = "inplace_ac") -> dict:
    """The resonators in place on any view of the closed-loop netlist (schematic bench netlist or the
    extracted one with its nets named, `run_pex(net_labels=...)`): the loop is opened at the quantizer
    output by holding q / qb at the supplies (bench sources on the output pins; the DAC's data are q / qb),
    clock static, .ac 250..380 MHz of every stage node against the differential input, then the
    scaling's own reading (`in_situ_ac`: each stage from its source node, peak, Q, phase).
    Returns the complex responses (key "ac") and the in-place figures (key "in_situ")."""
    from ..cells.modulator_scaling import AC_NODES, _codes_conn
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    v = corner.vdd_v
    pairs = sorted({n[:-1] for n in AC_NODES})
    vec = " ".join(f"v(xmod.{x}p)-v(xmod.{x}n)" for x in pairs)
    lines = [f"* modulator in place .ac (loop held at q), corner {corner.name}", corner.lib_lines().rstrip(),
             f".include {Path(dut).resolve()}", f"Vdd vdd 0 {v}", "Vss vss 0 0", f"Vcode vcode 0 {v}",
             "Iib vcode ibias 10u", "Vclk clk 0 0", f"Vclkb clkb 0 {v}", f"Vq q 0 {v}", "Vqb qb 0 0",
             f"Vip inp 0 dc {vin_cm} ac 0.5", f"Vin inn 0 dc {vin_cm} ac -0.5",
             f"Xmod {' '.join(_codes_conn(pins, codes))} modulator", ".options klu rshunt=1e12", ".control",
             "ac lin 1041 250e6 380e6", f"wrdata {name}.dat {vec}", 'echo "SOREZO done 1"', ".endc", ".end"]
    (workdir / f"{name}.dat").unlink(missing_ok=True)
    run_deck("\n".join(lines) + "\n", workdir, name, timeout_s=3600)
    d = np.loadtxt(workdir / f"{name}.dat")
    ac = {"f": d[:, 0]}
    for i, x in enumerate(pairs):
        ac[x] = d[:, 1 + 3 * i] + 1j * d[:, 2 + 3 * i]
    return ac
