"""The generator's clock limits of its Liberty files at their limit, re-run on the bench that measured them
(the extracted netlist, the same corner): min_period and min_pulse_width high / low valid at the committed
value (the phase check of the valid range) at every CLK slew of the axis and not at 0.9 of it; and the
min_period against the independent frequency grid of cells/cedar_clkgen3/char.py.
One of the three files of limits (tests/limits.py)."""
from __future__ import annotations

import json
import pytest

from cedar.views import libbench as LB
from cedar.views import libfile as LF
from cedar.views import liberty_dualrail as D

from limits import CORNERS, PAST, REPO  # noqa: E402 (tests/)


def _clk_limits(corner):
    text = (REPO / "views" / "lib" / f"cedar_clkgen3_{corner}.lib").read_text()
    lib = LF.parse(text)
    clk = lib.cell("cedar_clkgen3").one("pin", "CLK")
    assert clk.get("clock") == "true"
    (mpw,) = [t for t in clk.sub("timing") if t.get("timing_type") == "min_pulse_width"]
    val = lambda g: float(g.attrs["values"][0][0].strip('"'))
    return {"min_period": float(clk.get("min_period")), "mpw_high": val(mpw.one("rise_constraint")),
            "mpw_low": val(mpw.one("fall_constraint"))}


@pytest.mark.parametrize("corner", CORNERS)
def test_clkgen3_clock_limits_at_their_limit(corner, tmp_path):
    """min_period and each min_pulse_width: the generator's phases valid at the committed value at every CLK
    slew of the axis (STA applies the limit to any slew up to max_transition) and not at 0.9 of it at the
    slew the recipe bisects at (the tables' last; the valid-range check of the datasheet, last load)."""
    b = D.DBench("cedar_clkgen3", corner, workdir=tmp_path)
    for what, v in _clk_limits(corner).items():
        shape = D.GEN_SHAPES[what]
        bad = [s for s in LB.SLEWS if not D.gen_check(b, *shape(v), f"{what} at {v:g} ns, CLK slew {s}", slew=s)]
        assert not bad, f"{what} {v} ns: phases not valid at the limit at CLK slew(s) {bad}"
        assert not D.gen_check(b, *shape(v * (1 - PAST)), f"{what} at 0.9 x {v:g} ns"), \
            f"{what}: phases still valid 10 % past the limit ({v * (1 - PAST):.4g} ns)"


@pytest.mark.parametrize("corner", CORNERS)
def test_clkgen3_min_period_within_the_datasheet_range(corner):
    """Independent bench (cells/cedar_clkgen3/char.py: the generator driving both dual-rail inverters on
    20 fF phase lines, a frequency grid): the highest valid grid frequency f_ok and the first invalid one
    f_bad bracket the Liberty min_period P (measured at a heavier load and slower CLK edge): 1/f_bad < P
    <= 1.25 / f_ok."""
    f = REPO / "build" / "cedar_clkgen3" / "char" / f"phases_{corner}_extracted.json"
    assert f.is_file(), f"{f.relative_to(REPO)} missing: make char"
    rows = sorted(json.loads(f.read_text()), key=lambda r: r["freq"])
    ok = [r["freq"] for r in rows if r["ok"]]
    bad = [r["freq"] for r in rows if not r["ok"] and r["freq"] > max(ok)]
    P = _clk_limits(corner)["min_period"] * 1e-9
    assert 1 / bad[0] < P <= 1.25 / max(ok), (P, max(ok), bad[0])
