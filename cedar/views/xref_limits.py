"""Liberty CLK limits (min_period, min_pulse_width_high / _low) against a bench of their own.

The recipes bisect each limit at every CLK slew with their own benches (cedar.views.libbench, liberty_div2,
liberty_tspc) and write the largest passing value; their header states, per slew, the value that passed
and the one that failed, and the pass criterion.  This bench shares no code with them (the Liberty text is
read by cedar.views.libxref's parser): its own PWL clock (linear edges of the slew, a pulse narrower than
its edge a triangle through its 50 % points), its own implementation of the criterion the header states,
one ngspice run per limit, slew and value.  For every limit the file writes and every CLK slew of
the axis, the cell must pass at (1 + liberty_xref_limit_pass) x the written value and at that x the value
the header gives for that slew, and fail at (1 - liberty_xref_limit_fail) x the latter and x the written
value at the slew where the header says it fails (docs/spec.md).  The bench runs these points of the
committed file; a copy is judged on them by monotonicity (a pass at x passes every larger value, a failure
fails every smaller one; a point no run decides is a problem): a limit written too small, too large (a
factor of 2), high and low exchanged, or the least slew's value written for the greatest, fails.

Criteria (as the headers state them): the divide-by-two slices, the flip-flop (D alternating, moved half
a phase after each rising CLK, or half the low phase for the high pulse width) and the prescaler (MC = 1,
its short check): Q sampled 0.9 period after each rising CLK is below 20 % or above 80 % VDD and follows
the cell's sequence (alternating; the prescaler's periodic one high of three) for the stated cycles after
the stated warm-up; the prescaler's full check (min_period only, at the slew where the header ran it: the
written value must pass it and 10 % below must fail it), as its header states it: from the short check's
warm-up, segments of output periods of one modulus each, MC switched a quarter period after a rising CLK
between them and the stated settle cycles left unjudged after each switch, every sample of a segment
valid and on the modulus's sequence (one high in three, or in two); the divide-by-16 (ripple): after 16 input cycles, 3 consecutive output periods (rising
50 % Q crossings) each last 16 input periods within a quarter period, Q above 80 % VDD at a quarter and
below 20 % VDD at three quarters of each.  A pulse width is run with the other phase OTHER_PHASE_NS long.
The generator (its header states one slew, its load on every phase, its run's cycles and the other phase
of a pulse-width run, all read from it): every cycle from one PRE (PRE_B low) start to the next after the
first two periods holds exactly the PRE, EVAL and DIS pulses, in that order, none overlapping another or
the next PRE (each pulse from its 10 % crossing to its 10 % crossing), each reaching 90 %, and exactly one
DIS_B (low) pulse starting in it, reaching 90 % too, clear of every EVAL pulse.

    python -m cedar.views.xref_limits CELL CORNER --out build/lib/xref/CELL_CORNER_limits.json  (make libxref)
    python -m cedar.views.xref_limits --check FILE.lib --ref build/lib/xref/CELL_CORNER_limits.json
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

from cedar import spec
from cedar.char import config as C
from cedar.views import libxref as X

LIMITS = ("min_period", "min_pulse_width_high", "min_pulse_width_low")
OTHER_PHASE_NS = 2.0
LOAD_PF = 0.005                  # the headers' load of the limit runs
DATA_SLEW_NS = 0.0186
# per cell: the sequence Q follows (one output period of samples after each rising CLK), warm-up cycles and
# checked cycles of the short criterion; "ripple": the divide-by-16's output-period criterion; "full": the
# prescaler's min_period also on the full check its header states (full_check), {modulus: MC level}
CRITERION = {
    "cedar_tspc_div2": dict(seq=[1, 0], warm=4, cycles=16),
    "cedar_sabl_div2": dict(seq=[1, 0], warm=4, cycles=16),
    "cedar_tspc_dff": dict(seq=[1, 0], warm=4, cycles=16, data="D"),
    "cedar_presc23": dict(seq=[1, 0, 0], warm=6, cycles=9, hold={"MC": 1}, full={3: 1, 2: 0}),
    "cedar_tspc_div16": dict(ripple=16, warm=16, periods=3),
    # the generator: its phases (active low where True), the rest from its header (generator_runs)
    "cedar_clkgen3": dict(phases={"PRE_B": True, "EVAL": False, "DIS": False, "DIS_B": True}, warm=2),
}
PHASE_ON, PHASE_FULL = 0.1, 0.9     # a phase pulse runs between its 10 % crossings and must reach 90 %
MAX_STEP_FRACTION = 50          # max time step = the shortest phase of a copy / this


class LimitError(X.XrefError):
    pass


def written(path):
    """{limit: ns} of the file's CLK pin (min_period, min_pulse_width_high / _low that it writes)."""
    _, cell = X._library(path)
    pins = [p for p in X._groups(cell, "pin") if p["name"] == "CLK"]
    if len(pins) != 1:
        raise LimitError(f"{path}: {len(pins)} CLK pins")
    out = {}
    if "min_period" not in pins[0]["attrs"]:
        raise LimitError(f"{path}: CLK has no min_period")
    out["min_period"] = float(pins[0]["attrs"]["min_period"])
    # min_pulse_width: a timing group of CLK; rise_constraint = the high pulse, fall_constraint = the low one
    for tg in X._groups(pins[0], "timing"):
        if tg["attrs"].get("timing_type") != "min_pulse_width":
            continue
        for kind, lim in (("rise_constraint", "min_pulse_width_high"), ("fall_constraint", "min_pulse_width_low")):
            tabs = X._groups(tg, kind)
            if len(tabs) != 1:
                raise LimitError(f"{path}: min_pulse_width timing with {len(tabs)} {kind}")
            vals = X._numbers(",".join(tabs[0]["complex"].get("values", [])))
            if len(vals) != 1 or tabs[0]["name"] != "scalar":
                raise LimitError(f"{path}: min_pulse_width {kind} is not one scalar value")
            out[lim] = vals[0]
    return out


def _head(path):
    """The file's header comment, its white space collapsed."""
    m = re.match(r"\s*/\*(.*?)\*/", Path(path).read_text(), re.S)
    if not m:
        raise LimitError(f"{path}: no header comment")
    return re.sub(r"\s+", " ", m.group(1))


def generator_runs(path):
    """The generator header's limit runs, or None for another header: {"slew", "load" (pF on every phase),
    "cycles", "other" (ns: the other phase of a pulse-width run), "limits": {limit: (passing ns, failing
    ns)}} from 'at the tables' last CLK slew S ns and last load C pF on every phase, N cycles' and 'period at
    50 % duty P ns (fails at F); high pulse (low O ns) H ns (fails at F); low pulse (high O ns) L ns (fails
    at F)'."""
    head = _head(path)
    m = re.search(r"the generator's valid range.*? last CLK slew ([\d.]+) ns and last load ([\d.]+) pF on every "
                  r"phase, (\d+) cycles", head)
    if not m:
        return None
    per = re.search(r"period at 50 % duty ([\d.]+) ns \(fails at ([\d.]+)\)", head)
    hi = re.search(r"high pulse \(low ([\d.]+) ns\) ([\d.]+) ns \(fails at ([\d.]+)\)", head)
    lo = re.search(r"low pulse \(high ([\d.]+) ns\) ([\d.]+) ns \(fails at ([\d.]+)\)", head)
    if not (per and hi and lo) or hi[1] != lo[1]:
        raise LimitError(f"{path}: the generator's period and pulse widths not read from its header")
    return dict(slew=float(m[1]), load=float(m[2]), cycles=int(m[3]), other=float(hi[1]),
                limits={"min_period": (float(per[1]), float(per[2])),
                        "min_pulse_width_high": (float(hi[2]), float(hi[3])),
                        "min_pulse_width_low": (float(lo[2]), float(lo[3]))})


def per_slew(path):
    """{limit: {"slews": {slew: (passing ns, failing ns)}, "written_fails": (ns, slew)}} from the header's
    lines '<limit> ... per CLK slew (ns): 0.0186: 0.1906 (fails 0.1875), ...; written 0.4444 ns (slew ...;
    fails at 0.5402 ns, slew 0.3294 ns).', or the generator's (generator_runs: one slew)."""
    head = _head(path)
    gen = generator_runs(path)
    if gen:
        return {lim: dict(slews={gen["slew"]: (p, f)}, written=p, written_fails=(f, gen["slew"]))
                for lim, (p, f) in gen["limits"].items()}
    out = {}
    for lim in LIMITS:
        mm = re.search(lim + r" (?:\([^)]*\) )?per CLK slew \(ns\): (.*?); written ([\d.]+) ns \((.*?)\)\.", head)
        if not mm:
            continue
        pts = re.findall(r"([\d.]+): ([\d.]+) \(fails ([\d.]+)\)", mm.group(1))
        wf = re.search(r"fails at ([\d.]+) ns, slew ([\d.]+) ns", mm.group(3))
        if not pts or not wf:
            raise LimitError(f"{path}: {lim}: per-slew values or the written value's failing point not read")
        out[lim] = dict(slews={float(s): (float(p), float(f)) for s, p, f in pts},
                        written=float(mm.group(2)), written_fails=(float(wf.group(1)), float(wf.group(2))))
    return out


FULL_PLAN = re.compile(r"(\d+) output periods of divide-by-(\d+), MC switched to divide-by-(\d+) for (\d+), back to "
                       r"(\d+) for (\d+) \((\d+) settle cycles after each switch, MC edges a quarter period after a "
                       r"rising CLK\)")
FULL_RESULT = re.compile(r"the full check at CLK slew ([\d.]+) ns: passes at ([\d.]+) ns, fails at ([\d.]+) ns")


def full_check(path, cell):
    """The prescaler's full min_period check as its header states it: {"segments": [(modulus, output
    periods)], "settle": cycles, "slew", "passes", "fails"} (ns), or None for a cell without one."""
    levels = CRITERION[cell].get("full")
    if not levels:
        return None
    head = _head(path)
    plan, res = FULL_PLAN.search(head), FULL_RESULT.search(head)
    if not plan or not res:
        raise LimitError(f"{path}: the full min_period check's " + ("plan" if not plan else "result") + " not read from its header")
    n1, m1, m2, n2, m3, n3, settle = (int(x) for x in plan.groups())
    segs = [(m1, n1), (m2, n2), (m3, n3)]
    if any(m not in levels for m, _ in segs) or any(a[0] == b[0] for a, b in zip(segs, segs[1:])):
        raise LimitError(f"{path}: full check segments {segs}: moduli must be {sorted(levels)} and change at each switch")
    slew, ok, bad = (float(x) for x in res.groups())
    if not bad < ok:
        raise LimitError(f"{path}: the full check passes at {ok} ns and fails at {bad} ns")
    return dict(segments=segs, settle=settle, slew=slew, passes=ok, fails=bad)


def full_plan(cell, full):
    """(windows [(modulus, first cycle, end cycle)] judged, MC switches [(cycle whose rising CLK it follows,
    MC level)], cycles to simulate) of a full check (full_check), cycles counted from the first rising CLK."""
    how = CRITERION[cell]
    cyc, windows, switches = how["warm"], [], []
    for k, (m, periods) in enumerate(full["segments"]):
        if k:
            switches.append((cyc, how["full"][m]))
            cyc += full["settle"]
        windows.append((m, cyc, cyc + m * periods))
        cyc += m * periods
    return windows, switches, cyc + 2


def runs_of(path, cell):
    """[(limit, slew, ns, what, must pass)] that the file calls for: each limit at every slew at
    (1 + pass) x the written value and x the header's value for that slew, (1 - fail) x the latter, and
    (1 - fail) x the written value at the slew where the header says it fails."""
    wr, ps = written(path), per_slew(path)
    up, down = 1 + spec.value("liberty_xref_limit_pass"), 1 - spec.value("liberty_xref_limit_fail")
    axis = sorted({pt[0] for g in X.tables(path).values() for pt in g})      # the CLK slews of the tables
    out = []
    for lim, w in wr.items():
        if lim not in ps:
            raise LimitError(f"{path}: {lim} written but its per-slew values not stated in the header")
        if abs(ps[lim]["written"] / w - 1) > 1e-3:
            raise LimitError(f"{path}: {lim} {w} ns written, the header says {ps[lim]['written']} ns")
        # the written value holds at every slew of the axis, also where the header states none (the generator)
        out += [(lim, slew, up * w, "written", True) for slew in axis if slew not in ps[lim]["slews"]]
        for slew, (p, _) in sorted(ps[lim]["slews"].items()):
            out += [(lim, slew, up * w, "written", True), (lim, slew, up * p, "slew", True),
                    (lim, slew, down * p, "slew", False)]
        out.append((lim, ps[lim]["written_fails"][1], down * w, "written", False))
    full = full_check(path, cell)
    if full:
        w = wr["min_period"]
        if abs(full["passes"] / w - 1) > 1e-3:
            raise LimitError(f"{path}: min_period {w} ns written, the full check passes at {full['passes']} ns")
        out += [("min_period_full", full["slew"], up * w, "written", True),
                ("min_period_full", full["slew"], down * w, "written", False)]
    return out


def clock_points(vdd, slew, phases, t0=0.5):
    """PWL of a clock whose 50 % points follow `phases` [(high ns, low ns), ...] from t0: linear edges of
    20-80 % slew `slew`; a pulse narrower than its edge is a triangle through its 50 % points."""
    full = slew / X.SLEW_SPAN
    edges, t = [], t0
    for hi, lo in phases:
        edges += [(t, True), (t + hi, False)]
        t += hi + lo
    pts = [(0.0, 0.0)]
    for j, (te, rising) in enumerate(edges):
        gap_after = (edges[j + 1][0] - te) if j + 1 < len(edges) else full
        gap_before = te - (edges[j - 1][0] if j else 0.0)
        # the ramp through 50 % at te, cut where it meets the neighbouring edges' ramps
        a = te - min(full / 2, gap_before / 2)
        b = te + min(full / 2, gap_after / 2)
        slope = vdd / full * (1 if rising else -1)
        pts += [(a, vdd / 2 + slope * (a - te)), (b, vdd / 2 + slope * (b - te))]
    pts.append((t + full, pts[-1][1]))
    out = [pts[0]]
    for p in pts[1:]:
        if p[0] > out[-1][0] + 1e-9:
            out.append(p)
    return out, [te for te, r in edges if r], t


def _phases(lim, value, n, other=OTHER_PHASE_NS):
    if lim == "min_period":
        return [(value / 2, value / 2)] * n
    if lim == "min_pulse_width_high":
        return [(value, other)] * n
    return [(other, value)] * n


def deck(cell, corner, run):
    """One ngspice deck of one run (its own max step: a hundredth of its shorter phase)."""
    lim, slew, value, what, must_pass = run
    how = CRITERION[cell]
    mos, vdd, temp = C.corner(corner)
    pex = X._pex(cell)
    ports = X._ports(pex, cell)
    gen = generator_runs(X.LIB_DIR / f"{cell}_{corner}.lib") if how.get("phases") else None
    full = full_check(X.LIB_DIR / f"{cell}_{corner}.lib", cell) if lim == "min_period_full" else None
    if full:
        windows, switches, n_full = full_plan(cell, full)
    if gen:
        n, other, load = gen["cycles"], gen["other"], gen["load"]
    elif full:
        n, other, load = n_full, OTHER_PHASE_NS, LOAD_PF
    else:
        n, other, load = how["warm"] + (how.get("cycles") or how["ripple"] * (how["periods"] + 1)) + 2, OTHER_PHASE_NS, LOAD_PF
    nets = {p: {"VDD": "vdd", "VSS": "0"}.get(p, p.lower()) for p in ports}
    phases = _phases("min_period" if full else lim, value, n, other)
    pts, rises, t_end = clock_points(vdd, slew, phases)
    lines = [f"* {cell} {corner}: Liberty CLK {lim} at {value:.6g} ns, CLK slew {slew} ns (cedar.views.xref_limits)",
             f".lib cornerMOSlv.lib {mos}", f".include {pex}", f".temp {temp}", ".option method=gear",
             f"VDD vdd 0 {vdd}", f"VCLK {nets['CLK']} 0 PWL({X._pwl(pts)})"]
    if how.get("data"):
        # D alternating, moved half a phase after each rising CLK (half the low phase for the high width)
        lv, dpts = 1, [(0, vdd)]
        for (hi, lo), tr in zip(phases, rises):
            td = tr + (hi + lo / 2 if lim == "min_pulse_width_high" else hi / 2)
            dpts += X.ramp(td, DATA_SLEW_NS, lv * vdd, (1 - lv) * vdd)
            lv = 1 - lv
        lines.append(f"VD {nets[how['data']]} 0 PWL({X._pwl(dpts)})")
    if full:
        # MC at the first segment's level, switched a quarter period after the rising CLK ending a segment
        lv = how["full"][full["segments"][0][0]]
        mpts = [(0, lv * vdd)]
        for c, new in switches:
            mpts += X.ramp(rises[c] + value / 4, DATA_SLEW_NS, lv * vdd, new * vdd)
            lv = new
        lines.append(f"VMC {nets['MC']} 0 PWL({X._pwl(mpts)})")
    else:
        for p, v in how.get("hold", {}).items():
            lines.append(f"V{p} {nets[p]} 0 {v * vdd}")
    lines.append(f"X1 {' '.join(nets[p] for p in ports)} {cell}")
    lines += [f"CL{p} {nets[p]} 0 {load}p" for p in X.outputs(cell)]
    probes = ["v(clk)"] + ([f"v({nets[p]})" for p in how["phases"]] if gen else ["v(q)"])
    # not a divisor of the PWL corners ("timestep too small" in ngspice-45)
    step = min(phases[0]) / MAX_STEP_FRACTION * 1.0137
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {step:.6g}n {t_end:.6g}n 0 {step:.6g}n",
              "wrdata limits.dat " + " ".join(probes), "quit", ".endc", ".end", ""]
    info = dict(limit=lim, slew=slew, value=value, what=what, must_pass=must_pass,
                period=phases[0][0] + phases[0][1], cycles=n)
    if full:
        info["windows"] = windows
    return "\n".join(lines), info


def passes(cell, t, clk, q, vdd, period):
    """The header's criterion on one copy's waveforms (t ns)."""
    how = CRITERION[cell]
    rises = X._cross(t, clk, vdd / 2, True)
    if how.get("ripple"):
        m = how["ripple"]
        if len(rises) < how["warm"] + 1:
            return False
        qr = X._cross(t, q, vdd / 2, True)
        qr = qr[qr > rises[how["warm"]]]
        if len(qr) < how["periods"] + 1:
            return False
        for a, b in zip(qr[:how["periods"]], qr[1:how["periods"] + 1]):
            if abs((b - a) - m * period) > period / 4:
                return False
            if np.interp(a + (b - a) / 4, t, q) <= 0.8 * vdd or np.interp(a + 3 * (b - a) / 4, t, q) >= 0.2 * vdd:
                return False
        return True
    seq, warm, n = how["seq"], how["warm"], how["cycles"]
    if len(rises) < warm + n:
        return False
    return _follows(t, q, vdd, rises[warm:warm + n] + 0.9 * period, seq)


def _follows(t, q, vdd, ts, seq):
    """Q at the sample times ts (ns) is below 20 % or above 80 % VDD and follows the periodic sequence seq
    (from any of its phases); a sample past the run is a failure."""
    if ts[-1] > t[-1]:
        return False
    v = np.interp(ts, t, q)
    if ((v > 0.2 * vdd) & (v < 0.8 * vdd)).any():
        return False
    bits = [int(x >= 0.8 * vdd) for x in v]
    L = len(seq)
    return any(all(bits[j] == seq[(j + o) % L] for j in range(len(bits))) for o in range(L))


def passes_full(cell, t, clk, q, vdd, period, windows):
    """The full check (module docstring) on one run (t ns): in each window (modulus m, first cycle, end
    cycle) Q sampled 0.9 period after each rising CLK valid and on the sequence one high in m."""
    rises = X._cross(t, clk, vdd / 2, True)
    if len(rises) < windows[-1][2]:
        return False
    return all(_follows(t, q, vdd, rises[a:b] + 0.9 * period, [1] + [0] * (m - 1)) for m, a, b in windows)


def _pulses(t, active):
    """[(start, end, reached PHASE_FULL)] where `active` (0..1) is above PHASE_ON; a pulse still on at the
    run's end ends there."""
    on = active > PHASE_ON
    ups = list(X._cross(t, active, PHASE_ON, True))
    downs = list(X._cross(t, active, PHASE_ON, False))
    if on[0]:
        ups.insert(0, t[0])
    out = []
    for a in ups:
        z = [d for d in downs if d > a]
        b = z[0] if z else t[-1]
        m = (t >= a) & (t <= b)
        out.append((a, b, bool(active[m].max() >= PHASE_FULL) if m.any() else False))
    return out


def phases_pass(cell, col, vdd, period, cycles):
    """The generator's criterion (module docstring) on one run (t ns): every whole cycle from a PRE start
    after the first `warm` periods to the next PRE start; at least cycles - warm - 1 of them."""
    how = CRITERION[cell]
    t = col["time"]
    p = {name: _pulses(t, (1 - col[f"v({name.lower()})"] / vdd) if low else col[f"v({name.lower()})"] / vdd)
         for name, low in how["phases"].items()}
    rises = X._cross(t, col["v(clk)"], vdd / 2, True)
    if len(rises) <= how["warm"]:
        return False
    pre = [x for x in p["PRE_B"] if x[0] > rises[how["warm"]]]
    main = sorted([x + (name,) for name in ("PRE_B", "EVAL", "DIS") for x in p[name]])
    judged = 0
    for a, b in zip(pre, pre[1:]):
        inside = [x for x in main if x[0] < b[0] and x[1] > a[0]]
        if [x[3] for x in inside] != ["PRE_B", "EVAL", "DIS"] or inside[0][0] != a[0]:
            return False
        seq = inside + [b + ("PRE_B",)]
        if any(seq[k][1] >= seq[k + 1][0] for k in range(len(seq) - 1)) or not all(x[2] for x in inside):
            return False
        eqs = [x for x in p["DIS_B"] if x[0] < b[0] and x[1] > a[0]]
        if sum(1 for x in eqs if x[0] >= a[0]) != 1 or not all(x[2] for x in eqs):
            return False
        if any(e[0] < q[1] and q[0] < e[1] for e in p["EVAL"] for q in eqs):
            return False
        judged += 1
    return judged >= cycles - how["warm"] - 1


def reference(cell, corner, workdir):
    """Run every limit run of the committed file: {"cell", "corner", "runs": [{limit, slew, value, what,
    must_pass, passed}]}."""
    if cell not in CRITERION:
        raise LimitError(f"no limit bench for {cell!r} here: known {', '.join(CRITERION)}")
    _, vdd, _ = C.corner(corner)
    path = X.LIB_DIR / f"{cell}_{corner}.lib"
    out = []
    runs = runs_of(path, cell)
    for k, run in enumerate(runs):
        text, info = deck(cell, corner, run)
        col = X.simulate(text, Path(workdir) / f"run_{k}", f"xref limits {cell} {corner} {k}", "limits.dat")
        if CRITERION[cell].get("phases"):
            info["passed"] = bool(phases_pass(cell, col, vdd, info["period"], info["cycles"]))
        elif "windows" in info:
            info["passed"] = bool(passes_full(cell, col["time"], col["v(clk)"], col["v(q)"], vdd, info["period"],
                                              info["windows"]))
        else:
            info["passed"] = bool(passes(cell, col["time"], col["v(clk)"], col["v(q)"], vdd, info["period"]))
        out.append(info)
        print(f"PROGRESS {cell} {corner} {k + 1}/{len(runs)}: {info['limit']} slew {info['slew']} at "
              f"{info['value']:.5g} ns: {'pass' if info['passed'] else 'FAIL'} (must {'pass' if info['must_pass'] else 'fail'})",
              flush=True)
    return dict(cell=cell, corner=corner, runs=out)


def verdict(ref, lim, slew, value):
    """True / False where a run of the reference at this limit and slew decides `value` (a pass at or below
    it passes it, a failure at or above it fails it: a limit's verdict is monotone in its value), else None
    (no run decides it, or runs on both sides contradict that: the cell is not monotone there)."""
    runs = [r for r in ref["runs"] if r["limit"] == lim and r["slew"] == slew]
    below = [r["value"] for r in runs if r["passed"] and r["value"] <= value * (1 + 1e-9)]
    above = [r["value"] for r in runs if not r["passed"] and r["value"] >= value * (1 - 1e-9)]
    if below and above:         # passes at or below, fails at or above: not monotone here, no verdict
        return None
    return True if below else False if above else None


def check(lib_path, ref):
    """Problems of a file's CLK limits against a reference (`reference` of the committed file): every run
    the file calls for (runs_of) must give the verdict it must, as the reference decides it (verdict); a
    run no reference run decides is a problem."""
    if not ref or not ref.get("runs"):
        raise LimitError("reference holds no run")
    cell = X._library(lib_path)[1]["name"]
    problems = []
    for lim, slew, value, what, must_pass in runs_of(lib_path, cell):
        got = verdict(ref, lim, slew, value)
        base = "the written value" if what == "written" else "the header's value at that slew"
        if got is None:
            runs = sorted((r["value"], r["passed"]) for r in ref["runs"] if r["limit"] == lim and r["slew"] == slew)
            problems.append(f"{lim} at CLK slew {slew}: no verdict at {value:.5g} ns ({base}): the bench's runs there "
                            + ", ".join(f"{v:.5g} {'pass' if ok else 'FAIL'}" for v, ok in runs))
        elif got != must_pass:
            problems.append(f"{lim} at CLK slew {slew}: {'FAILS' if must_pass else 'PASSES'} at {value:.5g} ns "
                            f"({'above' if must_pass else 'below'} {base})")
    return problems


def main(argv=None):
    return X.bench_main(argv, __doc__, reference, check, "xref-limits",
                        lambda ref: f"{len(ref['runs'])} runs")


if __name__ == "__main__":
    sys.exit(main())
