"""Gyrator-C active-inductor band-pass resonator (paper Figs. 5 and 6) for IHP SG13G2, f0 = 300 MHz.

Topology (PORTING.md, topology change 15): the paper's gyrator (M1 a source follower, M2 a common-source
stage) could not hold the tank swing at 1.2 V: M1 carries the tank's circulating current (Q times the
coupler's signal current) in weak inversion, and the input 1 dB point was 0.33 mVpp. Here both
transconductors are NMOS differential pairs with their own tails (a pair compresses at about ten times
the swing), and the nodes' common mode is held by common-mode feedback.

Per half (p/n), node x = outxp/outxn (resonator node, band-pass output), node y = outp/outn (gyrator
node, low-pass output):
  M2P/M2N  Gm2: NMOS pair, gates on x, drains through the cascodes M3 onto y (inverting: y = -Gm2 x / sC);
  M3P/M3N  NMOS cascodes of M2 (gate vbc: two stacked NMOS diodes fed from the low-density mirror vbpc);
  M1P/M1N  Gm1: NMOS pair, gates on y crossed (M1P's gate on outn), drains on x (non-inverting:
           x = +Gm1 y / sC), so w0 = sqrt(Gm1 Gm2 / (Cx Cy)) (eq. 14);
  T1/T2    NMOS tails of the two pairs (from ib_f0): the f0 trim through the gyrator bias;
  PLX/PLY  PMOS fixed loads (gate vbp); PFX/PFY the loads driven by the common-mode feedback (cfx/cfy);
  KX*/KY*  CMFB: NMOS sense pair per node pair (drains to vdd) against a 2x reference device at vref
           (drain cfx/cfy, PMOS diode PCX/PCY); vref (PR, NR1, NR2) follows the NMOS threshold, as the
           tails' headroom below the nodes does;
  CX/CY    NMOS MOS capacitors (gate on the node, d = s = b = vss, in inversion) that set f0;
  CP/CN+CT PMOS input coupler pair with its PMOS tail on vbpc (low Vdsat); the coupler's DC current
           feeds M1, so the x nodes need only a small load (less load noise);
  NIC      NMOS multi-tanh NIC on x: a symmetric cross-coupled pair (NA/NB, tail T0) and two unbalanced
           cross-coupled pairs of 2:1 size ratio with opposite offsets (S1B/S1S tail TS1, S2B/S2S tail
           TS2), all tails from ib_q (Q trim); PQS returns the NIC's DC current into x so that the node
           common mode does not move with the Q trim;
  A1/A2    optional (off by default; PORTING.md item 17): a subtracting low-overdrive pair beside each Gm pair,
           crossed against it, with its own tail TA1/TA2 from ib_f0 (the net Gm expands with amplitude)
  RQ       a PMOS in triode between outxp and outxn (gate at vss): a linear, designed loss, so that the
           untrimmed Q is below the target at every corner and the NIC trims it up (the cascoded Gm2
           alone leaves the tank above Q = 40 with no NIC at ff);
  bias     ib_f0 -> NMOS diode NB0 (tails T1, T2, TCX, TCY), via NBP into the PMOS diode PB0 (vbp: loads,
           vref source) and via NBC into the wide PMOS diode PBC (vbpc: coupler tail, vbc source);
           ib_q -> NQ0 (NIC tails) and via NQ1 into the PMOS diode PQ0 (vbq: PQS).
Outputs: the tank nodes themselves, at about 0.7-0.85 V (no follower: at 1.2 V an NMOS follower from
0.75 V leaves no room for its sink and a PMOS one none for its source; the modulator's level shifters
take the nodes down to the next coupler's 0.5 V input common mode). Measured figures:
docs/resonator/datasheet.md.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device

PINS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ib_f0", "ib_q", "outxp", "outxn")
X = {"p": "outxp", "n": "outxn"}   # resonator node x (band-pass)
Y = {"p": "outp", "n": "outn"}     # gyrator node y (low-pass)


@dataclass(frozen=True)
class ResonatorParams:
    # gyrator transconductors: NMOS pairs Gm1 (y -> x) and Gm2 (x -> y), their NMOS cascodes and tails
    gm1_w_um: float = 2.0
    gm1_l_um: float = 0.25
    gm1_nf: int = 18
    gm2_w_um: float = 3.0
    gm2_l_um: float = 0.25
    gm2_nf: int = 18             # 1.5x Gm1's width: lower Vgs2, so the x node's stack (tail, pair, coupler, its tail) fits
    casc_w_um: float = 4.0
    casc_l_um: float = 0.5
    casc_nf: int = 26
    tail_w_um: float = 4.0       # NMOS tails and the ib_f0 diode (w/l shared: mirror)
    tail_l_um: float = 0.35      # short: low Vdsat of the tails under the x node
    tail_nf: int = 48            # per pair; NB0 has bref_nf fingers
    tail_split: int = 4          # each tail drawn as this many parallel devices (more source via stacks: less vss drop)
    bref_nf: int = 3
    # cascode gate bias: PMOS source into stacked NMOS diodes, decoupled
    cbias_w_um: float = 5.5
    cbias_l_um: float = 4.0
    cbias_nf: int = 1
    cbias_stack: int = 2
    cbias_src_nf: int = 16        # PMOS diode PBC of the low-density mirror vbpc (carries an NBC copy of ib_f0)
    cbias_pc_nf: int = 4         # PMOS source PC of the vbc stack (gate vbpc)
    cbias_cap_nf: int = 4        # NMOS decoupling capacitor on vbc (w/l = cap)
    # PMOS loads (w/l shared with the PMOS diode PB0: mirror of vbp)
    load_w_um: float = 4.0
    load_l_um: float = 0.5
    loadx_nf: int = 1            # fixed load on each x node
    loady_nf: int = 16           # fixed load on each y node
    cmfx_nf: int = 6             # CMFB-driven load on each x node
    cmfy_nf: int = 14             # CMFB-driven load on each y node
    pref_nf: int = 4             # PB0, the vbp diode (carries the NBP copy of ib_f0)
    # CMFB amplifiers (one for x, one for y)
    cms_w_um: float = 2.0
    cms_l_um: float = 0.25
    cms_nf: int = 8              # each sense device; the reference device has 2x
    cmtail_nf: int = 6           # NMOS tail (w/l = tail)
    cmdiode_nf: int = 4          # PMOS diode (w/l = load)
    kxr_vbpc_nf: int = 0         # the same for the x reference device KXR (second device KXQ on vbpc)
    kyr_vbpc_nf: int = 8         # fingers of the y reference device KYR moved to a second device KYQ on vbpc:
                                 # y settles near the mean of vref and vbpc (less spread over corners)
    # common-mode reference: a pair-like NMOS diode over a weak-inversion NMOS diode
    vr1_w_um: float = 1.4
    vr1_l_um: float = 0.25
    vr2_w_um: float = 10.0
    vr2_l_um: float = 1.0
    vr2_nf: int = 4
    # frequency-setting MOS capacitors (NMOS, gate on the node). Sized for the extracted cell (f0 296.5 MHz at
    # the f0 / Q codes 285 / 212, tt, RC view with the C-only capacitors: PORTING.md item 34); the layout's
    # wiring C and R lower f0 about as much as c_layout_est_ff does on the schematic
    cap_w_um: float = 5.0
    cap_l_um: float = 2.0
    cx_nf: int = 8
    cy_nf: int = 8
    # input coupler pair and tail (tail w/l = load)
    cpl_w_um: float = 5.0
    cpl_l_um: float = 0.25
    cpl_nf: int = 72
    ctail_l_um: float = 0.25
    ctail_nf: int = 112           # on vbpc (low density: low Vdsat)
    ctail_split: int = 2          # the coupler tail drawn as this many parallel devices (less vdd and ct wiring drop)
    # NIC (NMOS): main symmetric pair and the 2:1 side pairs, tails from ib_q
    nic_w_um: float = 2.0
    nic_l_um: float = 0.5
    nic_main_nf: int = 2
    nic_side_big_nf: int = 4
    nic_side_small_nf: int = 2
    qref_w_um: float = 2.0       # NMOS diode for ib_q, its copy, and the NIC tails
    qref_l_um: float = 0.5
    qref_nf: int = 2
    nic_tail_main_nf: int = 2
    nic_tail_side_nf: int = 4
    pq_nf: int = 4               # PMOS diode for the NIC current return (w/l = load)
    pqs_nf: int = 10             # PMOS return of the NIC current on each x node (w/l = load)
    # designed linear loss: PMOS triode device between outxp and outxn
    rq_w_um: float = 1.0
    rq_l_um: float = 0.5
    rq_nf: int = 8               # 0: no designed loss device
    # subtracting auxiliary pairs (PORTING.md item 17): a balanced NMOS pair of low overdrive, cross-connected
    # against the main pair (its gm subtracts); it compresses first, so the net Gm expands with amplitude
    a1_nf: int = 0               # beside Gm1 (gates on y, drains on x, crossed against M1); 0: absent
    a2_nf: int = 0               # beside Gm2 (gates on x, drains on y, crossed against M2)
    aux_w_um: float = 4.0
    aux_l_um: float = 0.25
    a1_tail_nf: int = 0          # the aux pairs' tails from ib_f0 (w/l = tail)
    a2_tail_nf: int = 0
    tail1_nf: int = 0            # Gm1's tail fingers if not tail_nf (0: tail_nf)
    # nominal bias currents (forced into ib_f0 / ib_q)
    ib_f0_nom_ua: float = 43.0
    ib_q_nom_ua: float = 1.0

    # bench conditions the cell is specified for
    vin_cm_v: float = 0.48      # input common mode (V) the previous stage provides
    c_load_ff: float = 20.0      # load on each output (fF): the next stage's input
    # layout estimate added on each tank node in the SCHEMATIC benches only (fF): the C that puts the schematic
    # at the extracted cell's f0 at the same codes (tt, codes 285 / 212: schematic 294.5 MHz with 800 fF,
    # 301.4 with 750, extracted 296.5; the extraction's tank wiring is 0.28-0.38 pF, its wire R lowers f0
    # as much again: PORTING.md items 28, 34). The extracted benches add nothing.
    c_layout_est_ff: float = 780.0
    q_target: float = 40.0       # Q the bias trim aims for (spec: Q >= 30, margin for mismatch)

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if f.name in ("rq_nf", "kxr_vbpc_nf", "kyr_vbpc_nf") or f.name.startswith(("a1_", "a2_")) or f.name == "tail1_nf":
                if v < 0 or int(v) != v:
                    raise SorezoError(f"ResonatorParams.{f.name}={v} must be a non-negative integer")
                continue
            if v <= 0:
                raise SorezoError(f"ResonatorParams.{f.name}={v} must be positive")
            if f.name.endswith(("_nf", "_stack")) and int(v) != v:
                raise SorezoError(f"ResonatorParams.{f.name}={v} must be an integer")
            if f.name.endswith("_l_um") and v < 0.13:
                raise SorezoError(f"ResonatorParams.{f.name}={v} below the 0.13 um minimum length")
            if f.name.endswith("_w_um") and not 0.15 <= v <= 100:
                raise SorezoError(f"ResonatorParams.{f.name}={v} finger width outside 0.15..100 um")
        for k in ("kxr_vbpc_nf", "kyr_vbpc_nf"):
            if not 0 <= getattr(self, k) < 2 * self.cms_nf:
                raise SorezoError(f"{k} {getattr(self, k)} outside 0..{2 * self.cms_nf - 1}")
        if self.ctail_nf % self.ctail_split:
            raise SorezoError(f"ctail_nf {self.ctail_nf} not divisible by ctail_split {self.ctail_split}")
        if self.tail1_nf % self.tail_split:
            raise SorezoError(f"tail1_nf {self.tail1_nf} not divisible by tail_split {self.tail_split}")
        if self.tail_nf % self.tail_split:
            raise SorezoError(f"tail_nf {self.tail_nf} not divisible by tail_split {self.tail_split}")
        if self.nic_side_big_nf != 2 * self.nic_side_small_nf:
            raise SorezoError(f"NIC side pairs must be 2:1, got nf {self.nic_side_big_nf}:{self.nic_side_small_nf}")


NIC_DEVICE_NAMES = ("NA", "NB", "S1B", "S1S", "S2B", "S2S")
GM1_DEVICE_NAMES = ("M1P", "M1N")
# device roles for the hand analysis (hand.py): the p half
HAND_ROLES = {
    "M1": "M1P",
    "M2": "M2P",
    "M3": "M3P",
    "coupler": "CP",
    "nic_main": "NA",
    "nic_side_big": "S1B",
    "nic_side_small": "S1S",
    "loss": "RQ",
}


def build_circuit(p: ResonatorParams) -> Circuit:
    n = lambda name, d, g, s, w, l, nf, grp: Device(name, "nmos", (d, g, s, "vss"), w, l, nf, 1, grp)
    pm = lambda name, d, g, s, w, l, nf, grp: Device(name, "pmos", (d, g, s, "vdd"), w, l, nf, 1, grp)
    devs: list[Device] = []
    for h, o in (("p", "n"), ("n", "p")):
        H = h.upper()
        x, y, yo = X[h], Y[h], Y[o]
        devs += [
            n(f"M2{H}", f"c{h}", x, "t2", p.gm2_w_um, p.gm2_l_um, p.gm2_nf, "gm2_pair"),
            n(f"M3{H}", y, "vbc", f"c{h}", p.casc_w_um, p.casc_l_um, p.casc_nf, "casc_pair"),
            n(f"M1{H}", x, yo, "t1", p.gm1_w_um, p.gm1_l_um, p.gm1_nf, "gm1_pair"),
            pm(f"PLX{H}", x, "vbp", "vdd", p.load_w_um, p.load_l_um, p.loadx_nf, "load_x"),
            pm(f"PLY{H}", y, "vbp", "vdd", p.load_w_um, p.load_l_um, p.loady_nf, "load_y"),
            pm(f"PFX{H}", x, "cfx", "vdd", p.load_w_um, p.load_l_um, p.cmfx_nf, "cmf_x"),
            pm(f"PFY{H}", y, "cfy", "vdd", p.load_w_um, p.load_l_um, p.cmfy_nf, "cmf_y"),
            pm(f"PQS{H}", x, "vbq", "vdd", p.load_w_um, p.load_l_um, p.pqs_nf, "mirror_q_p"),
            n(f"KX{H}", "vdd", x, "tcx", p.cms_w_um, p.cms_l_um, p.cms_nf, "cms_x"),
            n(f"KY{H}", "vdd", y, "tcy", p.cms_w_um, p.cms_l_um, p.cms_nf, "cms_y"),
            Device(f"CX{H}", "nmos", ("vss", x, "vss", "vss"), p.cap_w_um, p.cap_l_um, p.cx_nf, 1, "cap_x"),
            Device(f"CY{H}", "nmos", ("vss", y, "vss", "vss"), p.cap_w_um, p.cap_l_um, p.cy_nf, 1, "cap_y"),
        ]
    xp, xn = X["p"], X["n"]
    for k, (anf, tnf) in ((1, (p.a1_nf, p.a1_tail_nf)), (2, (p.a2_nf, p.a2_tail_nf))):
        if not (anf and tnf):
            continue
        if k == 1:   # against M1P (drain outxp, gate outn): A1P drain outxn, gate outn
            dp, gp, dn, gn = xp, Y["n"], xn, Y["p"]
        else:        # against M2P (drain cp -> M3P -> outp, gate outxp); straight onto y (no cascode: low Vgs)
            dp, gp, dn, gn = Y["p"], xp, Y["n"], xn
        devs += [
            n(f"A{k}P", dn, gp, f"ta{k}", p.aux_w_um, p.aux_l_um, anf, f"aux{k}"),
            n(f"A{k}N", dp, gn, f"ta{k}", p.aux_w_um, p.aux_l_um, anf, f"aux{k}"),
            n(f"TA{k}", f"ta{k}", "ib_f0", "vss", p.tail_w_um, p.tail_l_um, tnf, "tails_a"),
        ]
    stack = ["vbc"] + [f"vcm{k}" for k in range(1, p.cbias_stack)] + ["vss"]
    devs += [
        *[n(f"T{k}{chr(65 + j) if p.tail_split > 1 else ''}", f"t{k}", "ib_f0", "vss", p.tail_w_um, p.tail_l_um,
            (p.tail1_nf or p.tail_nf if k == 1 else p.tail_nf) // p.tail_split, "tails") for k in (1, 2)
          for j in range(p.tail_split)],
        # CMFB: reference device (2x a sense device) and PMOS diode per node pair
        n("KXR", "cfx", "vref", "tcx", p.cms_w_um, p.cms_l_um, 2 * p.cms_nf - p.kxr_vbpc_nf, "cms_x"),
        *([n("KXQ", "cfx", "vbpc", "tcx", p.cms_w_um, p.cms_l_um, p.kxr_vbpc_nf, "cms_x")] if p.kxr_vbpc_nf else []),
        n("KYR", "cfy", "vref", "tcy", p.cms_w_um, p.cms_l_um, 2 * p.cms_nf - p.kyr_vbpc_nf, "cms_y"),
        *([n("KYQ", "cfy", "vbpc", "tcy", p.cms_w_um, p.cms_l_um, p.kyr_vbpc_nf, "cms_y")] if p.kyr_vbpc_nf else []),
        pm("PCX", "cfx", "cfx", "vdd", p.load_w_um, p.load_l_um, p.cmdiode_nf, "cmf_x"),
        pm("PCY", "cfy", "cfy", "vdd", p.load_w_um, p.load_l_um, p.cmdiode_nf, "cmf_y"),
        n("TCX", "tcx", "ib_f0", "vss", p.tail_w_um, p.tail_l_um, p.cmtail_nf, "tails_cm"),
        n("TCY", "tcy", "ib_f0", "vss", p.tail_w_um, p.tail_l_um, p.cmtail_nf, "tails_cm"),
        # designed loss and the input coupler
        *([Device("RQ", "pmos", (xp, "vss", xn, "vdd"), p.rq_w_um, p.rq_l_um, p.rq_nf, 1, "loss")] if p.rq_nf else []),
        pm("CP", xp, "inp", "ct", p.cpl_w_um, p.cpl_l_um, p.cpl_nf, "coupler"),
        pm("CN", xn, "inn", "ct", p.cpl_w_um, p.cpl_l_um, p.cpl_nf, "coupler"),
        # coupler tail on the low-density mirror vbpc: little headroom between vdd and the coupler's source
        *[pm(f"CT{chr(65 + j) if p.ctail_split > 1 else ''}", "ct", "vbpc", "vdd", p.load_w_um, p.ctail_l_um,
             p.ctail_nf // p.ctail_split, "coupler_tail") for j in range(p.ctail_split)],
        # NIC: symmetric pair plus the two 2:1 side pairs with opposite offsets, NMOS, on x
        n("NA", xp, xn, "t0", p.nic_w_um, p.nic_l_um, p.nic_main_nf, "nic_main"),
        n("NB", xn, xp, "t0", p.nic_w_um, p.nic_l_um, p.nic_main_nf, "nic_main"),
        n("S1B", xp, xn, "ts1", p.nic_w_um, p.nic_l_um, p.nic_side_big_nf, "nic_side"),
        n("S1S", xn, xp, "ts1", p.nic_w_um, p.nic_l_um, p.nic_side_small_nf, "nic_side"),
        n("S2B", xn, xp, "ts2", p.nic_w_um, p.nic_l_um, p.nic_side_big_nf, "nic_side"),
        n("S2S", xp, xn, "ts2", p.nic_w_um, p.nic_l_um, p.nic_side_small_nf, "nic_side"),
        n("T0", "t0", "ib_q", "vss", p.qref_w_um, p.qref_l_um, p.nic_tail_main_nf, "mirror_q_n"),
        n("TS1", "ts1", "ib_q", "vss", p.qref_w_um, p.qref_l_um, p.nic_tail_side_nf, "mirror_q_n"),
        n("TS2", "ts2", "ib_q", "vss", p.qref_w_um, p.qref_l_um, p.nic_tail_side_nf, "mirror_q_n"),
        # bias: ib_f0
        n("NB0", "ib_f0", "ib_f0", "vss", p.tail_w_um, p.tail_l_um, p.bref_nf, "tails_cm"),
        n("NBP", "vbp", "ib_f0", "vss", p.tail_w_um, p.tail_l_um, p.bref_nf, "tails_cm"),
        pm("PB0", "vbp", "vbp", "vdd", p.load_w_um, p.load_l_um, p.pref_nf, "mirror_p"),
        # common-mode reference and cascode gate bias
        # common-mode reference: PMOS copy of vbp into a pair-like NMOS diode over a weak-inversion NMOS diode:
        # vref follows the NMOS threshold, as the tails' headroom below the nodes needs (PORTING.md)
        pm("PR", "vref", "vbp", "vdd", p.load_w_um, p.load_l_um, 1, "bias_src"),
        n("NR1", "vref", "vref", "vr", p.vr1_w_um, p.vr1_l_um, 1, "vref"),
        n("NR2", "vr", "vr", "vss", p.vr2_w_um, p.vr2_l_um, p.vr2_nf, "vref"),
        # cascode gate bias: PMOS copy of vbp into stacked NMOS diodes (tracks the NMOS stack below y), decoupled
        # (its own low-density PMOS mirror, so the source PC needs little headroom: vbc sits near vdd - 0.2 V)
        n("NBC", "vbpc", "ib_f0", "vss", p.tail_w_um, p.tail_l_um, p.bref_nf, "tails_cm"),
        pm("PBC", "vbpc", "vbpc", "vdd", p.load_w_um, p.load_l_um, p.cbias_src_nf, "bias_src_c"),
        pm("PC", "vbc", "vbpc", "vdd", p.load_w_um, p.load_l_um, p.cbias_pc_nf, "bias_src_c"),
        *[n(f"NC{k + 1}", stack[k], stack[k], stack[k + 1], p.cbias_w_um, p.cbias_l_um, p.cbias_nf, "casc_bias")
          for k in range(p.cbias_stack)],
        Device("CB", "nmos", ("vss", "vbc", "vss", "vss"), p.cap_w_um, p.cap_l_um, p.cbias_cap_nf, 1, "cap_b"),
        # bias: ib_q
        n("NQ0", "ib_q", "ib_q", "vss", p.qref_w_um, p.qref_l_um, p.qref_nf, "mirror_q_n"),
        n("NQ1", "vbq", "ib_q", "vss", p.qref_w_um, p.qref_l_um, p.qref_nf, "mirror_q_n"),
        pm("PQ0", "vbq", "vbq", "vdd", p.load_w_um, p.load_l_um, p.pq_nf, "mirror_q_p"),
    ]
    return Circuit("resonator", PINS, tuple(devs))


# terminal via stacks with two vias per level (the assembler's opt-in n_via): the tails (1.5 mA) and the coupler
# tail (0.6 mA) lost 10-25 mV in single via stacks and their wiring (PORTING.md, item 16)
LAYOUT_N_VIA = 2


def draw_layout(circuit: Circuit, gds, top: str, params: ResonatorParams):
    """The generic assembler with two vias per stack level (cell-local option; other cells keep the default)."""
    from ..layout import layout_circuit
    return layout_circuit(circuit, gds, top=top, n_via=LAYOUT_N_VIA)
