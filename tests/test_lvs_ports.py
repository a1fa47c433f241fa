"""The LVS gate on the mission's two schematic damages (issue 26): two ports swapped on the .SUBCKT
line, and one device's W or L just past the setup's tolerance. LVS alone must fail each.

A cell's own LVS pairs the top cell's pins by name, so only run_lvs's second run, the cell
instantiated by position in its declared pin order (spec.toml [pins]), sees the port order. Every
damaged copy is made here from the committed schematic (tests/damage.py); the case folder of the
issue (../shared/cases/c-lvs-ports, copied into tests/fixtures/c-lvs-ports) is run as well.
"""
from __future__ import annotations

import hashlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import damage  # noqa: E402
from exitswing import ROOT, cellinfo, kit, placement  # noqa: E402
from exitswing.build import cell_names, declared_ports, schematic  # noqa: E402
from exitswing.signoff.lvs import BY_POSITION, LvsRunError, lvs_by_position, run_lvs  # noqa: E402

RX_CELL, TX_CELL = "CML2CMOS_X1", "CMOS2CML_X1"
SHARED_CASES = ROOT.parent / "shared" / "cases" / "c-lvs-ports"
FIXTURE_CASES = Path(__file__).resolve().parent / "fixtures" / "c-lvs-ports"

# KLayout's netlist compare, for a device class without a compare delegate of its own (the kit's
# deck sets none for MOS: test_kit_deck_sets_no_mos_tolerance), compares the primary parameters, W
# and L of a MOS4, equal within a relative tolerance of 1e-6 of the two values' mean and no absolute
# one (KLayout's source, class EqualDeviceParameters: default_relative_tolerance = 1e-6,
# default_absolute_tolerance = 0). The deck's reader gives the schematic's W and L unrounded.
RELATIVE_TOLERANCE = 1e-6
PAST, INSIDE = 1.1, 0.9             # x the tolerance: just past it, just inside it
GRID_UM = 0.005                     # the kit's drawing grid (KIT_NOTES, rule values)
# one device per cell whose W and L are changed; neither is parallel to another device, so its
# change is the whole change of the compared (summed) W
DEVICES = {RX_CELL: "MYN", TX_CELL: "MT"}
# just-inside copies, each side and kind once over the two cells: (cell, parameter, sign)
INSIDE_COPIES = ((RX_CELL, "w", +1), (RX_CELL, "l", -1), (TX_CELL, "w", -1), (TX_CELL, "l", +1))
# port orders other than the declared one: (cell, name, how)
PORT_DAMAGES = (
    (RX_CELL, "INP_INN", lambda p: damage.swapped(p, "INP", "INN")),
    (RX_CELL, "Y_VDD", lambda p: damage.swapped(p, "Y", "VDD")),
    (RX_CELL, "VDD_VSS", lambda p: damage.swapped(p, "VDD", "VSS")),
    (TX_CELL, "OUTP_OUTN", lambda p: damage.swapped(p, "OUTP", "OUTN")),
    (TX_CELL, "A_VBN", lambda p: damage.swapped(p, "A", "VBN")),
    (TX_CELL, "rotated", lambda p: p[1:] + p[:1]),
)


def case_files() -> dict[str, Path]:
    """Every file of the case folder to run: the fixtures' copies always, the shared folder's own
    files too when it exists. name -> schematic."""
    files = {f"fixtures/{f.name}": f for f in sorted(FIXTURE_CASES.glob("*.spice"))}
    if SHARED_CASES.is_dir():
        files.update({f"shared/{f.name}": f for f in sorted(SHARED_CASES.glob("*.spice"))})
    return files


def case_cell(path: Path) -> str:
    """The cell a case file damages, from its name's prefix."""
    cells = [c for c in cell_names() if path.name.startswith(f"{c}_")]
    assert len(cells) == 1, f"{path.name}: no library cell by its name prefix"
    return cells[0]


def _file_name(key: str) -> str:
    return re.sub(r"\W", "_", key)


def parameter_copies(root: Path) -> dict[str, tuple[str, Path, bool]]:
    """W/L copies of each cell's committed schematic: name -> (cell, schematic, expected match)."""
    out = {}
    for cell, device in DEVICES.items():
        for name in ("w", "l"):
            value = damage.device_parameter_um(schematic(cell), device, name)
            changes = {"grid up": (value + GRID_UM, False), "grid down": (value - GRID_UM, False),
                       "past up": (value * (1 + PAST * RELATIVE_TOLERANCE), False),
                       "past down": (value * (1 - PAST * RELATIVE_TOLERANCE), False)}
            for c, n, sign in INSIDE_COPIES:
                if (c, n) == (cell, name):
                    changes[f"inside {'up' if sign > 0 else 'down'}"] = (
                        value * (1 + sign * INSIDE * RELATIVE_TOLERANCE), True)
            for label, (new, match) in changes.items():
                key = f"param {cell} {device} {name} {label}"
                sch = damage.schematic_device_parameter(schematic(cell), device, name, new,
                                                        root / f"{_file_name(key)}.spice")
                out[key] = (cell, sch, match)
    return out


@pytest.fixture(scope="module")
def verdicts(rx_gds, cell_gds, run_root):
    """run_lvs, as the build calls it, on every copy: name -> (cell, schematic, expected match, result)."""
    root = run_root / "lvs_ports"
    gds = {RX_CELL: rx_gds, TX_CELL: cell_gds}
    copies = {f"committed {c}": (c, schematic(c), True) for c in gds}
    copies.update(parameter_copies(root / "sch"))
    for cell, name, how in PORT_DAMAGES:
        sch = damage.schematic_ports(schematic(cell), cell, root / "sch" / f"{cell}_{name}.spice",
                                     how(declared_ports(cell)))
        copies[f"ports {cell} {name}"] = (cell, sch, False)
    copies.update({f"case {n}": (case_cell(p), p, False) for n, p in case_files().items()})
    # three LVS runs at a time, each on one core
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {k: pool.submit(run_lvs, gds[cell], cell, sch, root / "run" / _file_name(k))
                for k, (cell, sch, _) in copies.items()}
        return {k: (*copies[k], f.result()) for k, f in jobs.items()}


def _of(verdicts, start: str, kind: str = "") -> list[str]:
    """The copies whose name begins with `start` and holds `kind`."""
    return [k for k in verdicts if k.startswith(start) and kind in k]


def _wrong(verdicts, keys: list[str]) -> list[str]:
    """Those of keys whose verdict is not the expected one."""
    return [f"{k}: expected {'match' if verdicts[k][2] else 'mismatch'}\n{verdicts[k][3].summary()}"
            for k in keys if verdicts[k][3].match != verdicts[k][2]]


def test_committed_schematics_match_by_name_and_by_position(verdicts):
    for cell in (RX_CELL, TX_CELL):
        result = verdicts[f"committed {cell}"][3]
        assert result.match, result.summary()
        assert result.by_position is not None and result.by_position.match, result.summary()
        assert result.by_position.circuit_status == {cell: "Match", cell + placement.BY_POSITION_SUFFIX: "Match"}


def test_two_ports_swapped_or_rotated_mismatch(verdicts):
    """Each port damage matches by name (the cell's own LVS cannot see it) and fails by position."""
    keys = _of(verdicts, "ports ")
    assert len(keys) == len(PORT_DAMAGES), keys
    for key in keys:
        result = verdicts[key][3]
        assert not result.match, result.summary()
        assert result.by_position is not None and not result.by_position.match, result.summary()
        assert any(m.startswith(BY_POSITION) for m in result.mismatches), result.summary()


@pytest.mark.parametrize("kind", ["grid", "past"])
def test_w_or_l_past_the_tolerance_mismatches(verdicts, kind):
    """One grid step and just past KLayout's default relative tolerance, up and down, W and L."""
    keys = _of(verdicts, "param ", f" {kind} ")
    assert len(keys) == 2 * 2 * 2, keys          # two cells, W and L, up and down
    assert _wrong(verdicts, keys) == []
    # the reason is the device: KLayout pairs it and marks the differing parameter MatchWithWarning
    for key in keys:
        assert any(m.startswith("device") and "MatchWithWarning" in m for m in verdicts[key][3].mismatches), key


def test_w_or_l_just_inside_the_tolerance_matches(verdicts):
    keys = _of(verdicts, "param ", " inside ")
    assert len(keys) == len(INSIDE_COPIES), keys
    assert _wrong(verdicts, keys) == []


def test_every_case_file_mismatches(verdicts):
    """Every file of the issue's case folder (expected verdict: not a match), from the fixtures and,
    where it exists, from the shared folder itself."""
    keys = _of(verdicts, "case ")
    assert len(_of(verdicts, "case fixtures/")) == 4, keys
    assert _wrong(verdicts, keys) == []


def test_case_folder_is_copied_into_the_fixtures():
    assert sorted(f.name for f in FIXTURE_CASES.glob("*.spice")), "no case file in the fixtures"
    if not SHARED_CASES.is_dir():
        return
    for shared in sorted(SHARED_CASES.iterdir()):
        copy = FIXTURE_CASES / shared.name
        assert copy.is_file(), f"{shared.name} of {SHARED_CASES} is missing from {FIXTURE_CASES}"
        digest = [hashlib.sha256(p.read_bytes()).hexdigest() for p in (shared, copy)]
        assert digest[0] == digest[1], f"{copy} differs from {shared}"


def test_kit_deck_sets_no_mos_tolerance():
    """The tolerance above is KLayout's default only while the kit's deck sets none for MOS: no
    `tolerance` call, and every compare delegate (equal_parameters) sits in a class that is not MOS."""
    lvs_dir = kit.lvs_dir()
    decks = sorted(lvs_dir.glob("*.lvs")) + sorted((lvs_dir / "rule_decks").glob("*.lvs"))
    assert decks, f"no LVS deck under {lvs_dir}"
    delegates = []
    for deck in decks:
        owner = None
        for line in deck.read_text().splitlines():
            code = line.split("#", 1)[0]
            if m := re.match(r"\s*class\s+(\w+)", code):
                owner = m.group(1)
            assert not re.search(r"\btolerance\s*\(", code), f"{deck.name}: {line.strip()}"
            if re.search(r"\bequal_parameters\s*=", code):
                delegates.append(owner)
    assert delegates and None not in delegates, delegates
    assert [d for d in delegates if "mos" in d.lower()] == [], delegates


# ---- the positional check's own input, garbled --------------------------------------------------

def test_schematic_without_its_subckt_line_fails(rx_gds, tmp_path):
    sch = damage.schematic_without_subckt_line(schematic(RX_CELL), RX_CELL, tmp_path / "no_subckt.spice")
    result = lvs_by_position(rx_gds, RX_CELL, sch, tmp_path / "by_position")
    assert not result.match and result.mismatches, result.summary()
    # the kit's LVS by name stops: no schematic counterpart for the top cell
    with pytest.raises(LvsRunError):
        run_lvs(rx_gds, RX_CELL, sch, tmp_path / "run")


def test_declared_pin_missing_from_the_schematic_fails(rx_gds, tmp_path, monkeypatch):
    """A spec copy with one more pin than the schematic's .SUBCKT line: no instance by position."""
    spec = cellinfo.cell_spec(RX_CELL)
    monkeypatch.setattr(cellinfo, "cell_spec", lambda cell: {**spec, "pins": {**spec["pins"], "EXTRA": {}}})
    result = lvs_by_position(rx_gds, RX_CELL, schematic(RX_CELL), tmp_path / "by_position")
    assert not result.match and any("EXTRA" in m for m in result.mismatches), result.summary()


def test_declared_order_rotated_fails(cell_gds, tmp_path, monkeypatch):
    """The committed schematic against a spec copy whose [pins] are rotated: the instance follows the
    spec, not the schematic, and the kit's LVS reports the difference."""
    spec = cellinfo.cell_spec(TX_CELL)
    pins = list(spec["pins"].items())
    monkeypatch.setattr(cellinfo, "cell_spec", lambda cell: {**spec, "pins": dict(pins[1:] + pins[:1])})
    result = lvs_by_position(cell_gds, TX_CELL, schematic(TX_CELL), tmp_path / "by_position")
    assert not result.match and result.mismatches, result.summary()
    assert result.report is not None        # the kit's LVS ran and said so


def test_pin_label_missing_from_the_layout_fails(rx_gds, tmp_path):
    import gdstk
    lib = gdstk.read_gds(rx_gds)
    top = next(c for c in lib.cells if c.name == RX_CELL)
    for label in [l for l in top.labels if l.text == "Y"]:
        top.remove(label)
    lib.write_gds(tmp_path / f"{RX_CELL}.gds")
    result = lvs_by_position(tmp_path / f"{RX_CELL}.gds", RX_CELL, schematic(RX_CELL), tmp_path / "by_position")
    assert not result.match and any("['Y']" in m for m in result.mismatches), result.summary()


def test_cell_without_declared_pins_cannot_run(rx_gds, tmp_path, monkeypatch):
    spec = cellinfo.cell_spec(RX_CELL)
    monkeypatch.setattr(cellinfo, "cell_spec", lambda cell: {k: v for k, v in spec.items() if k != "pins"})
    with pytest.raises(LvsRunError):
        lvs_by_position(rx_gds, RX_CELL, schematic(RX_CELL), tmp_path / "by_position")
