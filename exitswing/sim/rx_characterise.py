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

from exitswing.sim import rx, rx_independent
from exitswing.sim.characterise import INDEPENDENT, RUNTIME, rate_tag, run_all, split
from exitswing.sim.independent import settled_edge_bits
from exitswing.sim.netlist import Dut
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


def plan(dut: Dut, corner: str, run_root: Path, spec: Spec, independent: bool = True) -> RxCornerRuns:
    """Write every run folder of one corner (nothing is simulated yet). independent=False leaves out
    the history and worst-pattern benches (the figures' independent counterparts, most of the
    CPU time): the figures and the DC polarity bench stay, the agreement gate cannot be judged."""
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
                                        spec.rx.fanouts) if independent else None
    patterns = {(rate, swing): rx.write_rx_pattern_bench(dut, spec, c, rate, swing,
                                                         root / f"pattern_{point_tag(rate, swing)}")
                for rate, swing in listed_points(spec, corner)} if independent else {}
    return RxCornerRuns(corner, dut, main, points, power, rx.write_rx_dc_bench(dut, spec, c, s, root / "dc"), history,
                        patterns, root)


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
             "supply_current_mA": rx_independent.supply_current_mA(runs.power)}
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
    if runs.patterns:               # planned with the independent benches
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


def search_corners(plans: dict[str, RxCornerRuns], figures: dict[str, dict], spec: Spec,
                   jobs: int | None) -> dict[Path, float]:
    """Bisect every corner's searches at once; writes each result into figures[corner]."""
    found = {corner: searches(p, spec, figures[corner]) for corner, p in plans.items()}
    seconds = rx.run_searches([s for ss in found.values() for s in ss], jobs)
    for corner, ss in found.items():
        for s in ss:
            figures[corner][s.key] = s.value
    return seconds


def polarity_ok(prbs_sense: int, dc_sense: int) -> bool:
    """The polarity gate: Y follows INP both by the PRBS correlation and on the DC bench."""
    return prbs_sense == 1 and dc_sense == 1


def figure_problems(corner: str, figures: dict, spec: Spec, form: str = "", independent: bool = True) -> list[str]:
    """The gates on one corner's figures: Y follows INP (PRBS correlation and DC), and (independent)
    every figure agrees with its independent bench."""
    own, indep, _ = split(figures)
    where = f"{form} {corner}".strip()
    problems = []
    if not polarity_ok(own["sense"], indep.get("sense")):
        problems.append(f"{where}: polarity wrong (Y must follow INP): PRBS sense {own['sense']} "
                        f"(r = {own['sense_correlation']:.2f}), DC sense {indep.get('sense')}")
    if independent:
        problems += [f"{where}: {p}" for p in rx_independent.rx_agreement(own, indep, spec)]
    return problems


def characterise(dut: Dut, corners: list[str], run_root: Path, jobs: int | None = None, *,
                 spec: Spec | None = None) -> dict[str, dict]:
    """The listed corners, planned, run, measured and searched, all runs sharing `jobs` slots."""
    spec = load_spec() if spec is None else spec
    plans = {c: plan(dut, c, run_root, spec) for c in corners}
    seconds = run_all(list(plans.values()), jobs)
    figures = {c: measure_corner(p, spec, seconds) for c, p in plans.items()}
    seconds.update(search_corners(plans, figures, spec, jobs))
    for c, p in plans.items():
        figures[c].update({f"{RUNTIME}{d.name}_s": s for d, s in seconds.items() if d.parent == p.root})
    return figures

