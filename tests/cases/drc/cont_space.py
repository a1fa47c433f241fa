"""Cont space (Cnt.b): two contacts at the rule are clean, 5 nm closer fires Cnt.b.

The contacts sit on a GatPoly pad away from any Activ (no taps needed: LU.a/LU.b), enclosed by
GatPoly (Cnt.d) and by one Metal1 pad (Cnt.h, M1.c, M1.c1 taken on every side).
"""
import sys

import gdstk

from case_common import main, one_grid_um, rect
from exitswing.rules import rules

RULE = "Cnt.b"
VARIANTS = {"at_rule": set(), "under": {RULE}}


def draw(variant: str) -> gdstk.Cell:
    r = rules()
    cont_um = r["Cnt.a"]
    space_um = r[RULE] - (one_grid_um() if variant == "under" else 0.0)
    poly_enclosure_um = r["Cnt.d"]
    metal_enclosure_um = max(r["M1.c"], r["M1.c1"])
    cell = gdstk.Cell(f"CNT_B_{variant.upper()}")
    x_contacts = [0.0, cont_um + space_um]
    for x in x_contacts:
        rect(cell, "Cont", x, 0, x + cont_um, cont_um)
    right_um = x_contacts[-1] + cont_um
    rect(cell, "GatPoly", -poly_enclosure_um, -poly_enclosure_um,
         right_um + poly_enclosure_um, cont_um + poly_enclosure_um)
    rect(cell, "Metal1", -metal_enclosure_um, -metal_enclosure_um,
         right_um + metal_enclosure_um, cont_um + metal_enclosure_um)
    return cell


if __name__ == "__main__":
    main(sys.modules[__name__])
