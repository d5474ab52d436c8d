"""Characterisation of the TDPL / CRTDPL divide-by-two slices (issue 6), clocked by cedar_clkgen3.

    python -m cedar.char.dualrail_ff <cell> --corner tt|ss [--mode extracted|schematic]
        [--freqs 1e8,2e8,...] [--dut-netlist PATH] [--json PATH]

One ngspice session sweeps the input frequency (tests/cases/dualrail_ff_sweep.cir).  Per point:
WARMUP input cycles skipped, then CHECK (64) consecutive cycles checked edge by edge: in every
input cycle window (from one CLK fall to the next) Q crosses VDD/2 exactly once, Q_B too, and at
the end of the window Q and Q_B are valid (< 0.2 / > 0.8 VDD), complementary and opposite to the
previous window's value.  fmax = highest swept frequency such that it and every lower swept
frequency pass.  The grid is walked in two levels (as cedar.char.search does): every point first on
its first SHORT_CHECK cycles (a prefix of the same run: a failure there is a failure of the full
check), up to the first failure; then the highest such pass, and ENERGY_F, on all CHECK cycles (a
full failure moves the figure down the grid).  Each row records its check ("short"/"full").
Energy per input cycle: the slice's own supply (VDUT) and the generator's (VGEN,
which also drives CPHI per phase) stated apart.  Clock-to-Q: CLK fall (generator input, 50 %) to
Q 50 %, and EVAL fall at the cell pin to Q 50 %.
Netlists: build/<cell>/pex/<cell>.pex.spice and build/cedar_clkgen3/pex/... (extracted), or the
xschem .spice (schematic); never a fallback.
"""
from __future__ import annotations

import argparse
import json
import os
import time
from pathlib import Path

from cedar.sim import netlists, ngspice, wave
from cedar.char import search

import numpy as np

from cedar.char.dpa import ports
from cedar.char.config import corner as corner_of

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases"
BUILD = REPO / "build"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GEN = "cedar_clkgen3"
WARMUP, CHECK = 8, 64
SHORT_CHECK = 8          # cycles checked on the grid walk before the full check (module docstring)
ENERGY_F = 2e8           # energy and clock-to-Q are stated here (inside the generator's range at tt and ss)
NCYC = WARMUP + CHECK + 2
PTS = 200                       # time step = period / PTS
CPHI = "20f"
CLOAD = "2f"
LOW, HIGH = 0.2, 0.8
PINS = {"PRE_B": "pre_b", "EVAL": "eval", "DIS": "dis", "DIS_B": "dis_b", "Q": "q", "Q_B": "q_b",
        "VDD": "vdd_dut", "VSS": "vss"}
FREQS = {"tt": [1e8, 2e8, 3e8, 4e8, 4.25e8, 4.5e8],
         "ss": [1e8, 1.5e8, 2e8, 2.5e8, 2.75e8]}


def netlist(cell, mode):
    return netlists.netlist(cell, mode, BUILD)


def tok(f):
    return str(int(round(f)))


def render(cell, corner, mode, freqs, outdir, dut_netlist=None, cloadb=None, check=CHECK):
    moslib, vdd, temp = corner_of(corner)
    dn = Path(dut_netlist or netlist(cell, mode)).resolve()
    # a flip-flop (D input) runs as a divide-by-two: D on Q_B
    pins = dict(PINS, D="q_b")
    inst = "XDUT " + " ".join(pins[p] for p in ports(dn, cell)) + " " + cell
    subs = {"@CELL@": cell, "@CORNER@": corner, "@MOSLIB@": moslib, "@VDD@": f"{vdd:g}",
            "@TEMP@": f"{temp:g}", "@NETKIND@": mode, "@GEN_NETLIST@": str(netlist(GEN, mode).resolve()),
            "@DUT_NETLIST@": str(dn), "@DUT_INST@": inst, "@CPHI@": CPHI, "@CLOAD@": CLOAD,
            "@CLOADB@": cloadb or CLOAD, "@NCYC@": str(WARMUP + check + 2), "@PTS@": str(PTS),
            "@FREQS@": " ".join(tok(f) for f in freqs), "@OUTDIR@": str(outdir)}
    t = (CASES / "dualrail_ff_sweep.cir").read_text()
    for k, v in subs.items():
        t = t.replace(k, v)
    if "@" in "".join(l for l in t.splitlines() if not l.startswith("*")):
        raise RuntimeError("unreplaced placeholder")
    return t


def analyse(w, f, vdd, check=CHECK):
    """Edge-by-edge check of `check` cycles after WARMUP; energy, clock-to-Q."""
    T = 1 / f
    t = w["time"]
    q, qb = w["v(q)"], w["v(q_b)"]
    clk_fall = wave.crossings(t, w["v(clk)"], vdd / 2, -1)
    ev_fall = wave.crossings(t, w["v(eval)"], vdd / 2, -1)
    qx = wave.crossings(t, q, vdd / 2, 0)
    qbx = wave.crossings(t, qb, vdd / 2, 0)
    fails, prev, tcq, tcq_ev = [], None, [], []
    qd, qg = [], []
    for k in range(WARMUP, WARMUP + check):
        if k + 1 >= len(clk_fall):   # a run that does not reach the judged cycles is no verdict
            raise ngspice.SimError(f"{f:g} Hz: {len(clk_fall)} CLK falls, cycle {k + 1} needed")
        a, b = clk_fall[k], clk_fall[k + 1]
        nq = int(np.sum((qx >= a) & (qx < b)))
        nqb = int(np.sum((qbx >= a) & (qbx < b)))
        te = b - 0.02 * T
        vq, vqb = float(np.interp(te, t, q)), float(np.interp(te, t, qb))
        val = 1 if (vq > HIGH * vdd and vqb < LOW * vdd) else 0 if (vq < LOW * vdd and vqb > HIGH * vdd) else None
        ok = nq == 1 and nqb == 1 and val is not None and (prev is None or val != prev)
        if not ok:
            fails.append((k, f"Q crossings {nq}, Q_B crossings {nqb}, Q {vq:.2f} Q_B {vqb:.2f}"))
        prev = val
        if nq >= 1:
            tq = qx[(qx >= a) & (qx < b)][0]
            tcq.append(tq - a)
            e = ev_fall[(ev_fall >= a - 0.25 * T) & (ev_fall < tq)]
            if len(e):
                tcq_ev.append(tq - e[-1])
        m = (t >= k * T) & (t <= (k + 1) * T)
        qd.append(-wave.integrate(t[m], w["i(vdut)"][m]))
        if "i(vgen)" in w:      # the ideal-phase bench (cedar.char.dualrail_ff_ideal) has no generator
            qg.append(-wave.integrate(t[m], w["i(vgen)"][m]))
    return dict(freq=f, ok=not fails, fails=len(fails), first_fail=fails[0] if fails else None,
                E_ff_fJ=float(np.mean(qd)) * vdd * 1e15, E_gen_fJ=float(np.mean(qg)) * vdd * 1e15 if qg else None,
                clk_to_q_ps=float(np.mean(tcq)) * 1e12 if tcq else None,
                clk_to_q_max_ps=float(np.max(tcq)) * 1e12 if tcq else None,
                eval_to_q_ps=float(np.mean(tcq_ev)) * 1e12 if tcq_ev else None)


def sweep(cell, corner, mode="extracted", freqs=None, workdir=None, dut_netlist=None, keep=False, check=CHECK):
    """Stated `freqs`: one batch session, `check` cycles checked at each (fewer than CHECK only where a
    test shows that a damaged copy fails).  No freqs: the corner's grid FREQS, two-level (module
    docstring)."""
    vdd = corner_of(corner)[1]
    wd = Path(workdir or BUILD / "char" / cell / f"sweep_{corner}_{mode}").resolve()
    t0 = time.time()
    if freqs is None:
        return _grid(cell, corner, mode, wd, dut_netlist, keep, t0)
    ngspice.run(render(cell, corner, mode, freqs, wd, dut_netlist, check=check), wd, f"{cell} {corner}", name="sweep.cir",
                clean_glob="sweep_*.dat")
    rows = []
    for f in freqs:
        p = wd / f"sweep_{tok(f)}.dat"
        rows.append(dict(analyse(wave.load(p), f, vdd, check), check="full" if check == CHECK else f"{check} cycles"))
        if not keep:
            p.unlink()
    fmax = None
    for r in rows:
        if not r["ok"]:
            break
        fmax = r["freq"]
    return dict(cell=cell, corner=corner, mode=mode, rows=rows, fmax_hz=fmax, seconds=time.time() - t0)


def _grid(cell, corner, mode, wd, dut_netlist, keep, t0):
    vdd = corner_of(corner)[1]
    tag = f"{cell} {corner}"
    circuit, setup, body = search.split_deck(render(cell, corner, mode, FREQS[corner][:1], wd, dut_netlist))
    short_ncyc = f"let ncyc = {WARMUP + SHORT_CHECK + 2}"
    rows = {}
    with ngspice.Session(circuit, wd, tag, name="sweep.cir") as s:
        s.do(setup)

        def point(f, n):
            s.do(([short_ncyc] if n == SHORT_CHECK else setup) + search.point_commands(body, f))
            p = wd / f"sweep_{tok(f)}.dat"
            r = dict(analyse(wave.load(p), f, vdd, n), check="short" if n == SHORT_CHECK else "full")
            if not keep:
                p.unlink()
            print(f"[{tag}] {f / 1e6:7.1f} MHz {'pass' if r['ok'] else 'FAIL'} ({r['check']}, {n} cycles)", flush=True)
            return r

        for f in FREQS[corner]:
            rows[f] = point(f, SHORT_CHECK)
            if not rows[f]["ok"]:
                break
        fmax = None
        for f in sorted((f for f, r in rows.items() if r["ok"]), reverse=True):
            rows[f] = point(f, CHECK)
            if rows[f]["ok"]:
                fmax = f
                break
        if ENERGY_F in FREQS[corner] and rows.get(ENERGY_F, {}).get("check") != "full":
            rows[ENERGY_F] = point(ENERGY_F, CHECK)
    return dict(cell=cell, corner=corner, mode=mode, rows=[rows[f] for f in sorted(rows)], fmax_hz=fmax,
                seconds=time.time() - t0)


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--mode", default="extracted")
    ap.add_argument("--freqs")
    ap.add_argument("--json")
    a = ap.parse_args()
    fr = [float(x) for x in a.freqs.split(",")] if a.freqs else None
    r = sweep(a.cell, a.corner, a.mode, fr)
    for row in r["rows"]:
        print(f"{row['freq']/1e6:7.1f} MHz {'pass' if row['ok'] else 'FAIL'} fails={row['fails']} "
              f"E_ff={row['E_ff_fJ']:.1f} fJ E_gen={row['E_gen_fJ']:.1f} fJ "
              f"tcq={row['clk_to_q_ps']} evq={row['eval_to_q_ps']} {row['first_fail'] or ''}")
    print(f"fmax {r['fmax_hz']} ({r['seconds']:.0f} s)")
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(r, indent=1))
