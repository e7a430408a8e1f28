"""Binary-weighted PMOS current trim DAC (sources a coded current into a bias pin).

Topology (MOS only, no ideal element):
  PR      PMOS diode of `ref_units` unit cells, drain/gate on the `iref` pin: the reference current is
          drawn out of `iref` (the chip's bias reference; an ideal current sink in the benches);
  PM<k>   PMOS mirror branch k, 2**k unit cells (same unit as PR), drain on node m<k>;
  PS<k>   PMOS series switch from m<k> to `iout`, gate on the inverted code bit;
  IN<k>/IP<k>  inverter b<k> -> bb<k>, so code pin b<k> high (vdd) turns branch k on.
I_out(code) = code * LSB, LSB = I_ref / ref_units. `iout` drives an NMOS diode (the resonator's
ib_f0 / ib_q pins, the feedback DAC's ib_fs pin): the DAC sources current into it.

Unit cell: `unit_fingers` (2) fingers of unit_w_um x unit_l_um sharing one drain contact. The unit is
as narrow as a contacted finger allows and as long as the LSB current needs for a saturation voltage of
about 0.2 V (overdrive) at the unit current: the smallest gate area at which the mirror stays in strong
inversion (gm/Id about 8) at 0.1..0.3 uA per unit. Matching then follows from the kit's mismatch figures
(docs/trim/datasheet.md, "Unit sizing": sigma(DNL) at the mid-scale carry about 0.2 LSB for 9 bits), so
the MSBs need no thermometer segment.

Layout (cells/trim_layout.py, not the generic assembler): every mirror unit (reference and branches)
sits in one array of rows x columns of unit cells sharing the gate poly and the source columns, the
branches placed as a palindrome in column-major order (common centroid about the array centre), then a
Metal3 bus of the branch nets, then one slice per bit with its switch and inverter.

Parameter sets (one registry entry each, see trim_f0.py / trim_q.py / trim_fs.py) are sized from the
measured resonator and DAC sensitivities (docs/trim/datasheet.md, PORTING.md "Trim DACs").
"""
from __future__ import annotations

import math
from dataclasses import dataclass, fields

from ..errors import SorezoError
from ..netlist import Circuit, Device


@dataclass(frozen=True)
class TrimDacParams:
    bits: int = 8
    lsb_ua: float = 0.3            # output current per code step (uA)
    ref_units: int = 8             # unit cells in the reference diode at least (the array's spare
                                   # cells are added to it): I_ref = ref_units_total * LSB
    unit_w_um: float = 0.3         # unit finger width (one contact)
    unit_l_um: float = 6.0         # unit finger length
    unit_fingers: int = 2          # fingers per unit cell (sharing one drain contact)
    rows: int = 24                 # unit-cell rows of the mirror array
    sw_w_um: float = 1.0           # series switch finger width
    sw_l_um: float = 0.13
    sw_units_per_finger: int = 32  # switch fingers = units // this (at least one)
    inv_n_w_um: float = 0.5        # code-bit inverter
    inv_p_w_um: float = 1.0
    inv_l_um: float = 0.13
    vout_min_v: float = 0.3        # output compliance range the benches check (the load pin's range)
    vout_max_v: float = 0.8
    name: str = "trim_idac"        # cell name (the registry entry)

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if f.name == "name":
                if not isinstance(v, str) or not v.isidentifier():
                    raise SorezoError(f"TrimDacParams.name={v!r} must be an identifier")
                continue
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v <= 0:
                raise SorezoError(f"TrimDacParams.{f.name}={v!r} must be a positive number")
            if f.name.endswith("_l_um") and v < 0.13:
                raise SorezoError(f"TrimDacParams.{f.name}={v} below the 0.13 um minimum length")
            if f.name.endswith("_w_um") and not 0.3 <= v <= 100:
                raise SorezoError(f"TrimDacParams.{f.name}={v} finger width outside 0.3..100 um "
                                  "(0.3 um: one contact)")
        for k in ("bits", "ref_units", "unit_fingers", "rows", "sw_units_per_finger"):
            if int(getattr(self, k)) != getattr(self, k):
                raise SorezoError(f"TrimDacParams.{k}={getattr(self, k)} must be an integer")
        if not 1 <= self.bits <= 10:
            raise SorezoError(f"TrimDacParams.bits={self.bits} must be an integer in 1..10")
        if self.unit_fingers != 2:
            raise SorezoError(f"TrimDacParams.unit_fingers={self.unit_fingers}: the array draws 2 fingers "
                              "per drain contact")
        if self.vout_min_v >= self.vout_max_v:
            raise SorezoError(f"TrimDacParams: vout_min_v {self.vout_min_v} >= vout_max_v {self.vout_max_v}")

    # --- array geometry (drives the circuit too: spare cells go to the reference diode) ---
    @property
    def cols(self) -> int:
        return math.ceil((2 ** self.bits - 1 + self.ref_units) / self.rows)

    @property
    def ref_units_total(self) -> int:
        return self.rows * self.cols - (2 ** self.bits - 1)

    @property
    def iref_ua(self) -> float:
        return self.ref_units_total * self.lsb_ua

    @property
    def full_scale_ua(self) -> float:
        return (2 ** self.bits - 1) * self.lsb_ua

    @property
    def max_code(self) -> int:
        return 2 ** self.bits - 1

    def pins(self) -> tuple[str, ...]:
        return ("vdd", "vss", "iref", "iout") + tuple(f"b{k}" for k in range(self.bits))

    def unit_nets(self) -> dict[str, int]:
        """Drain net -> unit cells in the array."""
        d = {"iref": self.ref_units_total}
        d.update({f"m{k}": 2 ** k for k in range(self.bits)})
        return d

    def switch_fingers(self, k: int) -> int:
        return max(1, 2 ** k // self.sw_units_per_finger)


def build_circuit(p: TrimDacParams) -> Circuit:
    pm = lambda name, d, g, s, w, l, nf, grp: Device(name, "pmos", (d, g, s, "vdd"), w, l, nf, 1, grp)
    n = lambda name, d, g, s, w, l, nf, grp: Device(name, "nmos", (d, g, s, "vss"), w, l, nf, 1, grp)
    uf = p.unit_fingers
    devs = [pm("PR", "iref", "iref", "vdd", p.unit_w_um, p.unit_l_um, uf * p.ref_units_total, "mirror")]
    for k in range(p.bits):
        devs.append(pm(f"PM{k}", f"m{k}", "iref", "vdd", p.unit_w_um, p.unit_l_um, uf * 2 ** k, "mirror"))
    for k in range(p.bits):
        devs += [
            pm(f"PS{k}", "iout", f"bb{k}", f"m{k}", p.sw_w_um, p.sw_l_um, p.switch_fingers(k), "sw"),
            pm(f"IP{k}", f"bb{k}", f"b{k}", "vdd", p.inv_p_w_um, p.inv_l_um, 1, "invp"),
            n(f"IN{k}", f"bb{k}", f"b{k}", "vss", p.inv_n_w_um, p.inv_l_um, 1, "invn"),
        ]
    return Circuit(p.name, p.pins(), tuple(devs))


def unit_sequence(p: TrimDacParams) -> list[str]:
    """Drain net of every array cell in column-major order (cell i = column i // rows, row i % rows):
    a palindrome, so every net's centroid is the array centre (cell i and cell N-1-i are point-symmetric
    about it). Nets with an odd count (b0, perhaps the reference) put their odd cell in the middle."""
    units = p.unit_nets()
    order = ["iref"] + [f"m{k}" for k in reversed(range(p.bits))]
    half = [net for net in order for _ in range(units[net] // 2)]
    mid = [net for net in order if units[net] % 2]
    seq = half + mid + half[::-1]
    assert len(seq) == p.rows * p.cols
    return seq


def code_bits(code: int, bits: int) -> list[int]:
    if not 0 <= code < 2 ** bits or int(code) != code:
        raise SorezoError(f"trim code {code} outside 0..{2 ** bits - 1}")
    return [(code >> k) & 1 for k in range(bits)]


def draw_layout(circuit: Circuit, gds_path, top: str, params: TrimDacParams):
    from .trim_layout import draw_trim_dac
    return draw_trim_dac(params, circuit, gds_path, top)
