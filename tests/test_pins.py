"""Every library cell (LIB_CELLS) has the same signal pins, with the same directions, in each of its views:
the LEF (views/lef/<cell>.lef), the Liberty of each corner (views/lib/<cell>_<corner>.lib), the Verilog model
(views/verilog/<cell>.v) and the CDL netlisted from its xschem schematic (build/<cell>/<cell>.cdl, the
netlist LVS and the block use).  Supply pins (VDD, VSS) are left out: the Liberty and Verilog carry none
(kit convention).  A copy of one view with one pin renamed, or one direction swapped, is caught for that
view alone.
Port order: the xschem netlists, which an instance written by position connects through (the CDL for
LVS, the .spice for the benches), list every one of our cells' ports, supplies included, in its
symbol's order (cedar.flow.netlist.symbol_ports), the top cell's and each child cell's subcircuit.
The LEF (signal pins sorted, then supplies) and the Verilog (outputs, then inputs, each sorted; the
block connects by name) follow their generators' fixed orders and are compared as sets."""
import itertools
import re
from pathlib import Path

import pytest

from cedar.views import liberty as L
from cedar.views.lef import all_cells

REPO = Path(__file__).resolve().parents[1]
CELLS = all_cells()
CORNERS = list(L.CORNERS)
SUPPLY = {"VDD", "VSS"}
DIR = {"INPUT": "input", "OUTPUT": "output", "I": "input", "O": "output", "input": "input", "output": "output"}


def lef_pins(path, cell):
    text = Path(path).read_text()
    body = text[text.index(f"MACRO {cell}"):text.index(f"END {cell}")]
    pins = re.findall(r"^\s*PIN (\S+)\s*\n\s*DIRECTION (\S+) ;", body, re.M)
    return {p: DIR.get(d, d.lower()) for p, d in pins if p not in SUPPLY}


def liberty_pins(path, cell):
    return {p.args[0]: p.get("direction") for p in L.read(path).cell(cell).sub("pin") if p.args[0] not in SUPPLY}


def verilog_pins(path, cell):
    text = Path(path).read_text()
    m = re.search(rf"^module {cell}\b.*?^endmodule", text, re.M | re.S)
    assert m, f"{path}: no module {cell}"
    out = {}
    for d, names in re.findall(r"^\s*(input|output)\s+([^;]+);", m.group(0), re.M):
        for n in names.split(","):
            out[n.strip()] = d
    return {p: d for p, d in out.items() if p not in SUPPLY}


def cdl_pins(path, cell):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    sub = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
    info = re.search(r"^\*\.PININFO (.*)$", text[sub.end():], re.M)
    assert sub and info, f"{path}: no .subckt {cell} with *.PININFO"
    dirs = dict(x.split(":") for x in info.group(1).split())
    return {p: DIR.get(dirs[p], dirs[p]) for p in sub.group(1).split() if p not in SUPPLY}


def views_of(cell):
    """{view name: (reader, path)} of the cell's views."""
    v = {"LEF": (lef_pins, REPO / "views" / "lef" / f"{cell}.lef"),
         "Verilog": (verilog_pins, REPO / "views" / "verilog" / f"{cell}.v"),
         "CDL": (cdl_pins, REPO / "build" / cell / f"{cell}.cdl")}
    for k in CORNERS:
        v[f"Liberty {k}"] = (liberty_pins, L.LIB_DIR / f"{cell}_{k}.lib")
    return v


def differences(cell, views):
    """Views whose pins or directions differ from the CDL's (the schematic's), as 'view: what' lines."""
    got = {}
    for name, (read, path) in views.items():
        assert Path(path).is_file(), f"{cell}: {name} view missing ({path})"
        got[name] = read(path, cell)
    ref = got["CDL"]
    assert ref, f"{cell}: no signal pins in the CDL"
    return [f"{name}: {pins} (CDL {ref})" for name, pins in got.items() if pins != ref]


@pytest.mark.parametrize("cell", CELLS)
def test_pins_equal_across_views(cell):
    assert differences(cell, views_of(cell)) == []


def _renamed(text, view, pin):
    """A copy of one view's text with `pin` renamed to <pin>X wherever it names the pin."""
    if view == "LEF":
        return text.replace(f"PIN {pin}\n", f"PIN {pin}X\n").replace(f"END {pin}\n", f"END {pin}X\n")
    if view == "Verilog":
        return re.sub(rf"\b{pin}\b", f"{pin}X", text)
    if view == "CDL":
        return re.sub(rf"(?<=[ :]){pin}(?=[ :\n])", f"{pin}X", text)
    return text.replace(f"pin ({pin})", f"pin ({pin}X)")


def _swapped(text, view, pin):
    """A copy with the direction of output `pin` given as input."""
    if view == "LEF":
        return re.sub(rf"(PIN {pin}\n\s*DIRECTION )OUTPUT", r"\1INPUT", text)
    if view == "Verilog":
        return re.sub(rf"^(\s*)output\s+([^;]*\b{pin}\b[^;]*);",
                      lambda m: f"{m.group(1)}output {', '.join(n.strip() for n in m.group(2).split(',') if n.strip() != pin)};\n"
                                f"{m.group(1)}input {pin};" if len(m.group(2).split(",")) > 1 else f"{m.group(1)}input {pin};",
                      text, count=1, flags=re.M)
    if view == "CDL":
        return text.replace(f" {pin}:O", f" {pin}:I")
    i = text.index(f"pin ({pin})")
    return text[:i] + text[i:].replace("direction : output;", "direction : input;", 1)


@pytest.mark.parametrize("how", ["renamed", "direction"])
@pytest.mark.parametrize("cell", CELLS)
def test_one_view_damaged_is_caught_for_that_view_alone(cell, how, tmp_path):
    views = views_of(cell)
    pin = sorted(p for p, d in cdl_pins(views["CDL"][1], cell).items() if d == "output")[0]
    for name in views:
        if name == "CDL" and how == "renamed":
            continue         # the reference: renaming there shows as every other view differing
        read, path = views[name]
        bad = tmp_path / f"{name.replace(' ', '_')}_{Path(path).name}"
        text = Path(path).read_text()
        bad.write_text((_renamed if how == "renamed" else _swapped)(text, name.split()[0], pin))
        assert bad.read_text() != text, f"{cell} {name}: the damage did not apply"
        diff = differences(cell, {**views, name: (read, bad)})
        assert len(diff) == (len(views) - 1 if name == "CDL" else 1), (name, diff)
        if name != "CDL":
            assert diff[0].startswith(f"{name}:"), diff


def order_differences(cell, netlists):
    """The port-order differences in the given netlists, as LVS finds them (cedar.flow.lvs.port_order:
    each subcircuit of our cells against its symbol); a netlist without the cell's .subckt fails."""
    from cedar.flow import lvs
    out = []
    for path in netlists:
        errors, diffs = lvs.port_order(path, cell)
        assert errors == [], errors
        out += diffs
    return out


def _netlists(cell):
    return [REPO / "build" / cell / f"{cell}{ext}" for ext in (".cdl", ".spice")]


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_port_order_is_the_symbols(cell):
    assert order_differences(cell, _netlists(cell)) == []


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_with_two_ports_swapped_is_caught(cell, tmp_path):
    """Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair."""
    from cedar.flow import netlist
    from damage import swapped_ports_cdl
    files = _netlists(cell)
    for k, path in enumerate(files):
        n = len(netlist.subckt_ports(path, cell))
        for i, j in itertools.combinations(range(n), 2):
            bad = swapped_ports_cdl(path, cell, tmp_path / f"{i}_{j}_{path.name}", i, j)
            diff = order_differences(cell, files[:k] + [bad] + files[k + 1:])
            assert len(diff) == 1 and f".subckt {cell} in {bad.name}: " in diff[0], (path.name, i, j, diff)
