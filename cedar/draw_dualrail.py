"""Device tables of the dual-rail cells (cedar_clkgen3, cedar_tdpl_inv, cedar_crtdpl_inv).

Used once to write each cell's first xschem schematic (`python -m cedar.draw_dualrail sch <cell>`);
after that the .sch is the source.  Tuples: (name, kind n/p, drain, gate, source, width um), L=0.13.
"""
import sys
from pathlib import Path


def inv(n, a, y, wn=0.5, wp=0.8):
    return [(f"MP{n}", "p", y, a, "VDD", wp), (f"MN{n}", "n", y, a, "VSS", wn)]


def nand2(n, a, b, y, wn=0.8, wp=0.8):
    return [(f"MP{n}a", "p", y, a, "VDD", wp), (f"MP{n}b", "p", y, b, "VDD", wp),
            (f"MN{n}a", "n", y, a, f"x{n}", wn), (f"MN{n}b", "n", f"x{n}", b, "VSS", wn)]


def nor2(n, a, b, y, wn=0.8, wp=2.0):
    return [(f"MP{n}a", "p", f"x{n}", a, "VDD", wp), (f"MP{n}b", "p", y, b, f"x{n}", wp),
            (f"MN{n}a", "n", y, a, "VSS", wn), (f"MN{n}b", "n", y, b, "VSS", wn)]


def clkgen3():
    d = []
    d += inv("I0", "CLK", "c0b") + inv("I1", "c0b", "c0")
    prev = "c0"
    for k in range(1, 16):                     # delay chain d1..d15 (tau = one stage)
        d += inv(f"D{k}", prev, f"d{k}", 0.3, 0.45)
        prev = f"d{k}"
    # PRE (active low) = NAND(d6, d11): low from ~6 tau to ~11 tau after the CLK rise
    d += nand2("G1", "d6", "d11", "pre_i") + inv("B1", "pre_i", "pre_ib") + inv("B2", "pre_ib", "PRE_B", 1.0, 1.6)
    # EVAL = NOR(c0b, d15): high from ~15 tau after the rise until the CLK fall
    d += nor2("G2", "c0b", "d15", "ev_i") + inv("B3", "ev_i", "ev_ib") + inv("B4", "ev_ib", "EVAL", 1.0, 1.6)
    # DIS = NOR(c0, d4): high from ~4 tau after the CLK fall until the CLK rise; DIS_B its complement
    d += nor2("G3", "c0", "d4", "dis_i") + inv("B5", "dis_i", "DIS_B", 1.0, 1.6) + inv("B6", "DIS_B", "DIS", 1.0, 1.6)
    ports = [("CLK", "in"), ("PRE_B", "out"), ("EVAL", "out"), ("DIS", "out"), ("DIS_B", "out"),
             ("VDD", "io"), ("VSS", "io")]
    return d, ports


def tdpl_inv():
    d = [
        ("MP1", "p", "Y", "PRE_B", "VDD", 1.0),    # pre-charge Y
        ("MP2", "p", "Y_B", "PRE_B", "VDD", 1.0),  # pre-charge Y_B
        ("MN1", "n", "Y", "A", "nA", 0.8),         # evaluate: A pulls Y low
        ("MN2", "n", "Y_B", "A_B", "nB", 0.8),     # evaluate: A_B pulls Y_B low
        ("MN3A", "n", "nA", "EVAL", "VSS", 0.8),   # evaluate foot, one per rail (mirror-symmetric)
        ("MN3B", "n", "nB", "EVAL", "VSS", 0.8),
        ("MN4", "n", "Y", "DIS", "VSS", 0.8),      # discharge Y
        ("MN5", "n", "Y_B", "DIS", "VSS", 0.8),    # discharge Y_B
    ]
    ports = [("A", "in"), ("A_B", "in"), ("PRE_B", "in"), ("EVAL", "in"), ("DIS", "in"),
             ("Y", "out"), ("Y_B", "out"), ("VDD", "io"), ("VSS", "io")]
    return d, ports


def crtdpl_inv():
    d = [
        ("MPR", "p", "Y", "EQ_B", "Y_B", 1.0),     # recycling PMOS between the outputs
        ("MPK1", "p", "Y", "Y_B", "VDD", 0.5),     # cross-coupled restore of the high level
        ("MPK2", "p", "Y_B", "Y", "VDD", 0.5),
        ("MN1", "n", "Y", "A", "nA", 0.8),
        ("MN2", "n", "Y_B", "A_B", "nB", 0.8),
        ("MN3A", "n", "nA", "EVAL", "VSS", 0.8),
        ("MN3B", "n", "nB", "EVAL", "VSS", 0.8),
    ]
    ports = [("A", "in"), ("A_B", "in"), ("EQ_B", "in"), ("EVAL", "in"),
             ("Y", "out"), ("Y_B", "out"), ("VDD", "io"), ("VSS", "io")]
    return d, ports


CELLS = {"cedar_clkgen3": clkgen3, "cedar_tdpl_inv": tdpl_inv, "cedar_crtdpl_inv": crtdpl_inv}

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
    from new_sch import sch
    cell = sys.argv[2]
    devs, ports = CELLS[cell]()
    Path(f"cells/{cell}/{cell}.sch").write_text(sch(devs, ports))


# ---------------------------------------------------------------------------------------------
# Row compiler: static CMOS gates on the CEDAR template, one device row each for NMOS and PMOS.
# A group is one diffusion island (both rows): columns alternate strip / gate / strip ...
# strip = (n_net, p_net) (None: uncontacted), gate = net (poly runs through both rows, one poly
# contact at PAD_Y in the band).  Groups are 0.76 apart (one empty column).  Every net that spans
# more than one column gets a horizontal Metal2 track (left-edge assignment over TRACKS); a column
# reaches its track with a vertical Metal1 line (gate columns: anywhere; strip columns: inside
# the part of the column its own row owns).  Spine pins land on the track with a Via2.
PITCH = 0.38
PAD_Y = 1.76
TRACKS = (0.60, 1.01, 1.42, 1.83, 2.24, 2.65, 3.06)
M1_LO, M1_HI = 0.40, 3.38            # 0.18 clear of the rails
N_RANGE, P_RANGE = (0.545, 1.45), (2.06, 3.235)
FULL_RANGE = (0.545, 3.235)
LAND = 0.145                          # half the via landing along the track/column
M1_MIN_LEN = 0.60                     # M1.d area 0.09 with a 0.16 line
M2_MIN_LEN = 0.75                     # M2.d area 0.144 with a 0.20 line


def _g(v, d):
    """Snap outward to the 5 nm grid (d = -1 down, +1 up)."""
    import math
    return (math.floor(v / 0.005 + 1e-6) if d < 0 else math.ceil(v / 0.005 - 1e-6)) * 0.005


def inv_pair(ia, oa, ib, ob, wn, wp):
    return dict(wn=wn, wp=wp, cols=[(oa, oa), ia, ("VSS", "VDD"), ib, (ob, ob)])


def inv_single(i, o, wn, wp):
    return dict(wn=wn, wp=wp, cols=[("VSS", "VDD"), i, (o, o)])


def inv_2f(i, o, wn, wp):
    """Inverter of total width wn/wp drawn as two fingers."""
    return dict(wn=wn / 2, wp=wp / 2, cols=[(o, o), i, ("VSS", "VDD"), i, (o, o)])


def nand2_g(a, b, y, wn, wp):
    """a next to the output in the NMOS stack (drain y), b next to VSS."""
    return dict(wn=wn, wp=wp, cols=[(y, y), a, (None, "VDD"), b, ("VSS", y)])


def nor2_2f(a, b, y, x, wn, wp):
    """NOR2, PMOS a from VDD to x, b from x to y; two fingers (each wn/2, wp/2); x joined on a track."""
    return dict(wn=wn / 2, wp=wp / 2, cols=[(y, "VDD"), a, ("VSS", x), b, (y, y), b, ("VSS", x), a, (y, "VDD")])


class RowCompiler:
    def __init__(self, slice_, groups, x0=0.40, spine=None, labels=None):
        """spine: {net: k} phase k on the Metal3 spine; labels: {net: text} Metal2 pins."""
        self.s, self.groups, self.x0 = slice_, groups, x0
        self.spine = spine or {}
        self.labels = labels or {}

    @staticmethod
    def extent(groups, x0=0.40):
        x = x0
        for g in groups:
            x += PITCH * (len(g["cols"]) - 1) + 2 * PITCH
        return x - 2 * PITCH

    def draw(self):
        from cedar import tech
        from cedar.draw import GATE_EXT
        s, H = self.s, tech.ROW_H
        L = 0.13
        pins = {}                      # net -> list of (x, range, kind)
        cols = []                      # (x, kind, data, group)
        x = self.x0
        for g in self.groups:
            ny0, ny1 = tech.NMOS_Y0, tech.NMOS_Y0 + g["wn"]
            py0, py1 = tech.PMOS_Y1 - g["wp"], tech.PMOS_Y1
            assert ny1 <= 1.28 + 1e-9 and py0 >= 2.26 - 1e-9, "device too wide for the template rows"
            xa = x
            for c in g["cols"]:
                cols.append((x, c, (ny0, ny1, py0, py1)))
                x += PITCH
            xb = x - PITCH
            s.rect("Activ", xa - 0.15, ny0, xb + 0.15, ny1)
            s.rect("Activ", xb + 0.15, py0, xa - 0.15, py1)
            x = xb + 2 * PITCH
        self.width_needed = x - 2 * PITCH + 0.40
        m1 = {}                        # column x -> list of [y0, y1, net] vertical M1 pieces
        for x, c, (ny0, ny1, py0, py1) in cols:
            if isinstance(c, tuple):
                nn, pn = c
                pieces = []
                if nn is not None:
                    a, b = s.contact_strip(x, ny0, ny1)
                    pieces.append([a, b, nn, "n"])
                if pn is not None:
                    a, b = s.contact_strip(x, py0 + (0.12 if pn == "VDD" else 0.0), py1)
                    pieces.append([a, b, pn, "p"])
                if nn is not None and nn == pn and nn not in ("VDD", "VSS"):
                    pieces = [[pieces[0][0], pieces[1][1], nn, "f"]]
                for p in pieces:
                    if p[2] == "VSS":
                        p[0] = 0.0
                    if p[2] == "VDD":
                        p[1] = H
                    if p[2] not in ("VDD", "VSS"):
                        rng = {"n": N_RANGE, "p": P_RANGE, "f": FULL_RANGE}[p[3]]
                        pins.setdefault(p[2], []).append((x, rng))
                m1[x] = pieces
            else:
                s.rect("GatPoly", x - L / 2, ny0 - GATE_EXT, x + L / 2, py1 + GATE_EXT)
                s.poly_contact(x, PAD_Y)
                m1[x] = [[PAD_Y - 0.13, PAD_Y + 0.13, c, "g"]]
                pins.setdefault(c, []).append((x, FULL_RANGE))
        for net, k in self.spine.items():
            pins.setdefault(net, []).append((tech.spine_x(k), FULL_RANGE, "spine"))
        for net in self.labels:
            pins.setdefault(net, [])
        # ---- track assignment (left edge)
        nets = []
        for net, pl in pins.items():
            xs_ = sorted({p[0] for p in pl})
            if len(xs_) < 2 and net not in self.labels and net not in self.spine:
                continue
            lo = max(p[1][0] for p in pl)
            hi = min(p[1][1] for p in pl)
            a, b = min(xs_) - LAND, max(xs_) + LAND
            if b - a < M2_MIN_LEN:                   # M2.d area
                c = (a + b) / 2
                a, b = _g(c - M2_MIN_LEN / 2, -1), _g(c + M2_MIN_LEN / 2, 1)
            nets.append((a, b, net, lo, hi, pl))
        nets.sort()
        used = {t: [] for t in TRACKS}
        self.track = {}
        self.pin_x = {net: pl[0][0] for net, pl in pins.items() if pl}
        for a, b, net, lo, hi, pl in nets:
            xs_ = sorted(p[0] for p in pl if len(p) == 2)
            for u, v in zip(xs_, xs_[1:]):
                assert v - u > PITCH + 1e-6 or v == u, f"{net}: pins on adjacent columns {u} {v}"
            ok = [t for t in TRACKS if lo - 1e-9 <= t <= hi + 1e-9
                  and all(b + 0.21 <= c or d + 0.21 <= a for c, d in used[t])]
            if not ok:
                raise RuntimeError(f"no Metal2 track for {net} ({a:.2f}..{b:.2f}, y {lo}..{hi})")
            t = ok[0]
            used[t].append((a, b))
            self.track[net] = t
            s.m2h(t, a, b)
            for p in pl:
                if len(p) == 3:
                    s.via2(p[0], t)
                else:
                    s.via1(p[0], t)
                    for piece in m1[p[0]]:
                        if piece[2] == net:
                            piece[0] = min(piece[0], t - LAND)
                            piece[1] = max(piece[1], t + LAND)
        # ---- vertical Metal1 (minimum length for M1.d), checked against the column's other pieces
        for x, pieces in m1.items():
            for p in pieces:
                if p[1] - p[0] < M1_MIN_LEN:
                    grow = M1_MIN_LEN - (p[1] - p[0])
                    if p[3] == "n":
                        p[0] = max(M1_LO, p[0] - grow)
                        p[1] = p[0] + M1_MIN_LEN
                    elif p[3] == "p":
                        p[1] = min(M1_HI, p[1] + grow)
                        p[0] = p[1] - M1_MIN_LEN
                    else:
                        p[0] -= grow / 2
                        p[1] += grow / 2
                s.m1v(x, _g(p[0], -1), _g(p[1], 1))
            if len(pieces) == 2:
                assert pieces[1][0] - pieces[0][1] >= 0.18 - 1e-9, f"M1 pieces collide at x={x}"
        return self
