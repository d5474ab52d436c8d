"""Layout generator for cedar_tdpl_inv: TDPL dual-rail inverter on the CEDAR slice template.

Usage: python cells/cedar_tdpl_inv/layout.py OUT.gds

Columns (x um), NMOS row (one diffusion, mirror-symmetric about the centre VSS strip):
  VSS 0.78 |EVAL 1.16| nA |A 1.92| Y 2.30 |DIS 2.68| VSS 3.06 |DIS 3.44| Y_B 3.82 |A_B 4.20| nB |EVAL 4.96| VSS 5.34
PMOS row:                        Y 2.30 |PRE_B 2.68| VDD 3.06 |PRE_B 3.44| Y_B 3.82
The two PRE_B gates are joined by a poly bar at y = 2.02 running left to their pad at x = 1.44;
the two DIS gates by a poly bar at y = 1.50 (pad at 2.68).

Dual-rail data (Metal2, both edges): rail 1 (A in, Y out) at y = tech.DATA_Y (3.00),
rail 2 (A_B in, Y_B out) at y = 2.52 (RAIL2_Y, 0.48 below rail 1).  Clock spine (Metal3): PHI0 = PRE_B (x 0.96),
PHI1 = EVAL (x 1.44), PHI2 = DIS (x 1.92), PHI3 = DIS_B (x 2.40, not used here).
Internal Metal2 tracks: T1 0.86 (DIS, Y_B), T2 1.50 (EVAL), T3 2.02 (PRE_B, Y).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cedar import tech  # noqa: E402
from cedar.draw import Slice, GATE_EXT  # noqa: E402

NAME = "cedar_tdpl_inv"
L = 0.13
WN, WP = 0.80, 1.00
SD = 0.38
WIDTH = 13 * tech.SITE_W          # 6.24
RAIL2_Y = 2.52                    # second data rail (A_B / Y_B)
T1, T2, T3 = 0.86, 1.50, 2.02
PAD_N, PAD_P = 1.50, 2.02
X0 = 0.78                          # first NMOS strip


def xs(i):
    """x of position i along the NMOS strip (even = contact strip, odd = gate)."""
    return round(X0 + 0.38 * i, 3)


def build():
    s = Slice(NAME, WIDTH)
    s.rails_and_taps()
    ny0, ny1 = tech.NMOS_Y0, tech.NMOS_Y0 + WN
    py0, py1 = tech.PMOS_Y1 - WP, tech.PMOS_Y1
    ext = 0.15
    # NMOS positions 0..12: strips at even, gates at odd
    nstrip = {0: "VSS", 2: None, 4: "Y", 6: "VSS", 8: "Y_B", 10: None, 12: "VSS"}   # None: uncontacted nA/nB
    ngate = {1: "EVAL", 3: "A", 5: "DIS", 7: "DIS", 9: "A_B", 11: "EVAL"}
    s.rect("Activ", xs(0) - ext, ny0, xs(12) + ext, ny1)
    # PMOS positions 4..8
    pstrip = {4: "Y", 6: "VDD", 8: "Y_B"}
    s.rect("Activ", xs(4) - ext, py0, xs(8) + ext, py1)

    # ---- NMOS gates
    for i, net in ngate.items():
        x = xs(i)
        top = PAD_N + 0.15 if i not in (7,) else PAD_N + 0.065
        s.rect("GatPoly", x - L / 2, ny0 - GATE_EXT, x + L / 2, top)
    s.rect("GatPoly", xs(5), PAD_N - 0.065, xs(7) + L / 2, PAD_N + 0.065)      # DIS bar
    for i in (1, 3, 5, 9, 11):
        s.poly_contact(xs(i), PAD_N)
    # ---- PMOS gates (PRE_B) and their bar to the pad at x = 1.44
    xpre = 1.44
    for i in (5, 7):
        s.rect("GatPoly", xs(i) - L / 2, PAD_P - 0.065, xs(i) + L / 2, py1 + GATE_EXT)
    s.rect("GatPoly", xpre, PAD_P - 0.065, xs(7) + L / 2, PAD_P + 0.065)
    s.poly_contact(xpre, PAD_P)

    # ---- contact strips
    m1 = {}
    for i, net in nstrip.items():
        if net:
            m1[("n", i)] = s.contact_strip(xs(i), ny0, ny1)
    for i, net in pstrip.items():
        y0 = py0 + (0.12 if net == "VDD" else 0.0)
        m1[("p", i)] = s.contact_strip(xs(i), y0, py1)
    H = tech.ROW_H
    for i in (0, 6, 12):
        s.m1v(xs(i), 0, m1[("n", i)][1])
    s.m1v(xs(6), m1[("p", 6)][0], H)
    # outputs: N and P strips joined through the band
    s.m1v(xs(4), m1[("n", 4)][0], m1[("p", 4)][1])
    s.m1v(xs(8), m1[("n", 8)][0], m1[("p", 8)][1])

    # ---- spine
    x_pre, x_ev, x_dis = s.spine(0, "PRE_B"), s.spine(1, "EVAL"), s.spine(2, "DIS")

    def pad_to(x, ypad, y):
        s.m1v(x, min(ypad, y) - 0.145, max(ypad, y) + 0.145)
        s.via1(x, y)

    # EVAL: both pads on T2, from the spine
    for i in (1, 11):
        s.m1v(xs(i), PAD_N - 0.60, PAD_N + 0.145)   # M1.d; kept below the PRE_B pad
        s.via1(xs(i), T2)
    s.via2(x_ev, T2)
    s.m2h(T2, xs(1) - 0.145, xs(11) + 0.145)
    # DIS: pad at 2.68 down to T1, to the spine
    pad_to(xs(5), PAD_N, T1)
    s.via2(x_dis, T1)
    s.m2h(T1, x_dis - 0.145, xs(5) + 0.145)
    # PRE_B: via on its pad (T3), to the spine
    s.m1v(xpre, PAD_P - 0.13, PAD_P + 0.43)       # M1.d, extended upwards only
    s.via1(xpre, T3)
    s.via2(x_pre, T3)
    s.m2h(T3, x_pre - 0.145, xpre + 0.145)
    # A: pad (1.92) up to rail 1, in from the left edge
    pad_to(xs(3), PAD_N, tech.DATA_Y)
    box = (s.x_lo(), tech.DATA_Y - 0.10, xs(3) + 0.145, tech.DATA_Y + 0.10)
    s.rect("Metal2", *box)
    s.label("Metal2", "A", 0.3, tech.DATA_Y, box)
    # A_B: pad (4.20) up to rail 2, in from the left edge
    pad_to(xs(9), PAD_N, RAIL2_Y)
    box = (s.x_lo(), RAIL2_Y - 0.10, xs(9) + 0.145, RAIL2_Y + 0.10)
    s.rect("Metal2", *box)
    s.label("Metal2", "A_B", 0.3, RAIL2_Y, box)
    # Y: from its strip on T3 to the output column x 5.30, up to rail 1, out at the right edge
    xy, xyb = 5.30, 5.72
    s.via1(xs(4), T3)
    s.m2h(T3, xs(4) - 0.145, xy + 0.145)
    s.m1v(xy, T3 - 0.145, tech.DATA_Y + 0.145)
    s.via1(xy, T3)
    s.via1(xy, tech.DATA_Y)
    box = (xy - 0.145, tech.DATA_Y - 0.10, s.x_hi(), tech.DATA_Y + 0.10)
    s.rect("Metal2", *box)
    s.label("Metal2", "Y", WIDTH - 0.3, tech.DATA_Y, box)
    # Y_B: from its N strip on T1 to the output column x 5.72, up to rail 2, out at the right edge
    s.via1(xs(8), T1)
    s.m2h(T1, xs(8) - 0.145, xyb + 0.145)
    s.m1v(xyb, T1 - 0.145, RAIL2_Y + 0.145)
    s.via1(xyb, T1)
    s.via1(xyb, RAIL2_Y)
    box = (min(xyb - 0.25, s.x_hi() - tech.M2_MIN_LEN), RAIL2_Y - 0.10, s.x_hi(), RAIL2_Y + 0.10)   # M2.d
    s.rect("Metal2", *box)
    s.label("Metal2", "Y_B", WIDTH - 0.3, RAIL2_Y, box)
    s.mark("Y_out", xy, tech.DATA_Y)
    return s


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write(out)
    print(f"[{NAME}] layout: wrote {out}")
