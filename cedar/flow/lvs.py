"""LVS with the kit's KLayout deck (run_lvs.py --run_mode=deep) against the xschem CDL.

run_lvs.py exits 0 even when netlists differ, so pass = 'Netlists match' in the log AND every
circuit pair in the .lvsdb cross-reference has status Match AND the layout top cell has exactly
the schematic's ports as named pins (the deck alone let an input cut off from its pin pass).
"""
from __future__ import annotations

import shutil
from pathlib import Path

from .common import RUN_LVS, Step, cell_arg, cell_build, kit_python
from .common import run as run_cmd


def lvsdb_status(lvsdb: Path) -> dict[str, str]:
    """{circuit pair: status} from the cross-reference of an .lvsdb (klayout.db)."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    out = {}
    for cp in lvs.xref().each_circuit_pair():
        a, b = cp.first(), cp.second()
        out[f"{a.name if a else '-'}/{b.name if b else '-'}"] = str(cp.status())
    return out


def top_pins(lvsdb: Path, topcell: str) -> tuple[set[str], set[str]]:
    """(layout pins, schematic pins) of the top circuit, upper-case."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    out = []
    for nl in (lvs.netlist(), lvs.reference):
        c = nl.circuit_by_name(topcell) or nl.circuit_by_name(topcell.upper())
        out.append({p.name().upper() for p in c.each_pin()} if c else set())
    return out[0], out[1]


def run(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> tuple[bool, dict]:
    """Run LVS; return (ok, info) with info['status'] per circuit and info['messages']."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    rc, text = run_cmd([kit_python(), RUN_LVS, f"--layout={gds}", f"--netlist={cdl}",
                        f"--topcell={topcell}", "--run_mode=deep", f"--run_dir={run_dir}"],
                       run_dir / "run_lvs.log", cwd=run_dir)
    info: dict = {"rc": rc, "messages": [], "status": {}}
    dbs = list(run_dir.glob("*.lvsdb"))
    if dbs:
        info["status"] = lvsdb_status(dbs[0])
        # The deck's compare can pair a schematic port with an unlabelled layout net when the
        # labelled piece was cut off (seen here: input cut from its pin, still "match").
        # Sign-off also needs every schematic port present as a layout pin, by name.
        lay, sch = top_pins(dbs[0], topcell)
        info["pins"] = {"missing": sorted(sch - lay), "extra": sorted(lay - sch)}
        if sch != lay:
            info["messages"].append(f"top-level pins differ: {info['pins']}")
    else:
        info["messages"].append("no .lvsdb written")
    matched_msg = "Netlists match" in text and "Netlists don't match" not in text
    if not matched_msg:
        info["messages"].append("log does not say 'Netlists match'")
    bad = {k: v for k, v in info["status"].items() if v != "Match"}
    if bad:
        info["messages"].append(f"cross-reference: {bad}")
    pins_ok = bool(dbs) and not info["pins"]["missing"] and not info["pins"]["extra"]
    ok = rc == 0 and matched_msg and bool(info["status"]) and not bad and pins_ok
    return ok, info


def main(argv=None) -> int:
    cell = cell_arg(argv)
    step = Step(cell, "lvs")
    b = cell_build(cell)
    gds, cdl = b / f"{cell}.gds", b / f"{cell}.cdl"
    for f in (gds, cdl):
        if not f.exists():
            step.note(f"missing {f}")
            return step.finish(False)
    ok, info = run(gds, cdl, cell, b / "lvs")
    step.note(f"layout {gds} vs schematic {cdl}")
    step.note(f"circuits: {info['status']}")
    for m in info["messages"]:
        step.note(m)
    step.note(f"run dir: {b / 'lvs'}")
    return step.finish(ok)


if __name__ == "__main__":
    raise SystemExit(main())
