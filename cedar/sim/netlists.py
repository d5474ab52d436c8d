"""Which netlist of a cell a bench simulates.  Extracted means klayout-pex's netlist rewritten by
cedar.flow.pex (build/<cell>/pex/<cell>.pex.spice); schematic means xschem's (build/<cell>/<cell>.spice).
There is no fallback: a missing netlist stops the bench with an error naming the cell and the file."""
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build"
MODES = ("extracted", "schematic")


class NetlistMissing(FileNotFoundError):
    pass


def netlist(cell, mode, build=None):
    """Path of the cell's netlist in `mode`; checks that it defines `.subckt <cell>`."""
    build = Path(build or BUILD)
    if mode == "extracted":
        p = build / cell / "pex" / f"{cell}.pex.spice"
    elif mode == "schematic":
        p = build / cell / f"{cell}.spice"
    else:
        raise ValueError(f"netlist mode must be one of {MODES}, not {mode!r}")
    if not p.is_file():
        raise NetlistMissing(f"{mode} netlist of {cell} not found: {p} (build it first: make pex; no fallback)")
    if not any(l.lower().split()[:2] == [".subckt", cell.lower()] for l in p.read_text().splitlines() if l.strip()):
        raise NetlistMissing(f"{p} has no '.subckt {cell}' line")
    return p
