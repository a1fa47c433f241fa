"""CMOS2CML_X1 layout generator (small form): inverter pre-driver, NMOS differential pair with
rppd loads to VDD, NMOS tail whose gate is VBN. Every dimension from the rule table.

Floorplan, left to right:  [pre-driver C1 C2 C3 A1 A2 in NWell] [RLN] [pair, OUTN half] | OUTN OUTP pins | [pair, OUTP half] [RLP]
Bottom to top:  VSS rail + ptap1 | tail row (sources down to VSS) | tail poly bar | TAIL bus (Metal1) |
pair row (sources down to TAIL, drains on Metal2 buses) | pair gate bars strapped in Metal1 |
AP / AN on Metal3 tracks 15 / 16 | VDD rail (+ ntap1 over the pre-driver's NWell).
VBN runs on its own Metal3 track at mid-height (track 9) across the whole cell.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from exitswing.devices import (Box, Drawing, draw_mos, draw_ntap, draw_ptap, draw_rppd, mos_length_um,
                               rppd_size_um, tie_height_um)
from exitswing.rules import rules
from exitswing.template import (HEIGHT_UM, SITE_UM, cell_width_um, m2_track_x_um, rail_width_um, snap, snap_up,
                                track_y_um, vbn_y_um)

CELL = "CMOS2CML_X1"

# Device sizes: the same values are written by hand in CMOS2CML_X1.spice; LVS compares them.
# Pre-driver: two tapered chains from A, A -> A1 -> A2 -> AP (two stages) and
# A -> C1 -> C2 -> C3 -> AN (three stages), sized after extraction so that AP and AN cross
# together (A1 is the larger first stage: the two-stage chain drives the same load later).
# Fingers: NMOS 1 um, PMOS 3 um wide (P/N = 3 puts the crossing high: make before break).
PRE_N_FINGER_UM, PRE_P_FINGER_UM, PRE_L_UM = 1.0, 3.0, 0.13
INVERTERS = [  # name, input net, output net, fingers (left to right in the layout)
    ("C1", "A", "N1", 2), ("C2", "N1", "N2", 3), ("C3", "N2", "AN", 8),
    ("A1", "A", "P1", 3), ("A2", "P1", "AP", 8),
]
PAIR = dict(w_finger_um=2.0, l_um=0.13, fingers=40)    # each side w=80u
TAIL = dict(w_finger_um=2.0, l_um=0.30, fingers=40)    # w=80u l=0.3u
LOAD_W_UM, LOAD_L_UM = 5.5, 0.79                      # rppd, about 50 ohm

AP_TRACK, AN_TRACK = 15, 16   # Metal3 tracks of the pre-driver outputs
A_TRACK = 5                   # Metal3 track joining A to both chains
# Floorplan dimensions that no single rule sets (checked by the kit's DRC on the cell and on the
# five abutments; use case 5's shrunk-rule copies move them with the rules they are built from):
TAIL_BUS_DROP_UM = 0.07       # the TAIL bus starts this far under the tail bar's centre (= Cnt.d):
                              # it then overlaps the bar's contact row, so the drains reach it straight
TAIL_BUS_H_UM = 0.70          # TAIL bus height on Metal1 (its current is issue 7's EM gate)
INV_GAP_SITES = 2             # Activ to Activ between inverters: two sites (Metal2 pitches), room
                              # for the output bus's end and the next input pad with M2.b between
GAP_LOAD_PAIR_UM = 1.40       # rppd to pair: holds the VBN contact pad and its Metal1 to both sides


def _r(n: str) -> float:
    return rules()[n]


def draw() -> Drawing:
    d = Drawing(CELL)
    H = HEIGHT_UM
    rail_w = rail_width_um()
    m1_space_wide = _r("M1.e")           # generator enforces wide-metal space (the deck misses it)
    m2_space = max(_r("M2.b"), _r("M2.e"))
    m2_half = _r("M2.a") / 2             # half a minimum-width Metal2 line: pins and stubs
    # square landing pad of one via: endcap enclosure all round and the Metal1 minimum area
    via_pad = snap_up(max(_r("V1.a") + 2 * _r("V1.c1"), _r("M1.d") ** 0.5))
    tie_h = tie_height_um()
    # widening of a Cont-width strap that carries a Via1 column (V1.c on each side)
    v1_side = snap_up((_r("V1.a") - _r("Cnt.a")) / 2 + _r("V1.c"))

    # ---- vertical plan ---------------------------------------------------------------
    ptap_y0 = snap(rail_w / 2 - tie_h / 2)                    # tie contacts centred under VSS
    ptap_psd_top = ptap_y0 + tie_h + _r("pSD.c1")
    ntap_y0 = snap(H - _r("NW.e") - tie_h)                    # NWell encloses ntap inside the cell
    n_y0 = snap_up(max(ptap_psd_top + _r("pSD.j"),            # NFET gate clear of the tie's pSD
                       ptap_y0 + tie_h + _r("Gat.d") + _r("Gat.c"),
                       ptap_y0 + tie_h + _r("Act.b")))
    bar_h = snap_up(_r("Cnt.a") + 2 * _r("Cnt.d"))           # poly bar that holds one contact
    tail_y0 = n_y0
    tail_bar_y0 = snap(tail_y0 + TAIL["w_finger_um"] + _r("Gat.c"))
    bus_y0 = snap_up(tail_bar_y0 + bar_h / 2 - TAIL_BUS_DROP_UM)   # TAIL bus overlaps the bar's height
    bus_y1 = snap(bus_y0 + TAIL_BUS_H_UM)
    # pair drain straps start Cnt.c - M1.c1 above the Activ edge; keep wide-metal space to the bus
    pair_y0 = snap_up(bus_y1 + m1_space_wide - (_r("Cnt.c") - _r("M1.c1")))
    pair_y1 = snap(pair_y0 + PAIR["w_finger_um"])
    pair_bar_y0 = snap(pair_y1 + _r("Gat.c"))
    vbn_y = vbn_y_um()
    ap_y, an_y = track_y_um(AP_TRACK), track_y_um(AN_TRACK)
    # Metal2 drain buses: clear of the VBN via pad below and the AP/AN via pads above
    m2_bus_y0 = snap_up(vbn_y + via_pad / 2 + m2_space)
    m2_bus_y1 = snap(pair_bar_y0 + bar_h / 2 - via_pad / 2 - m2_space)
    # pre-driver PMOS: below the ntap with pSD clear of it, in an NWell that clears the NMOS
    pre_p_y1 = snap(ntap_y0 - _r("pSD.d1") - _r("pSD.i"))
    pre_p_y0 = snap(pre_p_y1 - PRE_P_FINGER_UM)
    pre_n_y0 = n_y0
    pre_n_y1 = snap(pre_n_y0 + PRE_N_FINGER_UM)
    nwell_y0 = snap(pre_p_y0 - _r("NW.c"))
    assert nwell_y0 >= pre_n_y1 + _r("NW.d"), "pre-driver NMOS too close to the NWell"
    pre_bar_y0 = snap(pre_n_y1 + _r("Gat.c"))                 # input poly bar just above the NMOS
    pre_bus_y = snap(pre_bar_y0 + bar_h + 0.5)                # Metal2 output bus of each inverter
    assert pre_bus_y + via_pad / 2 + m1_space_wide <= pre_p_y0, "pre-driver middle zone too short"

    # ---- horizontal plan --------------------------------------------------------------
    col0 = snap(_r("Cnt.c") + _r("Cnt.a") / 2)                # centre of a device's first contact column
    inv_gap = INV_GAP_SITES * SITE_UM                         # Activ to Activ between inverters
    inv_x0 = {}
    x = snap(m2_track_x_um(2) - col0)                         # A pin on Metal2 track 2, over C1's input pad
    for name, _, _, nf in INVERTERS:
        inv_x0[name] = x
        x = snap(x + mos_length_um(PRE_L_UM, nf) + inv_gap)
    pre_x1 = snap(x - inv_gap)
    # half the NWell space from the left edge: a copy mirrored left of it (MY|R0) keeps NW.b
    nwell_x0 = snap_up(max(_r("NW.b") / 2, inv_x0[INVERTERS[0][0]] - _r("NW.c") - 0.2))
    nwell_x1 = snap(pre_x1 + _r("NW.c") + 0.2)
    load_dx, _ = rppd_size_um(LOAD_W_UM, LOAD_L_UM)
    rln_x0 = snap(nwell_x1 + 1.0)
    load_y0 = snap_up(max(ptap_psd_top + _r("EXTB.c"), rail_w + 0.2))
    pair_len = mos_length_um(PAIR["l_um"], PAIR["fingers"])
    gap_load_pair = GAP_LOAD_PAIR_UM
    pairL_x0 = snap(rln_x0 + load_dx + gap_load_pair)
    pairL_x1 = snap(pairL_x0 + pair_len)
    # OUTN / OUTP pins on adjacent Metal2 tracks between the halves
    t_outn = int((pairL_x1 + 0.3) / SITE_UM) + 1
    x_outn, x_outp = m2_track_x_um(t_outn), m2_track_x_um(t_outn + 1)
    pairR_x0 = snap(x_outp + 0.6)
    pairR_x1 = snap(pairR_x0 + pair_len)
    rlp_x0 = snap(pairR_x1 + gap_load_pair)
    width = cell_width_um(rlp_x0 + load_dx + 0.6)
    tail_len = mos_length_um(TAIL["l_um"], TAIL["fingers"])
    tail_x0 = snap((pairL_x0 + pairR_x1) / 2 - tail_len / 2)

    # ---- boundary, rails, ties ----------------------------------------------------------
    d.rect("prBoundary", 0, 0, width, H, "boundary")
    vss = d.rect("Metal1", 0, 0, width, rail_w)
    vdd = d.rect("Metal1", 0, H - rail_w, width, H)
    d.pin("Metal1", "VSS", vss)
    d.pin("Metal1", "VDD", vdd)
    # the tie's pSD reaches the bottom edge: a copy mirrored below (MX, sharing VSS) merges with it
    ptap = draw_ptap(d, 0.2, width - 0.2, ptap_y0, psd_y0=0.0)
    d.rect("NWell", nwell_x0, nwell_y0, nwell_x1, H)
    ntap = draw_ntap(d, nwell_x0 + _r("NW.e"), nwell_x1 - _r("NW.e"), ntap_y0)

    # ---- pre-driver ------------------------------------------------------------------------
    m1_half = snap_up(_r("Cnt.a") / 2 + _r("M1.c1"))
    pad_half = snap_up(_r("Cnt.a") / 2 + _r("Cnt.d"))
    v2_end = snap_up(_r("V2.a") / 2 + _r("M3.c1"))          # line end past a Via2 centre
    a_y = track_y_um(A_TRACK)
    inputs, outputs = {}, {}          # net -> x of input pads / drain columns on the Metal2 bus
    bus_span = {}                     # inverter -> (x of first drain, x of last drain)
    for name, net_in, net_out, nf in INVERTERS:
        x0 = inv_x0[name]
        # poly fingers run from the NMOS end cap to the PMOS end cap, through the input bar
        mn = draw_mos(d, "n", x0, pre_n_y0, PRE_N_FINGER_UM, PRE_L_UM, nf, endcap_top_um=pre_p_y0 - pre_n_y1)
        mp = draw_mos(d, "p", x0, pre_p_y0, PRE_P_FINGER_UM, PRE_L_UM, nf)
        # input bar: poly across the fingers, extended left to one contact above column 0
        xc0 = mn.sd_boxes[0].xc
        d.rect("GatPoly", xc0 - pad_half, pre_bar_y0, mn.gate_boxes[-1].x1, pre_bar_y0 + bar_h)
        cy = snap(pre_bar_y0 + bar_h / 2)
        d.contacts(Box(xc0 - _r("Cnt.a") / 2, cy - _r("Cnt.a") / 2, xc0 + _r("Cnt.a") / 2, cy + _r("Cnt.a") / 2))
        # Metal1 input pad from the contact up to its Via1 on the bus height
        d.rect("Metal1", xc0 - via_pad / 2, cy - m1_half, xc0 + via_pad / 2, pre_bus_y + via_pad / 2)
        d.via1(Box(xc0 - _r("V1.a") / 2, pre_bus_y - _r("V1.a") / 2, xc0 + _r("V1.a") / 2, pre_bus_y + _r("V1.a") / 2))
        d.rect("Metal2", xc0 - via_pad / 2, pre_bus_y - via_pad / 2, xc0 + via_pad / 2, pre_bus_y + via_pad / 2)
        inputs.setdefault(net_in, []).append(xc0)
        # sources (even columns): NMOS to VSS, PMOS to VDD
        for i in range(0, nf + 1, 2):
            sn, sp = mn.sd_boxes[i], mp.sd_boxes[i]
            d.rect("Metal1", sn.x0, rail_w / 2, sn.x1, sn.y1)
            d.rect("Metal1", sp.x0, sp.y0, sp.x1, H - rail_w / 2)
        # drains (odd columns): NMOS to PMOS in Metal1, onto the Metal2 bus by a Via1 each
        drains = []
        for i in range(1, nf + 1, 2):
            dn, dp = mn.sd_boxes[i], mp.sd_boxes[i]
            d.rect("Metal1", dn.x0, dn.y0, dn.x1, dp.y1)
            d.via1(Box(dn.xc - _r("V1.a") / 2, pre_bus_y - _r("V1.a") / 2, dn.xc + _r("V1.a") / 2, pre_bus_y + _r("V1.a") / 2))
            d.rect("Metal1", dn.xc - via_pad / 2, pre_bus_y - via_pad / 2, dn.xc + via_pad / 2, pre_bus_y + via_pad / 2)
            drains.append(dn.xc)
        d.rect("Metal2", drains[0] - via_pad / 2, pre_bus_y - via_pad / 2, drains[-1] + via_pad / 2, pre_bus_y + via_pad / 2)
        outputs.setdefault(net_out, []).append(drains[-1])
        bus_span[name] = (drains[0], drains[-1])
    # chain links on the Metal2 bus: an output bus runs right into the next inverter's input pad
    for (name, _, net_out, _), (next_name, next_in, _, _) in zip(INVERTERS, INVERTERS[1:]):
        if next_in == net_out:
            next_pad_x = snap(inv_x0[next_name] + col0)
            d.rect("Metal2", bus_span[name][1] - via_pad / 2, pre_bus_y - via_pad / 2,
                   next_pad_x + via_pad / 2, pre_bus_y + via_pad / 2)
    # A: the pin on C1's pad; A1's pad joined to it on Metal3 track A_TRACK (below the bus)
    a_xs = inputs["A"]
    a_pin = d.rect("Metal2", a_xs[0] - m2_half, pre_bus_y - via_pad / 2, a_xs[0] + m2_half, pre_p_y0)
    d.pin("Metal2", "A", a_pin)
    # AP / AN: every member (drain bus or input pad) rises on Metal2 to its Metal3 track
    stubs = {"A": (a_y, a_xs), "AP": (ap_y, outputs["AP"] + inputs.get("AP", [])),
             "AN": (an_y, outputs["AN"] + inputs.get("AN", []))}
    for net, (y_track, xs) in stubs.items():
        for x in xs:
            lo, hi = (y_track - v2_end, pre_bus_y) if y_track < pre_bus_y else (pre_bus_y, y_track + v2_end)
            d.rect("Metal2", x - m2_half, lo, x + m2_half, hi)
            d.via2(Box(x - _r("V2.a") / 2, y_track - _r("V2.a") / 2, x + _r("V2.a") / 2, y_track + _r("V2.a") / 2))
    d.rect("Metal3", min(a_xs) - v2_end, a_y - _r("M3.a") / 2, max(a_xs) + v2_end, a_y + _r("M3.a") / 2)
    ap_x0 = min(stubs["AP"][1])
    an_x0 = min(stubs["AN"][1])

    # ---- rppd loads -------------------------------------------------------------------------
    rln = draw_rppd(d, rln_x0, load_y0, LOAD_W_UM, LOAD_L_UM)
    rlp = draw_rppd(d, rlp_x0, load_y0, LOAD_W_UM, LOAD_L_UM)
    for vdd_term in (rln.term_left, rlp.term_right):
        d.rect("Metal1", vdd_term.x0, vdd_term.y0, vdd_term.x1, H - rail_w / 2)

    # ---- tail row -----------------------------------------------------------------------
    tail = draw_mos(d, "n", tail_x0, tail_y0, **TAIL, endcap_top_um=tail_bar_y0 + bar_h - (tail_y0 + TAIL["w_finger_um"]))
    # tail poly bar, extended left past the pair to the VBN contact
    vbn_x = snap(pairL_x0 - 0.55)
    d.rect("GatPoly", vbn_x - pad_half, tail_bar_y0, tail.gate_boxes[-1].x1, tail_bar_y0 + bar_h)
    cy = snap(tail_bar_y0 + bar_h / 2)
    d.contacts(Box(vbn_x - _r("Cnt.a") / 2, cy - _r("Cnt.a") / 2, vbn_x + _r("Cnt.a") / 2, cy + _r("Cnt.a") / 2))
    d.rect("Metal1", vbn_x - via_pad / 2, cy - via_pad / 2, vbn_x + via_pad / 2, cy + via_pad / 2)
    d.via1(Box(vbn_x - _r("V1.a") / 2, cy - _r("V1.a") / 2, vbn_x + _r("V1.a") / 2, cy + _r("V1.a") / 2))
    d.rect("Metal2", vbn_x - via_pad / 2, cy - via_pad / 2, vbn_x + via_pad / 2, vbn_y + via_pad / 2)
    d.via2(Box(vbn_x - _r("V2.a") / 2, vbn_y - _r("V2.a") / 2, vbn_x + _r("V2.a") / 2, vbn_y + _r("V2.a") / 2))
    vbn = d.rect("Metal3", 0, vbn_y - _r("M3.a") / 2, width, vbn_y + _r("M3.a") / 2)
    d.pin("Metal3", "VBN", vbn)
    # tail sources (even columns) down to VSS, drains (odd) up into the TAIL bus
    for i, s in enumerate(tail.sd_boxes):
        if i % 2 == 0:
            d.rect("Metal1", s.x0, rail_w / 2, s.x1, s.y1)
        else:
            d.rect("Metal1", s.x0, s.y0, s.x1, bus_y1)
    d.tail_bus = d.rect("Metal1", pairL_x0, bus_y0, pairR_x1, bus_y1)      # TAIL bus

    # ---- differential pair -------------------------------------------------------------------
    halves = {}
    for name, x0 in (("L", pairL_x0), ("R", pairR_x0)):
        m = draw_mos(d, "n", x0, pair_y0, **PAIR, endcap_top_um=pair_bar_y0 + bar_h - pair_y1)
        # gate bar across all fingers, strapped in Metal1 with a contact per finger gap
        g0, g1 = m.gate_boxes[0].x0, m.gate_boxes[-1].x1
        d.rect("GatPoly", g0, pair_bar_y0, g1, pair_bar_y0 + bar_h)
        cy = snap(pair_bar_y0 + bar_h / 2)
        for sd in m.sd_boxes[1:-1]:
            d.contacts(Box(sd.xc - _r("Cnt.a") / 2, cy - _r("Cnt.a") / 2, sd.xc + _r("Cnt.a") / 2, cy + _r("Cnt.a") / 2))
        strap_end = max(m1_half, snap_up(_r("V1.a") / 2 + _r("V1.c1")))   # a Via1 lands at an end
        d.rect("Metal1", m.sd_boxes[1].xc - strap_end, cy - m1_half, m.sd_boxes[-2].xc + strap_end, cy + m1_half)
        # sources (even columns) down into the TAIL bus; drains (odd) on Via1 to the Metal2 bus
        for i, s in enumerate(m.sd_boxes):
            if i % 2 == 0:
                d.rect("Metal1", s.x0, bus_y0, s.x1, s.y1)
            else:
                d.via1(Box(s.xc - _r("V1.a") / 2, m2_bus_y0 + _r("M2.c1"), s.xc + _r("V1.a") / 2, m2_bus_y1 - _r("M2.c1")))
                d.rect("Metal1", s.x0 - v1_side, m2_bus_y0, s.x1 + v1_side, m2_bus_y1)
        halves[name] = (m, cy)
    mL, cyL = halves["L"]
    mR, cyR = halves["R"]
    # OUTN bus: RLN right terminal .. left half drains .. OUTN pin; OUTP bus: OUTP pin .. right half .. RLP
    v1_end = snap_up(_r("V1.a") / 2 + _r("M2.c1"))          # Metal2 line end past a Via1 centre
    d.rect("Metal2", rln.term_right.xc - v1_end, m2_bus_y0, x_outn + m2_half, m2_bus_y1)
    d.rect("Metal2", x_outp - m2_half, m2_bus_y0, rlp.term_left.xc + v1_end, m2_bus_y1)
    for term in (rln.term_right, rlp.term_left):
        d.via1(Box(term.xc - _r("V1.a") / 2, m2_bus_y0 + _r("M2.c1"), term.xc + _r("V1.a") / 2, m2_bus_y1 - _r("M2.c1")))
        d.rect("Metal1", term.x0 - v1_side, m2_bus_y0, term.x1 + v1_side, m2_bus_y1)
    d.pin("Metal2", "OUTN", Box(x_outn - m2_half, m2_bus_y0, x_outn + m2_half, m2_bus_y1))
    d.pin("Metal2", "OUTP", Box(x_outp - m2_half, m2_bus_y0, x_outp + m2_half, m2_bus_y1))
    # gates: AP (left half) from Metal3 track AP_TRACK, AN (right half) from track AN_TRACK
    xL = mL.sd_boxes[1].xc
    xR = mR.sd_boxes[1].xc
    d.rect("Metal3", ap_x0 - v2_end, ap_y - _r("M3.a") / 2, xL + v2_end, ap_y + _r("M3.a") / 2)
    d.rect("Metal3", an_x0 - v2_end, an_y - _r("M3.a") / 2, xR + v2_end, an_y + _r("M3.a") / 2)
    # name the pair's gate nets (labels only, no pins): extraction keeps the names, so the benches
    # can probe them for the skew at the pair's gates
    d.text("Metal3", "label", "AP", snap((ap_x0 + xL) / 2), ap_y)
    d.text("Metal3", "label", "AN", snap((an_x0 + xR) / 2), an_y)
    for x, y_top, cy in ((xL, ap_y, cyL), (xR, an_y, cyR)):
        d.via1(Box(x - _r("V1.a") / 2, cy - _r("V1.a") / 2, x + _r("V1.a") / 2, cy + _r("V1.a") / 2))
        m2_w = max(via_pad, snap_up(_r("M2.d") / (y_top + v2_end - cy + via_pad / 2)))
        d.rect("Metal2", x - m2_w / 2, cy - via_pad / 2, x + m2_w / 2, y_top + v2_end)
        d.via2(Box(x - _r("V2.a") / 2, y_top - _r("V2.a") / 2, x + _r("V2.a") / 2, y_top + _r("V2.a") / 2))

    d.ptap, d.ntap = ptap, ntap
    d.width_um = width
    return d


def build(out_dir: Path) -> Path:
    """Write build/CMOS2CML_X1/CMOS2CML_X1.gds (top cell CMOS2CML_X1)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    d = draw()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    d.add_to(lib)
    path = out_dir / f"{CELL}.gds"
    lib.write_gds(path)
    return path


if __name__ == "__main__":
    import sys
    from exitswing import BUILD_DIR
    p = build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD_DIR / CELL)
    d = draw()
    print(p, "width", d.width_um, "ptap A/P", d.ptap.area_um2, d.ptap.perimeter_um, "ntap A/P", d.ntap.area_um2, d.ntap.perimeter_um)
