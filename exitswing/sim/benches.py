"""SPICE benches for a CMOS-to-CML cell. Each writer makes one run folder: deck.cir and the
kit's .spiceinit beside it. Kit models and standard cells are included by path from PDK_ROOT.

Conditions come from spec.toml only. The reference link (textbook problem 3d): the DUT's OUTP/OUTN
drive a TX cap each, one ideal lossless line per leg, an RX cap each and a termination to VDD each.

Supplies, so that power can be split honestly:
  VDUT   the DUT's VDD pin and the RX terminations (all of the link current comes from it)
  VSTIM  the kit inverter chains (stimulus and reference, not part of the DUT)
  VBIAS  the ideal reference current of the bench mirror that makes VBN
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from exitswing import kit
from exitswing.sim.netlist import Dut
from exitswing.sim.prbs import prbs_bits, pwl_points
from exitswing.sim.runner import WAVES, write_run_folder
from exitswing.sim.spec import Corner, Spec

DUT_SUBCKT_FILE = "dut.spice"
# Room after the last measured bit for the driver chain and the DUT (the line delay is added on
# top). measure.py raises if the measured latency does not fit.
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
    ]


def _link(spec: Spec, suffix: str, vdd: str) -> list[str]:
    """TX caps, one ideal lossless line per leg, RX caps, RX terminations to the DUT's VDD net.

    The line is ngspice's LTRA with R = G = 0 (its lossless case): L = Z0*TD, C = TD/Z0 per metre,
    LEN = 1. The T element (same waveforms) stalled with trap and took twice as long with gear.
    """
    ln = spec.link
    z0, td = ln.z0_ohm, ln.delay_ns * 1e-9
    model = f"line{suffix}"
    lines = [f"* link{suffix}: TX cap, ideal lossless line (Z0={_num(z0)} TD={_num(td)}), RX cap, "
             "termination to VDD per leg",
             f".model {model} ltra r=0 g=0 l={_num(z0 * td)} c={_num(td / z0)} len=1"]
    for leg in ("p", "n"):
        tx, rx = f"tx{leg}{suffix}", f"rx{leg}{suffix}"
        lines += [
            f"CTX{leg.upper()}{suffix} {tx} 0 {_num(ln.c_tx_fF * 1e-15)}",
            f"OLINE{leg.upper()}{suffix} {tx} 0 {rx} 0 {model}",
            f"CRX{leg.upper()}{suffix} {rx} 0 {_num(ln.c_rx_fF * 1e-15)}",
            f"RTERM{leg.upper()}{suffix} {rx} {vdd} {_num(ln.rx_term_ohm)}",
        ]
    return lines


# An extracted netlist may bring the substrate out as a port (kpex: `sub!`, the ptap1 net);
# the bench ties it to ground, where the chip's substrate is.
SUBSTRATE_PORTS = ("sub!",)


def dut_nets(dut: Dut, a: str, vbn: str, suffix: str, vdd: str) -> dict[str, str]:
    nets = {"A": a, "VBN": vbn, "OUTP": f"txp{suffix}", "OUTN": f"txn{suffix}", "VDD": vdd, "VSS": "0"}
    nets.update({p: "0" for p in dut.ports if p.lower() in SUBSTRATE_PORTS})
    return nets


def _dut(dut: Dut, name: str, a: str, vbn: str, suffix: str, vdd: str) -> str:
    return dut.instance(name, dut_nets(dut, a, vbn, suffix, vdd))


def _driver_chain(spec: Spec, src: str, out: str, prefix: str) -> list[str]:
    """The kit inverters of [bench] driver_cells from src to out (an even count: A in phase)."""
    cells = spec.bench.driver_cells
    nets = [src] + [f"{prefix}{i}" for i in range(1, len(cells))] + [out]
    return [_stdcell(cell).instance(f"X{prefix.upper()}{i + 1}",
                                    {"A": nets[i], "Y": nets[i + 1], "VDD": "vstim", "VSS": "0"})
            for i, cell in enumerate(cells)]


def ref_chain_nets(spec: Spec) -> list[str]:
    return [f"ref{i}" for i in range(1, spec.bench.ref_stages + 1)]


def _ref_chain(spec: Spec, src: str) -> list[str]:
    """Reference chain of the kit inverter, each stage driving the next plus (fanout-1) more
    inverters (the last stage drives `fanout` loads), so every stage sees the same FO load."""
    inv = _stdcell(spec.bench.ref_cell)
    fo = spec.bench.ref_fanout
    nets = [src] + ref_chain_nets(spec)
    lines = [f"* reference chain: {spec.bench.ref_stages} x {spec.bench.ref_cell}, FO{fo}"]
    for i in range(1, len(nets)):
        lines.append(inv.instance(f"XREF{i}", {"A": nets[i - 1], "Y": nets[i], "VDD": "vstim", "VSS": "0"}))
        loads = fo - 1 if i < len(nets) - 1 else fo
        for j in range(loads):
            lines.append(inv.instance(f"XREF{i}L{j}", {"A": nets[i], "Y": f"ref{i}l{j}", "VDD": "vstim", "VSS": "0"}))
    return lines


def _control(analysis: str, vectors: list[str]) -> list[str]:
    return [analysis, ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {WAVES} " + " ".join(vectors), ".endc", ".end"]


def _prepare(dut: Dut, run_dir: Path) -> Path:
    run_dir.mkdir(parents=True, exist_ok=True)
    return dut.write_ngspice(run_dir / DUT_SUBCKT_FILE)


@dataclass
class PrbsBench:
    run_dir: Path
    corner: Corner
    rate_Gbps: float
    tail_on: bool
    ref_chain: bool
    bits: list[int]          # source bits; bit k holds from t0 + k*UI
    t0_s: float
    ui_s: float
    edge_s: float
    first_bit: int           # first measured bit (after settle_ui)
    measured_bits: int       # patterns x period
    period_bits: int
    tstop_s: float


def write_prbs_bench(dut: Dut, spec: Spec, corner: Corner, rate_Gbps: float, run_dir: Path,
                     tail_on: bool = True, ref_chain: bool = True,
                     patterns: int | None = None) -> PrbsBench:
    """PRBS source -> kit inverter chain -> A; DUT; link. A reference FO chain on the same source
    (ref_chain=False leaves it out of runs that only need the eye: it lengthens the run).
    tail_on=False ties VBN to ground (tail off) for the pre-driver-only power."""
    pr = spec.prbs
    patterns = pr.patterns if patterns is None else patterns
    period = 2 ** pr.order - 1
    ui = 1e-9 / rate_Gbps
    edge = pr.edge_ps * 1e-12
    tail_ui = math.ceil((spec.link.delay_ns * 1e-9 + LATENCY_MARGIN_S) / ui) + 1
    n_bits = pr.settle_ui + patterns * period + tail_ui
    bits = prbs_bits(pr.order, pr.taps, pr.seed, n_bits)
    t0 = ui
    tstop = t0 + n_bits * ui
    dut_file = _prepare(dut, run_dir)
    pwl = " ".join(f"{_num(t)} {_num(v)}" for t, v in pwl_points(bits, t0, ui, edge, corner.vdd_V))
    lines = _header(f"PRBS {pr.order} bench at {rate_Gbps} Gb/s, tail {'on' if tail_on else 'off'}",
                    corner, dut_file)
    lines += [
        f"VDUT vdd 0 {_num(corner.vdd_V)}",
        f"VSTIM vstim 0 {_num(corner.vdd_V)}",
        f"VBIAS vbias 0 {_num(corner.vdd_V)}",
        f"VSRC src 0 PWL({pwl})",
        *_driver_chain(spec, "src", "a", "drv"),
    ]
    if tail_on:
        lines += _bias(spec, "vbn")
        lines.append(_dut(dut, "XDUT", "a", "vbn", "", "vdd"))
    else:
        lines.append("* tail off: VBN grounded, the DUT draws pre-driver current only")
        lines.append(_dut(dut, "XDUT", "a", "0", "", "vdd"))
    lines += _link(spec, "", "vdd")
    vectors = ["v(src)", "v(a)", "v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "i(vdut)"]
    if ref_chain:
        lines += _ref_chain(spec, "src")
        vectors += [f"v({n})" for n in ref_chain_nets(spec)]
    tstep = spec.sim.tstep_ps * 1e-12
    # tmax = tstep: the eye is folded on a tstep grid, so no output step may be longer.
    lines += _control(f".tran {_num(tstep)} {_num(tstop)} 0 {_num(tstep)}", vectors)
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)
    return PrbsBench(run_dir, corner, rate_Gbps, tail_on, ref_chain, bits, t0, ui, edge, pr.settle_ui,
                     patterns * period, period, tstop)


@dataclass
class DcBench:
    run_dir: Path
    corner: Corner


def write_dc_bench(dut: Dut, spec: Spec, corner: Corner, run_dir: Path) -> DcBench:
    """Operating points with A at 0 and at VDD (one .dc sweep of two points), for the DUT biased
    by the mirror and for a second copy with VBN grounded (tail off) on its own supply."""
    dut_file = _prepare(dut, run_dir)
    lines = _header("DC bench: A at 0 and at VDD", corner, dut_file)
    lines += [
        f"VDUT vdd 0 {_num(corner.vdd_V)}",
        f"VDUTOFF vdd_off 0 {_num(corner.vdd_V)}",
        f"VBIAS vbias 0 {_num(corner.vdd_V)}",
        "VA a 0 0",
        *_bias(spec, "vbn"),
        _dut(dut, "XDUT", "a", "vbn", "", "vdd"),
        *_link(spec, "", "vdd"),
        "* tail-off copy: VBN grounded",
        _dut(dut, "XDUTOFF", "a", "0", "_off", "vdd_off"),
        *_link(spec, "_off", "vdd_off"),
    ]
    vectors = ["v(a)", "v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "i(vdut)", "i(vdutoff)", "i(vbias)"]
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
    into A, for the biased DUT and a tail-off copy (its own chain and supply); plus the FO chain."""
    window = edge_window_s(spec)
    edge = spec.prbs.edge_ps * 1e-12
    t_rise = 0.5e-9
    t_fall = t_rise + window
    tstop = t_fall + window
    vdd = corner.vdd_V
    dut_file = _prepare(dut, run_dir)
    lines = _header("single-edge bench: one rising and one falling step on A", corner, dut_file)
    lines += [
        f"VDUT vdd 0 {_num(vdd)}",
        f"VDUTOFF vdd_off 0 {_num(vdd)}",
        f"VSTIM vstim 0 {_num(vdd)}",
        f"VBIAS vbias 0 {_num(vdd)}",
        f"VSRC src 0 PWL(0 0 {_num(t_rise)} 0 {_num(t_rise + edge)} {_num(vdd)} "
        f"{_num(t_fall)} {_num(vdd)} {_num(t_fall + edge)} 0)",
        *_driver_chain(spec, "src", "a", "drv"),
        *_bias(spec, "vbn"),
        _dut(dut, "XDUT", "a", "vbn", "", "vdd"),
        *_link(spec, "", "vdd"),
        "* tail-off copy with its own driver chain: pre-driver charge per edge",
        *_driver_chain(spec, "src", "a_off", "drvoff"),
        _dut(dut, "XDUTOFF", "a_off", "0", "_off", "vdd_off"),
        *_link(spec, "_off", "vdd_off"),
        *_ref_chain(spec, "src"),
    ]
    tstep = spec.sim.tstep_ps * 1e-12
    vectors = ["v(src)", "v(a)", "v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "i(vdut)", "v(a_off)",
               "i(vdutoff)"] + [f"v({n})" for n in ref_chain_nets(spec)]
    lines += _control(f".tran {_num(tstep)} {_num(tstop)} 0 {_num(tstep)}", vectors)
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)
    return EdgeBench(run_dir, corner, t_rise, t_fall, window, edge)


@dataclass
class PulseBench:
    run_dir: Path
    corner: Corner
    iso1_start_s: dict[float, float]   # rate -> start of its isolated 1 (after a long run of 0s)
    iso0_start_s: dict[float, float]   # rate -> start of its isolated 0 (after a long run of 1s)
    window_s: float
    edge_s: float


def write_pulse_bench(dut: Dut, spec: Spec, corner: Corner, run_dir: Path) -> PulseBench:
    """Isolated bits through the same driver chain: for each [max_rate] rate one 1 of one UI
    after a long run of 0s, then (after a step up) one 0 of one UI after a long run of 1s; each
    followed by a quiet window that covers the line's round trip."""
    window = edge_window_s(spec)
    edge = spec.prbs.edge_ps * 1e-12
    vdd = corner.vdd_V
    rates = sorted(spec.max_rate.rates_Gbps)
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
    dut_file = _prepare(dut, run_dir)
    lines = _header("isolated-bit bench: one 1 after 0s and one 0 after 1s per rate", corner, dut_file)
    lines += [
        f"VDUT vdd 0 {_num(vdd)}",
        f"VSTIM vstim 0 {_num(vdd)}",
        f"VBIAS vbias 0 {_num(vdd)}",
        "VSRC src 0 PWL(" + " ".join(f"{_num(a)} {_num(b)}" for a, b in points) + ")",
        *_driver_chain(spec, "src", "a", "drv"),
        *_bias(spec, "vbn"),
        _dut(dut, "XDUT", "a", "vbn", "", "vdd"),
        *_link(spec, "", "vdd"),
    ]
    tstep = spec.sim.tstep_ps * 1e-12
    lines += _control(f".tran {_num(tstep)} {_num(tstop)} 0 {_num(tstep)}",
                      ["v(src)", "v(a)", "v(rxp)", "v(rxn)"])
    write_run_folder(run_dir, "\n".join(lines) + "\n", spec.sim.threads)
    return PulseBench(run_dir, corner, iso1, iso0, window, edge)
