"""The link's independent bench (exitswing/sim/link_independent.py, issue 32), without ngspice: its
measurement on made-up waveforms whose figures are known (the lowest 1 and the highest 0 placed
first and last, so min and max cannot change places unseen), its deck (the receiver on its own
supply at each corner's VDD, on the far ends of the lines), and the agreement gate with single
figures moved just past their tolerance on either side at one corner while the others hold.
The fresh runs on the extraction: tests/test_rx_characterise.py (fixture link)."""
from __future__ import annotations

import copy
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from exitswing import CELLS_DIR
from exitswing.sim import link_independent as li
from exitswing.sim.benches import PrbsBench
from exitswing.sim.netlist import Dut, logical_lines
from exitswing.sim.prbs import prbs_bits
from exitswing.sim.runner import DECK
from exitswing.sim.spec import CLOSED, load_spec

SPEC = load_spec()
CORNERS = list(SPEC.corners)
TX, RX = "CMOS2CML_X1", "CML2CMOS_X1"
UI = 100e-12
EDGE = 20e-12
DT = SPEC.sim.tstep_ps * 1e-12
PERIOD = 2 ** SPEC.prbs.order - 1
FIRST = 16
Y_DELAY = 1300e-12
RX_DELAY = 1100e-12
A_DELAY = 30e-12


def _bench(tmp: Path, vdd: float = 1.2) -> PrbsBench:
    n = FIRST + PERIOD + 30
    bits = prbs_bits(SPEC.prbs.order, SPEC.prbs.taps, SPEC.prbs.seed, n + PERIOD // 2)[PERIOD // 2:]
    corner = replace(SPEC.corner("typical"), vdd_V=vdd)
    return PrbsBench(tmp, corner, 1e-9 / UI, False, bits, UI, UI, EDGE, FIRST, PERIOD, PERIOD, UI * (n + 1))


def _nrz(bench: PrbsBench, t: np.ndarray, delay: float, levels: dict[int, float] | None = None) -> np.ndarray:
    """0/1 levels of bit k from its source edge's middle plus delay (levels: bit -> another level)."""
    k = np.clip(np.floor((t - bench.t0_s - bench.edge_s / 2 - delay) / UI).astype(int), 0, len(bench.bits) - 1)
    v = np.asarray(bench.bits, dtype=float)[k]
    for bit, level in (levels or {}).items():
        v[k == bit] = level
    return v


def _write(bench: PrbsBench, y_levels=None, rx_levels=None) -> None:
    t = np.arange(0.0, bench.tstop_s, DT / 2)
    vdd = bench.corner.vdd_V
    y = vdd * _nrz(bench, t, Y_DELAY, y_levels)
    rx = 0.2 * (2 * _nrz(bench, t, RX_DELAY, rx_levels) - 1)
    a = vdd * _nrz(bench, t, A_DELAY)
    cols = {"time": t, "v(a)": a, "v(rxp)": vdd - 0.2 + rx / 2, "v(rxn)": vdd - 0.2 - rx / 2, f"v({li.Y_NET})": y}
    bench.run_dir.mkdir(parents=True, exist_ok=True)
    np.savetxt(bench.run_dir / "waves.txt", np.column_stack(list(cols.values())), header=" ".join(cols), comments="")


def _measured_bits(bench: PrbsBench, value: int) -> list[int]:
    return [k for k in range(FIRST, FIRST + PERIOD) if bench.bits[k] == value]


def test_clean_waves_give_the_known_figures(tmp_path):
    b = _bench(tmp_path)
    _write(b)
    f = li.figures(li.Run(b, b.rate_Gbps), SPEC)
    assert f["bit_errors_per_period"] == 0 and f["link_bit_errors"] == 0
    assert f["link_latency_ps"] == pytest.approx(Y_DELAY * 1e12, abs=SPEC.sim.tstep_ps)
    assert f["eye_height_Y_fraction"] == pytest.approx(1.0)
    assert f["eye_width_Y_ps"] == pytest.approx(UI * 1e12, abs=2 * SPEC.sim.tstep_ps)
    assert f["rx_eye_height_mV"] == pytest.approx(400.0)
    assert f["stimulus_eye_A_fraction"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_the_eye_is_the_lowest_one_over_the_highest_zero(tmp_path, order):
    """One 1 at 0.8 VDD and one 0 at 0.1 VDD, placed first or last among the measured bits: the eye
    at Y is 0.8 - 0.1 = 0.7 VDD (min and max swapped would give 1.0 or 0.6 or 0.3)."""
    b = _bench(tmp_path)
    ones, zeros = _measured_bits(b, 1), _measured_bits(b, 0)
    pick = 0 if order == "low_first" else -1
    _write(b, y_levels={ones[pick]: 0.8, zeros[pick]: 0.1}, rx_levels={ones[pick]: 0.75, zeros[-1 - pick]: 0.3})
    f = li.figures(li.Run(b, b.rate_Gbps), SPEC)
    assert f["eye_height_Y_fraction"] == pytest.approx(0.7)
    assert f["bit_errors_per_period"] == 0
    # the RX input: 1s at +0.2 V but one at 0.75 of it (+0.1 V), 0s at -0.2 V but one at -0.08 V
    assert f["rx_eye_height_mV"] == pytest.approx(100.0 + 80.0)


@pytest.mark.parametrize("flipped", [1, 3, 7])
def test_bits_received_wrong_are_counted(tmp_path, flipped):
    b = _bench(tmp_path)
    ones, zeros = _measured_bits(b, 1), _measured_bits(b, 0)
    wrong = {k: 0.0 for k in ones[5:5 + flipped]}
    wrong.update({k: 1.0 for k in zeros[-flipped:]})
    _write(b, y_levels=wrong)
    f = li.figures(li.Run(b, b.rate_Gbps), SPEC)
    assert f["bit_errors_per_period"] == 2 * flipped
    assert f["link_bit_errors"] == 2 * flipped * SPEC.prbs.patterns
    assert f["eye_height_Y_fraction"] == CLOSED and f["eye_width_Y_ps"] == CLOSED


def test_a_wave_that_stops_early_or_is_garbled_is_an_error(tmp_path):
    b = _bench(tmp_path / "short")
    _write(b)
    lines = (b.run_dir / "waves.txt").read_text().splitlines()
    (b.run_dir / "waves.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(li.LinkIndependentError):
        li.figures(li.Run(b, b.rate_Gbps), SPEC)
    b = _bench(tmp_path / "garbled")
    _write(b)
    text = (b.run_dir / "waves.txt").read_text().splitlines()
    (b.run_dir / "waves.txt").write_text("\n".join([text[0]] + [ln + " 1" for ln in text[1:]]) + "\n")
    with pytest.raises(Exception):
        li.figures(li.Run(b, b.rate_Gbps), SPEC)
    (b.run_dir / "waves.txt").unlink()
    with pytest.raises(Exception):
        li.figures(li.Run(b, b.rate_Gbps), SPEC)


# ---- the deck ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_the_receiver_sits_on_its_own_supply_at_the_corner_vdd(tmp_path, corner):
    from exitswing.sim.benches import bench_dut
    tx = bench_dut(CELLS_DIR / TX / f"{TX}.spice", TX, tmp_path / "tx.spice")
    rx = Dut.from_netlist(CELLS_DIR / RX / f"{RX}.spice", RX)
    run = li.write_bench(tx, rx, SPEC, corner, SPEC.rx.rate_Gbps[corner], tmp_path / corner)
    lines = [ln for ln in logical_lines((run.bench.run_dir / DECK).read_text()) if ln.strip() and not ln.startswith('*')]
    supply = [ln.split() for ln in lines if ln.split()[0].upper() == "VRXIND"]
    assert len(supply) == 1 and float(supply[0][3]) == SPEC.corner(corner).vdd_V
    inst = [ln.split() for ln in lines if ln.split()[0].upper() == "XRXIND"]
    assert len(inst) == 1
    nets = dict(zip([p.upper() for p in rx.ports], inst[0][1:-1]))
    assert (nets["INP"], nets["INN"], nets["VDD"], nets["VSS"]) == ("rxp", "rxn", li.RX_SUPPLY_NET, "0")
    assert run.bench.measured_bits == PERIOD and run.bench.bits[:8] != prbs_bits(
        SPEC.prbs.order, SPEC.prbs.taps, SPEC.prbs.seed, 8)


# ---- the agreement gate --------------------------------------------------------------------------------

def _figures() -> tuple[dict, dict]:
    link = {c: {"link_bit_errors": 24, "link_latency_ps": 1290.0, "eye_height_Y_fraction": 0.95,
                "eye_width_Y_ps": 80.0, "rx_eye_height_mV": 240.0, "rx_eye_width_ps": 62.5,
                "stimulus_eye_A_fraction": 0.99, "max_error_free_rate_Gbps": 8.5} for c in CORNERS}
    ind = {c: {**{k: v for k, v in f.items() if k != "max_error_free_rate_Gbps"},
               "at_max_Gbps": 8.5, "at_max_errors": 0, "past_max_Gbps": 9.0, "past_max_errors": 3}
           for c, f in link.items()}
    return link, ind


def test_agreeing_figures_pass():
    link, ind = _figures()
    assert li.agreement_problems(link, ind, SPEC) == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", li.COMPARED)
@pytest.mark.parametrize("side", [1, -1])
def test_one_figure_just_past_its_tolerance_at_one_corner_fails(corner, key, side):
    link, ind = _figures()
    limit = li.tolerance(key, ind[corner][key], SPEC)
    inside = copy.deepcopy(link)
    inside[corner][key] = ind[corner][key] + side * limit * 0.999
    if key == "link_bit_errors":
        inside[corner][key] = int(ind[corner][key] + side * int(limit))
    assert li.agreement_problems(inside, ind, SPEC) == []
    past = copy.deepcopy(link)
    past[corner][key] = ind[corner][key] + side * (limit * 1.001 + (1 if key == "link_bit_errors" else 0))
    problems = li.agreement_problems(past, ind, SPEC)
    assert len(problems) == 1 and corner in problems[0] and key in problems[0], problems


@pytest.mark.parametrize("corner", CORNERS)
def test_factor_two_and_closed_fail(corner):
    link, ind = _figures()
    for key in ("link_bit_errors", "eye_height_Y_fraction", "rx_eye_height_mV", "link_latency_ps"):
        for factor in (0.5, 2.0):
            d = copy.deepcopy(link)
            d[corner][key] = ind[corner][key] * factor
            assert li.agreement_problems(d, ind, SPEC), (key, factor)
    d = copy.deepcopy(link)
    d[corner]["eye_height_Y_fraction"] = CLOSED
    assert li.agreement_problems(d, ind, SPEC)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_maximum_rate_is_bracketed_by_the_independent_runs(corner):
    link, ind = _figures()
    for what, errors in (("at_max_errors", 1), ("past_max_errors", 0)):
        d = copy.deepcopy(ind)
        d[corner][what] = errors
        problems = li.agreement_problems(link, d, SPEC)
        assert len(problems) == 1 and corner in problems[0], problems
    # a maximum rate one step up or down from what the independent runs were planned for
    for best in (8.0, 9.0):
        d = copy.deepcopy(link)
        d[corner]["max_error_free_rate_Gbps"] = best
        assert li.agreement_problems(d, ind, SPEC)
    # a run missing, or its count unreadable
    for key in ("at_max_errors", "past_max_Gbps"):
        d = copy.deepcopy(ind)
        del d[corner][key]
        assert li.agreement_problems(link, d, SPEC)
    d = copy.deepcopy(ind)
    del d[corner]
    assert li.agreement_problems(link, d, SPEC)


def test_max_rate_probes_at_the_ends_of_the_list():
    res, rates = SPEC.rx.rate_resolution_Gbps, SPEC.max_rate.rates_Gbps
    assert li.max_rate_probes(8.5, SPEC) == {"at_max": 8.5, "past_max": 8.5 + res}
    assert li.max_rate_probes(0.0, SPEC) == {"past_max": min(rates)}
    assert li.max_rate_probes(max(rates), SPEC) == {"at_max": max(rates)}
