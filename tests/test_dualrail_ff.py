"""TDPL / CRTDPL divide-by-two slices (issue 6), extracted, clocked by the extracted cedar_clkgen3.

Damaged copy: the evaluate clocks of the two dual-rail inverters given the same polarity (the second
inverter's evaluate foot and pre-charge / equaliser gate on EVAL instead of the local EVB = not EVAL).
Asserted: the intact slice divides by two for 64 consecutive cycles (edge by edge; read from the
`make char` sweep, build/char/<cell>/sweep_tt.json, in CI restored from its record: tests/test_charrecord.py) and the damaged extracted copy does not
(simulated here, DAMAGED_CHECK cycles: it fails at once).  In the layout, the same damage is the patch
tests/patches/dualrail_ff_same_polarity.patch applied to a copy of cedar/dualrail_ff.py: the
flip-flops it draws fail LVS; the router (cedar.rowgen) finds no track assignment for the two slices
so patched, so their damage is judged on the extracted netlist only.  A run too short for the cycles judged
is an error of the bench (cedar.char.dualrail_ff.analyse), never a cycle that failed to divide.
Needs `make CELLS="cedar_clkgen3 cedar_tdpl_div2 cedar_crtdpl_div2" pex`; no schematic fallback."""
import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from cedar.char import dualrail_ff as ff  # noqa: E402
from cedar.char import dualrail_ff_ideal as ideal  # noqa: E402
import damage  # noqa: E402
from conftest import assert_lvs_caught, built_files  # noqa: E402

F = 2e8          # inside the generator's valid range at tt
DAMAGED_CHECK = 8
SAME_POLARITY_DRAWN = ("cedar_tdpl_dff", "cedar_crtdpl_dff")
I2_CLOCKED = {"cedar_tdpl_div2": ("XMN8A", "XMN8B", "XMP6", "XMP7"),
              "cedar_crtdpl_div2": ("XMN8A", "XMN8B", "XMPR2")}


def _same_polarity(names):
    def edit(body):
        out = []
        for l in body:
            t = l.split()
            if t and t[0] in names:
                assert t[2] == "EVB", l
                t[2] = "EVAL"
                l = " ".join(t)
            out.append(l)
        return out
    return edit


@pytest.mark.parametrize("cell", sorted(I2_CLOCKED))
def test_divides_intact_and_not_damaged(cell, tmp_path):
    js = ff.BUILD / "char" / cell / "sweep_tt.json"
    assert js.is_file(), f"{js} missing: make char"
    ok = next(r for r in json.loads(js.read_text())["rows"] if r["freq"] == F)
    assert ok["ok"] and ok["fails"] == 0, ok["first_fail"]
    src = ff.netlist(cell, "extracted")
    bad_nl = damage.edited_subckt(src, cell, tmp_path / f"{cell}_same_pol.pex.spice", _same_polarity(I2_CLOCKED[cell]))
    assert bad_nl.read_text().count(" EVB ") < src.read_text().count(" EVB ")
    bad = ff.sweep(cell, "tt", "extracted", [F], workdir=tmp_path / "bad", dut_netlist=bad_nl,
                   check=DAMAGED_CHECK)["rows"][0]
    assert not bad["ok"], "damaged copy (both inverters on EVAL) still divides by two"


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", sorted(I2_CLOCKED))
def test_own_speed_with_ideal_phases(cell, corner):
    """The slices' own toggle rate with ideal phases (`make char`; in CI from its record): a full-check pass at the
    figure, a failure within the search resolution above it."""
    js = ff.BUILD / "char" / cell / f"ideal_{corner}.json"
    assert js.is_file(), f"{js} missing: make char"
    r = json.loads(js.read_text())
    f = r["fmax_hz"]
    assert f, r["points"]
    full = [p for p in r["points"] if p["f"] == f and p["check"] == "full"]
    assert full and full[0]["pass"], full
    above = [p["f"] for p in r["points"] if not p["pass"] and p["f"] > f]
    assert above and min(above) <= f * 1.011, (f, above)


@pytest.mark.parametrize("cell", sorted(I2_CLOCKED))
def test_ideal_phase_bench_catches_the_damaged_slice(cell, tmp_path):
    """Damaged copy on the ideal-phase bench: both inverters on EVAL does not divide at 200 MHz."""
    src = ff.netlist(cell, "extracted")
    bad_nl = damage.edited_subckt(src, cell, tmp_path / f"{cell}_same_pol.pex.spice", _same_polarity(I2_CLOCKED[cell]))
    (bad,) = ideal.points(cell, "tt", [F], tmp_path / "bad", dut_netlist=bad_nl, check=DAMAGED_CHECK)
    assert not bad["ok"], "damaged copy (both inverters on EVAL) still divides with ideal phases"



@pytest.fixture(scope="module")
def same_polarity_src(tmp_path_factory):
    """A copy of the source with tests/patches/dualrail_ff_same_polarity.patch applied."""
    return damage.patched_copy("dualrail_ff_same_polarity.patch", tmp_path_factory.mktemp("same_polarity") / "src")


@pytest.mark.parametrize("cell", SAME_POLARITY_DRAWN)
def test_same_polarity_layout_fails_lvs(cell, same_polarity_src, tmp_path):
    """Damaged copy: the flip-flop drawn by the patched cedar/dualrail_ff.py (I2 evaluates on EVAL) must fail LVS against its schematic."""
    from cedar.flow import lvs
    (cdl,) = built_files(cell, ".cdl")
    gds = damage.generate_layout(same_polarity_src, cell, tmp_path / f"{cell}.gds")
    assert_lvs_caught(lvs.run(gds, cdl, cell, tmp_path / "lvs"), f"{cell} drawn with I2 on EVAL")


@pytest.mark.parametrize("cell", sorted(I2_CLOCKED))
def test_same_polarity_slice_has_no_layout(cell, same_polarity_src, tmp_path):
    """The README's statement that the patched generator draws no divide-by-two slice (so their damage
    is judged on the extracted netlist alone) holds: cedar.rowgen finds no track assignment."""
    with pytest.raises(RuntimeError, match="no track assignment found"):
        damage.generate_layout(same_polarity_src, cell, tmp_path / f"{cell}.gds")
