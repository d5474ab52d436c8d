"""Minimum input frequency of the dynamic cells (cedar.char.floor; docs/spec.md, "Minimum input
frequency and leakage of the dynamic cells").

- reports/floor.json holds every cell and corner of the search, and every floor and energy frequency lies
  at or below the specification's minimum input frequency of its corner (a gate: planted copies with
  one figure just past the limit fail on that cell alone, just inside pass);
- this CI run's searches (two cells at ss, .ci/run) reproduce the committed figures;
- another bench (tests/cases/lib_div2.cir, lib_tspc.cir: an ideal PWL clock at the cell pin, an ideal
  capacitor on Q)
  divides at 1.25 x the floor and not at 0.8 x, and its energy per input cycle in excess of its own 1 GHz
  value stays within the tolerance at 1.25 x the energy frequency and not at 0.8 x;
- the datasheets and the Liberty headers state the committed figures.
"""
import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

import makevars  # noqa: E402 (tests/)
from cedar import spec
from cedar.char import floor as F
from cedar.sim import wave
from cedar.views import libbench as LB
from cedar.views.liberty_div2 import SPECS as DIV2_SPECS
from cedar.views.liberty_tspc import SPECS as TSPC_SPECS

REPO = Path(__file__).resolve().parents[1]
CI_RUNS = [("cedar_tspc_div2", "ss"), ("cedar_tspc_dff", "ss")]     # .ci/run: FLOOR_CELLS / FLOOR_CORNERS
# the other bench per cell: (template, recipe spec, extra sources).  The flip-flop is wired as a divide-by-two
# there too, but D comes from an ideal inverter of Q behind 10 kOhm and 5 fF (about the delay of a kit
# inverter) instead of the floor bench's kit inverter
OTHER = {"cedar_tspc_div2": ("lib_div2.cir", DIV2_SPECS["cedar_tspc_div2"], ""),
         "cedar_tspc_dff": ("lib_tspc.cir", TSPC_SPECS["cedar_tspc_dff"],
                            "BFB dfb 0 V={vdd - v(q)}\nRFB dfb d 10k\nCFB d 0 5f\nCLq q 0 {cl}")}


def summary():
    return json.loads(F.SUMMARY.read_text())


LIB_CELLS = sorted(p.name.rsplit("_", 1)[0] for p in (REPO / "views" / "lib").glob("*_tt.lib"))


def test_specification_states_the_minimum_frequency_and_hold_of_every_cell_and_corner():
    for cell in sorted(set(F.CELLS) | set(LIB_CELLS)):
        for corner in F.CORNERS:
            assert spec.f_min(cell, corner) > 0, (cell, corner)
        for corner in ("tt", "ss"):
            assert LB.leak_hold_ns(cell, corner) == pytest.approx(0.5e9 / spec.f_min(cell, corner))
    assert F.ENERGY_TOL == spec.value("energy_tol")


def test_summary_covers_every_cell_and_corner():
    s = summary()
    assert sorted(s) == sorted(F.CELLS)
    for cell in F.CELLS:
        assert sorted(s[cell]) == sorted(F.CORNERS), cell
        for corner, r in s[cell].items():
            assert r["model"] == list(F.C.corner(corner))
            assert r["energy_ref_fJ"] > 0
            # the energy frequency is never below the floor (a cell that stops does not cost its datasheet figure)
            if r["floor_hz"] is not None:
                assert r["energy_hz"] is not None and r["energy_hz"] >= r["floor_hz"], (cell, corner)


def make_default(var):
    """`make`'s own value of a variable when the environment does not set it (as on the README's `make`)."""
    return makevars.words(var, drop_env=("FLOOR_CELLS", "FLOOR_CORNERS"))


def test_make_searches_every_cell_and_corner_the_summary_needs():
    """`make report` runs `cedar.char.floor --summary`, which needs every cell and corner of the module:
    the README's `make` (no FLOOR_CELLS / FLOOR_CORNERS given) must run them all."""
    assert sorted(make_default("FLOOR_CELLS")) == sorted(F.CELLS)
    assert sorted(make_default("FLOOR_CORNERS")) == sorted(F.CORNERS)


def test_every_floor_within_the_specification():
    assert F.violations(summary(), spec.f_min) == []


@pytest.mark.parametrize("key", ["floor_hz", "energy_hz"])
@pytest.mark.parametrize("corner", F.CORNERS)
def test_gate_one_figure_just_past_the_limit_fails_alone(corner, key):
    s = summary()
    for cell in F.CELLS:
        lim = spec.f_min(cell, corner)
        bad = copy.deepcopy(s)
        bad[cell][corner][key] = lim * 1.01
        v = F.violations(bad, spec.f_min)
        assert len(v) == 1 and v[0].startswith(f"{cell} {corner}: "), v
        ok = copy.deepcopy(s)
        ok[cell][corner][key] = lim * 0.99
        assert F.violations(ok, spec.f_min) == []
        ok[cell][corner][key] = None            # still passing at the search's lowest frequency
        assert F.violations(ok, spec.f_min) == []


def test_violations_read_each_corners_own_limit():
    """A figure above the tt limit but below a higher ff_hot limit passes at ff_hot and fails at tt."""
    s = summary()
    cell = list(F.CELLS)[0]
    lim_tt, lim_ff = spec.f_min(cell, "tt"), spec.f_min(cell, "ff_hot")
    assert lim_ff > lim_tt
    bad = copy.deepcopy(s)
    bad[cell]["ff_hot"]["floor_hz"] = 0.5 * (lim_tt + lim_ff)
    assert F.violations(bad, spec.f_min) == []
    bad[cell]["tt"]["floor_hz"] = 0.5 * (lim_tt + lim_ff)
    assert len(F.violations(bad, spec.f_min)) == 1


@pytest.mark.parametrize("cell,corner", CI_RUNS)
def test_ci_search_reproduces_the_committed_figures(cell, corner):
    p = F.OUT / f"{cell}_{corner}.json"
    assert p.is_file(), f"{p.relative_to(REPO)} missing: make char (FLOOR_CELLS / FLOOR_CORNERS)"
    run, ref = json.loads(p.read_text()), summary()[cell][corner]
    for key in ("floor_hz", "energy_hz", "energy_ref_fJ"):
        if ref[key] is None:
            assert run[key] is None, key
        else:
            assert run[key] == pytest.approx(ref[key], rel=1e-6), key


def _independent(cell, corner, freqs, wd):
    """{f: (divides, energy per input cycle J)} on the cell's OTHER bench (libbench), one session."""
    template, sp, extra = OTHER[cell]
    b = LB.Bench(cell, corner, sp, log=lambda m: None, workdir=wd)
    n = LB.CHECK_WARM + LB.CHECK_CYC + 2
    runs = []
    for k, f in enumerate(freqs):
        half = 0.5e9 / f
        runs.append(LB._edge_run(f"f{k}", f"{f:g} Hz", LB.SLEWS[0], half, half, LB.MINPER_LOAD_PF, n, 2 * half / 100))
    data = b.run(template, runs, ["v(clk)", "v(q)", "i(vdut)"], sub="floor", extra=extra)
    out = {}
    for k, f in enumerate(freqs):
        d, T = data[f"f{k}"], 1.0 / f
        ok = LB.div_check(d, T * 1e9, 0.5 * T * 1e9, b.vdd)
        er = wave.crossings(d["time"], d["v(clk)"], 0.5 * b.vdd, True)
        a, z = er[LB.CHECK_WARM], er[LB.CHECK_WARM + LB.CHECK_CYC]
        e = b.vdd * wave.integrate(d["time"], -d["i(vdut)"], a, z) / LB.CHECK_CYC
        out[f] = (ok, e)
    return out


@pytest.mark.parametrize("cell,corner", CI_RUNS)
def test_another_bench_brackets_the_floor_and_the_energy_frequency(cell, corner, tmp_path):
    r = summary()[cell][corner]
    assert r["floor_hz"] is not None and r["energy_hz"] is not None, "a CI cell needs both figures"
    fl, fe = r["floor_hz"], r["energy_hz"]
    pts = [1e9, 1.25 * fl, 0.8 * fl, 1.25 * fe, 0.8 * fe]
    got = _independent(cell, corner, pts, tmp_path / "bench")
    assert got[1e9][0], "does not divide at 1 GHz on the other bench"
    assert got[1.25 * fl][0], f"does not divide at 1.25 x the floor ({1.25 * fl / 1e3:.4g} kHz)"
    assert not got[0.8 * fl][0], f"still divides at 0.8 x the floor ({0.8 * fl / 1e3:.4g} kHz)"
    # excess energy over the bench's own 1 GHz value, against the tolerance of the search's reference
    allowed = F.ENERGY_TOL * r["energy_ref_fJ"] * 1e-15
    ok_hi, e_hi = got[1.25 * fe]
    assert ok_hi and e_hi - got[1e9][1] <= allowed, (e_hi, got[1e9][1], allowed)
    ok_lo, e_lo = got[0.8 * fe]
    assert not ok_lo or e_lo - got[1e9][1] > allowed, (e_lo, got[1e9][1], allowed)


@pytest.mark.parametrize("cell", F.CELLS)
def test_datasheet_states_the_figures(cell):
    ds = REPO / "reports" / f"{cell}.md"
    if cell in ("cedar_tdpl_div2", "cedar_crtdpl_div2", "cedar_tdpl_dff", "cedar_crtdpl_dff"):
        ds = REPO / "reports" / "study.md"
    text = ds.read_text()
    block = "\n".join(F.table_lines(cell))
    assert block in text, f"{ds.name} lacks the minimum input frequency table of {cell}"


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", [c for c in F.CELLS if c in LIB_CELLS])
def test_liberty_header_states_the_figures(cell, corner):
    text = (REPO / "views" / "lib" / f"{cell}_{corner}.lib").read_text()
    head = re.sub(r"\s+", " ", text.split("*/")[0])
    for k in (corner, "ff_hot"):
        r = summary()[cell][k]
        want = f"{k}: {F.fails(cell)} {F.describe(r, 'floor_hz')}, energy within"
        assert want in head, want
        assert f"above {F.describe(r, 'energy_hz')}" in head
    assert f"used at or above {spec.text(f'f_min:{cell}:{corner}')}" in head


def test_figures_take_the_lowest_pass_above_the_highest_failure():
    """A failure one search found in a hole above the other's bracket moves the figure up; nothing failing
    down to the cap is 'below the cap', never a number."""
    pt = lambda ok, e=10.0: {"pass_": ok, "energy_fJ": e if ok else None}     # noqa: E731
    pts = {1e9: pt(True), 5e5: pt(True), 4e5: pt(False), 3e5: pt(True, 11.0), 1e5: pt(False)}
    r = F.figures(pts, 10.0)
    assert r["floor_hz"] == 5e5 and r["energy_hz"] == 5e5
    pts[4e5] = pt(True, 12.5)              # energy 25 % up: divides, but not within the tolerance
    r = F.figures(pts, 10.0)
    assert r["floor_hz"] == 3e5 and r["energy_hz"] == 5e5
    r = F.figures({1e9: pt(True), 1e3: pt(True, 10.5)}, 10.0)
    assert r["floor_hz"] is None and r["floor_still_passing_hz"] == F.F_CAP and r["energy_hz"] is None


def test_bad_input_stops_with_an_error_naming_it(tmp_path):
    with pytest.raises(SystemExit, match="unknown cell 'cedar_nokit_div2'"):
        F.main(["--cells", "cedar_nokit_div2", "--corners", "ss"])
    with pytest.raises(SystemExit, match="unknown corner 'ff_cold'.*tt, ss, ff_hot"):
        F.main(["--cells", "cedar_tspc_div2", "--corners", "ff_cold"])
    with pytest.raises(ValueError, match="unknown cell"):
        F.measure("nokit", "ss", workdir=tmp_path / "w")
    assert not (tmp_path / "w").exists()
    with pytest.raises(KeyError, match="nokit"):
        spec.value("f_min:nokit:tt")
    with pytest.raises(SystemExit, match="floor results missing for: cedar_tspc_div2 tt"):
        F.summary(src=tmp_path, dst=tmp_path / "floor.json")
    assert not (tmp_path / "floor.json").exists()


def _gate_wave(vdd=1.2, f=1e6, decay=None, swap=False):
    """A dual-rail gate's bench as cedar.char.floor writes it, drawn ideal: clock edges at (k + 0.25) T,
    EVAL high from 0.05 T after the rise to the fall, Y = !A and Y_B = A in evaluation (bits 1, 0, ...),
    both rails high otherwise; 1 uA from the supply.  decay = (cycle, rail, volts): that rail, which
    should stay high, sags to `volts` late in that cycle's evaluation; swap: Y and Y_B exchanged."""
    T = 1.0 / f
    t = np.linspace(0, (F.GATE_WARM + F.GATE_CHECK + 2) * T, 40001)
    ph = t / T - 0.25
    k = np.floor(ph)
    frac = ph - k
    clk = np.where((frac >= 0) & (frac < 0.5), vdd, 0.0)
    ev = np.where((frac >= 0.05) & (frac < 0.5), vdd, 0.0)
    bit = (1 - (k.astype(int) % 2))
    y = np.where((ev > 0) & (bit == 1), 0.0, vdd)      # Y = !A: low in evaluation when A = 1
    yb = np.where((ev > 0) & (bit == 0), 0.0, vdd)
    if decay:
        c, rail, v = decay
        late = (k == c) & (frac > 0.3) & (frac < 0.5)
        if rail == "y":
            y = np.where(late, v, y)
        else:
            yb = np.where(late, v, yb)
    if swap:
        y, yb = yb, y
    return {"time": t, "v(clk)": clk, "v(eval)": ev, "v(y)": y, "v(y_b)": yb, "i(vdut)": np.full_like(t, -1e-6)}


def test_gate_check_judges_the_held_rail_late_in_evaluation():
    """The dual-rail gate bench's check (gate_analyse): an ideal gate passes with its energy per cycle; the
    rail that should stay high sagging to 0.79 VDD late in one evaluation fails (0.81 VDD passes); the two
    rails exchanged fail (the sense of Y = !A)."""
    vdd, f = 1.2, 1e6
    r = F.gate_analyse(_gate_wave(vdd, f), f, vdd)
    assert r["pass_"], r
    assert r["energy_fJ"] == pytest.approx(vdd * 1e-6 / f * 1e15, rel=1e-3)
    c = F.GATE_WARM + 4                    # an A = 0 cycle: Y is the rail held high
    assert c % 2 == 1
    assert not F.gate_analyse(_gate_wave(vdd, f, (c, "y", 0.79 * vdd)), f, vdd)["pass_"]
    assert F.gate_analyse(_gate_wave(vdd, f, (c, "y", 0.81 * vdd)), f, vdd)["pass_"]
    assert not F.gate_analyse(_gate_wave(vdd, f, (c + 1, "y_b", 0.79 * vdd)), f, vdd)["pass_"]
    assert not F.gate_analyse(_gate_wave(vdd, f, swap=True), f, vdd)["pass_"]
