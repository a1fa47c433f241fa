"""What the library must contain ([library] in spec.toml) against what the tree holds.

NOT_MET.md is one list of every missed figure AND of every cell, view, item and damaged copy of the
mission not built yet. The second kind, the library rows, is derived here from [library] and the
files in the repository:
- a cell is built when cells/<NAME>/ holds every file of `cell_files`;
- a view of a built cell is present when all its files exist (Liberty only for a cell with a pin
  of kind "cmos");
- a damaged copy is made when the named test function exists in the named test file (read with
  ast, never imported);
- an item is done when its artefact exists (a file, or a test given as file::function).

Library rows use a fixed vocabulary in the measured column (LIBRARY_MEASURED), never a number, so
the figure comparison (not_met.compare) can tell them apart with is_library_row().
"""
from __future__ import annotations

import ast
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

# measured column of each kind of library row; a figure row holds a number there
MEASURED_CELL = "not built"
MEASURED_VIEW = "missing"
MEASURED_DAMAGED = "no test makes it"
MEASURED_ITEM = "not done"
LIBRARY_MEASURED = frozenset({MEASURED_CELL, MEASURED_VIEW, MEASURED_DAMAGED, MEASURED_ITEM})
TARGET_CELL = "built and signed off"

_TEST_REF = re.compile(r"(tests/[\w/]+\.py)::(\w+(?:::\w+)*)")   # tests/<file>.py::<function>
_PLACEHOLDERS = {"cell", "corner"}


class LibraryError(ValueError):
    """[library] in spec.toml is missing a key, has an unknown one, or names something malformed."""


@dataclass(frozen=True)
class LibraryCell:
    name: str
    description: str


@dataclass(frozen=True)
class View:
    name: str
    files: tuple[str, ...]   # patterns under the repository, {cell} and {corner} filled in
    pin_kind: str = ""       # when set, only cells with a pin of this kind need the view


@dataclass(frozen=True)
class Item:
    name: str
    cell: str
    artefact: str            # a path under the repository, or tests/<file>.py::<function>


@dataclass(frozen=True)
class DamagedCopy:
    name: str
    cell: str
    test: str                # tests/<file>.py::<function>


@dataclass(frozen=True)
class Library:
    cell_files: tuple[str, ...]
    cells: tuple[LibraryCell, ...]
    views: tuple[View, ...]
    items: tuple[Item, ...]
    damaged: tuple[DamagedCopy, ...]
    corners: tuple[str, ...]  # the [corners] names of the same spec.toml


def _entries(table: dict, key: str, cls, required: set[str], optional: set[str] = frozenset()) -> tuple:
    out = []
    for i, entry in enumerate(table.get(key, [])):
        where = f"[library] {key}[{i}]"
        if not isinstance(entry, dict):
            raise LibraryError(f"{where} is not a table")
        missing, unknown = required - set(entry), set(entry) - required - optional
        if missing or unknown:
            raise LibraryError(f"{where}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        values = {k: tuple(v) if isinstance(v, list) else v for k, v in entry.items()}
        for k, v in values.items():
            # a '|' would split the NOT_MET.md row; an empty value says nothing
            texts = v if isinstance(v, tuple) else (v,)
            if not texts or any(not isinstance(t, str) or not t.strip() or "|" in t for t in texts):
                raise LibraryError(f"{where}.{k} must be non-empty text without '|': {v!r}")
        out.append(cls(**values))
    return tuple(out)


def _check_patterns(patterns: tuple[str, ...], where: str) -> None:
    for pattern in patterns:
        names = set(re.findall(r"{(\w*)}", pattern))
        if names - _PLACEHOLDERS or Path(pattern).is_absolute() or ".." in Path(pattern).parts:
            raise LibraryError(f"{where}: {pattern!r} must be a path in the repository using only "
                               f"{sorted(_PLACEHOLDERS)}")


def load_library(root: Path = ROOT) -> Library:
    """[library] of root/spec.toml, checked strictly (a typo must not drop a requirement)."""
    with open(Path(root) / "spec.toml", "rb") as fh:
        raw = tomllib.load(fh)
    if "library" not in raw:
        raise LibraryError(f"{root / 'spec.toml'} has no [library] section")
    table = raw["library"]
    keys = {"cell_files", "cells", "views", "items", "damaged"}
    if set(table) != keys:
        raise LibraryError(f"[library]: keys {sorted(table)}, expected {sorted(keys)}")
    cell_files = tuple(table["cell_files"])
    if not cell_files:
        raise LibraryError("[library] cell_files is empty: every cell would count as built")
    _check_patterns(cell_files, "[library] cell_files")
    lib = Library(
        cell_files=cell_files,
        cells=_entries(table, "cells", LibraryCell, {"name", "description"}),
        views=_entries(table, "views", View, {"name", "files"}, {"pin_kind"}),
        items=_entries(table, "items", Item, {"name", "cell", "artefact"}),
        damaged=_entries(table, "damaged", DamagedCopy, {"name", "cell", "test"}),
        corners=tuple(raw.get("corners", {})),
    )
    names = [c.name for c in lib.cells]
    if len(set(names)) != len(names) or not all(re.fullmatch(r"[A-Z][A-Z0-9_]*", n) for n in names):
        raise LibraryError(f"[library] cells: names must be unique upper-case cell names: {names}")
    for view in lib.views:
        _check_patterns(view.files, f"[library] view {view.name!r}")
        if any("{corner}" in f for f in view.files) and not lib.corners:
            raise LibraryError(f"[library] view {view.name!r} is per corner but spec.toml has no [corners]")
    for copy in lib.damaged:
        if not _TEST_REF.fullmatch(copy.test):
            raise LibraryError(f"[library] damaged {copy.name!r}: test must be tests/<file>.py::<function>")
    for item in lib.items:
        if "::" in item.artefact and not _TEST_REF.fullmatch(item.artefact):
            raise LibraryError(f"[library] item {item.name!r}: a test must be tests/<file>.py::<function>")
        if "::" not in item.artefact:
            _check_patterns((item.artefact,), f"[library] item {item.name!r}")
    return lib


# ---------------------------------------------------------------- the tree

def defines_test(ref: str, root: Path = ROOT) -> bool:
    """Whether tests/<file>.py::<function> (or ::<Class>::<function>) is defined in that file.
    The file is parsed, not imported: a name in a comment or a string does not count."""
    match = _TEST_REF.fullmatch(ref)
    if not match:
        raise LibraryError(f"not a test reference tests/<file>.py::<function>: {ref!r}")
    path = Path(root) / match.group(1)
    if not path.is_file():
        return False
    body = ast.parse(path.read_text(), filename=str(path)).body
    *classes, function = match.group(2).split("::")
    for name in classes:
        found = [n for n in body if isinstance(n, ast.ClassDef) and n.name == name]
        if not found:
            return False
        body = found[0].body
    return any(isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)) and n.name == function for n in body)


def cell_built(lib: Library, cell: str, root: Path = ROOT) -> bool:
    folder = Path(root) / "cells" / cell
    return all((folder / f.format(cell=cell)).is_file() for f in lib.cell_files)


def pin_kinds(cell: str, root: Path = ROOT) -> set[str]:
    """The `kind` values of the pins in cells/<cell>/spec.toml."""
    with open(Path(root) / "cells" / cell / "spec.toml", "rb") as fh:
        pins = tomllib.load(fh).get("pins", {})
    return {pin.get("kind") for pin in pins.values() if isinstance(pin, dict)} - {None}


def view_files(lib: Library, view: View, cell: str) -> list[str]:
    """Every file the view needs for this cell, relative to the repository."""
    out = []
    for pattern in view.files:
        corners = lib.corners if "{corner}" in pattern else ("",)
        out += [pattern.format(cell=cell, corner=corner) for corner in corners]
    return out


def view_target(lib: Library, view: View, cell: str) -> str:
    """The view's files as the NOT_MET.md target, per-corner patterns written once."""
    texts = []
    for pattern in view.files:
        text = pattern.format(cell=cell, corner="{corner}")  # markdown would hide <corner>
        if "{corner}" in pattern:
            text += f" per corner ({', '.join(lib.corners)})"
        texts.append(text)
    return " and ".join(texts)


def artefact_present(artefact: str, root: Path = ROOT) -> bool:
    return defines_test(artefact, root) if "::" in artefact else (Path(root) / artefact).exists()


def _row(figure: str, target: str, measured: str, cell: str) -> dict[str, str]:
    return {"figure": figure, "target": target, "measured": measured, "cell": cell}


def required_rows(root: Path = ROOT) -> list[dict[str, str]]:
    """The NOT_MET.md rows for every cell, view, item and damaged copy of [library] not yet in the
    tree under root, in [library] order: cells, views of built cells, items, damaged copies."""
    root = Path(root)
    lib = load_library(root)
    rows = []
    built = []
    for cell in lib.cells:
        if cell_built(lib, cell.name, root):
            built.append(cell.name)
        else:
            rows.append(_row(f"cell {cell.name} ({cell.description})", TARGET_CELL, MEASURED_CELL, cell.name))
    for cell in built:
        kinds = pin_kinds(cell, root)
        for view in lib.views:
            if view.pin_kind and view.pin_kind not in kinds:
                continue
            if not all((root / f).is_file() for f in view_files(lib, view, cell)):
                rows.append(_row(view.name, view_target(lib, view, cell), MEASURED_VIEW, cell))
    for item in lib.items:
        if not artefact_present(item.artefact, root):
            rows.append(_row(item.name, item.artefact, MEASURED_ITEM, item.cell))
    for copy in lib.damaged:
        if not defines_test(copy.test, root):
            rows.append(_row(f"damaged copy caught: {copy.name}", copy.test, MEASURED_DAMAGED, copy.cell))
    return rows


# ---------------------------------------------------------------- NOT_MET.md

def is_library_row(row: dict[str, str]) -> bool:
    """A row of the library kind (unbuilt cell, missing view, item not done, damaged copy with no
    test): its measured column is one of LIBRARY_MEASURED. A figure row holds a number there."""
    return row.get("measured", "").strip() in LIBRARY_MEASURED


def _text(row: dict[str, str]) -> str:
    return f"| {row['figure']} | {row['target']} | {row['measured']} | {row['cell']} |"


def check_library_rows(rows_in_not_met: list[dict[str, str]], root: Path = ROOT) -> list[str]:
    """Problems: a required library row missing from NOT_MET.md, a library row listed there that
    is no longer required (done, or not of [library]; a changed target counts as both), a row
    listed twice, or a cell folder with a generator that [library] does not name."""
    def key(row):
        return tuple(row[k].strip() for k in ("figure", "target", "measured", "cell"))

    required = required_rows(root)
    required_keys = {key(r) for r in required}
    listed = [r for r in rows_in_not_met if is_library_row(r)]
    listed_keys = [key(r) for r in listed]
    problems = [f"not in NOT_MET.md: {_text(r)}" for r in required if key(r) not in listed_keys]
    problems += [f"stale row in NOT_MET.md (done or not required): {_text(r)}"
                 for r in listed if key(r) not in required_keys]
    problems += [f"row listed twice in NOT_MET.md: {_text(r)}"
                 for i, r in enumerate(listed) if key(r) in listed_keys[:i]]
    named = {c.name for c in load_library(root).cells}
    cells_dir = Path(root) / "cells"
    if cells_dir.is_dir():
        problems += [f"cells/{p.name} is not in [library] cells of spec.toml"
                     for p in sorted(cells_dir.iterdir()) if (p / "layout.py").is_file() and p.name not in named]
    return problems
