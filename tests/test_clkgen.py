"""cedar_clkgen3 (issue 4): the phase-order check and a dual-rail cell driven by the EXTRACTED
generator, intact and damaged (pre-charge and discharge swapped at the generator output), and the
damaged layout (the swap patched into a copy of the generator's source) failing LVS.

Needs `make CELLS="cedar_clkgen3 cedar_tdpl_inv" pex` (extracted netlists in build/<cell>/pex/);
no fallback to the schematic netlists."""
import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from cedar.sim import wave  # noqa: E402
from cedar.char import dpa  # noqa: E402
import damage  # noqa: E402
from conftest import assert_lvs_caught, built_files  # noqa: E402

NB = 24
GEN = dpa.GEN


SWAP = {"PRE_B": "DIS_B", "DIS_B": "PRE_B", "DIS": "dis_orphan", "pre_ib": "DIS"}


def _swap_pre_dis(body):
    """Damaged extracted generator: pre-charge and discharge swapped at the outputs (the same net map
    as tests/test_dualrail.py, applied to every device AND parasitic capacitor terminal, so that no
    wire is left floating): the PRE_B pin carries the discharge phase (active low, DIS_B path), the
    DIS pin the pre-charge phase (active high), the DIS_B pin the active-low pre-charge."""
    out = []
    for l in body:
        t = l.split()
        if t and t[0][0] in "XxMm":
            l = " ".join([t[0]] + [SWAP.get(n, n) for n in t[1:5]] + t[5:])
        elif t and t[0][0] in "Cc":
            l = " ".join([t[0]] + [SWAP.get(n, n) for n in t[1:3]] + t[3:])
        out.append(l)
    return out


def _run(tmp, gen=None, corner="tt"):
    r = dpa.run("cedar_tdpl_inv", corner, mode="extracted", workdir=tmp, gen_netlist=gen, keep=True, nbits=NB)
    r["phase_ok"], r["phase_rows"] = dpa.phase_check(wave.load(r["wave"]), r["vdd"], 1 / dpa.FREQ)
    return r


@pytest.fixture(scope="module")
def intact():
    """The characterisation's own run (this CI run's `make char`): cedar_tdpl_inv at tt on the
    extracted netlists, balanced 5 fF loads, its waveform kept."""
    js = dpa.BUILD / "char" / "dpa" / "cedar_tdpl_inv_tt_5f.json"
    assert js.is_file(), f"{js} missing: make char"
    r = json.loads(js.read_text())
    assert r["mode"] == "extracted" and r.get("wave"), r.get("wave")
    r["phase_ok"], r["phase_rows"] = dpa.phase_check(wave.load(Path(r["wave"])), r["vdd"], 1 / dpa.FREQ)
    return r


def test_extracted_generator_intact(intact):
    assert all(v["n"] > 0 for v in intact["per_pair"].values())
    assert intact["phase_ok"], [x for x in intact["phase_rows"] if not x["ok"]][:3]
    assert intact["func_fail"] == 0


def test_extracted_generator_swapped_is_caught(intact, tmp_path):
    src = dpa.netlist(GEN, "extracted")
    gen = damage.edited_subckt(src, GEN, tmp_path / "gen_swapped.pex.spice", _swap_pre_dis)
    assert gen.read_text() != src.read_text()
    r = _run(tmp_path / "run", gen)
    assert not r["phase_ok"], "phase-order check passed the extracted generator with PRE and DIS swapped"
    assert r["func_fail"] > 0, "TDPL inverter still evaluates correctly on the swapped extracted generator"


def test_swapped_layout_fails_lvs(tmp_path):
    """Damaged copy: the generator's source patched (tests/patches/clkgen3_pre_dis_swapped.patch) to
    swap pre-charge and discharge at its outputs; the layout it draws must fail LVS against the
    cell's schematic netlist."""
    from cedar.flow import lvs
    (cdl,) = built_files(GEN, ".cdl")
    src = damage.patched_copy("clkgen3_pre_dis_swapped.patch", tmp_path / "src")
    gds = damage.generate_layout(src, GEN, tmp_path / f"{GEN}.gds")
    assert_lvs_caught(lvs.run(gds, cdl, GEN, tmp_path / "lvs"),
                      "a generator layout with PRE_B and DIS swapped at its outputs")
