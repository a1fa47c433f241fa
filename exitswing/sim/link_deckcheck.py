"""Read a written link deck (exitswing/sim/link.py) back and compare what it would simulate with
spec.toml: the deck text is parsed on its own (deckcheck.Deck), the writers are not asked.

check_link_deck: the CMOS-to-CML part as deckcheck.check_deck reads a PRBS deck (corner .lib
sections and .temp, the .spiceinit, the DUT and its supplies at the corner's VDD, the link, the bias
mirror, the [bench] driver_cells chain from the ideal source, its levels, [prbs] edge_ps edges, bit
times on whole UIs of the run's rate and the spec's PRBS over enough periods); then the receiver: one
instance of its subcircuit (its ports from the file the deck includes, that file the receiver's
netlist), VDD on a DC source of its own at the corner's VDD, VSS and the substrate on ground, INP on
the far end of OUTP's line and INN on OUTN's, Y into exactly one [rx] load_cell's A (nothing else
on Y), that load's VDD at the corner's VDD, its VSS on ground and its output touching nothing else.
Every element must be explained by these roles: one left over is a problem, whatever its value (a
DC source at VDD holding only a net of its own is an idle supply).

link_deck_problems is the gate of exitswing/rx_build.py run_link: every deck under its run folder
read back (each corner's main run at the corner's [rx] rate_Gbps, every [max_rate] rate, and the
bisection's probes); a planned deck missing, or a deck no check reads, is a problem.
"""
from __future__ import annotations

from pathlib import Path

from exitswing.sim.deckcheck import (DECK, SUBSTRATE_PORTS, Deck, TxExpect, dangling, one_instance,
                                     ground_problems, kit_cell_problems, kit_nets, on_grid, rate_from_tag,
                                     supply_problems, tx_problems)
from exitswing.sim.link_independent import max_rate_probes
from exitswing.sim.netlist import Dut, NetlistError
from exitswing.sim.spec import Corner, Spec


def receiver_problems(deck: Deck, spec: Spec, corner: Corner, rx_dut: Dut, far: dict[str, str]) -> list[str]:
    """The receiver on the link's far ends and its FO1 load (module text); `far`: OUTP/OUTN -> the
    net at the far end of that leg's line, as the TX part found it."""
    vdd = corner.vdd_V
    problems, inst, nets = one_instance(deck, rx_dut, "the link has one receiver")
    if inst is None:
        return problems
    name = inst.name
    missing = [p for p in ("INP", "INN", "Y", "VDD", "VSS") if p not in nets]
    if missing:
        return problems + [f"{name}: no ports {missing}"]
    problems += supply_problems(deck, nets["VDD"], vdd, f"the receiver's supply ({name}.VDD)")
    shared = [e.name for e in deck.on(nets["VDD"]) if e is not inst and e.kind != "V"]
    if shared:
        problems.append(f"the receiver's supply {nets['VDD']} also feeds {shared}: it has a source of its own")
    problems += ground_problems(deck, nets["VSS"], f"{name}.VSS", False)
    for p, net in nets.items():
        if p.lower() in SUBSTRATE_PORTS and net != "0":
            problems.append(f"{name}.{p}: substrate on {net}, not ground")
    for port, leg in (("INP", "OUTP"), ("INN", "OUTN")):
        if far.get(leg) is None or nets[port] != far[leg]:
            problems.append(f"{name}.{port} on {nets[port]}, spec the far end of {leg}'s line ({far.get(leg)})")
    # Y into exactly one [rx] load_cell's A
    y = nets["Y"]
    on_y = [e for e in deck.on(y) if e is not inst]
    loads = [e for e in on_y if e.kind == "X" and (kit_nets(e) or {}).get("A") == y]
    if len(on_y) != 1 or len(loads) != 1 or loads[0].model != spec.rx.load_cell.lower():
        problems.append(f"{name}.Y on {y}: {[f'{e.name} ({e.model})' for e in on_y]}, spec one {spec.rx.load_cell} input")
    for e in loads:
        problems += kit_cell_problems(deck, e, vdd, "the receiver's load")
        out = (kit_nets(e) or {}).get("Y")
        if out is None or not dangling(deck, out, e):
            problems.append(f"the receiver's load {e.name}: its output {out} touches more than the load")
    return problems


def check_link_deck(deck: Path, spec: Spec, corner: Corner, tx: Dut, rx_dut: Dut, rate_Gbps: float,
                    patterns: int | None = None) -> list[str]:
    """Mismatches between a link deck and spec/corner at `rate_Gbps` (PRBS periods measured:
    `patterns`, None for any); [] if none. A deck that cannot be read is a problem."""
    d = Deck(deck)
    if not d.path.is_file():
        return d.problems
    try:
        problems, far = tx_problems(d, spec, corner, tx, TxExpect("prbs", rate_Gbps, patterns, ref_chain=False))
        problems += receiver_problems(d, spec, corner, rx_dut, far)
        problems += d.leftover_problems(corner.vdd_V)
    except Exception as err:        # a check that cannot run fails, never passes
        problems = [f"{deck}: the check could not run: {type(err).__name__}: {err}"]
    return d.problems + problems


def link_expectations(spec: Spec, corner: str, run_names: list[str]) -> tuple[dict[str, tuple[float, int]], list[str]]:
    """(rate, PRBS periods) each run folder of one corner of link.characterise_link must simulate, by
    folder name, and the folders that must be there: `link` at the corner's [rx] rate_Gbps ([prbs]
    patterns), `link_<rate>` at every [max_rate] rate and `bisect_<rate>` at a probe on the
    [rx] rate_resolution_Gbps grid under the top listed rate ([prbs] sweep_patterns)."""
    rates = spec.max_rate.rates_Gbps
    want = {"link": (spec.rx.rate_Gbps[corner], spec.prbs.patterns)}
    want.update({f"link_{r:g}Gbps".replace(".", "p"): (r, spec.prbs.sweep_patterns) for r in rates})
    required = list(want)
    for name in run_names:
        if name.startswith("bisect_"):
            r = rate_from_tag(name[len("bisect_"):])
            if r is not None and on_grid(r, spec.rx.rate_resolution_Gbps) and 0 < r < max(rates):
                want[name] = (r, spec.prbs.sweep_patterns)
    return want, required


def _read_back(deck: Path, read: set, where: str, spec: Spec, corner: str, tx: Dut, rx_dut: Dut, rate: float,
               patterns: int) -> list[str]:
    """check_link_deck on one deck, marked read; a check that cannot run is a problem."""
    read.add(deck.resolve())
    try:
        found = check_link_deck(deck, spec, spec.corner(corner), tx, rx_dut, rate, patterns)
    except (OSError, NetlistError) as err:
        found = [f"the check could not run: {err}"]
    return [f"{where}: {p}" for p in found]


def _unread(run_root: Path, read: set, what: str) -> list[str]:
    return [f"{what} {d.relative_to(run_root)}: a deck no check reads back"
            for d in sorted(run_root.rglob(DECK)) if d.resolve() not in read]


def link_deck_problems(run_root: Path, spec: Spec, tx: Dut, rx_dut: Dut) -> list[str]:
    """The gate of exitswing/rx_build.py run_link: every deck under run_root (<corner>/<run>/deck.cir)
    read back with check_link_deck. A planned run missing, a folder no expectation names, or any
    other deck under run_root is a problem."""
    run_root = Path(run_root)
    problems, read = [], set()
    for corner in spec.corners:
        root = run_root / corner
        names = sorted(p.name for p in root.iterdir() if p.is_dir()) if root.is_dir() else []
        want, required = link_expectations(spec, corner, names)
        problems += [f"link {corner}: no run folder {n}" for n in required if n not in names]
        for name in names:
            if name not in want:
                continue
            rate, patterns = want[name]
            problems += _read_back(root / name / DECK, read, f"link {corner} {name}", spec, corner, tx, rx_dut,
                                   rate, patterns)
    return problems + _unread(run_root, read, "link")


def link_independent_deck_problems(run_root: Path, spec: Spec, tx: Dut, rx_dut: Dut, figures: dict[str, dict]) -> list[str]:
    """The independent link bench's decks (exitswing/sim/link_independent.py, under run_root/<corner>/)
    read back with check_link_deck, one PRBS period each: `rate` at the corner's [rx] rate_Gbps;
    around the link's maximum error-free rate R of `figures`, `at_max` at R (when R > 0) and
    `past_max` one [rx] rate_resolution_Gbps over it (the lowest [max_rate] rate when R is 0; none
    past the top listed rate). A planned deck missing, or a deck no check reads, is a problem."""
    run_root = Path(run_root)
    problems, read = [], set()
    for corner in spec.corners:
        best = figures.get(corner, {}).get("max_error_free_rate_Gbps")
        want = {"rate": spec.rx.rate_Gbps[corner]}
        if not isinstance(best, (int, float)):
            problems.append(f"link independent {corner}: no maximum error-free rate to place its probes")
        else:
            want.update(max_rate_probes(best, spec))      # the rates the agreement gate judges
        for name, rate in want.items():
            problems += _read_back(run_root / corner / name / DECK, read, f"link independent {corner} {name}",
                                   spec, corner, tx, rx_dut, rate, 1)
    return problems + _unread(run_root, read, "link independent")
