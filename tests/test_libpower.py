"""The energy per input cycle that a power tool computes from a committed Liberty (cedar.views.libpower:
internal power of the edges that occur, the load's C V^2 per rising Q, leakage over the period) against
the energy cedar.char measured on its own bench at 1 GHz (this CI run's build/char; clock slew at the cell
pin read from that run, load = kit inv_1 input + 2 fF from the kit Liberty).  The divide-by-two cells
agree within 5 % at tt and ss; a copy of a file with the CLK pin's internal power removed fails, for that
cell alone.  The cells that do not agree yet are rows of reports/unmet.md (issue 27 item 1)."""
import json
import re
from pathlib import Path

import pytest

from cedar import tech
from cedar.char import config as C
from cedar.sim import wave
from cedar.views import libbench as LB
from cedar.views import libfile as LF
from cedar.views import libpower as P

REPO = Path(__file__).resolve().parents[1]
KIT = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
MEETS = ["cedar_tspc_div2", "cedar_sabl_div2"]      # every rising CLK edge switches Q: modulus 2
TOL = 0.05


def bench(cell, corner):
    """(simulated fJ per input cycle at 1 GHz, CLK 20-80 % slew at the pin ns, Q load pF)."""
    res = json.loads((REPO / "build" / "char" / cell / f"{corner}.json").read_text())
    e = res["at_energy_freq"]
    assert abs(e["f"] - C.ENERGY_FREQ) < 1 and e["pass"], e
    vdd = LB.CORNERS[corner][1]
    d = wave.load(REPO / "build" / "char" / cell / corner / "sweep_1000000000.dat")
    tc = wave.crossings(d["time"], d["v(clk)"], 0.5 * vdd, True)
    slew = sum(LB._transition(d["time"], d["v(clk)"], t, vdd, True) for t in tc[5:15]) / 10
    kit = LF.read(tech.STDCELL / "lib" / f"sg13g2_stdcell_{KIT[corner]}.lib")
    cload = float(kit.cell("sg13g2_inv_1").one("pin", "A").get("capacitance")) + float(C.CLOAD.rstrip("f")) * 1e-3
    return e["energy_cell_J"] * 1e15, slew, cload


def implied(lib, cell, corner):
    _, slew, cload = bench(cell, corner)
    return P.implied_energy_fj(lib, cell, C.ENERGY_FREQ, slew, cload, [(1.0, {}, 0.5, 0.5)])["total_fJ"]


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
