"""Layout generator for cedar_tspc_div2: TSPC D flip-flop closed as a divide-by-two slice.

Usage: python cells/cedar_tspc_div2/layout.py OUT.gds

Devices are drawn directly (Activ, GatPoly, pSD, NWell) with shared diffusion, on the CEDAR
slice template (cedar.tech).  Column plan (gate columns c1..c6, x in um):

  NMOS  Y |c1:X | n2 |c2:CLK| VSS |c3:QB| X  ||  QB |c4:CLK| n3 |c5:Y | VSS |c6:QB| Q
  PMOS         X |c2:CLK| n1 |c3:QB| VDD |c4:CLK| Y  ||  QB |c5:Y | VDD |c6:QB| Q

Every contacted diffusion has a vertical Metal1 strip; every gate a poly contact in the band
between the rows.  Horizontal connections run on four Metal2 tracks T1..T4; the clock arrives
on the Metal3 spine (PHI0) through a Via2 onto T2, the output Q leaves on the Metal2 data-out
abutment point at the right edge.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cedar import tech  # noqa: E402
from cedar.draw import Slice, GATE_EXT  # noqa: E402

NAME = "cedar_tspc_div2"
L = 0.13            # gate length (sg13_lv L = 0.13 um)
WN, WP = 0.80, 1.00  # device widths, as in the schematic
SD = 0.38           # gate centre to the centre of its contact strip
WIDTH = 13 * tech.SITE_W   # 6.24 um

# gate columns
C = {1: 0.68, 2: 1.44, 3: 2.20, 4: 3.47, 5: 4.74, 6: 5.50}
# Metal2 tracks (y) for the horizontal nets
T = {"Y": 0.86, "CLK": 1.50, "X": 2.02, "QB": 2.52}
PAD_LO, PAD_HI = 1.50, 2.02   # poly-contact centres (band between the device rows)


def build(name=NAME, data_input=False):
    """data_input=False: divide-by-two (stage 1 fed from QB).  True: the D flip-flop cedar_tspc_dff
    (stage 1 fed from pin D on the template's data-in point)."""
    s = Slice(name, WIDTH)
    s.rails_and_taps()
    ny0, ny1 = tech.NMOS_Y0, tech.NMOS_Y0 + WN
    py0, py1 = tech.PMOS_Y1 - WP, tech.PMOS_Y1
    ext = 0.15    # Activ past the centre of an end contact strip (half contact + Cnt.c)

    # ---- diffusion (Activ); pSD over the PMOS row is part of the template
    s.rect("Activ", C[1] - SD - ext, ny0, C[3] + SD + ext, ny1)      # N chain 1: Y..X
    s.rect("Activ", C[4] - SD - ext, ny0, C[6] + SD + ext, ny1)      # N chain 2: QB..Q
    s.rect("Activ", C[2] - SD - ext, py0, C[4] + SD + ext, py1)      # P chain 1: X..Y
    s.rect("Activ", C[5] - SD - ext, py0, C[6] + SD + ext, py1)      # P chain 2: QB..Q

    # ---- gates: poly columns, with the pad (contact) in the band between the rows
    pads = {1: PAD_HI, 2: PAD_LO, 3: PAD_HI, 4: PAD_LO, 5: PAD_LO, 6: PAD_HI}
    for k, x in C.items():
        top = py1 + GATE_EXT if k != 1 else pads[k]
        s.rect("GatPoly", x - L / 2, ny0 - GATE_EXT, x + L / 2, top)
        s.poly_contact(x, pads[k])

    # ---- diffusion contact strips: (x, row, net)
    strips = [
        (C[1] - SD, "n", "Y"), (C[2] + SD, "n", "VSS"), (C[3] + SD, "n", "X"),
        (C[4] - SD, "n", "QB"), (C[5] + SD, "n", "VSS"), (C[6] + SD, "n", "Q"),
        (C[2] - SD, "p", "X"), (C[3] + SD, "p", "VDD"), (C[4] + SD, "p", "Y"),
        (C[5] - SD, "p", "QB"), (C[5] + SD, "p", "VDD"), (C[6] + SD, "p", "Q"),
    ]
    m1 = {}
    for x, row, net in strips:
        y0, y1 = (ny0, ny1) if row == "n" else (py0, py1)
        if (x, row) == (C[3] + SD, "p"):
            y0 += 0.12   # VDD strip kept clear of the X strip rising below it in the same column
        m1[(x, row)] = s.contact_strip(x, y0, y1)
    H = tech.ROW_H

    def strip_to(x, row, y):
        """Extend a strip's Metal1 to y (a rail or a track) and return nothing."""
        b0, b1 = m1[(x, row)]
        s.m1v(x, min(b0, y), max(b1, y))

    # supplies
    strip_to(C[2] + SD, "n", 0); strip_to(C[5] + SD, "n", 0)
    strip_to(C[3] + SD, "p", H); strip_to(C[5] + SD, "p", H)
    # Q: N and P strips joined by Metal1 through the band, then out on the data-out point
    xq = C[6] + SD
    s.m1v(xq, m1[(xq, "n")][0], m1[(xq, "p")][1])
    s.via1(xq, tech.DATA_Y)
    s.data_out("Q", xq - 0.48)

    # nets on Metal2 tracks: list of (x, kind) points, kind 'n'/'p' strip or 'g' gate pad
    nets = {
        "Y": [(C[1] - SD, "n"), (C[4] + SD, "p"), (C[5], "g")],
        "X": [(C[1], "g"), (C[2] - SD, "p"), (C[3] + SD, "n")],
        "QB": [(C[4] - SD, "n"), (C[5] - SD, "p"), (C[6], "g")] + ([] if data_input else [(C[3], "g")]),
        "CLK": [(C[2], "g"), (C[4], "g")],
    }
    for net, pts in nets.items():
        y = T[net]
        xs = []
        for x, kind in pts:
            if kind == "g":
                k = [k for k, v in C.items() if v == x][0]
                yp = pads[k]
                s.m1v(x, min(yp, y) - 0.30, max(yp, y) + 0.30)   # >= M1.d area
                if (x, net) == (C[1], "X"):
                    continue   # joined to the neighbouring X strip's via by Metal1 (V1.b)
            else:
                strip_to(x, kind, y)
            s.via1(x, y)
            xs.append(x)
        s.m2h(y, min(xs) - 0.145, max(xs) + 0.145)
    # X: the pad of c1 and the P strip next to it share the track; fill between their landings
    s.rect("Metal1", C[1] - 0.105, T["X"] - 0.145, C[2] - SD + 0.105, T["X"] + 0.145)
    if data_input:   # D: data-in stub at DATA_Y, Via1 at c3, Metal1 down to c3's gate contact
        s.data_in("D", C[3] + 0.145)
        s.via1(C[3], tech.DATA_Y)
        s.m1v(C[3], pads[3] - 0.13, tech.DATA_Y)
    # clock from the spine
    xs = s.spine(0, "CLK")
    s.via2(xs, T["CLK"])
    s.m2h(T["CLK"], xs - 0.145, C[2])

    # marks for the damaged-copy tests: X's first-stage node (Metal1 strip on the N side and
    # its only contact path to the track), and a single-contact node (the c1 gate contact of X)
    s.mark("X_m1", C[3] + SD, (T["X"] + ny1) / 2)        # Metal1 from the MN1 drain up to track X
    s.mark("X_cont", C[1], pads[1])                       # only contact of MN2's gate (node X)
    return s


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write(out)  # noqa
    print(f"[{NAME}] layout: wrote {out}")
