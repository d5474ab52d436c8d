"""One setup / hold criterion for every sequential cell (docs/spec.md, "Setup and hold of the sequential
cells"; cedar.views.libconstraint.judge): at a written setup or hold, an output the clock edge must change
crosses 50 % within 1 + constraint_pushout times its delay in the reference run, an output that must keep
its level never crosses 50 %, each valid at the sample point.

- the bound is the specification's, and every recipe that writes a setup / hold uses it;
- the verdict on drawn waveforms, each term just inside and just past its limit, for a rising and a
  falling output, and with two unequal reference delays in both orders;
- every committed Liberty file with a setup / hold states the bound in its header;
- cedar_tspc_dff (tt, ss), on a bench of this file (one test per run, its own sources and measurement,
  sharing no code with the recipe): with D far from the edge CLK->Q is the Liberty's table value (Q rising
  cell_rise, Q falling cell_fall); at each committed setup / hold of the tables' first point it is within
  the bound of that delay; 10 ps (or 10 %) past it, it is not."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from cedar import spec
from cedar.char import config as C
from cedar.sim import ngspice, wave
from cedar.views import libconstraint as LC
from cedar.views import libfile as LF
from cedar.views import liberty_dualrail as D

REPO = Path(__file__).resolve().parents[1]
LIBS = sorted((REPO / "views" / "lib").glob("cedar_*.lib"))


def test_bound_is_the_specifications():
    assert LC.PUSHOUT == spec.value("constraint_pushout")
    assert D.FF_PUSHOUT == LC.PUSHOUT
    assert 0 < LC.PUSHOUT < 1


def test_in_time_just_inside_and_just_past():
    for ref in (80e-12, 0.5e-9):
        assert LC.in_time(ref * (1 + LC.PUSHOUT) * 0.999, ref)
        assert not LC.in_time(ref * (1 + LC.PUSHOUT) * 1.001, ref)
    assert not LC.in_time(None, 80e-12)
    for bad in (None, 0.0, -1e-12, float("nan")):
        with pytest.raises(ValueError):
            LC.in_time(50e-12, bad)


VDD = 1.2
T_EDGE = 1e-9


def ramp(t50, rising, tr=20e-12, hold=None):
    """A waveform 0..4 ns: one linear edge through 50 % at t50 (hold: the level it then moves to and
    comes back from, a glitch of that depth, instead of an edge)."""
    t = np.linspace(0, 4e-9, 4001)
    lo, hi = (0.0, VDD) if rising else (VDD, 0.0)
    if hold is None:
        v = np.interp(t, [t50 - tr, t50 + tr], [lo, hi])
    else:
        v = np.interp(t, [t50 - tr, t50, t50 + tr], [lo, hold, lo])
    return t, v


@pytest.mark.parametrize("rising", [True, False])
def test_judge_changing_output(rising):
    ref = 80e-12
    want = (0, 1) if rising else (1, 0)
    for k, passes in ((0.999, True), (1.001, False)):
        t, v = ramp(T_EDGE + ref * (1 + LC.PUSHOUT) * k, rising)
        ok, dl = LC.judge(t, v, VDD, T_EDGE, 3e-9, 2.9e-9, want, ref)
        assert ok is passes and abs(dl - ref * (1 + LC.PUSHOUT) * k) < 1e-13
    # the other direction (a swapped sense) never reaches the wanted level: fails
    t, v = ramp(T_EDGE + ref, not rising)
    assert LC.judge(t, v, VDD, T_EDGE, 3e-9, 2.9e-9, want, ref)[0] is False
    # in time but not valid at the sample point (it crosses back before it)
    t, v = ramp(T_EDGE + ref, rising, hold=VDD * (0.9 if rising else 0.1))
    assert LC.judge(t, v, VDD, T_EDGE, 3e-9, 2.9e-9, want, ref)[0] is False


def test_judge_takes_its_own_reference_in_either_order():
    """Two outputs, delays 80 and 120 ps, reference delays 80 / 120 ps: each passes with its own and the
    slower fails with the faster's, whichever is listed first."""
    outs = {"a": 80e-12, "b": 120e-12}
    for order in (("a", "b"), ("b", "a")):
        for name in order:
            t, v = ramp(T_EDGE + outs[name], True)
            assert LC.judge(t, v, VDD, T_EDGE, 3e-9, 2.9e-9, (0, 1), outs[name])[0]
        t, v = ramp(T_EDGE + outs["b"], True)
        assert not LC.judge(t, v, VDD, T_EDGE, 3e-9, 2.9e-9, (0, 1), min(outs.values()))[0]
        assert LC.judge(t, v, VDD, T_EDGE, 3e-9, 2.9e-9, (0, 1), max(outs.values()))[0]


@pytest.mark.parametrize("level", [0, 1])
def test_judge_held_output(level):
    """An output that must keep its level: a glitch that stops 2 % short of 50 % passes, one 2 % past
    fails; a glitch outside the window does not count."""
    rising = level == 0          # a held low output glitches up, a held high one down
    for depth, passes in ((0.48, True), (0.52, False)):
        peak = VDD * (depth if rising else 1 - depth)
        t, v = ramp(2e-9, rising, tr=100e-12, hold=peak)
        assert LC.judge(t, v, VDD, T_EDGE, 3e-9, 2.9e-9, (level, level), None)[0] is passes
    t, v = ramp(3.5e-9, rising, tr=100e-12, hold=VDD * (0.9 if rising else 0.1))
    assert LC.judge(t, v, VDD, T_EDGE, 3e-9, 2.9e-9, (level, level), None)[0] is True


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.name)
def test_header_states_the_bound(path):
    text = path.read_text()
    if not re.search(r"timing_type : (setup|hold)_", text):
        return
    assert f"within {1 + LC.PUSHOUT:g} x" in text, f"{path.name}: a setup / hold without the push-out bound in its header"


# ------------------------------------------------------------------ cedar_tspc_dff on this file's bench
CELL = "cedar_tspc_dff"
SLEW = 0.0186                  # ns, 20-80 %: the tables' first point (CLK and D)
LOAD = 0.005                   # pF on Q (the constraint runs' load; inside the CLK->Q table's load axis)
PERIOD = 2.0                   # ns
BENCH_TOL = 0.02               # the recipe's bench and this one agree within this (measured: 0.7 % at most, tt)
TABLE_TOL = 0.05               # the table read between its load points (0.001, 0.0234 pF) at 0.005 pF: 3 % measured
PAST_NS = 0.010
FAR_NS = 0.6                   # D this far from the edge: the reference delay


def committed(corner):
    """({test: ns} at the first table point, {'rise'|'fall': CLK->Q ns at (SLEW, LOAD)})."""
    lib = LF.read(REPO / "views" / "lib" / f"{CELL}_{corner}.lib")
    c = lib.cell(CELL)
    cons, dly = {}, {}
    for t in c.one("pin", "D").sub("timing"):
        kind = t.get("timing_type").split("_")[0]
        for key, e in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            cons[f"{kind}_{e}"] = LF.table_lookup(lib, t.one(key), SLEW, 0, SLEW)
    (arc,) = [t for t in c.one("pin", "Q").sub("timing") if t.get("related_pin") == "CLK"]
    for key, e in (("cell_rise", "rise"), ("cell_fall", "fall")):
        dly[e] = LF.table_lookup(lib, arc.one(key), SLEW, LOAD)
    assert sorted(cons) == ["hold_fall", "hold_rise", "setup_fall", "setup_rise"], cons
    return cons, dly


def pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def clk_to_q(corner, test, offset_ns, wd):
    """CLK->Q (ns, None if Q does not switch) at the third rising CLK edge E2 of one run: setup_*: D
    changes offset before E2 (Q must follow it); hold_*: D changes offset after E2, and the level it
    leaves (set half a period after E1, the opposite of Q then) is what Q must take."""
    mos, vdd, temp = C.corner(corner)
    full = SLEW / 0.6
    e = [0.5 + k * PERIOD for k in range(4)]              # CLK 50 % rising times
    clk = [(0, 0)]
    for t in e:
        clk += [(t - full / 2, 0), (t + full / 2, vdd), (t + PERIOD / 2 - full / 2, vdd), (t + PERIOD / 2 + full / 2, 0)]
    kind, edge = test.split("_")
    new = 1 if edge == "rise" else 0
    if kind == "setup":                                    # D at the old level from the start
        d0, changes, q_after = 1 - new, [(e[2] - offset_ns, new)], new
    else:                                                  # Q = new after E1, D -> old mid-cycle, back after E2
        d0, changes, q_after = new, [(e[1] + PERIOD / 2, 1 - new), (e[2] + offset_ns, new)], 1 - new
    dp, lv = [(0, d0 * vdd)], d0
    for t, v in changes:
        dp += [(t - full / 2, lv * vdd), (t + full / 2, v * vdd)]
        lv = v
    deck = f"""* {CELL} {corner}: CLK->Q of one setup / hold test ({test} {offset_ns} ns)
.lib cornerMOSlv.lib {mos}
.include {REPO / 'build' / CELL / 'pex' / f'{CELL}.pex.spice'}
.temp {temp}
.option method=gear
VDD vdd 0 {vdd}
VSS vss 0 0
VC clk 0 PWL({pwl(clk)})
VD d 0 PWL({pwl(dp)})
CQ q 0 {LOAD}p
X1 d clk q vdd vss {CELL}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p {e[3] - 0.2}n 0 1p
wrdata out.dat v(clk) v(q)
quit
.endc
.end
"""
    ngspice.run(deck, wd, f"{CELL} {corner} {test}", log=lambda *_: None)
    dat = wave.load(wd / "out.dat")
    t, q = dat["time"], dat["v(q)"]
    t2 = e[2] * 1e-9
    before = float(np.interp(t2 - 0.1e-9, t, q)) > vdd / 2
    assert before != bool(q_after), f"{test}: Q {int(before)} before E2, must change to {q_after}"
    c = wave.crossings(t, q, vdd / 2, q_after == 1)
    c = c[(c > t2) & (c < t2 + PERIOD * 1e-9)]
    valid = float(np.interp(t2 + 0.9 * PERIOD * 1e-9, t, q))
    valid = valid > 0.8 * vdd if q_after else valid < 0.2 * vdd
    return (float(c[0]) - t2) * 1e9 if len(c) and valid else None, q_after


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tspc_dff_clk_to_q_at_its_setup_and_hold(corner, tmp_path):
    """Per test: CLK->Q with D FAR_NS from the edge agrees with the Liberty's table (Q rising: cell_rise,
    falling: cell_fall) within TABLE_TOL; at the committed value it is within the bound of that far delay
    (BENCH_TOL for the two benches); PAST_NS (or 10 %) past the value it is beyond the bound, or Q fails."""
    cons, dly = committed(corner)
    report = {}
    for test, v in cons.items():
        far, q_after = clk_to_q(corner, test, FAR_NS, tmp_path / f"{test}_far")
        at, _ = clk_to_q(corner, test, v, tmp_path / f"{test}_at")
        past_v = v - max(PAST_NS, 0.1 * abs(v))
        past, _ = clk_to_q(corner, test, past_v, tmp_path / f"{test}_past")
        table = dly["rise" if q_after else "fall"]
        bound = (1 + LC.PUSHOUT) * far
        report[test] = dict(value=v, far=far, table=table, at=at, past=past)
        assert abs(far / table - 1) <= TABLE_TOL, f"{corner} {test}: far CLK->Q {far} ns, table {table} ns ({report})"
        assert at is not None and at <= bound * (1 + BENCH_TOL), \
            f"{corner} {test} at {v:.4f} ns: CLK->Q {at} ns, bound {bound:.4f} ns ({report})"
        assert past is None or past > bound * (1 + BENCH_TOL), \
            f"{corner} {test} at {past_v:.4f} ns (past it): CLK->Q {past} ns within the bound {bound:.4f} ns ({report})"
