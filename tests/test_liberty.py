"""Liberty views (views/lib/<cell>_<corner>.lib, made by cedar/views/liberty.py from extracted-netlist
ngspice runs): OpenSTA reads them and reports every arc; the min_period the regeneration measured at
the first CLK slew agrees with the measured max toggle rate (build/char/<cell>/<corner>.json, independent
bench: kit inverter clock driver, inv_1 + 2 fF load) within 10 %, and the Liberty's is the largest over
the CLK slews; every file equals the one its recorded regeneration wrote (views/lib/record, `make
librecord`: each record's inputs are today's, tests/test_librecord.py), and the files of views.mk's fixed
list LIB_RESIM are re-simulated in this run (`make libresim`: build/lib/regen/<cell>_<corner>.lib) and
must equal the committed ones byte for byte; one arc per cell, as the recorded regeneration measured it
(its measured.json, before the writer formats it), lies within 10 % of the committed table value, and a
damaged copy (one delay table halved) is caught by the same comparison."""
import json
import re
import shutil
from pathlib import Path

import pytest

import makevars  # noqa: E402 (tests/)
from cedar.views import librecord
from cedar.views import liberty as L
from cedar.views import liberty_dualrail as D
from cedar.views import liberty_tspc as LT
from cedar.reportcheck import compare
from cedar.views.lef import all_cells

REPO = Path(__file__).resolve().parents[1]
CELLS = [c for c in all_cells() if c in L.SPECS]
# every library cell's Liberty is regenerated and compared, the dual-rail family's too
REGEN_CELLS = [c for c in all_cells() if c in L.SPECS or c in D.SPECS]
CORNERS = list(L.CORNERS)
TOL = 0.10
# one arc per cell: the middle table point
SLEW, LOAD = L.SLEWS[1], L.LOADS[1]

assert shutil.which("sta") and shutil.which("ngspice"), "OpenSTA and ngspice must be on PATH: a missing tool is a failure"


def lib_path(cell, corner):
    p = L.LIB_DIR / f"{cell}_{corner}.lib"
    assert p.exists(), f"{p.relative_to(REPO)} missing: make liberty"
    return p


def timing_groups(lib, cell):
    c = lib.cell(cell)
    return [(pin.args[0], t) for pin in c.sub("pin") for t in pin.sub("timing")]


STA_KIND = {"rising_edge": "Reg Clk to Q", "falling_edge": "Reg Clk to Q", "min_pulse_width": "width",
            "setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold", "hold_falling": "hold"}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", REGEN_CELLS)
def test_sta_reads_liberty_and_reports_every_arc(cell, corner, tmp_path):
    p = lib_path(cell, corner)
    lib = L.read(p)
    r = L.sta_check(cell, p, workdir=tmp_path)
    assert r["ok"], r["errors"] or r["out"][-2000:]
    for pin, t in timing_groups(lib, cell):
        rel, tt = t.get("related_pin"), t.get("timing_type", "combinational")
        kind = STA_KIND.get(tt, "combinational")
        got = [a for a in r["arcs"] if a[0] == rel and a[1] == pin and a[2] == kind]
        assert got, f"OpenSTA does not report {rel} -> {pin} ({tt}): {r['arcs']}"
        if kind not in ("width", "setup", "hold"):
            d = r["paths"].get(pin.lower())
            assert d and d > 0, f"no timed path to {pin}: {r['out'][-1500:]}"


def measured_fmax(cell, corner):
    f = REPO / "build" / "char" / cell / f"{corner}.json"
    assert f.exists(), f"{f.relative_to(REPO)} missing: make char"
    return json.loads(f.read_text())["fmax_hz"]


MEASURED_KINDS = ("div2", "tspc_divn")   # cells whose max toggle rate cedar.char measures


def clock_limits(cell, corner):
    """The CLK limits as the recorded regeneration measured them at every CLK slew of the axis
    (its measured.json, views/lib/record; tests/test_librecord.py checks the record):
    {name: {value, slew, per_slew {slew: [pass, fail]}}}."""
    lims = librecord.measured(cell, corner).get("clock_limits")
    assert lims and "min_period" in lims, f"{cell}_{corner}: no clock_limits in its record"
    return lims


def min_period_verdict(lib_min_period, lims, t_meas):
    """What is wrong with a Liberty min_period (ns) against the regeneration's per-slew figures and the
    measured toggle rate 1 / t_meas: the figure at the first CLK slew (the char bench's fast clock) within
    TOL of t_meas; the Liberty's at least every slew's (it holds for any slew up to max_transition) and not
    above the worst one by more than the printed digits."""
    per = {float(k): v[0] for k, v in lims["min_period"]["per_slew"].items()}
    worst = lims["min_period"]["value"]
    bad = []
    first = per[min(per)]
    if abs(first - t_meas) > TOL * t_meas:
        bad.append(f"min_period at the first CLK slew {first:.4g} ns, 1/fmax {t_meas:.4g} ns")
    low = [s for s, v in per.items() if lib_min_period < v * (1 - 1e-4)]
    if low:
        bad.append(f"Liberty min_period {lib_min_period:.4g} ns below the measured one at CLK slew(s) {low}")
    if lib_min_period > worst * (1 + 1e-4):
        bad.append(f"Liberty min_period {lib_min_period:.4g} ns above the worst slew's {worst:.4g} ns")
    return bad


# div2 and tspc_divn cells: both corners must be measured by `make char` in the same run (the test
# fails when the JSON is missing); the dff and the ctl slice have no toggle-rate measurement
@pytest.mark.parametrize("cell,corner", [(c, k) for c in CELLS for k in CORNERS
                                         if L.SPECS[c]["kind"] in MEASURED_KINDS])
def test_sta_min_period_agrees_with_measured_toggle_rate(cell, corner, tmp_path):
    """OpenSTA's clock period check reads the Liberty min_period; that value holds at every CLK slew of the
    axis (the largest of the regeneration's per-slew figures), and the figure at the first slew is within
    10 % of 1 / measured max toggle rate (cedar.char's bench, a kit-inverter clock of fast edges).
    report_clock_min_period is printed too: for one cell alone it has no register-to-register path
    (the divider's feedback is inside the cell), so it reports 0 and cannot be the comparison."""
    p = lib_path(cell, corner)
    t_meas = 1e9 / measured_fmax(cell, corner)
    r = L.sta_check(cell, p, period_ns=t_meas, workdir=tmp_path)
    assert r["ok"], r["errors"]
    print(f"{cell} {corner}: report_clock_min_period {r['clock_min_period']} ns; "
          f"Liberty min_period check {r['min_period_check']} ns; measured 1/fmax {t_meas:.4f} ns")
    assert r["min_period_check"] is not None, r["out"][-1500:]
    assert min_period_verdict(r["min_period_check"], clock_limits(cell, corner), t_meas) == []


def test_min_period_verdict_on_unequal_slews():
    """The worst-slew rule on made-up figures, both orders: the Liberty must carry the largest per-slew
    min_period; the smallest (min taken for max) or one in between fails, as does a first-slew figure off
    the toggle rate."""
    for per in ({"0.0186": [0.2, 0.19], "0.0966": [0.3, 0.29], "0.3294": [0.5, 0.49]},
                {"0.0186": [0.5, 0.49], "0.0966": [0.3, 0.29], "0.3294": [0.2, 0.19]}):
        worst = max(v[0] for v in per.values())
        lims = {"min_period": {"value": worst, "per_slew": per}}
        t = per["0.0186"][0]
        assert min_period_verdict(worst, lims, t) == []
        assert min_period_verdict(min(v[0] for v in per.values()), lims, t)
        assert min_period_verdict(0.3, lims, t)
        assert min_period_verdict(worst * 1.01, lims, t)
        assert min_period_verdict(worst, lims, t * 1.2)


def _damaged(src, dst, cell):
    """Copy of the Liberty with the first cell_rise table of `cell` halved."""
    text = src.read_text()
    i = text.index("cell_rise (")
    j = text.index("}", i)
    block = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e-?\d+)?)(?![\w.])",
                   lambda m: f"{float(m.group(1)) / 2:.5g}", text[text.index("values", i):j])
    dst.write_text(text[:text.index("values", i)] + block + text[j:])
    return dst


def check_arc(cell, corner, lib_file, measured):
    """Failures of the Liberty at (SLEW, LOAD) against the re-simulated values (within TOL)."""
    lib = L.read(lib_file)
    clks = [g.args[0] for g in lib.cell(cell).sub("pin") if g.get("clock") == "true"]
    if clks:
        clk = clks[0]
        outs = [pin for pin, t in timing_groups(lib, cell) if t.get("related_pin") == clk
                and t.get("timing_type") == "rising_edge"]
        d = L.arc_delay(lib, cell, outs[0], clk, SLEW, LOAD)
    else:   # combinational cell (cedar_presc23_ctl): the arc liberty_tspc.resimulate_arc re-runs, A -> DB
        d = L.arc_delay(lib, cell, "DB", "A", SLEW, LOAD, timing_types=("combinational",))
    bad = []
    for k, key in (("rise", "cell_rise"), ("fall", "cell_fall")):
        if abs(d[k] - measured[key]) > TOL * measured[key]:
            bad.append(f"{key}: Liberty {d[k]:.4f} ns, re-simulated {measured[key]:.4f} ns")
    return bad


REGEN = REPO / "build" / "lib" / "regen"


def measured_arc(cell, corner):
    """The clocked arc (or the ctl slice's A -> DB) at (SLEW, LOAD) as the recorded regeneration measured
    it: {'cell_rise': ns, ...}."""
    m = librecord.measured(cell, corner)
    (arc,) = m["arcs"].values()
    i, j = m["slews"].index(SLEW), m["loads"].index(LOAD)
    return {k: v[i][j] for k, v in arc.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [c for c in CELLS if L.SPECS[c]["kind"] in ("div2",) or c in LT.SPECS])
def test_one_arc_resimulated_within_10pct_and_damage_caught(cell, corner, tmp_path):
    p = lib_path(cell, corner)
    m = measured_arc(cell, corner)
    assert check_arc(cell, corner, p, m) == []
    bad = _damaged(p, tmp_path / p.name, cell)
    assert L.read(bad)   # still a valid Liberty
    assert check_arc(cell, corner, bad, m), "a Liberty with cell_rise halved was not caught"


def _scaled_min_period(src, dst, factor):
    text = re.sub(r"(min_period : )([\d.eE+-]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.5g}",
                  src.read_text())
    dst.write_text(text)
    return dst


@pytest.mark.parametrize("cell", [c for c in CELLS if L.SPECS[c]["kind"] in MEASURED_KINDS])
def test_min_period_and_sta_checks_catch_damaged_copies(cell, tmp_path):
    p = lib_path(cell, "tt")
    t_meas = 1e9 / measured_fmax(cell, "tt")
    lims = clock_limits(cell, "tt")
    r = L.sta_check(cell, _scaled_min_period(p, tmp_path / "half.lib", 0.5), period_ns=t_meas, workdir=tmp_path / "a")
    assert r["ok"] and min_period_verdict(r["min_period_check"], lims, t_meas), "halved min_period not caught"
    broken = tmp_path / "broken.lib"
    broken.write_text(p.read_text().replace('related_pin : "CLK";', 'related_pin : "CLKX";', 1))
    r = L.sta_check(cell, broken, workdir=tmp_path / "b")
    # caught = OpenSTA ran to its end and reported the planted pin (not a crash or another message)
    assert not r["ok"] and "STA_DONE" in r["out"], r["out"][-2000:]
    assert any(re.search(r"Warning 1294: .*broken\.lib line \d+, port CLKX not found\.$", e) for e in r["errors"]), \
        f"a Liberty arc on a missing pin not caught: {r['errors']}"
    assert all("CLKX" in e for e in r["errors"]), r["errors"]


def regen_differences(committed: Path, regenerated: Path) -> list[str]:
    """A committed Liberty and its regeneration must be the same bytes: the file holds no date or host,
    ngspice runs one thread on a canonical extracted netlist, so the same runs give the same text.  On a
    difference, the figures that moved are listed (cedar.reportcheck's comparison, 1 % or one printed
    digit) to say what changed; a difference inside that tolerance still fails."""
    a, b = committed.read_text(), regenerated.read_text()
    if a == b:
        return []
    moved = compare(a, b, committed.name)
    lines = [f"{committed.name}: line {i + 1}: {x!r} != {y!r}" for i, (x, y) in enumerate(zip(a.splitlines(), b.splitlines()))
             if x != y][:5]
    return [f"{committed.name} differs from its regeneration"] + (moved or lines or ["(line count differs)"])


def test_resimulated_liberty_equals_committed():
    """The files of LIB_RESIM re-simulated in this run (`make libresim`), compared figure by figure
    (regen_differences); the other files' regeneration is their record's (tests/test_librecord.py)."""
    stems = makevars.words("LIB_RESIM")
    assert stems, "views.mk's LIB_RESIM is empty: no file re-simulated"
    bad = []
    for stem in stems:
        new = REGEN / f"{stem}.lib"
        assert new.is_file(), f"{new.relative_to(REPO)} missing: make libresim"
        bad += regen_differences(REPO / "views" / "lib" / f"{stem}.lib", new)
    assert bad == []


def test_regeneration_check_catches_a_damaged_copy(tmp_path):
    cell = CELLS[0]
    p = lib_path(cell, "tt")
    bad = _damaged(p, tmp_path / p.name, cell)
    assert regen_differences(p, bad), "a Liberty with a delay table halved passed the regeneration check"


def test_regeneration_check_is_exact(tmp_path):
    """A regeneration whose one figure moved by 0.5 % (inside reportcheck's tolerance) is not the committed
    file: caught."""
    p = lib_path(CELLS[0], "tt")
    text = p.read_text()
    m = re.search(r"cell_leakage_power : ([\d.eE+-]+);", text)
    bad = tmp_path / p.name
    bad.write_text(text.replace(m.group(0), f"cell_leakage_power : {float(m.group(1)) * 1.005:.5g};", 1))
    assert regen_differences(p, bad), "a figure moved by 0.5 % passed the byte comparison"


@pytest.mark.parametrize("path", sorted(L.LIB_DIR.glob("*.lib")), ids=lambda p: p.name)
def test_committed_liberty_holds_no_date_or_host(path):
    """`make` rewrites a file only when its text changes, and the text holds no date, time or host name,
    so a build leaves the committed tree clean."""
    import socket
    text = path.read_text()
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b|\b\d\d:\d\d(:\d\d)?\b", text), path.name
    assert socket.gethostname() not in text, path.name


def test_writer_leaves_an_unchanged_file_alone(tmp_path):
    from cedar.views.libfile import write_if_changed
    f = tmp_path / "x.lib"
    assert write_if_changed(f, "library (x) { }\n")
    t0 = f.stat().st_mtime_ns
    assert not write_if_changed(f, "library (x) { }\n") and f.stat().st_mtime_ns == t0
    assert write_if_changed(f, "library (y) { }\n") and f.read_text() == "library (y) { }\n"
