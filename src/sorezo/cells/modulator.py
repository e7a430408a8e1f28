"""The whole modulator: a hierarchical netlist of our own cells (paper Fig. 3), for IHP SG13G2.

Signal path (the cascade of src/sorezo/loop/ct.py):

    inp/inn -> XSUB subtractor (e = u - dac; the DAC current is summed at its loads dacp/dacn)
            -> XR1 resonator -> XR2 resonator -> XR3 resonator                 (cascade taps, below)
            -> XADD adder (A_H taps h1..h3, A_L taps l1..l3)  -> y
            y + direct DAC path (k0: XDAC dirp/dirn summed on the adder output)
            -> XCHAIN comparator chain -> XQ quantizer (clk/clkb) -> q/qb (output bits, NRZ)
            q/qb -> XDAC (d/db) -> outp/outn into the subtractor's summing nodes.
Bias and trims:
    XBIAS (this module, `build_bias_circuit`): one bias input `ibias` (current sourced into an NMOS
          diode, ibias_ua nominal) mirrored to the trim DACs' references (sinks), the comparator chain
          (sink) and the subtractor / adder bias inputs (PMOS sources);
    XTF0_k / XTQ_k (k = 1..3): trim_f0 / trim_q DACs per resonator, code pins f0_<k>_b<i>, q_<k>_b<i>;
    XTFS: trim_fs, the DAC full-scale trim, code pins fs_b<i>.
Pins: vdd vss inp inn clk clkb q qb ibias and every trim code bit.

Every cell is re-read from its generator each time (`build_circuit` of cells/<cell>.py with the cell's
default parameters unless given), never a copy: a pin that a cell gains or loses shows up here.

What the cells lack (stated, wired with what exists):
  * Quadrature (low-pass) output of the resonator. The loop of ct.py uses each resonator's band-pass
    output for the cascade and the A_H taps and the low-pass (quadrature) output for the A_L taps. The
    resonator cell (at the time of writing) has only the buffered output of its gyrator node y. A .ac
    of the resonator (tt, nominal bias, measured 2026-12-16) puts that output at +76 deg from the input
    at the peak and the tank node x at -6 deg: the available output is the quadrature one (-lp of the
    model, within 14 deg). If the resonator has an extra buffered output pair (any pin pair beyond the
    8 base pins, `<name>p`/`<name>n`), it is taken as the band-pass tap: it feeds the next resonator and
    the A_H inputs, and the base output feeds the A_L inputs. Without it, the base output feeds the
    cascade and the A_H inputs, and each A_L input pair has both gates on the base output's p side (zero
    differential contribution; `quad_pins()` tells which case was built).
    Update: the resonator now has outxp/outxn (buffered x). Measured (.ac, tt, nominal bias, 20 fF loads,
    2026-12-16): at the peak (314 MHz) outx - is at -17 deg from the input (the model's bp, 0 deg) and
    out at +75 deg (the model's lp is -90 deg: out is -lp). So the A_L taps are wired crossed
    (swap_l = True) and the cascade / A_H taps straight. `benches/modulator_bench.resonator_phases`
    re-measures this in every flow run and the report says whether the wiring still matches.
  * Direct path k0: the DAC's dirp/dirn (NMOS current-steering drains) are summed on the adder output
    (its NMOS diode loads, about 0.45 V). The DAC cell was benched with 250 ohm loads to vdd, so its
    direct-path switches run here with about 0.45 V at their drains (less compliance than benched).
Signs: the DAC's d-high side draws current from outp / dirp. The subtractor subtracts it (dacp side).
ct.py has y = sum(taps) - k0 * dac with k0 = -0.293, i.e. the direct path ADDS 0.293 * v to y: dirp
goes to the adder's outn (drawing current from outn raises y = outp - outn). The p/n orientation of each
cascade / tap connection is a parameter (`swap_*`), so the measured phase of the cells can be honoured.
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass, field, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device, lvs_netlist, sim_netlist

CELL_MODULES = {
    "subtractor": ("subtractor", "SubtractorParams"),
    "resonator": ("resonator", "ResonatorParams"),
    "adder": ("adder", "AdderParams"),
    "comparator_chain": ("comparator_chain", "ComparatorChainParams"),
    "quantizer": ("quantizer", "QuantizerParams"),
    "dac": ("dac", "DacParams"),
    "trim_f0": ("trim_f0", "Params"),
    "trim_q": ("trim_q", "Params"),
    "trim_fs": ("trim_fs", "Params"),
}
RES_BASE_PINS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ib_f0", "ib_q")
BIAS_CELL = "modulator_bias"
DECAP_CELL = "modulator_decap"
SHIFT_CELL = "modulator_shift"
SHIFT_L_CELL = "modulator_shift_l"


def _default_params(cell: str):
    mod, cls = CELL_MODULES[cell]
    return getattr(importlib.import_module(f"sorezo.cells.{mod}"), cls)()


def build_cell(cell: str, params=None) -> Circuit:
    """The cell's Circuit, freshly built by its own generator."""
    mod = importlib.import_module(f"sorezo.cells.{CELL_MODULES[cell][0]}")
    return mod.build_circuit(params if params is not None else _default_params(cell))


@dataclass(frozen=True)
class BiasParams:
    """Bias distribution: ibias into NMOS diode ND0 (ref_nf unit fingers); unit finger current
    ibias_ua / ref_nf. Outputs are integer numbers of unit fingers (currents in uA at nominal)."""
    ibias_ua: float = 10.0
    ref_nf: int = 10
    n_w_um: float = 1.0
    n_l_um: float = 2.0
    p_w_um: float = 2.0
    p_l_um: float = 2.0
    max_finger_um: float = 5.0   # mirror outputs: fingers up to this width (same L, W ratio = current ratio)
    # sink currents (uA) drawn out of PMOS-diode bias pins, source currents (uA) into NMOS-diode pins
    sub_ua: float = 50.0      # subtractor ib (source)
    add_ua: float = 50.0      # adder ib (source)
    chain_ua: float = 50.0    # comparator chain ib (sink)

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v <= 0:
                raise SorezoError(f"BiasParams.{f.name}={v!r} must be a positive number")
        if int(self.ref_nf) != self.ref_nf:
            raise SorezoError(f"BiasParams.ref_nf={self.ref_nf} must be an integer")

    @property
    def unit_ua(self) -> float:
        return self.ibias_ua / self.ref_nf

    def mirror(self, i_ua: float, what: str, w_unit_um: float) -> tuple[float, int]:
        """(finger width um, fingers) of a mirror output of i_ua: unit fingers of w_unit_um carry unit_ua;
        a fraction is taken by narrower fingers (W on the 0.01 um grid, at least 0.3 um)."""
        n = i_ua / self.unit_ua
        if not n > 0:
            raise SorezoError(f"bias: {what} = {i_ua} uA must be positive")
        w_total = w_unit_um * n
        nf = max(1, -(-int(round(w_total * 1000)) // int(round(self.max_finger_um * 1000))))
        w = round(w_total / nf / 0.01) * 0.01
        if w < 0.3:
            raise SorezoError(f"bias: {what} = {i_ua} uA needs a finger below 0.3 um; lower ibias_ua/ref_nf")
        return round(w, 4), nf


def build_bias_circuit(p: BiasParams, sinks: dict[str, float], sources: dict[str, float]) -> Circuit:
    """NMOS mirror sinks (name -> uA) and PMOS mirror sources (name -> uA) from ibias."""
    n = lambda name, d, g, s, w, nf: Device(name, "nmos", (d, g, s, "vss"), w, p.n_l_um, nf, 1, "nmirror")
    pm = lambda name, d, g, s, w, nf: Device(name, "pmos", (d, g, s, "vdd"), w, p.p_l_um, nf, 1, "pmirror")
    devs = [n("ND0", "ibias", "ibias", "vss", p.n_w_um, p.ref_nf)]
    for k, i in sinks.items():
        devs.append(n(f"NK_{k}", k, "ibias", "vss", *p.mirror(i, k, p.n_w_um)))
    if sources:
        devs += [n("NPC", "vbp", "ibias", "vss", p.n_w_um, p.ref_nf), pm("PD0", "vbp", "vbp", "vdd", p.p_w_um, p.ref_nf)]
        for k, i in sources.items():
            devs.append(pm(f"PK_{k}", k, "vbp", "vdd", *p.mirror(i, k, p.p_w_um)))
    pins = ("vdd", "vss", "ibias") + tuple(sinks) + tuple(sources)
    return Circuit(BIAS_CELL, pins, tuple(devs))


@dataclass(frozen=True)
class DecapParams:
    """Supply decoupling cell: NMOS (gate vdd, channel on vss) and PMOS (gate vss, channel on vdd) MOS
    capacitors, drawn by the assembler from raw layers. About 8 fF/um2 of gate (kit-facts)."""
    w_um: float = 2.0            # narrow fingers: the cell is low enough for the rows of small cells
    l_um: float = 2.0
    n_nf: int = 16
    p_nf: int = 16

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v <= 0:
                raise SorezoError(f"DecapParams.{f.name}={v!r} must be a positive number")
        if int(self.n_nf) != self.n_nf or int(self.p_nf) != self.p_nf:
            raise SorezoError("DecapParams: finger counts must be integers")

    @property
    def gate_area_um2(self) -> float:
        return self.w_um * self.l_um * (self.n_nf + self.p_nf)


def build_decap_circuit(p: DecapParams) -> Circuit:
    return Circuit(DECAP_CELL, ("vdd", "vss"), (
        Device("CN", "nmos", ("vss", "vdd", "vss", "vss"), p.w_um, p.l_um, p.n_nf, 1, "decap_n"),
        Device("CP", "pmos", ("vdd", "vss", "vdd", "vdd"), p.w_um, p.l_um, p.p_nf, 1, "decap_p")))


@dataclass(frozen=True)
class ShiftParams:
    """Level shifter for the resonator's band-pass output pair (PMOS-follower output, common mode about
    0.8 V) into the PMOS inputs of the next resonator and the adder (about 0.4 V): an NMOS source follower
    per side, its NMOS current sink mirrored from the bias cell's ibias diode (same unit finger)."""
    fol_w_um: float = 2.0
    fol_l_um: float = 0.13
    fol_nf: int = 8
    i_ua: float = 50.0

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v <= 0:
                raise SorezoError(f"ShiftParams.{f.name}={v!r} must be a positive number")
        if int(self.fol_nf) != self.fol_nf:
            raise SorezoError("ShiftParams.fol_nf must be an integer")


def build_shift_circuit(p: ShiftParams, b: BiasParams, name: str = SHIFT_CELL) -> Circuit:
    w, nf = b.mirror(p.i_ua, "level shifter sink", b.n_w_um)
    devs = []
    for h in ("p", "n"):
        H = h.upper()
        devs += [Device(f"F{H}", "nmos", ("vdd", f"in{h}", f"out{h}", "vss"), p.fol_w_um, p.fol_l_um, p.fol_nf, 1,
                        "fol"),
                 Device(f"S{H}", "nmos", (f"out{h}", "ibias", "vss", "vss"), w, b.n_l_um, nf, 1, "sink")]
    return Circuit(name, ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias"), tuple(devs))


ATT_CELL = "modulator_att"      # + stage number: modulator_att1 .. modulator_att3
K0_CELL = "modulator_k0div"


@dataclass(frozen=True)
class AttParams:
    """Differential attenuator in front of a resonator input (the loop's inter-stage gain g_k, and the
    front-end scale of the DAC full scale at resonator 1): a series triode MOS per side (inp -> outp,
    inn -> outn) and a shunt triode MOS between outp and outn, all NMOS with the gate on vdd (the nodes sit
    at 0.2..0.5 V, the subtractor's and the level shifters' output common modes). No DC current flows
    (the loads are gates), so the common mode passes unchanged and only the difference is divided:
        gain = R_sh / (R_sh + 2 R_s),   R proportional to L / W_total at the same V_gs (same common mode),
    so the ratio is a ratio of geometries. ratio is the designed unloaded gain; the shunt is fixed (low
    resistance: the next resonator's input capacitance sets the pole) and the series device is sized."""
    ratio: float = 0.25
    sh_w_um: float = 2.0
    sh_l_um: float = 0.5
    sh_nf: int = 6
    s_w_min_um: float = 0.3       # series device: this width with a longer L for high resistance
    s_l_min_um: float = 0.13
    s_nf_max: int = 16

    def __post_init__(self):
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, float)) or not 0.002 <= self.ratio < 0.95:
            raise SorezoError(f"AttParams.ratio={self.ratio!r} must be in 0.002..0.95")
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v <= 0:
                raise SorezoError(f"AttParams.{f.name}={v!r} must be a positive number")
        if int(self.sh_nf) != self.sh_nf or int(self.s_nf_max) != self.s_nf_max:
            raise SorezoError("AttParams: finger counts must be integers")
        self.series()

    def series(self) -> tuple[float, float, int]:
        """(W per finger um, L um, fingers) of the series device for R_s / R_sh = (1/ratio - 1) / 2."""
        k = (1.0 / self.ratio - 1.0) / 2.0
        sq_sh = self.sh_l_um / (self.sh_w_um * self.sh_nf)      # squares of the shunt
        sq = k * sq_sh                                           # squares wanted in series
        if sq * self.s_w_min_um >= self.s_l_min_um:              # long narrow device
            w, l, nf = self.s_w_min_um, sq * self.s_w_min_um, 1
        else:                                                    # short wide device, fingers in parallel
            w_tot = self.s_l_min_um / sq
            nf = max(1, min(self.s_nf_max, int(-(-w_tot // 5.0))))
            w, l = w_tot / nf, self.s_l_min_um
        l = round(l / 0.01) * 0.01
        w = round(w / 0.01) * 0.01
        if not (0.13 <= l <= 10 and 0.15 <= w <= 100):
            raise SorezoError(f"AttParams: ratio {self.ratio} needs a series device W={w:.2f} L={l:.2f} um "
                              f"outside the device range; change the shunt size")
        return round(w, 4), round(l, 4), nf

    def ratio_drawn(self) -> float:
        w, l, nf = self.series()
        k = (l / (w * nf)) / (self.sh_l_um / (self.sh_w_um * self.sh_nf))
        return 1.0 / (1.0 + 2.0 * k)


def build_att_circuit(stage: int, p: AttParams) -> Circuit:
    w, l, nf = p.series()
    return Circuit(f"{ATT_CELL}{stage}", ("vdd", "vss", "inp", "inn", "outp", "outn"), (
        Device("RSP", "nmos", ("inp", "vdd", "outp", "vss"), w, l, nf, 1, "ser"),
        Device("RSN", "nmos", ("inn", "vdd", "outn", "vss"), w, l, nf, 1, "ser"),
        Device("RSH", "nmos", ("outp", "vdd", "outn", "vss"), p.sh_w_um, p.sh_l_um, p.sh_nf, 1, "sh")))


@dataclass(frozen=True)
class K0DivParams:
    """Current divider on the DAC's direct path (k0): the direct-path switch drains (kp / kn) return to vdd
    through a low-resistance triode PMOS (gate on vss) and feed the adder's summing node through a
    high-resistance one, so the fraction ~ R_sh / (R_sh + R_s) of the direct-path current reaches y. This
    sets the k0 weight against the adder taps (the DAC's direct tail alone is 50..100x too strong for the
    resonator signal levels the resonators' linear range allows, see cells/modulator_scaling.py). The
    drains then sit near vdd (more switch compliance than on the adder's 0.45 V node)."""
    fraction: float = 0.05
    sh_w_um: float = 2.0
    sh_l_um: float = 0.13
    sh_nf: int = 8
    s_w_um: float = 0.3
    s_l_max_um: float = 10.0

    def __post_init__(self):
        if isinstance(self.fraction, bool) or not isinstance(self.fraction, (int, float)) or \
                not 0.0002 <= self.fraction <= 0.9:
            raise SorezoError(f"K0DivParams.fraction={self.fraction!r} must be in 0.0002..0.9")
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v <= 0:
                raise SorezoError(f"K0DivParams.{f.name}={v!r} must be a positive number")
        self.series()

    def series(self) -> tuple[float, float, int]:
        """Series PMOS (W, L, series-stacked count 1) for R_s / R_sh = 1/fraction - 1."""
        sq = (1.0 / self.fraction - 1.0) * self.sh_l_um / (self.sh_w_um * self.sh_nf)
        l = max(0.13, sq * self.s_w_um)
        w = self.s_w_um if l > 0.13 else max(0.15, 0.13 / sq)
        l = round(l / 0.01) * 0.01
        w = round(w / 0.01) * 0.01
        if l > self.s_l_max_um:
            raise SorezoError(f"K0DivParams: fraction {self.fraction} needs L={l:.2f} um > s_l_max_um")
        return round(w, 4), round(l, 4), 1


def build_k0div_circuit(p: K0DivParams) -> Circuit:
    w, l, nf = p.series()
    devs = []
    for h in ("p", "n"):
        H = h.upper()
        devs += [Device(f"SH{H}", "pmos", (f"k{h}", "vss", "vdd", "vdd"), p.sh_w_um, p.sh_l_um, p.sh_nf, 1, "sh"),
                 Device(f"SE{H}", "pmos", (f"o{h}", "vss", f"k{h}", "vdd"), w, l, nf, 1, "ser")]
    return Circuit(K0_CELL, ("vdd", "vss", "kp", "kn", "op", "on"), tuple(devs))


# --- AC-coupled interfaces (issue 6, fifth session) -------------------------------------------------------
FOL_CELL = "modulator_fol"      # + stage number: modulator_fol1 .. modulator_fol3 (resonator input drivers)
CS_CELL = "modulator_cs"        # + stage number: MIM series capacitors in front of each driver
CA_CELL = "modulator_ca"        # + resonator number: MIM series capacitors into the adder's A_H / A_L pairs
VREF_CELL = "modulator_vref"    # common-mode reference and bias resistors of the adder inputs
MIM_FF_UM2 = 1.5                # cap_cmim area density (kit: cmim_caspec 1.5 fF/um2)
MIM_FF_UM = 0.04                # cap_cmim perimeter density (kit: cmim_cpspec 40 aF/um)
MIM_MIN_UM = 1.14               # smallest MIM side (kit rule Mim_a; layout/mim.py reads the rule table)
MOSCAP_FF_UM2 = 8.0             # NMOS gate capacitance per area in inversion (kit-facts), for sizing only


def mim_side_um(c_ff: float) -> float:
    """Side (um, 0.01 grid) of a square cap_cmim of c_ff (area and perimeter terms of the kit model)."""
    a = (-4 * MIM_FF_UM + ((4 * MIM_FF_UM) ** 2 + 4 * MIM_FF_UM2 * c_ff) ** 0.5) / (2 * MIM_FF_UM2)
    return round(max(MIM_MIN_UM, round(a / 0.01) * 0.01), 4)


def mim_ff(side_um: float) -> float:
    return MIM_FF_UM2 * side_um ** 2 + 4 * MIM_FF_UM * side_um


@dataclass(frozen=True)
class FolParams:
    """Resonator input driver (stage k): the previous node (subtractor output or tank node x of R_{k-1}, at
    0.34..0.8 V) is AC coupled by a MIM series capacitor Cs (cell modulator_cs<k>) onto the gate g of an
    NMOS source follower whose output is the resonator's input (the coupler wants about 0.5..0.6 V and a low
    source impedance: its Cgd sees the tank's full swing, and a capacitive source turns that Miller current
    into tank loss; a follower keeps the coupler's gate at a few hundred ohms). The gate is biased at vdd by
    a PMOS triode resistor (gate on vss, W/L 0.6/6: about 0.15 Mohm, no DC current), and an NMOS MOS capacitor from g to
    vss (in strong inversion at vdd: nearly linear) is the shunt of the capacitive divider that carries the
    stage gain:  gain ~ Cs / (Cs + Csh + Cpar) x follower gain.  The followers' sinks are a local NMOS
    mirror (L 0.5 um: the bias cell's L = 2 um unit would need 400 um of width per sink) whose diode takes
    ib_ua from the bias cell (a PMOS source there)."""
    ratio: float = 0.3            # designed divider Cs / C_tot
    c_tot_ff: float = 150.0       # Cs + Csh + Cpar (small: Cs also couples the next stage back onto the tank)
    c_par_ff: float = 12.0        # follower gate's own capacitance (bootstrapped Cgs, Cgd, resistor), estimate
    fol_w_um: float = 4.0
    fol_l_um: float = 0.13
    fol_nf: int = 4
    i_ua: float = 400.0
    rb_w_um: float = 0.6          # PMOS triode bias resistor (gate vss) vdd -> g; S/D diffusion > 0.16 um2 (antenna)
    rb_l_um: float = 6.0
    csh_w_um: float = 2.0         # NMOS MOS shunt capacitor fingers
    csh_l_um: float = 2.0
    ib_ua: float = 10.0           # reference into the local sink diode (from the bias cell)
    sink_w_um: float = 5.0        # sink fingers; the diode is one finger of sink_w_um * ib_ua / i_ua x ...
    sink_l_um: float = 0.5
    diode_w_um: float = 2.0       # local diode: one finger; the sinks have i_ua / ib_ua times its width

    def __post_init__(self):
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, float)) or not 0.005 <= self.ratio <= 0.95:
            raise SorezoError(f"FolParams.ratio={self.ratio!r} must be in 0.005..0.95")
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v <= 0:
                raise SorezoError(f"FolParams.{f.name}={v!r} must be a positive number")
        if int(self.fol_nf) != self.fol_nf:
            raise SorezoError("FolParams.fol_nf must be an integer")
        if self.c_par_ff >= self.c_tot_ff:
            raise SorezoError("FolParams: c_par_ff must be below c_tot_ff")

    def cs_ff(self) -> float:
        return self.ratio * self.c_tot_ff

    def csh_nf(self) -> int:
        """Fingers of the MOS shunt (0: none, the follower's own gate capacitance is the shunt)."""
        c = self.c_tot_ff * (1.0 - self.ratio) - self.c_par_ff
        return max(0, int(round(c / (MOSCAP_FF_UM2 * self.csh_w_um * self.csh_l_um))))


    def sink_nf(self) -> int:
        nf = self.diode_w_um * self.i_ua / self.ib_ua / self.sink_w_um
        if abs(nf - round(nf)) > 1e-6 or round(nf) < 1:
            raise SorezoError(f"FolParams: i_ua / ib_ua x diode_w_um = {self.diode_w_um * self.i_ua / self.ib_ua} um "
                              f"is not a whole number of {self.sink_w_um} um sink fingers")
        return int(round(nf))


def build_fol_circuit(stage: int, p: FolParams, b: BiasParams) -> Circuit:
    w, nf = p.sink_w_um, p.sink_nf()
    devs = [Device("ND", "nmos", ("ib", "ib", "vss", "vss"), p.diode_w_um, p.sink_l_um, 1, 1, "sink")]
    for h in ("p", "n"):
        H = h.upper()
        devs += [Device(f"F{H}", "nmos", ("vdd", f"g{h}", f"out{h}", "vss"), p.fol_w_um, p.fol_l_um, p.fol_nf, 1,
                        "fol"),
                 Device(f"S{H}", "nmos", (f"out{h}", "ib", "vss", "vss"), w, p.sink_l_um, nf, 1, "sink"),
                 Device(f"R{H}", "pmos", (f"g{h}", "vss", "vdd", "vdd"), p.rb_w_um, p.rb_l_um, 1, 1, "rbias")]
        if p.csh_nf():
            devs.append(Device(f"C{H}", "nmos", ("vss", f"g{h}", "vss", "vss"), p.csh_w_um, p.csh_l_um,
                               p.csh_nf(), 1, "csh"))
    return Circuit(f"{FOL_CELL}{stage}", ("vdd", "vss", "gp", "gn", "outp", "outn", "ib"), tuple(devs))


def build_cs_circuit(stage: int, p: FolParams) -> Circuit:
    """The stage's MIM series pair: bottom plate (MINUS, Metal5) on the driving node, top plate on g."""
    a = mim_side_um(p.cs_ff())
    return Circuit(f"{CS_CELL}{stage}", ("inp", "inn", "outp", "outn"), (
        Device("CP", "cmim", ("outp", "inp"), a, a, 1, 1, "cs"),
        Device("CN", "cmim", ("outn", "inn"), a, a, 1, 1, "cs")))


CN_CELL = "modulator_cn"        # neutralisation capacitors of a resonator's input coupler


def build_cn_circuit(c_ff: float) -> Circuit:
    """Cross-coupled neutralisation of the resonator's input coupler (cell modulator_cn, one per resonator):
    a MIM capacitor from each tank node x to the opposite input (outxn -> inp, outxp -> inn), of the
    coupler's gate-drain capacitance. The coupler's drain is the tank, so its Cgd carries the tank's full
    swing into the input (Miller: measured input capacitance 0.66 pF off the peak, 7.5 pF at it, with a
    negative input conductance beside the peak); a driver with a few hundred ohms of output resistance then
    forms a second, badly damped resonance with it (the in-place trim did not converge: stage 1's Q from
    the subtractor output jumped 22..125 between neighbouring codes). The cross-coupled pair injects the
    opposite current (differential swing), so the input sees Cgs + 2 Cgd only. Bottom plates on the tank."""
    a = mim_side_um(c_ff)
    return Circuit(CN_CELL, ("xp", "xn", "ap", "an"), (
        Device("CNP", "cmim", ("ap", "xn"), a, a, 1, 1, "cn"),
        Device("CNN", "cmim", ("an", "xp"), a, a, 1, 1, "cn")))


@dataclass(frozen=True)
class TapCapParams:
    """MIM series capacitors from resonator k's tank nodes into the adder's A_H (x node) and A_L (y node)
    pairs; the adder gates (a few tens of fF) and the bias resistor are the divider's other side, so the
    coupling is 0.3..0.8 (pair size) and the weights are solved from the measured in-place transfers."""
    c_h_ff: float = 30.0          # small: the adder's input pairs (their Cgd from the summing node y, which
    c_l_ff: float = 30.0          # carries R2 / R3) couple back onto the tank through these (measured: 300 fF
                                  # split R1's peak in two, 30 fF leaves one peak)

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not 2.0 <= v <= 2000.0:
                raise SorezoError(f"TapCapParams.{f.name}={v!r} must be in 2..2000 fF")


def build_ca_circuit(k: int, p: TapCapParams) -> Circuit:
    ah, al = mim_side_um(p.c_h_ff), mim_side_um(p.c_l_ff)
    return Circuit(f"{CA_CELL}{k}", ("hp", "hn", "lp", "ln", "ohp", "ohn", "olp", "oln"), (
        Device("CHP", "cmim", ("ohp", "hp"), ah, ah, 1, 1, "ch"),
        Device("CHN", "cmim", ("ohn", "hn"), ah, ah, 1, 1, "ch"),
        Device("CLP", "cmim", ("olp", "lp"), al, al, 1, 1, "cl"),
        Device("CLN", "cmim", ("oln", "ln"), al, al, 1, 1, "cl")))


@dataclass(frozen=True)
class VrefParams:
    """Common-mode reference of the adder's PMOS input pairs (about 0.4 V) and their bias resistors: a PMOS
    diode (long, narrow) over an NMOS diode set vref where their currents meet (a few uA, no bias pin; it
    tracks the NMOS threshold as the adder's NMOS-diode loads do), a PMOS MOS capacitor decouples it (gate on
    vref, in inversion), and one PMOS pseudo-resistor per adder input node from vref (gate on vss, well on vdd,
    W/L 0.6/0.5: the channel below threshold at 0.4 V, measured 2.7 / 13 / 0.63 Mohm at tt / ss / ff; no DC
    current; an NMOS triode device of W/L 0.6/6 measured only 50 kohm, a 50 MHz high-pass corner on the
    adder's 60 fF nodes). The resistors' noise is filtered by the node capacitance (corner 1..4 MHz) and the
    reference's noise is common to both halves of each pair."""
    pd_w_um: float = 0.5
    pd_l_um: float = 2.0
    pd_nf: int = 1
    nd_w_um: float = 1.0
    nd_l_um: float = 2.0
    nd_nf: int = 1
    dec_w_um: float = 2.0
    dec_l_um: float = 2.0
    dec_nf: int = 4
    rb_w_um: float = 0.6           # S/D diffusion above the antenna deck's 0.16 um2 diode area: protects the node
    rb_l_um: float = 0.5

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v <= 0:
                raise SorezoError(f"VrefParams.{f.name}={v!r} must be a positive number")
        for f in ("pd_nf", "nd_nf", "dec_nf"):
            if int(getattr(self, f)) != getattr(self, f):
                raise SorezoError(f"VrefParams.{f} must be an integer")


VREF_PINS = ("hp", "hn", "lp", "ln")     # one reference cell per resonator's four adder inputs


def build_vref_circuit(p: VrefParams, nodes: tuple[str, ...] = VREF_PINS) -> Circuit:
    devs = [Device("PD", "pmos", ("vref", "vref", "vdd", "vdd"), p.pd_w_um, p.pd_l_um, p.pd_nf, 1, "ref"),
            Device("ND", "nmos", ("vref", "vref", "vss", "vss"), p.nd_w_um, p.nd_l_um, p.nd_nf, 1, "ref"),
            Device("CD", "pmos", ("vdd", "vref", "vdd", "vdd"), p.dec_w_um, p.dec_l_um, p.dec_nf, 1, "dec")]
    devs += [Device(f"RB_{x}", "pmos", (x, "vss", "vref", "vdd"), p.rb_w_um, p.rb_l_um, 1, 1, "rbias")
             for x in nodes]
    return Circuit(VREF_CELL, ("vdd", "vss") + tuple(nodes), tuple(devs))


def leaf_layout_options(cell: str) -> dict:
    """Assembler options of the modulator's own small cells: the follower drivers and the reference are drawn
    as one flat band (low cells fit on the floorplan's shelves above the shorter cells of a row)."""
    if cell.startswith((FOL_CELL, VREF_CELL)):
        return {"bands": 1}
    return {}


@dataclass(frozen=True)
class Instance:
    name: str              # instance name without the X prefix
    cell: str              # subcircuit (= GDS cell) name
    nets: tuple[str, ...]  # in the order of the cell's pins


@dataclass(frozen=True)
class HierCircuit:
    """Top-level circuit made of instances of leaf Circuits (no devices of its own)."""
    name: str
    pins: tuple[str, ...]
    instances: tuple[Instance, ...]
    cells: dict = field(default_factory=dict)   # cell name -> Circuit (leaf)

    def __post_init__(self):
        names = [i.name for i in self.instances]
        if len(set(names)) != len(names):
            raise SorezoError(f"{self.name}: duplicate instance names")
        for i in self.instances:
            c = self.cells.get(i.cell)
            if c is None:
                raise SorezoError(f"{self.name}: instance {i.name} of unknown cell {i.cell}")
            if len(c.pins) != len(i.nets):
                raise SorezoError(f"{self.name}: instance {i.name} has {len(i.nets)} nets, {i.cell} has "
                                  f"{len(c.pins)} pins")
        used = {n for i in self.instances for n in i.nets}
        missing = [x for x in self.pins if x not in used]
        if missing:
            raise SorezoError(f"{self.name}: pins not connected to any instance: {missing}")

    def nets(self) -> set[str]:
        return {n for i in self.instances for n in i.nets}

    def connections(self) -> dict[str, list[tuple[str, str]]]:
        """net -> [(instance, cell pin)]."""
        out: dict[str, list[tuple[str, str]]] = {}
        for i in self.instances:
            for pin, net in zip(self.cells[i.cell].pins, i.nets):
                out.setdefault(net, []).append((i.name, pin))
        return out

    @property
    def devices(self):
        """All leaf devices (flattened count)."""
        return tuple(d for i in self.instances for d in self.cells[i.cell].devices)


def hier_sim_netlist(h: HierCircuit) -> str:
    parts = [sim_netlist(h.cells[c]) for c in _cell_order(h)]
    top = [f"* {h.name}: hierarchical simulation netlist written by sorezo", f".subckt {h.name} {' '.join(h.pins)}"]
    top += [f"X{i.name} {' '.join(i.nets)} {i.cell}" for i in h.instances]
    top.append(f".ends {h.name}")
    return "\n".join(parts) + "\n" + "\n".join(top) + "\n"


def bench_sim_netlist(h: HierCircuit, p: "ModulatorParams", extra: tuple[str, ...] = ()) -> str:
    """The simulation netlist for the SCHEMATIC benches of the modulator: hier_sim_netlist plus, on each
    resonator's four tank nodes, the resonator cell's own layout estimate (ResonatorParams.c_layout_est_ff,
    the capacitance the extracted resonator adds to its tank nodes; the resonator's schematic benches carry
    the same). Without it the schematic resonators sit far above 300 MHz in place (their capacitors are sized
    for the extracted cell) and no trim code reaches f0. Bench annotation only: the LVS netlist, the layout and
    the extracted views do not have it."""
    c_ff = float(getattr(p.cell_params("resonator"), "c_layout_est_ff", 0.0) or 0.0)
    text = hier_sim_netlist(h)
    if c_ff <= 0 and not extra:
        return text
    nodes = []
    for i in h.instances:
        if i.cell != "resonator":
            continue
        pins = dict(zip(h.cells["resonator"].pins, i.nets))
        nodes += [pins[x] for x in ("outp", "outn", "outxp", "outxn") if x in pins]
    lines = ["* bench only: layout estimate of the resonator tank nodes (ResonatorParams.c_layout_est_ff)"]
    lines += [f"Cest_{n} {n} vss {c_ff:g}f" for n in nodes] if c_ff > 0 else []
    lines += list(extra)          # further bench-only elements inside the top cell (measurements)
    end = f".ends {h.name}\n"
    k = text.rfind(end)
    return text[:k] + "\n".join(lines) + "\n" + text[k:]


def hier_lvs_netlist(h: HierCircuit) -> str:
    parts = [lvs_netlist(h.cells[c]) for c in _cell_order(h)]
    top = [f"* {h.name}: hierarchical LVS netlist written by sorezo", f".SUBCKT {h.name} {' '.join(h.pins)}"]
    top += [f"X{i.name} {' '.join(i.nets)} {i.cell}" for i in h.instances]
    top.append(f".ENDS {h.name}")
    return "\n".join(parts) + "\n" + "\n".join(top) + "\n"


def _cell_order(h: HierCircuit) -> list[str]:
    return list(dict.fromkeys(i.cell for i in h.instances))


@dataclass(frozen=True)
class ModulatorParams:
    # cell parameters (None: the cell's own defaults, read from its module at build time)
    subtractor: object = None
    resonator: object = None
    adder: object = None
    comparator_chain: object = None
    quantizer: object = None
    dac: object = None
    trim_f0: object = None
    trim_q: object = None
    trim_fs: object = None
    bias: BiasParams = BiasParams()
    decap: DecapParams = DecapParams()
    shift: ShiftParams = ShiftParams()
    # the low-pass taps' shifters drive only the adder's A_L pairs (small gates): less current, smaller cell
    shift_l: ShiftParams = ShiftParams(fol_nf=4, i_ua=20.0)
    shift_bp: bool = True        # level shifters on the band-pass taps (when the resonator has them)
    shift_lp: bool = True        # level shifters on the low-pass outputs too (they feed the adder's A_L
                                 # pairs; the resonator's tank nodes sit at 0.7..0.85 V, the pairs want 0.4 V)
    n_decap: int = 1             # decoupling cells (the floorplan puts them in the rows' spare length)
    # p/n orientation of connections (True = crossed): cascade r_k -> r_{k+1}, the adder's A_H / A_L taps
    swap_cascade: tuple = (False, False)
    swap_h: tuple = (False, False, False)
    swap_l: tuple = (True, True, True)     # the base output is -lp (measured, module docstring)
    # which resonator output feeds the cascade and the A_H taps: "auto" = the band-pass (quadrature)
    # output when the resonator has one, else the base output; "out" = always the base output
    tap_source: str = "auto"
    k0_to_outn: bool = True      # dirp -> adder outn (y += |k0| v, ct.py k0 < 0), see module docstring
    # loop scaling (cells/modulator_scaling.py derives these from the cells' measured gains; the defaults
    # are only a structural placeholder for netlist/layout tests): attenuator in front of resonator k
    # (None: wired straight), and the direct-path current divider (None: DAC dirp/dirn straight on y)
    att: tuple = (AttParams(0.05), AttParams(0.3), AttParams(0.04))
    k0div: object = K0DivParams()
    # inter-cell interfaces: "ac" (fifth session) = MIM series capacitors with on-chip bias: into each
    # resonator through a source follower (modulator_cs<k> + modulator_fol<k>: the capacitive divider carries
    # the stage gain), into the adder pairs through modulator_ca<k> with modulator_vref's bias resistors;
    # "dc" = the level shifters and triode attenuators of the fourth session (att, shift, shift_l, shift_*)
    interface: str = "ac"
    fol: tuple = (FolParams(0.1), FolParams(0.4), FolParams(0.1))
    tapc: TapCapParams = TapCapParams()
    vref: VrefParams = VrefParams()
    # neutralisation capacitors (fF; None: none) = the resonator coupler's Cgd; the loop scaling measures it
    # on the resonator's operating point (cgdol + cgd of its coupler device) in every run and uses that
    neut_ff: float | None = 145.0
    open_loop: bool = False      # benches only: the DAC's d/db come from pins dq/dqb, not from q/qb
    # the adder's pair / tail widths (its largest weight) relative to the cell's defaults, when `adder` is not
    # given: with a 1-bit quantizer only the weights' ratios and the k0 level matter (the k0 divider is sized
    # against the adder's measured gain), so half width halves its current and cuts its height 173 -> 110 um
    adder_scale: float = 0.5
    # bench conditions
    vin_cm_v: float = 0.85       # input common mode (the subtractor's NMOS pair)
    fclk_mhz: float = 1200.0

    def __post_init__(self):
        for name in CELL_MODULES:
            v = getattr(self, name)
            if v is None:
                continue
            want = type(_default_params(name))
            if not isinstance(v, want):
                raise SorezoError(f"ModulatorParams.{name} must be a {want.__name__}, got {type(v).__name__}")
        if not isinstance(self.bias, BiasParams):
            raise SorezoError("ModulatorParams.bias must be a BiasParams")
        if not isinstance(self.shift, ShiftParams) or not isinstance(self.shift_l, ShiftParams):
            raise SorezoError("ModulatorParams.shift / shift_l must be ShiftParams")
        if not isinstance(self.decap, DecapParams):
            raise SorezoError("ModulatorParams.decap must be a DecapParams")
        if isinstance(self.n_decap, bool) or not isinstance(self.n_decap, int) or not 0 <= self.n_decap <= 64:
            raise SorezoError(f"ModulatorParams.n_decap={self.n_decap!r} must be an integer in 0..64")
        for name, n in (("swap_cascade", 2), ("swap_h", 3), ("swap_l", 3)):
            v = getattr(self, name)
            if not (isinstance(v, tuple) and len(v) == n and all(isinstance(b, bool) for b in v)):
                raise SorezoError(f"ModulatorParams.{name}={v!r} must be a tuple of {n} booleans")
        if self.tap_source not in ("auto", "out"):
            raise SorezoError(f"ModulatorParams.tap_source={self.tap_source!r} must be 'auto' or 'out'")
        if not (isinstance(self.att, tuple) and len(self.att) == 3 and
                all(a is None or isinstance(a, AttParams) for a in self.att)):
            raise SorezoError("ModulatorParams.att must be a tuple of 3 AttParams or None")
        if self.interface not in ("ac", "dc"):
            raise SorezoError(f"ModulatorParams.interface={self.interface!r} must be 'ac' or 'dc'")
        if not (isinstance(self.fol, tuple) and len(self.fol) == 3 and all(isinstance(a, FolParams) for a in self.fol)):
            raise SorezoError("ModulatorParams.fol must be a tuple of 3 FolParams")
        if self.neut_ff is not None and (isinstance(self.neut_ff, bool) or not isinstance(self.neut_ff, (int, float))
                                         or not 2.0 <= self.neut_ff <= 2000.0):
            raise SorezoError(f"ModulatorParams.neut_ff={self.neut_ff!r} must be None or in 2..2000 fF")
        if not isinstance(self.tapc, TapCapParams) or not isinstance(self.vref, VrefParams):
            raise SorezoError("ModulatorParams.tapc / vref must be TapCapParams / VrefParams")
        if self.k0div is not None and not isinstance(self.k0div, K0DivParams):
            raise SorezoError("ModulatorParams.k0div must be a K0DivParams or None")
        if not isinstance(self.shift_lp, bool):
            raise SorezoError("ModulatorParams.shift_lp must be a boolean")
        if isinstance(self.adder_scale, bool) or not isinstance(self.adder_scale, (int, float)) or \
                not 0.1 <= self.adder_scale <= 1.0:
            raise SorezoError(f"ModulatorParams.adder_scale={self.adder_scale!r} must be in 0.1..1")
        if not isinstance(self.open_loop, bool):
            raise SorezoError("ModulatorParams.open_loop must be a boolean")
        if not isinstance(self.k0_to_outn, bool):
            raise SorezoError("ModulatorParams.k0_to_outn must be a boolean")
        if not 0.3 <= self.vin_cm_v <= 1.0:
            raise SorezoError(f"ModulatorParams.vin_cm_v={self.vin_cm_v} outside 0.3..1.0 V")
        if not 100 <= self.fclk_mhz <= 3000:
            raise SorezoError(f"ModulatorParams.fclk_mhz={self.fclk_mhz} outside 100..3000 MHz")

    def cell_params(self, cell: str):
        v = getattr(self, cell)
        if v is None and cell == "adder" and self.adder_scale != 1.0:
            d = _default_params(cell)
            from dataclasses import replace as _replace
            return _replace(d, pair_w_max_um=round(d.pair_w_max_um * self.adder_scale, 2),
                            tail_w_max_um=round(d.tail_w_max_um * self.adder_scale, 2))
        return v if v is not None else _default_params(cell)


def quad_pins(res: Circuit) -> tuple[str, str] | None:
    """The resonator's extra buffered output pair (band-pass tap), if it has one."""
    extra = [x for x in res.pins if x not in RES_BASE_PINS]
    for x in extra:
        if x.endswith("p") and x[:-1] + "n" in extra:
            return x, x[:-1] + "n"
    return None


def _pair(p: str, n: str, swap: bool) -> tuple[str, str]:
    return (n, p) if swap else (p, n)


def code_pins(prefix: str, bits: int) -> tuple[str, ...]:
    return tuple(f"{prefix}_b{i}" for i in range(bits))


def build_circuit(p: ModulatorParams = ModulatorParams()) -> HierCircuit:
    cells = {c: build_cell(c, p.cell_params(c)) for c in CELL_MODULES}
    res = cells["resonator"]
    for c, want in (("subtractor", ("vdd", "vss", "inp", "inn", "dacp", "dacn", "outp", "outn", "ib")),
                    ("comparator_chain", ("vdd", "vss", "inp", "inn", "outp", "outn", "ib")),
                    ("quantizer", ("vdd", "vss", "inp", "inn", "clk", "clkb", "q", "qb")),
                    ("dac", ("vdd", "vss", "d", "db", "outp", "outn", "dirp", "dirn", "ib_fs"))):
        miss = [x for x in want if x not in cells[c].pins]
        if miss:
            raise SorezoError(f"modulator: cell {c} lacks pins {miss} the loop needs")
    miss = [x for x in RES_BASE_PINS if x not in res.pins]
    if miss:
        raise SorezoError(f"modulator: resonator lacks pins {miss}")
    quad = quad_pins(res) if p.tap_source == "auto" else None
    tp = {k: p.cell_params(k) for k in ("trim_f0", "trim_q", "trim_fs")}
    sinks = {f"iref_f0_{k}": tp["trim_f0"].iref_ua for k in (1, 2, 3)}
    sinks.update({f"iref_q_{k}": tp["trim_q"].iref_ua for k in (1, 2, 3)})
    sinks["iref_fs"] = tp["trim_fs"].iref_ua
    sinks["ib_chain"] = p.bias.chain_ua
    sources = {"ib_sub": p.bias.sub_ua, "ib_add": p.bias.add_ua}
    if p.interface == "ac":
        sources.update({f"ib_fol{k}": p.fol[k - 1].ib_ua for k in (1, 2, 3)})
    bias = build_bias_circuit(p.bias, sinks, sources)
    cells[BIAS_CELL] = bias

    inst: list[Instance] = []
    shift = build_shift_circuit(p.shift, p.bias)
    cells[SHIFT_CELL] = shift

    def add(name: str, cell: str, conn: dict[str, str]):
        c = cells[cell]
        unknown = set(conn) - set(c.pins)
        if unknown:
            raise SorezoError(f"modulator: {name} ({cell}) has no pins {sorted(unknown)}")
        nets = []
        for pin in c.pins:
            if pin not in conn:
                raise SorezoError(f"modulator: pin {pin} of {name} ({cell}) is not wired")
            nets.append(conn[pin])
        inst.append(Instance(name, cell, tuple(nets)))

    sup = {"vdd": "vdd", "vss": "vss"}
    add("SUB", "subtractor", {**sup, "inp": "inp", "inn": "inn", "dacp": "fbp", "dacn": "fbn",
                              "outp": "ep", "outn": "en", "ib": "ib_sub"})
    # resonators: base output r<k>p/n, band-pass tap (if any) b<k>p/n
    cin = ("ep", "en")
    taps_h, taps_l = [], []
    if p.interface == "ac":
        if not quad:
            raise SorezoError("modulator: the AC-coupled interface needs the resonator's band-pass pin pair")
        for k in (1, 2, 3):
            fp_ = p.fol[k - 1]
            cc, fc = build_cs_circuit(k, fp_), build_fol_circuit(k, fp_, p.bias)
            cells[cc.name], cells[fc.name] = cc, fc
            add(f"CS{k}", cc.name, {"inp": cin[0], "inn": cin[1], "outp": f"g{k}p", "outn": f"g{k}n"})
            add(f"FO{k}", fc.name, {**sup, "gp": f"g{k}p", "gn": f"g{k}n", "outp": f"a{k}p", "outn": f"a{k}n",
                                    "ib": f"ib_fol{k}"})
            conn = {**sup, "inp": f"a{k}p", "inn": f"a{k}n", "outp": f"r{k}p", "outn": f"r{k}n",
                    "ib_f0": f"ib_f0_{k}", "ib_q": f"ib_q_{k}"}
            for x in res.pins:
                if x not in RES_BASE_PINS:
                    conn[x] = f"r{k}_{x}"
            add(f"R{k}", "resonator", conn)
            bp = (f"r{k}_{quad[0]}", f"r{k}_{quad[1]}")
            if p.neut_ff:
                if CN_CELL not in cells:
                    cells[CN_CELL] = build_cn_circuit(p.neut_ff)
                add(f"CN{k}", CN_CELL, {"xp": bp[0], "xn": bp[1], "ap": f"a{k}p", "an": f"a{k}n"})
            hp, hn = _pair(*bp, p.swap_h[k - 1])
            lp_, ln_ = _pair(f"r{k}p", f"r{k}n", p.swap_l[k - 1])
            ca = build_ca_circuit(k, p.tapc)
            cells[ca.name] = ca
            add(f"CA{k}", ca.name, {"hp": hp, "hn": hn, "lp": lp_, "ln": ln_, "ohp": f"b{k}p", "ohn": f"b{k}n",
                                    "olp": f"s{k}p", "oln": f"s{k}n"})
            taps_h.append((f"b{k}p", f"b{k}n"))
            taps_l.append((f"s{k}p", f"s{k}n"))
            if k < 3:
                cin = _pair(*bp, p.swap_cascade[k - 1])
        vc = build_vref_circuit(p.vref)
        cells[vc.name] = vc
        for k in (1, 2, 3):     # one small cell per resonator (flat: fits the floorplan's low rows)
            add(f"VR{k}", vc.name, {**sup, "hp": f"b{k}p", "hn": f"b{k}n", "lp": f"s{k}p", "ln": f"s{k}n"})
    for k in ((1, 2, 3) if p.interface == "dc" else ()):
        if p.att[k - 1] is not None:     # inter-stage / front-end attenuator in front of resonator k
            ac = build_att_circuit(k, p.att[k - 1])
            cells[ac.name] = ac
            add(f"AT{k}", ac.name, {**sup, "inp": cin[0], "inn": cin[1], "outp": f"a{k}p", "outn": f"a{k}n"})
            cin = (f"a{k}p", f"a{k}n")
        conn = {**sup, "inp": cin[0], "inn": cin[1], "outp": f"r{k}p", "outn": f"r{k}n",
                "ib_f0": f"ib_f0_{k}", "ib_q": f"ib_q_{k}"}
        extra = [x for x in res.pins if x not in RES_BASE_PINS]
        for x in extra:
            conn[x] = f"r{k}_{x}"
        add(f"R{k}", "resonator", conn)
        if quad:
            bp = (f"r{k}_{quad[0]}", f"r{k}_{quad[1]}")
            if p.shift_bp:      # NMOS followers take the band-pass tap down to the PMOS inputs' range
                add(f"LS{k}", SHIFT_CELL, {**sup, "inp": bp[0], "inn": bp[1], "outp": f"b{k}p", "outn": f"b{k}n",
                                           "ibias": "ibias"})
                bp = (f"b{k}p", f"b{k}n")
            lp = (f"r{k}p", f"r{k}n")
            if p.shift_lp:
                if SHIFT_L_CELL not in cells:
                    cells[SHIFT_L_CELL] = build_shift_circuit(p.shift_l, p.bias, SHIFT_L_CELL)
                add(f"LSL{k}", SHIFT_L_CELL, {**sup, "inp": lp[0], "inn": lp[1], "outp": f"s{k}p", "outn": f"s{k}n",
                                            "ibias": "ibias"})
                lp = (f"s{k}p", f"s{k}n")
        else:
            bp = (f"r{k}p", f"r{k}n")
            lp = None
        taps_h.append(bp)
        taps_l.append(lp)
        if k < 3:
            cin = _pair(*bp, p.swap_cascade[k - 1])
    aconn = {**sup, "outp": "yp", "outn": "yn", "ib": "ib_add"}
    for k in range(3):
        if p.interface == "ac":     # the p/n orientation is taken at the coupling capacitors
            aconn[f"h{k + 1}p"], aconn[f"h{k + 1}n"] = taps_h[k]
            aconn[f"l{k + 1}p"], aconn[f"l{k + 1}n"] = taps_l[k]
            continue
        hp, hn = _pair(*taps_h[k], p.swap_h[k])
        aconn[f"h{k + 1}p"], aconn[f"h{k + 1}n"] = hp, hn
        if taps_l[k] is not None:
            lp_, ln_ = _pair(*taps_l[k], p.swap_l[k])
        else:      # no quadrature output: both gates on one node, no differential contribution
            lp_ = ln_ = taps_h[k][0]
        aconn[f"l{k + 1}p"], aconn[f"l{k + 1}n"] = lp_, ln_
    add("ADD", "adder", aconn)
    add("CHAIN", "comparator_chain", {**sup, "inp": "yp", "inn": "yn", "outp": "cp", "outn": "cn", "ib": "ib_chain"})
    add("Q", "quantizer", {**sup, "inp": "cp", "inn": "cn", "clk": "clk", "clkb": "clkb", "q": "q", "qb": "qb"})
    dirp, dirn = ("yn", "yp") if p.k0_to_outn else ("yp", "yn")
    if p.k0div is not None:
        kc = build_k0div_circuit(p.k0div)
        cells[kc.name] = kc
        add("K0", kc.name, {**sup, "kp": "kdp", "kn": "kdn", "op": dirp, "on": dirn})
        dirp, dirn = "kdp", "kdn"
    dq = ("dq", "dqb") if p.open_loop else ("q", "qb")
    add("DAC", "dac", {**sup, "d": dq[0], "db": dq[1], "outp": "fbp", "outn": "fbn", "dirp": dirp, "dirn": dirn,
                       "ib_fs": "ib_dac"})
    code: list[str] = []
    for k in (1, 2, 3):
        for cell, pre, out, ref in (("trim_f0", f"f0_{k}", f"ib_f0_{k}", f"iref_f0_{k}"),
                                    ("trim_q", f"q_{k}", f"ib_q_{k}", f"iref_q_{k}")):
            bits = code_pins(pre, tp[cell].bits)
            code += bits
            add(f"T{pre.upper().replace('_', '')}", cell,
                {**sup, "iref": ref, "iout": out, **{f"b{i}": b for i, b in enumerate(bits)}})
    bits = code_pins("fs", tp["trim_fs"].bits)
    code += bits
    add("TFS", "trim_fs", {**sup, "iref": "iref_fs", "iout": "ib_dac", **{f"b{i}": b for i, b in enumerate(bits)}})
    if any(i.cell == SHIFT_CELL for i in inst):
        cells[SHIFT_CELL] = shift
    if p.n_decap:
        cells[DECAP_CELL] = build_decap_circuit(p.decap)
        for k in range(p.n_decap):
            add(f"DC{k + 1}", DECAP_CELL, sup)
    add("BIAS", BIAS_CELL, {**sup, "ibias": "ibias", **{k: k for k in sinks}, **{k: k for k in sources}})
    pins = ("vdd", "vss", "inp", "inn", "clk", "clkb", "q", "qb", "ibias") + \
        (("dq", "dqb") if p.open_loop else ()) + tuple(code)
    used_cells = {i.cell: cells[i.cell] for i in inst}
    return HierCircuit("modulator", pins, tuple(inst), used_cells)
