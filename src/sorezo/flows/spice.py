"""ngspice runner for the kit: corners, temperature, fixed-seed Monte Carlo.

Decks report results with lines `SOREZO <name> <value>` (echo in .control);
`run_deck` returns them as a dict of floats.
"""
from __future__ import annotations

import os
import re
import threading
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import SorezoError
from ..kit import kit_dir, kit_env, require_tool

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
# MOS corner paired with the MIM corner that moves f0 the same way (slow <-> +10 % C).
CAP_FOR_MOS = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs", "sf": "cap_typ", "fs": "cap_typ"}
# MOS corner paired with the poly-resistor corner (rppd sheet 260 ohm/sq typ, 286 wcs, 234 bcs): slow MOS with the
# high resistance (lowest bandwidth, highest gain of an R-loaded stage), fast MOS with the low one (most noise)
RES_FOR_MOS = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs", "sf": "res_typ", "fs": "res_typ"}

_RESULT = re.compile(r"^SOREZO\s+(\S+)\s+(\S+)", re.M)


@dataclass(frozen=True)
class Corner:
    mos: str = "tt"
    temp_c: float = 27.0
    vdd_v: float = 1.2
    mismatch: bool = False
    seed: int | None = None  # Monte Carlo seed (with mismatch=True): fixed, so runs repeat

    def __post_init__(self):
        if self.mos not in MOS_CORNERS:
            raise SorezoError(f"unknown MOS corner {self.mos!r}; use one of {MOS_CORNERS}")
        if self.seed is not None and not self.mismatch:
            raise SorezoError("a Monte Carlo seed needs mismatch=True")

    @property
    def name(self) -> str:
        return self.mos + ("_mm" if self.mismatch else "") + (f"_s{self.seed}" if self.seed is not None else "")

    def control_lines(self) -> str:
        """First lines of a .control block: redraw the mismatch parameters from a fixed seed."""
        return f"setseed {self.seed}\nreset\n" if self.seed is not None else ""

    def lib_lines(self) -> str:
        mos = f"mos_{self.mos}" + ("_mismatch" if self.mismatch else "")
        cap = CAP_FOR_MOS[self.mos] + ("_mismatch" if self.mismatch else "")
        res = RES_FOR_MOS[self.mos] + ("_mismatch" if self.mismatch else "")
        return (f".lib cornerMOSlv.lib {mos}\n.lib cornerCAP.lib {cap}\n"
                f".lib cornerRES.lib {res}\n.temp {self.temp_c}\n")


def run_deck(deck: str, workdir: Path, name: str = "deck", timeout_s: float = 1800) -> dict[str, float]:
    """Run an ngspice deck in batch mode; return the SOREZO results. Raises on failure."""
    require_tool("ngspice")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    if not init.is_file():
        # copy under a unique name and rename: decks run in parallel threads share a workdir, and a
        # plain copy let one ngspice read a half-written .spiceinit (model library not found)
        tmp = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        shutil.copy(kit_dir() / "libs.tech/ngspice/.spiceinit", tmp)
        os.replace(tmp, init)
    cir = workdir / f"{name}.cir"
    cir.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", cir.name], cwd=workdir, env=kit_env(),
                          capture_output=True, text=True, timeout=timeout_s)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    res = {}
    for k, v in _RESULT.findall(log):
        try:
            res[k] = float(v)
        except ValueError:
            res[k] = float("nan")
    if proc.returncode != 0 or not res:
        tail = " | ".join(l for l in log.splitlines() if "rror" in l)[:300]
        raise SorezoError(f"ngspice failed on {cir} (rc={proc.returncode}): {tail or 'no SOREZO results'}")
    return res
