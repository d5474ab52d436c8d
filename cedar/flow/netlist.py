"""Schematic netlists from xschem.

build/<cell>/<cell>.cdl   : LVS netlist (lvs_netlist=1, top_is_subckt=1, M-prefixed devices)
build/<cell>/<cell>.spice : simulation netlist (top_is_subckt=1, X-prefixed kit subckt devices)
"""
from __future__ import annotations

import re
from pathlib import Path

from .common import CELLS_DIR, XSCHEMRC, Step, cell_arg, cell_build, run

MODES = {".cdl": "set lvs_netlist 1; set top_is_subckt 1", ".spice": "set top_is_subckt 1"}


def xschem(sch: Path, out: Path, tcl: str, log: Path) -> tuple[bool, str]:
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    libs = " ".join(f"{{{d}}}" for d in sorted(CELLS_DIR.iterdir()) if d.is_dir())
    tcl = f"{tcl}; append XSCHEM_LIBRARY_PATH :[join [list {libs}] :]"
    rc, text = run(["xschem", "--rcfile", XSCHEMRC, "-n", "-s", "-q", "-x", "-o", out.parent,
                    "-N", out.name, "--tcl", tcl, sch], log)
    if rc != 0 or not out.exists():
        return False, f"xschem rc={rc}, no {out.name}"
    if re.search(r"^\s*(error|warning:.*not found)", text, re.I | re.M):
        return False, "xschem reported errors, see " + str(log)
    return True, ""


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "a": 1e-18}


def spice_value(s: str) -> float:
    """A SPICE number with its scale suffix ('0.8u', '1.5e-15', '2f') as a float."""
    m = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    suf = m.group(2).lower()
    return float(m.group(1)) * (_SCALE.get(suf[:1], 1.0) if suf else 1.0)


def subckts(netlist: Path) -> list[tuple[str, list[str]]]:
    """(name, ports) of every `.subckt` line of a netlist, in file order (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    return [(m.group(1), [t for t in m.group(2).split() if "=" not in t])
            for m in re.finditer(r"^\s*\.subckt\s+(\S+)[ \t]*([^\n]*)$", text, re.I | re.M)]


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port list of the first `.subckt cell ...` (continuation lines joined)."""
    ports = next((ports for name, ports in subckts(netlist) if name.lower() == cell.lower()), None)
    if ports is None:
        raise ValueError(f"no .subckt {cell} in {netlist}")
    return ports


def symbol_ports(cell: str, cells_dir: Path | None = None) -> list[str] | None:
    """The port order xschem writes in `.subckt <cell>`: the pins (B 5 boxes) of cells/<cell>/<cell>.sym
    in file order, or by `sim_pinnumber` when every pin has one (checked with xschem 3.4.6: moving a B 5
    line or numbering the pins reorders the netlist's ports).  None when the cell has no symbol; a
    symbol without pins, with a pin without a name, or numbering only some pins raises ValueError."""
    sym = (cells_dir or CELLS_DIR) / cell / f"{cell}.sym"
    if not sym.is_file():
        return None
    pins = []
    for attrs in re.findall(r"^B 5 [^{\n]*\{([^}]*)\}", sym.read_text(), re.M):
        name = re.search(r"(?:^|\s)name=(\S+)", attrs)
        if not name:
            raise ValueError(f"{sym}: a pin without a name: {{{attrs}}}")
        num = re.search(r"(?:^|\s)sim_pinnumber=(\d+)", attrs)
        pins.append((name.group(1), int(num.group(1)) if num else None))
    if not pins:
        raise ValueError(f"{sym}: no pins (B 5)")
    nums = [n for _, n in pins if n is not None]
    if nums and len(nums) != len(pins):
        raise ValueError(f"{sym}: sim_pinnumber on {len(nums)} of {len(pins)} pins: port order undecided")
    return [p for p, _ in sorted(pins, key=lambda x: x[1])] if nums else [p for p, _ in pins]


def build(cell: str, out_dir: Path | None = None) -> tuple[bool, list[str]]:
    out_dir = out_dir or cell_build(cell)
    sch = CELLS_DIR / cell / f"{cell}.sch"
    msgs, ok = [], True
    for ext, tcl in MODES.items():
        out = out_dir / f"{cell}{ext}"
        good, why = xschem(sch, out, tcl, out_dir / f"xschem{ext}.log")
        if good:
            text = out.read_text()
            if not re.search(rf"^\.subckt {re.escape(cell)} ", text, re.I | re.M):
                good, why = False, f"{out.name}: no .subckt {cell} line"
            elif ext == ".cdl" and not re.search(r"^M", text, re.M):
                good, why = False, f"{out.name}: no M-prefixed devices"
        if good:
            msgs.append(f"{out}: ports {' '.join(subckt_ports(out, cell))}")
        else:
            msgs.append(why)
        ok &= good
    return ok, msgs


def main(argv=None) -> int:
    cell = cell_arg(argv)
    step = Step(cell, "netlist")
    ok, msgs = build(cell)
    for m in msgs:
        step.note(m)
    return step.finish(ok)


if __name__ == "__main__":
    raise SystemExit(main())
