"""Characterisation checks on the EXTRACTED netlist of cedar_tspc_div2 (no fallback: missing -> FAIL).

- the extracted cell divides by two, edge by edge for 64 cycles after warm-up, at TEST_FREQ at tt and
  ss: read from the toggle-rate search of `make char` (build/char/<cell>/<corner>.json, this run's),
  which passed TEST_FREQ on its way up; the test does not simulate it again;
- a damaged copy (first-stage dynamic node X cut at the gate of MN2) must no longer divide at TEST_FREQ.
"""
import json
from pathlib import Path

import pytest

from cedar.char import bench, run
from cedar.char import config as C

import damage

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
    f = C.BUILD / "char" / CELL / f"{corner}.json"
    assert f.is_file(), f"{f} missing: make char"
    d = json.loads(f.read_text())
    assert d["netlist_kind"].startswith("extracted"), d["netlist_kind"]
    assert Path(d["netlist"]).resolve() == extracted().resolve(), d["netlist"]
    # every point of the search at or below TEST_FREQ passed with a full-swing clock, and the search
    # went above TEST_FREQ (so the cell divides at TEST_FREQ on the search's own 64-cycle check)
    low = [p for p in d["points"] if p["f"] <= TEST_FREQ]
    assert low and all(p["pass"] and p["clock_ok"] for p in low), low
    assert d["fmax_hz"] >= TEST_FREQ, d["fmax_hz"]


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
