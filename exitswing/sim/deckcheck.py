"""Read a written deck back and compare what it would simulate with spec.toml.

The deck text is parsed here on its own (the bench writers are not asked what they meant): every
line must be one this module can read (an element of a kind the benches use, with its nodes and
values; a dot command of the few the benches write; the control block's few commands), else it is a
problem. Each DUT instance is found by its subcircuit name and its ports read from the file the deck
includes; its port nets are followed by name to the supplies, the TX caps, the lines, the RX caps and
the terminations, the bias mirror, and back from A through the kit cells of the driver chain to the
ideal source (the kit cells' ports read from the kit's own standard-cell netlist). Checked against
spec.toml and the corner: the .lib sections from the kit's models, .temp, the options, VDD on every
supply, the source's levels, edges and bit times (and, for a PRBS, that its bits are the spec's PRBS),
the reference chain, the .spiceinit beside the deck. Every element must be explained by one of
these roles: one left over is a problem (a V source holding nothing but a net of its own at VDD is
an idle supply). A missing deck, an unreadable line, an unknown element is a problem, never a pass.

check_deck reads one CMOS-input deck (benches.py, a_drive.py); cell_deck_problems is the build's gate
on every deck characterise_cell simulated (exitswing/build.py). The receiver's decks:
rx_deckcheck.py; the link's: link_deckcheck.py. Both use the parser and the pieces here.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from exitswing import kit
from exitswing.sim.forms import LOAD_SUPPLY_PORT
from exitswing.sim.netlist import Dut, NetlistError, logical_lines, spice_number, to_ngspice
from exitswing.sim.spec import Corner, Spec

# The writers print every value to 9 significant digits, within 5e-9 of itself: values (and the
# differences of two printed times, relative to the times) are compared that closely, no closer.
_REL = 1e-8
_PRINT = _REL
DECK = "deck.cir"
# An extracted netlist brings the substrate out as a port (kpex: sub!, the ptap1 net): on ground.
SUBSTRATE_PORTS = ("sub!",)
# What the writers may put in a deck besides elements, and in its control block; anything else
# (.param, .ic, .nodeset, .options temp=..., an alter in the control block) could change what is
# simulated unseen, so it is a problem.
DOT_COMMANDS = {".lib", ".include", ".temp", ".option", ".model", ".tran", ".dc", ".end"}
OPTION_KEYS = {"method", "abstol", "chgtol"}
CONTROL_COMMANDS = {"run", "wrdata", "set"}
CONTROL_SETS = {"wr_singlescale", "wr_vecnames"}
# The 20-80 % thresholds of the kit's Liberty: a linear 0-100 % ramp's 20-80 % time is 0.6 of it.
SLEW_SPAN = 0.8 - 0.2
# A kit cell of a driver chain: its output port, and whether it inverts (kit names sg13g2_inv_N / buf_N).
_CHAIN_CELL = re.compile(r"^sg13g2_(inv|buf)_\d+$", re.I)


def _same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=_REL, abs_tol=1e-30)


# ---- the parser -------------------------------------------------------------------------------------

@dataclass
class Element:
    name: str                     # as written
    kind: str                     # its first letter, upper case
    nodes: tuple[str, ...]        # lower case; gnd is 0
    value: float | None = None    # R, C, I, a DC V source; an E source's gain
    wave: str | None = None       # "dc", "pwl" or "pulse" for a V source
    points: tuple[tuple[float, float], ...] = ()   # a PWL's (time, level)
    model: str | None = None      # an X line's subcircuit, an O line's model
    params: dict = field(default_factory=dict)      # an X line's name=value
    line: str = ""

    @property
    def key(self) -> str:
        return self.name.upper()


class DeckReadError(ValueError):
    pass


def _node(token: str) -> str:
    t = token.lower()
    return "0" if t == "gnd" else t


_PLAIN = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


def _number(token: str) -> float:
    """A number as SPICE reads it (netlist.spice_number); a plain one, as the PWLs hold, read fast."""
    return float(token) if _PLAIN.match(token) else spice_number(token)


def _wave(name: str, rest: list[str]) -> tuple[str, float | None, tuple]:
    text = " ".join(rest)
    upper = text.upper()
    for kind in ("PWL", "PULSE"):
        if upper.startswith(kind + "("):
            if not text.endswith(")") or text.count("(") != 1 or text.count(")") != 1:
                raise DeckReadError(f"{name}: unreadable {kind}(...)")
            values = [_number(x) for x in text[len(kind) + 1:-1].split()]
            if kind == "PULSE":
                if len(values) != 7:
                    raise DeckReadError(f"{name}: PULSE with {len(values)} values, not 7")
                return "pulse", None, tuple(values)
            if len(values) < 4 or len(values) % 2:
                raise DeckReadError(f"{name}: PWL with {len(values)} values")
            points = tuple(zip(values[0::2], values[1::2]))
            if any(b[0] < a[0] for a, b in zip(points, points[1:])):
                raise DeckReadError(f"{name}: PWL times go back")
            return "pwl", None, points
    if len(rest) == 2 and rest[0].lower() == "dc":
        return "dc", spice_number(rest[1]), ()
    if len(rest) == 1:
        return "dc", spice_number(rest[0]), ()
    raise DeckReadError(f"{name}: unreadable source value {text!r}")


def parse_element(line: str) -> Element:
    """One element line of the kinds the benches write; DeckReadError (or NetlistError for a bad
    number) for anything else."""
    tokens = line.split()
    name, kind = tokens[0], tokens[0][0].upper()
    if kind in "RC":
        if len(tokens) != 4:
            raise DeckReadError(f"{name}: {len(tokens)} fields, a {kind} line has 4")
        return Element(name, kind, (_node(tokens[1]), _node(tokens[2])), spice_number(tokens[3]), line=line)
    if kind == "I":
        if len(tokens) not in (4, 5) or (len(tokens) == 5 and tokens[3].lower() != "dc"):
            raise DeckReadError(f"{name}: unreadable current source")
        return Element(name, kind, (_node(tokens[1]), _node(tokens[2])), spice_number(tokens[-1]), line=line)
    if kind == "V":
        if len(tokens) < 4:
            raise DeckReadError(f"{name}: a V line needs two nodes and a value")
        wave, value, points = _wave(name, tokens[3:])
        return Element(name, kind, (_node(tokens[1]), _node(tokens[2])), value, wave, points, line=line)
    if kind == "E":
        if len(tokens) != 6:
            raise DeckReadError(f"{name}: {len(tokens)} fields, an E line has 6")
        return Element(name, kind, tuple(_node(t) for t in tokens[1:5]), spice_number(tokens[5]), line=line)
    if kind == "O":
        if len(tokens) != 6:
            raise DeckReadError(f"{name}: {len(tokens)} fields, an O line has 6")
        return Element(name, kind, tuple(_node(t) for t in tokens[1:5]), model=tokens[5].lower(), line=line)
    if kind == "X":
        plain = [t for t in tokens if "=" not in t]
        params = [t for t in tokens if "=" in t]
        if len(plain) < 3 or tokens[:len(plain)] != plain:
            raise DeckReadError(f"{name}: an X line needs nodes and a subcircuit before its parameters")
        return Element(name, kind, tuple(_node(t) for t in plain[1:-1]), model=plain[-1].lower(),
                       params={p.split("=", 1)[0].lower(): p.split("=", 1)[1] for p in params}, line=line)
    raise DeckReadError(f"{name}: an element of a kind no bench writes ({kind})")


class Deck:
    """A deck file parsed on its own: dot commands, the control block, elements by name, and which
    elements a check has explained. Reading problems are in `problems` (a missing file included)."""

    def __init__(self, path: Path, control_commands: frozenset[str] | set[str] = CONTROL_COMMANDS):
        self.path = Path(path)
        self.problems: list[str] = []
        self.dots: list[list[str]] = []
        self.control: list[list[str]] = []
        self.elements: dict[str, Element] = {}
        self.explained: set[str] = set()
        self._subckts: dict[str, list[str]] | None = None
        self._sweeps: list[tuple[str, float, float, float]] | None = None
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as err:
            self.problems.append(f"no deck {self.path}" if not self.path.is_file() else f"unreadable deck: {err}")
            return
        state = "deck"
        for line in logical_lines(text):
            text = line.strip()
            if text.startswith("*"):
                continue
            tokens = text.split()
            head = tokens[0].lower()
            if state == "end":
                self.problems.append(f"a line after .end (ngspice ignores it): {text[:80]}")
            elif state == "control":
                if head == ".endc":
                    state = "deck"
                elif head not in control_commands or (head == "set" and (len(tokens) != 2 or tokens[1] not in CONTROL_SETS)):
                    self.problems.append(f"a control command no bench writes: {text[:80]}")
                else:
                    self.control.append(tokens)
            elif head == ".control":
                state = "control"
            elif head.startswith("."):
                if head == ".end":
                    state = "end"
                elif head not in DOT_COMMANDS:
                    self.problems.append(f"a dot command no bench writes: {text[:80]}")
                else:
                    self.dots.append(tokens)
            else:
                try:
                    e = parse_element(text)
                except (DeckReadError, NetlistError, ValueError, IndexError) as err:
                    self.problems.append(f"unreadable line ({err}): {text[:80]}")
                    continue
                if e.key in self.elements:
                    self.problems.append(f"element {e.name} twice")
                self.elements[e.key] = e
        if state == "control":
            self.problems.append("a .control block without .endc")
        if state != "end":
            self.problems.append("no .end")

    # -- lookups
    def of_kind(self, kind: str) -> list[Element]:
        return [e for e in self.elements.values() if e.kind == kind]

    def on(self, net: str) -> list[Element]:
        return [e for e in self.elements.values() if net in e.nodes]

    def instances(self, subckt: str) -> list[Element]:
        return [e for e in self.of_kind("X") if e.model == subckt.lower()]

    def explain(self, *elements: Element) -> None:
        self.explained.update(e.key for e in elements)

    def dot(self, command: str) -> list[list[str]]:
        return [d for d in self.dots if d[0].lower() == command]

    def sweeps(self) -> list[tuple[str, float, float, float]]:
        """(source, start, stop, step) of each .dc line (read once; an unreadable one is a problem)."""
        if self._sweeps is None:
            self._sweeps = []
            for d in self.dot(".dc"):
                try:
                    if len(d) != 5:
                        raise IndexError("a .dc line of one source has 5 fields")
                    self._sweeps.append((d[1].upper(), *(spice_number(x) for x in d[2:5])))
                except (NetlistError, IndexError) as err:
                    self.problems.append(f"unreadable .dc line ({err}): {' '.join(d)}")
        return self._sweeps

    def swept(self, e: Element) -> bool:
        return any(s[0] == e.key for s in self.sweeps())

    def dc_source(self, net: str) -> Element | None:
        """The one DC V source (not swept) from `net` to ground; None when there is none or more."""
        found = [e for e in self.of_kind("V") if e.nodes == (net, "0") and e.wave == "dc" and not self.swept(e)]
        return found[0] if len(found) == 1 else None

    def subckt_ports(self, subckt: str) -> list[str] | None:
        """Ports of `subckt` as the run folder's included files define it (None: not defined)."""
        if self._subckts is None:
            self._subckts = {}
            for d in self.dot(".include"):
                if len(d) != 2:
                    self.problems.append(f"unreadable .include: {' '.join(d)}")
                    continue
                path = Path(d[1])
                if path.is_absolute():
                    if path != stdcell_netlist():
                        self.problems.append(f".include {path}: neither the kit's standard cells nor a file of the run folder")
                    continue
                if path.name != d[1]:
                    self.problems.append(f".include {d[1]}: not a file of the run folder")
                    continue
                self._subckts.update(_subckts_of(self.path.parent / path, self.problems))
        return self._subckts.get(subckt.lower())

    def leftover_problems(self, spec_vdd: float) -> list[str]:
        """Every element no check explained; an idle supply (a DC source at VDD to ground whose net
        nothing else touches) is allowed."""
        problems = []
        for e in self.elements.values():
            if e.key in self.explained:
                continue
            if e.kind == "V" and e.wave == "dc" and e.nodes[1] == "0" and _same(e.value, spec_vdd) \
                    and len(self.on(e.nodes[0])) == 1 and not self.swept(e):
                continue
            problems.append(f"{e.name}: an element no check explains: {e.line[:80]}")
        return problems


def _subckts_of(path: Path, problems: list[str]) -> dict[str, list[str]]:
    """The subcircuits an included DUT file defines; outside them only comments may stand (a
    top-level element in an included file would be simulated unseen)."""
    if not path.is_file():
        problems.append(f".include {path.name}: no such file in the run folder")
        return {}
    out, inside = {}, None
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and inside is None and len(tokens) >= 2:
            inside = tokens[1].lower()
            out[inside] = [t for t in tokens[2:] if "=" not in t]
        elif head == ".ends" and inside is not None:
            inside = None
        elif inside is None and not line.lstrip().startswith("*"):
            problems.append(f"{path.name}: a line outside its subcircuits: {line.strip()[:80]}")
    if inside is not None:
        problems.append(f"{path.name}: .subckt {inside} without .ends")
    return out


def read_deck(deck: Path) -> Deck:
    return Deck(deck)


# ---- the kit's standard cells ------------------------------------------------------------------------

def stdcell_netlist() -> Path:
    return kit.stdcell_dir() / "spice" / "sg13g2_stdcell.spice"


@lru_cache(maxsize=None)
def _kit_cells() -> dict[str, list[str]]:
    """Every subcircuit of the kit's standard-cell netlist: name (lower case) -> ports (upper case)."""
    out = {}
    for line in logical_lines(stdcell_netlist().read_text()):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            out[tokens[1].lower()] = [t.upper() for t in tokens[2:] if "=" not in t]
    return out


def kit_cell_ports(name: str) -> list[str] | None:
    """A kit standard cell's ports, upper case, from the kit's own netlist (None: no such cell)."""
    return _kit_cells().get(name.lower())


def kit_nets(e: Element) -> dict[str, str] | None:
    """Port -> net of an instance of a kit standard cell (None: not a kit cell, or the count is off)."""
    ports = kit_cell_ports(e.model or "")
    if ports is None or len(ports) != len(e.nodes):
        return None
    return dict(zip(ports, e.nodes))


def _output_port(nets: dict[str, str]) -> str | None:
    outs = [p for p in ("Y", "X") if p in nets]
    return outs[0] if len(outs) == 1 else None


# ---- corner, options, .spiceinit, analysis -----------------------------------------------------------

def corner_problems(deck: Deck, corner: Corner) -> list[str]:
    """The corner's .lib sections from the kit's models folder, one .temp, the options."""
    problems = []
    models_dir = kit.ngspice_dir() / "models"
    libs: dict[str, list[str]] = {}
    for d in deck.dot(".lib"):
        if len(d) != 3:
            problems.append(f"unreadable .lib: {' '.join(d)}")
            continue
        path = Path(d[1])
        if path.parent != models_dir:
            problems.append(f".lib {path} is not in the kit's {models_dir}")
        libs.setdefault(path.name, []).append(d[2])
    if libs != {"cornerMOSlv.lib": [corner.mos_lib], "cornerRES.lib": [corner.res_lib]}:
        problems.append(f".lib sections {libs}, spec {corner.mos_lib}/{corner.res_lib} ({corner.name})")
    temps = deck.dot(".temp")
    try:
        values = [spice_number(t[1]) for t in temps]
    except (NetlistError, IndexError):
        values = []
        problems.append(f"unreadable .temp {temps}")
    if len(temps) != 1 or len(values) != 1 or not _same(values[0], corner.temp_C):
        problems.append(f".temp {values}, spec {corner.temp_C} ({corner.name})")
    for d in deck.dot(".option"):
        keys = {t.split("=", 1)[0].lower() for t in d[1:]}
        if not keys <= OPTION_KEYS or any("=" not in t for t in d[1:]):
            problems.append(f".option {' '.join(d[1:])}: only {sorted(OPTION_KEYS)} are the benches'")
    return problems


def spiceinit_problems(deck: Path, spec: Spec) -> list[str]:
    """The kit's .spiceinit beside the deck, pinned to one thread."""
    init = Path(deck).parent / ".spiceinit"
    kit_init = (kit.ngspice_dir() / ".spiceinit").read_text().rstrip("\n")
    if not init.is_file():
        return ["no .spiceinit beside the deck"]
    problems = []
    text = init.read_text()
    if not text.startswith(kit_init):
        problems.append(".spiceinit is not the kit's")
    threads = [ln.split("=", 1)[1].strip() for ln in text.splitlines() if ln.strip().startswith("set num_threads")]
    if threads != [str(spec.sim.threads)] or spec.sim.threads != 1:
        problems.append(f".spiceinit num_threads {threads}, spec {spec.sim.threads}")
    return problems


def analysis_problems(deck: Deck, spec: Spec, tstep_s: float | None) -> tuple[list[str], float | None]:
    """Exactly one analysis: a .tran at the spec's step (tstep_s; tmax the same, from 0), or a .dc;
    returns the problems and the .tran's stop time (None for a .dc)."""
    trans, dcs = deck.dot(".tran"), deck.dot(".dc")
    if len(trans) + len(dcs) != 1:
        return [f"{len(trans)} .tran and {len(dcs)} .dc analyses, the benches write one"], None
    if dcs:
        return [], None
    t = trans[0]
    try:
        values = [spice_number(x) for x in t[1:]]
    except NetlistError:
        return [f"unreadable .tran: {' '.join(t)}"], None
    if len(values) != 4 or tstep_s is None or not (_same(values[0], tstep_s) and values[2] == 0.0
                                                   and _same(values[3], tstep_s)):
        return [f".tran {' '.join(t[1:])}: spec step and tmax {tstep_s} s from 0"], (values[1] if len(values) > 1 else None)
    return [], values[1]


def one_instance(deck: Deck, dut: Dut, why_one: str) -> tuple[list[str], object, dict[str, str]]:
    """(problems, the one instance of dut's subcircuit explained, its nets by port), or (problems,
    None, {}) when there is not exactly one, or its nets do not match the included file's ports."""
    problems, ports = dut_file_problems(deck, dut)
    insts = deck.instances(dut.subckt)
    if len(insts) != 1:
        problems.append(f"{len(insts)} instances of {dut.subckt}, {why_one}")
    if not insts or ports is None or len(insts[0].nodes) != len(ports):
        if insts and ports is not None:
            problems.append(f"{insts[0].name}: {len(insts[0].nodes)} nets for {len(ports)} ports")
        return problems, None, {}
    deck.explain(insts[0])
    return problems, insts[0], dict(zip(ports, insts[0].nodes))


def dut_file_problems(deck: Deck, dut: Dut, extra_ports: tuple[str, ...] = ()) -> tuple[list[str], list[str] | None]:
    """The DUT's subcircuit as the run folder's included file defines it: its ports (upper case) and,
    when `dut` names a netlist, that file is that netlist in ngspice form. extra_ports: a bench-only
    copy's supply ports beyond the DUT's."""
    ports = deck.subckt_ports(dut.subckt)
    if ports is None:
        return [f"no included file defines {dut.subckt}"], None
    problems = []
    want = sorted({p.upper() for p in dut.ports} | {p.upper() for p in extra_ports})
    if sorted(p.upper() for p in ports) != want:
        problems.append(f"{dut.subckt} in the included file has ports {ports}, the DUT {want}")
    if not extra_ports and Path(dut.netlist).is_file():
        files = [deck.path.parent / d[1] for d in deck.dot(".include") if len(d) == 2 and not Path(d[1]).is_absolute()]
        defining = [f for f in files if f.is_file() and dut.subckt.lower() in _subckts_of(f, [])]
        if len(defining) != 1:
            problems.append(f"{len(defining)} included files define {dut.subckt}")
        elif defining[0].read_text() != _ngspice_form(Path(dut.netlist).resolve(), Path(dut.netlist).stat().st_mtime_ns):
            problems.append(f"{defining[0].name} is not {dut.netlist} in ngspice form")
    return problems, [p.upper() for p in ports]


@lru_cache(maxsize=16)
def _ngspice_form(netlist: Path, mtime_ns: int) -> str:
    """A DUT netlist in the ngspice form every bench writes of it (read once per netlist and version)."""
    return to_ngspice(netlist.read_text())


def supply_problems(deck: Deck, net: str, vdd: float, what: str) -> list[str]:
    """`net` held at VDD by a DC source of its own to ground (explained)."""
    if net == "0":
        return [f"{what}: on ground, spec a source at VDD {vdd}"]
    src = deck.dc_source(net)
    if src is None:
        return [f"{what}: {net} is not held by one DC source to ground"]
    deck.explain(src)
    if not _same(src.value, vdd):
        return [f"{what}: {src.name} {src.value:g} V, spec VDD {vdd}"]
    return []


def ground_problems(deck: Deck, net: str, what: str, zero_source: bool) -> list[str]:
    """`net` on ground, or (zero_source) held at 0 V by a source of its own (to read its current)."""
    if net == "0":
        return []
    src = deck.dc_source(net) if zero_source else None
    if src is None:
        return [f"{what}: on {net}, not ground" + (" nor a 0 V source to ground" if zero_source else "")]
    deck.explain(src)
    return [] if src.value == 0.0 else [f"{what}: {src.name} {src.value:g} V, spec 0"]


def kit_cell_problems(deck: Deck, e: Element, vdd: float, what: str) -> list[str]:
    """A kit standard cell instance: VDD at VDD, VSS on ground (the instance explained)."""
    nets = kit_nets(e)
    if nets is None:
        return [f"{what} {e.name}: {e.model} is not a kit standard cell with {len(e.nodes)} ports"]
    deck.explain(e)
    return supply_problems(deck, nets.get("VDD", "?"), vdd, f"{what} {e.name} VDD") + \
        ground_problems(deck, nets.get("VSS", "?"), f"{what} {e.name} VSS", False)


def dangling(deck: Deck, net: str, owner: Element) -> bool:
    """Nothing but `owner` touches `net` (a load's output)."""
    return net != "0" and all(e is owner for e in deck.on(net))


# ---- sources: levels, edges, bit times, the PRBS --------------------------------------------------------

def _close(a, b) -> np.ndarray:
    """Elementwise _same of arrays (values compared up to the 9 digits the writers print)."""
    return np.isclose(np.asarray(a, float), np.asarray(b, float), rtol=_REL, atol=1e-30)


def edges_of(times, levels) -> tuple[list[float], list[float], list[bool]]:
    """(start, 0-100 % duration, rising) of each level change of a PWL."""
    t, v = np.asarray(times, float), np.asarray(levels, float)
    change = ~_close(v[1:], v[:-1])
    return list(t[:-1][change]), list((t[1:] - t[:-1])[change]), list((v[1:] > v[:-1])[change])


def edge_problems(name: str, times, levels, edge_s: float) -> list[str]:
    """Every level change takes edge_s, up to the 9 digits its two times are printed to."""
    starts, ramps, _ = edges_of(times, levels)
    if any(abs(r - edge_s) > _PRINT * (2 * abs(t) + abs(r) + edge_s) for t, r in zip(starts, ramps)):
        return [f"{name}: edges of {sorted({round(r * 1e12, 4) for r in ramps})} ps, spec {edge_s * 1e12:.6g}"]
    return []


def bit_times_problems(name: str, times, levels, ui: float, edge: float) -> list[str]:
    """Each level change takes `edge` and starts on a whole UI from the first (up to the 9 digits the
    times are printed to); the shortest bit is one UI."""
    problems = edge_problems(name, times, levels, edge)
    starts, _, _ = edges_of(times, levels)
    if len(starts) < 2:
        return problems + [f"{name}: fewer than two edges"]
    starts = np.asarray(starts)
    gaps = np.diff(starts)
    bits = np.round(gaps / ui)
    tol = _PRINT * (np.abs(starts[:-1]) + np.abs(starts[1:]))
    if np.any(np.abs(gaps - bits * ui) > tol) or bits.min() != 1:
        problems.append(f"{name}: edges {(gaps / ui).min():.9g} UI apart at the shortest and not on whole UIs of "
                        f"{1e-9 / ui:g} Gb/s")
    return problems


def nrz_bits(times, levels, ui: float, edge: float, tstop: float) -> list[int]:
    """The bits of an NRZ PWL from its first edge to tstop: each bit read after its edge has ended,
    against the middle of the levels."""
    starts, _, _ = edges_of(times, levels)
    if not starts:
        return []
    n = int(math.floor((tstop - starts[0]) / ui + 1e-6))
    at = starts[0] + np.arange(n) * ui + (ui + edge) / 2
    mid = (max(levels) + min(levels)) / 2
    return [int(v > mid) for v in np.interp(at, times, levels)]


def prbs_problems(name: str, bits: list[int], spec: Spec) -> list[str]:
    """The bits are the spec's PRBS: each bit the XOR of the bits `taps` before it ([prbs] taps, the
    Fibonacci LFSR's output), and one period holds every non-zero word of `order` bits once."""
    order, taps = spec.prbs.order, spec.prbs.taps
    period = 2 ** order - 1
    if len(bits) < period + order:
        return [f"{name}: {len(bits)} bits after the first edge, fewer than one PRBS{order} period"]
    problems = []
    bad = [j for j in range(max(taps), len(bits)) if bits[j] != sum(bits[j - t] for t in taps) % 2]
    if bad:
        problems.append(f"{name}: bit {bad[0]} of {len(bits)} after the first edge breaks the PRBS of taps {list(taps)}")
    words = {tuple(bits[k:k + order]) for k in range(period)}
    if len(words) != period or (0,) * order in words:
        problems.append(f"{name}: one period does not hold every non-zero {order}-bit word once")
    return problems


def level_problems(name: str, levels, allowed: tuple[float, ...]) -> list[str]:
    v = np.asarray(levels, float)
    ok = np.zeros(len(v), bool)
    for a in allowed:
        ok |= _close(v, a) | ((v == 0.0) & (a == 0.0))
    wrong = sorted({round(float(x), 9) for x in v[~ok]})
    return [f"{name}: levels {wrong}, spec {list(allowed)}"] if wrong else []


# ---- the CMOS-input benches ------------------------------------------------------------------------------

# Bench kinds of benches.py and a_drive.py, by how A is driven and what the source must be:
#   prbs     the PRBS through the driver chain (main, eye, power, bisection, a drive, the link's TX)
#   history  replayed edges through the driver chain (bit times only: not one PRBS)
#   edge     one rising and one falling step through the driver chain
#   pulse    isolated bits at each listed rate through the driver chain
#   dc       A on a source swept 0 -> VDD
#   incap    A on an ideal ramp; incap_rc the same through a resistor
CHAIN_KINDS = ("prbs", "history", "edge", "pulse")


@dataclass(frozen=True)
class TxExpect:
    """What one CMOS-input deck must be beyond the spec's shared conditions; None: any of the
    benches' values (the legacy read of check_deck)."""
    kind: str | None = None
    rate_Gbps: float | None = None           # prbs, history: the bits' rate
    patterns: int | None = None              # prbs: PRBS periods measured after [prbs] settle_ui
    driver: tuple[str, ...] | None = None    # kit cells from the source to A; None: [bench] driver_cells
    edge_s: float | None = None              # the source's 0-100 % edge; None: [prbs] edge_ps
    ref_chain: bool | None = None            # the kit reference chain on the source
    pulse_rates: tuple[float, ...] = ()      # pulse: the isolated bits' rates
    series_ohm: float | None = None          # incap_rc: A's series resistor


def _walk_to_source(deck: Deck, a_net: str, dut_inst: Element, vdd: float, problems: list[str]):
    """From A back to the ideal source: the kit cells in order from the source, the joins and
    resistors passed, the source; each cell checked (supplies), each inner net touched by nothing else."""
    cells: list[Element] = []
    path: list[Element] = []
    net, came_from = a_net, dut_inst
    for _ in range(64):
        others = [e for e in deck.on(net) if e is not came_from and e is not dut_inst]
        drivers = []
        for e in others:
            nets = kit_nets(e) if e.kind == "X" else None
            if nets is not None and _output_port(nets) and nets[_output_port(nets)] == net:
                drivers.append(("cell", e, nets["A"] if "A" in nets else None))
            elif e.kind == "V" and e.wave in ("pwl", "pulse") and e.nodes == (net, "0"):
                drivers.append(("source", e, None))
            elif e.kind == "V" and e.wave == "dc" and e.value == 0.0 and net in e.nodes and "0" not in e.nodes:
                drivers.append(("join", e, e.nodes[1] if e.nodes[0] == net else e.nodes[0]))
            elif e.kind == "V" and e.nodes == (net, "0") and deck.swept(e):
                drivers.append(("swept", e, None))
            elif e.kind == "R" and net in e.nodes and "0" not in e.nodes:
                drivers.append(("series", e, e.nodes[1] if e.nodes[0] == net else e.nodes[0]))
        if len(drivers) != 1:
            problems.append(f"{net}: {len(drivers)} drivers ({[d[1].name for d in drivers]}), the bench has one")
            return None
        how, e, nxt = drivers[0]
        path.append(e)
        if how in ("source", "swept"):
            return cells[::-1], path, e
        if net != a_net and len(others) != 1:
            problems.append(f"{net}: a chain's inner net also touches {[x.name for x in others if x is not e]}")
        if how == "cell":
            problems.extend(kit_cell_problems(deck, e, vdd, "driver chain"))
            cells.append(e)
        deck.explain(e)
        if nxt is None:
            problems.append(f"{e.name}: no input")
            return None
        net, came_from = nxt, e
    problems.append(f"{a_net}: no source within 64 steps")
    return None


def chain_cell_problems(names: list[str], expected: tuple[str, ...], what: str) -> list[str]:
    """The chain's cells as expected, in order, each an inverter or a buffer, A in phase."""
    problems = []
    if [n.lower() for n in names] != [c.lower() for c in expected]:
        problems.append(f"{what}: kit cells {names} from the source to A, spec {list(expected)}")
    kinds = [_CHAIN_CELL.match(n) for n in names]
    if not all(kinds):
        problems.append(f"{what}: {names} are not all kit inverters or buffers")
    elif sum(k.group(1).lower() == "inv" for k in kinds) % 2:
        problems.append(f"{what}: {names} invert A (an odd count of inverters)")
    return problems


def ref_chains(deck: Deck, src_net: str, cell: str, vdd: float, problems: list[str], what: str) -> list[tuple[int, int]]:
    """Every kit reference chain hanging on src_net (not yet explained): (stages, fanout) of each.
    A chain: stage 1 on the source; each stage's output drives `fanout` inputs of the cell, one of
    them the next stage (whose output drives more), the others loads whose outputs nothing else
    touches; the last stage's output drives `fanout` loads."""
    found = []
    firsts = [e for e in deck.on(src_net) if e.kind == "X" and e.key not in deck.explained
              and (kit_nets(e) or {}).get("A") == src_net]
    for first in firsts:
        if first.model != cell.lower():
            problems.append(f"{what}: {first.name} is {first.model}, spec {cell}")
        problems.extend(kit_cell_problems(deck, first, vdd, what))
        stage, stages, fanouts = first, 1, []
        while True:
            out = (kit_nets(stage) or {}).get(_output_port(kit_nets(stage) or {}) or "Y")
            driven = [e for e in deck.on(out or "?") if e is not stage]
            if any(e.kind != "X" or (kit_nets(e) or {}).get("A") != out for e in driven):
                problems.append(f"{what}: {out} drives something other than cell inputs")
            for e in driven:
                if e.model != cell.lower():
                    problems.append(f"{what}: {e.name} is {e.model}, spec {cell}")
                problems.extend(kit_cell_problems(deck, e, vdd, what))
            fanouts.append(len(driven))
            onward = [e for e in driven if not dangling(deck, (kit_nets(e) or {}).get("Y", "?"), e)]
            if len(onward) > 1:
                problems.append(f"{what}: {out} drives {len(onward)} further stages")
            if not onward:
                break
            stage, stages = onward[0], stages + 1
            if stages > 64:
                problems.append(f"{what}: no end within 64 stages")
                break
        if len(set(fanouts)) != 1:
            problems.append(f"{what} from {first.name}: stages drive {fanouts} inputs, one fanout per chain")
        found.append((stages, fanouts[0] if fanouts else 0))
    return found


def link_problems(deck: Deck, spec: Spec, corner: Corner, nets: dict[str, str], name: str) -> tuple[list[str], dict[str, str]]:
    """OUTP/OUTN each through a TX cap, one lossless line of Z0 and TD, an RX cap and a termination
    to a node held at VDD; returns the problems and port -> the line's far (RX) net."""
    ln = spec.link
    problems, far = [], {}

    def caps(net):
        found = [e for e in deck.of_kind("C") if sorted(e.nodes) == sorted([net, "0"])]
        deck.explain(*found)
        return [e.value for e in found]

    for port in ("OUTP", "OUTN"):
        tx = nets.get(port)
        if tx is None:
            problems.append(f"{name}: no port {port}")
            continue
        c_tx = caps(tx)
        if len(c_tx) != 1 or not _same(c_tx[0], ln.c_tx_fF * 1e-15):
            problems.append(f"{name}.{port}: TX caps {c_tx}, spec {ln.c_tx_fF} fF")
        lines = [e for e in deck.of_kind("O") if e.nodes[0] == tx]
        if len(lines) != 1 or lines[0].nodes[1] != "0" or lines[0].nodes[3] != "0":
            problems.append(f"{name}.{port}: {len(lines)} lines from {tx} (each leg one, its reference on ground)")
            continue
        line = lines[0]
        deck.explain(line)
        rx = line.nodes[2]
        far[port] = rx
        models = [d for d in deck.dot(".model") if len(d) > 2 and d[1].lower() == line.model]
        z0 = td = float("nan")
        if len(models) != 1 or models[0][2].lower() != "ltra":
            problems.append(f"{name}.{port}: line model {line.model}: {len(models)} .model ltra lines")
        else:
            try:
                p = {t.split("=", 1)[0].lower(): spice_number(t.split("=", 1)[1]) for t in models[0][3:]}
                if set(p) != {"r", "g", "l", "c", "len"} or p["r"] != 0.0 or p["g"] != 0.0:
                    problems.append(f"line model {line.model}: {sorted(p)}, r={p.get('r')} g={p.get('g')}: "
                                    "spec an ideal lossless line (r = g = 0, l, c, len)")
                z0, td = math.sqrt(p["l"] / p["c"]), math.sqrt(p["l"] * p["c"]) * p["len"]
            except (NetlistError, IndexError, KeyError, ValueError, ZeroDivisionError):
                problems.append(f"unreadable line model {' '.join(models[0])}")
        if not _same(z0, ln.z0_ohm):
            problems.append(f"{name}.{port}: line Z0 {z0}, spec {ln.z0_ohm}")
        if not _same(td, ln.delay_ns * 1e-9):
            problems.append(f"{name}.{port}: line TD {td}, spec {ln.delay_ns} ns")
        c_rx = caps(rx)
        if len(c_rx) != 1 or not _same(c_rx[0], ln.c_rx_fF * 1e-15):
            problems.append(f"{name}.{port}: RX caps {c_rx}, spec {ln.c_rx_fF} fF")
        rs = [e for e in deck.of_kind("R") if rx in e.nodes]
        term = [e for e in rs if (src := deck.dc_source(e.nodes[1] if e.nodes[0] == rx else e.nodes[0])) is not None
                and _same(src.value, corner.vdd_V)]
        if len(rs) != 1 or len(term) != 1 or not _same(term[0].value, ln.rx_term_ohm):
            problems.append(f"{name}.{port}: RX termination to VDD {[e.value for e in term]} (R on the RX node "
                            f"{[e.name for e in rs]}), spec {ln.rx_term_ohm} ohm")
        for e in rs:            # said above when wrong; explained so that they are not said twice
            src = deck.dc_source(e.nodes[1] if e.nodes[0] == rx else e.nodes[0])
            deck.explain(e, *([src] if src is not None else []))
    if len(set(far.values())) != len(far):
        problems.append(f"{name}: both legs' lines end on one net")
    # the terminations' supply feeds the terminations only (their current is read on it)
    terms = [e for e in deck.of_kind("R") if any(n in e.nodes for n in far.values())]
    for net in {n for e in terms for n in e.nodes if n not in far.values()}:
        others = [e.name for e in deck.on(net) if e.kind != "V" and e not in terms]
        if others:
            problems.append(f"{name}: the terminations' supply {net} also feeds {others}")
    return problems, far


def bias_problems(deck: Deck, spec: Spec, corner: Corner, vbn: str, dut_inst: Element) -> list[str]:
    """VBN from the bench mirror: one reference current from a source at VDD into VBN, one
    diode-connected sg13_lv_nmos of [bias] w, l, ng, one decoupling cap; nothing else on VBN."""
    b = spec.bias
    problems = []
    irefs = [e for e in deck.of_kind("I") if e.nodes[1] == vbn]
    diodes = [e for e in deck.of_kind("X") if e.model == "sg13_lv_nmos" and e.nodes[:2] == (vbn, vbn)]
    decaps = [e for e in deck.of_kind("C") if sorted(e.nodes) == sorted([vbn, "0"])]
    if len(irefs) != 1 or not _same(irefs[0].value, b.iref_uA * 1e-6):
        problems.append(f"VBN reference currents {[e.value for e in irefs]} A, spec {b.iref_uA} uA")
    for e in irefs:
        deck.explain(e)
        problems += supply_problems(deck, e.nodes[0], corner.vdd_V, f"{e.name} (the reference current's supply)")
    if len(diodes) != 1:
        problems.append(f"VBN: {len(diodes)} diode-connected sg13_lv_nmos, the bench mirror has one")
    for d in diodes:
        deck.explain(d)
        p = d.params
        try:
            ok = (len(d.nodes) == 4 and d.nodes[2:] == ("0", "0") and
                  _same(spice_number(p.get("w", "nan")), b.diode_w_um * 1e-6) and
                  _same(spice_number(p.get("l", "nan")), b.diode_l_um * 1e-6) and
                  int(spice_number(p.get("ng", "nan"))) == b.diode_ng and spice_number(p.get("m", "1")) == 1)
        except (NetlistError, ValueError):
            ok = False
        if not ok:
            problems.append(f"{d.name}: {d.line}; spec diode on ground w={b.diode_w_um}u l={b.diode_l_um}u ng={b.diode_ng}")
    if len(decaps) != 1 or not _same(decaps[0].value, b.vbn_decap_pF * 1e-12):
        problems.append(f"VBN decoupling {[e.value for e in decaps]}, spec {b.vbn_decap_pF} pF")
    deck.explain(*decaps)
    extra = [e for e in deck.on(vbn) if e is not dut_inst and not any(e is x for x in irefs + diodes + decaps)]
    if extra:
        problems.append(f"VBN also on {[e.name for e in extra]}")
    return problems


def _source_problems(deck: Deck, src: Element, spec: Spec, corner: Corner, expect: TxExpect, kind: str,
                     tstop: float | None) -> list[str]:
    """The ideal source's levels (0 and VDD), edges, and what its kind asks of its bits."""
    if src.wave != "pwl":
        return [f"{src.name}: a {src.wave} source, the benches write a PWL"]
    times, levels = [p[0] for p in src.points], [p[1] for p in src.points]
    name = src.name
    problems = level_problems(name, levels, (0.0, corner.vdd_V))
    edge = spec.prbs.edge_ps * 1e-12 if expect.edge_s is None else expect.edge_s
    starts, _, rising = edges_of(times, levels)
    if kind in ("prbs", "history") and expect.rate_Gbps is not None:
        ui = 1e-9 / expect.rate_Gbps
        problems += bit_times_problems(name, times, levels, ui, edge)
        if kind == "prbs" and tstop is not None:
            problems += prbs_problems(name, nrz_bits(times, levels, ui, edge, tstop), spec)
            if expect.patterns is not None:
                need = spec.prbs.settle_ui + expect.patterns * (2 ** spec.prbs.order - 1) + spec.link.delay_ns * 1e-9 / ui
                if tstop / ui < need:
                    problems.append(f"{name}: {tstop / ui:.6g} UI simulated, {expect.patterns} PRBS periods after "
                                    f"{spec.prbs.settle_ui} UI and the line's delay need {need:.6g}")
        return problems
    problems += edge_problems(name, times, levels, edge)
    quiet = 3 * spec.link.delay_ns * 1e-9       # the line's round trip and its echo settled
    if kind == "edge":
        if rising != [True, False] or starts[1] - starts[0] < quiet:
            problems.append(f"{name}: edges {list(zip(starts, rising))}, spec one rising then one falling "
                            f"step {quiet:g} s apart or more")
    elif kind == "pulse":
        gaps = np.diff(starts)
        short = sorted(round(g, 15) for g in gaps if g < spec.link.delay_ns * 1e-9)
        want = sorted(round(1e-9 / r, 15) for r in expect.pulse_rates for _ in range(2))
        if len(short) != len(want) or any(not _same(a, b) for a, b in zip(short, want)) or \
                any(g < quiet for g in gaps if g >= spec.link.delay_ns * 1e-9):
            problems.append(f"{name}: pulses of {[g * 1e12 for g in short]} ps, spec one 1 and one 0 of a UI at "
                            f"{list(expect.pulse_rates)} Gb/s, each after {quiet:g} s or more")
    return problems


def tx_problems(deck: Deck, spec: Spec, corner: Corner, dut: Dut, expect: TxExpect = TxExpect()
                ) -> tuple[list[str], dict[str, str]]:
    """Everything of a CMOS-input deck but the leftover elements: corner, options, analysis, the DUT
    and its supplies, the link, the bias, A's drive and its source, the reference chains. Returns the
    problems and the link's far nets by port (OUTP/OUTN -> the RX net)."""
    vdd = corner.vdd_V
    problems = corner_problems(deck, corner) + spiceinit_problems(deck.path, spec)
    found, inst, nets = one_instance(deck, dut, "the bench has one")
    problems += found
    if inst is None:
        return problems + analysis_problems(deck, spec, None)[0], {}
    name = inst.name
    problems += ground_problems(deck, nets.get("VSS", "?"), f"{name}.VSS", True)
    for supply in ("VDD", LOAD_SUPPLY_PORT):
        problems += supply_problems(deck, nets[supply], vdd, f"{name}.{supply}") if supply in nets \
            else [f"{name}: no port {supply}"]
        # a supply of its own: the benches split the cell's power by supply (benches.py)
        if supply in nets and ([e.name for e in deck.on(nets[supply]) if e is not inst and e.kind != "V"]
                               or list(nets.values()).count(nets[supply]) != 1):
            problems.append(f"{name}.{supply}: {nets[supply]} also feeds more than this port")
    for p, net in nets.items():
        if p.lower() in SUBSTRATE_PORTS and net != "0":
            problems.append(f"{name}.{p}: substrate on {net}, not ground")
    link, far = link_problems(deck, spec, corner, nets, name)
    problems += link
    problems += bias_problems(deck, spec, corner, nets["VBN"], inst) if "VBN" in nets else [f"{name}: no port VBN"]

    # A's drive, back to the ideal source
    walk = _walk_to_source(deck, nets.get("A", "?"), inst, vdd, problems)
    if walk is None:
        return problems + analysis_problems(deck, spec, None)[0], far
    cells, path, src = walk
    deck.explain(src)
    names = [c.model for c in cells]
    series = [e for e in path if e.kind == "R"]
    kind = expect.kind
    if kind is None:         # the legacy read: the kind from how A is driven
        kind = "dc" if deck.swept(src) else "incap_rc" if series else \
            "incap" if len(path) == 1 else None
    tstep = spec.sim.tstep_ps * 1e-12 / (10 if (kind or "").startswith("incap") else 1)
    found, tstop = analysis_problems(deck, spec, tstep)
    problems += found
    if kind == "dc":
        sweeps = deck.sweeps()
        if len(sweeps) != 1 or sweeps[0][0] != src.key or \
                not (sweeps[0][1] == 0.0 and _same(sweeps[0][2], vdd) and _same(sweeps[0][3], vdd)):
            problems.append(f"{src.name}: A's sweep {sweeps}, spec 0 and VDD {vdd}")
        if len(path) != 1:
            problems.append(f"A: through {[e.name for e in path[:-1]]}, the DC bench's source is on A")
        return problems, far
    if src.wave != "pwl":
        problems.append(f"{src.name}: A on a {src.wave} source; the transient benches write a PWL")
        return problems, far
    if kind in ("incap", "incap_rc"):
        problems += _cap_bench_problems(deck, spec, corner, src, path, expect, kind)
        return problems, far
    driver = spec.bench.driver_cells if expect.driver is None else tuple(expect.driver)
    problems += chain_cell_problems(names, driver, "driver chain")
    if series:
        problems.append(f"A: reached through {[e.name for e in series]}, spec the kit cells {list(driver)}")
    if kind is not None:
        problems += _source_problems(deck, src, spec, corner, expect, kind, tstop)
    else:
        times, levels = [p[0] for p in src.points], [p[1] for p in src.points]
        problems += edge_problems(src.name, times, levels,
                                  spec.prbs.edge_ps * 1e-12 if expect.edge_s is None else expect.edge_s)
        problems += level_problems(src.name, levels, (0.0, vdd))
    chains = ref_chains(deck, src.nodes[0], spec.bench.ref_cell, vdd, problems, "reference chain")
    want = [(spec.bench.ref_stages, spec.bench.ref_fanout)]
    if expect.ref_chain is not None and chains != (want if expect.ref_chain else []):
        problems.append(f"reference chains (stages, fanout) {chains}, spec {want if expect.ref_chain else []}")
    elif expect.ref_chain is None and chains not in ([], want):
        problems.append(f"reference chains (stages, fanout) {chains}, spec none or {want}")
    return problems, far


def _cap_bench_problems(deck: Deck, spec: Spec, corner: Corner, src: Element, path: list[Element],
                        expect: TxExpect, kind: str) -> list[str]:
    """A on an ideal ramp (directly, or through the series resistor), and beside it the reference:
    [bench] cap_ref_cell driven the same way by a source of its own, loaded by four more."""
    from exitswing.sim.characterise import INPUT_CAP_SERIES_OHM
    vdd = corner.vdd_V
    series_ohm = INPUT_CAP_SERIES_OHM if expect.series_ohm is None else expect.series_ohm
    problems = []
    rs = [e for e in path if e.kind == "R"]
    if [e.kind for e in path] != (["R", "V"] if kind == "incap_rc" else ["V"]) or \
            (rs and not _same(rs[0].value, series_ohm)):
        problems.append(f"A: through {[e.line for e in path[:-1]]}, spec {'a ' + str(series_ohm) + ' ohm resistor' if kind == 'incap_rc' else 'the source itself'}")
    times, levels = [p[0] for p in src.points], [p[1] for p in src.points]
    problems += level_problems(src.name, levels, (0.0, vdd))
    problems += edge_problems(src.name, times, levels, spec.prbs.edge_ps * 1e-12 if expect.edge_s is None else expect.edge_s)
    _, _, rising = edges_of(times, levels)
    if rising != [True, False]:
        problems.append(f"{src.name}: edges {rising}, spec one rising then one falling ramp")
    others = [e for e in deck.of_kind("V") if e.wave == "pwl" and e.key not in deck.explained]
    refs = [e for e in deck.of_kind("X") if e.model == spec.bench.cap_ref_cell.lower() and e.key not in deck.explained]
    drivers = [e for e in refs if any((kit_nets(e) or {}).get("A") == n for o in others for n in (o.nodes[0],)) or
               any(r.kind == "R" and (kit_nets(e) or {}).get("A") in r.nodes for r in deck.of_kind("R"))]
    if len(others) != 1 or len(drivers) != 1:
        return problems + [f"the reference: {len(others)} other sources, {len(drivers)} {spec.bench.cap_ref_cell} driven"]
    ref_src, ref = others[0], drivers[0]
    deck.explain(ref_src)
    if ref_src.points != src.points:
        problems.append(f"{ref_src.name}: not the same ramps as {src.name}")
    a_ref = kit_nets(ref)["A"]
    between = [e for e in deck.on(a_ref) if e is not ref]
    if kind == "incap_rc":
        if len(between) != 1 or between[0].kind != "R" or not _same(between[0].value, series_ohm) or \
                ref_src.nodes[0] not in between[0].nodes:
            problems.append(f"the reference's input {a_ref}: {[e.line for e in between]}, spec {series_ohm} ohm from {ref_src.name}")
        deck.explain(*between)
    elif between != [ref_src]:
        problems.append(f"the reference's input {a_ref}: {[e.name for e in between]}, spec {ref_src.name} itself")
    problems += kit_cell_problems(deck, ref, vdd, "input-capacitance reference")
    out = kit_nets(ref)["Y"]
    loads = [e for e in deck.on(out) if e is not ref]
    if len(loads) != 4 or any(e.model != spec.bench.cap_ref_cell.lower() or (kit_nets(e) or {}).get("A") != out
                              or not dangling(deck, (kit_nets(e) or {}).get("Y", "?"), e) for e in loads):
        problems.append(f"the reference's output {out}: {[e.name for e in loads]}, spec four {spec.bench.cap_ref_cell} loads")
    for e in loads:
        problems += kit_cell_problems(deck, e, vdd, "input-capacitance reference load")
    return problems


def check_deck(deck: Path, spec: Spec, corner: Corner, dut: Dut, expect: TxExpect = TxExpect()) -> list[str]:
    """Mismatches between the CMOS-input deck `deck` (and its .spiceinit, and the DUT file it
    includes) and spec/corner/expect; [] if none. A deck that cannot be read is a problem."""
    d = Deck(deck)
    if not d.path.is_file():
        return d.problems
    try:
        problems, _ = tx_problems(d, spec, corner, dut, expect)
        problems += d.leftover_problems(corner.vdd_V)
    except Exception as err:        # a check that cannot run fails, never passes
        problems = [f"{deck}: the check could not run: {type(err).__name__}: {err}"]
    return d.problems + problems      # d.problems read last: the included files are read while checking


# ---- the build's gate: every deck characterise_cell simulated ----------------------------------------------

def rate_from_tag(tag: str) -> float | None:
    """'12p5Gbps' -> 12.5 (characterise.rate_tag's form), None when not one."""
    m = re.fullmatch(r"(\d+(?:p\d+)?)Gbps", tag)
    return float(m.group(1).replace("p", ".")) if m else None


def on_grid(value: float, step: float) -> bool:
    return abs(value / step - round(value / step)) < 1e-6


def _tag(rate: float) -> str:
    return f"{rate:g}Gbps".replace(".", "p")


def drive_expectations(spec: Spec, corner: str) -> dict[str, TxExpect]:
    """A's drives ([liberty] a_drive_ramp_ps, a_drive_chains) at one corner by run folder name: one PRBS
    run at the corner's [targets] eye_rate_Gbps, [prbs] patterns periods, no reference chain, with an
    ideal ramp on A whose 20-80 % time is t (0-100 %: t / 0.6), or the ideal source ([prbs] edge_ps)
    through the chain's kit cells. The folder names are a_drive's; what each must be is computed here
    from the spec."""
    from exitswing.sim.a_drive import chain, ramp
    rate, periods = spec.targets.eye_rate_Gbps[corner], spec.prbs.patterns
    out = {ramp(t).name: TxExpect("prbs", rate, periods, driver=(), edge_s=t * 1e-12 / SLEW_SPAN, ref_chain=False)
           for t in spec.liberty.a_drive_ramp_ps}
    out.update({chain(c).name: TxExpect("prbs", rate, periods, driver=tuple(c), ref_chain=False)
                for c in spec.liberty.a_drive_chains})
    return out


def corner_expectations(spec: Spec, run_names: list[str]) -> tuple[dict[str, TxExpect], list[str]]:
    """What each run folder of one corner of characterise.plan and bisect_max_rates must simulate
    (by folder name), and the folders that must be there."""
    rate, pr = spec.prbs.rate_Gbps, spec.prbs
    rates = spec.max_rate.rates_Gbps
    want = {f"prbs_{_tag(rate)}": TxExpect("prbs", rate, pr.patterns, ref_chain=True),
            "power": TxExpect("prbs", rate, 1, ref_chain=False),
            "history": TxExpect("history", rate, ref_chain=False),
            "dc": TxExpect("dc"), "edge": TxExpect("edge", ref_chain=True),
            "pulse": TxExpect("pulse", ref_chain=False, pulse_rates=tuple(sorted(rates))),
            "incap": TxExpect("incap"), "incap_rc": TxExpect("incap_rc")}
    want.update({f"eye_{_tag(r)}": TxExpect("prbs", r, pr.sweep_patterns, ref_chain=False) for r in rates if r != rate})
    required = list(want)
    step = spec.targets.max_rate_resolution_Gbps
    for name in run_names:
        for prefix, pulse in (("bisect_pulse_", True), ("bisect_", False)):
            if name.startswith(prefix):
                r = rate_from_tag(name[len(prefix):])
                # a probe between the last passing and the first failing listed rate (0 when none passes)
                if r is not None and on_grid(r, step) and 0 < r < max(rates) and r not in rates:
                    want[name] = TxExpect("pulse", ref_chain=False, pulse_rates=(r,)) if pulse else \
                        TxExpect("prbs", r, pr.sweep_patterns, ref_chain=False)
                break
    return want, required


def cell_deck_problems(sim_dir: Path, spec: Spec, cell: str, forms: tuple[str, ...] | None = None) -> list[str]:
    """The gate of exitswing/build.py characterise_cell: every deck it simulated under sim_dir read
    back. Per form (the DUT: sim_dir/<cell>_<form>_bench.spice) and corner, every run of the plan and
    of the bisection (sim_dir/<form>/<corner>/); A's drives on the sign-off form
    (sim_dir/drive/<corner>/<drive>). A planned deck missing, a folder no expectation names, or any
    other deck.cir under sim_dir that no check read, is a problem."""
    sim_dir = Path(sim_dir)
    forms = tuple(spec.extraction.forms) if forms is None else forms
    problems, read = [], set()

    def check(deck: Path, corner: str, dut: Dut, expect: TxExpect, where: str):
        read.add(deck.resolve())
        problems.extend(f"{where}: {p}" for p in check_deck(deck, spec, spec.corner(corner), dut, expect))

    duts = {}
    for form in forms:
        netlist = sim_dir / f"{cell}_{form}_bench.spice"
        try:
            duts[form] = Dut.from_netlist(netlist, cell)
        except (OSError, NetlistError) as err:
            problems.append(f"{form}: the bench netlist {netlist}: {err}")
            continue
        for corner in spec.corners:
            root = sim_dir / form / corner
            names = sorted(p.name for p in root.iterdir() if p.is_dir()) if root.is_dir() else []
            want, required = corner_expectations(spec, names)
            for name in required:
                if name not in names:
                    problems.append(f"{form} {corner}: no run folder {name}")
            for name in names:
                if name in want:
                    check(root / name / DECK, corner, duts[form], want[name], f"{form} {corner} {name}")
    signoff = spec.extraction.signoff_form
    # a_drive_independent's lone-edge decks, where a_drive runs them (sim_dir/drive/<INDEPENDENT_DIR>/):
    # one rising and one falling step through each drive (edge kind), no reference chain
    from exitswing.sim import a_drive
    lone = getattr(a_drive, "INDEPENDENT_DIR", None)
    lone_root = sim_dir / "drive" / lone if lone else None
    for corner in spec.corners:
        for name, expect in drive_expectations(spec, corner).items():
            if signoff not in duts:
                continue
            check(sim_dir / "drive" / corner / name / DECK, corner, duts[signoff], expect, f"drive {corner} {name}")
            if lone_root is not None and lone_root.is_dir():
                check(lone_root / corner / name / DECK, corner, duts[signoff],
                      TxExpect("edge", driver=expect.driver, edge_s=expect.edge_s, ref_chain=False),
                      f"drive {lone} {corner} {name}")
    for deck in sorted(sim_dir.rglob(DECK)):
        if deck.resolve() not in read:
            problems.append(f"{deck.relative_to(sim_dir)}: a deck no check reads back")
    return problems
