"""Library views: LEF abstracts (committed == regenerated from source, OpenROAD reads them without
warning, LEF-vs-layout check and its damaged copy), kit-cell XOR, Verilog models."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from cedar import tech  # noqa: E402
from cedar.views import lef  # noqa: E402

CELLS = lef.all_cells()


@pytest.fixture(scope="module")
def gds_from_source(tmp_path_factory):
    """Each cell's GDS rebuilt from cells/<cell>/layout.py (not the build/ copy)."""
    out = tmp_path_factory.mktemp("views_gds")
    env = dict(os.environ, PYTHONPATH=str(REPO))
    paths = {}
    for cell in CELLS:
        g = out / f"{cell}.gds"
        p = subprocess.run([sys.executable, str(REPO / "cells" / cell / "layout.py"), str(g)],
                           cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
        assert p.returncode == 0 and g.exists(), p.stdout + p.stderr
        paths[cell] = g
    return paths


# ------------------------------------------------------------------ LEF
@pytest.mark.parametrize("cell", CELLS)
def test_lef_committed_equals_regenerated(cell, gds_from_source):
    committed = (lef.LEF_DIR / f"{cell}.lef").read_text()
    assert committed == lef.cell_lef(lef.abstract(cell, gds_from_source[cell])), \
        f"views/lef/{cell}.lef is stale: run `make views`"


def test_library_lef_committed_equals_regenerated(gds_from_source):
    regen = lef.library_lef([lef.abstract(c, gds_from_source[c]) for c in CELLS])
    assert (lef.LEF_DIR / "cedar.lef").read_text() == regen, "views/lef/cedar.lef is stale: run `make views`"


@pytest.mark.parametrize("cell", CELLS)
def test_lef_matches_layout(cell, gds_from_source):
    text = (lef.LEF_DIR / f"{cell}.lef").read_text()
    assert lef.check_lef_vs_layout(text, cell, gds_from_source[cell]) == []
    a = lef.abstract(cell, gds_from_source[cell])
    assert {"VDD", "VSS"} <= set(a["pins"])
    assert a["pins"]["VDD"]["use"] == "POWER" and a["pins"]["VSS"]["use"] == "GROUND"
    m = lef.parse_lef(text)[cell]
    assert m["size"][1] == pytest.approx(tech.ROW_H) and m["size"][0] / tech.SITE_W == pytest.approx(round(m["size"][0] / tech.SITE_W))
    assert m["obs"], "no OBS: internal metal missing from the abstract"


def test_lef_pin_directions_from_schematic():
    d = lef.pin_directions("cedar_tspc_div2")
    assert d == {"CLK": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


@pytest.mark.parametrize("cell", CELLS)
def test_damaged_lef_pin_moved_is_caught(cell, gds_from_source):
    """A signal pin's first LEF rectangle shifted 0.48 um (one site) in x must be reported."""
    text = (lef.LEF_DIR / f"{cell}.lef").read_text()
    a = lef.abstract(cell, gds_from_source[cell])
    sig = sorted(n for n, p in a["pins"].items() if p["use"] == "SIGNAL")[0]
    block = re.search(rf"  PIN {sig}\n.*?  END {sig}\n", text, re.S)
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block.group(0))
    x0, y0, x1, y1 = map(float, rect.groups())
    moved = f"RECT {x0 - 0.48:g} {y0:g} {x1 - 0.48:g} {y1:g} ;"
    bad_block = block.group(0).replace(rect.group(0), moved, 1)
    damaged = text.replace(block.group(0), bad_block)
    assert damaged != text
    errs = lef.check_lef_vs_layout(damaged, cell, gds_from_source[cell])
    assert any(f"{cell}.{sig}" in e and "off the layout pin shape" in e for e in errs), errs


def test_damaged_lef_size_is_caught(gds_from_source):
    cell = CELLS[0]
    text = (lef.LEF_DIR / f"{cell}.lef").read_text()
    damaged = re.sub(r"SIZE ([\d.]+) BY", lambda m: f"SIZE {float(m.group(1)) + 0.48:g} BY", text)
    assert any("SIZE" in e for e in lef.check_lef_vs_layout(damaged, cell, gds_from_source[cell]))


def _openroad_read(lefs: list[Path], tmp_path: Path) -> str:
    kit = tech.STDCELL / "lef"
    tcl = tmp_path / "read.tcl"
    lines = [f"read_lef {kit / 'sg13g2_tech.lef'}", f"read_lef {kit / 'sg13g2_stdcell.lef'}"]
    lines += [f"read_lef {p}" for p in lefs]
    lines += ["foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] { if {[string match cedar_* [$m getName]]} { puts \"MASTER [$m getName] [[$m getSite] getName] [$m getWidth] [$m getHeight] [llength [$m getMTerms]]\" } } }",
              "exit"]
    tcl.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


@pytest.mark.skipif(shutil.which("openroad") is None, reason="openroad not installed")
def test_openroad_reads_library_lef_without_warning(tmp_path):
    out = _openroad_read([lef.LEF_DIR / "cedar.lef"], tmp_path)
    assert not re.search(r"WARNING|ERROR", out), out
    masters = dict((l.split()[1], l.split()[2:]) for l in out.splitlines() if l.startswith("MASTER "))
    assert set(masters) == set(CELLS), out
    for c, (site, w, h, nterms) in masters.items():
        assert site == "CoreSite" and int(h) == round(tech.ROW_H * 1000)


@pytest.mark.skipif(shutil.which("openroad") is None, reason="openroad not installed")
def test_openroad_warning_check_bites(tmp_path):
    """The no-warning check above can fail: a LEF with an unknown layer gives a warning/error."""
    bad = tmp_path / "bad.lef"
    bad.write_text((lef.LEF_DIR / "cedar.lef").read_text().replace("LAYER Metal2 ;", "LAYER Metal9 ;"))
    kit = tech.STDCELL / "lef"
    tcl = tmp_path / "bad.tcl"
    tcl.write_text(f"read_lef {kit / 'sg13g2_tech.lef'}\nread_lef {kit / 'sg13g2_stdcell.lef'}\nread_lef {bad}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    assert re.search(r"WARNING|ERROR", p.stdout + p.stderr)


# ------------------------------------------------------------------ kit-cell XOR
from cedar.flow import xor  # noqa: E402


@pytest.fixture(scope="module")
def kit_cells():
    return xor.load(tech.STDCELL_GDS)


def test_xor_no_cell_equals_a_kit_cell(gds_from_source, kit_cells):
    ours = {}
    for c, g in gds_from_source.items():
        ours.update(xor.load(g, [c]))
    res = xor.compare(ours, kit_cells)
    print(xor.report(res, len(ours), len(kit_cells)))
    assert len(kit_cells) > 50
    assert res["equal"] == []


def _kit_copy(tmp_path, kit_name, new_name, offset=(10.0, 5.0), nudge_m1=False):
    """A kit cell copied into a GDS of our library under our name, placed at an offset origin."""
    src = kdb.Layout()
    src.read(str(tech.STDCELL_GDS))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(new_name)
    inner = ly.create_cell(kit_name + "_copy")
    inner.copy_tree(src.cell(kit_name))
    top.insert(kdb.DCellInstArray(inner.cell_index(), kdb.DTrans(*offset)))
    if nudge_m1:  # one Metal1 square added: no longer equal
        li = ly.layer(*tech.layer("Metal1"))
        top.shapes(li).insert(kdb.DBox(offset[0] + 0.1, offset[1] + 1.5, offset[0] + 0.4, offset[1] + 1.8))
    path = tmp_path / f"{new_name}.gds"
    ly.write(str(path))
    return path


def test_damaged_kit_copy_is_caught(tmp_path, kit_cells):
    g = _kit_copy(tmp_path, "sg13g2_dfrbp_1", "cedar_fake_div2")
    ours = xor.load(g, ["cedar_fake_div2"])
    res = xor.compare(ours, kit_cells)
    assert ("cedar_fake_div2", "sg13g2_dfrbp_1") in res["equal"], xor.report(res, 1, len(kit_cells))


def test_xor_sees_a_small_difference(tmp_path, kit_cells):
    g = _kit_copy(tmp_path, "sg13g2_inv_1", "cedar_fake_inv", nudge_m1=True)
    res = xor.compare(xor.load(g, ["cedar_fake_inv"]), kit_cells)
    assert res["equal"] == [] and res["compared"] > 0
