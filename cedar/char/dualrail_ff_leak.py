"""Leakage of the dual-rail divide-by-two slices (tests/cases/dualrail_ff_leak.cir), extracted.

    python -m cedar.char.dualrail_ff_leak <cell> --corner tt|ss
Windows A/B: CLK stopped low (generator in its discharge phase), Q = either value; C: CLK high.
Each stop lasts the specification's leakage hold at the corner and the leakage is the mean over its last
window, with the window before it (cedar/views/libbench.py leak_power: the Liberty leakage runs' definition)."""
import argparse
import json
from pathlib import Path

import numpy as np

from cedar.sim import ngspice, wave
from cedar.char.dpa import CORNERS, ports
from cedar.char.dualrail_ff import netlist, GEN, BUILD, CASES, PINS
from cedar.views import libbench as LB

T = 5e-9


def clk_pwl(vdd, hold_s):
    tr, pts, t = 20e-12, [(0.0, 0.0)], 0.0

    def cycles(n):
        nonlocal t
        for _ in range(n):
            pts.extend([(t + tr, vdd), (t + T / 2, vdd), (t + T / 2 + tr, 0.0), (t + T, 0.0)])
            t += T
    cycles(4)
    a = (t, t + hold_s)
    t += hold_s
    pts.append((t, 0.0))
    cycles(1)
    b = (t, t + hold_s)
    t += hold_s
    pts.extend([(t, 0.0), (t + tr, vdd)])
    c = (t, t + hold_s)
    t += hold_s
    pts.append((t, vdd))
    return " ".join(f"{x:.4e} {v:g}" for x, v in pts), [a, b, c], t


def run(cell, corner, mode="extracted"):
    moslib, vdd, temp = CORNERS[corner]
    dn = netlist(cell, mode).resolve()
    hold = LB.leak_hold_ns(cell, corner)
    pwl, wins, tstop = clk_pwl(vdd, hold * 1e-9)
    wd = (BUILD / "char" / cell / f"leak_{corner}").resolve()
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / "w.dat"
    subs = {"@CELL@": cell, "@CORNER@": corner, "@MOSLIB@": moslib, "@VDD@": f"{vdd:g}", "@TEMP@": f"{temp:g}",
            "@NETKIND@": mode, "@GEN_NETLIST@": str(netlist(GEN, mode).resolve()), "@DUT_NETLIST@": str(dn),
            "@DUT_INST@": "XDUT " + " ".join(PINS[p] for p in ports(dn, cell)) + " " + cell,
            "@CLKPWL@": pwl, "@TSTOP@": f"{tstop:.4e}", "@OUT@": str(out),
            "@TMAX@": f"{min(1e-9, LB.leak_tmax_ns(cell, corner) * 1e-9):.4g}"}
    t = (CASES / "dualrail_ff_leak.cir").read_text()
    for k, v in subs.items():
        t = t.replace(k, v)
    ngspice.run(t, wd, f"{cell} {corner}")
    w = wave.load(out)
    out.unlink()
    res = {"hold_ns": hold}
    for name, (a, b) in zip("ABC", wins):
        last, prev = LB.leak_power(w, vdd, b, hold)
        t0, t1 = LB.leak_window(b, hold)
        m = (w["time"] >= t0) & (w["time"] <= t1)
        res[name] = dict(leak_nW=last * 1e9, prev_nW=prev * 1e9, settled=LB.leak_settled(last, prev),
                         q=float(np.mean(w["v(q)"][m])))
    res["leakage_nW"] = float(np.mean([res[k]["leak_nW"] for k in "ABC"]))
    return dict(cell=cell, corner=corner, mode=mode, **res)


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--json")
    a = ap.parse_args()
    r = run(a.cell, a.corner)
    print(json.dumps(r))
    if a.json:
        Path(a.json).write_text(json.dumps(r, indent=1))
