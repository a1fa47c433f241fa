"""Use case 5 as written: a copy of the cell generated from a rule table with one spacing shrunk by
5 nm must fail the kit's DRC with that rule's marker.

The generator draws contact and Via1 arrays at exactly their spacing rule (Cnt.b, V1.b): those are
the rules shrunk here. It nowhere draws Metal1 at M1.b (its Metal1 spacings are set by the wider
M1.e, which the kit's deck does not check, or by the devices' pitch), so a table with M1.b shrunk
draws the very same cell: the test says so. Metal1 spacing under the rule is caught on a damaged
copy instead (tests/test_cell_signoff.py::test_drc_catches_spacing_5nm_under)."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from exitswing.build import build_gds
from exitswing.rules import drawing_with, rules
from exitswing.signoff.drc import run_drc

CELL = "CMOS2CML_X1"
SHRINK_UM = 0.005


def _shapes(gds) -> list:
    top = gdstk.read_gds(gds).top_level()[0]
    return sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in top.polygons)


def _built_with(rule: str, out):
    table = rules().with_values({rule: round(rules()[rule] - SHRINK_UM, 6)})
    with drawing_with(table):
        assert rules()[rule] == pytest.approx(table[rule])
        return build_gds(CELL, out)


@pytest.fixture(scope="module")
def shrunk(tmp_path_factory):
    root = tmp_path_factory.mktemp("shrunk")
    built = {rule: _built_with(rule, root / rule) for rule in ("Cnt.b", "V1.b", "M1.b")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        drc = {rule: pool.submit(run_drc, built[rule], CELL, root / rule / "drc", 1) for rule in ("Cnt.b", "V1.b")}
        return built, {rule: f.result() for rule, f in drc.items()}


@pytest.mark.parametrize("rule", ["Cnt.b", "V1.b"])
def test_a_copy_drawn_from_a_shrunk_spacing_fails_drc_with_that_rule(shrunk, rule):
    _, drc = shrunk
    assert rule in drc[rule].violations, drc[rule].violations


def test_the_table_is_back_after_the_copy(shrunk):
    built, _ = shrunk
    assert rules()["Cnt.b"] == pytest.approx(0.18) and rules()["V1.b"] == pytest.approx(0.22)


def test_metal1_is_nowhere_drawn_at_m1b(shrunk, cell_gds):
    built, _ = shrunk
    assert _shapes(built["M1.b"]) == _shapes(cell_gds)
