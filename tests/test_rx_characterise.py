"""CML2CMOS_X1 and the link after extraction, as `make` runs them (issue 25): the receiver's figure
benches on both netlist forms at every corner (exitswing.rx_build.characterise_rx_cell), its
independent benches on the sign-off form with the bracket in place of the worst-pattern searches
(issue 32: rx_characterise.BRACKET) and their agreement gate, the link of both
extracted cells at every corner (run_link), their gates, and every committed receiver and link figure
and NOT_MET.md row against this fresh run (exitswing/freshness.py). The stale case handed over
(c-rx-stale) applied to a copy of the tree must fail; so must every other committed figure and row
of theirs changed the same way."""
from __future__ import annotations

import copy
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import damage  # noqa: E402
from exitswing import CELLS_DIR, ROOT  # noqa: E402
from exitswing.build import cell_area_um2
from exitswing.freshness import close, link_problems, rx_cell_problems, table_problems
from exitswing.library import is_library_row
from exitswing.not_met import read_rows
from exitswing.rx_build import (LINK_REPORT, LINK_ROWS, LinkReportError, characterise_rx_cell, link_report,
                                read_link_report, run_link)
from exitswing.sim.characterise import split
from exitswing.sim import link_independent as li  # noqa: E402
from exitswing.sim.link import LINK_NAME
from exitswing.sim.rx_characterise import BRACKET, all_right_key, bracket_points, bracket_problems, searched_keys
from exitswing.sim.rx_independent import ALWAYS_COMPARED, compared_keys
from exitswing.sim.spec import CLOSED, load_spec

CELL = "CML2CMOS_X1"
SPEC = load_spec()
CORNERS = list(SPEC.corners)
FORMS = list(SPEC.extraction.forms)
JOBS = len(os.sched_getaffinity(0))      # the cores this run may use: one ngspice each
CASE = "c-rx-stale"
PATCH = "stale_receiver_rows.patch"
SHARED_CASE = ROOT.parent / "shared" / "cases" / CASE
FIXTURE_CASE = Path(__file__).resolve().parent / "fixtures" / CASE


@pytest.fixture(scope="module")
def rx_char(rx_pex, run_root):
    """Every figure the build commits, as the build measures it, and on the sign-off form at every
    corner the independent benches and every agreement the build judges there (rx_characterise.BRACKET):
    the history bench, the worst patterns at the corner's point, and instead of the worst-pattern
    searches the runs just inside and just outside [agreement] rx_search_steps around each PRBS
    search result. The multi_finger form keeps only the DC and supply-current benches (False), and
    the full worst-pattern searches are the build's: to keep CI inside an hour on two cores."""
    return characterise_rx_cell(CELL, rx_pex, run_root / "rx_char", jobs=JOBS, independent=BRACKET)


@pytest.fixture(scope="module")
def rx_area(rx_gds):
    return cell_area_um2(rx_gds, CELL)


@pytest.fixture(scope="module")
def link(tx_char, rx_char, run_root):
    """The link as the build runs it: both cells' netlists as their characterisations simulated them."""
    return run_link(tx_char["netlists"], rx_char["netlists"], run_root / "link", jobs=JOBS)


# ---- the fresh run against the tree -----------------------------------------------------------------

def test_receiver_gates_hold(rx_char):
    # polarity (PRBS correlation and the DC bench), the agreement with the independent benches (on the
    # sign-off form every key the build compares, the searched ones by the bracket; on multi_finger
    # ALWAYS_COMPARED), NOT_MET.md in step with the fresh misses
    assert rx_char["problems"] == []


def test_the_signoff_form_ran_every_independent_bench(rx_char):
    """The gate above judged the sign-off form on everything make judges: every compared figure has
    its independent counterpart at every corner, and every bracket run its result; multi_finger was
    planned without the history and worst-pattern benches (what CI leaves to the build)."""
    signoff = SPEC.extraction.signoff_form
    searched = set(searched_keys(SPEC))
    for corner in CORNERS:
        own, indep, _ = split(rx_char["figures"][signoff][corner])
        assert set(compared_keys(SPEC)) - searched <= set(indep), corner
        for key in searched:
            for point, _ in bracket_points(SPEC, corner, key, own[key]):
                assert isinstance(indep[all_right_key(*point)], bool), (corner, key, point)
        assert bracket_problems(corner, own, indep, SPEC) == []
    for form in FORMS:
        if form != signoff:
            for corner in CORNERS:
                _, indep, _ = split(rx_char["figures"][form][corner])
                assert set(ALWAYS_COMPARED) <= set(indep), (form, corner)
                assert not [k for k in indep if k.startswith(("delay_", "all_right_"))], (form, corner)


def test_committed_receiver_views_and_rows_match_the_fresh_run(rx_char, rx_area):
    assert rx_cell_problems(CELL, rx_char, rx_area) == []


def test_link_gates_hold(link):
    assert link["problems"] == []


def test_committed_link_report_and_rows_match_the_fresh_run(link):
    assert link_problems(link) == []


# ---- the link against its independent bench (issue 32) -------------------------------------------------

def test_the_link_ran_its_independent_bench_at_every_corner(link):
    """The bench of its own at every corner, the maximum rate's runs around it, and its agreement
    (part of link["problems"], asserted empty above) named here on its own."""
    assert set(link["independent"]) == set(CORNERS)
    for c, f in link["figures"].items():
        ind = link["independent"][c]
        assert set(li.COMPARED) <= set(ind)
        for what, rate in li.max_rate_probes(f["max_error_free_rate_Gbps"], SPEC).items():
            assert ind[f"{what}_Gbps"] == rate and isinstance(ind[f"{what}_errors"], int)
    assert li.agreement_problems(link["figures"], link["independent"], SPEC) == []


def _moved(independent, key: str, side: int, tolerance: float):
    """Just past the tolerance from the independent value, on `side` (up where down is below 0)."""
    if independent == CLOSED:
        return 0.5 if key.endswith("fraction") else 50.0      # a closed eye reported open
    if key == "link_bit_errors":
        step = int(tolerance) + 1
        return independent + step if side > 0 or independent < step else independent - step
    return independent + side * (tolerance * 1.01 + 1e-9)


@pytest.mark.parametrize("side", [1, -1])
def test_each_link_figure_moved_at_one_corner_fails_the_independent_bench(link, side):
    """Every compared figure at every corner, moved just past its tolerance up (then down) with the
    rest as measured; a factor of 2 either way; the maximum rate one step off either way."""
    missed = []
    for c in CORNERS:
        ind = link["independent"][c]
        for key in li.COMPARED:
            value = link["figures"][c][key]
            for wrong in (_moved(ind[key], key, side, li.tolerance(key, ind[key], SPEC) if ind[key] != CLOSED else 0),
                          *((value * 2 ** side,) if isinstance(value, (int, float)) and value else ())):
                damaged = copy.deepcopy(link["figures"])
                damaged[c][key] = wrong
                problems = li.agreement_problems(damaged, link["independent"], SPEC)
                if not any(c in p and key in p for p in problems):
                    missed.append((c, key, wrong))
        damaged = copy.deepcopy(link["figures"])
        damaged[c]["max_error_free_rate_Gbps"] += side * SPEC.rx.rate_resolution_Gbps
        if not li.agreement_problems(damaged, link["independent"], SPEC):
            missed.append((c, "max_error_free_rate_Gbps"))
    assert not missed


def test_the_link_supply_case_report_fails_against_the_independent_bench(link, tmp_path):
    """c-link-supply's second patch (the link report as the link bench with the receiver at 1.2 V
    writes it) applied to a copy of the tree: its figures fail this run's independent bench at fast
    (eye at Y, maximum rate) and the fresh comparison; the first patch (the code) is applied to a
    copy of the package in tests/test_deck_readback.py."""
    case = Path(__file__).resolve().parent / "fixtures" / "c-link-supply"
    root = _tree_copy(tmp_path / "tree")
    assert damage.apply_patch((case / "link_report_as_patched.patch").read_text(), root) == \
        [f"cells/{CELL}/{LINK_REPORT}"]
    patched = read_link_report((root / "cells" / CELL / LINK_REPORT).read_text())
    problems = li.agreement_problems(patched, link["independent"], SPEC)
    assert any(p.startswith("link fast") and "eye_height_Y_fraction" in p for p in problems), problems
    assert any(p.startswith("link fast: maximum error-free rate 11.5") for p in problems), problems
    assert not any(p.startswith("link typical") for p in problems), problems
    assert any("fast" in p for p in link_problems(link, root))


def test_every_receiver_and_link_row_is_compared(rx_char, link):
    """Every figure row NOT_MET.md holds for the receiver and the link is one a fresh miss names."""
    rows = [r for r in read_rows() if r["cell"] in (CELL, LINK_NAME) and not is_library_row(r)]
    fresh = {(m["figure"], m["cell"]) for m in rx_char["misses"] + link["misses"]}
    assert rows and {(r["figure"], r["cell"]) for r in rows} == fresh


# ---- the handed-over case: applied to a copy, it must fail --------------------------------------------

def _patch_text() -> str:
    """The case's patch: the committed fixture copy, which must equal the shared one where that exists."""
    fixture = (FIXTURE_CASE / PATCH).read_text()
    if SHARED_CASE.is_dir():
        assert (SHARED_CASE / PATCH).read_text() == fixture, "tests/fixtures copy differs from ../shared/cases"
    return fixture


def _tree_copy(root: Path) -> Path:
    """The committed files the comparison reads (cells/, NOT_MET.md), copied under root."""
    shutil.copytree(CELLS_DIR, root / "cells")
    shutil.copy(ROOT / "NOT_MET.md", root / "NOT_MET.md")
    return root


def test_the_stale_case_applied_to_a_copy_fails(rx_char, rx_area, link, tmp_path):
    root = _tree_copy(tmp_path / "tree")
    changed = damage.apply_patch(_patch_text(), root)      # a case that cannot be applied fails here
    assert sorted(changed) == ["NOT_MET.md", f"cells/{CELL}/{CELL}_datasheet.md", f"cells/{CELL}/{CELL}_measured.json",
                               f"cells/{CELL}/{CELL}_measured.md"]
    rx = rx_cell_problems(CELL, rx_char, rx_area, root)
    assert any("per_finger typical bit_errors_bits: committed 0" in p for p in rx), rx
    assert any(p.startswith("not in NOT_MET.md: | PRBS7 bit errors at 10 Gb/s from 150 mVppd, typical") for p in rx), rx
    ln = link_problems(link, root)
    assert any(p.startswith("not in NOT_MET.md: | PRBS7 bit errors through the link at 10 Gb/s, typical")
               for p in ln), ln


# ---- every other committed figure and row changed the same way ----------------------------------------

def _damaged(value, key: str):
    """A committed figure changed past the tolerance: a number 2 % (and 1 ps) off or an error more,
    a word made a number, a number made the word closed."""
    if isinstance(value, str):
        return 0.0
    if key.startswith("bit_errors"):
        return value + 1
    return value * 1.02 + (1.0 if key.endswith("_ps") else 0.0) + (0.01 if value == 0 else 0.0)


def test_every_receiver_figure_changed_fails(rx_char, rx_area):
    committed = json.loads((CELLS_DIR / CELL / f"{CELL}_measured.json").read_text())
    assert table_problems("", committed, {**committed}) == []
    missed = []
    for form in FORMS:
        for corner in CORNERS:
            for key, value in committed[form][corner].items():
                damaged = copy.deepcopy(committed)
                damaged[form][corner][key] = _damaged(value, key)
                if not table_problems("", damaged, committed):
                    missed.append((form, corner, key))
                damaged[form][corner][key] = CLOSED if not isinstance(value, str) else value
                if not isinstance(value, str) and not table_problems("", damaged, committed):
                    missed.append((form, corner, key, CLOSED))
    assert not missed
    damaged = copy.deepcopy(committed)
    del damaged["per_finger"]["slow"]["min_swing_mVppd"]
    assert table_problems("", damaged, committed)


@pytest.mark.parametrize("name", [f"{CELL}_measured.md", f"{CELL}_datasheet.md"])
def test_a_receiver_number_changed_in_markdown_alone_fails(rx_char, rx_area, tmp_path, name):
    root = _tree_copy(tmp_path / "tree")
    path = root / "cells" / CELL / name
    text = path.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("| min_swing_mVppd |"))
    cells = line.split("|")
    cells[3] = " 1.000 "          # the typical column: a number no corner measured
    path.write_text(text.replace(line, "|".join(cells), 1))
    assert path.read_text() != text
    assert any(name in p for p in rx_cell_problems(CELL, rx_char, rx_area, root))


def test_every_link_figure_changed_fails(link):
    committed = read_link_report((CELLS_DIR / CELL / LINK_REPORT).read_text())
    missed = []
    for corner in committed:
        for _, key in LINK_ROWS:
            damaged = copy.deepcopy(committed)
            damaged[corner][key] = _damaged(committed[corner][key], key)
            if not table_problems("", damaged, committed):
                missed.append((corner, key))
    assert not missed


def test_a_link_number_changed_in_the_report_fails(link, tmp_path):
    root = _tree_copy(tmp_path / "tree")
    path = root / "cells" / CELL / LINK_REPORT
    figures = read_link_report(path.read_text())
    figures["typical"]["max_error_free_rate_Gbps"] = 10.0
    path.write_text(link_report(figures))
    assert any("typical max_error_free_rate_Gbps" in p for p in link_problems(link, root))


@pytest.mark.parametrize("who", [CELL, LINK_NAME])
def test_each_row_removed_or_stale_fails(rx_char, rx_area, link, tmp_path, who):
    """Each of the receiver's (the link's) NOT_MET.md rows removed alone, and its measured number 2 %
    off, fails the comparison; a row of a figure now met, added, fails too."""
    check = (lambda root: rx_cell_problems(CELL, rx_char, rx_area, root)) if who == CELL else \
        (lambda root: link_problems(link, root))
    text = (ROOT / "NOT_MET.md").read_text()
    # figure rows (the library's rows are tests/test_not_met_library.py's)
    rows = [ln for ln in text.splitlines() if ln.startswith("| ") and ln.rstrip().endswith(f"| {who} |")
            and not is_library_row({"measured": ln.split("|")[3]})]
    assert rows
    for i, row in enumerate(rows):
        root = _tree_copy(tmp_path / f"removed{i}")
        (root / "NOT_MET.md").write_text(text.replace(row + "\n", "", 1))
        assert any(p.startswith("not in NOT_MET.md") for p in check(root)), row
        cells = row.split("|")
        measured = cells[3].strip()
        if measured != CLOSED:
            cells[3] = f" {float(measured) * 1.02 + 1:g} "
            root = _tree_copy(tmp_path / f"stale{i}")
            (root / "NOT_MET.md").write_text(text.replace(row, "|".join(cells), 1))
            assert any(p.startswith("stale numbers") for p in check(root)), row
    root = _tree_copy(tmp_path / "added")
    extra = f"| PRBS7 bit errors at 10 Gb/s from 150 mVppd, fast corner, per_finger netlist (bits) | 0 | 3 | {who} |"
    (root / "NOT_MET.md").write_text(text.replace(rows[0], rows[0] + "\n" + extra, 1))
    assert any(p.startswith("stale row") for p in check(root))


# ---- the comparison's own limits, and garbled input ----------------------------------------------------

@pytest.mark.parametrize("side", [+1, -1])
def test_tolerance_just_inside_and_just_past(side):
    assert close(100 * (1 + side * 0.0099), 100.0, "min_swing_mVppd")
    assert not close(100 * (1 + side * 0.0101), 100.0, "min_swing_mVppd")
    assert close(10 + side * 0.49, 10.0, "delay_rise_FO1_ps")        # 0.5 ps floor on a short time
    assert not close(10 + side * 0.51, 10.0, "delay_rise_FO1_ps")
    assert not close(CLOSED, 10.0, "eye_width_Y_ps") and not close(10.0, CLOSED, "eye_width_Y_ps")


def test_a_missing_or_garbled_file_fails(rx_char, rx_area, link, tmp_path):
    root = _tree_copy(tmp_path / "nojson")
    (root / "cells" / CELL / f"{CELL}_measured.json").unlink()
    assert rx_cell_problems(CELL, rx_char, rx_area, root)
    root = _tree_copy(tmp_path / "nods")
    (root / "cells" / CELL / f"{CELL}_datasheet.md").unlink()
    assert rx_cell_problems(CELL, rx_char, rx_area, root)
    root = _tree_copy(tmp_path / "nolink")
    (root / "cells" / CELL / LINK_REPORT).unlink()
    assert link_problems(link, root)
    text = (CELLS_DIR / CELL / LINK_REPORT).read_text()
    row = next(ln for ln in text.splitlines() if ln.startswith("| bit errors at that rate |"))
    with pytest.raises(LinkReportError):
        read_link_report(text.replace(row + "\n", ""))
    with pytest.raises(LinkReportError):
        read_link_report(text.replace(row, row.rsplit("|", 2)[0] + "|"))
    with pytest.raises(LinkReportError):
        read_link_report("no table here\n")


def test_a_patch_that_does_not_apply_is_an_error(tmp_path):
    """The case's damaged line missing from the copy (the tree moved on): the case cannot run, and
    that is an error, not a pass."""
    root = _tree_copy(tmp_path / "tree")
    text = _patch_text().replace("-   \"bit_errors_bits\": 24.0,", "-   \"bit_errors_bits\": 23.0,")
    assert text != _patch_text()
    with pytest.raises(damage.PatchError):
        damage.apply_patch(text, root)
    with pytest.raises(damage.PatchError):
        damage.apply_patch("no diff here\n", root)
