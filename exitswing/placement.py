"""Copies of a cell placed as a block places them: the abutments its LEF's SYMMETRY X Y allows
(ABUTMENTS, signed off by the build's DRC and LVS), any orientation at any site offset (place), and
the cell instantiated by position in its declared pin order (positional_wrapper, the LVS gate's
check of the schematic's port order)."""
from __future__ import annotations

import math
from pathlib import Path

import gdstk

from .cdl import SUBSTRATE, write_block_netlist
from .cellinfo import declared_ports
from .template import HEIGHT_UM, SITE_UM


# Every placement the LEF's SYMMETRY X Y lets a block make against another copy: side by side
# (R0|R0, MY|R0 left edge to left edge, R0|MY right edge to right edge) and stacked (MX above
# sharing VDD, MX below sharing VSS), and stacked with the upper copy's left end one site over the
# lower copy's right end (issue 28: edge shapes that were not full-width bands met there over a
# neck). name -> ([(orientation, column, row[, sites])], nets the copies share: rails and the VBN
# track run edge to edge, so side by side they join). A copy's left end sits at column x the
# cell's width + sites x SITE_UM, its bottom at row x HEIGHT_UM (place). tests/test_abut_stagger.py
# tries every other kind of site offset, the two cells mixed, and proves the rest geometrically.
ABUTMENTS = {
    "R0_R0": ([("R0", 0, 0), ("R0", 1, 0)], ("VDD", "VSS", "VBN")),
    "MY_R0": ([("MY", 0, 0), ("R0", 1, 0)], ("VDD", "VSS", "VBN")),
    "R0_MY": ([("R0", 0, 0), ("MY", 1, 0)], ("VDD", "VSS", "VBN")),
    "R0_MXabove": ([("R0", 0, 0), ("MX", 0, 1)], ("VDD",)),
    "MXbelow_R0": ([("MX", 0, -1), ("R0", 0, 0)], ("VSS",)),
    "R0_MXabove_stagger": ([("R0", 0, 0), ("MX", 1, 1, -1)], ("VDD",)),
    "MXbelow_R0_stagger": ([("MX", 0, 0), ("R0", 1, 1, -1)], ("VSS",)),
}
LABEL_DATATYPE = 25
# Every placement is also LVS-checked: stacked with VDD shared (MX above) each copy's NWell stops
# half its spacing under the top edge, so the two wells stay apart and each keeps its own ntap1.
LVS_ABUTMENTS = tuple(ABUTMENTS)


def cell_width(unit: gdstk.Cell) -> float:
    """A cell's width (um): its boundary starts at the origin (the template)."""
    (_, _), (x1, _) = unit.bounding_box()
    return round(x1, 4)


def place(unit: gdstk.Cell, orientation: str, x0_um: float, row: int) -> gdstk.Reference:
    """A copy of `unit` in `orientation` (R0, MY, MX or R180: what the LEF's SYMMETRY X Y allows)
    with its left end at x0_um and its bottom at row x HEIGHT_UM."""
    x0, w, h = round(x0_um, 4), cell_width(unit), HEIGHT_UM
    if orientation == "R0":
        return gdstk.Reference(unit, origin=(x0, row * h))
    if orientation == "MY":        # mirrored left-right: x -> -x, placed back into its span
        return gdstk.Reference(unit, origin=(x0 + w, row * h), rotation=math.pi, x_reflection=True)
    if orientation == "MX":        # mirrored top-bottom: y -> -y, placed back into its row
        return gdstk.Reference(unit, origin=(x0, (row + 1) * h), x_reflection=True)
    if orientation == "R180":      # both
        return gdstk.Reference(unit, origin=(x0 + w, (row + 1) * h), rotation=math.pi)
    raise ValueError(f"orientation {orientation!r}: SYMMETRY X Y allows R0, MY, MX and R180")


def placed_copies(gds: Path, cell: str, top_name: str, placements, shared, ports: list[str],
                  block_cdl: Path, out_dir: Path) -> tuple[Path, str, Path]:
    """A GDS whose top cell `top_name` places copies of the cell ([(orientation, column, row[, sites])],
    as ABUTMENTS), each
    copy's pin labels repeated at the top (nets in `shared` once, the others numbered by copy), and
    its schematic: the block-level netlist and a top subcircuit that instantiates every copy by
    position, `ports` in that order, the copies on one substrate. A block-level netlist whose
    .SUBCKT holds other ports, or a port without a pin label in the cell, is a ValueError: no
    instance by position can be written. Returns (GDS, top cell, schematic)."""
    from .sim.netlist import subckt_ports
    block_text = Path(block_cdl).read_text()
    listed = subckt_ports(block_text, cell)
    if sorted(listed) != sorted(ports):
        raise ValueError(f"{block_cdl}: .SUBCKT {cell} lists {listed}; an instance by position needs {ports}")
    lib = gdstk.read_gds(gds)
    unit = next(c for c in lib.cells if c.name == cell)
    pins = {lab.text: lab for lab in unit.labels if lab.texttype == LABEL_DATATYPE and lab.text in ports}
    unlabelled = [p for p in ports if p not in pins and p != SUBSTRATE]
    if unlabelled:
        raise ValueError(f"{gds}: {cell} has no pin label for {unlabelled}")
    w = cell_width(unit)
    top = gdstk.Cell(top_name)
    instances = []
    for i, (orient, col, row, *sites) in enumerate(placements):
        ref = place(unit, orient, col * w + sum(sites) * SITE_UM, row)
        top.add(ref)
        nets = {}
        for net, lab in pins.items():
            nets[net] = net if net in shared else f"{net}{i + 1}"
            if net in shared and i > 0:
                continue
            px, py = _transform(ref, lab.origin)
            top.add(gdstk.Label(nets[net], (px, py), layer=lab.layer, texttype=lab.texttype))
        instances.append(nets)
    lib.add(top)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{top.name}.gds"
    lib.write_gds(path)
    top_ports = sorted({n for nets in instances for n in nets.values()})
    lines = [block_text, f".SUBCKT {top.name} " + " ".join(top_ports)]
    for i, nets in enumerate(instances):
        lines.append(f"X{i + 1} " + " ".join(nets.get(p, "substrate") for p in ports) + f" {cell}")
    lines.append(f".ENDS {top.name}\n")
    sch = out_dir / f"{top.name}.spice"
    sch.write_text("\n".join(lines))
    return path, top.name, sch


def abutment_arrays(gds: Path, cell: str, out_dir: Path, block_cdl: Path) -> dict[str, tuple[Path, str, Path]]:
    """One GDS per ABUTMENTS placement (placed_copies): the cell's copies on shared rails, instantiated
    by the declared port order. name -> (GDS, top cell, schematic)."""
    ports = declared_ports(cell) + [SUBSTRATE]
    return {name: placed_copies(gds, cell, f"{cell}_{name}", placements, shared, ports, block_cdl, out_dir / name)
            for name, (placements, shared) in ABUTMENTS.items()}


# The top cell of positional_wrapper: <cell>_BYPOS.
BY_POSITION_SUFFIX = "_BYPOS"


def positional_wrapper(gds: Path, cell: str, sch: Path, out_dir: Path) -> tuple[Path, str, Path]:
    """The cell placed once under a top cell <cell>_BYPOS that labels each declared pin where the
    cell's own label is, and its schematic: the block-level netlist of `sch` and the top instantiating
    the cell by position in the declared order (declared_ports), the substrate last, as a block does.
    The cell's own LVS pairs the top cell's pins by name and never reads the order of sch's .SUBCKT
    line; here a line in another order connects other nets than the layout's labels, and the kit's
    LVS reports it. ValueError when sch has no .SUBCKT of the cell or other ports than declared."""
    cdl = out_dir / f"{cell}.cdl"
    write_block_netlist(sch, cell, cdl)
    ports = declared_ports(cell) + [SUBSTRATE]
    return placed_copies(gds, cell, cell + BY_POSITION_SUFFIX, [("R0", 0, 0)], tuple(ports), ports, cdl, out_dir)


def _transform(ref: gdstk.Reference, point: tuple[float, float]) -> tuple[float, float]:
    """A point of the referenced cell in the parent's coordinates (reflection, rotation, origin)."""
    x, y = point
    if ref.x_reflection:
        y = -y
    c, s = round(math.cos(ref.rotation)), round(math.sin(ref.rotation))    # quarter turns only
    return (round(ref.origin[0] + c * x - s * y, 4), round(ref.origin[1] + s * x + c * y, 4))
