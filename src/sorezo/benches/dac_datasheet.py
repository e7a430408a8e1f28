"""Feedback-DAC datasheet (docs/dac/datasheet.md) written from build/dac/report.json.

    PDK=ihp-sg13g2 PYTHONPATH=src python -m sorezo.benches.dac_datasheet
"""
from __future__ import annotations

import datetime
import json
import math
from pathlib import Path

from .. import BUILD_DIR, PROJECT_ROOT
from ..errors import SorezoError
from ..netlist import write_atomic
from ..spec import evaluate, load_spec

FIGURES = [  # (measure, label, format)
    ("i_fs_ua", "full-scale current I_fs (uA)", "{:.1f}"),
    ("fs_error_pct", "full-scale error (%)", "{:+.2f}"),
    ("k0_ratio", "direct path I_dir / I_fs (k0)", "{:.4f}"),
    ("k0_error_pct", "k0 error against loop/ct.py (%)", "{:+.2f}"),
    ("settling_ps", "settling to 0.5 LSB from the data edge (ps)", "{:.0f}"),
    ("dir_settling_ps", "direct path settling (ps)", "{:.0f}"),
    ("glitch_pvs", "transient error area, worst edge (pV*s)", "{:.2f}"),
    ("glitch_isi_pvs", "code-dependent error area (pV*s)", "{:.3f}"),
    ("step_mv", "differential output step (mV)", "{:.1f}"),
    ("zout_on_kohm", "Zout magnitude at 300 MHz, switch on (kohm)", "{:.1f}"),
    ("zout_off_kohm", "Zout magnitude at 300 MHz, switch off (kohm)", "{:.1f}"),
    ("power_mw", "power incl. output current (mW)", "{:.3f}"),
    ("min_sat_margin_mv", "smallest saturation margin (mV)", "{:.0f}"),
]


def _f(v, fmt):
    if v is None:
        return "-"
    if isinstance(v, float) and (math.isnan(v) or math.isinf(v)):
        return "not settled" if math.isinf(v) else "nan"
    return fmt.format(v)


def write_dac_docs(build: Path = BUILD_DIR, docs: Path = PROJECT_ROOT / "docs") -> Path:
    rep_path = Path(build) / "dac" / "report.json"
    if not rep_path.is_file():
        raise SorezoError(f"no DAC report: {rep_path} (run: python -m sorezo.cli run --cell dac)")
    rep = json.loads(rep_path.read_text())
    p = rep["params"]
    views = rep.get("views", {})
    cols = [(v, c) for v in ("schematic", "extracted") for c in ("tt", "ss", "ff") if c in views.get(v, {})]
    stamp = datetime.datetime.fromtimestamp(rep_path.stat().st_mtime, datetime.timezone.utc)
    out = [
        "# Feedback DAC (cell `dac`) datasheet",
        "",
        f"Written by `python -m sorezo.benches.dac_datasheet` from `build/dac/report.json` of "
        f"`python -m sorezo.cli run --cell dac --corners tt,ss,ff` ({rep.get('form', 'short')} bench form), "
        f"report time {stamp:%Y-%m-%d %H:%M} UTC. Every figure below is measured (ngspice 45, PSP, 27 C, 1.2 V).",
        "",
        "1-bit NRZ current-steering DAC: cascoded NMOS tail (I_fs = "
        f"{p['tail_nf']}/{p['ref_nf']} x ib_fs = {p['i_fs_target_ua']:.0f} uA at ib_fs = {p['ib_fs_nom_ua']:.0f} uA), "
        "NMOS switch pair with Cgd neutralisation, skewed inverter drivers, and the direct path to the quantizer "
        f"(dirp/dirn) scaled by k0 = {p['dtail_nf']}/{p['tail_nf']} = {p['dtail_nf'] / p['tail_nf']:.4f}.",
        f"Bench load per side: {p['r_load_ohm']:.0f} ohm to 1.2 V || {p['c_load_ff']:.0f} fF (outp/outn), "
        f"{p['r_dir_load_ohm']:.0f} ohm || {p['c_dir_load_ff']:.0f} fF (dirp/dirn); d/db rail-to-rail with 25 ps edges "
        f"through {p['r_drive_ohm']:.0f} ohm; 0.5 LSB = step / 2^{p['settle_bits'] + 1}.",
        "",
        "## Measured figures",
        "",
        "| figure | " + " | ".join(f"{c}" + ("(pex)" if v == "extracted" else "") for v, c in cols) + " |",
        "|---|" + "---|" * len(cols),
    ]
    for key, label, fmt in FIGURES:
        out.append(f"| {label} | " + " | ".join(_f(views[v][c].get(key), fmt) for v, c in cols) + " |")
    lay = rep.get("layout", {})
    if lay:
        out += ["", "## Layout", "",
                f"- size {lay['width_um']:.1f} x {lay['height_um']:.1f} um ({lay['area_mm2'] * 1e3:.2f} x 1e-3 mm2), "
                f"hand-placed (cells/dac_layout.py: one strip per device in its own tie ring, local tracks) from kit layers",
                f"- DRC (full deck, no density): {lay['drc_errors']} errors; LVS: "
                f"{'match' if lay['lvs_match'] else 'MISMATCH'}",
                f"- PEX (Magic RC): {lay['pex_devices']} device fingers, {lay['pex_caps']} C "
                f"({lay['pex_total_cap_ff']:.0f} fF), {lay['pex_res']} R"]
    corners, rows = load_spec()
    res = [r for r in evaluate(corners, [r for r in rows if r.cell == "dac" and r.id != "cal_dac_fs"], build)]
    out += ["", "## Spec rows", "", "| row | limit | pass |", "|---|---|---|"]
    for r in res:
        out.append(f"| {r.row.id} | {r.row.limit_text()} {r.row.unit} | {'PASS' if r.passed else 'FAIL'} |")
    worst = {c: views.get("schematic", {}).get(c, {}).get("worst_headroom_device") for c in ("tt", "ss", "ff")}
    out += ["", "## Notes", "",
            f"- Smallest saturation margin by corner (schematic): {worst}. The cascodes are 1.4 um per finger "
            "(low overdrive) and the cascode bias diode NBC is 0.3/0.85 um, so its Vgs tracks the short-channel "
            "reference over the corners (with 0.5/2.2 um the reference cascode NRC had -11 mV at ff).",
            "- Layout (hand-placed, cells/dac_layout.py): switch row at the bottom edge with every gp-gated device "
            "left of the axis and every gn-gated one right of it, the driver inverters at its ends, the switch pair "
            "at the axis under the cascodes; cascodes and tails stacked above (t1/t2 straight Metal4 verticals), "
            "the bias decoupling beside the tails, the bias row on top; pins on Metal5 at the bottom edge under "
            "their tracks. The compact assembler layout of the fourth session (119.6 x 48.7 um) measured "
            "462 / 483 / 438 ps and 3.39 / 3.85 / 3.00 pV*s extracted.",
            "- Extracted view, tt probe of the internal nodes (fourth session, assembler layout): the switch gates cross about 100 ps "
            "after the data edge (d rises through the 1 kOhm driver resistance into about 40 fF), the switches' "
            "common node cs dips by about 100 mV at the crossing and recovers over about 200 ps, and the output "
            "overshoots by about 12 mV 200 ps after the edge; so settling to 0.5 LSB takes 400-500 ps and the error "
            "area stays above its limit after extraction, while Zout passes.",
            "- Fifth session (PORTING.md): on the extracted netlist of a wide-finger variant (443 ps in its flow run; a 0.6 ns "
            "window, edges 4 and 8) with the wiring capacitance deleted net by net the "
            "settling fell from 429 ps to 368 (d/db), 382 (cs), 399 (switch gates), 414 (outputs), 415 (bias lines), "
            "and to 260 ps with all wiring C deleted (R kept). The output alone needs 6.9 x 250 ohm x (50 fF + about "
            "38 fF of its own) = 152 ps after the current has switched, so 208 ps needs about 10 fF on d and on each "
            "output (a hand-drawn switch core); wider fingers, a two-stage driver and stronger drivers were measured "
            "and not kept (443-471 ps). Every device of a mirror needs the same finger width: a 2 um-finger direct "
            "tail carried 28 % less current per um than a 6 um-finger main tail (k0 0.210).",
            "- Hand layout, first variant (64.4 x 35.1 um, PORTING.md), extracted tt, edited netlists: 346 ps as "
            "extracted, 267 ps with every wiring C deleted, 295 ps with every wiring R shorted, 236 ps with both, "
            "against 197 ps in the schematic with the same bench and integration method (gear and trap give "
            "196.8 ps on the schematic). After the current has switched the schematic's error is an overshoot "
            "(5.0 mV 100 ps after a rising edge) decaying with about 23 ps, the extracted one's with about 28 ps "
            "(cs recovery); a narrower cascode (casc_w_um 0.7) settles in 174 ps in the schematic but leaves the "
            "reference at -7.5 mV saturation margin."]
    out += ["", f"Run time of the whole chain: {rep.get('runtime_s', float('nan')):.0f} s.", ""]
    path = Path(docs) / "dac" / "datasheet.md"
    write_atomic(path, "\n".join(out))
    return path


if __name__ == "__main__":
    print(write_dac_docs())
