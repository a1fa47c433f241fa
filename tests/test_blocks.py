"""The shared stage-row blocks (exitswing/blocks.py): a written test cell drawn only from them is
clean in the kit's DRC and matches its hand-written schematic in the kit's LVS; the transmission
gate's gate ties and the split inverter's own fingers are what LVS sees, and a row whose gate
tie is cut fails."""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk
import pytest

from exitswing.signoff.drc import run_drc
from exitswing.signoff.lvs import run_lvs

CASES = Path(__file__).parent / "cases" / "blocks"
sys.path.insert(0, str(CASES))
import row_cell  # noqa: E402

SCHEMATIC = CASES / "ROWTEST.spice"


@pytest.fixture(scope="module")
def row_gds(tmp_path_factory) -> Path:
    return row_cell.build(tmp_path_factory.mktemp("rowtest"))


def test_row_is_drc_clean(row_gds, tmp_path):
    result = run_drc(row_gds, row_cell.CELL, tmp_path / "drc", 1)
    assert result.clean, result.violations


def test_row_matches_its_schematic(row_gds, tmp_path):
    assert run_lvs(row_gds, row_cell.CELL, SCHEMATIC, tmp_path / "lvs").match


def test_a_cut_gate_tie_fails_lvs(row_gds, tmp_path):
    """The transmission gate's NMOS gate column (Metal2 from its gate bar up to VDD) removed: the
    NMOS gate floats and LVS must say so."""
    lib = gdstk.read_gds(row_gds)
    top = next(c for c in lib.cells if c.name == row_cell.CELL)
    m2 = [p for p in top.polygons if (p.layer, p.datatype) == (10, 0)]
    # the tallest Metal2 shape is a gate-tie column (rail to gate bar)
    tie = max(m2, key=lambda p: p.bounding_box()[1][1] - p.bounding_box()[0][1])
    top.remove(tie)
    damaged = tmp_path / f"{row_cell.CELL}.gds"
    lib.write_gds(damaged)
    assert not run_lvs(damaged, row_cell.CELL, SCHEMATIC, tmp_path / "lvs_cut").match


def test_the_schematic_was_not_taken_from_the_layout():
    # hand-written: the device lines carry the sizes the generator's stage list asks for
    text = SCHEMATIC.read_text()
    assert "MNTG C VDD B sub! sg13_lv_nmos w=2.4u l=0.13u ng=3" in text
    assert [s.name for s in row_cell.STAGES] == ["INV", "TG", "SI"]
