"""CML2CMOS_X1 layout generator: the CML-to-CMOS receiver. Every dimension from the rule table,
every block from the package (exitswing.cml: CML stages and the self-biased reference;
exitswing.blocks: the inverter row, ties, power straps).

Floorplan, left to right: INP / INN pins (adjacent Metal2 tracks, rising to Metal3 tracks 15 / 16)
| the reference branch (rppd lying under the input tracks, the diode-connected NMOS below it) |
pre-amp 1 | pre-amp 2 | the amplifier (NMOS pair, PMOS current-mirror load, its mirror line on
Metal3 track 5) | the output inverter (Y). An NWell over each of the amplifier's PMOS loads (the
right one also over the inverter's PMOS), each with its ntap1 under the VDD rail; the ptap1 along
the bottom under VSS.
The bias (VBN, the reference's gate node) runs on the template's mid-height Metal3 track from the
reference to the last tail, inside the cell's edges: it is the cell's own, not shared by abutment.
Each stage's outputs rise to the next stage's input tracks (exitswing.cml.output_risers).
VDD and VSS also on TopMetal1 straps in each half, half TM1.b off the top and bottom edges, joined
to the rails by a via stack along the full width (exitswing.blocks.power_bands).
"""
from __future__ import annotations

from pathlib import Path

from exitswing.blocks import Inverter, draw_row, nwell_with_tie, power_bands, power_em_elements, ptap_under_vss, row_plan
from exitswing.cml import (IN_TRACKS, BiasSize, CmlSize, draw_bias_branch, draw_stage, output_risers,
                           stage_em_elements, track)
from exitswing.devices import Box, Drawing, tie_height_um
from exitswing.rules import rule
from exitswing.template import (HEIGHT_UM, SITE_UM, cell_width_um, m2_track_x_um, rail_width_um, snap, snap_up,
                                track_y_um, vbn_y_um)

CELL = "CML2CMOS_X1"

# Device sizes: the same values are written by hand in CML2CMOS_X1.spice; LVS compares them.
# The reference: RREF (rppd) from VDD into the diode MREF; its gate node VBN biases every tail.
BIAS = BiasSize(ref_w_um=0.5, ref_l_um=10.0, diode_finger_um=1.0, diode_l_um=0.26, diode_fingers=2)
# pre-amp 1 (M1A/M1B, RL1A/RL1B, MT1) and pre-amp 2 (M2A/M2B, RL2A/RL2B, MT2): NMOS pairs with
# upright rppd loads and mirror tails
# (tail fingers of 1 um: a tail no longer than the pair keeps the stage short, and with it the
# tracks between stages)
# (loads 0.98 um wide: three contacts a row, 0.9 mA, for a tail held on one side, 0.72 mA at fast;
# the lengths keep the study's resistances, 1.8 and 2.2 um at 0.5 um; the tails' bias contacts sit
# in the gap by the pair, so the loads may reach down the cell)
PRE1 = CmlSize(pair_finger_um=1.0, pair_l_um=0.13, pair_fingers=10, tail_finger_um=1.0, tail_l_um=0.26,
               tail_fingers=10, load_w_um=0.98, load_l_um=3.53)
PRE2 = CmlSize(pair_finger_um=1.0, pair_l_um=0.13, pair_fingers=6, tail_finger_um=1.0, tail_l_um=0.26,
               tail_fingers=12, load_w_um=0.98, load_l_um=4.31)
# the amplifier (MNA/MNB, MTA) with its PMOS mirror load (MPA the diode on BAL, MPB into OB)
AMP = CmlSize(pair_finger_um=1.0, pair_l_um=0.13, pair_fingers=8, tail_finger_um=1.0, tail_l_um=0.26,
              tail_fingers=24, pmos_load=(1.0, 0.13, 12), diode_half="R")
AMP_STRIP_UM = 0.7            # the amplifier's output strips: 1.4 mA of Metal2 for its tail held on one side
OB_TRACK = 7                  # the amplifier's output to the inverter, on Metal3 over the tails: away
                              # from the amplifier's input on track 16 (OB swings rail to rail), a
                              # track clear of the mirror line (5) and of the bias (9)
# the output inverter (MYN/MYP): 2 fingers of 1 um each
OUT_N_FINGER_UM, OUT_P_FINGER_UM, OUT_L_UM, OUT_FINGERS = 1.0, 1.0, 0.13, 2

PIN_TRACK = 2                 # INP on Metal2 track 2, INN on track 3 (the template's adjacent pair)
PIN_BOTTOM_UM = 4.5           # the input pins' lower end (each rises to its Metal3 track)
STAGE_GAP_UM = 1.5            # one stage's last load to the next stage's bias contact: pad + M1.e + EXTB
INV_FROM_AMP_UM = 1.0         # the amplifier's NWell to the inverter's Activ
EDGE_MARGIN_UM = 0.6          # the inverter's NWell to the right edge


def draw() -> Drawing:
    d = Drawing(CELL)
    H, rail_w = HEIGHT_UM, rail_width_um()
    m2_half = rule("M2.a") / 2
    m2_space, m3_space = max(rule("M2.b"), rule("M2.e")), max(rule("M3.b"), rule("M3.e"))
    v2_a = rule("V2.a")
    v2_end = snap_up(v2_a / 2 + rule("M3.c1"))
    vbn_y = vbn_y_um()

    # ---- horizontal plan: pins, reference, three stages, the inverter --------------------
    x_inp, x_inn = m2_track_x_um(PIN_TRACK), m2_track_x_um(PIN_TRACK + 1)
    bias_x0 = snap(x_inn + 1.0)
    # the reference's extent comes from its drawing; stages follow with their bias contacts
    tie_h = tie_height_um()
    ptap_y0 = snap(rail_w / 2 - tie_h / 2)
    plan_inv = row_plan(OUT_N_FINGER_UM, OUT_P_FINGER_UM, OUT_L_UM, ptap_y0 + tie_h + rule("pSD.c1"), ptap_y0 + tie_h)

    bias = draw_bias_branch(d, bias_x0, BIAS)
    # thin output buses: each stage carries a fraction of a milliampere (see em_elements)
    st1 = draw_stage(d, snap(bias.x1 + STAGE_GAP_UM), PRE1, wide_buses=False, out_nets=("O1N", "O1P"), bias_in_gap=True)
    st2 = draw_stage(d, snap(st1.x1 + STAGE_GAP_UM), PRE2, wide_buses=False, out_nets=("O2P", "O2N"), bias_in_gap=True)
    amp = draw_stage(d, snap(st2.x1 + STAGE_GAP_UM), AMP, wide_buses=False, strip_h_um=AMP_STRIP_UM)
    inv_x0 = snap(amp.x1 + INV_FROM_AMP_UM)
    row = draw_row(d, plan_inv, [Inverter("IY", "OB", "Y", OUT_FINGERS)], inv_x0, 0.0)
    inv_x1 = row.x1
    nwell_x1 = snap(inv_x1 + rule("NW.c") + 0.2)
    width = cell_width_um(nwell_x1 + EDGE_MARGIN_UM)

    # ---- boundary, rails, ties, power straps --------------------------------------------
    d.rect("prBoundary", 0, 0, width, H, "boundary")
    d.pin("Metal1", "VSS", d.rect("Metal1", 0, 0, width, rail_w))
    d.pin("Metal1", "VDD", d.rect("Metal1", 0, H - rail_w, width, H))
    ptap = ptap_under_vss(d, width)
    # an NWell over each of the amplifier's PMOS loads, the right one also over the inverter's
    # PMOS, each with its ntap1: the ties' Metal1 runs up into the rail along the NWell, where a
    # gate riser to the input track under the rail would short to it, so no NWell spans the halves
    nwell_y0 = min(amp.loads["L"].marker.y0, plan_inv.nwell_y0)
    ntaps = {"wellB": nwell_with_tie(d, amp.loads["L"].marker.x0, amp.loads["L"].marker.x1, nwell_y0),
             "well": nwell_with_tie(d, amp.loads["R"].marker.x0, nwell_x1, nwell_y0)}
    # the input tracks run under the VDD rail on Metal3 and the risers' pads on Metal2 reach the
    # track below it: the VDD band keeps the wide-metal space to them
    trk_top = track_y_um(IN_TRACKS[1])
    power = power_bands(d, width, {"VDD": {"Metal2": max(0.0, snap_up(trk_top + v2_end + m2_space - (H - rail_w))),
                                           "Metal3": max(0.0, snap_up(trk_top + rule("M3.a") / 2 + m3_space - (H - rail_w)))}})

    # ---- the bias line: from the reference to the last tail, inside the cell's edges ------
    vbn = d.rect("Metal3", snap(bias_x0 - v2_end), vbn_y - rule("M3.a") / 2, snap(amp.bias_x + v2_end), vbn_y + rule("M3.a") / 2)
    d.text("Metal3", "label", "VBN", vbn.xc, vbn_y)

    # ---- inputs: INP on track 15 to pre-amp 1's half L, INN on track 16 to its half R -----------
    for net, x, k, half in (("INP", x_inp, IN_TRACKS[0], "L"), ("INN", x_inn, IN_TRACKS[1], "R")):
        y = track_y_um(k)
        d.pin("Metal2", net, d.rect("Metal2", x - m2_half, PIN_BOTTOM_UM, x + m2_half, y + v2_end))
        d.via2(Box(x - v2_a / 2, y - v2_a / 2, x + v2_a / 2, y + v2_a / 2))
        track(d, k, x, st1.gate_x[half])
    # ---- stage to stage: each stage's buses rise to the next stage's input tracks ---------------
    for a, b in ((st1, st2), (st2, amp)):
        outs = output_risers(d, a)
        track(d, IN_TRACKS[0], outs["L"], b.gate_x["L"])
        track(d, IN_TRACKS[1], outs["R"], b.gate_x["R"])
    # the amplifier's output OB (bus L) drops on Metal2 at its PMOS (outside the TAIL strap) to
    # track OB_TRACK and runs on it to the inverter's input pad
    y_ob = track_y_um(OB_TRACK)
    via_pad = snap_up(v2_a + 2 * rule("V2.c1"))
    ob = snap(amp.loads["L"].term_left.x0 + via_pad / 2)
    d.rect("Metal2", ob - via_pad / 2, y_ob - via_pad / 2, ob + via_pad / 2, amp.buses["L"][0].y0 + via_pad)
    d.via2(Box(ob - v2_a / 2, y_ob - v2_a / 2, ob + v2_a / 2, y_ob + v2_a / 2))
    x_in = row.inputs["OB"][0]
    d.rect("Metal2", x_in - via_pad / 2, plan_inv.bus_y, x_in + via_pad / 2, y_ob + via_pad / 2)
    d.via2(Box(x_in - v2_a / 2, y_ob - v2_a / 2, x_in + v2_a / 2, y_ob + v2_a / 2))
    d.ob_track = track(d, OB_TRACK, ob, x_in)
    d.text("Metal3", "label", "OB", snap((ob + x_in) / 2), y_ob)
    # Y: the inverter's output bus, a pin on its last drain's Metal2
    (y_x0, y_x1), = row.outputs["Y"]
    d.y_drain_via = (y_x0, plan_inv.bus_y)      # the inverter's one drain column joins Y here
    pad = plan_inv.via_pad
    # Y on the next Metal2 track right of the drain, its bus run to it
    x_y = m2_track_x_um(int(y_x1 / SITE_UM) + 1)
    d.rect("Metal2", y_x1 - pad / 2, plan_inv.bus_y - pad / 2, x_y + m2_half, plan_inv.bus_y + pad / 2)
    d.pin("Metal2", "Y", d.rect("Metal2", x_y - m2_half, plan_inv.bus_y - pad / 2, x_y + m2_half, plan_inv.bus_y + pad / 2 + 0.5))

    d.ptap, d.ntaps, d.power, d.stages, d.bias = ptap, ntaps, power, (st1, st2, amp), bias
    d.width_um = width
    d.em_elements = em_elements(d)
    return d


# ---- electromigration: where the DC current flows (exitswing/signoff/em.py measures it) ---------
# Currents from the extracted netlist's DC operating points, INP held either way
# (exitswing/sim/rx_em.py): each stage's tail current (a pre-amplifier's loads together; what one
# load carries with the input held on its side), the amplifier's, the reference's; the supply
# straps and stacks carry the cell's mean supply current at the corner's rate.
I_SUPPLY = [[1.0, "supply_current_mA"]]
STAGE_CURRENT = ([[1.0, "preamp1_current_mA"]], [[1.0, "preamp2_current_mA"]], [[1.0, "amplifier_current_mA"]])
I_REF = [[1.0, "reference_current_mA"]]


def em_elements(d: Drawing) -> list[dict]:
    el = power_em_elements(d.power, {"VSS": I_SUPPLY, "VDD": I_SUPPLY},
                           [(net, "cell", (0.0, d.width_um), I_SUPPLY) for net in ("VSS", "VDD")])
    ref = d.bias.ref
    el.append(dict(name="reference rppd body", kind="rppd", flow="x", window=[ref.body.x0, ref.body.y0, ref.body.x1, ref.body.y1],
                   current=I_REF))
    for end, col in (("VDD", ref.term_left), ("VBN", ref.term_right)):
        el.append(dict(name=f"reference {end} end contacts", kind="cuts", layer="Cont",
                       window=[col.x0 - 0.01, col.y0 - 0.01, col.x1 + 0.01, col.y1 + 0.01], current=I_REF))
    for st, prefix, current in zip(d.stages, ("pre-amp 1 ", "pre-amp 2 ", "amplifier "), STAGE_CURRENT):
        el += stage_em_elements(st, prefix, current, current)
    return el


def build(out_dir: Path) -> Path:
    """Write build/CML2CMOS_X1/CML2CMOS_X1.gds (top cell CML2CMOS_X1) and its EM elements beside it."""
    return draw().write(out_dir)


if __name__ == "__main__":
    import sys
    from exitswing import BUILD_DIR
    p = build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD_DIR / CELL)
    d = draw()
    print(p, "width", d.width_um, "ptap A/P", d.ptap.area_um2, d.ptap.perimeter_um,
          *[f"ntap {net} A/P {t.area_um2} {t.perimeter_um}" for net, t in d.ntaps.items()])
