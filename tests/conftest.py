"""Session fixtures: each cell is rebuilt from source once per test run, in this run's own folder."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))   # tests/damage.py

from exitswing.build import build_gds, load_generator  # noqa: E402

CELL = "CMOS2CML_X1"


@pytest.fixture(scope="session")
def run_root(tmp_path_factory) -> Path:
    """One run folder per pytest worker (pytest's basetemp is per run)."""
    return tmp_path_factory.mktemp("run")


@pytest.fixture(scope="session")
def cell_gds(run_root) -> Path:
    return build_gds(CELL, run_root / CELL)


@pytest.fixture(scope="session")
def cell_drawing():
    return load_generator(CELL).draw()
