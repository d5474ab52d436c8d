"""KLayout XOR of our cells against every cell of the kit's sg13g2_stdcell GDS.

    python -m cedar.flow.xor [cell ...]     (GDS from build/<cell>/<cell>.gds)

A cell of ours "equals" a kit cell when, after moving both prBoundary lower-left corners to the
origin, the XOR of Activ, GatPoly and Metal1 (flattened, merged) is empty on all three layers.
Cells whose prBoundary sizes differ cannot be equal and are pruned (counted in the report).
Exit status 1 if any cell of ours equals a kit cell.  Layer numbers come from cedar.tech.
"""
from __future__ import annotations

import sys
import time
from pathlib import Path

import klayout.db as kdb

from cedar import tech

REPO = Path(__file__).resolve().parents[2]
XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


def _cell_regions(ly: kdb.Layout, cell: kdb.Cell) -> tuple[kdb.Box, dict[str, kdb.Region]] | None:
    bl, bd = tech.layer("prBoundary.boundary")
    bidx = ly.find_layer(bl, bd)
    bnd = kdb.Region(cell.begin_shapes_rec(bidx)) if bidx is not None else kdb.Region()
    if bnd.is_empty():
        return None
    box = bnd.bbox()
    move = kdb.ICplxTrans(kdb.Vector(-box.left, -box.bottom))
    regs = {}
    for name in XOR_LAYERS:
        idx = ly.find_layer(*tech.layer(name))
        r = kdb.Region(cell.begin_shapes_rec(idx)) if idx is not None else kdb.Region()
        regs[name] = r.merged().transformed(move)
    return box.moved(-box.left, -box.bottom), regs


def load(gds: Path, cells: list[str] | None = None) -> dict[str, tuple[kdb.Box, dict[str, kdb.Region]]]:
    """name -> (boundary at origin, {layer: region at origin}) for the named cells (default: all with a boundary)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    out = {}
    for c in ly.each_cell():
        if cells is not None and c.name not in cells:
            continue
        got = _cell_regions(ly, c)
        if got is not None:
            out[c.name] = got
    if cells is not None:
        missing = set(cells) - set(out)
        if missing:
            raise RuntimeError(f"{gds}: cells {sorted(missing)} missing or without prBoundary")
    return out


def compare(ours: dict, kit: dict) -> dict:
    """{ 'equal': [(our, kit)], 'compared': n, 'pruned': n, 'min_diff': {our: (kit, area um2)} }"""
    res = {"equal": [], "compared": 0, "pruned": 0, "min_diff": {}}
    for name, (box, regs) in ours.items():
        best = None
        for kname, (kbox, kregs) in kit.items():
            if (kbox.width(), kbox.height()) != (box.width(), box.height()):
                res["pruned"] += 1
                continue
            res["compared"] += 1
            diff = sum((regs[l] ^ kregs[l]).area() for l in XOR_LAYERS)
            if diff == 0:
                res["equal"].append((name, kname))
            if best is None or diff < best[1]:
                best = (kname, diff)
        if best is not None:
            res["min_diff"][name] = (best[0], best[1] * 1e-6)
    return res


def ours_from_build(cells: list[str]) -> dict:
    out = {}
    for c in cells:
        gds = REPO / "build" / c / f"{c}.gds"
        if not gds.exists():
            raise RuntimeError(f"{gds} missing: run `make cells`")
        out.update(load(gds, [c]))
    return out


def report(res: dict, n_ours: int, n_kit: int) -> str:
    lines = [f"XOR {'/'.join(XOR_LAYERS)}: {n_ours} cell(s) of ours x {n_kit} kit cells; "
             f"{res['compared']} same-size pair(s) XORed, {res['pruned']} pruned by boundary size"]
    for name, (k, a) in sorted(res["min_diff"].items()):
        lines.append(f"  {name}: closest same-size kit cell {k}, XOR area {a:.4f} um2")
    for o, k in res["equal"]:
        lines.append(f"  EQUAL: {o} == kit {k}")
    lines.append("XOR: FAIL (a cell equals a kit cell)" if res["equal"] else "XOR: PASS (no cell equals a kit cell)")
    return "\n".join(lines)


def main(argv=None) -> int:
    from cedar.views.lef import all_cells
    argv = list(sys.argv[1:] if argv is None else argv)
    t0 = time.monotonic()
    cells = argv or all_cells()
    ours = ours_from_build(cells)
    kit = load(tech.STDCELL_GDS)
    res = compare(ours, kit)
    text = report(res, len(ours), len(kit)) + f"\n({time.monotonic() - t0:.1f} s)"
    out = REPO / "build" / "xor"
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(text + "\n")
    print(text)
    return 1 if res["equal"] else 0


if __name__ == "__main__":
    sys.exit(main())
