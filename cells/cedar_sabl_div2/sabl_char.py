"""Leakage of cedar_sabl_div2 (extracted netlist) at a corner: tests/cases/sabl_leak.cir.

Usage: python cells/cedar_sabl_div2/sabl_char.py [tt|ss]  -> build/char/cedar_sabl_div2/leak_<corner>.json
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
from cedar.char import analyse, config as C  # noqa: E402
from cedar.sim import ngspice  # noqa: E402
from cedar.views import libbench as LB  # noqa: E402

CELL = "cedar_sabl_div2"
HOLDS = ["CLK high, state A", "CLK low, state A", "CLK high, state B", "CLK low, state B"]
EDGE_NS, START_NS = 0.05, 1.0


def clock(vdd, hold_ns):
    """(PWL text, hold end times s, tstop s): four holds of hold_ns from START_NS, each ended by an edge."""
    pts, t, ends, lvl = [(0.0, 0.0), (START_NS, 0.0)], START_NS, [], 0.0
    for _ in HOLDS:
        lvl = vdd - lvl
        pts.append((t + EDGE_NS, lvl))
        t += hold_ns
        pts.append((t, lvl))
        ends.append((t + 0.5 * EDGE_NS) * 1e-9)
    pts.append((t + EDGE_NS, vdd - lvl))
    return " ".join(f"{a:.6g}n {v:g}" for a, v in pts), ends, t * 1e-9


def leakage(corner, netlist=None, outdir=None):
    moslib, vdd, temp = C.CORNERS[corner]
    netlist = Path(netlist or C.BUILD / CELL / "pex" / f"{CELL}.pex.spice").resolve()
    if not netlist.is_file():
        raise FileNotFoundError(netlist)
    outdir = Path(outdir or C.BUILD / "char" / CELL / f"leak_{corner}").resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    t = (C.CASES / "sabl_leak.cir").read_text()
    hold = LB.leak_hold_ns(CELL, corner)
    pwl, ends, tstop = clock(vdd, hold)
    for k, v in {"@CORNER@": corner, "@MOSLIB@": moslib, "@VDD@": f"{vdd:g}", "@TEMP@": f"{temp:g}",
                 "@NETLIST@": str(netlist), "@OUT@": str(outdir / "leak.dat"), "@HOLD@": f"{hold * 1e-9:g}",
                 "@CLKPWL@": pwl, "@TSTOP@": f"{tstop:.6g}", "@TMAX@": f"{LB.leak_tmax_ns(CELL, corner) * 1e-9:.6g}"}.items():
        t = t.replace(k, v)
    (outdir / "leak.cir").write_text(t)
    ngspice.write_spiceinit(outdir)
    p = subprocess.run(["ngspice", "-b", "leak.cir"], cwd=outdir, capture_output=True, text=True,
                       env=dict(os.environ, PDK_ROOT=str(C.PDK_ROOT), PDK=C.PDK))
    (outdir / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed: {outdir / 'ngspice.log'}")
    d = analyse.load(outdir / "leak.dat")
    res = {"corner": corner, "netlist": str(netlist), "hold_ns": hold, "windows": {}}
    qs = []
    for name, t_end in zip(HOLDS, ends):
        last, prev = LB.leak_power(d, vdd, t_end, hold)
        q = float(np.interp(LB.leak_window(t_end, hold)[1], d["time"], d["v(q)"]))
        qs.append(q > 0.5 * vdd)
        res["windows"][name] = {"P_W": last, "P_prev_W": prev, "settled": LB.leak_settled(last, prev), "Q_V": q}
    if qs[0] == qs[2] or qs[0] != qs[1] or qs[2] != qs[3]:
        raise RuntimeError(f"output did not toggle once between the windows: {qs}")
    res["P_mean_W"] = float(np.mean([w["P_W"] for w in res["windows"].values()]))
    res["P_max_W"] = float(max(w["P_W"] for w in res["windows"].values()))
    return res


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    r = leakage(corner)
    (C.BUILD / "char" / CELL / f"leak_{corner}.json").write_text(json.dumps(r, indent=1))
    print(json.dumps(r, indent=1))
