"""Collect the dual-rail flip-flop figures into build/char/<cell>/<corner>.json (read by the study).

    python -m cedar.char.dualrail_ff_summary
Inputs (written by the benches, never typed in): build/char/<div2>/sweep_<corner>.json
(cedar.char.dualrail_ff), leak_<corner>.json (cedar.char.dualrail_ff_leak), and for the charge
figures build/char/<dff>/charge_<corner>_<loads>.json (cedar.char.dualrail_ff_charge).
Keys: fmax_hz, fmax_limited_by, energy_fJ_per_input_cycle_at_<f>MHz (flip-flop slice only),
generator_energy_fJ_per_input_cycle_at_<f>MHz, clk_to_q_ps (CLK fall at the generator input to Q),
eval_to_q_ps, area_um2, leakage_nW, ned, nsd (data flip-flop, balanced loads), ned_unbalanced,
nsd_unbalanced.  A figure whose bench has not run is null.
"""
import json
from pathlib import Path

import klayout.db as db

from cedar.char.dualrail_ff import ENERGY_F

BUILD = Path(__file__).resolve().parents[2] / "build"

PAIRS = {"cedar_tdpl_div2": "cedar_tdpl_dff", "cedar_crtdpl_div2": "cedar_crtdpl_dff"}


def gen_limit(corner):
    """Highest frequency of the unbroken run of valid phases of the extracted generator sweep
    (build/cedar_clkgen3/char/phases_<corner>_extracted.json, written by cells/cedar_clkgen3/char.py)."""
    rows = _j(BUILD / "cedar_clkgen3" / "char" / f"phases_{corner}_extracted.json")
    if not rows:
        raise SystemExit(f"generator sweep for {corner} missing: run cells/cedar_clkgen3/char.py --mode extracted")
    top = None
    for r in sorted(rows, key=lambda r: r["freq"]):
        if not r["ok"]:
            break
        top = r["freq"]
    return top


def _j(p):
    return json.loads(p.read_text()) if p.is_file() else None


def area(cell):
    ly = db.Layout()
    ly.read(str(BUILD / cell / f"{cell}.gds"))
    b = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(189, 4))).bbox()
    return b.width() * b.height() * ly.dbu ** 2


def main():
    for cell, dff in PAIRS.items():
        for corner in ("tt", "ss"):
            sw = _j(BUILD / "char" / cell / f"sweep_{corner}.json")
            lk = _j(BUILD / "char" / cell / f"leak_{corner}.json")
            cb = _j(BUILD / "char" / dff / f"charge_{corner}_balanced.json")
            cu = _j(BUILD / "char" / dff / f"charge_{corner}_unbalanced.json")
            r = dict(cell=cell, corner=corner, area_um2=round(area(cell), 3), dff_area_um2=round(area(dff), 3))
            key = f"{int(ENERGY_F/1e6)}MHz"
            if sw:
                row = next((x for x in sw["rows"] if x["freq"] == ENERGY_F), None)
                fmax = sw["fmax_hz"]
                first_fail = next((x["freq"] for x in sw["rows"] if not x["ok"]), None)
                r.update(fmax_hz=fmax, first_failing_hz=first_fail, swept_hz=[x["freq"] for x in sw["rows"]],
                         fmax_limited_by=("clock generator (phases valid up to %g MHz)" % (gen_limit(corner) / 1e6)
                                          if fmax is not None and fmax >= gen_limit(corner) else "flip-flop"))
                if row:
                    r[f"energy_fJ_per_input_cycle_at_{key}"] = row["E_ff_fJ"]
                    r[f"generator_energy_fJ_per_input_cycle_at_{key}"] = row["E_gen_fJ"]
                    r["clk_to_q_ps"] = row["clk_to_q_ps"]
                    r["clk_to_q_max_ps"] = row["clk_to_q_max_ps"]
                    r["eval_to_q_ps"] = row["eval_to_q_ps"]
            r["leakage_nW"] = lk["leakage_nW"] if lk else None
            r["ned"], r["nsd"] = (cb["ned"], cb["nsd"]) if cb else (None, None)
            r["ned_unbalanced"], r["nsd_unbalanced"] = (cu["ned"], cu["nsd"]) if cu else (None, None)
            out = BUILD / "char" / cell / f"{corner}.json"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(r, indent=1))
            print(out, json.dumps(r))


if __name__ == "__main__":
    main()
