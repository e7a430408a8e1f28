"""Design-rule values sorezo's layout uses (um). The only place rule numbers live.

Source: $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
(values read by ihp-sg13g2.drc / feol/*.drc / beol/*.drc / sg13g2_maximal.drc); the rule name
(as reported in the DRC results) is beside each value. `check_against_kit()` re-reads the json.
"""
from __future__ import annotations

import json
from pathlib import Path

GRID = 0.005  # grid; 3_1_offgrid.drc "OffGrid.*"

R: dict[str, float] = {
    # Activ -- feol/5_5_activ.drc
    "Act_a": 0.15,    # Act.a min Activ width
    "Act_b": 0.21,    # Act.b min Activ space
    # GatPoly -- feol/5_8_gatpoly.drc
    "Gat_a": 0.13,    # Gat.a min GatPoly width
    "Gat_b": 0.18,    # Gat.b min GatPoly space
    "Gat_c": 0.18,    # Gat.c min GatPoly extension over Activ (endcap)
    "Gat_d": 0.07,    # Gat.d min GatPoly space to Activ
    "Gat_e": 0.09,    # Gat.e min GatPoly area (um2)
    # pSD -- feol/5_10_psd.drc
    "pSD_a": 0.31,    # pSD.a min width
    "pSD_c": 0.18,    # pSD.c min pSD enclosure of P+Activ in NWell
    "pSD_c1": 0.03,   # pSD.c1 min pSD enclosure of P+Activ in PWell
    "pSD_d": 0.18,    # pSD.d min pSD space to unrelated N+Activ in PWell
    "pSD_d1": 0.03,   # pSD.d1 min pSD space to N+Activ in NWell
    "pSD_i": 0.30,    # pSD.i min pSD enclosure of PFET gate
    "pSD_j": 0.30,    # pSD.j min pSD space to NFET gate
    # Cont -- feol/5_14_cont.drc
    "Cnt_a": 0.16,    # Cnt.a Cont width (min = max)
    "Cnt_b": 0.18,    # Cnt.b min Cont space
    "Cnt_c": 0.07,    # Cnt.c min Activ enclosure of Cont
    "Cnt_d": 0.07,    # Cnt.d min GatPoly enclosure of Cont
    "Cnt_e": 0.14,    # Cnt.e min Cont on GatPoly space to Activ
    "Cnt_f": 0.11,    # Cnt.f min Cont on Activ space to GatPoly
    "Cnt_g2": 0.09,   # Cnt.g2 min pSD overlap of Cont on pSD-Activ
    # NWell -- feol/5_1_nwell.drc
    "NW_a": 0.62,     # NW.a min NWell width
    "NW_c": 0.31,     # NW.c min NWell enclosure of P+Activ
    "NW_d": 0.31,     # NW.d min NWell space to N+Activ
    "NW_e": 0.24,     # NW.e min NWell enclosure of NWell tie (N+Activ)
    "NW_f": 0.24,     # NW.f min NWell space to substrate tie (P+Activ)
    # Metal1 -- beol/5_16_metal1.drc
    "M1_a": 0.16,     # M1.a min width
    "M1_b": 0.18,     # M1.b min space
    "M1_c1": 0.05,    # M1.c1 min Metal1 endcap enclosure of Cont
    "M1_d": 0.09,     # M1.d min area (um2)
    "M1_e": 0.22,     # M1.e space if a line > 0.3 wide and run > 1.0
    # Metal2..5 -- beol/5_17_metaln.drc (Mn_*: M2.*..M5.*)
    "Mn_a": 0.20,     # M2.a..M5.a min width
    "Mn_b": 0.21,     # M2.b..M5.b min space
    "Mn_c": 0.005,    # M2.c..M5.c min enclosure of via below
    "Mn_d": 0.144,    # M2.d..M5.d min area (um2)
    "Mn_e": 0.24,     # M2.e..M5.e space if a line > 0.39 wide and run > 1.0
    # Via1 -- beol/5_19_via1.drc
    "V1_a": 0.19,     # V1.a Via1 width (min = max)
    "V1_b": 0.22,     # V1.b min Via1 space
    "V1_c": 0.01,     # V1.c min Metal1 enclosure of Via1
    "V1_c1": 0.05,    # V1.c1 min Metal1 endcap enclosure of Via1
    # Via2..4 -- beol/5_20_vian.drc (Vn_*: V2.*..V4.*)
    "Vn_a": 0.19,     # V2.a..V4.a via width (min = max)
    "Vn_b": 0.22,     # V2.b..V4.b min via space
    "Vn_c": 0.005,    # V2.c..V4.c min lower-metal enclosure
    "Vn_c1": 0.05,    # V2.c1..V4.c1 min lower-metal endcap enclosure
    "M2_c1": 0.05,    # M2.c1..M5.c1 (json Vn_c1 family) upper-metal endcap enclosure
    # MIM capacitor -- beol/6_11_mim.drc and sg13g2_maximal.drc (MIM.*), TopVia1 / TopMetal1 (TV1.*, TM1.*)
    "Mim_a": 1.14,    # MIM.a min MIM width
    "Mim_b": 0.60,    # MIM.b min MIM space
    "Mim_c": 0.60,    # MIM.c min Metal5 enclosure of MIM
    "Mim_d": 0.36,    # MIM.d min MIM enclosure of TopVia1 (Vmim)
    "Mim_e": 0.60,    # MIM.e min TopMetal1 space to MIM
    "Mim_f": 1.30,    # MIM.f min MIM area per device (um2)
    "Mim_g": 5625.0,  # MIM.g max MIM area per device (um2)
    "TV1_a": 0.42,    # TV1.a TopVia1 width (min = max); Vmim has the same size
    "TV1_b": 0.42,    # TV1.b min TopVia1 space
    "TV1_c": 0.10,    # TV1.c min Metal5 enclosure of TopVia1
    "TV1_d": 0.42,    # TV1.d min TopMetal1 enclosure of TopVia1
    "TM1_a": 1.64,    # TM1.a min TopMetal1 width
    "TM1_b": 1.64,    # TM1.b min TopMetal1 space
    # latch-up -- feol/7_2_latchup.drc
    "LU_a": 20.0,     # LU.a max space P+Activ in NWell to nSD-NWell tie
    "LU_b": 20.0,     # LU.b max space N+Activ in PWell to pSD-PWell tie
}

# Metal widths per metal name (M1 -> M1_a, others Mn_a)
def metal_min_width(metal: str) -> float:
    return R["M1_a"] if metal == "Metal1" else R["Mn_a"]


def metal_min_space(metal: str) -> float:
    return R["M1_b"] if metal == "Metal1" else R["Mn_b"]


def metal_min_area(metal: str) -> float:
    return R["M1_d"] if metal == "Metal1" else R["Mn_d"]


# json keys that differ from our names
_JSON_KEY = {"M2_c1": "Vn_c1"}


def json_path() -> Path:
    from . import kit_dir
    return kit_dir() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def check_against_kit(path: Path | None = None) -> list[str]:
    """Re-read the kit's rule json; return mismatches (empty = all confirmed)."""
    rules = json.loads(Path(path or json_path()).read_text())["drc_rules"]
    bad = []
    if abs(rules.get("grid", -1) - GRID) > 1e-9:
        bad.append(f"grid: {GRID} vs {rules.get('grid')}")
    for k, v in R.items():
        kv = rules.get(_JSON_KEY.get(k, k))
        if kv is None or abs(float(kv) - v) > 1e-9:
            bad.append(f"{k}: table {v}, kit {kv}")
    return bad
