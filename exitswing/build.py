"""Build and sign off the library: `python3 -m exitswing.build [CELL ...] [--jobs N]`.

For each cell: layout from its generator -> GDS; the kit's DRC on the cell and on an abutment
array; the kit's LVS against the hand-written schematic; XOR against the kit's standard cells;
klayout-pex extraction; ngspice characterisation of the extracted netlist at every spec corner;
then the views (LEF, measured table, datasheet, Liberty per corner with its independent checks,
Verilog), and the demo block's SDC and corner list. Prints a sign-off summary and exits non-zero on
any failed gate.
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from . import BUILD_DIR, kit
from .cdl import write_block_netlist
from .cellinfo import (block_netlist_path, cell_dir, cell_kind, cell_names, cell_spec,  # noqa: F401 (re-exported)
                       declared_ports, probe_nets, schematic)
from .placement import (ABUTMENTS, LABEL_DATATYPE, LVS_ABUTMENTS, abutment_arrays, cell_width,  # noqa: F401
                        place, positional_wrapper)



def load_generator(cell: str):
    """The cell's own layout.py as a module."""
    path = cell_dir(cell) / "layout.py"
    spec = importlib.util.spec_from_file_location(f"exitswing_cells.{cell}.layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_gds(cell: str, out_dir: Path) -> Path:
    return load_generator(cell).build(out_dir)


def signoff_layout(cell: str, out_dir: Path, mp: int = 1) -> dict:
    """GDS, DRC (cell and array), LVS, XOR and extraction, run side by side."""
    from .signoff.drc import run_drc
    from .signoff.lvs import run_lvs
    from .signoff.pex import extract_kpex
    from .signoff.xor import equal_kit_cells

    kit.kit_root()  # an unknown kit stops the build here (NoKitError naming PDK_ROOT), before any work
    out_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    gds = build_gds(cell, out_dir)
    t_gds = time.monotonic() - t0
    for sub in ("drc", "arrays", "lvs", "pex"):
        _fresh(out_dir / sub)
    cdl = out_dir / f"{cell}.cdl"
    write_block_netlist(schematic(cell), cell, cdl)
    arrays = abutment_arrays(gds, cell, out_dir / "arrays", cdl)
    with ThreadPoolExecutor(max_workers=6) as pool:
        drc = pool.submit(run_drc, gds, cell, out_dir / "drc", mp)
        drc_arrays = {n: pool.submit(run_drc, g, top, out_dir / "arrays" / n / "drc", mp)
                      for n, (g, top, _) in arrays.items()}
        lvs = pool.submit(run_lvs, gds, cell, schematic(cell), out_dir / "lvs")
        lvs_arrays = {n: pool.submit(run_lvs, g, top, sch, out_dir / "arrays" / n / "lvs")
                      for n, (g, top, sch) in arrays.items() if n in LVS_ABUTMENTS}
        pex = pool.submit(extract_kpex, gds, cell, schematic(cell), out_dir / "pex", 2, probe_nets(cell))
        t_xor = time.monotonic()
        equal = equal_kit_cells(gds, cell)
        t_xor = time.monotonic() - t_xor
        results = dict(gds=gds, drc=drc.result(), lvs=lvs.result(), pex=pex.result(), xor_equal=equal,
                       drc_arrays={n: f.result() for n, f in drc_arrays.items()},
                       lvs_arrays={n: f.result() for n, f in lvs_arrays.items()}, block_cdl=cdl)
    results["seconds"] = dict(gds=t_gds, drc=results["drc"].seconds,
                              drc_arrays=max(r.seconds for r in results["drc_arrays"].values()),
                              lvs=results["lvs"].seconds, pex=results["pex"].seconds, xor=t_xor)
    return results


def _fresh(path: Path) -> None:
    import shutil
    if path.exists():
        shutil.rmtree(path)


def layout_problems(res: dict) -> list[str]:
    problems = []
    if not res["drc"].clean:
        problems.append(f"DRC on the cell: {res['drc'].violations}")
    for name, r in res["drc_arrays"].items():
        if not r.clean:
            problems.append(f"DRC on the abutment {name}: {r.violations}")
    for name, r in res["lvs_arrays"].items():
        if not r.match:
            problems.append(f"LVS on the abutment {name}: netlists do not match")
    if not res["lvs"].match:      # by name, or by position (exitswing.signoff.lvs.run_lvs)
        problems.append("LVS: netlists do not match: " + "; ".join(res["lvs"].mismatches[:3]))
    if res["xor_equal"]:
        problems.append(f"XOR: equal to kit cells {res['xor_equal']}")
    return problems


# The measured table's figures, in this order (definitions: exitswing/sim/measure.py and
# independent.py); the per-rate eye heights follow eye_width_ps.
TABLE_FIGURES = (
    "settled_swing_mVppd", "dc_swing_mVppd", "eye_height_mV", "eye_width_ps", "max_rate_Gbps",
    "tail_current_mA", "load_current_mA", "predriver_current_mA", "output_stage_current_mA",
    "power_predriver_mW", "power_output_stage_mW", "power_total_mW", "energy_per_bit_pJ",
    "delay_A_to_TX_rise_ps", "delay_A_to_TX_fall_ps", "delay_A_to_TX_ps",
    "inv1_delay_rise_ps", "inv1_delay_fall_ps", "inv1_delay_ps",
    "a_capacitance_fF", "ref_input_capacitance_fF",
)
PROBED_FIGURES = ("skew_rise_ps", "skew_fall_ps")     # where the cell names its pair's gates
# The headline figures whose difference between the netlist forms the datasheet shows.
HEADLINE_FIGURES = ("settled_swing_mVppd", "eye_height_mV", "eye_width_ps", "delay_A_to_TX_rise_ps",
                    "delay_A_to_TX_fall_ps", "max_rate_Gbps")


def table_figures(figures: dict) -> dict:
    """The measured-table subset of a corner's figures (numbers, or the word closed for an eye)."""
    out = {k: figures[k] for k in TABLE_FIGURES}
    out.update({k: figures[k] for k in PROBED_FIGURES if k in figures})
    out.update({k: v for k, v in figures.items() if k.startswith(("eye_height_", "eye_width_"))
                and k.endswith(("Gbps_mV", "Gbps_ps"))})
    return {k: (v if isinstance(v, str) else float(v)) for k, v in out.items()}


def figure_problems(form: str, corner: str, figures: dict, spec) -> list[str]:
    """The gates on one form and corner: output sense, the stimulus eye at A at every simulated
    rate (a closed stimulus is a bench failure), and agreement with the independent benches."""
    from .sim.agreement import agreement, sense_ok, stimulus_ok
    from .sim.characterise import split

    own, indep, stimulus = split(figures)
    where = f"{form} {corner}"
    problems = []
    if not sense_ok(own["sense_correlation"], spec):
        problems.append(f"{where}: output sense wrong (correlation {own['sense_correlation']:.2f})")
    for tag, fraction in stimulus.items():
        if not stimulus_ok(fraction, spec):
            problems.append(f"{where}: bench failure, stimulus eye at A {fraction:.3f} x VDD at {tag} "
                            f"(needs {spec.bench.stimulus_eye_min_fraction_of_vdd:g})")
    problems += [f"{where} at {spec.prbs.rate_Gbps:g} Gb/s: {p}" for p in agreement(own, indep, spec)]
    return problems


def simulation_netlist(cell: str, pex, form: str, out_dir: Path) -> Path:
    """The extracted netlist in one form (exitswing/sim/forms.py), the nets the layout labels for
    probing taken back inside (internal nodes of the DUT): what every bench of the cell simulates."""
    from .sim.forms import form_netlist, internal_nets
    netlist = form_netlist(form, pex.netlist, Path(out_dir) / f"{cell}_{form}.spice")
    return internal_nets(netlist, cell, probe_nets(cell), netlist)


def characterise_cell(cell: str, pex, sim_dir: Path, jobs: int = 4) -> dict:
    """ngspice on the extracted netlist in both forms (exitswing/sim/forms.py) at every spec
    corner, all runs sharing `jobs` slots, with the gates on the figures; the sign-off form's
    spec misses are checked against NOT_MET.md."""
    from .not_met import compare, drive_misses, read_rows, spec_misses
    from .sim import a_drive, deckcheck
    from .sim.benches import bench_dut
    from .sim.characterise import bisect_max_rates, measure_corner, plan, rate_tag, run_all, split
    from .sim.spec import load_spec

    spec = load_spec()
    probes = tuple(cell_spec(cell).get("probes", {}).get("pair_gates", ()))
    _fresh(sim_dir)
    sim_dir.mkdir(parents=True)
    plans, duts = {}, {}
    netlists = {form: simulation_netlist(cell, pex, form, sim_dir) for form in spec.extraction.forms}
    for form, netlist in netlists.items():
        duts[form] = bench_dut(netlist, cell, sim_dir / f"{cell}_{form}_bench.spice")
        for corner in spec.corners:
            plans[form, corner] = plan(duts[form], corner, sim_dir / form, spec, probes)
    seconds = run_all(list(plans.values()), jobs)
    flat = {key: measure_corner(p, spec, seconds) for key, p in plans.items()}
    seconds.update(bisect_max_rates(plans, spec, flat, jobs))
    figures = {form: {c: flat[form, c] for c in spec.corners} for form in spec.extraction.forms}
    # A's drive limit on the sign-off form: its Liberty's max_transition (exitswing/sim/a_drive.py)
    drives = a_drive.report_json(a_drive.characterise(duts[spec.extraction.signoff_form], spec,
                                                      sim_dir / "drive", jobs))
    problems = [p for (form, corner) in plans for p in figure_problems(form, corner, figures[form][corner], spec)]
    problems += a_drive.agreement_problems(drives, spec)     # A's transitions against the lone-edge bench
    problems += deckcheck.cell_deck_problems(sim_dir, spec, cell)     # every deck simulated, read back
    misses = [m for form in spec.extraction.forms
              for m in spec_misses(cell, {c: split(f)[0] for c, f in figures[form].items()}, spec, form)]
    misses += drive_misses(cell, drives, spec)
    problems += compare(misses, read_rows(), cell)
    tag = rate_tag(spec.prbs.rate_Gbps)
    return {"figures": figures, "misses": misses, "netlists": netlists, "drives": drives,
            "table": {form: {c: table_figures(split(f)[0]) for c, f in by_corner.items()}
                      for form, by_corner in figures.items()},
            "stimulus": {form: {c: split(f)[2] for c, f in by_corner.items()} for form, by_corner in figures.items()},
            "problems": problems, "sim_seconds": sum(seconds.values()),
            "eye_png": {c: sim_dir / spec.extraction.signoff_form / c / f"eye_{tag}.png" for c in spec.corners}}


def write_layout_views(cell: str, gds: Path) -> float:
    """The views every cell has from its signed-off GDS: the LEF and the block-level netlist.
    Returns the cell's area (um2)."""
    from .lef import write_lef
    write_lef(gds, cell, cell_spec(cell), cell_dir(cell) / f"{cell}.lef")
    write_block_netlist(schematic(cell), cell, block_netlist_path(cell))
    return cell_area_um2(gds, cell)


def cell_area_um2(gds: Path, cell: str) -> float:
    """The cell's area from its GDS (its bounding box, the template's outline), as the views give it."""
    lib = gdstk.read_gds(gds)
    (x0, y0), (x1, y1) = next(c for c in lib.cells if c.name == cell).bounding_box()
    return round((x1 - x0) * (y1 - y0), 2)


def write_views(cell: str, area_um2: float, char: dict) -> None:
    """A CMOS-input cell's measured table (Markdown and JSON), datasheet and drive report."""
    write_views_from(cell, measured_from(char, area_um2), char["drives"], cell_dir(cell))


def measured_from(char: dict, area_um2: float) -> dict:
    """A CMOS-input cell's measured table (both forms, every corner, the stimulus eye at A), as the
    JSON holds it."""
    from .rx_build import measured_from as forms_table
    from .sim.spec import load_spec
    return {**forms_table(char, area_um2),
            "stimulus_eye_A_fraction": char["stimulus"][load_spec().extraction.signoff_form]}


def eye_png_path(cell: str) -> str:
    """Where the build leaves the typical eye diagram of the sign-off form (the datasheet names it)."""
    from .sim.characterise import rate_tag
    from .sim.spec import load_spec
    spec = load_spec()
    return _repo_relative(BUILD_DIR / cell / "sim" / spec.extraction.signoff_form / "typical"
                          / f"eye_{rate_tag(spec.prbs.rate_Gbps)}.png")


def write_views_from(cell: str, measured: dict, drives: dict, out_dir: Path) -> dict[str, str]:
    """The measured table (JSON, Markdown), the datasheet and the drive report of `measured` and
    `drives` into out_dir; returns file name -> text (exitswing.freshness compares the committed
    files with these)."""
    from .datasheet import write_measured_views
    return {**write_measured_views(cell, cell_spec(cell), measured, out_dir, headline=HEADLINE_FIGURES,
                                   eye_png=eye_png_path(cell), bench=BENCH_TEXT, extraction=EXTRACTION_TEXT),
            **write_drive_report(cell, drives, out_dir)}


def write_drive_report(cell: str, drives: dict, out_dir: Path) -> dict[str, str]:
    """A's drive report (exitswing/sim/a_drive.py): <cell>_drive.json and the Markdown written from
    it; returns file name -> text."""
    from .sim import a_drive
    from .sim.spec import load_spec
    text = json.dumps(drives, indent=1, sort_keys=True) + "\n"
    md = a_drive.report_md(cell, drives, load_spec())
    (Path(out_dir) / f"{cell}_drive.json").write_text(text)
    (Path(out_dir) / f"{cell}_drive.md").write_text(md)
    return {f"{cell}_drive.json": text, f"{cell}_drive.md": md}


def em_findings(cell: str, gds: Path, table: dict) -> list:
    """The EM gate (exitswing/signoff/em.py) on the signed-off GDS: the elements its generator wrote
    beside it, the currents of every netlist form and corner of the characterisation."""
    from .signoff import em
    elements = em.read_elements(gds)
    return em.check(gds, cell, elements, em.corner_figures(table, em.figure_names(elements)))


def _repo_relative(path: Path) -> str:
    from . import ROOT
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


BENCH_TEXT = ("ngspice 45 with the kit's .spiceinit and cornerMOSlv/cornerRES, one thread per run. PRBS 2^7-1 "
              "from an ideal source (20 ps edges) through two kit sg13g2_inv_16 into A (A is about one inv_8 "
              "input; the bench checks that the eye at A stays >= 0.8 VDD at every corner and rate reported); "
              "VBN from a diode-connected sg13_lv_nmos fed by the spec's reference current and decoupled by "
              "10 pF; each output through a 100 fF pad load, an ideal lossless 50 ohm 1 ns line and 100 fF, "
              "terminated by 50 ohm to VDD at the receiver. The pre-driver, the loads and the terminations "
              "each have a supply of their own (a bench-only copy of the netlist moves the rppd loads' VDD "
              "terminal to a port of its own). Settled swing: ones minus zeros at the eye centre over bits "
              "with at least three equal bits before and an equal bit after; DC swing: A held high and low; "
              "eye height: min of ones minus max of zeros at the best phase, or closed; eye width: the "
              "opening at a 0 mV slicer; tail current: the tail's DC current; load current: the larger "
              "of the two rppd loads' DC currents, A held high and low; currents and powers: each "
              "supply's mean over whole PRBS periods; energy per bit: total power over the rate; delays: A at "
              "50 % to the TX differential zero crossing over edges with at least three equal bits on each "
              "side; inv1: one stage of a chain of the kit's sg13g2_inv_1 (FO1) in the same bench. Every "
              "figure is checked at every corner at 10 Gb/s by a bench of its own: DC (swing), single-edge "
              "(tail current on the VSS side; load current, the VSS side less the terminations; inv1), "
              "history (each settled edge replayed with 24 bits of "
              "history), power (the PRBS half a period on) and isolated bits (eye, maximum rate). The eye "
              "figures hold for that drive at A (A's 20-80 % time about 14 ps at typical): a slower drive "
              "closes the eye sooner than its 20-80 % time says, and A's max_transition in the Liberty is the "
              "largest transition at which the eye targets still hold over the drives of the drive report "
              "(the cell's _drive.md beside this file; the smallest indexed transition where none does).")
EXTRACTION_TEXT = ("klayout-pex 0.6.12, 2.5D engine, capacitance with coupling (CC), on the GDS signed off by the "
                   "kit's DRC and LVS. Sign-off form: kpex's one device per drawn finger (identical parallel "
                   "fingers folded into one m=N instance, which is the same circuit); the other form merges the "
                   "fingers into one ng=N device, whose model gives the outer gate fringe of one finger only "
                   "(cfrw = 2e-16/ng). Both forms are measured; the difference is shown below.")


def _fmt(v) -> str:
    return v if isinstance(v, str) else f"{v:.4g}"


def print_figures(char: dict) -> None:
    """The redefined figures at every corner on both netlist forms, and the stimulus eye at A."""
    for form, by_corner in char["table"].items():
        print(f"  {form} netlist:")
        for corner, figs in by_corner.items():
            print(f"    {corner}: " + ", ".join(f"{k} {_fmt(v)}" for k, v in figs.items()
                                                  if not (k.startswith("eye_height_") and k.endswith("Gbps_mV"))))
        for corner, stim in char["stimulus"].get(form, {}).items():
            print(f"    {corner} stimulus eye at A (x VDD): " + ", ".join(f"{t} {v:.3f}" for t, v in stim.items()))


def main(argv: list[str] | None = None) -> int:
    from .kit import NoKitError
    from .not_met import write_figure_rows

    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="*", help="cells to build (default: every cells/<NAME>/layout.py)")
    ap.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (one thread each)")
    ap.add_argument("--mp", type=int, default=1, help="run_drc.py --mp per DRC run (1 is fastest on a cell)")
    ap.add_argument("--update-not-met", action="store_true",
                    help="write the cell's measured misses into NOT_MET.md (a developer's step; the gate "
                         "still compares the file with the fresh figures on every build and in the tests)")
    args = ap.parse_args(argv)
    try:
        kit.kit_root()          # an unknown kit stops the build before any work
    except NoKitError as e:
        print(f"exitswing.build: {e}", file=sys.stderr)
        return 2
    failed = False
    extracted = {}          # cell -> its extraction, for the link
    for cell in args.cells or cell_names():
        out_dir = BUILD_DIR / cell
        start = time.monotonic()
        res = signoff_layout(cell, out_dir, args.mp)
        problems = layout_problems(res)
        summary = {
            "cell": cell,
            "gds": str(res["gds"]),
            "drc_cell_violations": res["drc"].total,
            "drc_abutment_violations": {n: r.total for n, r in res["drc_arrays"].items()},
            "lvs_abutment_match": {n: r.match for n, r in res["lvs_arrays"].items()},
            "lvs_match": res["lvs"].match,
            "xor_equal_kit_cells": res["xor_equal"],
            "pex_engine": res["pex"].engine,
            "pex_total_cap_fF": round(res["pex"].total_cap_fF, 2),
            "seconds": {k: round(v, 1) for k, v in res["seconds"].items()},
        }
        t_char = time.monotonic()
        rx_cell = cell_kind(cell) == "cml_to_cmos"
        if rx_cell:
            from .rx_build import characterise_rx_cell
            char = characterise_rx_cell(cell, res["pex"], out_dir / "sim", jobs=args.jobs)
        else:
            char = characterise_cell(cell, res["pex"], out_dir / "sim", jobs=args.jobs)
        extracted[cell] = char["netlists"]
        # every figure of every form and corner, independent ones included (build output only)
        (out_dir / "figures.json").write_text(json.dumps(char["figures"], indent=1, default=str))
        summary["seconds"]["ngspice_wall"] = round(time.monotonic() - t_char, 1)
        summary["seconds"]["ngspice_cpu_sum"] = round(char["sim_seconds"], 1)
        area_um2 = write_layout_views(cell, res["gds"])      # from the GDS that was signed off
        if rx_cell:
            from .rx_build import write_rx_views
            write_rx_views(cell, area_um2, char)
        else:
            write_views(cell, area_um2, char)
        # Liberty (every corner) and Verilog, from the sign-off form's netlist, checked by the
        # independent benches (exitswing/lib_build.py)
        from .lib_build import build_liberty
        from .sim.spec import load_spec
        signoff = load_spec().extraction.signoff_form
        lib = build_liberty(cell, cell_kind(cell), char["netlists"][signoff], area_um2, out_dir / "liberty", args.jobs,
                            char.get("drives"))
        summary["liberty"] = [_repo_relative(f) for f in lib["files"].values()] + [_repo_relative(lib["verilog"])]
        summary["seconds"]["liberty"] = lib["seconds"]
        char["problems"] += lib["problems"]
        from .signoff import em
        findings = em_findings(cell, res["gds"], char["table"])
        (cell_dir(cell) / f"{cell}_em.md").write_text(em.report(cell, findings))
        tightest = min(findings, key=lambda f: f.margin)
        summary["em_tightest"] = f"{tightest.element}: {tightest.current_mA:.3f} of {tightest.capacity_mA:.3f} mA"
        char["problems"] += em.failures(findings)
        if args.update_not_met:
            write_figure_rows(char["misses"], cell)
            char["problems"] = [p for p in char["problems"] if "NOT_MET.md" not in p]
        summary["figures"] = char["table"]
        summary["eye_png"] = {c: str(p) for c, p in char["eye_png"].items()}
        summary["seconds"]["cell_total"] = round(time.monotonic() - start, 1)
        problems += char["problems"]
        (out_dir / "signoff.json").write_text(json.dumps(summary, indent=1, default=str))
        print(f"== {cell}")
        for k, v in summary.items():
            if k != "figures":
                print(f"  {k}: {v}")
        print_figures(char)
        for m in char["misses"]:
            print(f"  NOT MET {m['figure']}: target {m['target']}, measured {m['measured']}")
        for p in problems:
            print(f"  FAIL {p}")
        failed |= bool(problems)
    from .sim.link import LINK_NAME, RX_CELL, TX_CELL
    if TX_CELL in extracted and RX_CELL in extracted:      # the link of both central cells
        from .not_met import write_figure_rows
        from .rx_build import LINK_REPORT, link_report, run_link
        t_link = time.monotonic()
        link = run_link(extracted[TX_CELL], extracted[RX_CELL], BUILD_DIR / "link", jobs=args.jobs)
        (cell_dir(RX_CELL) / LINK_REPORT).write_text(link_report(link["figures"]))
        if args.update_not_met:
            write_figure_rows(link["misses"], LINK_NAME)
            link["problems"] = [p for p in link["problems"] if "NOT_MET.md" not in p]
        print(f"== link {TX_CELL} -> {RX_CELL} ({time.monotonic() - t_link:.0f} s)")
        for c, f in link["figures"].items():
            print(f"  {c}: " + ", ".join(f"{k} {_fmt(v)}" for k, v in f.items() if k != "probes"))
        for m in link["misses"]:
            print(f"  NOT MET {m['figure']}: target {m['target']}, measured {m['measured']}")
        for p in link["problems"]:
            print(f"  FAIL {p}")
        failed |= bool(link["problems"])
    # the demo block's SDC and corner list name every Liberty file there is (exitswing/timing_setup.py)
    from . import ROOT
    from .timing_setup import write_timing_setup
    write_timing_setup(ROOT)
    from .library import check_library_rows
    from .not_met import read_rows
    for p in check_library_rows(read_rows()):      # unbuilt cells, views, items, damaged copies
        print(f"  FAIL NOT_MET.md: {p}")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
