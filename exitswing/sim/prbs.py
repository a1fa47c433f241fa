"""PRBS source: a Fibonacci LFSR and its PWL form for an ngspice voltage source."""
from __future__ import annotations


def prbs_bits(order: int, taps: tuple[int, ...], seed: int, count: int) -> list[int]:
    """`count` bits of the LFSR whose feedback is the XOR of stages `taps` (1 = first stage).

    For order 7 and taps (7, 6) this is x^7 + x^6 + 1, period 127. The output is the last stage.
    """
    if not 0 < seed < 2 ** order:
        raise ValueError(f"seed {seed:#x} is not a non-zero {order}-bit state")
    mask = 2 ** order - 1
    state = seed
    bits = []
    for _ in range(count):
        bits.append((state >> (order - 1)) & 1)
        feedback = 0
        for tap in taps:
            feedback ^= (state >> (tap - 1)) & 1
        state = ((state << 1) | feedback) & mask
    return bits


def pwl_points(bits: list[int], t0_s: float, ui_s: float, edge_s: float,
               vdd_V: float) -> list[tuple[float, float]]:
    """NRZ waveform: bit k holds from t0 + k*UI; each change ramps linearly over edge_s (0-100 %)."""
    if not 0 < edge_s < ui_s:
        raise ValueError("the source edge must be shorter than one UI")
    points = [(0.0, bits[0] * vdd_V)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0_s + k * ui_s
            points.append((t, bits[k - 1] * vdd_V))
            points.append((t + edge_s, bits[k] * vdd_V))
    return points
