"""A's drive limit: the largest transition at a CMOS input (A of CMOS2CML_X1) under which the cell's
RX eye still meets [targets] at the corner's eye rate. It is the max_transition its Liberty gives A at
that corner (exitswing/lib_build.py), so that a block a timer passes at A has the eye the datasheet
states; a drive past it is a max_transition violation in the timer, not a silently closed eye.

Drives ([liberty] a_drive_ramp_ps and a_drive_chains in spec.toml), each one PRBS run of the sign-off netlist form at the corner's
[targets] eye_rate_Gbps, [prbs] patterns periods, VBN from the bench mirror, the reference link
(benches.write_prbs_bench, no reference chain):
- ramp_<t>ps, for each t of a_drive_ramp_ps: the PRBS source itself on A, an ideal linear ramp
  whose 20-80 % time is t (0-100 %: t / 0.6);
- chain_<cells>, for each chain of a_drive_chains: the ideal source ([prbs] edge_ps) through those kit
  standard cells into A (an inverter pair or one buffer: A in phase).

Figures of one drive run (measure.py's eye definitions):
- a_transition_ps: A's 20-80 % time of VDD at every settled source edge (settled_run_bits equal
  bits before and after it): the first 20 % crossing in the edge's direction after the source's
  ramp starts, to the first 80 % crossing after that; the mean over rising edges and over falling
  edges, the larger of the two (a timer's max_transition bounds both);
- eye_height_mV, eye_width_ps: the eye at the RX input, as measure.prbs_figures defines them;
- meets: eye height >= [targets] eye_height_min_mV and eye width / UI >= eye_opening_min_UI (a
  closed eye never meets);
- sense: Y must follow the source (a drive with the wrong polarity is a bench failure).

A's rise, fall and transition of every drive are measured again on a bench of their own
(exitswing/sim/a_drive_independent.py: one rising and one falling step of the drive into A, each
after a settled window, and a measurement of its own), run by `characterise` beside the PRBS runs
(run_root/independent/<corner>/<drive>) and kept in the report (`independent`); agreement_problems
is the build's gate on the two.

The limit at a corner (limit_of): the drives in order of a_transition_ps; the limit is the
a_transition_ps of the last drive before the first one that misses the targets (every drive of a
smaller or equal transition meets them); None when the drive of the smallest transition already
misses. `past` is that first missing drive: one step past the limit.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from exitswing.sim import a_drive_independent, measure
from exitswing.sim.benches import PrbsBench, write_prbs_bench
from exitswing.sim.characterise import run_all_dirs
from exitswing.sim.netlist import Dut
from exitswing.sim.spec import CLOSED, Spec

SLEW = (0.2, 0.8)       # the kit's slew thresholds (its Liberty: slew_lower/upper_threshold_pct 20/80)


class DriveError(RuntimeError):
    """A drive run that cannot be judged (no answering crossing, wrong polarity): never a pass."""


@dataclass(frozen=True)
class Drive:
    name: str
    cells: tuple[str, ...]           # kit cells from the source to A; () for an ideal ramp on A
    ramp_ps: float | None            # the ideal ramp's 20-80 % time (cells == ())

    @property
    def edge_s(self) -> float | None:
        """The source's 0-100 % ramp for an ideal ramp on A (None: [prbs] edge_ps)."""
        return None if self.ramp_ps is None else self.ramp_ps * 1e-12 / (SLEW[1] - SLEW[0])


def ramp(t_ps: float) -> Drive:
    return Drive(f"ramp_{t_ps:g}ps".replace(".", "p"), (), float(t_ps))


def chain(cells) -> Drive:
    cells = tuple(cells)
    return Drive("chain_" + "_".join(c.removeprefix("sg13g2_") for c in cells), cells, None)


def drives(spec: Spec) -> list[Drive]:
    """Every drive of [liberty] a_drive_ramp_ps and a_drive_chains: the ideal ramps, then the chains."""
    return [ramp(t) for t in spec.liberty.a_drive_ramp_ps] + [chain(c) for c in spec.liberty.a_drive_chains]


def write_drive_bench(dut: Dut, spec: Spec, corner: str, drive: Drive, run_dir: Path) -> PrbsBench:
    c = spec.corner(corner)
    return write_prbs_bench(dut, spec, c, spec.targets.eye_rate_Gbps[corner], Path(run_dir), ref_chain=False,
                            driver=drive.cells, edge_s=drive.edge_s)


def a_transition_ps(bench: PrbsBench, spec: Spec, grid: dict[str, np.ndarray]) -> dict[str, float]:
    """A's mean 20-80 % rise and fall times over the settled source edges (module text)."""
    t, a = grid["time"], grid["v(a)"]
    vdd = bench.corner.vdd_V
    rise_src, fall_src = measure._settled_edges(bench, spec)
    out = {}
    for edge, starts, rising in (("rise", rise_src, True), ("fall", fall_src, False)):
        lo_level, hi_level = SLEW if rising else (SLEW[1], SLEW[0])
        pick = 0 if rising else 1          # _crossings gives (rising, falling)
        first = measure._crossings(t, a, lo_level * vdd)[pick]
        second = measure._crossings(t, a, hi_level * vdd)[pick]
        # a settled edge holds its level settled_run_bits bits: a weak drive may take that long;
        # the source's ramp starts edge_s / 2 before the middle-of-edge time _settled_edges gives
        held = spec.prbs.settled_run_bits * bench.ui_s
        t_first = measure._first_after(first, starts - bench.edge_s / 2, held)
        t_second = measure._first_after(second, t_first, held)
        times = t_second - t_first
        if len(times) == 0 or np.isnan(times).any():
            raise DriveError(f"{bench.run_dir}: A has no {int(SLEW[0] * 100)}-{int(SLEW[1] * 100)} % {edge} "
                             "crossing after a settled source edge")
        out[edge] = float(np.mean(times) * 1e12)
    return out


def meets_targets(height, width_ps, rate_Gbps: float, spec: Spec) -> bool:
    if height == CLOSED or width_ps == CLOSED:
        return False
    return height >= spec.targets.eye_height_min_mV and width_ps * rate_Gbps * 1e-3 >= spec.targets.eye_opening_min_UI


def drive_figures(bench: PrbsBench, spec: Spec) -> dict:
    grid = measure.uniform_waves(bench, spec)
    f = measure.prbs_figures(bench, spec, grid, with_delays=False)
    if f["sense"] != 1:
        raise DriveError(f"{bench.run_dir}: the RX does not follow the source (r = {f['sense_correlation']:.2f})")
    slew = a_transition_ps(bench, spec, grid)
    return {"a_transition_ps": max(slew.values()), "a_rise_ps": slew["rise"], "a_fall_ps": slew["fall"],
            "eye_height_mV": f["eye_height_mV"], "eye_width_ps": f["eye_width_ps"],
            "meets": meets_targets(f["eye_height_mV"], f["eye_width_ps"], bench.rate_Gbps, spec)}


def run_drives(dut: Dut, spec: Spec, plan: dict[str, list[Drive]], run_root: Path, jobs: int | None) -> dict[str, dict]:
    """corner -> drive name -> figures, for the drives planned at each corner (one run folder each
    under run_root/<corner>/<drive>), all runs sharing `jobs` slots."""
    benches = {(c, d.name): write_drive_bench(dut, spec, c, d, Path(run_root) / c / d.name)
               for c, ds in plan.items() for d in ds}
    run_all_dirs([b.run_dir for b in benches.values()], jobs)
    out: dict[str, dict] = {c: {} for c in plan}
    for (c, name), b in benches.items():
        out[c][name] = drive_figures(b, spec)
    return out


def limit_of(figures: dict[str, dict]) -> tuple[str | None, str | None]:
    """(the drive at the limit, the drive one step past it) among one corner's drive figures
    (module text); None for the first when the smallest transition already misses, None for the
    second when every drive meets the targets."""
    at = None
    # by transition; at an equal transition a miss comes first: the limit holds only below it
    for name in sorted(figures, key=lambda n: (figures[n]["a_transition_ps"], figures[n]["meets"])):
        if not figures[name]["meets"]:
            return at, name
        at = name
    return at, None


INDEPENDENT_DIR = "independent"     # under characterise's run_root: the lone-edge benches


def run_independent(dut: Dut, spec: Spec, plan: dict[str, list[Drive]], run_root: Path,
                    jobs: int | None) -> dict[str, dict]:
    """corner -> drive name -> A's a_rise_ps, a_fall_ps and a_transition_ps on the lone-edge bench of
    exitswing/sim/a_drive_independent.py (one run folder each under run_root/<corner>/<drive>)."""
    benches = a_drive_independent.write_benches(dut, spec, plan, Path(run_root))
    run_all_dirs([b.run_dir for b in benches], jobs)
    return a_drive_independent.figures_of(benches)


def characterise(dut: Dut, spec: Spec, run_root: Path, jobs: int | None) -> dict[str, dict]:
    """Every drive at every corner; per corner the figures, the limit (ps, or None) and the drives
    at it and one step past it, and every drive's A transition on the independent bench."""
    all_drives = drives(spec)
    plan = {c: all_drives for c in spec.corners}
    figures = run_drives(dut, spec, plan, run_root, jobs)
    independent = run_independent(dut, spec, plan, Path(run_root) / INDEPENDENT_DIR, jobs)
    out = {}
    for c, figs in figures.items():
        at, past = limit_of(figs)
        out[c] = {"drives": figs, "at": at, "past": past,
                  "limit_ps": figs[at]["a_transition_ps"] if at else None, "independent": independent[c]}
    return out


def agreement_problems(report: dict, spec: Spec) -> list[str]:
    """The build's gate on a drive report (report_json's dict): every drive's A rise, fall and
    transition, and the limit, against the report's own independent figures
    (a_drive_independent.agreement); a corner without them is a problem."""
    missing = [c for c, r in report.items() if "independent" not in r]
    if missing:
        return [f"A drive {c}: no independent figures in the report" for c in missing]
    return a_drive_independent.agreement(report, {c: r["independent"] for c, r in report.items()}, spec)


# ---- the committed report (cells/<CELL>/<CELL>_drive.json and .md) -----------------------------------

def report_json(results: dict[str, dict]) -> dict:
    """What the build commits of `characterise`: per corner every drive's figures, the limit and the
    drives at it and past it (JSON-ready: closed eyes stay the word closed), and every drive's A
    rise, fall and transition on the independent bench (`independent`)."""
    return {c: {"limit_ps": r["limit_ps"], "at": r["at"], "past": r["past"],
                "drives": {n: {k: (v if isinstance(v, (str, bool)) else float(v)) for k, v in f.items()}
                           for n, f in r["drives"].items()},
                "independent": {n: {k: float(v) for k, v in f.items()} for n, f in r["independent"].items()}}
            for c, r in results.items()}


def _v(v) -> str:
    return v if isinstance(v, str) else f"{v:.4g}"


def report_md(cell: str, report: dict, spec: Spec) -> str:
    """The drive report as Markdown (written from report_json's dict, so the two cannot differ)."""
    tg = spec.targets
    lines = [f"# {cell}: the drive at A and the eye", "",
             "Written by `make` (exitswing/sim/a_drive.py). Each drive is one PRBS 2^7-1 run of the sign-off",
             "netlist at the corner's eye rate into the reference link (VBN from the bench mirror); A's transition",
             "is its 20-80 % time (the slower of the mean rise and the mean fall over settled edges); the eye is",
             f"the RX eye of the datasheet. Targets: height >= {tg.eye_height_min_mV:g} mV, opening at 0 mV >= "
             f"{tg.eye_opening_min_UI:g} UI. A's max_transition in",
             f"`{cell}__<corner>.lib` is the transition of the drive at the limit: the largest one whose eye",
             "meets the targets with every drive of a smaller transition meeting them too. The bench's own",
             "stimulus is chain_inv_16_inv_16 ([bench] driver_cells).", ""]
    if set(report) != set(spec.corners):
        raise DriveError(f"the drive report has corners {sorted(report)}, the spec {sorted(spec.corners)}")
    for c in spec.corners:              # the spec's order (the JSON keeps its keys sorted)
        r = report[c]
        rate = tg.eye_rate_Gbps[c]
        limit = "none: no drive tried meets the targets" if r["limit_ps"] is None else f"{r['limit_ps']:.4g} ps ({r['at']})"
        lines += [f"## {c} ({rate:g} Gb/s): limit {limit}; one step past: "
                  + (f"{r['past']}" if r["past"] else "none (every drive meets the targets)"), "",
                  "| drive | A rise (ps) | A fall (ps) | A transition (ps) | eye height (mV) | eye width (ps) | meets |",
                  "|---|---:|---:|---:|---:|---:|---|"]
        for n, f in sorted(r["drives"].items(), key=lambda kv: (kv[1]["a_transition_ps"], kv[0])):
            lines.append(f"| {n} | {_v(f['a_rise_ps'])} | {_v(f['a_fall_ps'])} | {_v(f['a_transition_ps'])} | "
                         f"{_v(f['eye_height_mV'])} | {_v(f['eye_width_ps'])} | {'yes' if f['meets'] else 'no'} |")
        lines.append("")
    return "\n".join(lines)


def limits_s(report: dict) -> dict[str, float | None]:
    """Each corner's drive limit in seconds (None: no drive meets the targets)."""
    return {c: None if r["limit_ps"] is None else r["limit_ps"] * 1e-12 for c, r in report.items()}
