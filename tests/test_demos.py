"""Demonstrators (issue 8) on their extracted netlists at tt and ss: the divide-by-16 divides by 16
for 64 output periods, the 2/3 prescaler divides by 3 (MC high) then by 2 (MC low) then by 3 again,
64 output cycles each (cedar.char.divn's checks): read from the max-frequency searches of `make char`
(this run's JSON), whose lowest frequency FREQ is always run with the full check; and a damaged
prescaler is caught (simulated here, on the search's short prefix: its first segment already fails)."""
import json
import re

import pytest

from cedar.char import analyse, bench, divn
from cedar.char import config as C

# the divide-by-16 is checked cycle by cycle against its model at tt and ss in test_equiv.py
FREQ = {"cedar_presc23": 0.5e9, "cedar_tspc_div16": 1e9}


def run(cell, corner, netlist, wd, nseg=divn.OUT_CYCLES):
    vdd = C.CORNERS[corner][1]
    f = FREQ[cell]
    return divn.analyse(cell, divn.run_points(cell, corner, netlist, "extracted", [f], wd, nseg=nseg)[f], f, vdd, nseg)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", list(FREQ))
def test_demonstrator_divides(cell, corner):
    bench.netlist_for(cell, "extracted")     # the extracted netlist exists (else NetlistMissing)
    f = C.BUILD / "char" / cell / f"{corner}.json"
    assert f.is_file(), f"{f} missing: make char"
    d = json.loads(f.read_text())
    assert d["netlist"].startswith("extracted"), d["netlist"]
    low = [p for p in d["points"] if p["f"] <= FREQ[cell]]
    assert low and all(p["pass"] for p in low), low
    assert any(p["f"] == FREQ[cell] and p["check"] == "full" for p in low), f"no full check at {FREQ[cell]}: {low}"
    assert d["fmax_hz"] >= FREQ[cell], d["fmax_hz"]
    top = [p for p in d["points"] if p["f"] == d["fmax_hz"] and p["check"] == "full"]
    assert top and top[0]["pass"], f"the figure {d['fmax_hz']} has no passing full check"


def test_prescaler_without_its_and_branch_is_caught(tmp_path):
    """Damaged copy: the DPDN transistor gated by A removed from the extracted prescaler -> the
    AND never fires, the prescaler can no longer divide by 3, the modulus check fails."""
    netlist, _ = bench.netlist_for("cedar_presc23", "extracted")
    text = netlist.read_text()
    bad = [l for l in text.splitlines() if re.match(r"^Xxctl_MNA1\b", l, re.I)]
    assert len(bad) == 1, "device xctl/MNA1 not found by name in the extracted netlist"
    damaged = tmp_path / "presc_damaged.spice"
    damaged.write_text("\n".join(l for l in text.splitlines() if l not in bad) + "\n")
    r = run("cedar_presc23", "tt", damaged, tmp_path / "sim", nseg=divn.SHORT_OUT_CYCLES)
    assert not r["pass"] and "divide-by-3" in r["reason"], r
