"""OpenSTA (`sta`) times a path through one of our cells, its Liberty read beside the kit's.

For one cell and corner, `run_sta` writes into a run folder
- bench.v: a small structural netlist of kit standard cells around the cell (instance `dut`):
  CML2CMOS_X1: input ports inp / inn -> INP / INN, Y -> D of a kit sg13g2_dfrbpq_1 clocked by clk;
  CMOS2CML_X1: a kit sg13g2_dfrbpq_1 (clk) -> Q -> sg13g2_buf_4 -> A, OUTP / OUTN -> output
  ports, VBN tied to the input port vbn;
- bench.sdc: the clock on clk, input/output delays, set_input_transition on every input port,
  set_load on every output port;
- bench.tcl: reads the kit's Liberty and ours, the netlist (read_verilog, link_design) and the
  SDC, then for every arc of the cell and each output edge
  `report_checks -unconstrained -through dut/<input> -rise_through|-fall_through dut/<output>
  -fields {slew cap input_pins} -digits 6`, each report after a marker line;
and runs `sta -no_init -exit bench.tcl` there.

The verdict is read from sta's text, never from its exit code (sta exits 0 after an error): any
"Warning"/"Error" line, a script that stops before its last marker (a failed command aborts it),
"No paths found.", an unconstrained path, or a path that does not pass the arc's two pins with
the asked output edge is a problem. From each path the points are kept; the arc through the cell
gives the slew OpenSTA computed at the cell's input pin, the load at its output pin and the arc's
incremental delay. `check_tables` compares that delay with exitswing.liberty.lookup of the same
arc of a reference Liberty (our committed file) at that slew and load.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from exitswing import kit
from exitswing.liberty import CAP_UNIT_F, TIME_UNIT_S, CellLiberty, lookup

INSTANCE = "dut"
DIGITS = 6                       # decimals sta prints (-digits)
CLOCK_PORT = "clk"
CLOCK_PERIOD_NS = 2.0            # the slack is not checked: long enough that every corner meets setup
IO_DELAY_NS = 0.2
KIT_PORT_TRANSITION_NS = 0.05    # clock, reset, data and bias ports (kit cells or the untimed VBN)
# CML2CMOS_X1's INP/INN ports: inside its index (10-120 ps, spec.toml [liberty]) and between two
# points (25, 50 ps), so that the check exercises the interpolation.
CML_PORT_TRANSITION_NS = 0.035
KIT_OUTPUT_LOAD_PF = 0.01        # the capture flop's Q port (not on a checked path)
CML_OUTPUT_LOAD_PF = 0.1         # OUTP/OUTN: the link's TX-end 100 fF (their tables have no load index)

# sta's units for the commands and the reports: those of exitswing/liberty.py, so that the numbers
# it prints go into lookup() as they are.
TIME_UNIT = {1e-9: "ns", 1e-12: "ps"}[TIME_UNIT_S]
CAP_UNIT = {1e-12: "pF", 1e-15: "fF"}[CAP_UNIT_F]

REPORT_MARK = "exitswing-sta-report"
DONE_MARK = "exitswing-sta-done"
OUTPUT_FILE = "sta_output.txt"   # what sta printed (stdout then stderr), kept in the run folder


class StaRunError(RuntimeError):
    """sta could not be started or the cell has no bench: not a verdict."""


@dataclass(frozen=True)
class Bench:
    """The netlist around one cell: ports, kit instances, and the arcs to report (output, input)."""
    cell: str
    inputs: dict[str, float]        # port -> set_input_transition, ns
    outputs: dict[str, float]       # port -> set_load, pF
    untimed_inputs: tuple[str, ...]  # ports with no input delay (analog)
    wires: tuple[str, ...]
    instances: tuple[str, ...]      # Verilog instance lines
    arcs: tuple[tuple[str, str], ...]


BENCHES = {
    "CML2CMOS_X1": Bench(
        "CML2CMOS_X1",
        inputs={"inp": CML_PORT_TRANSITION_NS, "inn": CML_PORT_TRANSITION_NS,
                CLOCK_PORT: KIT_PORT_TRANSITION_NS, "rst_n": KIT_PORT_TRANSITION_NS},
        outputs={"q": KIT_OUTPUT_LOAD_PF},
        untimed_inputs=(),
        wires=("y",),
        instances=(f"CML2CMOS_X1 {INSTANCE} (.INP(inp), .INN(inn), .Y(y));",
                   f"sg13g2_dfrbpq_1 u_capture (.CLK({CLOCK_PORT}), .D(y), .RESET_B(rst_n), .Q(q));"),
        arcs=(("Y", "INP"), ("Y", "INN"))),
    "CMOS2CML_X1": Bench(
        "CMOS2CML_X1",
        inputs={"d": KIT_PORT_TRANSITION_NS, CLOCK_PORT: KIT_PORT_TRANSITION_NS, "rst_n": KIT_PORT_TRANSITION_NS,
                "vbn": KIT_PORT_TRANSITION_NS},
        outputs={"outp": CML_OUTPUT_LOAD_PF, "outn": CML_OUTPUT_LOAD_PF},
        untimed_inputs=("vbn",),
        wires=("q", "a"),
        instances=(f"sg13g2_dfrbpq_1 u_launch (.CLK({CLOCK_PORT}), .D(d), .RESET_B(rst_n), .Q(q));",
                   "sg13g2_buf_4 u_drive (.A(q), .X(a));",
                   f"CMOS2CML_X1 {INSTANCE} (.A(a), .VBN(vbn), .OUTP(outp), .OUTN(outn));"),
        arcs=(("OUTP", "A"), ("OUTN", "A"))),
}

EDGES = ("rise", "fall")             # of the arc's output
_EDGE_MARK = {"^": "rise", "v": "fall"}


def bench(cell: str) -> Bench:
    if cell not in BENCHES:
        raise StaRunError(f"no OpenSTA bench for cell {cell!r}; benches: {sorted(BENCHES)}")
    return BENCHES[cell]


def _n(value: float) -> str:
    return f"{value:.7g}"


def verilog_text(b: Bench) -> str:
    ports = [*b.inputs, *b.outputs]
    out = [f"// OpenSTA bench around {b.cell}: written by exitswing/signoff/sta.py",
           f"module bench ({', '.join(ports)});",
           *(f"  input {p};" for p in b.inputs),
           *(f"  output {p};" for p in b.outputs),
           *(f"  wire {w};" for w in b.wires),
           *(f"  {line}" for line in b.instances),
           "endmodule"]
    return "\n".join(out) + "\n"


def sdc_text(b: Bench) -> str:
    delayed = [p for p in b.inputs if p != CLOCK_PORT and p not in b.untimed_inputs]
    out = [f"create_clock -name {CLOCK_PORT} -period {_n(CLOCK_PERIOD_NS)} [get_ports {CLOCK_PORT}]",
           f"set_input_delay {_n(IO_DELAY_NS)} -clock {CLOCK_PORT} [get_ports {{{' '.join(delayed)}}}]",
           f"set_output_delay {_n(IO_DELAY_NS)} -clock {CLOCK_PORT} [get_ports {{{' '.join(b.outputs)}}}]"]
    out += [f"set_input_transition {_n(t)} [get_ports {p}]" for p, t in b.inputs.items()]
    out += [f"set_load {_n(c)} [get_ports {p}]" for p, c in b.outputs.items()]
    return "\n".join(out) + "\n"


def report_key(pin: str, related_pin: str, edge: str) -> str:
    return f"{related_pin}->{pin}:{edge}"


def tcl_text(b: Bench, cell_lib: Path, kit_lib: Path) -> str:
    out = ["# OpenSTA script: written by exitswing/signoff/sta.py",
           f"read_liberty {{{kit_lib}}}",
           f"read_liberty {{{cell_lib}}}",
           f"set_cmd_units -time {TIME_UNIT} -capacitance {CAP_UNIT}",
           "read_verilog bench.v",
           "link_design bench",
           "read_sdc bench.sdc"]
    for pin, related in b.arcs:
        for edge in EDGES:
            out.append(f"puts \"{REPORT_MARK} {report_key(pin, related, edge)}\"")
            out.append(f"report_checks -unconstrained -through {INSTANCE}/{related} -{edge}_through {INSTANCE}/{pin} "
                       f"-fields {{slew cap input_pins}} -digits {DIGITS}")
    out.append(f"puts \"{DONE_MARK}\"")
    return "\n".join(out) + "\n"


# ---- what sta printed ------------------------------------------------------------------------------

@dataclass
class PathPoint:
    pin: str                 # instance/pin, or a port
    cell: str                # the cell, or in / out for a port
    edge: str                # rise / fall
    cap_pF: float | None
    slew_ns: float | None
    delay_ns: float | None   # incremental
    time_ns: float | None


@dataclass
class ArcPath:
    pin: str                 # our cell's output
    related_pin: str         # our cell's input
    edge: str                # the output's edge
    startpoint: str = ""
    endpoint: str = ""
    points: list[PathPoint] = field(default_factory=list)
    slack_ns: float | None = None
    problems: list[str] = field(default_factory=list)

    def point(self, pin: str) -> PathPoint | None:
        return next((p for p in self.points if p.pin == f"{INSTANCE}/{pin}"), None)

    @property
    def input_slew_ns(self) -> float:
        return self.point(self.related_pin).slew_ns

    @property
    def load_pF(self) -> float:
        return self.point(self.pin).cap_pF

    @property
    def delay_ns(self) -> float:
        return self.point(self.pin).delay_ns

    @property
    def table(self) -> str:
        return f"cell_{self.edge}"


@dataclass
class StaResult:
    cell: str
    corner: str
    run_dir: Path
    output: str
    paths: list[ArcPath]
    problems: list[str]       # of the whole run: warnings, errors, an unfinished script

    @property
    def ok(self) -> bool:
        return not self.problems and all(not p.problems for p in self.paths)

    def all_problems(self) -> list[str]:
        return self.problems + [f"{report_key(p.pin, p.related_pin, p.edge)}: {q}" for p in self.paths
                                for q in p.problems]

    def path(self, pin: str, related_pin: str, edge: str) -> ArcPath:
        return next(p for p in self.paths if (p.pin, p.related_pin, p.edge) == (pin, related_pin, edge))


_ISSUE = re.compile(r"^\s*(Warning|Error)\b.*$", re.M)
_NUMBER = re.compile(r"-?\d+\.\d+")
_POINT = re.compile(r"^([\^v])\s+(\S+)\s+\(([^)]*)\)$")
_COLUMNS = ("Cap", "Slew", "Delay", "Time")


def _columns(header: str) -> dict[int, str]:
    """End offset of each numeric column in the header line (sta right-aligns numbers to it)."""
    return {m.end(): m.group(0) for m in re.finditer(r"\b(?:%s)\b" % "|".join(_COLUMNS), header)}


def _point(line: str, ends: dict[int, str]) -> PathPoint | None:
    values, last = {}, 0
    for m in _NUMBER.finditer(line):
        if m.end() not in ends:
            break
        values[ends[m.end()]] = float(m.group(0))
        last = m.end()
    match = _POINT.match(line[last:].strip())
    if not match:
        return None
    return PathPoint(match.group(2), match.group(3), _EDGE_MARK[match.group(1)], values.get("Cap"),
                     values.get("Slew"), values.get("Delay"), values.get("Time"))


def parse_report(text: str, pin: str, related_pin: str, edge: str) -> ArcPath:
    """One report_checks section: the path's points up to the data arrival time, and what is wrong."""
    path = ArcPath(pin, related_pin, edge)
    if "No paths found." in text:
        path.problems.append("No paths found.")
        return path
    if "Path Group: unconstrained" in text or "(Path is unconstrained)" in text:
        path.problems.append("the path is unconstrained")
    for key in ("Startpoint", "Endpoint"):
        m = re.search(rf"^{key}: (.*)$", text, re.M)
        setattr(path, key.lower(), m.group(1).strip() if m else "")
    lines = text.splitlines()
    header = next((i for i, line in enumerate(lines) if "Description" in line and "Delay" in line), None)
    if header is None:
        path.problems.append("no path table in the report")
        return path
    ends = _columns(lines[header])
    for line in lines[header + 2:]:
        if "data arrival time" in line:
            break
        point = _point(line, ends)
        if point:
            path.points.append(point)
    m = re.search(r"^\s*(-?\d+\.\d+)\s+slack\b", text, re.M)
    path.slack_ns = float(m.group(1)) if m else None
    into, out_of = path.point(related_pin), path.point(pin)
    if into is None or out_of is None:
        path.problems.append(f"the path does not pass {INSTANCE}/{related_pin} and {INSTANCE}/{pin}")
    elif out_of.edge != edge:
        path.problems.append(f"{INSTANCE}/{pin} {out_of.edge}s, asked for {edge}")
    elif into.slew_ns is None or out_of.cap_pF is None or out_of.delay_ns is None:
        path.problems.append(f"no slew at {INSTANCE}/{related_pin} or no load/delay at {INSTANCE}/{pin}")
    return path


def read_output(text: str, b: Bench) -> tuple[list[ArcPath], list[str]]:
    """The paths of every report in sta's output, and the run's own problems."""
    problems = [m.group(0).strip() for m in _ISSUE.finditer(text)]
    if not re.search(rf"^{DONE_MARK}$", text, re.M):
        problems.append("the script stopped before its end (a command failed)")
    sections = {}
    parts = re.split(rf"^{REPORT_MARK} (\S+)$", text, flags=re.M)
    for key, body in zip(parts[1::2], parts[2::2]):
        sections[key] = body.split(DONE_MARK)[0]
    paths = []
    for pin, related in b.arcs:
        for edge in EDGES:
            key = report_key(pin, related, edge)
            if key in sections:
                paths.append(parse_report(sections[key], pin, related, edge))
            else:
                paths.append(ArcPath(pin, related, edge, problems=["not reported"]))
    return paths, problems


# ---- the run -----------------------------------------------------------------------------------

def write_run(cell: str, cell_lib: Path, kit_lib: Path, run_dir: Path) -> Path:
    """bench.v, bench.sdc and bench.tcl in run_dir; the script's path."""
    b = bench(cell)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "bench.v").write_text(verilog_text(b))
    (run_dir / "bench.sdc").write_text(sdc_text(b))
    script = run_dir / "bench.tcl"
    script.write_text(tcl_text(b, Path(cell_lib).resolve(), Path(kit_lib).resolve()))
    return script


def run_written(cell: str, corner: str, run_dir: Path) -> StaResult:
    """Run sta on the script write_run left in run_dir and read its output."""
    sta = shutil.which("sta")
    if sta is None:
        raise StaRunError("sta (OpenSTA) is not on PATH")
    run_dir = Path(run_dir)
    proc = subprocess.run([sta, "-no_init", "-exit", "bench.tcl"], cwd=run_dir, env=kit.tool_env(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = proc.stdout + proc.stderr
    (run_dir / OUTPUT_FILE).write_text(output)
    paths, problems = read_output(output, bench(cell))
    return StaResult(cell, corner, run_dir, output, paths, problems)


def run_sta(cell: str, corner: str, cell_lib: Path, kit_lib: Path, run_dir: Path) -> StaResult:
    """sta reads cell_lib beside kit_lib (the kit's standard-cell Liberty of the same corner) and
    reports every arc of the cell, rise and fall, in the cell's bench."""
    write_run(cell, cell_lib, kit_lib, run_dir)
    return run_written(cell, corner, run_dir)


# ---- OpenSTA's delay against our table -----------------------------------------------------------

# OpenSTA keeps table values and does its interpolation in single precision: a few roundings of
# float32's 2**-24 each, bounded here by 2**-20 of the value (~1e-6 relative, 0.2 ps in 0.2 ns).
FLOAT32_REL = 2.0 ** -20


@dataclass
class TableCheck:
    pin: str
    related_pin: str
    table: str               # cell_rise / cell_fall
    slew_ns: float
    load_pF: float | None
    reported_ns: float
    lookup_ns: float
    bound_ns: float          # the largest difference the printed digits allow
    problem: str = ""

    @property
    def ok(self) -> bool:
        return not self.problem


def _near(index: list[float], x: float, half: float) -> list[float]:
    """x +- half and every index point between: the corners of the piecewise-linear pieces."""
    return [x - half, x + half] + [v for v in index if x - half < v < x + half]


def rounding_bound(arc, table: str, slew_ns: float, load_pF: float | None, digits: int = DIGITS) -> float:
    """How far OpenSTA's printed delay may lie from lookup() at the printed slew and load: half a unit
    of the last printed digit on the delay, plus the most the table moves while slew and load each
    move by half a unit of their own last digit (a piecewise-bilinear table takes its extremes over a
    box at the corners of its pieces), plus the single-precision arithmetic."""
    half = 0.5 * 10.0 ** -digits
    centre = lookup(arc, table, slew_ns, load_pF)
    loads = _near(arc.index_2, load_pF, half) if arc.index_2 else [load_pF]
    moved = max(abs(lookup(arc, table, s, c) - centre) for s in _near(arc.index_1, slew_ns, half) for c in loads)
    return half + moved + abs(centre) * FLOAT32_REL


def check_path(path: ArcPath, reference: CellLiberty) -> TableCheck:
    """The path's delay through the cell against the reference Liberty's table at sta's slew and load."""
    arc = next((a for a in reference.arcs if (a.pin, a.related_pin) == (path.pin, path.related_pin)), None)
    if path.problems or arc is None:
        why = "; ".join(path.problems) or f"no arc {path.related_pin} -> {path.pin} in the reference"
        return TableCheck(path.pin, path.related_pin, path.table, float("nan"), None, float("nan"),
                          float("nan"), float("nan"), why)
    slew, load = path.input_slew_ns, path.load_pF if arc.index_2 else None
    expected = lookup(arc, path.table, slew, load)
    bound = rounding_bound(arc, path.table, slew, load)
    check = TableCheck(path.pin, path.related_pin, path.table, slew, load, path.delay_ns, expected, bound)
    outside = [f"{name} {value:g} outside the index {index[0]:g}..{index[-1]:g}"
               for name, value, index in (("slew", slew, arc.index_1), ("load", load, arc.index_2 or []))
               if index and not index[0] <= value <= index[-1]]
    if outside:
        check.problem = "extrapolated: " + ", ".join(outside)
    elif abs(path.delay_ns - expected) > bound:
        check.problem = (f"OpenSTA {path.delay_ns:.{DIGITS}f} ns, table {expected:.{DIGITS}f} ns "
                         f"(differ by {path.delay_ns - expected:+.2e}, bound {bound:.2e})")
    return check


def check_tables(result: StaResult, reference: CellLiberty) -> list[TableCheck]:
    """Every reported path of the run against the reference Liberty (our committed file)."""
    return [check_path(p, reference) for p in result.paths]
