"""The library's cells as the tree holds them: their folders, their own spec (cells/<NAME>/spec.toml)
and the facts read from it. Every module that needs a cell's facts reads them here."""
from __future__ import annotations

import tomllib
from pathlib import Path

from . import CELLS_DIR


def cell_names() -> list[str]:
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / "layout.py").is_file())


def cell_dir(cell: str) -> Path:
    return CELLS_DIR / cell


def cell_spec(cell: str) -> dict:
    with open(cell_dir(cell) / "spec.toml", "rb") as f:
        return tomllib.load(f)


def probe_nets(cell: str) -> tuple[str, ...]:
    """Internal nets the cell names by a label for the benches to probe (its spec's [probes])."""
    return tuple(n for nets in cell_spec(cell).get("probes", {}).values() for n in nets)


def cell_kind(cell: str) -> str:
    """What the cell converts ([cell] kind in its spec): "cmos_to_cml" (the default) or "cml_to_cmos"."""
    return cell_spec(cell)["cell"].get("kind", "cmos_to_cml")


def schematic(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.spice"


def block_netlist_path(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.cdl"


def declared_ports(cell: str) -> list[str]:
    """The cell's pins in their declared order: the [pins] table of cells/<NAME>/spec.toml (TOML keeps
    document order). A block instantiates the cell by this order, the substrate after it
    (exitswing.cdl); it is kept apart from the schematic so that the schematic's .SUBCKT line can be
    checked against it."""
    pins = list(cell_spec(cell).get("pins", {}))
    if not pins:
        raise ValueError(f"{cell_dir(cell) / 'spec.toml'} has no [pins]")
    return pins
