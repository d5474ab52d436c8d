"""The energy per input cycle that a power tool computes from a Liberty file, for a divider clocked at a
stated frequency: the internal power of every edge that occurs (the clock pin's own rise_power and
fall_power on each clock edge, `when`-conditioned groups weighted by the time their condition holds; the
output arcs' rise_power / fall_power on each output edge at the output's load), the load's C V^2 on
each rising output edge (charged from the cell's supply), and the leakage over the period.

Compared (tests/test_libpower.py) with the energy cedar.char measures on its own bench (kit inv_4 +
inv_8 clock drivers, Q loaded by a kit inv_1 and 2 fF, the cell's supply only): the clock slew at the
cell pin is read from that run's waveform, the load from the kit Liberty.
"""
from __future__ import annotations

from pathlib import Path

from cedar.views import libfile as LF


def _energy(lib, group, kind, slew_ns, load_pf):
    """rise_power / fall_power of an internal_power group at (slew, load), pJ; 0 without that table.
    The point is clamped into the table (the bench's clock edge at the pin, 17 ps, is a little faster
    than the tables' first slew, 18.6 ps): the nearest edge value, not an extrapolation."""
    tabs = group.sub(kind)
    if not tabs:
        return 0.0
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


def implied_energy_fj(lib_path: Path, cell: str, f_hz: float, clk_slew_ns: float, load_pf: float,
                      modes: list[tuple[float, dict, float, float]], clock="CLK", out="Q") -> dict:
    """Energy per input cycle (fJ) from the Liberty.  modes: [(fraction of input cycles, pin state for
    `when`, output rising edges per input cycle, output falling edges per input cycle)].  Returns the
    total and its parts (clock pin, output arcs, load C V^2, leakage)."""
    lib = LF.read(lib_path)
    c = lib.cell(cell)
    vdd = float(lib.get("nom_voltage"))
    unit_pj = 1.0        # our files: internal power tables in pJ (stated in their header)
    clk = c.one("pin", clock)
    q = c.one("pin", out)
    parts = {"clock_pin": 0.0, "output_arcs": 0.0, "load": 0.0, "leakage": 0.0}
    for frac, state, q_rise, q_fall in modes:
        for g in clk.sub("internal_power"):
            if _holds(g.get("when"), state):
                parts["clock_pin"] += frac * (_energy(lib, g, "rise_power", clk_slew_ns, load_pf)
                                              + _energy(lib, g, "fall_power", clk_slew_ns, load_pf)) * unit_pj
        for g in q.sub("internal_power"):
            if g.get("related_pin") == clock and _holds(g.get("when"), state):
                parts["output_arcs"] += frac * (q_rise * _energy(lib, g, "rise_power", clk_slew_ns, load_pf)
                                                + q_fall * _energy(lib, g, "fall_power", clk_slew_ns, load_pf)) * unit_pj
        parts["load"] += frac * q_rise * load_pf * vdd ** 2
    parts["leakage"] = float(c.get("cell_leakage_power")) * 1e-9 / f_hz * 1e12     # nW x period, pJ
    parts = {k: v * 1e3 for k, v in parts.items()}                                    # pJ -> fJ
    return {"total_fJ": sum(parts.values()), **{f"{k}_fJ": v for k, v in parts.items()}}
