"""NOT_MET.md: the one list of figures not yet met (figure, target, measured, cell).

The build and the tests compare it with what the benches measured: a spec figure that is missed
must be listed, and a listed row whose figure is now met is stale. Both are failures.
"""
from __future__ import annotations

from pathlib import Path

from . import ROOT

NOT_MET_FILE = ROOT / "NOT_MET.md"
HEADER = "| figure | target | measured | cell |"


def read_rows(path: Path = NOT_MET_FILE) -> list[dict[str, str]]:
    rows = []
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 4 or cells[0] in ("figure", "") or set(cells[0]) <= set("-"):
            continue
        rows.append(dict(zip(("figure", "target", "measured", "cell"), cells)))
    return rows


def swing_misses(cell: str, figures_by_corner: dict[str, dict], spec) -> list[dict[str, str]]:
    """Rows for the spec's swing window at the receiver, at the spec rate, for every corner missed."""
    lo, hi = spec.swing.min_mVppd, spec.swing.max_mVppd
    misses = []
    for corner, f in figures_by_corner.items():
        swing = f["swing_mVppd"]
        if not lo <= swing <= hi:
            misses.append({"figure": f"RX swing at {spec.prbs.rate_Gbps:g} Gb/s PRBS7, {corner} corner (mVppd)",
                           "target": f"{lo:g} to {hi:g}", "measured": f"{swing:.0f}", "cell": cell})
    return misses


def rate_misses(cell: str, figures_by_corner: dict[str, dict], spec) -> list[dict[str, str]]:
    """Rows for the spec's bit rate: the maximum rate (RX eye >= the spec fraction of the minimum
    swing) must reach the PRBS rate of the spec."""
    target = spec.prbs.rate_Gbps
    return [{"figure": f"maximum rate with RX eye >= {spec.max_rate.eye_fraction_of_min_swing:g} x "
                       f"{spec.swing.min_mVppd:g} mV, {corner} corner (Gb/s)",
             "target": f">= {target:g}", "measured": f"{f['max_rate_Gbps']:g}", "cell": cell}
            for corner, f in figures_by_corner.items() if f["max_rate_Gbps"] < target]


def spec_misses(cell: str, figures_by_corner: dict[str, dict], spec) -> list[dict[str, str]]:
    return swing_misses(cell, figures_by_corner, spec) + rate_misses(cell, figures_by_corner, spec)


def compare(misses: list[dict[str, str]], rows: list[dict[str, str]], cell: str) -> list[str]:
    """Problems: a miss not listed, or a listed row of this cell that is no longer missed."""
    listed = {(r["figure"], r["cell"]) for r in rows}
    missed = {(m["figure"], m["cell"]) for m in misses}
    problems = [f"not in NOT_MET.md: | {m['figure']} | {m['target']} | {m['measured']} | {m['cell']} |"
                for m in misses if (m["figure"], m["cell"]) not in listed]
    problems += [f"stale row in NOT_MET.md (now met): {r['figure']} ({r['cell']})"
                 for r in rows if r["cell"] == cell and (r["figure"], r["cell"]) not in missed]
    return problems
