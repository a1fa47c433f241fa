"""The XOR against the kit's standard cells finds a kit cell streamed in under a new name (also
mirrored), and finds nothing for a layout of our own or for a copy with one Metal1 shape moved 5 nm.
Kit cells are streamed into tmp at test time, never committed."""
from __future__ import annotations

from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from exitswing import kit
from exitswing.layers import layer
from exitswing.rules import rules
from exitswing.signoff.xor import equal_kit_cells

KIT_CELL = "sg13g2_inv_1"


def renamed_kit_cell(gds: Path, new_name: str, orientation=kdb.Trans.R0) -> kdb.Layout:
    kit_layout = kdb.Layout()
    kit_layout.read(str(kit.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"))
    layout = kdb.Layout()
    layout.dbu = kit_layout.dbu
    cell = layout.create_cell(new_name)
    cell.copy_tree(kit_layout.cell(KIT_CELL))
    cell.transform(kdb.Trans(orientation))
    layout.write(str(gds))
    return layout


def test_renamed_kit_cell_is_found(tmp_path):
    renamed_kit_cell(tmp_path / "foo.gds", "FOO")
    assert equal_kit_cells(tmp_path / "foo.gds", "FOO") == [KIT_CELL]


def test_mirrored_renamed_kit_cell_is_found(tmp_path):
    renamed_kit_cell(tmp_path / "foo.gds", "FOO", kdb.Trans.M90)
    assert equal_kit_cells(tmp_path / "foo.gds", "FOO") == [KIT_CELL]


def test_one_metal1_shape_moved_one_grid_step_is_not_equal(tmp_path):
    """The limit of the check: equality is exact geometry, one 5 nm move makes the XOR non-empty."""
    layout = renamed_kit_cell(tmp_path / "foo.gds", "FOO")
    cell = layout.cell("FOO")
    metal = cell.shapes(layout.layer(*layer("Metal1")))
    # the input pad, inside the cell, so the bounding box stays put and only the XOR can tell
    pad = min(metal.each(), key=lambda s: s.bbox().area())
    metal.transform(pad, kdb.Trans(round(rules().grid / layout.dbu), 0))
    layout.write(str(tmp_path / "foo_moved.gds"))
    assert equal_kit_cells(tmp_path / "foo_moved.gds", "FOO") == []


def test_layout_of_our_own_equals_no_kit_cell(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("OURS")
    for name, (x0, y0, x1, y1) in {"Activ": (0.3, 0.6, 1.2, 1.4), "GatPoly": (0.6, 0.3, 0.73, 1.7),
                                   "Metal1": (0.0, -0.2, 1.44, 0.2)}.items():
        gds_layer, datatype = layer(name)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=gds_layer, datatype=datatype))
    library.write_gds(tmp_path / "ours.gds")
    assert equal_kit_cells(tmp_path / "ours.gds", "OURS") == []


def test_unknown_kit_is_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKitError, match="nokit"):
        equal_kit_cells(tmp_path / "x.gds", "X")
