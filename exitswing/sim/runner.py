"""Run folders and ngspice runs: one folder per bench run, one thread per ngspice process."""
from __future__ import annotations

import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from exitswing import kit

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


def run_ngspice(run_dir: Path) -> Path:
    """Run the deck in run_dir in batch mode; return the waves file or raise with the log's end."""
    proc = subprocess.run(["ngspice", "-b", DECK], cwd=run_dir, env=kit.tool_env(),
                          capture_output=True, text=True)
    (run_dir / LOG).write_text(proc.stdout + proc.stderr)
    waves = run_dir / WAVES
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines()
           if ln.lower().startswith(("error", "fatal")) or "could not find" in ln.lower()]
    if proc.returncode != 0 or bad or not waves.is_file():
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-20:])
        raise SimError(f"ngspice failed in {run_dir} (rc {proc.returncode}):\n" + "\n".join(bad) + "\n" + tail)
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
