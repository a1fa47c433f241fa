"""OpenSTA (issue 9, item 2): sta reads each committed cells/<CELL>/<CELL>__<corner>.lib beside the
kit's standard-cell Liberty of the same corner, with no warning or error, and reports a path through
the cell for every arc, rise and fall, whose delay is exitswing.liberty.lookup of that arc at the
slew and load sta reports (exitswing/signoff/sta.py).

Damaged copies that must fail, at every cell and corner: the arc's output pin renamed (Y -> Z,
OUTP -> Z: the netlist's pin is not found, no path), the arc's timing group removed (the pin is
untimed: "No paths found."), the cell_rise entry that weighs most at sta's point doubled (sta
times it without complaint; the comparison with the committed tables fails on that path only), and
an SDC without its clock (the path is unconstrained). The comparison's bound and the table's ends
are each tried just inside and just past, on both sides.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from exitswing import CELLS_DIR, kit
from exitswing.liberty import lib_path, lookup, read_liberty
from exitswing.signoff import sta
from exitswing.sim.spec import load_spec
from exitswing.timing_setup import load_demo

CORNERS = list(load_spec().corners)
KIT_LIBS = {c.name: c.stdcell_lib for c in load_demo().corners}   # spec.toml [demo.corners]
PAIRS = [(cell, corner) for cell in sta.BENCHES for corner in CORNERS]
IDS = [f"{cell}-{corner}" for cell, corner in PAIRS]


def committed(cell: str, corner: str) -> Path:
    return lib_path(CELLS_DIR, cell, corner)


def committed_file(cell: str, corner: str) -> Path:
    path = committed(cell, corner)
    assert path.is_file(), f"{path} is missing (the Liberty view of {cell} at {corner})"
    return path


def kit_lib(corner: str) -> Path:
    return kit.stdcell_dir() / "lib" / KIT_LIBS[corner]


@pytest.fixture(scope="module")
def sta_root(run_root) -> Path:
    return run_root / "sta"


_RUNS: dict = {}


def clean_run(cell: str, corner: str, root: Path) -> sta.StaResult:
    """sta on the committed file, once per cell and corner."""
    if (cell, corner) not in _RUNS:
        _RUNS[cell, corner] = sta.run_sta(cell, corner, committed_file(cell, corner), kit_lib(corner),
                                          root / f"{cell}__{corner}")
    return _RUNS[cell, corner]


# ---- damaged copies of a .lib (text edits, so everything else stays as committed) ------------------

def _group_end(text: str, start: int) -> int:
    """The position after the '}' closing the group whose '{' is the first one from start."""
    depth, pos = 0, text.index("{", start)
    while True:
        ch = text[pos]
        depth += ch == "{"
        depth -= ch == "}"
        pos += 1
        if depth == 0:
            return pos


def _pin_span(text: str, pin: str) -> tuple[int, int]:
    starts = [m.start() for m in re.finditer(rf"\bpin \({re.escape(pin)}\)", text)]
    assert len(starts) == 1, f"pin ({pin}) found {len(starts)} times"
    return starts[0], _group_end(text, starts[0])


def _timing_span(text: str, pin: str, related_pin: str) -> tuple[int, int]:
    pin_start, pin_end = _pin_span(text, pin)
    for m in re.finditer(r"\btiming \(\) \{", text[pin_start:pin_end]):
        start = pin_start + m.start()
        end = _group_end(text, start)
        if f'related_pin : "{related_pin}";' in text[start:end]:
            return start, end
    raise AssertionError(f"no timing group from {related_pin} in pin ({pin})")


def rename_pin(text: str, pin: str, new: str) -> str:
    start, _ = _pin_span(text, pin)
    return text[:start] + text[start:].replace(f"pin ({pin})", f"pin ({new})", 1)


def remove_arc(text: str, pin: str, related_pin: str) -> str:
    start, end = _timing_span(text, pin, related_pin)
    return text[:start] + text[end:]


_VALUE = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def double_entry(text: str, pin: str, related_pin: str, table: str, flat_index: int) -> str:
    """The table's value number flat_index (row-major) doubled, written to 6 significant digits."""
    t_start, t_end = _timing_span(text, pin, related_pin)
    g_start = text.index(f"{table} (", t_start)
    assert g_start < t_end
    v_start = text.index("values (", g_start) + len("values (")
    v_end = text.index(");", v_start)
    numbers = list(_VALUE.finditer(text, v_start, v_end))
    m = numbers[flat_index]
    doubled = f"{2 * float(m.group(0)):.6g}"
    return text[:m.start()] + doubled + text[m.end():]


def heaviest_entry(arc, table: str, slew_ns: float, load_pF: float | None) -> int:
    """The row-major position of the table entry that weighs most in lookup() at (slew, load): each
    entry's weight is how much the lookup moves when that entry alone moves by 1."""
    base = lookup(arc, table, slew_ns, load_pF)
    weights = []
    for i, row in enumerate(arc.tables[table]):
        for j in range(len(row)):
            bumped = copy.deepcopy(arc)
            bumped.tables[table][i][j] += 1.0
            weights.append(lookup(bumped, table, slew_ns, load_pF) - base)
    return max(range(len(weights)), key=weights.__getitem__)


def _write(root: Path, name: str, text: str) -> Path:
    root.mkdir(parents=True, exist_ok=True)
    path = root / name
    path.write_text(text)
    return path


# ---- the committed files ------------------------------------------------------------------------

def test_every_liberty_file_has_a_run():
    """The tests find every committed Liberty of every corner, and each is one this file runs."""
    found = sorted(CELLS_DIR.glob("*/*__*.lib"))
    assert found == sorted(committed(cell, corner) for cell, corner in PAIRS)
    assert len(found) == len(sta.BENCHES) * len(CORNERS) == 6


@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_sta_reads_our_liberty_and_reports_every_arc(cell, corner, sta_root):
    result = clean_run(cell, corner, sta_root)
    assert result.all_problems() == [], result.output
    assert not re.search(r"\b(Warning|Error)\b", result.output)
    bench = sta.bench(cell)
    assert [(p.pin, p.related_pin, p.edge) for p in result.paths] == \
           [(pin, rel, edge) for pin, rel in bench.arcs for edge in sta.EDGES]
    for path in result.paths:
        assert path.point(path.related_pin) is not None and path.point(path.pin) is not None
        assert path.slack_ns is not None and path.slack_ns > 0
    if cell == "CML2CMOS_X1":    # the ports drive the cell directly: the slew is the one set
        assert all(p.input_slew_ns == sta.CML_PORT_TRANSITION_NS for p in result.paths)


@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_sta_delay_through_the_cell_is_our_table(cell, corner, sta_root):
    result = clean_run(cell, corner, sta_root)
    checks = sta.check_tables(result, read_liberty(committed(cell, corner)))
    assert len(checks) == 2 * len(sta.bench(cell).arcs)
    assert [c.problem for c in checks if not c.ok] == []
    assert {c.table for c in checks} == {"cell_rise", "cell_fall"}


# ---- damaged copies -------------------------------------------------------------------------------

@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_renamed_output_pin_fails(cell, corner, sta_root):
    pin, related = sta.bench(cell).arcs[0]
    text = rename_pin(committed_file(cell, corner).read_text(), pin, "Z")
    root = sta_root / "renamed" / f"{cell}__{corner}"
    result = sta.run_sta(cell, corner, _write(root, f"{cell}__{corner}.lib", text), kit_lib(corner), root)
    assert not result.ok
    assert any("not found" in p for p in result.problems), result.output
    assert any(p.problems for p in result.paths if p.pin == pin)


@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_removed_arc_fails(cell, corner, sta_root):
    pin, related = sta.bench(cell).arcs[0]
    text = remove_arc(committed_file(cell, corner).read_text(), pin, related)
    root = sta_root / "no_arc" / f"{cell}__{corner}"
    result = sta.run_sta(cell, corner, _write(root, f"{cell}__{corner}.lib", text), kit_lib(corner), root)
    assert not result.ok
    broken = [p for p in result.paths if p.problems]
    assert {(p.pin, p.related_pin) for p in broken} == {(pin, related)}
    assert all("No paths found." in p.problems for p in broken)
    assert not any(c.ok for c in sta.check_tables(result, read_liberty(committed_file(cell, corner)))
                   if (c.pin, c.related_pin) == (pin, related))


@pytest.mark.parametrize("cell,corner", PAIRS, ids=IDS)
def test_doubled_cell_rise_value_fails_the_table_check(cell, corner, sta_root):
    pin, related = sta.bench(cell).arcs[0]
    reference = read_liberty(committed_file(cell, corner))
    clean = clean_run(cell, corner, sta_root).path(pin, related, "rise")
    arc = reference.arc(pin, related)
    load = clean.load_pF if arc.index_2 else None
    entry = heaviest_entry(arc, "cell_rise", clean.input_slew_ns, load)
    text = double_entry(committed_file(cell, corner).read_text(), pin, related, "cell_rise", entry)
    root = sta_root / "doubled" / f"{cell}__{corner}"
    damaged = _write(root, f"{cell}__{corner}.lib", text)
    assert read_liberty(damaged).arc(pin, related).tables["cell_rise"] != arc.tables["cell_rise"]
    result = sta.run_sta(cell, corner, damaged, kit_lib(corner), root)
    assert result.all_problems() == [], result.output      # sta reads and times it without complaint
    failed = [(c.pin, c.related_pin, c.table) for c in sta.check_tables(result, reference) if not c.ok]
    assert failed == [(pin, related, "cell_rise")]


def test_sdc_without_clock_is_unconstrained_and_fails(sta_root):
    cell, corner = PAIRS[0]
    root = sta_root / "no_clock"
    sta.write_run(cell, committed_file(cell, corner), kit_lib(corner), root)
    sdc = root / "bench.sdc"
    sdc.write_text("".join(line for line in sdc.read_text().splitlines(keepends=True)
                           if not re.match(r"(create_clock|set_input_delay|set_output_delay)\b", line)))
    result = sta.run_written(cell, corner, root)
    assert result.problems == [], result.output
    assert all(p.problems == ["the path is unconstrained"] for p in result.paths), result.output


# ---- the comparison's limits, each side ----------------------------------------------------------

def _moved(path: sta.ArcPath, **values) -> sta.ArcPath:
    """A copy of the path with our cell's input slew / output load and delay replaced."""
    moved = copy.deepcopy(path)
    into, out_of = moved.point(moved.related_pin), moved.point(moved.pin)
    if "slew" in values:
        into.slew_ns = values["slew"]
    if "load" in values:
        out_of.cap_pF = values["load"]
    if "delay" in values:
        out_of.delay_ns = values["delay"]
    return moved


@pytest.mark.parametrize("cell", list(sta.BENCHES))
def test_delay_bound_just_inside_passes_just_past_fails(cell, sta_root):
    corner = CORNERS[0]
    reference = read_liberty(committed_file(cell, corner))
    step = 0.1 * 10.0 ** -sta.DIGITS          # a tenth of the last printed digit
    for path in clean_run(cell, corner, sta_root).paths:
        check = sta.check_path(path, reference)
        for side in (+1, -1):
            inside = sta.check_path(_moved(path, delay=check.lookup_ns + side * (check.bound_ns - step)), reference)
            past = sta.check_path(_moved(path, delay=check.lookup_ns + side * (check.bound_ns + step)), reference)
            assert inside.ok, inside.problem
            assert not past.ok and past.problem.startswith("OpenSTA")


@pytest.mark.parametrize("cell", list(sta.BENCHES))
def test_slew_and_load_past_the_table_ends_fail(cell, sta_root):
    corner = CORNERS[0]
    reference = read_liberty(committed_file(cell, corner))
    step = 10.0 ** -sta.DIGITS
    path = clean_run(cell, corner, sta_root).paths[0]
    arc = reference.arc(path.pin, path.related_pin)
    axes = [("slew", arc.index_1)] + ([("load", arc.index_2)] if arc.index_2 else [])
    for name, index in axes:
        for end, side in ((index[0], -1), (index[-1], +1)):
            at_end = _moved(path, **{name: end})
            at_end = _moved(at_end, delay=round(lookup(arc, path.table, at_end.input_slew_ns,
                                                       at_end.load_pF if arc.index_2 else None), sta.DIGITS))
            assert sta.check_path(at_end, reference).ok
            past = sta.check_path(_moved(at_end, **{name: end + side * step}), reference)
            assert past.problem.startswith("extrapolated"), (name, end, past.problem)
