"""NOT_MET.md lists every cell, view, item and damaged copy of [library] not yet in the tree.

The real NOT_MET.md must hold exactly the required library rows. Each rule of exitswing.library is
then taken just past its limit on a fake tree in tmp_path: complete, it needs no row; one file,
test or artefact short, it needs exactly that row.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from exitswing import SPEC_FILE
from exitswing.library import (LIBRARY_MEASURED, LibraryError, check_library_rows, defines_test,
                               is_library_row, load_library, required_rows, view_files)
from exitswing.not_met import NOT_MET_FILE, read_rows
from exitswing.sim.spec import load_spec

CMOS_CELL = "CMOS2CML_X1"   # first cell of [library]; its fake spec has a cmos pin (needs Liberty)


# ---- the real tree ---------------------------------------------------------------------------

def test_not_met_holds_exactly_the_required_library_rows():
    rows = read_rows(NOT_MET_FILE)
    assert check_library_rows(rows) == []
    listed = [r for r in rows if is_library_row(r)]
    assert listed == required_rows()


def test_figure_rows_are_not_library_rows():
    # the figure rows' measured column is a number or the word closed (a closed eye): the figure
    # compare keeps them
    figures = [r for r in read_rows(NOT_MET_FILE) if not is_library_row(r)]
    assert figures and [float(r["measured"]) for r in figures if r["measured"] != "closed"]
    assert "closed" not in LIBRARY_MEASURED
    assert not is_library_row({"figure": "x", "target": ">= 10", "measured": "5", "cell": "C"})
    assert all(is_library_row({"figure": "x", "target": "t", "measured": m, "cell": "C"})
               for m in LIBRARY_MEASURED)


def test_library_holds_the_mission_cells_in_order():
    names = [c.name for c in load_library().cells]
    assert names[:6] == ["CMOS2CML_X1", "CMOS2CML_X2", "CML2CMOS_X1", "CML_BIAS", "TERM50", "CML_BUF"]
    assert names[6] == "CML_MUX2" and len(names) == 10


def test_existing_damaged_copy_tests_are_found():
    # the tests that already make the CI's damaged copies: no row for them
    for ref in ("tests/test_cell_signoff.py::test_drc_catches_spacing_5nm_under",
                "tests/test_cell_signoff.py::test_lvs_catches_damage",
                "tests/test_lef.py::test_pin_rect_moved_off_its_shape"):
        assert defines_test(ref), ref
    refs = {c.test for c in load_library().damaged}
    assert "tests/test_lef.py::test_pin_rect_moved_off_its_shape" in refs


# ---- a fake tree -------------------------------------------------------------------------------

def _complete_tree(root: Path) -> None:
    """Everything [library] asks for, as empty files: required_rows() must give nothing."""
    shutil.copy(SPEC_FILE, root / "spec.toml")
    lib = load_library(root)
    for cell in lib.cells:
        folder = root / "cells" / cell.name
        folder.mkdir(parents=True)
        for pattern in lib.cell_files:
            (folder / pattern.format(cell=cell.name)).write_text("")
        kind = "cmos" if cell.name == CMOS_CELL else "cml"
        (folder / "spec.toml").write_text(f'[pins]\nA = {{ direction = "INPUT", kind = "{kind}" }}\n')
        for view in lib.views:
            for path in view_files(lib, view, cell.name):
                (root / path).parent.mkdir(parents=True, exist_ok=True)
                (root / path).touch()
    refs = [c.test for c in lib.damaged] + [i.artefact for i in lib.items if "::" in i.artefact]
    for ref in refs:
        path, function = ref.split("::")
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        with open(root / path, "a") as fh:
            fh.write(f"\n\ndef {function}():\n    pass\n")
    for item in lib.items:
        if "::" not in item.artefact:
            (root / item.artefact).parent.mkdir(parents=True, exist_ok=True)
            (root / item.artefact).write_text("done\n")


@pytest.fixture
def tree(tmp_path) -> Path:
    _complete_tree(tmp_path)
    return tmp_path


def test_complete_tree_needs_no_row(tree):
    assert required_rows(tree) == []
    assert check_library_rows([], tree) == []


@pytest.mark.parametrize("index", range(5))
def test_cell_missing_one_of_its_files_is_not_built(tree, index):
    lib = load_library(tree)
    name = lib.cells[2].name
    missing = lib.cell_files[index].format(cell=name)
    (tree / "cells" / name / missing).unlink()
    rows = required_rows(tree)
    assert [(r["cell"], r["measured"]) for r in rows] == [(name, "not built")], missing
    assert rows[0]["figure"].startswith(f"cell {name} (")


def test_cell_with_no_folder_is_not_built(tree):
    shutil.rmtree(tree / "cells" / "VM_DRV")
    assert [(r["cell"], r["measured"]) for r in required_rows(tree)] == [("VM_DRV", "not built")]


@pytest.mark.parametrize("view_index", range(6))
def test_a_missing_view_file_gives_the_view_row(tree, view_index):
    lib = load_library(tree)
    view = lib.views[view_index]
    path = view_files(lib, view, CMOS_CELL)[-1]   # the last corner's file for a per-corner view
    (tree / path).unlink()
    rows = required_rows(tree)
    if path in [f"cells/{CMOS_CELL}/" + f.format(cell=CMOS_CELL) for f in lib.cell_files]:
        # LEF, schematic and the measured JSON are also what makes a cell built
        assert [(r["cell"], r["measured"]) for r in rows] == [(CMOS_CELL, "not built")]
    else:
        assert [(r["figure"], r["measured"], r["cell"]) for r in rows] == [(view.name, "missing", CMOS_CELL)]


def test_liberty_only_for_a_cell_with_a_cmos_pin(tree):
    lib = load_library(tree)
    liberty = next(v for v in lib.views if v.pin_kind == "cmos")
    other = lib.cells[1].name                     # its fake spec has only a cml pin
    for path in view_files(lib, liberty, other):
        (tree / path).unlink()
    assert required_rows(tree) == []
    (tree / "cells" / other / "spec.toml").write_text('[pins]\nA = { kind = "cmos" }\n')
    rows = required_rows(tree)
    assert [(r["figure"], r["cell"]) for r in rows] == [(liberty.name, other)]
    assert f"per corner ({', '.join(load_spec().corners)})" in rows[0]["target"]


@pytest.mark.parametrize("index", range(9))
def test_a_renamed_damaged_copy_test_gives_the_row(tree, index):
    damaged = load_library(tree).damaged
    copy = damaged[index]
    path, function = copy.test.split("::")
    text = (tree / path).read_text()
    (tree / path).write_text(text.replace(f"def {function}(", f"def {function}_renamed("))
    rows = required_rows(tree)
    # one row for each copy that this test makes (two CI copies share a test), no other row
    assert [(r["figure"], r["target"], r["measured"], r["cell"]) for r in rows] == \
        [(f"damaged copy caught: {c.name}", c.test, "no test makes it", c.cell) for c in damaged if c.test == copy.test]


def test_a_test_name_only_in_a_comment_or_nested_does_not_count(tree):
    refs = [c.test for c in load_library(tree).damaged]
    ref = next(r for r in refs if sum(x.split("::")[0] == r.split("::")[0] for x in refs) == 1)
    path, function = ref.split("::")
    (tree / path).write_text(f"# def {function}():\nNAME = '{function}'\n\n\ndef outer():\n"
                             f"    def {function}():\n        pass\n")
    assert [r["target"] for r in required_rows(tree)] == [ref]


def test_an_item_artefact_present_removes_the_row(tree):
    lib = load_library(tree)
    item = next(i for i in lib.items if "::" not in i.artefact)
    (tree / item.artefact).unlink()
    assert [(r["figure"], r["measured"], r["cell"]) for r in required_rows(tree)] == \
        [(item.name, "not done", item.cell)]
    (tree / item.artefact).write_text("done\n")
    assert required_rows(tree) == []


def test_an_item_test_missing_gives_the_row(tree):
    item = next(i for i in load_library(tree).items if "::" in i.artefact)
    (tree / item.artefact.split("::")[0]).unlink()
    assert [r["figure"] for r in required_rows(tree)] == [item.name]


# ---- check_library_rows: missing and stale -----------------------------------------------------

def test_a_missing_row_is_a_problem(tree):
    (tree / "cells" / "CML_BUF" / "layout.py").unlink()
    rows = required_rows(tree)
    assert check_library_rows(rows, tree) == []
    problems = check_library_rows([], tree)
    assert len(problems) == 1 and problems[0].startswith("not in NOT_MET.md") and "CML_BUF" in problems[0]


def test_a_stale_row_is_a_problem(tree):
    (tree / "cells" / "CML_BUF" / "layout.py").unlink()
    rows = required_rows(tree)
    (tree / "cells" / "CML_BUF" / "layout.py").write_text("")   # built now: the listed row is stale
    problems = check_library_rows(rows, tree)
    assert len(problems) == 1 and problems[0].startswith("stale row") and "CML_BUF" in problems[0]


def test_a_changed_target_is_missing_and_stale(tree):
    (tree / "cells" / "CML_BUF" / "layout.py").unlink()
    row = dict(required_rows(tree)[0], target="built")
    problems = check_library_rows([row], tree)
    assert sorted(p.split(" ")[0] for p in problems) == ["not", "stale"]


def test_a_row_listed_twice_is_a_problem(tree):
    (tree / "cells" / "CML_BUF" / "layout.py").unlink()
    rows = required_rows(tree)
    assert [p.split(":")[0] for p in check_library_rows(rows + rows, tree)] == ["row listed twice in NOT_MET.md"]


def test_figure_rows_are_left_to_the_figure_compare(tree):
    figure = {"figure": "RX swing", "target": "300 to 450", "measured": "198", "cell": CMOS_CELL}
    assert check_library_rows([figure], tree) == []


def test_a_cell_folder_not_in_the_library_is_a_problem(tree):
    (tree / "cells" / "EXTRA_CELL").mkdir()
    assert check_library_rows([], tree) == []               # no generator: not a cell yet
    (tree / "cells" / "EXTRA_CELL" / "layout.py").write_text("")
    assert check_library_rows([], tree) == ["cells/EXTRA_CELL is not in [library] cells of spec.toml"]


# ---- [library] itself is read strictly ---------------------------------------------------------

@pytest.mark.parametrize("old,new", [
    ('cell_files = [', 'cell_file = ['),                                       # a typo drops a key
    ('cell_files = ["layout.py", "{cell}.spice", "spec.toml", "{cell}.lef", "{cell}_measured.json"]',
     'cell_files = []'),                                                       # every cell built
    ('{ name = "VM_DRV", description', '{ name = "VM_DRV", descripton'),       # an entry's key
    ('files = ["cells/{cell}/{cell}.v"]', 'files = ["cells/{cel}/{cell}.v"]'),  # a placeholder
    ('test = "tests/test_lef.py::test_pin_rect_moved_off_its_shape"',
     'test = "tests/test_lef.py:test_pin_rect_moved_off_its_shape"'),          # not file::function
    ('description = "tail bias', 'description = "tail | bias'),                 # would split a row
])
def test_library_refuses(tmp_path, old, new):
    text = SPEC_FILE.read_text()
    assert old in text
    (tmp_path / "spec.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(LibraryError):
        load_library(tmp_path)

