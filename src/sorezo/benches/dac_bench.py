"""Feedback DAC benches: .op (full-scale current, k0, headroom), .ac (output impedance) and an NRZ
.tran at 1.2 GHz (settling, glitch, power), per corner, short or long form.

The DUT is any netlist that defines `.subckt dac vdd vss d db outp outn dirp dirn ib_fs`
(the schematic netlist or the extracted one). The bench drives the cell with ideal stimulus only:
the bias current into ib_fs, complementary rail-to-rail data on d/db, and R||C loads returned to
the supply (per side R_L to 1.2 V, C_L to ground).

Definitions (all on the differential output vo = v(outn) - v(outp), which steps by 2 I_fs R_L):
  full-scale current  I_fs = ((i_p - i_n)|d=1 - (i_p - i_n)|d=0) / 2 from two .op points,
                      i_p/i_n the currents the cell draws from outp/outn.
  settling            per data edge (50 % crossing of d), the last time in that bit period the
                      output is further than 0.5 LSB from the settled level of the new bit;
                      LSB = step / 2**settle_bits; the bit period ends where the next data edge
                      starts to matter (t_rise before its 50 % point); the settled levels are the means of vo over the
                      last quarter of the long runs (>= 3 equal bits) of the pattern; worst edge.
  glitch energy       per edge, the integral over the bit period of |vo - ideal step at vo's own
                      50 % crossing|; worst edge (pV*s).
  code-dependent glitch  per edge the signed area s * integral (v_new - vo) dt over the bit period,
                      s the step direction (the charge the transition loses); |mean(rising) -
                      mean(falling)|: the part that a linear filter cannot produce (ISI).
  output impedance    |V/I| at 300 MHz of each output held at its loaded DC level, the other AC
                      grounded, d = 1 (outp: switch on, outn: switch off); the smaller one.
  power               1.2 V x the mean current out of the vss pin over the NRZ pattern (supply,
                      bias and the output currents from the loads).
"""
from __future__ import annotations

import math
import threading
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from ..errors import SorezoError
from ..flows.spice import Corner, run_deck

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "dac"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

FS_HZ = 1.2e9
T_BIT = 1.0 / FS_HZ
F_ZOUT_HZ = 300e6

# NRZ patterns: every edge kind (after a long run, after a single bit) occurs, with runs of >= 3 bits
# at both levels for the settled references.
SHORT_BITS = "000011110100110001110"
LONG_BITS = "0000111101001100011101100101111000010110111000100111110000101001100111010"


@dataclass(frozen=True)
class BenchForm:
    name: str = "short"
    bits: str = SHORT_BITS
    t_step_ps: float = 0.5
    t_max_ps: float = 1.0
    reltol: float = 1e-5     # vo is a 100 mV step on 1.15 V nodes; 0.5 LSB is 0.1 mV

    def __post_init__(self):
        if self.name not in ("short", "long"):
            raise SorezoError(f"bench form {self.name!r}: use 'short' or 'long'")
        if set(self.bits) - {"0", "1"} or "000" not in self.bits or "111" not in self.bits:
            raise SorezoError("bench pattern needs 0/1 bits with runs of 3 at both levels")


SHORT = BenchForm()
LONG = BenchForm("long", bits=LONG_BITS, t_step_ps=0.25, t_max_ps=0.5, reltol=3e-6)


def nrz_pwl(bits: str, vhi: float, t_rise: float, t0: float, invert: bool = False) -> str:
    pts = []
    lv = lambda b: vhi if (b == "1") != invert else 0.0
    pts.append((0.0, lv(bits[0])))
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            te = t0 + i * T_BIT  # 50 % crossing of the data edge
            pts.append((te - t_rise / 2, lv(bits[i - 1])))
            pts.append((te + t_rise / 2, lv(bits[i])))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


class DacBench:
    T_RISE = 25e-12   # data edge (latch output) 0-100 %
    T0 = 1e-9         # first bit boundary

    def __init__(self, dut: Path, workdir: Path, corner: Corner, params, mos_devices=(), form: BenchForm = SHORT,
                 method: str = "trap"):
        """method: transient integration; "gear" for extracted netlists (trapezoidal stopped with
        'timestep too small' at a data edge on the compact layout's bias pin, as the resonator's extracted
        kick transients did)."""
        if not Path(dut).is_file():
            raise SorezoError(f"dac DUT netlist not found: {dut}")
        self.dut = Path(dut).resolve()
        self.workdir = Path(workdir)
        self.corner = corner
        self.p = params
        self.mos = list(mos_devices)
        self.method = method
        self.form = form
        self._n = 0
        self._lock = threading.Lock()

    def _run(self, template: str, ib_fs_ua: float, **kw) -> tuple[str, dict]:
        with self._lock:
            self._n += 1
            name = f"{template}_{self._n:03d}"
        deck = _ENV.get_template(f"{template}.cir.j2").render(
            bench=template, form=self.form.name, corner=self.corner, dut=self.dut, ib_fs_ua=ib_fs_ua,
            vdd_v=self.corner.vdd_v, r_load=self.p.r_load_ohm, r_dir_load=self.p.r_dir_load_ohm,
            c_load_ff=self.p.c_load_ff, c_dir_load_ff=self.p.c_dir_load_ff, mos=self.mos, **kw)
        return name, run_deck(deck, self.workdir, name)

    # --- .op: full scale, k0, headroom ---
    def op(self, ib_fs_ua: float | None = None) -> dict:
        ib = self.p.ib_fs_nom_ua if ib_fs_ua is None else ib_fs_ua
        _, r = self._run("op", ib)
        # i(V) of a load source is the current into its + terminal: minus the current the cell draws
        r = {k: (-v if k[:2] in ("ip", "in", "id") else v) for k, v in r.items()}
        i_fs = ((r["ip1_a"] - r["in1_a"]) - (r["ip0_a"] - r["in0_a"])) / 2
        i_dir = ((r["idp1_a"] - r["idn1_a"]) - (r["idp0_a"] - r["idn0_a"])) / 2
        margins = {}
        for k, v in r.items():
            if k.startswith("op1.") and k.endswith(".vds"):
                dev = k.split(".")[1]
                margins[dev] = abs(v) - abs(r[f"op1.{dev}.vdss"])
        return {"i_fs_a": i_fs, "i_dir_a": i_dir, "k0_ratio": i_dir / i_fs if i_fs else float("nan"),
                "i_on_a": r["ip1_a"], "i_off_a": r["in1_a"], "i_vss_static_a": (r["iss1_a"] + r["iss0_a"]) / 2,
                "v_cs_v": r["vcs1_v"], "sat_margins_v": margins}

    # --- .ac: output impedance ---
    def zout(self, v_out_dc: float, ib_fs_ua: float | None = None) -> dict:
        ib = self.p.ib_fs_nom_ua if ib_fs_ua is None else ib_fs_ua
        _, r = self._run("zout", ib, v_out_dc=v_out_dc, f_hz=F_ZOUT_HZ, f_lo=F_ZOUT_HZ / 2, f_hi=F_ZOUT_HZ * 1.5)
        return {"z_on_ohm": r["z_on_ohm"], "z_off_ohm": r["z_off_ohm"]}

    # --- .tran: NRZ at 1.2 GHz ---
    def tran(self, ib_fs_ua: float | None = None) -> dict:
        ib = self.p.ib_fs_nom_ua if ib_fs_ua is None else ib_fs_ua
        bits = self.form.bits
        vdd = self.corner.vdd_v
        t_stop = self.T0 + len(bits) * T_BIT
        with self._lock:
            self._n += 1
            out = f"tran_data_{self._n:03d}.txt"
        self._run("tran", ib, pwl_d=nrz_pwl(bits, vdd, self.T_RISE, self.T0),
                  pwl_db=nrz_pwl(bits, vdd, self.T_RISE, self.T0, invert=True), t_rise=self.T_RISE, r_drive=self.p.r_drive_ohm,
                  t_step=self.form.t_step_ps * 1e-12, t_max=self.form.t_max_ps * 1e-12, t_stop=t_stop,
                  reltol=self.form.reltol, method=self.method, out_file=out)
        data = np.loadtxt(self.workdir / out)
        t = data[:, 0]
        vo, vdir, vcm, iss = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        res = analyse_nrz(t, vo, bits, self.T0, self.p.settle_bits, self.T_RISE)
        res_dir = analyse_nrz(t, vdir, bits, self.T0, self.p.settle_bits, self.T_RISE)
        sel = t >= self.T0
        p_w = vdd * float(np.trapezoid(iss[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        res.update({"power_w": p_w, "dir_settling_s": res_dir["settling_s"],
                    "dir_step_v": res_dir["step_v"], "file": str(self.workdir / out),
                    "vcm_pp_v": float(np.ptp(vcm[sel]))})
        return res


def analyse_nrz(t, v, bits: str, t0: float, settle_bits: int, t_rise: float = 0.0) -> dict:
    """Settling, glitch and levels of an NRZ response (see the module docstring)."""
    T = T_BIT
    edge = lambda i: t0 + i * T
    # settled levels: last quarter of each bit that ends a run of >= 3 equal bits
    lev = {"0": [], "1": []}
    for i in range(2, len(bits)):
        if bits[i] == bits[i - 1] == bits[i - 2]:
            a, b = edge(i) + 0.75 * T, edge(i + 1) - 1e-13
            s = (t >= a) & (t <= b)
            if s.any():
                lev[bits[i]].append(float(np.mean(v[s])))
    if not lev["0"] or not lev["1"]:
        raise SorezoError("NRZ analysis: pattern has no settled run at one level")
    v1, v0 = float(np.mean(lev["1"])), float(np.mean(lev["0"]))
    step = v1 - v0
    if abs(step) < 1e-6:
        raise SorezoError(f"NRZ analysis: no output step ({step:.3g} V)")
    tol = abs(step) / 2 ** (settle_bits + 1)
    settle, glitch, area = [], [], {"rise": [], "fall": []}
    for i in range(1, len(bits)):
        if bits[i] == bits[i - 1]:
            continue
        # the bit period up to t_rise before the next data edge's 50 % point (the driver responds
        # as soon as its input starts to move, t_rise / 2 before that point)
        te, tend = edge(i), edge(i + 1) - t_rise
        s = (t >= te) & (t < tend)
        ts, vs = t[s], v[s]
        vnew = v1 if bits[i] == "1" else v0
        vold = v0 if bits[i] == "1" else v1
        out = np.nonzero(np.abs(vs - vnew) > tol)[0]
        settle.append(float(ts[out[-1]] - te) if len(out) else 0.0)
        if len(out) and out[-1] == len(vs) - 1:
            settle[-1] = float("inf")   # not settled within the bit
        mid = (vnew + vold) / 2
        sgn = 1.0 if vnew > vold else -1.0
        cross = np.nonzero(sgn * (vs - mid) >= 0)[0]
        tc = float(ts[cross[0]]) if len(cross) else float(tend)
        ideal = np.where(ts >= tc, vnew, vold)
        glitch.append(float(np.trapezoid(np.abs(vs - ideal), ts)))
        area["rise" if sgn > 0 else "fall"].append(float(sgn * np.trapezoid(vnew - vs, ts)))
    isi = abs(np.mean(area["rise"]) - np.mean(area["fall"]))
    return {"settling_s": max(settle), "settling_each_s": settle, "glitch_vs": max(glitch),
            "glitch_isi_vs": float(isi), "area_rise_vs": float(np.mean(area["rise"])),
            "area_fall_vs": float(np.mean(area["fall"])), "step_v": step, "v1": v1, "v0": v0,
            "tol_v": tol}
