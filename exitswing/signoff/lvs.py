"""Run the kit's KLayout LVS (run_lvs.py) and read its verdict from the log and the .lvsdb.

run_lvs.py exits 0 when the netlists do not match, so the exit code says nothing: a match needs the
deck's "Netlists match" line in its log AND a .lvsdb where every circuit pair is Match, no net,
device, pin or subcircuit pair is a mismatch and no error message is logged. The deck's strict port
check (flag_missing_ports) leaves every pair at Match and only adds an error message
(`M(E B('Port mismatch ...'))`) to the circuit's log, which KLayout's Python API does not expose
(0.30): those messages are read from the file's text.

A cell's own LVS pairs the top cell's pins by name, so the order of the ports on the schematic's
.SUBCKT line, which the block-level netlist and the Verilog view take, is never compared. For a
library cell (cells/<NAME>) run_lvs therefore also runs the kit's LVS on the cell instantiated by
position in its declared pin order (exitswing.placement.positional_wrapper): both must match.
"""
from __future__ import annotations

import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from exitswing import kit
from exitswing.cellinfo import cell_names, declared_ports
from exitswing.placement import positional_wrapper

# Lines the kit's deck sg13g2.lvs logs (kit 0.3.0).
LOG_MATCH = "INFO : Congratulations! Netlists match."
LOG_MISMATCH = "ERROR : Netlists don't match"

# error messages in a .lvsdb, short form M(E B('text')) or long form message(error description('text'))
_ERROR_MESSAGE = re.compile(r"\b(?:M|message)\(\s*(?:E|error)\b(.*)$", re.M)


class LvsRunError(RuntimeError):
    """The LVS run did not complete (no log or no .lvsdb): not a verdict."""


@dataclass
class LvsResult:
    match: bool
    run_dir: Path
    seconds: float
    log_says_match: bool
    circuit_status: dict[str, str]  # layout circuit name -> cross-reference status
    mismatches: list[str] = field(default_factory=list)  # what the .lvsdb reports as not matching
    extracted_netlist: Path | None = None
    report: Path | None = None
    # a library cell's LVS by position; None when not run (not a library cell, or a mismatch by name)
    by_position: "LvsResult | None" = None

    def summary(self) -> str:
        verdict = "match" if self.match else "MISMATCH"
        text = f"LVS {verdict} in {self.seconds:.1f} s ({self.run_dir}); log says match: {self.log_says_match}"
        circuits = ", ".join(f"{name}: {status}" for name, status in sorted(self.circuit_status.items()))
        lines = [text, f"  circuits: {circuits or 'none'}"] + [f"  {m}" for m in self.mismatches[:20]]
        if self.by_position is not None:
            lines.insert(1, f"  by position: {'match' if self.by_position.match else 'MISMATCH'} "
                            f"({self.by_position.run_dir})")
        return "\n".join(lines)


def _name(obj) -> str:
    if obj is None:
        return "-"
    # devices and nets without a name have an expanded one ($1)
    return obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name


def read_lvsdb(report: Path, topcell: str) -> tuple[dict[str, str], list[str]]:
    """Circuit statuses and the list of non-matching entries from a KLayout .lvsdb."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(report))
    xref = lvs.xref()
    circuit_status: dict[str, str] = {}
    mismatches: list[str] = []
    for pair in xref.each_circuit_pair():
        layout_name = _name(pair.first())
        circuit_status[layout_name if pair.first() else f"(schematic) {_name(pair.second())}"] = str(pair.status())
        if pair.status() != kdb.NetlistCrossReference.Match:
            mismatches.append(f"circuit {layout_name} / {_name(pair.second())}: {pair.status()}")
        for kind, each in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                           ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for item in each(pair):
                # strict: a device whose parameters differ is only MatchWithWarning
                if item.status() != kdb.NetlistCrossReference.Match:
                    mismatches.append(f"{kind} {_name(item.first())} / {_name(item.second())} "
                                      f"in {layout_name}: {item.status()}")
    report_text = Path(report).read_text(errors="replace")
    mismatches += [f"error: {text.strip()}" for text in _ERROR_MESSAGE.findall(report_text)]
    # the top cell itself must be compared (the schematic .SUBCKT carries its name)
    top_pairs = [p for p in xref.each_circuit_pair() if p.first() and p.second() and p.first().name == topcell]
    if not top_pairs:
        mismatches.append(f"top cell {topcell} has no schematic counterpart")
    return circuit_status, mismatches


# where run_lvs puts a library cell's LVS by position, under its run_dir
BY_POSITION_DIR = "by_position"
# how its entries in LvsResult.mismatches begin
BY_POSITION = "positional check"


def run_lvs(gds: Path, topcell: str, schematic: Path, run_dir: Path) -> LvsResult:
    """Compare one top cell with a hand-written schematic; run_dir must be new or empty. For a
    library cell that matches by name, also the kit's LVS of the cell instantiated by position
    (lvs_by_position, in run_dir/by_position): the verdict is a match only when both match. A
    mismatch by name is the verdict already, and the second run is left out."""
    result = kit_lvs(gds, topcell, schematic, run_dir)
    if not result.match or topcell not in cell_names():
        return result
    positional = lvs_by_position(gds, topcell, schematic, result.run_dir / BY_POSITION_DIR)
    result.by_position = positional
    result.seconds += positional.seconds
    result.mismatches += [f"{BY_POSITION}: {m}" for m in positional.mismatches]
    if not positional.match and not positional.mismatches:     # the log alone said so
        result.mismatches.append(f"{BY_POSITION}: the log of {positional.run_dir} says the netlists do not match")
    result.match = positional.match
    return result


def lvs_by_position(gds: Path, cell: str, schematic: Path, folder: Path) -> LvsResult:
    """The kit's LVS of the library cell instantiated by position in its declared pin order, against
    the schematic's block-level netlist (exitswing.placement.positional_wrapper), in folder (new or empty).
    A schematic that cannot be instantiated so (no .SUBCKT of the cell, other ports than declared)
    is a mismatch; a cell without declared pins is an LvsRunError."""
    folder = Path(folder)
    try:
        declared_ports(cell)
    except (OSError, ValueError) as exc:
        raise LvsRunError(f"no positional check of {cell}: {exc}") from exc
    if folder.exists() and any(folder.iterdir()):
        raise LvsRunError(f"run_dir {folder} is not empty")
    try:
        wrapper_gds, top, wrapper_sch = positional_wrapper(gds, cell, schematic, folder / "input")
    except ValueError as exc:
        return LvsResult(False, folder, 0.0, False, {}, [f"no instance by position: {exc}"])
    return kit_lvs(wrapper_gds, top, wrapper_sch, folder / "lvs")


def kit_lvs(gds: Path, topcell: str, schematic: Path, run_dir: Path) -> LvsResult:
    """The kit's run_lvs.py on one top cell against a schematic, read from its log and .lvsdb;
    run_dir must be new or empty."""
    run_lvs_py = kit.lvs_dir() / "run_lvs.py"  # raises NoKitError first
    gds, schematic, run_dir = Path(gds).resolve(), Path(schematic).resolve(), Path(run_dir).resolve()
    for path in (gds, schematic):
        if not path.is_file():
            raise FileNotFoundError(path)
    # one folder per call: an old log or .lvsdb left in it could be read as this run's verdict
    if run_dir.exists() and any(run_dir.iterdir()):
        raise LvsRunError(f"run_dir {run_dir} is not empty")
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [
        kit.klayout_python(), str(run_lvs_py),
        f"--layout={gds}", f"--netlist={schematic}", f"--topcell={topcell}", f"--run_dir={run_dir}",
        "--run_mode=deep",  # flat mode merges the labels of sub-cells
    ]
    start = time.monotonic()
    completed = subprocess.run(command, env=kit.tool_env(), cwd=run_dir, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (run_dir / "run_lvs.out.log").write_text(completed.stdout + completed.stderr)

    # run_lvs.py names its outputs after the layout file up to the first dot
    stem = gds.name.split(".")[0]
    deck_log, report, netlist = (run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb",
                                 run_dir / f"{stem}_extracted.cir")
    if not deck_log.is_file() or not report.is_file():
        raise LvsRunError(f"LVS produced no {deck_log.name} / {report.name}; see {run_dir}/run_lvs.out.log")
    log_text = deck_log.read_text(errors="replace")
    if LOG_MATCH not in log_text and LOG_MISMATCH not in log_text:
        raise LvsRunError(f"{deck_log} has neither verdict line; the comparison did not finish")
    log_says_match = LOG_MATCH in log_text and LOG_MISMATCH not in log_text
    circuit_status, mismatches = read_lvsdb(report, topcell)
    match = log_says_match and not mismatches
    return LvsResult(match, run_dir, seconds, log_says_match, circuit_status, mismatches,
                     netlist if netlist.is_file() else None, report)
