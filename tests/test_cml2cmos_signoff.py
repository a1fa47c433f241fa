"""CML2CMOS_X1 rebuilt from source and signed off as the build does: the kit's DRC on the cell and on
every abutment its LEF's SYMMETRY allows, the kit's LVS against the hand-written schematic and on
each placement, the template, the LEF, the EM gate; and the damaged copies issue 8 names, each
caught by LVS: INP and INN swapped, the only via of Y's drain removed, an inner node (the
amplifier's output OB) cut."""
from __future__ import annotations

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import damage  # noqa: E402
from conftest import cell_signoff_jobs  # noqa: E402
from exitswing.build import (ABUTMENTS, cell_dir, cell_spec, load_generator,  # noqa: E402
                             probe_nets, schematic)
from exitswing.lef import check_lef, committed_lef, write_lef  # noqa: E402
from exitswing.signoff import em  # noqa: E402
from exitswing.signoff.lvs import run_lvs  # noqa: E402
from exitswing.template import check_template  # noqa: E402

CELL = "CML2CMOS_X1"


@pytest.fixture(scope="module")
def rx_drawing():
    return load_generator(CELL).draw()


@pytest.fixture(scope="module")
def rx_runs(rx_gds, rx_drawing, run_root):
    root = run_root / "rx_signoff"
    swapped = damage.swap_labels(rx_gds, CELL, root / "dmg_swap" / f"{CELL}.gds", "INP", "INN")
    no_via = damage.remove_cut_at(rx_gds, CELL, root / "dmg_via" / f"{CELL}.gds", "Via1", rx_drawing.y_drain_via)
    t = rx_drawing.ob_track
    ob_cut = damage.cut_rect(rx_gds, CELL, root / "dmg_ob" / f"{CELL}.gds", "Metal3", (t.x0, t.y0, t.x1, t.y1))
    sch = schematic(CELL)
    with ThreadPoolExecutor(max_workers=8) as pool:
        jobs = {**cell_signoff_jobs(pool, rx_gds, CELL, sch, root),
                "lvs_swap": pool.submit(run_lvs, swapped, CELL, sch, root / "lvs_swap"),
                "lvs_via": pool.submit(run_lvs, no_via, CELL, sch, root / "lvs_via"),
                "lvs_ob": pool.submit(run_lvs, ob_cut, CELL, sch, root / "lvs_ob")}
        return {k: f.result() for k, f in jobs.items()}


def test_drc_cell_clean(rx_runs):
    assert rx_runs["drc"].clean, rx_runs["drc"].violations


@pytest.mark.parametrize("placement", list(ABUTMENTS))
def test_every_abutment_drc_clean_and_lvs_match(rx_runs, placement):
    assert rx_runs[f"drc_{placement}"].clean, rx_runs[f"drc_{placement}"].violations
    assert rx_runs[f"lvs_{placement}"].match


def test_lvs_matches_handwritten_schematic(rx_runs):
    assert rx_runs["lvs"].match


@pytest.mark.parametrize("damaged", ["lvs_swap", "lvs_via", "lvs_ob"])
def test_lvs_catches_damage(rx_runs, damaged):
    """INP/INN swapped, the only via of Y's drain removed, the amplifier's output OB cut."""
    assert not rx_runs[damaged].match


def test_template(rx_gds):
    """Adjacent INP/INN Metal2 tracks; the bias VBN on the mid-height track, inside the edges."""
    assert check_template(rx_gds, CELL, "INP", "INN", vbn_is_pin=False) == []


def test_template_catches_a_bias_track_to_the_edge(rx_gds, tmp_path):
    import gdstk
    lib = gdstk.read_gds(rx_gds)
    top = next(c for c in lib.cells if c.name == CELL)
    (x0, _), (x1, _) = top.bounding_box()
    lab = next(l for l in top.labels if l.text == "VBN")
    from exitswing.layers import layer
    ml, md = layer("Metal3")
    top.add(gdstk.rectangle((x0, lab.origin[1] - 0.1), (x1, lab.origin[1] + 0.1), layer=ml, datatype=md))
    lib.write_gds(tmp_path / "edge.gds")
    assert any("reaches its edge" in p for p in check_template(tmp_path / "edge.gds", CELL, "INP", "INN", vbn_is_pin=False))


def test_committed_lef_equals_regenerated_and_is_clean(rx_gds, tmp_path):
    text = write_lef(rx_gds, CELL, cell_spec(CELL), tmp_path / f"{CELL}.lef")
    assert text == committed_lef(CELL).read_text()
    assert check_lef(committed_lef(CELL), rx_gds, CELL, probe_nets(CELL)) == []


@pytest.fixture(scope="module")
def rx_em(rx_gds):
    measured = json.loads((cell_dir(CELL) / f"{CELL}_measured.json").read_text())
    elements = em.read_elements(rx_gds)
    return elements, em.corner_figures_of(measured, em.figure_names(elements))


def test_em_gate_passes_and_matches_the_committed_report(rx_gds, rx_em):
    elements, corners = rx_em
    findings = em.check(rx_gds, CELL, elements, corners)
    assert em.failures(findings) == []
    assert (cell_dir(CELL) / f"{CELL}_em.md").read_text() == em.report(CELL, findings)


def test_em_a_load_row_one_via_short_fails(rx_gds, rx_em, tmp_path):
    elements, corners = rx_em
    el = next(e for e in elements if e["name"] == "pre-amp 2 load L bottom row: Via1")
    f = em.check(rx_gds, CELL, [el], corners)[0]
    need = math.ceil(f.current_mA / em.em_limits().cut_mA["Via1"] - 1e-9)
    for n, ok in ((need, True), (need - 1, False)):
        short = damage.keep_cuts(rx_gds, CELL, tmp_path / f"n{n}" / f"{CELL}.gds", "Via1", el["window"], n)
        assert em.check(short, CELL, [el], corners)[0].ok is ok
