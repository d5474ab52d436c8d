"""Every constraint and clock limit of the library's Liberty files at its limit: re-run on the bench that
measured it (the extracted netlist, the same corner), the committed value passes and a value just past
it fails: the setup / hold at the tables' first point (lowest data and clock slew) minus 10 % of its size
(at least the bisection resolution), each of the four tests (setup / hold of a rising and of a falling data
edge) judged on its own; the generator's min_period and min_pulse_width times 0.9.

    tspc_dff D      setup / hold to the rising CLK (3 x 3 tables)
    presc23 MC      setup / hold to the falling CLK (3 x 3 tables; the runs start from power-up and place
                    the test at the edge the regeneration's reference run chose)
    tdpl/crtdpl_inv A, A_B setup to the rising EVAL, hold to the falling EVAL (1 x 3 tables; phases as
                    the regeneration recorded them from the extracted generator)
    clkgen3 CLK     min_period, min_pulse_width high / low (the phase check of the valid range)
    dividers, tspc_dff CLK  min_period (and min_pulse_width): the committed value passes at every CLK slew of
                    the axis; the failing value recorded just under it (within 10 %) fails

The reference run and the phase pattern come from the recorded regeneration
(its measured.json in views/lib/record, `make librecord`; tests/test_librecord.py checks the record)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from cedar.views import librecord
from cedar.views import libbench as LB
from cedar.views import libfile as LF
from cedar.views import liberty_div2 as L2
from cedar.views import liberty_dualrail as D
from cedar.views import liberty_tspc as LT
from cedar.views.lef import all_cells

REPO = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss")
PAST = 0.10          # the failing case lies 10 % of the value past it


def committed_constraints(cell, corner, pin, related, kinds):
    """{test: ns} of the committed Liberty at the first table point: test = '<setup|hold>_<rise|fall>'
    (the data edge of rise_constraint / fall_constraint)."""
    lib = LF.read(REPO / "views" / "lib" / f"{cell}_{corner}.lib")
    p = lib.cell(cell).one("pin", pin)
    out = {}
    for t in p.sub("timing"):
        tt = t.get("timing_type")
        if t.get("related_pin") != related or tt not in kinds:
            continue
        for key, e in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            out[f"{tt.split('_')[0]}_{e}"] = LF.table_lookup(lib, t.one(key), LB.SLEWS[0], 0, LB.SLEWS[0])
    assert sorted(out) == ["hold_fall", "hold_rise", "setup_fall", "setup_rise"], (cell, corner, pin, out)
    return out


def past(v, res):
    return v - max(PAST * abs(v), res)


def measured(cell, corner):
    return librecord.measured(cell, corner)


def judge(evaluate, values, keyf, res):
    """(at the value: {test: passed}, just past it: {test: passed})."""
    at = evaluate({keyf(n): v for n, v in values.items()}, "at the committed value")
    beyond = evaluate({keyf(n): past(v, res) for n, v in values.items()}, "10 % past the committed value")
    return {n: at[keyf(n)] for n in values}, {n: beyond[keyf(n)] for n in values}


@pytest.mark.parametrize("corner", CORNERS)
def test_tspc_dff_d_constraints_at_their_limit(corner, tmp_path):
    cell = "cedar_tspc_dff"
    assert cell in all_cells()
    vals = committed_constraints(cell, corner, "D", "CLK", ("setup_rising", "hold_rising"))
    b = LB.Bench(cell, corner, LT.SPECS[cell], workdir=tmp_path)
    inside, beyond = judge(LT.dff_evaluator(b), vals, lambda n: (n, 0, 0), LT.SETUP_RES_NS)
    assert all(inside.values()), (vals, inside)
    assert not any(beyond.values()), (vals, beyond)


@pytest.mark.parametrize("corner", CORNERS)
def test_presc23_mc_constraints_at_their_limit(corner, tmp_path):
    cell = "cedar_presc23"
    assert cell in all_cells()
    vals = committed_constraints(cell, corner, "MC", "CLK", ("setup_falling", "hold_falling"))
    ref = {tuple(int(x) for x in k.split(",")): v for k, v in measured(cell, corner)["mc_reference"].items()}
    b = LB.Bench(cell, corner, LT.SPECS[cell], workdir=tmp_path)
    inside, beyond = judge(LT.presc_evaluator(b, ref), vals, lambda n: (n, 0, 0), LT.SETUP_RES_NS)
    assert all(inside.values()), (vals, inside)
    assert not any(beyond.values()), (vals, beyond)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ["cedar_tdpl_inv", "cedar_crtdpl_inv"])
def test_dualrail_inverter_data_constraints_at_their_limit(cell, corner, tmp_path):
    """A's constraints (A_B's are the same runs, rise and fall exchanged: checked equal here)."""
    assert cell in all_cells()
    vals = committed_constraints(cell, corner, "A", "EVAL", ("setup_rising", "hold_falling"))
    comp = committed_constraints(cell, corner, "A_B", "EVAL", ("setup_rising", "hold_falling"))
    swap = {"rise": "fall", "fall": "rise"}
    assert {n: comp[f"{n.split('_')[0]}_{swap[n.split('_')[1]]}"] for n in vals} == vals
    m = measured(cell, corner)
    pattern = {p: (lv, [tuple(e) for e in edges], [tuple(w) for w in wave])
               for p, (lv, edges, wave) in m["phase_pattern"].items()}
    b = D.DBench(cell, corner, workdir=tmp_path)
    evaluate, _ = D.inv_evaluator(b, pattern)
    inside, beyond = judge(evaluate, vals, lambda n: (n, 0, 0), D.INV_CONSTR_RES_NS)
    assert all(inside.values()), (vals, inside)
    assert not any(beyond.values()), (vals, beyond)


def _clk_limits(corner):
    text = (REPO / "views" / "lib" / f"cedar_clkgen3_{corner}.lib").read_text()
    lib = LF.parse(text)
    clk = lib.cell("cedar_clkgen3").one("pin", "CLK")
    assert clk.get("clock") == "true"
    (mpw,) = [t for t in clk.sub("timing") if t.get("timing_type") == "min_pulse_width"]
    val = lambda g: float(g.attrs["values"][0][0].strip('"'))
    return {"min_period": float(clk.get("min_period")), "mpw_high": val(mpw.one("rise_constraint")),
            "mpw_low": val(mpw.one("fall_constraint"))}


@pytest.mark.parametrize("corner", CORNERS)
def test_clkgen3_clock_limits_at_their_limit(corner, tmp_path):
    """min_period and each min_pulse_width: the generator's phases valid at the committed value at every CLK
    slew of the axis (STA applies the limit to any slew up to max_transition) and not at 0.9 of it at the
    slew the recipe bisects at (the tables' last; the valid-range check of the datasheet, last load)."""
    b = D.DBench("cedar_clkgen3", corner, workdir=tmp_path)
    for what, v in _clk_limits(corner).items():
        shape = D.GEN_SHAPES[what]
        bad = [s for s in LB.SLEWS if not D.gen_check(b, *shape(v), f"{what} at {v:g} ns, CLK slew {s}", slew=s)]
        assert not bad, f"{what} {v} ns: phases not valid at the limit at CLK slew(s) {bad}"
        assert not D.gen_check(b, *shape(v * (1 - PAST)), f"{what} at 0.9 x {v:g} ns"), \
            f"{what}: phases still valid 10 % past the limit ({v * (1 - PAST):.4g} ns)"


@pytest.mark.parametrize("corner", CORNERS)
def test_clkgen3_min_period_within_the_datasheet_range(corner):
    """Independent bench (cells/cedar_clkgen3/char.py: the generator driving both dual-rail inverters on
    20 fF phase lines, a frequency grid): the highest valid grid frequency f_ok and the first invalid one
    f_bad bracket the Liberty min_period P (measured at a heavier load and slower CLK edge): 1/f_bad < P
    <= 1.25 / f_ok."""
    f = REPO / "build" / "cedar_clkgen3" / "char" / f"phases_{corner}_extracted.json"
    assert f.is_file(), f"{f.relative_to(REPO)} missing: make char"
    rows = sorted(json.loads(f.read_text()), key=lambda r: r["freq"])
    ok = [r["freq"] for r in rows if r["ok"]]
    bad = [r["freq"] for r in rows if not r["ok"] and r["freq"] > max(ok)]
    P = _clk_limits(corner)["min_period"] * 1e-9
    assert 1 / bad[0] < P <= 1.25 / max(ok), (P, max(ok), bad[0])


# ------------------------------------------------------------------ single-clock cells' CLK limits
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
