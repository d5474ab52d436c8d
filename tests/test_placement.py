"""Placement-safety check (cedar/flow/placement.py): library cells placed side by side and in
adjacent rows (R0/MY/MX/R180, shared VDD or VSS, site offsets 0..3), with each other and with the
kit's sg13g2_inv_1 / sg13g2_dfrbp_1.  Reads build/<cell>/<cell>.gds (`make cells`); a missing GDS
or tool is a failure.

* every pair of LIB_CELLS: extraction finds no joined nets and every placement shares its rails
  (connectivity only, ~1 s; the full check with DRC is `make placement`);
* one layout with cedar_tspc_dff (with itself and with the kit cells) and three damaged copies of it
  made here from its built GDS, ONE kit DRC run (~1-3 min on a loaded machine):
  the undamaged placements are clean (its data-out stub ends at the edge gap, the limit); the
  data-out Metal2 stub extended to the right cell edge and the Metal3 clock spine extended to full
  height are both caught by the connectivity check; the stub one grid step longer by the kit DRC
  (M2.b between abutting copies).
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from cedar import tech  # noqa: E402
from cedar.flow import placement  # noqa: E402
from cedar.flow.common import BUILD, kit_layer  # noqa: E402

CELL = "cedar_tspc_dff"          # has a data-out stub (Q, Metal2) and a clock spine (CLK, Metal3)
M2OUT, M3SPINE, M2STEP = f"{CELL}_m2out", f"{CELL}_m3spine", f"{CELL}_m2step"


def _gds(cell: str) -> Path:
    g = BUILD / cell / f"{cell}.gds"
    assert g.exists(), f"{g} missing: run `make cells`"
    return g


def _damage(src: Path, out: Path, layer: str, pick, grow) -> str:
    """Copy `src` (flattened) to `out` with one more box on `layer`, drawn over the polygon that
    `pick(bbox, cell_box)` selects and given by `grow(bbox, cell_box)` (um)."""
    ly = db.Layout()
    ly.read(str(src))
    cell = ly.cell(CELL)
    cell.flatten(True)
    pr = cell.dbbox_per_layer(ly.find_layer(*kit_layer("prBoundary.boundary")))
    li = ly.find_layer(*kit_layer(layer))
    polys = [p.bbox().to_dtype(ly.dbu) for p in db.Region(cell.begin_shapes_rec(li)).merged().each()]
    hits = [b for b in polys if pick(b, pr)]
    assert len(hits) == 1, f"{src}: {layer} shape to damage not found uniquely: {hits} of {polys}"
    box = grow(hits[0], pr)
    cell.shapes(li).insert(box)
    ly.write(str(out))
    return f"{layer} {hits[0]} grown by {box}"


def damage_m2_out(src: Path, out: Path) -> str:
    """The data-out Metal2 stub (at DATA_Y, nearest the right edge) extended to the right edge."""
    return _damage(src, out, "Metal2",
                   _data_out, lambda b, pr: db.DBox(b.left, b.bottom, pr.right, b.top))


def _data_out(b, pr):
    return b.bottom < tech.DATA_Y < b.top and pr.right - b.right < 0.2


def damage_m2_out_step(src: Path, out: Path) -> str:
    """The data-out Metal2 stub one manufacturing-grid step longer: it ends one step inside the
    template's edge gap (the intact stub ends at it, see test_data_out_stub_ends_at_the_edge_gap)."""
    return _damage(src, out, "Metal2", _data_out,
                   lambda b, pr: db.DBox(b.left, b.bottom, b.right + tech.GRID, b.top))


def damage_m3_spine(src: Path, out: Path) -> str:
    """The Metal3 clock spine extended to full height, y = 0 .. ROW_H."""
    return _damage(src, out, "Metal3",
                   lambda b, pr: b.height() > 2.0 and b.width() < 0.5,
                   lambda b, pr: db.DBox(b.left, pr.bottom, b.right, pr.top))


@pytest.fixture(scope="module")
def damaged_run(tmp_path_factory):
    """One check (connectivity + ONE kit DRC) on the undamaged cell, its two damaged copies and
    the kit cells."""
    d = tmp_path_factory.mktemp("placement")
    src = _gds(CELL)
    notes = {M2OUT: damage_m2_out(src, d / f"{M2OUT}.gds"),
             M3SPINE: damage_m3_spine(src, d / f"{M3SPINE}.gds"),
             M2STEP: damage_m2_out_step(src, d / f"{M2STEP}.gds")}
    sources = {CELL: (src, CELL), **{k: (d / f"{k}.gds", CELL) for k in (M2OUT, M3SPINE, M2STEP)}}
    pairs = [(CELL, CELL), (M2OUT, M2OUT), (M3SPINE, M3SPINE), (M2STEP, M2STEP)]
    pairs += [(CELL, k) for k in placement.KIT_CELLS] + [(k, CELL) for k in placement.KIT_CELLS]
    res = placement.check(sources, d / "run", pairs=pairs)
    print("\n".join([f"{k}: {v}" for k, v in notes.items()] + placement.report(res, limit=200)))
    return res


def _check_names(joins):
    """Each join names the two placed cells with the orientations they were placed in."""
    for p, pins in joins:
        assert sorted((c, o) for c, o, _ in pins) == sorted([(p.a, p.oa), (p.b, p.ob)]), (str(p), pins)


def _findings(res, cell):
    joins = [(res.placements[pi], pins) for pi, pins in res.joins
             if cell in (res.placements[pi].a, res.placements[pi].b)]
    drcs = [(rule, where) for rule, pi, where, _ in res.drc_where
            if pi is not None and cell in (res.placements[pi].a, res.placements[pi].b)]
    return joins, drcs


def test_library_pairs_no_joined_nets(tmp_path):
    """Every pair of LIB_CELLS (and with the kit cells), all orientations and offsets: no net
    joins two cells' nets, and each placement shares exactly the rails it should."""
    cells = placement.lib_cells()
    assert cells, "no LIB_CELLS"
    sources = {c: (_gds(c), c) for c in cells}
    res = placement.check(sources, tmp_path, run_drc=False)
    n = len(cells)
    assert len(res.placements) == (n * n + 4 * n) * (8 + 8 * len(placement.OFFSETS))
    assert not res.unshared, placement.report(res)
    assert not res.joins, "\n".join(placement.report(res))


def test_plan_orientations():
    """Rows keep the rail order of an R0 / MX row; rows sharing VDD put an MX row above an R0 row."""
    ps = placement.plan([("a", "b")])
    rows = {(p.oa, p.ob) for p in ps if p.kind == "row"}
    assert rows == {(x, y) for r in (placement.ROW_R0, placement.ROW_MX) for x in r for y in r}
    vdd = {(p.oa, p.ob, p.offset) for p in ps if p.kind == "vdd"}
    assert vdd == {(x, y, k) for x in ("R0", "MY") for y in ("MX", "R180") for k in (0, 1, 2, 3)}
    vss = {(p.oa, p.ob, p.offset) for p in ps if p.kind == "vss"}
    assert vss == {(x, y, k) for x in ("MX", "R180") for y in ("R0", "MY") for k in (0, 1, 2, 3)}


def test_intact_cell_clean_with_kit_cells(damaged_run):
    """cedar_tspc_dff with itself and with sg13g2_inv_1 / sg13g2_dfrbp_1: DRC clean, no joins."""
    res = damaged_run
    joins, drcs = _findings(res, CELL)
    assert not joins and not drcs, (joins, drcs)
    assert not [w for w in res.drc_where if w[1] is None], "DRC markers inside a cell / outside slots"
    assert not res.unshared


def test_damaged_m2_out_stub_caught(damaged_run):
    """Damaged copy: data-out Metal2 stub extended to the right cell edge -> joined net Q-Q when
    the cell abuts a mirrored copy of itself (connectivity check)."""
    res = damaged_run
    assert not res.ok
    joins, drcs = _findings(res, M2OUT)
    _check_names(joins)
    where = {(p.kind, p.oa, p.ob) for p, pins in joins if sorted(n for _, _, n in pins) == ["Q", "Q"]}
    assert {("row", "R0", "MY"), ("row", "MX", "R180")} <= where, joins
    # the kit DRC sees only part of it: M2.b where the stub ends 0.105 um short of the next copy's
    # data-in stub (R0 | R0); where mirrored copies' stubs merge (R0 | MY) there is no marker
    assert "M2.b" in {r for r, _ in drcs}, drcs
    print(f"{M2OUT}: {len(joins)} joined nets; DRC markers: {drcs}")


def test_data_out_stub_ends_at_the_edge_gap():
    """The intact data-out stub ends exactly EDGE_GAP (half the kit's M2.b, on the grid) inside the
    right edge: the undamaged placements (test_intact_cell_clean_with_kit_cells) are the at-limit case."""
    ly = db.Layout()
    ly.read(str(_gds(CELL)))
    cell = ly.cell(CELL)
    pr = cell.dbbox_per_layer(ly.find_layer(*kit_layer("prBoundary.boundary")))
    li = ly.find_layer(*kit_layer("Metal2"))
    hits = [p.bbox().to_dtype(ly.dbu) for p in db.Region(cell.begin_shapes_rec(li)).merged().each()
            if _data_out(p.bbox().to_dtype(ly.dbu), pr)]
    assert len(hits) == 1 and pr.right - hits[0].right == pytest.approx(tech.EDGE_GAP["Metal2"], abs=1e-6), (hits, pr)


def test_damaged_m2_out_one_step_caught(damaged_run):
    """Damaged copy: data-out Metal2 stub one grid step longer (one step inside the edge gap) -> the kit DRC gives M2.b where copies of it abut, in R0 | MY (the two stubs face) and in R0 | R0 (the next copy's data-in stub)."""
    res = damaged_run
    assert not res.ok
    joins, drcs = _findings(res, M2STEP)
    assert not joins, joins
    where = {(res.placements[pi].kind, res.placements[pi].oa, res.placements[pi].ob)
             for rule, pi, _, _ in res.drc_where if rule == "M2.b" and pi is not None
             and M2STEP in (res.placements[pi].a, res.placements[pi].b)}
    assert {r for r, _ in drcs} == {"M2.b"}, drcs
    assert ("row", "R0", "MY") in where and ("row", "R0", "R0") in where, where


def test_damaged_m3_spine_caught(damaged_run):
    """Damaged copy: Metal3 clock spine extended to y = 0..ROW_H -> joined net CLK-CLK with the
    copy in the row above / below at the same x (connectivity check)."""
    res = damaged_run
    assert not res.ok
    joins, drcs = _findings(res, M3SPINE)
    _check_names(joins)
    where = {(p.kind, p.oa, p.ob, p.offset) for p, pins in joins
             if sorted(n for _, _, n in pins) == ["CLK", "CLK"]}
    assert {("vdd", "R0", "MX", 0), ("vss", "MX", "R0", 0)} <= where, joins
    print(f"{M3SPINE}: {len(joins)} joined nets; DRC markers: {drcs}")


def test_cli_runs(tmp_path):
    """`python -m cedar.flow.placement <cell> --no-drc` exits 0 on a clean cell and prints its time
    (the DRC half is exercised by the damaged-copy run above)."""
    import subprocess
    env = dict(os.environ, PYTHONPATH=str(REPO))
    p = subprocess.run([sys.executable, "-m", "cedar.flow.placement", "cedar_tspc_div2",
                        "--out", str(tmp_path), "--no-drc"], cwd=REPO, env=env, capture_output=True,
                       text=True, timeout=1800)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "placement: PASS" in p.stdout and " s)" in p.stdout, p.stdout
