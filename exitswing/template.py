"""The fixed Exit-Swing cell template (mission.md, checked by tests/test_template.py).

- height 7.56 um = 18 tracks of 0.42 um; site 0.48 um (the kit's Metal1/Metal3 and Metal2 pitches)
- VDD and VSS on Metal1 at the outer edges, width from the rule table (see rail_width_um)
- tail bias VBN on its own Metal3 track at mid-height, never on the shared rails
- true/complement pins on adjacent Metal2 tracks
- ptap1 and ntap1 in every cell, visible to LVS
- delivered as LEF blocks (CLASS BLOCK), not as row cells
"""
from __future__ import annotations

from .rules import rules

TRACK_PITCH_UM = 0.42       # horizontal tracks: Metal1 / Metal3 pitch of the kit tech LEF
TRACKS = 18
HEIGHT_UM = 7.56            # = TRACKS * TRACK_PITCH_UM
SITE_UM = 0.48              # vertical tracks: Metal2 pitch, and the width grid of every cell

assert abs(TRACKS * TRACK_PITCH_UM - HEIGHT_UM) < 1e-9


def grid_um() -> float:
    return rules().grid


def snap(x_um: float) -> float:
    """Round to the kit's manufacturing grid."""
    g = grid_um()
    return round(round(x_um / g) * g, 4)


def snap_up(x_um: float) -> float:
    g = grid_um()
    n = round(x_um / g)
    if n * g < x_um - 1e-9:
        n += 1
    return round(n * g, 4)


def rail_width_um() -> float:
    """Metal1 rail width: the rail covers a row of tie contacts of the ntap1, whose Activ the
    NWell must enclose by NW.e inside the cell edge; the same width is used for VSS.
    = NW.e + Cnt.c + Cnt.a + M1.c1 (0.52 um with the installed deck)."""
    r = rules()
    return snap_up(r["NW.e"] + r["Cnt.c"] + r["Cnt.a"] + r["M1.c1"])


def track_y_um(k: int) -> float:
    """Centre of horizontal track k (0 at the bottom edge, TRACKS at the top edge)."""
    return snap(k * TRACK_PITCH_UM)


def vbn_track() -> int:
    return TRACKS // 2


def vbn_y_um() -> float:
    """VBN's Metal3 track at mid-height."""
    return track_y_um(vbn_track())


def m2_track_x_um(i: int) -> float:
    """Centre of vertical Metal2 track i (the kit tech LEF: pitch 0.48, offset 0)."""
    return snap(i * SITE_UM)


def cell_width_um(min_width_um: float) -> float:
    """Cell widths are whole sites."""
    n = int(min_width_um / SITE_UM - 1e-9) + 1
    return snap(n * SITE_UM)
