"""Liberty views: views/lib/<cell>_<corner>.lib from ngspice runs on build/<cell>/pex/<cell>.pex.spice.

    python -m cedar.views.liberty [--corners tt ss] [--out-dir DIR] [cell ...]

--out-dir DIR writes DIR/<cell>_<corner>.lib (and the run's DIR/<cell>_<corner>/measured.json) instead
of views/lib: CI regenerates every file into build/lib/regen and compares it with the committed one.

The recipe of a cell is chosen by its kind from one table, RECIPES (kind -> characterise,
header lines): the divide-by-two recipe (liberty_div2), the TSPC family (liberty_tspc: dff, div16,
presc23) and the dual-rail family (liberty_dualrail: generator, inverters, flip-flops, which runs its
own pipeline because its cells are driven by the extracted generator).  The shared bench is
cedar.views.libbench, the reader and writer cedar.views.libfile, the OpenSTA check
cedar.views.libsta; their public names are re-exported here for the tests and the other views.
"""
from __future__ import annotations

import sys as _sys
import time as _time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from cedar.views import libbench as LB
from cedar.views import liberty_div2, liberty_dualrail, liberty_tspc
from cedar.views.libbench import (CORNERS, LIB_DIR, LOADS, MINPER_LOAD_PF, SLEWS, Bench, _area,  # noqa: F401
                                  _ngspice_version, _pex, _transition, dump_measured)
from cedar.views.libfile import (Group, _floats, arc_delay, cap_unit_pf, parse, read,  # noqa: F401
                                 table_lookup, time_unit_ns, write_liberty)
from cedar.views.libsta import sta_check  # noqa: F401


@dataclass(frozen=True)
class Recipe:
    characterise: Callable | None      # Bench -> (result, bench description); None: the family's own pipeline
    model: tuple = ()                  # "Modelled / not modelled" lines of the header


RECIPES = {
    "div2": Recipe(liberty_div2.characterise, liberty_div2.MODEL["div2"]),
    **{k: Recipe(fn, liberty_tspc.MODEL[k]) for k, fn in liberty_tspc.RECIPES.items()},
    **{k: Recipe(None) for k in {s["kind"] for s in liberty_dualrail.SPECS.values()}},
}
# cells of the single-clock recipes (the dual-rail family's are liberty_dualrail.SPECS)
SPECS = {**liberty_div2.SPECS, **liberty_tspc.SPECS}


def generate(cell, corner, out_dir=LIB_DIR, log=print, workdir=None):
    """Characterise `cell` at `corner` with its kind's recipe and write <out_dir>/<cell>_<corner>.lib."""
    if cell in liberty_dualrail.SPECS:
        return liberty_dualrail.generate(cell, corner, out_dir, log, workdir)
    if cell not in SPECS:
        raise KeyError(f"no Liberty recipe for {cell!r}: known {sorted(SPECS) + sorted(liberty_dualrail.SPECS)}")
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}: {', '.join(CORNERS)}")
    t0 = _time.time()
    spec = SPECS[cell]
    recipe = RECIPES[spec["kind"]]
    b = Bench(cell, corner, spec, log=log, workdir=workdir)
    log(f"[{b.tag}] start ({spec['kind']})")
    r, desc = recipe.characterise(b)
    # the clocked arc's tables (single-clock cells), or the A -> DB arc of the combinational ctl slice
    extra = {"constraints": LB.constraint_brackets(r["constr"], r["constr_fail"])} if "constr" in r else {}
    if "mc_ref" in r:
        extra["mc_reference"] = r["mc_ref"]
    if "limits" in r:      # CLK limits per slew of the axis: {name: {value, fail, slew, per_slew {slew: [pass, fail]}}}
        extra["clock_limits"] = r["limits"]
    dump_measured(b.wd, {"clock": r["tables"]} if "tables" in r else {"A->DB": r["tabs"][("A", "DB")]}, **extra)
    r["area"] = _area(cell)
    r["ngspice"] = _ngspice_version()
    path = Path(out_dir) / f"{cell}_{corner}.lib"
    write_liberty(cell, corner, r, desc, path, model=recipe.model)
    log(f"[{b.tag}] wrote {path} ({_time.time() - t0:.0f} s)")
    return path, r


def main(argv=None):
    import argparse
    from concurrent.futures import ThreadPoolExecutor
    ap = argparse.ArgumentParser(description="Liberty views from extracted-netlist ngspice runs")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    ap.add_argument("--cells-from", default=None,
                    help="cell list (e.g. the Makefile CELLS): those with a recipe are made, the rest named")
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice sessions (at most 2 on this machine)")
    ap.add_argument("--out-dir", type=Path, default=None, help="write here instead of views/lib (work files beside)")
    a = ap.parse_args(argv)
    from cedar.views.lef import all_cells
    pool = a.cells or (a.cells_from.split() if a.cells_from else all_cells())
    known = {**SPECS, **liberty_dualrail.SPECS}
    cells = [c for c in pool if c in known]
    missing = [c for c in pool if c not in known]
    if missing:
        print(f"LIBERTY NOT MADE (no recipe yet): {' '.join(missing)}", file=_sys.stderr)
    for c in cells:
        _pex(c)
    jobs = [(c, k) for c in cells for k in a.corners]
    t0 = _time.time()
    out = a.out_dir or LIB_DIR
    wd = (lambda c, k: a.out_dir / f"{c}_{k}") if a.out_dir else (lambda c, k: None)
    if a.out_dir:
        a.out_dir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
        list(ex.map(lambda j: generate(*j, out_dir=out, log=lambda s: print(s, flush=True), workdir=wd(*j)), jobs))
    print(f"liberty: {len(jobs)} views in {_time.time() - t0:.0f} s")
    return 1 if missing and a.cells else 0


if __name__ == "__main__":
    _sys.exit(main())
