"""Read the Liberty step's decks back and compare what they would simulate with spec.toml: the
characteriser's (exitswing/sim/lib_char.py) and the independent benches' (lib_independent.py), parsed on
their own by deckcheck.Deck (every line read, every element explained by a role below or a problem).

Shared by every Liberty deck: the corner's .lib sections and .temp, the options, the .spiceinit; one
instance of the cell (its ports from the file the deck includes, that file the sign-off netlist in
ngspice form); VDD on a DC source of its own at the corner's VDD, VSS and the substrate on ground.
- A CML input (CML2CMOS_X1): INP and INN each on a source of its own straight on the pin (the cap
  bench: through its 1 kohm), between VDD - swing/2 and VDD at the corner's [rx] swing_mVppd, the two
  complementary; Y into one cap to ground.
- A CMOS input (CMOS2CML_X1): A on a source between 0 and VDD; VBN from the bench mirror and OUTP/OUTN
  into the reference link, as deckcheck.py reads them.
The characteriser's deck t<i>[_l<j>]: PWL ramps, the first at [liberty] settle_ns, each a linear 0-100 %
ramp of the i-th indexed transition over the index's span (10-90 % of the differential for a CML input:
t / 0.8; 20-80 % of VDD for a CMOS input: t / 0.6), the second hold_ns after the first ends, hold_ns
simulated after it; Y's cap the j-th indexed load. The independent decks: their PULSE sources the
same (delay settle_ns, rise and fall the ramp, high for hold_ns, a period past the run); check at
[liberty] check_point, resim at resim_point, limit at the largest indexed transition into the file's
max_capacitance; static_low/high the DC levels of the output low/high; cap each input through
lib_independent.CAP_SERIES_OHM. Their control blocks may hold the analysis and ngspice's meas, let and
echo (which compute and print, never change the circuit).

lib_deck_problems is the Liberty step's gate (exitswing/lib_build.py build_liberty): every deck under
its out_dir read back; a planned deck missing, or a deck no check reads, is a problem.
"""
from __future__ import annotations

from pathlib import Path

from exitswing.sim.deckcheck import (CONTROL_COMMANDS, DECK, SUBSTRATE_PORTS, Deck, _close, _same, bias_problems,
                                     corner_problems, dut_file_problems, edges_of, ground_problems, level_problems,
                                     link_problems, spiceinit_problems, supply_problems)
from exitswing.sim.netlist import Dut, NetlistError, spice_number
from exitswing.sim.spec import Corner, Spec

# ngspice's own measurements in the independent decks: they read and print, never change the circuit
INDEPENDENT_CONTROL = frozenset(CONTROL_COMMANDS | {"tran", "op", "meas", "let", "echo"})
CML_SPAN, CMOS_SPAN = 0.9 - 0.1, 0.8 - 0.2      # the index's thresholds: the span of a linear ramp


def _full_ramp(kind: str, transition_s: float) -> float:
    return transition_s / (CML_SPAN if kind == "cml_in" else CMOS_SPAN)


def _inputs(kind: str, corner: Corner, spec: Spec) -> dict[str, tuple[float, float]]:
    """Each input pin's (level before the first edge, level after it): the first edge raises INP (and
    A) and lowers INN."""
    vdd = corner.vdd_V
    if kind == "cml_in":
        leg = spec.rx.swing_mVppd[corner.name] * 1e-3 / 2
        return {"INP": (vdd - leg, vdd), "INN": (vdd, vdd - leg)}
    return {"A": (0.0, vdd)}


def _analysis(deck: Deck, spec: Spec, in_control: bool) -> tuple[list[str], str | None, float | None]:
    """The one analysis (a .tran / .dc line, or the control block's tran / op): problems, its kind, the
    transient's stop time."""
    found = [("tran", t[1:]) for t in deck.dot(".tran")] + [("dc", t[1:]) for t in deck.dot(".dc")]
    if in_control:
        found += [(t[0].lower(), t[1:]) for t in deck.control if t[0].lower() in ("tran", "op")]
    if len(found) != 1:
        return [f"{len(found)} analyses, the Liberty decks have one"], None, None
    kind, args = found[0]
    if kind != "tran":
        return [], kind, None
    tstep = spec.sim.tstep_ps * 1e-12
    try:
        values = [spice_number(x) for x in args]
    except NetlistError:
        return [f"unreadable tran {args}"], kind, None
    if len(values) != 4 or not (_same(values[0], tstep) and values[2] == 0.0 and _same(values[3], tstep)):
        return [f"tran {args}: spec step and tmax {tstep} s from 0"], kind, values[1] if len(values) > 1 else None
    return [], kind, values[1]


def _ramp_problems(name: str, times: list[float], levels: list[float], lo_hi: tuple[float, float], full: float,
                   spec: Spec, tstop: float | None) -> list[str]:
    """Two linear ramps, there and back, of `full`: the first from settle_ns, the second hold_ns after
    the first ends, hold_ns simulated after the second."""
    lib = spec.liberty
    starts, ramps, rising = edges_of(times, levels)
    t1 = lib.settle_ns * 1e-9
    t2 = t1 + full + lib.hold_ns * 1e-9
    up = lo_hi[1] > lo_hi[0]
    problems = level_problems(name, levels, lo_hi)
    if not _close(levels[0], lo_hi[0]):
        problems.append(f"{name}: starts at {levels[0]:.9g}, spec {lo_hi[0]:.9g}")
    if len(starts) != 2 or rising != [up, not up] or not _close(starts, [t1, t2]).all() or \
            any(abs(r - full) > 1e-8 * (abs(t) + abs(r)) + 1e-8 * full for t, r in zip(starts, ramps)):
        problems.append(f"{name}: ramps from {starts} s of {ramps} s, spec two of {full:.6g} s from {t1:g} and {t2:.6g} s")
    if tstop is not None and not _same(tstop, t2 + full + lib.hold_ns * 1e-9):
        problems.append(f"tstop {tstop}, spec the second ramp's end and hold_ns ({t2 + full + lib.hold_ns * 1e-9:.6g} s)")
    return problems


def _pulse_problems(name: str, pulse: tuple, lo_hi: tuple[float, float], full: float, spec: Spec,
                    tstop: float | None) -> list[str]:
    """PULSE(v0 v1 delay rise fall width period) of the same two ramps as the characteriser's."""
    v0, v1, delay, rise, fall, width, period = pulse
    lib = spec.liberty
    ok = _close([v0, v1], lo_hi).all() and _same(delay, lib.settle_ns * 1e-9) and _close([rise, fall], [full, full]).all() \
        and _close(width, lib.hold_ns * 1e-9) and (tstop is None or period > tstop)
    return [] if ok else [f"{name}: PULSE{pulse}, spec {lo_hi} from {lib.settle_ns} ns, ramps of {full:.6g} s, "
                          f"held {lib.hold_ns} ns, one period over the run"]


def check_lib_deck(deck: Path, spec: Spec, corner: Corner, dut: Dut, kind: str, bench: str,
                   transition_s: float | None = None, load_F: float | None = None) -> list[str]:
    """Mismatches between one Liberty deck and spec/corner (module text). bench: "char" (lib_char's
    edge bench), "arc" (check, resim, limit), "static_low", "static_high" or "cap"; transition_s and
    load_F: the point the deck must simulate (load_F for a CML input's arc and char decks)."""
    d = Deck(deck, CONTROL_COMMANDS if bench == "char" else INDEPENDENT_CONTROL)
    if not d.path.is_file():
        return d.problems
    try:
        problems = _check(d, spec, corner, dut, kind, bench, transition_s, load_F)
        problems += d.leftover_problems(corner.vdd_V)
    except Exception as err:        # a check that cannot run fails, never passes
        problems = [f"{deck}: the check could not run: {type(err).__name__}: {err}"]
    return d.problems + problems


def _check(d: Deck, spec: Spec, corner: Corner, dut: Dut, kind: str, bench: str, transition_s, load_F) -> list[str]:
    vdd = corner.vdd_V
    problems = corner_problems(d, corner) + spiceinit_problems(d.path, spec)
    found, analysis, tstop = _analysis(d, spec, bench != "char")
    problems += found
    if analysis != ("op" if bench.startswith("static") else "tran"):
        problems.append(f"a {analysis} analysis, the {bench} bench has {'op' if bench.startswith('static') else 'tran'}")
    port_problems, ports = dut_file_problems(d, dut)
    problems += port_problems
    insts = d.instances(dut.subckt)
    if len(insts) != 1 or ports is None or len(insts[0].nodes) != len(ports):
        return problems + [f"{len(insts)} instances of {dut.subckt} (ports {ports}), the bench has one"]
    inst = insts[0]
    d.explain(inst)
    nets = dict(zip(ports, inst.nodes))
    name = inst.name
    problems += supply_problems(d, nets.get("VDD", "?"), vdd, f"{name}.VDD")
    if [e for e in d.on(nets.get("VDD", "?")) if e is not inst and e.kind != "V"]:
        problems.append(f"{name}.VDD: the cell's supply feeds more than the cell")
    problems += ground_problems(d, nets.get("VSS", "?"), f"{name}.VSS", False)
    for p, net in nets.items():
        if p.lower() in SUBSTRATE_PORTS and net != "0":
            problems.append(f"{name}.{p}: substrate on {net}, not ground")
    if kind == "cmos_in":
        link, _ = link_problems(d, spec, corner, nets, name)
        problems += link + (bias_problems(d, spec, corner, nets["VBN"], inst) if "VBN" in nets else [f"{name}: no VBN"])
    else:
        y = nets.get("Y", "?")
        caps = [e for e in d.of_kind("C") if sorted(e.nodes) == sorted([y, "0"])]
        d.explain(*caps)
        others = [e.name for e in d.on(y) if e is not inst and e not in caps]
        if bench in ("char", "arc"):
            ok = len(caps) == 1 and load_F is not None and _same(caps[0].value, load_F)
            want = f"{load_F} F"
        else:               # a DC or charge bench: a token cap, not over the smallest indexed load
            ok = len(caps) == 1 and 0 < caps[0].value <= min(spec.liberty.cmos_output_load_fF) * 1e-15
            want = f"one cap up to {min(spec.liberty.cmos_output_load_fF)} fF"
        if not ok or others:
            problems.append(f"{name}.Y: caps {[c.value for c in caps]} and {others}, spec {want}")
    # the inputs
    full = _full_ramp(kind, transition_s) if transition_s is not None else None
    if bench not in ("static_low", "static_high", "cap") and full is None:
        problems.append("no transition to check the ramps against")
        return problems
    for pin, lo_hi in _inputs(kind, corner, spec).items():
        net = nets.get(pin)
        if net is None:
            problems.append(f"{name}: no port {pin}")
            continue
        on = [e for e in d.on(net) if e is not inst]
        if bench == "cap":
            from exitswing.sim.lib_independent import CAP_SERIES_OHM
            rs = [e for e in on if e.kind == "R"]
            if len(on) != 1 or len(rs) != 1 or not _same(rs[0].value, CAP_SERIES_OHM):
                problems.append(f"{name}.{pin}: {[e.name for e in on]}, spec one {CAP_SERIES_OHM} ohm resistor")
                continue
            d.explain(rs[0])
            far = rs[0].nodes[1] if rs[0].nodes[0] == net else rs[0].nodes[0]
            srcs = [e for e in d.on(far) if e is not rs[0]]
        else:
            srcs = on
        if len(srcs) != 1 or srcs[0].kind != "V" or srcs[0].nodes[1] != "0":
            problems.append(f"{name}.{pin}: driven by {[e.name for e in srcs]}, spec one source of its own")
            continue
        src = srcs[0]
        d.explain(src)
        if bench.startswith("static"):
            level = lo_hi[1] if bench == "static_high" else lo_hi[0]
            if src.wave != "dc" or not _same(src.value, level):
                problems.append(f"{src.name}: {src.line}, spec DC {level:.9g} V (output {bench[7:]})")
        elif bench == "cap":
            step = 20e-12       # the cap bench's step: its charge is read until the RC has settled
            if src.wave != "pulse" or not _close(src.points[:2], lo_hi).all() or \
                    not _same(src.points[2], spec.liberty.settle_ns * 1e-9):
                problems.append(f"{src.name}: {src.line[:80]}, spec a PULSE from {lo_hi[0]:.9g} to {lo_hi[1]:.9g} "
                                f"at settle_ns, {step:g} s steps")
        elif bench == "arc":
            problems += [] if src.wave == "pulse" else [f"{src.name}: a {src.wave} source, the arc bench has a PULSE"]
            if src.wave == "pulse":
                problems += _pulse_problems(src.name, src.points, lo_hi, full, spec, tstop)
        else:
            if src.wave != "pwl":
                problems.append(f"{src.name}: a {src.wave} source, the characteriser writes a PWL")
                continue
            problems += _ramp_problems(src.name, [p[0] for p in src.points], [p[1] for p in src.points], lo_hi,
                                       full, spec, tstop)
    return problems


# ---- the gate ------------------------------------------------------------------------------------------------

def lib_deck_problems(out_dir: Path, spec: Spec, cell: str, kind: str, netlist: Path, libs: dict | None = None,
                      corners: list[str] | None = None) -> list[str]:
    """Every deck of the Liberty step under out_dir read back: the characteriser's under
    out_dir/char/<corner>/ (t<i> for a CMOS input, t<i>_l<j> for a CML input), the independent benches'
    under out_dir/independent/<corner>/ when that folder exists (they run on the files written; their
    limit bench at the file's max_capacitance, from libs: corner -> CellLiberty). A planned deck
    missing or a deck no check reads is a problem."""
    from exitswing.liberty import CAP_UNIT_F
    out_dir = Path(out_dir)
    problems, read = [], set()
    try:
        dut = Dut.from_netlist(netlist, cell)
    except (OSError, NetlistError) as err:
        return [f"the netlist {netlist}: {err}"]
    lib = spec.liberty
    index1 = [x * 1e-12 for x in (lib.cml_input_transition_ps if kind == "cml_in" else lib.cmos_input_transition_ps)]
    loads = [x * 1e-15 for x in lib.cmos_output_load_fF]

    def check(deck, corner, bench, transition, load, where):
        read.add(deck.resolve())
        problems.extend(f"{where}: {p}" for p in check_lib_deck(deck, spec, spec.corner(corner), dut, kind, bench,
                                                                 transition, load))

    for corner in corners or list(spec.corners):
        for i, t in enumerate(index1):
            for j, load in (enumerate(loads) if kind == "cml_in" else [(None, None)]):
                name = f"t{i}" + (f"_l{j}" if j is not None else "")
                check(out_dir / "char" / corner / name / DECK, corner, "char", t, load, f"liberty char {corner} {name}")
        root = out_dir / "independent" / corner
        if not (out_dir / "independent").is_dir():
            continue
        cp, rp = lib.check_point, lib.resim_point
        points = {"check": (index1[cp["transition_index"]], loads[cp["load_index"]] if kind == "cml_in" else None),
                  "resim": ((rp["cml_input_transition_ps"] if kind == "cml_in" else rp["cmos_input_transition_ps"]) * 1e-12,
                            rp["cmos_output_load_fF"] * 1e-15 if kind == "cml_in" else None)}
        for name, (t, load) in points.items():
            check(root / name / DECK, corner, "arc", t, load, f"liberty independent {corner} {name}")
        for name in ("static_low", "static_high", "cap"):
            check(root / name / DECK, corner, name, None, None, f"liberty independent {corner} {name}")
        limit = None
        if libs is not None and corner in libs:
            limit = next((p.max_capacitance for p in libs[corner].pins if p.max_capacitance is not None), None)
        if limit is not None or (root / "limit").is_dir():
            if limit is None:
                problems.append(f"liberty independent {corner} limit: no max_capacitance to check it against")
                read.add((root / "limit" / DECK).resolve())
            else:
                check(root / "limit" / DECK, corner, "arc", index1[-1], limit * CAP_UNIT_F,
                      f"liberty independent {corner} limit")
    problems += [f"liberty {d.relative_to(out_dir)}: a deck no check reads back"
                 for d in sorted(out_dir.rglob(DECK)) if d.resolve() not in read]
    return problems
