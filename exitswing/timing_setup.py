"""The demo block's timing set-up: its SDC and its corners, written from spec.toml [demo].

`write_timing_setup(out_dir)` writes
- out_dir/demo/demo.sdc: the clock, IO delays, driving cell and load, the early/late derates and
  the design limits, each value from [demo] (ns and pF, the kit Liberty's units);
- out_dir/demo/corners.tcl: OpenSTA/OpenROAD Tcl that defines the [corners] corners, reads each
  corner's kit standard-cell Liberty and every cells/*/*__<corner>.lib present when it is written,
  and a proc `demo_corner_rc` that sets each corner's wire RC (set_layer_rc / set_wire_rc).

The wire RC is never typed: the nominal set is parsed from the ORFS platform's setRC.tcl (under
FLOW_HOME) when the files are written, and the min/max sets scale it per layer by the spread
(min / target, max / target) of the kit's process spec figure [demo.rc] names for that layer,
parsed from libs.doc/doc/SG13G2_os_process_spec.pdf. set_wire_rc spreads as the platform's routing
layers (config.mk MIN_ROUTING_LAYER..MAX_ROUTING_LAYER), which must share one spread.

set_layer_rc and set_wire_rc are OpenROAD's (its parasitics estimate) and need a linked design,
while read_liberty must come before linking: so corners.tcl reads the Liberty when sourced and
keeps the RC in a proc that OpenROAD calls after link_design. Plain OpenSTA sources the same file
and takes its parasitics from SPEF instead.

`python3 -m exitswing.timing_setup` writes them into the repository's demo/.
"""
from __future__ import annotations

import os
import re
import shlex
import tomllib
from dataclasses import dataclass
from pathlib import Path

from exitswing import CELLS_DIR, ROOT, SPEC_FILE, kit
from exitswing.signoff.em import pdf_lines, process_spec_pdf
from exitswing.sim.spec import SpecError, _build

SDC_FILE = Path("demo", "demo.sdc")
CORNERS_FILE = Path("demo", "corners.tcl")
RC_CORNERS = ("nominal", "min", "max")
RC_PROC = "demo_corner_rc"
_DIGITS = ".7g"   # every number written to 7 significant digits (float32 keeps about 7)


class DemoSpecError(SpecError):
    """[demo] in spec.toml is missing a key, has an unknown one, or holds a value the SDC cannot use."""


@dataclass(frozen=True)
class DemoCorner:
    name: str           # a [corners] name
    stdcell_lib: str    # file name in the kit's libs.ref/sg13g2_stdcell/lib/
    rc: str             # one of RC_CORNERS


@dataclass(frozen=True)
class DemoRc:
    setrc_file: str           # under FLOW_HOME
    config_file: str          # under FLOW_HOME
    resistance_figure: dict   # layer or via -> process spec figure name
    capacitance_figure: dict  # layer -> process spec figure name


@dataclass(frozen=True)
class Demo:
    clock_port: str
    clock_name: str
    clock_period_ns: float
    input_delay_ns: float
    output_delay_ns: float
    driving_cell: str
    driving_pin: str
    output_load_fF: float
    derate_early: float
    derate_late: float
    max_transition_ns: float
    max_capacitance_fF: float
    max_fanout: int
    corners: tuple[DemoCorner, ...]
    rc: DemoRc


def load_demo(path: Path = SPEC_FILE) -> Demo:
    """[demo] of spec.toml, strictly: a missing or unknown key is an error."""
    with open(path, "rb") as fh:
        raw = tomllib.load(fh)
    if "demo" not in raw:
        raise DemoSpecError(f"{path}: no [demo] section")
    table = dict(raw["demo"])
    corners = table.pop("corners", None)
    rc = table.pop("rc", None)
    if corners is None or rc is None:
        raise DemoSpecError("[demo] needs the sub-tables [demo.corners] and [demo.rc]")
    demo = _build(Demo, table, "demo",
                  corners=tuple(_build(DemoCorner, t, f"demo.corners.{n}", name=n) for n, t in corners.items()),
                  rc=_build(DemoRc, rc, "demo.rc"))
    if [c.name for c in demo.corners] != list(raw["corners"]):
        raise DemoSpecError(f"[demo.corners] {[c.name for c in demo.corners]} must be the [corners] "
                            f"{list(raw['corners'])}, in that order")
    if sorted(c.rc for c in demo.corners) != sorted(RC_CORNERS):
        raise DemoSpecError(f"[demo.corners] rc: each of {RC_CORNERS} once")
    if not 0 < demo.derate_early <= 1 <= demo.derate_late:
        raise DemoSpecError("[demo] derate_early <= 1 <= derate_late (early shortens, late stretches)")
    if not 0 < demo.input_delay_ns < demo.clock_period_ns or not 0 < demo.output_delay_ns < demo.clock_period_ns:
        raise DemoSpecError("[demo] IO delays must lie inside the clock period")
    if not isinstance(demo.max_fanout, int) or demo.max_fanout < 1:
        raise DemoSpecError("[demo] max_fanout: a count")
    return demo


# ---- what the files are made from -------------------------------------------------------------

def flow_home() -> Path:
    """The ORFS flow folder (FLOW_HOME), holding the platforms."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "platforms").is_dir():
        raise FileNotFoundError(f"FLOW_HOME={home!r} is not the ORFS flow folder (no platforms/ in it)")
    return Path(home)


def parse_setrc(text: str) -> dict:
    """The platform's setRC.tcl: {("layer"|"via"|"wire", name): {"resistance": r, "capacitance": c}},
    wires named "signal" / "clock"; values in the file's units (kohm/um, pF/um, kohm per via)."""
    rc = {}
    for line in text.splitlines():
        words = shlex.split(line.split("#", 1)[0])
        if not words:
            continue
        command, args = words[0], words[1:]
        if command == "set_layer_rc":
            opts = dict(zip(args[::2], args[1::2]))
            key = ("via", opts.pop("-via")) if "-via" in opts else ("layer", opts.pop("-layer"))
        elif command == "set_wire_rc":
            kinds = [a[1:] for a in args if a in ("-signal", "-clock")]
            rest = [a for a in args if a not in ("-signal", "-clock")]
            opts = dict(zip(rest[::2], rest[1::2]))
            if len(kinds) != 1:
                raise ValueError(f"setRC.tcl: {line!r} sets neither or both of -signal / -clock")
            key = ("wire", kinds[0])
        else:
            raise ValueError(f"setRC.tcl: unexpected command {command!r}")
        values = {k[1:]: float(opts.pop(k)) for k in ("-resistance", "-capacitance") if k in opts}
        if opts or not values or key in rc:
            raise ValueError(f"setRC.tcl: cannot read {line!r}")
        rc[key] = values
    return rc


def routing_layers(config_text: str) -> list[str]:
    """MIN_ROUTING_LAYER..MAX_ROUTING_LAYER of the platform's config.mk (MetalN names)."""
    bounds = {}
    for name in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        found = re.findall(rf"^\s*export\s+{name}\s*\??=\s*Metal(\d)\s*$", config_text, re.M)
        if len(found) != 1:
            raise ValueError(f"config.mk: {name} set {len(found)} times")
        bounds[name] = int(found[0])
    return [f"Metal{i}" for i in range(bounds["MIN_ROUTING_LAYER"], bounds["MAX_ROUTING_LAYER"] + 1)]


def process_figure(lines, name: str) -> tuple[float, float, float]:
    """(min, target, max) of a process spec figure, from the line that names it followed by its unit
    and three numbers; exactly one such line."""
    pattern = re.compile(rf"(?<![\w/]){re.escape(name)}\s+\S+\s+(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)(?:\s|$)")
    found = [m.groups() for m in map(pattern.search, lines) if m]
    if len(found) != 1:
        raise ValueError(f"process spec: figure {name} found {len(found)} times with min, target and max")
    low, target, high = map(float, found[0])
    if not 0 < low <= target <= high:
        raise ValueError(f"process spec: {name} min {low}, target {target}, max {high} out of order")
    return low, target, high


def rc_sets(demo: Demo) -> tuple[dict, dict]:
    """The wire RC of each RC corner: {rc: {(kind, name): {"resistance": r, "capacitance": c}}}, with
    the factor and figure each value was scaled by: {rc: {(kind, name, quantity): (factor, figure)}}."""
    nominal = parse_setrc((flow_home() / demo.rc.setrc_file).read_text())
    lines = pdf_lines(process_spec_pdf())
    figures = {"resistance": demo.rc.resistance_figure, "capacitance": demo.rc.capacitance_figure}
    spread = {q: {layer: process_figure(lines, fig) for layer, fig in table.items()} for q, table in figures.items()}
    for quantity, table in figures.items():
        given = {n for (kind, n), v in nominal.items() if kind != "wire" and quantity in v}
        if set(table) != given:
            raise DemoSpecError(f"[demo.rc] {quantity}_figure names {sorted(table)}; setRC.tcl sets "
                                f"{quantity} on {sorted(given)}")
    wire_layers = routing_layers((flow_home() / demo.rc.config_file).read_text())
    for quantity, table in spread.items():
        shared = {tuple(table[layer]) for layer in wire_layers}
        if len(shared) != 1:
            raise DemoSpecError(f"routing layers {wire_layers} differ in {quantity} spread: set_wire_rc has no one factor")
    values, why = {}, {}
    for rc in RC_CORNERS:
        values[rc], why[rc] = {}, {}
        for (kind, name), given in nominal.items():
            values[rc][kind, name] = {}
            for quantity, value in given.items():
                low, target, high = spread[quantity][wire_layers[0] if kind == "wire" else name]
                factor = {"nominal": 1.0, "min": low / target, "max": high / target}[rc]
                figure = (f"{figures[quantity][wire_layers[0]]}..{figures[quantity][wire_layers[-1]]}"
                          if kind == "wire" else figures[quantity][name])
                values[rc][kind, name][quantity] = value * factor
                why[rc][kind, name, quantity] = (factor, figure)
    return values, why


# ---- the files ----------------------------------------------------------------------------------

def _n(value: float) -> str:
    return format(value, _DIGITS)


def sdc_text(demo: Demo) -> str:
    inputs = "[all_inputs -no_clocks]"
    return "\n".join([
        "# The demo block's constraints. Written by exitswing/timing_setup.py from spec.toml [demo],",
        "# which says why each value is what it is; do not edit (python3 -m exitswing.timing_setup).",
        "# Units: ns and pF, the kit's sg13g2_stdcell Liberty units.",
        f"create_clock -name {demo.clock_name} -period {_n(demo.clock_period_ns)} [get_ports {demo.clock_port}]",
        f"set_input_delay -clock {demo.clock_name} {_n(demo.input_delay_ns)} {inputs}",
        f"set_output_delay -clock {demo.clock_name} {_n(demo.output_delay_ns)} [all_outputs]",
        f"set_driving_cell -lib_cell {demo.driving_cell} -pin {demo.driving_pin} {inputs}",
        f"set_load {_n(demo.output_load_fF * 1e-3)} [all_outputs]",
        f"set_timing_derate -early {_n(demo.derate_early)}",
        f"set_timing_derate -late {_n(demo.derate_late)}",
        f"set_max_transition {_n(demo.max_transition_ns)} [current_design]",
        f"set_max_capacitance {_n(demo.max_capacitance_fF * 1e-3)} [current_design]",
        f"set_max_fanout {demo.max_fanout} [current_design]",
    ]) + "\n"


def cell_libs(corner: str) -> list[Path]:
    """Every committed Liberty of our cells at this corner."""
    return sorted(CELLS_DIR.glob(f"*/*__{corner}.lib"))


def corners_text(demo: Demo) -> str:
    values, why = rc_sets(demo)
    names = " ".join(c.name for c in demo.corners)
    out = [
        "# The demo block's corners. Written by exitswing/timing_setup.py from spec.toml [demo.corners] and",
        "# [demo.rc]; do not edit (python3 -m exitswing.timing_setup).",
        "# Source it before read_verilog / link_design: it defines the corners and reads each corner's",
        "# Liberty. After linking, OpenROAD calls demo_corner_rc for each corner's wire RC (set_layer_rc and",
        "# set_wire_rc are OpenROAD's and need a linked design; plain OpenSTA reads SPEF instead).",
        "# RC: nominal is the ORFS platform's setRC.tcl as it stands; min / max scale it by the process",
        "# spec's min / target and max / target of the figure named after each line (kohm/um, pF/um, kohm).",
        "set exitswing_pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : \"\"}]",
        f"set exitswing_stdcell_lib_dir [file join $exitswing_pdk_root {kit.KIT_NAME} libs.ref sg13g2_stdcell lib]",
        "if {![file isdirectory $exitswing_stdcell_lib_dir]} {",
        f"  error \"nokit: PDK_ROOT=$exitswing_pdk_root holds no {kit.KIT_NAME} kit (no $exitswing_stdcell_lib_dir)\"",
        "}",
        "set exitswing_root [file normalize [file join [file dirname [info script]] ..]]",
        f"define_corners {names}",
    ]
    for c in demo.corners:
        out.append(f"# {c.name}: {c.stdcell_lib}, rc {c.rc}")
        out.append(f"read_liberty -corner {c.name} [file join $exitswing_stdcell_lib_dir {c.stdcell_lib}]")
        for lib in cell_libs(c.name):
            rel = " ".join(lib.relative_to(ROOT).parts)
            out.append(f"read_liberty -corner {c.name} [file join $exitswing_root {rel}]")
    out.append(f"proc {RC_PROC} {{}} {{")
    for c in demo.corners:
        out.append(f"  # {c.name}: rc {c.rc}")
        for (kind, name), given in values[c.rc].items():
            words = [f"-{q} {_n(v)}" for q, v in given.items()]
            because = ", ".join(f"x {_n(why[c.rc][kind, name, q][0])} {why[c.rc][kind, name, q][1]}" for q in given)
            head = {"layer": f"set_layer_rc -corner {c.name} -layer {name}",
                    "via": f"set_layer_rc -corner {c.name} -via {name}",
                    "wire": f"set_wire_rc -corner {c.name} -{name}"}[kind]
            out.append(f"  {head} {' '.join(words)} ;# {because}")
    out.append("}")
    return "\n".join(out) + "\n"


def write_timing_setup(out_dir: Path) -> list[Path]:
    """demo/demo.sdc and demo/corners.tcl under out_dir (the repository root), from spec.toml [demo]."""
    demo = load_demo()
    written = []
    for rel, text in ((SDC_FILE, sdc_text(demo)), (CORNERS_FILE, corners_text(demo))):
        path = Path(out_dir) / rel
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def main() -> None:
    for path in write_timing_setup(ROOT):
        print(path.relative_to(ROOT))


if __name__ == "__main__":
    main()
