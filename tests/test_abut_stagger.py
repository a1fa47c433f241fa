"""Stacked copies sharing a rail at any site offset (issue 28), the two cells mixed.

The LEF declares SYMMETRY X Y on the 0.48 um site, so a block may put a copy in the row above or
below another, sharing VDD (MX above) or VSS (MX below), at any whole-site offset, and the two
cells may meet so. Two tests prove it:

- DRC: the kit's run_drc.py on three top cells, run side by side, that hold, each stack in a cell
  of its own and 20 um apart, the four placements of the case handed over with the issue (tests/fixtures/c-abut-stagger,
  read as its table gives them), and, for every mix of the two cells (same cell, CMOS2CML_X1
  below CML2CMOS_X1 above and the reverse) and both shared rails, the offsets where edge features
  meet: x-aligned, one and three sites either way, the upper copy's left end one site over the
  lower copy's right end and one site past it, the same at the other end, the right ends
  together; MY/R180 copies; a three-row array of both cells mixed, each row staggered; and two
  damaged copies that must fail (the old TopMetal1 strap to the edge: TM1.a; the old substrate
  tie pSD that stopped short of the side edges: pSD.a). Each marker is named by the cell it lies
  in (the report database's cell: the stack's own); a marker in any other cell fails.
- Geometry, for every offset: see stacking_problems.

Two placements are not allowed, and the DRC test proves each limit. Side by side in one row, a
gap of 1 to 3 sites (under TM1.b; side_gap_min_sites): the TopMetal1 straps run to the side edges
so that abutted copies join them; 4 sites apart is clean, and farther apart nothing reaches.
Stacked, the upper copy's end exactly over the lower copy's end (a corner touch) with nothing
beside them. Every layer that must reach the shared edge as a band (the
Metal1 rails, the Metal2..Metal5 bands of the via stack, the substrate tie's pSD) then touches the
other copy's only at a point, which the kit's DRC flags (width and space at the kissing corner);
no drawing can avoid it, since the rails must also reach the side edges to join copies side by
side. The DRC test proves the limit: each corner touch gives markers, all at the corner; the same
corner with a third copy beside one of them (the row continued, as in any filled row) is clean,
and one site either way is clean. README ("What make does", step 2) and the datasheets say so.
"""
from __future__ import annotations

import ast
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from exitswing import ROOT
from exitswing.build import ABUTMENTS, build_gds, cell_names, cell_width, place
from exitswing.datasheet import placement_text
from exitswing.layers import layer
from exitswing.rules import rule, rules
from exitswing.signoff.drc import run_drc
from exitswing.template import HEIGHT_UM, SITE_UM

TX, RX = "CMOS2CML_X1", "CML2CMOS_X1"
CASE = "c-abut-stagger"
FIXTURE = Path(__file__).parent / "fixtures" / CASE / "README.md"
SHARED = ROOT.parent / "shared" / "cases" / CASE / "README.md"
PAIR_GAP_UM = 20.0          # between pairs in the DRC top cell: far past every rule's reach
TOP = "STACKS"


# ---- the case handed over with the issue --------------------------------------------------------

def case_text() -> str:
    """The case's README: the committed copy below its provenance line, which must equal the
    shared one where that exists."""
    fixture = FIXTURE.read_text().split("\n", 1)[1]
    if SHARED.is_file():
        assert SHARED.read_text() == fixture, f"{FIXTURE} differs from {SHARED}"
    return fixture


def _value(expr: str, names: dict[str, float]) -> float:
    """An arithmetic expression of numbers and W, H (the case's coordinates)."""
    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult)):
            a, b = ev(node.left), ev(node.right)
            return a + b if isinstance(node.op, ast.Add) else a - b if isinstance(node.op, ast.Sub) else a * b
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -ev(node.operand)
        raise ValueError(f"{expr!r}: not a coordinate of numbers, W and H")
    written = re.sub(r"(\d)\s*([A-Za-z])", r"\1*\2", expr)     # 2H: 2 * H
    return round(ev(ast.parse(written, mode="eval")), 4)


# KLayout's simple transformations that SYMMETRY X Y allows: name -> (rotation, x_reflection) as gdstk
# takes them (M0 mirrors at the x axis, M90 at the y axis)
KLAYOUT_TRANS = {"R0": (0.0, False), "M0": (0.0, True), "R180": (math.pi, False), "M90": (math.pi, True)}
_ROW = re.compile(r"^\|\s*(\w+)\s*\|(.+?)\|(.+?)\|\s*(VDD|VSS) at y = (\w+)\s*\|\s*$")
_PLACEMENT = re.compile(r"^\s*(R0|M0|R180|M90)\b[^|]*? at \((.+?),(.+?)\)\s*$")


def case_placements(text: str) -> tuple[dict[str, float], dict[str, list[tuple[str, str, str]]]]:
    """The case's cell widths (cell -> W) and placements (case -> [(transformation, x, y)] of the
    lower and the upper copy, x and y as written, in W and H). Parsed from its table and text."""
    widths = {cell: float(w) for w, cell in re.findall(r"W = (\d+\.\d+) \((\w+)\)", text)}
    height = re.search(r"H = (\d+\.\d+)", text)
    if not widths or not height:
        raise ValueError("the case names no widths or no height")
    assert float(height.group(1)) == HEIGHT_UM, "the case's H is not the template's height"
    cases = {}
    for line in text.splitlines():
        m = _ROW.match(line)
        if not m or m.group(1) == "case":
            continue
        copies = []
        for cell_text in (m.group(2), m.group(3)):
            p = _PLACEMENT.match(cell_text)
            if not p:
                raise ValueError(f"cannot read the placement {cell_text!r}")
            copies.append((p.group(1), p.group(2).strip(), p.group(3).strip()))
        cases[m.group(1)] = copies
    if len(cases) != 2:
        raise ValueError(f"expected the case's two rows, read {sorted(cases)}")
    return widths, cases


def case_references(unit: gdstk.Cell, copies, width_um: float) -> list[gdstk.Reference]:
    names = {"W": width_um, "H": HEIGHT_UM}
    refs = []
    for trans, x, y in copies:
        rotation, reflect = KLAYOUT_TRANS[trans]
        refs.append(gdstk.Reference(unit, origin=(_value(x, names), _value(y, names)), rotation=rotation,
                                    x_reflection=reflect))
    return refs


def test_fixture_is_the_shared_case_and_reads():
    widths, cases = case_placements(case_text())
    assert widths == {TX: 88.80, RX: 89.28}
    assert set(cases) == {"vss_one_site", "vdd_one_site"}


def _same(a: gdstk.Reference, b: gdstk.Reference) -> bool:
    return (a.x_reflection == b.x_reflection and math.isclose(a.rotation % (2 * math.pi), b.rotation % (2 * math.pi))
            and all(math.isclose(u, v, abs_tol=1e-6) for u, v in zip(a.origin, b.origin)))


@pytest.mark.parametrize("cell", [TX, RX])
def test_the_build_checks_the_case_placements(cell, cell_gds, rx_gds):
    """The build's ABUTMENTS hold the case's two placements exactly (make DRCs and LVSes them on
    every cell); the other offsets are this module's."""
    unit = _unit(cell_gds if cell == TX else rx_gds, cell)
    widths, cases = case_placements(case_text())
    assert cell_width(unit) == widths[cell]
    for case, name in (("vss_one_site", "MXbelow_R0_stagger"), ("vdd_one_site", "R0_MXabove_stagger")):
        want = case_references(unit, cases[case], widths[cell])
        got = [place(unit, o, col * widths[cell] + sum(sites) * SITE_UM, row)
               for o, col, row, *sites in ABUTMENTS[name][0]]
        assert all(_same(a, b) for a, b in zip(want, got)), (case, name)


# ---- the stacks the DRC runs on -----------------------------------------------------------------

def _unit(gds: Path, cell: str) -> gdstk.Cell:
    return next(c for c in gdstk.read_gds(gds).cells if c.name == cell)


def _sites(unit: gdstk.Cell) -> int:
    return round(cell_width(unit) / SITE_UM)


# each shared rail: (lower copy's orientation, upper copy's); the second pair turns both copies
# about the y axis as well (SYMMETRY X Y allows MY and R180)
RAILS = {"vdd": ("R0", "MX"), "vss": ("MX", "R0")}
RAILS_MY = {"vdd": ("MY", "R180"), "vss": ("R180", "MY")}


def offsets(n_lower: int, n_upper: int) -> dict[str, int]:
    """Offsets (in sites, the upper copy's left end from the lower copy's) where edge features of
    the two copies meet: x-aligned, one and three sites either way, the upper copy's left end one
    site over the lower copy's right end and one site past it, the same at the other end, the
    right ends together. The corner touches are corner_offsets."""
    named = {"aligned": 0, "p1": 1, "m1": -1, "p3": 3, "m3": -3,
             "lo_end_over1": n_lower - 1, "lo_end_past1": n_lower + 1,
             "up_end_over1": -(n_upper - 1), "up_end_past1": -(n_upper + 1),
             "right_ends": n_lower - n_upper}
    out: dict[str, int] = {}
    for what, s in named.items():          # one name per offset (copies of one cell: right ends = aligned)
        if s not in out.values():
            out[what] = s
    return out


def corner_offsets(n_lower: int, n_upper: int) -> dict[str, int]:
    return {"corner_lo_end": n_lower, "corner_up_end": -n_upper}


def stacks(units: dict[str, gdstk.Cell]) -> dict[str, list[gdstk.Reference]]:
    """Every stack of the DRC test, name -> the references of its copies (see the module's text).
    Names that start with 'corner_' (the corner touches) or 'sidegap_' (side by side under
    side_gap_min_sites apart) are the placements not allowed, 'damaged_' the damaged copies: each
    expected to fail; every other one must be clean."""
    out: dict[str, list[gdstk.Reference]] = {}
    widths, cases = case_placements(case_text())
    for cell in (TX, RX):
        for case, copies in cases.items():
            out[f"case_{cell}_{case}"] = case_references(units[cell], copies, widths[cell])
    mixes = [(TX, TX), (RX, RX), (TX, RX), (RX, TX)]
    short = {TX: "tx", RX: "rx"}
    for lower, upper in mixes:
        lo, up = units[lower], units[upper]
        table = {**offsets(_sites(lo), _sites(up)), **corner_offsets(_sites(lo), _sites(up))}
        for rail, (o_lo, o_up) in RAILS.items():
            for what, s in table.items():
                prefix = "corner_" if what.startswith("corner") else ""
                out[f"{prefix}{rail}_{short[lower]}_{short[upper]}_{what}"] = [
                    place(lo, o_lo, 0.0, 0), place(up, o_up, s * SITE_UM, 1)]
        for rail, (o_lo, o_up) in RAILS_MY.items():
            for what in ("p1", "lo_end_over1"):
                s = table[what]
                out[f"{rail}_{short[lower]}_{short[upper]}_my_{what}"] = [
                    place(lo, o_lo, 0.0, 0), place(up, o_up, s * SITE_UM, 1)]
        # the corner touch with the lower row continued beside the lower copy: clean
        for rail, (o_lo, o_up) in RAILS.items():
            n = _sites(lo)
            out[f"{rail}_{short[lower]}_{short[upper]}_corner_filled"] = [
                place(lo, o_lo, 0.0, 0), place(up, o_lo, n * SITE_UM, 0), place(up, o_up, n * SITE_UM, 1)]
    # three rows of both cells mixed (R0, MX sharing VDD, R0 sharing VSS), each row staggered
    # against the one below: abutted rows; and rows with gaps, where each free end of a row has an
    # end of the next row one site over it (left over right and right over left, on both rails)
    tx, rx = units[TX], units[RX]
    nt, nr, g = _sites(tx), _sites(rx), side_gap_min_sites()
    arrays = {"three_rows_abutted": [("R0", [(tx, 0), (rx, nt)]), ("MX", [(rx, 5), (tx, 5 + nr)]),
                                     ("R0", [(tx, -7), (rx, -7 + nt)])],
              "three_rows_gapped": [("R0", [(tx, 0), (rx, nt + g)]), ("MX", [(rx, nt - 1), (tx, nt + g + nr - 1)]),
                                    ("R0", [(rx, nt - 1 - nr + 1), (tx, nt - 1 + nr - 1)])]}
    for name, rows in arrays.items():
        ends = [{x for u, x in copies} | {x + _sites(u) for u, x in copies} for _, copies in rows]
        assert not any(a & b for a, b in zip(ends, ends[1:])), f"{name}: a corner touch"
        for _, copies in rows:
            spans = sorted((x, x + _sites(u)) for u, x in copies)
            assert all(b[0] - a[1] == 0 or b[0] - a[1] >= g for a, b in zip(spans, spans[1:])), f"{name}: a side gap"
        out[name] = [place(u, o, x * SITE_UM, row) for row, (o, copies) in enumerate(rows) for u, x in copies]
    # side by side in one row with a gap: under SIDE_GAP_MIN_SITES the TopMetal1 straps, which run to
    # the side edges so that abutted copies join them, stand under TM1.b (not allowed); at it, clean
    for lower, upper in mixes:
        lo, up = units[lower], units[upper]
        for gap in range(1, g + 1):
            prefix = "sidegap_" if gap < g else "side_"
            out[f"{prefix}{short[lower]}_{short[upper]}_g{gap}"] = [
                place(lo, "R0", 0.0, 0), place(up, "R0", (_sites(lo) + gap) * SITE_UM, 0)]
    return out


def side_gap_min_sites() -> int:
    """The least gap, in sites, between copies side by side in a row that are not abutted: the
    TopMetal1 space (the widest spacing of a layer that reaches the side edges)."""
    return math.ceil(rule("TM1.b") / SITE_UM - 1e-9)


def damaged_units(unit: gdstk.Cell) -> dict[str, gdstk.Cell]:
    """Copies of a cell with one edge feature as before issue 28: TopMetal1 straps run to the top
    and bottom edges (the old straps, 0-2.96 and 4.60-7.56), and the substrate tie's pSD stops
    TIE_INSET_UM - pSD.c1 short of the side edges (the old pSD)."""
    from exitswing.blocks import TIE_INSET_UM
    w, h = cell_width(unit), HEIGHT_UM
    tm1 = unit.copy(f"{unit.name}_TM1_TO_EDGE", deep_copy=True)
    straps = [p.bounding_box() for p in tm1.polygons if (p.layer, p.datatype) == layer("TopMetal1")]
    for (x0, y0), (x1, y1) in straps:
        lo, hi = (0.0, y1) if y0 < h / 2 else (y0, h)
        tm1.add(gdstk.rectangle((x0, lo), (x1, hi), layer=layer("TopMetal1")[0], datatype=layer("TopMetal1")[1]))
    psd = unit.copy(f"{unit.name}_PSD_SHORT", deep_copy=True)
    inset = round(TIE_INSET_UM - rule("pSD.c1"), 4)
    lay, dt = layer("pSD")
    shapes = [p for p in psd.polygons if (p.layer, p.datatype) == (lay, dt)]
    band = next(p for p in shapes if p.bounding_box()[0][1] == 0.0)     # the tie's pSD band
    top = band.bounding_box()[1][1]
    cut = gdstk.boolean([band], [gdstk.rectangle((0, 0), (inset, top)), gdstk.rectangle((w - inset, 0), (w, top))],
                        "not", layer=lay, datatype=dt)
    psd.remove(band)
    psd.add(*cut)
    return {"tm1": tm1, "psd": psd}


def write_stacks(all_stacks: dict[str, list[gdstk.Reference]], top_name: str, out: Path) -> dict[str, str]:
    """One GDS: each stack in a cell P_<name>, PAIR_GAP_UM apart in y under the top cell. Returns
    cell name -> stack name."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    top = gdstk.Cell(top_name)
    y = 0.0
    cells = {}
    for name, refs in all_stacks.items():
        holder = gdstk.Cell(f"P_{name}")
        for r in refs:
            holder.add(r)
            for c in [r.cell] + r.cell.dependencies(True):
                if c.name not in seen:
                    seen.add(c.name)
                    lib.add(c)
        (_, y0), (_, y1) = holder.bounding_box()
        lib.add(holder)
        top.add(gdstk.Reference(holder, origin=(0, round(y - y0, 4))))
        y = round(y + (y1 - y0) + PAIR_GAP_UM, 4)
        cells[holder.name] = name
    lib.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    return cells


DRC_RUNS = 3        # the stacks split over this many DRC runs at once (CI's wall time)
EXPECTED_TO_FAIL = ("corner_", "sidegap_", "damaged_")


@pytest.fixture(scope="module")
def stack_drc(cell_gds, rx_gds, tmp_path_factory):
    """The kit's DRC on every stack; (completed, seconds, stack -> its markers, markers in no stack's
    cell, the units)."""
    units = {TX: _unit(cell_gds, TX), RX: _unit(rx_gds, RX)}
    dmg = damaged_units(units[TX])
    n = _sites(units[TX])
    all_stacks = {**stacks(units),
                  "damaged_tm1_vdd_lo_end_over1": [place(dmg["tm1"], "R0", 0.0, 0), place(dmg["tm1"], "MX", (n - 1) * SITE_UM, 1)],
                  "damaged_psd_vss_lo_end_over1": [place(dmg["psd"], "MX", 0.0, 0), place(dmg["psd"], "R0", (n - 1) * SITE_UM, 1)]}
    root = tmp_path_factory.mktemp("stacks")
    names = list(all_stacks)
    cells, jobs = {}, []
    with ThreadPoolExecutor(max_workers=DRC_RUNS) as pool:
        for k in range(DRC_RUNS):
            top = f"{TOP}{k}"
            cells.update(write_stacks({n_: all_stacks[n_] for n_ in names[k::DRC_RUNS]}, top, root / f"{top}.gds"))
            jobs.append(pool.submit(run_drc, root / f"{top}.gds", top, root / f"drc{k}", 1))
        results = [j.result() for j in jobs]
    by_stack: dict[str, list] = {name: [] for name in cells.values()}
    elsewhere = []
    for m in (m for r in results for m in r.markers):
        (by_stack[cells[m.cell]] if m.cell in cells else elsewhere).append(m)
    return all(r.completed for r in results), max(r.seconds for r in results), by_stack, elsewhere, units


def test_every_stack_on_the_site_grid_is_clean(stack_drc):
    completed, seconds, by_stack, elsewhere, _ = stack_drc
    assert completed
    assert not elsewhere, [(m.rule, m.cell, m.bbox_um) for m in elsewhere]
    dirty = {name: sorted({m.rule for m in ms}) for name, ms in by_stack.items()
             if ms and not name.startswith(EXPECTED_TO_FAIL)}
    assert not dirty, dirty
    print(f"\nDRC of {len(by_stack)} stacks in {DRC_RUNS} runs, the longest {seconds:.0f} s")


def test_the_case_placements_are_in_the_run(stack_drc):
    _, _, by_stack, _, _ = stack_drc
    assert {f"case_{c}_{k}" for c in (TX, RX) for k in ("vss_one_site", "vdd_one_site")} <= set(by_stack)


def test_a_corner_touch_fails_at_the_corner_only(stack_drc):
    """The forbidden offset: each corner touch gives markers, all within a band's spacing of the
    kissing point, on the bands' width and space rules (Metal1..Metal5, and the tie's pSD where VSS
    is shared), the rules the datasheets name; the same corner with the lower row continued beside
    the lower copy (the *_corner_filled stacks) is clean (test_every_stack_on_the_site_grid_is_clean)."""
    _, _, by_stack, _, _ = stack_drc
    corners = {name: ms for name, ms in by_stack.items() if name.startswith("corner_")}
    assert len(corners) == 16
    metals = {f"M{i}.{k}" for i in range(1, 6) for k in "ab"}
    reach = max(_space(n) for n in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "pSD"))
    for name, ms in corners.items():
        want = metals | ({"pSD.a", "pSD.b"} if name.startswith("corner_vss") else set())
        assert {m.rule for m in ms} == want, name
        xs = {(m.bbox_um[0] + m.bbox_um[2]) / 2 for m in ms}
        ys = {(m.bbox_um[1] + m.bbox_um[3]) / 2 for m in ms}
        assert max(xs) - min(xs) <= 2 * reach and max(ys) - min(ys) <= 2 * reach, (name, xs, ys)
        assert all(math.isclose(y, HEIGHT_UM, abs_tol=reach) for y in ys), (name, ys)
    assert {"corner_" + n for n in ("vdd_tx_tx_corner_lo_end", "vss_rx_tx_corner_up_end")} <= set(corners)
    text = placement_text()
    assert "corner touch" in text and all(r in text for r in ("M1.a/M1.b", "M5.a/M5.b", "pSD.a/pSD.b"))


def test_a_side_gap_under_four_sites_fails_on_tm1b_only(stack_drc):
    """Side by side 1 to side_gap_min_sites - 1 sites apart: TM1.b and nothing else, the rule the
    datasheets name; abutted (R0_R0 of the build) or side_gap_min_sites apart: clean."""
    _, _, by_stack, _, _ = stack_drc
    gaps = {name: ms for name, ms in by_stack.items() if name.startswith("sidegap_")}
    assert len(gaps) == 4 * (side_gap_min_sites() - 1)
    for name, ms in gaps.items():
        assert {m.rule for m in ms} == {"TM1.b"}, (name, ms)
    assert all(not by_stack[f"side_{m}_g{side_gap_min_sites()}"] for m in ("tx_tx", "rx_rx", "tx_rx", "rx_tx"))
    text = placement_text()
    assert f"{side_gap_min_sites()} sites" in text and "TM1.b" in text


@pytest.mark.parametrize("damaged,rule_name", [("damaged_tm1_vdd_lo_end_over1", "TM1.a"),
                                               ("damaged_psd_vss_lo_end_over1", "pSD.a")])
def test_the_old_edge_features_fail_staggered(stack_drc, damaged, rule_name):
    """Issue 28's markers come back on a copy with the old feature: the DRC part can fail."""
    _, _, by_stack, _, _ = stack_drc
    assert rule_name in {m.rule for m in by_stack[damaged]}, by_stack[damaged]


# ---- the geometric proof for every offset -------------------------------------------------------

# Each drawn layer's own spacing: the rules whose largest value it keeps (the wide-metal spacing
# too: the deck misses it and the generator enforces it). NWell: NW.b, not NW.b1 (different nets):
# every well of both cells is tied by its ntap1 to the VDD rail, the rail the stacked copies share.
SPACE = {"Activ": ("Act.b",), "GatPoly": ("Gat.b",), "Cont": ("Cnt.b",), "pSD": ("pSD.b",), "NWell": ("NW.b",),
         "SalBlock": ("Sal.b",), "EXTBlock": ("EXTB.b",), "Metal1": ("M1.b", "M1.e"),
         **{f"Metal{i}": (f"M{i}.b", f"M{i}.e") for i in range(2, 6)},
         **{f"Via{i}": (f"V{i}.b",) for i in range(1, 5)}, "TopVia1": ("TV1.b",), "TopMetal1": ("TM1.b",)}
# minimum width of the layers that may form bands
WIDTH = {"Activ": "Act.a", "GatPoly": "Gat.a", "pSD": "pSD.a", "NWell": "NW.a", "SalBlock": "Sal.a",
         "EXTBlock": "EXTB.a", "Metal1": "M1.a", **{f"Metal{i}": f"M{i}.a" for i in range(2, 6)}, "TopMetal1": "TM1.a"}
# the deck's spacings between two drawn layers, each read without its qualifier (e.g. pSD.d is to
# N+ Activ only): never weaker than the deck
CROSS = (("Gat.d", "GatPoly", "Activ"), ("Cnt.e", "Cont", "Activ"), ("Cnt.f", "Cont", "GatPoly"),
         ("pSD.d", "pSD", "Activ"), ("pSD.j", "pSD", "GatPoly"), ("Cnt.g1", "pSD", "Cont"),
         ("EXTB.c", "EXTBlock", "pSD"), ("Sal.d", "SalBlock", "Activ"), ("Sal.d", "SalBlock", "GatPoly"),
         ("Sal.e", "SalBlock", "Cont"), ("NW.c", "NWell", "Activ"), ("NW.d", "NWell", "Activ"),
         ("NW.f", "NWell", "Activ"))
# the cut layers' array rules (a larger space in arrays of more than 3 (Via) or 4 (Cont) rows)
ARRAY = {"Cont": "Cnt.b1", **{f"Via{i}": f"V{i}.b1" for i in range(1, 5)}}
ARRAY_SIZE = {"Cont": "Cnt.a", **{f"Via{i}": f"V{i}.a" for i in range(1, 5)}}
# drawn layers with no spacing rule of their own (why): markers for the kit's LVS and the rppd
NO_SPACE_RULE = {("Substrate", "drawing"): "the ptap1 marker, LVS only",
                 ("PolyRes", "drawing"): "the rppd body marker, inside its EXTBlock",
                 ("TEXT", "drawing"): "the tie texts, LVS only", ("prBoundary", "boundary"): "the outline"}
PURPOSES_NOT_DRAWN = ("pin", "label")     # pin shapes lie on their metal (Pin.*), labels are texts


def _space(name: str) -> float:
    return max(rule(r) for r in SPACE[name])


def _reach_um() -> float:
    """Past this distance from the edge no rule of the tables reaches across it."""
    values = [_space(n) for n in SPACE] + [rule(w) for w in WIDTH.values()] + [rule(r) for r, _, _ in CROSS]
    return max(values) + rules().grid


def _layer_names() -> dict[tuple[int, int], tuple[str, str]]:
    names = {}
    for name in list(SPACE) + [n for n, _ in NO_SPACE_RULE]:
        for purpose in ("drawing", "pin", "label", "boundary"):
            try:
                names[layer(name, purpose)] = (name, purpose)
            except KeyError:
                pass
    return names


def edge_profiles(gds: Path, cell: str) -> dict:
    """Per edge ('bottom', 'top') and drawn layer: (band, rest, cut rows) in um. band: the height of
    the full-width band that touches the edge (0 when none); rest: the least distance from the edge
    of the layer's other shapes within reach (those not touching the band; inf when none); cut
    rows: the number of distinct cut rows within the array space of the edge (cut layers).
    Raises on a drawn layer that has no entry in SPACE or NO_SPACE_RULE."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    dbu = ly.dbu
    w, h = round(cell_width_um(ly, top) / dbu), round(HEIGHT_UM / dbu)
    reach = round(_reach_um() / dbu)
    names = _layer_names()
    out = {"bottom": {}, "top": {}}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        reg = kdb.Region(top.begin_shapes_rec(li)).merged()
        if reg.is_empty():
            continue
        if key not in names:
            raise AssertionError(f"layer {key} is drawn but not known to the tables here: add its spacing rule")
        name, purpose = names[key]
        if purpose in PURPOSES_NOT_DRAWN or (name, purpose) in NO_SPACE_RULE:
            continue
        for edge in ("bottom", "top"):
            strip = kdb.Box(0, 0, w, reach) if edge == "bottom" else kdb.Box(0, h - reach, w, h)

            def dist(b: kdb.Box) -> int:
                return b.bottom if edge == "bottom" else h - b.top

            inside = reg & kdb.Region(strip)
            if inside.is_empty():
                continue
            bare = kdb.Region(strip) - inside
            band = min((dist(p.bbox()) for p in bare.each()), default=reach)
            band_box = kdb.Box(0, 0, w, band) if edge == "bottom" else kdb.Box(0, h - band, w, h)
            rest = inside - kdb.Region(band_box) if band else inside
            if band:
                rest = rest.not_interacting(kdb.Region(band_box.enlarged(0, 1)))
            rest_um = min((round(dist(p.bbox()) * dbu, 4) for p in rest.each()), default=math.inf)
            rows = None
            if name in ARRAY:
                near = kdb.Box(0, 0, w, round((rule(ARRAY[name]) + rule(ARRAY_SIZE[name])) / dbu))
                if edge == "top":
                    near = kdb.Box(0, h - near.top, w, h)
                rows = len({(p.bbox().bottom, p.bbox().top) for p in reg.interacting(kdb.Region(near)).each()})
            out[edge][name] = (round(band * dbu, 4), rest_um, rows)
    return out



def cell_width_um(ly: kdb.Layout, top: kdb.Cell) -> float:
    li = ly.find_layer(*layer("prBoundary", "boundary"))
    return kdb.Region(top.begin_shapes_rec(li)).bbox().width() * ly.dbu


def stacking_problems(profiles: dict[str, dict]) -> list[str]:
    """Why two copies stacked on a shared edge could break a rule at some whole-site offset; [] when
    no offset can, but the corner touch (the module's text).

    profiles: cell -> edge_profiles. Copies share the top edge (VDD: the lower copy's top meets the
    upper copy's top, mirrored) or the bottom edge (VSS), in any orientation (MY changes nothing
    here) and any mix of cells. The argument is per edge, over every ordered pair of cells (X, Y)
    and every pair of layers (A of X, B of Y) with a rule s between them (A = B: its spacing):
    - neither has a band: X's shapes lie at least d_A from the edge, Y's d_B on the other side, so
      at any offset they stay d_A + d_B apart: needs d_A + d_B >= s. A shape that touches the
      edge without being a full-width band has d = 0 and fails against anything within s.
    - X has a band of A and so has Y: X's band covers X's width and Y's band Y's, along the edge;
      whatever of Y is near X's band is at least as near Y's own, which the cell's own DRC clears,
      and the bands only grow each other (no hole, no notch). For A = B they merge over their
      overlap, at least one site, or stand at least a site apart: needs A's width and space rules
      within a site (TopMetal1's 1.64 um is not: its straps keep half TM1.b off the edge). The
      overlap 0, a corner touch, is the one offset this cannot cover.
    - X has a band of A and Y has none: Y's B must keep s from the edge by itself.
    Cut layers with an array rule hold one row each within the array space of the edge, so two
    copies make two rows, not an array. Max-distance rules (LU.*) only gain from another copy's ties.
    """
    problems = []
    pairs = [(a, a, None) for a in SPACE] + [(a, b, r) for r, a, b in CROSS] + [(b, a, r) for r, a, b in CROSS]
    for edge in ("bottom", "top"):
        for x, px in profiles.items():
            for y, py in profiles.items():
                for a, b, r in pairs:
                    if a not in px[edge] or b not in py[edge]:
                        continue
                    s = _space(a) if r is None else rule(r)
                    what = a if r is None else f"{a}/{b} ({r})"
                    band_a, rest_a, _ = px[edge][a]
                    band_b, rest_b, _ = py[edge][b]
                    y_has_a_band = py[edge].get(a, (0.0,))[0] > 0
                    if not band_a and not band_b and rest_a + rest_b < s - 1e-9:
                        problems.append(f"{edge}: {x} {a} {rest_a:g} um and {y} {b} {rest_b:g} um from the edge: "
                                        f"under {what} {s:g} um at some offset")
                    elif band_a and y_has_a_band and a == b and max(rule(WIDTH[a]), s) > SITE_UM + 1e-9:
                        problems.append(f"{edge}: {x} and {y} {a} bands at the edge meet a staggered copy's over "
                                        f"one site, {SITE_UM} um: under {WIDTH[a]} {rule(WIDTH[a]):g} um "
                                        f"or {what} {s:g} um")
                    elif band_a and not y_has_a_band and min(rest_b, 0.0 if band_b else math.inf) < s - 1e-9:
                        problems.append(f"{edge}: {x} has a {a} band at the edge, {y} none, and {y} {b} lies "
                                        f"{0.0 if band_b else rest_b:g} um from it: under {what} {s:g} um")
    for cell, prof in profiles.items():
        for edge, layers in prof.items():
            for name, (_, _, rows) in layers.items():
                if rows is not None and rows > 1:
                    problems.append(f"{edge}: {cell} has {rows} {name} rows within {ARRAY[name]} of the edge")
    return sorted(set(problems))


@pytest.fixture(scope="module")
def profiles(cell_gds, rx_gds, tmp_path_factory):
    """Every cell of the library (cells/*/layout.py), as the build draws it."""
    built = {TX: cell_gds, RX: rx_gds}
    for cell in cell_names():
        if cell not in built:
            built[cell] = build_gds(cell, tmp_path_factory.mktemp(cell))
    return {cell: edge_profiles(gds, cell) for cell, gds in built.items()}


def test_no_site_offset_breaks_a_rule(profiles):
    """Every cell of the library, alone and mixed with every other, stacked on either rail at any
    site offset but the corner touch (stacking_problems)."""
    assert {TX, RX} <= set(profiles)
    assert stacking_problems(profiles) == []


def test_the_bands_that_reach_the_edges(profiles):
    """What the argument rests on, as drawn: the rails and Metal2..Metal5 bands and, at the bottom,
    the substrate tie's pSD reach the edge over the whole width; TopMetal1 keeps half TM1.b off."""
    for cell, prof in profiles.items():
        for edge in ("bottom", "top"):
            bands = {name for name, (band, _, _) in prof[edge].items() if band > 0}
            want = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"} | ({"pSD"} if edge == "bottom" else set())
            assert bands == want, (cell, edge, bands)
            assert prof[edge]["TopMetal1"][1] >= rule("TM1.b") / 2 - 1e-9


def _write(unit: gdstk.Cell, out: Path) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(unit, *unit.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    return out


def _profiles_with(tmp_path, unit: gdstk.Cell, other: Path, other_cell: str) -> dict:
    gds = _write(unit, tmp_path / f"{unit.name}.gds")
    return {unit.name: edge_profiles(gds, unit.name), other_cell: edge_profiles(other, other_cell)}


@pytest.mark.parametrize("damage,expect", [("tm1", "TopMetal1 bands at the edge"), ("psd", "pSD 0 um")])
def test_the_proof_fails_on_the_old_edge_features(tmp_path, cell_gds, rx_gds, damage, expect):
    """A copy of CMOS2CML_X1 with the old TopMetal1 straps to the edges, or the old pSD short of the
    side edges: stacked with either cell, the argument no longer holds."""
    unit = damaged_units(_unit(cell_gds, TX))[damage]
    problems = stacking_problems(_profiles_with(tmp_path, unit, rx_gds, RX))
    assert any(expect in p for p in problems), problems


@pytest.mark.parametrize("step_nm,fails", [(0, False), (5, True)])
def test_the_proof_holds_at_half_the_space_and_fails_past_it(tmp_path, rx_gds, step_nm, fails):
    """An EXTBlock planted on CML2CMOS_X1 half EXTB.b from its top edge, where its loads' EXTBlock
    already lies, passes; one grid step nearer, stacked on either cell, it is under EXTB.b (and
    EXTB.c to the loads' pSD) at some offset."""
    unit = _unit(rx_gds, RX).copy(f"{RX}_PLANTED", deep_copy=True)
    y1 = round(HEIGHT_UM - _space("EXTBlock") / 2 + step_nm / 1000, 4)
    lay, dt = layer("EXTBlock")
    unit.add(gdstk.rectangle((60.0, y1 - 0.5), (60.5, y1), layer=lay, datatype=dt))
    problems = stacking_problems(_profiles_with(tmp_path, unit, rx_gds, RX))
    assert any(p.startswith("top") and "PLANTED EXTBlock" in p for p in problems) == fails, problems
