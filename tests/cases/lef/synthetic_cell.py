"""A tiny template cell for the LEF checks: rails and their TopMetal1 straps, a VBN line and three
Metal2 pins, no devices.

draw(path, **damage) writes it; each keyword moves one feature by a few nm so a test can put it
just past a template limit. Units are nm (the LEF database grid), the kit's grid is 5 nm.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from exitswing.layers import layer

CELL = "LEF_SYNTH"
WIDTH_SITES = 10
SITE_NM, HEIGHT_NM, RAIL_NM = 480, 7560, 520
VBN_Y_NM, VBN_W_NM = 3780, 200
M2_W_NM = 200
TRACKS = {"A": 2, "OUTN": 5, "OUTP": 6}
STRAP_INNER_NM = {"VSS": 2960, "VDD": 4600}     # TopMetal1 straps' inner edges, TM1.b apart


def strap_edge_gap_nm() -> int:
    """Each TopMetal1 strap's distance from its edge: half TM1.b on the 5 nm grid (the template's)."""
    from exitswing.rules import rule
    return -(-round(rule("TM1.b") * 1000) // 10) * 5

SPEC = {
    "cell": {"name": CELL},
    "pins": {
        "A": {"direction": "INPUT", "use": "SIGNAL", "layer": "Metal2"},
        "VBN": {"direction": "INPUT", "use": "ANALOG", "layer": "Metal3"},
        "OUTP": {"direction": "OUTPUT", "use": "SIGNAL", "layer": "Metal2"},
        "OUTN": {"direction": "OUTPUT", "use": "SIGNAL", "layer": "Metal2"},
        "VDD": {"direction": "INOUT", "use": "POWER", "layer": ["Metal1", "TopMetal1"]},
        "VSS": {"direction": "INOUT", "use": "GROUND", "layer": ["Metal1", "TopMetal1"]},
    },
}


def _um(v_nm: float) -> float:
    return v_nm / 1000


def _metal_pin(cell: gdstk.Cell, name: str, net: str, x0, y0, x1, y1, pin_grow_nm=0, label_at=None):
    """Drawn metal, a pin shape over it (grown by pin_grow_nm) and the net's label (default: centre)."""
    l, d = layer(name)
    cell.add(gdstk.rectangle((_um(x0), _um(y0)), (_um(x1), _um(y1)), layer=l, datatype=d))
    l, d = layer(name, "pin")
    g = pin_grow_nm
    cell.add(gdstk.rectangle((_um(x0 - g), _um(y0 - g)), (_um(x1 + g), _um(y1 + g)), layer=l, datatype=d))
    l, d = layer(name, "label")
    x, y = label_at or ((x0 + x1) / 2, (y0 + y1) / 2)
    cell.add(gdstk.Label(net, (_um(x), _um(y)), layer=l, texttype=d))


def draw(path: Path, *, extra_width_nm=0, extra_height_nm=0, vbn_dy_nm=0, vdd_dy_nm=0, outn_dx_nm=0,
         outp_track=None, vss_layer="Metal1", a_pin_grow_nm=0, a_label_dx_nm=0, extra_label=None,
         unlabelled_pin=False, strap_dy_nm=0, strap_edge_reach_nm=0) -> Path:
    width = WIDTH_SITES * SITE_NM
    cell = gdstk.Cell(CELL)
    l, d = layer("prBoundary", "boundary")
    cell.add(gdstk.rectangle((0, 0), (_um(width + extra_width_nm), _um(HEIGHT_NM + extra_height_nm)), layer=l, datatype=d))
    _metal_pin(cell, vss_layer, "VSS", 0, 0, width, RAIL_NM)
    _metal_pin(cell, "Metal1", "VDD", 0, HEIGHT_NM - RAIL_NM + vdd_dy_nm, width, HEIGHT_NM + vdd_dy_nm)
    gap = strap_edge_gap_nm()
    straps = {"VSS": (gap - strap_edge_reach_nm, STRAP_INNER_NM["VSS"]),
              "VDD": (STRAP_INNER_NM["VDD"], HEIGHT_NM - gap)}
    for net, (y0, y1) in straps.items():
        dy = strap_dy_nm if net == "VSS" else 0
        _metal_pin(cell, "TopMetal1", net, 0, y0 + dy, width, y1 + dy)
    vbn_y = VBN_Y_NM + vbn_dy_nm
    _metal_pin(cell, "Metal3", "VBN", 0, vbn_y - VBN_W_NM // 2, width, vbn_y + VBN_W_NM // 2)
    tracks = dict(TRACKS, **({"OUTP": outp_track} if outp_track is not None else {}))
    for net, track in tracks.items():
        x = track * SITE_NM + (outn_dx_nm if net == "OUTN" else 0)
        label_at = (x + a_label_dx_nm, 4500) if net == "A" and a_label_dx_nm else None
        _metal_pin(cell, "Metal2", net, x - M2_W_NM // 2, 4000, x + M2_W_NM // 2, 5000,
                   pin_grow_nm=a_pin_grow_nm if net == "A" else 0, label_at=label_at)
    # a stretch of internal Metal2 (no pin): it must come out as OBS
    l, d = layer("Metal2")
    cell.add(gdstk.rectangle((_um(3 * SITE_NM), _um(1000)), (_um(4 * SITE_NM), _um(2000)), layer=l, datatype=d))
    if extra_label:
        l, d = layer("Metal2", "label")
        cell.add(gdstk.Label(extra_label, (_um(3 * SITE_NM + 100), _um(1500)), layer=l, texttype=d))
    if unlabelled_pin:
        l, d = layer("Metal2", "pin")
        cell.add(gdstk.rectangle((_um(3 * SITE_NM), _um(1000)), (_um(3 * SITE_NM + 200), _um(1200)), layer=l, datatype=d))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = Path(path)
    lib.write_gds(path)
    return path
