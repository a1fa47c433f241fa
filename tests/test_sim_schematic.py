"""CMOS2CML_X1's hand-written schematic through every bench at the typical and slow corners.

The PRBS runs here measure one PRBS period after settle ([prbs] patterns = 2 in the spec) to keep
the test time modest; all other conditions are the spec's.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from exitswing import CELLS_DIR
from exitswing.sim import benches, independent, measure
from exitswing.sim.agreement import agreement, sense_ok, swing_window_ok
from exitswing.sim.characterise import characterise, rate_tag, split
from exitswing.sim.deckcheck import check_deck
from exitswing.sim.netlist import Dut, damaged_swap
from exitswing.sim.runner import DECK, run_many
from exitswing.sim.spec import load_spec

SPEC = load_spec()
DUT = Dut.from_netlist(CELLS_DIR / "CMOS2CML_X1" / "CMOS2CML_X1.spice", "CMOS2CML_X1")
REORDERED = Dut.from_netlist(Path(__file__).parent / "cases" / "sim" / "CMOS2CML_X1_reordered.spice", "CMOS2CML_X1")
TEST_PATTERNS = 1
JOBS = 2          # ngspice processes at once (the machine is shared)
CORNERS = ["typical", "slow"]


@pytest.fixture(scope="module")
def run_root(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("sim_schematic")


@pytest.fixture(scope="module")
def figures(run_root) -> dict[str, dict]:
    result = {c: characterise(DUT, c, run_root, JOBS, patterns=TEST_PATTERNS) for c in CORNERS}
    # kept beside the runs (never committed) so a failure can be read in full
    (run_root / "figures.json").write_text(json.dumps(result, indent=1))
    return result


@pytest.mark.parametrize("corner", CORNERS)
def test_swing_within_the_window(figures, corner):
    f = figures[corner]
    assert swing_window_ok(f["swing_mVppd"], SPEC), (
        f"{corner}: {f['swing_mVppd']:.1f} mVppd at {SPEC.prbs.rate_Gbps} Gb/s, eye {f['eye_height_mV']:.1f} mV; "
        f"window {SPEC.swing.min_mVppd}-{SPEC.swing.max_mVppd}")


@pytest.mark.parametrize("corner", CORNERS)
def test_outputs_follow_a(figures, corner):
    assert sense_ok(figures[corner]["sense_correlation"], SPEC)
    assert figures[corner]["independent_sense"] == 1


@pytest.mark.parametrize("corner", CORNERS)
def test_prbs_figures_agree_with_independent_benches(figures, corner):
    prbs, indep = split(figures[corner])
    assert agreement(prbs, indep, SPEC) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_simulated_decks_match_the_spec(figures, run_root, corner):
    decks = sorted((run_root / corner).glob(f"*/{DECK}"))
    assert len(decks) == 4 + len(SPEC.max_rate.rates_Gbps)   # prbs, tail-off, dc, edge, pulse, other rates
    for deck in decks:
        assert check_deck(deck, SPEC, SPEC.corner(corner), DUT) == [], deck
    assert (run_root / corner / f"eye_{rate_tag(SPEC.prbs.rate_Gbps)}.png").stat().st_size > 0


def test_swapped_outputs_fail_the_sense_check(tmp_path):
    """OUTP and OUTN exchanged in the port mapping: both the PRBS correlation and the DC bench must say so."""
    swapped = damaged_swap(DUT, "OUTP", "OUTN")
    corner = SPEC.corner("typical")
    prbs = benches.write_prbs_bench(swapped, SPEC, corner, SPEC.prbs.rate_Gbps, tmp_path / "prbs",
                                    ref_chain=False, patterns=TEST_PATTERNS)
    dc = benches.write_dc_bench(swapped, SPEC, corner, tmp_path / "dc")
    run_many([prbs.run_dir, dc.run_dir], JOBS)
    r = measure.prbs_figures(prbs, SPEC, with_delays=False)["sense_correlation"]
    assert not sense_ok(r, SPEC), r
    assert r < 0
    assert independent.dc_figures(dc, SPEC)["sense"] == -1


def test_reordered_ports_simulate_like_the_schematic(tmp_path):
    """A netlist whose ports come in another order is connected by name: same DC answer."""
    corner = SPEC.corner("typical")
    a = benches.write_dc_bench(DUT, SPEC, corner, tmp_path / "schematic")
    b = benches.write_dc_bench(REORDERED, SPEC, corner, tmp_path / "reordered")
    run_many([a.run_dir, b.run_dir], JOBS)
    fa, fb = independent.dc_figures(a, SPEC), independent.dc_figures(b, SPEC)
    assert fb["sense"] == 1
    assert fb["dc_swing_mVppd"] == pytest.approx(fa["dc_swing_mVppd"], abs=1.0)
    assert fb["dc_tail_current_mA"] == pytest.approx(fa["dc_tail_current_mA"], rel=0.01)
