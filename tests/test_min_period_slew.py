"""Case c-min-period-slew (tests/cases/c-min-period-slew/README.md): a divider's Liberty min_period must hold
for every CLK slew the file allows (up to its CLK max_transition), not only at the fastest edge.

On the Liberty recipe's own limit check (cedar.views.liberty_div2.limit_ok: the extracted cell, an ideal
CLK of the stated 20-80 % slew, 50 % duty, Q on the min_period load, Q sampled 0.9 period after each rising
CLK valid and alternating), each row of the case's table must give the verdict the case's own bench
measured; every row whose clock the committed Liberty allows (period >= min_period, slew <= max_transition)
must divide; and the committed min_period itself must divide at every slew the case names and at each
slew of the Liberty's axis (so that the last check is not empty when the Liberty excludes every failing
row).  An unread row or a missing Liberty value fails."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from cedar.views import libbench as LB
from cedar.views import libfile as LF
from cedar.views import liberty_div2 as L2

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests" / "cases" / "c-min-period-slew" / "README.md"


def case_rows(text):
    """[(cell, corner, period ns, slew ns, passes?)] of the case's table; any other table row is an error."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("| cedar_"):
            continue
        m = re.fullmatch(r"\|\s*(cedar_\w+)\s*\|\s*(tt|ss)\s*\|\s*[0-9.]+\s*\|\s*([0-9.]+)\s*\|\s*([0-9.]+)\s*\|"
                         r"\s*(pass|fail)\b[^|]*\|", line.strip())
        if not m:
            raise ValueError(f"{CASE.name}: unread table row {line!r}")
        rows.append((m.group(1), m.group(2), float(m.group(3)), float(m.group(4)), m.group(5) == "pass"))
    return rows


ROWS = case_rows(CASE.read_text())
GROUPS = sorted({(c, k) for c, k, *_ in ROWS})


def committed_clk(cell, corner):
    """(min_period, max_transition) ns of the committed Liberty's CLK pin."""
    lib = LF.read(REPO / "views" / "lib" / f"{cell}_{corner}.lib")
    clk = lib.cell(cell).one("pin", "CLK")
    return float(clk.get("min_period")), float(clk.get("max_transition"))


def bench(cell, corner, wd):
    return LB.Bench(cell, corner, L2.SPECS[cell], log=lambda *_: None, workdir=wd)


def test_case_is_read():
    assert ("cedar_tspc_div2", "tt") in GROUPS and len([r for r in ROWS if r[:2] == ("cedar_tspc_div2", "tt")]) >= 6
    assert {v for *_, v in ROWS} == {True, False}
    with pytest.raises(ValueError):
        case_rows("| cedar_tspc_div2 | tt | 0.19 | 0.2 | 0.05 | maybe |\n")


@pytest.mark.parametrize("cell,corner", GROUPS)
def test_rows_and_committed_min_period(cell, corner, tmp_path):
    b = bench(cell, corner, tmp_path)
    per, max_tr = committed_clk(cell, corner)
    rows = [r for r in ROWS if r[:2] == (cell, corner)]
    got = {(P, s): L2.limit_ok(b, "min_period", P, s, f"case {P:g} ns") for _, _, P, s, _ in rows}
    want = {(P, s): v for _, _, P, s, v in rows}
    assert got == want, f"{cell} {corner}: the recipe's check {got}, the case's bench {want}"
    allowed_bad = [(P, s) for (P, s), ok in got.items() if P >= per and s <= max_tr and not ok]
    assert not allowed_bad, f"{cell} {corner}: clocks the Liberty allows (min_period {per}) do not divide: {allowed_bad}"
    slews = sorted({s for *_, s, _ in rows} | set(LB.SLEWS))
    assert max(slews) <= max_tr
    fails = [s for s in slews if not L2.limit_ok(b, "min_period", per, s, f"committed {per:g} ns")]
    assert not fails, f"{cell} {corner}: the committed min_period {per} ns does not divide at CLK slew(s) {fails}"


def test_worst_over_slews_takes_the_largest_in_either_order():
    """The value a recipe writes is the largest passing one over the CLK slews, whichever slew holds it."""
    rising = {0.0186: (0.19, 0.187), 0.0966: (0.26, 0.25), 0.3294: (0.55, 0.54)}
    falling = {0.0186: (0.55, 0.54), 0.0966: (0.26, 0.25), 0.3294: (0.19, 0.187)}
    middle = {0.0186: (0.036, 0.035), 0.0966: (0.068, 0.067), 0.3294: (0.062, 0.061)}
    assert LB.worst_over_slews(rising) == (0.3294, 0.55, 0.54)
    assert LB.worst_over_slews(falling) == (0.0186, 0.55, 0.54)
    assert LB.worst_over_slews(middle) == (0.0966, 0.068, 0.067)
    with pytest.raises(ValueError):
        LB.worst_over_slews({})
