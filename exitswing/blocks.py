"""Building blocks that cells share: a row of CMOS stages (inverters and always-on transmission
gates) between the template's rails, and the Metal3 track routes that join stages which do not
sit side by side. Every dimension comes from the rule table; the cell gives the finger sizes.

A stage row, bottom to top:
  VSS rail + ptap | NMOS fingers | the inverters' input poly bar (and a transmission gate's NMOS
  gate bar) | Metal2 bus (outputs; a transmission gate's input and output buses) | the PMOS gate
  bar of a transmission gate | PMOS fingers | ntap + VDD rail, the PMOS in an NWell.
An inverter's poly fingers run from its NMOS to its PMOS through its input bar; its drains join on
Metal1 and reach its output bus on Metal2; its sources go to the rails. A transmission gate's NMOS
gate is tied to VDD and its PMOS gate to VSS (always on): each gate bar runs left of the device to
a contact whose Metal2 column reaches its rail; its even source/drain columns are its input
(side "a"), the odd ones its output (side "b"), each on a Metal2 bus of its own.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from exitswing.devices import (CUT_RULE, Box, Drawing, Rppd, Tie, draw_mos, draw_ntap, draw_ptap, draw_rppd,
                               mos_length_um, rppd_size_um, tie_height_um)
from exitswing.rules import rule
from exitswing.template import HEIGHT_UM, rail_width_um, snap, snap_up


@dataclass(frozen=True)
class Inverter:
    name: str
    net_in: str
    net_out: str
    fingers: int                      # NMOS and PMOS alike (shared poly)


@dataclass(frozen=True)
class SplitInverter:
    """An inverter whose NMOS and PMOS have their own finger counts (their own poly): for a P/N
    ratio other than the row's."""
    name: str
    net_in: str
    net_out: str
    n_fingers: int
    p_fingers: int


@dataclass(frozen=True)
class PassGate:
    """Always-on transmission gate from net_a to net_b."""
    name: str
    net_a: str
    net_b: str
    n_fingers: int
    p_fingers: int


@dataclass
class RowPlan:
    """Vertical plan of a stage row for given finger widths (um)."""
    n_w: float
    p_w: float
    l: float
    n_y0: float = 0.0
    n_y1: float = 0.0
    p_y0: float = 0.0
    p_y1: float = 0.0
    ntap_y0: float = 0.0
    bar_h: float = 0.0
    in_bar_y0: float = 0.0            # inverter input bar / transmission gate NMOS gate bar
    bus_y: float = 0.0                # output bus (inverters) and a transmission gate's input bus
    bus2_y: float = 0.0               # a transmission gate's output bus
    pbar_y0: float = 0.0              # a transmission gate's PMOS gate bar
    nwell_y0: float = 0.0
    via_pad: float = 0.0


def row_plan(n_w: float, p_w: float, l_um: float, ptap_psd_top: float, ptap_top: float) -> RowPlan:
    p = RowPlan(n_w, p_w, l_um)
    p.via_pad = snap_up(max(rule("V1.a") + 2 * rule("V1.c1"), rule("M1.d") ** 0.5))
    p.bar_h = snap_up(rule("Cnt.a") + 2 * rule("Cnt.d"))
    p.ntap_y0 = ntap_y0_um()
    p.n_y0 = snap_up(max(ptap_psd_top + rule("pSD.j"), ptap_top + rule("Gat.d") + rule("Gat.c"), ptap_top + rule("Act.b")))
    p.n_y1 = snap(p.n_y0 + n_w)
    p.p_y1 = snap(p.ntap_y0 - rule("pSD.d1") - rule("pSD.i"))
    p.p_y0 = snap(p.p_y1 - p_w)
    p.nwell_y0 = snap(p.p_y0 - rule("NW.c"))
    p.in_bar_y0 = snap(p.n_y1 + rule("Gat.c"))
    m2_pitch = snap_up(p.via_pad + max(rule("M2.b"), rule("M2.e")))
    p.bus_y = snap(p.in_bar_y0 + p.bar_h + 0.5)
    p.bus2_y = snap(p.bus_y + m2_pitch)
    p.pbar_y0 = snap(p.p_y0 - rule("Gat.c") - p.bar_h)
    if p.nwell_y0 < p.n_y1 + rule("NW.d"):
        raise ValueError("stage row: NMOS too close to the NWell")
    if p.bus2_y + p.via_pad / 2 + rule("M1.e") > p.pbar_y0:
        raise ValueError("stage row: the middle zone cannot hold two buses and the PMOS gate bar")
    return p


@dataclass
class RowResult:
    x1: float = 0.0
    inputs: dict[str, list[float]] = field(default_factory=dict)          # net -> input pad x (on the bus)
    outputs: dict[str, list[tuple[float, float]]] = field(default_factory=dict)  # net -> bus span (x0, x1)
    stage_x0: dict[str, float] = field(default_factory=dict)
    bus_y: dict[str, float] = field(default_factory=dict)                  # net -> the height of its first bus
    pass_gate_x1: dict[str, float] = field(default_factory=dict)            # x of a gate's last column


def stage_length_um(stage, l_um: float) -> float:
    if isinstance(stage, Inverter):
        return mos_length_um(l_um, stage.fingers)
    return tie_margin_um() + mos_length_um(l_um, max(stage.n_fingers, stage.p_fingers))


def _ins_outs(stage) -> tuple[str, str]:
    return (stage.net_a, stage.net_b) if isinstance(stage, PassGate) else (stage.net_in, stage.net_out)


def tie_margin_um() -> float:
    """Room left of a transmission gate for its two gate-tie columns."""
    return snap_up(2 * (snap_up(rule("V1.a") / 2 + rule("M2.c1")) * 2 + max(rule("M2.b"), rule("M2.e"))) + 0.1)


def _via(d: Drawing, x: float, y: float, pad: float) -> None:
    a = rule("V1.a")
    d.via1(Box(x - a / 2, y - a / 2, x + a / 2, y + a / 2))
    d.rect("Metal1", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    d.rect("Metal2", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def draw_row(d: Drawing, plan: RowPlan, stages: list, x_start: float, gap_um: float) -> RowResult:
    """Draw the stages left to right from x_start, `gap_um` Activ to Activ; join each output bus to
    the next stage's input when that stage takes it, except a transmission gate's input: its gate-
    tie columns cross the bus, so the cell routes it (on Metal3, metal3_route). Returns where each
    net's pads and buses are."""
    H, rail_w = HEIGHT_UM, rail_width_um()
    pad = plan.via_pad
    m1_half = snap_up(rule("Cnt.a") / 2 + rule("M1.c1"))
    pad_half = snap_up(rule("Cnt.a") / 2 + rule("Cnt.d"))
    res = RowResult()
    x = x_start
    for stage in stages:
        res.stage_x0[stage.name] = x
        if isinstance(stage, Inverter):
            nf = stage.fingers
            mn = draw_mos(d, "n", x, plan.n_y0, plan.n_w, plan.l, nf, endcap_top_um=plan.p_y0 - plan.n_y1)
            mp = draw_mos(d, "p", x, plan.p_y0, plan.p_w, plan.l, nf)
            xc0 = mn.sd_boxes[0].xc
            d.rect("GatPoly", xc0 - pad_half, plan.in_bar_y0, mn.gate_boxes[-1].x1, plan.in_bar_y0 + plan.bar_h)
            cy = snap(plan.in_bar_y0 + plan.bar_h / 2)
            a = rule("Cnt.a")
            d.contacts(Box(xc0 - a / 2, cy - a / 2, xc0 + a / 2, cy + a / 2))
            d.rect("Metal1", xc0 - pad / 2, cy - m1_half, xc0 + pad / 2, plan.bus_y + pad / 2)
            _via(d, xc0, plan.bus_y, pad)
            res.inputs.setdefault(stage.net_in, []).append(xc0)
            res.bus_y.setdefault(stage.net_in, plan.bus_y)
            for i in range(0, nf + 1, 2):          # sources: NMOS to VSS, PMOS to VDD
                sn, sp = mn.sd_boxes[i], mp.sd_boxes[i]
                d.rect("Metal1", sn.x0, rail_w / 2, sn.x1, sn.y1)
                d.rect("Metal1", sp.x0, sp.y0, sp.x1, H - rail_w / 2)
            drains = []
            for i in range(1, nf + 1, 2):          # drains: NMOS to PMOS, a Via1 onto the bus each
                dn, dp = mn.sd_boxes[i], mp.sd_boxes[i]
                d.rect("Metal1", dn.x0, dn.y0, dn.x1, dp.y1)
                _via(d, dn.xc, plan.bus_y, pad)
                drains.append(dn.xc)
            d.rect("Metal2", drains[0] - pad / 2, plan.bus_y - pad / 2, drains[-1] + pad / 2, plan.bus_y + pad / 2)
            res.outputs.setdefault(stage.net_out, []).append((drains[0], drains[-1]))
            res.bus_y.setdefault(stage.net_out, plan.bus_y)
            x = snap(x + mos_length_um(plan.l, nf) + gap_um)
        else:
            x = _draw_split(d, plan, stage, x, res) + gap_um
    res.x1 = snap(x - gap_um)
    # adjacent links: an output bus runs right into the next stage's input pad on the main bus; a
    # transmission gate's output (on the upper bus) steps down to it right of the gate's columns
    m2_space = max(rule("M2.b"), rule("M2.e"))
    for a, b in zip(stages, stages[1:]):
        out_net, in_net = _ins_outs(a)[1], _ins_outs(b)[0]
        if out_net != in_net or isinstance(b, PassGate):
            continue
        x_out = max(x1 for _, x1 in res.outputs[out_net] if x1 < res.stage_x0[b.name])
        x_in = min(xi for xi in res.inputs[in_net] if xi > res.stage_x0[b.name])
        if isinstance(a, PassGate):
            x_jog = snap_up(res.pass_gate_x1[a.name] + pad + m2_space)
            d.rect("Metal2", x_out - pad / 2, plan.bus2_y - pad / 2, x_jog + pad / 2, plan.bus2_y + pad / 2)
            d.rect("Metal2", x_jog - pad / 2, plan.bus_y - pad / 2, x_jog + pad / 2, plan.bus2_y + pad / 2)
            x_out = x_jog
        d.rect("Metal2", x_out - pad / 2, plan.bus_y - pad / 2, x_in + pad / 2, plan.bus_y + pad / 2)
    return res


def _draw_split(d: Drawing, plan: RowPlan, g, x: float, res: RowResult) -> float:
    """A stage with its own NMOS and PMOS poly at x: gate contacts left of the devices on two
    Metal2 columns, then the devices. A PassGate ties the gate columns to the rails (NMOS to VDD,
    PMOS to VSS) and puts its even columns on the main bus (side a), its odd ones on the upper bus
    (side b). A SplitInverter joins both gate columns on the main bus (its input), its sources go
    to the rails, its drains to its output bus. Returns the right end."""
    H, rail_w = HEIGHT_UM, rail_width_um()
    pad = plan.via_pad
    a = rule("Cnt.a")
    pad_half = snap_up(a / 2 + rule("Cnt.d"))
    m2_line = snap_up(rule("V1.a") / 2 + rule("M2.c1"))
    m2_space = max(rule("M2.b"), rule("M2.e"))
    gate = isinstance(g, PassGate)
    x_tie_n = snap(x + m2_line + 0.05)                       # NMOS gate column
    x_tie_p = snap(x_tie_n + 2 * m2_line + m2_space)          # PMOS gate column
    x_dev = snap(x + tie_margin_um())
    mn = draw_mos(d, "n", x_dev, plan.n_y0, plan.n_w, plan.l, g.n_fingers,
                  endcap_top_um=plan.in_bar_y0 + plan.bar_h - plan.n_y1)
    mp = draw_mos(d, "p", x_dev, plan.p_y0, plan.p_w, plan.l, g.p_fingers,
                  endcap_bottom_um=plan.p_y0 - plan.pbar_y0)
    # gate bars, each run left to its contact; the contact's Metal2 column reaches the rail (gate)
    # or the main bus (inverter)
    for mos, y0, x_tie, rail_y in ((mn, plan.in_bar_y0, x_tie_n, H - rail_w / 2),
                                   (mp, plan.pbar_y0, x_tie_p, rail_w / 2)):
        to_y = rail_y if gate else plan.bus_y
        d.rect("GatPoly", x_tie - pad_half, y0, mos.gate_boxes[-1].x1, y0 + plan.bar_h)
        cy = snap(y0 + plan.bar_h / 2)
        d.contacts(Box(x_tie - a / 2, cy - a / 2, x_tie + a / 2, cy + a / 2))
        _via(d, x_tie, cy, pad)
        if gate:
            _via(d, x_tie, rail_y, pad)
        d.rect("Metal2", x_tie - m2_line, min(cy, to_y), x_tie + m2_line, max(cy, to_y))
    if not gate:        # the input bus joins both gate columns
        d.rect("Metal2", x_tie_n - pad / 2, plan.bus_y - pad / 2, x_tie_p + pad / 2, plan.bus_y + pad / 2)
    cols: dict[int, list] = {}
    for mos in (mn, mp):
        for i, box in enumerate(mos.sd_boxes):
            cols.setdefault(i, []).append((mos.kind, box))
    spans = {"a": [], "b": []}
    for i, boxes in sorted(cols.items()):
        xc = boxes[0][1].xc
        if not gate and i % 2 == 0:           # an inverter's sources: NMOS to VSS, PMOS to VDD
            for kind, box in boxes:
                y_lo, y_hi = (rail_w / 2, box.y1) if kind == "n" else (box.y0, H - rail_w / 2)
                d.rect("Metal1", box.x0, y_lo, box.x1, y_hi)
            continue
        side, y_bus = ("a", plan.bus_y) if (gate and i % 2 == 0) else \
            (("b", plan.bus2_y) if gate else ("b", plan.bus_y))
        strap = boxes[0][1]
        y_lo = min([b.y0 for _, b in boxes] + [y_bus - pad / 2])
        y_hi = max([b.y1 for _, b in boxes] + [y_bus + pad / 2])
        d.rect("Metal1", strap.x0, y_lo, strap.x1, y_hi)
        _via(d, xc, y_bus, pad)
        spans[side].append(xc)
    net_in, net_out = _ins_outs(g)
    y_out = plan.bus2_y if gate else plan.bus_y
    xs = spans["b"]
    d.rect("Metal2", min(xs) - pad / 2, y_out - pad / 2, max(xs) + pad / 2, y_out + pad / 2)
    res.bus_y.setdefault(net_out, y_out)
    res.outputs.setdefault(net_out, []).append((min(xs), max(xs)))
    if gate:
        xs = spans["a"]
        d.rect("Metal2", min(xs) - pad / 2, plan.bus_y - pad / 2, max(xs) + pad / 2, plan.bus_y + pad / 2)
        res.inputs.setdefault(net_in, []).append(min(xs))
        res.pass_gate_x1[g.name] = max(spans["a"] + spans["b"])
    else:
        res.inputs.setdefault(net_in, []).append(x_tie_n)
    res.bus_y.setdefault(net_in, plan.bus_y)
    return snap(x_dev + mos_length_um(plan.l, max(g.n_fingers, g.p_fingers)))


def metal3_route(d: Drawing, y_track: float, stubs: list[tuple[float, float]]) -> None:
    """Join points (x, y on Metal2) to a Metal3 track at y_track: a Metal2 stub from each point to
    the track, a Via2 there, and the Metal3 track across them."""
    v2_end = snap_up(rule("V2.a") / 2 + rule("M3.c1"))
    m2_half = snap_up(max(rule("M2.a"), rule("V2.a") + 2 * rule("M2.c1")) / 2)
    for x, y in stubs:
        lo, hi = (y_track - v2_end, y) if y_track < y else (y, y_track + v2_end)
        d.rect("Metal2", x - m2_half, lo, x + m2_half, hi)
        v = rule("V2.a")
        d.via2(Box(x - v / 2, y_track - v / 2, x + v / 2, y_track + v / 2))
    xs = [x for x, _ in stubs]
    d.rect("Metal3", min(xs) - v2_end, y_track - rule("M3.a") / 2, max(xs) + v2_end, y_track + rule("M3.a") / 2)


# -- power straps -------------------------------------------------------------------------------

@dataclass
class PowerBands:
    """What power_bands drew: the TopMetal1 straps (the LEF's upper-metal power pins) and, per net,
    the band (y0, y1) over its Metal1 rail that holds the via stack Metal1 -> TopMetal1."""
    straps: dict[str, Box] = field(default_factory=dict)     # net -> TopMetal1 strap
    rows: dict[str, dict[str, tuple[float, float]]] = field(default_factory=dict)   # net -> cut -> (y0, y1)


TOP_STACK = (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"),
             ("Via4", "Metal4", "Metal5"), ("TopVia1", "Metal5", "TopMetal1"))


def power_bands(d: Drawing, width: float, keep_out_um: dict[str, dict[str, float]] | None = None) -> PowerBands:
    """VDD and VSS on TopMetal1, each a strap in its half of the cell (TopMetal1 carries the cell's whole
    current from any one feed point, which Metal4/Metal5 inside 7.56 um cannot: 2 mA/um against
    15 mA/um), joined to its Metal1 rail by a via stack along the full width: one row of cuts on
    each of Via1..Via4 over the rail and one row of TopVia1, so that every strap that meets the
    rail finds a via within one cut pitch and the rail carries no current along its length.

    The straps run from side edge to side edge (copies side by side join them) and keep half the
    TopMetal1 space from the top and bottom edges, with the TopMetal1 space between them at
    mid-height: copies stacked in the rows above and below keep TM1.b from them at any site offset.
    A strap reaching the edge met a staggered copy's over the overlap only, one site, under TM1.a
    (issue 28); Metal1..Metal5 bands, whose width and space are under a site, may reach it.
    Metal2..Metal4 keep to the rail's band; Metal5 widens inward to hold the TopVia1 row, which
    sits inside the strap with TopMetal1's enclosure (a Metal4 widened with it put a supply plate
    one level over the signal tracks under the rails: +2 fF on OUTP/OUTN). keep_out_um: net -> layer
    -> the distance the band's metal keeps from its inner edge to the cell's own metal (e.g.
    Metal2 stubs ending near the VDD rail): the band of that layer is trimmed to it. Cut rows stay
    half a cut space from the side edges, so that copies abutted side by side keep the cut
    spacing, and the TopVia1 row keeps TopMetal1's enclosure from them."""
    keep_out_um = keep_out_um or {}
    H, rail_w = HEIGHT_UM, rail_width_um()
    tm1_space = rule("TM1.b")
    tv1_a, tv1_enc_m5, tv1_enc_tm1 = rule("TV1.a"), rule("TV1.c"), rule("TV1.d")
    res = PowerBands()
    edge_gap = snap_up(tm1_space / 2)          # each strap from its edge: half TM1.b
    strap_h = snap((H - 2 * edge_gap - tm1_space) / 2)
    for net, (y0, y1), edge in (("VSS", (edge_gap, edge_gap + strap_h), 0.0),
                                ("VDD", (H - edge_gap - strap_h, H - edge_gap), H)):
        strap = d.rect("TopMetal1", 0, y0, width, y1)
        d.pin("TopMetal1", net, strap)
        res.straps[net] = strap
        inward = 1 if edge == 0.0 else -1
        rail_inner = edge + inward * rail_w
        # TopVia1 row: TopMetal1's enclosure inside the strap's outer edge; Metal5 widens to hold
        # it, Metal4 keeps to the rail's band (no wider supply plate over the signal tracks under
        # the rails than the via stack needs)
        tv_near = edge + inward * (edge_gap + tv1_enc_tm1)
        tv_far = tv_near + inward * tv1_a
        m5_inner = tv_far + inward * tv1_enc_m5
        bands = {"Metal1": rail_inner, "Metal2": rail_inner, "Metal3": rail_inner,
                 "Metal4": rail_inner, "Metal5": m5_inner}
        for name, inner in bands.items():
            inner -= inward * keep_out_um.get(net, {}).get(name, 0.0)
            if name != "Metal1":                      # the rail itself is the template's
                d.rect(name, 0, min(edge, inner), width, max(edge, inner))
            bands[name] = inner
        # the cut rows of Via1..Via4 centred on the narrowest band of the two metals they join
        lo_edge = edge
        for via, lower, upper in TOP_STACK[:-1]:
            a = rule(f"{CUT_RULE[via]}.a")
            inner = bands[lower] if abs(bands[lower] - edge) < abs(bands[upper] - edge) else bands[upper]
            yc = snap((lo_edge + inner) / 2)
            x_in = snap_up(rule(f"{CUT_RULE[via]}.b") / 2)
            d.cuts(via, Box(x_in, yc - a / 2, width - x_in, yc + a / 2))
            res.rows.setdefault(net, {})[via] = (snap(yc - a / 2), snap(yc + a / 2))
        x_in = snap_up(max(rule("TV1.b") / 2, tv1_enc_tm1))
        d.cuts("TopVia1", Box(x_in, min(tv_near, tv_far), width - x_in, max(tv_near, tv_far)))
        res.rows[net]["TopVia1"] = (snap(min(tv_near, tv_far)), snap(max(tv_near, tv_far)))
    return res


# -- ties ---------------------------------------------------------------------------------------

TIE_INSET_UM = 0.2    # the substrate tie's Activ from the cell's side edges


def nwell_top_um() -> float:
    """The NWell stops half its spacing under the top edge: a copy mirrored above (MX, sharing VDD)
    keeps NW.b, and each copy's NWell stays its own net with its own ntap1 (LVS of that array)."""
    return snap(HEIGHT_UM - rule("NW.b") / 2)


def ntap_y0_um() -> float:
    """The NWell tie's Activ bottom: NW.e inside the NWell's top, under the VDD rail's inner edge."""
    return snap(nwell_top_um() - rule("NW.e") - tie_height_um())


def nwell_with_tie(d: Drawing, x0: float, x1: float, y0: float) -> Tie:
    """An NWell from y0 up to nwell_top_um() between x0 and x1, its ntap1 along the top (NW.e
    inside it) and the tie's Metal1 run up into the VDD rail."""
    H, rail_w = HEIGHT_UM, rail_width_um()
    d.rect("NWell", x0, y0, x1, nwell_top_um())
    tie = draw_ntap(d, x0 + rule("NW.e"), x1 - rule("NW.e"), ntap_y0_um())
    d.rect("Metal1", tie.activ.x0, tie.activ.y0 + rule("Cnt.c") - rule("M1.c1"), tie.activ.x1, H - rail_w / 2)
    return tie


def ptap_under_vss(d: Drawing, width: float) -> Tie:
    """The substrate tie (ptap1) along the cell under the VSS rail, its contacts centred on it. Its
    pSD is a band over the whole width from the bottom edge: a copy mirrored below (MX, sharing
    VSS) merges with it at any site offset over their overlap, at least a site (over pSD.a), or
    keeps a site from it (over pSD.b); a pSD stopping short of the side edges met a staggered
    copy's over a neck (issue 28: pSD.a)."""
    return draw_ptap(d, TIE_INSET_UM, width - TIE_INSET_UM, snap(rail_width_um() / 2 - tie_height_um() / 2),
                     psd_band=(0.0, width, 0.0))


# -- loads and gate risers ----------------------------------------------------------------------

def upright_load_y0_um(w_um: float, l_um: float) -> float:
    """An upright rppd's EXTBlock bottom: its top half the EXTBlock/pSD spacing under the top edge."""
    _, dy = rppd_size_um(w_um, l_um, vertical=True)
    return snap(HEIGHT_UM - max(rule("EXTB.b"), rule("pSD.b")) / 2 - dy)


def upright_load(d: Drawing, x0: float, w_um: float, l_um: float, to_metal3: bool = True) -> Rppd:
    """An rppd load standing under the VDD rail (current along y): its top contact row's Metal1 runs
    up into the rail over the whole row, so the current enters the rail (and its via stack) across
    the body's width; its bottom row carries a Via1 row and a Metal2 pad, and (to_metal3) a Via2
    row to land on a Metal3 bus the caller draws over it. Returns the rppd (term_left: the bottom
    row)."""
    H, rail_w = HEIGHT_UM, rail_width_um()
    v1_a, v2_a = rule("V1.a"), rule("V2.a")
    r = draw_rppd(d, x0, upright_load_y0_um(w_um, l_um), w_um, l_um, vertical=True)
    top, bottom = r.term_right, r.term_left
    d.rect("Metal1", top.x0, top.y0, top.x1, H - rail_w / 2)
    # the bottom row's pads: the row's length, or one via with its endcaps on a narrow body
    x_in = snap_up(max(rule("V1.c1"), rule("M2.c1"), rule("M3.c1")))
    pad_h = snap(v1_a + 2 * rule("V1.c"))
    half = max((bottom.x1 - bottom.x0) / 2, snap_up(v1_a / 2 + x_in), snap_up(rule("M1.d") / pad_h / 2))
    px0, px1 = snap(bottom.xc - half), snap(bottom.xc + half)
    d.rect("Metal1", px0, snap(bottom.yc - pad_h / 2), px1, snap(bottom.yc + pad_h / 2))
    d.via1(Box(px0 + x_in, bottom.yc - v1_a / 2, px1 - x_in, bottom.yc + v1_a / 2))
    d.rect("Metal2", px0, snap(bottom.yc - v1_a / 2 - rule("M2.c1")), px1, snap(bottom.yc + v1_a / 2 + rule("M2.c1")))
    if to_metal3:
        d.via2(Box(px0 + x_in, bottom.yc - v2_a / 2, px1 - x_in, bottom.yc + v2_a / 2))
    return r


def gate_riser_pads() -> dict[str, float]:
    """The pads of a gate riser's via pair under a Metal3 track, lying along the track (endcap
    enclosure at their ends, side enclosure above and below: close under a rail they keep its
    space): Metal1 around the Via1 and Metal2 between Via1 and Via2 (with the Metal2 area)."""
    h2 = snap_up(max(rule("M2.a"), rule("V2.a") + 2 * rule("V2.c")))
    return {"h1": snap_up(rule("V1.a") + 2 * rule("V1.c")), "w1": snap_up(rule("V1.a") + 2 * rule("V1.c1")),
            "h2": h2, "w2": snap_up(max(rule("V2.a") + 2 * rule("V2.c1"), rule("M2.d") / h2))}


def gate_riser(d: Drawing, x: float, y_from: float, y_track: float) -> None:
    """A gate strap at y_from rises on Metal1 to Via1 + Metal2 pad + Via2 under a Metal3 track."""
    pads = gate_riser_pads()
    v1_a, v2_a = rule("V1.a"), rule("V2.a")
    m1_half = snap_up(rule("Cnt.a") / 2 + rule("M1.c1"))
    d.rect("Metal1", x - m1_half, y_from, x + m1_half, y_track)
    d.rect("Metal1", x - pads["w1"] / 2, y_track - pads["h1"] / 2, x + pads["w1"] / 2, y_track + pads["h1"] / 2)
    d.via1(Box(x - v1_a / 2, y_track - v1_a / 2, x + v1_a / 2, y_track + v1_a / 2))
    d.rect("Metal2", x - pads["w2"] / 2, y_track - pads["h2"] / 2, x + pads["w2"] / 2, y_track + pads["h2"] / 2)
    d.via2(Box(x - v2_a / 2, y_track - v2_a / 2, x + v2_a / 2, y_track + v2_a / 2))


def power_em_elements(power: PowerBands, strap_current: dict[str, list],
                      stacks: list[tuple[str, str, tuple[float, float], list]]) -> list[dict]:
    """The EM elements of the supplies (exitswing/signoff/em.py): each TopMetal1 strap with its net's
    whole current from a feed at either end, and every cut row of the via stack over each x span
    where a current is drawn. strap_current: net -> current; stacks: (net, what, (x0, x1), current)."""
    el = []
    for net, current in strap_current.items():
        s = power.straps[net]
        el.append(dict(name=f"{net} TopMetal1 strap", kind="metal", layers=["TopMetal1"], flow="x",
                       window=[s.x0, s.y0, s.x1, s.y1], current=current))
    for net, what, (x0, x1), current in stacks:
        for cut, _, _ in TOP_STACK:             # each cut row of the stack, over where the current is drawn
            y0, y1 = power.rows[net][cut]
            el.append(dict(name=f"{net} stack over the {what}: {cut}", kind="cuts", layer=cut,
                           window=[snap(x0), y0, snap(x1), y1], current=current))
    return el
