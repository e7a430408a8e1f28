"""1-bit NRZ current-steering feedback DAC with the direct DAC-to-quantizer path (paper Fig. 3, Fig. 10).

Topology (all devices drawn from kit layers, hand-placed in cells/dac_layout.py; no ideal element):
  main path    NT  NMOS tail current source (mirrored from ib_fs), cascoded by NTC (gate vbc);
               NSP/NSN NMOS switch pair on the cascode drain `cs`, drains outp / outn.
  direct path  the same structure scaled by k0 (tail ND / cascode NDC / switches NDSP, NDSN on `cd`),
               drains dirp / dirn: the DAC's copy that the quantizer input sees (loop coefficient k0).
  neutralisation  gate-overlap MOS capacitors from each switch gate to the opposite output cancel
               the switches' Cgd feedthrough in the differential output (gp and gn move oppositely).
  drivers      default (driver_stages = 1): db -> INV2 -> gp (gates of NSP, NDSP), d -> INV2 -> gn
               (NSN, NDSN); driver_stages = 2 adds INV1 in front (d -> INV1 -> INV2 -> gp), 20-30 ps slower.
               The last inverter is skewed (strong PMOS, weak NMOS): the switch that turns on rises
               before the other falls, so the crossing point is high and the tail is never cut off.
  bias         ib_fs -> wide-swing (Sooch) reference NRC/NR (NR's gate on the ib_fs pin, so the
               reference's drain sits where the tail's does); NB1 -> PMOS mirror PB/PB2 -> diode NBC
               (narrow, long) sets the cascode gate vbc = Vgs + about 0.25 V; MOS capacitors CDI (ib_fs,
               the tails' gate line) and CDC (vbc) hold these slow nodes against the switching kicks.
Sign: d high steers the main tail current into outp (the current drawn from outp is +I_fs), so with
loads returned to vdd v(outn) - v(outp) = +I_fs * R_L; likewise for dirp/dirn.
Full scale: I_fs = tail_ratio * ib_fs (200 uA at the nominal 25 uA). k0 = nf(ND) / nf(NT).
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device

PINS = ("vdd", "vss", "d", "db", "outp", "outn", "dirp", "dirn", "ib_fs")

# |k0| from src/sorezo/loop/ct.py derive() (fs = 1.2 GHz, excess delay 1.4 T): -0.29284. The direct
# path is the main path scaled by nf ratio direct_tail_nf / tail_nf (7 / 24 = 0.29167, -0.4 %).
K0_LOOP = 0.29284


@dataclass(frozen=True)
class DacParams:
    # tail current sources (one finger is one unit)
    tail_w_um: float = 2.0
    tail_l_um: float = 0.25
    tail_nf: int = 24            # main tail NT
    dtail_nf: int = 7            # direct tail ND (k0 = 7/24)
    ref_nf: int = 3              # reference NR: I_fs = tail_nf / ref_nf * ib_fs
    refc_nf: int = 3             # reference cascode NRC fingers (wider: less overdrive, more headroom)
    # cascodes (finger count follows the tails)
    casc_w_um: float = 1.4       # wide: low overdrive, so the reference cascode keeps its saturation margin at ff
    casc_l_um: float = 0.13
    # switch pairs
    sw_w_um: float = 1.0
    sw_l_um: float = 0.13
    sw_nf: int = 6
    dsw_nf: int = 2
    # Cgd neutralisation: gate-overlap MOS capacitors (d = s) from each switch gate to the opposite
    # output; half the switch width (a d = s device has overlap on both sides), same L and fingers
    neut_w_um: float = 0.3
    # cascode bias: NB1 copy (1 finger of the tail) -> PB/PB2 -> diode NBC
    bcopy_nf: int = 1
    pb_w_um: float = 2.0
    pb_l_um: float = 0.5
    pb_nf: int = 2
    nbc_w_um: float = 0.3        # NBC Vgs tracks the short-channel devices over the corners (2.2 um long
    nbc_l_um: float = 0.85       # left NRC at -11 mV saturation margin at ff)
    nbc_nf: int = 1
    # bias decoupling MOS capacitors on the tail gate line (ib_fs) and the cascode gate (vbc): the
    # switching kicks couple into these slow nodes through the tails' and cascodes' Cgd/Cgs
    dec_w_um: float = 5.0
    dec_l_um: float = 2.0
    dec_nf: int = 4
    # driver inverters: first stage, then the skewed last stage
    inv1_n_w_um: float = 1.0
    inv1_p_w_um: float = 2.0
    inv1_nf: int = 1
    inv2_n_w_um: float = 1.0
    inv2_n_nf: int = 2
    inv2_p_w_um: float = 2.0
    inv2_p_nf: int = 4
    inv_l_um: float = 0.13
    driver_stages: int = 1       # 1: the last (skewed) stage only, driven by the data inputs
    # nominal bias and bench conditions the cell is specified for
    ib_fs_nom_ua: float = 25.0    # -> I_fs = 200 uA
    i_fs_target_ua: float = 200.0
    r_load_ohm: float = 250.0     # per side, returned to vdd: 200 uA -> 50 mV, 100 mVpp differential
    c_load_ff: float = 50.0       # per side (subtractor input and wiring)
    r_dir_load_ohm: float = 250.0
    c_dir_load_ff: float = 20.0   # quantizer (adder) input
    r_drive_ohm: float = 1000.0   # output resistance of the quantizer latch driving d/db (bench)
    settle_bits: int = 9          # LSB = step / 2**settle_bits (55 dB SNDR -> 8.85 bits ENOB)

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v <= 0:
                raise SorezoError(f"DacParams.{f.name}={v!r} must be a positive number")
            if (f.name.endswith("_nf") or f.name in ("settle_bits", "driver_stages")) and int(v) != v:
                raise SorezoError(f"DacParams.{f.name}={v} must be an integer")
            if f.name.endswith("_l_um") and v < 0.13:
                raise SorezoError(f"DacParams.{f.name}={v} below the 0.13 um minimum length")
            if f.name.endswith("_w_um") and not 0.3 <= v <= 100:  # 0.3: a contact fits (layout)
                raise SorezoError(f"DacParams.{f.name}={v} finger width outside 0.3..100 um")
        if self.dtail_nf >= self.tail_nf:
            raise SorezoError(f"DacParams: direct tail ({self.dtail_nf}) must be smaller than the main tail ({self.tail_nf})")
        if self.driver_stages not in (1, 2):
            raise SorezoError(f"DacParams.driver_stages={self.driver_stages} must be 1 or 2")
        if not 1 <= self.settle_bits <= 16:
            raise SorezoError(f"DacParams.settle_bits={self.settle_bits} outside 1..16")

    @property
    def mirror_ratio(self) -> float:
        return self.tail_nf / self.ref_nf

    @property
    def k0(self) -> float:
        return self.dtail_nf / self.tail_nf


TAIL_DEVICE = "NT"      # the DAC unit current source (the planted fault cuts its width)


def build_circuit(p: DacParams) -> Circuit:
    n = lambda name, d, g, s, w, l, nf, grp: Device(name, "nmos", (d, g, s, "vss"), w, l, nf, 1, grp)
    pm = lambda name, d, g, s, w, l, nf, grp: Device(name, "pmos", (d, g, s, "vdd"), w, l, nf, 1, grp)
    devs = [
        # bias
        n("NR", "nr", "ib_fs", "vss", p.tail_w_um, p.tail_l_um, p.ref_nf, "mirror"),
        n("NRC", "ib_fs", "vbc", "nr", p.casc_w_um, p.casc_l_um, p.refc_nf, "rcasc"),
        n("NB1", "pb", "ib_fs", "vss", p.tail_w_um, p.tail_l_um, p.bcopy_nf, "mirror"),
        pm("PB", "pb", "pb", "vdd", p.pb_w_um, p.pb_l_um, p.pb_nf, "pbias"),
        pm("PB2", "vbc", "pb", "vdd", p.pb_w_um, p.pb_l_um, p.pb_nf, "pbias"),
        n("NBC", "vbc", "vbc", "vss", p.nbc_w_um, p.nbc_l_um, p.nbc_nf, "nbc"),
        Device("CDI", "nmos", ("vss", "ib_fs", "vss", "vss"), p.dec_w_um, p.dec_l_um, p.dec_nf, 1, "dec"),
        Device("CDC", "nmos", ("vss", "vbc", "vss", "vss"), p.dec_w_um, p.dec_l_um, p.dec_nf, 1, "dec"),
        # main path
        n("NT", "t1", "ib_fs", "vss", p.tail_w_um, p.tail_l_um, p.tail_nf, "tail"),
        n("NTC", "cs", "vbc", "t1", p.casc_w_um, p.casc_l_um, p.tail_nf, "casc"),
        n("NSP", "outp", "gp", "cs", p.sw_w_um, p.sw_l_um, p.sw_nf, "sw"),
        n("NSN", "outn", "gn", "cs", p.sw_w_um, p.sw_l_um, p.sw_nf, "sw"),
        # direct path (k0)
        n("ND", "t2", "ib_fs", "vss", p.tail_w_um, p.tail_l_um, p.dtail_nf, "tail"),
        n("NDC", "cd", "vbc", "t2", p.casc_w_um, p.casc_l_um, p.dtail_nf, "casc"),
        n("NDSP", "dirp", "gp", "cd", p.sw_w_um, p.sw_l_um, p.dsw_nf, "dsw"),
        n("NDSN", "dirn", "gn", "cd", p.sw_w_um, p.sw_l_um, p.dsw_nf, "dsw"),
        # neutralisation: gp -> outn, gn -> outp (and on the direct outputs)
        n("CFP", "outn", "gp", "outn", p.neut_w_um, p.sw_l_um, p.sw_nf, "neut"),
        n("CFN", "outp", "gn", "outp", p.neut_w_um, p.sw_l_um, p.sw_nf, "neut"),
        n("CDFP", "dirn", "gp", "dirn", p.neut_w_um, p.sw_l_um, p.dsw_nf, "dneut"),
        n("CDFN", "dirp", "gn", "dirp", p.neut_w_um, p.sw_l_um, p.dsw_nf, "dneut"),
    ]
    # drivers: two stages d -> ap -> gp, db -> an -> gn; one stage db -> gp, d -> gn
    for h, src in (("P", "d"), ("N", "db")):
        a, g = f"a{h.lower()}", f"g{h.lower()}"
        if p.driver_stages == 1:
            a = "db" if h == "P" else "d"
        else:
            devs += [
                n(f"I1N{h}", a, src, "vss", p.inv1_n_w_um, p.inv_l_um, p.inv1_nf, "inv1n"),
                pm(f"I1P{h}", a, src, "vdd", p.inv1_p_w_um, p.inv_l_um, p.inv1_nf, "inv1p"),
            ]
        devs += [
            n(f"I2N{h}", g, a, "vss", p.inv2_n_w_um, p.inv_l_um, p.inv2_n_nf, "inv2n"),
            pm(f"I2P{h}", g, a, "vdd", p.inv2_p_w_um, p.inv_l_um, p.inv2_p_nf, "inv2p"),
        ]
    return Circuit("dac", PINS, tuple(devs))


# compact assembler layout (issue 4; used for driver_stages = 2, the hand layout otherwise): the switch core (cascodes, switches, neutralisation, drivers)
# and the tails in band 0 so the fast nets (cs, cd, t1, t2, outp/outn, dirp/dirn, gp/gn) stay inside one
# band (t1/t2 through the edge risers: 90-100 fF, a 9 mV output overshoot 200 ps after each edge); the
# reference NR/NRC, the cascode bias and the bias decoupling in band 1 (only ib_fs and vbc cross).
BIAS_BAND = ("NR", "NRC", "NB1", "PB", "PB2", "NBC", "CDI", "CDC")
# edge riser columns, inner first: the outputs innermost (short pin wiring), the supplies between them and
# the data inputs (d beside outn coupled 13 fF of the data edge into the output)
RISER_ORDER = ("outp", "outn", "dirp", "dirn", "vss", "vdd", "ib_fs", "d", "db")


def layout_options(p: DacParams) -> dict:
    return {"compact": True, "min_pair_units": 1, "band_of": {n: 1 for n in BIAS_BAND},
            "sym_tracks": True, "short_risers": True, "riser_order": list(RISER_ORDER), "n_via": 2}


def draw_layout(circuit: Circuit, gds, top: str, p: DacParams):
    """The hand-placed layout (cells/dac_layout.py) for the one-stage driver; the compact assembler layout
    (layout_options) otherwise."""
    if p.driver_stages == 1:
        from .dac_layout import draw_dac
        return draw_dac(circuit, gds, top)
    from ..layout import layout_circuit
    return layout_circuit(circuit, gds, top=top, **layout_options(p))
