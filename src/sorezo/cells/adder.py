"""Loop-filter adder (paper Fig. 3, the Sigma block): weighted sum of the three resonators' band-pass
(A_H) and low-pass / quadrature (A_L) outputs, for IHP SG13G2.

    y = sum_k (A_H[k] * v(h_k) + A_L[k] * v(l_k))           (differential voltages)

Each term is a PMOS differential pair (transconductor) with its own PMOS tail; pair width and tail
width are both proportional to |weight|, so every pair runs at the same current density and its gm
is proportional to its weight. Layout-driven choices (extracted view, PORTING.md): each tail has its own
PMOS reference diode in its placement group (fed by its own NMOS copy of ib), so the vdd IR drop across
the cell is common to a tail and its reference; and the wide pairs and tails are drawn as parallel strips
of a few fingers, so no strip's single contact/via stack carries more current than a narrow term's (a
32-finger tail strip lost 15 % of its current to about 40 ohm of source connection). The sign of a weight is the orientation of the pair's drains on the
common load. The common load is a pair of NMOS diodes on the summing nodes outp/outn (self-biased
common mode, wide band, low impedance: no CMFB amplifier). PMOS pairs because the resonator outputs
sit at about 0.34..0.47 V (NMOS follower outputs of the resonator cell).

Weights: spec/loop coefficients from sorezo.loop.ct.derive_scaled() (dynamic-range scaled, d = 1.4 T),
copied here as defaults (tests/test_adder.py checks they still equal derive_scaled()). With a 1-bit
quantizer only the ratios of the weights matter (sign() ignores a common scale), so the adder's
absolute gain is free and the accuracy measure is the ratio to the best common scale.

Not in this cell: the direct DAC path k0. It enters at the quantizer (comparator-chain input): the DAC
output common mode (0.85 V, set by the subtractor's NMOS pairs) cannot drive a PMOS pair here, and an
NMOS pair on the 0.45 V summing node would have about 0.15 V of drain-source voltage.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device

# derive_scaled() of sorezo.loop.ct (d = 1.4 T, -6 dBFS dynamic-range scaling), rounded to 1e-6
A_H_DEFAULT = (-0.553896, -0.227541, -0.365112)
A_L_DEFAULT = (-0.040498, 0.007238, 0.029390)

TERMS = ("h1", "l1", "h2", "l2", "h3", "l3")
PINS = ("vdd", "vss") + tuple(f"{t}{s}" for t in TERMS for s in "pn") + ("outp", "outn", "ib")
W_GRID_UM = 0.01


@dataclass(frozen=True)
class AdderParams:
    a_h: tuple = A_H_DEFAULT
    a_l: tuple = A_L_DEFAULT
    # the largest |weight| gets this pair (total width) and tail; the others scale down from it
    pair_w_max_um: float = 64.0
    pair_l_um: float = 0.13
    pair_finger_um: float = 4.0     # finger width target (fewer fingers for small weights)
    pair_strip_nf: int = 8          # most fingers per drawn strip (parallel strips beyond, see build_circuit)
    tail_strip_nf: int = 6
    tail_w_max_um: float = 256.0
    tail_l_um: float = 0.3
    tail_finger_um: float = 4.0     # tail finger width target (8 um measured 1.8 % schematic error on A_L2, whose
                                    # 3.35 um tail is one narrower finger)
    load_w_um: float = 2.0
    load_l_um: float = 0.13
    load_nf: int = 28
    load_strip_nf: int = 2
    bref_w_um: float = 2.0          # NMOS diode for ib (bref_nf fingers) and its copies (bcopy_nf) into
    bref_l_um: float = 0.5          # the per-term PMOS diodes
    bref_nf: int = 2
    bcopy_nf: int = 1
    pref_w_um: float = 10.0         # per-term PMOS diode (length tail_l_um), beside its tail
    pref_nf: int = 2
    # bleed (fifth session): PMOS current sources into the summing nodes raise the NMOS diode loads' current
    # and so their gm (summing-node bandwidth) without widening them; common mode, so the weights (ratios of
    # the pairs' gm on the common load) do not move. bleed_nf = 0: none.
    bleed_w_um: float = 4.0         # per finger, length tail_l_um; its reference: one bleed_ref_w_um finger
    bleed_nf: int = 5               # on a PMOS diode fed by one NMOS copy of ib (bref finger)
    bleed_ref_w_um: float = 2.0
    antenna_gate_um2: float = 1.0   # an input pin whose pair gate is smaller gets a MOS-capacitor gate
                                    # beside it (antenna rule Ant.b on the long Metal5 pin riser)
    ib_nom_ua: float = 50.0
    # bench conditions
    vin_cm_v: float = 0.40          # resonator output common mode (tt, nominal bias: 0.40 V)
    c_load_ff: float = 20.0         # comparator input
    scale_fault: tuple = ()         # planted faults only: ((term, factor), ...) scales one pair's width

    def __post_init__(self):
        for name in ("a_h", "a_l"):
            v = getattr(self, name)
            if not (isinstance(v, tuple) and len(v) == 3 and all(isinstance(x, (int, float)) and math.isfinite(x)
                                                                  for x in v)):
                raise SorezoError(f"AdderParams.{name}={v!r} must be a tuple of 3 finite numbers")
        ws = [abs(x) for x in self.a_h + self.a_l]
        if min(ws) <= 0:
            raise SorezoError("AdderParams: every weight must be non-zero (drop the term instead)")
        for f in fields(self):
            if f.name in ("a_h", "a_l", "scale_fault"):
                continue
            v = getattr(self, f.name)
            if not isinstance(v, (int, float)) or v < 0 or (v == 0 and f.name != "bleed_nf"):
                raise SorezoError(f"AdderParams.{f.name}={v!r} must be a positive number")
            if f.name.endswith("_nf") and int(v) != v:
                raise SorezoError(f"AdderParams.{f.name}={v} must be an integer")
            if f.name.endswith("_l_um") and v < 0.13:
                raise SorezoError(f"AdderParams.{f.name}={v} below the 0.13 um minimum length")
        for t, k in self.scale_fault:
            if t not in TERMS or not k > 0:
                raise SorezoError(f"AdderParams.scale_fault entry ({t!r}, {k!r}) invalid")
        # smallest pair/tail must stay a legal finger
        wmin = min(ws) / max(ws)
        if self.pair_w_max_um * wmin < 0.15 or self.tail_w_max_um * wmin < 0.15:
            raise SorezoError(f"AdderParams: weight ratio {1 / wmin:.0f}:1 needs a pair below 0.15 um; "
                              "raise pair_w_max_um / tail_w_max_um")
        if not 0.1 <= self.vin_cm_v <= 0.6:
            raise SorezoError(f"AdderParams.vin_cm_v={self.vin_cm_v} outside 0.1..0.6 V (PMOS pairs)")

    def weights(self) -> dict[str, float]:
        return {"h1": self.a_h[0], "l1": self.a_l[0], "h2": self.a_h[1], "l2": self.a_l[1],
                "h3": self.a_h[2], "l3": self.a_l[2]}


def _split(w_total: float, finger: float) -> tuple[float, int]:
    """(finger width on the grid, number of fingers) for a total width."""
    nf = max(1, round(w_total / finger))
    w = max(0.15, round(w_total / nf / W_GRID_UM) * W_GRID_UM)
    return round(w, 4), nf


def sizes(p: AdderParams) -> dict[str, dict]:
    """Per term: pair finger width/nf and tail finger width/nf (what the layout draws)."""
    ws = p.weights()
    amax = max(abs(v) for v in ws.values())
    fault = dict(p.scale_fault)
    out = {}
    for t, a in ws.items():
        r = abs(a) / amax
        pw, pnf = _split(p.pair_w_max_um * r * fault.get(t, 1.0), p.pair_finger_um)
        tw, tnf = _split(p.tail_w_max_um * r, p.tail_finger_um)
        out[t] = {"weight": a, "pair_w_um": pw, "pair_nf": pnf, "tail_w_um": tw, "tail_nf": tnf,
                  "ratio_drawn": pw * pnf / p.pair_w_max_um, "ratio_tail_drawn": tw * tnf / p.tail_w_max_um}
    return out


def _chunks(nf: int, most: int) -> list[int]:
    """nf fingers as near-equal parallel strips of at most `most` fingers."""
    k = -(-nf // most)
    return [nf // k + (1 if i < nf % k else 0) for i in range(k)]


def build_circuit(p: AdderParams) -> Circuit:
    n = lambda name, d, g, s, w, l, nf, grp: Device(name, "nmos", (d, g, s, "vss"), w, l, nf, 1, grp)
    pm = lambda name, d, g, s, w, l, nf, grp: Device(name, "pmos", (d, g, s, "vdd"), w, l, nf, 1, grp)
    devs: list[Device] = []
    for t, s in sizes(p).items():
        T = t.upper()
        # PMOS: gate up -> less current -> the NMOS-diode node it feeds goes down. For a positive
        # weight outp must rise with <t>p, so <t>p's drain is on outn.
        dp, dn = ("outn", "outp") if s["weight"] > 0 else ("outp", "outn")
        # pair and tail as parallel strips of at most pair_strip_nf / tail_strip_nf fingers: each strip has
        # its own source/drain connection (one via stack), so no strip carries more current than a small
        # term's and the contact/via resistance does not degenerate the wide terms more than the narrow
        for i, nf in enumerate(_chunks(s["pair_nf"], p.pair_strip_nf)):
            u = f"_{i}" if i else ""
            devs += [pm(f"{T}{u}P", dp, f"{t}p", f"t{t}", s["pair_w_um"], p.pair_l_um, nf, f"pair_{t}"),
                     pm(f"{T}{u}N", dn, f"{t}n", f"t{t}", s["pair_w_um"], p.pair_l_um, nf, f"pair_{t}")]
        for i, nf in enumerate(_chunks(s["tail_nf"], p.tail_strip_nf)):
            devs.append(pm(f"{T}T{f'_{i}' if i else ''}", f"t{t}", f"vb{t}", "vdd", s["tail_w_um"], p.tail_l_um, nf,
                           f"tail_{t}"))
        devs += [
            # local reference: a PMOS diode beside this tail (same group: the assembler places them
            # together, on the same stretch of vdd) fed by its own NMOS copy of ib, so that the vdd IR
            # drop across the cell is common to the diode and its tail and does not move the weight
            pm(f"{T}D", f"vb{t}", f"vb{t}", "vdd", p.pref_w_um, p.tail_l_um, p.pref_nf, f"tail_{t}"),
            n(f"{T}B", f"vb{t}", "ib", "vss", p.bref_w_um, p.bref_l_um, p.bcopy_nf, "bref"),
        ]
        area = s["pair_w_um"] * s["pair_nf"] * p.pair_l_um
        if area < p.antenna_gate_um2:
            # PMOS capacitor (drain = source = bulk = vdd) on each input of the small pair: gate area
            # for the antenna ratio; a few fF on the resonator output, no current
            cw, cnf = 2.0, max(1, math.ceil((p.antenna_gate_um2 - area) / (2.0 * p.pair_l_um)))
            devs += [Device(f"{T}AP", "pmos", ("vdd", f"{t}p", "vdd", "vdd"), cw, p.pair_l_um, cnf, 1, "ant_cap"),
                     Device(f"{T}AN", "pmos", ("vdd", f"{t}n", "vdd", "vdd"), cw, p.pair_l_um, cnf, 1, "ant_cap")]
    if p.bleed_nf:
        devs += [
            pm("BLP", "outp", "vbbl", "vdd", p.bleed_w_um, p.tail_l_um, p.bleed_nf, "bleed"),
            pm("BLN", "outn", "vbbl", "vdd", p.bleed_w_um, p.tail_l_um, p.bleed_nf, "bleed"),
            pm("BLD", "vbbl", "vbbl", "vdd", p.bleed_ref_w_um, p.tail_l_um, 1, "bleedref"),
            n("BLB", "vbbl", "ib", "vss", p.bref_w_um, p.bref_l_um, p.bcopy_nf, "bref"),
        ]
    # NMOS diode loads as parallel strips of at most load_strip_nf fingers (fifth session): one 24-finger strip's
    # source and gate-drain via stacks put about 60 ohm in series with its 1/gm (extracted summing-node
    # transresistance 189 ohm against 122 ohm in the schematic)
    for i, nf in enumerate(_chunks(p.load_nf, p.load_strip_nf)):
        u = f"_{i}" if i else ""
        devs += [n(f"L{u}P", "outp", "outp", "vss", p.load_w_um, p.load_l_um, nf, "load"),
                 n(f"L{u}N", "outn", "outn", "vss", p.load_w_um, p.load_l_um, nf, "load")]
    devs += [n("NB0", "ib", "ib", "vss", p.bref_w_um, p.bref_l_um, p.bref_nf, "bref")]
    return Circuit("adder", PINS, tuple(devs))



# compact local-routing layout (issue 4, fourth session): one strip per partner device each side of the
# axis, mirror-symmetric tracks, pin risers only as high as their highest track, and via pairs in every
# device terminal stack. Measured (extracted tt, short form) against the default banded layout: summing
# node bandwidth 1.1 -> 2.4 GHz, settling 698 -> 352 ps; with single vias the compact layout's largest
# weight error was 11-13 % (the tails' source connections), with via pairs 4.0 %.
def layout_options(p: AdderParams) -> dict:
    # fifth session: designer's bands. Band 0 holds every pair, the NMOS diode loads and the bleed sources, so
    # the summing nodes outp/outn stay inside one band (they had 272 fF of wiring each spread over four bands);
    # the tails with their local reference diodes (one group per term, so a tail and its diode stay on the
    # same stretch of vdd) in band 1 (A_H1) and band 2 (A_H2, A_H3); the small terms' tails, the bias copies
    # and the antenna capacitors in band 3.
    def band(d):
        g = d.group
        if g.startswith("pair_") or g in ("load", "bleed"):
            return 0
        return {"tail_h1": 1, "tail_h2": 2, "tail_h3": 2, "tail_l1": 0, "tail_l2": 0, "tail_l3": 0}.get(g, 3)
    return {"compact": True, "min_pair_units": 1, "sym_tracks": True, "short_risers": True, "n_via": 2,
            "band_of": {d.name: band(d) for d in build_circuit(p).devices}}


def draw_layout(circuit: Circuit, gds, top: str, p: AdderParams):
    from ..layout import layout_circuit
    return layout_circuit(circuit, gds, top=top, **layout_options(p))
