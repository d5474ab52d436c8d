"""One-off helper that writes a first xschem schematic from a device table.

The .sch it writes is the source of the cell from then on: edit it in xschem, do not
regenerate it.  Devices are placed on a grid and connected by net labels (lab_pin).
Usage: python tools/new_sch.py <cell> (table in the CELLS dict below)."""
import sys

NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}


def sch(devices, ports):
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, (name, kind, d, g, s, w) in enumerate(devices):
        x, y = 200 * (i % 6), 200 * (i // 6)
        pins = NMOS_PINS if kind == "n" else PMOS_PINS
        b = "VSS" if kind == "n" else "VDD"
        sym = "sg13g2_pr/sg13_lv_nmos.sym" if kind == "n" else "sg13g2_pr/sg13_lv_pmos.sym"
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}\nl=0.13u\nw={w}u\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        for pin, net in zip("DGSB", (d, g, s, b)):
            px, py = pins[pin]
            out.append(f"C {{lab_pin.sym}} {x+px} {y+py} 0 {1 if pin == 'G' else 0} {{name=l_{name}_{pin} lab={net}}}")
    for j, (lab, kind) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        out.append(f"C {{{sym}}} -200 {60*j} 0 0 {{name=p{j} lab={lab}}}")
    return "\n".join(out) + "\n"


CELLS = {
    # TSPC positive-edge D flip-flop with QB fed back to D (divide-by-two) and an output inverter.
    "cedar_tspc_div2": dict(
        devices=[
            # name kind  drain gate source width(um)
            ("MP1", "p", "n1", "QB", "VDD", 1.0),   # stage 1 (p-latch): D=QB
            ("MP2", "p", "X", "CLK", "n1", 1.0),
            ("MN1", "n", "X", "QB", "VSS", 0.8),
            ("MP3", "p", "Y", "CLK", "VDD", 1.0),   # stage 2 (pre-charged n-stage)
            ("MN2", "n", "Y", "X", "n2", 0.8),
            ("MN3", "n", "n2", "CLK", "VSS", 0.8),
            ("MP4", "p", "QB", "Y", "VDD", 1.0),    # stage 3 (n-latch)
            ("MN4", "n", "QB", "CLK", "n3", 0.8),
            ("MN5", "n", "n3", "Y", "VSS", 0.8),
            ("MPO", "p", "Q", "QB", "VDD", 1.0),    # output inverter
            ("MNO", "n", "Q", "QB", "VSS", 0.8),
        ],
        ports=[("CLK", "in"), ("Q", "out"), ("VDD", "io"), ("VSS", "io")],
    ),
}
# TSPC D flip-flop: the same devices, stage 1 driven from pin D instead of QB.
_dff = [(n, k, d, "D" if n in ("MP1", "MN1") else g, src, w) for n, k, d, g, src, w in CELLS["cedar_tspc_div2"]["devices"]]
CELLS["cedar_tspc_dff"] = dict(devices=_dff, ports=[("D", "in"), ("CLK", "in"), ("Q", "out"), ("VDD", "io"), ("VSS", "io")])

# 2/3 prescaler control slice: an SABL dual-rail AND/NAND gate (symmetric, fully connected pull-down
# network as A new approach for Reduced Design of Secure Differential Logic Gates for DPA Resistant
# Circuits, section II and Fig. 3, describes, always-on middle transistor) clocked by CKB (evaluates while CLK is
# low, when the TSPC stage 1 it feeds is transparent), static inverters making the complements, and
# the NOR that forms D of the second flip-flop: DB = NOR(B, A.MC).
CELLS["cedar_presc23_ctl"] = dict(
    devices=[
        ("MPCK", "p", "CKB", "CLK", "VDD", 1.0), ("MNCK", "n", "CKB", "CLK", "VSS", 0.8),    # CKB = !CLK
        ("MPMC", "p", "MCB", "MC", "VDD", 1.0), ("MNMC", "n", "MCB", "MC", "VSS", 0.8),      # MCB = !MC
        ("MPA", "p", "AB", "A", "VDD", 1.0), ("MNA", "n", "AB", "A", "VSS", 0.8),            # AB = !A
        # SABL sense amplifier: pre-charge, cross-coupled pair, always-on middle device, foot
        ("MPP1", "p", "OUT", "CKB", "VDD", 1.0), ("MPP2", "p", "OUTB", "CKB", "VDD", 1.0),
        ("MPX1", "p", "OUT", "OUTB", "VDD", 1.0), ("MPX2", "p", "OUTB", "OUT", "VDD", 1.0),
        ("MNX1", "n", "OUT", "OUTB", "S1", 0.8), ("MNX2", "n", "OUTB", "OUT", "S2", 0.8),
        ("MNM", "n", "S1", "VDD", "S2", 0.3),
        ("MNF", "n", "M", "CKB", "VSS", 0.8),
        # fully connected DPDN: S1 low when A.MC (AND), S2 low when AB + MCB (NAND)
        ("MNA1", "n", "S1", "A", "N1", 0.8), ("MNB1", "n", "N1", "MC", "M", 0.8),
        ("MNA2", "n", "S2", "AB", "N1", 0.8), ("MNB2", "n", "S2", "MCB", "M", 0.8),
        # output inverters (do not load the sense nodes with more than one gate each)
        ("MPY", "p", "Y", "OUT", "VDD", 1.0), ("MNY", "n", "Y", "OUT", "VSS", 0.8),          # Y = A.MC
        ("MPYB", "p", "YB", "OUTB", "VDD", 1.0), ("MNYB", "n", "YB", "OUTB", "VSS", 0.8),    # YB = !(A.MC)
        # DB = NOR(B, Y)
        ("MPN1", "p", "NP", "B", "VDD", 1.0), ("MPN2", "p", "DB", "Y", "NP", 1.0),
        ("MNN1", "n", "DB", "B", "VSS", 0.8), ("MNN2", "n", "DB", "Y", "VSS", 0.8),
    ],
    ports=[("CLK", "in"), ("MC", "in"), ("A", "in"), ("B", "in"), ("DB", "out"), ("YB", "out"), ("VDD", "io"), ("VSS", "io")],
)

if __name__ == "__main__":
    cell = sys.argv[1]
    open(f"cells/{cell}/{cell}.sch", "w").write(sch(**CELLS[cell]))
