"""Top-level floorplan of the modulator: our cells' own GDS placed as instances (hierarchy kept).

Structure (bottom to top): channel 0, row 0, channel 1, row 1, ... Every cell sits with its pins (Metal5
at the bottom end of its risers, see layout/assemble.py) facing the routing channel right below its row.
  * Signal nets: one Metal4 track per net per channel, spanning the net's pins; each pin drops on Metal5
    straight down to its track (Via4). Both halves of a differential pair (nets <x>p / <x>n) get the same
    span on adjacent tracks (symmetric differential routing: equal lengths, side by side).
  * Nets in more than one channel: a Metal5 vertical in the spine left of the rows, Via4 onto the net's
    track in every channel it uses. Top-level pins: the net's track runs to the left edge, with a Metal4
    pin shape and label there.
  * Supplies: a TopMetal1 vss rail and vdd rail along every channel; the cells' vdd / vss pins drop on
    Metal5 onto them (TopVia1). TopMetal2 straps across all rows join the rails of all channels (TopVia2);
    the vdd / vss pins are TopMetal1 shapes at the left end of the lowest channel's rails.
  * Decoupling: instances of a MOS-capacitor cell (cells/modulator.py, drawn by the assembler from raw
    layers) fill the rows' spare length; they are in the schematic too.
  * Guard ring: a p+ substrate tie ring (Activ/pSD/Cont/Metal1) around the clocked cells (quantizer and
    DAC), tied to the vss rail through a Metal1..Metal5 stack and a Metal5 drop.
  * Fill (`draw_fill`): Activ / GatPoly / Metal1..5 / TopMetal1..2 filler shapes (datatype 22) drawn by
    us on a grid wherever the tile is free by the fill rules' distances.
Rule values: kit/rules.py for the layers it lists, the kit's rule json for the top metals and fill.
"""
from __future__ import annotations

import json
import os
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ..errors import SorezoError
from ..kit.layers import LAYERS
from ..kit.rules import R, json_path
from .primitives import VIA, VIA_PAD, nm, snap, tap_ring, via_stack, Shapes

# top-metal layers (kit sg13g2.lyp: TopVia1 125/0, TopMetal1 126/0, TopVia2 133/0, TopMetal2 134/0,
# pin datatype 2, text 25, filler 22)
TOP = {"TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
       "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25), "TopMetal2.pin": (134, 2),
       "TopMetal2.text": (134, 25)}
FILL_DT = 22
SUPPLIES = ("vdd", "vss")


@lru_cache(maxsize=1)
def kit_rules() -> dict:
    return json.loads(json_path().read_text())["drc_rules"]


def rule(name: str) -> float:
    r = kit_rules()
    if name not in r:
        raise SorezoError(f"floorplan: rule {name} not in the kit's rule json")
    return float(r[name])


@dataclass(frozen=True)
class FloorplanParams:
    # rows bottom to top: instance names (decap instances are added where there is room)
    # rows bottom to top as instance names; () = automatic: shelf packing of `order` to a near-square tile
    rows: tuple = ()
    order: tuple = ("TQ1", "TQ2", "TQ3", "TF01", "TF02", "TF03", "TFS", "BIAS",
                    "SUB", "R1", "R2", "R3", "ADD", "CHAIN", "Q", "DAC")
    fill_factor: float = 1.35         # tile area / cell area assumed for the automatic row width
    cell_gap_um: float = 4.0          # between cells in a row
    track_w_um: float = 0.4           # Metal4 channel track
    track_sp_um: float = 0.5
    track_gap_um: float = 2.0         # end-to-end gap of two nets sharing a track
    pin_gap_um: float = 2.0           # cell bottom to the first track / rail
    spine_pitch_um: float = 1.4       # Metal5 spine verticals (0.6 wide)
    spine_w_um: float = 0.6
    rail_w_um: float = 12.0           # TopMetal1 supply rails per channel
    strap_w_um: float = 12.0          # TopMetal2 straps
    strap_pitch_um: float = 160.0
    ring_margin_um: float = 3.0       # guard ring to the enclosed cells
    ring_cells: tuple = ("Q", "DAC")
    edge_um: float = 4.0              # margin left of the pins / around the tile

    def __post_init__(self):
        for k in ("cell_gap_um", "track_w_um", "track_sp_um", "track_gap_um", "pin_gap_um", "spine_pitch_um",
                  "spine_w_um", "rail_w_um", "strap_w_um", "strap_pitch_um", "ring_margin_um", "edge_um"):
            v = getattr(self, k)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
                raise SorezoError(f"FloorplanParams.{k}={v!r} must be a positive number")
        if self.track_w_um < R["Mn_a"] or self.track_sp_um < R["Mn_e"]:
            raise SorezoError("FloorplanParams: track width/space below the Metal4 rules")
        if self.spine_pitch_um - self.spine_w_um < R["Mn_e"]:
            raise SorezoError("FloorplanParams: spine space below the Metal5 rule")
        if self.rail_w_um < rule("TM1_a") or self.strap_w_um < rule("TM2_a"):
            raise SorezoError("FloorplanParams: rail/strap below the top-metal width rules")
        names = [n for r in self.rows for n in r]
        if len(set(names)) != len(names):
            raise SorezoError("FloorplanParams.rows: an instance is placed twice")


@dataclass
class TopLayout:
    gds: Path
    top: str
    bbox_um: tuple
    pins: dict                       # net -> (layer, rect um)
    placements: dict                 # instance -> (x, y) um of the cell's lower-left bbox corner
    cell_gds: dict                   # cell -> leaf GDS path
    tracks: dict = field(default_factory=dict)   # channel -> {net: y um}
    spine: dict = field(default_factory=dict)    # net -> x um
    ring_um: tuple = ()
    fill_area_um2: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)    # channel -> {net: (x_lo, x_hi, y) um} of its Metal4 track
    track_w_um: float = 0.0
    channels_um: list = field(default_factory=list)   # (y0, y1) of each routing channel body
    density: dict = field(default_factory=dict)


def _layer(ly: db.Layout, name: str) -> int:
    if name in LAYERS:
        return ly.layer(*LAYERS[name])
    if name in TOP:
        return ly.layer(*TOP[name])
    raise SorezoError(f"floorplan: unknown layer {name}")


class Top:
    """Shapes of the top cell (dbu), written into the layout at the end."""

    def __init__(self):
        self.sh = Shapes()
        self.top: dict[str, db.Region] = {}
        self.texts: list[tuple[str, str, int, int]] = []

    def box(self, layer, x0, y0, x1, y1):
        if layer in TOP:
            x0, x1 = sorted((int(x0), int(x1)))
            y0, y1 = sorted((int(y0), int(y1)))
            self.top.setdefault(layer, db.Region()).insert(db.Box(x0, y0, x1, y1))
        else:
            self.sh.box(layer, x0, y0, x1, y1)

    def text(self, layer, s, x, y):
        self.texts.append((layer, s, int(x), int(y)))

    def write(self, ly: db.Layout, cell: db.Cell):
        self.sh.write(ly, cell)
        for k, v in self.top.items():
            cell.shapes(_layer(ly, k)).insert(v.merged())
        for (l, s, x, y) in self.texts:
            cell.shapes(_layer(ly, l)).insert(db.Text(s, db.Trans(x, y)))


def leaf_layouts(h, out_dir: Path) -> dict:
    """Lay out every leaf cell of the HierCircuit with the generic assembler (re-generated each run)."""
    from .assemble import layout_circuit
    res = {}
    for name, c in h.cells.items():
        res[name] = layout_circuit(c, Path(out_dir) / f"{name}.gds", top=name)
    return res


def _pair_key(net: str) -> str | None:
    if net.endswith("p") or net.endswith("n"):
        return net[:-1]
    return None


def _assign_tracks(items: list[tuple[tuple[str, ...], int, int]], gap: int) -> dict[str, int]:
    """items: (nets, lo, hi); a pair of nets takes two adjacent tracks. Greedy left-edge."""
    ends: list[int] = []
    slot: dict[str, int] = {}
    for nets, lo, hi in sorted(items, key=lambda t: (t[1], -t[2])):
        k = len(nets)
        i = 0
        while True:
            while len(ends) < i + k:
                ends.append(-10 ** 15)
            if all(ends[j] + gap <= lo for j in range(i, i + k)):
                break
            i += 1
        for j, n in enumerate(nets):
            ends[i + j] = hi
            slot[n] = i + j
    return slot


def build_top(h, fp: FloorplanParams, out_dir: Path, top: str = "modulator", leaves: dict | None = None,
              fill: bool = True) -> TopLayout:
    """Place, route and write build/<...>/modulator.gds (atomically). Returns pins and placements."""
    out_dir = Path(out_dir)
    leaves = leaves if leaves is not None else leaf_layouts(h, out_dir / "cells")
    inst = {i.name: i for i in h.instances}
    gap = nm(fp.cell_gap_um)
    ring_w = nm(R["Cnt_a"]) + 2 * nm(R["Cnt_c"])
    ring_extra = nm(fp.ring_margin_um) + ring_w + nm(fp.ring_margin_um)

    def size(n):
        b = leaves[inst[n].cell].bbox_um
        return nm(b[2] - b[0]), nm(b[3] - b[1])

    placed_rows = [list(r) for r in fp.rows] if fp.rows else _auto_rows(
        [n for n in fp.order if n in inst], size, gap, ring_extra, fp)
    listed = {n for r in placed_rows for n in r}
    missing = [n for n in inst if n not in listed and h.cells[inst[n].cell].name != "modulator_decap"]
    if missing:
        raise SorezoError(f"floorplan: instances not in any row: {missing}")
    unknown = [n for n in listed if n not in inst]
    if unknown:
        raise SorezoError(f"floorplan: rows name unknown instances {unknown}")
    decaps = [n for n in inst if n not in listed]

    def row_width(r):
        w = sum(size(n)[0] for n in r) + gap * max(len(r) - 1, 0)
        if any(n in fp.ring_cells for n in r):
            w += 2 * ring_extra
        return w

    # decaps into the rows with the most spare length (the widest row sets the tile width)
    for d in decaps:
        wmax = max(row_width(r) for r in placed_rows)
        spare = [(wmax - row_width(r), -i) for i, r in enumerate(placed_rows)]
        s, i = max(spare)
        placed_rows[-i].append(d)
    # spine: nets used in more than one channel (a channel per row)
    pin_nets: list[dict[str, list]] = []      # per row: net -> [(inst, pin)]
    for r in placed_rows:
        m: dict[str, list] = {}
        for n in r:
            c = h.cells[inst[n].cell]
            for pin, net in zip(c.pins, inst[n].nets):
                m.setdefault(net, []).append((n, pin))
        pin_nets.append(m)
    multi = sorted({net for m in pin_nets for net in m if net not in SUPPLIES
                    and sum(net in mm for mm in pin_nets) > 1})
    # top pins (signal): in the first channel where the net appears
    tpins = [p for p in h.pins if p not in SUPPLIES]
    spine_x0 = nm(fp.edge_um) + nm(2.0)
    sp = nm(fp.spine_pitch_um)
    # spine order: differential partners adjacent
    order = sorted(multi, key=lambda n: (_pair_key(n) or n, n))
    spine = {net: spine_x0 + i * sp for i, net in enumerate(order)}
    x_cells = spine_x0 + len(order) * sp + nm(4.0)
    # x placement
    place_x: dict[str, int] = {}
    for r in placed_rows:
        x = x_cells
        rin = [m for m in r if m in fp.ring_cells]
        if rin and r[r.index(rin[0]): r.index(rin[0]) + len(rin)] != rin:
            raise SorezoError(f"floorplan: ring cells {rin} must be adjacent in their row")
        for n in r:
            if rin and n == rin[0]:
                x += ring_extra
            place_x[n] = x
            x += size(n)[0] + gap
            if rin and n == rin[-1]:
                x += ring_extra
    # channel tracks per row (x only); y later
    tw, tsp, tgap = nm(fp.track_w_um), nm(fp.track_sp_um), nm(fp.track_gap_um)
    pitch = tw + tsp
    chans = []
    for ri, r in enumerate(placed_rows):
        xs: dict[str, list[int]] = {}
        for n in r:
            lr = leaves[inst[n].cell]
            b = lr.bbox_um
            for pin, net in zip(h.cells[inst[n].cell].pins, inst[n].nets):
                if net in SUPPLIES:
                    continue
                layer, (a, _, c, _) = lr.pins[pin]
                xc = place_x[n] + nm((a + c) / 2 - b[0])
                xs.setdefault(net, []).append(xc)
        first_here = [net for net in xs if net in tpins and
                      all(net not in pin_nets[k] for k in range(ri))]
        items = []
        done = set()
        for net in sorted(xs):
            if net in done:
                continue
            span = list(xs[net])
            if net in spine:
                span.append(spine[net])
            if net in first_here:
                span.append(0)
            pk = _pair_key(net)
            partner = None
            if pk is not None:
                other = pk + ("n" if net.endswith("p") else "p")
                if other in xs and other not in done:
                    partner = other
            nets = (net,)
            if partner:
                span2 = list(xs[partner]) + ([spine[partner]] if partner in spine else []) + \
                        ([0] if partner in first_here else [])
                span += span2
                nets = tuple(sorted((net, partner), key=lambda s: s[-1] == "n"))   # p then n
            done |= set(nets)
            items.append((nets, min(span) - VIA_PAD, max(span) + VIA_PAD))
        slot = _assign_tracks(items, tgap)
        chans.append({"xs": xs, "slot": slot, "n": (max(slot.values()) + 1) if slot else 0,
                      "first": first_here})
    # y placement: channel = pin gap + tracks + rails region; rails are TopMetal1 over the tracks
    rail_w, tm1_sp = nm(fp.rail_w_um), nm(rule("TM1_b"))
    pgap = nm(fp.pin_gap_um)
    y = nm(fp.edge_um)
    ch_geo = []
    place_y: dict[str, int] = {}
    for ri, r in enumerate(placed_rows):
        n_tr = chans[ri]["n"]
        tracks_h = n_tr * pitch
        rails_h = 2 * rail_w + tm1_sp
        body = max(tracks_h, rails_h)
        y0 = y
        ch_geo.append({"y0": y0, "y1": y0 + body, "track_y0": y0 + (body - tracks_h) // 2 + tw // 2,
                       "vss": (y0, y0 + rail_w), "vdd": (y0 + rail_w + tm1_sp, y0 + 2 * rail_w + tm1_sp)})
        y = y0 + body + pgap
        ring_here = any(n in fp.ring_cells for n in r)
        if ring_here:
            y += ring_extra
        hmax = 0
        for n in r:
            place_y[n] = y
            hmax = max(hmax, size(n)[1])
        y += hmax + (ring_extra if ring_here else 0) + pgap
    y_top = y + nm(fp.edge_um)
    x_right = max(place_x[r[-1]] + size(r[-1])[0] for r in placed_rows if r)
    if any(any(n in fp.ring_cells for n in r) for r in placed_rows):
        x_right = max(x_right, max(place_x[n] + size(n)[0] for n in fp.ring_cells if n in place_x) + ring_extra)
    x_right += nm(fp.edge_um)

    T = Top()
    need_diode = set(gate_only_nets(h))
    diodes: dict[str, tuple[int, int]] = {}
    pins_out: dict[str, tuple] = {}
    tracks_um: dict[int, dict[str, float]] = {}
    spans_um: dict[int, dict[str, tuple]] = {}
    hv = VIA // 2
    # tracks, drops, spine taps
    for ri, r in enumerate(placed_rows):
        ch, g = chans[ri], ch_geo[ri]
        ty = {net: g["track_y0"] + s * pitch for net, s in ch["slot"].items()}
        tracks_um[ri] = {k: v / 1000 for k, v in ty.items()}
        spans: dict[str, list[int]] = {}
        for net, xs in ch["xs"].items():
            pts = list(xs) + ([spine[net]] if net in spine else []) + ([0] if net in ch["first"] else [])
            spans[net] = pts
        # pair partners share the span
        for net in list(spans):
            pk = _pair_key(net)
            if pk is None:
                continue
            other = pk + ("n" if net.endswith("p") else "p")
            if other in spans and abs(ch["slot"][net] - ch["slot"][other]) == 1:
                lo = min(spans[net] + spans[other])
                hi = max(spans[net] + spans[other])
                spans[net] = spans[net] + [lo, hi]
        for net, pts in spans.items():
            lo, hi = min(pts) - VIA_PAD // 2, max(pts) + VIA_PAD // 2
            if hi - lo < nm(1.0):
                hi = lo + nm(1.0)
            if net in ch["first"]:
                lo = 0
            yc = ty[net]
            T.box("Metal4", lo, yc - tw // 2, hi, yc + tw // 2)
            spans_um.setdefault(ri, {})[net] = (lo / 1000, hi / 1000, yc / 1000)
            if net in ch["first"]:
                T.box("Metal4.pin", 0, yc - tw // 2, nm(1.0), yc + tw // 2)
                T.text("Metal4.text", net, nm(0.5), yc)
                pins_out[net] = ("Metal4", (0.0, (yc - tw // 2) / 1000, 1.0, (yc + tw // 2) / 1000))
            if net in spine:
                x = spine[net]
                T.box("Via4", x - hv, yc - hv, x + hv, yc + hv)
                T.box("Metal5", x - VIA_PAD // 2, yc - VIA_PAD // 2, x + VIA_PAD // 2, yc + VIA_PAD // 2)
        # drops: Metal5 from the pin (cell bottom) to the track / rail
        for n in r:
            lr = leaves[inst[n].cell]
            b = lr.bbox_um
            ox, oy = place_x[n], place_y[n]
            for pin, net in zip(h.cells[inst[n].cell].pins, inst[n].nets):
                layer, (a, pb, c, _) = lr.pins[pin]
                x0, x1 = ox + nm(a - b[0]), ox + nm(c - b[0])
                ytop = oy + nm(pb - b[1]) + nm(0.5)
                if net in SUPPLIES:
                    r0, r1 = g[net]
                    T.box("Metal5", x0, r0, x1, ytop)
                    _topvia1_array(T, x0, r0, x1, r1)
                else:
                    yc = ty[net]
                    T.box("Metal5", x0, yc - VIA_PAD // 2, x1, ytop)
                    xc = snap((x0 + x1) // 2)
                    T.box("Via4", xc - hv, yc - hv, xc + hv, yc + hv)
                    T.box("Metal4", xc - VIA_PAD // 2, yc - tw // 2, xc + VIA_PAD // 2, yc + tw // 2)
                    if net in need_diode and net not in diodes:
                        _antenna_diode(T, xc, yc)
                        diodes[net] = (xc, yc)
    # spine verticals
    for net, x in spine.items():
        ys = [ch_geo[ri]["track_y0"] + chans[ri]["slot"][net] * pitch for ri in range(len(placed_rows))
              if net in chans[ri]["slot"]]
        w = nm(fp.spine_w_um)
        T.box("Metal5", x - w // 2, min(ys) - VIA_PAD // 2, x + w // 2, max(ys) + VIA_PAD // 2)
    # supply rails (TopMetal1) per channel, full width; TopMetal2 straps join them
    x_rail0 = 0
    for g in ch_geo:
        for net in SUPPLIES:
            r0, r1 = g[net]
            T.box("TopMetal1", x_rail0, r0, x_right, r1)
    sw = nm(fp.strap_w_um)
    xs_strap = list(range(x_cells, x_right - sw, nm(fp.strap_pitch_um)))
    y_lo = ch_geo[0]["vss"][0]
    y_hi = ch_geo[-1]["vdd"][1]
    for k, xs0 in enumerate(xs_strap):
        for net, off in (("vss", 0), ("vdd", sw + nm(rule("TM2_bR")) + nm(4.0))):
            x0 = xs0 + off
            if x0 + sw > x_right:
                continue
            T.box("TopMetal2", x0, y_lo, x0 + sw, y_hi)
            for g in ch_geo:
                r0, r1 = g[net]
                _topvia2_array(T, x0, r0, x0 + sw, r1)
    g0 = ch_geo[0]
    for net in SUPPLIES:
        r0, r1 = g0[net]
        T.box("TopMetal1.pin", 0, r0, nm(2.0), r1)
        T.text("TopMetal1.text", net, nm(1.0), (r0 + r1) // 2)
        pins_out[net] = ("TopMetal1", (0.0, r0 / 1000, 2.0, r1 / 1000))
    # guard ring around the clocked cells
    ring_um = ()
    rc = [n for n in fp.ring_cells if n in place_x]
    if rc:
        m = nm(fp.ring_margin_um)
        bx0 = min(place_x[n] for n in rc) - m
        bx1 = max(place_x[n] + size(n)[0] for n in rc) + m
        by0 = min(place_y[n] for n in rc) - m
        by1 = max(place_y[n] + size(n)[1] for n in rc) + m
        X0, Y0, X1, Y1 = tap_ring(T.sh, bx0, by0, bx1, by1, "ptap")
        ring_um = (X0 / 1000, Y0 / 1000, X1 / 1000, Y1 / 1000)
        # tie: Metal1..Metal5 stack on the left side, Metal5 down to the vss rail of the channel below
        ri = [i for i, r in enumerate(placed_rows) if rc[0] in r][0]
        xt = (X0 + bx0) // 2
        xt = snap(xt)
        yt = (Y0 + Y1) // 2
        via_stack(T.sh, xt, yt, "Metal1", "Metal5")
        r0, r1 = ch_geo[ri]["vss"]
        x0, x1 = xt - nm(0.4), xt + nm(0.4)
        T.box("Metal5", x0, r0, x1, yt + VIA_PAD // 2)
        _topvia1_array(T, x0, r0, x1, r1)

    # write the layout: leaf cells copied in, placed as instances
    ly = db.Layout()
    ly.dbu = 0.001
    tc = ly.create_cell(top)
    cells: dict[str, db.Cell] = {}
    for name, lr in leaves.items():
        src = db.Layout()
        src.read(str(lr.gds))
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
        cells[name] = c
    placements = {}
    for r in placed_rows:
        for n in r:
            b = leaves[inst[n].cell].bbox_um
            t = db.Trans(place_x[n] - nm(b[0]), place_y[n] - nm(b[1]))
            tc.insert(db.CellInstArray(cells[inst[n].cell].cell_index(), t))
            placements[n] = (place_x[n] / 1000, place_y[n] / 1000)
    T.write(ly, tc)
    bb = db.Box(0, 0, x_right, y_top)
    fill_area = draw_fill(ly, tc, bb) if fill else {}
    gds = out_dir / f"{top}.gds"
    out_dir.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out_dir, prefix="." + gds.name, suffix=".gds")
    os.close(fd)
    try:
        ly.write(tmp)
        os.replace(tmp, gds)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return TopLayout(gds, top, (0.0, 0.0, x_right / 1000, y_top / 1000), pins_out, placements,
                     {k: v.gds for k, v in leaves.items()}, tracks_um, {k: v / 1000 for k, v in spine.items()},
                     ring_um, fill_area, densities(ly, tc, bb), spans_um, fp.track_w_um,
                     [(g["y0"] / 1000, g["y1"] / 1000) for g in ch_geo])


def gate_only_nets(h) -> list[str]:
    """Top-level nets that reach only MOS gates in every cell they enter (no diffusion): the antenna
    rules (Ant.b) then limit their metal to 200x the gate area; the floorplan gives each an N+ diode."""
    out = []
    for net, conns in h.connections().items():
        if net in SUPPLIES:
            continue
        gate_only = True
        for inst_name, pin in conns:
            c = h.cells[next(i.cell for i in h.instances if i.name == inst_name)]
            for d in c.devices:
                if d.kind in ("nmos", "pmos"):
                    if pin in (d.nets[0], d.nets[2]):
                        gate_only = False
                elif pin in d.nets:
                    gate_only = False
        if gate_only:
            out.append(net)
    return sorted(out)


def _antenna_diode(T: Top, x: int, y: int):
    """N+ Activ (no pSD, outside NWell) under the net's track, contacted and stacked up to Metal4.
    Counted as the net's protection diode by the kit's antenna deck (any unsalicided diffusion with
    area > Ant_g); not a device for LVS (no diode recognition layer)."""
    a = max(nm(0.6), nm(rule("Cnt_a")) + 2 * nm(rule("Cnt_c")) + nm(0.2))
    h = a // 2
    T.box("Activ", x - h, y - h, x + h, y + h)
    c = nm(rule("Cnt_a")) // 2
    T.box("Cont", x - c, y - c, x + c, y + c)
    m = nm(0.5) // 2
    T.box("Metal1", x - m, y - m, x + m, y + m)
    via_stack(T.sh, x, y, "Metal1", "Metal4")
    # a substrate tie beside it: the latch-up rule LU.b counts any N+ Activ in PWell
    xt = x + h + nm(0.6) + h
    e = nm(rule("pSD_c1"))
    T.box("Activ", xt - h, y - h, xt + h, y + h)
    T.box("pSD", xt - h - e - nm(0.1), y - h - e - nm(0.1), xt + h + e + nm(0.1), y + h + e + nm(0.1))
    T.box("Cont", xt - c, y - c, xt + c, y + c)
    T.box("Metal1", xt - m, y - m, xt + m, y + m)


def _auto_rows(names, size, gap, ring_extra, fp) -> list[list[str]]:
    """Shelf packing in the given order; the ring cells stay together as one block."""
    import math
    blocks: list[list[str]] = []
    for n in names:
        if n in fp.ring_cells and blocks and blocks[-1][-1] in fp.ring_cells:
            blocks[-1].append(n)
        else:
            blocks.append([n])

    def bw(b):
        w = sum(size(n)[0] for n in b) + gap * (len(b) - 1)
        return w + (2 * ring_extra if b[0] in fp.ring_cells else 0)

    area = sum(size(n)[0] * size(n)[1] for n in names)
    width = max(max(bw(b) for b in blocks), int(math.sqrt(area * fp.fill_factor)))
    rows: list[list[str]] = [[]]
    w = 0
    for b in blocks:
        add = bw(b) + (gap if rows[-1] else 0)
        if rows[-1] and w + add > width:
            rows.append([])
            w, add = 0, bw(b)
        rows[-1] += b
        w += add
    return rows


def _via_array(T: Top, layer: str, x0, y0, x1, y1, size: int, space: int, enc: int):
    """Centred array of square vias inside (x0..x1, y0..y1) with enclosure enc."""
    pitch = size + space
    nx = max(0, (x1 - x0 - 2 * enc + space) // pitch)
    ny = max(0, (y1 - y0 - 2 * enc + space) // pitch)
    if nx < 1 or ny < 1:
        raise SorezoError(f"floorplan: no room for a {layer} in {(x1 - x0) / 1000} x {(y1 - y0) / 1000} um")
    ux = nx * pitch - space
    uy = ny * pitch - space
    sx = snap(x0 + (x1 - x0 - ux) // 2)
    sy = snap(y0 + (y1 - y0 - uy) // 2)
    for i in range(nx):
        for j in range(ny):
            T.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def _topvia1_array(T: Top, x0, y0, x1, y1):
    """TopVia1 between a Metal5 drop (x0..x1) and a TopMetal1 rail (y0..y1)."""
    enc5 = nm(rule("TV1_c"))          # Metal5 enclosure of TopVia1
    enc_t = nm(rule("TV1_d"))         # TopMetal1 enclosure of TopVia1
    _via_array(T, "TopVia1", x0 + enc5 - enc5, y0 + enc_t - enc5, x1, y1 - enc_t + enc5,
               nm(rule("TV1_a")), nm(rule("TV1_b")), enc5)


def _topvia2_array(T: Top, x0, y0, x1, y1):
    enc = max(nm(rule("TV2_c")), nm(rule("TV2_d")))
    _via_array(T, "TopVia2", x0, y0, x1, y1, nm(rule("TV2_a")), nm(rule("TV2_b")), enc)


FILL_SPECS = (
    # (fill layer, box w, box h, space x, space y, [(blocking layer, distance rule)], pattern); sizes are
    # rule names of the kit json or numbers (um). Pattern "rows": Activ rows with a GatPoly row in each gap
    # (GatPoly fill keeps GFil_d from any Activ); "grid": a second pass of small boxes in what is left.
    ("Activ", "AFil_a", "AFil_a", "AFil_b", None,
     [("Activ", "AFil_c1"), ("Cont", "AFil_c"), ("GatPoly", "AFil_c"), ("NWell", "AFil_d")], "rows"),
    ("GatPoly", "GFil_size_x", 2.0, "GFil_b", None,
     [("Activ", "GFil_d"), ("GatPoly", "GFil_d"), ("Cont", "GFil_d"), ("pSD", "GFil_d"), ("NWell", "GFil_e")],
     "rows"),
    ("Activ", 1.6, 1.6, "AFil_b", None,
     [("Activ", "AFil_c1"), ("Cont", "AFil_c"), ("GatPoly", "AFil_c"), ("NWell", "AFil_d")], "grid"),
    ("GatPoly", 1.2, 1.2, "GFil_c", None,
     [("Activ", "GFil_d"), ("GatPoly", "GFil_d"), ("Cont", "GFil_d"), ("pSD", "GFil_d"), ("NWell", "GFil_e")],
     "grid"),
    *[(m, "MFil_size_x", "MFil_size_y", "MFil_space", "MFil_space", [(m, "MFil_c")], "grid")
      for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")],
    *[(m, "TM1Fil_size_x", "TM1Fil_size_y", "TM1Fil_space", "TM1Fil_space", [(m, "TM1Fil_c")], "grid")
      for m in ("TopMetal1", "TopMetal2")],
)
# fill-to-fill distance per layer (the fill pattern's own space)
FILL_SELF_SPACE = {"Activ": "AFil_b", "GatPoly": "GFil_d"}


def _r(v) -> int:
    return nm(v) if isinstance(v, (int, float)) else nm(rule(v))


def _ld(name: str) -> tuple[int, int]:
    return LAYERS[name] if name in LAYERS else TOP[name]


def draw_fill(ly: db.Layout, tc: db.Cell, bb: db.Box, edge_um: float = 2.0) -> dict:
    """Filler shapes (datatype 22) in the top cell wherever the tile is free by the fill rules' distances
    (the fill boxes and spaces are the kit's fill-pattern values). Activ first, then GatPoly (which keeps
    its distance from the Activ fill too), then the metals. Returns the drawn fill area per layer (um2)."""
    inner = db.Region(bb.enlarged(-nm(edge_um), -nm(edge_um)))
    drawn: dict[str, db.Region] = {}

    def shapes(name: str) -> db.Region:
        if name not in drawn:
            li = ly.find_layer(*_ld(name))
            drawn[name] = db.Region(tc.begin_shapes_rec(li)) if li is not None else db.Region()
            drawn[name].merge()
        return drawn[name]

    fills: dict[str, db.Region] = {}
    area: dict[str, float] = {}
    a_h = _r(FILL_SPECS[0][2])
    g_h = _r(FILL_SPECS[1][2])
    for k, (layer, kw, kh, ksx, ksy, keep, pattern) in enumerate(FILL_SPECS):
        w, h = _r(kw), _r(kh)
        sx = max(_r(ksx), _r("MFil_c"))
        sy = _r(ksy) if ksy else sx
        yoff = 0
        if pattern == "rows" and layer == "Activ":
            sy = 2 * _r("GFil_d") + g_h
        elif pattern == "rows" and layer == "GatPoly":
            sy = 2 * _r("GFil_d") + a_h
            yoff = a_h + _r("GFil_d")
        blocked = db.Region()
        for bl, kd in keep:
            d = _r(kd)
            blocked += shapes(bl).sized(d)
            if bl in fills and bl != layer:
                blocked += fills[bl].sized(d)
        if layer in fills:           # earlier passes of this layer
            blocked += fills[layer].sized(_r(FILL_SELF_SPACE.get(layer, ksx)))
        if layer == "GatPoly" and "Activ" in fills:
            blocked += fills["Activ"].sized(_r("GFil_d"))
        if layer == "Activ" and "GatPoly" in fills:
            blocked += fills["GatPoly"].sized(_r("GFil_d"))
        free = inner - blocked
        fc = ly.create_cell(f"fill_{layer}_{k}")
        li = ly.layer(_ld(layer)[0], FILL_DT)
        fc.shapes(li).insert(db.Box(0, 0, w, h))
        ib = inner.bbox()
        before = fills.get(layer, db.Region())
        tc.fill_region(free, fc.cell_index(), db.Box(0, 0, w, h), db.Vector(w + sx, 0), db.Vector(0, h + sy),
                       db.Point(ib.left, ib.bottom + yoff), None, db.Vector(0, 0), None)
        f = db.Region(tc.begin_shapes_rec(li))
        fills[layer] = f
        area[layer] = f.area() * 1e-6
    return area


def densities(ly: db.Layout, tc: db.Cell, bb: db.Box) -> dict:
    """Global density (drawn + filler) per fill layer over the tile box, as the density deck computes it."""
    out = {}
    a = bb.area()
    for layer, *_ in FILL_SPECS:
        l0, d0 = _ld(layer)
        reg = db.Region()
        for dt in (d0, FILL_DT):
            li = ly.find_layer(l0, dt)
            if li is not None:
                reg += db.Region(tc.begin_shapes_rec(li))
        out[layer] = reg.merged().area() / a
    return out
