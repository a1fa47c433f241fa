"""rules.py against the installed deck, read here independently with plain regexes and json."""
import json
import re
import shutil
from pathlib import Path

import pytest

from exitswing import kit, rules as rules_mod
from exitswing.rules import Rules, check_sync, load_rules, rules, snap

CASES = Path(__file__).parent / "cases"


def rule_decks() -> Path:
    return kit.drc_dir() / "rule_decks"


def maximal_literals() -> dict[str, float]:
    """Every `output("NAME", "... = V")` line of the maximal deck, by a plain line regex."""
    line_re = re.compile(r'output\("([^"]+)", "(.*)= (\d+(?:\.\d+)?)"\)')
    found = {}
    for line in (rule_decks() / "sg13g2_maximal.drc").read_text(encoding="utf-8").splitlines():
        m = line_re.search(line)
        if m:
            found[m.group(1)] = float(m.group(3))
    return found


def raw_json() -> dict:
    return json.loads((rule_decks() / "sg13g2_tech_default.json").read_text(encoding="utf-8"))["drc_rules"]


def table_deck_text() -> str:
    return "\n".join(p.read_text(encoding="utf-8") for p in sorted(rule_decks().glob("*/*.drc")))


def key_by_naming(name: str, json_keys) -> str:
    """The JSON key a table rule reads, by the deck's naming habit (M3.b -> Mn_b, MIM.c -> Mim_c)."""
    stem = name.split("_")[0] if name.startswith(("Seal.b_", "Pad.fR_")) else name
    stem = re.sub(r"^M[2-5]\.", "Mn.", stem)
    stem = re.sub(r"^V[2-4]\.", "Vn.", stem)
    stem = re.sub(r"^M[1-5]Fil\.", "MFil.", stem)
    stem = re.sub(r"^MIM\.", "Mim.", stem)
    wanted = stem.replace(".", "_").lower()
    matches = [k for k in json_keys if k.lower() == wanted]
    assert len(matches) == 1, f"{name}: no single JSON key named like {wanted}"
    return matches[0]


def test_every_maximal_literal_is_in_the_table():
    table, literals = rules(), maximal_literals()
    assert len(literals) > 200  # the deck holds ~250 numbered rules; a broken regex finds none
    conflicted = {c.name: c for c in table.conflicts}
    for name, value_um in literals.items():
        assert table.source(name) in ("maximal", "both"), name
        if name in conflicted:
            assert conflicted[name].literal_um == pytest.approx(value_um, abs=1e-9)
        else:
            assert table[name] == pytest.approx(value_um, abs=1e-9), name
    assert {n for n in table if table.source(n) in ("maximal", "both")} == set(literals)


def test_every_json_driven_rule_equals_its_json_value():
    table, raw, deck_text = rules(), raw_json(), table_deck_text()
    json_named = [n for n in table if table.source(n) in ("json", "both")]
    conflicted = {c.name: c for c in table.conflicts}
    keys_used = set()
    for name in json_named:
        key = key_by_naming(name, raw)
        assert f"drc_rules['{key}']" in deck_text, name
        keys_used.add(key)
        if name in conflicted:
            assert conflicted[name].json_um == pytest.approx(raw[key], abs=1e-9)
        else:
            assert table[name] == pytest.approx(raw[key], abs=1e-9), name
    # Every length the table files read into a checked *_value is some rule of the table.
    read_as_value = set(re.findall(r"\b\w+_value\s*=\s*drc_rules\['(\w+)'\]\.to_f\s*$", deck_text, re.M))
    assert read_as_value == keys_used


def test_raw_json_is_kept_by_key():
    assert rules().json == raw_json()


def test_known_values_and_names():
    table = rules()
    assert table["M1.a"] == pytest.approx(0.16)
    assert table["M1.b"] == pytest.approx(0.18)
    assert table["Cnt.a"] == pytest.approx(0.16)
    assert table["Cnt.b"] == pytest.approx(0.18)
    assert table["Gat.a"] == pytest.approx(0.13)
    assert table["V1.a"] == pytest.approx(0.19)
    assert table.grid == pytest.approx(0.005)
    for name in ["Cnt.c", "Cnt.f", "Gat.c", "Gat.d", "Act.a", "Act.b", "pSD.c", "pSD.j", "NW.c", "NW.e",
                 "Rppd.c", "Sal.e", "M2.b", "M3.b", "M5.b", "V2.a", "V4.c", "M1Fil.c", "LU.a", "MIM.c"]:
        assert name in table, name
    assert table["M3.b"] == table["M2.b"] == raw_json()["Mn_b"]
    assert table.source("M1.b") == "json" and table.source("NW.c") == "maximal"


def test_installed_deck_is_in_step_with_itself():
    assert check_sync(rules()) == []


def test_damaged_tables_are_caught():
    table = rules()
    wider = table.with_values({"M1.b": table["M1.b"] + 0.005})
    assert [p for p in check_sync(wider) if p.startswith("M1.b:")] and len(check_sync(wider)) == 1
    narrower = table.with_values({"Cnt.a": table["Cnt.a"] - 0.005})
    assert len(check_sync(narrower)) == 1 and check_sync(narrower)[0].startswith("Cnt.a:")
    maximal_shrunk = table.with_values({"pSD.c": table["pSD.c"] - 0.005})
    assert len(check_sync(maximal_shrunk)) == 1
    both = table.with_values({"M1.b": table["M1.b"] + 0.005, "Gat.c": table["Gat.c"] - 0.005})
    assert len(check_sync(both)) == 2
    missing = Rules({n: v for n, v in table.items() if n != "V1.a"}, table.grid, table.json,
                    {n: table.source(n) for n in table}, table.conflicts)
    assert any(p.startswith("V1.a:") for p in check_sync(missing))
    coarse = Rules(dict(table), table.grid + 0.005, table.json, {n: table.source(n) for n in table}, [])
    assert any(p.startswith("grid:") for p in check_sync(coarse))
    with pytest.raises(KeyError):
        table.with_values({"M1.zz": 1.0})


def test_conflicting_decks_keep_both_and_use_the_strictest():
    table = load_rules(CASES / "rules_conflict" / "rule_decks")
    by_name = {c.name: c for c in table.conflicts}
    assert set(by_name) == {"X.a", "X.b"}
    assert table["X.a"] == pytest.approx(0.25)  # min rule: the larger
    assert (by_name["X.a"].json_um, by_name["X.a"].literal_um) == (pytest.approx(0.20), pytest.approx(0.25))
    assert table["X.b"] == pytest.approx(4.0)  # max rule: the smaller
    assert by_name["X.b"].json_key == "X_b" and by_name["X.b"].kind == "max"
    assert table.source("X.c") == "both" and table["X.c"] == pytest.approx(0.30)
    assert table.source("X.e") == "maximal" and "X.f" not in table
    assert table.json["X_d_w"] == 1.0 and table.grid == pytest.approx(0.005)


def test_grid_conflict_is_listed(tmp_path):
    decks = shutil.copytree(CASES / "rules_conflict" / "rule_decks", tmp_path / "rule_decks")
    (decks / "geometry" / "3_1_offgrid.drc").write_text("    GRID = 10.nm\n")
    table = load_rules(decks)
    assert "grid" in {c.name for c in table.conflicts}
    assert table.grid == pytest.approx(0.010)


def test_unknown_output_form_is_an_error(tmp_path):
    decks = shutil.copytree(CASES / "rules_conflict" / "rule_decks", tmp_path / "rule_decks")
    with open(decks / "sg13g2_maximal.drc", "a") as deck:
        deck.write('xlayer.output(rule_name, "Min. X width = 0.25")\n')
    with pytest.raises(ValueError):
        load_rules(decks)


def test_snap_rounds_up_to_the_grid():
    assert snap(0.18) == pytest.approx(0.18)
    assert snap(0.1801) == pytest.approx(0.185)
    assert snap(0.176) == pytest.approx(0.18)
    assert snap(0.0) == 0.0


def test_no_kit_is_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rules.cache_clear()
    for parse in (rules, load_rules):
        with pytest.raises(kit.NoKitError, match="nokit"):
            parse()
    with pytest.raises(kit.NoKitError, match="nokit"):
        check_sync(Rules({}, 0.005, {}, {}, []))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.NoKitError, match="nokit"):
        rules()
    rules.cache_clear()


def test_kit_without_the_maximal_deck_is_nokit(tmp_path, monkeypatch):
    decks = tmp_path / kit.KIT_NAME / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    decks.mkdir(parents=True)
    shutil.copy(rule_decks() / "sg13g2_tech_default.json", decks)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rules.cache_clear()
    with pytest.raises(kit.NoKitError, match="nokit"):
        rules_mod.rules()
    rules.cache_clear()
