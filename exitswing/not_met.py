"""NOT_MET.md: the one list of what is not done (figure or item, target, measured, cell).

Two kinds of row. Library rows (unbuilt cells, views, items, damaged copies) are derived from
spec.toml [library] and the tree by exitswing.library. Figure rows are the spec targets a cell
misses after extraction, on the sign-off netlist form, at each corner; this module derives them
from fresh measurements and compares them with the file: an unlisted miss, a row whose figure is
now met, and a row whose target or measured value is stale (more than 1 %, or a different rate
or word) are all failures.
"""
from __future__ import annotations

import math
from pathlib import Path

from . import ROOT
from .library import is_library_row
from .sim.spec import CLOSED


NOT_MET_FILE = ROOT / "NOT_MET.md"
HEADER = "| figure | target | measured | cell |"
MEASURED_REL = 0.01      # a listed measured number may differ from a fresh run by this much


def read_rows(path: Path = NOT_MET_FILE) -> list[dict[str, str]]:
    rows = []
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 4 or cells[0] in ("figure", "") or set(cells[0]) <= set("-"):
            continue
        rows.append(dict(zip(("figure", "target", "measured", "cell"), cells)))
    return rows


def _row(cell: str, text: str, corner: str, form: str, unit: str, target: str, measured) -> dict[str, str]:
    return {"figure": f"{text}, {corner} corner, {form} netlist ({unit})", "target": target,
            "measured": measured, "cell": cell}


def spec_misses(cell: str, figures_by_corner: dict[str, dict], spec, form: str | None = None) -> list[dict[str, str]]:
    """Every spec target ([swing], [targets]) a cell misses at a corner, as NOT_MET rows."""
    form = form or spec.extraction.signoff_form
    tg = spec.targets
    lo, hi = spec.swing.min_mVppd, spec.swing.max_mVppd
    rows = []
    for corner, f in figures_by_corner.items():
        rate = tg.eye_rate_Gbps[corner]
        tag = f"{rate:g}Gbps".replace(".", "p")
        ui_ps = 1e3 / rate

        def miss(text, unit, target, measured):
            rows.append(_row(cell, text, corner, form, unit, target, measured))

        if "settled_swing_mVppd" in f and not lo <= f["settled_swing_mVppd"] <= hi:
            miss(f"settled RX swing at {spec.prbs.rate_Gbps:g} Gb/s PRBS7", "mVppd", f"{lo:g} to {hi:g}",
                 f"{f['settled_swing_mVppd']:.1f}")
        height = f.get(f"eye_height_{tag}_mV")
        if height is not None and (height == CLOSED or height < tg.eye_height_min_mV):
            miss(f"RX eye height at {rate:g} Gb/s PRBS7", "mV", f">= {tg.eye_height_min_mV:g}",
                 height if height == CLOSED else f"{height:.1f}")
        width = f.get(f"eye_width_{tag}_ps")
        if width is not None and (width == CLOSED or width / ui_ps < tg.eye_opening_min_UI):
            miss(f"RX eye opening at 0 mV at {rate:g} Gb/s PRBS7", "UI", f">= {tg.eye_opening_min_UI:g}",
                 width if width == CLOSED else f"{width / ui_ps:.3f}")
        if "max_rate_Gbps" in f and f["max_rate_Gbps"] < rate:
            miss(f"maximum rate with RX eye >= {tg.eye_height_min_mV:g} mV", "Gb/s", f">= {rate:g}",
                 f"{f['max_rate_Gbps']:g}")
        for edge in ("rise", "fall"):
            skew = f.get(f"skew_{edge}_ps")
            if skew is not None and abs(skew) / ui_ps > tg.skew_max_UI:
                miss(f"skew at the pair's gates, A {edge}, at {rate:g} Gb/s", "UI",
                     f"<= {tg.skew_max_UI:g}", f"{abs(skew) / ui_ps:.3f}")
        cap, ref = f.get("a_capacitance_fF"), f.get("ref_input_capacitance_fF")
        if cap is not None and cap > ref:
            miss(f"A input capacitance (a kit {spec.bench.cap_ref_cell} input on the same bench: "
                 f"{ref:.2f} fF)", "fF", f"<= {ref:.2f}", f"{cap:.2f}")
        e_max = tg.energy_per_bit_max_pJ.get(corner)
        if e_max is not None and "energy_per_bit_pJ" in f and f["energy_per_bit_pJ"] > e_max:
            miss(f"energy per bit at {spec.prbs.rate_Gbps:g} Gb/s", "pJ", f"<= {e_max:g}",
                 f"{f['energy_per_bit_pJ']:.3f}")
    return rows


def rx_misses(cell: str, figures_by_corner: dict[str, dict], spec, form: str | None = None) -> list[dict[str, str]]:
    """Every [rx] target a CML-input cell misses at a corner, as NOT_MET rows (the figures:
    exitswing/sim/rx.py)."""
    from .sim.rx import max_rate_key
    form = form or spec.extraction.signoff_form
    rx = spec.rx
    rows = []
    for corner, f in figures_by_corner.items():
        rate, swing = rx.rate_Gbps[corner], rx.swing_mVppd[corner]

        def miss(text, unit, target, measured):
            rows.append(_row(cell, text, corner, form, unit, target, measured))

        if f["sense"] != 1:
            miss("output polarity (Y follows INP), PRBS correlation", "sense", "1", f"{f['sense']:d}")
        if f["bit_errors"] != 0:
            miss(f"PRBS7 bit errors at {rate:g} Gb/s from {swing:g} mVppd", "bits", "0", f"{f['bit_errors']:d}")
        min_swing = f["min_swing_mVppd"]
        if min_swing == CLOSED or min_swing > swing:
            miss(f"smallest error-free swing at {rate:g} Gb/s", "mVppd", f"<= {swing:g}",
                 min_swing if min_swing == CLOSED else f"{min_swing:g}")
        key = max_rate_key(swing)
        if f[key] < rate:
            miss(f"maximum error-free rate from {swing:g} mVppd", "Gb/s", f">= {rate:g}", f"{f[key]:g}")
        dcd = f["duty_cycle_distortion_UI"]
        if dcd == CLOSED or abs(dcd) > rx.dcd_max_UI:
            miss(f"duty-cycle distortion at Y at {rate:g} Gb/s, {swing:g} mVppd", "UI", f"<= {rx.dcd_max_UI:g}",
                 dcd if dcd == CLOSED else f"{abs(dcd):.3f}")
        delay_max = rx.delay_max_ps.get(corner)
        for edge in ("rise", "fall"):
            delay = f[f"delay_{edge}_FO1_ps"]
            if delay_max is not None and delay > delay_max:
                miss(f"delay INP/INN to Y {edge} at FO1", "ps", f"<= {delay_max:g}", f"{delay:.1f}")
    return rows


def drive_misses(cell: str, drives: dict[str, dict], spec, form: str | None = None) -> list[dict[str, str]]:
    """A CMOS-input cell's drive limit (exitswing/sim/a_drive.py): a corner where even the drive of
    the smallest transition tried misses the eye targets has no max_transition that holds them; the
    row gives the eye height at that drive (its Liberty then carries the smallest indexed transition)."""
    form = form or spec.extraction.signoff_form
    rows = []
    for corner, d in drives.items():
        if d["at"] is not None:
            continue
        first = d["drives"][d["past"]]
        rate = spec.targets.eye_rate_Gbps[corner]
        height = first["eye_height_mV"]
        rows.append(_row(cell, f"RX eye height at {rate:g} Gb/s with A's smallest drive tried ({d['past']}, "
                               f"{first['a_transition_ps']:.1f} ps): no A max_transition holds the eye targets",
                         corner, form, "mV", f">= {spec.targets.eye_height_min_mV:g}",
                         height if height == CLOSED else f"{height:.1f}"))
    return rows


def link_misses(figures_by_corner: dict[str, dict], spec, cell: str | None = None,
                form: str | None = None) -> list[dict[str, str]]:
    """The link's targets (exitswing/sim/link.py): every bit right at the corner's [rx] rate, and
    the maximum error-free rate at least that rate."""
    from .sim.link import LINK_NAME
    form, cell = form or spec.extraction.signoff_form, cell or LINK_NAME
    rows = []
    for corner, f in figures_by_corner.items():
        rate = spec.rx.rate_Gbps[corner]
        if f["link_bit_errors"] != 0:
            rows.append(_row(cell, f"PRBS7 bit errors through the link at {rate:g} Gb/s", corner, form, "bits",
                             "0", f"{f['link_bit_errors']:d}"))
        if f["max_error_free_rate_Gbps"] < rate:
            rows.append(_row(cell, "maximum error-free rate through the link", corner, form, "Gb/s",
                             f">= {rate:g}", f"{f['max_error_free_rate_Gbps']:g}"))
    return rows


def _same_measured(listed: str, fresh: str) -> bool:
    try:
        a, b = float(listed), float(fresh)
    except ValueError:
        return listed == fresh
    return math.isclose(a, b, rel_tol=MEASURED_REL, abs_tol=1e-12)


def compare(misses: list[dict[str, str]], rows: list[dict[str, str]], cell: str) -> list[str]:
    """Problems: a miss not listed, a listed figure row of this cell no longer missed, or a listed
    row whose target or measured value differs from the fresh one. Library rows are not figures."""
    figure_rows = [r for r in rows if not is_library_row(r)]
    listed = {(r["figure"], r["cell"]): r for r in figure_rows}
    missed = {(m["figure"], m["cell"]) for m in misses}
    problems = []
    for m in misses:
        row = listed.get((m["figure"], m["cell"]))
        if row is None:
            problems.append(f"not in NOT_MET.md: | {m['figure']} | {m['target']} | {m['measured']} | {m['cell']} |")
        elif row["target"] != m["target"] or not _same_measured(row["measured"], m["measured"]):
            problems.append(f"stale numbers in NOT_MET.md for {m['figure']}: listed {row['target']} / "
                            f"{row['measured']}, fresh {m['target']} / {m['measured']}")
    problems += [f"stale row in NOT_MET.md (now met): {r['figure']} ({r['cell']})"
                 for r in figure_rows if r["cell"] == cell and (r["figure"], r["cell"]) not in missed]
    return problems


def write_figure_rows(misses: list[dict[str, str]], cell: str, path: Path = NOT_MET_FILE) -> None:
    """Replace the cell's figure rows in the file by `misses` (the build calls this only when asked
    to: `python3 -m exitswing.build --update-not-met`), keeping every other row and the header."""
    lines = path.read_text().splitlines()
    out, inserted = [], False
    for line in lines:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        is_row = len(cells) == 4 and cells[0] not in ("figure", "") and not set(cells[0]) <= set("-")
        row = dict(zip(("figure", "target", "measured", "cell"), cells)) if is_row else None
        if row and not is_library_row(row) and row["cell"] == cell:
            continue
        out.append(line)
        if line.startswith("|---") and not inserted:
            out += [f"| {m['figure']} | {m['target']} | {m['measured']} | {m['cell']} |" for m in misses]
            inserted = True
    path.write_text("\n".join(out) + "\n")
