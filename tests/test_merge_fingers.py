"""merge_fingers: parallel fingers become one device with the same electrical behaviour."""
import shutil
import subprocess
from pathlib import Path

from exitswing import kit
from exitswing.signoff.pex import merge_fingers

CASE = Path(__file__).parent / "cases" / "pex" / "fingers.spice"


def _x_lines(path: Path) -> list[str]:
    return [l for l in path.read_text().splitlines() if l.startswith("X")]


def test_fingers_on_the_same_nets_merge(tmp_path):
    out = merge_fingers(CASE, tmp_path / "merged.spice")
    lines = _x_lines(out)
    # two NMOS fingers (one written D/S swapped) and two PMOS fingers merge; the l=0.2u one does not
    assert len(lines) == 3
    n = next(l for l in lines if "sg13_lv_nmos" in l and "l=1.3e-07" in l)
    assert " ng=2 " in n and " w=2e-06 " in n
    assert "as=5.3e-13" in n or "ad=5.3e-13" in n      # areas summed with the swap undone
    assert "Cext_1 A Y 0.5f" in out.read_text()


def _idd(netlist: Path, run: Path, vin: float) -> float:
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.ngspice_dir() / ".spiceinit", run / ".spiceinit")
    (run / "deck.cir").write_text(f"""* merge check
.lib {kit.ngspice_dir() / 'models' / 'cornerMOSlv.lib'} mos_tt
.include {netlist}
VDD vdd 0 1.2
VA a 0 {vin}
X1 0 a y vdd INV4
.control
set num_threads=1
op
print i(VDD)
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=run, env=kit.tool_env(), capture_output=True,
                         text=True, check=True).stdout
    return float(next(l for l in out.splitlines() if l.strip().startswith("i(vdd)")).split("=")[1])


def test_merged_draws_the_same_current(tmp_path):
    merged = merge_fingers(CASE, tmp_path / "merged.spice")
    a = _idd(CASE, tmp_path / "orig", 0.6)
    b = _idd(merged, tmp_path / "merged", 0.6)
    assert abs(a) > 1e-5
    assert abs(a - b) <= 1e-3 * abs(a)
