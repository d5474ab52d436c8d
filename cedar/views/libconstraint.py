"""Setup / hold constraint tables (one measurement kind, shared by the recipes that time a data input
against a clock edge): a linear bisection of the data-edge offset, for every test, constrained-pin
slew and related-pin slew at once, one ngspice session per step; and the Liberty groups that carry
the result (3 x 3 tables, template cedar_constraint_3x3 of cedar.views.libfile: constrained_pin_transition x
related_pin_transition).

The recipe supplies `evaluate(offsets)`: offsets {(test, i, j): ns} -> {(test, i, j): passed}, which
renders and runs the benches of one step (all keys in one session) and judges each key on its own.
A test is named '<setup|hold>_<rise|fall>' (the data edge); the offset is measured so that a larger
value passes (setup: the data edge that much BEFORE the clock edge; hold: that much AFTER it), so the
passing end of each bracket is the constraint written and the failing end lies one resolution past it.

One criterion judges every test of every sequential cell (`judge`): an output the clock edge must change
crosses 50 % towards its new level within (1 + constraint_pushout of docs/spec.md) x its delay in the
reference run (the same test with the data change at the passing end of its bracket, far from the edge),
an output that must keep its level never crosses 50 % in the window, and both are at valid levels at the
sample point: at a written setup or hold the CLK->Q of the Liberty's table still holds within that bound.
"""
from __future__ import annotations

from cedar import spec
from cedar.views import libfile as LF

TEMPLATE = LF.CONSTRAINT_TEMPLATE      # written in every file's header by cedar.views.libfile
TESTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
PUSHOUT = spec.value("constraint_pushout")   # fraction: a delay at most (1 + this) x the reference one
VALID_LO, VALID_HI = 0.2, 0.8                # valid levels at the sample point (fractions of VDD)


def crossing(t, v, vdd, t0, t1, rising):
    """First 50 % crossing of v (a waveform on times t, s) in direction `rising` in (t0, t1), or None."""
    from cedar.sim import wave
    c = wave.crossings(t, v, 0.5 * vdd, rising)
    c = c[(c > t0) & (c < t1)]
    return float(c[0]) if len(c) else None


def in_time(delay, reference):
    """A delay (any unit; None: the output never got there) within (1 + PUSHOUT) x the reference delay.
    A missing or non-positive reference is an error: the reference run must have switched."""
    if reference is None or not reference > 0:
        raise ValueError(f"reference delay {reference!r}: the reference run did not switch the output")
    return delay is not None and delay <= (1 + PUSHOUT) * reference


def judge(t, v, vdd, t_edge, t_end, t_sample, want, reference):
    """The verdict of one test on one output v (times t, s): want = (level before, level after) 0/1.  An
    output that must change crosses 50 % towards `after` in (t_edge, t_end) within (1 + PUSHOUT) x
    `reference` (its delay in s from t_edge in the reference run); one that must keep its level never
    crosses 50 % in (t_edge, t_end); either is at its valid level at t_sample.  Returns (passed, delay s
    or None)."""
    import numpy as np
    before, after = want
    lv = float(np.interp(t_sample, t, v))
    valid = lv > VALID_HI * vdd if after else lv < VALID_LO * vdd
    if before != after:
        tq = crossing(t, v, vdd, t_edge, t_end, bool(after))
        dl = None if tq is None else tq - t_edge
        return bool(valid and in_time(dl, reference)), dl
    away = crossing(t, v, vdd, t_edge, t_end, not after)
    return bool(valid and away is None), None


def referenced(run, reference_ns, must_switch, error):
    """evaluate(x, label) -> {key: passed} of a recipe's constraint bench from its run(x, label, bound) ->
    {key: (passed, delay s or None)}, bound(key) being the key's reference delay: the reference run (every
    key asked for the first time at reference_ns, no delay bound) goes first; a key whose reference run
    fails, or gives no delay where must_switch(key), stops with RuntimeError(error(keys)).  The reference
    delays are kept on evaluate.reference."""
    import math
    delays = {}

    def evaluate(x, label):
        need = [key for key in x if key not in delays]
        if need:
            got = run({key: reference_ns for key in need}, "setup/hold reference", lambda key: math.inf)
            bad = [key for key, (ok, dl) in got.items() if not ok or (must_switch(key) and dl is None)]
            if bad:
                raise RuntimeError(error(bad))
            delays.update({key: dl for key, (_, dl) in got.items()})
        return {key: ok for key, (ok, _) in run(x, label, delays.__getitem__).items()}

    evaluate.reference = delays
    return evaluate


def criterion_lines(reference_ns, arc="CLK->Q"):
    """Header lines stating the criterion (the reference run's data change `reference_ns` from the edge;
    arc: the delay tables the bound keeps)."""
    return [f"criterion (every sequential cell): an output the edge must change crosses 50 % within {1 + PUSHOUT:g} x its",
            f"delay in a reference run (the data change {reference_ns:g} ns from the edge, the bracket's passing end),",
            "an output that must keep its level never crosses 50 %, and each is at a valid level (< 20 % / > 80 %",
            f"VDD) at the sample point: at the written value the {arc} of the tables holds within that bound."]


def bisect(b, evaluate, keys, lo_ns, hi_ns, res_ns, what="setup/hold"):
    """Linear bisection of every key in `keys` between hi_ns (must pass) and lo_ns (must fail), both
    ends checked first (a bracket that does not hold stops with an error naming the keys), until every
    bracket is narrower than res_ns.  Returns (good, bad): {key: ns} passing / failing ends."""
    good = {k: hi_ns for k in keys}
    bad = {k: lo_ns for k in keys}
    ok = evaluate(dict(bad), f"{what} lower end {lo_ns:g} ns")
    wrong = [k for k in keys if ok[k]]
    if wrong:
        raise RuntimeError(f"{b.tag}: {what} search: {wrong} pass at the lower end {lo_ns:g} ns")
    ok = evaluate(dict(good), f"{what} upper end {hi_ns:g} ns")
    wrong = [k for k in keys if not ok[k]]
    if wrong:
        raise RuntimeError(f"{b.tag}: {what} search: {wrong} fail at the upper end {hi_ns:g} ns")
    return narrow(b, evaluate, keys, good, bad, res_ns, what)


def narrow(b, evaluate, keys, good, bad, res_ns, what="setup/hold"):
    """The steps of a linear bisection whose brackets hold ({key: ns} passing / failing ends, per key):
    every open bracket halved in one evaluate call until every one is narrower than res_ns."""
    n = 0
    while keys and max(good[k] - bad[k] for k in keys) > res_ns:
        n += 1
        open_ = [k for k in keys if good[k] - bad[k] > res_ns]
        mid = {k: 0.5 * (good[k] + bad[k]) for k in open_}
        ok = evaluate(mid, f"{what} step {n} ({len(open_)} brackets)")
        for k in open_:
            (good if ok[k] else bad)[k] = mid[k]
        b.log(f"[{b.tag}] {what} step {n}: {len(open_)} open, widest {max(good[k] - bad[k] for k in keys) * 1e3:.1f} ps")
    return good, bad


def tables(values, test, ni, nj):
    """{(test, i, j): ns} -> the ni x nj table of one test."""
    return [[values[(test, i, j)] for j in range(nj)] for i in range(ni)]


def groups(related, edges, good, ni, nj, ind="      ", swap=False):
    """The setup and hold timing groups of a data pin against clock pin `related`; edges = (setup edge,
    hold edge), each 'rising' or 'falling' (the clock edge each is measured to).  rise_constraint from the
    rising data edge's tests, fall_constraint from the falling one's (swap: the other way round, for the
    complement pin of a dual-rail pair), each a table over the data slew (and the clock slew if nj > 1)."""
    tmpl = TEMPLATE if nj > 1 else LF.CONSTRAINT_TEMPLATE_1D
    L = []
    for kind, edge in zip(("setup", "hold"), edges):
        L += [f"{ind}timing () {{", f'{ind}  related_pin : "{related}";', f"{ind}  timing_type : {kind}_{edge};"]
        for key, e in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            test = f"{kind}_{({'rise': 'fall', 'fall': 'rise'}[e] if swap else e)}"
            tab = tables(good, test, ni, nj)
            L += LF._table(key, tmpl, tab if nj > 1 else [[row[0] for row in tab]], ind=ind + "  ")
        L.append(f"{ind}}}")
    return L
