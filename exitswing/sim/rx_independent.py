"""The independent benches' figures for a CML-input cell, by code of their own (nothing here calls
measure.py or rx.py's PRBS figures), and the agreement of each PRBS figure with its counterpart.

- DC bench (INP/INN held at the corner's swing one way, then the other): sense = 1 when Y sits
  above VDD/2 with INP high and below it with INP low, -1 the other way round, else 0.
- History bench: each settled PRBS edge of one period replayed after a quiet window with [rx]
  history_bits bits of its history: delay = the pins' differential zero crossing (the first after
  the source step, in the edge's direction) to Y's first VDD/2 crossing in the same direction
  after it; the mean per direction and fanout copy (rise = INP rising). The kit stage beside it:
  independent.stage_delay_ps after each step. duty_cycle_distortion_UI (FO1): each edge's Y
  crossing minus the source step's middle, (mean fall - mean rise) / UI: the PRBS figure's
  definition (settled edges, positive when Y's highs are long) on lone replayed edges.
- Supply-current bench: the same PRBS started half a period later, one period: the DUT copy's VDD
  current, trapezoid over ngspice's own time points (independent.period_mean).
- Worst-pattern bench, one per (rate, swing) (rx.write_rx_pattern_bench: 1010, then PRBS's longest
  run, the isolated opposite bit, the run again, the other value held; for the ones and for the
  zeros): the latency is the mean delay of the two settled edges (each ends a second run, one
  falling, one rising), from the source edge's middle to Y's crossing that answers it: Y starts
  settled at bit 0's level, so its j-th VDD/2 crossing answers the source's j-th edge (not right
  and CLOSED when that crossing is missing, of the other direction, or not within [rx]
  max_latency_ns). One instant for every bit, as the PRBS's one correlation lag. The 1010 edges
  are not used: at the full rate they never settle (on the stand-in at typical they gave 110 ps
  against the PRBS's 128 and moved the decision across a one-UI pulse). Each bit of the run, the
  isolated bit and the bit after it
  are sampled at their centre plus that latency plus p, p over one UI [-UI/2, UI/2). Y1(p) = the
  lowest sampled 1, Y0(p) = the highest sampled 0 (Y - VDD/2). all_right = Y1 > 0 > Y0 at p = 0
  (every sampled bit decided right); eye height = max over p of Y1 - Y0, as a fraction of VDD;
  eye width = the longest circular run of p where Y1 > 0 > Y0, at most one UI (CLOSED when not
  positive). min swing and maximum rates: bisected on all_right the same way as on the PRBS
  (rx_characterise.py).
"""
from __future__ import annotations

import numpy as np

from exitswing.sim.agreement import agreement
from exitswing.sim.independent import _first_cross, period_mean, stage_delay_ps
from exitswing.sim.rx import (SAMPLING_WINDOW_UI, RxDcBench, RxHistoryBench, RxPatternBench, RxPrbsBench, max_rate_key,
                              ref_chain_nets, ref_prefix)
from exitswing.sim.runner import read_waves
from exitswing.sim.spec import CLOSED, Spec


class RxIndependentError(RuntimeError):
    pass


def _waves(run_dir, spec: Spec) -> tuple[np.ndarray, dict]:
    w = read_waves(run_dir / "waves.txt")
    dt = spec.sim.tstep_ps * 1e-12
    t = np.arange(0.0, w["time"][-1], dt)
    return t, {k: np.interp(t, w["time"], v) for k, v in w.items() if k != "time"}


def dc_sense(bench: RxDcBench) -> int:
    w = read_waves(bench.run_dir / "waves.txt")
    if len(w["v(vb)"]) != 2:
        raise RxIndependentError(f"DC bench: expected two points, got {w['v(vb)']}")
    low, high = w["v(y_fo1)"] - bench.corner.vdd_V / 2
    return 1 if high > 0 > low else (-1 if low > 0 > high else 0)


def history_figures(bench: RxHistoryBench, spec: Spec) -> dict:
    t, v = _waves(bench.run_dir, spec)
    vdd = bench.corner.vdd_V
    out = {}
    for fo in bench.fanouts:
        vin = v[f"v(inp_fo{fo})"] - v[f"v(inn_fo{fo})"]
        y = v[f"v(y_fo{fo})"] - vdd / 2
        n1, n2 = ref_chain_nets(spec, ref_prefix(fo))[:2]
        delays = {"rise": [], "fall": []}
        from_source = {"rise": [], "fall": []}
        stages = {"rise": [], "fall": []}
        for t_step, rising in bench.edges:
            edge = "rise" if rising else "fall"
            t_in = _first_cross(t, vin, 0.0, t_step, rising)
            t_y = _first_cross(t, y, 0.0, t_in, rising)
            delays[edge].append((t_y - t_in) * 1e12)
            from_source[edge].append(t_y - (t_step + bench.edge_s / 2))
            stages[edge].append(stage_delay_ps(t, v[f"v({n1})"], v[f"v({n2})"], t_step, rising, vdd))
        for edge in ("rise", "fall"):
            if not delays[edge] or np.isnan(delays[edge]).any() or np.isnan(stages[edge]).any():
                raise RxIndependentError(f"history bench: FO{fo} {edge} edges without an answer: {delays[edge]}")
            out[f"delay_{edge}_FO{fo}_ps"] = float(np.mean(delays[edge]))
            out[f"inv1_delay_{edge}_FO{fo}_ps"] = float(np.mean(stages[edge]))
        if fo == 1:
            out["duty_cycle_distortion_UI"] = float((np.mean(from_source["fall"]) - np.mean(from_source["rise"]))
                                                    / bench.ui_s)
    return out


def supply_current_mA(bench: RxPrbsBench) -> float:
    w = read_waves(bench.run_dir / "waves.txt")
    start = bench.t0_s + bench.first_bit * bench.ui_s
    stop = start + bench.period_bits * bench.ui_s
    if stop > w["time"][-1]:
        raise RxIndependentError("supply-current bench: the period runs past the simulated time")
    return -period_mean(w["time"], w["i(vdut_fo1)"], start, stop) * 1e3


def bit_errors_per_period(bench: RxPrbsBench, spec: Spec) -> int:
    """The FO1 copy's bit errors over the one measured period of the supply-current bench (the PRBS
    half a period on): Y (above VDD/2 is a 1) at each bit's centre plus the lag at which Y best
    follows the sent NRZ (_correlation_lag), at every phase within SAMPLING_WINDOW_UI of it; the
    fewest wrong over those phases. The PRBS run's bit_errors counts [rx] patterns periods of the
    same periodic sequence: rx_agreement compares it with this times [rx] patterns."""
    t, v = _waves(bench.run_dir, spec)
    dt = t[1] - t[0]
    ui = bench.ui_s
    y = v["v(y_fo1)"] - bench.corner.vdd_V / 2
    bits = np.asarray(bench.bits)
    first, count = bench.first_bit, bench.period_bits
    measured = bits[first:first + count]
    if len(measured) != count or measured.min() == measured.max():
        raise RxIndependentError(f"{bench.run_dir}: the measured period holds {len(measured)} bits, "
                                 "or only one value")
    t_mid0 = bench.t0_s + bench.edge_s / 2 + first * ui
    lag = _correlation_lag(t, y, measured, t_mid0, ui, spec.rx.max_latency_ns * 1e-9)
    phases = (np.arange(int(round(ui / dt))) - int(round(ui / dt)) // 2) * dt
    phases = phases[np.abs(phases) <= SAMPLING_WINDOW_UI * ui + 1e-15]
    centres = t_mid0 + (np.arange(count) + 0.5) * ui + lag
    times = centres[:, None] + phases[None, :]
    if times.max() > t[-1]:
        raise RxIndependentError(f"{bench.run_dir}: the sampling instants run past the simulated time")
    wrong = (np.interp(times, t, y) > 0) != (measured == 1)[:, None]
    return int(wrong.sum(axis=0).min())


def _y_crossings(t: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Times of y's zero crossings, in order, and whether each rises."""
    above = y > 0
    i = np.nonzero(above[1:] != above[:-1])[0]
    return t[i] - y[i] / (y[i + 1] - y[i]) * (t[i + 1] - t[i]), above[i + 1]


def _circular_run(ok: np.ndarray) -> int:
    """The longest circular run of True."""
    if ok.all():
        return len(ok)
    doubled = np.concatenate((ok, ok))
    longest = run = 0
    for good in doubled:
        run = run + 1 if good else 0
        longest = max(longest, run)
    return longest


def _correlation_lag(t: np.ndarray, y: np.ndarray, bits: np.ndarray, t_mid0: float, ui: float,
                     max_lag_s: float) -> float:
    """The lag (s, 0..max_lag_s) at which Y (centred at VDD/2) best follows the source's NRZ (+-1,
    bit k from t_mid0 + k UI)."""
    dt = t[1] - t[0]
    k = np.floor((t - t_mid0) / ui).astype(int)
    nrz = np.where((k >= 0) & (k < len(bits)), 2.0 * bits[np.clip(k, 0, len(bits) - 1)] - 1.0, 0.0)
    n_lag = int(round(max_lag_s / dt))
    n = len(t) - n_lag
    scores = [float(np.dot(y[lag:lag + n], nrz[:n])) for lag in range(n_lag + 1)]
    return int(np.argmax(scores)) * dt


def pattern_figures(bench: RxPatternBench, spec: Spec) -> dict:
    """{"all_right", "eye_height_Y_fraction", "eye_width_Y_ps", "latency_ps"} of one worst-pattern
    bench (module text)."""
    t, v = _waves(bench.run_dir, spec)
    dt = t[1] - t[0]
    vdd, ui = bench.corner.vdd_V, bench.ui_s
    y = v["v(y_fo1)"] - vdd / 2
    bits = np.asarray(bench.bits)
    times, up = _y_crossings(t, y)
    edges = list(np.nonzero(bits[1:] != bits[:-1])[0] + 1)
    phases = (np.arange(int(round(ui / dt))) - int(round(ui / dt)) // 2) * dt
    delays = []
    for *_, settled in bench.patterns.values():
        # Y starts settled at bit 0's level, so its j-th crossing answers the source's j-th edge
        j = edges.index(settled)
        mid = bench.t0_s + settled * ui + bench.edge_s / 2
        delays.append(times[j] - mid if j < len(times) and up[j] == bool(bits[settled]) else float("nan"))
    if not all(0 < d <= spec.rx.max_latency_ns * 1e-9 for d in delays):      # NaN too: no answer
        return {"all_right": False, "eye_height_Y_fraction": CLOSED, "eye_width_Y_ps": CLOSED,
                "latency_ps": float(np.mean(delays)) * 1e12}
    # one sampling instant for all bits, found as the PRBS's is (its correlation lag) by code of its
    # own on this bench's waveform: the settled edges alone sat 5-15 ps later than the lag of all
    # edges, at the late side of a narrow eye (2-3 swing steps harsher than the PRBS after extraction)
    latency = _correlation_lag(t, y, bits, bench.t0_s + bench.edge_s / 2, ui, spec.rx.max_latency_ns * 1e-9)
    ones, zeros = [], []
    for _, first_run, isolated, _ in bench.patterns.values():
        for k in range(first_run, isolated + 2):       # the run, the isolated bit, the bit after it
            centre = bench.t0_s + (k + 0.5) * ui + bench.edge_s / 2 + latency
            (ones if bits[k] else zeros).append(np.interp(centre + phases, t, y))
    y1, y0 = np.min(ones, axis=0), np.max(zeros, axis=0)
    height = float((y1 - y0).max()) / vdd
    width = min(_circular_run((y1 > 0) & (y0 < 0)) * dt, ui) * 1e12
    # all right at the best sampling phase within a quarter UI of the centre, as the PRBS's bit
    # errors are counted (rx.SAMPLING_WINDOW_UI)
    near = np.abs(phases) <= SAMPLING_WINDOW_UI * ui + 1e-15
    return {"all_right": bool(((y1 > 0) & (y0 < 0))[near].any()),
            "eye_height_Y_fraction": height if (height > 0 and width > 0) else CLOSED,
            "eye_width_Y_ps": width if width > 0 else CLOSED, "latency_ps": latency * 1e12}


# --- agreement ---------------------------------------------------------------------------------

# compared on every plan: the DC bench's sense, the supply-current bench's current and bit count
ALWAYS_COMPARED = ("sense", "supply_current_mA", "bit_errors")


def compared_keys(spec: Spec) -> tuple[str, ...]:
    delays = tuple(f"{kind}_{edge}_FO{fo}_ps" for fo in spec.rx.fanouts for kind in ("delay", "inv1_delay")
                   for edge in ("rise", "fall"))
    return (ALWAYS_COMPARED + ("error_free", "duty_cycle_distortion_UI", "eye_height_Y_fraction",
             "eye_width_Y_ps", "min_swing_mVppd") + tuple(max_rate_key(s) for s in spec.rx.max_rate_swings_mVppd)
            + delays)


def tolerance(key: str, independent_value: float, spec: Spec) -> float:
    """Each RX figure's allowed difference from its independent counterpart ([agreement] rx_*)."""
    ag, rx = spec.agreement, spec.rx
    absolute = {"sense": 0.0, "error_free": 0.0, "duty_cycle_distortion_UI": ag.rx_dcd_abs_UI,
                "min_swing_mVppd": ag.rx_search_steps * rx.swing_resolution_mVppd}
    relative = {"supply_current_mA": ag.rx_supply_current_rel, "eye_height_Y_fraction": ag.rx_eye_height_rel}
    if key in absolute:
        return absolute[key]
    if key == "bit_errors":              # a count over [rx] patterns periods: relative, or whole bits
        return max(ag.rx_bit_errors_rel * abs(independent_value), ag.rx_bit_errors_abs * rx.patterns)
    if key in relative:
        return relative[key] * abs(independent_value)
    if key == "eye_width_Y_ps":          # relative, or a few sampling steps for a narrow eye
        return max(ag.rx_eye_height_rel * abs(independent_value), ag.rx_eye_width_abs_ps)
    if key.startswith(("delay_", "inv1_delay_")):
        return ag.rx_delay_abs_ps
    if key.startswith("max_rate_"):
        return ag.rx_search_steps * rx.rate_resolution_Gbps
    raise KeyError(f"no RX tolerance for {key}")


def rx_agreement(figures: dict, independent_figures: dict, spec: Spec, keys: tuple[str, ...] | None = None) -> list[str]:
    """Disagreements of the RX figures with their independent counterparts (`keys`, default every
    compared one), one line each."""
    keys = compared_keys(spec) if keys is None else keys
    return agreement(figures, independent_figures, spec, keys, tolerance, ())
