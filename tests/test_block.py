"""The OpenROAD block blocks/cedar_lib: five instances (at least four) of every library cell placed freely among kit
cells under the platform's own PDN (ORFS ihp-sg13g2), routed with zero violations, kit DRC on the
merged GDS, LVS against the block netlist, STA with the routed parasitics at tt and ss; for every
variant of the block (base and dense, run side by side).  One run of blocks/run_block.py (`make block`,
before the tests; about 19 min on 2 loaded cores for both variants, see blocks/README.md) is read by
the tests.  A missing tool or
a failing stage is a test failure."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "blocks"))

import gen_block  # noqa: E402
import run_block  # noqa: E402
from cedar.views.lef import all_cells  # noqa: E402
from conftest import assert_lvs_caught  # noqa: E402

BLOCK_CELLS = gen_block.block_cells()     # the library cells the block holds (all but gen_block.BLOCK_LATER)

BLOCK = "cedar_lib"
VARIANTS = run_block.variants(BLOCK)
STAGES = ("flow", "drc", "lvs", "sta_tt", "sta_ss")
MIN_COPIES = 4
MIN_DENSITY = 0.6


def test_block_tools_present():
    """The block needs these; without them the block tests fail (no skip)."""
    for tool in ("openroad", "yosys", "sta", "klayout", "make"):
        assert shutil.which(tool), f"{tool} not on PATH: the block cannot be run"
    assert (run_block.FLOW_HOME / "Makefile").exists(), f"ORFS not found at FLOW_HOME={run_block.FLOW_HOME}"
    assert (run_block.FLOW_HOME / "platforms" / run_block.PLATFORM / "pdn.tcl").exists()


def block_row_problems(unmet_text: str) -> list[str]:
    """The library cells left out of the block (gen_block.BLOCK_LATER) against the one row of
    reports/unmet.md that says why: [] when the row names exactly them (and there is no row when none)."""
    later = set(gen_block.BLOCK_LATER) & set(all_cells())
    rows = [l for l in unmet_text.splitlines() if l.startswith("| library cells not in the OpenROAD block")]
    if not later:
        return ["a row names cells not in the block, but the block holds every library cell"] if rows else []
    if len(rows) != 1:
        return [f"{len(rows)} rows of the library cells not in the block, want one"]
    named = set(re.findall(r"cedar_\w+", rows[0].split("|")[3]))
    return [] if named == later else [f"row names {sorted(named)}, the block leaves out {sorted(later)}"]


def test_every_library_cell_is_in_the_block_or_in_the_unmet_list():
    """A library cell left out of the block (gen_block.BLOCK_LATER) is named in the one row of
    reports/unmet.md that says why, and that row names no other cell; the block holds every other one.
    Planted: the row without one of the names, or with one more, or dropped, fails."""
    later = sorted(set(gen_block.BLOCK_LATER) & set(all_cells()))
    assert sorted(set(all_cells()) - set(BLOCK_CELLS)) == later
    text = (REPO / "reports" / "unmet.md").read_text()
    assert block_row_problems(text) == []
    if later:
        row = [l for l in text.splitlines() if l.startswith("| library cells not in the OpenROAD block")][0]
        assert block_row_problems(text.replace(row, row.replace(later[0] + ",", "", 1).replace(later[0] + ".", ".", 1)))
        assert block_row_problems(text.replace(row, row.replace("not in it: ", "not in it: cedar_tspc_div2, ", 1)))
        assert block_row_problems(text.replace(row + "\n", ""))


def test_block_verilog_is_current_and_has_every_cell():
    text = (REPO / "blocks" / BLOCK / f"{BLOCK}.v").read_text()
    assert text == gen_block.verilog(BLOCK_CELLS), "blocks/cedar_lib/cedar_lib.v stale: run blocks/gen_block.py"
    counts = run_block.block_counts(text)
    for c in BLOCK_CELLS:
        assert counts.get(c, 0) >= MIN_COPIES, f"{c}: {counts.get(c, 0)} instances in the block, want >= {MIN_COPIES}"


def test_block_config_uses_platform_pdn_and_free_placement():
    """No PDN_TCL of our own, no placement constraints for our cells, PLACE_DENSITY >= 0.6 in every variant."""
    cfg = (REPO / "blocks" / BLOCK / "config.mk").read_text()
    code = "\n".join(l.split("#", 1)[0] for l in cfg.splitlines())
    assert not re.search(r"\bPDN_TCL\b", code), "the block must use the platform's pdn.tcl"
    for var in ("MACRO_PLACEMENT", "MACRO_PLACEMENT_TCL", "FLOORPLAN_DEF", "PRE_GLOBAL_PLACE_TCL",
                "POST_FLOORPLAN_TCL", "IO_CONSTRAINTS", "FOOTPRINT"):
        assert not re.search(rf"\b{var}\b", code), f"{var} set: placement of our cells must be free"
    assert not list((REPO / "blocks" / BLOCK).glob("*.tcl")), "no placement/PDN scripts of our own in the block"
    dens = [float(x) for x in re.findall(r"PLACE_DENSITY\s*=\s*(\S+)", code)]
    assert dens and min(dens) >= MIN_DENSITY, dens


@pytest.fixture(scope="module")
def block_run():
    """The block flow, every variant, as `make block` ran it before the tests (`make test` depends on
    it; its stamp is the summary, written whether the stages passed or not)."""
    summary_path = REPO / "build" / "block" / BLOCK / "summary.json"
    log = REPO / "build" / "block" / f"{BLOCK}.log"
    out = log.read_text() if log.exists() else ""
    assert summary_path.exists(), f"{summary_path.relative_to(REPO)} missing: run `make block`\n{out[-3000:]}"
    print(out[-3000:])
    summary = json.loads(summary_path.read_text())
    assert sorted(summary["variants"]) == sorted(VARIANTS), summary["variants"].keys()
    return summary, subprocess.CompletedProcess(["make", "block"], 0 if summary["ok"] else 1, out, "")


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("stage", STAGES)
def test_block_stage_passes(block_run, variant, stage):
    s, p = block_run
    r = s["variants"][variant]["stages"][stage]
    assert r["ok"], f"{variant}/{stage}: {r['msg']}"


def test_block_exit_status(block_run):
    s, p = block_run
    assert p.returncode == 0 and s["ok"], p.stdout[-3000:]


@pytest.mark.parametrize("variant", VARIANTS)
def test_block_flow_figures(block_run, variant):
    """Every library cell placed >= 4 times, nothing fixed, density >= 0.6 as run, the platform PDN
    (TopMetal1/2 stripes in the routed DEF), zero route violations, a meaningful utilisation."""
    s, p = block_run
    f = s["variants"][variant]["stages"]["flow"]
    assert f["route_violations"] == 0, f["msg"]
    assert f["cedar_masters"] == sorted(BLOCK_CELLS), f
    for c, n in f["cedar_per_master"].items():
        assert n >= MIN_COPIES, f"{c}: {n} placed"
    assert f["place_density"] is not None and f["place_density"] >= MIN_DENSITY, f["place_density"]
    assert f["pdn_tcl"] == str(run_block.FLOW_HOME / "platforms" / run_block.PLATFORM / "pdn.tcl"), f["pdn_tcl"]
    assert f["utilisation_pct"] is not None and f["utilisation_pct"] >= 50, f["msg"]
    assert min(f["core_um"]) >= 80, f["core_um"]      # the kit pdn.tcl's ~100 um core
    deftext = run_block.paths(BLOCK, variant)["def"].read_text()
    special = deftext.split("SPECIALNETS", 1)[1]
    assert "TopMetal1" in special and "TopMetal2" in special, "no TopMetal stripes: not the platform PDN"
    assert f["cells_without_liberty"] == []


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_block_sta_times_every_cedar_output(block_run, variant, corner):
    s, p = block_run
    r = s["variants"][variant]["stages"][f"sta_{corner}"]
    assert r["cedar_outputs_untimed"] == [] and r["cedar_outputs_timed"] >= MIN_COPIES * len(BLOCK_CELLS), r["msg"]
    assert sorted(r["cedar_worst_setup_slack_per_master"]) == sorted(BLOCK_CELLS), r
    assert r["wns_max"] >= 0 and r["wns_min"] >= 0 and not r["check_violations"], r["msg"]


def test_block_lvs_catches_a_swapped_connection(block_run, tmp_path):
    """Damaged copy: the block netlist with the inputs of two CEDAR instances exchanged must not match."""
    from cedar.flow import lvs
    s, p = block_run
    assert s["variants"]["base"]["stages"]["lvs"]["ok"], \
        "the undamaged block does not match: a mismatch of the damaged copy would prove nothing"
    bp = run_block.paths(BLOCK, "base")
    assert bp["cdl"].exists() and bp["gds"].exists(), s["variants"]["base"]["stages"]["flow"]["msg"]
    text = re.sub(r"\n\+", " ", bp["cdl"].read_text())   # join continuation lines
    lines = text.splitlines()
    idx = [i for i, l in enumerate(lines) if re.match(r"^X\S*\s", l) and re.search(r"\scedar_\S+\s*$", l)]
    # two CEDAR instances whose first pins are on different nets (many first pins are clk now)
    pair = next(((i, j) for i in idx for j in idx if lines[i].split()[1] != lines[j].split()[1]), None)
    assert pair, "no two CEDAR instances with different first-pin nets"
    i, j = pair
    a, b = lines[i].split(), lines[j].split()
    a[1], b[1] = b[1], a[1]          # first pin of each exchanged
    lines[i], lines[j] = " ".join(a), " ".join(b)
    cdl = tmp_path / "swapped.cdl"
    cdl.write_text("\n".join(lines) + "\n" + (bp["work"] / "cells.cdl").read_text())
    assert_lvs_caught(lvs.run(bp["gds"], cdl, BLOCK, tmp_path / "lvs",
                                      top_ports=run_block.block_ports(BLOCK, bp)), "the block with two instances' inputs exchanged")


def _cedar_pin_count():
    from cedar.views.lef import POWER, pin_directions
    return gen_block.COPIES * sum(len([p for p in pin_directions(c) if p not in POWER]) for c in BLOCK_CELLS)


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_block_sta_constrains_every_cedar_pin(block_run, variant, corner):
    """Every input and output pin of every CEDAR instance has a finite setup and hold slack (an arc through
    it reaches a check, or a check ends on it), and check_setup -unconstrained_endpoints names none of them."""
    s, p = block_run
    r = s["variants"][variant]["stages"][f"sta_{corner}"]
    assert r["cedar_pins"] == _cedar_pin_count(), r["msg"]
    assert r["cedar_pins_unconstrained"] == [], r["msg"]


def test_unconstrained_pin_check_bites(block_run):
    """Planted copies of a real STA log (base, tt): one CEDAR input with an infinite slack, one output whose
    hold slack is not a number, one unconstrained endpoint on a CEDAR pin: each is found alone, while
    every pin of the log as run passes."""
    s, p = block_run
    log = (run_block.paths(BLOCK, "base")["own"] / "sta_tt" / "sta.log").read_text()
    assert run_block.unconstrained_pins(log) == []
    pins = re.findall(r"^CEDAR_IN (\S+) (\S+) (\S+) (\S+) (\d+)$", log, re.M)
    assert pins, "no CEDAR_IN lines in the STA log"
    pin, master, smx, smn, nc = pins[0]
    inf = log.replace(f"CEDAR_IN {pin} {master} {smx} {smn} {nc}", f"CEDAR_IN {pin} {master} INF {smn} {nc}", 1)
    assert run_block.unconstrained_pins(inf) == [pin]
    outs = re.findall(r"^CEDAR_OUT (\S+) (\S+) (\S+) (\S+) (\d+)$", log, re.M)
    opin, om, omx, omn, onc = outs[-1]
    nan = log.replace(f"CEDAR_OUT {opin} {om} {omx} {omn} {onc}", f"CEDAR_OUT {opin} {om} {omx} NaN {onc}", 1)
    assert run_block.unconstrained_pins(nan) == [opin]
    end = log.replace("UNCONSTRAINED_END", f"{pin}\nUNCONSTRAINED_END", 1)
    assert run_block.unconstrained_pins(end) == [pin]


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_block_clock_limits_checked_on_every_cedar_clock_pin(block_run, variant, corner):
    """The clock reaches every CEDAR clock pin that has a Liberty min_period or min_pulse_width (the
    generator's CLK too, where OpenSTA itself does not check: the clock passes through it) and none is
    broken at the block's clock."""
    s, p = block_run
    r = s["variants"][variant]["stages"][f"sta_{corner}"]
    n = gen_block.COPIES * sum(len(run_block.clock_limits(c, corner)) for c in BLOCK_CELLS)
    assert r["cedar_clock_pins_checked"] == n, r["msg"]
    assert r["cedar_clock_limit_violations"] == [], r["msg"]


def test_clock_limit_check_bites(block_run):
    """Planted: the generator's min_period set just above the block's clock period, and its min pulse low
    just above the low phase: each breaks one check on every generator instance and nothing else."""
    s, p = block_run
    log = (run_block.paths(BLOCK, "base")["own"] / "sta_tt" / "sta.log").read_text()
    clk = re.search(r"^CEDAR_CLK \S+ cedar_clkgen3 \S+ (\S+) (\S+) (\S+)$", log, re.M)
    assert clk, "no clock reaches a cedar_clkgen3 pin in the STA log"
    period, high = float(clk.group(1)), (float(clk.group(3)) - float(clk.group(2))) * 1e9
    real = run_block.clock_limits
    for what, k in (("period", 0), ("low pulse", 2)):
        def planted(cell, corner, k=k):
            lim = real(cell, corner)
            if cell == "cedar_clkgen3":
                v = list(lim["CLK"])
                v[k] = (period if k == 0 else period - high) * 1.001
                lim["CLK"] = tuple(v)
            return lim
        n, bad = run_block.clock_limit_violations(log, "tt", limits=planted)
        assert len(bad) == gen_block.COPIES and all("cedar_clkgen3" in b and what in b for b in bad), bad
    assert run_block.clock_limit_violations(log, "tt")[1] == []
