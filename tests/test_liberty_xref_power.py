"""Internal power per edge of every Liberty file against the supply energy of the independent bench
(cedar.views.libxref runs, one supply per copy; cedar.views.xref_power adds up what a power tool charges
each window: from one CLK edge to the next, or from one phase edge of a dual-rail cell to the next, the
windows from an output edge's cause to its crossing taken as one), within docs/spec.md
`liberty_xref_power_tol` of the window's energy or, for a window drawing less than
`liberty_xref_power_floor` of a cycle, of that share of the cycle's energy:

- each file agrees in every window class at every diagonal point, but the files the row of
  reports/unmet.md names beyond the bound, which fail;
- damaged copies of each file: one pin's rise_power or fall_power tables x2 or x0.5, and rise and fall
  exchanged within a pin, put a window beyond its bound that the committed file keeps inside wherever they
  move such a window by more than twice its bound; so do the two files of
  tests/cases/c-liberty-swapped-edge, whose committed counterparts pass;
- the gate just past and just inside its bound on each side, one window planted among agreeing ones, for a
  window judged by its own energy and for one judged by the cycle's; the cycle counted from the edge that
  opened the most windows, in either order;
- a dual-rail output edge that crosses 50 % after the next phase edge joins the windows from its cause to
  it (drawn waveforms);
- a reference without windows, an undefined or unreadable power table, a point outside a table's axis and
  a `when` on a pin the bench does not hold are errors, never a pass;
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
from cedar.views import libxref as X
from cedar.views import xref_power as P

REPO = Path(__file__).resolve().parents[1]
LIBS = sorted((REPO / "views" / "lib").glob("cedar_*.lib"))
CASE = REPO / "tests" / "cases" / "c-liberty-swapped-edge"
TOL = spec.value("liberty_xref_power_tol")
FLOOR = spec.value("liberty_xref_power_floor")
ROW = "| Liberty internal power per edge against the independent bench"


def cell_of(path):
    return path.stem.rsplit("_", 1)[0]


CLOCKED = [p for p in LIBS if X.CELLS[cell_of(p)]["kind"] == "clock"]
PHASED = [p for p in LIBS if X.CELLS[cell_of(p)]["kind"] != "clock"]


def ref_of(stem):
    return librecord.bench(stem, "libxref")


def unmet_row():
    rows = [l for l in (REPO / "reports" / "unmet.md").read_text().splitlines() if l.startswith(ROW)]
    assert len(rows) == 1, f"reports/unmet.md: {len(rows)} rows starting {ROW!r}"
    return rows[0]


def row_failing():
    """The files the row names as failing: 'beyond the bound: cedar_x_tt, ... . '."""
    m = re.search(r"beyond the bound: (.*?)\. ", unmet_row())
    assert m, "the row names no file beyond the bound"
    return set(re.findall(r"cedar_\w+?_(?:tt|ss)\b", m.group(1)))


def pin_block(text, pin):
    """(start, end) of the text of `pin (PIN) {` up to the next pin group or the cell's pg_pin."""
    a = text.index(f"pin ({pin}) {{")
    nxt = [i for i in (text.find("\n    pin (", a + 1), text.find("\n    pg_pin (", a + 1)) if i > 0]
    return a, min(nxt) if nxt else len(text)


def scale_power(text, pin, kind, factor):
    a, b = pin_block(text, pin)
    block, n = re.subn(kind + r" \((\w+)\) \{\s*values \((.*?)\);",
                       lambda m: m[0].replace(m[2], re.sub(r"[-\d.]+(?:e[-+]?\d+)?",
                                                           lambda x: f"{float(x[0]) * factor:.6g}", m[2])),
                       text[a:b], flags=re.S)
    assert n, (pin, kind)
    return text[:a] + block + text[b:]


def swap_power(text, pin):
    a, b = pin_block(text, pin)
    block = text[a:b].replace("rise_power (", "@R@").replace("fall_power (", "rise_power (").replace("@R@", "fall_power (")
    return text[:a] + block + text[b:]


def power_kinds(path):
    """[(pin, kind)] of every rise_power / fall_power table of the file."""
    text = path.read_text()
    out = []
    for pin in re.findall(r"\n    pin \((\w+)\) \{", text):
        a, b = pin_block(text, pin)
        for kind in ("rise_power", "fall_power"):
            if f"{kind} (" in text[a:b]:
                out.append((pin, kind))
    return out


# ----------------------------------------------------------------------------- the committed files
def test_every_library_file_is_compared():
    assert len(CLOCKED) >= 12 and len(PHASED) == 12 and len(LIBS) == 24
    assert row_failing() <= {p.stem for p in LIBS}


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_committed_file_agrees_or_is_the_listed_miss(path):
    got = P.check(path, ref_of(path.stem))
    if path.stem in row_failing():
        assert got, f"{path.stem} is listed out of the bound in reports/unmet.md but agrees"
    else:
        assert got == [], "\n".join(got)


def test_some_files_of_each_kind_agree():
    assert len([p for p in AGREE if p in CLOCKED]) >= 6 and len([p for p in AGREE if p in PHASED]) >= 2, \
        [p.stem for p in AGREE]


AGREE = [p for p in LIBS if p.stem not in row_failing()]


def key(w):
    return (*w[:4], tuple(sorted(w[7].items())))


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_damaged_copies_fail(path, tmp_path):
    """Each damage that moves a window the committed file keeps inside its bound by more than twice that
    bound puts one beyond it (a listed file's windows already beyond are left out of both)."""
    ref, text = ref_of(path.stem), path.read_text()
    p = tmp_path / path.name
    inside = {key(w): (lib, bound) for w, lib, bound, ok in P.judged(path, ref) if ok}
    big = 0
    damages = [(pin, kind, f) for pin, kind in power_kinds(path) for f in (2.0, 0.5)]
    damages += [(pin, "exchanged", None) for pin in sorted({pin for pin, _ in power_kinds(path)})]
    for pin, kind, f in damages:
        p.write_text(swap_power(text, pin) if f is None else scale_power(text, pin, kind, f))
        after = {key(w): (lib, ok) for w, lib, _, ok in P.judged(p, ref)}
        caught = [k for k in inside if not after[k][1]]
        # what the damage does to the energy a power tool charges, in units of each window's bound: more
        # than twice must be caught (a table carrying a small share of every window it is in cannot be)
        moved = max(abs(after[k][0] - lib) / bound for k, (lib, bound) in inside.items())
        if moved > 2:
            big += 1
            assert caught, (pin, kind, f, moved)
        elif moved < 1e-9:
            assert not caught, (pin, kind, f)
    assert big >= 2, f"{path.name}: no damage moves a window by twice the bound"


def test_a_damage_of_each_kind_is_caught_in_the_slices(tmp_path):
    """In the single-clock divide-by-two slices each table x2, x0.5 and each pin's exchange is caught (no
    small shares)."""
    for path in [p for p in AGREE if "_div2_" in p.name and p in CLOCKED]:
        ref, text = ref_of(path.stem), path.read_text()
        p = tmp_path / path.name
        for pin, kind in power_kinds(path):
            for f in (2.0, 0.5):
                p.write_text(scale_power(text, pin, kind, f))
                assert P.check(p, ref), (path.name, pin, kind, f)


def test_some_exchange_is_caught(tmp_path):
    caught = {"clock": 0, "phased": 0}
    for path in AGREE:
        for pin in {pin for pin, _ in power_kinds(path)}:
            p = tmp_path / path.name
            p.write_text(swap_power(path.read_text(), pin))
            caught[X.CELLS[cell_of(path)]["kind"]] += bool(P.check(p, ref_of(path.stem)))
    assert caught["clock"] >= 4 and caught["phased"] >= 2, caught


@pytest.mark.parametrize("name", sorted(p.name for p in CASE.glob("*.lib")))
def test_case_swapped_edge_fails_on_internal_power(name):
    stem = name.replace("_edges_swapped.lib", "")
    got = P.check(CASE / name, ref_of(stem))
    assert any("[Q+]" in g for g in got) and any("[Q-]" in g for g in got), got
    assert P.check(REPO / "views" / "lib" / f"{stem}.lib", ref_of(stem)) == []


# -------------------------------------------------------------------------- the gate on drawn numbers
def own_reference(path):
    """The bench's windows with energies equal to what the file adds up (the bench agreeing exactly)."""
    ref = copy.deepcopy(ref_of(path.stem))
    for w in ref["windows"]:
        w[4] = P.predicted_fj(path, w[2], w[3], w[0], w[1], w[6], {**w[7], **X.CELLS[cell_of(path)].get("hold", {})})
    return ref


def planted(base, target, ratio):
    """A copy of `base` in which the window `target` (a row of P.windows) reads Liberty / bench = ratio:
    every bench group the check merges into it scaled alike."""
    ref = copy.deepcopy(base)
    for w in ref["windows"]:
        if w[:4] == list(target[:4]) and {k: v for k, v in w[7].items() if k in target[7]} == target[7]:
            w[4] /= ratio
    return ref


GATE_STEMS = ["cedar_tspc_div2_tt", "cedar_clkgen3_ss", "cedar_tdpl_inv_tt", "cedar_crtdpl_dff_ss"]


def bound_of(ref, w):
    """The check's bound on window w (a row of P.windows) of ref, fJ."""
    return TOL * max(abs(w[4]), FLOOR * P.cycle_fj(ref)[(w[0], w[1])])


def same_window(path, ref, target):
    return [w for w in P.windows(path, ref) if list(w[:4]) == list(target[:4]) and w[7] == target[7]][0]


def plant_off(path, base, target, k):
    """A copy of base in which window `target` reads Liberty - bench = k x its bound (k < 0: the bench
    above the Liberty); the bound taken after planting, since the cycle's energy moves with the window's."""
    state = {**target[7], **X.CELLS[cell_of(path)].get("hold", {})}
    p = P.predicted_fj(path, target[2], target[3], target[0], target[1], target[6], state)
    e = p - k * bound_of(base, target)
    for _ in range(40):
        ref = planted(base, target, target[4] / e)
        e = p - k * bound_of(ref, same_window(path, ref, target))
    return ref


def terms(path, ref):
    """{"own": the window drawing the most, "cycle": the one drawing the least, where each is judged by that
    term of the bound (its own energy / the floor's share of the cycle's)}."""
    cyc = P.cycle_fj(ref)
    ws = P.windows(path, ref)
    own = [w for w in ws if abs(w[4]) >= FLOOR * cyc[(w[0], w[1])]]
    low = [w for w in ws if abs(w[4]) < FLOOR * cyc[(w[0], w[1])]]
    out = {}
    if own:
        out["own"] = max(own, key=lambda w: abs(w[4]) / cyc[(w[0], w[1])])
    if low:
        out["cycle"] = min(low, key=lambda w: abs(w[4]) / cyc[(w[0], w[1])])
    return out


@pytest.mark.parametrize("stem", GATE_STEMS)
def test_gate_just_inside_and_just_past_on_each_side(stem):
    path = REPO / "views" / "lib" / f"{stem}.lib"
    base = own_reference(path)
    assert P.check(path, base) == []
    assert terms(path, base)
    for term, target in terms(path, base).items():
        for k, fails in ((1.02, True), (0.98, False), (-1.02, True), (-0.98, False)):
            got = P.check(path, plant_off(path, base, target, k))
            assert len(got) == (1 if fails else 0), (term, k, got)


def test_the_gate_cases_cover_both_terms_of_the_bound():
    have = {}
    for stem in GATE_STEMS:
        path = REPO / "views" / "lib" / f"{stem}.lib"
        for term in terms(path, own_reference(path)):
            have.setdefault(term, []).append(stem)
    assert len(have.get("own", [])) >= 3 and len(have.get("cycle", [])) >= 1, have


def test_the_cycle_is_counted_from_the_edge_that_opened_most_windows():
    """Three windows opened by A rise, two by each edge of a merged pair: three cycles, in either order."""
    ws = [[None, 0.001, "A rise", "", 2.0, 3, 1.0, {}], [None, 0.001, "B fall+A fall", "Q+", 4.0, 2, 1.0, {}]]
    for order in (ws, ws[::-1]):
        assert P.cycle_fj({"windows": order}) == {(None, 0.001): pytest.approx((2.0 * 3 + 4.0 * 2) / 3)}


@pytest.mark.parametrize("delay", [0.2, 0.8])
def test_an_output_edge_after_the_next_phase_edge_joins_the_windows(delay):
    """Drawn phases (EVAL high 1-5 ns, DIS high 5.5-9 ns of each 10 ns cycle) and an output Q that falls and
    rises in turn `delay` ns after each EVAL fall (its arcs' cause): 0.2 ns crosses before DIS rises (the
    windows stand alone), 0.8 ns after (EVAL fall and DIS rise one window, with Q's edge in it)."""
    t = np.round(np.arange(0, 40.0001, 0.001), 6)
    vdd = 1.2

    def pulse(t0, t1):
        return np.where(((t % 10) >= t0) & ((t % 10) < t1), vdd, 0.0)
    falls = [c * 10 + 5 + delay for c in range(4)]
    q = np.zeros_like(t)
    for c, tf in enumerate(falls):
        q = np.where(t >= tf, vdd if c % 2 == 0 else 0.0, q)
    col = {"v(eval_0)": pulse(1, 5), "v(dis_0)": pulse(5.5, 9), "v(q_0)": q}
    arcs = [("Q", "EVAL", "falling_edge", None)]
    got = X.window_energies(t, col, 0, ["Q"], -np.ones_like(t) * 1e-6, vdd, 10.0, {"kind": "phased"}, 0.0,
                            ["DIS", "EVAL"], arcs)
    labels = {(w[0], w[1]) for w in got}
    if delay < 0.5:
        assert ("EVAL fall", "Q+") in labels and ("EVAL fall", "Q-") in labels and ("DIS rise", "") in labels
        assert not any("+" in w[0].replace(" rise", "").replace(" fall", "") for w in got), labels
    else:
        assert ("EVAL fall+DIS rise", "Q+") in labels and ("EVAL fall+DIS rise", "Q-") in labels, labels
        assert not [w for w in got if w[0] in ("EVAL fall", "DIS rise")], labels
    for w in got:                                  # 1 uA for the window's length: vdd x 1e-6 A x ns
        assert w[2] == pytest.approx(vdd * 1e-6 * w[4] * 1e-9 * 1e15, rel=1e-3), w


def test_windows_are_told_apart_by_the_states_the_file_names():
    """cedar_tspc_dff conditions its CLK power on D and Q: one state's window planted just past the bound
    is the only problem, named by its state; cedar_tspc_div2 names no state: its windows of either Q
    level are one window for a power tool, so opposite errors in the two levels' groups cancel."""
    path = REPO / "views" / "lib" / "cedar_tspc_dff_tt.lib"
    base = own_reference(path)
    assert P.check(path, base) == []
    states = {tuple(sorted(w[7].items())) for w in P.windows(path, base)}
    assert len(states) >= 4, states
    for target in [w for w in P.windows(path, base) if list(w[:2]) == base["windows"][0][:2]]:
        got = P.check(path, planted(base, target, 1 + TOL * 1.02))
        assert len(got) == 1 and f"from {P.state_text(target[7])} at" in got[0], (target, got)
    path = REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib"
    base = own_reference(path)
    ref = copy.deepcopy(base)
    first = ref["windows"][0]
    pair = [w for w in ref["windows"] if w[:4] == first[:4] and w[3] == ""]
    assert len(pair) == 2 and {w[7]["Q"] for w in pair} == {0, 1}, pair
    a, b = pair
    m, N = (a[4] * a[5] + b[4] * b[5]) / (a[5] + b[5]), a[5] + b[5]
    k = 3 * TOL * abs(m) * N
    a[4], b[4] = a[4] + k / a[5], b[4] - k / b[5]                  # each 3x the bound off, the mean unchanged
    assert P.check(path, ref) == []
    a[4] += (m / (1 + 1.02 * TOL) - m) * N / a[5]                  # Liberty / the mean just past the bound
    assert len(P.check(path, ref)) == 1


def test_a_reference_without_windows_is_an_error():
    path = REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib"
    for bad in ({}, {"windows": []}, None):
        with pytest.raises(P.PowerError):
            P.check(path, bad)


@pytest.mark.parametrize("damage", ["template", "axis", "values", "outside", "when"])
def test_a_garbled_power_table_is_an_error(damage, tmp_path):
    stem = "cedar_presc23_tt" if damage == "when" else "cedar_tspc_div2_tt"
    path = REPO / "views" / "lib" / f"{stem}.lib"
    text = path.read_text()
    ref = ref_of(stem)
    if damage == "template":
        bad = text.replace("power_lut_template (cedar_power_3x3)", "power_lut_template (nokit_power)")
    elif damage == "axis":
        bad = text.replace("variable_2 : total_output_net_capacitance;\n    index_1 (\"0.0186, 0.0966, 0.3294\");\n    index_2 (\"0.001, 0.0234, 0.0648\");\n  }\n  power_lut_template (cedar_power_3)",
                           "variable_2 : output_voltage;\n    index_1 (\"0.0186, 0.0966, 0.3294\");\n    index_2 (\"0.001, 0.0234, 0.0648\");\n  }\n  power_lut_template (cedar_power_3)")
    elif damage == "values":
        bad = re.sub(r'(rise_power \(cedar_power_3x3\) \{\s*values \( \\\s*)"[^"]*", \\', r"\1", text, count=1)
    elif damage == "outside":
        bad = text.replace('index_2 ("0.001, 0.0234, 0.0648");\n  }\n  power_lut_template (cedar_power_3)',
                           'index_2 ("0.001, 0.0234, 0.0600");\n  }\n  power_lut_template (cedar_power_3)')
    else:                        # the CLK power of the prescaler conditioned on a pin the bench does not hold
        bad = text.replace('when : "MC";', 'when : "NOKIT";', 1)
    assert bad != text, damage
    p = tmp_path / path.name
    p.write_text(bad)
    with pytest.raises(X.XrefError):
        P.check(p, ref)


def test_the_module_imports_no_recipe():
    tree = ast.parse((REPO / "cedar" / "views" / "xref_power.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {f"{node.module}.{a.name}" for a in node.names} | {node.module or ""}
        elif isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
    shared = {n for n in names if re.search(r"liberty|libbench|libfile|libconstraint|libpower|cedar\.views\.", n)
              and n not in ("cedar.views.libxref", "cedar.views")}
    assert not shared, shared
