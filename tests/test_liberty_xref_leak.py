"""Every Liberty file's leakage against a leakage bench that shares no code with the recipes
(cedar.views.xref_leak; its runs as recorded by `make librecord`, views/lib/record), within
docs/spec.md `liberty_xref_leak_tol`:

- each committed file's leakage_power agrees in every state whose held phases settled on the bench (their
  last two windows within docs/spec.md leak_settle), and cell_leakage_power with the mean of the states
  where every state settled; the files with a state not compared are exactly those the row of
  reports/unmet.md names, with the states it names;
- damaged copies of each file: one compared state's value x2 or x0.5, cell_leakage_power x2 or x0.5, and
  the largest and the least compared state exchanged (where they differ by more than twice the bound: an
  exchange of states closer than that stays inside the bound), fail;
- the gate just past and just inside its bound on each side, one state planted among agreeing ones;
- the bench held every state each file names; a missing or garbled reference or file is an error;
- the module imports no recipe, reader or writer of the project's Liberty."""
from __future__ import annotations

import ast
import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

from cedar.views import librecord
from cedar import spec
from cedar.views import xref_leak as L
from cedar.views import libxref as X

REPO = Path(__file__).resolve().parents[1]
LIBS = sorted((REPO / "views" / "lib").glob("cedar_*.lib"))
TOL = spec.value("liberty_xref_leak_tol")
ROW = "| Liberty leakage against the independent bench"


def cell_corner(path):
    cell, corner = path.stem.rsplit("_", 1)
    return cell, corner


def ref_of(path):
    return librecord.bench(path.stem, "leak")


def set_value(text, when, factor):
    """The file's text with the leakage_power value of state `when` scaled by factor."""
    pat = re.compile(r'(when : "' + re.escape(when) + r'";\s*value : )([-\d.eE+]+)(;)')
    assert len(pat.findall(text)) == 1, when
    return pat.sub(lambda m: f"{m[1]}{float(m[2]) * factor:.6g}{m[3]}", text)


def set_total(text, factor):
    pat = re.compile(r"(cell_leakage_power : )([-\d.eE+]+)(;)")
    assert len(pat.findall(text)) == 1
    return pat.sub(lambda m: f"{m[1]}{float(m[2]) * factor:.6g}{m[3]}", text)


def compared(path):
    """{when: bench mean nW} of the states the check compares (settled on the bench)."""
    ref = ref_of(path)
    written, _ = L.states(path)
    skip = L.not_compared(path, ref)
    out = {}
    for w in written:
        c = L.parse_when(w)
        vals = [p["nW"] for p in ref["phases"] if all(p["state"].get(k) == v for k, v in c.items())]
        if w not in skip and vals:
            out[w] = float(np.mean(vals))
    return out


def unmet_row():
    rows = [l for l in (REPO / "reports" / "unmet.md").read_text().splitlines() if l.startswith(ROW)]
    assert len(rows) == 1, f"reports/unmet.md: {len(rows)} rows starting {ROW!r}"
    return rows[0]


def row_states():
    """{file stem: {when}} that the unmet row names as not compared: `cedar_x_tt (EVAL, !EVAL)`."""
    out = {}
    for stem, states in re.findall(r"(cedar_\w+?_(?:tt|ss)) \(([^)]*)\)", unmet_row()):
        out[stem] = {s.strip() for s in states.split(",")}
    return out


# ----------------------------------------------------------------------------- the committed files
def test_every_library_file_has_a_leakage_bench():
    assert len(LIBS) == 24
    for p in LIBS:
        assert cell_corner(p)[0] in L.LEAK, p.name


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_committed_file_agrees_with_the_leakage_bench(path):
    assert L.check(path, ref_of(path)) == []


def test_states_not_compared_are_the_unmet_row():
    have = {p.stem: set(L.not_compared(p, ref_of(p))) for p in LIBS}
    have = {k: v for k, v in have.items() if v}
    assert row_states() == have


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_damaged_copies_fail(path, tmp_path):
    """Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every
    state is compared; the largest and least compared states exchanged fail where they differ by more than
    twice the bound (both orders: the damage is its own inverse)."""
    ref, text = ref_of(path), path.read_text()
    comp = compared(path)
    written, _ = L.states(path)
    p = tmp_path / path.name
    for w in comp:
        for f in (2.0, 0.5):
            p.write_text(set_value(text, w, f))
            got = L.check(p, ref)
            assert any(f"when {w}:" in g for g in got), (w, f, got)
    if len(comp) == len(written):
        for f in (2.0, 0.5):
            p.write_text(set_total(text, f))
            assert any("cell_leakage_power" in g for g in L.check(p, ref))
    if len(comp) >= 2:
        hi, lo = max(comp, key=comp.get), min(comp, key=comp.get)
        if comp[hi] > (1 + 2 * TOL) * comp[lo]:
            swapped = set_value(set_value(text, hi, written[lo] / written[hi]), lo, written[hi] / written[lo])
            p.write_text(swapped)
            got = L.check(p, ref)
            assert any(f"when {hi}:" in g for g in got) and any(f"when {lo}:" in g for g in got), got


def test_some_files_compare_every_state_and_some_a_swap():
    """The damages above test something: files where every state is compared, and files whose compared
    states differ enough that an exchange must be caught."""
    full = [p for p in LIBS if len(compared(p)) == len(L.states(p)[0])]
    spread = [p for p in LIBS if len(compared(p)) >= 2
              and max(compared(p).values()) > (1 + 2 * TOL) * min(compared(p).values())]
    assert len(full) >= 8 and len(spread) >= 2, ([p.stem for p in full], [p.stem for p in spread])


# -------------------------------------------------------------------------- the gate on drawn numbers
def own_reference(path, prev_factor=1.0):
    """A reference whose held phases give the file's own values (the bench agreeing exactly), one phase per
    state, settled unless prev_factor says otherwise."""
    phases = []
    for w, v in L.states(path)[0].items():
        phases.append(dict(state=L.parse_when(w), nW=v, prev_nW=v * prev_factor))
    return dict(phases=phases)


@pytest.mark.parametrize("which", ["first", "last"])
def test_gate_just_inside_and_just_past_on_each_side(which, tmp_path):
    path = REPO / "views" / "lib" / "cedar_presc23_ss.lib"
    base = own_reference(path)
    assert L.check(path, base) == []
    i = 0 if which == "first" else -1
    for ratio, fails in ((1 + TOL * 1.02, True), (1 + TOL * 0.98, False),
                         (1 - TOL * 1.02, True), (1 - TOL * 0.98, False)):
        ref = copy.deepcopy(base)
        ph = ref["phases"][i]
        ph["nW"] = ph["prev_nW"] = ph["nW"] / ratio                  # Liberty / bench = ratio
        got = L.check(path, ref)
        # the planted state fails; cell_leakage_power moves by a quarter of it and stays inside
        assert len(got) == (1 if fails else 0), (ratio, got)
    # the total alone: every state agrees, cell_leakage_power just past / just inside
    text = path.read_text()
    p = tmp_path / path.name
    for ratio, fails in ((1 + TOL * 1.02, True), (1 + TOL * 0.98, False),
                         (1 - TOL * 1.02, True), (1 - TOL * 0.98, False)):
        mean = float(np.mean(list(L.states(path)[0].values())))
        p.write_text(set_total(text, mean * ratio / L.states(path)[1]))
        got = L.check(p, base)
        assert len(got) == (1 if fails else 0) and (not fails or "cell_leakage_power" in got[0]), (ratio, got)


def test_settle_decides_what_is_compared():
    """A held phase whose last two windows differ just past leak_settle is not compared (the x2 value
    passes), just inside it is (the x2 value fails); cell_leakage_power is then not compared either."""
    path = REPO / "views" / "lib" / "cedar_presc23_ss.lib"
    settle = spec.value("leak_settle")
    text = path.read_text()
    for prev_factor, compared_ in ((1 / (1 - settle * 1.02), False), (1 / (1 - settle * 0.98), True)):
        ref = own_reference(path)
        ref["phases"][0]["prev_nW"] = ref["phases"][0]["nW"] * prev_factor
        w0 = [w for w in L.states(path)[0]][0]
        assert bool(L.not_compared(path, ref)) is (not compared_)
        damaged = json.loads(json.dumps(ref))
        damaged["phases"][0]["nW"] /= 2
        damaged["phases"][0]["prev_nW"] /= 2
        got = L.check(path, damaged)
        assert any(f"when {w0}:" in g for g in got) is compared_, got


def test_a_state_the_bench_did_not_hold_or_a_phase_in_no_state_is_a_problem():
    path = REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib"
    ref = own_reference(path)
    r = copy.deepcopy(ref)
    del r["phases"][0]
    got = L.check(path, r)
    assert any("held no phase" in g for g in got), got
    r = copy.deepcopy(ref)
    r["phases"][0]["state"] = {"CLK": 1}                        # Q not read: in none of the file's states
    assert any("meets 0" in g for g in L.check(path, r))
    for bad in ({}, {"phases": []}, None):
        with pytest.raises(L.LeakError):
            L.check(path, bad)


@pytest.mark.parametrize("damage", ["truncated", "unit", "no_total", "no_when", "bad_when", "empty", "twice"])
def test_a_garbled_liberty_file_is_an_error(damage, tmp_path):
    path = REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib"
    text = path.read_text()
    bad = {"truncated": text[: len(text) // 2],
           "unit": text.replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1pW"'),
           "no_total": re.sub(r"cell_leakage_power : [^;]*;", "", text),
           "no_when": text.replace('when : "!CLK&!Q";', "", 1),
           "bad_when": text.replace('when : "!CLK&!Q";', 'when : "!CLK|!Q";', 1),
           "empty": "",
           "twice": text.replace('when : "!CLK&Q";', 'when : "!CLK&!Q";', 1)}[damage]
    assert bad != text
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    with pytest.raises(X.XrefError):
        L.check(p, own_reference(path))


def test_a_missing_reference_or_unknown_cell_or_corner_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        L.main(["--check", str(LIBS[0]), "--ref", str(tmp_path / "none.json")])
    with pytest.raises(ValueError):
        L.reference("cedar_tspc_div2", "nokit", tmp_path)
    with pytest.raises(L.LeakError):
        L.reference("nokit_cell", "tt", tmp_path)


# ------------------------------------------------------------------------------------- the bench
@pytest.mark.parametrize("cell", sorted(L.LEAK))
def test_the_schedule_holds_each_level_for_the_specified_hold(cell):
    for corner in ("tt", "ss"):
        edges, holds, tstop = L.schedule(cell, corner)
        hold = spec.leak_hold_ns(cell, corner)
        assert len(holds) == 2 * L.LEAK[cell]["pairs"]
        for a, b, lv in holds:
            assert abs((b - a) - (hold - L.CLOCK_SLEW_NS / 0.6 / 2)) < 1e-9
            assert (a, bool(lv)) in edges
        assert all(t2 > t1 for (t1, _), (t2, _) in zip(edges, edges[1:])) and tstop > edges[-1][0]


def test_the_bench_imports_no_recipe():
    tree = ast.parse((REPO / "cedar" / "views" / "xref_leak.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {f"{node.module}.{a.name}" for a in node.names} | {node.module or ""}
        elif isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
    shared = {n for n in names if re.search(r"liberty|libbench|libfile|libconstraint|libpower|cedar\.views\.", n)
              and n not in ("cedar.views.libxref", "cedar.views")}
    assert not shared, shared
    assert "cedar.sim.wave" not in names and not any(n.endswith(".wave") for n in names)
