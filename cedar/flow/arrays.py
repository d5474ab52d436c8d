"""Abutment test layouts for DRC, built with klayout.db.

<cell>_array.gds   : N copies of the cell side by side (R0), all at y=0
<cell>_mirror.gds  : copies alternating R0 / MY (mirrored about the y axis), as a placer may flip cells
<cell>_kit.gds     : sg13g2_inv_1 | cell | sg13g2_fill_2 | cell | sg13g2_inv_1, so each edge of the
                     cell meets both kit cells (kit cells read from the kit GDS at run time)

Cells abut on their prBoundary (189/4) boxes.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .common import KIT_GDS, kit_layer

PR_BOUNDARY = kit_layer("prBoundary.boundary")  # (189, 4)
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_fill_2")


def pr_box(ly: db.Layout, cell: db.Cell) -> db.Box:
    li = ly.find_layer(*PR_BOUNDARY)
    box = cell.dbbox_per_layer(li) if li is not None else db.DBox()
    if box.empty():
        raise ValueError(f"{cell.name}: no prBoundary {PR_BOUNDARY}")
    return cell.bbox_per_layer(li)


def copy_cell_into(into: db.Cell, gds: Path, name: str) -> None:
    """Copy cell `name` of `gds` (with its subcells, which get unique names) into the cell `into`."""
    src = db.Layout()
    src.read(str(gds))
    c = src.cell(name)
    if c is None:
        raise ValueError(f"{gds}: no cell {name}")
    if abs(src.dbu - into.layout().dbu) > 1e-12:
        raise ValueError(f"{gds}: dbu {src.dbu} != {into.layout().dbu}")
    into.copy_tree(c)


def _load(into: db.Layout, gds: Path, name: str) -> db.Cell:
    new = into.create_cell(name)
    copy_cell_into(new, gds, name)
    return new


def _row(ly: db.Layout, top: db.Cell, items: list[tuple[db.Cell, bool]]):
    """Place cells left to right, prBoundary edges abutting, prBoundary bottom at y=0."""
    x = 0
    for cell, mirror in items:
        b = pr_box(ly, cell)
        if mirror:  # MY: x -> -x, so the mirrored prBoundary spans -b.right..-b.left
            t = db.Trans(db.Trans.M90, x + b.right, -b.bottom)
        else:
            t = db.Trans(db.Trans.R0, x - b.left, -b.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), t))
        x += b.width()


def build(gds: Path, cell: str, out_dir: Path, n: int = 4) -> dict[str, Path]:
    """Write the abutment layouts; return {variant: path}. Top cell of each is <cell>_<variant>."""
    out_dir.mkdir(parents=True, exist_ok=True)
    outs = {}
    variants = {
        "array": lambda c, k: [(c, False)] * n,
        "mirror": lambda c, k: [(c, i % 2 == 1) for i in range(n)],
        "kit": lambda c, k: [(k["sg13g2_inv_1"], False), (c, False), (k["sg13g2_fill_2"], False),
                             (c, False), (k["sg13g2_inv_1"], False)],
    }
    for name, plan in variants.items():
        ly = db.Layout()
        ly.dbu = 0.001
        c = _load(ly, gds, cell)
        kit = {}
        if name == "kit":
            kit = {k: (c if k == cell else _load(ly, KIT_GDS, k)) for k in KIT_NEIGHBOURS}
        top = ly.create_cell(f"{cell}_{name}")
        _row(ly, top, plan(c, kit))
        out = out_dir / f"{cell}_{name}.gds"
        ly.write(str(out))
        outs[name] = out
    return outs


if __name__ == "__main__":
    import sys
    for k, v in build(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])).items():
        print(k, v)
