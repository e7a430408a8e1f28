"""GDS layer table for the layers sorezo draws in SG13G2.

Source: $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp (entries "<Name>.<purpose>").
Label layers: the kit LVS (libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs,
general_connections.lvs) reads net names from labels(8|10|30|50|67, 25) = MetalN.text and
connects them to MetalN; pins are MetalN.pin (datatype 2).
nSD (7/0) is listed for completeness but never drawn: the kit LVS excludes nSD-covered
MOS (mos_derivations.lvs mos_exclude); N+ is "Activ not pSD".
"""
from __future__ import annotations

import re
from pathlib import Path

# name -> (layer, datatype); name = "<lyp name>" for drawing, "<lyp name>.pin" / ".text" otherwise
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),        # Activ.drawing
    "GatPoly": (5, 0),      # GatPoly.drawing
    "Cont": (6, 0),         # Cont.drawing
    "nSD": (7, 0),          # nSD.drawing (not drawn)
    "Metal1": (8, 0),       # Metal1.drawing
    "pSD": (14, 0),         # pSD.drawing
    "Via1": (19, 0),        # Via1.drawing
    "Metal2": (10, 0),      # Metal2.drawing
    "Via2": (29, 0),        # Via2.drawing
    "Metal3": (30, 0),      # Metal3.drawing
    "NWell": (31, 0),       # NWell.drawing
    "Via3": (49, 0),        # Via3.drawing
    "Metal4": (50, 0),      # Metal4.drawing
    "Via4": (66, 0),        # Via4.drawing
    "Metal5": (67, 0),      # Metal5.drawing
    "MIM": (36, 0),         # MIM.drawing (cap_cmim dielectric; drawn only by layout/mim.py)
    "Vmim": (129, 0),       # Vmim.drawing (MIM top-plate via)
    "TopVia1": (125, 0),    # TopVia1.drawing
    "TopMetal1": (126, 0),  # TopMetal1.drawing
    "SalBlock": (28, 0),    # SalBlock.drawing (rppd body: no silicide; drawn only by layout/rppd.py)
    "EXTBlock": (111, 0),   # EXTBlock.drawing (rppd marker over body and heads)
    "PolyRes": (128, 0),    # PolyRes.drawing (rppd body; the kit LVS: polyres and EXTBlock and pSD and SalBlock)
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")  # VIAS[i] joins METALS[i] and METALS[i+1]


def lyp_path() -> Path:
    from . import kit_dir
    return kit_dir() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def check_against_lyp(path: Path | None = None) -> list[str]:
    """Re-read the kit .lyp; return a list of mismatches (empty = every entry confirmed)."""
    text = Path(path or lyp_path()).read_text()
    found: dict[str, tuple[int, int]] = {}
    for m in re.finditer(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text):
        found[m.group(1).strip()] = (int(m.group(2)), int(m.group(3)))
    bad = []
    for name, ld in LAYERS.items():
        key = name if "." in name else name + ".drawing"
        if found.get(key) != ld:
            bad.append(f"{name}: table {ld}, lyp {found.get(key)}")
    return bad
