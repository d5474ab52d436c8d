"""Liberty delay and transition tables and pin capacitances against a bench of their own.

The Liberty recipes (cedar.views.liberty_div2, liberty_tspc, liberty_dualrail, their bench libbench) and the
Liberty reader / writer (libfile) are not used here, so that a fault in them (an arc filed under the other
edge, a table read across, a unit off by a factor) cannot agree with itself:

- the Liberty text is read by a parser of this module;
- each cell is driven by a stimulus of this module: an ideal PWL clock of the table's 20-80 % slew (the
  single-clock cells and the generator), or the extracted cedar_clkgen3 clocked by such a source (the
  dual-rail cells, whose phase slews are the generator's), an ideal capacitor of the table's load on every
  output, the data inputs as stated per cell (CELLS), each copy on a supply of its own (the energy of each
  clock or phase window, window_energies, which cedar.views.xref_power compares with the file's internal power);
- every output edge after the settling cycles is timed 50 % -> 50 % from the latest edge that one of the
  file's arcs names as a cause of that output direction (related pin and its edge from timing_type /
  timing_sense), transition 20-80 % around it; the mean per arc is the reference;
- each input pin's capacitance is the charge its source (or a 0 V monitor between generator and phase pin)
  delivers over each edge's window, over VDD, with the windows the Liberty headers state (_pin_caps); the
  file's `capacitance` is compared with the mean of the bench's rise and fall.

Each table is compared at its diagonal (index_1[i], index_2[i]) (1 x 3 tables over the load: each load):
cell_rise, cell_fall, rise_transition and fall_transition within docs/spec.md `liberty_xref_tol` of the
reference; so are the pin capacitances.  An arc, table or point the bench did not see, a missing reference or an unreadable file is a
problem, never a pass.

    python -m cedar.views.libxref CELL CORNER --out build/lib/xref/CELL_CORNER.json   (make libxref)
    python -m cedar.views.libxref --check FILE.lib --ref build/lib/xref/CELL_CORNER.json
"""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from cedar import spec
from cedar.char import config as C
from cedar.sim import netlists, ngspice

REPO = Path(__file__).resolve().parents[2]
LIB_DIR = REPO / "views" / "lib"
XREF_DIR = REPO / "build" / "lib" / "xref"
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# How each library cell is driven here.  kind "clock": `clock` from an ideal PWL source of the point's
# slew; kind "phased": the cell's phase pins (PHASE_OF) from the extracted cedar_clkgen3, its CLK an ideal
# PWL of GEN_CLK_SLEW_NS, GEN_EXTRA_PF on each phase.  `toggle`: inputs 1, 0, 1, ..., changed 0.75 period
# after the clock rise (far from the sampling edge) every `toggle_every` cycles (default 1; 2: each state
# is also held over a rising edge that leaves the outputs alone); `invert`: pin -> the pin it is the
# complement of; `hold`: constant inputs.  `skip`: cycles not timed (settling from power-up).  The
# single-clock cells run at 4 ns: an output edge at the slowest slew and heaviest load ends inside the half
# period after its CLK edge (the recipes' energy windows are half periods of 2 ns)
CELLS = {
    "cedar_tspc_div2": dict(kind="clock", period=4.0, cycles=8, skip=2),
    "cedar_sabl_div2": dict(kind="clock", period=4.0, cycles=8, skip=2),
    "cedar_tspc_dff": dict(kind="clock", period=4.0, cycles=8, skip=2, toggle=["D"], toggle_every=2),
    "cedar_tspc_div16": dict(kind="clock", period=4.0, cycles=28, skip=4),
    "cedar_presc23": dict(kind="clock", period=4.0, cycles=10, skip=3, hold={"MC": 1}, cap_toggle=["MC"]),
    "cedar_clkgen3": dict(kind="clock", period=10.0, cycles=3, skip=1, clock_cap="mid"),
    "cedar_tdpl_inv": dict(kind="phased", period=10.0, cycles=4, skip=1, toggle=["A"], invert={"A_B": "A"}),
    "cedar_crtdpl_inv": dict(kind="phased", period=10.0, cycles=4, skip=1, toggle=["A"], invert={"A_B": "A"}),
    "cedar_tdpl_dff": dict(kind="phased", period=10.0, cycles=4, skip=1, toggle=["D"]),
    "cedar_crtdpl_dff": dict(kind="phased", period=10.0, cycles=4, skip=1, toggle=["D"]),
    "cedar_tdpl_div2": dict(kind="phased", period=10.0, cycles=3, skip=1),
    "cedar_crtdpl_div2": dict(kind="phased", period=10.0, cycles=3, skip=1),
}
GEN = "cedar_clkgen3"
GEN_PORTS = ("CLK", "PRE_B", "EVAL", "DIS", "DIS_B")
PHASE_OF = {"PRE_B": "PRE_B", "EVAL": "EVAL", "DIS": "DIS", "DIS_B": "DIS_B", "EQ_B": "DIS_B"}
GEN_CLK_SLEW_NS = 0.0186       # the Liberty headers' generator clock (20-80 %)
GEN_EXTRA_PF = 0.020           # the headers' extra load per phase
DATA_SLEW_NS = 0.0186
SLEW_SPAN = 0.6                # a linear edge's 20-80 % slew is this fraction of its full-swing time
# max time step (ps) per kind; not a divisor of the PWL corners (a step grid landing on one leaves a
# 1e-24 s step, "timestep too small", in ngspice-45)
MAX_STEP_PS = {"clock": 2.0137, "phased": 3.0173}


class XrefError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------- Liberty text
_TOKEN = re.compile(r"""\s*(?:
    (?P<open>[A-Za-z_][\w.]*)\s*\(\s*(?P<gargs>[^()]*?)\s*\)\s*\{ |
    (?P<close>\}) |
    (?P<cname>[A-Za-z_][\w.]*)\s*\((?P<cargs>(?:[^()";]|"[^"]*")*)\)\s*; |
    (?P<aname>[A-Za-z_][\w.]*)\s*:\s*(?P<aval>(?:[^;"]|"[^"]*")*?)\s*;
    )""", re.X)


def parse(text):
    """Liberty text -> nested dict {kind, name, attrs, complex, groups}; any text the grammar does not
    take is an error naming where."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    root = dict(kind="", name="", attrs={}, complex={}, groups=[])
    stack, pos = [root], 0
    while True:
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise XrefError(f"unreadable Liberty text at offset {pos}: {text[pos:pos + 60]!r}")
            break
        pos = m.end()
        if m["open"]:
            g = dict(kind=m["open"], name=m["gargs"].strip().strip('"'), attrs={}, complex={}, groups=[])
            stack[-1]["groups"].append(g)
            stack.append(g)
        elif m["close"]:
            if len(stack) == 1:
                raise XrefError(f"unbalanced '}}' at offset {pos}")
            stack.pop()
        elif m["cname"]:
            stack[-1]["complex"].setdefault(m["cname"], []).append(m["cargs"])
        else:
            stack[-1]["attrs"][m["aname"]] = m["aval"].strip().strip('"')
    if len(stack) != 1:
        raise XrefError("unterminated group at end of file")
    return root


def _numbers(arg):
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", arg.replace('"', " ").replace(",", " "))]


def _groups(g, kind):
    return [c for c in g["groups"] if c["kind"] == kind]


def templates(lib, kind):
    """{name: [(variable, [index] | None)]} of the library's templates of one kind (lu_table_template,
    power_lut_template)."""
    return {t["name"]: [(t["attrs"][f"variable_{i}"],
                         _numbers(t["complex"][f"index_{i}"][0]) if f"index_{i}" in t["complex"] else None)
                        for i in (1, 2) if t["attrs"].get(f"variable_{i}")]
            for t in _groups(lib, kind)}


def table_axes(templ, tab):
    """[(variable, [index])] of one table of a template in `templ` (templates()): the table's own index_i
    before its template's; None where no template has its name."""
    if tab["name"] not in templ:
        return None
    axes = []
    for i, (var, idx) in enumerate(templ[tab["name"]]):
        own = tab["complex"].get(f"index_{i + 1}")
        if own:
            idx = _numbers(own[0])
        if idx is None:
            raise XrefError(f"a table of template {tab['name']!r} has no index_{i + 1}")
        axes.append((var, idx))
    return axes


def table_rows(tab):
    """A table's values, row by row."""
    return [_numbers(r) for r in re.findall(r'"([^"]*)"', ",".join(tab["complex"]["values"]))]


def _library(path):
    """(library group, its one cell group) of a Liberty file whose units are ns and pF."""
    (lib,) = _groups(parse(Path(path).read_text()), "library") or [None]
    if lib is None:
        raise XrefError(f"{path}: no library group")
    if lib["attrs"].get("time_unit") != "1ns":
        raise XrefError(f"{path}: time_unit {lib['attrs'].get('time_unit')!r}, this check reads 1ns")
    cap = [re.sub(r"\s", "", a).lower() for a in lib["complex"].get("capacitive_load_unit", [])]
    if cap != ["1,pf"]:
        raise XrefError(f"{path}: capacitive_load_unit {cap}, this check reads (1,pf)")
    cells = _groups(lib, "cell")
    if len(cells) != 1:
        raise XrefError(f"{path}: {len(cells)} cells, this check reads one")
    return lib, cells[0]


def tables(path):
    """{(pin, related_pin, timing_type, timing_sense, entry): {(slew ns | None, load pF): value ns}} of
    every delay / transition table of the file's one cell, in the file's own units checked to be ns, pF."""
    lib, cell = _library(path)
    templ = templates(lib, "lu_table_template")
    out = {}
    for pin in _groups(cell, "pin"):
        for tg in _groups(pin, "timing"):
            a = tg["attrs"]
            for entry in ENTRIES:
                for tab in _groups(tg, entry):
                    axes = table_axes(templ, tab)
                    if axes is None:
                        raise XrefError(f"{path}: {pin['name']} {entry} uses template {tab['name']!r}, not defined")
                    rows = table_rows(tab)
                    grid = {}
                    for (var, idx) in axes:
                        if var not in ("input_net_transition", "total_output_net_capacitance"):
                            raise XrefError(f"{path}: {pin['name']} {entry}: axis {var!r} not read here")
                    names = [v for v, _ in axes]
                    if len(axes) == 1:
                        if len(rows) != 1 or len(rows[0]) != len(axes[0][1]):
                            raise XrefError(f"{path}: {pin['name']} {entry}: {len(rows)} rows for a 1-axis table")
                        for x, v in zip(axes[0][1], rows[0]):
                            grid[_point(names, [x])] = v
                    else:
                        if len(rows) != len(axes[0][1]) or any(len(r) != len(axes[1][1]) for r in rows):
                            raise XrefError(f"{path}: {pin['name']} {entry}: values not {len(axes[0][1])} x "
                                            f"{len(axes[1][1])}")
                        for x, r in zip(axes[0][1], rows):
                            for y, v in zip(axes[1][1], r):
                                grid[_point(names, [x, y])] = v
                    key = (pin["name"], a.get("related_pin", ""), a.get("timing_type", "combinational"),
                           a.get("timing_sense", ""), entry)
                    if key in out:
                        raise XrefError(f"{path}: two {entry} tables for {key[:4]}")
                    out[key] = grid
    if not out:
        raise XrefError(f"{path}: no delay or transition table")
    return out


def _point(names, xs):
    d = dict(zip(names, xs))
    return (round(d["input_net_transition"], 6) if "input_net_transition" in d else None,
            round(d["total_output_net_capacitance"], 6))


def diagonal(grid):
    """The points compared of one table: (index_1[i], index_2[i]), or every load of a 1-axis table."""
    slews = sorted({s for s, _ in grid if s is not None})
    loads = sorted({c for _, c in grid})
    if not slews:
        return [(None, c) for c in loads]
    if len(slews) != len(loads):
        raise XrefError(f"table axes of {len(slews)} slews and {len(loads)} loads: no diagonal")
    return list(zip(slews, loads))


def cause(timing_type, timing_sense, out_rising):
    """The related pin's edge (True = rising) that an arc names as the cause of an output edge."""
    if timing_type == "rising_edge":
        return True
    if timing_type == "falling_edge":
        return False
    if timing_type in ("combinational", "combinational_rise", "combinational_fall"):
        if timing_sense == "positive_unate":
            return out_rising
        if timing_sense == "negative_unate":
            return not out_rising
    raise XrefError(f"arc of timing_type {timing_type!r} / timing_sense {timing_sense!r}: no single cause edge")


# ---------------------------------------------------------------------------------------------- bench
def _ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    raise XrefError(f"{netlist}: no .subckt {cell}")


def _pex(cell):
    return netlists.netlist(cell, "extracted")


def _pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def ramp(t50, slew, a, b):
    """PWL points of one linear edge from level a to level b through 50 % at t50 (ns), of 20-80 % `slew`."""
    h = slew / SLEW_SPAN / 2
    return [(t50 - h, a), (t50 + h, b)]


def simulate(text, workdir, label, dat):
    """Run one deck in `workdir` and read the table its wrdata writes to `dat`: {column: values}, time in ns
    (a file left by an earlier run is removed first: what is read is this run's)."""
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    f = wd / dat
    if f.exists():
        f.unlink()
    ngspice.run(text, wd, label, log=lambda *_: None)
    head = f.read_text().split("\n", 1)[0].split()
    raw = np.loadtxt(f, skiprows=1)
    col = {h: raw[:, i] for i, h in enumerate(head)}
    col["time"] = col["time"] * 1e9
    return col


def _clock(vdd, slew, period, cycles, t0):
    """An ideal clock: rises (50 %) at t0 + k period, falls half a period later; linear edges of 20-80 %
    `slew` (full swing slew / SLEW_SPAN)."""
    pts = [(0, 0)]
    for k in range(cycles):
        tr = t0 + k * period
        pts += ramp(tr, slew, 0, vdd) + ramp(tr + period / 2, slew, vdd, 0)
    return pts


def _toggle(vdd, period, cycles, t0, every=1):
    """1, 0, 1, ... changing every `every` cycles, each value set 0.75 period after the clock rise of the
    cycle before."""
    lv, pts = 1, [(0, vdd)]
    for k in range(0, cycles, every):
        t = t0 + k * period + 0.75 * period
        pts += ramp(t, DATA_SLEW_NS, lv * vdd, (1 - lv) * vdd)
        lv = 1 - lv
    return pts


def deck(cell, corner, points):
    """One ngspice deck: a copy of the cell (and of the generator for a phased cell) per point."""
    how = CELLS[cell]
    mos, vdd, temp = C.corner(corner)
    ports = _ports(_pex(cell), cell)
    outs = outputs(cell)
    P, n = how["period"], how["cycles"]
    t0 = 0.5 if how["kind"] == "clock" else 1.0
    lines = [f"* {cell} {corner}: Liberty arcs on a bench of cedar.views.libxref",
             f".lib cornerMOSlv.lib {mos}", f".include {_pex(cell)}"]
    if how["kind"] == "phased":
        lines.append(f".include {_pex(GEN)}")
        if tuple(_ports(_pex(GEN), GEN)) != GEN_PORTS + ("VDD", "VSS"):
            raise XrefError(f"{GEN} ports {_ports(_pex(GEN), GEN)}, this bench connects {GEN_PORTS}")
    lines += [f".temp {temp}", ".option method=gear", f"VDD vdd 0 {vdd}"]
    probes, currents = [], {}
    # one copy per point; a cell with `cap_toggle` gets one more at the first point with those inputs
    # toggled instead of held (their capacitance needs edges; its outputs are not timed)
    benches = list(enumerate(points)) + ([(len(points), points[0])] if how.get("cap_toggle") else [])
    for k, (slew, load) in benches:
        cap_copy = k == len(points)
        # each copy on a supply of its own (its charge per clock window: cedar.views.xref_power)
        nets = {p: {"VDD": f"vdd_{k}", "VSS": "0"}.get(p, f"{p.lower()}_{k}") for p in ports}
        lines.append(f"VDD_{k} vdd_{k} 0 {vdd}")
        src = {}                  # input pin -> the 0 V or signal source whose current is the pin's
        if how["kind"] == "clock":
            lines.append(f"VCLK_{k} {nets['CLK']} 0 PWL({_pwl(_clock(vdd, slew, P, n, t0))})")
            src["CLK"] = f"vclk_{k}"
        else:
            lines.append(f"VCLK_{k} gclk_{k} 0 PWL({_pwl(_clock(vdd, GEN_CLK_SLEW_NS, P, n, t0))})")
            g = {q: f"g{q.lower()}_{k}" for q in GEN_PORTS}
            g["CLK"] = f"gclk_{k}"
            lines.append(f"XG_{k} {' '.join(g[q] for q in GEN_PORTS)} vdd 0 {GEN}")
            lines += [f"CG{q}_{k} {g[q]} 0 {GEN_EXTRA_PF}p" for q in GEN_PORTS[1:]]
            for p in ports:
                if p in PHASE_OF:
                    lines.append(f"VM{p}_{k} {g[PHASE_OF[p]]} {nets[p]} 0")
                    src[p] = f"vm{p.lower()}_{k}"
        toggled = how.get("toggle", []) + (how.get("cap_toggle", []) if cap_copy else [])
        for p in toggled:
            lines.append(f"V{p}_{k} {nets[p]} 0 PWL({_pwl(_toggle(vdd, P, n, t0, how.get('toggle_every', 1)))})")
            src[p] = f"v{p.lower()}_{k}"
        for p, q in how.get("invert", {}).items():
            inv = [(t, vdd - v) for t, v in _toggle(vdd, P, n, t0)]
            lines.append(f"V{p}_{k} {nets[p]} 0 PWL({_pwl(inv)})")
            src[p] = f"v{p.lower()}_{k}"
        for p, v in how.get("hold", {}).items():
            if p not in toggled:
                lines.append(f"V{p}_{k} {nets[p]} 0 {v * vdd}")
        lines.append(f"X_{k} {' '.join(nets[p] for p in ports)} {cell}")
        lines += [f"CL{p}_{k} {nets[p]} 0 {load}p" for p in outs]
        probes += [nets[p] for p in ports if p not in ("VDD", "VSS")]
        for p in sorted(src):
            if (k == 0 and p not in how.get("cap_toggle", [])) or (cap_copy and p in how.get("cap_toggle", [])):
                currents[f"i({src[p]})"] = (p, k)
        if not cap_copy:
            currents[f"i(vdd_{k})"] = ("VDD", k)
    tstop = t0 + n * P
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {MAX_STEP_PS[how['kind']]:g}p {tstop}n 0 {MAX_STEP_PS[how['kind']]:g}p",
              "wrdata xref.dat " + " ".join([f"v({x})" for x in probes] + list(currents)),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), t0, currents


def outputs(cell):
    """The cell's output pins: the pins that carry a table in its committed Liberty file."""
    keys = tables(LIB_DIR / f"{cell}_tt.lib")
    return sorted({k[0] for k in keys})


def _cross(t, v, level, rising):
    """Times where v crosses level in the given direction (linear between samples)."""
    a, b = v[:-1], v[1:]
    i = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    return t[i] + (level - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])


def measure(cell, corner, points, workdir, arcs):
    """Run the bench and time every arc of `arcs` ({(pin, related, type, sense)}) at each point:
    {point: {(pin, related, type, sense, entry): [values ns]}}."""
    how = CELLS[cell]
    text, t0, currents = deck(cell, corner, points)
    _, vdd, _ = C.corner(corner)
    col = simulate(text, workdir, f"xref {cell} {corner}", "xref.dat")
    t = col["time"]
    t_from = t0 + how["skip"] * how["period"] - 0.25 * how["period"]
    ports = [p for p in _ports(_pex(cell), cell) if p not in ("VDD", "VSS")]
    got = {}
    for k, pt in enumerate(points):
        net = {p: f"v({p.lower()}_{k})" for p in ports}
        res = got.setdefault(pt, {})
        for pin in sorted({a[0] for a in arcs}):
            vq = col[net[pin]]
            # every edge that an arc names as a cause of this output: an output edge's window ends at the next
            every = np.sort(np.concatenate([_cross(t, col[net[a[1]]], vdd / 2, cause(a[2], a[3], r))
                                            for a in arcs if a[0] == pin for r in (True, False) if _names(a[2], r)]))
            for out_rising in (True, False):
                if not [a for a in arcs if a[0] == pin and _names(a[2], out_rising)]:
                    continue
                causes = _causes(t, col, k, arcs, pin, out_rising, vdd)
                ed = "rise" if out_rising else "fall"
                near = _cross(t, vq, (0.2 if out_rising else 0.8) * vdd, out_rising)
                far = _cross(t, vq, (0.8 if out_rising else 0.2) * vdd, out_rising)
                for tq in _cross(t, vq, vdd / 2, out_rising):
                    before = [c for c in causes if c[0] < tq]
                    if tq < t_from or not before:
                        continue
                    tc, a = before[-1]
                    later = every[every > tq]
                    t_end = later[0] if len(later) else t[-1]
                    res.setdefault(a + (f"cell_{ed}",), []).append(tq - tc)
                    # 20-80 % of a full swing: the edge leaves one rail (beyond 10 %) after its cause and
                    # reaches the other (beyond 90 %) before the next cause; a partial swing (a CRTDPL rail
                    # to or from its equalised level) has no 20-80 % time of its own and is not timed
                    n0, n1 = near[(near >= tc) & (near <= tq)], far[(far >= tq) & (far < t_end)]
                    w0, w1 = (t >= tc) & (t <= tq), (t >= tq) & (t < t_end)
                    if out_rising:
                        full = vq[w0].min() < 0.1 * vdd and vq[w1].max() > 0.9 * vdd
                    else:
                        full = vq[w0].max() > 0.9 * vdd and vq[w1].min() < 0.1 * vdd
                    if full and len(n0) and len(n1):
                        res.setdefault(a + (f"{ed}_transition",), []).append(n1[0] - n0[-1])
                    else:
                        res.setdefault(a + (f"{ed}_transition",), [])
    caps, energy = {}, {}
    for h, (pin, k) in currents.items():
        if pin == "VDD":
            if h not in col:
                raise XrefError(f"{cell} {corner}: the bench wrote no {h}")
            energy[points[k]] = window_energies(t, col, k, outputs(cell), col[h], vdd, t_from, how,
                                                (points[k][0] or 0) / SLEW_SPAN, [p for p in ports if p != "CLK"], arcs)
            continue
        if h not in col:
            raise XrefError(f"{cell} {corner}: the bench wrote no {h}")
        if how["kind"] == "phased":
            rule, full, sign = "mid", DATA_SLEW_NS / SLEW_SPAN, (1 if pin in PHASE_OF else -1)
        elif pin == "CLK":
            rule, full, sign = how.get("clock_cap", "half"), points[0][0] / SLEW_SPAN, -1
        else:
            rule, full, sign = "data", DATA_SLEW_NS / SLEW_SPAN, -1
        caps.update(_pin_caps(t, col[f"v({pin.lower()}_{k})"], col[h], vdd, t0 + 0.5 * how["period"], pin,
                              rule, how["period"], full, sign))
    return got, caps, energy


def _causes(t, col, k, arcs, pin, out_rising, vdd):
    """[(time, arc)], sorted: every edge of copy k that one of `arcs` names as a cause of an `out_rising`
    edge of output `pin` (its related pin's 50 % crossing in the direction the arc's type and sense give).
    An output edge is timed from, and its energy window joined to, the latest one before it."""
    return sorted((tc, a) for a in arcs if a[0] == pin and _names(a[2], out_rising)
                  for tc in _cross(t, col[f"v({a[1].lower()}_{k})"], vdd / 2, cause(a[2], a[3], out_rising)))


def window_energies(t, col, k, outs, i_supply, vdd, t_from, how, ramp, pins, arcs=()):
    """The copy's supply energy per window, grouped by the edge that opens it, the edges (50 % crossings)
    of the outputs and of the driven inputs inside it, and the level of each of `pins` (the signal pins but
    CLK) at its start: [[opening edge, "D+,Q-,..." (sorted; "" none), mean fJ, windows, mean ns, {pin: 0 |
    1}]] of the windows after t_from.  A single-clock cell's window runs from the start of one CLK edge (its
    linear ramp of `ramp` ns, centred on its 50 % point) to the start of the next (the half period after
    the edge, as the Liberty headers state), opened by "rise" or "fall".  A dual-rail cell's runs from one
    50 % crossing of any of its phase pins to the next (as its header states), opened by "PIN rise" / "PIN
    fall"; where an output edge crosses 50 % after the phase edge that follows its cause (the latest edge
    one of the file's `arcs` names, as the delays are timed), the windows from its cause's to its own are
    one, opened by "PIN rise+PIN fall+...": a power tool charges that edge's energy to its arc, wherever
    the current flows.  (cedar.views.xref_power compares them with the energy a power tool adds up.)"""
    if how["kind"] == "clock":            # (start, opened by, 50 % point)
        vc = col[f"v(clk_{k})"]
        edges = sorted([(x - ramp / 2, "rise", x) for x in _cross(t, vc, vdd / 2, True)]
                       + [(x - ramp / 2, "fall", x) for x in _cross(t, vc, vdd / 2, False)])
    else:
        edges = sorted((x, f"{p} {'rise' if r else 'fall'}", x) for p in pins if p in PHASE_OF for r in (True, False)
                       for x in _cross(t, col[f"v({p.lower()}_{k})"], vdd / 2, r))
    launched = []                       # (cause, 50 % crossing) of every output edge an arc names a cause of
    for o in outs if how["kind"] == "phased" else ():
        for rising in (True, False):
            causes = _causes(t, col, k, arcs, o, rising, vdd)
            for tq in _cross(t, col[f"v({o.lower()}_{k})"], vdd / 2, rising):
                before = [c for c in causes if c[0] < tq]
                if before:
                    launched.append((before[-1][0], tq))
    spans, i = [], 0
    while i < len(edges) - 1:
        j = i
        while j < len(edges) - 1 and any(edges[i][0] <= tc < edges[j + 1][0] < tq for tc, tq in launched):
            j += 1
        if j < len(edges) - 1:
            spans.append((edges[i][0], edges[j + 1][0], "+".join(e[1] for e in edges[i:j + 1]), edges[i][2]))
        i = j + 1
    driven = how.get("toggle", []) + list(how.get("invert", {}))
    groups = {}
    for a, b, d, at in spans:
        if at < t_from or any(tc < a < tq <= b for tc, tq in launched):    # settling, or an edge caused before it
            continue
        w = (t >= a) & (t <= b)
        # the supply's current at the window's ends, interpolated: the window is exactly [a, b]
        tw = np.concatenate([[a], t[w], [b]])
        iw = np.concatenate([[np.interp(a, t, i_supply)], i_supply[w], [np.interp(b, t, i_supply)]])
        e_fj = -vdd * np.trapezoid(iw, tw) * 1e-9 * 1e15          # t in ns; current into the source's +
        evs = []
        for o in list(outs) + driven:
            vo = col[f"v({o.lower()}_{k})"]
            for rising, sign in ((True, "+"), (False, "-")):
                x = _cross(t, vo, vdd / 2, rising)
                evs += [o + sign] * int(((x > a) & (x <= b)).sum())
        state = tuple((p, int(np.interp(a, t, col[f"v({p.lower()}_{k})"]) > vdd / 2)) for p in sorted(pins))
        groups.setdefault((d, ",".join(sorted(evs)), state), []).append((e_fj, b - a))
    return [[d, ev, float(np.mean([e for e, _ in v])), len(v), float(np.mean([x for _, x in v])), dict(st)]
            for (d, ev, st), v in sorted(groups.items())]


def _pin_caps(t, v, i, vdd, t_from, pin, rule, P, full, sign):
    """{(pin, 'rise_capacitance' | 'fall_capacitance'): [pF]}: the charge into the pin over an edge's window,
    over VDD, for each edge after t_from whose window lies inside the run.  Windows, as the Liberty headers
    state them per pin: "half" from the start of the edge (its linear ramp of `full` ns) for half a period
    (a clock of the single-clock cells); "data" from `full` before the 50 % point to 0.2 period after it
    (a data input of those cells); "mid" between the mid-points to the neighbouring edges (the generator's
    CLK and every pin of the dual-rail cells).  sign: -1 for a driving source, +1 for a 0 V series monitor."""
    ups, downs = _cross(t, v, vdd / 2, True), _cross(t, v, vdd / 2, False)
    edges = sorted([(x, True) for x in ups] + [(x, False) for x in downs])
    out = {(pin, "rise_capacitance"): [], (pin, "fall_capacitance"): []}
    for j, (te, rising) in enumerate(edges):
        if rule == "half":
            a, b = te - full / 2, te - full / 2 + P / 2
        elif rule == "data":
            a, b = te - full, te + 0.2 * P
        elif rule == "mid":
            if j == 0 or j == len(edges) - 1:
                continue
            a, b = (edges[j - 1][0] + te) / 2, (te + edges[j + 1][0]) / 2
        else:
            raise XrefError(f"unknown capacitance window {rule!r}")
        if te < t_from or b > t[-1]:
            continue
        w = (t >= a) & (t <= b)
        q = sign * np.trapezoid(i[w], t[w]) * 1e-9             # C (t in ns)
        out[(pin, "rise_capacitance" if rising else "fall_capacitance")].append((q if rising else -q) / vdd * 1e12)
    return out


def _names(timing_type, out_rising):
    """Whether an arc of this timing_type can time an output edge of this direction."""
    return not ((timing_type == "combinational_rise" and not out_rising) or
                (timing_type == "combinational_fall" and out_rising))


def reference(cell, corner, workdir, lib=None):
    """Measure every arc of the committed Liberty (or `lib`) at each table's diagonal points:
    {"cell", "corner", "points": [[slew, load], ...], "values": [[pin, related, type, sense, entry,
    slew, load, mean ns, n], ...]}."""
    if cell not in CELLS:
        raise XrefError(f"no bench for {cell!r} here: known {', '.join(CELLS)}")
    C.corner(corner)                        # an unknown corner is an error naming the known ones
    tabs = tables(lib or LIB_DIR / f"{cell}_{corner}.lib")
    points = sorted({p for g in tabs.values() for p in diagonal(g)}, key=lambda p: (p[1], p[0] or 0))
    arcs = sorted({k[:4] for k in tabs})
    got, caps, energy = measure(cell, corner, points, workdir, arcs)
    values = []
    for (pin, entry), cs in sorted(caps.items()):
        values.append([pin, "", "", "", entry, None, None, float(np.mean(cs)) if cs else None, len(cs)])
    for pt, res in got.items():
        for key, vs in sorted(res.items()):
            # None: every such edge was a partial swing (not through both 20 % and 80 % within its window)
            values.append(list(key) + [pt[0], pt[1], float(np.mean(vs)) if vs else None, len(vs)])
    windows = [[pt[0], pt[1]] + w for pt, ws in energy.items() for w in ws]
    return dict(cell=cell, corner=corner, points=[list(p) for p in points], values=values, windows=windows)


def pin_capacitances(path):
    """{(pin, '', '', '', 'capacitance' | 'rise_capacitance' | 'fall_capacitance'): pF} of every input pin."""
    out = {}
    for pin in _groups(_library(path)[1], "pin"):
        if pin["attrs"].get("direction") != "input":
            continue
        for entry in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if entry not in pin["attrs"]:
                raise XrefError(f"{path}: input {pin['name']} has no {entry}")
            out[(pin["name"], "", "", "", entry)] = float(pin["attrs"][entry])
    return out


def check(lib_path, ref, tol=None):
    """Problems of a Liberty file against a reference (from `reference`): every table of the file at each
    of its diagonal points within `tol` (the specification's) of the bench; an entry the bench has no
    value for is a problem."""
    tol = spec.value("liberty_xref_tol") if tol is None else tol
    if not ref or not ref.get("values"):
        raise XrefError("reference holds no value")
    have = {(tuple(v[:5]), v[5], v[6]): v[7] for v in ref["values"]}
    problems = []
    for key, v in pin_capacitances(lib_path).items():
        pin, entry = key[0], key[4]
        k = (key, None, None)
        if entry == "capacitance":
            r, r2 = have.get(((pin, "", "", "", "rise_capacitance"), None, None)), \
                have.get(((pin, "", "", "", "fall_capacitance"), None, None))
            r = (r + r2) / 2 if r is not None and r2 is not None else None
        else:
            r = have.get(k)
        if r is None:
            problems.append(f"{pin} {entry}: no bench value (the bench gave the pin no edge)")
        elif not r > 0 or abs(v / r - 1) > tol:
            problems.append(f"{pin} {entry}: Liberty {v:.5g} pF, bench {r:.5g} pF ({(v / r - 1) * 100:+.1f} %)")
    for key, grid in tables(lib_path).items():
        for pt in diagonal(grid):
            k = (key, pt[0], pt[1])
            r = have.get(k)
            if r is None:
                problems.append(f"{'/'.join(key[:2])} {key[2]} {key[4]} at {pt}: "
                                + ("not compared: on the bench every such edge is a partial swing (not through "
                                   "both 20 % and 80 % between its cause and the next)" if k in have
                                   else "no bench value (the bench saw no such edge)"))
                continue
            v = grid[pt]
            if not r > 0 or abs(v / r - 1) > tol:
                problems.append(f"{'/'.join(key[:2])} {key[2]} {key[4]} at {pt}: Liberty {v:.5g} ns, "
                                f"bench {r:.5g} ns ({(v / r - 1) * 100:+.1f} %)")
    return problems


def bench_main(argv, doc, reference, check, tag, count):
    """The command line of a bench module: CELL CORNER --out FILE runs reference() and writes its JSON (in
    place only once whole); --check LIB --ref JSON prints check()'s problems (exit 1 if any)."""
    import argparse
    ap = argparse.ArgumentParser(description=doc.split("\n")[0])
    ap.add_argument("cell", nargs="?")
    ap.add_argument("corner", nargs="?")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--check", type=Path, help="a Liberty file to compare with --ref")
    ap.add_argument("--ref", type=Path)
    a = ap.parse_args(argv)
    if a.check:
        if not a.ref:
            ap.error("--check needs --ref")
        probs = check(a.check, json.loads(a.ref.read_text()))
        for p in probs:
            print(f"{a.check.name}: {p}")
        print(f"{a.check.name}: {len(probs)} problem(s)")
        return 1 if probs else 0
    if not (a.cell and a.corner and a.out):
        ap.error("CELL CORNER --out FILE")
    C.corner(a.corner)
    t = time.time()
    ref = reference(a.cell, a.corner, a.out.with_suffix(""))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = a.out.with_suffix(".tmp")
    tmp.write_text(json.dumps(ref, indent=1) + "\n")
    tmp.replace(a.out)
    print(f"[{tag}] {a.cell} {a.corner}: {count(ref)} ({time.time() - t:.0f} s)")
    return 0


def main(argv=None):
    return bench_main(argv, __doc__, reference, check, "xref", lambda ref: f"{len(ref['values'])} values at {len(ref['points'])} points")


if __name__ == "__main__":
    sys.exit(main())
