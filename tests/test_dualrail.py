"""Dual-rail cells (cedar_clkgen3, cedar_tdpl_inv, cedar_crtdpl_inv): function, supply charge and
the damaged copies of issues 4 and 5.  Uses the xschem netlists in build/<cell>/ (make cells),
simulated with the kit models through cedar.char.dpa.  Every check compares against an intact
run of the same bench, so each can fail."""
import json
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from cedar.sim import wave  # noqa: E402
from cedar.char import dpa  # noqa: E402
import damage  # noqa: E402
from conftest import assert_lvs_caught, built_files  # noqa: E402

CELLS = ("cedar_clkgen3", "cedar_tdpl_inv", "cedar_crtdpl_inv")
NB = 24   # data cycles per bench run in the tests (every pair present: checked below)


@pytest.fixture(scope="module", autouse=True)
def netlists():
    """The netlists of this run's `make cells` (read, never rewritten here: the sign-off tests of other
    workers read the same files while this one runs)."""
    for c in CELLS:
        assert (REPO / "build" / c / "netlist.ok").is_file(), f"build/{c}/netlist.ok missing: make cells"


def _pairs_present(res):
    assert all(v["n"] > 0 for v in res["per_pair"].values()), res["per_pair"]


@pytest.fixture(scope="module")
def intact_tdpl(tmp_path_factory):
    wd = tmp_path_factory.mktemp("tdpl")
    r = dpa.run("cedar_tdpl_inv", "tt", workdir=wd, keep=True, nbits=NB)
    r["phase_ok"], r["phase_rows"] = dpa.phase_check(wave.load(r["wave"]), r["vdd"], 1 / dpa.FREQ)
    return r


def test_intact_generator_and_tdpl(intact_tdpl):
    r = intact_tdpl
    _pairs_present(r)
    assert r["phase_ok"], [x for x in r["phase_rows"] if not x["ok"]][:3]
    assert r["func_fail"] == 0
    assert r["q_mean"] > 0


def _swap_pre_dis(body):
    """Damaged generator: pre-charge and discharge swapped at the outputs.  The PRE_B pin is driven
    by the discharge path (its active-low copy), the DIS pin by the pre-charge path (active-high copy)."""
    out = []
    for l in body:
        t = l.split()
        if t and t[0][0] in "XxMm":
            nets = [{"PRE_B": "DIS_B", "DIS_B": "PRE_B", "DIS": "dis_orphan", "pre_ib": "DIS"}.get(n, n)
                    for n in t[1:5]]
            l = " ".join([t[0]] + nets + t[5:])
        out.append(l)
    return out


def test_swapped_generator_is_caught(intact_tdpl, tmp_path):
    gen = damage.edited_subckt(dpa.netlist(dpa.GEN, "schematic"), dpa.GEN, tmp_path / "gen_swapped.spice", _swap_pre_dis)
    assert gen.read_text() != dpa.netlist(dpa.GEN, "schematic").read_text()
    r = dpa.run("cedar_tdpl_inv", "tt", workdir=tmp_path / "run", gen_netlist=gen, keep=True, nbits=NB)
    ok, rows = dpa.phase_check(wave.load(r["wave"]), r["vdd"], 1 / dpa.FREQ)
    assert not ok, "phase-order check passed a generator with PRE and DIS swapped"
    # the dual-rail cell driven by it: logic wrong in evaluation, or its charge per cycle changed
    assert r["func_fail"] > 0 or abs(r["q_mean"] - intact_tdpl["q_mean"]) > 0.2 * intact_tdpl["q_mean"]
    assert r["func_fail"] > 0, "TDPL inverter still evaluates correctly with swapped phases"


def _drop_recycler(body):
    kept = [l for l in body if not re.match(r"^\s*[XxMm]MPR\b", l)]
    assert len(kept) == len(body) - 1, "recycling PMOS MPR not found in the netlist"
    return kept


@pytest.mark.parametrize("mode", ["schematic", "extracted"])
def test_crtdpl_without_recycler_is_caught(mode, tmp_path):
    """mode extracted: the klayout-pex netlist (device names mapped to the schematic's) with XMPR
    removed, driven by the extracted generator (build/<cell>/pex, make pex); the intact figures are
    the characterisation's own run (`make char`, build/char/dpa/cedar_crtdpl_inv_tt_5f.json)."""
    if mode == "extracted":
        js = dpa.BUILD / "char" / "dpa" / "cedar_crtdpl_inv_tt_5f.json"
        assert js.is_file(), f"{js} missing: make char"
        good = json.loads(js.read_text())
        assert good["mode"] == "extracted"
    else:
        good = dpa.run("cedar_crtdpl_inv", "tt", mode=mode, workdir=tmp_path / "good", nbits=NB)
    _pairs_present(good)
    assert good["func_fail"] == 0
    dut = damage.edited_subckt(dpa.netlist("cedar_crtdpl_inv", mode), "cedar_crtdpl_inv",
                     tmp_path / "crtdpl_nompr.spice", _drop_recycler)
    bad = dpa.run("cedar_crtdpl_inv", "tt", mode=mode, workdir=tmp_path / "bad", dut_netlist=dut, nbits=NB)
    # asserted effect: without the equaliser the outputs stay latched from the previous cycle, so the
    # charge depends on whether the data changed (pairs 01/10 against 00/11): NED jumps
    same = [bad["per_pair"][p]["mean"] for p in ("00", "11")]
    diff = [bad["per_pair"][p]["mean"] for p in ("01", "10")]
    assert min(diff) > 2 * max(same), bad["per_pair"]
    assert bad["NED"] > 10 * max(good["NED"], 1e-4), (bad["NED"], good["NED"])


def test_crtdpl_layout_without_recycler_fails_lvs(tmp_path):
    """Damaged copy: the generator's source patched (tests/patches/crtdpl_inv_no_recycler.patch) to
    leave the recycling PMOS out; the layout it draws must fail LVS against the cell's schematic."""
    from cedar.flow import lvs
    cell = "cedar_crtdpl_inv"
    (cdl,) = built_files(cell, ".cdl")
    src = damage.patched_copy("crtdpl_inv_no_recycler.patch", tmp_path / "src")
    gds = damage.generate_layout(src, cell, tmp_path / f"{cell}.gds")
    assert_lvs_caught(lvs.run(gds, cdl, cell, tmp_path / "lvs"), "a CRTDPL layout without its recycling PMOS")
