"""Liberty leakage (leakage_power per `when` state and cell_leakage_power) against a bench of its own.

The recipes' leakage runs (cedar.views.liberty_tspc / liberty_dualrail through libbench) hold the clock for
the specification's hold in every half period of a slow clock.  This bench shares no code with them (the
Liberty text is read by cedar.views.libxref's parser, not libfile): its clock runs fast (2 ns, or 10 ns for
a cell on the extracted generator) between held phases and stops only where a state is wanted; the hold is
docs/spec.md's (half a period at the cell's f_min at the corner); the figure of a held phase is the cell's
own supply power over the last 1 / `leak_windows` of it, ending GUARD_STEPS time steps before the source of
the edge that ends the hold starts to move (nothing of that edge is in it); the state is every pin of the file's `when`s, read at
the window's end.  Per `when` the file's value is compared with the mean of the bench's held phases in that
state, and cell_leakage_power with the mean over the file's states, within docs/spec.md
`liberty_xref_leak_tol`.  A state the bench did not hold, a held phase in no state of the file, a pin at
neither level and an unreadable file are problems or errors, never a pass.

    python -m cedar.views.xref_leak CELL CORNER --out build/lib/xref/CELL_CORNER_leak.json   (make libxref)
    python -m cedar.views.xref_leak --check FILE.lib --ref build/lib/xref/CELL_CORNER_leak.json
"""
from __future__ import annotations

import re
import sys

import numpy as np

from cedar import spec
from cedar.char import config as C
from cedar.views import libxref as X

FAST_NS = {"clock": 2.0, "phased": 10.0}      # the running clock's period between held phases
WARM = {"clock": 4, "phased": 2}              # running cycles before the first hold
CLOCK_SLEW_NS = 0.0186                        # 20-80 % of every clock and data edge of this bench
# per cell: held pairs (CLK high for a hold, then low for a hold) and the running cycles between two pairs,
# so that the pairs meet every state of the file's `when`s: a divide-by-n's Q changes with a CLK rise
# (every 8th for the divide-by-16, so 7 running cycles lie between its two pairs); the prescaler (MC = 1,
# divide by 3) is held after three consecutive rises; `toggle`: inputs flipped 0.25 running period after
# each CLK rise (clock cells: D = not Q of a flip-flop) or after each CLK fall (phased cells: the data of
# a dual-rail gate changes in its discharge phase); `invert` / `hold` as in cedar.views.libxref.CELLS
LEAK = {
    "cedar_tspc_div2": dict(pairs=2, between=0),
    "cedar_sabl_div2": dict(pairs=2, between=0),
    "cedar_tspc_dff": dict(pairs=2, between=0, toggle=["D"]),
    "cedar_tspc_div16": dict(pairs=2, between=7),
    "cedar_presc23": dict(pairs=3, between=0, hold={"MC": 1}),
    "cedar_clkgen3": dict(pairs=1, between=0),
    "cedar_tdpl_inv": dict(pairs=2, between=0, toggle=["A"], invert={"A_B": "A"}),
    "cedar_crtdpl_inv": dict(pairs=2, between=0, toggle=["A"], invert={"A_B": "A"}),
    "cedar_tdpl_dff": dict(pairs=2, between=0, toggle=["D"]),
    "cedar_crtdpl_dff": dict(pairs=2, between=0, toggle=["D"]),
    "cedar_tdpl_div2": dict(pairs=2, between=0),
    "cedar_crtdpl_div2": dict(pairs=2, between=0),
}
STEPS_PER_HOLD = 2000      # max time step = hold / this (outside the fine regions)
FINE_PS = 10.0             # the step inside the fine regions: running cycles and after each edge
SETTLE_NS = {"clock": 1.0, "phased": 4.0}     # a fine region lasts this long after an edge
GUARD_STEPS = 3            # a window ends this many max steps before the edge that ends its hold


class LeakError(X.XrefError):
    pass


def states(path):
    """({when: nW} of the file's leakage_power groups, cell_leakage_power nW), units checked to be 1nW."""
    lib, cell = X._library(path)
    unit = lib["attrs"].get("leakage_power_unit")
    if unit != "1nW":
        raise LeakError(f"{path}: leakage_power_unit {unit!r}, this check reads 1nW")
    if "cell_leakage_power" not in cell["attrs"]:
        raise LeakError(f"{path}: no cell_leakage_power")
    out = {}
    for g in X._groups(cell, "leakage_power"):
        w = g["attrs"].get("when")
        if not w or "value" not in g["attrs"]:
            raise LeakError(f"{path}: a leakage_power group without when or value")
        if w in out:
            raise LeakError(f"{path}: two leakage_power groups for {w!r}")
        out[w] = float(g["attrs"]["value"])
    if not out:
        raise LeakError(f"{path}: no leakage_power group")
    return out, float(cell["attrs"]["cell_leakage_power"])


def parse_when(when):
    """'!CLK&Q' -> {'CLK': 0, 'Q': 1}; anything but pins, '!' and '&' is an error."""
    out = {}
    for term in when.replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)([A-Za-z_]\w*)", term)
        if not m:
            raise LeakError(f"when {when!r}: term {term!r} not read here")
        out[m[2]] = 0 if m[1] else 1
    return out


def schedule(cell, corner):
    """[(time ns, rising)] of the clock's 50 % points, and [(start ns, end ns, level)] of the held phases
    (end: where the edge that ends the hold starts to move)."""
    how, kind = LEAK[cell], X.CELLS[cell]["kind"]
    hold = spec.leak_hold_ns(cell, corner)
    P, half = FAST_NS[kind], CLOCK_SLEW_NS / X.SLEW_SPAN / 2
    edges, holds, t = [], [], 1.0
    for _ in range(WARM[kind]):
        edges += [(t, True), (t + P / 2, False)]
        t += P
    for m in range(how["pairs"]):
        edges += [(t, True), (t + hold, False)]
        holds += [(t, t + hold - half, 1), (t + hold, t + 2 * hold - half, 0)]
        t += 2 * hold
        if m < how["pairs"] - 1:
            for _ in range(how["between"]):
                edges += [(t, True), (t + P / 2, False)]
                t += P
    edges.append((t, True))
    return edges, holds, t + 2 * P


def fine_regions(edges, flips, kind, hold):
    """[(a, b) ns] where the time step must stay fine: the running cycles and the time after every clock
    edge and data flip in which the cell (and the generator) settle.  The max step of the run is a
    fraction of the hold; inside these regions breakpoints FINE_PS apart hold the step down."""
    after = SETTLE_NS[kind]
    out = [(te - 0.1, te + after) for te, _ in edges] + [(f - 0.1, f + after) for f in flips]
    out.sort()
    merged = []
    for a, b in out:
        if merged and a <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(b, merged[-1][1]))
        else:
            merged.append((a, b))
    return merged


def _fine_points(regions):
    """PWL points of a 0 V source with a corner every FINE_PS inside each region (each corner is a
    breakpoint of the run: the step cannot span it)."""
    pts = [(0, 0)]
    for a, b in regions:
        n = int(np.ceil((b - a) / (FINE_PS * 1e-3)))
        pts += [(a + k * (b - a) / n, 0) for k in range(n + 1) if a + k * (b - a) / n > pts[-1][0]]
    return pts


def _ramp(vdd, edges, t_end, start_high=False):
    """PWL points of a signal with linear CLOCK_SLEW_NS (20-80 %) edges through 50 % at the given times."""
    lv = 1 if start_high else 0
    pts = [(0, lv * vdd)]
    for te, rising in edges:
        if rising == bool(lv):
            raise LeakError(f"edge at {te} ns does not change the level")
        pts += X.ramp(te, CLOCK_SLEW_NS, lv * vdd, (1 - lv) * vdd)
        lv = 1 - lv
    return pts + [(t_end, lv * vdd)]


def deck(cell, corner):
    how, kind = LEAK[cell], X.CELLS[cell]["kind"]
    mos, vdd, temp = C.corner(corner)
    pex = X._pex(cell)
    ports = X._ports(pex, cell)
    edges, holds, tstop = schedule(cell, corner)
    hold = spec.leak_hold_ns(cell, corner)
    load = min(c for g in X.tables(X.LIB_DIR / f"{cell}_{corner}.lib").values() for _, c in g)
    P = FAST_NS[kind]
    nets = {p: {"VDD": "vdut", "VSS": "0"}.get(p, p.lower()) for p in ports}
    lines = [f"* {cell} {corner}: Liberty leakage on a bench of cedar.views.xref_leak",
             f".lib cornerMOSlv.lib {mos}", f".include {pex}"]
    if kind == "phased":
        lines.append(f".include {X._pex(X.GEN)}")
        if tuple(X._ports(X._pex(X.GEN), X.GEN)) != X.GEN_PORTS + ("VDD", "VSS"):
            raise LeakError(f"{X.GEN} ports {X._ports(X._pex(X.GEN), X.GEN)}, this bench connects {X.GEN_PORTS}")
    lines += [f".temp {temp}", ".option method=gear", f"VDD vdd 0 {vdd}", f"VDUT vdut 0 {vdd}"]
    clk = X._pwl(_ramp(vdd, edges, tstop))
    if kind == "clock":
        lines.append(f"VCLK {nets['CLK']} 0 PWL({clk})")
    else:
        lines.append(f"VCLK gclk 0 PWL({clk})")
        g = {q: (nets[q] if q in nets else f"g{q.lower()}") for q in X.GEN_PORTS}
        for p, q in X.PHASE_OF.items():
            if p in nets:
                g[q] = nets[p]
        g["CLK"] = "gclk"
        lines.append(f"XG {' '.join(g[q] for q in X.GEN_PORTS)} vdd 0 {X.GEN}")
        lines += [f"CG{q} {g[q]} 0 {X.GEN_EXTRA_PF}p" for q in X.GEN_PORTS[1:]]
    # data: flipped a quarter running period after each CLK rise (clock cells) or fall (phased cells)
    flips = [(te + P / 4) for te, r in edges if r == (kind == "clock")]
    for p in how.get("toggle", []):
        lines.append(f"V{p} {nets[p]} 0 PWL({X._pwl(_ramp(vdd, [(f, k % 2 == 1) for k, f in enumerate(flips)], tstop, True))})")
    for p, q in how.get("invert", {}).items():
        lines.append(f"V{p} {nets[p]} 0 PWL({X._pwl(_ramp(vdd, [(f, k % 2 == 0) for k, f in enumerate(flips)], tstop))})")
    for p, v in how.get("hold", {}).items():
        lines.append(f"V{p} {nets[p]} 0 {v * vdd}")
    fine = fine_regions(edges, flips, kind, hold)
    lines += [f"VFINE fine 0 PWL({X._pwl(_fine_points(fine))})", "RFINE fine 0 1k"]
    lines.append(f"X1 {' '.join(nets[p] for p in ports)} {cell}")
    lines += [f"CL{p} {nets[p]} 0 {load}p" for p in X.outputs(cell)]
    probes = [nets[p] for p in ports if p not in ("VDD", "VSS")]
    step = hold / STEPS_PER_HOLD
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {step:.6g}n {tstop:.6g}n 0 {step:.6g}n",
              "wrdata leak.dat " + " ".join([f"v({x})" for x in probes] + ["i(vdut)"]),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), holds, {p: f"v({nets[p]})" for p in ports if p not in ("VDD", "VSS")}


def reference(cell, corner, workdir):
    """{"cell", "corner", "hold_ns", "window_ns", "phases": [{"state": {pin: 0|1}, "nW": mean power}]}."""
    if cell not in LEAK:
        raise LeakError(f"no leakage bench for {cell!r} here: known {', '.join(LEAK)}")
    _, vdd, _ = C.corner(corner)
    text, holds, col_of = deck(cell, corner)
    col = X.simulate(text, workdir, f"xref leak {cell} {corner}", "leak.dat")
    t, i = col["time"], col["i(vdut)"]
    pins = sorted({p for w in states(X.LIB_DIR / f"{cell}_{corner}.lib")[0] for p in parse_when(w)})
    win = spec.leak_hold_ns(cell, corner) / spec.value("leak_windows")
    step = spec.leak_hold_ns(cell, corner) / STEPS_PER_HOLD
    phases = []
    for a, b, lv in holds:
        # the window ends GUARD_STEPS max time steps before the clock source starts to move: the sample
        # on that breakpoint can carry the edge's current (a step of the source's slope)
        b = b - GUARD_STEPS * step
        p_w = []
        for back in (0, 1):         # the last window and the one before it
            w = (t >= b - (back + 1) * win) & (t <= b - back * win)
            if w.sum() < 20:
                raise LeakError(f"{cell} {corner}: {w.sum()} samples in the window ending {b - back * win:.6g} ns")
            p_w.append(vdd * -np.trapezoid(i[w], t[w]) / (t[w][-1] - t[w][0]))   # W (current into VDUT's +)
        st = {}
        for p in pins:
            if p not in col_of:
                raise LeakError(f"{cell}: `when` pin {p} is not a port")
            # read inside the window (at its last 5 %): the samples around its end may hold the next edge
            v = float(np.interp(b - 0.05 * win, t, col[col_of[p]]))
            if 0.2 * vdd < v < 0.8 * vdd:
                raise LeakError(f"{cell} {corner}: {p} at {v:.3f} V at {b:.6g} ns, neither level")
            st[p] = int(v >= 0.8 * vdd)
        if st.get("CLK", lv) != lv and X.CELLS[cell]["kind"] == "clock":
            raise LeakError(f"{cell} {corner}: CLK at {st['CLK']} in a phase held at {lv}")
        phases.append(dict(start_ns=a, end_ns=b, state=st, nW=p_w[0] * 1e9, prev_nW=p_w[1] * 1e9))
    return dict(cell=cell, corner=corner, hold_ns=spec.leak_hold_ns(cell, corner), window_ns=win,
                phases=phases)


def check(lib_path, ref, tol=None):
    """Problems of a file's leakage against a reference (from `reference`)."""
    tol = spec.value("liberty_xref_leak_tol") if tol is None else tol
    if not ref or not ref.get("phases"):
        raise LeakError("reference holds no held phase")
    written, total = states(lib_path)
    conds = {w: parse_when(w) for w in written}
    problems, bench, unsettled = [], {}, {}
    settle = spec.value("leak_settle")
    for ph in ref["phases"]:
        match = [w for w, c in conds.items() if all(ph["state"].get(p) == v for p, v in c.items())]
        if len(match) != 1:
            problems.append(f"held phase in state {ph['state']} meets {len(match)} of the file's states {match}")
            continue
        last, prev = ph["nW"], ph["prev_nW"]
        if abs(last - prev) > settle * max(abs(last), abs(prev)):
            unsettled.setdefault(match[0], []).append((last, prev))
        bench.setdefault(match[0], []).append(last)
    for w, v in written.items():
        if w not in bench:
            problems.append(f"leakage_power when {w}: the bench held no phase in that state")
            continue
        if w in unsettled:          # the figure still drifts at the end of the hold: no reference
            continue
        r = float(np.mean(bench[w]))
        if not r > 0 or abs(v / r - 1) > tol:
            problems.append(f"leakage_power when {w}: Liberty {v:.4g} nW, bench {r:.4g} nW ({(v / r - 1) * 100:+.1f} %)")
    if set(written) <= set(bench) and not unsettled:
        r = float(np.mean([np.mean(bench[w]) for w in written]))
        if not r > 0 or abs(total / r - 1) > tol:
            problems.append(f"cell_leakage_power: Liberty {total:.4g} nW, bench mean of the states {r:.4g} nW "
                            f"({(total / r - 1) * 100:+.1f} %)")
    return problems


def not_compared(lib_path, ref):
    """{when: [(last, prev) nW]} of the file's states whose held phases on the bench did not settle (the
    last two windows apart by more than docs/spec.md leak_settle): not compared by `check`, nor is
    cell_leakage_power then."""
    written, _ = states(lib_path)
    conds = {w: parse_when(w) for w in written}
    settle = spec.value("leak_settle")
    out = {}
    for ph in ref["phases"]:
        match = [w for w, c in conds.items() if all(ph["state"].get(p) == v for p, v in c.items())]
        last, prev = ph["nW"], ph["prev_nW"]
        if len(match) == 1 and abs(last - prev) > settle * max(abs(last), abs(prev)):
            out.setdefault(match[0], []).append((last, prev))
    return out


def main(argv=None):
    return X.bench_main(argv, __doc__, reference, check, "xref-leak",
                        lambda ref: f"{len(ref['phases'])} held phases")


if __name__ == "__main__":
    sys.exit(main())
