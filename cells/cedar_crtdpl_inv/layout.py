"""Layout generator for cedar_crtdpl_inv: charge-recycling TDPL dual-rail inverter on the CEDAR slice template.

Usage: python cells/cedar_crtdpl_inv/layout.py OUT.gds

NMOS row (two diffusions, the TDPL columns without the discharge pair):
  VSS 0.78 |EVAL 1.16| nA |A 1.92| Y 2.30      Y_B 3.82 |A_B 4.20| nB |EVAL 4.96| VSS 5.34
PMOS row: restore pair (W 0.5)  Y 2.30 |K1 g=Y_B 2.68| VDD 3.06 |K2 g=Y 3.44| Y_B 3.82
          recycling PMOS MPR (W 1.0)   Y_B 4.58 |EQ_B 4.96| Y 5.34
The cross-coupled gates reach down into the free NMOS columns: K1's pad (2.68, 1.50) joins Y_B by a
Metal1 bar at y 1.50, K2's pad (3.44, 0.90) joins Y by a Metal1 bar at y 0.90.

Dual-rail data (Metal2): rail 1 (A in, Y out) at tech.DATA_Y (3.00), rail 2 (A_B in, Y_B out) at 2.52.
Spine (Metal3): PHI1 = EVAL (x 1.44), PHI3 = DIS_B (x 2.40) drives EQ_B (the recycling PMOS is
on in the discharge slot of the three-phase generator, right after evaluation).
Internal Metal2 tracks: T1 0.86 (Y_B), T2 1.50 (EVAL), T3 2.02 (EQ_B).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cedar import tech  # noqa: E402
from cedar.draw import Slice, GATE_EXT  # noqa: E402

NAME = "cedar_crtdpl_inv"
L = 0.13
WN, WK, WR = 0.80, 0.50, 1.00
WIDTH = 13 * tech.SITE_W          # 6.24
RAIL2_Y = 2.52
T1, T2, T3 = 0.86, 1.50, 2.02
PAD_N, PAD_P = 1.50, 2.02
X0 = 0.78


def xs(i):
    return round(X0 + 0.38 * i, 3)


def build():
    s = Slice(NAME, WIDTH)
    s.rails_and_taps()
    ny0, ny1 = tech.NMOS_Y0, tech.NMOS_Y0 + WN
    py1 = tech.PMOS_Y1
    ext = 0.15
    s.rect("Activ", xs(0) - ext, ny0, xs(4) + ext, ny1)
    s.rect("Activ", xs(8) - ext, ny0, xs(12) + ext, ny1)
    s.rect("Activ", xs(4) - ext, py1 - WK, xs(8) + ext, py1)           # restore pair
    xr = {"YB": xs(10), "EQ": xs(11), "Y": xs(12)}                      # 4.58 / 4.96 / 5.34
    s.rect("Activ", xr["YB"] - ext, py1 - WR, xr["Y"] + ext, py1)
    s.rect("GatPoly", xr["EQ"] - L / 2, PAD_P, xr["EQ"] + L / 2, py1 + GATE_EXT)
    s.poly_contact(xr["EQ"], PAD_P)

    # NMOS gates with pads at 1.50
    for i in (1, 3, 9, 11):
        s.rect("GatPoly", xs(i) - L / 2, ny0 - GATE_EXT, xs(i) + L / 2, PAD_N)
        s.poly_contact(xs(i), PAD_N)
    # restore pair gates, reaching down into the free NMOS columns
    yk = {5: PAD_N, 7: 0.90}
    for i, yp in yk.items():
        s.rect("GatPoly", xs(i) - L / 2, yp, xs(i) + L / 2, py1 + GATE_EXT)
        s.poly_contact(xs(i), yp)

    m1 = {}
    for i in (0, 4, 8, 12):
        m1[("n", i)] = s.contact_strip(xs(i), ny0, ny1)
    for i in (4, 6, 8):
        m1[("p", i)] = s.contact_strip(xs(i), py1 - WK, py1)
    H = tech.ROW_H
    for i in (0, 12):
        s.m1v(xs(i), 0, m1[("n", i)][1])
    s.m1v(xs(6), m1[("p", 6)][0], H)
    s.m1v(xs(4), m1[("n", 4)][0], m1[("p", 4)][1])      # Y
    s.m1v(xs(8), m1[("n", 8)][0], m1[("p", 8)][1])      # Y_B
    # cross-coupling bars: K1 gate (x 2.68) to Y_B, K2 gate (x 3.44) to Y
    s.rect("Metal1", xs(5) - 0.08, PAD_N - 0.08, xs(8), PAD_N + 0.08)
    s.rect("Metal1", xs(4), 0.90 - 0.08, xs(7) + 0.08, 0.90 + 0.08)

    x_ev, x_eq = s.spine(1, "EVAL"), s.spine(3, "EQ_B")
    # EVAL
    for i in (1, 11):
        s.m1v(xs(i), PAD_N - 0.60, PAD_N + 0.145)
        s.via1(xs(i), T2)
    s.via2(x_ev, T2)
    s.m2h(T2, xs(1) - 0.145, xs(11) + 0.145)
    # A: pad up to rail 1, jog left on Metal1 to x 1.44, in from the left edge
    xa = 1.44
    s.m1v(xs(3), PAD_N - 0.145, tech.DATA_Y + 0.145)
    s.rect("Metal1", xa - 0.105, tech.DATA_Y - 0.145, xs(3) + 0.08, tech.DATA_Y + 0.145)
    s.via1(xa, tech.DATA_Y)
    box = (s.x_lo(), tech.DATA_Y - 0.10, xa + 0.145, tech.DATA_Y + 0.10)
    s.rect("Metal2", *box)
    s.label("Metal2", "A", 0.3, tech.DATA_Y, box)
    # A_B: pad up to rail 2
    s.m1v(xs(9), PAD_N - 0.145, RAIL2_Y + 0.145)
    s.via1(xs(9), RAIL2_Y)
    box = (s.x_lo(), RAIL2_Y - 0.10, xs(9) + 0.145, RAIL2_Y + 0.10)
    s.rect("Metal2", *box)
    s.label("Metal2", "A_B", 0.3, RAIL2_Y, box)
    # Y on rail 1 from its restore strip (and the MPR strip) to the right edge
    s.via1(xs(4), tech.DATA_Y)
    box = (xs(4) - 0.145, tech.DATA_Y - 0.10, s.x_hi(), tech.DATA_Y + 0.10)
    s.rect("Metal2", *box)
    s.label("Metal2", "Y", WIDTH - 0.3, tech.DATA_Y, box)
    # Y_B: N strip -> T1 -> output column x 5.72 -> rail 2
    xyb = 5.72
    s.via1(xs(8), T1)
    s.m2h(T1, xs(8) - 0.145, xyb + 0.145)
    s.m1v(xyb, T1 - 0.145, RAIL2_Y + 0.145)
    s.via1(xyb, T1)
    s.via1(xyb, RAIL2_Y)
    box = (min(xyb - 0.25, s.x_hi() - tech.M2_MIN_LEN), RAIL2_Y - 0.10, s.x_hi(), RAIL2_Y + 0.10)
    s.rect("Metal2", *box)
    s.label("Metal2", "Y_B", WIDTH - 0.3, RAIL2_Y, box)
    a = s.contact_strip(xr["Y"], py1 - WR, py1)
    s.m1v(xr["Y"], a[0], max(a[1], tech.DATA_Y + 0.145))
    s.via1(xr["Y"], tech.DATA_Y)
    b = s.contact_strip(xr["YB"], py1 - WR, py1)
    s.m1v(xr["YB"], T1 - 0.145, b[1])
    s.via1(xr["YB"], T1)
    # EQ_B: pad on T3, from the spine
    s.m1v(xr["EQ"], PAD_P - 0.13, PAD_P + 0.43)
    s.via1(xr["EQ"], T3)
    s.via2(x_eq, T3)
    s.m2h(T3, x_eq - 0.145, xr["EQ"] + 0.145)
    return s


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write(out)
    print(f"[{NAME}] layout: wrote {out}")
