"""Cont size (Cnt.a, a minimum and a maximum): a contact at the size is clean; 5 nm smaller and
5 nm larger both fire Cnt.a. Contact on a GatPoly pad with a Metal1 pad, as in cont_space.py.
The deck takes a Cont wider than Cnt.a as a contact bar, so the larger one also fires the bar's
width (CntB.a, exactly 0.16) and length (CntB.a1) rules."""
import sys

import gdstk

from case_common import grid_ceil, main, one_grid_um, rect
from exitswing.rules import rules

RULE = "Cnt.a"
VARIANTS = {"at_rule": set(), "under": {RULE}, "over": {RULE, "CntB.a", "CntB.a1"}}


def draw(variant: str) -> gdstk.Cell:
    r = rules()
    step_um = {"at_rule": 0.0, "under": -one_grid_um(), "over": one_grid_um()}[variant]
    cont_um = r[RULE] + step_um
    poly_enclosure_um = r["Cnt.d"]
    metal_enclosure_um = max(r["M1.c"], r["M1.c1"])
    cell = gdstk.Cell(f"CNT_A_{variant.upper()}")
    rect(cell, "Cont", 0, 0, cont_um, cont_um)
    # square pads of at least twice the minimum area: Gat.e and M1.d stay quiet for every size
    poly_side_um = max(cont_um + 2 * poly_enclosure_um, grid_ceil((2 * r["Gat.e"]) ** 0.5))
    rect(cell, "GatPoly", -poly_enclosure_um, -poly_enclosure_um,
         poly_side_um - poly_enclosure_um, poly_side_um - poly_enclosure_um)
    metal_side_um = max(cont_um + 2 * metal_enclosure_um, grid_ceil((2 * r["M1.d"]) ** 0.5))
    rect(cell, "Metal1", -metal_enclosure_um, -metal_enclosure_um,
         metal_side_um - metal_enclosure_um, metal_side_um - metal_enclosure_um)
    return cell


if __name__ == "__main__":
    main(sys.modules[__name__])
