"""Sanity of a Liberty file beyond what OpenSTA checks (issue 16): OpenSTA reads a negative leakage or
a flip-flop without setup/hold silently, and a synthesis or timing user is then misled.

Rules, per cell:
  - cell_leakage_power and every leakage_power value >= 0 (a cell draws power at rest; a negative
    figure is a measurement taken while nodes still settle);
  - every output pin has at least one timing arc;
  - a sequential cell (an ff or latch group) has, for every data input (an input pin that is not a
    clock), a setup and a hold arc to a clock pin;
  - every timing arc's related_pin names a pin of the cell.

    python -m cedar.views.libcheck FILE...      prints every problem, exits 1 if any
"""
from __future__ import annotations

import sys
from pathlib import Path

from cedar.views import liberty as L

SETUP = ("setup_rising", "setup_falling")
HOLD = ("hold_rising", "hold_falling")


def _values(g: L.Group, key: str) -> list[float]:
    v = g.get(key)
    return [] if v is None else [float(x) for x in str(v).replace('"', "").split(",") if x.strip()]


def problems(path: Path) -> list[str]:
    """Every rule broken in one Liberty file, as 'file: cell: what' lines."""
    lib = L.read(path)
    out = []
    for cell in lib.sub("cell"):
        name = f"{Path(path).name}: {cell.args[0]}"
        leak = cell.get("cell_leakage_power")
        if leak is None:
            out.append(f"{name}: no cell_leakage_power")
        elif float(leak) < 0:
            out.append(f"{name}: negative cell_leakage_power {leak}")
        for lp in cell.sub("leakage_power"):
            for v in _values(lp, "value"):
                if v < 0:
                    out.append(f"{name}: negative leakage_power {v} (when {lp.get('when')})")
        pins = {p.args[0]: p for p in cell.sub("pin")}
        clocks = {n for n, p in pins.items() if p.get("clock") == "true"}
        arcs = {n: p.sub("timing") for n, p in pins.items()}
        for n, ts in arcs.items():
            for t in ts:
                rel = (t.get("related_pin") or "").strip('"')
                if rel and rel not in pins:
                    out.append(f"{name}: arc of {n} related to {rel}, not a pin of the cell")
        for n, p in pins.items():
            if p.get("direction") == "output" and not arcs[n]:
                out.append(f"{name}: output {n} has no timing arc")
        if cell.sub("ff") or cell.sub("latch") or cell.sub("ff_bank"):
            if not clocks:
                out.append(f"{name}: sequential cell without a clock pin")
            for n, p in pins.items():
                if p.get("direction") != "input" or n in clocks:
                    continue
                kinds = {(t.get("timing_type"), (t.get("related_pin") or "").strip('"')) for t in arcs[n]}
                if not any(k in SETUP and r in clocks for k, r in kinds):
                    out.append(f"{name}: data input {n} has no setup arc to a clock")
                if not any(k in HOLD and r in clocks for k, r in kinds):
                    out.append(f"{name}: data input {n} has no hold arc to a clock")
    return out


def main(argv=None):
    files = [Path(a) for a in (sys.argv[1:] if argv is None else argv)]
    if not files:
        sys.exit("usage: python -m cedar.views.libcheck FILE...")
    bad = []
    for f in files:
        if not f.is_file():
            sys.exit(f"libcheck: no such Liberty file: {f}")
        bad += problems(f)
    for b in bad:
        print(b)
    print(f"{len(files)} Liberty file(s), {len(bad)} problem(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
