"""Datasheets of the comparator chain and the quantizer from build/<cell>/report.json:
`python -m sorezo.datasheet_cq [build_dir]` writes docs/comparator_chain/datasheet.md and
docs/quantizer/datasheet.md (measured figures only; a figure not in the report prints as '-')."""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from . import BUILD_DIR, PROJECT_ROOT
from .netlist import write_atomic

CORNERS = ("tt", "ss", "ff")


def _fmt(v, nd=3):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "-"
    if isinstance(v, bool):
        return "yes" if v else "no"
    if isinstance(v, (int, float)):
        a = abs(v)
        if a != 0 and (a < 1e-2 or a >= 1e5):
            return f"{v:.2e}"
        return f"{v:.{nd}g}"
    return str(v)


def _table(rep: dict, rows: list[tuple[str, str]]) -> str:
    cols = [(v, c) for v in ("schematic", "extracted") for c in CORNERS if c in rep["views"].get(v, {})]
    head = "| figure | " + " | ".join(c if v == "schematic" else f"{c} (pex)" for v, c in cols) + " |"
    out = [head, "|---" * (len(cols) + 1) + "|"]
    for key, label in rows:
        out.append(f"| {label} | " + " | ".join(_fmt(rep["views"][v][c].get(key)) for v, c in cols) + " |")
    return "\n".join(out)


def _layout(rep: dict) -> str:
    l = rep.get("layout", {})
    return (f"Layout: {_fmt(l.get('width_um'))} x {_fmt(l.get('height_um'))} um, DRC {l.get('drc_errors')} errors "
            f"(full deck, --no_density), LVS {'match' if l.get('lvs_match') else 'MISMATCH'}, "
            f"PEX {l.get('pex_devices')} devices, {l.get('pex_caps')} C ({_fmt(l.get('pex_total_cap_ff'))} fF), "
            f"{l.get('pex_res')} R. Bench form: {rep.get('form')}; run time {_fmt(rep.get('runtime_s'))} s.")


def chain_sheet(rep: dict) -> str:
    p = rep["params"]
    rows = [("gain_dc", "DC differential gain (V/V)"), ("gain_db", "DC gain (dB)"), ("bw_mhz", "-3 dB bandwidth (MHz)"),
            ("gain_f0", "gain at 300 MHz (V/V)"), ("phase_delay_f0_ps", "phase delay at 300 MHz (ps)"),
            ("delay_ps", "50 % delay, 10 mV step (ps)"), ("step_out_swing_mv", "output step for the 10 mV step (mV)"),
            ("quantizer_t_cq_ps", "quantizer clock-to-Q at 10 mV (ps)"), ("quantizer_view", "quantizer view used"),
            ("loop_delay_ns", "chain + clock-to-Q (ns) [loop_delay row]"),
            ("loop_delay_over_t", "chain + clock-to-Q + 50 ps DAC allocation (T)"),
            ("power_mw", "power incl. bias current (mW)"), ("out_cm_v", "output common mode (V)"),
            ("rout_ohm", "output resistance per side (ohm)")]
    return "\n".join([
        "# Comparator chain: datasheet (measured)", "",
        f"{p['n_stages']} PMOS-input differential stages: {p['n_stages'] - 1} with NMOS triode loads on a replica bias (W/L {p['tri_w_um']}/{p['tri_l_um']} um), the last with NMOS diode loads; "
        f"bias {p['ib_nom_ua']} uA into `ib`, input common mode {p['vin_cm_v']} V, {p['c_load_ff']} fF per output. "
        "Source: src/sorezo/cells/comparator_chain.py; benches src/sorezo/benches/comparator_chain_*.py.", "",
        _table(rep, rows), "", _layout(rep), "",
        "Delay split of the 1.4 T = 1166.7 ps excess loop delay: chain + quantizer clock-to-Q + 50 ps allocated "
        "to the DAC (the DAC cell exists now; its data-edge-to-output delay is not yet part of this row). Tolerance +-0.1 T from src/sorezo/loop/model.py "
        "sndr_vs_delay_error (see PORTING.md). Status and open issues: PORTING.md, 'Quantizer and comparator "
        "chain, fifth session'.", ""])


def quantizer_sheet(rep: dict) -> str:
    rows = [("smallest_resolved_mv", "smallest input resolved in T/2 (mV)"), ("t_cq_ps", "clock-to-Q at 10 mV (ps)"),
            ("t_cq_1mv_ps", "clock-to-Q at 1 mV (ps)"), ("tau_ps", "regeneration tau (ps)"),
            ("meta_vmin_mv", "V_min: input resolved at T/2 (tau fit) or largest failing input (bound) (mV)"), ("meta_p_error", "P(decision later than T/2)"),
            ("meta_p_is_lower_bound", "P is a lower bound (tau not fitted)"),
            ("kick_diff_peak_mv", "kickback, differential peak (mV)"), ("kick_cm_peak_mv", "kickback, common-mode peak (mV)"),
            ("power_mw", "power, vdd, 1.2 GHz (mW)"), ("clk_power_mw", "clock sources' power (mW)"),
            ("offset_mean_mv", "MC offset mean (mV)"), ("offset_sigma_mv", "MC offset sigma (mV)"),
            ("offset_max_abs_mv", "MC largest |offset| (mV)"),
            ("offset_out_of_range", "MC seeds outside +-60 mV")]
    tt = rep["views"].get("schematic", {}).get("tt", {})
    seeds = tt.get("mc_seeds", [])
    offs = tt.get("mc_offsets_mv", [])
    trips = ", ".join(_fmt(o, 3) for o in offs)
    n_in = sum(1 for o in offs if not (isinstance(o, float) and math.isnan(o)))
    return "\n".join([
        "# Quantizer: datasheet (measured)", "",
        "Double-tail latch comparator (NMOS integrating input stage, clkb-tailed latch), input hold capacitors, SR "
        "latch with driven pull-up and pull-down, output inverters (NRZ, rail to rail); hand-placed layout "
        "(src/sorezo/cells/quantizer_layout.py: two mirror-symmetric bands, local tracks, crossing partner nets "
        "between grounded shields). "
        "Source: src/sorezo/cells/quantizer.py; benches src/sorezo/benches/quantizer_*.py. 1.2 GHz, 20 ps clock "
        "edges, 20 fF on q and qb, input common mode 0.57 V (the chain's output) behind 2.5 kOhm per side "
        "(quantizer_flow.R_SRC_OHM, the chain's last stage). Resolve sweep: fixed sign pattern, every decision "
        "right and q/qb at the rails before the next clock edge; 'inf' = not even 10 mV resolved.", "",
        _table(rep, rows), "",
        f"Monte Carlo: schematic only, mos_tt_mismatch in the short form (tt/ss/ff in the long form), seeds "
        f"{seeds[0] if seeds else '-'}..{seeds[-1] if seeds else '-'} (setseed N; reset); offset = trip point of a "
        "rising staircase: a coarse one (4 mV steps, +-60 mV), then a fine one (0.5 mV steps short form, 0.1 mV "
        "long form) over +-5 mV around the coarse trip point. "
        f"Trip points at tt (mV, seed order): {trips or '-'}; {n_in} of {len(offs)} inside the range; sigma is over the seeds "
        "inside it. Where the latch does not decide within T/2 near the trip point "
        "the SR latch keeps the previous (low) decision, so a rising staircase trips late: these trip points "
        "include that lag (the positive mean) and are an upper bound of the offset spread, not the offset alone.",
        "", "Status and open issues: PORTING.md, 'Quantizer and comparator chain, fifth session' (and 'Fast cells "
        "after layout' for the earlier post-layout diagnosis).", "", _layout(rep), ""])


def main(build: Path = BUILD_DIR) -> list[Path]:
    out = []
    for cell, fn in (("comparator_chain", chain_sheet), ("quantizer", quantizer_sheet)):
        rp = Path(build) / cell / "report.json"
        if not rp.is_file():
            continue
        path = PROJECT_ROOT / "docs" / cell / "datasheet.md"
        write_atomic(path, fn(json.loads(rp.read_text())))
        out.append(path)
    return out


if __name__ == "__main__":
    print(main(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD_DIR))
