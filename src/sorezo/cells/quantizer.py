"""Quantizer: double-tail latch comparator (Schinkel et al., ISSCC 2007) + driven SR latch + output inverters
(NRZ, rail to rail).

Why a double tail: the comparator chain delivers a 0.57 V input common mode. A StrongARM at that common mode
(PMOS input with the x nodes reset to vss, or NMOS input with them precharged to vdd) had to move its x nodes by
about 1 V with an input pair at 0.1-0.17 V overdrive, and its own kickback pulled the input common mode down by
130-300 mV behind the chain's output resistance: 440-490 ps clock-to-Q at tt, nothing resolved at ss
(schematic, PORTING.md). The double tail separates the two jobs: a small input stage only integrates, the
latch has its own clocked tail and full supply overdrive whatever the input common mode.

Stage 1 (integrator, evaluates while clk is high):
  MT1       NMOS tail switch, gate clk;
  M1P/M1N   NMOS input pair, gates inp/inn, drains dip/din;
  RDP/RDN   PMOS precharge switches (gate clk) holding dip/din at vdd while clk is low.
Stage 2 (latch, evaluates while clkb is low):
  MT2       PMOS tail switch, gate clkb, drain tl;
  M2P/M2N   PMOS cross-coupled pair (tl to lp/ln), M3P/M3N NMOS cross-coupled pair (lp/ln to vss);
  MRP/MRN   NMOS input switches lp/dip, ln/din: while dip/din are high (reset) they hold lp/ln at vss; during
            evaluation dip/din fall at rates set by the input, the faster side releases its output first.
inp > inn discharges dip faster, so lp rises: lp high = "inp > inn".
SR latch: inverters lpb/lnb on the latch outputs; latch node qbi has an NMOS pull-down (gate lp) and a PMOS
pull-up (gate lnb), qi the mirror (gates ln, lpb), so a decision drives both nodes at once; a weak
cross-coupled keeper holds qi/qbi while lp = ln = 0 (reset): an NRZ output.
Output inverters: q = INV(qbi), qb = INV(qi): q high when inp > inn.
Pins: vdd vss inp inn clk clkb q qb.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device

PINS = ("vdd", "vss", "inp", "inn", "clk", "clkb", "q", "qb")
CROSS_COUPLED = ("M2P", "M2N", "M3P", "M3N")


@dataclass(frozen=True)
class QuantizerParams:
    in_w_um: float = 2.0        # stage 1: NMOS input pair
    in_l_um: float = 0.13
    in_nf: int = 4
    tail_w_um: float = 2.0      # stage 1: NMOS tail switch
    tail_nf: int = 6
    pre_w_um: float = 2.0       # stage 1: PMOS precharge switches (1 um left dip/din short of vdd after layout)
    ltail_w_um: float = 2.0     # stage 2: PMOS tail switch
    ltail_nf: int = 8
    xn_w_um: float = 1.0        # stage 2: NMOS cross-coupled pair
    xn_nf: int = 4
    xp_w_um: float = 2.0        # stage 2: PMOS cross-coupled pair
    xp_nf: int = 4
    rst_w_um: float = 1.0       # stage 2: NMOS input switches (gates dip/din)
    rst_nf: int = 2
    hold_w_um: float = 2.0      # input hold capacitors (NMOS gate capacitors on inp/inn, d = s = vss)
    hold_l_um: float = 0.5
    hold_nf: int = 2
    sr_n_w_um: float = 1.0      # SR latch: buffer inverter NMOS, pull-down driver
    sr_p_w_um: float = 2.0      # SR latch: buffer inverter PMOS, pull-up driver
    sr_p_nf: int = 2            # fingers of the pull-down / pull-up drivers (hand layout: 2 -> ss t_cq -24 ps)
    buf_p_w_um: float = 1.0     # SR latch: buffer inverter PMOS (BPP/BPN, gates lp/ln); 1 um (was 2, = sr_p_w_um):
                                # lower trip point, less lp and lpb load (hand layout, ss t_cq -18 ps)
    keep_w_um: float = 0.3      # SR latch keeper (weak cross-coupled inverters)
    inv_n_w_um: float = 1.0     # output inverters
    inv_n_nf: int = 3           # the NMOS pull-down ends the slower (3-gate) path of either decision
    inv_p_w_um: float = 2.0
    inv_p_nf: int = 2
    # bench conditions
    fclk_mhz: float = 1200.0
    vin_cm_v: float = 0.57      # comparator chain output common mode (measured: 0.57 V at tt)
    c_load_ff: float = 20.0     # DAC switch gates on each of q/qb

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
                raise SorezoError(f"QuantizerParams.{f.name}={v!r} must be a positive number")
            if f.name.endswith("_nf") and int(v) != v:
                raise SorezoError(f"QuantizerParams.{f.name}={v} must be an integer")
            if f.name.endswith("_w_um") and not 0.15 <= v <= 100:
                raise SorezoError(f"QuantizerParams.{f.name}={v} finger width outside 0.15..100 um")
        for name in ("in_l_um", "hold_l_um"):
            if not 0.13 <= getattr(self, name) <= 10:
                raise SorezoError(f"QuantizerParams.{name}={getattr(self, name)} outside 0.13..10 um")
        if not 0.45 <= self.vin_cm_v <= 1.0:
            raise SorezoError(f"QuantizerParams.vin_cm_v={self.vin_cm_v} V outside the NMOS-input range 0.45..1.0 V")


L = 0.13


def build_circuit(p: QuantizerParams, cross_coupled: bool = True) -> Circuit:
    """cross_coupled=False draws the planted fault: both cross-coupled pairs' gates tied to their own
    drains (diodes) instead of the opposite output, so the latch does not regenerate."""
    n = lambda name, d, g, s, w, nf=1, grp="": Device(name, "nmos", (d, g, s, "vss"), w, L, nf, 1, grp)
    pm = lambda name, d, g, s, w, nf=1, grp="": Device(name, "pmos", (d, g, s, "vdd"), w, L, nf, 1, grp)
    gp, gn = ("ln", "lp") if cross_coupled else ("lp", "ln")
    devs = [
        # stage 1
        n("MT1", "ts", "clk", "vss", p.tail_w_um, p.tail_nf),
        Device("M1P", "nmos", ("dip", "inp", "ts", "vss"), p.in_w_um, p.in_l_um, p.in_nf, 1, "in"),
        Device("M1N", "nmos", ("din", "inn", "ts", "vss"), p.in_w_um, p.in_l_um, p.in_nf, 1, "in"),
        pm("RDP", "dip", "clk", "vdd", p.pre_w_um, 1, "pre"),
        pm("RDN", "din", "clk", "vdd", p.pre_w_um, 1, "pre"),
        # input hold capacitors: stage 1's kickback (its drains fall by about 1 V through Cgd, and the pair's
        # channel charge forms when the tail switches) pulled the input common mode down by ~100 mV behind the
        # chain's output resistance, leaving the input pair near threshold; these hold it
        Device("CIP", "nmos", ("vss", "inp", "vss", "vss"), p.hold_w_um, p.hold_l_um, p.hold_nf, 1, "hold"),
        Device("CIN", "nmos", ("vss", "inn", "vss", "vss"), p.hold_w_um, p.hold_l_um, p.hold_nf, 1, "hold"),
        # stage 2
        pm("MT2", "tl", "clkb", "vdd", p.ltail_w_um, p.ltail_nf),
        pm("M2P", "lp", gp, "tl", p.xp_w_um, p.xp_nf, "xp"),
        pm("M2N", "ln", gn, "tl", p.xp_w_um, p.xp_nf, "xp"),
        n("M3P", "lp", gp, "vss", p.xn_w_um, p.xn_nf, "xn"),
        n("M3N", "ln", gn, "vss", p.xn_w_um, p.xn_nf, "xn"),
        n("MRP", "lp", "dip", "vss", p.rst_w_um, p.rst_nf, "rst"),
        n("MRN", "ln", "din", "vss", p.rst_w_um, p.rst_nf, "rst"),
        # SR latch (lp high = inp > inn -> qbi low -> q high)
        n("BNP", "lpb", "lp", "vss", p.sr_n_w_um, 1, "bufn"),
        n("BNN", "lnb", "ln", "vss", p.sr_n_w_um, 1, "bufn"),
        pm("BPP", "lpb", "lp", "vdd", p.buf_p_w_um, 1, "bufp"),
        pm("BPN", "lnb", "ln", "vdd", p.buf_p_w_um, 1, "bufp"),
        n("DNP", "qbi", "lp", "vss", p.sr_n_w_um, p.sr_p_nf, "drvn"),
        n("DNN", "qi", "ln", "vss", p.sr_n_w_um, p.sr_p_nf, "drvn"),
        pm("DPP", "qbi", "lnb", "vdd", p.sr_p_w_um, p.sr_p_nf, "drvp"),
        pm("DPN", "qi", "lpb", "vdd", p.sr_p_w_um, p.sr_p_nf, "drvp"),
        # keeper and output inverter named so that every device on qbi (P) / qi (N) sits on one side of the
        # layout's axis with the drivers DNP, DPP (qbi) / DNN, DPN (qi): short SR-latch nodes
        n("KNP", "qbi", "qi", "vss", p.keep_w_um, 1, "keepn"),
        n("KNN", "qi", "qbi", "vss", p.keep_w_um, 1, "keepn"),
        pm("KPP", "qbi", "qi", "vdd", p.keep_w_um, 1, "keepp"),
        pm("KPN", "qi", "qbi", "vdd", p.keep_w_um, 1, "keepp"),
        # output inverters: q = INV(qbi), qb = INV(qi)
        n("IOP", "q", "qbi", "vss", p.inv_n_w_um, p.inv_n_nf, "invn"),
        n("ION", "qb", "qi", "vss", p.inv_n_w_um, p.inv_n_nf, "invn"),
        pm("JOP", "q", "qbi", "vdd", p.inv_p_w_um, p.inv_p_nf, "invp"),
        pm("JON", "qb", "qi", "vdd", p.inv_p_w_um, p.inv_p_nf, "invp"),
    ]
    return Circuit("quantizer", PINS, tuple(devs))


# compact local-routing layout (issue 4): one band (a two-band split, SR latch in its own band, left
# lp/ln with 2-6 fF different wiring in trials), partner devices one strip each side of the axis, group
# order chosen for short wiring; edge riser columns (inner first) with the supplies between the inputs and
# the clocks/outputs (a q riser beside the inp riser coupled 4 fF of the full-swing output into the input).
RISER_ORDER = ("vss", "inp", "inn", "vdd", "q", "qb", "clk", "clkb")
# mirror-symmetric tracks (sym_tracks): partner nets on mirrored tracks, crossing pairs (lp/ln, qi/qbi,
# lpb/lnb) between grounded shields; the analog nets below the pairs, the clocks and outputs above them
# row order: the latch and SR-latch nodes weigh more (their wiring set the extracted clock-to-Q); the inputs
# outermost and the outputs light, so no output-inverter drain stub crosses the input tracks (that gave 0.1 fF
# from q to inp: a 1-2 mV residue on the input at the next decision after a late (ss) decision)
NET_WEIGHT = {"qi": 4, "qbi": 4, "lpb": 3, "lnb": 3, "lp": 3, "ln": 3, "inp": 5, "inn": 5, "q": 0.3, "qb": 0.3}
TRACK_SIDE = {"inp": "n", "inn": "n", "ts": "n", "dip": "n", "din": "n",
              "clk": "p", "clkb": "p", "q": "p", "qb": "p", "tl": "p"}


def layout_options(p: QuantizerParams) -> dict:
    return {"compact": True, "min_pair_units": 1, "bands": 1, "riser_order": list(RISER_ORDER), "sym_tracks": True,
            "track_side": dict(TRACK_SIDE), "short_risers": True, "net_weight": dict(NET_WEIGHT)}


# hand-placed layout (cells/quantizer_layout.py): latch and SR-latch nodes on short local wiring; False = the
# assembler's compact layout above (layout_options)
HAND_LAYOUT = True


def draw_layout(circuit: Circuit, gds, top: str, p: QuantizerParams):
    if HAND_LAYOUT:
        from .quantizer_layout import draw_quantizer
        return draw_quantizer(circuit, gds, top)
    from ..layout import layout_circuit
    return layout_circuit(circuit, gds, top=top, **layout_options(p))
