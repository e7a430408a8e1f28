"""Datasheets of the subtractor and the adder, written from build/<cell>/report.json (measured figures only).

    python -m sorezo.subadd_docs        # writes docs/subtractor/datasheet.md and docs/adder/datasheet.md
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from . import BUILD_DIR, PROJECT_ROOT
from .netlist import write_atomic
from .spec import evaluate, load_spec, load_report

DOCS = PROJECT_ROOT / "docs"

SUB_ROWS = [("gain_f0", "gain u->out at 300 MHz", "V/V", 3), ("gain_lf", "gain at 10 MHz", "V/V", 3),
            ("dac_rt_f0_ohm", "DAC current -> out transresistance, 300 MHz", "ohm", 1),
            ("dac_fs_equiv_mvpp", "DAC full scale referred to u (I_fs 200 uA)", "mVpp", 1),
            ("dac_bw_3db_ghz", "DAC path -3 dB bandwidth", "GHz", 2), ("dac_delay_f0_ps", "DAC path delay at 300 MHz", "ps", 0),
            ("dac_node_v", "summing node (DAC output) voltage", "V", 3),
            ("bw_3db_ghz", "-3 dB bandwidth", "GHz", 2), ("delay_f0_ps", "u path delay at 300 MHz", "ps", 0),
            ("inoise_int_uv", "input noise, 300 MHz +- 5 MHz", "uVrms", 1),
            ("inoise_spot_nv_rthz", "input noise density at 300 MHz", "nV/rtHz", 2),
            ("p1db_in_mv_pp", "input 1 dB compression, 300 MHz", "mVpp", 0),
            ("hd3_50mvpp_dbc", "HD3 at 50 mVpp (-6 dBFS), 300 MHz", "dBc", 1),
            ("offset_sigma_mv", "input offset sigma (MC)", "mV", 2), ("offset_max_abs_mv", "largest abs offset (MC)", "mV", 2),
            ("offset_mc_runs", "MC runs (seeds 1..N)", "", 0),
            ("out_cm_v", "output common mode", "V", 3), ("power_mw", "power (incl. bias input)", "mW", 2),
            ("min_sat_margin_mv", "smallest vds - vdsat", "mV", 0), ("worst_headroom_device", "device with it", "", None)]
ADD_ROWS = [("weight_max_err_pct", "largest weight error (common scale removed)", "%", 2),
            ("weight_sign_ok", "all weight signs right", "", 0), ("weight_scale", "common scale (V/V per unit weight)", "", 3),
            ("bw_3db_ghz", "-3 dB bandwidth (slowest input)", "GHz", 2), ("delay_f0_ps", "delay at 300 MHz (largest)", "ps", 1),
            ("settle_1pct_ps", "1 % settling, 50 mV step on A_H1", "ps", 0),
            ("sum_node_rt_f0_ohm", "summing-node transresistance (current in), 300 MHz", "ohm", 1),
            ("k0_current_ua_per_v", "k0 as a current into the summing nodes", "uA per V", 1), ("step_out_mv", "output step", "mV", 2),
            ("out_cm_v", "output common mode", "V", 3), ("power_mw", "power (incl. bias input)", "mW", 2),
            ("min_sat_margin_mv", "smallest vds - vdsat", "mV", 0), ("worst_headroom_device", "device with it", "", None)]


def _f(v, nd):
    if v is None:
        return "-"
    if isinstance(v, bool):
        return "yes" if v else "no"
    if isinstance(v, str) or nd is None:
        return str(v)
    if isinstance(v, float) and math.isnan(v):
        return "nan"
    return f"{v:.{nd}f}"


def _table(rep: dict, rows) -> list[str]:
    cols = [(v, c) for v in ("schematic", "extracted") for c in rep["views"].get(v, {})]
    head = "| figure | unit | " + " | ".join(f"{c}{' (pex)' if v == 'extracted' else ''}" for v, c in cols) + " |"
    out = [head, "|" + "---|" * (len(cols) + 2)]
    for key, label, unit, nd in rows:
        vals = [rep["views"][v][c].get(key) for v, c in cols]
        out.append(f"| {label} | {unit} | " + " | ".join(_f(x, nd) for x in vals) + " |")
    return out


def _spec(cell: str, build: Path = BUILD_DIR) -> list[str]:
    corners, rows = load_spec()
    res = [r for r in evaluate(corners, [r for r in rows if r.cell == cell], build=build)]
    out = ["| row | limit | unit | worst | pass |", "|---|---|---|---|---|"]
    for r in res:
        vals = [v for v in r.values.values() if v is not None and not math.isnan(v)]
        if r.row.min is not None and r.row.max is None:
            worst = min(vals) if vals else None
        elif r.row.max is not None and r.row.min is None:
            worst = max(vals) if vals else None
        else:
            worst = max(vals, key=lambda v: abs(v - (r.row.min + r.row.max) / 2)) if vals else None
        out.append(f"| {r.row.id} | {r.row.limit_text()} | {r.row.unit or '-'} | {_f(worst, 3)} | "
                   f"{'PASS' if r.passed else ('FAIL' if r.measured else 'not measured')} |")
    return out


def _layout(rep: dict) -> list[str]:
    L = rep.get("layout", {})
    if not L:
        return ["(no layout in this run)"]
    return [f"- DRC (full deck, no density): {L['drc_errors']} errors; LVS: {'match' if L['lvs_match'] else 'MISMATCH'}",
            f"- size {L['width_um']:.1f} x {L['height_um']:.1f} um ({L['area_mm2']:.4f} mm2); "
            f"PEX: {L['pex_devices']} fingers, {L['pex_caps']} C ({L['pex_total_cap_ff']:.0f} fF total), {L['pex_res']} R",
            f"- flow wall time {rep.get('runtime_s', float('nan')):.0f} s ({rep.get('form')} form)"]


def write(cell: str, intro: str, rows, build: Path = BUILD_DIR) -> str:
    rep = load_report(cell, build)
    if rep is None:
        raise SystemExit(f"no build/{cell}/report.json: run `python -m sorezo.cli run --cell {cell}` first")
    text = [intro.strip(), "", "## Layout", *_layout(rep), "", "## Measured (generated from build/"
            f"{cell}/report.json)", "", *_table(rep, rows), "", "## Spec rows (spec/spec.yaml)", "", *_spec(cell, build), ""]
    if cell == "adder":
        cols = [(v, c) for v in ("schematic", "extracted") for c in rep["views"].get(v, {})]
        text += ["## Weight error per input (%, gain at 300 MHz against the loop weight, common scale removed)", "",
                 "| input | weight | " + " | ".join(f"{c}{' (pex)' if v == 'extracted' else ''}" for v, c in cols) + " |",
                 "|" + "---|" * (len(cols) + 2)]
        sz = rep["views"]["schematic"][cols[0][1]]["sizes"]
        for t in sz:
            text.append(f"| {t} | {sz[t]['weight']:+.6f} | " +
                        " | ".join(f"{rep['views'][v][c]['weight_err_pct'][t]:+.2f}" for v, c in cols) + " |")
        text += ["", "Drawn sizes (pair finger W x nf, L 0.13 um; tail finger W x nf):", ""]
        for t, s in sz.items():
            text.append(f"- {t}: pair {s['pair_w_um']} um x {s['pair_nf']}, tail {s['tail_w_um']} um x {s['tail_nf']}")
        text.append("")
    path = DOCS / cell / "datasheet.md"
    write_atomic(path, "\n".join(text))
    return str(path)


SUB_INTRO = (DOCS / "subtractor" / "intro.md")
ADD_INTRO = (DOCS / "adder" / "intro.md")


def main() -> int:
    print(write("subtractor", SUB_INTRO.read_text(), SUB_ROWS))
    print(write("adder", ADD_INTRO.read_text(), ADD_ROWS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
