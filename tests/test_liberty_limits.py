"""Every setup / hold constraint of the library's Liberty files at its limit: re-run on the bench that
measured it (the extracted netlist, the same corner), the committed value passes and a value just past
it fails: the setup / hold at the tables' first point (lowest data and clock slew) minus 10 % of its size
(at least the bisection resolution), each of the four tests (setup / hold of a rising and of a falling data
edge) judged on its own.

    tspc_dff D      setup / hold to the rising CLK (3 x 3 tables)
    presc23 MC      setup / hold to the falling CLK (3 x 3 tables; the runs start from power-up and place
                    the test at the edge the regeneration's reference run chose)
    tdpl/crtdpl_inv A, A_B setup to the rising EVAL, hold to the falling EVAL (1 x 3 tables; phases as
                    the regeneration recorded them from the extracted generator)

The reference run and the phase pattern come from the recorded regeneration
(its measured.json in views/lib/record, `make librecord`; tests/test_librecord.py checks the record).
One of the three files of limits (tests/limits.py)."""
from __future__ import annotations

import pytest

from cedar.views import librecord
from cedar.views import libbench as LB
from cedar.views import libfile as LF
from cedar.views import liberty_dualrail as D
from cedar.views import liberty_tspc as LT
from cedar.views.lef import all_cells

from limits import CORNERS, PAST, REPO  # noqa: E402 (tests/)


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
