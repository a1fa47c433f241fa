"""Characterise a CMOS-to-CML DUT at one corner: every bench, measured, as one flat dict.

Runs (one folder each under run_root/<corner>/, one ngspice process each, `jobs` at once;
jobs=None means one per CPU, so on a shared machine pass your share):
  prbs_<rate>          biased, with the reference chain, at [prbs] rate_Gbps
  prbs_<rate>_tailoff  VBN grounded, for the pre-driver current
  eye_<rate>           biased, eye only, at each other [max_rate] rate
  dc, edge, pulse      the independent benches

Keys: PRBS figures plain (units in the names), the independent benches' counterparts prefixed
`independent_`, run times `runtime_<run>_s` (for reports only: no limit is set in seconds).
The eye diagram of the main PRBS run is written to run_root/<corner>/eye_<rate>.png.
"""
from __future__ import annotations

from pathlib import Path

from exitswing.sim import benches, independent, measure
from exitswing.sim.netlist import Dut
from exitswing.sim.runner import run_many
from exitswing.sim.spec import Spec, load_spec

INDEPENDENT = "independent_"


def rate_tag(rate_Gbps: float) -> str:
    return f"{rate_Gbps:g}Gbps".replace(".", "p")


def max_rate_Gbps(eye_height_mV: dict[float, float], spec: Spec) -> float:
    """Highest listed rate up to which every rate's eye height is >= fraction x min swing (0 if none)."""
    need_mV = spec.max_rate.eye_fraction_of_min_swing * spec.swing.min_mVppd
    best = 0.0
    for rate in sorted(eye_height_mV):
        if not eye_height_mV[rate] >= need_mV:
            break
        best = rate
    return best


def characterise(dut: Dut, corner: str, run_root: Path, jobs: int | None = None, *,
                 patterns: int | None = None, spec: Spec | None = None) -> dict:
    spec = load_spec() if spec is None else spec
    c = spec.corner(corner)
    root = Path(run_root) / corner
    rate = spec.prbs.rate_Gbps
    main = benches.write_prbs_bench(dut, spec, c, rate, root / f"prbs_{rate_tag(rate)}", patterns=patterns)
    off = benches.write_prbs_bench(dut, spec, c, rate, root / f"prbs_{rate_tag(rate)}_tailoff",
                                   tail_on=False, ref_chain=False, patterns=patterns)
    sweep = {r: benches.write_prbs_bench(dut, spec, c, r, root / f"eye_{rate_tag(r)}", ref_chain=False,
                                         patterns=patterns)
             for r in spec.max_rate.rates_Gbps if r != rate}
    dc = benches.write_dc_bench(dut, spec, c, root / "dc")
    edge = benches.write_edge_bench(dut, spec, c, root / "edge")
    pulse = benches.write_pulse_bench(dut, spec, c, root / "pulse")

    # Longest runs first (weights: simulated time, more for the decks with more devices) so the
    # `jobs` slots stay busy to the end.
    runs = [(main.tstop_s * 2, main.run_dir), (off.tstop_s, off.run_dir), (1e-9, dc.run_dir),
            (edge.window_s * 4, edge.run_dir), (pulse.window_s * 16, pulse.run_dir)]
    runs += [(b.tstop_s, b.run_dir) for b in sweep.values()]
    runs.sort(key=lambda r: -r[0])
    order = [d for _, d in runs]
    with_times = dict(zip(order, run_many(order, jobs)))

    main_grid = measure.uniform_waves(main, spec)
    figures = measure.prbs_figures(main, spec, main_grid)
    measure.eye_png(main, spec, figures, root / f"eye_{rate_tag(rate)}.png", main_grid)
    off_grid = measure.uniform_waves(off, spec)
    predriver_mA = measure.supply_current_mA(off, off_grid)
    vdd = c.vdd_V
    tail_mA = figures["supply_current_mA"] - predriver_mA
    figures.update({
        "tail_current_mA": tail_mA,
        "predriver_current_mA": predriver_mA,
        "total_power_mW": vdd * figures["supply_current_mA"],
        "predriver_power_mW": vdd * predriver_mA,
        "output_stage_power_mW": vdd * tail_mA,
    })
    heights = {rate: figures["eye_height_mV"]}
    for r, b in sweep.items():
        heights[r] = measure.prbs_figures(b, spec, with_delays=False)["eye_height_mV"]
    for r in sorted(heights):
        figures[f"eye_height_{rate_tag(r)}_mV"] = heights[r]
    figures["max_rate_Gbps"] = max_rate_Gbps(heights, spec)

    dc_fig = independent.dc_figures(dc, spec)
    edge_fig = independent.edge_figures(edge, spec)
    pulse_fig = independent.pulse_figures(pulse, spec)
    for key, value in independent.independent_figures(dc_fig, edge_fig, pulse_fig, spec, vdd, rate).items():
        figures[INDEPENDENT + key] = value
    for r, (height_V, _) in pulse_fig.items():
        figures[f"{INDEPENDENT}eye_height_{rate_tag(r)}_mV"] = height_V * 1e3
    for key in ("predriver_charge_rise_fC", "predriver_charge_fall_fC", "tail_charge_rise_fC", "tail_charge_fall_fC"):
        figures[INDEPENDENT + key] = edge_fig[key]
    for run_dir, seconds in with_times.items():
        figures[f"runtime_{run_dir.name}_s"] = seconds
    return figures


def split(figures: dict) -> tuple[dict, dict]:
    """(PRBS figures, independent figures) of a characterise() result."""
    prbs = {k: v for k, v in figures.items() if not k.startswith((INDEPENDENT, "runtime_"))}
    indep = {k[len(INDEPENDENT):]: v for k, v in figures.items() if k.startswith(INDEPENDENT)}
    return prbs, indep
