"""Hand analysis of the gyrator-C resonator, eqs. (10)-(17) of the reference, with SG13G2 .op values.

Per half circuit. In our port both gyrator transconductors are NMOS differential pairs (topology
change 15 in PORTING.md): Gm1 (M1, gates on y, drains on x) and Gm2 (M2, gates on x, drains through the
cascode M3 on y). The paper's Cgs1 and Cgs2 become the total capacitances of the nodes: Cx on the
resonator node x (gate net of M2, where the NIC acts; NIC devices excluded: they are C_nic) and Cy on
the gyrator node y (drain net of M3). Each device adds, from .op, per terminal on the node:
gate cgg + cgsol + cgdol, drain cdd + cgdol + cjd, source css + cgsol + cjs (Miller effects neglected).
The losses are the output conductances on each node: g_x = the gds of every device with a drain or
source on x (a device between the two x nodes, the designed loss RQ, counts twice: for the differential
mode its far end moves the other way), g_y = the same on y with the cascode's output conductance
gds3 gds2 / gm3 for M3. The gyrator equations (x: Cx s x = -g_x x + gm1 y, y: Cy s y = -gm2 x - g_y y):
  w0 = sqrt(gm1 gm2 / (Cx Cy)) (14)   Rp = 1/g_x (10)   Cp = Cx (11)   Lp = Cy/(gm1 gm2) (12)
  Rs = g_y/(gm1 gm2) (13)   Q0 = w0 / (g_x/Cx + g_y/Cy) (15, 16)
  Qn = w0n / ((g_x - g_nic)/(Cx + Cnic) + g_y/Cy), w0n with Cx + Cnic (17)
g_loss = g_x + g_y (Cx + Cnic)/Cy is the whole loss referred to x; stability needs g_nic < g_loss
(`gnic_over_gloss`, the spec row). The literal eq. (17) ratio g_nic/g_m1 is reported too.
The NIC conductance per node: a cross-coupled pair of devices with gm_a, gm_b sharing a tail gives
2 gm_a gm_b / (gm_a + gm_b) per node (gm for a symmetric pair: -2/gm across the pair); pairs are
found as NIC devices sharing a source net. C_nic = the NIC devices' capacitance on node x.
"""
from __future__ import annotations

import math
from collections import defaultdict

from .netlist import Circuit


def node_capacitance(circuit: Circuit, devs: dict, net: str, exclude=(), only=None) -> float:
    """Capacitance hung on `net` by the MOS devices' terminals (F), from .op values."""
    c = 0.0
    for d in circuit.devices:
        if d.kind not in ("nmos", "pmos") or d.name in exclude or (only is not None and d.name not in only):
            continue
        v = devs[d.name]
        g = lambda k: v.get(k, 0.0)
        dr, gt, sr = d.nets[0], d.nets[1], d.nets[2]
        if gt == net:
            c += g("cgg") + g("cgsol") + g("cgdol")
        if dr == net and dr != sr:
            c += g("cdd") + g("cgdol") + g("cjd")
        if sr == net and dr != sr:
            c += g("css") + g("cgsol") + g("cjs")
    return c


def nic_conductance(circuit: Circuit, nic_names, devs: dict) -> tuple[float, float]:
    """g_nic per node [S] from .op values keyed by device name."""
    by_tail = defaultdict(list)
    for d in circuit.devices:
        if d.name in nic_names:
            by_tail[d.nets[2]].append(d.name)
    g = 0.0
    for names in by_tail.values():
        if len(names) != 2:
            # a tail shared by more than one pair: treat devices as equal halves
            gms = [devs[n]["gm"] for n in names]
            g += sum(gms) / 2
            continue
        ga, gb = devs[names[0]]["gm"], devs[names[1]]["gm"]
        g += 2 * ga * gb / (ga + gb)
    return g


def _sqrt(x: float) -> float:
    """sqrt that gives nan for a non-physical (negative) operating point, e.g. a latched NIC."""
    return math.sqrt(x) if x >= 0 else float("nan")


def _partner(net: str) -> str:
    """The other node of a differential pair of nets (outxp <-> outxn)."""
    return net[:-1] + {"p": "n", "n": "p"}.get(net[-1], net[-1])


def _node_loss(circuit: Circuit, devs: dict, net: str, exclude=(), cascodes: dict | None = None) -> float:
    """Output conductance hung on `net` (S): gds of every MOS (capacitors excluded) with a drain or source
    on it; a device from `net` to its partner net counts twice (differential mode); a cascode listed in
    `cascodes` (name -> the device below it) adds gds_c gds_below / gm_c instead of its own gds."""
    cascodes = cascodes or {}
    other = _partner(net)
    g = 0.0
    for d in circuit.devices:
        dr, sr = d.nets[0], d.nets[2]
        if d.kind not in ("nmos", "pmos") or d.name in exclude or dr == sr or net not in (dr, sr):
            continue
        v = devs[d.name]
        if d.name in cascodes:
            below = devs[cascodes[d.name]]
            g += v["gds"] * below["gds"] / max(v["gm"], 1e-12)
        else:
            g += v["gds"] * (2 if {dr, sr} == {net, other} else 1)
    return g


def analyse(circuit: Circuit, roles: dict[str, str], nic_names, devs: dict, node_extra_f: float = 0.0) -> dict[str, float]:
    """node_extra_f: capacitance the bench adds on each tank node (F): the outputs are the tank nodes."""
    m1, m2 = devs[roles["M1"]], devs[roles["M2"]]
    gm1, gm2 = m1["gm"], m2["gm"]
    by_name = {d.name: d for d in circuit.devices}
    node_x = by_name[roles["M2"]].nets[1]
    node_y = by_name[roles["M3"]].nets[0] if "M3" in roles else _partner(by_name[roles["M1"]].nets[1])
    cx = node_capacitance(circuit, devs, node_x, exclude=nic_names) + node_extra_f
    cy = node_capacitance(circuit, devs, node_y) + node_extra_f
    gnic = nic_conductance(circuit, nic_names, devs)
    cnic = node_capacitance(circuit, devs, node_x, only=nic_names)
    casc = {roles["M3"]: roles["M2"]} if "M3" in roles else {}
    gx = _node_loss(circuit, devs, node_x, exclude=nic_names)
    gy = _node_loss(circuit, devs, node_y, cascodes=casc)
    goc = devs[roles["M3"]]["gds"] * m2["gds"] / max(devs[roles["M3"]]["gm"], 1e-12) if "M3" in roles else m2["gds"]
    w0 = _sqrt(gm1 * gm2 / (cx * cy))
    w0n = _sqrt(gm1 * gm2 / ((cx + cnic) * cy))
    bw0 = gx / cx + gy / cy
    bwn = (gx - gnic) / (cx + cnic) + gy / cy
    gloss = gx + gy * (cx + cnic) / cy
    return {"gm1_s": gm1, "gm2_s": gm2, "cgs1_f": cx, "cgs2_f": cy, "go1_s": m1["gds"], "goc_s": goc,
            "gx_s": gx, "gy_s": gy,
            "gnic_s": gnic, "cnic_f": cnic, "gnic_over_gm1": gnic / gm1,
            "gloss_s": gloss, "gnic_over_gloss": gnic / gloss,
            "qn_eq17_loss": w0n / bwn if bwn > 0 else float("inf"),
            "rp_ohm": 1 / gx if gx > 0 else float("inf"), "cp_f": cx, "lp_h": cy / (gm1 * gm2),
            "rs_ohm": gy / (gm1 * gm2),
            "f0_eq14_hz": w0 / (2 * math.pi), "f0_with_cnic_hz": w0n / (2 * math.pi),
            "q0_eq15": w0 / bw0 if bw0 > 0 else float("inf"),
            "qn_eq17": w0n / bwn if bwn > 0 else float("inf")}


UNITS = {"gm1_s": ("gm1", 1e3, "mS"), "gm2_s": ("gm2", 1e3, "mS"), "cgs1_f": ("Cx (Cgs1)", 1e15, "fF"),
         "cgs2_f": ("Cy (Cgs2)", 1e15, "fF"), "go1_s": ("gds of M1", 1e6, "uS"), "goc_s": ("cascode output g (M3)", 1e6, "uS"),
         "gx_s": ("g_x (loss on x)", 1e6, "uS"), "gy_s": ("g_y (loss on y)", 1e6, "uS"),
         "gnic_s": ("g_nic", 1e3, "mS"), "cnic_f": ("C_nic", 1e15, "fF"), "gnic_over_gm1": ("g_nic/g_m1 (literal eq. 17)", 1, ""),
         "gloss_s": ("g_loss referred to x", 1e3, "mS"), "gnic_over_gloss": ("g_nic/g_loss", 1, ""),
         "rp_ohm": ("Rp (10)", 1e-3, "kohm"), "cp_f": ("Cp (11)", 1e15, "fF"), "lp_h": ("Lp (12)", 1e9, "nH"),
         "rs_ohm": ("Rs (13)", 1, "ohm"), "f0_eq14_hz": ("f0 (14)", 1e-6, "MHz"),
         "f0_with_cnic_hz": ("f0 with C_nic", 1e-6, "MHz"), "q0_eq15": ("Q0 (15)", 1, ""),
         "qn_eq17": ("Qn (17)", 1, ""), "qn_eq17_loss": ("Qn (17), same", 1, "")}


def table_markdown(per_corner: dict[str, dict[str, float]]) -> str:
    corners = list(per_corner)
    out = ["| quantity | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for key, (label, scale, unit) in UNITS.items():
        out.append(f"| {label} | {unit} | " + " | ".join(f"{per_corner[c][key] * scale:.4g}" for c in corners) + " |")
    return "\n".join(out) + "\n"
