"""Session fixtures: each cell is rebuilt from source once per test run, in this run's own folder."""
from __future__ import annotations

import sys
import os
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))   # tests/damage.py

from concurrent.futures import ThreadPoolExecutor  # noqa: E402

import damage  # noqa: E402
from exitswing.build import (LVS_ABUTMENTS, abutment_arrays, build_gds, characterise_cell,  # noqa: E402
                             load_generator, probe_nets, schematic)
from exitswing.cdl import write_block_netlist  # noqa: E402
from exitswing.signoff.drc import run_drc  # noqa: E402
from exitswing.signoff.lvs import run_lvs  # noqa: E402
from exitswing.signoff.pex import extract_kpex  # noqa: E402

CELL = "CMOS2CML_X1"
RX_CELL = "CML2CMOS_X1"


def block_arrays(gds: Path, cell: str, root: Path) -> dict:
    """The block-level netlist of the cell under root, and its abutment arrays against it."""
    cdl = root / f"{cell}.cdl"
    write_block_netlist(schematic(cell), cell, cdl)
    return abutment_arrays(gds, cell, root / "arrays", cdl)


def cell_signoff_jobs(pool: ThreadPoolExecutor, gds: Path, cell: str, sch: Path, root: Path) -> dict:
    """The build's sign-off of an undamaged cell, submitted to pool: the kit's DRC and LVS on the cell,
    DRC on every abutment array and LVS on those LVS_ABUTMENTS names."""
    arrays = block_arrays(gds, cell, root)
    return {"drc": pool.submit(run_drc, gds, cell, root / "drc", 1),
            "lvs": pool.submit(run_lvs, gds, cell, sch, root / "lvs"),
            **{f"drc_{n}": pool.submit(run_drc, g, top, root / "arrays" / n / "drc", 1)
               for n, (g, top, _) in arrays.items()},
            **{f"lvs_{n}": pool.submit(run_lvs, g, top, block_sch, root / "arrays" / n / "lvs")
               for n, (g, top, block_sch) in arrays.items() if n in LVS_ABUTMENTS}}


@pytest.fixture(scope="session")
def run_root(tmp_path_factory) -> Path:
    """One run folder per pytest worker (pytest's basetemp is per run)."""
    return tmp_path_factory.mktemp("run")


@pytest.fixture(scope="session")
def cell_gds(run_root) -> Path:
    return build_gds(CELL, run_root / CELL)


@pytest.fixture(scope="session")
def rx_gds(run_root) -> Path:
    return build_gds(RX_CELL, run_root / RX_CELL)


@pytest.fixture(scope="session")
def rx_pex(rx_gds, run_root):
    """CML2CMOS_X1's extraction, as the build makes it."""
    return extract_kpex(rx_gds, RX_CELL, schematic(RX_CELL), run_root / "rx_pex", 2, probe_nets(RX_CELL))


@pytest.fixture(scope="session")
def cell_drawing():
    return load_generator(CELL).draw()


@pytest.fixture(scope="session")
def runs(cell_gds, cell_drawing, run_root):
    root = run_root / "signoff"
    spacing_gds, gap_at, gap_under = damage.metal1_spacing(cell_gds, CELL, root / "dmg_spacing" / f"{CELL}.gds")
    no_contact = damage.remove_only_contact(cell_gds, CELL, root / "dmg_contact" / f"{CELL}.gds", "A", "Metal2")
    swapped = damage.swap_labels(cell_gds, CELL, root / "dmg_swap" / f"{CELL}.gds", "OUTP", "OUTN")
    strap_layer, strap = cell_drawing.tail_strap        # the TAIL node's one strap
    tail_cut = damage.cut_rect(cell_gds, CELL, root / "dmg_tail" / f"{CELL}.gds", strap_layer,
                               (strap.x0, strap.y0, strap.x1, strap.y1))
    sch = schematic(CELL)
    with ThreadPoolExecutor(max_workers=8) as pool:
        jobs = {
            **cell_signoff_jobs(pool, cell_gds, CELL, sch, root),
            "drc_spacing": pool.submit(run_drc, spacing_gds, CELL, root / "drc_spacing", 1),
            "lvs_contact": pool.submit(run_lvs, no_contact, CELL, sch, root / "lvs_contact"),
            "lvs_swap": pool.submit(run_lvs, swapped, CELL, sch, root / "lvs_swap"),
            "lvs_tail": pool.submit(run_lvs, tail_cut, CELL, sch, root / "lvs_tail"),
            "pex": pool.submit(extract_kpex, cell_gds, CELL, sch, root / "pex", 2, probe_nets(CELL)),
        }
        out = {k: f.result() for k, f in jobs.items()}
    out["gaps"] = (gap_at, gap_under)
    return out


@pytest.fixture(scope="session")
def tx_char(runs, run_root):
    """CMOS2CML_X1's characterisation on this run's extraction, as the build makes it (both netlist
    forms, every corner, A's drive limit): its figures, the link and the Liberty tests share it."""
    return characterise_cell(CELL, runs["pex"], run_root / "char", jobs=len(os.sched_getaffinity(0)))
