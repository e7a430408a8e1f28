"""Per-chip calibration of the resonator through its transistor-level trim DACs.

Works as a chip calibration would: apply integer codes to the trim DACs (code pins tied to vdd/vss
in the bench netlist, as a register would drive them), measure a response (the .ac peak of the
differential output; a kick ring-down to confirm no oscillation), search the codes. Nothing is read
from the model parameters. Bench-only ideal elements: supply, the reference currents of the trim
DACs (the chip's reference), the differential input drive and the output loads.

Search per corner:
  1. range check: the highest f0 code at Q code 0 must reach 300 MHz (ib_q only lowers f0) and the
     lowest must not exceed it, else "f0 out of trim range";
  2. f0 code: from the nominal-bias code, steps predicted by f0 ~ ib_f0^0.75 until the code repeats,
     then the nearer of it and its neighbour across the target (bisection if the steps do not settle);
  3. Q code: secant on the signed inverse Q (positive = damped, phase slope < 0 at the peak), which is
     close to linear in the NIC current, then the damped code nearest 1/q_target;
  4. f0 and Q interact (ib_f0 also feeds the NIC main tail; ib_q lowers f0): both searches are
     repeated from the last codes until neither changes, at most `rounds` rounds;
  5. verify at the final codes: fine .ac (f0, Q, damped), kick transient (ring-down, not oscillation),
     .op with the hand analysis (g_nic/g_loss < 1, g_nic/g_m1 printed).
A corner passes when |f0 - 300 MHz| <= 1 %, Q >= q_min, damped, the kick rings down and
g_nic/g_loss < 1. A code pinned at the end of its range with the target not reached is reported as a
failure ("f0 out of trim range"), never as a pass.

DAC full scale: the feedback DAC cell (cells/dac.py) with the trim_fs DAC on its ib_fs pin; d held
high, the outputs returned to vdd through the bench loads; I_fs is measured from the output voltage
difference over R_L (as a chip would measure it) and the code searched to i_fs_target.
"""
from __future__ import annotations

import dataclasses
import json
import math
import statistics
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD_DIR
from .benches import dsp
from .benches.resonator_flow import bench_load_ff
from .errors import SorezoError
from .flows.spice import Corner, run_deck
from .netlist import MODEL, sim_netlist, write_atomic

F0_TARGET_HZ = 300e6
F0_TOL = 0.01


@dataclass(frozen=True)
class CalSetup:
    """What the calibration applies: trim DAC parameter sets and the targets."""
    f0_dac: object = None            # trim_f0.Params (None: default)
    q_dac: object = None             # trim_q.Params
    fs_dac: object = None            # trim_fs.Params
    q_target: float = 40.0
    q_min: float = 30.0
    rounds: int = 6
    kick_cycles: int = 60

    def __post_init__(self):
        from .cells import trim_f0, trim_fs, trim_q
        for name, cls in (("f0_dac", trim_f0.Params), ("q_dac", trim_q.Params), ("fs_dac", trim_fs.Params)):
            v = getattr(self, name)
            if v is None:
                object.__setattr__(self, name, cls())
            elif not hasattr(v, "bits") or not hasattr(v, "lsb_ua"):
                raise SorezoError(f"CalSetup.{name} must be a trim DAC parameter set, got {v!r}")
        if not (0 < self.q_min <= self.q_target):
            raise SorezoError(f"CalSetup: need 0 < q_min ({self.q_min}) <= q_target ({self.q_target})")
        if int(self.rounds) != self.rounds or self.rounds < 1:
            raise SorezoError(f"CalSetup.rounds={self.rounds} must be a positive integer")


class ResonatorTrimBench:
    """Resonator + f0 and Q trim DACs at one corner; .ac / kick / .op at given codes."""

    def __init__(self, workdir: Path, corner: Corner, setup: CalSetup, res_netlist: Path | None = None):
        """res_netlist: the resonator netlist to calibrate (None: the schematic, written here; else an
        extracted netlist, which gets the KLU solver for .op/.ac and Gear integration for the kick, as
        the resonator benches do)."""
        from .cells import resonator
        from .cells.trim_idac import build_circuit as dac_circuit
        self.p = resonator.ResonatorParams()
        self.res_circuit = resonator.build_circuit(self.p)
        self.setup = setup
        self.corner = corner
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.extracted = res_netlist is not None
        self.res_net = Path(res_netlist) if res_netlist else self.workdir / "resonator.spice"
        if res_netlist is None:
            write_atomic(self.res_net, sim_netlist(self.res_circuit))
        elif not self.res_net.is_file():
            raise SorezoError(f"calibration: resonator netlist not found: {self.res_net}")
        # the resonator's ports in its netlist's order (the extracted netlist may be of an earlier layout)
        self.res_pins = _subckt_pins(self.res_net, "resonator")
        self.dac_net = self.workdir / "trim_dacs.spice"
        write_atomic(self.dac_net, sim_netlist(dac_circuit(setup.f0_dac)) + sim_netlist(dac_circuit(setup.q_dac)))
        self.n_runs = 0            # responses measured (the calibration's iteration count)
        self._n = 0
        self._lock = threading.Lock()

    def _fresh(self, prefix):
        with self._lock:
            self._n += 1
            return f"{prefix}_{self._n:03d}"

    def _bits(self, dacp, code: int) -> str:
        if not 0 <= code <= dacp.max_code:
            raise SorezoError(f"{dacp.name}: code {code} outside 0..{dacp.max_code}")
        return " ".join("vdd" if (code >> k) & 1 else "vss" for k in range(dacp.bits))

    def _deck(self, cf: int, cq: int, drive: str, control: list[str], kind: str = "ac") -> str:
        s, c = self.setup, self.corner
        opts = []
        if self.extracted:
            # KLU for .op/.ac; the 1 Tohm node shunts let the extracted netlist's operating point
            # converge by dynamic gmin stepping (without them: a singular matrix on the PSP noise nodes,
            # gmin stepping failed and source stepping took minutes); they move f0 by < 0.1 %
            opts = [".option method=gear"] if kind == "tran" else [".option klu rshunt=1e12"]
        return "\n".join([
            f"* sorezo calibration bench, corner {c.name} {c.temp_c:g} C, codes f0={cf} q={cq}",
            c.lib_lines().rstrip(), f".include {self.res_net.resolve()}", f".include {self.dac_net.resolve()}",
            f"Vdd vdd 0 {c.vdd_v}", "Vss vss 0 0",
            # the chip's reference currents (bench stimulus), drawn out of the DACs' reference diodes
            f"Irf irf 0 {s.f0_dac.iref_ua}u", f"Irq irq 0 {s.q_dac.iref_ua}u",
            f"Xtf vdd vss irf if0 {self._bits(s.f0_dac, cf)} {s.f0_dac.name}",
            f"Xtq vdd vss irq iq {self._bits(s.q_dac, cq)} {s.q_dac.name}",
            # 0 V current sensors between the DAC outputs and the bias pins (the delivered currents)
            "Vsf if0 ib_f0 0", "Vsq iq ib_q 0",
            drive,
            "Ein inp cmn vd 0 0.5", "Eip cmn 0 vcmn 0 1", f"Vcm vcmn 0 {self.p.vin_cm_v}", "Ein2 inn cmn vd 0 -0.5",
            *[f"Cl{x} {x} 0 {bench_load_ff(self.p, self.extracted)}f" for x in self.res_pins if x.startswith("out")],
            "Xres " + " ".join(self.res_pins) + " resonator",
            *opts, ".control", c.control_lines().rstrip(), *control, ".endc", ".end", ""])

    def ac(self, cf: int, cq: int, f_start=100e6, f_stop=600e6, n=401) -> dict:
        name = self._fresh("ac")
        out = f"{name}.txt"
        deck = self._deck(cf, cq, "Vd vd 0 dc 0 ac 1",
                          [f"ac lin {n} {f_start} {f_stop}", "let h = v(outp)-v(outn)", "let hr = real(h)",
                           "let hi = imag(h)", f"wrdata {out} hr hi", 'echo "SOREZO done 1"'])
        run_deck(deck, self.workdir, name)
        r = dsp.peak_and_bandwidth(*dsp.read_ac(self.workdir / out))
        bw = r["f_hi_hz"] - r["f_lo_hz"]
        r["q_3db"] = r["f0_hz"] / bw if bw > 0 else float("nan")
        r["damped"] = bool(r["phase_slope"] < 0)
        return r

    def measure(self, cf: int, cq: int, hint: dict | None = None) -> dict:
        """One applied code pair (counted once): with a hint (a nearby code's response) one sweep of
        +-4 bandwidths around the expected peak; else, or if the peak falls outside that window, a
        coarse sweep then a fine one around the peak."""
        self.n_runs += 1
        if hint is not None and not hint["peak_at_edge"] and hint["q_3db"] >= 12:
            half = max(4 * hint["f0_hz"] / hint["q_3db"], 12e6)
            r = self.ac(cf, cq, hint["f0_hz"] - half, hint["f0_hz"] + half, 301)
            ok = (not r["peak_at_edge"] and not math.isnan(r["q_3db"]) and r["q_3db"] >= 12
                  and r["f_lo_hz"] > hint["f0_hz"] - half and r["f_hi_hz"] < hint["f0_hz"] + half)
            if ok:
                return r
        r = self.ac(cf, cq)
        if r["peak_at_edge"] or math.isnan(r["q_3db"]) or r["q_3db"] < 12:
            return r   # a broad peak is resolved by the coarse sweep (1.25 MHz steps)
        half = max(3 * r["f0_hz"] / max(r["q_3db"], 5), 5e6)
        return self.ac(cf, cq, r["f0_hz"] - half, r["f0_hz"] + half)

    def kick(self, cf: int, cq: int, f0_hz: float, cycles: int = 60, kick_v: float = 0.01) -> dict:
        name = self._fresh("kick")
        out = f"{name}.txt"
        t_step = 1 / f0_hz / 32
        deck = self._deck(cf, cq, f"Vd vd 0 dc 0 pulse(0 {kick_v} 1n 10p 10p {0.5 / f0_hz} 1)",
                          [f"tran {t_step} {1e-9 + cycles / f0_hz} 0 {t_step}", "let vo = v(outp)-v(outn)",
                           "linearize vo", f"wrdata {out} vo", 'echo "SOREZO done 1"'], kind="tran")
        # the extracted kick took over 30 min on a loaded 8-core machine (the runner's default timeout)
        run_deck(deck, self.workdir, name, timeout_s=5400 if self.extracted else 1800)
        t, y = dsp.read_wrdata(self.workdir / out)
        return dsp.ringdown(t, y, f0_hz, t_from=1e-9 + 1.0 / f0_hz)

    def op_pins(self, cf: int, cq: int) -> dict:
        """.op at the codes: the bias currents the DACs deliver (0 V sensors) and the pin voltages."""
        ctl = ["op", "let ibf = v(ib_f0)", 'echo "SOREZO v_ib_f0 $&ibf"', "let ibq = v(ib_q)",
               'echo "SOREZO v_ib_q $&ibq"', "let if0 = i(Vsf)*1e6", 'echo "SOREZO ib_f0_ua $&if0"',
               "let iq0 = i(Vsq)*1e6", 'echo "SOREZO ib_q_ua $&iq0"']
        r = run_deck(self._deck(cf, cq, "Vd vd 0 0", ctl, kind="op"), self.workdir, self._fresh("op"))
        return {k: r[k] for k in ("ib_f0_ua", "ib_q_ua", "v_ib_f0", "v_ib_q")}

    def op_hand(self, cf: int, cq: int) -> dict:
        """.op at the codes (bias currents as delivered by the DACs) and the eq. (17) hand analysis
        (schematic netlist only: the extracted netlist's devices are fingers without the schematic's names)."""
        from .cells import resonator
        from .hand import analyse
        if self.extracted:
            return self.op_pins(cf, cq)
        qs = ("gm", "gmb", "gds", "ids", "vds", "vdss", "vgs", "vth", "cgg", "cgs", "cdd", "css", "cjd", "cjs",
              "cgsol", "cgdol")
        ctl = ["op", "let ibf = v(ib_f0)", 'echo "SOREZO v_ib_f0 $&ibf"', "let ibq = v(ib_q)",
               'echo "SOREZO v_ib_q $&ibq"', "let if0 = i(Vsf)*1e6", 'echo "SOREZO ib_f0_ua $&if0"',
               "let iq0 = i(Vsq)*1e6", 'echo "SOREZO ib_q_ua $&iq0"']
        mos = [d for d in self.res_circuit.devices if d.kind in ("nmos", "pmos")]
        for d in mos:
            for q in qs:
                ctl.append(f'echo "SOREZO op.{d.name}.{q} $&@n.xres.x{d.name.lower()}.n{MODEL[d.kind]}[{q}]"')
        r = run_deck(self._deck(cf, cq, "Vd vd 0 0", ctl, kind="op"), self.workdir, self._fresh("op"))
        devs: dict = {}
        for k, v in r.items():
            if k.startswith("op."):
                _, dev, q = k.split(".")
                devs.setdefault(dev, {})[q] = v
        # both halves (mismatch makes them differ): roles of the n half are the p half's mirror names;
        # the differential mode sees the mean of the two halves' conductances
        hp = analyse(self.res_circuit, resonator.HAND_ROLES, resonator.NIC_DEVICE_NAMES, devs)
        roles_n = {k: (v[:-1] + "N" if v.endswith("P") else {"CP": "CN"}.get(v, v))
                   for k, v in resonator.HAND_ROLES.items()}
        roles_n = {k: v if v in devs else resonator.HAND_ROLES[k] for k, v in roles_n.items()}
        hn = analyse(self.res_circuit, roles_n, resonator.NIC_DEVICE_NAMES, devs)
        return {"gnic_over_gloss": 0.5 * (hp["gnic_over_gloss"] + hn["gnic_over_gloss"]),
                "gnic_over_gm1": 0.5 * (hp["gnic_over_gm1"] + hn["gnic_over_gm1"]),
                "gnic_over_gloss_p": hp["gnic_over_gloss"], "gnic_over_gloss_n": hn["gnic_over_gloss"],
                "ib_f0_ua": r["ib_f0_ua"], "ib_q_ua": r["ib_q_ua"],
                "v_ib_f0": r["v_ib_f0"], "v_ib_q": r["v_ib_q"]}


def _subckt_pins(netlist: Path, name: str) -> list[str]:
    for line in Path(netlist).read_text().splitlines():
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == name:
            return t[2:]
    raise SorezoError(f"no .subckt {name} in {netlist}")


def _inv_q(r: dict) -> float:
    """Signed 1/Q: positive damped, negative over-compensated; falls with the NIC current."""
    if r["peak_at_edge"] or math.isnan(r["q_3db"]):
        return -0.05 if not r["damped"] else 0.5
    return (1.0 if r["damped"] else -1.0) / r["q_3db"]


def _bsearch(lo: int, hi: int, below) -> int:
    """Smallest code in [lo, hi] with below(code) False (monotonic predicate); hi + 1 if none."""
    while lo <= hi:
        mid = (lo + hi) // 2
        if below(mid):
            lo = mid + 1
        else:
            hi = mid - 1
    return lo


def calibrate_resonator(bench: ResonatorTrimBench, log=print, f0_only: bool = False) -> dict:
    """f0_only: search the f0 code at the starting Q code and check f0 only (the range check of the
    planted-fault test, a few .ac runs on the extracted netlist); else the whole calibration."""
    s = bench.setup
    fmax, qmax = s.f0_dac.max_code, s.q_dac.max_code
    cache: dict[tuple[int, int], dict] = {}

    def meas(cf, cq):
        if (cf, cq) not in cache:
            near = min(cache, key=lambda k: abs(k[0] - cf) / fmax + abs(k[1] - cq) / qmax, default=None)
            hint = cache[near] if near is not None and abs(near[0] - cf) <= 8 and abs(near[1] - cq) <= 8 else None
            cache[(cf, cq)] = bench.measure(cf, cq, hint)
        return cache[(cf, cq)]

    ferr = lambda r: abs(r["f0_hz"] / F0_TARGET_HZ - 1) if not r["peak_at_edge"] else float("inf")

    def search_f0(cq: int, start: int) -> int:
        """Secant-like steps on f0 ~ ib_f0^0.75 (a chip would use the same model to step), then the
        neighbour across the target; bisection if the steps do not settle."""
        c, seen = start, set()
        for _ in range(6):
            seen.add(c)
            f = meas(c, cq)["f0_hz"]
            nc = min(max(round(c * (F0_TARGET_HZ / f) ** (1 / 0.75)), 1), fmax) if f > 0 else c
            if nc == c or nc in seen:
                c = nc
                break
            c = nc
        else:
            c = _bsearch(1, fmax, lambda k: meas(k, cq)["f0_hz"] < F0_TARGET_HZ)
            c = min(max(c, 1), fmax)
        other = c + 1 if meas(c, cq)["f0_hz"] < F0_TARGET_HZ else c - 1
        cands = [k for k in (c, other) if 1 <= k <= fmax]
        return min(cands, key=lambda k: ferr(meas(k, cq)))

    def search_q(cf: int, start: int) -> int:
        """Secant on the signed 1/Q (close to linear in the NIC current), then the neighbour across
        1/q_target; the chosen code must be damped."""
        y_t = 1 / s.q_target
        pts = {}

        def y(c):
            pts[c] = _inv_q(meas(cf, c))
            return pts[c]

        c0, c1 = start, min(start + 8, qmax) if start + 8 <= qmax else max(start - 8, 0)
        y0, y1 = y(c0), y(c1)
        c = c1
        for _ in range(8):
            if y1 == y0:
                break
            nc = min(max(round(c1 + (y_t - y1) * (c1 - c0) / (y1 - y0)), 0), qmax)
            if nc in pts:
                c = nc
                break
            c0, y0, c1, y1 = c1, y1, nc, y(nc)
            c = nc
        else:
            c = min(_bsearch(0, qmax, lambda k: y(k) > y_t), qmax)
        yc = pts.get(c, None)
        yc = y(c) if yc is None else yc
        other = c + 1 if yc > y_t else c - 1
        cands = [k for k in (c, other) if 0 <= k <= qmax]
        for k in cands:
            y(k)
        good = [k for k in cands if meas(cf, k)["damped"] and not meas(cf, k)["peak_at_edge"]
                and not math.isnan(meas(cf, k)["q_3db"])]
        if not good:
            return c
        return min(good, key=lambda k: abs(1 / meas(cf, k)["q_3db"] - y_t))

    # no end-of-range pre-check: f0 is not monotonic in ib_f0 at the ends of the range (the extracted
    # resonator at ss peaks at 224 MHz with the full 128 uA: its devices leave saturation, and at the
    # lowest codes it does not resonate at all). The search steps from the nominal bias; a code pinned
    # at the end of the range with f0 outside the window is the "f0 out of trim range" failure.
    p = bench.p
    cf = min(max(round(p.ib_f0_nom_ua / s.f0_dac.lsb_ua), 1), fmax)
    cq = min(max(round(p.ib_q_nom_ua / s.q_dac.lsb_ua), 0), qmax)
    cq = min(cq, qmax // 4)   # start on the damped side (less NIC current than nominal)
    start = getattr(bench, "start_codes", None)
    if start:
        # a typical part's codes (the Monte Carlo starts from the corner's calibration), the Q code a few
        # steps lower so that the search starts damped
        cf = min(max(int(start[0]), 1), fmax)
        cq = min(max(int(start[1]) - 4, 0), qmax)
    if f0_only:
        cf = search_f0(cq, cf)
        r = meas(cf, cq)
        err = 100 * (r["f0_hz"] / F0_TARGET_HZ - 1)
        at_end = cf in (1, fmax)
        reasons = [] if abs(err) <= 100 * F0_TOL else ["f0 out of trim range" if at_end else "f0 not within 1 %"]
        return {"code_f0": cf, "code_q": cq, "rounds": 1, "iterations": bench.n_runs, "f0_mhz": r["f0_hz"] / 1e6,
                "q_3db": r["q_3db"], "damped": bool(r["damped"]), "f0_error_pct": err, "f0_code_at_end": at_end,
                "f0_range_mhz": [r["f0_hz"] / 1e6] * 2 if at_end else None, "f0_only": True,
                "pass": not reasons, "reasons": reasons}
    rounds = 0
    low = lambda r: r["peak_at_edge"] or r["f0_hz"] < F0_TARGET_HZ * (1 - F0_TOL)
    for rounds in range(1, s.rounds + 1):
        ncf = search_f0(cq, cf)
        if ncf == fmax and low(meas(fmax, cq)) and low(meas(fmax, 0)):
            # the top f0 code leaves f0 below the window even with no NIC current (ib_q only lowers f0):
            # no code pair can reach the target
            r = meas(fmax, 0)
            log(f"    f0 out of trim range: {r['f0_hz'] / 1e6:.1f} MHz at the top f0 code {fmax} with Q code 0")
            return {"code_f0": fmax, "code_q": 0, "rounds": rounds, "iterations": bench.n_runs,
                    "f0_mhz": r["f0_hz"] / 1e6, "q_3db": r["q_3db"], "damped": bool(r["damped"]),
                    "f0_error_pct": 100 * (r["f0_hz"] / F0_TARGET_HZ - 1), "f0_code_at_end": True,
                    "q_code_at_end": True, "f0_range_mhz": [r["f0_hz"] / 1e6] * 2,
                    "pass": False, "reasons": ["f0 out of trim range"], "trace": _trace(cache)}
        ncq = search_q(ncf, cq)
        log(f"    round {rounds}: f0 code {ncf}, Q code {ncq} -> f0 {meas(ncf, ncq)['f0_hz'] / 1e6:.2f} MHz "
            f"Q {meas(ncf, ncq)['q_3db']:.1f} ({bench.n_runs} measurements)")
        if (ncf, ncq) == (cf, cq):
            break
        cf, cq = ncf, ncq
    def verify(cf, cq):
        r = meas(cf, cq)
        res = {"code_f0": cf, "code_q": cq, "rounds": rounds, "f0_mhz": r["f0_hz"] / 1e6, "q_3db": r["q_3db"],
               "damped": bool(r["damped"]), "f0_error_pct": 100 * (r["f0_hz"] / F0_TARGET_HZ - 1),
               "f0_code_at_end": cf in (1, fmax), "q_code_at_end": cq in (0, qmax)}
        if res["f0_code_at_end"]:
            res["f0_range_mhz"] = [r["f0_hz"] / 1e6] * 2   # f0 at the end code reached
        reasons, unstable = [], False
        if abs(res["f0_error_pct"]) > 100 * F0_TOL:
            reasons.append("f0 out of trim range" if res["f0_code_at_end"] else "f0 not within 1 %")
        if not r["damped"]:
            reasons.append("not damped at the chosen codes")
        if not r["q_3db"] >= s.q_min:
            reasons.append(f"Q below {s.q_min:g}" + (" (Q code at end of range)" if res["q_code_at_end"] else ""))
        if not reasons:
            try:
                k = bench.kick(cf, cq, r["f0_hz"], s.kick_cycles)
            except (SorezoError, subprocess.TimeoutExpired) as e:
                # no verdict without the ring-down: a failure, never a pass
                reasons.append(f"kick not measured ({type(e).__name__})")
                k = None
            if k is not None:
                res.update({"kick_late_over_early": k["late_over_early"], "kick_q": k["q_ringdown"],
                            "kick_oscillates": bool(k["oscillates"])})
                if k["oscillates"] or not k["late_over_early"] <= 0.5:
                    reasons.append("kick does not ring down")
                    unstable = True
            h = bench.op_hand(cf, cq)
            res.update(h)
            if "gnic_over_gloss" in h and not h["gnic_over_gloss"] < 1:
                reasons.append("g_nic >= g_loss")
                unstable = True
        res["reasons"] = reasons
        return res, unstable

    # verification; on a large-signal failure (the kick does not ring down, or the hand analysis puts
    # g_nic at or above g_loss) step the Q code down (less NIC current) while Q stays >= q_min, as a
    # chip calibration would back off, re-centring f0 if the step moved it out of the window
    res, unstable = verify(cf, cq)
    backoffs = 0
    while unstable and cq >= 2 and backoffs < 8:
        ncq = cq - 2
        r2 = meas(cf, ncq)
        if not (r2["damped"] and r2["q_3db"] >= s.q_min):
            break
        if abs(r2["f0_hz"] / F0_TARGET_HZ - 1) > F0_TOL / 2:
            cf = search_f0(ncq, cf)
        cq, backoffs = ncq, backoffs + 1
        log(f"    back-off {backoffs} ({'; '.join(res['reasons'])}): Q code {cq}, f0 code {cf}")
        res, unstable = verify(cf, cq)
    reasons = res.pop("reasons")
    res["q_backoff_steps"] = backoffs
    res["iterations"] = bench.n_runs
    res["ib_f0_code_ua"] = cf * s.f0_dac.lsb_ua
    res["ib_q_code_ua"] = cq * s.q_dac.lsb_ua
    res["pass"] = not reasons
    res["reasons"] = reasons
    res["trace"] = _trace(cache)
    return res


def _trace(cache: dict) -> list:
    """Every applied code pair and its measured response, in code order (for the sensitivities)."""
    return [[cf, cq, r["f0_hz"] / 1e6, r["q_3db"], bool(r["damped"])] for (cf, cq), r in sorted(cache.items())]


# ---------------- DAC full scale ----------------

def calibrate_dac_fs(workdir: Path, corner: Corner, setup: CalSetup, log=print,
                     dac_netlist: Path | None = None) -> dict | None:
    """Feedback-DAC full scale through trim_fs; None if the DAC cell is not in this tree.
    dac_netlist: the DAC cell's netlist (None: schematic; else its extracted netlist)."""
    try:
        from .cells import dac
    except ImportError:
        return None
    from .cells.trim_idac import build_circuit as dac_circuit
    p = dac.DacParams()
    fsd = setup.fs_dac
    wd = Path(workdir)
    net = wd / "dac_fs.spice"
    dac_text = Path(dac_netlist).read_text() if dac_netlist else sim_netlist(dac.build_circuit(p))
    pins = _subckt_pins(dac_netlist, "dac") if dac_netlist else list(dac.PINS)
    write_atomic(net, dac_text + sim_netlist(dac_circuit(fsd)))
    n = [0]
    vpin: dict[int, float] = {}

    def measure(code: int) -> float:
        n[0] += 1
        bits = " ".join("vdd" if (code >> k) & 1 else "vss" for k in range(fsd.bits))
        conn = {"vdd": "vdd", "vss": "vss", "d": "vdd", "db": "vss", "ib_fs": "ibfs"}
        deck = "\n".join([
            f"* DAC full-scale calibration, code {code}", corner.lib_lines().rstrip(), f".include {net.resolve()}",
            f"Vdd vdd 0 {corner.vdd_v}", "Vss vss 0 0", f"Irs irs 0 {fsd.iref_ua}u",
            f"Xfs vdd vss irs ibfs {bits} {fsd.name}",
            f"Rlp outp vdd {p.r_load_ohm}", f"Rln outn vdd {p.r_load_ohm}",
            f"Rdp dirp vdd {p.r_dir_load_ohm}", f"Rdn dirn vdd {p.r_dir_load_ohm}",
            "Xdac " + " ".join(conn.get(x, x) for x in pins) + " dac",
            *([".option klu"] if dac_netlist else []), ".control", corner.control_lines().rstrip(), "op",
            f"let ifs = (v(outn)-v(outp))/{p.r_load_ohm}*1e6", 'echo "SOREZO ifs $&ifs"',
            "let vib = v(ibfs)", 'echo "SOREZO v_ib_fs $&vib"', ".endc", ".end", ""])
        r = run_deck(deck, wd, f"fs_{code:03d}")
        vpin[code] = r["v_ib_fs"]
        return r["ifs"]

    target = p.i_fs_target_ua
    first = _bsearch(1, fsd.max_code, lambda c: measure(c) < target)
    cands = [c for c in (first - 1, first) if 1 <= c <= fsd.max_code]
    vals = {c: measure(c) for c in cands}
    code = min(cands, key=lambda c: abs(vals[c] / target - 1))
    err = 100 * (vals[code] / target - 1)
    ok = abs(err) <= 1.0
    return {"code_fs": code, "i_fs_ua": vals[code], "i_fs_target_ua": target, "i_fs_error_pct": err,
            "v_ib_fs": vpin[code],
            "iterations": n[0], "pass": ok, "reasons": [] if ok else
            ["DAC full scale out of trim range" if code in (1, fsd.max_code) else "DAC full scale not within 1 %"]}


# ---------------- corners, Monte Carlo, report ----------------

def calibrate_corner(corner: Corner, setup: CalSetup, workdir: Path, with_dac: bool = True, log=print,
                     label: str | None = None, res_netlist: Path | None = None, f0_only: bool = False,
                     dac_netlist: Path | None = None, start_codes: tuple | None = None) -> dict:
    """label: the corner's name in the table and its work directory (temperature corners share the MOS
    corner name); res_netlist: the resonator netlist (None: schematic)."""
    label = label or corner.name
    b = ResonatorTrimBench(Path(workdir) / label, corner, setup, res_netlist)
    b.start_codes = start_codes
    r = calibrate_resonator(b, log=lambda s: log(f"  [{label}] {s.strip()}"), f0_only=f0_only)
    if with_dac and not corner.mismatch:
        fs = calibrate_dac_fs(Path(workdir) / label / "fs", corner, setup, dac_netlist=dac_netlist)
        if fs is not None:
            r["dac_fs"] = fs
    r["temp_c"] = corner.temp_c
    r["mos_corner"] = corner.mos
    ok = r["pass"] and r.get("dac_fs", {}).get("pass", True)
    log(f"  [{label}] {'PASS' if ok else 'FAIL ' + '; '.join(r['reasons'] + r.get('dac_fs', {}).get('reasons', []))}"
        f": codes f0={r['code_f0']} q={r['code_q']}" + (f" fs={r['dac_fs']['code_fs']}" if "dac_fs" in r else "")
        + f" f0={r['f0_mhz']:.2f} MHz Q={r['q_3db']:.1f} ({r['iterations']} measurements)")
    return r


CORNERS = {"tt": Corner("tt"), "ss": Corner("ss"), "ff": Corner("ff"), "sf": Corner("sf"), "fs": Corner("fs"),
           "tt_85C": Corner("tt", temp_c=85.0), "tt_m20C": Corner("tt", temp_c=-20.0),
           "ss_85C": Corner("ss", temp_c=85.0), "ff_m20C": Corner("ff", temp_c=-20.0)}
ALL_CORNERS = tuple(CORNERS)
EXTRACTED_NETLIST = BUILD_DIR / "resonator" / "pex" / "resonator_pex.spice"


def _corner_order(name: str) -> int:
    return list(CORNERS).index(name) if name in CORNERS else len(CORNERS)


def parse_corners(names) -> dict[str, Corner]:
    out = {}
    for n in names:
        if n not in CORNERS:
            raise SorezoError(f"unknown calibration corner {n!r}; known: {', '.join(CORNERS)}")
        out[n] = CORNERS[n]
    return out


def code_table(results: dict[str, dict]) -> str:
    head = ("| corner | T C | f0 code | ib_f0 uA | Q code | ib_q uA | f0 MHz | f0 err % | Q | kick late/early | "
            "g_nic/g_loss | g_nic/g_m1 | fs code | I_fs uA | meas. | verdict |")
    lines = [head, "|" + "---|" * 16]
    f = lambda v, fmt: format(v, fmt) if isinstance(v, (int, float)) and not (isinstance(v, float) and math.isnan(v)) else "-"
    for c, r in results.items():
        fs = r.get("dac_fs", {})
        verdict = "pass" if r["pass"] and fs.get("pass", True) else "FAIL: " + "; ".join(r["reasons"] + fs.get("reasons", []))
        lines.append(f"| {c} | {f(r.get('temp_c'), 'g')} | {r['code_f0']} | {f(r.get('ib_f0_ua'), '.2f')} | {r['code_q']} | "
                     f"{f(r.get('ib_q_ua'), '.2f')} | "
                     f"{r['f0_mhz']:.2f} | {r['f0_error_pct']:+.2f} | {f(r['q_3db'], '.1f')} | "
                     f"{f(r.get('kick_late_over_early'), '.3f')} | {f(r.get('gnic_over_gloss'), '.3f')} | "
                     f"{f(r.get('gnic_over_gm1'), '.3f')} | {fs.get('code_fs', '-')} | {f(fs.get('i_fs_ua'), '.1f')} | "
                     f"{r['iterations'] + fs.get('iterations', 0)} | {verdict} |")
    return "\n".join(lines)


def run_calibration(corners=("tt", "ss", "ff"), setup: CalSetup | None = None, build: Path = BUILD_DIR,
                    jobs: int = 3, log=print, out_name: str = "report.json", fault_corner: str | None = "ff",
                    views=("schematic", "extracted"), extracted_netlist: Path | None = None) -> dict:
    """Calibrate every (view, corner); views: schematic (the resonator's simulation netlist) and
    extracted (the Magic RC netlist of the resonator layout, build/resonator/pex, skipped with a note
    when it does not exist). The trim DACs are their schematic netlists in both views (their own
    extracted figures are in build/trim_*/report.json)."""
    setup = setup or CalSetup()
    cs = parse_corners(corners)
    d = Path(build) / "calibration"
    ext = Path(extracted_netlist) if extracted_netlist else Path(build) / "resonator" / "pex" / "resonator_pex.spice"
    rep = _load(d / out_name)
    rep.setdefault("by_view", {})
    rep.setdefault("tables", {})
    todo = []
    for view in views:
        if view == "extracted" and not ext.is_file():
            log(f"calibration: no extracted resonator netlist ({ext}); extracted view skipped")
            rep.setdefault("notes", []).append(f"extracted view skipped: {ext} missing")
            continue
        if view not in ("schematic", "extracted"):
            raise SorezoError(f"calibration view {view!r}: use schematic or extracted")
        todo += [(view, n, c) for n, c in cs.items()]
    with ThreadPoolExecutor(jobs) as ex:
        dac_ext = Path(build) / "dac" / "pex" / "dac_pex.spice"
        lock = threading.Lock()
        res_by_view: dict[str, dict] = {}

        def one(t):
            view, name, corner = t
            r = calibrate_corner(corner, setup, d / view, log=lambda m: log(f"{view[:3]} {m}"), label=name,
                                 res_netlist=ext if view == "extracted" else None,
                                 with_dac=view == "schematic" or dac_ext.is_file(),
                                 dac_netlist=dac_ext if view == "extracted" else None)
            with lock:   # the report grows corner by corner (a long extracted run keeps what it measured)
                res_by_view.setdefault(view, {})[name] = r
                rep["by_view"].setdefault(view, {})[name] = r
                bv = rep["by_view"][view]
                rep["tables"][view] = code_table({n: bv[n] for n in sorted(bv, key=_corner_order)})
                rep.setdefault("views", {}).setdefault(view, {}).update(_spec_views({name: r}))
                if view == "extracted":
                    rep["extracted_netlist"] = {"path": str(ext), "mtime": ext.stat().st_mtime}
                write_atomic(d / out_name, json.dumps(rep, indent=1, default=float))

        list(ex.map(one, todo))
    for view, res in res_by_view.items():
        log(f"calibration, {view} resonator:")
        log(code_table({n: res[n] for n in cs if n in res}))
    if fault_corner:
        # planted fault: the f0 DAC with its range cut in half (one bit fewer, same LSB) must fail here
        half = dataclasses.replace(setup.f0_dac, bits=setup.f0_dac.bits - 1)
        fview = "extracted" if "extracted" in res_by_view else "schematic"
        fr = calibrate_corner(CORNERS[fault_corner], dataclasses.replace(setup, f0_dac=half), d / "fault" / fview,
                              with_dac=False, log=log, label=fault_corner,
                              res_netlist=ext if fview == "extracted" else None)
        rep["planted_fault"] = {"corner": fault_corner, "view": fview, "f0_dac_bits": half.bits,
                                "full_scale_ua": half.full_scale_ua,
                                "caught": not fr["pass"], "reasons": fr["reasons"], "f0_mhz": fr["f0_mhz"],
                                "f0_range_mhz": fr.get("f0_range_mhz")}
        log(f"planted fault (f0 DAC range halved, {fview} {fault_corner}): "
            f"{'caught' if not fr['pass'] else 'NOT CAUGHT'}")
    # backwards-compatible keys: the schematic corners and table
    if "schematic" in rep["by_view"]:
        rep["corners"] = rep["by_view"]["schematic"]
        rep["table"] = rep["tables"]["schematic"]
    rep.update({"cell": "calibration", "setup": _setup_dict(setup),
                "all_pass": all(r["pass"] and r.get("dac_fs", {}).get("pass", True)
                                for res in res_by_view.values() for r in res.values())})
    write_atomic(d / out_name, json.dumps(rep, indent=1, default=float))
    return rep


def _spec_views(res: dict) -> dict:
    """Per-corner figures in the spec table's layout (build/calibration/report.json, view schematic)."""
    views = {}
    for c, r in res.items():
        m = {"f0_trimmed_mhz": r["f0_mhz"], "q_trimmed": r["q_3db"] if r["damped"] else float("nan"),
             "cal_pass": 1.0 if r["pass"] else 0.0, "cal_iterations": r["iterations"]}
        for k in ("gnic_over_gloss", "gnic_over_gm1", "kick_late_over_early"):
            if k in r:
                m[k] = r[k]
        if "dac_fs" in r:
            m["dac_fs_error_pct"] = r["dac_fs"]["i_fs_error_pct"]
        views[c] = m
    return views


def _load(p: Path) -> dict:
    return json.loads(p.read_text()) if p.is_file() else {}


def _setup_dict(s: CalSetup) -> dict:
    g = lambda d: {"name": d.name, "bits": d.bits, "lsb_ua": d.lsb_ua, "full_scale_ua": d.full_scale_ua,
                   "iref_ua": d.iref_ua}
    return {"f0_dac": g(s.f0_dac), "q_dac": g(s.q_dac), "fs_dac": g(s.fs_dac), "q_target": s.q_target,
            "q_min": s.q_min}


def calibration_mc(n_runs: int = 30, corner: str = "tt", first_seed: int = 1, setup: CalSetup | None = None,
                   build: Path = BUILD_DIR, jobs: int = 3, log=print) -> dict:
    """Fixed-seed mismatch Monte Carlo (mos_<corner>_mismatch with cap mismatch), the calibration run on
    each chip; the trim DACs' own mismatch is drawn too."""
    setup = setup or CalSetup()
    d = Path(build) / "calibration" / "mc"
    # start codes: the corner's calibrated codes (schematic), when calibrated with the same DACs
    cal = _load(Path(build) / "calibration" / "report.json")
    typ = cal.get("by_view", {}).get("schematic", {}).get(corner)
    same = cal.get("setup") == _setup_dict(setup)
    start = (typ["code_f0"], typ["code_q"]) if typ and typ.get("pass") and same else None
    done: list = []
    lock = threading.Lock()

    def one(seed):
        c = Corner(corner, mismatch=True, seed=seed)
        r = calibrate_corner(c, setup, d, with_dac=False, log=log, start_codes=start)
        r["seed"] = seed
        with lock:   # partial results survive an interrupted run
            done.append(r)
            write_atomic(d / f"mc_{n_runs}_partial.json", json.dumps(
                {"n_done": len(done), "runs": done, "start_codes": start}, indent=1, default=float))
        return r

    with ThreadPoolExecutor(jobs) as ex:
        runs = list(ex.map(one, range(first_seed, first_seed + n_runs)))
    return mc_summary(runs, n_runs, corner, first_seed, setup, start, d)


def mc_summary(runs: list, n_runs: int, corner: str, first_seed: int, setup: CalSetup, start, d: Path,
               partial: bool = False) -> dict:
    """Statistics, mc_<n>.json and the histogram of the calibrated Monte Carlo runs (partial: the runs
    an interrupted `make mc` finished, written as mc_<n>_partial_summary.json)."""
    runs = sorted(runs, key=lambda r: r["seed"])
    f0s = [r["f0_mhz"] for r in runs]
    qs = [r["q_3db"] for r in runs]
    its = [r["iterations"] for r in runs]
    out = {"corner": corner, "n_runs": n_runs, "n_done": len(runs), "partial": partial, "first_seed": first_seed,
           "setup": _setup_dict(setup), "start_codes": start,
           "seeds": [r["seed"] for r in runs],
           "n_pass": sum(r["pass"] for r in runs), "all_converged": all(r["pass"] for r in runs),
           "iterations_mean": statistics.mean(its), "iterations_max": max(its),
           "f0_mean_mhz": statistics.mean(f0s), "f0_sigma_pct": 100 * statistics.pstdev(f0s) / statistics.mean(f0s),
           "f0_min_mhz": min(f0s), "f0_max_mhz": max(f0s), "q_min": min(qs), "q_max": max(qs),
           "q_mean": statistics.mean(qs),
           "code_f0_range": [min(r["code_f0"] for r in runs), max(r["code_f0"] for r in runs)],
           "code_q_range": [min(r["code_q"] for r in runs), max(r["code_q"] for r in runs)],
           "runs": runs}
    stem = f"mc_{n_runs}" + ("_partial_summary" if partial else "")
    write_atomic(d / f"{stem}.json", json.dumps(out, indent=1, default=float))
    _mc_hist(runs, d / f"{stem}_hist.png")
    out["hist"] = str(d / f"{stem}_hist.png")
    return out


def _mc_hist(runs, out: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(10, 3), dpi=90)
    ax[0].hist([r["f0_mhz"] for r in runs], bins=10)
    ax[0].axvline(297, color="r", ls="--")
    ax[0].axvline(303, color="r", ls="--")
    ax[0].set_xlabel("f0 after trim (MHz)")
    ax[1].hist([r["q_3db"] for r in runs if not math.isnan(r["q_3db"])], bins=10)
    ax[1].axvline(30, color="r", ls="--")
    ax[1].set_xlabel("Q after trim")
    ax[2].hist([r["iterations"] for r in runs], bins=10)
    ax[2].set_xlabel("calibration measurements")
    fig.suptitle(f"Calibrated resonator, mismatch Monte Carlo, {len(runs)} fixed seeds (tt, schematic)")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
