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

Shape of a kpex netlist (SG13G2 kit, kpex 0.6.12):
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
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from exitswing import BUILD_DIR, ROOT
from exitswing.kit import KIT_NAME, kit_root, tool_env

KPEX_VERSION = "0.6.12"
KPEX_VENV = ROOT / ".venv-kpex"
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


def read_pex_netlist(netlist: Path, cell: str, expected_ports: list[str] | None = None,
                     labelled_nets: tuple[str, ...] = ()) -> tuple[list[str], dict[str, float], float]:
    """Ports, capacitance by net (fF) and total capacitance (fF) of an extracted netlist.

    Rejects a missing netlist, one with no capacitor of positive value, and (given the
    schematic's ports) one whose ports differ from them other than the substrate port sub! and
    the internal nets the layout names by a label (kpex makes every labelled net a port).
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
        extra = set(ports) - set(expected_ports) - {SUBSTRATE_PORT} - set(labelled_nets)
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

# Where the Python 3.12 for klayout-pex comes from, tried in this order (README, Packages).
PYTHON312_ENV = "EXITSWING_PYTHON312"
_PROBE = "import sys; print(*sys.version_info[:2]); print(sys.executable)"
_PYENV_312 = re.compile(r"3\.12\.(\d+)")  # a released 3.12.x in `pyenv versions --bare`


def _probe_python312(exe: str) -> str | None:
    """The real interpreter behind `exe` (a pyenv shim resolves to its version's binary) when it
    runs and is 3.12; None otherwise."""
    try:
        probe = subprocess.run([exe, "-c", _PROBE], capture_output=True, text=True,
                               stdin=subprocess.DEVNULL)
    except OSError:
        return None
    lines = probe.stdout.split("\n")
    if probe.returncode != 0 or len(lines) < 2 or lines[0].split() != ["3", "12"]:
        return None
    return lines[1].strip() or exe


def _pyenv_312_prefixes(pyenv: str) -> list[str]:
    """Install folders of pyenv's 3.12: `pyenv prefix 3.12`, else the newest 3.12.x that
    `pyenv versions --bare` lists. pyenv reads PYENV_ROOT from the environment itself."""
    def run(*args: str) -> subprocess.CompletedProcess:
        return subprocess.run([pyenv, *args], capture_output=True, text=True, stdin=subprocess.DEVNULL)

    prefix = run("prefix", "3.12")
    if prefix.returncode == 0 and prefix.stdout.strip():
        return prefix.stdout.strip().split(os.pathsep)
    listed = run("versions", "--bare")
    versions = [v.strip() for v in listed.stdout.splitlines() if _PYENV_312.fullmatch(v.strip())]
    if not versions:
        return []
    newest = max(versions, key=lambda v: int(_PYENV_312.fullmatch(v).group(1)))
    prefix = run("prefix", newest)
    return prefix.stdout.strip().split(os.pathsep) if prefix.returncode == 0 and prefix.stdout.strip() else []


def find_python312() -> str:
    """The Python 3.12 interpreter that klayout-pex 0.6.12 needs, found in this order:

    1. the environment variable EXITSWING_PYTHON312, a path to the interpreter; when it is set
       it must be a 3.12 (a wrong one is an error, not a reason to look elsewhere);
    2. `python3.12` on PATH;
    3. pyenv, when a `pyenv` command is on PATH: `pyenv prefix 3.12`, else the newest 3.12.x of
       `pyenv versions --bare`, then <prefix>/bin/python3.12 (pyenv reads PYENV_ROOT from the
       environment, as it always does).

    Every candidate is run and must report version 3.12. Returns the real interpreter's path.
    Raises PexError naming each lookup tried and how to fix it when none gives a 3.12.
    """
    tried = []
    given = os.environ.get(PYTHON312_ENV)
    if given:
        exe = _probe_python312(given)
        if exe is None:
            raise PexError(f"{PYTHON312_ENV}={given} is not a Python 3.12 that runs "
                           f"(klayout-pex {KPEX_VERSION} needs 3.12): point it at one or unset it")
        return exe
    tried.append(f"{PYTHON312_ENV} is not set")
    on_path = shutil.which("python3.12")
    if on_path:
        exe = _probe_python312(on_path)
        if exe:
            return exe
        tried.append(f"python3.12 on PATH ({on_path}) is not a 3.12 that runs")
    else:
        tried.append("no python3.12 on PATH")
    pyenv = shutil.which("pyenv")
    if pyenv:
        prefixes = _pyenv_312_prefixes(pyenv)
        for prefix in prefixes:
            exe = _probe_python312(str(Path(prefix) / "bin" / "python3.12"))
            if exe:
                return exe
        tried.append(f"pyenv ({pyenv}) has no 3.12 that runs" + (f" (tried {prefixes})" if prefixes else ""))
    else:
        tried.append("no pyenv on PATH")
    raise PexError(f"no Python 3.12 found for klayout-pex {KPEX_VERSION}: " + "; ".join(tried) +
                   f". Fix: set {PYTHON312_ENV}=/path/to/python3.12, or put python3.12 on PATH, "
                   "or install one with pyenv (pyenv install 3.12) and put pyenv on PATH")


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
        env = tool_env()
        # CI has an empty HOME: keep the caches in the build folder
        env["PIP_CACHE_DIR"] = str(BUILD_DIR / "pip-cache")
        env["UV_CACHE_DIR"] = str(BUILD_DIR / "uv-cache")
        env.pop("VIRTUAL_ENV", None)
        python = KPEX_VENV / "bin" / "python"
        for command in ([find_python312(), "-m", "venv", str(KPEX_VENV)],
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


def extract_kpex(gds: Path, cell: str, schematic: Path, out_dir: Path, threads: int = 2,
                 labelled_nets: tuple[str, ...] = ()) -> PexResult:
    """klayout-pex 2.5D capacitance extraction of `cell`; the netlist lands in out_dir/<cell>_kpex.spice.
    labelled_nets: internal nets the layout names by a label (the benches probe them); kpex makes
    them ports, which the bench copy turns back into internal nets.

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
    command = [str(kpex), "extract", "--pdk", KIT_NAME, "--gds", str(gds), "--cell", cell,
               "--schematic", str(schematic), "--2.5D", "--mode", "CC", "--threads", str(threads),
               "--out-dir", str(out_dir), "--out-netlist", str(netlist)]
    start = time.monotonic()
    run = subprocess.run(command, env=env, cwd=out_dir, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (out_dir / f"{cell}_kpex.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PexError(f"kpex exited {run.returncode} on {cell}; see {out_dir / f'{cell}_kpex.log'}")
    ports, cap_by_net, total_fF = read_pex_netlist(netlist, cell, schematic_ports, labelled_nets)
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
    rcfile = kit_root() / "libs.tech" / "magic" / f"{KIT_NAME}.magicrc"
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
