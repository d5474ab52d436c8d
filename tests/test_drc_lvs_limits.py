"""Case c-drc-lvs-limits (tests/cases/c-drc-lvs-limits/README.md): sign-off damage one step past a
limit fails and at the limit passes.  DRC: cedar_tspc_div2 as this run built it, plus one free Metal1
rectangle (0.20 x 0.60 um, mid-cell, below the VSS rail) 0.175 um from the rail (one manufacturing-grid
step under the kit's M1.b) gives exactly one M1.b marker; at 0.180 um (the rule) the layout is clean.
The layouts are drawn here from this run's GDS (no GDS is committed).  LVS: the case's schematic
netlists with MN1's W 0.8 -> 0.805 um and MP2's L 0.13 -> 0.135 um are mismatches of completed
comparisons.  The same limits for every cell are in the sign-off damage list (tests/test_signoff.py)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from cedar import tech
from cedar.flow import drc, lvs, netlist
from cedar.flow.common import kit_layer
import damage
from conftest import assert_lvs_caught, built_files

CASE = Path(__file__).resolve().parent / "cases" / "c-drc-lvs-limits"
CELL = "cedar_tspc_div2"
BOX_W, BOX_H = 0.20, 0.60          # the case's rectangle (um)
GAPS = {"0p175": (0.175, {"M1.b": 1}), "0p180": (0.180, {})}


def _built():
    return built_files(CELL, ".gds", ".cdl")


def test_case_gaps_sit_at_the_kit_rule():
    """The case's two gaps are one grid step under the kit's M1.b and at it (read from the kit)."""
    assert GAPS["0p175"][0] == pytest.approx(tech.rule("M1.b") - tech.GRID, abs=1e-9)
    assert GAPS["0p180"][0] == pytest.approx(tech.rule("M1.b"), abs=1e-9)


def case_layout(gds: Path, gap: float, out: Path) -> db.DBox:
    """The case's layout: the cell with the free Metal1 rectangle `gap` um below the VSS rail's lower
    edge, its left edge at mid-cell; checked to be exactly `gap` from the nearest Metal1."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    li = ly.layer(*kit_layer("Metal1"))
    m1 = db.Region(top.begin_shapes_rec(li)).merged()
    rail = min(m1.each(), key=lambda p: p.bbox().bottom).bbox()       # the VSS rail's piece
    prb = top.bbox_per_layer(ly.layer(*kit_layer("prBoundary.boundary")))
    assert rail.bottom < prb.bottom < rail.top, (rail, prb)
    x0 = db.DPoint(prb.center().x * ly.dbu, 0).to_itype(ly.dbu).x
    w, h, g = (round(v / ly.dbu) for v in (BOX_W, BOX_H, gap))
    box = db.Box(x0, rail.bottom - g - h, x0 + w, rail.bottom - g)
    assert damage.exactly_at(db.Region(box), m1, g), f"the rectangle is not exactly {gap} um from the cell's Metal1"
    top.shapes(li).insert(box)
    ly.write(str(out))
    return box.to_dtype(ly.dbu)


@pytest.mark.parametrize("name", sorted(GAPS))
def test_case_m1_gap(name, tmp_path):
    """Damaged copy (the case, 0.175 um) must give exactly one M1.b marker at the rectangle; at the rule (0.180 um) the layout must be clean."""
    gds, _ = _built()
    gap, want = GAPS[name]
    out = tmp_path / f"{CELL}_m1_gap_{name}.gds"
    box = case_layout(gds, gap, out)
    ok, viol = drc.run(out, CELL, tmp_path / "drc")
    assert viol == want and ok == (not want), viol
    for rule in want:
        near = [m for m in drc.markers(tmp_path / "drc", rule)
                if m[0] <= box.right + 0.01 and m[2] >= box.left - 0.01 and m[1] <= box.top + gap + 0.01]
        assert len(near) == 1, (rule, near, box)


LVS_CASES = {"MN1_w0p805": ("MMN1", "w", "0.8u", "0.805u"), "MP2_l0p135": ("MMP2", "l", "0.13u", "0.135u")}


@pytest.mark.parametrize("name", sorted(LVS_CASES))
def test_case_device_one_step_fails_lvs(name, tmp_path):
    """Damaged copy (the case): the schematic with MN1's W or MP2's L one 5 nm step larger must fail LVS on a completed comparison."""
    gds, cdl = _built()
    bad = CASE / f"{CELL}_{name}.cdl"
    dev, param, was, now = LVS_CASES[name]
    # the case is this run's schematic netlist with that one value changed
    body = lambda text: [l for l in text.splitlines() if l.strip() and not l.startswith("**")]
    a, b = body(cdl.read_text()), body(bad.read_text())
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and len(diff) == 1, diff
    x, y = diff[0]
    assert x.split()[0] == dev and f" {param}={was} " in x and y == x.replace(f" {param}={was} ", f" {param}={now} ")
    step = netlist.spice_value(now) - netlist.spice_value(was)
    assert step == pytest.approx(tech.GRID * 1e-6, abs=1e-15)
    assert_lvs_caught(lvs.run(gds, bad, CELL, tmp_path / "lvs"), f"the case {bad.name}", "Netlists don't match")
