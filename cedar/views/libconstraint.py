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
"""
from __future__ import annotations

from cedar.views import libfile as LF

TEMPLATE = LF.CONSTRAINT_TEMPLATE      # written in every file's header by cedar.views.libfile
TESTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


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
