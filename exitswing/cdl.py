"""The block-level netlist view (cells/<NAME>/<NAME>.cdl): the hand-written schematic with the
substrate brought out as the last port, so that a block ties it to its own substrate net.

A cell's ptap1 ties make its substrate a net of its own (sub!) in the kit's LVS; in a block that
net is the substrate of every cell around it, so the block-level netlist must expose it. A block
instantiates the cell as `X<name> <A> <VBN> <OUTP> <OUTN> <VDD> <VSS> <substrate> CMOS2CML_X1`,
the last net being the block's substrate (sub! where kit cells sit beside it).
"""
from __future__ import annotations

from pathlib import Path

SUBSTRATE = "sub!"
HEADER = "* {cell}: block-level netlist, written by exitswing.cdl from {schematic}; the substrate is the last port.\n"


def block_netlist(schematic: Path, cell: str) -> str:
    """The schematic's text with SUBSTRATE appended to `.SUBCKT cell`'s ports."""
    out, found = [], False
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            if SUBSTRATE in words[2:]:
                raise ValueError(f"{schematic}: {cell} already has a port {SUBSTRATE}")
            if not any(SUBSTRATE in l.split()[1:] for l in Path(schematic).read_text().splitlines()
                       if l and not l.startswith(("*", "."))):
                raise ValueError(f"{schematic}: no device of {cell} sits on {SUBSTRATE}")
            line = line + f" {SUBSTRATE}"
            found = True
        out.append(line)
    if not found:
        raise ValueError(f"{schematic}: no .SUBCKT {cell}")
    return HEADER.format(cell=cell, schematic=Path(schematic).name) + "\n".join(out) + "\n"


def write_block_netlist(schematic: Path, cell: str, out: Path) -> str:
    text = block_netlist(schematic, cell)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text
