"""Liberty setup / hold of the data pins against a bench of their own.

The recipes bisect each setup and hold on benches of their own (cedar.views.libconstraint with the
recipes of liberty_tspc and liberty_dualrail: an ideal clock, or the generator's phases replayed as ideal
linear edges) and write the passing end of each bracket; their headers state the criterion.  This bench
shares no code with them (the Liberty text is read by cedar.views.libxref's parser): its own stimulus
(an ideal PWL clock of the table's CLK slew; for the dual-rail cells the extracted cedar_clkgen3 itself,
its phases copied by ideal voltage followers onto every copy), its own test cycles, its own implementation
of the criterion: in the cycle a test judges, each output makes the same 50 % crossings as in the test's
reference copy (the data change `far` from the edge), each no later than (1 + constraint_pushout) x its
delay there from the related pin's last edge before it, and ends at the same valid level (< 20 % / > 80 %
VDD) at the sample point; a dual-rail flip-flop's first-stage rail that stays above 50 % through the
evaluation in the reference also does so in the test (the headers' "one rail only").

For every setup_* / hold_* table of the data pins (D, MC, A / A_B) at its diagonal points, the cell must
pass with the data edge at the written value plus liberty_xref_constraint_pass and fail at the written
value minus liberty_xref_constraint_fail (docs/spec.md; offsets measured so that a larger value passes:
a setup before, a hold after the edge).  The bench runs these points of the committed file, all tests of a
point in one ngspice deck; a copy is judged on them by monotonicity (a pass at x passes every larger
offset, a failure fails every smaller one; a point no run decides is a problem), so that a value written
too large or too small by more than the margins, rise and fall exchanged where they differ by more, or
setup and hold exchanged, fails.

Not compared here: the phase pins' constraints of the dual-rail cells (DIS, PRE_B, DIS_B, EQ_B against
EVAL), whose edges the generator places and this bench does not move (reports/unmet.md).

    python -m cedar.views.xref_constraint CELL CORNER --out build/lib/xref/CELL_CORNER_constraint.json
    python -m cedar.views.xref_constraint --check FILE.lib --ref build/lib/xref/CELL_CORNER_constraint.json
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from cedar import spec
from cedar.char import config as C
from cedar.views import libxref as X

TESTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
LOAD_PF = 0.005                  # the headers' load on each output in the constraint runs
SETTLE_CYCLES = 2                # cycles before the judged one (power-up, then the data's first level)
# max time step (ps): not a divisor of the PWL corners ("timestep too small" in ngspice-45); ngspice takes
# shorter steps through every edge
MAX_STEP_PS = {"clock": 2.0137, "phased": 10.0173}
GUARD_NS = 0.02                  # a dual-rail output sampled this long before the phase edge ending its window
VALID_LO, VALID_HI = 0.2, 0.8
# Per cell: kind "clock" (an ideal CLK of the point's related slew, capture on its `edge`) or "phased"
# (the extracted generator, capture on EVAL: setups to its rise, holds to its fall); `data` the pin moved
# (and `invert` its complement, moved with it); `far` the data change of a test's reference copy (ns from
# the edge, the headers' passing end); `scheme`: "capture" (the judged cycle takes the new bit for a setup,
# the old one for a hold, which a preceding change made differ from the stored one), "mode" (the
# prescaler: MC sampled at the falling CLK after rising edge k, the first k >= 3 with Q 1 after edge k-1
# and 0 after edge k in a run with MC at the test's starting value); `window_end`: the phase edge that
# ends a gate's valid window; `rails`: a flip-flop's first-stage rails (schematic names in the extraction);
# `step_ps`: the max time step where not MAX_STEP_PS of the kind (the prescaler's header: 5 ps).
CELLS = {
    "cedar_tspc_dff": dict(kind="clock", edge=True, data="D", period=2.0, far=0.6, scheme="capture", outs=["Q"]),
    "cedar_presc23": dict(kind="clock", edge=False, data="MC", period=2.0, far=0.8, scheme="mode", outs=["Q"],
                          step_ps=5.0173),
    "cedar_tdpl_inv": dict(kind="phased", data="A", invert="A_B", period=10.0, far=0.8, scheme="capture",
                           outs=["Y", "Y_B"], window_end=("DIS", True)),
    "cedar_crtdpl_inv": dict(kind="phased", data="A", invert="A_B", period=10.0, far=0.8, scheme="capture",
                             outs=["Y", "Y_B"], window_end=("EQ_B", False)),
    "cedar_tdpl_dff": dict(kind="phased", data="D", period=10.0, far=0.8, scheme="capture", outs=["Q", "Q_B"],
                           rails=("X", "X_B")),
    "cedar_crtdpl_dff": dict(kind="phased", data="D", period=10.0, far=0.8, scheme="capture", outs=["Q", "Q_B"],
                             rails=("X", "X_B")),
}
PUSHOUT = spec.value("constraint_pushout")


class ConstraintError(X.XrefError):
    pass


# ------------------------------------------------------------------------------------------- the file
def entries(path):
    """{(pin, test): [(constrained slew ns, related slew ns | None, value ns), ...]} of every setup / hold
    table of the cell's data pins (CELLS[cell]['data'] and its complement) at the tables' diagonal points;
    test = '<setup|hold>_<rise|fall>', the edge of the pin named (its rise_constraint: the pin rising)."""
    lib, cell = X._library(path)
    how = CELLS.get(cell["name"])
    if how is None:
        raise ConstraintError(f"{path}: no constraint bench for {cell['name']!r} here: known {', '.join(CELLS)}")
    templ = X.templates(lib, "lu_table_template")
    pins = [how["data"]] + ([how["invert"]] if how.get("invert") else [])
    out = {}
    for pin in X._groups(cell, "pin"):
        if pin["name"] not in pins:
            continue
        for tg in X._groups(pin, "timing"):
            tt = tg["attrs"].get("timing_type", "")
            if not tt.startswith(("setup_", "hold_")):
                continue
            kind, related_edge = tt.split("_")
            want = "rising" if (how["kind"] == "phased" and kind == "setup") or (how["kind"] == "clock" and how["edge"]) \
                else "falling"
            if related_edge != want:
                raise ConstraintError(f"{path}: {pin['name']} {tt}: this bench times {kind} to the {want} edge")
            for key, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                for tab in X._groups(tg, key):
                    axes = X.table_axes(templ, tab)
                    if axes is None:
                        raise ConstraintError(f"{path}: {pin['name']} {key} uses template {tab['name']!r}, not defined")
                    rows = X.table_rows(tab)
                    names = [v for v, _ in axes]
                    if names == ["constrained_pin_transition", "related_pin_transition"]:
                        cs, rs = axes[0][1], axes[1][1]
                        if len(rows) != len(cs) or any(len(r) != len(rs) for r in rows) or len(cs) != len(rs):
                            raise ConstraintError(f"{path}: {pin['name']} {tt} {key}: values not a square table of its axes")
                        pts = [(cs[i], rs[i], rows[i][i]) for i in range(len(cs))]
                    elif names == ["constrained_pin_transition"]:
                        if len(rows) != 1 or len(rows[0]) != len(axes[0][1]):
                            raise ConstraintError(f"{path}: {pin['name']} {tt} {key}: values not one row of its axis")
                        pts = [(s, None, v) for s, v in zip(axes[0][1], rows[0])]
                    else:
                        raise ConstraintError(f"{path}: {pin['name']} {tt} {key}: axes {names} not read here")
                    k = (pin["name"], f"{kind}_{edge}")
                    if k in out:
                        raise ConstraintError(f"{path}: two {key} tables of {pin['name']} {kind}")
                    out[k] = pts
    if not out:
        raise ConstraintError(f"{path}: no setup / hold table on {', '.join(pins)}")
    for p in pins:
        missing = [t for t in TESTS if (p, t) not in out]
        if missing:
            raise ConstraintError(f"{path}: {p} has no {', '.join(missing)} table")
    return out


def margins(value):
    """(offset that must pass, offset that must fail) for a written value (ns)."""
    return (value + spec.value("liberty_xref_constraint_pass") * 1e9,
            value - spec.value("liberty_xref_constraint_fail") * 1e9)


def _data_test(how, pin, test):
    """The test of the data pin's own edge that a table of `pin` names: the complement's rise is the data's fall."""
    kind, edge = test.split("_")
    if how.get("invert") == pin:
        edge = "fall" if edge == "rise" else "rise"
    return f"{kind}_{edge}"


def points_of(path):
    """{(constrained slew, related slew | None): {test of the data pin: {offset ns: [what, must pass]}}} that
    the file calls for: each written value + pass margin (must pass) and - fail margin (must fail)."""
    cell = X._library(path)[1]["name"]
    how = CELLS[cell]
    out = {}
    for (pin, test), pts in entries(path).items():
        for cs, rs, v in pts:
            up, down = margins(v)
            t = _data_test(how, pin, test)
            d = out.setdefault((cs, rs), {}).setdefault(t, {})
            d[round(up, 6)] = True
            d[round(down, 6)] = False
    return out


# ------------------------------------------------------------------------------------------ the bench
def _data_pwl(vdd, slew, init, changes):
    """PWL of a data pin: `init` (bit), then each change (50 % time ns, bit) a linear edge of 20-80 % slew
    `slew`; edges that would overlap are an error (the waveform would not be the one the test names)."""
    pts, lv = [(0.0, init * vdd)], init
    for t, new in sorted(changes):
        ramp = X.ramp(t, slew, lv * vdd, new * vdd)
        if ramp[0][0] <= pts[-1][0]:
            raise ConstraintError(f"data edges at {[c for c, _ in sorted(changes)]} ns overlap at slew {slew} ns")
        pts += ramp
        lv = new
    return pts


def _gen_times(cell, corner, workdir):
    """{phase: (rise 50 % times ns, fall 50 % times ns)} of the generator on this bench (CLK ideal, the
    headers' 20-80 % slew, 20 fF and one copy of the cell on each phase), from a run of SETTLE_CYCLES + 2
    periods: the phases repeat every period after the first."""
    how = CELLS[cell]
    if how["kind"] != "phased":
        return {}
    text, _ = _deck(cell, corner, None, None, {}, workdir, probe_only=True)
    d = _run(text, workdir, f"xref constraint {cell} {corner} generator")
    return {p: (X._cross(d["time"], d[f"v(g{p.lower()})"], _vdd(corner) / 2, True),
                X._cross(d["time"], d[f"v(g{p.lower()})"], _vdd(corner) / 2, False))
            for p in X.GEN_PORTS[1:]}


def _vdd(corner):
    return C.corner(corner)[1]


def _run(text, wd, label):
    return X.simulate(text, wd, label, "constraint.dat")


T0 = 1.0                         # first clock rise (ns)


def _deck(cell, corner, cs, rs, copies, workdir, probe_only=False, n_cycles=None, tstop=None):
    """One ngspice deck: every copy (name -> (init bit, [(t ns, bit)])) of the cell with its data source,
    the clock (ideal, related slew rs) or the generator (its phases followed onto each copy)."""
    how = CELLS[cell]
    mos, vdd, temp = C.corner(corner)
    pex = X._pex(cell)
    ports = X._ports(pex, cell)
    P = how["period"]
    n = n_cycles or (int((tstop - T0) // P) + 2 if tstop else SETTLE_CYCLES + 3)
    lines = [f"* {cell} {corner}: Liberty setup / hold on a bench of cedar.views.xref_constraint",
             f".lib cornerMOSlv.lib {mos}", f".include {pex}"]
    probes = []
    if how["kind"] == "phased":
        lines.append(f".include {X._pex(X.GEN)}")
        if tuple(X._ports(X._pex(X.GEN), X.GEN)) != X.GEN_PORTS + ("VDD", "VSS"):
            raise ConstraintError(f"{X.GEN} ports {X._ports(X._pex(X.GEN), X.GEN)}, this bench connects {X.GEN_PORTS}")
    lines += [f".temp {temp}", ".option method=gear", f"VDD vdd 0 {vdd}"]
    if how["kind"] == "clock":
        lines.append(f"VCLK clk 0 PWL({X._pwl(X._clock(vdd, rs, P, n, T0))})")
        probes.append("clk")
    else:
        lines.append(f"VCLK gclk 0 PWL({X._pwl(X._clock(vdd, X.GEN_CLK_SLEW_NS, P, n, T0))})")
        g = {q: f"g{q.lower()}" for q in X.GEN_PORTS}
        g["CLK"] = "gclk"
        lines.append(f"XG {' '.join(g[q] for q in X.GEN_PORTS)} vdd 0 {X.GEN}")
        lines += [f"CG{q} {g[q]} 0 {X.GEN_EXTRA_PF}p" for q in X.GEN_PORTS[1:]]
        # one copy of the cell on the generator's phases (their load), data held low
        lnets = {p: {"VDD": "vdd", "VSS": "0"}.get(p, g[X.PHASE_OF[p]] if p in X.PHASE_OF else f"{p.lower()}_load")
                 for p in ports}
        for p in ports:
            if p not in X.PHASE_OF and p not in ("VDD", "VSS") and p not in how["outs"]:
                inv = p == how.get("invert")
                lines.append(f"V{p}_load {lnets[p]} 0 {vdd if inv else 0}")
        lines.append(f"XLOAD {' '.join(lnets[p] for p in ports)} {cell}")
        lines += [f"CL{p}_load {lnets[p]} 0 {LOAD_PF}p" for p in how["outs"]]
        probes += [g[q] for q in X.GEN_PORTS[1:]]
    for name, (init, changes) in copies.items():
        nets = {p: {"VDD": "vdd", "VSS": "0"}.get(p, f"{p.lower()}_{name}") for p in ports}
        if how["kind"] == "clock":
            nets["CLK"] = "clk"
        else:
            for p in ports:
                if p in X.PHASE_OF:
                    lines.append(f"E{p}_{name} {nets[p]} 0 g{X.PHASE_OF[p].lower()} 0 1")
        data = _data_pwl(vdd, cs, init, changes)
        lines.append(f"V{how['data']}_{name} {nets[how['data']]} 0 PWL({X._pwl(data)})")
        if how.get("invert"):
            lines.append(f"V{how['invert']}_{name} {nets[how['invert']]} 0 PWL({X._pwl([(t, vdd - v) for t, v in data])})")
        lines.append(f"X{name} {' '.join(nets[p] for p in ports)} {cell}")
        lines += [f"CL{p}_{name} {nets[p]} 0 {LOAD_PF}p" for p in how["outs"]]
        probes += [nets[p] for p in how["outs"]]
        probes += [f"x{name}.{r.lower()}" for r in how.get("rails", ())]
    step = how.get("step_ps", MAX_STEP_PS[how["kind"]])
    tstop = tstop or T0 + n * P
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {step:g}p {tstop:g}n 0 {step:g}p",
              "wrdata constraint.dat " + " ".join(f"v({p})" for p in probes), "quit", ".endc", ".end", ""]
    return "\n".join(lines), tstop


def _layout(cell, gen, k_mode=None):
    """The judged cycle's times (ns): {"S": the edge a setup is timed to, "H": the edge a hold is timed to,
    "start": where judging starts, "sample": the sample point, "prep": when a hold test's old bit is set,
    "related": every edge of the related pin (rising and falling)}; k_mode: {mode: k} of the prescaler."""
    how = CELLS[cell]
    P = how["period"]
    c = SETTLE_CYCLES
    if how["kind"] == "clock":
        rises = [T0 + j * P for j in range(40)]
        related = sorted(rises + [r + P / 2 for r in rises])
        if how["scheme"] == "mode":
            out = {}
            for mode, k in k_mode.items():
                f = rises[k] + P / 2
                out[mode] = dict(S=f, H=f, start=f, sample=rises[k + 1] + 0.9 * P, prep=None, related=related)
            return out
        e = rises[c]
        # a hold test's old bit set half a period before the edge (at the CLK fall): a data edge of the
        # slowest slew (0.55 ns) there ends before a hold test's own edge at any offset it is run at
        return dict(S=e, H=e, start=e, sample=e + 0.9 * P, prep=e - P / 2, related=related)
    er, ef = gen["EVAL"]
    cyc = T0 + c * P
    s = float(er[er > cyc][0])
    h = float(ef[ef > s][0])
    if "window_end" in how:
        p, rising = how["window_end"]
        ts = gen[X.PHASE_OF[p]][0 if rising else 1]
        sample = float(ts[ts > h][0]) - GUARD_NS
    else:
        sample = float(er[er > cyc + P][0]) - GUARD_NS
    return dict(S=s, H=h, start=s, sample=sample, prep=cyc - P / 4,
                related=sorted(list(er) + list(ef)))


def _stimulus(how, lay, test, x):
    """(initial bit, [(t ns, bit)]) of the data pin for one test at offset x, and the bit the judged cycle
    must take (capture: the new bit for a setup, the old one for a hold)."""
    kind, edge = test.split("_")
    new = 1 if edge == "rise" else 0
    if how["scheme"] == "mode":                 # MC starts at the mode's value, changes once
        init = 1 - new
        t = lay["S"] - x if kind == "setup" else lay["H"] + x
        return init, [(t, new)], new if kind == "setup" else init
    if kind == "setup":
        return 1 - new, [(lay["S"] - x, new)], new
    # hold: the stored bit is the new one; the old one (its complement) is set at `prep`
    return new, [(lay["prep"], 1 - new), (lay["H"] + x, new)], 1 - new


def _crossings(t, v, vdd, t0, t1):
    out = [(float(x), True) for x in X._cross(t, v, vdd / 2, True) if t0 < x < t1]
    out += [(float(x), False) for x in X._cross(t, v, vdd / 2, False) if t0 < x < t1]
    return sorted(out)


def _level(t, v, ts, vdd):
    lv = float(np.interp(ts, t, v))
    return 1 if lv > VALID_HI * vdd else 0 if lv < VALID_LO * vdd else None


def judge(t, outs, ref_outs, related, start, sample, vdd, rails=None, ref_rails=None, rail_window=None):
    """The criterion on one copy against its test's reference copy (t ns; outs / ref_outs: {name: v};
    related: the related pin's edge times): each output makes the reference's 50 % crossings in (start,
    sample), in the same directions, each no later after the related pin's last edge before the
    reference's crossing than (1 + PUSHOUT) x the reference's delay there, and is at the reference's valid
    level at `sample`; a rail (rails / ref_rails) above 50 % through rail_window in the reference stays
    so.  Returns (passed, [reasons])."""
    why = []
    for o, v in outs.items():
        lg, lw = _level(t, v, sample, vdd), _level(t, ref_outs[o], sample, vdd)
        if lw is None:
            raise ConstraintError(f"{o}: the reference copy is not at a valid level at the sample point")
        got, want = _crossings(t, v, vdd, start, sample), _crossings(t, ref_outs[o], vdd, start, sample)
        if [r for _, r in got] != [r for _, r in want]:
            why.append(f"{o} crossings {[('rise' if r else 'fall') for _, r in got]}, reference "
                       f"{[('rise' if r else 'fall') for _, r in want]}")
            continue
        for (tg, _), (tw, _) in zip(got, want):
            before = [e for e in related if e < tw]
            if not before:
                raise ConstraintError(f"{o}: reference crossing at {tw:.4f} ns before any related edge")
            a = before[-1]
            if not (tg - a) <= (1 + PUSHOUT) * (tw - a):
                why.append(f"{o} at {tg - a:.4f} ns after the related edge, reference {tw - a:.4f} ns")
        if lg != lw:
            why.append(f"{o} level {lg} at the sample point, reference {lw}")
    for r, v in (rails or {}).items():
        w = (t >= rail_window[0]) & (t <= rail_window[1])
        if float(ref_rails[r][w].min()) > vdd / 2 and not float(v[w].min()) > vdd / 2:
            why.append(f"rail {r} below 50 % in the evaluation, above it in the reference")
    return not why, why


def _expect(how, outs_lv, start_lv, bit):
    """Problems of a reference copy against what its cycle must do (the test bench itself is wrong
    otherwise): capture flip-flops leave the complement of `bit` and take `bit`; a gate's rail of the
    evaluated bit falls (Y = !A falls when A = 1); the prescaler's Q after the next rising edge is 1 when
    the MC taken is 0 (divide by 2 from Q 1, 0) and 0 when it is 1."""
    o = how["outs"]
    if how["scheme"] == "mode":
        want = {o[0]: 1 - bit}
        start = {o[0]: 0}
    elif "window_end" in how:
        want = {o[0]: 0 if bit else 1, o[1]: 1 if bit else 0}
        start = {}
    else:
        want = {o[0]: bit}
        if len(o) > 1:
            want[o[1]] = 1 - bit
        start = {k: 1 - v for k, v in want.items()}
    bad = [f"{k} {outs_lv[k]} at the sample point, must be {v}" for k, v in want.items() if outs_lv[k] != v]
    bad += [f"{k} {start_lv[k]} when the cycle starts, must be {v}" for k, v in start.items() if start_lv[k] != v]
    return bad


def _mode_edges(cell, corner, cs, rs, inits, workdir):
    """{mode: k} of the prescaler at CLK slew rs: a run of the test deck's own copies (inits: name -> MC
    bit) with MC held at each copy's starting value.  The power-up state is not defined (no reset): a deck
    of other copies can come up in another phase of the divide-by-3, so the copies are the same ones, and
    the test run checks that each reference copy starts where this run says."""
    how = CELLS[cell]
    P, n = how["period"], 9
    text, _ = _deck(cell, corner, cs, rs, {name: (b, []) for name, b in inits.items()}, workdir, n_cycles=n)
    d = _run(text, workdir, f"xref constraint {cell} {corner} modes")
    vdd = _vdd(corner)
    out = {}
    for name, m in inits.items():
        q = d[f"v(q_{name})"]
        lv = [_level(d["time"], q, T0 + j * P + 0.9 * P, vdd) for j in range(n - 1)]
        ks = [k for k in range(3, n - 3) if lv[k - 1] == 1 and lv[k] == 0]
        if not ks:
            raise ConstraintError(f"{cell} {corner} MC={m} at CLK slew {rs}: Q {lv} has no 1, 0 after edge 3")
        if out.setdefault(m, ks[0]) != ks[0]:
            raise ConstraintError(f"{cell} {corner} MC={m} at CLK slew {rs}: copies of one deck in different "
                                  f"phases ({out[m]}, {ks[0]})")
    return out


def run_point(cell, corner, cs, rs, offsets, workdir, gen=None):
    """Every test of one point: offsets {test: [ns]} (the reference copy at `far` is added): one deck.
    Returns [{test, offset, passed, why}] and the reference copies' delays."""
    how = CELLS[cell]
    vdd = _vdd(corner)
    wd = Path(workdir)
    if gen is None:
        gen = _gen_times(cell, corner, wd / "gen")
    names = {(test, j): f"{test.replace('_', '')}{j}" for test, xs in offsets.items() for j in range(len(xs) + 1)}
    if how["scheme"] == "mode":
        inits = {names[(test, j)]: 0 if test.endswith("rise") else 1 for test, j in names}
        lays = _layout(cell, gen, _mode_edges(cell, corner, cs, rs, inits, wd / "modes"))
    copies, meta = {}, {}
    for test, xs in offsets.items():
        new = 1 if test.endswith("rise") else 0
        lay = lays[1 - new] if how["scheme"] == "mode" else _layout(cell, gen)
        for j, x in enumerate([how["far"]] + sorted(xs)):
            name = names[(test, j)]
            init, ch, bit = _stimulus(how, lay, test, x)
            copies[name] = (init, ch)
            meta[name] = (test, j, x, bit, lay)
    tstop = max(m[4]["sample"] for m in meta.values()) + 0.2
    text, _ = _deck(cell, corner, cs, rs, copies, wd / "tests", tstop=tstop)
    d = _run(text, wd / "tests", f"xref constraint {cell} {corner} ({cs}, {rs})")
    t = d["time"]
    runs, refs = [], {}
    if how["kind"] == "phased":         # the generator of this run must be the one the layout was built on
        got = X._cross(t, d["v(geval)"], vdd / 2, True)
        want = gen["EVAL"][0]
        m = min(len(got), len(want))
        if m < 2 or np.abs(got[:m] - want[:m]).max() > 1e-3:
            raise ConstraintError(f"{cell} {corner}: EVAL edges of the test run {got[:m]} differ from the generator run's")
    for name, (test, j, x, bit, lay) in meta.items():
        outs = {o: d[f"v({o.lower()}_{name})"] for o in how["outs"]}
        rails = {r: d[f"v(x{name}.{r.lower()})"] for r in how.get("rails", ())}
        ref = f"{test.replace('_', '')}0"
        if j == 0:
            lv = {o: _level(t, v, lay["sample"], vdd) for o, v in outs.items()}
            st = {o: _level(t, v, lay["start"], vdd) for o, v in outs.items()}
            bad = _expect(how, lv, st, bit)
            if bad:
                raise ConstraintError(f"{cell} {corner} ({cs}, {rs}) {test}: reference copy (data {how['far']} ns from "
                                      f"the edge): {'; '.join(bad)}; {wd / 'tests'}")
            delays = {}
            for o, v in outs.items():
                cr = _crossings(t, v, vdd, lay["start"], lay["sample"])
                delays[o] = [round(tc - [e for e in lay["related"] if e < tc][-1], 6) for tc, _ in cr]
            refs[test] = delays
            continue
        ok, why = judge(t, outs, {o: d[f"v({o.lower()}_{ref})"] for o in how["outs"]}, lay["related"],
                        lay["start"], lay["sample"], vdd, rails,
                        {r: d[f"v(x{ref}.{r.lower()})"] for r in how.get("rails", ())}, (lay["S"], lay["H"]))
        runs.append(dict(test=test, offset=round(x, 6), passed=bool(ok), why=why))
    return runs, refs


def reference(cell, corner, workdir):
    """Every point the committed file calls for: {"cell", "corner", "points": [{"slews": [cs, rs],
    "runs": [{test, offset, passed, why}], "reference_delays": {...}}]}."""
    if cell not in CELLS:
        raise ConstraintError(f"no constraint bench for {cell!r} here: known {', '.join(CELLS)}")
    C.corner(corner)
    path = X.LIB_DIR / f"{cell}_{corner}.lib"
    out = []
    pts = points_of(path)
    gen = _gen_times(cell, corner, Path(workdir) / "gen")
    for k, ((cs, rs), tests) in enumerate(sorted(pts.items(), key=lambda kv: (kv[0][0], kv[0][1] or 0))):
        runs, refs = run_point(cell, corner, cs, rs, {t: list(v) for t, v in tests.items()}, Path(workdir) / f"pt{k}",
                               gen)
        out.append(dict(slews=[cs, rs], runs=runs, reference_delays=refs))
        print(f"PROGRESS {cell} {corner} point {k + 1}/{len(pts)} (slews {cs}, {rs}): "
              + ", ".join(f"{r['test']} {r['offset']:+.4f} {'pass' if r['passed'] else 'FAIL'}" for r in runs), flush=True)
    return dict(cell=cell, corner=corner, points=out)


def verdict(ref, slews, test, offset):
    """True / False where a run of the reference at this point and test decides `offset` (a pass at or
    below it passes it, a failure at or above it fails it), else None (none decides it, or runs on both
    sides contradict monotonicity)."""
    runs = [r for p in ref["points"] if p["slews"] == list(slews) for r in p["runs"] if r["test"] == test]
    eps = 2e-6                   # the reference's offsets are written to 1e-6 ns
    below = [r for r in runs if r["passed"] and r["offset"] <= offset + eps]
    above = [r for r in runs if not r["passed"] and r["offset"] >= offset - eps]
    if below and above:
        return None
    return True if below else False if above else None


def check(lib_path, ref):
    """Problems of a file's data-pin setup / hold against a reference (`reference` of the committed file)."""
    if not ref or not ref.get("points") or not any(p.get("runs") for p in ref["points"]):
        raise ConstraintError("reference holds no run")
    cell = X._library(lib_path)[1]["name"]
    if ref.get("cell") != cell:
        raise ConstraintError(f"{lib_path}: cell {cell}, reference of {ref.get('cell')}")
    how = CELLS[cell]
    problems = []
    for (pin, test), pts in sorted(entries(lib_path).items()):
        t = _data_test(how, pin, test)
        for cs, rs, v in pts:
            up, down = margins(v)
            for x, must in ((up, True), (down, False)):
                got = verdict(ref, (cs, rs), t, x)
                where = f"{pin} {test} at ({cs}, {rs}): {v:.4f} ns written"
                if got is None:
                    runs = sorted((r["offset"], r["passed"]) for p in ref["points"] if p["slews"] == [cs, rs]
                                  for r in p["runs"] if r["test"] == t)
                    problems.append(f"{where}: no verdict at {x:+.4f} ns; the bench's runs there: "
                                    + ", ".join(f"{o:+.4f} {'pass' if ok else 'FAIL'}" for o, ok in runs))
                elif got != must:
                    problems.append(f"{where}: {'FAILS' if must else 'PASSES'} at {x:+.4f} ns "
                                    f"({'above' if must else 'below'} the written value)")
    return problems


def main(argv=None):
    return X.bench_main(argv, __doc__, reference, check, "xref-constraint",
                        lambda ref: f"{sum(len(p['runs']) for p in ref['points'])} runs")


if __name__ == "__main__":
    sys.exit(main())
