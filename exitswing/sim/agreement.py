"""Gates on the figures: agreement of each PRBS figure with its independent counterpart, the
swing window, and the output sense.

Tolerances come from spec.toml [agreement]: a figure in ps agrees when it is within
max(rel_tol x |independent|, delay_abs_ps) of the independent value (the field's "x % or y ps,
whichever is larger"); any other figure within rel_tol x |independent|; `sense` and
`max_rate_Gbps` must be equal (rates are list entries, and neighbours differ by > rel_tol).
A value exactly at its limit agrees.
"""
from __future__ import annotations

import math

from exitswing.sim.spec import Spec

# Every figure characterise() reports that has an independent counterpart.
COMPARED = (
    "swing_mVppd", "sense", "eye_height_mV", "eye_width_ps", "max_rate_Gbps",
    "supply_current_mA", "tail_current_mA",
    "total_power_mW", "predriver_power_mW", "output_stage_power_mW",
    "delay_tx_rise_ps", "delay_tx_fall_ps", "delay_tx_ps",
    "delay_rx_beyond_line_rise_ps", "delay_rx_beyond_line_fall_ps", "delay_rx_beyond_line_ps",
    "ref_inv_rise_ps", "ref_inv_fall_ps", "ref_inv_delay_ps",
)
EXACT = ("sense", "max_rate_Gbps")
# Room for binary rounding only, so that a value exactly at its limit passes.
_ROUNDING = 1e-9


def tolerance(key: str, independent_value: float, spec: Spec) -> float:
    if key in EXACT:
        return 0.0
    rel = spec.agreement.rel_tol * abs(independent_value)
    if key.endswith("_ps"):
        return max(rel, spec.agreement.delay_abs_ps)
    return rel


def agreement(prbs_figures: dict, independent_figures: dict, spec: Spec) -> list[str]:
    """Disagreements, one line each; an empty list means every compared figure agrees.
    A figure missing on either side, or NaN, is a disagreement."""
    problems = []
    for key in COMPARED:
        if key not in prbs_figures or key not in independent_figures:
            problems.append(f"{key}: missing ({'PRBS' if key not in prbs_figures else 'independent'})")
            continue
        a, b = float(prbs_figures[key]), float(independent_figures[key])
        if math.isnan(a) or math.isnan(b):
            problems.append(f"{key}: not measured (PRBS {a}, independent {b})")
            continue
        limit = tolerance(key, b, spec)
        if abs(a - b) > limit * (1 + _ROUNDING) + _ROUNDING * abs(b):
            problems.append(f"{key}: PRBS {a:.4g}, independent {b:.4g}, allowed +-{limit:.3g}")
    return problems


def swing_window_ok(swing_mVppd: float, spec: Spec) -> bool:
    return spec.swing.min_mVppd <= swing_mVppd <= spec.swing.max_mVppd


def sense_ok(sense_correlation: float, spec: Spec) -> bool:
    """OUTP-OUTN follows A (not its inverse): correlation at or above the spec's minimum."""
    return sense_correlation >= spec.bench.sense_min_correlation
