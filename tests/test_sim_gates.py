"""The gates on the figures, each with damaged cases just past its limits on both sides."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from exitswing.sim.agreement import COMPARED, agreement, sense_ok, swing_window_ok
from exitswing.sim.characterise import max_rate_Gbps
from exitswing.sim.spec import load_spec

CASES = Path(__file__).parent / "cases" / "sim"
SPEC = load_spec()


def _case() -> tuple[dict, dict]:
    with open(CASES / "agreement_figures.toml", "rb") as fh:
        case = tomllib.load(fh)
    return case["prbs"], case["independent"]


def _fails_on(key: str, prbs: dict, indep: dict) -> bool:
    return any(line.startswith(key + ":") for line in agreement(prbs, indep, SPEC))


def test_the_case_agrees_and_covers_every_compared_figure():
    prbs, indep = _case()
    assert set(prbs) == set(indep) == set(COMPARED)
    assert agreement(prbs, indep, SPEC) == []


@pytest.mark.parametrize("key", COMPARED)
def test_a_figure_doubled_fails(key):
    prbs, indep = _case()
    prbs[key] *= 2
    assert _fails_on(key, prbs, indep)


@pytest.mark.parametrize("key", COMPARED)
def test_a_figure_halved_fails(key):
    prbs, indep = _case()
    indep[key] *= 2
    assert _fails_on(key, prbs, indep)


@pytest.mark.parametrize("edge", ["delay_tx", "delay_rx_beyond_line", "ref_inv"])
def test_swapped_rise_and_fall_fail(edge):
    prbs, indep = _case()
    prbs[f"{edge}_rise_ps"], prbs[f"{edge}_fall_ps"] = prbs[f"{edge}_fall_ps"], prbs[f"{edge}_rise_ps"]
    assert _fails_on(f"{edge}_rise_ps", prbs, indep) and _fails_on(f"{edge}_fall_ps", prbs, indep)


def test_min_for_max_fails():
    prbs, indep = _case()
    prbs["max_rate_Gbps"] = min(SPEC.max_rate.rates_Gbps)      # the lowest listed rate for the highest
    assert _fails_on("max_rate_Gbps", prbs, indep)
    prbs, indep = _case()
    prbs["eye_height_mV"] = -400.0                              # the eye at its worst phase, not its best
    assert _fails_on("eye_height_mV", prbs, indep)


def test_inverted_sense_fails():
    prbs, indep = _case()
    prbs["sense"] = -1
    assert _fails_on("sense", prbs, indep)


@pytest.mark.parametrize("key,reference,limit", [
    ("swing_mVppd", 419.0, 41.9),              # 10 %
    ("delay_tx_rise_ps", 126.0, 12.6),         # 10 % is larger than 3 ps
    ("ref_inv_rise_ps", 24.6, 3.0),            # 3 ps is larger than 10 %
])
def test_limits_pass_exactly_and_fail_just_past(key, reference, limit):
    prbs, indep = _case()
    indep[key] = reference
    for side in (+1, -1):
        prbs[key] = reference + side * limit
        assert not _fails_on(key, prbs, indep), (key, prbs[key])
        prbs[key] = reference + side * (limit + 0.01)
        assert _fails_on(key, prbs, indep), (key, prbs[key])


def test_missing_or_nan_figure_fails():
    prbs, indep = _case()
    del indep["tail_current_mA"]
    assert _fails_on("tail_current_mA", prbs, indep)
    prbs, indep = _case()
    prbs["delay_tx_ps"] = float("nan")
    assert _fails_on("delay_tx_ps", prbs, indep)


def test_swing_window_limits():
    assert swing_window_ok(SPEC.swing.min_mVppd, SPEC) and swing_window_ok(SPEC.swing.max_mVppd, SPEC)
    assert not swing_window_ok(SPEC.swing.min_mVppd - 1.0, SPEC)      # 299 mVppd
    assert not swing_window_ok(SPEC.swing.max_mVppd + 1.0, SPEC)      # 451 mVppd
    assert (SPEC.swing.min_mVppd, SPEC.swing.max_mVppd) == (300.0, 450.0)


def test_sense_gate_limits():
    limit = SPEC.bench.sense_min_correlation
    assert sense_ok(limit, SPEC) and sense_ok(1.0, SPEC)
    assert not sense_ok(limit - 1e-3, SPEC)
    assert not sense_ok(-0.8, SPEC)


def test_max_rate_needs_every_lower_rate_to_pass():
    need = SPEC.max_rate.eye_fraction_of_min_swing * SPEC.swing.min_mVppd     # 150 mV
    assert max_rate_Gbps({2.5: 400.0, 5.0: need, 8.0: need - 0.01, 10.0: 300.0}, SPEC) == 5.0
    assert max_rate_Gbps({2.5: need - 0.01, 5.0: 400.0}, SPEC) == 0.0
    assert max_rate_Gbps({2.5: 400.0, 5.0: float("nan")}, SPEC) == 2.5
