"""The electromigration gate: every conductor that carries DC current, measured in the GDS, against
the simulated current and the process spec's current limits.

Limits and sheet resistances are parsed from the kit's process specification
(libs.doc/doc/SG13G2_os_process_spec.pdf: 2.15 "Maximum Current Densities, 11 years @105 C", the
metal sheet resistances of 2.12 and the rppd's IMRPPD of 2.8), never typed in here.

What a cell declares (its generator writes `<cell>_em.json` beside the GDS, see `write_elements`):
a list of elements, each a window of the layout where a named current flows, and how it flows:
- kind "metal": the conductors of `layers` inside `window`, the current flowing along `flow`
  ("x" or "y"). At every cross-section across the flow (sampled between all shape edges and
  injection points) each piece of metal gets a share of the current by its conductance (width
  over sheet resistance; the piece checked takes its minimum sheet resistance, the others their
  maximum: the worst split), and must carry it by its width: `IMAX` up to the narrow-line width
  limit, `JMAX x width` above. The current is either `current` (constant) or the running sum of
  `injections` along the flow (each a group of cuts of one layer inside a window that feeds the
  current in or out, split evenly over the cuts found, or a `point`).
- kind "cuts": the cuts of `layer` inside `window` must carry `current` at the per-cut limit.
- kind "rppd": the PolyRes body inside `window`, its width across `flow`, at IMRPPD.
A current is a list of [factor, figure] pairs summed at each corner (figures from the measured
table); the gate takes the corner where the element's demand is largest.

The geometry is read from the GDS with klayout.db, so a damaged copy (a strap narrowed, a cut
removed) is measured as drawn.
"""
from __future__ import annotations

import functools
import json
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from exitswing import kit
from exitswing.layers import layer

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = {"Cont": "Contact", "Via1": "Via1", "Via2": "Via2", "Via3": "Via3", "Via4": "Via4",
        "TopVia1": "TopVia1", "TopVia2": "TopVia2"}


def process_spec_pdf() -> Path:
    return kit.kit_root() / "libs.doc" / "doc" / "SG13G2_os_process_spec.pdf"


@dataclass(frozen=True)
class MetalLimit:
    imax_mA: float | None         # up to narrow_max_um (None: the layer gives only a density)
    narrow_max_um: float | None
    jmax_mA_per_um: float

    def capacity_mA(self, width_um: float) -> float:
        if self.imax_mA is not None and width_um <= self.narrow_max_um + 1e-9:
            return self.imax_mA
        return self.jmax_mA_per_um * width_um


@dataclass(frozen=True)
class EmLimits:
    metal: dict            # layer -> MetalLimit
    cut_mA: dict           # cut layer -> mA per cut
    rppd_mA_per_um: float
    sheet_mohm: dict       # metal -> (min, target, max) mOhm/sq


_NUM = r"(\d+(?:\.\d+)?)"


@functools.lru_cache(maxsize=None)
def pdf_lines(path: Path) -> tuple[str, ...]:
    from pypdf import PdfReader
    if not path.is_file():
        raise kit.NoKitError(f"nokit: {path} is missing")
    lines = []
    for page in PdfReader(str(path)).pages:
        lines += page.extract_text().splitlines()
    return tuple(lines)


def parse_limits(lines: tuple[str, ...] | list[str]) -> EmLimits:
    """The process spec's current limits and metal sheet resistances from its text lines."""
    metal, cut, sheet, rppd = {}, {}, {}, None
    names = {f"M{i}": f"Metal{i}" for i in range(1, 6)}
    for line in lines:
        m = re.match(rf"\s*(Metal\d) IMAX(M\d) mA {_NUM} \S+ w = {_NUM} \S+ {_NUM} µm", line)
        if m and names.get(m.group(2)) == m.group(1):
            metal.setdefault(m.group(1), {})["imax"] = (float(m.group(3)), float(m.group(5)))
            continue
        m = re.match(rf"\s*(Metal\d|TopMetal\d) JMAX(M\d) mA/µm {_NUM} ", line)
        if m:
            metal.setdefault(m.group(1), {})["jmax"] = float(m.group(3))
            continue
        m = re.match(rf"\s*(Contact|Via\d|TopVia\d) JMAX\S+ mA/(?:Cnt|Via) {_NUM} ", line)
        if m:
            cut[m.group(1)] = float(m.group(2))
            continue
        m = re.match(rf"\s*(Metal\d) Sheet Resistance RSMET(\d) mW {_NUM} {_NUM} {_NUM} ", line)
        if m and m.group(1) == f"Metal{m.group(2)}":
            sheet[m.group(1)] = (float(m.group(3)), float(m.group(4)), float(m.group(5)))
            continue
        m = re.match(rf"\s*Sheet Resistance RSTM(\d) mW {_NUM} {_NUM} {_NUM} ", line)
        if m:
            sheet[f"TopMetal{m.group(1)}"] = (float(m.group(2)), float(m.group(3)), float(m.group(4)))
            continue
        m = re.match(rf"\s*Max\. Current Density IMRPPD mA/μm {_NUM}", line)
        if m:
            rppd = float(m.group(1))
    limits = {}
    for name, v in metal.items():
        if "jmax" not in v:
            raise ValueError(f"process spec: {name} has no JMAX")
        imax, wmax = v.get("imax", (None, None))
        limits[name] = MetalLimit(imax, wmax, v["jmax"])
    cut_mA = {ours: cut[theirs] for ours, theirs in CUTS.items() if theirs in cut}
    missing = [n for n in METALS[:6] if n not in limits] + [n for n in list(CUTS)[:6] if n not in cut_mA]
    missing += [n for n in METALS[:6] if n not in sheet]
    if missing or rppd is None:
        raise ValueError(f"process spec: no current limit or sheet resistance for {missing or ['rppd']}")
    return EmLimits(limits, cut_mA, rppd, sheet)


@functools.lru_cache(maxsize=None)
def em_limits() -> EmLimits:
    return parse_limits(pdf_lines(process_spec_pdf()))


# ---- currents ----------------------------------------------------------------------------------

def current_mA(expr, figures: dict) -> float:
    """Sum of factor x figure (one corner's figures)."""
    return sum(float(f) * float(figures[name]) for f, name in expr)


# ---- geometry ----------------------------------------------------------------------------------

class Geometry:
    """The top cell's flattened shapes per layer, in integer dbu."""

    def __init__(self, gds: Path, cell: str):
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise ValueError(f"{gds}: no cell {cell}")
        self.dbu = self.layout.dbu
        self._regions: dict[str, kdb.Region] = {}

    def region(self, name: str) -> kdb.Region:
        if name not in self._regions:
            index = self.layout.find_layer(*layer(name))
            reg = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = reg.merged()
        return self._regions[name]

    def box(self, window) -> kdb.Box:
        x0, y0, x1, y1 = window
        return kdb.Box(round(x0 / self.dbu), round(y0 / self.dbu), round(x1 / self.dbu), round(y1 / self.dbu))

    def cut_centres(self, name: str, window) -> list[tuple[float, float]]:
        """Centres (um) of the cuts of a layer whose centre lies inside the window."""
        w = self.box(window)
        out = []
        for poly in self.region(name).each():
            c = poly.bbox().center()
            if w.contains(c):
                out.append((c.x * self.dbu, c.y * self.dbu))
        return sorted(out)


@dataclass
class Finding:
    element: str
    kind: str
    where: str                    # the cross-section or the layer checked
    current_mA: float
    capacity_mA: float
    corner: str

    @property
    def ok(self) -> bool:
        return self.current_mA <= self.capacity_mA + 1e-9

    @property
    def margin(self) -> float:
        return self.capacity_mA / self.current_mA if self.current_mA > 0 else float("inf")


def _sections(geo: Geometry, layers: list, window, flow: str, extra: list[float]) -> list[tuple[float, list]]:
    """Cross-sections across the flow between every shape edge and injection point inside the
    window: [(position um, [(layer, width um), ...])]. A layer is a name (its metal inside the
    window) or [name, window of its own] (its metal inside that window)."""
    w = geo.box(window)
    clipped = {}
    for entry in layers:
        name, own = (entry, window) if isinstance(entry, str) else entry
        clipped[name] = geo.region(name) & kdb.Region(geo.box(own))
    edges = {w.left, w.right} if flow == "x" else {w.bottom, w.top}
    for reg in clipped.values():
        for poly in reg.each():
            b = poly.bbox()
            edges.update((b.left, b.right) if flow == "x" else (b.bottom, b.top))
    edges.update(round(e / geo.dbu) for e in extra)
    lo, hi = (w.left, w.right) if flow == "x" else (w.bottom, w.top)
    cuts = sorted(e for e in edges if lo <= e <= hi)
    out = []
    for a, b in zip(cuts, cuts[1:]):
        if b - a < 2:
            continue
        mid = (a + b) // 2
        line = (kdb.Box(mid, w.bottom - 1, mid + 1, w.top + 1) if flow == "x"
                else kdb.Box(w.left - 1, mid, w.right + 1, mid + 1))
        pieces = []
        for name, reg in clipped.items():
            for piece in (reg & kdb.Region(line)).merged().each():
                bb = piece.bbox()
                pieces.append((name, (bb.height() if flow == "x" else bb.width()) * geo.dbu))
        out.append((mid * geo.dbu, pieces))
    return out


def _share_check(pieces: list[tuple[str, float]], current: float, limits: EmLimits):
    """Each piece's worst-case share of `current` against its capacity: [(layer, width, share mA, capacity)]."""
    out = []
    for i, (name, w) in enumerate(pieces):
        g_self = w / limits.sheet_mohm[name][0]
        g_others = sum(w2 / limits.sheet_mohm[n2][2] for j, (n2, w2) in enumerate(pieces) if j != i)
        share = current * g_self / (g_self + g_others)
        out.append((name, w, share, limits.metal[name].capacity_mA(w)))
    return out


def _profile(geo: Geometry, element: dict, figures: dict) -> tuple[list[tuple[float, float]], float]:
    """Injections along the flow as (position um, mA) and their sum (should be ~0)."""
    flow = element["flow"]
    points = []
    for inj in element["injections"]:
        i_mA = current_mA(inj["current"], figures)
        if "point" in inj:
            x, y = inj["point"]
            points.append((x if flow == "x" else y, i_mA))
            continue
        cuts = geo.cut_centres(inj["cut"], inj["window"])
        if not cuts:
            raise ValueError(f"{element['name']}: no {inj['cut']} cut in {inj['window']}")
        for x, y in cuts:
            points.append((x if flow == "x" else y, i_mA / len(cuts)))
    return sorted(points), sum(p[1] for p in points)


def check_element(geo: Geometry, element: dict, corner_figures: dict[str, dict], limits: EmLimits) -> Finding:
    """The element's worst finding over the corners (the smallest capacity/current ratio)."""
    worst: Finding | None = None
    for corner, figures in corner_figures.items():
        for f in _findings(geo, element, figures, corner, limits):
            if worst is None or f.margin < worst.margin:
                worst = f
    if worst is None:
        raise ValueError(f"{element['name']}: nothing measured")
    return worst


def _findings(geo: Geometry, element: dict, figures: dict, corner: str, limits: EmLimits) -> list[Finding]:
    name, kind = element["name"], element["kind"]
    if kind == "cuts":
        n = len(geo.cut_centres(element["layer"], element["window"]))
        return [Finding(name, kind, f"{n} {element['layer']} cuts", current_mA(element["current"], figures),
                        n * limits.cut_mA[element["layer"]], corner)]
    if kind == "rppd":
        secs = _sections(geo, ["PolyRes"], element["window"], element["flow"], [])
        width = min((sum(w for _, w in pieces) for _, pieces in secs), default=0.0)
        return [Finding(name, kind, f"rppd {width:.3f} um wide", current_mA(element["current"], figures),
                        width * limits.rppd_mA_per_um, corner)]
    if kind != "metal":
        raise ValueError(f"{name}: unknown element kind {kind!r}")
    if "injections" in element:
        points, total = _profile(geo, element, figures)
        scale = max(abs(p[1]) for p in points)
        if abs(total) > 1e-6 * max(1.0, scale):
            raise ValueError(f"{name}: injections do not balance ({total:.4f} mA)")
        extra = [p[0] for p in points]
    else:
        points, extra = [], []
    out = []
    for pos, pieces in _sections(geo, element["layers"], element["window"], element["flow"], extra):
        current = abs(sum(i for p, i in points if p < pos)) if points else current_mA(element["current"], figures)
        if current <= 0:
            continue
        if not pieces:
            out.append(Finding(name, kind, f"no metal at {element['flow']}={pos:.3f}", current, 0.0, corner))
            continue
        for lay, w, share, cap in _share_check(pieces, current, limits):
            out.append(Finding(name, kind, f"{lay} {w:.3f} um at {element['flow']}={pos:.3f}", share, cap, corner))
    return out


def check(gds: Path, cell: str, elements: list[dict], corner_figures: dict[str, dict],
          limits: EmLimits | None = None) -> list[Finding]:
    """One finding per element: its worst cross-section or cut group at its worst corner."""
    limits = limits or em_limits()
    geo = Geometry(gds, cell)
    return [check_element(geo, e, corner_figures, limits) for e in elements]


def failures(findings: list[Finding]) -> list[str]:
    return [f"EM {f.element}: {f.current_mA:.3f} mA at {f.corner} through {f.where}, limit {f.capacity_mA:.3f} mA"
            for f in findings if not f.ok]


def elements_path(gds: Path) -> Path:
    return Path(gds).with_name(Path(gds).stem + "_em.json")


def write_elements(gds: Path, elements: list[dict]) -> Path:
    path = elements_path(gds)
    path.write_text(json.dumps(elements, indent=1))
    return path


def read_elements(gds: Path) -> list[dict]:
    return json.loads(elements_path(gds).read_text())


def corner_figures(table: dict[str, dict[str, dict]], names: set[str]) -> dict[str, dict]:
    """"corner (form)" -> {figure: value} of the named figures, from form -> corner -> figures
    (a characterisation's table, or the measured table's forms)."""
    return {f"{corner} ({form})": {k: figs[k] for k in names}
            for form, by_corner in table.items() for corner, figs in by_corner.items()}


def corner_figures_of(measured: dict, names: set[str]) -> dict[str, dict]:
    """corner_figures of a committed measured table (cells/<NAME>/<NAME>_measured.json), its forms
    in the spec's order (the sign-off form first)."""
    from exitswing.sim.spec import load_spec
    return corner_figures({form: measured[form] for form in load_spec().extraction.forms}, names)


def figure_names(elements: list[dict]) -> set[str]:
    names = set()
    for e in elements:
        for expr in [e.get("current", [])] + [i["current"] for i in e.get("injections", [])]:
            names.update(n for _, n in expr)
    return names


def _group(name: str) -> str:
    """Elements that differ only by a column number form one group in the report."""
    return re.sub(r"column \d+", "columns", name)


def report(cell: str, findings: list[Finding]) -> str:
    """A short Markdown table: per element group, its tightest element at its worst corner."""
    worst: dict[str, tuple[Finding, int]] = {}
    for f in findings:
        g = _group(f.element)
        n = worst.get(g, (f, 0))[1] + 1
        if g not in worst or f.margin < worst[g][0].margin:
            worst[g] = (f, n)
        else:
            worst[g] = (worst[g][0], n)
    lines = [f"# {cell}: electromigration gate",
             "",
             "Written by `make` (exitswing/signoff/em.py): each conductor that carries DC current, measured in the",
             "signed-off GDS, against the simulated current at the corner where it is largest and the process",
             "spec's limit (SG13G2_os_process_spec.pdf, 2.15, 11 years at 105 C). Per group of elements, the",
             "tightest one. A row whose current exceeds its limit fails the build.",
             "",
             "| element | elements | worst section or cut group | corner | current (mA) | limit (mA) | limit / current |",
             "|---|---:|---|---|---:|---:|---:|"]
    for g, (f, n) in worst.items():
        lines.append(f"| {g} | {n} | {f.where} | {f.corner} | {f.current_mA:.3f} | {f.capacity_mA:.3f} | {f.margin:.2f} |")
    return "\n".join(lines) + "\n"
