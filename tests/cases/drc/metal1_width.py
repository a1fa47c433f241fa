"""Metal1 width (M1.a): a line at the rule is clean, one grid step (5 nm) narrower fires M1.a."""
import sys

import gdstk

from case_common import grid_ceil, main, one_grid_um, rect
from exitswing.rules import rules

RULE = "M1.a"
VARIANTS = {"at_rule": set(), "under": {RULE}}


def draw(variant: str) -> gdstk.Cell:
    r = rules()
    width_um = r[RULE] - (one_grid_um() if variant == "under" else 0.0)
    length_um = grid_ceil(2 * r["M1.d"] / r[RULE])  # twice the minimum area: M1.d stays quiet
    cell = gdstk.Cell(f"M1_A_{variant.upper()}")
    rect(cell, "Metal1", 0, 0, width_um, length_um)
    return cell


if __name__ == "__main__":
    main(sys.modules[__name__])
