"""SPICE benches for a CMOS-to-CML cell. Each writer makes one run folder: deck.cir and the
kit's .spiceinit beside it. Kit models and standard cells are included by path from PDK_ROOT.

Conditions come from spec.toml only. The reference link (textbook problem 3d): the DUT's OUTP/OUTN
drive a TX cap each, one ideal lossless line per leg, an RX cap each and a termination to VDD each.

Supplies, each at the corner's VDD, so that power can be split honestly (the DUT is the
bench-only copy of exitswing.sim.forms.split_load_supply, whose rppd loads hang on a port VDDLOAD):
  VDUT   the DUT's VDD pin: the pre-driver (and the substrate/well ties)
  VLOAD  the DUT's VDDLOAD port: the rppd loads
  VTERM  the RX terminations of the link
  VSSDUT a 0 V source in the DUT's VSS pin, to read what leaves the cell there
  VSTIM  the kit inverter chains (stimulus and reference, not part of the DUT)
  VBIAS  the ideal reference current of the bench mirror that makes VBN
Everything the loads and terminations deliver flows through the pair into the tail: the output
stage's current is I(VLOAD) + I(VTERM).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from exitswing import kit
from exitswing.sim.forms import LOAD_SUPPLY_PORT, split_load_supply
from exitswing.sim.netlist import Dut
from exitswing.sim.prbs import prbs_bits, pwl_points
from exitswing.sim.runner import WAVES, write_run_folder
from exitswing.sim.spec import Corner, Spec

DUT_SUBCKT_FILE = "dut.spice"
# Room after the last measured bit for the driver chain and the DUT (the line delay is added on
# top; the cell's pre-driver and pair take about 200 ps at slow). measure.py raises if the
# measured latency does not fit.
LATENCY_MARGIN_S = 500e-12


def _num(x: float) -> str:
    return f"{x:.9g}"


def stdcell_netlist() -> Path:
    return kit.stdcell_dir() / "spice" / "sg13g2_stdcell.spice"


def _stdcell(name: str) -> Dut:
    return Dut.from_netlist(stdcell_netlist(), name)


def _header(title: str, corner: Corner, dut_file: Path) -> list[str]:
    models = kit.ngspice_dir() / "models"
    return [
        f"* {title}",
        f"* corner {corner.name}: {corner.mos_lib} {corner.res_lib} VDD={corner.vdd_V} V T={corner.temp_C} C",
        f".lib {models / 'cornerMOSlv.lib'} {corner.mos_lib}",
        f".lib {models / 'cornerRES.lib'} {corner.res_lib}",
        f".include {stdcell_netlist()}",
        f".include {dut_file.name}",
        f".temp {_num(corner.temp_C)}",
        "* Runs stalled ('timestep too small', trouble with a supply's branch current) while that",
        "* current idled near the 1 pA default abstol, and post-layout at 16 Gb/s still at 100 pA;",
        "* 1 nA is 1e-6 of the mA measured here; the charge tolerance is cut for the same stalls.",
        "* Gear: trapezoidal integration stalled the same way even then.",
        ".option method=gear abstol=1e-9 chgtol=1e-16",
    ]


def _bias(spec: Spec, vbn: str) -> list[str]:
    b = spec.bias
    return [
        "* bench mirror: ideal reference current into a diode-connected nmos makes VBN",
        f"IREF vbias {vbn} {_num(b.iref_uA * 1e-6)}",
        f"XMBIAS {vbn} {vbn} 0 0 sg13_lv_nmos w={_num(b.diode_w_um)}u l={_num(b.diode_l_um)}u ng={b.diode_ng} m=1",
        f"CVBN {vbn} 0 {_num(b.vbn_decap_pF * 1e-12)}",
    ]


def _link(spec: Spec, vterm: str) -> list[str]:
    """TX caps, one ideal lossless line per leg, RX caps, RX terminations to vterm (VDD).

    The line is ngspice's LTRA with R = G = 0 (its lossless case): L = Z0*TD, C = TD/Z0 per metre,
    LEN = 1. The T element (same waveforms) stalled with trap and took twice as long with gear.
    """
    ln = spec.link
    z0, td = ln.z0_ohm, ln.delay_ns * 1e-9
    model = "line"
    lines = [f"* link: TX cap, ideal lossless line (Z0={_num(z0)} TD={_num(td)}), RX cap, "
             "termination to VDD per leg",
             f".model {model} ltra r=0 g=0 l={_num(z0 * td)} c={_num(td / z0)} len=1"]
    for leg in ("p", "n"):
        tx, rx = f"tx{leg}", f"rx{leg}"
        lines += [
            f"CTX{leg.upper()} {tx} 0 {_num(ln.c_tx_fF * 1e-15)}",
            f"OLINE{leg.upper()} {tx} 0 {rx} 0 {model}",
            f"CRX{leg.upper()} {rx} 0 {_num(ln.c_rx_fF * 1e-15)}",
            f"RTERM{leg.upper()} {rx} {vterm} {_num(ln.rx_term_ohm)}",
        ]
    return lines


# An extracted netlist may bring the substrate out as a port (kpex: `sub!`, the ptap1 net);
# the bench ties it to ground, where the chip's substrate is.
SUBSTRATE_PORTS = ("sub!",)


def dut_nets(dut: Dut, a: str, vbn: str) -> dict[str, str]:
    nets = {"A": a, "VBN": vbn, "OUTP": "txp", "OUTN": "txn", "VDD": "vdd", LOAD_SUPPLY_PORT: "vload",
            "VSS": "vss"}
    nets.update({p: "0" for p in dut.ports if p.lower() in SUBSTRATE_PORTS})
    return nets


def _supplies(vdd_V: float) -> list[str]:
    v = _num(vdd_V)
    return [f"VDUT vdd 0 {v}", f"VLOAD vload 0 {v}", f"VTERM vterm 0 {v}", "VSSDUT vss 0 0",
            f"VSTIM vstim 0 {v}", f"VBIAS vbias 0 {v}"]


SUPPLY_VECTORS = ["i(vdut)", "i(vload)", "i(vterm)", "i(vssdut)"]


def _dut(dut: Dut, a: str, vbn: str) -> str:
    return dut.instance("XDUT", dut_nets(dut, a, vbn))


def bench_dut(netlist: Path, subckt: str, out: Path) -> Dut:
    """The bench-only copy of a DUT netlist with its loads on VDDLOAD (see the module text)."""
    return Dut.from_netlist(split_load_supply(netlist, subckt, out), subckt)


def _driver_chain(spec: Spec, src: str, out: str, prefix: str, cells: tuple[str, ...] | None = None) -> list[str]:
    """The kit cells from src to out: [bench] driver_cells (an even count of inverters: A in phase)
    unless `cells` names others (a drive of exitswing/sim/a_drive.py); none: the ideal source is
    on A itself (a 0 V source joins the two nets)."""
    cells = spec.bench.driver_cells if cells is None else tuple(cells)
    if not cells:
        return [f"V{prefix.upper()}0 {out} {src} 0"]
    nets = [src] + [f"{prefix}{i}" for i in range(1, len(cells))] + [out]
    lines = []
    for i, name in enumerate(cells):
        cell = _stdcell(name)
        output = "Y" if "Y" in cell.ports else "X"      # the kit's inverters drive Y, its buffers X
        lines.append(cell.instance(f"X{prefix.upper()}{i + 1}",
                                   {"A": nets[i], output: nets[i + 1], "VDD": "vstim", "VSS": "0"}))
    return lines


def ref_chain_nets(spec: Spec, prefix: str = "ref") -> list[str]:
    return [f"{prefix}{i}" for i in range(1, spec.bench.ref_stages + 1)]


def kit_ref_chain(spec: Spec, src: str, fanout: int | None = None, prefix: str = "ref") -> list[str]:
    """Reference chain of the kit inverter ([bench] ref_cell, ref_stages), each stage driving the
    next plus (fanout-1) more inverters (the last stage drives `fanout` loads), so every stage sees
    the same FO load; fanout defaults to [bench] ref_fanout, nets are <prefix>1.. (ref_chain_nets)."""
    inv = _stdcell(spec.bench.ref_cell)
    fo = spec.bench.ref_fanout if fanout is None else fanout
    nets = [src] + ref_chain_nets(spec, prefix)
    lines = [f"* reference chain: {spec.bench.ref_stages} x {spec.bench.ref_cell}, FO{fo}"]
    for i in range(1, len(nets)):
        lines.append(inv.instance(f"X{prefix.upper()}{i}", {"A": nets[i - 1], "Y": nets[i], "VDD": "vstim", "VSS": "0"}))
        loads = fo - 1 if i < len(nets) - 1 else fo
        for j in range(loads):
            lines.append(inv.instance(f"X{prefix.upper()}{i}L{j}",
                                      {"A": nets[i], "Y": f"{prefix}{i}l{j}", "VDD": "vstim", "VSS": "0"}))
    return lines


def _control(analysis: str, vectors: list[str]) -> list[str]:
    return [analysis, ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {WAVES} " + " ".join(vectors), ".endc", ".end"]


def _prepare(dut: Dut, run_dir: Path) -> Path:
    run_dir.mkdir(parents=True, exist_ok=True)
    return dut.write_ngspice(run_dir / DUT_SUBCKT_FILE)


def _source_bench(dut: Dut, spec: Spec, corner: Corner, run_dir: Path, title: str,
                  points: list[tuple[float, float]], tstop: float, vectors: list[str],
                  extra: list[str] | tuple = (), driver: tuple[str, ...] | None = None) -> None:
    """A transient deck: the ideal source's PWL `points` through the kit driver chain (`driver`,
    default [bench] driver_cells) into A, the DUT biased by the bench mirror, the link, `extra`
    elements; `vectors` written every tstep."""
    dut_file = _prepare(dut, run_dir)
    lines = _header(title, corner, dut_file)
    lines += [
        *_supplies(corner.vdd_V),
        "VSRC src 0 PWL(" + " ".join(f"{_num(a)} {_num(b)}" for a, b in points) + ")",
        *_driver_chain(spec, "src", "a", "drv", driver),
        *_bias(spec, "vbn"),
        _dut(dut, "a", "vbn"),
        *_link(spec, "vterm"),
        *extra,
    ]
    tstep = spec.sim.tstep_ps * 1e-12
    # tmax = tstep: waveforms are read on a tstep grid, so no output step may be longer.
    lines += _control(f".tran {_num(tstep)} {_num(tstop)} 0 {_num(tstep)}", vectors)
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)


@dataclass
class PrbsBench:
    run_dir: Path
    corner: Corner
    rate_Gbps: float
    ref_chain: bool
    bits: list[int]          # source bits; bit k holds from t0 + k*UI
    t0_s: float
    ui_s: float
    edge_s: float
    first_bit: int           # first measured bit (after settle_ui)
    measured_bits: int       # patterns x period
    period_bits: int
    tstop_s: float
    probes: tuple[str, ...] = ()   # the pair's gates (true, complement) written as v(xdut.<net>)


def probe_vector(net: str) -> str:
    """The wrdata vector of an internal net of the DUT instance (lower case, as read_waves keys it)."""
    return f"v(xdut.{net.lower()})"


def write_prbs_bench(dut: Dut, spec: Spec, corner: Corner, rate_Gbps: float, run_dir: Path,
                     ref_chain: bool = True, patterns: int | None = None, offset_bits: int = 0,
                     probes: tuple[str, ...] = (), extra: list[str] | tuple = (),
                     extra_vectors: list[str] | tuple = (), latency_s: float = LATENCY_MARGIN_S,
                     driver: tuple[str, ...] | None = None, edge_s: float | None = None) -> PrbsBench:
    """PRBS source -> kit inverter chain -> A; DUT biased by the bench mirror; link. A reference
    FO chain on the same source (ref_chain=False leaves it out of runs that only need the eye).
    offset_bits starts the sequence that many bits later (the independent power bench). extra:
    more elements on the link's RX nets (a receiver, exitswing/sim/link.py), extra_vectors written
    too; latency_s: room after the last measured bit beyond the line delay. driver: the kit cells
    from the source to A (default [bench] driver_cells; () puts the source on A); edge_s: the
    source's 0-100 % ramp (default [prbs] edge_ps)."""
    pr = spec.prbs
    patterns = pr.patterns if patterns is None else patterns
    period = 2 ** pr.order - 1
    ui = 1e-9 / rate_Gbps
    edge = pr.edge_ps * 1e-12 if edge_s is None else edge_s
    tail_ui = math.ceil((spec.link.delay_ns * 1e-9 + latency_s) / ui) + 1
    n_bits = pr.settle_ui + patterns * period + tail_ui
    bits = prbs_bits(pr.order, pr.taps, pr.seed, n_bits + offset_bits)[offset_bits:]
    t0 = ui
    tstop = t0 + n_bits * ui
    vectors = ["v(src)", "v(a)", "v(txp)", "v(txn)", "v(rxp)", "v(rxn)", *SUPPLY_VECTORS,
               *(probe_vector(n) for n in probes), *extra_vectors]
    extra = list(extra)
    if ref_chain:
        extra += kit_ref_chain(spec, "src")
        vectors += [f"v({n})" for n in ref_chain_nets(spec)]
    _source_bench(dut, spec, corner, run_dir, f"PRBS {pr.order} bench at {rate_Gbps} Gb/s, sequence from bit "
                  f"{offset_bits}", pwl_points(bits, t0, ui, edge, corner.vdd_V), tstop, vectors, extra, driver)
    return PrbsBench(run_dir, corner, rate_Gbps, ref_chain, bits, t0, ui, edge, pr.settle_ui,
                     patterns * period, period, tstop, tuple(probes))


@dataclass
class DcBench:
    run_dir: Path
    corner: Corner


def write_dc_bench(dut: Dut, spec: Spec, corner: Corner, run_dir: Path) -> DcBench:
    """Operating points with A at 0 and at VDD (one .dc sweep of two points), DUT biased by the
    bench mirror, every supply read."""
    dut_file = _prepare(dut, run_dir)
    lines = _header("DC bench: A at 0 and at VDD", corner, dut_file)
    lines += [
        *_supplies(corner.vdd_V),
        "VA a 0 0",
        *_bias(spec, "vbn"),
        _dut(dut, "a", "vbn"),
        *_link(spec, "vterm"),
    ]
    vectors = ["v(a)", "v(txp)", "v(txn)", "v(rxp)", "v(rxn)", *SUPPLY_VECTORS]
    lines += _control(f".dc VA 0 {_num(corner.vdd_V)} {_num(corner.vdd_V)}", vectors)
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)
    return DcBench(run_dir, corner)


@dataclass
class EdgeBench:
    run_dir: Path
    corner: Corner
    t_rise_s: float          # start of the source's rising step
    t_fall_s: float          # start of the source's falling step
    window_s: float          # time after each step that belongs to it
    edge_s: float


def edge_window_s(spec: Spec) -> float:
    # The RX sees a reflection of the RX cap after three line delays; 1 ns more lets it settle.
    return 3 * spec.link.delay_ns * 1e-9 + 1e-9


def write_edge_bench(dut: Dut, spec: Spec, corner: Corner, run_dir: Path) -> EdgeBench:
    """One rising and one falling step from the ideal source, through the same kit inverter chain
    into A, each after a settled window; plus the reference FO chain."""
    window = edge_window_s(spec)
    edge = spec.prbs.edge_ps * 1e-12
    t_rise = 0.5e-9
    t_fall = t_rise + window
    tstop = t_fall + window
    vdd = corner.vdd_V
    points = [(0.0, 0.0), (t_rise, 0.0), (t_rise + edge, vdd), (t_fall, vdd), (t_fall + edge, 0.0)]
    vectors = ["v(src)", "v(a)", "v(txp)", "v(txn)", "v(rxp)", "v(rxn)", *SUPPLY_VECTORS] + \
        [f"v({n})" for n in ref_chain_nets(spec)]
    _source_bench(dut, spec, corner, run_dir, "single-edge bench: one rising and one falling step on A",
                  points, tstop, vectors, kit_ref_chain(spec, "src"))
    return EdgeBench(run_dir, corner, t_rise, t_fall, window, edge)


@dataclass
class HistoryBench:
    run_dir: Path
    corner: Corner
    edges: list[tuple[float, bool]]   # (start of the source's step, rising) of each replayed edge
    ui_s: float
    edge_s: float
    probes: tuple[str, ...] = ()


def history_bits(spec: Spec, rate_Gbps: float) -> int:
    """Bits of PRBS history replayed before an edge: the line's round trip (a reflection of an
    edge that long ago reaches the TX at this edge's crossing) plus four."""
    return math.ceil(2 * spec.link.delay_ns * 1e-9 * rate_Gbps * 1e9) + 4


def write_history_bench(dut: Dut, spec: Spec, corner: Corner, rate_Gbps: float, sequence: list[int],
                        edge_bits: list[int], run_dir: Path, probes: tuple[str, ...] = ()) -> HistoryBench:
    """Each listed edge of `sequence` (bit index k: bit k differs from bit k-1) replayed on its
    own: a quiet window at the level of the first history bit, the history_bits bits before the
    edge, the edge and settled_run_bits bits after it; the segments follow each other."""
    ui = 1e-9 / rate_Gbps
    edge = spec.prbs.edge_ps * 1e-12
    quiet = edge_window_s(spec)
    n_hist = history_bits(spec, rate_Gbps)
    after = spec.prbs.settled_run_bits
    vdd = corner.vdd_V
    points, edges, t = [(0.0, sequence[edge_bits[0] - n_hist] * vdd)], [], 0.0
    for k in edge_bits:
        if k - n_hist < 0 or k + after > len(sequence) or sequence[k] == sequence[k - 1]:
            raise ValueError(f"bit {k} is not an edge with {n_hist} bits before and {after} after it")
        segment = sequence[k - n_hist:k + after]
        level = segment[0] * vdd
        if points[-1][1] != level:          # step to the quiet level at the start of the window
            points += [(t, points[-1][1]), (t + edge, level)]
        t0 = t + quiet
        for j in range(1, len(segment)):
            if segment[j] != segment[j - 1]:
                tj = t0 + j * ui
                points += [(tj, segment[j - 1] * vdd), (tj + edge, segment[j] * vdd)]
        edges.append((t0 + n_hist * ui, bool(sequence[k])))
        t = t0 + len(segment) * ui
    tstop = t + quiet
    _source_bench(dut, spec, corner, run_dir,
                  f"history bench: {len(edge_bits)} PRBS edges replayed with {n_hist} bits of history",
                  points, tstop, ["v(src)", "v(a)", "v(txp)", "v(txn)", *(probe_vector(n) for n in probes)])
    return HistoryBench(run_dir, corner, edges, ui, edge, tuple(probes))


@dataclass
class InputCapBench:
    run_dir: Path
    corner: Corner
    t_rise_s: float
    t_fall_s: float
    window_s: float
    series_ohm: float        # 0: each ideal source drives its input itself; else through this resistor


INPUT_CAP_WINDOW_S = 400e-12     # after each step: A settles well within it (7 RC at 1 kohm, 60 fF)


def write_input_cap_bench(dut: Dut, spec: Spec, corner: Corner, run_dir: Path,
                          series_ohm: float = 0.0) -> InputCapBench:
    """A driven by an ideal source (one rising, one falling ramp of [prbs] edge_ps), directly or
    through series_ohm; DUT biased by the bench mirror, on the link. Beside it the reference: the
    kit's [bench] cap_ref_cell, driven the same way by a source of its own, loaded by four more."""
    vdd = corner.vdd_V
    edge = spec.prbs.edge_ps * 1e-12
    t_rise, t_fall = 0.2e-9, 0.2e-9 + INPUT_CAP_WINDOW_S
    tstop = t_fall + INPUT_CAP_WINDOW_S
    dut_file = _prepare(dut, run_dir)
    how = f"through {_num(series_ohm)} ohm" if series_ohm else "directly"
    lines = _header(f"input capacitance bench: ideal sources drive A and the reference {how}", corner, dut_file)
    pwl = f"PWL(0 0 {_num(t_rise)} 0 {_num(t_rise + edge)} {_num(vdd)} {_num(t_fall)} {_num(vdd)} {_num(t_fall + edge)} 0)"
    lines += [*_supplies(vdd)]
    for src, node in (("VA", "a"), ("VAREF", "aref")):
        lines += ([f"{src} src{node} 0 {pwl}", f"R{src[1:]} src{node} {node} {_num(series_ohm)}"] if series_ohm
                  else [f"{src} {node} 0 {pwl}"])
    ref = _stdcell(spec.bench.cap_ref_cell)
    lines += [ref.instance("XCAPREF", {"A": "aref", "Y": "yref", "VDD": "vstim", "VSS": "0"})]
    lines += [ref.instance(f"XCAPREFL{i}", {"A": "yref", "Y": f"yref{i}", "VDD": "vstim", "VSS": "0"}) for i in range(4)]
    lines += [*_bias(spec, "vbn"), _dut(dut, "a", "vbn"), *_link(spec, "vterm")]
    tstep = spec.sim.tstep_ps * 1e-12
    vectors = ["v(a)", "v(aref)", "i(va)", "i(varef)"] + (["v(srca)", "v(srcaref)"] if series_ohm else [])
    lines += _control(f".tran {_num(tstep / 10)} {_num(tstop)} 0 {_num(tstep / 10)}", vectors)
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)
    return InputCapBench(run_dir, corner, t_rise, t_fall, INPUT_CAP_WINDOW_S, series_ohm)


@dataclass
class PulseBench:
    run_dir: Path
    corner: Corner
    iso1_start_s: dict[float, float]   # rate -> start of its isolated 1 (after a long run of 0s)
    iso0_start_s: dict[float, float]   # rate -> start of its isolated 0 (after a long run of 1s)
    window_s: float
    edge_s: float


def write_pulse_bench(dut: Dut, spec: Spec, corner: Corner, run_dir: Path,
                      rates: list[float] | None = None) -> PulseBench:
    """Isolated bits through the same driver chain: for each rate (default: [max_rate]'s) one 1
    of one UI after a long run of 0s, then (after a step up) one 0 of one UI after a long run of
    1s; each followed by a quiet window that covers the line's round trip."""
    window = edge_window_s(spec)
    edge = spec.prbs.edge_ps * 1e-12
    vdd = corner.vdd_V
    rates = sorted(spec.max_rate.rates_Gbps if rates is None else rates)
    t = 0.5e-9
    points = [(0.0, 0.0)]
    iso1, iso0 = {}, {}
    for level, starts in ((0.0, iso1), (vdd, iso0)):
        if level > 0:          # step up into the long run of 1s
            points += [(t, 0.0), (t + edge, vdd)]
            t += window
        for rate in rates:
            ui = 1e-9 / rate
            starts[rate] = t
            points += [(t, level), (t + edge, vdd - level), (t + ui, vdd - level), (t + ui + edge, level)]
            t += window
    tstop = t
    _source_bench(dut, spec, corner, run_dir, "isolated-bit bench: one 1 after 0s and one 0 after 1s per rate",
                  points, tstop, ["v(src)", "v(a)", "v(rxp)", "v(rxn)"])
    return PulseBench(run_dir, corner, iso1, iso0, window, edge)
