"""Supply-charge (DPA) bench for dual-rail pre-charge cells driven by cedar_clkgen3.

A data sequence that holds every previous/next pair (00 01 10 11) many times drives a dual-rail
cell; the charge drawn from the cell's own supply is integrated over each input cycle (window
from one CLK rise to the next) and reported per pair, with NED = (max-min)/max and
NSD = sigma/mean over all cycles.  Every cycle's logic value is checked as well (a flat charge is
no evidence of function): Y and Y_B are sampled in evaluation, away from the clock edges.

    python -m cedar.char.dpa <cell> [--corner tt|ss] [--mode schematic|extracted] [--cy 5f --cyb 5f]

Netlists: build/<cell>/<cell>.spice (schematic) or build/<cell>/pex/<cell>.pex.spice (extracted),
for the DUT and for cedar_clkgen3 alike; never a fallback from one to the other.
"""
from __future__ import annotations

import argparse
import json
import random
import sys
import tempfile
from pathlib import Path

from cedar.sim import netlists, ngspice, wave

import numpy as np

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases"
BUILD = REPO / "build"
KIT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
GEN = "cedar_clkgen3"

from cedar.char.config import CORNERS  # noqa: F401 (re-exported: the library corners, one table)
# how each dual-rail cell takes the generator's phases (its port order from its .subckt line)
DUT_PINS = {
    "cedar_tdpl_inv": {"A": "a", "A_B": "a_b", "PRE_B": "pre_b", "EVAL": "eval", "DIS": "dis",
                       "Y": "y", "Y_B": "y_b", "VDD": "vdd_dut", "VSS": "vss"},
    "cedar_crtdpl_inv": {"A": "a", "A_B": "a_b", "EQ_B": "dis_b", "EVAL": "eval",
                         "Y": "y", "Y_B": "y_b", "VDD": "vdd_dut", "VSS": "vss"},
}
FREQ = 250e6          # bench clock (inside the generator's valid range at tt and ss)
NBITS = 80            # data cycles after the warm-up
WARMUP = 3            # cycles ignored at the start
SEED = 5              # fixed data sequence (reproducible)
TON, TOFF = 0.04, 0.70   # data window in fractions of the period (see tests/cases/dpa_bench.cir)
SAMPLE = 0.8          # logic sampled at this fraction of each cycle's EVAL phase (50 % points of
                      # the EVAL pin seen at the cell), i.e. late in evaluation, away from its edges
CPHI = "20f"          # extra load on each phase line
LOW, HIGH = 0.2, 0.8  # valid logic levels, fraction of VDD


def netlist(cell, mode):
    return netlists.netlist(cell, mode, BUILD)


def ports(path, cell):
    import re
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise ValueError(f"no .subckt {cell} in {path}")
    return [t for t in m.group(1).split() if "=" not in t]


def sequence(n=NBITS, seed=SEED):
    rng = random.Random(seed)
    return [rng.randint(0, 1) for _ in range(n + WARMUP)]


def pwl(bits, active, T, vdd, tr):
    """Source that drives a kit inverter: low (input high) in the data window when bit == active."""
    pts = [(0.0, vdd)]
    for k, b in enumerate(bits):
        if b == active:
            t0, t1 = (k + TON) * T, (k + TOFF) * T
            pts += [(t0, vdd), (t0 + tr, 0.0), (t1, 0.0), (t1 + tr, vdd)]
    return " ".join(f"{t:.4e} {v:g}" for t, v in pts)


def render(cell, corner, mode, cy, cyb, bits, out, gen_netlist=None, dut_netlist=None):
    moslib, vdd, temp = CORNERS[corner]
    T = 1 / FREQ
    tr = 0.02 * T
    gen_nl = gen_netlist or netlist(GEN, mode)
    dut_nl = dut_netlist or netlist(cell, mode)
    pins = DUT_PINS[cell]
    inst = "XDUT " + " ".join(pins[p] for p in ports(dut_nl, cell)) + " " + cell
    subs = {"@DUT@": cell, "@CORNER@": corner, "@MOSLIB@": moslib, "@VDD@": f"{vdd:g}",
            "@TEMP@": f"{temp:g}", "@NETKIND@": mode, "@TRF@": f"{tr:.4e}", "@CPHI@": CPHI,
            "@TON@": f"{TON}T", "@TOFF@": f"{TOFF}T", "@GEN_NETLIST@": str(gen_nl),
            "@DUT_NETLIST@": str(dut_nl), "@THALF@": f"{T/2 - tr:.4e}", "@TPER@": f"{T:.4e}",
            "@PWL_A@": pwl(bits, 1, T, vdd, tr), "@PWL_AB@": pwl(bits, 0, T, vdd, tr),
            "@DUT_INST@": inst, "@CY@": cy, "@CYB@": cyb, "@TSTEP@": f"{T/400:.4e}",
            "@TSTOP@": f"{len(bits) * T:.4e}", "@OUT@": str(out)}
    t = (CASES / "dpa_bench.cir").read_text()
    for k, v in subs.items():
        t = t.replace(k, v)
    if "@" in "".join(l for l in t.splitlines() if not l.startswith("*")):
        raise RuntimeError("unreplaced placeholder")
    return t


def analyse(w, bits, vdd, dut_has_discharge):
    T = 1 / FREQ
    t = w["time"]
    rows = []
    for k in range(WARMUP, len(bits)):
        m = (t >= k * T) & (t <= (k + 1) * T)
        q = -wave.integrate(t[m], w["i(vdut)"][m])
        qd = -wave.integrate(t[m], w["i(vdrv)"][m])
        qg = -wave.integrate(t[m], w["i(vgen)"][m])
        ev = [(s, e) for s, e in intervals(t, w["v(eval)"] > 0.5 * vdd) if k * T <= s < (k + 1) * T]
        ts = ev[0][0] + SAMPLE * (ev[0][1] - ev[0][0]) if ev else (k + 0.5) * T
        y, yb = (float(np.interp(ts, t, w[n])) for n in ("v(y)", "v(y_b)"))
        exp_y = 1 - bits[k]          # inverter: Y = not A
        hi, lo = (y, yb) if exp_y else (yb, y)
        ok = bool(ev) and hi > HIGH * vdd and lo < LOW * vdd
        rows.append(dict(k=k, pair=f"{bits[k-1]}{bits[k]}", q=q, q_drv=qd, q_gen=qg, y=y, yb=yb, ok=bool(ok)))
    qs = np.array([r["q"] for r in rows])
    per_pair = {}
    for p in ("00", "01", "10", "11"):
        v = [r["q"] for r in rows if r["pair"] == p]
        per_pair[p] = dict(n=len(v), mean=float(np.mean(v)) if v else float("nan"))
    return dict(rows=rows, per_pair=per_pair, q_mean=float(qs.mean()),
                NED=float((qs.max() - qs.min()) / qs.max()), NSD=float(qs.std() / qs.mean()),
                func_fail=sum(not r["ok"] for r in rows), ncycles=len(rows),
                q_drv=float(np.mean([r["q_drv"] for r in rows])),
                q_gen=float(np.mean([r["q_gen"] for r in rows])))


def run(cell, corner="tt", mode="schematic", cy="5f", cyb="5f", workdir=None,
        gen_netlist=None, dut_netlist=None, keep=False, nbits=NBITS):
    bits = sequence(nbits)
    vdd = CORNERS[corner][1]
    wd = Path(workdir or tempfile.mkdtemp(prefix=f"dpa_{cell}_{corner}_", dir=BUILD if BUILD.is_dir() else None))
    wd = wd.resolve()
    out = wd / "w.dat"
    ngspice.run(render(cell, corner, mode, cy, cyb, bits, out, gen_netlist, dut_netlist), wd, f"{cell} {corner}")
    res = analyse(wave.load(out, until=float(f"{len(bits) / FREQ:.4e}")), bits, vdd, "DIS" in DUT_PINS[cell])
    res.update(cell=cell, corner=corner, mode=mode, cy=cy, cyb=cyb, vdd=vdd, freq=FREQ,
               energy_fJ=res["q_mean"] * vdd * 1e15)
    if not keep:
        out.unlink(missing_ok=True)
    else:
        res["wave"] = str(out)
    return res


def summary(res):
    pp = " ".join(f"{p}:{v['mean']*1e15:.2f}fC(n={v['n']})" for p, v in res["per_pair"].items())
    return (f"{res['cell']} {res['corner']} {res['mode']} CY={res['cy']} CYB={res['cyb']}: "
            f"Q/cycle {res['q_mean']*1e15:.3f} fC ({res['energy_fJ']:.2f} fJ) | {pp} | "
            f"NED {res['NED']*100:.3f}% NSD {res['NSD']*100:.4f}% | func fails {res['func_fail']}/{res['ncycles']}"
            f" | driver {res['q_drv']*1e15:.2f} fC, generator {res['q_gen']*1e15:.2f} fC")


# ---------------------------------------------------------------- phase-order check (generator)
def intervals(t, on):
    """(start, end) times of the runs where the boolean array is true (edges by interpolation-free sample)."""
    d = np.diff(on.astype(int))
    starts = list(t[1:][d == 1])
    ends = list(t[1:][d == -1])
    if on[0]:
        starts = [t[0]] + starts
    if on[-1]:
        ends = ends + [t[-1]]
    return list(zip(starts, ends))


ON, FULL = 0.1, 0.9    # a phase is 'on' past 10 % of the swing, 'full' past 90 %


def phases(w, vdd):
    """Active intervals of each phase (PRE_B and DIS_B active low), and whether each run reached full level."""
    t = w["time"]
    out = {}
    for name, col, low in (("PRE", "v(pre_b)", True), ("EVAL", "v(eval)", False),
                           ("DIS", "v(dis)", False), ("DIS_B", "v(dis_b)", True)):
        v = w[col] / vdd
        act = 1 - v if low else v
        runs = []
        for s, e in intervals(t, act > ON):
            m = (t >= s) & (t <= e)
            runs.append((s, e, bool(act[m].max() > FULL)))
        out[name] = runs
    return out


def phase_check(w, vdd, T, skip=2):
    """The generator's valid range, per input cycle (from one PRE start to the next, after the first
    `skip` periods): exactly one pulse of each phase, PRE -> EVAL -> DIS in that order and nothing else
    of the three on in the cycle, no two of them on at once (gaps between 10 % points), each pulse at
    full swing, DIS_B (the CRTDPL equaliser) starting once and clear of EVAL, and the cycle 0.5..1.5 T
    long.
    Every pulse that reaches into a cycle is counted, not only the first of each phase after its PRE:
    an EVAL that starts again right after the CLK rise (a short CLK low phase: the delay chain has not
    recovered) is a second evaluation, during discharge and pre-charge, and fails the cycle.
    Returns (ok, rows); a row's widths and gaps are those of the first pulse of each phase that starts
    after the row's PRE starts (the datasheet's table), its verdict that of all of them."""
    ph = phases(w, vdd)
    t_end = w["time"][-1]
    rows, ok = [], True
    pre = [r for r in ph["PRE"] if r[0] > skip * T]
    main = sorted([(s, e, f, n) for n in ("PRE", "EVAL", "DIS") for s, e, f in ph[n]])

    def reaching(name, t0, t1):
        """Pulses of `name` on at some time in (t0, t1): started before t1 and ended after t0."""
        return [r for r in ph[name] if r[0] < t1 and r[1] > t0]

    def first_after(name, t0):
        c = [r for r in ph[name] if r[0] > t0]
        return c[0] if c else None

    for i, p in enumerate(pre[:-1]):
        if p[1] >= t_end:
            break
        nxt = pre[i + 1]
        # every PRE/EVAL/DIS pulse on within the cycle, then the next PRE: exactly PRE EVAL DIS PRE
        seq = [r for r in main if r[0] < nxt[0] and r[1] > p[0]] + [nxt + ("PRE",)]
        names = [r[3] for r in seq]
        ev, db = reaching("EVAL", p[0], nxt[0]), reaching("DIS_B", p[0], nxt[0])
        # the row's figures: the first pulse of each phase that starts after this PRE starts
        e, d, b = first_after("EVAL", p[0]), first_after("DIS", p[0]), first_after("DIS_B", p[0])
        if not (e and d and b):
            rows.append(dict(ok=False, why="missing phase", order=names))
            ok = False
            continue
        ne = first_after("EVAL", nxt[0] - 1e-15)
        r = dict(pre_w=p[1] - p[0], eval_w=e[1] - e[0], dis_w=d[1] - d[0],
                 gap_pre_eval=e[0] - p[1], gap_eval_dis=d[0] - e[1], gap_dis_pre=nxt[0] - d[1],
                 gap_eval_disb=b[0] - e[1], gap_disb_eval=(ne[0] - b[1]) if ne else float("nan"),
                 full=bool(p[2] and e[2] and d[2] and b[2]), order=names)
        gaps = [seq[k + 1][0] - seq[k][1] for k in range(len(seq) - 1)]
        # DIS_B clear of every EVAL pulse on in the cycle or the next one's first
        clear = all(x[1] < y[0] or y[1] < x[0] for x in db for y in ev + ([ne] if ne else []))
        why = []
        if names != ["PRE", "EVAL", "DIS", "PRE"]:
            why.append("phase order " + " ".join(names))
        if not all(g > 0 for g in gaps):
            why.append("phases overlap")
        n_b = sum(1 for x in db if x[0] >= p[0])
        if n_b != 1 or not clear:
            why.append(f"{n_b} DIS_B pulse(s) start in the cycle" + ("" if clear else ", DIS_B on during EVAL"))
        if not r["full"] or not all(x[2] for x in seq + db):
            why.append("short of full swing")
        if not 0.5 * T < nxt[0] - p[0] < 1.5 * T:
            why.append(f"cycle {(nxt[0] - p[0]) / T:.2f} T")
        r["ok"] = not why
        if why:
            r["why"] = "; ".join(why)
        ok &= r["ok"]
        rows.append(r)
    if len(rows) < 2:
        ok = False
    return ok, rows


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--mode", default="schematic")
    ap.add_argument("--cy", default="5f")
    ap.add_argument("--cyb", default="5f")
    ap.add_argument("--json")
    ap.add_argument("--keep", action="store_true")
    ap.add_argument("--workdir")
    a = ap.parse_args()
    r = run(a.cell, a.corner, a.mode, a.cy, a.cyb, a.workdir, keep=a.keep)
    print(summary(r))
    if a.json:
        r2 = dict(r)
        r2.pop("rows")
        Path(a.json).write_text(json.dumps(r2, indent=1))
    sys.exit(1 if r["func_fail"] else 0)
