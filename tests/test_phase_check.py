"""The generator's valid-range check (cedar.char.dpa.phase_check) on drawn waveforms, and the clock PWL
of the Liberty benches (cedar.views.libbench.edge_points).

phase_check decides the datasheet's valid range of cedar_clkgen3, its Liberty CLK limits, the dual-rail
flip-flops' min_period and the generator's floor.  Here each term of its verdict gets a case just inside
its limit (passes) and just past it (fails), on each side, and one planted cycle among intact ones:
an extra EVAL pulse anywhere in a cycle (also where it overlaps nothing: it is a second evaluation),
a missing or doubled phase, overlaps, DIS_B on during EVAL, a phase short of full swing, a cycle too
long or too short; a run without its vectors, or too short to judge, fails."""
from __future__ import annotations

import numpy as np
import pytest

from cedar.char import dpa
from cedar.sim import wave
from cedar.views import libbench as LB

VDD = 1.2
T = 4.0            # ns, one input cycle
NCYC = 7
EDGE = 0.02        # ns, 0-100 % edge of every drawn phase
STEP = 0.001       # ns, sample step of the drawn waveforms
# one intact cycle (ns from its start): PRE, EVAL, DIS as (start, end) of the 0-100 % trapezoid, DIS_B
# the same as DIS; edges of EDGE, so a phase is 'on' (past 10 %) from start + 0.1 EDGE to end - 0.1 EDGE
CYCLE = {"PRE": (0.2, 0.6), "EVAL": (0.8, 1.9), "DIS": (2.2, 3.8), "DIS_B": (2.2, 3.8)}
ON = 0.1 * EDGE    # from a trapezoid's 0 % corner to its 10 % point


def draw(pulses, ncyc=NCYC, peak=None):
    """Waveform dict of the four phases: pulses {phase: [(start, end) ns]} (absolute), peak {phase:
    [levels]} per pulse (fraction of VDD, default 1); PRE_B and DIS_B active low."""
    t = np.arange(0.0, ncyc * T + STEP / 2, STEP)
    w = {"time": t * 1e-9}
    for name, node, low in (("PRE", "v(pre_b)", True), ("EVAL", "v(eval)", False),
                            ("DIS", "v(dis)", False), ("DIS_B", "v(dis_b)", True)):
        act = np.zeros_like(t)
        for k, (s, e) in enumerate(pulses[name]):
            h = (peak or {}).get(name, [1.0] * len(pulses[name]))[k]
            act = np.maximum(act, h * np.clip(np.minimum((t - s) / EDGE, (e - t) / EDGE), 0.0, 1.0))
        w[node] = VDD * ((1.0 - act) if low else act)
    return w


def intact(ncyc=NCYC):
    return {p: [(k * T + s, k * T + e) for k in range(ncyc)] for p, (s, e) in CYCLE.items()}


def check(pulses, period=T, **kw):
    return dpa.phase_check(draw(pulses, **kw), VDD, period * 1e-9)


def judged_rows(pulses, **kw):
    ok, rows = check(pulses, **kw)
    return ok, [r["ok"] for r in rows]


def test_intact_cycles_pass():
    ok, rows = check(intact())
    assert ok and len(rows) >= 3 and all(r["ok"] for r in rows), rows
    r = rows[0]
    assert r["eval_w"] == pytest.approx((CYCLE["EVAL"][1] - CYCLE["EVAL"][0] - 2 * ON) * 1e-9, abs=3e-12)
    assert r["gap_eval_dis"] == pytest.approx((CYCLE["DIS"][0] - CYCLE["EVAL"][1] + 2 * ON) * 1e-9, abs=3e-12)


@pytest.mark.parametrize("where", [(2.0, 2.15), (3.9, 4.15), (1.85, 2.4), (3.7, 4.4)],
                         ids=["between-EVAL-and-DIS", "between-DIS-and-PRE", "over-DIS-start", "over-DIS-end-and-PRE"])
def test_a_second_eval_in_one_cycle_fails_that_cycle(where):
    """One planted cycle (the fourth) gets a second EVAL pulse, alone in a gap or overlapping DIS and the
    next PRE (the shape a short CLK low gives); every other cycle stays intact and passes."""
    p = intact()
    k = 3
    p["EVAL"] = sorted(p["EVAL"] + [(k * T + where[0], k * T + where[1])])
    ok, rows = judged_rows(p)
    assert not ok
    bad = [i for i, x in enumerate(rows) if not x]
    # the judged cycles start at cycle 2 (the check skips two periods): row k - 2 is the planted cycle,
    # and an extra pulse that reaches into the next PRE fails that cycle too
    assert k - 2 in bad and all(i in (k - 2, k - 1) for i in bad), rows


@pytest.mark.parametrize("phase", ["PRE", "EVAL", "DIS", "DIS_B"])
def test_a_missing_or_doubled_phase_fails(phase):
    p = intact()
    p[phase] = [x for i, x in enumerate(p[phase]) if i != 4]
    assert not check(p)[0], f"{phase} missing in one cycle passed"
    p = intact()
    s, e = p[phase][4]
    p[phase][4:5] = [(s, s + 0.3 * (e - s)), (s + 0.6 * (e - s), e)]    # the pulse split in two
    assert not check(p)[0], f"{phase} twice in one cycle passed"


@pytest.mark.parametrize("a,b", [("PRE", "EVAL"), ("EVAL", "DIS"), ("DIS", "PRE")])
@pytest.mark.parametrize("gap_ps,verdict", [(2, True), (-2, False)])
def test_each_gap_just_inside_and_just_past(a, b, gap_ps, verdict):
    """The gap between one phase's 10 % fall and the next one's 10 % rise, 2 ps apart either way,
    in every cycle."""
    p = intact()
    for k in range(NCYC):
        if b == "PRE":           # DIS ends gap before the next PRE starts
            s = p["PRE"][k + 1][0] if k + 1 < NCYC else (k + 1) * T + CYCLE["PRE"][0]
            p["DIS"][k] = (p["DIS"][k][0], s + 2 * ON - gap_ps * 1e-3)
            p["DIS_B"][k] = p["DIS"][k]
        else:
            e = p[a][k][1]
            p[b][k] = (e - 2 * ON + gap_ps * 1e-3, p[b][k][1])
            if b == "DIS":
                p["DIS_B"][k] = p["DIS"][k]
    assert check(p)[0] is verdict


@pytest.mark.parametrize("gap_ps,verdict", [(2, True), (-2, False)])
@pytest.mark.parametrize("side", ["after-EVAL", "before-next-EVAL"])
def test_dis_b_clear_of_eval(side, gap_ps, verdict):
    p = intact()
    for k in range(NCYC):
        s, e = p["DIS_B"][k]
        if side == "after-EVAL":
            p["DIS_B"][k] = (p["EVAL"][k][1] - 2 * ON + gap_ps * 1e-3, e)
        else:
            p["DIS_B"][k] = (s, (k + 1) * T + CYCLE["EVAL"][0] + 2 * ON - gap_ps * 1e-3)
    assert check(p)[0] is verdict


@pytest.mark.parametrize("phase", ["PRE", "EVAL", "DIS", "DIS_B"])
@pytest.mark.parametrize("level,verdict", [(0.92, True), (0.88, False)])
def test_full_swing_just_inside_and_just_past(phase, level, verdict):
    """One pulse of one judged cycle peaks at `level` of VDD (full = past 90 %)."""
    p = intact()
    peak = {phase: [level if i == 4 else 1.0 for i in range(NCYC)]}
    assert check(p, peak=peak)[0] is verdict


@pytest.mark.parametrize("ratio,verdict", [(1.48, True), (1.52, False), (0.52, True), (0.48, False)])
def test_cycle_length_limits(ratio, verdict):
    """Cycles of T judged against a period T / ratio: 0.5 T < cycle < 1.5 T (ten cycles, so that at
    least two are judged after the two skipped periods)."""
    ok, rows = check(intact(ncyc=10), period=T / ratio, ncyc=10)
    assert len(rows) >= 2 and ok is verdict


def test_unjudgeable_runs_fail():
    assert not check(intact(ncyc=3), ncyc=3)[0]        # fewer than two judged cycles
    empty = {p: [] for p in CYCLE}
    assert not check(empty)[0]
    w = draw(intact())
    del w["v(eval)"]
    with pytest.raises(KeyError):
        dpa.phase_check(w, VDD, T * 1e-9)


# ------------------------------------------------------------------------------ clock PWL
def _crossings(pts, level):
    """50 % crossings of a PWL point list, both directions (cedar.sim.wave.crossings)."""
    t, v = np.array([p[0] for p in pts]), np.array([p[1] for p in pts])
    return sorted(wave.crossings(t, v, level, 0))


@pytest.mark.parametrize("tl", [0.2, 0.48, 0.5489, 0.5491, 0.9])
def test_clock_pwl_keeps_its_50_percent_widths(tl):
    """The Liberty bench's clock (libbench._pwl): time never goes back, and between 50 % crossings the
    high pulse is th and the low pulse tl, also when tl is shorter than the 0.549 ns edge (a triangle
    that does not reach 0 V: its lowest point (tr - tl) / 2 tr of VDD)."""
    tr, th = LB.SLEWS[-1] / (LB.SLEW_HI - LB.SLEW_LO), 5.0
    txt = LB._pwl(dict(tr=tr * 1e-9, th=th * 1e-9, tl=tl * 1e-9), 4 * (th + tl) * 1e-9, VDD).split()
    pts = [(float(a) * 1e9, float(b)) for a, b in zip(txt[::2], txt[1::2])]
    times = [p[0] for p in pts]
    assert all(b > a for a, b in zip(times, times[1:])), pts
    c = _crossings(pts, VDD / 2)
    widths = np.diff(c)
    assert np.allclose(widths[0::2], th, atol=1e-6) and np.allclose(widths[1::2], tl, atol=1e-6), widths
    low = min(v for t, v in pts[3:-2])
    assert low == pytest.approx(max(0.0, VDD * (tr - tl) / (2 * tr)), abs=1e-6)


def test_clock_pwl_refuses_a_pulse_of_no_width():
    with pytest.raises(ValueError):
        LB.edge_points([(1.0, 0.5, 0.0, VDD), (1.0, 0.5, VDD, 0.0)])
    with pytest.raises(ValueError):
        LB.edge_points([(1.0, 0.5, 0.0, VDD), (0.9, 0.5, VDD, 0.0)])
    with pytest.raises(ValueError):
        LB.edge_points([(1.0, 0.0, 0.0, VDD)])
