"""Layout generator for cedar_clkgen3: three-phase clock generator slice on the CEDAR template.

Usage: python cells/cedar_clkgen3/layout.py OUT.gds

One row (3.78 um), drawn by cedar.draw_dualrail.RowCompiler: static gates as diffusion islands,
every multi-column net on a Metal2 track, the four phases on the Metal3 spine
(PHI0 = PRE_B x 0.96, PHI1 = EVAL 1.44, PHI2 = DIS 1.92, PHI3 = DIS_B 2.40).  CLK is a Metal3 pin (pad over a Via2 on its Metal2 track).
Order left to right: output drivers (next to the spine), the three decoding gates, the input
inverters, the delay chain d1..d15.  Wide devices (drivers, NOR PMOS) are two fingers.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cedar import tech  # noqa: E402
from cedar.draw import Slice  # noqa: E402
from cedar.draw_dualrail import RowCompiler, inv_pair, inv_single, inv_2f, nand2_g, nor2_2f  # noqa: E402

NAME = "cedar_clkgen3"
SPINE = {"PRE_B": 0, "EVAL": 1, "DIS": 2, "DIS_B": 3}


def groups():
    pre, dis = "PRE_B", "DIS"
    g = [inv_2f("DIS_B", dis, 1.0, 1.6),            # B6
         inv_2f("dis_i", "DIS_B", 1.0, 1.6),         # B5
         inv_2f("ev_ib", "EVAL", 1.0, 1.6),          # B4
         inv_2f("pre_ib", pre, 1.0, 1.6),            # B2
         inv_pair("pre_i", "pre_ib", "ev_i", "ev_ib", 0.5, 0.8),   # B1, B3
         nor2_2f("c0", "d4", "dis_i", "xG3", 0.8, 2.0),             # G3
         nor2_2f("c0b", "d15", "ev_i", "xG2", 0.8, 2.0),            # G2
         nand2_g("d6", "d11", "pre_i", 0.8, 0.8),                   # G1
         inv_pair("CLK", "c0b", "c0b", "c0", 0.5, 0.8)]             # I0, I1
    prev = "c0"
    for k in range(1, 15, 2):
        g.append(inv_pair(prev, f"d{k}", f"d{k}", f"d{k+1}", 0.3, 0.45))
        prev = f"d{k+1}"
    g.append(inv_single(prev, "d15", 0.3, 0.45))
    return g


def build(name=NAME):
    gs = groups()
    w = RowCompiler.extent(gs) + 0.40
    width = round(-(-w // tech.SITE_W) * tech.SITE_W, 3)
    s = Slice(name, width)
    s.rails_and_taps()
    rc = RowCompiler(s, gs, spine=SPINE, labels={"CLK": "CLK"}).draw()
    for net, k in SPINE.items():
        s.spine(k, net)
    # CLK pin: a Metal3 pad over the input inverter's gate (Via2 onto its Metal2 track), so the router
    # reaches it from above instead of squeezing a landing between the Metal2 tracks around it
    t = rc.track["CLK"]
    x = rc.pin_x["CLK"]
    s.via2(x, t, m3_horizontal=True)
    pad = (x - tech.M2_MIN_LEN / 2, t - tech.SPINE_W / 2, x + tech.M2_MIN_LEN / 2, t + tech.SPINE_W / 2)
    s.rect("Metal3", *pad)
    s.label("Metal3", "CLK", x, t, pad)
    s.mark("CLK", rc.pin_x["CLK"], t)
    return s


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write(out)
    print(f"[{NAME}] layout: wrote {out}")
