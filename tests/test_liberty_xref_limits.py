"""Every single-clock Liberty file's CLK limits (min_period, min_pulse_width high / low) against a limit bench
that shares no code with the recipes (cedar.views.xref_limits; its runs as recorded by
`make librecord`, views/lib/record), with docs/spec.md `liberty_xref_limit_pass` / `_fail`:

- each committed file passes: at every CLK slew the cell passes just above the written value and the
  header's value for that slew, and fails 10 % below the latter and below the written value where the
  header says it fails; the prescaler's min_period also on the full check its header states (passes just
  above the written value, fails 10 % below it), whose criterion is tried on drawn runs and whose garbled
  statement is an error;
- damaged copies of each file, judged on the committed file's runs by monotonicity: each written limit
  x2 and x0.5, the high and low pulse widths exchanged (where they differ by more than the two bounds), the
  least slew's value written for the greatest; each is caught;
- the verdict rule on drawn runs: just past and just inside each bound on each side, a point no run
  decides, and a reference that contradicts itself;
- a missing or garbled reference or file is an error; the module imports no recipe."""
from __future__ import annotations

import ast
import copy
import json
import re
from pathlib import Path

import pytest

from cedar.views import librecord
from cedar import spec
from cedar.views import xref_limits as L
from cedar.views import libxref as X

REPO = Path(__file__).resolve().parents[1]
LIBS = sorted(p for p in (REPO / "views" / "lib").glob("cedar_*.lib") if p.stem.rsplit("_", 1)[0] in L.CRITERION)
UP, DOWN = 1 + spec.value("liberty_xref_limit_pass"), 1 - spec.value("liberty_xref_limit_fail")


def cell_of(path):
    return path.stem.rsplit("_", 1)[0]


def ref_of(path):
    return librecord.bench(path.stem, "limits")


def set_written(text, lim, factor=None, value=None):
    """The file's text with one written limit scaled (or set), in the CLK pin and in the header's
    'written W ns' of that limit (a copy consistent with itself)."""
    if lim == "min_period":
        pat = re.compile(r"(min_period : )([\d.]+)")
    else:
        kind = "rise_constraint" if lim.endswith("high") else "fall_constraint"
        pat = re.compile(r"(timing_type : min_pulse_width;.*?" + kind + r" \(scalar\) \{\s*values \(\")([\d.]+)", re.S)
    old = float(pat.search(text)[2])
    new = value if value is not None else old * factor
    text, n = pat.subn(lambda m: f"{m[1]}{new:.6g}", text)
    assert n == 1, lim
    head, body = text.split("*/", 1)
    if "the generator's valid range" in head:          # its header states one value per limit
        said = {"min_period": r"(period\s+at\s+50\s+%\s+duty\s+)[\d.]+(\s+ns)",
                "min_pulse_width_high": r"(high\s+pulse\s+\(low\s+[\d.]+\s+ns\)\s+)[\d.]+(\s+ns)",
                "min_pulse_width_low": r"(low\s+pulse\s+\(high\s+[\d.]+\s+ns\)\s+)[\d.]+(\s+ns)"}[lim]
    else:
        said = r"(" + lim + r" (?:\([^)]*\) )?per CLK slew \(ns\):.*?; written )[\d.]+( ns)"
    head, n = re.subn(said, lambda m: f"{m[1]}{new:.6g}{m[2]}", head, flags=re.S)
    assert n == 1, lim
    full = re.compile(r"(the\s+full\s+check\s+at\s+CLK\s+slew\s+[\d.]+\s+ns:\s+passes\s+at\s+)([\d.]+)(\s+ns,\s+fails\s+at\s+)([\d.]+)")
    if lim == "min_period" and full.search(head):       # the prescaler's full check: scaled with it
        head = full.sub(lambda m: f"{m[1]}{new:.6g}{m[3]}{float(m[4]) * new / old:.6g}", head)
    return head + "*/" + body


# ----------------------------------------------------------------------------- the committed files
def test_every_single_clock_file_has_a_limit_bench():
    assert len(LIBS) == 12, [p.stem for p in LIBS]


ROW = "| Liberty CLK limits against the independent bench"


def unmet_listed():
    """{(file stem, limit, slew)} the row of reports/unmet.md names as not shown."""
    rows = [l for l in (REPO / "reports" / "unmet.md").read_text().splitlines() if l.startswith(ROW)]
    assert len(rows) == 1, f"reports/unmet.md: {len(rows)} rows starting {ROW!r}"
    m = re.search(r"not shown: (.*?)\. ", rows[0])
    assert m, "the row names nothing as not shown"
    return {(a, b, float(c)) for a, b, c in re.findall(r"(cedar_\w+?_(?:tt|ss)) (min_\w+) at CLK slew ([\d.]+)", m.group(1))}


def problem_keys(stem, problems):
    return {(stem, p.split(" at CLK slew")[0], float(re.search(r"at CLK slew ([\d.]+)", p)[1])) for p in problems}


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_committed_file_agrees_with_the_limit_bench(path):
    """Every limit the bench shows; the ones it does not are exactly the listed misses of reports/unmet.md."""
    ref = ref_of(path)
    assert (ref["cell"], ref["corner"]) == tuple(path.stem.rsplit("_", 1))
    got = problem_keys(path.stem, L.check(path, ref))
    assert got == {k for k in unmet_listed() if k[0] == path.stem}, "\n".join(L.check(path, ref))
    # the bench ran every point the file calls for, and decided each where it must (not by inference alone)
    asked = L.runs_of(path, cell_of(path))
    assert len(ref["runs"]) == len(asked)


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_damaged_copies_fail(path, tmp_path):
    ref, text = ref_of(path), path.read_text()
    wr = L.written(path)
    p = tmp_path / path.name
    for lim in wr:
        for f in (2.0, 0.5):
            p.write_text(set_written(text, lim, f))
            got = L.check(p, ref)
            assert any(g.startswith(lim) for g in set(got) - set(L.check(path, ref))), (lim, f, got)
        # the least slew's value written for the greatest
        ps = L.per_slew(path)[lim]["slews"]
        least = min(v for v, _ in ps.values())
        if least * UP < DOWN * max(v for v, _ in ps.values()):
            p.write_text(set_written(text, lim, value=least))
            got = set(L.check(p, ref)) - set(L.check(path, ref))
            assert any(g.startswith(lim) for g in got), (lim, "least for greatest")
    if "min_pulse_width_high" in wr:
        hi, lo = wr["min_pulse_width_high"], wr["min_pulse_width_low"]
        if max(hi, lo) * DOWN > min(hi, lo) * UP:
            t = set_written(set_written(text, "min_pulse_width_high", value=lo), "min_pulse_width_low", value=hi)
            p.write_text(t)
            assert set(L.check(p, ref)) - set(L.check(path, ref)), "high and low pulse widths exchanged"


# -------------------------------------------------------------------------- the verdict rule on drawn runs
def drawn(value, passed_at_or_above):
    """A reference of runs at 0.5 .. 1.5 x value, passing at and above passed_at_or_above."""
    runs = [dict(limit="min_period", slew=0.1, value=value * f, passed=value * f >= passed_at_or_above)
            for f in (0.5, 0.8, 0.9, 0.95, 1.0, 1.05, 1.1, 1.5)]
    return dict(runs=runs)


def test_verdict_by_monotonicity():
    ref = drawn(1.0, 1.0)
    assert L.verdict(ref, "min_period", 0.1, 1.2) is True          # a pass below decides
    assert L.verdict(ref, "min_period", 0.1, 0.85) is False        # a failure above decides
    assert L.verdict(ref, "min_period", 0.1, 1.0) is True
    assert L.verdict(ref, "min_period", 0.1, 0.4) is False
    assert L.verdict(ref, "min_period", 0.2, 1.0) is None          # no run at that slew
    bad = drawn(1.0, 1.0)
    bad["runs"][0]["passed"] = True                                 # passes at 0.5, fails at 0.8: not monotone
    assert L.verdict(bad, "min_period", 0.1, 0.6) is None
    assert L.verdict(bad, "min_period", 0.1, 0.4) is False


def test_gate_just_inside_and_just_past_each_bound():
    """A boundary just inside the pass bound (the cell passes at UP x the value) and just past it, and the
    same for the fail bound, on a drawn ladder of runs at those points."""
    v = 1.0
    for boundary, ok in ((UP * 0.999, True), (UP * 1.001, False)):   # must pass at UP x v
        ref = dict(runs=[dict(limit="min_period", slew=0.1, value=x, passed=x >= boundary)
                         for x in (UP * v, DOWN * v)])
        assert L.verdict(ref, "min_period", 0.1, UP * v) is ok
    for boundary, ok in ((DOWN * 1.001, True), (DOWN * 0.999, False)):  # must fail at DOWN x v
        ref = dict(runs=[dict(limit="min_period", slew=0.1, value=x, passed=x >= boundary)
                         for x in (UP * v, DOWN * v)])
        assert (L.verdict(ref, "min_period", 0.1, DOWN * v) is False) is ok


def test_criterion_on_drawn_waveforms():
    """The short criterion: valid alternating samples pass; one sample in the forbidden band, one sample
    out of sequence, or too few edges fail."""
    import numpy as np
    T, vdd = 1.0, 1.2
    t = np.linspace(0, 30, 30001)
    clk = np.where((t % T) < T / 2, vdd, 0.0)
    clk[t < 0.5] = 0.0
    q = np.where(((t - 0.5) // T) % 2 == 0, vdd, 0.0)
    assert L.passes("cedar_tspc_div2", t, clk, q, vdd, T)
    q_mid = q.copy()
    q_mid[(t > 10.8) & (t < 11.0)] = 0.5 * vdd            # the sample 0.9 T after the edge at 10
    assert not L.passes("cedar_tspc_div2", t, clk, q_mid, vdd, T)
    q_seq = q.copy()
    q_seq[(t > 12.0) & (t < 13.0)] = vdd - q_seq[(t > 12.0) & (t < 13.0)]
    assert not L.passes("cedar_tspc_div2", t, clk, q_seq, vdd, T)
    short = t < 8
    assert not L.passes("cedar_tspc_div2", t[short], clk[short], q[short], vdd, T)


FULL = dict(segments=[(3, 4), (2, 4), (3, 4)], settle=2)


def drawn_full(T=1.0, vdd=1.2, damage=None):
    """A prescaler run drawn for FULL (full_plan of cedar_presc23's warm-up): Q high one cycle in three, two,
    three per segment, from the first rising CLK at 0.5 ns; one damage: "band" (one sample of segment 2 at
    half VDD), "sequence" (one sample of segment 2 flipped), "settle" (one sample flipped in the settle
    cycles after a switch: not judged)."""
    import numpy as np
    windows, switches, n = L.full_plan("cedar_presc23", FULL)
    t = np.linspace(0, 0.5 + (n + 1) * T, (n + 1) * 400 + 201)
    clk = np.where(((t - 0.5) % T < T / 2) & (t >= 0.5), vdd, 0.0)
    bits = np.zeros(n + 1)
    for m, a, b in windows:
        bits[a:b] = [1 if (j - a) % m == 0 else 0 for j in range(a, b)]
    lv = bits * vdd
    k2 = windows[1][1] + 3
    if damage == "sequence":
        lv[k2] = vdd - lv[k2]
    elif damage == "band":
        lv[k2] = 0.5 * vdd
    elif damage == "settle":
        lv[switches[0][0]] = vdd - lv[switches[0][0]]
    cyc = np.clip(((t - 0.5) // T).astype(int), 0, n)           # Q takes cycle k's bit over cycle k
    return t, clk, lv[cyc], vdd, T, windows


@pytest.mark.parametrize("damage", [None, "band", "sequence", "settle", "short"])
def test_full_criterion_on_drawn_waveforms(damage):
    """The prescaler's full check: each segment on its own modulus passes; one sample of one segment out of
    its sequence, or in the forbidden band, fails; a wrong sample in the settle cycles after a switch does
    not count; a run shorter than the plan fails."""
    t, clk, q, vdd, T, windows = drawn_full(damage=None if damage == "short" else damage)
    if damage == "short":
        keep = t < 0.5 + (windows[-1][2] - 2) * T
        t, clk, q = t[keep], clk[keep], q[keep]
    assert [m for m, _, _ in windows] == [3, 2, 3]
    assert L.passes_full("cedar_presc23", t, clk, q, vdd, T, windows) is (damage in (None, "settle")), damage
    # the segments' moduli exchanged: every segment off its sequence
    swapped = [(5 - m, a, b) for m, a, b in windows]
    assert not L.passes_full("cedar_presc23", t, clk, q, vdd, T, swapped)


def test_full_plan_follows_the_header():
    """The runs switch MC between the segments after the stated settle cycles, to the modulus's level."""
    windows, switches, n = L.full_plan("cedar_presc23", FULL)
    w = L.CRITERION["cedar_presc23"]["warm"]
    assert windows == [(3, w, w + 12), (2, w + 14, w + 22), (3, w + 24, w + 36)]
    assert switches == [(w + 12, 0), (w + 22, 1)] and n == w + 38
    path = REPO / "views" / "lib" / "cedar_presc23_tt.lib"
    full = L.full_check(path, "cedar_presc23")
    assert full["segments"] == [(3, 64), (2, 64), (3, 64)] and full["settle"] == 6
    assert full["passes"] == pytest.approx(L.written(path)["min_period"], rel=1e-3)
    assert L.full_check(REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib", "cedar_tspc_div2") is None


def test_a_failed_full_check_alone_is_named():
    """On the committed prescaler reference, the full check's pass run turned into a failure (the rest as
    run) is the one problem, and so is its fail run turned into a pass."""
    for path in [p for p in LIBS if cell_of(p) == "cedar_presc23"]:
        ref = ref_of(path)
        full = [k for k, r in enumerate(ref["runs"]) if r["limit"] == "min_period_full"]
        assert len(full) == 2, path.stem
        for k in full:
            bad = copy.deepcopy(ref)
            bad["runs"][k]["passed"] = not bad["runs"][k]["passed"]
            got = set(L.check(path, bad)) - set(L.check(path, ref))
            assert len(got) == 1 and got.pop().startswith("min_period_full at CLK slew"), (path.stem, k)


@pytest.mark.parametrize("damage", ["no_result", "no_plan", "same_modulus", "fails_above"])
def test_a_garbled_full_check_is_an_error(damage, tmp_path):
    path = REPO / "views" / "lib" / "cedar_presc23_tt.lib"
    text = path.read_text()
    bad = {"no_result": re.sub(r"the full check at CLK slew", "the long check at CLK slew", text),
           "no_plan": re.sub(r"MC switched to\s+divide-by-2", "MC set to divide-by-2", text),
           "same_modulus": re.sub(r"MC switched to\s+divide-by-2", "MC switched to divide-by-3", text),
           "fails_above": re.sub(r"(passes at ([\d.]+) ns, fails at )[\d.]+", lambda m: f"{m[1]}{float(m[2]) * 1.1:.4g}", text)}[damage]
    assert bad != text, damage
    p = tmp_path / path.name
    p.write_text(bad)
    with pytest.raises(L.LimitError):
        L.check(p, ref_of(path))


def drawn_phases(T=5.0, n=8, vdd=1.2, damage=None):
    """Generator phases drawn per cycle k (CLK rising at k T): PRE (PRE_B low) 0.05-0.25, EVAL 0.30-0.55,
    DIS 0.60-0.85, DIS_B low 0.60-0.95 of each cycle; one damage in
    cycle 4: "overlap" (EVAL into DIS), "missing" (no DIS), "second" (a second EVAL after DIS), "clash" (DIS_B
    low during EVAL), "short" (EVAL to 80 % only)."""
    import numpy as np
    t = np.linspace(0, n * T, n * 2000 + 1)
    col = {"time": t, "v(clk)": np.where(((t % T) < T / 2) & (t > 0.01), vdd, 0.0)}     # rising at 0+, T, 2T, ...
    on = {k: np.zeros_like(t) for k in ("pre_b", "eval", "dis", "dis_b")}
    for k in range(n):
        windows = {"pre_b": [(0.05, 0.25)], "eval": [(0.30, 0.55)], "dis": [(0.60, 0.85)], "dis_b": [(0.60, 0.95)]}
        level = {"eval": 1.0}
        if k == 4:
            if damage == "overlap":
                windows["eval"] = [(0.30, 0.65)]
            elif damage == "missing":
                windows["dis"] = []
            elif damage == "second":
                windows["eval"].append((0.88, 0.93))
                windows["dis_b"] = [(0.60, 0.86)]
            elif damage == "clash":
                windows["dis_b"] = [(0.50, 0.95)]
            elif damage == "short":
                level["eval"] = 0.8
        for name, ws in windows.items():
            for a, b in ws:
                on[name][(t >= (k + a) * T) & (t < (k + b) * T)] = level.get(name, 1.0)
    for name, v in on.items():
        col[f"v({name})"] = (1 - v) * vdd if name.endswith("_b") else v * vdd
    return col, vdd, T, n


@pytest.mark.parametrize("damage", [None, "overlap", "missing", "second", "clash", "short", "few"])
def test_generator_criterion_on_drawn_phases(damage):
    """The generator's criterion: drawn valid phases pass, each damage in one cycle fails, and so does a run
    with too few whole cycles; the datasheet's phase check (cedar.char.dpa.phase_check, the recipe's) gives the
    same verdict on the same waveforms."""
    from cedar.char import dpa
    col, vdd, T, n = drawn_phases(damage=None if damage == "few" else damage)
    cycles = n + 3 if damage == "few" else n
    got = L.phases_pass("cedar_clkgen3", col, vdd, T, cycles)
    assert got is (damage is None), damage
    if damage != "few":
        w = {"time": col["time"] * 1e-9, **{k: v for k, v in col.items() if k != "time"}}
        assert bool(dpa.phase_check(w, vdd, T * 1e-9)[0]) is got


@pytest.mark.parametrize("damage", ["no_header", "no_per_slew", "mismatch", "two_clk", "empty"])
def test_a_garbled_file_is_an_error(damage, tmp_path):
    path = REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib"
    text = path.read_text()
    bad = {"no_header": text.split("*/", 1)[1],
           "no_per_slew": re.sub(r"min_period per CLK slew \(ns\):", "min_period by slew:", text),
           "mismatch": re.sub(r"(min_period : )[\d.]+;", r"\g<1>9.9;", text),
           "two_clk": text.replace("pin (Q) {", "pin (CLK) {", 1),
           "empty": ""}[damage]
    assert bad != text
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    with pytest.raises(X.XrefError):
        L.check(p, ref_of(path))


@pytest.mark.parametrize("damage", ["no_low_pulse", "other_phase", "no_load"])
def test_a_garbled_generator_header_is_an_error(damage, tmp_path):
    """The generator's header states its runs' load, cycles and other phase: one not read is an error."""
    path = REPO / "views" / "lib" / "cedar_clkgen3_tt.lib"
    text = path.read_text()
    bad = {"no_low_pulse": re.sub(r"low pulse\s+\(high", "low phase (high", text, count=1),
           "other_phase": re.sub(r"\(high 5 ns\)", "(high 4 ns)", text, count=1),
           "no_load": re.sub(r"last\s+load ([\d.]+) pF on every phase", r"last load \1 pF on one phase", text, count=1)}[damage]
    assert bad != text, damage
    p = tmp_path / path.name
    p.write_text(bad)
    with pytest.raises(X.XrefError):
        L.check(p, ref_of(path))


def test_a_missing_reference_or_unknown_cell_or_corner_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        L.main(["--check", str(LIBS[0]), "--ref", str(tmp_path / "none.json")])
    for bad in ({}, {"runs": []}, None):
        with pytest.raises(L.LimitError):
            L.check(LIBS[0], bad)
    with pytest.raises(ValueError):
        L.reference("cedar_tspc_div2", "nokit", tmp_path)
    with pytest.raises(L.LimitError):
        L.reference("nokit_cell", "tt", tmp_path)


def test_the_bench_imports_no_recipe():
    tree = ast.parse((REPO / "cedar" / "views" / "xref_limits.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {f"{node.module}.{a.name}" for a in node.names} | {node.module or ""}
        elif isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
    shared = {n for n in names if re.search(r"liberty|libbench|libfile|libconstraint|libpower|cedar\.views\.", n)
              and n not in ("cedar.views.libxref", "cedar.views")}
    assert not shared, shared


def test_the_recipes_check_refuses_a_sample_past_the_run():
    """libbench.div_check (the recipes' limit criterion) sampled its last Q point past the end of its run and
    read the run's last point instead (the slow-slew limits came out too large): a run that ends before
    that sample is an error, a run of check_cycles() cycles is judged."""
    import numpy as np
    from cedar.views import libbench as LB
    T, vdd, slew = 1.0, 1.2, 0.3294
    n_ok = LB.check_cycles(slew, T)
    e50 = LB.TD_NS + slew / (LB.SLEW_HI - LB.SLEW_LO) / 2

    def run(ncyc):
        t = np.linspace(0, LB.TD_NS + (ncyc - 0.05) * T, 200001)
        clk = np.where(((t - e50) % T < T / 2) & (t >= e50), vdd, 0.0)
        q = np.where(((t - e50 - 0.2) // T) % 2 == 0, vdd, 0.0)
        return {"time": t * 1e-9, "v(clk)": clk, "v(q)": q}
    assert LB.div_check(run(n_ok), T, T / 2, vdd)
    with pytest.raises(RuntimeError):
        LB.div_check(run(LB.CHECK_WARM + LB.CHECK_CYC + 1), T, T / 2, vdd)
