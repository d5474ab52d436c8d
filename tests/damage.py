"""Damaged copies written by the tests, to prove that each check catches a real fault.  The product
(cedar/, cells/, blocks/) has no damage code: a bug planted in its source is a patch in
tests/patches/ applied to a scratch copy (`patched_copy`); the damaged copies of its outputs
(a GDS, a netlist) are written here.

Layouts: each function reads a GDS, flattens the top cell, damages it and writes a new GDS; it
returns a short description and raises if the damage could not be applied (a damaged copy that
changes nothing would make the check meaningless).  Points come from the generator's sidecar
<gds stem>.marks.json: {"X_m1": [x, y], "X_cont": [x, y], ...} in um.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from cedar import tech
from cedar.flow import netlist
from cedar.flow.common import kit_layer


def marks_for(gds: Path) -> dict[str, list[float]]:
    p = Path(gds).with_suffix(".marks.json")
    if not p.exists():
        raise FileNotFoundError(f"no marks file {p} (written by the layout generator)")
    return json.loads(p.read_text())


def _open(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    top.flatten(-1, True)
    return ly, top


def _pt(ly: db.Layout, xy) -> db.Point:
    return db.DPoint(*xy).to_itype(ly.dbu)


def exactly_at(shape: db.Region, other: db.Region, d: int) -> bool:
    """Nothing of `other` closer than d (database units) to `shape`, and something at d (a separation
    check reports the distances below its value)."""
    return shape.separation_check(other, d).is_empty() and not shape.separation_check(other, d + 1).is_empty()


def m1_box(gds: Path, cell: str, out: Path, width: float, space: float) -> tuple[str, db.DBox]:
    """Add one free Metal1 rectangle `width` um wide whose least distance (Euclidean) to the cell's
    Metal1 is exactly `space` um, inside the cell's prBoundary.  Its length is the least on the
    manufacturing grid that meets the kit's minimum area (M1.d), and must stay under the parallel run
    after which a wider space applies (M1.e_cr), so that M1.a and M1.b alone judge width and space.

    Returns (description, the added box in um); raises if no place gives that exact distance."""
    ly, top = _open(gds, cell)
    li = ly.layer(*kit_layer("Metal1"))
    m1 = db.Region(top.begin_shapes_rec(li)).merged()
    prb = top.bbox_per_layer(ly.layer(*kit_layer("prBoundary.boundary")))
    grid = round(tech.GRID / ly.dbu)
    d, w = round(space / ly.dbu), round(width / ly.dbu)
    area = round(tech.rule("M1.d") / ly.dbu ** 2)
    h = -(-area // (w * grid)) * grid                    # the least length on the grid with h * w >= area
    if h * ly.dbu >= tech.rule("M1.e_cr"):
        raise RuntimeError(f"a Metal1 box {width} um wide needs {h * ly.dbu} um for M1.d: not under M1.e_cr")
    for poly in m1.each():
        b = poly.bbox()
        # the long side centred on the shape's, every coordinate on the manufacturing grid
        y0 = (b.center().y - h // 2) // grid * grid
        x0 = (b.center().x - h // 2) // grid * grid
        for c in (db.Box(b.right + d, y0, b.right + d + w, y0 + h),
                  db.Box(b.left - d - w, y0, b.left - d, y0 + h),
                  db.Box(x0, b.top + d, x0 + h, b.top + d + w),
                  db.Box(x0, b.bottom - d - w, x0 + h, b.bottom - d)):
            if not prb.empty() and not (prb.contains(c.p1) and prb.contains(c.p2)):
                continue
            if not exactly_at(db.Region(c), m1, d):
                continue
            top.shapes(li).insert(c)
            ly.write(str(out))
            return (f"Metal1 {c.to_dtype(ly.dbu)} ({width} um wide) placed {space} um from Metal1 "
                    f"{b.to_dtype(ly.dbu)}", c.to_dtype(ly.dbu))
    raise RuntimeError(f"no place for a Metal1 box {width} um wide exactly {space} um from the cell's Metal1")


def m1_limit_cases() -> dict[str, tuple[float, float, str]]:
    """The Metal1 damaged copies at the kit's limits, {name: (width, space, rule that must fail or
    '' for none)}: one manufacturing-grid step under M1.b (space) and under M1.a (width), each other
    figure at its limit; and both at their limits, which must pass."""
    a, b, g = tech.rule("M1.a"), tech.rule("M1.b"), tech.GRID
    return {"m1_space_past": (a, round(b - g, 6), "M1.b"),
            "m1_width_past": (round(a - g, 6), b, "M1.a"),
            "m1_at_limits": (a, b, "")}


def remove_cont(gds: Path, cell: str, out: Path, point) -> str:
    """Delete the Cont shape(s) containing `point` (um)."""
    ly, top = _open(gds, cell)
    li = ly.layer(*kit_layer("Cont"))
    p = _pt(ly, point)
    victims = [s for s in top.shapes(li).each() if s.polygon.inside(p)
               or s.polygon.bbox().contains(p)]
    if not victims:
        raise RuntimeError(f"no Cont at {point}")
    for s in victims:
        top.shapes(li).erase(s)
    ly.write(str(out))
    return f"removed {len(victims)} Cont at {point}"


def _cut_box(m1: db.Region, p: db.Point, gap_dbu: int) -> db.Box:
    """A gap across the width of the Metal1 run of `m1` at p (None if no Metal1 there)."""
    hit = [poly for poly in m1.each() if poly.inside(p)]
    if not hit:
        return None
    piece = db.Region(hit[0])
    big = hit[0].bbox().enlarged(10, 10)

    def run_along(horizontal: bool) -> db.Box:
        line = db.Box(big.left, p.y - 1, big.right, p.y + 1) if horizontal else \
            db.Box(p.x - 1, big.bottom, p.x + 1, big.top)
        for seg in (piece & db.Region(line)).merged().each():
            if seg.bbox().enlarged(1, 1).contains(p):
                return seg.bbox()
        return db.Box(p, p)

    hb, vb = run_along(True), run_along(False)
    g = gap_dbu // 2
    if hb.width() <= vb.height():   # locally a vertical run: cut horizontally across its width
        return db.Box(hb.left - 5, p.y - g, hb.right + 5, p.y + g)
    return db.Box(p.x - g, vb.bottom - 5, p.x + g, vb.top + 5)


def cut_m1(gds: Path, cell: str, out: Path, point, gap: float = 0.30) -> str:
    """Slice a `gap` um wide cut through the Metal1 run containing `point`, across its width."""
    ly, top = _open(gds, cell)
    li = ly.layer(*kit_layer("Metal1"))
    m1 = db.Region(top.shapes(li)).merged()
    cut = _cut_box(m1, _pt(ly, point), round(gap / ly.dbu))
    if cut is None:
        raise RuntimeError(f"no Metal1 at {point}")
    before = m1.count()
    new = m1 - db.Region(cut)
    top.shapes(li).clear()
    top.shapes(li).insert(new)
    ly.write(str(out))
    return f"cut Metal1 {cut.to_dtype(ly.dbu)} at {point}: {before} -> {new.count()} Metal1 polygons"


def _net_count(ly: db.Layout, top: db.Cell, m1: db.Region) -> int:
    """Number of connected conductor clusters (diffusion split by the gates, poly, contacts,
    Metal1 = `m1`, Via1..Metal3), i.e. electrical nodes without device extraction."""
    def reg(name):
        return db.Region(top.shapes(ly.layer(*kit_layer(name))))
    poly = reg("GatPoly")
    layers = [reg("Activ") - poly, poly, reg("Cont"), m1, reg("Via1"), reg("Metal2"), reg("Via2"),
              reg("Metal3")]
    chain = [(0, 2), (1, 2), (2, 3), (3, 4), (4, 5), (5, 6), (6, 7)]
    # union-find over merged polygons of all layers
    polys = [list(r.merged().each()) for r in layers]
    parent = {}

    def find(k):
        while parent.setdefault(k, k) != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k
    for li, ps in enumerate(polys):
        for i in range(len(ps)):
            find((li, i))
    for a, b in chain:
        for i, pa in enumerate(polys[a]):
            ra = db.Region(pa)
            for j, pb in enumerate(polys[b]):
                if pa.bbox().overlaps(pb.bbox()) and not (ra & db.Region(pb)).is_empty():
                    parent[find((a, i))] = find((b, j))
    return len({find(k) for k in parent if k[0] != 2 and k[0] != 4 and k[0] != 6})


def wire_cut_point(gds: Path, cell: str, gap: float = 0.30) -> tuple[float, float]:
    """A point where a `gap` cut across a Metal1 wire splits an electrical node in two (checked by
    counting conductor clusters before and after, so diffusion or Metal2 detours do not count).  Wires with the fewest connections first (a rail,
    reached from both ends, is the last choice)."""
    ly, top = _open(gds, cell)
    m1 = db.Region(top.shapes(ly.layer(*kit_layer("Metal1")))).merged()
    conns = db.Region(top.shapes(ly.layer(*kit_layer("Cont"))))
    conns += db.Region(top.shapes(ly.layer(*kit_layer("Via1"))))
    g = round(gap / ly.dbu)
    base = _net_count(ly, top, m1)
    wires = []
    for poly in m1.each():
        inside = [c.bbox() for c in (conns & db.Region(poly)).merged().each()]
        if len(inside) >= 2:
            wires.append((len(inside), poly, inside))
    for _, poly, inside in sorted(wires, key=lambda w: (w[0], w[1].bbox().left, w[1].bbox().bottom)):
        for i, a in enumerate(inside):
            for b in inside[i + 1:]:
                ca, cb = a.center(), b.center()
                for f in (0.5, 0.35, 0.65):
                    p = db.Point(round(ca.x + f * (cb.x - ca.x)), round(ca.y + f * (cb.y - ca.y)))
                    cut = _cut_box(db.Region(poly), p, g)
                    if cut is None or cut.overlaps(a) or cut.overlaps(b):
                        continue
                    if _net_count(ly, top, m1 - db.Region(cut)) > base:
                        return (round(p.x * ly.dbu, 4), round(p.y * ly.dbu, 4))
    raise RuntimeError("no Metal1 wire that a single cut splits between two connections")


def single_gate_contact(gds: Path, cell: str) -> tuple[float, float]:
    """Centre (um) of a Cont that is the only contact of its GatPoly polygon (a gate's only
    connection: removing it, or cutting the Metal1 next to it, leaves that gate floating)."""
    ly, top = _open(gds, cell)
    cont = db.Region(top.shapes(ly.layer(*kit_layer("Cont"))))
    poly = db.Region(top.shapes(ly.layer(*kit_layer("GatPoly")))).merged()
    for g in sorted(poly.each(), key=lambda q: (q.bbox().left, q.bbox().bottom)):
        on = cont & db.Region(g)
        if on.count() == 1:
            c = on.bbox().center()
            return (round(c.x * ly.dbu, 4), round(c.y * ly.dbu, 4))
    raise RuntimeError("no GatPoly polygon with exactly one Cont")


def node_points(gds: Path, cell: str) -> dict:
    """Where to damage a node: the generator's marks X_cont / X_m1 (TSPC first-stage node X) if
    present, else a gate's only contact found by geometry and the Metal1 right beside it."""
    try:
        marks = marks_for(gds)
    except FileNotFoundError:
        marks = {}
    if "X_cont" in marks and "X_m1" in marks:
        return {"cont": marks["X_cont"], "m1": marks["X_m1"], "source": "marks X_cont/X_m1"}
    c, w = single_gate_contact(gds, cell), wire_cut_point(gds, cell)
    return {"cont": c, "m1": w,
            "source": f"no X marks: gate's only contact at {c}, Metal1 wire cut at {w}"}


# ---------------------------------------------------------------- netlists
def device_cdl(cdl: Path, out: Path, param: str, step_nm: int = 0, device: str | None = None) -> str:
    """Copy of a schematic netlist with one transistor's W or L (`param` 'w' or 'l'; `device` its name,
    default the first M line) written in nm and moved by `step_nm` (0: the same value, respelled).
    Returns what was changed, e.g. 'MMN1 w 0.8u -> 801n'."""
    lines = cdl.read_text().splitlines()
    k = next((k for k, l in enumerate(lines) if l.startswith("M") and (device is None or l.split()[0] == device)), None)
    assert k is not None, f"{cdl}: no transistor {device or '(M line)'}"
    m = re.search(rf"(?<=\s){param}=([0-9.eE+-]+)([a-zA-Z]?)(?=\s|$)", lines[k])
    assert m, f"{cdl}: {lines[k]!r} has no {param}="
    nm = netlist.spice_value(m.group(1) + m.group(2)) / 1e-9
    assert abs(nm - round(nm)) < 1e-6, f"{cdl}: {param}={m.group(1)}{m.group(2)} is not a whole nm"
    lines[k] = lines[k][:m.start()] + f"{param}={round(nm) + step_nm}n" + lines[k][m.end():]
    out.write_text("\n".join(lines) + "\n")
    return f"{lines[k].split()[0]} {param} {m.group(1)}{m.group(2)} -> {round(nm) + step_nm}n"


# LVS damaged copies of the schematic at its tolerance: the kit deck compares MOS W and L exactly, so
# one database unit (tech.DBU, the least step a drawn W or L can take) either way is just past it; the
# same values respelled (in nm) are just inside
LVS_LIMIT_CASES = {"w_up": ("w", 1), "w_down": ("w", -1), "l_up": ("l", 1), "l_down": ("l", -1)}
DBU_NM = round(tech.DBU * 1000)


def swapped_ports_cdl(cdl: Path, cell: str, out: Path, i: int = 0, j: int = 1) -> Path:
    """Damaged copy of a schematic netlist: ports i and j of its `.subckt <cell>` line exchanged,
    every device line unchanged."""
    lines = cdl.read_text().splitlines()
    k = next(k for k, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", l, re.I))
    w = lines[k].split()
    assert len(w) > 2 + max(i, j) and "+" not in w, f"{cdl}: .subckt {cell} line too short or continued"
    w[2 + i], w[2 + j] = w[2 + j], w[2 + i]
    lines[k] = " ".join(w)
    out.write_text("\n".join(lines) + "\n")
    return out


def edited_subckt(netlist_path, cell, out_path, edit):
    """Copy of a netlist with edit(lines of cell's .subckt body) applied to that body."""
    lines = Path(netlist_path).read_text().splitlines()
    i0 = next(i for i, l in enumerate(lines) if l.lower().split()[:2] == [".subckt", cell.lower()])
    i1 = next(i for i in range(i0, len(lines)) if lines[i].lower().startswith(".ends"))
    body = edit(lines[i0 + 1:i1])
    Path(out_path).write_text("\n".join(lines[:i0 + 1] + body + lines[i1:]) + "\n")
    return Path(out_path)


def _join_continuations(lines):
    out = []
    for l in lines:
        if l.startswith("+") and out:
            out[-1] += " " + l[1:].strip()
        else:
            out.append(l.rstrip("\n"))
    return out


def cut_x(src, dst, cell, x="X", y="Y"):
    """Damaged copy of a cell netlist: the first-stage dynamic node X cut at the gate of MN2.  The gate
    of every transistor whose gate net is X and whose drain/source touches Y (in the schematic only
    MN2) is moved to a new node X_cut, left floating apart from a 1 Tohm leak to VSS (so that the DC
    operating point is defined); the rest of X stays as it was.  Returns the names of the instances
    whose gate was cut."""
    lines = _join_continuations(Path(src).read_text().splitlines())
    cut, inside, out = [], False, []
    for l in lines:
        toks = l.split()
        low = [t.lower() for t in toks]
        if low[:2] == [".subckt", cell.lower()]:
            inside = True
            out.append(l)
            continue
        if inside and low[:1] == [".ends"]:
            out.append(f"Rcut_leak X_cut {vss_of(lines, cell)} 1e12")
            inside = False
        if inside and toks and toks[0][0].upper() in "XM" and len(toks) >= 5:
            d, g, s = toks[1], toks[2], toks[3]
            if g.upper() == x.upper() and y.upper() in (d.upper(), s.upper()):
                toks[2] = "X_cut"
                cut.append(toks[0])
                l = " ".join(toks)
        out.append(l)
    if not cut:
        raise RuntimeError(f"no transistor with gate {x} and drain/source {y} in {src}")
    Path(dst).write_text("\n".join(out) + "\n")
    return cut


def vss_of(lines, cell):
    for l in lines:
        t = l.split()
        if [s.lower() for s in t[:2]] == [".subckt", cell.lower()]:
            return t[5] if len(t) > 5 else "VSS"
    return "VSS"


# ---------------------------------------------------------------- the product's source, patched
PATCHES = Path(__file__).resolve().parent / "patches"
REPO = Path(__file__).resolve().parents[1]
SOURCE = ("cedar", "cells", "tools")        # what the layout generators read
HEADER = "Deliberate test bug"


def patched_copy(patch: str, dest: Path) -> Path:
    """A scratch copy of the product's source (cedar/, cells/, tools/) in `dest` with
    tests/patches/<patch> applied by `git apply` (no fuzz: a patch that no longer fits the source
    fails).  Raises if the patch does not open with its header, does not apply, or changes nothing."""
    p = PATCHES / patch
    text = p.read_text()
    if not text.startswith(HEADER):
        raise ValueError(f"{p}: its first line must say '{HEADER}'")
    dest.mkdir(parents=True, exist_ok=False)
    for d in SOURCE:
        shutil.copytree(REPO / d, dest / d, ignore=shutil.ignore_patterns("__pycache__"))
    # the copy is no repository of its own: keep git from finding one above it
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(dest.parent)}
    r = subprocess.run(["git", "apply", "--numstat", "--apply", str(p)], cwd=dest, env=env,
                       capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"{patch} does not apply to this source: {r.stderr.strip()}")
    files = [line.split("\t")[2] for line in r.stdout.splitlines() if line.count("\t") == 2]
    if not files or all((dest / f).read_bytes() == (REPO / f).read_bytes() for f in files):
        raise RuntimeError(f"{patch} changed nothing")
    return dest


def generate_layout(src: Path, cell: str, out: Path) -> Path:
    """Run cells/<cell>/layout.py of the source tree `src` (a patched copy) to write `out`."""
    r = subprocess.run([sys.executable, str(src / "cells" / cell / "layout.py"), str(out)],
                       cwd=src, capture_output=True, text=True)
    if r.returncode or not out.is_file():
        raise RuntimeError(f"{cell}'s generator in {src} failed: {r.stderr.strip()[-2000:]}")
    return out
