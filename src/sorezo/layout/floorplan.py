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
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ..errors import SorezoError
from ..kit.layers import LAYERS
from ..kit.rules import R, json_path
from .primitives import AREA_PAD, VIA, VIA_PAD, first_fit, nm, snap, tap_ring, via_stack, write_gds_atomic, Shapes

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


# the fourth session's hand-made rows (the DC interface's cells; names a circuit lacks are skipped)
ROWS_FOURTH_SESSION = (("TQ1", "TQ2", "TQ3", "TF01", "TF02", "TF03", "TFS", "BIAS"),
                       ("ADD", "SUB", "Q", "DAC", "CHAIN", "LS1"),
                       ("LS2", "LS3", "LSL1", "LSL2", "LSL3", "AT1", "AT2", "AT3", "K0"),
                       ("R1", "R2", "R3"))


@dataclass(frozen=True)
class FloorplanParams:
    # rows bottom to top as instance names; () = automatic: shelf packing of `order` to a near-square tile
    # (the default since the fifth session: with the AC-coupled interface cells it gives 679 x 435 um against
    # 768 x 447 um for the hand rows ROWS_FOURTH_SESSION)
    rows: tuple = ()
    order: tuple = ("TQ1", "TQ2", "TQ3", "TF01", "TF02", "TF03", "TFS", "BIAS", "AT1", "AT2", "AT3", "K0", "CS1",
                    "CS2", "CS3", "CN1", "CN2", "CN3", "FO1", "FO2", "FO3", "CA1", "CA2", "CA3", "VR1", "VR2", "VR3", "SUB", "R1", "LS1", "R2", "LS2", "R3",
                    "LS3", "LSL1", "LSL2", "LSL3", "ADD", "CHAIN", "Q", "DAC")
    row_allowance_um: float = 24.0    # channel height assumed per row by the automatic packing
    bottom_row: tuple = ("TQ", "TF")  # instances (name prefixes) packed first, into the bottom row(s): the
                                      # trim DACs, whose code pins then leave through the bottom edge
    cell_gap_um: float = 3.0          # between cells in a row (4 until the fifth session)
    track_w_um: float = 0.3           # Metal4 channel track (0.4 / 0.4 until the fifth session: the AC-coupled
    track_sp_um: float = 0.3          # interfaces add some 40 nets to the channels)
    track_gap_um: float = 2.0         # end-to-end gap of two nets sharing a track
    pin_gap_um: float = 1.5           # cell bottom to the first track / rail
    spine_pitch_um: float = 1.4       # Metal5 spine verticals (0.6 wide)
    spine_w_um: float = 0.6
    rail_w_um: float = 2.0            # TopMetal2 supply rails per channel (TM2.a; TopVia2 array fits)
    strap_w_um: float = 6.0           # TopMetal1 straps
    strap_pitch_um: float = 160.0
    ring_margin_um: float = 3.0       # guard ring to the enclosed cells
    ring_cells: tuple = ("Q", "DAC")
    edge_um: float = 3.0              # margin left of the pins / around the tile
    rails_over_tracks: bool = True    # TopMetal2 rails drawn over the channel's Metal4 tracks band
    max_aspect: float = 2.5           # automatic packing: longest over shortest tile side at most this
    shelve: bool = True               # empty the smallest rows into the upper part of taller rows (cells
                                      # mirrored, pins on the channel above)
    shelf_gap_um: float = 2.0         # between a shelf cell and the cell below it
    shelf_append: bool = True         # a row being emptied may also put cells at the end of other rows
    fill_poly_grid_first: bool | None = None  # GatPoly grid fill before (True) or after (False) the Activ grid
                                      # fill; None: both tried, the larger margin to the global densities kept
                                      # (one tile measured GatPoly 14.4 % < GFil.g 15 % after, another Activ
                                      # 33.6 % < AFil.g 35 % before)
    auto_candidates: int = 40         # automatic rows: build this many of the best estimated row sets, keep
                                      # the smallest tile (1: the estimate's best only)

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
        if self.rail_w_um < rule("TM2_a") or self.strap_w_um < rule("TM1_a"):
            raise SorezoError("FloorplanParams: rail/strap below the top-metal width rules")
        if self.fill_poly_grid_first not in (None, True, False):
            raise SorezoError(f"FloorplanParams.fill_poly_grid_first={self.fill_poly_grid_first!r} must be None, True "
                              "or False")
        names = [n for r in self.rows for n in r]
        if len(set(names)) != len(names):
            raise SorezoError("FloorplanParams.rows: an instance is placed twice")


@dataclass
class TopLayout:
    gds: Path
    top: str
    bbox_um: tuple
    pins: dict                       # net -> (layer, rect um)
    placements: dict                 # instance -> (x, y um of the placed cell's lower-left, mirrored in y)
    cell_gds: dict                   # cell -> leaf GDS path
    tracks: dict = field(default_factory=dict)   # channel -> {net: y um}
    spine: dict = field(default_factory=dict)    # net -> x um
    ring_um: tuple = ()
    fill_area_um2: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)    # channel -> {net: (x_lo, x_hi, y) um} of its Metal4 track
    track_w_um: float = 0.0
    channels_um: list = field(default_factory=list)   # (y0, y1) of each routing channel body
    density: dict = field(default_factory=dict)
    conn_x: dict = field(default_factory=dict)   # channel -> {net: sorted x um of its pins / vertical on the track}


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


def leaf_layouts(h, out_dir: Path, params: dict | None = None) -> dict:
    """Lay out every leaf cell of the HierCircuit, re-generated in this run: the cell module's own
    `draw_layout(circuit, gds, top, params)` when it has one (the trim DACs), else the generic assembler.
    params: cell -> parameter object (the modulator's; the cell's defaults when absent)."""
    import importlib

    from ..cells.modulator import CELL_MODULES
    from .assemble import layout_circuit
    from .mim import draw_mim_cell, is_mim_cell
    res = {}
    for name, c in h.cells.items():
        gds = Path(out_dir) / f"{name}.gds"
        custom = None
        if name in CELL_MODULES:
            mod = importlib.import_module(f"sorezo.cells.{CELL_MODULES[name][0]}")
            custom = getattr(mod, "draw_layout", None)
        if custom:
            from ..cells.modulator import _default_params
            p = (params or {}).get(name) or _default_params(name)
            res[name] = custom(c, gds, name, p)
        elif is_mim_cell(c):          # capacitor-only cells (the AC-coupling MIM capacitors)
            res[name] = draw_mim_cell(c, gds, name)
        else:
            from ..cells.modulator import leaf_layout_options
            res[name] = layout_circuit(c, gds, top=name, **leaf_layout_options(name))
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
        i = first_fit(ends, lo, hi, len(nets), gap)
        for j, n in enumerate(nets):
            slot[n] = i + j
    return slot


EDGE_TOL_UM = 1.0
STUB_PITCH_UM = 1.4
DROP_W_UM = 0.4
SUPPLY_STEP_UM = 15.0


def _edge(rect, bbox) -> str:
    """Which cell edge a pin shape sits on (bottom / top / left / right, or inner)."""
    x0, y0, x1, y1 = rect
    bx0, by0, bx1, by1 = bbox
    d = {"bottom": y0 - by0, "top": by1 - y1, "left": x0 - bx0, "right": bx1 - x1}
    for e in ("bottom", "top", "left", "right"):
        if d[e] <= EDGE_TOL_UM:
            return e
    return "inner"


def _flip(e: str) -> str:
    return {"bottom": "top", "top": "bottom"}.get(e, e)


def build_top(h, fp: FloorplanParams, out_dir: Path, top: str = "modulator", leaves: dict | None = None,
              fill: bool = True) -> TopLayout:
    """Place, route and write <out_dir>/<top>.gds (atomically). Returns pins and placements.

    Each leaf is placed with its signal pins facing the channel below its row (mirrored in y when
    most of them sit on the cell's top edge). Pin access: a pin on the bottom edge drops to its track
    (Metal5; a lower-metal pin is first stacked up to Metal5 just below the cell); a pin on the left /
    right edge gets a stub out into the gap beside the cell and a Metal5 line down; supply pins reach
    the TopMetal1 rails of the channel below (bottom edge) or above (top edge) through via stacks."""
    out_dir = Path(out_dir)
    leaves = leaves if leaves is not None else leaf_layouts(h, out_dir / "cells")
    inst = {i.name: i for i in h.instances}
    ring_w = nm(R["Cnt_a"]) + 2 * nm(R["Cnt_c"])
    ring_extra = nm(fp.ring_margin_um) + ring_w + nm(fp.ring_margin_um)
    # orientation and pin edges per cell
    orient: dict[str, bool] = {}
    edges: dict[str, dict[str, str]] = {}
    for name, lr in leaves.items():
        c = h.cells[name]
        e = {pin: _edge(lr.pins[pin][1], lr.bbox_um) for pin in c.pins}
        sig = [pin for pin in c.pins if pin not in SUPPLIES]
        mirror = sum(e[pn] == "top" for pn in sig) > sum(e[pn] == "bottom" for pn in sig)
        orient[name] = mirror
        edges[name] = {pn: (_flip(v) if mirror else v) for pn, v in e.items()}
        bad = [pn for pn in c.pins if edges[name][pn] == "inner" or
               (pn not in SUPPLIES and edges[name][pn] == "top")]
        if bad:
            raise SorezoError(f"floorplan: cell {name}: pins {bad} not reachable from the channel below "
                              f"(signal pins must sit on the bottom, left or right edge)")

    def size(n):
        b = leaves[inst[n].cell].bbox_um
        return nm(b[2] - b[0]), nm(b[3] - b[1])

    def side_count(n, side):
        c = h.cells[inst[n].cell]
        return sum(1 for pn in c.pins if pn not in SUPPLIES and edges[inst[n].cell][pn] == side)

    gap0 = nm(fp.cell_gap_um)
    sp = nm(STUB_PITCH_UM)

    def gap_between(a, b):
        need = (side_count(a, "right") + side_count(b, "left")) * sp + nm(2.0)
        return max(gap0, need)

    # explicit rows name instances; names the circuit does not have are skipped (a stage without its
    # attenuator), rows left empty are dropped
    if not fp.rows and fp.auto_candidates > 1:
        # the estimate knows no shelves: build the best few estimated row sets and keep the smallest tile that
        # routes (the fifth session's cells: estimate-best 735 x 460 um, built-best below 0.3 mm2)
        from dataclasses import replace as _rp
        tried = []
        for rows_c in _auto_rows([n for n in fp.order if n in inst], size, gap0, ring_extra, fp, fp.auto_candidates):
            try:
                t = build_top(h, _rp(fp, rows=tuple(tuple(r) for r in rows_c)), out_dir / ".auto", top, leaves,
                              fill=False)
            except SorezoError:
                continue
            x0_, y0_, x1_, y1_ = t.bbox_um
            tried.append(((x1_ - x0_) * (y1_ - y0_), rows_c))
        if tried:
            best_rows = min(tried, key=lambda t_: t_[0])[1]
            return build_top(h, _rp(fp, rows=tuple(tuple(r) for r in best_rows)), out_dir, top, leaves, fill)
    placed_rows = [x for x in ([n for n in r if n in inst] for r in fp.rows) if x] if fp.rows else _auto_rows(
        [n for n in fp.order if n in inst], size, gap0, ring_extra, fp)[0]
    listed = {n for r in placed_rows for n in r}
    missing = [n for n in inst if n not in listed and inst[n].cell != "modulator_decap"]
    if missing:
        raise SorezoError(f"floorplan: instances not in any row: {missing}")
    decaps = [n for n in inst if n not in listed]

    def row_width(r):
        w = sum(size(n)[0] for n in r) + sum(gap_between(a, b) for a, b in zip(r, r[1:]))
        w += side_count(r[0], "left") * sp if r else 0
        if any(n in fp.ring_cells for n in r):
            w += 2 * ring_extra
        return w

    # decoupling cells go where a row has room within the widest row; any left over widen the row with the
    # most room
    wmax0 = max(row_width(r) for r in placed_rows)
    for d in decaps:
        room = [(wmax0 - row_width(r) - size(d)[0] - gap0, -i) for i, r in enumerate(placed_rows)]
        s_, i = max(room)
        placed_rows[-i].append(d)
    tpins = [p for p in h.pins if p not in SUPPLIES]
    x_cells = nm(fp.edge_um) + nm(2.0)
    # x placement
    place_x: dict[str, int] = {}
    for r in placed_rows:
        x = x_cells + (side_count(r[0], "left") * sp if r else 0)
        rin = [m for m in r if m in fp.ring_cells]
        if rin and r[r.index(rin[0]): r.index(rin[0]) + len(rin)] != rin:
            raise SorezoError(f"floorplan: ring cells {rin} must be adjacent in their row")
        for k, n in enumerate(r):
            if rin and n == rin[0]:
                x += ring_extra
            place_x[n] = x
            x += size(n)[0]
            if rin and n == rin[-1]:
                x += ring_extra
            if k + 1 < len(r):
                x += gap_between(n, r[k + 1])

    # shelf cells: small cells in the upper part of a taller row, mirrored so that their pins face the
    # channel above the row (fp.shelve); instance -> its host row (the list in placed_rows)
    shelf: dict[str, list] = {}

    def mirror_of(n):
        return orient[inst[n].cell] ^ (n in shelf)

    def edge_of(n, pin):
        e = edges[inst[n].cell][pin]
        return _flip(e) if n in shelf else e

    def face(n):
        return "top" if n in shelf else "bottom"

    # pin access points (x only first: the tracks need them)
    def pin_rect(n, pin, oy=0):
        """Pin rect in tile dbu (x only valid before y placement when oy=0)."""
        lr = leaves[inst[n].cell]
        bx0, by0, bx1, by1 = lr.bbox_um
        layer, (a, b, c, d) = lr.pins[pin]
        x0, x1 = place_x[n] + nm(a - bx0), place_x[n] + nm(c - bx0)
        if mirror_of(n):
            y0, y1 = oy + nm(by1 - d), oy + nm(by1 - b)
        else:
            y0, y1 = oy + nm(b - by0), oy + nm(d - by0)
        return layer, (x0, y0, x1, y1)

    if fp.shelve:
        _shelve(placed_rows, shelf, place_x, size, pin_rect, edges, inst, h, gap0, ring_extra, x_cells,
                row_width, side_count, sp, fp)

    def row_h(r):
        return max(size(n)[1] + (ring_extra if n in fp.ring_cells else 0) for n in r)
    # the cells whose pins face channel c: row c's cells and the shelf cells of row c - 1
    members: list[list[str]] = [list(r) + [n for n, hr in shelf.items() if ri > 0 and hr is placed_rows[ri - 1]]
                                for ri, r in enumerate(placed_rows)]
    # nets per channel
    pin_nets: list[dict[str, list]] = []
    for mem in members:
        m: dict[str, list] = {}
        for n in mem:
            c = h.cells[inst[n].cell]
            for pin, net in zip(c.pins, inst[n].nets):
                m.setdefault(net, []).append((n, pin))
        pin_nets.append(m)
    multi = sorted({net for m in pin_nets for net in m if net not in SUPPLIES
                    and sum(net in mm for mm in pin_nets) > 1})

    access_x: dict[tuple[str, str], int] = {}
    for mem in members:
        for n in mem:
            c = h.cells[inst[n].cell]
            cnt = {"left": 0, "right": 0}
            side_pins = {"left": [], "right": []}
            for pin in c.pins:
                if pin in SUPPLIES:
                    continue
                e = edge_of(n, pin)
                layer, (x0, y0, x1, y1) = pin_rect(n, pin)
                if e == face(n):
                    access_x[(n, pin)] = snap((x0 + x1) // 2)
                else:
                    side_pins[e].append(pin)
            for side in ("left", "right"):
                # the lowest pin gets the stub nearest the cell (its line down does not cross the others)
                ps = sorted(side_pins[side], key=lambda pn: pin_rect(n, pn)[1][1])
                for j, pin in enumerate(ps):
                    off = nm(1.0) + j * sp
                    access_x[(n, pin)] = snap(place_x[n] - off if side == "left" else place_x[n] + size(n)[0] + off)
    # supply pins that drop to a rail with a TopMetal1 pad there: x intervals of those pads
    supply_pads: dict[int, list[tuple[int, int]]] = {}     # channel -> TopMetal1 pad x extents
    for ri, mem in enumerate(members):
        for n in mem:
            for pin in h.cells[inst[n].cell].pins:
                if pin in SUPPLIES:
                    layer, (x0, _, x1, _) = pin_rect(n, pin)
                    if layer == "Metal5" and edge_of(n, pin) == face(n):
                        supply_pads.setdefault(ri, []).append(_tm1_pad(x0, x1))
    # supply taps of the other supply pins (edge rails of the trim cells, ...): x positions chosen now, so
    # the spine verticals keep clear of them
    row_sig = {ri: [access_x[(n, pin)] for n in mem for pin in h.cells[inst[n].cell].pins if pin not in SUPPLIES]
               for ri, mem in enumerate(members)}
    tap_plan: dict = {}
    for ri, mem in enumerate(members):
        for n in mem:
            for pin in h.cells[inst[n].cell].pins:
                if pin not in SUPPLIES:
                    continue
                layer, (x0, _, x1, _) = pin_rect(n, pin)
                e = edge_of(n, pin)
                if layer == "Metal5" and e == face(n):
                    continue
                if n in shelf and e != face(n):
                    raise SorezoError(f"floorplan: shelf cell {n}: supply pin {pin} not on its channel's edge")
                ci = ri if e == face(n) else ri + 1
                pts = _tap_points(x0, x1, row_sig.get(ci, []), supply_pads.get(ci, []), layer)
                tap_plan[(n, pin)] = pts
                supply_pads.setdefault(ci, []).extend((p_ - RAIL_PAD // 2, p_ + RAIL_PAD // 2) for p_ in pts)
    # the guard ring's tie to vss (drawn later) gets its TopMetal1 pad in the ring row's channel: keep it free
    rc_ = [n for n in fp.ring_cells if n in place_x and n not in shelf]
    if rc_:
        ri_ring = next(i for i, r in enumerate(placed_rows) if rc_[0] in r)
        bx0_ = min(place_x[n] for n in rc_) - nm(fp.ring_margin_um)
        xt_ = snap((bx0_ - ring_w + bx0_) // 2)
        supply_pads.setdefault(ri_ring, []).append(_tm1_pad(xt_ - nm(0.5), xt_ + nm(0.5)))
    # cells with TopMetal1 of their own (MIM capacitors, layout/mim.py): no TopMetal1 vertical or strap of ours
    # over their x extent (the check adds the TopMetal1 space)
    row_of = {n: ri for ri, r in enumerate(placed_rows) for n in r}
    row_of.update({n: next(ri for ri, r in enumerate(placed_rows) if r is hr) for n, hr in shelf.items()})
    tm1_rows = [(place_x[n], place_x[n] + size(n)[0], row_of[n]) for n in place_x
                if "TopMetal1" in getattr(leaves[inst[n].cell], "obstructions", ())]
    tm1_keep = [(a_, b_) for a_, b_, _ in tm1_rows]
    spine = _spine_x(multi, access_x, pin_nets, supply_pads, row_sig, x_cells, fp, tm1_rows)
    tw, tsp, tgap = nm(fp.track_w_um), nm(fp.track_sp_um), nm(fp.track_gap_um)
    pitch = tw + tsp
    # top pins reached straight through the bottom edge: nets with one pin, in the bottom row
    bottom_pins = set()
    if placed_rows:
        conns = h.connections()
        for net in tpins:
            c_ = conns.get(net, [])
            if len(c_) == 1 and c_[0][0] in placed_rows[0] and c_[0][0] not in shelf and net not in spine:
                bottom_pins.add(net)
    chans = []
    for ri, mem in enumerate(members):
        xs: dict[str, list[int]] = {}
        for n in mem:
            for pin, net in zip(h.cells[inst[n].cell].pins, inst[n].nets):
                if net not in SUPPLIES and net not in bottom_pins:
                    xs.setdefault(net, []).append(access_x[(n, pin)])
        first_here = [net for net in xs if net in tpins and all(net not in pin_nets[k] for k in range(ri))]
        items = []
        done = set()
        for net in sorted(xs):
            if net in done:
                continue
            span = list(xs[net]) + ([spine[net]] if net in spine else []) + ([0] if net in first_here else [])
            pk = _pair_key(net)
            partner = None
            if pk is not None:
                other = pk + ("n" if net.endswith("p") else "p")
                if other in xs and other not in done:
                    partner = other
            nets = (net,)
            if partner:
                span += list(xs[partner]) + ([spine[partner]] if partner in spine else []) + \
                    ([0] if partner in first_here else [])
                nets = tuple(sorted((net, partner), key=lambda s_: s_[-1] == "n"))
            done |= set(nets)
            items.append((nets, min(span) - VIA_PAD, max(span) + VIA_PAD))
        slot = _assign_tracks(items, tgap)
        chans.append({"xs": xs, "slot": slot, "n": (max(slot.values()) + 1) if slot else 0, "first": first_here})
    # y placement: channel r = rails band (vss, vdd) + tracks band, then row r; a rails band on top
    rail_w, tm1_sp = nm(fp.rail_w_um), nm(rule("TM2_b"))
    pgap = nm(fp.pin_gap_um)
    rails_h = 2 * rail_w + tm1_sp
    y = nm(fp.edge_um)
    ch_geo = []
    place_y: dict[str, int] = {}
    for ri, r in enumerate(placed_rows):
        n_tr = chans[ri]["n"]
        y0 = y
        # TopMetal2 rails over the Metal4 tracks (no shape of one meets the other); channel 0 keeps the
        # tracks above its rails: its rails band holds the bottom pins' antenna diodes (Metal4 pads)
        sep = not fp.rails_over_tracks
        g = {"y0": y0, "vss": (y0, y0 + rail_w), "vdd": (y0 + rail_w + tm1_sp, y0 + rails_h),
             "track_y0": y0 + (rails_h + nm(2.0) if sep else nm(1.0)) + tw // 2}
        g["y1"] = max(g["track_y0"] + max(n_tr - 1, 0) * pitch + tw // 2, y0 + rails_h)
        ch_geo.append(g)
        y = g["y1"] + pgap + nm(1.0)
        ring_here = any(n in fp.ring_cells for n in r)
        if ring_here:
            y += ring_extra
        hmax = 0
        for n in r:
            place_y[n] = y
            hmax = max(hmax, size(n)[1] + (ring_extra if n in fp.ring_cells else 0))
        top_r = y + hmax - (ring_extra if ring_here else 0)
        for n, hr in shelf.items():
            if hr is r:
                place_y[n] = top_r - size(n)[1]
        y += hmax + pgap
    y0 = y
    ch_geo.append({"y0": y0, "vss": (y0, y0 + rail_w), "vdd": (y0 + rail_w + tm1_sp, y0 + rails_h), "y1": y0 + rails_h})
    y_top = y0 + rails_h + nm(fp.edge_um)
    x_right = max(place_x[r[-1]] + size(r[-1])[0] + side_count(r[-1], "right") * sp for r in placed_rows if r)
    x_right = max([x_right] + [place_x[n] + size(n)[0] + side_count(n, "right") * sp for n in shelf])
    if any(any(n in fp.ring_cells for n in r) for r in placed_rows):
        x_right = max(x_right, max(place_x[n] + size(n)[0] for n in fp.ring_cells if n in place_x) + ring_extra)
    x_right += nm(fp.edge_um)

    T = Top()
    occupied: dict[int, list[tuple[int, int]]] = {}   # channel -> x intervals of Metal5 in its rails band
    tap_requests: list = []
    sig_x_row: dict[int, list[int]] = {}
    need_diode = set(gate_only_nets(h))
    diodes: dict[str, tuple[int, int]] = {}
    pins_out: dict[str, tuple] = {}
    tracks_um: dict[int, dict[str, float]] = {}
    conn_um: dict[int, dict[str, list]] = {}
    spans_um: dict[int, dict[str, tuple]] = {}
    hv = VIA // 2
    dw = nm(DROP_W_UM) // 2
    for ri, r in enumerate(placed_rows):
        ch, g = chans[ri], ch_geo[ri]
        ty = {net: g["track_y0"] + s_ * pitch for net, s_ in ch["slot"].items()}
        tracks_um[ri] = {k: v / 1000 for k, v in ty.items()}
        spans: dict[str, list[int]] = {}
        for net, xs in ch["xs"].items():
            spans[net] = list(xs) + ([spine[net]] if net in spine else []) + ([0] if net in ch["first"] else [])
            conn_um.setdefault(ri, {})[net] = sorted(v / 1000 for v in spans[net])
        for net in list(spans):
            pk = _pair_key(net)
            if pk is None:
                continue
            other = pk + ("n" if net.endswith("p") else "p")
            if other in spans and abs(ch["slot"][net] - ch["slot"][other]) == 1:
                spans[net] = spans[net] + [min(spans[net] + spans[other]), max(spans[net] + spans[other])]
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
                T.box("Metal4", x - VIA_PAD // 2, yc - tw // 2, x + VIA_PAD // 2, yc + tw // 2)
                pm5 = SPINE_M5_PAD // 2
                T.box("Metal5", x - pm5, yc - pm5, x + pm5, yc + pm5)
                tv = nm(rule("TV1_a")) // 2
                T.box("TopVia1", x - tv, yc - tv, x + tv, yc + tv)
        sig_x = sorted(row_sig[ri])
        sig_x_row[ri] = sig_x
        for n in members[ri]:
            cell = inst[n].cell
            oy = place_y[n]
            cy0, cy1 = oy, oy + size(n)[1]
            up = n in shelf                     # pins on the top edge, channel above
            for pin, net in zip(h.cells[cell].pins, inst[n].nets):
                layer, (x0, y0_, x1, y1_) = pin_rect(n, pin, oy)
                e = edge_of(n, pin)
                if net in SUPPLIES:
                    ci = ri if e == face(n) else ri + 1
                    r0, r1 = ch_geo[ci][net]
                    if layer == "Metal5" and e == face(n):
                        if up:
                            T.box("Metal5", x0, y1_ - nm(0.5), x1, r1)
                        else:
                            T.box("Metal5", x0, r0, x1, y0_ + nm(0.5))
                        if x1 - x0 < nm(1.0):      # a narrow riser: a 1 um pad on the rail for the TopVia1
                            xc = snap((x0 + x1) // 2)
                            x0, x1 = xc - nm(0.5), xc + nm(0.5)
                            T.box("Metal5", x0, r0, x1, r1)
                        occupied.setdefault(ci, []).append(_rail_stack(T, x0, x1, r0, r1))
                        continue
                    tap_requests.append((layer, (x0, y0_, x1, y1_), e, ci, net, tap_plan[(n, pin)]))
                    continue
                xa = access_x[(n, pin)]
                if net in bottom_pins:
                    yc = VIA_PAD // 2          # the drop's lower end sits on the tile's bottom edge
                    ydi = nm(fp.edge_um) // 2   # the antenna diode below channel 0 (tile edge margin)
                else:
                    yc = ty[net]
                if e == "top" and up:
                    if layer == "Metal5":
                        T.box("Metal5", x0, y1_ - nm(0.5), x1, yc + VIA_PAD // 2)
                    else:
                        yv = cy1 + nm(0.8)
                        wl = max(x1 - x0, VIA_PAD) // 2
                        T.box(layer, xa - wl, y1_ - nm(0.1), xa + wl, yv + VIA_PAD // 2)
                        via_stack(T.sh, xa, yv, layer, "Metal5")
                        T.box("Metal5", xa - dw, yv - VIA_PAD // 2, xa + dw, yc + VIA_PAD // 2)
                elif e == "bottom":
                    if layer == "Metal5":
                        T.box("Metal5", x0, yc - VIA_PAD // 2, x1, y0_ + nm(0.5))
                    else:
                        yv = cy0 - nm(0.8)
                        wl = max(x1 - x0, VIA_PAD) // 2
                        T.box(layer, xa - wl, yv - VIA_PAD // 2, xa + wl, y0_ + nm(0.1))
                        via_stack(T.sh, xa, yv, layer, "Metal5")
                        T.box("Metal5", xa - dw, yc - VIA_PAD // 2, xa + dw, yv + VIA_PAD // 2)
                else:
                    yp = snap((y0_ + y1_) // 2)
                    hh = max(y1_ - y0_, VIA_PAD) // 2
                    if e == "left":
                        T.box(layer, xa - VIA_PAD // 2, yp - hh, x0 + nm(0.1), yp + hh)
                    else:
                        T.box(layer, x1 - nm(0.1), yp - hh, xa + VIA_PAD // 2, yp + hh)
                    if layer != "Metal5":
                        via_stack(T.sh, xa, yp, layer, "Metal5")
                    T.box("Metal5", xa - dw, min(yc, yp) - VIA_PAD // 2, xa + dw, max(yc, yp) + VIA_PAD // 2)
                if net in bottom_pins:
                    T.box("Metal5.pin", xa - dw, 0, xa + dw, nm(1.0))
                    T.text("Metal5.text", net, xa, nm(0.5))
                    pins_out[net] = ("Metal5", ((xa - dw) / 1000, 0.0, (xa + dw) / 1000, 1.0))
                    if net in need_diode:
                        T.box("Via4", xa - hv, ydi - hv, xa + hv, ydi + hv)
                        T.box("Metal4", xa - AREA_PAD // 2, ydi - AREA_PAD // 2, xa + AREA_PAD // 2,
                              ydi + AREA_PAD // 2)
                        diodes[net] = (xa, ydi)
                    continue
                T.box("Via4", xa - hv, yc - hv, xa + hv, yc + hv)
                T.box("Metal4", xa - VIA_PAD // 2, yc - tw // 2, xa + VIA_PAD // 2, yc + tw // 2)
                if net in need_diode and net not in diodes:
                    diodes[net] = (xa, yc)
    _antenna_diodes(T, list(diodes.values()))
    spine_tm1: list[tuple[int, int]] = []
    for net, x in spine.items():
        ys = [ch_geo[ri]["track_y0"] + chans[ri]["slot"][net] * pitch for ri in range(len(placed_rows))
              if net in chans[ri]["slot"]]
        w = nm(SPINE_TM1_W_UM)
        T.box("TopMetal1", x - w // 2, min(ys) - w // 2, x + w // 2, max(ys) + w // 2)
        spine_tm1.append((x - w // 2, x + w // 2))
    for ci in range(len(ch_geo)):
        occupied.setdefault(ci, []).extend(spine_tm1)
    for g in ch_geo:
        for net in SUPPLIES:
            r0, r1 = g[net]
            T.box("TopMetal2", 0, r0, x_right, r1)
    g0 = ch_geo[0]
    for net in SUPPLIES:
        r0, r1 = g0[net]
        T.box("TopMetal2.pin", 0, r0, nm(2.0), r1)
        T.text("TopMetal2.text", net, nm(1.0), (r0 + r1) // 2)
        pins_out[net] = ("TopMetal2", (0.0, r0 / 1000, 2.0, r1 / 1000))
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
        ri = [i for i, r in enumerate(placed_rows) if rc[0] in r][0]
        xt = snap((X0 + bx0) // 2)
        yt = (Y0 + Y1) // 2
        via_stack(T.sh, xt, yt, "Metal1", "Metal5")
        r0, r1 = ch_geo[ri]["vss"]
        T.box("Metal5", xt - nm(0.5), r0, xt + nm(0.5), yt + VIA_PAD // 2)
        occupied.setdefault(ri, []).append(_rail_stack(T, xt - nm(0.5), xt + nm(0.5), r0, r1))
    # supply pads of the Metal5 supply pins (drawn in the rows loop) are in `occupied` already; supply taps of
    # non-Metal5 supply pins, clear of every pad already in the rails band they reach and of the signal drops
    # (with their antenna diodes and ties) of the row whose channel they cross
    for layer, rect, e, ci, net, pts in tap_requests:
        r0, r1 = ch_geo[ci][net]
        occupied.setdefault(ci, []).extend(_supply_taps(T, layer, rect, e, (r0, r1), pts))
    # TopMetal1 straps across all channels join the rails (TopVia2 on their own net's rails), where no
    # TopMetal1 pad or spine vertical is in the way in any channel
    taken = sorted([iv for ci in occupied for iv in occupied[ci]] + tm1_keep)
    clear = nm(rule("TM1_b"))
    y_lo, y_hi = ch_geo[0]["vss"][0], ch_geo[-1]["vdd"][1]
    straps = []
    # strap width: fp.strap_w_um, narrower (down to 2 um) only when no pair of that width finds a free place
    # (cells with TopMetal1 of their own and the verticals can leave no 13.6 um window)
    for sw_um in (fp.strap_w_um, 4.0, 3.0, 2.0):
        sw = nm(sw_um)
        x = x_cells
        want_next = x_cells
        while x + 2 * sw + clear <= x_right - nm(fp.edge_um):
            pair = ((x, x + sw), (x + sw + clear, x + 2 * sw + clear))
            if x >= want_next and all(b_ + clear <= pair[0][0] or a_ - clear >= pair[1][1] for a_, b_ in taken):
                straps.append(pair)
                want_next = x + nm(fp.strap_pitch_um)
                x += 2 * sw + clear
            else:
                x += nm(0.5)
        if straps:
            break
    if not straps:
        raise SorezoError("floorplan: no free place for a TopMetal1 supply strap")
    for pair in straps:
        for (x0, x1), net in zip(pair, ("vss", "vdd")):
            T.box("TopMetal1", x0, y_lo, x1, y_hi)
            for g in ch_geo:
                r0, r1 = g[net]
                _topvia2_array(T, x0, r0, x1, r1)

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
    for r in placed_rows + [list(shelf)]:
        for n in r:
            b = leaves[inst[n].cell].bbox_um
            if mirror_of(n):
                t = db.Trans(db.Trans.M0, place_x[n] - nm(b[0]), place_y[n] + nm(b[3]))
            else:
                t = db.Trans(place_x[n] - nm(b[0]), place_y[n] - nm(b[1]))
            tc.insert(db.CellInstArray(cells[inst[n].cell].cell_index(), t))
            placements[n] = (place_x[n] / 1000, place_y[n] / 1000, bool(mirror_of(n)))
    T.write(ly, tc)
    # the tile is the bounding box of everything drawn (routing may reach past the last row's cells), as the
    # density deck and the area row take it
    drawn = tc.bbox()
    bb = db.Box(0, 0, max(x_right, drawn.right), max(y_top, drawn.top))
    fill_area = fill_best(ly, tc, bb, fp.fill_poly_grid_first) if fill else {}
    gds = out_dir / f"{top}.gds"
    write_gds_atomic(ly, gds)
    return TopLayout(gds, top, (0.0, 0.0, bb.right / 1000, bb.top / 1000), pins_out, placements,
                     {k: v.gds for k, v in leaves.items()}, tracks_um, {k: v / 1000 for k, v in spine.items()},
                     ring_um, fill_area, spans_um, fp.track_w_um,
                     [(g["y0"] / 1000, g["y1"] / 1000) for g in ch_geo], densities(ly, tc, bb), conn_um)


def _tap_points(x0: int, x1: int, avoid_x: list[int], occupied: list[tuple[int, int]], layer: str) -> list[int]:
    """x positions (every SUPPLY_STEP_UM) of the taps of a supply pin shape x0..x1: 4 um from the signal
    drops in `avoid_x` (the drops of the row whose channel the tap line crosses, with their antenna diodes
    and ties) and the TopMetal1 space from the pads in `occupied`."""
    ph = RAIL_PAD // 2
    clear = nm(rule("TM1_b")) + nm(0.1)
    pts: list[int] = []

    def free(x):
        return all(abs(x - a) > nm(4.0) for a in avoid_x) and all(abs(x - p) > RAIL_PAD + clear for p in pts) and \
            all(x + ph + clear <= a or x - ph - clear >= b for a, b in occupied)
    x = x0 + nm(2.0)
    while x <= x1 - nm(2.0):
        if free(x):
            pts.append(snap(x))
            x += nm(SUPPLY_STEP_UM)
        else:
            x += nm(0.5)
    if not pts:
        raise SorezoError(f"floorplan: no free place to tie a {layer} supply pin at x {x0 / 1000}..{x1 / 1000} um")
    return pts


def _supply_taps(T: "Top", layer: str, rect, edge: str, rail: tuple[int, int], pts: list[int]) -> list[tuple[int, int]]:
    """A supply pin shape on a cell edge (e.g. a Metal1 tie rail) joined to a TopMetal2 rail below
    (edge bottom) or above (edge top) at the x positions `pts` (`_tap_points`): a short pin-layer stub off
    the edge, a stack up to Metal5 right beside the cell (outside the channel's Metal4 tracks band), a
    Metal5 line to the rail and the rail stack (TopVia1, TopMetal1 pad, TopVia2). Returns the pads."""
    x0, y0, x1, y1 = rect
    r0, r1 = rail
    half = nm(0.5)
    out = []
    for xp in pts:
        if edge == "bottom":
            yv = y0 - nm(0.8)
            T.box(layer, xp - half, yv - half, xp + half, y0 + nm(0.1))
            if layer != "Metal5":
                via_stack(T.sh, xp, yv, layer, "Metal5")
            T.box("Metal5", xp - half, r0, xp + half, yv + half)
        else:
            yv = y1 + nm(0.8)
            T.box(layer, xp - half, y1 - nm(0.1), xp + half, yv + half)
            if layer != "Metal5":
                via_stack(T.sh, xp, yv, layer, "Metal5")
            T.box("Metal5", xp - half, yv - half, xp + half, r1)
        out.append(_rail_stack(T, xp - half, xp + half, r0, r1))
    return out


RAIL_PAD = nm(2.0)          # TopMetal1 pad between a supply drop (TopVia1) and a TopMetal2 rail (TopVia2)
SPINE_TM1_W_UM = 1.64       # TopMetal1 verticals of the nets in more than one channel
SPINE_PITCH_UM = 3.6
SPINE_M5_PAD = nm(0.8)      # Metal5 under the spine's TopVia1 (0.42 + 2 x 0.1 enclosure, rounded up)


def _tm1_pad(x0: int, x1: int) -> tuple[int, int]:
    """x extent of the TopMetal1 pad that `_rail_stack` puts over a supply drop x0..x1 (it encloses the
    drop's TopVia1 array by TV1.d on every side)."""
    xc = (x0 + x1) // 2
    w = max(x1 - x0 + 2 * nm(rule("TV1_d")), RAIL_PAD)
    return snap(xc - w // 2), snap(xc - w // 2) + w


def _rail_stack(T: "Top", x0: int, x1: int, r0: int, r1: int) -> tuple[int, int]:
    """A Metal5 supply drop (x0..x1) onto the TopMetal2 rail r0..r1: TopVia1 array, a TopMetal1 pad at
    least RAIL_PAD wide, TopVia2 array. Returns the TopMetal1 pad's x extent."""
    _topvia1_array(T, x0, r0, x1, r1)
    p0, p1 = _tm1_pad(x0, x1)
    T.box("TopMetal1", p0, r0, p1, r1)
    _topvia2_array(T, p0, r0, p1, r1)
    return p0, p1


def _spine_x(multi, access_x: dict, pin_nets: list, supply_pads: dict, row_sig: dict, x_min: int, fp,
             keep_rows: list | None = None) -> dict:
    """x of each multi-channel net's TopMetal1 vertical: near the middle of its pins, on a SPINE_PITCH_UM
    grid, clear (TopMetal1 space) of the supply TopMetal1 pads in the channels it spans, and (its Metal5
    pad on each of its tracks keeps the Metal5 space) of the signal drops in the channels where it lands.
    Two verticals share an x only if their channel ranges do not meet. keep_rows: (x0, x1, row) of cells with
    TopMetal1 of their own: a vertical that crosses that row (channels row and row + 1 or further apart) keeps
    the TopMetal1 space from them."""
    import bisect
    w = nm(SPINE_TM1_W_UM)
    clear_tm1 = nm(rule("TM1_b")) + nm(0.1)
    clear_m5 = SPINE_M5_PAD // 2 + nm(DROP_W_UM) // 2 + nm(0.4) + nm(0.1)
    drops = {ci: sorted(v) for ci, v in row_sig.items()}
    alld = sorted(access_x.values())
    pitch = nm(SPINE_PITCH_UM)
    x_max = (alld[-1] if alld else x_min) + pitch * 4
    chans = {net: sorted(ci for ci, m in enumerate(pin_nets) if net in m) for net in multi}

    def ok(x, cs):
        if x < x_min + w:
            return False
        for ci in range(cs[0], cs[-1] + 1):
            if any(not (x + w // 2 + clear_tm1 <= a or x - w // 2 - clear_tm1 >= b)
                   for a, b in supply_pads.get(ci, [])):
                return False
        for a, b, r in keep_rows or ():
            if cs[0] <= r < cs[-1] and not (x + w // 2 + clear_tm1 <= a or x - w // 2 - clear_tm1 >= b):
                return False
        for ci in cs:
            d = drops.get(ci, [])
            i = bisect.bisect_left(d, x - clear_m5)
            if i < len(d) and d[i] <= x + clear_m5:
                return False
        return True
    pref = {}
    for net in multi:
        xs = [access_x[(n, pin)] for m in pin_nets for (n, pin) in m.get(net, [])]
        pref[net] = sorted(xs)[len(xs) // 2]
    used: list[tuple[int, int, int]] = []     # (x, first channel, last channel)
    out = {}
    for net in sorted(multi, key=lambda n_: (pref[n_], n_)):
        cs = chans[net]
        k0 = snap(pref[net] // pitch * pitch)
        best = None
        for d in range(0, (x_max - x_min) // pitch + 2):
            for x in (k0 + d * pitch, k0 - d * pitch):
                if x_min <= x <= x_max and ok(x, cs) and \
                        all(abs(x - u) >= pitch or c1 < cs[0] or c0 > cs[-1] for u, c0, c1 in used):
                    best = x
                    break
            if best is not None:
                break
        if best is None:
            raise SorezoError(f"floorplan: no room for the TopMetal1 vertical of net {net} (channels {cs})")
        used.append((best, cs[0], cs[-1]))
        out[net] = best
    return out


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


def _antenna_diodes(T: "Top", points: list[tuple[int, int]]):
    """An N+ Activ diode (no pSD, outside NWell) under each point, contacted and stacked up to Metal4: the
    net's protection diode for the kit's antenna deck (any unsalicided diffusion with area > Ant_g); not a
    device for LVS (no diode recognition layer). Latch-up rule LU.b counts any N+ Activ in PWell, so a
    substrate tie (p+ Activ in pSD) goes beside each diode unless one is within LU_b / 2 already; its
    side is chosen clear of the other diodes and ties."""
    a = max(nm(0.6), nm(rule("Cnt_a")) + 2 * nm(rule("Cnt_c")) + nm(0.2))
    h = a // 2
    c = nm(rule("Cnt_a")) // 2
    m = nm(0.5) // 2
    e = nm(rule("pSD_c1")) + nm(0.1)
    clear = nm(rule("pSD_b")) + 2 * e + nm(0.1)        # tie pSD to another tie's pSD
    taken = [db.Box(x - h, y - h, x + h, y + h) for x, y in points]
    ties: list[db.Box] = []
    for x, y in points:
        T.box("Activ", x - h, y - h, x + h, y + h)
        T.box("Cont", x - c, y - c, x + c, y + c)
        T.box("Metal1", x - m, y - m, x + m, y + m)
        via_stack(T.sh, x, y, "Metal1", "Metal4")
    for x, y in points:
        if any(abs(t.center().x - x) + abs(t.center().y - y) < nm(rule("LU_b")) / 2 for t in ties):
            continue
        d = h + nm(0.6) + h
        for dx, dy in ((d, 0), (-d, 0), (0, d), (0, -d), (2 * d, 0), (-2 * d, 0)):
            b = db.Box(x + dx - h, y + dy - h, x + dx + h, y + dy + h)
            if not any(b.enlarged(clear, clear).overlaps(t) for t in ties) and \
                    not any(b.enlarged(e + nm(0.25), e + nm(0.25)).overlaps(t) for t in taken):
                break
        else:
            raise SorezoError(f"floorplan: no room for a substrate tie beside the antenna diode at "
                              f"({x / 1000}, {y / 1000}) um")
        ties.append(b)
        xt, yt = b.center().x, b.center().y
        T.box("Activ", xt - h, yt - h, xt + h, yt + h)
        T.box("pSD", xt - h - e, yt - h - e, xt + h + e, yt + h + e)
        T.box("Cont", xt - c, yt - c, xt + c, yt + c)
        T.box("Metal1", xt - m, yt - m, xt + m, yt + m)


def _shelve(rows, shelf, place_x, size, pin_rect, edges, inst, h, gap0, ring_extra, x_min, row_width,
            side_count, sp, fp):
    """Empty whole rows into the upper part of taller rows: a row's cells go, mirrored (pins up, onto the
    channel above their host row), where the host row's cells leave room below the host's top; never
    above a cell with pins on its top edge, nor over the guard ring, nor into the topmost row (its channel
    above has no tracks). A cell's pins keep 1.5 um in x from every pin of the row above (their Metal5
    drops share that channel). Rows are tried smallest first; the bottom row (trim DACs) stays. Edits
    rows / shelf / place_x in place."""
    vgap = nm(fp.shelf_gap_um)
    W = x_min + max(row_width(r) for r in rows)
    clear = nm(1.5)

    def rh(r):
        return max(size(n)[1] + (ring_extra if n in fp.ring_cells else 0) for n in r)

    def top_pins(b):
        return any(v == "top" for v in edges[inst[b].cell].values())

    def pins_x(n):
        return [pin_rect(n, pn)[1][0::2] for pn in h.cells[inst[n].cell].pins]

    def gap_of(n):
        return max(gap0, (side_count(n, "left") + side_count(n, "right")) * sp + nm(2.0))

    def fits(n, host, x, trial):
        w, hc = size(n)
        H = rh(host)
        g = gap_of(n)
        if x + w + side_count(n, "right") * sp > W:
            return False
        for b in host:
            e = ring_extra if b in fp.ring_cells else 0
            bx0, bx1 = place_x[b] - gap0 - e, place_x[b] + size(b)[0] + gap0 + e
            if x < bx1 and x + w > bx0:
                if top_pins(b) or size(b)[1] + e + vgap + hc > H:
                    return False
        for m, (hr, mx) in list(trial.items()) + [(k, (v, place_x[k])) for k, v in shelf.items()]:
            if hr is host and x < mx + size(m)[0] + g and x + w + g > mx:
                return False
        above = [r for r in rows[rows.index(host) + 1:] if r is not trial_row][0]
        old = place_x.get(n)
        place_x[n] = x
        mine = pins_x(n)
        place_x[n] = old
        for b in above:
            for a0, a1 in pins_x(b):
                for m0, m1 in mine:
                    if m0 < a1 + clear and m1 > a0 - clear:
                        return False
        return True
    trial_row = None
    while True:
        done = False
        cand = [r for r in rows[1:-1] if not any(n in fp.ring_cells for n in r)]
        for rc in sorted(cand, key=lambda r: sum(size(n)[0] * size(n)[1] for n in r)):
            hosts = [r for r in rows[:-1] if r is not rc and
                     [x for x in rows[rows.index(r) + 1:] if x is not rc]]
            trial: dict = {}
            appended: dict = {}       # cells that go to the end of another row instead (its spare length)
            trial_row = rc
            ok = True
            # a row that hosts shelf cells moves them along (they are re-placed like its own cells)
            hosted = {m: (hr, place_x[m]) for m, hr in shelf.items() if hr is rc}
            pre_x = {n_: place_x.get(n_) for n_ in rc}
            for m in hosted:
                del shelf[m]
            for n in sorted(list(rc) + list(hosted), key=lambda n_: -size(n_)[0]):
                spot = None
                for host in sorted(hosts, key=lambda r: -rh(r)):
                    x = x_min
                    while x + size(n)[0] <= W:
                        if fits(n, host, x, trial):
                            spot = (host, x)
                            break
                        x += nm(0.5)
                    if spot:
                        break
                if not spot and fp.shelf_append and n not in hosted:
                    # no shelf: the end of a row (any but this one) with room for it, no higher than that row
                    # and clear of that row's shelf cells
                    for r in sorted((r for r in rows if r is not rc), key=lambda r: -rh(r)):
                        ends = [place_x[m] + size(m)[0] for m in r] + \
                            [place_x[m] + size(m)[0] for m, hr in appended.items() if hr is r]
                        x = max(ends) + gap_of(n) + side_count(n, "left") * sp
                        if x + size(n)[0] + side_count(n, "right") * sp > W or size(n)[1] > rh(r):
                            continue
                        if any(hr is r and x < place_x[m] + size(m)[0] + gap0 for m, hr in
                               list(shelf.items()) + [(k, v[0]) for k, v in trial.items()]):
                            continue
                        appended[n] = r
                        place_x[n] = x
                        spot = ("append", r)
                        break
                if not spot:
                    import os
                    if os.environ.get("SOREZO_SHELF_DEBUG"):
                        print(f"shelf: no spot for {n} (row {[x for x in rc]})")
                    ok = False
                    break
                if spot[0] != "append":
                    trial[n] = spot
            if ok:
                rows.remove(rc)
                for n, (host, x) in trial.items():
                    shelf[n] = host
                    place_x[n] = x
                for n, r in appended.items():
                    r.append(n)
                done = True
                break
            for m, (hr, x) in hosted.items():          # not emptied: its shelf cells stay where they were
                shelf[m] = hr
                place_x[m] = x
            for n in appended:
                place_x[n] = pre_x[n]
        if not done:
            return


def _auto_rows(names, size, gap, ring_extra, fp, n_best: int = 1) -> list[list[list[str]]]:
    """Shelf packing: blocks (the ring cells stay together) sorted by height, the row width chosen for the
    smallest estimated tile (cells plus a channel allowance per row, aspect ratio at most 2); rows bottom to
    top from the lowest blocks, so the small trim DACs, whose code pins leave through the bottom edge,
    sit in the bottom row. Returns the n_best distinct row sets by estimated area (smallest first)."""
    blocks: list[list[str]] = []
    for n in names:
        if n in fp.ring_cells and blocks and blocks[-1][-1] in fp.ring_cells:
            blocks[-1].append(n)
        else:
            blocks.append([n])

    def bw(b):
        w = sum(size(n)[0] for n in b) + gap * (len(b) - 1)
        return w + (2 * ring_extra if b[0] in fp.ring_cells else 0)

    def bh(b):
        return max(size(n)[1] for n in b) + (ring_extra if b[0] in fp.ring_cells else 0)

    first = [b for b in blocks if b[0].startswith(tuple(fp.bottom_row))]
    order = sorted([b for b in blocks if b not in first], key=lambda b: (bh(b), names.index(b[0])))
    allowance = nm(fp.row_allowance_um)

    def pack(width):
        rows, w = [[]], 0
        for b in first + order:
            if rows[-1] and rows[-1][-1] in first and b not in first:
                rows.append([])
                w = 0
            add = bw(b) + (gap if rows[-1] else 0)
            if rows[-1] and w + add > width:
                rows.append([])
                w, add = 0, bw(b)
            rows[-1].append(b)
            w += add
        return rows

    def pack_fit(width):
        """Best fit: the first (bottom-row) blocks in order, then the others tallest first, each into the row
        where it raises the row height least and leaves the least width; rows then ordered by height."""
        rows: list[list] = []
        for b in first:
            if rows and sum(bw(x) + gap for x in rows[-1]) + bw(b) <= width:
                rows[-1].append(b)
            else:
                rows.append([b])
        for b in sorted(order, key=lambda b: (-bh(b), names.index(b[0]))):
            cand = []
            for i, r in enumerate(rows):
                left = width - sum(bw(x) + gap for x in r) - bw(b)
                if left >= 0:
                    cand.append((max(0, bh(b) - max(bh(x) for x in r)), left, i))
            if cand:
                rows[min(cand)[2]].append(b)
            else:
                rows.append([b])
        nf = sum(1 for r in rows if r[0] in first)
        return rows[:nf] + sorted(rows[nf:], key=lambda r: max(bh(x) for x in r))

    cands = {}
    wmin = max([bw(b) for b in blocks] + [sum(bw(b) + gap for b in first) - gap] if first else
               [bw(b) for b in blocks])
    wtot = sum(bw(b) + gap for b in blocks)
    for strategy in (pack, pack_fit):
        for k in range(80):
            width = wmin + (wtot - wmin) * k // 79
            rows = strategy(width)
            W = max(sum(bw(b) for b in r) + gap * (len(r) - 1) for r in rows)
            H = sum(max(bh(b) for b in r) + allowance for r in rows)
            if max(W, H) > fp.max_aspect * min(W, H):
                continue
            key = tuple(tuple(n for b in r for n in b) for r in rows)
            cands[key] = min(W * H, cands.get(key, W * H))
    if not cands:
        return [[[n for b in r for n in b] for r in pack(wtot)]][:n_best]
    return [[list(r) for r in key] for key, _ in sorted(cands.items(), key=lambda kv: kv[1])][:n_best]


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
    ("Activ", "AFil_a", "AFil_a", "AFil_b", None,
     [("Activ", "AFil_c1"), ("Cont", "AFil_c"), ("GatPoly", "AFil_c"), ("NWell", "AFil_d")], "rows_b"),
    ("Activ", "AFil_a", "AFil_a", "AFil_b", None,
     [("Activ", "AFil_c1"), ("Cont", "AFil_c"), ("GatPoly", "AFil_c"), ("NWell", "AFil_d")], "rows_b2"),
    ("GatPoly", "GFil_size_x", 3.4, "GFil_c", None,
     [("Activ", "GFil_d"), ("GatPoly", "GFil_d"), ("Cont", "GFil_d"), ("pSD", "GFil_d"), ("NWell", "GFil_e")],
     "rows"),
    ("GatPoly", "GFil_size_x", 3.4, "GFil_c", None,
     [("Activ", "GFil_d"), ("GatPoly", "GFil_d"), ("Cont", "GFil_d"), ("pSD", "GFil_d"), ("NWell", "GFil_e")],
     "rows_c"),
    ("Activ", 1.6, 1.6, "AFil_b", None,
     [("Activ", "AFil_c1"), ("Cont", "AFil_c"), ("GatPoly", "AFil_c"), ("NWell", "AFil_d")], "grid"),
    # the smallest Activ filler (AFil_a1) in what the 1.6 um grid leaves: global Activ >= AFil_g with margin
    # on a denser tile (a 0.283 mm2 tile measured 33.6 % without it)
    ("Activ", "AFil_a1", "AFil_a1", "AFil_b", None,
     [("Activ", "AFil_c1"), ("Cont", "AFil_c"), ("GatPoly", "AFil_c"), ("NWell", "AFil_d")], "grid"),
    ("GatPoly", 1.2, 1.2, "GFil_c", None,
     [("Activ", "GFil_d"), ("GatPoly", "GFil_d"), ("Cont", "GFil_d"), ("pSD", "GFil_d"), ("NWell", "GFil_e")],
     "grid"),
    ("GatPoly", 0.8, 0.8, "GFil_c", None,
     [("Activ", "GFil_d"), ("GatPoly", "GFil_d"), ("Cont", "GFil_d"), ("pSD", "GFil_d"), ("NWell", "GFil_e")],
     "grid_small"),
    *[(m, "MFil_size_x", "MFil_size_y", "MFil_space", "MFil_space", [(m, "MFil_c")], "grid")
      for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")],
    # square fillers of the smallest filler width (MFil_a1) between the channels' tracks, where the 5 x 2 um
    # pattern does not fit (Metal4 measured 34.1 % < M4.j on a 0.283 mm2 tile without them)
    *[(m, "MFil_a1", "MFil_a1", "MFil_space", "MFil_space", [(m, "MFil_c")], "grid")
      for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")],
    *[(m, "TM1Fil_size_x", "TM1Fil_size_y", "TM1Fil_space", "TM1Fil_space", [(m, "TM1Fil_c")], "grid")
      for m in ("TopMetal1", "TopMetal2")],
)
FILL_POLY_FIRST_SPACE_UM = 2.0   # the GatPoly grid pass run before the Activ grid (FloorplanParams.fill_poly_grid_first)
# fill-to-fill distance per layer (the fill pattern's own space)
FILL_SELF_SPACE = {"Activ": "AFil_b", "GatPoly": "GFil_d"}


def _r(v) -> int:
    return nm(v) if isinstance(v, (int, float)) else nm(rule(v))


def _ld(name: str) -> tuple[int, int]:
    return LAYERS[name] if name in LAYERS else TOP[name]


def draw_fill(ly: db.Layout, tc: db.Cell, bb: db.Box, edge_um: float = 2.0, poly_grid_first: bool = False,
              activ_small: bool = True) -> dict:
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
    g_h = _r(next(f[2] for f in FILL_SPECS if f[0] == "GatPoly"))
    # activ_small False leaves out the smallest Activ filler pass (its room goes to the GatPoly grid)
    specs = [f for f in FILL_SPECS if activ_small or not (f[0] == "Activ" and f[1] == "AFil_a1")]
    if poly_grid_first:      # the GatPoly grid pass before the Activ grid pass: the leftovers go to GatPoly
        ia = next(i for i, f in enumerate(specs) if f[0] == "Activ" and f[-1] == "grid")
        ig = next(i for i, f in enumerate(specs) if f[0] == "GatPoly" and f[-1] == "grid")
        g = specs[ig]
        # a sparser GatPoly grid (FILL_POLY_FIRST_SPACE_UM apart) first, then the Activ grid, then the usual
        # GatPoly grid in what is left
        specs.insert(ia, (g[0], g[1], g[2], FILL_POLY_FIRST_SPACE_UM, FILL_POLY_FIRST_SPACE_UM, g[5], "grid_first"))
    for k, (layer, kw, kh, ksx, ksy, keep, pattern) in enumerate(specs):
        w, h = _r(kw), _r(kh)
        sx = max(_r(ksx), _r("MFil_c"))
        sy = _r(ksy) if ksy else sx
        yoff = 0
        # rows: pairs of Activ rows (AFil_b apart), then a GatPoly row GFil_d from both; period P
        period = 2 * a_h + _r("AFil_b") + 2 * _r("GFil_d") + g_h
        if pattern == "rows" and layer == "Activ":
            sy = period - a_h
        elif pattern in ("rows_b", "rows_b2"):   # a second Activ row in every period (Activ density);
            sy = period - a_h                       # rows_c puts GatPoly where it does not fit
            yoff = a_h + _r("AFil_b") + nm(0.05)
        elif pattern == "rows_c":             # GatPoly where that second Activ row was left out
            sy = period - g_h
            yoff = a_h + _r("GFil_d")
        elif pattern == "rows" and layer == "GatPoly":
            sy = period - g_h
            yoff = 2 * a_h + _r("AFil_b") + nm(0.05) + _r("GFil_d")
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


# the deck's global minimum densities (density.drc: AFil.g, GFil.g, M1.j, Mn.j) per fill layer, as rule names
DENSITY_MIN = {"Activ": "AFil_g", "GatPoly": "GFil_g", "Metal1": "M1_j",
               **{m: "Mn_j" for m in ("Metal2", "Metal3", "Metal4", "Metal5")}}


FILL_MARGIN = 0.005      # wanted margin of every global density to its minimum (fraction)


def density_margin(dens: dict) -> float:
    """Smallest global density above its minimum over the layers in DENSITY_MIN (fraction; < 0 fails)."""
    return min(dens[k] - rule(v) for k, v in DENSITY_MIN.items() if k in dens)


def fill_best(ly: db.Layout, tc: db.Cell, bb: db.Box, poly_grid_first=None) -> dict:
    """draw_fill in the variants that share the free area differently between Activ and GatPoly (the GatPoly
    grid pass before or after the Activ grid pass; with or without the smallest Activ filler pass), keeping the
    first with a margin of FILL_MARGIN to every global minimum density of DENSITY_MIN, else the one with the
    largest smallest margin. `poly_grid_first` True/False forces that order."""
    orders = (False, True) if poly_grid_first is None else (bool(poly_grid_first),)
    variants = [(o, small) for small in (True, False) for o in orders]

    def clear():
        for ci in [c.cell_index() for c in ly.each_cell() if c.name.startswith("fill_")]:
            ly.delete_cell(ci)

    best = None
    for k, (first, small) in enumerate(variants):
        if k:
            clear()
        area = draw_fill(ly, tc, bb, poly_grid_first=first, activ_small=small)
        m = density_margin(densities(ly, tc, bb))
        if best is None or m > best[0]:
            best = (m, (first, small), area)
        if m >= FILL_MARGIN:
            return area
    clear()
    draw_fill(ly, tc, bb, poly_grid_first=best[1][0], activ_small=best[1][1])
    return best[2]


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
