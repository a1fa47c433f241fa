"""The receiver's independent bit count (issue 32: rx_independent.bit_errors_per_period, on the
supply-current bench's one period), on made-up waveforms whose count is known: the fewest wrong
over the sampling phases within a quarter UI, with the phases of fewer errors placed early and
then late (so a count taken at the worst phase, or at one fixed phase, is seen). Its agreement with
the PRBS run's count: tests/test_rx_gates.py (tolerances) and tests/test_rx_characterise.py (the
fresh run on the extraction)."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from exitswing.sim import rx_independent
from exitswing.sim.prbs import prbs_bits
from exitswing.sim.rx import RxPrbsBench
from exitswing.sim.spec import load_spec

SPEC = load_spec()
UI, EDGE, DELAY = 100e-12, 30e-12, 300e-12
PERIOD = 2 ** SPEC.prbs.order - 1
FIRST = SPEC.rx.settle_ui
VDD = 1.2


def _bench(tmp: Path) -> RxPrbsBench:
    n = FIRST + PERIOD + 20
    bits = prbs_bits(SPEC.prbs.order, SPEC.prbs.taps, SPEC.prbs.seed, n + PERIOD // 2)[PERIOD // 2:]
    corner = replace(SPEC.corner("typical"), vdd_V=VDD)
    return RxPrbsBench(tmp, corner, 1e-9 / UI, False, bits, UI, UI, EDGE, FIRST, PERIOD, PERIOD, UI * (n + 1),
                       (), 150.0, (1,))


def _write(bench: RxPrbsBench, glitches: dict[int, tuple[float, float]]) -> None:
    """Y follows the bits DELAY after each source edge's middle, except that bit k reads wrong from
    the bit's start plus f0 UI to plus f1 UI (glitches: k -> (f0, f1))."""
    dt = SPEC.sim.tstep_ps * 1e-12 / 2
    t = np.arange(0.0, bench.tstop_s, dt)
    pos = (t - bench.t0_s - EDGE / 2 - DELAY) / UI
    k = np.clip(np.floor(pos).astype(int), 0, len(bench.bits) - 1)
    level = np.asarray(bench.bits, dtype=float)[k]
    frac = pos - np.floor(pos)
    for bit, (f0, f1) in glitches.items():
        hit = (k == bit) & (frac >= f0) & (frac < f1)
        level[hit] = 1.0 - level[hit]
    bench.run_dir.mkdir(parents=True, exist_ok=True)
    np.savetxt(bench.run_dir / "waves.txt", np.column_stack([t, VDD * level]), header="time v(y_fo1)", comments="")


def test_a_clean_y_has_no_error(tmp_path):
    b = _bench(tmp_path)
    _write(b, {})
    assert rx_independent.bit_errors_per_period(b, SPEC) == 0


@pytest.mark.parametrize("early", [True, False])
def test_the_fewest_wrong_over_the_window_is_counted(tmp_path, early):
    """Three bits wrong over the early half of the bit, one over the late half (then the other way
    round): the count is 1; the most wrong over the window would be 3, a fixed phase 1 or 3."""
    b = _bench(tmp_path)
    measured = list(range(FIRST + 10, FIRST + PERIOD - 10, 20))
    many, few = (0.0, 0.5), (0.5, 1.0)
    if not early:
        many, few = few, many
    glitches = {measured[0]: many, measured[1]: many, measured[2]: many, measured[3]: few}
    _write(b, glitches)
    assert rx_independent.bit_errors_per_period(b, SPEC) == 1


@pytest.mark.parametrize("wrong", [1, 5, 12])
def test_bits_wrong_over_the_whole_bit_are_counted(tmp_path, wrong):
    b = _bench(tmp_path)
    _write(b, {FIRST + 3 + 9 * i: (0.0, 1.0) for i in range(wrong)})
    assert rx_independent.bit_errors_per_period(b, SPEC) == wrong


def test_bits_outside_the_measured_period_are_not_counted(tmp_path):
    b = _bench(tmp_path)
    _write(b, {FIRST - 3: (0.0, 1.0), FIRST + PERIOD + 2: (0.0, 1.0)})
    assert rx_independent.bit_errors_per_period(b, SPEC) == 0


def test_a_short_or_missing_wave_is_an_error(tmp_path):
    b = _bench(tmp_path)
    _write(b, {})
    lines = (b.run_dir / "waves.txt").read_text().splitlines()
    (b.run_dir / "waves.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(rx_independent.RxIndependentError):
        rx_independent.bit_errors_per_period(b, SPEC)
    (b.run_dir / "waves.txt").unlink()
    with pytest.raises(Exception):
        rx_independent.bit_errors_per_period(b, SPEC)
