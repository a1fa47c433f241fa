"""The bracket (exitswing/sim/rx_characterise.py, plan independent=BRACKET): the worst-pattern runs
just inside and just outside [agreement] rx_search_steps steps around each PRBS search result decide
what the full worst-pattern search (make's) and its agreement gate would. On made-up all_right
results, no ngspice: the figure just inside and just outside on each side, CLOSED and 0, the top
and bottom of the listed values, every decision against make's own search (rx.bracket, rx.next_probe)
and gate (rx_agreement) over the whole grid; a missing or garbled result is a problem."""
from __future__ import annotations

import dataclasses
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from exitswing.sim import rx, rx_characterise as rxc
from exitswing.sim.characterise import INDEPENDENT
from exitswing.sim.rx_independent import compared_keys, rx_agreement
from exitswing.sim.spec import CLOSED, load_spec

SPEC = load_spec()
CORNER = "typical"
RATE = SPEC.rx.rate_Gbps[CORNER]
K = SPEC.agreement.rx_search_steps
D_SWING = SPEC.rx.swing_resolution_mVppd
D_RATE = SPEC.rx.rate_resolution_Gbps
SW_LO, SW_HI = min(SPEC.rx.swings_mVppd), max(SPEC.rx.swings_mVppd)
R_LO, R_HI = min(SPEC.rx.rates_Gbps), max(SPEC.rx.rates_Gbps)
MIN_SWING = "min_swing_mVppd"
MAX_SWING = max(SPEC.rx.max_rate_swings_mVppd)
MAX_RATE = rx.max_rate_key(MAX_SWING)
CASE = Path(__file__).parent / "cases" / "sim" / "rx_agreement_figures.toml"


def _grid(lo: float, hi: float, step: float) -> list[float]:
    return [round(lo / step + i) * step for i in range(int(round((hi - lo) / step)) + 1)]


# ---- made-up worst-pattern worlds: all right on one side of a single crossing ------------------------

def swing_world(crossing: float):
    """The patterns all right at `crossing` mVppd and above (at RATE)."""
    return lambda rate, swing: swing >= crossing - 1e-9


def rate_world(crossing: float):
    """The patterns all right at `crossing` Gb/s and below (at MAX_SWING)."""
    return lambda rate, swing: rate <= crossing + 1e-9


def results(world, points) -> dict:
    """The independent all_right results of a world at the given (rate, swing) points."""
    return {rxc.all_right_key(r, s): world(r, s) for r, s in points}


SWING_POINTS = [(RATE, s) for s in _grid(0, SW_HI + 50, D_SWING)]
RATE_POINTS = [(r, MAX_SWING) for r in _grid(0, R_HI + 5, D_RATE)]


def decide(key: str, value, indep: dict, spec=SPEC) -> list[str]:
    """The bracket's decision on one searched figure alone (the other searched figures left out)."""
    return [p for p in rxc.bracket_problems(CORNER, {key: value}, indep, spec) if p.startswith(key + ":")]


def make_search(key: str, world) -> object:
    """The worst patterns' figure as make's full search finds it (rx_characterise.searches): the
    listed values bracketed by rx.bracket, then bisected with rx.next_probe."""
    if key == MIN_SWING:
        good, bad = rx.bracket({s: world(RATE, s) for s in SPEC.rx.swings_mVppd}, good_low=False)
        step, judge, none = D_SWING, (lambda v: world(RATE, v)), CLOSED
    else:
        good, bad = rx.bracket({r: world(r, MAX_SWING) for r in SPEC.rx.rates_Gbps}, good_low=True)
        step, judge, none = D_RATE, (lambda v: world(v, MAX_SWING)), 0.0
    while (v := rx.next_probe(good, bad, step)) is not None:
        if judge(v):
            good = v
        else:
            bad = v
    return none if good is None else good


def make_agrees(key: str, value, world, spec=SPEC) -> bool:
    return rx_agreement({key: value}, {key: make_search(key, world)}, spec, (key,)) == []


# ---- the probe points -------------------------------------------------------------------------------

def test_min_swing_points_inside_and_outside():
    s = 165.0
    assert rxc.bracket_points(SPEC, CORNER, MIN_SWING, s) == [((RATE, s + K * D_SWING), True),
                                                              ((RATE, s - (K + 1) * D_SWING), False)]


def test_max_rate_points_inside_and_outside():
    r = 9.5
    assert rxc.bracket_points(SPEC, CORNER, MAX_RATE, r) == [((r - K * D_RATE, MAX_SWING), True),
                                                             ((r + (K + 1) * D_RATE, MAX_SWING), False)]


def test_closed_and_zero_are_one_run_each():
    assert rxc.bracket_points(SPEC, CORNER, MIN_SWING, CLOSED) == [((RATE, SW_HI), False)]
    assert rxc.bracket_points(SPEC, CORNER, MAX_RATE, 0.0) == [((R_LO, MAX_SWING), False)]


def test_at_the_top_and_bottom_of_the_listed_values():
    # min swing at the top: inside is the top itself (above it the full search says CLOSED)
    assert rxc.bracket_points(SPEC, CORNER, MIN_SWING, SW_HI) == [((RATE, SW_HI), True),
                                                                  ((RATE, SW_HI - (K + 1) * D_SWING), False)]
    # at the bottom: nothing below it is searched, so no outside run
    assert rxc.bracket_points(SPEC, CORNER, MIN_SWING, SW_LO) == [((RATE, SW_LO + K * D_SWING), True)]
    # max rate at the top: no outside run; at the bottom: inside is the bottom itself
    assert rxc.bracket_points(SPEC, CORNER, MAX_RATE, R_HI) == [((R_HI - K * D_RATE, MAX_SWING), True)]
    assert rxc.bracket_points(SPEC, CORNER, MAX_RATE, R_LO) == [((R_LO, MAX_SWING), True),
                                                                ((R_LO + (K + 1) * D_RATE, MAX_SWING), False)]


def test_more_steps_widen_the_bracket():
    spec = dataclasses.replace(SPEC, agreement=dataclasses.replace(SPEC.agreement, rx_search_steps=3))
    assert rxc.bracket_points(spec, CORNER, MIN_SWING, 200.0) == [((RATE, 215.0), True), ((RATE, 180.0), False)]
    assert rxc.bracket_points(spec, CORNER, MAX_RATE, 10.0) == [((8.5, MAX_SWING), True), ((12.0, MAX_SWING), False)]


# ---- the decision: just inside and just outside on each side ------------------------------------------

@pytest.mark.parametrize("side", [+1, -1], ids=["patterns_higher", "patterns_lower"])
def test_min_swing_just_inside_passes_just_outside_fails(side):
    s = 200.0
    inside, outside = s + side * K * D_SWING, s + side * (K + 1) * D_SWING
    assert make_search(MIN_SWING, swing_world(inside)) == inside          # what make's search finds
    assert decide(MIN_SWING, s, results(swing_world(inside), SWING_POINTS)) == []
    assert decide(MIN_SWING, s, results(swing_world(outside), SWING_POINTS))
    assert make_agrees(MIN_SWING, s, swing_world(inside)) and not make_agrees(MIN_SWING, s, swing_world(outside))


@pytest.mark.parametrize("side", [+1, -1], ids=["patterns_higher", "patterns_lower"])
def test_max_rate_just_inside_passes_just_outside_fails(side):
    r = 10.0
    inside, outside = r + side * K * D_RATE, r + side * (K + 1) * D_RATE
    assert make_search(MAX_RATE, rate_world(inside)) == inside
    assert decide(MAX_RATE, r, results(rate_world(inside), RATE_POINTS)) == []
    assert decide(MAX_RATE, r, results(rate_world(outside), RATE_POINTS))
    assert make_agrees(MAX_RATE, r, rate_world(inside)) and not make_agrees(MAX_RATE, r, rate_world(outside))


def test_closed_min_swing():
    never = swing_world(SW_HI + D_SWING)       # not all right even at the top listed swing
    at_top = swing_world(SW_HI)                # all right at the top only
    assert decide(MIN_SWING, CLOSED, results(never, SWING_POINTS)) == []
    assert decide(MIN_SWING, CLOSED, results(at_top, SWING_POINTS))
    # a PRBS figure at the top against patterns closed: make's gate fails it, so does the bracket
    assert decide(MIN_SWING, SW_HI, results(never, SWING_POINTS))
    assert decide(MIN_SWING, SW_HI, results(at_top, SWING_POINTS)) == []


def test_zero_max_rate():
    never = rate_world(R_LO - D_RATE)          # not all right even at the bottom listed rate
    at_bottom = rate_world(R_LO)
    assert decide(MAX_RATE, 0.0, results(never, RATE_POINTS)) == []
    assert decide(MAX_RATE, 0.0, results(at_bottom, RATE_POINTS))
    assert decide(MAX_RATE, R_LO, results(never, RATE_POINTS))
    assert decide(MAX_RATE, R_LO, results(at_bottom, RATE_POINTS)) == []


@pytest.mark.parametrize("steps", sorted({K, 2, 3}))
def test_every_figure_and_crossing_decided_as_make_decides(steps):
    """Over the whole grid, every PRBS figure the search can give (CLOSED / 0 included) against every
    single-crossing world of the patterns (beyond the listed values on both sides): the bracket
    passes exactly when make's full search and gate pass ([agreement] rx_search_steps as the spec
    has it, and wider)."""
    spec = dataclasses.replace(SPEC, agreement=dataclasses.replace(SPEC.agreement, rx_search_steps=steps))
    wrong, seen = [], set()
    for s in [CLOSED] + _grid(SW_LO, SW_HI, D_SWING):
        for x in _grid(0, SW_HI + 20, D_SWING):
            world = swing_world(x)
            agrees = make_agrees(MIN_SWING, s, world, spec)
            seen.add((MIN_SWING, agrees))
            if (decide(MIN_SWING, s, results(world, SWING_POINTS), spec) == []) != agrees:
                wrong.append((MIN_SWING, s, x))
    for r in [0.0] + _grid(R_LO, R_HI, D_RATE):
        for y in _grid(0, R_HI + 2, D_RATE):
            world = rate_world(y)
            agrees = make_agrees(MAX_RATE, r, world, spec)
            seen.add((MAX_RATE, agrees))
            if (decide(MAX_RATE, r, results(world, RATE_POINTS), spec) == []) != agrees:
                wrong.append((MAX_RATE, r, y))
    assert not wrong, wrong[:10]
    assert seen == {(k, a) for k in (MIN_SWING, MAX_RATE) for a in (True, False)}


# ---- missing or garbled: a problem, never a pass ------------------------------------------------------

@pytest.mark.parametrize("garbled", [None, "right", 1, float("nan")], ids=["missing", "word", "int", "nan"])
def test_a_missing_or_garbled_result_is_a_problem(garbled):
    s = 200.0
    indep = results(swing_world(s), SWING_POINTS)
    point = rxc.bracket_points(SPEC, CORNER, MIN_SWING, s)[0][0]
    if garbled is None:
        del indep[rxc.all_right_key(*point)]
    else:
        indep[rxc.all_right_key(*point)] = garbled
    problems = decide(MIN_SWING, s, indep)
    assert problems and ("not run" in problems[0] or "not a result" in problems[0])


@pytest.mark.parametrize("value", ["open", float("nan"), 163.0, 500.0, -5.0, None, True],
                         ids=["word", "nan", "off_grid", "above_listed", "negative", "none", "bool"])
def test_a_figure_the_bracket_cannot_place_is_a_problem(value):
    indep = results(swing_world(200.0), SWING_POINTS)
    with pytest.raises(rxc.BracketError):
        rxc.bracket_points(SPEC, CORNER, MIN_SWING, value)
    assert decide(MIN_SWING, value, indep)


def test_a_max_rate_the_bracket_cannot_place_is_a_problem():
    for value in (CLOSED, 1.0, 30.0, 10.2):            # CLOSED is min swing's word, not a rate's
        with pytest.raises(rxc.BracketError):
            rxc.bracket_points(SPEC, CORNER, MAX_RATE, value)
    with pytest.raises(rxc.BracketError):
        rxc.bracket_points(SPEC, CORNER, "max_rate_77mVppd_Gbps", 10.0)


def test_a_missing_figure_is_a_problem():
    indep = results(swing_world(200.0), SWING_POINTS)
    assert any(p.startswith(f"{MIN_SWING}: missing") for p in rxc.bracket_problems(CORNER, {}, indep, SPEC))


# ---- the modes, and the gate on a bracket-planned corner ----------------------------------------------

def test_the_modes():
    assert rxc.check_mode(True) is True and rxc.check_mode(False) is False
    assert rxc.check_mode(rxc.BRACKET) == rxc.BRACKET
    for bad in ("brackets", None, 1, "nokit"):
        with pytest.raises(ValueError):
            rxc.check_mode(bad)
    signoff = SPEC.extraction.signoff_form
    others = [f for f in SPEC.extraction.forms if f != signoff]
    assert others
    assert rxc.form_mode(rxc.BRACKET, signoff, SPEC) == rxc.BRACKET
    assert all(rxc.form_mode(rxc.BRACKET, f, SPEC) is False for f in others)
    assert all(rxc.form_mode(m, f, SPEC) is m for m in (True, False) for f in SPEC.extraction.forms)


def _corner_figures() -> dict:
    """A corner's flat dict as measure_corner and the searches leave it, planned with BRACKET: the
    written agreement case (every compared key), the patterns all right from its min swing and up to
    its maximum rates, at every point a bracket could ask for."""
    with open(CASE, "rb") as fh:
        case = tomllib.load(fh)
    own, indep = dict(case["figures"]), dict(case["independent"])
    own.setdefault("bit_errors", 0)
    indep.setdefault("bit_errors", 0)
    own["sense_correlation"] = 0.9
    for sw in SPEC.rx.max_rate_swings_mVppd:
        key = rx.max_rate_key(sw)
        indep.update({rxc.all_right_key(r, sw): r <= own[key] for r in _grid(0, R_HI + 5, D_RATE)})
    indep.update({rxc.all_right_key(RATE, s): s >= own[MIN_SWING] for s in _grid(0, SW_HI, D_SWING)})
    for key in rxc.searched_keys(SPEC):
        del indep[key]                     # no worst-pattern search ran: the bracket decides
    return {**own, **{INDEPENDENT + k: v for k, v in indep.items()}}


def test_a_bracket_corner_is_judged_on_every_key_make_judges():
    figures = _corner_figures()
    assert rxc.figure_problems(CORNER, figures, SPEC, "per_finger", rxc.BRACKET) == []
    # each key make compares, taken away from the independent side alone, is a problem here
    for key in compared_keys(SPEC):
        f = dict(figures)
        if key in rxc.searched_keys(SPEC):
            f = {k: v for k, v in f.items() if not k.startswith(INDEPENDENT + "all_right_")}
        else:
            del f[INDEPENDENT + key]
        assert rxc.figure_problems(CORNER, f, SPEC, "per_finger", rxc.BRACKET), key
    # a delay off by twice its tolerance, and the PRBS min swing two steps off, fail
    f = dict(figures)
    f["delay_rise_FO1_ps"] += 2 * SPEC.agreement.rx_delay_abs_ps
    assert any("delay_rise_FO1_ps" in p for p in rxc.figure_problems(CORNER, f, SPEC, "per_finger", rxc.BRACKET))
    f = dict(figures)
    f[MIN_SWING] += (K + 1) * D_SWING
    assert any(MIN_SWING in p for p in rxc.figure_problems(CORNER, f, SPEC, "per_finger", rxc.BRACKET))
    # planned with False, the same corner is judged on ALWAYS_COMPARED only
    f = {k: v for k, v in figures.items() if not k.startswith(INDEPENDENT + "delay")}
    assert rxc.figure_problems(CORNER, f, SPEC, "multi_finger", False) == []


# ---- plan and the bracket runs, the benches made up --------------------------------------------------

def _fake_benches(monkeypatch, world):
    """rx's bench writers and the runner made up: a bench is its point; the patterns' all_right is
    the world's."""
    written = []

    def bench(*args, **kw):
        return SimpleNamespace(bits=[0, 1] * 200, first_bit=40, period_bits=127)

    def pattern(dut, spec, corner, rate, swing, run_dir):
        written.append((rate, swing))
        return SimpleNamespace(run_dir=run_dir, rate_Gbps=rate, swing_mVppd=swing, tstop_s=1e-9)

    for name in ("write_rx_prbs_bench", "write_rx_history_bench", "write_rx_dc_bench"):
        monkeypatch.setattr(rx, name, bench)
    monkeypatch.setattr(rx, "write_rx_pattern_bench", pattern)
    monkeypatch.setattr(rxc, "settled_edge_bits", lambda *a: [])
    monkeypatch.setattr(rxc, "run_many", lambda dirs, jobs: [0.0] * len(dirs))
    monkeypatch.setattr(rxc.rx_independent, "pattern_figures",
                        lambda b, spec: {"all_right": world(b.rate_Gbps, b.swing_mVppd)})
    return written


def test_plan_bracket_keeps_the_history_and_the_corner_point_only(monkeypatch, tmp_path):
    written = _fake_benches(monkeypatch, swing_world(0))
    p = rxc.plan(None, CORNER, tmp_path, SPEC, rxc.BRACKET)
    assert p.mode == rxc.BRACKET and p.history is not None
    assert list(p.patterns) == [(RATE, SPEC.rx.swing_mVppd[CORNER])] == written
    written.clear()
    full = rxc.plan(None, CORNER, tmp_path, SPEC, True)
    assert len(full.patterns) == len(rxc.listed_points(SPEC, CORNER)) == len(written)
    none = rxc.plan(None, CORNER, tmp_path, SPEC, False)
    assert none.history is None and not none.patterns
    with pytest.raises(ValueError):
        rxc.plan(None, CORNER, tmp_path, SPEC, "nokit")


def test_bracket_runs_run_the_points_and_record_them(monkeypatch, tmp_path):
    s, r = 165.0, 9.5
    # the min swing's runs are at the corner's rate, the maximum rates' at others: one world for both,
    # all right from exactly s + k d, up to exactly r - k d (each just inside)
    written = _fake_benches(monkeypatch, lambda rate, swing: swing >= s + K * D_SWING if rate == RATE
                            else rate <= r - K * D_RATE)
    p = rxc.plan(None, CORNER, tmp_path, SPEC, rxc.BRACKET)
    written.clear()
    own_point = rxc.all_right_key(RATE, SPEC.rx.swing_mVppd[CORNER])
    figures = {("per_finger", CORNER): {MIN_SWING: s, INDEPENDENT + own_point: True,
                                        **{rx.max_rate_key(sw): r for sw in SPEC.rx.max_rate_swings_mVppd}}}
    rxc.bracket_runs({("per_finger", CORNER): p}, figures, SPEC, 2)
    want = [pt for key in rxc.searched_keys(SPEC)
            for pt, _ in rxc.bracket_points(SPEC, CORNER, key, figures["per_finger", CORNER][key])]
    assert sorted(written) == sorted(set(want) - {(RATE, SPEC.rx.swing_mVppd[CORNER])})
    f = figures["per_finger", CORNER]
    assert all(INDEPENDENT + rxc.all_right_key(*pt) in f for pt in want)
    own = {k: v for k, v in f.items() if not k.startswith(INDEPENDENT)}
    indep = {k[len(INDEPENDENT):]: v for k, v in f.items() if k.startswith(INDEPENDENT)}
    assert rxc.bracket_problems(CORNER, own, indep, SPEC) == []
