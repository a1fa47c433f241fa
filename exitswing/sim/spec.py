"""spec.toml as typed dataclasses. Every bench reads its conditions from here.

Loading is strict: a missing or unknown key is an error, so a typo in spec.toml cannot fall
back to a default.
"""
from __future__ import annotations

import dataclasses
import tomllib
from dataclasses import dataclass
from pathlib import Path

from exitswing import SPEC_FILE


# The value of an eye figure (eye_height_*, eye_width_*) when the eye is closed: a closed eye is
# reported as closed, not as a negative number.
CLOSED = "closed"


class SpecError(ValueError):
    """spec.toml is missing a key, has an unknown one, or holds a value no bench may use."""


@dataclass(frozen=True)
class Corner:
    name: str
    mos_lib: str      # section of cornerMOSlv.lib
    res_lib: str      # section of cornerRES.lib
    vdd_V: float
    temp_C: float


@dataclass(frozen=True)
class Link:
    z0_ohm: float
    delay_ns: float
    c_tx_fF: float
    c_rx_fF: float
    rx_term_ohm: float
    rx_term_to: str


@dataclass(frozen=True)
class Prbs:
    order: int
    taps: tuple[int, ...]
    seed: int
    rate_Gbps: float
    edge_ps: float
    settle_ui: int
    patterns: int
    sweep_patterns: int
    settled_run_bits: int


@dataclass(frozen=True)
class Swing:
    min_mVppd: float
    max_mVppd: float


@dataclass(frozen=True)
class MaxRate:
    rates_Gbps: tuple[float, ...]
    eye_fraction_of_min_swing: float


@dataclass(frozen=True)
class Targets:
    eye_rate_Gbps: dict
    eye_height_min_mV: float
    eye_opening_min_UI: float
    skew_max_UI: float
    a_capacitance_max_fF: float
    energy_per_bit_max_pJ: dict
    max_rate_resolution_Gbps: float


@dataclass(frozen=True)
class Agreement:
    settled_delay_abs_ps: float
    swing_rel: float
    tail_current_rel: float
    load_current_rel: float
    power_rel: float
    input_cap_rel: float
    rel_tol: float
    eye_width_abs_ps: float
    rx_delay_abs_ps: float
    rx_dcd_abs_UI: float
    rx_supply_current_rel: float
    rx_eye_height_rel: float
    rx_eye_width_abs_ps: float
    rx_search_steps: int
    rx_bit_errors_rel: float
    rx_bit_errors_abs: int
    link_bit_errors_rel: float
    link_bit_errors_abs: int
    link_latency_abs_ps: float
    link_eye_height_rel: float
    link_eye_width_abs_ps: float
    a_transition_rel: float
    a_transition_abs_ps: float


@dataclass(frozen=True)
class Rx:
    """CML-input cells: stimulus, loads, searches and targets (spec.toml [rx])."""
    edge_ps: float
    load_cell: str
    fanouts: tuple[int, ...]
    rate_Gbps: dict
    swing_mVppd: dict
    max_rate_swings_mVppd: tuple[float, ...]
    rates_Gbps: tuple[float, ...]
    rate_resolution_Gbps: float
    swings_mVppd: tuple[float, ...]
    swing_resolution_mVppd: float
    dcd_max_UI: float
    delay_max_ps: dict
    settle_ui: int
    patterns: int
    sweep_patterns: int
    history_bits: int
    pattern_history_bits: int
    quiet_ns: float
    max_latency_ns: float


@dataclass(frozen=True)
class Liberty:
    """Liberty characterisation and its checks (spec.toml [liberty])."""
    cml_input_transition_ps: tuple[float, ...]
    cmos_input_transition_ps: tuple[float, ...]
    cmos_output_load_fF: tuple[float, ...]
    cmos_output_max_transition_UI: float
    settle_ns: float
    hold_ns: float
    quiet_ns: float
    energy_window_ns: float
    regeneration_rel: float
    regeneration_abs_ps: float
    resim_point: dict
    resim_rel: float
    resim_abs_ps: float
    check_point: dict
    check_rel: float
    check_abs_ps: float
    check_power_rel: float
    check_limit_rel: float
    verilog_point: dict
    a_drive_ramp_ps: tuple[float, ...]       # exitswing/sim/a_drive.py
    a_drive_chains: tuple[tuple[str, ...], ...]


FORMS = ("per_finger", "multi_finger")


@dataclass(frozen=True)
class Extraction:
    signoff_form: str
    other_form: str

    @property
    def forms(self) -> tuple[str, str]:
        return (self.signoff_form, self.other_form)


@dataclass(frozen=True)
class Sim:
    threads: int
    tstep_ps: float


@dataclass(frozen=True)
class Bias:
    iref_uA: float
    diode_w_um: float
    diode_l_um: float
    diode_ng: int
    vbn_decap_pF: float


@dataclass(frozen=True)
class Bench:
    driver_cells: tuple[str, ...]
    stimulus_eye_min_fraction_of_vdd: float
    cap_ref_cell: str
    ref_cell: str
    ref_stages: int
    ref_fanout: int
    sense_min_correlation: float


@dataclass(frozen=True)
class Spec:
    corners: dict[str, Corner]
    extraction: Extraction
    link: Link
    prbs: Prbs
    swing: Swing
    max_rate: MaxRate
    targets: Targets
    agreement: Agreement
    sim: Sim
    bias: Bias
    bench: Bench
    rx: Rx
    liberty: Liberty

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise SpecError(f"unknown corner {name!r}; spec.toml has {sorted(self.corners)}")
        return self.corners[name]


def _build(cls, table: dict, where: str, **extra):
    names = {f.name for f in dataclasses.fields(cls)} - set(extra)
    missing = names - set(table)
    unknown = set(table) - names
    if missing or unknown:
        raise SpecError(f"[{where}] missing {sorted(missing)}, unknown {sorted(unknown)}")
    values = dict(table)
    for f in dataclasses.fields(cls):
        if f.name in values and f.type in ("float",) and isinstance(values[f.name], int):
            values[f.name] = float(values[f.name])
        if f.name in values and isinstance(values[f.name], list):
            values[f.name] = tuple(values[f.name])
    return cls(**values, **extra)


def load_spec(path: Path = SPEC_FILE) -> Spec:
    with open(path, "rb") as fh:
        raw = tomllib.load(fh)
    sections = {"corners", "extraction", "link", "prbs", "swing", "max_rate", "targets", "agreement", "sim", "bias",
                "bench", "rx", "liberty", "library"}
    # read by modules of their own: [library] by exitswing/library.py, [demo] by exitswing/timing_setup.py
    own_readers = {"demo"}
    if not sections <= set(raw) <= sections | own_readers:
        raise SpecError(f"{path}: sections {sorted(raw)}, expected {sorted(sections)} (and {sorted(own_readers)})")
    spec = Spec(
        corners={name: _build(Corner, table, f"corners.{name}", name=name)
                 for name, table in raw["corners"].items()},
        extraction=_build(Extraction, raw["extraction"], "extraction"),
        link=_build(Link, raw["link"], "link"),
        prbs=_build(Prbs, raw["prbs"], "prbs"),
        swing=_build(Swing, raw["swing"], "swing"),
        max_rate=_build(MaxRate, raw["max_rate"], "max_rate"),
        targets=_build(Targets, raw["targets"], "targets"),
        agreement=_build(Agreement, raw["agreement"], "agreement"),
        sim=_build(Sim, raw["sim"], "sim"),
        bias=_build(Bias, raw["bias"], "bias"),
        bench=_build(Bench, raw["bench"], "bench"),
        rx=_build(Rx, raw["rx"], "rx"),
        liberty=_build(Liberty, raw["liberty"], "liberty"),
    )
    # Rules of the field, not preferences: refuse a spec that would break them.
    if spec.sim.threads != 1:
        raise SpecError("[sim] threads must be 1: one thread per ngspice run")
    if spec.link.rx_term_to != "VDD":
        raise SpecError("[link] rx_term_to: the benches terminate to VDD only")
    if len(spec.bench.driver_cells) % 2:
        raise SpecError("[bench] driver_cells: an even count keeps A in phase with the source")
    if sorted(spec.extraction.forms) != sorted(FORMS):
        raise SpecError(f"[extraction] sign-off and other form must be {FORMS}, one each")
    if set(spec.targets.eye_rate_Gbps) != set(spec.corners):
        raise SpecError("[targets] eye_rate_Gbps needs a rate for every corner")
    if not set(spec.targets.energy_per_bit_max_pJ) <= set(spec.corners):
        raise SpecError("[targets] energy_per_bit_max_pJ names a corner that is not in [corners]")
    missing = [r for r in spec.targets.eye_rate_Gbps.values() if r not in spec.max_rate.rates_Gbps]
    if missing:
        raise SpecError(f"[targets] eye rates {missing} are not simulated: add them to [max_rate] rates_Gbps")
    need = spec.max_rate.eye_fraction_of_min_swing * spec.swing.min_mVppd
    if spec.targets.eye_height_min_mV != need:
        raise SpecError(f"[targets] eye_height_min_mV must equal the max-rate eye ({need} mV): one meaning")
    rx = spec.rx
    for name in ("rate_Gbps", "swing_mVppd"):
        if set(getattr(rx, name)) != set(spec.corners):
            raise SpecError(f"[rx] {name} needs a value for every corner")
    if not set(rx.delay_max_ps) <= set(spec.corners):
        raise SpecError("[rx] delay_max_ps names a corner that is not in [corners]")
    if 1 not in rx.fanouts:
        raise SpecError("[rx] fanouts: the figures at the corner's rate are read on the FO1 copy")
    for name, values, listed in (("rate_Gbps", rx.rate_Gbps.values(), rx.rates_Gbps),
                                 ("swing_mVppd", rx.swing_mVppd.values(), rx.swings_mVppd),
                                 ("max_rate_swings_mVppd", rx.max_rate_swings_mVppd, rx.swings_mVppd)):
        if not set(values) <= set(listed):
            raise SpecError(f"[rx] {name}: {sorted(set(values) - set(listed))} are not in the searched list")
    if not 0 < rx.edge_ps * 1e-3 < 1 / max(rx.rates_Gbps):
        raise SpecError("[rx] edge_ps must be shorter than one UI at the highest listed rate")
    lib = spec.liberty
    for name in ("cml_input_transition_ps", "cmos_input_transition_ps", "cmos_output_load_fF"):
        values = getattr(lib, name)
        if len(values) < 5 or list(values) != sorted(set(values)) or values[0] <= 0:
            raise SpecError(f"[liberty] {name}: five or more rising positive index points")
    for name in ("check_point", "verilog_point"):
        point = getattr(lib, name)
        if set(point) != {"transition_index", "load_index"} or not (
                0 <= point["transition_index"] < min(len(lib.cml_input_transition_ps), len(lib.cmos_input_transition_ps))
                and 0 <= point["load_index"] < len(lib.cmos_output_load_fF)):
            raise SpecError(f"[liberty] {name}: transition_index and load_index inside the tables")
    for key, index in (("cml_input_transition_ps", lib.cml_input_transition_ps),
                       ("cmos_input_transition_ps", lib.cmos_input_transition_ps),
                       ("cmos_output_load_fF", lib.cmos_output_load_fF)):
        v = lib.resim_point.get(key)
        if v is None or v in index or not index[0] < v < index[-1]:
            raise SpecError(f"[liberty] resim_point {key}: off the index points, inside the table")
    if not 0 < spec.prbs.seed < 2 ** spec.prbs.order:
        raise SpecError("[prbs] seed must be a non-zero state of `order` bits")
    return spec
