"""Damaged copies of a cell layout, to prove that DRC and LVS catch real faults.

Each function reads a GDS, flattens the top cell, damages it and writes a new GDS; it returns a
short description and raises if the damage could not be applied (a mutant that changes nothing
would make the check meaningless).  Points come from the generator's sidecar
<gds stem>.marks.json: {"X_m1": [x, y], "X_cont": [x, y], ...} in um.
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db

from cedar import tech

from .common import kit_layer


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
