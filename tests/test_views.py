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

CELLS = lef.all_cells()          # LIB_CELLS: the library (cedar.lef, Liberty, Verilog)
SIGNED = lef.signed_cells()      # CELLS: every signed-off cell has a LEF of its own


@pytest.fixture(scope="module")
def gds_from_source(tmp_path_factory):
    """Each cell's GDS rebuilt from cells/<cell>/layout.py (not the build/ copy)."""
    out = tmp_path_factory.mktemp("views_gds")
    env = dict(os.environ, PYTHONPATH=str(REPO))
    paths = {}
    for cell in SIGNED:
        g = out / f"{cell}.gds"
        p = subprocess.run([sys.executable, str(REPO / "cells" / cell / "layout.py"), str(g)],
                           cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
        assert p.returncode == 0 and g.exists(), p.stdout + p.stderr
        paths[cell] = g
    return paths


# ------------------------------------------------------------------ LEF
@pytest.mark.parametrize("cell", SIGNED)
def test_lef_committed_equals_regenerated(cell, gds_from_source):
    committed = (lef.LEF_DIR / f"{cell}.lef").read_text()
    assert committed == lef.cell_lef(lef.abstract(cell, gds_from_source[cell])), \
        f"views/lef/{cell}.lef is stale: run `make views`"


def test_library_lef_committed_equals_regenerated(gds_from_source):
    regen = lef.library_lef([lef.abstract(c, gds_from_source[c]) for c in CELLS])
    assert (lef.LEF_DIR / "cedar.lef").read_text() == regen, "views/lef/cedar.lef is stale: run `make views`"


@pytest.mark.parametrize("cell", SIGNED)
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


@pytest.mark.parametrize("shift", ["dbu", "site"])
@pytest.mark.parametrize("cell", SIGNED)
def test_damaged_lef_pin_moved_is_caught(cell, shift, gds_from_source):
    """A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported."""
    d = {"dbu": tech.DBU, "site": tech.SITE_W}[shift]
    text = (lef.LEF_DIR / f"{cell}.lef").read_text()
    a = lef.abstract(cell, gds_from_source[cell])
    sig = sorted(n for n, p in a["pins"].items() if p["use"] == "SIGNAL")[0]
    block = re.search(rf"  PIN {sig}\n.*?  END {sig}\n", text, re.S)
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block.group(0))
    x0, y0, x1, y1 = map(float, rect.groups())
    moved = f"RECT {round(x0 - d, 4):g} {y0:g} {round(x1 - d, 4):g} {y1:g} ;"
    bad_block = block.group(0).replace(rect.group(0), moved, 1)
    damaged = text.replace(block.group(0), bad_block)
    assert damaged != text
    errs = lef.check_lef_vs_layout(damaged, cell, gds_from_source[cell])
    assert any(f"{cell}.{sig}" in e and "off the layout pin shape" in e for e in errs), errs


def test_every_signed_cell_has_its_lef():
    """views/lef holds one LEF per cell of CELLS, and no LEF of a cell that is not signed off."""
    have = {p.stem for p in lef.LEF_DIR.glob("*.lef")} - {lef.LIB_NAME}
    assert have == set(SIGNED), (sorted(have - set(SIGNED)), sorted(set(SIGNED) - have))


def test_lef_with_a_spine_back_at_full_height_is_caught(gds_from_source):
    """Damaged copy: the EVAL Metal3 spine of cedar_tdpl_dff restored to the full cell height (as its LEF
    showed before the placement-safe template).  The regeneration comparison and the LEF-vs-layout check
    must both catch it, while the other cells' committed LEFs pass both."""
    cell = "cedar_tdpl_dff"
    text = (lef.LEF_DIR / f"{cell}.lef").read_text()
    block = re.search(r"  PIN EVAL\n.*?  END EVAL\n", text, re.S).group(0)
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block)
    x0, _, x1, _ = map(float, rect.groups())
    damaged = text.replace(block, block.replace(rect.group(0), f"RECT {x0:g} 0 {x1:g} {tech.ROW_H:g} ;"))
    assert damaged != text
    assert damaged != lef.cell_lef(lef.abstract(cell, gds_from_source[cell]))
    errs = lef.check_lef_vs_layout(damaged, cell, gds_from_source[cell])
    assert any(f"{cell}.EVAL" in e and "Metal3" in e for e in errs), errs


@pytest.mark.parametrize("d", [tech.DBU, -tech.DBU, tech.SITE_W])
def test_damaged_lef_size_is_caught(d, gds_from_source):
    """The LEF's SIZE width one database unit larger or smaller, or one site larger, must be reported (the intact LEF passes: test_lef_matches_layout)."""
    cell = CELLS[0]
    text = (lef.LEF_DIR / f"{cell}.lef").read_text()
    damaged = re.sub(r"SIZE ([\d.]+) BY", lambda m: f"SIZE {round(float(m.group(1)) + d, 4):g} BY", text)
    assert damaged != text
    errs = lef.check_lef_vs_layout(damaged, cell, gds_from_source[cell])
    assert len(errs) == 1 and "SIZE" in errs[0], errs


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


def test_openroad_reads_library_lef_without_warning(tmp_path):
    assert shutil.which("openroad"), "openroad not on PATH: a missing tool is a failure"
    out = _openroad_read([lef.LEF_DIR / "cedar.lef"], tmp_path)
    assert not re.search(r"WARNING|ERROR", out), out
    masters = dict((l.split()[1], l.split()[2:]) for l in out.splitlines() if l.startswith("MASTER "))
    assert set(masters) == set(CELLS), out     # cedar.lef: the library cells
    for c, (site, w, h, nterms) in masters.items():
        assert site == "CoreSite" and int(h) == round(tech.ROW_H * 1000)


def test_openroad_warning_check_bites(tmp_path):
    """The no-warning check above can fail: a LEF with an unknown layer gives openroad's undefined-layer warning."""
    assert shutil.which("openroad"), "openroad not on PATH: a missing tool is a failure"
    bad = tmp_path / "bad.lef"
    bad.write_text((lef.LEF_DIR / "cedar.lef").read_text().replace("LAYER Metal2 ;", "LAYER Metal9 ;"))
    kit = tech.STDCELL / "lef"
    tcl = tmp_path / "bad.tcl"
    tcl.write_text(f"read_lef {kit / 'sg13g2_tech.lef'}\nread_lef {kit / 'sg13g2_stdcell.lef'}\nread_lef {bad}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    # caught = openroad read the whole file (exit 0, every cell of the LEF created) and warned of the planted layer alone
    assert p.returncode == 0 and f"[INFO ODB-0227] LEF file: {bad}, created {len(CELLS)} library cells" in out, out
    warned = {l for l in out.splitlines() if re.search(r"WARNING|ERROR", l)}
    assert warned == {"[WARNING ODB-0176] error: undefined layer (Metal9) referenced"}, out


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


# ------------------------------------------------------------------ Liberty reader, Verilog models
from cedar.views import liberty, verilog  # noqa: E402

KIT_TT = tech.STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit_lib():
    return liberty.read(KIT_TT)


def test_liberty_lookup_at_grid_point_and_between(kit_lib):
    t = [x for x in kit_lib.cell("sg13g2_dfrbp_1").one("pin", "Q").sub("timing")
         if x.get("related_pin") == "CLK"][0].one("cell_rise")
    tmpl = kit_lib.one("lu_table_template", t.args[0])
    assert tmpl.get("variable_1") == "input_net_transition"
    i1 = liberty._floats(t.attrs["index_1"][0][0])
    i2 = liberty._floats(t.attrs["index_2"][0][0])
    vals = [liberty._floats(r) for r in t.attrs["values"][0]]
    d = liberty.arc_delay(kit_lib, "sg13g2_dfrbp_1", "Q", "CLK", i1[1], i2[2])
    assert d["rise"] == pytest.approx(vals[1][2])
    mid = liberty.arc_delay(kit_lib, "sg13g2_dfrbp_1", "Q", "CLK", (i1[1] + i1[2]) / 2, i2[2])
    assert mid["rise"] == pytest.approx((vals[1][2] + vals[2][2]) / 2)
    with pytest.raises(ValueError):   # no extrapolation
        liberty.arc_delay(kit_lib, "sg13g2_dfrbp_1", "Q", "CLK", i1[-1] * 2, i2[2])


def test_verilog_generator_refuses_without_liberty(tmp_path):
    """No Liberty -> a loud error naming the file, never invented delays."""
    with pytest.raises(verilog.NoLiberty, match=r"_tt\.lib"):
        verilog.model(CELLS[0], tmp_path / f"{CELLS[0]}_tt.lib")


def test_verilog_specify_delays_simulate(tmp_path):
    assert shutil.which("iverilog"), "iverilog not on PATH: a missing tool is a failure"
    """The generator on a kit flop (kit Liberty): Icarus applies the specify delays from the table."""
    pins = {"CLK": "INPUT", "D": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"}
    text = verilog.model("sg13g2_dfrbp_1", KIT_TT, pins=pins)
    d = liberty.arc_delay(liberty.read(KIT_TT), "sg13g2_dfrbp_1", "Q", "CLK", verilog.SLEW_NS, verilog.LOAD_PF)
    (tmp_path / "m.v").write_text(text)
    (tmp_path / "tb.v").write_text("""`timescale 1ps/1ps
module tb; reg clk=0, d=1, rb=0; wire q, qn;
sg13g2_dfrbp_1 u(.Q(q),.Q_N(qn),.CLK(clk),.D(d),.RESET_B(rb));
initial begin #500 rb=1; #500 clk=1; #2000 $finish; end
always @(q) $display("Q %0t %b", $time, q);
endmodule
""")
    subprocess.run(["iverilog", "-gspecify", "-o", tmp_path / "sim", tmp_path / "tb.v", tmp_path / "m.v"], check=True)
    out = subprocess.run(["vvp", "-n", tmp_path / "sim"], capture_output=True, text=True, check=True).stdout
    rise = [int(l.split()[1]) for l in out.splitlines() if l.startswith("Q ") and l.endswith(" 1")]
    assert rise == [1000 + round(d["rise"] * 1000)], out


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_model_from_typical_liberty(cell):
    """Expected to pass once the characterisation has written views/lib/<cell>_tt.lib."""
    lib = verilog.liberty_path(cell)
    assert lib.exists(), f"{lib.relative_to(REPO)} missing: Verilog specify delays cannot be generated yet"
    committed = verilog.V_DIR / f"{cell}.v"
    assert committed.exists() and committed.read_text() == verilog.model(cell), "run `make verilog`"


DIV2 = [c for c in CELLS if c.endswith("_div2")]


@pytest.mark.parametrize("cell", DIV2)
def test_div2_model_toggles_on_rising_clk(cell, tmp_path):
    assert shutil.which("iverilog"), "iverilog not on PATH: a missing tool is a failure"
    """Q toggles once per active clock edge (the Liberty ff's clocked_on: rising CLK, or falling EVAL
    for the dual-rail dividers), after the Liberty clock-to-Q delay (needs the Liberty)."""
    text = verilog.model(cell)
    lib = liberty.read(verilog.liberty_path(cell))
    clocked_on = lib.cell(cell).sub("ff")[0].get("clocked_on").strip().strip('"')
    falling = clocked_on.startswith("!")
    pin = clocked_on.lstrip("!").strip()
    tt = ("falling_edge",) if falling else ("rising_edge",)
    d = liberty.arc_delay(lib, cell, "Q", pin, verilog.SLEW_NS, verilog.LOAD_PF, tt)
    (tmp_path / "m.v").write_text(text)
    (tmp_path / "tb.v").write_text(f"""`timescale 1ps/1ps
`define CEDAR_INIT0
module tb; reg clk=0; wire q;
{cell} u(.{pin}(clk), .Q(q));
always #2000 clk = ~clk;
initial #20000 $finish;
always @(q) $display("Q %0t %b", $time, q);
endmodule
""")
    subprocess.run(["iverilog", "-gspecify", "-DCEDAR_INIT0", "-o", tmp_path / "sim", tmp_path / "tb.v", tmp_path / "m.v"], check=True)
    out = subprocess.run(["vvp", "-n", tmp_path / "sim"], capture_output=True, text=True, check=True).stdout
    ev = [(int(l.split()[1]), l.split()[2]) for l in out.splitlines() if l.startswith("Q ")]
    # active edges: rising at 2000, 6000, ... or falling at 4000, 8000, ...; the power-up X -> 0 of
    # CEDAR_INIT0 reaches Q before the first active edge and is not a clock-to-Q event
    t0 = 4000 if falling else 2000
    before = [e for e in ev if e[1] in "01" and e[0] <= t0]
    q0 = before[-1][1] if before else "0"        # Q at power-up (Q = IQ or IQN, per the Liberty)
    ev = [e for e in ev if e[1] in "01" and e[0] > t0]
    want = []
    for k in range(4):
        v = "1" if (q0 == "0") == (k % 2 == 0) else "0"
        want.append((t0 + 4000 * k + round(d["rise" if v == "1" else "fall"] * 1000), v))
    ev = ev[:4]
    assert ev == want, out


def test_lef_obs_covers_every_metal_of_the_layout(gds_from_source):
    """The abstract must show the router every metal the cell draws (cedar_presc23 has Metal4 straps:
    a LEF without them let the router short them in a block).  A LEF with the Metal4 OBS removed is caught."""
    import klayout.db as kdb
    cell = "cedar_presc23"
    ly = kdb.Layout()
    ly.read(str(gds_from_source[cell]))
    drawn = {m for m in ("Metal1",) + tech.UPPER_METALS
             if ly.find_layer(*tech.layer(m)) is not None
             and not ly.top_cell().bbox_per_layer(ly.find_layer(*tech.layer(m))).empty()}
    assert "Metal4" in drawn and drawn <= set(lef.METALS), drawn
    text = (lef.LEF_DIR / f"{cell}.lef").read_text()
    assert "LAYER Metal4 ;" in text
    damaged = re.sub(r"    LAYER Metal4 ;\n(      RECT [^\n]*\n)+", "", text)
    assert damaged != text
    errs = lef.check_lef_vs_layout(damaged, cell, gds_from_source[cell])
    assert any("Metal4" in e for e in errs), errs


def test_clkgen3_pre_b_model_is_the_liberty_pulse(tmp_path):
    """The generator's PRE_B has no Liberty function: its Verilog is a low pulse that the rising CLK
    starts after the negative_unate arc's cell_fall and ends after the positive_unate arc's cell_rise
    (both read at the model's slew and load); the falling CLK does not move it."""
    assert shutil.which("iverilog"), "iverilog not on PATH: a missing tool is a failure"
    cell = "cedar_clkgen3"
    lib = liberty.read(verilog.liberty_path(cell))
    pin = lib.cell(cell).one("pin", "PRE_B")
    assert pin.get("function") is None
    arcs = {t.get("timing_type"): t for t in pin.sub("timing")}
    assert arcs["combinational_fall"].get("timing_sense") == "negative_unate"
    assert arcs["combinational_rise"].get("timing_sense") == "positive_unate"
    d_f = liberty.table_lookup(lib, arcs["combinational_fall"].one("cell_fall"), verilog.SLEW_NS, verilog.LOAD_PF)
    d_r = liberty.table_lookup(lib, arcs["combinational_rise"].one("cell_rise"), verilog.SLEW_NS, verilog.LOAD_PF)
    (tmp_path / "m.v").write_text(verilog.model(cell))
    (tmp_path / "tb.v").write_text(f"""`timescale 1ps/1ps
module tb; reg clk=0; wire pre_b, ev, dis, disb;
{cell} u(.CLK(clk), .PRE_B(pre_b), .EVAL(ev), .DIS(dis), .DIS_B(disb));
initial begin #10000 clk=1; #5000 clk=0; #10000 $finish; end
always @(pre_b) $display("P %0t %b", $time, pre_b);
endmodule
""")
    subprocess.run(["iverilog", "-gspecify", "-o", tmp_path / "sim", tmp_path / "tb.v", tmp_path / "m.v"], check=True)
    out = subprocess.run(["vvp", "-n", tmp_path / "sim"], capture_output=True, text=True, check=True).stdout
    ev = [(int(l.split()[1]), l.split()[2]) for l in out.splitlines() if l.startswith("P ") and int(l.split()[1]) > 0]
    assert ev == [(10000 + round(d_f * 1000), "0"), (10000 + round(d_r * 1000), "1")], out
