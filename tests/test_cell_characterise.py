"""CMOS2CML_X1 after extraction: ngspice at the typical and slow corners through the reference
link, the gates on the figures, and the committed measured table against a fresh run."""
from __future__ import annotations

import json
import math

import pytest

from exitswing.build import cell_dir, characterise_cell
from exitswing.datasheet import format_table
from exitswing.not_met import compare, rate_misses, read_rows, spec_misses, swing_misses
from exitswing.sim.characterise import rate_tag, split
from exitswing.sim.deckcheck import check_deck
from exitswing.sim.netlist import Dut
from exitswing.sim.runner import DECK
from exitswing.sim.spec import load_spec

CELL = "CMOS2CML_X1"
SPEC = load_spec()


@pytest.fixture(scope="module")
def char(runs, run_root):
    return characterise_cell(CELL, runs["pex"], run_root / "char", jobs=8)


def test_no_gate_failed(char):
    # sense, figure agreement with the independent benches, NOT_MET.md in step
    assert char["problems"] == []


@pytest.mark.parametrize("corner", ["typical", "slow"])
def test_output_follows_input(char, corner):
    assert split(char["figures"][corner])[0]["sense"] == 1


@pytest.mark.parametrize("corner", ["typical", "slow"])
def test_simulated_decks_match_the_spec(char, run_root, corner):
    """What the benches actually simulated (.lib sections, VDD, temperature, line, loads, bias)
    against spec.toml, read back from every deck written for this corner."""
    sim = run_root / "char"
    dut = Dut.from_netlist(sim / f"{CELL}_pex_merged.spice", CELL)
    decks = sorted((sim / corner).glob(f"*/{DECK}"))
    assert len(decks) == 4 + len(SPEC.max_rate.rates_Gbps)   # prbs, tail-off, dc, edge, pulse, other rates
    for deck in decks:
        assert check_deck(deck, SPEC, SPEC.corner(corner), dut) == [], deck
    assert (sim / corner / f"eye_{rate_tag(SPEC.prbs.rate_Gbps)}.png").stat().st_size > 0


def test_agreement_checked_where_the_eye_is_open(char):
    # at the spec rate where the eye is open there, else at the corner's maximum rate (never 0)
    for corner, rate in char["agreement_rate_Gbps"].items():
        assert rate > 0, corner


def test_not_met_lists_exactly_the_misses(char):
    prbs = {c: split(f)[0] for c, f in char["figures"].items()}
    misses = spec_misses(CELL, prbs, SPEC)
    assert compare(misses, read_rows(), CELL) == []


def test_not_met_gate_catches_an_unlisted_miss_and_a_stale_row():
    fake = {"typical": {"swing_mVppd": SPEC.swing.min_mVppd - 1}, "slow": {"swing_mVppd": SPEC.swing.max_mVppd + 1}}
    misses = swing_misses(CELL, fake, SPEC)
    assert len(misses) == 2                       # 1 mV under and 1 mV over the window
    assert len(compare(misses, [], CELL)) == 2    # neither listed
    at_limits = {"typical": {"swing_mVppd": SPEC.swing.min_mVppd}, "slow": {"swing_mVppd": SPEC.swing.max_mVppd}}
    assert swing_misses(CELL, at_limits, SPEC) == []
    stale = [{"figure": misses[0]["figure"], "target": "", "measured": "", "cell": CELL}]
    assert len(compare([], stale, CELL)) == 1
    rate = SPEC.prbs.rate_Gbps
    below = sorted(r for r in SPEC.max_rate.rates_Gbps if r < rate)[-1]
    assert len(rate_misses(CELL, {"typical": {"max_rate_Gbps": below}}, SPEC)) == 1
    assert rate_misses(CELL, {"typical": {"max_rate_Gbps": rate}}, SPEC) == []


def _close(a: float, b: float, key: str) -> bool:
    tol = max(0.01 * abs(b), 0.5 if key.endswith("_ps") else 0.0)
    return math.isclose(a, b, rel_tol=0, abs_tol=tol + 1e-12)


def _committed() -> dict:
    return json.loads((cell_dir(CELL) / f"{CELL}_measured.json").read_text())


def test_committed_table_matches_fresh_run(char):
    committed, fresh = _committed(), char["table"]
    assert sorted(committed) == sorted(fresh)
    for corner in fresh:
        figs = {k: v for k, v in committed[corner].items() if k != "area_um2"}
        assert sorted(figs) == sorted(fresh[corner])
        bad = {k: (figs[k], v) for k, v in fresh[corner].items() if not _close(figs[k], v, k)}
        assert not bad, f"{corner}: committed vs fresh {bad}"


def test_committed_area_is_the_lef_size():
    lef = (cell_dir(CELL) / f"{CELL}.lef").read_text()
    w, h = (float(x) for x in lef.split("SIZE", 1)[1].split(";", 1)[0].split("BY"))
    for figs in _committed().values():
        assert figs["area_um2"] == pytest.approx(round(w * h, 2))


def test_committed_table_gate_catches_1_percent():
    v = _committed()["typical"]["swing_mVppd"]
    assert _close(v * 1.0099, v, "swing_mVppd") and not _close(v * 1.0101, v, "swing_mVppd")
    key = "delay_A_to_out_ps"
    d = _committed()["typical"][key]
    tol = max(0.01 * d, 0.5)
    assert _close(d + 0.99 * tol, d, key) and not _close(d + 1.01 * tol, d, key)
    assert not _close(d / 2, d, key)     # a delay halved


def test_markdown_table_is_the_json():
    md = (cell_dir(CELL) / f"{CELL}_measured.md").read_text()
    assert format_table(_committed()) in md
