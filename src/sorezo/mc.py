"""Fixed-seed Monte Carlo (mos_*_mismatch with cap mismatch) of the resonator at a fixed bias.

Each run redraws the mismatch parameters from its own seed (setseed N; reset), so run k is the same
on every machine. This is the open-loop spread that the per-chip Q calibration must absorb.
"""
from __future__ import annotations

import json
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD_DIR
from .benches.resonator_bench import BiasPoint, ResonatorBench
from .benches.resonator_flow import bench_load_ff
from .cells.resonator import ResonatorParams, build_circuit
from .flows.spice import Corner
from .netlist import sim_netlist, write_atomic


def resonator_mc(n_runs: int = 8, corner: str = "tt", first_seed: int = 1, bias: BiasPoint | None = None,
                 build: Path = BUILD_DIR, jobs: int = 4, log=print) -> dict:
    p = ResonatorParams()
    d = Path(build) / "resonator" / "mc"
    dut = d / "resonator.spice"
    write_atomic(dut, sim_netlist(build_circuit(p)))
    if bias is None:
        rep = Path(build) / "resonator" / "report.json"
        if rep.is_file():
            m = json.loads(rep.read_text())["views"]["schematic"].get(corner)
            bias = BiasPoint(m["ib_f0_ua"], m["ib_q_ua"]) if m else None
    bias = bias or BiasPoint(p.ib_f0_nom_ua, p.ib_q_nom_ua)

    def one(seed):
        b = ResonatorBench(dut, d / f"seed{seed}", Corner(corner, mismatch=True, seed=seed), vin_cm_v=p.vin_cm_v,
                           c_load_ff=bench_load_ff(p, False))
        r = b.ac_wide(bias)
        q = r["q_3db"] if r["damped"] else float("nan")
        log(f"  mc seed {seed}: f0 {r['f0_hz'] / 1e6:.2f} MHz  Q {q:.1f}  {'damped' if r['damped'] else 'NOT DAMPED'}")
        return {"seed": seed, "f0_mhz": r["f0_hz"] / 1e6, "q_3db": q, "damped": r["damped"]}

    with ThreadPoolExecutor(jobs) as ex:
        runs = list(ex.map(one, range(first_seed, first_seed + n_runs)))
    f0s = [r["f0_mhz"] for r in runs]
    qs = [r["q_3db"] for r in runs if not math.isnan(r["q_3db"])]
    out = {"corner": corner, "bias": {"ib_f0_ua": bias.ib_f0_ua, "ib_q_ua": bias.ib_q_ua}, "runs": runs,
           "f0_mean_mhz": statistics.mean(f0s), "f0_sigma_pct": 100 * statistics.pstdev(f0s) / statistics.mean(f0s),
           "q_min": min(qs) if qs else float("nan"), "q_max": max(qs) if qs else float("nan"),
           "n_not_damped": sum(not r["damped"] for r in runs)}
    write_atomic(d / "mc.json", json.dumps(out, indent=1))
    _hist(runs, d / "mc_hist.png")
    return out


def _hist(runs, out: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(7, 3), dpi=90)
    ax[0].hist([r["f0_mhz"] for r in runs], bins=10)
    ax[0].set_xlabel("f0 (MHz)")
    ax[1].hist([r["q_3db"] for r in runs if not math.isnan(r["q_3db"])], bins=10)
    ax[1].set_xlabel("Q (damped runs)")
    fig.suptitle(f"Resonator mismatch Monte Carlo, fixed bias, {len(runs)} seeds")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
