"""TDPL / CRTDPL flip-flops and their divide-by-two slices (issue 6): device tables and row layouts.

Structure (both styles; our reading of
"A Charge Recycling Three-Phase Dual-Rail Pre-Charge Logic Based Flip-Flop", section 3, and the TDPL flip-flop it cites):

  D -> two static inverters (in the cell) -> DB, DD  (dual-rail, static, complementary)
  I1  first dual-rail inverter, evaluates on EVAL (spine), outputs X, X_B (X = not D in EVAL)
  I2  second dual-rail inverter, evaluates on EVB = not EVAL (local inverter of EVAL in the cell),
      pre-charged (TDPL) / equalised (CRTDPL) while EVAL is high, inputs from I1; outputs Z, Z_B
  NAND intermediary: S_B = NAND3(Z, not Z_B, EVB), R_B = NAND3(Z_B, not Z, EVB): only a valid
      dual-rail pair (one rail high, one low) while EVB is high sets/resets the latch; the spacer
      states (1,1) and (0,0) and everything while I2 pre-charges give S_B = R_B = 1 (hold), never 0/0
  SR latch (two NAND2): Q = NAND(S_B, Q_B), Q_B = NAND(R_B, Q) holds the output.

I1 samples D in EVAL; at the EVAL fall I2 evaluates on I1's still-valid outputs and the latch takes
the value: the flip-flop is triggered by the falling edge of EVAL (i.e. of the input CLK).  I1 and
I2 are never in evaluation together, so the latch output (fed back to I1 in the divider) is
stable while I1 evaluates.  Later spacer states of I1 (TDPL: discharge (0,0) then pre-charge (1,1);
CRTDPL: equalised, restored (1,1)) at most drive I2 into (0,0) (dynamic, monotonic), which the
intermediary maps to hold.  CRTDPL: I1 never reaches (0,0) but passes VDD/2 while equalised, so I2
takes I1 through two static inverters (XN = not X) and its rails are held by the cross-coupled
restore PMOS.

Divide-by-two: the same cell with I1's inputs taken from the latch with the rails swapped
(DD -> Q_B, DB -> Q) instead of the data inverters.
Tuples: (name, kind n/p, drain, gate, source, width um), L = 0.13.
"""
from cedar import rowgen

WN_DR, WP_DR = 0.8, 1.0        # dual-rail inverters (as cedar_tdpl_inv / cedar_crtdpl_inv)
WN_S, WP_S = 0.5, 0.8          # static inverters
WN_G, WP_G = 0.6, 0.6          # NAND2/NAND3 (intermediary, latch)
WK = 0.5                       # CRTDPL restore PMOS


def _inv(n, a, y, wn=WN_S, wp=WP_S):
    return [(f"MP{n}", "p", y, a, "VDD", wp), (f"MN{n}", "n", y, a, "VSS", wn)]


def _nand3(n, a, b, c, y):
    """a next to the output in the NMOS stack, c next to VSS."""
    return [(f"MP{n}a", "p", y, a, "VDD", WP_G), (f"MP{n}b", "p", y, b, "VDD", WP_G),
            (f"MP{n}c", "p", y, c, "VDD", WP_G),
            (f"MN{n}a", "n", y, a, f"s{n}1", WN_G), (f"MN{n}b", "n", f"s{n}1", b, f"s{n}2", WN_G),
            (f"MN{n}c", "n", f"s{n}2", c, "VSS", WN_G)]


def _nand2(n, a, b, y):
    return [(f"MP{n}a", "p", y, a, "VDD", WP_G), (f"MP{n}b", "p", y, b, "VDD", WP_G),
            (f"MN{n}a", "n", y, a, f"s{n}", WN_G), (f"MN{n}b", "n", f"s{n}", b, "VSS", WN_G)]


def devices(style, div2=False):
    """style 'tdpl' or 'crtdpl'."""
    a, ab = ("Q_B", "Q") if div2 else ("DD", "DB")
    ev2 = "EVB"                    # I2 evaluates on the inverted clock
    d = [] if div2 else _inv("D1", "D", "DB") + _inv("D2", "DB", "DD")
    d += _inv("E", "EVAL", "EVB")
    if style == "tdpl":
        d += [("MP1", "p", "X", "PRE_B", "VDD", WP_DR), ("MP2", "p", "X_B", "PRE_B", "VDD", WP_DR),
              ("MN1", "n", "X", a, "n1a", WN_DR), ("MN2", "n", "X_B", ab, "n1b", WN_DR),
              ("MN3A", "n", "n1a", "EVAL", "VSS", WN_DR), ("MN3B", "n", "n1b", "EVAL", "VSS", WN_DR),
              ("MN4", "n", "X", "DIS", "VSS", WN_DR), ("MN5", "n", "X_B", "DIS", "VSS", WN_DR)]
        g2, g2b = "X", "X_B"           # I2 driven by I1 directly: Z = not X = D
        d += [("MP6", "p", "Z", ev2, "VDD", WP_DR), ("MP7", "p", "Z_B", ev2, "VDD", WP_DR)]
    else:
        d += [("MPR", "p", "X", "DIS_B", "X_B", WP_DR),
              ("MPK1", "p", "X", "X_B", "VDD", WK), ("MPK2", "p", "X_B", "X", "VDD", WK),
              ("MN1", "n", "X", a, "n1a", WN_DR), ("MN2", "n", "X_B", ab, "n1b", WN_DR),
              ("MN3A", "n", "n1a", "EVAL", "VSS", WN_DR), ("MN3B", "n", "n1b", "EVAL", "VSS", WN_DR)]
        d += _inv("XI", "X", "XN") + _inv("XBI", "X_B", "XBN")
        g2, g2b = "XBN", "XN"          # Z = not XBN = X_B... keep Z = D: Z pulled down by XBN = D_B
        d += [("MPR2", "p", "Z", ev2, "Z_B", WP_DR),
              ("MPK3", "p", "Z", "Z_B", "VDD", WK), ("MPK4", "p", "Z_B", "Z", "VDD", WK)]
    # I2 pull-down: rail Z through gate g2, rail Z_B through g2b, feet on the inverted clock
    d += [("MN6", "n", "Z", g2, "n2a", WN_DR), ("MN7", "n", "Z_B", g2b, "n2b", WN_DR),
          ("MN8A", "n", "n2a", ev2, "VSS", WN_DR), ("MN8B", "n", "n2b", ev2, "VSS", WN_DR)]
    d += _inv("ZI", "Z", "ZN") + _inv("ZBI", "Z_B", "ZBN")
    d += _nand3("S", "Z", "ZBN", "EVB", "S_B") + _nand3("R", "Z_B", "ZN", "EVB", "R_B")
    d += _nand2("L1", "S_B", "Q_B", "Q") + _nand2("L2", "R_B", "Q", "Q_B")
    return d


def ports(style, div2=False):
    clk = [("PRE_B", "in"), ("EVAL", "in"), ("DIS", "in")] if style == "tdpl" else [("EVAL", "in"), ("DIS_B", "in")]
    p = ([] if div2 else [("D", "in")]) + clk + [("Q", "out"), ("Q_B", "out"), ("VDD", "io"), ("VSS", "io")]
    return p


DEFAULT_ORDER = ["din", "i1", "xinv", "einv", "i2", "zinv", "nand", "latch"]
ORDER = {("tdpl", True): ["i1", "einv", "i2", "latch", "nand", "zinv"], ("crtdpl", True): ["i1", "xinv", "einv", "i2", "latch", "nand", "zinv"]}
SPINE = {"PRE_B": 0, "EVAL": 1, "DIS": 2, "DIS_B": 3}


def _n(g, name, w):
    return (g, w, name)


def columns(style, div2=False, order=None):
    """Column list for cedar.rowgen (same devices as devices(); names match the schematic).
    order: block order (names of BLOCKS), default ORDER[(style, div2)]."""
    B = {}
    a, ab = ("Q_B", "Q") if div2 else ("DD", "DB")
    ev2 = "EVB"                    # I2 evaluates on the inverted clock
    N, P = WN_DR, WP_DR
    c = []  # noqa
    if not div2:
        B["din"] = [("s", "DB", "DB"), ("g", _n("D", "MND1", WN_S), _n("D", "MPD1", WP_S)), ("s", "VSS", "VDD"),
              ("g", _n("DB", "MND2", WN_S), _n("DB", "MPD2", WP_S)), ("s", "DD", "DD")]
    if style == "tdpl":
        # I1 pull-down, discharge; pre-charge PMOS (P only)
        B["i1"] = [("s", "VSS", None), ("g", _n("EVAL", "MN3A", N), None), ("s", "~", None),
              ("g", _n(a, "MN1", N), None), ("s", "X", None), ("g", _n("DIS", "MN4", N), None),
              ("s", "VSS", None), ("g", _n("DIS", "MN5", N), None), ("s", "X_B", None),
              ("g", _n(ab, "MN2", N), None), ("s", "~", None), ("g", _n("EVAL", "MN3B", N), None), ("s", "VSS", None),
              ("s", None, "X"), ("g", None, _n("PRE_B", "MP1", P)), ("s", None, "VDD"),
              ("g", None, _n("PRE_B", "MP2", P)), ("s", None, "X_B")]
        # EVAL inverter
        B["einv"] = [("s", "VSS", "VDD"), ("g", _n("EVAL", "MNE", WN_S), _n("EVAL", "MPE", WP_S)), ("s", "EVB", "EVB")]
        # I2: pull-down with feet on ev2, pre-charge PMOS on ev2 over the feet
        B["i2"] = [("s", "Z", None), ("g", _n("X", "MN6", N), None), ("s", "~", "Z"),
              ("g", _n(ev2, "MN8A", N), _n(ev2, "MP6", P)), ("s", "VSS", "VDD"),
              ("g", _n(ev2, "MN8B", N), _n(ev2, "MP7", P)), ("s", "~", "Z_B"),
              ("g", _n("X_B", "MN7", N), None), ("s", "Z_B", None)]
    else:
        B["i1"] = [("s", "X", None), ("g", _n(a, "MN1", N), None), ("s", "~", None), ("g", _n("EVAL", "MN3A", N), None),
              ("s", "VSS", None), ("g", _n("EVAL", "MN3B", N), None), ("s", "~", None),
              ("g", _n(ab, "MN2", N), None), ("s", "X_B", None),
              # recycling PMOS and restore pair (P only)
              ("s", None, "X"), ("g", None, _n("X_B", "MPK1", WK)), ("s", None, "VDD"),
              ("g", None, _n("X", "MPK2", WK)), ("s", None, "X_B"), ("g", None, _n("DIS_B", "MPR", P)),
              ("s", None, "X")]
        B["xinv"] = [("s", "XN", "XN"), ("g", _n("X", "MNXI", WN_S), _n("X", "MPXI", WP_S)), ("s", "VSS", "VDD"),
              ("g", _n("X_B", "MNXBI", WN_S), _n("X_B", "MPXBI", WP_S)), ("s", "XBN", "XBN")]
        B["einv"] = [("s", "VSS", "VDD"), ("g", _n("EVAL", "MNE", WN_S), _n("EVAL", "MPE", WP_S)), ("s", "EVB", "EVB")]
        B["i2"] = [("s", "Z", None), ("g", _n("XBN", "MN6", N), None), ("s", "~", None),
              ("g", _n(ev2, "MN8A", N), None), ("s", "VSS", None),
              ("g", _n(ev2, "MN8B", N), None), ("s", "~", None),
              ("g", _n("XN", "MN7", N), None), ("s", "Z_B", None),
              ("s", None, "Z"), ("g", None, _n("Z_B", "MPK3", WK)), ("s", None, "VDD"),
              ("g", None, _n("Z", "MPK4", WK)), ("s", None, "Z_B"), ("g", None, _n(ev2, "MPR2", P)),
              ("s", None, "Z")]
    # Z / Z_B inverters
    B["zinv"] = [("s", "ZN", "ZN"), ("g", _n("Z", "MNZI", WN_S), _n("Z", "MPZI", WP_S)), ("s", "VSS", "VDD"),
          ("g", _n("Z_B", "MNZBI", WN_S), _n("Z_B", "MPZBI", WP_S)), ("s", "ZBN", "ZBN")]
    # intermediary: NAND3 S_B (Z, ZBN, ev2) | NAND3 R_B (ev2, ZN, Z_B) mirrored, sharing VSS/VDD
    g = WN_G
    B["nand"] = [("s", "S_B", "S_B"), ("g", _n("Z", "MNSa", g), _n("Z", "MPSa", g)), ("s", "~", "VDD"),
          ("g", _n("ZBN", "MNSb", g), _n("ZBN", "MPSb", g)), ("s", "~", "S_B"),
          ("g", _n("EVB", "MNSc", g), _n("EVB", "MPSc", g)), ("s", "VSS", "VDD"),
          ("g", _n("EVB", "MNRc", g), _n("EVB", "MPRc", g)), ("s", "~", "R_B"),
          ("g", _n("ZN", "MNRb", g), _n("ZN", "MPRb", g)), ("s", "~", "VDD"),
          ("g", _n("Z_B", "MNRa", g), _n("Z_B", "MPRa", g)), ("s", "R_B", "R_B")]
    # SR latch: Q = NAND(S_B, Q_B) | Q_B = NAND(R_B, Q)
    B["latch"] = [("s", "Q", "Q"), ("g", _n("S_B", "MNL1a", g), _n("S_B", "MPL1a", g)), ("s", "~", "VDD"),
          ("g", _n("Q_B", "MNL1b", g), _n("Q_B", "MPL1b", g)), ("s", "VSS", "Q"),
          ("s", "VSS", "Q_B"), ("g", _n("Q", "MNL2b", g), _n("Q", "MPL2b", g)), ("s", "~", "VDD"),
          ("g", _n("R_B", "MNL2a", g), _n("R_B", "MPL2a", g)), ("s", "Q_B", "Q_B")]
    order = order or ORDER.get((style, div2)) or [k for k in DEFAULT_ORDER if k in B]
    for k in order:
        c += B[k]
    return c


def layout_ports(style, div2=False):
    p = {"EVAL": ("spine", 1)}
    if style == "tdpl":
        p.update(PRE_B=("spine", 0), DIS=("spine", 2))
    else:
        p.update(DIS_B=("spine", 3))
    p.update(Q=("out",), Q_B=("pin",))
    if not div2:
        p["D"] = ("in",)
    return p


def build(name, style, div2=False):
    s = rowgen.build(name, columns(style, div2), layout_ports(style, div2))
    close_m2_gaps(s)
    return s


def close_m2_gaps(s, gap=0.21):
    """Fill horizontal Metal2 gaps narrower than M2.b (0.21) left by cedar.rowgen between the Metal2
    landings of one Metal3-routed net (two vias of the same net 0.89 apart): a closing in x only.
    The router keeps different nets' Metal2 >= 0.21 apart on a track, so only same-net gaps close
    (LVS confirms it)."""
    import klayout.db as db
    li = s.li("Metal2")
    g = int(round(gap / s.layout.dbu))
    bands = {}
    for p in db.Region(s.cell.shapes(li)).merged().each():
        b = p.bbox()
        if p.is_box():
            bands.setdefault((b.bottom, b.top), []).append(b)
    for (y0, y1), boxes in bands.items():
        boxes.sort(key=lambda b: b.left)
        for a, b in zip(boxes, boxes[1:]):
            if 0 < b.left - a.right < g:
                s.cell.shapes(li).insert(db.Box(a.right, y0, b.left, y1))


CELLS = {"cedar_tdpl_dff": ("tdpl", False), "cedar_crtdpl_dff": ("crtdpl", False),
         "cedar_tdpl_div2": ("tdpl", True), "cedar_crtdpl_div2": ("crtdpl", True)}


def symbol(cell, style, div2):
    """xschem symbol text (box with the ports)."""
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           "L 4 -70 -130 70 -130 {}", "L 4 70 -130 70 130 {}", "L 4 70 130 -70 130 {}", "L 4 -70 130 -70 -130 {}"]
    yi = yo = -110
    for name, kind in ports(style, div2):
        if kind == "in":
            out += [f"L 4 -90 {yi} -70 {yi} {{}}", f"B 5 -92.5 {yi-2.5} -87.5 {yi+2.5} {{name={name} dir=in}}",
                    f"T {{{name}}} -65 {yi-6} 0 0 0.2 0.2 {{}}"]
            yi += 20
        elif kind == "out":
            out += [f"L 4 70 {yo} 90 {yo} {{}}", f"B 5 87.5 {yo-2.5} 92.5 {yo+2.5} {{name={name} dir=out}}",
                    f"T {{{name}}} 65 {yo-6} 0 1 0.2 0.2 {{}}"]
            yo += 20
        elif name == "VDD":
            out += ["L 4 0 -150 0 -130 {}", "B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}", "T {VDD} 5 -125 0 0 0.2 0.2 {}"]
        else:
            out += ["L 4 0 150 0 130 {}", "B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}", "T {VSS} 5 112 0 0 0.2 0.2 {}"]
    out += ["T {@symname} -65 115 0 0 0.2 0.2 {}", "T {@name} 75 -145 0 0 0.2 0.2 {}",
            f"T {{{style.upper()} {'div2' if div2 else 'DFF'}}} -40 -8 0 0 0.3 0.3 {{}}"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    # one-off: write the first .sch/.sym of the four cells (the .sch is the source afterwards)
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
    from new_sch import sch
    for cell in sys.argv[2:] if sys.argv[1:2] == ["sch"] else []:
        st, dv = CELLS[cell]
        d = Path("cells") / cell
        d.mkdir(parents=True, exist_ok=True)
        (d / f"{cell}.sch").write_text(sch(devices(st, dv), ports(st, dv)))
        (d / f"{cell}.sym").write_text(symbol(cell, st, dv))
