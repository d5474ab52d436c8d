"""Layout generator for cedar_tspc_div16: four cedar_tspc_div2 slices abutted in a row, each
clocked by the previous stage's output.

Usage: python cells/cedar_tspc_div16/layout.py OUT.gds

Stage k's Q leaves on the template's Metal2 data-out stub (right edge, y = DATA_Y); a Via2 on that
stub and a Metal3 jumper at y = DATA_Y carry it across the abutment to stage k+1's clock spine
(PHI0, Metal3, x = spine_x(0) inside the next slice), which is that stage's CLK.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cedar import tech  # noqa: E402
from cedar.draw import _snap, check_template  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cedar_tspc_div2"))
import layout as div2  # noqa: E402

NAME = "cedar_tspc_div16"
STAGES = 4


def build():
    s = div2.build()           # the slice, drawn in its own layout; the top cell joins it
    s.merge()
    ly, sub = s.layout, s.cell
    w = s.width
    top = ly.create_cell(NAME)
    for k in range(STAGES):
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(_snap(k * w), 0)))

    def li(name):
        return ly.layer(*tech.layer(name))

    def box(layer, x0, y0, x1, y1):
        top.shapes(li(layer)).insert(db.Box(_snap(x0), _snap(y0), _snap(x1), _snap(y1)))

    y, h = tech.DATA_Y, tech.rule("V2.a") / 2
    end = tech.rule("V2.c1")
    xv = w - 0.69          # Via2 on the data-out stub, clear of the stub's Via1
    for k in range(STAGES - 1):
        x0 = k * w + xv
        box("Via2", x0 - h, y - h, x0 + h, y + h)
        x1 = (k + 1) * w + tech.spine_x(0)
        box("Metal3", x0 - h - end, y - tech.SPINE_W / 2, x1 + tech.SPINE_W / 2, y + tech.SPINE_W / 2)
    # top-level ports: texts on the pin shapes of the first spine and the last data-out stub
    def text(layer, name, x, yy):
        top.shapes(li(layer + ".text")).insert(db.Text(name, db.Trans(_snap(x), _snap(yy))))
    text("Metal3", "CLK", tech.spine_x(0), tech.ROW_H / 2)
    text("Metal2", "Q", STAGES * w - 0.2, y)
    text("Metal1", "VDD", STAGES * w / 2, tech.ROW_H)
    text("Metal1", "VSS", STAGES * w / 2, 0)
    # top-level pin shapes under the labels (the LEF takes its ports from these)
    r = tech.RAIL_W / 2
    box("Metal3.pin", tech.spine_x(0) - tech.SPINE_W / 2, tech.UPPER_Y[0], tech.spine_x(0) + tech.SPINE_W / 2, tech.UPPER_Y[1])
    xe = STAGES * w - tech.EDGE_GAP["Metal2"]
    box("Metal2.pin", xe - 0.3, y - tech.DATA_W / 2, xe, y + tech.DATA_W / 2)
    box("Metal1.pin", 0, tech.ROW_H - r, STAGES * w, tech.ROW_H + r)
    box("Metal1.pin", 0, -r, STAGES * w, r)
    box("prBoundary.boundary", 0, 0, STAGES * w, tech.ROW_H)
    return ly, top


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly, top = build()
    check_template(ly, top)
    ly.write(str(out))
    print(f"[{NAME}] layout: wrote {out}")
