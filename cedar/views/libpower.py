"""The energy per input cycle that a power tool computes from a Liberty file, for a cell clocked at a
stated frequency: the internal power of every edge that occurs (each clock pin's own rise_power and
fall_power on each of its edges, `when`-conditioned groups weighted by the time their condition holds; the
output pins' internal_power on each output edge, the group of the pin that launches that edge, at the
output's load; a data input's own internal_power on each of its edges, at its slew), the load's C V^2 on
each rising output edge (charged from the cell's supply), and the leakage over the period.

Compared (tests/test_libpower.py) with the energy each cell's own bench measures (the dividers: kit inv_4
+ inv_8 clock drivers, Q loaded by a kit inv_1 and 2 fF; the generator and the dual-rail gates: the
datasheet's generator bench and supply-charge bench), the cell's supply only; clock slews at the pin
are read from those runs, loads from the kit Liberty and ours.
"""
from __future__ import annotations

from pathlib import Path

from cedar.views import libfile as LF


def _energy(lib, group, kind, slew_ns, load_pf):
    """rise_power / fall_power of an internal_power group at (slew, load), pJ; 0 without that table.
    The point is clamped into the table (the bench's clock edge at the pin, 17 ps, is a little faster
    than the tables' first slew, 18.6 ps): the nearest edge value, not an extrapolation.  A scalar table
    (a dual-rail gate's phase pin: its slew is the generator's, no axis) is its one value."""
    tabs = group.sub(kind)
    if not tabs:
        return 0.0
    if tabs[0].args and tabs[0].args[0] == "scalar":
        return LF.table_lookup(lib, tabs[0], slew_ns, load_pf)
    tmpl = (lib.sub("power_lut_template", tabs[0].args[0]) + lib.sub("lu_table_template", tabs[0].args[0]))[0]
    clamp = {}
    for i in (1, 2):
        var = tmpl.get(f"variable_{i}")
        if var:
            pts = LF._floats((tabs[0].attrs.get(f"index_{i}") or tmpl.attrs.get(f"index_{i}"))[0][0])
            clamp[var] = (min(pts), max(pts))
    lim = lambda x, var: min(max(x, clamp[var][0]), clamp[var][1]) if var in clamp else x
    return LF.table_lookup(lib, tabs[0], lim(slew_ns, "input_transition_time"),
                           lim(load_pf, "total_output_net_capacitance"))


def _holds(when: str | None, state: dict) -> bool:
    """A `when` condition of single pins and negations joined by & (what our files write)."""
    if not when:
        return True
    for term in when.replace(" ", "").split("&"):
        neg = term.startswith("!")
        if bool(state.get(term.lstrip("!"))) == neg:
            return False
    return True


def energy_per_cycle_fj(lib_path: Path, cell: str, f_hz: float, clocks: dict, loads: dict,
                        modes: list[tuple[float, dict, dict]], input_slews: dict | None = None) -> dict:
    """Energy per input cycle (fJ) from the Liberty.
    clocks: {clock pin: its 20-80 % slew at the pin, ns}: each has one rising and one falling edge per
    input cycle (a dual-rail gate's phase pins are its clocks).
    loads: {output pin: load pF}.
    modes: [(fraction of input cycles, pin state for `when`, {(output, launching pin, "rise"|"fall"):
    edges per input cycle})].  An output edge takes the output's internal_power group whose related_pin
    is its launching pin (or a group without related_pin), at the launching pin's slew and its load.  An
    edge of a data input (its own launching pin; input_slews: {pin: 20-80 % slew ns}) takes the input's
    groups without related_pin whose `when` holds, at that slew.
    Returns the total and its parts (clock pins, output pins, data inputs, load C V^2, leakage)."""
    lib = LF.read(lib_path)
    c = lib.cell(cell)
    vdd = float(lib.get("nom_voltage"))
    unit_pj = 1.0        # our files: internal power tables in pJ (stated in their header)
    parts = {"clock_pin": 0.0, "output_arcs": 0.0, "input_pins": 0.0, "load": 0.0, "leakage": 0.0}
    for frac, state, events in modes:
        for pin, slew in clocks.items():
            for g in c.one("pin", pin).sub("internal_power"):
                if _holds(g.get("when"), state):
                    parts["clock_pin"] += frac * (_energy(lib, g, "rise_power", slew, 0.0)
                                                  + _energy(lib, g, "fall_power", slew, 0.0)) * unit_pj
        for (out, src, edge), n in events.items():
            if c.one("pin", out).get("direction") == "input":
                for g in c.one("pin", out).sub("internal_power"):
                    if g.get("related_pin") is None and _holds(g.get("when"), state):
                        parts["input_pins"] += frac * n * _energy(lib, g, f"{edge}_power", input_slews[out], 0.0) * unit_pj
                continue
            groups = [g for g in c.one("pin", out).sub("internal_power")
                      if g.get("related_pin") in (src, None) and _holds(g.get("when"), state)]
            for g in groups:
                parts["output_arcs"] += frac * n * _energy(lib, g, f"{edge}_power", clocks[src], loads[out]) * unit_pj
            if edge == "rise":
                parts["load"] += frac * n * loads[out] * vdd ** 2
    parts["leakage"] = float(c.get("cell_leakage_power")) * 1e-9 / f_hz * 1e12     # nW x period, pJ
    parts = {k: v * 1e3 for k, v in parts.items()}                                    # pJ -> fJ
    return {"total_fJ": sum(parts.values()), **{f"{k}_fJ": v for k, v in parts.items()}}

