"""Supply-charge (DPA) bench for the TDPL / CRTDPL data flip-flops and the TSPC baseline (issue 6).

    python -m cedar.char.dualrail_ff_charge <cell> --corner tt|ss [--mode extracted] [--loads balanced|unbalanced]

Cells: cedar_tdpl_dff, cedar_crtdpl_dff (phases from the extracted cedar_clkgen3), cedar_tspc_dff
(CLK direct).  Data: a de Bruijn sequence of order 3 repeated (every previous/next pair 00 01 10 11
many times), driven through a kit sg13g2_inv_2 on its own supply.  The dual-rail flip-flops
sample D in EVAL (CLK high) and take it at the CLK fall; TSPC samples at the CLK rise.  Charge of
cycle k = integral of the cell's own supply current from CLK rise k to CLK rise k+1 (for the dual-rail
cells: evaluation of bit k, latch update, discharge, pre-charge); pair = (bit k-1, bit k).
NED = (max - min) / max and NSD = sigma / mean over all checked cycles.  Logic: Q at the end of
each cycle window must equal the bit taken in it (dual-rail: bit k; TSPC: bit k+1 taken at the
rise that opens the window).  Loads: balanced Q = Q_B = 2 fF; unbalanced Q 8 fF, Q_B 2 fF
(TSPC has no Q_B: Q 2 / 8 fF).
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import numpy as np

from cedar.sim import ngspice, wave
from cedar.char.dpa import CORNERS, ports
from cedar.char.dualrail_ff import netlist, GEN, BUILD, CASES

DEBRUIJN = [0, 0, 0, 1, 0, 1, 1, 1]
REPEATS = 8
WARMUP = 4
FREQ = 2e8            # inside the generator's valid range at tt and ss
PTS = 200
CPHI = "20f"
LOADS = {"balanced": ("2f", "2f"), "unbalanced": ("8f", "2f")}
PINS = {"PRE_B": "pre_b", "EVAL": "eval", "DIS": "dis", "DIS_B": "dis_b", "Q": "q", "Q_B": "q_b",
        "VDD": "vdd_dut", "VSS": "vss", "D": "d", "CLK": "clk"}
LOW, HIGH = 0.2, 0.8


def bits():
    return DEBRUIJN * REPEATS


def dsrc(b, T, vdd):
    """din = not D (through the inverter); bit k valid from CLK fall k-1 + T/4 to CLK fall k + T/4."""
    pts, tr = [(0.0, vdd * (1 - b[0]))], 20e-12
    for k in range(1, len(b)):
        t0 = (k - 1) * T + 0.75 * T
        pts += [(t0, vdd * (1 - b[k - 1])), (t0 + tr, vdd * (1 - b[k]))]
    return " ".join(f"{t:.4e} {v:g}" for t, v in pts)


def run(cell, corner, mode="extracted", loads="balanced", workdir=None):
    moslib, vdd, temp = CORNERS[corner]
    T = 1 / FREQ
    b = bits()
    dn = netlist(cell, mode).resolve()
    inst = "XDUT " + " ".join(PINS[p] for p in ports(dn, cell)) + " " + cell
    cq, cqb = LOADS[loads]
    has_qb = "Q_B" in ports(dn, cell)
    wd = Path(workdir or BUILD / "char" / cell / f"charge_{corner}_{loads}").resolve()
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / "w.dat"
    subs = {"@CELL@": cell, "@CORNER@": corner, "@MOSLIB@": moslib, "@VDD@": f"{vdd:g}", "@TEMP@": f"{temp:g}",
            "@NETKIND@": mode, "@FREQ@": f"{FREQ:g}", "@GEN_NETLIST@": str(netlist(GEN, mode).resolve()),
            "@DUT_NETLIST@": str(dn), "@CPHI@": CPHI, "@DSRC@": dsrc(b, T, vdd), "@DUT_INST@": inst,
            "@CQ@": cq if has_qb else (cq if loads == "unbalanced" else cq),
            "@QB_LOAD@": (f"XLQB lqb q_b vdd_aux vss sg13g2_inv_1\nCLQB q_b 0 {cqb}" if has_qb else ""),
            "@THALF@": f"{T/2-20e-12:.4e}", "@TPER@": f"{T:.4e}", "@TSTEP@": f"{T/PTS:.4e}",
            "@TSTOP@": f"{(len(b)+1)*T:.4e}", "@OUT@": str(out)}
    t = (CASES / "dualrail_ff_charge.cir").read_text()
    for k, v in subs.items():
        t = t.replace(k, v)
    ngspice.run(t, wd, f"{cell} {corner}")
    w = wave.load(out)
    out.unlink()
    tt_ = w["time"]
    rows = []
    tspc = "tspc" in cell
    for k in range(WARMUP, len(b)):
        a0, a1 = k * T, (k + 1) * T
        m = (tt_ >= a0) & (tt_ <= a1)
        q = -wave.integrate(tt_[m], w["i(vdut)"][m])
        qd = -wave.integrate(tt_[m], w["i(vdrv)"][m])
        qg = -wave.integrate(tt_[m], w["i(vgen)"][m])
        # dual-rail: bit k taken at the CLK fall (k + 0.5) T -> Q at the end of the window
        # TSPC: bit k (valid at D from (k - 1/4) T to (k + 3/4) T) is taken at the rising edge k T that
        # opens the window -> Q sampled 0.45 T into the window
        ts = a1 - 0.02 * T if not tspc else a0 + 0.45 * T
        vq = float(np.interp(ts, tt_, w["v(q)"]))
        ok = (vq > HIGH * vdd) if b[k] else (vq < LOW * vdd)
        rows.append(dict(k=k, pair=f"{b[k-1]}{b[k]}", q=q, q_drv=qd, q_gen=qg, ok=bool(ok)))
    qs = np.array([r["q"] for r in rows])
    pp = {p_: dict(n=sum(r["pair"] == p_ for r in rows),
                   mean_fC=float(np.mean([r["q"] for r in rows if r["pair"] == p_])) * 1e15)
          for p_ in ("00", "01", "10", "11")}
    return dict(cell=cell, corner=corner, mode=mode, loads=loads, cq=cq, cqb=cqb if has_qb else None,
                freq=FREQ, per_pair=pp, q_mean_fC=float(qs.mean()) * 1e15,
                energy_fJ=float(qs.mean()) * vdd * 1e15,
                ned=float((qs.max() - qs.min()) / qs.max()), nsd=float(qs.std() / qs.mean()),
                func_fail=sum(not r["ok"] for r in rows), ncycles=len(rows),
                q_drv_fC=float(np.mean([r["q_drv"] for r in rows])) * 1e15,
                q_gen_fC=float(np.mean([r["q_gen"] for r in rows])) * 1e15)


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--mode", default="extracted")
    ap.add_argument("--loads", default="balanced")
    ap.add_argument("--json")
    a = ap.parse_args()
    r = run(a.cell, a.corner, a.mode, a.loads)
    print(json.dumps(r))
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(r, indent=1))
