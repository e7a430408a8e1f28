"""Trim DAC parameter set `trim_q` (circuit: cells/trim_idac.py; sizing: docs/trim/datasheet.md).

Range and LSB from the measured ib_q needs (docs/trim/datasheet.md "Needs"): schematic 1.5..6 uA,
extracted 12..30 uA over the calibration corners; the LSB from the measured Q sensitivity (the step in
1/Q per code must stay well inside the window 1/60..1/30 around the 1/40 target).
"""
from __future__ import annotations

from dataclasses import dataclass

from .trim_idac import TrimDacParams
from .trim_idac import build_circuit as _build
from .trim_idac import draw_layout  # noqa: F401  (the cell's own layout, flow.generate)


@dataclass(frozen=True)
class Params(TrimDacParams):
    bits: int = 9
    lsb_ua: float = 0.1
    ref_units: int = 8
    unit_w_um: float = 0.3
    unit_l_um: float = 6.0        # 0.05 uA per finger: moderate inversion (gm/Id about 14)
    rows: int = 104
    sw_units_per_finger: int = 64
    vout_min_v: float = 0.2       # the ib_q pin sits at 0.2..0.45 V at the calibrated codes
    vout_max_v: float = 0.8
    name: str = "trim_q"


def build_circuit(p: Params):
    return _build(p)
