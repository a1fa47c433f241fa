"""The ngspice run verdict: a run that stops short of its .tran/.dc end, or whose log reports a
too-small timestep, an abort or a singular matrix, fails with the reason and the run folder named.
Logs and waves are fed to check_run directly; real ngspice runs of tiny RC decks (no kit model)
show run_ngspice raising on a real failure and passing a good run."""
from __future__ import annotations

from pathlib import Path

import pytest

from exitswing.sim.runner import (DECK, LOG, STOP_REL_TOL, WAVES, SimError, check_run, read_waves,
                                  run_ngspice, write_run_folder)

CASES = Path(__file__).parent / "cases" / "sim" / "runner"
TRAN = ".tran 10p 20n\n"                     # the deck of the tran_*.txt waves
DC = (CASES / "dc_divider.cir").read_text()  # the deck of the dc_*.txt waves
CLEAN_LOG = (CASES / "rc_good_log.txt").read_text()


def _lines(name: str) -> list[str]:
    return [ln for ln in (CASES / name).read_text().splitlines() if ln.strip()]


def _waves_ending_at(tmp_path: Path, last_s: float) -> Path:
    """tran_at_tstop.txt with its last time replaced (for the tolerance edges)."""
    rows = (CASES / "tran_at_tstop.txt").read_text().splitlines()
    rows[-1] = f" {last_s:.12e}" + rows[-1][15:]
    path = tmp_path / WAVES
    path.write_text("\n".join(rows) + "\n")
    return path


# --- log ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("log", ["rc_good_log.txt", "bench_dc_good_log.txt"])
def test_clean_log_passes(log):
    assert check_run(TRAN, (CASES / log).read_text(), CASES / "tran_at_tstop.txt") == []


@pytest.mark.parametrize("line", _lines("failure_lines.txt"))
def test_each_failure_message_fails(line):
    problems = check_run(TRAN, CLEAN_LOG + line + "\n", CASES / "tran_at_tstop.txt")
    assert problems and line.strip() in problems[0], problems


@pytest.mark.parametrize("line", _lines("failure_lines.txt"))
def test_failure_messages_are_read_in_any_case(line):
    for variant in (line.upper(), line.lower()):
        assert check_run(TRAN, CLEAN_LOG + variant + "\n", CASES / "tran_at_tstop.txt"), variant


@pytest.mark.parametrize("line", _lines("benign_lines.txt"))
def test_notes_of_good_runs_pass(line):
    # the other side of the log gate: a recovered op and model warnings are not failures
    assert check_run(TRAN, CLEAN_LOG + line + "\n", CASES / "tran_at_tstop.txt") == []


@pytest.mark.parametrize("log, reasons", [
    ("rc_timestep_too_small_log.txt", ["timestep too small", "aborted"]),
    ("vsource_loop_log.txt", ["singular matrix", "gmin stepping failed", "source stepping failed",
                          "timestep too small", "aborted", "solution failed"]),
    ("floating_node_log.txt", ["singular matrix", "gmin stepping failed", "source stepping failed"]),
])
def test_real_failed_logs_name_their_reasons(log, reasons):
    problems = check_run(TRAN, (CASES / log).read_text(), CASES / "tran_at_tstop.txt")
    for reason in reasons:
        assert any(p.startswith(f"log: {reason}:") for p in problems), (reason, problems)


# --- tran stop time ------------------------------------------------------------------------------

def test_tran_at_tstop_passes():
    assert check_run(TRAN, CLEAN_LOG, CASES / "tran_at_tstop.txt") == []


def test_tran_one_step_short_fails():
    problems = check_run(TRAN, CLEAN_LOG, CASES / "tran_one_step_short.txt")
    assert len(problems) == 1 and problems[0].startswith("stop time not reached"), problems
    assert "1.999e-08" in problems[0] and "2e-08" in problems[0]


@pytest.mark.parametrize("rel, ok", [(-2 * STOP_REL_TOL, False), (-0.5 * STOP_REL_TOL, True),
                                     (0.5 * STOP_REL_TOL, True), (2 * STOP_REL_TOL, False)])
def test_tran_stop_tolerance_edges(tmp_path, rel, ok):
    problems = check_run(TRAN, CLEAN_LOG, _waves_ending_at(tmp_path, 20e-9 * (1 + rel)))
    assert (problems == []) is ok, problems


@pytest.mark.parametrize("deck, short_deck", [
    (".tran 10p 20n 0 10p\n", ".tran 10p 20.01n 0 10p\n"),        # tstart and tmax
    (".tran 10p 20n uic\n", ".tran 10p 20.01n uic\n"),
    (".tran 0.01n 0.02u\n", ".tran 0.01n 0.02001u\n"),             # other suffixes
    (".tran 10p\n+ 20n\n", ".tran 10p\n+ 20.01n\n"),                # continuation line
    ("* .tran 1n 40n (commented out)\n.TRAN 10P 20NS\n", "* .tran 1n 20n\n.TRAN 10P 20.01NS\n"),
])
def test_tran_line_forms_read_tstop(deck, short_deck):
    # the same waves end exactly at one deck's tstop and one step short of the other's
    assert check_run(deck, CLEAN_LOG, CASES / "tran_at_tstop.txt") == []
    assert check_run(short_deck, CLEAN_LOG, CASES / "tran_at_tstop.txt"), short_deck


def test_tran_waves_without_time_column_fail():
    problems = check_run(TRAN, CLEAN_LOG, CASES / "tran_no_names.txt")
    assert problems and "not time" in problems[0], problems


def test_waves_without_rows_or_file_fail(tmp_path):
    assert "no data rows" in check_run(TRAN, CLEAN_LOG, CASES / "tran_no_rows.txt")[0]
    assert "no waves file" in check_run(TRAN, CLEAN_LOG, None)[0]
    assert "no waves file" in check_run(TRAN, CLEAN_LOG, tmp_path / WAVES)[0]


def test_tran_stop_that_cannot_be_read_fails():
    assert "cannot read tstop" in check_run(".tran 10p {tstop}\n", CLEAN_LOG, CASES / "tran_at_tstop.txt")[0]
    assert "cannot read tstop" in check_run(".tran 10p\n", CLEAN_LOG, CASES / "tran_at_tstop.txt")[0]


def test_two_analyses_fail():
    # wrdata holds only the last plot: which end to check would be a guess
    problems = check_run(TRAN + ".dc VA 0 1.2 0.1\n", CLEAN_LOG, CASES / "tran_at_tstop.txt")
    assert problems and "analyses" in problems[0]


# --- dc sweep ------------------------------------------------------------------------------------

def test_dc_complete_passes():
    assert check_run(DC, (CASES / "bench_dc_good_log.txt").read_text(), CASES / "dc_complete.txt") == []


@pytest.mark.parametrize("waves, words", [
    ("dc_missing_last.txt", ["12 points", "has 13", "last value 1.1"]),
    ("dc_extra_point.txt", ["14 points", "has 13", "last value 1.3"]),
    ("dc_shifted_last.txt", ["did not reach its stop", "last value 1.1"]),
])
def test_dc_incomplete_sweeps_fail(waves, words):
    problems = check_run(DC, CLEAN_LOG, CASES / waves)
    assert problems, waves
    for word in words:
        assert any(word in p for p in problems), (word, problems)


@pytest.mark.parametrize("deck, ok", [
    (".dc VA 0 1.2 0.1\n", True),
    (".dc va 0 1200m 100m\n", True),
    (".dc VA 0 1.2 0.1 VB 0 1 1\n", False),       # nested: 26 points expected, 13 held
    (".dc VA 0 1.3 0.1\n", False),                 # 14 points, ends at 1.3
    (".dc VA 0 1.1 0.1\n", False),                 # 12 points
    (".dc VA 0 1.2 0\n", False),                   # no step: no sweep
    (".dc VA 0 1.2\n", False),                     # step missing
])
def test_dc_line_forms(deck, ok):
    problems = check_run(deck, CLEAN_LOG, CASES / "dc_complete.txt")
    assert (problems == []) is ok, problems


# --- real ngspice runs (one at a time, one thread each) ----------------------------------------

@pytest.fixture
def kit_env(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


def _run_folder(tmp_path: Path, deck: str) -> Path:
    run_dir = tmp_path / Path(deck).stem
    write_run_folder(run_dir, (CASES / deck).read_text(), threads=1)
    assert (run_dir / ".spiceinit").is_file()
    return run_dir


def test_real_good_tran_run_passes(tmp_path, kit_env):
    run_dir = _run_folder(tmp_path, "rc_good.cir")
    waves = run_ngspice(run_dir)
    assert waves == run_dir / WAVES
    data = read_waves(waves)
    assert data["time"][-1] == pytest.approx(20e-9, rel=STOP_REL_TOL)
    # the settled ladder: v(b) below v(a) after the pulse falls
    assert 0 < data["v(b)"][-1] < 1 and 0 < data["v(a)"][-1] < 1
    assert check_run((run_dir / DECK).read_text(), (run_dir / LOG).read_text(), waves) == []


def test_real_good_dc_run_passes(tmp_path, kit_env):
    run_dir = _run_folder(tmp_path, "dc_divider.cir")
    data = read_waves(run_ngspice(run_dir))
    assert len(data["v-sweep"]) == 13 and data["v(a)"][-1] == pytest.approx(0.8)


def test_real_floating_node_run_raises(tmp_path, kit_env):
    # ngspice exits 0 and writes waves up to tstop: only the log's singular matrix tells
    run_dir = _run_folder(tmp_path, "rc_floating_node.cir")
    with pytest.raises(SimError) as err:
        run_ngspice(run_dir)
    message = str(err.value)
    assert str(run_dir) in message and "(rc 0)" in message, message
    assert "log: singular matrix: Warning: singular matrix:  check node b" in message, message
    assert "stop time not reached" not in message
    assert read_waves(run_dir / WAVES)["time"][-1] == pytest.approx(20e-9, rel=STOP_REL_TOL)


def test_real_timestep_too_small_run_raises(tmp_path, kit_env):
    run_dir = _run_folder(tmp_path, "rc_tmax_absurd.cir")
    with pytest.raises(SimError) as err:
        run_ngspice(run_dir)
    message = str(err.value)
    assert str(run_dir) in message and "exit code 1" in message, message
    assert "log: timestep too small: doAnalyses: TRAN:  Timestep too small" in message, message
    assert "log: aborted: run simulation(s) aborted" in message, message
    # the waves it did write stop near the first edge: the stop-time check fails them on its own
    problems = check_run((run_dir / DECK).read_text(), "", run_dir / WAVES)
    assert len(problems) == 1 and problems[0].startswith("stop time not reached"), problems
