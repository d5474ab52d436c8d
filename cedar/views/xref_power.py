"""Liberty internal power per edge against the supply energy of cedar.views.libxref's bench.

A power tool charges each clock or phase edge with that pin's rise_power or fall_power (the group whose
`when` holds), each output edge with the output pin's internal_power (the group related to the pin whose
edge opened its window, or without related_pin) at the clock slew and the output load plus, for a rising
output, C VDD^2 from the supply, each data input edge with that pin's own internal_power (the group whose
`when` holds) at its slew, and the time with cell_leakage_power.  The bench (libxref.window_energies, one
supply per copy) measures the supply energy of each window: from the start of one CLK edge to the start of
the next (a single-clock cell), or from one 50 % edge of a dual-rail cell's phase pins to the next, the
windows from an output edge's cause to its 50 % crossing joined; grouped by the edges that open it, the
output and data edges inside it and the pins' levels at its start; `windows` merges the groups over the
levels of pins no `when` of the file names.  Each group's mean at each table point must agree with what
the tool adds up for that window within docs/spec.md `liberty_xref_power_tol` of its energy, or of
`liberty_xref_power_floor` x the cycle's energy where the window draws less than that, so that rise and
fall filed under each other, a factor of 2 or an output edge's energy charged to the clock pin shows (a
power tool's total over a whole cycle, cedar.views.libpower, is blind to the first).  The Liberty text is
read by libxref's parser.

    python -m cedar.views.xref_power --check FILE.lib --ref build/lib/xref/CELL_CORNER.json
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from cedar import spec
from cedar.views import libxref as X


class PowerError(X.XrefError):
    pass


def _axes(lib, tab):
    """[(variable, [index])] of a power table, its own index_i before its template's."""
    axes = X.table_axes(X.templates(lib, "power_lut_template"), tab)
    if axes is None:
        raise PowerError(f"power table template {tab['name']!r} not defined")
    return axes


def _lookup(lib, tab, slew, load):
    """The table's value at (slew, load) (pJ): linear in each axis between its points, the point inside the
    axis' range (a point outside is an error: no extrapolation); a scalar table is its one value."""
    if tab["name"] == "scalar":
        vals = [v for row in X.table_rows(tab) for v in row]
        if len(vals) != 1:
            raise PowerError(f"scalar power table of {len(vals)} values")
        return float(vals[0])
    axes = _axes(lib, tab)
    vals = np.array(X.table_rows(tab), dtype=float)
    want = {"input_transition_time": slew, "total_output_net_capacitance": load}
    for var, _ in axes:
        if var not in want:
            raise PowerError(f"power table axis {var!r} not read here")
    if len(axes) == 1:
        vals = vals.reshape(1, -1)[0]
        if len(vals) != len(axes[0][1]):
            raise PowerError(f"power table of {len(vals)} values on an axis of {len(axes[0][1])}")
    elif vals.shape != (len(axes[0][1]), len(axes[1][1])):
        raise PowerError(f"power table {vals.shape} on axes {len(axes[0][1])} x {len(axes[1][1])}")

    def along(idx, x, ys):
        if not idx[0] - 1e-9 <= x <= idx[-1] + 1e-9:
            raise PowerError(f"point {x} outside the axis {idx}")
        return float(np.interp(x, idx, ys))
    if len(axes) == 1:
        return along(axes[0][1], want[axes[0][0]], vals)
    (v1, i1), (v2, i2) = axes
    return along(i1, want[v1], [along(i2, want[v2], r) for r in vals])


def predicted_fj(path, opened_by, events, slew, load, duration_ns, state, data_slew=X.DATA_SLEW_NS):
    """What a power tool adds up for one window (fJ): the power of the edges that open it (opened_by: "rise"
    / "fall" of CLK, or "PIN rise" / "PIN fall" of a dual-rail cell's phase pins joined by "+"; groups whose
    `when` holds in `state`, the pins' levels at the window's start), each output event ("Q+" / "Q-") its
    pin's internal power related to one of those pins (or to none; no such table: nothing) at (slew, load)
    and C VDD^2 if rising, each input event ("D+" / "D-") its pin's internal power (groups whose `when`
    holds, with CLK at the window's level) at the input's `data_slew`, cell_leakage_power over the window."""
    lib, cell = X._library(path)
    vdd = float(lib["attrs"]["nom_voltage"])
    pins = {p["name"]: p for p in X._groups(cell, "pin")}

    def holds(when, state=state):
        for name, level in _terms(when):
            if name not in state:
                raise PowerError(f"`when` {when!r}: {name} is not held by the bench")
            if state[name] != level:
                return False
        return True
    openers = [e.split() if " " in e else ("CLK", e) for e in opened_by.split("+")]
    e_pj = 0.0
    for opener, edge in openers:
        if opener not in pins:
            raise PowerError(f"{path}: no pin {opener} opens a window here")
        for g in X._groups(pins[opener], "internal_power"):
            if holds(g["attrs"].get("when")):
                for tab in X._groups(g, f"{edge}_power"):
                    e_pj += _lookup(lib, tab, slew, load)
    edge = openers[0][1]
    for ev in [e for e in events.split(",") if e]:
        pin, rising = ev[:-1], ev[-1] == "+"
        if pins[pin]["attrs"].get("direction") == "input":
            at = dict(state, CLK=1 if edge == "rise" else 0) if openers[0][0] == "CLK" else state
            for g in X._groups(pins[pin], "internal_power"):
                if g["attrs"].get("related_pin") is None and holds(g["attrs"].get("when"), at):
                    for tab in X._groups(g, "rise_power" if rising else "fall_power"):
                        e_pj += _lookup(lib, tab, data_slew, load)
            continue
        kind = "rise_power" if rising else "fall_power"
        groups = [g for g in X._groups(pins[pin], "internal_power")
                  if g["attrs"].get("related_pin") in [o for o, _ in openers] + [None] and holds(g["attrs"].get("when"))
                  and X._groups(g, kind)]
        # none: a power tool charges the edge no internal energy (the bound judges what that leaves out)
        if len({g["attrs"].get("related_pin") for g in groups} - {None}) > 1:
            raise PowerError(f"{path}: output {pin}'s {kind} is related to more than one of {opened_by}")
        for g in groups:
            for tab in X._groups(g, kind):
                e_pj += _lookup(lib, tab, slew, load)
        if rising:
            e_pj += load * vdd ** 2
    leak_nw = float(cell["attrs"]["cell_leakage_power"])
    return e_pj * 1e3 + leak_nw * duration_ns * 1e-3


def _terms(when):
    """[(pin, level)] of a `when` of single pins and negations joined by & (what our files write); [] for none."""
    return [(t.lstrip("!"), 0 if t.startswith("!") else 1) for t in (when or "").replace(" ", "").split("&") if t]


def state_text(levels):
    """{pin: level} as a `when` would say it ("D&!Q"; "any state" for none)."""
    return "&".join(f"{'' if v else '!'}{k}" for k, v in sorted(levels.items())) or "any state"


def _named(cell):
    """The pins named in the `when` of any internal_power group of the cell: the states a power tool tells apart."""
    return {name for pin in X._groups(cell, "pin") for g in X._groups(pin, "internal_power")
            for name, _ in _terms(g["attrs"].get("when"))}


def windows(lib_path, ref):
    """The reference's windows as the file can tell them apart: the bench's groups (CLK edge, edges inside,
    every pin's level at the start) merged over the levels of pins that no `when` of the file names
    (a power tool charges those alike: their mean, weighted by the windows seen, is what it must match):
    [(slew, load, edge, events, mean fJ, windows, mean ns, {named pin: level})]."""
    if not ref or not ref.get("windows"):
        raise PowerError("reference holds no clock window")
    named = _named(X._library(lib_path)[1])
    acc = {}
    for slew, load, edge, events, e_fj, n, dur, levels in ref["windows"]:
        key = (slew, load, edge, events, tuple(sorted((p, v) for p, v in levels.items() if p in named)))
        a = acc.setdefault(key, [0.0, 0, 0.0])
        a[0], a[1], a[2] = a[0] + e_fj * n, a[1] + n, a[2] + dur * n
    return [(*k[:4], e / n, n, d / n, dict(k[4])) for k, (e, n, d) in acc.items()]


def cycle_fj(ref):
    """{(slew, load): the bench's supply energy per cycle (fJ)}: every window's energy at that point over the
    cycles, the most windows any one edge opened (each edge opens one window per cycle)."""
    tot, opened = {}, {}
    for slew, load, edge, _, e_fj, n, _, _ in ref["windows"]:
        tot[(slew, load)] = tot.get((slew, load), 0.0) + e_fj * n
        for one in edge.split("+"):
            k = (slew, load, one)
            opened[k] = opened.get(k, 0) + n
    return {pt: e / max(n for (s, l, _), n in opened.items() if (s, l) == pt) for pt, e in tot.items()}


def judged(lib_path, ref, tol=None, floor=None):
    """Each window of the reference (a row of `windows`) with what the file charges it, its bound and whether
    it holds: [(window, Liberty fJ, bound fJ, ok)].  The bound: `tol` of the window's energy, or of `floor` x
    the cycle's energy where the window draws less than that (the specification's, liberty_xref_power_tol
    and liberty_xref_power_floor)."""
    tol = spec.value("liberty_xref_power_tol") if tol is None else tol
    floor = spec.value("liberty_xref_power_floor") if floor is None else floor
    cell = X._library(lib_path)[1]["name"]
    hold = {p: v for p, v in X.CELLS[cell].get("hold", {}).items()}
    out = []
    ws = windows(lib_path, ref)
    cycle = cycle_fj(ref)
    for w in ws:
        slew, load, edge, events, e_fj, n, dur, levels = w
        p = predicted_fj(lib_path, edge, events, slew, load, dur, {**levels, **hold})
        # a window may draw less than nothing (a CLK edge returning charge to the supply through its
        # coupling): the bound is on the size of the difference, and on at least floor x the cycle's
        # energy (a window drawing next to nothing has no relative error to speak of); a zero is never a pass
        bound = tol * max(abs(e_fj), floor * cycle[(slew, load)])
        out.append((w, p, bound, e_fj != 0 and cycle[(slew, load)] > 0 and abs(p - e_fj) <= bound))
    return out


def check(lib_path, ref, tol=None, floor=None):
    """Problems of a file's internal power against a reference's windows (from libxref.reference): every
    window that `judged` finds beyond its bound."""
    return [f"{'CLK ' if ' ' not in edge else ''}{edge} window with [{events}] from {state_text(levels)} at ({slew}, {load}): "
            f"Liberty {p:.4g} fJ, bench {e_fj:.4g} fJ ({f'{(p / e_fj - 1) * 100:+.1f} %' if e_fj else 'bench zero'})"
            for (slew, load, edge, events, e_fj, n, dur, levels), p, _, ok in judged(lib_path, ref, tol, floor) if not ok]


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", type=Path, required=True)
    ap.add_argument("--ref", type=Path, required=True)
    a = ap.parse_args(argv)
    probs = check(a.check, json.loads(a.ref.read_text()))
    for p in probs:
        print(f"{a.check.name}: {p}")
    print(f"{a.check.name}: {len(probs)} problem(s)")
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
