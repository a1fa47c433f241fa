"""A's transition under each drive against a bench of its own (issue 31): exitswing/sim/a_drive_independent.py
simulates one rising and one falling step of every drive into A of this run's extraction (tx_char runs it
inside a_drive.characterise) and measures A's 20-80 % rise and fall by code of its own. Here: those
figures agree with this run's drive report and with the committed one, at every corner for every drive;
the committed Liberty's A max_transition agrees with the independent transition of the drive at the limit;
the lone-edge decks read back as the spec asks; and damaged copies are caught: each drive's transition
taken from its faster edge (the handed-over case c-a-transition-minmax, its patch applied to a copy of
a_drive.py and its figures taken again from this run's PRBS waves), rise and fall swapped, a transition
halved or doubled, one corner damaged alone, the Liberty's max_transition moved to the drive past the
limit. The agreement and the measurement are also tested on made-up figures and waveforms, each limit
from both sides, each extreme with unequal inputs in both orders."""
from __future__ import annotations

import copy
import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from exitswing import CELLS_DIR
from exitswing.lib_build import DRIVEN_PIN
from exitswing.liberty import lib_path, read_liberty
from exitswing.sim import a_drive
from exitswing.sim import a_drive_independent as ind
from exitswing.sim.deckcheck import SLEW_SPAN, TxExpect, check_deck
from exitswing.sim.netlist import Dut
from exitswing.sim.runner import DECK, WAVES
from exitswing.sim.spec import load_spec

CELL = "CMOS2CML_X1"
SPEC = load_spec()
CORNERS = list(SPEC.corners)
FIGS = ind.FIGURES
CASE_PATCH = Path(__file__).resolve().parent / "fixtures" / "c-a-transition-minmax" / "a_transition_min.patch"
DRIVES = a_drive.drives(SPEC)
CHAINS = [d.name for d in DRIVES if d.cells]


@pytest.fixture(scope="module")
def drives(tx_char) -> dict:
    return tx_char["drives"]


@pytest.fixture(scope="module")
def independent(drives) -> dict:
    return {c: drives[c]["independent"] for c in CORNERS}


@pytest.fixture(scope="module")
def libs() -> dict:
    return {c: read_liberty(lib_path(CELLS_DIR, CELL, c)) for c in CORNERS}


def tol(independent_ps: float) -> float:
    return ind.tolerance_ps(independent_ps, SPEC)


def _committed() -> dict:
    """The committed drive report rebuilt from its JSON: the characteriser's figures and the limit
    (its own independent figures, if any, left out: the fresh bench's are compared)."""
    report = json.loads((CELLS_DIR / CELL / f"{CELL}_drive.json").read_text())
    return {c: {k: copy.deepcopy(r[k]) for k in ("limit_ps", "at", "past", "drives")} for c, r in report.items()}


def _names_corners(problems: list[str]) -> set[str]:
    return {c for c in CORNERS for p in problems if f" {c}" in p}


# ---- the fresh run -------------------------------------------------------------------------------------

def test_every_drive_at_every_corner_has_its_independent_figures(independent):
    names = {d.name for d in DRIVES}
    for c in CORNERS:
        assert set(independent[c]) == names, c
        for n, f in independent[c].items():
            assert set(f) == set(FIGS) and all(math.isfinite(v) and v > 0 for v in f.values()), (c, n, f)
            assert f["a_transition_ps"] == max(f["a_rise_ps"], f["a_fall_ps"]), (c, n, f)


def test_the_build_gate_passes_on_this_run(drives):
    """a_drive.agreement_problems, the line exitswing/build.py characterise_cell adds to its problems."""
    assert a_drive.agreement_problems(drives, SPEC) == []


def test_the_committed_report_agrees_with_the_independent_bench(independent):
    assert ind.agreement(_committed(), independent, SPEC) == []


def test_the_committed_liberty_agrees_with_the_independent_bench(independent, libs, drives):
    assert ind.liberty_problems(libs, _committed(), independent, SPEC) == []
    assert ind.liberty_problems(libs, drives, independent, SPEC) == []


def test_an_ideal_ramp_is_its_own_20_80_time(independent):
    """The bench's stimulus: an ideal ramp on A has exactly its nominal 20-80 % time each way."""
    for c in CORNERS:
        for d in DRIVES:
            if not d.cells:
                f = independent[c][d.name]
                assert abs(f["a_rise_ps"] - d.ramp_ps) < 1e-3 and abs(f["a_fall_ps"] - d.ramp_ps) < 1e-3, (c, d, f)


def test_the_lone_edge_decks_read_back(tx_char, run_root):
    """Each lone-edge deck of this run (exitswing/sim/deckcheck.py check_deck): the corner, the DUT on
    the link with the bench bias, one rising then one falling step of the ideal source, three line
    delays apart or more, through the drive's kit cells (or an ideal ramp of the drive's time on A)."""
    root = run_root / "char" / "drive" / a_drive.INDEPENDENT_DIR
    dut = Dut.from_netlist(run_root / "char" / f"{CELL}_{SPEC.extraction.signoff_form}_bench.spice", CELL)
    for c in CORNERS:
        assert sorted(p.name for p in (root / c).iterdir()) == sorted(d.name for d in DRIVES)
        for d in DRIVES:
            expect = TxExpect("edge", driver=tuple(d.cells), ref_chain=False,
                              edge_s=None if d.cells else d.ramp_ps * 1e-12 / SLEW_SPAN)
            assert check_deck(root / c / d.name / DECK, SPEC, SPEC.corner(c), dut, expect) == [], (c, d.name)


# ---- damaged reports and Liberty files ------------------------------------------------------------------

def _gap(f: dict) -> float:
    return abs(f["a_rise_ps"] - f["a_fall_ps"])


def test_every_chain_has_edges_further_apart_than_the_tolerance(drives):
    """So that min for max, or rise and fall swapped, moves every chain's figure past the tolerance."""
    for c in CORNERS:
        for n in CHAINS:
            f = drives[c]["drives"][n]
            assert _gap(f) > 1.5 * tol(max(f["a_rise_ps"], f["a_fall_ps"])), (c, n, f)


def _min_for_max(report: dict, corners=CORNERS, names=None) -> dict:
    damaged = copy.deepcopy(report)
    for c in corners:
        for n, f in damaged[c]["drives"].items():
            if names is None or n in names:
                f["a_transition_ps"] = min(f["a_rise_ps"], f["a_fall_ps"])
    return damaged


def test_transition_from_the_faster_edge_is_caught_drive_by_drive(independent):
    committed = _committed()
    for c in CORNERS:
        for n in CHAINS:
            problems = ind.agreement(_min_for_max(committed, [c], [n]), independent, SPEC)
            assert problems and all(f"{c} {n} a_transition_ps" in p for p in problems), (c, n, problems)


def test_the_handed_over_case_report_is_caught(independent, libs):
    """The case's views: every drive's transition its faster edge, the limit and the drives at it and
    past it taken again from those (a_drive.limit_of), as the patched build writes them."""
    damaged = _min_for_max(_committed())
    for c, r in damaged.items():
        r["at"], r["past"] = a_drive.limit_of(r["drives"])
        r["limit_ps"] = r["drives"][r["at"]]["a_transition_ps"] if r["at"] else None
    problems = ind.agreement(damaged, independent, SPEC)
    assert _names_corners(problems) == set(CORNERS)
    assert any("chain_inv_16_inv_4 a_transition_ps" in p for p in problems)


def test_one_corner_damaged_alone_is_caught_at_that_corner(independent):
    committed = _committed()
    assert ind.agreement(committed, independent, SPEC) == []
    for c in CORNERS:
        problems = ind.agreement(_min_for_max(committed, [c]), independent, SPEC)
        assert problems and _names_corners(problems) == {c}, (c, problems)


def test_rise_and_fall_swapped_is_caught(independent):
    committed = _committed()
    for c in CORNERS:
        for n in CHAINS:
            damaged = copy.deepcopy(committed)
            f = damaged[c]["drives"][n]
            f["a_rise_ps"], f["a_fall_ps"] = f["a_fall_ps"], f["a_rise_ps"]
            problems = ind.agreement(damaged, independent, SPEC)
            assert any(f"{c} {n} a_rise_ps" in p for p in problems) and \
                any(f"{c} {n} a_fall_ps" in p for p in problems), (c, n, problems)
    # every drive of every corner at once
    damaged = copy.deepcopy(committed)
    for r in damaged.values():
        for f in r["drives"].values():
            f["a_rise_ps"], f["a_fall_ps"] = f["a_fall_ps"], f["a_rise_ps"]
    assert _names_corners(ind.agreement(damaged, independent, SPEC)) == set(CORNERS)


@pytest.mark.parametrize("factor", [0.5, 2.0], ids=["halved", "doubled"])
def test_a_transition_halved_or_doubled_is_caught(independent, factor):
    committed = _committed()
    for c in CORNERS:
        for d in DRIVES:
            damaged = copy.deepcopy(committed)
            damaged[c]["drives"][d.name]["a_transition_ps"] *= factor
            problems = ind.agreement(damaged, independent, SPEC)
            assert any(f"{c} {d.name} a_transition_ps" in p for p in problems), (c, d.name, problems)
            assert _names_corners(problems) == {c}, problems


def _lib_with(libs: dict, corner: str, ns: float) -> dict:
    damaged = {c: copy.deepcopy(lib) for c, lib in libs.items()}
    damaged[corner].pin(DRIVEN_PIN).max_transition = ns
    return damaged


@pytest.mark.parametrize("corner", CORNERS)
def test_a_liberty_max_transition_at_the_past_drive_is_caught(independent, libs, corner):
    committed = _committed()
    r = committed[corner]
    # where no drive meets the targets (slow) the Liberty holds the past drive's own transition: the old
    # 0.16 ns, the top of the index, stands for a limit past it there
    past_ns = independent[corner][r["past"]]["a_transition_ps"] * 1e-3 if r["at"] else 0.16
    problems = ind.liberty_problems(_lib_with(libs, corner, past_ns), committed, independent, SPEC)
    assert problems and _names_corners(problems) == {corner}, problems


@pytest.mark.parametrize("corner", [c for c in CORNERS if c != "slow"])
def test_the_liberty_limit_just_past_the_tolerance_either_way_is_caught(independent, libs, corner):
    committed = _committed()
    at_ps = independent[corner][committed[corner]["at"]]["a_transition_ps"]
    for off_ps, caught in ((1.001 * tol(at_ps), True), (-1.001 * tol(at_ps), True),
                           (0.999 * tol(at_ps), False), (-0.999 * tol(at_ps), False)):
        problems = ind.liberty_problems(_lib_with(libs, corner, (at_ps + off_ps) * 1e-3), committed, independent, SPEC)
        assert bool(problems) == caught, (off_ps, problems)


def _load_patched_a_drive(tmp_path: Path):
    """a_drive.py with the handed-over case's patch applied, in a copy, loaded as a module of its own."""
    if not CASE_PATCH.is_file():
        pytest.fail(f"the case's patch is missing: {CASE_PATCH}")
    copy_root = tmp_path / "patched"
    (copy_root / "exitswing" / "sim").mkdir(parents=True)
    shutil.copy(Path(a_drive.__file__), copy_root / "exitswing" / "sim" / "a_drive.py")
    res = subprocess.run(["git", "apply", str(CASE_PATCH)], cwd=copy_root, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    path = copy_root / "exitswing" / "sim" / "a_drive.py"
    assert path.read_text() != Path(a_drive.__file__).read_text()
    spec = importlib.util.spec_from_file_location("a_drive_case_minmax", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module          # dataclasses look their module up by name
    try:
        spec.loader.exec_module(module)
    finally:
        del sys.modules[spec.name]
    return module


def test_the_handed_over_case_patch_is_caught_on_this_runs_waves(tx_char, run_root, independent, tmp_path):
    """c-a-transition-minmax: its patch applied to a copy of a_drive.py; the chains' figures taken by that
    copy from this run's own PRBS waves (each deck written again by the copy and compared with the run's,
    so the waves are that deck's), the ramps' from this run's report (rise equals fall there); the
    report assembled as the copy's characterise does disagrees with the independent bench."""
    patched = _load_patched_a_drive(tmp_path)
    drive_root = run_root / "char" / "drive"
    dut = Dut.from_netlist(run_root / "char" / f"{CELL}_{SPEC.extraction.signoff_form}_bench.spice", CELL)
    report = {}
    for c in CORNERS:
        figs = copy.deepcopy(tx_char["drives"][c]["drives"])
        for d in DRIVES:
            if not d.cells:
                continue
            bench = patched.write_drive_bench(dut, SPEC, c, patched.chain(d.cells), tmp_path / c / d.name)
            assert (bench.run_dir / DECK).read_text() == (drive_root / c / d.name / DECK).read_text()
            shutil.copy(drive_root / c / d.name / WAVES, bench.run_dir / WAVES)
            figs[d.name] = patched.drive_figures(bench, SPEC)
            assert figs[d.name]["a_transition_ps"] == min(figs[d.name]["a_rise_ps"], figs[d.name]["a_fall_ps"])
        at, past = patched.limit_of(figs)
        report[c] = {"drives": figs, "at": at, "past": past, "limit_ps": figs[at]["a_transition_ps"] if at else None}
    problems = ind.agreement(report, independent, SPEC)
    assert _names_corners(problems) == set(CORNERS)
    for c in CORNERS:
        for n in CHAINS:
            assert any(f"{c} {n} a_transition_ps" in p for p in problems), (c, n)


# ---- the agreement on made-up figures -----------------------------------------------------------------

def _made_up() -> tuple[dict, dict]:
    """A report and its independent figures, equal: per corner a 10 ps ramp that meets, a chain with a slow
    rise that meets (the limit) and one past it that misses."""
    report, indep = {}, {}
    for k, c in enumerate(CORNERS):
        figs = {"ramp_10ps": (10.0, 10.0, True), "chain_a": (20.0 + k, 14.0, True), "chain_b": (25.0, 31.0 + k, False)}
        report[c] = {"limit_ps": 20.0 + k, "at": "chain_a", "past": "chain_b",
                     "drives": {n: {"a_rise_ps": r, "a_fall_ps": f, "a_transition_ps": max(r, f), "meets": m}
                                for n, (r, f, m) in figs.items()}}
        indep[c] = {n: {"a_rise_ps": r, "a_fall_ps": f, "a_transition_ps": max(r, f)} for n, (r, f, _) in figs.items()}
    return report, indep


def test_made_up_figures_agree():
    report, indep = _made_up()
    assert ind.agreement(report, indep, SPEC) == []


@pytest.mark.parametrize("value_ps,expected_ps", [(5.0, 0.05), (10.0, 0.05), (20.0, 0.1), (106.0, 0.53)])
def test_the_tolerance_is_the_larger_of_relative_and_absolute(value_ps, expected_ps):
    """[agreement] a_transition_rel of the independent value or a_transition_abs_ps, the larger (10 ps is where
    the two meet): min for max here would allow only the smaller."""
    assert tol(value_ps) == pytest.approx(expected_ps, rel=1e-12)
    assert tol(-value_ps) == tol(value_ps)


@pytest.mark.parametrize("key", FIGS)
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_one_figure_of_one_drive_just_past_the_tolerance_either_side(key, side):
    """A single figure of one drive at one corner moved, the rest right: exactly at the tolerance it
    agrees; just past it, on either side, it alone is reported."""
    for c in CORNERS:
        for n in ("ramp_10ps", "chain_a", "chain_b"):
            report, indep = _made_up()
            v = report[c]["drives"][n][key]
            report[c]["drives"][n][key] = v + side * tol(v)
            assert ind.agreement(report, indep, SPEC) == [], (c, n, key)
            report[c]["drives"][n][key] = v + side * tol(v) * 1.001
            problems = ind.agreement(report, indep, SPEC)
            assert len(problems) == 1 and f"{c} {n} {key}" in problems[0], problems


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_the_limit_just_past_the_tolerance_of_the_drive_at_it(side):
    for c in CORNERS:
        report, indep = _made_up()
        at_ps = indep[c]["chain_a"]["a_transition_ps"]
        report[c]["limit_ps"] = at_ps + side * tol(at_ps)
        assert ind.agreement(report, indep, SPEC) == [], c
        report[c]["limit_ps"] = at_ps + side * tol(at_ps) * 1.001
        problems = ind.agreement(report, indep, SPEC)
        assert len(problems) == 1 and "the report's limit" in problems[0] and _names_corners(problems) == {c}, problems


def test_a_missing_drive_within_the_limit_is_caught():
    """A drive that misses the targets must have an independent transition above the limit: at the
    limit it is caught, just above it passes (the past drive is one such drive)."""
    for c in CORNERS:
        report, indep = _made_up()
        limit = report[c]["limit_ps"]
        for t, caught in ((limit, True), (limit - 1.0, True), (limit + 1e-6, False)):
            r, i = copy.deepcopy(report), copy.deepcopy(indep)
            r[c]["drives"]["chain_b"].update(a_rise_ps=t, a_fall_ps=t - 3.0, a_transition_ps=t)
            i[c]["chain_b"].update(a_rise_ps=t, a_fall_ps=t - 3.0, a_transition_ps=t)
            problems = ind.agreement(r, i, SPEC)
            assert bool(problems) == caught, (c, t, problems)


@pytest.mark.parametrize("order", [1, -1], ids=["past_first", "past_last"])
def test_no_limit_needs_the_past_drive_to_be_the_smallest(order):
    """Where no drive meets the targets, the drive past the limit is the one of the smallest independent
    transition, whichever order the drives come in; a larger one is caught."""
    report, indep = _made_up()
    c = CORNERS[1]
    for f in report[c]["drives"].values():
        f["meets"] = False
    names = list(report[c]["drives"])[::order]
    report[c]["drives"] = {n: report[c]["drives"][n] for n in names}
    indep[c] = {n: indep[c][n] for n in names}
    report[c].update(limit_ps=None, at=None, past="ramp_10ps")
    assert ind.agreement(report, indep, SPEC) == []
    report[c]["past"] = "chain_a"
    problems = ind.agreement(report, indep, SPEC)
    assert problems and _names_corners(problems) == {c}


@pytest.mark.parametrize("what", ["corner", "drive", "figure", "nan", "word"])
@pytest.mark.parametrize("side", ["report", "independent"])
def test_anything_missing_is_a_problem(what, side):
    report, indep = _made_up()
    target = report if side == "report" else indep
    c = CORNERS[2]
    drives = target[c]["drives"] if side == "report" else target[c]
    if what == "corner":
        del target[c]
    elif what == "drive":
        del drives["chain_a"]
    elif what == "figure":
        del drives["chain_a"]["a_fall_ps"]
    elif what == "nan":
        drives["chain_a"]["a_fall_ps"] = float("nan")
    else:
        drives["chain_a"]["a_fall_ps"] = "closed"
    assert ind.agreement(report, indep, SPEC), (what, side)


def test_a_report_without_independent_figures_fails_the_gate():
    report, indep = _made_up()
    with_ind = {c: {**r, "independent": indep[c]} for c, r in report.items()}
    assert a_drive.agreement_problems(with_ind, SPEC) == []
    del with_ind[CORNERS[0]]["independent"]
    assert a_drive.agreement_problems(with_ind, SPEC)


# ---- the measurement on made-up waveforms ---------------------------------------------------------------

VDD = 1.2


def _trapezoid(rise_20_80_ps: float, fall_20_80_ps: float, t_rise: float, t_fall: float, tstop: float):
    """Linear edges whose 20-80 % times are given, on an uneven time grid as ngspice writes."""
    t = np.unique(np.concatenate([np.linspace(0, tstop, 4001), np.linspace(0, tstop, 1237)]))
    v = np.interp(t, [0, t_rise, t_rise + rise_20_80_ps / 0.6 * 1e-12, t_fall, t_fall + fall_20_80_ps / 0.6 * 1e-12],
                  [0, 0, VDD, VDD, 0])
    return t, v


def _bench(tmp_path: Path, t, v, t_rise, t_fall, within_s=300e-12) -> ind.LoneEdgeBench:
    tmp_path.mkdir(parents=True, exist_ok=True)
    with open(tmp_path / WAVES, "w") as fh:
        fh.write("time v(src) v(a)\n")
        for row in zip(t, np.zeros_like(t), v):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return ind.LoneEdgeBench(tmp_path, SPEC.corner("typical"), "made_up", t_rise, t_fall, within_s)


@pytest.mark.parametrize("rise_ps,fall_ps", [(40.37, 29.13), (29.13, 40.37)], ids=["rise_slower", "fall_slower"])
def test_the_measurement_takes_each_edge_and_the_slower(tmp_path, rise_ps, fall_ps):
    corner = SPEC.corner("typical")
    t_rise, t_fall = 0.2e-9, 1.2e-9
    t, v = _trapezoid(rise_ps, fall_ps, t_rise, t_fall, 2e-9)
    v = v / VDD * corner.vdd_V
    f = ind.bench_figures(_bench(tmp_path, t, v, t_rise, t_fall))
    assert f["a_rise_ps"] == pytest.approx(rise_ps, abs=1e-6)
    assert f["a_fall_ps"] == pytest.approx(fall_ps, abs=1e-6)
    assert f["a_transition_ps"] == pytest.approx(40.37, abs=1e-6)            # the slower edge, either way
    assert f["a_transition_ps"] == (f["a_rise_ps"] if rise_ps > fall_ps else f["a_fall_ps"])


@pytest.mark.parametrize("tau_rise,tau_fall", [(20e-12, 12e-12), (12e-12, 20e-12)], ids=["rise_slower", "fall_slower"])
def test_the_measurement_of_rc_edges(tau_rise, tau_fall):
    """Exponential edges (an RC): 20-80 % is tau x ln 4, each edge its own tau, in both orders."""
    t = np.linspace(0, 2e-9, 20001)
    t_rise, t_fall = 0.1e-9, 1.0e-9
    v = np.where(t < t_rise, 0.0, VDD * (1 - np.exp(-(t - t_rise) / tau_rise)))
    v = np.where(t < t_fall, v, VDD * np.exp(-(t - t_fall) / tau_fall))
    rise = ind.edge_transition_ps(t, v, VDD, t_rise, True, 300e-12)
    fall = ind.edge_transition_ps(t, v, VDD, t_fall, False, 300e-12)
    assert rise == pytest.approx(tau_rise * math.log(4) * 1e12, abs=2e-3)
    assert fall == pytest.approx(tau_fall * math.log(4) * 1e12, abs=2e-3)


def test_the_measurement_refuses_what_it_cannot_judge():
    t_rise, t_fall = 0.2e-9, 1.2e-9
    t, v = _trapezoid(30.0, 20.0, t_rise, t_fall, 2e-9)
    # not settled at the step (2 % of VDD off its rail), each side
    with pytest.raises(ind.IndependentDriveError):
        ind.edge_transition_ps(t, v + 0.02 * VDD, VDD, t_rise, True, 300e-12)
    with pytest.raises(ind.IndependentDriveError):
        ind.edge_transition_ps(t, v - 0.02 * VDD, VDD, t_fall, False, 300e-12)
    # just inside the settling limit it measures
    assert ind.edge_transition_ps(t, v + 0.009 * VDD, VDD, t_rise, True, 300e-12) == pytest.approx(30.0, abs=1e-6)
    # the answer later than within_s, or none at all
    with pytest.raises(ind.IndependentDriveError):
        ind.edge_transition_ps(t, v, VDD, t_rise, True, 30e-12)
    with pytest.raises(ind.IndependentDriveError):
        ind.edge_transition_ps(t, np.zeros_like(v), VDD, t_rise, True, 300e-12)
    # a node that never reaches 80 %
    with pytest.raises(ind.IndependentDriveError):
        ind.edge_transition_ps(t, 0.7 * v, VDD, t_rise, True, 300e-12)


def test_the_measurement_takes_the_last_near_crossing_before_the_far_one():
    """A glitch over 20 % and back before the real edge: the 20-80 % time is the edge's own."""
    t = np.linspace(0, 1e-9, 10001)
    v = np.interp(t, [0, 0.1e-9, 0.12e-9, 0.14e-9, 0.3e-9, 0.3e-9 + 50e-12], [0, 0, 0.3 * VDD, 0, 0, VDD])
    assert ind.edge_transition_ps(t, v, VDD, 0.1e-9, True, 500e-12) == pytest.approx(30.0, abs=1e-6)


def test_the_measurement_takes_the_first_far_crossing():
    """A's edge rings back under 80 % and up again after it has crossed: the first crossing counts."""
    t = np.linspace(0, 1e-9, 10001)
    v = np.interp(t, [0, 0.1e-9, 0.15e-9, 0.2e-9, 0.25e-9, 0.3e-9], [0, 0, VDD, 0.7 * VDD, 0.7 * VDD, VDD])
    assert ind.edge_transition_ps(t, v, VDD, 0.1e-9, True, 500e-12) == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("corner", ["typical", "fast"], ids=["first_corner", "last_corner"])
def test_the_bench_refuses_a_corner_whose_answer_may_come_after_it_stops(corner):
    """The run stops AFTER_FALL_S after the falling step: every corner's settled_run_bits UI must fit
    (the longest of them decides), wherever in the spec the slow rate stands."""
    import dataclasses

    def with_rate(gbps: float):
        rates = {**SPEC.targets.eye_rate_Gbps, corner: gbps}
        return dataclasses.replace(SPEC, targets=dataclasses.replace(SPEC.targets, eye_rate_Gbps=rates))

    assert ind._times(SPEC)[2] > 0
    edge_rate = SPEC.prbs.settled_run_bits / ind.AFTER_FALL_S * 1e-9     # within_s equal to AFTER_FALL_S
    with pytest.raises(ValueError):
        ind._times(with_rate(edge_rate * 0.99))
    assert ind._times(with_rate(edge_rate * 1.01))[2] > 0
