"""Trim DAC parameter set `trim_fs` (circuit: cells/trim_idac.py; sizing: docs/trim/datasheet.md).

Feedback-DAC full scale through its ib_fs pin: codes 161..166 of 8 bits x 0.15 uA (about 25 uA) trim
I_fs to 200 uA at tt/ss/ff; 0.15 uA is 0.6 % of full scale, inside the 1 % window.
"""
from __future__ import annotations

from dataclasses import dataclass

from .trim_idac import TrimDacParams
from .trim_idac import build_circuit as _build
from .trim_idac import draw_layout  # noqa: F401  (the cell's own layout, flow.generate)


@dataclass(frozen=True)
class Params(TrimDacParams):
    bits: int = 8
    lsb_ua: float = 0.15
    ref_units: int = 8
    unit_w_um: float = 0.3
    unit_l_um: float = 10.0       # 0.075 uA per finger: the f0 DAC's current density
    rows: int = 88
    sw_units_per_finger: int = 32
    vout_min_v: float = 0.25      # ib_fs pin measured at 0.35 V (ff) .. 0.45 V (ss) at the calibrated codes
    vout_max_v: float = 0.8
    name: str = "trim_fs"


def build_circuit(p: Params):
    return _build(p)
