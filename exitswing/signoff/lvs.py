"""Run the kit's KLayout LVS (run_lvs.py) and read its verdict from the log and the .lvsdb.

run_lvs.py exits 0 when the netlists do not match, so the exit code says nothing: a match needs the
deck's "Netlists match" line in its log AND a .lvsdb where every circuit pair is Match, no net,
device, pin or subcircuit pair is a mismatch and no error message is logged. The deck's strict port
check (flag_missing_ports) leaves every pair at Match and only adds an error message
(`M(E B('Port mismatch ...'))`) to the circuit's log, which KLayout's Python API does not expose
(0.30): those messages are read from the file's text.
"""
from __future__ import annotations

import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from exitswing import kit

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

    def summary(self) -> str:
        verdict = "match" if self.match else "MISMATCH"
        text = f"LVS {verdict} in {self.seconds:.1f} s ({self.run_dir}); log says match: {self.log_says_match}"
        circuits = ", ".join(f"{name}: {status}" for name, status in sorted(self.circuit_status.items()))
        lines = [text, f"  circuits: {circuits or 'none'}"] + [f"  {m}" for m in self.mismatches[:20]]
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


def run_lvs(gds: Path, topcell: str, schematic: Path, run_dir: Path) -> LvsResult:
    """Compare one top cell with a hand-written schematic; run_dir must be new or empty."""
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
