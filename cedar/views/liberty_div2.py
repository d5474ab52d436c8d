"""Liberty recipe of the divide-by-two cells (kind div2: a clocked toggle, Q only): CLK->Q NLDM
tables, internal power, CLK capacitance, leakage per state, min_period / min_pulse_width.
"""
from __future__ import annotations

from cedar.sim import wave
from cedar.views.libbench import (BISECT_RATIO, bisect_geometric, CHECK_CYC, CHECK_WARM, leak_hold_ns, leak_tmax_ns, leak_summary,
                                  LOADS, MINPER_LOAD_PF, SLEW_HI, SLEW_LO,
                                  SLEWS, TMAX_TABLE_NS, Bench, _edge_run, _next_cross, _transition,
                                  div_check, check_cycles, leak_power, limit_over_slews, slew_limits_desc)
from cedar.views.libfile import _fmt, _table

SPECS = {
    "cedar_tspc_div2": dict(kind="div2", half_ns=2.0),
    "cedar_sabl_div2": dict(kind="div2", half_ns=2.0),
}

MODEL = {
    "div2": ("Modelled: CLK->Q rising_edge arc (NLDM cell_rise/cell_fall, rise/fall_transition), internal "
             "power (Q edges on the rising CLK; CLK pin: energy of the falling CLK edge), CLK pin "
             "capacitance, leakage per state (CLK, Q) and mean, ff group (divide-by-two: next_state = "
             "IQN), CLK min_period and min_pulse_width_high/low.  Not modelled: no data input, so no "
             "setup/hold; no reset (the state after power-up is unknown, as in the Verilog model); "
             "output-to-output or noise data; the internal nodes are dynamic (no hold-time limit on "
             "a stopped clock is stated).",),
}


# CLK limits: (CLK high, CLK low) of a run at value x (ns), the other phase the table runs' half period
LIMIT_SHAPES = {"min_period": lambda x, half: (x / 2, x / 2),
                "min_pulse_width_high": lambda x, half: (x, half),
                "min_pulse_width_low": lambda x, half: (half, x)}


def limit_bracket(b: Bench, what):
    """(upper end: must pass, lower end: must fail) of a CLK limit's search (ns): the table runs' period or
    half period, and the fastest edge's length (twice it for the period)."""
    half, floor = b.spec["half_ns"], SLEWS[0] / (SLEW_HI - SLEW_LO)
    return (2 * half, 2 * floor) if what == "min_period" else (half, floor)


def limit_ok(b: Bench, what, x, slew, label=""):
    """One run of the limit check: CLK of 20-80 % slew `slew` shaped by LIMIT_SHAPES[what] at x ns, Q on
    MINPER_LOAD_PF; True if Q, sampled 0.9 period after each rising CLK, is valid and alternates
    (div_check)."""
    th, tl = LIMIT_SHAPES[what](x, b.spec["half_ns"])
    run = _edge_run("chk", f"{what} CLK slew {slew} ns {label}", slew, th, tl, MINPER_LOAD_PF,
                    check_cycles(slew, th + tl), min(th, tl) / 50)
    d = b.run("lib_div2.cir", [run], ["v(clk)", "v(q)"], sub=f"bisect_{what}_s{slew:g}")["chk"]
    return div_check(d, th + tl, th, b.vdd)


def characterise_div2(b: Bench, slews=SLEWS, loads=LOADS, search=True):
    import numpy as np
    SLEWS, LOADS = slews, loads
    vdd, half = b.vdd, b.spec["half_ns"]
    ncyc = 4
    runs = []
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS):
            runs.append(_edge_run(f"tab_{i}_{j}", f"CLK->Q table slew {s} ns load {c} pF", s, half, half, c, ncyc,
                                  TMAX_TABLE_NS))
    # leakage: CLK held the specification's hold high and low, three periods (both Q states)
    hold = leak_hold_ns(b.cell, b.corner)
    runs.append(_edge_run("leak", "leakage (static CLK)", SLEWS[0], hold, hold, LOADS[0], 3,
                          leak_tmax_ns(b.cell, b.corner)))
    data = b.run("lib_div2.cir", runs, ["v(clk)", "v(q)", "i(vdut)", "i(vclk)"], sub="table")
    shape = (len(slews), len(loads))
    tab = {k: np.zeros(shape) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "e_rise", "e_fall", "e_clkfall")}
    caps_r, caps_f, leak_pairs = [], [], {}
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
            if set(got) != {"rise", "fall"}:
                raise RuntimeError(f"{b.tag}: Q did not both rise and fall (slew {s}, load {c})")
            tab["cell_rise"][i, j], tab["rise_transition"][i, j], tab["e_rise"][i, j], ef_r = got["rise"]
            tab["cell_fall"][i, j], tab["fall_transition"][i, j], tab["e_fall"][i, j], ef_f = got["fall"]
            tab["e_clkfall"][i, j] = 0.5 * (ef_r + ef_f)
    for k in ("cell_rise", "cell_fall"):
        tab[k] *= 1e9
    # leakage per state (CLK, Q): the end of each held half period of the static run (Q from the
    # operating point before the first edge is skipped)
    d = data["leak"]
    t, clk, q = d["time"], d["v(clk)"], d["v(q)"]
    er = wave.crossings(t, clk, 0.5 * vdd, True)
    ef = wave.crossings(t, clk, 0.5 * vdd, False)
    for k in range(len(er)):
        for c, t_end in ((1, ef[k] if k < len(ef) else None), (0, er[k + 1] if k + 1 < len(er) else t[-1])):
            if t_end is None or t_end - er[k] < 0.9 * hold * 1e-9:
                continue
            qv = int(np.interp(t_end, t, q) > 0.5 * vdd)
            leak_pairs.setdefault((c, qv), []).append(leak_power(d, vdd, t_end, hold))
    leak_states, leak_settle = leak_summary(leak_pairs)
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
    res = dict(kind="div2", tables=tab, ipow=ipow, leak_states=leak_states, leak=leak, leak_settle=leak_settle,
               cap_rise=float(np.mean(caps_r)) * 1e12, cap_fall=float(np.mean(caps_f)) * 1e12)
    if not search:
        return res

    # ---- min period / min pulse widths: bisection at every CLK slew of the axis (one short ngspice run per
    # step); the largest passing value is written (STA applies it to any slew up to max_transition)
    res["limits"] = lims = {}
    for what in LIMIT_SHAPES:
        def search(s, what=what):
            hi, lo = limit_bracket(b, what)
            if not limit_ok(b, what, hi, s, f"upper end {hi:g} ns"):
                raise RuntimeError(f"{b.tag}: {what} at CLK slew {s} ns fails at the upper end {hi:g} ns")
            good, bad, _ = bisect_geometric(b, f"{what} CLK slew {s} ns:", hi, lo,
                                            lambda x, label: limit_ok(b, what, x, s, label))
            if bad <= lo * (1 + 1e-9):
                raise RuntimeError(f"{b.tag}: {what} search at CLK slew {s} ns never failed (lower end {lo} ns passes)")
            return good, bad
        lims[what] = limit_over_slews(search, what, SLEWS, b.log,
                                      verify=lambda x, s, what=what: limit_ok(b, what, x, s, f"verify {x:.4f} ns"))
    res.update(min_period=lims["min_period"]["value"], min_period_fail=lims["min_period"]["fail"],
               mpw_high=lims["min_pulse_width_high"]["value"], mpw_low=lims["min_pulse_width_low"]["value"])
    return res


# ---------------------------------------------------------------- Liberty text


def body_div2(r):
    t = r["tables"]
    L = ["    ff (IQ, IQN) {", '      clocked_on : "CLK";', '      next_state : "IQN";', "    }",
         "    pin (CLK) {", "      direction : input;", "      clock : true;",
         f"      capacitance : {_fmt(0.5 * (r['cap_rise'] + r['cap_fall']))};",
         f"      rise_capacitance : {_fmt(r['cap_rise'])};", f"      fall_capacitance : {_fmt(r['cap_fall'])};",
         f"      max_transition : {_fmt(SLEWS[-1])};",      # the last slew of the CLK->Q tables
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
            "Leakage: CLK held high and low for both Q states (the hold and windows below; states CLK x Q),",
            "mean of 4.",
            f"min_period / min_pulse_width: geometric bisection to {(BISECT_RATIO - 1) * 100:g} % at EVERY CLK slew of",
            f"the axis (a pulse narrower than the edge is a triangle through its 50 % points), load {MINPER_LOAD_PF} pF;",
            f"pass = Q sampled 0.9 period after each rising CLK is valid (<20 % / >80 % VDD) and alternates for",
            f"{CHECK_CYC} cycles after {CHECK_WARM}; pulse widths with the other phase {SPECS[cell]['half_ns']:g} ns.  Written: the",
            "largest passing value over the slews (STA applies one limit to any CLK slew up to max_transition), re-run at",
            f"every slew and raised by {(BISECT_RATIO - 1) * 100:g} % steps until it passes at all of them.",
            *slew_limits_desc(r["limits"])]


def characterise(b: Bench):
    """(result, bench description) of one cell and corner, as the dispatcher writes them."""
    r = characterise_div2(b)
    r["body"] = body_div2(r)
    desc = bench_desc_div2(b.cell, r)
    ls = r["leak_states"]
    r["leak_when"] = [(f"{'' if c else '!'}CLK&{'' if q else '!'}Q", ls[(c, q)]) for c, q in sorted(ls)]
    return r, desc
