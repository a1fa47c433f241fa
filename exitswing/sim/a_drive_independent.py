"""A's transition under each drive of exitswing/sim/a_drive.py, by a bench and a measurement of their own
(issue 31): nothing here calls measure.py or a_drive's measurement, and a_drive's PRBS deck is not used.

The lone-edge bench (write_lone_edge_bench), one run folder per corner and drive: the ideal source
makes one rising and then one falling step, through the drive's kit cells into A of the DUT (the
sign-off netlist as a_drive simulates it), or, for an ideal ramp (ramp_<t>ps), on A itself with a
0-100 % time of t / (0.8 - 0.2) (computed here); chains get [prbs] edge_ps. The DUT is biased by the
bench mirror and sits on the reference link, as in the PRBS benches (benches.py's shared deck pieces:
header, supplies, bias, link, driver chain; the deck and its times are this module's). The transient
starts from the operating point with the source low; the rising step comes START_S later, the falling
step a settling window after it (benches.edge_window_s: three line delays and 1 ns, so the line's
reflections have died out too), and the run stops AFTER_FALL_S after the falling step.

The measurement (edge_transition_ps), on ngspice's own time points (linear between them): for the
step that starts at t_step, the far level's (80 % of VDD rising, 20 % falling) first crossing after
t_step, then the last crossing of the near level (20 % rising, 80 % falling) before it; the
transition is the time between the two. The node must sit within SETTLED_FRACTION x VDD of its rail
at the step (a node not settled fails), and the far crossing must come within the corner's
settled_run_bits UI after the step (the span a_drive's settled PRBS edges hold their level); no
crossing fails. Per drive: a_rise_ps, a_fall_ps and a_transition_ps, the larger of the two.

The agreement (agreement) with a drive report (a_drive.report_json's dict), each comparison within
tolerance_ps of the independent value ([agreement] a_transition_rel of it or a_transition_abs_ps):
- every drive of every corner: its rise, fall and transition;
- the limit (the report's limit_ps, which becomes A's max_transition in the Liberty): the independent
  transition of the drive at it; no drive that misses the eye targets has an independent transition
  at or under the limit, the drive past it included;
- where the report has no limit (no drive meets the targets), the drive it calls past has the
  smallest independent transition.
liberty_problems holds each corner's Liberty A max_transition to the same limit checks. A corner,
drive or figure missing on either side, or not a number, is a problem.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from exitswing.sim import benches
from exitswing.sim.netlist import Dut
from exitswing.sim.runner import WAVES, read_waves, write_run_folder
from exitswing.sim.spec import Corner, Spec

LOW_FRACTION, HIGH_FRACTION = 0.2, 0.8     # the kit's slew thresholds (20-80 % of VDD)
SETTLED_FRACTION = 0.01   # at each step the node must sit this close to its rail (x VDD)
START_S = 0.2e-9          # the rising step's start: the run starts from the operating point (settled)
AFTER_FALL_S = 0.5e-9     # simulated after the falling step: longer than any corner's within_s (checked)

# Binary rounding only: a value exactly at its limit passes.
_ROUNDING = 1e-9

FIGURES = ("a_rise_ps", "a_fall_ps", "a_transition_ps")


class IndependentDriveError(RuntimeError):
    """A lone-edge run that cannot be measured (no crossing, a node not settled): never a pass."""


def tolerance_ps(independent_ps: float, spec: Spec) -> float:
    """How far a figure may be from its independent value (ps): spec.toml [agreement] a_transition_rel
    of it or a_transition_abs_ps, whichever is larger (why: the comment there)."""
    ag = spec.agreement
    return max(ag.a_transition_rel * abs(independent_ps), ag.a_transition_abs_ps)


@dataclass
class LoneEdgeBench:
    run_dir: Path
    corner: Corner
    drive: str                # the drive's name (a_drive's)
    t_rise_s: float           # start of the source's rising step
    t_fall_s: float           # start of the source's falling step
    within_s: float           # the far crossing must come within this after a step's start


def _n(x: float) -> str:
    return f"{x:.9g}"


def _within_s(spec: Spec, corner: str) -> float:
    return spec.prbs.settled_run_bits / (spec.targets.eye_rate_Gbps[corner] * 1e9)


def _times(spec: Spec) -> tuple[float, float, float]:
    longest = max(_within_s(spec, c) for c in spec.corners)
    if longest > AFTER_FALL_S:
        raise ValueError(f"the falling edge may answer up to {longest * 1e12:.0f} ps after its step, the bench "
                         f"simulates {AFTER_FALL_S * 1e12:.0f} ps after it")
    t_rise = START_S
    t_fall = t_rise + benches.edge_window_s(spec)
    return t_rise, t_fall, t_fall + AFTER_FALL_S


def _pwl(t_rise: float, t_fall: float, edge_s: float, vdd: float) -> str:
    points = [(0.0, 0.0), (t_rise, 0.0), (t_rise + edge_s, vdd), (t_fall, vdd), (t_fall + edge_s, 0.0)]
    return "PWL(" + " ".join(f"{_n(a)} {_n(b)}" for a, b in points) + ")"


def _tran(spec: Spec, tstop: float, vectors: list[str]) -> list[str]:
    tstep = spec.sim.tstep_ps * 1e-12
    # tmax = tstep: no step between ngspice's time points longer than the grid the figures compare to
    return [f".tran {_n(tstep)} {_n(tstop)} 0 {_n(tstep)}", ".control", "set wr_singlescale", "set wr_vecnames",
            "run", f"wrdata {WAVES} " + " ".join(vectors), ".endc", ".end"]


def source_edge_s(spec: Spec, drive) -> float:
    """The source's 0-100 % edge: an ideal ramp's 20-80 % time over the 60 % between the thresholds,
    else [prbs] edge_ps (the ideal source ahead of a chain)."""
    if drive.cells:
        return spec.prbs.edge_ps * 1e-12
    return drive.ramp_ps * 1e-12 / (HIGH_FRACTION - LOW_FRACTION)


def write_lone_edge_bench(dut: Dut, spec: Spec, corner: str, drive, run_dir: Path) -> LoneEdgeBench:
    """One drive (drive.cells: the kit cells from the source to A, () for an ideal ramp on A, whose
    20-80 % time is drive.ramp_ps) at one corner (module text)."""
    c = spec.corner(corner)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    dut_file = dut.write_ngspice(run_dir / benches.DUT_SUBCKT_FILE)
    t_rise, t_fall, tstop = _times(spec)
    lines = benches._header(f"lone-edge bench: A's transition under {drive.name}, one rising and one falling step",
                            c, dut_file)
    lines += [*benches._supplies(c.vdd_V),
              f"VSRC src 0 {_pwl(t_rise, t_fall, source_edge_s(spec, drive), c.vdd_V)}",
              *benches._driver_chain(spec, "src", "a", "drv", tuple(drive.cells)),
              *benches._bias(spec, "vbn"),
              benches._dut(dut, "a", "vbn"),
              *benches._link(spec, "vterm")]
    lines += _tran(spec, tstop, ["v(src)", "v(a)"])
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)
    return LoneEdgeBench(run_dir, c, drive.name, t_rise, t_fall, _within_s(spec, corner))


# ---- the measurement -----------------------------------------------------------------------------------

def _level_times(t: np.ndarray, v: np.ndarray, level: float, upward: bool) -> np.ndarray:
    """Every time v passes `level` going up (upward) or down, linear between the time points."""
    d = v - level
    if upward:
        i = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    else:
        i = np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def edge_transition_ps(t: np.ndarray, v: np.ndarray, vdd: float, t_step: float, rising: bool,
                       within_s: float) -> float:
    """The 20-80 % time of the edge that answers a step starting at t_step (module text)."""
    near, far = (LOW_FRACTION, HIGH_FRACTION) if rising else (HIGH_FRACTION, LOW_FRACTION)
    v_step = float(np.interp(t_step, t, v))
    rail = 0.0 if rising else vdd
    if abs(v_step - rail) > SETTLED_FRACTION * vdd:
        raise IndependentDriveError(f"at the {'rising' if rising else 'falling'} step ({t_step * 1e12:.1f} ps) the "
                                    f"node sits at {v_step:.4f} V, not settled within {SETTLED_FRACTION:g} x VDD "
                                    f"of {rail:g} V")
    far_times = _level_times(t, v, far * vdd, rising)
    far_times = far_times[far_times > t_step]
    if len(far_times) == 0 or far_times[0] - t_step > within_s:
        raise IndependentDriveError(f"no {int(far * 100)} % crossing within {within_s * 1e12:.0f} ps of the "
                                    f"{'rising' if rising else 'falling'} step at {t_step * 1e12:.1f} ps")
    t_far = float(far_times[0])
    near_times = _level_times(t, v, near * vdd, rising)
    near_times = near_times[(near_times > t_step) & (near_times < t_far)]
    if len(near_times) == 0:
        raise IndependentDriveError(f"no {int(near * 100)} % crossing between the step at {t_step * 1e12:.1f} ps "
                                    f"and the {int(far * 100)} % crossing")
    return (t_far - float(near_times[-1])) * 1e12


def bench_figures(bench: LoneEdgeBench) -> dict[str, float]:
    """a_rise_ps, a_fall_ps and a_transition_ps (the larger of the two) of one lone-edge run."""
    w = read_waves(bench.run_dir / WAVES)
    t, a = w["time"], w["v(a)"]
    vdd = bench.corner.vdd_V
    rise = edge_transition_ps(t, a, vdd, bench.t_rise_s, True, bench.within_s)
    fall = edge_transition_ps(t, a, vdd, bench.t_fall_s, False, bench.within_s)
    return {"a_rise_ps": rise, "a_fall_ps": fall, "a_transition_ps": max(rise, fall)}


# ---- the runs ------------------------------------------------------------------------------------------

def write_benches(dut: Dut, spec: Spec, drives_by_corner: dict[str, list], run_root: Path) -> list[LoneEdgeBench]:
    """A lone-edge bench for every drive planned at each corner (run_root/<corner>/<drive>)."""
    return [write_lone_edge_bench(dut, spec, corner, d, Path(run_root) / corner / d.name)
            for corner, ds in drives_by_corner.items() for d in ds]


def figures_of(benches_run: list[LoneEdgeBench]) -> dict[str, dict[str, dict[str, float]]]:
    """corner -> drive name -> figures, from benches already run."""
    out: dict[str, dict] = {}
    for b in benches_run:
        out.setdefault(b.corner.name, {})[b.drive] = bench_figures(b)
    return out


# ---- agreement -----------------------------------------------------------------------------------------

def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and not np.isnan(v)


def _off(value: float, independent_ps: float, spec: Spec) -> bool:
    tol = tolerance_ps(independent_ps, spec)
    return not abs(value - independent_ps) <= tol * (1 + _ROUNDING) + _ROUNDING * abs(independent_ps)


def agreement(report: dict, independent: dict, spec: Spec) -> list[str]:
    """Disagreements of a drive report (corner -> limit_ps, at, past, drives) with the independent
    figures (corner -> drive -> figures), one line each (module text); [] when all agree."""
    problems = []
    for corner in spec.corners:
        if corner not in report or corner not in independent:
            problems.append(f"A drive {corner}: missing ({'report' if corner not in report else 'independent'})")
            continue
        r, ind = report[corner], independent[corner]
        drives = r.get("drives", {})
        for name in sorted(set(drives) | set(ind)):
            if name not in drives or name not in ind:
                side = "report" if name not in drives else "independent"
                problems.append(f"A drive {corner} {name}: missing ({side})")
                continue
            for key in FIGURES:
                a, b = drives[name].get(key), ind[name].get(key)
                if not (_number(a) and _number(b)):
                    problems.append(f"A drive {corner} {name} {key}: not measured ({a!r}, independent {b!r})")
                elif _off(a, b, spec):
                    problems.append(f"A drive {corner} {name} {key}: {a:.5g} ps, independent {b:.5g} ps, "
                                    f"allowed +-{tolerance_ps(b, spec):.3g}")
        problems += _limit_problems(corner, r, ind, r.get("limit_ps"), "the report's limit", spec, True)
    return problems


def _limit_problems(corner: str, r: dict, ind: dict, limit_ps, what: str, spec: Spec, from_report: bool) -> list[str]:
    """A limit (ps, or None; from the report itself or a Liberty's max_transition) against the
    independent transitions of the report's drives at it and past it (module text)."""
    at, past = r.get("at"), r.get("past")
    for name in (at, past):
        if name is not None and (name not in ind or not _number(ind[name].get("a_transition_ps"))):
            return [f"A drive {corner}: {what}: {name} has no independent transition"]
    if limit_ps is not None and not _number(limit_ps):
        return [f"A drive {corner}: {what} is {limit_ps!r}, not a number"]
    if at is None:
        if past is None:
            return [f"A drive {corner}: neither a drive at the limit nor one past it"]
        if from_report and limit_ps is not None:
            return [f"A drive {corner}: a limit of {limit_ps} ps with no drive at it"]
        problems = []
        past_ps = ind[past]["a_transition_ps"]
        smallest = min(ind, key=lambda n: ind[n]["a_transition_ps"])
        if _off(past_ps, ind[smallest]["a_transition_ps"], spec):
            problems.append(f"A drive {corner}: no limit, yet the drive past it ({past}, independent {past_ps:.5g} ps) "
                            f"is not the smallest ({smallest}, {ind[smallest]['a_transition_ps']:.5g} ps)")
        # a Liberty without a limit holds the smallest indexed transition, at or under the smallest drive tried
        if limit_ps is not None and limit_ps > past_ps + tolerance_ps(past_ps, spec):
            problems.append(f"A drive {corner}: {what} {limit_ps:.5g} ps is past the smallest drive tried "
                            f"({past}, independent {past_ps:.5g} ps), which misses the targets")
        return problems
    if limit_ps is None:
        return [f"A drive {corner}: {what}: none, yet the report has a drive at it ({at})"]
    problems = []
    at_ps = ind[at]["a_transition_ps"]
    if _off(limit_ps, at_ps, spec):
        problems.append(f"A drive {corner}: {what} {limit_ps:.5g} ps, the independent transition of the drive "
                        f"at it ({at}) {at_ps:.5g} ps, allowed +-{tolerance_ps(at_ps, spec):.3g}")
    for name, f in sorted(r.get("drives", {}).items()):
        if f.get("meets") is False and name in ind and ind[name]["a_transition_ps"] <= limit_ps:
            problems.append(f"A drive {corner}: {name} misses the eye targets, yet its independent transition "
                            f"{ind[name]['a_transition_ps']:.5g} ps is within {what} {limit_ps:.5g} ps")
    if past is not None and not ind[past]["a_transition_ps"] > limit_ps:
        problems.append(f"A drive {corner}: the drive past the limit ({past}) has an independent transition "
                        f"{ind[past]['a_transition_ps']:.5g} ps, not above {what} {limit_ps:.5g} ps")
    return problems


def liberty_problems(libs: dict, report: dict, independent: dict, spec: Spec, pin: str = "A") -> list[str]:
    """Each corner's Liberty (exitswing.liberty.CellLiberty) A max_transition (ns) against the
    independent transitions of the report's drive at the limit and past it (module text)."""
    problems = []
    for corner, lib in libs.items():
        if corner not in report or corner not in independent:
            problems.append(f"{lib.cell} {corner}: no drive report or no independent figures for this corner")
            continue
        got_ns = lib.pin(pin).max_transition
        if got_ns is None:
            problems.append(f"{lib.cell} {corner}: {pin} has no max_transition")
            continue
        problems += [f"{lib.cell} {p}" for p in
                     _limit_problems(corner, report[corner], independent[corner], got_ns * 1e3,
                                     f"{pin}'s max_transition", spec, False)]
    return problems
