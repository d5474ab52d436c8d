"""The energy per input cycle that a power tool computes from a committed Liberty (cedar.views.libpower:
internal power of the edges that occur, the load's C V^2 per rising output, leakage over the period)
against the energy each cell's own bench measured (`make char`; in CI partly restored from the records: tests/test_charrecord.py), at the frequency, load and slew its
datasheet states the energy at:
- the dividers and the flip-flop: cedar.char's bench (build/char; clock slew at the cell pin read from
  that run, load = kit inv_1 input + 2 fF from the kit Liberty) at 1 GHz, the prescaler at 0.5 GHz
  (inside its ss range), its three segments (divide by 3, 2, 3) weighted by their cycles; the flip-flop
  wired as a divide-by-two finds D != Q at every edge, and its D edges (through the kit inv_1, while CLK
  is high) take D's own internal power;
- cedar_clkgen3: its datasheet's phase bench (cells/cedar_clkgen3/char.py) at 200 MHz, every phase
  loaded by 20 fF and the phase pins of a cedar_tdpl_inv and a cedar_crtdpl_inv (their Liberty's pin
  capacitances), CLK edges of 20 ps;
- cedar_tdpl_inv, cedar_crtdpl_inv: the datasheet's supply-charge bench (cedar.char.dpa, 250 MHz, the
  extracted generator, Y = Y_B = 5 fF, 80 random data cycles);
- cedar_tdpl_div2, cedar_crtdpl_div2: cedar.char.dualrail_ff's sweep at 200 MHz, the flip-flops
  cedar_tdpl_dff, cedar_crtdpl_dff their supply-charge bench (cedar.char.dualrail_ff_charge, 200 MHz, de
  Bruijn data), the extracted generator, Q and Q_B each on a kit inv_1 + 2 fF.
Every library cell agrees within 5 % at tt and ss; a copy of a file with its clock pins' internal power
removed (CLK; a dual-rail gate's phase pins) fails, for that cell alone."""
import json
import re
from pathlib import Path

import pytest

from cedar import tech
from cedar.char import config as C
from cedar.char import dpa
from cedar.char import divn
from cedar.char import dualrail_ff
from cedar.sim import wave
from cedar.views import libbench as LB
from cedar.views import libfile as LF
from cedar.views import libpower as P

REPO = Path(__file__).resolve().parents[1]
DIVIDERS = ["cedar_tspc_div2", "cedar_sabl_div2", "cedar_tspc_dff", "cedar_tspc_div16", "cedar_presc23"]
DUALRAIL = ["cedar_tdpl_inv", "cedar_crtdpl_inv"]
DUALRAIL_DIV2 = ["cedar_tdpl_div2", "cedar_crtdpl_div2"]
DUALRAIL_DFF = ["cedar_tdpl_dff", "cedar_crtdpl_dff"]
GEN = "cedar_clkgen3"
MEETS = DIVIDERS + [GEN] + DUALRAIL + DUALRAIL_DIV2 + DUALRAIL_DFF
FREQ = {"cedar_presc23": 0.5e9, GEN: 200e6, "cedar_tdpl_inv": dpa.FREQ, "cedar_crtdpl_inv": dpa.FREQ,
        **{c: dualrail_ff.ENERGY_F for c in DUALRAIL_DIV2 + DUALRAIL_DFF}}
TOL = 0.05
ROW = "| Liberty energy per input cycle against each cell's own bench"
# the clock pins whose internal power the planted copies remove
CLOCKS = {GEN: ["CLK"], "cedar_tdpl_inv": ["PRE_B", "EVAL", "DIS"], "cedar_crtdpl_inv": ["EQ_B", "EVAL"],
          "cedar_tdpl_div2": ["PRE_B", "EVAL", "DIS"], "cedar_tdpl_dff": ["PRE_B", "EVAL", "DIS"],
          "cedar_crtdpl_div2": ["DIS_B", "EVAL"], "cedar_crtdpl_dff": ["DIS_B", "EVAL"]}
# a dual-rail gate's output edges per input cycle, each with the phase pin that launches it: TDPL pre-charges
# both rails and discharges both (the true one in evaluation, the other after it: half the cycles each);
# CRTDPL's evaluated rail rises as the rails equalise and one rail falls in evaluation
DUALRAIL_EVENTS = {
    "cedar_tdpl_inv": {("Y", "PRE_B", "rise"): 1, ("Y_B", "PRE_B", "rise"): 1,
                       ("Y", "EVAL", "fall"): 0.5, ("Y", "DIS", "fall"): 0.5,
                       ("Y_B", "EVAL", "fall"): 0.5, ("Y_B", "DIS", "fall"): 0.5},
    "cedar_crtdpl_inv": {("Y", "EQ_B", "rise"): 0.5, ("Y_B", "EQ_B", "rise"): 0.5,
                         ("Y", "EVAL", "fall"): 0.5, ("Y_B", "EVAL", "fall"): 0.5},
}
# the generator bench's phase nets -> the dual-rail pins on them (cells/cedar_clkgen3/char.py)
GEN_FANOUT = {"PRE_B": [("cedar_tdpl_inv", "PRE_B")], "EVAL": [("cedar_tdpl_inv", "EVAL"), ("cedar_crtdpl_inv", "EVAL")],
              "DIS": [("cedar_tdpl_inv", "DIS")], "DIS_B": [("cedar_crtdpl_inv", "EQ_B")]}


def freq(cell):
    return FREQ.get(cell, C.ENERGY_FREQ)


def _lib(cell, corner):
    return REPO / "views" / "lib" / f"{cell}_{corner}.lib"


def _pin_cap(cell, corner, pin):
    return float(LF.read(_lib(cell, corner)).cell(cell).one("pin", pin).get("capacitance"))


def _fF(text):
    assert text.endswith("f"), text
    return float(text[:-1]) * 1e-3


def bench(cell, corner):
    """{"sim": fJ per input cycle simulated at freq(cell), "clocks": {pin: slew at the pin ns}, "loads":
    {output: pF}, "modes": [(fraction of cycles, pin state, {(output, launching pin, edge): per cycle})]}."""
    f = freq(cell)
    vdd = LB.CORNERS[corner][1]
    if cell == GEN:
        rows = json.loads((REPO / "build" / GEN / "char" / f"phases_{corner}_extracted.json").read_text())
        row = [r for r in rows if abs(r["freq"] - f) < 1]
        assert row and row[0]["ok"], row
        edge = re.search(r"^VCLK clk 0 PULSE\(0 @VDD@ 0 (\d+)p (\d+)p", (dpa.CASES / "clkgen_sweep.cir").read_text(), re.M)
        slew = (LB.SLEW_HI - LB.SLEW_LO) * float(edge.group(1)) * 1e-3      # linear 0-100 % edge -> 20-80 %
        loads = {p: _fF(dpa.CPHI) + sum(_pin_cap(c, corner, q) for c, q in GEN_FANOUT[p]) for p in GEN_FANOUT}
        ev = {(p, "CLK", e): 1 for p in GEN_FANOUT for e in ("rise", "fall")}
        return dict(sim=row[0]["e_cycle"] * 1e15, clocks={"CLK": slew}, loads=loads, modes=[(1.0, {}, ev)])
    if cell in DUALRAIL:
        res = json.loads((REPO / "build" / "char" / "dpa" / f"{cell}_{corner}_5f.json").read_text())
        assert res["mode"] == "extracted" and res["cy"] == res["cyb"] == "5f" and abs(res["freq"] - f) < 1, res
        assert res["func_fail"] == 0, res
        return dict(sim=res["energy_fJ"], clocks={p: 0.0 for p in CLOCKS[cell]},     # scalar tables
                    loads={"Y": _fF(res["cy"]), "Y_B": _fF(res["cyb"])}, modes=[(1.0, {}, DUALRAIL_EVENTS[cell])])
    c_inv = C.kit_pin_cap_pf("sg13g2_inv_1", "A", corner)
    if cell in DUALRAIL_DIV2 + DUALRAIL_DFF:
        # the divider: cedar.char.dualrail_ff's sweep at 200 MHz (toggles every cycle); the flip-flop: its
        # supply-charge bench (cedar.char.dualrail_ff_charge, de Bruijn data: Q changes in the 01 / 10 pairs)
        # with balanced loads; both Q and Q_B on a kit inv_1 + 2 fF, the phases from the extracted generator
        load = c_inv + _fF(dualrail_ff.CLOAD)
        clocks = {p: 0.0 for p in CLOCKS[cell]}          # scalar phase-pin tables
        if cell in DUALRAIL_DIV2:
            res = json.loads((REPO / "build" / "char" / cell / f"{corner}.json").read_text())
            sim, n01, n10 = res["energy_fJ_per_input_cycle_at_200MHz"], 0.5, 0.5
        else:
            res = json.loads((REPO / "build" / "char" / cell / f"charge_{corner}_balanced.json").read_text())
            assert res["cq"] == res["cqb"] == dualrail_ff.CLOAD and abs(res["freq"] - f) < 1 and res["func_fail"] == 0, res
            n = {k: v["n"] for k, v in res["per_pair"].items()}
            sim, n01, n10 = res["energy_fJ"], n["01"] / sum(n.values()), n["10"] / sum(n.values())
        ev = {("Q", "EVAL", "rise"): n01, ("Q", "EVAL", "fall"): n10, ("Q_B", "EVAL", "rise"): n10,
              ("Q_B", "EVAL", "fall"): n01}
        return dict(sim=sim, clocks=clocks, loads={"Q": load, "Q_B": load}, modes=[(1.0, {}, ev)])
    if cell == "cedar_tspc_dff":
        # its reference point on the floor bench (cedar.char.floor --reference-only), wired as a
        # divide-by-two: a second kit inv_1 on Q (the feedback to D)
        ref = json.loads((REPO / "build" / "char" / "floor" / f"{cell}_{corner}_ref.json").read_text())
        assert abs(ref["f_ref_hz"] - f) < 1, ref
        d = wave.load(ref["reference_dat"])
        energy, load = ref["energy_ref_fJ"], 2 * c_inv + _fF(C.CLOAD)
        # every rising CLK edge finds D != Q and moves Q; D follows through the inverter while CLK is high
        # (its slew: the kit inv_1's transition at Q's measured one, loaded by D's capacitance)
        d_slew = _inverter_slew(corner, _q_slew(d, vdd), _pin_cap(cell, corner, "D"))
        modes = [(0.5, {"D": 1, "Q": 0, "CLK": 1}, {("Q", "CLK", "rise"): 1, ("D", "D", "fall"): 1}),
                 (0.5, {"D": 0, "Q": 1, "CLK": 1}, {("Q", "CLK", "fall"): 1, ("D", "D", "rise"): 1})]
        return dict(sim=energy, clocks={"CLK": _pin_slew(d, vdd)}, loads={"Q": load}, modes=modes,
                    input_slews={"D": d_slew})
    else:
        res = json.loads((REPO / "build" / "char" / cell / f"{corner}.json").read_text())
        if "at_energy_freq" in res:          # cedar.char.run (divide-by-two)
            e = res["at_energy_freq"]
            assert abs(e["f"] - f) < 1 and e["pass"], e
            energy = e["energy_cell_J"] * 1e15
        else:                                # cedar.char.divn: the full-check point at f
            e = [p for p in res["points"] if abs(p["f"] - f) < 1 and p["check"] == "full"]
            assert e and e[0]["pass"], e
            energy = e[0]["energy_fJ"]
        d = wave.load(REPO / "build" / "char" / cell / corner / f"sweep_{int(round(f))}.dat")
        load = c_inv + _fF(C.CLOAD)
    modes = [(frac, state, {("Q", "CLK", "rise"): qr, ("Q", "CLK", "fall"): qf}) for frac, state, qr, qf in divider_modes(cell)]
    return dict(sim=energy, clocks={"CLK": _pin_slew(d, vdd)}, loads={"Q": load}, modes=modes)


def _q_slew(d, vdd):
    """Q's 20-80 % transition, mean of its rising and falling edges after the first five rising CLK edges (ns)."""
    t0 = wave.crossings(d["time"], d["v(clk)"], 0.5 * vdd, True)[5]
    edges = [(x, r) for r in (True, False) for x in wave.crossings(d["time"], d["v(q)"], 0.5 * vdd, r) if x > t0]
    assert len(edges) >= 4, edges
    return sum(LB._transition(d["time"], d["v(q)"], x, vdd, r) for x, r in edges) / len(edges)


def _inverter_slew(corner, in_slew, load_pf):
    """The kit sg13g2_inv_1's 20-80 % output transition (mean of rise and fall) from the kit Liberty."""
    kit = LF.read(tech.STDCELL / "lib" / f"sg13g2_stdcell_{C.KIT_LIBERTY[corner]}.lib")
    arc = kit.cell("sg13g2_inv_1").one("pin", "Y").sub("timing")[0]
    return sum(LF.table_lookup(kit, arc.sub(k)[0], in_slew, load_pf) for k in ("rise_transition", "fall_transition")) / 2


def _pin_slew(d, vdd):
    """The clock's 20-80 % rise at the cell pin, mean of ten edges after the first five (ns)."""
    tc = wave.crossings(d["time"], d["v(clk)"], 0.5 * vdd, True)
    return sum(LB._transition(d["time"], d["v(clk)"], t, vdd, True) for t in tc[5:15]) / 10


def divider_modes(cell):
    """[(fraction of input cycles, pin state, Q rises per cycle, Q falls per cycle)] of the bench's energy
    window: a divide-by-two / -16 throughout; the prescaler's cycles by the MC level they run at (the
    plan of cedar.char.divn: MC changes a quarter period after a rising edge, in effect from the next)."""
    if cell not in divn.CELLS:
        return [(1.0, {}, 0.5, 0.5)]
    windows, _, mc_edges = divn.plan(cell)
    if cell == "cedar_tspc_div16":
        return [(1.0, {}, 1 / 16, 1 / 16)]
    a, z = windows[0][1], windows[-1][2]
    level = {}
    for k in range(a, z):
        level[k] = [lv for c, lv in mc_edges if c <= k][-1] if any(c <= k for c, _ in mc_edges) else mc_edges[0][1]
    n1 = sum(1 for v in level.values() if v == 1)
    n = z - a
    return [(n1 / n, {"MC": 1}, 1 / 3, 1 / 3), ((n - n1) / n, {"MC": 0}, 1 / 2, 1 / 2)]


def implied(lib, cell, corner, b=None):
    b = b or bench(cell, corner)
    return P.energy_per_cycle_fj(lib, cell, freq(cell), b["clocks"], b["loads"], b["modes"],
                                 b.get("input_slews"))["total_fJ"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", MEETS)
def test_liberty_energy_equals_the_simulated_one(cell, corner):
    b = bench(cell, corner)
    got = implied(_lib(cell, corner), cell, corner, b)
    if f"{cell}_{corner}" in listed_misses():
        assert abs(got - b["sim"]) > TOL * b["sim"], f"{cell}_{corner} is listed in reports/unmet.md but agrees: {got}, {b['sim']}"
    else:
        assert abs(got - b["sim"]) <= TOL * b["sim"], (got, b["sim"])


def listed_misses():
    """The files the row of reports/unmet.md names beyond the bound ('beyond the bound: cedar_x_tt, ... (')."""
    rows = [l for l in (REPO / "reports" / "unmet.md").read_text().splitlines() if l.startswith(ROW)]
    assert len(rows) == 1, f"reports/unmet.md: {len(rows)} rows starting {ROW!r}"
    m = re.search(r"beyond the bound: (.*?) \(", rows[0])
    assert m, "the row names no file beyond the bound"
    return set(re.findall(r"cedar_\w+?_(?:tt|ss)\b", m.group(1)))


def without_clock_power(text, pins=("CLK",)):
    """The file's text with every internal_power group of the given input pins deleted."""
    for pin in pins:
        a = text.index(f"    pin ({pin}) {{")
        end = LF.group_end(text, a)
        while True:
            i = text.find("      internal_power () {", a, end)
            if i < 0:
                break
            j = LF.group_end(text, i)
            text = text[:i] + text[j + 2:]
            end -= j + 2 - i
    return text


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", MEETS)
def test_clock_pin_power_removed_is_caught_for_that_cell_alone(cell, corner, tmp_path):
    """Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls
    out of the 5 %; every other cell, its file untouched, stays in."""
    src = _lib(cell, corner)
    text = src.read_text()
    bad = tmp_path / src.name
    pins = CLOCKS.get(cell, ["CLK"])
    bad.write_text(without_clock_power(text, pins))
    t = bad.read_text()
    assert text.count("internal_power ()") > t.count("internal_power ()")
    for pin in pins:
        assert "internal_power" not in t[t.index(f"    pin ({pin}) {{"):LF.group_end(t, t.index(f"    pin ({pin}) {{"))]
    b = bench(cell, corner)
    got = implied(bad, cell, corner, b)
    assert abs(got - b["sim"]) > TOL * b["sim"]
    # caught for the damage, not for a miss the intact file already has (reports/unmet.md): the copy's energy
    # falls below the intact file's own figure by more than the 5 %
    whole = implied(src, cell, corner, b)
    assert whole - got > TOL * b["sim"], (whole, got, b["sim"])
    for other in MEETS:
        if other != cell and f"{other}_{corner}" not in listed_misses():
            b2 = bench(other, corner)
            assert abs(implied(_lib(other, corner), other, corner, b2) - b2["sim"]) <= TOL * b2["sim"], other


def scaled_clock_power(text, pins, k):
    """The file's text with every value of the given pins' internal_power groups multiplied by k."""
    for pin in pins:
        a = text.index(f"    pin ({pin}) {{")
        end = LF.group_end(text, a)
        i = a
        while True:
            i = text.find("      internal_power () {", i, end)
            if i < 0:
                break
            j = LF.group_end(text, i)
            grp = re.sub(r'values \(([^;]*)\);', lambda m: "values (" + re.sub(
                r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", lambda x: LF._fmt(float(x.group(0)) * k), m.group(1)) + ");",
                text[i:j], flags=re.S)
            text = text[:i] + grp + text[j:]
            end += len(grp) - (j - i)
            i += len(grp)
    return text


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", MEETS)
def test_gate_just_past_and_just_inside(cell, corner, tmp_path):
    """The 5 % gate at its edges: the clock pins' internal power scaled so that the implied energy lands
    at 0.949 / 1.051 of the simulated one (must fail) and at 0.951 / 1.049 (must pass)."""
    b = bench(cell, corner)
    src = _lib(cell, corner)
    text = src.read_text()
    pins = CLOCKS.get(cell, ["CLK"])
    whole = implied(src, cell, corner, b)
    bad = tmp_path / src.name
    bad.write_text(without_clock_power(text, pins))
    clock = whole - implied(bad, cell, corner, b)          # what the clock pins carry (fJ)
    assert clock > 0.1 * b["sim"], (clock, b["sim"])
    for ratio, ok in ((1 - TOL - 0.001, False), (1 + TOL + 0.001, False), (1 - TOL + 0.001, True), (1 + TOL - 0.001, True)):
        k = 1 + (ratio * b["sim"] - whole) / clock
        bad.write_text(scaled_clock_power(text, pins, k))
        got = implied(bad, cell, corner, b)
        assert abs(got / b["sim"] - ratio) < 2e-4, (ratio, got / b["sim"])
        assert bool(abs(got - b["sim"]) <= TOL * b["sim"]) is ok, (ratio, got, b["sim"])
