"""The kit reference on equal terms (issue 22, item 2): sg13g2_dfrbp_1 extracted from the kit's own GDS by
the same klayout-pex step as our cells (cedar.flow.kitref, `make char` builds it), and the comparison's
goals judged on it.  The extracted netlist must hold the kit schematic's transistors (total W per model
and L) and parasitic capacitors; a copy with one transistor dropped is caught by the same comparison."""
import json
import re
from pathlib import Path

import pytest

from cedar.char import config as C
from cedar.flow import kitref


from test_signoff import _width_sums

REPO = Path(__file__).resolve().parents[1]
PEX = REPO / "build" / kitref.REF_X / "pex" / f"{kitref.REF_X}.pex.spice"


def kit_sums():
    return _width_sums(re.sub(r"^M", "X", kitref._subckt(kitref.KIT_REF / "spice" / "sg13g2_stdcell.spice",
                                                        kitref.KIT_CELL), flags=re.M))


def test_extracted_reference_holds_the_kit_transistors():
    assert PEX.is_file(), f"{PEX.relative_to(REPO)} missing: make char (it extracts the kit reference)"
    text = PEX.read_text()
    assert re.search(rf"(?im)^\.subckt {kitref.REF_X} Q Q_N CLK D RESET_B VDD VSS$", text)
    assert kit_sums() and _width_sums(text) == pytest.approx(kit_sums(), rel=1e-3)
    assert len(re.findall(r"(?m)^C\S+ ", text)) > 20, "no parasitic capacitors"


def test_reference_without_a_transistor_is_caught():
    """Damaged copy: one extracted transistor removed -> the width comparison fails."""
    assert PEX.is_file(), f"{PEX.relative_to(REPO)} missing: make char (it extracts the kit reference)"
    text = PEX.read_text()
    intact = _width_sums(text)
    # the comparison has something to compare: the intact netlist's sums are the kit's
    assert intact and intact == pytest.approx(kit_sums(), rel=1e-3), (intact, kit_sums())
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if " sg13_lv_nmos " in l)
    (key, w), = _width_sums(lines[i]).items()          # the removed device: its W at its (model, L)
    damaged = _width_sums("\n".join(lines[:i] + lines[i + 1:]))
    # caught for that device: its (model, L) sum short by its W, every other sum unchanged
    assert damaged == pytest.approx({**intact, key: intact[key] - w}, rel=1e-9), (damaged, intact, key, w)
    assert damaged != pytest.approx(kit_sums(), rel=1e-3)


@pytest.mark.parametrize("corner", list(C.CORNERS))
def test_goals_are_judged_on_the_extracted_reference(corner):
    d = json.loads((C.BUILD / "char" / C.REF_X / f"{corner}.json").read_text())
    assert d["netlist_kind"].startswith("extracted") and Path(d["netlist"]).resolve() == PEX.resolve()
    comp = (REPO / "reports" / "comparison.md").read_text()
    goals = comp.split("## Extracted against extracted", 1)[1].split("## ", 1)[0]
    assert f"| toggle rate >= 2.5x | {corner} |" in goals and f"{d['fmax_hz'] / 1e9:.2f} GHz" in goals
