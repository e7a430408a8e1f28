"""SG13G2 kit access: paths, and (in layers.py / rules.py) the layer and rule tables."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from ..errors import SorezoError

PDK_NAME = "ihp-sg13g2"


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK_NAME / "libs.tech").is_dir():
        raise SorezoError(f"kit {PDK_NAME} not found under PDK_ROOT={root}")
    return root


def kit_dir() -> Path:
    return pdk_root() / PDK_NAME


def kit_env() -> dict[str, str]:
    """Environment for kit tools: PDK set explicitly (this machine's default PDK is another kit)."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK_NAME
    env.setdefault("OMP_WAIT_POLICY", "passive")   # no spinning OpenMP threads beside other processes
    return env


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SorezoError(f"tool {name!r} not found on PATH")
    return path
