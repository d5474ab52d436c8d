"""Layout generator for cedar_presc23: the 2/3 dual-modulus prescaler.

Usage: python cells/cedar_presc23/layout.py OUT.gds

    [ cedar_presc23_ctl ][ cedar_tspc_dff (FF_B) ][ cedar_tspc_dff (FF_A) ]

DB (ctl data-out) -> FF_B.D and B = Q (FF_B data-out) -> FF_A.D join by abutment of the template's
Metal2 data points.  Three nets are carried over the slices on Metal4: the clock (Via3 onto each
slice's PHI0 spine), A (FF_A's data-out back to the ctl's A track, Metal3) and B (the FF_B/FF_A
junction back to the ctl's B pin, Metal2).  Divide by 3 while MC is high, by 2 while it is low.
"""
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve()
sys.path.insert(0, str(HERE.parents[2]))
from cedar import tech  # noqa: E402
from cedar.draw import _snap, check_template  # noqa: E402

sys.path.insert(0, str(HERE.parents[1] / "cedar_tspc_div2"))
import layout as tspc  # noqa: E402
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("ctl_layout", HERE.parents[1] / "cedar_presc23_ctl" / "layout.py")
ctl_layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ctl_layout)

NAME = "cedar_presc23"
Y_CLK, Y_A_M4, Y_B_M4 = 2.60, None, None


def build():
    ctl = ctl_layout.build()
    ctl.merge()
    ly = ctl.layout
    ff = tspc.build("cedar_tspc_dff", data_input=True)
    ff.merge()
    # copy the flip-flop into the ctl's layout
    ffc = ly.create_cell("cedar_tspc_dff")
    ffc.copy_tree(ff.cell)
    top = ly.create_cell(NAME)
    wc, wf = ctl.width, ff.width
    top.insert(db.CellInstArray(ctl.cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(ffc.cell_index(), db.Trans(_snap(wc), 0)))
    top.insert(db.CellInstArray(ffc.cell_index(), db.Trans(_snap(wc + wf), 0)))

    def box(layer, x0, y0, x1, y1):
        top.shapes(ly.layer(*tech.layer(layer))).insert(db.Box(_snap(min(x0, x1)), _snap(min(y0, y1)), _snap(max(x0, x1)), _snap(max(y0, y1))))

    hv, e, hw = tech.rule("V2.a") / 2, tech.rule("V2.c1"), 0.1

    def via(n, x, y, lower, upper):
        """Via<n> with landings: lower metal along y, upper metal along x."""
        box(f"Via{n}", x - hv, y - hv, x + hv, y + hv)
        box(lower, x - hw, y - hv - e, x + hw, y + hv + e)
        box(upper, x - hv - e, y - hw, x + hv + e, y + hw)

    # data bridges across the two abutments (ctl DB -> FF_B.D, FF_B.Q -> FF_A.D): the template keeps
    # each slice's Metal2 stub EDGE_GAP inside its edge; the composer joins them on purpose
    g = tech.EDGE_GAP["Metal2"]
    for xj in (wc, wc + wf):
        box("Metal2", xj - g - 0.1, tech.DATA_Y - tech.DATA_W / 2, xj + g + 0.1, tech.DATA_Y + tech.DATA_W / 2)
    # clock: Metal4 across the three spines
    spines = [tech.spine_x(0), wc + tech.spine_x(0), wc + wf + tech.spine_x(0)]
    for x in spines:
        via(3, x, Y_CLK, "Metal3", "Metal4")
    box("Metal4", spines[0] - hv - e, Y_CLK - hw, spines[-1] + hv + e, Y_CLK + hw)
    # A: FF_A's data-out stub -> Metal3 down to the ctl's A track height -> Metal4 -> ctl's A track
    ya = ctl.track_of["A"][1]
    assert ctl.track_of["A"][0] == "Metal3"
    xa_src = wc + 2 * wf - 0.69
    ya_out = tech.DATA_Y
    box("Via2", xa_src - hv, ya_out - hv, xa_src + hv, ya_out + hv)
    box("Metal3", xa_src - hw, ya - hv - e, xa_src + hw, ya_out + hv + e)
    xa_dst = ctl.pin_x["A"]
    via(3, xa_src, ya, "Metal3", "Metal4")
    via(3, xa_dst, ya, "Metal3", "Metal4")
    box("Metal4", xa_dst - hv - e, ya - hw, xa_src + hv + e, ya + hw)
    # B: the FF_B/FF_A junction stub -> Metal3 -> Metal4 -> ctl's B pin on Metal2
    lb, yb = ctl.track_of["B"]
    assert lb == "Metal2"
    xb_src = wc + wf - 0.69
    box("Via2", xb_src - hv, ya_out - hv, xb_src + hv, ya_out + hv)
    box("Metal3", xb_src - hw, yb - hv - e, xb_src + hw, ya_out + hv + e)
    via(3, xb_src, yb, "Metal3", "Metal4")
    xb_dst = ctl.pin_x["B"]
    box("Via2", xb_dst - hv, yb - hv, xb_dst + hv, yb + hv)
    via(3, xb_dst, yb, "Metal3", "Metal4")
    box("Metal3", xb_dst - 0.37, yb - hw, xb_dst + 0.37, yb + hw)   # landing with M3.d area
    box("Metal4", xb_dst - hv - e, yb - hw, xb_src + hv + e, yb + hw)

    def text(layer, name, x, y):
        top.shapes(ly.layer(*tech.layer(layer + ".text"))).insert(db.Text(name, db.Trans(_snap(x), _snap(y))))
    text("Metal3", "CLK", spines[0], tech.ROW_H / 2)
    text("Metal2", "Q", wc + wf, tech.DATA_Y)
    text("Metal2", "MC", ctl.pin_x["MC"], ctl.track_of["MC"][1])
    text("Metal1", "VDD", (wc + 2 * wf) / 2, tech.ROW_H)
    text("Metal1", "VSS", (wc + 2 * wf) / 2, 0)
    # top-level pin shapes under the labels (the LEF takes its ports from these)
    r, wt = tech.RAIL_W / 2, wc + 2 * wf
    box("Metal3.pin", spines[0] - tech.SPINE_W / 2, tech.UPPER_Y[0], spines[0] + tech.SPINE_W / 2, tech.UPPER_Y[1])
    box("Metal2.pin", wc + wf - 0.3, tech.DATA_Y - 0.1, wc + wf + 0.3, tech.DATA_Y + 0.1)
    ymc = ctl.track_of["MC"][1]
    box("Metal2.pin", ctl.pin_x["MC"] - 0.1, ymc - 0.1, ctl.pin_x["MC"] + 0.1, ymc + 0.1)
    box("Metal1.pin", 0, tech.ROW_H - r, wt, tech.ROW_H + r)
    box("Metal1.pin", 0, -r, wt, r)
    box("prBoundary.boundary", 0, 0, wc + 2 * wf, tech.ROW_H)
    return ly, top


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly, top = build()
    check_template(ly, top)
    ly.write(str(out))
    print(f"[{NAME}] layout: wrote {out}")
