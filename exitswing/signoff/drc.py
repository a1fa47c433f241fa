"""Run the kit's KLayout DRC (run_drc.py) and read its verdict from the result database.

run_drc.py exits 1 both for markers and for a crashed deck, so the exit code says nothing: the
verdict is the count of items per rule in the merged *_full.lyrdb, and a run counts only when every
deck it started logged its completion line.
"""
from __future__ import annotations

import re
import subprocess
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from exitswing import kit

# The brief of the project: at most 2 cores per worker. run_drc.py starts --mp deck processes and
# --density_thr sets KLayout's thread count in each of them.
CORES_PER_WORKER = 2

# Lines the kit's tools print; the run is complete only when all are found (kit 0.3.0).
MAIN_DECK_DONE = re.compile(r"KLayout DRC run for tables '[^']*' completed in")
MAXIMAL_DECK_DONE = "KLayout DRC run for maximum ruleSet completed"
RUNNER_DONE = "Total DRC Run time"  # run_drc.py after merging; absent when a deck crashed with mp=1
RUNNER_DECK_FAILED = "generated an exception"  # run_drc.py with mp>1 logs a crashed deck and goes on

RUNNER_OUTPUT = "run_drc.out.log"  # what run_drc.py printed, kept in the run folder
_RUNNER_LOG = re.compile(r"drc_run_\d{4}(_\d\d){5}\.log")  # run_drc.py's own timestamped log


class DrcRunError(RuntimeError):
    """The DRC run did not complete (no result database, a deck crashed): not a verdict."""


@dataclass
class DrcMarker:
    rule: str
    cell: str
    bbox_um: tuple[float, float, float, float]  # x0, y0, x1, y1 in the cell's coordinates


@dataclass
class DrcResult:
    violations: dict[str, int]  # rule name (as the deck's output()) -> marker count; fired rules only
    run_dir: Path
    seconds: float
    report: Path
    markers: list[DrcMarker] = field(default_factory=list)
    completed: bool = True

    @property
    def total(self) -> int:
        return sum(self.violations.values())

    @property
    def clean(self) -> bool:
        return self.completed and self.total == 0

    def summary(self) -> str:
        verdict = "clean" if self.clean else f"{self.total} markers"
        rules = ", ".join(f"{rule}: {count}" for rule, count in sorted(self.violations.items()))
        text = f"DRC {verdict} in {self.seconds:.1f} s ({self.run_dir})"
        return text + (f"\n  {rules}" if rules else "")


_NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


_GEOMETRY_KINDS = {"box", "polygon", "edge", "edge-pair", "path"}


def _value_bbox(value_text: str) -> tuple[float, float, float, float] | None:
    """Bounding box of a geometric marker value ('edge-pair: (0,0;0,2)|(..)'); None for text, numbers."""
    kind, _, geometry = value_text.partition(":")
    if kind.strip() not in _GEOMETRY_KINDS:
        return None
    numbers = [float(n) for n in _NUMBER.findall(geometry)]
    xs, ys = numbers[0::2], numbers[1::2]
    if not xs or len(xs) != len(ys):
        raise DrcRunError(f"cannot read marker geometry {value_text!r}")
    return min(xs), min(ys), max(xs), max(ys)


def read_lyrdb(report: Path) -> tuple[dict[str, int], list[DrcMarker]]:
    """Items per rule and their markers from a KLayout report database."""
    root = ET.parse(report).getroot()
    items = root.find("items")
    if items is None:
        raise DrcRunError(f"{report} has no <items> section")
    violations: dict[str, int] = {}
    markers: list[DrcMarker] = []
    for item in items.findall("item"):
        # category names with dots are quoted: 'M1.b'
        rule = (item.findtext("category") or "").strip().strip("'")
        violations[rule] = violations.get(rule, 0) + 1
        cell = (item.findtext("cell") or "").strip()
        for value in item.iter("value"):
            bbox_um = _value_bbox(value.text or "")
            if bbox_um is not None:
                markers.append(DrcMarker(rule, cell, bbox_um))
    return violations, markers


def check_completed(run_dir: Path, runner_output: str, mp: int) -> Path:
    """The merged report, after checking that every deck ran to its end."""
    if RUNNER_DONE not in runner_output:
        raise DrcRunError(f"run_drc.py did not finish; see {run_dir / RUNNER_OUTPUT}")
    if RUNNER_DECK_FAILED in runner_output:
        raise DrcRunError(f"a DRC deck crashed; see {run_dir / RUNNER_OUTPUT}")
    deck_logs = [p for p in run_dir.glob("*.log")
                 if p.name != RUNNER_OUTPUT and not _RUNNER_LOG.fullmatch(p.name)]
    maximal = [p for p in deck_logs if p.name.endswith("_sg13g2_maximal.log")]
    tables = [p for p in deck_logs if p not in maximal]
    if not maximal or not tables:
        raise DrcRunError(f"expected the table deck(s) and the maximal deck logs in {run_dir}")
    if mp == 1 and not any(p.name.endswith("_main.log") for p in tables):
        raise DrcRunError(f"no main deck log in {run_dir}")
    for log in maximal:
        if MAXIMAL_DECK_DONE not in log.read_text(errors="replace"):
            raise DrcRunError(f"{log.name} has no completion line")
    for log in tables:
        if not MAIN_DECK_DONE.search(log.read_text(errors="replace")):
            raise DrcRunError(f"{log.name} has no completion line")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise DrcRunError(f"expected one *_full.lyrdb in {run_dir}, found {[p.name for p in reports]}")
    return reports[0]


def run_drc(gds: Path, topcell: str, run_dir: Path, mp: int = 1) -> DrcResult:
    """Run the kit's full DRC (all decks but density) on one top cell; run_dir must be new or empty."""
    run_drc_py = kit.drc_dir() / "run_drc.py"  # raises NoKitError first
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise FileNotFoundError(gds)
    if mp < 1 or mp > CORES_PER_WORKER:
        raise ValueError(f"mp must be 1..{CORES_PER_WORKER} (cores per worker)")
    # one folder per call: an old report left in it could be read as this run's verdict
    if run_dir.exists() and any(run_dir.iterdir()):
        raise DrcRunError(f"run_dir {run_dir} is not empty")
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [
        kit.klayout_python(), str(run_drc_py),
        f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
        "--no_density",  # a lone cell fails density by construction; the merged block checks it
        f"--mp={mp}", f"--density_thr={max(1, CORES_PER_WORKER // mp)}",
    ]
    start = time.monotonic()
    completed = subprocess.run(command, env=kit.tool_env(), cwd=run_dir, capture_output=True, text=True)
    seconds = time.monotonic() - start
    runner_output = completed.stdout + completed.stderr
    (run_dir / RUNNER_OUTPUT).write_text(runner_output)
    report = check_completed(run_dir, runner_output, mp)
    violations, markers = read_lyrdb(report)
    return DrcResult(violations, run_dir, seconds, report, markers)
