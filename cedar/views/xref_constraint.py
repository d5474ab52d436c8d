"""Liberty setup / hold of the data pins against a bench of their own.

The recipes bisect each setup and hold on benches of their own (cedar.views.libconstraint with the
recipes of liberty_tspc and liberty_dualrail: an ideal clock, or the generator's phases replayed from its
first table run) and write the passing end of each bracket; their headers state the criterion.  This bench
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

The dual-rail flip-flops' and dividers' other phase pins against EVAL (PRE_B, DIS, DIS_B) are compared on
the same criterion, every copy's phase pins driven by the generator's own waveforms replayed and one edge
moved per copy, each test on both of the output's edges (the section "the phase pins" below): each written
value must pass and fail as a data pin's, and a pin the file gives no setup (hold) must pass with that edge
across the whole evaluation.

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
# `step_ps`: the max time step where not MAX_STEP_PS of the kind (the prescaler's header: 5 ps); `phase_pins`:
# the setup / hold of its other phase pins against EVAL are compared too (a divider, data None, has only
# those: scheme "toggle", the judged cycle leaves the complement of what Q held).
CELLS = {
    "cedar_tspc_dff": dict(kind="clock", edge=True, data="D", period=2.0, far=0.6, scheme="capture", outs=["Q"]),
    "cedar_presc23": dict(kind="clock", edge=False, data="MC", period=2.0, far=0.8, scheme="mode", outs=["Q"],
                          step_ps=5.0173),
    "cedar_tdpl_inv": dict(kind="phased", data="A", invert="A_B", period=10.0, far=0.8, scheme="capture",
                           outs=["Y", "Y_B"], window_end=("DIS", True)),
    "cedar_crtdpl_inv": dict(kind="phased", data="A", invert="A_B", period=10.0, far=0.8, scheme="capture",
                             outs=["Y", "Y_B"], window_end=("EQ_B", False)),
    "cedar_tdpl_dff": dict(kind="phased", data="D", period=10.0, far=0.8, scheme="capture", outs=["Q", "Q_B"],
                           rails=("X", "X_B"), phase_pins=True),
    "cedar_crtdpl_dff": dict(kind="phased", data="D", period=10.0, far=0.8, scheme="capture", outs=["Q", "Q_B"],
                             rails=("X", "X_B"), phase_pins=True),
    "cedar_tdpl_div2": dict(kind="phased", data=None, period=10.0, scheme="toggle", outs=["Q", "Q_B"],
                            rails=("X", "X_B"), phase_pins=True),
    "cedar_crtdpl_div2": dict(kind="phased", data=None, period=10.0, scheme="toggle", outs=["Q", "Q_B"],
                              rails=("X", "X_B"), phase_pins=True),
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
    if how["data"] is None:
        return {}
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


def _gen_times(cell, corner, workdir, waves=False):
    """{phase: (rise 50 % times ns, fall 50 % times ns)} of the generator on this bench (CLK ideal, the
    headers' 20-80 % slew, 20 fF and one copy of the cell on each phase), from a run of SETTLE_CYCLES + 3
    periods: the phases repeat every period after the first.  waves: also (time ns, {phase: v}) of that run."""
    how = CELLS[cell]
    if how["kind"] != "phased":
        return ({}, None) if waves else {}
    text, _ = _deck(cell, corner, None, None, {}, workdir, probe_only=True)
    d = _run(text, workdir, f"xref constraint {cell} {corner} generator")
    times = {p: (X._cross(d["time"], d[f"v(g{p.lower()})"], _vdd(corner) / 2, True),
                 X._cross(d["time"], d[f"v(g{p.lower()})"], _vdd(corner) / 2, False))
             for p in X.GEN_PORTS[1:]}
    if not waves:
        return times
    return times, (d["time"], {p: d[f"v(g{p.lower()})"] for p in X.GEN_PORTS[1:]})


def _vdd(corner):
    return C.corner(corner)[1]


def _run(text, wd, label):
    return X.simulate(text, wd, label, "constraint.dat")


T0 = 1.0                         # first clock rise (ns)


def _deck(cell, corner, cs, rs, copies, workdir, probe_only=False, n_cycles=None, tstop=None, replay=None):
    """One ngspice deck: every copy (name -> (init bit, [(t ns, bit)]) or (init bit, changes, {phase pin:
    PWL points (ns, V)})) of the cell with its data source (none for a divider), the clock (ideal, related
    slew rs) or the generator (its phases followed onto each copy; a pin given PWL points is driven by
    them instead, and probed).  replay: {phase: PWL points} of a generator run, which then stand for the
    generator (and the copy loading it)."""
    how = CELLS[cell]
    mos, vdd, temp = C.corner(corner)
    pex = X._pex(cell)
    ports = X._ports(pex, cell)
    P = how["period"]
    n = n_cycles or (int((tstop - T0) // P) + 2 if tstop else SETTLE_CYCLES + 3)
    lines = [f"* {cell} {corner}: Liberty setup / hold on a bench of cedar.views.xref_constraint",
             f".lib cornerMOSlv.lib {mos}", f".include {pex}"]
    probes = []
    if how["kind"] == "phased" and not replay:
        lines.append(f".include {X._pex(X.GEN)}")
        if tuple(X._ports(X._pex(X.GEN), X.GEN)) != X.GEN_PORTS + ("VDD", "VSS"):
            raise ConstraintError(f"{X.GEN} ports {X._ports(X._pex(X.GEN), X.GEN)}, this bench connects {X.GEN_PORTS}")
    lines += [f".temp {temp}", ".option method=gear", f"VDD vdd 0 {vdd}"]
    if how["kind"] == "clock":
        lines.append(f"VCLK clk 0 PWL({X._pwl(X._clock(vdd, rs, P, n, T0))})")
        probes.append("clk")
    elif replay:
        lines += [f"V{q} g{q.lower()} 0 PWL({X._pwl(replay[q])})" for q in X.GEN_PORTS[1:]]
        probes += [f"g{q.lower()}" for q in X.GEN_PORTS[1:]]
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
    for name, (init, changes, *own) in copies.items():
        own = own[0] if own else {}
        nets = {p: {"VDD": "vdd", "VSS": "0"}.get(p, f"{p.lower()}_{name}") for p in ports}
        if how["kind"] == "clock":
            nets["CLK"] = "clk"
        else:
            for p in ports:
                if p in own:
                    lines.append(f"V{p}_{name} {nets[p]} 0 PWL({X._pwl(own[p])})")
                    probes.append(nets[p])
                elif p in X.PHASE_OF:
                    lines.append(f"E{p}_{name} {nets[p]} 0 g{X.PHASE_OF[p].lower()} 0 1")
        if how["data"] is not None:
            if cs is None:
                raise ConstraintError(f"{cell}: a copy with data but no data slew")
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


def _layout(cell, gen, k_mode=None, cycle=SETTLE_CYCLES):
    """The judged cycle's times (ns): {"S": the edge a setup is timed to, "H": the edge a hold is timed to,
    "start": where judging starts, "sample": the sample point, "prep": when a hold test's old bit is set,
    "related": every edge of the related pin (rising and falling)}; k_mode: {mode: k} of the prescaler;
    cycle: the judged one (the cycles before it settle the cell)."""
    how = CELLS[cell]
    P = how["period"]
    c = cycle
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
    the MC taken is 0 (divide by 2 from Q 1, 0) and 0 when it is 1; a divider (bit None) leaves the
    complement of the valid, complementary outputs it starts with."""
    o = how["outs"]
    if how["scheme"] == "toggle":
        if None in start_lv.values() or start_lv[o[0]] == start_lv[o[1]]:
            return [f"outputs {start_lv} when the cycle starts, not valid and complementary"]
        want = {k: 1 - v for k, v in start_lv.items()}
        start = {}
    elif how["scheme"] == "mode":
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


# ------------------------------------------------------------------------------------- the phase pins
# The other phase pins of the dual-rail flip-flops and dividers (PRE_B, DIS, DIS_B) against EVAL.  The edge a
# constraint names, on this bench's generator: a setup names the pin's last edge before the judged cycle's
# EVAL rise (a phase ending), a hold its first edge after that cycle's EVAL fall (the next phase starting);
# the value is the distance before (setup) / after (hold) the EVAL edge its timing_type names.  Offsets here
# are measured from the EVAL rise for a setup and from the EVAL fall for a hold, so that a larger one passes
# (a value written against the other EVAL edge is converted with this bench's EVAL high time).  The phase
# pins of every copy are driven by the generator's own waveforms, from its run alone (_gen_times: the
# extracted cedar_clkgen3, ideal CLK), each replayed as PWL points within THIN_TOL of the run's samples; a
# test moves one edge in the judged cycle only: its pin's waveform is time-warped so that the edge
# (EDGE_SPAN_NS either side of its 50 % crossing) is moved whole and the phases either side of it stretch
# or shrink, and the test run checks that every replayed pin crosses 50 % where the test says.  Each test
# is run on both of the output's edges, an offset passing where both pass: a flip-flop with D taking 1 and
# with D taking 0, a divider in the cycle SETTLE_CYCLES and in the next.  A phase
# pin without a setup (hold) in the file must pass with that edge moved across the whole evaluation, to the
# other EVAL edge (but no nearer the pin's neighbouring edge than 2 x EDGE_SPAN_NS).
EDGE_SPAN_NS = 0.15
EDGE_TOL_NS = 0.002
THIN_TOL = 1e-3           # x VDD: the replayed waveforms' PWL points stand for the run's samples within this


def phase_entries(path):
    """({(pin, '<setup|hold>_<rise|fall>'): (related EVAL edge 'rising' | 'falling', value ns)}, [phase pins
    without a setup / hold]) of a file of a cell whose phase pins this bench times: every setup / hold group
    of its phase pins but EVAL (scalar: the generator sets a phase's slew); the pin's edge is the one named
    (its rise_constraint: the pin rising)."""
    cell = X._library(path)[1]
    if not CELLS.get(cell["name"], {}).get("phase_pins"):
        raise ConstraintError(f"{path}: no phase-pin constraint bench for {cell['name']!r} here")
    out, bare = {}, []
    for pin in X._groups(cell, "pin"):
        p = pin["name"]
        if p not in X.PHASE_OF or p == "EVAL":
            continue
        groups = [tg for tg in X._groups(pin, "timing") if tg["attrs"].get("timing_type", "").startswith(("setup_", "hold_"))]
        if not groups:
            bare.append(p)
        for tg in groups:
            tt, related = tg["attrs"]["timing_type"], tg["attrs"].get("related_pin")
            kind, edge_of = tt.split("_", 1)
            if edge_of not in ("rising", "falling") or related != "EVAL":
                raise ConstraintError(f"{path}: {p} {tt} related to {related!r}: this bench times a phase pin to "
                                      f"EVAL's rising or falling edge")
            tabs = [(e, tab) for key, e in (("rise_constraint", "rise"), ("fall_constraint", "fall"))
                    for tab in X._groups(tg, key)]
            if not tabs:
                raise ConstraintError(f"{path}: {p} {tt} has no rise_constraint or fall_constraint")
            for e, tab in tabs:
                rows = X.table_rows(tab)
                if tab["name"] != "scalar" or len(rows) != 1 or len(rows[0]) != 1:
                    raise ConstraintError(f"{path}: {p} {tt} {e}_constraint: not a scalar")
                k = (p, f"{kind}_{e}")
                if k in out:
                    raise ConstraintError(f"{path}: two {kind} tables of {p} {e}")
                out[k] = (edge_of, rows[0][0])
    return out, bare


def _phase_edges(gen, phase):
    """[(50 % time ns, rising)] of one generator phase in its run, in time order."""
    r, f = gen[phase]
    return sorted([(float(t), True) for t in r] + [(float(t), False) for t in f])


def phase_geometry(cell, gen, cycle=SETTLE_CYCLES):
    """A judged cycle and the edges its phase-pin tests move: {"S": EVAL rise, "H": EVAL fall, "w": EVAL
    high time, "edges": {test: (pin, 50 % time, rising, the pin's previous edge, its next edge)}, "lay": the
    cycle's _layout} (ns), test '<pin>:<setup|hold>_<rise|fall>': the pin's last edge before S, its first
    after H."""
    lay = _layout(cell, gen, cycle=cycle)
    S, H = lay["S"], lay["H"]
    edges = {}
    for p in X._ports(X._pex(cell), cell):
        if p not in X.PHASE_OF or p == "EVAL":
            continue
        allx = _phase_edges(gen, X.PHASE_OF[p])
        times = [t for t, _ in allx]
        for kind, pick in (("setup", [e for e in allx if e[0] < S][-1:]), ("hold", [e for e in allx if e[0] > H][:1])):
            if not pick or times.index(pick[0][0]) in (0, len(times) - 1):
                raise ConstraintError(f"{cell}: {p} has no {kind} edge between two others in the generator's run")
            t, rising = pick[0]
            i = times.index(t)
            edges[f"{p}:{kind}_{'rise' if rising else 'fall'}"] = (p, t, rising, times[i - 1], times[i + 1])
    return dict(S=S, H=H, w=H - S, edges=edges, lay=lay)


def phase_offset(w, kind, related, value):
    """This bench's offset of a value written against the `related` EVAL edge ('rising' | 'falling'), w the
    EVAL high time: a setup's from the rise, a hold's from the fall."""
    own = "rising" if kind == "setup" else "falling"
    return value if related == own else value - w


def _edge_at(geo, test, x):
    """Where (ns) a test at offset x puts its edge."""
    return geo["S"] - x if test.split(":")[1].startswith("setup") else geo["H"] + x


def far_offset(geo, test):
    """The offset a pin without that constraint must pass at: its edge across the whole evaluation, at the
    other EVAL edge, or 2 x EDGE_SPAN_NS short of the pin's neighbouring edge where that comes first."""
    _, _, _, prev, nxt = geo["edges"][test]
    if test.split(":")[1].startswith("setup"):
        return max(-geo["w"], geo["S"] - nxt + 2 * EDGE_SPAN_NS)
    return max(-geo["w"], prev + 2 * EDGE_SPAN_NS - geo["H"])


def _pin_kinds(written):
    """{(pin, 'setup' | 'hold')} that phase_entries found written."""
    return {(pin, test.split("_")[0]) for pin, test in written}


def phase_points(path, geo):
    """{test: {offset ns: must pass}} the file calls for on this bench (phase_geometry): each written value
    + pass margin (must pass) and - fail margin (must fail); a test of a pin without a setup (hold) in the
    file, at its far offset (must pass)."""
    written, _ = phase_entries(path)
    kinds = _pin_kinds(written)
    out = {}
    for (pin, test), (related, v) in written.items():
        name = f"{pin}:{test}"
        if name not in geo["edges"]:
            raise ConstraintError(f"{path}: {pin} {test}: the pin's edge there is another ({', '.join(geo['edges'])})")
        kind = test.split("_")[0]
        up, down = margins(v)
        d = out.setdefault(name, {})
        d[round(phase_offset(geo["w"], kind, related, up), 6)] = True
        d[round(phase_offset(geo["w"], kind, related, down), 6)] = False
    for name in geo["edges"]:
        pin, test = name.split(":")
        if (pin, test.split("_")[0]) not in kinds:
            out.setdefault(name, {})[round(far_offset(geo, name), 6)] = True
    return out


def moved_wave(t, v, t_nat, t_new, prev, nxt):
    """PWL points (ns, V) of a phase pin's waveform (t, v: the generator's run) with its edge at t_nat moved
    to t_new: the run's waveform within EDGE_SPAN_NS of the edge (or half-way to a nearer neighbouring edge)
    is shifted whole, the phases between it and the pin's neighbouring edges (prev, nxt) are stretched or
    shrunk to fit (a phase shorter than two spans is held at its level between them), the rest is the
    run's."""
    hb, ha = min(EDGE_SPAN_NS, (t_nat - prev) / 2), min(EDGE_SPAN_NS, (nxt - t_nat) / 2)
    lo, a, b, hi = prev + hb, t_nat - hb, t_nat + ha, nxt - ha
    a2, b2 = t_new - hb, t_new + ha
    if not (lo <= a2 and b2 <= hi):
        raise ConstraintError(f"the edge at {t_nat:.4f} ns moved to {t_new:.4f} ns comes within its span of the "
                              f"pin's neighbouring edges ({prev:.4f}, {nxt:.4f} ns)")
    tw = t.astype(float).copy()
    before, edge, after = (t > lo) & (t < a), (t >= a) & (t <= b), (t > b) & (t < hi)
    tw[before] = lo + (t[before] - lo) * (a2 - lo) / (a - lo) if a > lo else lo
    tw[edge] = t[edge] + (t_new - t_nat)
    tw[after] = b2 + (t[after] - b) * (hi - b2) / (hi - b) if hi > b else hi
    pts, last = [], -1.0
    for x, y in zip(np.round(tw, 4), v):
        if x > last:
            pts.append((float(x), float(y)))
            last = x
    return pts


def thin(pts, tol):
    """The PWL points (ns, V) a waveform's samples need: a sample is left out where the line between the
    points kept on either side passes within tol (V) of it and of every sample it stands for."""
    t = np.array([a for a, _ in pts])
    v = np.array([b for _, b in pts])
    keep, i = [0], 0
    while i < len(t) - 1:
        j = i + 2
        while j < len(t):                # extend the line from i while every sample between stays within tol
            seg = slice(i + 1, j)
            line = v[i] + (v[j] - v[i]) * (t[seg] - t[i]) / (t[j] - t[i])
            if np.abs(line - v[seg]).max() > tol:
                break
            j += 1
        i = j - 1
        keep.append(i)
    return [pts[k] for k in keep]


def moved_problems(t, v, vdd, want, t1):
    """Problems of a moved pin's waveform in a test run: its 50 % crossings before t1 (ns) must be `want`
    [(time ns, rising)], each within EDGE_TOL_NS."""
    got = _crossings(t, v, vdd, 0.0, t1)
    want = sorted(w for w in want if w[0] < t1)
    if [r for _, r in got] != [r for _, r in want] or \
            any(abs(a - b) > EDGE_TOL_NS for (a, _), (b, _) in zip(got, want)):
        return [f"50 % crossings {[(round(a, 4), 'rise' if r else 'fall') for a, r in got]}, the test's "
                f"{[(round(a, 4), 'rise' if r else 'fall') for a, r in want]}"]
    return []


def run_phase(cell, corner, tests, workdir, gen, waves):
    """Every phase-pin test at its offsets (tests: {test: {offset: must pass}}, phase_points) in one deck,
    with Q to change in the judged cycle, on both of its edges: a flip-flop's D takes 1 in one copy and 0 in
    another (set in the discharge phase before the cycle), a divider toggles and is judged in one copy in
    the cycle SETTLE_CYCLES and in another in the next (Q rises in one, falls in the other).  The reference
    copies have every edge where the generator puts it.  Returns [{test, offset, passed, why}] (passed: every
    copy at that offset) and the reference copies' delays."""
    how = CELLS[cell]
    vdd = _vdd(corner)
    wd = Path(workdir)
    t_gen, v_gen = waves
    tol = THIN_TOL * vdd
    replay = {q: thin(list(zip(t_gen.tolist(), v.tolist())), tol) for q, v in v_gen.items()}
    # (tag, D bit or None, judged cycle)
    variants = [("d1", 1, SETTLE_CYCLES), ("d0", 0, SETTLE_CYCLES)] if how["data"] else \
        [(f"c{c}", None, c) for c in (SETTLE_CYCLES, SETTLE_CYCLES + 1)]
    copies, meta, geos = {}, {}, {}
    for tag, b, cyc in variants:
        geo = geos[tag] = phase_geometry(cell, gen, cyc)
        init, ch = (0, []) if b is None else (1 - b, [(geo["lay"]["prep"], b)])
        copies[f"ref{tag}"] = (init, ch)
        meta[f"ref{tag}"] = dict(test=None, bit=b, tag=tag, ref=f"ref{tag}")
        for i, (test, xs) in enumerate(sorted(tests.items())):
            pin, t_nat, rising, prev, nxt = geo["edges"][test]
            for j, x in enumerate(sorted(xs)):
                name, t_new = f"p{i}x{j}{tag}", _edge_at(geo, test, x)
                copies[name] = (init, ch, {pin: thin(moved_wave(t_gen, v_gen[X.PHASE_OF[pin]], t_nat, t_new, prev, nxt), tol)})
                want = [(t_new, rising) if abs(e - t_nat) < 1e-9 else (e, k)
                        for e, k in _phase_edges(gen, X.PHASE_OF[pin])]
                meta[name] = dict(test=test, x=x, bit=b, tag=tag, ref=f"ref{tag}", pin=pin, want=want)
    tstop = max(g["lay"]["sample"] for g in geos.values()) + 0.2
    if t_gen[-1] < tstop:
        raise ConstraintError(f"{cell} {corner}: the generator's run ends at {t_gen[-1]:.1f} ns, the phase tests at {tstop:.1f}")
    text, _ = _deck(cell, corner, X.DATA_SLEW_NS if how["data"] else None, None, copies, wd, tstop=tstop,
                    replay=replay)
    d = _run(text, wd, f"xref constraint {cell} {corner} phase pins")
    t = d["time"]
    for q in X.GEN_PORTS[1:]:            # the replayed phases cross where the generator's run did
        bad = moved_problems(t, d[f"v(g{q.lower()})"], vdd, _phase_edges(gen, q), tstop - 0.1)
        if bad:
            raise ConstraintError(f"{cell} {corner}: the replayed {q}: {bad[0]}")
    outs = {n: {o: d[f"v({o.lower()}_{n})"] for o in how["outs"]} for n in copies}
    rails = {n: {r: d[f"v(x{n}.{r.lower()})"] for r in how.get("rails", ())} for n in copies}
    lay = {n: geos[mt["tag"]]["lay"] for n, mt in meta.items()}
    start = {n: {o: _level(t, v, lay[n]["start"], vdd) for o, v in outs[n].items()} for n in copies}
    refs, q_end = {}, {}
    for n, mt in meta.items():
        if mt["test"] is None:
            ends = {o: _level(t, v, lay[n]["sample"], vdd) for o, v in outs[n].items()}
            bad = _expect(how, ends, start[n], mt["bit"])
            if bad:
                raise ConstraintError(f"{cell} {corner} phase pins: reference copy {n}: {'; '.join(bad)}; {wd}")
            q_end[n] = ends[how["outs"][0]]
            refs[n] = {o: [round(float(tc - [e for e in lay[n]["related"] if e < tc][-1]), 6)
                           for tc, _ in _crossings(t, v, vdd, lay[n]["start"], lay[n]["sample"])] for o, v in outs[n].items()}
    if sorted(q_end.values()) != [0, 1]:
        raise ConstraintError(f"{cell} {corner} phase pins: the reference copies leave {how['outs'][0]} at {q_end}: "
                              f"not one rising and one falling edge; {wd}")
    results = []
    for n, mt in meta.items():
        if mt["test"] is None:
            continue
        bad = moved_problems(t, d[f"v({mt['pin'].lower()}_{n})"], vdd, mt["want"], tstop - 0.1)
        if bad:
            raise ConstraintError(f"{cell} {corner} {mt['test']} at {mt['x']:+.4f} ns: {mt['pin']} {bad[0]}; {wd}")
        if start[n] != start[mt["ref"]]:
            raise ConstraintError(f"{cell} {corner} {mt['test']} at {mt['x']:+.4f} ns: outputs {start[n]} when the "
                                  f"cycle starts, the reference's {start[mt['ref']]}; {wd}")
        ly = lay[n]
        ok, why = judge(t, outs[n], outs[mt["ref"]], ly["related"], ly["start"], ly["sample"], vdd, rails[n],
                        rails[mt["ref"]], (ly["S"], ly["H"]))
        edge = f"{how['outs'][0]} {'rising' if q_end[mt['ref']] else 'falling'}" + \
            ("" if mt["bit"] is None else f" (D {mt['bit']})")
        results.append((mt["test"], mt["x"], ok, [f"{edge}: {w}" for w in why]))
    return merge_runs(results), refs


def merge_runs(results):
    """[{test, offset, passed, why}] of the copies' results [(test, offset, passed, [reasons])]: an offset
    passes only where every copy run at it passes (each judges one output edge)."""
    runs = {}
    for test, x, ok, why in results:
        r = runs.setdefault((test, x), dict(test=test, offset=round(x, 6), passed=True, why=[]))
        r["passed"] = r["passed"] and bool(ok)
        r["why"] += why
    return [runs[k] for k in sorted(runs)]


def reference(cell, corner, workdir):
    """Every point the committed file calls for: {"cell", "corner", "points": [{"slews": [cs, rs],
    "runs": [{test, offset, passed, why}], "reference_delays": {...}}]} and, for a cell whose phase pins
    are timed here, "phase": {"eval_high_ns", "far": {test: offset}, "runs", "reference_delays"}."""
    if cell not in CELLS:
        raise ConstraintError(f"no constraint bench for {cell!r} here: known {', '.join(CELLS)}")
    C.corner(corner)
    path = X.LIB_DIR / f"{cell}_{corner}.lib"
    out = []
    pts = points_of(path)
    gen, waves = _gen_times(cell, corner, Path(workdir) / "gen", waves=True)
    for k, ((cs, rs), tests) in enumerate(sorted(pts.items(), key=lambda kv: (kv[0][0], kv[0][1] or 0))):
        runs, refs = run_point(cell, corner, cs, rs, {t: list(v) for t, v in tests.items()}, Path(workdir) / f"pt{k}",
                               gen)
        out.append(dict(slews=[cs, rs], runs=runs, reference_delays=refs))
        print(f"PROGRESS {cell} {corner} point {k + 1}/{len(pts)} (slews {cs}, {rs}): "
              + ", ".join(f"{r['test']} {r['offset']:+.4f} {'pass' if r['passed'] else 'FAIL'}" for r in runs), flush=True)
    res = dict(cell=cell, corner=corner, points=out)
    if CELLS[cell].get("phase_pins"):
        geo = phase_geometry(cell, gen)
        runs, refs = run_phase(cell, corner, phase_points(path, geo), Path(workdir) / "phase", gen, waves)
        res["phase"] = dict(eval_high_ns=round(geo["w"], 6), far={k: round(far_offset(geo, k), 6) for k in geo["edges"]},
                            runs=runs, reference_delays=refs)
        print(f"PROGRESS {cell} {corner} phase pins: "
              + ", ".join(f"{r['test']} {r['offset']:+.4f} {'pass' if r['passed'] else 'FAIL'}" for r in runs), flush=True)
    return res


def decide(runs, offset):
    """True / False where one of `runs` ({offset, passed}) decides `offset` (a pass at or below it passes
    it, a failure at or above it fails it), else None (none decides it, or runs on both sides contradict
    monotonicity)."""
    eps = 2e-6                   # the reference's offsets are written to 1e-6 ns
    below = [r for r in runs if r["passed"] and r["offset"] <= offset + eps]
    above = [r for r in runs if not r["passed"] and r["offset"] >= offset - eps]
    if below and above:
        return None
    return True if below else False if above else None


def verdict(ref, slews, test, offset):
    """decide() on the reference's runs of this point and test."""
    return decide([r for p in ref["points"] if p["slews"] == list(slews) for r in p["runs"] if r["test"] == test],
                  offset)


def _runs_text(runs):
    return ", ".join(f"{o:+.4f} {'pass' if ok else 'FAIL'}" for o, ok in sorted((r["offset"], r["passed"]) for r in runs))


def _margin_problem(where, runs, x, must, at):
    """The problem of one margin of a written value (x must pass / fail on `runs`), or None."""
    got = decide(runs, x)
    if got is None:
        return f"{where}: no verdict {at} {x:+.4f} ns; the bench's runs there: {_runs_text(runs)}"
    if got != must:
        return f"{where}: {'FAILS' if must else 'PASSES'} {at} {x:+.4f} ns ({'above' if must else 'below'} the written value)"
    return None


def check_phase(lib_path, ph):
    """Problems of a file's phase-pin setup / hold against the reference's "phase" part: each written value
    passes at + the pass margin and fails at - the fail margin; a pin without a setup (hold) passes at the
    far offset of the bench's test."""
    if not ph or not ph.get("runs") or not ph.get("far"):
        raise ConstraintError("reference holds no phase-pin run")
    written, _ = phase_entries(lib_path)
    kinds = _pin_kinds(written)
    problems = []
    for (pin, test), (related, v) in sorted(written.items()):
        name, kind = f"{pin}:{test}", test.split("_")[0]
        where = f"{pin} {test} to EVAL {related}: {v:.4f} ns written"
        if name not in ph["far"]:
            problems.append(f"{where}: the bench's {pin} edges are {', '.join(k for k in ph['far'] if k.startswith(pin + ':'))}")
            continue
        runs = [r for r in ph["runs"] if r["test"] == name]
        for val, must in zip(margins(v), (True, False)):
            bad = _margin_problem(where, runs, phase_offset(ph["eval_high_ns"], kind, related, val), must, "at offset")
            problems += [bad] if bad else []
    for name, x in sorted(ph["far"].items()):
        pin, test = name.split(":")
        if (pin, test.split("_")[0]) in kinds:
            continue
        runs = [r for r in ph["runs"] if r["test"] == name]
        got = decide(runs, x)
        if got is not True:
            problems.append(f"{pin} {test} to EVAL: no {test.split('_')[0]} written, "
                            + ("no verdict" if got is None else "FAILS") + f" with the edge at offset {x:+.4f} ns "
                            f"(across the evaluation); the bench's runs there: {_runs_text(runs)}")
    return problems


def check(lib_path, ref):
    """Problems of a file's setup / hold against a reference (`reference` of the committed file): its data
    pins' and, for a cell whose phase pins are timed here, theirs (check_phase)."""
    if not ref or not ref.get("points") and not ref.get("phase"):
        raise ConstraintError("reference holds no run")
    cell = X._library(lib_path)[1]["name"]
    if ref.get("cell") != cell:
        raise ConstraintError(f"{lib_path}: cell {cell}, reference of {ref.get('cell')}")
    how = CELLS[cell]
    data = entries(lib_path)
    if data and not any(p.get("runs") for p in ref.get("points") or []):
        raise ConstraintError("reference holds no data-pin run")
    problems = []
    for (pin, test), pts in sorted(data.items()):
        t = _data_test(how, pin, test)
        for cs, rs, v in pts:
            up, down = margins(v)
            runs = [r for p in ref["points"] if p["slews"] == [cs, rs] for r in p["runs"] if r["test"] == t]
            for x, must in ((up, True), (down, False)):
                bad = _margin_problem(f"{pin} {test} at ({cs}, {rs}): {v:.4f} ns written", runs, x, must, "at")
                problems += [bad] if bad else []
    if how.get("phase_pins"):
        problems += check_phase(lib_path, ref.get("phase"))
    return problems


def main(argv=None):
    return X.bench_main(argv, __doc__, reference, check, "xref-constraint",
                        lambda ref: f"{sum(len(p['runs']) for p in ref['points'])} runs"
                        + (f", {len(ref['phase']['runs'])} phase-pin runs" if "phase" in ref else ""))


if __name__ == "__main__":
    sys.exit(main())
