"""Liberty views of the dual-rail family (views/lib/<cell>_<corner>.lib, made by
cedar/views/liberty_dualrail.py from extracted-netlist ngspice runs, the dual-rail cells driven by the
extracted cedar_clkgen3; OpenSTA reads them in tests/test_liberty.py, with every library cell): one arc per
cell and corner (the first timing group, middle table point), as its recorded regeneration measured it
(its measured.json in views/lib/record, `make librecord`; test_liberty.py compares the whole
regenerated file), lies within 10 % of its table value, and a copy with that arc's cell_fall halved is
caught by the same comparison; the flip-flops' and dividers' min_period agrees with the generator-driven
toggle rate cedar.char measured on its own bench (build/char/<divider>/<corner>.json) within 10 %, and
copies with min_period 1 % past that limit on either side fail while 1 % inside pass."""
import json
import re
import shutil
from pathlib import Path

import pytest

from cedar.views import librecord
from cedar.views import liberty as L
from cedar.views import liberty_dualrail as D

REPO = Path(__file__).resolve().parents[1]
CORNERS = list(L.CORNERS)
TOL = 0.10
SLEW, LOAD = L.SLEWS[1], L.LOADS[1]

from cedar.views.lef import all_cells  # noqa: E402

# the library's dual-rail cells (LIB_CELLS); every one must have both corners' Liberty
CELLS = [c for c in D.SPECS if c in all_cells()]

assert shutil.which("sta") and shutil.which("ngspice"), "OpenSTA and ngspice must be on PATH: a missing tool is a failure"

def lib_path(cell, corner):
    p = L.LIB_DIR / f"{cell}_{corner}.lib"
    assert p.exists(), f"{p.relative_to(REPO)} missing: python -m cedar.views.liberty_dualrail {cell}"
    return p


def timing_groups(lib, cell):
    """The delay arcs of the cell's outputs (constraints and pulse widths of its inputs left out)."""
    return [(pin.args[0], t) for pin in lib.cell(cell).sub("pin") if pin.get("direction") == "output"
            for t in pin.sub("timing")]


def test_family_has_views():
    assert CELLS, "no dual-rail Liberty generated"


def test_sta_check_catches_arc_on_missing_pin(tmp_path):
    cell = CELLS[0]
    p = lib_path(cell, "tt")
    rel = timing_groups(L.read(p), cell)[0][1].get("related_pin")
    bad = tmp_path / p.name
    bad.write_text(p.read_text().replace(f'related_pin : "{rel}";', f'related_pin : "{rel}X";', 1))
    r = L.sta_check(cell, bad, workdir=tmp_path / "b")
    # caught = OpenSTA ran to its end and reported the planted pin (not a crash or another message)
    assert not r["ok"] and "STA_DONE" in r["out"], r["out"][-2000:]
    assert any(re.search(rf"Warning 1294: .*{re.escape(bad.name)} line \d+, port {rel}X not found\.$", e)
               for e in r["errors"]), f"an arc on a missing pin was not caught: {r['errors']}"
    assert all(f"{rel}X" in e for e in r["errors"]), r["errors"]


def first_arc(lib, cell):
    pin, t = timing_groups(lib, cell)[0]
    return pin, {k: L.table_lookup(lib, t.one(k), SLEW, LOAD) for k in ("cell_rise", "cell_fall")
                 if t.sub("cell_rise" if k == "cell_rise" else "cell_fall")}


def check_arc(cell, lib_file, measured):
    lib = L.read(lib_file)
    pin, tab = first_arc(lib, cell)
    rel = timing_groups(lib, cell)[0][1].get("related_pin")
    key = f"{rel}->{pin}" if f"{rel}->{pin}" in measured else pin     # inverters: one entry per arc
    assert "cell_fall" in tab
    bad = []
    for k, v in tab.items():
        m = measured[key][k]
        if abs(v - m) > TOL * m:
            bad.append(f"{pin} {k}: Liberty {v:.4f} ns, re-simulated {m:.4f} ns")
    return bad


def _damaged(src, dst):
    """Copy with the values of the first cell_fall table (the first timing group's) halved."""
    text = src.read_text()
    i = text.index("cell_fall (")
    a, j = text.index("values", i), text.index("}", i)
    block = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e-?\d+)?)(?![\w.])", lambda m: f"{float(m.group(1)) / 2:.5g}", text[a:j])
    dst.write_text(text[:a] + block + text[j:])
    return dst


def measured_arcs(cell, corner):
    """{pin: {table: ns}} at (SLEW, LOAD) as the recorded regeneration measured them (the generator's
    tables have a slew axis; the phase-driven cells' have one row, their slew being the generator's)."""
    m = librecord.measured(cell, corner)
    j = m["loads"].index(LOAD)
    i = m["slews"].index(SLEW) if m["slews"] else 0     # [] : one row, no slew axis
    pick = lambda rows: rows[i][j]
    return {o: {k: pick(v) for k, v in tabs.items()} for o, tabs in m["arcs"].items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_one_arc_resimulated_within_10pct_and_damage_caught(cell, corner, tmp_path):
    p = lib_path(cell, corner)
    m = measured_arcs(cell, corner)
    assert check_arc(cell, p, m) == []
    bad = _damaged(p, tmp_path / p.name)
    assert L.read(bad)
    assert check_arc(cell, bad, m), "a Liberty with cell_fall halved was not caught"


# The flip-flops and dividers: OpenSTA's min_period check on EVAL against the generator-driven toggle rate
# that cedar.char measured on its own bench (build/char/<divider>/<corner>.json: cedar.char.dualrail_ff,
# 64 cycles at each swept frequency; a flip-flop against its family's divider, the same slice with D on
# Q_B, both limited by the generator's phases).
FLIPFLOPS = [c for c in CELLS if D.SPECS[c]["kind"] == "ff"]


def measured_period_ns(cell, corner):
    """1 / the toggle rate cedar.char measured (ns): build/char/<divider>/<corner>.json of the cell's
    divider (a flip-flop: its family's)."""
    f = REPO / "build" / "char" / cell.replace("_dff", "_div2") / f"{corner}.json"
    assert f.is_file(), f"{f.relative_to(REPO)} missing: make char"
    return 1e9 / json.loads(f.read_text())["fmax_hz"]


def _with_min_period(src, dst, ns):
    dst.write_text(re.sub(r"(min_period : )([\d.eE+-]+)", lambda m: f"{m.group(1)}{ns:.6g}", src.read_text()))
    return dst


def min_period_off(cell, lib_file, t_meas, workdir):
    """The gate: OpenSTA's min period check of the file against 1 / measured toggle rate; '' when within
    TOL, else what is wrong."""
    r = L.sta_check(cell, lib_file, period_ns=t_meas, workdir=workdir)
    assert r["ok"], r["errors"] or r["out"][-1500:]
    got = r["min_period_check"]
    assert got is not None, r["out"][-1500:]
    return "" if abs(got - t_meas) <= TOL * t_meas else f"min_period {got:.4f} ns vs measured {t_meas:.4f} ns"


def test_every_flipflop_and_divider_of_the_family_is_checked():
    assert sorted(FLIPFLOPS) == sorted(c for c in D.SPECS if D.SPECS[c]["kind"] == "ff"), \
        "a dual-rail flip-flop or divider outside the library (LIB_CELLS)"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLIPFLOPS)
def test_min_period_agrees_with_generator_driven_toggle_rate(cell, corner, tmp_path):
    t_meas = measured_period_ns(cell, corner)
    p = lib_path(cell, corner)
    print(f"{cell} {corner}: Liberty min_period {L.read(p).cell(cell).one('pin', 'EVAL').get('min_period')} ns; "
          f"measured 1/fmax {t_meas:.4f} ns")
    assert min_period_off(cell, p, t_meas, tmp_path / "sta") == ""
    # the gate just past and just inside its limit, on each side
    for f, ok in ((1 - TOL - 0.01, False), (1 - TOL + 0.01, True), (1 + TOL - 0.01, True), (1 + TOL + 0.01, False)):
        bad = _with_min_period(p, tmp_path / f"x{f:.2f}.lib", f * t_meas)
        assert (min_period_off(cell, bad, t_meas, tmp_path / f"sta{f:.2f}") == "") == ok, f"min_period at {f} x measured"


def test_an_output_wobble_about_half_vdd_is_one_edge():
    """The power recipe's output edges (liberty_dualrail._output_edges) on a drawn rail: a full fall, a slow
    rise to 0.6 VDD that wobbles through 50 % three times (a coupled data edge), a dip to 46 % VDD (never
    below 45 %) and a full fall again: three edges, the wobble's last 50 % crossing its rise; the same dip
    to 44 % adds a fall and a rise."""
    import numpy as np
    vdd = 1.2
    t = np.linspace(0, 10e-9, 10001)

    def rail(dip):
        knots = [(0, 1.0), (1, 1.0), (1.5, 0.0), (3, 0.0), (3.5, 0.52), (3.6, 0.48), (3.7, 0.6), (5, 0.6),
                 (5.2, dip), (5.4, 0.6), (6, 0.6), (6.5, 0.0), (10, 0.0)]
        return np.interp(t * 1e9, [k[0] for k in knots], [k[1] * vdd for k in knots])
    got = D._output_edges({"time": t, "v(y)": rail(0.46)}, "v(y)", vdd)
    assert [r for _, r in got] == [False, True, False], got
    assert got[1][0] * 1e9 == pytest.approx(3.6 + 0.1 * 0.02 / 0.12, abs=2e-3)
    assert got[2][0] * 1e9 == pytest.approx(6.0 + 0.5 * 0.1 / 0.6, abs=2e-3)
    got = D._output_edges({"time": t, "v(y)": rail(0.44)}, "v(y)", vdd)
    assert [r for _, r in got] == [False, True, False, True, False], got


def _drawn_pattern(vdd=1.2):
    """A drawn phase pattern: DIS high 0-0.4 and 5.6-10 ns, edges 0.1 ns 0-100 %, sampled every 1 ps."""
    import numpy as np
    t = np.arange(0, 10, 0.001)
    v = vdd * np.clip(np.maximum((0.4 - t) / 0.1 + 0.5, (t - 5.6) / 0.1 + 0.5), 0, 1)
    return {"DIS": (1, [(0.4, False, 0.06), (5.6, True, 0.06)], D._thin_wave(t, v, D.REPLAY_TOL * vdd))}, t, v


def _crossings(pwl, vdd=1.2):
    import numpy as np
    x = [float(a) for a in pwl.split()]
    t, v = np.array(x[0::2]) * 1e9, np.array(x[1::2])
    h = vdd / 2
    out = []
    for rising in (True, False):
        i = np.nonzero((v[:-1] < h) & (v[1:] >= h) if rising else (v[:-1] > h) & (v[1:] <= h))[0]
        out += [(round(float(t[k] + (h - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])), 4), rising) for k in i]
    return sorted(out)


def test_replayed_phases_keep_their_waveform_and_move_one_edge():
    """The replay repeats the pattern's waveform (within REPLAY_TOL of its samples) every period from TD_NS, and
    a moved edge crosses 50 % where it is put, earlier or later, up to near its neighbour, the pin's other
    edges where they were; past its neighbour is an error."""
    import numpy as np
    pat, t, v = _drawn_pattern()
    w = np.array(pat["DIS"][2])
    assert np.abs(np.interp(t, w[:, 0], w[:, 1]) - v).max() <= D.REPLAY_TOL * 1.2 + 1e-12 and len(w) < 100
    td, P = D.LB.TD_NS, 10.0
    base = [(round(td + c * P + e, 4), r) for c in range(3) for e, r in ((0.4, False), (5.6, True))]
    assert _crossings(D._replay_pwl(pat, 3, P, 1.2)["DIS"]) == base
    for new in (5.0, 5.9, 9.0, 10.4 - 0.15, 0.55 + 0.15):
        got = _crossings(D._replay_pwl(pat, 3, P, 1.2, {("DIS", 1, 1): new})["DIS"])
        want = sorted([(round(td + P + new, 4), True) if (a, r) == (round(td + P + 5.6, 4), True) else (a, r)
                       for a, r in base])
        assert got == want, (new, got)
    with pytest.raises(RuntimeError):
        D._replay_pwl(pat, 3, P, 1.2, {("DIS", 1, 1): 10.5})
