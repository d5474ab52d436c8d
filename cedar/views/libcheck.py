"""Sanity of a Liberty file beyond what OpenSTA checks (issue 16): OpenSTA reads a negative leakage or
a flip-flop without setup/hold silently, and a synthesis or timing user is then misled.

Rules, per cell:
  - cell_leakage_power and every leakage_power value >= 0 (a cell draws power at rest; a negative
    figure is a measurement taken while nodes still settle);
  - every output pin has at least one timing arc, and arcs for each edge it makes (a cell_rise and a
    cell_fall table among its arcs: every output of the library rises and falls);
  - a sequential cell (an ff, latch or statetable group) has, for every data input (an input pin that is
    not a clock), a setup and a hold arc to a clock pin;
  - every input pin is timed: the related_pin of an arc to an output, or constrained itself (setup,
    hold, recovery, removal, nochange) against a clock pin, or a clock pin with min_period (OpenSTA
    reports an untimed pin as infinite slack and calls the block met without looking at it);
  - every input has max_transition, every output max_capacitance, each equal to the last point of the
    axes of the tables that use that pin's transition (or its load): the edge of the measured range,
    neither past it (extrapolation) nor short of it;
  - every timing arc's related_pin names a pin of the cell.

    python -m cedar.views.libcheck FILE...      prints every problem, exits 1 if any
"""
from __future__ import annotations

import sys
from pathlib import Path

from cedar.views import liberty as L

SETUP = ("setup_rising", "setup_falling")
HOLD = ("hold_rising", "hold_falling")
CONSTRAINTS = SETUP + HOLD + ("recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
                              "nochange_high_high", "nochange_high_low", "nochange_low_high", "nochange_low_low")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def _values(g: L.Group, key: str) -> list[float]:
    v = g.get(key)
    return [] if v is None else [float(x) for x in str(v).replace('"', "").split(",") if x.strip()]


def _axis(lib: L.Group, table: L.Group, var: str) -> list[float]:
    """The index points of `table` along template variable `var` ([] if the table has no such axis)."""
    if not table.args or table.args[0] == "scalar":
        return []
    tmpl = lib.one("lu_table_template", table.args[0])
    for i in (1, 2, 3):
        if tmpl.get(f"variable_{i}") == var:
            idx = table.attrs.get(f"index_{i}") or tmpl.attrs.get(f"index_{i}")
            return L._floats(idx[0][0])
    return []


def _timed(name, lib, pins, clocks, arcs) -> list[str]:
    """Every input timed, every output timed on both edges, and the max_transition / max_capacitance
    limits at the edge of the measured axes (see the module rules)."""
    out = []
    related = {}              # input -> [(output, timing group)] of arcs and constraints related to it
    for n, ts in arcs.items():
        for t in ts:
            related.setdefault((t.get("related_pin") or "").strip('"'), []).append((n, t))
    for n, p in pins.items():
        d = p.get("direction")
        if d == "input":
            as_rel = [t for o, t in related.get(n, []) if pins[o].get("direction") == "output"
                      and t.get("timing_type", "combinational") not in CONSTRAINTS + ("min_pulse_width", "minimum_period")]
            own = [t for t in arcs[n] if t.get("timing_type") in CONSTRAINTS
                   and (t.get("related_pin") or "").strip('"') in clocks]
            if not (as_rel or own or (n in clocks and p.get("min_period") is not None)):
                out.append(f"{name}: input {n} is not timed (no arc from it, no constraint on it, not a clock "
                           "with min_period)")
            mt = p.get("max_transition")
            if mt is None:
                out.append(f"{name}: input {n} has no max_transition")
            else:
                pts = [x for t in as_rel for k in DELAY_TABLES for tab in t.sub(k)
                       for x in _axis(lib, tab, "input_net_transition")]
                pts += [x for t in own for k in CONSTRAINT_TABLES for tab in t.sub(k)
                        for x in _axis(lib, tab, "constrained_pin_transition")]
                pts += [x for o, t in related.get(n, []) if t.get("timing_type") in CONSTRAINTS
                        for k in CONSTRAINT_TABLES for tab in t.sub(k) for x in _axis(lib, tab, "related_pin_transition")]
                if pts and abs(float(mt) - max(pts)) > 1e-9 * max(1.0, max(pts)):
                    out.append(f"{name}: input {n} max_transition {mt} is not the last slew of its tables ({max(pts):g})")
        elif d == "output":
            kinds = {k for t in arcs[n] for k in ("cell_rise", "cell_fall") if t.sub(k)}
            for k in ("cell_rise", "cell_fall"):
                if arcs[n] and k not in kinds:
                    out.append(f"{name}: output {n} has no arc for its {'rising' if k == 'cell_rise' else 'falling'} edge ({k})")
            mc = p.get("max_capacitance")
            if mc is None:
                out.append(f"{name}: output {n} has no max_capacitance")
            else:
                pts = [x for t in arcs[n] for k in DELAY_TABLES for tab in t.sub(k)
                       for x in _axis(lib, tab, "total_output_net_capacitance")]
                if pts and abs(float(mc) - max(pts)) > 1e-9 * max(1.0, max(pts)):
                    out.append(f"{name}: output {n} max_capacitance {mc} is not the last load of its tables ({max(pts):g})")
    return out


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
        out += _timed(name, lib, pins, clocks, arcs)
        if cell.sub("ff") or cell.sub("latch") or cell.sub("ff_bank") or cell.sub("statetable"):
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
