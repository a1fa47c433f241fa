"""Committed figures against a fresh run: every measured table, datasheet, link report and NOT_MET.md
figure row a cell or the link has in the tree, compared with what a fresh extraction and simulation
gives. The build writes these files; the tests (and so CI) call these functions on a fresh run, so a
file edited by hand or left behind by a circuit that changed fails.

- A committed number agrees with a fresh one within 1 % (times within 0.5 ps when that is larger);
  words (closed) must be equal, and a number never stands for a word or the other way round.
- The Markdown table and the datasheet must be exactly what the writers make of the committed JSON
  (so they cannot drift from it), and the JSON must agree with the fresh run.
- The link report's table is read back and compared number by number the same way.
- NOT_MET.md's figure rows of the cell (or of the link) against the fresh misses (exitswing.not_met
  .compare: an unlisted miss, a stale row, a stale number).
- A CMOS-input cell's drive report (<cell>_drive.json, exitswing/sim/a_drive.py) the same way, its
  Markdown exactly what the writer makes of the JSON.

`root` is the tree the committed files are read from (the repository, or a damaged copy of it).
"""
from __future__ import annotations

import json
import math
import tempfile
from pathlib import Path

from . import ROOT

REL_TOL = 0.01          # a committed number may differ from a fresh one by this fraction
TIME_ABS_TOL_PS = 0.5   # ... or, for a time in ps, by this much when that is larger
STIMULUS_ABS = 0.005    # the stimulus eye at A (x VDD): a bench check, kept to 3 digits


def close(committed, fresh, key: str) -> bool:
    """One committed figure against the fresh one (key: the figure's name, which carries its unit)."""
    # words (closed, a drive's name), yes/no and none are compared exactly
    if any(v is None or isinstance(v, (str, bool)) for v in (committed, fresh)):
        return committed == fresh
    tol = max(REL_TOL * abs(fresh), TIME_ABS_TOL_PS if key.endswith("_ps") else 0.0)
    return math.isclose(committed, fresh, rel_tol=0, abs_tol=tol + 1e-12)


def table_problems(what: str, committed: dict, fresh: dict) -> list[str]:
    """Two nested tables (form -> corner -> figure, or corner -> figure) compared leaf by leaf: a
    missing or extra key, or a figure not close, is a problem named by its path."""
    problems = []
    for key in sorted(set(committed) | set(fresh)):
        where = f"{what} {key}".strip()
        if key not in committed:
            problems.append(f"{where}: in the fresh run, not committed")
        elif key not in fresh:
            problems.append(f"{where}: committed, not in the fresh run")
        elif isinstance(fresh[key], dict) or isinstance(committed[key], dict):
            if not (isinstance(fresh[key], dict) and isinstance(committed[key], dict)):
                problems.append(f"{where}: committed {committed[key]!r}, fresh {fresh[key]!r}")
            else:
                problems += table_problems(where, committed[key], fresh[key])
        elif not close(committed[key], fresh[key], str(key)):
            problems.append(f"{where}: committed {committed[key]!r}, fresh {fresh[key]!r}")
    return problems


def _text_problems(path: Path, expected: str) -> list[str]:
    if not path.is_file():
        return [f"{path.name}: missing"]
    return [] if path.read_text() == expected else [f"{path.name}: not what the writer makes of the committed JSON"]


def tx_cell_problems(cell: str, char: dict, area_um2: float, root: Path = ROOT) -> list[str]:
    """A CMOS-input cell's committed measured table (JSON against the fresh table, the stimulus eye
    within 0.005 x VDD, the area against the fresh GDS's), its Markdown table, datasheet and drive
    report (exactly the writers' text of the committed JSON; the drive JSON against the fresh drives)
    and its NOT_MET.md figure rows. char: exitswing.build.characterise_cell's."""
    from .build import measured_from, write_views_from
    from .not_met import compare, read_rows

    d = Path(root) / "cells" / cell
    json_path = d / f"{cell}_measured.json"
    if not json_path.is_file():
        return [f"{json_path.name}: missing"]
    committed = json.loads(json_path.read_text())
    fresh = measured_from(char, area_um2)
    stim_c, stim_f = committed.pop("stimulus_eye_A_fraction", None), fresh.pop("stimulus_eye_A_fraction")
    problems = [f"{cell}_measured.json {p}" for p in table_problems("", committed, fresh)]
    if not isinstance(stim_c, dict) or set(stim_c) != set(stim_f) or any(
            set(stim_c[c]) != set(stim_f[c]) or any(abs(stim_c[c][k] - v) > STIMULUS_ABS for k, v in stim_f[c].items())
            for c in stim_f):
        problems.append(f"{cell}_measured.json stimulus_eye_A_fraction: committed {stim_c}, fresh {stim_f}")
    committed["stimulus_eye_A_fraction"] = stim_c
    drives_path = d / f"{cell}_drive.json"
    problems += drive_report_problems(cell, char["drives"], root)
    if drives_path.is_file():
        with tempfile.TemporaryDirectory() as tmp:
            written = write_views_from(cell, committed, json.loads(drives_path.read_text()), Path(tmp))
        for name in (f"{cell}_measured.md", f"{cell}_datasheet.md"):
            problems += _text_problems(d / name, written[name])
    problems += compare(char["misses"], read_rows(Path(root) / "NOT_MET.md"), cell)
    return problems


def rx_cell_problems(cell: str, char: dict, area_um2: float, root: Path = ROOT) -> list[str]:
    """A CML-input cell's committed measured table (JSON: both forms, every corner, and the area,
    against the fresh table and the fresh GDS's area), its Markdown table and datasheet (exactly
    the writers' text of that JSON) and its NOT_MET.md figure rows (against the fresh misses).
    char: exitswing.rx_build.characterise_rx_cell's."""
    from .not_met import compare, read_rows
    from .rx_build import measured_from, write_rx_views_from

    d = Path(root) / "cells" / cell
    problems = []
    json_path = d / f"{cell}_measured.json"
    if not json_path.is_file():
        return [f"{json_path.name}: missing"]
    committed = json.loads(json_path.read_text())
    fresh = measured_from(char, area_um2)
    problems += [f"{cell}_measured.json {p}" for p in table_problems("", committed, fresh)]
    with tempfile.TemporaryDirectory() as tmp:
        written = write_rx_views_from(cell, committed, Path(tmp))
        for name, text in written.items():
            if name.endswith(".json"):
                continue
            problems += _text_problems(d / name, text)
    problems += compare(char["misses"], read_rows(Path(root) / "NOT_MET.md"), cell)
    return problems


def link_problems(link: dict, root: Path = ROOT) -> list[str]:
    """The committed link report (every row, every corner, read back) against the fresh figures,
    and NOT_MET.md's link rows against the fresh misses. link: exitswing.rx_build.run_link's."""
    from .not_met import compare, read_rows
    from .rx_build import LINK_REPORT, LINK_ROWS, read_link_report
    from .sim.link import LINK_NAME, RX_CELL

    path = Path(root) / "cells" / RX_CELL / LINK_REPORT
    if not path.is_file():
        return [f"{LINK_REPORT}: missing"]
    committed = read_link_report(path.read_text())
    fresh = {c: {key: f[key] for _, key in LINK_ROWS} for c, f in link["figures"].items()}
    problems = [f"{LINK_REPORT} {p}" for p in table_problems("", committed, _as_reported(fresh))]
    problems += compare(link["misses"], read_rows(Path(root) / "NOT_MET.md"), LINK_NAME)
    return problems


def _as_reported(figures: dict) -> dict:
    """Fresh link figures as the report prints them (4 significant digits), so that the report's
    own rounding (at most 0.05 %) is not counted against the tolerance."""
    from .rx_build import number_or_word, report_value
    return {c: {k: number_or_word(report_value(v)) for k, v in f.items()} for c, f in figures.items()}


def drive_report_problems(cell: str, drives: dict, root: Path = ROOT) -> list[str]:
    """A CMOS-input cell's committed drive report (JSON against the fresh drives, the Markdown exactly
    the writer's text of the committed JSON)."""
    from .build import write_drive_report
    d = Path(root) / "cells" / cell
    path = d / f"{cell}_drive.json"
    if not path.is_file():
        return [f"{path.name}: missing"]
    committed = json.loads(path.read_text())
    problems = [f"{path.name} {p}" for p in table_problems("", committed, drives)]
    with tempfile.TemporaryDirectory() as tmp:
        written = write_drive_report(cell, committed, Path(tmp))
    problems += _text_problems(d / f"{cell}_drive.md", written[f"{cell}_drive.md"])
    return problems
