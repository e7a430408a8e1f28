"""Compact layout of the trim DAC (cells/trim_idac.py), drawn from raw SG13G2 layers.

The generic banded assembler gave the trim DACs one Metal3 channel track and one Metal5 riser per
net and a near-empty NMOS row per band: 3.0e4 um2 (8 bits) and 5.4e4 um2 (9 bits) for about 550 um2 of
mirror gate. This drawing is specific to a binary current DAC:

  * mirror array: `rows` active rows x `cols` unit cells; each row is one active strip of 2*cols
    fingers S D S D .. S, every poly finger one vertical line crossing all rows (the common gate),
    joined by a poly bar under row 0 that is contacted at its left end. Every S column is one Metal1
    strip down to the NWell tie ring (vdd). The unit cell (row r, D column c) is the D contact with
    its two fingers; cells are given to the drain nets as a palindrome in column-major order
    (trim_idac.unit_sequence): every net's centroid is the array centre.
  * drain routing: the cells of one net that are adjacent in a D column share one Metal1 strip (a
    segment); each segment is lifted by Via1 at its top cell and runs up on its own Metal2 line (the
    s-th segment from the top of a column at s * 0.5 um right of the column, over the gate poly), to
    its net's Metal3 track in a bus above the array (iref, m0 .. m<n-1>, iout). The gate bar's contact
    joins the iref track on a Metal2 line left of the array.
  * one slice per bit above the bus, in the same NWell: switch PS<k> (source on the m<k> track, drain on
    the iout track through Metal4 lines going down), inverter PMOS IP<k> (source on a Metal1 vdd rail),
    and in a substrate-tied row above the NWell the inverter NMOS IN<k> (source on a Metal1 vss rail);
    Metal4 lines join PS.g / IP.d / IN.d (bb<k>) and IP.g / IN.g up to the code pin b<k> (Metal4 at the
    top edge).
  * pins: b<k> Metal4 (top edge), iref and iout Metal3 (left edge), vdd / vss Metal1 on the tie rings.

Every number comes from kit/rules.py through the primitives' derived sizes.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..errors import SorezoError
from ..kit.rules import R
from ..layout.assemble import LayoutResult
from ..layout.mos import draw_mos
from ..layout.primitives import (AREA_PAD, CONT, VIA, VIA_PAD, Shapes, contact_line, nm, tap_ring,
                                 via_stack, write_cell_gds)

CNT_C = nm(R["Cnt_c"])
CNT_F = nm(R["Cnt_f"])
SD_IN = 2 * CNT_F + CONT            # inner S/D region (between two fingers)
SD_END = CNT_F + CONT + CNT_C       # end S/D region
M1_EXT = 50                         # Metal1 enclosure of a contact (M1.c1 endcap, all round)
PAD_W = CONT + 2 * M1_EXT           # Metal1 strip / pad width on a contact column (0.26)
PAD_H = 350                         # D pad height: 0.26 x 0.35 >= M1.d (0.09 um2)
ROW_PITCH = 600                     # >= Activ W + Act.b; D pads 0.35 + M1.b; M2 via pads
M2_PITCH = 500                      # segment lines: M2 width + space with via pads (0.2 + 0.3)
M2_W = nm(R["Mn_a"])
TRACK_PITCH = 500                   # bus Metal3 tracks
TRACK_W = VIA_PAD                   # as wide as the via pads: no same-net notch between two pads
GATE_EXT = nm(R["Gat_c"])           # poly beyond the top row
BAR_GAP = 300                       # row 0 active to poly bar (>= Gat.c endcap)
POLY_BAR = CONT + 2 * nm(R["Cnt_d"])
RING_MARGIN = 600
SLICE_GAP = 1000
LU_SPAN = nm(R["LU_a"]) * 3 // 2     # block width: tie on both sides, so 0.75 LU.a from the farthest P+
TAP_W = CONT + 2 * CNT_C
TAP_GAP = 500                       # P+ row end to the N+ tie strip (pSD enclosure + pSD to N+ space)
CORNER_SLACK = 60                   # contact row slack at a ring corner (with Cnt.c: sqrt(2) 0.13 > Cnt.b)
COL = 1000                          # access-column pitch inside a slice (draw_mos COL_PITCH)


def _ring_len(n: int) -> int:
    """Smallest length >= n whose centred contact row leaves >= CORNER_SLACK at both ends, so the
    corner contacts of two sides of a tie ring keep Cnt.b (diagonal) apart."""
    from ..layout.primitives import CONT_PITCH, CONT_SP
    while ((n + CONT_SP) % CONT_PITCH) < 2 * CORNER_SLACK:
        n += 5
    return n


def _line(sh: Shapes, layer: str, x: int, y0: int, y1: int, w: int = M2_W):
    sh.box(layer, x - w // 2, min(y0, y1), x + w // 2, max(y0, y1))


def _hline(sh: Shapes, layer: str, y: int, x0: int, x1: int, w: int = M2_W):
    sh.box(layer, min(x0, x1), y - w // 2, max(x0, x1), y + w // 2)


def _pad(sh: Shapes, layer: str, x: int, y: int, s: int = VIA_PAD):
    sh.box(layer, x - s // 2, y - s // 2, x + s // 2, y + s // 2)


def _via(sh: Shapes, cut: str, x: int, y: int):
    h = VIA // 2
    sh.box(cut, x - h, y - h, x - h + VIA, y - h + VIA)


def draw_trim_dac(p, circuit, gds_path: Path, top: str) -> LayoutResult:
    from .trim_idac import unit_sequence
    sh = Shapes()
    B, Rn, C = p.bits, p.rows, p.cols
    W, Lg = nm(p.unit_w_um), nm(p.unit_l_um)
    if W < CONT + 2 * CNT_C:
        raise SorezoError(f"{p.name}: unit width {p.unit_w_um} um below one contact")
    seq = unit_sequence(p)
    net_of = lambda r, c: seq[c * Rn + r]
    # ---------------- mirror array ----------------
    # columns in blocks no wider than LU_SPAN: an NWell tie strip between blocks keeps every P+ diffusion
    # within the latch-up distance (LU.a) of a tie
    pitch = Lg + SD_IN
    col_w = 2 * pitch
    per_block = max(1, int((LU_SPAN - 2 * SD_END) // col_w))
    nblk = -(-C // per_block)
    sizes = [C // nblk + (1 if i < C % nblk else 0) for i in range(nblk)]
    ax0 = 0
    gates, d_centres, s_centres, blocks, taps = [], [], [], [], []
    x = ax0
    for bi, n in enumerate(sizes):
        if bi:
            taps.append((x + TAP_GAP, x + TAP_GAP + TAP_W))
            x += 2 * TAP_GAP + TAP_W
        bx0 = x
        g = [bx0 + SD_END + i * pitch for i in range(2 * n)]
        bx1 = g[-1] + Lg + SD_END
        gates += g
        s_centres += [bx0 + CNT_C + CONT // 2, bx1 - CNT_C - CONT // 2]
        s_centres += [g[i] + Lg + CNT_F + CONT // 2 for i in range(1, 2 * n - 1, 2)]
        d_centres += [g[i] + Lg + CNT_F + CONT // 2 for i in range(0, 2 * n, 2)]
        blocks.append((bx0, bx1))
        x = bx1
    ax1 = x
    Y0 = 0
    ya = [Y0 + r * ROW_PITCH for r in range(Rn)]
    yc = [y + W // 2 for y in ya]
    for r in range(Rn):
        for bx0, bx1 in blocks:
            sh.box("Activ", bx0, ya[r], bx1, ya[r] + W)
        for xc in s_centres + d_centres:
            sh.box("Cont", xc - CONT // 2, yc[r] - CONT // 2, xc + CONT // 2, yc[r] + CONT // 2)
    for tx0, tx1 in taps:
        sh.box("Activ", tx0, Y0, tx1, ya[-1] + W)
        contact_line(sh, tx0 + CNT_C, Y0 + CNT_C, tx1 - CNT_C, ya[-1] + W - CNT_C)
    y_top = ya[-1] + W + GATE_EXT
    pb1 = Y0 - BAR_GAP
    pb0 = pb1 - POLY_BAR
    for g in gates:
        sh.box("GatPoly", g, pb1 - 5, g + Lg, y_top)
    xg = ax0 - 600                                # gate contact left of the array
    sh.box("GatPoly", xg - PAD_W // 2 - nm(R["Cnt_d"]), pb0, gates[-1] + Lg, pb1)
    gyc = (pb0 + pb1) // 2
    sh.box("Cont", xg - CONT // 2, gyc - CONT // 2, xg + CONT // 2, gyc + CONT // 2)
    sh.box("Metal1", xg - PAD_W // 2, gyc - PAD_H // 2, xg + PAD_W // 2, gyc + PAD_H // 2)
    _via(sh, "Via1", xg, gyc)
    _pad(sh, "Metal2", xg, gyc)
    # drain segments per D column (from the top row down)
    segs = []                                      # (net, x_line, y_via, c)
    for c in range(C):
        xd = d_centres[c]
        r = Rn - 1
        s = 0
        while r >= 0:
            net = net_of(r, c)
            r1 = r
            while r - 1 >= 0 and net_of(r - 1, c) == net:
                r -= 1
            r0 = r
            sh.box("Metal1", xd - PAD_W // 2, yc[r0] - PAD_H // 2, xd + PAD_W // 2, yc[r1] + PAD_H // 2)
            _via(sh, "Via1", xd, yc[r1])
            _pad(sh, "Metal2", xd, yc[r1])
            xl = xd + s * M2_PITCH
            if s:
                _hline(sh, "Metal2", yc[r1], xd, xl + M2_W // 2)
            segs.append((net, xl, yc[r1]))
            s += 1
            r -= 1
        if c + 1 < C and xd + (s - 1) * M2_PITCH + M2_W // 2 + nm(R["Mn_b"]) > d_centres[c + 1] - VIA_PAD // 2:
            raise SorezoError(f"{p.name}: {s} drain segments in column {c} do not fit beside it")
    x_right = max(ax1, max(x for _, x, _ in segs) + M2_W)
    # ---------------- bus ----------------
    track_nets = ["iref"] + [f"m{k}" for k in range(B)] + ["iout"]
    y_bus0 = y_top + 800
    ty = {n: y_bus0 + i * TRACK_PITCH for i, n in enumerate(track_nets)}
    segs.append(("iref", xg, gyc))
    for net, x, y in segs:
        _line(sh, "Metal2", x, y, ty[net] + VIA_PAD // 2)
        _via(sh, "Via2", x, ty[net])
        _pad(sh, "Metal2", x, ty[net])
        _pad(sh, "Metal3", x, ty[net])
    # ---------------- periphery slices ----------------
    y_ps = ty["iout"] + 900
    ps_devs = [draw_mos("pmos", p.sw_w_um, p.sw_l_um, p.switch_fingers(k), ring=False) for k in range(B)]
    ps_w = max(d.bbox.width() for d in ps_devs)
    slice_w = max(ps_w, 4 * COL) + SLICE_GAP
    xs0 = xg - AREA_PAD
    slices = []
    dev_boxes = []
    for k in range(B):
        X = xs0 + k * slice_w
        nfk = p.switch_fingers(k)
        m_ps = draw_mos("pmos", p.sw_w_um, p.sw_l_um, nfk, ring=False,
                        cols={"s": X, "d": X + COL, "g": X + 2 * COL}, x0=X)
        slices.append((X, m_ps))
    ps_h = max(m.bbox.top for _, m in slices)
    y_ip = y_ps + ps_h + 700
    ips, ins = [], []
    for k, (X, m_ps) in enumerate(slices):
        sh.add(m_ps.shapes, db.Trans(0, y_ps))
        m_ip = draw_mos("pmos", p.inv_p_w_um, p.inv_l_um, 1, ring=False,
                        cols={"s": X + COL, "d": X + 2 * COL, "g": X + 3 * COL}, x0=X + COL)
        ips.append(m_ip)
    ip_h = max(m.bbox.top for m in ips)
    for k, (X, m_ps) in enumerate(slices):
        sh.add(ips[k].shapes, db.Trans(0, y_ip))
    x_lo = min(xs0 - AREA_PAD, xg - PAD_W, ax0) - RING_MARGIN
    x_hi = max(x_right, xs0 + B * slice_w) + RING_MARGIN
    x_hi = x_lo + _ring_len(x_hi - x_lo)
    # vdd rail along the IP source bars, into the ring sides
    sh.box("Metal1", x_lo - 10, y_ip, x_hi + 10, y_ip + VIA_PAD)
    # NWell tie ring around array, bus, switches and inverter PMOS
    nw_top = y_ip + ip_h + RING_MARGIN
    nw_bot = pb0 - RING_MARGIN
    nw_top = nw_bot + _ring_len(nw_top - nw_bot)
    X0, Y0r, X1, Y1r = tap_ring(sh, x_lo, nw_bot, x_hi, nw_top, "ntap")
    e = nm(R["NW_e"])
    sh.box("NWell", X0 - e, Y0r - e, X1 + e, Y1r + e)
    # pSD over the mirror array and the PMOS devices (draw_mos draws its own pSD; the array's here)
    ps_ = max(nm(R["pSD_i"]), nm(R["pSD_c"]))
    for bx0, bx1 in blocks:
        sh.box("pSD", bx0 - ps_, Y0 - ps_, bx1 + ps_, ya[-1] + W + ps_)
    # S columns: Metal1 strips down to the ring's bottom side (vdd)
    for xc in s_centres + [(a + b) // 2 for a, b in taps]:
        sh.box("Metal1", xc - PAD_W // 2, nw_bot - 10, xc + PAD_W // 2, yc[-1] + PAD_H // 2)
    # NMOS row in its own substrate tie ring
    y_in_ring = Y1r + e + nm(R["NW_d"]) + 700
    y_in = y_in_ring + RING_MARGIN
    for k, (X, _) in enumerate(slices):
        m_in = draw_mos("nmos", p.inv_n_w_um, p.inv_l_um, 1, ring=False,
                        cols={"s": X, "d": X + 2 * COL, "g": X + 3 * COL}, x0=X + COL)
        ins.append(m_in)
        sh.add(m_in.shapes, db.Trans(0, y_in))
    in_h = max(m.bbox.top for m in ins)
    sh.box("Metal1", x_lo - 10, y_in, x_hi + 10, y_in + VIA_PAD)     # vss rail
    P0, PY0, P1, PY1 = tap_ring(sh, x_lo, y_in_ring, x_hi,
                                y_in_ring + _ring_len(y_in + in_h + RING_MARGIN - y_in_ring), "ptap")
    # ---------------- Metal4 lines per slice ----------------
    y_pin_top = PY1 + 600
    for k, (X, m_ps) in enumerate(slices):
        a_ps = {t: (x, y + y_ps) for t, (x, y, _) in m_ps.access.items()}
        a_ip = {t: (x, y + y_ip) for t, (x, y, _) in ips[k].access.items()}
        a_in = {t: (x, y + y_in) for t, (x, y, _) in ins[k].access.items()}
        # PS source -> m<k> track, PS drain -> iout track
        for (x, y), net in ((a_ps["s"], f"m{k}"), (a_ps["d"], "iout")):
            _line(sh, "Metal4", x, y, ty[net] - VIA_PAD // 2)
            _via(sh, "Via3", x, ty[net])
            _pad(sh, "Metal3", x, ty[net])
            _pad(sh, "Metal4", x, ty[net])
        # bb<k>: PS gate, IP drain, IN drain
        _line(sh, "Metal4", a_ps["g"][0], a_ps["g"][1], a_in["d"][1])
        assert a_ps["g"][0] == a_ip["d"][0] == a_in["d"][0]
        # b<k>: IP gate, IN gate, pin at the top edge
        assert a_ip["g"][0] == a_in["g"][0]
        x = a_ip["g"][0]
        _line(sh, "Metal4", x, a_ip["g"][1], y_pin_top)
        sh.box("Metal4.pin", x - M2_W // 2, y_pin_top - 600, x + M2_W // 2, y_pin_top)
        sh.text("Metal4.text", f"b{k}", x, y_pin_top - 300)
    # ---------------- pins ----------------
    pins = {}
    x_pin = X0 - 1000
    for net in ("iref", "iout"):
        x_end = max(x for n, x, _ in segs if n == net) if net == "iref" else \
            max(a for a, _ in [(X + COL, 0) for X, _ in slices])
        _hline(sh, "Metal3", ty[net], x_pin, x_end + VIA_PAD // 2, TRACK_W)
        sh.box("Metal3.pin", x_pin, ty[net] - TRACK_W // 2, x_pin + 600, ty[net] + TRACK_W // 2)
        sh.text("Metal3.text", net, x_pin + 300, ty[net])
        pins[net] = ("Metal3", (x_pin / 1000, (ty[net] - TRACK_W // 2) / 1000, (x_pin + 600) / 1000,
                                (ty[net] + TRACK_W // 2) / 1000))
    for k in range(B):
        net = f"m{k}"
        xs_ = [x for n, x, _ in segs if n == net] + [slices[k][0]]
        _hline(sh, "Metal3", ty[net], min(xs_) - VIA_PAD // 2, max(xs_) + VIA_PAD // 2, TRACK_W)
    rw = CONT + 2 * CNT_C
    for net, (a, b, c_, d_) in (("vdd", (X0, Y0r, X1, Y0r + rw)), ("vss", (P0, PY1 - rw, P1, PY1))):
        sh.box("Metal1.pin", a, b, c_, d_)
        sh.text("Metal1.text", net, (a + c_) // 2, (b + d_) // 2)
        pins[net] = ("Metal1", (a / 1000, b / 1000, c_ / 1000, d_ / 1000))
    for k, (X, _) in enumerate(slices):
        x = X + 3 * COL
        pins[f"b{k}"] = ("Metal4", ((x - M2_W // 2) / 1000, (y_pin_top - 600) / 1000, (x + M2_W // 2) / 1000,
                                    y_pin_top / 1000))
    # ---------------- write ----------------
    gds_path, bbox = write_cell_gds(sh, top, gds_path)
    return LayoutResult(gds_path, top, bbox,
                        pins, obstructions=("Metal1", "Metal2", "Metal3", "Metal4"))
