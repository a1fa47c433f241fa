"""Independent benches for the Liberty views: each entry type of a written .lib file re-simulated by
decks of their own, measured by ngspice itself (`meas` in the deck's control block), never through
the characteriser's code (exitswing/sim/lib_char.py writes PWL ramps and measures wrdata waves in
Python; nothing of it is imported here).

Per cell and corner:
- arc bench (one per point: the check point on the index, the re-simulation point off it): PULSE
  sources with the same thresholds as the file says (CML inputs: each leg between VDD and VDD -
  swing/2, the PULSE's rise time the 10-90 % index / 0.8; CMOS input: 0 to VDD, the 20-80 % index
  / 0.6). ngspice's meas gives, for the output rising and falling: the delay from the input's 50 %
  (the differential's zero, or VDD/2) to the output's 50 % (Y: VDD/2; a CML output: the differential's
  zero), the 20-80 % transition (Y: of VDD; a CML output: of its settled differential levels, read
  by meas AVG before each edge), the energy the VDD pin draws over the same window as the file's
  (INTEG of VDD x I), and the output's level before and after each edge (its sense: which way it
  moved when a pin moved).
- static bench per state: DC sources, the operating point (op): VDD x the VDD pin's current.
- capacitance bench: each input pin's source behind 1 kohm (the other inputs held at their levels),
  one step of the pin's swing; the charge is meas INTEG of the source current until the RC has
  settled, over the step.
- limit bench (CMOS output): the largest indexed input transition into the file's max_capacitance;
  the slower output transition must reach the file's max_transition there (or stay under it when
  max_capacitance is the largest indexed load).

The comparisons (liberty_problems) say what each catches: a factor of 2, rise for fall, a flipped
timing_sense, a min limit for a max.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from exitswing.liberty import (CAP_UNIT_F, ENERGY_UNIT_J, LEAKAGE_STATES, LEAKAGE_UNIT_W, TIME_UNIT_S, CellLiberty,
                               lookup)
from exitswing.sim.benches import SUBSTRATE_PORTS, _bias, _header, _link, _num, _prepare
from exitswing.sim.netlist import Dut
from exitswing.sim.runner import LOG, WAVES, run_many, write_run_folder
from exitswing.sim.spec import Corner, Spec

RESULT = "LIBCHECK"           # the marker of a result line the deck echoes
CAP_SERIES_OHM = 1000.0
_LINE = re.compile(rf"^{RESULT}\s+(\w+)\s+(\S+)\s*$", re.M)


@dataclass
class Bench:
    run_dir: Path
    what: str                  # arc / static_low / static_high / cap / limit
    params: dict


def _pulse(v0: float, v1: float, delay: float, rise: float, width: float, period: float) -> str:
    return f"PULSE({_num(v0)} {_num(v1)} {_num(delay)} {_num(rise)} {_num(rise)} {_num(width)} {_num(period)})"


def _timing(spec: Spec) -> tuple[float, float]:
    """First edge time and the time from one edge's start to the next."""
    lib = spec.liberty
    return lib.settle_ns * 1e-9, lib.hold_ns * 1e-9


def _edges(spec: Spec, full_ramp: float) -> tuple[float, float, float]:
    """(start of the rising edge, start of the falling edge, stop time) of a PULSE that rises at
    settle_ns, stays hold_ns after its ramp, falls, and stays hold_ns."""
    t1, hold = _timing(spec)
    t2 = t1 + full_ramp + hold
    return t1, t2, t2 + full_ramp + hold


def _write(dut: Dut, run_dir: Path, title: str, corner: Corner, body: list[str], control: list[str],
           spec: Spec) -> Path:
    dut_file = _prepare(dut, run_dir)
    lines = _header(title, corner, dut_file) + body + [".control"] + control + [".endc", ".end"]
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)
    return run_dir


def _echo(name: str) -> str:
    return f'echo "{RESULT} {name} $&{name}"'


def _nets(dut: Dut, kind: str) -> dict[str, str]:
    sub = {p: "0" for p in dut.ports if p.lower() in SUBSTRATE_PORTS}
    if kind == "cml_in":
        return {"INP": "inp", "INN": "inn", "Y": "y", "VDD": "vdd", "VSS": "0", **sub}
    return {"A": "a", "VBN": "vbn", "OUTP": "txp", "OUTN": "txn", "VDD": "vdd", "VSS": "0", **sub}


def _cml_leg(spec: Spec, corner: Corner) -> float:
    return spec.rx.swing_mVppd[corner.name] * 1e-3 / 2


def _sources(kind: str, spec: Spec, corner: Corner, transition_s: float) -> tuple[list[str], float]:
    """The input PULSE sources and the full ramp time."""
    vdd = corner.vdd_V
    if kind == "cml_in":
        full = transition_s / 0.8
        t1, t2, _ = _edges(spec, full)
        leg = _cml_leg(spec, corner)
        width, period = t2 - t1 - full, 2 * (t2 - t1) + 10e-9
        return [f"VINP inp 0 {_pulse(vdd - leg, vdd, t1, full, width, period)}",
                f"VINN inn 0 {_pulse(vdd, vdd - leg, t1, full, width, period)}"], full
    full = transition_s / 0.6
    t1, t2, _ = _edges(spec, full)
    return [f"VA a 0 {_pulse(0.0, vdd, t1, full, t2 - t1 - full, 2 * (t2 - t1) + 10e-9)}"], full


def write_arc_bench(dut: Dut, kind: str, spec: Spec, corner: Corner, transition_s: float, load_F: float | None,
                    run_dir: Path, what: str = "arc") -> Bench:
    """Delays, transitions, energies and the output's levels around both edges (module text)."""
    vdd = corner.vdd_V
    src, full = _sources(kind, spec, corner, transition_s)
    t1, t2, tstop = _edges(spec, full)
    quiet = spec.liberty.quiet_ns * 1e-9
    window_end = full + spec.liberty.energy_window_ns * 1e-9
    body = [f"VDUT vdd 0 {_num(vdd)}", *src, dut.instance("XDUT", _nets(dut, kind))]
    if kind == "cml_in":
        body += [f"CLOAD y 0 {_num(load_F)}"]
        vin, vin_mid, out = "v(inp)-v(inn)", "0", "vout"
        define_out = "let vout = v(y)"
    else:
        body += [f"VTERM vterm 0 {_num(vdd)}", f"VBIAS vbias 0 {_num(vdd)}", *_bias(spec, "vbn"), *_link(spec, "vterm")]
        vin, vin_mid, out = "v(a)", _num(vdd / 2), "vout"
        define_out = "let vout = v(txp)-v(txn)"
    tstep = spec.sim.tstep_ps * 1e-12
    c = [f"tran {_num(tstep)} {_num(tstop)} 0 {_num(tstep)}",
         "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} v(vdd)",
         define_out, f"let vin = {vin}", f"let pvdd = -{_num(vdd)}*i(vdut)",
         f"meas tran lo0 AVG vout FROM={_num(t1 - quiet)} TO={_num(t1)}",
         f"meas tran hi0 AVG vout FROM={_num(t2 - quiet)} TO={_num(t2)}",
         f"meas tran lo1 AVG vout FROM={_num(tstop - quiet)} TO={_num(tstop)}"]
    if kind == "cml_in":        # Liberty's thresholds are of VDD for a CMOS output
        c += [f"let mid = {_num(vdd / 2)}", f"let l20 = {_num(0.2 * vdd)}", f"let l80 = {_num(0.8 * vdd)}"]
    else:                       # a CML output: of its settled differential levels
        c += ["let mid = 0", "let l20 = lo0 + 0.2*(hi0-lo0)", "let l80 = lo0 + 0.8*(hi0-lo0)"]
    for edge, start, cross in (("rise", t1, "RISE"), ("fall", t2, "FALL")):
        first, second = ("l20", "l80") if edge == "rise" else ("l80", "l20")
        c += [f"meas tran delay_{edge} TRIG vin VAL={vin_mid} TD={_num(start)} {cross}=1 "
              f"TARG {out} VAL=$&mid TD={_num(start)} {cross}=1",
              f"meas tran transition_{edge} TRIG {out} VAL=$&{first} TD={_num(start)} {cross}=1 "
              f"TARG {out} VAL=$&{second} TD={_num(start)} {cross}=1",
              f"meas tran energy_{edge} INTEG pvdd FROM={_num(start)} TO={_num(start + window_end)}",
              f"meas tran tin_{edge} WHEN vin={vin_mid} TD={_num(start)} {cross}=1"]
    names = ["lo0", "hi0", "lo1"] + [f"{k}_{e}" for e in ("rise", "fall")
                                    for k in ("delay", "transition", "energy", "tin")]
    # each output pin's own level before and after the first edge: which way the pin itself moved
    pins = {"Y": "y"} if kind == "cml_in" else {"OUTP": "txp", "OUTN": "txn"}
    for pin, net in pins.items():
        c += [f"meas tran before_{pin} AVG v({net}) FROM={_num(t1 - quiet)} TO={_num(t1)}",
              f"meas tran after_{pin} AVG v({net}) FROM={_num(t2 - quiet)} TO={_num(t2)}"]
        names += [f"before_{pin}", f"after_{pin}"]
    c += [_echo(n) for n in names]
    _write(dut, run_dir, f"independent Liberty {what} bench: input transition {transition_s * 1e12:g} ps"
           + (f", load {load_F * 1e15:g} fF" if load_F is not None else ", into the reference link"),
           corner, body, c, spec)
    return Bench(run_dir, what, {"kind": kind, "transition_s": transition_s, "load_F": load_F, "edges": (t1, t2),
                                 "window_s": window_end, "vdd": vdd})


def write_static_bench(dut: Dut, kind: str, spec: Spec, corner: Corner, high: bool, run_dir: Path) -> Bench:
    """The operating point with the inputs held (high: the output high)."""
    vdd = corner.vdd_V
    body = [f"VDUT vdd 0 {_num(vdd)}", dut.instance("XDUT", _nets(dut, kind))]
    if kind == "cml_in":
        leg = _cml_leg(spec, corner)
        p, n = (vdd, vdd - leg) if high else (vdd - leg, vdd)
        body += [f"VINP inp 0 {_num(p)}", f"VINN inn 0 {_num(n)}", "CLOAD y 0 1f"]
    else:
        body += [f"VA a 0 {_num(vdd if high else 0.0)}", f"VTERM vterm 0 {_num(vdd)}", f"VBIAS vbias 0 {_num(vdd)}",
                 *_bias(spec, "vbn"), *_link(spec, "vterm")]
    out = "v(y)" if kind == "cml_in" else "v(txp)-v(txn)"
    c = ["op", f"wrdata {WAVES} v(vdd)", f"let static_W = -{_num(vdd)}*i(vdut)", f"let out_V = {out}",
         _echo("static_W"), _echo("out_V")]
    what = "static_high" if high else "static_low"
    _write(dut, run_dir, f"independent Liberty static bench, output {'high' if high else 'low'}", corner, body, c, spec)
    return Bench(run_dir, what, {"kind": kind})


def write_cap_bench(dut: Dut, kind: str, spec: Spec, corner: Corner, run_dir: Path) -> Bench:
    """Each input pin (the others held) stepped up and down through CAP_SERIES_OHM."""
    vdd = corner.vdd_V
    t1, hold = _timing(spec)
    rise = 20e-12
    t2, tstop = t1 + rise + hold, t1 + 2 * (rise + hold)
    body = [f"VDUT vdd 0 {_num(vdd)}", dut.instance("XDUT", _nets(dut, kind))]
    pins = {}
    if kind == "cml_in":
        leg = _cml_leg(spec, corner)
        # both legs step at once, the other way from each other: the differential drive the file
        # states; each pin's charge is read from its own source
        pins = {"INP": ("inp", vdd - leg, vdd), "INN": ("inn", vdd, vdd - leg)}
        body += ["CLOAD y 0 1f"]
    else:
        pins = {"A": ("a", 0.0, vdd)}
        body += [f"VTERM vterm 0 {_num(vdd)}", f"VBIAS vbias 0 {_num(vdd)}", *_bias(spec, "vbn"), *_link(spec, "vterm")]
    for pin, (net, v0, v1) in pins.items():
        body += [f"VS{pin} s{net} 0 {_pulse(v0, v1, t1, rise, t2 - t1 - rise, 2 * (t2 - t1) + 10e-9)}",
                 f"RS{pin} s{net} {net} {_num(CAP_SERIES_OHM)}"]
    tstep = spec.sim.tstep_ps * 1e-12
    c = [f"tran {_num(tstep)} {_num(tstop)} 0 {_num(tstep)}", "set wr_singlescale", "set wr_vecnames",
         f"wrdata {WAVES} v(vdd)"]
    names = []
    for pin, (net, v0, v1) in pins.items():
        for edge, start in (("first", t1), ("second", t2)):
            name = f"q_{pin}_{edge}"
            c.append(f"meas tran {name} INTEG i(vs{pin.lower()}) FROM={_num(start)} TO={_num(start + hold)}")
            names.append(name)
    c += [_echo(n) for n in names]
    _write(dut, run_dir, "independent Liberty input-capacitance bench: each pin through "
           f"{CAP_SERIES_OHM:g} ohm", corner, body, c, spec)
    return Bench(run_dir, "cap", {"kind": kind, "steps": {p: abs(v1 - v0) for p, (_, v0, v1) in pins.items()},
                                  "first_up": {p: v1 > v0 for p, (_, v0, v1) in pins.items()}})


def read_results(bench: Bench) -> dict[str, float]:
    text = (bench.run_dir / LOG).read_text()
    found = {m.group(1): float(m.group(2)) for m in _LINE.finditer(text)}
    if not found:
        raise RuntimeError(f"{bench.run_dir}: no {RESULT} lines in {LOG}")
    return found


# ---- the benches of one cell and corner ------------------------------------------------------------

def plan(dut: Dut, kind: str, spec: Spec, corner: Corner, lib: CellLiberty, out_dir: Path) -> dict[str, Bench]:
    """Every independent bench for one corner's Liberty (its limits and points read from the file)."""
    arc = lib.arcs[0]
    cp, rp = spec.liberty.check_point, spec.liberty.resim_point
    t_check = arc.index_1[cp["transition_index"]] * TIME_UNIT_S
    if kind == "cml_in":
        l_check = arc.index_2[cp["load_index"]] * CAP_UNIT_F
        t_resim, l_resim = rp["cml_input_transition_ps"] * 1e-12, rp["cmos_output_load_fF"] * 1e-15
    else:
        l_check, t_resim, l_resim = None, rp["cmos_input_transition_ps"] * 1e-12, None
    benches = {
        "check": write_arc_bench(dut, kind, spec, corner, t_check, l_check, out_dir / "check"),
        "resim": write_arc_bench(dut, kind, spec, corner, t_resim, l_resim, out_dir / "resim", "resim"),
        "static_low": write_static_bench(dut, kind, spec, corner, False, out_dir / "static_low"),
        "static_high": write_static_bench(dut, kind, spec, corner, True, out_dir / "static_high"),
        "cap": write_cap_bench(dut, kind, spec, corner, out_dir / "cap"),
    }
    out_pin = next((p for p in lib.pins if p.max_capacitance is not None), None)   # a CMOS output's load limit
    if out_pin is not None:
        benches["limit"] = write_arc_bench(dut, kind, spec, corner, arc.index_1[-1] * TIME_UNIT_S,
                                           out_pin.max_capacitance * CAP_UNIT_F, out_dir / "limit", "limit")
    return benches


def run(benches: dict[str, dict[str, Bench]], jobs: int) -> dict[str, dict[str, dict[str, float]]]:
    """Run every bench (corner -> name -> Bench); their results by corner and name."""
    run_many([b.run_dir for per in benches.values() for b in per.values()], jobs)
    return {c: {n: read_results(b) | {"_params": b.params} for n, b in per.items()} for c, per in benches.items()}


# ---- the comparisons ---------------------------------------------------------------------------------

def _arc_figures(r: dict, static: dict, load_F: float | None, pin: str) -> dict:
    """The file's quantities (its units) for output `pin` from an arc bench's results and the static
    benches'. The bench's first edge raises INP (and A) and lowers INN; the output's measured
    figures of that edge are the pin's rise figures when the pin itself rose there (Y, OUTP), its
    fall figures when it fell (OUTN)."""
    p = r["_params"]
    vdd = p["vdd"]
    t1, t2 = p["edges"]
    pin_rose = r[f"after_{pin}"] > r[f"before_{pin}"]
    first, second = ("rise", "fall") if pin_rose else ("fall", "rise")
    out = {"pin_rose_at_first_edge": pin_rose}
    for edge, bench_edge in ((first, "rise"), (second, "fall")):
        out[f"cell_{edge}"] = r[f"delay_{bench_edge}"] / TIME_UNIT_S
        out[f"{edge}_transition"] = r[f"transition_{bench_edge}"] / TIME_UNIT_S
    w = p["window_s"]
    for bench_edge, start, before, after in (("rise", t1, static["low"], static["high"]),
                                             ("fall", t2, static["high"], static["low"])):
        t_in = r[f"tin_{bench_edge}"]
        e = r[f"energy_{bench_edge}"] - before * (t_in - start) - after * (start + w - t_in)
        if bench_edge == "rise" and load_F is not None:
            e -= load_F * vdd ** 2
        out[f"{first if bench_edge == 'rise' else second}_power"] = e / ENERGY_UNIT_J
    return out


def _close(a: float, b: float, rel: float, abs_: float = 0.0) -> bool:
    return abs(a - b) <= max(rel * abs(b), abs_)


def liberty_problems(lib: CellLiberty, results: dict[str, dict], spec: Spec,
                     record: list[tuple[str, float | str, float | str, str]] | None = None) -> list[str]:
    """One corner's file against its independent benches (results of run() for that corner); []
    when every entry type agrees. Tolerances: spec.toml [liberty] (check_* for the entry types on
    the index point, resim_* for the arc off it). When `record` is a list, every comparison is
    appended to it as (what, file's value, bench's value, unit), for the build's report."""
    lp = spec.liberty
    problems = []

    def note(what: str, file_value, bench_value, unit: str) -> None:
        if record is not None:
            record.append((what, file_value, bench_value, unit))

    where = f"{lib.cell} {lib.corner}"
    static = {"low": results["static_low"]["static_W"], "high": results["static_high"]["static_W"]}
    # leakage: the file's states against the operating points
    by_state = dict(lib.leakage)
    states = dict(zip(("low", "high"), LEAKAGE_STATES[results["check"]["_params"]["kind"]]))
    for level, when in states.items():
        got, want = by_state.get(when), static[level] / LEAKAGE_UNIT_W
        note(f"leakage_power when {when}", got, want, "nW")
        if got is None or not _close(got, want, lp.check_rel):
            problems.append(f"{where}: leakage_power when {when}: file {got}, operating point {want:.6g} nW")
    if not _close(lib.cell_leakage, (static["low"] + static["high"]) / 2 / LEAKAGE_UNIT_W, lp.check_rel):
        problems.append(f"{where}: cell_leakage_power {lib.cell_leakage:.6g} is not the states' mean")
    # the arcs: every table at the check point, the timing sense, the re-simulated point
    cp = lp.check_point
    for arc in lib.arcs:
        i = cp["transition_index"]
        j = cp["load_index"] if arc.index_2 else 0
        load = arc.index_2[j] * CAP_UNIT_F if arc.index_2 else None
        got = _arc_figures(results["check"], static, load, arc.pin)
        tag = f"{where} {arc.related_pin}->{arc.pin}"
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            value = arc.tables[table][i][j]
            note(f"{arc.related_pin}->{arc.pin} {table} at the check point", value, got[table], "ns")
            if not _close(value, got[table], lp.check_rel, lp.check_abs_ps * 1e-3):
                problems.append(f"{tag}: {table} at the check point: file {value:.6g} ns, bench {got[table]:.6g} ns")
        for table, value_rows in arc.power.items():
            value = value_rows[i][j]
            note(f"{arc.related_pin}->{arc.pin} {table} at the check point", value, got[table], "pJ")
            if not _close(value, got[table], lp.check_power_rel):
                problems.append(f"{tag}: {table} at the check point: file {value:.6g} pJ, bench {got[table]:.6g} pJ")
        # the sense: the bench raised INP (and A) and lowered INN at the first edge
        related_rose = arc.related_pin != "INN"
        observed = "positive_unate" if related_rose == got["pin_rose_at_first_edge"] else "negative_unate"
        note(f"{arc.related_pin}->{arc.pin} timing_sense", arc.timing_sense, observed, "")
        if arc.timing_sense != observed:
            problems.append(f"{tag}: timing_sense {arc.timing_sense}, the bench saw {observed}")
        # the mission's re-simulated arc, off the index points, bilinear in the table
        r = results["resim"]
        figs = _arc_figures(r, static, r["_params"]["load_F"], arc.pin)
        tr_ns = r["_params"]["transition_s"] / TIME_UNIT_S
        ld = r["_params"]["load_F"] / CAP_UNIT_F if r["_params"]["load_F"] is not None else None
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            value = lookup(arc, table, tr_ns, ld)
            note(f"{arc.related_pin}->{arc.pin} {table} re-simulated", value, figs[table], "ns")
            if not _close(value, figs[table], lp.resim_rel, lp.resim_abs_ps * 1e-3):
                problems.append(f"{tag}: {table} re-simulated at {tr_ns * 1e3:g} ps"
                                + (f", {ld * 1e3:g} fF" if ld is not None else "")
                                + f": table {value:.6g} ns, bench {figs[table]:.6g} ns")
    # input capacitances and input limits
    cap = results["cap"]
    steps, first_up = cap["_params"]["steps"], cap["_params"]["first_up"]
    for pin, step in steps.items():
        q1, q2 = abs(cap[f"q_{pin}_first"]), abs(cap[f"q_{pin}_second"])
        rise, fall = (q1, q2) if first_up[pin] else (q2, q1)
        p = lib.pin(pin)
        for key, q in (("rise_capacitance", rise), ("fall_capacitance", fall), ("capacitance", (rise + fall) / 2)):
            want = q / step / CAP_UNIT_F
            got = getattr(p, key)
            note(f"pin {pin} {key}", got, want, "pF")
            if got is None or not _close(got, want, lp.check_rel):
                problems.append(f"{where} pin {pin}: {key} file {got}, bench {want:.6g} pF")
        arcs = [a for a in lib.arcs if a.related_pin == pin]
        if not arcs:
            continue
        top, bottom = max(a.index_1[-1] for a in arcs), min(a.index_1[0] for a in arcs)
        if all(a.index_2 is None for a in arcs):
            # a CMOS input into CML outputs (A): its max_transition is the drive limit of
            # exitswing/sim/a_drive.py (checked against the drive report by lib_build.drive_problems),
            # which must lie within the range the tables cover
            if p.max_transition is None or not bottom <= p.max_transition <= top:
                problems.append(f"{where} pin {pin}: max_transition {p.max_transition} is outside the indexed "
                                f"transitions {bottom}..{top}")
        elif p.max_transition != top:
            problems.append(f"{where} pin {pin}: max_transition {p.max_transition} is not the largest indexed "
                            f"transition {top} (the range the tables cover)")
    # a CMOS output's limits: at max_capacitance the slower transition reaches max_transition
    for p in lib.pins:
        if p.max_capacitance is None:
            continue
        r = results["limit"]
        figs = _arc_figures(r, static, p.max_capacitance * CAP_UNIT_F, p.name)
        slower = max(figs["rise_transition"], figs["fall_transition"])
        arc = next(a for a in lib.arcs if a.pin == p.name)
        clamped = abs(p.max_capacitance - arc.index_2[-1]) <= 1e-9
        note(f"pin {p.name} max_transition against the slower transition at max_capacitance",
             p.max_transition, slower, "ns")
        if p.max_transition is None or slower > p.max_transition * (1 + lp.check_limit_rel):
            problems.append(f"{where} pin {p.name}: at max_capacitance {p.max_capacitance:.6g} pF the slower "
                            f"transition is {slower:.6g} ns, over max_transition {p.max_transition}")
        elif not clamped and slower < p.max_transition * (1 - lp.check_limit_rel):
            problems.append(f"{where} pin {p.name}: at max_capacitance {p.max_capacitance:.6g} pF the slower "
                            f"transition is {slower:.6g} ns, short of max_transition {p.max_transition:.6g}: "
                            "the load limit is not where the transition limit is")
        expected = spec.liberty.cmos_output_max_transition_UI / (spec.rx.rate_Gbps[lib.corner] * 1e9) / TIME_UNIT_S
        if p.max_transition is None or not _close(p.max_transition, expected, 1e-6):
            problems.append(f"{where} pin {p.name}: max_transition {p.max_transition}, the spec's limit {expected:.6g} ns")
    return problems
