"""The TDPL / CRTDPL divide-by-two slices' own speed: their phases ideal, not from cedar_clkgen3.

    python -m cedar.char.dualrail_ff_ideal <cell> --corner tt|ss [--json PATH]

Why: clocked by the extracted generator both slices stop at 425 MHz tt / 250 MHz ss, and that limit is
the generator's (its evaluate phase collapses as the period shrinks; issues 16 and 21).  Here every
phase is an ideal pulse whose timing scales with the period (tests/cases/dualrail_ff_ideal.cir,
fractions PHASES of T in the generator's order, 20 ps edges), so the figure is the flip-flop's.
Check: the same edge-by-edge check as the generator-driven sweep (cedar.char.dualrail_ff.analyse,
64 cycles after 8), maximum toggle rate by the two-level search of cedar.char.search (coarse x1.4
from F_START, bisection to 1 % on 8-cycle prefixes, the highest pass confirmed on all 64), one
ngspice session.  Energy and EVAL-to-Q at the generator-driven bench's ENERGY_F for comparison.
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

from cedar.char import search
from cedar.char import dualrail_ff as ff
from cedar.char.dpa import CORNERS, ports
from cedar.sim import wave

# phase windows as fractions of the period (start, end): the extracted generator's own proportions at
# its top valid frequency, 400 MHz tt (reports/cedar_clkgen3.md: PRE 400 ps, gap 95, EVAL 400, gap 270,
# DIS 1120, gap 215 of 2500 ps), scaled with the period; a split with a longer EVAL and a shorter DIS
# (EVAL 40 %, DIS 30 %) stopped the TDPL slice at 0.30 GHz tt
PHASES = {"P": (0.0, 0.16), "E": (0.198, 0.358), "D": (0.466, 0.914)}
EDGE = "20p"
F_START, F_CAP = 2e8, 20e9
PTS = ff.PTS


def render(cell, corner, mode, freqs, outdir, dut_netlist=None, ncyc=None):
    moslib, vdd, temp = CORNERS[corner]
    dn = Path(dut_netlist or ff.netlist(cell, mode)).resolve()
    inst = "XDUT " + " ".join(ff.PINS[p] for p in ports(dn, cell)) + " " + cell
    subs = {"@CELL@": cell, "@CORNER@": corner, "@MOSLIB@": moslib, "@VDD@": f"{vdd:g}", "@TEMP@": f"{temp:g}",
            "@NETKIND@": mode, "@DUT_NETLIST@": str(dn), "@DUT_INST@": inst, "@CLOAD@": ff.CLOAD, "@EDGE@": EDGE,
            "@NCYC@": str(ncyc or ff.WARMUP + ff.CHECK + 2), "@PTS@": str(PTS),
            "@FREQS@": " ".join(ff.tok(f) for f in freqs), "@OUTDIR@": str(outdir)}
    for k, (a, b) in PHASES.items():
        subs[f"@{k}0@"], subs[f"@{k}1@"] = f"{a:g}", f"{b:g}"
    t = (ff.CASES / "dualrail_ff_ideal.cir").read_text()
    for k, v in subs.items():
        t = t.replace(k, v)
    if "@" in "".join(l for l in t.splitlines() if not l.startswith("*")):
        raise RuntimeError("unreplaced placeholder")
    return t


def points(cell, corner, freqs, workdir, dut_netlist=None, check=ff.CHECK):
    """Stated frequencies only, `check` cycles each (one batch session): [analyse result]."""
    from cedar.sim import ngspice
    vdd, wd = CORNERS[corner][1], Path(workdir).resolve()
    ngspice.run(render(cell, corner, "extracted", freqs, wd, dut_netlist, ff.WARMUP + check + 2), wd,
                f"{cell} {corner} ideal phases", name="sweep.cir", clean_glob="sweep_*.dat")
    return [ff.analyse(wave.load(wd / f"sweep_{ff.tok(f)}.dat"), f, vdd, check) for f in freqs]


def characterise(cell, corner, mode="extracted", workdir=None, log=print):
    if cell not in ("cedar_tdpl_div2", "cedar_crtdpl_div2"):
        raise SystemExit(f"unknown cell {cell!r}: cedar_tdpl_div2 or cedar_crtdpl_div2")
    if corner not in CORNERS:
        raise SystemExit(f"unknown corner {corner!r}: {', '.join(CORNERS)}")
    vdd = CORNERS[corner][1]
    wd = Path(workdir or ff.BUILD / "char" / cell / f"ideal_{corner}").resolve()
    tag = f"{cell} {corner} ideal phases"
    t0 = time.time()

    def point(dat, f, n=ff.CHECK):
        r = ff.analyse(wave.load(dat), f, vdd, n)
        return dict(r, f=f, **{"pass": r["ok"], "reason": str(r["first_fail"] or "")})

    short = ([f"let ncyc = {ff.WARMUP + ff.SHORT_CHECK + 2}"], lambda dat, f: point(dat, f, ff.SHORT_CHECK))
    fmax, pts = search.run_search(render(cell, corner, mode, [F_START], wd), wd, tag, point, F_START, F_CAP,
                                  extra_points=[ff.ENERGY_F], log=log, short=short)
    at = next(p for p in pts if p["f"] == ff.ENERGY_F and p["check"] == "full")
    top = next(p for p in pts if p["f"] == fmax and p["check"] == "full") if fmax else None
    return dict(cell=cell, corner=corner, mode=mode, phases=PHASES, edge=EDGE, fmax_hz=fmax,
                fmax_method=(f"search: coarse x{search.COARSE} from {F_START / 1e6:g} MHz, bisection to "
                             f"{search.RESOLUTION * 100:g} % on {ff.SHORT_CHECK}-cycle prefixes, the highest pass "
                             f"confirmed on {ff.CHECK} cycles"),
                energy_fJ_at_energy_f=at["E_ff_fJ"], eval_to_q_ps_at_energy_f=at["eval_to_q_ps"],
                eval_to_q_ps_at_fmax=top and top["eval_to_q_ps"], energy_f_hz=ff.ENERGY_F,
                points=[{k: v for k, v in p.items() if k in ("f", "check", "pass", "reason", "fails")} for p in pts],
                seconds=time.time() - t0)


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--mode", default="extracted")
    ap.add_argument("--json")
    a = ap.parse_args()
    r = characterise(a.cell, a.corner, a.mode)
    print(f"[{a.cell} {a.corner}] ideal phases: fmax {r['fmax_hz'] and r['fmax_hz'] / 1e9:.4g} GHz "
          f"({len(r['points'])} points, {r['seconds']:.0f} s)")
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(r, indent=1))
