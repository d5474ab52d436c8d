"""Liberty recipes for the dual-rail family: cedar_clkgen3 (CLK -> phases), the dual-rail inverters
cedar_tdpl_inv / cedar_crtdpl_inv, the flip-flops cedar_tdpl_dff / cedar_crtdpl_dff and the dividers
cedar_tdpl_div2 / cedar_crtdpl_div2.

    python -m cedar.views.liberty_dualrail [--corners tt ss] [cell ...]

Every number comes from ngspice on the EXTRACTED netlists (build/<cell>/pex/<cell>.pex.spice), bench
tests/cases/lib_dualrail.cir.  A dual-rail cell is always driven by the extracted cedar_clkgen3 from an
ideal CLK (the phases' slews are those of the generator, so the phase-related tables are 1 x 3 over the
output load); cedar_clkgen3 itself gets 3 x 3 tables over CLK slew x load.  Helpers (ngspice runner,
crossings) come from cedar.views.libbench, the Liberty writer from cedar.views.libfile; the recipe table
of cedar.views.liberty dispatches these cells here.
"""
from __future__ import annotations

import sys as _sys
import time as _time
from pathlib import Path

from cedar.sim import ngspice, wave
from cedar.views import libbench as LB
from cedar.views import libconstraint as LC
from cedar.views import libfile as LF
from cedar.char import dpa as _dpa
from cedar.char.dualrail_ff import ENERGY_F

GEN = "cedar_clkgen3"
PHASES = ["PRE_B", "EVAL", "DIS", "DIS_B"]
GEN_PHASE_LOAD_PF = 0.020      # extra per phase on the generator (as in reports/cedar_clkgen3.md)
T_TAB_NS = 10.0                # CLK period of the table runs (100 MHz: inside both corners' valid range)
NCYC_TAB = 5                   # cycles per table run (first skipped)
DATA_SLEW_NS = LB.SLEWS[0]      # data inputs' and (for dual-rail DUTs) CLK's 20-80 % slew: fixed
TMAX_NS = 0.004
PER_HI_NS, PER_LO_NS = 10.0, 1.0   # min_period bisection bracket (checked: hi passes, lo fails)
CHECK_WARM, CHECK_CYC = 4, 12

# kind, inputs (data), outputs, phase pins of the cell (its ports in xschem order are read from the pex)
SPECS = {
    "cedar_clkgen3": dict(kind="clkgen"),
    "cedar_tdpl_inv": dict(kind="inv", data=["A", "A_B"], outs=["Y", "Y_B"]),
    "cedar_crtdpl_inv": dict(kind="inv", data=["A", "A_B"], outs=["Y", "Y_B"]),
    "cedar_tdpl_dff": dict(kind="ff", data=["D"], outs=["Q", "Q_B"]),
    "cedar_crtdpl_dff": dict(kind="ff", data=["D"], outs=["Q", "Q_B"]),
    "cedar_tdpl_div2": dict(kind="ff", data=[], outs=["Q", "Q_B"]),
    "cedar_crtdpl_div2": dict(kind="ff", data=[], outs=["Q", "Q_B"]),
}
# Load axis of the family: up to the library's middle load.  At the largest (LB.LOADS[-1] = 64.8 fF)
#  - the generator's phases overlap at any period (10 ns, tt: PRE_B still low 24 ps into EVAL and 72 ps
#    into the next DIS, its pulse short of full swing): no valid phase sequence, so out of its range;
#  - an inverter's generator-timed pre-charge (PRE_B low pulse, its width fixed by cedar_clkgen3) charges
#    an output only to about 0.57 V (tt) / 0.535 V (ss) before the evaluation: no valid output.
DUALRAIL_LOADS = [LB.LOADS[0], round(0.5 * (LB.LOADS[0] + LB.LOADS[1]), 5), LB.LOADS[1]]
# phase pin of the cell -> generator phase that drives it (CRTDPL inverter: EQ_B is the DIS_B track)
PIN_PHASE = {"PRE_B": "PRE_B", "EVAL": "EVAL", "DIS": "DIS", "DIS_B": "DIS_B", "EQ_B": "DIS_B"}


def _np():
    import numpy as np
    return np


class DBench:
    def __init__(self, cell, corner, log=print, workdir=None):
        self.cell, self.corner, self.log = cell, corner, log
        self.spec = SPECS[cell]
        self.moslib, self.vdd, self.temp = LB.CORNERS[corner]
        self.netlist = LB._pex(cell)
        self.ports = LB._subckt_ports(self.netlist, cell)
        self.gen_ports = LB._subckt_ports(LB._pex(GEN), GEN)
        self.wd = Path(workdir or LB.WORK / cell / corner).resolve()
        self.tag = f"{cell} {corner}"

    def pins(self):
        return [p for p in self.ports if p not in ("VDD", "VSS")]

    def phase_pins(self):
        return [p for p in self.pins() if p in PIN_PHASE]

    def circuit(self, clk_pwl, data_pwl, cl_pf):
        t = (LB.CASES / "lib_dualrail.cir").read_text()
        inc = [f".include {LB._pex(GEN)}"]
        body = []
        if self.cell == GEN:
            body.append(f"XDUT {' '.join({'VDD': 'vdd_dut', 'VSS': 'vss'}.get(p, p.lower()) for p in self.ports)} {GEN}")
            body += [f"CL_{p} {p.lower()} 0 {{cl}}" for p in PHASES]
        else:
            inc.append(f".include {self.netlist}")
            gconn = {"VDD": "vdd_gen", "VSS": "vss", "CLK": "clk"}
            body.append(f"XGEN {' '.join(gconn.get(p, 'g_' + p.lower()) for p in self.gen_ports)} {GEN}")
            body += [f"CP_{p} g_{p.lower()} 0 {GEN_PHASE_LOAD_PF * 1e-12:g}" for p in PHASES]
            for p in self.phase_pins():
                body.append(f"VM_{p} g_{PIN_PHASE[p].lower()} {p.lower()} 0")
            for p, pwl in data_pwl.items():
                body.append(f"V_{p} {p.lower()} 0 PWL({pwl})")
            body.append(f"XDUT {' '.join({'VDD': 'vdd_dut', 'VSS': 'vss'}.get(p, p.lower()) for p in self.ports)} {self.cell}")
            body += [f"CL_{p} {p.lower()} 0 {{cl}}" for p in self.spec["outs"]]
        subs = {"@CELL@": self.cell, "@CORNER@": self.corner, "@MOSLIB@": self.moslib, "@VDD@": f"{self.vdd:g}",
                "@TEMP@": f"{self.temp:g}", "@INCLUDES@": "\n".join(inc), "@BODY@": "\n".join(body),
                "@CLK_PWL@": clk_pwl}
        for k, v in subs.items():
            t = t.replace(k, v)
        return t.replace(" cl=1f", f" cl={cl_pf * 1e-12:g}", 1)

    def replay_circuit(self, phase_pwl, data_pwl, cl_pf):
        """The cell alone: its phase pins driven by ideal PWL sources (phase_pwl: pin -> PWL text), its data
        inputs by data_pwl, every output loaded by cl_pf (the generator is not simulated)."""
        t = (LB.CASES / "lib_dualrail.cir").read_text()
        body = [f"VP_{p} {p.lower()} 0 PWL({pwl})" for p, pwl in phase_pwl.items()]
        body += [f"V_{p} {p.lower()} 0 PWL({pwl})" for p, pwl in data_pwl.items()]
        body.append(f"XDUT {' '.join({'VDD': 'vdd_dut', 'VSS': 'vss'}.get(p, p.lower()) for p in self.ports)} {self.cell}")
        body += [f"CL_{p} {p.lower()} 0 {{cl}}" for p in self.spec["outs"]]
        subs = {"@CELL@": self.cell, "@CORNER@": self.corner, "@MOSLIB@": self.moslib, "@VDD@": f"{self.vdd:g}",
                "@TEMP@": f"{self.temp:g}", "@INCLUDES@": f".include {self.netlist}", "@BODY@": "\n".join(body),
                "@CLK_PWL@": "0 0"}
        for k, v in subs.items():
            t = t.replace(k, v)
        return t.replace(" cl=1f", f" cl={cl_pf * 1e-12:g}", 1)

    def vectors(self):
        if self.cell == GEN:
            return ["v(clk)", "i(vclk)", "i(vdut)"] + [f"v({p.lower()})" for p in PHASES]
        v = ["v(clk)", "i(vdut)"] + [f"v({p.lower()})" for p in self.pins()]
        v += [f"i(vm_{p.lower()})" for p in self.phase_pins()] + [f"i(v_{p.lower()})" for p in self.spec["data"]]
        return v

    def run(self, runs, sub):
        """runs: list of dict(name, label, clk_slew, period, ncyc, cl, bits, tmax); one ngspice session."""
        wd = self.wd / sub
        wd.mkdir(parents=True, exist_ok=True)
        for f in wd.glob("*.dat"):
            f.unlink()
        lines = [f"* master deck of {self.cell} {self.corner} ({sub})", ".control", "set wr_singlescale",
                 "set wr_vecnames", "option numdgt=7"]
        for r in runs:
            P, tr = r["period"], r["clk_slew"] / (LB.SLEW_HI - LB.SLEW_LO)
            th, tl = r.get("th", P / 2), r.get("tl", P / 2)     # CLK high / low (50 % to 50 %), default half each
            tstop = (LB.TD_NS + (r["ncyc"] - 0.05) * (th + tl)) * 1e-9
            clk = LB._pwl(dict(tr=tr * 1e-9, th=th * 1e-9, tl=tl * 1e-9), tstop, self.vdd)
            data = {}
            if self.spec.get("data"):
                bits = r["bits"]
                trd = DATA_SLEW_NS / (LB.SLEW_HI - LB.SLEW_LO) * 1e-9
                for p in self.spec["data"]:
                    inv = p.endswith("_B")
                    lv = lambda b: self.vdd * (b ^ inv)
                    pts = [(0.0, lv(bits[0]))]
                    for k in range(1, len(bits)):
                        tc = (LB.TD_NS + (k - 0.25) * P) * 1e-9     # 0.75 T after rise k-1: discharge phase
                        if bits[k] != bits[k - 1]:
                            pts += [(tc, lv(bits[k - 1])), (tc + trd, lv(bits[k]))]
                    data[p] = " ".join(f"{a:.9g} {b:g}" for a, b in pts)
            (wd / f"run_{r['name']}.cir").write_text(self.circuit(clk, data, r["cl"]))
            tm = r["tmax"] * LB.TMAX_DETUNE * 1e-9
            lines += [f"source run_{r['name']}.cir", f"tran {tm:.6g} {tstop:.6g} 0 {tm:.6g}",
                      f"wrdata {r['name']}.dat {' '.join(self.vectors() + r.get('vec', []))}",
                      f"echo \"PROGRESS {r['label']}\"", "remcirc", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        ngspice.run("\n".join(lines) + "\n", wd, self.tag, log=self.log)
        return {r["name"]: wave.load(wd / f"{r['name']}.dat") for r in runs}


def _bits(n):
    return [(k + 1) % 2 for k in range(n)]      # 1, 0, 1, 0 ...


def _edges(d, name, vdd, rising):
    return wave.crossings(d["time"], d[name], 0.5 * vdd, rising)


def _pin_caps(d, v, i, vdd, t_from, sign=-1):
    """Charge into an input pin per rising / falling edge / VDD: window between the mid-points of the
    neighbouring opposite edges (after t_from).  Returns (rise pF, fall pF) as means over the edges."""
    np = _np()
    t = d["time"]
    er, ef = _edges(d, v, vdd, True), _edges(d, v, vdd, False)
    allv = sorted([(x, 1) for x in er] + [(x, 0) for x in ef])
    cr, cf = [], []
    for k in range(1, len(allv) - 1):
        te, r = allv[k]
        if te < t_from:
            continue
        w0, w1 = 0.5 * (allv[k - 1][0] + te), 0.5 * (te + allv[k + 1][0])
        q = sign * wave.integrate(t, d[i], w0, w1)   # ideal source: into pin = -branch current; VM_ ammeter: +
        (cr if r else cf).append(q / vdd if r else -q / vdd)
    if not cr or not cf:
        raise RuntimeError(f"pin {v}: no complete edge pairs for the capacitance")
    return float(np.mean(cr)) * 1e12, float(np.mean(cf)) * 1e12



def _static_leak(b):
    """({"CLK": W, "!CLK": W}, {state: (last, prev) W}): CLK held the specification's hold
    (LB.leak_hold_ns) high and low for three periods (data bits alternating, changed in the discharge
    phase); every hold after the first rising edge read by LB.leak_power.  CLK high = the evaluate
    phase (EVAL high) for a dual-rail cell."""
    hold = LB.leak_hold_ns(b.cell, b.corner)
    run = dict(name="leak", label="leakage (static CLK)", clk_slew=DATA_SLEW_NS, period=2 * hold, ncyc=3,
               cl=LB.LOADS[0], tmax=LB.leak_tmax_ns(b.cell, b.corner), bits=_bits(4))
    d = b.run([run], "leak")["leak"]
    er, ef = _edges(d, "v(clk)", b.vdd, True), _edges(d, "v(clk)", b.vdd, False)
    pairs = {"CLK": [LB.leak_power(d, b.vdd, e, hold) for e in ef if e > er[0]],
             "!CLK": [LB.leak_power(d, b.vdd, e, hold) for e in list(er[1:]) + [float(d["time"][-1])]]}
    if not pairs["CLK"] or not pairs["!CLK"]:
        raise RuntimeError(f"{b.tag}: leakage run without held phases; {b.wd}/leak")
    return LB.leak_summary(pairs)


def _first_after(d, name, vdd, t0, t1, rising):
    """First 50 % crossing of `name` in direction `rising` in (t0, t1), or None."""
    c = _edges(d, name, vdd, rising)
    c = c[(c > t0) & (c < t1)]
    return float(c[0]) if len(c) else None


# ------------------------------------------------------------------------------- clkgen3
# arcs: (phase, edge of CLK, edge of phase) -> the phase edge that follows the CLK edge
GEN_ARCS = {
    "EVAL": dict(sense="positive_unate", function="CLK", rise="r", fall="f"),
    "DIS_B": dict(sense="positive_unate", function="CLK", rise="r", fall="f"),
    "DIS": dict(sense="negative_unate", function="!CLK", rise="f", fall="r"),
    # PRE_B is a low pulse started AND ended by the rising CLK edge: both its edges follow CLK rise, so
    # its fall is a negative_unate arc and its rise a positive_unate one, and no function of CLK holds
    "PRE_B": dict(sense=None, function=None, rise="r", fall="r"),
}
GEN_TEMPLATE = "cedar_delay_3x3_gen"   # CLK slew x phase load (DUALRAIL_LOADS)
GEN_POWER_TEMPLATE = "cedar_power_3x3_gen"
GEN_CHECK_CYC = 7                 # cycles of a period / pulse-width run (the phase check skips the first 2)
GEN_PULSE_OTHER_NS = T_TAB_NS / 2  # the other half of the cycle while one pulse width is bisected
GEN_LIMIT_LO_NS = 0.2             # period / pulse-width bracket: the lower end must fail


def gen_phase_ok(b, d, th_ns, tl_ns):
    """The generator's valid range: every cycle after the first two gives exactly one PRE, EVAL and DIS
    pulse, in that order, each at full swing, no two overlapping (10 % points), DIS_B clear of EVAL
    (cedar.char.dpa.phase_check, the criterion of the datasheet's valid frequency range)."""
    return bool(_dpa.phase_check(d, b.vdd, (th_ns + tl_ns) * 1e-9)[0])


# what is bisected -> (CLK high, CLK low) of a run at value x
GEN_SHAPES = {"min_period": lambda x: (x / 2, x / 2), "mpw_high": lambda x: (x, GEN_PULSE_OTHER_NS),
              "mpw_low": lambda x: (GEN_PULSE_OTHER_NS, x)}


def gen_check(b, th, tl, label, slew=LB.SLEWS[-1], load=DUALRAIL_LOADS[-1]):
    """One run of the generator with CLK high th and low tl (ns): True if its phases are valid."""
    r = dict(name="chk", label=label, clk_slew=slew, period=th + tl, th=th, tl=tl, ncyc=GEN_CHECK_CYC, cl=load,
             tmax=min(TMAX_NS, (th + tl) / 100))
    d = b.run([r], "limits")["chk"]
    clk_pulses_as_named(d, b.vdd, th, tl, f"{b.tag} {label}")
    return gen_phase_ok(b, d, th, tl)


CLK_WIDTH_TOL_NS = 0.002    # a run's CLK pulses (50 % to 50 %) must be the widths it names, within this


def clk_pulses_as_named(d, vdd, th, tl, what):
    """The CLK of a run, read back from its waveform: every high and low pulse between 50 % crossings is
    th / tl ns (CLK_WIDTH_TOL_NS), or RuntimeError: a limit is only stated for the waveform it names."""
    np = _np()
    er, ef = _edges(d, "v(clk)", vdd, True) * 1e9, _edges(d, "v(clk)", vdd, False) * 1e9
    hi = [f - r for r in er for f in ef[ef > r][:1]]
    lo = [r - f for f in ef for r in er[er > f][:1]]
    if len(hi) < GEN_CHECK_CYC - 1 or len(lo) < GEN_CHECK_CYC - 2:
        raise RuntimeError(f"{what}: CLK has {len(hi)} high and {len(lo)} low pulses, "
                           f"{GEN_CHECK_CYC - 1} / {GEN_CHECK_CYC - 2} expected")
    bad = [x for x in hi if abs(x - th) > CLK_WIDTH_TOL_NS] + [x for x in lo if abs(x - tl) > CLK_WIDTH_TOL_NS]
    if bad:
        raise RuntimeError(f"{what}: CLK pulses of {np.round(bad, 4).tolist()} ns in a run named high {th:g} / "
                           f"low {tl:g} ns")


def gen_limits(b, slew=LB.SLEWS[-1], load=DUALRAIL_LOADS[-1]):
    """min_period and min_pulse_width (high, low) of CLK: geometric bisections to BISECT_RATIO of the
    period (50 % duty) and of each pulse width (the other half GEN_PULSE_OTHER_NS), between T_TAB_NS /
    its half (must pass) and GEN_LIMIT_LO_NS (must fail), at the tables' last CLK slew and load on every
    phase (the edge of the range the Liberty states).  Returns {what: (pass ns, fail ns)}."""
    run = lambda th, tl, label: gen_check(b, th, tl, label, slew, load)
    shapes = GEN_SHAPES
    out = {}
    for what, shape in shapes.items():
        hi = T_TAB_NS if what == "min_period" else GEN_PULSE_OTHER_NS
        lo = GEN_LIMIT_LO_NS
        if not run(*shape(hi), f"{what} upper end {hi:g} ns"):
            raise RuntimeError(f"{b.tag}: {what}: the phase check fails at the upper end {hi:g} ns")
        if run(*shape(lo), f"{what} lower end {lo:g} ns"):
            raise RuntimeError(f"{b.tag}: {what}: the phase check passes at the lower end {lo:g} ns")
        hi, lo, _ = LB.bisect_geometric(b, what, hi, lo, lambda x, label: run(*shape(x), label),
                                        label=lambda n, mid, what=what: f"{what} step {n}: {mid:.4f} ns")
        out[what] = (hi, lo)
    return out


def characterise_clkgen(b: DBench, slews=LB.SLEWS, loads=DUALRAIL_LOADS):
    np = _np()
    vdd, P = b.vdd, T_TAB_NS
    runs = [dict(name=f"tab_{i}_{j}", label=f"CLK->phases slew {s} ns load {c} pF", clk_slew=s, period=P,
                 ncyc=NCYC_TAB, cl=c, tmax=TMAX_NS) for i, s in enumerate(slews) for j, c in enumerate(loads)]
    data = b.run(runs, "table")
    shape = (len(slews), len(loads))
    tab = {p: {k: np.zeros(shape) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
           for p in PHASES}
    caps = []
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            d = data[f"tab_{i}_{j}"]
            t = d["time"]
            er, ef = _edges(d, "v(clk)", vdd, True), _edges(d, "v(clk)", vdd, False)
            if len(er) != NCYC_TAB or len(ef) < NCYC_TAB - 1:
                raise RuntimeError(f"{b.tag}: CLK edges {len(er)}/{len(ef)}")
            for p, a in GEN_ARCS.items():
                v = f"v({p.lower()})"
                for out_edge, key in ((True, "rise"), (False, "fall")):
                    vals, trs = [], []
                    for k in range(1, NCYC_TAB - 1):
                        tin = er[k] if a[key] == "r" else ef[k]
                        tq = _first_after(d, v, vdd, tin, tin + P / 2 * 1e-9 if p != "PRE_B" else tin + P * 1e-9,
                                          out_edge)
                        if tq is None:
                            raise RuntimeError(f"{b.tag}: {p} {key} missing after CLK edge {k} (slew {s}, load {c})")
                        vals.append((tq - tin) * 1e9)
                        trs.append(LB._transition(t, d[v], tq, vdd, out_edge))
                    tab[p][f"cell_{key}"][i, j] = np.mean(vals)
                    tab[p][f"{key}_transition"][i, j] = np.mean(trs)
            if j == 0:
                caps.append(_pin_caps(d, "v(clk)", "i(vclk)", vdd, er[1] - 0.1e-9))
    cr = float(np.mean([c[0] for c in caps]))
    cf = float(np.mean([c[1] for c in caps]))
    lk, settle = _static_leak(b)
    lh, ll = lk["CLK"], lk["!CLK"]
    leak = 0.5 * (lh + ll)
    return dict(kind="clkgen", tab=tab, caps={"CLK": (cr, cf)}, leak_when=[("CLK", lh), ("!CLK", ll)],
                leak=leak, leak_settle=settle, slews=list(slews), loads=list(loads), limits=gen_limits(b),
                power=gen_power(b, data, slews, loads, leak))


def _supply_energy(d, vdd, t0, t1):
    """Energy drawn from the cell's own supply (VDUT) between t0 and t1 (s), J."""
    return vdd * wave.integrate(d["time"], -d["i(vdut)"], t0, t1)


def gen_power(b, data, slews, loads, leak):
    """Internal power of the generator from its table runs (every phase on the same load L, CLK slew s,
    period T_TAB_NS): per input cycle (the cycles after the first), the supply energy E(s, L) less
    C VDD^2 per rising phase (four per cycle) and leakage x period is the internal energy I(s, L).
    The CLK pin carries I(s, first load), split between its rising and falling edge as the supply energy
    of the half periods after them; what more load adds, I(s, L) - I(s, first load), is the phases'
    (output internal power, related to CLK): a quarter per phase (the runs load all four at once), half
    on its rising and half on its falling edge.  Returns {"clk": (rise pJ[s], fall pJ[s]),
    "phase": pJ[s, L] per phase edge}."""
    np = _np()
    vdd, P = b.vdd, T_TAB_NS * 1e-9
    internal = np.zeros((len(slews), len(loads)))
    frac_rise = np.zeros(len(slews))
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            d = data[f"tab_{i}_{j}"]
            er, ef = _edges(d, "v(clk)", vdd, True), _edges(d, "v(clk)", vdd, False)
            n = len(er) - 2                              # cycles er[1] .. er[-1]
            e = _supply_energy(d, vdd, er[1], er[-1])
            for p in PHASES:
                rises = _edges(d, f"v({p.lower()})", vdd, True)
                k = int(np.sum((rises >= er[1]) & (rises < er[-1])))
                if k != n:
                    raise RuntimeError(f"{b.tag}: {p} rises {k} times in {n} cycles (slew {s}, load {c}); {b.wd}/table")
            internal[i, j] = e / n - len(PHASES) * c * 1e-12 * vdd ** 2 - leak * P
            if j == 0:
                e_r = sum(_supply_energy(d, vdd, er[k], ef[ef > er[k]][0]) for k in range(1, len(er) - 1))
                frac_rise[i] = e_r / e
    if (internal[:, 0] <= 0).any():
        raise RuntimeError(f"{b.tag}: no internal energy left at the first load: {internal[:, 0]}")
    clk = (internal[:, 0] * frac_rise * 1e12, internal[:, 0] * (1 - frac_rise) * 1e12)
    phase = (internal - internal[:, :1]) / (2 * len(PHASES)) * 1e12
    b.log(f"[{b.tag}] CLK pin power: rise {clk[0][0] * 1e3:.1f} fJ, fall {clk[1][0] * 1e3:.1f} fJ at slew {slews[0]} ns; "
          f"per phase edge {phase[0, -1] * 1e3:+.2f} fJ at {loads[-1]} pF")
    return {"clk": clk, "phase": phase}


def body_clkgen(r):
    cr, cf = r["caps"]["CLK"]
    lim = r["limits"]
    Lx = ["    pin (CLK) {", "      direction : input;", "      clock : true;",
          f"      capacitance : {LF._fmt(0.5 * (cr + cf))};",
          f"      rise_capacitance : {LF._fmt(cr)};", f"      fall_capacitance : {LF._fmt(cf)};",
          f"      max_transition : {LF._fmt(r['slews'][-1])};",
          f"      min_period : {LF._fmt(lim['min_period'][0])};",
          "      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;",
          "        rise_constraint (scalar) {", f'          values ("{LF._fmt(lim["mpw_high"][0])}");', "        }",
          "        fall_constraint (scalar) {", f'          values ("{LF._fmt(lim["mpw_low"][0])}");', "        }",
          "      }"]
    rise, fall = r["power"]["clk"]
    Lx += ["      internal_power () {"] + LF._table("rise_power", "cedar_power_3", rise, ind="        ")
    Lx += LF._table("fall_power", "cedar_power_3", fall, ind="        ") + ["      }", "    }"]
    for p in PHASES:
        a = GEN_ARCS[p]
        Lx += [f"    pin ({p}) {{", "      direction : output;"]
        if a["function"]:
            Lx.append(f'      function : "{a["function"]}";')
        Lx.append(f"      max_capacitance : {LF._fmt(r['loads'][-1])};")
        Lx += ["      internal_power () {", '        related_pin : "CLK";']
        for k in ("rise_power", "fall_power"):
            Lx += LF._table(k, GEN_POWER_TEMPLATE, r["power"]["phase"], ind="        ")
        Lx.append("      }")
        if a["sense"]:
            Lx += ["      timing () {", '        related_pin : "CLK";', f"        timing_sense : {a['sense']};"]
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                Lx += LF._table(k, GEN_TEMPLATE, r["tab"][p][k])
            Lx += ["      }"]
        else:      # both edges after the rising CLK: the fall negative_unate, the rise positive_unate
            for edge, sense in (("fall", "negative_unate"), ("rise", "positive_unate")):
                Lx += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : combinational_{edge};",
                       f"        timing_sense : {sense};"]
                for k in (f"cell_{edge}", f"{edge}_transition"):
                    Lx += LF._table(k, GEN_TEMPLATE, r["tab"][p][k])
                Lx += ["      }"]
        Lx += ["    }"]
    return Lx


def desc_clkgen(r):
    lim = r["limits"]
    f = lambda k: f"{lim[k][0]:.4g} ns (fails at {lim[k][1]:.4g})"
    return ["Bench tests/cases/lib_dualrail.cir: CLK from an ideal PWL source (linear edges, 20-80 % slew = index_1),",
            f"period {T_TAB_NS:g} ns (50 % duty), {NCYC_TAB} cycles, first and last skipped; every phase output loaded",
            "by an ideal capacitor (index_2) at once.  Delays 50 % CLK -> 50 % phase, transitions 20-80 %.",
            "Arcs: EVAL and DIS_B follow CLK (rise after the rising CLK through the delay chain, fall after the",
            "falling CLK), DIS follows !CLK.  PRE_B is a LOW PULSE made from CLK and a delayed CLK",
            "(NAND of two delay-chain taps): both its edges follow the RISING CLK.  Its two arcs say so: CLK rise ->",
            "PRE_B fall (combinational_fall, negative_unate: the pulse starts) and CLK rise -> PRE_B rise",
            "(combinational_rise, positive_unate: the pulse ends, width = cell_rise - cell_fall); PRE_B has no",
            "function (no function of CLK has a pulse).  EVAL's rise is CLK + the chain delay: its function CLK",
            "holds outside that delay.",
            "CLK capacitance: charge from the CLK source between the mid-points around each edge / VDD.",
            "Leakage: CLK held high and low (states CLK, !CLK; the hold and windows below).",
            "CLK min_period and min_pulse_width: the generator's valid range, i.e. the phase check of the datasheet",
            "(cedar.char.dpa.phase_check: every cycle after the first two gives exactly one PRE, EVAL and DIS pulse,",
            "in that order, full swing, no overlap at the 10 % points, DIS_B clear of EVAL; every pulse in the cycle",
            "counts: a second EVAL after a short CLK low fails), at the tables' last CLK slew "
            f"{r['slews'][-1]} ns and last",
            f"load {r['loads'][-1]} pF on every phase, {GEN_CHECK_CYC} cycles (each run's CLK pulses read back at 50 %;",
            "a pulse narrower than the CLK edge is a triangle through its 50 % points); geometric bisections to "
            f"{(LB.BISECT_RATIO - 1) * 100:g} %",
            "(both ends checked): period at",
            f"50 % duty {f('min_period')}; high pulse (low {GEN_PULSE_OTHER_NS:g} ns) {f('mpw_high')}; low pulse",
            f"(high {GEN_PULSE_OTHER_NS:g} ns) {f('mpw_low')}.",
            f"Load axis {r['loads']} pF (max_capacitance {r['loads'][-1]} pF): at {LB.LOADS[-1]} pF on every phase the phases",
            "overlap at any period (10 ns, tt: PRE_B still low into EVAL and into the next DIS, short of full",
            "swing), so that load is outside the generator's range.",
            "Internal power (pJ per edge): from the table runs, per input cycle after the first, the generator's",
            "supply energy - C VDD^2 per rising phase (four per cycle) - leakage x period.  At the first load it is",
            "the CLK pin's (1 x 3 over the CLK slew), split between its rising and falling edge as the supply",
            "energy of the half periods after them; what more load adds is the phases' (related to CLK, 3 x 3):",
            "a quarter per phase, the runs loading all four at once, half on each of its edges.",
            "Not modelled: phase-to-phase gaps (they are not Liberty arcs)."]


# ------------------------------------------------------------------------------- dual-rail cells
def _dut_runs(b, loads, ncyc, P=T_TAB_NS, tag="table"):
    return [dict(name=f"{tag}_{j}", label=f"{tag} load {c} pF", clk_slew=DATA_SLEW_NS, period=P, ncyc=ncyc,
                 cl=c, tmax=TMAX_NS, bits=_bits(ncyc + 1)) for j, c in enumerate(loads)]


# Arcs of an inverter: (related phase pin, its edge, output edge).  Each output edge of a cycle is timed
# from the phase edge that makes it, the first 50 % crossing of the output in the given direction before
# the related pin's opposite edge.  Written as edge arcs (rising_edge / falling_edge of the phase).
INV_ARCS = {
    "cedar_tdpl_inv": (("EVAL", True, "fall"),     # the true rail discharges in evaluation
                       ("PRE_B", False, "rise"),   # both rails pre-charged
                       ("DIS", True, "fall")),     # the rail left high discharged after evaluation
    "cedar_crtdpl_inv": (("EVAL", True, "fall"),
                         ("EQ_B", False, "rise")),  # the low rail rises through 50 % as the rails equalise
}
# the phase edge that ends an output's valid window (sample point of the constraint checks)
INV_WINDOW_END = {"cedar_tdpl_inv": ("DIS", True), "cedar_crtdpl_inv": ("EQ_B", False)}
INV_CONSTR_RANGE_NS = 0.8      # data setup / hold search: +-this around the EVAL edge (both ends checked)
INV_CONSTR_RES_NS = 0.002
INV_CONSTR_TMAX_NS = 0.002
INV_CONSTR_GUARD_NS = 0.02     # outputs judged this long before the window-ending phase edge (50 %)


def _inv_arcs(b, d, out, P):
    """Every arc of INV_ARCS to `out` in each cycle k >= 1: {(pin, edge): [(delay ns, transition ns)]}."""
    vdd, t = b.vdd, d["time"]
    v = f"v({out.lower()})"
    got = {}
    for pin, rising_in, edge in INV_ARCS[b.cell]:
        vin = f"v({pin.lower()})"
        starts = _edges(d, vin, vdd, rising_in)
        ends = _edges(d, vin, vdd, not rising_in)
        rows = got.setdefault((pin, edge), [])
        for k, t0 in enumerate(starts):
            if t0 < t[0] + P * 1e-9:             # the first cycle settles from the operating point
                continue
            later = ends[ends > t0]
            if not len(later):
                continue
            tq = _first_after(d, v, vdd, t0, later[0], edge == "rise")
            if tq is not None:
                rows.append(((tq - t0) * 1e9, LB._transition(t, d[v], tq, vdd, edge == "rise")))
    return got


def _max_phase_transition(b, d, p, t_from):
    """The largest 20-80 % transition of phase pin p after t_from: the phase pins' transitions are the
    generator's (no table has them as an axis), so their largest is the pin's max_transition."""
    v = d[f"v({p.lower()})"]
    return max(LB._transition(d["time"], v, tc, b.vdd, r) for r in (True, False)
               for tc in _edges(d, f"v({p.lower()})", b.vdd, r) if tc > t_from)


REPLAY_TOL = 1e-3       # x VDD: a replayed phase waveform's PWL points stand for the table run's samples within this
REPLAY_EDGE_NS = 0.15   # a moved edge's waveform is shifted whole this far either side of its 50 % time


def _thin_wave(t, v, tol):
    """[(t, v)] of the samples a PWL through them needs to stay within tol of every sample (Douglas-Peucker):
    the table run's samples every few ps would make a replayed run take its time steps there."""
    np = _np()
    keep = np.zeros(len(t), bool)
    keep[[0, -1]] = True
    todo = [(0, len(t) - 1)]
    while todo:
        i, j = todo.pop()
        if j <= i + 1:
            continue
        line = v[i] + (v[j] - v[i]) * (t[i + 1:j] - t[i]) / (t[j] - t[i])
        k = int(np.argmax(np.abs(v[i + 1:j] - line)))
        if abs(v[i + 1 + k] - line[k]) > tol:
            keep[i + 1 + k] = True
            todo += [(i, i + 1 + k), (i + 1 + k, j)]
    return [(float(a), float(x)) for a, x in zip(t[keep], v[keep])]


def _phase_pattern(b, d, P):
    """The generator's phases seen at the cell's phase pins in one cycle of a table run (from the CLK
    rise of cycle 2): {pin: (initial level 0/1, [(50 % time after the CLK rise ns, rising, 20-80 % ns)],
    waveform [(ns after the CLK rise, V)] of that cycle, within REPLAY_TOL x VDD of its samples)}."""
    np = _np()
    vdd, t = b.vdd, d["time"]
    er = _edges(d, "v(clk)", vdd, True)
    t0, t1 = er[2], er[3]
    pat = {}
    for p in b.phase_pins():
        v = d[f"v({p.lower()})"]
        edges = []
        for rising in (True, False):
            for tc in _edges(d, f"v({p.lower()})", vdd, rising):
                if t0 <= tc < t1:
                    edges.append(((tc - t0) * 1e9, rising, LB._transition(t, v, tc, vdd, rising)))
        lvl0 = int(np.interp(t0, t, v) > 0.5 * vdd)
        m = (t >= t0) & (t < t1)
        pat[p] = (lvl0, sorted(edges), _thin_wave((t[m] - t0) * 1e9, v[m], REPLAY_TOL * vdd))
    return pat


def _move_edge(t, v, t_nat, t_new, prev, nxt):
    """(t, v) of a phase waveform (ns) with its edge at t_nat moved to t_new: the waveform within REPLAY_EDGE_NS
    of the edge (less where the pin's previous or next edge, prev / nxt, is nearer than twice that) is
    shifted whole, the phases between it and those edges are stretched or shrunk to fit."""
    np = _np()
    a = min(REPLAY_EDGE_NS, (t_nat - prev) / 2, (t_new - prev) / 2)
    z = min(REPLAY_EDGE_NS, (nxt - t_nat) / 2, (nxt - t_new) / 2)
    if a <= 0 or z <= 0:
        raise RuntimeError(f"a phase edge at {t_nat:.4f} ns moved to {t_new:.4f} ns, past its neighbour ({prev:.4f}, {nxt:.4f} ns)")
    src = [prev + a, t_nat - a, t_nat + z, nxt - z]
    dst = [prev + a, t_new - a, t_new + z, nxt - z]
    inside = (t > src[0]) & (t < src[3])
    tm = t.copy()
    tm[inside] = np.interp(t[inside], src, dst)
    ok = np.concatenate([[True], np.diff(tm) > 1e-6])      # drop points a shrunk phase folds onto each other
    return tm[ok], v[ok]


def _replay_pwl(pattern, ncyc, P, vdd, moved=None):
    """PWL text of each phase pin: its waveform in the pattern repeated every P ns from the first CLK rise
    (TD_NS; its first level before that).  moved: {(pin, cycle, index of the edge in the pattern): 50 % time
    in ns after that cycle's CLK rise} for edges placed elsewhere (the phase-pin constraint bench; _move_edge)."""
    np = _np()
    moved = moved or {}
    out = {}
    for p, (lvl0, edges, wave) in pattern.items():
        wt, wv = np.array([a for a, _ in wave]), np.array([x for _, x in wave])
        t = np.concatenate([[0.0]] + [LB.TD_NS + c * P + wt for c in range(ncyc)])
        v = np.concatenate([wv[:1]] + [wv] * ncyc)
        at = sorted(LB.TD_NS + c * P + e[0] for c in range(ncyc) for e in edges)
        for (q, c, k), t50 in sorted(moved.items()):
            if q != p:
                continue
            t_nat = LB.TD_NS + c * P + edges[k][0]
            i = at.index(t_nat)
            prev = at[i - 1] if i > 0 else t_nat - P
            nxt = at[i + 1] if i + 1 < len(at) else t_nat + P
            t, v = _move_edge(t, v, t_nat, LB.TD_NS + c * P + t50, prev, nxt)
        out[p] = " ".join(f"{a * 1e-9:.12g} {x:.6g}" for a, x in zip(t, v))
    return out


def _first_phase_edge(pattern, pin, rising, after_ns):
    return min(t50 for t50, r, _ in pattern[pin][1] if r == rising and t50 > after_ns)


# the four tests of one constraint run: cycle, data bit before -> after, the EVAL edge the change is
# placed against, sign of the offset (setup: before the rise; hold: after the fall), A during evaluation
INV_TESTS = {"setup_rise": (1, 0, 1, True, -1, 1), "setup_fall": (2, 1, 0, True, -1, 0),
             "hold_rise": (3, 0, 1, False, +1, 0), "hold_fall": (4, 1, 0, False, +1, 1)}
INV_CONSTR_CYC = 6


def inv_constraints(b, pattern, slews=LB.SLEWS, P=T_TAB_NS):
    """Setup of A / A_B (the complementary pair changes together) to the rising EVAL and hold to the
    falling EVAL, per data slew (inv_evaluator).  Returns (good, bad, where) with good / bad
    {(test, i, 0): ns} and where: the EVAL edges and the judging time (ns after the CLK rise)."""
    evaluate, at = inv_evaluator(b, pattern, slews, P)
    keys = [(n, i, 0) for n in INV_TESTS for i in range(len(slews))]
    good, bad = LC.bisect(b, evaluate, keys, -INV_CONSTR_RANGE_NS, INV_CONSTR_RANGE_NS, INV_CONSTR_RES_NS)
    return good, bad, at


def _data_pwl(b, changes, slew_ns):
    """PWL text of each data pin for a list of (50 % time ns, new bit) changes, starting at 0, each edge
    linear over its 0-100 % time; a pin named *_B carries the complement."""
    full = slew_ns / (LB.SLEW_HI - LB.SLEW_LO)
    out = {}
    for pin in b.spec["data"]:
        inv = pin.endswith("_B")
        lv = lambda bit: b.vdd * (bit ^ inv)
        pts, cur = [(0.0, lv(0))], 0
        for tc, new in sorted(changes):
            pts += [(tc - full / 2, lv(cur)), (tc + full / 2, lv(new))]
            cur = new
        out[pin] = " ".join(f"{a * 1e-9:.12g} {v:g}" for a, v in pts)
    return out


def _replay_runs(b, circuits, label, tstop, tmax_ns, vec):
    """Runs of the cell alone with its phases replayed, all in one ngspice session: circuits {key: (phase
    PWL texts, data PWL texts, what)}, each a circuit of its own.  Returns {key: waveforms}."""
    wd = b.wd / "constraints"
    wd.mkdir(parents=True, exist_ok=True)
    for f in wd.glob("*.dat"):
        f.unlink()
    lines = [f"* constraint runs of {b.cell} {b.corner}", ".control", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7"]
    keys = list(circuits)
    for n, key in enumerate(keys):
        phases, data, what = circuits[key]
        (wd / f"run_c{n}.cir").write_text(b.replay_circuit(phases, data, LB.MINPER_LOAD_PF))
        tm = tmax_ns * LB.TMAX_DETUNE * 1e-9
        lines += [f"source run_c{n}.cir", f"tran {tm:.6g} {tstop:.6g} 0 {tm:.6g}", f"wrdata c{n}.dat {' '.join(vec)}",
                  f"echo \"PROGRESS {label} {what}\"", "remcirc", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", wd, b.tag, log=b.log)
    return {key: wave.load(wd / f"c{n}.dat") for n, key in enumerate(keys)}


def _constraint_step(b, x, label, phases, changes, slews, tstop, tmax_ns, vec):
    """One step of a setup / hold search: for every data slew index among the keys of x (offsets
    {(test, i, 0): ns}) the cell alone with its phases replayed and the data changes of changes(x, i)
    ([(ns, bit)]), all in one ngspice session.  Returns {i: waveforms}."""
    return _replay_runs(b, {i: (phases, _data_pwl(b, changes(x, i), slews[i]), f"data slew {slews[i]}")
                            for i in sorted({i for (_, i, _) in x})}, label, tstop, tmax_ns, vec)


def inv_evaluator(b, pattern, slews=LB.SLEWS, P=T_TAB_NS):
    """The constraint bench of an inverter: the cell alone, its phase pins driven by the generator's
    phases replayed (_replay_pwl of `pattern`), four tests per run (INV_TESTS), each judged by
    libconstraint.judge from the EVAL rise to the end of the outputs' valid window (INV_WINDOW_END - guard)
    for the A that evaluation must see (setup: the new value; hold: the old one): the rail that must fall
    crosses 50 % within the push-out bound of its delay in the reference run (every data change
    INV_CONSTR_RANGE_NS from the EVAL edges, run first for the keys asked), the other never falls through
    50 %, both valid at the window's end.
    Returns (evaluate({(test, i, 0): offset ns}, label) -> {key: passed}, where)."""
    vdd = b.vdd
    ev_r = _first_phase_edge(pattern, "EVAL", True, 0.0)
    ev_f = _first_phase_edge(pattern, "EVAL", False, ev_r)
    wp, wr = INV_WINDOW_END[b.cell]
    t_end = _first_phase_edge(pattern, wp, wr, ev_f) - INV_CONSTR_GUARD_NS
    phases = _replay_pwl(pattern, INV_CONSTR_CYC, P, vdd)
    tstop = (LB.TD_NS + (INV_CONSTR_CYC - 1) * P) * 1e-9

    def changes(x, i):
        return [(LB.TD_NS + c * P + (ev_r if at_rise else ev_f) + sgn * x.get((n, i, 0), INV_CONSTR_RANGE_NS), new)
                for n, (c, _, new, at_rise, sgn, _) in INV_TESTS.items()]

    vec = ["v(eval)"] + [f"v({o.lower()})" for o in b.spec["outs"]]

    def run(x, label, bound):
        """{key: (passed, delay of the falling rail s)}; bound(key): its reference delay (inf: no bound)."""
        runs = _constraint_step(b, x, label, phases, changes, slews, tstop, INV_CONSTR_TMAX_NS, vec)
        out = {}
        for i, d in runs.items():
            for n, (c, _, _, _, _, a) in INV_TESTS.items():
                if (n, i, 0) not in x:
                    continue
                ts = (LB.TD_NS + c * P + t_end) * 1e-9
                t0 = (LB.TD_NS + c * P + ev_r) * 1e-9
                # Y = !A falls when A = 1 (Y_B stays high), Y_B when A = 0: the rail left high must never
                # fall through 50 % (a CRTDPL restore pair can pull a late-evaluated rail back up)
                falls = b.spec["outs"][0 if a == 1 else 1].lower()
                stays = b.spec["outs"][1 if a == 1 else 0].lower()
                ok_f, dl = LC.judge(d["time"], d[f"v({falls})"], vdd, t0, ts, ts, (1, 0), bound((n, i, 0)))
                ok_s, _ = LC.judge(d["time"], d[f"v({stays})"], vdd, t0, ts, ts, (1, 1), None)
                out[(n, i, 0)] = (ok_f and ok_s, dl)
        return out

    # the reference run: the right rail falls, the other holds (no delay bound: this run sets it)
    evaluate = LC.referenced(run, INV_CONSTR_RANGE_NS, lambda key: True,
                             lambda bad: f"{b.tag}: setup/hold reference run fails at {bad} with the data "
                                         f"{INV_CONSTR_RANGE_NS} ns from the EVAL edges; {b.wd}/constraints")
    return evaluate, dict(eval_rise_ns=ev_r, eval_fall_ns=ev_f, judged_ns=t_end)


# Setup / hold of a flip-flop's D.  D is read by I1's dynamic evaluation while EVAL is high, and I2 and
# the output latch take the result when EVAL falls: D must be stable from a setup before the RISING EVAL
# to a hold after the FALLING EVAL.  Each test is a cycle in which Q must change (the stored bit differs
# from the one the cycle must capture), and the cycle before it sets that stored bit with D far from
# every edge, so that no test's outcome is another's starting state: cycle, D after the change, change
# placed against the EVAL rise (setup) or fall (hold), sign of the offset, Q the cycle must leave (setup:
# the new D; hold: the old one).
FF_TESTS = {"setup_rise": (1, 1, True, -1, 1), "setup_fall": (3, 0, True, -1, 0),
            "hold_rise": (5, 1, False, +1, 0), "hold_fall": (7, 0, False, +1, 1)}
FF_FIXED = ((3, 1), (4, 0), (5, 0), (6, 1))   # (cycle, D after): plain changes 0.75 T after the CLK rise
FF_CONSTR_CYC = 9
FF_CONSTR_RANGE_NS = 0.8
FF_CONSTR_RES_NS = 0.004
FF_CONSTR_TMAX_NS = 0.01         # max step of the constraint runs (a setup boundary found with 4 ps moved by < 3 ps)
FF_PUSHOUT = LC.PUSHOUT          # docs/spec.md constraint_pushout: Q / Q_B within (1 + this) x their reference delay
# I1's rails (schematic names, kept by the extraction): X falls in evaluation when D = 1, X_B when D = 0
FF_RAILS = ("X", "X_B")


class _FFJudge:
    """The verdict of a flip-flop constraint test in cycle c that must leave Q = q (ff_evaluator,
    ff_phase_evaluator): Q and Q_B cross 50 % towards q within (1 + FF_PUSHOUT) x their delays in the
    reference run (after the cycle's EVAL fall), are at valid levels (< 20 % / > 80 %) just before the next
    EVAL rise, and I1 evaluated one rail only: the rail of the other value (FF_RAILS) stays above 50 % from
    the EVAL rise to its fall (a late change that discharges both fails, even where the output comes right)."""

    def __init__(self, b, pattern, P):
        self.vdd, self.P = b.vdd, P
        self.ev_r = _first_phase_edge(pattern, "EVAL", True, 0.0)
        self.ev_f = _first_phase_edge(pattern, "EVAL", False, self.ev_r)
        self.outs = [o.lower() for o in b.spec["outs"]]
        self.rails = [f"v(xdut.{r.lower()})" for r in FF_RAILS]
        self.vec = ["v(eval)"] + [f"v({o})" for o in self.outs] + self.rails

    def delays(self, d, c, q):
        """50 % crossing times (ns after cycle c's EVAL fall) of Q and Q_B towards q, or None."""
        tf = (LB.TD_NS + c * self.P + self.ev_f) * 1e-9
        got = []
        for o, want in zip(self.outs, (q, 1 - q)):
            tq = _first_after(d, f"v({o})", self.vdd, tf, tf + self.P * 1e-9, bool(want))
            got.append(None if tq is None else (tq - tf) * 1e9)
        return got

    def passes(self, d, c, q, nominal):
        np, vdd = _np(), self.vdd
        in_time = all(LC.in_time(g, r) for g, r in zip(self.delays(d, c, q), nominal))
        ts = (LB.TD_NS + (c + 1) * self.P + self.ev_r - INV_CONSTR_GUARD_NS) * 1e-9
        lv = [float(np.interp(ts, d["time"], d[f"v({o})"])) for o in self.outs]
        valid = (lv[0] > 0.8 * vdd if q else lv[0] < 0.2 * vdd) and (lv[1] < 0.2 * vdd if q else lv[1] > 0.8 * vdd)
        t0, t1 = ((LB.TD_NS + c * self.P + e) * 1e-9 for e in (self.ev_r, self.ev_f))
        win = (d["time"] >= t0) & (d["time"] <= t1)
        one_rail = float(d[self.rails[1 if q else 0]][win].min()) > 0.5 * vdd
        return bool(in_time and valid and one_rail)


def ff_evaluator(b, pattern, slews=LB.SLEWS, P=T_TAB_NS):
    """The constraint bench of a flip-flop: the cell alone, its phases replayed (_replay_pwl of
    `pattern`), 5 fF on Q and Q_B, the four tests of FF_TESTS in one run per data slew, each judged by
    _FFJudge against a reference run with every data change FF_CONSTR_RANGE_NS from the EVAL edges.
    Returns (evaluate, where); where holds the EVAL edges and each test's reference delays."""
    J = _FFJudge(b, pattern, P)
    ev_r, ev_f = J.ev_r, J.ev_f
    phases = _replay_pwl(pattern, FF_CONSTR_CYC, P, b.vdd)
    last = max(c for c, *_ in FF_TESTS.values())
    tstop = (LB.TD_NS + (last + 1) * P + ev_r) * 1e-9      # up to the EVAL rise after the last test

    def changes(x, i):
        ch = [(LB.TD_NS + (c + 0.75) * P, new) for c, new in FF_FIXED]
        return ch + [(LB.TD_NS + c * P + (ev_r if at_rise else ev_f) + sgn * x.get((n, i, 0), FF_CONSTR_RANGE_NS), new)
                     for n, (c, new, at_rise, sgn, _) in FF_TESTS.items()]

    keys0 = {(n, i, 0): FF_CONSTR_RANGE_NS for n in FF_TESTS for i in range(len(slews))}
    ref = _constraint_step(b, keys0, "setup/hold reference", phases, changes, slews, tstop, FF_CONSTR_TMAX_NS, J.vec)
    nominal = {}
    for i, d in ref.items():
        for n, (c, _, _, _, q) in FF_TESTS.items():
            dl = J.delays(d, c, q)
            if None in dl:
                raise RuntimeError(f"{b.tag}: setup/hold reference run: Q/Q_B do not reach {q} after cycle {c} "
                                   f"with the data {FF_CONSTR_RANGE_NS} ns from the EVAL edges; {b.wd}/constraints")
            nominal[(n, i, 0)] = dl

    def evaluate(x, label):
        runs = _constraint_step(b, x, label, phases, changes, slews, tstop, FF_CONSTR_TMAX_NS, J.vec)
        return {(n, i, 0): J.passes(d, c, q, nominal[(n, i, 0)]) for i, d in runs.items()
                for n, (c, _, _, _, q) in FF_TESTS.items() if (n, i, 0) in x}

    return evaluate, dict(eval_rise_ns=ev_r, eval_fall_ns=ev_f,
                          nominal_ns={f"{n} {i}": v for (n, i, _), v in nominal.items()})


# Constraints of the other phase pins against EVAL, the way the cell uses them: the phase edge before the
# EVAL rise (the pre-charge ending, the discharge ending, the equalisation ending) as a setup to the rising
# EVAL, and the first edge after the EVAL fall (the next pre-charge, discharge or equalisation starting) as
# a hold to the falling EVAL; each moved alone, in a run of its own (a failed test changes a divider's
# phase, so that a test after it in the same run would be judged on the other output edge), the other
# phases as the generator makes them.  Scalar: the phase's slew is the generator's.  Every test moves its
# edge in each of FF_PHASE_CYCLES and passes only where both cycles pass: Q rises in one and falls in the
# other (a flip-flop's D alternates, a divider toggles), and a limit may be set by either output edge.
FF_PHASE_CYCLES = (1, 2)
FF_PHASE_PAST_NS = 1.0       # the failing end: the edge moved across the evaluation and this far past it,
FF_PHASE_MARGIN_NS = 0.15    # but this short of the pin's neighbouring edge (the PWL stays a pulse train)


def ff_phase_tests(b, pattern, P=T_TAB_NS):
    """{(test, 0, 0): {pin, index (of the edge in the pattern), later (1: the edge is in the next cycle),
    rising, eval_ns (the EVAL edge it is timed to), sign, nominal, far}} for every phase pin but EVAL:
    'setup_<edge>' of the last edge before the EVAL rise and 'hold_<edge>' of the first edge after the EVAL
    fall (in the next cycle if none follows in this one); the offsets (ns) are measured so that a larger
    value passes (setup: before the EVAL rise; hold: after the EVAL fall), the nominal one is the
    generator's, the far one the edge moved across the whole evaluation and FF_PHASE_PAST_NS beyond it,
    short of the pin's neighbouring edge."""
    ev_r = _first_phase_edge(pattern, "EVAL", True, 0.0)
    ev_f = _first_phase_edge(pattern, "EVAL", False, ev_r)
    tests = {}
    for p in sorted(q for q in pattern if q != "EVAL"):
        edges = pattern[p][1]
        before = [(t, k) for k, (t, r, _) in enumerate(edges) if t < ev_r]
        after = [(t, k, 0) for k, (t, r, _) in enumerate(edges) if t > ev_f] or \
                [(t + P, k, 1) for k, (t, r, _) in enumerate(edges)]
        times = sorted([t for t, _, _ in edges] + [t + P for t, _, _ in edges] + [t - P for t, _, _ in edges])
        t, k = max(before)
        r = edges[k][1]
        # the far end: the edge across the evaluation and past the EVAL fall, short of the pin's next edge
        far = min(ev_f + FF_PHASE_PAST_NS, min(x for x in times if x > t) - FF_PHASE_MARGIN_NS)
        tests[(f"{p}:setup_{'rise' if r else 'fall'}", 0, 0)] = dict(
            pin=p, index=k, later=0, rising=r, eval_ns=ev_r, sign=-1, nominal=ev_r - t, far=ev_r - far)
        t, k, nxt = min(after)
        r = edges[k][1]
        far = max(ev_r - FF_PHASE_PAST_NS, max(x for x in times if x < t) + FF_PHASE_MARGIN_NS)
        tests[(f"{p}:hold_{'rise' if r else 'fall'}", 0, 0)] = dict(
            pin=p, index=k, later=nxt, rising=r, eval_ns=ev_f, sign=+1, nominal=t - ev_f, far=far - ev_f)
    return tests


def ff_phase_width(pattern):
    """EVAL's high time in the pattern (ns): a phase-pin constraint whose edge may cross more than half of it
    is written against the other EVAL edge (phase_timing)."""
    ev_r = _first_phase_edge(pattern, "EVAL", True, 0.0)
    return _first_phase_edge(pattern, "EVAL", False, ev_r) - ev_r


def ff_phase_evaluator(b, pattern, P=T_TAB_NS):
    """The phase-pin constraint bench: the cell alone, its phases replayed, each test (ff_phase_tests) in a
    run of its own with its edge moved in each cycle of FF_PHASE_CYCLES, D (a flip-flop) alternating every
    cycle in the discharge phase so that Q changes in every cycle, as the divider's does; 5 fF on Q and
    Q_B.  A test passes where every one of those cycles passes _FFJudge, Q to leave the complement of what
    it held before the cycle, against the reference run (every edge where the generator puts it; up to the
    first moved edge every test run is that run)."""
    np = _np()
    J = _FFJudge(b, pattern, P)
    tests = ff_phase_tests(b, pattern, P)
    ncyc = max(FF_PHASE_CYCLES) + 2          # the last judged cycle, its moved edge and the next EVAL rise
    tstop = (LB.TD_NS + (ncyc - 1) * P + J.ev_r) * 1e-9
    bits = [c % 2 for c in range(ncyc + 1)]
    data = _data_pwl(b, [(LB.TD_NS + (c - 0.25) * P, bits[c]) for c in range(1, ncyc) if bits[c] != bits[c - 1]],
                     DATA_SLEW_NS)

    def run(x, label):
        """{key: waveforms}: a run per test of x, its edge at offset x[key] (None: the reference run)."""
        circuits = {}
        for key in x:
            moved = {}
            if key is not None:
                tt = tests[key]
                at = tt["eval_ns"] + tt["sign"] * x[key] - tt["later"] * P
                moved = {(tt["pin"], c + tt["later"], tt["index"]): at for c in FF_PHASE_CYCLES}
            circuits[key] = (_replay_pwl(pattern, ncyc, P, b.vdd, moved), data, key[0] if key else "reference")
        return _replay_runs(b, circuits, label, tstop, FF_CONSTR_TMAX_NS, J.vec)

    def to_leave(d, c):
        """The complement of what Q held when cycle c's evaluation began."""
        t_r = (LB.TD_NS + c * P + J.ev_r) * 1e-9
        return 1 - int(float(np.interp(t_r, d["time"], d[f"v({J.outs[0]})"])) > 0.5 * b.vdd)

    ref = run({None: None}, "phase constraints reference")[None]
    nominal = {}
    for c in FF_PHASE_CYCLES:
        q = to_leave(ref, c)
        dl = J.delays(ref, c, q)
        if None in dl:
            raise RuntimeError(f"{b.tag}: phase constraint reference run: Q/Q_B do not toggle in cycle {c}; {b.wd}/constraints")
        nominal[c] = (q, dl)
    if len({q for q, _ in nominal.values()}) != len(FF_PHASE_CYCLES):
        raise RuntimeError(f"{b.tag}: phase constraint reference run: Q does not rise in one judged cycle and fall "
                           f"in the other ({ {c: q for c, (q, _) in nominal.items()} }); {b.wd}/constraints")

    def evaluate(x, label):
        d = run(x, label)
        return {key: all(J.passes(d[key], c, to_leave(d[key], c), nominal[c][1]) for c in FF_PHASE_CYCLES)
                for key in x}

    return tests, evaluate, {"nominal_ns": {f"cycle {c}, Q to {q}": dl for c, (q, dl) in nominal.items()}}


def ff_phase_constraints(b, pattern, P=T_TAB_NS):
    """Setup / hold of every phase pin but EVAL against EVAL (ff_phase_evaluator): linear bisections, one
    per test, between the generator's own timing (must pass) and the far end (ff_phase_tests); a test that
    passes at its far end has no limit anywhere the bench can put the edge, and no constraint.  Returns
    (good, bad, none): {(test, 0, 0): ns} passing / failing ends, and the tests without a limit."""
    tests, evaluate, _ = ff_phase_evaluator(b, pattern, P)
    bad = {k: v["far"] for k, v in tests.items()}
    ok = evaluate(dict(bad), "phase constraints far end")
    none = sorted(k[0] for k, v in ok.items() if v)         # passes wherever the bench can put the edge
    from cedar.views import libconstraint as LC
    tests = {k: v for k, v in tests.items() if not ok[k]}
    good, bad = LC.narrow(b, evaluate, list(tests), {k: v["nominal"] for k, v in tests.items()},
                          {k: bad[k] for k in tests}, FF_CONSTR_RES_NS, "phase constraints")
    return good, bad, none


def ff_constraints(b, pattern, slews=LB.SLEWS, P=T_TAB_NS):
    """Setup of D to the rising EVAL and hold to the falling EVAL, per data slew (ff_evaluator).
    Returns (good, bad, where) as inv_constraints."""
    from cedar.views import libconstraint as LC
    evaluate, at = ff_evaluator(b, pattern, slews, P)
    keys = [(n, i, 0) for n in FF_TESTS for i in range(len(slews))]
    good, bad = LC.bisect(b, evaluate, keys, -FF_CONSTR_RANGE_NS, FF_CONSTR_RANGE_NS, FF_CONSTR_RES_NS)
    return good, bad, at


INV_LOADS = DUALRAIL_LOADS
INV_POWER_TEMPLATE = "cedar_power_1x3"     # output internal power over the load (the phase slew is fixed)
# the gates' power runs: at the frequency of the datasheet's supply-charge bench (cedar.char.dpa.FREQ; a
# CRTDPL gate's energy per cycle grows at lower frequencies: its equalised rails drift for nanoseconds)
POWER_PERIOD_NS = 1e9 / _dpa.FREQ
POWER_NCYC = 10


def characterise_inv(b: DBench, loads=INV_LOADS):
    np = _np()
    vdd, P, ncyc = b.vdd, T_TAB_NS, NCYC_TAB + 1
    data = b.run(_dut_runs(b, loads, ncyc), "table")
    outs = b.spec["outs"]
    arcs = [(pin, o, edge) for o in outs for pin, _, edge in INV_ARCS[b.cell]]
    tab = {f"{pin}->{o}": {k: np.zeros((1, len(loads))) for k in (f"cell_{edge}", f"{edge}_transition")}
           for pin, o, edge in arcs}
    caps, max_tr = {}, {}
    for j, c in enumerate(loads):
        d = data[f"table_{j}"]
        ev_r, ev_f = _edges(d, "v(eval)", vdd, True), _edges(d, "v(eval)", vdd, False)
        for o in outs:
            got = _inv_arcs(b, d, o, P)
            for pin, _, edge in INV_ARCS[b.cell]:
                rows = got[(pin, edge)]
                if not rows:
                    raise RuntimeError(f"{b.tag}: no {o} {edge} after {pin} (load {c}); {b.wd}/table")
                tab[f"{pin}->{o}"][f"cell_{edge}"][0, j] = np.mean([g[0] for g in rows])
                tab[f"{pin}->{o}"][f"{edge}_transition"][0, j] = np.mean([g[1] for g in rows])
            # function check: in evaluation the output is !A (Y) / A (Y_B): sampled at the EVAL fall
            for k in range(1, len(ev_r) - 1):
                a = _bits(ncyc + 1)[k]
                want = (1 - a) if o == "Y" else a
                vf = ev_f[ev_f > ev_r[k]][0]
                val = float(np.interp(vf - 0.02e-9, d["time"], d[f"v({o.lower()})"]))
                if not ((want and val > 0.8 * vdd) or (not want and val < 0.2 * vdd)):
                    raise RuntimeError(f"{b.tag}: {o} = {val:.3f} V at the end of evaluation {k}, A={a}")
        if j == 0:
            t_from = ev_r[1] - 1e-9
            for p in b.phase_pins():
                caps[p] = _pin_caps(d, f"v({p.lower()})", f"i(vm_{p.lower()})", vdd, t_from, sign=+1)
                max_tr[p] = _max_phase_transition(b, d, p, t_from)
            for p in b.spec["data"]:
                caps[p] = _pin_caps(d, f"v({p.lower()})", f"i(v_{p.lower()})", vdd, t_from)
            pattern = _phase_pattern(b, d, P)
    lk, settle = _static_leak(b)     # CLK held high (evaluated) and low (discharged / equalised)
    le, lp = lk["CLK"], lk["!CLK"]
    settle = {"EVAL": settle["CLK"], "!EVAL": settle["!CLK"]}
    good, bad, at = inv_constraints(b, pattern)
    for p in b.spec["data"]:
        max_tr[p] = LB.SLEWS[-1]
    return dict(kind="inv", tab=tab, caps=caps, leak_when=[("EVAL", le), ("!EVAL", lp)], leak=0.5 * (le + lp),
                leak_settle=settle, loads=list(loads), max_tr=max_tr, constr=good, constr_fail=bad, constr_at=at, pattern=pattern,
                power=inv_power(b, b.run(_dut_runs(b, loads, POWER_NCYC, P=POWER_PERIOD_NS, tag="power"), "power"),
                                loads, 0.5 * (le + lp)))


def _output_arcs(b):
    """(related phase pin, its edge rising?, output edge rising?) of every output edge's arc: INV_ARCS of an
    inverter, the falling EVAL of a flip-flop or divider (both output edges, Q and Q_B)."""
    if b.cell in INV_ARCS:
        return [(p, r, e == "rise") for p, r, e in INV_ARCS[b.cell]]
    return [("EVAL", False, True), ("EVAL", False, False)]


def _output_edges(d, name, vdd):
    """[(t, rising)] of an output's edges: each time it passes from below 45 % of VDD to above 55 % (or
    back), the last 50 % crossing before it does (a CRTDPL rail rising slowly to its equalised level, 0.6
    to 0.9 VDD, can wobble through 50 % as a data edge couples in: one edge, not three)."""
    t, v = d["time"], d[name]
    passes = sorted([(float(x), False) for x in wave.crossings(t, v, 0.45 * vdd, False)]
                    + [(float(x), True) for x in wave.crossings(t, v, 0.55 * vdd, True)])
    mid = {r: _edges(d, name, vdd, r) for r in (True, False)}
    out, high = [], bool(v[0] > 0.5 * vdd)
    for x, rising in passes:
        if rising != high:
            before = mid[rising][mid[rising] <= x]
            if len(before):
                out.append((float(before[-1]), rising))
            high = rising
    return out


def _windows(b, d, cl, leak, a, z, merge=True):
    """The cell's supply energy per phase window of one power run, the windows starting in [a, z): [(openers
    ((pin, rising), ...), output edges ((out, rising, cause pin), ...), internal J, s)].  A window runs from
    one phase edge (50 %) to the next at any of the cell's phase pins.  With `merge`, where an output edge
    crosses 50 % after the phase edge that follows its cause (the latest edge of a related pin its arcs
    name), the windows from its cause's to its own are one: that edge's energy is its arc's, wherever the
    current flows.  Internal: the energy less cl (F) VDD^2 per rising output in the window and leakage
    (W) x its length.  Output edges: _output_edges."""
    np = _np()
    vdd = b.vdd
    ev = sorted((float(t), p, r) for p in b.phase_pins() for r in (True, False)
                for t in _edges(d, f"v({p.lower()})", vdd, r))
    causes = {rising: sorted((float(t), p) for p, r_in, r_out in _output_arcs(b) if r_out == rising
                             for t in _edges(d, f"v({p.lower()})", vdd, r_in)) for rising in (True, False)}
    crossings = []                                           # (t50, cause time, out, rising, cause pin)
    for o in b.spec["outs"]:
        for tq, rising in _output_edges(d, f"v({o.lower()})", vdd):
            before = [c for c in causes[rising] if c[0] < tq]
            cause = before[-1] if before else (None, None)
            crossings.append((tq, cause[0], o, rising, cause[1]))
    out, i = [], 0
    while i < len(ev) - 1:
        j = i
        while merge and j < len(ev) - 1 and any(c[1] is not None and ev[i][0] <= c[1] < ev[j + 1][0] < c[0] for c in crossings):
            j += 1
        if j == len(ev) - 1:
            break
        t0, t1 = ev[i][0], ev[j + 1][0]
        if a <= t0 < z:
            openers = tuple((p, r) for _, p, r in ev[i:j + 1])
            if len(set(openers)) < len(openers):
                raise RuntimeError(f"{b.tag}: an output edge crosses 50 % a cycle after its cause ({openers}); {b.wd}/power")
            edges = tuple(sorted((o, r, cp) for tq, tc, o, r, cp in crossings if t0 < tq <= t1))
            if any(cp is None for _, _, cp in edges):
                raise RuntimeError(f"{b.tag}: an output edge at {t0 * 1e9:.3f} ns has no cause; {b.wd}/power")
            rises = sum(1 for _, r, _ in edges if r)
            e = _supply_energy(d, vdd, t0, t1) - rises * cl * vdd ** 2 - leak * (t1 - t0)
            out.append((openers, edges, e, t1 - t0))
        i = j + 1
    return out


def window_power(b, base_runs, runs, loads, leak):
    """Internal power per edge from power runs (generator-driven phases, the data 1,0,1,...): each phase
    edge (scalar: the generator sets its slew) the mean internal energy of the windows it opens in the
    base runs (no window merged: the flip-flop with D held, whose outputs stay; else the run at the first
    load); each output edge at each load what its window draws beyond its phase edges' energy, shared
    equally by the output edges in it (on the arc of its cause: 1 x 3 over the load), and an equal share of
    what the windows without an output edge draw beyond theirs (a phase pin's power has no load axis: so
    the energy per cycle is the run's at every load).  base_runs: [(run data, load F)]; runs: [run data]
    per load (pF); leak: W.  Returns {"phase": {(pin, rising): pJ}, "arcs": {(out, rising, related pin):
    pJ[load]}, "base_fJ": the base runs' energy per cycle less leakage}."""
    np = _np()
    vdd = b.vdd

    def span(d):
        er = _edges(d, "v(clk)", vdd, True)
        return er[1], er[-1], len(er) - 2
    phase, cycle = {}, []
    for d, cl in base_runs:
        a, z, n = span(d)
        ws = _windows(b, d, cl, leak, a, z, merge=False)
        for op, _, e, _ in ws:
            phase.setdefault(op[0], []).append(e)
        cycle.append(sum(e for _, _, e, _ in ws) / n)
    if not np.mean(cycle) > 0:
        raise RuntimeError(f"{b.tag}: no internal energy left in the base runs ({np.mean(cycle) * 1e15:.2f} fJ per cycle)")
    want = {(p, r) for p in b.phase_pins() for r in (True, False)}
    if set(phase) != want:
        raise RuntimeError(f"{b.tag}: phase edges seen {sorted(phase)}, want {sorted(want)}; {b.wd}/power")
    phase = {k: float(np.mean(v)) for k, v in phase.items()}
    arcs = {}
    rest = []
    for j, d in enumerate(runs):
        a, z, _ = span(d)
        ws = _windows(b, d, loads[j] * 1e-12, leak, a, z)
        for op, edges, e, _ in ws:
            for o, r, cp in edges:
                arcs.setdefault((o, r, cp), [[] for _ in loads])[j].append((e - sum(phase[k] for k in op)) / len(edges))
        # per output edge: the windows without one, beyond their phase edges' energy
        rest.append(sum(e - sum(phase[k] for k in op) for op, edges, e, _ in ws if not edges)
                    / max(1, sum(len(edges) for _, edges, _, _ in ws)))
    want = {(o, r_out, p) for o in b.spec["outs"] for p, _, r_out in _output_arcs(b)}
    if set(arcs) != want or any(not x for v in arcs.values() for x in v):
        seen = {k: [len(x) for x in v] for k, v in arcs.items()}
        raise RuntimeError(f"{b.tag}: output edges per arc and load {seen}, want {sorted(want)} at every load; {b.wd}/power")
    arcs = {k: (np.array([np.mean(x) for x in v]) + rest) * 1e12 for k, v in arcs.items()}
    desc = ", ".join(f"{p} {('rise' if r else 'fall')} {e * 1e15:.2f}" for (p, r), e in sorted(phase.items()))
    b.log(f"[{b.tag}] phase pin power {desc} fJ; output edges at {loads[0]} / {loads[-1]} pF: " + ", ".join(
        f"{o}{'+' if r else '-'} ({p}) {v[0] * 1e3:.2f} / {v[-1] * 1e3:.2f}" for (o, r, p), v in sorted(arcs.items())) + " fJ")
    return {"phase": {k: v * 1e12 for k, v in phase.items()}, "arcs": arcs, "base_fJ": float(np.mean(cycle)) * 1e15}


def inv_power(b, data, loads, leak):
    """Internal power of a dual-rail gate from its power runs (generator-driven phases, data 1,0,1,...,
    every output on the same load, at the datasheet's supply-charge bench's period): window_power, the
    base the run at the first load."""
    runs = [data[f"power_{j}"] for j in range(len(loads))]
    return window_power(b, [(runs[0], loads[0] * 1e-12)], runs, loads, leak)


def _ff_check(b, d, P, outs=("q", "q_b")):
    """Pass if Q / Q_B sampled just before each CLK fall (cycles warm.. ) are valid, complementary and
    alternate (the divider's toggle; the flip-flop's D alternates every cycle)."""
    np = _np()
    vdd, t = b.vdd, d["time"]
    ef = _edges(d, "v(clk)", vdd, False)
    if len(ef) < CHECK_WARM + CHECK_CYC + 1:
        return False
    ts = ef[CHECK_WARM:CHECK_WARM + CHECK_CYC + 1] - 0.01e-9
    q, qb = np.interp(ts, t, d["v(q)"]), np.interp(ts, t, d["v(q_b)"])
    bit = lambda x: np.where(x < 0.2 * vdd, 0, np.where(x > 0.8 * vdd, 1, -1))
    bq, bqb = bit(q), bit(qb)
    return bool((bq >= 0).all() and (bqb >= 0).all() and (bq != bqb).all() and (np.diff(bq) != 0).all())


def power_desc(r, runs, base, adds):
    """The Liberty header's lines on window_power: `runs` how the power runs ran, `base` which runs the phase
    edges' energy comes from, `adds` what the output edges carry (the energy a toggling cycle adds)."""
    import textwrap
    text = (f"Internal power (pJ per edge): power runs as the table runs but at {runs}, cut into windows: one "
            "runs from a phase edge (50 %) to the next at any of the cell's phase pins; where an output edge "
            "crosses 50 % after the phase edge that follows its cause (its arc's related pin edge), the windows "
            "from the cause to it are one.  A window's internal energy is its supply energy - C VDD^2 per rising "
            "output in it - leakage x its length; an output edge is its last 50 % crossing before it "
            "passes from below 45 % of VDD to above 55 % or back (a wobble about 50 % is one edge).  Each phase edge (scalar: the generator sets "
            f"the phase slew) carries the mean internal energy of the windows it opens in the runs {base} "
            f"{r['power']['base_fJ']:.2f} fJ per cycle; each output edge (on the arc of its cause, 1 x 3 over "
            "the load) what its window draws beyond its phase edges' energy, shared equally by the output "
            "edges in it, and an equal share of what the windows without an output edge draw beyond theirs (a "
            f"phase pin's power has no load axis): {adds}.")
    return textwrap.wrap(text, 105)


FF_POWER_PERIOD_NS = 1e9 / ENERGY_F    # the frequency the slices' energy is stated at (cedar.char.dualrail_ff)


def ff_power(b, loads, leak, P_ns=FF_POWER_PERIOD_NS):
    """Internal power of a flip-flop or divider from power runs (generator-driven phases, period P_ns,
    POWER_NCYC cycles, Q and Q_B on the same load L; the flip-flop's D 1,0,1,... and also held at 0 and at
    1, its outputs still): window_power, the base the flip-flop's held runs (the divider, which always
    toggles, its run at the first load).  A toggling cycle's output edges carry what the cycle adds to
    that: storing a new bit, plus more load."""
    runs = _dut_runs(b, loads, POWER_NCYC, P=P_ns, tag="power")
    if b.spec["data"]:
        runs += [dict(runs[0], name=f"hold_{v}", label=f"power D held at {v}", bits=[v] * (POWER_NCYC + 1)) for v in (0, 1)]
    data = b.run(runs, "power")
    toggling = [data[f"power_{j}"] for j in range(len(loads))]
    base = ([(data[f"hold_{v}"], loads[0] * 1e-12) for v in (0, 1)] if b.spec["data"]
            else [(toggling[0], loads[0] * 1e-12)])
    for j, d in enumerate(toggling):
        # counted over whole periods from the first EVAL fall after the second CLK rise: at ss and the
        # largest load an output edge follows its EVAL fall by more than the rest of that period
        er, ef = _edges(d, "v(clk)", b.vdd, True), _edges(d, "v(eval)", b.vdd, False)
        n, w0 = len(er) - 2, ef[ef > er[1]][0]
        for o in b.spec["outs"]:
            got = [r for t, r in _output_edges(d, f"v({o.lower()})", b.vdd) if w0 <= t < w0 + n * P_ns * 1e-9]
            if len(got) != n or any(x == y for x, y in zip(got, got[1:])):
                raise RuntimeError(f"{b.tag}: {o} does not toggle once per cycle in the power run at {loads[j]} pF; {b.wd}/power")
    for v in (0, 1) if b.spec["data"] else ():
        d = data[f"hold_{v}"]
        t1 = _edges(d, "v(clk)", b.vdd, True)[1]
        if any((_edges(d, f"v({o.lower()})", b.vdd, r) > t1).any() for o in b.spec["outs"] for r in (True, False)):
            raise RuntimeError(f"{b.tag}: an output switches with D held at {v}; {b.wd}/power")
    return window_power(b, base, toggling, loads, leak)


def characterise_ff(b: DBench, loads=LB.LOADS, search=True):
    np = _np()
    vdd, P, ncyc = b.vdd, T_TAB_NS, NCYC_TAB + 1
    data = b.run(_dut_runs(b, loads, ncyc), "table")
    outs = b.spec["outs"]
    tab = {o: {k: np.zeros((1, len(loads))) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
           for o in outs}
    caps, max_tr = {}, {}
    for j, c in enumerate(loads):
        d = data[f"table_{j}"]
        t = d["time"]
        if not _ff_valid_all(b, d):
            raise RuntimeError(f"{b.tag}: Q does not follow D / toggle in the table run (load {c}); {b.wd}")
        ev_r, ev_f = _edges(d, "v(eval)", vdd, True), _edges(d, "v(eval)", vdd, False)
        for o in outs:
            v = f"v({o.lower()})"
            got = {"rise": [], "fall": []}
            for k in range(1, len(ev_f) - 1):
                tq, rising = LB._next_cross(t, d[v], 0.5 * vdd, ev_f[k])
                if tq is None or tq > ev_f[k] + P * 1e-9:
                    raise RuntimeError(f"{b.tag}: {o} did not switch within a period after EVAL fall {k} (load {c})")
                got["rise" if rising else "fall"].append(((tq - ev_f[k]) * 1e9, LB._transition(t, d[v], tq, vdd, rising)))
            for key in ("rise", "fall"):
                if not got[key]:
                    raise RuntimeError(f"{b.tag}: {o} never {key}s (load {c})")
                tab[o][f"cell_{key}"][0, j] = np.mean([g[0] for g in got[key]])
                tab[o][f"{key}_transition"][0, j] = np.mean([g[1] for g in got[key]])
        if j == 0:
            t_from = ev_r[1] - 1e-9
            for p in b.phase_pins():
                caps[p] = _pin_caps(d, f"v({p.lower()})", f"i(vm_{p.lower()})", vdd, t_from, sign=+1)
                max_tr[p] = _max_phase_transition(b, d, p, t_from)
            for p in b.spec["data"]:
                caps[p] = _pin_caps(d, f"v({p.lower()})", f"i(v_{p.lower()})", vdd, t_from)
                max_tr[p] = LB.SLEWS[-1]
            pattern = _phase_pattern(b, d, P)
    lk, settle = _static_leak(b)     # CLK held high (evaluated) and low (discharged)
    le, lp = lk["CLK"], lk["!CLK"]
    res = dict(kind="ff", tab=tab, caps=caps, leak_when=[("EVAL", le), ("!EVAL", lp)], leak=0.5 * (le + lp),
               leak_settle={"EVAL": settle["CLK"], "!EVAL": settle["!CLK"]}, loads=list(loads), max_tr=max_tr,
               pattern=pattern, power=ff_power(b, loads, 0.5 * (le + lp)))
    if b.spec["data"]:
        good, bad, at = ff_constraints(b, pattern)
        res.update(constr=good, constr_fail=bad, constr_at=at)
    good, bad, none = ff_phase_constraints(b, pattern)
    res.update(phase_constr=good, phase_constr_fail=bad, phase_none=none, phase_width=ff_phase_width(pattern))
    if not search:
        return res

    gen_vec = [f"v(g_{p.lower()})" for p in PHASES]

    def chain_ok(d, Pn):
        """The cell divides (or follows D) and the generator's phases are valid: the period of the chain
        (below the generator's range a slice can still toggle on broken phases, which is no operation)."""
        w = {"time": d["time"], **{f"v({p.lower()})": d[f"v(g_{p.lower()})"] for p in PHASES}}
        return _ff_check(b, d, Pn) and bool(_dpa.phase_check(w, b.vdd, Pn * 1e-9)[0])

    def run_at(Pn, label):
        n = CHECK_WARM + CHECK_CYC + 2
        r = dict(name="chk", label=label, clk_slew=DATA_SLEW_NS, period=Pn, ncyc=n, cl=LB.MINPER_LOAD_PF,
                 tmax=min(TMAX_NS * 2, Pn / 100), bits=_bits(n + 1), vec=gen_vec)
        return chain_ok(b.run([r], "bisect")["chk"], Pn)

    def run_pair(hi, lo):
        """Both bracket ends in ONE ngspice session: (hi passes, lo passes)."""
        n = CHECK_WARM + CHECK_CYC + 2
        rr = [dict(name=nm, label=f"min_period bracket {Pn:.4f} ns", clk_slew=DATA_SLEW_NS, period=Pn, ncyc=n,
                   cl=LB.MINPER_LOAD_PF, tmax=min(TMAX_NS * 2, Pn / 100), bits=_bits(n + 1), vec=gen_vec)
              for nm, Pn in (("hi", hi), ("lo", lo))]
        dd = b.run(rr, "bracket")
        return chain_ok(dd["hi"], hi), chain_ok(dd["lo"], lo)

    # the wide bracket, both ends checked (not one around cedar.char's figure: this search must not
    # depend on which make job finished first, and tests/test_liberty_dualrail.py compares the two)
    hi, lo, src = PER_HI_NS, PER_LO_NS, "wide"
    ok_hi, ok_lo = run_pair(hi, lo)
    if not ok_hi:
        raise RuntimeError(f"{b.tag}: fails at {hi} ns")
    if ok_lo:
        raise RuntimeError(f"{b.tag}: search never fails ({lo} ns passes)")
    good, bad, n = LB.bisect_geometric(b, "min_period", hi, lo, run_at,
                                       label=lambda n, mid: f"min_period step {n}: {mid:.4f} ns")
    res.update(min_period=good, min_period_fail=bad, bisect_steps=n, bracket=(hi, lo, src))
    return res


def _ff_valid_all(b, d):
    """Table run: Q alternates every cycle after the first (D = 1,0,1,... or the divider's toggle)."""
    np = _np()
    vdd, t = b.vdd, d["time"]
    ef = _edges(d, "v(clk)", vdd, False)
    ts = ef[1:] - 0.01e-9
    q, qb = np.interp(ts, t, d["v(q)"]), np.interp(ts, t, d["v(q_b)"])
    bq = np.where(q < 0.2 * vdd, 0, np.where(q > 0.8 * vdd, 1, -1))
    bqb = np.where(qb < 0.2 * vdd, 0, np.where(qb > 0.8 * vdd, 1, -1))
    return bool(len(ts) >= 3 and (bq >= 0).all() and (bq != bqb).all() and (np.diff(bq) != 0).all())


def phase_timing(r, test, x):
    """(timing_type, value ns) of a phase-pin constraint measured as offset x (ff_phase_tests): a setup to the
    rising EVAL and a hold to the falling one; where the edge may cross more than half of the evaluation,
    the other EVAL edge is what limits it, and the constraint is written against that edge (a setup to
    the falling EVAL: the distance before its fall; a hold to the rising EVAL: the distance after its rise)."""
    kind = test.split("_")[0]
    w = r["phase_width"]
    if kind == "hold":
        return ("hold_rising", w + x) if x < -w / 2 else ("hold_falling", x)
    return ("setup_falling", w + x) if x < -w / 2 else ("setup_rising", x)


def _phase_groups(r, p):
    """The setup and hold groups of phase pin p against EVAL (scalar tables)."""
    out = []
    for (name, _, _), x in sorted(r["phase_constr"].items()):
        pin, test = name.split(":")
        if pin != p:
            continue
        ttype, val = phase_timing(r, test, x)
        out += ["      timing () {", '        related_pin : "EVAL";', f"        timing_type : {ttype};",
                f"        {test.split('_')[1]}_constraint (scalar) {{", f'          values ("{LF._fmt(val)}");',
                "        }", "      }"]
    return out


def _pins_in(r, clock=None, min_period=None, clocks=()):
    """Input pins; `clock` (and every pin of `clocks`) is a clock pin with min_period; a data
    pin carries its setup to the rising and hold to the falling `clock` (r["constr"], 1 x 3 over its slew)."""
    from cedar.views import libconstraint as LC
    Lx = []
    for p, (cr, cf) in sorted(r["caps"].items()):
        Lx += [f"    pin ({p}) {{", "      direction : input;"]
        if p == clock or p in clocks:
            Lx.append("      clock : true;")
        Lx += [f"      capacitance : {LF._fmt(0.5 * (cr + cf))};",
               f"      rise_capacitance : {LF._fmt(cr)};", f"      fall_capacitance : {LF._fmt(cf)};",
               f"      max_transition : {LF._fmt(r['max_tr'][p])};"]
        if (p == clock or p in clocks) and min_period is not None:     # every phase has the CLK period
            Lx.append(f"      min_period : {LF._fmt(min_period)};")
        if p != clock and p not in clocks:
            Lx += LC.groups(clock, ("rising", "falling"), r["constr"], len(LB.SLEWS), 1)
        elif "power" in r:           # a phase pin: its constraints against EVAL, scalar power per edge
            Lx += _phase_groups(r, p) if p != clock else []
            pw = r["power"]["phase"]
            Lx += ["      internal_power () {"]
            for k, rising in (("rise_power", True), ("fall_power", False)):
                Lx += [f"        {k} (scalar) {{", f'          values ("{LF._fmt(pw[(p, rising)])}");', "        }"]
            Lx.append("      }")
        Lx.append("    }")
    return Lx


def _arc(r, o, related, ttype=None, sense=None, only=None):
    Lx = ["      timing () {", f'        related_pin : "{related}";']
    if ttype:
        Lx.append(f"        timing_type : {ttype};")
    if sense:
        Lx.append(f"        timing_sense : {sense};")
    keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for k in keys:
        if only and not k.startswith(only) and not k.startswith("cell_" + only):
            continue
        Lx += LF._table(k, "cedar_delay_1x3", r["tab"][o][k])
    return Lx + ["      }"]


def body_inv(cell, r):
    from cedar.views import libconstraint as LC
    n = len(LB.SLEWS)
    Lx = []
    for p, (cr, cf) in sorted(r["caps"].items()):
        Lx += [f"    pin ({p}) {{", "      direction : input;"]
        if p in PIN_PHASE:           # a phase of the generator: a clock (the data are timed against EVAL)
            Lx.append("      clock : true;")
        Lx += [f"      capacitance : {LF._fmt(0.5 * (cr + cf))};",
               f"      rise_capacitance : {LF._fmt(cr)};", f"      fall_capacitance : {LF._fmt(cf)};",
               f"      max_transition : {LF._fmt(r['max_tr'][p])};"]
        if p not in PIN_PHASE:       # stable from before EVAL rises to after it falls
            Lx += LC.groups("EVAL", ("rising", "falling"), r["constr"], n, 1, swap=p.endswith("_B"))
        else:
            pw = r["power"]["phase"]
            Lx += ["      internal_power () {"]
            for k, rising in (("rise_power", True), ("fall_power", False)):
                Lx += [f"        {k} (scalar) {{", f'          values ("{LF._fmt(pw[(p, rising)])}");', "        }"]
            Lx.append("      }")
        Lx.append("    }")
    for o in ("Y", "Y_B"):
        f = "!A" if o == "Y" else "A"
        Lx += [f"    pin ({o}) {{", "      direction : output;", f'      function : "{f}";',
               f"      max_capacitance : {LF._fmt(r['loads'][-1])};"]
        for pin, rising_in, edge in INV_ARCS[cell]:
            tabs = r["tab"][f"{pin}->{o}"]
            # an edge arc, like a register's clock-to-output: the phase is a clock that ends here, the output
            # is launched by its edge (a combinational arc would carry the clock on into the data logic)
            Lx += ["      timing () {", f'        related_pin : "{pin}";',
                   f"        timing_type : {'rising_edge' if rising_in else 'falling_edge'};"]
            for k in (f"cell_{edge}", f"{edge}_transition"):
                Lx += LF._table(k, "cedar_delay_1x3", tabs[k])
            Lx.append("      }")
        for pin, rising_in, edge in INV_ARCS[cell]:
            Lx += ["      internal_power () {", f'        related_pin : "{pin}";']
            Lx += LF._table(f"{edge}_power", INV_POWER_TEMPLATE, r["power"]["arcs"][(o, edge == "rise", pin)],
                            ind="        ") + ["      }"]
        Lx.append("    }")
    return Lx


def body_ff(cell, r):
    div = "div2" in cell
    Lx = ["    ff (IQ, IQN) {", '      clocked_on : "!EVAL";', f'      next_state : "{"IQN" if div else "D"}";', "    }"]
    # every phase pin is a clock (the generator's phases: pre-charge / discharge are no data)
    Lx += _pins_in(r, clock="EVAL", min_period=r["min_period"], clocks=set(PIN_PHASE) & set(r["caps"]))
    for o in ("Q", "Q_B"):
        Lx += [f"    pin ({o}) {{", "      direction : output;", f'      function : "{"IQ" if o == "Q" else "IQN"}";',
               f"      max_capacitance : {LF._fmt(LB.LOADS[-1])};"]
        Lx += _arc(r, o, "EVAL", "falling_edge")
        Lx += ["      internal_power () {", '        related_pin : "EVAL";']
        for k, rising in (("rise_power", True), ("fall_power", False)):
            Lx += LF._table(k, INV_POWER_TEMPLATE, r["power"]["arcs"][(o, rising, "EVAL")], ind="        ")
        Lx += ["      }", "    }"]
    return Lx


def desc_dut(cell, r):
    sp = SPECS[cell]
    d = ["Bench tests/cases/lib_dualrail.cir: ideal CLK (period %g ns, 20-80 %% slew %g ns) -> EXTRACTED"
         % (T_TAB_NS, DATA_SLEW_NS),
         f"cedar_clkgen3 (own supply, {GEN_PHASE_LOAD_PF * 1e3:g} fF extra per phase) -> this cell's phase pins through 0 V",
         "sources (pin charge).  The phase slews are therefore those of the generator, not a free variable:",
         "the tables are 1 x 3 over the output load (ideal capacitor on every output at once).",
         "Data inputs: ideal PWL sources, 1,0,1,... per cycle, changed 0.75 T after the CLK rise (discharge",
         f"phase), 20-80 % slew {DATA_SLEW_NS} ns.  Delays 50 % phase pin -> 50 % output, transitions 20-80 %,",
         "means over the cycles after the first.  Pin capacitance (data AND phase pins): charge into the pin",
         "between the mid-points around each edge / VDD (rise / fall).  Leakage: CLK held high and low",
         "(the hold and windows below): CLK high = evaluated (when EVAL), CLK low = discharged /",
         "equalised (when !EVAL)."]
    if sp["kind"] == "inv":
        at = r["constr_at"]
        c, cf = r["constr"], r["constr_fail"]
        v = lambda k: f"{c[(k, 0, 0)]:.4f} (fail {cf[(k, 0, 0)]:.4f})"
        d += ["Modelled: functions Y = !A, Y_B = A, VALID DURING EVALUATION ONLY (checked in every simulated cycle",
              "at the end of the evaluation); outside it the outputs are pre-charged / discharged / equalised, which",
              "no Liberty function expresses.  Each output edge has the arc of the phase edge that makes it, an edge",
              "arc (rising_edge / falling_edge of that phase, like a register's clock-to-output: the phases are clocks",
              "that end here and the outputs are launched by them; 1 x 3 over the load, means over the cycles after",
              "the first):"]
        if cell == "cedar_tdpl_inv":
            d += ["  EVAL rise -> fall (the true rail discharges in evaluation), PRE_B fall -> rise (both rails pre-charged),",
                  "  DIS rise -> fall (the rail left high discharged after evaluation)."]
        else:
            d += ["  EVAL rise -> fall (the false rail discharges in evaluation), EQ_B fall -> rise (the low rail rises",
                  "  through 50 % as the rails equalise, to about 0.6 VDD, and then drifts up for nanoseconds: the",
                  "  restore pair takes it to VDD only in the next evaluation).  That rise's transition is the one of its",
                  "  fast part: from 20 % to where its slope falls below a tenth of its 50 % slope, scaled to 20-80 %",
                  "  (cedar.views.libbench._transition); a static gate reading the rail sees it near 0.6-0.75 VDD until",
                  "  then.  The true rail's rise in evaluation starts above 50 %: no 50 % crossing, no arc."]
        d += ["Phase pins are clock pins (the generator's phases); their max_transition is the largest 20-80 %",
              "transition they had in the table runs (no table has their slew as an axis: the generator sets it).",
              f"Setup of A / A_B to the rising EVAL and hold to the falling EVAL (1 x 3 tables over the data slew,",
              "the pair changing together; A's rise_constraint is A rising, A_B's is A_B rising): the cell alone, its",
              "phase pins driven by the generator's phases as seen in the first table run (cycle 2: their waveforms,",
              f"within {REPLAY_TOL * 100:g} % of VDD, replayed every period), "
              f"{LB.MINPER_LOAD_PF} pF on each output, max step {INV_CONSTR_TMAX_NS * 1e3:g} ps;",
              f"per data slew a linear bisection to {INV_CONSTR_RES_NS * 1e3:g} ps between +-{INV_CONSTR_RANGE_NS:g} ns "
              "(both ends checked: + passes,",
              "- fails), four tests per run: the data change s before the EVAL rise (setup; the new value must be",
              "evaluated) or h after the EVAL fall (hold; the old value must survive); outputs judged from the EVAL",
              f"rise to {INV_CONSTR_GUARD_NS * 1e3:g} ps before the {INV_WINDOW_END[cell][0]} edge that ends their valid window "
              f"({at['judged_ns']:.3f} ns after the CLK rise; EVAL",
              f"rises at {at['eval_rise_ns']:.3f} and falls at {at['eval_fall_ns']:.3f} ns): the rail of !A falls (its delay from the EVAL",
              "rise bounded), the other must keep its level (one rail falls per evaluation: a late datum that",
              "discharges the wrong rail fails even where a restore pair pulls it back up).",
              *LC.criterion_lines(INV_CONSTR_RANGE_NS, arc="EVAL->Y / Y_B"),
              "At the first slew:",
              f"  setup rise {v('setup_rise')}, setup fall {v('setup_fall')}, hold rise {v('hold_rise')}, "
              f"hold fall {v('hold_fall')} ns."]
        d += [f"Load axis {r['loads']} pF (max_capacitance {r['loads'][-1]} pF): at {LB.LOADS[-1]} pF the pre-charge pulse (width",
              "fixed by the generator) leaves the outputs near VDD/2 before evaluation (simulated, tt and ss).",
              *power_desc(r, f"{1e3 / POWER_PERIOD_NS:g} MHz (the datasheet's supply-charge bench; {POWER_NCYC} cycles)",
                          "at the first load,", "what more load adds"),
              "Not modelled: internal power of A / A_B (they change in the discharge phase, every cycle on this",
              "bench: their energy is in the windows they change in; how much the supply energy varies with the",
              "data is the datasheet's NED)."]
    else:
        div = "div2" in cell
        d += ["Modelled: the evaluate clock EVAL as clocked_on \"!EVAL\": the cell triggers on the FALLING EVAL",
              "edge (I1 samples while EVAL is high, I2 and the latch take it when EVAL falls; seen in every",
              "cycle).  ff next_state " + ("IQN (divide by two)" if div else "D") + "; EVAL(fall) -> Q / Q_B arcs (1 x 3), pin",
              "caps of all inputs, internal power, leakage, min_period of every phase pin (the CLK period)" + ("." if div else ", setup / hold of D (below)."),
              "min_period: geometric bisection of the CLK period of the SAME chain (generator + this cell) to",
              f"{(LB.BISECT_RATIO - 1) * 100:g} %, {LB.MINPER_LOAD_PF} pF on Q and Q_B; pass = Q, Q_B sampled 10 ps before each CLK fall valid",
              f"(<20 % / >80 % VDD), complementary and alternating for {CHECK_CYC} cycles after {CHECK_WARM}"
              + ("" if div else " (D = 1,0,1,...)") + ", and the generator's phases",
              "valid in every cycle after the first two (cedar.char.dpa.phase_check: below the generator's range a slice",
              "can still toggle on broken phases, which is no operation).",
              "The EVAL period equals the CLK period, so this is the cell's period AS CLOCKED BY cedar_clkgen3;",
              "it may be set by the generator (its phases fail first), not the flip-flop.",
              f"Search: passes at {r['min_period']:.4g} ns, fails at {r['min_period_fail']:.4g} ns (bracket "
              f"{r['bracket'][0]:.4g} ns pass / {r['bracket'][1]:.4g} ns fail).",
              "Phase pins are clock pins (the generator's phases); their max_transition is the largest 20-80 %",
              "transition they had in the first table run."]
        if sp["data"]:
            at, c, cf = r["constr_at"], r["constr"], r["constr_fail"]
            v = lambda k: f"{c[(k, 0, 0)]:.4f} (fail {cf[(k, 0, 0)]:.4f})"
            d += ["Setup of D to the RISING EVAL and hold to the FALLING EVAL (1 x 3 tables over the D slew): I1",
                  "evaluates D while EVAL is high, so D must be stable from before EVAL rises to after it falls",
                  "(the capture is the evaluation window, the output follows its falling edge).  Bench: the cell",
                  "alone, its phase pins driven by the generator's phases as seen in the first table run (cycle 2:",
                  f"their waveforms, within {REPLAY_TOL * 100:g} % of VDD, replayed every period), "
                  f"{LB.MINPER_LOAD_PF} pF on Q and Q_B,",
                  f"max step {FF_CONSTR_TMAX_NS * 1e3:g} ps; per D slew a linear bisection to {FF_CONSTR_RES_NS * 1e3:g} ps "
                  f"between +-{FF_CONSTR_RANGE_NS:g} ns (both ends checked), four",
                  "tests per run, each in a cycle where Q must change: D rises / falls s before the EVAL rise (setup:",
                  "the new D must be captured) or h after the EVAL fall (hold: the old D must be); a test passes",
                  f"when Q and Q_B cross 50 % towards that value within {1 + FF_PUSHOUT:g} x their delay in a reference run",
                  f"with D {FF_CONSTR_RANGE_NS:g} ns from the EVAL edges, and are at valid levels (< 20 % / > 80 % VDD) "
                  f"{INV_CONSTR_GUARD_NS * 1e3:g} ps",
                  f"before the next EVAL rise (EVAL rises {at['eval_rise_ns']:.3f} ns and falls {at['eval_fall_ns']:.3f} ns "
                  "after the CLK rise), and I1 evaluated",
                  f"one rail only: the rail of the other value ({FF_RAILS[0]} for D = 0, {FF_RAILS[1]} for D = 1) never below 50 % "
                  "while EVAL is high (a late D",
                  "that discharges both rails fails even where a restore pair brings the output right; it also breaks the",
                  "constant-charge property the cell exists for).  At the first D slew:",
                  f"  setup rise {v('setup_rise')}, setup fall {v('setup_fall')}, hold rise {v('hold_rise')}, "
                  f"hold fall {v('hold_fall')} ns."]
        pcs = "; ".join(f"{name} {phase_timing(r, name.split(':')[1], x)[0]} {phase_timing(r, name.split(':')[1], x)[1]:.4f}"
                        f" (offset {x:.4f}, fail {r['phase_constr_fail'][(name, 0, 0)]:.4f})"
                        for (name, _, _), x in sorted(r["phase_constr"].items()))
        d += ["The other phase pins against EVAL (scalar: the phase's slew is the generator's): the phase edge before",
              "the EVAL rise (a phase ending) as a setup, the first edge after the EVAL fall (the next phase starting)",
              "as a hold; each moved alone, in a run of its own on the same replayed bench (a failed test changes a",
              "divider's phase), Q changing in every cycle (D alternates, or the divider toggles), the edge moved in",
              f"cycles {' and '.join(map(str, FF_PHASE_CYCLES))} (Q rises in one, falls in the other; both must pass),",
              f"judged as the D tests, linear bisection to {FF_CONSTR_RES_NS * 1e3:g} ps between the generator's",
              f"own timing (must pass) and the edge moved across the evaluation and {FF_PHASE_PAST_NS:g} ns past it, short of the pin's",
              f"neighbouring edge by {FF_PHASE_MARGIN_NS:g} ns (must fail).  Where the edge may cross more than half of the evaluation, the",
              "constraint is written against the other EVAL edge.  Offsets: positive = before the EVAL rise (setup) /",
              "after the EVAL fall (hold), ns: " + (pcs or "none") + "."]
        if r["phase_constr"] and not sp["data"]:     # no D paragraph above states the criterion
            d += [f"Criterion: Q and Q_B cross 50 % towards the value the cycle must give within {1 + FF_PUSHOUT:g} x their delay",
                  "in the reference run (every phase edge where the generator puts it), are at valid levels (< 20 % /",
                  f"> 80 % VDD) {INV_CONSTR_GUARD_NS * 1e3:g} ps before the next EVAL rise, and I1 evaluated one rail only."]
        if r["phase_none"]:
            d += ["No constraint (the cell captures correctly wherever the bench puts the edge, across the whole",
                  "evaluation and beyond, so the pin's only timing is the clock period, min_period): "
                  + ", ".join(r["phase_none"]) + "."]
        d += [*power_desc(r, f"{1e3 / FF_POWER_PERIOD_NS:g} MHz (the frequency the slices' energy is stated at; "
                             f"{POWER_NCYC} cycles, Q and Q_B on the same load)",
                          "at the first load, the divider always toggling," if div else
                          "with D held at 0 and at 1, the outputs still,",
                          "what more load adds" if div else "what storing a new bit (D = 1,0,1,...) and more load add"),
              "Not modelled: min_pulse_width of EVAL (its width is fixed by the generator); reset (none; initial",
              "state unknown)."]
    return d


# ------------------------------------------------------------------------------- writer / entry
def generate(cell, corner, out_dir=LB.LIB_DIR, log=print, workdir=None):
    t0 = _time.time()
    b = DBench(cell, corner, log=log, workdir=workdir)
    kind = SPECS[cell]["kind"]
    log(f"[{b.tag}] start ({kind}, dual-rail recipe)")
    if kind == "clkgen":
        r = characterise_clkgen(b)
        r["body"], desc = body_clkgen(r), desc_clkgen(r)
        hdr = ["Modelled: CLK a clock pin with min_period and min_pulse_width; CLK -> PRE_B/EVAL/DIS/DIS_B arcs",
               "(3 x 3 NLDM, both edges of each phase), CLK pin capacitance, internal power of CLK and the phases,",
               "leakage (CLK high, low, mean).",
               "Functions of CLK alone for EVAL, DIS, DIS_B (see above for what they miss); none for PRE_B."]
    elif kind == "inv":
        r = characterise_inv(b)
        r["body"], desc, hdr = body_inv(cell, r), desc_dut(cell, r), []
    else:
        r = characterise_ff(b)
        r["body"], desc, hdr = body_ff(cell, r), desc_dut(cell, r), []
    extra = {}
    if "constr" in r:
        extra = {"constraints": LB.constraint_brackets(r["constr"], r["constr_fail"]), "phase_pattern": r["pattern"],
                 "constraint_where": r["constr_at"]}
    if "limits" in r:
        extra["limits"] = r["limits"]
    if "phase_constr" in r:
        extra.update(phase_constraints=LB.constraint_brackets(r["phase_constr"], r["phase_constr_fail"]),
                     phase_pattern=r["pattern"], phase_width_ns=r["phase_width"], phase_none=r["phase_none"])
    LB.dump_measured(b.wd, r["tab"], slews=r.get("slews", []), loads=r["loads"], **extra)   # inv / ff: one row
    r["area"] = LB._area(cell)
    r["ngspice"] = LB._ngspice_version()
    path = Path(out_dir) / f"{cell}_{corner}.lib"
    r["kind"] = f"dualrail_{cell}"
    text = LF.liberty_text(cell, corner, r, desc, model=tuple(hdr))
    # 1 x 3 template (load only: the phase slew is fixed by the generator); the generator's 3 x 3 over its loads
    if kind == "clkgen":
        tmpl = [f"  lu_table_template ({GEN_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;", f"    index_1 ({LF._row(r['slews'])});",
                f"    index_2 ({LF._row(r['loads'])});", "  }",
                f"  power_lut_template ({GEN_POWER_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
                "    variable_2 : total_output_net_capacitance;", f"    index_1 ({LF._row(r['slews'])});",
                f"    index_2 ({LF._row(r['loads'])});", "  }"]
    else:
        tmpl = ["  lu_table_template (cedar_delay_1x3) {", "    variable_1 : total_output_net_capacitance;",
                f"    index_1 ({LF._row(r['loads'])});", "  }"]
        if kind in ("inv", "ff"):
            tmpl += [f"  power_lut_template ({INV_POWER_TEMPLATE}) {{", "    variable_1 : total_output_net_capacitance;",
                     f"    index_1 ({LF._row(r['loads'])});", "  }"]
    text = text.replace("  power_lut_template (cedar_power_3x3) {", "\n".join(tmpl) + "\n  power_lut_template (cedar_power_3x3) {", 1)
    text = text.replace("python -m cedar.views.liberty " + cell, "python -m cedar.views.liberty_dualrail " + cell)
    LF.write_if_changed(path, text)
    log(f"[{b.tag}] wrote {path} ({_time.time() - t0:.0f} s)")
    return path, r


def main(argv=None):
    import argparse
    from concurrent.futures import ThreadPoolExecutor
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", default=list(SPECS))
    ap.add_argument("--corners", nargs="+", default=list(LB.CORNERS), choices=list(LB.CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    jobs = [(c, k) for c in (a.cells or list(SPECS)) for k in a.corners]
    t0 = _time.time()
    with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
        list(ex.map(lambda j: generate(*j, log=lambda s: print(s, flush=True)), jobs))
    print(f"liberty_dualrail: {len(jobs)} views in {_time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    _sys.exit(main())
