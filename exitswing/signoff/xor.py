"""KLayout XOR of diffusion, poly and first metal against every cell of the kit's standard-cell GDS.

A cell of ours must not be a copy of a kit cell: if Activ, GatPoly and Metal1 of our flattened top
cell all XOR to nothing against a kit cell, that kit cell's name is returned. The kit GDS is read at
run time from the kit, never copied.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from exitswing import kit
from exitswing.layers import layer

COMPARED_LAYERS = ("Activ", "GatPoly", "Metal1")

# a copy may also be rotated or mirrored: compare in all eight orientations
_ORIENTATIONS = [getattr(kdb.Trans, name) for name in ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")]


def kit_stdcell_gds() -> Path:
    path = kit.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"
    if not path.is_file():
        raise kit.NoKitError(f"nokit: {path} is missing")
    return path


def _flat_regions(layout: kdb.Layout, cell: kdb.Cell, scale: float = 1.0) -> list[kdb.Region]:
    regions = []
    for name in COMPARED_LAYERS:
        gds_layer, datatype = layer(name)
        index = layout.find_layer(gds_layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        if scale != 1.0:
            region.transform(kdb.ICplxTrans(scale))
        regions.append(region.merged())
    return regions


def _at_origin(regions: list[kdb.Region]) -> list[kdb.Region]:
    """Moved so the bounding box of the compared layers (not of markers like NWell) starts at 0,0."""
    box = kdb.Box()
    for region in regions:
        box += region.bbox()
    if box.empty():
        return regions
    shift = kdb.Trans(-box.left, -box.bottom)
    return [region.transformed(shift) for region in regions]


def _equal(ours: list[kdb.Region], theirs: list[kdb.Region]) -> bool:
    return all(a.bbox() == b.bbox() and (a ^ b).is_empty() for a, b in zip(ours, theirs))


def equal_kit_cells(gds: Path, topcell: str) -> list[str]:
    """Names of the kit standard cells whose Activ, GatPoly and Metal1 equal those of our top cell."""
    kit_layout = kdb.Layout()
    kit_layout.read(str(kit_stdcell_gds()))
    our_layout = kdb.Layout()
    our_layout.read(str(gds))
    if not our_layout.has_cell(topcell):
        raise KeyError(f"{gds} has no cell {topcell}")
    # compare in the kit's database units
    ours = _flat_regions(our_layout, our_layout.cell(topcell), our_layout.dbu / kit_layout.dbu)
    if all(region.is_empty() for region in ours):
        return []
    our_orientations = [_at_origin([r.transformed(o) for r in ours]) for o in _ORIENTATIONS]
    equal = []
    for kit_cell in kit_layout.each_cell():
        theirs = _at_origin(_flat_regions(kit_layout, kit_cell))
        if any(_equal(candidate, theirs) for candidate in our_orientations):
            equal.append(kit_cell.name)
    return sorted(equal)
