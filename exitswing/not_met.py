"""NOT_MET.md: the one list of what is not done (figure or item, target, measured, cell).

Two kinds of row. Library rows (unbuilt cells, views, items, damaged copies) are derived from
spec.toml [library] and the tree by exitswing.library. Figure rows are the spec targets a cell
misses after extraction, on the sign-off netlist form, at each corner; this module derives them
from fresh measurements and compares them with the file: an unlisted miss, a row whose figure is
now met, and a row whose target or measured value is stale (more than 1 %, or a different rate
or word) are all failures.
"""
from __future__ import annotations

import math
from pathlib import Path

from . import ROOT
from .library import is_library_row

NOT_MET_FILE = ROOT / "NOT_MET.md"
HEADER = "| figure | target | measured | cell |"
MEASURED_REL = 0.01      # a listed measured number may differ from a fresh run by this much


def read_rows(path: Path = NOT_MET_FILE) -> list[dict[str, str]]:
    rows = []
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 4 or cells[0] in ("figure", "") or set(cells[0]) <= set("-"):
            continue
        rows.append(dict(zip(("figure", "target", "measured", "cell"), cells)))
    return rows


def swing_misses(cell: str, figures_by_corner: dict[str, dict], spec) -> list[dict[str, str]]:
    """The settled swing at the spec rate outside the spec's window, at each corner missed."""
    lo, hi = spec.swing.min_mVppd, spec.swing.max_mVppd
    form = spec.extraction.signoff_form
    return [{"figure": f"settled RX swing at {spec.prbs.rate_Gbps:g} Gb/s PRBS7, {corner} corner, "
                       f"{form} netlist (mVppd)",
             "target": f"{lo:g} to {hi:g}", "measured": f"{f['settled_swing_mVppd']:.1f}", "cell": cell}
            for corner, f in figures_by_corner.items() if not lo <= f["settled_swing_mVppd"] <= hi]


def rate_misses(cell: str, figures_by_corner: dict[str, dict], spec) -> list[dict[str, str]]:
    """The maximum rate (RX eye >= the spec fraction of the minimum swing) under the spec rate."""
    target = spec.prbs.rate_Gbps
    need = spec.max_rate.eye_fraction_of_min_swing * spec.swing.min_mVppd
    form = spec.extraction.signoff_form
    return [{"figure": f"maximum rate with RX eye >= {need:g} mV, {corner} corner, {form} netlist (Gb/s)",
             "target": f">= {target:g}", "measured": f"{f['max_rate_Gbps']:g}", "cell": cell}
            for corner, f in figures_by_corner.items() if f["max_rate_Gbps"] < target]


def spec_misses(cell: str, figures_by_corner: dict[str, dict], spec) -> list[dict[str, str]]:
    return swing_misses(cell, figures_by_corner, spec) + rate_misses(cell, figures_by_corner, spec)


def _same_measured(listed: str, fresh: str) -> bool:
    try:
        a, b = float(listed), float(fresh)
    except ValueError:
        return listed == fresh
    return math.isclose(a, b, rel_tol=MEASURED_REL, abs_tol=1e-12)


def compare(misses: list[dict[str, str]], rows: list[dict[str, str]], cell: str) -> list[str]:
    """Problems: a miss not listed, a listed figure row of this cell no longer missed, or a listed
    row whose target or measured value differs from the fresh one. Library rows are not figures."""
    figure_rows = [r for r in rows if not is_library_row(r)]
    listed = {(r["figure"], r["cell"]): r for r in figure_rows}
    missed = {(m["figure"], m["cell"]) for m in misses}
    problems = []
    for m in misses:
        row = listed.get((m["figure"], m["cell"]))
        if row is None:
            problems.append(f"not in NOT_MET.md: | {m['figure']} | {m['target']} | {m['measured']} | {m['cell']} |")
        elif row["target"] != m["target"] or not _same_measured(row["measured"], m["measured"]):
            problems.append(f"stale numbers in NOT_MET.md for {m['figure']}: listed {row['target']} / "
                            f"{row['measured']}, fresh {m['target']} / {m['measured']}")
    problems += [f"stale row in NOT_MET.md (now met): {r['figure']} ({r['cell']})"
                 for r in figure_rows if r["cell"] == cell and (r["figure"], r["cell"]) not in missed]
    return problems


def write_figure_rows(misses: list[dict[str, str]], cell: str, path: Path = NOT_MET_FILE) -> None:
    """Replace the cell's figure rows in the file by `misses` (the build calls this only when asked
    to: `python3 -m exitswing.build --update-not-met`), keeping every other row and the header."""
    lines = path.read_text().splitlines()
    out, inserted = [], False
    for line in lines:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        is_row = len(cells) == 4 and cells[0] not in ("figure", "") and not set(cells[0]) <= set("-")
        row = dict(zip(("figure", "target", "measured", "cell"), cells)) if is_row else None
        if row and not is_library_row(row) and row["cell"] == cell:
            continue
        out.append(line)
        if line.startswith("|---") and not inserted:
            out += [f"| {m['figure']} | {m['target']} | {m['measured']} | {m['cell']} |" for m in misses]
            inserted = True
    path.write_text("\n".join(out) + "\n")
