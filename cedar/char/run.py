"""Characterise divide-by-two cells: python -m cedar.char.run [--cells ...] [--corners ...] [--mode extracted|schematic]

Results: build/char/<cell>/<corner>.json (bench runs in build/char/<cell>/<corner>/).
"""
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from pathlib import Path

from . import analyse, bench, search
from . import config as C


def characterise(cell, corner, mode, freqs=None, netlist=None, outdir=None, log=print):
    """Max toggle rate (search, cedar.char.search) and the figures at ENERGY_FREQ for one cell and
    corner; with `freqs`, only those stated points (no search).  Returns the result dict (also
    written as build/char/<cell>/<corner>.json unless outdir is given)."""
    moslib, vdd, temp = C.CORNERS[corner]
    if netlist is None:
        netlist, netkind = bench.netlist_for(cell, mode)
    else:
        netkind = f"given netlist {netlist}"
    default_out = outdir is None
    outdir = Path(outdir or (C.BUILD / "char" / cell / corner)).resolve()
    tag = f"{cell} {corner}"

    def point(dat, f, check=C.CHECK_CYCLES):
        r = analyse.analyse(dat, f, vdd, check)
        r.pop("samples", None) if r["pass"] else None
        return r

    freqs_given = bool(freqs)
    if freqs:
        freqs = sorted(freqs)
        files = bench.run(cell, corner, netlist, netkind, freqs, outdir, log=log)
        pts = [point(files[f], f) for f in freqs]
        method = f"stated points {[f / 1e9 for f in freqs]} GHz"
    else:
        lo, cap = C.SEARCH[cell]
        deck = bench.render(cell, corner, netlist, netkind, [lo], outdir)
        t0 = time.time()
        log(f"[{tag}] toggle-rate search from {lo / 1e9:g} GHz (one ngspice session)")
        short = ([f"let ncyc = {C.WARMUP_CYCLES + C.SHORT_CHECK_CYCLES + 3}"],
                 lambda dat, f: point(dat, f, C.SHORT_CHECK_CYCLES))
        fmax, pts = search.run_search(deck, outdir, tag, point, lo, cap, extra_points=[C.ENERGY_FREQ], log=log,
                                      short=short)
        log(f"[{tag}] search done: {len(pts)} points in {time.time() - t0:.0f} s")
        freqs = [p["f"] for p in pts]
        method = (f"search: coarse x{search.COARSE} steps from {lo / 1e9:g} GHz, then bisection to "
                  f"{search.RESOLUTION * 100:g} % resolution on the first {C.SHORT_CHECK_CYCLES} checked cycles, "
                  f"the highest pass confirmed on all {C.CHECK_CYCLES}; one ngspice session")
    for r in pts:
        log(f"[{tag}] f={r['f']/1e9:7.3f} GHz  {'PASS' if r['pass'] else 'FAIL'}"
            f"{'' if r.get('clock_ok') else ' (clock not full swing at cell pin)'} {r['reason']}")
    # the figure: the search's (a full-check pass), or on stated points their unbroken passing run
    fmax_list, fmax_any = analyse.max_rate([p for p in pts if p.get("check", "full") == "full"])
    if freqs_given:
        fmax = fmax_list
    at = {}                      # per frequency its full-check point where there is one
    for p in pts:
        if p["f"] not in at or p.get("check", "full") == "full":
            at[p["f"]] = p
    fe = min(freqs, key=lambda f: abs(f - C.ENERGY_FREQ))
    first_fail = next((p for p in pts if not p["pass"]), None)
    res = {
        "cell": cell, "corner": corner, "moslib": moslib, "vdd": vdd, "temp": temp,
        "mode": mode if cell != C.REF else "kit (pre-layout)", "netlist": str(netlist) if netlist else netkind,
        "netlist_kind": netkind,
        "bench": {
            "clock": "ideal pulse (10 % edges) -> sg13g2_inv_4 -> sg13g2_inv_8 on separate supply VCLKDRV",
            "load": f"sg13g2_inv_1 input (own supply) + {C.CLOAD} on Q",
            "energy_includes": "cell supply VDUT only: all internal nodes + charging the Q load; clock driver energy reported separately",
            "warmup_cycles": C.WARMUP_CYCLES, "check_cycles": C.CHECK_CYCLES,
            "sample": f"Q at rising CLK (50 % at cell pin) + {C.SAMPLE_FRAC} period; valid < {C.LOW_FRAC} VDD or > {C.HIGH_FRAC} VDD",
            "clock_full_swing": f"CLK at cell pin below {C.CLK_LOW_FRAC} VDD and above {C.CLK_HIGH_FRAC} VDD every checked cycle",
        },
        "freqs": freqs,
        "fmax_method": method,
        "fmax_hz": fmax,
        "fmax_any_pass_hz": fmax_any,
        "first_fail": ({"f": first_fail["f"], "reason": first_fail["reason"],
                        "clock_ok": first_fail.get("clock_ok")} if first_fail else None),
        "fmax_driver_limited": bool(first_fail is not None and not first_fail.get("clock_ok")),
        "driver_full_swing_max_hz": max((p["f"] for p in pts if p.get("clock_ok")), default=None),
        "at_energy_freq": at[fe],
        "at_fmax": at.get(fmax),
        "points": pts,
    }
    if default_out:
        (C.BUILD / "char" / cell / f"{corner}.json").write_text(json.dumps(res, indent=1))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cells", nargs="+", default=[C.TSPC, C.REF])
    ap.add_argument("--corners", nargs="+", default=list(C.CORNERS), choices=list(C.CORNERS))
    ap.add_argument("--mode", default="extracted", choices=["extracted", "schematic"])
    ap.add_argument("--jobs", type=int, default=1, help="parallel ngspice sessions (they slow each other)")
    a = ap.parse_args(argv)
    t0 = time.time()
    jobs = [(c, k) for c in a.cells for k in a.corners]
    for c in a.cells:  # fail loudly before any simulation if a netlist is missing
        bench.netlist_for(c, a.mode)

    def one(job):
        c, k = job
        r = characterise(c, k, a.mode)
        fm = r["fmax_hz"]
        print(f"== {c} {k}: fmax {fm/1e9 if fm else 0:.3f} GHz"
              f"{' (driver-limited)' if r['fmax_driver_limited'] else ''}; "
              f"E/cycle @ {r['at_energy_freq']['f']/1e9:g} GHz = {r['at_energy_freq'].get('energy_cell_J', float('nan'))*1e15:.2f} fJ",
              flush=True)
        return r

    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        list(ex.map(one, jobs))
    print(f"characterisation done in {time.time()-t0:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (bench.NetlistMissing, search.ngspice.SimError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        sys.exit(2)
