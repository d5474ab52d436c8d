"""Divide-by-N characterisation: cedar_tspc_div16 and the 2/3 prescaler cedar_presc23.

One ngspice session per corner sweeps the input frequency (tests/cases/divn_sweep.cir, same clock
driver and Q load as the divide-by-two bench).  Q is sampled once per input cycle (rising CLK at
the cell pin + 0.9 period) and must follow the ideal sequence of the divider, sample by sample,
with valid logic levels (< 0.2 VDD or > 0.8 VDD), for 64 output cycles in each checked segment:
  div16  : a ripple counter, whose output delay spans several input cycles at high frequency, so
           it is checked on its own edges instead: 64 consecutive output periods (rising 50 %
           crossings of Q) must each last 16 input periods (within a quarter period) and Q must
           swing below 0.2 VDD and above 0.8 VDD within every half period;
  presc23: MC high (64 x 3 cycles, Q one cycle high in three), then MC low (64 x 2, alternate),
           then MC high again (64 x 3): this also checks switching both ways.  After each MC
           change SETTLE input cycles are allowed for the new modulus to take over.
Max input frequency: cedar.char.search (coarse steps, then bisection to 1 %, one ngspice session),
two-level: the search runs the first SHORT_OUT_CYCLES output cycles of each segment (the same stimulus
with a shorter modulus schedule, parameter nseg of the deck) and the highest such pass is confirmed
with the full OUT_CYCLES check; the figure is a frequency whose full check passed.
Energy per input cycle = cell supply charge x VDD over the checked cycles / cycles, at 1 GHz, from a
full run (as is the lowest search frequency, which tests/test_demos.py and test_equiv.py read).

Usage: python -m cedar.char.divn [--cells ...] [--corners tt ss] [--mode extracted|schematic]
"""
import argparse
import json
import time
from pathlib import Path

import numpy as np

from . import bench as B
from . import search
from cedar.sim import ngspice
from . import config as C
from .analyse import crossings, integrate, load

WARM = 16
SETTLE = 6
OUT_CYCLES = 64
SHORT_OUT_CYCLES = 8     # output cycles per segment in the search's short prefix runs


# cell -> segments [(modulus, mc_level)] of nseg output cycles each, search (lowest frequency, cap)
CELLS = {
    "cedar_tspc_div16": dict(segments=[(16, 0)], search=(1e9, 12e9)),
    "cedar_presc23": dict(segments=[(3, 1), (2, 0), (3, 1)], search=(0.5e9, 6e9)),
}


def plan(cell, nseg=OUT_CYCLES):
    """Input-cycle windows: list of (modulus, first_cycle, last_cycle_exclusive) checked, total cycles,
    MC edges [(cycle, level)], with nseg output cycles per segment."""
    return _plan(cell, nseg)


def _plan(cell, k):
    """plan() for k output cycles per segment, or, with k the string 'nseg', every cycle count as
    (constant, coefficient of nseg) for the deck's PWL expressions."""
    lin = (lambda a, b: (a, b)) if k == "nseg" else (lambda a, b: a + b * k)
    segs, cyc, windows, mc_edges = CELLS[cell]["segments"], (WARM, 0), [], []
    prev_mc = None
    for mod, mc in segs:
        if prev_mc is not None and mc != prev_mc:
            mc_edges.append((lin(*cyc), mc))
            cyc = (cyc[0] + SETTLE, cyc[1])
        elif prev_mc is None:
            mc_edges.append((lin(0, 0), mc))
        end = (cyc[0], cyc[1] + mod)
        windows.append((mod, lin(*cyc), lin(*end)))
        cyc, prev_mc = end, mc
    # the ripple divider's last output edges lag by several input cycles: simulate 2 output periods more
    tail = 2 * 16 + 8 if cell == "cedar_tspc_div16" else 2
    return windows, lin(cyc[0] + tail, cyc[1]), mc_edges


def mc_pwl(cell, vdd):
    """PWL of the MC inverter's input (MC = its complement), switching half a cycle after a rising
    edge: [(time expression in periods of the deck's nseg, level)]."""
    _, _, edges = _plan(cell, "nseg")
    pts, level = [], None
    for (a, b), mc in edges:
        v_in = 0.0 if mc else vdd
        cyc = f"({a + 0.75:g}+{b}*nseg)"   # input clock edge k rises at (k + 0.5) T: switch while CLK is high
        if level is None:
            pts.append(("0", v_in))
        else:
            pts += [(cyc, level), (f"({cyc}+0.05)", v_in)]
        level = v_in
    return pts


def render(cell, corner, netlist, netkind, freqs, outdir, nseg=OUT_CYCLES, trf=None, pts=20):
    """The sweep deck; trf: the ideal source's edge (s), 10 % of the period when None; pts: time
    steps per input period at least."""
    moslib, vdd, temp = C.corner(corner)
    dut = (C.CASES / f"dut_{cell}.cir").read_text().replace("@NETLIST@", str(Path(netlist).resolve()))
    _, ncyc, _ = plan(cell, nseg)
    # MC timing scales with the period and the segment length: one PWL written per frequency is not
    # possible in one session, so the PWL is given in periods (parameter fclk) of nseg-long segments
    pw = [f"{{{t}/fclk}} {v:g}" for t, v in mc_pwl(cell, vdd)]
    t = (C.CASES / "divn_sweep.cir").read_text()
    subs = {"@DUT@": dut.rstrip("\n"), "@CELL@": cell, "@CORNER@": corner, "@MOSLIB@": moslib,
            "@VDD@": f"{vdd:g}", "@TEMP@": f"{temp:g}", "@NETKIND@": netkind, "@CLOAD@": C.CLOAD,
            "@NCYC@": str(ncyc), "@NSEG@": str(nseg),
            "@TRF@": "{0.1/fclk}" if trf is None else f"{trf:g}", "@PTS_PER_CYCLE@": f"{pts:g}", "@MCPWL@": " ".join(pw),
            "@FREQS@": " ".join(B.freq_token(f) for f in freqs), "@OUTDIR@": str(outdir)}
    for k, v in subs.items():
        t = t.replace(k, v)
    return t


def expected(mod, n):
    """Ideal Q samples of a divide-by-mod over n cycles for each phase: divide-by-16 is 8/8, the
    prescaler's B is high one cycle in mod."""
    base = [1] * (mod // 2) + [0] * (mod - mod // 2) if mod == 16 else [1] + [0] * (mod - 1)
    return [[base[(k + ph) % mod] for k in range(n)] for ph in range(mod)]


def check_samples(cell, d, f, vdd, nseg=OUT_CYCLES):
    """The sample check of analyse() on loaded vectors (time, v(clk), v(q)) of a prescaler run: every
    checked segment valid and on the ideal sequence.  The Liberty's min_period search uses it."""
    t, clk, q = d["time"], d["v(clk)"], d["v(q)"]
    windows, _, _ = plan(cell, nseg)
    edges = crossings(t, clk, 0.5 * vdd, True)
    if len(edges) < windows[-1][2] + 1:
        return False
    samp = np.interp(edges + 0.9 / f, t, q)
    bits = np.where(samp < 0.2 * vdd, 0, np.where(samp > 0.8 * vdd, 1, -1))
    return all(-1 not in list(bits[a:b]) and any(list(bits[a:b]) == e for e in expected(mod, b - a))
               for mod, a, b in windows)


def analyse(cell, path, f, vdd, nseg=OUT_CYCLES):
    """Check one transient run with nseg output cycles per segment (the deck's nseg and ncyc)."""
    d = load(path)
    t, clk, q = d["time"], d["v(clk)"], d["v(q)"]
    idd = -d["i(vdut)"]
    T = 1.0 / f
    windows, ncyc, _ = plan(cell, nseg)
    edges = crossings(t, clk, 0.5 * vdd, True)
    r = {"f": f, "pass": False, "reason": ""}
    if len(edges) < windows[-1][2] + 1:
        r["reason"] = f"only {len(edges)} clock edges"
        return r
    if cell == "cedar_tspc_div16":
        a_t, b_t = edges[windows[0][1]], edges[windows[0][2]]
        qr = crossings(t, q, 0.5 * vdd, True)
        qr = qr[qr >= a_t]
        if len(qr) < nseg + 1:
            r["reason"] = f"only {len(qr)} output rising edges in the checked window (need {nseg + 1})"
            return r
        per = np.diff(qr[:nseg + 1]) / T
        bad = np.nonzero(np.abs(per - 16) > 0.25)[0]
        if len(bad):
            r["reason"] = f"output period {per[bad[0]]:.2f} input periods at output cycle {bad[0]}"
            return r
        for k in range(nseg):
            for h0, h1, want in ((qr[k], qr[k] + 8 * T, "hi"), (qr[k] + 8 * T, qr[k + 1], "lo")):
                m = (t >= h0) & (t <= h1)
                if want == "hi" and q[m].max() < 0.8 * vdd or want == "lo" and q[m].min() > 0.2 * vdd:
                    r["reason"] = f"Q not at a valid {want} level in output cycle {k}"
                    return r
        q_c = integrate(t, idd, qr[0], qr[nseg])
        r["pass"] = True
        r["energy_fJ"] = q_c * vdd / (16 * nseg) * 1e15
        return r
    samp = np.interp(edges + 0.9 * T, t, q)
    bits = np.where(samp < 0.2 * vdd, 0, np.where(samp > 0.8 * vdd, 1, -1))
    for mod, a, b in windows:
        seg = list(bits[a:b])
        if -1 in seg:
            r["reason"] = f"invalid level at cycle {a + seg.index(-1)} (divide-by-{mod} segment)"
            return r
        if not any(seg == e for e in expected(mod, b - a)):
            r["reason"] = f"divide-by-{mod} segment cycles {a}..{b} does not follow the ideal sequence"
            return r
    a, b = windows[0][1], windows[-1][2]
    q_c = integrate(t, idd, edges[a], edges[b])
    r["pass"] = True
    r["energy_fJ"] = q_c * vdd / (b - a) * 1e15
    return r


def run_points(cell, corner, netlist, kind, freqs, workdir, log=print, nseg=OUT_CYCLES):
    """Stated points only (one batch session), nseg output cycles per segment: {f: wrdata file}."""
    wd = Path(workdir).resolve()
    ngspice.run(render(cell, corner, netlist, kind, freqs, wd, nseg), wd, f"{cell} {corner}", name="sweep.cir",
                log=log, clean_glob="sweep_*.dat")
    return {f: wd / f"sweep_{B.freq_token(f)}.dat" for f in freqs}


def characterise(cell, corner, mode, log=print):
    """Max input frequency by search (cedar.char.search, one ngspice session) and the energy at
    1 GHz; writes build/char/<cell>/<corner>.json."""
    netlist, kind = B.netlist_for(cell, mode)
    vdd = C.CORNERS[corner][1]
    lo, cap = CELLS[cell]["search"]
    outdir = (C.BUILD / "char" / cell / corner).resolve()
    tag = f"{cell} {corner}"
    t0 = time.time()
    log(f"[{tag}] max input frequency search from {lo / 1e9:g} GHz (one ngspice session)")
    _, short_cyc, _ = plan(cell, SHORT_OUT_CYCLES)
    short = ([f"let ncyc = {short_cyc}", f"alterparam nseg={SHORT_OUT_CYCLES}"],
             lambda dat, f: analyse(cell, dat, f, vdd, SHORT_OUT_CYCLES))
    fmax, pts = search.run_search(render(cell, corner, netlist, kind, [lo], outdir), outdir, tag,
                                  lambda dat, f: analyse(cell, dat, f, vdd), lo, cap,
                                  extra_points=sorted({lo, C.ENERGY_FREQ}), log=log, short=short)
    e1 = next((p_.get("energy_fJ") for p_ in pts if abs(p_["f"] - C.ENERGY_FREQ) < 1 and p_["pass"]
               and p_["check"] == "full"), None)
    res = {"cell": cell, "corner": corner, "netlist": kind, "points": pts, "fmax_hz": fmax,
           "fmax_method": (f"search: coarse x{search.COARSE} steps from {lo / 1e9:g} GHz, then bisection to "
                           f"{search.RESOLUTION * 100:g} % resolution on the first {SHORT_OUT_CYCLES} output cycles "
                           f"of each segment, the highest pass confirmed on all {OUT_CYCLES}; one ngspice session"),
           "energy_fJ_per_input_cycle_at_1GHz": e1, "seconds": time.time() - t0,
           "segments": CELLS[cell]["segments"], "settle_cycles": SETTLE}
    (C.BUILD / "char" / cell / f"{corner}.json").write_text(json.dumps(res, indent=1))
    log(f"[{tag}] max input frequency {fmax and fmax / 1e9:.4} GHz ({len(pts)} points), {time.time() - t0:.0f} s")
    return res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", nargs="*", default=list(CELLS))
    ap.add_argument("--corners", nargs="*", default=list(C.CORNERS))
    ap.add_argument("--mode", default="extracted")
    a = ap.parse_args()
    for cell in a.cells:
        if cell not in CELLS:
            raise SystemExit(f"unknown cell {cell!r}: divn characterises {', '.join(CELLS)}")
        for corner in a.corners:
            if corner not in C.CORNERS:
                raise SystemExit(f"unknown corner {corner!r}: {', '.join(C.CORNERS)}")
            characterise(cell, corner, a.mode)


if __name__ == "__main__":
    main()
