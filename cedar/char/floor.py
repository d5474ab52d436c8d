"""Minimum input frequency of the dynamic cells.

A dynamic cell holds some node by its charge alone for half an input period (TSPC stages, the SABL
sense nodes, the precharged dual-rail rails).  Slow enough, that node leaks past its threshold and
the cell stops dividing; well before that its energy per input cycle climbs (leakage over a long
period, and a half-discharged node conducting straight through the next stage).  Two figures per
cell and corner, both from downward searches (cedar.char.search, down=True: coarse steps of COARSE,
then geometric bisection to RESOLUTION) on the cell's own characterisation bench, one ngspice process
per point:

  floor_hz   the lowest frequency of the unbroken run of passes of the cell's division check, down
             from its reference frequency F_REF (below it the cell stops dividing);
  energy_hz  the lowest frequency of the unbroken run down from F_REF at which the cell divides AND
             its energy per input cycle (the cell's own supply) is within ENERGY_TOL of its energy at
             F_REF (above it the cell costs what its datasheet says).

The dual-rail gates alone (cedar_tdpl_inv, cedar_crtdpl_inv) are searched on their supply-charge bench
(cedar.char.dpa: the extracted generator drives the phases, return-to-zero data, 5 fF loads; here data
1, 0, 1, ... and PWL sources): the check is their output late in each evaluation (gate_analyse).  The
generator (static gates) on its datasheet bench with the phase check of its valid range (clkgen_analyse).

The clock is a PWL clock (clock_pwl): the ideal source keeps the edges of the reference bench (EDGE_S;
the dual-rail benches' 20 ps) at every frequency, so only the flat parts lengthen.  Corners: tt, ss and the hot fast corner ff_hot
(mos_ff 1.32 V 125 C, the fastest leakage: the highest floor).  A floor below F_CAP is reported as
"below F_CAP" (floor_hz None, still_passing_hz F_CAP), never as a number the search did not find.

    python -m cedar.char.floor --cells cedar_tspc_div2 --corners ss      one search per cell and corner
    python -m cedar.char.floor --summary                                  build/char/floor/*.json ->
                                                                          reports/floor.json
    python -m cedar.char.floor --cells C --corners K --reference-only     the reference point alone
Writes build/char/floor/<cell>_<corner>.json (and its run folder beside it).
"""
from __future__ import annotations

import argparse
import json
import re
import time
from pathlib import Path

import numpy as np

from cedar import spec
from cedar.sim import ngspice, wave
from cedar.views.libbench import TMAX_DETUNE

from . import analyse as A
from . import bench as B
from . import config as C
from . import divn, dpa, dualrail_ff, search

REPO = Path(__file__).resolve().parents[2]
OUT = C.BUILD / "char" / "floor"
SUMMARY = REPO / "reports" / "floor.json"
CORNERS = ["tt", "ss", "ff_hot"]
COARSE = 2.0            # downward coarse step (ratio)
RESOLUTION = 0.03       # bisection stops when the bracket is within 3 %
ENERGY_TOL = spec.value("energy_tol")   # energy per input cycle within this part of its value at F_REF
F_CAP = 10.0            # lowest frequency tried
EDGE_S = 100e-12        # the ideal clock source's edge at every frequency (10 % of the 1 GHz period)
DIV2_CHECK = 16         # input cycles checked after the warm-up (cedar.char.analyse)
DIVN_SEG = 4            # output cycles per checked segment (cedar.char.divn)
DIVN_PTS = 200          # time steps per period at least (the divide-by-N sweep's 20 is too coarse at kHz)
# The max time step is made incommensurate with the clock's breakpoints (as libbench.TMAX_DETUNE)
DETUNE = TMAX_DETUNE
# A point that ngspice stops ("timestep too small" at a clock edge: it depends on where the steps fall,
# cedar_tspc_div16 ss stopped at fclk = 345266.983 Hz and not at 345267 Hz) is run again with each of
# RETRIES in turn (an .option, a divisor of the max step); stopped every time, it is a failing point: its
# output had lost its held level (_lost_state: cedar_presc23 at ss, 122 kHz, and tt, 15 kHz), or it is
# UNFINISHED (cedar_crtdpl_div2 at tt, 2.2 kHz: the slice drawing a rising 14 uA 0.3 period after an
# edge, outputs still held), counted as failing so that the figure errs high and listed in the result
# ("unfinished"); at the reference frequency it stops the search with the error
RETRIES = [("trtol=1", 1.0), (None, 3.0), ("trtol=1", 3.0)]
DR_CHECK = 16           # cycles checked after the warm-up (cedar.char.dualrail_ff)
GATE_WARM, GATE_CHECK = 3, 16   # the dual-rail gate / generator benches: cycles skipped, cycles checked
GATE_PTS = 200          # their time steps per period at least
GATE_LOAD = "5f"        # the gate's Y and Y_B load (the datasheet's supply-charge bench)
DATA_EDGE_S = 20e-12    # the gate bench's data edges

# the clock source of each bench: (source name, node, first rising edge in periods, edge s)
CLOCK = {"div2": ("VIN", "clkin", 0.5, EDGE_S), "divn": ("VIN", "clkin", 0.5, EDGE_S),
         "dualrail": ("VCLK", "clk", 0.25, 20e-12), "gate": ("VCLK", "clk", 0.25, 20e-12),
         "clkgen": ("VCLK", "clk", 0.25, 20e-12)}
# what a cell does below its floor, per bench
FAILS = {"div2": "stops dividing", "divn": "stops dividing", "dualrail": "stops dividing",
         "gate": "evaluates wrongly", "clkgen": "gives invalid phases"}
LADDER = 10.0           # ratio of the flat PWL points placed before each clock edge (clock_pwl)

# cell -> (bench, reference frequency): the divide-by-two and divide-by-N cells at 1 GHz (the
# prescaler at 0.5 GHz, inside its ss range), the dual-rail slices at their generator's stated point
CELLS = {
    "cedar_tspc_div2": ("div2", 1e9),
    "cedar_sabl_div2": ("div2", 1e9),
    "cedar_tspc_dff": ("div2", 1e9),        # wired as a divide-by-two (tests/cases/dut_cedar_tspc_dff.cir)
    "cedar_tspc_div16": ("divn", 1e9),
    "cedar_presc23": ("divn", 0.5e9),
    "cedar_tdpl_div2": ("dualrail", dualrail_ff.ENERGY_F),
    "cedar_crtdpl_div2": ("dualrail", dualrail_ff.ENERGY_F),
    # the dual-rail flip-flops wired as a divide-by-two on the same bench (D on Q_B: cedar.char.dualrail_ff)
    "cedar_tdpl_dff": ("dualrail", dualrail_ff.ENERGY_F),
    "cedar_crtdpl_dff": ("dualrail", dualrail_ff.ENERGY_F),
    # the dual-rail gates alone, at their supply-charge bench's frequency; the generator (static CMOS: its
    # search says how low it still gives valid phases) at 200 MHz, inside its range at every corner
    "cedar_tdpl_inv": ("gate", dpa.FREQ),
    "cedar_crtdpl_inv": ("gate", dpa.FREQ),
    "cedar_clkgen3": ("clkgen", 2e8),
}


def fails(cell):
    """What the cell does below its floor (the datasheet's and the Liberty header's words)."""
    return FAILS[CELLS[cell][0]]


def _ladder_pwl(edges, tmax, tr):
    """PWL text of a source with the given edges [(time, from level, to level)], each linear over tr,
    with flat points before each edge at tmax, tmax / LADDER, ... down to LADDER x tr (clock_pwl)."""
    ladder = []
    d = tmax
    while d > LADDER * tr:
        ladder.append(d)
        d /= LADDER
    pts = [(0.0, edges[0][1])]
    for te, lo, hi in edges:
        pts += [(te - x, lo) for x in ladder if te - x > pts[-1][0]]
        pts += [(te, lo), (te + tr, hi)]
    return " ".join(f"{t:.12g} {v:g}" for t, v in pts)


def data_pwl(f, ncyc, vdd, tmax, bar):
    """The gate bench's A (bar False) or A_B (bar True) as a PWL with a ladder before each edge: high from
    dpa.TON to dpa.TOFF of the period in the cycles whose bit is 1 (A) / 0 (A_B), bits 1, 0, 1, 0 ..."""
    T, first = 1.0 / f, CLOCK["gate"][2]
    edges = []
    for k in range(int(bar), ncyc + 1, 2):
        edges += [((k + first + dpa.TON) * T, 0.0, vdd), ((k + first + dpa.TOFF) * T, vdd, 0.0)]
    return _ladder_pwl(edges, tmax, DATA_EDGE_S)


def clock_pwl(kind, f, ncyc, vdd, tmax):
    """The bench's clock as an explicit PWL for frequency f: the same trapezoid as its PULSE source,
    with flat points before each edge at tmax, tmax / LADDER, ... down to LADDER x the edge.  The points
    change nothing in the waveform; they make the time step shrink in steps of LADDER before an edge
    instead of falling from tmax to the edge's length at once, where ngspice-45 stopped with "timestep
    too small" (cedar_tspc_div16 tt at 30.5 kHz, a rising edge after 165 ns steps, whatever the retry)."""
    _, _, first, tr = CLOCK[kind]
    T = 1.0 / f
    edges = [e for k in range(ncyc + 1) for e in (((k + first) * T, 0.0, vdd), ((k + first) * T + 0.5 * T, vdd, 0.0))]
    return _ladder_pwl(edges, tmax, tr)


def _deck(cell, corner, wd):
    """(rendered deck, analyse(datfile, f) -> {pass, energy_fJ, reason}) of the cell's bench."""
    kind, f_ref = CELLS[cell]
    vdd = C.corner(corner)[1]
    if kind == "div2":
        netlist, nk = B.netlist_for(cell, "extracted")
        deck = B.render(cell, corner, netlist, nk, [f_ref], wd, trf=EDGE_S,
                        ncyc=C.WARMUP_CYCLES + DIV2_CHECK + 3, pts=C.PTS_PER_CYCLE * DETUNE)

        def an(dat, f):
            r = A.analyse(dat, f, vdd, check=DIV2_CHECK)
            return dict(pass_=r["pass"], reason=r["reason"], energy_fJ=r["energy_cell_J"] * 1e15)
    elif kind == "divn":
        netlist, nk = B.netlist_for(cell, "extracted")
        deck = divn.render(cell, corner, netlist, nk, [f_ref], wd, nseg=DIVN_SEG, trf=EDGE_S, pts=DIVN_PTS * DETUNE)

        def an(dat, f):
            r = divn.analyse(cell, dat, f, vdd, DIVN_SEG)
            return dict(pass_=r["pass"], reason=r["reason"], energy_fJ=r.get("energy_fJ"))
    elif kind == "dualrail":
        deck = dualrail_ff.render(cell, corner, "extracted", [f_ref], wd, check=DR_CHECK)
        # the sweep bench linearizes at period/PTS: at kHz that step would miss the supply spikes of the
        # edges, so the floor search keeps ngspice's own time points
        deck = "\n".join(l for l in deck.splitlines() if not l.strip().startswith("linearize"))

        def an(dat, f):
            r = dualrail_ff.analyse(wave.load(dat), f, vdd, DR_CHECK)
            return dict(pass_=r["ok"], reason=str(r["first_fail"] or ""), energy_fJ=r["E_ff_fJ"],
                        generator_fJ=r["E_gen_fJ"])
    elif kind == "gate":
        deck = _gate_deck(cell, corner, f_ref, wd)

        def an(dat, f):
            return gate_analyse(wave.load(dat), f, vdd)
    else:
        deck = _clkgen_deck(corner, f_ref, wd)

        def an(dat, f):
            return clkgen_analyse(wave.load(dat), f, vdd)
    return deck, an


def _render(template, corner, f_ref, wd, subs):
    moslib, vdd, temp = C.corner(corner)
    base = {"@CORNER@": corner, "@MOSLIB@": moslib, "@VDD@": f"{vdd:g}", "@TEMP@": f"{temp:g}",
            "@GEN_NETLIST@": str(dpa.netlist(dpa.GEN, "extracted").resolve()), "@CPHI@": dpa.CPHI,
            "@NCYC@": str(GATE_WARM + GATE_CHECK + 2), "@PTS@": f"{GATE_PTS * DETUNE:.6g}",
            "@FREQS@": search.tok(f_ref), "@OUTDIR@": str(wd), **subs}
    t = (C.CASES / template).read_text()
    for k, v in base.items():
        t = t.replace(k, v)
    if "@" in "".join(l for l in t.splitlines() if not l.startswith("*")):
        raise RuntimeError(f"{template}: unreplaced placeholder")
    return t


def _inst(name, cell, pins):
    nl = dpa.netlist(cell, "extracted").resolve()
    return nl, f"{name} " + " ".join(pins[p] for p in dpa.ports(nl, cell)) + f" {cell}"


def _gate_deck(cell, corner, f_ref, wd):
    pins = dict(dpa.DUT_PINS[cell])
    nl, inst = _inst("XDUT", cell, pins)
    return _render("floor_dualrail_gate.cir", corner, f_ref, wd,
                   {"@CELL@": cell, "@DUT_NETLIST@": str(nl), "@DUT_INST@": inst, "@TON@": f"{dpa.TON:g}",
                    "@TOFF@": f"{dpa.TOFF:g}", "@CY@": GATE_LOAD})


def _clkgen_deck(corner, f_ref, wd):
    subs = {}
    for tag, cell, sfx in (("TDPL", "cedar_tdpl_inv", "1"), ("CRTDPL", "cedar_crtdpl_inv", "2")):
        pins = {**dpa.DUT_PINS[cell], "A": "vss", "A_B": "vss", "Y": "yt" + sfx, "Y_B": "ytb" + sfx}
        nl, inst = _inst("X" + tag[0] + sfx, cell, pins)
        subs[f"@{tag}_NETLIST@"], subs[f"@{tag}_INST@"] = str(nl), inst
    return _render("floor_clkgen.cir", corner, f_ref, wd, subs)


def _cycle_energy_fj(w, f, vdd, supply):
    """Energy per input cycle drawn from `supply` over the checked cycles (CLK rise to CLK rise)."""
    er = wave.crossings(w["time"], w["v(clk)"], 0.5 * vdd, True)
    a, z = er[GATE_WARM], er[GATE_WARM + GATE_CHECK]
    return vdd * wave.integrate(w["time"], -w[supply], a, z) / GATE_CHECK * 1e15


def gate_analyse(w, f, vdd):
    """The dual-rail gate bench: in each checked cycle, Y = !A and Y_B = A at valid levels (below 20 % /
    above 80 % VDD) at dpa.SAMPLE of that cycle's EVAL-high interval (late in evaluation, where a rail held
    by its charge has leaked longest); energy per cycle from the gate's own supply."""
    t = w["time"]
    er = wave.crossings(t, w["v(clk)"], 0.5 * vdd, True)
    if len(er) < GATE_WARM + GATE_CHECK + 1:
        return dict(pass_=False, reason=f"{len(er)} clock edges", energy_fJ=None)
    ev = dpa.intervals(t, w["v(eval)"] > 0.5 * vdd)
    for k in range(GATE_WARM, GATE_WARM + GATE_CHECK):
        iv = [(a, b) for a, b in ev if er[k] <= a < er[k + 1]]
        if not iv:
            return dict(pass_=False, reason=f"cycle {k}: no evaluation", energy_fJ=None)
        ts = iv[0][0] + dpa.SAMPLE * (iv[0][1] - iv[0][0])
        y, yb = (float(np.interp(ts, t, w[n])) for n in ("v(y)", "v(y_b)"))
        bit = 1 - k % 2                       # bits 1, 0, 1, 0 ... from cycle 0
        hi, lo = (yb, y) if bit else (y, yb)  # Y = !A
        if not (hi > C.HIGH_FRAC * vdd and lo < C.LOW_FRAC * vdd):
            return dict(pass_=False, reason=f"cycle {k} (A={bit}): Y {y:.3f} V, Y_B {yb:.3f} V late in evaluation",
                        energy_fJ=_cycle_energy_fj(w, f, vdd, "i(vdut)"))
    return dict(pass_=True, reason="", energy_fJ=_cycle_energy_fj(w, f, vdd, "i(vdut)"))


def clkgen_analyse(w, f, vdd):
    """The generator bench: the phase check of its datasheet (cedar.char.dpa.phase_check) over the run;
    energy per cycle from the generator's supply."""
    ok, rows = dpa.phase_check(w, vdd, 1.0 / f)
    bad = [r for r in rows if not r["ok"]]
    reason = "" if ok else (f"{len(bad)} of {len(rows)} cycles invalid" if rows else "no complete cycle")
    return dict(pass_=bool(ok), reason=reason, energy_fJ=_cycle_energy_fj(w, f, vdd, "i(vgen)"))


def measure(cell, corner, log=print, workdir=None, reference_only=False):
    """The two searches of the module docstring for one cell and corner; returns the result dict.
    reference_only: the reference point alone (its energy and waveform, wd/reference.dat)."""
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell!r}: the floor search covers {', '.join(CELLS)}")
    C.corner(corner)
    kind, f_ref = CELLS[cell]
    vdd = C.corner(corner)[1]
    wd = Path(workdir or OUT / f"{cell}_{corner}").resolve()
    tag = f"{cell} {corner}"
    t0 = time.time()
    deck, an = _deck(cell, corner, wd)
    circuit, setup, body = search.split_deck(deck)
    # one ngspice process per point, its circuit with fclk written in: in one session (alterparam + reset,
    # or a fresh circuit sourced per point) ngspice-45 stopped with "timestep too small" at a clock edge
    # on points that run clean on their own (cedar_tspc_div16 ss 345 kHz, cedar_presc23 tt 15 kHz), and
    # alterparam gave other floors (cedar_tspc_div2 tt: below 10 Hz, 3.6 kHz on its own and on another bench)
    if not re.search(r"^\.param .*\bfclk=", circuit, re.M):
        raise RuntimeError(f"[{tag}] bench has no .param fclk")
    keep = [l for l in setup + body if not l.strip().startswith(("alterparam", "reset", "destroy"))]
    body_end = circuit.rstrip().rsplit("\n", 1)
    if body_end[-1].strip().lower() != ".end":
        raise RuntimeError(f"[{tag}] bench does not end with .end")
    points = {}

    src, node, _, _ = CLOCK[kind]
    ncyc = int(re.search(r"^let ncyc = (\d+)$", "\n".join(l.strip() for l in setup), re.M).group(1))
    pts_per = float(re.search(r"let tmax = tper/([\d.]+)", "\n".join(body)).group(1))

    def point_deck(f, cmds, option=None, step_div=1.0):
        c = re.sub(r"^(\.param .*\bfclk=)\S+", lambda m: m.group(1) + search.tok(f), body_end[0], count=1, flags=re.M)
        pwl = clock_pwl(kind, f, ncyc, vdd, 1.0 / f / pts_per / step_div)
        c, n = re.subn(rf"^{src}\s+{node}\s+0\s+PULSE\(.*\)$", f"{src} {node} 0 PWL({pwl})", c, count=1, flags=re.M)
        if n != 1:
            raise RuntimeError(f"[{tag}] bench has no {src} {node} PULSE source to replace")
        if kind == "gate":      # the data sources too: their edges get the clock's ladder
            for name, node_, bar in (("VA", "a", False), ("VAB", "a_b", True)):
                dp = data_pwl(f, ncyc, vdd, 1.0 / f / pts_per / step_div, bar)
                c, n = re.subn(rf"^{name}\s+{node_}\s+0\s+PULSE\(.*\)$", f"{name} {node_} 0 PWL({dp})", c, count=1, flags=re.M)
                if n != 1:
                    raise RuntimeError(f"[{tag}] bench has no {name} PULSE source to replace")
        if step_div != 1.0:
            cmds = [l + f"/{step_div:g}" if l.strip().startswith("let tmax") else l for l in cmds]
        return "\n".join([c, *([f".option {option}"] if option else []), ".control", *cmds, "quit", ".endc", ".end", ""])

    def run(f):
        f = float(f)
        if f not in points:
            cmds = search.point_commands(keep, f)
            dat = next(l.split()[1] for l in cmds if l.strip().startswith("wrdata"))
            lost = None
            try:
                ngspice.run(point_deck(f, cmds), wd, tag, name="floor.cir", log=lambda m: None)
            except ngspice.SimError as e:
                # again with each of RETRIES; stopped every time, a failing point when the held level was
                # lost (_lost_state), else the search stops
                for option, div in RETRIES:
                    log(f"[{tag}] f={f / 1e6:.4f} MHz: ngspice stopped; again with option {option}, max step / {div:g}")
                    try:
                        ngspice.run(point_deck(f, cmds, option, div), wd, tag, name="floor.cir", log=lambda m: None)
                        break
                    except ngspice.SimError:
                        pass
                else:
                    lost = _lost_state(dat, f, vdd)
                    if lost is None and f == f_ref:
                        raise ngspice.SimError(f"[{tag}] does not converge at its reference frequency {f:g} Hz, nor "
                                               f"with any of {RETRIES}: {e}") from None
                    if lost is None:
                        lost = (f"UNFINISHED: ngspice stopped (time step too small) with every retry; counted as "
                                f"failing, so the figure errs high")
            r = an(dat, f) if lost is None else dict(pass_=False, reason=lost, energy_fJ=None)
            if f == f_ref:      # kept: the energy reference of tests/test_libpower.py (its clock slew at the pin)
                Path(dat).replace(wd / "reference.dat")
            else:
                Path(dat).unlink()
            points[f] = dict(f=f, **r)
            log(f"[{tag}] f={f / 1e6:10.4f} MHz {'passes' if r['pass_'] else 'FAILS '} "
                f"E={r['energy_fJ'] if r['energy_fJ'] is None else round(r['energy_fJ'], 2)} fJ "
                f"{r['reason']}  ({time.time() - t0:.0f} s)")
        return points[f]

    ref = run(f_ref)
    if not ref["pass_"]:
        raise RuntimeError(f"[{tag}] does not divide at its reference frequency {f_ref / 1e6:g} MHz: {ref['reason']}")
    e_ref = ref["energy_fJ"]
    if reference_only:
        return dict(cell=cell, corner=corner, model=list(C.corner(corner)), bench=kind, f_ref_hz=f_ref,
                    energy_ref_fJ=e_ref, edge_s=CLOCK[kind][3], reference_dat=str(wd / "reference.dat"))

    def divides(f):
        return {"pass": run(f)["pass_"]}

    def cheap(f):
        p = run(f)
        return {"pass": p["pass_"] and p["energy_fJ"] <= (1 + ENERGY_TOL) * e_ref}

    quiet = lambda m: None     # noqa: E731 (run() logs each point once)
    res = dict(cell=cell, corner=corner, model=list(C.corner(corner)), bench=kind, f_ref_hz=f_ref,
               energy_ref_fJ=e_ref, edge_s=CLOCK[kind][3], coarse=COARSE, resolution=RESOLUTION,
               energy_tol=ENERGY_TOL, f_cap_hz=F_CAP)
    for probe in (divides, cheap):
        try:
            search.search(probe, f_ref, F_CAP, log=quiet, down=True, coarse=COARSE, resolution=RESOLUTION)
        except search.StillPassing:    # still passing at F_CAP
            pass
    res.update(figures(points, e_ref))
    res["unfinished_hz"] = sorted(f for f, p in points.items() if p["reason"].startswith("UNFINISHED"))
    res["points"] = [points[f] for f in sorted(points)]
    res["seconds"] = round(time.time() - t0, 1)
    log(f"[{tag}] floor {_fmt(res['floor_hz'], F_CAP)}, energy within {ENERGY_TOL:.0%} of its "
        f"{f_ref / 1e6:g} MHz value above {_fmt(res['energy_hz'], F_CAP)} ({len(points)} points, {res['seconds']:.0f} s)")
    return res


LOST_QUIET = 0.25       # a quarter period without a clock edge before the run stopped
LOST_STEP = 0.005       # ... and the output moving by this part of VDD over its last time points (a held
                        # output moves by microvolts)


def _lost_state(dat, f, vdd):
    """Why a run that ngspice stopped ('time step too small') is a failing point, or None.  It is one
    when, at least LOST_QUIET of a period after the last clock edge, the output was moving (by LOST_STEP
    x VDD over its last 8 time points: it changed with no edge to cause it), or had been at an invalid
    level (between 20 % and 80 % of VDD, cedar.char.config) for all of the last LOST_QUIET of a period:
    the held level was lost (cedar_presc23 at ss, 122 kHz: Q falling 3.4 us after the rising edge, the
    cell drawing 13 uA; at tt, 15 kHz: Q at 0.74 V for a quarter period; cedar_tspc_dff at tt, 15 kHz:
    Q 1.200 -> 1.160 V 25 us after the edge, and 1.200 -> 1.189 V in another run).  Anything else stays an
    error."""
    if not Path(dat).is_file():
        return None
    d = wave.load(dat)
    t = d["time"]
    outs = [k for k in ("v(q)", "v(q_b)", "v(y)", "v(y_b)") if k in d]
    if len(t) < 16 or not outs:
        return None
    edges = [x for r in (True, False) for x in wave.crossings(t, d["v(clk)"], 0.5 * vdd, r)]
    last = max(edges) if edges else 0.0
    quiet = t[-1] - last >= LOST_QUIET / f
    for k in outs:
        v = d[k][-8:]
        name = k[2:-1].upper()
        if quiet and abs(v[-1] - v[0]) >= LOST_STEP * vdd:
            return (f"{name} moving {v[0]:.3f} -> {v[-1]:.3f} V {(t[-1] - last) * 1e6:.3g} us after the last clock "
                    "edge: the held level is lost (ngspice stopped there: time step too small)")
        w = d[k][t >= t[-1] - LOST_QUIET / f]
        if t[-1] >= LOST_QUIET / f and len(w) and ((w > C.LOW_FRAC * vdd) & (w < C.HIGH_FRAC * vdd)).all():
            return (f"{name} between {C.LOW_FRAC:.0%} and {C.HIGH_FRAC:.0%} of VDD ({w.min():.3f}-{w.max():.3f} V) for the "
                    f"last {LOST_QUIET:g} period before ngspice stopped (time step too small): the held level is lost")
    return None


def figures(points, e_ref):
    """floor_hz and energy_hz from every point either search ran ({f: point}): the lowest pass above the
    highest failure (a failure one search found in a hole above the other's bracket moves that figure
    up); None and *_still_passing_hz F_CAP when nothing failed down to F_CAP."""
    out = {}
    for key, ok in (("floor_hz", lambda p: p["pass_"]),
                    ("energy_hz", lambda p: p["pass_"] and p["energy_fJ"] <= (1 + ENERGY_TOL) * e_ref)):
        bad = [f for f, p in points.items() if not ok(p)]
        if bad:
            out[key] = min(f for f, p in points.items() if ok(p) and f > max(bad))
        else:
            out[key], out[key.replace("_hz", "_still_passing_hz")] = None, F_CAP
    return out


def _fmt(f, cap):
    return f"below {cap / 1e3:g} kHz" if f is None else f"{f / 1e3:.4g} kHz"


def write(res, path=None):
    """The result as JSON, written whole (a temporary name, then renamed: no half-written file)."""
    p = Path(path or OUT / f"{res['cell']}_{res['corner']}.json")
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(p)
    return p


def summary(src=OUT, dst=SUMMARY):
    """reports/floor.json: {cell: {corner: {floor_hz, energy_hz, f_ref_hz, energy_ref_fJ, ...}}} from the
    search results (points left out), every cell and corner of the module or an error naming the missing."""
    out, missing = {}, []
    for cell in CELLS:
        for corner in CORNERS:
            p = Path(src) / f"{cell}_{corner}.json"
            if not p.is_file():
                missing.append(f"{cell} {corner}")
                continue
            r = json.loads(p.read_text())
            out.setdefault(cell, {})[corner] = {k: v for k, v in r.items() if k not in ("points", "cell", "corner", "seconds")}
    if missing:
        raise SystemExit(f"floor results missing for: {', '.join(missing)} (run python -m cedar.char.floor)")
    Path(dst).write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    return out


def describe(r, cap_key):
    """A figure of a result as text: 'below 10 Hz' when the search still passed at its cap."""
    f = r[cap_key]
    if f is None:
        return f"below {r[cap_key.replace('_hz', '_still_passing_hz')]:g} Hz"
    return f"{f / 1e3:.4g} kHz" if f < 1e7 else f"{f / 1e3:.0f} kHz"


def violations(summary, f_min):
    """The cells and corners whose floor or energy frequency lies above the cell's minimum input
    frequency f_min(cell, corner) (docs/spec.md): ['<cell> <corner>: floor|energy frequency X kHz > Y kHz']."""
    out = []
    for cell, corners in sorted(summary.items()):
        for corner, r in sorted(corners.items()):
            lim = f_min(cell, corner)
            for key, what in (("floor_hz", "floor"), ("energy_hz", "energy frequency")):
                if r[key] is not None and r[key] > lim:
                    out.append(f"{cell} {corner}: {what} {r[key] / 1e3:.4g} kHz > {lim / 1e3:g} kHz")
    return out


def table_lines(cell, summary_path=SUMMARY):
    """The cell's figures per corner as a markdown table (from reports/floor.json)."""
    fl = json.loads(Path(summary_path).read_text())[cell]
    L = [f"| corner | model | reference | floor ({fails(cell)} below) | energy within {ENERGY_TOL * 100:g} % above "
         "| energy at reference | specified minimum |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        r = fl[corner]
        lib, v, t = r["model"]
        L.append(f"| {corner} | {lib}, {v:g} V, {t:g} C | {r['f_ref_hz'] / 1e6:g} MHz | {describe(r, 'floor_hz')} | "
                 f"{describe(r, 'energy_hz')} | {r['energy_ref_fJ']:.1f} fJ | {spec.text(f'f_min:{cell}:{corner}')} |")
    return L


def datasheet_lines(cell, heading="## Minimum input frequency", summary_path=SUMMARY):
    """The datasheet's section on the cell's minimum input frequency."""
    why = {"gate": "a rail held by its charge alone leaks away within the evaluation",
           "clkgen": "its gates are static: no floor is expected, the search says down to where that holds"}.get(
        CELLS[cell][0], "a node held by charge alone leaks away within half a period")
    return [heading, "",
            f"Below its floor the cell {fails(cell)} ({why});",
            "above its energy frequency the energy per input cycle is within "
            f"{ENERGY_TOL * 100:g} % of its value at the",
            f"reference frequency.  PWL clock (ideal source edges {CLOCK[CELLS[cell][0]][3] * 1e12:g} ps at every frequency), downward search",
            f"from the reference frequency (cedar.char.floor: steps x1/{COARSE:g}, bisection to {RESOLUTION * 100:g} %).  The cell",
            "is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage",
            "figures hold the clock half a period at that frequency.", "",
            *table_lines(cell, summary_path), "", *unfinished_lines(cell, summary_path)]


def unfinished_lines(cell, summary_path=SUMMARY):
    """A line naming the points ngspice could not complete (counted as failing), if there are any."""
    fl = json.loads(Path(summary_path).read_text())[cell]
    un = [f"{k} {f / 1e3:.4g} kHz" for k in CORNERS for f in fl[k].get("unfinished_hz", [])]
    return [f"Points ngspice could not complete with any retry, counted as failing (the figure errs high): "
            f"{', '.join(un)}.", ""] if un else []


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="*", default=list(CELLS))
    ap.add_argument("--corners", nargs="*", default=CORNERS)
    ap.add_argument("--summary", action="store_true")
    ap.add_argument("--reference-only", action="store_true",
                    help="the reference point alone: <cell>_<corner>_ref.json (the energy check's bench)")
    a = ap.parse_args(argv)
    if a.summary:
        summary()
        return
    for cell in a.cells:
        if cell not in CELLS:
            raise SystemExit(f"unknown cell {cell!r}: the floor search covers {', '.join(CELLS)}")
    for corner in a.corners:
        try:
            C.corner(corner)
        except ValueError as e:
            raise SystemExit(str(e))
    for cell in a.cells:
        for corner in a.corners:
            if a.reference_only:
                name = f"{cell}_{corner}_ref"
                write(measure(cell, corner, workdir=OUT / name, reference_only=True), OUT / f"{name}.json")
            else:
                write(measure(cell, corner))


if __name__ == "__main__":
    main()
