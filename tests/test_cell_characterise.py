"""CMOS2CML_X1 after extraction: ngspice on both netlist forms at every spec corner through the
reference link, the gates on the figures, NOT_MET.md and the committed measured table against a
fresh run."""
from __future__ import annotations

import copy
import json

import pytest

from exitswing.build import cell_area_um2, cell_dir, figure_problems
from exitswing.datasheet import format_table
from exitswing.freshness import close, tx_cell_problems
from exitswing.not_met import compare, drive_misses, read_rows, spec_misses
from exitswing.sim.agreement import COMPARED, agreement
from exitswing.sim.characterise import INDEPENDENT, STIMULUS, rate_tag, split
from exitswing.sim.deckcheck import check_deck
from exitswing.sim.netlist import Dut
from exitswing.sim.runner import DECK
from exitswing.sim.spec import load_spec

CELL = "CMOS2CML_X1"
SPEC = load_spec()
CORNERS = list(SPEC.corners)
FORMS = list(SPEC.extraction.forms)


@pytest.fixture(scope="module")
def char(tx_char):
    return tx_char


def test_three_corners_both_forms():
    assert CORNERS == ["typical", "slow", "fast"]
    fast = SPEC.corner("fast")
    assert (fast.mos_lib, fast.res_lib, fast.vdd_V, fast.temp_C) == ("mos_ff", "res_bcs", 1.32, -40.0)
    assert SPEC.extraction.signoff_form == "per_finger" and FORMS == ["per_finger", "multi_finger"]


def test_no_gate_failed(char):
    # sense, stimulus eye at A, agreement with the independent benches, NOT_MET.md in step
    assert char["problems"] == []


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("corner", CORNERS)
def test_output_follows_input(char, form, corner):
    assert split(char["figures"][form][corner])[0]["sense"] == 1


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("corner", CORNERS)
def test_simulated_decks_match_the_spec(char, run_root, form, corner):
    """What the benches actually simulated (.lib sections, VDD, temperature, line, loads, bias)
    against spec.toml, read back from every deck written for this form and corner."""
    sim = run_root / "char"
    dut = Dut.from_netlist(sim / f"{CELL}_{form}_bench.spice", CELL)
    decks = sorted((sim / form / corner).glob(f"*/{DECK}"))
    # prbs, the other rates, power, history, dc, edge, pulse, incap, incap_rc, then the bisection's
    assert len([d for d in decks if not d.parent.name.startswith("bisect")]) == len(SPEC.max_rate.rates_Gbps) + 7
    for deck in decks:
        assert check_deck(deck, SPEC, SPEC.corner(corner), dut) == [], deck
    assert (sim / form / corner / f"eye_{rate_tag(SPEC.prbs.rate_Gbps)}.png").stat().st_size > 0


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("corner", CORNERS)
def test_stimulus_eye_open_at_every_rate(char, form, corner):
    stim = split(char["figures"][form][corner])[2]
    assert set(stim) >= {rate_tag(r) for r in SPEC.max_rate.rates_Gbps}      # and the bisection's rates
    assert min(stim.values()) >= SPEC.bench.stimulus_eye_min_fraction_of_vdd


def test_a_stimulus_just_under_the_limit_is_a_bench_failure(char):
    figs = dict(char["figures"]["per_finger"]["slow"])
    tag = rate_tag(SPEC.prbs.rate_Gbps)
    limit = SPEC.bench.stimulus_eye_min_fraction_of_vdd
    figs[STIMULUS + tag] = limit
    assert not [p for p in figure_problems("per_finger", "slow", figs, SPEC) if "stimulus" in p]
    figs[STIMULUS + tag] = limit - 1e-3
    assert [p for p in figure_problems("per_finger", "slow", figs, SPEC) if "bench failure" in p]


def _indep(char, form, corner):
    return split(char["figures"][form][corner])[:2]


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("corner", CORNERS)
def test_swapping_rise_and_fall_fails(char, form, corner):
    own, indep = _indep(char, form, corner)
    assert agreement(own, indep, SPEC) == []
    for edge in ("delay_A_to_TX", "inv1_delay"):
        swapped = dict(own)
        swapped[f"{edge}_rise_ps"], swapped[f"{edge}_fall_ps"] = own[f"{edge}_fall_ps"], own[f"{edge}_rise_ps"]
        bad = agreement(swapped, indep, SPEC)
        assert any(p.startswith(f"{edge}_rise_ps") for p in bad), (edge, bad)


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("corner", CORNERS)
def test_load_current_gate_on_the_real_figures(char, form, corner):
    """The load current against its independent bench: at the tolerance it agrees, just past it
    on either side it fails, and doubled, halved or swapped with the tail current it fails."""
    own, indep = _indep(char, form, corner)
    key = "load_current_mA"

    def fails(value: float) -> bool:
        return any(p.startswith(key + ":") for p in agreement(dict(own, **{key: value}), indep, SPEC))

    b = indep[key]
    rel = SPEC.agreement.load_current_rel
    assert not fails(own[key])
    for side in (+1, -1):
        assert not fails(b * (1 + side * rel))
        assert fails(b * (1 + side * rel * 1.01))
    for damaged in (2 * own[key], own[key] / 2, own["tail_current_mA"]):
        assert fails(damaged), damaged


@pytest.mark.parametrize("form", FORMS)
def test_swapping_slow_and_fast_fails(char, form):
    """Every compared figure but the (binary) sense differs between slow and fast by more than
    its tolerance: the fast figures against the slow independent benches fail one by one."""
    fast, _ = _indep(char, form, "fast")
    _, slow_indep = _indep(char, form, "slow")
    bad = {p.split(":")[0] for p in agreement(fast, slow_indep, SPEC)}
    assert bad == set(COMPARED) - {"sense"}


def test_not_met_lists_exactly_the_misses(char):
    misses = [m for form in FORMS
              for m in spec_misses(CELL, {c: split(f)[0] for c, f in char["figures"][form].items()}, SPEC, form)]
    misses += drive_misses(CELL, char["drives"], SPEC)       # A's drive limit (issue 27)
    assert misses == char["misses"]
    assert compare(misses, read_rows(), CELL) == []


def test_a_stale_measured_number_in_not_met_fails(char):
    rows = read_rows()
    numeric = {m["figure"] for m in char["misses"] if m["measured"].replace(".", "").isdigit()}
    figure_rows = [r for r in rows if r["cell"] == CELL and r["figure"] in numeric]
    assert figure_rows
    for factor, stale in ((1.009, False), (1.011, True), (0.989, True)):
        damaged = copy.deepcopy(rows)
        for r in damaged:
            if r["figure"] == figure_rows[0]["figure"]:
                r["measured"] = f"{float(r['measured']) * factor:.4f}"
        assert bool(compare(char["misses"], damaged, CELL)) == stale, factor


def _close(a, b, key: str) -> bool:
    return close(a, b, key)      # the comparison every committed figure gets (exitswing/freshness.py)


def _committed() -> dict:
    return json.loads((cell_dir(CELL) / f"{CELL}_measured.json").read_text())


def test_committed_table_matches_fresh_run(char):
    committed = _committed()
    assert committed["signoff_form"] == SPEC.extraction.signoff_form
    for form in FORMS:
        fresh = char["table"][form]
        assert sorted(committed[form]) == sorted(fresh)
        for corner in fresh:
            figs = committed[form][corner]
            assert sorted(figs) == sorted(fresh[corner])
            bad = {k: (figs[k], v) for k, v in fresh[corner].items() if not _close(figs[k], v, k)}
            assert not bad, f"{form} {corner}: committed vs fresh {bad}"
    for corner, stim in char["stimulus"][SPEC.extraction.signoff_form].items():
        assert committed["stimulus_eye_A_fraction"][corner] == pytest.approx(stim, abs=0.005)


def test_committed_area_is_the_lef_size():
    lef = (cell_dir(CELL) / f"{CELL}.lef").read_text()
    w, h = (float(x) for x in lef.split("SIZE", 1)[1].split(";", 1)[0].split("BY"))
    assert _committed()["area_um2"] == pytest.approx(round(w * h, 2))


def test_committed_table_gate_catches_1_percent():
    v = _committed()["per_finger"]["typical"]["settled_swing_mVppd"]
    assert _close(v * 1.0099, v, "settled_swing_mVppd") and not _close(v * 1.0101, v, "settled_swing_mVppd")
    key = "delay_A_to_TX_ps"
    d = _committed()["per_finger"]["typical"][key]
    tol = max(0.01 * d, 0.5)
    assert _close(d + 0.99 * tol, d, key) and not _close(d + 1.01 * tol, d, key)
    assert not _close(d / 2, d, key)     # a delay halved
    assert not _close("closed", 250.0, "eye_height_mV")


def test_markdown_table_is_the_json():
    md = (cell_dir(CELL) / f"{CELL}_measured.md").read_text()
    committed = _committed()
    for form in FORMS:
        assert format_table(committed[form], area_um2=committed["area_um2"]) in md


def test_figures_are_named_once(char):
    """No figure name means two things: the table's names are the figures' own, and the
    independent counterparts are kept apart by their prefix."""
    figs = char["figures"]["per_finger"]["typical"]
    own, indep, _ = split(figs)
    assert not any(k.startswith(INDEPENDENT) for k in own)
    assert set(char["table"]["per_finger"]["typical"]) <= set(own)
    for old in ("swing_mVppd", "supply_current_mA", "delay_A_to_out_ps", "power_output_mW"):
        assert old not in own


def test_committed_views_drive_report_and_rows_match_the_fresh_run(char, cell_gds):
    """The measured table, its Markdown, the datasheet, the drive report and NOT_MET.md's rows of the
    cell, each against this run (exitswing/freshness.py)."""
    assert tx_cell_problems(CELL, char, cell_area_um2(cell_gds, CELL)) == []


def test_a_number_changed_in_the_datasheet_alone_fails(char, cell_gds, tmp_path):
    import shutil
    from exitswing import CELLS_DIR, ROOT
    root = tmp_path / "tree"
    shutil.copytree(CELLS_DIR, root / "cells")
    shutil.copy(ROOT / "NOT_MET.md", root / "NOT_MET.md")
    path = root / "cells" / CELL / f"{CELL}_datasheet.md"
    text = path.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("| settled_swing_mVppd |"))
    cells = line.split("|")
    cells[3] = " 1.000 "
    path.write_text(text.replace(line, "|".join(cells), 1))
    assert any("datasheet" in p for p in tx_cell_problems(CELL, char, cell_area_um2(cell_gds, CELL), root))
