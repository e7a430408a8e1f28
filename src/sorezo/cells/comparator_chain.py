"""Comparator chain: the amplifying stages between the adder output and the quantizer.

A cascade of `n_stages` (4) differential stages with PMOS input pairs and PMOS tails mirrored from `ib`:
  stages 1 .. n-1: NMOS *triode* loads (gate at the replica bias `nb`, source vss). Their small-signal
  resistance is 1 / (beta (Vov - Vds)), with Vov set by the replica diode NB0 (same finger, fed with a
  fixed current by PBN from the `ib` mirror): R tracks 1/sqrt(beta I_ref) over the corners, so the stage
  pole (R C) and gain (gm R) move little with the process corner (fifth session, PORTING.md). Their output
  common mode is I R, about 0.2 V: the next PMOS pair's tail keeps 0.4-0.5 V of headroom (the previous
  diode-loaded chain put the later stages' inputs at 0.6 V, which left their tails in triode at ss: a
  189 / 337 MHz ss / ff bandwidth spread).
  stage n: NMOS diode loads (`load_*`), output common mode one NMOS Vgs (about 0.55 V, the quantizer's NMOS
  input) and a low output resistance (about 2 kOhm) against the quantizer's kickback; `last_in_nf` /
  `last_tail_nf` size it.
Stage k's output is (o{k}p, o{k}n), the last stage's (outp, outn). The inp-side device drains into o{k}n:
a higher inp takes current from o{k}n's load, so each stage (and the chain) is non-inverting
differentially (outp - outn steps up for a positive input step).
The cascade of poles is the chain's delay: the chain provides the part of the 1.4 T excess loop delay that
the quantizer's clock-to-Q and the DAC do not (docs/comparator_chain/datasheet.md).
Bias: current `ib` pulled out of the cell by the bench (or a bias cell) through the PMOS diode PB0; every
tail mirrors it (tail_nf / bref_nf), PBN feeds the replica NB0 (pbn_nf / bref_nf of ib).
Pins: vdd vss inp inn outp outn ib. No resistor, capacitor or ideal element in the cell.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device

PINS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ib")


@dataclass(frozen=True)
class ComparatorChainParams:
    n_stages: int = 4
    # PMOS input pair (per side), stages 1 .. n-1
    in_w_um: float = 2.0
    in_l_um: float = 0.13
    in_nf: int = 4
    # NMOS triode loads of stages 1 .. n-1 (per side) and their replica diode NB0 (same finger)
    tri_w_um: float = 1.0
    tri_l_um: float = 0.68
    tri_nf: int = 1
    nref_nf: int = 1
    # last stage: PMOS input pair fingers, NMOS diode load (per side), tail fingers
    last_in_nf: int = 8
    load_w_um: float = 1.0       # 1.5 um (and 0.75 um x 2) fingers gave 16 Cnt.b errors in the assembler
    load_l_um: float = 0.33
    load_nf: int = 2
    last_tail_nf: int = 8
    # PMOS tails (stages 1 .. n-1), the PMOS reference diode PB0 and the replica feed PBN
    tail_w_um: float = 2.0
    tail_l_um: float = 0.5
    tail_nf: int = 4
    bref_nf: int = 4
    pbn_nf: int = 4
    # nominal bias current pulled from `ib` (uA)
    ib_nom_ua: float = 50.0
    # bench conditions the cell is specified for
    vin_cm_v: float = 0.45       # adder output common mode (the resonator's input common mode)
    c_load_ff: float = 10.0      # quantizer input capacitance on each output (fF)

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
                raise SorezoError(f"ComparatorChainParams.{f.name}={v!r} must be a positive number")
            if (f.name.endswith("_nf") or f.name == "n_stages") and int(v) != v:
                raise SorezoError(f"ComparatorChainParams.{f.name}={v} must be an integer")
            if f.name.endswith("_l_um") and not 0.13 <= v <= 10:
                raise SorezoError(f"ComparatorChainParams.{f.name}={v} outside the 0.13..10 um length range")
            if f.name.endswith("_w_um") and not 0.15 <= v <= 100:
                raise SorezoError(f"ComparatorChainParams.{f.name}={v} finger width outside 0.15..100 um")
        if not 2 <= self.n_stages <= 12:
            raise SorezoError(f"ComparatorChainParams.n_stages={self.n_stages} outside 2..12 (triode stages + the diode-loaded last stage)")
        if not 0.2 <= self.vin_cm_v <= 0.7:
            raise SorezoError(f"ComparatorChainParams.vin_cm_v={self.vin_cm_v} V outside the PMOS-input range 0.2..0.7 V")


def stage_nets(k: int, n: int) -> tuple[tuple[str, str], tuple[str, str]]:
    """(input p, input n), (output p, output n) of stage k (1-based); the output named p is the drain of
    the input-n device (non-inverting differentially with PMOS inputs)."""
    i = ("inp", "inn") if k == 1 else (f"o{k - 1}p", f"o{k - 1}n")
    o = ("outp", "outn") if k == n else (f"o{k}p", f"o{k}n")
    return i, o


def build_circuit(p: ComparatorChainParams) -> Circuit:
    devs: list[Device] = []
    for k in range(1, p.n_stages + 1):
        (ip, in_), (op, on) = stage_nets(k, p.n_stages)
        t = f"t{k}"
        last = k == p.n_stages
        nf_in, nf_t = (p.last_in_nf, p.last_tail_nf) if last else (p.in_nf, p.tail_nf)
        devs += [
            # input-p device drains into output-n (a PMOS input: non-inverting differentially)
            Device(f"A{k}P", "pmos", (on, ip, t, "vdd"), p.in_w_um, p.in_l_um, nf_in, 1, f"in{k}"),
            Device(f"A{k}N", "pmos", (op, in_, t, "vdd"), p.in_w_um, p.in_l_um, nf_in, 1, f"in{k}"),
        ]
        if last:
            devs += [Device(f"L{k}P", "nmos", (on, on, "vss", "vss"), p.load_w_um, p.load_l_um, p.load_nf, 1, "load"),
                     Device(f"L{k}N", "nmos", (op, op, "vss", "vss"), p.load_w_um, p.load_l_um, p.load_nf, 1, "load")]
        else:
            devs += [Device(f"L{k}P", "nmos", (on, "nb", "vss", "vss"), p.tri_w_um, p.tri_l_um, p.tri_nf, 1, "tri"),
                     Device(f"L{k}N", "nmos", (op, "nb", "vss", "vss"), p.tri_w_um, p.tri_l_um, p.tri_nf, 1, "tri")]
        devs.append(Device(f"T{k}", "pmos", (t, "ib", "vdd", "vdd"), p.tail_w_um, p.tail_l_um, nf_t, 1, "mirror"))
    devs += [Device("PB0", "pmos", ("ib", "ib", "vdd", "vdd"), p.tail_w_um, p.tail_l_um, p.bref_nf, 1, "mirror"),
             Device("PBN", "pmos", ("nb", "ib", "vdd", "vdd"), p.tail_w_um, p.tail_l_um, p.pbn_nf, 1, "mirror"),
             Device("NB0", "nmos", ("nb", "nb", "vss", "vss"), p.tri_w_um, p.tri_l_um, p.nref_nf, 1, "tri")]
    return Circuit("comparator_chain", PINS, tuple(devs))


# compact local-routing layout (issue 4): one band, partner devices one strip each side of the axis, group
# order chosen for short wiring (measured: stage nodes 40-48 fF -> 15-24 fF, inputs 31 -> 7 fF against the
# default banded layout); edge riser columns (inner first) with the supplies between inputs and outputs.
RISER_ORDER = ("ib", "vss", "inp", "inn", "vdd", "outp", "outn")


def layout_options(p: ComparatorChainParams) -> dict:
    # fourth session: mirror-symmetric tracks, short pin risers, via pairs in the device stacks (extracted tt:
    # bandwidth 269 -> 287 MHz, 50 % delay 671 -> 611 ps)
    return {"compact": True, "min_pair_units": 1, "bands": 1, "riser_order": list(RISER_ORDER),
            "sym_tracks": True, "short_risers": True, "n_via": 2}


def draw_layout(circuit: Circuit, gds, top: str, p: ComparatorChainParams):
    from ..layout import layout_circuit
    return layout_circuit(circuit, gds, top=top, **layout_options(p))
