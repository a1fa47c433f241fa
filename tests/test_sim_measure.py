"""The figure definitions of exitswing/sim/measure.py on written eyes: a closed eye is reported as
closed, the eye width is the opening at a 0 mV slicer, the settled swing uses only settled bits,
and settled edges have equal bits on both sides. Each with the case just past its limit."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pytest

from exitswing.sim import measure
from exitswing.sim.measure import CLOSED, eye_figures, settled_mask

PHASES = (np.arange(10) - 5) * 10e-12          # ten phases 10 ps apart, centre at index 5


def _eye(bits: list[int], level_V: float = 0.2, tweak=None) -> dict:
    """Every measured bit at +-level at every phase (bits from index 4 on are measured)."""
    all_bits = np.array(bits)
    k = np.arange(4, len(bits) - 1)
    samples = np.where(all_bits[k] == 1, level_V, -level_V)[:, None] * np.ones(len(PHASES))
    if tweak:
        tweak(samples, all_bits[k])
    return {"phases_s": PHASES, "samples_V": samples.copy(), "bits": all_bits[k], "k": k, "all_bits": all_bits}


BITS = [0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0]


def test_an_open_eye():
    f = eye_figures(_eye(BITS), 3)
    assert f["eye_height_mV"] == pytest.approx(400.0)
    assert f["eye_width_ps"] == pytest.approx(100.0)           # all ten phases
    assert f["settled_swing_mVppd"] == pytest.approx(400.0)


def test_a_closed_eye_is_closed_not_negative():
    def one_low(s, b):
        s[np.nonzero(b == 1)[0][0], :] = -0.201                 # one 1-bit 1 mV under the zeros everywhere
    f = eye_figures(_eye(BITS, tweak=one_low), 3)
    assert f["eye_height_mV"] == CLOSED and f["eye_width_ps"] == CLOSED

    def one_at_the_zeros(s, b):
        s[np.nonzero(b == 1)[0][0], :] = -0.2 + 1e-6            # just above the zeros: open by 1 uV
    f = eye_figures(_eye(BITS, tweak=one_at_the_zeros), 3)
    assert f["eye_height_mV"] == pytest.approx(1e-3) and f["eye_width_ps"] == CLOSED

    def one_at_zero_but_above_zeros(s, b):
        s[np.nonzero(b == 1)[0][0], :] = 0.0                    # at the slicer: not decided right
    f = eye_figures(_eye(BITS, tweak=one_at_zero_but_above_zeros), 3)
    assert f["eye_height_mV"] == pytest.approx(200.0)          # still open vertically
    assert f["eye_width_ps"] == CLOSED                         # but a 0 mV slicer never gets it right

    def one_just_above(s, b):
        s[np.nonzero(b == 1)[0][0], :] = 1e-6
    f = eye_figures(_eye(BITS, tweak=one_just_above), 3)
    assert f["eye_width_ps"] == pytest.approx(100.0)


def test_eye_width_is_the_longest_run_at_the_slicer_wrapping_the_ui():
    def edges_closed(s, b):
        s[np.nonzero(b == 1)[0][0], 3:7] = -0.2                 # phases 3..6 wrong for one bit
    f = eye_figures(_eye(BITS, tweak=edges_closed), 3)
    # 7,8,9 and 0,1,2 across the UI edge, each end half a step on to the 0 mV crossing
    assert f["eye_width_ps"] == pytest.approx(60.0)

    def edges_just_closed(s, b):
        s[np.nonzero(b == 1)[0][0], 3:7] = -0.05
    # the crossing lies 0.8 of a step out from phases 2 and 7: (6 - 1 + 2 x 0.8) x 10 ps
    assert eye_figures(_eye(BITS, tweak=edges_just_closed), 3)["eye_width_ps"] == pytest.approx(66.0)


def test_settled_swing_uses_only_settled_bits():
    def unsettled_small(s, b):
        # bits not preceded by three equal bits, or followed by a change, swing only +-50 mV
        settled = settled_mask(np.array(BITS), np.arange(4, len(BITS) - 1), 3)
        after = np.array(BITS)[np.arange(5, len(BITS))] == np.array(BITS)[np.arange(4, len(BITS) - 1)]
        s[~(settled & after), :] *= 0.25
    f = eye_figures(_eye(BITS, tweak=unsettled_small), 3)
    assert f["settled_swing_mVppd"] == pytest.approx(400.0)
    assert f["eye_height_mV"] == pytest.approx(100.0)


def test_settled_mask_needs_the_bits_before():
    bits = np.array(BITS)
    assert list(settled_mask(bits, np.array([7, 8, 9, 14]), 3)) == [True, True, False, True]
    with pytest.raises(measure.MeasureError):
        settled_mask(bits, np.array([2]), 3)


@dataclass
class _Bench:
    bits: list
    first_bit: int
    measured_bits: int
    t0_s: float = 0.0
    ui_s: float = 100e-12
    edge_s: float = 20e-12


@dataclass
class _Prbs:
    settled_run_bits: int = 3


@dataclass
class _Spec:
    prbs: _Prbs


def test_settled_edges_have_equal_bits_on_both_sides():
    bench = _Bench(BITS, first_bit=4, measured_bits=len(BITS) - 4 - 3)
    rise, fall = measure._settled_edges(bench, _Spec(_Prbs()))
    # rising at 4 (0000|111) and 16 (000|111); falling at 21 (111|000); not at 9 (0 then 1 after
    # it) nor at 11 (1, 0, 1 before it)
    assert list(np.round((rise - 10e-12) / 100e-12)) == [4, 16]
    assert list(np.round((fall - 10e-12) / 100e-12)) == [21]
