"""The EM gate (exitswing/signoff/em.py): limits parsed from the kit's process spec, the current
along a strap from its injections, the share of parallel layers, and the cell as drawn against its
simulated currents, with twins just past each limit (a strap one grid step narrower than it needs,
a via array one cut short) that must fail."""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "em"))

import damage  # noqa: E402
import strap_case  # noqa: E402
from exitswing.build import cell_dir  # noqa: E402
from exitswing.signoff import em  # noqa: E402
from exitswing.template import grid_um, snap_up  # noqa: E402

CELL = "CMOS2CML_X1"


def test_limits_are_the_process_spec_table():
    lim = em.em_limits()
    assert (lim.metal["Metal1"].imax_mA, lim.metal["Metal1"].narrow_max_um, lim.metal["Metal1"].jmax_mA_per_um) == (0.36, 0.36, 1.0)
    for i in range(2, 6):
        m = lim.metal[f"Metal{i}"]
        assert (m.imax_mA, m.narrow_max_um, m.jmax_mA_per_um) == (0.6, 0.3, 2.0)
    assert lim.metal["TopMetal1"].imax_mA is None and lim.metal["TopMetal1"].jmax_mA_per_um == 15.0
    assert lim.cut_mA == {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
    assert lim.rppd_mA_per_um == 1.2
    assert lim.sheet_mohm["Metal1"] == (85.0, 110.0, 135.0) and lim.sheet_mohm["Metal3"] == (73.0, 88.0, 103.0)


def test_a_spec_missing_a_limit_is_an_error():
    lines = [l for l in em.pdf_lines(em.process_spec_pdf()) if not l.strip().startswith("Via2 JMAXVIA2")]
    with pytest.raises(ValueError, match="Via2"):
        em.parse_limits(lines)


def test_narrow_and_wide_capacity_at_the_boundary():
    m1 = em.em_limits().metal["Metal1"]
    assert m1.capacity_mA(0.16) == 0.36 and m1.capacity_mA(0.36) == 0.36
    assert m1.capacity_mA(0.5) == pytest.approx(0.5)


@pytest.fixture(scope="module")
def strap_gds(tmp_path_factory):
    root = tmp_path_factory.mktemp("em_case")
    return strap_case.write(root / "alone.gds"), strap_case.write(root / "with_m3.gds", m3_width_um=1.0)


@pytest.mark.parametrize("i_mA, ok", [(2.0, True), (2.001, False), (1.5, True)])
def test_strap_carries_what_its_injections_bring(strap_gds, i_mA, ok):
    """1.00 um of Metal2 carries 2.0 mA: the injected current just over it fails."""
    (finding,) = em.check(strap_gds[0], strap_case.CELL, [strap_case.element()], {"c": {"i_mA": i_mA}})
    assert finding.current_mA == pytest.approx(i_mA) and finding.capacity_mA == pytest.approx(2.0)
    assert finding.ok is ok


@pytest.mark.parametrize("n_mA, ok", [(1.6, True), (1.601, False)])
def test_cut_group_one_cut_short(strap_gds, n_mA, ok):
    el = dict(name="left group", kind="cuts", layer="Via1", window=list(strap_case.LEFT_GROUP), current=[[1.0, "i_mA"]])
    (finding,) = em.check(strap_gds[0], strap_case.CELL, [el], {"c": {"i_mA": n_mA}})
    assert finding.capacity_mA == pytest.approx(1.6) and finding.ok is ok


def test_parallel_layers_share_by_conductance_the_worst_way(strap_gds):
    """Metal2 and Metal3 of equal width: the layer checked takes its minimum sheet resistance and
    the other its maximum, so each is held to 103/(73+103) of the current, not half."""
    lim = em.em_limits()
    share = 103.0 / (73.0 + 103.0)
    i_ok = 2.0 / share
    (f,) = em.check(strap_gds[1], strap_case.CELL, [strap_case.element(layers=("Metal2", "Metal3"))],
                    {"c": {"i_mA": i_ok}}, lim)
    assert f.current_mA == pytest.approx(2.0, rel=1e-6) and f.ok
    (f,) = em.check(strap_gds[1], strap_case.CELL, [strap_case.element(layers=("Metal2", "Metal3"))],
                    {"c": {"i_mA": i_ok * 1.001}}, lim)
    assert not f.ok


def test_unbalanced_injections_are_an_error(strap_gds):
    el = strap_case.element()
    el["injections"][1]["current"] = [[-0.5, "i_mA"]]
    with pytest.raises(ValueError, match="do not balance"):
        em.check(strap_gds[0], strap_case.CELL, [el], {"c": {"i_mA": 1.0}})


def test_the_worst_corner_is_taken(strap_gds):
    (f,) = em.check(strap_gds[0], strap_case.CELL, [strap_case.element()],
                    {"typical": {"i_mA": 1.0}, "fast": {"i_mA": 2.5}, "slow": {"i_mA": 0.5}})
    assert f.corner == "fast" and not f.ok


# ---- the cell as drawn, against the currents of its committed measured table ---------------------

@pytest.fixture(scope="module")
def measured_currents():
    measured = json.loads((cell_dir(CELL) / f"{CELL}_measured.json").read_text())
    return measured


@pytest.fixture(scope="module")
def elements(cell_gds):
    return em.read_elements(cell_gds)


@pytest.fixture(scope="module")
def corners(measured_currents, elements):
    return em.corner_figures_of(measured_currents, em.figure_names(elements))


def test_corners_cover_every_form_and_corner(corners, measured_currents):
    assert len(corners) == 6      # typical, slow, fast on both netlist forms


def test_the_cell_as_drawn_passes(cell_gds, elements, corners):
    findings = em.check(cell_gds, CELL, elements, corners)
    assert em.failures(findings) == []
    kinds = {e["kind"] for e in elements}
    assert kinds == {"metal", "cuts", "rppd"}
    names = " ".join(e["name"] for e in elements)
    for what in ("TopMetal1 strap", "stack over the tail", "VSS rail", "tail column", "pair L column",
                 "pair R column", "rppd body", "contact row", "TAIL strap", "output bus"):
        assert what in names


def _element(elements, name):
    return next(e for e in elements if e["name"] == name)


def test_a_strap_one_grid_step_narrower_than_it_needs_fails(cell_gds, elements, corners, tmp_path):
    """The TAIL strap (Metal2, flow along x): narrowed from below to the width its worst current
    needs it passes; one grid step narrower it fails."""
    el = _element(elements, "TAIL strap, pair L conducting")
    f = em.check(cell_gds, CELL, [el], corners)[0]
    need = snap_up(f.current_mA / em.em_limits().metal["Metal2"].jmax_mA_per_um)
    x0, y0, x1, y1 = el["window"]
    for width, ok in ((need, True), (round(need - grid_um(), 4), False)):
        narrowed = damage.clip_away(cell_gds, CELL, tmp_path / f"w{width}" / f"{CELL}.gds", "Metal2",
                                    (x0, y0, x1, round(y1 - width, 4)))
        (g,) = em.check(narrowed, CELL, [el], corners)
        assert g.ok is ok, (width, g)


def test_a_via_array_one_cut_short_fails(cell_gds, elements, corners, tmp_path):
    """A load's bottom-row Via1 array, cut down to as many cuts as its current needs, passes; one
    cut fewer fails."""
    el = _element(elements, "load L bottom row: Via1")
    f = em.check(cell_gds, CELL, [el], corners)[0]
    need = math.ceil(f.current_mA / em.em_limits().cut_mA["Via1"] - 1e-9)
    for n, ok in ((need, True), (need - 1, False)):
        short = damage.keep_cuts(cell_gds, CELL, tmp_path / f"n{n}" / f"{CELL}.gds", "Via1", el["window"], n)
        (g,) = em.check(short, CELL, [el], corners)
        assert g.ok is ok, (n, g)


def test_the_committed_report_matches_the_gate(cell_gds, elements, corners):
    """cells/<CELL>/<CELL>_em.md is what the gate says of the cell as drawn today."""
    text = (cell_dir(CELL) / f"{CELL}_em.md").read_text()
    assert text == em.report(CELL, em.check(cell_gds, CELL, elements, corners))
