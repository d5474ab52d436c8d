"""Generator + dual-rail flip-flop slices stacked on the shared Metal3 spine, kit DRC.

    python tools/stack_dualrail_ff.py [OUTDIR]

Rows (each 3.78 um, all at x = 0 so the spine tracks line up): cedar_crtdpl_div2 mirrored in y
below the generator (sharing VSS), cedar_clkgen3, cedar_tdpl_div2 mirrored above (sharing VDD),
cedar_tdpl_dff on a fourth row (R0, sharing the mirrored row's VSS), cedar_crtdpl_dff on a
fifth (mirrored, sharing VDD).  Reads the generated GDS from build/<cell>/<cell>.gds; runs the kit deck through cedar.flow.drc.
Also reports whether the merged Metal3 is one polygon per used spine track from the generator into
every row."""
import sys
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from cedar import tech  # noqa: E402
from cedar.flow import drc  # noqa: E402

H = tech.ROW_H


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell("dualrail_ff_stack")
    cells = {}
    for c in ("cedar_clkgen3", "cedar_tdpl_div2", "cedar_crtdpl_div2", "cedar_tdpl_dff", "cedar_crtdpl_dff"):
        src = db.Layout()
        src.read(str(REPO / "build" / c / f"{c}.gds"))
        new = ly.create_cell(c)
        new.copy_tree(src.top_cell())
        cells[c] = new
    u = lambda v: int(round(v / tech.DBU))  # noqa: E731
    top.insert(db.CellInstArray(cells["cedar_clkgen3"].cell_index(), db.Trans(0, False, 0, 0)))
    # mirrored in y about the VDD rail (above) / the VSS rail (below)
    top.insert(db.CellInstArray(cells["cedar_tdpl_div2"].cell_index(), db.Trans(db.Trans.M0, 0, u(2 * H))))
    top.insert(db.CellInstArray(cells["cedar_crtdpl_div2"].cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    top.insert(db.CellInstArray(cells["cedar_tdpl_dff"].cell_index(), db.Trans(0, False, 0, u(2 * H))))
    # fifth row: the CRTDPL flip-flop, mirrored, sharing the fourth row's VDD (its DIS_B track does
    # not reach it through the TDPL rows, which do not draw PHI3: a DRC check of the stack only)
    top.insert(db.CellInstArray(cells["cedar_crtdpl_dff"].cell_index(), db.Trans(db.Trans.M0, 0, u(4 * H))))
    gds = out / "dualrail_ff_stack.gds"
    ly.write(str(gds))
    ok, info = drc.run(gds, "dualrail_ff_stack", out / "drc")
    m3 = db.Region(top.begin_shapes_rec(ly.layer(*tech.layer("Metal3")))).merged()
    spans = []
    for k in range(4):
        x = u(tech.spine_x(k))
        polys = [p for p in m3.each() if p.bbox().left <= x <= p.bbox().right and p.bbox().height() > u(1.5 * H)]
        spans.append((k, [(p.bbox().bottom * tech.DBU, p.bbox().top * tech.DBU) for p in polys]))
    print(f"DRC {'PASS' if ok else 'FAIL'} {info}")
    for k, s in spans:
        print(f"spine PHI{k}: continuous Metal3 spans (y um) {s}")
    return ok


if __name__ == "__main__":
    sys.exit(0 if main(sys.argv[1] if len(sys.argv) > 1 else REPO / "build" / "stack_dualrail_ff") else 1)
