"""Trim DAC parameter set `trim_f0` (circuit: cells/trim_idac.py; sizing: docs/trim/datasheet.md).

Range and LSB from the measured ib_f0 needs of the resonator (ideal-bias trim, docs/trim/datasheet.md
"Needs"): schematic about 40..55 uA, extracted about 60..90 uA over tt/ss/ff/sf/fs and -20..85 C. 9 bits
x 0.25 uA = 0..127.75 uA covers both views with margin; 0.25 uA is 0.6 % of the smallest need
(0.45 % of f0 with f0 ~ ib^0.75), so a code always lands within the 1 % window.
"""
from __future__ import annotations

from dataclasses import dataclass

from .trim_idac import TrimDacParams
from .trim_idac import build_circuit as _build
from .trim_idac import draw_layout  # noqa: F401  (the cell's own layout, flow.generate)


@dataclass(frozen=True)
class Params(TrimDacParams):
    bits: int = 9
    lsb_ua: float = 0.25
    ref_units: int = 8
    unit_w_um: float = 0.3
    unit_l_um: float = 6.0        # 0.125 uA per finger: |Vgs| - Vth about 0.2 V (gm/Id 8.6)
    rows: int = 104
    sw_units_per_finger: int = 32
    vout_min_v: float = 0.3       # the ib_f0 pin sits at 0.47..0.6 V at the calibrated codes
    vout_max_v: float = 0.8
    name: str = "trim_f0"


def build_circuit(p: Params):
    return _build(p)
