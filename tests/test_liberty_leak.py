"""Leakage in the committed Liberty files as the specification defines it (docs/spec.md, "Minimum input
frequency and leakage of the dynamic cells"; cedar.views.libbench leak_power):

- every header states the cell's hold at the corner (half a period at its specified minimum input
  frequency), and per state the last window (the figure written in leakage_power) and the one before;
- the settle gate (the last two windows within leak_settle) fails just past the limit on either side
  (rising and decaying current) and passes just inside;
- every state written NOT SETTLED is named in the one row of reports/unmet.md that lists them, and
  that row names nothing else;
- another bench (tests/cases/sabl_leak.cir, cells/cedar_sabl_div2/sabl_char.py: its own clock source
  and load, the same hold) gives the SABL divide-by-two's leakage per held state within 25 %, and the
  dual-rail dividers' leakage bench (tests/cases/dualrail_ff_leak.cir) theirs in every state both call
  settled (the gate fails just past 25 % on either side for one state alone and passes just inside).
"""
import json
import re
from pathlib import Path

import pytest

from cedar.views import libbench as LB
from cedar.views import libfile as LF

REPO = Path(__file__).resolve().parents[1]
LIBS = sorted((REPO / "views" / "lib").glob("*.lib"))
ROW = "| Liberty leakage settled"


def header(path):
    return re.sub(r"\s+", " ", path.read_text().split("*/")[0])


def states(path):
    """[(state, last nW, previous nW, settled)] from the header's leakage lines."""
    h = header(path)
    m = re.search(r"agree within [\d.]+ %: (.*?)\. (?:Minimum|Every)", h)
    assert m, f"{path.name}: no leakage window lines"
    out = []
    for part in m.group(1).split("; "):
        mm = re.fullmatch(r"(\S+) ([-\d.eE+]+) / ([-\d.eE+]+) nW (settled|NOT SETTLED)", part.strip().rstrip(";"))
        assert mm, part
        out.append((mm.group(1), float(mm.group(2)), float(mm.group(3)), mm.group(4) == "settled"))
    return out


def cell_corner(path):
    cell, corner = path.stem.rsplit("_", 1)
    return cell, corner


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.stem)
def test_header_states_the_specified_hold_and_every_state(path):
    cell, corner = cell_corner(path)
    h = header(path)
    hold = LB.leak_hold_ns(cell, corner)
    assert f"Leakage hold: {hold:g} ns per state" in h
    assert f"last {hold / LB.LEAK_WINDOWS:g} ns" in h
    st = states(path)
    lib = LF.read(path)
    written = sorted(float(g.get("value")) for g in lib.cell(cell).sub("leakage_power"))
    assert len(st) == len(written)
    for (_, last, prev, ok), w in zip(sorted(st, key=lambda s: s[1]), written):
        assert last == pytest.approx(w, rel=1e-3, abs=1e-4)
        assert ok == LB.leak_settled(last, prev)


@pytest.mark.parametrize("prev", [1.0, -1.0, 1e-3])
def test_settle_gate_on_both_sides_of_the_limit(prev):
    lim = LB.LEAK_SETTLE
    # the larger magnitude is the reference: last above / below prev, just past and just inside
    up_bad = prev / (1 - lim * 1.02)
    up_ok = prev / (1 - lim * 0.98)
    assert not LB.leak_settled(up_bad, prev)
    assert LB.leak_settled(up_ok, prev)
    down_bad = prev * (1 - lim * 1.02)
    down_ok = prev * (1 - lim * 0.98)
    assert not LB.leak_settled(down_bad, prev)
    assert LB.leak_settled(down_ok, prev)


def not_settled():
    out = set()
    for p in LIBS:
        if any(not ok for *_, ok in states(p)):
            out.add(p.stem)
    return out


def unmet_row():
    rows = [l for l in (REPO / "reports" / "unmet.md").read_text().splitlines() if l.startswith(ROW)]
    return rows[0] if rows else None


def named(row):
    return set(re.findall(r"cedar_\w+_(?:tt|ss)\b", row or ""))


def test_unsettled_states_are_the_unmet_row():
    ns, row = not_settled(), unmet_row()
    if ns:
        assert row, f"Liberty files with NOT SETTLED leakage but no '{ROW}' row in reports/unmet.md: {sorted(ns)}"
    else:
        assert row is None, "reports/unmet.md lists unsettled leakage but every state is settled"
    assert named(row) == ns, (sorted(named(row) - ns), sorted(ns - named(row)))


def test_row_check_catches_a_missing_and_an_extra_name():
    """Damaged copies of the unmet row: one name dropped, one foreign name added -> the row check fails, naming it."""
    ns, row = not_settled(), unmet_row()
    # the intact row exists and names exactly the unsettled files: the damage below is what the check sees
    assert ns and row and named(row) == ns, (sorted(ns), row)
    drop = sorted(ns)[0]
    missing = named(row.replace(drop, ""))
    assert (sorted(missing - ns), sorted(ns - missing)) == ([], [drop])
    extra = named(row + " cedar_nokit_cell_tt")
    assert (sorted(extra - ns), sorted(ns - extra)) == (["cedar_nokit_cell_tt"], [])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_another_bench_gives_the_sabl_leakage_per_state(corner):
    p = REPO / "build" / "char" / "cedar_sabl_div2" / f"leak_{corner}.json"
    assert p.is_file(), f"{p.relative_to(REPO)} missing: make char"
    other = json.loads(p.read_text())
    assert other["hold_ns"] == pytest.approx(LB.leak_hold_ns("cedar_sabl_div2", corner))
    lib = LF.read(REPO / "views" / "lib" / f"cedar_sabl_div2_{corner}.lib")
    per = {g.get("when"): float(g.get("value")) for g in lib.cell("cedar_sabl_div2").sub("leakage_power")}
    vdd = LB.CORNERS[corner][1]
    for name, w in other["windows"].items():
        clk = "CLK" if "high" in name else "!CLK"
        q = "Q" if w["Q_V"] > 0.5 * vdd else "!Q"
        lib_nw = per[f"{clk}&{q}"]
        assert abs(w["P_W"] * 1e9 - lib_nw) <= 0.25 * max(abs(lib_nw), abs(w["P_W"] * 1e9)), (name, w, lib_nw)


# The dual-rail dividers: their leakage bench (cedar.char.dualrail_ff_leak, tests/cases/dualrail_ff_leak.cir:
# its own clock source, the generator on its own supply, inverter loads, the same hold) against the
# Liberty's per-state figures: its windows A and B (CLK stopped low, Q = 0 and 1) are the Liberty's
# !EVAL state, its window C (CLK stopped high) the EVAL state.  A state is compared where both benches
# call it settled; where either does not, its figure still drifts at the end of the hold and depends on
# how the clock stopped (the Liberty's NOT SETTLED states are the unmet row's, checked above).
DUALRAIL_TOL = 0.25
DUALRAIL_DIV2 = ["cedar_tdpl_div2", "cedar_crtdpl_div2"]


def leak_off(lib_nw, bench_nw, tol=DUALRAIL_TOL):
    """The gate: '' when the Liberty figure lies within tol of the bench's, else what is wrong."""
    return "" if abs(lib_nw - bench_nw) <= tol * abs(bench_nw) else f"Liberty {lib_nw:.4g} nW vs bench {bench_nw:.4g} nW"


def dualrail_leak_pairs(cell, corner):
    """{state: (Liberty nW, bench nW, settled in both)} of a dual-rail divider."""
    p = REPO / "build" / "char" / cell / f"leak_{corner}.json"
    assert p.is_file(), f"{p.relative_to(REPO)} missing: make char"
    other = json.loads(p.read_text())
    assert other["hold_ns"] == pytest.approx(LB.leak_hold_ns(cell, corner))
    path = REPO / "views" / "lib" / f"{cell}_{corner}.lib"
    per = {g.get("when"): float(g.get("value")) for g in LF.read(path).cell(cell).sub("leakage_power")}
    lib_ok = {st: ok for st, _, _, ok in states(path)}
    wins = {"!EVAL": "AB", "EVAL": "C"}
    return {st: (per[st], sum(other[w]["leak_nW"] for w in ws) / len(ws),
                 lib_ok[st] and all(other[w]["settled"] for w in ws)) for st, ws in wins.items()}


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", DUALRAIL_DIV2)
def test_another_bench_gives_the_dualrail_divider_leakage_per_settled_state(cell, corner):
    pairs = {s: v[:2] for s, v in dualrail_leak_pairs(cell, corner).items() if v[2]}
    assert {s: leak_off(*v) for s, v in pairs.items()} == {s: "" for s in pairs}
    # the gate just past and just inside its limit on each side, one state damaged while the other is intact
    for state, (_, bench) in pairs.items():
        for f, ok in ((1 + DUALRAIL_TOL + 0.01, False), (1 + DUALRAIL_TOL - 0.01, True),
                      (1 - DUALRAIL_TOL + 0.01, True), (1 - DUALRAIL_TOL - 0.01, False)):
            got = {s: leak_off(bench * f if s == state else v[0], v[1]) for s, v in pairs.items()}
            assert [s for s, g in got.items() if g] == ([] if ok else [state]), (state, f, got)


def test_some_dualrail_state_is_compared():
    """The comparison above is not empty: the TDPL divider settles in its evaluated state at tt and in both at
    ss."""
    got = [(c, k, s) for c in DUALRAIL_DIV2 for k in ("tt", "ss") for s, v in dualrail_leak_pairs(c, k).items() if v[2]]
    assert ("cedar_tdpl_div2", "ss", "!EVAL") in got and ("cedar_tdpl_div2", "ss", "EVAL") in got, got
