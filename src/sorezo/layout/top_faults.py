"""Planted faults on the modulator's top level (tests/test_modulator.py): each is drawn into a copy of
the good tile's GDS (top-cell routing) or into one leaf cell's layout, so the named check must fail it
while the good tile passes the same check.

  short_pair     a Metal4 bridge across the two tracks of a differential pair (LVS: nets merged);
  open_track     a 1 um gap cut in a net's Metal4 track between its pins (LVS: net split);
  spacing_cut    a Metal4 box drawn below the Metal4 space rule from a track (DRC: M4.b);
  mis-sized device: see `missized_leaf` (a leaf drawn from a circuit with one device's width changed).
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import klayout.db as db

from ..errors import SorezoError
from ..kit.layers import LAYERS
from ..kit.rules import R
from ..netlist import Circuit
from .primitives import nm


def _edit(gds: Path, out: Path, top: str, fn) -> Path:
    ly = db.Layout()
    ly.read(str(gds))
    tc = ly.cell(top)
    if tc is None:
        raise SorezoError(f"fault: no cell {top} in {gds}")
    fn(ly, tc)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _find_pair(spans: dict, prefer: tuple[str, str] | None = None):
    for ch, nets in spans.items():
        if prefer and prefer[0] in nets and prefer[1] in nets:
            return ch, prefer
    for ch, nets in spans.items():
        for n in nets:
            if n.endswith("p") and n[:-1] + "n" in nets:
                return ch, (n, n[:-1] + "n")
    raise SorezoError("fault: no differential pair track found")


def short_pair(gds: Path, out: Path, top, top_layout, pair=("ep", "en")) -> tuple[Path, tuple]:
    ch, (a, b) = _find_pair(top_layout.spans, pair)
    la, ha, ya = top_layout.spans[ch][a]
    lb, hb, yb = top_layout.spans[ch][b]
    x = max(la, lb) + 1.0
    w = top_layout.track_w_um

    def fn(ly, tc):
        li = ly.layer(*LAYERS["Metal4"])
        tc.shapes(li).insert(db.Box(nm(x), nm(min(ya, yb) - w / 2), nm(x + 0.5), nm(max(ya, yb) + w / 2)))
    return _edit(gds, out, top, fn), (a, b)


def _track(top_layout, net: str) -> tuple[float, float, float]:
    """(x low, x high, y) in um of the channel track of a net."""
    for nets in top_layout.spans.values():
        if net in nets:
            return nets[net]
    raise SorezoError(f"fault: no track of net {net}")


def open_track(gds: Path, out: Path, top, top_layout, net="ep") -> tuple[Path, str]:
    """A 1 um gap in the net's Metal4 track half-way between two of its connection points (pins, its
    TopMetal1 vertical), so the cut separates them (the track may run on past them beside its partner)."""
    lo, hi, y = _track(top_layout, net)
    xm = (lo + hi) / 2
    for ch, nets in getattr(top_layout, "conn_x", {}).items():
        if net in nets and len(nets[net]) >= 2 and top_layout.spans.get(ch, {}).get(net, (0, 0, None))[2] == y:
            xs = nets[net]
            i = max(range(len(xs) - 1), key=lambda k: xs[k + 1] - xs[k])
            xm = (xs[i] + xs[i + 1]) / 2
            break
    w = top_layout.track_w_um

    def fn(ly, tc):
        li = ly.layer(*LAYERS["Metal4"])
        reg = db.Region(tc.shapes(li))
        cut = db.Region(db.Box(nm(xm - 0.5), nm(y - w), nm(xm + 0.5), nm(y + w)))
        tc.shapes(li).clear()
        tc.shapes(li).insert(reg - cut)
    return _edit(gds, out, top, fn), net


def spacing_cut(gds: Path, out: Path, top, top_layout, net="ep") -> tuple[Path, float]:
    """A 2 um Metal4 stub parallel to the net's track, Mn_b / 2 above it (below the M4.b space rule)
    and clear of the next track."""
    lo, hi, y = _track(top_layout, net)
    w = top_layout.track_w_um
    gap = round(R["Mn_b"] / 2, 3)
    x = (lo + hi) / 2

    def fn(ly, tc):
        li = ly.layer(*LAYERS["Metal4"])
        y0 = y + w / 2 + gap
        tc.shapes(li).insert(db.Box(nm(x), nm(y0), nm(x + 2.0), nm(y0 + 0.2)))
    return _edit(gds, out, top, fn), gap


def routing_only(gds: Path, out: Path, top: str) -> Path:
    """The top cell's own shapes (routing, rails, diodes, guard ring) without the leaf instances: the
    leaf cells are signed off on their own, so a top-level routing fault is checked on this quickly."""
    def fn(ly, tc):
        for inst in list(tc.each_inst()):
            inst.delete()
        for c in [c.cell_index() for c in ly.each_cell() if c.cell_index() != tc.cell_index()]:
            if ly.is_valid_cell_index(c):
                ly.delete_cell(c)
    return _edit(gds, out, top, fn)


def missized_leaf(c: Circuit, device: str, factor: float) -> Circuit:
    """The same circuit with one device's finger width scaled (drawn into the layout only)."""
    devs = []
    hit = False
    for d in c.devices:
        if d.name == device:
            devs.append(replace(d, w_um=round(d.w_um * factor, 2)))
            hit = True
        else:
            devs.append(d)
    if not hit:
        raise SorezoError(f"fault: no device {device} in {c.name}")
    return Circuit(c.name, c.pins, tuple(devs), c.subckts)


def clip(gds: Path, out: Path, top: str, box_um: tuple[float, float, float, float]) -> Path:
    """A flat copy of the shapes of `top` that touch the window box_um, each kept whole (a shape cut at the
    window edge would make false width / enclosure errors): a cheap DRC of a local top-level fault. The
    window should lie in a routing channel."""
    win = db.Box(*(nm(v) for v in box_um))
    inner = win.enlarged(-nm(3.0), -nm(3.0))

    def fn(ly, tc):
        tc.flatten(-1, True)
        act_li, psd_li, cnt_li = (ly.find_layer(*LAYERS[n]) for n in ("Activ", "pSD", "Cont"))
        psd = db.Region(tc.shapes(psd_li)) if psd_li is not None else db.Region()
        kept_act = db.Region()
        for li in ly.layer_indexes():
            if li == cnt_li:
                continue
            shapes = tc.shapes(li)
            keep = []
            for sh in shapes.each():
                if sh.is_text() or not sh.bbox().touches(win):
                    continue
                poly = sh.polygon
                if li in (act_li, psd_li):
                    # substrate ties (p+) kept inside the window, N+ antenna diodes only well inside it, so
                    # no diode loses the tie beside it (latch-up rule LU.b)
                    is_tie = li == psd_li or not db.Region(poly).interacting(psd).is_empty()
                    if not (poly.bbox().inside(win) if is_tie else poly.bbox().inside(inner)):
                        continue
                    if li == act_li:
                        kept_act.insert(poly)
                keep.append(poly)
            shapes.clear()
            for poly in keep:
                shapes.insert(poly)
        if cnt_li is not None:
            cont = db.Region(tc.shapes(cnt_li)).inside(kept_act)
            tc.shapes(cnt_li).clear()
            tc.shapes(cnt_li).insert(cont)
        for c in [c.cell_index() for c in ly.each_cell() if c.cell_index() != tc.cell_index()]:
            if ly.is_valid_cell_index(c):
                ly.delete_cell(c)
    return _edit(gds, out, top, fn)


def merged_labels(gds: Path, top: str) -> list[str]:
    """Connectivity of the top cell's own routing (leaf instances removed): the names of extracted nets that
    carry more than one label (e.g. 'vdd,vss'), i.e. shorts drawn by the floorplan itself. Cheap (KLayout
    LayoutToNetlist on Cont..TopMetal2, Activ for the diodes); the full LVS covers the cells too."""
    from ..layout.floorplan import TOP
    lmap = {**LAYERS, **TOP}
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
             "TopMetal1", "TopVia2", "TopMetal2"]
    ly = db.Layout()
    ly.read(str(gds))
    tc = ly.cell(top)
    for inst in list(tc.each_inst()):
        inst.delete()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, tc, []))
    reg = {n: l2n.make_layer(ly.layer(*lmap[n]), n) for n in order}
    act = l2n.make_layer(ly.layer(*lmap["Activ"]), "Activ")
    cont = l2n.make_layer(ly.layer(*lmap["Cont"]), "Cont")
    for r in list(reg.values()) + [act, cont]:
        l2n.connect(r)
    for a, b in zip(order, order[1:]):
        l2n.connect(reg[a], reg[b])
    l2n.connect(act, cont)
    l2n.connect(cont, reg["Metal1"])
    for n in ("Metal4", "Metal5", "TopMetal1"):
        l2n.connect(reg[n], l2n.make_text_layer(ly.layer(*lmap[n + ".text"]), n + "_text"))
    l2n.extract_netlist()
    c = l2n.netlist().circuit_by_name(top)
    return sorted(n.name for n in c.each_net() if n.name and "," in n.name)
