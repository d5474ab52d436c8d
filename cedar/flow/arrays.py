"""Abutment test layouts for DRC, built with klayout.db.

<cell>_array.gds   : N copies of the cell side by side (R0), all at y=0
<cell>_mirror.gds  : copies alternating R0 / MY (mirrored about the y axis), as a placer may flip cells
<cell>_kit.gds     : sg13g2_inv_1 | cell | sg13g2_fill_2 | cell | sg13g2_inv_1, so each edge of the
                     cell meets both kit cells (kit cells read from the kit GDS at run time)

Cells abut on their prBoundary (189/4) boxes.  combined() stacks the cell and the three layouts in
one layout, SIGNOFF_GAP_UM apart, so that one kit DRC run checks them all (cedar.flow.drc).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .common import KIT_GDS, kit_layer

PR_BOUNDARY = kit_layer("prBoundary.boundary")  # (189, 4)
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_fill_2")
# vertical gap between the layouts of combined(): far beyond every spacing and latch-up distance of
# the deck, so no layout's shape or tie can hide (or cause) another's violation
SIGNOFF_GAP_UM = 100.0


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


VARIANTS = ("array", "mirror", "kit")


def _variants(n):
    return {
        "array": lambda c, k: [(c, False)] * n,
        "mirror": lambda c, k: [(c, i % 2 == 1) for i in range(n)],
        "kit": lambda c, k: [(k["sg13g2_inv_1"], False), (c, False), (k["sg13g2_fill_2"], False),
                             (c, False), (k["sg13g2_inv_1"], False)],
    }


def build(gds: Path, cell: str, out_dir: Path, n: int = 4) -> dict[str, Path]:
    """Write the abutment layouts; return {variant: path}. Top cell of each is <cell>_<variant>."""
    out_dir.mkdir(parents=True, exist_ok=True)
    outs = {}
    for name, plan in _variants(n).items():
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


def combined(gds: Path, cell: str, out: Path, n: int = 4,
             extra: dict[str, Path] | None = None) -> tuple[str, dict[str, db.DBox], dict[str, set]]:
    """One layout (top cell <cell>_signoff) holding the cell and its three abutment layouts stacked,
    SIGNOFF_GAP_UM apart; returns (top cell name, {layout: its region in um}, {layout: the cells in
    its hierarchy as (name, orientation) pairs, orientation as KLayout writes it: 'r0', 'm90'...}),
    keyed <cell>, <cell>_array, <cell>_mirror, <cell>_kit, and <cell>_<name> for each `extra` layout
    {name: GDS whose top cell is <cell>} (a damaged copy checked in the same run)."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = _load(ly, gds, cell)
    kit = {k: _load(ly, KIT_GDS, k) for k in KIT_NEIGHBOURS}
    top = ly.create_cell(f"{cell}_signoff")
    parts = {cell: c}
    for name, plan in _variants(n).items():
        sub = ly.create_cell(f"{cell}_{name}")
        _row(ly, sub, plan(c, kit))
        parts[f"{cell}_{name}"] = sub
    for name, path in (extra or {}).items():
        sub = ly.create_cell(f"{cell}_{name}")
        copy_cell_into(sub, path, cell)
        parts[f"{cell}_{name}"] = sub
    hier = {}
    for k, sub in parts.items():
        held = {(sub.name, "r0")}
        it = sub.begin_instances_rec()
        while not it.at_end():
            t = it.trans() * it.current_inst_element().specific_trans()
            held.add((it.inst_cell().name, t.to_s().split()[0]))
            it.next()
        hier[k] = held
    regions, y = {}, 0
    gap = int(round(SIGNOFF_GAP_UM / ly.dbu))
    for name, sub in parts.items():
        b = sub.bbox()
        t = db.Trans(db.Trans.R0, -b.left, y - b.bottom)
        top.insert(db.CellInstArray(sub.cell_index(), t))
        regions[name] = b.transformed(t).to_dtype(ly.dbu)
        y += b.height() + gap
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return top.name, regions, hier


if __name__ == "__main__":
    import sys
    for k, v in build(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])).items():
        print(k, v)
