"""Build and sign off the library: `python3 -m exitswing.build [CELL ...] [--jobs N]`.

For each cell: layout from its generator -> GDS; the kit's DRC on the cell and on an abutment
array; the kit's LVS against the hand-written schematic; XOR against the kit's standard cells;
klayout-pex extraction; ngspice characterisation of the extracted netlist at every spec corner;
then the views (LEF, measured table, datasheet). Prints a sign-off summary and exits non-zero on
any failed gate.
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from . import BUILD_DIR, CELLS_DIR

ARRAY_COPIES = 3   # R0, R0, then a left-right mirrored copy: every edge pairing a block user makes


def cell_names() -> list[str]:
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / "layout.py").is_file())


def cell_dir(cell: str) -> Path:
    return CELLS_DIR / cell


def cell_spec(cell: str) -> dict:
    with open(cell_dir(cell) / "spec.toml", "rb") as f:
        return tomllib.load(f)


def schematic(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.spice"


def load_generator(cell: str):
    """The cell's own layout.py as a module."""
    path = cell_dir(cell) / "layout.py"
    spec = importlib.util.spec_from_file_location(f"exitswing_cells.{cell}.layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_gds(cell: str, out_dir: Path) -> Path:
    return load_generator(cell).build(out_dir)


def abutment_array(gds: Path, cell: str, out_dir: Path, copies: int = ARRAY_COPIES) -> tuple[Path, str]:
    """`copies` instances side by side on shared rails; the last one mirrored left-right."""
    lib = gdstk.read_gds(gds)
    unit = next(c for c in lib.cells if c.name == cell)
    (x0, y0), (x1, y1) = unit.bounding_box()
    width = x1 - x0
    top_name = f"{cell}_ARRAY{copies}"
    top = gdstk.Cell(top_name)
    for i in range(copies):
        if i == copies - 1 and copies > 1:
            # x_reflection mirrors about the x axis; rotate by pi to turn it into a left-right mirror
            top.add(gdstk.Reference(unit, origin=((i + 1) * width, 0), rotation=3.141592653589793, x_reflection=True))
        else:
            top.add(gdstk.Reference(unit, origin=(i * width, 0)))
    lib.add(top)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{top_name}.gds"
    lib.write_gds(path)
    return path, top_name


def signoff_layout(cell: str, out_dir: Path, mp: int = 1) -> dict:
    """GDS, DRC (cell and array), LVS, XOR and extraction, run side by side."""
    from .signoff.drc import run_drc
    from .signoff.lvs import run_lvs
    from .signoff.pex import extract_kpex
    from .signoff.xor import equal_kit_cells

    out_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    gds = build_gds(cell, out_dir)
    t_gds = time.monotonic() - t0
    array_gds, array_top = abutment_array(gds, cell, out_dir / "array")
    for sub in ("drc", "drc_array", "lvs", "pex"):
        _fresh(out_dir / sub)
    with ThreadPoolExecutor(max_workers=4) as pool:
        drc = pool.submit(run_drc, gds, cell, out_dir / "drc", mp)
        drc_array = pool.submit(run_drc, array_gds, array_top, out_dir / "drc_array", mp)
        lvs = pool.submit(run_lvs, gds, cell, schematic(cell), out_dir / "lvs")
        pex = pool.submit(extract_kpex, gds, cell, schematic(cell), out_dir / "pex", 2)
        t_xor = time.monotonic()
        equal = equal_kit_cells(gds, cell)
        t_xor = time.monotonic() - t_xor
        results = dict(gds=gds, drc=drc.result(), drc_array=drc_array.result(), lvs=lvs.result(),
                       pex=pex.result(), xor_equal=equal)
    results["seconds"] = dict(gds=t_gds, drc=results["drc"].seconds, drc_array=results["drc_array"].seconds,
                              lvs=results["lvs"].seconds, pex=results["pex"].seconds, xor=t_xor)
    return results


def _fresh(path: Path) -> None:
    import shutil
    if path.exists():
        shutil.rmtree(path)


def layout_problems(res: dict) -> list[str]:
    problems = []
    if not res["drc"].clean:
        problems.append(f"DRC on the cell: {res['drc'].violations}")
    if not res["drc_array"].clean:
        problems.append(f"DRC on the abutment array: {res['drc_array'].violations}")
    if not res["lvs"].match:
        problems.append("LVS: netlists do not match")
    if res["xor_equal"]:
        problems.append(f"XOR: equal to kit cells {res['xor_equal']}")
    return problems


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="*", help="cells to build (default: every cells/<NAME>/layout.py)")
    ap.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (one thread each)")
    ap.add_argument("--mp", type=int, default=1, help="run_drc.py --mp per DRC run (1 is fastest on a cell)")
    args = ap.parse_args(argv)
    failed = False
    for cell in args.cells or cell_names():
        out_dir = BUILD_DIR / cell
        res = signoff_layout(cell, out_dir, args.mp)
        problems = layout_problems(res)
        summary = {
            "cell": cell,
            "gds": str(res["gds"]),
            "drc_cell_violations": res["drc"].total,
            "drc_array_violations": res["drc_array"].total,
            "lvs_match": res["lvs"].match,
            "xor_equal_kit_cells": res["xor_equal"],
            "pex_engine": res["pex"].engine,
            "pex_total_cap_fF": round(res["pex"].total_cap_fF, 2),
            "seconds": {k: round(v, 1) for k, v in res["seconds"].items()},
        }
        from .characterise import characterise_cell
        char = characterise_cell(cell, res["pex"], out_dir, jobs=args.jobs)
        summary.update(char["summary"])
        problems += char["problems"]
        (out_dir / "signoff.json").write_text(json.dumps(summary, indent=1, default=str))
        print(f"== {cell}")
        for k, v in summary.items():
            print(f"  {k}: {v}")
        for p in problems:
            print(f"  FAIL {p}")
        failed |= bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
