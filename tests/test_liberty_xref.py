"""Every delay and transition table of every Liberty file against a bench that shares no code with the
recipes (cedar.views.libxref; its runs as recorded by `make librecord`, views/lib/record, checked by
tests/test_librecord.py), within
docs/spec.md `liberty_xref_tol`:

- each committed file agrees at every diagonal point of every table; the entries the bench cannot time
  (partial swings: the CRTDPL inverter's rails to and from their equalised level) are exactly those of the
  row of reports/unmet.md that names them;
- copies of each committed file with cell_rise / cell_fall (or the transitions) exchanged, or one kind of
  table doubled or halved, fail; the case tests/cases/c-liberty-swapped-edge (the divide-by-two recipe
  filing a rising Q under the falling arc) fails, its committed counterparts pass;
- the gate just past and just inside its bound on each side, one planted entry among equal ones;
- a missing or garbled reference or Liberty file is an error, never a pass;
- the module's parser reads every committed table as the project's reader does, and imports no recipe."""
from __future__ import annotations

import ast
import copy
import json
import re
from pathlib import Path

import pytest

from cedar.views import librecord
from cedar import spec
from cedar.views import libfile as LF
from cedar.views import libxref as X

REPO = Path(__file__).resolve().parents[1]
LIBS = sorted((REPO / "views" / "lib").glob("cedar_*.lib"))
CASE = REPO / "tests" / "cases" / "c-liberty-swapped-edge"
TOL = spec.value("liberty_xref_tol")
NOT_COMPARED = "not compared"


def ref_of(cell, corner):
    return librecord.bench(f"{cell}_{corner}", "libxref")


def unmet_row(words):
    """The one row of reports/unmet.md about the independent bench that holds `words`."""
    rows = [r for r in (REPO / "reports" / "unmet.md").read_text().splitlines()
            if r.startswith("|") and "independent bench" in r and words in r]
    assert len(rows) == 1, f"reports/unmet.md: {len(rows)} rows of the independent bench with {words!r}"
    return rows[0]


def unmet_partial_cells():
    """Cells the reports/unmet.md row of the independent bench names for partial swings."""
    row = unmet_row("partial swing")
    return set(re.findall(r"cedar_\w+?(?=[ ,;:)]|_tt|_ss)", row)), row


def unmet_out_of_bound():
    """{file stem: {(pin, entry)}}: the entries the reports/unmet.md row of the independent bench lists as out
    of its bound (a listed miss: each must still be out of bound, and nothing else may be)."""
    out = {}
    listed = unmet_row("out of the bound").split("out of the bound:", 1)[1].split(". ", 1)[0]
    for stem, pin, entry in re.findall(r"(cedar_\w+?_(?:tt|ss)) (\w+) (\w+_capacitance|cell_\w+|\w+_transition)", listed):
        out.setdefault(stem, set()).add((pin, entry))
    return out


def cell_corner(path):
    cell, corner = path.stem.rsplit("_", 1)
    return cell, corner


def test_every_library_file_has_a_bench():
    assert LIBS
    assert sorted({cell_corner(p)[0] for p in LIBS}) == sorted(X.CELLS)


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_committed_file_agrees_with_the_bench(path, tmp_path):
    cell, corner = cell_corner(path)
    ref = ref_of(cell, corner)
    assert (ref["cell"], ref["corner"]) == (cell, corner)
    probs = X.check(path, ref)
    partial, row = unmet_partial_cells()
    compared = [p for p in probs if NOT_COMPARED not in p]
    listed = unmet_out_of_bound().get(path.stem, set())
    found = {tuple(p.split(":")[0].split()) for p in compared}
    assert found == listed, (f"{path.name} against the bench (listed in reports/unmet.md: {sorted(listed)}):\n"
                             + "\n".join(compared))
    skipped = [p for p in probs if NOT_COMPARED in p]
    if cell in partial:
        assert skipped and all("transition" in p for p in skipped), skipped
        assert f"{cell}" in row and "transition" in row
    else:
        assert not skipped, f"{path.name}: entries not compared, not in reports/unmet.md:\n" + "\n".join(skipped)
    # the bench saw every other entry of the file (a value for each diagonal point)
    n = sum(len(X.diagonal(g)) for g in X.tables(path).values())
    assert n - len(skipped) >= 3, f"{path.name}: {n - len(skipped)} entries compared"

    # damaged copies of this file: rise / fall exchanged, one kind of table doubled or halved
    text = path.read_text()
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        bad = tmp_path / f"{a}_swapped.lib"
        bad.write_text(text.replace(f"{a} (", "@@ (").replace(f"{b} (", f"{a} (").replace("@@ (", f"{b} ("))
        assert bad.read_text() != text
        assert new_problems(X.check(bad, ref), compared), f"{path.name}: {a} <-> {b} not caught"
    for kind in X.ENTRIES:
        if len([p for p in skipped if f" {kind} " in p]) == \
                sum(len(X.diagonal(g)) for k, g in X.tables(path).items() if k[4] == kind):
            continue                      # every entry of this kind is a listed partial swing
        for f in (2.0, 0.5):
            bad = tmp_path / f"{kind}_{f}.lib"
            bad.write_text(scale_tables(text, kind, f))
            got = new_problems(X.check(bad, ref), compared)
            assert got, f"{path.name}: {kind} x {f} not caught"
            assert all(kind in p for p in got), got


    # every input pin's capacitance (capacitance, rise_ and fall_) doubled or halved, one pin at a time
    for pin in sorted({k[0] for k in X.pin_capacitances(path)}):
        for f in (2.0, 0.5):
            bad = tmp_path / f"{pin}_cap_{f}.lib"
            bad.write_text(scale_pin_caps(text, pin, f))
            got = new_problems(X.check(bad, ref), compared)
            assert [p for p in got if p.startswith(f"{pin} ") and "capacitance" in p], f"{path.name}: {pin} caps x {f}"
            assert all(p.startswith(f"{pin} ") for p in got), got


def new_problems(got, before):
    """Problems of a damaged copy that the committed file does not have (its listed misses aside)."""
    return [p for p in got if NOT_COMPARED not in p and p.split(":")[0] not in {q.split(":")[0] for q in before}]


def scale_pin_caps(text, pin, factor):
    """The capacitance, rise_capacitance and fall_capacitance of input `pin` multiplied by factor."""
    m = re.search(rf"\n    pin \({pin}\) \{{.*?\n    \}}", text, flags=re.S)
    body = re.sub(r"(\b(?:rise_|fall_)?capacitance : )([-+0-9.eE]+)",
                  lambda q: f"{q.group(1)}{float(q.group(2)) * factor:.6g}", m.group(0))
    assert body != m.group(0)
    return text[:m.start()] + body + text[m.end():]


def scale_tables(text, kind, factor):
    """Every values(...) of the `kind` tables multiplied by factor."""
    def scale(m):
        head, vals = m.group(1).split("values", 1)
        vals = re.sub(r'"([^"]*)"', lambda q: '"' + ", ".join(f"{float(x) * factor:.6g}" for x in q.group(1).split(","))
                      + '"', vals)
        return f"{kind} ({m.group(0).split('(', 1)[1].split(')', 1)[0]}) {{{head}values{vals}}}"
    out, n = re.subn(rf"\b{kind}\s*\([^)]*\)\s*\{{(.*?)\}}", scale, text, flags=re.S)
    assert n, f"no {kind} table"
    return out


@pytest.mark.parametrize("name", sorted(p.name for p in CASE.glob("*.lib")))
def test_case_swapped_edge_is_rejected(name):
    """tests/cases/c-liberty-swapped-edge: each swapped file fails against the bench of its cell and corner
    (on its delays and its transitions); the committed file of that cell and corner passes."""
    cell, corner = re.match(r"(cedar_\w+?)_(tt|ss)_edges_swapped\.lib$", name).groups()
    ref = ref_of(cell, corner)
    probs = X.check(CASE / name, ref)
    for kind in X.ENTRIES:
        assert any(kind in p for p in probs), f"{name}: no {kind} problem:\n" + "\n".join(probs)
    assert not X.check(REPO / "views" / "lib" / f"{cell}_{corner}.lib", ref)


def test_case_reference_rows_are_the_benchs():
    """The case README's reference table (another bench of the issue) agrees with this bench within the
    bound: two independent benches, one verdict."""
    text = (CASE / "README.md").read_text()
    rows = re.findall(r"\| (cedar_\w+) (tt|ss) \| ([\d.]+), ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|", text)
    assert len(rows) == 6, rows
    for cell, corner, slew, load, *vals in rows:
        have = {(v[4], v[5], v[6]): v[7] for v in ref_of(cell, corner)["values"] if v[1] == "CLK"}
        for kind, v in zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), vals):
            r = have[(kind, float(slew), float(load))]
            assert abs(float(v) / r - 1) <= TOL, (cell, corner, slew, load, kind, v, r)


# ---------------------------------------------------------------------------- the gate on drawn numbers
def own_reference(path):
    """A reference equal to the file's own tables and pin capacitances (the bench agreeing exactly)."""
    vals = [list(k) + [None, None, v, 1] for k, v in X.pin_capacitances(path).items() if k[4] != "capacitance"]
    for key, grid in X.tables(path).items():
        for pt in X.diagonal(grid):
            vals.append(list(key) + [pt[0], pt[1], grid[pt], 1])
    return dict(values=vals)


@pytest.mark.parametrize("kind", X.ENTRIES + ("rise_capacitance", "fall_capacitance"))
def test_gate_just_inside_and_just_past_on_each_side(kind):
    path = REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib"
    base = own_reference(path)
    assert X.check(path, base) == []
    rows = [i for i, v in enumerate(base["values"]) if v[4] == kind]
    for i in (rows[0], rows[-1]):                           # the first and the last point of this kind
        for ratio, fails in ((1 + TOL * 1.02, True), (1 + TOL * 0.98, False),
                             (1 - TOL * 1.02, True), (1 - TOL * 0.98, False)):
            ref = copy.deepcopy(base)
            ref["values"][i][7] = base["values"][i][7] / ratio      # Liberty / bench = ratio
            got = X.check(path, ref)
            assert len(got) == (1 if fails else 0), (kind, i, ratio, got)
            if fails:
                assert kind in got[0] and f"{base['values'][i][5]}" in got[0] or base['values'][i][5] is None


def test_a_missing_bench_value_is_a_problem_and_an_empty_reference_an_error():
    path = REPO / "views" / "lib" / "cedar_sabl_div2_ss.lib"
    ref = own_reference(path)
    tab = [i for i, v in enumerate(ref["values"]) if v[4] in X.ENTRIES]
    for i in (tab[0], tab[-1]):
        r = copy.deepcopy(ref)
        del r["values"][i]
        got = X.check(path, r)
        assert len(got) == 1 and "no bench value" in got[0], got
    r = copy.deepcopy(ref)
    r["values"][tab[0]][7] = None                               # the bench timed no full swing there
    got = X.check(path, r)
    assert len(got) == 1 and NOT_COMPARED in got[0]
    for bad in ({}, {"values": []}, None):
        with pytest.raises(X.XrefError):
            X.check(path, bad)


@pytest.mark.parametrize("damage", ["truncated", "garbled", "units", "no_cell", "empty"])
def test_a_garbled_liberty_file_is_an_error(damage, tmp_path):
    path = REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib"
    text = path.read_text()
    bad = {"truncated": text[: len(text) // 2],
           "garbled": text.replace("values (", "values (( ", 1),
           "units": text.replace('time_unit : "1ns"', 'time_unit : "1ps"'),
           "no_cell": re.sub(r"\n  cell \(", "\n  kell (", text),
           "empty": ""}[damage]
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    with pytest.raises(X.XrefError):
        X.check(p, own_reference(path))


def test_a_missing_reference_file_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        X.main(["--check", str(REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib"), "--ref", str(tmp_path / "none.json")])
    with pytest.raises(ValueError):
        X.reference("cedar_tspc_div2", "nokit", tmp_path)
    with pytest.raises(X.XrefError):
        X.reference("nokit_cell", "tt", tmp_path)


def test_cause_edges():
    assert X.cause("rising_edge", "", False) is True and X.cause("falling_edge", "", True) is False
    for r in (True, False):
        assert X.cause("combinational", "positive_unate", r) is r
        assert X.cause("combinational", "negative_unate", r) is (not r)
    assert X.cause("combinational_fall", "negative_unate", False) is True
    assert X.cause("combinational_rise", "positive_unate", True) is True
    for bad in (("combinational", "non_unate"), ("setup_rising", "")):
        with pytest.raises(X.XrefError):
            X.cause(*bad, True)


# -------------------------------------------------------------------------------- independence, reader
@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_parser_reads_every_table_as_the_project_reader(path):
    lib = LF.read(path)
    cell = lib.cell(cell_corner(path)[0])
    n = 0
    for (pin, rel, ttype, sense, kind), grid in X.tables(path).items():
        (tg,) = [t for t in cell.one("pin", pin).sub("timing") if t.get("related_pin") == rel
                 and (t.get("timing_type") or "combinational") == ttype and (t.get("timing_sense") or "") == sense]
        for (s, c), v in grid.items():
            want = LF.table_lookup(lib, tg.one(kind), s if s is not None else 0.0, c)
            assert abs(want - v) <= 1e-9 * max(1, abs(v)), (path.name, pin, kind, s, c, v, want)
            n += 1
    assert n >= 9


def test_the_bench_imports_no_recipe():
    tree = ast.parse((REPO / "cedar" / "views" / "libxref.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {f"{node.module}.{a.name}" for a in node.names} | {node.module or ""}
        elif isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
    shared = {n for n in names if re.search(r"liberty|libbench|libfile|libconstraint|libpower|cedar\.views\.", n)}
    assert not shared, shared
    assert "cedar.sim.wave" not in names and not any(n.endswith(".wave") for n in names)
