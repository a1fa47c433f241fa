"""The LEF view: the committed CMOS2CML_X1.lef is what the generator writes from a fresh build, and
check_lef passes it; damaged copies just past each limit (5 nm, one site, one track) must fail.
A tiny synthetic cell (tests/cases/lef) covers the template edges the real cell cannot show."""
from __future__ import annotations

import importlib
import re
import sys
from pathlib import Path

import gdstk
import pytest

from exitswing import kit
from exitswing.layers import layer
from exitswing.build import cell_spec, probe_nets
from exitswing.lef import (LefError, check_lef, committed_lef, parse_lef, pin_layers,
                           routing_layers, write_lef)

CELL = "CMOS2CML_X1"
INTERNAL = probe_nets(CELL)       # AP / AN: labelled for the benches, not pins
CASES_DIR = Path(__file__).parent / "cases" / "lef"
STEP_NM = 5   # the kit's drawing grid: "just past" a limit is one step past it


def _synthetic():
    sys.path.insert(0, str(CASES_DIR))
    try:
        return importlib.import_module("synthetic_cell")
    finally:
        sys.path.remove(str(CASES_DIR))


synth = _synthetic()


@pytest.fixture(scope="module")
def built(cell_gds) -> Path:
    return cell_gds       # built from source once per run (conftest.py)


@pytest.fixture(scope="module")
def lef_text() -> str:
    return committed_lef(CELL).read_text()


def _with(tmp_path: Path, text: str, name="damaged.lef") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def _pin_rect(text: str, net: str) -> str:
    """The first RECT line of a PIN."""
    block = text[text.index(f"  PIN {net}\n"):text.index(f"  END {net}\n")]
    return re.search(r"RECT [^;]*;", block).group(0)


def _shift_rect(rect_line: str, dx_nm: int, dy_nm: int) -> str:
    x0, y0, x1, y1 = (float(v) for v in rect_line.split()[1:5])
    d, e = dx_nm / 1000, dy_nm / 1000
    return f"RECT {x0 + d:.3f} {y0 + e:.3f} {x1 + d:.3f} {y1 + e:.3f} ;"


# ---- the committed view ------------------------------------------------------------------------

def test_committed_lef_equals_regenerated(built, lef_text, tmp_path):
    text = write_lef(built, CELL, cell_spec(CELL), tmp_path / f"{CELL}.lef")
    assert (tmp_path / f"{CELL}.lef").read_bytes() == committed_lef(CELL).read_bytes()
    assert text == lef_text


def test_committed_lef_is_clean(built):
    assert check_lef(committed_lef(CELL), built, CELL, INTERNAL) == []


def test_lef_follows_the_kit_block_lef(lef_text):
    lef, problems = parse_lef(lef_text)
    assert problems == []
    assert lef["class"] == "BLOCK" and lef["origin"] == (0, 0) and lef["foreign"] == CELL
    assert lef_text.startswith(f"# {CELL}") and "VERSION 5.7 ;" in lef_text and "SITE" not in lef_text
    assert set(lef["pins"]) == set(cell_spec(CELL)["pins"])
    for net, pin in cell_spec(CELL)["pins"].items():
        assert lef["pins"][net]["direction"] == pin["direction"] and lef["pins"][net]["use"] == pin["use"]
        assert {r[0] for r in lef["pins"][net]["rects"]} == set(pin_layers(pin))
    assert {r[0] for r in lef["obs"]} <= set(routing_layers())
    # every number has 3 decimals
    assert all(re.fullmatch(r"-?\d+\.\d{3}", w) for line in lef_text.splitlines() if line.split()[:1] == ["RECT"]
               for w in line.split()[1:5])


def test_the_kit_sram_lef_parses():
    """The reader understands the kit's own block LEFs (or says which statement it does not)."""
    sram = kit.kit_root() / "libs.ref" / "sg13g2_sram" / "lef" / "RM_IHPSG13_1P_64x64_c2_bm_bist.lef"
    lef, problems = parse_lef(sram.read_text())
    assert lef["class"] == "BLOCK" and lef["size"] == (784480, 64360)
    assert len(lef["pins"]["A_DIN[32]"]["rects"]) == 1 and lef["obs"]
    assert all("not understood" in p and ("ANTENNA" in p or "NETEXPR" in p) for p in problems)


# ---- damaged copies of the real cell: each must fail ---------------------------------------------

@pytest.mark.parametrize("dx,dy", [(STEP_NM, 0), (-STEP_NM, 0), (0, STEP_NM), (0, -STEP_NM)])
@pytest.mark.parametrize("net", ["A", "OUTN", "VBN"])
def test_pin_rect_moved_off_its_shape(built, lef_text, tmp_path, net, dx, dy):
    rect = _pin_rect(lef_text, net)
    found = check_lef(_with(tmp_path, lef_text.replace(rect, _shift_rect(rect, dx, dy))), built, CELL, INTERNAL)
    assert any(f"PIN {net} RECT" in p and "not inside the pin shapes" in p for p in found), found


def test_pin_rect_shrunk_leaves_pin_shape_uncovered(built, lef_text, tmp_path):
    rect = _pin_rect(lef_text, "A")
    x0, y0, x1, y1 = (float(v) for v in rect.split()[1:5])
    shrunk = f"RECT {x0:.3f} {y0 + 0.005:.3f} {x1:.3f} {y1:.3f} ;"
    found = check_lef(_with(tmp_path, lef_text.replace(rect, shrunk)), built, CELL, INTERNAL)
    assert any(p.startswith("PIN A: the GDS pin shape") and "not covered" in p for p in found), found


def _damaged_gds(built: Path, tmp_path: Path, edit) -> Path:
    lib = gdstk.read_gds(str(built))
    edit(lib.cells[0])
    path = tmp_path / built.name
    lib.write_gds(path)
    return path


def _a_pin_shape(cell: gdstk.Cell):
    (pin,) = [p for p in cell.polygons if (p.layer, p.datatype) == (10, 2) and p.contain(_label(cell, "A").origin)]
    return pin.bounding_box()


def _label(cell: gdstk.Cell, text: str) -> gdstk.Label:
    """The net's label on its Metal2 pin (OUTP/OUTN also have one on their Metal3 pin)."""
    (label,) = [lb for lb in cell.labels if lb.text == text and (lb.layer, lb.texttype) == layer("Metal2", "label")]
    return label


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_gds_label_moved_off_its_metal(built, tmp_path, side):
    def move(cell, past_nm):
        (x0, y0), (x1, y1) = _a_pin_shape(cell)
        label = _label(cell, "A")
        x, y = label.origin
        s = past_nm / 1000
        label.origin = {"left": (x0 - s, y), "right": (x1 + s, y), "bottom": (x, y0 - s), "top": (x, y1 + s)}[side]

    off = _damaged_gds(built, tmp_path, lambda c: move(c, STEP_NM))
    found = check_lef(committed_lef(CELL), off, CELL, INTERNAL)
    # off its metal, or (where the drawn net's metal runs on past the pin shape) off its pin shape
    assert any(("label A" in p and "not on its metal" in p) or "pin shapes holding label A" in p
               for p in found), found
    with pytest.raises(LefError, match="holds no label|label A"):
        write_lef(off, CELL, cell_spec(CELL), tmp_path / "x.lef")
    # one step inside the edge is still on the metal and the pin shape
    inside = _damaged_gds(built, tmp_path, lambda c: move(c, -STEP_NM))
    assert check_lef(committed_lef(CELL), inside, CELL, INTERNAL) == []


@pytest.mark.parametrize("sites", [1, -1])
def test_size_changed_by_one_site(built, lef_text, tmp_path, sites):
    w, h = re.search(r"SIZE (\S+) BY (\S+) ;", lef_text).groups()
    damaged = lef_text.replace(f"SIZE {w} BY {h}", f"SIZE {float(w) + sites * 0.48:.3f} BY {h}")
    found = check_lef(_with(tmp_path, damaged), built, CELL, INTERNAL)
    assert any(p.startswith("SIZE") and "differs from the prBoundary" in p for p in found), found


def test_outp_moved_one_track_away_from_outn(built, tmp_path):
    """The GDS and the LEF agree; only the template's adjacency is broken."""
    def move_outp(cell):
        label = _label(cell, "OUTP")
        (pin,) = [p for p in cell.polygons if (p.layer, p.datatype) == (10, 2) and p.contain(label.origin)]
        pin.translate(0.48, 0)
        label.origin = (label.origin[0] + 0.48, label.origin[1])

    gds = _damaged_gds(built, tmp_path, move_outp)
    lef = tmp_path / "moved.lef"
    write_lef(gds, CELL, cell_spec(CELL), lef)
    x0, _, x1, _ = (float(v) for v in _pin_rect(lef.read_text(), "OUTN").split()[1:5])
    outn_track = round((x0 + x1) / 2 / 0.48)
    assert check_lef(lef, gds, CELL, INTERNAL) == [
        f"OUTP (Metal2 track {outn_track + 2}) and OUTN (track {outn_track}) are not on adjacent Metal2 tracks"]


def test_outp_on_outn_track(built, lef_text, tmp_path):
    outn, outp = _pin_rect(lef_text, "OUTN"), _pin_rect(lef_text, "OUTP")
    found = check_lef(_with(tmp_path, lef_text.replace(outp, outn)), built, CELL, INTERNAL)
    assert any("not on adjacent Metal2 tracks" in p for p in found), found


def test_obs_rect_missing_or_too_large(built, lef_text, tmp_path):
    obs = lef_text[lef_text.index("  OBS\n"):]
    first = re.search(r"      RECT [^;]*;\n", obs).group(0)
    found = check_lef(_with(tmp_path, lef_text.replace(first, "", 1)), built, CELL, INTERNAL)
    assert any(p.startswith("OBS Metal1: drawn metal") for p in found), found
    grown = _shift_rect(first.strip(), 0, 0)
    x0, y0, x1, y1 = (float(v) for v in grown.split()[1:5])
    grown = f"      RECT {x0:.3f} {y0:.3f} {x1 + 0.005:.3f} {y1:.3f} ;\n"
    found = check_lef(_with(tmp_path, lef_text.replace(first, grown, 1)), built, CELL, INTERNAL)
    assert any(p.startswith("OBS Metal1 RECT") and "neither on drawn Metal1" in p for p in found), found


def test_missing_pin_and_wrong_names(built, lef_text, tmp_path):
    start, end = lef_text.index("  PIN A\n"), lef_text.index("  END A\n") + len("  END A\n")
    found = check_lef(_with(tmp_path, lef_text[:start] + lef_text[end:]), built, CELL, INTERNAL)
    assert "net A is labelled in the GDS but has no LEF PIN" in found
    found = check_lef(_with(tmp_path, lef_text.replace(f"FOREIGN {CELL} 0 0", "FOREIGN OTHER 0 0")), built, CELL, INTERNAL)
    assert any(p.startswith("MACRO") for p in found), found


def test_vdd_use_and_shape(built, lef_text, tmp_path):
    found = check_lef(_with(tmp_path, lef_text.replace("    USE POWER ;\n    SHAPE ABUTMENT ;\n", "    USE SIGNAL ;\n")), built, CELL, INTERNAL)
    assert any(p.startswith("VDD: USE SIGNAL") for p in found), found


# ---- the synthetic cell: template edges ---------------------------------------------------------

def _synth_pair(tmp_path: Path, **damage) -> tuple[Path, Path]:
    gds = synth.draw(tmp_path / f"{synth.CELL}.gds", **damage)
    lef = tmp_path / f"{synth.CELL}.lef"
    write_lef(gds, synth.CELL, synth.SPEC, lef)
    return gds, lef


def test_synthetic_clean(tmp_path):
    gds, lef = _synth_pair(tmp_path)
    assert check_lef(lef, gds, synth.CELL) == []
    lef_data, _ = parse_lef(lef.read_text())
    assert lef_data["obs"] == [("Metal2", 1440, 1000, 1920, 2000)]   # internal metal only, pins cut out


@pytest.mark.parametrize("dy", [STEP_NM, -STEP_NM])
def test_synthetic_vbn_off_mid_height(tmp_path, dy):
    gds, lef = _synth_pair(tmp_path, vbn_dy_nm=dy)
    found = check_lef(lef, gds, synth.CELL)
    assert len(found) == 1 and found[0].startswith("VBN RECT Metal3"), found


def test_synthetic_vdd_off_top_edge(tmp_path):
    gds, lef = _synth_pair(tmp_path, vdd_dy_nm=-STEP_NM)
    assert check_lef(lef, gds, synth.CELL) == ["VDD is not a Metal1 rail across the top edge"]


def test_synthetic_vss_not_metal1(tmp_path):
    spec = {"pins": dict(synth.SPEC["pins"], VSS=dict(synth.SPEC["pins"]["VSS"], layer=["Metal2", "TopMetal1"]))}
    gds = synth.draw(tmp_path / "s.gds", vss_layer="Metal2")
    write_lef(gds, synth.CELL, spec, tmp_path / "s.lef")
    found = check_lef(tmp_path / "s.lef", gds, synth.CELL)
    # the Metal2 rail is neither the template's rail nor an upper-metal strap: both are said
    assert found[0] == "VSS is not a Metal1 rail across the bottom edge" and len(found) == 2
    assert found[1].startswith("VSS: no upper-metal strap") and "Metal2" in found[1]


@pytest.mark.parametrize("dy,fails", [(0, False), (-STEP_NM, True), (STEP_NM, False)])
def test_synthetic_supply_strap_half_its_space_from_its_edge(tmp_path, dy, fails):
    """VSS's TopMetal1 strap keeps half TM1.b from the bottom edge, so copies stacked on that edge
    keep TM1.b between their straps at any site offset: at the limit it passes, one grid step
    nearer the edge it fails, one step farther it passes."""
    gds, lef = _synth_pair(tmp_path, strap_dy_nm=dy)
    found = check_lef(lef, gds, synth.CELL)
    assert any(p.startswith("VSS: no upper-metal strap") for p in found) == fails, found


def test_synthetic_supply_strap_to_its_edge(tmp_path):
    """VSS's TopMetal1 strap run down to the bottom edge (as before issue 28): a copy stacked on that
    edge a site off meets it over one site, under TM1.a, so the check fails."""
    gds, lef = _synth_pair(tmp_path, strap_edge_reach_nm=synth.strap_edge_gap_nm())
    found = check_lef(lef, gds, synth.CELL)
    assert any(p.startswith("VSS: no upper-metal strap") for p in found), found


@pytest.mark.parametrize("dx", [STEP_NM, -STEP_NM])
def test_synthetic_pin_off_track(tmp_path, dx):
    gds, lef = _synth_pair(tmp_path, outn_dx_nm=dx)
    found = check_lef(lef, gds, synth.CELL)
    assert any("PIN OUTN on Metal2 is centred" in p for p in found), found


def test_synthetic_pin_shape_past_its_metal(tmp_path):
    gds, lef = _synth_pair(tmp_path, a_pin_grow_nm=STEP_NM)
    found = check_lef(lef, gds, synth.CELL)
    assert any("PIN A RECT" in p and "not on drawn Metal2" in p for p in found), found


def test_synthetic_extra_label_without_pin(tmp_path):
    _, lef = _synth_pair(tmp_path)
    gds = synth.draw(tmp_path / "extra.gds", extra_label="X")
    assert check_lef(lef, gds, synth.CELL) == ["net X is labelled in the GDS but has no LEF PIN"]


@pytest.mark.parametrize("damage,message", [
    (dict(extra_width_nm=STEP_NM), "not a whole number"),
    (dict(extra_width_nm=-STEP_NM), "not a whole number"),
    (dict(extra_height_nm=STEP_NM), "the template's is 7.56"),
    (dict(extra_height_nm=-STEP_NM), "the template's is 7.56"),
    (dict(unlabelled_pin=True), "holds no label"),
    (dict(extra_label="X"), "label X on Metal2"),
    (dict(outp_track=5), "holds labels"),
])
def test_synthetic_write_refuses(tmp_path, damage, message):
    gds = synth.draw(tmp_path / "bad.gds", **damage)
    with pytest.raises(LefError, match=message):
        write_lef(gds, synth.CELL, synth.SPEC, tmp_path / "bad.lef")


def test_write_refuses_spec_mismatch(tmp_path):
    gds = synth.draw(tmp_path / "s.gds")
    missing = {"pins": {k: v for k, v in synth.SPEC["pins"].items() if k != "A"}}
    with pytest.raises(LefError, match="differ from the spec"):
        write_lef(gds, synth.CELL, missing, tmp_path / "s.lef")
    wrong_layer = {"pins": dict(synth.SPEC["pins"], A=dict(synth.SPEC["pins"]["A"], layer="Metal3"))}
    with pytest.raises(LefError, match="spec says Metal3"):
        write_lef(gds, synth.CELL, wrong_layer, tmp_path / "s.lef")
    bad_use = {"pins": dict(synth.SPEC["pins"], A=dict(synth.SPEC["pins"]["A"], use="DATA"))}
    with pytest.raises(LefError, match="not LEF words"):
        write_lef(gds, synth.CELL, bad_use, tmp_path / "s.lef")


def test_unknown_kit_is_nokit(tmp_path, monkeypatch):
    gds, lef = _synth_pair(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKitError, match="nokit"):
        write_lef(gds, synth.CELL, synth.SPEC, tmp_path / "s.lef")
    with pytest.raises(kit.NoKitError, match="nokit"):
        check_lef(lef, gds, synth.CELL)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.NoKitError, match="nokit"):
        routing_layers()


def test_an_internal_net_must_not_be_a_pin(tmp_path, built):
    """The probe labels (AP, AN) are no pins: listed as internal they pass, unlisted they are
    labelled nets without a PIN, and a PIN for one is refused."""
    assert INTERNAL == ("AP", "AN")
    found = check_lef(committed_lef(CELL), built, CELL)
    assert any("net AP is labelled in the GDS but has no LEF PIN" in p for p in found)
    text = committed_lef(CELL).read_text()
    vbn = text[text.index("  PIN VBN"):text.index("  END VBN") + len("  END VBN")]
    fake = vbn.replace("PIN VBN", "PIN AP").replace("END VBN", "END AP")
    found = check_lef(_with(tmp_path, text.replace(vbn, vbn + "\n" + fake)), built, CELL, INTERNAL)
    assert any("AP is an internal net" in p for p in found)


def _obs_block(text: str, layer: str) -> tuple[int, int]:
    """Start and end of a layer's RECT lines inside OBS."""
    obs = text.index("  OBS")
    start = text.index(f"    LAYER {layer} ;", obs)
    end = text.find("    LAYER", start + 1)
    return start, (end if end > 0 else text.index("  END", start))


def test_the_analog_area_is_solid_obs_up_to_the_pin_layer():
    """Over the loads, pair and tail, Metal1..Metal3 (the highest signal-pin layer: VBN, OUTP/OUTN's
    buses) are obstruction but for the pins and their corridors; above it only drawn metal (the
    supplies' via stacks on their bands) is."""
    text = committed_lef(CELL).read_text()
    obs = text[text.index("  OBS"):]
    assert "LAYER Metal3 ;" in obs
    start, end = _obs_block(text, "Metal4")
    assert all(float(l.split()[4]) - float(l.split()[2]) < 1.0 for l in text[start:end].splitlines()
               if l.strip().startswith("RECT")), "Metal4 obstruction beyond the supplies' bands"
    start, end = _obs_block(text, "Metal2")
    solid = [l for l in text[start:end].splitlines() if l.strip().startswith("RECT")
             and float(l.split()[3]) - float(l.split()[1]) > 20]
    assert solid, "no wide Metal2 obstruction over the analog area"


def test_an_open_analog_area_fails(tmp_path, built):
    """Every wide OBS rectangle of Metal2 removed (the old drawn-metal-only OBS): the router could
    pass over the pair, and check_lef says so."""
    text = committed_lef(CELL).read_text()
    start, end = _obs_block(text, "Metal2")
    block = text[start:end]
    kept = "\n".join(l for l in block.splitlines()
                     if not (l.strip().startswith("RECT") and float(l.split()[3]) - float(l.split()[1]) > 20))
    found = check_lef(_with(tmp_path, text[:start] + kept + "\n" + text[end:]), built, CELL, INTERNAL)
    assert any("analog area is open" in p for p in found), found


def test_a_pin_enclosed_by_obs_fails(tmp_path, built):
    """A Metal3 OBS rectangle laid over OUTP and OUTN's corridor: no via can reach them."""
    text = committed_lef(CELL).read_text()
    x0, y0, x1, y1 = (float(v) for v in _pin_rect(text, "OUTN").split()[1:5])
    px0, _, px1, _ = (float(v) for v in _pin_rect(text, "OUTP").split()[1:5])
    start, _ = _obs_block(text, "Metal3")
    cover = f"      RECT {x0 - 1:.3f} {y0:.3f} {px1 + 1:.3f} {y1:.3f} ;\n"
    head = text.index("\n", start) + 1
    found = check_lef(_with(tmp_path, text[:head] + cover + text[head:]), built, CELL, INTERNAL)
    assert any(p.startswith("PIN OUTN: enclosed by Metal3 OBS") for p in found), found
    assert any(p.startswith("PIN OUTP: enclosed by Metal3 OBS") for p in found), found


@pytest.mark.parametrize("extra_nm, reachable", [(0, True), (-5, False)])
def test_a_via_landing_needs_its_pad_and_spacing_clear_of_obs(tmp_path, built, extra_nm, reachable):
    """Metal3 OBS laid over A's Metal2 pin but for a band at the pin's foot: a via from Metal3 fits
    when the band holds its cut plus its Metal3 pad's endcap and Metal3's spacing to the OBS, and
    does not 5 nm short of that (the router's 'no access point', not just 'no room for a cut')."""
    from exitswing.lef import _rule_space, _via_cut_um, _via_landing_um
    text = committed_lef(CELL).read_text()
    x0, y0, x1, y1 = (float(v) for v in _pin_rect(text, "A").split()[1:5])
    band = round(_via_cut_um(1) + _via_landing_um(1) + _rule_space("Metal3") + extra_nm / 1000, 3)
    start, _ = _obs_block(text, "Metal3")
    cover = f"      RECT {x0 - 1:.3f} {y0 + band:.3f} {x1 + 1:.3f} {y1 + 1:.3f} ;\n"
    head = text.index("\n", start) + 1
    found = check_lef(_with(tmp_path, text[:head] + cover + text[head:]), built, CELL, INTERNAL)
    enclosed = [p for p in found if p.startswith("PIN A: enclosed by Metal3 OBS")]
    assert (not enclosed) is reachable, found
