"""Resonator benches: .op, .ac, .noise, .tran (linearity) and kick, per corner, short or long form.

The DUT is any netlist file that defines
`.subckt resonator vdd vss inp inn outp outn ib_f0 ib_q outxp outxn` (the schematic netlist or the
extracted one), so the same benches run before and after layout.
"""
from __future__ import annotations

import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from ..errors import SorezoError
from ..flows.spice import Corner, run_deck
from . import dsp

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "resonator"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

F0_TARGET_HZ = 300e6


@dataclass(frozen=True)
class BenchForm:
    """Short form for CI, long form for sign-off."""
    name: str = "short"
    ac_points: int = 401
    noise_points: int = 31
    # the sweep brackets both the measured 1 dB point (about 0.3 mVpp) and the row's 4 mVpp limit
    lin_amps_mv_pp: tuple[float, ...] = (0.25, 0.5, 1, 2, 4)
    # small-signal reference for the compression: the gain at this amplitude (its output is about 4 mV,
    # far below any compression). Before this, the first sweep amplitude (1 mVpp) was the reference,
    # and the tank had already compressed by 6 dB there, so P1dB read 1.27 mVpp for a true 0.22.
    lin_ref_mv_pp: float = 0.05
    tran_cycles_settle: int = 50  # 4 time constants at Q = 40 (tau = Q / (pi f0) = 12.7 cycles)
    tran_points_per_cycle: int = 32
    kick_cycles: int = 60

    def __post_init__(self):
        if self.name not in ("short", "long"):
            raise SorezoError(f"bench form {self.name!r}: use 'short' or 'long'")


SHORT = BenchForm()
LONG = BenchForm("long", ac_points=2001, noise_points=201, lin_amps_mv_pp=(0.1, 0.2, 0.3, 0.4, 0.5, 0.75, 1, 2, 3, 4, 6, 8, 10),
                 tran_cycles_settle=150, tran_points_per_cycle=128, kick_cycles=200)


@dataclass(frozen=True)
class BiasPoint:
    ib_f0_ua: float
    ib_q_ua: float

    def __post_init__(self):
        if not (self.ib_f0_ua > 0 and self.ib_q_ua >= 0):
            raise SorezoError(f"bias currents must be positive: ib_f0={self.ib_f0_ua} uA, ib_q={self.ib_q_ua} uA")


class ResonatorBench:
    def __init__(self, dut: Path, workdir: Path, corner: Corner, mos_devices=(), vin_cm_v: float = 0.6,
                 c_load_ff: float = 20.0, form: BenchForm = SHORT, klu: bool = False):
        if not Path(dut).is_file():
            raise SorezoError(f"resonator DUT netlist not found: {dut}")
        self.dut = Path(dut).resolve()
        self.workdir = Path(workdir)
        self.corner = corner
        self.mos = list(mos_devices)
        self.mos_caps = {m["name"] for m in self.mos if m.get("is_cap")}
        self.vin_cm_v = vin_cm_v
        self.c_load_ff = c_load_ff
        self.form = form
        self.klu = klu  # KLU sparse solver: about 2x faster on the extracted RC netlist, same results
        self._n = 0
        self._lock = threading.Lock()

    def _fresh(self, prefix: str) -> str:
        """A file stem unique within this bench (benches run in threads)."""
        with self._lock:
            self._n += 1
            return f"{prefix}_{self._n:03d}"

    def _run(self, template: str, bias: BiasPoint, **kw) -> dict[str, float]:
        name = self._fresh(template)
        deck = _ENV.get_template(f"{template}.cir.j2").render(
            bench=template, form=self.form.name, corner=self.corner, dut=self.dut,
            ib_f0_ua=bias.ib_f0_ua, ib_q_ua=bias.ib_q_ua, vin_cm_v=self.vin_cm_v,
            c_load_ff=self.c_load_ff, mos=self.mos, **kw)
        # KLU for .op/.ac only: ngspice 45 refuses .noise with KLU, and a transient with KLU hit a
        # singular matrix on the PSP noise nodes of the extracted netlist. 1 Tohm node shunts (rshunt) let
        # the extracted operating point converge ("timestep too small" without them on the 1056-device
        # layout; same fix as calibrate.py, f0 moves < 0.1 %)
        if self.klu and template in ("op", "ac"):
            deck = deck.replace(".control", ".option klu rshunt=1e12\n.control", 1)
        # extracted transients: trapezoidal integration stalled ("timestep too small" at ib_f0) on the
        # milliohm-wired bias mirror; Gear integration runs through (checked on the failing deck)
        if self.klu and template in ("kick", "tran"):
            deck = deck.replace(".control", ".option method=gear\n.control", 1)
        # extracted transients on a loaded machine took more than the runner's default 30 min (a `make run`
        # was lost to it): give them 90 min
        slow = self.klu and template in ("kick", "tran")
        return run_deck(deck, self.workdir, name, timeout_s=5400 if slow else 1800)

    # --- .op ---
    OP_ALL = ("gm", "gmb", "gds", "ids", "vds", "vdss", "vgs", "vth", "cgg", "cgs", "cdd", "css", "cjd", "cjs",
              "cgsol", "cgdol")
    OP_HEADROOM = ("vds", "vdss")

    def op(self, bias: BiasPoint, quantities=OP_ALL) -> dict:
        """.op of every listed MOS device; the extracted view asks only for headroom (hundreds of fingers)."""
        r = self._run("op", bias, quantities=quantities)
        devs = {}
        for k, v in r.items():
            if k.startswith("op."):
                _, dev, q = k.split(".")
                devs.setdefault(dev, {})[q] = v
        for name, d in devs.items():
            # saturation margin |vds| - |vdsat| (V); MOS capacitors (drain tied to source) have none
            d["sat_margin_v"] = float("inf") if name in self.mos_caps else abs(d["vds"]) - abs(d["vdss"])
        return {"idd_a": r["idd_a"], "power_w": r["power_w"], "out_cm_v": r["out_cm_v"], "outx_cm_v": r["outx_cm_v"],
                "out_offset_v": r["out_offset_v"], "devices": devs}

    # --- .ac ---
    def ac(self, bias: BiasPoint, f_start=150e6, f_stop=450e6) -> dict:
        out = self._fresh("ac_data") + ".txt"
        self._run("ac", bias, n_points=self.form.ac_points, f_start_hz=f_start, f_stop_hz=f_stop, out_file=out)
        r = dsp.peak_and_bandwidth(*dsp.read_ac(self.workdir / out))
        bw = r["f_hi_hz"] - r["f_lo_hz"]
        r["q_3db"] = r["f0_hz"] / bw if bw > 0 else float("nan")
        r["damped"] = r["phase_slope"] < 0
        r["file"] = str(self.workdir / out)
        return r

    @staticmethod
    def quadrature(ac_file, f0_hz: float) -> dict:
        """The x (band-pass) output against the y output at f0, from an .ac file of `ac()`: gain from the
        input to each, |outx/out| and the phase of outx minus that of out (deg, wrapped to -180..180)."""
        d = np.loadtxt(ac_file)
        f, hy, hx = d[:, 0], d[:, 1] + 1j * d[:, 3], d[:, 5] + 1j * d[:, 7]
        y0 = np.interp(f0_hz, f, hy.real) + 1j * np.interp(f0_hz, f, hy.imag)
        x0 = np.interp(f0_hz, f, hx.real) + 1j * np.interp(f0_hz, f, hx.imag)
        return {"gain_y_f0": float(abs(y0)), "gain_x_f0": float(abs(x0)), "x_over_y_f0": float(abs(x0 / y0)),
                "x_minus_y_phase_deg": float(np.degrees(np.angle(x0 / y0))),
                "x_phase_deg": float(np.degrees(np.angle(x0))), "y_phase_deg": float(np.degrees(np.angle(y0)))}

    def ac_wide(self, bias: BiasPoint) -> dict:
        """Coarse sweep then a fine one around the peak, so the -3 dB points are resolved at high Q."""
        coarse = self.ac(bias, 100e6, 600e6)
        if coarse["peak_at_edge"] or math.isnan(coarse["q_3db"]):
            return coarse
        f0 = coarse["f0_hz"]
        half = max(3 * f0 / max(coarse["q_3db"], 5), 5e6)
        return self.ac(bias, f0 - half, f0 + half)

    # --- .noise ---
    def noise(self, bias: BiasPoint, f0_hz: float, half_band_hz: float = 5e6) -> dict:
        """Output and input-referred noise density (spot at f0, interpolated) and integrated over
        f0 +- half_band_hz (trapezoid over the spectrum: ngspice's own integral gave NaN at ff)."""
        out = self._fresh("noise_data") + ".txt"
        self._run("noise", bias, f0_hz=f0_hz, half_band_hz=half_band_hz, n_points=self.form.noise_points,
                  out_file=out)
        data = np.loadtxt(self.workdir / out)
        f, on, inz = data[:, 0], data[:, 1], data[:, 3]
        return {"onoise_spot_v_rthz": float(np.interp(f0_hz, f, on)),
                "inoise_spot_v_rthz": float(np.interp(f0_hz, f, inz)),
                "onoise_int_v": float(np.sqrt(np.trapezoid(on ** 2, f))),
                "inoise_int_v": float(np.sqrt(np.trapezoid(inz ** 2, f))),
                "f_noise_peak_hz": float(f[int(np.argmax(on))])}

    # --- .tran: linearity at f0 ---
    def _tran_tone(self, bias: BiasPoint, f0_hz: float, amp_v: float) -> dict[int, float]:
        out = self.workdir / (self._fresh("tone_data") + ".txt")
        cycles = self.form.tran_cycles_settle
        t_step = 1 / f0_hz / self.form.tran_points_per_cycle
        self._run("tran", bias, f0_hz=f0_hz, amp_v=amp_v, t_step=t_step, t_stop=cycles / f0_hz,
                  out_file=out.name)
        t, y = dsp.read_wrdata(self.workdir / out.name)
        return dsp.tone_amplitudes(t, y, f0_hz, (1, 3), n_cycles=20)

    def linearity(self, bias: BiasPoint, f0_hz: float) -> dict:
        """Gain versus input amplitude at f0; input 1 dB compression (mV pp differential) and HD3."""
        amps_pp = (self.form.lin_ref_mv_pp, *self.form.lin_amps_mv_pp)
        amps = [a * 1e-3 / 2 for a in amps_pp]  # peak of the differential drive
        with ThreadPoolExecutor(max_workers=4) as ex:
            res = list(ex.map(lambda a: self._tran_tone(bias, f0_hz, a), amps))
        gains = [r[1] / a for r, a in zip(res, amps)]
        g0 = gains[0]                       # small-signal gain (reference amplitude)
        comp_db = [20 * math.log10(g / g0) for g in gains]
        hd3_db = [20 * math.log10(max(r[3], 1e-12) / r[1]) for r in res]
        p1db = float("nan")
        for (a0, c0), (a1, c1) in zip(zip(amps_pp, comp_db), zip(amps_pp[1:], comp_db[1:])):
            if abs(c1) >= 1.0 > abs(c0):
                p1db = a0 + (a1 - a0) * (1.0 - abs(c0)) / (abs(c1) - abs(c0))
                break
        if math.isnan(p1db) and abs(comp_db[-1]) < 1.0:
            p1db = float(self.form.lin_amps_mv_pp[-1])  # lower bound: no compression within the sweep
        return {"amps_mv_pp": list(amps_pp), "gain_db_rel": comp_db, "hd3_db": hd3_db,
                "gain_small_signal": g0, "p1db_in_mv_pp": p1db, "p1db_is_lower_bound": abs(comp_db[-1]) < 1.0}

    # --- kick ---
    def kick(self, bias: BiasPoint, f0_hz: float, kick_v: float = 0.01) -> dict:
        out = self.workdir / (self._fresh("kick_data") + ".txt")
        t_step = 1 / f0_hz / self.form.tran_points_per_cycle
        self._run("kick", bias, f0_hz=f0_hz, kick_v=kick_v, t_step=t_step,
                  t_stop=1e-9 + self.form.kick_cycles / f0_hz, out_file=out.name)
        t, y = dsp.read_wrdata(self.workdir / out.name)
        return dsp.ringdown(t, y, f0_hz, t_from=1e-9 + 1.0 / f0_hz)


def _secant(x0, y0, x1, y1, target, lo, hi):
    """Next x of a secant search for y(x) = target, clamped to [lo, hi]."""
    if y1 == y0:
        return min(max(x1 * 1.1, lo), hi)
    return min(max(x1 + (target - y1) * (x1 - x0) / (y1 - y0), lo), hi)


def _inv_q(ac: dict) -> float:
    """1/Q, negative for an undamped (over-compensated) response; 1/Q is close to linear in the NIC current."""
    q = ac["q_3db"]
    if math.isnan(q) or ac["peak_at_edge"]:
        return -0.05
    return (1.0 if ac["damped"] else -1.0) / q


def trim_bias(bench: ResonatorBench, start: BiasPoint, f0_hz: float = F0_TARGET_HZ, q_target: float = 40.0,
              f_tol: float = 0.002, q_tol: float = 0.04, rounds: int = 3, log=print) -> tuple[BiasPoint, dict, int]:
    """Find the bias currents (ideal bench inputs) for f0 and Q as a chip calibration would: apply,
    measure the .ac peak, step. f0: secant on log f0 versus log ib_f0; Q: secant on 1/Q versus ib_q
    (1/Q ~ g_loss - g_nic, close to linear in the NIC current). Returns (bias, .ac result, iterations)."""
    ibf, ibq = start.ib_f0_ua, start.ib_q_ua
    it = 0
    ac = bench.ac_wide(BiasPoint(ibf, ibq))
    it += 1
    for rnd in range(rounds):
        # --- f0 ---
        prev = None
        for _ in range(8):
            if abs(ac["f0_hz"] / f0_hz - 1) < f_tol:
                break
            lx, ly = math.log(ibf), math.log(ac["f0_hz"])
            if prev is None or prev[1] == ly:
                nx = lx + (math.log(f0_hz) - ly) / 0.75  # f0 ~ ib^0.75 to start
            else:
                nx = _secant(prev[0], prev[1], lx, ly, math.log(f0_hz), lx - 0.7, lx + 0.7)
            prev = (lx, ly)
            ibf = math.exp(nx)
            ac = bench.ac_wide(BiasPoint(ibf, ibq))
            it += 1
        # --- Q ---
        prev = None
        for _ in range(10):
            y = _inv_q(ac)
            if ac["damped"] and abs(ac["q_3db"] / q_target - 1) < q_tol:
                break
            if prev is None:
                nx = ibq * (1.1 if y > 1 / q_target else 0.9) + (0.5 if ibq < 1 else 0.0)
            else:
                nx = _secant(prev[0], prev[1], ibq, y, 1 / q_target, 0.0, ibq * 1.5 + 2.0)
            prev = (ibq, y)
            ibq = max(nx, 0.0)
            ac = bench.ac_wide(BiasPoint(ibf, ibq))
            it += 1
        log(f"    trim round {rnd + 1}: ib_f0={ibf:.2f} uA ib_q={ibq:.3f} uA -> f0={ac['f0_hz'] / 1e6:.2f} MHz "
            f"Q={ac['q_3db']:.1f} ({it} .ac runs)")
        if abs(ac["f0_hz"] / f0_hz - 1) < f_tol and ac["damped"] and abs(ac["q_3db"] / q_target - 1) < q_tol:
            break
    return BiasPoint(ibf, ibq), ac, it
