"""The min/max gate (issue 31): every extreme-value call in the product package is classified, and
every one that decides a figure has a fast test that fails when that one call is swapped.

The calls are found with Python's ast: min( and max( by name, and any call whose function is an
attribute named min, max, argmin, argmax, nanmin, nanmax, amin or amax (np.max(...), x.min(), ...).
tests/cases/minmax_sites.toml holds one entry per call, keyed by its file, the qualified name of the
function around it (classes and functions joined by dots, <module> at the top level), the index of
the call among the extreme-value calls of that function (in source order, an outer call before the
calls inside it) and the call's source text (whitespace collapsed), so a line that moves with the
file is still found and a changed call is not taken for the old one:
- kind "figure": the value is judged, reported or written to Liberty/LEF, or decides such a value;
  `tests` lists the pytest node ids that must fail when the call is swapped;
- kind "drawing": layout geometry that the kit's DRC/LVS and the LEF checks judge on the built
  cell, or bookkeeping; `reason` says which.

The gate: the registry and the package agree both ways (a new call must be classified; an entry
whose call is gone must go); then for each figure entry a copy of the package with that one call
swapped (min<->max, argmin<->argmax, nanmin<->nanmax, amin<->amax, at the ast node's position in the
source) runs the entry's tests in a subprocess that imports the copy (checked: a plugin loaded
into the subprocess records exitswing.__file__ and stops the run if it is not the copy's); the run
must end with failed tests and no error. An unmutated copy must pass the same tests, and the
handed-over case c-a-transition-minmax applied to a copy must fail the drive-figure tests.
"""
from __future__ import annotations

import ast
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

TESTS = Path(__file__).resolve().parent
REPO = TESTS.parent
PACKAGE = "exitswing"
REGISTRY = TESTS / "cases" / "minmax_sites.toml"
SWAP = {"min": "max", "max": "min", "argmin": "argmax", "argmax": "argmin",
        "nanmin": "nanmax", "nanmax": "nanmin", "amin": "amax", "amax": "amin"}
BY_NAME = {"min", "max"}                  # the builtins, called by name
CASE = "c-a-transition-minmax"
CASE_PATCH = "a_transition_min.patch"
SHARED_CASE = REPO.parent / "shared" / "cases" / CASE
FIXTURE_CASE = TESTS / "fixtures" / CASE
# the unit tests of a_drive.drive_figures, the site the handed-over case damages
DRIVE_FIGURE_TESTS = ["tests/test_minmax.py::test_drive_figures_takes_the_slower_edge"]
PLUGIN = "minmax_copy_check"
PLUGIN_TEXT = '''"""Loaded into a mutant's pytest run (-p): the run must import the package from the copy."""
import os
from pathlib import Path

import pytest

import exitswing


def pytest_configure(config):
    where = Path(exitswing.__file__).resolve()
    Path(os.environ["MINMAX_IMPORTED"]).write_text(str(where))
    if not where.is_relative_to(Path(os.environ["MINMAX_COPY_ROOT"]).resolve()):
        raise pytest.UsageError(f"exitswing imported from {where}, not from the copy")
'''


@dataclass(frozen=True)
class Site:
    file: str            # relative to the repository, e.g. exitswing/sim/a_drive.py
    function: str        # qualified name of the enclosing function or class, <module> at the top
    index: int           # among the extreme-value calls of that function, in source order
    call: str            # min, max, argmin, ...
    source: str          # the call's source text, whitespace collapsed
    line: int            # 1-based line of the called name
    col: int             # byte offset of the called name in that line (ast's UTF-8 offsets)

    @property
    def key(self) -> tuple[str, str, int]:
        return self.file, self.function, self.index

    def label(self) -> str:
        return f"{self.file}:{self.line} {self.function}[{self.index}] {self.source}"


def normal(text: str) -> str:
    return " ".join(text.split())


def _called(node: ast.Call) -> tuple[str, int, int] | None:
    """(name, line, byte column) of an extreme-value call's function name, None for other calls."""
    f = node.func
    if isinstance(f, ast.Name) and f.id in BY_NAME:
        return f.id, f.lineno, f.col_offset
    if isinstance(f, ast.Attribute) and f.attr in SWAP:
        return f.attr, f.end_lineno, f.end_col_offset - len(f.attr.encode())
    return None


class _Finder(ast.NodeVisitor):
    def __init__(self, rel: str, text: str):
        self.rel = rel
        self.lines = text.encode("utf-8").split(b"\n")     # ast's columns are UTF-8 byte offsets
        self.scope: list[str] = []
        self.counts: dict[str, int] = {}
        self.sites: list[Site] = []

    def _scoped(self, node):
        self.scope.append(node.name)
        self.generic_visit(node)
        self.scope.pop()

    visit_FunctionDef = visit_AsyncFunctionDef = visit_ClassDef = _scoped

    def visit_Call(self, node: ast.Call):
        hit = _called(node)
        if hit:
            name, line, col = hit
            function = ".".join(self.scope) or "<module>"
            index = self.counts.get(function, 0)
            self.counts[function] = index + 1
            self.sites.append(Site(self.rel, function, index, name, normal(self._segment(node)), line, col))
        self.generic_visit(node)       # calls inside this one come after it

    def _segment(self, node: ast.AST) -> str:
        """The node's source text (ast.get_source_segment splits the whole file at every call)."""
        first, last = node.lineno - 1, node.end_lineno - 1
        if first == last:
            return self.lines[first][node.col_offset:node.end_col_offset].decode("utf-8")
        parts = [self.lines[first][node.col_offset:], *self.lines[first + 1:last], self.lines[last][:node.end_col_offset]]
        return b"\n".join(parts).decode("utf-8")


def scan_file(root: Path, rel: str) -> list[Site]:
    """The extreme-value calls of one file of the tree under root."""
    path = root / rel
    text = path.read_text(encoding="utf-8")
    finder = _Finder(rel, text)
    finder.visit(ast.parse(text, filename=str(path)))
    return finder.sites


def scan(root: Path) -> list[Site]:
    """Every extreme-value call of the package under root (root: the repository or a copy of it)."""
    return [s for path in sorted((root / PACKAGE).rglob("*.py"))
            for s in scan_file(root, path.relative_to(root).as_posix())]


def registry() -> list[dict]:
    return tomllib.loads(REGISTRY.read_text(encoding="utf-8"))["site"]


def _entry_key(e: dict) -> tuple[str, str, int]:
    return e["file"], e["function"], e["index"]


def swap_site(root: Path, site: Site) -> None:
    """Swap one call in the copy under root by editing its source at the site's position."""
    path = root / site.file
    lines = path.read_bytes().split(b"\n")
    line = lines[site.line - 1]
    old, new = site.call.encode(), SWAP[site.call].encode()
    if line[site.col:site.col + len(old)] != old:
        raise AssertionError(f"{site.label()}: {site.call} is not at byte {site.col} of line {site.line}")
    lines[site.line - 1] = line[:site.col] + new + line[site.col + len(old):]
    path.write_bytes(b"\n".join(lines))
    after = {s.key: s for s in scan_file(root, site.file)}
    moved = after.get(site.key)
    if moved is None or moved.call != SWAP[site.call] or (moved.line, moved.col) != (site.line, site.col):
        raise AssertionError(f"{site.label()}: the swapped copy does not hold {SWAP[site.call]} there")


def make_copy(dest: Path) -> Path:
    """A tree under dest whose exitswing/ is a copy of the package and whose other top-level
    entries (spec.toml, cells/, NOT_MET.md, ...) link to the repository's: exitswing.ROOT of the
    copy then finds the same spec and committed views."""
    dest.mkdir(parents=True)
    shutil.copytree(REPO / PACKAGE, dest / PACKAGE, ignore=shutil.ignore_patterns("__pycache__"))
    for entry in REPO.iterdir():
        if entry.name in (PACKAGE, "build") or entry.name.startswith(".") or entry.name.endswith(".egg-info"):
            continue
        (dest / entry.name).symlink_to(entry)
    (dest / f"{PLUGIN}.py").write_text(PLUGIN_TEXT)
    return dest


@dataclass
class Run:
    rc: int
    counts: dict[str, int]
    imported: str
    output: str
    cpu_s: float           # the subprocess's user + system time

    @property
    def failed_cleanly(self) -> bool:
        """Tests ran and some failed; no collection or fixture error, no usage error."""
        return self.rc == 1 and self.counts.get("failed", 0) > 0 and not self.counts.get("error", 0)

    @property
    def passed_cleanly(self) -> bool:
        return self.rc == 0 and self.counts.get("passed", 0) > 0 and not any(
            self.counts.get(k, 0) for k in ("failed", "error", "skipped", "xfailed", "xpassed"))


_COUNT = re.compile(r"(\d+) (failed|passed|errors?|skipped|xfailed|xpassed|deselected)\b")


def summary_counts(output: str) -> dict[str, int]:
    """pytest's closing summary line (-q: '1 failed, 3 passed in 0.52s'), as counts; {} when the
    output does not end with one (a crash, a usage error)."""
    lines = [l for l in output.splitlines() if l.strip()]
    last = lines[-1] if lines else ""
    if not re.search(r"\bin \d+(\.\d+)?s\b", last):
        return {}
    counts = {}
    for n, what in _COUNT.findall(last):
        counts["error" if what.startswith("error") else what] = int(n)
    return counts


def run_tests(root: Path, ids: list[str], stop_at_first: bool = True) -> Run:
    """The listed tests in a subprocess that imports the package of the tree under root (cwd the
    repository, so the node ids are the repository's). --noconftest: the listed tests are unit tests
    that use no fixture of tests/conftest.py, whose imports (the build, the sign-off tools) would
    double each subprocess's CPU time; the unmutated copy runs the same way, so a listed test that
    needs conftest.py fails there."""
    imported, out, err = root / "imported.txt", root / "pytest.out", root / "pytest.err"
    env = dict(os.environ)
    env.update(PYTHONPATH=os.pathsep.join([str(root)] + [p for p in env.get("PYTHONPATH", "").split(os.pathsep) if p]),
               PYTHONSAFEPATH="1",            # -m must not put cwd (the repository) before the copy
               PYTHONDONTWRITEBYTECODE="1",   # no bytecode of the copy or of the tests is written
               OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1",
               PY_COLORS="0",                 # a plain summary line to read
               MINMAX_COPY_ROOT=str(root), MINMAX_IMPORTED=str(imported))
    cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--noconftest", "-p", PLUGIN]
    cmd += (["-x"] if stop_at_first else []) + list(dict.fromkeys(ids))
    with open(out, "w") as fo, open(err, "w") as fe:
        proc = subprocess.Popen(cmd, cwd=REPO, env=env, stdout=fo, stderr=fe, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    stdout = out.read_text()
    return Run(proc.returncode, summary_counts(stdout), imported.read_text() if imported.is_file() else "",
               stdout + err.read_text(), usage.ru_utime + usage.ru_stime)


def _on_copy(run: Run, root: Path) -> bool:
    return bool(run.imported) and Path(run.imported).is_relative_to(root.resolve())


# ---- the registry and the package agree ---------------------------------------------------------------

def test_every_call_is_registered_and_every_entry_exists():
    sites = {s.key: s for s in scan(REPO)}
    entries = registry()
    keys = [_entry_key(e) for e in entries]
    assert len(keys) == len(set(keys)), "an entry is listed twice"
    by_key = dict(zip(keys, entries))
    missing = [s.label() for k, s in sites.items() if k not in by_key]
    gone = [f"{k}: {by_key[k]['source']}" for k in by_key if k not in sites]
    changed = [f"{s.label()} (registry: {by_key[k]['call']} {by_key[k]['source']})" for k, s in sites.items()
               if k in by_key and (by_key[k]["source"] != s.source or by_key[k]["call"] != s.call)]
    assert not missing, "calls not in tests/cases/minmax_sites.toml (classify each):\n" + "\n".join(missing)
    assert not gone, "entries whose call is no longer in the package:\n" + "\n".join(gone)
    assert not changed, "calls whose text changed since they were classified:\n" + "\n".join(changed)


def test_every_entry_says_why_or_names_its_tests():
    for e in registry():
        assert e["kind"] in ("figure", "drawing"), e
        if e["kind"] == "figure":
            assert e.get("tests") and all(t.startswith("tests/") and "::" in t for t in e["tests"]), e
            assert "reason" not in e, e
        else:
            assert e.get("reason", "").strip() and "tests" not in e, e


def test_the_scan_finds_each_form_and_keys_nested_calls_in_order(tmp_path):
    """A made-up module: by name, as a method, through numpy, nested (outer first), in a method of a
    class and a nested function; other calls (np.maximum, a min attribute read) are not sites."""
    pkg = tmp_path / PACKAGE
    pkg.mkdir()
    (pkg / "m.py").write_text(
        "import numpy as np\n"
        "def f(a, b):\n"
        "    x = min(max(a, b), 3)\n"
        "    def g(v):\n"
        "        return v.max() + np.argmin(v) + np.maximum(v, 1).sum()\n"
        "    return (np.nanmax(a) - np.amin(b)).min(), g, a.min\n"
        "class C:\n"
        "    def h(self, s):\n"
        "        return max(s, key=len)  # 'µ' before nothing: byte columns\n"
        "y = 'µ' + str(max(1, 2))\n")
    got = [(s.function, s.index, s.call, s.source) for s in scan(tmp_path)]
    assert got == [("f", 0, "min", "min(max(a, b), 3)"), ("f", 1, "max", "max(a, b)"),
                   ("f.g", 0, "max", "v.max()"), ("f.g", 1, "argmin", "np.argmin(v)"),
                   ("f", 2, "min", "(np.nanmax(a) - np.amin(b)).min()"), ("f", 3, "nanmax", "np.nanmax(a)"),
                   ("f", 4, "amin", "np.amin(b)"), ("C.h", 0, "max", "max(s, key=len)"),
                   ("<module>", 0, "max", "max(1, 2)")]
    for site in scan(tmp_path):
        swap_site(tmp_path, site)
    text = (pkg / "m.py").read_text()
    assert "max(min(a, b), 3)" in text and "v.min() + np.argmax(v) + np.maximum" in text
    assert "(np.nanmin(a) - np.amax(b)).max()" in text and "min(s, key=len)" in text
    assert "y = 'µ' + str(min(1, 2))" in text


def test_summary_counts_read_pytest_s_closing_line():
    assert summary_counts("x\n1 failed, 3 passed in 0.52s\n") == {"failed": 1, "passed": 3}
    assert summary_counts("ERROR x\n1 error in 0.2s\n") == {"error": 1}
    assert summary_counts("2 passed, 1 skipped, 1 warning in 1.00s\n") == {"passed": 2, "skipped": 1}
    assert summary_counts("Traceback ...\nImportError: x\n") == {}


# ---- the swap mechanism and the mutants ---------------------------------------------------------------

def _figure_entries() -> list[tuple[Site, list[str]]]:
    sites = {s.key: s for s in scan(REPO)}
    return [(sites[_entry_key(e)], e["tests"]) for e in registry() if e["kind"] == "figure"]


def test_an_unmutated_copy_passes_every_listed_test(tmp_path):
    root = make_copy(tmp_path / "tree")
    ids = sorted({t for _, tests in _figure_entries() for t in tests})
    run = run_tests(root, ids, stop_at_first=False)
    assert _on_copy(run, root), f"the run did not import the copy: {run.imported!r}\n{run.output[-3000:]}"
    assert run.passed_cleanly, run.output[-5000:]


def test_the_gate_can_fail(tmp_path):
    """A swap that the tests run do not reach passes them (the gate calls it a survivor); a test id
    that does not exist is an error, not a kill; a run that imports the repository's package
    instead of the copy's is stopped by the plugin and seen as not on the copy."""
    site = next(s for s, _ in _figure_entries() if s.file == "exitswing/sim/a_drive.py")
    root = make_copy(tmp_path / "tree")
    swap_site(root, site)
    missed = run_tests(root, ["tests/test_minmax.py::test_freshness_close_takes_the_larger_tolerance"])
    assert _on_copy(missed, root) and missed.passed_cleanly and not missed.failed_cleanly, missed.output[-2000:]
    wrong_id = run_tests(root, ["tests/test_minmax.py::test_no_such_test"])
    assert wrong_id.rc != 0 and not wrong_id.failed_cleanly, wrong_id.output[-2000:]
    bare = tmp_path / "bare"              # the plugin, and no package: exitswing comes from elsewhere
    bare.mkdir()
    (bare / f"{PLUGIN}.py").write_text(PLUGIN_TEXT)
    elsewhere = run_tests(bare, DRIVE_FIGURE_TESTS)
    assert elsewhere.imported and not _on_copy(elsewhere, bare), elsewhere.output[-2000:]
    assert elsewhere.rc != 0 and not elsewhere.failed_cleanly and not elsewhere.passed_cleanly


def _mutant(site: Site, tests: list[str], where: Path) -> tuple[Site, Run, Path]:
    root = make_copy(where)
    swap_site(root, site)
    return site, run_tests(root, tests), root


def test_every_figure_call_swapped_fails_its_tests(tmp_path):
    """Each figure entry's one call swapped in a copy of its own: its tests must fail (with failures,
    not errors), run on the copy. One subprocess per mutant, as many at once as this process may
    use cores."""
    entries = _figure_entries()
    assert entries
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(lambda k: _mutant(*entries[k], tmp_path / f"m{k:03d}"), range(len(entries))))
    survivors = []
    print(f"{len(results)} mutants, {sum(run.cpu_s for _, run, _ in results):.1f} CPU-s in their subprocesses")
    for site, run, root in results:
        if not _on_copy(run, root):
            survivors.append(f"{site.label()}: did not run on the copy ({run.imported!r}): {run.output[-800:]}")
        elif not run.failed_cleanly:
            survivors.append(f"{site.label()} swapped to {SWAP[site.call]}: rc {run.rc} {run.counts}\n"
                             f"{run.output[-800:]}")
    assert not survivors, f"{len(survivors)} of {len(results)} swapped calls not caught:\n" + "\n".join(survivors)


# ---- the handed-over case ---------------------------------------------------------------------------------

def _case_patch_text() -> str:
    """The case's patch: the committed fixture copy, which must equal the shared one where that exists."""
    fixture = (FIXTURE_CASE / CASE_PATCH).read_bytes()
    if SHARED_CASE.is_dir():
        for name in sorted(p.name for p in SHARED_CASE.iterdir()):
            assert (SHARED_CASE / name).read_bytes() == (FIXTURE_CASE / name).read_bytes(), \
                f"tests/fixtures/{CASE}/{name} differs from ../shared/cases"
        assert sorted(p.name for p in FIXTURE_CASE.iterdir()) == sorted(p.name for p in SHARED_CASE.iterdir())
    return fixture.decode()


def test_the_a_transition_case_applied_to_a_copy_fails(tmp_path):
    sys.path.insert(0, str(TESTS))
    try:
        import damage
    finally:
        sys.path.remove(str(TESTS))
    text = _case_patch_text()
    assert text.startswith("DELIBERATE TEST BUG")
    root = make_copy(tmp_path / "tree")
    changed = damage.apply_patch(text, root)       # a case that cannot be applied fails here
    assert changed == ["exitswing/sim/a_drive.py"]
    assert "min(slew.values())" in (root / "exitswing/sim/a_drive.py").read_text()
    run = run_tests(root, DRIVE_FIGURE_TESTS)
    assert _on_copy(run, root), run.output[-3000:]
    assert run.failed_cleanly, run.output[-3000:]
    # the same tests pass on an undamaged copy: the failure is the patch's
    clean = make_copy(tmp_path / "clean")
    run = run_tests(clean, DRIVE_FIGURE_TESTS)
    assert _on_copy(run, clean) and run.passed_cleanly, run.output[-3000:]
