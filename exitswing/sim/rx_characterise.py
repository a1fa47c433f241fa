"""Characterise a CML-input DUT (CML2CMOS_X1) at the corners of spec.toml: plan, run, measure.

Runs of one corner (one folder each under <run_root>/<corner>/, one ngspice process each):
  prbs                   the main run: the corner's [rx] rate and swing, [rx] patterns periods,
                         one DUT copy per [rx] fanouts and the kit reference chains
  prbs_<rate>_<swing>    the listed points of the searches, FO1, [rx] sweep_patterns periods:
                         every [rx] swings_mVppd at the corner's rate, every [rx] rates_Gbps at
                         each [rx] max_rate_swings_mVppd (the main run stands for its own point)
  power                  independent: the main run's PRBS half a period on, one period, FO1
  dc, history            independent: sense; delays and duty-cycle distortion (rx_independent.py)
  pattern_<rate>_<swing> independent: PRBS's worst patterns at every listed point, FO1
  bisect_*, bisect_pattern_*   the bisection probes (after the listed runs)
  bracket_pattern_<rate>_<swing>   plan(independent=BRACKET) only: the worst patterns just inside
                         and just outside the agreement's tolerance around each PRBS search result
                         (bracket_points), after the PRBS searches

The planning modes (plan's `independent`):
  True     every run above but the bracket runs: the full worst-pattern searches; what `make` runs
  False    no history bench, no worst-pattern bench: only ALWAYS_COMPARED is judged
  BRACKET  the history bench and the worst-pattern bench at the corner's own point; instead of the
           worst-pattern searches, the bracket runs, which decide whether those searches would agree
           with the PRBS's within [agreement] rx_search_steps steps (bracket_problems); the agreement
           gate then judges every key `make` judges (the tests' fresh run, on the sign-off form)

How build.py uses it, per netlist form (all corners sharing `jobs` slots):
    plans = {c: plan(dut, c, root, spec) for c in spec.corners}
    seconds = run_all(list(plans.values()), jobs)
    figures = {c: measure_corner(p, spec, seconds) for c, p in plans.items()}
    seconds.update(search_corners(plans, figures, spec, jobs))
    problems = [p for c in figures for p in figure_problems(c, figures[c], spec)]
    misses = exitswing.not_met.rx_misses(cell, {c: split(f)[0] for c, f in figures.items()}, spec, form)
Keys of a corner's dict: the figures (rx.py), their independent counterparts prefixed
`independent_`, `runtime_<run>_s` (reported only).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from exitswing.sim import rx, rx_independent
from exitswing.sim.characterise import INDEPENDENT, RUNTIME, rate_tag, run_all, split
from exitswing.sim.independent import settled_edge_bits
from exitswing.sim.netlist import Dut
from exitswing.sim.runner import run_many
from exitswing.sim.spec import CLOSED, Spec, load_spec


def point_tag(rate_Gbps: float, swing_mVppd: float) -> str:
    return f"{rate_tag(rate_Gbps)}_{rx.swing_tag(swing_mVppd)}"


def listed_points(spec: Spec, corner: str) -> list[tuple[float, float]]:
    """Every (rate, swing) the searches start from, the corner's own point first."""
    r, s = spec.rx.rate_Gbps[corner], spec.rx.swing_mVppd[corner]
    points = [(r, s)] + [(r, sw) for sw in spec.rx.swings_mVppd] + \
        [(rate, sw) for sw in spec.rx.max_rate_swings_mVppd for rate in spec.rx.rates_Gbps]
    return list(dict.fromkeys(points))


@dataclass
class RxCornerRuns:
    corner: str
    dut: Dut
    main: rx.RxPrbsBench
    points: dict[tuple[float, float], rx.RxPrbsBench]
    power: rx.RxPrbsBench
    dc: rx.RxDcBench
    history: rx.RxHistoryBench | None              # None: planned without the independent benches
    patterns: dict[tuple[float, float], rx.RxPatternBench]
    root: Path = field(default=Path("."))
    mode: bool | str = True         # plan's `independent`: True, False or BRACKET

    def weighted(self) -> list[tuple[float, Path]]:
        """(cost estimate, run folder) for characterise.run_all: simulated time, more for the
        runs with more DUT copies."""
        runs = {b.run_dir: b.tstop_s for b in self.points.values()}
        runs[self.main.run_dir] = self.main.tstop_s * len(self.main.fanouts) * 1.5
        runs[self.power.run_dir] = self.power.tstop_s
        runs[self.dc.run_dir] = 1e-9
        if self.history is not None:
            runs[self.history.run_dir] = len(self.history.edges) * (self.history.ui_s * 12 + 2e-9) * 3
        runs.update({b.run_dir: b.tstop_s for b in self.patterns.values()})
        return [(cost, d) for d, cost in runs.items()]


BRACKET = "bracket"


def check_mode(independent) -> bool | str:
    """plan's `independent`, or ValueError: True, False or BRACKET (module text)."""
    if independent is True or independent is False or independent == BRACKET:
        return independent
    raise ValueError(f"independent must be True, False or {BRACKET!r}, not {independent!r}")


def form_mode(independent, form: str, spec: Spec) -> bool | str:
    """The planning mode of one netlist form for a characterisation asked for `independent`: BRACKET
    on the sign-off form ([extraction] signoff_form) and False on the others; True or False alike
    on every form."""
    mode = check_mode(independent)
    if mode == BRACKET:
        return BRACKET if form == spec.extraction.signoff_form else False
    return mode


def plan(dut: Dut, corner: str, run_root: Path, spec: Spec, independent: bool | str = True) -> RxCornerRuns:
    """Write every run folder of one corner (nothing is simulated yet). independent=False leaves out
    the history and worst-pattern benches (the figures' independent counterparts, most of the
    CPU time): the figures and the DC polarity and supply-current benches stay, and only
    ALWAYS_COMPARED is judged. independent=BRACKET keeps the history bench and the worst-pattern
    bench at the corner's own point; the bracket runs come after the PRBS searches (search_corners)."""
    mode = check_mode(independent)
    c = spec.corner(corner)
    root = Path(run_root) / corner
    r, s = spec.rx.rate_Gbps[corner], spec.rx.swing_mVppd[corner]
    main = rx.write_rx_prbs_bench(dut, spec, c, r, s, root / "prbs", spec.rx.fanouts, ref=True)
    points = {(r, s): main}
    for rate, swing in listed_points(spec, corner)[1:]:
        points[rate, swing] = rx.write_rx_prbs_bench(dut, spec, c, rate, swing, root / f"prbs_{point_tag(rate, swing)}",
                                                     patterns=spec.rx.sweep_patterns)
    period = main.period_bits
    power = rx.write_rx_prbs_bench(dut, spec, c, r, s, root / "power", patterns=1, offset_bits=period // 2)
    first = max(main.first_bit, spec.rx.history_bits)
    edges = settled_edge_bits(main.bits, first, period, spec.prbs.settled_run_bits)
    history = rx.write_rx_history_bench(dut, spec, c, r, s, main.bits, edges, root / "history",
                                        spec.rx.fanouts) if mode else None
    pattern_points = {True: listed_points(spec, corner), False: [], BRACKET: [(r, s)]}[mode]
    patterns = {(rate, swing): rx.write_rx_pattern_bench(dut, spec, c, rate, swing,
                                                         root / f"pattern_{point_tag(rate, swing)}")
                for rate, swing in pattern_points}
    return RxCornerRuns(corner, dut, main, points, power, rx.write_rx_dc_bench(dut, spec, c, s, root / "dc"), history,
                        patterns, root, mode)


def measure_corner(runs: RxCornerRuns, spec: Spec, seconds: dict[Path, float] | None = None) -> dict:
    """The corner's figures from its listed runs (the searches' bisection comes after)."""
    corner = runs.corner
    r, s = spec.rx.rate_Gbps[corner], spec.rx.swing_mVppd[corner]
    figures = rx.prbs_figures(runs.main, spec)
    for (rate, swing), b in runs.points.items():
        errors = figures["bit_errors"] if b is runs.main else rx.errors_figures(b, spec)["bit_errors"]
        figures[rx.errors_key(rate, swing)] = errors
    figures["error_free"] = figures["bit_errors"] == 0
    worst = {p: rx_independent.pattern_figures(b, spec) for p, b in runs.patterns.items()}
    indep = {"sense": rx_independent.dc_sense(runs.dc),
             "supply_current_mA": rx_independent.supply_current_mA(runs.power),
             "bit_errors": rx_independent.bit_errors_per_period(runs.power, spec) * spec.rx.patterns}
    if runs.history is not None:
        indep.update({"error_free": worst[r, s]["all_right"],
                      "eye_height_Y_fraction": worst[r, s]["eye_height_Y_fraction"],
                      "eye_width_Y_ps": worst[r, s]["eye_width_Y_ps"],
                      "pattern_latency_ps": worst[r, s]["latency_ps"],
                      **rx_independent.history_figures(runs.history, spec)})
    figures.update({INDEPENDENT + k: v for k, v in indep.items()})
    figures.update({f"{INDEPENDENT}all_right_{point_tag(*p)}": f["all_right"] for p, f in worst.items()})
    for run_dir, sec in (seconds or {}).items():
        if run_dir.parent == runs.root:
            figures[f"{RUNTIME}{run_dir.name}_s"] = sec
    return figures


def searches(runs: RxCornerRuns, spec: Spec, figures: dict) -> list[rx.Search]:
    """The min swing and the maximum rates, on the PRBS and on the worst patterns, bracketed by the
    listed runs already measured into `figures`."""
    corner, c, root, dut = runs.corner, spec.corner(runs.corner), runs.root, runs.dut
    r = spec.rx.rate_Gbps[corner]
    out = []

    def prbs_probe(rate, swing):
        return rx.write_rx_prbs_bench(dut, spec, c, rate, swing, root / f"bisect_{point_tag(rate, swing)}",
                                      patterns=spec.rx.sweep_patterns)

    def prbs_judge(b):
        errors = rx.errors_figures(b, spec)["bit_errors"]
        figures[rx.errors_key(b.rate_Gbps, b.swing_mVppd)] = errors
        return errors == 0

    def pattern_probe(rate, swing):
        return rx.write_rx_pattern_bench(dut, spec, c, rate, swing, root / f"bisect_pattern_{point_tag(rate, swing)}")

    def pattern_judge(b):
        right = rx_independent.pattern_figures(b, spec)["all_right"]
        figures[f"{INDEPENDENT}all_right_{point_tag(b.rate_Gbps, b.swing_mVppd)}"] = right
        return right

    kinds = [("", lambda p: figures[rx.errors_key(*p)] == 0, prbs_probe, prbs_judge)]
    if runs.mode is True:           # planned with the worst-pattern benches at every listed point
        kinds.append((INDEPENDENT, lambda p: figures[f"{INDEPENDENT}all_right_{point_tag(*p)}"], pattern_probe,
                      pattern_judge))
    for prefix, passed, probe, judge in kinds:
        good, bad = rx.bracket({sw: passed((r, sw)) for sw in spec.rx.swings_mVppd}, good_low=False)
        out.append(rx.Search(prefix + "min_swing_mVppd", good, bad, spec.rx.swing_resolution_mVppd,
                             lambda v, probe=probe: probe(r, v), judge, CLOSED))
        for sw in spec.rx.max_rate_swings_mVppd:
            good, bad = rx.bracket({rate: passed((rate, sw)) for rate in spec.rx.rates_Gbps}, good_low=True)
            out.append(rx.Search(prefix + rx.max_rate_key(sw), good, bad, spec.rx.rate_resolution_Gbps,
                                 lambda v, probe=probe, sw=sw: probe(v, sw), judge, 0.0))
    return out


def search_corners(plans: dict, figures: dict, spec: Spec, jobs: int | None) -> dict[Path, float]:
    """Bisect every plan's searches at once; writes each result into figures[key] (plans and figures
    share their keys: a corner, or (form, corner)). Then the bracket runs of the plans planned with
    independent=BRACKET (bracket_runs), their all_right into figures[key]."""
    found = {key: searches(p, spec, figures[key]) for key, p in plans.items()}
    seconds = rx.run_searches([s for ss in found.values() for s in ss], jobs)
    for key, ss in found.items():
        for s in ss:
            figures[key][s.key] = s.value
    seconds.update(bracket_runs({k: p for k, p in plans.items() if p.mode == BRACKET}, figures, spec, jobs))
    return seconds


# --- the bracket: the worst-pattern searches' agreement decided by the runs around the PRBS's ------

class BracketError(ValueError):
    """A searched figure the bracket cannot place: not a number (nor its word), off the search grid,
    or outside the listed values."""


def searched_keys(spec: Spec) -> tuple[str, ...]:
    """The figures found by search, on the PRBS and (make) on the worst patterns."""
    return ("min_swing_mVppd",) + tuple(rx.max_rate_key(sw) for sw in spec.rx.max_rate_swings_mVppd)


def _on_grid(value, step: float, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise BracketError(f"{what}: {value!r} is not a number")
    n = round(value / step)
    if abs(n * step - value) > 1e-6 * step:
        raise BracketError(f"{what}: {value:g} is not on the search grid of {step:g}")
    return n * step


def bracket_points(spec: Spec, corner: str, key: str, value) -> list[tuple[tuple[float, float], bool]]:
    """The worst-pattern runs that decide whether the full worst-pattern search of `key` (as `make`
    runs it, searches()) would find a value within [agreement] rx_search_steps (k) steps of the
    PRBS's `value`: ((rate, swing), whether all of its patterns must be right), in that order.

    Assumed: the patterns are all right on one side of a single crossing and wrong on the other
    (all right at every swing above the smallest error-free one, at every rate below the maximum),
    as the bisection itself assumes; each value on the search grid (multiples of the resolution
    d), as bisection_rate puts it and the listed values are. The full search reports only values
    within the listed ones, or CLOSED (min swing: not all right at the top listed swing) / 0 (max
    rate: not all right at the bottom listed rate); the bracket decides what that comparison would:
      min swing S:  all right at min(S + k d, top), not all right at S - (k+1) d (only if that is at
                    or above the bottom listed swing: below it the full search cannot go, and its
                    figure is at least the bottom one, within k d of S); S CLOSED: not all right
                    at the top listed swing (the full search CLOSED too, as make's gate wants).
      max rate R:   all right at max(R - k d, bottom) (only if R - k d > 0: a pattern figure of 0 is
                    within tolerance otherwise), not all right at max(R + (k+1) d, bottom) (only if
                    that is at or below the top listed rate); R 0: not all right at the bottom rate.
    BracketError for a value that is neither a number nor the figure's word, off the grid, or
    outside the listed values."""
    k = spec.agreement.rx_search_steps
    if key == "min_swing_mVppd":
        d, listed, rate = spec.rx.swing_resolution_mVppd, spec.rx.swings_mVppd, spec.rx.rate_Gbps[corner]
        lo, hi = (_on_grid(v, d, f"{key}: listed") for v in (min(listed), max(listed)))
        if value == CLOSED:
            return [((rate, hi), False)]
        s = _on_grid(value, d, key)
        if not lo <= s <= hi:
            raise BracketError(f"{key}: {s:g} outside the listed swings {lo:g}..{hi:g}")
        out = [((rate, _on_grid(min(s + k * d, hi), d, key)), True)]
        below = _on_grid(s - (k + 1) * d, d, key)
        if below >= lo:
            out.append(((rate, below), False))
        return out
    swings = {rx.max_rate_key(sw): sw for sw in spec.rx.max_rate_swings_mVppd}
    if key not in swings:
        raise BracketError(f"{key}: not a searched figure ({', '.join(searched_keys(spec))})")
    d, listed, swing = spec.rx.rate_resolution_Gbps, spec.rx.rates_Gbps, swings[key]
    lo, hi = (_on_grid(v, d, f"{key}: listed") for v in (min(listed), max(listed)))
    r = _on_grid(value, d, key)
    if r != 0 and not lo <= r <= hi:
        raise BracketError(f"{key}: {r:g} outside the listed rates {lo:g}..{hi:g} (and not 0)")
    out = []
    if r - k * d > 1e-9 * d:
        out.append(((_on_grid(max(r - k * d, lo), d, key), swing), True))
    above = _on_grid(max(r + (k + 1) * d, lo), d, key)
    if above <= hi:
        out.append(((above, swing), False))
    return out


def all_right_key(rate_Gbps: float, swing_mVppd: float) -> str:
    """The independent figure of one worst-pattern run (without the independent_ prefix)."""
    return f"all_right_{point_tag(rate_Gbps, swing_mVppd)}"


def bracket_problems(corner: str, own: dict, indep: dict, spec: Spec) -> list[str]:
    """Each searched figure (searched_keys) against the bracket runs around it (bracket_points):
    one line for each run whose patterns are (not) all right where they must not (must) be; a
    figure missing or unplaceable, a run missing or its result not a bool, is a problem too."""
    problems = []
    k = spec.agreement.rx_search_steps
    for key in searched_keys(spec):
        if key not in own:
            problems.append(f"{key}: missing (figures)")
            continue
        try:
            points = bracket_points(spec, corner, key, own[key])
        except BracketError as e:
            problems.append(f"{e}: the bracket cannot be decided")
            continue
        for (rate, swing), wanted in points:
            got = indep.get(all_right_key(rate, swing))
            where = f"the worst patterns at {rate:g} Gb/s, {swing:g} mVppd"
            if not isinstance(got, (bool, np.bool_)):
                problems.append(f"{key}: {where}: {'not run' if got is None else f'not a result ({got!r})'}")
            elif bool(got) != wanted:
                problems.append(f"{key}: {own[key]} on the PRBS, but {where} are {'all' if got else 'not all'} "
                                f"right (must {'' if wanted else 'not '}be): the worst patterns' search would "
                                f"end more than {k} step(s) from it")
    return problems


def bracket_runs(plans: dict, figures: dict, spec: Spec, jobs: int | None) -> dict[Path, float]:
    """The bracket runs (bracket_points) of each plan around its searched figures in figures[key],
    one worst-pattern bench each (a point already run is not run again), their all_right into
    figures[key] as independent_all_right_<point>; run times. A figure the bracket cannot place
    gets no run (bracket_problems says so)."""
    benches = {}
    for key, p in plans.items():
        c = spec.corner(p.corner)
        for figure in searched_keys(spec):
            try:
                points = bracket_points(spec, p.corner, figure, figures[key].get(figure))
            except BracketError:
                continue
            for point, _ in points:
                if INDEPENDENT + all_right_key(*point) in figures[key] or (key, point) in benches:
                    continue
                benches[key, point] = rx.write_rx_pattern_bench(p.dut, spec, c, *point,
                                                                p.root / f"bracket_pattern_{point_tag(*point)}")
    dirs = [b.run_dir for b in benches.values()]
    seconds = dict(zip(dirs, run_many(dirs, jobs)))
    for (key, point), b in benches.items():
        figures[key][INDEPENDENT + all_right_key(*point)] = rx_independent.pattern_figures(b, spec)["all_right"]
    return seconds


def polarity_ok(prbs_sense: int, dc_sense: int) -> bool:
    """The polarity gate: Y follows INP both by the PRBS correlation and on the DC bench."""
    return prbs_sense == 1 and dc_sense == 1


def figure_problems(corner: str, figures: dict, spec: Spec, form: str = "", independent: bool | str = True) -> list[str]:
    """The gates on one corner's figures: Y follows INP (PRBS correlation and DC), and every figure
    agrees with its independent bench: with independent=False (planned without the history and
    worst-pattern benches) those that the DC and supply-current benches give (ALWAYS_COMPARED);
    with independent=BRACKET every key of independent=True, the searched ones decided by the
    bracket runs (bracket_problems)."""
    own, indep, _ = split(figures)
    where = f"{form} {corner}".strip()
    problems = []
    if not polarity_ok(own["sense"], indep.get("sense")):
        problems.append(f"{where}: polarity wrong (Y must follow INP): PRBS sense {own['sense']} "
                        f"(r = {own['sense_correlation']:.2f}), DC sense {indep.get('sense')}")
    mode = check_mode(independent)
    keys = rx_independent.compared_keys(spec) if mode else rx_independent.ALWAYS_COMPARED
    if mode == BRACKET:
        keys = tuple(k for k in keys if k not in searched_keys(spec))
        problems += [f"{where}: {p}" for p in bracket_problems(corner, own, indep, spec)]
    problems += [f"{where}: {p}" for p in rx_independent.rx_agreement(own, indep, spec, keys)]
    return problems


def characterise(dut: Dut, corners: list[str], run_root: Path, jobs: int | None = None, *,
                 spec: Spec | None = None, independent: bool | str = True) -> dict[str, dict]:
    """The listed corners, planned (`independent`: plan's), run, measured and searched, all runs
    sharing `jobs` slots."""
    spec = load_spec() if spec is None else spec
    plans = {c: plan(dut, c, run_root, spec, independent) for c in corners}
    seconds = run_all(list(plans.values()), jobs)
    figures = {c: measure_corner(p, spec, seconds) for c, p in plans.items()}
    seconds.update(search_corners(plans, figures, spec, jobs))
    for c, p in plans.items():
        figures[c].update({f"{RUNTIME}{d.name}_s": s for d, s in seconds.items() if d.parent == p.root})
    return figures

