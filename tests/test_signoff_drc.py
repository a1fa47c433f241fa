"""The DRC runner reads the kit's verdict per rule: cases at each rule are clean, one grid step past
it fire exactly that rule; a run that produced no report is an error; an unknown kit is nokit."""
from __future__ import annotations

import importlib
import shutil
import sys
from pathlib import Path

import gdstk
import pytest

from exitswing import kit
from exitswing.signoff.drc import RUNNER_OUTPUT, DrcResult, DrcRunError, check_completed, run_drc

CASES_DIR = Path(__file__).parent / "cases" / "drc"
CASE_MODULES = ["metal1_width", "metal1_space", "metal2_space", "cont_space", "cont_size", "gatpoly_width"]
TOP = "DRC_CASES"
GAP_UM = 10.0  # between cases: far beyond any spacing rule of the layers drawn (no Activ, so no LU.*)


def _case_module(name: str):
    """A generator script of tests/cases/drc (not a package), with case_common beside it."""
    sys.path.insert(0, str(CASES_DIR))
    try:
        return importlib.import_module(name)
    finally:
        sys.path.remove(str(CASES_DIR))


def _load_cases():
    return [_case_module(name) for name in CASE_MODULES]


@pytest.fixture(scope="module")
def case_run(tmp_path_factory) -> tuple[DrcResult, dict]:
    """All cases in one flat top cell, one DRC run (about 14 s)."""
    cases = _load_cases()
    place_all = _case_module("case_common").place_all

    folder = tmp_path_factory.mktemp("drc_cases")
    library, regions = place_all(cases, TOP, GAP_UM)
    gds = folder / "drc_cases.gds"
    library.write_gds(gds)
    result = run_drc(gds, TOP, folder / "run")
    print(result.summary())
    return result, regions


MARGIN_UM = 0.01  # a marker on a case's outer edge still belongs to it


def _inside(marker, box: tuple) -> bool:
    x0, y0, x1, y1 = box
    mx0, my0, mx1, my1 = marker.bbox_um
    return (mx0 >= x0 - MARGIN_UM and my0 >= y0 - MARGIN_UM
            and mx1 <= x1 + MARGIN_UM and my1 <= y1 + MARGIN_UM)


def _rules_fired_in(result: DrcResult, box: tuple) -> set[str]:
    return {m.rule for m in result.markers if _inside(m, box)}


def test_every_case_fires_exactly_its_expected_rules(case_run):
    result, regions = case_run
    assert result.run_dir.is_dir() and result.report.is_file()
    cases = {case.RULE: case for case in _load_cases()}
    for (rule, variant), box in regions.items():
        fired = _rules_fired_in(result, box)
        assert fired == cases[rule].VARIANTS[variant], f"{rule} {variant}: fired {fired}"


def test_every_marker_belongs_to_a_case(case_run):
    result, regions = case_run
    assert result.markers and all(m.cell == TOP for m in result.markers)
    for marker in result.markers:
        assert any(_inside(marker, box) for box in regions.values()), f"stray marker {marker}"


def test_counts_and_verdict(case_run):
    result, regions = case_run
    damaged_variants = [key for key in regions if key[1] != "at_rule"]
    assert not result.clean
    cases = {case.RULE: case for case in _load_cases()}
    assert set(result.violations) == set().union(*(cases[r].VARIANTS[v] for r, v in damaged_variants))
    assert result.total == sum(result.violations.values()) >= len(damaged_variants)
    assert result.seconds > 0
    assert "markers" in result.summary() and "M1.b" in result.summary()


def test_at_rule_cases_alone_are_clean(tmp_path):
    """The clean side of the verdict on its own run: every at-rule case in one top cell."""
    cases = _load_cases()
    place_all = _case_module("case_common").place_all
    library, _ = place_all(cases, "CLEAN_CASES", GAP_UM, only_variant="at_rule")
    library.write_gds(tmp_path / "clean.gds")
    result = run_drc(tmp_path / "clean.gds", "CLEAN_CASES", tmp_path / "run")
    print(result.summary())
    assert result.clean and result.total == 0 and result.violations == {}
    assert "clean" in result.summary()


def test_a_run_without_report_is_an_error(tmp_path):
    """run_drc.py exits 1 both for markers and for a crash; a wrong top cell leaves no report."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("SOMETHING").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    library.write_gds(tmp_path / "x.gds")
    with pytest.raises(DrcRunError):
        run_drc(tmp_path / "x.gds", "NOT_THERE", tmp_path / "run")


def test_a_deck_without_its_completion_line_is_an_error(case_run, tmp_path):
    """Damaged copies of the real run folder: a deck log cut before its end, a missing report."""
    result, _ = case_run
    runner_output = (result.run_dir / RUNNER_OUTPUT).read_text()
    intact = shutil.copytree(result.run_dir, tmp_path / "intact")
    assert check_completed(intact, runner_output, mp=1).name == result.report.name

    for deck_log_suffix in ("_main.log", "_sg13g2_maximal.log"):
        cut = shutil.copytree(result.run_dir, tmp_path / f"cut{deck_log_suffix}")
        log = next(cut.glob(f"*{deck_log_suffix}"))
        log.write_text("\n".join(line for line in log.read_text().splitlines() if "completed in" not in line))
        with pytest.raises(DrcRunError, match="completion"):
            check_completed(cut, runner_output, mp=1)

    no_report = shutil.copytree(result.run_dir, tmp_path / "no_report")
    next(no_report.glob("*_full.lyrdb")).unlink()
    with pytest.raises(DrcRunError, match="lyrdb"):
        check_completed(no_report, runner_output, mp=1)

    with pytest.raises(DrcRunError, match="did not finish"):
        check_completed(intact, runner_output.replace("Total DRC Run time", ""), mp=1)


def test_run_dir_must_be_fresh(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old_full.lyrdb").write_text("stale")
    (tmp_path / "x.gds").write_bytes(b"")
    with pytest.raises(DrcRunError, match="not empty"):
        run_drc(tmp_path / "x.gds", "X", tmp_path / "run")


def test_unknown_kit_is_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "x.gds").write_bytes(b"")
    with pytest.raises(kit.NoKitError, match="nokit"):
        run_drc(tmp_path / "x.gds", "X", tmp_path / "run")
