"""Shared by the DRC case generators in this folder: grid steps, rectangles on kit layers, writing.

Each generator defines RULE, VARIANTS (variant name -> the set of rules it must fire, empty = clean)
and draw(variant) -> gdstk.Cell. Run one as a script to write its variants: `python3 metal1_width.py OUT_DIR`.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path
from types import ModuleType

import gdstk

from exitswing.layers import layer
from exitswing.rules import rules


def one_grid_um() -> float:
    """The smallest drawable step (the deck's grid, 5 nm): 'under the rule' is one step under."""
    return rules().grid


def grid_ceil(value_um: float) -> float:
    grid_um = rules().grid
    return math.ceil(round(value_um / grid_um, 6)) * grid_um


def rect(cell: gdstk.Cell, layer_name: str, x0: float, y0: float, x1: float, y1: float) -> None:
    gds_layer, datatype = layer(layer_name)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=gds_layer, datatype=datatype))


def write_variants(case: ModuleType, out_dir: Path) -> list[Path]:
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for variant in case.VARIANTS:
        cell = case.draw(variant)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = out_dir / f"{cell.name}.gds"
        library.write_gds(path)
        written.append(path)
    return written


def main(case: ModuleType) -> None:
    for path in write_variants(case, Path(sys.argv[1] if len(sys.argv) > 1 else ".")):
        print(path)


def place_all(cases: list[ModuleType], top_name: str, gap_um: float,
              only_variant: str | None = None) -> tuple[gdstk.Library, dict[tuple[str, str], tuple]]:
    """Every variant (or only_variant) of every case in one flat top cell, side by side gap_um apart,
    so one DRC run checks them all. Returns the library and each (RULE, variant)'s box in the top."""
    top = gdstk.Cell(top_name)
    regions = {}
    x_um = 0.0
    for case in cases:
        for variant in case.VARIANTS:
            if only_variant is not None and variant != only_variant:
                continue
            cell = case.draw(variant)
            (x0, y0), (x1, y1) = cell.bounding_box()
            offset = (x_um - x0, -y0)
            top.add(gdstk.Reference(cell, offset))
            regions[(case.RULE, variant)] = (x_um, 0.0, x_um + x1 - x0, y1 - y0)
            x_um = grid_ceil(x_um + (x1 - x0) + gap_um)
    top.flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    return library, regions
