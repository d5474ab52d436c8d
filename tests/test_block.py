"""The OpenROAD block blocks/cedar_lib: every row cell of the library placed and routed among kit
cells (ORFS ihp-sg13g2), kit DRC on the merged GDS, LVS against the block netlist, STA with the
routed parasitics.  One run of blocks/run_block.py (~4-5 min on 2 cores) shared by the tests."""
from __future__ import annotations

import json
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
from cedar.views.lef import all_cells  # noqa: E402

BLOCK = "cedar_lib"
pytestmark = pytest.mark.skipif(shutil.which("openroad") is None, reason="openroad not installed")


def test_block_verilog_is_current_and_has_every_cell():
    text = (REPO / "blocks" / BLOCK / f"{BLOCK}.v").read_text()
    assert text == gen_block.verilog(all_cells()), "blocks/cedar_lib/cedar_lib.v stale: run blocks/gen_block.py"
    for c in all_cells():
        assert re.search(rf"^\s*{c} u_", text, re.M), f"{c} not instantiated in the block"


@pytest.fixture(scope="module")
def block_run():
    """Rebuild the cells from source (make cells), then run the whole block flow."""
    p = subprocess.run(["make", "cells"], cwd=REPO, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    p = subprocess.run([sys.executable, str(REPO / "blocks" / "run_block.py"), BLOCK], cwd=REPO,
                       capture_output=True, text=True, timeout=1800)
    print(p.stdout)
    summary = json.loads((REPO / "build" / "block" / BLOCK / "summary.json").read_text())
    return summary, p.stdout


def test_block_flow_routes_every_cell(block_run):
    s, out = block_run
    f = s["stages"]["flow"]
    assert f["ok"], out
    assert f["route_violations"] == 0
    assert f["cedar_masters"] == sorted(all_cells()), f


def test_block_drc_clean(block_run):
    s, out = block_run
    assert s["stages"]["drc"]["ok"], s["stages"]["drc"]


def test_block_lvs_match(block_run):
    s, out = block_run
    assert s["stages"]["lvs"]["ok"], s["stages"]["lvs"]
    assert s["stages"]["lvs"]["circuits"].get(f"{BLOCK}/{BLOCK.upper()}") == "Match"


def test_block_sta_with_parasitics(block_run):
    """Needs views/lib/<cell>_tt.lib for every cell (characterisation): fails until then."""
    s, out = block_run
    assert s["stages"]["sta"]["ok"], s["stages"]["sta"]["msg"]
    assert s["stages"]["flow"]["cells_without_liberty"] == []


def test_block_lvs_catches_a_swapped_connection(block_run, tmp_path):
    """Damaged copy: the block netlist with the inputs of two CEDAR instances exchanged must not match."""
    from cedar.flow import lvs
    s, out = block_run
    work = REPO / "build" / "block" / BLOCK
    res = work / "results" / "ihp-sg13g2" / BLOCK / "base"
    text = re.sub(r"\n\+", " ", (res / "6_final.cdl").read_text())   # join continuation lines
    lines = text.splitlines()
    idx = [i for i, l in enumerate(lines) if re.match(r"^X\S*\s", l) and re.search(r"\scedar_\S+\s*$", l)]
    assert len(idx) >= 2
    a, b = lines[idx[0]].split(), lines[idx[1]].split()
    a[1], b[1] = b[1], a[1]          # first pin of each (an input) exchanged
    assert a[1] != b[1]
    lines[idx[0]], lines[idx[1]] = " ".join(a), " ".join(b)
    cdl = tmp_path / "swapped.cdl"
    cdl.write_text("\n".join(lines) + "\n" + (work / "cells.cdl").read_text())
    ok, info = lvs.run(res / "6_final.gds", cdl, BLOCK, tmp_path / "lvs")
    assert not ok, info
