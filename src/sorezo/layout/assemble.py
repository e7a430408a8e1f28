"""Cell assembler: 2-D banded layout of every MOS of a Circuit.

Placement (see placement.py): devices are multi-finger strips (shared S/D diffusion, alternating
S/D, poly dummies at both strip ends); each device is cut into a few equal units per matched group
(min_pair_units, default 2 -> ABBA-style common centroid of P/N partners about the axis, each unit
one multi-finger strip). Rows are mirror-symmetric about one vertical axis shared by the whole cell.

2-D folding: the (kind, group) blocks are bin-packed into K NMOS rows and K PMOS rows; NMOS row i and
PMOS row i form band i (NMOS row, Metal3 channel, PMOS row). Bands are stacked, odd bands mirrored
in y, so facing rows are of the same kind: their Metal1 tie rails are merged into one wide vss / vdd
strap (and the two NWells into one). K is chosen (1..6) for the smallest area with a near-square
aspect ratio.

Routing per band: every terminal is a Metal1..Metal4 via stack in its device; a Metal4 stub drops to
the net's Metal3 track in the band channel. Heavily loaded nets (supplies, nets with many terminals:
the tank nodes) get wide tracks (several track slots merged). Nets used in more than one band, and
all pins, get a vertical Metal5 riser in an edge column (left of the cell for nets whose devices lie
left of the axis, right for their mirror nets, both sides for self-symmetric nets such as the
supplies), tied to the net's track in every band by Via3/Via4 stacks. Pins: Metal5 pin shape + label
at the bottom end of the net's (left) riser; partner pin nets (outp/outn, inp/inn) sit in adjacent
left risers.

Compact mode (compact=True, opt-in per cell through the cell module's layout_options(); the resonator
and trim DACs keep the default, byte-identical): for small fast cells. Use with min_pair_units=1 (each
partner device one strip, one each side of the axis). The group order of every row (innermost first) is
chosen by greedy insertion moves for the smallest sum of net x extents over the band's NMOS and PMOS rows,
a pin or band-crossing net counting its way to the nearer row end (its edge riser); signal nets get
single-width tracks; partner pin nets are mirrored (left / right riser) like any other net pair, so
their wiring is equal. Options that go with it: bands (e.g. 1: no band-crossing internal nets),
band_of (the designer's band per device: fast nets stay inside a band), riser_order (edge riser
columns, inner first: supplies between a sensitive input and a digital output), net_weight (critical
nets in the ordering cost). label_nets=True labels internal nets on their tracks for debugging only
(PEX names the nets; LVS then reports them as extra pins).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import SorezoError
from ..kit.rules import R
from ..netlist import Circuit, Device
from .mos import COL_PITCH, RING_MARGIN, draw_mos
from .placement import mirror_partners, orient, plan_row
from .primitives import _G as GRID_DBU
from .primitives import AREA_PAD, VIA, VIA_PAD, Shapes, first_fit, nm, tap_ring, via_stack, write_cell_gds

RING_W = nm(R["Cnt_a"]) + 2 * nm(R["Cnt_c"])
RAIL_W = 1000                                   # extra Metal1 rail width outside each ring
TRACK_W = VIA_PAD
TRACK_PITCH = VIA_PAD + nm(R["Mn_e"]) + 70      # 0.6 um (wide-line space honoured)
TRACK_GAP = 400                                 # end-to-end gap of two nets sharing a track
CH_MARGIN = max(nm(R["NW_f"]), nm(R["NW_d"])) + 600
MIN_TRACK = 600                                 # Metal3 min area with TRACK_W
BAND_GAP = 1000                                 # gap between stacked bands (filled for same-kind rails)
RISER_SP = nm(R["Mn_e"]) + 260                  # Metal5 riser spacing (0.5 um)
RISER_W = {1: 600, 2: 1200, 3: 2000}            # Metal5 riser width per track weight
EDGE_GAP = 800                                  # riser column to ring rail
PIN_H = 1000
MIN_PAIR = 2
ORDER_EVALS = 300                               # compact mode: row-order trials per band
DEV_GAP = max(nm(R["Gat_b"]), nm(R["Mn_b"]), nm(R["Act_b"])) + 400



def _first_fit(ends: list[int], lo: int, hi: int, w: int) -> int:
    """First-fit allocation of w adjacent channel tracks (primitives.first_fit with the cell's track gap)."""
    return first_fit(ends, lo, hi, w, TRACK_GAP)

@dataclass
class LayoutResult:
    gds: Path
    top: str
    bbox_um: tuple[float, float, float, float]
    pins: dict[str, tuple[str, tuple[float, float, float, float]]]   # net -> (layer, rect um)
    obstructions: tuple[str, ...] = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
    devices: dict[str, tuple[float, float]] = field(default_factory=dict)  # device -> first unit origin um
    units: dict[str, list[tuple[float, float, bool]]] = field(default_factory=dict)  # (x, y, mirrored)
    axis_um: float = 0.0                       # vertical symmetry axis of all rows
    rows: dict[str, list[str]] = field(default_factory=dict)   # row -> unit sequence left to right
    partners: dict[str, str] = field(default_factory=dict)     # device -> mirror partner (self = shared)
    centroid_um: dict[str, float] = field(default_factory=dict)  # device centroid x - axis (finger weighted)
    bands: int = 1


def _check(c: Circuit, substrate: str) -> tuple[str | None, str | None]:
    well = None
    for d in c.devices:
        if d.kind == "rppd":
            continue          # placed in a PMOS row (over its NWell): its bulk is checked below
        if d.kind not in ("nmos", "pmos"):
            raise SorezoError(f"layout_circuit: device {d.name}: kind {d.kind} not supported by the assembler")
        b = d.nets[3]
        if d.kind == "nmos" and b != substrate:
            raise SorezoError(f"layout_circuit: nmos {d.name} bulk {b!r} is not the substrate net {substrate!r}")
        if d.kind == "pmos":
            if b == substrate:
                raise SorezoError(f"layout_circuit: pmos {d.name} bulk on substrate net {substrate!r}")
            if well is not None and b != well:
                raise SorezoError(f"layout_circuit: pmos bulks on two nets ({well!r}, {b!r}); one NWell only")
            well = b
    nsub = substrate if any(d.kind == "nmos" for d in c.devices) else None
    for d in c.devices:
        if d.kind == "rppd" and (well is None or d.nets[2] != well):
            raise SorezoError(f"layout_circuit: rppd {d.name} bulk {d.nets[2]!r} is not the PMOS well net {well!r} "
                              "(resistors are drawn in a PMOS row, over its NWell)")
    return nsub, well


def _row_kind(d: Device) -> str:
    """Row a device is placed in: rppd resistors (opt-in, a cell that has them) go into the PMOS rows."""
    return "pmos" if d.kind in ("pmos", "rppd") else d.kind


_UNIT_CACHE: dict[tuple, object] = {}
_OPT = {"n_via": 1}       # per-call drawing options (layout_circuit sets them; default = the default layout)


def _row(devs: list[Device], kind: str, col_off: int, partner: dict[str, str], nmap: dict[str, str],
         min_pair: int, order: list[str] | None = None):
    """Place a row (gate side up frame) mirror-symmetric about x = 0 from its RowPlan.

    Units are packed DEV_GAP apart; inside each unit the access columns are shifted so they land
    on col_off mod COL_PITCH in the row frame (the axis is at a multiple of COL_PITCH, so the
    mirrored right-half units, Trans M90 of their left slots, land on the same grid).
    Returns (Shapes, stubs [(net,x,y)], unit origins {device: [(x, y, mirrored)]}, min x, plan)."""
    plan = plan_row(devs, partner, nmap, min_pair, strips=True, order=order)
    sh = Shapes()
    stubs: list[tuple[str, int, int]] = []
    origins: dict[str, list[tuple[int, int, bool]]] = {}
    cache = _UNIT_CACHE
    centres: dict[str, list[tuple[int, int]]] = {}   # device -> [(active centre x, fingers)]

    def unit(d: Device, f: int, sh_: int = 0):
        key = (d.kind if d.kind == "rppd" else kind, col_off, d.w_um, d.l_um, f, sh_, _OPT["n_via"])
        if key not in cache:
            c0 = col_off + sh_
            cols = {"g": c0, "d": c0 + COL_PITCH, "s": c0 + 2 * COL_PITCH}
            if d.kind == "rppd":
                from .rppd import draw_rppd
                m = draw_rppd(d.w_um, d.l_um, cols, n_via=_OPT["n_via"])
            else:
                m = draw_mos(kind, d.w_um, d.l_um, f, 1, cols=cols, dummies=True, ring=False,
                             x0=COL_PITCH // 2, n_via=_OPT["n_via"])
            assert m.bbox.left >= 0, m.bbox
            cache[key] = m
        return cache[key]

    def put(d: Device, f: int, t: db.Trans, mirrored: bool, shift: int = 0):
        m = unit(d, f, shift)
        sh.add(m.shapes, t)
        o = t * db.Point(0, 0)
        origins.setdefault(d.name, []).append((o.x, o.y, mirrored))
        c = t * m.active.center()
        centres.setdefault(d.name, []).append((c.x, f))
        for term, net in (zip("ds", d.nets[:2]) if d.kind == "rppd" else zip("dgs", d.nets[:3])):
            ax, ay, _ = m.access[term]
            p = t * db.Point(ax, ay)
            stubs.append((net, p.x, p.y))

    # centre block (odd leftovers of self-symmetric devices), contiguous around the axis
    widths = [unit(d, f).bbox.right for (d, f) in plan.centre]
    total = sum(widths) + DEV_GAP * max(len(widths) - 1, 0)
    x = -(-(-total // 2) // COL_PITCH) * COL_PITCH if widths else 0
    lo, hi = 0, 0
    for (d, f), w in zip(plan.centre, widths):
        put(d, f, db.Trans(x, 0), False)
        lo, hi = min(lo, x + unit(d, f).bbox.left), max(hi, x + w)
        x = -(-(x + w + DEV_GAP) // COL_PITCH) * COL_PITCH
    lim = min(lo, -hi) - DEV_GAP if plan.centre else -(DEV_GAP // 2 + 5)
    # token slots, inner -> outer
    slots: list[tuple[int, int]] = [(0, 0)] * len(plan.tokens)     # (origin x, column shift)
    for i in reversed(range(len(plan.tokens))):
        tk = plan.tokens[i]
        ox = lim - unit(tk.left, tk.fingers).bbox.right
        for _ in range(2 * COL_PITCH):
            s_ = (-ox) % COL_PITCH
            r = unit(tk.left, tk.fingers, s_).bbox.right
            if ox + r <= lim:
                break
            ox = min(ox - GRID_DBU, lim - r)
        else:
            raise SorezoError(f"layout_circuit: no slot for a unit of {tk.left.name}")
        slots[i] = (ox, s_)
        lim = ox + unit(tk.left, tk.fingers, s_).bbox.left - DEV_GAP
    b = [unit(tk.left, tk.fingers, s_).bbox for tk, (_, s_) in zip(plan.tokens, slots)]
    orient(plan.tokens, [-(ox + (bb.left + bb.right) // 2) for (ox, _), bb in zip(slots, b)])
    for tk, (ox, s_) in zip(plan.tokens, slots):
        put(tk.left, tk.fingers, db.Trans(ox, 0), False, s_)
        put(tk.right, tk.fingers, db.Trans(db.Trans.M90, -ox, 0), True, s_)
    xmin = min([ox + bb.left for (ox, _), bb in zip(slots, b)] + [lo])
    centroid = {k: sum(x * f for x, f in v) / sum(f for _, f in v) for k, v in centres.items()}
    return sh, stubs, origins, xmin, plan, centroid


def _blocks(devs: list[Device], partner: dict[str, str]) -> list[list[Device]]:
    """Placement blocks: matched group (or a device with its partner)."""
    g: dict[str, list[Device]] = {}
    for d in devs:
        key = d.group or "~" + min(d.name, partner.get(d.name, d.name))
        g.setdefault(key, []).append(d)
    return list(g.values())


def _pack(blocks: list[list[Device]], widths: list[int], k: int) -> list[list[Device]]:
    """Longest-processing-time bin packing of blocks into k rows."""
    rows: list[list[Device]] = [[] for _ in range(k)]
    load = [0] * k
    for i in sorted(range(len(blocks)), key=lambda i: -widths[i]):
        j = min(range(k), key=lambda j: load[j])
        rows[j] += blocks[i]
        load[j] += widths[i]
    return rows


def _draw_band(nrow, prow, ring_left: int, ring_right: int, axis: int, nsub, well,
               weight: dict[str, int], riser_x: dict[str, list[int]], pins: tuple[str, ...],
               label_nets: bool = False, sym: dict[str, str] | None = None, side: dict[str, str] | None = None):
    """One band in its own frame (y from 0): NMOS row, channel, PMOS row.
    Returns (Shapes, origins, track y per net, has_n, has_p)."""
    out = Shapes()
    stubs: list[tuple[str, int, int]] = []
    origins: dict[str, list[tuple[int, int, bool]]] = {}
    half = COL_PITCH // 2
    tie_x = ring_left + RING_MARGIN + COL_PITCH
    tie_x = -(-tie_x // COL_PITCH) * COL_PITCH + half
    ptie_x = tie_x + half
    y = RAIL_W + RING_W + RING_MARGIN
    if nrow is not None:
        sh, st, org = nrow[0], nrow[1], nrow[2]
        b = sh.bbox()
        t = db.Trans(axis, y - b.bottom)
        out.add(sh, t)
        stubs += [(n, x + axis, yy + t.disp.y) for (n, x, yy) in st]
        for k, v in org.items():
            origins.setdefault(k, []).extend((u[0] + axis, u[1] + t.disp.y, u[2]) for u in v)
        cb = sh.bbox().transformed(t)
        X0, Y0, X1, Y1 = tap_ring(out, ring_left, cb.bottom - RING_MARGIN, ring_right, cb.top + RING_MARGIN, "ptap")
        out.box("Metal1", X0, Y0 - RAIL_W, X1, Y0 + RING_W)
        yc = Y1 - RING_W // 2
        via_stack(out, tie_x, yc, "Metal1", "Metal4")
        out.box("Metal4", tie_x - AREA_PAD // 2, yc - AREA_PAD // 2, tie_x + AREA_PAD // 2, yc + AREA_PAD // 2)
        stubs.append((nsub, tie_x, yc))
        ch0 = Y1 + nm(R["pSD_c1"]) + CH_MARGIN
    else:
        ch0 = y
    nets_x: dict[str, list[int]] = {}
    if prow is not None:
        psh, pst, porg = prow[0], prow[1], prow[2]
        pst = [(n, x + axis, yy) for (n, x, yy) in pst]
        for (n, x, _) in pst:
            nets_x.setdefault(n, []).append(x)
        nets_x.setdefault(well, []).append(ptie_x)
    for (n, x, _) in stubs:
        nets_x.setdefault(n, []).append(x)
    spans = {}
    for n, xs in nets_x.items():
        xs = xs + riser_x.get(n, [])
        lo, hi = min(xs) - VIA_PAD, max(xs) + VIA_PAD
        if hi - lo < MIN_TRACK:
            hi = lo + MIN_TRACK
        spans[n] = (lo, hi)
    shields: list[int] = []     # symmetric mode: slots of full-width substrate shield tracks
    if sym is not None:
        nt: dict[str, list[int]] = {}
        for (n, _, _) in stubs:
            nt.setdefault(n, [0, 0])[0] += 1
        for (n, _, _) in (pst if prow is not None else []):
            nt.setdefault(n, [0, 0])[1] += 1
        pfrac = {n: c[1] / max(1, c[0] + c[1]) for n, c in nt.items()}
        slot_of, shields, spans = _sym_slots(spans, weight, axis, sym, nsub, well, riser_x, pfrac, side)
        tracks = [0] * (max([slot_of[n] + weight.get(n, 1) for n in slot_of] + [s + 1 for s in shields] + [0]))
    else:
        tracks, slot_of = [], {}
    # track allocation: weight-w nets take w adjacent slots; wide nets nearest the rows' middle
    for n in sorted(spans if sym is None else [], key=lambda k: (-weight.get(k, 1), spans[k][0], k)):
        lo, hi = spans[n]
        slot_of[n] = _first_fit(tracks, lo, hi, weight.get(n, 1))
    ty: dict[str, tuple[int, int]] = {}   # net -> (y0, y1) of its track
    for n, i in slot_of.items():
        w = weight.get(n, 1)
        y0 = ch0 + i * TRACK_PITCH
        ty[n] = (y0, y0 + (w - 1) * TRACK_PITCH + TRACK_W)
    ch1 = ch0 + max(len(tracks) - 1, 0) * TRACK_PITCH + TRACK_W
    for i in shields:
        # substrate shield between two crossing partner nets' tracks: tapped at the substrate risers
        xs = riser_x[nsub]
        y0 = ch0 + i * TRACK_PITCH
        out.box("Metal3", min(xs) - VIA_PAD, y0, max(xs) + VIA_PAD, y0 + TRACK_W)
        for x in xs:
            hv_ = VIA // 2
            out.box("Via3", x - hv_, y0 + TRACK_W // 2 - hv_, x + hv_, y0 + TRACK_W // 2 + hv_)
            out.box("Via4", x - hv_, y0 + TRACK_W // 2 - hv_, x + hv_, y0 + TRACK_W // 2 + hv_)
            out.box("Metal4", x - AREA_PAD // 2, y0 + TRACK_W // 2 - AREA_PAD // 2, x + AREA_PAD // 2,
                    y0 + TRACK_W // 2 + AREA_PAD // 2)
    for n, (lo, hi) in spans.items():
        out.box("Metal3", lo, ty[n][0], hi, ty[n][1])
        if label_nets and n not in pins:
            out.text("Metal3.text", n, (lo + hi) // 2, (ty[n][0] + ty[n][1]) // 2)
    if prow is not None:
        mir = db.Trans(db.Trans.M0, 0, 0)
        b = psh.bbox().transformed(mir)
        base = ch1 + CH_MARGIN + RING_W + RING_MARGIN
        t = db.Trans(axis, base - b.bottom) * mir
        out.add(psh, t)
        stubs += [(n, x, (t * db.Point(0, yy)).y) for (n, x, yy) in pst]
        for k, v in porg.items():
            origins.setdefault(k, []).extend((u[0] + axis, (t * db.Point(0, u[1])).y, u[2]) for u in v)
        cb = psh.bbox().transformed(t)
        X0, Y0, X1, Y1 = tap_ring(out, ring_left, cb.bottom - RING_MARGIN, ring_right, cb.top + RING_MARGIN, "ntap")
        out.box("Metal1", X0, Y1 - RING_W, X1, Y1 + RAIL_W)
        e = nm(R["NW_e"])
        out.box("NWell", X0 - e, Y0 - e, X1 + e, Y1 + e)
        yc = Y0 + RING_W // 2
        via_stack(out, ptie_x, yc, "Metal1", "Metal4")
        out.box("Metal4", ptie_x - AREA_PAD // 2, yc - AREA_PAD // 2, ptie_x + AREA_PAD // 2, yc + AREA_PAD // 2)
        stubs.append((well, ptie_x, yc))
    h, hv = VIA_PAD // 2, VIA // 2
    for (n, x, yy) in stubs:
        y0, y1 = ty[n]
        yt = y0 + TRACK_W // 2 if yy < y0 else y1 - TRACK_W // 2
        out.box("Metal4", x - h, min(yy, yt) - h, x + h, max(yy, yt) + h)
        out.box("Via3", x - hv, yt - hv, x + hv, yt + hv)
    # riser taps: Via3 + Via4 on every slot of the track, Metal4 pad over them
    for n, xs in riser_x.items():
        if n not in ty:
            continue
        y0, y1 = ty[n]
        for x in xs:
            ys = list(range(y0 + TRACK_W // 2, y1, TRACK_PITCH))
            for yv in ys:
                out.box("Via3", x - hv, yv - hv, x + hv, yv + hv)
                out.box("Via4", x - hv, yv - hv, x + hv, yv + hv)
            hp = AREA_PAD // 2
            out.box("Metal4", x - hp, ys[0] - hp, x + hp, ys[-1] + hp)
    return out, origins, ty, nrow is not None, prow is not None


def _sym_slots(spans: dict[str, tuple[int, int]], weight: dict[str, int], axis: int, nmap: dict[str, str],
               nsub, well, riser_x: dict[str, list[int]], pfrac: dict[str, float],
               side: dict[str, str] | None = None):
    """Mirror-symmetric track allocation (compact mode, opt-in: sym_tracks=True).

    Every slot holds a mirror-symmetric set of tracks: self-symmetric nets get spans symmetric about the
    axis; a partner net pair whose spans do not overlap shares one slot (mirrored spans); a crossing pair
    (both nets cross the axis, e.g. cross-coupled latch nodes) takes two adjacent slots between two
    equal neighbours (full-width substrate shield tracks between and around the pairs, so each net of a
    pair sees the other and a grounded track). Slots from the NMOS row up: the substrate net's track,
    the other nets with mostly NMOS terminals (packed left-edge first), the shielded crossing pairs (the
    more NMOS-connected lower), the nets with mostly PMOS terminals, the well net's track.
    pfrac: fraction of a net's terminal stubs in the PMOS row; side: the designer's group per net
    ("n": below the crossing pairs, "p": above; e.g. the inputs below, the clocks and digital outputs above).
    Returns (slot per net, shield slots, symmetric spans)."""
    mir = lambda lo, hi: (2 * axis - hi, 2 * axis - lo)
    sp: dict[str, tuple[int, int]] = {}
    crossing: list[tuple[str, str]] = []
    items: list[tuple[list[str], int, int]] = []        # (nets sharing one slot, lo, hi) for packing
    done: set[str] = set()
    for n in sorted(spans):
        if n in done:
            continue
        m = nmap.get(n, n)
        if m == n or m not in spans:
            lo, hi = spans[n]
            lo, hi = min(lo, 2 * axis - hi), max(hi, 2 * axis - lo)
            sp[n] = (lo, hi)
            done.add(n)
            if n not in (nsub, well):
                items.append(([n], lo, hi))
            continue
        a, b = sorted((n, m), key=lambda k: (spans[k][0] + spans[k][1], k))   # a: the left one
        ma = mir(*spans[b])
        lo, hi = min(spans[a][0], ma[0]), max(spans[a][1], ma[1])
        sp[a], sp[b] = (lo, hi), mir(lo, hi)
        done |= {a, b}
        if hi + TRACK_GAP <= sp[b][0]:
            items.append(([a, b], lo, sp[b][1]))
        else:
            crossing.append((a, b))
    slot_of: dict[str, int] = {}
    shields: list[int] = []
    i = 0

    def pack(its, i0: int, down: bool = False) -> int:
        ends: list[int] = []
        for nets, lo, hi in sorted(its, key=lambda t: (-max(weight.get(x, 1) for x in t[0]), t[1], t[0])):
            w = max(weight.get(x, 1) for x in nets)
            j = _first_fit(ends, lo, hi, w)
            for x in nets:
                slot_of[x] = (j, w)
        n = len(ends)
        for nets, _, _ in its:
            for x in nets:
                j, w = slot_of[x]
                slot_of[x] = i0 + (n - j - w if down else j)   # down: the first packed slot on top
        return i0 + n

    if nsub in sp:
        slot_of[nsub] = 0
        i = weight.get(nsub, 1)
    side = side or {}
    pf = lambda nets: sum({"n": 0.0, "p": 1.0}.get(side.get(x), pfrac.get(x, 0.5)) for x in nets) / len(nets)
    i = pack([t for t in items if pf(t[0]) <= 0.5], i, down=True)
    crossing.sort(key=lambda ab: (pf(ab), ab[0]))
    for (a, b) in crossing:
        shields.append(i)
        slot_of[a], slot_of[b] = i + 1, i + 2
        i += 3
    if crossing:
        shields.append(i)
        i += 1
    i = pack([t for t in items if pf(t[0]) > 0.5], i)
    if well in sp:
        slot_of[well] = i
        i += weight.get(well, 1)
    if nsub not in riser_x or not riser_x[nsub]:
        shields = []
    return slot_of, shields, sp


def _split(devs: list[Device], partner: dict[str, str], k: int) -> list[Device]:
    """Cut a device (with its partner) that is wider than ~a row share into j equal pieces
    <name>#<i> (layout-only; the LVS combines the parallel pieces back into one device)."""
    from .mos import SD_IN
    est = {d.name: d.nf * d.m * (nm(d.l_um) + SD_IN) + 2000 for d in devs}
    out: list[Device] = []
    for kind in ("nmos", "pmos"):
        ds = [d for d in devs if _row_kind(d) == kind]
        if not ds:
            continue
        target = sum(est[d.name] for d in ds) / k
        for d in ds:
            p = partner.get(d.name, d.name)
            width = est[d.name] * (2 if p != d.name else 1)
            nf = d.nf * d.m
            j = min(nf, max(1, -(-int(width) // int(0.9 * target))))  # never more pieces than fingers
            while nf % j and j < nf:
                j += 1
            if j == 1:
                out.append(d)
                continue
            for i in range(j):
                nm_, pn = f"{d.name}#{i}", f"{p}#{i}"
                out.append(Device(nm_, d.kind, d.nets, d.w_um, d.l_um, nf // j, 1, f"{d.group}#{i}"))
                partner[nm_] = pn if p != d.name else nm_
    return out


def _base(name: str) -> str:
    return name.split("#")[0]


def _wirelength(rows, skip: set[str], pins: tuple[str, ...] = (), net_weight: dict[str, float] | None = None) -> float:
    """Sum over signal nets of the x extent of their terminals in the given rows (row frames share the axis);
    a pin net also reaches its edge riser (the nearer row end). net_weight scales critical nets (default 1)."""
    lo: dict[str, int] = {}
    hi: dict[str, int] = {}
    x0, x1 = 0, 0
    for r in rows:
        if r is None:
            continue
        x0 = min(x0, r[3])
        x1 = max(x1, -r[3])
        for (n, x, _) in r[1]:
            if n in skip:
                continue
            lo[n] = min(lo.get(n, x), x)
            hi[n] = max(hi.get(n, x), x)
    w = net_weight or {}
    tot = 0.0
    for n in lo:
        ext = hi[n] - lo[n]
        if n in pins:
            ext += min(lo[n] - x0, x1 - hi[n])
        tot += w.get(n, 1.0) * ext
    return tot


def _order_band(n: list[Device], p: list[Device], partner, nmap, min_pair: int, skip: set[str],
                pins: tuple[str, ...] = (), net_weight: dict[str, float] | None = None):
    """Compact mode: group orders (innermost first) of the NMOS and PMOS rows of one band that shorten the
    signal wiring (sum of net x extents over both rows), by greedy insertion moves, rows alternately."""
    from .placement import group_key, plan_row

    def keys(devs):
        if not devs:
            return []
        plan = plan_row(devs, partner, nmap, min_pair, strips=True)
        seen: list[str] = []
        for tk in reversed(plan.tokens):            # inner -> outer
            g = group_key(tk.left, partner)
            if g not in seen:
                seen.append(g)
        for (d, _) in plan.centre:
            g = group_key(d, partner)
            if g not in seen:
                seen.insert(0, g)
        return seen

    orders = {"nmos": keys(n), "pmos": keys(p)}
    devs = {"nmos": n, "pmos": p}
    col = {"nmos": COL_PITCH // 2, "pmos": COL_PITCH}
    memo: dict[tuple, object] = {}

    def row(kind, order):
        key = (kind, tuple(order))
        if key not in memo:
            memo[key] = _row(devs[kind], kind, col[kind], partner, nmap, min_pair, order=list(order)) if devs[kind] else None
        return memo[key]

    def cost(on, op):
        return _wirelength([row("nmos", on), row("pmos", op)], skip, pins, net_weight)

    best = cost(orders["nmos"], orders["pmos"])
    # row layouts drawn at most (deterministic; large rows cost about a second each)
    budget = ORDER_EVALS if len(n) + len(p) <= 40 else ORDER_EVALS // 8
    for _ in range(6):
        improved = False
        for kind in ("nmos", "pmos"):
            cur = orders[kind]
            for i in range(len(cur)):
                for j in range(len(cur)):
                    if i == j or len(memo) > budget:
                        continue
                    trial = cur[:i] + cur[i + 1:]
                    trial.insert(j, cur[i])
                    c = cost(trial, orders["pmos"]) if kind == "nmos" else cost(orders["nmos"], trial)
                    if c < best:
                        best, cur, improved = c, trial, True
                        orders[kind] = cur
        if not improved:
            break
    return orders["nmos"], orders["pmos"]


def _build(circuit: Circuit, k: int, substrate: str, min_pair: int, compact: bool = False,
           label_nets: bool = False, net_weight: dict[str, float] | None = None,
           band_of: dict[str, int] | None = None, riser_order: list[str] | None = None,
           sym_tracks: bool = False, track_side: dict[str, str] | None = None, short_risers: bool = False):
    nsub, well = _check(circuit, substrate)
    partner, nmap = mirror_partners(list(circuit.devices))
    if band_of:
        k = max(band_of.values()) + 1
        devs = list(circuit.devices)
    else:
        devs = _split(list(circuit.devices), partner, k)
    kinds = {"nmos": [d for d in devs if _row_kind(d) == "nmos"], "pmos": [d for d in devs if _row_kind(d) == "pmos"]}
    rows: dict[str, list[list[Device]]] = {}
    for kind, ds in kinds.items():
        if not ds:
            rows[kind] = [[] for _ in range(k)]
            continue
        bl = _blocks(ds, partner)
        col_off = COL_PITCH // 2 if kind == "nmos" else COL_PITCH
        if band_of:
            # designer's band per device (compact cells): fast nets stay inside one band
            rows[kind] = [[] for _ in range(k)]
            for blk in bl:
                rows[kind][band_of.get(blk[0].name, 0)] += blk
            continue
        wid = [-2 * _row(b, kind, col_off, partner, nmap, min_pair)[3] for b in bl]
        # a matched group wider than a fair share of a row is split into its partner pairs /
        # self devices (they stay mirror-symmetric about the axis, in neighbouring rows)
        target = sum(wid) / k
        bl2, wid2 = [], []
        for b, w in zip(bl, wid):
            if w > 0.75 * target and len(b) > 1:
                seen = set()
                for d in b:
                    if d.name in seen:
                        continue
                    sub = [x for x in b if x.name in (d.name, partner.get(d.name, d.name))]
                    seen |= {x.name for x in sub}
                    bl2.append(sub)
                    wid2.append(-2 * _row(sub, kind, col_off, partner, nmap, min_pair)[3])
            else:
                bl2.append(b)
                wid2.append(w)
        bl, wid = bl2, wid2
        kk = min(k, len(bl))
        rows[kind] = _pack(bl, wid, kk) + [[] for _ in range(k - kk)]
    # pair NMOS row i with PMOS row i; drop empty bands
    bands = [(n, p) for n, p in zip(rows["nmos"], rows["pmos"]) if n or p]
    placed = []
    # nets that leave their band (or the cell) reach an edge riser: compact ordering pulls them outwards
    seen_in: dict[str, int] = {}
    for (n, p) in bands:
        for x in {t for d in n + p for t in d.nets[:3]}:
            seen_in[x] = seen_in.get(x, 0) + 1
    edge_nets = tuple(circuit.pins) + tuple(x for x, c in seen_in.items() if c > 1)
    for (n, p) in bands:
        on = op = None
        if compact:
            on, op = _order_band(n, p, partner, nmap, min_pair, {x for x in (nsub, well) if x}, edge_nets,
                                 net_weight)
        nr = _row(n, "nmos", COL_PITCH // 2, partner, nmap, min_pair, order=on) if n else None
        pr = _row(p, "pmos", COL_PITCH, partner, nmap, min_pair, order=op) if p else None
        placed.append((nr, pr))
    xmin = min(r[3] for b in placed for r in b if r is not None)
    xmax = max(r[0].bbox().right for b in placed for r in b if r is not None)
    lead = RAIL_W + RING_W + RING_MARGIN + 3 * COL_PITCH         # tie columns left of the devices
    axis = -(-(lead - xmin) // COL_PITCH) * COL_PITCH
    ring_left = RAIL_W + RING_W
    ring_right = max(2 * axis - ring_left, xmax + axis + RING_MARGIN)
    # nets per band, terminal counts
    band_nets = []
    for (n, p) in bands:
        s = {x for d in n + p for x in d.nets[:3]}
        if n:
            s.add(nsub)
        if p:
            s.add(well)
        band_nets.append(s)
    count: dict[str, int] = {}
    for d in devs:
        for x in d.nets[:3]:
            count[x] = count.get(x, 0) + 1
    weight = {x: (2 if c >= 8 and not compact else 1) for x, c in count.items()}   # compact: signal nets narrow
    for s in (nsub, well):
        if s:
            weight[s] = 3
    weight.update(_OPT.get("track_weight") or {})   # designer's track weights (opt-in: layout_circuit track_weight)
    multi = [x for x in sorted(count) if sum(x in s for s in band_nets) > 1]
    riser_nets = list(dict.fromkeys(list(circuit.pins) + multi + [s for s in (nsub, well) if s]))
    # side of each riser: left / right for mirrored nets, both for self-symmetric ones
    # (compact: partner pin nets are mirrored like any other net pair, left / right, so their wiring is equal)
    pinpair = [] if compact else [x for x in riser_nets if x in circuit.pins and nmap.get(x, x) != x
                                  and nmap[x] in circuit.pins]
    left: list[str] = []
    right: list[str] = []
    done = set()
    # partner pin nets first (outermost on the left, adjacent), then other mirrored nets, then self nets
    for x in pinpair:
        if x not in done:
            a, b = sorted((x, nmap[x]))
            left += [a, b]
            done |= {a, b}
    mean_x: dict[str, float] = {}
    if sym_tracks:
        acc_x: dict[str, list[int]] = {}
        for r in (r for bnd in placed for r in bnd if r is not None):
            for (n_, xx, _) in r[1]:
                acc_x.setdefault(n_, []).append(xx)
        mean_x = {n_: sum(v) / len(v) for n_, v in acc_x.items()}
    mirrored = []
    for x in riser_nets:
        if x in done or nmap.get(x, x) == x:
            continue
        a, b = sorted((x, nmap[x]))
        if sym_tracks and mean_x.get(a, 0) > mean_x.get(b, 0):
            a, b = b, a          # the riser on the side where the net's devices are
        done |= {a, b}
        mirrored.append((a, b))
    for x in riser_nets:
        if x not in done and nmap.get(x, x) == x:
            done.add(x)
    selfn = [x for x in riser_nets if nmap.get(x, x) == x]
    # inner (next to the cell) first: mirrored nets, then self nets, then the pin pairs outermost
    inner_l = [a for a, b in mirrored] + selfn
    inner_r = [b for a, b in mirrored] + selfn
    if riser_order:
        # designer's column order (inner first): e.g. supplies between a sensitive input and a digital output
        rank = {x: i for i, x in enumerate(riser_order)}
        inner_l = sorted(inner_l + left, key=lambda x: rank.get(x, len(rank)))
        inner_r = sorted(inner_r, key=lambda x: rank.get(x, len(rank)))
        left = []
    riser_x: dict[str, list[int]] = {}
    riser_w: dict[str, int] = {}
    xl = -EDGE_GAP
    for x in inner_l + left:
        w = RISER_W[weight.get(x, 1)]
        c = xl - w // 2
        c -= c % GRID_DBU
        riser_x.setdefault(x, []).append(c)
        riser_w[x] = w
        xl = c - w // 2 - RISER_SP
    xr = ring_right + RING_W + EDGE_GAP
    if sym_tracks:
        # right riser columns at the mirror images of the left ones (equal partner pin wiring)
        xr = max(xr, 2 * axis + EDGE_GAP)
    for x in inner_r:
        w = RISER_W[weight.get(x, 1)]
        c = xr + w // 2
        c -= c % GRID_DBU
        riser_x.setdefault(x, []).append(c)
        riser_w[x] = w
        xr = c + w // 2 + RISER_SP
    out = Shapes()
    origins: dict[str, list[tuple[int, int, bool]]] = {}
    ybase = 0
    prev_top_kind = None
    y_lo, y_hi = None, None
    rows_seq: dict[str, list[str]] = {}
    tap_top: dict[str, int] = {}           # highest riser tap (track) per net, cell frame
    for bi, ((nr, pr), nets) in enumerate(zip(placed, band_nets)):
        rx = {x: v for x, v in riser_x.items() if x in nets}
        sh, org, ty, hn, hp = _draw_band(nr, pr, ring_left, ring_right, axis, nsub, well, weight, rx, circuit.pins,
                                            label_nets=label_nets, sym=nmap if sym_tracks else None,
                                            side=track_side)
        bb = sh.bbox()
        flip = bi % 2 == 1
        kinds_b = ("nmos" if hn else "pmos", "pmos" if hp else "nmos")   # (bottom, top)
        if flip:
            kinds_b = kinds_b[::-1]
            t = db.Trans(db.Trans.M0, 0, 0)
            bb = bb.transformed(t)
            t = db.Trans(0, ybase - bb.bottom) * t
        else:
            t = db.Trans(0, ybase - bb.bottom)
        if prev_top_kind is not None and prev_top_kind == kinds_b[0]:
            # merge the facing rails into one strap (and the two NWells)
            x0, x1 = ring_left - RING_W, ring_right + RING_W
            out.box("Metal1", x0, ybase - BAND_GAP - 10, x1, ybase + 10)
            if kinds_b[0] == "pmos":
                e = nm(R["NW_e"])
                out.box("NWell", x0 - e, ybase - BAND_GAP - RAIL_W, x1 + e, ybase + RAIL_W)
        out.add(sh, t)
        for kk, v in org.items():
            for u in v:
                p = t * db.Point(u[0], u[1])
                origins.setdefault(_base(kk), []).append((p.x, p.y, u[2]))
        for n_, (ya, yb) in ty.items():
            if n_ in rx:
                ys_ = [(t * db.Point(0, ya)).y, (t * db.Point(0, yb)).y]
                tap_top[n_] = max(tap_top.get(n_, -10 ** 12), *ys_)
        b2 = sh.bbox().transformed(t)
        y_lo = b2.bottom if y_lo is None else min(y_lo, b2.bottom)
        y_hi = b2.top if y_hi is None else max(y_hi, b2.top)
        ybase = b2.top + BAND_GAP
        prev_top_kind = kinds_b[1]
        for kind_, r in (("nmos", nr), ("pmos", pr)):
            if r is not None:
                rows_seq[f"{kind_}{bi}"] = [_base(u.left.name) for u in reversed(r[4].tokens)]
    # risers
    pins = {}
    for x, cs in riser_x.items():
        w = riser_w[x]
        top_ = y_hi
        if short_risers and x not in (nsub, well) and x in tap_top:
            # a riser only climbs to its highest tap (pin at the bottom end): less pin wiring
            top_ = min(y_hi, tap_top[x] + AREA_PAD)
        for c in cs:
            out.box("Metal5", c - w // 2, y_lo, c + w // 2, top_)
        if x in circuit.pins:
            c = cs[0]
            r = (c - w // 2, y_lo, c + w // 2, y_lo + PIN_H)
            out.box("Metal5.pin", *r)
            out.text("Metal5.text", x, c, y_lo + PIN_H // 2)
            pins[x] = ("Metal5", tuple(v / 1000 for v in r))
    cent = {}
    for r in (r for b in placed for r in b if r is not None):
        cent.update(r[5])
    return out, pins, origins, axis, partner, cent, rows_seq, len(placed)


def layout_circuit(circuit: Circuit, gds_path: Path, top: str | None = None,
                   substrate: str = "vss", min_pair_units: int = MIN_PAIR, bands: int | None = None,
                   compact: bool = False, label_nets: bool = False,
                   net_weight: dict[str, float] | None = None, band_of: dict[str, int] | None = None,
                   riser_order: list[str] | None = None, sym_tracks: bool = False,
                   track_side: dict[str, str] | None = None, short_risers: bool = False,
                   n_via: int = 1, track_weight: dict[str, int] | None = None) -> LayoutResult:
    """Lay out `circuit` into `gds_path` (written atomically).

    min_pair_units: units each P/N partner device is cut into at least (2 = ABBA common centroid
    about the axis with few, long multi-finger strips; 4 = finer interdigitation, wider cell).
    bands: number of NMOS/PMOS row pairs (None: the most compact of 1..6, aspect <= 2.5 preferred).
    track_weight: net -> track slots (and riser width, riser tap vias) overriding the computed weight, e.g. 2 for
    an output that drives a large load through its wiring (opt-in; None leaves every layout unchanged)."""
    top = top or circuit.name
    best = None
    _OPT["n_via"] = n_via
    _OPT["track_weight"] = dict(track_weight or {})
    try:
        best = _best_build(circuit, substrate, min_pair_units, bands, compact, label_nets, net_weight, band_of,
                           riser_order, sym_tracks, track_side, short_risers)
    finally:
        _OPT["n_via"] = 1
        _OPT["track_weight"] = {}
    return _finish(best, top, gds_path)


def _best_build(circuit, substrate, min_pair_units, bands, compact, label_nets, net_weight, band_of,
                riser_order, sym_tracks, track_side, short_risers):
    best = None
    for k in ([bands] if bands or band_of else range(1, 11)):
        res = _build(circuit, k, substrate, min_pair_units, compact, label_nets, net_weight, band_of,
                     riser_order, sym_tracks, track_side, short_risers)
        bb = res[0].bbox()
        w, h = bb.width(), bb.height()
        asp = max(w, h) / max(min(w, h), 1)
        score = w * h * (1 + max(0.0, asp - 2.0))
        if best is None or score < best[0]:
            best = (score, res)
        if k is None or res[7] < k:
            break
    return best


def _finish(best, top: str, gds_path: Path) -> LayoutResult:
    out, pins, origins, axis, partner, cent, rows_seq, nb = best[1]
    gds_path, bbox = write_cell_gds(out, top, gds_path)
    return LayoutResult(gds_path, top, bbox,
                        pins, devices={k: (v[0][0] / 1000, v[0][1] / 1000) for k, v in origins.items()},
                        units={k: [(a / 1000, b / 1000, m) for (a, b, m) in v] for k, v in origins.items()},
                        axis_um=axis / 1000, rows=rows_seq, partners=partner,
                        centroid_um={k: v / 1000 for k, v in cent.items()}, bands=nb)
