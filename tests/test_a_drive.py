"""A's max_transition against the eye (issue 27): CMOS2CML_X1's Liberty lets a timer pass A only at
transitions under which the RX eye meets its targets at the corner's eye rate. The drives of
exitswing/sim/a_drive.py (ideal ramps on A and kit-cell chains into it) are simulated again here on this
run's own extraction at every corner (tx_char): the drive at each corner's limit meets the targets and
the one a step past it does not; every drive within the committed Liberty's max_transition meets them
(the issue's three drives among them: a 40 ps ramp, inv_16 -> inv_4, buf_4); the committed drive report
and NOT_MET.md agree with this fresh run; damaged limits and reports are caught."""
from __future__ import annotations

import copy
import json

import pytest

from exitswing import CELLS_DIR
from exitswing.build import write_drive_report
from exitswing.freshness import drive_report_problems
from exitswing.lib_build import DRIVEN_PIN, drive_problems
from exitswing.liberty import lib_path, read_liberty
from exitswing.sim import a_drive
from exitswing.sim.spec import CLOSED, load_spec

CELL = "CMOS2CML_X1"
SPEC = load_spec()
CORNERS = list(SPEC.corners)
# the drives the issue reported: a block may give A any of them inside the old 0.16 ns limit
ISSUE_DRIVES = ("ramp_40ps", "chain_inv_16_inv_4", "chain_buf_4")


@pytest.fixture(scope="module")
def drives(tx_char) -> dict:
    return tx_char["drives"]


@pytest.fixture(scope="module")
def libs() -> dict:
    return {c: read_liberty(lib_path(CELLS_DIR, CELL, c)) for c in CORNERS}


def _committed() -> dict:
    return json.loads((CELLS_DIR / CELL / f"{CELL}_drive.json").read_text())


def test_every_drive_of_the_spec_at_every_corner(drives):
    assert set(drives) == set(CORNERS)
    names = {d.name for d in a_drive.drives(SPEC)}
    assert set(ISSUE_DRIVES) <= names
    for c in CORNERS:
        assert set(drives[c]["drives"]) == names


def test_committed_report_matches_the_fresh_run(drives):
    assert drive_report_problems(CELL, drives) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_at_the_limit_the_eye_meets_and_one_step_past_it_does_not(drives, corner):
    d = drives[corner]
    by_transition = sorted(d["drives"].items(), key=lambda kv: kv[1]["a_transition_ps"])
    if d["at"] is None:                  # the smallest drive already misses: NOT_MET.md lists it
        assert d["past"] == by_transition[0][0] and not by_transition[0][1]["meets"]
        return
    assert d["drives"][d["at"]]["meets"]
    assert d["limit_ps"] == d["drives"][d["at"]]["a_transition_ps"]
    if d["past"] is not None:
        past = d["drives"][d["past"]]
        assert not past["meets"] and past["a_transition_ps"] > d["limit_ps"]


@pytest.mark.parametrize("corner", CORNERS)
def test_the_liberty_max_transition_is_the_limit_and_every_drive_within_it_meets(drives, libs, corner):
    assert drive_problems({corner: libs[corner]}, drives) == []
    limit_ns = libs[corner].pin(DRIVEN_PIN).max_transition
    within = [n for n, f in drives[corner]["drives"].items() if f["a_transition_ps"] * 1e-3 <= limit_ns * (1 + 1e-6)]
    if drives[corner]["limit_ps"] is None:
        arc = next(a for a in libs[corner].arcs if a.related_pin == DRIVEN_PIN)
        assert limit_ns == arc.index_1[0]
    else:
        assert within and all(drives[corner]["drives"][n]["meets"] for n in within)


def test_the_issue_drives_are_past_the_typical_limit(drives, libs):
    """The drives that closed the typical eye inside the old 0.16 ns limit are now timing violations."""
    limit_ns = libs["typical"].pin(DRIVEN_PIN).max_transition
    for name in ISSUE_DRIVES:
        f = drives["typical"]["drives"][name]
        assert not f["meets"] and f["a_transition_ps"] * 1e-3 > limit_ns, (name, f)


# ---- damaged limits and reports -------------------------------------------------------------------

def _with_limit(lib, ns: float):
    damaged = copy.deepcopy(lib)
    damaged.pin(DRIVEN_PIN).max_transition = ns
    return damaged


@pytest.mark.parametrize("corner", CORNERS)
def test_a_limit_past_the_drive_limit_is_caught(drives, libs, corner):
    lib = libs[corner]
    arc = next(a for a in lib.arcs if a.related_pin == DRIVEN_PIN)
    assert drive_problems({corner: _with_limit(lib, arc.index_1[-1])}, drives)     # the old 0.16 ns
    d = drives[corner]
    if d["past"] is not None:
        past_ns = d["drives"][d["past"]]["a_transition_ps"] * 1e-3
        assert drive_problems({corner: _with_limit(lib, past_ns)}, drives)
    # and just off the limit on either side (the file's 6 digits hold it to 1e-6)
    ns = lib.pin(DRIVEN_PIN).max_transition
    for factor in (1 + 2e-6, 1 - 2e-6):
        assert drive_problems({corner: _with_limit(lib, ns * factor)}, drives)


def test_the_report_damaged_is_caught(drives, tmp_path):
    committed = _committed()
    c = "typical"
    name = next(n for n, f in committed[c]["drives"].items() if f["meets"])
    for key, value in (("meets", False), ("a_transition_ps", committed[c]["drives"][name]["a_transition_ps"] * 1.02 + 0.6),
                       ("eye_height_mV", CLOSED)):
        damaged = copy.deepcopy(committed)
        damaged[c]["drives"][name][key] = value
        root = tmp_path / key
        (root / "cells" / CELL).mkdir(parents=True)
        write_drive_report(CELL, damaged, root / "cells" / CELL)
        assert drive_report_problems(CELL, drives, root), key
    # the Markdown edited alone
    root = tmp_path / "md"
    (root / "cells" / CELL).mkdir(parents=True)
    write_drive_report(CELL, committed, root / "cells" / CELL)
    md = root / "cells" / CELL / f"{CELL}_drive.md"
    md.write_text(md.read_text().replace("| yes |", "| no |", 1))
    assert any("_drive.md" in p for p in drive_report_problems(CELL, drives, root))
    (root / "cells" / CELL / f"{CELL}_drive.json").unlink()
    assert drive_report_problems(CELL, drives, root)


def test_a_report_whose_limit_drive_misses_is_caught(drives, libs):
    damaged = copy.deepcopy(drives)
    for c, d in damaged.items():
        if d["at"] is not None:
            d["drives"][d["at"]]["meets"] = False
            assert drive_problems({c: libs[c]}, damaged)
            return
    pytest.fail("no corner has a limit")


# ---- the limit's definition on made-up figures ------------------------------------------------------

def _figs(*pairs):
    return {name: {"a_transition_ps": t, "meets": m} for name, t, m in pairs}


@pytest.mark.parametrize("order", [1, -1])
def test_limit_of_takes_the_last_drive_before_the_first_miss(order):
    pairs = [("a", 10.0, True), ("b", 15.0, True), ("c", 18.0, False), ("d", 20.0, True), ("e", 30.0, False)]
    figs = _figs(*pairs[::order])            # the input's order does not matter, the transitions do
    assert a_drive.limit_of(figs) == ("b", "c")
    # the first miss moved one drive up or down moves the limit with it
    assert a_drive.limit_of(_figs(("a", 10.0, True), ("b", 15.0, False), ("c", 18.0, False))) == ("a", "b")
    assert a_drive.limit_of(_figs(("a", 10.0, True), ("b", 15.0, True), ("c", 15.01, False))) == ("b", "c")
    # a miss with a smaller transition than a pass decides, however the two are listed
    assert a_drive.limit_of(_figs(("x", 20.0, True), ("y", 19.99, False))) == (None, "y")
    assert a_drive.limit_of(_figs(("y", 19.99, False), ("x", 20.0, True))) == (None, "y")
    assert a_drive.limit_of(_figs(("a", 10.0, True), ("b", 12.0, True))) == ("b", None)
    # a pass and a miss at the same transition: the miss decides, in either order
    assert a_drive.limit_of(_figs(("a", 10.0, True), ("p", 12.0, True), ("m", 12.0, False))) == ("a", "m")
    assert a_drive.limit_of(_figs(("a", 10.0, True), ("m", 12.0, False), ("p", 12.0, True))) == ("a", "m")


@pytest.mark.parametrize("corner", CORNERS)
def test_meets_targets_just_inside_and_just_past(corner):
    rate = SPEC.targets.eye_rate_Gbps[corner]
    h, ui = SPEC.targets.eye_height_min_mV, SPEC.targets.eye_opening_min_UI
    w = ui * 1e3 / rate
    assert a_drive.meets_targets(h, w, rate, SPEC)
    assert not a_drive.meets_targets(h - 0.01, w, rate, SPEC)
    assert not a_drive.meets_targets(h, w - 0.01, rate, SPEC)
    assert a_drive.meets_targets(h + 100, w + 10, rate, SPEC)
    assert not a_drive.meets_targets(CLOSED, w, rate, SPEC) and not a_drive.meets_targets(h, CLOSED, rate, SPEC)


def test_a_drive_that_inverts_a_is_a_bench_failure(tx_char, tmp_path):
    """One inverter into A: the RX follows the complement; the run is refused, not judged."""
    from exitswing.sim.benches import bench_dut
    from exitswing.sim.runner import run_many
    dut = bench_dut(tx_char["netlists"][SPEC.extraction.signoff_form], CELL, tmp_path / "dut.spice")
    bench = a_drive.write_drive_bench(dut, SPEC, "typical", a_drive.chain(["sg13g2_inv_16"]), tmp_path / "inv")
    run_many([bench.run_dir], 1)
    with pytest.raises(a_drive.DriveError):
        a_drive.drive_figures(bench, SPEC)
