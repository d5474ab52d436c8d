"""The kit reference extracted the same way as our cells (issue 22): sg13g2_dfrbp_1 from the kit's own
GDS and CDL through the same klayout-pex step (cedar.flow.pex), for measurement only (nothing of it goes
into a CEDAR cell).  The netlist is written as build/<REF_X>/pex/<REF_X>.pex.spice with its subckt
renamed <REF_X>, so a bench can include it beside the kit's pre-layout sg13g2_stdcell.spice.

    python -m cedar.flow.kitref          -> [sg13g2_dfrbp_1_pex] pex: PASS (... s)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as db

from . import pex
from .common import KIT, KIT_GDS, Step, cell_build

KIT_CELL = "sg13g2_dfrbp_1"
REF_X = KIT_CELL + "_pex"          # the pseudo-cell the benches simulate
KIT_REF = KIT / "libs.ref" / "sg13g2_stdcell"


def _subckt(path: Path, cell: str) -> str:
    """The text of `.subckt cell ... .ends` from a kit netlist; an error if it is not there."""
    out, on = [], False
    for line in path.read_text().splitlines():
        if re.match(rf"\.subckt\s+{cell}\s", line, re.I):
            on = True
        if on:
            out.append(line)
            if re.match(r"\.ends", line, re.I):
                return "\n".join(out) + "\n"
    raise ValueError(f"no .subckt {cell} in {path}")


def extract(out_dir: Path | None = None) -> tuple[bool, list[str]]:
    out = Path(out_dir or cell_build(REF_X)).resolve()
    src = out / "kit"
    src.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(KIT_GDS))
    one = db.Layout()
    one.dbu = ly.dbu
    one.create_cell(KIT_CELL).copy_tree(ly.cell(KIT_CELL))
    gds = src / f"{KIT_CELL}.gds"
    one.write(str(gds))
    cdl, spice = src / f"{KIT_CELL}.cdl", src / f"{KIT_CELL}.spice"
    cdl.write_text(_subckt(KIT_REF / "cdl" / "sg13g2_stdcell.cdl", KIT_CELL))
    spice.write_text(_subckt(KIT_REF / "spice" / "sg13g2_stdcell.spice", KIT_CELL))
    ok, notes = pex.run(gds, cdl, spice, KIT_CELL, out / "kpex")
    raw = out / "kpex" / f"{KIT_CELL}.pex.spice"
    if not ok or not raw.is_file():
        return False, notes
    text = re.sub(rf"(?im)^(\.subckt\s+){KIT_CELL}\b", rf"\g<1>{REF_X}", raw.read_text())
    text = re.sub(rf"(?im)^(\.ends\s+){KIT_CELL}\b", rf"\g<1>{REF_X}", text)
    (out / "pex").mkdir(exist_ok=True)
    dst = out / "pex" / f"{REF_X}.pex.spice"
    dst.write_text(text)
    return True, notes + [f"wrote {dst} (subckt {REF_X})"]


def main(argv=None) -> int:
    step = Step(REF_X, "pex")
    ok, notes = extract()
    for n in notes:
        step.note(n)
    return step.finish(ok)


if __name__ == "__main__":
    sys.exit(main())
