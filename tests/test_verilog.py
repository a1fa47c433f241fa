"""The Verilog views (exitswing/verilog.py): each committed model is the regeneration of its typical
Liberty, its specify delays equal that Liberty at [liberty] verilog_point exactly at the written
precision (and a delay 1 %, or one unit of the last written digit, off is caught), and it compiles
in Icarus Verilog with specify on and passes a test bench of its function and path delays (a copy
with the sense swapped, or every delay 1 ps off, fails that bench)."""
from __future__ import annotations

import re
import subprocess
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from exitswing import CELLS_DIR
from exitswing.build import schematic
from exitswing.liberty import DIGITS, lib_path, lookup, read_liberty
from exitswing.library import cell_built, load_library
from exitswing.signoff.pex import subckt_ports
from exitswing.sim.spec import load_spec
from exitswing.verilog import (CORNER, POWER_DEFINE, POWER_PINS, VerilogError, check_delays, model_path,
                               specify_delays, write_verilog)

LIBRARY = load_library()
CELLS = [c.name for c in LIBRARY.cells if cell_built(LIBRARY, c.name)]
POINT = load_spec().liberty.verilog_point
IVERILOG = ["iverilog", "-g2012", "-gspecify"]   # -gspecify: Icarus ignores path delays without it
STEP_PS = 5000                                    # each bench step: longer than any delay (checked)

# The function each cell must have, stated here from the mission, not from the writer: each step sets
# some inputs, then every output's value STEP_PS later; a timed output names the arcs (input, output,
# the output's edge) whose delay it arrives after (the shortest when both legs of a pair switch, as a
# simulator takes it), "same" means no change at all, None a check of the value only.
BENCH_STEPS = {
    "CML2CMOS_X1": [
        ("init", {"INP": "0", "INN": "1"}, {"Y": ("0", None)}),
        ("rise", {"INP": "1", "INN": "0"}, {"Y": ("1", [("INP", "Y", "rise"), ("INN", "Y", "rise")])}),
        ("fall", {"INP": "0", "INN": "1"}, {"Y": ("0", [("INP", "Y", "fall"), ("INN", "Y", "fall")])}),
        ("equal_high", {"INP": "1"}, {"Y": ("x", None)}),
        ("apart_low", {"INP": "0"}, {"Y": ("0", None)}),
        ("equal_low", {"INN": "0"}, {"Y": ("x", None)}),
        ("apart_high", {"INP": "1"}, {"Y": ("1", None)}),
        ("inp_z", {"INP": "z"}, {"Y": ("x", None)}),
        ("inp_back", {"INP": "1"}, {"Y": ("1", None)}),
        ("inn_x", {"INN": "x"}, {"Y": ("x", None)}),
    ],
    "CMOS2CML_X1": [
        ("init", {"A": "0", "VBN": "0"}, {"OUTP": ("0", None), "OUTN": ("1", None)}),
        ("rise", {"A": "1"}, {"OUTP": ("1", [("A", "OUTP", "rise")]), "OUTN": ("0", [("A", "OUTN", "fall")])}),
        ("vbn_high", {"VBN": "1"}, {"OUTP": ("1", "same"), "OUTN": ("0", "same")}),
        ("fall", {"A": "0"}, {"OUTP": ("0", [("A", "OUTP", "fall")]), "OUTN": ("1", [("A", "OUTN", "rise")])}),
        ("vbn_x", {"VBN": "x"}, {"OUTP": ("0", "same"), "OUTN": ("1", "same")}),
        ("a_z", {"A": "z"}, {"OUTP": ("x", None), "OUTN": ("x", None)}),
    ],
}


def typical(cell: str):
    return read_liberty(lib_path(CELLS_DIR, cell, CORNER))


def written(value_ns: float) -> float:
    return float(f"{value_ns:.{DIGITS}g}")


def liberty_at_point(cell: str) -> dict:
    """Each arc's sense and delays at verilog_point, taken by the reader's own interpolation at the
    index point (another route than the writer's indexing)."""
    out = {}
    ti, li = POINT["transition_index"], POINT["load_index"]
    for arc in typical(cell).arcs:
        load = arc.index_2[li] if arc.index_2 is not None else None
        out[(arc.related_pin, arc.pin)] = {
            "sense": arc.timing_sense,
            **{f"{e}_ns": written(lookup(arc, f"cell_{e}", arc.index_1[ti], load)) for e in ("rise", "fall")}}
    return out


def test_every_built_cell_needs_a_model():
    """The gates below run per built cell: none would run on an empty list."""
    assert set(CELLS) >= {"CMOS2CML_X1", "CML2CMOS_X1"}
    assert set(BENCH_STEPS) == set(CELLS), "every built cell needs its bench steps here"


# ---- (a) the committed model is the regeneration of the committed Liberty ------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_committed_model_equals_regeneration(cell, tmp_path):
    fresh = write_verilog(typical(cell), POINT, tmp_path / f"{cell}.v")
    assert model_path(CELLS_DIR, cell).read_text() == fresh.read_text(), \
        f"cells/{cell}/{cell}.v is stale: run python3 -m exitswing.verilog"


# ---- (b) the specify delays are the Liberty's, exactly as written --------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_specify_delays_equal_typical_liberty(cell):
    model = model_path(CELLS_DIR, cell)
    assert check_delays(model, typical(cell), POINT) == []
    assert specify_delays(model) == liberty_at_point(cell)


# ---- (c) damaged copies: a delay 1 % off, one last digit off, a sense swapped ---------------------

_PATH_LINE = re.compile(r"\((\w+) ([+-])=> (\w+)\) = \(([^,]+), ([^)]+)\);")


def damaged_copy(model: Path, out: Path, inp: str, outp: str, edge: str | None = None, factor: float = 1.0,
                 add_ns: float = 0.0, swap_sense: bool = False) -> Path:
    """A copy of model with one path's delay (edge) scaled and shifted, or its sense swapped."""
    def edit(m: re.Match) -> str:
        if (m.group(1), m.group(3)) != (inp, outp):
            return m.group(0)
        sign = {"+": "-", "-": "+"}[m.group(2)] if swap_sense else m.group(2)
        rise, fall = m.group(4), m.group(5)
        if edge == "rise":
            rise = f"{float(rise) * factor + add_ns:.{DIGITS}g}"
        elif edge == "fall":
            fall = f"{float(fall) * factor + add_ns:.{DIGITS}g}"
        return f"({m.group(1)} {sign}=> {m.group(3)}) = ({rise}, {fall});"

    text = model.read_text()
    damaged, n = _PATH_LINE.subn(edit, text)
    assert n >= 1 and damaged != text, f"{model}: no path {inp} => {outp} to damage"
    out.write_text(damaged)
    return out


def last_digit_ns(value_ns: float) -> float:
    """One unit of the last written significant digit of value_ns."""
    return float(Decimal(1).scaleb(Decimal(f"{value_ns:.{DIGITS - 1}e}").adjusted() - DIGITS + 1))


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_delay_changed_by_1_percent_is_caught(cell, tmp_path):
    model, lib = model_path(CELLS_DIR, cell), typical(cell)
    paths = sorted(specify_delays(model))
    first, last = paths[0], paths[-1]
    value = specify_delays(model)[first]["rise_ns"]
    copies = {
        "plus_1pct": (damaged_copy(model, tmp_path / "plus.v", *first, "rise", factor=1.01), first, "rise_ns"),
        "minus_1pct": (damaged_copy(model, tmp_path / "minus.v", *last, "fall", factor=0.99), last, "fall_ns"),
        "last_digit": (damaged_copy(model, tmp_path / "digit.v", *first, "rise", add_ns=last_digit_ns(value)),
                       first, "rise_ns"),
        "sense": (damaged_copy(model, tmp_path / "sense.v", *last, swap_sense=True), last, "sense"),
    }
    fresh = write_verilog(lib, POINT, tmp_path / "fresh.v").read_text()
    for name, (copy, (inp, outp), item) in copies.items():
        problems = check_delays(copy, lib, POINT)
        assert len(problems) == 1 and problems[0].startswith(f"{inp} => {outp} {item}:"), (name, problems)
        assert specify_delays(copy) != liberty_at_point(cell), name
        assert copy.read_text() != fresh, name


def test_writer_refuses_function_against_sense(tmp_path):
    """A Liberty whose function contradicts its arc's sense, an arc of a sense the writer has no model
    for, or a negative delay at the point (no Verilog path delay) gets no model."""
    lib = typical("CMOS2CML_X1")
    lib.pin("OUTP").function = "!A"
    with pytest.raises(VerilogError, match="function"):
        write_verilog(lib, POINT, tmp_path / "function.v")
    lib = typical("CMOS2CML_X1")
    lib.arc("OUTN", "A").timing_sense = "non_unate"
    with pytest.raises(VerilogError, match="non_unate"):
        write_verilog(lib, POINT, tmp_path / "non_unate.v")
    lib = typical("CMOS2CML_X1")
    lib.arc("OUTP", "A").tables["cell_fall"][POINT["transition_index"]][0] = -1e-6
    with pytest.raises(VerilogError, match="< 0"):
        write_verilog(lib, POINT, tmp_path / "negative.v")


def test_specify_reader_refuses_what_it_cannot_read(tmp_path):
    model = model_path(CELLS_DIR, "CMOS2CML_X1")
    text = model.read_text()
    for name, damaged in (("check", text.replace("  endspecify", "    $width(posedge A, 0.1);\n  endspecify")),
                          ("one_value", re.sub(r"= \(([^,]+), [^)]+\);", r"= (\1);", text, count=1)),
                          ("two_blocks", text + "specify endspecify\n")):
        assert damaged != text, name
        (tmp_path / f"{name}.v").write_text(damaged)
        with pytest.raises(VerilogError):
            specify_delays(tmp_path / f"{name}.v")


# ---- (d) Icarus Verilog: the model compiles and a bench of it passes ------------------------------

def expected_ps(cell: str, arcs: list[tuple[str, str, str]]) -> int:
    """The arrival in ps of an output after the step: the written delay rounded to the 1 ps precision
    as Icarus rounds a delay literal (half away from zero), the shortest of the arcs."""
    delays = liberty_at_point(cell)
    return min(int((Decimal(f"{delays[(i, o)][f'{e}_ns']:.{DIGITS}g}") * 1000).quantize(Decimal(1), ROUND_HALF_UP))
               for i, o, e in arcs)


def write_bench(cell: str, path: Path) -> tuple[Path, set[str]]:
    """A bench of the cell's model connected by position in the schematic's port order (power pins only
    with USE_POWER_PINS), and the PASS names it must print."""
    ports = subckt_ports(schematic(cell), cell)
    signal_ports = [p for p in ports if p not in POWER_PINS]
    steps = BENCH_STEPS[cell]
    inputs = sorted({name for _, sets, _ in steps for name in sets})
    outputs = sorted(steps[0][2])
    assert sorted(inputs + outputs) == sorted(signal_ports), f"{cell}: the bench misses ports of {ports}"
    lines = ["`timescale 1ps/1ps   // $time in whole ps: the model's precision", "module tb;",
             f"  reg {', '.join(inputs)};", f"  wire {', '.join(outputs)};",
             f"`ifdef {POWER_DEFINE}", "  wire VDD = 1'b1, VSS = 1'b0;",
             f"  {cell} dut ({', '.join(ports)});", "`else",
             f"  {cell} dut ({', '.join(signal_ports)});", "`endif"]
    for out in outputs:
        lines += [f"  time t_{out}; integer n_{out};", f"  always @({out}) begin t_{out} = $time; n_{out} = n_{out} + 1; end"]
    lines += ["  time t_step;", "  initial begin"]
    names = set()
    for step, sets, checks in steps:
        lines += [f"    // {step}"] + [f"    n_{o} = 0;" for o in outputs] + ["    t_step = $time;"]
        lines += [f"    {name} = 1'b{value};" for name, value in sets.items()]
        lines.append(f"    #{STEP_PS};")
        for out, (value, timing) in checks.items():
            name = f"{step} {out}"
            names.add(name)
            if timing is None:
                cond, want = f"{out} === 1'b{value}", f"{value}"
            elif timing == "same":
                cond, want = f"{out} === 1'b{value} && n_{out} == 0", f"{value}, no change"
            else:
                delay = expected_ps(cell, timing)
                assert 0 < delay < STEP_PS
                cond = f"{out} === 1'b{value} && n_{out} == 1 && t_{out} - t_step == {delay}"
                want = f"{value} once, {delay} ps after the step"
            lines.append(f'    if ({cond}) $display("PASS {name}");')
            lines.append(f'    else $display("FAIL {name}: %b, %0d changes (the last at %0d ps, the step at %0d ps); '
                         f'expected {want}", {out}, n_{out}, t_{out}, t_step);')
    lines += ['    $display("DONE");', "    $finish;", "  end", "endmodule"]
    path.write_text("\n".join(lines) + "\n")
    return path, names


def run_bench(model: Path, bench: Path, workdir: Path, power_pins: bool) -> list[str]:
    """iverilog then vvp; the bench's own PASS/FAIL/DONE lines (compile messages fail the test)."""
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "bench.vvp"
    defines = [f"-D{POWER_DEFINE}"] if power_pins else []
    compiled = subprocess.run([*IVERILOG, *defines, "-o", str(image), str(model), str(bench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and not (compiled.stdout + compiled.stderr).strip(), \
        compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    return [line for line in run.stdout.splitlines() if line.split(" ", 1)[0] in ("PASS", "FAIL", "DONE")]


def verdict(lines: list[str]) -> tuple[set[str], list[str], bool]:
    passed = {line[len("PASS "):] for line in lines if line.startswith("PASS ")}
    return passed, [line for line in lines if line.startswith("FAIL ")], "DONE" in lines


@pytest.mark.parametrize("power_pins", [False, True], ids=["signal_ports", "power_pins"])
@pytest.mark.parametrize("cell", CELLS)
def test_model_compiles_and_bench_passes(cell, power_pins, tmp_path):
    bench, names = write_bench(cell, tmp_path / "tb.v")
    passed, failed, done = verdict(run_bench(model_path(CELLS_DIR, cell), bench, tmp_path / "run", power_pins))
    assert done and not failed and passed == names, (failed, names - passed)


def swap_function(text: str, cell: str) -> str:
    """The model with each output's sense swapped: buf <-> not, and a pair's legs exchanged."""
    lines = []
    for line in text.splitlines(keepends=True):
        if re.match(r"\s*(buf|not) \(", line):
            line = re.sub(r"\b(buf|not)\b", lambda m: {"buf": "not", "not": "buf"}[m.group(1)], line, count=1)
        elif re.match(r"\s*(assign|\()", line) and "===" in line:
            legs = re.findall(r"\((\w+) === 1'b[01] && (\w+) === 1'b[01]\)", line)
            for p, n in set(legs):
                line = re.sub(rf"\b({p}|{n})\b", lambda m: n if m.group(1) == p else p, line)
        lines.append(line)
    swapped = "".join(lines)
    assert swapped != text, f"{cell}: nothing to swap"
    return swapped


@pytest.mark.parametrize("cell", CELLS)
def test_bench_fails_on_swapped_sense(cell, tmp_path):
    model = tmp_path / f"{cell}.v"
    model.write_text(swap_function(model_path(CELLS_DIR, cell).read_text(), cell))
    bench, names = write_bench(cell, tmp_path / "tb.v")
    passed, failed, done = verdict(run_bench(model, bench, tmp_path / "run", False))
    # every check of a 0 or 1 must fail (the output is inverted); an X is X either way
    levels = {f"{step} {out}" for step, _, checks in BENCH_STEPS[cell] for out, (value, _) in checks.items()
              if value in ("0", "1")}
    assert done and levels and {line[len("FAIL "):].split(":")[0] for line in failed} == levels, failed
    assert passed == names - levels


@pytest.mark.parametrize("cell", CELLS)
def test_bench_fails_on_delays_1ps_off(cell, tmp_path):
    """The bench's arrival check at its 1 ps precision: every delay 1 ps longer must fail each timed check."""
    model = model_path(CELLS_DIR, cell)
    for k, (inp, outp) in enumerate(sorted(specify_delays(model))):
        for edge in ("rise", "fall"):
            model = damaged_copy(model, tmp_path / f"late_{k}_{edge}.v", inp, outp, edge, add_ns=0.001)
    bench, names = write_bench(cell, tmp_path / "tb.v")
    passed, failed, done = verdict(run_bench(model, bench, tmp_path / "run", False))
    timed = {f"{step} {out}" for step, _, checks in BENCH_STEPS[cell] for out, (_, t) in checks.items()
             if isinstance(t, list)}
    assert done and timed and {line[len("FAIL "):].split(":")[0] for line in failed} == timed, failed
