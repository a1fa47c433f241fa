"""GDS layer/datatype numbers, read at run time from the kit's KLayout layer properties (sg13g2.lyp).

The .lyp names every layer `Layer.purpose` (e.g. `Metal1.drawing` -> 8/0). Purpose names here:
- 'drawing', 'pin', 'boundary' are the .lyp's own;
- 'label' is the .lyp's 'text' purpose (datatype 25), where the kit's LVS deck reads net names
  (`labels(8, 25)`); the .lyp's own 'label' purpose (datatype 1) is ignored by LVS.
"""
from __future__ import annotations

import functools
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from exitswing import kit

LYP_PURPOSE = {"drawing": "drawing", "pin": "pin", "label": "text", "boundary": "boundary"}


def lyp_file() -> Path:
    return kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@functools.lru_cache(maxsize=None)
def _read_lyp(path: Path) -> dict[str, tuple[int, int]]:
    if not path.is_file():
        raise kit.NoKitError(f"nokit: {path} is missing")
    table: dict[str, tuple[int, int]] = {}
    for props in ET.parse(path).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source:
            continue
        m = re.fullmatch(r"\s*(\d+)/(\d+)(?:@\d+)?\s*", source)
        if not m:
            raise ValueError(f"{path.name}: {name} has a source '{source}' that is not layer/datatype")
        if name in table:
            raise ValueError(f"{path.name}: {name} is listed twice")
        table[name] = (int(m.group(1)), int(m.group(2)))
    return table


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """(GDS layer, datatype) of a kit layer, e.g. layer("Metal1", "pin") -> (8, 2)."""
    if purpose not in LYP_PURPOSE:
        raise ValueError(f"purpose {purpose!r}: use one of {sorted(LYP_PURPOSE)}")
    path = lyp_file()
    table = _read_lyp(path)
    key = f"{name}.{LYP_PURPOSE[purpose]}"
    if key not in table:
        raise KeyError(f"{name}/{purpose}: no {key} in {path}")
    return table[key]


layer.cache_clear = _read_lyp.cache_clear  # type: ignore[attr-defined]
