"""Liberty internal power per edge against the supply energy of cedar.views.libxref's bench.

A power tool charges each clock edge with the clock pin's rise_power or fall_power (the group whose `when`
holds), each output edge with the output pin's internal_power (the group related to the clock, or without
related_pin) at the clock slew and the output load plus, for a rising output, C VDD^2 from the supply, each
data input edge with that pin's own internal_power (the group whose `when` holds) at its slew, and the time
with cell_leakage_power.  The bench (libxref.window_energies, one supply per copy) measures the supply
energy of each window from the start of one CLK edge to the start of the next, grouped by the CLK edge that
opens it, the output and data edges inside it and the pins' levels at its start; `windows` merges the
groups over the levels of pins no `when` of the file names.  Each group's mean at each table point must
agree with what the tool adds up for that window within docs/spec.md `liberty_xref_power_tol`, so that rise and fall filed under each
other, a factor of 2 or an output edge's energy charged to the clock pin shows (a power tool's total over a
whole cycle, cedar.views.libpower, is blind to the first).  The Liberty text is read by libxref's parser.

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
    axis' range (a point outside is an error: no extrapolation)."""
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


def predicted_fj(path, clk_edge, events, slew, load, duration_ns, state, data_slew=X.DATA_SLEW_NS):
    """What a power tool adds up for one window (fJ): the clock pin's clk_edge power (groups whose `when`
    holds in `state`, the pins' levels at the window's start), each output event ("Q+" / "Q-") its pin's
    internal power at (slew, load) and C VDD^2 if rising, each input event ("D+" / "D-") its pin's
    internal power (groups whose `when` holds with CLK at the window's level) at the input's `data_slew`,
    cell_leakage_power over the window."""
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
    e_pj = 0.0
    for g in X._groups(pins["CLK"], "internal_power"):
        if holds(g["attrs"].get("when")):
            for tab in X._groups(g, f"{clk_edge}_power"):
                e_pj += _lookup(lib, tab, slew, load)
    for ev in [e for e in events.split(",") if e]:
        pin, rising = ev[:-1], ev[-1] == "+"
        if pins[pin]["attrs"].get("direction") == "input":
            at = dict(state, CLK=1 if clk_edge == "rise" else 0)
            for g in X._groups(pins[pin], "internal_power"):
                if g["attrs"].get("related_pin") is None and holds(g["attrs"].get("when"), at):
                    for tab in X._groups(g, "rise_power" if rising else "fall_power"):
                        e_pj += _lookup(lib, tab, data_slew, load)
            continue
        groups = [g for g in X._groups(pins[pin], "internal_power")
                  if g["attrs"].get("related_pin") in ("CLK", None) and holds(g["attrs"].get("when"))]
        if not groups:
            raise PowerError(f"{path}: output {pin} has no internal_power related to CLK")
        for g in groups:
            for tab in X._groups(g, "rise_power" if rising else "fall_power"):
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


def check(lib_path, ref, tol=None):
    """Problems of a file's internal power against a reference's windows (from libxref.reference)."""
    tol = spec.value("liberty_xref_power_tol") if tol is None else tol
    cell = X._library(lib_path)[1]["name"]
    hold = {p: v for p, v in X.CELLS[cell].get("hold", {}).items()}
    problems = []
    for slew, load, edge, events, e_fj, n, dur, levels in windows(lib_path, ref):
        p = predicted_fj(lib_path, edge, events, slew, load, dur, {**levels, **hold})
        # a window may draw less than nothing (a CLK edge returning charge to the supply through its
        # coupling): the bound is on the size of the difference; a zero is never a pass
        if e_fj == 0 or abs(p - e_fj) > tol * abs(e_fj):
            problems.append(f"CLK {edge} window with [{events}] from {state_text(levels)} at ({slew}, {load}): Liberty {p:.4g} fJ, "
                            f"bench {e_fj:.4g} fJ ({(p / e_fj - 1) * 100:+.1f} %)")
    return problems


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
