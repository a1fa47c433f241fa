"""GatPoly width (Gat.a): a field-poly line at the rule is clean, 5 nm narrower fires Gat.a."""
import sys

import gdstk

from case_common import grid_ceil, main, one_grid_um, rect
from exitswing.rules import rules

RULE = "Gat.a"
VARIANTS = {"at_rule": set(), "under": {RULE}}


def draw(variant: str) -> gdstk.Cell:
    r = rules()
    width_um = r[RULE] - (one_grid_um() if variant == "under" else 0.0)
    length_um = grid_ceil(2 * r["Gat.e"] / r[RULE])  # twice the minimum area: Gat.e stays quiet
    cell = gdstk.Cell(f"GAT_A_{variant.upper()}")
    rect(cell, "GatPoly", 0, 0, width_um, length_um)
    return cell


if __name__ == "__main__":
    main(sys.modules[__name__])
