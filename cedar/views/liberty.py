"""Small Liberty reader: groups, attributes, NLDM table lookup (bilinear, inside the table only).

    lib = read(path); cell = lib.cell("cedar_tspc_div2")
    arc_delay(lib, "cedar_tspc_div2", "Q", "CLK", slew_ns=0.05, load_pf=0.005) -> {"rise": ns, "fall": ns}
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, object] = field(default_factory=dict)   # simple: str; complex: list[list[str]]
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        s = self.sub(kind, name)
        if len(s) != 1:
            raise KeyError(f"{self.kind}({','.join(self.args)}): {len(s)} groups {kind}({name or ''})")
        return s[0]

    def get(self, key: str, default=None):
        v = self.attrs.get(key, default)
        return v.strip('"') if isinstance(v, str) else v

    def cell(self, name: str) -> "Group":
        return self.one("cell", name)


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def parse(text: str) -> Group:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    toks = _TOKEN.findall(text)
    pos = 0

    def args_until_close():
        nonlocal pos
        out, cur = [], ""
        while toks[pos] != ")":
            t = toks[pos]
            if t == ",":
                out.append(cur)
                cur = ""
            else:
                cur = (cur + " " + t).strip() if cur else t
            pos += 1
        pos += 1
        if cur or out:
            out.append(cur)
        return [a.strip('"') for a in out]

    def body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] not in (";", "}") and not (toks[pos + 1:pos + 2] == [":"]):
                    val.append(toks[pos])
                    pos += 1
                if toks[pos] == ";":
                    pos += 1
                g.attrs[name] = " ".join(val)
            elif toks[pos] == "(":
                pos += 1
                a = args_until_close()
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(name, a)
                    g.groups.append(child)
                    body(child)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, []).append(a)
            else:
                raise ValueError(f"Liberty parse error near token {pos}: {toks[pos - 3:pos + 3]}")

    root = Group("root", [])
    body(root)
    libs = root.sub("library")
    if len(libs) != 1:
        raise ValueError("no single library group")
    return libs[0]


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def _unit(s: str, base: dict) -> float:
    m = re.match(r"\s*([\d.]*)\s*([a-zA-Z]+)", s.strip('"'))
    return float(m.group(1) or 1) * base[m.group(2).lower()]


def time_unit_ns(lib: Group) -> float:
    return _unit(lib.get("time_unit", "1ns"), {"ns": 1.0, "ps": 1e-3, "us": 1e3})


def cap_unit_pf(lib: Group) -> float:
    c = lib.get("capacitive_load_unit")
    if not c:
        return 1.0
    v, u = c[0]
    return float(v) * {"pf": 1.0, "ff": 1e-3}[u.strip().lower()]


def _floats(s: str) -> list[float]:
    return [float(x) for x in re.split(r"[\s,]+", s.strip().strip('"')) if x]


def table_lookup(lib: Group, table: Group, slew_ns: float, load_pf: float) -> float:
    """Value of an NLDM table at (input slew, output load), in ns; bilinear inside the table,
    error outside it (no extrapolation)."""
    tmpl = lib.one("lu_table_template", table.args[0]) if table.args and table.args[0] != "scalar" else None
    values = [_floats(row) for row in table.attrs["values"][0]]
    if tmpl is None:
        return values[0][0] * time_unit_ns(lib)
    tu, cu = time_unit_ns(lib), cap_unit_pf(lib)
    axes = {}
    for i in (1, 2):
        var = tmpl.get(f"variable_{i}")
        if var is None:
            continue
        idx = table.attrs.get(f"index_{i}") or tmpl.attrs.get(f"index_{i}")
        pts = _floats(idx[0][0])
        if var in ("input_net_transition", "input_transition_time"):
            axes[i] = ([p * tu for p in pts], slew_ns, var)
        elif var == "total_output_net_capacitance":
            axes[i] = ([p * cu for p in pts], load_pf, var)
        else:
            raise ValueError(f"table variable {var} not supported")

    def bracket(pts, x, var):
        if not (pts[0] - 1e-12 <= x <= pts[-1] + 1e-12):
            raise ValueError(f"{var} {x} outside the table [{pts[0]}, {pts[-1]}]: no extrapolation")
        for k in range(len(pts) - 1):
            if pts[k] <= x <= pts[k + 1]:
                return k, (x - pts[k]) / (pts[k + 1] - pts[k]) if pts[k + 1] > pts[k] else 0.0
        return len(pts) - 1, 0.0

    if 2 not in axes:
        pts, x, var = axes[1]
        flat = values[0] if len(values) == 1 else [r[0] for r in values]
        k, f = bracket(pts, x, var)
        v = flat[k] if f == 0 else flat[k] * (1 - f) + flat[k + 1] * f
        return v * tu
    (p1, x1, v1), (p2, x2, v2) = axes[1], axes[2]
    i, fi = bracket(p1, x1, v1)
    j, fj = bracket(p2, x2, v2)
    g = lambda a, b: values[min(a, len(p1) - 1)][min(b, len(p2) - 1)]
    v = (g(i, j) * (1 - fi) * (1 - fj) + g(i + 1, j) * fi * (1 - fj)
         + g(i, j + 1) * (1 - fi) * fj + g(i + 1, j + 1) * fi * fj)
    return v * tu


def arc_delay(lib: Group, cell: str, out_pin: str, related: str, slew_ns: float, load_pf: float,
              timing_types=("rising_edge",)) -> dict[str, float]:
    """{'rise': ns, 'fall': ns} of the cell_rise / cell_fall tables of the arc related -> out_pin."""
    c = lib.cell(cell)
    pin = c.one("pin", out_pin)
    arcs = [t for t in pin.sub("timing") if t.get("related_pin") == related
            and t.get("timing_type", "combinational") in timing_types]
    if len(arcs) != 1:
        raise KeyError(f"{cell}: {len(arcs)} timing arcs {related} -> {out_pin} of type {timing_types}")
    t = arcs[0]
    return {"rise": table_lookup(lib, t.one("cell_rise"), slew_ns, load_pf),
            "fall": table_lookup(lib, t.one("cell_fall"), slew_ns, load_pf)}


# =====================================================================================
# Generator: python -m cedar.views.liberty [--corners tt ss] [cell ...]
#   writes views/lib/<cell>_<corner>.lib from ngspice runs on build/<cell>/pex/<cell>.pex.spice
# =====================================================================================
import datetime as _dt
import os as _os
import subprocess as _sp

from cedar.sim import ngspice, wave
import sys as _sys
import time as _time

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases"
LIB_DIR = REPO / "views" / "lib"
WORK = REPO / "build" / "lib"
PDK_ROOT = Path(_os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CORNERS = {"tt": ("mos_tt", 1.20, 27.0), "ss": ("mos_ss", 1.08, 125.0)}

# NLDM axes (bench settings, not results): three points each taken from the kit's
# TIMING_DELAY_7x7ds1 axes (input transition 20-80 % in ns, output load in pF).
SLEWS = [0.0186, 0.0966, 0.3294]
LOADS = [0.001, 0.0234, 0.0648]
SLEW_LO, SLEW_HI = 0.2, 0.8
EDGE_MIN_SLOPE = 0.02e9   # 2 % of VDD per ns: slower than this, an output is holding its level
TD_NS = 0.2             # first clock edge
TMAX_TABLE_NS = 0.002   # max time step of the table runs
TMAX_DETUNE = 1.0068    # see Bench.deck
CHECK_WARM, CHECK_CYC = 4, 16     # divide check: cycles ignored, cycles that must divide
BISECT_RATIO = 1.02     # min period / pulse width resolved to 2 %
MINPER_LOAD_PF = 0.005  # load on Q during the period / pulse-width search (same as the Verilog specify point)

# kind: div2 = clocked toggle (Q); clkgen = CLK -> phases; passive = pin caps + leakage only
SPECS = {
    "cedar_tspc_div2": dict(kind="div2", half_ns=2.0),
    "cedar_sabl_div2": dict(kind="div2", half_ns=2.0),
}
# not yet characterised (no recipe): cedar_clkgen3 (CLK -> phase arcs), cedar_tdpl_inv and
# cedar_crtdpl_inv (pin capacitances, leakage), cedar_tspc_dff (setup/hold), cedar_tspc_div16,
# cedar_presc23, cedar_presc23_ctl: main() names them on every run.


def _subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        p = line.split()
        if len(p) > 1 and p[0].lower() == ".subckt" and p[1] == cell:
            return p[2:]
    raise RuntimeError(f"no .subckt {cell} in {netlist}")


def _pex(cell: str) -> Path:
    p = REPO / "build" / cell / "pex" / f"{cell}.pex.spice"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run `make pex` (the Liberty is made from the extracted netlist only)")
    return p


class Bench:
    """One cell, one corner: renders tests/cases/lib_<kind>.cir with a list of runs."""

    def __init__(self, cell, corner, log=print, workdir=None):
        self.cell, self.corner, self.log = cell, corner, log
        self.spec = SPECS[cell]
        self.moslib, self.vdd, self.temp = CORNERS[corner]
        self.netlist = _pex(cell)
        self.ports = _subckt_ports(self.netlist, cell)
        self.wd = Path(workdir or WORK / cell / corner).resolve()
        self.tag = f"{cell} {corner}"

    def deck(self, template, runs, outs, extra="", inst=None):
        """Master deck: one ngspice session that `source`s one rendered circuit per run (numeric
        .param values) and writes its data.  (alter/alterparam of the PULSE source between runs gave
        'timestep too small' at clock breakpoints in ngspice-45; a fresh circuit per run does not.)"""
        conn = {"VDD": "vdd_dut", "VSS": "vss"}
        inst = inst or f"XDUT {' '.join(conn.get(p, p.lower()) for p in self.ports)} {self.cell}"
        t = (CASES / template).read_text()
        subs = {"@CELL@": self.cell, "@CORNER@": self.corner, "@MOSLIB@": self.moslib,
                "@VDD@": f"{self.vdd:g}", "@TEMP@": f"{self.temp:g}", "@NETLIST@": str(self.netlist),
                "@TD@": f"{TD_NS}n", "@EXTRA@": extra, "@DUT_INST@": inst}
        for k, v in subs.items():
            t = t.replace(k, v)
        circ = t
        lines = [f"* master deck of {self.cell} {self.corner}: circuits run_*.cir, one per run", ".control",
                 "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
        for r in runs:
            p = r["params"]
            c = circ.replace("@CLK_PWL@", r.get("pwl") or _pwl(p, r["tstop"], self.vdd))   # explicit clock PWL if given
            c = c.replace("\n.param ", "\n.param " + " ".join(f"{k}={v:.6g}" for k, v in p.items()) + " ", 1)
            (self.wd / f"run_{r['name']}.cir").write_text(c)
            # max step made incommensurate with the clock breakpoints: a step grid landing on a
            # breakpoint left a 1e-24 s step ('timestep too small') in ngspice-45
            tm = r["tmax"] * TMAX_DETUNE
            lines += [f"source run_{r['name']}.cir",
                      f"tran {tm:.6g} {r['tstop']:.6g} 0 {tm:.6g}",
                      f"wrdata {r['name']}.dat {' '.join(outs)}",
                      f"echo \"PROGRESS {r['label']}\"", "remcirc", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, template, runs, outs, sub=".", **kw):
        wd = self.wd / sub
        self.wd, old = wd, self.wd
        try:
            wd.mkdir(parents=True, exist_ok=True)
            for f in wd.glob("*.dat"):
                f.unlink()
            ngspice.run(self.deck(template, runs, outs, **kw), wd, self.tag, log=self.log)
            return {r["name"]: wave.load(wd / f"{r['name']}.dat") for r in runs}
        finally:
            self.wd = old


def _pwl(p, tstop, vdd):
    """Clock PWL: low until td, edges of length tr, high th and low tl measured at 50 %."""
    tr, th, tl, td = p["tr"], p["th"], p["tl"], TD_NS * 1e-9
    pts, t = [(0.0, 0.0)], td
    while t < tstop:
        pts += [(t, 0.0), (t + tr, vdd), (t + th, vdd), (t + th + tr, 0.0)]
        t += th + tl
    pts.append((max(tstop, t) + tr, 0.0)) if pts[-1][1] == 0.0 else None
    return " ".join(f"{a:.9g} {b:g}" for a, b in pts)


def _edge_run(name, label, slew_ns, th_ns, tl_ns, cl_pf, ncyc, tmax_ns):
    tr = slew_ns / (SLEW_HI - SLEW_LO)
    return dict(name=name, label=label, tmax=tmax_ns * 1e-9, tstop=(TD_NS + (ncyc - 0.05) * (th_ns + tl_ns)) * 1e-9,   # off the breakpoints
                params=dict(tr=tr * 1e-9, th=th_ns * 1e-9, tl=tl_ns * 1e-9, cl=cl_pf * 1e-12))


def _transition(t, v, t50, vdd, rising):
    """20-80 % transition time (ns) of the edge of v through 50 % at t50.  The edge starts at the last
    turning point of v before t50.  An edge that starts inside the 20-80 band (a CRTDPL output leaves
    its equalised level, about 0.6-0.7 VDD) has no 80 % (20 %) crossing of its own: its transition is
    the time from its start to the far threshold, scaled linearly to the 20-80 % swing."""
    import numpy as np
    t, v = np.asarray(t), np.asarray(v)
    i = int(np.searchsorted(t, t50))
    s = min(max(i - 1, 0), len(v) - 1)
    # back from t50 while v still moves towards the edge's direction faster than EDGE_MIN_SLOPE: the
    # edge starts where v was flat (a held or equalised level) or turned
    sgn = 1.0 if rising else -1.0
    while s > 0 and sgn * (v[s] - v[s - 1]) > EDGE_MIN_SLOPE * vdd * (t[s] - t[s - 1]):
        s -= 1
    near, far = (SLEW_LO, SLEW_HI) if rising else (SLEW_HI, SLEW_LO)
    c_far = wave.crossings(t, v, far * vdd, rising)
    c_far = c_far[c_far > t50]
    if not len(c_far):
        raise ValueError(f"edge at {t50:.4e} s never reaches {far * 100:.0f} % VDD")
    t_far = c_far[0]
    c_near = wave.crossings(t[s:i + 1], v[s:i + 1], near * vdd, rising)
    if len(c_near):
        return (t_far - c_near[-1]) * 1e9
    v0 = v[s]
    swing = abs(far - near) * vdd
    return (t_far - t[s]) * swing / abs(far * vdd - v0) * 1e9


def _next_cross(t, v, level, after, rising=None):
    cs = []
    for r in ((True, False) if rising is None else (rising,)):
        c = wave.crossings(t, v, level, r)
        c = c[c > after]
        if len(c):
            cs.append((c[0], r))
    if not cs:
        return None, None
    return min(cs)


# ---------------------------------------------------------------- divide-by-two cells
def div_check(d, T_ns, th_ns, vdd, out="v(q)", warm=CHECK_WARM, ncyc=CHECK_CYC):
    """Pass if Q, sampled 0.9 period after each rising CLK (50 %), is a valid level (<20 % or >80 %
    VDD) that alternates, for ncyc cycles after warm cycles (the criterion of cedar.char)."""
    import numpy as np
    t, clk, q = d["time"], d["v(clk)"], d[out]
    e = wave.crossings(t, clk, 0.5 * vdd, True)
    if len(e) < warm + ncyc + 1:
        return False
    ts = e[warm:warm + ncyc + 1] + 0.9 * T_ns * 1e-9
    qs = np.interp(ts, t, q)
    bits = np.where(qs < 0.2 * vdd, 0, np.where(qs > 0.8 * vdd, 1, -1))
    return bool((bits >= 0).all() and (np.diff(bits) != 0).all())


def _bisect(b: Bench, what, good, bad, mk, check):
    """Geometric bisection between a passing value `good` and a failing `bad` (ns) to BISECT_RATIO."""
    n = 0
    while good / bad > BISECT_RATIO:
        mid = (good * bad) ** 0.5
        n += 1
        run = mk(mid, f"{what} step {n}: {mid:.4f} ns")
        d = b.run("lib_div2.cir", [run], ["v(clk)", "v(q)"], sub=f"bisect_{what}")[run["name"]]
        if check(d, mid):
            good = mid
        else:
            bad = mid
        b.log(f"[{b.tag}] {what} {mid:.4f} ns {'pass' if good == mid else 'fail'}")
    return good, bad, n


def characterise_div2(b: Bench, slews=SLEWS, loads=LOADS, search=True):
    import numpy as np
    SLEWS, LOADS = slews, loads
    vdd, half = b.vdd, b.spec["half_ns"]
    T = 2 * half
    ncyc = 4
    runs = []
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS):
            runs.append(_edge_run(f"tab_{i}_{j}", f"CLK->Q table slew {s} ns load {c} pF", s, half, half, c, ncyc,
                                  TMAX_TABLE_NS))
    data = b.run("lib_div2.cir", runs, ["v(clk)", "v(q)", "i(vdut)", "i(vclk)"], sub="table")
    shape = (len(slews), len(loads))
    tab = {k: np.zeros(shape) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "e_rise", "e_fall", "e_clkfall")}
    caps_r, caps_f, leak_states = [], [], {}
    for i, s in enumerate(SLEWS):
        tr = s / (SLEW_HI - SLEW_LO)
        for j, c in enumerate(LOADS):
            d = data[f"tab_{i}_{j}"]
            t, clk, q = d["time"], d["v(clk)"], d["v(q)"]
            idd, iclk = -d["i(vdut)"], -d["i(vclk)"]
            er = wave.crossings(t, clk, 0.5 * vdd, True)
            ef = wave.crossings(t, clk, 0.5 * vdd, False)
            if len(er) != ncyc:
                raise RuntimeError(f"{b.tag}: {len(er)} rising clock edges, expected {ncyc}")
            got = {}
            for k in range(1, ncyc):         # first edge: Q from the operating point, skipped
                tq, rising = _next_cross(t, q, 0.5 * vdd, er[k])
                if tq is None or tq > er[k] + half * 1e-9:
                    raise RuntimeError(f"{b.tag}: Q did not switch within half a period after CLK edge {k} "
                                       f"(slew {s}, load {c}); see {b.wd}/table")
                key = "rise" if rising else "fall"
                w0, w1 = er[k] - 0.5 * tr * 1e-9, er[k] + (half - 0.5 * tr) * 1e-9
                wf0, wf1 = w1, w1 + half * 1e-9
                got.setdefault(key, (tq - er[k], _transition(t, q, tq, vdd, rising),
                                     vdd * wave.integrate(t, idd, w0, w1), vdd * wave.integrate(t, idd, wf0, min(wf1, t[-1]))))
                if i == 0 and j == 0:
                    caps_r.append(wave.integrate(t, iclk, w0, w1) / vdd)
                    caps_f.append(-wave.integrate(t, iclk, wf0, min(wf1, t[-1])) / vdd)
                    # quiet windows: last 10 % of each half period -> leakage per state (CLK, Q)
                    qv = 1 if rising else 0
                    leak_states[(1, qv)] = vdd * wave.integrate(t, idd, w1 - 0.1 * half * 1e-9, w1) / (0.1 * half * 1e-9)
                    if wf1 <= t[-1]:
                        leak_states[(0, qv)] = vdd * wave.integrate(t, idd, wf1 - 0.1 * half * 1e-9, wf1) / (0.1 * half * 1e-9)
            if set(got) != {"rise", "fall"}:
                raise RuntimeError(f"{b.tag}: Q did not both rise and fall (slew {s}, load {c})")
            tab["cell_rise"][i, j], tab["rise_transition"][i, j], tab["e_rise"][i, j], ef_r = got["rise"]
            tab["cell_fall"][i, j], tab["fall_transition"][i, j], tab["e_fall"][i, j], ef_f = got["fall"]
            tab["e_clkfall"][i, j] = 0.5 * (ef_r + ef_f)
    for k in ("cell_rise", "cell_fall"):
        tab[k] *= 1e9
    leak = float(np.mean(list(leak_states.values())))
    if len(leak_states) != 4:
        raise RuntimeError(f"{b.tag}: leakage states {sorted(leak_states)} (need 4)")
    cl = np.array(LOADS)[None, :] * 1e-12
    win = (half - 0.0) * 1e-9    # energy window length: leakage over it is removed
    # internal energy (pJ): supply energy in the edge's window minus leakage, minus the load's C*VDD^2
    # for a rising Q (charged from VDD); Liberty adds 1/2 C VDD^2 per output transition itself.
    ipow = {"rise": (tab["e_rise"] - leak * win - cl * vdd ** 2) * 1e12,
            "fall": (tab["e_fall"] - leak * win) * 1e12,
            "clk_fall": (tab["e_clkfall"][:, 0] - leak * win) * 1e12}
    res = dict(kind="div2", tables=tab, ipow=ipow, leak_states=leak_states, leak=leak,
               cap_rise=float(np.mean(caps_r)) * 1e12, cap_fall=float(np.mean(caps_f)) * 1e12)
    if not search:
        return res

    # ---- min period / min pulse widths: bisection, one short ngspice run per step
    s0 = SLEWS[0]
    ncheck = CHECK_WARM + CHECK_CYC + 1

    def per_run(P, label):
        return _edge_run("chk", f"min_period {label}", s0, P / 2, P / 2, MINPER_LOAD_PF, ncheck, P / 100)

    def hi_run(W, label):
        return _edge_run("chk", f"min_pulse_width_high {label}", s0, W, half, MINPER_LOAD_PF, ncheck,
                         min(W, half) / 50)

    def lo_run(W, label):
        return _edge_run("chk", f"min_pulse_width_low {label}", s0, half, W, MINPER_LOAD_PF, ncheck,
                         min(W, half) / 50)

    floor = s0 / (SLEW_HI - SLEW_LO)     # a pulse cannot be shorter than one edge
    per, per_bad, n1 = _bisect(b, "min_period", T, 2 * floor, per_run, lambda d, P: div_check(d, P, P / 2, vdd))
    wh, wh_bad, n2 = _bisect(b, "min_pulse_width_high", half, floor, hi_run,
                             lambda d, W: div_check(d, W + half, W, vdd))
    wl, wl_bad, n3 = _bisect(b, "min_pulse_width_low", half, floor, lo_run,
                             lambda d, W: div_check(d, W + half, half, vdd))
    for what, bad in (("min_period", per_bad), ("min_pulse_width_high", wh_bad), ("min_pulse_width_low", wl_bad)):
        if bad <= floor * (1 + 1e-9) * (2 if what == "min_period" else 1):
            raise RuntimeError(f"{b.tag}: {what} search never failed (lower end {bad} ns passes)")
    res.update(min_period=per, min_period_fail=per_bad, mpw_high=wh, mpw_low=wl,
               bisect_steps=n1 + n2 + n3)
    return res


# ---------------------------------------------------------------- Liberty text
def _fmt(x):
    return f"{x:.5g}"


def _row(vals):
    return '"' + ", ".join(_fmt(v) for v in vals) + '"'


def _table(kind, tmpl, vals, ind="        "):
    import numpy as np
    vals = np.atleast_2d(vals)
    rows = (", \\\n" + ind + "  ").join(_row(r) for r in vals)
    return [f"{ind}{kind} ({tmpl}) {{", f"{ind}  values ( \\", f"{ind}  {rows} );", f"{ind}}}"]


def _area(cell):
    from cedar.views import lef
    a = lef.abstract(cell)
    w, h = a["size"]
    return w * h * a["dbu"] ** 2       # dbu in um: area in um2 from the layout boundary


HEADER_MODEL = {
    "div2": ("Modelled: CLK->Q rising_edge arc (NLDM cell_rise/cell_fall, rise/fall_transition), internal "
             "power (Q edges on the rising CLK; CLK pin: energy of the falling CLK edge), CLK pin "
             "capacitance, leakage per state (CLK, Q) and mean, ff group (divide-by-two: next_state = "
             "IQN), CLK min_period and min_pulse_width_high/low.  Not modelled: no data input, so no "
             "setup/hold; no reset (the state after power-up is unknown, as in the Verilog model); "
             "output-to-output or noise data; the internal nodes are dynamic (no hold-time limit on "
             "a stopped clock is stated).",),
}


def write_liberty(cell, corner, res, bench_desc, path):
    import numpy as np
    moslib, vdd, temp = CORNERS[corner]
    b = res
    name = f"{cell}_{corner}"
    date = res["date"]
    L = ["/* " + "\n   ".join([
        f"{cell} at {corner}: {moslib}, {vdd:g} V, {temp:g} C.",
        f"Generated by cedar/views/liberty.py on {date} with ngspice ({res['ngspice']}) on the",
        f"EXTRACTED netlist build/{cell}/pex/{cell}.pex.spice (klayout-pex 2.5D, kit PSP models).",
        *bench_desc,
        *HEADER_MODEL[res["kind"]],
        "Every number below comes from these simulations (axes: bench settings, 3 points each taken",
        "from the kit's 7x7 axes). Do not edit: python -m cedar.views.liberty " + cell]) + " */",
         f"library ({name}) {{",
         "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
         '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1,pf);", '  pulling_resistance_unit : "1kohm";',
         "  /* internal_power tables in pJ (capacitive_load_unit x voltage_unit^2) */",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         f"  slew_lower_threshold_pct_rise : {SLEW_LO * 100:g};", f"  slew_lower_threshold_pct_fall : {SLEW_LO * 100:g};",
         f"  slew_upper_threshold_pct_rise : {SLEW_HI * 100:g};", f"  slew_upper_threshold_pct_fall : {SLEW_HI * 100:g};",
         "  slew_derate_from_library : 1;",
         "  nom_process : 1;", f"  nom_temperature : {temp:g};", f"  nom_voltage : {vdd:g};",
         f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
         f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {temp:g};",
         f"    voltage : {vdd:g};", "    tree_type : balanced_tree;", "  }",
         f"  default_operating_conditions : {name};",
         "  lu_table_template (cedar_delay_3x3) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_row(SLEWS)});",
         f"    index_2 ({_row(LOADS)});", "  }",
         "  power_lut_template (cedar_power_3x3) {", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_row(SLEWS)});",
         f"    index_2 ({_row(LOADS)});", "  }",
         "  power_lut_template (cedar_power_3) {", "    variable_1 : input_transition_time;",
         f"    index_1 ({_row(SLEWS)});", "  }",
         f"  cell ({cell}) {{",
         f"    area : {_fmt(res['area'])};",
         f"    cell_leakage_power : {_fmt(res['leak'] * 1e9)};"]
    for when, p in res["leak_when"]:
        L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_fmt(p * 1e9)};", "    }"]
    L += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
          "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    L += res["body"]
    L += ["  }", "}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")


def body_div2(r):
    t = r["tables"]
    L = ["    ff (IQ, IQN) {", '      clocked_on : "CLK";', '      next_state : "IQN";', "    }",
         "    pin (CLK) {", "      direction : input;", "      clock : true;",
         f"      capacitance : {_fmt(0.5 * (r['cap_rise'] + r['cap_fall']))};",
         f"      rise_capacitance : {_fmt(r['cap_rise'])};", f"      fall_capacitance : {_fmt(r['cap_fall'])};",
         f"      min_period : {_fmt(r['min_period'])};",
         "      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;",
         "        rise_constraint (scalar) {", f'          values ("{_fmt(r["mpw_high"])}");', "        }",
         "        fall_constraint (scalar) {", f'          values ("{_fmt(r["mpw_low"])}");', "        }",
         "      }",
         "      internal_power () {"]
    L += _table("fall_power", "cedar_power_3", [r["ipow"]["clk_fall"]])
    L += ["      }", "    }",
          "    pin (Q) {", "      direction : output;", '      function : "IQ";',
          f"      max_capacitance : {_fmt(LOADS[-1])};",
          "      timing () {", '        related_pin : "CLK";', "        timing_type : rising_edge;"]
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(k, "cedar_delay_3x3", t[k])
    L += ["      }", "      internal_power () {", '        related_pin : "CLK";']
    L += _table("rise_power", "cedar_power_3x3", r["ipow"]["rise"])
    L += _table("fall_power", "cedar_power_3x3", r["ipow"]["fall"])
    L += ["      }", "    }"]
    return L


def bench_desc_div2(cell, r):
    return [f"Bench tests/cases/lib_div2.cir: CLK from an ideal PWL source (linear edges, 20-80 % slew",
            f"= index_1), Q loaded by an ideal capacitor (index_2) only.  Tables: one rising CLK edge",
            f"per Q direction after one skipped edge, half period {SPECS[cell]['half_ns']:g} ns.",
            "Delays 50 % CLK -> 50 % Q; transitions 20-80 %.  Internal energy = VDD x cell supply",
            "charge in the half period after the edge - leakage x window - (for Q rising) C_load VDD^2.",
            "CLK capacitance = charge from the CLK source over each half period / VDD (rise, fall).",
            "Leakage: supply power in the last 10 % of each half period (states CLK x Q), mean of 4.",
            f"min_period / min_pulse_width: geometric bisection to {(BISECT_RATIO - 1) * 100:g} % (the passing",
            f"value is written), CLK slew {SLEWS[0]} ns, load {MINPER_LOAD_PF} pF; pass = Q sampled 0.9",
            f"period after each rising CLK is valid (<20 % / >80 % VDD) and alternates for {CHECK_CYC}",
            f"cycles after {CHECK_WARM}; pulse widths with the other phase {SPECS[cell]['half_ns']:g} ns.",
            f"Search results: min_period passes at {r['min_period']:.4g} ns, fails at {r['min_period_fail']:.4g} ns."]


def _ngspice_version():
    out = _sp.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    return f"ngspice-{m.group(1)}" if m else "ngspice"


def generate(cell, corner, out_dir=LIB_DIR, log=print, workdir=None):
    t0 = _time.time()
    if cell.startswith(("cedar_clkgen3", "cedar_tdpl_", "cedar_crtdpl_")): from cedar.views.liberty_dualrail import generate as g; return g(cell, corner, out_dir, log, workdir)  # dual-rail family
    spec = SPECS[cell]
    b = Bench(cell, corner, log=log, workdir=workdir)
    log(f"[{b.tag}] start ({spec['kind']})")
    if spec["kind"] == "div2":
        r = characterise_div2(b)
        r["body"] = body_div2(r)
        desc = bench_desc_div2(cell, r)
        ls = r["leak_states"]
        r["leak_when"] = [(f"{'' if c else '!'}CLK&{'' if q else '!'}Q", ls[(c, q)]) for c, q in sorted(ls)]
    else:
        r, desc = KIND_FN[spec["kind"]](b)
    r["area"] = _area(cell)
    r["ngspice"] = _ngspice_version()
    r["date"] = _dt.datetime.now().strftime("%Y-%m-%d %H:%M")
    path = Path(out_dir) / f"{cell}_{corner}.lib"
    write_liberty(cell, corner, r, desc, path)
    log(f"[{b.tag}] wrote {path} ({_time.time() - t0:.0f} s)")
    return path, r


KIND_FN = {}
__import__("importlib").import_module("cedar.views.liberty_tspc").register(_sys.modules[__name__])  # TSPC dff/div16/presc23/ctl recipes


def main(argv=None):
    import argparse
    from concurrent.futures import ThreadPoolExecutor
    ap = argparse.ArgumentParser(description="Liberty views from extracted-netlist ngspice runs")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    ap.add_argument("--cells-from", default=None,
                    help="cell list (e.g. the Makefile CELLS): those with a recipe are made, the rest named")
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice sessions (at most 2 on this machine)")
    a = ap.parse_args(argv)
    from cedar.views.lef import all_cells
    pool = a.cells or (a.cells_from.split() if a.cells_from else all_cells())
    cells = [c for c in pool if c in SPECS]
    missing = [c for c in pool if c not in SPECS]
    if missing:
        print(f"LIBERTY NOT MADE (no recipe yet): {' '.join(missing)}", file=_sys.stderr)
    for c in cells:
        _pex(c)
    jobs = [(c, k) for c in cells for k in a.corners]
    t0 = _time.time()
    with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
        list(ex.map(lambda j: generate(*j, log=lambda s: print(s, flush=True)), jobs))
    print(f"liberty: {len(jobs)} views in {_time.time() - t0:.0f} s")
    return 1 if missing and a.cells else 0


if __name__ == "__main__":
    _sys.exit(main())


# ---------------------------------------------------------------- OpenSTA check
STA_TCL = Path(__file__).with_name("sta_check.tcl")


def sta_check(cell, lib_path, period_ns=None, slew_ns=None, load_pf=MINPER_LOAD_PF, workdir=None):
    """Run OpenSTA (cedar/views/sta_check.tcl) on a one-instance wrapper of `cell` with `lib_path`.
    Returns dict(ok, out, errors, arcs [(from, to, kind)], clock_min_period (ns, report_clock_min_period),
    min_period_check (ns, the Liberty min_period OpenSTA applies), paths {out: delay})."""
    import tempfile
    from cedar.views.lef import POWER, pin_directions
    dirs = {p: d for p, d in pin_directions(cell).items() if p not in POWER}
    lib = read(lib_path)
    c = lib.cell(cell)
    clocks = [g.args[0] for g in c.sub("pin") if g.get("clock") == "true"]
    wd = Path(workdir or tempfile.mkdtemp(prefix="sta_"))
    wd.mkdir(parents=True, exist_ok=True)
    ports = sorted(dirs)
    v = [f"module top ({', '.join(p.lower() for p in ports)});"]
    v += [f"  {'input' if dirs[p] == 'INPUT' else 'output'} {p.lower()};" for p in ports]
    v += [f"  {cell} u0 ({', '.join(f'.{p}({p.lower()})' for p in ports)});", "endmodule"]
    (wd / "top.v").write_text("\n".join(v) + "\n")
    env = dict(_os.environ, STA_LIB=str(Path(lib_path).resolve()), STA_VERILOG=str(wd / "top.v"),
               STA_CLOCK=clocks[0].lower() if clocks else "", STA_PERIOD=f"{period_ns or 10:g}",
               STA_SLEW=f"{slew_ns or SLEWS[0]:g}", STA_LOAD=f"{load_pf:g}")
    p = _sp.run(["sta", "-no_init", "-exit", str(STA_TCL)], capture_output=True, text=True, env=env, timeout=120)
    out = p.stdout + p.stderr
    errors = [l for l in out.splitlines() if re.search(r"\b(Error|Warning)\b", l)]
    arcs, cur = [], None
    sect = out.split("Timing arcs", 1)[1].split("STA_PATH_TO", 1)[0] if "Timing arcs" in out else ""
    for line in sect.splitlines():
        m = re.match(r"^ (\S+) -> (\S+)\s*$", line)
        if m:
            cur = (m.group(1), m.group(2))
        elif cur and re.match(r"^  [A-Za-z]", line) and "->" not in line:
            arcs.append((cur[0], cur[1], line.strip()))
    res = dict(ok=p.returncode == 0 and "STA_DONE" in out and not errors, out=out, errors=errors, arcs=arcs)
    m = re.search(r"period_min = ([\d.]+)", out)
    res["clock_min_period"] = float(m.group(1)) if m else None
    m = re.search(r"([\-\d.]+)\s+min period", out)
    res["min_period_check"] = -float(m.group(1)) if m else None
    paths = {}
    for blk in out.split("STA_PATH_TO ")[1:]:
        name = blk.split()[0]
        m = re.search(r"([\d.]+)\s+data arrival time", blk)
        paths[name] = float(m.group(1)) if m else None
    res["paths"] = paths
    return res


def resimulate_arc(cell, corner, slew_ns, load_pf, workdir=None, log=print):
    """Re-run the generator's own bench at one (slew, load) point: {'cell_rise': ns, 'cell_fall': ns}."""
    b = Bench(cell, corner, log=log, workdir=workdir)
    if SPECS[cell]["kind"] != "div2":
        return KIND_RESIM[SPECS[cell]["kind"]](b, slew_ns, load_pf)
    r = characterise_div2(b, [slew_ns], [load_pf], search=False)
    return {k: float(r["tables"][k][0, 0]) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


KIND_RESIM = {}
