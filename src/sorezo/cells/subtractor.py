"""Input subtractor (paper Fig. 9: differential pair with buffered output) for IHP SG13G2.

e = u - dac, delivered to the first resonator's PMOS input coupler.

Choice (docs/subtractor/datasheet.md, PORTING.md): the feedback DAC is a *current into the
subtractor's load*. The project's DAC (cells/dac.py) is current-steering with NMOS switches whose
outputs need loads returned to vdd; the pins dacp/dacn are this cell's summing nodes (the PMOS loads),
so the DAC current subtracts from the input pair's signal current there and out = R (gm u - i_dac).
One differential pair instead of two: half the pair noise and power, and no pair-to-pair matching;
the price is that the DAC's full scale referred to the input, I_fs / gm, follows gm (a full-scale and
STF-gain spread, not an NTF change: the DAC-to-output path does not go through gm). A version with the
DAC as a voltage into a second matched pair was built and measured first (PORTING.md).

  PA/NA  input pair (NMOS), drains on an/ap so that outp rises with inp;
  TA     NMOS tail (mirrored from `ib`);
  LP/LN  PMOS diode loads on the summing nodes ap (= pin dacp) / an (= pin dacn), and
  XP/XN  a cross-coupled PMOS pair beside them (weaker than the diodes, so no latch). For the
         common mode both act as diodes: the wide total sets a low |Vgs| and lifts ap/an (and the
         follower output); differentially the cross pair subtracts its gm, which raises the gain.
         Self-biased common mode, no CMFB amplifier. A first design with PMOS current sources beside
         the diodes was dropped: the signal current then switched a diode off (gain expansion of
         +1.2 dB and HD3 of -28 dBc at 200 mVpp);
  BP/BN  NMOS source followers (the buffer) from ap/an to outp/outn, sinks SP/SN from `ib`;
  NB0    NMOS diode for the bias input current `ib`.
DAC sign: current drawn out of dacp (the DAC's d-high side) lowers ap and outp, i.e. subtracts.
Interface: modulator input common mode vin_cm_v = 0.85 V (NMOS pair with NMOS tail). dacp/dacn sit
at about 0.75 V: the DAC's output compliance. The output common mode (0.2..0.45 V over the corners) is
at or below the resonator's bench input common mode (0.45 V); the resonator's PMOS coupler stays
saturated down to 0.2 V (its tail gains headroom), and its f0/Q move with the input common mode, which
the bias trim absorbs (measured at nominal bias, tt: f0 369.5 / 354.7 / 346.5 MHz at 0.45 / 0.3 / 0.2 V).
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device

PINS = ("vdd", "vss", "inp", "inn", "dacp", "dacn", "outp", "outn", "ib")   # dacp/dacn: summing nodes


@dataclass(frozen=True)
class SubtractorParams:
    pair_w_um: float = 2.0
    pair_l_um: float = 0.13
    pair_nf: int = 24
    tail_w_um: float = 2.0
    tail_l_um: float = 0.5
    tail_nf: int = 48
    load_w_um: float = 4.0
    load_l_um: float = 0.13
    load_nf: int = 48
    cross_w_um: float = 2.0       # cross-coupled PMOS pair beside the diodes (see build_circuit)
    cross_l_um: float = 0.13
    cross_nf: int = 20
    buf_w_um: float = 4.0
    buf_l_um: float = 0.13
    buf_nf: int = 80
    bsink_w_um: float = 2.0
    bsink_l_um: float = 0.5
    bsink_nf: int = 24
    bref_w_um: float = 2.0
    bref_l_um: float = 0.5
    bref_nf: int = 4
    strip_nf: int = 1000          # most fingers per drawn strip (wider devices: parallel strips); default
                                  # off: 8 measured less noise (19.8 vs 23.5 uVrms extracted, tt) but less
                                  # bandwidth (0.51 vs 0.55 GHz), see PORTING.md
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
        if self.cross_nf * self.cross_w_um / self.cross_l_um >= self.load_nf * self.load_w_um / self.load_l_um:
            raise SorezoError("SubtractorParams: cross-coupled load as strong as the diode load (latches)")
        if not 0.3 <= self.vin_cm_v <= 1.0:
            raise SorezoError(f"SubtractorParams.vin_cm_v={self.vin_cm_v} outside 0.3..1.0 V")


def build_circuit(p: SubtractorParams) -> Circuit:
    n = lambda name, d, g, s, w, l, nf, grp: Device(name, "nmos", (d, g, s, "vss"), w, l, nf, 1, grp)
    pm = lambda name, d, g, s, w, l, nf, grp: Device(name, "pmos", (d, g, s, "vdd"), w, l, nf, 1, grp)
    devs = [
        # input pair: inp's drain on an -> more current in LN -> an falls, ap rises -> outp rises
        n("PA", "an", "inp", "ta", p.pair_w_um, p.pair_l_um, p.pair_nf, "pair_in"),
        n("NA", "ap", "inn", "ta", p.pair_w_um, p.pair_l_um, p.pair_nf, "pair_in"),
        n("TA", "ta", "ib", "vss", p.tail_w_um, p.tail_l_um, p.tail_nf, "tail"),
        pm("LP", "ap", "ap", "vdd", p.load_w_um, p.load_l_um, p.load_nf, "load"),
        pm("LN", "an", "an", "vdd", p.load_w_um, p.load_l_um, p.load_nf, "load"),
        pm("XP", "ap", "an", "vdd", p.cross_w_um, p.cross_l_um, p.cross_nf, "cross"),
        pm("XN", "an", "ap", "vdd", p.cross_w_um, p.cross_l_um, p.cross_nf, "cross"),
        n("BP", "vdd", "ap", "outp", p.buf_w_um, p.buf_l_um, p.buf_nf, "buf"),
        n("BN", "vdd", "an", "outn", p.buf_w_um, p.buf_l_um, p.buf_nf, "buf"),
        n("SP", "outp", "ib", "vss", p.bsink_w_um, p.bsink_l_um, p.bsink_nf, "bsink"),
        n("SN", "outn", "ib", "vss", p.bsink_w_um, p.bsink_l_um, p.bsink_nf, "bsink"),
        n("NB0", "ib", "ib", "vss", p.bref_w_um, p.bref_l_um, p.bref_nf, "bref"),
    ]
    # the summing nodes are the DAC pins
    ren = {"ap": "dacp", "an": "dacn"}
    devs = [Device(d.name, d.kind, tuple(ren.get(x, x) for x in d.nets), d.w_um, d.l_um, d.nf, d.m, d.group)
            for d in devs]
    # wide devices as parallel strips of at most strip_nf fingers: each strip has its own source/drain
    # contact and via stack, so the stack resistance does not degenerate the pair, loads and followers
    out = []
    for d in devs:
        k = -(-d.nf // p.strip_nf)
        for i in range(k):
            nf = d.nf // k + (1 if i < d.nf % k else 0)
            out.append(Device(d.name + (f"_{i}" if i else ""), d.kind, d.nets, d.w_um, d.l_um, nf, d.m, d.group))
    return Circuit("subtractor", PINS, tuple(out))


# compact local-routing layout (issue 4): partner devices one strip each side of the axis, group order
# chosen for short wiring (measured: summing nodes dacp/dacn 213 -> 158 fF, inputs 52 -> 20 fF, outputs
# 140 -> 100 fF against the default banded layout); bands chosen by area as before.
def layout_options(p: SubtractorParams) -> dict:
    # fourth session: mirror-symmetric tracks, short pin risers, via pairs in the device stacks (extracted tt:
    # bandwidth 0.62 -> 0.66 GHz, gain 0.535 -> 0.551)
    return {"compact": True, "min_pair_units": 1, "sym_tracks": True, "short_risers": True, "n_via": 2}


def draw_layout(circuit: Circuit, gds, top: str, p: SubtractorParams):
    from ..layout import layout_circuit
    return layout_circuit(circuit, gds, top=top, **layout_options(p))
