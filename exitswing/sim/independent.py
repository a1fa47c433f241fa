"""Figures from the independent benches, by code of their own (nothing here calls measure.py),
to be compared with the PRBS figures.

- DC bench (.dc of A over 0 and VDD): swing_mVppd = Vdiff_RX(A=VDD) - Vdiff_RX(A=0) (signed, so a
  swapped output gives a negative swing); sense = its sign; supply current = mean over the two
  states of -I(VDUT); tail current = that minus the same for the tail-off copy.
- Single-edge bench (one rising, one falling step through the same driver chain):
  * delay per edge: A's 50 % crossing to the first zero crossing of Vdiff (TX, RX) in the same
    direction after it; at the RX the spec's line delay is subtracted (delay_rx_beyond_line_ps);
  * kit inverter stage: reference stage 1 output to stage 2 output, per output direction;
  * pre-driver charge per edge: integral of the tail-off copy's supply current above its level
    before the edge, over the edge's window. At a rate R the pre-driver draws
    static + (Q_rise + Q_fall) / 2 x (transitions per second of the PRBS).
- Isolated-bit bench (per rate, one 1 after a long run of 0s and one 0 after a long run of 1s):
  the lowest 1 and the highest 0 of a driver whose memory is shorter than the PRBS runs. The eye
  opening at time p after the bit starts is V1(p) - V0(p); eye height is its maximum, eye width
  the span around it above [bench] eye_width_threshold_mV (at most one UI). Unlike superposing
  step responses, this keeps the pre-driver's incomplete swings on short bits.
  max rate: the highest listed rate up to which every rate's eye height is at least
  eye_fraction_of_min_swing x min_mVppd.
"""
from __future__ import annotations

import numpy as np

from exitswing.sim.benches import DcBench, EdgeBench, PulseBench
from exitswing.sim.prbs import prbs_bits
from exitswing.sim.runner import read_waves
from exitswing.sim.spec import Spec


class IndependentError(RuntimeError):
    pass


def dc_figures(bench: DcBench, spec: Spec) -> dict:
    w = read_waves(bench.run_dir / "waves.txt")
    a = w["v(a)"]
    if len(a) != 2 or abs(a[0]) > 1e-9 or abs(a[1] - bench.corner.vdd_V) > 1e-9:
        raise IndependentError(f"DC bench: expected A = 0 and VDD, got {a}")
    vdiff = w["v(rxp)"] - w["v(rxn)"]
    swing = float(vdiff[1] - vdiff[0])
    on = float(np.mean(-w["i(vdut)"]))
    off = float(np.mean(-w["i(vdutoff)"]))
    return {
        "dc_swing_mVppd": swing * 1e3,
        "sense": 1 if swing > 0 else -1,
        "dc_supply_current_mA": on * 1e3,
        "dc_predriver_current_mA": off * 1e3,
        "dc_tail_current_mA": (on - off) * 1e3,
    }


def _first_cross(t: np.ndarray, v: np.ndarray, level: float, after: float, rising: bool) -> float:
    i0 = int(np.searchsorted(t, after))
    seg = v[i0:] - level
    hit = np.nonzero((seg[:-1] < 0) & (seg[1:] >= 0))[0] if rising else \
        np.nonzero((seg[:-1] > 0) & (seg[1:] <= 0))[0]
    if len(hit) == 0:
        return float("nan")
    i = i0 + int(hit[0])
    return float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def transitions_per_bit(spec: Spec) -> float:
    pr = spec.prbs
    period = 2 ** pr.order - 1
    bits = prbs_bits(pr.order, pr.taps, pr.seed, period + 1)
    return sum(bits[i] != bits[i + 1] for i in range(period)) / period


def edge_figures(bench: EdgeBench, spec: Spec) -> dict:
    w = read_waves(bench.run_dir / "waves.txt")
    dt = spec.sim.tstep_ps * 1e-12
    t = np.arange(0.0, w["time"][-1], dt)
    v = {k: np.interp(t, w["time"], w[k]) for k in w if k != "time"}
    vdd = bench.corner.vdd_V
    vdiff_tx = v["v(txp)"] - v["v(txn)"]
    vdiff_rx = v["v(rxp)"] - v["v(rxn)"]
    line_s = spec.link.delay_ns * 1e-9
    out: dict = {}
    for edge, t_step, rising in (("rise", bench.t_rise_s, True), ("fall", bench.t_fall_s, False)):
        t_a = _first_cross(t, v["v(a)"], vdd / 2, t_step, rising)
        out[f"delay_tx_{edge}_ps"] = (_first_cross(t, vdiff_tx, 0.0, t_a, rising) - t_a) * 1e12
        out[f"delay_rx_beyond_line_{edge}_ps"] = (_first_cross(t, vdiff_rx, 0.0, t_a, rising) - t_a - line_s) * 1e12
        # reference chain: a rising source makes stage 1 fall and stage 2 rise
        t_r1 = _first_cross(t, v["v(ref1)"], vdd / 2, t_step, not rising)
        out[f"ref_inv_{'rise' if rising else 'fall'}_ps"] = (_first_cross(t, v["v(ref2)"], vdd / 2, t_r1, rising) - t_r1) * 1e12
        # pre-driver charge of this edge, above the static level just before it
        i_off = -v["i(vdutoff)"]
        before = (t >= t_step - 200e-12) & (t < t_step)
        during = (t >= t_step) & (t < t_step + bench.window_s)
        out[f"predriver_charge_{edge}_fC"] = float(np.sum(i_off[during] - i_off[before].mean()) * dt * 1e15)
        # tail charge of this edge: the biased DUT's supply current less the tail-off copy's,
        # against its settled value at the end of the window (the tail sags while the pair
        # switches, which the DC bench cannot show)
        i_tail = -v["i(vdut)"] - i_off
        settled = (t >= t_step + bench.window_s - 200e-12) & (t < t_step + bench.window_s)
        out[f"tail_charge_{edge}_fC"] = float(np.sum(i_tail[during] - i_tail[settled].mean()) * dt * 1e15)
    for key in ("delay_tx", "delay_rx_beyond_line"):
        out[f"{key}_ps"] = (out[f"{key}_rise_ps"] + out[f"{key}_fall_ps"]) / 2
    out["ref_inv_delay_ps"] = (out["ref_inv_rise_ps"] + out["ref_inv_fall_ps"]) / 2

    return out


def pulse_figures(bench: PulseBench, spec: Spec) -> dict[float, tuple[float, float]]:
    """rate -> (worst-case eye height V, eye width s) from the isolated bits."""
    w = read_waves(bench.run_dir / "waves.txt")
    dt = spec.sim.tstep_ps * 1e-12
    t = np.arange(0.0, w["time"][-1], dt)
    vdiff = np.interp(t, w["time"], w["v(rxp)"] - w["v(rxn)"])
    n_win = int(round(bench.window_s / dt))
    threshold = spec.bench.eye_width_threshold_mV * 1e-3
    out = {}
    for rate in sorted(bench.iso1_start_s):
        i1 = int(round(bench.iso1_start_s[rate] / dt))
        i0 = int(round(bench.iso0_start_s[rate] / dt))
        if max(i1, i0) + n_win > len(t):
            raise IndependentError("isolated-bit bench: a window runs past the simulated time")
        # lowest 1 minus highest 0 at the same time after the bit's start
        opening = vdiff[i1:i1 + n_win] - vdiff[i0:i0 + n_win]
        best = int(np.argmax(opening))
        n_ui = int(round(1e-9 / rate / dt))
        lo = hi = best
        if opening[best] > threshold:
            while lo > 0 and opening[lo - 1] > threshold:
                lo -= 1
            while hi < n_win - 1 and opening[hi + 1] > threshold:
                hi += 1
            width = min(hi - lo + 1, n_ui) * dt     # an eye is at most one UI wide
        else:
            width = 0.0
        out[rate] = (float(opening[best]), float(width))
    return out


def independent_figures(dc: dict, edge: dict, pulses: dict[float, tuple[float, float]], spec: Spec,
                        vdd_V: float, rate_Gbps: float) -> dict:
    """Independent counterparts of the PRBS figures at rate_Gbps (keys as in characterise)."""
    flips_per_s = transitions_per_bit(spec) * rate_Gbps * 1e9
    charge_fC = (edge["predriver_charge_rise_fC"] + edge["predriver_charge_fall_fC"]) / 2
    predriver_mA = dc["dc_predriver_current_mA"] + charge_fC * 1e-15 * flips_per_s * 1e3
    tail_charge_fC = (edge["tail_charge_rise_fC"] + edge["tail_charge_fall_fC"]) / 2
    tail_mA = dc["dc_tail_current_mA"] + tail_charge_fC * 1e-15 * flips_per_s * 1e3
    supply_mA = predriver_mA + tail_mA
    height_V, width_s = pulses[rate_Gbps]
    need_V = spec.max_rate.eye_fraction_of_min_swing * spec.swing.min_mVppd * 1e-3
    max_rate = 0.0
    for rate in sorted(spec.max_rate.rates_Gbps):
        if pulses[rate][0] < need_V:
            break
        max_rate = rate
    figures = {
        "swing_mVppd": dc["dc_swing_mVppd"],
        "sense": dc["sense"],
        "eye_height_mV": height_V * 1e3,
        "eye_width_ps": width_s * 1e12,
        "max_rate_Gbps": max_rate,
        "supply_current_mA": supply_mA,
        "tail_current_mA": tail_mA,
        "total_power_mW": vdd_V * supply_mA,
        "predriver_power_mW": vdd_V * predriver_mA,
        "output_stage_power_mW": vdd_V * tail_mA,
    }
    for key in ("delay_tx_rise_ps", "delay_tx_fall_ps", "delay_tx_ps",
                "delay_rx_beyond_line_rise_ps", "delay_rx_beyond_line_fall_ps", "delay_rx_beyond_line_ps",
                "ref_inv_rise_ps", "ref_inv_fall_ps", "ref_inv_delay_ps"):
        figures[key] = edge[key]
    return figures
