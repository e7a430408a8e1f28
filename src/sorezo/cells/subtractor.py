"""Input subtractor (paper Fig. 9: differential pair with buffered output) for IHP SG13G2.

e = u - dac, delivered to the first resonator's PMOS input coupler.

Choice (docs/subtractor/datasheet.md, PORTING.md): the feedback DAC is a *current into the
subtractor's load*. The project's DAC (cells/dac.py) is current-steering with NMOS switches whose
outputs need loads returned to vdd; the pins dacp/dacn are this cell's summing nodes, so the DAC
current subtracts from the input pair's signal current there and out = A_f R (gm u - i_dac).
One differential pair: the DAC's full scale referred to the input, 2 I_fs / gm, pins gm at about
4.5 mS (the 80..120 mVpp row).

Fifth session (issue 4): the summing nodes are low-capacitance resistive nodes and the followers are
small and fast (the previous PMOS diode + cross-pair load, 192 um diodes and 320 um followers, put about
1 pF on the summing nodes after layout: 0.66 GHz, 296 ps extracted).

  PA/NA  input pair (NMOS, 8 um x 18, L 0.25, 200 uA each, near weak inversion), drains on dacn/dacp so that
         outp rises with inp;
  TA     NMOS tail (mirrored from `ib`, 400 uA);
  RP/RN  load resistors (second pass, issue 4): rppd poly resistors (4 x 3.4 um: 260 ohm/sq x 0.85 sq plus heads; drawn by
         layout/rppd.py, placed by the assembler in the PMOS row over its NWell, bulk vdd) from the common node
         vc to the summing nodes dacp/dacn. A resistor instead of a diode: a PMOS diode at this current sits
         0.55 V below vdd, and the NMOS follower's Vgs would put the output near 0.05 V. Poly instead of the
         first pass's triode PMOS (rload = 2): the kit's triode PMOS has about twice the thermal noise of 4kT/R;
  RC     common-mode drop: one PMOS triode from vdd to vc (1.9 um x 4, gate on vss) so the output common mode
         stays below 0.5 V at ff; it carries the pair and DAC currents of both sides, so its noise is common
         mode (no differential noise, no differential gain change);
  BP/BN  NMOS source followers from dacp/dacn to outp/outn (8 um x 8, L 0.13, four strips of 2 fingers: their
         via stacks in parallel on outp/outn; 600 uA each) into the 400 fF coupler, sinks SP/SN (L 0.5) from `ib`;
  NB0    NMOS diode for the bias input current `ib` (band 1 at 8 um fingers: 6.25 uA/um).
The triode device RC (and RP/RN with rload = 2) is a resistor by design (gate on a rail): its saturation margin
is not a headroom figure (subtractor_flow._triode_marked).
DAC sign: current drawn out of dacp (the DAC's d-high side) lowers dacp and outp, i.e. subtracts.
Interface: modulator input common mode vin_cm_v = 0.85 V (NMOS pair with NMOS tail). dacp/dacn sit
at about 1.0 V (the DAC's output compliance, more than its 250 ohm bench load leaves). The output common
mode is 0.33..0.49 V (ss..ff, schematic), 0.29..0.45 V extracted.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device

PINS = ("vdd", "vss", "inp", "inn", "dacp", "dacn", "outp", "outn", "ib")   # dacp/dacn: summing nodes


@dataclass(frozen=True)
class SubtractorParams:
    pair_w_um: float = 8.0       # second pass: 8 um fingers (half the row length: shorter summing-node tracks)
    pair_l_um: float = 0.25      # second pass: L 0.25 (area and the kit's per-instance length mismatch: offset)
    pair_nf: int = 18
    tail_w_um: float = 8.0       # band-1 devices at 8 um fingers (second pass; the first pass: 4 um)
    tail_l_um: float = 0.5
    tail_nf: int = 8             # 12.5 uA/um like NB0: 400 uA (the full-scale row pins gm)
    load_w_um: float = 2.05       # triode PMOS load resistors RP/RN (gate on vss); L 0.3: the kit's 2 nm
    load_l_um: float = 0.3        # per-instance length mismatch is 0.7 % of R (L 0.2 measured 3.4 mV offset)
    load_nf: int = 13
    rload: int = 1                # 1: the loads RP/RN are rppd poly resistors (thermal noise 4kT/R; the triode PMOS
                                  # has about twice that), 2: triode PMOS (the fifth session's first pass)
    rload_w_um: float = 4.0       # rppd body width / length (260 ohm/sq, heads about 35 ohm um)
    rload_l_um: float = 3.4
    cm_w_um: float = 1.9          # common-mode drop RC (triode PMOS, gate on vss)
    cm_l_um: float = 0.13
    cm_nf: int = 4
    buf_w_um: float = 8.0         # NMOS source followers
    buf_l_um: float = 0.13        # second pass: 8 um x 8 (2x the first pass) in strips of 2 (length mismatch averages)
    buf_nf: int = 8
    bsink_w_um: float = 8.0       # band 1 at 8 um fingers: half the current density of the first pass (sink vdsat)
    bsink_l_um: float = 0.5
    bsink_nf: int = 12           # 600 uA each
    bref_w_um: float = 8.0
    bref_l_um: float = 0.5
    bref_nf: int = 1             # 50 uA in 8 um: 6.25 uA/um in the tail and sinks (sink vdsat at ss extracted)
    strip_nf: int = 8             # most fingers per drawn strip (wider devices: parallel strips, each with
                                  # its own source/drain via stack: no strip's stack degenerates the pair)
    buf_strip_nf: int = 2         # the same for the followers: the kit's per-instance length mismatch (2 nm
                                  # at L 0.13, 1.5 % of the current) averages over the strips (offset)
    ib_nom_ua: float = 50.0       # bias input current (ideal bench source, like the resonator's ib_f0)
    # bench conditions
    vin_cm_v: float = 0.85        # common mode of the modulator input
    c_load_ff: float = 400.0      # per output: the resonator's PMOS input coupler (5 um x 60, L 0.13)
    dac_ifs_ua: float = 200.0     # DAC full-scale current (cells/dac.py nominal: 8 x 25 uA)
    c_dac_ff: float = 50.0        # per summing node: the DAC's output (switch drains and wiring)

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if not isinstance(v, (int, float)) or v <= 0:
                raise SorezoError(f"SubtractorParams.{f.name}={v!r} must be a positive number")
            if f.name.endswith("_nf") and int(v) != v:
                raise SorezoError(f"SubtractorParams.{f.name}={v} must be an integer")
            if f.name.endswith("_l_um") and v < 0.13:
                raise SorezoError(f"SubtractorParams.{f.name}={v} below the 0.13 um minimum length")
            if f.name.endswith("_w_um") and not 0.15 <= v <= 100:
                raise SorezoError(f"SubtractorParams.{f.name}={v} finger width outside 0.15..100 um")
        if not 0.3 <= self.vin_cm_v <= 1.0:
            raise SorezoError(f"SubtractorParams.vin_cm_v={self.vin_cm_v} outside 0.3..1.0 V")


# designed triode devices (resistors by construction, gate on a rail): no saturation margin to check
TRIODE_DEVICES = ("RP", "RN", "RC")


def build_circuit(p: SubtractorParams) -> Circuit:
    n = lambda name, d, g, s, w, l, nf, grp: Device(name, "nmos", (d, g, s, "vss"), w, l, nf, 1, grp)
    pm = lambda name, d, g, s, w, l, nf, grp: Device(name, "pmos", (d, g, s, "vdd"), w, l, nf, 1, grp)
    devs = [
        # input pair: inp's drain on dacn -> more current in RN -> dacn falls -> outn falls, outp relatively up
        n("PA", "dacn", "inp", "ta", p.pair_w_um, p.pair_l_um, p.pair_nf, "pair_in"),
        n("NA", "dacp", "inn", "ta", p.pair_w_um, p.pair_l_um, p.pair_nf, "pair_in"),
        n("TA", "ta", "ib", "vss", p.tail_w_um, p.tail_l_um, p.tail_nf, "tail"),
    ]
    if p.rload == 1:
        devs += [Device("RP", "rppd", ("dacp", "vc", "vdd"), p.rload_w_um, p.rload_l_um, 1, 1, "load"),
                 Device("RN", "rppd", ("dacn", "vc", "vdd"), p.rload_w_um, p.rload_l_um, 1, 1, "load")]
    else:
        devs += [pm("RP", "dacp", "vss", "vc", p.load_w_um, p.load_l_um, p.load_nf, "load"),
                 pm("RN", "dacn", "vss", "vc", p.load_w_um, p.load_l_um, p.load_nf, "load")]
    devs += [
        pm("RC", "vc", "vss", "vdd", p.cm_w_um, p.cm_l_um, p.cm_nf, "cmres"),
        n("BP", "vdd", "dacp", "outp", p.buf_w_um, p.buf_l_um, p.buf_nf, "buf"),
        n("BN", "vdd", "dacn", "outn", p.buf_w_um, p.buf_l_um, p.buf_nf, "buf"),
        n("SP", "outp", "ib", "vss", p.bsink_w_um, p.bsink_l_um, p.bsink_nf, "bsink"),
        n("SN", "outn", "ib", "vss", p.bsink_w_um, p.bsink_l_um, p.bsink_nf, "bsink"),
        n("NB0", "ib", "ib", "vss", p.bref_w_um, p.bref_l_um, p.bref_nf, "bref"),
    ]
    # wide devices as parallel strips of at most strip_nf fingers: each strip has its own source/drain
    # contact and via stack, so the stack resistance does not degenerate the pair, loads and followers
    out = []
    for d in devs:
        k = -(-d.nf // (p.buf_strip_nf if d.name in ("BP", "BN") else p.strip_nf))
        for i in range(k):
            nf = d.nf // k + (1 if i < d.nf % k else 0)
            out.append(Device(d.name + (f"_{i}" if i else ""), d.kind, d.nets, d.w_um, d.l_um, nf, d.m, d.group))
    return Circuit("subtractor", PINS, tuple(out))


# bands (fifth session): the summing nodes dacp/dacn stay inside band 0 (pair drains, load resistors, follower
# gates); the tail, the follower sinks and the bias diode (slow, wide, L 0.5) in band 1
SLOW_BAND = ("TA", "SP", "SN", "NB0")


def layout_options(p: SubtractorParams) -> dict:
    # compact mode, mirror-symmetric tracks, short pin risers, via pairs in the device stacks
    band_of = {d.name: (1 if d.name.split("_")[0] in SLOW_BAND else 0) for d in build_circuit(p).devices}
    return {"compact": True, "min_pair_units": 1, "sym_tracks": True, "short_risers": True, "n_via": 2,
            "band_of": band_of, "track_weight": {"outp": 2, "outn": 2}}


def draw_layout(circuit: Circuit, gds, top: str, p: SubtractorParams):
    from ..layout import layout_circuit
    return layout_circuit(circuit, gds, top=top, **layout_options(p))
