"""Hand-placed layout of the quantizer (cells/quantizer.py), drawn from raw SG13G2 layers.

The generic assembler put all 32 devices in one NMOS and one PMOS row (89 um wide) and every net on a
Metal3 track spanning its devices: the latch and SR-latch nodes carried 12-25 fF of wiring, 2-3x the
devices' own, and the latch regenerated at about half the schematic's rate at ss (PORTING.md, issue 4).
This drawing is specific to the double-tail latch + SR latch and mirror-symmetric about x = 0:

  band 1 (bottom): NMOS row (gate side up)  M3P MRP M1P MT1 CIP  (from the axis outwards, left half)
                   channel 1
                   PMOS row (gate side down) M2P MT2 RDP
  band 2 (top):    PMOS row (gate side up)   BPP DPP KPP JOP
                   channel 2
                   NMOS row (gate side down) BNP DNP KNP IOP
  The right half is the mirror image with the partner devices (..N); the self-symmetric tails MT1 / MT2
  are drawn as two strips of half the fingers, one each side (parallel devices: LVS adds them).

  * Every device is a layout/mos.py draw_mos strip (no ring); its terminals reach Metal4 at access columns
    on the NMOS / PMOS half-pitch grids (as the assembler's rows), so Metal4 stubs of the two rows facing a
    channel never meet. A source (or a MOS capacitor's drain) on the row's supply joins the row's tap ring
    directly on Metal1 (no supply track).
  * Channel tracks (Metal3) span only their net's terminals; each channel's slot order is drawn by hand
    (SLOTS): partner nets on one slot when their spans do not overlap, crossing partner pairs (lp/ln,
    lpb/lnb, qi/qbi) on adjacent slots between grounded shield tracks, so both nets of a pair see the same
    neighbours.
  * lp / ln leave band 1 without a track: the latch PMOS drain column (M2P.d) and the SR buffer PMOS gate
    column (BPP.g) are on one x, joined by a straight Metal4 line across the two PMOS rows.
  * Pins: Metal5 columns left / right of the rows with the pin shape at the bottom edge (as the assembler's
    risers), inner first: inp, vdd, clk, clkb, vss, q on the left; inn, vdd, clk, clkb, vss, qb on the right.
    The supplies and clocks have a column on both sides (pin shape on the left one): a clk column on one side
    only ran its track beside the inp track and gave clk-inp 0.55 fF against clk-inn 0.26 fF, a differential
    kick at every clock edge. Inputs innermost, outputs outermost; the shields are tapped at both vss columns.
  * Rows are aligned at their gate side (the side facing their channel): shorter stubs for the narrower
    devices; a supply source reaches the ring over a longer Metal1 strap.

Rule numbers come from kit/rules.py through the primitives' and the assembler's derived sizes.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..errors import SorezoError
from ..kit.rules import R
from ..layout.assemble import (CH_MARGIN, DEV_GAP, EDGE_GAP, PIN_H, RAIL_W, RING_W, RISER_SP, TRACK_PITCH, TRACK_W,
                               LayoutResult)
from ..layout.mos import COL_PITCH, RING_MARGIN, draw_mos
from ..layout.primitives import AREA_PAD, VIA, VIA_PAD, Shapes, nm, snap, tap_ring, via_stack, write_cell_gds
from ..netlist import Circuit, Device

P = COL_PITCH
OFF = {"nmos": P // 2, "pmos": 0}     # access-column grid offset per kind (as the assembler's rows)
PAD_MARGIN = 100                      # row content: via pads reach 50 nm below a strip's source bar

# rows: (kind, gate side faces "up" or "down", devices of the left half from the axis outwards,
# each (name, column order left to right, anchor)) ; anchor = (terminal, (device, terminal)) to put a
# terminal column on the x of another device's terminal column (the lp Metal4 line)
ROWS = {
    "n1": ("nmos", "up", [("M3P", "sdg"), ("MRP", "gsd"), ("M1P", "sgd"), ("MT1", "gsd"), ("CIP", "sdg")]),
    "p1": ("pmos", "down", [("M2P", "sdg"), ("MT2", "gsd"), ("RDP", "sgd")]),
    "p2": ("pmos", "up", [("BPP", "sdg"), ("DPP", "sdg"), ("KPP", "sgd"), ("JOP", "dsg")]),
    "n2": ("nmos", "down", [("BNP", "sdg"), ("DNP", "sdg"), ("KNP", "sgd"), ("IOP", "dsg")]),
}
ANCHOR = {"BPP": ("g", ("M2P", "d"))}
BRIDGES = [(("M2P", "d"), ("BPP", "g"))]          # Metal4 line between two aligned terminal columns
SELF = ("MT1", "MT2")                             # self-symmetric: half the fingers each side
# channel slots bottom to top; a tuple = partner nets sharing a slot (non-overlapping spans); "|" = shield
SLOTS = {
    "c1": [("inp", "inn"), "|", ("ts",), ("dip", "din"), "|", ("lp",), ("ln",), "|", ("clk",), ("tl",), ("clkb",)],
    "c2": ["|", ("lpb",), ("lnb",), "|", ("qbi",), ("qi",), "|", ("lp", "ln"), ("q", "qb")],
}
CHANNEL_ROWS = {"c1": ("n1", "p1"), "c2": ("p2", "n2")}   # (row below, row above)
# pin columns left / right of the rows, inner first: inputs innermost, outputs outermost
COLS_L = ["inp", "vdd", "clk", "clkb", "vss", "q"]
COLS_R = ["inn", "vdd", "clk", "clkb", "vss", "qb"]
COL_W = {"vdd": 1200, "vss": 1200}
PIN_COLS = 600


def _partner(name: str) -> str:
    if name in SELF:
        return name
    return name[:-1] + ("N" if name[-1] == "P" else "P")


class _Placed:
    def __init__(self, dev: Device, m, t: db.Trans, kind: str):
        self.dev, self.m, self.t, self.kind = dev, m, t, kind
        self.acc = {k: t * db.Point(x, y) for k, (x, y, _) in m.access.items()}
        self.box = m.bbox.transformed(t)
        self.src_bar = db.Box(m.bbox.left, 0, m.bbox.right, VIA_PAD).transformed(t)

    def net(self, term: str) -> str:
        return self.dev.nets["dgs".index(term)]


def _strip(dev: Device, kind: str, nf: int, order: str, x_right: int, anchor: tuple[str, int] | None = None):
    """draw_mos strip with its three access columns on the kind's grid (absolute x = OFF mod P), in `order`
    left to right, placed as far right as its box allows (right edge <= x_right) or with terminal
    anchor[0]'s column at x = anchor[1]. Returns (MosLayout in local x, tx, absolute columns)."""
    m0 = draw_mos(kind, dev.w_um, dev.l_um, nf, 1, ring=False, x0=0)
    ac = (m0.active.left + m0.active.right) // 2

    def at(tx):     # columns on the grid nearest to the active centre at translation tx
        if anchor:
            c0 = anchor[1] - order.index(anchor[0]) * P
        else:
            c0 = tx + ac - P
            c0 = c0 - ((c0 - OFF[kind]) % P) + (P if (c0 - OFF[kind]) % P > P // 2 else 0)
        cols = {t: c0 + i * P for i, t in enumerate(order)}
        return draw_mos(kind, dev.w_um, dev.l_um, nf, 1, cols={t: c - tx for t, c in cols.items()}, ring=False,
                        x0=0), cols

    if anchor:
        c_mid = anchor[1] - order.index(anchor[0]) * P + P
        tx = snap(c_mid - ac)
        m, cols = at(tx)
        if m.bbox.right + tx > x_right:
            tx -= snap(m.bbox.right + tx - x_right) + 5
            m, cols = at(tx)
        return m, tx, cols
    tx = snap(x_right - m0.bbox.right)
    best = None
    for _ in range(8):
        m, cols = at(tx)
        over = m.bbox.right + tx - x_right
        if over <= 0 and (best is None or tx > best[1]):
            best = (m, tx, cols)
        if over == 0:
            break
        tx -= over if over > 0 else -min(-over, 5 * 20)
        tx = snap(tx)
    tx = snap(x_right - m0.bbox.right)
    for _ in range(100):            # fallback: step left until the strip fits
        if best is not None:
            break
        m, cols = at(tx)
        if m.bbox.right + tx <= x_right:
            best = (m, tx, cols)
        tx -= 50
    if best is None:
        raise SorezoError(f"quantizer layout: no fit for {dev.name}")
    return best


def draw_quantizer(circuit: Circuit, gds_path: Path, top: str) -> LayoutResult:
    devs = {d.name: d for d in circuit.devices}
    drawn = set()
    for r in ROWS.values():
        for name, _ in r[2]:
            drawn |= {name, _partner(name)}
    if drawn != set(devs):
        raise SorezoError(f"quantizer layout: devices {sorted(set(devs) ^ drawn)} not in the hand placement")
    sh = Shapes()
    placed: dict[str, list[_Placed]] = {}
    rows: dict[str, list[_Placed]] = {}
    # ---- x placement per row (local y: source bar at 0, gate side up) ----
    row_local: dict[str, list[tuple[str, object, int]]] = {}
    for rk, (kind, face, items) in ROWS.items():
        x_right = -(DEV_GAP // 2)
        out = []
        for name, order in items:
            d = devs[name]
            if d.kind != kind:
                raise SorezoError(f"quantizer layout: {name} is {d.kind}, row {rk} is {kind}")
            nf = d.nf * d.m
            if name in SELF:
                if nf % 2:
                    raise SorezoError(f"quantizer layout: {name} needs an even finger count ({nf})")
                nf //= 2
            anc = None
            if name in ANCHOR:
                term, (dn, dt) = ANCHOR[name]
                ref = next(pl for pl in row_local_all(row_local) if pl[0] == dn)
                anc = (term, ref[3][dt])
            m, tx, cols = _strip(d, kind, nf, order, x_right, anc)
            out.append((name, m, tx, cols))
            x_right = m.bbox.left + tx - DEV_GAP
        row_local[rk] = out
    x_min = min(m.bbox.left + tx for v in row_local.values() for (_, m, tx, _) in v)
    # ---- y stack ----
    ring_x0 = x_min - RING_MARGIN
    ring_x1 = -ring_x0
    y = RAIL_W + RING_W                         # bottom ring's inner edge (rail below it)
    rings = {}
    chan_y = {}

    def row_height(rk):
        return max(m.bbox.top for (_, m, _, _) in row_local[rk]) + PAD_MARGIN

    def place_row(rk, y_src, flip):
        kind = ROWS[rk][0]
        out = []
        top_max = max(m.bbox.top for (_, m, _, _) in row_local[rk])
        y_row = y_src
        for name, m, tx, _ in row_local[rk]:
            # gate sides on one line facing the channel (shorter stubs for the narrower devices; a supply
            # source reaches the ring over a longer Metal1 strap)
            dy = top_max - m.bbox.top
            y_src = y_row - dy if flip else y_row + dy
            for side in (1, -1):
                dname = name if side == 1 else _partner(name)
                if flip:
                    t = db.Trans(db.Trans.M0, tx, y_src) if side == 1 else db.Trans(db.Trans.R180, -tx, y_src)
                else:
                    t = db.Trans(tx, y_src) if side == 1 else db.Trans(db.Trans.M90, -tx, y_src)
                pl = _Placed(devs[dname], m, t, kind)
                sh.add(m.shapes, t)
                out.append(pl)
                placed.setdefault(dname, []).append(pl)
        rows[rk] = out
        return out

    # band 1 NMOS, gate up
    y_src = y + RING_MARGIN + PAD_MARGIN
    place_row("n1", y_src, False)
    top_n1 = y_src + row_height("n1")
    rings["n1"] = tap_ring(sh, ring_x0, y, ring_x1, top_n1 + RING_MARGIN, "ptap")
    y_bottom_rail = (rings["n1"][1] - RAIL_W, rings["n1"][1] + RING_W)
    chan_y["c1"] = rings["n1"][3] + nm(R["pSD_c1"]) + CH_MARGIN
    c1_top = chan_y["c1"] + (len(SLOTS["c1"]) - 1) * TRACK_PITCH + TRACK_W
    # band 1 PMOS, gate down
    y_in = c1_top + CH_MARGIN + RING_W
    y_src = y_in + RING_MARGIN + row_height("p1")
    place_row("p1", y_src, True)
    rings["p1"] = tap_ring(sh, ring_x0, y_in, ring_x1, y_src + PAD_MARGIN + RING_MARGIN, "ntap")
    # band 2 PMOS, gate up (rings joined by a Metal1 strap, one NWell)
    gap = RAIL_W
    y_in = rings["p1"][3] + gap + RING_W
    y_src = y_in + RING_MARGIN + PAD_MARGIN
    place_row("p2", y_src, False)
    top_p2 = y_src + row_height("p2")
    rings["p2"] = tap_ring(sh, ring_x0, y_in, ring_x1, top_p2 + RING_MARGIN, "ntap")
    vdd_strap = (rings["p1"][3] - RING_W, rings["p2"][1] + RING_W)
    chan_y["c2"] = rings["p2"][3] + CH_MARGIN
    c2_top = chan_y["c2"] + (len(SLOTS["c2"]) - 1) * TRACK_PITCH + TRACK_W
    # band 2 NMOS, gate down
    y_in = c2_top + nm(R["pSD_c1"]) + CH_MARGIN + RING_W
    y_src = y_in + RING_MARGIN + row_height("n2")
    place_row("n2", y_src, True)
    rings["n2"] = tap_ring(sh, ring_x0, y_in, ring_x1, y_src + PAD_MARGIN + RING_MARGIN, "ptap")
    y_top_rail = (rings["n2"][3] - RING_W, rings["n2"][3] + RAIL_W)
    e = nm(R["NW_e"])
    sh.box("NWell", rings["p1"][0] - e, rings["p1"][1] - e, rings["p2"][2] + e, rings["p2"][3] + e)
    # ---- pin / supply columns ----
    col_x: dict[tuple[str, str], int] = {}
    xl = rings["n1"][0] - EDGE_GAP
    for n in COLS_L:
        w = COL_W.get(n, PIN_COLS)
        c = snap(xl - w / 2)
        col_x[("L", n)] = c
        xl = c - w // 2 - RISER_SP
    xr = rings["n1"][2] + EDGE_GAP
    for n in COLS_R:
        w = COL_W.get(n, PIN_COLS)
        c = xr + w // 2
        c += (-c) % 5
        col_x[("R", n)] = c
        xr = c + w // 2 + RISER_SP
    x_lo = min(col_x.values()) - 1000
    x_hi = max(col_x.values()) + 1000
    # supply rails across the columns
    sh.box("Metal1", x_lo + 400, y_bottom_rail[0], x_hi - 400, y_bottom_rail[1])
    sh.box("Metal1", x_lo + 400, y_top_rail[0], x_hi - 400, y_top_rail[1])
    sh.box("Metal1", x_lo + 400, vdd_strap[0], x_hi - 400, vdd_strap[1])
    # ---- supply connections of the devices ----
    row_supply = {"n1": ("vss", rings["n1"]), "n2": ("vss", rings["n2"]), "p1": ("vdd", rings["p1"]),
                  "p2": ("vdd", rings["p2"])}
    h = VIA_PAD // 2
    terms: list[tuple[str, str, int, int]] = []          # (row, net, x, y) of Metal4 access points to route
    for rk, pls in rows.items():
        sup, rg = row_supply[rk]
        for pl in pls:
            s_net, d_net = pl.net("s"), pl.net("d")
            if pl.net("g") == sup:
                raise SorezoError(f"quantizer layout: {pl.dev.name} gate on the supply")
            if s_net == sup:
                b = pl.src_bar
                # Metal1 from the source bar to the ring's inner edge on the facing side
                if ROWS[rk][1] == "up":            # source bars face the ring's bottom side
                    sh.box("Metal1", b.left, rg[1] + RING_W - 5, b.right, b.top)
                else:
                    sh.box("Metal1", b.left, b.bottom, b.right, rg[3] - RING_W + 5)
            else:
                terms.append((rk, s_net, pl.acc["s"].x, pl.acc["s"].y))
            if d_net == sup:
                if s_net != sup:
                    raise SorezoError(f"quantizer layout: {pl.dev.name} drain on the supply, source not")
                # drain strap to source bar: Metal2 line at the drain column, Via1 onto the source bar
                xd, yd = pl.acc["d"].x, pl.acc["d"].y
                ys = pl.src_bar.center().y
                sh.box("Metal2", xd - h, min(yd, ys) - h, xd + h, max(yd, ys) + h)
                hv = VIA // 2
                sh.box("Via1", xd - hv, ys - hv, xd + hv, ys + hv)
                sh.box("Metal1", xd - h, ys - h, xd + h, ys + h)
            else:
                terms.append((rk, d_net, pl.acc["d"].x, pl.acc["d"].y))
            terms.append((rk, pl.net("g"), pl.acc["g"].x, pl.acc["g"].y))
    # ---- Metal4 bridges (aligned columns across rows) ----
    for (da, ta), (db_, tb) in BRIDGES:
        for name_a, name_b in ((da, db_), (_partner(da), _partner(db_))):
            a, b = placed[name_a][0], placed[name_b][0]
            pa, pb = a.acc[ta], b.acc[tb]
            if pa.x != pb.x or a.net(ta) != b.net(tb):
                raise SorezoError(f"quantizer layout: bridge {name_a}.{ta} - {name_b}.{tb} not aligned / same net")
            sh.box("Metal4", pa.x - h, min(pa.y, pb.y) - h, pa.x + h, max(pa.y, pb.y) + h)
    # ---- channel tracks ----
    pins = {}
    landed: list[tuple[int, int]] = []
    for ch, slots in SLOTS.items():
        below, above = CHANNEL_ROWS[ch]
        y0 = chan_y[ch]
        slot_of = {}
        shields = []
        for i, s in enumerate(slots):
            if s == "|":
                shields.append(i)
            else:
                for n in s:
                    slot_of[n] = i
        chan_terms = [(n, x, yy) for (rk, n, x, yy) in terms if rk in (below, above)]
        xs: dict[str, list[int]] = {}
        for n, x, yy in chan_terms:
            if n not in slot_of:
                raise SorezoError(f"quantizer layout: net {n} has no slot in channel {ch}")
            xs.setdefault(n, []).append(x)
        for n, v in xs.items():
            ends = list(v) + [col_x[(sd, n)] for sd in ("L", "R") if (sd, n) in col_x]
            yt = y0 + slot_of[n] * TRACK_PITCH + TRACK_W // 2
            sh.box("Metal3", min(ends) - h, yt - TRACK_W // 2, max(ends) + h, yt + TRACK_W // 2)
        hv = VIA // 2
        for n, x, yy in chan_terms:
            yt = y0 + slot_of[n] * TRACK_PITCH + TRACK_W // 2
            sh.box("Metal4", x - h, min(yy, yt) - h, x + h, max(yy, yt) + h)
            sh.box("Via3", x - hv, yt - hv, x + hv, yt + hv)
        # pin landings on their columns
        for n, v in xs.items():
            for side in ("L", "R"):
                if (side, n) in col_x:
                    x = col_x[(side, n)]
                    yt = y0 + slot_of[n] * TRACK_PITCH + TRACK_W // 2
                    _land(sh, x, yt, landed)
        # shields: full width, tapped at both vss columns
        for i in shields:
            yt = y0 + i * TRACK_PITCH + TRACK_W // 2
            xa, xb = col_x[("L", "vss")], col_x[("R", "vss")]
            sh.box("Metal3", xa - h, yt - TRACK_W // 2, xb + h, yt + TRACK_W // 2)
            _land(sh, xa, yt, landed)
            _land(sh, xb, yt, landed)
    # ---- columns: Metal5 from the bottom edge to the highest landing; supplies full height ----
    y_lo = y_bottom_rail[0]
    y_hi = y_top_rail[1]
    for (side, n), x in col_x.items():
        w = COL_W.get(n, PIN_COLS)
        if n in ("vdd", "vss"):
            top_ = y_hi
            ys = [sum(y_bottom_rail) // 2, sum(y_top_rail) // 2] if n == "vss" else [sum(vdd_strap) // 2]
            for yv in ys:
                via_stack(sh, x, yv, "Metal1", "Metal5")
        else:
            ly_ = [yy for (xx, yy) in landed if xx == x]
            if not ly_:
                raise SorezoError(f"quantizer layout: pin column {n} has no track")
            top_ = max(ly_) + AREA_PAD
        sh.box("Metal5", x - w // 2, y_lo, x + w // 2, top_)
        if n in circuit.pins and n not in pins:
            r = (x - w // 2, y_lo, x + w // 2, y_lo + PIN_H)
            sh.box("Metal5.pin", *r)
            sh.text("Metal5.text", n, x, y_lo + PIN_H // 2)
            pins[n] = ("Metal5", tuple(v / 1000 for v in r))
    missing = [p for p in circuit.pins if p not in pins]
    if missing:
        raise SorezoError(f"quantizer layout: pins {missing} not drawn")
    gds_path, bbox = write_cell_gds(sh, top, gds_path)
    return LayoutResult(gds_path, top, bbox, pins,
                        devices={k: (v[0].box.left / 1000, v[0].box.bottom / 1000) for k, v in placed.items()},
                        axis_um=0.0)


def _land(sh: Shapes, x: int, y: int, landed: list):
    """Metal3 track onto a Metal5 column: Via3 + Via4 with an area-safe Metal4 pad."""
    hv = VIA // 2
    sh.box("Via3", x - hv, y - hv, x + hv, y + hv)
    sh.box("Via4", x - hv, y - hv, x + hv, y + hv)
    hp = AREA_PAD // 2
    sh.box("Metal4", x - hp, y - hp, x + hp, y + hp)
    landed.append((x, y))


def row_local_all(row_local):
    for v in row_local.values():
        for item in v:
            yield item
