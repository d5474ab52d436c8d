"""How a divider fails above its top frequency (cedar.char.failmode, stated in the datasheets): the
classifier reads the search runs' waveforms (make char; in CI the divide-by-N ones are the points
simulated again by make charspot).  On a passing run (1 GHz, every segment
checked) it finds the set modulus in every segment; planted copies of that run with Q stuck, and with Q
following the clock (a divide-by-1), are called 'stops' and 'wrong ratio' for every segment."""
from pathlib import Path

import numpy as np
import pytest

from cedar.char import failmode as F
from cedar.sim import wave

REPO = Path(__file__).resolve().parents[1]
CELLS = ["cedar_tspc_div2", "cedar_sabl_div2", "cedar_tspc_div16", "cedar_presc23"]


def passing_run(cell, corner="tt"):
    dat = REPO / "build" / "char" / cell / corner / "sweep_1000000000.dat"
    assert dat.is_file(), f"{dat.relative_to(REPO)} missing: make char"
    return wave.load(dat)


@pytest.mark.parametrize("cell", CELLS)
def test_passing_run_divides_by_the_set_modulus(cell):
    d = passing_run(cell)
    v = F.classify(d, 1e9, F.CORNER_VDD["tt"], F.windows(cell, "full"))
    assert v and all(x["kind"] == "late / levels" and abs(x["ratio"] - x["mod"]) <= 0.25 for x in v), v


@pytest.mark.parametrize("cell", CELLS)
def test_planted_stop_and_wrong_ratio_are_named(cell):
    d = passing_run(cell)
    wins = F.windows(cell, "full")
    stuck = dict(d, **{"v(q)": np.full_like(d["v(q)"], 0.6)})
    assert all(x["kind"] == "stops" for x in F.classify(stuck, 1e9, 1.2, wins))
    follows = dict(d, **{"v(q)": d["v(clk)"]})
    v = F.classify(follows, 1e9, 1.2, wins)
    assert all(x["kind"] == "wrong ratio" and abs(x["ratio"] - 1.0) < 0.05 for x in v), v


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CELLS)
def test_every_divider_has_a_failure_statement(cell, corner):
    """The search left a failing run above the top frequency and the datasheet line is made from it."""
    r = F.failures(cell, corner)
    assert r and r[0]["which"] == "just above" and all(x["verdicts"] for x in r)
    assert F.summary(cell, corner).startswith("above the top frequency: just above (")
