"""layers.py against the kit's layer files, read here independently (regex over .lyp, the .map)."""
import re
import shutil

import pytest

from exitswing import kit
from exitswing.layers import layer, lyp_file

# Values seen in the kit (../shared/KIT_NOTES.md); the kit's files win, so these are checked, not used.
EXPECTED = {
    ("Activ", "drawing"): (1, 0), ("GatPoly", "drawing"): (5, 0), ("Cont", "drawing"): (6, 0),
    ("nSD", "drawing"): (7, 0), ("pSD", "drawing"): (14, 0), ("SalBlock", "drawing"): (28, 0),
    ("NWell", "drawing"): (31, 0), ("Metal1", "drawing"): (8, 0), ("Metal2", "drawing"): (10, 0),
    ("Metal3", "drawing"): (30, 0), ("Metal4", "drawing"): (50, 0), ("Metal5", "drawing"): (67, 0),
    ("Via1", "drawing"): (19, 0), ("Via2", "drawing"): (29, 0), ("Via3", "drawing"): (49, 0),
    ("Via4", "drawing"): (66, 0), ("TopMetal1", "drawing"): (126, 0), ("TopVia1", "drawing"): (125, 0),
    ("MIM", "drawing"): (36, 0), ("Vmim", "drawing"): (129, 0), ("PolyRes", "drawing"): (128, 0),
    ("EXTBlock", "drawing"): (111, 0), ("Substrate", "drawing"): (40, 0), ("TEXT", "drawing"): (63, 0),
    ("ThickGateOx", "drawing"): (44, 0), ("prBoundary", "boundary"): (189, 4),
    ("Metal1", "pin"): (8, 2), ("Metal1", "label"): (8, 25), ("Metal2", "pin"): (10, 2),
    ("Metal2", "label"): (10, 25), ("Metal3", "pin"): (30, 2), ("Metal3", "label"): (30, 25),
}


def lyp_by_regex() -> dict[str, tuple[int, int]]:
    text = lyp_file().read_text(encoding="utf-8")
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text)
    return {name: (int(gds_layer), int(datatype)) for name, gds_layer, datatype in pairs}


def test_expected_numbers():
    for (name, purpose), numbers in EXPECTED.items():
        assert layer(name, purpose) == numbers, (name, purpose)


def test_every_lyp_entry_of_each_purpose_matches_a_plain_reading():
    plain = lyp_by_regex()
    assert len(plain) > 300
    lyp_purpose = {"drawing": "drawing", "pin": "pin", "label": "text", "boundary": "boundary"}
    for full_name, numbers in plain.items():
        name, _, kit_purpose = full_name.rpartition(".")
        for purpose, wanted in lyp_purpose.items():
            if kit_purpose == wanted:
                assert layer(name, purpose) == numbers, full_name


def test_metal_pins_and_labels_agree_with_the_stream_map():
    """The kit's .map (EDI stream table) gives pins and net names for the metals."""
    text = (lyp_file().parent / "sg13g2.map").read_text(encoding="utf-8")
    pins = re.findall(r"^(\w+)\s+PIN,LEFPIN\s+(\d+)\s+(\d+)\s*$", text, re.M)
    names = re.findall(r"^NAME\s+(\w+)/PIN\s+(\d+)\s+(\d+)\s*$", text, re.M)
    assert len(pins) >= 7 and len(names) >= 7
    for metal, gds_layer, datatype in pins:
        assert layer(metal, "pin") == (int(gds_layer), int(datatype)), metal
    for metal, gds_layer, datatype in names:
        assert layer(metal, "label") == (int(gds_layer), int(datatype)), metal


def test_unknown_names_are_errors():
    with pytest.raises(KeyError):
        layer("Metal9")
    with pytest.raises(KeyError):
        layer("TEXT", "pin")
    with pytest.raises(ValueError):
        layer("Metal1", "text")


def test_no_kit_is_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    layer.cache_clear()
    with pytest.raises(kit.NoKitError, match="nokit"):
        layer("Metal1")
    layer.cache_clear()


def test_kit_without_a_layer_file_is_nokit(tmp_path, monkeypatch):
    decks = tmp_path / kit.KIT_NAME / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    decks.mkdir(parents=True)
    shutil.copy(kit.drc_dir() / "rule_decks" / "sg13g2_tech_default.json", decks)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    layer.cache_clear()
    with pytest.raises(kit.NoKitError, match="nokit"):
        layer("Metal1")
    layer.cache_clear()
