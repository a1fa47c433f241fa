"""LEF abstract of a cell, generated from its GDS, and an independent check of a LEF against the GDS.

write_lef follows the kit's own block LEFs (libs.ref/sg13g2_sram/lef): VERSION 5.7, no UNITS (the
tech LEF holds DATABASE MICRONS 1000), CLASS BLOCK, ORIGIN 0 0, FOREIGN <cell> 0 0, no SITE, OBS on
routing layers only. Two choices differ from the sram and are ours:
- SYMMETRY X Y without R90: the template's rails, VBN line and Metal2 pin tracks only line up with
  neighbours in the unrotated orientations.
- VDD/VSS carry SHAPE ABUTMENT as in the kit's stdcell LEF: the rails are shared by abutment.
OBS per layer is the drawn metal minus the pin rectangles of that layer, as in the sram LEF where no
OBS overlaps a pin of its own layer; the rest of a pin net's metal stays obstruction. Over the
analog area (from the first rppd load to the last, full height: loads, pair and tail) OBS is solid
on every layer up to the highest pin layer, so that a router cannot pass over the pair or the
loads, minus the pins of that layer (with their spacing) and minus an access corridor over each
signal pin of the layer below (so a via can drop onto it from above).

check_lef reads the LEF text with its own small parser and the GDS with gdstk (write_lef uses
klayout.db), so a bug in one path does not hide itself in the other.
"""
from __future__ import annotations

import functools
import math
import re
from pathlib import Path

import gdstk
import klayout.db as db

from exitswing import CELLS_DIR, kit
from exitswing.build import build_gds, cell_spec
from exitswing.layers import layer
from exitswing.template import HEIGHT_UM, SITE_UM, vbn_y_um

DBU_UM = 0.001                      # the tech LEF's DATABASE MICRONS 1000: LEF coordinates are whole nm
SITE_NM = round(SITE_UM * 1000)
HEIGHT_NM = round(HEIGHT_UM * 1000)
LEF_DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "OUTPUT TRISTATE", "FEEDTHRU"}
LEF_USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}
SUPPLY_USES = {"POWER", "GROUND"}
UPPER_SUPPLY_LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1")   # where a block's grid reaches VDD/VSS


class LefError(ValueError):
    """The GDS or the cell spec cannot be written as a LEF abstract (message says why)."""


def tech_lef() -> Path:
    return kit.stdcell_dir() / "lef" / "sg13g2_tech.lef"


def routing_layers() -> tuple[str, ...]:
    """The kit tech LEF's ROUTING layers, bottom up (Metal1 .. TopMetal2)."""
    return _read_routing_layers(tech_lef())


@functools.lru_cache(maxsize=None)
def _read_routing_layers(path: Path) -> tuple[str, ...]:
    if not path.is_file():
        raise kit.NoKitError(f"nokit: {path} is missing")
    names, current = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "LAYER":
            current = words[1]
        elif current and words[:2] == ["TYPE", "ROUTING"]:
            names.append(current)
            current = None
    if not names:
        raise kit.NoKitError(f"nokit: {path} lists no ROUTING layer")
    return tuple(names)


def _um(value_nm: int) -> str:
    """A coordinate in um with 3 decimals (exact: coordinates are whole nm)."""
    sign = "-" if value_nm < 0 else ""
    value_nm = abs(value_nm)
    return f"{sign}{value_nm // 1000}.{value_nm % 1000:03d}"


def _rect_line(box: db.Box, indent: str) -> str:
    return f"{indent}RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def boxes(region: db.Region, what: str) -> list[db.Box]:
    """Rectangles covering a Manhattan region, sorted bottom-up then left-right."""
    found = []
    for piece in region.merged().decompose_convex_to_region(db.Polygon.PO_any).each():
        if not piece.is_box():
            raise LefError(f"{what}: a non-rectangular piece {piece} (only Manhattan shapes are written)")
        found.append(piece.bbox())
    return sorted(found, key=lambda b: (b.bottom, b.left, b.top, b.right))


class GdsReader:
    """The top cell of a GDS as klayout regions and labels, in integer nm."""

    def __init__(self, gds: Path, cell: str):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        if abs(self.layout.dbu - DBU_UM) > 1e-12:
            raise LefError(f"{gds.name}: database unit {self.layout.dbu} um, expected {DBU_UM} um")
        if not self.layout.has_cell(cell):
            raise LefError(f"{gds.name}: no cell {cell}")
        self.top = self.layout.cell(cell)

    def region(self, layer_datatype: tuple[int, int]) -> db.Region:
        index = self.layout.find_layer(*layer_datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def labels(self, layer_datatype: tuple[int, int]) -> list[tuple[str, db.Point]]:
        index = self.layout.find_layer(*layer_datatype)
        if index is None:
            return []
        return [(t.string, t.position()) for t in db.Texts(self.top.begin_shapes_rec(index)).each()]


def _boundary_box(gds: GdsReader, cell: str) -> db.Box:
    boundary = gds.region(layer("prBoundary", "boundary")).merged()
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{cell}: the prBoundary must be one rectangle, found {boundary.count()} shape(s)")
    box = boundary.bbox()
    if (box.left, box.bottom) != (0, 0):
        raise LefError(f"{cell}: prBoundary starts at ({_um(box.left)}, {_um(box.bottom)}), not at the origin")
    if box.width() % SITE_NM:
        raise LefError(f"{cell}: width {_um(box.width())} um is not a whole number of {SITE_UM} um sites")
    if box.height() != HEIGHT_NM:
        raise LefError(f"{cell}: height {_um(box.height())} um, the template's is {HEIGHT_UM} um")
    return box


def pin_shapes(gds: GdsReader, cell: str, internal: frozenset[str] = frozenset()) -> dict[str, dict[str, list[db.Polygon]]]:
    """net -> routing layer -> the merged pin shapes (datatype 2) that hold that net's label.
    internal: nets the layout names by a label only (the benches probe them); they are no pins,
    and such a label on a pin shape is an error."""
    nets: dict[str, dict[str, list[db.Polygon]]] = {}
    for name in routing_layers():
        labels = gds.labels(layer(name, "label"))
        pins = list(gds.region(layer(name, "pin")).merged().each())
        held = set()
        for pin in pins:
            inside = {text for text, point in labels if pin.inside(point)}
            if not inside:
                raise LefError(f"{cell}: a {name} pin shape at {pin.bbox()} holds no label")
            if len(inside) > 1:
                raise LefError(f"{cell}: a {name} pin shape at {pin.bbox()} holds labels {sorted(inside)}")
            net = inside.pop()
            nets.setdefault(net, {}).setdefault(name, []).append(pin)
            held.update(i for i, (text, point) in enumerate(labels) if pin.inside(point))
        for i, (text, point) in enumerate(labels):
            if text in internal:
                if i in held:
                    raise LefError(f"{cell}: internal net {text} has a {name} pin shape")
                continue
            if i not in held:
                raise LefError(f"{cell}: label {text} on {name} at {point} lies on no {name} pin shape")
    return nets


def write_lef(gds: Path, cell: str, cell_spec: dict, out: Path) -> str:
    """Write the LEF abstract of `cell` from its GDS to `out`; returns the text.

    cell_spec is cells/<cell>/spec.toml as a dict: its [pins] give DIRECTION, USE and the layer of
    each pin. Raises LefError when the boundary is off the template, a pin shape or label is
    unmatched, or the labelled nets differ from the spec's pins.
    """
    reader = GdsReader(Path(gds), cell)
    boundary = _boundary_box(reader, cell)
    internal = frozenset(n for nets in cell_spec.get("probes", {}).values() for n in nets)
    nets = pin_shapes(reader, cell, internal)
    spec_pins: dict = cell_spec["pins"]
    if set(nets) != set(spec_pins):
        raise LefError(f"{cell}: labelled nets {sorted(nets)} differ from the spec's pins {sorted(spec_pins)}")

    lines = [
        f"# {cell}: LEF abstract written by exitswing.lef from the cell's GDS. Do not edit; regenerate.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_um(boundary.width())} BY {_um(boundary.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    pin_region = {name: db.Region() for name in routing_layers()}
    for net, pin in spec_pins.items():        # the spec's order: stable, and the designer's
        direction, use = pin["direction"], pin["use"]
        if direction not in LEF_DIRECTIONS or use not in LEF_USES:
            raise LefError(f"{cell}: pin {net} has DIRECTION {direction!r} / USE {use!r}, not LEF words")
        if set(nets[net]) != set(pin_layers(pin)):
            raise LefError(f"{cell}: pin {net} is drawn on {sorted(nets[net])}, the spec says {pin['layer']}")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in SUPPLY_USES:
            lines.append("    SHAPE ABUTMENT ;")
        for name in routing_layers():
            ports = [boxes(db.Region(shape), f"{cell} pin {net}") for shape in nets[net].get(name, [])]
            for port_boxes in sorted(ports, key=lambda bs: (bs[0].bottom, bs[0].left)):
                lines += ["    PORT", f"      LAYER {name} ;"]
                lines += [_rect_line(b, "        ") for b in port_boxes]
                lines.append("    END")
                for b in port_boxes:
                    pin_region[name].insert(b)
        lines.append(f"  END {net}")

    obs = []
    analog = analog_box_nm(reader)
    layers = routing_layers()
    # solid over the analog area up to the highest signal-pin layer; the supply pins' upper-metal
    # straps (TopMetal1) are no reason to close the layers between
    top_pin = max(layers.index(name) for pin in spec_pins.values() if pin["use"] not in SUPPLY_USES
                  for name in pin_layers(pin))
    for i, name in enumerate(layers):
        drawn = reader.region(layer(name, "drawing"))
        solid = db.Region()
        if i <= top_pin and analog is not None:
            space = round(_rule_space(name) * 1000)
            solid = db.Region(analog) - pin_region[name].sized(space)
            if i > 0:   # corridors over the signal pins of the layer below that lie in the area
                solid -= corridors_nm(pin_region_signal(nets, spec_pins, layers[i - 1]), analog)
        if drawn.is_empty() and solid.is_empty():
            continue
        obs_boxes = boxes((drawn - pin_region[name]) + solid, f"{cell} {name} obstruction")
        if obs_boxes:
            obs.append(f"    LAYER {name} ;")
            obs += [_rect_line(b, "      ") for b in obs_boxes]
    if obs:
        lines += ["  OBS", *obs, "  END"]
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    text = "\n".join(lines)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def pin_layers(pin: dict) -> list[str]:
    """A spec pin's layers: `layer` is one name, or a list (a supply on its rail and a strap)."""
    return [pin["layer"]] if isinstance(pin["layer"], str) else list(pin["layer"])


def analog_box_nm(reader: "GdsReader") -> db.Box | None:
    """The analog area, from the GDS: the x span of the rppd loads (PolyRes), widened by the
    Metal1 wide spacing, across the full cell height; None when the cell has no rppd."""
    res = reader.region(layer("PolyRes", "drawing"))
    if res.is_empty():
        return None
    box = res.bbox()
    halo = round(_rule_space("Metal1") * 1000)
    return db.Box(box.left - halo, 0, box.right + halo, HEIGHT_NM)


def _rule_key(name: str) -> str:
    """A routing layer's rule prefix in the deck: Metal1 -> M1, TopMetal1 -> TM1."""
    return {"TopMetal1": "TM1", "TopMetal2": "TM2"}.get(name, name.replace("Metal", "M"))


def _rule_space(name: str) -> float:
    """The larger of a routing layer's minimum and wide-metal spacing (um)."""
    from exitswing.rules import rules
    key = _rule_key(name)
    return max(rules().get(f"{key}.b", 0.0), rules().get(f"{key}.e", 0.0))


def _via_cut_um(i: int) -> float:
    """The cut size of the via between routing layers i and i + 1 (V1..V4, then TopVia1/2)."""
    from exitswing.rules import rules
    key = f"V{i + 1}.a" if i < 4 else ("TV1.a" if i == 4 else "TV2.a")
    return rules().get(key, 0.0)


def _via_landing_um(i: int) -> float:
    """The upper layer's endcap enclosure of the via between routing layers i and i + 1 (the
    landing pad's overhang past the cut; 0 where the deck has no such rule)."""
    from exitswing.rules import rules
    key = {4: "TV1.d"}.get(i, f"M{i + 2}.c1")
    return rules().get(key, 0.0)


def pin_region_signal(nets: dict, spec_pins: dict, name: str) -> db.Region:
    """The signal (not supply) pin shapes on one layer."""
    region = db.Region()
    for net, by_layer in nets.items():
        if spec_pins.get(net, {}).get("use") in SUPPLY_USES:
            continue
        for shape in by_layer.get(name, []):
            region.insert(shape)
    return region


def corridors_nm(pins_below: db.Region, analog: db.Box) -> db.Region:
    """Access windows over the pins of the layer below that lie in the analog area."""
    return (pins_below & db.Region(analog)).merged()


# ---- independent check ------------------------------------------------------------------------

_NUMBER = re.compile(r"-?\d+(\.\d+)?")


def _nm(token: str, where: str, problems: list[str]) -> int:
    if not _NUMBER.fullmatch(token):
        problems.append(f"{where}: '{token}' is not a number")
        return 0
    value = float(token) * 1000
    if abs(value - round(value)) > 1e-6:
        problems.append(f"{where}: {token} is off the 1 nm database grid")
    return round(value)


def parse_lef(text: str) -> tuple[dict, list[str]]:
    """A LEF macro file as {'macro', 'class', 'foreign', 'origin', 'size', 'pins', 'obs'}.

    pins: name -> {'direction', 'use', 'shape', 'rects': [(layer, x0, y0, x1, y1) in nm]};
    obs: [(layer, x0, y0, x1, y1)]. Statements this reader does not know are reported.
    """
    problems: list[str] = []
    lef: dict = {"macro": None, "pins": {}, "obs": [], "size": None, "origin": None, "class": None,
                 "foreign": None}
    pin = None
    in_port = in_obs = False
    current_layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"line {number}"
        words = line.rstrip(";").split()
        key = words[0]
        if key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            continue
        if key == "MACRO":
            lef["macro"] = words[1]
        elif key == "CLASS":
            lef["class"] = " ".join(words[1:])
        elif key == "FOREIGN":
            lef["foreign"] = words[1]
        elif key == "ORIGIN":
            lef["origin"] = (_nm(words[1], where, problems), _nm(words[2], where, problems))
        elif key == "SIZE" and len(words) == 4 and words[2] == "BY":
            lef["size"] = (_nm(words[1], where, problems), _nm(words[3], where, problems))
        elif key == "SYMMETRY":
            lef["symmetry"] = words[1:]
        elif key == "PIN":
            pin = lef["pins"].setdefault(words[1], {"direction": None, "use": None, "shape": None, "rects": []})
        elif key in ("DIRECTION", "USE", "SHAPE") and pin is not None:
            pin[key.lower()] = " ".join(words[1:])
        elif key == "PORT":
            in_port = True
        elif key == "OBS":
            in_obs = True
        elif key == "LAYER":
            current_layer = words[1]
        elif key == "RECT" and (in_port or in_obs) and len(words) == 5:
            coords = tuple(_nm(w, where, problems) for w in words[1:])
            if in_port:
                pin["rects"].append((current_layer, *coords))
            else:
                lef["obs"].append((current_layer, *coords))
        elif key == "END":
            if len(words) == 1:
                in_port = in_obs = False
            elif pin is not None and words[1] in lef["pins"]:
                pin = None
            current_layer = None
        else:
            problems.append(f"{where}: statement '{line}' not understood")
    return lef, problems


def _on(point: tuple[float, float], polygons: list) -> bool:
    """Whether a point lies on the polygons, their edges included (a 1 nm probe square)."""
    x, y = point
    probe = gdstk.rectangle((x - 0.0005, y - 0.0005), (x + 0.0005, y + 0.0005))
    return bool(polygons) and bool(gdstk.boolean(probe, polygons, "and", precision=1e-4))


def _outside(rect_nm: tuple[int, int, int, int], polygons: list) -> bool:
    """Whether part of a rectangle (nm) lies outside the polygons (um)."""
    x0, y0, x1, y1 = (v / 1000 for v in rect_nm)
    rect = gdstk.rectangle((x0, y0), (x1, y1))
    left = gdstk.boolean(rect, polygons, "not", precision=1e-4)
    return any(p.area() > 1e-8 for p in left)


def check_lef(lef: Path, gds: Path, cell: str, internal: tuple[str, ...] = ()) -> list[str]:
    """Problems of a LEF abstract against the cell's GDS and the template; [] when there are none.
    internal: nets the layout names by a label only, for the benches to probe: no PIN, and no pin
    shape under their label.

    Checks: MACRO/FOREIGN/CLASS/ORIGIN/SIZE against the prBoundary; every net labelled in the GDS
    (datatype 25 on a routing layer, origin on its drawn metal) has a PIN; every PIN RECT lies inside
    the GDS pin shapes (datatype 2) holding that net's label on that layer, and on drawn metal; every
    such pin shape is covered by the PIN; Metal2 pins are centred on 0.48 um tracks, xP/xN pairs on
    adjacent tracks; VBN is Metal3 across the cell centred at mid-height; VDD/VSS are Metal1 rails
    across the top/bottom edge; OBS lies on drawn metal and, with the pins, covers all of it.
    """
    lef_data, problems = parse_lef(Path(lef).read_text())
    library = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in library.cells}
    if cell not in cells:
        return problems + [f"{Path(gds).name}: no cell {cell}"]
    top = cells[cell].copy(cell, deep_copy=True).flatten()

    def polygons(layer_datatype):
        return [p for p in top.polygons if (p.layer, p.datatype) == layer_datatype]

    if lef_data["macro"] != cell or lef_data["foreign"] != cell:
        problems.append(f"MACRO {lef_data['macro']} / FOREIGN {lef_data['foreign']}: expected {cell}")
    if lef_data["class"] != "BLOCK":
        problems.append(f"CLASS {lef_data['class']}: expected BLOCK")
    if lef_data["origin"] != (0, 0):
        problems.append(f"ORIGIN {lef_data['origin']}: expected 0 0")
    boundary = polygons(layer("prBoundary", "boundary"))
    if len(boundary) != 1:
        problems.append(f"GDS: {len(boundary)} prBoundary shapes, expected one")
        return problems
    (bx0, by0), (bx1, by1) = boundary[0].bounding_box()
    width_nm, height_nm = round((bx1 - bx0) * 1000), round((by1 - by0) * 1000)
    if (round(bx0 * 1000), round(by0 * 1000)) != (0, 0):
        problems.append(f"GDS: prBoundary starts at ({bx0}, {by0}), not at the origin")
    if lef_data["size"] != (width_nm, height_nm):
        problems.append(f"SIZE {lef_data['size']} nm differs from the prBoundary {width_nm} x {height_nm} nm")
    if width_nm % SITE_NM or height_nm != HEIGHT_NM:
        problems.append(f"prBoundary {width_nm} x {height_nm} nm is not whole {SITE_NM} nm sites by {HEIGHT_NM} nm")

    # nets labelled in the GDS, and the pin shapes that hold each net's label, per layer
    pin_areas: dict[tuple[str, str], list] = {}
    labelled: set[str] = set()
    for name in routing_layers():
        drawn = polygons(layer(name, "drawing"))
        pins = polygons(layer(name, "pin"))
        for label in top.labels:
            if (label.layer, label.texttype) != layer(name, "label"):
                continue
            labelled.add(label.text)
            if not _on(label.origin, drawn):
                problems.append(f"GDS: label {label.text} on {name} at {label.origin} is not on its metal")
                continue
            area = pin_areas.setdefault((label.text, name), [])
            area += [p for p in pins if _on(label.origin, [p]) and p not in area]
    for net in internal:
        if any(pin_areas.get((net, name)) for name in routing_layers()):
            problems.append(f"GDS: internal net {net} has a pin shape")
        if net in lef_data["pins"]:
            problems.append(f"PIN {net}: {net} is an internal net, not a pin")
        labelled.discard(net)

    for net in sorted(labelled - set(lef_data["pins"])):
        problems.append(f"net {net} is labelled in the GDS but has no LEF PIN")
    for net, pin in lef_data["pins"].items():
        if net not in labelled:
            problems.append(f"PIN {net}: no such label in the GDS")
            continue
        if not pin["rects"]:
            problems.append(f"PIN {net}: no PORT RECT")
        for lay, *rect in pin["rects"]:
            if lay not in routing_layers():
                problems.append(f"PIN {net}: LAYER {lay} is not a routing layer of the kit")
                continue
            area = pin_areas.get((net, lay), [])
            if not area or _outside(tuple(rect), area):
                problems.append(f"PIN {net} RECT {[v / 1000 for v in rect]} on {lay} is not inside the pin shapes holding label {net}")
            if _outside(tuple(rect), polygons(layer(lay, "drawing"))):
                problems.append(f"PIN {net} RECT {[v / 1000 for v in rect]} on {lay} is not on drawn {lay}")
        for (label_net, lay), shapes in pin_areas.items():
            if label_net != net:
                continue
            lef_rects = [gdstk.rectangle((r[1] / 1000, r[2] / 1000), (r[3] / 1000, r[4] / 1000))
                         for r in pin["rects"] if r[0] == lay]
            for shape in shapes:
                uncovered = gdstk.boolean(shape, lef_rects, "not", precision=1e-4) if lef_rects else [shape]
                if any(p.area() > 1e-8 for p in uncovered):
                    problems.append(f"PIN {net}: the GDS pin shape at {shape.bounding_box()} on {lay} is not covered by its RECTs")

    problems += _template_problems(lef_data, width_nm)
    problems += _obs_problems(lef_data, polygons)
    return problems


def _track(net: str, rects: list, problems: list[str]) -> int | None:
    """The Metal2 track index a pin's rectangles are centred on (None if not all on one track)."""
    tracks = set()
    for lay, x0, y0, x1, y1 in rects:
        if lay != "Metal2":
            continue
        centre2 = x0 + x1                     # twice the centre, in nm: stays an integer
        if centre2 % (2 * SITE_NM):
            problems.append(f"PIN {net} on Metal2 is centred at x = {centre2 / 2000:.4f} um, not on a {SITE_UM} um track")
            return None
        tracks.add(centre2 // (2 * SITE_NM))
    if len(tracks) > 1:
        problems.append(f"PIN {net} spans Metal2 tracks {sorted(tracks)}")
        return None
    return tracks.pop() if tracks else None


def _template_problems(lef_data: dict, width_nm: int) -> list[str]:
    problems: list[str] = []
    pins = lef_data["pins"]
    tracks = {net: _track(net, pin["rects"], problems) for net, pin in pins.items()}
    for net in pins:
        if net.endswith("P") and net[:-1] + "N" in pins:
            mate = net[:-1] + "N"
            tp, tn = tracks[net], tracks[mate]
            if tp is None or tn is None or abs(tp - tn) != 1:
                problems.append(f"{net} (Metal2 track {tp}) and {mate} (track {tn}) are not on adjacent Metal2 tracks")
    if "VBN" in pins:
        vbn_y2 = 2 * round(vbn_y_um() * 1000)
        for lay, x0, y0, x1, y1 in pins["VBN"]["rects"]:
            if lay != "Metal3" or y0 + y1 != vbn_y2 or (x0, x1) != (0, width_nm):
                problems.append(f"VBN RECT {lay} {[x0, y0, x1, y1]} nm is not a Metal3 line across the cell centred at y = {vbn_y_um()} um")
    for net, use, edge in (("VDD", "POWER", "top"), ("VSS", "GROUND", "bottom")):
        if net not in pins:
            problems.append(f"no {net} pin")
            continue
        if pins[net]["use"] != use or pins[net]["shape"] != "ABUTMENT":
            problems.append(f"{net}: USE {pins[net]['use']} SHAPE {pins[net]['shape']}, expected USE {use} SHAPE ABUTMENT")
        rails = [r for r in pins[net]["rects"]
                 if r[0] == "Metal1" and (r[1], r[3]) == (0, width_nm)
                 and (r[4] == HEIGHT_NM if edge == "top" else r[2] == 0)]
        if not rails:
            problems.append(f"{net} is not a Metal1 rail across the {edge} edge")
        # besides its rail, a supply is a strap on an upper metal across the cell (copies side by side
        # join it) on its rail's side of mid-height, which copies stacked on that edge at any site
        # offset (SYMMETRY X Y) meet cleanly: it keeps half its layer's spacing from the edge, or
        # reaches it as a band whose layer's width and spacing rules fit in one site (the stagger's
        # least overlap or gap)
        straps = [r for r in pins[net]["rects"] if r[0] in UPPER_SUPPLY_LAYERS and (r[1], r[3]) == (0, width_nm)
                  and _strap_clears_edge(r, edge)]
        others = [r for r in pins[net]["rects"] if r[0] != "Metal1" and r not in straps]
        if not straps or others:
            problems.append(f"{net}: no upper-metal strap ({'/'.join(UPPER_SUPPLY_LAYERS)}) across the cell on the "
                            f"{edge} half that keeps half its spacing from the {edge} edge or reaches it as a band "
                            f"within one site's rules, or a port that is neither that nor the rail: {others}")
    return problems


def _strap_clears_edge(rect: tuple, edge: str) -> bool:
    """A supply strap (layer, x0, y0, x1, y1 in nm) on its edge's side of mid-height that keeps half
    its layer's spacing from that edge, or touches it with its layer's width and spacing within a
    site (a staggered copy's strap then overlaps it by a site or stays a site away)."""
    from exitswing.rules import rules
    name, _, y0, _, y1 = rect
    gap = y0 if edge == "bottom" else HEIGHT_NM - y1
    if (y1 > HEIGHT_NM // 2) if edge == "bottom" else (y0 < HEIGHT_NM // 2):
        return False
    if gap == 0:
        width_rule = rules().get(f"{_rule_key(name)}.a", math.inf)
        return max(width_rule, _rule_space(name)) * 1000 <= SITE_NM
    return gap * 2 >= round(_rule_space(name) * 1000)


def _obs_problems(lef_data: dict, polygons) -> list[str]:
    """OBS lies on drawn metal, or inside the analog area (the rppd loads' x span widened by the
    Metal1 spacing, full height); with the pins it covers all drawn metal; the analog area is
    solid OBS on every layer up to the highest pin layer, but for the pins and an access corridor
    over each signal pin of the layer below; and every signal pin keeps room for a via from the
    layer above (a pin enclosed by OBS there cannot be reached)."""
    problems = []
    layers = routing_layers()
    res = polygons(layer("PolyRes", "drawing"))
    analog = None
    if res:
        xs = [x for poly in res for x, _ in poly.points]
        halo = _rule_space("Metal1")
        analog = gdstk.rectangle((min(xs) - halo, 0), (max(xs) + halo, HEIGHT_UM))
    pin_rects = {name: [r[1:] for pin in lef_data["pins"].values() for r in pin["rects"] if r[0] == name]
                 for name in layers}
    signal_rects = {name: [r[1:] for pin in lef_data["pins"].values() if pin["use"] not in SUPPLY_USES
                           for r in pin["rects"] if r[0] == name] for name in layers}
    used = [layers.index(r[0]) for pin in lef_data["pins"].values() if pin["use"] not in SUPPLY_USES
            for r in pin["rects"] if r[0] in layers]
    top_pin = max(used) if used else -1

    def rects(rs, grow=0.0):
        return [gdstk.rectangle((r[0] / 1000 - grow, r[1] / 1000 - grow), (r[2] / 1000 + grow, r[3] / 1000 + grow))
                for r in rs]

    for i, name in enumerate(layers):
        drawn = polygons(layer(name, "drawing"))
        obs = [r[1:] for r in lef_data["obs"] if r[0] == name]
        for rect in obs:
            if _outside(rect, drawn + ([analog] if analog is not None else [])):
                problems.append(f"OBS {name} RECT {[v / 1000 for v in rect]} is neither on drawn {name} nor in the analog area")
        if drawn:
            cover = rects(obs + pin_rects[name])
            bare = gdstk.boolean(drawn, cover, "not", precision=1e-4) if cover else drawn
            bare = [p for p in bare if p.area() > 1e-8]
            if bare:
                problems.append(f"OBS {name}: drawn metal at {bare[0].bounding_box()} and {len(bare) - 1} more not in OBS or a pin")
        if analog is not None and i <= top_pin:
            open_ = rects(pin_rects[name], _rule_space(name)) + (rects(signal_rects[layers[i - 1]]) if i else [])
            gaps = gdstk.boolean([analog], rects(obs) + open_, "not", precision=1e-4)
            gaps = [g for g in gaps if g.area() > 1e-6]
            if gaps:
                problems.append(f"OBS {name}: the analog area is open at {gaps[0].bounding_box()} "
                                f"and {len(gaps) - 1} more (not a pin or a pin's corridor)")
        if i + 1 < len(layers):
            # a via from above lands a pad of the upper layer around its cut, which keeps that
            # layer's spacing from its OBS: the cut fits only where the pin is that far from it
            keep = _rule_space(layers[i + 1]) + _via_landing_um(i)
            above = rects([r[1:] for r in lef_data["obs"] if r[0] == layers[i + 1]], keep)
            cut = _via_cut_um(i)
            for net, pin in lef_data["pins"].items():
                if pin["use"] in SUPPLY_USES:
                    continue
                for lay, *rect in pin["rects"]:
                    if lay != name or not above:
                        continue
                    free = gdstk.boolean(rects([tuple(rect)]), above, "not", precision=1e-4)
                    if not any(min(b[1][0] - b[0][0], b[1][1] - b[0][1]) >= cut - 1e-9
                               for b in (f.bounding_box() for f in free) if b is not None):
                        problems.append(f"PIN {net}: enclosed by {layers[i + 1]} OBS, no room for a via from above")
    unknown = sorted({r[0] for r in lef_data["obs"]} - set(layers))
    if unknown:
        problems.append(f"OBS on layers {unknown} that are not routing layers of the kit")
    return problems


# ---- the committed view of a cell ------------------------------------------------------------

def committed_lef(cell: str) -> Path:
    return CELLS_DIR / cell / f"{cell}.lef"


def regenerate(cell: str, build_dir: Path, out: Path | None = None) -> str:
    """Build the cell from source into build_dir and write its LEF (to the committed path by default)."""
    gds = build_gds(cell, build_dir)
    return write_lef(gds, cell, cell_spec(cell), out or committed_lef(cell))


if __name__ == "__main__":
    # python3 -m exitswing.lef CELL: rebuild the cell, rewrite cells/CELL/CELL.lef and check it
    import sys
    import time

    from exitswing import BUILD_DIR
    name = sys.argv[1]
    start = time.perf_counter()
    regenerate(name, BUILD_DIR / name)
    from exitswing.build import probe_nets
    found = check_lef(committed_lef(name), BUILD_DIR / name / f"{name}.gds", name, probe_nets(name))
    print(f"{committed_lef(name)}: {time.perf_counter() - start:.2f} s build + write + check;",
          "clean" if not found else "\n".join(found))
    sys.exit(1 if found else 0)
