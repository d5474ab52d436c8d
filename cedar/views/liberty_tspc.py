"""Liberty recipes for the TSPC family: cedar_tspc_dff (D flip-flop), cedar_tspc_div16 and
cedar_presc23 (clocked dividers, timing only: their Verilog is structural), cedar_presc23_ctl
(combinational control slice, outputs valid while CLK is low).

RECIPES (kind -> characterise) and MODEL (kind -> header lines) are rows of the recipe table of
cedar/views/liberty.py; the bench is cedar.views.libbench's, the writer cedar.views.libfile's.  Every number is simulated
by ngspice on build/<cell>/pex/<cell>.pex.spice with the bench tests/cases/lib_tspc.cir.
"""
from __future__ import annotations

import numpy as np

from cedar.char import divn as DIVN
from cedar.sim import wave

from cedar.views import libbench as LB
from cedar.views import libconstraint as LC
from cedar.views import libfile as LF

TEMPLATE = "lib_tspc.cir"
SETUP_RES_NS = 0.002       # setup / hold bisection resolution (linear; the constraint may be negative)
COMB_T_IN_NS = 1.0         # ctl: input edge this long after CLK has fallen (evaluate phase)

SPECS = {
    # tmax_ns: max step of the power runs by state (_dff_power)
    "cedar_tspc_dff": dict(kind="tspc_dff", half_ns=2.0, tmax_ns=0.002),
    # clkpow_ns: clock period of the CLK-pin power runs, the tables' (at 1 ns, the datasheet's frequency, the
    # ripple's response to a rising edge at the slower slews outlasts the half period: its energy fell in the
    # falling window)
    "cedar_tspc_div16": dict(kind="tspc_divn", half_ns=2.0, mod=16, mc=None, tmax_ns=0.002, ripple=True,
                             clkpow_ns=4.0),
    # fast_ns: period of the counting edges of the table runs; the prescaler's min_period is ~0.8 ns (tt)
    # full_check: min_period from the check cedar.char.divn applies (64 output periods per segment, the
    # modulus switched 3 -> 2 -> 3): 3 periods of divide-by-3 alone passed 4 % below its measured period
    "cedar_presc23": dict(kind="tspc_divn", half_ns=2.0, mod=3, mc=1, tmax_ns=0.002, fast_ns=2.0, full_check=True,
                          clkpow_ns=2.0),
}
# cedar_presc23_ctl NOT registered: its extracted netlist is not combinational in the evaluate phase
# (YB is pulled low while CLK is high and, once evaluated after CLK falls, does not follow A rising
# with MC=1, B=0: see build/lib/cedar_presc23_ctl/tt/comb_A_1_0).  The arcs need a CLK-falling
# evaluate model (CLK->DB/YB arcs, setup of A/B/MC to CLK fall); char_ctl below is the unfinished recipe.
SPECS_PENDING = {"cedar_presc23_ctl": dict(kind="tspc_comb")}


# ---------------------------------------------------------------- sources
def _src(name, node, init, changes, slew_ns, vdd):
    """PWL of a data input: starts at `init` (0/1), linear edges of 20-80 % slew slew_ns centred
    (50 %) on the change times (ns) of `changes` [(t_ns, value)]."""
    tr = slew_ns / (LB.SLEW_HI - LB.SLEW_LO)
    v, pts = init, [(0.0, init * vdd)]
    for t, nv in sorted(changes):
        if nv == v:
            continue
        pts += [(t - tr / 2, v * vdd), (t + tr / 2, nv * vdd)]
        v = nv
    return f"V{name} {node} 0 PWL(" + " ".join(f"{a * 1e-9 if a else 0:.9g} {b:g}" for a, b in pts) + ")"


def _edges(d, vdd, rising=True):
    return wave.crossings(d["time"], d["v(clk)"], 0.5 * vdd, rising)


def _sample(d, node, ts, vdd):
    q = np.interp(ts, d["time"], d[node])
    return np.where(q < 0.2 * vdd, 0, np.where(q > 0.8 * vdd, 1, -1))


def _leak_states(d, pins, ends, vdd, hold):
    """Leakage per logic state of `pins` (nodes): the supply power over the last two windows of each
    hold ending at `ends` (s), the state read at the hold's end; ({state: W}, {state: (last, prev) W})."""
    acc = {}
    for t_end in ends:
        st = tuple(int(_sample(d, f"v({p.lower()})", [LB.leak_window(t_end, hold)[1]], vdd)[0]) for p in pins)
        if -1 in st:
            continue
        acc.setdefault(st, []).append(LB.leak_power(d, vdd, t_end, hold))
    return LB.leak_summary(acc)


def _static_leak(b, extra, pins, ncyc):
    """Leakage per state of `pins`: CLK held the specification's hold (LB.leak_hold_ns) high and low
    for ncyc periods (the inputs from `extra`, rendered for that period), every held phase after the
    first rising edge read by LB.leak_power; ({state: W}, {state: (last, prev) W})."""
    hold = LB.leak_hold_ns(b.cell, b.corner)
    run = LB._edge_run("leak", "leakage (static CLK)", LB.SLEWS[0], hold, hold, LB.LOADS[0], ncyc,
                       LB.leak_tmax_ns(b.cell, b.corner))
    outs = ["v(clk)", "v(q)", "i(vdut)"] + [f"v({p.lower()})" for p in pins if p not in ("CLK", "Q")]
    d = b.run(TEMPLATE, [run], outs, sub="leak", extra=extra(2 * hold) if callable(extra) else extra)["leak"]
    er, ef = _edges(d, b.vdd), _edges(d, b.vdd, False)
    ends = sorted(list(ef) + list(er[1:]) + [float(d["time"][-1])])
    st, settle = _leak_states(d, list(pins), [t1 for t1 in ends if LB.leak_window(t1, hold, 1)[0] > er[0]],
                              b.vdd, hold)
    if len(st) < 2:
        raise RuntimeError(f"{b.tag}: leakage run saw states {sorted(st)}; {b.wd}/leak")
    return st, settle


def _when(pins, st):
    return "&".join(("" if v else "!") + p for p, v in zip(pins, st))


def _pin_cap(d, src, vdd, windows):
    """Charge delivered by input source `src` over each edge window / VDD (pF), rise and fall."""
    i = -d[f"i(v{src})"]
    r, f = [], []
    for t0, t1, rising in windows:
        q = wave.integrate(d["time"], i, t0, t1) / vdd
        (r if rising else f).append(q if rising else -q)
    return float(np.mean(r)) * 1e12, float(np.mean(f)) * 1e12


def _in_pin(name, cr, cf, extra=(), max_tr=LB.SLEWS[-1]):
    """An input pin; max_transition: the last slew of the tables measured with this pin's edges."""
    return [f"    pin ({name}) {{", "      direction : input;",
            f"      capacitance : {LF._fmt(0.5 * (cr + cf))};",
            f"      rise_capacitance : {LF._fmt(cr)};", f"      fall_capacitance : {LF._fmt(cf)};",
            f"      max_transition : {LF._fmt(max_tr)};", *extra, "    }"]


def _arc(related, ttype, tab, ind="      "):
    L_ = [f"{ind}timing () {{", f'{ind}  related_pin : "{related}";', f"{ind}  timing_type : {ttype};"]
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L_ += LF._table(k, "cedar_delay_3x3", tab[k], ind=ind + "  ")
    return L_ + [f"{ind}}}"]


# ---------------------------------------------------------------- clocked CLK -> Q tables
def _clock_tables(b, extra_fn, ncyc, outs_pins, slews=None, loads=None, leak_pins=("CLK", "Q"), leak=True):
    """CLK->Q tables of a rising-edge cell: every Q 50 % crossing after the first rising CLK edge
    is timed from the last rising CLK edge before it (it must lie within one period)."""
    vdd, half = b.vdd, b.spec["half_ns"]
    slews, loads = slews or LB.SLEWS, loads or LB.LOADS
    T = 2 * half
    runs = [LB._edge_run(f"tab_{i}_{j}", f"CLK->Q table slew {s} ns load {c} pF", s, half, half, c, ncyc,
                        LB.TMAX_TABLE_NS) for i, s in enumerate(slews) for j, c in enumerate(loads)]
    data = b.run(TEMPLATE, runs, ["v(clk)", "v(q)", "i(vdut)", "i(vclk)"] + outs_pins, sub="table",
                 extra=extra_fn(T))
    shape = (len(slews), len(loads))
    tab = {k: np.zeros(shape) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "e_rise", "e_fall")}
    caps_r, caps_f = [], []
    for i, s in enumerate(slews):
        tr = s / (LB.SLEW_HI - LB.SLEW_LO)
        for j, c in enumerate(loads):
            d = data[f"tab_{i}_{j}"]
            t, q, idd = d["time"], d["v(q)"], -d["i(vdut)"]
            er = _edges(d, vdd)
            got = {}
            for rising in (True, False):
                for tq in wave.crossings(t, q, 0.5 * vdd, rising):
                    if tq < er[0] + 0.5 * T * 1e-9 or tq > er[-1] + T * 1e-9:
                        continue
                    e = er[er < tq][-1]
                    if tq - e > T * 1e-9:
                        raise RuntimeError(f"{b.tag}: Q edge {tq:.4g} s more than a period after CLK")
                    w0, w1 = e - 0.5 * tr * 1e-9, e + (half - 0.5 * tr) * 1e-9
                    got.setdefault("rise" if rising else "fall",
                                   (tq - e, LB._transition(t, q, tq, vdd, rising), vdd * wave.integrate(t, idd, w0, w1)))
            if set(got) != {"rise", "fall"}:
                raise RuntimeError(f"{b.tag}: Q did not both rise and fall (slew {s}, load {c}); {b.wd}/table")
            tab["cell_rise"][i, j], tab["rise_transition"][i, j], tab["e_rise"][i, j] = got["rise"]
            tab["cell_fall"][i, j], tab["fall_transition"][i, j], tab["e_fall"][i, j] = got["fall"]
            if i == 0 and j == 0:
                iclk = -d["i(vclk)"]
                ef = _edges(d, vdd, False)
                for e in er[1:]:
                    caps_r.append(wave.integrate(t, iclk, e - 0.5 * tr * 1e-9, e + (half - 0.5 * tr) * 1e-9) / vdd)
                for e in ef[1:]:
                    if e + (half - 0.5 * tr) * 1e-9 < t[-1]:
                        caps_f.append(-wave.integrate(t, iclk, e - 0.5 * tr * 1e-9, e + (half - 0.5 * tr) * 1e-9) / vdd)
    for k in ("cell_rise", "cell_fall"):
        tab[k] *= 1e9
    if leak:
        leak, settle = _static_leak(b, extra_fn, leak_pins, ncyc)
        lk = float(np.mean(list(leak.values())))
    else:   # one re-simulated arc: no leakage run (the internal power is not checked there)
        leak, settle, lk = {}, {}, 0.0
    cl = np.array(loads)[None, :] * 1e-12
    win = half * 1e-9
    ipow = {"rise": (tab["e_rise"] - lk * win - cl * vdd ** 2) * 1e12, "fall": (tab["e_fall"] - lk * win) * 1e12}
    return dict(tables=tab, ipow=ipow, leak_states=leak, leak=lk, leak_settle=settle,
                cap_rise=float(np.mean(caps_r)) * 1e12, cap_fall=float(np.mean(caps_f)) * 1e12)


def _one(b, run, extra, outs, sub):
    return b.run(TEMPLATE, [run], ["v(clk)", "v(q)"] + outs, sub=sub, extra=extra)[run["name"]]


def _q_load(cl_node="q"):
    return f"CL{cl_node} {cl_node} 0 {{cl}}"


# ---------------------------------------------------------------- D flip-flop
def _d_pattern(T, th, ncyc, first_edge, offset, bits):
    """D changes at rising edge k + offset (ns) to bits[k+1] (captured at edge k+1)."""
    return [(first_edge + k * T + offset, bits[k + 1]) for k in range(min(ncyc, len(bits) - 1))]


CONSTR_HALF_NS = {"tspc_dff": 1.0, "tspc_divn": 1.0}   # clock half period of the setup / hold runs


# D setup / hold of the flip-flop: DFF_EDGES rising edges of CONSTR_HALF_NS phases per (D slew, CLK slew),
# four tests in one run, each at an edge where Q must change (so that a late or early D shows as a pushed-out
# CLK->Q, libconstraint.judge): edge k, sign of the offset (setup: D before E_k; hold: after), new D, Q after
# E_k.  DFF_FIXED: the D changes that set the bit each hold test must replace (edge, ns after it, new D),
# placed so that no edge of D overlaps another at either end of the bracket, at the slowest D slew.
DFF_TESTS = {"setup_rise": (1, -1, 1, 1), "setup_fall": (3, -1, 0, 0),
             "hold_rise": (5, +1, 1, 0), "hold_fall": (7, +1, 0, 1)}   # edge, sign, new D, expected Q
DFF_FIXED = ((3, 1.2, 1), (4, 0.7, 0), (5, 1.3, 0), (6, 0.7, 1))
DFF_RANGE_NS = 0.6        # D setup / hold search: +-this (the + end is also the reference run)
DFF_EDGES = 8            # rising edges E0..E7 of a run (it ends 0.95 period after E7)


def dff_constraints(b, tests=DFF_TESTS, slews=LB.SLEWS):
    """Setup / hold tables of D (cedar_tspc_dff): `tests` {name: (edge k, sign, new D, expected Q)},
    all four in one run of DFF_EDGES rising edges per (D slew i, CLK slew j), judged by
    libconstraint.judge against the run with every test at +DFF_RANGE_NS.
    Returns (good, bad) {(test, i, j): ns} (cedar.views.libconstraint.bisect)."""
    keys = [(n, i, j) for n in tests for i in range(len(slews)) for j in range(len(slews))]
    return LC.bisect(b, dff_evaluator(b, tests, slews), keys, -DFF_RANGE_NS, DFF_RANGE_NS, SETUP_RES_NS)


def dff_evaluator(b, tests=DFF_TESTS, slews=LB.SLEWS):
    """evaluate({(test, i, j): offset ns}, label) -> {(test, i, j): passed} of the D constraint bench; the
    reference delays (every test at +DFF_RANGE_NS) are run first, for every (D slew, CLK slew) asked."""
    vdd, half = b.vdd, CONSTR_HALF_NS[b.spec["kind"]]
    T = 2 * half
    E = lambda k, cs: LB.TD_NS + 0.5 * cs / (LB.SLEW_HI - LB.SLEW_LO) + k * T   # rising CLK edge k, 50 %
    combos = [(i, j) for i in range(len(slews)) for j in range(len(slews))]

    def run(x, label, bound):
        """{key: (passed, CLK->Q s)} of one step; bound(key): the reference delay (inf: no bound)."""
        runs = []
        for i, j in combos:
            if not any((n, i, j) in x for n in tests):
                continue
            ch = [(E(k, slews[j]) + dt, v) for k, dt, v in DFF_FIXED]
            ch += [(E(k, slews[j]) + sgn * x.get((n, i, j), DFF_RANGE_NS), v) for n, (k, sgn, v, _) in tests.items()]
            r = LB._edge_run(f"c_{i}_{j}", f"{label} D slew {slews[i]} CLK slew {slews[j]}", slews[j], half, half,
                             LB.MINPER_LOAD_PF, DFF_EDGES, min(LB.TMAX_TABLE_NS, SETUP_RES_NS / 2))
            r["extra"] = "\n".join([_src("d", "d", 0, ch, slews[i], vdd), _q_load()])
            runs.append(r)
        data = b.run(TEMPLATE, runs, ["v(clk)", "v(q)", "v(d)"], sub="constraints")
        out = {}
        for (n, i, j) in x:
            d = data[f"c_{i}_{j}"]
            k, _, _, want = tests[n]
            er = _edges(d, vdd)
            if len(er) < DFF_EDGES:
                raise RuntimeError(f"{b.tag}: D constraint run {i},{j}: {len(er)} rising CLK edges, not {DFF_EDGES}")
            out[(n, i, j)] = LC.judge(d["time"], d["v(q)"], vdd, er[k], er[k] + T * 1e-9, er[k] + 0.9 * T * 1e-9,
                                      (1 - want, want), bound((n, i, j)))
        return out

    # the reference run: Q must switch and be valid (no delay bound: this run sets it)
    return LC.referenced(run, DFF_RANGE_NS, lambda key: True,
                         lambda bad: f"{b.tag}: setup/hold reference run: Q does not switch at {bad} with D "
                                     f"{DFF_RANGE_NS} ns from the edge; {b.wd}/constraints")


# CLK limits of the flip-flop: what -> (CLK high, CLK low, D change after each rising CLK) at x ns, half =
# the table runs' half period; D alternates so that Q must alternate
DFF_LIMITS = {"min_period": lambda x, half: (x / 2, x / 2, x / 4),
              "min_pulse_width_high": lambda x, half: (x, half, x + half / 2),
              "min_pulse_width_low": lambda x, half: (half, x, half / 2)}


def dff_limit_bracket(b, what):
    """(upper end: must pass, lower end: must fail) ns of a CLK limit's search."""
    half, floor = b.spec["half_ns"], LB.SLEWS[0] / (LB.SLEW_HI - LB.SLEW_LO)
    return (2 * half, 2 * floor) if what == "min_period" else (half, floor)


def dff_limit_ok(b, what, x, slew, label=""):
    """One run of the flip-flop's limit check at x ns, CLK 20-80 % slew `slew`, D alternating (its own slew
    the axis' first): True if Q, sampled 0.9 period after each rising CLK, is valid and alternates."""
    vdd, s0 = b.vdd, LB.SLEWS[0]
    a, c, off = DFF_LIMITS[what](x, b.spec["half_ns"])
    e0 = LB.TD_NS + 0.5 * slew / (LB.SLEW_HI - LB.SLEW_LO)     # first rising CLK edge, 50 %
    nck = LB.check_cycles(slew, a + c)
    chg = [(e0 + k * (a + c) + off, (k + 1) % 2) for k in range(nck)]
    extra = "\n".join([_src("d", "d", 0, chg, s0, vdd), _q_load()])
    run = LB._edge_run("chk", f"{what} CLK slew {slew} ns {label}", slew, a, c, LB.MINPER_LOAD_PF, nck, min(a, c) / 50)
    return LB.div_check(_one(b, run, extra, [], f"bisect_{what}_s{slew:g}"), a + c, a, vdd)


# The flip-flop's internal power by state (_dff_power): runs of DFF_POW_CYCLES periods of the tables' clock,
# Q on LOADS[0], windows read after the first DFF_POW_SKIP periods.  How D moves in each run (its first
# level, where in the period it changes, every how many periods): "held0" / "held1" not at all; "low" in
# the low phase every other period (the rising edge after it moves Q, the next one does not); "high" in the
# high phase every other period (D moves away from Q while CLK is high); "high_every" in the high phase
# every period (every rising edge moves Q and D then moves away from it, as in a divide-by-two)
DFF_POW_CYCLES = 12
DFF_POW_SKIP = 3
DFF_POW_RUNS = {"held0": (0, None, 0), "held1": (1, None, 0), "low": (0, 0.75, 2), "high": (0, 0.25, 2),
                "high_every": (0, 0.25, 1)}


def _dff_windows(d, vdd, slew, leak):
    """The run's windows, each from the start of one CLK edge to the start of the next (the Q arcs' table
    windows start there too): [(edge "rise" | "fall", D and Q at its start, D moves inside, Q moves inside,
    Q moved in the window before, J less leakage x time)] after the first DFF_POW_SKIP periods."""
    t, idd = d["time"], -d["i(vdut)"]
    tr = slew / (LB.SLEW_HI - LB.SLEW_LO) * 1e-9
    er = _edges(d, vdd)
    edges = sorted([(x, "rise") for x in er] + [(x, "fall") for x in _edges(d, vdd, False)])
    cross = {n: wave.crossings(t, d[n], 0.5 * vdd, 0) for n in ("v(d)", "v(q)")}
    moves = lambda n, a, z: bool(((cross[n] > a) & (cross[n] <= z)).any())
    level = lambda n, x: int(np.interp(x, t, d[n]) > 0.5 * vdd)
    out, q_before = [], False
    for (a, kind), (z, _) in zip(edges, edges[1:]):
        a0, z0 = a - tr / 2, z - tr / 2
        q_in = moves("v(q)", a0, z0)
        if a >= er[DFF_POW_SKIP]:
            out.append((kind, (level("v(d)", a0), level("v(q)", a0)), moves("v(d)", a0, z0), q_in, q_before,
                        vdd * wave.integrate(t, idd, a0, z0) - leak * (z0 - a0)))
        q_before = q_in
    return out


def _dff_power(b, r):
    """Internal power of the flip-flop's CLK and D pins, per state, as a power tool charges it: each CLK edge
    the group of its pin whose `when` holds for D and Q at the edge, each Q edge its CLK arc (r["ipow"],
    the whole table window: a rising edge that moves Q has no CLK rise_power of its own), each D edge the D
    group of the CLK level it happens at (at D's slew).  Per CLK slew (D slew SLEWS[0]):
    - rise_power, D = Q: the rising windows of the held runs;
    - fall_power, every state: the falling windows without a D edge after a rising edge that moved Q
      ("low" for D = Q, "high_every" for D != Q: with Q high it draws more there than after a rising edge
      that left Q alone, which r["clk_fall_held"] keeps for the header);
    per D slew (CLK slew SLEWS[0]), what a window with a D edge and no Q edge draws beyond the same state's
    window of the held run: when CLK ("high", rising windows), when !CLK ("low", falling windows).
    Returns ({when: (rise pJ[] or None, fall pJ[])} of CLK, {when: (rise pJ[], fall pJ[])} of D)."""
    vdd, T, s0 = b.vdd, 2 * b.spec["half_ns"], LB.SLEWS[0]

    def extra(name, d_slew):
        init, phase, every = DFF_POW_RUNS[name]
        chg = [] if phase is None else [(LB.TD_NS + (k + phase) * T, (init + 1 + k // every) % 2)
                                        for k in range(0, DFF_POW_CYCLES, every)]
        return "\n".join([_src("d", "d", init, chg, d_slew, vdd), _q_load()])
    plan = {(name, i, 0): (s, s0) for i, s in enumerate(LB.SLEWS) for name in ("held0", "held1", "low", "high_every")}
    plan.update({(name, 0, j): (s0, ds) for j, ds in enumerate(LB.SLEWS) for name in ("low", "high")})
    runs = []
    for (name, i, j), (s, ds) in plan.items():
        run = LB._edge_run(f"{name}_{i}_{j}", f"power by state: D {name}, CLK slew {s} ns, D slew {ds} ns",
                           s, T / 2, T / 2, LB.LOADS[0], DFF_POW_CYCLES, b.spec["tmax_ns"])
        runs.append(dict(run, extra=extra(name, ds)))
    data = b.run(TEMPLATE, runs, ["v(clk)", "v(d)", "v(q)", "i(vdut)"], sub="power_by_state")
    ws = {key: _dff_windows(data[f"{key[0]}_{key[1]}_{key[2]}"], vdd, plan[key][0], r["leak"]) for key in plan}

    def pick(key, kind, dq, d_in=False, q_before=None):
        e = [w[5] for w in ws[key] if w[0] == kind and w[1] == dq and w[2] == d_in and not w[3]
             and (q_before is None or w[4] == q_before)]
        if not e:
            raise RuntimeError(f"{b.tag}: the power run {key} has no {kind} window with D, Q = {dq}, D edge {d_in}, "
                               f"no Q edge, Q moved before {q_before}; {b.wd}/power_by_state")
        return float(np.mean(e)) * 1e12
    n = len(LB.SLEWS)
    clk = {"!D&!Q": ([pick(("held0", i, 0), "rise", (0, 0)) for i in range(n)],
                     [pick(("low", i, 0), "fall", (0, 0), q_before=True) for i in range(n)]),
           "!D&Q": (None, [pick(("high_every", i, 0), "fall", (0, 1), q_before=True) for i in range(n)]),
           "D&!Q": (None, [pick(("high_every", i, 0), "fall", (1, 0), q_before=True) for i in range(n)]),
           "D&Q": ([pick(("held1", i, 0), "rise", (1, 1)) for i in range(n)],
                   [pick(("low", i, 0), "fall", (1, 1), q_before=True) for i in range(n)])}
    held = {(kind, dq): pick((f"held{dq[0]}", 0, 0), kind, dq) for kind in ("rise", "fall") for dq in ((0, 0), (1, 1))}
    dpin = {"CLK": ([pick(("high", 0, j), "rise", (0, 0), True) - held[("rise", (0, 0))] for j in range(n)],
                    [pick(("high", 0, j), "rise", (1, 1), True) - held[("rise", (1, 1))] for j in range(n)]),
            "!CLK": ([pick(("low", 0, j), "fall", (0, 0), True, False) - held[("fall", (0, 0))] for j in range(n)],
                     [pick(("low", 0, j), "fall", (1, 1), True, False) - held[("fall", (1, 1))] for j in range(n)])}
    r["clk_fall_held"] = {"!D&!Q": held[("fall", (0, 0))], "D&Q": held[("fall", (1, 1))]}
    clk = {w: (None if a is None else np.array(a), np.array(f)) for w, (a, f) in clk.items()}
    dpin = {w: (np.array(a), np.array(f)) for w, (a, f) in dpin.items()}
    b.log(f"[{b.tag}] power by state at slew {s0} ns: CLK rise !D&!Q {clk['!D&!Q'][0][0] * 1e3:.2f} fJ, D&Q "
          f"{clk['D&Q'][0][0] * 1e3:.2f} fJ; D rise / fall with CLK high {dpin['CLK'][0][0] * 1e3:.2f} / "
          f"{dpin['CLK'][1][0] * 1e3:.2f} fJ, low {dpin['!CLK'][0][0] * 1e3:.2f} / {dpin['!CLK'][1][0] * 1e3:.2f} fJ")
    return clk, dpin


def char_dff(b):
    vdd, half = b.vdd, b.spec["half_ns"]
    T = 2 * half
    s0 = LB.SLEWS[0]
    ncyc = 5
    bits = [0, 1, 0, 1, 0, 1]
    # tables: D changes mid low phase (1.5 half periods after each rising edge); D slew SLEWS[0]
    extra_tab = lambda T_: "\n".join([
        _src("d", "d", 0, _d_pattern(T_, half, ncyc, LB.TD_NS, 1.5 * half, bits), s0, vdd), _q_load()])
    r = _clock_tables(b, extra_tab, ncyc, ["v(d)", "i(vd)"], leak_pins=("CLK", "D", "Q"))
    # D pin capacitance from the table run at the first slew / load (D edges away from CLK edges)
    d = b.run(TEMPLATE, [LB._edge_run("dcap", "D capacitance", s0, half, half, LB.LOADS[0], ncyc, LB.TMAX_TABLE_NS)],
              ["v(clk)", "v(q)", "i(vd)"], sub="dcap", extra=extra_tab(T))["dcap"]
    tr = s0 / (LB.SLEW_HI - LB.SLEW_LO)
    wins = [(LB.TD_NS + k * T + 1.5 * half - tr, LB.TD_NS + k * T + 1.5 * half + 0.4 * half, bits[k + 1] == 1)
            for k in range(ncyc - 1) if bits[k + 1] != bits[k]]
    r["dcap_rise"], r["dcap_fall"] = _pin_cap(d, "d", vdd, [(a * 1e-9, c * 1e-9, u) for a, c, u in wins])
    r["clkpow"], r["dpow"] = _dff_power(b, r)

    # setup / hold tables: edges E0..E7 of CONSTR_HALF_NS phases, four tests in one run, one run per
    # (D slew, CLK slew) of the 3 x 3 table; every (test, D slew, CLK slew) bisected on its own; Q changes
    # at every tested edge (DFF_FIXED sets the bit before the hold tests) and is judged by libconstraint.judge
    #  E1: D 0->1 at E1 - s_r, Q rises at E1     (setup, D rising)
    #  E3: D 1->0 at E3 - s_f, Q falls at E3     (setup, D falling)
    #  E5: D 0->1 at E5 + h_r, Q falls at E5     (hold, D rising: the old 0 is taken; Q was 1)
    #  E7: D 1->0 at E7 + h_f, Q rises at E7     (hold, D falling: the old 1 is taken; Q was 0)
    r["constr"], r["constr_fail"] = dff_constraints(b)


    # min period / pulse widths at every CLK slew of the axis (the largest passing value written: STA
    # applies it to any slew up to max_transition)
    r["limits"] = lims = {}
    for what in DFF_LIMITS:
        def search(s, what=what):
            hi, lo = dff_limit_bracket(b, what)
            ok = lambda x, label: dff_limit_ok(b, what, x, s, label)
            if not ok(hi, f"upper end {hi:g} ns"):
                raise RuntimeError(f"{b.tag}: {what} at CLK slew {s} ns fails at the upper end {hi:g} ns")
            good, bad, _ = LB.bisect_geometric(b, f"{what} CLK slew {s} ns", hi, lo, ok)
            if bad <= lo * (1 + 1e-9):
                raise RuntimeError(f"{b.tag}: {what} search at CLK slew {s} ns never failed")
            return good, bad
        lims[what] = LB.limit_over_slews(search, what, LB.SLEWS, b.log,
                                         verify=lambda x, s, what=what: dff_limit_ok(b, what, x, s, f"verify {x:.4f} ns"))
    per, per_bad = lims["min_period"]["value"], lims["min_period"]["fail"]
    wh, wl = lims["min_pulse_width_high"]["value"], lims["min_pulse_width_low"]["value"]
    r.update(min_period=per, min_period_fail=per_bad, mpw_high=wh, mpw_low=wl, kind="tspc_dff")
    pins = ("CLK", "D", "Q")
    r["leak_when"] = [(_when(pins, st), p) for st, p in sorted(r["leak_states"].items())]
    r["body"] = body_dff(r)
    return r, desc_dff(b, r)


def _clk_pin(r, extra=()):
    L_ = ["    pin (CLK) {", "      direction : input;", "      clock : true;",
          f"      capacitance : {LF._fmt(0.5 * (r['cap_rise'] + r['cap_fall']))};",
          f"      rise_capacitance : {LF._fmt(r['cap_rise'])};", f"      fall_capacitance : {LF._fmt(r['cap_fall'])};",
          f"      max_transition : {LF._fmt(LB.SLEWS[-1])};"]
    if "min_period" in r:
        L_ += [f"      min_period : {LF._fmt(r['min_period'])};"]
    if "mpw_high" in r:
        L_ += ["      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;",
               "        rise_constraint (scalar) {", f'          values ("{LF._fmt(r["mpw_high"])}");', "        }",
               "        fall_constraint (scalar) {", f'          values ("{LF._fmt(r["mpw_low"])}");', "        }",
               "      }"]
    return L_ + list(extra) + ["    }"]


def _q_pin(r, function):
    L_ = ["    pin (Q) {", "      direction : output;", f'      function : "{function}";' if function else None,
          f"      max_capacitance : {LF._fmt(LB.LOADS[-1])};"]
    L_ = [x for x in L_ if x]
    L_ += _arc("CLK", "rising_edge", r["tables"])
    L_ += ["      internal_power () {", '        related_pin : "CLK";']
    L_ += LF._table("rise_power", "cedar_power_3x3", r["ipow"]["rise"])
    L_ += LF._table("fall_power", "cedar_power_3x3", r["ipow"]["fall"])
    return L_ + ["      }", "    }"]


def body_dff(r):
    B = ["    ff (IQ, IQN) {", '      clocked_on : "CLK";', '      next_state : "D";', "    }"]
    B += _clk_pin(r, _power_groups(r["clkpow"]))
    n = len(LB.SLEWS)
    B += _in_pin("D", r["dcap_rise"], r["dcap_fall"],
                 LC.groups("CLK", ("rising", "rising"), r["constr"], n, n) + _power_groups(r["dpow"]))
    B += _q_pin(r, "IQ")
    return B


def constraint_desc(r, data_pin, clock_edge, half_ns, range_ns, tmax_ns, criterion):
    """Header lines of a 3 x 3 setup / hold measurement (values at the table's first point listed)."""
    c, cf = r["constr"], r["constr_fail"]
    at = lambda k: f"{c[(k, 0, 0)]:.4f} (fail {cf[(k, 0, 0)]:.4f})"
    return [f"setup/hold of {data_pin} to the {clock_edge} CLK: 3 x 3 tables over the {data_pin} slew (index_1) and the CLK",
            f"slew (index_2), {LB.MINPER_LOAD_PF} pF on Q, clock half period {half_ns:g} ns, max step {tmax_ns * 1e3:g} ps; per table",
            f"point a linear bisection to {SETUP_RES_NS * 1e3:g} ps between +-{range_ns:g} ns (both ends checked: + passes, - fails);",
            *criterion,
            "Passing values written; the failing one lies within the resolution past it.  At the first point:",
            f"  setup rise {at('setup_rise')}, setup fall {at('setup_fall')}, hold rise {at('hold_rise')}, "
            f"hold fall {at('hold_fall')} ns."]


def desc_dff(b, r):
    half = b.spec["half_ns"]
    return [f"Bench tests/cases/lib_tspc.cir: CLK and D from ideal PWL sources (linear edges, 20-80 % slew;",
            f"CLK slew = index_1, D slew {LB.SLEWS[0]} ns), Q loaded by an ideal capacitor (index_2).",
            f"Tables: half period {half:g} ns, D alternating (changes 1.5 half periods after each rising",
            "CLK), every Q edge timed from its rising CLK edge (50 % -> 50 %), transitions 20-80 %.",
            "Internal energy: VDD x supply charge in the half period after the edge - leakage - (Q rising) C VDD^2.",
            "CLK / D capacitance: charge from the source over each edge window / VDD.",
            f"Internal power by state (D and Q at each edge, as a power tool charges it): runs of {DFF_POW_CYCLES} periods of {2 * half:g} ns,",
            f"{LB.LOADS[0]} pF on Q, the windows after the first {DFF_POW_SKIP} periods, each from the start of one CLK edge to",
            "the start of the next, less leakage x time.  CLK rise_power when D = Q (Q does not move): the rising",
            "windows with D held; a rising edge that moves Q has none of its own (its Q arc carries the whole",
            "window).  CLK fall_power: the falling windows after a rising edge that moved Q (D changing in the low",
            "phase of every other period for D = Q, in the high phase of every period for D != Q), at each CLK",
            f"slew (D slew {LB.SLEWS[0]} ns).  D internal power (index: D's slew, CLK slew {LB.SLEWS[0]} ns): what a window with a",
            "D edge and no Q edge draws beyond the same state's window with D held, when CLK (D moving in the high",
            "phase) and !CLK (in the low phase).",
            *[f"  at the first point: CLK rise_power {w} {c[0][0] * 1e3:.3f} fJ" for w, c in r["clkpow"].items() if c[0] is not None],
            *[f"  at the first point: CLK fall_power {w} {c[1][0] * 1e3:.3f} fJ" for w, c in r["clkpow"].items()],
            *[f"  at the first point: D rise_power / fall_power {w} {c[0][0] * 1e3:.3f} / {c[1][0] * 1e3:.3f} fJ" for w, c in r["dpow"].items()],
            "These are the falling edges after a change of Q; after a rising edge that left Q alone (D held) the",
            "falling edge draws, at the first point: " + ", ".join(f"{w} {e * 1e3:.3f} fJ" for w, e in r["clk_fall_held"].items()) + ".",
            "Leakage: CLK held high and low (D changing 3 ns after each rising edge; the hold and windows below),",
            "per state (CLK, D, Q), mean of the states seen.",
            *constraint_desc(r, "D", "rising", CONSTR_HALF_NS["tspc_dff"], DFF_RANGE_NS,
                             min(LB.TMAX_TABLE_NS, SETUP_RES_NS / 2),
                             ["tests at rising edges where Q must change: D rising / falling before E1 / E3 (setup: the",
                              "new D), after E5 / E7 (hold: the old D, which differs from the bit D set one period",
                              "earlier); Q sampled 0.9 period after the edge.",
                              *LC.criterion_lines(DFF_RANGE_NS)]),
            f"min_period / min_pulse_width: geometric bisection to {(LB.BISECT_RATIO - 1) * 100:g} % at EVERY CLK slew of the axis",
            f"(a pulse narrower than the edge is a triangle through its 50 % points), load {LB.MINPER_LOAD_PF} pF, D alternating",
            f"(ideal source, slew {LB.SLEWS[0]} ns, changing half of the high phase after each rising CLK; for the high pulse",
            "width, half of the low phase); pass = Q sampled 0.9 period after each rising CLK valid and alternating",
            f"for {LB.CHECK_CYC} cycles after {LB.CHECK_WARM}.  Written: the largest passing value over the slews (STA applies one",
            f"limit to any CLK slew up to max_transition), re-run at every slew and raised by {(LB.BISECT_RATIO - 1) * 100:g} % steps until",
            "it passes at all of them.",
            *LB.slew_limits_desc(r["limits"]),
            "Not modelled: no reset; the storage nodes are dynamic (the minimum input frequency is stated above)."]



# ---------------------------------------------------------------- dividers: fast CLK->Q tables
DIVN_FAST_NS = 0.5     # clock period of the counting edges (ideal clock, slew SLEWS[0])
DIVN_SLOW_NS = 2.0     # the timed edges: low DIVN_SLOW_NS before, high and low DIVN_SLOW_NS after
DIVN_CHECK_WARM, DIVN_CHECK_PER = 6, 3   # min_period: input cycles ignored, output periods checked
DIVN_PRE_NS = 2.0      # pre-run clock period (longer than the CLK->Q delay: edges attributed without doubt)
DIVN_PRE_TMAX_NS = 0.01  # pre-run max step (only the edge indices are used)


def _divn_clock(cycles, tstop_pad, vdd):
    """Clock PWL from cycles [(high_ns, low_ns, tr_ns)] (high/low 50 %-to-50 %, linear edges of
    0-100 % length tr) starting at TD_NS (a pulse narrower than tr: a triangle, LB.edge_points).
    Returns (pwl, tstop_s, [(rise50, fall50, high, low, tr)] ns)."""
    edges, t, info = [], LB.TD_NS, []
    for th, tl, tr in cycles:
        edges += [(t, tr, 0.0, vdd), (t + th, tr, vdd, 0.0)]
        info.append((t + tr / 2, t + th + tr / 2, th, tl, tr))
        t += th + tl
    tstop = t + tstop_pad
    pts = [(0.0, 0.0)] + LB.edge_points(edges) + [(tstop + 1.0, 0.0)]
    return " ".join(f"{a * 1e-9:.9g} {b:g}" for a, b in pts), tstop * 1e-9, info


def _divn_cycles(n, slow, tr_slow, fast_ns=DIVN_FAST_NS):
    """n cycles, fast (fast_ns, slew SLEWS[0]) except those in `slow` (slew tr_slow, high and low
    DIVN_SLOW_NS, and the low phase before them DIVN_SLOW_NS)."""
    trf = LB.SLEWS[0] / (LB.SLEW_HI - LB.SLEW_LO)
    cyc = []
    for k in range(n):
        if k in slow:
            cyc.append((DIVN_SLOW_NS, DIVN_SLOW_NS, tr_slow))
        else:
            cyc.append((fast_ns / 2, DIVN_SLOW_NS if k + 1 in slow else fast_ns / 2, trf))
    return cyc


def _divn_run(name, label, cycles, cl_pf, tmax_ns, vdd, pad_ns=0.05):
    pwl, tstop, info = _divn_clock(cycles, pad_ns, vdd)
    return dict(name=name, label=label, tmax=tmax_ns * 1e-9, tstop=tstop, pwl=pwl,
                params=dict(cl=cl_pf * 1e-12)), info


def _q_toggle_edges(d, vdd):
    """Indices of the rising CLK edges after which Q changes (the last rising edge before each Q
    50 % crossing), with the direction of the Q change."""
    er = _edges(d, vdd)
    out = []
    for rising in (True, False):
        for tq in wave.crossings(d["time"], d["v(q)"], 0.5 * vdd, rising):
            k = int(np.searchsorted(er, tq)) - 1
            if k >= 0:
                out.append((k, rising))
    return sorted(out)


def _divn_tables(b, extra, slews=None, loads=None, leak=True):
    """CLK->Q tables of a divider.  A pre-run (cycles of DIVN_PRE_NS, SLEWS[0], LOADS[0]) gives the
    first two rising CLK edges (index >= 2) after which Q changes (one rise, one fall) from the
    power-up state.  Each table run then clocks fast up to them and makes those two edges slow
    (table slew, DIVN_SLOW_NS phases, DIVN_SLOW_NS low before), so the counter state before the
    timed edge is the same as in the uniform-clock bench, and Q is timed from those edges only."""
    vdd = b.vdd
    slews, loads = slews or LB.SLEWS, loads or LB.LOADS
    tmax = b.spec["tmax_ns"]
    trf = LB.SLEWS[0] / (LB.SLEW_HI - LB.SLEW_LO)
    npre = 2 + 2 * b.spec["mod"] + 2      # the first two Q changes from edge 2 on lie within this
    run, _ = _divn_run("pre", "divider pre-run (edges at which Q changes)",
                       [(DIVN_PRE_NS / 2, DIVN_PRE_NS / 2, trf)] * npre, LB.LOADS[0], DIVN_PRE_TMAX_NS, vdd,
                       pad_ns=DIVN_PRE_NS / 2)
    d = b.run(TEMPLATE, [run], ["v(clk)", "v(q)"], sub="pre", extra=extra)["pre"]
    tog = [(k, r) for k, r in _q_toggle_edges(d, vdd) if k >= 2]
    if len(tog) < 2 or tog[0][1] == tog[1][1]:
        raise RuntimeError(f"{b.tag}: pre-run: Q did not rise and fall after edge 2 ({tog}); {b.wd}/pre")
    k1, k2 = tog[0][0], tog[1][0]
    b.log(f"[{b.tag}] Q changes after rising CLK edges {k1} and {k2} (pre-run)")
    runs, infos = [], {}
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            r, info = _divn_run(f"tab_{i}_{j}", f"CLK->Q table slew {s} ns load {c} pF",
                                _divn_cycles(k2 + 1, (k1, k2), s / (LB.SLEW_HI - LB.SLEW_LO),
                                             b.spec.get("fast_ns", DIVN_FAST_NS)), c, tmax, vdd,
                                pad_ns=-0.05)
            runs.append(r)
            infos[r["name"]] = info
    data = b.run(TEMPLATE, runs, ["v(clk)", "v(q)", "i(vdut)", "i(vclk)"], sub="table", extra=extra)
    shape = (len(slews), len(loads))
    tab = {k: np.zeros(shape) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "e_rise", "e_fall")}
    caps_r, caps_f = [], []
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            d, info = data[f"tab_{i}_{j}"], infos[f"tab_{i}_{j}"]
            t, q, idd = d["time"], d["v(q)"], -d["i(vdut)"]
            er = _edges(d, vdd)
            tg = _q_toggle_edges(d, vdd)
            tg = [(k, r_) for k, r_ in tg if k >= k1]   # earlier ones settle in the low phase before k1
            if [k for k, _ in tg] != [k1, k2]:
                raise RuntimeError(f"{b.tag}: Q changed after edges {tg}, expected {k1}, {k2} "
                                   f"(slew {s}, load {c}); {b.wd}/table")
            got = {}
            for k, rising in tg:
                e = er[k]
                tq = wave.crossings(t, q, 0.5 * vdd, rising)
                tq = tq[tq > e][0]
                _, _, th, _, tr = info[k]
                if tq - e > th * 1e-9:
                    raise RuntimeError(f"{b.tag}: Q edge {tq:.4g} s later than the high phase after CLK")
                w0, w1 = e - 0.5 * tr * 1e-9, e + (th - 0.5 * tr) * 1e-9
                got["rise" if rising else "fall"] = (tq - e, LB._transition(t, q, tq, vdd, rising),
                                                     vdd * wave.integrate(t, idd, w0, w1))
            tab["cell_rise"][i, j], tab["rise_transition"][i, j], tab["e_rise"][i, j] = got["rise"]
            tab["cell_fall"][i, j], tab["fall_transition"][i, j], tab["e_fall"][i, j] = got["fall"]
            if i == 0 and j == 0:
                iclk = -d["i(vclk)"]
                ef = _edges(d, vdd, False)
                for k, (r50, f50, th, tl, tr) in enumerate(info):
                    er_k = er[np.argmin(abs(er - r50 * 1e-9))]
                    ef_k = ef[np.argmin(abs(ef - f50 * 1e-9))]
                    caps_r.append(wave.integrate(t, iclk, er_k - 0.5 * tr * 1e-9, er_k + (th - 0.5 * tr) * 1e-9) / vdd)
                    if ef_k + (tl - 0.5 * tr) * 1e-9 < t[-1]:
                        caps_f.append(-wave.integrate(t, iclk, ef_k - 0.5 * tr * 1e-9, ef_k + (tl - 0.5 * tr) * 1e-9) / vdd)
    for k in ("cell_rise", "cell_fall"):
        tab[k] *= 1e9
    if leak:    # both Q states within 2 mod + 2 held periods
        leak, settle = _static_leak(b, extra, ("CLK", "Q"), 2 * b.spec["mod"] + 2)
        lk = float(np.mean(list(leak.values())))
    else:
        leak, settle, lk = {}, {}, 0.0
    cl = np.array(loads)[None, :] * 1e-12
    win = DIVN_SLOW_NS * 1e-9
    ipow = {"rise": (tab["e_rise"] - lk * win - cl * vdd ** 2) * 1e12, "fall": (tab["e_fall"] - lk * win) * 1e12}
    return dict(tables=tab, ipow=ipow, leak_states=leak, leak=lk, leak_settle=settle, edges=(k1, k2),
                cap_rise=float(np.mean(caps_r)) * 1e12, cap_fall=float(np.mean(caps_f)) * 1e12)

CLKPOW_OUT_PERIODS = 4     # output periods measured in a CLK-pin power run (after 2 to settle)


def _clock_power(b, r, extra_fn):
    """Internal power of a divider's CLK pin, and what the Q arcs carry beyond it.  Per CLK slew (index_1) and MC state a run with a steady clock of period
    spec['clkpow_ns'] (Q on LOADS[0]), over CLKPOW_OUT_PERIODS output periods.  A power tool charges each
    rising CLK edge with rise_power and the Q edges it causes with the Q arcs, each falling edge with
    fall_power; leakage x time is removed throughout.
    - Where the reference state (no MC, or MC 1) has rising edges that do not move Q (the dividers), the
      run is cut into windows from the start of each CLK edge to the start of the next (the Q arcs' tables
      use the same start): the mean energy E0 of a rising window without a Q edge is what every rising
      edge draws, and each Q arc keeps what its table window draws beyond E0 (r["ipow"] is updated in
      place); per input cycle, rise_power = the rising windows' energy less the Q arcs' and C VDD^2 per
      rising Q, fall_power = the falling windows' energy (the whole cycle's energy is kept).
    - Where a window would be left with no energy of its own (r["clkpow_by_window"] False), the two cannot
      be told apart on this run: the Q arcs keep their whole table window, and the run's energy less the
      Q arcs' is split between the rising and falling edge as the supply energy of the half periods after
      them (reports/unmet.md: what a power tool then charges each window is not what the cell draws there;
      the cycle's total is).
    Returns {when: (rise pJ[], fall pJ[])}: "MC" / "!MC", None for a cell without MC."""
    vdd, mod, P = b.vdd, b.spec["mod"], b.spec["clkpow_ns"]
    modes = [None] if b.spec["mc"] is None else [1, 0]
    cq = LB.LOADS[0]
    at_q = lambda tab, i: float(np.interp(cq, LB.LOADS, tab[i, :]))      # the Q arcs' energy at Q's load
    runs_of = {}          # (mc, slew index) -> (whole run J, rising half periods J, Q rises, Q falls, windows)
    for mc in modes:
        m = mod if mc in (None, 1) else 2      # the prescaler divides by 2 with MC low
        warm, M = 2 * m + 4, CLKPOW_OUT_PERIODS * m
        runs = [LB._edge_run(f"cp_{i}", f"CLK pin power slew {s} ns" + ("" if mc is None else f" MC={mc}"),
                             s, P / 2, P / 2, LB.LOADS[0], warm + M + 2, b.spec["tmax_ns"]) for i, s in enumerate(LB.SLEWS)]
        data = b.run(TEMPLATE, runs, ["v(clk)", "v(q)", "i(vdut)"], sub=f"clkpow_{mc}", extra=extra_fn(mc))
        for i, s in enumerate(LB.SLEWS):
            d = data[f"cp_{i}"]
            t, idd = d["time"], -d["i(vdut)"]
            er, ef = _edges(d, vdd), _edges(d, vdd, False)
            a, z = er[warm], er[warm + M]
            qr = wave.crossings(t, d["v(q)"], 0.5 * vdd, True)
            qf = wave.crossings(t, d["v(q)"], 0.5 * vdd, False)
            nr = int(np.sum((qr >= a) & (qr < z)))
            nf = int(np.sum((qf >= a) & (qf < z)))
            if abs(nr - M / m) > 1 or abs(nf - M / m) > 1:
                raise RuntimeError(f"{b.tag}: CLK power run (slew {s}, MC {mc}) has {nr} / {nf} Q edges in {M} cycles, "
                                   f"not a divide-by-{m}; {b.wd}/clkpow_{mc}")
            e_tot = vdd * wave.integrate(t, idd, a, z)
            e_r = sum(vdd * wave.integrate(t, idd, er[k], ef[ef > er[k]][0]) for k in range(warm, warm + M))
            tr = s / (LB.SLEW_HI - LB.SLEW_LO) * 1e-9
            ws = []           # (rising CLK, J less leakage, Q rises, Q falls): windows from each edge's start
            for k in range(warm, warm + M):
                f_k = ef[ef > er[k]][0]
                # a Q edge is the rising CLK edge's that precedes it (a power tool charges it there)
                n_r = int(np.sum((qr >= er[k]) & (qr < er[k + 1])))
                n_f = int(np.sum((qf >= er[k]) & (qf < er[k + 1])))
                for rising, w0, w1 in ((True, er[k] - tr / 2, f_k - tr / 2), (False, f_k - tr / 2, er[k + 1] - tr / 2)):
                    ws.append((rising, vdd * wave.integrate(t, idd, w0, w1) - r["leak"] * (w1 - w0),
                               n_r if rising else 0, n_f if rising else 0))
            runs_of[(mc, i)] = (e_tot, e_r, nr, nf, ws, M)
    quiet = [[e for rising, e, n_r, n_f in runs_of[(modes[0], i)][4] if rising and n_r + n_f == 0]
             for i in range(len(LB.SLEWS))]
    e0 = np.array([float(np.mean(q)) if q else 0.0 for q in quiet])
    ipow_w = {key: r["ipow"][key] - e0[:, None] * 1e12 for key in ("rise", "fall")}
    split = {}
    for mc in modes:
        for i, s in enumerate(LB.SLEWS):
            e_tot, e_r, nr, nf, ws, M = runs_of[(mc, i)]
            q_arcs = sum(w[2] * (at_q(ipow_w["rise"], i) * 1e-12 + cq * 1e-12 * vdd ** 2)
                         + w[3] * at_q(ipow_w["fall"], i) * 1e-12 for w in ws)
            split[(mc, i)] = (sum(w[1] for w in ws if w[0]) - q_arcs, sum(w[1] for w in ws if not w[0]))
    # by windows where the reference state has quiet rising windows and every window keeps energy of its
    # own (at the power run's period a ripple counter's rising edge can draw in the falling window: the
    # rising windows then draw less than the Q arcs, and the windows cannot tell the edges apart)
    by_window = all(quiet) and (e0 >= 0).all() and all(a > 0 and f > 0 for a, f in split.values())
    r["clkpow_by_window"] = by_window
    if by_window:
        r["ipow"] = ipow_w
    out = {}
    for mc in modes:
        rise, fall = [], []
        for i, s in enumerate(LB.SLEWS):
            e_tot, e_r, nr, nf, ws, M = runs_of[(mc, i)]
            if by_window:
                rise.append(split[(mc, i)][0] / M * 1e12)
                fall.append(split[(mc, i)][1] / M * 1e12)
                continue
            q_arcs = nr * (at_q(r["ipow"]["rise"], i) * 1e-12 + cq * 1e-12 * vdd ** 2) + nf * at_q(r["ipow"]["fall"], i) * 1e-12
            rest = e_tot - q_arcs - r["leak"] * M * P * 1e-9
            if rest <= 0:
                raise RuntimeError(f"{b.tag}: the Q arcs carry more than the supply energy of the CLK power run "
                                   f"(slew {s}, MC {mc}: {e_tot * 1e15:.2f} fJ total, {q_arcs * 1e15:.2f} fJ on Q)")
            rise.append(rest * (e_r / e_tot) / M * 1e12)
            fall.append(rest * (1 - e_r / e_tot) / M * 1e12)
        out[None if mc is None else ("MC" if mc else "!MC")] = (np.array(rise), np.array(fall))
        b.log(f"[{b.tag}] CLK pin power (MC {mc}): rise {rise[0] * 1e3:.2f} fJ, fall {fall[0] * 1e3:.2f} fJ per edge at slew {LB.SLEWS[0]} ns"
              + (f"; Q arcs less {e0[0] * 1e15:.2f} fJ (a rising window without a Q edge)" if by_window else ""))
    return out


def _power_groups(groups):
    """internal_power groups of an input pin, on its own slew: {when (None: no condition): (rise_power pJ[],
    None where the pin's rising edge has no power of its own, fall_power pJ[])}."""
    L_ = []
    for when, (rise, fall) in groups.items():
        L_ += ["      internal_power () {"] + ([] if when is None else [f'        when : "{when}";'])
        if rise is not None:
            L_ += LF._table("rise_power", "cedar_power_3", rise, ind="        ")
        L_ += LF._table("fall_power", "cedar_power_3", fall, ind="        ") + ["      }"]
    return L_


# ---------------------------------------------------------------- dividers (div16, presc23)
def divn_check(d, T_ns, vdd, mod, warm=6, nper=3):
    """Q sampled 0.9 period after each rising CLK: valid levels; the sequence after `warm` samples is
    periodic in `mod` over `nper` periods with Q high (for 16: 8 samples, for 3: 1 sample) per period
    and two level changes per period (the ideal divide-by-mod sequence, up to its phase)."""
    e = wave.crossings(d["time"], d["v(clk)"], 0.5 * vdd, True)
    n = nper * mod + 1
    if len(e) < warm + n:
        return False
    bits = _sample(d, "v(q)", e[warm:warm + n] + 0.9 * T_ns * 1e-9, vdd)
    if (bits < 0).any():
        return False
    high = mod // 2 if mod % 2 == 0 else 1
    per = [bits[k:k + mod] for k in range(0, nper * mod, mod)]
    return all(int(p.sum()) == high for p in per) and (bits[mod:] == bits[:-mod]).all() \
        and int((np.diff(bits[:mod + 1]) != 0).sum()) == 2


RIPPLE_WARM, RIPPLE_PER = 16, 3   # ripple divider min_period: input cycles ignored, output periods checked


def ripple_check(d, T_ns, vdd, mod, warm=RIPPLE_WARM, nper=RIPPLE_PER):
    """Ripple divide-by-`mod` (Q delay spans several input periods at high rate, so Q is checked on
    its own edges, the criterion of cedar.char.divn with fewer output periods): after `warm` rising
    CLK edges, `nper` consecutive output periods (rising 50 % crossings of Q) each last `mod` input
    periods within a quarter period, and Q swings above 0.8 VDD within the first half and below
    0.2 VDD within the second half of each output period."""
    t, q = d["time"], d["v(q)"]
    e = wave.crossings(t, d["v(clk)"], 0.5 * vdd, True)
    if len(e) <= warm:
        return False
    qr = wave.crossings(t, q, 0.5 * vdd, True)
    qr = qr[qr >= e[warm]]
    if len(qr) < nper + 1:
        return False
    T = T_ns * 1e-9
    if (np.abs(np.diff(qr[:nper + 1]) / T - mod) > 0.25).any():
        return False
    for k in range(nper):
        hi = (t >= qr[k]) & (t <= qr[k] + mod / 2 * T)
        lo = (t >= qr[k] + mod / 2 * T) & (t <= qr[k + 1])
        if q[hi].max() < 0.8 * vdd or q[lo].min() > 0.2 * vdd:
            return False
    return True


# cedar_presc23: MC is sampled by the SABL control gate when CLK FALLS, and only where the gate's other
# input A (= Q one rising edge earlier) is 1; its effect shows at the next rising edge.  Per test and
# (MC slew, CLK slew) one run from power-up with MC held at the mode's value up to the test:
#   test        mode (MC before)  MC after  Q after the next rising edge if the edge took ...
#   setup_rise  0 (divide by 2)   1         the new MC: 0  (setup passes when it does)
#   setup_fall  1 (divide by 3)   0         the new MC: 1
#   hold_rise   0                 1         the old MC: 1  (hold passes when it keeps the old one)
#   hold_fall   1                 0         the old MC: 0
PRESC_TESTS = {"setup_rise": (0, -1, 0), "setup_fall": (1, -1, 1), "hold_rise": (0, +1, 1), "hold_fall": (1, +1, 0)}
PRESC_REF_EDGES = 9       # reference run (MC constant): rising edges whose Q is read
PRESC_FIRST_K = 3         # the tested falling edge follows rising edge k >= this
PRESC_TMAX_NS = 0.005     # max step of its runs: 36 runs (4 tests x 3 x 3 slews) per bisection step
PRESC_RANGE_NS = 0.8      # bracket +-this (both ends checked; ss, slowest MC and CLK edges: -0.5 ns still passes)


def presc_constraints(b, slews=LB.SLEWS):
    """Setup / hold tables of MC to the falling CLK (cedar_presc23).  A reference run per (mode, CLK
    slew) reads Q after every rising edge E_k; the tested falling edge F_k = E_k + H is the first
    (k >= PRESC_FIRST_K) where Q was 1 after E_(k-1) (the gate's A input is 1) and 0 after E_k.
    Returns (good, bad, ref) with good / bad {(test, i, j): ns} and ref {(mode, j): k}."""
    ref = presc_reference(b, slews)
    keys = [(n, i, j) for n in PRESC_TESTS for i in range(len(slews)) for j in range(len(slews))]
    good, bad = LC.bisect(b, presc_evaluator(b, ref, slews), keys, -PRESC_RANGE_NS, PRESC_RANGE_NS, SETUP_RES_NS)
    return good, bad, ref


def presc_reference(b, slews=LB.SLEWS):
    """{(mode, CLK slew index): k}: the rising edge after which each MC test's falling edge lies."""
    vdd, half = b.vdd, CONSTR_HALF_NS[b.spec["kind"]]
    T = 2 * half
    E = lambda k, cs: LB.TD_NS + 0.5 * cs / (LB.SLEW_HI - LB.SLEW_LO) + k * T
    ref_runs = []
    for mode in (0, 1):
        for j, cs in enumerate(slews):
            run = LB._edge_run(f"ref_{mode}_{j}", f"MC reference mode {mode} CLK slew {cs}", cs, half, half,
                               LB.MINPER_LOAD_PF, PRESC_REF_EDGES + 1, LB.TMAX_TABLE_NS)
            run["extra"] = "\n".join([_src("mc", "mc", mode, [], slews[0], vdd), _q_load()])
            ref_runs.append(run)
    data = b.run(TEMPLATE, ref_runs, ["v(clk)", "v(q)"], sub="mc_reference")
    ref = {}
    for mode in (0, 1):
        for j in range(len(slews)):
            d = data[f"ref_{mode}_{j}"]
            er = _edges(d, vdd)
            q = _sample(d, "v(q)", er[:PRESC_REF_EDGES] + 0.9 * T * 1e-9, vdd)
            ks = [k for k in range(PRESC_FIRST_K, len(q)) if q[k - 1] == 1 and q[k] == 0]
            if not ks or (q < 0).any():
                raise RuntimeError(f"{b.tag}: MC reference (mode {mode}, CLK slew {slews[j]}): Q {q.tolist()} "
                                   f"has no 1 -> 0 step after edge {PRESC_FIRST_K}; {b.wd}/mc_reference")
            ref[(mode, j)] = ks[0]
    return ref


def presc_evaluator(b, ref, slews=LB.SLEWS):
    """evaluate({(test, i, j): offset ns}, label) -> {(test, i, j): passed} of the MC constraint bench: Q
    after rising edge k+1 judged by libconstraint.judge (Q is 0 before it; a test whose Q must rise is
    bounded by its delay in the reference run, MC changed at +PRESC_RANGE_NS, run first for the keys asked)."""
    vdd, half = b.vdd, CONSTR_HALF_NS[b.spec["kind"]]
    T = 2 * half
    E = lambda k, cs: LB.TD_NS + 0.5 * cs / (LB.SLEW_HI - LB.SLEW_LO) + k * T

    def run(x, label, bound):
        """{key: (passed, CLK->Q s or None)} of one step; bound(key): the reference delay (inf: no bound)."""
        runs = []
        for (n, i, j), off in x.items():
            mode, sgn, _ = PRESC_TESTS[n]
            k = ref[(mode, j)]
            r = LB._edge_run(f"{n}_{i}_{j}", f"{label} {n} MC slew {slews[i]} CLK slew {slews[j]}", slews[j],
                             half, half, LB.MINPER_LOAD_PF, k + 2, PRESC_TMAX_NS)
            r["extra"] = "\n".join([_src("mc", "mc", mode, [(E(k, slews[j]) + half + sgn * off, 1 - mode)],
                                          slews[i], vdd), _q_load()])
            runs.append(r)
        data = b.run(TEMPLATE, runs, ["v(clk)", "v(q)", "v(mc)"], sub="constraints")
        out = {}
        for (n, i, j) in x:
            d = data[f"{n}_{i}_{j}"]
            mode, _, want = PRESC_TESTS[n]
            er = _edges(d, vdd)
            k = ref[(mode, j)]
            if len(er) < k + 2:
                raise RuntimeError(f"{b.tag}: MC constraint run {n} {i},{j}: {len(er)} rising CLK edges, not {k + 2}")
            t0 = er[k + 1]
            out[(n, i, j)] = LC.judge(d["time"], d["v(q)"], vdd, t0, t0 + T * 1e-9, t0 + 0.9 * T * 1e-9,
                                      (0, want), bound((n, i, j)))
        return out

    # the reference run: Q valid, switching where it must (no delay bound: this run sets it)
    return LC.referenced(run, PRESC_RANGE_NS, lambda key: bool(PRESC_TESTS[key[0]][2]),
                         lambda bad: f"{b.tag}: MC setup/hold reference run fails at {bad} with MC {PRESC_RANGE_NS} ns "
                                     f"from the falling edge; {b.wd}/constraints")


# the prescaler's state (cedar/views/verilog.py BEHAVIOUR): IQ = Q (xfb), IA = xfa's Q, YB = the control
# gate's evaluated output; rising CLK: IQ <- !IQ & YB, IA <- IQ; falling CLK: YB <- !(IA & MC)
PRESC_STATETABLE = ["    statetable (\"CLK MC\", \"IQ IA YB\") {",
                    '      table : "R - : L - H : H L N, \\',
                    "               R - : L - L : L L N, \\",
                    "               R - : H - - : L H N, \\",
                    "               F H : - H - : N N L, \\",
                    "               F L : - H - : N N H, \\",
                    "               F - : - L - : N N H, \\",
                    "               H - : - - - : N N N, \\",
                    '               L - : - - - : N N N";',
                    "    }"]


FULL_CHECK_MARGIN = 1.15   # the full check's bracket: x this above the short check's pass (must pass)


def full_check_ok(b, P, clk_slew, label=""):
    """One run of the prescaler's full min_period check (the check of cedar.char.divn itself: its plan of 64
    output periods of divide-by-3, MC switched to divide-by-2 for 64, back to 3 for 64, settle cycles after
    each switch; every Q sample on the ideal sequence) at period P ns, CLK of 20-80 % slew clk_slew, the MC
    edges (the axis' first slew) a quarter period after the 50 % point of their rising CLK edge."""
    vdd = b.vdd
    wins, nck, mce = DIVN.plan(b.cell, DIVN.OUT_CYCLES)
    e50 = LB.TD_NS + 0.5 * clk_slew / (LB.SLEW_HI - LB.SLEW_LO)
    ch = [(e50 + (a + 0.25) * P, lvl) for a, lvl in mce[1:]]
    ex = "\n".join([_src("mc", "mc", mce[0][1], ch, LB.SLEWS[0], vdd), _q_load()])
    run = LB._edge_run("chk", f"full check CLK slew {clk_slew} ns {label}", clk_slew, P / 2, P / 2,
                       LB.MINPER_LOAD_PF, nck + 1, P / 100)
    return DIVN.check_samples(b.cell, _one(b, run, ex, [], f"bisect_full_check_s{clk_slew:g}"), 1e9 / P, vdd)


def _full_check_min_period(b, per3, fail3, clk_slew):
    """The prescaler's min_period from full_check_ok at CLK slew clk_slew.  Bracket from the short check's
    result: FULL_CHECK_MARGIN x its pass must pass (widened up to three times), its failing period must
    fail; then the same geometric bisection."""
    ok = lambda P, label: full_check_ok(b, P, clk_slew, label)

    hi = per3 * FULL_CHECK_MARGIN
    for _ in range(3):
        if ok(hi, f"upper end {hi:.4f} ns"):
            break
        hi *= FULL_CHECK_MARGIN
    else:
        raise RuntimeError(f"{b.tag}: the full check fails up to {hi:.4f} ns")
    if ok(fail3, f"lower end {fail3:.4f} ns"):
        raise RuntimeError(f"{b.tag}: the full check passes at {fail3:.4f} ns, where the short one failed")
    good, bad, _ = LB.bisect_geometric(b, f"min_period full check CLK slew {clk_slew} ns", hi, fail3, ok)
    return good, bad


def divn_check_plan(b):
    """(warm input cycles, output periods checked, input cycles run) of the dividers' short min_period check;
    a ripple counter gets one more output period for its output delay (several input periods at high rate)."""
    mod = b.spec["mod"]
    if b.spec.get("ripple", False):
        return RIPPLE_WARM, RIPPLE_PER, RIPPLE_WARM + (RIPPLE_PER + 1) * mod + 2
    return DIVN_CHECK_WARM, DIVN_CHECK_PER, DIVN_CHECK_WARM + DIVN_CHECK_PER * mod + 2


def divn_period_ok(b, P, slew, label=""):
    """One run of a divider's short min_period check at period P ns, CLK 20-80 % slew `slew` (MC held at the
    spec's value, its slew the axis' first), Q on MINPER_LOAD_PF: ripple_check or divn_check."""
    vdd, mod, mc = b.vdd, b.spec["mod"], b.spec["mc"]
    warm, nper, nck = divn_check_plan(b)
    extra = "\n".join([_src("mc", "mc", mc, [], LB.SLEWS[0], vdd) if mc is not None else "", _q_load()])
    run = LB._edge_run("chk", f"min_period CLK slew {slew} ns {label}", slew, P / 2, P / 2, LB.MINPER_LOAD_PF, nck, P / 100)
    d = _one(b, run, extra, [], f"bisect_min_period_s{slew:g}")
    return ripple_check(d, P, vdd, mod, warm, nper) if b.spec.get("ripple", False) else divn_check(d, P, vdd, mod, warm, nper)


def char_divn(b):
    from cedar.views.verilog import BEHAVIOUR
    vdd, half, mod = b.vdd, b.spec["half_ns"], b.spec["mod"]
    mc = b.spec["mc"]
    s0 = LB.SLEWS[0]
    T = 2 * half
    mc_src = lambda: _src("mc", "mc", mc, [], s0, vdd) if mc is not None else ""
    extra = lambda T_: "\n".join([mc_src(), _q_load()])
    r = _divn_tables(b, extra(T))
    r["clkpow"] = _clock_power(b, r, lambda mc_: "\n".join(
        [_src("mc", "mc", mc_, [], s0, vdd) if mc_ is not None else "", _q_load()]))
    if mc is not None:
        # MC capacitance: MC toggled mid low phase with CLK running (dividing by 3 / 2); window 0.4 half
        tr = s0 / (LB.SLEW_HI - LB.SLEW_LO)
        tm = [LB.TD_NS + k * T + 1.5 * half for k in (3, 6, 9, 12)]
        ch = [(t, (mc + 1 + i) % 2) for i, t in enumerate(tm)]
        ex = "\n".join([_src("mc", "mc", mc, ch, s0, vdd), _q_load()])
        d = b.run(TEMPLATE, [LB._edge_run("mccap", "MC capacitance", s0, half, half, LB.LOADS[0], 14, LB.TMAX_TABLE_NS)],
                  ["v(clk)", "v(q)", "i(vmc)"], sub="mccap", extra=ex)["mccap"]
        r["mccap_rise"], r["mccap_fall"] = _pin_cap(
            d, "mc", vdd, [((t - tr) * 1e-9, (t + 0.4 * half) * 1e-9, v == 1) for t, v in ch])
    ripple = b.spec.get("ripple", False)
    warm, nper, nck = divn_check_plan(b)
    floor = s0 / (LB.SLEW_HI - LB.SLEW_LO)

    def search(s):
        """The short check's min_period at CLK slew s (both ends checked)."""
        ok = lambda P, label: divn_period_ok(b, P, s, label)
        if not ok(T, f"upper end {T:g} ns"):
            raise RuntimeError(f"{b.tag}: min_period at CLK slew {s} ns fails at the upper end {T:g} ns")
        good, bad, _ = LB.bisect_geometric(b, f"min_period CLK slew {s} ns", T, 2 * floor, ok)
        if bad <= 2 * floor * (1 + 1e-9):
            raise RuntimeError(f"{b.tag}: min_period search at CLK slew {s} ns never failed")
        return good, bad

    # at every CLK slew of the axis; the largest passing value holds for any slew STA allows
    lims = {"min_period": LB.limit_over_slews(search, "min_period", LB.SLEWS, b.log)}
    per, per_bad = lims["min_period"]["value"], lims["min_period"]["fail"]
    if b.spec.get("full_check"):       # the long check at the slew where the short one needs most
        per, per_bad = _full_check_min_period(b, per, per_bad, lims["min_period"]["slew"])
        lims["min_period"].update(value=per, fail=per_bad, fail_slew=lims["min_period"]["slew"], full_check=(per, per_bad))
    # the written value re-run at every slew (the short check), raised until all pass
    LB.verify_over_slews(lims["min_period"], "min_period", lambda x, s: divn_period_ok(b, x, s, f"verify {x:.4f} ns"),
                         LB.SLEWS, b.log)
    per, per_bad = lims["min_period"]["value"], lims["min_period"]["fail"]
    r.update(min_period=per, min_period_fail=per_bad, kind="tspc_divn", limits=lims)
    pins = ("CLK", "Q")
    r["leak_when"] = [(_when(pins, st), p) for st, p in sorted(r["leak_states"].items())]
    B = []
    if mc is not None:      # the prescaler: its state as a statetable, MC timed to the falling CLK
        r["constr"], r["constr_fail"], r["mc_ref"] = presc_constraints(b)
        n = len(LB.SLEWS)
        B += PRESC_STATETABLE
    B += _clk_pin(r, _power_groups(r["clkpow"]))
    if mc is not None:
        B += _in_pin("MC", r["mccap_rise"], r["mccap_fall"], LC.groups("CLK", ("falling", "falling"), r["constr"], n, n))
    B += _q_pin(r, "IQ" if mc is not None else None)
    r["body"] = B
    cell = b.cell
    desc = [f"Bench tests/cases/lib_tspc.cir: CLK from an ideal PWL source (linear edges, 20-80 % slew =",
            "index_1), Q loaded by an ideal capacitor (index_2)" + (f", MC held at {mc} (divide by {mod})." if mc is not None else "."),
            f"Tables: a pre-run (cycles of {DIVN_PRE_NS:g} ns, slew {LB.SLEWS[0]} ns, load {LB.LOADS[0]} pF) gives the",
            f"first two rising CLK edges (from the 3rd) after which Q changes, here edges {r['edges'][0]} and {r['edges'][1]} (one Q rise, one",
            f"Q fall).  Table runs clock the counter with {b.spec.get('fast_ns', DIVN_FAST_NS):g} ns cycles (slew {LB.SLEWS[0]} ns) and make those two edges slow:",
            f"the table slew, low {DIVN_SLOW_NS:g} ns before, high {DIVN_SLOW_NS:g} ns and low {DIVN_SLOW_NS:g} ns after; Q must change",
            "after exactly these edges.  Each Q edge timed (50 % -> 50 %) from its CLK edge, transitions 20-80 %;",
            f"max step {b.spec['tmax_ns'] * 1e3:g} ps.",
            *(([f"Internal energy: VDD x supply charge in the {DIVN_SLOW_NS:g} ns after the start of that edge - leakage - (Q rising)",
                "C VDD^2 - the energy of a rising CLK window in which Q does not move (below: the CLK pin's).",
                f"CLK pin internal power: a steady clock of {b.spec['clkpow_ns']:g} ns per CLK slew" + (" and MC state (when MC / !MC)" if mc is not None else "")
                + f", {LB.LOADS[0]} pF on Q: over {CLKPOW_OUT_PERIODS} output periods cut into windows from the start",
                "of each CLK edge to the start of the next, leakage x time removed: the mean rising window without a Q edge"
                + (" (MC 1)" if mc is not None else "") + " is what the Q",
                "arcs carry less; per input cycle, rise_power = the rising windows' energy less the Q arcs' and C VDD^2 per",
                "rising Q, fall_power = the falling windows' energy."]) if r["clkpow_by_window"] else
              [f"Internal energy: VDD x supply charge in the {DIVN_SLOW_NS:g} ns after that edge - leakage - (Q rising) C VDD^2.",
               f"CLK pin internal power: a steady clock of {b.spec['clkpow_ns']:g} ns per CLK slew" + (" and MC state (when MC / !MC)" if mc is not None else "")
               + f", {LB.LOADS[0]} pF on Q: over {CLKPOW_OUT_PERIODS} output periods the",
               "supply energy - the Q arcs' internal energy and C VDD^2 per rising Q - leakage x time, per input cycle, split",
               "between the rising and the falling CLK edge as the supply energy of the half periods after them (cut into",
               "windows from the start of each CLK edge, a rising window would draw less than the Q arcs at this period:",
               "the edges cannot be told apart on this run)."]),
            "CLK capacitance: CLK source charge over the phase after each edge (fast and slow) / VDD, first table run"
            + (" ; MC: MC source charge over its edges (toggled mid low phase, CLK running) / VDD." if mc is not None else "."),
            "Leakage: CLK held high and low (the hold and windows below), per state (CLK, Q) seen, mean.",
            f"min_period: geometric bisection to {(LB.BISECT_RATIO - 1) * 100:g} % at EVERY CLK slew of the axis (a pulse narrower than the",
            f"edge is a triangle through its 50 % points), load {LB.MINPER_LOAD_PF} pF, {nck} cycles, step P/100; written: the largest",
            "passing value over the slews (STA applies one limit to any CLK slew up to max_transition), re-run at every slew",
            f"with the short check and raised by {(LB.BISECT_RATIO - 1) * 100:g} % steps until it passes at all of them;",
            *([f"pass (ripple counter, criterion of cedar.char.divn on {nper} output periods): after {warm} input",
               f"cycles, {nper} consecutive output periods (rising 50 % Q crossings) each last {mod} input periods",
               "within a quarter period, Q above 0.8 VDD in the first and below 0.2 VDD in the second half of each."]
              if ripple else
              [f"pass = Q sampled 0.9 period after each rising CLK valid and following the divide-by-{mod}",
               f"sequence (periodic, {mod // 2 if mod % 2 == 0 else 1} high of {mod}) for {nper} output periods after {warm} input cycles;",
               f"then, from {FULL_CHECK_MARGIN:g} x that pass (checked) down to its failing period (checked), the check of",
               f"cedar.char.divn itself: {DIVN.OUT_CYCLES} output periods of divide-by-3, MC switched to divide-by-2 for "
               f"{DIVN.OUT_CYCLES}, back to 3 for",
               f"{DIVN.OUT_CYCLES} ({DIVN.SETTLE} settle cycles after each switch, MC edges a quarter period after a rising CLK),"
               " every sample on the",
               "ideal sequence of its segment."]
              if b.spec.get("full_check") else
              [f"pass = Q sampled 0.9 period after each rising CLK valid and following the divide-by-{mod}",
               f"sequence (periodic, {mod // 2 if mod % 2 == 0 else 1} high of {mod}) for {nper} output periods after {warm} input cycles."]),
            *LB.slew_limits_desc({("min_period (per slew: the short check)" if b.spec.get("full_check") else "min_period"):
                                  lims["min_period"]}),
            *([f"  the full check at CLK slew {lims['min_period']['slew']:g} ns: passes at {lims['min_period']['full_check'][0]:.4g} ns, "
               f"fails at {lims['min_period']['full_check'][1]:.4g} ns."] if b.spec.get("full_check") else []),
            *(constraint_desc(r, "MC", "falling", CONSTR_HALF_NS["tspc_divn"], PRESC_RANGE_NS, PRESC_TMAX_NS,
                              ["runs from power-up, MC held at the mode's value (0: divide by 2, 1: divide by 3) and",
                               "changed once around the falling CLK edge F_k after rising edge k, the first k >= "
                               f"{PRESC_FIRST_K} where a",
                               "reference run with MC constant shows Q 1 after edge k-1 and 0 after edge k (the control",
                               "gate's A input is 1 at F_k, so MC decides); Q after edge k+1 is the level that follows",
                               "from the new MC (setup) or the old MC (hold): it rises (setup fall, hold rise) or stays 0.",
                               *LC.criterion_lines(PRESC_RANGE_NS),
                               "State: statetable of IQ (= Q), IA and YB, the state of each child as in the Verilog model",
                               "(cedar/views/verilog.py BEHAVIOUR); Q function IQ."]) if mc is not None else
              [("No ff group: the cell's Verilog is behavioural (cedar/views/verilog.py BEHAVIOUR)."
                if cell in BEHAVIOUR else "No ff group: the cell's Verilog is structural (child cells carry the state).")]),
            "Not modelled: no reset (the power-up state is unknown); internal nodes are dynamic."]
    return r, desc


# ---------------------------------------------------------------- ctl slice (combinational)
COMB_ARCS = {  # input: (other inputs held, outputs that follow it)
    "A": ({"B": 0, "MC": 1}, ("DB", "YB")),
    "MC": ({"B": 0, "A": 1}, ("DB", "YB")),
    "B": ({"A": 0, "MC": 0}, ("DB",)),
}
COMB_OUTS = ("DB", "YB")
COMB_INS = ("A", "B", "MC")


def _comb_runs(b, slews, loads):
    """One run per (input, direction, slew, load): CLK high (pre-charge) 1 ns then low; the
    tested input switches COMB_T_IN_NS after CLK has fallen (evaluate phase), others held."""
    vdd = b.vdd
    out = {}
    for x, (held, outs) in COMB_ARCS.items():
        for rise in (1, 0):
            runs = []
            for i, s in enumerate(slews):
                for j, c in enumerate(loads):
                    run = LB._edge_run(f"{x}_{rise}_{i}_{j}", f"{x} {'rise' if rise else 'fall'} slew {s} load {c}",
                                      LB.SLEWS[0], 1.0, 5.0, c, 1, LB.TMAX_TABLE_NS)
                    run["params"]["tin"] = s
                    runs.append(run)
            # input slew differs per run: one session per (input, direction) with the source written
            # from a parameter-free PWL per run is not possible, so the slews go in separate sessions
            for i, s in enumerate(slews):
                t_in = LB.TD_NS + LB.SLEWS[0] / (LB.SLEW_HI - LB.SLEW_LO) + 1.0 + COMB_T_IN_NS
                srcs = [_src(p.lower(), p.lower(), held.get(p, 1 - rise) if p != x else 1 - rise,
                             [(t_in, rise)] if p == x else [], s if p == x else LB.SLEWS[0], vdd) for p in COMB_INS]
                extra = "\n".join(srcs + [f"CL{o} {o.lower()} 0 {{cl}}" for o in COMB_OUTS])
                sub = [r for r in runs if r["name"].startswith(f"{x}_{rise}_{i}_")]
                for r in sub:
                    r["tstop"] = (t_in + 3.0) * 1e-9
                d = b.run(TEMPLATE, sub, ["v(clk)", "v(db)", "v(yb)", "v(a)", "v(b)", "v(mc)", "i(vdut)",
                                          f"i(v{x.lower()})"], sub=f"comb_{x}_{rise}_{i}", extra=extra)
                for r in sub:
                    out[r["name"]] = (d[r["name"]], t_in)
    return out


def char_comb(b, slews=None, loads=None):
    vdd = b.vdd
    slews, loads = slews or LB.SLEWS, loads or LB.LOADS
    data = _comb_runs(b, slews, loads)
    shape = (len(slews), len(loads))
    tabs = {}
    caps = {}
    leak = {}
    for x, (held, outs) in COMB_ARCS.items():
        for o in outs:
            tabs[(x, o)] = {k: np.zeros(shape) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for rise in (1, 0):
            for i, s in enumerate(slews):
                for j, c in enumerate(loads):
                    d, t_in = data[f"{x}_{rise}_{i}_{j}"]
                    t = d["time"]
                    tx = wave.crossings(t, d[f"v({x.lower()})"], 0.5 * vdd, bool(rise))
                    tx = tx[tx > (t_in - 1) * 1e-9][0]
                    for o in outs:
                        orise = not rise         # both outputs invert their inputs
                        to = wave.crossings(t, d[f"v({o.lower()})"], 0.5 * vdd, orise)
                        to = to[to > tx]
                        if not len(to) or to[0] - tx > 2e-9:
                            raise RuntimeError(f"{b.tag}: {o} did not {'rise' if orise else 'fall'} after {x} "
                                               f"{'rose' if rise else 'fell'} (slew {s}, load {c}); {b.wd}")
                        k = "rise" if orise else "fall"
                        tabs[(x, o)][f"cell_{k}"][i, j] = (to[0] - tx) * 1e9
                        tabs[(x, o)][f"{k}_transition"][i, j] = LB._transition(t, d[f"v({o.lower()})"], to[0], vdd, orise)
                    if i == 0 and j == 0:
                        tr = s / (LB.SLEW_HI - LB.SLEW_LO)
                        q = wave.integrate(t, -d[f"i(v{x.lower()})"], tx - tr * 1e-9, tx + 1.0e-9) / vdd
                        caps.setdefault(x, {})[rise] = (q if rise else -q) * 1e12
                        # quiet windows: before the input edge and at the end (CLK low, evaluate)
                        for t0, t1 in ((tx - 0.4e-9, tx - 0.2e-9), (t[-1] - 0.4e-9, t[-1] - 0.2e-9)):
                            st = tuple(int(_sample(d, f"v({p.lower()})", [t1], vdd)[0]) for p in COMB_INS)
                            leak.setdefault(st, []).append(vdd * wave.integrate(t, -d["i(vdut)"], t0, t1) / (t1 - t0))
    leak = {k: float(np.mean(v)) for k, v in leak.items()}
    return dict(tabs=tabs, caps=caps, leak_states=leak, leak=float(np.mean(list(leak.values()))))


def char_ctl(b):
    r = char_comb(b)
    # CLK pin capacitance: CLK source charge over its edges in the first A run
    r["kind"] = "tspc_comb"
    r["leak_when"] = [("!CLK&" + _when(COMB_INS, st), p) for st, p in sorted(r["leak_states"].items())]
    B = ["    pin (CLK) {", "      direction : input;", "    }"]
    for p in COMB_INS:
        B += _in_pin(p, r["caps"][p][1], r["caps"][p][0])
    fn = {"DB": "!(B | (A & MC))", "YB": "!(A & MC)"}
    for o in COMB_OUTS:
        B += [f"    pin ({o}) {{", "      direction : output;", f'      function : "{fn[o]}";',
              f"      max_capacitance : {LF._fmt(LB.LOADS[-1])};"]
        for (x, oo), tab in r["tabs"].items():
            if oo == o:
                B += _arc(x, "combinational", tab)[:3] + ["        timing_sense : negative_unate;"] + _arc(x, "combinational", tab)[3:]
        B += ["    }"]
    r["body"] = B
    desc = ["OUTPUTS VALID ONLY WHILE CLK IS LOW: the A&MC term is a SABL dynamic AND that evaluates while",
            "CLK is low and pre-charges while CLK is high; this Liberty describes the evaluate phase only",
            "(CLK is listed as an input without arcs, its capacitance is not characterised).",
            "Bench tests/cases/lib_tspc.cir: CLK high 1 ns (pre-charge) then low; the tested input",
            f"(ideal PWL, 20-80 % slew = index_1) switches {COMB_T_IN_NS:g} ns after CLK has fallen, the other",
            "inputs held at the sensitising values (A: B=0 MC=1; MC: B=0 A=1; B: A=0 MC=0); DB and YB",
            "each loaded by an ideal capacitor (index_2).  Delays 50 % -> 50 %, transitions 20-80 %.",
            "Pin capacitance: input source charge over its edge (edge start to 1 ns after) / VDD.",
            "Leakage: supply power in quiet windows with CLK low, per input state seen, mean.",
            "Not modelled: internal power; CLK arcs; behaviour while CLK is high."]
    return r, desc


# ---------------------------------------------------------------- re-simulation of one arc
MODEL = {
    "tspc_dff": ("Modelled: ff (IQ, IQN) next_state D clocked on rising CLK; CLK->Q rising_edge NLDM arc and "
                 "internal power; CLK and D capacitance; setup_rising / hold_rising on D; CLK min_period "
                 "and min_pulse_width; leakage per state.",),
    "tspc_divn": ("Modelled: CLK->Q rising_edge NLDM arc, internal power, pin capacitances, leakage, CLK "
                  "min_period; the prescaler (an MC pin): its state as a statetable, Q function IQ, MC setup / "
                  "hold tables to the falling CLK; the divide-by-16: no state group (the Verilog model carries it).",),
    "tspc_comb": ("Modelled: combinational DB = !(B | (A & MC)), YB = !(A & MC) with NLDM arcs from A, B, MC "
                  "(evaluate phase, CLK low), pin capacitances of A, B, MC, leakage per state.",),
}


# kind -> characterise(bench) -> (result, bench description): read by cedar.views.liberty's table
RECIPES = {"tspc_dff": char_dff, "tspc_divn": char_divn, "tspc_comb": char_ctl}
