"""Fast unit tests of every extreme-value reduction that decides a judged, reported or written figure
(issue 31; the sites are listed in tests/cases/minmax_sites.toml and tests/test_minmax_sites.py swaps
each one in a copy of the package and runs the tests named for it there).

Each test feeds its reduction unequal values in both orders (each of the two the larger, or the
extreme listed first and last) and states the expected value from the figure's definition, so min
for max (or argmin for argmax) fails it. No ngspice, no KLayout run: synthetic inputs and
monkeypatched readers only (one test draws CMOS2CML_X1 with gdstk, about two seconds). Where one
order cannot occur (a clamp its inputs never reach, an array sorted by construction) the test
says so."""
from __future__ import annotations

import dataclasses
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import gdstk
import numpy as np
import pytest

from exitswing.sim.spec import CLOSED, load_spec

SPEC = load_spec()
CASES = Path(__file__).resolve().parent / "cases"
BOTH = pytest.mark.parametrize("order", [1, -1], ids=["larger_first", "smaller_first"])


def _ordered(values, order):
    return list(values)[::order]


def near(expected):
    """Equal up to float rounding, with no absolute slack: pytest.approx's default 1e-12 would take
    any two values in seconds or farads for equal."""
    return pytest.approx(expected, rel=1e-9, abs=0.0)


# ---- exitswing/sim/a_drive.py: A's transition, the slower of rise and fall (issue 31) --------------------

@pytest.mark.parametrize("rise_ps,fall_ps", [(40.37, 29.13), (29.13, 40.37)], ids=["rise_slower", "fall_slower"])
def test_drive_figures_takes_the_slower_edge(monkeypatch, rise_ps, fall_ps):
    """drive_figures's a_transition_ps is the larger of A's mean rise and fall (the Liberty's
    max_transition bounds both edges): the typical chain_inv_16_inv_4's 40.37 / 29.13 ps of the
    handed-over case, each way round."""
    from exitswing.sim import a_drive, measure
    monkeypatch.setattr(measure, "uniform_waves", lambda bench, spec: {"time": np.zeros(2)})
    monkeypatch.setattr(measure, "prbs_figures", lambda bench, spec, grid, with_delays=False: {
        "sense": 1, "sense_correlation": 0.99, "eye_height_mV": 200.0, "eye_width_ps": 70.0})
    monkeypatch.setattr(a_drive, "a_transition_ps", lambda bench, spec, grid: {"rise": rise_ps, "fall": fall_ps})
    bench = SimpleNamespace(run_dir=Path("made-up"), rate_Gbps=10.0)
    f = a_drive.drive_figures(bench, SPEC)
    assert f["a_transition_ps"] == max(rise_ps, fall_ps) == 40.37
    assert (f["a_rise_ps"], f["a_fall_ps"]) == (rise_ps, fall_ps)
    assert f["meets"] is True


# ---- exitswing/freshness.py: a committed figure against a fresh one ---------------------------------------

def test_freshness_close_takes_the_larger_tolerance():
    from exitswing.freshness import close
    # 1 % of 100 ps (1.0) is larger than 0.5 ps: 0.8 ps off is close, 1.2 ps is not
    assert close(100.8, 100.0, "delay_ps") and not close(101.2, 100.0, "delay_ps")
    # 0.5 ps is larger than 1 % of 10 ps (0.1): 0.3 ps off is close, 0.6 ps is not
    assert close(10.3, 10.0, "delay_ps") and not close(10.6, 10.0, "delay_ps")
    # no _ps: 1 % only
    assert close(10.05, 10.0, "swing_mV") and not close(10.3, 10.0, "swing_mV")


# ---- exitswing/lef.py ---------------------------------------------------------------------------------------

def _fake_rules(monkeypatch, table: dict):
    import exitswing.rules
    monkeypatch.setattr(exitswing.rules, "rules", lambda: table)


@BOTH
def test_lef_rule_space_is_the_larger_spacing(monkeypatch, order):
    from exitswing.lef import _rule_space
    b, e = _ordered((0.6, 0.3), order)
    _fake_rules(monkeypatch, {"M9.b": b, "M9.e": e})
    assert _rule_space("Metal9") == 0.6


@BOTH
def test_lef_strap_at_its_edge_needs_width_and_space_within_a_site(monkeypatch, order):
    """A strap touching its edge: the larger of its width rule and its spacing must fit in a site
    (480 nm); 0.6 um of either fails, however the two are set."""
    from exitswing.lef import SITE_NM, _strap_clears_edge
    a, b = _ordered((0.6, 0.3), order)
    _fake_rules(monkeypatch, {"M9.a": a, "M9.b": b, "M9.e": 0.0})
    rect = ("Metal9", 0, 0, 4800, 300)
    assert 300 < SITE_NM < 600
    assert not _strap_clears_edge(rect, "bottom")
    _fake_rules(monkeypatch, {"M9.a": 0.3, "M9.b": 0.4, "M9.e": 0.0})
    assert _strap_clears_edge(rect, "bottom")


def _polygons(by_layer: dict):
    from exitswing.layers import layer
    table = {layer(name, "drawing"): polys for name, polys in by_layer.items()}
    return lambda key: list(table.get(key, []))


def _um_rect(x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1))


@BOTH
def test_lef_obs_analog_area_spans_every_rppd(order):
    """The analog area runs from the leftmost to the rightmost PolyRes point, widened by the Metal1
    spacing: OBS exactly over it is accepted, 5 nm past it on either side is not."""
    from exitswing.lef import HEIGHT_NM, _obs_problems, _rule_space
    halo = round(_rule_space("Metal1") * 1000)
    res = _ordered([_um_rect(2.0, 1.0, 3.0, 6.0), _um_rect(7.0, 1.0, 8.0, 6.0)], order)
    polygons = _polygons({"PolyRes": res})
    area = (2000 - halo, 0, 8000 + halo, HEIGHT_NM)
    lef = {"pins": {}, "obs": [("Metal1", *area)]}
    assert _obs_problems(lef, polygons) == []
    for past in ((area[0] - 5, 0, area[2], HEIGHT_NM), (area[0], 0, area[2] + 5, HEIGHT_NM)):
        found = _obs_problems({"pins": {}, "obs": [("Metal1", *past)]}, polygons)
        assert found and "neither on drawn Metal1 nor in the analog area" in found[0], found


@BOTH
def test_lef_obs_analog_area_solid_up_to_the_highest_signal_pin_layer(order):
    """Signal pins on Metal1 and Metal2 (outside the analog area): the area must be solid OBS on
    both; OBS on Metal1 alone leaves Metal2 open, which is reported."""
    from exitswing.lef import HEIGHT_NM, _obs_problems, _rule_space
    halo = round(_rule_space("Metal1") * 1000)
    polygons = _polygons({"PolyRes": [_um_rect(2.0, 1.0, 3.0, 6.0)]})
    area = (2000 - halo, 0, 3000 + halo, HEIGHT_NM)
    pins = dict(_ordered([("A", {"use": "SIGNAL", "rects": [("Metal1", 20000, 3000, 21000, 4000)]}),
                          ("B", {"use": "SIGNAL", "rects": [("Metal2", 22000, 3000, 23000, 4000)]})], order))
    found = _obs_problems({"pins": pins, "obs": [("Metal1", *area)]}, polygons)
    assert len(found) == 1 and found[0].startswith("OBS Metal2: the analog area is open"), found
    assert _obs_problems({"pins": pins, "obs": [("Metal1", *area), ("Metal2", *area)]}, polygons) == []


@pytest.mark.parametrize("across", ["strip_along_x", "strip_along_y"])
def test_lef_obs_a_via_needs_a_cut_in_both_directions(across):
    """A Metal1 signal pin whose room clear of Metal2 OBS (grown by Metal2's spacing and the via's
    landing) is a strip 3 um long but 20 nm short of a Via1 cut across: no via fits, reported; a
    strip 20 nm wider than the cut passes."""
    from exitswing.lef import _obs_problems, _rule_space, _via_cut_um, _via_landing_um
    keep = _rule_space("Metal2") + _via_landing_um(0)
    cut = _via_cut_um(0)

    def problems(strip_um):
        if across == "strip_along_x":
            pin = (0, 0, 3000, 1000)
            obs = (-1.0, strip_um + keep, 4.0, 2.0)
        else:
            pin = (0, 0, 1000, 3000)
            obs = (strip_um + keep, -1.0, 2.0, 4.0)
        obs_nm = tuple(round(v * 1000) for v in obs)
        lef = {"pins": {"A": {"use": "SIGNAL", "rects": [("Metal1", *pin)]}}, "obs": [("Metal2", *obs_nm)]}
        return _obs_problems(lef, _polygons({"Metal2": [_um_rect(*obs)]}))

    assert problems(cut - 0.02) == ["PIN A: enclosed by Metal2 OBS, no room for a via from above"]
    assert problems(cut + 0.02) == []


def _synthetic_cell():
    import importlib
    import sys
    sys.path.insert(0, str(CASES / "lef"))
    try:
        return importlib.import_module("synthetic_cell")
    finally:
        sys.path.remove(str(CASES / "lef"))


@BOTH
def test_write_lef_solid_obs_up_to_the_highest_signal_pin_layer(tmp_path, order):
    """tests/cases/lef's synthetic cell with a PolyRes body added: its signal pins are on Metal2 (A,
    OUTP, OUTN) and Metal3 (VBN), so the analog area is solid OBS on Metal3 too (but for VBN)."""
    from exitswing.layers import layer
    from exitswing.lef import parse_lef, write_lef
    synth = _synthetic_cell()
    gds = synth.draw(tmp_path / "s.gds")
    lib = gdstk.read_gds(gds)
    top = next(c for c in lib.cells if c.name == synth.CELL)
    l, d = layer("PolyRes", "drawing")
    top.add(gdstk.rectangle((4.0, 2.0), (4.3, 3.0), layer=l, datatype=d))
    lib.write_gds(gds)
    pins = dict(_ordered(list(synth.SPEC["pins"].items()), order))
    text = write_lef(gds, synth.CELL, {"pins": pins}, tmp_path / "s.lef")
    obs = [r for r in parse_lef(text)[0]["obs"] if r[0] == "Metal3"]
    assert obs, "no Metal3 OBS over the analog area"
    assert all(3700 <= r[1] and r[3] <= 4600 for r in obs), obs


# ---- exitswing/cml.py: the EM gate's window over an output bus --------------------------------------------------

@BOTH
def test_em_output_bus_window_spans_both_bus_layers(order):
    """CMOS2CML_X1's output stage as drawn (its Metal2 and Metal3 buses end at different x), and the
    same with the two layers' spans exchanged: each output bus's EM window runs from the leftmost
    to the rightmost end of its two buses, so the EM gate measures all of both."""
    from exitswing.build import load_generator
    from exitswing.cml import stage_em_elements
    st = load_generator("CMOS2CML_X1").draw().stage
    buses = {}
    for half, (m2, m3) in st.buses.items():
        if order == -1:
            m2, m3 = (dataclasses.replace(m2, x0=m3.x0, x1=m3.x1), dataclasses.replace(m3, x0=m2.x0, x1=m2.x1))
        buses[half] = (m2, m3)
    assert any(m2.x0 != m3.x0 for m2, m3 in buses.values()) and any(m2.x1 != m3.x1 for m2, m3 in buses.values())
    st = dataclasses.replace(st, buses=buses)
    current = [[1.0, "tail_current_mA"]]
    windows = [(e["name"], e["window"]) for e in stage_em_elements(st, "", current, current)
               if e["name"].startswith("output bus")]
    assert windows
    for name, (x0, _, x1, _) in windows:
        m2, m3 = buses[name.split()[2]]
        assert (x0, x1) == (min(m2.x0, m3.x0), max(m2.x1, m3.x1)) == (min(m3.x0, m2.x0), max(m3.x1, m2.x1)), name


# ---- exitswing/lib_build.py ------------------------------------------------------------------------------

def _cmos_lib(max_transition_ns, index_1=(0.01, 0.02, 0.04, 0.08, 0.16)):
    from exitswing.liberty import Arc, CellLiberty, Pin
    arc = Arc("OUTP", "A", "positive_unate", list(index_1), None, {})
    return CellLiberty("X", "typical", "p", 1.2, 27.0, 10.0, [Pin("A", "input", max_transition=max_transition_ns)],
                       [arc], [])


@pytest.mark.parametrize("limit_ps,off_ns", [(15.0, 5e-9), (0.5, 7e-10)], ids=["relative_larger", "absolute_larger"])
def test_drive_problems_tolerance_is_the_larger_of_relative_and_absolute(limit_ps, off_ns):
    """A's max_transition against the drive limit within max(1e-6 x limit, 1e-9 ns): at 15 ps the
    relative part (1.5e-8 ns) is the larger, at 0.5 ps the absolute (1e-9 ns)."""
    from exitswing.lib_build import drive_problems
    want = limit_ps * 1e-3
    drives = {"typical": {"limit_ps": limit_ps, "at": "d", "past": None,
                          "drives": {"d": {"a_transition_ps": limit_ps, "meets": True}}}}
    assert drive_problems({"typical": _cmos_lib(want + off_ns)}, drives) == []
    assert drive_problems({"typical": _cmos_lib(want - off_ns)}, drives) == []
    assert drive_problems({"typical": _cmos_lib(want + 2.5 * max(1e-6 * want, 1e-9))}, drives)


@pytest.mark.parametrize("value_ns,off_ns", [(10.0, 0.07), (0.01, 0.0004)], ids=["relative_larger", "absolute_larger"])
def test_regeneration_close_takes_the_larger_tolerance(value_ns, off_ns):
    """A time within max(regeneration_rel x value, regeneration_abs_ps): 1 % of 10 ns (0.1 ns) is
    the larger there, 0.5 ps (0.0005 ns) is larger than 1 % of 0.01 ns; an area (no absolute part)
    within 1 %."""
    from exitswing.lib_build import regeneration_problems
    from exitswing.liberty import Arc, CellLiberty
    lp = SPEC.liberty
    assert (lp.regeneration_rel, lp.regeneration_abs_ps) == (0.01, 0.5)

    def lib(v, area=100.0):
        arc = Arc("OUTP", "A", "positive_unate", [0.01, 0.02], None, {"cell_rise": [[v], [v]]})
        return CellLiberty("X", "typical", "p", 1.2, 27.0, area, [], [arc], [("!A", 1.0)])

    assert regeneration_problems(lib(value_ns + off_ns), lib(value_ns), SPEC) == []
    assert regeneration_problems(lib(value_ns - off_ns), lib(value_ns), SPEC) == []
    assert regeneration_problems(lib(value_ns + 2 * max(0.01 * value_ns, 0.0005)), lib(value_ns), SPEC)
    assert regeneration_problems(lib(1.0, area=100.6), lib(1.0), SPEC) == []
    assert regeneration_problems(lib(1.0, area=101.2), lib(1.0), SPEC)


# ---- exitswing/rules.py ------------------------------------------------------------------------------------

@BOTH
def test_strictest_of_two_rule_values(order):
    from exitswing.rules import _strictest
    a, b = _ordered((0.25, 0.20), order)
    assert _strictest("min", a, b) == 0.25        # a minimum width or space: the larger
    assert _strictest("max", a, b) == 0.20        # a maximum: the smaller


@pytest.mark.parametrize("json_grid,deck_nm", [(0.005, 10), (0.010, 5)], ids=["deck_coarser", "json_coarser"])
def test_rule_grid_is_the_coarser(tmp_path, json_grid, deck_nm):
    from exitswing.rules import load_rules
    decks = shutil.copytree(CASES / "rules_conflict" / "rule_decks", tmp_path / "rule_decks")
    js = decks / "sg13g2_tech_default.json"
    data = json.loads(js.read_text())
    data["drc_rules"]["grid"] = json_grid
    js.write_text(json.dumps(data))
    (decks / "geometry" / "3_1_offgrid.drc").write_text(f"    GRID = {deck_nm}.nm\n")
    table = load_rules(decks)
    assert table.grid == near(0.010)
    assert "grid" in {c.name for c in table.conflicts}


# ---- exitswing/signoff/drc.py: a marker's box -----------------------------------------------------------------

@BOTH
def test_drc_marker_bbox(order):
    from exitswing.signoff.drc import _value_bbox
    p, q = _ordered(["(1.5,-2)", "(-0.5,4.25)"], order)
    assert _value_bbox(f"edge-pair: {p}|{q}") == (-0.5, -2.0, 1.5, 4.25)
    assert _value_bbox(f"edge: ({p[1:-1]};{q[1:-1]})") == (-0.5, -2.0, 1.5, 4.25)


# ---- exitswing/signoff/em.py -------------------------------------------------------------------------------

def _em_limits():
    from exitswing.signoff.em import EmLimits
    return EmLimits(metal={}, cut_mA={}, rppd_mA_per_um=1.0, sheet_mohm={})


@BOTH
def test_em_rppd_width_is_the_narrowest_section(monkeypatch, order):
    from exitswing.signoff import em
    secs = _ordered([(0.1, [("PolyRes", 0.5)]), (0.2, [("PolyRes", 0.3)])], order)
    monkeypatch.setattr(em, "_sections", lambda geo, layers, window, flow, extra: secs)
    element = {"name": "R", "kind": "rppd", "window": [0, 0, 1, 1], "flow": "x", "current": [[1.0, "i_mA"]]}
    (f,) = em._findings(None, element, {"i_mA": 0.25}, "typical", _em_limits())
    assert f.capacity_mA == near(0.3) and f.where == "rppd 0.300 um wide"


@pytest.mark.parametrize("points,balanced", [
    ([(0.0, 5.0), (1.0, -2.0), (2.0, -3.0 + 3e-6)], True),       # 3e-6 under 1e-6 x 5 (the largest)
    ([(0.0, -2.0), (1.0, 5.0), (2.0, -3.0 + 3e-6)], True),
    ([(0.0, 5.0), (1.0, -2.0), (2.0, -3.0 + 6e-6)], False),
    ([(0.0, 0.5), (1.0, -0.2), (2.0, -0.3 + 0.8e-6)], True),     # scale under 1: 1e-6 x 1
    ([(0.0, -0.2), (1.0, 0.5), (2.0, -0.3 + 0.8e-6)], True),
    ([(0.0, 0.5), (1.0, -0.2), (2.0, -0.3 + 1.2e-6)], False),
], ids=["big_first", "big_second", "big_unbalanced", "small_first", "small_second", "small_unbalanced"])
def test_em_injections_balance_within_a_millionth_of_the_largest(monkeypatch, points, balanced):
    from exitswing.signoff import em
    monkeypatch.setattr(em, "_profile", lambda geo, element, figures: (sorted(points), sum(p[1] for p in points)))
    monkeypatch.setattr(em, "_sections", lambda geo, layers, window, flow, extra: [])
    element = {"name": "M", "kind": "metal", "layers": ["Metal1"], "window": [0, 0, 1, 1], "flow": "x",
               "injections": []}
    if balanced:
        assert em._findings(None, element, {}, "typical", _em_limits()) == []
    else:
        with pytest.raises(ValueError, match="do not balance"):
            em._findings(None, element, {}, "typical", _em_limits())


# ---- exitswing/signoff/sta.py: the rounding bound of a printed delay --------------------------------------------

@pytest.mark.parametrize("values,slew,centre", [([0.0, 1.0, 11.0], 1.02, 1.2), ([0.0, 10.0, 11.0], 0.98, 9.8)],
                         ids=["steep_right", "steep_left"])
def test_sta_rounding_bound_takes_the_largest_move(values, slew, centre):
    """Slew within half a printed unit (0.05 ns at one digit) beside an index point where the table's
    slope changes tenfold: the bound holds the move on the steep side (0.5), not the flat one
    (0.23) nor the index point's (0.2)."""
    from exitswing.liberty import Arc
    from exitswing.signoff.sta import FLOAT32_REL, rounding_bound
    arc = Arc("Y", "A", "positive_unate", [0.0, 1.0, 2.0], None, {"cell_rise": [[v] for v in values]})
    assert rounding_bound(arc, "cell_rise", slew, None, digits=1) == pytest.approx(
        0.05 + 0.5 + centre * FLOAT32_REL, abs=1e-9)


# ---- exitswing/sim/agreement.py, rx_independent.py: eye-width tolerances --------------------------------------

@pytest.mark.parametrize("value,expected", [(100.0, 10.0), (10.0, 3.0)], ids=["relative_larger", "absolute_larger"])
def test_agreement_eye_width_tolerance(value, expected):
    from exitswing.sim.agreement import tolerance
    ag = SPEC.agreement
    assert (ag.rel_tol, ag.eye_width_abs_ps) == (0.1, 3.0)
    assert tolerance("eye_width_ps", value, SPEC) == near(expected)


@pytest.mark.parametrize("value,expected", [(100.0, 10.0), (10.0, 3.0)], ids=["relative_larger", "absolute_larger"])
def test_rx_agreement_eye_width_tolerance(value, expected):
    from exitswing.sim.rx_independent import tolerance
    ag = SPEC.agreement
    assert (ag.rx_eye_height_rel, ag.rx_eye_width_abs_ps) == (0.1, 3.0)
    assert tolerance("eye_width_Y_ps", value, SPEC) == near(expected)


# ---- exitswing/sim/characterise.py, rx.py: bisection -----------------------------------------------------------

def test_bisection_rate_stays_inside_the_bracket():
    from exitswing.sim.characterise import bisection_rate
    assert bisection_rate(0.0, 4.0, 1.0) == 2.0          # the middle, on the grid
    assert bisection_rate(0.0, 3.0, 1.0) == 2.0          # round(1.5) = 2: inside (0, 3)
    assert bisection_rate(0.3, 2.5, 1.0) == near(1.3)   # the middle (1.0) under lo + step: lo + step
    assert bisection_rate(0.0, 2.2, 0.5) == 1.0
    assert bisection_rate(0.0, 1.0, 1.0) is None


@pytest.mark.parametrize("good,bad", [(1.0, 5.0), (5.0, 1.0)], ids=["good_low", "good_high"])
def test_next_probe_bisects_between_good_and_bad(good, bad):
    from exitswing.sim.rx import next_probe
    assert next_probe(good, bad, 1.0) == 3.0
    assert next_probe(good, None, 1.0) is None


# ---- exitswing/sim/characterise.py, rx_characterise.py: the history bench's first edge --------------------------

@pytest.mark.parametrize("first_bit,history", [(60, 40), (40, 60)], ids=["first_bit_later", "history_later"])
def test_characterise_plan_replays_edges_after_their_full_history(monkeypatch, tmp_path, first_bit, history):
    from exitswing.sim import benches, characterise, independent
    seen = {}
    main = SimpleNamespace(first_bit=first_bit, bits=[0, 1] * 200, run_dir=tmp_path, tstop_s=1e-9)
    for name in ("write_history_bench", "write_dc_bench", "write_edge_bench", "write_pulse_bench",
                 "write_input_cap_bench"):
        monkeypatch.setattr(benches, name, lambda *a, **k: None)
    monkeypatch.setattr(benches, "write_prbs_bench", lambda *a, **k: main)
    monkeypatch.setattr(benches, "history_bits", lambda spec, rate: history)
    def settled_edge_bits(bits, first, count, run):
        seen["first"] = first
        return []

    monkeypatch.setattr(independent, "settled_edge_bits", settled_edge_bits)
    characterise.plan(SimpleNamespace(subckt="X"), "typical", tmp_path, SPEC)
    assert seen["first"] == max(first_bit, history) == 60


@pytest.mark.parametrize("first_bit,history", [(60, 40), (40, 60)], ids=["first_bit_later", "history_later"])
def test_rx_plan_replays_edges_after_their_full_history(monkeypatch, tmp_path, first_bit, history):
    from exitswing.sim import rx, rx_characterise
    seen = {}
    main = SimpleNamespace(first_bit=first_bit, bits=[0, 1] * 200, period_bits=127)
    monkeypatch.setattr(rx, "write_rx_prbs_bench", lambda *a, **k: main)
    for name in ("write_rx_history_bench", "write_rx_pattern_bench", "write_rx_dc_bench"):
        monkeypatch.setattr(rx, name, lambda *a, **k: None)
    def settled_edge_bits(bits, first, count, run):
        seen["first"] = first
        return []

    monkeypatch.setattr(rx_characterise, "settled_edge_bits", settled_edge_bits)
    spec = dataclasses.replace(SPEC, rx=dataclasses.replace(SPEC.rx, history_bits=history))
    rx_characterise.plan(None, "typical", tmp_path, spec, independent=False)
    assert seen["first"] == 60


# ---- exitswing/sim/independent.py ----------------------------------------------------------------------------

def _bench(**fields):
    fields.setdefault("run_dir", Path("made-up"))
    fields.setdefault("corner", SimpleNamespace(vdd_V=1.2, name="typical"))
    return SimpleNamespace(**fields)


@BOTH
def test_dc_load_current_is_the_larger_of_a_low_and_a_high(monkeypatch, order):
    from exitswing.sim import independent
    i_load = np.array(_ordered([-3e-3, -2e-3], order))
    monkeypatch.setattr(independent, "read_waves", lambda path: {
        "v(a)": np.array([0.0, 1.2]), "v(rxp)": np.array([0.0, 0.3]), "v(rxn)": np.array([0.3, 0.0]),
        "i(vload)": i_load, "i(vterm)": np.zeros(2)})
    f = independent.dc_figures(_bench(), SPEC)
    assert f["load_current_mA"] == near(3.0)


@BOTH
def test_edge_bench_load_current_is_the_larger_of_the_two_steps(monkeypatch, order):
    from exitswing.sim import independent
    t = np.arange(0.0, 3e-9, 1e-12)
    first, second = _ordered([3e-3, 2e-3], order)
    i_vss = np.where(t < 1.5e-9, first, second)
    monkeypatch.setattr(independent, "read_waves", lambda path: {
        "time": t, "v(txp)": np.zeros_like(t), "v(txn)": np.zeros_like(t), "i(vssdut)": i_vss,
        "i(vdut)": np.zeros_like(t), "i(vterm)": np.zeros_like(t), "v(ref1)": t, "v(ref2)": t})
    monkeypatch.setattr(independent, "stage_delay_ps", lambda *a: 10.0)
    f = independent.edge_figures(_bench(t_rise_s=1e-9, t_fall_s=2e-9), SPEC)
    assert f["load_current_vss_side_mA"] == near(3.0)
    assert f["tail_current_vss_side_mA"] == near(2.5)


def test_settled_edge_bits_inside_first_and_the_sequence():
    from exitswing.sim.independent import settled_edge_bits
    seq = [0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1]
    assert settled_edge_bits(seq, 0, 12, 3) == [3, 6, 9]
    # first past run: the edge at 3 is before first (first decides, not run)
    assert settled_edge_bits(seq, 5, 12, 3) == [6, 9]
    # first under run: the slice before bit k would start before the sequence; run decides (the
    # other order: a slice from a negative start is empty, so either bound drops those bits)
    assert settled_edge_bits(seq, 1, 12, 3) == [3, 6, 9]
    # the end: first + count inside the sequence decides ...
    assert settled_edge_bits(seq, 0, 7, 3) == [3, 6]
    # ... and past it the last bit that still holds run bits does: bit 9 of a 10-bit sequence is
    # followed by none and is no settled edge
    assert settled_edge_bits(seq[:10], 3, 20, 3) == [3, 6]


@pytest.mark.parametrize("lag", [7, 41])
def test_lag_s_is_the_best_correlation(lag):
    from exitswing.sim.independent import _lag_s
    rng = np.random.default_rng(31)
    dt = 1e-12
    t = np.arange(2000) * dt
    ref = np.repeat(rng.choice([-1.0, 1.0], 2000 // 20), 20)
    sig = np.roll(ref, lag) * 0.4
    assert _lag_s(t, ref, sig, 60 * dt) == near(lag * dt)


def _pulse_waves(monkeypatch, t, v1_at, v0_at):
    from exitswing.sim import independent
    monkeypatch.setattr(independent, "read_waves", lambda path: {
        "time": t, "v(rxp)": np.where(v1_at, 0.2, np.where(v0_at, -0.25, 0.0)) + 0 * t, "v(rxn)": np.zeros_like(t)})


@pytest.mark.parametrize("open_ps,width_ps", [(60, 60.0), (180, 100.0)], ids=["under_a_ui", "over_a_ui"])
def test_pulse_figures_height_and_width(monkeypatch, open_ps, width_ps):
    """Isolated bits at 10 Gb/s: the 1 at +0.2 V where the 0 sits at -0.25 V: the opening is 0.45 V
    high; its longest right run is open_ps (a shorter one of 15 ps comes first), at most a UI."""
    from exitswing.sim import independent
    dt = SPEC.sim.tstep_ps * 1e-12
    t = np.arange(0.0, 4e-9, dt)
    i1, i0, win = 1e-9, 2.5e-9, 1e-9

    def band(start, a, b):
        return (t >= start + a * 1e-12 - dt / 2) & (t < start + b * 1e-12 - dt / 2)

    v1 = band(i1, 10, 25) | band(i1, 100, 100 + open_ps)
    v0 = band(i0, 0, 400)
    _pulse_waves(monkeypatch, t, v1, v0)
    bench = _bench(iso1_start_s={10.0: i1}, iso0_start_s={10.0: i0}, window_s=win)
    (height, width), = independent.pulse_figures(bench, SPEC).values()
    assert height == near(0.45)
    assert width == near(width_ps * 1e-12)


@pytest.mark.parametrize("late", ["iso1", "iso0"])
def test_pulse_figures_refuse_a_window_past_the_run(monkeypatch, late):
    from exitswing.sim import independent
    dt = SPEC.sim.tstep_ps * 1e-12
    t = np.arange(0.0, 4e-9, dt)
    _pulse_waves(monkeypatch, t, np.zeros_like(t, bool), np.zeros_like(t, bool))
    starts = {"iso1": 0.5e-9, "iso0": 0.5e-9}
    starts[late] = 3.5e-9
    bench = _bench(iso1_start_s={10.0: starts["iso1"]}, iso0_start_s={10.0: starts["iso0"]}, window_s=1e-9)
    with pytest.raises(independent.IndependentError, match="runs past"):
        independent.pulse_figures(bench, SPEC)


@pytest.mark.parametrize("iso_V,expected", [(0.44, 0.40), (0.36, 0.36)], ids=["isolated_larger", "dc_larger"])
def test_worst_pattern_eye_is_the_smaller(iso_V, expected):
    """The isolated bits' opening against the DC swing of 400 mVppd (0.40 V): the smaller."""
    from exitswing.sim.independent import worst_pattern_eye_V
    assert worst_pattern_eye_V(iso_V, 400.0) == near(expected)
    assert worst_pattern_eye_V(CLOSED, 400.0) == CLOSED


# ---- exitswing/sim/lib_char.py: the Liberty's limits -------------------------------------------------------------

def _corner_timing(monkeypatch, kind, transitions, input_limit_s=None):
    """corner_timing on made-up figures: transitions(i, j) -> (rise, fall) s."""
    from exitswing.sim import lib_char
    idx1, idx2 = lib_char._index(SPEC, kind)
    n2 = len(idx2) if idx2 else 1

    def figs(bench, spec):
        i, j = bench
        rise, fall = transitions(i, j)
        return {"delay_rise_s": 1e-11, "delay_fall_s": 1e-11, "transition_rise_s": rise, "transition_fall_s": fall,
                "energy_rise_J": 1e-15, "energy_fall_J": 1e-15, "static_W_low": 1e-6, "static_W_high": 1e-6}

    monkeypatch.setattr(lib_char, "measure_edges", figs)
    plan = lib_char.CornerPlan(kind, SPEC.corner("typical"), {(i, j): (i, j) for i in range(len(idx1)) for j in range(n2)})
    return lib_char.corner_timing(plan, SPEC, input_limit_s), idx1, idx2


@pytest.mark.parametrize("limit_s", [50e-12, 200e-12], ids=["limit_inside", "limit_past_the_index"])
def test_cmos_input_max_transition_is_the_limit_within_the_index(monkeypatch, limit_s):
    out, idx1, _ = _corner_timing(monkeypatch, "cmos_in", lambda i, j: (1e-11, 1e-11), limit_s)
    assert idx1[-1] == near(160e-12)
    assert out["max_input_transition_s"] == near(min(limit_s, 160e-12))


@BOTH
def test_cml_input_max_capacitance_where_the_slower_transition_reaches_the_limit(monkeypatch, order):
    """Y's transition at the largest input transition: rise and fall take turns being the slower
    (rise at even loads, fall at odd, or the reverse); max_capacitance is where the slower reaches
    max_transition (0.5 UI)."""
    limit = SPEC.liberty.cmos_output_max_transition_UI / (SPEC.rx.rate_Gbps["typical"] * 1e9)

    def transitions(i, j):
        base, extra = limit * (0.5 + 0.3 * j), 0.25 * limit
        slow_rise = (j % 2 == 0) == (order == 1)
        return (base + extra, base) if slow_rise else (base, base + extra)

    out, _, idx2 = _corner_timing(monkeypatch, "cml_in", transitions)
    # the slower: 0.75 limit at load 0, 1.05 at load 1: limit reached 0.25 / 0.30 of the way
    assert out["max_transition_s"] == near(limit)
    assert out["max_capacitance_F"] == near(idx2[0] + (0.25 / 0.30) * (idx2[1] - idx2[0]))


# ---- exitswing/sim/lib_independent.py ----------------------------------------------------------------------------

@pytest.mark.parametrize("b,off", [(100.0, 4.0), (10.0, 1.0)], ids=["relative_larger", "absolute_larger"])
def test_lib_independent_close_takes_the_larger(b, off):
    from exitswing.sim.lib_independent import _close
    assert _close(b + off, b, 0.05, 2.0) and _close(b - off, b, 0.05, 2.0)
    assert not _close(b + 2 * max(0.05 * b, 2.0), b, 0.05, 2.0)


CAP_F = 1e-15


def _checked_lib(monkeypatch, kind, pins, arcs, limit_figures=None):
    """liberty_problems on a made-up file whose tables, leakage and capacitances agree with the
    made-up bench results, so only the pin limits are judged."""
    from exitswing.liberty import LEAKAGE_STATES, LEAKAGE_UNIT_W, CellLiberty
    from exitswing.sim import lib_independent
    inputs = [p for p in pins if p.direction == "input"]
    for p in inputs:            # the capacitances the made-up cap bench gives (1 fF at every step)
        p.capacitance = p.rise_capacitance = p.fall_capacitance = CAP_F / 1e-12

    def arc_figures(r, static, load_F, pin):
        if r.get("_which") == "limit":
            return {**limit_figures, "pin_rose_at_first_edge": True}
        return {"cell_rise": 1.0, "cell_fall": 1.0, "rise_transition": 1.0, "fall_transition": 1.0,
                "pin_rose_at_first_edge": True}

    monkeypatch.setattr(lib_independent, "_arc_figures", arc_figures)
    lib = CellLiberty("X", "typical", "p", 1.2, 27.0, 1.0, pins, arcs,
                      [(w, 2.0) for w in LEAKAGE_STATES[kind]])
    static_W = 2.0 * LEAKAGE_UNIT_W
    results = {"static_low": {"static_W": static_W}, "static_high": {"static_W": static_W},
               "check": {"_params": {"kind": kind}},
               "resim": {"_params": {"transition_s": 3e-11, "load_F": None if kind == "cmos_in" else 5e-15}},
               "cap": {"_params": {"steps": {p.name: 1.2 for p in inputs}, "first_up": {p.name: True for p in inputs}},
                       **{f"q_{p.name}_{e}": 1.2 * CAP_F for p in inputs for e in ("first", "second")}},
               "limit": {"_which": "limit", "_params": {}}}
    return lib_independent.liberty_problems(lib, results, SPEC)


def _ones_arc(pin, related, index_1, index_2=None):
    from exitswing.liberty import Arc
    rows = [[1.0] * (len(index_2) if index_2 else 1) for _ in index_1]
    return Arc(pin, related, "positive_unate", list(index_1), index_2,
               {t: rows for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")})


@BOTH
def test_cmos_input_max_transition_within_all_its_arcs_indices(monkeypatch, order):
    """A's arcs index 0.01..0.16 and 0.02..0.2 ns: A's max_transition must lie within 0.01..0.2."""
    from exitswing.liberty import Pin
    arcs = _ordered([_ones_arc("OUTP", "A", [0.01, 0.04, 0.16]), _ones_arc("OUTN", "A", [0.02, 0.05, 0.2])], order)
    for mt, ok in ((0.18, True), (0.015, True), (0.2, True), (0.01, True), (0.21, False), (0.009, False)):
        found = _checked_lib(monkeypatch, "cmos_in", [Pin("A", "input", max_transition=mt)], arcs)
        assert (found == []) is ok, (mt, found)


@BOTH
def test_cml_input_max_transition_is_the_largest_index(monkeypatch, order):
    from exitswing.liberty import Pin
    arcs = _ordered([_ones_arc("Y", "INP", [0.01, 0.05, 0.12], [0.001, 0.01, 0.1]),
                     _ones_arc("Y", "INP", [0.01, 0.05, 0.08], [0.001, 0.01, 0.1])], order)
    assert _checked_lib(monkeypatch, "cml_in", [Pin("INP", "input", max_transition=0.12)], arcs) == []
    found = _checked_lib(monkeypatch, "cml_in", [Pin("INP", "input", max_transition=0.08)], arcs)
    assert found and "is not the largest indexed transition 0.12" in found[0], found


@BOTH
def test_cmos_output_limit_judges_the_slower_transition(monkeypatch, order):
    """At max_capacitance the slower of Y's rise and fall must reach max_transition: rise at the
    limit and fall at half of it passes, each way round."""
    from exitswing.liberty import Pin
    expected = SPEC.liberty.cmos_output_max_transition_UI / (SPEC.rx.rate_Gbps["typical"] * 1e9) / 1e-9
    rise, fall = _ordered((expected, expected / 2), order)
    arcs = [_ones_arc("Y", "INP", [0.01, 0.05, 0.1], [0.001, 0.01, 0.1])]
    pins = [Pin("Y", "output", max_transition=expected, max_capacitance=0.005)]
    found = _checked_lib(monkeypatch, "cml_in", pins, arcs, {"rise_transition": rise, "fall_transition": fall})
    assert found == []


# ---- exitswing/sim/measure.py --------------------------------------------------------------------------------

def test_best_lag_within_max_lag_and_pearson_r():
    from exitswing.sim.measure import _best_lag
    rng = np.random.default_rng(7)
    ref = np.repeat(rng.choice([-1.0, 1.0], 1000), 3)      # chips of 3 samples: no correlation 3 apart
    # a strong copy 30 samples late, a weak one 5 samples late: within 10 samples the weak one
    sig = 0.2 * np.roll(ref, 5) + np.roll(ref, 30)
    lag, r = _best_lag(ref, sig, 100, 2000, 10)
    assert lag == 5 and 0 < r < 1
    lag, r = _best_lag(ref, sig, 100, 2000, 50)
    assert lag == 30 and 0.9 < r <= 1.0
    # max_lag past the signal's end: cut to what the signal holds
    lag, r = _best_lag(ref, np.roll(ref, 30), 100, 2000, 5000)
    assert lag == 30 and r == near(1.0)


def test_best_lag_of_a_flat_reference_is_zero_not_nan():
    from exitswing.sim.measure import _best_lag
    lag, r = _best_lag(np.ones(500), np.sin(np.arange(500.0)), 10, 200, 20)
    assert r == 0.0


@BOTH
def test_settled_mask_refuses_a_bit_without_its_run(order):
    from exitswing.sim.measure import MeasureError, settled_mask
    bits = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1])
    k = np.array(_ordered([6, 5, 1], order))
    with pytest.raises(MeasureError, match="bit 1 has fewer than 2 bits"):
        settled_mask(bits, k, 2)
    assert list(settled_mask(bits, np.array(_ordered([7, 4], order)), 2)) == _ordered([True, True], order)


def test_eye_refuses_samples_past_the_run():
    """The latest sample time against the run's end: only the last bit's last phases pass it. (The
    sample times rise with bit and phase by construction, so the other order cannot be fed.)"""
    from exitswing.sim.measure import MeasureError, eye
    ui = 100e-12
    bench = _bench(ui_s=ui, first_bit=2, measured_bits=10, t0_s=0.0, edge_s=20e-12, bits=[0, 1] * 8)
    t = np.arange(0.0, 12.3 * ui, 1e-12)
    grid = {"time": t, "v(rxp)": np.zeros_like(t), "v(rxn)": np.zeros_like(t)}
    eye(bench, grid, 0.0, 10e-12)                            # the last bit's samples end at 12.0 UI
    with pytest.raises(MeasureError, match="does not fit"):
        eye(bench, grid, 0.5 * ui, 10e-12)                   # only the last bit's run past 12.3 UI


@pytest.mark.parametrize("inside,length", [
    ("TTFFFFTTT", 5),         # the opening wraps round the phase axis
    ("FTTTFFFFF", 3),
    ("FFFTTFFTT", 2),
], ids=["wrapped", "first_then_out", "two_openings"])
def test_opening_s_longest_circular_run(inside, length):
    from exitswing.sim.measure import _opening_s
    margin = np.array([1.0 if c == "T" else -1.0 for c in inside])
    # +1 inside, -1 outside: each end of the run is interpolated half a step further
    assert _opening_s(margin, 1.0) == near(length)


def _eye_dict(order):
    """A made-up eye: 9 phases, 4-bit runs. A 1 is a cosine bump peaking at phase 6, a 0 one peaking
    at phase 4, each bit with an offset of its own: the lowest 1 and the highest 0 are different bits,
    the 1s bind the opening's left end and the 0s its right end, and the best phase is off centre."""
    all_bits = np.array([0, 0, 0, 0, 1, 1, 1, 1] * 4 + [0, 0])
    k = np.arange(3, 32)
    p = np.arange(9)
    phases = (p - 4) * 10e-12
    rows = []
    for n, kk in enumerate(k):
        if all_bits[kk]:
            rows.append(0.3 * np.cos(2 * np.pi * (p - 6) / 9) + [0.05, 0.12, 0.2, 0.08][n % 4] + 0.01 * (n % 3))
        else:
            rows.append(-(0.3 * np.cos(2 * np.pi * (p - 4) / 9) + [0.03, 0.1, 0.15, 0.07][n % 4] + 0.01 * (n % 3)))
    samples = np.array(rows)
    if order == -1:
        k, samples = k[::-1], samples[::-1]
    return {"phases_s": phases, "samples_V": samples, "bits": all_bits[k], "k": k, "all_bits": all_bits}


def _eye_expected(e, run):
    """The figures by their definitions, one phase at a time."""
    s, bits, ph = e["samples_V"], e["bits"], e["phases_s"]
    heights = [min(s[r, p] for r in range(len(bits)) if bits[r]) - max(s[r, p] for r in range(len(bits)) if not bits[r])
               for p in range(len(ph))]
    best = max(range(len(ph)), key=lambda p: heights[p])
    margin = [min(min(s[r, p] for r in range(len(bits)) if bits[r]),
                  -max(s[r, p] for r in range(len(bits)) if not bits[r])) for p in range(len(ph))]
    centre = min(range(len(ph)), key=lambda p: abs(ph[p]))
    ab, k = e["all_bits"], e["k"]
    settled = [all(ab[kk - j] == ab[kk] for j in range(1, run + 1)) and ab[kk + 1] == ab[kk] for kk in k]
    s1 = [s[r, centre] for r in range(len(k)) if settled[r] and bits[r]]
    s0 = [s[r, centre] for r in range(len(k)) if settled[r] and not bits[r]]
    return heights[best], ph[best], margin, (np.mean(s1) - np.mean(s0))


@BOTH
def test_eye_figures_by_their_definitions(order):
    from exitswing.sim.measure import _opening_s, eye_figures
    e = _eye_dict(order)
    height, best_phase, margin, swing = _eye_expected(e, 2)
    f = eye_figures(e, 2)
    assert f["eye_height_mV"] == near(height * 1e3)
    assert f["best_phase_ps"] == near(best_phase * 1e12)
    assert f["eye_width_ps"] == near(_opening_s(np.array(margin), 10e-12) * 1e12)
    assert f["settled_swing_mVppd"] == near(swing * 1e3)
    assert best_phase != 0.0 and f["eye_width_ps"] < 90.0


@BOTH
def test_stimulus_eye_by_its_definition(monkeypatch, order):
    from exitswing.sim import measure
    e = _eye_dict(order)
    height, _, _, _ = _eye_expected(e, 2)
    monkeypatch.setattr(measure, "_best_lag", lambda *a: (0, 1.0))
    monkeypatch.setattr(measure, "eye", lambda bench, grid, lag, dt, signal="vdiff_rx": e)
    bench = _bench(t0_s=0.0, first_bit=0, ui_s=100e-12, measured_bits=10, edge_s=20e-12, bits=[0, 1] * 20)
    t = np.arange(0.0, 4e-9, 1e-12)
    assert measure.stimulus_eye(bench, SPEC, {"time": t, "v(a)": np.zeros_like(t)}) == near(height / 1.2)


@BOTH
def test_nearest_takes_the_nearer_crossing(order):
    from exitswing.sim.measure import _nearest
    out = _nearest(np.array([1.0, 2.0]), np.array(_ordered([1.4, 1.6], order)), 0.9)
    assert list(out) == _ordered([1.0, 2.0], order)


# ---- exitswing/sim/runner.py: a .dc sweep reached its stop --------------------------------------------------------

@pytest.mark.parametrize("line,values,last", [
    (".dc V1 -2 0.5 0.5", [-2.0, -1.5, -1.0, -0.5, 0.0], 0.5),
    (".dc V1 0.5 -2 -0.5", [0.5, 0.0, -0.5, -1.0, -1.5], -2.0),
], ids=["start_largest", "stop_largest"])
def test_dc_stop_within_the_largest_of_start_stop_step(tmp_path, line, values, last):
    """The sweep's last value against its stop within 1e-9 of the largest of |start|, |stop|, |step|
    (2 here): 1.5e-9 off passes, 3e-9 does not."""
    from exitswing.sim.runner import _stop_problems
    waves = tmp_path / "waves.txt"
    for off, ok in ((1.5e-9, True), (3e-9, False)):
        rows = [f"{v:.12g} 0" for v in values] + [f"{last + off:.12g} 0"]
        waves.write_text("v-sweep v(x)\n" + "\n".join(rows) + "\n")
        assert (_stop_problems(line + "\n", waves) == []) is ok, off


# ---- exitswing/sim/rx.py ---------------------------------------------------------------------------------------

@BOTH
def test_received_errors_at_the_best_phase_in_the_window(order):
    from exitswing.sim.rx import received_errors
    n = 8
    phases = (np.arange(n) - 4) * 10e-12          # UI 80 ps: |phase| <= 20 ps are phases 2..6
    errors = {2: 3, 3: 1, 4: 2, 5: 4, 6: 5, 0: 0, 1: 0, 7: 0}
    if order == -1:
        errors = {2: 5, 3: 4, 4: 2, 5: 1, 6: 3, 0: 0, 1: 0, 7: 0}
    bits = np.array([1, 0] * 5)
    samples = np.where(bits[:, None] == 1, 0.1, -0.1) * np.ones((10, n))
    for p, count in errors.items():
        samples[:count, p] *= -1
    assert received_errors({"phases_s": phases, "samples_V": samples, "bits": bits}) == 1


def test_longest_runs_of_prbs7():
    from exitswing.sim.rx import longest_runs
    assert longest_runs(SPEC) == {1: 7, 0: 6}


# ---- exitswing/sim/deckcheck.py: a PWL source read back -------------------------------------------------------

def _pwl(gaps_ui, ui, edge, levels=(0.0, 1.2)):
    """A source whose edges start 1 UI in and then gaps_ui UI apart, each `edge` long, alternating
    between the two levels."""
    lo, hi = levels
    times, values, t, v = [0.0], [lo], 0.0, lo
    for g in [1] + list(gaps_ui):
        t += g * ui
        new = hi if v == lo else lo
        times += [t, t + edge]
        values += [v, new]
        v = new
    return times, values


@BOTH
def test_bit_times_shortest_bit_is_one_ui(order):
    from exitswing.sim.deckcheck import bit_times_problems
    ui, edge = 100e-12, 20e-12
    assert bit_times_problems("A", *_pwl(_ordered([2, 1, 3], order), ui, edge), ui, edge) == []
    found = bit_times_problems("A", *_pwl(_ordered([2, 3], order), ui, edge), ui, edge)
    assert len(found) == 1 and "edges 2 UI apart at the shortest" in found[0], found


@pytest.mark.parametrize("first", ["high", "low"])
def test_nrz_bits_read_against_the_middle_of_the_levels(first):
    """Levels 0 and 0.1 V are 0s, 1.1 and 1.2 V are 1s: the threshold is the middle of the lowest
    and the highest level (0.6 V), not either end."""
    from exitswing.sim.deckcheck import nrz_bits
    ui, edge = 100e-12, 20e-12
    want = [1, 0, 1, 1, 0, 0, 1, 0] if first == "high" else [0, 1, 0, 0, 1, 1, 0, 1]
    level = {0: [0.0, 0.1], 1: [1.2, 1.1]}
    times, values, t = [0.0], [0.1 if want[0] else 1.2], ui - edge
    for k, b in enumerate(want):
        times += [t, t + edge]
        values += [values[-1], level[b][k % 2]]
        t += ui
    times.append(t + 10 * ui)
    values.append(values[-1])
    assert nrz_bits(times, values, ui, edge, t) == want


@BOTH
def test_prbs_read_back_from_the_largest_tap(order):
    """A true PRBS7 is no problem with the taps listed either way round: each bit is checked only
    where all its taps lie inside the sequence."""
    from exitswing.sim.deckcheck import prbs_problems
    from exitswing.sim.prbs import prbs_bits
    taps = tuple(_ordered(SPEC.prbs.taps, order))
    spec = dataclasses.replace(SPEC, prbs=dataclasses.replace(SPEC.prbs, taps=taps))
    assert max(taps) != min(taps)
    bits = prbs_bits(SPEC.prbs.order, SPEC.prbs.taps, SPEC.prbs.seed, 400)
    assert sorted(SPEC.prbs.taps) == [6, 7]
    # bit 6 checked from the smaller tap (6) would take bit 6 - 7 = -1, the sequence's last, as a tap:
    # 400 bits are no whole number of periods, and that bit does not give bit 6
    assert bits[6] != bits[-1] ^ bits[0]
    assert prbs_problems("A", bits, spec) == []
    bits[200] ^= 1
    assert prbs_problems("A", bits, spec)


def test_bisection_probes_below_the_top_listed_rate_are_expected():
    """A probe folder (bisect_<rate>) on the grid between 0 and the highest listed rate, not itself
    listed, is a run the plan may hold; one over the top is not."""
    from exitswing.sim.deckcheck import corner_expectations
    from exitswing.sim.link_deckcheck import link_expectations
    rates = SPEC.max_rate.rates_Gbps
    assert min(rates) < 13.5 < max(rates) and 13.5 not in rates
    want, _ = corner_expectations(SPEC, ["bisect_13p5Gbps", "bisect_pulse_13p5Gbps", "bisect_16p5Gbps"])
    assert "bisect_13p5Gbps" in want and "bisect_pulse_13p5Gbps" in want and "bisect_16p5Gbps" not in want
    want, _ = link_expectations(SPEC, "typical", ["bisect_13p5Gbps", "bisect_16p5Gbps"])
    assert "bisect_13p5Gbps" in want and "bisect_16p5Gbps" not in want


@pytest.mark.parametrize("best,past", [(0.0, 2.5), (10.0, 10.5), (16.0, None)], ids=["none", "inside", "top"])
def test_independent_link_probes_around_the_maximum_rate(monkeypatch, tmp_path, best, past):
    """past_max: one rate step over the link's maximum error-free rate, the lowest listed rate when
    that is 0, none past the highest listed rate."""
    from exitswing.sim import link_deckcheck
    seen = {}

    def check(deck, spec, corner, tx, rx_dut, rate, patterns):
        seen[(corner.name, Path(deck).parent.name)] = rate
        return []

    monkeypatch.setattr(link_deckcheck, "check_link_deck", check)
    figures = {c: {"max_error_free_rate_Gbps": best} for c in SPEC.corners}
    assert link_deckcheck.link_independent_deck_problems(tmp_path, SPEC, None, None, figures) == []
    assert seen.get(("typical", "past_max")) == past
    assert seen[("typical", "rate")] == SPEC.rx.rate_Gbps["typical"]


@pytest.mark.parametrize("point,inclusive,probe", [
    ((10.0, 150.0), True, True), ((2.5, 150.0), True, True), ((20.0, 300.0), True, True),
    ((2.5, 150.0), False, True), ((20.0, 300.0), False, False), ((2.0, 150.0), True, False),
    ((10.0, 100.0), False, True), ((10.0, 25.0), False, False), ((10.0, 25.0), True, True),
    ((10.0, 450.0), True, True), ((10.0, 455.0), True, False),
])
def test_rx_probe_points_inside_the_listed_ends(point, inclusive, probe):
    """A receiver probe: a min-swing probe at the corner's rate between the lowest and highest listed
    swings, or a max-rate probe at a listed max-rate swing between the lowest (0 when not inclusive)
    and the highest listed rate."""
    from exitswing.sim.rx_deckcheck import _probe_point
    assert (min(SPEC.rx.swings_mVppd), max(SPEC.rx.swings_mVppd)) == (25.0, 450.0)
    assert (min(SPEC.rx.rates_Gbps), max(SPEC.rx.rates_Gbps)) == (2.5, 20.0)
    assert _probe_point(SPEC, "typical", point, inclusive) is probe


def test_liberty_token_cap_is_at_most_the_smallest_indexed_load(tmp_path):
    """A static bench's token load on Y: up to the smallest indexed load (1 fF); 2 fF is refused and
    the message names the smallest. (The index is rising by the spec's own check, so its smallest is
    always listed first.)"""
    from exitswing import CELLS_DIR
    from exitswing.sim import lib_independent
    from exitswing.sim.lib_deckcheck import check_lib_deck
    from exitswing.sim.netlist import Dut
    from exitswing.sim.runner import DECK
    cell, corner = "CML2CMOS_X1", SPEC.corner("typical")
    dut = Dut.from_netlist(CELLS_DIR / cell / f"{cell}.spice", cell)
    lib_independent.write_static_bench(dut, "cml_in", SPEC, corner, False, tmp_path / "s")
    deck = tmp_path / "s" / DECK
    text = deck.read_text()
    assert text.count("CLOAD y 0 1f\n") == 1 and min(SPEC.liberty.cmos_output_load_fF) == 1.0
    assert check_lib_deck(deck, SPEC, corner, dut, "cml_in", "static_low") == []
    deck.write_text(text.replace("CLOAD y 0 1f\n", "CLOAD y 0 0.5f\n"))
    assert check_lib_deck(deck, SPEC, corner, dut, "cml_in", "static_low") == []
    deck.write_text(text.replace("CLOAD y 0 1f\n", "CLOAD y 0 2f\n"))
    found = check_lib_deck(deck, SPEC, corner, dut, "cml_in", "static_low")
    assert len(found) == 1 and found[0].endswith("spec one cap up to 1.0 fF"), found


# ---- exitswing/sim/link_independent.py: the link's independent bench ------------------------------------------

LINK_UI, LINK_EDGE, LINK_FIRST = 100e-12, 20e-12, 16
LINK_DELAY = {"y": 1300e-12, "rx": 1100e-12, "a": 30e-12}


def _link_bench(tmp: Path):
    from exitswing.sim.benches import PrbsBench
    from exitswing.sim.prbs import prbs_bits
    period = 2 ** SPEC.prbs.order - 1
    n = LINK_FIRST + period + 30
    bits = prbs_bits(SPEC.prbs.order, SPEC.prbs.taps, SPEC.prbs.seed, n)
    return PrbsBench(tmp, SPEC.corner("typical"), 1e-9 / LINK_UI, False, bits, LINK_UI, LINK_UI, LINK_EDGE,
                     LINK_FIRST, period, period, LINK_UI * (n + 1))


def _link_waves(bench, y=None, a_levels=None):
    """Y, the RX input and A as delayed NRZ of the bits (levels 0 / VDD, the RX +-0.2 V); y(t, v)
    may change Y, a_levels (bit -> fraction of VDD) A's level over whole bits."""
    from exitswing.sim import link_independent as li
    dt = SPEC.sim.tstep_ps * 1e-12 / 2
    t = np.arange(0.0, bench.tstop_s, dt)
    vdd = bench.corner.vdd_V

    def nrz(delay):
        k = np.clip(np.floor((t - bench.t0_s - bench.edge_s / 2 - delay) / LINK_UI).astype(int), 0, len(bench.bits) - 1)
        return k, np.asarray(bench.bits, dtype=float)[k]

    _, vy = nrz(LINK_DELAY["y"])
    _, vrx = nrz(LINK_DELAY["rx"])
    ka, va = nrz(LINK_DELAY["a"])
    for bit, frac in (a_levels or {}).items():
        va[ka == bit] = frac
    vy = vdd * vy if y is None else y(t, vdd * vy)
    rx = 0.2 * (2 * vrx - 1)
    cols = {"time": t, "v(a)": vdd * va, "v(rxp)": vdd - 0.2 + rx / 2, "v(rxn)": vdd - 0.2 - rx / 2,
            f"v({li.Y_NET})": vy}
    bench.run_dir.mkdir(parents=True, exist_ok=True)
    np.savetxt(bench.run_dir / "waves.txt", np.column_stack(list(cols.values())), header=" ".join(cols), comments="")


def _measured(bench, value):
    return [k for k in range(LINK_FIRST, LINK_FIRST + bench.period_bits) if bench.bits[k] == value]


@BOTH
def test_link_bit_errors_at_the_best_phase_of_the_window(tmp_path, order):
    """One bit wrong over its first 30 % at Y, another over its last 30 %: the sampling window
    (+-0.25 UI) meets each at its edge only, and its middle phases decide every bit right: no error
    (the most wrong over the window would be 1)."""
    from exitswing.sim import link_independent as li
    b = _link_bench(tmp_path)
    ones = _measured(b, 1)
    early, late = _ordered([ones[3], ones[-3]], order)

    def y(t, v):
        v = v.copy()
        for k, (a, z) in ((early, (0.0, 0.3)), (late, (0.7, 1.0))):
            start = b.t0_s + b.edge_s / 2 + LINK_DELAY["y"] + k * LINK_UI
            v[(t >= start + a * LINK_UI) & (t < start + z * LINK_UI)] = 0.0
        return v

    _link_waves(b, y=y)
    f = li.figures(li.Run(b, b.rate_Gbps), SPEC)
    assert f["bit_errors_per_period"] == 0 and f["link_bit_errors"] == 0


@BOTH
def test_link_stimulus_eye_is_the_lowest_one_over_the_highest_zero(tmp_path, order):
    """One 1 at 0.8 VDD and one 0 at 0.1 VDD at A, placed first or last among the measured bits: the
    stimulus eye is 0.7 VDD."""
    from exitswing.sim import link_independent as li
    b = _link_bench(tmp_path)
    pick = 0 if order == 1 else -1
    _link_waves(b, a_levels={_measured(b, 1)[pick]: 0.8, _measured(b, 0)[-1 - pick]: 0.1})
    f = li.figures(li.Run(b, b.rate_Gbps), SPEC)
    assert f["stimulus_eye_A_fraction"] == near(0.7)


def test_link_lag_search_must_fit_in_the_run():
    """The lag search runs from the first measured bit over count bits plus the largest lag: a wave
    that stops short of that (but not short of count bits plus the lag from time 0) is refused; a
    long enough one gives the wave's own delay. (The first measured bit's index is the first True of
    a mask False before it by construction: one order only.)"""
    from exitswing.sim import link_independent as li
    dt, ui, first, count, delay = 1e-12, 20e-12, 10, 40, 60e-12
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, first + count + 10)
    t_first = first * ui
    max_lag = 100e-12
    need = int(round(t_first / dt)) + int(count * ui / dt) + int(round(max_lag / dt))

    def wave(n):
        t = np.arange(n) * dt
        k = np.clip(np.floor((t - t_first - delay) / ui).astype(int) + first, 0, len(bits) - 1)
        return t, 2.0 * bits[k] - 1.0

    t, v = wave(need + 5)
    assert li._lag(t, v, bits, t_first, ui, first, count, max_lag) == near(delay)
    t, v = wave(need - 50)
    with pytest.raises(li.LinkIndependentError, match="lag search runs past"):
        li._lag(t, v, bits, t_first, ui, first, count, max_lag)


@BOTH
def test_link_samples_must_lie_in_the_run(order):
    from exitswing.sim import link_independent as li
    t = np.arange(0.0, 1e-9, 1e-12)
    phases = np.array([-10e-12, 0.0, 10e-12])
    centres = np.array(_ordered([100e-12, 985e-12], order))
    assert li._samples(t, t, centres, phases).shape == (2, 3)
    with pytest.raises(li.LinkIndependentError, match="past the simulated time"):
        li._samples(t, t, np.array(_ordered([100e-12, 995e-12], order)), phases)


@pytest.mark.parametrize("key,value,expected", [
    ("link_bit_errors", 100.0, 10.0), ("link_bit_errors", 5.0, 2.0),
    ("eye_width_Y_ps", 1000.0, 10.0), ("eye_width_Y_ps", 100.0, 3.0),
], ids=["errors_relative_larger", "errors_absolute_larger", "width_relative_larger", "width_absolute_larger"])
def test_link_tolerances_take_the_larger(key, value, expected):
    from exitswing.sim.link_independent import tolerance
    ag = SPEC.agreement
    assert (ag.link_bit_errors_rel, ag.link_bit_errors_abs * SPEC.prbs.patterns) == (0.1, 2)
    assert (ag.link_eye_height_rel, ag.link_eye_width_abs_ps) == (0.01, 3.0)
    assert tolerance(key, value, SPEC) == near(expected)


@pytest.mark.parametrize("value,expected", [(100.0, 10.0), (5.0, 2.0)], ids=["relative_larger", "absolute_larger"])
def test_rx_bit_errors_tolerance_takes_the_larger(value, expected):
    from exitswing.sim.rx_independent import tolerance
    ag = SPEC.agreement
    assert (ag.rx_bit_errors_rel, ag.rx_bit_errors_abs * SPEC.rx.patterns) == (0.1, 2)
    assert tolerance("bit_errors", value, SPEC) == near(expected)


# ---- exitswing/sim/rx_em.py --------------------------------------------------------------------------------------

@BOTH
def test_rx_em_currents_are_the_larger_of_both_points(monkeypatch, order):
    from exitswing.sim import rx_em

    def pair(a, b):
        return np.array(_ordered([a, b], order))

    monkeypatch.setattr(rx_em, "read_waves", lambda path: {
        "i(vvref)": pair(-0.3e-3, -0.1e-3), "i(vvp1)": pair(-0.1e-3, -0.4e-3), "i(vvp2)": pair(-0.2e-3, -0.5e-3),
        "i(vssdut)": pair(2.0e-3, 1.5e-3)})
    got = rx_em.em_currents(SimpleNamespace(run_dir=Path("made-up")))
    # amplifier: VSS less the three others at each point: 2.0 - 0.6 = 1.4 and 1.5 - 1.0 = 0.5
    assert got == near({"reference_current_mA": 0.3, "preamp1_current_mA": 0.4,
                                 "preamp2_current_mA": 0.5, "amplifier_current_mA": 1.4})


# ---- exitswing/sim/rx_independent.py -----------------------------------------------------------------------------

def test_circular_run_is_the_longest():
    from exitswing.sim.rx_independent import _circular_run
    assert _circular_run(np.array([True, True, False, True, True, True, False])) == 3
    assert _circular_run(np.array([True, False, True, True, False, True])) == 2
    assert _circular_run(np.array([True, True, False, False, True])) == 3          # wraps
    assert _circular_run(np.ones(4, bool)) == 4


@pytest.mark.parametrize("lag", [12, 47])
def test_correlation_lag_is_the_best(lag):
    from exitswing.sim.rx_independent import _correlation_lag
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 60)
    dt, ui = 1e-12, 20e-12
    t = np.arange(0.0, 60 * ui, dt)
    k = np.floor(t / ui).astype(int)
    y = np.roll(np.where(bits[np.clip(k, 0, 59)] == 1, 0.5, -0.5), lag)
    assert _correlation_lag(t, y, bits, 0.0, ui, 80e-12) == near(lag * dt)


def _pattern_bench(order):
    """A worst-pattern bench: five 1s, an isolated 0, five 1s, then 0s held (value 1); six 0s, an
    isolated 1, five 0s, then 1s held (value 0)."""
    bits = [0] * 4 + [1] * 5 + [0] + [1] * 5 + [0] * 6 + [1] + [0] * 5 + [1] * 4
    patterns = {1: (0, 4, 9, 15), 0: (9, 15, 21, 27)}
    assert all(bits[s] != bits[s - 1] for *_, s in patterns.values())
    if order == -1:
        patterns = dict(reversed(list(patterns.items())))
    return _bench(rate_Gbps=10.0, swing_mVppd=150.0, bits=bits, t0_s=0.0, ui_s=100e-12, edge_s=30e-12,
                  patterns=patterns, tstop_s=len(bits) * 100e-12)


def _pattern_wave(bench, dt):
    """Y - VDD/2: each bit's level (+-0.5 V, an isolated bit +-0.3 V) 40 ps after the source's edge,
    ramping 20 ps between levels."""
    bits = bench.bits
    isolated = {k for k in range(1, len(bits) - 1) if bits[k - 1] != bits[k] != bits[k + 1]}
    level = [(0.3 if k in isolated else 0.5) * (1 if b else -1) for k, b in enumerate(bits)]
    pts_t, pts_v = [0.0], [level[0]]
    for k in range(1, len(bits)):
        start = k * bench.ui_s + 40e-12
        pts_t += [start, start + 20e-12]
        pts_v += [level[k - 1], level[k]]
    t = np.arange(0.0, bench.tstop_s, dt)
    return t, np.interp(t, pts_t, pts_v)


@BOTH
def test_pattern_figures_eye_by_its_definition(monkeypatch, order):
    """The lowest 1 (the isolated 1 at +0.3 V) against the highest 0 (the isolated 0 at -0.3 V): a
    0.6 V eye, half of VDD; open less than a UI (the ramps at its ends). The width's clamp to one UI
    never acts (its run is counted over one UI of phases), so only width < UI can be shown."""
    from exitswing.sim import rx_independent
    bench = _pattern_bench(order)
    vdd = bench.corner.vdd_V
    dt = 1e-12
    t, y = _pattern_wave(bench, dt)
    monkeypatch.setattr(rx_independent, "_waves", lambda run_dir, spec: (t, {"v(y_fo1)": y + vdd / 2}))
    f = rx_independent.pattern_figures(bench, SPEC)
    assert f["all_right"] is True
    assert f["eye_height_Y_fraction"] == near(0.6 / vdd)
    assert 80.0 < f["eye_width_Y_ps"] < 99.0


# ---- exitswing/sim/spec.py: the spec's own checks -----------------------------------------------------------------

def _spec_with(tmp_path, *edits):
    """spec.toml with each (section, old line text, new line text) replaced exactly once."""
    text = (Path(__file__).resolve().parents[1] / "spec.toml").read_text()
    for section, old, new in edits:
        head = text.index(f"\n[{section}]\n")
        end = text.find("\n[", head + 1)
        body = text[head:end]
        assert body.count(old) == 1, f"[{section}] holds {body.count(old)} of {old!r}"
        text = text[:head] + body.replace(old, new) + text[end:]
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


@BOTH
def test_spec_rx_edge_under_a_ui_at_the_highest_rate(tmp_path, order):
    from exitswing.sim.spec import SpecError
    rates = _ordered([2.5, 5.0, 8.0, 10.0, 12.5, 16.0, 20.0], order)
    listed = "rates_Gbps = [2.5, 5.0, 8.0, 10.0, 12.5, 16.0, 20.0]"
    ok = _spec_with(tmp_path, ("rx", listed, f"rates_Gbps = {rates}"), ("rx", "edge_ps = 30.0", "edge_ps = 45.0"))
    assert load_spec(ok).rx.edge_ps == 45.0
    bad = _spec_with(tmp_path, ("rx", listed, f"rates_Gbps = {rates}"), ("rx", "edge_ps = 30.0", "edge_ps = 60.0"))
    with pytest.raises(SpecError, match="highest listed rate"):
        load_spec(bad)


@pytest.mark.parametrize("longer", ["cml", "cmos"])
def test_spec_check_point_inside_the_shorter_transition_index(tmp_path, longer):
    from exitswing.sim.spec import SpecError
    cml = "cml_input_transition_ps = [10.0, 25.0, 50.0, 80.0, 120.0]"
    cmos = "cmos_input_transition_ps = [10.0, 20.0, 40.0, 80.0, 160.0]"
    grown = {"cml": (cml, cml[:-1] + ", 160.0]"), "cmos": (cmos, cmos[:-1] + ", 200.0]")}[longer]
    point = ("check_point = { transition_index = 2, load_index = 2 }",
             "check_point = { transition_index = 5, load_index = 2 }")
    assert load_spec(_spec_with(tmp_path, ("liberty", *grown)))
    with pytest.raises(SpecError, match="check_point"):
        load_spec(_spec_with(tmp_path, ("liberty", *grown), ("liberty", *point)))


# ---- exitswing/build.py: the build's summary of the EM gate ---------------------------------------------------

@BOTH
def test_build_summary_names_the_tightest_em_element(monkeypatch, tmp_path, capsys, order):
    """main() with every step replaced by a stand-in (no layout, no simulation): the summary's
    em_tightest is the finding with the smallest capacity / current."""
    from exitswing import build, library, not_met, timing_setup
    from exitswing import lib_build
    from exitswing.signoff import em
    findings = _ordered([em.Finding("wide", "metal", "w", 1.0, 8.0, "typical"),
                         em.Finding("tight", "metal", "t", 1.0, 2.0, "typical"),
                         em.Finding("mid", "metal", "m", 1.0, 4.0, "typical")], order)
    res = {"gds": tmp_path / "x.gds", "drc": SimpleNamespace(total=0), "drc_arrays": {}, "lvs_arrays": {},
           "lvs": SimpleNamespace(match=True), "xor_equal": [], "pex": SimpleNamespace(engine="x", total_cap_fF=1.0),
           "seconds": {}}
    char = {"netlists": {SPEC.extraction.signoff_form: tmp_path / "n.spice"}, "figures": {}, "sim_seconds": 0.0,
            "table": {}, "stimulus": {}, "eye_png": {}, "problems": [], "misses": []}
    import exitswing
    monkeypatch.setattr(exitswing, "ROOT", tmp_path)             # nothing of main() writes into the tree
    monkeypatch.setattr(build, "BUILD_DIR", tmp_path / "build")
    monkeypatch.setattr(build, "cell_dir", lambda cell: tmp_path)
    monkeypatch.setattr(build, "signoff_layout", lambda cell, out_dir, mp: res)
    monkeypatch.setattr(build, "layout_problems", lambda r: [])
    monkeypatch.setattr(build, "characterise_cell", lambda *a, **k: char)
    monkeypatch.setattr(build, "write_layout_views", lambda cell, gds: 1.0)
    monkeypatch.setattr(build, "write_views", lambda *a: None)
    monkeypatch.setattr(build, "em_findings", lambda *a: findings)
    monkeypatch.setattr(lib_build, "build_liberty", lambda *a: {"files": {}, "verilog": tmp_path / "v.v",
                                                               "seconds": 0.0, "problems": []})
    monkeypatch.setattr(em, "report", lambda cell, f: "")
    monkeypatch.setattr(timing_setup, "write_timing_setup", lambda root: [])
    monkeypatch.setattr(library, "check_library_rows", lambda rows: [])
    monkeypatch.setattr(not_met, "read_rows", lambda *a: [])
    (tmp_path / "build" / "CMOS2CML_X1").mkdir(parents=True)
    assert build.main(["CMOS2CML_X1"]) == 0
    assert "  em_tightest: tight: 1.000 of 2.000 mA" in capsys.readouterr().out.splitlines()
