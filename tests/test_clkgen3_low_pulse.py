"""Case c-clkgen3-low-pulse (tests/cases/c-clkgen3-low-pulse/README.md, the table of expected verdicts):
the generator's valid-range check, as the Liberty's CLK limits use it (cedar.views.liberty_dualrail.
gen_check: the extracted cedar_clkgen3, every phase on the case's load, CLK of the case's slew, high
5.0 ns and each listed low pulse), must give each row's verdict; and the committed Liberty's CLK
min_pulse_width (low) must lie above every low pulse the case finds invalid, so that no clock STA
accepts gives the generator a second evaluation in a cycle.

A row the check gets wrong fails here; a row that cannot be read, or a run that cannot be made, fails
too (no verdict is assumed)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from cedar.datasheet import clock_limits
from cedar.views import liberty_dualrail as D
from cedar.views import libbench as LB

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests" / "cases" / "c-clkgen3-low-pulse" / "README.md"
HIGH_NS = 5.0


def case_rows(text):
    """[(corner, low ns, valid?)] of the case's verdict table; any other row in it is an error."""
    rows = []
    for line in text.splitlines():
        m = re.fullmatch(r"\|\s*(tt|ss)\s*\|\s*([0-9.]+)\s*\|\s*(valid|invalid)\s*\|", line.strip())
        if m:
            rows.append((m.group(1), float(m.group(2)), m.group(3) == "valid"))
        elif line.startswith("| ") and not line.startswith("| corner"):
            raise ValueError(f"{CASE.name}: unread table row {line!r}")
    return rows


def case_inputs(text):
    """The case's CLK slew (ns) and phase load (pF), read from its text."""
    slew = re.search(r"([0-9.]+) ns 20-80 % slew", text)
    load = re.search(r"loaded by ([0-9.]+) pF", text)
    assert slew and load, "case inputs (slew, load) not found in its README"
    return float(slew.group(1)), float(load.group(1))


TEXT = CASE.read_text()
ROWS = case_rows(TEXT)


def test_case_is_read():
    """Both corners, each with a valid and an invalid row; tt has 0.80 (invalid) and 0.90 ns (valid)."""
    assert {c for c, _, _ in ROWS} == {"tt", "ss"}
    for c in ("tt", "ss"):
        assert {v for k, _, v in ROWS if k == c} == {True, False}
    assert ("tt", 0.80, False) in ROWS and ("tt", 0.90, True) in ROWS
    with pytest.raises(ValueError):
        case_rows(TEXT + "\n| tt | 0.5 | maybe |\n")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_low_pulse_verdicts(corner, tmp_path):
    slew, load = case_inputs(TEXT)
    assert slew == LB.SLEWS[-1] and load == D.DUALRAIL_LOADS[-1], "the case is at the Liberty's last slew and load"
    b = D.DBench("cedar_clkgen3", corner, workdir=tmp_path)
    got = {lo: D.gen_check(b, HIGH_NS, lo, f"case low {lo:g} ns", slew, load) for c, lo, _ in ROWS if c == corner}
    want = {lo: v for c, lo, v in ROWS if c == corner}
    assert got == want, f"{corner}: check says {got}, the case {want}"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_low_pulse_above_every_invalid_one(corner):
    mpw_low = clock_limits("cedar_clkgen3", corner)["mpw_low"]     # the committed file's CLK min_pulse_width low
    worst_invalid = max(lo for c, lo, v in ROWS if c == corner and not v)
    assert mpw_low > worst_invalid, f"{corner}: min_pulse_width low {mpw_low} ns, but {worst_invalid} ns is invalid"
