"""Verilog views: a behavioural model of each cell with a specify block, the delays from its Liberty.

`write_verilog(lib, point, path)` writes cells/<CELL>/<CELL>.v from a CellLiberty (exitswing/liberty.py):
- the ports: the Liberty's signal pins in its (the schematic's) order; VDD and VSS follow as inout
  only under `ifdef USE_POWER_PINS`. Without the define the module has the kit's standard-cell form
  (sg13g2_stdcell.v and the sg13g2_sram models declare no power pins, and the flow's netlists
  instantiate cells without them); with it, the power pins as the kit's sg13g2_io models declare
  theirs (plain inout, no logic on them);
- the behaviour, from the Liberty's arcs (not from the cell's name): an output with one arc is a
  `buf` of its input (positive_unate) or a `not` (negative_unate); an output with two arcs, one
  positive_unate from P and one negative_unate from N, is a differential receiver: it follows P
  while P and N are opposite levels, and is X when they are equal or either is X or Z (equal
  legs are no CML level). A Liberty `function` must agree with the arc's sense. An input with no
  arc (CMOS2CML_X1's VBN, the tail's analog bias) is declared and affects nothing;
- the specify block: one path per arc, `(IN +=> OUT)` for positive_unate and `(IN -=> OUT)` for
  negative_unate, = (rise, fall): the arc's cell_rise and cell_fall at spec.toml [liberty]
  verilog_point (transition_index into index_1, load_index into index_2; a one-dimensional table
  takes only transition_index), in ns under `timescale 1ns/1ps.

The delays are written with the Liberty's own DIGITS (6) significant digits, so the text equals the
Liberty's value and `check_delays` compares them exactly (a float read back from each text).
Simulation rounds them to the timescale's 1 ps precision (Icarus: half away from zero), and the
path delays act only when the simulator runs specify blocks (`iverilog -gspecify`). When both legs
of a differential pair switch at once, both paths are active and the simulator takes the shorter.

`specify_delays(path)` reads the paths back from a .v file by a parser of its own;
`python3 -m exitswing.verilog` writes cells/<CELL>/<CELL>.v for every cell with a typical Liberty.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from exitswing import CELLS_DIR
from exitswing.liberty import DIGITS, CellLiberty, lib_path, read_liberty
from exitswing.sim.spec import load_spec

CORNER = "typical"                 # the Liberty whose delays the model carries
TIMESCALE = "1ns/1ps"              # delays in ns (the Liberty's time_unit), simulated to 1 ps
POWER_PINS = ("VDD", "VSS")        # the pg_pins exitswing/liberty.py writes for every cell
POWER_DEFINE = "USE_POWER_PINS"
SENSE_ARROW = {"positive_unate": "+=>", "negative_unate": "-=>"}


class VerilogError(ValueError):
    pass


def delay_text(delay_ns: float) -> str:
    """A delay as the model writes it: DIGITS significant digits, ns."""
    return f"{delay_ns:.{DIGITS}g}"


def liberty_delays(lib: CellLiberty, point: dict) -> dict[tuple[str, str], dict]:
    """Each arc's (related pin, pin) -> sense and the cell_rise/cell_fall at point, in ns, as written
    (rounded to DIGITS significant digits)."""
    ti, li = point["transition_index"], point["load_index"]
    out = {}
    for arc in lib.arcs:
        j = 0 if arc.index_2 is None else li
        delays = {}
        for edge in ("rise", "fall"):
            value = arc.tables[f"cell_{edge}"][ti][j]
            if value < 0:
                raise VerilogError(f"{lib.library}: {arc.related_pin} -> {arc.pin} cell_{edge} {value} ns < 0: "
                                   "no Verilog path delay")
            delays[f"{edge}_ns"] = float(delay_text(value))
        out[(arc.related_pin, arc.pin)] = {"sense": arc.timing_sense, **delays}
    return out


def _function_of(arc) -> str:
    return arc.related_pin if arc.timing_sense == "positive_unate" else f"!{arc.related_pin}"


def _behaviour(lib: CellLiberty, output: str) -> list[str]:
    """The lines that drive one output, from the Liberty's arcs into it."""
    arcs = [a for a in lib.arcs if a.pin == output]
    senses = sorted(a.timing_sense for a in arcs)
    for arc in arcs:
        if arc.timing_sense not in SENSE_ARROW:
            raise VerilogError(f"{lib.cell}: {arc.related_pin} -> {output} is {arc.timing_sense}: no model for it")
    function = lib.pin(output).function
    if len(arcs) == 1:
        arc = arcs[0]
        if function is not None and function.replace(" ", "") != _function_of(arc):
            raise VerilogError(f"{lib.cell}: {output} has function {function!r} but a {arc.timing_sense} arc "
                               f"from {arc.related_pin}")
        gate = "buf" if arc.timing_sense == "positive_unate" else "not"
        return [f"  {gate} ({output}, {arc.related_pin});"]
    if senses == ["negative_unate", "positive_unate"]:
        p = next(a.related_pin for a in arcs if a.timing_sense == "positive_unate")
        n = next(a.related_pin for a in arcs if a.timing_sense == "negative_unate")
        if function is not None:
            raise VerilogError(f"{lib.cell}: {output} of a differential pair has function {function!r}: "
                               "its level when the legs are equal is no Boolean function")
        return [f"  // {output} follows {p} while {p} and {n} are opposite levels; equal legs (or an X or Z",
                "  // leg) are no valid CML level, so X.",
                f"  assign {output} = ({p} === 1'b1 && {n} === 1'b0) ? 1'b1 :",
                f"      ({p} === 1'b0 && {n} === 1'b1) ? 1'b0 : 1'bx;"]
    raise VerilogError(f"{lib.cell}: {output} has arcs {[(a.related_pin, a.timing_sense) for a in arcs]}: "
                       "no model for them")


def write_verilog(lib: CellLiberty, point: dict, path: Path) -> Path:
    """The behavioural model of lib's cell with the specify delays at point, written to path."""
    delays = liberty_delays(lib, point)
    inputs = [p.name for p in lib.pins if p.direction == "input"]
    outputs = [p.name for p in lib.pins if p.direction == "output"]
    if len(inputs) + len(outputs) != len(lib.pins):
        raise VerilogError(f"{lib.cell}: pins other than input/output: {[p.direction for p in lib.pins]}")
    timed = {a.related_pin for a in lib.arcs}
    ti, li = point["transition_index"], point["load_index"]
    out = []
    w = out.append
    w(f"// {lib.cell}: Exit-Swing behavioural model, written by exitswing/verilog.py from {lib.library}.lib.")
    w("// Path delays (rise, fall) in ns: cell_rise and cell_fall of each Liberty arc at [liberty]")
    w(f"// verilog_point, transition index {ti}, load index {li} (a one-dimensional table: transition only);")
    w(f"// written to {DIGITS} significant digits as the Liberty. Simulate with specify on (iverilog -gspecify).")
    w(f"// Power pins VDD, VSS only with `define {POWER_DEFINE} (the kit's standard cells have none).")
    w(f"`timescale {TIMESCALE}")
    w("`celldefine")
    w(f"module {lib.cell} ({', '.join(inputs + outputs)}")
    w(f"`ifdef {POWER_DEFINE}")
    w(f"    , {', '.join(POWER_PINS)}")
    w("`endif")
    w(");")
    for name in inputs:
        note = "" if name in timed else "  // no arc in the Liberty: an analog input (bias); it affects no output here"
        w(f"  input {name};{note}")
    for name in outputs:
        w(f"  output {name};")
    w(f"`ifdef {POWER_DEFINE}")
    for name in POWER_PINS:
        w(f"  inout {name};")
    w("`endif")
    w("")
    for name in outputs:
        out.extend(_behaviour(lib, name))
    w("")
    w("  specify")
    for arc in lib.arcs:
        d = delays[(arc.related_pin, arc.pin)]
        j = f", load {arc.index_2[li]:g} pF" if arc.index_2 is not None else ""
        w(f"    // {arc.timing_sense}, input transition {arc.index_1[ti]:g} ns{j}")
        w(f"    ({arc.related_pin} {SENSE_ARROW[arc.timing_sense]} {arc.pin}) = "
          f"({delay_text(d['rise_ns'])}, {delay_text(d['fall_ns'])});")
    out += ["  endspecify", "endmodule", "`endcelldefine"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


# ---- reading a model back -----------------------------------------------------------------------

_COMMENTS = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_SPECIFY = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.S)
_NUMBER = r"[0-9]+(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?"
_PATH = re.compile(rf"\(\s*(\w+)\s*([+-]?)=>\s*(\w+)\s*\)\s*=\s*\(\s*({_NUMBER})\s*,\s*({_NUMBER})\s*\)")
_ARROW_SENSE = {"+": "positive_unate", "-": "negative_unate", "": "unknown"}


def specify_delays(path: Path) -> dict[tuple[str, str], dict]:
    """The simple paths of a .v file's specify block: (input, output) -> sense and (rise, fall) in ns.
    Anything else in the block (another path form, a timing check) is refused, not skipped."""
    text = _COMMENTS.sub("", Path(path).read_text())
    blocks = _SPECIFY.findall(text)
    if len(blocks) != 1:
        raise VerilogError(f"{path}: {len(blocks)} specify blocks, expected one")
    out = {}
    for statement in (s.strip() for s in blocks[0].split(";")):
        if not statement:
            continue
        m = _PATH.fullmatch(statement)
        if not m:
            raise VerilogError(f"{path}: cannot read specify statement {statement!r}")
        key = (m.group(1), m.group(3))
        if key in out:
            raise VerilogError(f"{path}: path {key[0]} => {key[1]} twice")
        out[key] = {"sense": _ARROW_SENSE[m.group(2)], "rise_ns": float(m.group(4)), "fall_ns": float(m.group(5))}
    return out


def check_delays(path: Path, lib: CellLiberty, point: dict) -> list[str]:
    """Every difference between a model's specify paths and the Liberty at point (empty: equal). Exact:
    both sides are the numbers as written, DIGITS significant digits."""
    found, want = specify_delays(path), liberty_delays(lib, point)
    problems = [f"{i} => {o}: in the model, not in {lib.library}" for i, o in sorted(set(found) - set(want))]
    problems += [f"{i} => {o}: in {lib.library}, not in the model" for i, o in sorted(set(want) - set(found))]
    for key in sorted(set(found) & set(want)):
        for item in ("sense", "rise_ns", "fall_ns"):
            if found[key][item] != want[key][item]:
                problems.append(f"{key[0]} => {key[1]} {item}: model {found[key][item]}, {lib.library} {want[key][item]}")
    return problems


# ---- the views of the repository ----------------------------------------------------------------

def model_path(cells_dir: Path, cell: str) -> Path:
    return Path(cells_dir) / cell / f"{cell}.v"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write cells/<CELL>/<CELL>.v from each cell's typical Liberty.")
    parser.add_argument("--cells-dir", type=Path, default=CELLS_DIR,
                        help="the cells folder: <CELL>/<CELL>__typical.lib in, <CELL>/<CELL>.v out")
    args = parser.parse_args(argv)
    spec = load_spec()
    if CORNER not in spec.corners:
        raise VerilogError(f"spec.toml has no corner {CORNER!r}: the model's delays come from that Liberty")
    written = 0
    for folder in sorted(p for p in args.cells_dir.iterdir() if p.is_dir()):
        source = lib_path(args.cells_dir, folder.name, CORNER)
        if not source.is_file():
            print(f"{folder.name}: no {source.name}, no model")
            continue
        target = write_verilog(read_liberty(source), spec.liberty.verilog_point, model_path(args.cells_dir, folder.name))
        print(f"{folder.name}: {target}")
        written += 1
    return 0 if written else 1


if __name__ == "__main__":
    sys.exit(main())
