"""Trim DAC parameter set `trim_f0` (circuit: cells/trim_idac.py; sizing: docs/trim/datasheet.md).

Range and LSB from the measured ib_f0 needs of the resonator (fifth session, PORTING.md item 16: shorter
tails, the layout with split tails and two-via stacks, less node capacitance): ideal-bias trim, short form,
schematic benches (with the layout estimate on the tank nodes) 39.8-44.1 uA, extracted 41.1-44.5 uA at
tt/ss/ff; the trim must also cover sf/fs, -20..85 C and mismatch (f0 spread about +-30 % at a fixed bias,
f0 ~ ib^0.6). 9 bits x 0.15 uA = 0..76.65 uA (the same array and unit geometry as before, 0.075 uA per
finger); 0.15 uA is 0.34 % of the need (about 0.25 % of f0), so a code always lands within the 1 % window.
Half the range (38.25 uA) is below the extracted need at every corner: the planted fault
(tests/test_trim.py) relies on it.
"""
from __future__ import annotations

from dataclasses import dataclass

from .trim_idac import TrimDacParams
from .trim_idac import build_circuit as _build
from .trim_idac import draw_layout  # noqa: F401  (the cell's own layout, flow.generate)


@dataclass(frozen=True)
class Params(TrimDacParams):
    bits: int = 9
    lsb_ua: float = 0.15
    ref_units: int = 8
    unit_w_um: float = 0.3
    unit_l_um: float = 6.0        # 0.075 uA per finger (LSB over the 2 fingers of a unit)
    rows: int = 104
    sw_units_per_finger: int = 32
    vout_min_v: float = 0.3       # the ib_f0 pin (NMOS diode NB0) sits at about 0.4 V at the calibrated codes
    vout_max_v: float = 0.8
    name: str = "trim_f0"


def build_circuit(p: Params):
    return _build(p)
