"""The Liberty views of both central cells (issue 9): each committed cells/<CELL>/<CELL>__<corner>.lib
against a regeneration from a fresh extraction (within 1 % or 0.5 ps), and against the independent
benches of exitswing/sim/lib_independent.py (every entry type on an index point, one arc re-simulated
off the index points within 5 % or 2 ps); the damaged copies the issue names, each caught; every
comparison just past its limit on each side."""
from __future__ import annotations

import copy
import dataclasses
import json
import re
from pathlib import Path

import pytest

from exitswing import CELLS_DIR
from exitswing.build import cell_kind, simulation_netlist
from exitswing.lib_build import characterise_libs, drive_problems, lib_kind, regeneration_problems
from exitswing.liberty import CAP_UNIT_F, LEAKAGE_UNIT_W, TABLES, lib_path, read_liberty, write_liberty
from exitswing.sim import lib_independent as li
from exitswing.sim.netlist import Dut
from exitswing.sim.spec import load_spec

SPEC = load_spec()
CORNERS = list(SPEC.corners)
CELLS = ["CMOS2CML_X1", "CML2CMOS_X1"]
JOBS = 8


@pytest.fixture(scope="module")
def netlists(runs, rx_pex, run_root) -> dict[str, Path]:
    """Each cell's sign-off netlist from this run's own extraction."""
    pex = {"CMOS2CML_X1": runs["pex"], "CML2CMOS_X1": rx_pex}
    form = SPEC.extraction.signoff_form
    return {cell: simulation_netlist(cell, pex[cell], form, run_root / "liberty" / cell) for cell in CELLS}


@pytest.fixture(scope="module")
def committed() -> dict[str, dict]:
    return {cell: {c: read_liberty(lib_path(CELLS_DIR, cell, c)) for c in CORNERS} for cell in CELLS}


@pytest.fixture(scope="module")
def fresh(netlists, committed, run_root, tx_char) -> dict[str, dict]:
    """The characteriser again, on the fresh extraction (the area is the committed one: the LEF's
    size, which tests/test_lef.py compares with the GDS); A's max_transition from this run's own
    drive limit (tx_char, exitswing/sim/a_drive.py)."""
    drives = {"CMOS2CML_X1": tx_char["drives"], "CML2CMOS_X1": None}
    return {cell: characterise_libs(cell, lib_kind(cell_kind(cell)), netlists[cell], committed[cell]["typical"].area_um2,
                                    run_root / "liberty" / cell / "char", JOBS, drives=drives[cell]) for cell in CELLS}


@pytest.fixture(scope="module")
def independent(netlists, committed, run_root) -> dict[str, dict]:
    """The independent benches at the points the committed files give, every cell and corner."""
    benches = {}
    for cell in CELLS:
        dut = Dut.from_netlist(netlists[cell], cell)
        kind = lib_kind(cell_kind(cell))
        for c in CORNERS:
            benches[f"{cell}/{c}"] = li.plan(dut, kind, SPEC, SPEC.corner(c), committed[cell][c],
                                             run_root / "liberty" / cell / "independent" / c)
    results = li.run(benches, JOBS)
    return {cell: {c: results[f"{cell}/{c}"] for c in CORNERS} for cell in CELLS}


def _problems(lib, independent):
    return li.liberty_problems(lib, independent[lib.cell][lib.corner], SPEC)


def _reread(lib, tmp_path: Path, name: str):
    """A CellLiberty written to a file and read back: the damaged copy is a real .lib file."""
    return read_liberty(write_liberty(lib, tmp_path / f"{name}.lib"))


# ---- the committed files ---------------------------------------------------------------------------

def test_every_cell_has_a_liberty_per_corner():
    for cell in CELLS:
        for c in CORNERS:
            lib = read_liberty(lib_path(CELLS_DIR, cell, c))
            assert lib.cell == cell and lib.corner == c
            corner = SPEC.corner(c)
            assert (lib.voltage_V, lib.temperature_C) == (corner.vdd_V, corner.temp_C)


@pytest.mark.parametrize("cell", CELLS)
def test_indices_are_the_spec_s(cell, committed):
    lp = SPEC.liberty
    for lib in committed[cell].values():
        for arc in lib.arcs:
            if cell == "CML2CMOS_X1":
                assert arc.index_1 == [x * 1e-3 for x in lp.cml_input_transition_ps]
                assert arc.index_2 == [x * 1e-3 for x in lp.cmos_output_load_fF]
            else:
                assert arc.index_1 == [x * 1e-3 for x in lp.cmos_input_transition_ps]
                assert arc.index_2 is None


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_regenerated_equals_committed(cell, corner, committed, fresh):
    assert regeneration_problems(committed[cell][corner], fresh[cell][corner], SPEC) == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_independent_benches_agree(cell, corner, committed, independent):
    """Every entry type on the check point, the timing senses, the limits, and the mission's
    re-simulated arc off the index points (5 % or 2 ps)."""
    assert _problems(committed[cell][corner], independent) == []


def test_writer_and_reader_round_trip(committed, tmp_path):
    for cell in CELLS:
        lib = committed[cell]["typical"]
        back = _reread(lib, tmp_path, cell)
        assert regeneration_problems(lib, back, dataclasses.replace(
            SPEC, liberty=dataclasses.replace(SPEC.liberty, regeneration_rel=0.0, regeneration_abs_ps=0.0))) == []


# ---- the damaged copies of issue 9 ---------------------------------------------------------------------

def _text_damage(cell: str, corner: str, tmp_path: Path, edit) -> Path:
    """A copy of the committed file with its text edited."""
    text = lib_path(CELLS_DIR, cell, corner).read_text()
    damaged = edit(text)
    assert damaged != text
    path = tmp_path / f"{cell}__{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(damaged)
    return path


def _first_table(text: str, name: str) -> re.Match:
    return re.search(rf"({name} \(\w+\) \{{.*?values \()(.*?)(\);)", text, re.S)


def _halve(text: str) -> str:
    m = _first_table(text, "cell_rise")
    halved = re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", lambda n: f"{float(n.group(0)) / 2:.6g}", m.group(2))
    return text[:m.start(2)] + halved + text[m.end(2):]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_liberty_delay_halved_is_caught(cell, corner, committed, fresh, independent, tmp_path):
    """The first arc's cell_rise halved in a copy: the regeneration check and the re-simulated arc fail."""
    lib = read_liberty(_text_damage(cell, corner, tmp_path, _halve))
    assert lib.arcs[0].tables["cell_rise"][0][0] == pytest.approx(committed[cell][corner].arcs[0].tables["cell_rise"][0][0] / 2, rel=1e-5)
    regen = regeneration_problems(lib, fresh[cell][corner], SPEC)
    assert any("cell_rise" in p for p in regen)
    problems = _problems(lib, independent)
    assert any("cell_rise re-simulated" in p for p in problems), problems
    assert any("cell_rise at the check point" in p for p in problems), problems


def _swap_rise_fall(text: str) -> str:
    """The first arc's cell_rise and cell_fall tables exchanged, and its transitions."""
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        ma, mb = _first_table(text, a), _first_table(text, b)
        va, vb = ma.group(2), mb.group(2)
        first, second = sorted([(ma.start(2), ma.end(2), vb), (mb.start(2), mb.end(2), va)])
        text = text[:first[0]] + first[2] + text[first[1]:second[0]] + second[2] + text[second[1]:]
    return text


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_rise_and_fall_tables_swapped_are_caught(cell, corner, committed, independent, tmp_path):
    lib = read_liberty(_text_damage(cell, corner, tmp_path, _swap_rise_fall))
    problems = _problems(lib, independent)
    for table in TABLES:
        assert any(f"{table} at the check point" in p for p in problems), (table, problems)


def _flip_sense(text: str) -> str:
    return text.replace("timing_sense : positive_unate", "timing_sense : negative_unate", 1)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_timing_sense_flipped_is_caught(cell, corner, independent, tmp_path):
    lib = read_liberty(_text_damage(cell, corner, tmp_path, _flip_sense))
    problems = _problems(lib, independent)
    assert any("timing_sense negative_unate, the bench saw positive_unate" in p for p in problems), problems


def _pin_attr(text: str, pin: str, attr: str, value: float) -> str:
    m = re.search(rf"(pin \({pin}\) \{{.*?{attr} : )([^;]+)(;)", text, re.S)
    return text[:m.start(2)] + f"{value:.6g}" + text[m.end(2):]


@pytest.mark.parametrize("corner", CORNERS)
def test_max_transition_replaced_by_the_min_of_its_table_is_caught(corner, committed, independent, tmp_path):
    """Y's max_transition by the least value of its transition tables; an input's by the least of
    the index it bounds."""
    lib = committed["CML2CMOS_X1"][corner]
    arc = lib.arc("Y", "INP")
    least = min(min(min(r) for r in arc.tables[t]) for t in ("rise_transition", "fall_transition"))
    damaged = read_liberty(_text_damage("CML2CMOS_X1", corner, tmp_path,
                                        lambda text: _pin_attr(text, "Y", "max_transition", least)))
    assert any("pin Y: at max_capacitance" in p for p in _problems(damaged, independent))
    least = committed["CML2CMOS_X1"][corner].arcs[0].index_1[0]
    damaged = read_liberty(_text_damage("CML2CMOS_X1", corner, tmp_path / "INP",
                                        lambda text: _pin_attr(text, "INP", "max_transition", least)))
    assert any("pin INP: max_transition" in p for p in _problems(damaged, independent))
    # A's is the drive limit (issue 27): the least of its index where that is not the limit, else
    # (slow: no drive meets the eye targets) the largest, each against the drive report
    lib = committed["CMOS2CML_X1"][corner]
    index = lib.arcs[0].index_1
    other = index[0] if lib.pin("A").max_transition != index[0] else index[-1]
    damaged = read_liberty(_text_damage("CMOS2CML_X1", corner, tmp_path / "A",
                                        lambda text: _pin_attr(text, "A", "max_transition", other)))
    drives = json.loads((CELLS_DIR / "CMOS2CML_X1" / "CMOS2CML_X1_drive.json").read_text())
    assert drive_problems({corner: lib}, drives) == []
    assert any("A max_transition" in p for p in drive_problems({corner: damaged}, drives))


@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_replaced_by_the_min_of_its_index_is_caught(corner, committed, netlists, tmp_path):
    """The independent benches planned from the damaged file run the limit bench at its
    max_capacitance: Y's transition there falls far short of max_transition."""
    cell = "CML2CMOS_X1"
    least = committed[cell][corner].arc("Y", "INP").index_2[0]
    damaged = read_liberty(_text_damage(cell, corner, tmp_path,
                                        lambda text: _pin_attr(text, "Y", "max_capacitance", least)))
    assert damaged.pin("Y").max_capacitance == pytest.approx(least)
    dut = Dut.from_netlist(netlists[cell], cell)
    benches = {corner: li.plan(dut, "cml_in", SPEC, SPEC.corner(corner), damaged, tmp_path / "independent")}
    problems = li.liberty_problems(damaged, li.run(benches, JOBS)[corner], SPEC)
    assert any("short of max_transition" in p for p in problems), problems


# ---- every comparison just past its limit, each side ---------------------------------------------------

def _scaled(lib, edit):
    out = copy.deepcopy(lib)
    edit(out)
    return out


@pytest.mark.parametrize("side", [+1, -1])
def test_regeneration_gate_just_past_each_side(committed, side):
    lib = committed["CML2CMOS_X1"]["typical"]
    lp = SPEC.liberty
    # a capacitance: 1 % is the limit
    for factor, caught in ((1 + side * (lp.regeneration_rel + 1e-4)), True), ((1 + side * (lp.regeneration_rel - 1e-4)), False):
        def edit(x, f=factor):
            x.pin("INP").capacitance *= f
        assert bool(regeneration_problems(_scaled(lib, edit), lib, SPEC)) == caught
    # a time under 50 ps: 0.5 ps is the limit (1 % of it is less)
    arc = lib.arcs[0]
    i, j = min(((i, j) for i, r in enumerate(arc.tables["rise_transition"]) for j, v in enumerate(r)),
               key=lambda ij: arc.tables["rise_transition"][ij[0]][ij[1]])
    assert arc.tables["rise_transition"][i][j] < 0.05
    for delta, caught in ((lp.regeneration_abs_ps + 0.01) * 1e-3, True), ((lp.regeneration_abs_ps - 0.01) * 1e-3, False):
        def edit(x, d=delta):
            x.arcs[0].tables["rise_transition"][i][j] += side * d
        assert bool(regeneration_problems(_scaled(lib, edit), lib, SPEC)) == caught


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("what", ["capacitance", "leakage", "cell_rise", "rise_power", "max_transition"])
def test_independent_gate_just_past_each_side(committed, independent, what, side):
    """The file set on the bench's own value times 1 +- (tolerance +- a little): just inside passes,
    just outside fails."""
    lib = committed["CML2CMOS_X1"]["typical"]
    res = independent["CML2CMOS_X1"]["typical"]
    lp = SPEC.liberty
    static = {"low": res["static_low"]["static_W"], "high": res["static_high"]["static_W"]}
    check = li._arc_figures(res["check"], static, lib.arcs[0].index_2[lp.check_point["load_index"]] * CAP_UNIT_F, "Y")
    i, j = lp.check_point["transition_index"], lp.check_point["load_index"]
    cap = res["cap"]
    q = (abs(cap["q_INP_first"]) + abs(cap["q_INP_second"])) / 2 / cap["_params"]["steps"]["INP"] / CAP_UNIT_F
    limit_figs = li._arc_figures(res["limit"], static, lib.pin("Y").max_capacitance * CAP_UNIT_F, "Y")
    slower = max(limit_figs["rise_transition"], limit_figs["fall_transition"])
    cases = {
        "capacitance": (q, lp.check_rel, lambda x, v: setattr(x.pin("INP"), "capacitance", v)),
        "leakage": (static["low"] / LEAKAGE_UNIT_W, lp.check_rel,
                    lambda x, v: x.leakage.__setitem__(0, (x.leakage[0][0], v))),
        "cell_rise": (check["cell_rise"], lp.check_rel,
                      lambda x, v: x.arcs[0].tables["cell_rise"][i].__setitem__(j, v)),
        "rise_power": (check["rise_power"], lp.check_power_rel,
                       lambda x, v: x.arcs[0].power["rise_power"][i].__setitem__(j, v)),
        # max_transition against the transition the bench found at max_capacitance
        "max_transition": (slower, lp.check_limit_rel, None),
    }
    value, tol, setter = cases[what]
    assert value * tol > lp.check_abs_ps * 1e-3 or what != "cell_rise"   # the relative limit is the one in force
    for margin, caught in ((1e-3, True), (-1e-3, False)):
        target = value * (1 + side * (tol + margin))
        if what == "max_transition":
            # the limit the file states, against the slower transition at max_capacitance
            target = slower / (1 - side * (tol + margin))
            x = copy.deepcopy(lib)
            x.pin("Y").max_transition = target
            found = [p for p in li.liberty_problems(x, res, SPEC) if "at max_capacitance" in p]
        else:
            x = copy.deepcopy(lib)
            setter(x, target)
            found = [p for p in li.liberty_problems(x, res, SPEC) if "spec's limit" not in p]
        assert bool(found) == caught, (what, side, margin, found)
