"""MOS primitive drawn from raw layers (no kit PCell).

Local frame, "gate side up": source strap (Metal1) at the bottom, active with fingers,
drain strap (Metal2) over the top of the active, gate poly bar + Metal1 bar above.
Fingers alternate S D S D ...; each terminal is brought to Metal4 by a via stack at a
column x (`cols`), the terminal access point.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..errors import SorezoError
from ..kit.rules import R
from .primitives import (AREA_PAD, CONT, CONT_SP, VIA, VIA_END, VIA_PAD, VIA_PITCH, Shapes, contact_line, nm,
                         snap, snap_up, tap_ring, via_stack)

CNT_C = nm(R["Cnt_c"])
CNT_F = nm(R["Cnt_f"])
SD_IN = 2 * CNT_F + CONT          # inner S/D region width
SD_END = CNT_F + CONT + CNT_C     # end S/D region width
POLY_BAR = CONT + 2 * nm(R["Cnt_d"])
# gap active->poly bar and active->source bar: M2 pad of a column stack must clear the
# drain strap by the Metal2 space (pads are AREA_PAD tall, straps VIA_PAD).
STRAP_GAP = snap((AREA_PAD - VIA_PAD) / 2) + nm(R["Mn_b"]) + CNT_C + 2 * 5
COL_PITCH = 2 * (VIA_PAD + nm(R["Mn_b"])) // 10 * 10 + 0   # column pitch inside one device
RING_MARGIN = max(nm(R["pSD_j"]), nm(R["pSD_d"]), nm(R["M1_e"]), nm(R["Mn_b"])) + 100


@dataclass
class MosLayout:
    shapes: Shapes
    access: dict[str, tuple[int, int, str]]   # 'g'|'d'|'s' -> (x, y, metal) in dbu
    bbox: db.Box                               # content box (without ring)
    ring_box: db.Box | None = None             # outer Activ box of the ring
    active: db.Box = field(default_factory=db.Box)


def default_cols(w_total_dbu: int) -> dict[str, int]:
    c = snap(w_total_dbu / 2)
    return {"g": c - COL_PITCH, "d": c, "s": c + COL_PITCH}


def draw_mos(kind: str, w_um: float, l_um: float, nf: int = 1, m: int = 1, *,
             cols: dict[str, int] | None = None, dummies: bool = True, ring: bool = True,
             x0: int = 0, n_via: int = 1) -> MosLayout:
    """Draw one MOS (all nf*m fingers on one active). Active starts at x = x0 (dbu).
    n_via: vias per level in the terminal column stacks (2: a horizontal pair, half the stack
    resistance; the column pitch leaves room for it)."""
    if kind not in ("nmos", "pmos"):
        raise SorezoError(f"draw_mos: kind {kind!r} not nmos/pmos")
    W, L, N = nm(w_um), nm(l_um), nf * m
    if L < nm(R["Gat_a"]):
        raise SorezoError(f"draw_mos: L={l_um} below Gat.a {R['Gat_a']}")
    ny = (W - 2 * CNT_C + CONT_SP) // (CONT + CONT_SP)
    if ny < 1:
        raise SorezoError(f"draw_mos: finger W={w_um} um too narrow for a contact "
                          f"(needs {(CONT + 2 * CNT_C) / 1000} um)")
    sh = Shapes()
    pitch = L + SD_IN
    ax0 = x0 + (nm(R["Gat_d"]) + L if dummies else 0)
    gates = [ax0 + SD_END + i * pitch for i in range(N)]
    ax1 = gates[-1] + L + SD_END
    ya0 = 0 + STRAP_GAP + VIA_PAD   # source bar occupies y 0..VIA_PAD
    ya1 = ya0 + W
    sh.box("Activ", ax0, ya0, ax1, ya1)
    # S/D region centres
    centres = [ax0 + CNT_C + CONT // 2] + [g + L + CNT_F + CONT // 2 for g in gates]
    centres[-1] = ax1 - CNT_C - CONT // 2
    used = ny * CONT + (ny - 1) * CONT_SP
    cy0 = ya0 + snap((W - used) / 2)
    cy1 = cy0 + used
    for xc in centres:
        contact_line(sh, xc - CONT // 2, cy0, xc + CONT // 2, cy1)
    if cols is None:
        cols = default_cols(ax1 + ax0)
    h = VIA_PAD // 2
    hp = AREA_PAD // 2
    # gate fingers + poly bar + contacts + Metal1 bar
    pb0 = ya1 + STRAP_GAP
    pb1 = pb0 + POLY_BAR
    gx0 = min(gates[0], cols["g"] - hp)
    gx1 = max(gates[-1] + L, cols["g"] + hp)
    for g in gates:
        sh.box("GatPoly", g, ya0 - nm(R["Gat_c"]), g + L, pb0 + 5)
    sh.box("GatPoly", gx0, pb0, gx1, pb1)
    gyc = (pb0 + pb1) // 2
    sh.box("Metal1", gx0, gyc - h, gx1, gyc - h + VIA_PAD)
    e = nm(R["Cnt_d"])
    contact_line(sh, gx0 + max(e, VIA_END), gyc - CONT // 2, gx1 - max(e, VIA_END), gyc + CONT // 2)
    # dummy poly lines (not over Activ, so no extra transistors)
    if dummies:
        top = pb0 - nm(R["Gat_b"]) - 5
        length = max(top - (ya0 - nm(R["Gat_c"])), snap(R["Gat_e"] / (L / 1000) * 1000) + 10)
        for dx in (ax0 - nm(R["Gat_d"]) - L, ax1 + nm(R["Gat_d"])):
            sh.box("GatPoly", dx, top - length, dx + L, top)
    # source strips down to the source bar; drain strips with Via1 at their top
    s_idx = list(range(0, N + 1, 2))
    d_idx = list(range(1, N + 1, 2))
    m1_len = max(VIA_PAD, snap_up(R["M1_d"] * 1e6 / VIA_PAD) + 10)   # strip meets M1 min area
    d_top = max(cy1 + VIA_END, cy0 - VIA_END + m1_len)
    for i in s_idx:
        sh.box("Metal1", centres[i] - h, 0, centres[i] + h, cy1 + VIA_END)
    for i in d_idx:
        sh.box("Metal1", centres[i] - h, cy0 - VIA_END, centres[i] + h, d_top)
        via_stack(sh, centres[i], d_top - h, "Metal1", "Metal2")
    sx = [centres[i] for i in s_idx] + [cols["s"]]
    sh.box("Metal1", min(sx) - h - (hp - h), 0, max(sx) + h + (hp - h), VIA_PAD)
    dxs = [centres[i] for i in d_idx] + [cols["d"]]
    m2_len = snap_up(R["Mn_d"] * 1e6 / VIA_PAD) + 10                # bar meets M2 min area
    bx0, bx1 = min(dxs) - hp, max(dxs) + hp
    if bx1 - bx0 < m2_len:
        bx1 = bx0 + m2_len
    sh.box("Metal2", bx0, d_top - VIA_PAD, bx1, d_top)
    # column stacks up to Metal4
    acc = {"g": (cols["g"], gyc, "Metal4"), "d": (cols["d"], d_top - h, "Metal4"),
           "s": (cols["s"], h, "Metal4")}
    via_stack(sh, cols["g"], gyc, "Metal1", "Metal4", n=n_via)
    via_stack(sh, cols["d"], d_top - h, "Metal2", "Metal4", n=n_via)
    via_stack(sh, cols["s"], h, "Metal1", "Metal4", n=n_via)
    ev = snap((n_via - 1) / 2 * VIA_PITCH)
    for (x, y, _) in acc.values():  # Metal4 landing pads meet min area on their own
        sh.box("Metal4", x - hp - ev, y - hp, x + hp + ev, y + hp)
    if kind == "pmos":
        p = max(nm(R["pSD_i"]), nm(R["pSD_c"]))
        sh.box("pSD", ax0 - p, ya0 - p, ax1 + p, ya1 + p)
    content = sh.bbox()
    out = MosLayout(sh, acc, content, None, db.Box(ax0, ya0, ax1, ya1))
    if ring:
        rb = content.enlarged(RING_MARGIN, RING_MARGIN)
        X0, Y0, X1, Y1 = tap_ring(sh, rb.left, rb.bottom, rb.right, rb.top,
                                  "ptap" if kind == "nmos" else "ntap")
        out.ring_box = db.Box(X0, Y0, X1, Y1)
        if kind == "pmos":
            e = nm(R["NW_e"])
            sh.box("NWell", X0 - e, Y0 - e, X1 + e, Y1 + e)
    return out
