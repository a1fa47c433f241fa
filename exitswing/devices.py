"""Device drawing for SG13G2 from the rule table: gdstk polygons only.

Every dimension comes from exitswing.rules (the kit's DRC deck), every layer number from
exitswing.layers (the kit's layer map). Coordinates are in um, snapped to the kit grid.

Devices: sg13_lv_nmos, sg13_lv_pmos (multi-finger, one contact column per source/drain),
rppd (poly resistor with its PolyRes/EXTBlock/SalBlock/pSD markers), ptap1 and ntap1 ties
(with the Substrate marker and the 'sub!' / 'well' texts that make LVS see them), contacts, vias.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from .layers import layer
from .rules import rule
from .template import snap, snap_up


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def xc(self) -> float:
        return snap((self.x0 + self.x1) / 2)

    @property
    def yc(self) -> float:
        return snap((self.y0 + self.y1) / 2)

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0


# each cut layer's rule prefix in the deck (size X.a, space X.b)
CUT_RULE = {"Cont": "Cnt", "Via1": "V1", "Via2": "V2", "Via3": "V3", "Via4": "V4", "TopVia1": "TV1"}


class Drawing:
    """A gdstk cell with rule-aware drawing helpers."""

    def __init__(self, name: str):
        self.name = name
        self.cell = gdstk.Cell(name)

    # -- primitives -------------------------------------------------------
    def rect(self, layer_name: str, x0, y0, x1, y1, purpose: str = "drawing") -> Box:
        x0, y0, x1, y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))
        lay, dt = layer(layer_name, purpose)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
        return Box(x0, y0, x1, y1)

    def text(self, layer_name: str, purpose: str, string: str, x, y) -> None:
        lay, dt = layer(layer_name, purpose)
        self.cell.add(gdstk.Label(string, (snap(x), snap(y)), layer=lay, texttype=dt))

    def pin(self, layer_name: str, net: str, box: Box) -> None:
        """A pin: the pin shape (datatype 2, for LEF and DRC Pin.* rules) over drawn metal, and the
        net label (datatype 25) with its origin inside the metal, which is what LVS reads."""
        self.rect(layer_name, box.x0, box.y0, box.x1, box.y1, "pin")
        self.text(layer_name, "label", net, box.xc, box.yc)

    # -- cuts ---------------------------------------------------------------
    def cut_array(self, cut: str, box: Box, size: float, space: float) -> int:
        """Fill box with a centred array of square cuts; returns the count (>= 1 or error)."""
        pitch = size + space
        nx = int((box.w - size) / pitch + 1e-9) + 1
        ny = int((box.h - size) / pitch + 1e-9) + 1
        if box.w < size - 1e-9 or box.h < size - 1e-9:
            raise ValueError(f"{cut}: box {box} cannot hold one {size} um cut")
        x_start = snap(box.x0 + (box.w - (nx - 1) * pitch - size) / 2)
        y_start = snap(box.y0 + (box.h - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = x_start + i * pitch
                y = y_start + j * pitch
                self.rect(cut, x, y, x + size, y + size)
        return nx * ny

    def cuts(self, cut: str, box: Box) -> int:
        """An array of `cut` (Cont, Via1..Via4, TopVia1) at its rule size and space inside box."""
        key = CUT_RULE[cut]
        return self.cut_array(cut, box, rule(f"{key}.a"), rule(f"{key}.b"))

    def contacts(self, box: Box) -> int:
        """Cont array inside box (box is the allowed area of the cuts themselves)."""
        return self.cuts("Cont", box)

    def via1(self, box: Box) -> int:
        return self.cuts("Via1", box)

    def via2(self, box: Box) -> int:
        return self.cuts("Via2", box)

    def via_stack(self, x: float, y: float, top: str) -> None:
        """A single via stack centred at (x, y) from Metal1 up to `top` ('Metal2' or 'Metal3'),
        with endcap enclosure on every side (simplest rule-clean landing pads)."""
        levels = [("Via1", "Metal1", "Metal2", "V1"), ("Via2", "Metal2", "Metal3", "V2")]
        for via, lower, upper, key in levels:
            a = rule(f"{key}.a")
            enc = max(rule("M1.c1"), rule("M2.c1"), rule("M3.c1"))
            half = snap_up(a / 2 + enc)
            # pads at least min width and min area
            for metal, mkey in ((lower, lower.replace("Metal", "M")), (upper, upper.replace("Metal", "M"))):
                side = max(2 * half, rule(f"{mkey}.a"))
                area_min = rule(f"{mkey}.d")
                if side * side < area_min:
                    side = snap_up(area_min ** 0.5)
                self.rect(metal, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
            self.rect(via, x - a / 2, y - a / 2, x + a / 2, y + a / 2)
            if upper == top:
                break

    def add_to(self, lib: gdstk.Library) -> gdstk.Cell:
        lib.add(self.cell)
        return self.cell

    def write(self, out_dir) -> "Path":
        """out_dir/<name>.gds, and beside it the EM elements the generator set on the drawing
        (em_elements: where the DC current flows, for the EM gate)."""
        from pathlib import Path

        from .signoff.em import write_elements
        out_dir = Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.add_to(lib)
        path = out_dir / f"{self.name}.gds"
        lib.write_gds(path)
        if hasattr(self, "em_elements"):
            write_elements(path, self.em_elements)
        return path


def contact_column(d: Drawing, xc: float, y0: float, y1: float) -> Box:
    """A column of contacts centred at xc between y0 and y1, and the Metal1 strap exactly over it
    (Cont width, endcap enclosure at both ends); returns the strap."""
    cnt_a, cnt_b = rule("Cnt.a"), rule("Cnt.b")
    cbox = Box(xc - cnt_a / 2, y0, xc + cnt_a / 2, y1)
    d.contacts(cbox)
    ny = int((cbox.h - cnt_a) / (cnt_a + cnt_b) + 1e-9) + 1
    span = (ny - 1) * (cnt_a + cnt_b) + cnt_a
    yc0 = snap(cbox.y0 + (cbox.h - span) / 2)
    return d.rect("Metal1", xc - cnt_a / 2, yc0 - rule("M1.c1"), xc + cnt_a / 2, yc0 + span + rule("M1.c1"))


def contact_row(d: Drawing, yc: float, x0: float, x1: float) -> Box:
    """A row of contacts centred at yc between x0 and x1, and the Metal1 strap exactly over it
    (Cont height, endcap enclosure at both ends); returns the strap."""
    cnt_a, cnt_b = rule("Cnt.a"), rule("Cnt.b")
    cbox = Box(x0, yc - cnt_a / 2, x1, yc + cnt_a / 2)
    d.contacts(cbox)
    nx = int((cbox.w - cnt_a) / (cnt_a + cnt_b) + 1e-9) + 1
    span = (nx - 1) * (cnt_a + cnt_b) + cnt_a
    xc0 = snap(cbox.x0 + (cbox.w - span) / 2)
    return d.rect("Metal1", xc0 - rule("M1.c1"), yc - cnt_a / 2, xc0 + span + rule("M1.c1"), yc + cnt_a / 2)


# -- MOSFETs ------------------------------------------------------------------

@dataclass
class Mos:
    kind: str                    # 'n' or 'p'
    activ: Box
    w_finger_um: float
    l_um: float
    fingers: int
    sd_boxes: list[Box] = field(default_factory=list)    # Metal1 over each source/drain column
    gate_boxes: list[Box] = field(default_factory=list)  # GatPoly fingers (with end caps)

    @property
    def w_um(self) -> float:
        return round(self.w_finger_um * self.fingers, 4)


def sd_pitch_um(l_um: float) -> float:
    """Gate-to-gate pitch with one contact column between gates."""
    return snap_up(l_um + rule("Cnt.a") + 2 * rule("Cnt.f"))


def sd_end_um() -> float:
    """Activ beyond the outer gate: contact plus its Activ enclosure and gate space."""
    return snap_up(max(rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f"), rule("Act.c")))


def mos_length_um(l_um: float, fingers: int) -> float:
    return snap(fingers * l_um + (fingers - 1) * (sd_pitch_um(l_um) - l_um) + 2 * sd_end_um())


def draw_mos(d: Drawing, kind: str, x0: float, y0: float, w_finger_um: float, l_um: float,
             fingers: int, endcap_bottom_um: float | None = None, endcap_top_um: float | None = None) -> Mos:
    """Multi-finger MOSFET with Activ lower-left at (x0, y0). Source/drain columns alternate
    starting with column 0 at the left; each gets a contact column and a Metal1 strap exactly
    over it (endcap enclosure). Poly fingers extend Gat.c past the Activ unless longer end caps
    are asked for (to reach a poly bar). pSD is drawn for PMOS; NWell is the caller's."""
    cnt_a, cnt_c, cnt_f = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.f")
    length = mos_length_um(l_um, fingers)
    activ = d.rect("Activ", x0, y0, x0 + length, y0 + w_finger_um)
    mos = Mos(kind, activ, w_finger_um, l_um, fingers)
    pitch = sd_pitch_um(l_um)
    end = sd_end_um()
    cap_b = rule("Gat.c") if endcap_bottom_um is None else endcap_bottom_um
    cap_t = rule("Gat.c") if endcap_top_um is None else endcap_top_um
    for i in range(fingers + 1):
        # contact column centre
        if i == 0:
            xc = x0 + cnt_c + cnt_a / 2
        elif i == fingers:
            xc = x0 + length - cnt_c - cnt_a / 2
        else:
            xc = x0 + end + (i - 1) * pitch + l_um + cnt_f + cnt_a / 2
        mos.sd_boxes.append(contact_column(d, snap(xc), y0 + cnt_c, y0 + w_finger_um - cnt_c))
    for i in range(fingers):
        gx0 = snap(x0 + end + i * pitch)
        g = d.rect("GatPoly", gx0, y0 - cap_b, gx0 + l_um, y0 + w_finger_um + cap_t)
        mos.gate_boxes.append(g)
    if kind == "p":
        enc = rule("pSD.c")
        gate_enc = rule("pSD.i")
        d.rect("pSD", activ.x0 - enc, activ.y0 - max(enc, gate_enc), activ.x1 + enc, activ.y1 + max(enc, gate_enc))
    return mos


# -- rppd -------------------------------------------------------------------------

@dataclass
class Rppd:
    body: Box          # PolyRes: w (y) by l (x)
    poly: Box
    term_left: Box     # Metal1 over the left contact column
    term_right: Box
    marker: Box        # the EXTBlock, the outermost shape


def rppd_head_um() -> float:
    """Poly from the end of the body (SalBlock edge) to the poly end: Rppd.c, contact, Cnt.d."""
    return snap_up(rule("Rppd.c") + rule("Cnt.a") + rule("Cnt.d"))


def rppd_size_um(w_um: float, l_um: float, vertical: bool = False) -> tuple[float, float]:
    """(x, y) extent of the EXTBlock of an rppd drawn by draw_rppd (vertical: current along y)."""
    ext = max(rule("Rppd.d"), rule("Rppd.b"))
    along, across = snap(l_um + 2 * rppd_head_um() + 2 * ext), snap(w_um + 2 * max(ext, rule("Sal.c")))
    return (across, along) if vertical else (along, across)


def draw_rppd(d: Drawing, x0: float, y0: float, w_um: float, l_um: float, vertical: bool = False) -> Rppd:
    """rppd with its body w across by l along the current; (x0, y0) is the lower-left of the
    EXTBlock. Horizontal (default): current along x, terminals are contact columns (term_left,
    term_right). vertical: current along y, terminals are contact rows (term_left is the bottom
    row, term_right the top one). LVS reads w as the poly width and l as the SalBlock length:
    PolyRes is drawn exactly over the body. Contacts sit exactly Rppd.c from the SalBlock (a
    minimum and a maximum)."""
    ext = max(rule("Rppd.d"), rule("Rppd.b"))
    sal_ext = rule("Sal.c")
    margin = max(ext, sal_ext)           # across the current
    head = rppd_head_um()
    cnt_a, cnt_d = rule("Cnt.a"), rule("Cnt.d")
    size_x, size_y = rppd_size_um(w_um, l_um, vertical)

    def box(a0, b0, a1, b1) -> tuple[float, float, float, float]:
        """(along, across) in the device's frame -> (x0, y0, x1, y1)."""
        return (b0, a0, b1, a1) if vertical else (a0, b0, a1, b1)

    o_along, o_across = (y0, x0) if vertical else (x0, y0)
    pa0, pb0 = snap(o_along + ext), snap(o_across + margin)
    poly = d.rect("GatPoly", *box(pa0, pb0, pa0 + 2 * head + l_um, pb0 + w_um))
    body = d.rect("PolyRes", *box(pa0 + head, pb0, pa0 + head + l_um, pb0 + w_um))
    d.rect("SalBlock", *box(pa0 + head, pb0 - sal_ext, pa0 + head + l_um, pb0 + w_um + sal_ext))
    # pSD and EXTBlock share one outline that also covers the SalBlock's extension past the poly
    d.rect("pSD", x0, y0, x0 + size_x, y0 + size_y)
    marker = d.rect("EXTBlock", x0, y0, x0 + size_x, y0 + size_y)
    terms = []
    for c in (pa0 + head - rule("Rppd.c") - cnt_a / 2, pa0 + head + l_um + rule("Rppd.c") + cnt_a / 2):
        if vertical:
            terms.append(contact_row(d, snap(c), pb0 + cnt_d, pb0 + w_um - cnt_d))
        else:
            terms.append(contact_column(d, snap(c), pb0 + cnt_d, pb0 + w_um - cnt_d))
    return Rppd(body, poly, terms[0], terms[1], marker)


# -- ties ---------------------------------------------------------------------------

@dataclass
class Tie:
    activ: Box
    contacts: int

    @property
    def area_um2(self) -> float:
        return round(self.activ.w * self.activ.h, 6)

    @property
    def perimeter_um(self) -> float:
        return round(2 * (self.activ.w + self.activ.h), 6)


def tie_height_um() -> float:
    return snap_up(rule("Cnt.a") + 2 * rule("Cnt.c"))


def draw_ptap(d: Drawing, x0: float, x1: float, y0: float,
              psd_band: tuple[float, float, float] | None = None) -> Tie:
    """Substrate tie (ptap1): P+ Activ strip with one contact row, the Substrate marker over it and
    the text 'sub!' that makes the kit's LVS extract it as a ptap1 device. psd_band = (x0, x1, y):
    the pSD runs from y (a cell's edge) to its enclosure past the tie, over x0..x1 (the cell's
    width): a band, so that a copy stacked across that edge at any offset merges its pSD with it
    over their whole overlap instead of spacing it or meeting it over a neck."""
    h = tie_height_um()
    activ = d.rect("Activ", x0, y0, x1, y0 + h)
    n = d.contacts(Box(x0 + rule("Cnt.c"), y0 + rule("Cnt.c"), x1 - rule("Cnt.c"), y0 + h - rule("Cnt.c")))
    enc = rule("pSD.c1")
    if psd_band is None:
        d.rect("pSD", x0 - enc, y0 - enc, x1 + enc, y0 + h + enc)
    else:
        bx0, bx1, edge_y = psd_band
        d.rect("pSD", min(bx0, x0 - enc), min(edge_y, y0 - enc), max(bx1, x1 + enc), y0 + h + enc)
    d.rect("Substrate", x0, y0, x1, y0 + h)
    d.text("TEXT", "drawing", "sub!", activ.xc, activ.yc)
    return Tie(activ, n)


def draw_ntap(d: Drawing, x0: float, x1: float, y0: float) -> Tie:
    """NWell tie (ntap1): N+ Activ strip with one contact row and the text 'well' in the NWell
    (the NWell itself is drawn by the caller, enclosing it by NW.e)."""
    h = tie_height_um()
    activ = d.rect("Activ", x0, y0, x1, y0 + h)
    n = d.contacts(Box(x0 + rule("Cnt.c"), y0 + rule("Cnt.c"), x1 - rule("Cnt.c"), y0 + h - rule("Cnt.c")))
    d.text("TEXT", "drawing", "well", activ.xc, activ.yc)
    return Tie(activ, n)
