"""Layout generator for cedar_presc23_ctl: the 2/3 prescaler's control slice.

Usage: python cells/cedar_presc23_ctl/layout.py OUT.gds

Left to right: the SABL sense amplifier (pre-charge and cross-coupled PMOS over the
cross-coupled NMOS), the dual-rail pull-down network with the always-on middle transistor and
the clocked foot (NMOS only), then the static gates: CLK and MC inverters, A inverter, the two
output inverters of the gate, and the NOR that forms DB (data-out point, to the second flip-flop's
D).  Drawn and routed by cedar.rowgen from the column list below.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cedar import rowgen  # noqa: E402

NAME = "cedar_presc23_ctl"
WN, WP, WM = 0.8, 1.0, 0.3


def n(g, name, w=WN):
    return (g, w, name)


def p(g, name, w=WP):
    return (g, w, name)


COLUMNS = [
    # static inverters making CKB, MCB and AB
    ("s", "CKB", "CKB"), ("g", n("CLK", "MNCK"), p("CLK", "MPCK")), ("s", "VSS", "VDD"),
    ("g", n("MC", "MNMC"), p("MC", "MPMC")), ("s", "MCB", "MCB"),
    ("s", "AB", "AB"), ("g", n("A", "MNA"), p("A", "MPA")), ("s", "VSS", "VDD"),
    # dual-rail pull-down network (NMOS only): foot, fully connected AND/NAND, middle device
    ("s", "M", None), ("g", n("MCB", "MNB2"), None), ("s", "S2", None), ("g", n("AB", "MNA2"), None),
    ("s", "N1", None), ("g", n("MC", "MNB1"), None), ("s", "M", None), ("g", n("CKB", "MNF"), None),
    ("s", "VSS", None),
    ("s", "N1", None), ("g", n("A", "MNA1"), None), ("s", "S1", None), ("g", n("VDD", "MNM", WM), None),
    ("s", "S2", None),
    # sense amplifier: pre-charge and cross-coupled PMOS over the cross-coupled NMOS
    ("s", "OUTB", "OUTB"), ("g", n("OUT", "MNX2"), p("OUT", "MPX2")), ("s", "S2", "VDD"),
    ("g", None, p("CKB", "MPP1")), ("s", "OUT", "OUT"), ("g", n("OUTB", "MNX1"), p("OUTB", "MPX1")),
    ("s", "S1", "VDD"), ("g", None, p("CKB", "MPP2")), ("s", None, "OUTB"),
    # output inverters and the NOR forming DB
    ("s", "Y", "Y"), ("g", n("OUT", "MNY"), p("OUT", "MPY")), ("s", "VSS", "VDD"),
    ("g", n("OUTB", "MNYB"), p("OUTB", "MPYB")), ("s", "YB", "YB"),
    ("s", "VSS", "VDD"),
    ("g", n("B", "MNN1"), p("B", "MPN1")), ("s", "DB", "~"), ("g", n("Y", "MNN2"), p("Y", "MPN2")),
    ("s", "VSS", "DB"),
]
PORTS = {"CLK": ("spine", 0), "DB": ("out",), "MC": ("pin",), "A": ("pin",), "B": ("pin",), "YB": ("pin",)}


def build(name=NAME):
    return rowgen.build(name, COLUMNS, PORTS)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    s = build()
    s.write(out)
    print(f"[{NAME}] layout: wrote {out} ({s.width:.2f} x {s.height:.2f} um), tracks {s.track_of}")
