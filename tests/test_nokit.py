"""An unknown kit stops everything with a nokit error that names the PDK_ROOT given.

PDK_ROOT=<tmp>/nokit holds no kit; PDK=sky130A (another installed kit, this machine's default) must
change nothing: the kit's name is written once, in exitswing/kit.py, and every tool gets PDK from
kit.tool_env().
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from exitswing import ROOT, kit
from exitswing.signoff.drc import run_drc
from exitswing.signoff.lvs import run_lvs
from exitswing.signoff.pex import extract_kpex, extract_magic
from exitswing.signoff.xor import equal_kit_cells

OTHER_KIT = "sky130A"   # another kit installed on this machine; the caller's PDK may name it


@pytest.fixture
def nokit(tmp_path, monkeypatch) -> Path:
    root = tmp_path / "nokit"
    root.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setenv("PDK", OTHER_KIT)
    return root


def _says_nokit(root: Path):
    return pytest.raises(kit.NoKitError, match=rf"^nokit:.*{re.escape(str(root))}")


def test_build_stops_at_once(nokit):
    """`python3 -m exitswing.build`, the body of `make`: non-zero, says nokit, names the path."""
    env = dict(os.environ, PDK_ROOT=str(nokit), PDK=OTHER_KIT)
    run = subprocess.run([sys.executable, "-m", "exitswing.build"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode != 0, output
    assert f"nokit: PDK_ROOT={nokit}" in output, output
    assert run.returncode == 2 and "Traceback" not in output, output   # said plainly, not crashed
    assert "== " not in run.stdout and "DRC" not in run.stdout, output  # stopped before the first cell


def test_drc_says_nokit(nokit, tmp_path):
    with _says_nokit(nokit):
        run_drc(tmp_path / "x.gds", "X", tmp_path / "run")


def test_lvs_says_nokit(nokit, tmp_path):
    with _says_nokit(nokit):
        run_lvs(tmp_path / "x.gds", "X", tmp_path / "x.cdl", tmp_path / "run")


def test_kpex_says_nokit(nokit, tmp_path):
    with _says_nokit(nokit):
        extract_kpex(tmp_path / "x.gds", "X", tmp_path / "x.cdl", tmp_path / "kpex")


def test_magic_says_nokit(nokit, tmp_path):
    with _says_nokit(nokit):
        extract_magic(tmp_path / "x.gds", "X", tmp_path / "magic")


def test_xor_says_nokit(nokit, tmp_path):
    with _says_nokit(nokit):
        equal_kit_cells(tmp_path / "x.gds", "X")


def test_unset_pdk_root_says_nokit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.NoKitError, match="^nokit: PDK_ROOT is not set"):
        kit.kit_root()


def test_another_kit_under_pdk_root_is_nokit(nokit):
    # the other kit's folder, complete with the same marker file, is not ours
    marker = nokit / OTHER_KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    marker.mkdir(parents=True)
    (marker / "sg13g2_tech_default.json").write_text("{}")
    with _says_nokit(nokit):
        kit.kit_root()


def test_kit_marker_decides(nokit):
    # just past the limit on each side: the kit folder without its rule table is nokit, with it a kit
    rule_decks = nokit / kit.KIT_NAME / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    rule_decks.mkdir(parents=True)
    with _says_nokit(nokit):
        kit.kit_root()
    (rule_decks / "sg13g2_tech_default.json").write_text("{}")
    assert kit.kit_root() == nokit / kit.KIT_NAME


def test_tool_env_sets_pdk_whatever_the_caller_has(monkeypatch):
    monkeypatch.setenv("PDK", OTHER_KIT)
    env = kit.tool_env()
    assert env["PDK"] == kit.KIT_NAME
    assert Path(env["PDK_ROOT"]) / kit.KIT_NAME == kit.kit_root()
    monkeypatch.delenv("PDK")
    assert kit.tool_env()["PDK"] == kit.KIT_NAME


# ---- the kit's name is written once ------------------------------------------------------------

def kit_name_places(root: Path) -> dict[str, int]:
    """Occurrences of the kit's name in the project's code: every .py under exitswing/ and
    cells/, the Makefile and .ci/run (what runs the tools)."""
    files = sorted((root / "exitswing").rglob("*.py")) + sorted((root / "cells").rglob("*.py"))
    files += [root / "Makefile", root / ".ci" / "run"]
    counts = {str(f.relative_to(root)): f.read_text().count(kit.KIT_NAME) for f in files if f.is_file()}
    return {name: n for name, n in counts.items() if n}


def test_kit_name_is_written_once_in_code():
    assert kit_name_places(ROOT) == {"exitswing/kit.py": 1}


def test_makefile_and_ci_leave_pdk_to_the_code():
    for path in (ROOT / "Makefile", ROOT / ".ci" / "run"):
        assert not re.search(r"^\s*(export\s+)?PDK\s*[:?]?=", path.read_text(), re.M), path


def test_a_second_mention_is_caught(tmp_path):
    for sub in ("exitswing", "cells/X", ".ci"):
        (tmp_path / sub).mkdir(parents=True)
    (tmp_path / "exitswing" / "kit.py").write_text(f'KIT_NAME = "{kit.KIT_NAME}"\n')
    (tmp_path / "Makefile").write_text("all:\n")
    (tmp_path / ".ci" / "run").write_text("make test\n")
    assert kit_name_places(tmp_path) == {"exitswing/kit.py": 1}
    (tmp_path / "cells" / "X" / "layout.py").write_text(f'# reads {kit.KIT_NAME}/libs.tech\n')
    assert kit_name_places(tmp_path) == {"exitswing/kit.py": 1, "cells/X/layout.py": 1}
    (tmp_path / "Makefile").write_text(f"export PDK := {kit.KIT_NAME}\n")
    assert "Makefile" in kit_name_places(tmp_path)
