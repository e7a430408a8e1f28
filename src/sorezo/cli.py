"""sorezo command line: `python -m sorezo.cli run|generate|drc|lvs|pex|spec|hand`."""
from __future__ import annotations

import argparse
import sys

from . import BUILD_DIR
from .errors import SorezoError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="sorezo")
    ap.add_argument("command", choices=["run", "generate", "drc", "lvs", "pex", "spec", "table", "datasheet", "mc",
                                        "calibrate"])
    ap.add_argument("--cell", action="append",
                    help="cell name (default: every registered cell, then the behavioural loop); "
                         "'loop' runs only the behavioural loop (run/spec)")
    ap.add_argument("--long", action="store_true", help="long (sign-off) bench form")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--runs", type=int, default=8, help="Monte Carlo runs")
    ap.add_argument("--no-layout", action="store_true", help="schematic benches only (no DRC/LVS/PEX)")
    args = ap.parse_args(argv)
    try:
        from .cells import get, registry
        from .flow import cell_dir, generate, run_cell
        from .spec import evaluate, format_table, load_spec
        cells = args.cell or list(registry())
        run_loop_model = args.cell is None or "loop" in cells   # the behavioural loop is not a cell
        cells = [c for c in cells if c != "loop"]
        for c in cells:
            get(c)
        corners = args.corners.split(",")
        if args.command in ("run", "spec"):
            for c in cells:
                run_cell(c, corners, "long" if args.long else "short", do_layout=not args.no_layout)
            if "trim_f0" in cells and "trim_q" in cells:   # per-corner calibration through the trim DACs
                from .calibrate import run_calibration
                run_calibration(corners)
            from .datasheet import write_all_docs     # every cell's datasheet from this run's reports
            for path in write_all_docs():
                print(f"datasheet: {path}")
            if run_loop_model:   # after the cells: it reads their build/<cell>/report.json
                from .loop.report import run_loop
                run_loop(corners, "long" if args.long else "short")
        elif args.command == "generate":
            for c in cells:
                v = generate(c)
                print(f"{c}: {v.sim} {v.cdl} {v.gds} {v.lef}")
        elif args.command in ("drc", "lvs", "pex"):
            for c in cells:
                v = generate(c)
                d = cell_dir(c)
                if args.command == "drc":
                    from .flows.drc import run_drc
                    r = run_drc(v.gds, c, d / "drc", density=get(c).tile)
                    print(f"{c}: DRC {r.errors} errors {dict(r.by_rule)}")
                    if r.errors:
                        return 1
                elif args.command == "lvs":
                    from .flows.lvs import run_lvs
                    r = run_lvs(v.gds, c, v.cdl, d / "lvs")
                    print(f"{c}: LVS {'match' if r.match else 'MISMATCH'} {r.reasons}")
                    if not r.match:
                        return 1
                else:
                    from .flows.pex import run_pex
                    r = run_pex(v.gds, c, list(v.circuit.pins), d / "pex")
                    print(f"{c}: PEX {r.netlist}: {r.n_devices} devices, {r.n_caps} C, {r.n_res} R")
        elif args.command == "calibrate":
            from .calibrate import run_calibration
            rep = run_calibration(corners)
            caught = rep.get("planted_fault", {}).get("caught", True)
            print(f"calibration: {'all corners pass' if rep['all_pass'] else 'FAILED'}; planted fault "
                  f"{'caught' if caught else 'NOT CAUGHT'}; build/calibration/report.json")
            if not rep["all_pass"] or not caught:
                return 1
        elif args.command == "mc":
            from .calibrate import calibration_mc
            cm = calibration_mc(n_runs=args.runs)
            print(f"calibrated MC ({args.runs} seeds, tt): {cm['n_pass']}/{args.runs} converged, measurements "
                  f"mean {cm['iterations_mean']:.1f} max {cm['iterations_max']}, f0 {cm['f0_min_mhz']:.2f}.."
                  f"{cm['f0_max_mhz']:.2f} MHz (sigma {cm['f0_sigma_pct']:.2f} %), Q {cm['q_min']:.1f}..{cm['q_max']:.1f}; "
                  f"{cm['hist']}")
            from .mc import resonator_mc
            r = resonator_mc(n_runs=args.runs)
            print(f"resonator MC ({args.runs} seeds, tt, fixed bias): f0 mean {r['f0_mean_mhz']:.2f} MHz, "
                  f"sigma {r['f0_sigma_pct']:.2f} %, Q {r['q_min']:.1f}..{r['q_max']:.1f}, "
                  f"not damped {r['n_not_damped']}")
        elif args.command == "datasheet":
            from .datasheet import write_all_docs
            for path in write_all_docs():
                print(path)
        sp_corners, rows = load_spec()
        if args.command in ("run", "spec", "table"):
            print()
            print(format_table(sp_corners, evaluate(sp_corners, rows)))
        return 0
    except SorezoError as e:
        print(f"sorezo: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
