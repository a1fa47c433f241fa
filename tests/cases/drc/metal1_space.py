"""Metal1 space (M1.b): two minimum-width lines at the rule are clean, 5 nm closer fires M1.b."""
import sys

import gdstk

from case_common import grid_ceil, main, one_grid_um, rect
from exitswing.rules import rules

RULE = "M1.b"
VARIANTS = {"at_rule": set(), "under": {RULE}}


def draw(variant: str) -> gdstk.Cell:
    r = rules()
    width_um = r["M1.a"]  # minimum width keeps the wide-metal spacing (M1.e) out of play
    space_um = r[RULE] - (one_grid_um() if variant == "under" else 0.0)
    length_um = grid_ceil(2 * r["M1.d"] / width_um)
    cell = gdstk.Cell(f"M1_B_{variant.upper()}")
    rect(cell, "Metal1", 0, 0, width_um, length_um)
    rect(cell, "Metal1", width_um + space_um, 0, 2 * width_um + space_um, length_um)
    return cell


if __name__ == "__main__":
    main(sys.modules[__name__])
