"""DUT netlists for ngspice: CDL-style schematics and already ngspice-ready extracted netlists.

In the kit's ngspice models the MOS devices, rppd/rsil/rhigh and the ptap1/ntap1 ties are
subcircuits, so a CDL element `M..`/`R..` naming one of them becomes an `X..` call with the same
nodes and parameters. Plain R/C elements (extracted parasitics) and X lines stay as they are, so an
extracted netlist passes through unchanged.

The bench connects a DUT by port name: the extracted subcircuit has the same port names in
another order.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_RES3 = {"rppd", "rsil", "rhigh"}    # three nodes: A B body
KIT_TIES = {"ptap1", "ntap1"}           # two nodes


class NetlistError(ValueError):
    pass


def logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop blank lines (comments are kept)."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def _convert_element(line: str) -> str:
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind == "M" and len(tokens) >= 6 and tokens[5].lower() in KIT_MOS:
        return "X" + line.lstrip()
    if kind == "R" and len(tokens) >= 4:
        if tokens[3].lower() in KIT_TIES:
            return "X" + line.lstrip()
        if tokens[3].lower() in KIT_RES3:
            raise NetlistError(f"{tokens[0]}: {tokens[3]} needs three nodes (A B body): {line}")
        if len(tokens) >= 5 and tokens[4].lower() in KIT_RES3:
            return "X" + line.lstrip()
    return line


def to_ngspice(text: str) -> str:
    """The netlist with every kit device written as the subcircuit call ngspice needs."""
    out = []
    for line in logical_lines(text):
        stripped = line.lstrip()
        if stripped.startswith("*") or stripped.startswith("."):
            out.append(line)
        else:
            out.append(_convert_element(line))
    return "\n".join(out) + "\n"


def subckt_ports(text: str, subckt: str) -> list[str]:
    """Port names of `.subckt <subckt>` in definition order (parameters name=value dropped)."""
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == subckt.lower():
            return [t for t in tokens[2:] if "=" not in t]
    raise NetlistError(f"no .subckt {subckt} in the netlist")


@dataclass
class Dut:
    """A device under test: netlist file, subcircuit name, and its port names in the order the
    subcircuit lists them (the order an X call must use)."""
    netlist: Path
    subckt: str
    ports: list[str]

    @classmethod
    def from_netlist(cls, netlist: Path, subckt: str) -> "Dut":
        return cls(Path(netlist), subckt, subckt_ports(Path(netlist).read_text(), subckt))

    def instance(self, name: str, nets: dict[str, str]) -> str:
        """An X line connecting each port to nets[port name]."""
        wanted = {p.upper() for p in self.ports}
        given = {p.upper() for p in nets}
        if wanted != given or len(self.ports) != len(wanted):
            raise NetlistError(f"{self.subckt}: ports {self.ports}, bench gives {sorted(nets)}")
        by_upper = {p.upper(): n for p, n in nets.items()}
        return f"{name} " + " ".join(by_upper[p.upper()] for p in self.ports) + f" {self.subckt}"

    def write_ngspice(self, dest: Path) -> Path:
        """Write the ngspice form of the netlist to dest; the port names must match the file's."""
        text = Path(self.netlist).read_text()
        defined = subckt_ports(text, self.subckt)
        if sorted(p.upper() for p in defined) != sorted(p.upper() for p in self.ports):
            raise NetlistError(f"{self.subckt} defines ports {defined}, Dut says {self.ports}")
        dest.write_text(to_ngspice(text))
        return dest


def damaged_swap(dut: Dut, port_a: str, port_b: str) -> Dut:
    """The same DUT with two port connections exchanged (a damaged case for the sense check)."""
    ports = list(dut.ports)
    i, j = ports.index(port_a), ports.index(port_b)
    ports[i], ports[j] = ports[j], ports[i]
    return Dut(dut.netlist, dut.subckt, ports)


_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def spice_number(token: str) -> float:
    """'100f' -> 1e-13, '1.2' -> 1.2, '5.5u' -> 5.5e-6 (trailing unit letters ignored, as SPICE does)."""
    m = _NUMBER.match(token.strip())
    if not m:
        raise NetlistError(f"not a number: {token!r}")
    value = float(m.group(1))
    if m.group(2):
        value *= _SCALE[m.group(2).lower()]
    return value
