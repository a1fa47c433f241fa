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


# PRBS figures -> names in the measured table (units in the names; datasheet row order)
TABLE_NAMES = {
    "swing_mVppd": "swing_mVppd", "eye_height_mV": "eye_height_mV", "eye_width_ps": "eye_width_ps",
    "supply_current_mA": "supply_current_mA", "tail_current_mA": "tail_current_mA",
    "predriver_power_mW": "power_predriver_mW", "output_stage_power_mW": "power_output_mW",
    "total_power_mW": "power_total_mW",
    "delay_tx_ps": "delay_A_to_out_ps", "delay_tx_rise_ps": "delay_A_to_out_rise_ps",
    "delay_tx_fall_ps": "delay_A_to_out_fall_ps",
    "ref_inv_delay_ps": "inv1_delay_ps", "ref_inv_rise_ps": "inv1_delay_rise_ps",
    "ref_inv_fall_ps": "inv1_delay_fall_ps",
    "max_rate_Gbps": "max_rate_Gbps",
}


def table_figures(prbs: dict) -> dict[str, float]:
    out = {TABLE_NAMES[k]: float(v) for k, v in prbs.items() if k in TABLE_NAMES}
    out.update({k: float(v) for k, v in prbs.items() if k.startswith("eye_height_") and k.endswith("Gbps_mV")})
    return out


def characterise_cell(cell: str, pex, sim_dir: Path, jobs: int = 4) -> dict:
    """ngspice on the extracted netlist at every spec corner, with the gates on the figures.

    The agreement gate compares each PRBS figure with its independent bench where the PRBS eye is
    open: at the spec rate, or, at a corner whose eye is closed there (ISI that a DC or single-edge
    bench cannot reproduce), at that corner's maximum rate. Misses of spec targets are checked
    against NOT_MET.md; a wrong output sense or a disagreement is a failure."""
    import dataclasses

    from .not_met import compare, read_rows, spec_misses
    from .signoff.pex import merge_fingers
    from .sim.agreement import agreement, sense_ok
    from .sim.characterise import characterise, split
    from .sim.netlist import Dut
    from .sim.spec import load_spec

    spec = load_spec()
    _fresh(sim_dir)
    sim_dir.mkdir(parents=True)
    dut = Dut.from_netlist(merge_fingers(pex.netlist, sim_dir / f"{cell}_pex_merged.spice"), cell)
    corners = list(spec.corners)
    per_corner_jobs = max(1, jobs // len(corners))
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = {c: pool.submit(characterise, dut, c, sim_dir, per_corner_jobs) for c in corners}
        figures = {c: f.result() for c, f in futures.items()}
    problems, checked_at = [], {}
    need_mV = spec.max_rate.eye_fraction_of_min_swing * spec.swing.min_mVppd
    for c in corners:
        prbs, indep = split(figures[c])
        if not sense_ok(prbs["sense_correlation"], spec):
            problems.append(f"{c}: output sense wrong (correlation {prbs['sense_correlation']:.2f})")
        rate = spec.prbs.rate_Gbps
        if prbs["eye_height_mV"] < need_mV and prbs["max_rate_Gbps"] > 0:
            rate = prbs["max_rate_Gbps"]
            at = dataclasses.replace(spec, prbs=dataclasses.replace(spec.prbs, rate_Gbps=rate),
                                     max_rate=dataclasses.replace(spec.max_rate, rates_Gbps=[rate]))
            prbs, indep = split(characterise(dut, c, sim_dir / f"agreement_{rate:g}Gbps", jobs, spec=at))
        checked_at[c] = rate
        problems += [f"{c} at {rate:g} Gb/s: {p}" for p in agreement(prbs, indep, spec)]
    prbs_by_corner = {c: split(figures[c])[0] for c in corners}
    problems += compare(spec_misses(cell, prbs_by_corner, spec), read_rows(), cell)
    rate_tag = f"{spec.prbs.rate_Gbps:g}Gbps".replace(".", "p")
    return {"figures": figures, "table": {c: table_figures(prbs_by_corner[c]) for c in corners},
            "agreement_rate_Gbps": checked_at, "problems": problems,
            "eye_png": {c: sim_dir / c / f"eye_{rate_tag}.png" for c in corners}}


def write_views(cell: str, gds: Path, char: dict) -> None:
    """The committed views: LEF, measured table (Markdown and JSON) and datasheet."""
    from .datasheet import write_datasheet, write_table
    from .lef import write_lef

    d = cell_dir(cell)
    write_lef(gds, cell, cell_spec(cell), d / f"{cell}.lef")   # from the GDS that was signed off
    lib = gdstk.read_gds(gds)
    (x0, y0), (x1, y1) = next(c for c in lib.cells if c.name == cell).bounding_box()
    area_um2 = round((x1 - x0) * (y1 - y0), 2)
    table = {c: {**f, "area_um2": area_um2} for c, f in char["table"].items()}
    (d / f"{cell}_measured.json").write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    write_table(table, d / f"{cell}_measured.md")
    write_datasheet(cell, cell_spec(cell), table, area_um2, d / f"{cell}_datasheet.md",
                    eye_png=_repo_relative(char["eye_png"]["typical"]),
                    bench=BENCH_TEXT, extraction=EXTRACTION_TEXT)


def _repo_relative(path: Path) -> str:
    from . import ROOT
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


BENCH_TEXT = ("ngspice 45 with the kit's .spiceinit and cornerMOSlv/cornerRES, one thread per run. PRBS 2^7-1 "
              "from an ideal source through kit inverters (spec.toml [bench]) into A; VBN from a diode-connected "
              "sg13_lv_nmos fed by the spec's reference current; each output through a 100 fF pad load, an ideal "
              "lossless 50 ohm 1 ns line and 100 fF, terminated by 50 ohm to VDD at the receiver. Swing = mean of "
              "ones minus mean of zeros of V(rxp)-V(rxn) at the best sampling phase; delays from A's 50 % crossing "
              "to the TX differential crossing; inv1 = one stage of a chain of the kit's sg13g2_inv_1 in the same "
              "bench. Independent DC, single-edge and isolated-bit benches check every figure.")
EXTRACTION_TEXT = ("klayout-pex 0.6.12, 2.5D engine, capacitance with coupling (CC), on the GDS signed off by the "
                   "kit's DRC and LVS; parallel fingers merged (exact for capacitance-only extraction).")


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
        char = characterise_cell(cell, res["pex"], out_dir / "sim", jobs=args.jobs)
        write_views(cell, res["gds"], char)
        summary["figures"] = char["table"]
        summary["eye_png"] = {c: str(p) for c, p in char["eye_png"].items()}
        problems += char["problems"]
        (out_dir / "signoff.json").write_text(json.dumps(summary, indent=1, default=str))
        print(f"== {cell}")
        for k, v in summary.items():
            if k != "figures":
                print(f"  {k}: {v}")
        for corner, figs in summary["figures"].items():
            print(f"  {corner}: " + ", ".join(f"{k} {v:.4g}" for k, v in figs.items()
                                                if not k.startswith("eye_height_") or k == "eye_height_mV"))
        print(f"  agreement checked at (Gb/s): {char['agreement_rate_Gbps']}")
        for p in problems:
            print(f"  FAIL {p}")
        failed |= bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
