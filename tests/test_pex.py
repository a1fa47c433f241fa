"""Parasitic extraction (exitswing.signoff.pex) on the kit's sg13g2_inv_1.

The kit cell is streamed out of PDK_ROOT into a tmp folder at test time, never committed.
"""
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from exitswing.kit import NoKitError, ngspice_dir, stdcell_dir, tool_env
from exitswing.signoff import pex

CELL = "sg13g2_inv_1"


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """GDS and CDL of the kit inverter in a tmp folder."""
    folder = tmp_path_factory.mktemp("pex_inv")
    layout = kdb.Layout()
    layout.read(str(stdcell_dir() / "gds" / "sg13g2_stdcell.gds"))
    options = kdb.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(layout.cell(CELL).cell_index())
    gds = folder / f"{CELL}.gds"
    layout.write(str(gds), options)
    cdl_text = (stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl").read_text()
    subckt = re.search(rf"^\.SUBCKT {CELL} .*?^\.ENDS", cdl_text, re.M | re.S).group(0)
    cdl = folder / f"{CELL}.cdl"
    cdl.write_text(subckt + "\n")
    return folder, gds, cdl


@pytest.fixture(scope="module")
def kpex_result(inverter):
    folder, gds, cdl = inverter
    return pex.extract_kpex(gds, CELL, cdl, folder / "kpex", threads=2)


@pytest.fixture(scope="module")
def magic_result(inverter):
    folder, gds, _ = inverter
    return pex.extract_magic(gds, CELL, folder / "magic")


def test_kpex_ports_and_caps(kpex_result):
    assert sorted(kpex_result.ports) == ["A", "VDD", "VSS", "Y"]
    assert kpex_result.total_cap_fF > 0
    for port in kpex_result.ports:
        assert kpex_result.cap_by_net_fF[port] > 0, port
    print(f"kpex {kpex_result.seconds:.1f} s, {kpex_result.total_cap_fF:.3f} fF, {kpex_result.ports}")


def test_kpex_netlist_simulates_in_ngspice(kpex_result, tmp_path):
    spiceinit = (ngspice_dir() / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    dut = kpex_result.instance("DUT", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"})
    deck = tmp_path / "inv_tran.sp"
    deck.write_text(f"""* kpex sg13g2_inv_1, one input edge
.lib cornerMOSlv.lib mos_tt
.include {kpex_result.netlist}
{dut}
VDD vdd 0 1.2
VA a 0 PULSE(0 1.2 100p 20p 20p 480p 1n)
CL y 0 2f
.control
set num_threads=1
tran 1p 1n
meas tran tpd_hl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran y_start find v(y) at=50p
meas tran y_high_in find v(y) at=400p
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=tool_env(),
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    measured = dict(re.findall(r"^(\w+)\s+=\s+([-+0-9.e]+)", run.stdout, re.M))
    assert float(measured["y_start"]) > 1.1  # A low: Y at VDD
    assert float(measured["y_high_in"]) < 0.1  # A high: Y at VSS
    assert 1e-12 < float(measured["tpd_hl"]) < 100e-12


def test_magic_cross_check(kpex_result, magic_result):
    assert sorted(magic_result.ports) == ["A", "VDD", "VSS", "Y"]
    ratios = pex.compare_caps(kpex_result, magic_result)
    assert sorted(ratios) == ["A", "VDD", "VSS", "Y"]
    pex.check_cross(ratios)
    print(f"magic {magic_result.seconds:.2f} s; Magic/kpex", {n: round(r, 3) for n, r in ratios.items()})


def test_cross_check_catches_a_doubled_extraction(kpex_result, magic_result):
    doubled = pex.PexResult(kpex_result.netlist, CELL, kpex_result.ports, 2 * kpex_result.total_cap_fF,
                            {n: 2 * c for n, c in kpex_result.cap_by_net_fF.items()}, engine="kpex x2")
    with pytest.raises(pex.PexError, match="outside"):
        pex.check_cross(pex.compare_caps(doubled, magic_result))
    halved = pex.PexResult(kpex_result.netlist, CELL, kpex_result.ports, kpex_result.total_cap_fF / 2,
                           {n: c / 2 for n, c in kpex_result.cap_by_net_fF.items()}, engine="kpex /2")
    with pytest.raises(pex.PexError, match="outside"):
        pex.check_cross(pex.compare_caps(halved, magic_result))


def test_cross_check_limits():
    pex.check_cross({"A": pex.CROSS_RATIO_MIN, "Y": pex.CROSS_RATIO_MAX})
    with pytest.raises(pex.PexError):
        pex.check_cross({"A": pex.CROSS_RATIO_MIN - 0.01})
    with pytest.raises(pex.PexError):
        pex.check_cross({"A": pex.CROSS_RATIO_MAX + 0.01})


def test_unknown_cell_is_an_error(inverter):
    folder, gds, cdl = inverter
    with pytest.raises(pex.PexError, match="not in"):
        pex.extract_kpex(gds, "sg13g2_inv_X", cdl, folder / "kpex_bad")
    with pytest.raises(pex.PexError, match="not in"):
        pex.extract_magic(gds, "sg13g2_inv_X", folder / "magic_bad")


def test_netlist_without_capacitors_is_rejected(kpex_result, tmp_path):
    lines = kpex_result.netlist.read_text().splitlines()
    cap_lines = [line for line in lines if line.startswith("C")]
    assert cap_lines
    # one capacitor left: still a parasitic netlist (the limit)
    one_cap = tmp_path / "one_cap.spice"
    one_cap.write_text("\n".join(l for l in lines if not l.startswith("C") or l == cap_lines[0]) + "\n")
    _, _, total_fF = pex.read_pex_netlist(one_cap, CELL, kpex_result.ports)
    assert total_fF > 0
    stripped = tmp_path / "stripped.spice"
    stripped.write_text("\n".join(l for l in lines if not l.startswith("C")) + "\n")
    with pytest.raises(pex.PexError, match="no parasitic capacitor"):
        pex.read_pex_netlist(stripped, CELL, kpex_result.ports)


def test_port_mismatch_is_rejected(kpex_result, tmp_path):
    renamed = [("Z" if p == "Y" else p) for p in kpex_result.ports]
    with pytest.raises(pex.PexError, match="ports differ"):
        pex.read_pex_netlist(kpex_result.netlist, CELL, renamed)
    with pytest.raises(pex.PexError, match="ports differ"):
        pex.read_pex_netlist(kpex_result.netlist, CELL, kpex_result.ports + ["VBN"])
    with pytest.raises(pex.PexError, match="no extracted netlist"):
        pex.read_pex_netlist(tmp_path / "absent.spice", CELL)


def test_instance_connects_by_name(kpex_result):
    with pytest.raises(pex.PexError):
        kpex_result.instance("DUT", {"A": "a", "Y": "y", "VDD": "vdd"})  # VSS left open
    line = kpex_result.instance("DUT", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"})
    assert line.split()[1:-1] == [{"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}[p] for p in kpex_result.ports]


def test_unknown_kit_is_nokit(inverter, tmp_path, monkeypatch):
    folder, gds, cdl = inverter
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NoKitError, match="nokit"):
        pex.extract_kpex(gds, CELL, cdl, tmp_path / "kpex")
    with pytest.raises(NoKitError, match="nokit"):
        pex.extract_magic(gds, CELL, tmp_path / "magic")


# ---- the Python 3.12 for klayout-pex: EXITSWING_PYTHON312, python3.12 on PATH, then pyenv ---------

def _fake_python(path: Path, major_minor: str = "3 12") -> Path:
    """A stand-in interpreter that answers the version probe as `major_minor`."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'#!/bin/sh\necho "{major_minor}"\necho "{path}"\n')
    path.chmod(0o755)
    return path


def _fake_pyenv(bin_dir: Path, prefix: Path) -> None:
    """A stand-in pyenv whose `prefix 3.12` names `prefix`."""
    _fake_python(prefix / "bin" / "python3.12")
    pyenv = bin_dir / "pyenv"
    pyenv.write_text(f'#!/bin/sh\n[ "$1" = prefix ] && [ "$2" = 3.12 ] && echo "{prefix}" && exit 0\nexit 1\n')
    pyenv.chmod(0o755)


@pytest.fixture
def bare_path(tmp_path, monkeypatch) -> Path:
    """PATH with no python3.12 and no pyenv, and no EXITSWING_PYTHON312."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", str(bin_dir))
    monkeypatch.delenv(pex.PYTHON312_ENV, raising=False)
    return bin_dir


def test_no_python312_anywhere_is_a_clear_error(bare_path):
    with pytest.raises(pex.PexError) as error:
        pex.find_python312()
    text = str(error.value)
    for said in ("no Python 3.12", "EXITSWING_PYTHON312 is not set", "no python3.12 on PATH",
                 "no pyenv on PATH", "Fix: set EXITSWING_PYTHON312="):
        assert said in text, text


def test_env_var_wins(bare_path, tmp_path, monkeypatch):
    chosen = _fake_python(tmp_path / "chosen" / "python")
    _fake_python(bare_path / "python3.12")
    _fake_pyenv(bare_path, tmp_path / "pyenv-3.12")
    monkeypatch.setenv(pex.PYTHON312_ENV, str(chosen))
    assert pex.find_python312() == str(chosen)


@pytest.mark.parametrize("version", ["3 11", "3 13"])
def test_env_var_not_312_is_an_error(bare_path, tmp_path, monkeypatch, version):
    # just past 3.12 on each side; a wrong explicit choice is not passed over for PATH's
    _fake_python(bare_path / "python3.12")
    monkeypatch.setenv(pex.PYTHON312_ENV, str(_fake_python(tmp_path / "wrong" / "python", version)))
    with pytest.raises(pex.PexError, match="EXITSWING_PYTHON312=.* is not a Python 3.12"):
        pex.find_python312()


def test_path_before_pyenv(bare_path, tmp_path):
    on_path = _fake_python(bare_path / "python3.12")
    _fake_pyenv(bare_path, tmp_path / "pyenv-3.12")
    assert pex.find_python312() == str(on_path)


def test_pyenv_when_path_has_none(bare_path, tmp_path):
    _fake_pyenv(bare_path, tmp_path / "pyenv-3.12")
    assert pex.find_python312() == str(tmp_path / "pyenv-3.12" / "bin" / "python3.12")


def test_path_python312_that_is_not_312_is_passed_over(bare_path, tmp_path):
    _fake_python(bare_path / "python3.12", "3 11")
    with pytest.raises(pex.PexError, match=r"python3\.12 on PATH .* is not a 3\.12"):
        pex.find_python312()
    _fake_pyenv(bare_path, tmp_path / "pyenv-3.12")
    assert pex.find_python312() == str(tmp_path / "pyenv-3.12" / "bin" / "python3.12")


def test_this_machine_finds_a_real_312():
    exe = pex.find_python312()
    assert subprocess.run([exe, "-c", "import sys; assert sys.version_info[:2] == (3, 12)"]).returncode == 0


def test_pyenv_without_prefix_resolution_takes_the_newest_312(bare_path, tmp_path):
    # an older pyenv cannot resolve `prefix 3.12`: the newest 3.12.x it lists, numerically (10 > 9)
    for version in ("3.12.9", "3.12.10"):
        _fake_python(tmp_path / version / "bin" / "python3.12")
    pyenv = bare_path / "pyenv"
    pyenv.write_text('#!/bin/sh\n'
                     'if [ "$1" = versions ]; then printf "3.11.7\\n3.12.9\\n3.12.10\\n3.13.0\\n3.12-dev\\n"; exit 0; fi\n'
                     f'if [ "$1" = prefix ] && [ "$2" != 3.12 ]; then echo "{tmp_path}/$2"; exit 0; fi\n'
                     'exit 1\n')
    pyenv.chmod(0o755)
    assert pex.find_python312() == str(tmp_path / "3.12.10" / "bin" / "python3.12")
