"""The build's Liberty and Verilog step for a cell with a CMOS pin: the characteriser on the sign-off
form of the extracted netlist at every corner (exitswing/sim/lib_char.py), one .lib per corner
(exitswing/liberty.py), the independent benches on the files as written (exitswing/sim/lib_independent.py)
with their comparisons in cells/<CELL>/<CELL>_liberty.md, and the Verilog model from the typical file
(exitswing/verilog.py).

`regeneration_problems` is the mission's regeneration check (committed against fresh, within
[liberty] regeneration_rel or regeneration_abs_ps for times): the tests run it on a fresh
extraction of each cell.
"""
from __future__ import annotations

import shutil
import time
from pathlib import Path

from exitswing import CELLS_DIR
from exitswing.liberty import (POWERS, TABLES, TIME_UNIT_S, CellLiberty, from_timing, lib_path, read_liberty,
                               write_liberty)

KIND = {"cml_to_cmos": "cml_in", "cmos_to_cml": "cmos_in"}     # cell kind (spec [cell] kind) -> bench kind


def lib_kind(cell_kind: str) -> str:
    return KIND[cell_kind]


def characterise_libs(cell: str, kind: str, netlist: Path, area_um2: float, out_dir: Path, jobs: int,
                      spec=None, drives: dict | None = None) -> dict[str, CellLiberty]:
    """The cell's Liberty at every corner, from ngspice runs under out_dir. drives: a CMOS-input
    cell's drive report (exitswing/sim/a_drive.py), whose limits are A's max_transition."""
    from exitswing.sim import a_drive, lib_char
    from exitswing.sim.spec import load_spec
    spec = spec or load_spec()
    limits = a_drive.limits_s(drives) if drives is not None else None
    timing = lib_char.characterise(netlist, cell, kind, spec, out_dir, jobs, input_limits_s=limits)
    return {c: from_timing(cell, kind, spec.corner(c), area_um2, t) for c, t in timing.items()}


def check_libs(cell: str, kind: str, netlist: Path, libs: dict[str, CellLiberty], out_dir: Path, jobs: int,
               spec=None) -> tuple[list[str], dict[str, list]]:
    """The independent benches on the Liberty files (each corner's CellLiberty as read back from
    disk): the problems, and every comparison by corner (what, file's value, bench's value, unit)
    for the report."""
    from exitswing.sim import lib_independent as li
    from exitswing.sim.netlist import Dut
    from exitswing.sim.spec import load_spec
    spec = spec or load_spec()
    dut = Dut.from_netlist(netlist, cell)
    benches = {c: li.plan(dut, kind, spec, spec.corner(c), lib, out_dir / c) for c, lib in libs.items()}
    results = li.run(benches, jobs)
    records = {c: [] for c in libs}
    problems = [p for c, lib in libs.items() for p in li.liberty_problems(lib, results[c], spec, records[c])]
    return problems, records


REPORT = "{cell}_liberty.md"


def liberty_report(cell: str, libs: dict[str, CellLiberty], records: dict[str, list], spec) -> str:
    """A short Markdown report: the indices and limits, and every comparison of the files with the
    independent benches at every corner (measured only)."""
    lp = spec.liberty
    corners = list(libs)
    arc = libs[corners[0]].arcs[0]
    lines = [f"# {cell}: the Liberty files against the independent benches", "",
             "Written by `make` (exitswing/lib_build.py). Each corner's `" + cell + "__<corner>.lib` comes from the",
             "characteriser (exitswing/sim/lib_char.py: PWL ramps, waves read in Python); the benches here are",
             "exitswing/sim/lib_independent.py's (PULSE sources, ngspice's own meas, the operating point for",
             "leakage, each input through 1 kohm for its capacitance). Values in the file's units.", "",
             f"- index_1 (input transition, ns): {', '.join(f'{x:g}' for x in arc.index_1)}"]
    if arc.index_2:
        lines.append(f"- index_2 (output load, pF): {', '.join(f'{x:g}' for x in arc.index_2)}")
    cp = lp.check_point
    lines += [f"- check point: index_1[{cp['transition_index']}]"
              + (f", index_2[{cp['load_index']}]" if arc.index_2 else "") + " (every entry type, tolerance "
              f"{lp.check_rel:g} or {lp.check_abs_ps:g} ps; energies {lp.check_power_rel:g}; limits {lp.check_limit_rel:g})",
              "- re-simulated arc: off the index points, the table interpolated bilinearly as OpenSTA does "
              f"(tolerance {lp.resim_rel:g} or {lp.resim_abs_ps:g} ps, whichever is larger)"]
    for c, lib in libs.items():
        lims = [f"{p.name} max_transition {p.max_transition:g} ns" for p in lib.pins if p.max_transition is not None]
        lims += [f"{p.name} max_capacitance {p.max_capacitance:g} pF" for p in lib.pins if p.max_capacitance is not None]
        lines.append(f"- limits at {c}: " + ", ".join(lims))
    lines += ["", "| comparison | unit | " + " | ".join(f"{c}: file | {c}: bench" for c in corners) + " |",
              "|---|---|" + "---:|---:|" * len(corners)]
    order = [what for what, *_ in records[corners[0]]]
    by = {c: {what: (f, b, u) for what, f, b, u in records[c]} for c in corners}
    for what in order:
        unit = by[corners[0]][what][2]
        cells = []
        for c in corners:
            f, b, _ = by[c].get(what, ("-", "-", ""))
            cells += [_fmt(f), _fmt(b)]
        lines.append(f"| {what} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def _fmt(v) -> str:
    return v if isinstance(v, str) else ("-" if v is None else f"{v:.6g}")


def build_liberty(cell: str, cell_kind: str, netlist: Path, area_um2: float, out_dir: Path, jobs: int,
                  drives: dict | None = None) -> dict:
    """Write cells/<cell>/<cell>__<corner>.lib and <cell>.v; run the independent checks (and, for a
    CMOS input, drive_problems against the drive report)."""
    from exitswing.sim.lib_deckcheck import lib_deck_problems
    from exitswing.sim.spec import load_spec
    from exitswing.verilog import write_verilog
    spec = load_spec()
    if out_dir.exists():
        shutil.rmtree(out_dir)
    kind = lib_kind(cell_kind)
    t0 = time.monotonic()
    libs = characterise_libs(cell, kind, netlist, area_um2, out_dir / "char", jobs, spec, drives)
    t_char = time.monotonic() - t0
    files = {c: write_liberty(lib, lib_path(CELLS_DIR, cell, c), comment=_comment(cell, kind, spec, c))
             for c, lib in libs.items()}
    written = {c: read_liberty(f) for c, f in files.items()}      # every check reads the files as written
    verilog = write_verilog(written["typical"], spec.liberty.verilog_point, CELLS_DIR / cell / f"{cell}.v")
    t1 = time.monotonic()
    problems, records = check_libs(cell, kind, netlist, written, out_dir / "independent", jobs, spec)
    problems += lib_deck_problems(out_dir, spec, cell, kind, netlist, written)     # every deck simulated, read back
    if drives is not None:
        problems += drive_problems(written, drives)
    report = CELLS_DIR / cell / REPORT.format(cell=cell)
    report.write_text(liberty_report(cell, written, records, spec))
    return {"files": files, "verilog": verilog, "problems": problems, "report": report,
            "seconds": {"characterise": round(t_char, 1), "independent": round(time.monotonic() - t1, 1)}}


def _comment(cell: str, kind: str, spec, corner: str) -> str:
    c = spec.corner(corner)
    lp = spec.liberty
    lines = [f"ngspice 45, the kit's cornerMOSlv {c.mos_lib} and cornerRES {c.res_lib}, VDD {c.vdd_V:g} V, "
             f"{c.temp_C:g} C, on the",
             f"{spec.extraction.signoff_form} form of the klayout-pex netlist (exitswing/sim/lib_char.py).",
             "Delays at 50 %, transitions 20-80 % of VDD, as the kit's sg13g2_stdcell Liberty."]
    if kind == "cml_in":
        swing = spec.rx.swing_mVppd[corner]
        rate = spec.rx.rate_Gbps[corner]
        lines += [f"INP/INN: ideal linear ramps, each leg between VDD and VDD - {swing / 2:g} mV ({swing:g} mVppd);",
                  "their index_1 is the 10-90 % time of V(INP) - V(INN), the delay is from its zero crossing.",
                  f"Y's max_transition is {lp.cmos_output_max_transition_UI:g} UI at {rate:g} Gb/s; max_capacitance is the "
                  "load where Y's slower edge",
                  "reaches it at the largest indexed input transition.",
                  "leakage_power: the cell's whole static power with its bias on (the pre-amplifiers' tails)."]
    else:
        lines += ["A: an ideal linear ramp, index_1 its 20-80 % time; A's max_transition is the largest 20-80 % time",
                  "at which the RX eye meets its targets at this corner's eye rate over the drives of",
                  f"{cell}_drive.md (exitswing/sim/a_drive.py), the smallest index where none does.",
                  "OUTP/OUTN into the reference link (100 fF, an",
                  "ideal 50 ohm 1 ns line, 100 fF, 50 ohm to VDD on a supply of its own), VBN from a diode mirror of",
                  f"{spec.bias.iref_uA:g} uA: the delay is to the zero crossing of V(OUTP) - V(OUTN), the transition its 20-80 %.",
                  "leakage_power: the VDD pin's static power with the tail biased (the terminations' current is",
                  "not drawn through VDD). Internal energy can be negative where an edge saves static current."]
    lines.append(f"Internal power: VDD's energy from the ramp's start to {lp.energy_window_ns:g} ns after its end, "
                 "less the static power;")
    lines.append("on a rising CMOS output also less C x VDD^2 (a timer adds the switching power).")
    return "\n".join(lines)


DRIVEN_PIN = "A"     # the CMOS input whose max_transition is the drive limit (exitswing/sim/a_drive.py)


def drive_problems(libs: dict[str, CellLiberty], drives: dict) -> list[str]:
    """A's max_transition in each corner's Liberty against the drive report: the limit's transition
    (within the regeneration tolerance: the file keeps 6 digits) or, where no drive meets the eye
    targets, the smallest indexed transition; and every drive of the report at or under that
    max_transition meets the targets, the one past it does not."""
    problems = []
    for corner, lib in libs.items():
        d = drives.get(corner)
        if d is None:
            problems.append(f"{lib.cell} {corner}: no drive report for this corner")
            continue
        got = lib.pin(DRIVEN_PIN).max_transition
        arc = next(a for a in lib.arcs if a.related_pin == DRIVEN_PIN)
        want = arc.index_1[0] if d["limit_ps"] is None else d["limit_ps"] * 1e-12 / TIME_UNIT_S
        if got is None or abs(got - want) > max(1e-6 * want, 1e-9):
            problems.append(f"{lib.cell} {corner}: {DRIVEN_PIN} max_transition {got} ns, the drive limit gives "
                            f"{want:.6g} ns")
            continue
        if d["limit_ps"] is None:       # no drive meets the targets: NOT_MET.md lists it (not_met.drive_misses)
            if d["at"] is not None or any(f["meets"] for f in d["drives"].values()):
                problems.append(f"{lib.cell} {corner}: no limit in the report, yet a drive meets the targets")
            continue
        for name, f in d["drives"].items():
            t_ns = f["a_transition_ps"] * 1e-3
            if t_ns <= got * (1 + 1e-6) and not f["meets"]:
                problems.append(f"{lib.cell} {corner}: drive {name} at {t_ns:.4g} ns, within {DRIVEN_PIN}'s "
                                f"max_transition {got:g} ns, misses the eye targets")
        if d["past"] is not None and d["drives"][d["past"]]["meets"]:
            problems.append(f"{lib.cell} {corner}: the drive one step past the limit ({d['past']}) meets the targets")
        if d["at"] is not None and not d["drives"][d["at"]]["meets"]:
            problems.append(f"{lib.cell} {corner}: the drive at the limit ({d['at']}) misses the targets")
    return problems


# ---- the regeneration check -----------------------------------------------------------------------

def regeneration_problems(committed: CellLiberty, fresh: CellLiberty, spec=None) -> list[str]:
    """Every figure of the committed file against a fresh characterisation: within regeneration_rel,
    or regeneration_abs_ps for a time when that is larger; indices, senses and states exactly."""
    from exitswing.sim.spec import load_spec
    lp = (spec or load_spec()).liberty
    abs_ns = lp.regeneration_abs_ps * 1e-12 / TIME_UNIT_S
    where = f"{committed.cell} {committed.corner}"
    problems = []

    def close(a: float, b: float, time_value: bool) -> bool:
        return abs(a - b) <= max(lp.regeneration_rel * abs(b), abs_ns if time_value else 0.0)

    def num(name: str, a, b, time_value: bool = False) -> None:
        if (a is None) != (b is None) or (a is not None and not close(a, b, time_value)):
            problems.append(f"{where}: {name}: committed {a}, regenerated {b}")

    num("area", committed.area_um2, fresh.area_um2)
    num("voltage", committed.voltage_V, fresh.voltage_V)
    num("temperature", committed.temperature_C, fresh.temperature_C)
    if [w for w, _ in committed.leakage] != [w for w, _ in fresh.leakage]:
        problems.append(f"{where}: leakage states {committed.leakage} against {fresh.leakage}")
    for (when, a), (_, b) in zip(committed.leakage, fresh.leakage):
        num(f"leakage_power when {when}", a, b)
    if [p.name for p in committed.pins] != [p.name for p in fresh.pins]:
        problems.append(f"{where}: pins {[p.name for p in committed.pins]} against {[p.name for p in fresh.pins]}")
    for pa, pb in zip(committed.pins, fresh.pins):
        if (pa.direction, pa.function) != (pb.direction, pb.function):
            problems.append(f"{where} pin {pa.name}: {pa.direction} {pa.function} against {pb.direction} {pb.function}")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            num(f"pin {pa.name} {key}", getattr(pa, key), getattr(pb, key))
        num(f"pin {pa.name} max_transition", pa.max_transition, pb.max_transition, True)
    keys = [(a.pin, a.related_pin) for a in fresh.arcs]
    if [(a.pin, a.related_pin) for a in committed.arcs] != keys:
        problems.append(f"{where}: arcs {[(a.pin, a.related_pin) for a in committed.arcs]} against {keys}")
        return problems
    for a, b in zip(committed.arcs, fresh.arcs):
        tag = f"{a.related_pin}->{a.pin}"
        if a.timing_sense != b.timing_sense:
            problems.append(f"{where} {tag}: timing_sense {a.timing_sense}, regenerated {b.timing_sense}")
        if not (_same_index(a.index_1, b.index_1) and _same_index(a.index_2, b.index_2)):
            problems.append(f"{where} {tag}: indices differ")
            continue
        for table in TABLES + tuple(POWERS):
            ta = a.tables.get(table, a.power.get(table))
            tb = b.tables.get(table, b.power.get(table))
            if (ta is None) != (tb is None):
                problems.append(f"{where} {tag}: {table} in one file only")
                continue
            if ta is None:
                continue
            for i, (ra, rb) in enumerate(zip(ta, tb)):
                for j, (va, vb) in enumerate(zip(ra, rb)):
                    if not close(va, vb, table in TABLES):
                        problems.append(f"{where} {tag}: {table}[{i}][{j}] committed {va:g}, regenerated {vb:g}")
    return problems


def _same_index(a: list[float] | None, b: list[float] | None) -> bool:
    """Index points equal as written (6 significant digits)."""
    if a is None or b is None:
        return a is b
    return len(a) == len(b) and all(abs(x - y) <= 1e-6 * abs(y) for x, y in zip(a, b))
