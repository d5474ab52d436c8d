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


def m1_spacing(gds: Path, cell: str, out: Path, space: float = 0.10) -> tuple[str, db.DBox]:
    """Add an isolated Metal1 rectangle `space` um from an existing Metal1 shape (no contact).

    Returns (description, the added box in um)."""
    ly, top = _open(gds, cell)
    li = ly.layer(*kit_layer("Metal1"))
    m1 = db.Region(top.begin_shapes_rec(li)).merged()
    prb = top.bbox_per_layer(ly.layer(*kit_layer("prBoundary.boundary")))
    d = round(space / ly.dbu)
    w, h = round(0.20 / ly.dbu), round(0.50 / ly.dbu)   # >= M1.a width 0.16, area 0.10 >= M1.d
    margin = d - round(0.01 / ly.dbu)                    # nothing else within space - 10 nm
    for poly in m1.each():
        b = poly.bbox()
        cy, cx = b.center().y, b.center().x
        cands = [db.Box(b.right + d, cy - h // 2, b.right + d + w, cy + h // 2),
                 db.Box(b.left - d - w, cy - h // 2, b.left - d, cy + h // 2),
                 db.Box(cx - h // 2, b.top + d, cx + h // 2, b.top + d + w),
                 db.Box(cx - h // 2, b.bottom - d - w, cx + h // 2, b.bottom - d)]
        for c in cands:
            if not prb.empty() and not (prb.contains(c.p1) and prb.contains(c.p2)):
                continue
            if not (db.Region(c).sized(margin) & m1).is_empty():
                continue
            if (db.Region(c).sized(d + 1) & db.Region(poly)).is_empty():
                continue
            top.shapes(li).insert(c)
            ly.write(str(out))
            return (f"Metal1 {c.to_dtype(ly.dbu)} placed {space} um from Metal1 {b.to_dtype(ly.dbu)}",
                    c.to_dtype(ly.dbu))
    raise RuntimeError("no free place for the Metal1 spacing mutant")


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


def cut_m1(gds: Path, cell: str, out: Path, point, gap: float = 0.30) -> str:
    """Slice a `gap` um wide cut through the Metal1 run containing `point`, across its width."""
    ly, top = _open(gds, cell)
    li = ly.layer(*kit_layer("Metal1"))
    m1 = db.Region(top.shapes(li)).merged()
    p = _pt(ly, point)
    hit = [poly for poly in m1.each() if poly.inside(p)]
    if not hit:
        raise RuntimeError(f"no Metal1 at {point}")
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
    g = round(gap / ly.dbu) // 2
    if hb.width() <= vb.height():   # locally a vertical run: cut horizontally across its width
        cut = db.Box(hb.left - 5, p.y - g, hb.right + 5, p.y + g)
    else:
        cut = db.Box(p.x - g, vb.bottom - 5, p.x + g, vb.top + 5)
    before = len(list(m1.each()))
    new = m1 - db.Region(cut)
    top.shapes(li).clear()
    top.shapes(li).insert(new)
    ly.write(str(out))
    return f"cut Metal1 {cut.to_dtype(ly.dbu)} at {point}: {before} -> {new.count()} Metal1 polygons"
