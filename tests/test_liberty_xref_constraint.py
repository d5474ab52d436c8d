"""The setup / hold of every sequential Liberty file against a constraint bench that shares no code with the
recipes (cedar.views.xref_constraint; its runs as recorded by `make librecord`, views/lib/record),
with docs/spec.md `liberty_xref_constraint_pass` / `_fail`: the data pins' tables (D, MC, A / A_B) and the
dual-rail flip-flops' and dividers' phase pins against EVAL (PRE_B, DIS, DIS_B: each written value, and
the claim of a file without one that the cell passes with the edge across the whole evaluation):

- each committed file: at every diagonal point of every table the cell passes with the data edge the pass
  margin beyond the written value and fails the fail margin short of it, but the misses reports/unmet.md
  lists (its row names exactly the entries that do not);
- damaged copies of each file, judged on the committed file's runs by monotonicity: every table x2 and
  x0.5, its sign turned, rise and fall exchanged, setup and hold exchanged, the least value of a table
  written at every point and the greatest: each one that moves an entry by more than the two margins
  together is caught by a decided verdict (a run of the bench on the other side of it);
- damaged copies of the phase-pin entries (x2, x0.5, sign, the other EVAL edge, setup and hold or rise
  and fall exchanged, an entry removed): each is caught, and only on the pin damaged;
- the criterion on drawn waveforms: a delay just inside and just past the push-out bound, two outputs of
  unequal reference delays in both orders, a missing or extra crossing, a wrong level, the rail term; the
  moved phase edge (where the test puts it, the pin's other edges kept, a short phase held, an edge too
  near its neighbour an error), the replayed waveform's points and the crossing check just inside / past;
- the verdict rule on drawn runs, each margin just inside and just past;
- a garbled file, a missing or empty reference, an unknown cell or corner is an error; the module imports
  no recipe; each header states the criterion the bench implements (bound, far point, load)."""
from __future__ import annotations

import ast
import json
import re
from pathlib import Path

import numpy as np
import pytest

from cedar.views import librecord
from cedar import spec
from cedar.views import libxref as X
from cedar.views import xref_constraint as K

REPO = Path(__file__).resolve().parents[1]
LIBS = sorted(p for p in (REPO / "views" / "lib").glob("cedar_*.lib") if p.stem.rsplit("_", 1)[0] in K.CELLS)
PASS = spec.value("liberty_xref_constraint_pass") * 1e9
FAIL = spec.value("liberty_xref_constraint_fail") * 1e9
ROW = "| Liberty setup / hold against the independent bench"


def ref_of(path):
    return librecord.bench(path.stem, "constraint")


def unmet_listed():
    """{(file stem, pin, test, constrained slew | None)} the row of reports/unmet.md names as not shown (a
    phase pin's entry: 'cedar_x_tt PIN setup_rise to EVAL', slew None)."""
    rows = [l for l in (REPO / "reports" / "unmet.md").read_text().splitlines() if l.startswith(ROW)]
    assert len(rows) <= 1, f"reports/unmet.md: {len(rows)} rows starting {ROW!r}"
    if not rows:                 # nothing missed: no row
        return set()
    m = re.search(r"not shown: (.*?)\. ", rows[0])
    assert m, "the row names nothing as not shown"
    return {(a, b, c, float(d) if d else None) for a, b, c, d in
            re.findall(r"(cedar_\w+?_(?:tt|ss)) (\w+) ((?:setup|hold)_(?:rise|fall)) (?:at ([\d.]+)|to EVAL)", m.group(1))}


def problem_keys(stem, problems):
    out = set()
    for p in problems:
        m = re.match(r"(\w+) ((?:setup|hold)_(?:rise|fall)) (?:at \(([\d.]+),|to EVAL)", p)
        assert m, p
        out.add((stem, m[1], m[2], float(m[3]) if m[3] else None))
    return out


# ------------------------------------------------------------------------- the committed files
def test_every_constraint_file_has_a_bench():
    """Every file with a setup / hold is the bench's (sixteen: the twelve with a data pin, and the dual-rail
    dividers, whose phase pins are timed here as the flip-flops' are): a data pin's on its data tests, a
    phase pin's only in a cell whose phase pins the bench times."""
    assert len(LIBS) == 16, [p.stem for p in LIBS]
    for p in sorted((REPO / "views" / "lib").glob("cedar_*.lib")):
        cell = X._library(p)[1]
        constrained = {pin["name"] for pin in X._groups(cell, "pin") for tg in X._groups(pin, "timing")
                       if tg["attrs"].get("timing_type", "").startswith(("setup_", "hold_"))}
        how = K.CELLS.get(cell["name"], {})
        data = {how.get("data"), how.get("invert")} - {None}
        assert constrained - data <= (set(X.PHASE_OF) if how.get("phase_pins") else set()), (p.name, constrained)
        assert data <= constrained, (p.name, data, constrained)


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_committed_file_agrees_with_the_constraint_bench(path):
    ref = ref_of(path)
    assert (ref["cell"], ref["corner"]) == tuple(path.stem.rsplit("_", 1))
    probs = K.check(path, ref)
    assert problem_keys(path.stem, probs) == {k for k in unmet_listed() if k[0] == path.stem}, "\n".join(probs)
    # the bench ran every offset the file calls for: the data pins' and the phase pins' (two per written
    # entry, one per test of a pin without that constraint)
    asked = sum(len(v) for tests in K.points_of(path).values() for v in tests.values())
    assert sum(len(p["runs"]) for p in ref["points"]) == asked
    if K.CELLS[ref["cell"]].get("phase_pins"):
        written, _ = K.phase_entries(path)
        kinds = {(pin, t.split("_")[0]) for pin, t in written}
        bare = [k for k in ref["phase"]["far"] if (k.split(":")[0], k.split(":")[1].split("_")[0]) not in kinds]
        assert len(ref["phase"]["runs"]) == 2 * len(written) + len(bare)
        assert {f"{pin}:{t}" for pin, t in written} | set(bare) == {r["test"] for r in ref["phase"]["runs"]}


def scale_tables(text, pin, pick, fn):
    """The file's text with the values of `pin`'s setup / hold tables picked by pick(kind, edge) replaced by
    fn(values list, kind, edge) (a list of the same length)."""
    head, body = text.split("*/", 1)
    start = body.index(f"pin ({pin}) {{")
    end = body.index("pin (", start + 5) if "pin (" in body[start + 5:] else len(body)
    seg = body[start:end]

    def one_timing(m):
        kind = m[1]
        t = m[0]

        def one_table(mm):
            edge = mm[1]
            if not pick(kind, edge):
                return mm[0]
            vals = [float(x) for x in re.findall(r"[-+0-9.eE]+", mm[3])]
            new = fn(vals, kind, edge)
            rows = mm[3].count('"') // 2
            n = len(vals) // rows
            txt = ", ".join(f'"{", ".join(f"{v:.6g}" for v in new[i * n:(i + 1) * n])}"' for i in range(rows))
            return f"{mm[1]}_constraint{mm[2]}{txt}"
        return re.sub(r"(rise|fall)_constraint(\s*\([^)]*\)\s*\{\s*values \(\s*\\?\s*)((?:\"[^\"]*\",?\s*\\?\s*)+)", one_table, t)
    seg2 = re.sub(r"timing_type : (setup|hold)_\w+;.*?\n      \}", one_timing, seg, flags=re.S)
    return head + "*/" + body[:start] + seg2 + body[end:]


def values_of(path):
    return {(pin, test): [v for _, _, v in pts] for (pin, test), pts in K.entries(path).items()}


DAMAGES = {
    "x2": lambda vals, kind, edge: [2 * v for v in vals],
    "x0.5": lambda vals, kind, edge: [0.5 * v for v in vals],
    "sign": lambda vals, kind, edge: [-v for v in vals],
    "least everywhere": lambda vals, kind, edge: [min(vals)] * len(vals),
    "greatest everywhere": lambda vals, kind, edge: [max(vals)] * len(vals),
}


def decided(problems, pin, test):
    return [p for p in problems if p.startswith(f"{pin} {test} ") and "no verdict" not in p]


def full_tables(text, pin):
    """{(kind, edge): every value of that table of `pin`} (read through scale_tables, changing nothing)."""
    got = {}

    def keep(vals, kind, edge):
        got[(kind, edge)] = list(vals)
        return vals
    scale_tables(text, pin, lambda k, e: True, keep)
    return got


@pytest.mark.parametrize("path", [p for p in LIBS if K.CELLS[p.stem.rsplit("_", 1)[0]]["data"]], ids=lambda p: p.stem)
def test_damaged_copies_fail(path, tmp_path):
    """Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught
    there by a decided verdict; x2 and a turned sign are caught somewhere in every file."""
    ref, text = ref_of(path), path.read_text()
    base = set(K.check(path, ref))
    vals = values_of(path)
    p = tmp_path / path.name
    caught_kinds = set()

    def moved(copy, keys):
        new = values_of(copy)
        return any(abs(a - b) > PASS + FAIL + 1e-4 for k in keys for a, b in zip(new[k], vals[k]))

    for (pin, test), v in vals.items():
        kind, edge = test.split("_")
        for name, fn in DAMAGES.items():
            p.write_text(scale_tables(text, pin, lambda k, e: (k, e) == (kind, edge), fn))
            if not moved(p, [(pin, test)]):
                continue
            got = decided(set(K.check(p, ref)) - base, pin, test)
            assert got, (pin, test, name, v, values_of(p)[(pin, test)])
            caught_kinds.add(name)
    # rise and fall exchanged, setup and hold exchanged (where an entry moves by more than the margins)
    for pin in sorted({pin for pin, _ in vals}):
        full = full_tables(text, pin)
        for a, b in ((("setup", "rise"), ("setup", "fall")), (("hold", "rise"), ("hold", "fall")),
                     (("setup", "rise"), ("hold", "rise")), (("setup", "fall"), ("hold", "fall"))):
            swap = {a: full[b], b: full[a]}
            p.write_text(scale_tables(text, pin, lambda k, e: (k, e) in swap, lambda _v, k, e: swap[(k, e)]))
            ka, kb = (pin, "_".join(a)), (pin, "_".join(b))
            if not moved(p, [ka, kb]):
                continue
            got = set(K.check(p, ref)) - base
            assert decided(got, *ka) or decided(got, *kb), (pin, a, b)
            caught_kinds.add(f"{a} / {b}")
    assert {"x2", "sign"} <= caught_kinds, caught_kinds


# ----------------------------------------------------------------------- the criterion on drawn waveforms
VDD = 1.2


def edge(t, t50, rising, tr=0.02, depth=None):
    lo, hi = (0.0, VDD) if rising else (VDD, 0.0)
    if depth is None:
        return np.interp(t, [t50 - tr, t50 + tr], [lo, hi])
    return np.interp(t, [t50 - tr, t50, t50 + tr], [lo, depth, lo])


T = np.linspace(0, 4, 40001)
REL = [1.0, 3.0]                           # related edges (ns)


@pytest.mark.parametrize("rising", [True, False])
def test_judge_delay_just_inside_and_just_past(rising):
    ref = {"Q": edge(T, 1.0 + 0.1, rising)}
    for k, ok in ((0.999, True), (1.001, False)):
        got = {"Q": edge(T, 1.0 + 0.1 * (1 + K.PUSHOUT) * k, rising)}
        assert K.judge(T, got, ref, REL, 0.9, 1.9, VDD)[0] is ok


def test_judge_unequal_reference_delays_in_both_orders():
    """Two outputs, reference delays 0.08 and 0.12 ns: a copy with each output's own delay passes; the
    same copy with the outputs' references exchanged fails, whichever output is listed first."""
    d = {"Q": 0.08, "Q_B": 0.12}
    for order in (("Q", "Q_B"), ("Q_B", "Q")):
        got = {o: edge(T, 1.0 + d[o], o == "Q") for o in order}
        ref = {o: edge(T, 1.0 + d[o], o == "Q") for o in order}
        assert K.judge(T, got, ref, REL, 0.9, 1.9, VDD)[0]
        swapped = {o: edge(T, 1.0 + d[{"Q": "Q_B", "Q_B": "Q"}[o]], o == "Q") for o in order}
        ok, why = K.judge(T, got, swapped, REL, 0.9, 1.9, VDD)
        assert not ok and any(w.startswith("Q_B") for w in why), why


def test_judge_crossings_levels_and_rails():
    ref = {"Q": edge(T, 1.1, True)}
    # no crossing where the reference has one; an extra crossing back (a glitch through 50 %)
    assert not K.judge(T, {"Q": np.zeros_like(T)}, ref, REL, 0.9, 1.9, VDD)[0]
    assert not K.judge(T, {"Q": edge(T, 1.1, True) - edge(T, 1.5, True)}, ref, REL, 0.9, 1.9, VDD)[0]
    # a held output: a dip to 52 % passes, to 48 % fails
    held = {"Q": np.full_like(T, VDD)}
    assert K.judge(T, {"Q": edge(T, 1.3, False, depth=0.52 * VDD)}, held, REL, 0.9, 1.9, VDD)[0]
    assert not K.judge(T, {"Q": edge(T, 1.3, False, depth=0.48 * VDD)}, held, REL, 0.9, 1.9, VDD)[0]
    # in time but not valid at the sample point
    assert not K.judge(T, {"Q": np.interp(T, [1.08, 1.12], [0, 0.7 * VDD])}, ref, REL, 0.9, 1.9, VDD)[0]
    # the rail term: a rail above 50 % through the window in the reference must stay so
    rail_ref = {"X": np.full_like(T, VDD)}
    for depth, ok in ((0.52, True), (0.48, False)):
        rails = {"X": edge(T, 1.5, False, depth=depth * VDD)}
        assert K.judge(T, ref, ref, REL, 0.9, 1.9, VDD, rails, rail_ref, (1.0, 2.0))[0] is ok
    # a reference that is not valid at the sample point, or a crossing before any related edge: errors
    with pytest.raises(K.ConstraintError):
        K.judge(T, ref, {"Q": np.full_like(T, 0.5 * VDD)}, REL, 0.9, 1.9, VDD)
    with pytest.raises(K.ConstraintError):
        K.judge(T, ref, ref, [2.0], 0.9, 1.9, VDD)


# --------------------------------------------------------------------------- the verdict rule on drawn runs
def drawn(limit, offsets):
    return dict(points=[dict(slews=[0.1, None], runs=[dict(test="setup_rise", offset=x, passed=x >= limit)
                                                      for x in offsets])])


def test_verdict_by_monotonicity_and_each_margin():
    v = 0.05
    up, down = K.margins(v)
    assert up == pytest.approx(v + PASS) and down == pytest.approx(v - FAIL)
    for lim, ok in ((up - 1e-4, True), (up + 1e-4, False)):          # the cell's limit just inside / past
        assert K.verdict(drawn(lim, [up, down]), (0.1, None), "setup_rise", up) is ok
    for lim, ok in ((down + 1e-4, True), (down - 1e-4, False)):
        assert (K.verdict(drawn(lim, [up, down]), (0.1, None), "setup_rise", down) is False) is ok
    r = drawn(v, [up, down])
    assert K.verdict(r, (0.1, None), "setup_rise", up + 0.1) is True
    assert K.verdict(r, (0.1, None), "setup_rise", down - 0.1) is False
    assert K.verdict(r, (0.1, None), "setup_rise", v) is None           # between the runs
    assert K.verdict(r, (0.2, None), "setup_rise", v) is None           # no run at that point
    bad = drawn(v, [up, down])
    bad["points"][0]["runs"][1]["passed"] = True
    bad["points"][0]["runs"][0]["passed"] = False                       # passes below, fails above
    assert K.verdict(bad, (0.1, None), "setup_rise", v) is None


# ------------------------------------------------------------------------------ bad input is an error
@pytest.mark.parametrize("damage", ["no_tables", "no_template", "not_square", "wrong_edge", "one_missing", "empty"])
def test_a_garbled_file_is_an_error(damage, tmp_path):
    path = REPO / "views" / "lib" / "cedar_tspc_dff_tt.lib"
    text = path.read_text()
    bad = {"no_tables": re.sub(r"timing_type : (setup|hold)_rising", "timing_type : rising_edge", text),
           "no_template": text.replace("rise_constraint (cedar_constraint_3x3)", "rise_constraint (nokit_3x3)", 1),
           "not_square": text.replace("index_2 (\"0.0186, 0.0966, 0.3294\");\n  }\n  lu_table_template (cedar_constraint_1x3)",
                                      "index_2 (\"0.0186, 0.0966\");\n  }\n  lu_table_template (cedar_constraint_1x3)", 1),
           "wrong_edge": text.replace("timing_type : setup_rising", "timing_type : setup_falling", 1),
           "one_missing": re.sub(r"(timing_type : hold_rising;\s*)rise_constraint", r"\1nokit_constraint", text, count=1),
           "empty": ""}[damage]
    assert bad != text, damage
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    with pytest.raises(X.XrefError):
        K.check(p, ref_of(path))


def test_a_missing_reference_or_unknown_cell_or_corner_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        K.main(["--check", str(LIBS[0]), "--ref", str(tmp_path / "none.json")])
    for bad in ({}, {"points": []}, {"points": [{"slews": [0.1, None], "runs": []}]}, None):
        with pytest.raises(K.ConstraintError):
            K.check(LIBS[0], bad)
    other = ref_of(LIBS[0])
    with pytest.raises(K.ConstraintError):
        K.check(LIBS[-1] if ref_of(LIBS[-1])["cell"] != other["cell"] else LIBS[2], other)
    with pytest.raises(ValueError):
        K.reference("cedar_tspc_dff", "nokit", tmp_path)
    with pytest.raises(K.ConstraintError):
        K.reference("nokit_cell", "tt", tmp_path)


def test_the_bench_imports_no_recipe():
    tree = ast.parse((REPO / "cedar" / "views" / "xref_constraint.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {f"{node.module}.{a.name}" for a in node.names} | {node.module or ""}
        elif isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
    shared = {n for n in names if re.search(r"liberty|libbench|libfile|libconstraint|libpower|cedar\.views\.", n)
              and n not in ("cedar.views.libxref", "cedar.views")}
    assert not shared, shared


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_header_states_the_criterion_the_bench_implements(path):
    """The bench implements the header's criterion: its bound, its reference copy's distance from the edge
    and its load are the ones the header states."""
    how = K.CELLS[path.stem.rsplit("_", 1)[0]]
    head = re.sub(r"\s+", " ", path.read_text().split("*/", 1)[0])
    if how["data"] or K.phase_entries(path)[0]:      # a file with a setup / hold states its criterion
        assert f"within {1 + K.PUSHOUT:g} x" in head
    if how["data"]:
        assert re.search(rf"(?:data change|D|MC|A) {how['far']:g} ns from the (?:EVAL )?edges?", head), how["far"]
    assert f"{K.LOAD_PF:g} pF on" in head


# ------------------------------------------------------------------------------------ the phase pins
PHASE_LIBS = [p for p in LIBS if K.CELLS[p.stem.rsplit("_", 1)[0]].get("phase_pins")]
PHASE_GROUP = re.compile(r'(      timing \(\) \{\s*related_pin : "EVAL";\s*timing_type : )(setup|hold)_(rising|falling)'
                         r'(;\s*)(rise|fall)(_constraint \(scalar\) \{\s*values \(")([^"]*)("\);\s*\}\s*\}\n)')


def damage_phase(text, pin, test, fn):
    """The file's text with `pin`'s phase-pin group of `test` ('<setup|hold>_<rise|fall>') replaced through
    fn(kind, related, edge, value) -> (kind, related, edge, value), or removed where fn returns None."""
    head, body = text.split("*/", 1)
    start = body.index(f"pin ({pin}) {{")
    end = body.index("pin (", start + 5) if "pin (" in body[start + 5:] else len(body)
    seg, hits = body[start:end], []

    def one(m):
        if f"{m[2]}_{m[5]}" != test:
            return m[0]
        hits.append(1)
        new = fn(m[2], m[3], m[5], float(m[7]))
        if new is None:
            return ""
        k, rel, e, v = new
        return f"{m[1]}{k}_{rel}{m[4]}{e}{m[6]}{v:.6g}{m[8]}"
    seg = PHASE_GROUP.sub(one, seg)
    assert len(hits) == 1, (pin, test, len(hits))
    return head + "*/" + body[:start] + seg + body[end:]


PHASE_DAMAGES = {
    "x2": lambda k, r, e, v: (k, r, e, 2 * v),
    "x0.5": lambda k, r, e, v: (k, r, e, 0.5 * v),
    "sign": lambda k, r, e, v: (k, r, e, -v),
    "the other EVAL edge": lambda k, r, e, v: (k, {"rising": "falling", "falling": "rising"}[r], e, v),
    "setup / hold exchanged": lambda k, r, e, v: ({"setup": "hold", "hold": "setup"}[k], r, e, v),
    "rise / fall exchanged": lambda k, r, e, v: (k, r, {"rise": "fall", "fall": "rise"}[e], v),
    "removed": lambda k, r, e, v: None,
}


@pytest.mark.parametrize("path", PHASE_LIBS, ids=lambda p: p.stem)
def test_damaged_phase_entries_fail(path, tmp_path):
    """Each damage of each written phase-pin entry is caught, on that pin only (a value damage by a decided
    verdict, where it moves the entry by more than PASS + FAIL, but on an entry the committed file already
    misses (reports/unmet.md), whose runs both lie on one side); a file without any (the CRTDPL cells)
    fails when a constraint is written into it."""
    ref, text = ref_of(path), path.read_text()
    base = set(K.check(path, ref))
    missed = {k[1:3] for k in problem_keys(path.stem, base)}
    written, bare = K.phase_entries(path)
    p = tmp_path / path.name
    caught = set()
    for (pin, test), (related, v) in sorted(written.items()):
        for name, fn in PHASE_DAMAGES.items():
            p.write_text(damage_phase(text, pin, test, fn))
            new = set(K.check(p, ref)) - base
            assert all(x.startswith(f"{pin} ") for x in new), (pin, test, name, new)
            if name in ("x2", "x0.5", "sign"):
                k, r, e, v2 = fn(*test.split("_")[:1], related, test.split("_")[1], v)
                if abs(v2 - v) <= PASS + FAIL + 1e-4:
                    continue
                assert [x for x in new if (pin, test) in missed or "no verdict" not in x], (pin, test, name, new)
            else:
                assert new, (pin, test, name)
            caught.add(name)
    if written:
        assert set(PHASE_DAMAGES) - {"x0.5"} <= caught, caught
    for pin in bare:                     # a constraint written where the file states none
        body = text.replace(f"pin ({pin}) {{\n", f"pin ({pin}) {{\n      timing () {{\n        related_pin : \"EVAL\";\n"
                            f"        timing_type : setup_rising;\n        rise_constraint (scalar) {{\n"
                            f"          values (\"0.1\");\n        }}\n      }}\n", 1)
        assert body != text
        p.write_text(body)
        new = set(K.check(p, ref)) - base
        assert new and all(x.startswith(f"{pin} ") for x in new), new


def drawn_phase(path, limits, w=4.0):
    """A drawn "phase" reference for a file: every test the file calls for on a bench with EVAL high w ns,
    runs at its offsets (and at the far offset -w + 0.1 of each test without an entry), passing at and
    above limits[test] (default: the written value, so that the committed file agrees)."""
    written, _ = K.phase_entries(path)
    far, runs = {}, []
    tests = {f"{pin}:{t}" for pin, t in written}
    for pin in {pin for pin, _ in written} | set(K.phase_entries(path)[1]):
        for t in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
            far.setdefault(f"{pin}:{t}", -w + 0.1)
    for (pin, t), (rel, v) in written.items():
        x0 = K.phase_offset(w, t.split("_")[0], rel, v)
        lim = limits.get(f"{pin}:{t}", x0)
        for x in (K.phase_offset(w, t.split("_")[0], rel, y) for y in K.margins(v)):
            runs.append(dict(test=f"{pin}:{t}", offset=x, passed=x >= lim, why=[]))
    for name, x in far.items():
        if name not in tests and (name.split(":")[0], name.split(":")[1].split("_")[0]) not in K._pin_kinds(written):
            runs.append(dict(test=name, offset=x, passed=limits.get(name, x - 1) <= x, why=[]))
    return dict(eval_high_ns=w, far=far, runs=runs, reference_delays={})


def test_phase_verdict_just_inside_and_just_past_each_margin():
    """On the committed cedar_tdpl_dff tt entries (one against the falling EVAL): a planted cell limit just
    inside each margin of one entry passes, just past fails, and only that entry is named."""
    path = REPO / "views" / "lib" / "cedar_tdpl_dff_tt.lib"
    written, _ = K.phase_entries(path)
    assert K.check_phase(path, drawn_phase(path, {})) == []
    assert any(rel == "falling" and t.startswith("setup") for (_, t), (rel, _) in written.items())
    w = 4.0
    for (pin, t), (rel, v) in written.items():
        up, down = (K.phase_offset(w, t.split("_")[0], rel, y) for y in K.margins(v))
        for lim, ok in ((up - 1e-4, True), (up + 1e-4, False), (down + 1e-4, True), (down - 1e-4, False)):
            got = K.check_phase(path, drawn_phase(path, {f"{pin}:{t}": lim}, w))
            assert (got == []) is ok, (pin, t, lim, got)
            assert all(g.startswith(f"{pin} {t} ") for g in got), got


def test_a_phase_offset_passes_only_where_every_output_edge_passes():
    """merge_runs (the bench's copies of one test and offset, one per output edge): one copy failing fails
    the offset, whichever copy comes first; only all passing passes."""
    for order in (1, -1):
        res = [("DIS:hold_rise", 0.16, True, []), ("DIS:hold_rise", 0.16, False, ["Q falling: late"])][::order]
        res += [("DIS:hold_rise", 0.18, True, []), ("DIS:hold_rise", 0.18, True, [])]
        res += [("PRE_B:hold_fall", 0.3, False, ["Q rising: late"]), ("PRE_B:hold_fall", 0.3, True, [])][::order]
        got = {(r["test"], r["offset"]): (r["passed"], r["why"]) for r in K.merge_runs(res)}
        assert got == {("DIS:hold_rise", 0.16): (False, ["Q falling: late"]), ("DIS:hold_rise", 0.18): (True, []),
                       ("PRE_B:hold_fall", 0.3): (False, ["Q rising: late"])}


def test_the_phase_runs_judge_both_output_edges():
    """Every phase-pin reference holds two reference copies, Q rising in one and falling in the other, and a
    failed run names the edge it failed on; in the dividers some runs fail on one edge alone (the runs a
    bench judging one edge would pass: cedar_tdpl_div2 tt DIS and PRE_B hold, 21 Dec 2026)."""
    alone = []
    for path in PHASE_LIBS:
        ph = ref_of(path)["phase"]
        assert len(ph["reference_delays"]) == 2, path.stem
        for r in ph["runs"]:
            edges = {w.split(":")[0].split(" (")[0] for w in r["why"]}
            assert edges <= {"Q rising", "Q falling"} and bool(edges) != r["passed"], (path.stem, r)
            if len(edges) == 1 and "div2" in path.stem:
                alone.append((path.stem, r["test"], edges.pop()))
    assert alone, "no divider run fails on one output edge alone"


def test_phase_offset_converts_the_other_eval_edge():
    for kind in ("setup", "hold"):
        own = "rising" if kind == "setup" else "falling"
        other = "falling" if kind == "setup" else "rising"
        assert K.phase_offset(4.0, kind, own, 0.3) == 0.3
        assert K.phase_offset(4.0, kind, other, 0.3) == pytest.approx(-3.7)
        assert K.phase_offset(4.5, kind, other, 0.3) == pytest.approx(-4.2)       # unequal widths: not swapped


def test_a_file_without_phase_constraints_is_judged_at_the_far_edge():
    """cedar_crtdpl_dff tt states none: a drawn far run that passes is no problem; one that fails, or none
    at the far offset, is; the committed reference's far runs name every test of its phase pins."""
    path = REPO / "views" / "lib" / "cedar_crtdpl_dff_tt.lib"
    written, bare = K.phase_entries(path)
    assert not written and bare
    good = drawn_phase(path, {})
    assert K.check_phase(path, good) == []
    one = sorted(good["far"])[0]
    bad = drawn_phase(path, {one: good["far"][one] + 1e-4})
    got = K.check_phase(path, bad)
    assert len(got) == 1 and got[0].startswith(one.replace(":", " ")), got
    none = dict(good, runs=[r for r in good["runs"] if r["test"] != one])
    assert len(K.check_phase(path, none)) == 1
    ref = ref_of(path)
    assert {k.split(":")[0] for k in ref["phase"]["far"]} == set(bare)


# ------------------------------------------------------------------ the moved phase edge on drawn waves
TW = np.linspace(0, 30, 30001)


def pulse_train(rise, fall):
    """A phase high from each rise to the next fall (ns lists), edges 0.1 ns 0-100 %."""
    v = np.zeros_like(TW)
    for r, f in zip(rise, fall):
        v = np.maximum(v, np.clip(np.minimum((TW - r) / 0.1 + 0.5, (f - TW) / 0.1 + 0.5), 0, 1) * VDD)
    return v


@pytest.mark.parametrize("shift", [-3.0, -0.2, 0.3, 4.0])
def test_moved_wave_moves_one_edge_and_keeps_the_others(shift):
    v = pulse_train([2, 12, 22], [7, 17, 27])
    pts = K.moved_wave(TW, v, 12.0, 12.0 + shift, 7.0, 17.0)
    t2, v2 = np.array([a for a, _ in pts]), np.array([b for _, b in pts])
    want = [(2, True), (7, False), (12 + shift, True), (17, False), (22, True), (27, False)]
    assert K.moved_problems(t2, v2, VDD, want, 29.9) == []
    assert K.moved_problems(t2, v2, VDD, [(a + 0.0021 * (a == 12 + shift), r) for a, r in want], 29.9)
    assert K.moved_problems(t2, v2, VDD, want[:-1], 29.9)


def test_moved_wave_holds_a_short_phase_and_refuses_a_neighbour():
    """A low phase of 0.2 ns (shorter than two spans) stretched 5 ns stays at its level; an edge moved to
    within its span of the next edge is an error."""
    v = pulse_train([2, 12.2, 22.2], [12, 22, 29])
    pts = K.moved_wave(TW, v, 22.0, 17.0, 12.2, 22.2)
    t2, v2 = np.array([a for a, _ in pts]), np.array([b for _, b in pts])
    assert K.moved_problems(t2, v2, VDD, [(2, True), (12, False), (12.2, True), (17, False), (22.2, True),
                                           (29, False)], 29.9) == []
    assert np.interp(np.linspace(17.2, 22.05, 50), t2, v2).max() < 0.01 * VDD
    with pytest.raises(K.ConstraintError):
        K.moved_wave(TW, v, 12.0, 22.2 - 2 * K.EDGE_SPAN_NS + 0.01, 2.0, 22.2)


def test_thin_keeps_the_waveform_within_its_tolerance():
    v = pulse_train([2, 12], [7, 17]) + 0.01 * np.sin(TW)
    pts = list(zip(TW.tolist(), v.tolist()))
    for tol in (1e-3, 1e-2):
        th = K.thin(pts, tol)
        assert len(th) < len(pts) / 10
        back = np.interp(TW, [a for a, _ in th], [b for _, b in th])
        assert np.abs(back - v).max() <= tol + 1e-12
        assert th[0] == pts[0] and th[-1] == pts[-1]


@pytest.mark.parametrize("damage", ["related", "kind", "not_scalar", "two"])
def test_a_garbled_phase_entry_is_an_error(damage, tmp_path):
    path = REPO / "views" / "lib" / "cedar_tdpl_dff_tt.lib"
    text = path.read_text()
    grp = PHASE_GROUP.search(text.split("*/", 1)[1].split("pin (DIS) {", 1)[1])[0]
    bad = {"related": text.replace(grp, grp.replace('related_pin : "EVAL"', 'related_pin : "DIS"')),
           "kind": text.replace(grp, re.sub(r"timing_type : (\w+)_(\w+);", r"timing_type : \1_edge;", grp)),
           "not_scalar": text.replace(grp, grp.replace("(scalar)", "(cedar_constraint_1x3)")),
           "two": text.replace(grp, grp + grp)}[damage]
    assert bad != text
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    with pytest.raises(X.XrefError):
        K.check(p, ref_of(path))
