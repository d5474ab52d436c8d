"""SABL divide-by-two: damaged copies must be caught.

Layout: the always-on middle transistor MM, or one pull-down branch MDB, removed (its gate poly
deleted at the generator's marks) -> LVS against the xschem netlist must fail.
Extracted netlist, charge bench (cells/cedar_sabl_div2/sabl_charge.py): the same devices removed
-> the bench must show it: without MDB the flip-flop no longer evaluates a 0 (logic errors) and
the sense-amplifier stage's charge per data pair loses its balance; without MM the NED of the
stage's charge keeps a trace of older data: the memory effect (charge difference caused by the
bit two cycles back, same (previous, next) pair) must at least double and clear the scatter
between repeats of the same history.  (The pair NED itself moves by less than the older-bit
effect without MM, so it is not the discriminating figure for a one-level pull-down.)
"""
from __future__ import annotations

import importlib.util
import json
from pathlib import Path

import klayout.db as db
import pytest

from cedar.flow import common, lvs
import damage
from conftest import assert_lvs_caught  # noqa: E402

CELL = "cedar_sabl_div2"
REPO = Path(__file__).resolve().parents[1]


def _charge_module():
    spec = importlib.util.spec_from_file_location("sabl_charge", REPO / "cells" / CELL / "sabl_charge.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def remove_gate(gds: Path, out: Path, point) -> str:
    """Delete the GatPoly column (gate and its pad) through `point`: the transistor is gone."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    li = ly.layer(*common.kit_layer("GatPoly"))
    poly = db.Region(top.shapes(li)).merged()
    p = db.Point(round(point[0] / ly.dbu), round(point[1] / ly.dbu))
    hit = [q for q in poly.each() if q.inside(p)]
    if len(hit) != 1:
        raise RuntimeError(f"expected one GatPoly polygon at {point}, found {len(hit)}")
    new = poly - db.Region(hit[0])
    top.shapes(li).clear()
    top.shapes(li).insert(new)
    ly.write(str(out))
    return f"removed GatPoly {hit[0].bbox().to_dtype(ly.dbu)}"


BUILT = {"gds": REPO / "build" / CELL / f"{CELL}.gds", "cdl": REPO / "build" / CELL / f"{CELL}.cdl",
         "pex": REPO / "build" / CELL / "pex" / f"{CELL}.pex.spice"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The cell as `make cells pex` built it (make test depends on them; test_signoff rebuilds and
    signs off every cell from source on its own): the intact layout must match before a damaged one
    can prove anything."""
    for k, f in BUILT.items():
        assert f.is_file(), f"{f.relative_to(REPO)} missing: make cells pex"
    ok, info = lvs.run(BUILT["gds"], BUILT["cdl"], CELL, tmp_path_factory.mktemp("lvs_intact"))
    assert ok, f"intact layout does not match: {info}"
    return BUILT


@pytest.mark.parametrize("mark", ["MM_gate", "MDB_gate"])
def test_lvs_catches_removed_device(mark, built, tmp_path):
    marks = json.loads(built["gds"].with_suffix(".marks.json").read_text())
    bad = tmp_path / f"{mark}.gds"
    remove_gate(built["gds"], bad, marks[mark])
    assert_lvs_caught(lvs.run(bad, built["cdl"], CELL, tmp_path / "lvs"), f"the layout without {mark}")


def _without(names):
    """Damage to the flip-flop's netlist: the device lines of `names` deleted (each must be there once)."""
    def edit(body):
        kept = [l for l in body if not (l.split() and l.split()[0].upper() in names)]
        assert len(kept) == len(body) - len(names), f"not each of {names} found once"
        return kept
    return edit


@pytest.fixture(scope="module")
def charge(built, tmp_path_factory):
    """The intact flip-flop's figures from `make char` (build/sabl_charge/extracted_tt/
    results.json, in CI restored from its record: the same bench, netlist and corner, not simulated again); the damaged copies here."""
    res_file = REPO / "build" / "sabl_charge" / "extracted_tt" / "results.json"
    assert res_file.is_file(), f"{res_file.relative_to(REPO)} missing: make char"
    intact = json.loads(res_file.read_text())
    res = {"intact_bal": intact[f"{CELL}_balanced"], "intact_unbal": intact[f"{CELL}_unbalanced"]}
    net = built["pex"]
    m = _charge_module()
    base = tmp_path_factory.mktemp("sabl_charge")
    for tag, load, rm in (("noMM_bal", "balanced", ("XMM",)), ("noMM_unbal", "unbalanced", ("XMM",)),
                          ("noMDB_bal", "balanced", ("XMDB",))):
        d = base / tag
        d.mkdir()
        nl = m.data_ff(net, CELL, d / "dff.spice")
        bad = damage.edited_subckt(nl, f"{CELL}_dff", d / "dff_damaged.spice", _without(rm))
        res[tag] = m.run_bench(CELL, bad, "tt", load, d)
    return res


def test_charge_bench_intact_is_correct(charge):
    for tag in ("intact_bal", "intact_unbal"):
        assert not charge[tag]["logic_errors"], charge[tag]["logic_errors"][:3]
        assert set(charge[tag]["sa"]["charge_C"]) == {"00", "01", "10", "11"}


def test_charge_bench_catches_missing_branch(charge):
    r, ok = charge["noMDB_bal"], charge["intact_bal"]
    assert r["logic_errors"], "flip-flop without MDB still evaluated every bit"
    assert r["sa"]["NED"] > ok["sa"]["NED"] + 3 * ok["sa"]["spread_within_pair"]


MEMORY_RATIO = 2.0   # criterion: without MM the memory effect at least doubles


@pytest.mark.parametrize("load", ["bal", "unbal"])
def test_charge_bench_catches_missing_middle_transistor(charge, load):
    """Without MM the node of the branch that did not evaluate floats, so the cycle charge keeps
    a trace of older data: the memory effect (difference by the bit two cycles back, same
    (prev, next) pair) must grow by MEMORY_RATIO, and clear the repeat-to-repeat scatter."""
    r, ok = charge[f"noMM_{load}"]["sa"], charge[f"intact_{load}"]["sa"]
    assert r["memory"] > MEMORY_RATIO * ok["memory"], (r, ok)
    assert r["memory"] > 3 * max(r["spread_within_history"], ok["spread_within_history"]), (r, ok)
