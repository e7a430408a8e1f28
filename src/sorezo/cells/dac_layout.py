"""Hand-placed layout of the feedback DAC (cells/dac.py), drawn from raw SG13G2 layers (issue 4, fifth session).

The generic assembler put every net on full-width channel tracks and edge risers: 30-40 fF on each output,
35-45 fF on d/db. Here every device is one `layout.mos.draw_mos` strip in its own tie ring (ptap for NMOS,
ntap + NWell for PMOS; the rings of neighbours are joined by Metal1 bridges) and the nets run on short local
Metal3 tracks / Metal4 verticals between the rows. Floorplan, bottom to top (pins on Metal5 at the bottom
edge, as the top-level floorplan expects):

  channel B   gp / gn (one slot, left / right half), outp, outn, dirp, dirn, the pins' Metal5 drops
  row S       flipped (gates and drains face channel B):
              [I2NP] NDSP CDFP CFP NSP | NSN CFN CDFN NDSN [I2NN]
              the driver PMOS (I2PP, I2PN, flipped) sit above their NMOS; every gp-gated device on the left,
              every gn-gated one on the right (short gate nets, no gate crossing); the switch pair at the axis
              (short cs under the cascode); outp/outn cross the axis.
  channel C1  cs, cd, vbc
  row K       cascodes NTC (centred) and NDC, flipped (drain and gate face C1)
  channel C2  ib_fs (tail gates); t1 / t2 are direct Metal4 verticals from NTC.s / NDC.s to NT.d / ND.d
  row T       tails NT (centred) and ND, flipped (source bar on top, into the ring: vss), with the bias
              decoupling beside them: CDI (ib_fs) left, CDC (vbc) right
  channel C3  ib_fs, vbc, pb, nr
  row B       bias: NR, NRC, NB1, PB, PB2 (NWell), NBC
Supplies: every NMOS/PMOS source on a supply is joined to its own ring by a Metal1 strip; vss and vdd pins
are Metal1..Metal5 stacks on rings.

Every rule number comes from kit/rules.py through the primitives' derived sizes.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..errors import SorezoError
from ..kit.rules import R
from ..layout.assemble import LayoutResult
from ..layout.mos import draw_mos
from ..layout.primitives import AREA_PAD, VIA_PAD, VIA_PITCH, Shapes, nm, snap, via_stack, write_cell_gds

N_VIA = 2
RING_GAP = 400                       # between two tie rings of the same kind (Act.b, M1.b, pSD)
NP_GAP = max(nm(R["NW_f"]), nm(R["NW_d"])) + nm(R["NW_e"]) + 400   # ptap ring to ntap ring (NWell)
W_LINE = 300                         # Metal3 / Metal4 / Metal5 signal line width
T_PITCH = W_LINE + nm(R["Mn_e"]) + 60  # track pitch (0.6 um)
PIN_W = 600
SUPPLY_PIN_W = 2000                  # supply pins as wide as the assembler's supply risers (top-level TopVia1 drop)
PIN_H = 1000
SPACE = nm(R["Mn_e"])                # spacing checked between different nets on Metal3..5 (wide-line value)
NW_E = nm(R["NW_e"])
HP = AREA_PAD // 2
EV = snap((N_VIA - 1) / 2 * VIA_PITCH)


class Dev:
    """One device: draw_mos strip in its own ring, placed with lower-left block corner at (x, y)."""

    def __init__(self, d, flip: bool = False, mirror: bool = False, col_shift: int = 0):
        self.d = d
        self.flip, self.mirror = flip, mirror
        w = d.w_um
        self.m = draw_mos(d.kind, w, d.l_um, d.nf * d.m, ring=True, n_via=N_VIA)
        if col_shift:
            c = self.m.access
            cols = {k: v[0] + col_shift for k, v in c.items()}
            self.m = draw_mos(d.kind, w, d.l_um, d.nf * d.m, ring=True, n_via=N_VIA, cols=cols)
        rb = self.m.ring_box
        e = NW_E if d.kind == "pmos" else 0
        self.local_box = rb.enlarged(e, e)
        self.t = db.Trans()

    @property
    def width(self):
        return self.local_box.width()

    @property
    def height(self):
        return self.local_box.height()

    def place(self, x: int, y: int):
        x, y = snap(x), snap(y)
        base = db.Trans.M0 if self.flip and not self.mirror else (
            db.Trans.M90 if self.mirror and not self.flip else (db.Trans.R180 if self.flip else db.Trans.R0))
        t0 = db.Trans(base, 0, 0)
        b = self.local_box.transformed(t0)
        self.t = db.Trans(x - b.left, y - b.bottom) * t0
        return self

    @property
    def box(self) -> db.Box:
        return self.local_box.transformed(self.t)

    @property
    def ring(self) -> db.Box:
        return self.m.ring_box.transformed(self.t)

    def acc(self, term: str) -> tuple[int, int]:
        x, y, _ = self.m.access[term]
        p = self.t * db.Point(x, y)
        return p.x, p.y

    def net(self, term: str) -> str:
        return self.d.nets["dgs".index(term)]


class DacLayout:
    def __init__(self, circuit):
        self.c = circuit
        self.dev = {d.name: d for d in circuit.devices}
        self.sh = Shapes()
        self.wires: list[tuple[str, str, db.Box]] = []     # (layer, net, box) Metal3..Metal5 (checked)
        self.placed: dict[str, Dev] = {}

    # ---------- drawing helpers (net-tagged) ----------
    def w(self, layer: str, net: str, x0, y0, x1, y1):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        self.sh.box(layer, x0, y0, x1, y1)
        if layer in ("Metal3", "Metal4", "Metal5"):
            self.wires.append((layer, net, db.Box(x0, y0, x1, y1)))

    def vline(self, layer, net, x, y0, y1, w=W_LINE):
        x, y0, y1 = snap(x), snap(y0), snap(y1)
        lo, hi = sorted((y0, y1))
        self.w(layer, net, x - w // 2, lo - w // 2, x + w // 2, hi + w // 2)

    def hline(self, layer, net, y, x0, x1, w=W_LINE):
        y, x0, x1 = snap(y), snap(x0), snap(x1)
        lo, hi = sorted((x0, x1))
        self.w(layer, net, lo - w // 2, y - w // 2, hi + w // 2, y + w // 2)

    def via(self, net, x, y, bottom: str, top: str):
        """Via stack between two metals at (x, y) with pads (area-safe on intermediate metals)."""
        x, y = snap(x), snap(y)
        via_stack(self.sh, x, y, bottom, top)
        from ..kit.layers import METALS
        i0, i1 = METALS.index(bottom), METALS.index(top)
        for i in range(i0, i1 + 1):
            m = METALS[i]
            p = AREA_PAD if i0 < i < i1 else VIA_PAD
            if m in ("Metal3", "Metal4", "Metal5"):
                self.wires.append((m, net, db.Box(x - p // 2, y - p // 2, x - p // 2 + p, y - p // 2 + p)))

    def add(self, name, flip=False, mirror=False, col_shift=0) -> Dev:
        dv = Dev(self.dev[name], flip, mirror, col_shift)
        self.placed[name] = dv
        return dv

    # ---------- device finishing ----------
    def finish_devices(self):
        for name, dv in self.placed.items():
            self.sh.add(dv.m.shapes, dv.t)
            # access pads (Metal3 intermediate pad, Metal4 landing pad) into the net-tagged check
            for term, (x, y, _) in dv.m.access.items():
                p = dv.t * db.Point(x, y)
                net = dv.net(term)
                self.wires.append(("Metal4", net, db.Box(p.x - HP - EV, p.y - HP, p.x + HP + EV, p.y + HP)))
                self.wires.append(("Metal3", net, db.Box(p.x - HP - EV, p.y - HP, p.x + HP + EV, p.y + HP)))
            # source on the supply of the ring: Metal1 strip from the source bar into the ring
            sup = "vss" if dv.d.kind == "nmos" else "vdd"
            if dv.net("s") == sup:
                # the source bar is the Metal1 at local y 0..VIA_PAD; a strip as wide as the active
                box = db.Box(dv.m.active.left, dv.m.ring_box.bottom + 100, dv.m.active.right, 10)
                tb = box.transformed(dv.t)
                self.sh.box("Metal1", tb.left, tb.bottom, tb.right, tb.top)
            # MOS capacitors and shorted terminals: d == s -> Metal4 from the d pad to the s pad
            if dv.net("d") == dv.net("s"):
                xd, yd = dv.acc("d")
                xs_, ys_ = dv.acc("s")
                self.vline("Metal4", dv.net("d"), xd, yd, ys_)
                self.hline("Metal4", dv.net("d"), ys_, xd, xs_)

    def bridge(self, a: Dev, b: Dev):
        """Metal1 bridge between two neighbouring rings of the same supply (horizontal or vertical gap)."""
        ra, rb = a.ring, b.ring
        rw = nm(R["Cnt_a"]) + 2 * nm(R["Cnt_c"])
        if ra.right <= rb.left or rb.right <= ra.left:
            l, r = (ra, rb) if ra.right <= rb.left else (rb, ra)
            y0, y1 = max(l.bottom, r.bottom), min(l.top, r.top)
            if y1 - y0 < rw:
                raise SorezoError(f"dac layout: rings of {a.d.name} and {b.d.name} do not face each other")
            self.sh.box("Metal1", l.right - rw, y0, r.left + rw, y0 + rw)
            self.sh.box("Metal1", l.right - rw, y1 - rw, r.left + rw, y1)
            if a.d.kind == "pmos":
                self.sh.box("NWell", l.right, y0 - NW_E, r.left, y1 + NW_E)
        else:
            lo, hi = (ra, rb) if ra.top <= rb.bottom else (rb, ra)
            x0, x1 = max(lo.left, hi.left), min(lo.right, hi.right)
            if x1 - x0 < rw:
                raise SorezoError(f"dac layout: rings of {a.d.name} and {b.d.name} do not face each other")
            self.sh.box("Metal1", x0, lo.top - rw, x0 + rw, hi.bottom + rw)
            self.sh.box("Metal1", x1 - rw, lo.top - rw, x1, hi.bottom + rw)

    # ---------- check ----------
    def check(self) -> list[str]:
        bad = []
        for layer in ("Metal3", "Metal4", "Metal5"):
            per: dict[str, db.Region] = {}
            for (l, n, b) in self.wires:
                if l == layer:
                    per.setdefault(n, db.Region()).insert(b)
            nets = sorted(per)
            for i, a in enumerate(nets):
                ra = per[a].merged()
                for b in nets[i + 1:]:
                    rb = per[b].merged()
                    hit = ra.separation_check(rb, SPACE)
                    if not hit.is_empty():
                        bb = hit.polygons().bbox()
                        bad.append(f"{layer}: {a} / {b} closer than {SPACE} nm near "
                                   f"({bb.center().x / 1000:.2f}, {bb.center().y / 1000:.2f}) um")
        return bad


def draw_dac_layout(circuit, gds_path: Path, top: str) -> LayoutResult:
    L = DacLayout(circuit)
    names = set(L.dev)
    need = {"NR", "NRC", "NB1", "PB", "PB2", "NBC", "CDI", "CDC", "NT", "NTC", "NSP", "NSN", "ND", "NDC", "NDSP",
            "NDSN", "CFP", "CFN", "CDFP", "CDFN", "I2NP", "I2PP", "I2NN", "I2PN"}
    if names != need:
        raise SorezoError(f"dac hand layout: device set {sorted(names ^ need)} differs (driver_stages 1 only)")
    # ---------------- row S ----------------
    y_chb = PIN_H + 400                           # channel B bottom
    n_slots_b = 5
    y_s = y_chb + n_slots_b * T_PITCH + 600       # row S bottom
    left = ["I2NP", "NDSP", "CDFP", "CFP", "NSP"]
    right = ["NSN", "CFN", "CDFN", "NDSN", "I2NN"]
    devs_l = [L.add(n, flip=True) for n in left]
    devs_r = [L.add(n, flip=True, mirror=True) for n in right]
    wl = sum(d.width for d in devs_l) + RING_GAP * (len(devs_l) - 1)
    wr = sum(d.width for d in devs_r) + RING_GAP * (len(devs_r) - 1)
    x = -RING_GAP // 2 - wl
    for d in devs_l:
        d.place(x, y_s)
        x += d.width + RING_GAP
    x = RING_GAP // 2
    for d in devs_r:
        d.place(x, y_s)
        x += d.width + RING_GAP
    x_lo_s, x_hi_s = -RING_GAP // 2 - wl, RING_GAP // 2 + wr
    row_s_top = max(d.box.top for d in devs_l + devs_r)
    # driver PMOS above their NMOS, flipped, gate / drain columns over the NMOS ones
    drv = {}
    for pn, nn, mir in (("I2PP", "I2NP", False), ("I2PN", "I2NN", True)):
        nd = L.placed[nn]
        pd = L.add(pn, flip=True, mirror=mir)
        gx_n, _ = nd.acc("g")
        pd.place(0, nd.box.top + NP_GAP)
        gx_p, _ = pd.acc("g")
        pd.place(gx_n - gx_p, nd.box.top + NP_GAP)
        drv[pn] = pd
    # ---------------- channel B routing ----------------
    yb = [y_chb + i * T_PITCH + W_LINE // 2 for i in range(n_slots_b)]   # slot 0 lowest
    slot = {"gp": 4, "gn": 4, "outp": 3, "outn": 2, "dirp": 1, "dirn": 0}
    for net, members in (("gp", [("NDSP", "g"), ("CDFP", "g"), ("NSP", "g"), ("CFP", "g"), ("I2NP", "d")]),
                         ("gn", [("NDSN", "g"), ("CDFN", "g"), ("NSN", "g"), ("CFN", "g"), ("I2NN", "d")]),
                         ("outp", [("NSP", "d"), ("CFN", "d")]),
                         ("outn", [("NSN", "d"), ("CFP", "d")]),
                         ("dirp", [("NDSP", "d"), ("CDFN", "d")]),
                         ("dirn", [("NDSN", "d"), ("CDFP", "d")])):
        y = yb[slot[net]]
        xs = []
        for (dn, t) in members:
            xa, ya = L.placed[dn].acc(t)
            L.vline("Metal4", net, xa, ya, y)
            L.via(net, xa, y, "Metal3", "Metal4")
            xs.append(xa)
        L.hline("Metal3", net, y, min(xs), max(xs))
    # driver PMOS gate / drain down onto the NMOS pads (same nets)
    for pn, nn in (("I2PP", "I2NP"), ("I2PN", "I2NN")):
        for t in ("g", "d"):
            xp, yp = L.placed[pn].acc(t)
            xn, yn = L.placed[nn].acc(t)
            if xp != xn:
                L.hline("Metal4", L.placed[nn].net(t), yp, xp, xn)
            L.vline("Metal4", L.placed[nn].net(t), xn, yp, yn)
    # ---------------- row K (cascodes) and row T (tails) ----------------
    n_c1 = 3
    y_c1 = row_s_top + 500
    yc1 = [y_c1 + i * T_PITCH + W_LINE // 2 for i in range(n_c1)]
    y_k = y_c1 + n_c1 * T_PITCH + 400
    ntc, ndc = L.add("NTC", flip=True), L.add("NDC", flip=True)
    ntc.place(-ntc.width // 2, y_k)
    n_c2 = 1
    y_c2 = max(ntc.box.top, ntc.box.top) + 500 + 1000
    yc2 = [y_c2 + i * T_PITCH + W_LINE // 2 for i in range(n_c2)]
    y_t = y_c2 + n_c2 * T_PITCH + 400
    nt, nd_ = L.add("NT", flip=True), L.add("ND", flip=True)
    # tail drain column over the cascode source column (t1 / t2: one straight Metal4 vertical)
    nt.place(0, y_t)
    nt.place(ntc.acc("s")[0] - nt.acc("d")[0], y_t)
    nd_.place(nt.box.right + RING_GAP, y_t)
    ndc.place(0, y_k)
    xk = nd_.acc("d")[0] - ndc.acc("s")[0]
    if xk < ntc.box.right + RING_GAP:
        # (a narrower tail, e.g. the planted fault's): NDC beside NTC, ND over it
        ndc.place(ntc.box.right + RING_GAP, y_k)
        nd_.place(nd_.box.left + ndc.acc("s")[0] - nd_.acc("d")[0], y_t)
    else:
        ndc.place(xk, y_k)
    # bias decoupling beside the tails: CDI (ib_fs) left of NT, CDC (vbc) right of ND, so the tail and cascode
    # gate lines reach their capacitors over a few um (the switching kicks couple into these lines)
    cdi, cdc = L.add("CDI", flip=True), L.add("CDC", flip=True)
    cdi.place(nt.box.left - RING_GAP - cdi.width, y_t)
    cdc.place(nd_.box.right + RING_GAP, y_t)
    row_t_top = max(nt.box.top, nd_.box.top, cdi.box.top, cdc.box.top)
    for a, b in (("NTC", "NT"), ("NDC", "ND")):
        xa, ya = L.placed[a].acc("s")
        xb, yb_ = L.placed[b].acc("d")
        net = L.placed[a].net("s")
        if xa != xb:
            mid = (ya + yb_) // 2
            L.vline("Metal4", net, xa, ya, mid)
            L.hline("Metal4", net, mid, xa, xb)
            L.vline("Metal4", net, xb, mid, yb_)
        else:
            L.vline("Metal4", net, xa, ya, yb_)
    # ---------------- row B (bias) ----------------
    n_c3 = 4
    y_c3 = row_t_top + 500
    yc3 = [y_c3 + i * T_PITCH + W_LINE // 2 for i in range(n_c3)]
    y_b = y_c3 + n_c3 * T_PITCH + 400
    bias = ["NR", "NRC", "NB1", "PB", "PB2", "NBC"]
    bdev = [L.add(n, flip=True) for n in bias]
    gaps = []
    for a, b in zip(bias, bias[1:]):
        ka, kb = L.dev[a].kind, L.dev[b].kind
        gaps.append(RING_GAP if ka == kb else NP_GAP)
    wb = sum(d.width for d in bdev) + sum(gaps)
    x = -wb // 2
    for i, d in enumerate(bdev):
        d.place(x, y_b)
        x += d.width + (gaps[i] if i < len(gaps) else 0)
    # ---------------- channel tracks: cs, cd, vbc (C1); ib_fs (C2); ib_fs, vbc, pb, nr (C3) ----------------
    def net_track(net, y, members, extra_x=()):
        xs = list(extra_x)
        for (dn, t) in members:
            xa, ya = L.placed[dn].acc(t)
            L.vline("Metal4", net, xa, ya, y)
            L.via(net, xa, y, "Metal3", "Metal4")
            xs.append(xa)
        L.hline("Metal3", net, y, min(xs), max(xs))
        return min(xs), max(xs)

    net_track("cs", yc1[0], [("NSP", "s"), ("NSN", "s"), ("NTC", "d")])
    net_track("cd", yc1[1], [("NDSP", "s"), ("NDSN", "s"), ("NDC", "d")])
    vbc_c1 = net_track("vbc", yc1[2], [("NTC", "g"), ("NDC", "g")])
    ib_c2 = net_track("ib_fs", yc2[0], [("NT", "g"), ("ND", "g"), ("CDI", "g")])
    ib_c3 = net_track("ib_fs", yc3[0], [("NR", "g"), ("NB1", "g"), ("NRC", "d")])
    vbc_c3 = net_track("vbc", yc3[1], [("NRC", "g"), ("PB2", "d"), ("NBC", "d"), ("NBC", "g")])
    net_track("pb", yc3[2], [("NB1", "d"), ("PB", "d"), ("PB", "g"), ("PB2", "g")])
    net_track("nr", yc3[3], [("NR", "d"), ("NRC", "s")])
    # ib_fs C2 <-> C3 and vbc C1 <-> C3: Metal4 verticals left / right of rows K and T
    x_ib = min(nt.box.left, ntc.box.left) - 600
    x_ib = min(x_ib, L.placed["NRC"].acc("d")[0] - 1200, L.placed["NB1"].acc("g")[0] - 1200) \
        if abs(x_ib - L.placed["NRC"].acc("d")[0]) < 1200 or abs(x_ib - L.placed["NB1"].acc("g")[0]) < 1200 else x_ib
    x_vb = max(nd_.box.right, ndc.box.right) + 600
    for net, x_, ys_, spans in (("ib_fs", x_ib, (yc2[0], yc3[0]), (ib_c2, ib_c3)),
                                ("vbc", x_vb, (yc1[2], yc3[1]), (vbc_c1, vbc_c3))):
        for y_, (a, b) in zip(ys_, spans):
            L.hline("Metal3", net, y_, min(a, x_), max(b, x_))
            L.via(net, x_, y_, "Metal3", "Metal4")
        L.vline("Metal4", net, x_, ys_[0], ys_[1])
    # CDC's gate: a Metal3 line from the vbc vertical onto the gate stack's Metal3 pad
    xg, yg = cdc.acc("g")
    L.via("vbc", x_vb, yg, "Metal3", "Metal4")
    L.hline("Metal3", "vbc", yg, x_vb, xg)
    L.finish_devices()
    # ---------------- supplies: ring bridges ----------------
    rows = [[L.placed[n] for n in left + right], [ntc, ndc], [cdi, nt, nd_, cdc], bdev]
    for row in rows:
        srt = sorted(row, key=lambda d: d.box.left)
        for a, b in zip(srt, srt[1:]):
            if a.d.kind == b.d.kind:
                L.bridge(a, b)
    # vertical vss bridges between rows (centre devices)
    L.bridge(L.placed["NSP"], ntc)
    L.bridge(L.placed["NSN"], ntc)
    L.bridge(ntc, nt)
    L.bridge(ndc, nd_)
    if _overlap_x(nt, L.placed["NR"]):
        L.bridge(nt, L.placed["NR"])
    # ---------------- pins (Metal5 at the bottom edge) and supplies ----------------
    rw = nm(R["Cnt_a"]) + 2 * nm(R["Cnt_c"])
    pins = {}

    def pin_at(net, x, y_top, bottom, pw=PIN_W):
        """Metal5 from the cell's bottom edge up to (x, y_top), via stack from `bottom` there."""
        if bottom != "Metal5":
            L.via(net, x, y_top, bottom, "Metal5")
        L.w("Metal5", net, x - pw // 2, 0, x + pw // 2, y_top + VIA_PAD // 2)
        L.sh.box("Metal5.pin", x - pw // 2, 0, x + pw // 2, PIN_H)
        L.sh.text("Metal5.text", net, x, PIN_H // 2)
        pins[net] = ("Metal5", ((x - pw // 2) / 1000, 0.0, (x + pw // 2) / 1000, PIN_H / 1000))

    def free_x(net, y, x_lo, x_hi, bottom, centre=None, pw=PIN_W, m5_space=500):
        """x in [x_lo, x_hi] nearest `centre` where a stack bottom..Metal5 at y and a pin line down to 0 clear
        every other net's Metal3..5 shapes."""
        from ..kit.layers import METALS
        lay = METALS[METALS.index(bottom):]
        others = {m: db.Region([b for (l, n, b) in L.wires if l == m and n != net]) for m in lay}
        c = (x_lo + x_hi) // 2 if centre is None else centre
        cand = sorted(range(x_lo, x_hi + 1, 50), key=lambda v: abs(v - c))
        for x in cand:
            ok = True
            for m in lay:
                if m not in ("Metal3", "Metal4", "Metal5"):
                    continue
                p = AREA_PAD
                mine = db.Region(db.Box(x - p // 2, y - p // 2, x + p // 2, y + p // 2))
                if m == "Metal5":
                    mine.insert(db.Box(x - pw // 2, 0, x + pw // 2, y + p // 2))
                sp = m5_space if m == "Metal5" else SPACE + 10
                if not mine.separation_check(others[m], sp).is_empty() or not (mine & others[m]).is_empty():
                    ok = False
                    break
            if ok:
                return x
        raise SorezoError(f"dac layout: no free pin position for {net}")

    # signal pins on their channel-B tracks (between the track's own verticals)
    for net in ("outp", "outn", "dirp", "dirn"):
        y = yb[slot[net]]
        xs = [b.center().x for (l, n, b) in L.wires if l == "Metal3" and n == net]
        x = free_x(net, y, min(xs), max(xs), "Metal3", centre=(min(xs) + max(xs)) // 2)
        pin_at(net, x, y, "Metal3")
    for net, dn in (("db", "I2NP"), ("d", "I2NN")):
        x, y = L.placed[dn].acc("g")
        pin_at(net, x, y, "Metal4")
    # ib_fs: from its C2 track straight down
    x = free_x("ib_fs", yc2[0], x_ib - 3000, x_ib, "Metal3", centre=x_ib)
    L.hline("Metal3", "ib_fs", yc2[0], x, x_ib)
    pin_at("ib_fs", x, yc2[0], "Metal3")
    # vss: on the bottom side of a row-S ptap ring near the axis
    for dn in ("CDFP", "CDFN", "NDSP", "NDSN", "CFP", "CFN"):
        r = L.placed[dn].ring
        try:
            x = free_x("vss", r.bottom + rw // 2, r.left + 300, r.right - 300, "Metal1",
                       centre=(r.left + r.right) // 2, pw=SUPPLY_PIN_W, m5_space=600)
            pin_at("vss", x, r.bottom + rw // 2, "Metal1", pw=SUPPLY_PIN_W)
            break
        except SorezoError:
            continue
    else:
        raise SorezoError("dac layout: no room for the vss pin")
    # vdd: stacks on the ntap rings of the driver PMOS and the bias PMOS, joined by Metal5 (a U open at the
    # bottom: the ib_fs pin line runs inside it)
    pp, pn_ = drv["I2PP"].ring, drv["I2PN"].ring
    pbr = L.placed["PB"].ring
    y_top = max(d.box.top for d in bdev) + 800
    xl_, xr_ = pp.left + rw // 2, pn_.right - rw // 2
    yl_ = snap((pp.bottom + pp.top) // 2)
    for x_, y_ in ((xl_, yl_), (xr_, yl_)):
        L.via("vdd", x_, y_, "Metal1", "Metal5")
    xb0 = min(pp.left, min(d.box.left for d in bdev)) - 800
    xb1 = max(pn_.right, max(d.box.right for d in bdev)) + 800
    L.hline("Metal5", "vdd", yl_, xb0, xl_, w=PIN_W)
    L.hline("Metal5", "vdd", yl_, xr_, xb1, w=PIN_W)
    L.vline("Metal5", "vdd", xb0, yl_, y_top, w=PIN_W)
    L.vline("Metal5", "vdd", xb1, yl_, y_top, w=PIN_W)
    L.hline("Metal5", "vdd", y_top, xb0, xb1, w=PIN_W)
    for dn in ("PB", "PB2"):
        r = L.placed[dn].ring
        x_, y_ = snap((r.left + r.right) // 2), snap(r.top - rw // 2)
        L.via("vdd", x_, y_, "Metal1", "Metal5")
        L.vline("Metal5", "vdd", x_, y_, y_top, w=PIN_W)
    pin_at("vdd", xb0 - (SUPPLY_PIN_W - PIN_W) // 2, yl_, "Metal5", pw=SUPPLY_PIN_W)
    L.pins = pins
    return L


def _overlap_x(a, b) -> bool:
    return min(a.ring.right, b.ring.right) - max(a.ring.left, b.ring.left) > 1000


def write(L: DacLayout, gds_path: Path, top: str, pins: dict) -> LayoutResult:
    gds_path, bbox = write_cell_gds(L.sh, top, gds_path)
    return LayoutResult(gds_path, top, bbox, pins)


def draw_dac(circuit, gds_path: Path, top: str) -> LayoutResult:
    """The hand layout of `circuit` (the DAC schematic, or a planted-fault copy) into gds_path."""
    L = draw_dac_layout(circuit, gds_path, top)
    bad = L.check()
    if bad:
        raise SorezoError(f"dac hand layout: {len(bad)} metal conflicts, first: {bad[0]}")
    return write(L, gds_path, top, L.pins)
