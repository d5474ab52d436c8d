"""Case c-lvs-portswap (tests/cases/c-lvs-portswap/README.md): a schematic netlist whose `.subckt`
line lists two ports in another order than the cell's symbol must fail the project's LVS step.  The kit
deck pairs ports by name and says "Netlists match" on it; cedar.flow.lvs compares the order of every
subcircuit of one of our cells with its symbol's (cedar.flow.netlist.symbol_ports, the order xschem
writes, checked here against xschem itself), and of a block's top with its Verilog.  A reference that
cannot be read, or a top cell without one, is an error, never a pass."""
from __future__ import annotations

import itertools
import re
import shutil
from pathlib import Path

import pytest

from cedar.flow import common, lvs, netlist
from conftest import CELLS, assert_lvs_caught, built_files
from damage import swapped_ports_cdl

CASE = Path(__file__).resolve().parent / "cases" / "c-lvs-portswap"
CASE_CELLS = ["cedar_tspc_div2", "cedar_sabl_div2"]


def _built(cell):
    return built_files(cell, ".gds", ".cdl", ".spice")[:2]


def _body(text: str) -> list[str]:
    """A netlist's lines without comments and without the .subckt lines (what LVS pairs by name)."""
    return [l for l in text.splitlines() if l.strip() and not l.startswith("*")
            and not re.match(r"\.subckt\s", l, re.I)]


@pytest.mark.parametrize("cell", CASE_CELLS)
def test_case_ports_swapped_fails_lvs(cell, tmp_path):
    """Damaged copy (the case): the schematic netlist with CLK and Q swapped in its .subckt line only."""
    gds, cdl = _built(cell)
    bad = CASE / f"{cell}_ports_swapped.cdl"
    # the case is this run's schematic with the two ports exchanged and nothing else
    (name, ports), = netlist.subckts(bad)
    assert name == cell and ports == ["Q", "CLK", "VDD", "VSS"], (name, ports)
    assert netlist.subckt_ports(cdl, cell) == netlist.symbol_ports(cell) == ["CLK", "Q", "VDD", "VSS"]
    assert _body(bad.read_text()) == _body(cdl.read_text())
    ok, info = result = lvs.run(gds, bad, cell, tmp_path / "lvs")
    assert_lvs_caught(result, f"the case {bad.name}", f"port order of .subckt {cell} in {bad.name}: Q CLK VDD VSS; "
                      "its symbol: CLK Q VDD VSS")
    # the port order is the only difference LVS reports: the deck's own comparison matched
    assert info["messages"] == info["port_order"] and len(info["port_order"]) == 1, info


@pytest.mark.parametrize("cell", CELLS)
def test_port_order_catches_every_swapped_pair(cell, tmp_path):
    """Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it)."""
    _, cdl = _built(cell)
    assert lvs.port_order(cdl, cell) == ([], []), "the intact netlist must pass"
    for name, ports in netlist.subckts(cdl):
        assert ports == netlist.symbol_ports(name), name
        for i, j in itertools.combinations(range(len(ports)), 2):
            bad = swapped_ports_cdl(cdl, name, tmp_path / f"{name}_{i}_{j}.cdl", i, j)
            errors, diffs = lvs.port_order(bad, cell)
            assert errors == [] and len(diffs) == 1 and f".subckt {name} " in diffs[0], (name, i, j, diffs)


def test_child_ports_swapped_fails_lvs(tmp_path):
    """Damaged copy: in cedar_presc23's schematic netlist, the first two ports of its child cedar_tspc_dff's .subckt line swapped."""
    cell, child = "cedar_presc23", "cedar_tspc_dff"
    gds, cdl = _built(cell)
    bad = swapped_ports_cdl(cdl, child, tmp_path / "child_swapped.cdl")
    assert_lvs_caught(lvs.run(gds, bad, cell, tmp_path / "lvs"), f"{cell} with {child}'s ports swapped",
                      f"port order of .subckt {child} ")


def test_given_top_order_is_compared(tmp_path):
    """A top cell's order given by the caller (a block, from its Verilog) is compared in place of a symbol; swapped, it differs."""
    cell = "cedar_tspc_div2"
    _, cdl = _built(cell)
    assert lvs.port_order(cdl, cell, ["CLK", "Q", "VDD", "VSS"]) == ([], [])
    errors, diffs = lvs.port_order(cdl, cell, ["Q", "CLK", "VDD", "VSS"])
    assert errors == [] and len(diffs) == 1 and "given: Q CLK VDD VSS" in diffs[0], diffs


def _cells_copy(tmp_path, cell, edit=None):
    d = tmp_path / "cells"
    shutil.copytree(common.CELLS_DIR / cell, d / cell)
    if edit:
        sym = d / cell / f"{cell}.sym"
        text = sym.read_text()
        new = edit(text)
        assert new != text
        sym.write_text(new)
    return d


PIN_EDITS = {
    "moved": lambda t: re.sub(r"^(B 5 [^\n]*name=CLK[^\n]*)\n(B 5 [^\n]*name=Q[^\n]*)$", r"\2\n\1", t, flags=re.M),
    "numbered": lambda t: re.sub(r"\{name=(\w+) ", lambda m: "{name=%s sim_pinnumber=%d " % (
        m.group(1), {"CLK": 3, "Q": 4, "VDD": 2, "VSS": 1}[m.group(1)]), t),
}


@pytest.mark.parametrize("edit", sorted(PIN_EDITS))
def test_symbol_order_is_xschems(edit, tmp_path, monkeypatch):
    """The reference is the order xschem itself writes: a symbol with its pins moved or numbered
    (sim_pinnumber) netlists in the order symbol_ports reads, which the old netlist no longer has."""
    cell = "cedar_tspc_div2"
    _, cdl = _built(cell)
    d = _cells_copy(tmp_path, cell, PIN_EDITS[edit])
    want = netlist.symbol_ports(cell, d)
    assert want != netlist.subckt_ports(cdl, cell), want
    monkeypatch.setattr(netlist, "CELLS_DIR", d)
    ok, msgs = netlist.build(cell, tmp_path / "out")
    assert ok, msgs
    for ext in (".cdl", ".spice"):
        assert netlist.subckt_ports(tmp_path / "out" / f"{cell}{ext}", cell) == want, ext
    errors, diffs = lvs.port_order(cdl, cell, cells_dir=d)
    assert errors == [] and len(diffs) == 1, diffs


BAD_SYMBOLS = {
    "partly_numbered": (lambda t: t.replace("{name=CLK dir=in}", "{name=CLK dir=in sim_pinnumber=1}"),
                        "sim_pinnumber on 1 of 4 pins"),
    "unnamed_pin": (lambda t: t.replace("{name=Q dir=out}", "{dir=out}"), "a pin without a name"),
    "no_pins": (lambda t: re.sub(r"^B 5 .*\n", "", t, flags=re.M), "no pins"),
}


@pytest.mark.parametrize("kind", sorted(BAD_SYMBOLS))
def test_unreadable_symbol_is_an_error(kind, tmp_path):
    cell = "cedar_tspc_div2"
    _, cdl = _built(cell)
    edit, says = BAD_SYMBOLS[kind]
    errors, diffs = lvs.port_order(cdl, cell, cells_dir=_cells_copy(tmp_path, cell, edit))
    assert diffs == [] and len(errors) == 1 and says in errors[0], errors


def test_no_reference_order_is_an_error(tmp_path, monkeypatch):
    """LVS of a top cell with no symbol and no given order ends in 'error' (the deck's comparison
    itself matches): the order was not compared, so it is no pass."""
    cell = "cedar_tspc_div2"
    gds, cdl = _built(cell)
    (tmp_path / "cells").mkdir()
    monkeypatch.setattr(netlist, "CELLS_DIR", tmp_path / "cells")
    ok, info = lvs.run(gds, cdl, cell, tmp_path / "lvs")
    assert not ok and info["verdict"] == "error", info
    assert any("no reference port order for cedar_tspc_div2" in e for e in info["errors"]), info["errors"]
    assert info["status"] and all(v == "Match" for v in info["status"].values()), info["status"]


def test_netlist_without_the_top_subckt_is_an_error(tmp_path):
    cell = "cedar_tspc_div2"
    _, cdl = _built(cell)
    other = tmp_path / "other.cdl"
    other.write_text(cdl.read_text().replace(f".subckt {cell} ", ".subckt another_cell "))
    errors, _ = lvs.port_order(other, cell)
    assert any("has no .subckt cedar_tspc_div2" in e for e in errors), errors
