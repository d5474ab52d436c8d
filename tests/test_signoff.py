"""Sign-off of every cell as this run's `make cells pex` built it from source: DRC clean (cell and
abutment arrays, one kit DRC run per cell), LVS match, PEX netlist usable in ngspice -- and damaged
copies that DRC/LVS must catch, including an abutment-only violation that DRC must place in the
abutment layouts and not in the cell alone."""
from __future__ import annotations

import re

import klayout.db as db
import pytest

from cedar.flow import arrays, common, netlist

import damage

from conftest import CELLS, assert_lvs_caught
from damage import LVS_LIMIT_CASES



def test_cells_found():
    assert CELLS, "no cells to sign off"
    for cell in CELLS:
        d = common.CELLS_DIR / cell
        for f in (f"{cell}.sch", f"{cell}.sym", "layout.py"):
            assert (d / f).is_file(), f"missing {d / f}"


@pytest.mark.parametrize("cell", CELLS)
def test_netlists(cell, signoffs):
    s = signoffs(cell)
    cdl, spice = s.files["cdl"].read_text(), s.files["spice"].read_text()
    assert re.search(rf"^\.subckt {cell} ", cdl, re.M) and re.search(r"^M", cdl, re.M)
    assert re.search(rf"^\.subckt {cell} ", spice, re.M)
    assert not re.search(r"^M", spice, re.M) and re.search(r"^X.*sg13_lv_", spice, re.M)
    assert netlist.subckt_ports(s.files["cdl"], cell) == netlist.subckt_ports(s.files["spice"], cell)


@pytest.mark.parametrize("cell", CELLS)
def test_arrays_abut(cell, signoffs, tmp_path):
    gds = signoffs(cell).files["gds"]
    ly = db.Layout()
    ly.read(str(gds))
    w = arrays.pr_box(ly, ly.cell(cell)).width()
    kit = db.Layout()
    kit.read(str(common.KIT_GDS))
    kw = {n: arrays.pr_box(kit, kit.cell(n)).width() for n in arrays.KIT_NEIGHBOURS}
    expect = {"array": 4 * w, "mirror": 4 * w, "kit": 2 * w + 2 * kw["sg13g2_inv_1"] + kw["sg13g2_fill_2"]}
    for name, path in arrays.build(gds, cell, tmp_path, n=4).items():
        a = db.Layout()
        a.read(str(path))
        top = a.cell(f"{cell}_{name}")
        box = arrays.pr_box(a, top)
        assert box.width() == expect[name] and box.bottom == 0, (name, box)


@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean(cell, signoffs):
    ok, res = signoffs(cell).result("drc")
    dirty = {k: v for k, v in res.items() if v}
    assert ok and not dirty, f"DRC violations: {dirty}"
    assert set(res) == {cell, f"{cell}_array", f"{cell}_mirror", f"{cell}_kit"}


def test_drc_places_an_abutment_violation_in_its_layout(tmp_path):
    """Damaged copy: two Metal5 squares 0.05 um inside the left and right cell edges (legal in the
    cell alone, too close to the next cell's in a row): the one combined DRC run must report M5.b
    for the array and mirror layouts only, not for the cell or the kit-neighbour row."""
    from cedar import tech
    from cedar.flow import drc
    cell = CELLS[0]
    src = common.cell_build(cell) / f"{cell}.gds"
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(cell)
    b = arrays.pr_box(ly, c)
    m5 = ly.layer(*common.kit_layer("Metal5"))
    assert c.bbox_per_layer(m5).empty(), "the cell already uses Metal5"
    grid = int(round(tech.GRID / ly.dbu))
    w = int(round(2 * tech.rule("M5.a") / ly.dbu))                  # twice the minimum width
    inset = int(tech.rule("M5.b") / 4 / ly.dbu) // grid * grid      # on the grid; 2 x inset < the space
    y = b.center().y
    for x0 in (b.left + inset, b.right - inset - w):
        c.shapes(m5).insert(db.Box(x0, y - w // 2, x0 + w, y + w // 2))
    bad = tmp_path / f"{cell}.gds"
    ly.write(str(bad))
    ok, res = drc.check_cell(cell, bad, tmp_path / "drc")
    assert not ok
    assert res[cell] == {} and res[f"{cell}_kit"] == {}, res
    assert res[f"{cell}_array"].get("M5.b") and res[f"{cell}_mirror"].get("M5.b"), res


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(cell, signoffs):
    ok, info = signoffs(cell).result("lvs")
    assert ok, info


_SI = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}


def _num(v: str) -> float:
    m = re.match(r"([-+0-9.eE]+)([a-zA-Z]?)", v)
    return float(m.group(1)) * _SI.get(m.group(2).lower(), 1.0)


def _width_sums(text: str) -> dict:
    sums: dict = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        m = re.match(r"^X\S+ (?:\S+ ){4}(sg13_lv_[np]mos)\s+(.*)$", line)
        if not m:
            continue
        par = dict(re.findall(r"(\w+)=(\S+)", m.group(2)))
        key = (m.group(1), round(_num(par["l"]) * 1e9))
        sums[key] = sums.get(key, 0.0) + _num(par["w"]) * 1e6 * float(par.get("m", 1))
    return sums


@pytest.mark.parametrize("cell", CELLS)
def test_pex_netlist(cell, signoffs):
    s = signoffs(cell)
    ok, notes = s.result("pex")
    assert ok, notes
    out = s.files["build"] / "pex" / f"{cell}.pex.spice"
    assert netlist.subckt_ports(out, cell) == netlist.subckt_ports(s.files["spice"], cell)
    text = out.read_text()
    # same transistors: total W*m per (model, L); the layout may draw one schematic device as
    # several fingers, so names need not map one to one
    from cedar.flow.pex import flatten_cdl   # hierarchical cells: compare with the flat schematic
    flat = flatten_cdl(s.files["spice"].read_text(), cell)
    assert _width_sums(text) == pytest.approx(_width_sums(flat), rel=1e-3)
    assert all(l.split()[0].startswith("X") for l in text.splitlines() if " sg13_lv_" in l)
    assert re.search(r"^C\S+ \S+ \S+ [0-9.e+-]+f?$", text, re.M), "no parasitic capacitors"


M1_CASES = damage.m1_limit_cases()


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", [k for k, v in M1_CASES.items() if v[2]])
def test_drc_catches_m1_one_step_past(cell, case, signoffs):
    """Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box."""
    from cedar.flow import drc
    s = signoffs(cell)
    ok, viol = s.result(case)
    _, box = s.notes[case]
    rule = M1_CASES[case][2]
    assert not ok and set(viol) == {rule}, viol
    near = [m for m in drc.markers(s.files["dir"] / "drc" / "run", rule)
            if m[0] <= box.right + 0.01 and m[2] >= box.left - 0.01
            and m[1] <= box.top + 0.01 and m[3] >= box.bottom - 0.01]
    assert near, f"no {rule} marker at the added shape"


@pytest.mark.parametrize("cell", CELLS)
def test_drc_passes_m1_at_the_limits(cell, signoffs):
    """A free Metal1 box at the kit's M1.a width and M1.b space (just inside both) must pass DRC, so
    that the one-step cases fail on the step and not on the box."""
    s = signoffs(cell)
    ok, viol = s.result("m1_at_limits")
    assert ok and viol == {}, viol


LVS_DAMAGE = ["no_cont", "x_cut", *LVS_LIMIT_CASES, "ports"]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("mutant", LVS_DAMAGE)
def test_lvs_catches_damage(cell, mutant, signoffs):
    """Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped."""
    s = signoffs(cell)
    if mutant == "ports":
        assert_lvs_caught(s.result(mutant), f"{cell}'s schematic with its first two ports swapped",
                          f"port order of .subckt {cell} ")
    elif mutant in LVS_LIMIT_CASES:
        assert_lvs_caught(s.result(mutant), f"{cell}'s schematic with {s.notes[mutant]}", "Netlists don't match")
    else:
        assert_lvs_caught(s.result(mutant), f"{s.notes.get(mutant)} ({s.notes.get('node')})")


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_matches_the_same_values_respelled(cell, signoffs):
    """The schematic with the first transistor's W and L rewritten in nm, unchanged in value (the
    writer of the one-unit cases), must match: those cases fail on the unit and not on the rewrite."""
    s = signoffs(cell)
    ok, info = s.result("wl_respelled")
    assert ok and info["verdict"] == "match", (s.notes["wl_respelled"], info)


def test_pex_names_without_a_schematic_name_do_not_depend_on_kpex_numbering():
    """cedar.flow.pex numbers nets and devices that kpex could not pair with the schematic by what they
    connect to: a circuit whose unnamed nets and devices carry other layout ids (as from another kpex
    run) gives the same netlist; a circuit that differs in one connection of an unnamed net does not."""
    from cedar.flow.pex import _canonical_unnamed
    mos = ["sg13_lv_nmos", "w=5e-07", "l=1.3e-07"]
    pmos = ["sg13_lv_pmos", "w=8e-07", "l=1.3e-07"]

    def circuit(ids, dids, wrong=False):
        a, b, c = (f"kpex_{i}" for i in ids)
        devs = [(f"Xkpex{dids[0]}", ["Y", a, "VSS", "VSS", *mos]), (f"Xkpex{dids[1]}", ["Y", b, "VDD", "VDD", *pmos]),
                (f"Xkpex{dids[2]}", [a, "A", "VSS", "VSS", *mos]), ("XMP1", [b, "A", "VDD", "VDD", *pmos]),
                (f"Xkpex{dids[3]}", [c, "B" if not wrong else "A", "VSS", "VSS", *mos])]
        paras = [("C", *sorted((a, "VSS")), ["1e-16"]), ("C", *sorted((b, c)), ["2e-16"]), ("C", *sorted((c, "Y")), ["3e-16"])]
        devs_, paras_ = _canonical_unnamed(devs, paras)
        return sorted(devs_), sorted(paras_)

    one = circuit((7, 3, 12), ("_1", "_9", "_4", "_6"))
    assert circuit((40, 2, 5), ("_8", "_2", "_3", "_5")) == one
    assert circuit((40, 2, 5), ("_8", "_2", "_3", "_5"), wrong=True) != one
    assert {n for d in one[0] for n in d[1] if n.startswith("kpex_")} == {"kpex_1", "kpex_2", "kpex_3"}
