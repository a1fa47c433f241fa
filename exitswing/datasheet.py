"""The measured table and the datasheet committed beside a cell (cells/<NAME>/<NAME>_measured.md,
cells/<NAME>/<NAME>_datasheet.md), in the spirit of the kit's sram datasheets (libs.ref/sg13g2_sram/doc):
name and area, a schematic view, the signal list, the characterization corners, then tables with a
column per corner and the unit on every row.

Measured figures only: the caller passes what its benches measured; no target is written here.
Every figure name ends in its unit (swing_mVppd, delay_A_to_out_rise_ps); a name without a known
unit, a missing corner or figure, or a value that is not a finite number is an error.
"""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

import numpy as np

from exitswing import SPEC_FILE
from exitswing.template import HEIGHT_UM

UNITS = ("mVppd", "mV", "V", "ps", "ns", "mA", "uA", "mW", "uW", "Gbps", "um2", "um", "fF", "ohm", "C")
# rows in this order (by name prefix), then any other figure alphabetically
ROW_ORDER = ("swing", "eye_height", "eye_width", "supply_current", "tail_current", "power_predriver",
             "power_output", "power", "delay_A_to_out", "delay", "inv1_delay", "inv", "max_rate", "area")
EDGE_ORDER = {"": 0, "rise": 1, "fall": 2}


class FiguresError(ValueError):
    """The figures cannot be written as measured (missing corner or figure, NaN, no unit)."""


def unit_of(name: str) -> str:
    """The unit a figure's name ends in: swing_mVppd -> mVppd."""
    stem, _, unit = name.rpartition("_")
    if not stem or unit not in UNITS:
        raise FiguresError(f"figure {name!r} does not end in a known unit ({', '.join(UNITS)})")
    return unit


def _row_key(name: str) -> tuple:
    stem = name[: -len(unit_of(name)) - 1]
    base, _, edge = stem.rpartition("_")
    if edge not in ("rise", "fall"):
        base, edge = stem, ""
    rank = next((i for i, prefix in enumerate(ROW_ORDER) if base.startswith(prefix)), len(ROW_ORDER))
    return rank, base, EDGE_ORDER[edge]


def spec_corners() -> dict[str, dict]:
    """The project's corners, in spec.toml order: name -> {mos_lib, res_lib, vdd_V, temp_C}."""
    return tomllib.loads(Path(SPEC_FILE).read_text())["corners"]


def _checked(figures_by_corner: dict[str, dict[str, float]], corners: dict[str, dict]) -> list[str]:
    """The figure names, in row order, after checking every corner holds every figure as a finite number."""
    if set(figures_by_corner) != set(corners):
        missing = sorted(set(corners) - set(figures_by_corner))
        extra = sorted(set(figures_by_corner) - set(corners))
        raise FiguresError(f"corners: missing {missing}, not in the spec {extra}")
    names = set().union(*(set(f) for f in figures_by_corner.values()))
    for corner in corners:
        figures = figures_by_corner[corner]
        if set(figures) != names:
            raise FiguresError(f"corner {corner}: missing {sorted(names - set(figures))}")
        for name, value in figures.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FiguresError(f"corner {corner}: {name} = {value!r} is not a finite number")
    return sorted(names, key=lambda n: (_row_key(n), n))


def _number(value: float) -> str:
    """Four significant digits (trailing zeros kept: 301.0, not 301), never an exponent."""
    text = np.format_float_positional(float(value), precision=4, unique=False, fractional=False, trim="k")
    return text.rstrip(".")


def _corner_header(name: str, c: dict) -> str:
    return f"{name} ({c['mos_lib']}, {c['res_lib']}, {c['vdd_V']:.2f} V, {c['temp_C']:g} C)"


def format_table(figures_by_corner: dict[str, dict[str, float]], *, area_um2: float | None = None,
                 corners: dict[str, dict] | None = None) -> str:
    """The Markdown table: a row per figure (name, unit, one value per corner)."""
    corners = spec_corners() if corners is None else corners
    figures_by_corner = {c: dict(f) for c, f in figures_by_corner.items()}
    if area_um2 is not None:
        for figures in figures_by_corner.values():
            figures.setdefault("area_um2", area_um2)
    names = _checked(figures_by_corner, corners)
    lines = ["| figure | unit | " + " | ".join(_corner_header(c, corners[c]) for c in corners) + " |",
             "|---|---|" + "---:|" * len(corners)]
    for name in names:
        values = " | ".join(_number(figures_by_corner[c][name]) for c in corners)
        lines.append(f"| {name} | {unit_of(name)} | {values} |")
    return "\n".join(lines) + "\n"


def write_table(figures_by_corner: dict[str, dict[str, float]], out: Path, *, area_um2: float | None = None,
                corners: dict[str, dict] | None = None, title: str | None = None) -> str:
    """Write the measured table (cells/<NAME>/<NAME>_measured.md); returns the text."""
    out = Path(out)
    heading = title or out.stem.replace("_measured", "") + ": measured figures"
    text = (f"# {heading}\n\nMeasured values only; columns are corners (MOS models, resistor models, "
            f"VDD, temperature).\n\n" + format_table(figures_by_corner, area_um2=area_um2, corners=corners))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def _schematic(cell: str, pins: dict) -> list[str]:
    """An ASCII box as in the kit's sram datasheets: inputs left, outputs right, supplies below."""
    left = [n for n, p in pins.items() if p["direction"] == "INPUT"]
    right = [n for n, p in pins.items() if p["direction"] != "INPUT" and p["use"] not in ("POWER", "GROUND")]
    supplies = [n for n, p in pins.items() if p["use"] in ("POWER", "GROUND")]
    inner = max(len(cell), max((len(a) + len(b) for a, b in zip(left, right)), default=0) + 4,
                max(map(len, left), default=0) + max(map(len, right), default=0) + 4)
    rows = [f"      {'_' * (inner + 2)}", f"     |{cell.center(inner + 2)}|"]
    for i in range(max(len(left), len(right))):
        a = left[i] if i < len(left) else ""
        b = right[i] if i < len(right) else ""
        rows.append(f"  {'---' if a else '   '}| {a}{' ' * (inner - len(a) - len(b))}{b} |{'---' if b else ''}")
    rows.append(f"     |{'_' * (inner + 2)}|")
    rows.append(f"      supplies: {', '.join(supplies)}")
    return rows


def write_datasheet(cell: str, cell_spec: dict, figures_by_corner: dict[str, dict[str, float]], area_um2: float,
                    out: Path, eye_png: str | None = None, *, bench: str, extraction: str,
                    corners: dict[str, dict] | None = None) -> str:
    """Write the cell's datasheet of measured figures; returns the text.

    bench: how the figures were measured (drive, load, bias, what was simulated); extraction: the
    parasitic engine and mode of the netlist simulated (e.g. "klayout-pex 0.6.12, 2.5D, CC").
    Both are said in the datasheet, and both are required: a datasheet that does not say how its
    figures were made is not written.
    """
    corners = spec_corners() if corners is None else corners
    if not bench.strip() or not extraction.strip():
        raise FiguresError("say the bench and the extraction engine the figures come from")
    if not math.isfinite(area_um2) or area_um2 <= 0:
        raise FiguresError(f"area {area_um2!r} um2 is not a positive number")
    table = format_table(figures_by_corner, corners=corners)
    pins = cell_spec["pins"]
    width_um = area_um2 / HEIGHT_UM
    lines = [
        f"# {cell} datasheet",
        "",
        "```",
        f"Name        : {cell}",
        f"Function    : {cell_spec.get('cell', {}).get('summary', '')}",
        f"Area (h x w): {HEIGHT_UM:.2f} x {width_um:.2f} = {_number(area_um2)} square microns",
        "View        : LEF block (CLASS BLOCK), " + f"{cell}.lef beside this file",
        "```",
        "",
        "Every figure below was measured; none is a target.",
        "",
        "## Schematic view",
        "",
        "```",
        *_schematic(cell, pins),
        "```",
        "",
        "## Interface signal list",
        "",
        "| Signal | Direction | Use | Layer | Kind |",
        "|---|---|---|---|---|",
        *(f"| {n} | {p['direction']} | {p['use']} | {p['layer']} | {p.get('kind', '')} |" for n, p in pins.items()),
        "",
        "## Characterization corners",
        "",
        "| Corner | MOS models | Resistor models | VDD (V) | Temperature (C) |",
        "|---|---|---|---:|---:|",
        *(f"| {n} | {c['mos_lib']} | {c['res_lib']} | {c['vdd_V']:.2f} | {c['temp_C']:g} |" for n, c in corners.items()),
        "",
        "## How it was measured",
        "",
        f"- Bench: {bench.strip()}",
        f"- Parasitic extraction: {extraction.strip()}",
        "",
        "## Measured figures",
        "",
        table,
        "## Eye diagram",
        "",
        f"Build output, not committed: `{eye_png}`" if eye_png else "No eye diagram was made for this datasheet.",
        "",
    ]
    text = "\n".join(lines)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text
