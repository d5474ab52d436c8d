"""The bench every Liberty recipe shares: corners and table axes (bench settings), one ngspice
session per list of runs (tests/cases/lib_<kind>.cir rendered per run), clock PWL, edge and
transition measurements, the divide check, the cell's area and the OpenSTA check of a written file.
"""
from __future__ import annotations

import os as _os
import re
import subprocess as _sp
from pathlib import Path

from cedar import spec as _spec
from cedar.sim import ngspice, wave

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases"
LIB_DIR = REPO / "views" / "lib"
WORK = REPO / "build" / "lib"
PDK_ROOT = Path(_os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
from cedar.char.config import CORNERS  # noqa: E402  (the library corners, one table)

# NLDM axes (bench settings, not results): three points each taken from the kit's
# TIMING_DELAY_7x7ds1 axes (input transition 20-80 % in ns, output load in pF).
SLEWS = [0.0186, 0.0966, 0.3294]
LOADS = [0.001, 0.0234, 0.0648]
SLEW_LO, SLEW_HI = 0.2, 0.8
EDGE_MIN_SLOPE = 0.02e9   # 2 % of VDD per ns: slower than this, an output is holding its level
EDGE_STALL = 0.1          # an edge ends where its slope falls below this part of its slope at 50 %
TD_NS = 0.2             # first clock edge
TMAX_TABLE_NS = 0.002   # max time step of the table runs
TMAX_DETUNE = 1.0068    # see Bench.deck
CHECK_WARM, CHECK_CYC = 4, 16     # divide check: cycles ignored, cycles that must divide
BISECT_RATIO = 1.02     # min period / pulse width resolved to 2 %
MINPER_LOAD_PF = 0.005  # load on Q during the period / pulse-width search (same as the Verilog specify point)
# Leakage (docs/spec.md, "Minimum input frequency and leakage of the dynamic cells"): every state held
# for the specification's hold of the cell at the corner, half a period at its minimum input frequency
# (the longest a cell in use sits in one state: a dynamic node held longer drifts, and the supply
# current with it).  The figure is the supply power over the last of LEAK_WINDOWS equal windows of the
# hold; the window before it must agree within the specification's leak_settle, else the Liberty
# header says NOT SETTLED.  (Measured before: cedar_sabl_div2 at tt reads 82.7 nW 0.2 ns before the
# edge of a 2 ns half period, 8.6 nW over the last 5 ns of a 20 ns hold, 0.55 nW at 2 us; at ss
# cedar_tspc_div16 drew 7882 nW after 2 us, held beyond its floor.)
LEAK_WINDOWS = int(_spec.value("leak_windows"))
LEAK_SETTLE = _spec.value("leak_settle")
LEAK_GUARD_NS = 0.1     # the window ends this long before the 50 % point of the edge that ends the hold
LEAK_STEPS = 2000       # max time step of the leakage runs = hold / LEAK_STEPS (no edge is timed in them)


def dump_measured(workdir, tables: dict, slews=None, loads=None, **extra) -> Path:
    """The simulated delay / transition tables of a run, as measured (before the writer formats them):
    <workdir>/measured.json, {arc: {table: [[...]]}} on the axes slews x loads (default the bench's
    SLEWS x LOADS; slews [] for one-row tables without a slew axis), and `extra` entries (constraint
    brackets {"test,i,j": [pass ns, fail ns]}, a replayed phase pattern, limits); tests compare a
    written Liberty with it and re-run its benches from it."""
    import json
    import numpy as np

    def conv(v):
        if isinstance(v, dict):
            return {(",".join(map(str, k)) if isinstance(k, tuple) else str(k)): conv(x) for k, x in v.items()}
        if isinstance(v, (list, tuple)):
            return [conv(x) for x in v]
        return np.asarray(v).tolist() if isinstance(v, np.ndarray) else (v.item() if hasattr(v, "item") else v)
    p = Path(workdir) / "measured.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"slews": list(SLEWS if slews is None else slews), "loads": list(loads or LOADS),
                             "arcs": conv(tables), **conv(extra)}, indent=1))
    return p


def constraint_brackets(good, bad):
    """{(test, i, j): ns} pair -> {(test, i, j): [pass ns, fail ns]} for dump_measured."""
    return {k: [good[k], bad[k]] for k in good}


def _subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        p = line.split()
        if len(p) > 1 and p[0].lower() == ".subckt" and p[1] == cell:
            return p[2:]
    raise RuntimeError(f"no .subckt {cell} in {netlist}")


def _pex(cell: str) -> Path:
    p = REPO / "build" / cell / "pex" / f"{cell}.pex.spice"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run `make pex` (the Liberty is made from the extracted netlist only)")
    return p


class Bench:
    """One cell, one corner: renders tests/cases/lib_<kind>.cir with a list of runs."""

    def __init__(self, cell, corner, spec, log=print, workdir=None):
        self.cell, self.corner, self.log = cell, corner, log
        self.spec = spec
        self.moslib, self.vdd, self.temp = CORNERS[corner]
        self.netlist = _pex(cell)
        self.ports = _subckt_ports(self.netlist, cell)
        self.wd = Path(workdir or WORK / cell / corner).resolve()
        self.tag = f"{cell} {corner}"

    def deck(self, template, runs, outs, extra="", inst=None):
        """Master deck: one ngspice session that `source`s one rendered circuit per run (numeric
        .param values; the sources of `extra`, or of the run's own 'extra') and writes its data.  (alter/alterparam of the PULSE source between runs gave
        'timestep too small' at clock breakpoints in ngspice-45; a fresh circuit per run does not.)"""
        conn = {"VDD": "vdd_dut", "VSS": "vss"}
        inst = inst or f"XDUT {' '.join(conn.get(p, p.lower()) for p in self.ports)} {self.cell}"
        t = (CASES / template).read_text()
        subs = {"@CELL@": self.cell, "@CORNER@": self.corner, "@MOSLIB@": self.moslib,
                "@VDD@": f"{self.vdd:g}", "@TEMP@": f"{self.temp:g}", "@NETLIST@": str(self.netlist),
                "@TD@": f"{TD_NS}n", "@DUT_INST@": inst}
        for k, v in subs.items():
            t = t.replace(k, v)
        circ = t
        lines = [f"* master deck of {self.cell} {self.corner}: circuits run_*.cir, one per run", ".control",
                 "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
        for r in runs:
            p = r["params"]
            c = circ.replace("@CLK_PWL@", r.get("pwl") or _pwl(p, r["tstop"], self.vdd))   # explicit clock PWL if given
            c = c.replace("@EXTRA@", r.get("extra", extra))     # a run's own sources, or the session's
            c = c.replace("\n.param ", "\n.param " + " ".join(f"{k}={v:.6g}" for k, v in p.items()) + " ", 1)
            (self.wd / f"run_{r['name']}.cir").write_text(c)
            # max step made incommensurate with the clock breakpoints: a step grid landing on a
            # breakpoint left a 1e-24 s step ('timestep too small') in ngspice-45
            tm = r["tmax"] * TMAX_DETUNE
            lines += [f"source run_{r['name']}.cir",
                      f"tran {tm:.6g} {r['tstop']:.6g} 0 {tm:.6g}",
                      f"wrdata {r['name']}.dat {' '.join(outs)}",
                      f"echo \"PROGRESS {r['label']}\"", "remcirc", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, template, runs, outs, sub=".", **kw):
        wd = self.wd / sub
        self.wd, old = wd, self.wd
        try:
            wd.mkdir(parents=True, exist_ok=True)
            for f in wd.glob("*.dat"):
                f.unlink()
            ngspice.run(self.deck(template, runs, outs, **kw), wd, self.tag, log=self.log)
            return {r["name"]: wave.load(wd / f"{r['name']}.dat") for r in runs}
        finally:
            self.wd = old


def edge_points(edges):
    """PWL points [(t, v)] of a source made of linear edges [(start, length, from level, to level)] in
    time order.  An edge that starts before the one before it has ended (a pulse narrower than its
    edges) meets it where the two lines cross: the pulse is a triangle through the same 50 % points
    that does not reach its far level, and the points never go back in time (ngspice would run such a
    list without a word, on another waveform).  Pulses narrower still (a clock faster than its edges)
    zigzag through the same 50 % points.  A pulse of zero or negative width is bad input: ValueError."""
    pts = [(edges[0][0], edges[0][2])] if edges else []
    mid = None                                          # 50 % point of the edge before
    for ts, tr, v0, v1 in edges:
        if tr <= 0:
            raise ValueError(f"clock edge at {ts:.6g} s: length {tr:.3g} s, must be > 0")
        if mid is not None and ts + tr / 2 <= mid:
            raise ValueError(f"clock edge at {ts:.6g} s: its 50 % point is not after the previous edge's "
                             f"({mid:.6g} s): a pulse of zero or negative width")
        mid = ts + tr / 2
        if ts >= pts[-1][0]:
            if ts > pts[-1][0]:
                pts.append((ts, v0))
            pts.append((ts + tr, v1))
            continue
        (ta, va), (tb, vb) = pts[-2], pts[-1]          # the previous edge, as drawn so far
        k0, k1 = (vb - va) / (tb - ta), (v1 - v0) / tr   # slopes of the previous and this edge
        if k0 * k1 >= 0:
            raise ValueError(f"clock edge at {ts:.6g} s overlaps an edge of the same direction")
        tx = (v0 - va + k0 * ta - k1 * ts) / (k0 - k1)
        pts[-1] = (tx, va + k0 * (tx - ta))
        pts.append((ts + tr, v1))
    return pts


def _pwl(p, tstop, vdd):
    """Clock PWL: low until td, edges of length tr, high th and low tl measured at 50 % (a pulse
    narrower than tr is a triangle through its 50 % points: edge_points)."""
    tr, th, tl, td = p["tr"], p["th"], p["tl"], TD_NS * 1e-9
    edges, t = [], td
    while t < tstop:
        edges += [(t, tr, 0.0, vdd), (t + th, tr, vdd, 0.0)]
        t += th + tl
    pts = [(0.0, 0.0)] + edge_points(edges)
    pts.append((max(tstop, t) + tr, 0.0))
    return " ".join(f"{a:.9g} {b:g}" for a, b in pts)


def _edge_run(name, label, slew_ns, th_ns, tl_ns, cl_pf, ncyc, tmax_ns):
    tr = slew_ns / (SLEW_HI - SLEW_LO)
    return dict(name=name, label=label, tmax=tmax_ns * 1e-9, tstop=(TD_NS + (ncyc - 0.05) * (th_ns + tl_ns)) * 1e-9,   # off the breakpoints
                params=dict(tr=tr * 1e-9, th=th_ns * 1e-9, tl=tl_ns * 1e-9, cl=cl_pf * 1e-12))


def _transition(t, v, t50, vdd, rising):
    """20-80 % transition time (ns) of the edge of v through 50 % at t50.  The edge starts at the last
    turning point of v before t50.  An edge that starts inside the 20-80 band (a CRTDPL output leaves
    its equalised level, about 0.6-0.7 VDD) has no 80 % (20 %) crossing of its own: its transition is
    the time from its start to the far threshold, scaled linearly to the 20-80 % swing.  Likewise an
    edge that stalls inside the band (its slope below EDGE_STALL of its 50 % slope before the far
    threshold: a CRTDPL rail equalised to about 0.6 VDD) is timed from its near threshold (or start) to
    where it stalls, scaled to the 20-80 % swing."""
    import numpy as np
    t, v = np.asarray(t), np.asarray(v)
    i = int(np.searchsorted(t, t50))
    s = min(max(i - 1, 0), len(v) - 1)
    # back from t50 while v still moves towards the edge's direction faster than EDGE_MIN_SLOPE: the
    # edge starts where v was flat (a held or equalised level) or turned
    sgn = 1.0 if rising else -1.0
    while s > 0 and sgn * (v[s] - v[s - 1]) > EDGE_MIN_SLOPE * vdd * (t[s] - t[s - 1]):
        s -= 1
    near, far = (SLEW_LO, SLEW_HI) if rising else (SLEW_HI, SLEW_LO)
    swing = abs(far - near) * vdd
    # forward from t50 while v still moves at EDGE_STALL of its 50 % slope: an edge that stalls before the
    # far threshold (a CRTDPL rail rising to the equalised level, about 0.6 VDD, then drifting up for ns)
    # ends there, and its transition is that of its fast part, scaled linearly to the 20-80 % swing
    j = min(i, len(v) - 2)
    slope50 = sgn * (v[j + 1] - v[max(j - 1, 0)]) / (t[j + 1] - t[max(j - 1, 0)])
    e = j
    while e < len(v) - 1 and sgn * (v[e + 1] - v[e]) >= EDGE_STALL * slope50 * (t[e + 1] - t[e]):
        e += 1
    c_far = wave.crossings(t, v, far * vdd, rising)
    c_far = c_far[c_far > t50]
    stalled = sgn * (far * vdd - v[e]) > 0 and (not len(c_far) or c_far[0] > t[e])
    if not len(c_far) and not stalled:
        raise ValueError(f"edge at {t50:.4e} s never reaches {far * 100:.0f} % VDD")
    c_near = wave.crossings(t[s:i + 1], v[s:i + 1], near * vdd, rising)
    t0, v0 = (c_near[-1], near * vdd) if len(c_near) else (t[s], v[s])
    if stalled:
        return (t[e] - t0) * swing / abs(v[e] - v0) * 1e9
    t_far = c_far[0]
    if len(c_near):
        return (t_far - c_near[-1]) * 1e9
    return (t_far - t[s]) * swing / abs(far * vdd - v0) * 1e9


def _next_cross(t, v, level, after, rising=None):
    cs = []
    for r in ((True, False) if rising is None else (rising,)):
        c = wave.crossings(t, v, level, r)
        c = c[c > after]
        if len(c):
            cs.append((c[0], r))
    if not cs:
        return None, None
    return min(cs)


def leak_hold_ns(cell, corner):
    """The specification's leakage hold of `cell` at `corner` (ns)."""
    return _spec.leak_hold_ns(cell, corner)


def leak_tmax_ns(cell, corner):
    return leak_hold_ns(cell, corner) / LEAK_STEPS


def leak_window(t_end, hold_ns, back=0):
    """(t0, t1) s: a window of hold_ns / LEAK_WINDOWS, the last of a hold that ends with an edge through
    50 % at t_end (back=1: the one before it), stopping LEAK_GUARD_NS before that edge (the edge's own
    charge is not leakage)."""
    w = hold_ns / LEAK_WINDOWS * 1e-9
    t1 = t_end - LEAK_GUARD_NS * 1e-9 - back * w
    return t1 - w, t1


def leak_power(d, vdd, t_end, hold_ns):
    """(last, previous) mean supply power (W) of the cell (VDUT) over the last two leak_windows of the
    hold that ends at t_end (s)."""
    out = []
    for back in (0, 1):
        t0, t1 = leak_window(t_end, hold_ns, back)
        out.append(vdd * wave.integrate(d["time"], -d["i(vdut)"], t0, t1) / (t1 - t0))
    return tuple(out)


def leak_settled(last, prev):
    """The last window agrees with the one before it within LEAK_SETTLE (of the larger magnitude)."""
    return abs(last - prev) <= LEAK_SETTLE * max(abs(last), abs(prev))


def leak_summary(pairs: dict) -> tuple[dict, dict]:
    """{state: [(last, prev), ...]} -> ({state: mean last} (the figures), {state: (mean last, mean prev)})."""
    import numpy as np
    vals = {k: float(np.mean([a for a, _ in v])) for k, v in pairs.items()}
    settle = {k: (vals[k], float(np.mean([b for _, b in v]))) for k, v in pairs.items()}
    return vals, settle


def worst_over_slews(per_slew):
    """{CLK slew: (pass ns, fail ns)} -> (slew, pass ns, fail ns) of the LARGEST passing value.  STA applies
    one min_period / min_pulse_width to a clock of any slew up to the pin's max_transition, so the value
    written must hold at the slew where the cell needs most (not the fastest edge's)."""
    if not per_slew:
        raise ValueError("no CLK slew measured")
    s = max(per_slew, key=lambda k: (per_slew[k][0], k))
    return s, per_slew[s][0], per_slew[s][1]


def limit_over_slews(search, what, slews=SLEWS, log=print, verify=None):
    """A CLK limit bisected at every slew of the axis (`search(slew)` -> (pass ns, fail ns)): dict(value,
    fail, fail_slew, slew, per_slew) with the worst slew's bracket as the value (worst_over_slews), then
    verified (verify_over_slews) when `verify(x, slew)` is given."""
    per = {}
    for s in slews:
        per[s] = search(s)
        log(f"  {what} at CLK slew {s} ns: passes {per[s][0]:.4g} ns, fails {per[s][1]:.4g} ns")
    s, good, bad = worst_over_slews(per)
    out = dict(value=good, fail=bad, fail_slew=s, slew=s, per_slew=per)
    return verify_over_slews(out, what, verify, slews, log) if verify else out


def bisect_geometric(b, what, good, bad, ok, label=lambda n, mid: f"step {n}: {mid:.4f} ns"):
    """Geometric bisection to BISECT_RATIO between a passing `good` and a failing `bad` (ns); ok(x, label)
    is one run.  Returns (good, bad, steps)."""
    n = 0
    while good / bad > BISECT_RATIO:
        mid = (good * bad) ** 0.5
        n += 1
        passed = ok(mid, label(n, mid))
        good, bad = (mid, bad) if passed else (good, mid)
        b.log(f"[{b.tag}] {what} {mid:.4f} ns {'pass' if passed else 'fail'}")
    return good, bad, n


VERIFY_STEPS = 10     # verify_over_slews: at most this many BISECT_RATIO steps up


def verify_over_slews(lim, what, verify, slews=SLEWS, log=print):
    """The value of a limit re-run at every slew of the axis (`verify(x, slew)` -> passed): a bisection finds
    one boundary per slew, but a cell near its limit can fail again above it (a clock pulse that only
    partly reaches the rails); while some slew fails, the value is raised by BISECT_RATIO (at most
    VERIFY_STEPS times, else RuntimeError).  lim's fail / fail_slew become the highest value seen failing
    and its slew; lim['raised'] counts the steps."""
    v, n = lim["value"], 0
    while True:
        bad = [s for s in slews if not verify(v, s)]
        if not bad:
            break
        lim.update(fail=v, fail_slew=bad[0])
        if n == VERIFY_STEPS:
            raise RuntimeError(f"{what}: still failing at CLK slew(s) {bad} after {n} steps up to {v:.4g} ns")
        n += 1
        v *= BISECT_RATIO
        log(f"  {what}: fails at CLK slew(s) {bad}; raised to {v:.4g} ns")
    lim.update(value=v, raised=n)
    return lim


def slew_limits_desc(lims):
    """Header text of limit_over_slews results {name: dict(...)}: each limit per CLK slew, the value written."""
    out = []
    for name, L_ in lims.items():
        per = ", ".join(f"{s:g}: {g:.4g} (fails {b_:.4g})" for s, (g, b_) in L_["per_slew"].items())
        up = (f", raised {L_['raised']} x {(BISECT_RATIO - 1) * 100:g} % until it passed at every slew"
              if L_.get("raised") else "")
        out.append(f"  {name} per CLK slew (ns): {per}; written {L_['value']:.4g} ns (slew {L_['slew']:g} ns{up};"
                   f" fails at {L_['fail']:.4g} ns, slew {L_['fail_slew']:g} ns).")
    return out


def check_cycles(slew_ns, period_ns):
    """Clock cycles a div_check run needs: its last sample, 0.9 period after the (CHECK_WARM + CHECK_CYC)th
    rising edge, inside the run (a run of n cycles ends 0.05 period before its (n+1)th edge starts; the
    50 % points lie half an edge after the starts)."""
    import math
    half_edge = slew_ns / (SLEW_HI - SLEW_LO) / 2
    return CHECK_WARM + CHECK_CYC + 2 + math.ceil(half_edge / period_ns)


def div_check(d, T_ns, th_ns, vdd, out="v(q)", warm=CHECK_WARM, ncyc=CHECK_CYC):
    """Pass if Q, sampled 0.9 period after each rising CLK (50 %), is a valid level (<20 % or >80 %
    VDD) that alternates, for ncyc cycles after warm cycles (the criterion of cedar.char)."""
    import numpy as np
    t, clk, q = d["time"], d["v(clk)"], d[out]
    e = wave.crossings(t, clk, 0.5 * vdd, True)
    if len(e) < warm + ncyc + 1:
        return False
    ts = e[warm:warm + ncyc + 1] + 0.9 * T_ns * 1e-9
    if ts[-1] > t[-1]:          # a sample past the run's end would read its last point: no verdict
        raise RuntimeError(f"div_check: Q sampled at {ts[-1] * 1e9:.4g} ns, the run ends at {t[-1] * 1e9:.4g} ns "
                           f"(run check_cycles() cycles)")
    qs = np.interp(ts, t, q)
    bits = np.where(qs < 0.2 * vdd, 0, np.where(qs > 0.8 * vdd, 1, -1))
    return bool((bits >= 0).all() and (np.diff(bits) != 0).all())


def _area(cell):
    from cedar.views import lef
    a = lef.abstract(cell)
    w, h = a["size"]
    return w * h * a["dbu"] ** 2       # dbu in um: area in um2 from the layout boundary


def _ngspice_version():
    out = _sp.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    return f"ngspice-{m.group(1)}" if m else "ngspice"
