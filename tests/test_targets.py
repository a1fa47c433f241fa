"""The spec's targets for CMOS2CML_X1 ([swing], [targets]) as NOT_MET rows: every target at every
corner, a case at its limit (met) and one just past it (a row), on each side."""
from __future__ import annotations

import pytest

from exitswing.not_met import CLOSED, compare, spec_misses
from exitswing.sim.spec import load_spec

SPEC = load_spec()
CELL = "CMOS2CML_X1"
TG = SPEC.targets


def _good(corner: str) -> dict:
    """Figures that meet every target at this corner."""
    rate = TG.eye_rate_Gbps[corner]
    tag = f"{rate:g}Gbps".replace(".", "p")
    ui_ps = 1e3 / rate
    return {"settled_swing_mVppd": 375.0, f"eye_height_{tag}_mV": 300.0, f"eye_width_{tag}_ps": 0.8 * ui_ps,
            "max_rate_Gbps": rate + 2, "skew_rise_ps": 0.0, "skew_fall_ps": 0.0, "a_capacitance_fF": 10.0,
            "ref_input_capacitance_fF": 12.7, "energy_per_bit_pJ": 0.8}


def _rows(corner: str, **changes) -> list[dict]:
    f = _good(corner)
    f.update(changes)
    return spec_misses(CELL, {corner: f}, SPEC, "per_finger")


@pytest.mark.parametrize("corner", list(SPEC.corners))
def test_meeting_every_target_gives_no_row(corner):
    assert _rows(corner) == []


@pytest.mark.parametrize("corner", list(SPEC.corners))
def test_swing_window_both_sides(corner):
    lo, hi = SPEC.swing.min_mVppd, SPEC.swing.max_mVppd
    assert _rows(corner, settled_swing_mVppd=lo) == [] and _rows(corner, settled_swing_mVppd=hi) == []
    assert len(_rows(corner, settled_swing_mVppd=lo - 0.1)) == 1
    assert len(_rows(corner, settled_swing_mVppd=hi + 0.1)) == 1


@pytest.mark.parametrize("corner", list(SPEC.corners))
def test_eye_height_and_opening_at_the_corners_rate(corner):
    rate = TG.eye_rate_Gbps[corner]
    tag = f"{rate:g}Gbps".replace(".", "p")
    ui_ps = 1e3 / rate
    h, w = f"eye_height_{tag}_mV", f"eye_width_{tag}_ps"
    assert _rows(corner, **{h: TG.eye_height_min_mV}) == []
    rows = _rows(corner, **{h: TG.eye_height_min_mV - 0.1})
    assert len(rows) == 1 and f"at {rate:g} Gb/s" in rows[0]["figure"]
    assert _rows(corner, **{h: CLOSED})[0]["measured"] == CLOSED
    assert _rows(corner, **{w: TG.eye_opening_min_UI * ui_ps}) == []
    assert len(_rows(corner, **{w: (TG.eye_opening_min_UI - 0.001) * ui_ps})) == 1
    assert _rows(corner, **{w: CLOSED})[0]["measured"] == CLOSED


def test_slow_is_held_at_8_and_the_others_at_10():
    assert TG.eye_rate_Gbps == {"typical": 10.0, "slow": 8.0, "fast": 10.0}
    assert (TG.eye_height_min_mV, TG.eye_opening_min_UI, TG.skew_max_UI) == (150.0, 0.6, 0.1)


@pytest.mark.parametrize("corner", list(SPEC.corners))
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_skew_both_edges_both_signs(corner, edge, sign):
    limit_ps = TG.skew_max_UI * 1e3 / TG.eye_rate_Gbps[corner]
    assert _rows(corner, **{f"skew_{edge}_ps": sign * limit_ps}) == []
    rows = _rows(corner, **{f"skew_{edge}_ps": sign * limit_ps * 1.001})
    assert len(rows) == 1 and f"A {edge}" in rows[0]["figure"]


@pytest.mark.parametrize("corner", list(SPEC.corners))
def test_a_capacitance_against_the_kit_cell_on_the_same_bench(corner):
    assert _rows(corner, a_capacitance_fF=12.7) == []
    rows = _rows(corner, a_capacitance_fF=12.71)
    assert len(rows) == 1 and SPEC.bench.cap_ref_cell in rows[0]["figure"]


def test_energy_per_bit_only_where_the_spec_says():
    assert set(TG.energy_per_bit_max_pJ) == {"typical"}
    assert _rows("typical", energy_per_bit_pJ=1.0) == []
    assert len(_rows("typical", energy_per_bit_pJ=1.001)) == 1
    assert _rows("slow", energy_per_bit_pJ=5.0) == []


@pytest.mark.parametrize("corner", list(SPEC.corners))
def test_max_rate_at_the_corners_eye_rate(corner):
    rate = TG.eye_rate_Gbps[corner]
    assert _rows(corner, max_rate_Gbps=rate) == []
    assert len(_rows(corner, max_rate_Gbps=rate - TG.max_rate_resolution_Gbps)) == 1


def test_a_row_whose_number_went_stale_fails():
    rows = _rows("slow", settled_swing_mVppd=290.0)
    listed = [dict(rows[0], measured="295.0")]          # 1.7 % off the fresh 290.0
    assert compare(rows, listed, CELL)
    listed = [dict(rows[0], measured="292.0")]          # 0.7 %: the same measurement
    assert compare(rows, listed, CELL) == []


def _liberty_input_cap_fF(cell: str, pin: str) -> float:
    """A pin's capacitance in the kit's typical Liberty (pF there), read from the file itself."""
    from exitswing import kit
    text = (kit.stdcell_dir() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    return float(body.split("capacitance :", 1)[1].split(";", 1)[0]) * 1e3


def test_the_spec_reference_is_the_kit_liberty_and_the_bench_reads_it_near():
    """[targets] a_capacitance_max_fF is the kit inv_4's A in the typical Liberty; the input-cap
    bench, which measures A and the inv_4 the same way, reads the inv_4 within 15 % of it (a charge
    over the whole transition, Miller included): a reference off by a factor of 2 fails."""
    import json
    from exitswing.build import cell_dir
    liberty = _liberty_input_cap_fF(SPEC.bench.cap_ref_cell, "A")
    assert TG.a_capacitance_max_fF == pytest.approx(round(liberty, 1))
    measured = json.loads((cell_dir(CELL) / f"{CELL}_measured.json").read_text())
    bench = measured[SPEC.extraction.signoff_form]["typical"]["ref_input_capacitance_fF"]

    def near(value):
        return abs(value / TG.a_capacitance_max_fF - 1) <= 0.15

    assert near(bench)
    assert not near(bench * 2) and not near(bench / 2)
