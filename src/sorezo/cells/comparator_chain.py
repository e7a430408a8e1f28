"""Comparator chain: the amplifying stages between the adder output and the quantizer.

A cascade of `n_stages` (3) identical differential stages, each a PMOS input pair (input common mode
0.45 V, the adder/resonator side) with a PMOS tail and NMOS diode loads. The diode load sets the output
common mode (one NMOS Vgs, about 0.57 V at tt: the next stage's and the quantizer's input), a gain per
stage of gm_in/gm_diode (about 2.1) and one pole per stage at gm_diode / C_node. The cascade of poles is
the chain's delay: the chain provides the part of the 1.4 T excess loop delay that the quantizer's
clock-to-Q and the DAC do not (PORTING.md, docs/comparator_chain/datasheet.md). The node capacitance is
mostly layout wiring (about 50 fF per node), so the chain is sized for the extracted view: its schematic
delay is about half the extracted one.
Stage k's output is (o{k}p, o{k}n), the last stage's (outp, outn). The inp-side device drains into o{k}n:
a higher inp takes current from o{k}n's diode, so each stage (and the chain) is non-inverting
differentially (measured: outp - outn steps up for a positive input step).

The last stage is `last_scale` times wider at the same current density: a lower output resistance
against the quantizer's kickback (its input pair's gate charge when the StrongARM's tail switches).
Bias: current `ib` pulled out of the cell by the bench (or a bias cell) through the PMOS diode PB0;
every tail mirrors it (tail_nf / bref_nf).
Pins: vdd vss inp inn outp outn ib. No resistor, capacitor or ideal element in the cell.
"""
from __future__ import annotations

from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device

PINS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ib")


@dataclass(frozen=True)
class ComparatorChainParams:
    n_stages: int = 3
    # PMOS input pair (per side)
    in_w_um: float = 2.0
    in_l_um: float = 0.13
    in_nf: int = 8
    # NMOS diode load (per side)
    load_w_um: float = 1.0       # 1.5 um (and 0.75 um x 2) fingers gave 16 Cnt.b errors in the assembler
    load_l_um: float = 0.33
    load_nf: int = 1
    # PMOS tail per stage and the PMOS reference diode
    tail_w_um: float = 2.0
    tail_l_um: float = 0.5
    tail_nf: int = 8
    bref_nf: int = 4
    # the last stage is last_scale times wider at the same current density (same common mode and gain):
    # its lower output resistance holds the quantizer's input against the StrongARM's kickback
    last_scale: int = 2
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
            if (f.name.endswith("_nf") or f.name in ("n_stages", "last_scale")) and int(v) != v:
                raise SorezoError(f"ComparatorChainParams.{f.name}={v} must be an integer")
            if f.name.endswith("_l_um") and not 0.13 <= v <= 10:
                raise SorezoError(f"ComparatorChainParams.{f.name}={v} outside the 0.13..10 um length range")
            if f.name.endswith("_w_um") and not 0.15 <= v <= 100:
                raise SorezoError(f"ComparatorChainParams.{f.name}={v} finger width outside 0.15..100 um")
        if not 1 <= self.n_stages <= 12:
            raise SorezoError(f"ComparatorChainParams.n_stages={self.n_stages} outside 1..12")
        if not 0.2 <= self.vin_cm_v <= 0.7:
            raise SorezoError(f"ComparatorChainParams.vin_cm_v={self.vin_cm_v} V outside the PMOS-input range 0.2..0.7 V")


def stage_nets(k: int, n: int) -> tuple[tuple[str, str], tuple[str, str]]:
    """(input p, input n), (output p, output n) of stage k (1-based); the output named p is the drain of
    the input-n device (non-inverting differentially with PMOS inputs and diode loads)."""
    i = ("inp", "inn") if k == 1 else (f"o{k - 1}p", f"o{k - 1}n")
    o = ("outp", "outn") if k == n else (f"o{k}p", f"o{k}n")
    return i, o


def build_circuit(p: ComparatorChainParams) -> Circuit:
    devs: list[Device] = []
    for k in range(1, p.n_stages + 1):
        (ip, in_), (op, on) = stage_nets(k, p.n_stages)
        t = f"t{k}"
        s = p.last_scale if k == p.n_stages else 1
        devs += [
            # input-p device drains into output-n (a PMOS input: non-inverting differentially)
            Device(f"A{k}P", "pmos", (on, ip, t, "vdd"), p.in_w_um, p.in_l_um, p.in_nf * s, 1, f"in{k}"),
            Device(f"A{k}N", "pmos", (op, in_, t, "vdd"), p.in_w_um, p.in_l_um, p.in_nf * s, 1, f"in{k}"),
            Device(f"L{k}P", "nmos", (on, on, "vss", "vss"), p.load_w_um, p.load_l_um, p.load_nf * s, 1, f"load{s}"),
            Device(f"L{k}N", "nmos", (op, op, "vss", "vss"), p.load_w_um, p.load_l_um, p.load_nf * s, 1, f"load{s}"),
            Device(f"T{k}", "pmos", (t, "ib", "vdd", "vdd"), p.tail_w_um, p.tail_l_um, p.tail_nf * s, 1, "mirror"),
        ]
    devs.append(Device("PB0", "pmos", ("ib", "ib", "vdd", "vdd"), p.tail_w_um, p.tail_l_um, p.bref_nf, 1, "mirror"))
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
