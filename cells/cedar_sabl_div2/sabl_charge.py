"""Supply-charge bench per previous/next data pair for the SABL flip-flop (and the TSPC baseline).

The divide-by-two slices have no data input (D is their own fed-back output), so the bench turns
a cell's netlist (xschem or extracted) into a data-input flip-flop by rewriting the gates of the
devices that read the fed-back data: the SABL pull-down pair MD/MDB (gates LB/L -> D/DB), or the
TSPC first stage MP1/MN1 (gate QB -> D).  Nothing else changes (the extracted parasitics of the
old feedback wire stay on L/LB).  For SABL the supply terminals of the sense-amplifier stage
(MPC1 MPC2 MP1 MP2, gate of MM) move to their own port VDDS, so the stage's charge is seen apart
from the static latch + output inverters (port VDD).  S and SB (the dual-rail outputs of the
SABL stage) are brought out as ports to load them (balanced or unbalanced).

Bench (tests/cases/sabl_charge.cir): clock = ideal pulse -> sg13g2_inv_4 -> sg13g2_inv_8 (own
supply), data = two ideal PWL sources -> sg13g2_inv_2 each -> D, DB (own supply VDRV, its charge
reported: the data driver's input/Miller charge is counted, not hidden in an ideal source).
Data bit k changes in the pre-charge phase (CLK low) before evaluation k.  Charge of cycle k =
integral of the supply current from the rising clock of evaluation k to the rising clock of
evaluation k+1 (evaluation k and the pre-charge that follows it).  Pair (prev, next) = (bit k-1,
bit k).  NED = (max - min) / max and NSD = sigma / mean over the four pair means.

Memory effect: the same cycle charge grouped by the 3-bit history (bit k-2, k-1, k); "memory" is
the largest relative difference between histories that differ only in bit k-2 (the remnant of
older data on floating internal nodes, which the always-on middle transistor is there to remove).

Logic is checked too (a flat charge is no evidence of function): Q sampled before each evaluation
must equal the bit evaluated in the previous cycle, and at the end of each evaluation exactly one
of S/SB must be low (< LOW_FRAC VDD) and the other high (> HIGH_FRAC VDD).

Usage: python cells/cedar_sabl_div2/sabl_charge.py [--netlist schematic|extracted] [--corner tt|ss]
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
from cedar.char import analyse  # noqa: E402  (crossings, integrate, load)
from cedar.char import config as C  # noqa: E402
from cedar.sim import ngspice  # noqa: E402

SABL = "cedar_sabl_div2"
TSPC = "cedar_tspc_div2"
TEMPLATE = REPO / "tests" / "cases" / "sabl_charge.cir"
# de Bruijn sequence of order 3 (every 3-bit window once): each (prev, next) pair occurs twice per period
DEBRUIJN = [0, 0, 0, 1, 0, 1, 1, 1]
REPEATS = 5
WARMUP = 4            # cycles of the sequence ignored at the start (bits 0..WARMUP-1)
FREQ = C.ENERGY_FREQ  # 1 GHz, as the divide-by-two energy figure
LOW_FRAC, HIGH_FRAC = C.LOW_FRAC, C.HIGH_FRAC
PTS_PER_CYCLE = 400
SA_DEVICES = ("XMPC1", "XMPC2", "XMP1", "XMP2", "XMM")   # SABL stage devices on VDDS
# loads on the SABL dual-rail outputs (fF): balanced, and unbalanced by a factor of 4
LOADS = {"balanced": (1.0, 1.0), "unbalanced": (4.0, 1.0)}


def _logical(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def data_ff(netlist: Path, cell: str, out: Path) -> Path:
    """Write <cell>_dff: the cell with a data input (see module doc).  Raises if a device to rewrite is
    missing (so a wrong netlist cannot pass)."""
    lines = _logical(Path(netlist).read_text())
    res, seen, inside = [], set(), False
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1].lower() == cell.lower():
            inside = True
            ports = [p for p in t[2:] if "=" not in p]
            extra = ["D", "DB"] + (["S", "SB", "VDDS"] if cell == SABL else [])
            res.append(f".subckt {cell}_dff {' '.join(ports + extra)}")
            continue
        if inside and t and t[0].lower() == ".ends":
            inside = False
        if inside and t and t[0][0] in "Xx":
            name = t[0].upper()
            if cell == SABL:
                if name == "XMD":
                    t[2] = "D"
                elif name == "XMDB":
                    t[2] = "DB"
                if name in SA_DEVICES:
                    t[1:5] = ["VDDS" if n.upper() == "VDD" else n for n in t[1:5]]
            else:
                if name in ("XMP1", "XMN1"):
                    t[2] = "D"
            if name in ("XMD", "XMDB", "XMP1", "XMN1") or name in SA_DEVICES:
                seen.add(name)
            line = " ".join(t)
        res.append(line)
    need = {"XMD", "XMDB", "XMM"} if cell == SABL else {"XMP1", "XMN1"}
    if not need <= seen:
        raise ValueError(f"{netlist}: devices {sorted(need - seen)} not found")
    out.write_text("\n".join(res) + "\n")
    return out


def bits():
    return DEBRUIJN * REPEATS


def pwl(values, T, vdd, edge):
    """PWL for a data source: value k applied from k*T + 0.1*T (pre-charge phase before eval k)."""
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        t0 = k * T + 0.1 * T
        pts += [(t0, values[k - 1] * vdd), (t0 + edge, values[k] * vdd)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def render(cell, dff_netlist, corner, cs, csb, outdir):
    moslib, vdd, temp = C.CORNERS[corner]
    T = 1.0 / FREQ
    b = bits()
    # source before the inverter: inverted data (the inv_2 restores the polarity)
    d_src = pwl([1 - x for x in b], T, vdd, 0.05 * T)
    db_src = pwl(b, T, vdd, 0.05 * T)
    if cell == SABL:
        dut = f"XDUT clk q vdd_dut vss d db s sb vdd_sa {cell}_dff\nCS s 0 {cs}f\nCSB sb 0 {csb}f"
    else:
        dut = f"XDUT clk q vdd_dut vss d db {cell}_dff\nRS s 0 1G\nRSB sb 0 1G  $ (no S/SB in TSPC: placeholders for wrdata)"
    subs = {"@CELL@": cell, "@CORNER@": corner, "@MOSLIB@": moslib, "@VDD@": f"{vdd:g}",
            "@TEMP@": f"{temp:g}", "@FCLK@": f"{FREQ:g}", "@NETLIST@": str(dff_netlist),
            "@DUT@": dut, "@DSRC@": d_src, "@DBSRC@": db_src,
            "@TSTOP@": f"{(len(b) + 1) * T:.6e}", "@TSTEP@": f"{T / PTS_PER_CYCLE:.6e}",
            "@OUT@": str(outdir / "charge.dat")}
    t = TEMPLATE.read_text()
    for k, v in subs.items():
        t = t.replace(k, v)
    if re.search(r"@[A-Z]+@", t):
        raise RuntimeError("unreplaced placeholder in charge bench")
    return t


def run_bench(cell, dff_netlist, corner, load, outdir):
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    cs, csb = LOADS[load]
    deck = outdir / "charge.cir"
    deck.write_text(render(cell, dff_netlist, corner, cs, csb, outdir))
    ngspice.write_spiceinit(outdir)
    env = dict(os.environ, PDK_ROOT=str(C.PDK_ROOT), PDK=C.PDK)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=outdir, env=env, capture_output=True, text=True)
    (outdir / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not (outdir / "charge.dat").is_file():
        raise RuntimeError(f"ngspice failed, see {outdir / 'ngspice.log'}")
    return analyse_run(cell, outdir / "charge.dat", corner)


def analyse_run(cell, path, corner):
    vdd = C.CORNERS[corner][1]
    d = analyse.load(path)
    t = d["time"]
    T = 1.0 / FREQ
    b = bits()
    edges = analyse.crossings(t, d["v(clk)"], 0.5 * vdd, True)   # rising CLK at the cell pin
    if len(edges) < len(b):
        raise RuntimeError(f"only {len(edges)} clock edges")
    supplies = {"cell": -d["i(vdut)"], "sa": -d["i(vsa)"], "drv": -d["i(vdrv)"]}
    if cell != SABL:
        supplies["sa"] = np.zeros_like(t)
    per = {k: {} for k in supplies}
    ctx = {k: {} for k in supplies}     # by 3-bit history (bit k-2, bit k-1, bit k)
    errors = []
    for k in range(WARMUP, len(b) - 1):
        pair = f"{b[k - 1]}{b[k]}"
        for name, i in supplies.items():
            qk = analyse.integrate(t, i, edges[k], edges[k + 1])
            per[name].setdefault(pair, []).append(qk)
            ctx[name].setdefault(f"{b[k - 2]}{pair}", []).append(qk)
        # logic: Q before the next evaluation equals bit k
        q = np.interp(edges[k + 1] - 0.1 * T, t, d["v(q)"])
        want = b[k]
        if not ((want and q > HIGH_FRAC * vdd) or (not want and q < LOW_FRAC * vdd)):
            errors.append(f"cycle {k}: Q={q:.3f} V, expected {want}")
        if cell == SABL:   # end of evaluation k: exactly one rail low (S low <=> bit 1)
            te = edges[k] + 0.45 * T
            s, sb = np.interp(te, t, d["v(s)"]), np.interp(te, t, d["v(sb)"])
            ok = (s < LOW_FRAC * vdd and sb > HIGH_FRAC * vdd) if want else (sb < LOW_FRAC * vdd and s > HIGH_FRAC * vdd)
            if not ok:
                errors.append(f"cycle {k}: S={s:.3f} SB={sb:.3f} V, expected bit {want}")
    out = {"pairs_counted": {p: len(v) for p, v in per["cell"].items()}, "logic_errors": errors}
    for name in supplies:
        means = {p: float(np.mean(v)) for p, v in sorted(per[name].items())}
        m = np.array(list(means.values()))
        out[name] = {"charge_C": means,
                     "NED": float((m.max() - m.min()) / m.max()) if m.max() > 0 else None,
                     "NSD": float(m.std() / m.mean()) if m.mean() > 0 else None,
                     "spread_within_pair": float(max(np.ptp(v) for v in per[name].values()) / m.max()) if m.max() > 0 else None}
        # memory effect: charge difference caused by the bit two cycles back, for the same (prev, next)
        c3 = {h: float(np.mean(v)) for h, v in ctx[name].items()}
        if m.max() > 0 and all(f"{o}{p}" in c3 for o in "01" for p in means):
            out[name]["memory"] = float(max(abs(c3["0" + p] - c3["1" + p]) / max(c3["0" + p], c3["1" + p]) for p in means))
            out[name]["spread_within_history"] = float(max(np.ptp(v) for v in ctx[name].values()) / m.max())
    # stage + latch together (the whole flip-flop, without the data driver)
    tot = {p: out["cell"]["charge_C"][p] + out["sa"]["charge_C"][p] for p in out["cell"]["charge_C"]}
    m = np.array(list(tot.values()))
    out["ff"] = {"charge_C": tot, "NED": float((m.max() - m.min()) / m.max()), "NSD": float(m.std() / m.mean())}
    return out


def netlist_path(cell, kind):
    if kind == "extracted":
        return C.BUILD / cell / "pex" / f"{cell}.pex.spice"
    return C.BUILD / cell / f"{cell}.spice"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"])
    ap.add_argument("--corner", default="tt", choices=list(C.CORNERS))
    ap.add_argument("--cells", nargs="+", default=[SABL, TSPC])
    a = ap.parse_args(argv)
    base = C.BUILD / "sabl_charge" / f"{a.netlist}_{a.corner}"
    results = {}
    runs = []
    for cell in a.cells:
        for load in (LOADS if cell == SABL else ["balanced"]):
            runs.append((cell, load))
    for cell, load in runs:
        tag = f"{cell}_{load}"
        d = base / tag
        d.mkdir(parents=True, exist_ok=True)
        nl = data_ff(netlist_path(cell, a.netlist), cell, d / f"{cell}_dff.spice")
        r = run_bench(cell, nl, a.corner, load, d)
        r["load"] = LOADS[load] if cell == SABL else "none (Q: sg13g2_inv_1 + 2f)"
        results[tag] = r
        print(f"{tag:40s} SA NED {r['sa']['NED'] if r['sa']['NED'] is not None else float('nan'):.4f} "
              f"NSD {r['sa']['NSD'] if r['sa']['NSD'] is not None else float('nan'):.4f} | FF NED {r['ff']['NED']:.4f} "
              f"NSD {r['ff']['NSD']:.4f} | SA memory {r['sa'].get('memory', float('nan')):.4f} | logic errors {len(r['logic_errors'])} | "
              + " ".join(f"{p}:{q * 1e15:.2f}" for p, q in r["ff"]["charge_C"].items()) + " fC", flush=True)
    (base / "results.json").write_text(json.dumps(results, indent=1))
    return results


if __name__ == "__main__":
    main()
