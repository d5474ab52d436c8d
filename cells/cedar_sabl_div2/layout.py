"""Layout generator for cedar_sabl_div2: SABL flip-flop + NAND SR latch closed as a divide-by-two.

Usage: python cells/cedar_sabl_div2/layout.py OUT.gds

Same style as cedar_tspc_div2 (devices drawn directly with shared diffusion, on the CEDAR slice
template; contacted gate pitch 0.76, strips 0.38 from a gate centre, gate pads at y 1.50 / 2.02,
horizontal nets on Metal2 tracks).  Column plan (x of gate columns in um):

  SABL stage (mirror symmetric about the MM column, x = 3.47):
  NMOS  X |LB 0.68| Y |CLK 1.44| VSS ; S |SB 2.71| X |VDD 3.47| XB |S 4.23| SB ; VSS |CLK 5.50| Y |L 6.26| XB
  PMOS      VDD |CLK 1.44| S |SB 2.71| VDD |S 4.23| SB |CLK 5.50| VDD
  NAND SR latch (gates S, LB, L, SB at 7.53, 8.29, 9.05, 9.81)
  NMOS  L |S| l1 |LB| VSS |L| l2 |SB| LB        PMOS  VDD |S| L |LB| VDD |L| LB |SB| VDD
  output inverters (gates L 11.08 -> QN, LB 11.84 -> Q)
  NMOS  QN |L| VSS |LB| Q                        PMOS  QN |L| VDD |LB| Q

The SABL pull-down (MD, MCK1 | MCK2, MDB) and the MN1-MM-MN2 chain are mirror images, so the two
rails S/SB and the internal nodes X/XB see the same diffusion; their Metal2 tracks are shared
pairwise (X and XB on one track, each the same length).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cedar import tech  # noqa: E402
from cedar.draw import Slice, GATE_EXT, M1_W, CONT, M1_END  # noqa: E402

NAME = "cedar_sabl_div2"
L = 0.13
WN, WP = 0.80, 1.00        # device widths, as in the schematic
SD = 0.38                  # gate centre to its contact strip centre
EXT = 0.15                 # Activ past the centre of an end contact strip
WIDTH = 26 * tech.SITE_W   # 12.48 um

# gate columns: name -> (x, gate net, pad y, rows)
COLS = {
    "MD":   (0.68, "LB",  1.50, "n"),
    "CK1":  (1.44, "CLK", 1.50, "np"),
    "C1":   (2.71, "SB",  2.02, "np"),   # MN1 / MP1
    "MM":   (3.47, "VDD", 1.50, "n"),
    "C2":   (4.23, "S",   2.02, "np"),   # MN2 / MP2
    "CK2":  (5.50, "CLK", 1.50, "np"),
    "MDB":  (6.26, "L",   1.50, "n"),
    "q1":   (7.53, "S",   2.02, "np"),
    "q2":   (8.29, "LB",  2.02, "np"),
    "q3":   (9.05, "L",   1.50, "np"),
    "q4":   (9.81, "SB",  2.02, "np"),
    "o1":   (11.08, "L",  1.50, "np"),
    "o2":   (11.84, "LB", 2.02, "np"),
}
# Metal2 tracks (y): X and XB share T0
T = {"X": 0.62, "XB": 0.62, "Y": 1.10, "CLK": 1.58, "L": 1.58, "S": 2.98, "SB": 2.50, "LB": 2.02}
M1_MIN_LEN = 0.60          # a 0.16 wide Metal1 piece at least this long meets M1.d (0.09 um2)


def build():
    s = Slice(NAME, WIDTH)
    s.rails_and_taps()
    H = tech.ROW_H
    ny0, ny1 = tech.NMOS_Y0, tech.NMOS_Y0 + WN
    py0, py1 = tech.PMOS_Y1 - WP, tech.PMOS_Y1
    x = {k: v[0] for k, v in COLS.items()}

    # ---- diffusion chains (x of first and last strip)
    n_chains = [(x["MD"] - SD, x["CK1"] + SD), (x["C1"] - SD, x["C2"] + SD), (x["CK2"] - SD, x["MDB"] + SD),
                (x["q1"] - SD, x["q4"] + SD), (x["o1"] - SD, x["o2"] + SD)]
    p_chains = [(x["CK1"] - SD, x["CK2"] + SD), (x["q1"] - SD, x["q4"] + SD), (x["o1"] - SD, x["o2"] + SD)]
    for a, b in n_chains:
        s.rect("Activ", a - EXT, ny0, b + EXT, ny1)
    for a, b in p_chains:
        s.rect("Activ", a - EXT, py0, b + EXT, py1)

    # ---- gates
    for k, (xc, net, yp, rows) in COLS.items():
        top = py1 + GATE_EXT if "p" in rows else yp
        s.rect("GatPoly", xc - L / 2, ny0 - GATE_EXT, xc + L / 2, top)
        s.poly_contact(xc, yp)

    # ---- contact strips: (x, row) -> net
    S_X, SB_X = x["C1"] - SD, x["C2"] + SD   # S and SB strips: N and P at the same x
    strips = {
        (x["MD"] - SD, "n"): "X", (x["CK1"] - SD, "n"): "Y", (x["CK1"] + SD, "n"): "VSS",
        (S_X, "n"): "S", (x["C1"] + SD, "n"): "X", (x["C2"] - SD, "n"): "XB", (SB_X, "n"): "SB",
        (x["CK2"] - SD, "n"): "VSS", (x["CK2"] + SD, "n"): "Y", (x["MDB"] + SD, "n"): "XB",
        (x["CK1"] - SD, "p"): "VDD", (S_X, "p"): "S", (x["MM"], "p"): "VDD", (SB_X, "p"): "SB",
        (x["CK2"] + SD, "p"): "VDD",
        # latch
        (x["q1"] - SD, "n"): "L", (x["q2"] + SD, "n"): "VSS", (x["q4"] + SD, "n"): "LB",
        (x["q1"] - SD, "p"): "VDD", (x["q1"] + SD, "p"): "L", (x["q2"] + SD, "p"): "VDD",
        (x["q3"] + SD, "p"): "LB", (x["q4"] + SD, "p"): "VDD",
        # output inverters
        (x["o1"] - SD, "n"): "QN", (x["o1"] + SD, "n"): "VSS", (x["o2"] + SD, "n"): "Q",
        (x["o1"] - SD, "p"): "QN", (x["o1"] + SD, "p"): "VDD", (x["o2"] + SD, "p"): "Q",
    }
    m1 = {}
    for (xs, row), net in strips.items():
        y0, y1 = (ny0, ny1) if row == "n" else (py0, py1)
        m1[(xs, row)] = s.contact_strip(xs, y0, y1)

    def strip_to(xs, row, y):
        b0, b1 = m1[(xs, row)]
        s.m1v(xs, min(b0, y), max(b1, y))

    # supplies
    for (xs, row), net in strips.items():
        if net == "VSS":
            strip_to(xs, row, 0)
        elif net == "VDD":
            strip_to(xs, row, H)
    # N and P strips of one net at the same x joined through the band
    for xs in (S_X, SB_X, x["o1"] - SD, x["o2"] + SD):
        s.m1v(xs, m1[(xs, "n")][0], m1[(xs, "p")][1])
    # MM gate to VDD: its pad (1.50) up to the VDD strip above it
    s.m1v(x["MM"], COLS["MM"][2] - CONT / 2 - M1_END, H)
    # LB: latch N strip (right of q4) joined to the latch P strip (right of q3) by a jog in the band
    xn, xp = x["q4"] + SD, x["q3"] + SD
    yj = 1.58
    strip_to(xn, "n", yj + M1_W / 2)
    strip_to(xp, "p", yj - M1_W / 2)
    s.rect("Metal1", xp - M1_W / 2, yj - M1_W / 2, xn + M1_W / 2, yj + M1_W / 2)

    # ---- Metal2 nets: points (x, kind): 'n'/'p' strip, 'g' gate pad
    nets = {
        "X": [(x["MD"] - SD, "n"), (x["C1"] + SD, "n")],
        "XB": [(x["C2"] - SD, "n"), (x["MDB"] + SD, "n")],
        "Y": [(x["CK1"] - SD, "n"), (x["CK2"] + SD, "n")],
        "CLK": [(x["CK1"], "g"), (x["CK2"], "g")],
        "L": [(x["MDB"], "g"), (x["q1"] - SD, "n"), (x["q1"] + SD, "p"), (x["q3"], "g"), (x["o1"], "g")],
        "S": [(S_X, "p"), (x["C2"], "g"), (x["q1"], "g")],
        "SB": [(x["C1"], "g"), (SB_X, "p"), (x["q4"], "g")],
        "LB": [(x["MD"], "g"), (x["q2"], "g"), (xp, "p"), (x["o2"], "g")],
    }
    gate_y = {v[0]: v[2] for v in COLS.values()}
    for net, pts in nets.items():
        y = T[net]
        xs_ = []
        for xc, kind in pts:
            if kind == "g":
                yp = gate_y[xc]
                lo, hi = min(yp, y) - 0.13, max(yp, y) + 0.13
                if hi - lo < M1_MIN_LEN:     # M1.d: lengthen away from the row it does not need
                    if yp >= 2.0:
                        hi = lo + M1_MIN_LEN
                    else:
                        lo = hi - M1_MIN_LEN
                s.m1v(xc, lo, hi)
            elif (xc, kind) != (S_X, "p") and (xc, kind) != (SB_X, "p"):
                strip_to(xc, kind, y)
            s.via1(xc, y)
            xs_.append(xc)
        s.m2h(y, min(xs_) - 0.145, max(xs_) + 0.145)

    # clock from the spine (PHI0) onto the CLK track
    xsp = s.spine(0, "CLK")
    s.via2(xsp, T["CLK"])
    s.m2h(T["CLK"], xsp - 0.145, x["CK1"])
    # output Q on the data-out abutment point
    xq = x["o2"] + SD
    s.via1(xq, tech.DATA_Y)
    s.data_out("Q", xq - 0.52)      # long enough for M2.d (area)

    # marks for the generic damaged-copy tests and the SABL ones
    s.mark("X_cont", x["MD"], COLS["MD"][2])            # only contact of MD's gate (net LB at MD)
    s.mark("X_m1", S_X, 1.75)                            # Metal1 joining the S rail's N and P strips
    s.mark("MM_gate", x["MM"], (ny0 + ny1) / 2)          # always-on middle transistor's gate
    s.mark("MDB_gate", x["MDB"], (ny0 + ny1) / 2)        # one pull-down branch (DB side)
    s.mark("MDB_pad", x["MDB"], COLS["MDB"][2])
    return s


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write(out)
    print(f"[{NAME}] layout: wrote {out}")
