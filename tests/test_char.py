"""Characterisation checks on the EXTRACTED netlist of cedar_tspc_div2 (no fallback: missing -> FAIL).

- the extracted cell divides by two, edge by edge for 64 cycles after warm-up, at TEST_FREQ at tt and ss;
- a damaged copy (first-stage dynamic node X cut at the gate of MN2) must no longer divide.
"""
import pytest

from cedar.char import bench, damage, run
from cedar.char import config as C

TEST_FREQ = 2e9          # stated frequency: 2 GHz input (1 GHz output)
CELL = C.TSPC
OUT = C.BUILD / "char" / "test"


def extracted():
    # raises NetlistMissing (test FAILS, never skips) when build/<cell>/pex/<cell>.pex.spice is missing
    return bench.netlist_for(CELL, "extracted")[0]


def test_extracted_netlist_present():
    p = extracted()
    assert p.name == f"{CELL}.pex.spice"


@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_extracted_divides(corner):
    r = run.characterise(CELL, corner, "extracted", freqs=[TEST_FREQ], netlist=extracted(),
                         outdir=OUT / f"good_{corner}")
    p = r["points"][0]
    assert p["clock_ok"], p
    assert p["pass"], p["reason"]


@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_damaged_x_does_not_divide(corner):
    OUT.mkdir(parents=True, exist_ok=True)
    bad = OUT / f"{CELL}.cutX.spice"
    cut = damage.cut_x(extracted(), bad, CELL)
    assert cut, "nothing was cut"
    r = run.characterise(CELL, corner, "extracted", freqs=[TEST_FREQ], netlist=bad,
                         outdir=OUT / f"cutX_{corner}")
    p = r["points"][0]
    assert p["clock_ok"], p           # the bench itself still works ...
    assert not p["pass"], "cell with X cut at MN2 still divides: the check cannot fail"


def test_missing_extracted_netlist_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(C, "BUILD", tmp_path)
    with pytest.raises(bench.NetlistMissing):
        bench.netlist_for(CELL, "extracted")
