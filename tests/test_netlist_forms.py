"""The two netlist forms (exitswing/sim/forms.py) and the bench-only supply split.

- Both forms keep each transistor's total W, L, finger count, terminals and diffusion areas and
  perimeters, and change nothing else (read back by a reader of this file's own).
- per_finger (m-folded) simulates exactly like kpex's netlist as written (one device per finger).
- The split copy moves only the rppd loads' VDD terminal to VDDLOAD.
"""
from __future__ import annotations

import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from exitswing import kit
from exitswing.sim.forms import LOAD_SUPPLY_PORT, fold_fingers, merge_fingers, split_load_supply
from exitswing.sim.netlist import NetlistError, logical_lines, spice_number

CASE = Path(__file__).parent / "cases" / "pex" / "fingers.spice"
CELL = "CMOS2CML_X1"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _devices(path: Path) -> tuple[dict, list[str]]:
    """Per transistor (model, {drain, source}, gate, bulk, l): total W, fingers, as+ad, ps+pd;
    and every other line as it is."""
    totals: dict = defaultdict(lambda: [0.0, 0, 0.0, 0.0])
    others = []
    for line in logical_lines(path.read_text()):
        tok = line.split()
        if len(tok) >= 6 and tok[5] in MOS:
            p = {k: spice_number(v) for k, v in (x.split("=", 1) for x in tok[6:])}
            m, ng = p.get("m", 1.0), p.get("ng", 1.0)
            key = (tok[5], frozenset((tok[1], tok[3])), tok[2], tok[4], round(p["l"] * 1e12))
            t = totals[key]
            t[0] += p["w"] * m
            t[1] += int(round(ng * m))
            t[2] += (p.get("as", 0) + p.get("ad", 0)) * m
            t[3] += (p.get("ps", 0) + p.get("pd", 0)) * m
        elif not line.lstrip().startswith("*"):
            others.append(line.strip())
    return dict(totals), others


def _same_devices(a: Path, b: Path) -> None:
    (da, oa), (db, ob) = _devices(a), _devices(b)
    assert oa == ob                                  # nothing else changed
    assert set(da) == set(db)                        # terminals, L, model
    for key in da:
        assert db[key][1] == da[key][1], key         # finger count
        for i in (0, 2, 3):                          # W, diffusion area, perimeter
            assert db[key][i] == pytest.approx(da[key][i], rel=1e-5), (key, i)


@pytest.mark.parametrize("form", [fold_fingers, merge_fingers], ids=["per_finger", "multi_finger"])
def test_forms_keep_w_l_fingers_terminals_and_diffusion(tmp_path, form, runs):
    for source in (CASE, runs["pex"].netlist):
        _same_devices(source, form(source, tmp_path / f"{source.stem}_{form.__name__}.spice"))


def test_the_forms_write_what_the_model_expects(tmp_path):
    per = [l for l in fold_fingers(CASE, tmp_path / "p.spice").read_text().splitlines() if l.startswith("X")]
    multi = [l for l in merge_fingers(CASE, tmp_path / "m.spice").read_text().splitlines() if l.startswith("X")]
    # per_finger: each finger stays an ng=1 device of its own width, m of them
    assert any(" w=1e-06 " in l and " ng=1 m=2 " in l for l in per)
    # multi_finger: one device, w summed, ng = fingers, as/ad/ps/pd summed
    n = next(l for l in multi if "sg13_lv_nmos" in l and "l=1.3e-07" in l)
    assert " w=2e-06 " in n and " ng=2 m=1 " in n and "as=5.3e-13" in n.replace("ad=5.3e-13", "as=5.3e-13")


def test_a_damaged_merge_is_caught(tmp_path):
    """The check above is not blind: one finger dropped, or a width changed, must fail it."""
    merged = merge_fingers(CASE, tmp_path / "m.spice")
    text = merged.read_text()
    for old, new in (("ng=2 m=1", "ng=1 m=1"), ("w=2e-06", "w=2.1e-06"), ("Cext_1 A Y 0.5f", "Cext_1 A Y 0.6f")):
        bad = tmp_path / "bad.spice"
        bad.write_text(text.replace(old, new, 1))
        with pytest.raises(AssertionError):
            _same_devices(CASE, bad)


def test_only_kpex_one_device_per_finger_is_folded(tmp_path):
    bad = tmp_path / "ng2.spice"
    bad.write_text(CASE.read_text().replace("X$1 Y A VSS VSS sg13_lv_nmos w=1e-06", "X$1 Y A VSS VSS sg13_lv_nmos ng=2 w=1e-06"))
    with pytest.raises(NetlistError):
        fold_fingers(bad, tmp_path / "out.spice")


def _tran(netlist: Path, subckt: str, ports: dict[str, str], run: Path, tstop: str) -> dict[str, np.ndarray]:
    """A step on the input through the netlist as given; v(out...) and i(vdd) on ngspice's points."""
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.ngspice_dir() / ".spiceinit", run / ".spiceinit")
    from exitswing.sim.netlist import subckt_ports, to_ngspice
    (run / "dut.spice").write_text(to_ngspice(netlist.read_text()))
    order = subckt_ports(netlist.read_text(), subckt)
    models = kit.ngspice_dir() / "models"
    (run / "deck.cir").write_text(f"""* form check
.lib {models / 'cornerMOSlv.lib'} mos_tt
.lib {models / 'cornerRES.lib'} res_typ
.include dut.spice
VDD vdd 0 1.2
VIN in 0 PWL(0 0 100p 0 120p 1.2)
IREF vdd vbn 250u
XMB vbn vbn 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
* outputs seen through 50 ohm to VDD (a DUT with one output leaves o2 on this alone)
RO1 o1 vdd 50
RO2 o2 vdd 50
X1 {' '.join(ports.get(p, p.lower() + '_probe') for p in order)} {subckt}
.control
set num_threads=1
tran 1p {tstop} 0 1p
wrdata waves.txt v(o1) v(o2) i(VDD)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=run, env=kit.tool_env(), capture_output=True, check=True)
    data = np.loadtxt(run / "waves.txt")
    return {"t": data[:, 0], "o1": data[:, 1], "o2": data[:, 3], "i": data[:, 5]}


@pytest.mark.parametrize("source", ["case", "extracted"])
def test_per_finger_simulates_like_the_netlist_as_written(tmp_path, runs, source):
    if source == "case":
        netlist, subckt = CASE, "INV4"
        ports = {"VSS": "0", "A": "in", "Y": "o1", "VDD": "vdd"}
    else:
        netlist, subckt = runs["pex"].netlist, CELL
        ports = {"VSS": "0", "A": "in", "OUTP": "o1", "OUTN": "o2", "VBN": "vbn", "VDD": "vdd", "sub!": "0"}
    folded = fold_fingers(netlist, tmp_path / "folded.spice")
    tstop = "400p"
    a = _tran(netlist, subckt, ports, tmp_path / "as_written", tstop)
    b = _tran(folded, subckt, ports, tmp_path / "folded", tstop)
    grid = np.arange(0, 400e-12, 1e-12)
    for key in ("o1", "o2", "i"):
        va, vb = np.interp(grid, a["t"], a[key]), np.interp(grid, b["t"], b[key])
        scale = max(np.abs(va).max(), 1e-12)
        assert np.abs(va - vb).max() <= 1e-6 * scale, key
    assert np.ptp(a["o1"]) > 0.02          # the step really moved the output


def test_split_moves_only_the_loads_supply(tmp_path, runs):
    for netlist in (Path(__file__).parents[1] / "cells" / CELL / f"{CELL}.spice", runs["pex"].netlist):
        out = split_load_supply(netlist, CELL, tmp_path / f"split_{netlist.stem}.spice")
        before = [l.split() for l in logical_lines(netlist.read_text()) if not l.startswith("*")]
        after = [l.split() for l in logical_lines(out.read_text()) if not l.startswith("*")]
        assert len(before) == len(after)
        moved = 0
        for b, a in zip(before, after):
            if b[0].lower() == ".subckt":
                assert a == b + [LOAD_SUPPLY_PORT]
            elif len(b) >= 5 and b[4] == "rppd" and "VDD" in b[1:3]:
                assert a == [LOAD_SUPPLY_PORT if x == "VDD" else x for x in b]
                moved += 1
            else:
                assert a == b
        assert moved == 2                       # the two load resistors


def test_split_needs_a_load_on_the_supply(tmp_path):
    with pytest.raises(NetlistError):
        split_load_supply(CASE, "INV4", tmp_path / "x.spice")
    with pytest.raises(NetlistError):
        split_load_supply(CASE, "NOSUCH", tmp_path / "x.spice")
