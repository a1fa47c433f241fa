"""Where the installed IHP SG13G2 kit lives. Every path into the kit goes through here.

A missing or unknown kit is an error that says `nokit`, never a silent default.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class NoKitError(RuntimeError):
    """Raised when PDK_ROOT does not hold the SG13G2 kit (message starts with 'nokit:')."""


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NoKitError("nokit: PDK_ROOT is not set; point it at the folder holding ihp-sg13g2")
    root = Path(pdk_root) / KIT_NAME
    marker = root / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not marker.is_file():
        raise NoKitError(f"nokit: {root} is not an {KIT_NAME} kit (no {marker.name} under it)")
    return root


def drc_dir() -> Path:
    return kit_root() / "libs.tech" / "klayout" / "tech" / "drc"


def lvs_dir() -> Path:
    return kit_root() / "libs.tech" / "klayout" / "tech" / "lvs"


def ngspice_dir() -> Path:
    return kit_root() / "libs.tech" / "ngspice"


def stdcell_dir() -> Path:
    return kit_root() / "libs.ref" / "sg13g2_stdcell"


def klayout_python() -> str:
    """The Python that has the klayout module, which the kit's run_drc.py / run_lvs.py need."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def tool_env() -> dict[str, str]:
    """Environment for kit tools: PDK names this kit (the machine default may be another kit)."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_root().parent)
    env["PDK"] = KIT_NAME
    env.setdefault("OMP_NUM_THREADS", "1")
    return env
