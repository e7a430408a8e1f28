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

# One OpenMP thread per ngspice: the decks run as parallel processes, and ngspice's default of 2 threads with
# libgomp's spinning waits made two decks sharing two cores take 242 s instead of 1.6 s (a quantizer resolve
# deck, measured; the same with OMP_WAIT_POLICY=passive: 1.8 s). Appended to the kit's .spiceinit copy.
SPICEINIT_EXTRA = "set num_threads=1"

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


_KLU_OPT = re.compile(r"^(\.options?\b.*?)\s+klu\b(.*)$", re.M | re.I)
# With KLU the operating point may end in source stepping (no convergence in 30 min in CI on one extracted
# resonator; measured on 12 node orders of one Magic extraction: 1 went to source stepping with KLU, 0 of 24
# with the default sparse solver). KLU decks first run with source stepping replaced by the transient
# operating point (fails fast if it fails), then, if they fail, once more on the default solver.
OPTRAN_KLU = "optran 1 1 0 10n 2u 0"


def without_klu(deck: str) -> str:
    """The deck with the KLU solver option removed (the other options of that line kept)."""
    def sub(m):
        rest = (m.group(1) + m.group(2)).strip()
        return rest if rest.split()[1:] else "* (klu removed: default sparse solver)"
    return _KLU_OPT.sub(sub, deck)


def decks_as_run(deck: str) -> tuple[str, ...]:
    """The texts run_deck may leave in <name>.cir for `deck`: the deck itself, or for a KLU deck the first
    attempt (with OPTRAN_KLU) and the rerun on the default solver."""
    if _KLU_OPT.search(deck) and ".control" in deck:
        return deck.replace(".control", f".control\n{OPTRAN_KLU}", 1), without_klu(deck)
    return (deck,)


def run_deck(deck: str, workdir: Path, name: str = "deck", timeout_s: float = 1800) -> dict[str, float]:
    """Run an ngspice deck in batch mode; return the SOREZO results. Raises on failure.
    A deck with the KLU option that fails (or times out) is run once more on the default solver."""
    runs = decks_as_run(deck)
    if len(runs) == 2:
        try:
            return _run_once(runs[0], workdir, name, timeout_s)
        except SorezoError:   # keep the failed run's log beside; the rerun has the deck's own name
            log = Path(workdir) / f"{name}.log"
            if log.is_file():
                os.replace(log, Path(workdir) / f"{name}_klu_failed.log")
            return _run_once(runs[1], workdir, name, timeout_s)
    return _run_once(deck, workdir, name, timeout_s)


def _run_once(deck: str, workdir: Path, name: str, timeout_s: float) -> dict[str, float]:
    require_tool("ngspice")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    # (re)written where missing, or left by a run before SPICEINIT_EXTRA (build folders are kept between runs)
    if not init.is_file() or SPICEINIT_EXTRA not in init.read_text(errors="replace"):
        # copy under a unique name and rename: decks run in parallel threads share a workdir, and a
        # plain copy let one ngspice read a half-written .spiceinit (model library not found)
        tmp = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        shutil.copy(kit_dir() / "libs.tech/ngspice/.spiceinit", tmp)
        with open(tmp, "a") as f:
            f.write(f"\n{SPICEINIT_EXTRA}\n")
        os.replace(tmp, init)
    cir = workdir / f"{name}.cir"
    cir.write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", cir.name], cwd=workdir, env=kit_env(),
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SorezoError(f"ngspice timed out after {timeout_s:.0f} s on {cir}") from None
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
