"""rppd poly resistor (unsalicided p+ poly, about 260 ohm/sq) drawn from the kit's raw layers (no kit PCell).

Straight body of width w (y) and length l (x), the kit device's structure (libs.tech/klayout/python/
sg13g2_pycell_lib/ihp/rppd_code.py, b = 0, read for the layer stack and distances only):
  * body: PolyRes (128/0) w x l, covered by SalBlock (28/0) extending Sal.c = 0.2 um beyond the body's long
    edges and ending at its short edges (where the heads begin);
  * heads: GatPoly (5/0) 0.43 um long (Sal.e 0.2 + Cnt.a 0.16 + Cnt.d 0.07) on both short edges, one column
    of contacts at exactly 0.2 um from the SalBlock edge (Rppd.c: min and max);
  * pSD (14/0) and EXTBlock (111/0): one rectangle over body and heads, 0.18 um beyond the heads' ends
    (Rppd.b, Rppd.d) and 0.2 um beyond the long edges (= the SalBlock's).
The kit LVS (res_derivations.lvs) finds the body as PolyRes and EXTBlock and pSD and SalBlock (not nSD),
the ports as the GatPoly touching it, and measures W on the body/port edge and L along the body; Magic's
extraction (ihp-sg13g2-cifin.tech layer pres) uses the same layers. The bulk is the well or substrate below.

`draw_rppd` returns the assembler's unit interface (layout/mos.MosLayout): the plus terminal's access (Metal4
pad) is `d`, the minus terminal's `s`, both at the body's mid-height, on the caller's access columns.
"""
from __future__ import annotations

import klayout.db as db

from ..errors import SorezoError
from ..kit.rules import R
from .mos import MosLayout
from .primitives import AREA_PAD, CONT, CONT_SP, VIA_PAD, VIA_PITCH, Shapes, nm, snap, via_stack

SAL_OVER = 200           # Sal.c: SalBlock beyond the body's long edges
SAL_CONT = 200           # Rppd.c: SalBlock edge to contact (min = max)
PSD_OVER = 180           # Rppd.b / Rppd.d: pSD and EXTBlock beyond GatPoly (0.18)
W_MIN_UM = 0.5           # Rppd.a
L_MIN_UM = 0.5           # Rppd.e (SalBlock length)


def head_len() -> int:
    return SAL_CONT + CONT + nm(R["Cnt_d"])


def draw_rppd(w_um: float, l_um: float, cols: dict[str, int], n_via: int = 1) -> MosLayout:
    """One straight rppd; the left head's contact column is centred on cols['d'] (plus, access 'd'); the right
    head's access 's' (minus) is the first column cols['d'] + k * (cols['s'] - cols['d']) / 2 right of it."""
    if w_um < W_MIN_UM or l_um < L_MIN_UM:
        raise SorezoError(f"draw_rppd: w={w_um} l={l_um} um below the Rppd.a/Rppd.e minimum 0.5 um")
    W, L = nm(w_um), nm(l_um)
    sh = Shapes()
    hl = head_len()
    pitch = (cols["s"] - cols["d"]) // 2
    xl = cols["d"]
    bx0 = xl + SAL_CONT + CONT // 2                 # contact column centre = xl
    bx1 = bx0 + L
    xr_c = bx1 + SAL_CONT + CONT // 2               # right contact column centre
    k = -(-(xr_c - xl) // pitch)
    xr = xl + k * pitch                             # right access column (on the caller's grid)
    y0 = PSD_OVER if PSD_OVER > SAL_OVER else SAL_OVER
    y0 = max(y0, AREA_PAD // 2)
    by0, by1 = y0, y0 + W
    ym = snap((by0 + by1) / 2)
    sh.box("PolyRes", bx0, by0, bx1, by1)
    sh.box("SalBlock", bx0, by0 - SAL_OVER, bx1, by1 + SAL_OVER)
    sh.box("GatPoly", bx0 - hl, by0, bx0, by1)
    sh.box("GatPoly", bx1, by0, bx1 + hl, by1)
    ext = max(PSD_OVER, SAL_OVER)
    for lay in ("pSD", "EXTBlock"):
        sh.box(lay, bx0 - hl - PSD_OVER, by0 - ext, bx1 + hl + PSD_OVER, by1 + ext)
    e = nm(R["Cnt_d"])
    n = (W - 2 * e + CONT_SP) // (CONT + CONT_SP)
    if n < 1:
        raise SorezoError(f"draw_rppd: w={w_um} um too narrow for a head contact")
    used = n * CONT + (n - 1) * CONT_SP
    c0 = by0 + snap((W - used) / 2)
    h = VIA_PAD // 2
    for xc in (xl, xr_c):
        for i in range(n):
            yc = c0 + i * (CONT + CONT_SP)
            sh.box("Cont", xc - CONT // 2, yc, xc + CONT // 2, yc + CONT)
    # Metal1 over each contact column (M1 enclosure 0.05 at the column ends), the right one extended to its column
    m1e = nm(R["M1_c1"]) if "M1_c1" in R else 50
    sh.box("Metal1", xl - h, c0 - m1e, xl + h, c0 + used + m1e)
    sh.box("Metal1", xr_c - h, c0 - m1e, xr_c + h, c0 + used + m1e)
    if xr != xr_c:
        sh.box("Metal1", xr_c - h, ym - h, xr + h, ym + h)
    ev = snap((n_via - 1) / 2 * VIA_PITCH)
    hp = AREA_PAD // 2
    acc = {"d": (xl, ym, "Metal4"), "s": (xr, ym, "Metal4")}
    for (x, y, _) in acc.values():
        via_stack(sh, x, y, "Metal1", "Metal4", n=n_via)
        sh.box("Metal1", x - h - ev, y - h, x + h + ev, y + h)
        sh.box("Metal4", x - hp - ev, y - hp, x + hp + ev, y + hp)
    content = sh.bbox()
    return MosLayout(sh, acc, content, None, db.Box(bx0, by0, bx1, by1))
