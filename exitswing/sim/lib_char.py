"""The Liberty characteriser: ngspice on a cell's extracted netlist (the sign-off form) at one corner
per Liberty file, over the index points of spec.toml [liberty]; exitswing/liberty.py writes what
this returns. The independent benches that check every entry type are exitswing/sim/lib_independent.py
(ngspice .meas on decks of their own); nothing here is shared with them.

One deck per table point: the DUT with ideal sources on its inputs, settled for [liberty]
settle_ns, a rising input edge, [liberty] hold_ns, a falling input edge, hold_ns. Each input
edge is a linear ramp whose thresholds span the indexed transition:
- CML inputs (INP/INN, CML2CMOS_X1): both legs at once, INP from VDD - swing/2 to VDD and INN
  back (swing: the corner's [rx] swing_mVppd); the index is the 10-90 % time of V(INP) - V(INN)
  and its zero crossing is the input's 50 % point. Y drives an ideal capacitor (the load index).
- CMOS inputs (A, CMOS2CML_X1): A from 0 to VDD; the index is its 20-80 % time, the 50 % point
  VDD/2. OUTP/OUTN drive the reference link of [link] (TX caps, the line, RX caps, the terminations
  to a supply of their own), VBN comes from the bench mirror of [bias]: the arc into the link.

Figures of one edge (rise = the output rising; the input edge that makes it):
- delay: the input's 50 % point to the output's 50 % point, the output's 50 % being the middle of
  its settled levels (Y: the quiet window's levels, which are the rails; a CML output: the
  differential V(OUTP) - V(OUTN), whose settled levels are +-swing/2);
- transition: the output's 20-80 % time between the same settled levels;
- internal energy (pJ, Liberty's rise_power / fall_power): the energy the cell's VDD pin draws
  from the ramp's start to [liberty] energy_window_ns after its end, less the static power of the
  state before the input's 50 % point and after it over their parts of the window, less, on a
  rising CMOS output, the load's C x VDD^2 (the share a timer adds as switching power, half a
  C x VDD^2 per toggle);
- static power (nW, Liberty's leakage_power: with the cell's bias on, all of it is the cell's
  quiescent current): VDD times the VDD pin's mean current over [liberty] quiet_ns before each
  edge (the state before it);
- input capacitance: the charge the input's ideal source delivers over the edge's window (less
  nothing: an input draws no static current), over the source's voltage step (the gate and
  Miller charge the pin takes per transition, as a Liberty pin capacitance means).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from exitswing.sim.benches import SUBSTRATE_PORTS, _bias, _control, _header, _link, _num, _prepare
from exitswing.sim.netlist import Dut
from exitswing.sim.runner import WAVES, read_waves, run_many, write_run_folder
from exitswing.sim.spec import Corner, Spec

CML_SLEW = (0.1, 0.9)       # the CML input index: 10-90 % of the differential
CMOS_SLEW = (0.2, 0.8)      # the kit's slew thresholds (its Liberty: slew_lower/upper_threshold_pct 20/80)


class CharError(RuntimeError):
    pass


@dataclass
class EdgeBench:
    run_dir: Path
    kind: str                 # "cml_in" (CML2CMOS_X1) or "cmos_in" (CMOS2CML_X1)
    corner: Corner
    transition_s: float       # the indexed input transition
    load_F: float | None      # the CMOS output's load (cml_in only)
    ramps: list[tuple[float, float]]   # (start, end) of each input ramp
    input_swing_V: float               # one input source's voltage step


def _ramps(spec: Spec, transition_s: float, slew: tuple[float, float]) -> tuple[list[tuple[float, float]], float]:
    """The two input ramps (rise at settle_ns, fall hold_ns later): each a full linear ramp whose
    thresholds span transition_s; returns them and the stop time."""
    lib = spec.liberty
    full = transition_s / (slew[1] - slew[0])
    t1 = lib.settle_ns * 1e-9
    t2 = t1 + full + lib.hold_ns * 1e-9
    return [(t1, t1 + full), (t2, t2 + full)], t2 + full + lib.hold_ns * 1e-9


def _pwl(ramps: list[tuple[float, float]], low: float, high: float, rising_first: bool) -> str:
    a, b = (low, high) if rising_first else (high, low)
    (r0, r1), (f0, f1) = ramps
    pts = [(0.0, a), (r0, a), (r1, b), (f0, b), (f1, a)]
    return "PWL(" + " ".join(f"{_num(t)} {_num(v)}" for t, v in pts) + ")"


def _tran(spec: Spec, tstop: float) -> str:
    tstep = spec.sim.tstep_ps * 1e-12
    return f".tran {_num(tstep)} {_num(tstop)} 0 {_num(tstep)}"


def _substrate(dut: Dut) -> dict[str, str]:
    return {p: "0" for p in dut.ports if p.lower() in SUBSTRATE_PORTS}


def write_cml_edge_bench(dut: Dut, spec: Spec, corner: Corner, transition_s: float, load_F: float,
                         run_dir: Path) -> EdgeBench:
    """CML2CMOS_X1-like cell (INP INN Y VDD VSS): ideal ramps on both legs, Y into load_F."""
    dut_file = _prepare(dut, run_dir)
    vdd = corner.vdd_V
    leg = spec.rx.swing_mVppd[corner.name] * 1e-3 / 2
    ramps, tstop = _ramps(spec, transition_s, CML_SLEW)
    nets = {"INP": "inp", "INN": "inn", "Y": "y", "VDD": "vdd", "VSS": "0", **_substrate(dut)}
    lines = _header(f"Liberty edge bench: CML input transition {transition_s * 1e12:g} ps (10-90 % of the "
                    f"differential), Y load {load_F * 1e15:g} fF", corner, dut_file)
    lines += [f"VDUT vdd 0 {_num(vdd)}",
              f"VINP inp 0 {_pwl(ramps, vdd - leg, vdd, True)}",
              f"VINN inn 0 {_pwl(ramps, vdd - leg, vdd, False)}",
              dut.instance("XDUT", nets),
              f"CLOAD y 0 {_num(load_F)}"]
    lines += _control(_tran(spec, tstop), ["v(inp)", "v(inn)", "v(y)", "i(vdut)", "i(vinp)", "i(vinn)"])
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)
    return EdgeBench(run_dir, "cml_in", corner, transition_s, load_F, ramps, leg)


def write_cmos_edge_bench(dut: Dut, spec: Spec, corner: Corner, transition_s: float, run_dir: Path) -> EdgeBench:
    """CMOS2CML_X1-like cell (A VBN OUTP OUTN VDD VSS): an ideal ramp on A, the outputs into the link."""
    dut_file = _prepare(dut, run_dir)
    vdd = corner.vdd_V
    ramps, tstop = _ramps(spec, transition_s, CMOS_SLEW)
    nets = {"A": "a", "VBN": "vbn", "OUTP": "txp", "OUTN": "txn", "VDD": "vdd", "VSS": "0", **_substrate(dut)}
    lines = _header(f"Liberty edge bench: A transition {transition_s * 1e12:g} ps (20-80 %), outputs into the "
                    "reference link", corner, dut_file)
    lines += [f"VDUT vdd 0 {_num(vdd)}", f"VTERM vterm 0 {_num(vdd)}", f"VBIAS vbias 0 {_num(vdd)}",
              f"VA a 0 {_pwl(ramps, 0.0, vdd, True)}",
              *_bias(spec, "vbn"),
              dut.instance("XDUT", nets),
              *_link(spec, "vterm")]
    lines += _control(_tran(spec, tstop), ["v(a)", "v(txp)", "v(txn)", "i(vdut)", "i(va)"])
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)
    return EdgeBench(run_dir, "cmos_in", corner, transition_s, None, ramps, vdd)


# ---- measurement ---------------------------------------------------------------------------------

def _crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, rising: bool) -> float:
    """The first time after `after` that v crosses level in the given direction (linear between samples)."""
    i0 = int(np.searchsorted(t, after))
    d = v[i0:] - level
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) if rising else (d[:-1] > 0) & (d[1:] <= 0))[0]
    if not len(idx):
        raise CharError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after * 1e9:.3f} ns")
    k = i0 + idx[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def _integral(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float:
    """The trapezoid integral of v over [t0, t1], its ends interpolated: the cells draw milliwatts
    of static power, so one time step left out or added at an end would be a femtojoule of the
    few tens an edge costs."""
    inner = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inner], [t1]))
    vs = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vs, ts))


def _mean(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float:
    return _integral(t, v, t0, t1) / (t1 - t0)


def measure_edges(bench: EdgeBench, spec: Spec) -> dict:
    """The figures of one table point (see the module text): delay_rise_s, delay_fall_s,
    transition_rise_s, transition_fall_s, energy_rise_J, energy_fall_J, static_W_low /
    static_W_high (the state with the output low / high), input_cap_<pin>_rise_F / _fall_F
    (rise: the pin itself rising)."""
    w = read_waves(bench.run_dir / WAVES)
    t = w["time"]
    vdd = bench.corner.vdd_V
    lib = spec.liberty
    quiet, window = lib.quiet_ns * 1e-9, lib.energy_window_ns * 1e-9
    if bench.kind == "cml_in":
        vin = w["v(inp)"] - w["v(inn)"]
        vout = w["v(y)"]
        in_mid = 0.0
        sources = {"INP": (w["i(vinp)"], True), "INN": (w["i(vinn)"], False)}   # (current, rises with the output)
    else:
        vin = w["v(a)"]
        vout = w["v(txp)"] - w["v(txn)"]
        in_mid = vdd / 2
        sources = {"A": (w["i(va)"], True)}
    p_vdd = -vdd * w["i(vdut)"]           # ngspice: current into the source's + node is positive
    (r0, r1), (f0, f1) = bench.ramps
    tstop = float(t[-1])
    low = _mean(t, vout, r0 - quiet, r0)              # before the rising edge: output low
    high = _mean(t, vout, f0 - quiet, f0)             # before the falling edge: output high
    low_end = _mean(t, vout, tstop - quiet, tstop)    # settled back
    if not high > low:
        raise CharError(f"{bench.run_dir}: the output did not follow the input (low {low:.4g}, high {high:.4g})")
    if abs(low_end - low) > 0.01 * (high - low):
        raise CharError(f"{bench.run_dir}: the output did not settle back (low {low:.4g}, then {low_end:.4g})")
    static_low = _mean(t, p_vdd, r0 - quiet, r0)
    static_high = _mean(t, p_vdd, f0 - quiet, f0)
    static_low_end = _mean(t, p_vdd, tstop - quiet, tstop)
    if abs(static_low_end - static_low) > 0.001 * abs(static_low):
        raise CharError(f"{bench.run_dir}: the static power did not settle ({static_low:.6g} W, then {static_low_end:.6g} W)")
    out = {"static_W_low": static_low, "static_W_high": static_high,
           "output_low_V": low, "output_high_V": high}
    mid = (low + high) / 2
    slew = CMOS_SLEW
    for edge, (e0, e1), rising, p_before, p_after in (("rise", (r0, r1), True, static_low, static_high),
                                                     ("fall", (f0, f1), False, static_high, static_low)):
        t_in = _crossing(t, vin, in_mid, e0, rising)
        t_out = _crossing(t, vout, mid, e0, rising)
        lo_lvl, hi_lvl = (low + slew[0] * (high - low), low + slew[1] * (high - low))
        first, second = (lo_lvl, hi_lvl) if rising else (hi_lvl, lo_lvl)
        t_a = _crossing(t, vout, first, e0, rising)
        t_b = _crossing(t, vout, second, t_a, rising)
        w_end = e1 + window
        energy = _integral(t, p_vdd, e0, w_end) - p_before * (t_in - e0) - p_after * (w_end - t_in)
        if rising and bench.load_F is not None:
            energy -= bench.load_F * vdd ** 2
        out.update({f"delay_{edge}_s": t_out - t_in, f"transition_{edge}_s": t_b - t_a, f"energy_{edge}_J": energy})
        for pin, (current, pin_rises) in sources.items():
            # the pin's own direction at this edge: INN falls while INP rises
            own = "rise" if pin_rises == rising else "fall"
            out[f"input_cap_{pin}_{own}_F"] = abs(_integral(t, current, e0, w_end)) / bench.input_swing_V
    return out


# ---- the tables ----------------------------------------------------------------------------------

def _index(spec: Spec, kind: str) -> tuple[tuple[float, ...], tuple[float, ...] | None]:
    """Index 1 (input transitions, s) and index 2 (loads, F; None for the link-loaded arc)."""
    lib = spec.liberty
    if kind == "cml_in":
        return (tuple(x * 1e-12 for x in lib.cml_input_transition_ps), tuple(x * 1e-15 for x in lib.cmos_output_load_fF))
    return tuple(x * 1e-12 for x in lib.cmos_input_transition_ps), None


@dataclass
class CornerPlan:
    kind: str
    corner: Corner
    benches: dict        # (i, j) -> EdgeBench; j = 0 for the link-loaded arc


def plan_corner(dut: Dut, kind: str, spec: Spec, corner: Corner, out_dir: Path) -> CornerPlan:
    idx1, idx2 = _index(spec, kind)
    benches = {}
    for i, tr in enumerate(idx1):
        if kind == "cml_in":
            for j, load in enumerate(idx2):
                benches[i, j] = write_cml_edge_bench(dut, spec, corner, tr, load, out_dir / f"t{i}_l{j}")
        else:
            benches[i, 0] = write_cmos_edge_bench(dut, spec, corner, tr, out_dir / f"t{i}")
    return CornerPlan(kind, corner, benches)


def _table(figs: dict, key: str, n1: int, n2: int) -> list[list[float]]:
    return [[figs[i, j][key] for j in range(n2)] for i in range(n1)]


def _interp_row(xs: tuple[float, ...], ys: list[float], y: float) -> float | None:
    """The x where a rising row of ys first reaches y (linear between points), None if it never does."""
    for k in range(1, len(xs)):
        if ys[k] >= y:
            return xs[k - 1] + (y - ys[k - 1]) * (xs[k] - xs[k - 1]) / (ys[k] - ys[k - 1])
    return None


def corner_timing(plan: CornerPlan, spec: Spec, input_limit_s: float | None = None) -> dict:
    """The measured tables and figures of one corner in SI units (exitswing/liberty.py converts):
    index_1_s, index_2_F (or None), cell_rise / cell_fall / rise_transition / fall_transition (s),
    rise_energy / fall_energy (J), static_W_low / static_W_high, input_cap_F ({pin: {rise, fall, mean}}),
    max_input_transition_s, and for a CMOS output max_transition_s and max_capacitance_F.

    max_input_transition_s: a CML input's is the largest indexed transition (the range the tables
    cover; the line drives it, no timer); a CMOS input's is input_limit_s, A's drive limit
    (exitswing/sim/a_drive.py: the largest transition at which the eye targets hold), or the
    smallest indexed transition when no drive tried meets them (input_limit_s None)."""
    idx1, idx2 = _index(spec, plan.kind)
    n1, n2 = len(idx1), (len(idx2) if idx2 else 1)
    figs = {k: measure_edges(b, spec) for k, b in plan.benches.items()}
    out = {"kind": plan.kind, "corner": plan.corner.name, "index_1_s": list(idx1),
           "index_2_F": list(idx2) if idx2 else None}
    for name, key in (("cell_rise", "delay_rise_s"), ("cell_fall", "delay_fall_s"),
                      ("rise_transition", "transition_rise_s"), ("fall_transition", "transition_fall_s"),
                      ("rise_energy", "energy_rise_J"), ("fall_energy", "energy_fall_J")):
        out[name] = _table(figs, key, n1, n2)
    # static power and input capacitance: at the first load and the check point's transition
    ci = spec.liberty.check_point["transition_index"]
    ref = figs[ci, 0]
    out["static_W_low"], out["static_W_high"] = ref["static_W_low"], ref["static_W_high"]
    out["input_cap_F"] = {}
    for key in sorted(k for k in ref if k.startswith("input_cap_") and k.endswith("_rise_F")):
        pin = key[len("input_cap_"):-len("_rise_F")]
        rise, fall = ref[f"input_cap_{pin}_rise_F"], ref[f"input_cap_{pin}_fall_F"]
        out["input_cap_F"][pin] = {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
    if plan.kind == "cmos_in":
        out["max_input_transition_s"] = idx1[0] if input_limit_s is None else min(input_limit_s, idx1[-1])
    else:
        out["max_input_transition_s"] = idx1[-1]
    if plan.kind == "cml_in":
        rate = spec.rx.rate_Gbps[plan.corner.name] * 1e9
        limit = spec.liberty.cmos_output_max_transition_UI / rate
        worst = [max(a, b) for a, b in zip(out["rise_transition"][-1], out["fall_transition"][-1])]
        if worst[0] >= limit:
            raise CharError(f"{plan.corner.name}: Y's transition at the smallest load already exceeds {limit * 1e12:.1f} ps")
        cap = _interp_row(idx2, worst, limit)
        out["max_transition_s"] = limit
        out["max_capacitance_F"] = cap if cap is not None else idx2[-1]
    return out


def characterise(netlist: Path, cell: str, kind: str, spec: Spec, out_dir: Path, jobs: int,
                 corners: list[str] | None = None, input_limits_s: dict[str, float | None] | None = None
                 ) -> dict[str, dict]:
    """Every corner's tables (corner_timing) of the cell's netlist; run folders under out_dir.
    input_limits_s: a CMOS-input cell's drive limit per corner (required for that kind)."""
    dut = Dut.from_netlist(netlist, cell)
    corners = corners or list(spec.corners)
    if kind == "cmos_in" and (input_limits_s is None or not set(corners) <= set(input_limits_s)):
        raise CharError("a CMOS input's max_transition needs its drive limit at every corner (exitswing/sim/a_drive.py)")
    plans = {c: plan_corner(dut, kind, spec, spec.corner(c), out_dir / c) for c in corners}
    run_many([b.run_dir for p in plans.values() for b in p.benches.values()], jobs)
    return {c: corner_timing(p, spec, (input_limits_s or {}).get(c)) for c, p in plans.items()}
