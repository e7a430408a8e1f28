"""Quantizer benches (transient): resolve sweep (smallest input resolved, clock-to-Q, regeneration tau,
metastability), kickback, power, and the fixed-seed Monte Carlo offset.

The DUT is any netlist file that defines `.subckt quantizer vdd vss inp inn clk clkb q qb` (schematic or
extracted). The bench drives it with ideal clocks (0..vdd, `t_edge` rise/fall, clkb the complement) and
an ideal differential input behind a source resistance `r_src` per side (the comparator chain's output
resistance order); q and qb are loaded with `c_load_ff` each (the DAC switch gates).
The input changes only at clk falling edges (mid-reset), so it is steady during each evaluation.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import SorezoError
from ..flows.spice import Corner, run_deck
from .spice_common import Counter, crossing, header, read_multi


@dataclass(frozen=True)
class QuantizerForm:
    name: str = "short"
    cycles_per_amp: int = 8
    resolve_amps_mv: tuple[float, ...] = (10.0, 1.0, 0.3, 0.1, 0.01, 1e-3)
    offset_step_mv: float = 0.5
    offset_range_mv: float = 5.0        # the fine staircase: +- this around the coarse trip point
    offset_coarse_step_mv: float = 4.0  # the coarse staircase first (every seed trips inside it)
    offset_coarse_range_mv: float = 60.0
    offset_max_step_ps: float = 10.0   # the staircase needs the decision, not the edge timing
    kick_cycles: int = 6
    t_max_step_ps: float = 2.0

    def __post_init__(self):
        if self.name not in ("short", "long"):
            raise SorezoError(f"bench form {self.name!r}: use 'short' or 'long'")


SHORT = QuantizerForm()
LONG = QuantizerForm("long", cycles_per_amp=12,
                     resolve_amps_mv=(30.0, 10.0, 3.0, 1.0, 0.3, 0.1, 0.03, 0.01, 3e-3, 1e-3, 3e-4, 1e-4, 3e-5, 1e-5),
                     offset_step_mv=0.1, offset_range_mv=5.0, kick_cycles=12, t_max_step_ps=1.0)


class QuantizerBench:
    def __init__(self, dut: Path, workdir: Path, corner: Corner, *, fclk_hz: float = 1.2e9, vin_cm_v: float = 0.45,
                 c_load_ff: float = 20.0, r_src_ohm: float = 2000.0, t_edge_ps: float = 20.0,
                 form: QuantizerForm = SHORT, reltol: float = 1e-4):
        if not Path(dut).is_file():
            raise SorezoError(f"quantizer DUT netlist not found: {dut}")
        self.dut, self.workdir, self.corner, self.form = Path(dut).resolve(), Path(workdir), corner, form
        self.T = 1.0 / fclk_hz
        self.vcm, self.cl, self.rs, self.te = vin_cm_v, c_load_ff, r_src_ohm, t_edge_ps * 1e-12
        self.reltol = reltol  # 1e-3 on extracted netlists: milliohm wiring resistors stall the step at 1e-4
        self._fresh = Counter()

    # clk rises at t_k = (k + 1/2) T, k = 0, 1, ...; falls at t_k + T/2
    def t_rise(self, k: int) -> float:
        return (k + 0.5) * self.T

    def _deck(self, vd_levels: list[float], n_cycles: int, out: str, extra_vec: str = "",
              max_step_ps: float | None = None) -> str:
        """vd_levels[k]: differential input during evaluation k (set at the falling edge before it)."""
        T, te, v = self.T, self.te, self.corner.vdd_v
        ms = max_step_ps or self.form.t_max_step_ps
        def pwl(sign: float) -> str:
            lv = [self.vcm + sign * x / 2 for x in vd_levels]
            pts = ["0", f"{lv[0]:.12g}"]
            for k in range(1, len(lv)):
                tf = self.t_rise(k - 1) + T / 2   # falling edge before evaluation k
                pts += [f"{tf:.6g}", f"{lv[k - 1]:.12g}", f"{tf + te:.6g}", f"{lv[k]:.12g}"]
            return " ".join(pts)
        t_stop = self.t_rise(n_cycles - 1) + T
        return (header("quantizer bench", self.corner, self.dut) +
                f"Vclk clk 0 pulse(0 {v} {T / 2 - te / 2:.6g} {te:.6g} {te:.6g} {T / 2 - te:.6g} {T:.6g})\n"
                f"Vclkb clkb 0 pulse({v} 0 {T / 2 - te / 2:.6g} {te:.6g} {te:.6g} {T / 2 - te:.6g} {T:.6g})\n"
                f"Vsp sp 0 pwl({pwl(1.0)})\nVsn sn 0 pwl({pwl(-1.0)})\n"
                f"Rsp sp inp {self.rs}\nRsn sn inn {self.rs}\n"
                f"Clq q 0 {self.cl}f\nClqb qb 0 {self.cl}f\n"
                "Xq vdd vss inp inn clk clkb q qb quantizer\n"
                f".option reltol={self.reltol:g} vntol=1e-7 abstol=1e-12 method=gear\n"
                f".control\n{self.corner.control_lines()}"
                f"tran {ms * 1e-12:.4g} {t_stop:.6g} 0 {ms * 1e-12:.4g}\n"
                f"let idd = -i(vdd)\nlet pclk = -v(clk)*i(vclk)-v(clkb)*i(vclkb)\n"
                f"wrdata {out} v(clk) v(q) v(qb) v(inp) v(inn) idd pclk{extra_vec}\n"
                "echo \"SOREZO done 1\"\n.endc\n.end\n")

    def _run(self, vd_levels, n_cycles, tag, max_step_ps=None):
        name = self._fresh(tag)
        run_deck(self._deck(vd_levels, n_cycles, name + ".txt", max_step_ps=max_step_ps), self.workdir, name)
        t, y = read_multi(self.workdir / (name + ".txt"))
        return t, y

    def decisions(self, t, y, n_cycles: int, first: int = 1) -> list[dict]:
        """Per evaluation k: the sign of q-qb just before the next clk edge, whether both outputs are at
        the rails (>= 90 % / <= 10 % of vdd), and clock-to-Q (clk 50 % to the later of q and qb crossing 50 %: both DAC inputs valid)."""
        v = self.corner.vdd_v
        clk, q, qb = y[:, 0], y[:, 1], y[:, 2]
        out = []
        for k in range(first, n_cycles):
            tr = self.t_rise(k)
            t_end = tr + self.T - 5e-12
            i = int(np.searchsorted(t, t_end))
            i = min(i, len(t) - 1)
            qe, qbe = float(np.interp(t_end, t, q)), float(np.interp(t_end, t, qb))
            rail = max(qe, qbe) >= 0.9 * v and min(qe, qbe) <= 0.1 * v
            tc = crossing(t, clk, v / 2, tr - self.T / 4, tr + self.T / 4, rising=True)
            cross = [crossing(t, q, v / 2, tc, tr + self.T), crossing(t, qb, v / 2, tc, tr + self.T)]
            toggled = [x for x in cross if not math.isnan(x)]
            tq = max(toggled) if len(toggled) == 2 else float("nan")  # nan: no toggle in this cycle
            out.append({"k": k, "sign": 1 if qe > qbe else -1, "rail": rail, "t_cq": tq - tc})
        return out

    # --- resolve sweep: a fixed sign pattern with repeats and changes (so neither a memory nor a toggle
    # tendency of the latch can pass for a decision), amplitude A ---
    PATTERN = (1, -1, -1, 1, 1, -1, 1, -1, -1, -1, 1, 1)

    def resolve(self, amp_mv: float) -> dict:
        n = self.form.cycles_per_amp
        levels = [amp_mv * 1e-3 * self.PATTERN[k % len(self.PATTERN)] for k in range(n)]
        t, y = self._run(levels, n, "resolve")
        dec = self.decisions(t, y, n)
        ok = [d["rail"] and d["sign"] == (1 if levels[d["k"]] > 0 else -1) for d in dec]
        tcq = [d["t_cq"] for d in dec if not math.isnan(d["t_cq"])] or [float("nan")]
        # power over the toggling cycles after the first (vdd only; clock sources separately)
        t0, t1 = self.t_rise(1) - self.T / 2, self.t_rise(n - 1) + self.T / 2
        sel = (t >= t0) & (t <= t1)
        avg = lambda col: float(np.trapezoid(y[sel, col], t[sel]) / (t[sel][-1] - t[sel][0]))
        v = self.corner.vdd_v
        return {"amp_mv": amp_mv, "resolved": all(ok), "n_correct": sum(ok), "n": len(ok),
                "t_cq_ps": float(np.mean(tcq)) * 1e12 if all(ok) else float("nan"),
                "t_cq_max_ps": float(np.max(tcq)) * 1e12 if all(ok) else float("nan"),
                "power_w": avg(5) * v, "clk_power_w": avg(6)}

    def resolve_sweep(self, amps_mv=None, pool=None) -> dict:
        amps = list(amps_mv or self.form.resolve_amps_mv)
        res = list(pool.map(self.resolve, amps)) if pool else [self.resolve(a) for a in amps]
        resolved = [r for r in res if r["resolved"]]
        # inf: not even the largest amplitude resolved (no valid decision within the period)
        smallest = min((r["amp_mv"] for r in resolved), default=float("inf"))
        # all amplitudes above the smallest must resolve too (monotone), else report the first failure
        for r in sorted(res, key=lambda r: -r["amp_mv"]):
            if not r["resolved"]:
                smallest = min((x["amp_mv"] for x in resolved if x["amp_mv"] > r["amp_mv"]), default=float("inf"))
                break
        # regeneration tau: slope of t_cq against ln(1/A) over the resolved amplitudes <= 1 mV
        pts = [(math.log(1.0 / r["amp_mv"]), r["t_cq_ps"]) for r in resolved if r["amp_mv"] <= 1.0]
        tau = float("nan")
        if len(pts) >= 2:
            x, yv = np.array(pts).T
            tau = float(np.polyfit(x, yv, 1)[0])
        return {"runs": res, "smallest_resolved_mv": smallest, "tau_ps": tau}

    # --- kickback: vd = 0 with a small alternating decision input, peak input disturbance ---
    def kickback(self, amp_mv: float = 1.0) -> dict:
        n = self.form.kick_cycles
        levels = [amp_mv * 1e-3 * (1 if k % 2 == 0 else -1) for k in range(n)]
        t, y = self._run(levels, n, "kick")
        sel = t >= self.t_rise(1) - self.T / 2
        # disturbance = input node minus its ideal source value
        vd_t = np.interp(t, *_pwl_arrays(levels, self))
        ep = y[:, 3] - (self.vcm + vd_t / 2)
        en = y[:, 4] - (self.vcm - vd_t / 2)
        return {"kick_se_peak_mv": 1e3 * float(max(np.max(np.abs(ep[sel])), np.max(np.abs(en[sel])))),
                "kick_diff_peak_mv": 1e3 * float(np.max(np.abs((ep - en)[sel]))),
                "kick_cm_peak_mv": 1e3 * float(np.max(np.abs((ep + en)[sel] / 2)))}

    # --- offset: staircase ramp, one level per evaluation ---
    def offset(self, center_mv: float = 0.0) -> dict:
        """Trip point of a rising staircase: a coarse one over +-offset_coarse_range_mv, then a fine one
        (offset_step_mv) over +-offset_range_mv around the coarse trip point. Out of range only if the
        coarse staircase does not trip."""
        f = self.form
        c = self._staircase(center_mv, f.offset_coarse_range_mv, f.offset_coarse_step_mv, "offset_coarse")
        if not c["in_range"]:
            return c
        r = self._staircase(c["offset_mv"], f.offset_range_mv, f.offset_step_mv, "offset")
        if not r["in_range"]:     # the fine window missed (hysteresis): keep the coarse figure
            return dict(c, coarse_only=True)
        return dict(r, coarse_mv=c["offset_mv"])

    def _staircase(self, center_mv: float, range_mv: float, step_mv: float, tag: str) -> dict:
        f = self.form
        n_lv = int(round(2 * range_mv / step_mv)) + 1
        levels = [(center_mv - range_mv + i * step_mv) * 1e-3 for i in range(n_lv)]
        levels = [levels[0]] + levels  # evaluation 0 is discarded (start-up)
        n = len(levels)
        t, y = self._run(levels, n, tag, max_step_ps=f.offset_max_step_ps)
        dec = self.decisions(t, y, n)
        signs = [d["sign"] for d in dec]
        lv = [levels[d["k"]] for d in dec]
        if all(s > 0 for s in signs) or all(s < 0 for s in signs):
            return {"offset_mv": float("nan"), "in_range": False}
        # trip point: the differential input at which the decision flips (the input-referred offset)
        last_neg = max(i for i, s in enumerate(signs) if s < 0)
        if last_neg + 1 >= len(signs):
            return {"offset_mv": float("nan"), "in_range": False}
        trip = 0.5 * (lv[last_neg] + lv[last_neg + 1])
        flips = sum(1 for a, b in zip(signs, signs[1:]) if a != b)
        return {"offset_mv": trip * 1e3, "in_range": True, "flips": flips}


def _pwl_arrays(levels, b: QuantizerBench):
    ts, vs = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        tf = b.t_rise(k - 1) + b.T / 2
        ts += [tf, tf + b.te]
        vs += [levels[k - 1], levels[k]]
    ts.append(1.0)
    vs.append(levels[-1])
    return np.array(ts), np.array(vs)
