"""Every deck the build simulates, read back against spec.toml (issue 32): the CMOS-input cell's decks
and A's drives (exitswing/sim/deckcheck.py cell_deck_problems), the receiver's decks, its EM benches
and its searches' probes (rx_deckcheck.py rx_deck_problems), the link's (link_deckcheck.py
link_deck_problems): the gates of exitswing/build.py characterise_cell and exitswing/rx_build.py
characterise_rx_cell and run_link.

Decks are written here from the schematics as the build's writers write them, in the build's run
folder layout, and never simulated (no ngspice run here). Each gate is clean on every deck at every
corner; a fault planted at one corner while the others stay right, on each side of each limit, is a
problem at that corner only; so are a missing deck, an unreadable line, an element no check explains
and a deck no check reads. The handed-over case c-link-supply, applied to a copy of the package, writes
link decks the checker fails at slow and at fast and passes at typical."""
from __future__ import annotations

import ast
import inspect
import os
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import damage  # noqa: E402
from damage import spec_with  # noqa: E402
from exitswing import CELLS_DIR, ROOT  # noqa: E402
from exitswing.sim import a_drive, benches, characterise, link, rx, rx_characterise, rx_em  # noqa: E402
from exitswing.sim.benches import bench_dut  # noqa: E402
from exitswing.sim.deckcheck import (DECK, TxExpect, cell_deck_problems, check_deck, corner_expectations,  # noqa: E402
                                     drive_expectations)
from exitswing.sim.link_deckcheck import check_link_deck, link_deck_problems  # noqa: E402
from exitswing.sim.netlist import Dut  # noqa: E402
from exitswing.sim.rx_deckcheck import BRACKET, check_rx_deck, rx_corner_expectations, rx_deck_problems  # noqa: E402
from exitswing.sim.spec import load_spec  # noqa: E402

SPEC = load_spec()
CORNERS = list(SPEC.corners)
FORMS = list(SPEC.extraction.forms)
TX_CELL, RX_CELL = "CMOS2CML_X1", "CML2CMOS_X1"
TX_SCHEMATIC = CELLS_DIR / TX_CELL / f"{TX_CELL}.spice"
RX_SCHEMATIC = CELLS_DIR / RX_CELL / f"{RX_CELL}.spice"
CASE = "c-link-supply"
PATCH = "receiver_supply_1v2.patch"
SHARED_CASE = ROOT.parent / "shared" / "cases" / CASE
FIXTURE_CASE = Path(__file__).resolve().parent / "fixtures" / CASE
STEP_V = 0.01          # a supply one step off the corner's VDD


def _v(x: float) -> str:
    """A value as the writers print it (benches._num: nine significant digits)."""
    return f"{x:.9g}"


def _tag(rate: float) -> str:
    return characterise.rate_tag(rate)


def plant(deck: Path, old: str, new: str) -> None:
    """One planted fault: `old` (which must be in the deck) replaced by `new` everywhere in it."""
    text = deck.read_text()
    assert old in text, (old, deck)
    deck.write_text(text.replace(old, new))


def insert_before_analysis(deck: Path, line: str) -> None:
    analysis = "\n.dc " if "\n.dc " in deck.read_text() else "\n.tran "
    plant(deck, analysis, f"\n{line}{analysis}")


def only_at(problems: list[str], prefix: str) -> bool:
    """There are problems, and every one is at `prefix` (the planted corner and run)."""
    return bool(problems) and all(p.startswith(prefix) for p in problems)


# ---- the trees of written decks, in the build's layout --------------------------------------------------

def write_link_tree(root: Path) -> tuple[Dut, Dut]:
    """The link's decks as link.characterise_link writes them under run_root (root/runs): at every corner
    the corner's run, one run per [max_rate] rate, and one bisection probe (11 Gb/s)."""
    tx, rx_dut = link.link_duts(TX_SCHEMATIC, RX_SCHEMATIC, root)
    for corner in CORNERS:
        c_root = root / "runs" / corner
        link.write_link_bench(tx, rx_dut, SPEC, corner, SPEC.rx.rate_Gbps[corner], c_root / "link")
        for rate in SPEC.max_rate.rates_Gbps:
            link.write_link_bench(tx, rx_dut, SPEC, corner, rate, c_root / f"link_{_tag(rate)}", SPEC.prbs.sweep_patterns)
        link.write_link_bench(tx, rx_dut, SPEC, corner, 11.0, c_root / "bisect_11Gbps", SPEC.prbs.sweep_patterns)
    return tx, rx_dut


def write_cell_tree(sim_dir: Path) -> dict[str, Dut]:
    """CMOS2CML_X1's decks as characterise_cell writes them under sim_dir: per form (both the schematic
    here) the bench copy sim_dir/<cell>_<form>_bench.spice, characterise.plan at every corner, one probe
    of each bisection (as bisect_max_rates writes them, from the main run's dut.spice), and A's drives
    on the sign-off form (a_drive.run_drives' layout)."""
    duts = {}
    for form in FORMS:
        dut = duts[form] = bench_dut(TX_SCHEMATIC, TX_CELL, sim_dir / f"{TX_CELL}_{form}_bench.spice")
        for corner in CORNERS:
            p = characterise.plan(dut, corner, sim_dir / form, SPEC)
            probe_dut = Dut.from_netlist(p.main.run_dir / benches.DUT_SUBCKT_FILE, TX_CELL)
            c, root = SPEC.corner(corner), p.main.run_dir.parent
            benches.write_prbs_bench(probe_dut, SPEC, c, 11.0, root / "bisect_11Gbps", ref_chain=False,
                                     patterns=SPEC.prbs.sweep_patterns)
            benches.write_pulse_bench(probe_dut, SPEC, c, root / "bisect_pulse_11Gbps", [11.0])
    signoff = duts[SPEC.extraction.signoff_form]
    for corner in CORNERS:
        for d in a_drive.drives(SPEC):
            a_drive.write_drive_bench(signoff, SPEC, corner, d, sim_dir / "drive" / corner / d.name)
    return duts


def write_rx_tree(sim_dir: Path, independent: bool = True) -> dict[str, Path]:
    """CML2CMOS_X1's decks as characterise_rx_cell writes them under sim_dir: per form (both the
    schematic here) rx_characterise.plan at every corner, the EM bench on the split copy, and one probe
    of the PRBS search (and, with the independent benches, of the worst-pattern search)."""
    netlists = {}
    for form in FORMS:
        netlist = netlists[form] = sim_dir / f"{RX_CELL}_{form}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(RX_SCHEMATIC, netlist)
        dut = Dut.from_netlist(netlist, RX_CELL)
        em_dut = rx_em.split_dut(netlist, RX_CELL, sim_dir / form)
        for corner in CORNERS:
            c = SPEC.corner(corner)
            p = rx_characterise.plan(dut, corner, sim_dir / form, SPEC, independent)
            rx_em.write_rx_em_bench(em_dut, SPEC, c, p.root / "em_currents")
            r = SPEC.rx.rate_Gbps[corner]
            rx.write_rx_prbs_bench(dut, SPEC, c, r, 175.0, p.root / f"bisect_{_tag(r)}_175mVppd",
                                   patterns=SPEC.rx.sweep_patterns)
            if independent:
                rx.write_rx_pattern_bench(dut, SPEC, c, 13.5, 150.0, p.root / "bisect_pattern_13p5Gbps_150mVppd")
    return netlists


@pytest.fixture(scope="module")
def link_tree(tmp_path_factory):
    root = tmp_path_factory.mktemp("link")
    tx, rx_dut = write_link_tree(root)
    return root, tx, rx_dut


@pytest.fixture(scope="module")
def cell_tree(tmp_path_factory):
    sim_dir = tmp_path_factory.mktemp("cell") / "sim"
    return sim_dir, write_cell_tree(sim_dir)


@pytest.fixture(scope="module")
def rx_tree(tmp_path_factory):
    sim_dir = tmp_path_factory.mktemp("rx") / "sim"
    return sim_dir, write_rx_tree(sim_dir)


@pytest.fixture
def link_copy(link_tree, tmp_path):
    """A copy of the link's run folder to plant one fault in."""
    root, tx, rx_dut = link_tree
    shutil.copytree(root / "runs", tmp_path / "runs")
    return tmp_path / "runs", tx, rx_dut


# ---- every checker clean on every deck the writers make, at every corner ---------------------------------

def test_every_link_deck_at_every_corner_is_clean(link_tree):
    root, tx, rx_dut = link_tree
    assert link_deck_problems(root / "runs", SPEC, tx, rx_dut) == []
    for corner in CORNERS:
        assert check_link_deck(root / "runs" / corner / "link" / DECK, SPEC, SPEC.corner(corner), tx, rx_dut,
                               SPEC.rx.rate_Gbps[corner], SPEC.prbs.patterns) == []


def test_every_cmos_deck_and_drive_at_every_corner_is_clean(cell_tree):
    sim_dir, _ = cell_tree
    decks = list(sim_dir.rglob(DECK))
    per_corner = len(SPEC.max_rate.rates_Gbps) + 7 + 2           # the plan's runs and two probes
    assert len(decks) == len(FORMS) * len(CORNERS) * per_corner + len(CORNERS) * len(a_drive.drives(SPEC))
    assert cell_deck_problems(sim_dir, SPEC, TX_CELL) == []


@pytest.mark.parametrize("independent", [True, False])
def test_every_rx_deck_at_every_corner_is_clean(rx_tree, tmp_path, independent):
    if independent:
        sim_dir, netlists = rx_tree
    else:
        sim_dir = tmp_path / "sim"
        netlists = write_rx_tree(sim_dir, independent=False)
    assert rx_deck_problems(sim_dir, SPEC, RX_CELL, netlists, independent) == []


# ---- the link: one corner wrong while the others are right -------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("delta", [+STEP_V, -STEP_V])
def test_the_receiver_supply_one_step_off_at_one_corner_fails(link_copy, corner, delta):
    runs, tx, rx_dut = link_copy
    vdd = SPEC.corner(corner).vdd_V
    plant(runs / corner / "link" / DECK, f"VRXDUT vddrx 0 {_v(vdd)}", f"VRXDUT vddrx 0 {_v(vdd + delta)}")
    problems = link_deck_problems(runs, SPEC, tx, rx_dut)
    assert only_at(problems, f"link {corner} link: "), problems
    assert all("the receiver's supply" in p for p in problems), problems


@pytest.mark.parametrize("rel,fails", [(+5e-9, False), (-5e-9, False), (+2e-8, True), (-2e-8, True)])
def test_the_comparison_holds_the_printed_digits_only(link_copy, rel, fails):
    """Values are compared up to the 9 significant digits the writers print (within 5e-9 of the value):
    the receiver's supply that close to VDD passes, 2e-8 off either way fails."""
    runs, tx, rx_dut = link_copy
    vdd = SPEC.corner("slow").vdd_V
    plant(runs / "slow" / "link" / DECK, f"VRXDUT vddrx 0 {_v(vdd)}", f"VRXDUT vddrx 0 {vdd * (1 + rel):.12g}")
    problems = link_deck_problems(runs, SPEC, tx, rx_dut)
    assert bool(problems) == fails and (not fails or only_at(problems, "link slow link: ")), problems


def test_the_receiver_at_1v2_at_slow_and_fast_fails_there_only(link_copy):
    runs, tx, rx_dut = link_copy
    for corner in ("slow", "fast"):
        for deck in (runs / corner).glob(f"*/{DECK}"):
            plant(deck, f"VRXDUT vddrx 0 {_v(SPEC.corner(corner).vdd_V)}", "VRXDUT vddrx 0 1.2")
    problems = link_deck_problems(runs, SPEC, tx, rx_dut)
    assert problems and not [p for p in problems if p.startswith("link typical")]
    for corner in ("slow", "fast"):
        at = [p for p in problems if p.startswith(f"link {corner} ")]
        assert len(at) == len(list((runs / corner).glob(f"*/{DECK}"))), at       # one per deck
        assert all("the receiver's supply" in p and "1.2 V" in p for p in at), at


def _link_faults(vdd: float) -> dict:
    """Planted faults of the main link deck: (old, new) replacements, or a line added before the analysis."""
    return {
        "the receiver's load supply over": ("XRXLOAD yl y vstim 0", "XRXLOAD yl y vldw 0", f"VLDW vldw 0 {_v(vdd + STEP_V)}"),
        "the receiver's load supply under": ("XRXLOAD yl y vstim 0", "XRXLOAD yl y vldw 0", f"VLDW vldw 0 {_v(vdd - STEP_V)}"),
        "INP and INN swapped onto the lines": ("XRX rxp rxn y", "XRX rxn rxp y", None),
        "INP on the TX side of its line": ("XRX rxp rxn y", "XRX txp rxn y", None),
        "the load cell changed": ("XRXLOAD yl y vstim 0 sg13g2_inv_1", "XRXLOAD yl y vstim 0 sg13g2_inv_2", None),
        "a second load on Y": ("XRXLOAD yl y vstim 0 sg13g2_inv_1",
                               "XRXLOAD yl y vstim 0 sg13g2_inv_1\nXRXLOAD2 yl2 y vstim 0 sg13g2_inv_1", None),
        "the receiver on the TX's supply": ("XRX rxp rxn y vddrx 0", "XRX rxp rxn y vdd 0", None),
        "the receiver's VSS off ground": ("XRX rxp rxn y vddrx 0", "XRX rxp rxn y vddrx vss", None),
        "an extra source off VDD": (None, None, "VEXTRA vextra 0 0.6"),
        "an extra source at VDD on Y": (None, None, f"VEXTRA y 0 {_v(vdd)}"),
        "an unparseable supply value": (f"VRXDUT vddrx 0 {_v(vdd)}", "VRXDUT vddrx 0 abc", None),
        "a supply line cut short": (f"VRXDUT vddrx 0 {_v(vdd)}", "VRXDUT vddrx", None),
        "an element of a kind no bench writes": (None, None, "BRX vddrx 0 V=1.2"),
        "a parameter line": (None, None, ".param vrx=1.2"),
        "an initial condition": (None, None, ".ic v(y)=0"),
        "an option that sets the temperature": (None, None, ".option temp=100"),
        "an alter in the control block": (".control\n", ".control\nalter vrxdut dc=1.2\n", None),
        "a source after .end": (".end\n", ".end\nVRX2 vddrx 0 1.2\n", None),
        "the line lossy": ("ltra r=0 g=0", "ltra r=1 g=0", None),
    }


@pytest.mark.parametrize("what", sorted(_link_faults(1.0)))
def test_a_planted_link_fault_at_one_corner_fails_there(link_copy, what):
    runs, tx, rx_dut = link_copy
    corner = "slow"
    old, new, line = _link_faults(SPEC.corner(corner).vdd_V)[what]
    deck = runs / corner / "link" / DECK
    if old is not None:
        plant(deck, old, new)
    if line is not None:
        insert_before_analysis(deck, line)
    problems = link_deck_problems(runs, SPEC, tx, rx_dut)
    assert only_at(problems, f"link {corner} link: "), (what, problems)


@pytest.mark.parametrize("change", [".temp -1", ".temp +1", "mos", "res"])
def test_a_wrong_corner_at_one_corner_fails_there(link_copy, change):
    runs, tx, rx_dut = link_copy
    corner = "fast"
    c = SPEC.corner(corner)
    deck = runs / corner / "link" / DECK
    if change.startswith(".temp"):
        plant(deck, f".temp {_v(c.temp_C)}\n", f".temp {_v(c.temp_C + int(change[-2:]))}\n")
    elif change == "mos":
        plant(deck, f"cornerMOSlv.lib {c.mos_lib}", "cornerMOSlv.lib mos_tt")
    else:
        plant(deck, f"cornerRES.lib {c.res_lib}", "cornerRES.lib res_typ")
    assert only_at(link_deck_problems(runs, SPEC, tx, rx_dut), f"link {corner} link: ")


@pytest.mark.parametrize("rate", [9.5, 10.5])
def test_a_link_deck_at_a_rate_one_step_off_fails(link_copy, rate):
    """The corner's run written at the rate one [rx] rate_resolution_Gbps step either side."""
    runs, tx, rx_dut = link_copy
    corner = "typical"
    assert SPEC.rx.rate_Gbps[corner] == 10.0
    link.write_link_bench(tx, rx_dut, SPEC, corner, rate, runs / corner / "link")
    problems = link_deck_problems(runs, SPEC, tx, rx_dut)
    assert only_at(problems, f"link {corner} link: ") and any("UI" in p for p in problems), problems


def test_a_link_deck_measuring_fewer_periods_fails(link_copy):
    runs, tx, rx_dut = link_copy
    link.write_link_bench(tx, rx_dut, SPEC, "slow", SPEC.rx.rate_Gbps["slow"], runs / "slow" / "link",
                          SPEC.prbs.patterns - 1)
    problems = link_deck_problems(runs, SPEC, tx, rx_dut)
    assert only_at(problems, "link slow link: ") and any("PRBS periods" in p for p in problems), problems


def test_a_receiver_file_with_an_element_of_its_own_fails(link_copy):
    runs, tx, rx_dut = link_copy
    f = runs / "fast" / "link" / link.RX_DUT_FILE
    f.write_text(f.read_text() + "VX vddrx 0 1.2\n")
    assert only_at(link_deck_problems(runs, SPEC, tx, rx_dut), "link fast link: ")


def test_a_missing_or_unread_link_deck_fails(link_copy):
    runs, tx, rx_dut = link_copy
    (runs / "typical" / "link_12p5Gbps" / DECK).unlink()
    shutil.rmtree(runs / "slow" / "link_2p5Gbps")
    shutil.copytree(runs / "fast" / "link", runs / "fast" / "extra")                  # no expectation names it
    shutil.copytree(runs / "fast" / "bisect_11Gbps", runs / "fast" / "bisect_11p2Gbps")   # off the probe grid
    problems = link_deck_problems(runs, SPEC, tx, rx_dut)
    assert any(p.startswith("link typical link_12p5Gbps: no deck") for p in problems), problems
    assert "link slow: no run folder link_2p5Gbps" in problems
    assert {f"link fast/{n}/{DECK}: a deck no check reads back" for n in ("extra", "bisect_11p2Gbps")} <= set(problems)
    (runs / "typical" / "link").rename(runs / "typical" / "moved")
    assert "link typical: no run folder link" in link_deck_problems(runs, SPEC, tx, rx_dut)


def test_a_missing_spiceinit_or_included_receiver_fails(link_copy):
    runs, tx, rx_dut = link_copy
    (runs / "slow" / "link" / ".spiceinit").unlink()
    (runs / "fast" / "link" / link.RX_DUT_FILE).unlink()
    problems = link_deck_problems(runs, SPEC, tx, rx_dut)
    assert any(p.startswith("link slow link: no .spiceinit") for p in problems), problems
    assert any(p.startswith("link fast link:") and "CML2CMOS_X1" in p for p in problems), problems
    assert all(p.startswith(("link slow link:", "link fast link:")) for p in problems), problems


def test_the_independent_link_bench_decks_read_back(link_tree, tmp_path):
    """link_independent's decks (the link's figures by a bench of their own) through
    link_independent_deck_problems: clean; the receiver's supply one step off at one corner, a probe at
    a rate other than the figures place it, or a missing deck, each a problem there only."""
    from exitswing.sim import link_independent
    from exitswing.sim.link_deckcheck import link_independent_deck_problems
    _, tx, rx_dut = link_tree
    figures = {"typical": {"max_error_free_rate_Gbps": 8.5}, "slow": {"max_error_free_rate_Gbps": 0.0},
               "fast": {"max_error_free_rate_Gbps": max(SPEC.max_rate.rates_Gbps)}}
    root = tmp_path / "independent"
    link_independent.plan(tx, rx_dut, SPEC, figures, root)
    assert link_independent_deck_problems(root, SPEC, tx, rx_dut, figures) == []
    vdd = SPEC.corner("slow").vdd_V
    deck = next((root / "slow").glob(f"*/{DECK}"))
    text = deck.read_text()
    supply = next(ln for ln in text.splitlines() if ln.startswith("V") and ln.endswith(f" 0 {_v(vdd)}")
                  and ln.split()[1] not in ("vdd", "vload", "vterm", "vstim", "vbias"))
    deck.write_text(text.replace(supply, supply.rsplit(" ", 1)[0] + f" {_v(vdd + STEP_V)}"))
    problems = link_independent_deck_problems(root, SPEC, tx, rx_dut, figures)
    assert only_at(problems, f"link independent slow {deck.parent.name}: ") and \
        all("the receiver's supply" in p for p in problems), problems
    moved = {**figures, "typical": {"max_error_free_rate_Gbps": 9.0}}
    (root / "fast" / "rate" / DECK).unlink()
    problems = link_independent_deck_problems(root, SPEC, tx, rx_dut, moved)
    assert any(p.startswith("link independent typical at_max: VSRC: edges") for p in problems), problems
    assert any(p.startswith("link independent fast rate: no deck") for p in problems), problems


# ---- A's drives and the CMOS-input decks -----------------------------------------------------------------

def _drive_deck(tmp_path: Path, duts, corner: str, name: str, rate: float | None = None, **write) -> Path:
    """The deck of drive `name` at `corner` as a_drive writes it (write_prbs_bench at the corner's eye
    rate, no reference chain), with `rate` and `write` (driver, edge_s) in place of the drive's own;
    its folder name kept. Returns the deck."""
    d = next(x for x in a_drive.drives(SPEC) if x.name == name)
    kw = dict(driver=d.cells, edge_s=d.edge_s)
    kw.update(write)
    benches.write_prbs_bench(duts[SPEC.extraction.signoff_form], SPEC, SPEC.corner(corner),
                             SPEC.targets.eye_rate_Gbps[corner] if rate is None else rate, tmp_path / name,
                             ref_chain=False, **kw)
    return tmp_path / name / DECK


def _drive_problems(deck: Path, duts, corner: str, name: str) -> list[str]:
    return check_deck(deck, SPEC, SPEC.corner(corner), duts[SPEC.extraction.signoff_form],
                      drive_expectations(SPEC, corner)[name])


@pytest.mark.parametrize("corner", CORNERS)
def test_every_drive_deck_is_what_its_drive_says(cell_tree, corner):
    sim_dir, duts = cell_tree
    for name, expect in drive_expectations(SPEC, corner).items():
        assert _drive_problems(sim_dir / "drive" / corner / name / DECK, duts, corner, name) == [], name


@pytest.mark.parametrize("written_ps", [15.0, 25.0, 20.0 - 0.001, 20.0 + 0.001])
def test_a_ramp_drive_off_by_a_step_either_way_fails(cell_tree, tmp_path, written_ps):
    """ramp_20ps's deck with the neighbouring ramps of the list, and 1 fs either side of 20 ps (20-80 %)."""
    _, duts = cell_tree
    deck = _drive_deck(tmp_path, duts, "typical", "ramp_20ps", edge_s=written_ps * 1e-12 / 0.6)
    assert any("VSRC: edges of" in p for p in _drive_problems(deck, duts, "typical", "ramp_20ps"))
    exact = _drive_deck(tmp_path / "exact", duts, "typical", "ramp_20ps")
    assert _drive_problems(exact, duts, "typical", "ramp_20ps") == []


@pytest.mark.parametrize("cells", [("sg13g2_inv_16", "sg13g2_inv_4"), ("sg13g2_inv_16", "sg13g2_inv_16"),
                                   ("sg13g2_inv_8", "sg13g2_inv_16"), ("sg13g2_inv_16",), ("sg13g2_inv_8",),
                                   ("sg13g2_inv_16", "sg13g2_inv_16", "sg13g2_inv_16", "sg13g2_inv_8"), ()])
def test_a_driver_chain_changed_or_dropped_fails(cell_tree, tmp_path, cells):
    """chain_inv_16_inv_8 written with another kit cell, the order reversed, a cell dropped (A then
    inverted), a pair added, or no chain at all."""
    _, duts = cell_tree
    deck = _drive_deck(tmp_path, duts, "slow", "chain_inv_16_inv_8", driver=cells, edge_s=None)
    problems = _drive_problems(deck, duts, "slow", "chain_inv_16_inv_8")
    assert any("kit cells" in p for p in problems), problems
    if len(cells) % 2:
        assert any("invert A" in p for p in problems), problems


def test_a_buffer_drive_changed_fails(cell_tree, tmp_path):
    _, duts = cell_tree
    deck = _drive_deck(tmp_path, duts, "fast", "chain_buf_4", driver=("sg13g2_buf_2",), edge_s=None)
    assert any("kit cells" in p for p in _drive_problems(deck, duts, "fast", "chain_buf_4"))


def test_a_drive_at_another_rate_fails(cell_tree, tmp_path):
    _, duts = cell_tree
    deck = _drive_deck(tmp_path, duts, "slow", "chain_buf_8", rate=SPEC.prbs.rate_Gbps, edge_s=None)
    assert SPEC.targets.eye_rate_Gbps["slow"] != SPEC.prbs.rate_Gbps
    assert any("UI" in p for p in _drive_problems(deck, duts, "slow", "chain_buf_8"))


@pytest.mark.parametrize("delta", [+STEP_V, -STEP_V])
def test_a_driver_chain_supply_one_step_off_fails(cell_tree, tmp_path, delta):
    _, duts = cell_tree
    vdd = SPEC.corner("typical").vdd_V
    deck = _drive_deck(tmp_path, duts, "typical", "chain_inv_16_inv_2", edge_s=None)
    plant(deck, f"VSTIM vstim 0 {_v(vdd)}", f"VSTIM vstim 0 {_v(vdd + delta)}")
    assert any("driver chain" in p and "VDD" in p for p in _drive_problems(deck, duts, "typical", "chain_inv_16_inv_2"))


def test_the_cell_gate_finds_one_drive_wrong_at_one_corner(cell_tree, tmp_path):
    """cell_deck_problems, characterise_cell's deck gate, on the whole tree with ramp_30ps at fast
    written as the 35 ps ramp: problems there and nowhere else."""
    sim_dir, duts = cell_tree
    copy = tmp_path / "sim"
    shutil.copytree(sim_dir, copy)
    fast = copy / "drive" / "fast"
    a_drive.write_drive_bench(Dut.from_netlist(copy / f"{TX_CELL}_{SPEC.extraction.signoff_form}_bench.spice", TX_CELL),
                              SPEC, "fast", a_drive.ramp(35.0), fast / "ramp_30ps")
    (fast / "chain_buf_2" / DECK).unlink()
    problems = cell_deck_problems(copy, SPEC, TX_CELL)
    assert only_at(problems, "drive fast "), problems
    assert any(p.startswith("drive fast ramp_30ps: VSRC: edges of") for p in problems), problems
    assert any(p.startswith("drive fast chain_buf_2: no deck") for p in problems), problems


def _cmos_deck(cell_tree, form: str, corner: str, run: str) -> tuple[Path, Dut, TxExpect]:
    sim_dir, duts = cell_tree
    root = sim_dir / form / corner
    want, _ = corner_expectations(SPEC, sorted(p.name for p in root.iterdir()))
    return root / run / DECK, duts[form], want[run]


def _copy_run(deck: Path, tmp_path: Path) -> Path:
    shutil.copytree(deck.parent, tmp_path / deck.parent.name)
    return tmp_path / deck.parent.name / DECK


# (run, old, new): each a single planted fault in one deck of the typical corner
CMOS_FAULTS = {
    "a bit of the PRBS flipped": ("prbs_10Gbps", None, None),
    "an extra cap on A": ("prbs_10Gbps", "\n.tran ", "\nCEXTRA a 0 1e-15\n.tran "),
    "a load on the chain's inner net": ("power", "\n.tran ", "\nCEXTRA drv1 0 1e-15\n.tran "),
    "the reference chain's last load missing": ("prbs_10Gbps", "\nXREF4L0 ", "\n* XREF4L0 "),
    "a reference load added": ("prbs_10Gbps", "\n.tran ", "\nXREF2L9 ref2l9 ref2 vstim 0 sg13g2_inv_1\n.tran "),
    "a reference chain where none is": ("power", "\n.tran ", "\nXREF1 ref1 src vstim 0 sg13g2_inv_1\n.tran "),
    "the bias diode's m": ("edge", " m=1", " m=2"),
    "the VBN decap missing": ("dc", "CVBN vbn 0 1e-11", "* CVBN"),
    "the DC bench's sweep to 1 V": ("dc", ".dc VA 0 1.2 1.2", ".dc VA 0 1 1"),
    "the series resistor one ohm off": ("incap_rc", " 1000\n", " 1001\n"),
    "a reference load missing": ("incap", "XCAPREFL3 ", "* XCAPREFL3 "),
    "the finer step of the cap bench": ("incap", ".tran 1e-13 ", ".tran 1e-12 "),
    "the VSS source off 0": ("history", "VSSDUT vss 0 0", "VSSDUT vss 0 0.01"),
    "a pulse of another rate": ("pulse", None, None),
    "a termination on the chains' supply": ("edge", "RTERMP rxp vterm 50", "RTERMP rxp vstim 50"),
    "the driver chain on the cell's supply": ("prbs_10Gbps", "XDRV2 a drv1 vstim 0", "XDRV2 a drv1 vdd 0"),
    "the edge bench's steps too close": ("edge", None, None),
}


@pytest.mark.parametrize("what", sorted(CMOS_FAULTS))
def test_a_planted_fault_in_a_cmos_deck_fails(cell_tree, tmp_path, what):
    run, old, new = CMOS_FAULTS[what]
    source, dut, expect = _cmos_deck(cell_tree, "per_finger", "typical", run)
    assert check_deck(source, SPEC, SPEC.corner("typical"), dut, expect) == []
    deck = _copy_run(source, tmp_path)
    c = SPEC.corner("typical")
    if what == "a bit of the PRBS flipped":
        text = deck.read_text()
        head, pwl = text.split("VSRC src 0 PWL(", 1)
        values, tail = pwl.split(")", 1)
        v = values.split()
        i = 2 * 150 + 1           # a level in the middle of the sequence, with its neighbour's time
        v[i] = "0" if v[i] != "0" else _v(c.vdd_V)
        deck.write_text(head + "VSRC src 0 PWL(" + " ".join(v) + ")" + tail)
    elif what == "a pulse of another rate":
        benches.write_pulse_bench(dut, SPEC, c, deck.parent, [r for r in SPEC.max_rate.rates_Gbps if r != 8.0] + [9.0])
    elif what == "the edge bench's steps too close":     # the falling step 2 ns after the rising one
        vdd, edge = _v(c.vdd_V), _v(SPEC.prbs.edge_ps * 1e-12)
        lines = [f"VSRC src 0 PWL(0 0 5e-10 0 {_v(5e-10 + float(edge))} {vdd} 2.5e-09 {vdd} {_v(2.5e-9 + float(edge))} 0)"
                 if ln.startswith("VSRC ") else ln for ln in deck.read_text().splitlines()]
        deck.write_text("\n".join(lines) + "\n")
    else:
        plant(deck, old, new)
    assert check_deck(deck, SPEC, c, dut, expect), what


@pytest.mark.parametrize("what", ["taps", "ref_stages", "ref_fanout", "cap_ref_cell"])
def test_a_deck_written_from_another_bench_spec_fails(cell_tree, tmp_path, what):
    """The main PRBS run (or the cap bench) written from a spec with another PRBS polynomial (x^7 + x^3 + 1,
    also maximal) or another reference chain or cap reference, read against the true spec."""
    source, dut, expect = _cmos_deck(cell_tree, "per_finger", "typical", "incap" if what == "cap_ref_cell" else "prbs_10Gbps")
    changes = {"taps": ("prbs", dict(taps=(7, 3))), "ref_stages": ("bench", dict(ref_stages=SPEC.bench.ref_stages - 1)),
               "ref_fanout": ("bench", dict(ref_fanout=SPEC.bench.ref_fanout + 1)),
               "cap_ref_cell": ("bench", dict(cap_ref_cell="sg13g2_inv_2"))}[what]
    other = spec_with(SPEC, changes[0], **changes[1])
    c = SPEC.corner("typical")
    if what == "cap_ref_cell":
        benches.write_input_cap_bench(dut, other, c, tmp_path / "run")
    else:
        benches.write_prbs_bench(dut, other, c, SPEC.prbs.rate_Gbps, tmp_path / "run")
    assert check_deck(tmp_path / "run" / DECK, SPEC, c, dut, expect), what


def test_the_cell_gate_finds_a_missing_or_unread_deck(cell_tree, tmp_path):
    sim_dir, _ = cell_tree
    copy = tmp_path / "sim"
    shutil.copytree(sim_dir, copy)
    shutil.rmtree(copy / "multi_finger" / "slow" / "pulse")
    shutil.copytree(copy / "per_finger" / "fast" / "power", copy / "per_finger" / "fast" / "bisect_11p3Gbps")   # off grid
    shutil.copytree(copy / "per_finger" / "fast" / "power", copy / "stray")
    problems = cell_deck_problems(copy, SPEC, TX_CELL)
    assert sorted(problems) == sorted(["multi_finger slow: no run folder pulse",
                                       f"per_finger/fast/bisect_11p3Gbps/{DECK}: a deck no check reads back",
                                       f"stray/{DECK}: a deck no check reads back"])


# ---- the receiver's decks -------------------------------------------------------------------------------

def _rx_copy(rx_tree, tmp_path, form: str = "per_finger") -> tuple[Path, dict]:
    """One form's run folders of the receiver's tree (and its netlist), copied to plant a fault in: the
    gate reads every corner of that form (the other form's gate is the same code)."""
    sim_dir, netlists = rx_tree
    copy = tmp_path / "sim"
    shutil.copytree(sim_dir / form, copy / form)
    shutil.copy(netlists[form], copy / netlists[form].name)
    return copy, {form: copy / netlists[form].name}


@pytest.mark.parametrize("delta", [+STEP_V, -STEP_V])
def test_the_rx_gate_finds_a_supply_one_step_off_at_one_corner(rx_tree, tmp_path, delta):
    copy, netlists = _rx_copy(rx_tree, tmp_path)
    vdd = SPEC.corner("fast").vdd_V
    plant(copy / "per_finger" / "fast" / "prbs_16Gbps_300mVppd" / DECK,
          f"VDUT_FO1 vdd_fo1 0 {_v(vdd)}", f"VDUT_FO1 vdd_fo1 0 {_v(vdd + delta)}")
    problems = rx_deck_problems(copy, SPEC, RX_CELL, netlists, True)
    assert only_at(problems, "per_finger fast prbs_16Gbps_300mVppd: XDUT_FO1.VDD: VDUT_FO1"), problems


@pytest.mark.parametrize("what", ["VVP1 over", "VVP1 under", "swing", "a load on Y", "VSS off 0"])
def test_the_rx_gate_finds_a_wrong_em_bench_at_one_corner(rx_tree, tmp_path, what):
    copy, netlists = _rx_copy(rx_tree, tmp_path, "multi_finger")
    c = SPEC.corner("slow")
    deck = copy / "multi_finger" / "slow" / "em_currents" / DECK
    if what.startswith("VVP1"):
        delta = STEP_V if what.endswith("over") else -STEP_V
        plant(deck, f"VVP1 vp1 0 {_v(c.vdd_V)}", f"VVP1 vp1 0 {_v(c.vdd_V + delta)}")
    elif what == "swing":
        s = SPEC.rx.swing_mVppd["slow"] * 1e-3
        plant(deck, f"VINP_OFS sinpofs 0 {_v(c.vdd_V - s)}", f"VINP_OFS sinpofs 0 {_v(c.vdd_V - s - 0.005)}")
    elif what == "a load on Y":
        insert_before_analysis(deck, "XLOADX ylx y vterm 0 sg13g2_inv_1")
    else:
        plant(deck, "VSSDUT vss 0 0", "VSSDUT vss 0 0.01")
    problems = rx_deck_problems(copy, SPEC, RX_CELL, netlists, True)
    assert only_at(problems, "multi_finger slow em_currents: "), problems


def test_the_rx_gate_finds_missing_unread_and_off_grid_decks(rx_tree, tmp_path):
    copy, netlists = _rx_copy(rx_tree, tmp_path)
    (copy / "per_finger" / "typical" / "pattern_20Gbps_300mVppd" / DECK).unlink()
    shutil.rmtree(copy / "per_finger" / "fast" / "history")
    root = copy / "per_finger" / "slow"
    shutil.copytree(root / "bisect_8Gbps_175mVppd", root / "bisect_8Gbps_177mVppd")        # off the swing grid
    shutil.copytree(root / "bisect_8Gbps_175mVppd", root / "bracket_pattern_8Gbps_175mVppd")  # not in this mode
    problems = rx_deck_problems(copy, SPEC, RX_CELL, netlists, True)
    assert any(p.startswith("per_finger typical pattern_20Gbps_300mVppd: no deck") for p in problems), problems
    assert "per_finger fast: no run folder history" in problems
    assert {f"per_finger/slow/{n}/{DECK}: a deck no check reads back"
            for n in ("bisect_8Gbps_177mVppd", "bracket_pattern_8Gbps_175mVppd")} <= set(problems)


def test_a_probe_written_at_another_point_than_its_folder_says_fails(rx_tree, tmp_path):
    copy, netlists = _rx_copy(rx_tree, tmp_path)
    dut = Dut.from_netlist(netlists["per_finger"], RX_CELL)
    root = copy / "per_finger" / "typical"
    rx.write_rx_prbs_bench(dut, SPEC, SPEC.corner("typical"), 10.0, 180.0, root / "bisect_10Gbps_175mVppd",
                           patterns=SPEC.rx.sweep_patterns)
    rx.write_rx_pattern_bench(dut, SPEC, SPEC.corner("typical"), 14.0, 150.0, root / "bisect_pattern_13p5Gbps_150mVppd")
    problems = rx_deck_problems(copy, SPEC, RX_CELL, netlists, True)
    assert any(p.startswith("per_finger typical bisect_10Gbps_175mVppd: XDUT_FO1.INP: source levels") for p in problems)
    assert any(p.startswith("per_finger typical bisect_pattern_13p5Gbps_150mVppd: XDUT_FO1.INP: edges") for p in problems)
    assert all(p.startswith("per_finger typical bisect_") for p in problems), problems


def test_the_bracket_mode_names_its_runs():
    """characterise_rx_cell's "bracket" mode (the tests' fresh run): the sign-off form's corner plans
    have the history bench, the worst patterns at the corner's own point only, and bracket runs on the
    grid inside the listed values (ends included); no worst-pattern search probes."""
    names = ["bracket_pattern_10Gbps_25mVppd", "bracket_pattern_20Gbps_150mVppd", "bracket_pattern_10Gbps_172mVppd",
             "bisect_pattern_13p5Gbps_150mVppd", "bisect_10p5Gbps_150mVppd"]
    want, required = rx_corner_expectations(SPEC, "typical", names, BRACKET)
    assert "history" in required and "pattern_10Gbps_150mVppd" in required
    assert not [n for n in required if n.startswith("pattern_") and n != "pattern_10Gbps_150mVppd"]
    assert {"bracket_pattern_10Gbps_25mVppd", "bracket_pattern_20Gbps_150mVppd", "bisect_10p5Gbps_150mVppd"} <= set(want)
    assert "bracket_pattern_10Gbps_172mVppd" not in want and "bisect_pattern_13p5Gbps_150mVppd" not in want
    assert want["bracket_pattern_10Gbps_25mVppd"]["kind"] == "pattern"
    off, required_off = rx_corner_expectations(SPEC, "typical", names, False)
    assert "history" not in required_off and not [n for n in off if "pattern" in n]


@pytest.mark.parametrize("what", ["taps", "a reference load missing", "ref stages", "load cell", "an unknown element"])
def test_a_planted_fault_in_an_rx_deck_fails(rx_tree, tmp_path, what):
    sim_dir, netlists = rx_tree
    dut = Dut.from_netlist(netlists["per_finger"], RX_CELL)
    c = SPEC.corner("typical")
    r, s, fos = SPEC.rx.rate_Gbps["typical"], SPEC.rx.swing_mVppd["typical"], tuple(SPEC.rx.fanouts)
    want = rx_corner_expectations(SPEC, "typical", [], True)[0]["prbs"]
    args = dict(kind=want["kind"], patterns=want["patterns"], ref=want["ref"])
    assert check_rx_deck(sim_dir / "per_finger" / "typical" / "prbs" / DECK, SPEC, c, dut, r, s, fos, **args) == []
    other = {"taps": spec_with(SPEC, "prbs", taps=(7, 3)), "a reference load missing": SPEC,
             "ref stages": spec_with(SPEC, "bench", ref_stages=SPEC.bench.ref_stages + 1),
             "load cell": spec_with(SPEC, "rx", load_cell="sg13g2_inv_2"), "an unknown element": SPEC}[what]
    rx.write_rx_prbs_bench(dut, other, c, r, s, tmp_path / "prbs", fos, ref=True)
    if what == "an unknown element":
        insert_before_analysis(tmp_path / "prbs" / DECK, "CY y_fo1 0 1e-15")
    if what == "a reference load missing":
        plant(tmp_path / "prbs" / DECK, "\nXREFFO4_2L1 ", "\n* XREFFO4_2L1 ")
    assert check_rx_deck(tmp_path / "prbs" / DECK, SPEC, c, dut, r, s, fos, **args), what


# ---- the Liberty step's decks ---------------------------------------------------------------------------

LIB_CELLS = {"CML2CMOS_X1": "cml_in", "CMOS2CML_X1": "cmos_in"}


def write_lib_tree(out_dir: Path, cell: str) -> tuple[Path, dict]:
    """The Liberty step's decks as build_liberty writes them under out_dir (the schematic for the
    sign-off netlist; the independent benches planned on the committed .lib files)."""
    from exitswing.liberty import lib_path, read_liberty
    from exitswing.sim import lib_char, lib_independent
    kind = LIB_CELLS[cell]
    netlist = CELLS_DIR / cell / f"{cell}.spice"
    dut = Dut.from_netlist(netlist, cell)
    libs = {}
    for corner in CORNERS:
        c = SPEC.corner(corner)
        lib_char.plan_corner(dut, kind, SPEC, c, out_dir / "char" / corner)
        libs[corner] = read_liberty(lib_path(CELLS_DIR, cell, corner))
        lib_independent.plan(dut, kind, SPEC, c, libs[corner], out_dir / "independent" / corner)
    return netlist, libs


@pytest.fixture(scope="module")
def lib_trees(tmp_path_factory):
    return {cell: (root := tmp_path_factory.mktemp(cell), *write_lib_tree(root, cell)) for cell in LIB_CELLS}


@pytest.mark.parametrize("cell", sorted(LIB_CELLS))
def test_every_liberty_deck_at_every_corner_is_clean(lib_trees, cell):
    from exitswing.sim.lib_deckcheck import lib_deck_problems
    root, netlist, libs = lib_trees[cell]
    assert lib_deck_problems(root, SPEC, cell, LIB_CELLS[cell], netlist, libs) == []


def _lib_faults(cell: str, corner: str) -> dict:
    c = SPEC.corner(corner)
    vdd, leg = c.vdd_V, SPEC.rx.swing_mVppd[corner] * 1e-3 / 2
    lib = SPEC.liberty
    if cell == "CML2CMOS_X1":
        t2 = lib.cml_input_transition_ps[2] * 1e-12 / 0.8
        return {
            "VDD over": ("char/t2_l1", f"VDUT vdd 0 {_v(vdd)}", f"VDUT vdd 0 {_v(vdd + STEP_V)}"),
            "VDD under": ("independent/check", f"VDUT vdd 0 {_v(vdd)}", f"VDUT vdd 0 {_v(vdd - STEP_V)}"),
            "the load of the next index": ("char/t2_l1", f"CLOAD y 0 {_v(lib.cmos_output_load_fF[1] * 1e-15)}",
                                           f"CLOAD y 0 {_v(lib.cmos_output_load_fF[2] * 1e-15)}"),
            "a leg's swing": ("char/t0_l0", f" {_v(vdd - leg)} ", f" {_v(vdd - leg - 0.001)} "),
            "the ramp of the next index": ("independent/check", f" {_v(t2)} {_v(t2)} ",
                                           f" {_v(lib.cml_input_transition_ps[3] * 1e-12 / 0.8)} {_v(t2)} "),
            "the static level": ("independent/static_high", f"VINN inn 0 {_v(vdd - leg)}", f"VINN inn 0 {_v(vdd)}"),
            "the cap bench's resistor": ("independent/cap", "RSINP sinp inp 1000", "RSINP sinp inp 999"),
            "the limit's load": ("independent/limit", "CLOAD y 0 ", "CLOAD y 0 1.01*"),
            "an alter in the control block": ("independent/resim", ".control\n", ".control\nalter vdut dc=1.2\n"),
        }
    t0 = lib.cmos_input_transition_ps[0] * 1e-12 / 0.6
    return {
        "VDD over": ("char/t0", f"VDUT vdd 0 {_v(vdd)}", f"VDUT vdd 0 {_v(vdd + STEP_V)}"),
        "the terminations under": ("independent/check", f"VTERM vterm 0 {_v(vdd)}", f"VTERM vterm 0 {_v(vdd - STEP_V)}"),
        "A's ramp": ("char/t0", f" {_v(1e-9 + t0)} ", f" {_v(1e-9 + t0 * 1.001)} "),
        "the static level": ("independent/static_low", "VA a 0 0", "VA a 0 0.01"),
        "the bias current": ("independent/cap", "IREF vbias vbn 0.000225", "IREF vbias vbn 0.000226"),
    }


@pytest.mark.parametrize("cell,what", [(c, w) for c in sorted(LIB_CELLS) for w in sorted(_lib_faults(c, "slow"))])
def test_a_planted_liberty_deck_fault_at_one_corner_fails(lib_trees, tmp_path, cell, what):
    from exitswing.sim.lib_deckcheck import lib_deck_problems
    root, netlist, libs = lib_trees[cell]
    copy = tmp_path / "liberty"
    shutil.copytree(root, copy)
    run, old, new = _lib_faults(cell, "slow")[what]
    kind, name = run.split("/")
    if new.endswith("1.01*"):            # the limit's load 1 % off the file's max_capacitance
        text = (copy / kind / "slow" / name / DECK).read_text()
        line = next(ln for ln in text.splitlines() if ln.startswith(old))
        new = f"{old}{_v(float(line.split()[-1]) * 1.01)}"
        old = line
    plant(copy / kind / "slow" / name / DECK, old, new)
    problems = lib_deck_problems(copy, SPEC, cell, LIB_CELLS[cell], netlist, libs)
    assert only_at(problems, f"liberty {kind} slow {name}: "), problems


def test_a_missing_or_unread_liberty_deck_fails(lib_trees, tmp_path):
    from exitswing.sim.lib_deckcheck import lib_deck_problems
    root, netlist, libs = lib_trees["CML2CMOS_X1"]
    copy = tmp_path / "liberty"
    shutil.copytree(root, copy)
    shutil.rmtree(copy / "char" / "fast" / "t4_l5")
    shutil.copytree(copy / "char" / "fast" / "t4_l4", copy / "char" / "fast" / "t5_l0")
    problems = lib_deck_problems(copy, SPEC, "CML2CMOS_X1", "cml_in", netlist, libs)
    assert any(p.startswith("liberty char fast t4_l5: no deck") for p in problems), problems
    assert f"liberty char/fast/t5_l0/{DECK}: a deck no check reads back" in problems


# ---- the parser: a check that cannot read fails ---------------------------------------------------------

@pytest.mark.parametrize("what", ["missing", "empty", "no .end", "no .endc", "a name twice", "a bad number",
                                  "an included file missing", "an included file from elsewhere"])
def test_a_deck_that_cannot_be_read_fails(cell_tree, tmp_path, what):
    source, dut, expect = _cmos_deck(cell_tree, "multi_finger", "fast", "eye_5Gbps")
    deck = _copy_run(source, tmp_path)
    c = SPEC.corner("fast")
    text = deck.read_text()
    if what == "missing":
        deck.unlink()
    elif what == "empty":
        deck.write_text("")
    elif what == "no .end":
        deck.write_text(text.replace("\n.end\n", "\n"))
    elif what == "no .endc":
        deck.write_text(text.replace(".endc\n", ""))
    elif what == "a name twice":
        deck.write_text(text.replace("\n.tran ", f"\nVDUT vdd 0 {_v(c.vdd_V)}\n.tran "))
    elif what == "a bad number":
        deck.write_text(text.replace("CVBN vbn 0 1e-11", "CVBN vbn 0 x1e-11"))
    elif what == "an included file missing":
        (deck.parent / benches.DUT_SUBCKT_FILE).unlink()
    else:
        deck.write_text(text.replace(".include dut.spice", f".include {tmp_path / 'dut.spice'}"))
    for expectation in (expect, TxExpect()):
        assert check_deck(deck, SPEC, c, dut, expectation), (what, expectation)
    if what in ("missing", "empty"):
        assert link_deck_problems(tmp_path / "nothing", SPEC, dut, dut)       # no runs at all
        assert check_rx_deck(deck, SPEC, c, dut, 5.0, 150.0, (1,))


# ---- the build's gates call the checks ------------------------------------------------------------------

@pytest.mark.parametrize("module,function,call", [
    ("exitswing.build", "characterise_cell", "cell_deck_problems"),
    ("exitswing.rx_build", "characterise_rx_cell", "rx_deck_problems"),
    ("exitswing.rx_build", "run_link", "link_deck_problems"),
])
def test_each_gate_adds_its_deck_problems(module, function, call):
    """Each gate function adds its deck check's problems to the problems it returns (the build fails on
    any): read from its source, `problems += <call>(...)`. The deck functions themselves are run above."""
    fn = getattr(__import__(module, fromlist=[function]), function)
    tree = ast.parse(textwrap.dedent(inspect.getsource(fn)))
    adds = [n for n in ast.walk(tree) if isinstance(n, ast.AugAssign) and isinstance(n.target, ast.Name)
            and n.target.id == "problems" and isinstance(n.value, ast.Call)]
    names = [n.value.func.attr if isinstance(n.value.func, ast.Attribute) else n.value.func.id for n in adds
             if isinstance(n.value.func, (ast.Attribute, ast.Name))]
    assert call in names, (function, names)
    returned = [n for n in ast.walk(tree) if isinstance(n, ast.Return) and isinstance(n.value, ast.Dict)
                and any(isinstance(k, ast.Constant) and k.value == "problems" for k in n.value.keys)]
    assert returned, f"{function} does not return its problems"


# ---- the handed-over case: applied to a copy, it must fail ----------------------------------------------

def _case_files() -> dict[str, bytes]:
    """The case's files as committed in tests/fixtures; each equal to the shared one where that exists."""
    files = {p.name: p.read_bytes() for p in sorted(FIXTURE_CASE.iterdir()) if p.name != "ORIGIN.md"}
    assert set(files) == {"README.md", PATCH, "link_report_as_patched.patch"}
    if SHARED_CASE.is_dir():
        shared = {p.name: p.read_bytes() for p in sorted(SHARED_CASE.iterdir())}
        assert shared == files, "tests/fixtures copy differs from ../shared/cases"
    return files


WRITE_LINK_DECKS = """
import json, sys
from pathlib import Path
import exitswing
from exitswing.sim import link
from exitswing.sim.spec import load_spec
copy, tx_netlist, rx_netlist, out = (Path(a) for a in sys.argv[1:5])
assert Path(exitswing.__file__).resolve().is_relative_to(copy.resolve()), exitswing.__file__
spec = load_spec()
tx, rx_dut = link.link_duts(tx_netlist, rx_netlist, out)
decks = {c: str(link.write_link_bench(tx, rx_dut, spec, c, spec.rx.rate_Gbps[c], out / c / "link").run_dir)
         for c in spec.corners}
print(json.dumps({"exitswing": exitswing.__file__, "decks": decks}))
"""


def test_the_link_supply_case_applied_to_a_copy_fails(tmp_path):
    import json
    text = _case_files()[PATCH].decode()
    assert text.startswith("DELIBERATE TEST BUG")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "exitswing", copy / "exitswing", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "spec.toml", copy / "spec.toml")
    assert damage.apply_patch(text, copy) == ["exitswing/sim/link.py"]
    assert "VRXDUT vddrx 0 1.2" in (copy / "exitswing" / "sim" / "link.py").read_text()
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(copy), os.environ.get("PYTHONPATH", "")]).rstrip(os.pathsep)}
    out = tmp_path / "decks"
    proc = subprocess.run([sys.executable, "-c", WRITE_LINK_DECKS, str(copy), str(TX_SCHEMATIC), str(RX_SCHEMATIC),
                           str(out)], env=env, capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert proc.returncode == 0, proc.stderr
    written = json.loads(proc.stdout)
    assert Path(written["exitswing"]).resolve().is_relative_to(copy.resolve())
    tx = Dut.from_netlist(out / f"{TX_CELL}_bench.spice", TX_CELL)
    rx_dut = Dut.from_netlist(RX_SCHEMATIC, RX_CELL)
    for corner in CORNERS:
        problems = check_link_deck(Path(written["decks"][corner]) / DECK, SPEC, SPEC.corner(corner), tx, rx_dut,
                                   SPEC.rx.rate_Gbps[corner], SPEC.prbs.patterns)
        if corner == "typical":           # 1.2 V is typical's VDD
            assert problems == [], problems
        else:
            assert problems and all("the receiver's supply" in p for p in problems), (corner, problems)
    # the same decks through the gate's function, laid out as run_link's
    runs = tmp_path / "runs"
    for corner in CORNERS:
        shutil.copytree(written["decks"][corner], runs / corner / "link")
    gate = [p for p in link_deck_problems(runs, SPEC, tx, rx_dut) if "no run folder" not in p]
    assert {p.split(":")[0] for p in gate} == {"link slow link", "link fast link"}, gate
