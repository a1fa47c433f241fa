"""CMOS2CML_X1 through the kit's own sign-off, and damaged copies that each gate must catch.

All runs start together in the session fixture `runs` (conftest.py) (DRC of the cell, of each abutment
placement and of the spacing-damaged copy; LVS of the cell, of the abutments and of three damaged
copies; klayout-pex) so the suite stays inside CI's time.
"""
from __future__ import annotations

import pytest

from exitswing.build import ABUTMENTS, LVS_ABUTMENTS, cell_dir, schematic
from exitswing.cdl import block_netlist
from exitswing.signoff.xor import equal_kit_cells
from exitswing.sim.netlist import subckt_ports

CELL = "CMOS2CML_X1"


def test_drc_cell_clean(runs):
    assert runs["drc"].clean, runs["drc"].violations


@pytest.mark.parametrize("placement", list(ABUTMENTS))
def test_drc_every_abutment_clean(runs, placement):
    """Each placement of the build's ABUTMENTS: R0|R0, MY|R0, R0|MY, MX above (sharing VDD) and MX
    below (sharing VSS), x-aligned and staggered by a site (tests/test_abut_stagger.py: the rest)."""
    r = runs[f"drc_{placement}"]
    assert r.clean, r.violations


@pytest.mark.parametrize("placement", LVS_ABUTMENTS)
def test_lvs_abutment_matches_the_block_netlist(runs, placement):
    assert runs[f"lvs_{placement}"].match, runs[f"lvs_{placement}"].summary()


def test_lef_declares_the_symmetry_the_placements_check():
    lef = (cell_dir(CELL) / f"{CELL}.lef").read_text()
    assert "SYMMETRY X Y ;" in lef
    kinds = {o for placements, _ in ABUTMENTS.values() for o, *_ in placements}
    assert kinds == {"R0", "MX", "MY"}


def test_committed_block_netlist_is_the_schematic_with_its_substrate_port():
    assert (cell_dir(CELL) / f"{CELL}.cdl").read_text() == block_netlist(schematic(CELL), CELL)
    ports = subckt_ports(block_netlist(schematic(CELL), CELL), CELL)
    assert ports[-1] == "sub!" and ports[:-1] == subckt_ports(schematic(CELL).read_text(), CELL)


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


def test_magic_cross_check_of_the_signoff_extraction(runs, cell_gds, run_root):
    """Magic 8.3 (capacitance only) against the kpex netlist we sign off with, on the signal and
    supply ports. VSS is left out: kpex brings the substrate out as sub! (34 fF here) where Magic
    folds it into VSS, so their VSS totals measure different things."""
    from exitswing.signoff.pex import check_cross, compare_caps, extract_magic

    magic = extract_magic(cell_gds, CELL, run_root / "magic")
    ratios = {net: r for net, r in compare_caps(runs["pex"], magic).items() if net not in ("VSS", "sub!")}
    assert set(ratios) == {"A", "VBN", "OUTP", "OUTN", "VDD"}
    check_cross(ratios)   # Magic reads 1.2-1.6x kpex on same-layer coupling (KIT_NOTES); a factor 2 fails
