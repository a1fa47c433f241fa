"""Parasitic extraction of a cell: klayout-pex (2.5D, sign-off) and Magic 8.3 (cross-check).

Sign-off engine: klayout-pex 0.6.12, 2.5D analytical engine, capacitance only (--mode CC).
Why kpex and not Magic:
- kpex finds devices and nets with the kit's KLayout LVS rules (the same recognition as our
  sign-off LVS with run_lvs.py), so ptap1/ntap1 ties, sub! and rppd come out as the kit's
  devices, and the netlist simulates as-is in ngspice with the kit models (MOS as X subcircuit
  instances, checked by tests/test_pex.py). Magic's tech does not see the kit's ptap1 marker
  (Substrate 40/0 + 'sub!'): it leaves the body on VSS.
- The two agree on ground capacitance; Magic reads 1.2-1.6x more on the same nets from
  same-layer sidewall coupling (kpex takes half the tech file's coefficient). Magic is
  therefore kept as the independent cross-check (compare_caps / check_cross): a factor-of-2
  error in either engine moves the ratio out of the window below.

Shape of a kpex netlist (ihp-sg13g2, 0.6.12):
    .SUBCKT <cell> <ports in kpex's order, not the schematic's>
    X$1 D G S B sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=.. ad=.. ps=.. pd=..   (one line per finger)
    X$3 VDD \\$5 ntap1        X$4 VSS sub! ptap1        X$n A B SUB rppd w= l= ps= b= m=
    Cext_1 A VDD 0.0849903f
    .ENDS <cell>
The substrate net is 'sub!' when the layout has a ptap1 (then it is an extra port), otherwise
the net the taps reach (VSS in a kit stdcell). Unnamed nets are written '\\$5'; ngspice takes them.
"""
from __future__ import annotations

import fcntl
import glob
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from exitswing import BUILD_DIR, ROOT
from exitswing.kit import kit_root, tool_env

KPEX_VERSION = "0.6.12"
KPEX_VENV = ROOT / ".venv-kpex"
PYENV_ROOT_DEFAULT = "/root/.pyenv"  # where this machine and CI keep pyenv's 3.12 (HOME may be empty)
# kpex adds the substrate as a port of its own when the layout names it with a ptap1 tie
SUBSTRATE_PORT = "sub!"
# Magic / kpex total capacitance of a port net: seen 1.17-1.40 on sg13g2_inv_1 and 1.2-1.6 on
# other cells (KIT_NOTES); either engine off by a factor of 2 lands outside.
CROSS_RATIO_MIN = 0.9
CROSS_RATIO_MAX = 1.9


class PexError(RuntimeError):
    """Extraction failed or produced a netlist that cannot be used."""


@dataclass
class PexResult:
    netlist: Path
    subckt: str
    ports: list[str]  # in the order of the netlist's .SUBCKT line: connect benches by name
    total_cap_fF: float
    cap_by_net_fF: dict[str, float] = field(default_factory=dict)  # every capacitor on a net
    seconds: float = 0.0
    engine: str = ""

    def instance(self, name: str, nets_by_port: dict[str, str]) -> str:
        """An X line for this subckt with each port connected by name."""
        missing = [p for p in self.ports if p not in nets_by_port]
        unknown = [p for p in nets_by_port if p not in self.ports]
        if missing or unknown:
            raise PexError(f"{self.subckt}: ports not connected {missing}, not ports {unknown}")
        return f"X{name} " + " ".join(nets_by_port[p] for p in self.ports) + f" {self.subckt}"


# ---------------------------------------------------------------- netlist reading

_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise PexError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SPICE_SCALE.get(match.group(2) or "", 1.0)


def _logical_lines(netlist: Path) -> list[str]:
    lines: list[str] = []
    for raw in netlist.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of .SUBCKT <cell> in a SPICE/CDL file (no parameters expected after them)."""
    for line in _logical_lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise PexError(f"{netlist}: no .SUBCKT {cell}")


def read_pex_netlist(netlist: Path, cell: str,
                     expected_ports: list[str] | None = None) -> tuple[list[str], dict[str, float], float]:
    """Ports, capacitance by net (fF) and total capacitance (fF) of an extracted netlist.

    Rejects a missing netlist, one with no capacitor of positive value, and (given the
    schematic's ports) one whose ports differ from them other than the substrate port sub!.
    """
    if not netlist.is_file():
        raise PexError(f"no extracted netlist at {netlist}")
    ports = subckt_ports(netlist, cell)
    inside = False
    cap_by_net: dict[str, float] = {}
    total_fF = 0.0
    for line in _logical_lines(netlist):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == cell
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("c") and len(words) >= 4:
            net_a, net_b, value_fF = words[1], words[2], spice_number(words[3]) * 1e15
            if net_a == net_b:
                continue  # both plates on one net: no capacitance seen by the circuit
            total_fF += value_fF
            for net in (net_a, net_b):
                cap_by_net[net] = cap_by_net.get(net, 0.0) + value_fF
    if total_fF <= 0.0:
        raise PexError(f"{netlist}: no parasitic capacitor in .SUBCKT {cell}")
    if expected_ports is not None:
        extra = set(ports) - set(expected_ports) - {SUBSTRATE_PORT}
        missing = set(expected_ports) - set(ports)
        if extra or missing:
            raise PexError(f"{netlist}: ports differ from the schematic: "
                           f"missing {sorted(missing)}, extra {sorted(extra)}")
    return ports, cap_by_net, total_fF


def _require_cell(gds: Path, cell: str) -> None:
    if not gds.is_file():
        raise PexError(f"no GDS at {gds}")
    if cell not in gdstk.read_rawcells(str(gds)):
        raise PexError(f"cell {cell} is not in {gds}")


# ---------------------------------------------------------------- klayout-pex

def _python312() -> str:
    """A Python 3.12 interpreter (klayout-pex 0.6.12 needs it): python3.12 on PATH or pyenv's."""
    candidates = [shutil.which("python3.12")] if shutil.which("python3.12") else []
    for pyenv_root in (os.environ.get("PYENV_ROOT"), PYENV_ROOT_DEFAULT):
        if pyenv_root:
            candidates += sorted(glob.glob(f"{pyenv_root}/versions/3.12*/bin/python3.12"))
    for exe in candidates:
        probe = subprocess.run([exe, "-c", "import sys; print(sys.version_info[:2] == (3, 12))"],
                               capture_output=True, text=True)
        if probe.returncode == 0 and probe.stdout.strip() == "True":
            return exe
    raise PexError("no Python 3.12 found (python3.12 on PATH or $PYENV_ROOT/versions/3.12*): "
                   f"klayout-pex {KPEX_VERSION} needs it")


def ensure_kpex() -> Path:
    """The kpex executable of ROOT/.venv-kpex, creating the venv once (idempotent, locked)."""
    kpex = KPEX_VENV / "bin" / "kpex"
    ready = KPEX_VENV / ".exitswing-ready"  # written last: a half-built venv is rebuilt
    BUILD_DIR.mkdir(parents=True, exist_ok=True)
    with open(BUILD_DIR / "kpex-venv.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)  # other workers share the tree
        if ready.is_file() and ready.read_text().strip() == KPEX_VERSION and kpex.is_file():
            return kpex
        shutil.rmtree(KPEX_VENV, ignore_errors=True)
        env = dict(os.environ)
        # CI has an empty HOME: keep the caches in the build folder
        env["PIP_CACHE_DIR"] = str(BUILD_DIR / "pip-cache")
        env["UV_CACHE_DIR"] = str(BUILD_DIR / "uv-cache")
        env.pop("VIRTUAL_ENV", None)
        python = KPEX_VENV / "bin" / "python"
        for command in ([_python312(), "-m", "venv", str(KPEX_VENV)],
                        [str(python), "-m", "pip", "install", "--quiet", "uv"],
                        [str(KPEX_VENV / "bin" / "uv"), "pip", "install", "--quiet",
                         "--python", str(python), f"klayout-pex=={KPEX_VERSION}"]):
            run = subprocess.run(command, env=env, capture_output=True, text=True)
            if run.returncode != 0:
                raise PexError(f"{' '.join(command)} failed:\n{run.stdout}\n{run.stderr}")
        if not kpex.is_file():
            raise PexError(f"klayout-pex installed but no {kpex}")
        ready.write_text(KPEX_VERSION + "\n")
        return kpex


def extract_kpex(gds: Path, cell: str, schematic: Path, out_dir: Path, threads: int = 2) -> PexResult:
    """klayout-pex 2.5D capacitance extraction of `cell`; the netlist lands in out_dir/<cell>_kpex.spice.

    kpex exits 0 when its own LVS step does not match (it forces combine_devices off): LVS is
    signed off with the kit's run_lvs.py, here only the netlist itself is checked.
    """
    env = tool_env()  # nokit first
    gds, schematic, out_dir = Path(gds).resolve(), Path(schematic).resolve(), Path(out_dir).resolve()
    _require_cell(gds, cell)
    schematic_ports = subckt_ports(schematic, cell)
    if shutil.which("klayout", path=env.get("PATH")) is None:
        raise PexError("kpex runs its LVS step with the klayout executable: none on PATH")
    kpex = ensure_kpex()
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}_kpex.spice"
    netlist.unlink(missing_ok=True)  # never read a stale one
    command = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
               "--schematic", str(schematic), "--2.5D", "--mode", "CC", "--threads", str(threads),
               "--out-dir", str(out_dir), "--out-netlist", str(netlist)]
    start = time.monotonic()
    run = subprocess.run(command, env=env, cwd=out_dir, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (out_dir / f"{cell}_kpex.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PexError(f"kpex exited {run.returncode} on {cell}; see {out_dir / f'{cell}_kpex.log'}")
    ports, cap_by_net, total_fF = read_pex_netlist(netlist, cell, schematic_ports)
    return PexResult(netlist, cell, ports, total_fF, cap_by_net, seconds, "kpex-2.5D")


# ---------------------------------------------------------------- Magic

_MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract path {out_dir}
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {netlist}
quit -noprompt
"""


def extract_magic(gds: Path, cell: str, out_dir: Path) -> PexResult:
    """Magic 8.3 capacitance-only extraction (ground and coupling), the cross-check of kpex."""
    env = tool_env()  # nokit first
    rcfile = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    gds, out_dir = Path(gds).resolve(), Path(out_dir).resolve()
    _require_cell(gds, cell)  # Magic would make an empty cell of an unknown name
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}_magic.spice"
    netlist.unlink(missing_ok=True)
    script = out_dir / f"{cell}_magic.tcl"
    script.write_text(_MAGIC_SCRIPT.format(gds=gds, cell=cell, out_dir=out_dir, netlist=netlist))
    start = time.monotonic()
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                         env=env, cwd=out_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    (out_dir / f"{cell}_magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PexError(f"magic exited {run.returncode} on {cell}; see {out_dir / f'{cell}_magic.log'}")
    ports, cap_by_net, total_fF = read_pex_netlist(netlist, cell)
    return PexResult(netlist, cell, ports, total_fF, cap_by_net, seconds, "magic")


# ---------------------------------------------------------------- cross-check

def compare_caps(a: PexResult, b: PexResult) -> dict[str, float]:
    """b/a total capacitance of each port net both netlists name (internal nets are named
    differently by each tool). Raises when they share no port."""
    nets = sorted(set(a.ports) & set(b.ports))
    if not nets:
        raise PexError(f"{a.engine} ports {a.ports} and {b.engine} ports {b.ports} share no net")
    ratios = {}
    for net in nets:
        cap_a, cap_b = a.cap_by_net_fF.get(net, 0.0), b.cap_by_net_fF.get(net, 0.0)
        if cap_a <= 0.0:
            raise PexError(f"{a.engine}: no capacitance on port {net}")
        ratios[net] = cap_b / cap_a
    return ratios


def check_cross(ratios: dict[str, float],
                low: float = CROSS_RATIO_MIN, high: float = CROSS_RATIO_MAX) -> None:
    """Raise when a Magic/kpex ratio lies outside [low, high]."""
    outside = {net: round(r, 3) for net, r in ratios.items() if not low <= r <= high}
    if outside:
        raise PexError(f"Magic/kpex capacitance ratio outside [{low}, {high}]: {outside}")


# -- parallel fingers ------------------------------------------------------------------------

_MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
_SUMMED = ("w", "as", "ad", "ps", "pd")


def merge_fingers(netlist: Path, out: Path) -> Path:
    """Merge MOS fingers that share all four nets (kpex writes one device per finger) into one
    device with the summed w, as, ad, ps, pd and ng = the finger count. Exact for a capacitance-only
    extraction, where parallel fingers meet on the same nets: the kit's PSP model takes w as the
    total width and ng as the finger count. Makes the post-layout benches several times faster."""
    merged: dict[tuple, dict] = {}
    order: list = []
    for line in _logical_lines(netlist):
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0][0] in "Xx" and tokens[5] in _MOS_MODELS:
            name, d, g, s, b, model = tokens[:6]
            params = dict(t.split("=", 1) for t in tokens[6:])
            values = {k: spice_number(params.get(k, "0")) for k in _SUMMED}
            if d > s:   # orient source/drain the same way for every finger
                d, s = s, d
                values["as"], values["ad"] = values["ad"], values["as"]
                values["ps"], values["pd"] = values["pd"], values["ps"]
            key = (model, d, g, s, b, params.get("l"), params.get("m", "1"))
            if key not in merged:
                merged[key] = {"name": name, "ng": 0, **{k: 0.0 for k in _SUMMED}}
                order.append(key)
            dev = merged[key]
            dev["ng"] += int(spice_number(params.get("ng", "1")))
            for k in _SUMMED:
                dev[k] += values[k]
        else:
            order.append(line)
    lines = []
    for item in order:
        if isinstance(item, tuple):
            model, d, g, s, b, l_m, m = item
            dev = merged[item]
            sums = " ".join(f"{k}={dev[k]:.6g}" for k in _SUMMED)
            lines.append(f"{dev['name']} {d} {g} {s} {b} {model} l={l_m} ng={dev['ng']} m={m} {sums}")
        else:
            lines.append(item)
    out.write_text("\n".join(lines) + "\n")
    return out
