"""Gyrator-C active-inductor band-pass resonator (paper Fig. 6) for IHP SG13G2, f0 = 300 MHz.

Per half (p/n), following the paper's Fig. 5 naming used in eqs. (10)-(17):
  M2   NMOS common-source, gate at the resonator node `x`, drain to the cascode;
  M3   NMOS cascode on M2 (gate at vbc, a two-diode stack), drain at the gyrator node `y`;
  PL   PMOS current-source load on `y` (g_oc of eq. 9);
  M1   NMOS source follower, gate `y`, source `x`: its gm is the parallel loss
       R_p = 1/g_m1 (eq. 10) that the NIC cancels (eq. 17);
  NS   NMOS current sink on `x` (carries M1 + NIC + coupler current);
  CX/CY  MOS capacitors (d=s=b tied) on `x` and `y` that set f0;
  BUF/BS NMOS source-follower output buffer from `y` to outp/outn;
  XB/XS  PMOS source-follower output buffer from `x` to outxp/outxn (x sits at about 0.4 V,
       too low for an NMOS follower), its source current XS a copy of the load mirror.
Pins (stable; the modulator reads them from this Circuit):
  inp/inn      differential input (PMOS coupler gates, common mode vin_cm_v);
  outp/outn    buffered gyrator node y: the loop model's low-pass ("inductor current", lp) output,
               -90 deg from the input at f0 and with gain at DC;
  outxp/outxn  buffered resonator node x: the loop model's band-pass (bp) output, in phase with the
               input current at f0 (inverted in voltage: the PMOS coupler pulls x down for inp up)
               and zero at DC. The bench measures |outx/out| and the phase of outx - out at f0;
  ib_f0/ib_q   bias-current inputs (sunk by the cell's NMOS diodes): ib_f0 sets f0 (gyrator, loads,
               coupler tail, NIC main tail, both buffers), ib_q the NIC side-pair tails (Q trim).
Shared:
  CP/CN + CT  PMOS input coupler pair (one device per side) with a PMOS tail;
  NIC  PMOS multi-tanh: symmetric cross-coupled pair (NA/NB, tail T0) plus two
       unbalanced cross-coupled pairs with a 2:1 size ratio, offset in opposite
       directions (S1B/S1S tail T1, S2B/S2S tail T2), drains on x_p/x_n;
  NQS  NMOS sink on x (from ib_q) returning the side-pair NIC current, so M1's
       current (hence g_m1 and f0) does not move when ib_q is trimmed;
  bias  ib_f0 -> NMOS diode NB0 -> NS, BS, and via NBP/PB0 -> PL, CT and the NIC
        main tail T0 (fixed fraction of the loss cancellation that tracks g_m1);
        ib_q  -> NMOS diode NQ0 -> NQS, and via NQ1/PQ0 -> side-pair tails T1/T2 (Q trim).
Sizing: the coupler is strong (about 8.5 mS per side) so that the tank's noise current is
referred to the input through a large gm (PORTING.md, item 8); the MOS capacitors CX/CY are
sized for the extracted layout: the wiring adds about 200 fF per tank node, so CX/CY are half of
what the schematic alone would need, and the schematic trims to 300 MHz at a lower ib_f0 than the
extracted view. Measured figures: docs/resonator/datasheet.md.
The common mode is self-biased: each half's DC loop (M2 -> y -> M1 -> x) is the
gyrator at DC (an inductor, i.e. a short), so x and y settle at Vgs2 and Vgs2+Vgs1
with all currents set by the mirrors; no CMFB amplifier is needed.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device

PINS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ib_f0", "ib_q", "outxp", "outxn")


@dataclass(frozen=True)
class ResonatorParams:
    # gyrator follower M1 (loss g_m1), common-source M2, cascode M3
    gm1_w_um: float = 2.0
    gm1_l_um: float = 0.25
    gm1_nf: int = 16
    gm2_w_um: float = 2.0
    gm2_l_um: float = 0.25
    gm2_nf: int = 12
    casc_w_um: float = 1.0
    casc_l_um: float = 0.13
    casc_nf: int = 16
    # cascode gate bias: two stacked NMOS diodes fed by a copy of the load mirror (vbc ~ 2 Vgs, so M3's
    # saturation margin y - vbc + Vth3 tracks the corner instead of hitting vdd at ff; PORTING item 11)
    cbias_w_um: float = 5.0
    cbias_l_um: float = 4.0
    cbias_nf: int = 1
    cbias_src_nf: int = 2      # PMOS source of the diode stack (w/l = load), current = nf/pref_nf * ib_f0
    cbias_cap_nf: int = 2      # NMOS decoupling capacitor on vbc (w/l = cy)
    cbias_stack: int = 2       # number of stacked NMOS diodes
    # PMOS load on y, NMOS sink on x
    load_w_um: float = 4.0
    load_l_um: float = 0.5
    load_nf: int = 32
    sink_w_um: float = 2.0
    sink_l_um: float = 1.0
    sink_nf: int = 19
    qsink_nf: int = 8          # NMOS sink on x for the NIC current (w/l = qref)
    # frequency-setting MOS capacitors (PMOS on x to vdd, NMOS on y to vss)
    cx_w_um: float = 5.0
    cx_l_um: float = 2.0
    cx_nf: int = 2
    cy_w_um: float = 5.0
    cy_l_um: float = 2.0
    cy_nf: int = 2
    # output buffer follower and its sink
    buf_w_um: float = 2.0
    buf_l_um: float = 0.13
    buf_nf: int = 16
    bsink_w_um: float = 2.0
    bsink_l_um: float = 1.0
    bsink_nf: int = 1
    # quadrature (x) output: PMOS follower, source current from the load mirror (w/l = load)
    xbuf_w_um: float = 2.0
    xbuf_l_um: float = 0.13
    xbuf_nf: int = 16         # wide, so that |Vgs| is small and the source stays low (XS headroom)
    xbuf_src_nf: int = 4      # ib_f0/4 per side
    # input coupler pair and tail
    cpl_w_um: float = 5.0
    cpl_l_um: float = 0.13
    cpl_nf: int = 60
    ctail_w_um: float = 5.0
    ctail_l_um: float = 0.5
    ctail_nf: int = 162
    # NIC: main pair, side pairs (big:small = 2:1), tails
    nic_main_w_um: float = 4.0
    nic_main_l_um: float = 0.25
    nic_main_nf: int = 40
    nic_side_w_um: float = 2.0
    nic_side_l_um: float = 0.25
    nic_side_big_nf: int = 40
    nic_side_small_nf: int = 20
    nic_tail_w_um: float = 4.0
    nic_tail_l_um: float = 0.5
    nic_tail_main_nf: int = 40
    nic_tail_side_nf: int = 96   # 2x fingers (and PQ0 2x): same current per ib_q, lower Vdsat (PORTING item 2)
    # bias mirrors
    bref_w_um: float = 2.0       # NMOS diode for ib_f0 and its copy to the PMOS diode
    bref_l_um: float = 1.0
    bref_nf: int = 2
    pref_w_um: float = 4.0       # PMOS diode for the load / coupler-tail mirror
    pref_l_um: float = 0.5
    pref_nf: int = 16
    qref_w_um: float = 2.0       # NMOS diode for ib_q and its copy
    qref_l_um: float = 0.5
    qref_nf: int = 2
    pqref_w_um: float = 4.0      # PMOS diode for the NIC tails
    pqref_l_um: float = 0.5
    pqref_nf: int = 24
    # nominal bias currents (forced into ib_f0 / ib_q)
    ib_f0_nom_ua: float = 52.0
    ib_q_nom_ua: float = 7.0

    # bench conditions the cell is specified for
    vin_cm_v: float = 0.40        # input common mode (V) the previous stage (subtractor) provides
    c_load_ff: float = 20.0      # load on each output (fF): the next stage's input
    q_target: float = 40.0       # Q the bias trim aims for (spec: Q >= 30, margin for mismatch)

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if v <= 0:
                raise SorezoError(f"ResonatorParams.{f.name}={v} must be positive")
            if f.name.endswith(("_nf", "_stack")) and int(v) != v:
                raise SorezoError(f"ResonatorParams.{f.name}={v} must be an integer")
            if f.name.endswith("_l_um") and v < 0.13:
                raise SorezoError(f"ResonatorParams.{f.name}={v} below the 0.13 um minimum length")
            if f.name.endswith("_w_um") and not 0.15 <= v <= 100:
                raise SorezoError(f"ResonatorParams.{f.name}={v} finger width outside 0.15..100 um")
        if self.nic_side_big_nf != 2 * self.nic_side_small_nf:
            raise SorezoError(f"NIC side pairs must be 2:1, got nf {self.nic_side_big_nf}:{self.nic_side_small_nf}")


NIC_DEVICE_NAMES = ("NA", "NB", "S1B", "S1S", "S2B", "S2S")
GM1_DEVICE_NAMES = ("M1P", "M1N")
HAND_ROLES = {
    "M1": "M1P",
    "M2": "M2P",
    "M3": "M3P",
    "coupler": "CP",
    "nic_main": "NA",
    "nic_side_big": "S1B",
    "nic_side_small": "S1S",
}


def build_circuit(p: ResonatorParams) -> Circuit:
    n = lambda name, d, g, s, w, l, nf, grp: Device(name, "nmos", (d, g, s, "vss"), w, l, nf, 1, grp)
    pm = lambda name, d, g, s, w, l, nf, grp: Device(name, "pmos", (d, g, s, "vdd"), w, l, nf, 1, grp)
    devs: list[Device] = []
    nodes = ["vbc"] + [f"vcm{k}" for k in range(1, p.cbias_stack)] + ["vss"]   # diode stack nodes, top to bottom
    for h in ("p", "n"):
        H = h.upper()
        x, y, c, out = f"x{h}", f"y{h}", f"c{h}", f"out{h}"
        devs += [
            n(f"M2{H}", c, x, "vss", p.gm2_w_um, p.gm2_l_um, p.gm2_nf, "gm2_pair"),
            n(f"M3{H}", y, "vbc", c, p.casc_w_um, p.casc_l_um, p.casc_nf, "casc_pair"),
            pm(f"PL{H}", y, "vbp", "vdd", p.load_w_um, p.load_l_um, p.load_nf, "mirror_load"),
            n(f"M1{H}", "vdd", y, x, p.gm1_w_um, p.gm1_l_um, p.gm1_nf, "gm1_pair"),
            n(f"NS{H}", x, "ib_f0", "vss", p.sink_w_um, p.sink_l_um, p.sink_nf, "mirror_f0"),
            n(f"NQS{H}", x, "ib_q", "vss", p.qref_w_um, p.qref_l_um, p.qsink_nf, "mirror_q_n"),
            Device(f"CX{H}", "pmos", ("vdd", x, "vdd", "vdd"), p.cx_w_um, p.cx_l_um, p.cx_nf, 1, "cap_x"),
            Device(f"CY{H}", "nmos", ("vss", y, "vss", "vss"), p.cy_w_um, p.cy_l_um, p.cy_nf, 1, "cap_y"),
            n(f"BUF{H}", "vdd", y, out, p.buf_w_um, p.buf_l_um, p.buf_nf, "buf_pair"),
            n(f"BS{H}", out, "ib_f0", "vss", p.bsink_w_um, p.bsink_l_um, p.bsink_nf, "mirror_f0"),
            pm(f"XB{H}", "vss", x, f"outx{h}", p.xbuf_w_um, p.xbuf_l_um, p.xbuf_nf, "xbuf_pair"),
            pm(f"XS{H}", f"outx{h}", "vbp", "vdd", p.load_w_um, p.load_l_um, p.xbuf_src_nf, "mirror_load"),
        ]
    # input coupler: PMOS pair, inp -> x_p, inn -> x_n (current drive into the resonator nodes)
    devs += [
        pm("CP", "xp", "inp", "ct", p.cpl_w_um, p.cpl_l_um, p.cpl_nf, "coupler"),
        pm("CN", "xn", "inn", "ct", p.cpl_w_um, p.cpl_l_um, p.cpl_nf, "coupler"),
        pm("CT", "ct", "vbp", "vdd", p.ctail_w_um, p.ctail_l_um, p.ctail_nf, "mirror_load"),
        # NIC main symmetric pair
        pm("NA", "xp", "xn", "t0", p.nic_main_w_um, p.nic_main_l_um, p.nic_main_nf, "nic_main"),
        pm("NB", "xn", "xp", "t0", p.nic_main_w_um, p.nic_main_l_um, p.nic_main_nf, "nic_main"),
        # side pair 1: big device on the x_p side; side pair 2: big device on the x_n side
        pm("S1B", "xp", "xn", "t1", p.nic_side_w_um, p.nic_side_l_um, p.nic_side_big_nf, "nic_side"),
        pm("S1S", "xn", "xp", "t1", p.nic_side_w_um, p.nic_side_l_um, p.nic_side_small_nf, "nic_side"),
        pm("S2B", "xn", "xp", "t2", p.nic_side_w_um, p.nic_side_l_um, p.nic_side_big_nf, "nic_side"),
        pm("S2S", "xp", "xn", "t2", p.nic_side_w_um, p.nic_side_l_um, p.nic_side_small_nf, "nic_side"),
        pm("T0", "t0", "vbp", "vdd", p.nic_tail_w_um, p.nic_tail_l_um, p.nic_tail_main_nf, "mirror_load"),
        pm("T1", "t1", "vbq", "vdd", p.nic_tail_w_um, p.nic_tail_l_um, p.nic_tail_side_nf, "mirror_q"),
        pm("T2", "t2", "vbq", "vdd", p.nic_tail_w_um, p.nic_tail_l_um, p.nic_tail_side_nf, "mirror_q"),
        # bias: ib_f0
        n("NB0", "ib_f0", "ib_f0", "vss", p.bref_w_um, p.bref_l_um, p.bref_nf, "mirror_f0"),
        n("NBP", "vbp", "ib_f0", "vss", p.bref_w_um, p.bref_l_um, p.bref_nf, "mirror_f0"),
        pm("PB0", "vbp", "vbp", "vdd", p.pref_w_um, p.pref_l_um, p.pref_nf, "mirror_load"),
        # cascode gate bias: PMOS copy of the load mirror into two stacked NMOS diodes, decoupled
        pm("PC", "vbc", "vbp", "vdd", p.load_w_um, p.load_l_um, p.cbias_src_nf, "mirror_load"),
        *[n(f"NC{k + 1}", nodes[k], nodes[k], nodes[k + 1], p.cbias_w_um, p.cbias_l_um, p.cbias_nf, "casc_bias")
          for k in range(p.cbias_stack)],
        Device("CB", "nmos", ("vss", "vbc", "vss", "vss"), p.cy_w_um, p.cy_l_um, p.cbias_cap_nf, 1, "cap_y"),
        # bias: ib_q
        n("NQ0", "ib_q", "ib_q", "vss", p.qref_w_um, p.qref_l_um, p.qref_nf, "mirror_q_n"),
        n("NQ1", "vbq", "ib_q", "vss", p.qref_w_um, p.qref_l_um, p.qref_nf, "mirror_q_n"),
        pm("PQ0", "vbq", "vbq", "vdd", p.pqref_w_um, p.pqref_l_um, p.pqref_nf, "mirror_q"),
    ]
    return Circuit("resonator", PINS, tuple(devs))
