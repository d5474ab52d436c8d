"""Datasheet per library cell that has no report of its own: reports/<cell>.md.

    python -m cedar.datasheet [cell ...]      (default: the library cells listed in DATASHEET_CELLS)

Every figure is read, never typed: area from the GDS prBoundary (build/<cell>/<cell>.gds), timing arcs,
min_period, pin capacitances and leakage from the committed Liberty (views/lib/<cell>_<corner>.lib, made
from extracted-netlist runs), measured toggle rate and energy per input cycle from the runs of
`make char` (build/char/...).  A figure whose source is missing is printed as "not run" and the
program exits 1 (so `make report` fails instead of writing a partial sheet silently).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from cedar import spec
from cedar.char import failmode, floor
from cedar.report import area_of
from cedar.views import liberty as L

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build"
REPORTS = REPO / "reports"
CORNERS = {"tt": "mos_tt, 1.20 V, 27 C", "ss": "mos_ss, 1.08 V, 125 C"}
SLEW, LOAD = L.SLEWS[1], L.LOADS[1]     # the Liberty's middle table point

# cedar_tspc_div2 has its datasheet from cedar.report (with the kit comparison)
DATASHEET_CELLS = ["cedar_sabl_div2", "cedar_clkgen3", "cedar_tspc_dff", "cedar_tspc_div16", "cedar_presc23",
                   "cedar_tdpl_inv", "cedar_crtdpl_inv", "cedar_tdpl_dff", "cedar_crtdpl_dff", "cedar_tdpl_div2",
                   "cedar_crtdpl_div2"]
# the dual-rail flip-flops and dividers (cedar.char.dualrail_ff*): the divider's generator-driven sweep,
# its ideal-phase search and leakage bench; the flip-flop's supply-charge bench
DUALRAIL_FF = ("cedar_tdpl_dff", "cedar_crtdpl_dff", "cedar_tdpl_div2", "cedar_crtdpl_div2")
# divide-by-two cells measured by cedar.char.run (toggle-rate search, energy and clk->Q at 1 GHz),
# with their leakage bench and supply-charge bench
DIV2 = {"cedar_sabl_div2": dict(run="char/cedar_sabl_div2/{corner}.json", leak="char/cedar_sabl_div2/leak_{corner}.json",
                                charge="sabl_charge/extracted_{corner}/results.json")}
CLKGEN = {"cedar_clkgen3": "cedar_clkgen3/char/phases_{corner}_extracted.json"}
MEASURED = {   # cell -> (json under build/char, what it measured)
    "cedar_tspc_div16": ("char/cedar_tspc_div16/{corner}.json",
                         "max input frequency with 64 correct output periods of 16 input periods (cedar.char.divn)"),
    "cedar_presc23": ("char/cedar_presc23/{corner}.json",
                      "max input frequency with /3, /2, /3 segments of 64 output cycles each (MC switched; cedar.char.divn)"),
}
DPA = "char/dpa/{cell}_{corner}_5f.json"


def _j(rel):
    p = BUILD / rel
    return json.loads(p.read_text()) if p.is_file() else None


def liberty_rows(cell, corner):
    p = L.LIB_DIR / f"{cell}_{corner}.lib"
    if not p.is_file():
        return None
    lib = L.read(p)
    c = lib.cell(cell)
    tu = L.time_unit_ns(lib) * 1e3
    rows = []
    for pin in c.sub("pin"):
        for t in pin.sub("timing"):
            rel, tt = t.get("related_pin"), t.get("timing_type", "combinational")
            vals = []
            keys = ("rise_constraint", "fall_constraint") if tt.startswith(("setup", "hold", "min_pulse")) \
                else ("cell_rise", "cell_fall")
            for k in keys:
                tabs = t.sub(k)
                vals.append(f"{L.table_lookup(lib, tabs[0], SLEW, LOAD) * tu:.0f}" if tabs else "–")
            rows.append(f"| {rel} -> {pin.args[0]} | {tt} | {vals[0]} | {vals[1]} |")
    caps = [f"{pin.args[0]} {float(pin.get('capacitance')) * 1e3:.2f} fF" for pin in c.sub("pin")
            if pin.get("capacitance") is not None]
    minp = [f"{g.get('min_period')} ns" for pin in c.sub("pin") for g in pin.sub("minimum_period")
            if g.get("min_period") is not None]
    if not minp:
        import re
        m = re.search(r"min_period : ([\d.eE+-]+)", p.read_text())
        minp = [f"{float(m.group(1)):.3f} ns"] if m else []
    return dict(rows=rows, caps=caps, leak=c.get("cell_leakage_power"), min_period=minp,
                per_slew="per CLK slew (ns)" in p.read_text())


def _need(rel, missing):
    d = _j(rel)
    if d is None:
        missing.append("build/" + rel)
    return d


def div2_lines(cell, corner, missing):
    """Toggle rate, energy and clk->Q (cedar.char.run), leakage bench, NED/NSD (supply-charge bench)."""
    src = DIV2[cell]
    r = _need(src["run"].format(corner=corner), missing)
    lk = _need(src["leak"].format(corner=corner), missing)
    ch = _need(src["charge"].format(corner=corner), missing)
    if not (r and lk and ch):
        return ["Measured: not run (make char).", ""]
    e = r["at_energy_freq"]
    out = [f"- measured max toggle rate (64 cycles checked edge by edge, {r['fmax_method']}): "
           f"**{r['fmax_hz'] / 1e9:.2f} GHz**",
           f"- {failmode.summary(cell, corner)} (the search's failing runs, cedar.char.failmode)",
           f"- at {e['f'] / 1e9:g} GHz: energy per input cycle {e['energy_cell_J'] * 1e15:.1f} fJ (cell supply; clock "
           f"driver {e['energy_clkdrv_J'] * 1e15:.1f} fJ apart), CLK->Q {e['tcq_s'] * 1e12:.0f} ps",
           f"- leakage bench (CLK stopped high and low, both states): mean {lk['P_mean_W'] * 1e9:.2f} nW, "
           f"max {lk['P_max_W'] * 1e9:.2f} nW"]
    for tag, what in (("balanced", "balanced loads"), ("unbalanced", "unbalanced loads")):
        k = f"{cell}_{tag}"
        if k in ch:
            out.append(f"- supply charge per previous/next data pair, flip-flop with data input, {what}: "
                       f"NED {ch[k]['ff']['NED']:.3f}, NSD {ch[k]['ff']['NSD']:.3f}; sense stage alone NED "
                       f"{ch[k]['sa']['NED']:.3f}, NSD {ch[k]['sa']['NSD']:.3f}")
    return out + [""]


def dualrail_ff_lines(cell, corner, missing):
    """Toggle rate with the extracted generator beside the slice's own with ideal phases, energy and
    clock-to-Q at 200 MHz (dividers); supply charge per data pair (flip-flops).  Leakage: the Liberty's."""
    div = cell.replace("_dff", "_div2")
    g = _need(f"char/{div}/{corner}.json", missing)
    ideal = _need(f"char/{div}/ideal_{corner}.json", missing)
    if not (g and ideal):
        return ["Measured: not run (make char).", ""]
    of = "" if cell == div else f" (measured on `{div}`, the same slice with D on Q_B)"
    out = [f"- max toggle rate driven by the extracted cedar_clkgen3{of}, 64 cycles checked edge by edge on the grid "
           f"{', '.join(f'{f / 1e6:g}' for f in g['swept_hz'])} MHz: **{g['fmax_hz'] / 1e6:g} MHz**, limited by the "
           f"{g['fmax_limited_by']}",
           f"- the slice's own speed with ideal phases in the generator's proportions (cedar.char.dualrail_ff_ideal; "
           f"{ideal['fmax_method']}): **{ideal['fmax_hz'] / 1e9:.3f} GHz**, "
           f"{ideal['fmax_hz'] / g['fmax_hz']:.2f} x the generator-driven figure"]
    if cell == div:
        out += [f"- at 200 MHz: energy per input cycle {g['energy_fJ_per_input_cycle_at_200MHz']:.1f} fJ (slice supply; "
                f"generator {g['generator_energy_fJ_per_input_cycle_at_200MHz']:.1f} fJ apart), CLK->Q "
                f"{g['clk_to_q_ps']:.0f} ps, EVAL->Q {g['eval_to_q_ps']:.0f} ps"]
    else:
        for loads in ("balanced", "unbalanced"):
            ch = _need(f"char/{cell}/charge_{corner}_{loads}.json", missing)
            if ch:
                out.append(f"- supply-charge bench, 200 MHz, {loads} loads (Q {ch['cq']}, Q_B {ch['cqb']} besides a kit "
                           f"inv_1 each): energy {ch['energy_fJ']:.1f} fJ per cycle, NED {ch['ned']:.3f}, NSD "
                           f"{ch['nsd']:.3f}, logic fails {ch['func_fail']}/{ch['ncycles']}")
    return out + [""]


def clock_limits(cell, corner):
    """{min_period, mpw_high, mpw_low} ns of the cell's CLK pin in views/lib/<cell>_<corner>.lib."""
    lib = L.read(L.LIB_DIR / f"{cell}_{corner}.lib")
    clk = lib.cell(cell).one("pin", "CLK")
    (w,) = [g for g in clk.sub("timing") if g.get("timing_type") == "min_pulse_width"]
    val = lambda g: float(g.attrs["values"][0][0].strip('"'))
    return {"min_period": float(clk.get("min_period")), "mpw_high": val(w.one("rise_constraint")),
            "mpw_low": val(w.one("fall_constraint"))}


def clkgen_lines(cell, corner, missing):
    """Phase widths and gaps against the input frequency (extracted generator, dual-rail loads)."""
    rows = _need(CLKGEN[cell].format(corner=corner), missing)
    if not rows:
        return ["Measured: not run (make char).", ""]
    rows = sorted(rows, key=lambda r: r["freq"])
    top = None
    for r in rows:
        if not r["ok"]:
            break
        top = r["freq"]
    ps = lambda v: "–" if v != v else f"{v * 1e12:.0f}"
    lim = clock_limits(cell, corner)
    out = [f"Valid range (stated once, in the Liberty's CLK limits, which the block's STA checks too): CLK period "
           f">= **{lim['min_period']:.3f} ns** (up to {1e3 / lim['min_period']:.0f} MHz), high pulse >= "
           f"{lim['mpw_high']:.3f} ns, low pulse >= {lim['mpw_low']:.3f} ns; the phase check of the grid below, "
           "bisected at the Liberty's last CLK slew and phase load (see its header).", "",
           f"Phases of the extracted generator driving dual-rail loads on a frequency grid (cells/cedar_clkgen3/char.py): "
           f"valid from {rows[0]['freq'] / 1e6:g} MHz up to {top / 1e6:g} MHz" if top else "Phases: never valid.", "",
           "| f (MHz) | valid | PRE (ps) | EVAL (ps) | DIS (ps) | gap PRE->EVAL | EVAL->DIS | DIS->PRE | energy / cycle (fJ) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['freq'] / 1e6:g} | {'yes' if r['ok'] else 'no'} | {ps(r['pre_w'])} | {ps(r['eval_w'])} | "
                   f"{ps(r['dis_w'])} | {ps(r['gap_pre_eval'])} | {ps(r['gap_eval_dis'])} | {ps(r['gap_dis_pre'])} | "
                   f"{r['e_cycle'] * 1e15:.1f} |")
    return out + [""]


def sheet(cell):
    missing = []
    b, src = area_of(cell)
    if b is None:
        missing.append(src)
    md = [f"# {cell} datasheet", "",
          f"Written by `make report` (`python -m cedar.datasheet`); sources: {src}, views/lib/{cell}_<corner>.lib,",
          "build/char (extracted netlists, klayout-pex 2.5D).", ""]
    if b:
        md += [f"Size {b[0]:.2f} x {b[1]:.2f} um = **{b[0] * b[1]:.1f} um2**.", ""]
    for corner, desc in CORNERS.items():
        md += [f"## {corner} ({desc})", ""]
        lr = liberty_rows(cell, corner)
        if lr is None:
            missing.append(f"views/lib/{cell}_{corner}.lib")
            md += ["Liberty: not made.", ""]
        else:
            md += [f"Liberty arcs at input transition {SLEW} ns, load {LOAD} pF (setup / hold: the constraint for a "
                   "rising / falling data edge; min_pulse_width: the high / low pulse):", "",
                   "| arc | type | rise (ps) | fall (ps) |", "|---|---|---|---|", *lr["rows"], "",
                   f"- pin capacitance: {', '.join(lr['caps']) or '–'}",
                   f"- leakage (Liberty, mean over states): {lr['leak']} nW",
                   f"- min_period (Liberty): {', '.join(lr['min_period']) or '–'}"
                   + (" (the largest over the CLK slews of the tables' axis: it holds for any slew up to the pin's "
                      "max_transition; the Liberty header gives the figure at each slew)" if lr.get("per_slew") else ""), ""]
        if cell in MEASURED:
            rel, what = MEASURED[cell]
            d = _j(rel.format(corner=corner))
            if d is None:
                missing.append("build/" + rel.format(corner=corner))
                md += ["Measured: not run (make char).", ""]
            else:
                e = d.get("energy_fJ_per_input_cycle_at_1GHz")
                md += [f"- measured {what}: **{d['fmax_hz'] / 1e9:.2f} GHz**",
                       f"- {failmode.summary(cell, corner)} (the search's failing runs, cedar.char.failmode)",
                       f"- energy per input cycle at 1 GHz (cell supply): {e:.1f} fJ" if e is not None else "", ""]
        if cell in DIV2:
            md += div2_lines(cell, corner, missing)
        if cell in DUALRAIL_FF:
            md += dualrail_ff_lines(cell, corner, missing)
        if cell in CLKGEN:
            md += clkgen_lines(cell, corner, missing)
        if cell in ("cedar_tdpl_inv", "cedar_crtdpl_inv"):
            d = _j(DPA.format(cell=cell, corner=corner))
            if d is None:
                missing.append("build/" + DPA.format(cell=cell, corner=corner))
            else:
                md += [f"- supply-charge bench (driven by the extracted cedar_clkgen3, Y = Y_B = 5 fF): energy "
                       f"{d['energy_fJ']:.2f} fJ per cycle, NED {d['NED']:.4f}, NSD {d['NSD']:.4f}, "
                       f"logic fails {d['func_fail']}/{d['ncycles']} (details: reports/study.md)", ""]
    if cell in floor.CELLS:
        if not floor.SUMMARY.is_file():
            missing.append(str(floor.SUMMARY.relative_to(REPO)))
        else:
            md += floor.datasheet_lines(cell)
    else:
        md += ["## Minimum input frequency", "",
               "Not searched (cedar.char.floor has no bench for this cell); the specification's minimum input",
               "frequency for it (docs/spec.md): "
               + ", ".join(f"{k} {spec.text(f'f_min:{cell}:{k}')}" for k in floor.CORNERS) + ".", ""]
    return "\n".join(md) + "\n", missing


def main(argv=None):
    args = list(argv if argv is not None else sys.argv[1:])
    out_dir = REPORTS
    if "--out" in args:
        i = args.index("--out")
        out_dir = Path(args[i + 1])
        del args[i:i + 2]
    cells = args or DATASHEET_CELLS
    unknown = [c for c in cells if c not in DATASHEET_CELLS]
    if unknown:
        print(f"ERROR: datasheet: unknown cell(s) {unknown}; known: {DATASHEET_CELLS}", file=sys.stderr)
        return 2
    sheets, bad = {}, []
    for cell in cells:
        sheets[cell], missing = sheet(cell)
        if missing:
            print(f"[{cell}] datasheet: MISSING {missing}", file=sys.stderr)
        bad += missing
    if bad:       # no sheet is written when any source is missing: no half-written output
        return 1
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell, text in sheets.items():
        (out_dir / f"{cell}.md").write_text(text)
        print(f"[{cell}] datasheet: wrote {out_dir / (cell + '.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
