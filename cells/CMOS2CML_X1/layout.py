"""CMOS2CML_X1 layout generator (small form): inverter pre-driver, NMOS differential pair with
rppd loads to VDD, NMOS tail whose gate is VBN. Every dimension from the rule table.

Floorplan, left to right:  [pre-driver C1 C2 C3 A1 A2 in NWell] [RLN] [pair, OUTN half] | OUTN OUTP pins | [pair, OUTP half] [RLP]
Bottom to top:  VSS rail + ptap | tail row (sources down to VSS, drains up by Via1 into the TAIL
strap on Metal2) | tail poly bar | pair row (sources down by Via1 into the TAIL strap; drains up by
Via1 into the Metal2 drain bus, which a Via2 row joins to the Metal3 output bus) | pair gate bars
strapped in Metal1 | AP / AN on Metal3 tracks 15 / 16 | rppd loads standing under the VDD rail,
current along y, their top contact row merged into the rail | VDD rail (+ ntap1 under it, over
the pre-driver's NWell). VBN runs on its own Metal3 track at mid-height (track 9) across the cell.
VDD and VSS also on TopMetal1 straps in each half of the cell, half TM1.b off the top and bottom
edges, joined to the rails by a via stack along the full width (exitswing.blocks.power_bands).

Sized for electromigration (the EM gate, exitswing/signoff/em.py, checks the drawn geometry
against the simulated currents): 50 fingers per pair side and in the tail keep a source/drain
column under the 0.36 mA a minimum Metal1 strap carries; the TAIL node and the output buses
carry the current along the cell on Metal2 / Metal3 straps, not on a Metal1 bus; the loads stand
upright so that their current enters the rail over the whole body width.
"""
from __future__ import annotations

from pathlib import Path

from exitswing.blocks import ntap_y0_um, nwell_with_tie, power_bands, power_em_elements, ptap_under_vss
from exitswing.cml import CmlSize, draw_stage, n_y0_um, stage_em_elements, stage_x
from exitswing.devices import Box, Drawing, draw_mos, mos_length_um
from exitswing.rules import rule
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
# 50 fingers of 1.6 um (w = 80 um each): a source/drain column then carries 2/50 of the tail
# current, 0.34 mA at the fast corner's 8.4 mA, under the 0.36 mA of a minimum Metal1 strap.
PAIR = dict(w_finger_um=1.6, l_um=0.13, fingers=50)    # each side w=80u
TAIL = dict(w_finger_um=1.6, l_um=0.30, fingers=50)    # w=80u l=0.3u
LOAD_W_UM, LOAD_L_UM = 5.5, 0.79                      # rppd, about 50 ohm, upright (current along y)

AP_TRACK, AN_TRACK = 15, 16   # Metal3 tracks of the pre-driver outputs
A_TRACK = 5                   # Metal3 track joining A to both chains
# Floorplan dimensions that no single rule sets (checked by the kit's DRC on the cell and on the
# five abutments; use case 5's shrunk-rule copies move them with the rules they are built from):
INV_GAP_SITES = 2             # Activ to Activ between inverters: two sites (Metal2 pitches), room
                              # for the output bus's end and the next input pad with M2.b between
NWELL_MARGIN_UM = 0.2         # NWell beyond NW.c around the pre-driver's PMOS ends
LOAD_FROM_NWELL_UM = 1.0      # NWell edge to the first load's EXTBlock
EDGE_MARGIN_UM = 0.6          # last load to the cell's right edge
OUT_M3_PIN_UM = 2.4           # OUTN / OUTP also on their Metal3 bus's inner end: a block lands the
                              # line's DC current (4 mA at fast) there by Via3 from Metal4, 5 x 4
                              # cuts (8 mA) in 1.84 x 2.4 um; a single Metal2 track carries 0.6 mA


def draw() -> Drawing:
    d = Drawing(CELL)
    H = HEIGHT_UM
    rail_w = rail_width_um()
    m1_space_wide = rule("M1.e")           # generator enforces wide-metal space (the deck misses it)
    m2_space = max(rule("M2.b"), rule("M2.e"))
    m3_space = max(rule("M3.b"), rule("M3.e"))
    m2_half = rule("M2.a") / 2             # half a minimum-width Metal2 line: pins and stubs
    # square landing pad of one via: endcap enclosure all round and the Metal1 minimum area
    via_pad = snap_up(max(rule("V1.a") + 2 * rule("V1.c1"), rule("M1.d") ** 0.5))
    v1_a, v2_a = rule("V1.a"), rule("V2.a")
    bar_h = snap_up(rule("Cnt.a") + 2 * rule("Cnt.d"))           # poly bar that holds one contact

    # ---- vertical plan ---------------------------------------------------------------
    ntap_y0 = ntap_y0_um()                                    # under the VDD rail (blocks.nwell_with_tie)
    n_y0 = n_y0_um()                                          # NMOS rows above the substrate tie
    # the output stage's own plan: exitswing.cml.stage_plan
    stage_size = CmlSize(PAIR["w_finger_um"], PAIR["l_um"], PAIR["fingers"], TAIL["w_finger_um"], TAIL["l_um"],
                         TAIL["fingers"], LOAD_W_UM, LOAD_L_UM)
    vbn_y = vbn_y_um()
    ap_y, an_y = track_y_um(AP_TRACK), track_y_um(AN_TRACK)
    # pre-driver PMOS: below the ntap with pSD clear of it, in an NWell that clears the NMOS
    pre_p_y1 = snap(ntap_y0 - rule("pSD.d1") - rule("pSD.i"))
    pre_p_y0 = snap(pre_p_y1 - PRE_P_FINGER_UM)
    pre_n_y0 = n_y0
    pre_n_y1 = snap(pre_n_y0 + PRE_N_FINGER_UM)
    nwell_y0 = snap(pre_p_y0 - rule("NW.c"))
    assert nwell_y0 >= pre_n_y1 + rule("NW.d"), "pre-driver NMOS too close to the NWell"
    pre_bar_y0 = snap(pre_n_y1 + rule("Gat.c"))                 # input poly bar just above the NMOS
    pre_bus_y = snap(pre_bar_y0 + bar_h + 0.5)                # Metal2 output bus of each inverter
    assert pre_bus_y + via_pad / 2 + m1_space_wide <= pre_p_y0, "pre-driver middle zone too short"
    # ---- horizontal plan --------------------------------------------------------------
    col0 = snap(rule("Cnt.c") + rule("Cnt.a") / 2)                # centre of a device's first contact column
    inv_gap = INV_GAP_SITES * SITE_UM                         # Activ to Activ between inverters
    inv_x0 = {}
    x = snap(m2_track_x_um(2) - col0)                         # A pin on Metal2 track 2, over C1's input pad
    for name, _, _, nf in INVERTERS:
        inv_x0[name] = x
        x = snap(x + mos_length_um(PRE_L_UM, nf) + inv_gap)
    pre_x1 = snap(x - inv_gap)
    # half the NWell space from the left edge: a copy mirrored left of it (MY|R0) keeps NW.b
    nwell_x0 = snap_up(max(rule("NW.b") / 2, inv_x0[INVERTERS[0][0]] - rule("NW.c") - NWELL_MARGIN_UM))
    nwell_x1 = snap(pre_x1 + rule("NW.c") + NWELL_MARGIN_UM)
    rln_x0 = snap(nwell_x1 + LOAD_FROM_NWELL_UM)
    sx = stage_x(rln_x0, stage_size)                          # the output stage (exitswing.cml)
    width = cell_width_um(sx.x1 + EDGE_MARGIN_UM)
    # ---- boundary, rails, ties, power straps ------------------------------------------------
    d.rect("prBoundary", 0, 0, width, H, "boundary")
    vss = d.rect("Metal1", 0, 0, width, rail_w)
    vdd = d.rect("Metal1", 0, H - rail_w, width, H)
    d.pin("Metal1", "VSS", vss)
    d.pin("Metal1", "VDD", vdd)
    ptap = ptap_under_vss(d, width)
    ntap = nwell_with_tie(d, nwell_x0, nwell_x1, nwell_y0)
    v2_end = snap_up(rule("V2.a") / 2 + rule("M3.c1"))          # line end past a Via2 centre
    # the pre-driver's Metal2 stubs rise to the AN track, and the track itself runs on Metal3 under
    # the VDD rail: the VDD band's Metal2 and Metal3 keep their wide-metal space to them
    stub_top, an_top = an_y + v2_end, an_y + rule("M3.a") / 2
    power = power_bands(d, width, {"VDD": {"Metal2": max(0.0, snap_up(stub_top + m2_space - (H - rail_w))),
                                           "Metal3": max(0.0, snap_up(an_top + m3_space - (H - rail_w)))}})

    # ---- pre-driver ------------------------------------------------------------------------
    m1_half = snap_up(rule("Cnt.a") / 2 + rule("M1.c1"))
    pad_half = snap_up(rule("Cnt.a") / 2 + rule("Cnt.d"))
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
        d.contacts(Box(xc0 - rule("Cnt.a") / 2, cy - rule("Cnt.a") / 2, xc0 + rule("Cnt.a") / 2, cy + rule("Cnt.a") / 2))
        # Metal1 input pad from the contact up to its Via1 on the bus height
        d.rect("Metal1", xc0 - via_pad / 2, cy - m1_half, xc0 + via_pad / 2, pre_bus_y + via_pad / 2)
        d.via1(Box(xc0 - v1_a / 2, pre_bus_y - v1_a / 2, xc0 + v1_a / 2, pre_bus_y + v1_a / 2))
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
            d.via1(Box(dn.xc - v1_a / 2, pre_bus_y - v1_a / 2, dn.xc + v1_a / 2, pre_bus_y + v1_a / 2))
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
            d.via2(Box(x - v2_a / 2, y_track - v2_a / 2, x + v2_a / 2, y_track + v2_a / 2))
    d.rect("Metal3", min(a_xs) - v2_end, a_y - rule("M3.a") / 2, max(a_xs) + v2_end, a_y + rule("M3.a") / 2)
    ap_x0 = min(stubs["AP"][1])
    an_x0 = min(stubs["AN"][1])

    # ---- output stage: pair, tail, loads, output buses, gate risers (exitswing.cml) -------------
    st = draw_stage(d, rln_x0, stage_size)
    vbn = d.rect("Metal3", 0, vbn_y - rule("M3.a") / 2, width, vbn_y + rule("M3.a") / 2)
    d.pin("Metal3", "VBN", vbn)
    d.tail_strap = ("Metal2", st.tail_strap)
    # OUTN / OUTP: the two gap tracks (the template's adjacent Metal2 pins), and the inner end of
    # their Metal3 bus, where a block lands the line's DC current
    x_outn, x_outp = st.gap_tracks
    m2_half = rule("M2.a") / 2
    m3_y0, m3_y1 = st.plan.m3_bus_y0, st.plan.m3_bus_y1
    d.pin("Metal2", "OUTN", Box(x_outn - m2_half, st.plan.m2_bus_y0, x_outn + m2_half, st.plan.m2_bus_y1))
    d.pin("Metal2", "OUTP", Box(x_outp - m2_half, st.plan.m2_bus_y0, x_outp + m2_half, st.plan.m2_bus_y1))
    d.out_m3_pin = {"L": d.rect("Metal3", x_outn + m2_half - OUT_M3_PIN_UM, m3_y0, x_outn + m2_half, m3_y1, "pin"),
                    "R": d.rect("Metal3", x_outp - m2_half, m3_y0, x_outp - m2_half + OUT_M3_PIN_UM, m3_y1, "pin")}
    for net, half in (("OUTN", "L"), ("OUTP", "R")):
        d.text("Metal3", "label", net, d.out_m3_pin[half].xc, d.out_m3_pin[half].yc)
    # gates: AP (half L) from Metal3 track AP_TRACK, AN (half R) from track AN_TRACK
    xL, xR = st.gate_x["L"], st.gate_x["R"]
    d.rect("Metal3", ap_x0 - v2_end, ap_y - rule("M3.a") / 2, xL + v2_end, ap_y + rule("M3.a") / 2)
    d.rect("Metal3", an_x0 - v2_end, an_y - rule("M3.a") / 2, xR + v2_end, an_y + rule("M3.a") / 2)
    # name the pair's gate nets (labels only, no pins): extraction keeps the names, so the benches
    # can probe them for the skew at the pair's gates
    d.text("Metal3", "label", "AP", snap((ap_x0 + xL) / 2), ap_y)
    d.text("Metal3", "label", "AN", snap((an_x0 + xR) / 2), an_y)
    d.ptap, d.ntap, d.power, d.stage = ptap, ntap, power, st
    d.width_um = width
    d.em_elements = em_elements(d, (inv_x0[INVERTERS[0][0]], pre_x1))
    return d


# ---- electromigration: where the DC current flows (exitswing/signoff/em.py measures it) ---------
# Currents are [factor, figure] sums of the measured table's figures, taken at the corner where
# each element's demand is largest: the tail's DC current, the DC current of the load on the
# conducting side, the pre-driver's mean supply current at the spec rate.
I_TAIL = [[1.0, "tail_current_mA"]]
I_LOAD = [[1.0, "load_current_mA"]]
I_PRE = [[1.0, "predriver_current_mA"]]


def em_elements(d: Drawing, pre_x: tuple[float, float]) -> list[dict]:
    """The TopMetal1 straps, the via stacks over where each current is drawn, the VSS rail over
    the tail, and the output stage's own elements (exitswing.cml.stage_em_elements) with the line's
    current landing on the Metal2 pin track or either end of the Metal3 pin."""
    rail_w, st = rail_width_um(), d.stage
    tail_x = (st.tail.activ.x0, st.tail.activ.x1)
    stacks = [("VSS", "tail", tail_x, I_TAIL), ("VSS", "pre-driver", pre_x, I_PRE), ("VDD", "pre-driver", pre_x, I_PRE)]
    stacks += [("VDD", f"load {name}", (r.body.x0, r.body.x1), I_LOAD) for name, r in st.loads.items()]
    el = power_em_elements(d.power, {"VSS": I_TAIL + I_PRE, "VDD": I_LOAD + I_PRE}, stacks)
    # the VSS rail over the tail: each tail source strap lands within one Via1 pitch of a cut of the
    # full-width row, so the rail carries at most one column's current along itself
    el.append(dict(name="VSS rail over the tail", kind="metal", layers=["Metal1"], flow="x",
                   window=[snap(tail_x[0]), 0.0, snap(tail_x[1]), rail_w],
                   current=[[2.0 / TAIL["fingers"], "tail_current_mA"]]))
    # the line lands on the Metal2 pin track or anywhere on the Metal3 pin: both ends are checked
    landings = {half: [("Metal2 pin", x_pin), ("Metal3 pin's outer end", d.out_m3_pin[half].x0),
                       ("Metal3 pin's inner end", d.out_m3_pin[half].x1)]
                for half, x_pin in zip(("L", "R"), st.gap_tracks)}
    line = {"at": landings, "current": [[1.0, "tail_current_mA"], [-1.0, "load_current_mA"]]}
    return el + stage_em_elements(st, "", I_TAIL, I_LOAD, line)


def build(out_dir: Path) -> Path:
    """Write build/CMOS2CML_X1/CMOS2CML_X1.gds (top cell CMOS2CML_X1) and its EM elements beside it."""
    return draw().write(out_dir)


if __name__ == "__main__":
    import sys
    from exitswing import BUILD_DIR
    p = build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD_DIR / CELL)
    d = draw()
    print(p, "width", d.width_um, "ptap A/P", d.ptap.area_um2, d.ptap.perimeter_um, "ntap A/P", d.ntap.area_um2, d.ntap.perimeter_um)
