"""The link's figures by a bench and code of their own (issue 32): nothing here calls link.py,
measure.py or rx.py, and the receiver of this bench is instantiated here, on its own supply at the
corner's VDD read from spec.toml, so a fault in the link bench's receiver (its supply, its pins,
its load) or in its figures' code does not reach these.

Bench (write_bench): the PRBS of [prbs] started half a period later (benches.write_prbs_bench's
offset_bits: the CMOS-input side, its driver chain and the reference link, as the PRBS benches have
them; that side's deck is read back by exitswing/sim/deckcheck.py), one measured period; the
CML-input cell on the far ends of the lines (INP on rxp, INN on rxn), VSS and its substrate on
ground, VDD on VRXIND at the corner's VDD; Y into one kit [rx] load_cell on the stimulus supply.

Figures of one run, over the one measured PRBS period (settle bits, then 127 bits: every 7-bit
pattern once), each defined as link.py defines its counterpart, by this code:
- the sampling instant of each bit: its centre (source edge's middle plus half a UI) plus the
  lag at which the node (centred at VDD/2, or the differential at 0) best follows the sent NRZ
  (+-1), by the largest dot product over lags 0..max_lag on the measured bits;
- bit_errors_per_period: at each phase within [rx] quarter UI of the instant, the bits of Y
  decided wrong (Y above VDD/2 is a 1); the fewest over those phases; link_bit_errors is this
  times [prbs] patterns (the link's run measures that many periods of the same periodic
  sequence);
- eye at a node: at each phase over one UI, the lowest sampled 1 minus the highest sampled 0; the
  height is the largest (Y: as a fraction of VDD; the RX input: mV), CLOSED unless positive and
  the eye has an opening at the slicer (VDD/2 at Y, 0 V at the RX input); the width is the longest
  circular run of phases where the lowest 1 and the highest 0 are on their sides of the slicer,
  ends interpolated, at most one UI;
- link_latency_ps: the lag of Y; stimulus_eye_A_fraction: the eye height at A (fraction of VDD).
Maximum error-free rate: the link's value R is checked with two runs of this bench, at R (no bit
error) and at R + [rx] rate_resolution_Gbps (a bit error); at the top listed rate only the first.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from exitswing.sim import benches
from exitswing.sim.netlist import Dut
from exitswing.sim.runner import read_waves
from exitswing.sim.spec import CLOSED, Spec

RX_FILE = "rx_independent.spice"
Y_NET, Y_LOAD_NET, RX_SUPPLY_NET = "yind", "yindl", "vrxind"
# the phases a receiver's clock recovery may settle on: within this fraction of a UI of the instant
# (link.py's counterpart: rx.SAMPLING_WINDOW_UI; written here again so that neither reads the other)
SAMPLING_WINDOW_UI = 0.25


class LinkIndependentError(RuntimeError):
    """A run that cannot be measured: never a pass."""


def receiver_lines(rx_dut: Dut, spec: Spec, vdd_V: float) -> list[str]:
    nets = {"INP": "rxp", "INN": "rxn", "Y": Y_NET, "VDD": RX_SUPPLY_NET, "VSS": "0"}
    nets.update({p: "0" for p in rx_dut.ports if p.lower() in benches.SUBSTRATE_PORTS})
    missing = {"INP", "INN", "Y", "VDD", "VSS"} - {p.upper() for p in rx_dut.ports}
    if missing:
        raise LinkIndependentError(f"{rx_dut.subckt} has no ports {sorted(missing)}")
    load = Dut.from_netlist(benches.stdcell_netlist(), spec.rx.load_cell)
    return [f"* the CML-input cell on the far ends of the lines, on a supply of its own at VDD, Y into one "
            f"{spec.rx.load_cell}", f".include {RX_FILE}", f"VRXIND {RX_SUPPLY_NET} 0 {vdd_V:.9g}",
            rx_dut.instance("XRXIND", nets),
            load.instance("XRXINDLOAD", {"A": Y_NET, "Y": Y_LOAD_NET, "VDD": "vstim", "VSS": "0"})]


@dataclass(frozen=True)
class Run:
    bench: benches.PrbsBench
    rate_Gbps: float


def write_bench(tx: Dut, rx_dut: Dut, spec: Spec, corner: str, rate_Gbps: float, run_dir: Path) -> Run:
    c = spec.corner(corner)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    rx_dut.write_ngspice(run_dir / RX_FILE)
    period = 2 ** spec.prbs.order - 1
    bench = benches.write_prbs_bench(tx, spec, c, rate_Gbps, run_dir, ref_chain=False, patterns=1,
                                     offset_bits=period // 2, extra=receiver_lines(rx_dut, spec, c.vdd_V),
                                     extra_vectors=[f"v({Y_NET})"],
                                     latency_s=benches.LATENCY_MARGIN_S + spec.rx.max_latency_ns * 1e-9)
    return Run(bench, rate_Gbps)


def _grid(run_dir: Path, dt: float) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    w = read_waves(Path(run_dir) / "waves.txt")
    t = np.arange(0.0, w["time"][-1], dt)
    return t, {k: np.interp(t, w["time"], v) for k, v in w.items() if k != "time"}


def _lag(t: np.ndarray, v: np.ndarray, bits: np.ndarray, t_first: float, ui: float, first: int, count: int,
         max_lag_s: float) -> float:
    """The lag (s) at which v best follows the sent NRZ over bits first..first+count-1 (bit k's
    middle-of-edge start t_first + (k - first) UI)."""
    dt = t[1] - t[0]
    k = np.floor((t - t_first) / ui).astype(int) + first
    inside = (k >= first) & (k < first + count)
    nrz = np.where(inside, 2.0 * bits[np.clip(k, 0, len(bits) - 1)] - 1.0, 0.0)
    n_lag = int(round(max_lag_s / dt))
    i0 = int(np.argmax(inside))
    n = int(inside.sum())
    if i0 + n + n_lag > len(v):
        raise LinkIndependentError("the lag search runs past the simulated time")
    # score[lag] = sum_j v[i0 + lag + j] nrz[i0 + j], every lag at once by FFT (a loop of dot
    # products took seconds per node on a loaded machine)
    size = 1 << int(np.ceil(np.log2(n + n_lag + 1)))
    scores = np.fft.irfft(np.fft.rfft(v[i0:i0 + n + n_lag], size) * np.conj(np.fft.rfft(nrz[i0:i0 + n], size)), size)
    return int(np.argmax(scores[:n_lag + 1])) * dt


def _samples(t: np.ndarray, v: np.ndarray, centres: np.ndarray, phases: np.ndarray) -> np.ndarray:
    times = centres[:, None] + phases[None, :]
    if times.max() > t[-1]:
        raise LinkIndependentError("a sampling instant lies past the simulated time")
    return np.interp(times, t, v)


def _opening(inside: np.ndarray, margin: np.ndarray, dphase: float) -> float:
    """The longest circular run of phases inside the eye, its ends interpolated (s)."""
    n = len(inside)
    if inside.all():
        return n * dphase
    if not inside.any():
        return 0.0
    best = 0.0
    shift = int(np.nonzero(~inside)[0][0])
    ins, mar = np.roll(inside, -shift), np.roll(margin, -shift)   # starts outside the eye
    i = 0
    while i < n:
        if not ins[i]:
            i += 1
            continue
        j = i
        while j + 1 < n and ins[j + 1]:
            j += 1
        left = mar[i] / (mar[i] - mar[i - 1])
        right = mar[j] / (mar[j] - mar[(j + 1) % n])
        best = max(best, (j - i) + left + right)
        i = j + 1
    return best * dphase


def eye_of(samples: np.ndarray, bits: np.ndarray, phases: np.ndarray) -> tuple[float, float]:
    """(height, width s) of the eye of samples[bit, phase] at a slicer at 0; height CLOSED unless
    positive with an opening, width CLOSED when none."""
    low1 = samples[bits == 1].min(axis=0)
    high0 = samples[bits == 0].max(axis=0)
    height = float((low1 - high0).max())
    margin = np.minimum(low1, -high0)
    width = _opening(margin > 0, margin, float(phases[1] - phases[0]))
    if width <= 0:
        return CLOSED, CLOSED
    return (height if height > 0 else CLOSED), width


def figures(run: Run, spec: Spec) -> dict:
    b = run.bench
    dt = spec.sim.tstep_ps * 1e-12
    t, v = _grid(b.run_dir, dt)
    vdd, ui = b.corner.vdd_V, b.ui_s
    bits = np.asarray(b.bits)
    first, count = b.first_bit, b.period_bits
    t_first = b.t0_s + b.edge_s / 2 + first * ui
    k = np.arange(first, first + count)
    sent = bits[k]
    if sent.min() == sent.max():
        raise LinkIndependentError("the measured bits are all equal")
    n_phase = int(round(ui / dt))
    phases = (np.arange(n_phase) - n_phase // 2) * (ui / n_phase)
    centres = t_first + (k - first + 0.5) * ui

    def node(values: np.ndarray, max_lag_s: float):
        lag = _lag(t, values, bits, t_first, ui, first, count, max_lag_s)
        return lag, _samples(t, values, centres + lag, phases)

    y = v[f"v({Y_NET})"] - vdd / 2
    y_lag, y_samples = node(y, spec.link.delay_ns * 1e-9 + benches.LATENCY_MARGIN_S + spec.rx.max_latency_ns * 1e-9)
    near = np.abs(phases) <= SAMPLING_WINDOW_UI * ui + 1e-15
    wrong = ((y_samples[:, near] > 0) != (sent == 1)[:, None]).sum(axis=0)
    errors = int(wrong.min())
    y_height, y_width = eye_of(y_samples, sent, phases)
    rx_lag, rx_samples = node(v["v(rxp)"] - v["v(rxn)"], spec.link.delay_ns * 1e-9 + benches.LATENCY_MARGIN_S)
    rx_height, rx_width = eye_of(rx_samples, sent, phases)
    _, a_samples = node(v["v(a)"] - vdd / 2, 4 * ui)
    a_low1, a_high0 = a_samples[sent == 1].min(axis=0), a_samples[sent == 0].max(axis=0)
    return {"bit_errors_per_period": errors,
            "link_bit_errors": errors * spec.prbs.patterns,
            "link_latency_ps": y_lag * 1e12,
            "eye_height_Y_fraction": y_height if y_height == CLOSED else y_height / vdd,
            "eye_width_Y_ps": y_width if y_width == CLOSED else y_width * 1e12,
            "rx_eye_height_mV": rx_height if rx_height == CLOSED else rx_height * 1e3,
            "rx_eye_width_ps": rx_width if rx_width == CLOSED else rx_width * 1e12,
            "stimulus_eye_A_fraction": float((a_low1 - a_high0).max() / vdd)}


# ---- the runs and their agreement with the link's figures ------------------------------------------

def plan(tx: Dut, rx_dut: Dut, spec: Spec, link_figures: dict[str, dict], run_root: Path) -> dict[tuple, Run]:
    """(corner, what) -> run: what is "rate" (the corner's [rx] rate_Gbps) and the max_rate_probes of
    the link's maximum error-free rate. Nothing is simulated here."""
    runs = {}
    for corner, f in link_figures.items():
        root = Path(run_root) / corner
        runs[corner, "rate"] = write_bench(tx, rx_dut, spec, corner, spec.rx.rate_Gbps[corner], root / "rate")
        for what, rate in max_rate_probes(f["max_error_free_rate_Gbps"], spec).items():
            runs[corner, what] = write_bench(tx, rx_dut, spec, corner, rate, root / what)
    return runs


def measure_runs(runs: dict[tuple, Run], spec: Spec) -> dict[str, dict]:
    """corner -> the figures at the corner's rate, with `at_max_errors` / `past_max_errors` (the bit
    errors per period at the two rates; absent where that run is not planned)."""
    out: dict[str, dict] = {}
    for (corner, what), run in runs.items():
        f = figures(run, spec)
        if what == "rate":
            out.setdefault(corner, {}).update(f)
        else:
            out.setdefault(corner, {})[f"{what}_errors"] = f["bit_errors_per_period"]
            out[corner][f"{what}_Gbps"] = run.rate_Gbps
    return out


COMPARED = ("link_bit_errors", "link_latency_ps", "eye_height_Y_fraction", "eye_width_Y_ps", "rx_eye_height_mV",
            "rx_eye_width_ps", "stimulus_eye_A_fraction")


def tolerance(key: str, independent_value: float, spec: Spec) -> float:
    """Each link figure's allowed difference from this bench's ([agreement] link_*)."""
    ag = spec.agreement
    if key == "link_bit_errors":
        return max(ag.link_bit_errors_rel * abs(independent_value), ag.link_bit_errors_abs * spec.prbs.patterns)
    if key == "link_latency_ps":
        return ag.link_latency_abs_ps
    if key in ("eye_height_Y_fraction", "rx_eye_height_mV", "stimulus_eye_A_fraction"):
        return ag.link_eye_height_rel * abs(independent_value)
    if key in ("eye_width_Y_ps", "rx_eye_width_ps"):
        return max(ag.link_eye_height_rel * abs(independent_value), ag.link_eye_width_abs_ps)
    raise KeyError(f"no link tolerance for {key}")


def max_rate_probes(best_Gbps: float, spec: Spec) -> dict[str, float]:
    """The rates at which the independent bench checks a maximum error-free rate `best_Gbps`: "at_max"
    (no bit error there; none when best is 0) and "past_max" (one [rx] rate_resolution_Gbps over it,
    or the lowest listed rate when best is 0; none past the top listed rate: the search stops there)."""
    probes = {}
    if best_Gbps > 0:
        probes["at_max"] = best_Gbps
    past = best_Gbps + spec.rx.rate_resolution_Gbps if best_Gbps > 0 else min(spec.max_rate.rates_Gbps)
    if past <= max(spec.max_rate.rates_Gbps) * (1 + 1e-9):
        probes["past_max"] = past
    return probes


def agreement_problems(link_figures: dict[str, dict], independent: dict[str, dict], spec: Spec) -> list[str]:
    """Every corner's link figures against this bench's, and the maximum error-free rate against the
    runs around it (max_rate_probes); one line per disagreement, [] when all agree."""
    from exitswing.sim.agreement import agreement
    problems = []
    for corner, f in link_figures.items():
        ind = independent.get(corner)
        if ind is None:
            problems.append(f"link {corner}: no independent run")
            continue
        problems += [f"link {corner}, independent bench: {p}"
                     for p in agreement(f, ind, spec, COMPARED, tolerance, ())]
        best = f["max_error_free_rate_Gbps"]
        for what, rate in max_rate_probes(best, spec).items():
            errors = ind.get(f"{what}_errors")
            if ind.get(f"{what}_Gbps") is None or not math.isclose(ind[f"{what}_Gbps"], rate, rel_tol=1e-9) \
                    or not isinstance(errors, int):
                problems.append(f"link {corner}: maximum error-free rate {best:g} Gb/s, no independent run at "
                                f"{rate:g} Gb/s (runs at {ind.get('at_max_Gbps')} / {ind.get('past_max_Gbps')})")
            elif (what == "at_max") != (errors == 0):
                problems.append(f"link {corner}: maximum error-free rate {best:g} Gb/s, the independent bench has "
                                f"{errors} bit errors at {rate:g} Gb/s")
    return problems
