"""Device-level circuit description shared by schematic, LVS netlist and layout.

A cell builds one `Circuit`; the simulation netlist (X instances of the kit's
PSP subcircuits), the LVS netlist (M devices with total W) and the layout are
all written from it, so LVS holds by construction.
"""
from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SorezoError

# Kit device model names (ihp-sg13g2 libs.tech/ngspice/models/sg13g2_moslv_mod.lib)
MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim", "rppd": "rppd"}


@dataclass(frozen=True)
class Device:
    """One kit device.

    MOS: terminals (d, g, s, b); w_um is the width of ONE finger, nf fingers,
    m parallel copies; total width = w_um * nf * m.
    cmim: terminals (plus, minus); w_um x l_um plate.
    rppd: terminals (plus, minus, bulk); w_um, l_um body.
    `group` and `role` guide the layout (matched groups are interdigitated).
    """

    name: str
    kind: str
    nets: tuple[str, ...]
    w_um: float
    l_um: float
    nf: int = 1
    m: int = 1
    group: str = ""

    def __post_init__(self):
        if self.kind not in MODEL:
            raise SorezoError(f"device {self.name}: unknown kind {self.kind!r}")
        need = {"nmos": 4, "pmos": 4, "cmim": 2, "rppd": 3}[self.kind]
        if len(self.nets) != need:
            raise SorezoError(f"device {self.name}: {self.kind} needs {need} nets, got {len(self.nets)}")
        if self.kind in ("nmos", "pmos"):
            if not 0.13 <= self.l_um <= 10:
                raise SorezoError(f"device {self.name}: L={self.l_um} um outside 0.13..10 um")
            if not 0.15 <= self.w_um <= 100:
                raise SorezoError(f"device {self.name}: finger W={self.w_um} um outside 0.15..100 um")
        if self.nf < 1 or self.m < 1:
            raise SorezoError(f"device {self.name}: nf and m must be >= 1")

    @property
    def w_total_um(self) -> float:
        return self.w_um * self.nf * self.m


@dataclass(frozen=True)
class Circuit:
    name: str
    pins: tuple[str, ...]
    devices: tuple[Device, ...]
    subckts: tuple["Circuit", ...] = field(default=())

    def __post_init__(self):
        names = [d.name for d in self.devices]
        if len(set(names)) != len(names):
            raise SorezoError(f"circuit {self.name}: duplicate device names")
        used = {n for d in self.devices for n in d.nets}
        missing = [p for p in self.pins if p not in used]
        if missing:
            raise SorezoError(f"circuit {self.name}: pins not connected to any device: {missing}")

    def nets(self) -> set[str]:
        return {n for d in self.devices for n in d.nets}


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def sim_netlist(c: Circuit) -> str:
    """ngspice subcircuit with X instances of the kit's PSP subcircuits."""
    out = [f"* {c.name}: simulation netlist written by sorezo", f".subckt {c.name} {' '.join(c.pins)}"]
    for d in c.devices:
        if d.kind in ("nmos", "pmos"):
            out.append(f"X{d.name} {' '.join(d.nets)} {MODEL[d.kind]} w={_fmt(d.w_um * d.nf)}u "
                       f"l={_fmt(d.l_um)}u ng={d.nf} m={d.m}")
        elif d.kind == "cmim":
            out.append(f"X{d.name} {' '.join(d.nets)} cap_cmim w={_fmt(d.w_um)}u l={_fmt(d.l_um)}u m={d.m}")
        else:
            out.append(f"X{d.name} {' '.join(d.nets)} rppd w={_fmt(d.w_um)}u l={_fmt(d.l_um)}u m={d.m}")
    out.append(f".ends {c.name}")
    return "\n".join(out) + "\n"


def lvs_netlist(c: Circuit) -> str:
    """CDL-style netlist for the kit's KLayout LVS: M devices with total W."""
    out = [f"* {c.name}: LVS netlist written by sorezo", f".SUBCKT {c.name} {' '.join(c.pins)}"]
    for d in c.devices:
        if d.kind in ("nmos", "pmos"):
            out.append(f"M{d.name} {' '.join(d.nets)} {MODEL[d.kind]} W={_fmt(d.w_total_um)}u L={_fmt(d.l_um)}u")
        elif d.kind == "cmim":
            for i in range(d.m):
                out.append(f"C{d.name}_{i} {' '.join(d.nets)} cap_cmim w={_fmt(d.w_um)}u l={_fmt(d.l_um)}u")
        else:
            out.append(f"R{d.name} {' '.join(d.nets)} rppd w={_fmt(d.w_um)}u l={_fmt(d.l_um)}u")
    out.append(f".ENDS {c.name}")
    return "\n".join(out) + "\n"


def write_atomic(path: Path, text: str | bytes) -> None:
    """Write via a temp file and rename, so a failure never leaves a half-written view."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix="." + path.name)
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(text.encode() if isinstance(text, str) else text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
