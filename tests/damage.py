"""Damaged copies of a real cell, made by the tests from its freshly built GDS.

Each function reads the GDS, changes one thing just past a gate's limit and writes a new GDS with
the same top cell name, so the same sign-off call can be run on it. spec_with / spec_with_corner:
a spec one step off, for the deck read-back tests. schematic_*: a hand-written schematic with one
change (the .SUBCKT port order, one device parameter), for the LVS gate.
"""
from __future__ import annotations

import re

import dataclasses
from pathlib import Path

import gdstk
import klayout.db as kdb

from exitswing.layers import layer
from exitswing.rules import rules


def spec_with(spec, section: str, **changes):
    """`spec` with fields of one section changed."""
    return dataclasses.replace(spec, **{section: dataclasses.replace(getattr(spec, section), **changes)})


def spec_with_corner(spec, name: str, **changes):
    """`spec` with fields of one corner changed."""
    corners = dict(spec.corners)
    corners[name] = dataclasses.replace(corners[name], **changes)
    return dataclasses.replace(spec, corners=corners)


def _load(gds: Path, cell: str) -> tuple[gdstk.Library, gdstk.Cell]:
    lib = gdstk.read_gds(gds)
    return lib, next(c for c in lib.cells if c.name == cell)


def _save(lib: gdstk.Library, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    return out


def _region(gds: Path, cell: str, name: str) -> tuple[kdb.Region, float]:
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layer(name))
    return kdb.Region(ly.cell(cell).begin_shapes_rec(li)).merged(), ly.dbu


def free_spot(gds: Path, cell: str, name: str, w_um: float, h_um: float, clearance_um: float) -> tuple[float, float]:
    """Lower-left of a w x h box on layer `name` whose surroundings (clearance) hold none of that layer."""
    reg, dbu = _region(gds, cell, name)
    bbox = reg.bbox()
    step = round(0.1 / dbu)
    c = round(clearance_um / dbu)
    w, h = round(w_um / dbu), round(h_um / dbu)
    for y in range(bbox.bottom + c, bbox.top - h - c, step):
        for x in range(bbox.left + c, bbox.right - w - c, step):
            probe = kdb.Region(kdb.Box(x - c, y - c, x + w + c, y + h + c))
            if (probe & reg).is_empty():
                return x * dbu, y * dbu
    raise RuntimeError(f"no free {w_um} x {h_um} um spot on {name}")


def metal1_spacing(gds: Path, cell: str, out: Path) -> tuple[Path, tuple, tuple]:
    """Two pairs of narrow Metal1 squares in a free spot: one pair exactly M1.b apart (must stay
    clean), one pair 5 nm under M1.b (must fire M1.b). Returns the path and the two gap boxes."""
    r = rules()
    side = max(r["M1.a"], round(r["M1.d"] ** 0.5 + 0.005, 3))   # narrow (not wide metal), area ok
    at, under = r["M1.b"], round(r["M1.b"] - 0.005, 3)
    rows_apart = 0.5                                           # the two pairs, one above the other
    clearance = 0.3                                            # > M1.e, the widest Metal1 space rule
    x0, y0 = free_spot(gds, cell, "Metal1", 2 * side + at, 2 * side + rows_apart, clearance)
    lib, top = _load(gds, cell)
    ml, md = layer("Metal1")
    boxes = {}
    for k, (gap, yy) in enumerate(((at, y0), (under, y0 + side + rows_apart))):
        top.add(gdstk.rectangle((x0, yy), (x0 + side, yy + side), layer=ml, datatype=md))
        top.add(gdstk.rectangle((x0 + side + gap, yy), (x0 + 2 * side + gap, yy + side), layer=ml, datatype=md))
        boxes[k] = (x0 + side, yy, x0 + side + gap, yy + side)
    return _save(lib, out), boxes[0], boxes[1]


def remove_only_contact(gds: Path, cell: str, out: Path, net_label: str = "A", label_layer: str = "Metal2") -> Path:
    """Remove the one Cont that joins the gate poly of the net labelled `net_label` (the CMOS input's
    only contact to its gate): the node is cut from the poly it drives."""
    lib, top = _load(gds, cell)
    ll, lt = layer(label_layer, "label")
    x_label = next(l.origin[0] for l in top.labels if l.text == net_label and (l.layer, l.texttype) == (ll, lt))
    cl, cd = layer("Cont")
    pl, pd = layer("GatPoly")
    polys = [p for p in top.polygons if (p.layer, p.datatype) == (pl, pd)]

    def on_poly(c):
        (cx0, cy0), (cx1, cy1) = c.bounding_box()
        return any(p.bounding_box()[0][0] <= cx0 and cx1 <= p.bounding_box()[1][0] and
                   p.bounding_box()[0][1] <= cy0 and cy1 <= p.bounding_box()[1][1] for p in polys)

    candidates = [c for c in top.polygons if (c.layer, c.datatype) == (cl, cd)
                  and abs((c.bounding_box()[0][0] + c.bounding_box()[1][0]) / 2 - x_label) < 1e-6 and on_poly(c)]
    if len(candidates) != 1:
        raise RuntimeError(f"expected the one gate contact under {net_label}, found {len(candidates)}")
    top.remove(candidates[0])
    return _save(lib, out)


def swap_labels(gds: Path, cell: str, out: Path, net_a: str, net_b: str) -> Path:
    """Swap two net labels (and nothing else): the pins now name each other's nets."""
    lib, top = _load(gds, cell)
    for lab in top.labels:
        if lab.text == net_a:
            lab.text = net_b
        elif lab.text == net_b:
            lab.text = net_a
    return _save(lib, out)


def cut_rect(gds: Path, cell: str, out: Path, name: str, box) -> Path:
    """Remove the `name` rectangle drawn exactly at box (x0, y0, x1, y1), e.g. the Metal1 TAIL bus."""
    lib, top = _load(gds, cell)
    ln, dt = layer(name)
    hits = [p for p in top.polygons if (p.layer, p.datatype) == (ln, dt)
            and all(abs(a - b) < 1e-6 for a, b in zip((*p.bounding_box()[0], *p.bounding_box()[1]), box))]
    if len(hits) != 1:
        raise RuntimeError(f"expected one {name} rectangle at {box}, found {len(hits)}")
    top.remove(hits[0])
    return _save(lib, out)


def clip_away(gds: Path, cell: str, out: Path, name: str, box) -> Path:
    """Remove whatever of layer `name` lies inside box (x0, y0, x1, y1) um: e.g. a strap narrowed
    by taking a band off one side."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    li = ly.find_layer(*layer(name))
    dbu = ly.dbu
    cut = kdb.Region(kdb.Box(*(round(v / dbu) for v in box)))
    kept = kdb.Region(top.begin_shapes_rec(li)).merged() - cut
    top.flatten(True)
    top.shapes(li).clear()
    top.shapes(li).insert(kept)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def keep_cuts(gds: Path, cell: str, out: Path, name: str, window, n: int) -> Path:
    """Leave only the first n cuts of layer `name` (left to right) whose centre lies in window."""
    lib, top = _load(gds, cell)
    ln, dt = layer(name)
    x0, y0, x1, y1 = window

    def centre(p):
        (a, b), (c, d) = p.bounding_box()
        return (a + c) / 2, (b + d) / 2

    inside = sorted((p for p in top.polygons if (p.layer, p.datatype) == (ln, dt)
                     and x0 <= centre(p)[0] <= x1 and y0 <= centre(p)[1] <= y1), key=centre)
    if len(inside) < n:
        raise RuntimeError(f"only {len(inside)} {name} cuts in {window}, asked to keep {n}")
    for p in inside[n:]:
        top.remove(p)
    return _save(lib, out)


def remove_cut_at(gds: Path, cell: str, out: Path, name: str, xy) -> Path:
    """Remove the one cut of layer `name` whose box holds the point xy (um)."""
    lib, top = _load(gds, cell)
    ln, dt = layer(name)
    x, y = xy
    hits = [p for p in top.polygons if (p.layer, p.datatype) == (ln, dt)
            and p.bounding_box()[0][0] <= x <= p.bounding_box()[1][0] and p.bounding_box()[0][1] <= y <= p.bounding_box()[1][1]]
    if len(hits) != 1:
        raise RuntimeError(f"expected one {name} cut at {xy}, found {len(hits)}")
    top.remove(hits[0])
    return _save(lib, out)


def _subckt_line(lines: list[str], cell: str) -> int:
    hits = [i for i, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", cell]]
    if len(hits) != 1:
        raise RuntimeError(f"expected one .SUBCKT {cell} line, found {len(hits)}")
    return hits[0]


def swapped(ports: list[str], a: str, b: str) -> list[str]:
    """ports with a and b exchanged."""
    return [b if p == a else a if p == b else p for p in ports]


def schematic_ports(schematic: Path, cell: str, out: Path, ports: list[str]) -> Path:
    """A copy of the schematic with its `.SUBCKT cell` line alone changed: the same ports in the given
    order (two swapped, the list rotated); the device lines stay as they are."""
    lines = Path(schematic).read_text().splitlines(keepends=True)
    i = _subckt_line(lines, cell)
    old = lines[i].split()[2:]
    if sorted(old) != sorted(ports) or old == ports:
        raise RuntimeError(f"{ports} is not another order of {old}")
    lines[i] = f".SUBCKT {cell} {' '.join(ports)}\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(lines))
    return out


def schematic_without_subckt_line(schematic: Path, cell: str, out: Path) -> Path:
    """A copy of the schematic with its `.SUBCKT cell` line removed (the devices and .ENDS stay)."""
    lines = Path(schematic).read_text().splitlines(keepends=True)
    del lines[_subckt_line(lines, cell)]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(lines))
    return out


def device_parameter_um(schematic: Path, device: str, name: str) -> float:
    """One device's w= or l= in um, as the schematic writes it (`w=2u`)."""
    line = next(l for l in Path(schematic).read_text().splitlines() if l.split()[:1] == [device])
    token = next(t for t in line.split() if t.lower().startswith(f"{name.lower()}="))
    if not token.endswith("u"):
        raise RuntimeError(f"{device} {token}: expected a value in u")
    return float(token.split("=", 1)[1][:-1])


def schematic_device_parameter(schematic: Path, device: str, name: str, value_um: float, out: Path) -> Path:
    """A copy of the schematic with one device's w= or l= set to value_um; nothing else changed."""
    lines = Path(schematic).read_text().splitlines(keepends=True)
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(hits) != 1:
        raise RuntimeError(f"expected one device line {device}, found {len(hits)}")
    words = lines[hits[0]].split()
    keys = [k for k, w in enumerate(words) if w.lower().startswith(f"{name.lower()}=")]
    if len(keys) != 1:
        raise RuntimeError(f"{device} has {len(keys)} {name}= parameters")
    new = f"{words[keys[0]].split('=')[0]}={value_um:.10g}u"
    if new == words[keys[0]]:
        raise RuntimeError(f"{device} {new}: the value did not change")
    words[keys[0]] = new
    lines[hits[0]] = " ".join(words) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(lines))
    return out


class PatchError(RuntimeError):
    """A handed-over patch that cannot be applied to the copy: the case did not run."""


def apply_patch(text: str, root: Path) -> list[str]:
    """Apply a unified diff (git format, paths a/... b/...) to the files under root, as `patch
    --fuzz` would: each hunk's removed and added lines exactly, its context lines trimmed from the
    outside in until the hunk's text is found once (the committed figures around a damaged line move
    with every rebuild; the damaged line itself must be found exactly). Returns the files changed."""
    files, path, hunks = [], None, []

    def flush():
        if path is not None:
            _apply_hunks(root / path, hunks)
            files.append(path)

    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("--- "):
            flush()
            path, hunks = None, []
        elif line.startswith("+++ "):
            name = line[4:].split("\t")[0].strip()
            path = name[2:] if name.startswith("b/") else name
        elif line.startswith("@@") and path is not None:
            # @@ -start,count +start,count @@: read exactly that many old and new lines (a git
            # format-patch ends with a "-- " signature that is not part of the last hunk)
            m = re.match(r"@@ -\d+(?:,(\d+))? \+\d+(?:,(\d+))? @@", line)
            if not m:
                raise PatchError(f"unreadable hunk header {line!r}")
            n_old, n_new = (int(g) if g is not None else 1 for g in m.groups())
            hunk = []
            i += 1
            while n_old or n_new:
                if i >= len(lines):
                    raise PatchError("a hunk ends early")
                ln = lines[i] or " "
                tag = ln[:1]
                if tag not in " -+":
                    raise PatchError(f"unreadable hunk line {ln!r}")
                n_old -= tag in " -"
                n_new -= tag in " +"
                if n_old < 0 or n_new < 0:
                    raise PatchError("a hunk longer than its header says")
                hunk.append(ln)
                i += 1
            hunks.append(hunk)
            continue
        i += 1
    flush()
    if not files:
        raise PatchError("no file in the patch")
    return files


def _apply_hunks(path: Path, hunks: list[list[str]]) -> None:
    if not path.is_file():
        raise PatchError(f"{path}: not in the copy")
    text = path.read_text().split("\n")
    for hunk in hunks:
        body = [(ln[:1] or " ", ln[1:]) for ln in hunk]
        changed = [k for k, (tag, _) in enumerate(body) if tag != " "]
        if not changed:
            continue
        lead, tail = changed[0], len(body) - 1 - changed[-1]
        for trim in range(max(lead, tail) + 1):
            part = body[min(trim, lead):len(body) - min(trim, tail)]
            old = [t for tag, t in part if tag != "+"]
            new = [t for tag, t in part if tag != "-"]
            hits = [k for k in range(len(text) - len(old) + 1) if text[k:k + len(old)] == old]
            if len(hits) == 1:
                text[hits[0]:hits[0] + len(old)] = new
                break
            if len(hits) > 1:
                raise PatchError(f"{path}: a hunk matches {len(hits)} places")
        else:
            raise PatchError(f"{path}: a hunk's changed lines are not in the file: {[t for tag, t in body if tag == '-']}")
    path.write_text("\n".join(text))
