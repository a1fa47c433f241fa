"""Without the kit, benches and characterisation stop with the nokit error (never a default)."""
from __future__ import annotations

import re

import pytest

from exitswing import CELLS_DIR
from exitswing.kit import NoKitError
from exitswing.sim import benches
from exitswing.sim.characterise import characterise
from exitswing.sim.netlist import Dut
from exitswing.sim.spec import load_spec

DUT = Dut.from_netlist(CELLS_DIR / "CMOS2CML_X1" / "CMOS2CML_X1.spice", "CMOS2CML_X1")


@pytest.mark.parametrize("pdk_root", ["nokit", "unset"])
def test_benches_say_nokit(tmp_path, monkeypatch, pdk_root):
    monkeypatch.setenv("PDK", "sky130A")   # another installed kit: changes nothing
    if pdk_root == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
        says = "^nokit: PDK_ROOT is not set"
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
        says = f"^nokit: PDK_ROOT={re.escape(str(tmp_path / 'nokit'))}"
    spec = load_spec()
    corner = spec.corner("typical")
    for write in (lambda d: benches.write_prbs_bench(DUT, spec, corner, 10.0, d),
                  lambda d: benches.write_dc_bench(DUT, spec, corner, d),
                  lambda d: benches.write_edge_bench(DUT, spec, corner, d),
                  lambda d: benches.write_history_bench(DUT, spec, corner, 10.0, [0, 1] * 40, [30], d),
                  lambda d: benches.write_pulse_bench(DUT, spec, corner, d)):
        with pytest.raises(NoKitError, match=says):
            write(tmp_path / "run")
    with pytest.raises(NoKitError, match=says):
        characterise(DUT, "typical", tmp_path / "runs", jobs=1)
