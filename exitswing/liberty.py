"""Liberty views: the writer (fed the characteriser's tables, exitswing/sim/lib_char.py) and a reader
of our files for the checks, the Verilog writer and the tests.

One file per cell and corner, cells/<CELL>/<CELL>__<corner>.lib, library <CELL>__<corner>, laid out as
the kit's own libs.ref/sg13g2_stdcell/lib (header, units, thresholds, lu_table_templates) with the
power pins of its sg13g2_sram Liberty (voltage_map, pg_pin, related_power_pin/related_ground_pin).
Units as the kit's standard cells: ns, pF, pJ per transition (internal power), but leakage in nW as
its SRAM writes it (the cells draw milliwatts of bias). Thresholds as the kit's: delays at 50 %,
transitions 20-80 % of VDD; a CML input's index is the 10-90 % time of its differential, as the file
says.

The arcs: CML2CMOS_X1 Y from INP (positive_unate) and from INN (negative_unate), the same tables (one
differential event: INP rising is INN falling, and Y rises); CMOS2CML_X1 OUTP (positive_unate) and
OUTN (negative_unate) from A, each the differential's zero crossing into the reference link, one
dimension (the link is the load): OUTN's rise is the differential's fall (A falling), so its rise
and fall tables are OUTP's fall and rise. Internal power sits on one arc of each event (INP -> Y,
A -> OUTP) so that a timer that toggles both pins of a differential pair counts it once.
Both cells are dont_use: they are placed by hand, never picked by synthesis.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

TIME_UNIT_S = 1e-9
CAP_UNIT_F = 1e-12
ENERGY_UNIT_J = 1e-12     # voltage_unit x capacitive_load_unit: pJ per transition
LEAKAGE_UNIT_W = 1e-9
DIGITS = 6                # significant digits written


def lib_path(cells_dir: Path, cell: str, corner: str) -> Path:
    return Path(cells_dir) / cell / f"{cell}__{corner}.lib"


def _g(x: float) -> str:
    return f"{x:.{DIGITS}g}"


def _row(values) -> str:
    return '"' + ", ".join(_g(v) for v in values) + '"'


# ---- what a cell's Liberty holds ----------------------------------------------------------------

@dataclass
class Arc:
    pin: str                       # the output
    related_pin: str
    timing_sense: str              # positive_unate / negative_unate
    index_1: list[float]           # input transition, ns
    index_2: list[float] | None    # output load, pF (None: one-dimensional)
    tables: dict[str, list[list[float]]]   # cell_rise, cell_fall, rise_transition, fall_transition (ns)
    power: dict[str, list[list[float]]] = field(default_factory=dict)   # rise_power, fall_power (pJ)


@dataclass
class Pin:
    name: str
    direction: str                 # input / output
    comment: str = ""
    capacitance: float | None = None        # pF
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None     # ns
    max_capacitance: float | None = None    # pF
    function: str | None = None


@dataclass
class CellLiberty:
    cell: str
    corner: str
    process: str                   # the model sections, e.g. "mos_tt res_typ"
    voltage_V: float
    temperature_C: float
    area_um2: float
    pins: list[Pin]
    arcs: list[Arc]
    leakage: list[tuple[str, float]]    # (when, nW)
    comment: str = ""

    @property
    def library(self) -> str:
        return f"{self.cell}__{self.corner}"

    def pin(self, name: str) -> Pin:
        return next(p for p in self.pins if p.name == name)

    def arc(self, pin: str, related_pin: str) -> Arc:
        return next(a for a in self.arcs if a.pin == pin and a.related_pin == related_pin)

    @property
    def cell_leakage(self) -> float:
        return sum(v for _, v in self.leakage) / len(self.leakage)


# ---- from the characteriser's tables ------------------------------------------------------------

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# The leakage states of each bench kind (exitswing/sim/lib_char.py): (output low, output high).
LEAKAGE_STATES = {"cml_in": ("!INP&INN", "INP&!INN"), "cmos_in": ("!A", "A")}
POWERS = {"rise_power": "rise_energy", "fall_power": "fall_energy"}


def _ns(table):
    return [[v / TIME_UNIT_S for v in row] for row in table]


def from_timing(cell: str, kind: str, corner, area_um2: float, timing: dict) -> CellLiberty:
    """A CellLiberty from exitswing.sim.lib_char.corner_timing's dict (SI units) for one corner."""
    idx1 = [x / TIME_UNIT_S for x in timing["index_1_s"]]
    idx2 = [x / CAP_UNIT_F for x in timing["index_2_F"]] if timing["index_2_F"] else None
    tables = {k: _ns(timing[k]) for k in TABLES}
    power = {k: [[v / ENERGY_UNIT_J for v in row] for row in timing[src]] for k, src in POWERS.items()}
    caps = timing["input_cap_F"]
    max_in = timing["max_input_transition_s"] / TIME_UNIT_S

    def in_pin(name: str, comment: str) -> Pin:
        c = caps[name]
        return Pin(name, "input", comment, c["mean"] / CAP_UNIT_F, c["rise"] / CAP_UNIT_F, c["fall"] / CAP_UNIT_F,
                   max_transition=max_in)

    low, high = timing["static_W_low"] / LEAKAGE_UNIT_W, timing["static_W_high"] / LEAKAGE_UNIT_W
    if kind == "cml_in":
        pins = [in_pin("INP", "CML input, true leg: transition = 10-90 % time of V(INP) - V(INN)"),
                in_pin("INN", "CML input, complement leg: transition = 10-90 % time of V(INP) - V(INN)"),
                Pin("Y", "output", "CMOS output: follows INP when INP != INN (X when equal)",
                    max_transition=timing["max_transition_s"] / TIME_UNIT_S,
                    max_capacitance=timing["max_capacitance_F"] / CAP_UNIT_F)]
        arcs = [Arc("Y", "INP", "positive_unate", idx1, idx2, tables, power),
                Arc("Y", "INN", "negative_unate", idx1, idx2, {k: [r[:] for r in v] for k, v in tables.items()})]
    else:
        pins = [in_pin("A", "CMOS input, 20-80 % transition; max_transition: the largest at which the RX eye "
                            "meets its targets (the cell's _drive.md)"),
                Pin("VBN", "input", "analog bias of the tail (a mirror's gate), untimed"),
                Pin("OUTP", "output", "CML output into the reference link: timed to the zero crossing of "
                                      "V(OUTP) - V(OUTN), transition 20-80 % of that differential", function="A"),
                Pin("OUTN", "output", "CML output, complement of OUTP; timed as OUTP", function="!A")]
        # OUTN rises when A falls: the differential's falling edge is OUTN's rise
        mirrored = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
                    "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
        outn = {k: [r[:] for r in tables[src]] for k, src in mirrored.items()}
        arcs = [Arc("OUTP", "A", "positive_unate", idx1, None, tables, power),
                Arc("OUTN", "A", "negative_unate", idx1, None, outn)]
    leakage = list(zip(LEAKAGE_STATES[kind], (low, high)))
    return CellLiberty(cell, corner.name, f"{corner.mos_lib} {corner.res_lib}", corner.vdd_V, corner.temp_C,
                       area_um2, pins, arcs, leakage)


# ---- the writer ---------------------------------------------------------------------------------

def _template_name(kind: str, arc: Arc) -> str:
    n1 = len(arc.index_1)
    return f"{kind}_{n1}x{len(arc.index_2)}" if arc.index_2 else f"{kind}_{n1}"


def write_liberty(lib: CellLiberty, path: Path, comment: str = "") -> Path:
    """The .lib text of one cell and corner."""
    out = []
    w = out.append
    w(f"/* {lib.cell}, corner {lib.corner}: Exit-Swing, written by exitswing/liberty.py from ngspice runs")
    for line in (comment or lib.comment).splitlines():
        w(f"   {line}".rstrip())
    w("*/")
    w(f"library ({lib.library}) {{")
    w('  comment : "Exit-Swing CMOS/CML cells for IHP SG13G2, characterised by ngspice on the extracted netlist";')
    w("  delay_model : table_lookup;")
    w("  technology (cmos);")
    w('  define ("add_pg_pin_to_lib", "library", "boolean");')
    w("  add_pg_pin_to_lib : true;")
    w("  capacitive_load_unit (1,pf);")
    w('  current_unit : "1uA";')
    w('  leakage_power_unit : "1nW";')
    w('  pulling_resistance_unit : "1kohm";')
    w('  time_unit : "1ns";')
    w('  voltage_unit : "1V";')
    w(f"  voltage_map (VDD, {_g(lib.voltage_V)});")
    w("  voltage_map (VSS, 0);")
    w("  default_cell_leakage_power : 0;")
    w("  default_fanout_load : 1;")
    w("  default_inout_pin_cap : 0;")
    w("  default_input_pin_cap : 0;")
    w("  default_output_pin_cap : 0;")
    w("  default_leakage_power_density : 0;")
    for key in ("input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
                "output_threshold_pct_rise"):
        w(f"  {key} : 50;")
    w("  slew_derate_from_library : 1;")
    w("  slew_lower_threshold_pct_fall : 20;")
    w("  slew_lower_threshold_pct_rise : 20;")
    w("  slew_upper_threshold_pct_fall : 80;")
    w("  slew_upper_threshold_pct_rise : 80;")
    w("  nom_process : 1;")
    w(f"  nom_temperature : {_g(lib.temperature_C)};")
    w(f"  nom_voltage : {_g(lib.voltage_V)};")
    w(f"  operating_conditions ({lib.library}) {{")
    w("    process : 1;")
    w(f"    temperature : {_g(lib.temperature_C)};")
    w(f"    voltage : {_g(lib.voltage_V)};")
    w("  }")
    w(f"  default_operating_conditions : {lib.library};")
    w(f'  /* process: the kit\'s ngspice model sections {lib.process} (cornerMOSlv.lib, cornerRES.lib) */')
    templates = {}
    for arc in lib.arcs:
        templates[_template_name("delay", arc)] = arc
        if arc.power:
            templates[_template_name("power", arc)] = arc
    for name, arc in templates.items():
        group = "power_lut_template" if name.startswith("power") else "lu_table_template"
        w(f"  {group} ({name}) {{")
        w("    variable_1 : input_transition_time;" if group == "power_lut_template"
          else "    variable_1 : input_net_transition;")
        if arc.index_2:
            w("    variable_2 : total_output_net_capacitance;")
        w(f"    index_1 ({_row(arc.index_1)});")
        if arc.index_2:
            w(f"    index_2 ({_row(arc.index_2)});")
        w("  }")
    w(f"  cell ({lib.cell}) {{")
    w(f"    area : {_g(lib.area_um2)};")
    w("    dont_use : true;")
    w("    dont_touch : true;")
    w(f"    cell_leakage_power : {_g(lib.cell_leakage)};")
    for when, value in lib.leakage:
        w("    leakage_power () {")
        w(f"      value : {_g(value)};")
        w(f'      when : "{when}";')
        w('      related_pg_pin : "VDD";')
        w("    }")
    w("    pg_pin (VDD) {")
    w("      pg_type : primary_power;")
    w("      voltage_name : VDD;")
    w("    }")
    w("    pg_pin (VSS) {")
    w("      pg_type : primary_ground;")
    w("      voltage_name : VSS;")
    w("    }")
    for pin in lib.pins:
        w(f"    pin ({pin.name}) {{")
        if pin.comment:
            w(f"      /* {pin.comment} */")
        w(f"      direction : {pin.direction};")
        w("      related_power_pin : VDD;")
        w("      related_ground_pin : VSS;")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
            value = getattr(pin, key)
            if value is not None:
                w(f"      {key} : {_g(value)};")
        if pin.function:
            w(f'      function : "{pin.function}";')
        for arc in (a for a in lib.arcs if a.pin == pin.name):
            w("      timing () {")
            w(f'        related_pin : "{arc.related_pin}";')
            w(f"        timing_sense : {arc.timing_sense};")
            w("        timing_type : combinational;")
            for table in TABLES:
                _write_table(w, table, _template_name("delay", arc), arc, arc.tables[table])
            w("      }")
        for arc in (a for a in lib.arcs if a.pin == pin.name and a.power):
            w("      internal_power () {")
            w(f'        related_pin : "{arc.related_pin}";')
            w('        related_pg_pin : "VDD";')
            for table in ("rise_power", "fall_power"):
                _write_table(w, table, _template_name("power", arc), arc, arc.power[table])
            w("      }")
        w("    }")
    w("  }")
    w("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


def _write_table(w, name: str, template: str, arc: Arc, values: list[list[float]]) -> None:
    w(f"        {name} ({template}) {{")
    w(f"          index_1 ({_row(arc.index_1)});")
    if arc.index_2:
        w(f"          index_2 ({_row(arc.index_2)});")
        w("          values ( \\")
        rows = [f"            {_row(r)}" for r in values]
        w(", \\\n".join(rows) + " \\")
        w("          );")
    else:
        w(f"          values ({_row([r[0] for r in values])});")
    w("        }")


# ---- a reader of Liberty text --------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)   # name -> each occurrence's args
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind: str, arg: str | None = None) -> "Group":
        found = self.find(kind, arg)
        if len(found) != 1:
            raise LibertyError(f"{self.kind}({','.join(self.args)}): {len(found)} {kind}({arg or ''}) groups, expected one")
        return found[0]


class LibertyError(ValueError):
    pass


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text: str):
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise LibertyError(f"cannot read Liberty at {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        yield m.group(2) or m.group(4) or m.group(5)


def _unquote(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') and tok.endswith('"') else tok


def parse(text: str) -> Group:
    """The top group of a Liberty text: groups, simple attributes (name : value;) and complex
    attributes (name (args);), comments and line continuations skipped."""
    toks = list(_tokens(text))
    pos = 0

    def statement(parent: Group):
        nonlocal pos
        name = toks[pos]
        pos += 1
        if toks[pos] == ":":
            parent.attrs[name] = _unquote(toks[pos + 1])
            pos += 2
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
            return
        if toks[pos] != "(":
            raise LibertyError(f"expected ':' or '(' after {name!r}, got {toks[pos]!r}")
        pos += 1
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(_unquote(toks[pos]))
            pos += 1
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            group = Group(name, args)
            while toks[pos] != "}":
                statement(group)
            pos += 1
            parent.groups.append(group)
        else:
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
            parent.complex.setdefault(name, []).append(args)

    root = Group("<file>", [])
    while pos < len(toks):
        statement(root)
    return root


def _floats(s: str) -> list[float]:
    return [float(x) for x in s.replace('"', "").split(",") if x.strip()]


def _table(group: Group) -> tuple[list[float], list[float] | None, list[list[float]]]:
    idx1 = _floats(group.complex["index_1"][0][0])
    idx2 = _floats(group.complex["index_2"][0][0]) if "index_2" in group.complex else None
    rows = [_floats(r) for r in group.complex["values"][0]]
    if idx2 is None:
        if len(rows) != 1 or len(rows[0]) != len(idx1):
            raise LibertyError(f"{group.kind}: {len(idx1)} index points, values {rows}")
        values = [[v] for v in rows[0]]
    else:
        if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
            raise LibertyError(f"{group.kind}: a {len(idx1)}x{len(idx2)} table with {len(rows)} rows")
        values = rows
    return idx1, idx2, values


def _opt(attrs: dict, key: str) -> float | None:
    return float(attrs[key]) if key in attrs else None


def read_liberty(path: Path) -> CellLiberty:
    """One of our Liberty files back as a CellLiberty (one library, one cell)."""
    root = parse(Path(path).read_text())
    lib = root.one("library")
    cell = lib.one("cell")
    ops = lib.one("operating_conditions")
    library = lib.args[0]
    corner = library.split("__", 1)[1] if "__" in library else ""
    pins, arcs = [], []
    for g in cell.find("pin"):
        a = g.attrs
        pins.append(Pin(g.args[0], a["direction"], "", _opt(a, "capacitance"), _opt(a, "rise_capacitance"),
                        _opt(a, "fall_capacitance"), _opt(a, "max_transition"), _opt(a, "max_capacitance"),
                        a.get("function")))
        powers = {p.attrs["related_pin"]: p for p in g.find("internal_power")}
        for t in g.find("timing"):
            related = t.attrs["related_pin"]
            tables, idx = {}, None
            for name in TABLES:
                i1, i2, values = _table(t.one(name))
                if idx is not None and (i1, i2) != idx:
                    raise LibertyError(f"pin {g.args[0]} from {related}: {name} has other indices")
                idx = (i1, i2)
                tables[name] = values
            power = {}
            if related in powers:
                for name in ("rise_power", "fall_power"):
                    p1, p2, values = _table(powers[related].one(name))
                    if (p1, p2) != idx:
                        raise LibertyError(f"pin {g.args[0]} from {related}: {name} has other indices")
                    power[name] = values
            arcs.append(Arc(g.args[0], related, t.attrs["timing_sense"], idx[0], idx[1], tables, power))
    leakage = [(g.attrs["when"], float(g.attrs["value"])) for g in cell.find("leakage_power")]
    return CellLiberty(cell.args[0], corner, "", float(ops.attrs["voltage"]), float(ops.attrs["temperature"]),
                       float(cell.attrs["area"]), pins, arcs, leakage)


# ---- OpenSTA's interpolation ---------------------------------------------------------------------

def _bracket(index: list[float], x: float) -> tuple[int, float]:
    """The lower point's position and the fraction towards the next (extrapolating past the ends,
    as OpenSTA does)."""
    if len(index) == 1:
        return 0, 0.0
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    return k, (x - index[k]) / (index[k + 1] - index[k])


def lookup(arc: Arc, table: str, transition_ns: float, load_pF: float | None = None) -> float:
    """A table's value at (transition, load), bilinear between index points."""
    values = arc.tables[table] if table in arc.tables else arc.power[table]
    i, fi = _bracket(arc.index_1, transition_ns)
    if arc.index_2 is None:
        return values[i][0] + fi * (values[i + 1][0] - values[i][0])
    j, fj = _bracket(arc.index_2, load_pF)
    v00, v01 = values[i][j], values[i][j + 1]
    v10, v11 = values[i + 1][j], values[i + 1][j + 1]
    return (v00 * (1 - fi) * (1 - fj) + v01 * (1 - fi) * fj + v10 * fi * (1 - fj) + v11 * fi * fj)
