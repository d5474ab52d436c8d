"""Placement-safety check: every pair of library cells (and each with the kit's sg13g2_inv_1 and
sg13g2_dfrbp_1) placed as a placer may place them, checked for DRC and for nets joined between cells.

Placements (all cells abut on their prBoundary, 189/4):

* side by side in one row: left | right, both in an R0 row (each cell R0 or MY) or both in an MX row
  (each cell MX or R180) -- OpenROAD rows alternate R0 / MX, and cells in a row keep its rail order;
* adjacent rows sharing VDD: lower cell in an R0 row (R0 / MY) at y = 0, upper cell in the MX row
  above (MX / R180) at y = ROW_H; sharing VSS: lower cell in an MX row, upper cell in the R0 row above;
  the upper cell shifted by k sites (k in OFFSETS, k = 0: same x as the lower cell).

For ordered pairs (a, b) of library cells and (lib, kit) / (kit, lib) pairs.  All placements go into ONE
layout, each in its own slot GAP um from the next, each library / kit cell once as a cell of that
layout and placed as an instance of it.  Then

1. the kit DRC (`cedar.flow.drc.run`: run_drc.py --no_density --run_mode=deep, with --mp from the
   command line) on that layout must be clean; a marker is mapped back to the placement whose slot
   holds it;
2. a hierarchical klayout.db LayoutToNetlist extraction of it (conductors: see METALS) must show no top-level
   net joining two subcircuit pins, except VDD with VDD and VSS with VSS: any other such net joins a
   net of one placed cell to a net of another (or VDD to VSS).  Every placement must also share
   the rails it was built to share (a self-check that the cells abut as meant).

`python -m cedar.flow.placement [cells...]` (default: the Makefile's LIB_CELLS, or $LIB_CELLS) reads
build/<cell>/<cell>.gds, writes build/placement/ and exits non-zero on any finding.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from .. import tech
from . import drc
from .arrays import copy_cell_into
from .common import BUILD, KIT_GDS, REPO, kit_layer

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_dfrbp_1")
ORIENT = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180}
ROW_R0, ROW_MX = ("R0", "MY"), ("MX", "R180")     # cell orientations allowed in an R0 / MX row
OFFSETS = (0, 1, 2, 3)                          # sites the upper cell is shifted by (0 = same x)
GAP = 20.0                                       # um between placement slots
SUPPLIES = ("VDD", "VSS")

# Conductors of the extraction, bottom up.  Front end included: GatPoly, Cont and source/drain
# diffusion = Activ minus GatPoly (the channel under a gate does not conduct, so a transistor does
# not short its source to its drain); a neighbour's Metal1 or diffusion touching a cell's
# diffusion or poly is then seen too.  NWell / substrate are not conductors here (all of NWell is
# VDD in every cell, all of the substrate VSS, and abutting wells are intended).
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


def lib_cells() -> list[str]:
    """The Makefile's LIB_CELLS (or $LIB_CELLS), read as tests/conftest.py reads CELLS."""
    if os.environ.get("LIB_CELLS"):
        return os.environ["LIB_CELLS"].split()
    m = re.search(r"^LIB_CELLS\s*\??=\s*(.*)$", (REPO / "Makefile").read_text(), re.M)
    if not m:
        raise RuntimeError("no LIB_CELLS line in the Makefile")
    return m.group(1).split()


@dataclass
class Placement:
    kind: str                 # 'row' (side by side), 'vdd' / 'vss' (adjacent rows sharing that rail)
    a: str                    # left / lower cell
    oa: str
    b: str                    # right / upper cell
    ob: str
    offset: int = 0           # sites the upper cell is shifted right of the lower one
    slot: db.DBox = field(default_factory=db.DBox)

    def __str__(self):
        if self.kind == "row":
            return f"row: {self.a} {self.oa} | {self.b} {self.ob}"
        return (f"rows sharing {self.kind.upper()}: lower {self.a} {self.oa}, "
                f"upper {self.b} {self.ob} shifted {self.offset:+d} sites")


@dataclass
class Result:
    placements: list
    drc: dict                 # {rule: count}
    drc_where: list           # [(rule, placement index or None, where, (x, y) um)]
    joins: list               # [(placement index, [(cell, orient, net in that cell), ...])]
    shared: list              # [(placement index, 'VDD' | 'VSS', pins)]: rails shared as intended
    unshared: list            # [(placement index, 'VDD' | 'VSS')]: a rail the placement should share, not shared
    times: dict
    gds: Path

    @property
    def ok(self) -> bool:
        return not self.drc and not self.joins and not self.unshared


def all_pairs(cells: list[str], kit: tuple[str, ...] = KIT_CELLS) -> list[tuple[str, str]]:
    """Ordered pairs: every library cell with every library cell (itself too), and each with each
    kit cell on either side.  (a, b): a left of / below b."""
    pairs = [(a, b) for a in cells for b in cells]
    return pairs + [(a, k) for a in cells for k in kit] + [(k, a) for a in cells for k in kit]


def plan(pairs: list[tuple[str, str]], offsets=OFFSETS) -> list[Placement]:
    out = []
    for a, b in pairs:
        for row in (ROW_R0, ROW_MX):
            out += [Placement("row", a, oa, b, ob) for oa in row for ob in row]
        for kind, lo, up in (("vdd", ROW_R0, ROW_MX), ("vss", ROW_MX, ROW_R0)):
            out += [Placement(kind, a, oa, b, ob, k) for oa in lo for ob in up for k in offsets]
    return out


def _trans(box: db.Box, orient: str, x: int, y: int) -> db.Trans:
    """Transformation putting the cell in `orient` with its prBoundary's lower left at (x, y)."""
    rot = db.Trans(ORIENT[orient], 0, 0)
    tb = box.transformed(rot)
    return db.Trans(ORIENT[orient], x - tb.left, y - tb.bottom)


def _inst_key(name: str, t, unit: float):
    """An instance by cell name and transformation (db.Trans in dbu, unit 1; DCplxTrans in um, unit dbu)."""
    code = t.rot() if callable(t.rot) else t.rot          # rotation/mirror code 0..7 (r0 .. m135)
    return (name, code, round(t.disp.x / unit), round(t.disp.y / unit))


def build_layout(sources: dict[str, tuple[Path, str]], placements: list[Placement], out: Path,
                 top_name: str = "placement_check", row_w: float = 1500.0):
    """Write one GDS holding every placement in its own slot. sources: {cell: (gds, cell name)}.
    Returns {_inst_key of an instance: (placement index, cell, orient)}."""
    ly = db.Layout()
    ly.dbu = 0.001
    boxes = {}
    pr = kit_layer("prBoundary.boundary")
    # the placed cells get their source names first, so that a subcell of another cell
    # that has the same name (cedar_tspc_div16 holds a cedar_tspc_div2) is the one renamed
    cells = {name: ly.create_cell(name) for name in sources}
    for name, (gds, cname) in sources.items():
        c = cells[name]
        copy_cell_into(c, gds, cname)
        li = ly.find_layer(*pr)
        b = c.bbox_per_layer(li) if li is not None else db.Box()
        if b.empty():
            raise ValueError(f"{name}: no prBoundary {pr}")
        boxes[name] = b
    top = ly.create_cell(top_name)
    gap, row_h, site = (round(v / ly.dbu) for v in (GAP, tech.ROW_H, tech.SITE_W))
    inst_map = {}
    x = y = 0
    shelf_h = 0
    for i, p in enumerate(placements):
        ba, bb = boxes[p.a], boxes[p.b]
        if p.kind == "row":
            pos = [(p.a, p.oa, 0, 0), (p.b, p.ob, ba.width(), 0)]
        else:
            pos = [(p.a, p.oa, 0, 0), (p.b, p.ob, p.offset * site, row_h)]
        lx = min(px for _, _, px, _ in pos)
        w = max(px + boxes[n].width() for n, _, px, _ in pos) - lx
        h = max(py + boxes[n].height() for n, _, _, py in pos)
        if x > 0 and x + w > row_w / ly.dbu:
            x, y, shelf_h = 0, y + shelf_h + gap, 0
        for n, o, px, py in pos:
            t = _trans(boxes[n], o, x - lx + px, y + py)
            top.insert(db.CellInstArray(cells[n].cell_index(), t))
            key = _inst_key(cells[n].name, t, 1)
            if key in inst_map:
                raise RuntimeError(f"two instances of {n} with the same transformation {t}")
            inst_map[key] = (i, n, o)
        p.slot = db.Box(x - gap // 2, y - gap // 2, x + w + gap // 2, y + h + gap // 2).to_dtype(ly.dbu)
        x += w + gap
        shelf_h = max(shelf_h, h)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return inst_map


def connectivity(gds: Path, top_name: str, inst_map: dict, placements: list[Placement],
                 threads: int = 4) -> list:
    """Hierarchical extraction of the merged layout.  Returns (joins, shared): top-level nets joining
    subcircuit pins other than VDD-VDD / VSS-VSS as [(placement index, [(cell, orient, net)])], and
    the VDD-VDD / VSS-VSS ones (the intended shared rails) as [(placement index, name, pin count)]."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    l2n.threads = threads

    def lay(name, text=False):
        li = ly.find_layer(*kit_layer(name))
        if li is None:
            li = ly.layer(*kit_layer(name))          # an empty layer: nothing drawn on it
        return l2n.make_text_layer(li, name) if text else l2n.make_polygon_layer(li, name)

    activ, poly, cont = lay("Activ"), lay("GatPoly"), lay("Cont")
    sd = activ - poly
    l2n.register(sd, "sd")
    for c in (sd, poly, cont):
        l2n.connect(c)
    l2n.connect(cont, sd)
    l2n.connect(cont, poly)
    metals = [lay(m) for m in METALS]
    vias = [lay(v) for v in VIAS]
    for m in metals:
        l2n.connect(m)
    for v in vias:
        l2n.connect(v)
    l2n.connect(cont, metals[0])
    for k, v in enumerate(vias):
        l2n.connect(metals[k], v)
        l2n.connect(v, metals[k + 1])
    for m, name in zip(metals, METALS):
        for suffix in (".text", ".pin"):
            try:
                kit_layer(name + suffix)
            except KeyError:
                continue
            l2n.connect(m, lay(name + suffix, text=True))
    l2n.extract_netlist()
    nl = l2n.netlist()
    circ = nl.circuit_by_name(top_name)
    dbu = ly.dbu
    joins, shared = [], []
    for net in circ.each_net():
        pins = []
        for scp in net.each_subcircuit_pin():
            sc = scp.subcircuit()
            child = sc.circuit_ref()
            t = sc.trans
            key = _inst_key(child.name, t, dbu)
            if key not in inst_map:
                raise RuntimeError(f"subcircuit {child.name} at {t} is not one of the placed cells")
            cnet = child.net_for_pin(scp.pin_id())
            nm = (cnet.name or cnet.expanded_name()) if cnet is not None else f"pin{scp.pin_id()}"
            pins.append((inst_map[key], nm))
        if len(pins) < 2:
            continue
        names = {n for _, n in pins}
        if names in ({"VDD"}, {"VSS"}):
            shared.append((pins[0][0][0], names.pop(), len(pins)))
            continue
        joins.append((pins[0][0][0], [(c, o, n) for (_, c, o), n in pins]))
    return joins, shared


def drc_findings(run_dir: Path, top_name: str, placements: list[Placement]) -> list:
    """[(rule, placement index or None, where, (x, y))] for every DRC marker of the run, mapped to
    the placement whose slot holds the marker's centre."""
    out = []
    for f in sorted(Path(run_dir).glob("*.lyrdb")):
        db_ = rdb.ReportDatabase("")
        db_.load(str(f))
        for item in db_.each_item():
            rule = db_.category_by_id(item.category_id()).name()
            cname = db_.cell_by_id(item.cell_id()).name()
            for v in item.each_value():
                bx = None
                for attr in ("box", "polygon", "edge", "edge_pair"):
                    if getattr(v, "is_" + attr)():
                        bx = getattr(v, attr)().bbox()
                        break
                if bx is None:
                    continue
                c = bx.center()
                xy = (round(c.x, 3), round(c.y, 3))
                if cname != top_name:           # inside one cell: not caused by a placement
                    out.append((rule, None, f"inside cell {cname}", xy))
                    continue
                pi = next((i for i, p in enumerate(placements) if p.slot.contains(c)), None)
                out.append((rule, pi, str(placements[pi]) if pi is not None else "outside every slot", xy))
    return out


def check(sources: dict[str, tuple[Path, str]], out_dir: Path,
          pairs: list[tuple[str, str]] | None = None, kit: tuple[str, ...] = KIT_CELLS,
          offsets=OFFSETS, run_drc: bool = True, threads: int = 4, mp: int | None = None,
          log=print) -> Result:
    """sources: {cell: (gds, cell name in that gds)} of the library cells; the kit cells `kit` are
    added from the kit GDS.  pairs: ordered (a, b) pairs to place (default: all_pairs of sources
    with kit).  Writes out_dir/placement_check.gds and out_dir/drc/."""
    t0 = time.monotonic()
    times = {}
    srcs = dict(sources)
    if not KIT_GDS.exists():
        raise FileNotFoundError(KIT_GDS)
    for k in kit:
        srcs[k] = (KIT_GDS, k)
    for name, (g, _) in srcs.items():
        if not Path(g).exists():
            raise FileNotFoundError(f"{name}: {g}")
    pairs = pairs if pairs is not None else all_pairs(list(sources), kit)
    unknown = {c for p in pairs for c in p} - set(srcs)
    if unknown:
        raise ValueError(f"pairs name cells without a source: {sorted(unknown)}")
    placements = plan(pairs, offsets)
    top = "placement_check"
    out_dir = Path(out_dir)
    gds = out_dir / f"{top}.gds"
    inst_map = build_layout(srcs, placements, gds, top)
    times["layout"] = time.monotonic() - t0
    log(f"placement: {len(placements)} placements ({len(pairs)} cell pairs) in {gds} "
        f"({times['layout']:.1f} s)")
    t1 = time.monotonic()
    joins, shared = connectivity(gds, top, inst_map, placements, threads)
    # self-check of the placements: a side-by-side pair shares both rails, a pair of rows the one
    # rail named by its kind (the two cells' rails are one top-level net)
    have = {(pi, n) for pi, n, k in shared if k >= 2}
    unshared = [(i, n) for i, p in enumerate(placements)
                for n in (SUPPLIES if p.kind == "row" else (p.kind.upper(),)) if (i, n) not in have]
    times["connectivity"] = time.monotonic() - t1
    log(f"placement: connectivity: {len(joins)} joined nets, {len(unshared)} rails not shared "
        f"({times['connectivity']:.1f} s)")
    viol, where = {}, []
    if run_drc:
        t2 = time.monotonic()
        # --mp: the deck's tables and its maximal rule set (latch-up rules LU.*: most of the
        # time) run as parallel processes instead of one after the other
        _, viol = drc.run(gds, top, out_dir / "drc", extra=(f"--mp={mp}",) if mp else ())
        where = drc_findings(out_dir / "drc", top, placements)
        times["drc"] = time.monotonic() - t2
        log("placement: drc: " + ("clean" if not viol else ", ".join(f"{r}={n}" for r, n in sorted(viol.items())))
            + f" ({times['drc']:.1f} s)")
    times["total"] = time.monotonic() - t0
    return Result(placements, viol, where, joins, shared, unshared, times, gds)


def report(res: Result, limit: int = 40) -> list[str]:
    lines = []
    for pi, pins in res.joins[:limit]:
        lines.append(f"JOIN {res.placements[pi]}: " + " + ".join(f"{c} {o} net {n}" for c, o, n in pins))
    if len(res.joins) > limit:
        lines.append(f"... {len(res.joins) - limit} more joined nets")
    for rule, _, where, xy in res.drc_where[:limit]:
        lines.append(f"DRC {rule} at {xy}: {where}")
    if len(res.drc_where) > limit:
        lines.append(f"... {len(res.drc_where) - limit} more DRC markers")
    for pi, n in res.unshared[:limit]:
        lines.append(f"RAIL {n} not shared (placement not abutting as meant): {res.placements[pi]}")
    if res.drc and not res.drc_where:
        lines.append("DRC: " + ", ".join(f"{r}={n}" for r, n in sorted(res.drc.items())))
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cedar.flow.placement", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="library cells (default: the Makefile's LIB_CELLS)")
    ap.add_argument("--out", type=Path, default=BUILD / "placement")
    ap.add_argument("--threads", type=int, default=4, help="extraction threads")
    ap.add_argument("--mp", type=int, default=min(8, os.cpu_count() or 1),
                    help="run_drc.py --mp processes (0: one process, deep mode only)")
    ap.add_argument("--no-drc", action="store_true", help="connectivity only (seconds)")
    args = ap.parse_args(argv)
    cells = args.cells or lib_cells()
    t0 = time.monotonic()
    missing = [c for c in cells if not (BUILD / c / f"{c}.gds").exists()]
    if missing:
        print(f"placement: FAIL: missing GDS for {missing} (make cells)", flush=True)
        return 1
    sources = {c: (BUILD / c / f"{c}.gds", c) for c in cells}
    print(f"placement: cells {' '.join(cells)} + kit {' '.join(KIT_CELLS)}", flush=True)
    res = check(sources, args.out, threads=args.threads, mp=args.mp or None,
                run_drc=not args.no_drc, log=lambda s: print(s, flush=True))
    lines = report(res, limit=10**6)
    (args.out / "placement.log").write_text("\n".join(lines) + "\n")
    for line in lines[:60]:
        print("  " + line, flush=True)
    dt = time.monotonic() - t0
    print(f"placement: {'PASS' if res.ok else 'FAIL'} ({len(res.placements)} placements, "
          f"{len(res.joins)} joined nets, {sum(res.drc.values())} DRC markers; {dt:.1f} s)"
          f" -> {args.out / 'placement.log'}", flush=True)
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
