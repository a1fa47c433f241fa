"""The measured table and the datasheet committed beside a cell (cells/<NAME>/<NAME>_measured.md,
cells/<NAME>/<NAME>_datasheet.md), in the spirit of the kit's sram datasheets (libs.ref/sg13g2_sram/doc):
name and area, a schematic view, the signal list, the characterization corners, then tables with a
column per corner and the unit on every row.

Measured figures only: the caller passes what its benches measured; no target is written here.
Every figure name ends in its unit (settled_swing_mVppd, delay_A_to_TX_rise_ps); a name without a
known unit, a missing corner or figure, or a value that is not a finite number is an error, except
that an eye figure (eye_...) may be the word "closed": a closed eye is reported as closed.

The committed measured table holds both netlist forms (exitswing/sim/forms.py): the sign-off
form's figures, the other form's, and the stimulus eye at A of the sign-off runs. The datasheet
shows the sign-off form and, for the headline figures, the other form beside it with the
difference, so that a reader sees the modelling margin.
"""
from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from exitswing import SPEC_FILE
from exitswing.sim.spec import CLOSED
from exitswing.template import HEIGHT_UM, SITE_UM

UNITS = ("mVppd", "mV", "V", "ps", "ns", "mA", "uA", "mW", "uW", "pJ", "Gbps", "um2", "um", "fF", "ohm", "C",
         "UI", "fraction", "bits")
# figures that may be the word closed: an eye, and what a closed eye leaves unmeasurable (no
# error-free swing in the list, no settled edge answered)
MAY_BE_CLOSED = ("eye_", "min_swing", "duty_cycle_distortion")
# rows in this order (by name prefix), then any other figure alphabetically
ROW_ORDER = ("settled_swing", "dc_swing", "swing", "eye_height", "eye_width", "max_rate", "supply_current",
             "tail_current", "load_current", "predriver_current", "output_stage_current", "power_predriver",
             "power_output", "power", "energy", "delay_A_to", "delay", "inv1_delay", "inv", "area")
EDGE_ORDER = {"": 0, "rise": 1, "fall": 2}


def placement_text() -> str:
    """What the LEF's SYMMETRY X Y lets a block do with a cell of the template, and the placements it
    must not make (tests/test_abut_stagger.py proves both; README, "What make does", step 2)."""
    from exitswing.rules import rule
    gap_sites = math.ceil(rule("TM1.b") / SITE_UM - 1e-9)
    return (
        f"SYMMETRY X Y on the {SITE_UM} um site. Side by side with a copy (R0|R0, MY|R0, R0|MY), abutted: the "
        "rails, straps and bands join; not abutted, at least "
        f"{gap_sites} sites ({gap_sites * SITE_UM:.2f} um) apart: the TopMetal1 straps run to the side edges, "
        f"and a gap of 1 to {gap_sites - 1} sites leaves them under TM1.b ({rule('TM1.b'):g} um). Stacked in "
        "the row above or below, sharing VDD (MX above) or VSS (MX below), with a copy or another cell of "
        "this library, the kit's DRC is clean at every whole-site offset but one, which is not allowed: a "
        "stacked cell's end exactly over the other's end (a corner touch) with no cell beside them "
        "continuing either row, where the rails and supply bands meet only at a point (the kit's DRC marks "
        "M1.a/M1.b to M5.a/M5.b there, and pSD.a/pSD.b on VSS). One site either way, or a cell continuing "
        "the row, is clean.")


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
    rate = re.search(r"_(\d+(?:p\d+)?)Gbps$", base)       # per-rate rows in rate order, after the plain one
    rate_Gbps = float(rate.group(1).replace("p", ".")) if rate else 0.0
    return rank, base[:rate.start()] if rate else base, rate_Gbps, EDGE_ORDER[edge]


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
            if value == CLOSED and name.startswith(MAY_BE_CLOSED):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FiguresError(f"corner {corner}: {name} = {value!r} is not a finite number")
    return sorted(names, key=lambda n: (_row_key(n), n))


def _number(value: float | str) -> str:
    """Four significant digits (trailing zeros kept: 301.0, not 301), never an exponent; the word
    closed as it is."""
    if value == CLOSED:
        return CLOSED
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


def _difference(signoff, other, name: str) -> str:
    if CLOSED in (signoff, other):
        return "same" if signoff == other else "open/closed"
    diff = float(other) - float(signoff)
    if unit_of(name) in ("Gbps",):
        return f"{diff:+g}"
    rel = f", {diff / float(signoff) * 100:+.1f} %" if float(signoff) else ""
    return f"{_number(diff)}{rel}" if diff < 0 else f"+{_number(diff)}{rel}"


def format_forms(measured: dict, headline: tuple[str, ...], corners: dict[str, dict] | None = None) -> str:
    """Headline figures on both netlist forms: sign-off value, other form's value, difference."""
    corners = spec_corners() if corners is None else corners
    signoff, other = measured["signoff_form"], _other_form(measured)
    lines = ["| figure | unit | " + " | ".join(f"{c}: {signoff} / {other} (difference)" for c in corners) + " |",
             "|---|---|" + "---:|" * len(corners)]
    for name in headline:
        cells = []
        for c in corners:
            a, b = measured[signoff][c][name], measured[other][c][name]
            cells.append(f"{_number(a)} / {_number(b)} ({_difference(a, b, name)})")
        lines.append(f"| {name} | {unit_of(name)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def _other_form(measured: dict) -> str:
    forms = [k for k, v in measured.items() if isinstance(v, dict) and k not in ("stimulus_eye_A_fraction",)
             and k != measured["signoff_form"]]
    if len(forms) != 1:
        raise FiguresError(f"expected the sign-off form and one other, got {forms}")
    return forms[0]


def _stimulus_table(stimulus: dict[str, dict[str, float]], corners: dict[str, dict]) -> str:
    tags = sorted({t for s in stimulus.values() for t in s}, key=lambda t: float(t[:-4].replace("p", ".")))
    lines = ["| rate | " + " | ".join(corners) + " |", "|---|" + "---:|" * len(corners)]
    for tag in tags:
        # the bisection probes its own rates at each corner: - where a corner did not run the rate
        lines.append(f"| {tag} | " + " | ".join(f"{stimulus[c][tag]:.3f}" if tag in stimulus[c] else "-"
                                                for c in corners) + " |")
    return "\n".join(lines) + "\n"


def write_measured(measured: dict, out: Path, corners: dict[str, dict] | None = None) -> str:
    """The committed measured table (cells/<NAME>/<NAME>_measured.md): both netlist forms in full,
    then the stimulus eye at A of the sign-off runs. Returns the text."""
    corners = spec_corners() if corners is None else corners
    out = Path(out)
    signoff, other = measured["signoff_form"], _other_form(measured)
    area = measured["area_um2"]
    text = (f"# {out.stem.replace('_measured', '')}: measured figures\n\n"
            "Measured values only, after extraction; columns are corners (MOS models, resistor models, "
            "VDD, temperature). The word closed is a closed eye.\n\n"
            f"## Sign-off netlist form: {signoff}\n\n" + format_table(measured[signoff], area_um2=area, corners=corners)
            + f"\n## Other netlist form: {other}\n\n" + format_table(measured[other], area_um2=area, corners=corners))
    if "stimulus_eye_A_fraction" in measured:       # a cell driven through kit inverters (CMOS input)
        text += ("\n## Bench check: stimulus eye at A (x VDD), sign-off runs\n\n"
                 + _stimulus_table(measured["stimulus_eye_A_fraction"], corners))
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


def _layers(layer) -> str:
    return layer if isinstance(layer, str) else ", ".join(layer)


def write_datasheet(cell: str, cell_spec: dict, measured: dict, out: Path, *, headline: tuple[str, ...],
                    eye_png: str | None = None, bench: str, extraction: str,
                    corners: dict[str, dict] | None = None) -> str:
    """Write the cell's datasheet of measured figures (measured: as write_measured's); returns the text.

    bench: how the figures were measured (drive, load, bias, what was simulated); extraction: the
    parasitic engine and mode of the netlist simulated (e.g. "klayout-pex 0.6.12, 2.5D, CC").
    Both are said in the datasheet, and both are required: a datasheet that does not say how its
    figures were made is not written.
    """
    corners = spec_corners() if corners is None else corners
    if not bench.strip() or not extraction.strip():
        raise FiguresError("say the bench and the extraction engine the figures come from")
    area_um2 = measured["area_um2"]
    if not isinstance(area_um2, (int, float)) or not math.isfinite(area_um2) or area_um2 <= 0:
        raise FiguresError(f"area {area_um2!r} um2 is not a positive number")
    signoff = measured["signoff_form"]
    table = format_table(measured[signoff], area_um2=area_um2, corners=corners)
    forms = format_forms(measured, headline, corners)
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
        *(f"| {n} | {p['direction']} | {p['use']} | {_layers(p['layer'])} | {p.get('kind', '')} |" for n, p in pins.items()),
        "",
        "## Placement",
        "",
        placement_text(),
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
        f"## Measured figures (sign-off netlist form: {signoff})",
        "",
        table,
        "## Netlist forms: the modelling margin",
        "",
        f"The headline figures on the sign-off form ({signoff}) and on the other form ({_other_form(measured)}), "
        "with the difference (other minus sign-off).",
        "",
        forms,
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


def write_measured_views(cell: str, cell_spec: dict, measured: dict, out_dir: Path, *, headline: tuple[str, ...],
                         eye_png: str | None, bench: str, extraction: str) -> dict[str, str]:
    """A cell's measured table (<cell>_measured.json, written sorted, and .md) and its datasheet of
    `measured` into out_dir; returns file name -> text (exitswing.freshness compares the committed
    files with what this makes of the committed JSON)."""
    import json
    d = Path(out_dir)
    d.mkdir(parents=True, exist_ok=True)
    text = json.dumps(measured, indent=1, sort_keys=True) + "\n"
    (d / f"{cell}_measured.json").write_text(text)
    return {f"{cell}_measured.json": text,
            f"{cell}_measured.md": write_measured(measured, d / f"{cell}_measured.md"),
            f"{cell}_datasheet.md": write_datasheet(cell, cell_spec, measured, d / f"{cell}_datasheet.md",
                                                    headline=headline, eye_png=eye_png, bench=bench,
                                                    extraction=extraction)}
