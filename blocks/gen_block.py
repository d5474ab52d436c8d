"""Write blocks/cedar_lib/cedar_lib.v: COPIES (4) instances of every library cell (LIB_CELLS in the
Makefile; those of BLOCK_LATER not yet, each named in reports/unmet.md) wired among kit cells, so that the
block follows the library as cells land.

    .venv/bin/python blocks/gen_block.py [--check]

Wiring (structural, no synthesis):
  * every pin that the cell's typical Liberty (views/lib/<cell>_tt.lib) marks `clock : true` is on
    the block clock `clk` (so CTS builds the tree into our cells and STA times their clock-to-output
    arcs and the setup/hold of their data pins), except the phase pins of the dual-rail cells: as in use,
    those are driven by the phases of a cedar_clkgen3, whose CLK is on `clk`: one generator per copy of a
    TDPL cell and its CRTDPL counterpart (generator_groups: every phase loaded, within GEN_PIN_SHARE of
    the generator's max_capacitance; so more generators than COPIES; the CRTDPL inverter's equaliser EQ_B
    on DIS_B);
  * every other input pin of every instance is driven, through a kit sg13g2_inv_1, by its own stage
    of a shift register of kit sg13g2_dfrbp_1 flops on `clk` (din -> ...);
  * every output of every instance but the generator's phases (they drive the dual-rail cells), and the
    end of the shift register, goes into a balanced tree of kit xor2 (the outputs of each dual-rail
    instance xored into a kit flop of their own, whose Q is a leaf of the main tree); the tree's root
    is captured by a kit flop -> dout (trees, not a chain: 50+ outputs in a chain would not meet the clock).
Pin names and directions come from the LEF generator's reading of the schematic (cedar.views.lef).
"""
from __future__ import annotations

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from cedar.views import liberty  # noqa: E402
from cedar.views.lef import POWER, all_cells, pin_directions  # noqa: E402
from cedar.views.liberty_dualrail import GEN, PIN_PHASE, SPECS as DUALRAIL  # noqa: E402

NAME = "cedar_lib"
OUT = REPO / "blocks" / NAME / f"{NAME}.v"
LIB_DIR = REPO / "views" / "lib"
COPIES = 5   # instances of every library cell (at least four, placed freely; five keep the dense core >= 80 um)


def clock_pins(cell: str) -> set[str]:
    """Pins the cell's typical Liberty marks `clock : true` (refuses without a Liberty: the block's
    wiring, and its STA, depend on it)."""
    path = LIB_DIR / f"{cell}_tt.lib"
    if not path.exists():
        raise SystemExit(f"{cell}: no {path.relative_to(REPO)}; the block generator needs the Liberty clock pins")
    lib = liberty.read(path)
    return {pin.args[0] for pin in lib.cell(cell).sub("pin") if pin.get("clock") == "true"}


# library cells not in the block yet, each named in the row of reports/unmet.md that says why
# (tests/test_block.py): the CRTDPL flip-flops' equaliser DIS_B has no setup or hold (the cell captures
# correctly wherever its edges fall in the cycle), so STA can time neither it nor the generator output
# that drives it; the TDPL flip-flops join with them (a generator needs a CRTDPL cell on its DIS_B).
BLOCK_LATER = ("cedar_tdpl_dff", "cedar_crtdpl_dff", "cedar_tdpl_div2", "cedar_crtdpl_div2")
GEN_PIN_SHARE = 0.75   # of the generator's max_capacitance given to the pins of a phase net (the rest: its wire)


def pin_caps(cell: str) -> dict[str, float]:
    """{input pin: capacitance pF} of the cell's typical Liberty."""
    lib = liberty.read(LIB_DIR / f"{cell}_tt.lib")
    return {p.args[0]: float(p.get("capacitance")) for p in lib.cell(cell).sub("pin") if p.get("capacitance")}


def generator_groups(cells: list[str], copies: int = COPIES) -> dict[tuple[str, int], int]:
    """{(dual-rail cell, copy): generator copy}.  As in use, one generator drives copy k of a TDPL cell and
    copy k of its CRTDPL counterpart (cedar_tdpl_X with cedar_crtdpl_X): the pair loads every phase (PRE_B
    and DIS for TDPL, DIS_B for CRTDPL; a phase left unloaded would have to go to a capture flop, racing
    the clock it follows) and keeps each phase net's pins within GEN_PIN_SHARE of the generator's
    max_capacitance (checked here: past it the phases are slower than the cells' max_transition)."""
    if GEN not in cells:
        return {}
    lib = liberty.read(LIB_DIR / f"{GEN}_tt.lib")
    budget = GEN_PIN_SHARE * min(float(p.get("max_capacitance")) for p in lib.cell(GEN).sub("pin")
                                 if p.get("max_capacitance"))
    dual = [c for c in cells if c != GEN and c in DUALRAIL]
    pairs = [(c, c.replace("cedar_tdpl_", "cedar_crtdpl_")) for c in dual if c.startswith("cedar_tdpl_")]
    lone = sorted(set(dual) - {c for pr in pairs for c in pr})
    if lone or any(b not in dual for _, b in pairs):
        raise SystemExit(f"gen_block: dual-rail cells without a TDPL/CRTDPL partner: {lone or [b for _, b in pairs]}")
    out, g = {}, 0
    for a, b in pairs:
        for k in range(copies):
            load = {}
            for c in (a, b):
                for p, v in pin_caps(c).items():
                    if p in PIN_PHASE:
                        load[PIN_PHASE[p]] = load.get(PIN_PHASE[p], 0.0) + v
                out[(c, k)] = g
            if sorted(load) != sorted({"PRE_B", "EVAL", "DIS", "DIS_B"}) or max(load.values()) > budget:
                raise SystemExit(f"gen_block: generator {g} ({a}, {b} copy {k}) loads {load} pF; every phase, "
                                 f"each within {budget:.4g} pF")
            g += 1
    return out


def instance_counts(cells: list[str], copies: int = COPIES, groups=None) -> dict[str, int]:
    """{cell: instances in the block}: `copies` of every cell, the generator as many as the dual-rail
    instances need (generator_groups), at least `copies`."""
    groups = generator_groups(cells, copies) if groups is None else groups
    return {c: (max(copies, max(groups.values(), default=-1) + 1) if c == GEN else copies) for c in cells}


def phase_source(cell: str, pin: str, k: int, cells: list[str], groups=None) -> str | None:
    """The net of a dual-rail cell's phase pin: the phase output of its generator (generator_groups), as
    in use (the CRTDPL inverter's equaliser EQ_B on DIS_B); None for any other pin."""
    if cell == GEN or pin not in PIN_PHASE or cell not in DUALRAIL or GEN not in cells:
        return None
    g = (groups if groups is not None else generator_groups(cells))[(cell, k)]
    return f"o_{GEN}_{g}_{PIN_PHASE[pin]}"


def verilog(cells: list[str], copies: int = COPIES) -> str:
    ins, clks, outs, phases = [], [], [], {}   # (cell, copy, pin); phases: (cell, copy, pin) -> net
    groups = generator_groups(cells, copies)
    n_of = instance_counts(cells, copies, groups)
    for c in cells:
        d = pin_directions(c)
        cp = clock_pins(c)
        for k in range(n_of[c]):
            for pin, dirn in sorted(d.items()):
                if pin in POWER:
                    continue
                if dirn == "INPUT" and phase_source(c, pin, k, cells, groups):
                    phases[(c, k, pin)] = phase_source(c, pin, k, cells, groups)
                elif dirn == "INPUT":
                    (clks if pin in cp else ins).append((c, k, pin))
                elif dirn == "OUTPUT":
                    outs.append((c, k, pin))
                else:
                    raise SystemExit(f"{c}.{pin}: INOUT signal pin not supported by the block generator")
    used = set(phases.values())
    tree = [o for o in outs if f"o_{o[0]}_{o[1]}_{o[2]}" not in used]   # the phases drive cells, not the tree
    L = [f"// {NAME}: {copies} instances of every library cell among kit cells ({n_of.get(GEN, 0)} of {GEN}: one per copy of a",
         f"// TDPL cell and its CRTDPL counterpart). Generated by blocks/gen_block.py",
         f"// from the Makefile's LIB_CELLS but BLOCK_LATER ({' '.join(cells)}); do not edit. No power pins (kit convention).",
         f"// Liberty clock pins on clk, dual-rail phase pins on a {GEN}'s phases; other inputs from a kit flop",
         f"// shift register through kit inverters; outputs into a balanced kit xor2 tree captured by a kit flop.",
         f"module {NAME} (clk, rst_n, din, dout);",
         "  input clk, rst_n, din;", "  output dout;", ""]
    n = len(ins)
    L.append(f"  wire [{n}:0] sr;")
    L.append("  sg13g2_buf_1 u_din (.A(din), .X(sr[0]));")
    for k in range(n):
        L.append(f"  sg13g2_dfrbp_1 u_sr{k} (.CLK(clk), .D(sr[{k}]), .RESET_B(rst_n), .Q(sr[{k + 1}]), .Q_N());")
    L.append("")
    for k, (c, i, pin) in enumerate(ins):
        L.append(f"  wire i_{c}_{i}_{pin};")
        L.append(f"  sg13g2_inv_1 u_drv_{c}_{i}_{pin} (.A(sr[{k + 1}]), .Y(i_{c}_{i}_{pin}));")
    L.append("")
    for c in cells:
        for i in range(n_of[c]):
            conns = [f".{pin}(clk)" for cc, ii, pin in clks if (cc, ii) == (c, i)] + \
                    [f".{pin}({net})" for (cc, ii, pin), net in sorted(phases.items()) if (cc, ii) == (c, i)] + \
                    [f".{pin}(i_{c}_{i}_{pin})" for cc, ii, pin in ins if (cc, ii) == (c, i)] + \
                    [f".{pin}(o_{c}_{i}_{pin})" for cc, ii, pin in outs if (cc, ii) == (c, i)]
            L += [f"  wire {', '.join(f'o_{c}_{i}_{pin}' for cc, ii, pin in outs if (cc, ii) == (c, i))};",
                  f"  {c} u_{c}_{i} ({', '.join(conns)});"]
    L.append("")
    # the dual-rail cells' outputs change on phase edges that follow the FALLING clk (the CRTDPL rails
    # equalise, the TDPL ones discharge, after CLK falls): each instance's outputs are xored into a kit
    # flop of their own, whose Q joins the main tree (through the shared tree they had half a period for
    # five or six xor levels, which missed at ss)
    nx = [0]

    def xor_tree(leaves, what):
        level, depth = list(leaves), 0
        while len(level) > 1:
            nxt = []
            for j in range(0, len(level) - 1, 2):
                L.append(f"  wire x{nx[0]};")
                L.append(f"  sg13g2_xor2_1 u_x{nx[0]} (.A({level[j]}), .B({level[j + 1]}), .X(x{nx[0]}));")
                nxt.append(f"x{nx[0]}")
                nx[0] += 1
            if len(level) % 2:
                nxt.append(level[-1])
            level, depth = nxt, depth + 1
        L.append(f"  // xor tree of {what}: {len(leaves)} leaves, depth {depth}")
        return level[0]

    full = [f"sr[{n}]"] + [f"o_{c}_{i}_{pin}" for c, i, pin in tree if c not in DUALRAIL]
    for c in cells:
        if c not in DUALRAIL:
            continue
        for i in range(n_of[c]):
            leaves = [f"o_{c}_{i}_{pin}" for cc, ii, pin in tree if (cc, ii) == (c, i)]
            if not leaves:
                continue
            root = xor_tree(leaves, f"u_{c}_{i}")
            L.append(f"  wire q_{c}_{i};")
            L.append(f"  sg13g2_dfrbp_1 u_cap_{c}_{i} (.CLK(clk), .D({root}), .RESET_B(rst_n), .Q(q_{c}_{i}), .Q_N());")
            full.append(f"q_{c}_{i}")
    root = xor_tree(full, "the shift register's end, the other outputs and the dual-rail captures")
    L.append(f"  sg13g2_dfrbp_1 u_out (.CLK(clk), .D({root}), .RESET_B(rst_n), .Q(dout), .Q_N());")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def block_cells() -> list[str]:
    """The library cells (LIB_CELLS) the block holds: all but BLOCK_LATER."""
    return [c for c in all_cells() if c not in BLOCK_LATER]


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    text = verilog(block_cells())
    if "--check" in argv:
        ok = OUT.exists() and OUT.read_text() == text
        print(f"{OUT.relative_to(REPO)}:", "current" if ok else "STALE (run blocks/gen_block.py)")
        return 0 if ok else 1
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(text)
    print("wrote", OUT.relative_to(REPO))
    return 0


if __name__ == "__main__":
    sys.exit(main())
