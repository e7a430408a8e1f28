"""Per-cell flow: generate views -> DRC -> LVS -> PEX -> benches (schematic and extracted) -> report.json.

Every step writes under build/<cell>/; views are written atomically, and parameters are validated
(dataclass __post_init__) before anything is written.
"""
from __future__ import annotations

import json
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from . import BUILD_DIR
from .cells import get
from .netlist import Circuit, lvs_netlist, sim_netlist, write_atomic


@dataclass
class Views:
    cell: str
    circuit: Circuit
    sim: Path
    cdl: Path
    gds: Path | None = None
    lef: Path | None = None
    bbox_um: tuple = ()


def cell_dir(cell: str, build: Path = BUILD_DIR) -> Path:
    return Path(build) / cell


def generate(cell: str, params=None, build: Path = BUILD_DIR, layout: bool = True, circuit: Circuit | None = None,
             gds_name: str | None = None) -> Views:
    """Write the simulation netlist, LVS netlist, GDS and LEF of a cell. `circuit` overrides the
    schematic used for the layout (planted faults draw a layout from a modified circuit)."""
    entry = get(cell)
    params = params if params is not None else entry.params_cls()
    if entry.views is not None:       # hierarchical cell (the modulator): its own view writer
        mv = entry.views(params, build, layout)
        return Views(cell, mv.circuit, mv.sim, mv.cdl, mv.gds, mv.lef,
                     tuple(mv.top.bbox_um) if mv.top is not None else ())
    sch = entry.build_circuit(params)
    d = cell_dir(cell, build)
    sim = d / f"{cell}.spice"
    cdl = d / f"{cell}.cdl"
    write_atomic(sim, sim_netlist(sch))
    write_atomic(cdl, lvs_netlist(sch))
    v = Views(cell, sch, sim, cdl)
    if layout:
        from .layout import layout_circuit
        from .layout.lef import write_lef
        lay = circuit or sch
        gds = d / (gds_name or f"{cell}.gds")
        # a cell module may draw its own layout (draw_layout(circuit, gds, top, params)); else the
        # generic assembler
        import importlib
        custom = getattr(importlib.import_module(entry.build_circuit.__module__), "draw_layout", None)
        res = custom(lay, gds, cell, params) if custom else layout_circuit(lay, gds, top=cell)
        v.gds = gds
        v.bbox_um = tuple(res.bbox_um)
        if circuit is None:
            v.lef = d / f"{cell}.lef"
            size, pins, obs = lef_data(res, sch)
            write_lef(v.lef, cell, size, pins, obs)
    return v


def pin_direction(pin: str) -> tuple[str, str]:
    """(LEF DIRECTION, USE) of a pin from its name."""
    if pin == "vdd":
        return "INOUT", "POWER"
    if pin == "vss":
        return "INOUT", "GROUND"
    if pin.startswith("out") or pin in ("q", "qb", "dirp", "dirn", "iout"):   # iout: trim DAC current output
        return "OUTPUT", "SIGNAL"
    return "INPUT", "SIGNAL"


def lef_data(res, circuit: Circuit):
    """LEF size, pins and obstructions from a LayoutResult, moved so the cell's lower-left is the origin."""
    x0, y0, x1, y1 = res.bbox_um
    pins = {}
    for name in circuit.pins:
        layer, (a, b, c, e) = res.pins[name]
        pins[name] = (*pin_direction(name), layer, [(a - x0, b - y0, c - x0, e - y0)])
    obs = {layer: [(0.0, 0.0, x1 - x0, y1 - y0)] for layer in res.obstructions}
    return (x1 - x0, y1 - y0), pins, obs


def _log(msg: str):
    print(msg, flush=True)


def run_cell(cell: str, corners=("tt", "ss", "ff"), form: str = "short", build: Path = BUILD_DIR,
             do_layout: bool = True, log=_log, extracted_corners=None) -> dict:
    """The whole chain for one cell; returns and writes build/<cell>/report.json.
    extracted_corners: corners benched on the extracted netlist (default: all of `corners`)."""
    from .flows.drc import run_drc
    from .flows.lvs import run_lvs
    from .flows.pex import run_pex

    t0 = time.time()
    entry = get(cell)
    if entry.flow is not None:        # the modulator: its own chain (benches/modulator_flow.py)
        return entry.flow(corners, form, build, log)
    params = entry.params_cls()
    import importlib
    module = importlib.import_module(f"sorezo.cells.{cell}")
    log(f"[{cell}] generate views")
    v = generate(cell, params, build, layout=do_layout)
    d = cell_dir(cell, build)
    report = {"cell": cell, "form": form, "has_layout": do_layout, "params": asdict(params),
              "views": {}, "layout": {}, "files": {"sim": str(v.sim), "cdl": str(v.cdl)}}
    views = {"schematic": v.sim}
    if do_layout:
        log(f"[{cell}] DRC (full deck, --no_density)")
        drc = run_drc(v.gds, cell, d / "drc")
        log(f"[{cell}] DRC: {drc.errors} errors {dict(drc.by_rule) if drc.errors else ''}")
        log(f"[{cell}] LVS")
        lvs = run_lvs(v.gds, cell, v.cdl, d / "lvs")
        log(f"[{cell}] LVS: {'match' if lvs.match else 'MISMATCH'} {'; '.join(lvs.reasons[:5])}")
        log(f"[{cell}] PEX (Magic, RC)")
        pex = run_pex(v.gds, cell, list(v.circuit.pins), d / "pex", rc=True)
        log(f"[{cell}] PEX: {pex.n_devices} devices, {pex.n_caps} C ({pex.total_cap_f * 1e15:.1f} fF), {pex.n_res} R")
        w, h = v.bbox_um[2] - v.bbox_um[0], v.bbox_um[3] - v.bbox_um[1]
        report["layout"] = {"drc_errors": drc.errors, "drc_by_rule": dict(drc.by_rule), "lvs_match": lvs.match,
                            "lvs_reasons": lvs.reasons, "width_um": w, "height_um": h, "area_mm2": w * h * 1e-6,
                            "pex_devices": pex.n_devices, "pex_caps": pex.n_caps,
                            "pex_total_cap_ff": pex.total_cap_f * 1e15, "pex_res": pex.n_res}
        report["files"].update({"gds": str(v.gds), "lef": str(v.lef), "pex": str(pex.netlist)})
        views["extracted"] = pex.netlist
    log(f"[{cell}] benches: views {list(views)}, corners {list(corners)}, {form} form")
    plan = {"schematic": list(corners)}
    if "extracted" in views:
        plan["extracted"] = list(corners if extracted_corners is None else extracted_corners)
    report["views"] = entry.run_benches(v.circuit, params, module, views, d / "bench", plan, form, log)
    report["runtime_s"] = time.time() - t0
    write_atomic(d / "report.json", json.dumps(report, indent=1, default=_json_default))
    log(f"[{cell}] report: {d / 'report.json'} ({report['runtime_s']:.0f} s)")
    return report


def _json_default(o):
    if isinstance(o, Path):
        return str(o)
    if isinstance(o, float):
        return o
    raise TypeError(f"not JSON serialisable: {type(o)}")
