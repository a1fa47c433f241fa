"""The demo block's SDC and corners (demo/demo.sdc, demo/corners.tcl) against spec.toml [demo].

The committed files are read back by parsers of this file's own (not exitswing.timing_setup's), and
every clock, IO delay, driving cell, load, derate, limit, corner's Liberty and corner's wire RC is
compared with what spec.toml, the ORFS platform's setRC.tcl and config.mk and the kit's process spec
PDF (read here with pypdf directly) say it must be. Then OpenSTA reads them against a small
netlist of kit cells (tests/cases/demo/demo_timing_tiny.v) and shows each corner live, and OpenROAD
takes every corner's wire RC exactly. Damaged copies (the period 1 % off, the derates swapped, a
limit 1 % off, slow paired with the min-RC corner, one layer's RC 1 % off, and each value just past
the compare's tolerance on both sides) must each fail the compare.
"""
from __future__ import annotations

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from exitswing import CELLS_DIR, ROOT, SPEC_FILE
from exitswing.kit import kit_root, tool_env
from exitswing.sim.spec import SpecError
from exitswing.timing_setup import load_demo, write_timing_setup

SDC = ROOT / "demo" / "demo.sdc"
CORNERS_TCL = ROOT / "demo" / "corners.tcl"
TINY = ROOT / "tests" / "cases" / "demo" / "demo_timing_tiny.v"
TINY_TOP = "demo_timing_tiny"
RC_PROC = "demo_corner_rc"
# Both files hold 7 significant digits (rounding <= 5e-7 relative) and OpenROAD stores RC as 32-bit
# floats (6e-8): 1e-6 holds both, and a value 2e-6 off is caught.
REL_TOL = 1e-6
# sta reports with -digits 6 (1e-6 ns on arrivals of 0.1-0.3 ns): the derate ratio to within 1e-4
DERATE_REL_TOL = 1e-4


# ---- what the files must say, read here from the sources ------------------------------------

def spec() -> dict:
    with open(SPEC_FILE, "rb") as fh:
        return tomllib.load(fh)


def flow_file(rel: str) -> Path:
    return Path(os.environ["FLOW_HOME"]) / rel


def setrc_values(text: str) -> dict:
    """{(kind, name, quantity): value} of the platform's setRC.tcl; every command line must be read."""
    out, lines = {}, [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
    for ln in lines:
        if m := re.fullmatch(r"\s*set_layer_rc -layer (\w+) -resistance (\S+) -capacitance (\S+)\s*", ln):
            out["layer", m[1], "resistance"], out["layer", m[1], "capacitance"] = float(m[2]), float(m[3])
        elif m := re.fullmatch(r"\s*set_layer_rc -via (\w+) -resistance (\S+)\s*", ln):
            out["via", m[1], "resistance"] = float(m[2])
        elif m := re.fullmatch(r"\s*set_wire_rc -(signal|clock) -resistance (\S+) -capacitance (\S+)\s*", ln):
            out["wire", m[1], "resistance"], out["wire", m[1], "capacitance"] = float(m[2]), float(m[3])
        else:
            raise AssertionError(f"setRC.tcl line not understood here: {ln!r}")
    return out


def pdf_figures(names: set[str]) -> dict:
    """{figure: (min, target, max)} from the kit's process spec: the token that names the figure, its
    unit, then three numbers."""
    from pypdf import PdfReader
    found = {}
    reader = PdfReader(str(kit_root() / "libs.doc" / "doc" / "SG13G2_os_process_spec.pdf"))
    for page in reader.pages:
        for line in page.extract_text().splitlines():
            tokens = line.split()
            for name in names & set(tokens):
                i = tokens.index(name)
                numbers = tokens[i + 2:i + 5]
                if len(numbers) == 3 and all(re.fullmatch(r"\d+(\.\d+)?", t) for t in numbers):
                    assert name not in found, f"{name} twice in the process spec"
                    found[name] = tuple(float(t) for t in numbers)
    assert set(found) == names, f"process spec lacks {sorted(names - set(found))}"
    return found


def wire_layers() -> list[str]:
    text = flow_file(spec()["demo"]["rc"]["config_file"]).read_text()
    low = re.search(r"^export MIN_ROUTING_LAYER\s*\?=\s*Metal(\d)\s*$", text, re.M)
    high = re.search(r"^export MAX_ROUTING_LAYER\s*\?=\s*Metal(\d)\s*$", text, re.M)
    return [f"Metal{i}" for i in range(int(low[1]), int(high[1]) + 1)]


def expected_rc() -> dict:
    """{rc corner: {(kind, name, quantity): value}}: setRC.tcl x the figure's spread."""
    rc = spec()["demo"]["rc"]
    nominal = setrc_values(flow_file(rc["setrc_file"]).read_text())
    figure_of = {"resistance": rc["resistance_figure"], "capacitance": rc["capacitance_figure"]}
    figures = pdf_figures({f for table in figure_of.values() for f in table.values()})
    wires = wire_layers()
    out = {"nominal": {}, "min": {}, "max": {}}
    for (kind, name, quantity), value in nominal.items():
        layers = wires if kind == "wire" else [name]
        spreads = {figures[figure_of[quantity][layer]] for layer in layers}
        assert len(spreads) == 1, f"{kind} {name} {quantity}: layers of different spread {spreads}"
        low, target, high = spreads.pop()
        out["nominal"][kind, name, quantity] = value
        out["min"][kind, name, quantity] = value * low / target
        out["max"][kind, name, quantity] = value * high / target
    return out


def liberty_header(path: Path) -> dict:
    head = path.read_text()[:6000]
    return {k: v.strip().strip('"') for k, v in re.findall(r"^\s*(\w+)\s*:\s*([^;]+);", head, re.M)} | {
        "capacitive_load_unit": re.search(r"capacitive_load_unit\s*\(([^)]*)\)", head)[1].replace(" ", "")}


# ---- the files, read back ------------------------------------------------------------------------

def tcl_commands(text: str) -> list[tuple[str, list[str], str]]:
    """(command, words, proc it sits in or "") of each command line; comments dropped."""
    out, proc = [], ""
    for line in text.splitlines():
        line = line.split(";#", 1)[0].strip()
        if not line or line.startswith("#"):
            continue
        if m := re.fullmatch(r"proc (\w+) \{\} \{", line):
            proc = m[1]
            continue
        if line == "}":
            proc = ""
            continue
        words = re.findall(r"\[[^\]]*\]|\{[^}]*\}|\"[^\"]*\"|\S+", line)
        out.append((words[0], words[1:], proc))
    return out


def options(words: list[str], flags: tuple[str, ...] = ()) -> tuple[dict, list[str]]:
    """-name value pairs (flags take no value) and the remaining positional words."""
    opts, rest, i = {}, [], 0
    while i < len(words):
        if words[i] in flags:
            opts[words[i]] = True
            i += 1
        elif words[i].startswith("-") and not re.fullmatch(r"-?\d.*", words[i]):
            opts[words[i]] = words[i + 1]
            i += 2
        else:
            rest.append(words[i])
            i += 1
    return opts, rest


def close(a: float, b: float) -> bool:
    return abs(a - b) <= REL_TOL * abs(b)


def sdc_mismatches(text: str) -> list[str]:
    """Every way the SDC text differs from spec.toml [demo]; [] when it says exactly the spec."""
    d = spec()["demo"]
    inputs, outputs, design = "[all_inputs -no_clocks]", "[all_outputs]", "[current_design]"
    bad, seen = [], {}
    want = {  # command: (flags, {option: value}, number or None, target)
        "create_clock": ((), {"-name": d["clock_name"], "-period": d["clock_period_ns"]}, None,
                         f"[get_ports {d['clock_port']}]"),
        "set_input_delay": ((), {"-clock": d["clock_name"]}, d["input_delay_ns"], inputs),
        "set_output_delay": ((), {"-clock": d["clock_name"]}, d["output_delay_ns"], outputs),
        "set_driving_cell": ((), {"-lib_cell": d["driving_cell"], "-pin": d["driving_pin"]}, None, inputs),
        "set_load": ((), {}, d["output_load_fF"] * 1e-3, outputs),
        "set_max_transition": ((), {}, d["max_transition_ns"], design),
        "set_max_capacitance": ((), {}, d["max_capacitance_fF"] * 1e-3, design),
        "set_max_fanout": ((), {}, d["max_fanout"], design),
    }
    derates = {"-early": d["derate_early"], "-late": d["derate_late"]}
    for command, words, _ in tcl_commands(text):
        if command == "set_timing_derate":
            opts, rest = options(words, ("-early", "-late"))
            sides = [s for s in derates if s in opts]
            if len(sides) != 1 or len(rest) != 1 or len(opts) != 1:
                bad.append(f"set_timing_derate {words}: one of -early/-late and one factor, nothing else")
                continue
            seen.setdefault(sides[0], 0)
            seen[sides[0]] += 1
            if not close(float(rest[0]), derates[sides[0]]):
                bad.append(f"derate {sides[0]} {rest[0]}, spec {derates[sides[0]]}")
            continue
        if command not in want:
            bad.append(f"{command}: not a command the spec asks for")
            continue
        seen[command] = seen.get(command, 0) + 1
        flags, opts_want, number, target = want[command]
        opts, rest = options(words, flags)
        for key, value in opts_want.items():
            got = opts.get(key)
            if isinstance(value, str) and got != value:
                bad.append(f"{command} {key} {got}, spec {value}")
            elif not isinstance(value, str) and (got is None or not close(float(got), value)):
                bad.append(f"{command} {key} {got}, spec {value}")
        if set(opts) != set(opts_want):
            bad.append(f"{command} options {sorted(opts)}, spec {sorted(opts_want)}")
        got_number = rest[:-1] if number is not None else []
        if number is not None and (len(got_number) != 1 or not close(float(got_number[0]), number)):
            bad.append(f"{command} value {got_number}, spec {number}")
        if not rest or rest[-1] != target or len(rest) != (2 if number is not None else 1):
            bad.append(f"{command} applies to {rest}, spec {target}")
    for key in list(want) + list(derates):
        if seen.get(key, 0) != 1:
            bad.append(f"{key} set {seen.get(key, 0)} times, the spec sets it once")
    return bad


def corner_rc_of(text: str) -> tuple[dict, list[str]]:
    """{corner: {(kind, name, quantity): value}} of the file's RC proc, and what is malformed."""
    rc, bad = {}, []
    for command, words, proc in tcl_commands(text):
        if command not in ("set_layer_rc", "set_wire_rc"):
            continue
        if proc != RC_PROC:
            bad.append(f"{command} outside proc {RC_PROC} (OpenROAD calls it after linking)")
        opts, rest = options(words, ("-signal", "-clock"))
        corner = opts.pop("-corner", None)
        if command == "set_wire_rc":
            kinds = [k for k in ("-signal", "-clock") if opts.pop(k, None)]
            key = ("wire", kinds[0][1:]) if len(kinds) == 1 else None
        else:
            key = ("via", opts.pop("-via")) if "-via" in opts else ("layer", opts.pop("-layer", None))
        if corner is None or key is None or key[1] is None or rest:
            bad.append(f"{command} {words}: needs -corner, one layer, via or wire kind")
            continue
        for q in ("resistance", "capacitance"):
            if f"-{q}" in opts:
                k = (*key, q)
                if k in rc.setdefault(corner, {}):
                    bad.append(f"{corner} {k} set twice")
                rc[corner][k] = float(opts.pop(f"-{q}"))
        if opts:
            bad.append(f"{command} {words}: unknown options {sorted(opts)}")
    return rc, bad


def corners_mismatches(text: str) -> list[str]:
    """Every way corners.tcl differs from spec.toml [demo.corners] / [demo.rc] and the RC sources."""
    s = spec()
    pairs = s["demo"]["corners"]
    bad = []
    commands = tcl_commands(text)
    defined = [words for c, words, _ in commands if c == "define_corners"]
    if defined != [list(s["corners"])]:
        bad.append(f"define_corners {defined}, spec [corners] {list(s['corners'])}")
    libs = {}
    for command, words, proc in commands:
        if command == "read_liberty":
            opts, rest = options(words)
            libs.setdefault(opts.get("-corner"), []).append(rest[-1].strip("[]").split()[-1])
            if proc:
                bad.append(f"read_liberty inside proc {proc}: it must run before linking")
    cells_dir = ROOT / "cells"
    for corner, pair in pairs.items():
        cell_libs = sorted(p.name for p in cells_dir.glob(f"*/*__{corner}.lib"))
        want = [pair["stdcell_lib"]] + cell_libs
        got_libs = libs.pop(corner, None)
        if got_libs != want:
            bad.append(f"{corner} reads Liberty {got_libs}, spec {want}")
    if libs:
        bad.append(f"Liberty read for corners the spec does not have: {sorted(libs)}")
    rc, malformed = corner_rc_of(text)
    bad += malformed
    sets = expected_rc()
    for corner, pair in pairs.items():
        got, want = rc.pop(corner, {}), sets[pair["rc"]]
        matches = [name for name, values in sets.items()
                   if set(values) == set(got) and all(close(got[k], v) for k, v in values.items())]
        if matches != [pair["rc"]]:
            bad.append(f"{corner} carries the RC set {matches or 'none'}, spec pairs it with {pair['rc']}")
        for k in sorted(set(want) | set(got)):
            if k not in got or k not in want or not close(got[k], want[k]):
                bad.append(f"{corner} {' '.join(k)}: {got.get(k)}, {pair['rc']} RC is {want.get(k)}")
    if rc:
        bad.append(f"RC set for corners the spec does not have: {sorted(rc)}")
    return bad


# ---- the committed files against the spec ----------------------------------------------------

def test_sdc_derates_limits_and_corner_rc_match_the_spec():
    s = spec()
    d = s["demo"]
    assert sdc_mismatches(SDC.read_text()) == []
    assert corners_mismatches(CORNERS_TCL.read_text()) == []
    # the spec's own pairs: the lowest supply and hottest corner with the largest RC, the highest and
    # coldest with the smallest, the other with the platform's nominal set
    corners = s["corners"]
    slowest = min(corners, key=lambda c: (corners[c]["vdd_V"], -corners[c]["temp_C"]))
    fastest = max(corners, key=lambda c: (corners[c]["vdd_V"], -corners[c]["temp_C"]))
    want_rc = {c: "max" if c == slowest else "min" if c == fastest else "nominal" for c in corners}
    assert {c: p["rc"] for c, p in d["corners"].items()} == want_rc
    assert want_rc == {"typical": "nominal", "slow": "max", "fast": "min"}
    # each corner's kit Liberty is characterised at that corner's supply; its units are the SDC's
    # (ns, pF), and the SDC's limits are no looser than the kit's own
    lib_dir = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib"
    for corner, pair in d["corners"].items():
        head = liberty_header(lib_dir / pair["stdcell_lib"])
        assert float(head["nom_voltage"]) == corners[corner]["vdd_V"], corner
        # the kit's typical Liberty is at 25 C, the benches' typical at ngspice's 27 C
        assert abs(float(head["nom_temperature"]) - corners[corner]["temp_C"]) <= 2.0, corner
        assert head["time_unit"] == "1ns" and head["capacitive_load_unit"] == "1,pf", corner
        assert d["max_transition_ns"] <= float(head["default_max_transition"])
        assert d["max_capacitance_fF"] * 1e-3 <= float(head["default_max_capacitance"])
        assert d["max_fanout"] <= float(head["default_max_fanout"])
    # the outputs' load is the line's TX-end capacitor; IO delays and derates are what they claim
    assert d["output_load_fF"] == s["link"]["c_tx_fF"]
    assert d["derate_early"] < 1 < d["derate_late"]
    # the three RC sets differ on every value the process spec spreads
    sets = expected_rc()
    assert all(sets["min"][k] < sets["nominal"][k] < sets["max"][k] for k in sets["nominal"])


def test_committed_files_equal_a_regeneration(tmp_path):
    written = write_timing_setup(tmp_path)
    assert [p.relative_to(tmp_path) for p in written] == [SDC.relative_to(ROOT), CORNERS_TCL.relative_to(ROOT)]
    for path in written:
        assert path.read_text() == (ROOT / path.relative_to(tmp_path)).read_text(), path.name


# ---- the tools read them ---------------------------------------------------------------------

def run_tool(tool: list[str], script: str, run_dir: Path, env: dict | None = None) -> str:
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "run.tcl").write_text(script)
    done = subprocess.run([*tool, str(run_dir / "run.tcl")], cwd=run_dir, env=env or tool_env(),
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (run_dir / "run.log").write_text(log)
    return log


def problems(log: str) -> list[str]:
    # sta and openroad exit 0 on errors: their words are the verdict
    return [ln for ln in log.splitlines()
            if re.match(r"\s*(Error|Warning)\b", ln) or re.search(r"\[(ERROR|WARNING|CRITICAL)", ln)]


def paths(log: str) -> list[dict]:
    """Each report_checks path: corner, data arrival time, slack, the capturing clock edge time."""
    out = []
    for block in log.split("Startpoint:")[1:]:
        edges = re.findall(r"^\s*\S+\s+(\S+)\s+clock (\S+) \(rise edge\)", block, re.M)
        out.append({"corner": re.search(r"^Corner: (\S+)", block, re.M)[1],
                    "type": re.search(r"^Path Type: (\S+)", block, re.M)[1],
                    "arrival": float(re.search(r"^\s*(\S+)\s+data arrival time", block, re.M)[1]),
                    "slack": float(re.search(r"^\s*(\S+)\s+slack \(", block, re.M)[1]),
                    "capture_edge": float(edges[-1][0]), "clock": edges[-1][1]})
    return out


def test_opensta_reads_them_and_every_corner_is_live(tmp_path):
    d = spec()["demo"]
    corners = list(d["corners"])
    report = "report_checks -scenes {c} -path_delay {kind} -to [get_pins ff1/D] -format full -digits 6"
    script = "\n".join([
        f"source {CORNERS_TCL}",
        f"read_verilog {TINY}",
        f"link_design {TINY_TOP}",
        f"read_sdc {SDC}",
        *[report.format(c=c, kind="max") for c in corners],
        report.format(c="slow", kind="min"),
        "report_tns",
        "unset_timing_derate",        # the same paths without the SDC's derates
        report.format(c="slow", kind="max"),
        report.format(c="slow", kind="min"),
    ]) + "\n"
    log = run_tool(["sta", "-no_init", "-no_splash", "-exit"], script, tmp_path / "sta")
    assert problems(log) == []
    assert "tns max 0.00" in log
    found = paths(log)
    assert [(p["corner"], p["type"]) for p in found] == [(c, "max") for c in corners] + [
        ("slow", "min"), ("slow", "max"), ("slow", "min")]
    arrival = {p["corner"]: p["arrival"] for p in found[:3]}
    # each corner is live: its own Liberty, slow slower than typical slower than fast
    assert arrival["slow"] > arrival["typical"] > arrival["fast"] > 0
    for p in found[:3]:   # the clock as read: the spec's name and period, and the path closes
        assert p["clock"] == d["clock_name"] and p["capture_edge"] == pytest.approx(d["clock_period_ns"], abs=1e-6)
        assert p["slack"] > 0
    # the derates as read: the late one stretches the setup path, the early one shortens the hold path
    assert found[1]["arrival"] / found[4]["arrival"] == pytest.approx(d["derate_late"], rel=DERATE_REL_TOL)
    assert found[3]["arrival"] / found[5]["arrival"] == pytest.approx(d["derate_early"], rel=DERATE_REL_TOL)


def test_corners_tcl_without_the_kit_says_nokit(tmp_path):
    env = tool_env() | {"PDK_ROOT": str(tmp_path / "nokit")}
    log = run_tool(["sta", "-no_init", "-no_splash", "-exit"], f"source {CORNERS_TCL}\n", tmp_path / "sta", env)
    assert f"nokit: PDK_ROOT={tmp_path / 'nokit'}" in log


def test_openroad_takes_every_corner_rc_exactly(tmp_path):
    lef = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    pairs = spec()["demo"]["corners"]
    sets = expected_rc()
    getters = {("layer", "resistance"): "est::layer_resistance [$tech findLayer {n}] $s",
               ("layer", "capacitance"): "est::layer_capacitance [$tech findLayer {n}] $s",
               ("via", "resistance"): "est::layer_resistance [$tech findLayer {n}] $s",
               ("wire", "resistance"): "est::wire_{w}_resistance $s",
               ("wire", "capacitance"): "est::wire_{w}_capacitance $s"}
    # our cells' LEFs beside the kit's: corners.tcl reads their Liberty, and a Liberty cell with no
    # LEF master is a warning
    ours = [f"read_lef {p}" for p in sorted(CELLS_DIR.glob("*/*.lef"))]
    lines = [f"read_lef {lef / 'sg13g2_tech.lef'}", f"read_lef {lef / 'sg13g2_stdcell.lef'}", *ours,
             f"source {CORNERS_TCL}", f"read_verilog {TINY}", f"link_design {TINY_TOP}", f"read_sdc {SDC}",
             RC_PROC, "set tech [ord::get_db_tech]"]
    for corner, pair in pairs.items():
        lines.append(f"set s [sta::find_scene {corner}]")
        for kind, name, q in sets[pair["rc"]]:
            get = getters[kind, q].format(n=name, w={"signal": "signal", "clock": "clk"}.get(name))
            lines.append(f'puts "rc {corner} {kind} {name} {q} [{get}]"')
    log = run_tool(["openroad", "-no_init", "-no_splash", "-exit"], "\n".join(lines) + "\n", tmp_path / "openroad")
    assert problems(log) == []
    # OpenROAD answers in SI units: ohm/m, F/m, ohm per via; the files hold kohm/um, pF/um, kohm
    to_si = {("layer", "resistance"): 1e9, ("wire", "resistance"): 1e9, ("via", "resistance"): 1e3,
             ("layer", "capacitance"): 1e-6, ("wire", "capacitance"): 1e-6}
    got = {(c, k, n, q): float(v) for c, k, n, q, v in re.findall(r"^rc (\S+) (\S+) (\S+) (\S+) (\S+)$", log, re.M)}
    want = {(c, k, n, q): v * to_si[k, q] for c, p in pairs.items() for (k, n, q), v in sets[p["rc"]].items()}
    assert set(got) == set(want)
    assert [k for k in want if not close(got[k], want[k])] == []
    assert got["slow", "layer", "Metal2", "resistance"] > got["typical", "layer", "Metal2", "resistance"] \
        > got["fast", "layer", "Metal2", "resistance"]


# ---- damaged copies: each must fail the compare ---------------------------------------------

def scaled(text: str, pattern: str, factor: float) -> str:
    """text with the number of the one match of pattern (its group 1) times factor."""
    found = list(re.finditer(pattern, text, re.M))
    assert len(found) == 1, pattern
    m = found[0]
    return text[:m.start(1)] + format(float(m[1]) * factor, ".10g") + text[m.end(1):]


def derates_swapped(text: str) -> str:
    early = re.search(r"^set_timing_derate -early (\S+)$", text, re.M)[1]
    late = re.search(r"^set_timing_derate -late (\S+)$", text, re.M)[1]
    text = re.sub(r"^(set_timing_derate -early) \S+$", rf"\1 {late}", text, flags=re.M)
    return re.sub(r"^(set_timing_derate -late) \S+$", rf"\1 {early}", text, flags=re.M)


def slow_with_min_rc(text: str) -> str:
    """The slow corner's RC lines replaced by the min-RC corner's (fast's) values."""
    fast = [ln.replace("-corner fast", "-corner slow") for ln in text.splitlines() if "_rc -corner fast" in ln]
    out, done = [], False
    for ln in text.splitlines():
        if "_rc -corner slow" in ln:
            if not done:
                out += fast
                done = True
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


PERIOD = r"^create_clock .*-period (\S+)"
MAX_TRANSITION = r"^set_max_transition (\S+)"
METAL3_R_TYPICAL = r"^\s*set_layer_rc -corner typical -layer Metal3 -resistance (\S+)"
DAMAGES = {
    # name: (file, damage, a word the compare must name)
    "period 1 % long": (SDC, lambda t: scaled(t, PERIOD, 1.01), "create_clock -period"),
    "period just past the tolerance, long": (SDC, lambda t: scaled(t, PERIOD, 1 + 2 * REL_TOL), "create_clock -period"),
    "period just past the tolerance, short": (SDC, lambda t: scaled(t, PERIOD, 1 - 2 * REL_TOL), "create_clock -period"),
    "early and late derates swapped": (SDC, derates_swapped, "derate -early"),
    "max_transition 1 % high": (SDC, lambda t: scaled(t, MAX_TRANSITION, 1.01), "set_max_transition value"),
    "max_transition just past the tolerance, low": (SDC, lambda t: scaled(t, MAX_TRANSITION, 1 - 2 * REL_TOL),
                                                    "set_max_transition value"),
    "slow paired with the min-RC corner": (CORNERS_TCL, slow_with_min_rc, "slow carries the RC set ['min']"),
    "Metal3 resistance 1 % high at typical": (CORNERS_TCL, lambda t: scaled(t, METAL3_R_TYPICAL, 1.01),
                                              "typical layer Metal3 resistance"),
    "Metal3 resistance just past the tolerance, low": (CORNERS_TCL, lambda t: scaled(t, METAL3_R_TYPICAL, 1 - 2 * REL_TOL),
                                                       "typical layer Metal3 resistance"),
}


def mismatches(path: Path, text: str) -> list[str]:
    return sdc_mismatches(text) if path == SDC else corners_mismatches(text)


@pytest.mark.parametrize("case", list(DAMAGES))
def test_damaged_copy_fails_the_compare(case):
    path, damage, word = DAMAGES[case]
    text = path.read_text()
    damaged = damage(text)
    assert damaged != text
    found = mismatches(path, damaged)
    assert any(word in m for m in found), found


@pytest.mark.parametrize("factor", [1 + REL_TOL / 2, 1 - REL_TOL / 2])
def test_values_inside_the_tolerance_pass(factor):
    # the other side of each limit: half the tolerance off is still the spec's value
    assert sdc_mismatches(scaled(SDC.read_text(), PERIOD, factor)) == []
    assert corners_mismatches(scaled(CORNERS_TCL.read_text(), METAL3_R_TYPICAL, factor)) == []


# ---- the generator refuses a [demo] it cannot write from ---------------------------------------

SPEC_DAMAGES = {
    "an unknown key": ("clock_period_ns = 1.25", "clock_period_ns = 1.25\nclock_period_ps = 1250.0"),
    "a missing key": ("max_fanout = 8 ", "# max_fanout = 8 "),
    "one RC corner twice": ('rc = "max"', 'rc = "min"'),
    "a corner [corners] does not have": ("\nfast = { stdcell_lib", "\nff = { stdcell_lib"),
    "an early derate that stretches": ("derate_early = 0.95", "derate_early = 1.05"),
    "an input delay of a whole period": ("input_delay_ns = 0.25", "input_delay_ns = 1.25"),
}


@pytest.mark.parametrize("case", list(SPEC_DAMAGES))
def test_load_demo_refuses_a_broken_section(case, tmp_path):
    old, new = SPEC_DAMAGES[case]
    text = SPEC_FILE.read_text()
    assert text.count(old) == 1, old
    broken = tmp_path / "spec.toml"
    broken.write_text(text.replace(old, new))
    load_demo(SPEC_FILE)   # the real one loads
    with pytest.raises(SpecError):   # DemoSpecError, or SpecError for a key
        load_demo(broken)
