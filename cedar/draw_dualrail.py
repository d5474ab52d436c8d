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
