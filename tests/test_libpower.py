"""The energy per input cycle that a power tool computes from a committed Liberty (cedar.views.libpower:
internal power of the edges that occur, the load's C V^2 per rising Q, leakage over the period) against
the energy cedar.char measured on its own bench (this CI run's build/char; clock slew at the cell pin read
from that run, load = kit inv_1 input + 2 fF from the kit Liberty) at the frequency its datasheet states
the energy at: 1 GHz, the prescaler 0.5 GHz (inside its ss range), its three segments (divide by 3, 2, 3)
weighted by their cycles.  Every cell so measured agrees within 5 % at tt and ss; a copy of a file with
the CLK pin's internal power removed fails, for that cell alone.  The cells without such a check yet are
rows of reports/unmet.md."""
import json
import re
from pathlib import Path

import pytest

from cedar import tech
from cedar.char import config as C
from cedar.char import divn
from cedar.sim import wave
from cedar.views import libbench as LB
from cedar.views import libfile as LF
from cedar.views import libpower as P

REPO = Path(__file__).resolve().parents[1]
KIT = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
MEETS = ["cedar_tspc_div2", "cedar_sabl_div2", "cedar_tspc_div16", "cedar_presc23"]
FREQ = {"cedar_presc23": 0.5e9}          # the others at C.ENERGY_FREQ (1 GHz)
TOL = 0.05


def freq(cell):
    return FREQ.get(cell, C.ENERGY_FREQ)


def bench(cell, corner):
    """(simulated fJ per input cycle at freq(cell), CLK 20-80 % slew at the pin ns, Q load pF)."""
    res = json.loads((REPO / "build" / "char" / cell / f"{corner}.json").read_text())
    f = freq(cell)
    if "at_energy_freq" in res:          # cedar.char.run (divide-by-two)
        e = res["at_energy_freq"]
        assert abs(e["f"] - f) < 1 and e["pass"], e
        energy = e["energy_cell_J"] * 1e15
    else:                                # cedar.char.divn: the full-check point at f
        e = [p for p in res["points"] if abs(p["f"] - f) < 1 and p["check"] == "full"]
        assert e and e[0]["pass"], e
        energy = e[0]["energy_fJ"]
    vdd = LB.CORNERS[corner][1]
    d = wave.load(REPO / "build" / "char" / cell / corner / f"sweep_{int(round(f))}.dat")
    tc = wave.crossings(d["time"], d["v(clk)"], 0.5 * vdd, True)
    slew = sum(LB._transition(d["time"], d["v(clk)"], t, vdd, True) for t in tc[5:15]) / 10
    kit = LF.read(tech.STDCELL / "lib" / f"sg13g2_stdcell_{KIT[corner]}.lib")
    cload = float(kit.cell("sg13g2_inv_1").one("pin", "A").get("capacitance")) + float(C.CLOAD.rstrip("f")) * 1e-3
    return energy, slew, cload


def modes(cell):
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


def implied(lib, cell, corner):
    _, slew, cload = bench(cell, corner)
    return P.implied_energy_fj(lib, cell, freq(cell), slew, cload, modes(cell))["total_fJ"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", MEETS)
def test_liberty_energy_equals_the_simulated_one(cell, corner):
    sim = bench(cell, corner)[0]
    got = implied(REPO / "views" / "lib" / f"{cell}_{corner}.lib", cell, corner)
    assert abs(got - sim) <= TOL * sim, (got, sim)


def test_clock_pin_power_removed_is_caught_for_that_cell_alone(tmp_path):
    """Planted: cedar_sabl_div2's CLK internal_power group deleted (tt): its energy falls out of the 5 %,
    the other cell's file, untouched, stays in."""
    src = REPO / "views" / "lib" / "cedar_sabl_div2_tt.lib"
    text = src.read_text()
    a = text.index("    pin (CLK) {")
    i = text.index("      internal_power () {", a)
    j = LF.group_end(text, i)
    bad = tmp_path / src.name
    bad.write_text(text[:i] + text[j + 2:])
    assert "internal_power" not in bad.read_text()[bad.read_text().index("    pin (CLK) {"):bad.read_text().index("    pin (Q) {")]
    sim = bench("cedar_sabl_div2", "tt")[0]
    assert abs(implied(bad, "cedar_sabl_div2", "tt") - sim) > TOL * sim
    sim2 = bench("cedar_tspc_div2", "tt")[0]
    assert abs(implied(REPO / "views" / "lib" / "cedar_tspc_div2_tt.lib", "cedar_tspc_div2", "tt") - sim2) <= TOL * sim2
