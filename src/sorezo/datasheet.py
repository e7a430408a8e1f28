"""Datasheet and hand-analysis table of a cell, written from build/<cell>/report.json.

Markdown to docs/<cell>/ (committed: small), plots to build/<cell>/plots/ and a small PNG copy
beside the datasheet.
"""
from __future__ import annotations

import json
import math
import shutil
from pathlib import Path

from . import BUILD_DIR, PROJECT_ROOT
from .errors import SorezoError
from .hand import table_markdown
from .netlist import write_atomic
from .spec import evaluate, load_spec

DOCS = PROJECT_ROOT / "docs"


def _plot_ac(report: dict, out: Path) -> Path | None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from .benches.dsp import read_ac

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    n = 0
    for view, style in (("schematic", "-"), ("extracted", "--")):
        for corner, m in report["views"].get(view, {}).items():
            p = Path(m.get("ac_file", ""))
            if not p.is_file():
                continue
            f, h = read_ac(p)
            ax.plot(f / 1e6, 20 * np.log10(np.abs(h)), style, label=f"{view} {corner}")
            n += 1
    if not n:
        plt.close(fig)
        return None
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("|(outp-outn)/(inp-inn)| (dB)")
    ax.set_title("Resonator .ac after bias trim")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def _v(x, fmt="{:.4g}"):
    if x is None:
        return "n/m"
    if isinstance(x, float) and (math.isnan(x) or math.isinf(x)):
        return str(x)
    return fmt.format(x) if isinstance(x, (int, float)) else str(x)


def _vin_cm() -> float:
    from .cells.resonator import ResonatorParams
    return ResonatorParams().vin_cm_v


def _cm_range(rep: dict, key: str) -> str:
    """Measured common-mode range of a node over every view and corner of the report (V)."""
    v = [m[key] for vc in rep["views"].values() for m in vc.values() if m.get(key) is not None]
    return f"{min(v):.2f}-{max(v):.2f}" if v else "not measured"


def write_resonator_docs(build: Path = BUILD_DIR, docs: Path = DOCS) -> Path:
    rp = Path(build) / "resonator" / "report.json"
    if not rp.is_file():
        raise SorezoError(f"no report at {rp}: run `make run` first")
    rep = json.loads(rp.read_text())
    d = Path(docs) / "resonator"
    hand_md = ["# Resonator hand analysis (eqs. 10-17 with SG13G2 .op values)", "",
               "Written by `sorezo.datasheet` from `build/resonator/report.json`; see `src/sorezo/hand.py` "
               "for the equations and the node-capacitance convention.", ""]
    for view in rep["views"]:
        if not all("hand" in m for m in rep["views"][view].values()):
            continue  # the hand analysis needs the schematic's device roles
        hand_md += [f"## {view}, at the trimmed bias", "",
                    table_markdown({c: m["hand"] for c, m in rep["views"][view].items()}), ""]
        hand_md += ["| measured | " + " | ".join(rep["views"][view]) + " |",
                    "|---|" + "---|" * len(rep["views"][view])]
        for key, label in (("f0_mhz", ".ac f0 (MHz)"), ("f0_hand_mhz", "eq. (14) f0 (MHz)"),
                           ("f0_ac_over_hand", ".ac / eq. (14)"), ("f0_noise_peak_mhz", ".noise peak (MHz)"),
                           ("f0_noise_over_hand", ".noise peak / eq. (14)"),
                           ("q_3db", ".ac Q (-3 dB)"), ("kick_q", "ring-down Q"),
                           ("qn_hand", "eq. (17) Qn, literal"), ("gnic_over_gm1", "g_nic/g_m1 (literal)"),
                           ("gnic_over_gloss", "g_nic/g_loss")):
            hand_md.append(f"| {label} | " + " | ".join(_v(m.get(key)) for m in rep["views"][view].values()) + " |")
        hand_md.append("")
    write_atomic(d / "hand_analysis.md", "\n".join(hand_md) + "\n")

    png = _plot_ac(rep, Path(build) / "resonator" / "plots" / "ac.png")
    if png:
        (d).mkdir(parents=True, exist_ok=True)
        shutil.copy(png, d / "ac.png")
    corners, rows = load_spec()
    res = [r for r in evaluate(corners, rows, build) if r.row.cell == "resonator"]
    lay = rep.get("layout", {})
    ds = ["# Resonator datasheet", "",
          "Gyrator-C active-inductor band-pass resonator, fully differential: two NMOS differential-pair "
          "transconductors (Gm2 cascoded) with common-mode feedback, PMOS input coupler, NMOS multi-tanh NIC "
          "(symmetric pair plus two 2:1 side pairs) and a designed triode loss; MOS capacitors on the tank "
          "nodes (PORTING.md, topology changes 15 and 16). IHP SG13G2, 1.2 V. Schematic benches carry the layout "
          "estimate `c_layout_est_ff` on each tank node; the extracted benches carry the extracted netlist only.",
          f"Bench form: {rep.get('form')}. Written from `build/resonator/report.json`.", "",
          "## Pins", "", "| pin | function |", "|---|---|",
          "| vdd, vss | 1.2 V supply, ground (substrate) |",
          f"| inp, inn | differential input (gates of the PMOS coupler), common mode {_vin_cm():.2f} V |",
          f"| outp, outn | gyrator node y (the tank node itself, {_cm_range(rep, 'out_cm_v')} V measured): the loop "
          "model's low-pass (lp) output |",
          f"| outxp, outxn | resonator node x (the tank node itself, {_cm_range(rep, 'outx_cm_v')} V measured): the "
          "band-pass (bp) output |",
          "| ib_f0 | bias current input (into an NMOS diode): sets f0 |", "| ib_q | bias current input: sets Q (all NIC tails) |",
          "", "## Layout", "",
          f"- size {_v(lay.get('width_um'))} x {_v(lay.get('height_um'))} um, DRC errors (full deck, no density) "
          f"{lay.get('drc_errors')}, LVS {'match' if lay.get('lvs_match') else 'MISMATCH'}",
          f"- extraction (Magic RC): {lay.get('pex_devices')} finger devices, {lay.get('pex_caps')} C "
          f"({_v(lay.get('pex_total_cap_ff'))} fF), {lay.get('pex_res')} R", "",
          "## Specification", "", "| row | limit | unit | " + " | ".join(
              f"{c}" for c in corners) + " | " + " | ".join(f"{c} (pex)" for c in corners) + " | pass |",
          "|---|---|---|" + "---|" * (2 * len(corners) + 1)]
    for r in res:
        vals = [r.values.get(("schematic", c)) for c in corners] + [r.values.get(("extracted", c)) for c in corners]
        if ("layout", "-") in r.values:
            vals = [r.values[("layout", "-")]] + [None] * (2 * len(corners) - 1)
        ds.append(f"| {r.row.name} | {r.row.limit_text()} | {r.row.unit} | " + " | ".join(
            _v(v) if v is not None else "" for v in vals) + f" | {'PASS' if r.passed else 'FAIL'} |")
    ds += ["", "## Trimmed bias and other figures", "",
           "| view/corner | ib_f0 (uA) | ib_q (uA) | f0 nominal bias (MHz) | Q nominal bias | gain at f0 (V/V) | "
           "P (mW) | worst headroom device | in. noise spot (nV/rtHz) | kick Q |", "|---|---|---|---|---|---|---|---|---|---|"]
    for view, vc in rep["views"].items():
        for c, m in vc.items():
            ds.append(f"| {view}/{c} | {_v(m['ib_f0_ua'])} | {_v(m['ib_q_ua'])} | {_v(m['f0_nominal_bias_mhz'])} | "
                      f"{_v(m['q_nominal_bias'])} | {_v(m['gain_pk'])} | {_v(m['power_mw'])} | "
                      f"{m['worst_headroom_device']} ({_v(m['min_sat_margin_mv'])} mV) | "
                      f"{_v(m['inoise_spot_nv_rthz'])} | {_v(m['kick_q'])} |")
    ds += ["", "## Quadrature (x) output against the y output at the trimmed f0 (.ac)", "",
           "| view/corner | gain in->out (y) | gain in->outx (x) | \\|outx/out\\| | phase outx - out (deg) | "
           "phase in->outx (deg) | out CM (V) | outx CM (V) |", "|---|---|---|---|---|---|---|---|"]
    for view, vc in rep["views"].items():
        for c, m in vc.items():
            ds.append(f"| {view}/{c} | {_v(m.get('gain_y_f0'))} | {_v(m.get('gain_x_f0'))} | {_v(m.get('x_over_y_f0'))} | "
                      f"{_v(m.get('x_minus_y_phase_deg'))} | {_v(m.get('x_phase_deg'))} | {_v(m.get('out_cm_v'))} | {_v(m.get('outx_cm_v'))} |")
    lin = {c: m["linearity"] for c, m in rep["views"].get("schematic", {}).items() if "linearity" in m}
    if lin:
        amps = next(iter(lin.values()))["amps_mv_pp"]
        ds += ["", "## Gain compression at f0 (schematic .tran; reference: the small-signal gain at "
               f"{_v(amps[0])} mVpp)", "", "| corner | " + " | ".join(f"{_v(a)} mVpp" for a in amps) + " | P1dB (mVpp) |",
               "|---|" + "---|" * (len(amps) + 1)]
        for c, l in lin.items():
            ds.append(f"| {c} | " + " | ".join(f"{g:.2f} dB" for g in l["gain_db_rel"]) + f" | {_v(l['p1db_in_mv_pp'])} |")
    if png:
        ds += ["", "## .ac after trim", "", "![ac](ac.png)"]
    ds += ["", "Hand analysis: [hand_analysis.md](hand_analysis.md). Porting notes: [../../PORTING.md](../../PORTING.md)."]
    write_atomic(d / "datasheet.md", "\n".join(ds) + "\n")
    return d / "datasheet.md"


def write_all_docs(build: Path = BUILD_DIR) -> list[Path]:
    """Every cell datasheet whose build report exists, from the reports of this build: resonator, trim DACs
    and calibration, subtractor, adder, comparator chain, quantizer, feedback DAC (the modulator's is written
    by its own flow). `make run` calls it after the calibration, so no datasheet is older than its report."""
    from .benches.dac_datasheet import write_dac_docs
    from .datasheet_cq import main as write_cq_docs
    from .subadd_docs import ADD_INTRO, ADD_ROWS, SUB_INTRO, SUB_ROWS, write as write_subadd
    from .trim_docs import write_trim_docs
    build = Path(build)
    has = lambda cell: (build / cell / "report.json").is_file()
    out: list[Path] = []
    if has("resonator"):
        out.append(write_resonator_docs(build))
    if any(has(c) for c in ("trim_f0", "trim_q", "trim_fs")):
        out.append(write_trim_docs(build))
    for cell, intro, rows in (("subtractor", SUB_INTRO, SUB_ROWS), ("adder", ADD_INTRO, ADD_ROWS)):
        if has(cell):
            out.append(Path(write_subadd(cell, intro.read_text(), rows, build)))
    out += write_cq_docs(build)
    if has("dac"):
        out.append(write_dac_docs(build))
    return out
