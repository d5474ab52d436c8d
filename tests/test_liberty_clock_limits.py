"""The single-clock cells' CLK limits of their Liberty files (the dividers and tspc_dff: min_period and,
where stated, min_pulse_width): the committed value passes the recipe's check at every CLK slew of the
axis, and the failing value the regeneration recorded just under it (within 10 %) fails, re-run on the
bench that measured it (the extracted netlist, the same corner).  The failing values come from the
recorded regeneration (its measured.json in views/lib/record, `make librecord`; tests/test_librecord.py
checks the record).
One of the three files of limits (tests/limits.py)."""
from __future__ import annotations

import pytest

from cedar.views import libbench as LB
from cedar.views import libfile as LF
from cedar.views import liberty_div2 as L2
from cedar.views import liberty_tspc as LT
from cedar.views.lef import all_cells
from cedar.views.librecord import measured

from limits import CORNERS, PAST, REPO  # noqa: E402 (tests/)

CLOCKED = [c for c in all_cells() if c in {**L2.SPECS, **LT.SPECS}]


def committed_clk_limits(cell, corner):
    """{name: ns} of the committed CLK limits: min_period, and min_pulse_width high / low where stated."""
    lib = LF.read(REPO / "views" / "lib" / f"{cell}_{corner}.lib")
    clk = lib.cell(cell).one("pin", "CLK")
    out = {"min_period": float(clk.get("min_period"))}
    for t in clk.sub("timing"):
        if t.get("timing_type") == "min_pulse_width":
            val = lambda g: float(g.attrs["values"][0][0].strip('"'))
            out.update(min_pulse_width_high=val(t.one("rise_constraint")), min_pulse_width_low=val(t.one("fall_constraint")))
    return out


def limit_checks(cell, b):
    """(at(what, x, slew) -> passed: the recipe's own check, strict(what, x, slew): the check that wrote the
    value) of a single-clock cell; for the prescaler the short check and its full 64-period check."""
    if cell in L2.SPECS:
        f = lambda what, x, s: L2.limit_ok(b, what, x, s, "limit test")
        return f, f
    if LT.SPECS[cell]["kind"] == "tspc_dff":
        f = lambda what, x, s: LT.dff_limit_ok(b, what, x, s, "limit test")
        return f, f
    short = lambda what, x, s: LT.divn_period_ok(b, x, s, "limit test")
    if LT.SPECS[cell].get("full_check"):
        return short, lambda what, x, s: LT.full_check_ok(b, x, s, "limit test")
    return short, short


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CLOCKED)
def test_clock_limits_hold_at_every_slew(cell, corner, tmp_path):
    """STA applies one min_period / min_pulse_width to a clock of any slew up to max_transition: each committed
    limit passes the recipe's check at every CLK slew of the axis; the failing value the regeneration
    recorded just under it (its measured.json: within 10 % of the limit) fails at its slew, with the check
    that wrote the limit (the prescaler's full one).  (Near its limit a cell can pass again below a failing
    width, the clock pulse only partly reaching the rails: the failing case is the one measured, not a
    fixed fraction under.)"""
    lims = committed_clk_limits(cell, corner)
    rec = measured(cell, corner)["clock_limits"]
    assert set(rec) == set(lims), (sorted(rec), sorted(lims))
    b = LB.Bench(cell, corner, {**L2.SPECS, **LT.SPECS}[cell], workdir=tmp_path)
    at, strict = limit_checks(cell, b)
    for what, v in lims.items():
        assert float(rec[what]["value"]) == pytest.approx(v, rel=1e-4), (what, rec[what]["value"], v)
        fail, s_fail = float(rec[what]["fail"]), float(rec[what]["fail_slew"])
        assert (1 - PAST) * v <= fail < v, f"{what}: recorded failing value {fail} ns not within 10 % under {v} ns"
        fails = [s for s in LB.SLEWS if not at(what, v, s)]
        assert not fails, f"{what} {v} ns: the check fails at CLK slew(s) {fails}"
        if strict is not at:
            assert strict(what, v, float(rec[what]["slew"])), f"{what} {v} ns: the full check fails"
        assert not strict(what, fail, s_fail), f"{what}: {fail} ns (recorded failing) passes at CLK slew {s_fail}"
