"""The skew gate on real circuits: a phase-splitter pre-driver (tests/cases/sim/phase_splitter.spice,
true path inverter + 4 stages, complement path transmission gate + the same 4 stages) passes the
skew target at every corner; its damaged twin, whose complement path has one more inverting stage
than its true path (the gate replaced by two inverters, the polarity kept), fails it at some corner.
Skew from the history bench (each settled edge of a PRBS period replayed), schematic level."""
from __future__ import annotations

from pathlib import Path

import pytest

from exitswing.not_met import spec_misses
from exitswing.sim import benches, independent
from exitswing.sim.prbs import prbs_bits
from exitswing.sim.runner import run_many
from exitswing.sim.spec import load_spec

SPEC = load_spec()
CASE = Path(__file__).parent / "cases" / "sim" / "phase_splitter.spice"
TG = ("MNSPY Y0 VDD B5 sub! sg13_lv_nmos w=4u l=0.13u ng=5 m=1\n"
      "MPSPY Y0 VSS B5 well sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1\n")
TWO_INVERTERS = ("MNSPY1 YA B5 VSS sub! sg13_lv_nmos w=3.2u l=0.13u ng=4 m=1\n"
                 "MPSPY1 YA B5 VDD well sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1\n"
                 "MNSPY2 Y0 YA VSS sub! sg13_lv_nmos w=3.2u l=0.13u ng=4 m=1\n"
                 "MPSPY2 Y0 YA VDD well sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1\n")


def _skews(netlist: Path, root: Path) -> dict[str, dict]:
    dut = benches.bench_dut(netlist, "CMOS2CML_X1", root / "dut.spice")
    pr = SPEC.prbs
    bits = prbs_bits(pr.order, pr.taps, pr.seed, 200)
    edges = independent.settled_edge_bits(bits, 30, 2 ** pr.order - 1, pr.settled_run_bits)
    runs = {c: benches.write_history_bench(dut, SPEC, SPEC.corner(c), SPEC.targets.eye_rate_Gbps[c], bits, edges,
                                           root / c, ("AP", "AN")) for c in SPEC.corners}
    run_many([b.run_dir for b in runs.values()], 3)
    return {c: independent.history_figures(b, SPEC) for c, b in runs.items()}


def _skew_rows(figures: dict[str, dict]) -> list[dict]:
    only_skew = {c: {k: v for k, v in f.items() if k.startswith("skew_")} for c, f in figures.items()}
    return spec_misses("CMOS2CML_X1", only_skew, SPEC, "schematic")


@pytest.fixture(scope="module")
def intact(tmp_path_factory):
    return _skews(CASE, tmp_path_factory.mktemp("intact"))


@pytest.fixture(scope="module")
def twin(tmp_path_factory):
    root = tmp_path_factory.mktemp("twin")
    text = CASE.read_text()
    assert TG in text
    damaged = root / "twin.spice"
    damaged.write_text(text.replace(TG, TWO_INVERTERS))
    return _skews(damaged, root)


def test_the_phase_splitter_meets_the_skew_target_at_every_corner(intact):
    assert _skew_rows(intact) == [], intact


def test_a_complement_path_one_inverting_stage_longer_fails_the_skew_gate(twin, intact):
    rows = _skew_rows(twin)
    assert rows, twin
    # the extra stage makes the complement late at every corner: AP - AN more negative on the rise
    for c in SPEC.corners:
        assert twin[c]["skew_rise_ps"] < intact[c]["skew_rise_ps"] - 5.0
