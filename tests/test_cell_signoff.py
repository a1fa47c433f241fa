"""CMOS2CML_X1 through the kit's own sign-off, and damaged copies that each gate must catch.

All runs start together (DRC of the cell, of the abutment array and of the spacing-damaged copy;
LVS of the cell and of three damaged copies; klayout-pex) so the suite stays inside CI's time.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

import damage
from exitswing.build import abutment_array, schematic
from exitswing.signoff.drc import run_drc
from exitswing.signoff.lvs import run_lvs
from exitswing.signoff.pex import extract_kpex
from exitswing.signoff.xor import equal_kit_cells

CELL = "CMOS2CML_X1"


@pytest.fixture(scope="module")
def runs(cell_gds, cell_drawing, run_root):
    root = run_root / "signoff"
    array_gds, array_top = abutment_array(cell_gds, CELL, root / "array")
    spacing_gds, gap_at, gap_under = damage.metal1_spacing(cell_gds, CELL, root / "dmg_spacing" / f"{CELL}.gds")
    no_contact = damage.remove_only_contact(cell_gds, CELL, root / "dmg_contact" / f"{CELL}.gds", "A", "Metal2")
    swapped = damage.swap_labels(cell_gds, CELL, root / "dmg_swap" / f"{CELL}.gds", "OUTP", "OUTN")
    bus = cell_drawing.tail_bus
    tail_cut = damage.cut_rect(cell_gds, CELL, root / "dmg_tail" / f"{CELL}.gds", "Metal1",
                               (bus.x0, bus.y0, bus.x1, bus.y1))
    sch = schematic(CELL)
    with ThreadPoolExecutor(max_workers=8) as pool:
        jobs = {
            "drc": pool.submit(run_drc, cell_gds, CELL, root / "drc", 1),
            "drc_array": pool.submit(run_drc, array_gds, array_top, root / "drc_array", 1),
            "drc_spacing": pool.submit(run_drc, spacing_gds, CELL, root / "drc_spacing", 1),
            "lvs": pool.submit(run_lvs, cell_gds, CELL, sch, root / "lvs"),
            "lvs_contact": pool.submit(run_lvs, no_contact, CELL, sch, root / "lvs_contact"),
            "lvs_swap": pool.submit(run_lvs, swapped, CELL, sch, root / "lvs_swap"),
            "lvs_tail": pool.submit(run_lvs, tail_cut, CELL, sch, root / "lvs_tail"),
            "pex": pool.submit(extract_kpex, cell_gds, CELL, sch, root / "pex", 2),
        }
        out = {k: f.result() for k, f in jobs.items()}
    out["gaps"] = (gap_at, gap_under)
    return out


def test_drc_cell_clean(runs):
    assert runs["drc"].clean, runs["drc"].violations


def test_drc_abutment_array_clean(runs):
    assert runs["drc_array"].clean, runs["drc_array"].violations


def test_drc_catches_spacing_5nm_under(runs):
    r = runs["drc_spacing"]
    assert r.violations == {"M1.b": 1}, r.violations
    # the marker sits on the pair 5 nm under the rule, not on the pair exactly at it
    (mx0, my0, mx1, my1) = next(m.bbox_um for m in r.markers if m.rule == "M1.b")
    _, under = runs["gaps"]
    assert under[1] - 1e-6 <= my0 and my1 <= under[3] + 1e-6


def test_lvs_matches_handwritten_schematic(runs):
    assert runs["lvs"].match, runs["lvs"].summary()


@pytest.mark.parametrize("damaged", ["lvs_contact", "lvs_swap", "lvs_tail"])
def test_lvs_catches_damage(runs, damaged):
    assert not runs[damaged].match, f"{damaged} passed LVS"


def test_xor_no_kit_cell_equal(cell_gds):
    assert equal_kit_cells(cell_gds, CELL) == []


def test_extraction_has_parasitics(runs):
    pex = runs["pex"]
    assert pex.total_cap_fF > 10.0
    assert {"A", "VBN", "OUTP", "OUTN", "VDD", "VSS"} <= set(pex.ports)
    for net in ("OUTP", "OUTN", "A"):
        assert pex.cap_by_net_fF.get(net, 0) > 0.5, net
