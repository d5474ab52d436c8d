# One-off: wrote the first cedar_sabl_div2.sch from this device table with tools/new_sch.py (the .sch is the source now).
import sys
sys.path.insert(0, "tools")
from new_sch import sch
WN, WP = 0.8, 1.0
devices = [
    # SABL sense-amplifier stage (one clock, pre-charged S/SB, cross-coupled pair)
    ("MPC1", "p", "S", "CLK", "VDD", WP),    # pre-charge S
    ("MPC2", "p", "SB", "CLK", "VDD", WP),   # pre-charge SB
    ("MP1", "p", "S", "SB", "VDD", WP),      # cross-coupled PMOS
    ("MP2", "p", "SB", "S", "VDD", WP),
    ("MN1", "n", "S", "SB", "X", WN),        # cross-coupled NMOS onto the DPDN nodes
    ("MN2", "n", "SB", "S", "XB", WN),
    ("MM", "n", "X", "VDD", "XB", WN),       # always-on middle transistor between X and XB
    ("MD", "n", "X", "LB", "Y", WN),         # DPDN true branch: D = QB (divide-by-two)
    ("MDB", "n", "XB", "L", "Y", WN),        # DPDN false branch: DB = Q (rail swap)
    ("MCK1", "n", "Y", "CLK", "VSS", WN),    # clocked foot, split in two mirrored halves
    ("MCK2", "n", "Y", "CLK", "VSS", WN),    # (one beside each pull-down branch: symmetric layout)
    # static NAND SR latch on S/SB (active low set/reset)
    ("MLP1", "p", "L", "S", "VDD", WP),
    ("MLP2", "p", "L", "LB", "VDD", WP),
    ("MLN1", "n", "L", "S", "l1", WN),
    ("MLN2", "n", "l1", "LB", "VSS", WN),
    ("MLP3", "p", "LB", "SB", "VDD", WP),
    ("MLP4", "p", "LB", "L", "VDD", WP),
    ("MLN3", "n", "LB", "SB", "l2", WN),
    ("MLN4", "n", "l2", "L", "VSS", WN),
    # output inverter on QB (drives the pin QO = Q) and its twin on Q (equal latch loads)
    ("MOP", "p", "Q", "LB", "VDD", WP),
    ("MON", "n", "Q", "LB", "VSS", WN),
    ("MOPB", "p", "QN", "L", "VDD", WP),
    ("MONB", "n", "QN", "L", "VSS", WN),
]
ports = [("CLK", "in"), ("Q", "out"), ("VDD", "io"), ("VSS", "io")]
open("cells/cedar_sabl_div2/cedar_sabl_div2.sch", "w").write(sch(devices, ports))
