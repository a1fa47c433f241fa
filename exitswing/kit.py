"""Where the installed IHP SG13G2 kit lives. Every path into the kit goes through here.

A missing or unknown kit is an error that says `nokit` and names the PDK_ROOT given, never a
silent default. The kit's name is written here once (KIT_NAME); every tool the project runs gets
PDK from tool_env(), whatever PDK the caller's environment holds.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class NoKitError(RuntimeError):
    """Raised when PDK_ROOT does not hold the SG13G2 kit (message starts with 'nokit:' and names
    the PDK_ROOT given)."""


# A file every install of the kit has, and the first one the project reads (the rule table).
_KIT_MARKER = Path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NoKitError(f"nokit: PDK_ROOT is not set; point it at the folder holding {KIT_NAME}")
    root = Path(pdk_root) / KIT_NAME
    if not (root / _KIT_MARKER).is_file():
        raise NoKitError(f"nokit: PDK_ROOT={pdk_root} holds no {KIT_NAME} kit "
                         f"(no {KIT_NAME}/{_KIT_MARKER} under it)")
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
    """Environment for every tool the project runs: PDK names this kit whatever the caller's PDK
    is (this machine's default names another installed kit), PDK_ROOT the one checked here."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_root().parent)
    env["PDK"] = KIT_NAME
    env.setdefault("OMP_NUM_THREADS", "1")
    return env
