"""Run folders and ngspice runs: one folder per bench run, one thread per ngspice process."""
from __future__ import annotations

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from exitswing import kit
from exitswing.sim.netlist import NetlistError, logical_lines, spice_number

DECK = "deck.cir"
WAVES = "waves.txt"      # wrdata output (ASCII); never committed
LOG = "ngspice.log"


class SimError(RuntimeError):
    pass


def write_run_folder(run_dir: Path, deck_text: str, threads: int) -> Path:
    """deck.cir plus the kit's .spiceinit beside it, with the thread count pinned."""
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = (kit.ngspice_dir() / ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(spiceinit.rstrip("\n") + f"\n\n* one thread per run\nset num_threads={threads}\n")
    (run_dir / DECK).write_text(deck_text)
    for stale in (WAVES, LOG):
        (run_dir / stale).unlink(missing_ok=True)
    return run_dir / DECK


# The last time (tran) or swept value (dc) in the waves must equal the deck's stop value within
# this relative tolerance: one step short always fails, and wrdata's 9 significant digits print a
# stop value written to 9 digits (as the benches write it) exactly.
STOP_REL_TOL = 1e-9

# What ngspice 45 prints when an analysis fails, read from its binary (strings): "doAnalyses: TRAN:
# Timestep too small", "Error: Transient op failed, timestep too small", "run simulation(s)
# aborted", "Aborting...", "load aborted", "singular matrix:  check node X", "matrix is singular",
# "Warning (Factor): KLU Matrix is SINGULAR", "Error: LU Decomposition Failed - SINGULAR",
# "Dynamic/True/spice3 gmin stepping failed", "Last gmin step failed", "source stepping failed",
# "Transient solution failed -", "AC operating point failed -", "The operating point could not be
# simulated successfully", "Too many iterations without convergence", "No Convergence".
# A floating node prints only singular-matrix and stepping warnings, still exits 0 and writes full
# waves, so these words are read whatever the exit code. Model warnings ("Leff ... may be too
# small") and the notes of a recovered op ("Dynamic gmin stepping completed") do not match.
LOG_FAILURES: list[tuple[str, re.Pattern[str]]] = [
    ("timestep too small", re.compile(r"timestep too small", re.I)),
    ("aborted", re.compile(r"\babort", re.I)),
    ("singular matrix", re.compile(r"singular", re.I)),
    ("gmin stepping failed", re.compile(r"gmin step(ping)? failed", re.I)),
    ("source stepping failed", re.compile(r"source stepping failed", re.I)),
    ("solution failed", re.compile(r"(solution|operating point|\bop) failed", re.I)),
    ("operating point not simulated", re.compile(r"could not be simulated", re.I)),
    ("no convergence", re.compile(r"(\bno|without) convergence", re.I)),
    ("could not find", re.compile(r"could not find", re.I)),
    ("error", re.compile(r"^\s*(error|fatal)", re.I)),
]


def _log_problems(log_text: str) -> list[str]:
    problems: list[str] = []
    seen: set[str] = set()
    for line in log_text.splitlines():
        for reason, pattern in LOG_FAILURES:
            if pattern.search(line):
                # a floating node repeats its warning on every try: say each line once
                if line.strip() not in seen:
                    seen.add(line.strip())
                    problems.append(f"log: {reason}: {line.strip()}")
                break
    return problems


def _analyses(deck_text: str) -> list[list[str]]:
    """The deck's .tran and .dc lines, as tokens (continuations joined, comments skipped)."""
    found = []
    for line in logical_lines(deck_text):
        tokens = line.split()
        if tokens and tokens[0].lower() in (".tran", ".dc"):
            found.append(tokens)
    return found


def _waves_scale(waves_path: Path) -> tuple[str, int, float | None, list[str]]:
    """First column's name, the number of data rows, the first column's last value and any
    problem reading them; only the last row is parsed (tran waves run to megabytes)."""
    with open(waves_path) as fh:
        header = fh.readline().split()
        rows = 0
        last = ""
        for line in fh:
            if line.strip():
                rows += 1
                last = line
    if not header:
        return "", 0, None, [f"waves: {waves_path.name} is empty"]
    if rows == 0:
        return header[0], 0, None, [f"waves: {waves_path.name} holds no data rows"]
    try:
        return header[0], rows, float(last.split()[0]), []
    except ValueError:
        return header[0], rows, None, [f"waves: last row does not start with a number: {last.strip()[:80]}"]


def _close(value: float, target: float, scale: float) -> bool:
    return abs(value - target) <= STOP_REL_TOL * scale


def _stop_problems(deck_text: str, waves_path: Path) -> list[str]:
    analyses = _analyses(deck_text)
    if not analyses:
        return []       # .op/.ac decks: nothing to reach
    if len(analyses) > 1:
        # wrdata writes only the last plot run: which stop the waves must reach is ambiguous
        return [f"deck: {len(analyses)} .tran/.dc analyses; the waves can be checked against one only"]
    tokens = analyses[0]
    name, rows, last, problems = _waves_scale(waves_path)
    if problems:
        return problems
    assert last is not None
    line = " ".join(tokens)
    if tokens[0].lower() == ".tran":
        try:
            tstop = spice_number(tokens[2])
        except (IndexError, NetlistError):
            return [f"deck: cannot read tstop from '{line}'"]
        if name.lower() != "time":
            return [f"waves: first column is '{name}', not time (wrdata needs wr_singlescale)"]
        if not _close(last, tstop, abs(tstop)):
            return [f"stop time not reached: waves end at {last:.9g} s, '{line}' stops at {tstop:.9g} s"]
        return []
    # .dc SRC start stop step [SRC2 start2 stop2 step2]: the first column is the first source
    sweeps = []
    try:
        for k in range(1, len(tokens), 4):
            start, stop, step = (spice_number(t) for t in tokens[k + 1:k + 4])
            sweeps.append((start, stop, step))
    except (ValueError, NetlistError):
        return [f"deck: cannot read the sweep from '{line}'"]
    if not sweeps or len(tokens) not in (5, 9):
        return [f"deck: cannot read the sweep from '{line}'"]
    expected = 1
    for start, stop, step in sweeps:
        points = round((stop - start) / step) + 1 if step else 0
        if points < 1:
            return [f"deck: '{line}' sweeps no point from {start:g} to {stop:g}"]
        expected *= points
    start, stop, step = sweeps[0]
    problems = []
    if rows != expected:
        problems.append(f"dc sweep incomplete: waves hold {rows} points, '{line}' has {expected}")
    if not _close(last, stop, max(abs(start), abs(stop), abs(step))):
        problems.append(f"dc sweep did not reach its stop: last value {last:.9g}, "
                        f"'{line}' stops at {stop:.9g}")
    return problems


def check_run(deck_text: str, log_text: str, waves_path: Path | None) -> list[str]:
    """Why an ngspice run failed, from its deck, its log (stdout+stderr) and its wrdata waves
    file (None when none was written); [] for a good run. Exit code is the caller's to add."""
    problems = _log_problems(log_text)
    if waves_path is None or not Path(waves_path).is_file():
        problems.append(f"no waves file ({WAVES})")
    else:
        problems += _stop_problems(deck_text, Path(waves_path))
    return problems


def run_ngspice(run_dir: Path) -> Path:
    """Run the deck in run_dir in batch mode; return the waves file or raise SimError naming
    each problem check_run found, the run folder and the log's end."""
    proc = subprocess.run(["ngspice", "-b", DECK], cwd=run_dir, env=kit.tool_env(),
                          capture_output=True, text=True)
    log_text = proc.stdout + proc.stderr
    (run_dir / LOG).write_text(log_text)
    waves = run_dir / WAVES
    problems = check_run((run_dir / DECK).read_text(), log_text, waves if waves.is_file() else None)
    if proc.returncode != 0:
        problems.insert(0, f"exit code {proc.returncode}")
    if problems:
        tail = "\n".join(log_text.splitlines()[-20:])
        raise SimError(f"ngspice failed in {run_dir} (rc {proc.returncode}):\n" + "\n".join(problems)
                       + f"\n--- end of {run_dir / LOG} ---\n" + tail)
    return waves


def _timed(run_dir: Path) -> float:
    start = time.monotonic()
    run_ngspice(run_dir)
    return time.monotonic() - start


def run_many(run_dirs: list[Path], jobs: int | None = None) -> list[float]:
    """Run each folder's deck, at most `jobs` ngspice processes at once (default: one per CPU;
    on a shared machine callers pass their share); wall seconds per run, in input order
    (reported only: no limit is set in seconds)."""
    jobs = (os.cpu_count() or 1) if jobs is None else jobs
    if jobs < 1:
        raise ValueError("jobs must be >= 1")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_timed, run_dirs))


def read_waves(path: Path) -> dict[str, np.ndarray]:
    """wrdata output written with wr_singlescale and wr_vecnames: one time column, named vectors."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise SimError(f"{path}: {len(names)} names, {data.shape[1]} columns")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}
