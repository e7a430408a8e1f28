"""Geometry primitives on raw SG13G2 layers (klayout.db), integer nm coordinates.

All rule numbers come from sorezo.kit.rules; values here are derived from them.
"""
from __future__ import annotations

import math
import os
import tempfile
from pathlib import Path

import klayout.db as db

from ..kit.layers import LAYERS, METALS, VIAS
from ..kit.rules import GRID, R

DBU_UM = 0.001  # 1 dbu = 1 nm
_G = round(GRID / DBU_UM)  # manufacturing grid in dbu (5)


def nm(x_um: float) -> int:
    """um -> dbu (nm), rounded to the manufacturing grid."""
    return int(round(x_um / DBU_UM / _G)) * _G


def snap(v: float) -> int:
    """dbu -> nearest grid point below."""
    return int(math.floor(v / _G)) * _G


def snap_up(v: float) -> int:
    return int(math.ceil(v / _G)) * _G


# Derived dimensions (dbu)
CONT = nm(R["Cnt_a"])
CONT_SP = nm(R["Cnt_b"])
CONT_PITCH = CONT + CONT_SP
VIA = nm(R["V1_a"])
assert nm(R["Vn_a"]) == VIA
VIA_SP = max(nm(R["V1_b"]), nm(R["Vn_b"]))
VIA_END = max(nm(R["V1_c1"]), nm(R["Vn_c1"]), nm(R["M2_c1"]))  # endcap enclosure, used all round
VIA_PAD = VIA + 2 * VIA_END  # 0.29: metal square around a via with endcap enclosure on all sides
# an isolated pad must meet the metal min-area rule (Mn_d > M1_d)
AREA_PAD = max(VIA_PAD, snap_up(math.sqrt(max(R["Mn_d"], R["M1_d"])) / DBU_UM) + 2 * _G)


class Shapes:
    """Polygons per layer name (keys of LAYERS)."""

    def __init__(self):
        self.r: dict[str, db.Region] = {}
        self.texts: list[tuple[str, str, int, int]] = []  # (layer, text, x, y)

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        if layer not in LAYERS:
            raise KeyError(layer)
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        self.r.setdefault(layer, db.Region()).insert(db.Box(x0, y0, x1, y1))

    def region(self, layer: str, reg: db.Region) -> None:
        self.r.setdefault(layer, db.Region()).insert(reg)

    def text(self, layer: str, s: str, x: int, y: int) -> None:
        self.texts.append((layer, s, int(x), int(y)))

    def add(self, other: "Shapes", trans: db.Trans | None = None) -> None:
        t = trans or db.Trans()
        for k, v in other.r.items():
            self.region(k, v.transformed(t))
        for (l, s, x, y) in other.texts:
            p = t * db.Point(x, y)
            self.texts.append((l, s, p.x, p.y))

    def bbox(self, layers=None) -> db.Box:
        b = db.Box()
        for k, v in self.r.items():
            if layers is None or k in layers:
                b += v.bbox()
        return b

    def write(self, layout: db.Layout, cell: db.Cell) -> None:
        for k, v in self.r.items():
            li = layout.layer(*LAYERS[k])
            cell.shapes(li).insert(v.merged())
        for (l, s, x, y) in self.texts:
            li = layout.layer(*LAYERS[l])
            cell.shapes(li).insert(db.Text(s, db.Trans(x, y)))


def contact_line(sh: Shapes, x0: int, y0: int, x1: int, y1: int, layer: str = "Cont") -> int:
    """Fill the box (x0..x1, y0..y1) with a centred single row/column of min contacts
    along its long side; returns the number placed (box short side must fit one)."""
    w, h = x1 - x0, y1 - y0
    horiz = w >= h
    length = w if horiz else h
    n = (length + CONT_SP) // CONT_PITCH
    if n < 1:
        return 0
    used = n * CONT + (n - 1) * CONT_SP
    start = snap((x0 if horiz else y0) + (length - used) / 2)
    c = snap((y0 + y1) / 2 - CONT / 2) if horiz else snap((x0 + x1) / 2 - CONT / 2)
    for i in range(n):
        a = start + i * CONT_PITCH
        if horiz:
            sh.box(layer, a, c, a + CONT, c + CONT)
        else:
            sh.box(layer, c, a, c + CONT, a + CONT)
    return n


VIA_PITCH = VIA + VIA_SP


def via_stack(sh: Shapes, x: int, y: int, bottom: str, top: str, pad: int = AREA_PAD, n: int = 1) -> None:
    """Vias centred at (x, y) from metal `bottom` up to metal `top` (e.g. Metal1..Metal4).
    Intermediate metals get an area-safe square pad; end metals get a via pad
    (the caller's bar/stub is expected to cover it). n > 1: a horizontal row of n vias per level
    centred on x (lower resistance), pads widened to cover them."""
    i0, i1 = METALS.index(bottom), METALS.index(top)
    if i1 <= i0:
        raise ValueError("via_stack: top must be above bottom")
    h = VIA // 2
    xs = [x + snap((k - (n - 1) / 2) * VIA_PITCH) for k in range(n)]
    for i in range(i0, i1):
        for xv in xs:
            sh.box(VIAS[i], xv - h, y - h, xv - h + VIA, y - h + VIA)
    ext = xs[-1] - xs[0]
    for i in range(i0, i1 + 1):
        p = pad if i0 < i < i1 else VIA_PAD
        sh.box(METALS[i], xs[0] - p // 2, y - p // 2, xs[0] - p // 2 + p + ext, y - p // 2 + p)


def tap_ring(sh: Shapes, x0: int, y0: int, x1: int, y1: int, kind: str) -> tuple[int, int, int, int]:
    """Substrate (ptap, pSD) or well (ntap) tie ring whose Activ inner edge is the box.
    Returns the outer Activ box. Activ and Metal1 ring width = Cont + 2 * Cnt_c."""
    rw = CONT + 2 * nm(R["Cnt_c"])
    X0, Y0, X1, Y1 = x0 - rw, y0 - rw, x1 + rw, y1 + rw
    ring = db.Region(db.Box(X0, Y0, X1, Y1)) - db.Region(db.Box(x0, y0, x1, y1))
    sh.region("Activ", ring)
    sh.region("Metal1", ring)
    # contacts on the straight sides only (keeps corners free)
    contact_line(sh, x0, Y0, x1, y0)
    contact_line(sh, x0, y1, x1, Y1)
    # the corner contacts of a horizontal and a vertical side are diagonal neighbours: when both lines
    # are centred with little slack they come closer than Cnt.b, so the vertical sides then keep one
    # contact space clear at each end (rings with enough slack are drawn as before)
    def _first_offset(a0, length):     # offset of a contact_line's first contact from its box start
        n = (length + CONT_SP) // CONT_PITCH
        return snap(a0 + (length - (n * CONT + (n - 1) * CONT_SP)) / 2) - a0
    cc = (rw - CONT) // 2
    dx, dy = _first_offset(x0, x1 - x0) + cc, _first_offset(y0, y1 - y0) + cc
    e = CONT_SP if dx * dx + dy * dy < nm(R["Cnt_b"]) ** 2 else 0
    contact_line(sh, X0, y0 + e, x0, y1 - e)
    contact_line(sh, x1, y0 + e, X1, y1 - e)
    if kind == "ptap":
        e = nm(R["pSD_c1"])
        sh.region("pSD", db.Region(db.Box(X0 - e, Y0 - e, X1 + e, Y1 + e)) - db.Region(db.Box(x0 + e, y0 + e, x1 - e, y1 - e)))
    elif kind != "ntap":
        raise ValueError(kind)
    return X0, Y0, X1, Y1


def first_fit(ends: list[int], lo: int, hi: int, w: int, gap: int) -> int:
    """First-fit track allocation: the lowest slot i whose w adjacent tracks are free from x = lo on
    (their last use ends at least `gap` before lo); claims them up to hi and returns i. `ends` holds each
    track's last x and grows as needed."""
    i = 0
    while True:
        while len(ends) < i + w:
            ends.append(-10 ** 15)
        if all(ends[j] + gap <= lo for j in range(i, i + w)):
            break
        i += 1
    for j in range(i, i + w):
        ends[j] = hi
    return i


def write_cell_gds(shapes, top: str, gds_path) -> tuple[Path, tuple[float, float, float, float]]:
    """One top cell `top` holding `shapes` (anything with .write(layout, cell)), 1 nm database unit, written
    atomically; returns the GDS path and the cell's bounding box in um (left, bottom, right, top)."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    shapes.write(ly, cell)
    bb = cell.bbox()
    return write_gds_atomic(ly, gds_path), (bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000)


def write_gds_atomic(ly: db.Layout, gds_path) -> Path:
    """Write a layout to gds_path through a temporary file in the same folder, so a failed write
    never leaves a half-written GDS behind."""
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=gds_path.parent, prefix="." + gds_path.name, suffix=".gds")
    os.close(fd)
    try:
        ly.write(tmp)
        os.replace(tmp, gds_path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return gds_path
