"""Layout of a cell made only of MIM capacitors (cap_cmim), drawn from the kit's raw layers.

Per capacitor (the kit's cap_cmim structure, our own drawing): the MIM dielectric (36/0) w x l, the
Metal5 bottom plate around it (Mim_c), a Vmim array inside it (Mim_d from its edge, TV1_a vias at the kit
device's 0.84 um via space) and the TopMetal1 top plate over the vias (TV1_d) with a bar to a TopVia1 on a
Metal5 island beside the plate. Every pin leaves at the bottom edge on Metal5 (the floorplan's channel
below): the bottom plate (MINUS, the driving node) through a Metal5 strap, the top plate (PLUS) through the
island's strap. Caps sit side by side, TM1_b (TopMetal1 space) and Mim_b apart. TopMetal1 is used inside
the cell: the floorplan keeps its own TopMetal1 (verticals, straps, fill) clear of this cell
(`TOPMETAL_CELLS` / `tm1_keepout`).

Rule values: kit/rules.py.
"""
from __future__ import annotations

from pathlib import Path


from ..errors import SorezoError
from ..kit.rules import R
from ..netlist import Circuit
from .assemble import LayoutResult
from .primitives import Shapes, nm, snap_up, write_cell_gds

VMIM_SPACE_UM = 0.84      # the kit device's Vmim space (cmim_code.py cont_dist)
PIN_W_UM = 1.0            # Metal5 straps / pins
STRIP_UM = 1.5            # pin strip under the plates (the straps' length)
ISLAND_GAP_UM = 0.5       # Metal5 island to the bottom plate (above Mn_e)


def _check(c: Circuit):
    for d in c.devices:
        if d.kind != "cmim":
            raise SorezoError(f"mim layout: {c.name}: device {d.name} is {d.kind}, only cmim is drawn here")
        if d.m != 1 or d.nf != 1:
            raise SorezoError(f"mim layout: {c.name}: device {d.name} must have m = nf = 1")
        if min(d.w_um, d.l_um) < R["Mim_a"] or d.w_um * d.l_um < R["Mim_f"] or d.w_um * d.l_um > R["Mim_g"]:
            raise SorezoError(f"mim layout: {c.name}: {d.name} {d.w_um} x {d.l_um} um outside the MIM rules")


def _cap(sh: Shapes, x: int, w: int, l: int, net_bot: str, net_top: str, pins: dict) -> int:
    """One capacitor with its bottom-plate Metal5 at x; returns the x right of its TopMetal1."""
    enc5 = nm(R["Mim_c"])
    y_cap = nm(STRIP_UM) + enc5
    mx0, my0, mx1, my1 = x + enc5, y_cap, x + enc5 + w, y_cap + l
    sh.box("MIM", mx0, my0, mx1, my1)
    sh.box("Metal5", x, my0 - enc5, mx1 + enc5, my1 + enc5)
    pw = nm(PIN_W_UM)
    sh.box("Metal5", x, 0, x + pw, my0 - enc5 + pw)           # bottom-plate strap to the bottom edge
    # Vmim array (centred), TopMetal1 plate over it
    va, vs, vd = nm(R["TV1_a"]), nm(VMIM_SPACE_UM), nm(R["Mim_d"])

    def grid(lo, hi):
        n = max(1, (hi - lo - 2 * vd + vs) // (va + vs))
        used = n * va + (n - 1) * vs
        s0 = lo + ((hi - lo - used) // 2) // 5 * 5
        return [s0 + i * (va + vs) for i in range(n)]
    xs, ys = grid(mx0, mx1), grid(my0, my1)
    for vx in xs:
        for vy in ys:
            sh.box("Vmim", vx, vy, vx + va, vy + va)
    e1 = nm(R["TV1_d"])
    t0, t1 = xs[0] - e1, xs[-1] + va + e1
    u0, u1 = ys[0] - e1, ys[-1] + va + e1
    tw = nm(R["TM1_a"])
    if t1 - t0 < tw:
        c = (t0 + t1) // 2
        t0, t1 = c - tw // 2, c - tw // 2 + tw
    if u1 - u0 < tw:
        c = (u0 + u1) // 2
        u0, u1 = c - tw // 2, c - tw // 2 + tw
    sh.box("TopMetal1", t0, u0, t1, u1)
    # island: Metal5 column right of the bottom plate, TopVia1 at the bar's height
    ix0 = mx1 + enc5 + nm(ISLAND_GAP_UM)
    ix1 = ix0 + pw
    vy0 = (u0 + u1) // 2 - nm(R["TV1_a"]) // 2
    bar0, bar1 = vy0 - e1, vy0 + va + e1
    if bar1 - bar0 < tw:
        c = (bar0 + bar1) // 2
        bar0, bar1 = c - tw // 2, c - tw // 2 + tw
    vx0 = (ix0 + ix1) // 2 - va // 2
    sh.box("TopVia1", vx0, vy0, vx0 + va, vy0 + va)
    bx1 = max(vx0 + va + e1, ix1)
    sh.box("TopMetal1", t0, bar0, bx1, bar1)
    sh.box("Metal5", ix0, 0, ix1, max(bar1, vy0 + va + nm(R["TV1_c"])))
    for net, x0_ in ((net_bot, x), (net_top, ix0)):
        sh.box("Metal5.pin", x0_, 0, x0_ + pw, nm(0.5))
        sh.text("Metal5.text", net, x0_ + pw // 2, nm(0.25))
        pins[net] = ("Metal5", (x0_ / 1000, 0.0, (x0_ + pw) / 1000, 0.5))
    return max(bx1, t1)


def draw_mim_cell(c: Circuit, gds_path: Path, top: str | None = None) -> LayoutResult:
    """Caps of `c` side by side (device order); device nets (plus = top plate, minus = bottom plate)."""
    _check(c)
    top = top or c.name
    sh = Shapes()
    pins: dict = {}
    x = 0
    gap = max(nm(R["TM1_b"]), nm(R["Mim_b"]), nm(R["Mn_e"]))
    for d in c.devices:
        plus, minus = d.nets
        x_end = _cap(sh, x, nm(d.w_um), nm(d.l_um), minus, plus, pins)
        x = snap_up(x_end + gap)
    missing = [p for p in c.pins if p not in pins]
    if missing:
        raise SorezoError(f"mim layout: {c.name}: pins {missing} are not device terminals")
    gds, bbox = write_cell_gds(sh, top, gds_path)
    return LayoutResult(gds, top, bbox, pins,
                        obstructions=("Metal5", "TopMetal1"))


def is_mim_cell(c: Circuit) -> bool:
    return bool(c.devices) and all(d.kind == "cmim" for d in c.devices)
