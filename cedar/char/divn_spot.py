"""The divide-by-N search's points whose waveforms are read, simulated again: build/char/<cell>/<corner>/spot.json.

Why: CI takes the searches of cedar.char.divn from their records (cedar.char.charrecord), which hold no
waveforms.  The waveforms of four points of each search are read: its lowest frequency and 1 GHz (full
check; tests/test_equiv.py, test_failmode.py, test_libpower.py) and the two failing points
cedar.char.failmode describes in the datasheets (its picks: just above the top frequency and the coarse
step that failed, each with the check the search ran there).  This run simulates those points alone with
the search's own deck and check (divn.run_points, divn.analyse; a short point with the search's short
prefix), writes the waveforms under the names the search gives them (build/char/<cell>/<corner>/
sweep_<f>.dat, short_<f>.dat) and their verdicts and energies to spot.json, which
tests/test_charrecord.py compares with the search's points.

Usage: python -m cedar.char.divn_spot CELL CORNER
"""
import argparse
import json

from . import bench as B
from . import config as C
from . import divn, failmode


def spot_points(cell, res):
    """[(f, check)] of the search result `res` whose waveforms are read: the lowest search frequency and
    the stated 1 GHz (full check), and failmode's picks."""
    full = {(f, "full") for f in (divn.CELLS[cell]["search"][0], C.ENERGY_FREQ)}
    return sorted(full | {(p["f"], p.get("check", "full")) for _, p in failmode.picks(res)})


def run(cell, corner, log=print):
    if cell not in divn.CELLS:
        raise SystemExit(f"unknown cell {cell!r}: divn characterises {', '.join(divn.CELLS)}")
    if corner not in C.CORNERS:
        raise SystemExit(f"unknown corner {corner!r}: {', '.join(C.CORNERS)}")
    res_file = C.BUILD / "char" / cell / f"{corner}.json"
    if not res_file.is_file():
        raise SystemExit(f"{res_file} missing: its search (make char) or its record (make charrestore)")
    pts_wanted = spot_points(cell, json.loads(res_file.read_text()))
    netlist, kind = B.netlist_for(cell, "extracted")
    wd = C.BUILD / "char" / cell / corner
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / "spot.json"
    out.unlink(missing_ok=True)
    vdd = C.CORNERS[corner][1]
    pts = []
    for check, nseg in (("full", divn.OUT_CYCLES), ("short", divn.SHORT_OUT_CYCLES)):
        freqs = [f for f, c in pts_wanted if c == check]
        if not freqs:
            continue
        sub = wd / f"spot_{check}"
        dats = divn.run_points(cell, corner, netlist, kind, freqs, sub, log=log, nseg=nseg)
        for f in freqs:
            pts.append({**divn.analyse(cell, dats[f], f, vdd, nseg), "check": check})
            dats[f].replace(wd / f"{'sweep' if check == 'full' else 'short'}_{B.freq_token(f)}.dat")
    pts.sort(key=lambda p: (p["f"], p["check"]))
    out.write_text(json.dumps({"cell": cell, "corner": corner, "netlist": kind, "points": pts}, indent=1) + "\n")
    for p in pts:
        log(f"[{cell} {corner} spot] f={p['f'] / 1e9:.4f} GHz {p['check']} {'PASS' if p['pass'] else 'FAIL'} "
            f"{p.get('energy_fJ', p['reason'])}")
    return pts


# the spot's energy against the search's at the same point: the same deck and check give the same run
# (measured: equal to the last digit); a tolerance far under any figure's rounding
REL_TOL = 1e-6


def problems(res, spot):
    """Where the spot (spot.json) does not repeat the search `res` (its JSON): each wanted point present,
    with the search's verdict, reason and energy."""
    tag = f"{res.get('cell')} {res.get('corner')}"
    if (spot.get("cell"), spot.get("corner")) != (res.get("cell"), res.get("corner")):
        return [f"{tag}: spot.json is of {spot.get('cell')} {spot.get('corner')}"]
    got = {(p["f"], p["check"]): p for p in spot.get("points", [])}
    rec = {(p["f"], p.get("check", "full")): p for p in res["points"]}
    probs = []
    for fc in spot_points(res["cell"], res):
        f, check = fc
        if fc not in rec:
            probs.append(f"{tag}: the search ran no {check} point at {f / 1e9:.4f} GHz")
        elif fc not in got:
            probs.append(f"{tag}: {check} point at {f / 1e9:.4f} GHz not simulated again")
        else:
            a, b = rec[fc], got[fc]
            if (a["pass"], a.get("reason", "")) != (b["pass"], b.get("reason", "")):
                probs.append(f"{tag}: {check} point at {f / 1e9:.4f} GHz: {b['pass']} ({b.get('reason')}) "
                             f"again, the search had {a['pass']} ({a.get('reason')})")
            ea, eb = a.get("energy_fJ"), b.get("energy_fJ")
            if (ea is None) != (eb is None) or ea is not None and abs(eb - ea) > REL_TOL * abs(ea):
                probs.append(f"{tag}: {check} point at {f / 1e9:.4f} GHz: energy {eb} fJ again, the search had {ea} fJ")
    return probs


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("corner")
    a = ap.parse_args()
    run(a.cell, a.corner)


if __name__ == "__main__":
    main()
