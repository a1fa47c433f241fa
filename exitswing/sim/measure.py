"""Figures from a PRBS bench run (numpy on the wrdata output).

Definitions (all on the uniform tstep grid the waveforms are interpolated onto):
- Alignment: the RX differential voltage vdiff = V(rxp) - V(rxn) is cross-correlated with the
  ideal NRZ source (+-1) over the measured bits, for lags up to the line delay plus 500 ps; the
  lag of the largest |correlation| is the source-to-RX latency. Bit k
  of the source is then sampled at its RX bit centre + phase p, p in [-UI/2, UI/2).
- Eye (after settle_ui bits, over patterns x 127 bits): at each phase, eye height =
  min(vdiff over 1-bits) - max(vdiff over 0-bits). The best phase is the one of largest height;
  eye_height_mV is that height. eye_width_ps is the contiguous span of phases around the best one
  (wrapping across the UI boundary) whose height exceeds [bench] eye_width_threshold_mV.
- swing_mVppd: at the best phase, mean(vdiff over 1-bits) - mean(vdiff over 0-bits). vdiff is
  already differential, so this is the peak-to-peak differential swing (twice the single-ended).
- Sense: Pearson correlation of (V(a) - VDD/2) with V(txp) - V(txn) at the lag of largest |r|;
  the sense is correct when r >= [bench] sense_min_correlation (a swapped output gives r ~ -1).
- Delay, per edge: A's 50 % crossing to the next zero crossing of the TX (or RX) differential
  voltage in the same direction, searched within +-UI/2 of A's crossing plus the correlation lag;
  rise = A rising (OUTP-OUTN rising), fall = A falling. At the RX the spec's line delay is
  subtracted (delay_rx_beyond_line_*). Averaged over the edges of the measured
  bits that the output answered; *_edges_missed counts those it did not (a closed eye).
- Reference chain ([bench] ref_cell, each stage loaded to ref_fanout): per stage delay from the 50 % crossing of
  stage 1's output to stage 2's output within one UI; rise = output rising. ref_inv_delay_ps is
  the mean of rise and fall.
- Currents: averages of -I(VDUT) (DUT pin plus RX terminations) over an exact number of PRBS
  periods after settle. Pre-driver current = the same average in the tail-off run (VBN grounded);
  tail current = biased minus tail-off average.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from exitswing.sim.benches import LATENCY_MARGIN_S, PrbsBench
from exitswing.sim.runner import read_waves
from exitswing.sim.spec import Spec


class MeasureError(RuntimeError):
    pass


def _uniform(waves: dict[str, np.ndarray], dt: float) -> dict[str, np.ndarray]:
    t = waves["time"]
    grid = np.arange(0.0, t[-1], dt)
    return {"time": grid, **{k: np.interp(grid, t, v) for k, v in waves.items() if k != "time"}}


def _nrz(bench: PrbsBench, grid: np.ndarray) -> np.ndarray:
    """The source as +-1, switching at the middle of each edge."""
    k = np.floor((grid - bench.t0_s - bench.edge_s / 2) / bench.ui_s).astype(int)
    k = np.clip(k, 0, len(bench.bits) - 1)
    return np.where(np.asarray(bench.bits)[k] == 1, 1.0, -1.0)


def _best_lag(reference: np.ndarray, signal: np.ndarray, start: int, length: int,
              max_lag: int) -> tuple[int, float]:
    """Lag (samples, 0..max_lag) at which signal[start+lag : start+lag+length] best matches
    reference[start : start+length], by the largest |Pearson r|; returns (lag, r)."""
    max_lag = min(max_lag, len(signal) - start - length)
    if max_lag < 0:
        raise MeasureError("the measured window runs past the simulated time")
    ref = reference[start:start + length] - reference[start:start + length].mean()
    seg = signal[start:start + length + max_lag]
    m = len(seg) + len(ref)
    # dots[j] = sum_i seg[j+i] * ref[i]; ref has zero mean, so seg's mean drops out
    dots = np.fft.irfft(np.fft.rfft(seg, m) * np.conj(np.fft.rfft(ref, m)), m)[:max_lag + 1]
    csum, csum2 = np.cumsum(np.r_[0.0, seg]), np.cumsum(np.r_[0.0, seg ** 2])
    j = np.arange(max_lag + 1)
    seg_sum = csum[j + length] - csum[j]
    seg_var = csum2[j + length] - csum2[j] - seg_sum ** 2 / length
    r = dots / np.sqrt(np.maximum(seg_var, 1e-30) * max(float(np.sum(ref ** 2)), 1e-30))
    lag = int(np.argmax(np.abs(r)))
    return lag, float(r[lag])


def _crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times of rising and of falling crossings of `level` (linear interpolation)."""
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    times = t[idx] + frac * (t[idx + 1] - t[idx])
    rising = above[idx + 1]
    return times[rising], times[~rising]


def _edge_delays(starts: np.ndarray, ends: np.ndarray, expected: float, half_window: float) -> np.ndarray:
    """For each start, the end crossing nearest start+expected within +-half_window (NaN if none)."""
    out = np.full(len(starts), np.nan)
    if len(ends) == 0:
        return out
    for i, t in enumerate(starts):
        j = np.searchsorted(ends, t + expected)
        best = None
        for c in (j - 1, j):
            if 0 <= c < len(ends) and abs(ends[c] - t - expected) <= half_window:
                if best is None or abs(ends[c] - t - expected) < abs(best - t - expected):
                    best = ends[c]
        if best is not None:
            out[i] = best - t
    return out


def _mean_ps(values: np.ndarray) -> float:
    """Mean over the edges that were answered by a crossing (NaN if none was)."""
    found = values[~np.isnan(values)]
    return float(np.mean(found) * 1e12) if len(found) else float("nan")


def eye(bench: PrbsBench, grid: dict[str, np.ndarray], lag_s: float, dt: float) -> dict:
    """Eye samples: vdiff[bit, phase] for the measured bits, with the source bit values."""
    t = grid["time"]
    vdiff = grid["v(rxp)"] - grid["v(rxn)"]
    ui = bench.ui_s
    n_phase = int(round(ui / dt))
    phases = (np.arange(n_phase) - n_phase // 2) * (ui / n_phase)
    k = np.arange(bench.first_bit, bench.first_bit + bench.measured_bits)
    centres = bench.t0_s + bench.edge_s / 2 + (k + 0.5) * ui + lag_s
    times = centres[:, None] + phases[None, :]
    if times.max() > t[-1]:
        raise MeasureError(f"latency {lag_s * 1e12:.0f} ps does not fit the simulated time")
    samples = np.interp(times, t, vdiff)
    bits = np.asarray(bench.bits)[k]
    return {"phases_s": phases, "samples_V": samples, "bits": bits}


def eye_figures(e: dict, threshold_V: float) -> dict:
    ones, zeros = e["samples_V"][e["bits"] == 1], e["samples_V"][e["bits"] == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError("the measured bits hold no ones or no zeros")
    height = ones.min(axis=0) - zeros.max(axis=0)
    best = int(np.argmax(height))
    n = len(height)
    is_open = height > threshold_V
    span = 0
    if is_open[best]:
        span = 1
        for step in (1, -1):
            i = best
            while span < n:
                i = (i + step) % n
                if not is_open[i]:
                    break
                span += 1
    dphase = e["phases_s"][1] - e["phases_s"][0]
    return {
        "eye_height_mV": float(height[best] * 1e3),
        "eye_width_ps": float(span * dphase * 1e12),
        "swing_mVppd": float((ones[:, best].mean() - zeros[:, best].mean()) * 1e3),
        "best_phase_ps": float(e["phases_s"][best] * 1e12),
    }


def _window(bench: PrbsBench, t: np.ndarray) -> np.ndarray:
    """Samples within the measured bits at the source: an exact number of PRBS periods."""
    start = bench.t0_s + bench.first_bit * bench.ui_s
    stop = start + bench.measured_bits * bench.ui_s
    return (t >= start) & (t < stop)


def supply_current_mA(bench: PrbsBench, grid: dict[str, np.ndarray]) -> float:
    """Mean of -I(VDUT) over the measured bits (an exact number of PRBS periods)."""
    return float(-grid["i(vdut)"][_window(bench, grid["time"])].mean() * 1e3)


def uniform_waves(bench: PrbsBench, spec: Spec) -> dict[str, np.ndarray]:
    return _uniform(read_waves(bench.run_dir / "waves.txt"), spec.sim.tstep_ps * 1e-12)


def prbs_figures(bench: PrbsBench, spec: Spec, grid: dict[str, np.ndarray] | None = None,
                 with_delays: bool = True) -> dict:
    """Figures of one biased PRBS run (see the module text for definitions)."""
    if grid is None:
        grid = uniform_waves(bench, spec)
    dt = spec.sim.tstep_ps * 1e-12
    t = grid["time"]
    vdd = bench.corner.vdd_V
    ui_n = int(round(bench.ui_s / dt))
    start = int(math.ceil((bench.t0_s + bench.first_bit * bench.ui_s) / dt))
    length = int(bench.measured_bits * bench.ui_s / dt)
    src = _nrz(bench, t)
    vdiff_tx = grid["v(txp)"] - grid["v(txn)"]
    vdiff_rx = grid["v(rxp)"] - grid["v(rxn)"]

    # Latency source -> RX for the eye: up to the line delay plus the room left for the DUT.
    max_lag_rx = int((spec.link.delay_ns * 1e-9 + LATENCY_MARGIN_S) / dt)
    lag_rx, _ = _best_lag(src, vdiff_rx, start, length, max_lag_rx)
    e = eye(bench, grid, lag_rx * dt, dt)
    figures = eye_figures(e, spec.bench.eye_width_threshold_mV * 1e-3)

    # Sense: A against the TX differential output.
    a = grid["v(a)"] - vdd / 2
    # lags up to half a PRBS period (or what the run holds): unique for a periodic sequence
    lag_tx, r_tx = _best_lag(a, vdiff_tx, start, length, ui_n * (bench.period_bits // 2))
    figures["sense_correlation"] = r_tx
    figures["sense"] = 1 if r_tx >= spec.bench.sense_min_correlation else -1
    figures["supply_current_mA"] = supply_current_mA(bench, grid)
    figures["latency_rx_ps"] = lag_rx * dt * 1e12
    if not with_delays:
        return figures

    t0 = bench.t0_s + bench.first_bit * bench.ui_s
    t1 = t0 + bench.measured_bits * bench.ui_s
    a_rise, a_fall = _crossings(t, grid["v(a)"], vdd / 2)
    a_rise = a_rise[(a_rise >= t0) & (a_rise < t1)]
    a_fall = a_fall[(a_fall >= t0) & (a_fall < t1)]
    lag_a, _ = _best_lag(src, grid["v(a)"] - vdd / 2, start, length, ui_n * 4)
    line_s = spec.link.delay_ns * 1e-9
    for key, vdiff, lag, offset in (("delay_tx", vdiff_tx, lag_tx * dt, 0.0),
                                    ("delay_rx_beyond_line", vdiff_rx, (lag_rx - lag_a) * dt, line_s)):
        rise, fall = _crossings(t, vdiff, 0.0)
        d_rise = _edge_delays(a_rise, rise, lag, bench.ui_s / 2) - offset
        d_fall = _edge_delays(a_fall, fall, lag, bench.ui_s / 2) - offset
        figures[f"{key}_rise_ps"] = _mean_ps(d_rise)
        figures[f"{key}_fall_ps"] = _mean_ps(d_fall)
        figures[f"{key}_ps"] = (figures[f"{key}_rise_ps"] + figures[f"{key}_fall_ps"]) / 2
        # an A edge with no output crossing near it is a bit the output never delivered
        figures[f"{key}_edges_missed"] = int(np.isnan(d_rise).sum() + np.isnan(d_fall).sum())

    # Kit inverter reference chain: stage 1 output -> stage 2 output.
    r1_rise, r1_fall = _crossings(t, grid["v(ref1)"], vdd / 2)
    r2_rise, r2_fall = _crossings(t, grid["v(ref2)"], vdd / 2)
    r1_rise = r1_rise[(r1_rise >= t0) & (r1_rise < t1)]
    r1_fall = r1_fall[(r1_fall >= t0) & (r1_fall < t1)]
    # the answer to an input edge lies within one UI after it: search [t, t + UI]
    inv_rise = _edge_delays(r1_fall, r2_rise, bench.ui_s / 2, bench.ui_s / 2)   # output rising
    inv_fall = _edge_delays(r1_rise, r2_fall, bench.ui_s / 2, bench.ui_s / 2)
    figures["ref_inv_rise_ps"] = _mean_ps(inv_rise)
    figures["ref_inv_fall_ps"] = _mean_ps(inv_fall)
    figures["ref_inv_delay_ps"] = (figures["ref_inv_rise_ps"] + figures["ref_inv_fall_ps"]) / 2
    figures["ref_inv_edges_missed"] = int(np.isnan(inv_rise).sum() + np.isnan(inv_fall).sum())
    return figures


def eye_png(bench: PrbsBench, spec: Spec, figures: dict, path: Path,
            grid: dict[str, np.ndarray] | None = None) -> Path:
    """Eye diagram of the RX differential voltage over two UI around each measured bit (build
    output only: never committed)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if grid is None:
        grid = uniform_waves(bench, spec)
    t, vdiff = grid["time"], grid["v(rxp)"] - grid["v(rxn)"]
    ui = bench.ui_s
    lag = figures["latency_rx_ps"] * 1e-12
    span = np.linspace(-ui, ui, 201)
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for k in range(bench.first_bit, bench.first_bit + bench.measured_bits):
        centre = bench.t0_s + bench.edge_s / 2 + (k + 0.5) * ui + lag
        ax.plot(span * 1e12, np.interp(centre + span, t, vdiff) * 1e3, color="tab:blue", lw=0.5, alpha=0.3)
    ax.axvline(figures["best_phase_ps"], color="tab:red", lw=0.8)
    ax.set_xlabel("time from bit centre (ps)")
    ax.set_ylabel("V(rxp) - V(rxn) (mV)")
    ax.set_title(f"{bench.corner.name}, {bench.rate_Gbps:g} Gb/s PRBS{spec.prbs.order}: "
                 f"eye {figures['eye_height_mV']:.0f} mV x {figures['eye_width_ps']:.0f} ps, "
                 f"swing {figures['swing_mVppd']:.0f} mVppd", fontsize=9)
    ax.grid(alpha=0.3)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path
