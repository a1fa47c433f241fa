"""Read a written RX deck (exitswing/sim/rx.py, rx_em.py) back and compare what it would simulate
with spec.toml, as deckcheck.py does for the CMOS-to-CML decks (its parser, deckcheck.Deck: every
line read, every element explained by a role below or a problem).

Each DUT instance is found by its subcircuit name, its ports read from the file the deck includes
(that file the DUT's netlist in ngspice form), and its port nets followed by name: VDD to a DC
source of its own at the corner's VDD, VSS to ground, Y to the kit's [rx] load_cell inputs (the
fanout; each load's VDD at VDD, VSS on ground, output touching nothing else), INP and INN each to one
[link] c_rx_fF cap to ground (transient benches), one [link] rx_term_ohm resistor to a node held at VDD
and one [link] z0_ohm resistor to the leg's source. The two leg sources' levels (PWL points, or an E
source's offset plus gain times the .dc sweep's ends) must be VDD and VDD - swing and complementary
(INP + INN = 2 VDD - swing at every point); PWL changes take [rx] edge_ps, start on whole UIs of the
rate, and the shortest bit is one UI; a PRBS run's bits are the spec's PRBS over the periods it
measures. The ideal CMOS source of the reference chains switches at the same times between 0 and
VDD, and each chain is [bench] ref_stages of [bench] ref_cell at the fanout of one DUT copy. Corner
libraries, .temp, the options, the analysis and the .spiceinit: deckcheck.py's.

rx_deck_problems is the gate of exitswing/rx_build.py characterise_rx_cell: every deck it simulated
(the plans, the EM benches, every probe of the searches) read back.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from exitswing.sim.deckcheck import (DECK, SUBSTRATE_PORTS, Deck, _close, _same, analysis_problems,
                                     bit_times_problems, corner_problems, dangling, dut_file_problems, ground_problems,
                                     kit_cell_problems, kit_nets, level_problems, nrz_bits, on_grid, prbs_problems,
                                     ref_chains, spiceinit_problems, supply_problems)
from exitswing.sim.netlist import Dut, NetlistError
from exitswing.sim.rx_characterise import BRACKET, form_mode
from exitswing.sim.spec import Corner, Spec

# RX bench kinds (rx.py, rx_em.py): prbs (the PRBS runs), history (replayed edges), pattern (the
# worst patterns), dc (the DC polarity bench), em (rx_em's operating points on the split copy).
RX_KINDS = ("prbs", "history", "pattern", "dc", "em")


def _levels(deck: Deck, net: str) -> tuple[list[float], list[float], list] | None:
    """(times, levels, elements) of the open-circuit source driving `net`: a PWL V source to ground,
    or an E source (offset from a DC source, controlled by the one .dc sweep's node) over the sweep's ends."""
    sweeps = deck.sweeps()
    for e in deck.of_kind("V"):
        if e.nodes == (net, "0") and e.wave == "pwl":
            return [p[0] for p in e.points], [p[1] for p in e.points], [e]
    for e in deck.of_kind("E"):
        if e.nodes[0] == net and len(sweeps) == 1:
            offset = deck.dc_source(e.nodes[1])
            name, start, stop, _ = sweeps[0]
            swept = deck.elements.get(name)
            if offset is None or e.nodes[3] != "0" or swept is None or swept.nodes != (e.nodes[2], "0"):
                return None
            return [start, stop], [offset.value + e.value * start, offset.value + e.value * stop], [e, offset, swept]
    return None


def rx_instance_problems(deck: Deck, spec: Spec, corner: Corner, ports: list[str], inst, rate_Gbps: float | None,
                         swing_mVppd: float, kind: str | None, extra_supply_ports: tuple[str, ...]):
    """One DUT copy: supplies, the load on Y, the legs; returns (problems, fanout, (times, INP levels) or None)."""
    vdd, swing, link = corner.vdd_V, swing_mVppd * 1e-3, spec.link
    deck.explain(inst)
    nets = dict(zip(ports, inst.nodes))
    name = inst.name
    missing = [p for p in ("INP", "INN", "Y", "VDD", "VSS") if p not in nets]
    if missing:
        return [f"{name}: no ports {missing}"], None, None
    problems = []
    for port in ("VDD", *[p.upper() for p in extra_supply_ports]):
        net = nets.get(port)
        if net is None:
            problems.append(f"{name}: no port {port}")
            continue
        problems += supply_problems(deck, net, vdd, f"{name}.{port}")
        shared = [e.name for e in deck.on(net) if e is not inst and e.kind != "V"]
        if shared or list(nets.values()).count(net) != 1:
            problems.append(f"{name}.{port}: {net} also feeds {shared or 'another port'}, each supply has a source of its own")
    problems += ground_problems(deck, nets["VSS"], f"{name}.VSS", kind == "em")
    for p, net in nets.items():
        if p.lower() in SUBSTRATE_PORTS and net != "0":
            problems.append(f"{name}.{p}: substrate on {net}, not ground")
    known = {"INP", "INN", "Y", "VDD", "VSS", *(p.upper() for p in extra_supply_ports)}
    unknown = [p for p in nets if p not in known and p.lower() not in SUBSTRATE_PORTS]
    if unknown:
        problems.append(f"{name}: ports {unknown} no RX bench connects")
    # Y into the fanout's [rx] load_cell inputs, nothing else
    y = nets["Y"]
    on_y = [e for e in deck.on(y) if e is not inst]
    loads = [e for e in on_y if e.kind == "X" and e.model == spec.rx.load_cell.lower() and (kit_nets(e) or {}).get("A") == y]
    if len(loads) != len(on_y):
        problems.append(f"{name}.Y on {y} also drives {[e.name for e in on_y if e not in loads]}, "
                        f"spec {spec.rx.load_cell} inputs only")
    for e in loads:
        problems += kit_cell_problems(deck, e, vdd, f"{name}'s load")
        if not dangling(deck, (kit_nets(e) or {}).get("Y", "?"), e):
            problems.append(f"{name}'s load {e.name}: its output touches more than the load")
    legs = {}
    for port in ("INP", "INN"):
        pin = nets[port]
        caps = [e for e in deck.of_kind("C") if sorted(e.nodes) == sorted([pin, "0"])]
        deck.explain(*caps)
        want_caps = [link.c_rx_fF * 1e-15] if kind not in ("dc", "em") and rate_Gbps is not None else []
        if len(caps) != len(want_caps) or any(not _same(c.value, w) for c, w in zip(caps, want_caps)):
            problems.append(f"{name}.{port}: pin caps {[c.value for c in caps]}, spec {want_caps}")
        rs = [e for e in deck.of_kind("R") if pin in e.nodes]
        far = [(e, e.nodes[1] if e.nodes[0] == pin else e.nodes[0]) for e in rs]
        terms = [(e, deck.dc_source(node)) for e, node in far
                 if deck.dc_source(node) is not None and _same(deck.dc_source(node).value, vdd) and _levels(deck, node) is None]
        series = [(e, _levels(deck, node)) for e, node in far if _levels(deck, node) is not None]
        for e, src in terms:
            deck.explain(e, src)
        if len(rs) != 2 or len(terms) != 1 or not _same(terms[0][0].value, link.rx_term_ohm):
            problems.append(f"{name}.{port}: termination to VDD {[e.value for e, _ in terms]} of {[e.name for e in rs]}, "
                            f"spec {link.rx_term_ohm} ohm")
        if len(series) != 1 or not _same(series[0][0].value, link.z0_ohm):
            problems.append(f"{name}.{port}: source resistance {[e.value for e, _ in series]}, spec {link.z0_ohm} ohm")
            continue
        deck.explain(series[0][0], *series[0][1][2])
        legs[port] = series[0][1][:2]
    if nets["INP"] == nets["INN"]:
        problems.append(f"{name}: INP and INN on one net")
    fanout = len(loads)
    if len(legs) != 2:
        return problems, fanout, None
    (tp, vp), (tn, vn) = legs["INP"], legs["INN"]
    for port, values in (("INP", vp), ("INN", vn)):
        v = np.asarray(values, float)
        low = _close(v, vdd - swing)
        wrong = sorted({round(float(x), 9) for x in v[~(_close(v, vdd) | low)]})
        if wrong or not low.any():
            problems.append(f"{name}.{port}: source levels {wrong or sorted(set(values))}, spec {vdd} and "
                            f"{vdd - swing:.9g} ({swing_mVppd:g} mVppd)")
    if len(tp) != len(tn) or not _close(tp, tn).all() or not _close(np.add(vp, vn), 2 * vdd - swing).all():
        problems.append(f"{name}: INP and INN sources are not complementary")
    return problems, fanout, (tp, vp)


def check_rx_deck(deck: Path, spec: Spec, corner: Corner, dut: Dut, rate_Gbps: float | None, swing_mVppd: float,
                  fanouts: tuple[int, ...], *, kind: str | None = None, patterns: int | None = None,
                  ref: bool | None = None, extra_supply_ports: tuple[str, ...] = ()) -> list[str]:
    """Mismatches between an RX deck and spec/corner at (rate, swing) with one DUT copy per fanout;
    rate None for the DC benches. kind (RX_KINDS) and patterns (PRBS periods measured) ask more of
    the deck (the PRBS's bits, its length); ref: the reference chains there or not (None: either).
    extra_supply_ports: the supply ports of a bench-only split copy (the EM bench's). [] if none."""
    d = Deck(deck)
    if not d.path.is_file():
        return d.problems
    try:
        problems = _check(d, spec, corner, dut, rate_Gbps, swing_mVppd, fanouts, kind, patterns, ref, extra_supply_ports)
        problems += d.leftover_problems(corner.vdd_V)
    except Exception as err:        # a check that cannot run fails, never passes
        problems = [f"{deck}: the check could not run: {type(err).__name__}: {err}"]
    return d.problems + problems


def _check(d: Deck, spec: Spec, corner: Corner, dut: Dut, rate_Gbps, swing_mVppd, fanouts, kind, patterns, ref,
           extra_supply_ports) -> list[str]:
    vdd = corner.vdd_V
    problems = corner_problems(d, corner) + spiceinit_problems(d.path, spec)
    found, tstop = analysis_problems(d, spec, spec.sim.tstep_ps * 1e-12)
    problems += found
    port_problems, ports = dut_file_problems(d, dut, extra_supply_ports)
    problems += port_problems
    duts = d.instances(dut.subckt)
    if not duts:
        problems.append(f"no instance of {dut.subckt}")
    found_fanouts, timing = [], None
    edge, period = spec.rx.edge_ps * 1e-12, 2 ** spec.prbs.order - 1
    for inst in duts:
        if ports is None or len(inst.nodes) != len(ports):
            problems.append(f"{inst.name}: {len(inst.nodes)} nets for the ports {ports}")
            continue
        found, fanout, inp = rx_instance_problems(d, spec, corner, ports, inst, rate_Gbps, swing_mVppd, kind,
                                                  extra_supply_ports)
        problems += found
        if fanout is not None:
            found_fanouts.append(fanout)
        if inp is None or rate_Gbps is None:
            continue
        tp, vp = inp
        ui = 1e-9 / rate_Gbps
        problems += bit_times_problems(f"{inst.name}.INP", tp, vp, ui, edge)
        if kind == "prbs" and tstop is not None:
            problems += prbs_problems(f"{inst.name}.INP", nrz_bits(tp, vp, ui, edge, tstop), spec)
            if patterns is not None:
                need = spec.rx.settle_ui + patterns * period + spec.rx.max_latency_ns * 1e-9 / ui
                if tstop / ui < need:
                    problems.append(f"{inst.name}: {tstop / ui:.6g} UI simulated, {patterns} PRBS periods after "
                                    f"{spec.rx.settle_ui} UI and the latency search need {need:.6g}")
        timing = tp
    if sorted(found_fanouts) != sorted(fanouts):
        problems.append(f"DUT copies with fanouts {sorted(found_fanouts)} of {spec.rx.load_cell}, spec {sorted(fanouts)}")
    # the reference chains' ideal CMOS source: the legs' bits between 0 and VDD
    srcs = [e for e in d.of_kind("V") if e.wave == "pwl" and e.key not in d.explained]
    if ref and not srcs:
        problems.append("no reference chains' source")
    for src in srcs:
        d.explain(src)
        times, levels = [p[0] for p in src.points], [p[1] for p in src.points]
        if src.nodes[1] != "0" or level_problems(src.name, levels, (0.0, vdd)) or timing is None or \
                len(times) != len(timing) or not _close(times, timing).all():
            problems.append(f"{src.name}: the reference chains' source is not the legs' bits between 0 and VDD")
        chains = ref_chains(d, src.nodes[0], spec.bench.ref_cell, vdd, problems, "reference chain")
        want = sorted((spec.bench.ref_stages, fo) for fo in fanouts)
        if sorted(chains) != want:
            problems.append(f"reference chains (stages, fanout) {sorted(chains)}, spec {want}")
    if ref is False and srcs:
        problems.append(f"reference chains' sources {[s.name for s in srcs]} in a bench without them")
    sweeps = d.sweeps()
    if rate_Gbps is None and (len(sweeps) != 1 or not (sweeps[0][1] == 0.0 and _same(sweeps[0][2], 1.0)
                                                       and _same(sweeps[0][3], 1.0))):
        problems.append(f"DC bench sweep {sweeps}, expected the bit level over 0 and 1")
    if rate_Gbps is not None and sweeps:
        problems.append(f"a .dc sweep {sweeps} in a bench at {rate_Gbps} Gb/s")
    return problems


# ---- the build's gate: every deck characterise_rx_cell simulated ------------------------------------------

_POINT = re.compile(r"(\d+(?:p\d+)?)Gbps_(\d+(?:p\d+)?)mVppd")


def point_from_tag(tag: str) -> tuple[float, float] | None:
    """'12p5Gbps_150mVppd' -> (12.5, 150.0) (rx_characterise.point_tag's form), None when not one."""
    m = _POINT.fullmatch(tag)
    return (float(m.group(1).replace("p", ".")), float(m.group(2).replace("p", "."))) if m else None


def _point_tag(rate: float, swing: float) -> str:
    return f"{rate:g}Gbps_{swing:g}mVppd".replace(".", "p")


def listed_points(spec: Spec, corner: str) -> list[tuple[float, float]]:
    """The corner's own (rate, swing), every [rx] swings_mVppd at its rate, every [rx] rates_Gbps at each
    max_rate_swings_mVppd: the points the searches start from (the corner's own first)."""
    r, s = spec.rx.rate_Gbps[corner], spec.rx.swing_mVppd[corner]
    points = [(r, s)] + [(r, sw) for sw in spec.rx.swings_mVppd] + \
        [(rate, sw) for sw in spec.rx.max_rate_swings_mVppd for rate in spec.rx.rates_Gbps]
    return list(dict.fromkeys(points))


def _probe_point(spec: Spec, corner: str, point: tuple[float, float], inclusive: bool = False) -> bool:
    """A probe of the searches: the min swing's at the corner's rate on the [rx] swing grid inside the
    listed swings, or a maximum rate's at one of max_rate_swings_mVppd on the rate grid under the top
    rate (inclusive: the listed ends too, as the bracket runs take them)."""
    rate, swing = point
    rx = spec.rx

    def inside(v, lo, hi):
        return lo <= v <= hi if inclusive else lo < v < hi

    by_swing = _same(rate, rx.rate_Gbps[corner]) and on_grid(swing, rx.swing_resolution_mVppd) and \
        inside(swing, min(rx.swings_mVppd), max(rx.swings_mVppd))
    by_rate = any(_same(swing, s) for s in rx.max_rate_swings_mVppd) and on_grid(rate, rx.rate_resolution_Gbps) and \
        inside(rate, 0 if not inclusive else min(rx.rates_Gbps), max(rx.rates_Gbps))
    return by_swing or by_rate


def rx_corner_expectations(spec: Spec, corner: str, run_names: list[str], mode: bool | str
                           ) -> tuple[dict[str, dict], list[str]]:
    """What each run folder of one corner of rx_characterise.plan (planned in `mode`: True, False or
    BRACKET), the EM bench, the searches and the bracket runs must simulate (by folder name:
    check_rx_deck's arguments), and the folders that must be there."""
    rx = spec.rx
    r, s = rx.rate_Gbps[corner], rx.swing_mVppd[corner]
    fos = tuple(rx.fanouts)
    points = listed_points(spec, corner)
    want = {"prbs": dict(rate_Gbps=r, swing_mVppd=s, fanouts=fos, kind="prbs", patterns=rx.patterns, ref=True),
            "power": dict(rate_Gbps=r, swing_mVppd=s, fanouts=(1,), kind="prbs", patterns=1, ref=False),
            "dc": dict(rate_Gbps=None, swing_mVppd=s, fanouts=(1,), kind="dc", ref=False),
            "em_currents": dict(rate_Gbps=None, swing_mVppd=s, fanouts=(0,), kind="em", ref=False)}
    want.update({f"prbs_{_point_tag(*p)}": dict(rate_Gbps=p[0], swing_mVppd=p[1], fanouts=(1,), kind="prbs",
                                                patterns=rx.sweep_patterns, ref=False) for p in points[1:]})
    if mode:
        want["history"] = dict(rate_Gbps=r, swing_mVppd=s, fanouts=fos, kind="history", ref=True)
        want.update({f"pattern_{_point_tag(*p)}": dict(rate_Gbps=p[0], swing_mVppd=p[1], fanouts=(1,), kind="pattern",
                                                       ref=False) for p in (points if mode is True else points[:1])})
    required = list(want)
    probes = [("bisect_pattern_", "pattern", mode is True, False), ("bisect_", "prbs", True, False),
              ("bracket_pattern_", "pattern", mode == BRACKET, True)]
    for name in run_names:
        for prefix, kind, planned, inclusive in probes:
            if name.startswith(prefix):
                p = point_from_tag(name[len(prefix):])
                if planned and p is not None and _probe_point(spec, corner, p, inclusive):
                    want[name] = dict(rate_Gbps=p[0], swing_mVppd=p[1], fanouts=(1,), kind=kind, ref=False,
                                      **({"patterns": rx.sweep_patterns} if kind == "prbs" else {}))
                break
    return want, required


def rx_deck_problems(sim_dir: Path, spec: Spec, cell: str, netlists: dict[str, Path], independent: bool | str = True
                     ) -> list[str]:
    """The gate of exitswing/rx_build.py characterise_rx_cell: every deck under sim_dir/<form>/<corner>/
    read back with check_rx_deck (the DUT: netlists[form]; the EM bench's bench-only copy adds the
    supply ports of rx_em.GROUPS), each form planned as characterise_rx_cell's `independent` says
    (rx_characterise.form_mode). A planned deck missing, a folder no expectation names, or any other deck under
    sim_dir is a problem."""
    from exitswing.sim.rx_em import GROUPS
    sim_dir = Path(sim_dir)
    problems, read = [], set()
    modes = {f: form_mode(independent, f, spec) for f in netlists}
    for form, netlist in netlists.items():
        try:
            dut = Dut.from_netlist(netlist, cell)
        except (OSError, NetlistError) as err:
            problems.append(f"{form}: the netlist {netlist}: {err}")
            continue
        em_dut = Dut(Path(""), dut.subckt, dut.ports)       # its file is the split copy: ports only
        for corner in spec.corners:
            root = sim_dir / form / corner
            names = sorted(p.name for p in root.iterdir() if p.is_dir()) if root.is_dir() else []
            want, required = rx_corner_expectations(spec, corner, names, modes[form])
            problems += [f"{form} {corner}: no run folder {n}" for n in required if n not in names]
            for name in names:
                if name not in want:
                    continue
                deck = root / name / DECK
                read.add(deck.resolve())
                kw = dict(want[name])
                is_em = kw["kind"] == "em"
                found = check_rx_deck(deck, spec, spec.corner(corner), em_dut if is_em else dut,
                                      kw.pop("rate_Gbps"), kw.pop("swing_mVppd"), kw.pop("fanouts"),
                                      extra_supply_ports=tuple(GROUPS) if is_em else (), **kw)
                problems += [f"{form} {corner} {name}: {p}" for p in found]
    problems += [f"{d.relative_to(sim_dir)}: a deck no check reads back"
                 for d in sorted(sim_dir.rglob(DECK)) if d.resolve() not in read]
    return problems
