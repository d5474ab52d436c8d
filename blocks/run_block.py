"""Place and route a block of blocks/<name>/ with OpenROAD-flow-scripts, then sign it off.

    .venv/bin/python blocks/run_block.py [name]          (make block BLOCK=name)

Stages (each timed, summary in build/block/<name>/summary.json):
  flow  ORFS (ihp-sg13g2) with WORK_HOME=build/block/<name> (results never in git); CDL_FILE =
        kit CDL + our xschem CDLs (build/<cell>/<cell>.cdl); block netlist 6_final.cdl by ORFS
  drc   kit run_drc.py --no_density --run_mode=deep --mp 2 on the merged 6_final.gds: zero violations
  lvs   kit run_lvs.py --run_mode=deep of 6_final.gds against 6_final.cdl + cell CDLs: match
  sta   OpenSTA on the routed netlist with the RCX parasitics (6_final.spef) and every Liberty
        (kit typ + views/lib/<cell>_tt.lib): fails if a cell of ours has no Liberty or a path has
        negative slack.
Exit status 0 only if every stage passes.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from cedar import tech  # noqa: E402
from cedar.flow import common, drc, lvs  # noqa: E402
from cedar.views.lef import all_cells  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
PLATFORM = "ihp-sg13g2"
LIB_DIR = REPO / "views" / "lib"


def paths(name: str) -> dict:
    work = REPO / "build" / "block" / name
    res = work / "results" / PLATFORM / name / "base"
    return {"work": work, "results": res, "gds": res / "6_final.gds", "cdl": res / "6_final.cdl",
            "v": res / "6_final.v", "spef": res / "6_final.spef", "sdc": res / "6_final.sdc",
            "logs": work / "logs" / PLATFORM / name / "base"}


def _run(cmd, log: Path, env=None, cwd=None, timeout=3600) -> tuple[int, str]:
    log.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([str(c) for c in cmd], env=env, cwd=cwd, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, timeout=timeout)
    log.write_text("$ " + " ".join(map(str, cmd)) + "\n" + p.stdout)
    return p.returncode, p.stdout


def orfs_env(cells: list[str]) -> dict:
    env = common.tool_env()
    env["FLOW_HOME"] = str(FLOW_HOME)
    env["CEDAR_CELLS"] = " ".join(cells)
    return env


def unique_subckts(texts: list[str]) -> str:
    """Concatenate CDL files keeping the first definition of each subckt: a hierarchical cell's CDL
    carries its children's definitions, which the children's own CDLs define again."""
    seen, out = set(), []
    for text in texts:
        keep = True
        for line in text.splitlines():
            t = line.split()
            if t and t[0].lower() == ".subckt":
                keep = t[1].lower() not in seen
                seen.add(t[1].lower())
            if keep:
                out.append(line)
            if t and t[0].lower().startswith(".ends"):
                keep = True
    return "\n".join(out) + "\n"


def stage_flow(name: str, cells: list[str], p: dict) -> dict:
    for c in cells:
        for f in (REPO / "build" / c / f"{c}.gds", REPO / "build" / c / f"{c}.cdl"):
            if not f.exists():
                return {"ok": False, "msg": f"{f} missing: run `make cells`"}
    if p["work"].exists():
        shutil.rmtree(p["work"])
    p["work"].mkdir(parents=True)
    cells_cdl = p["work"] / "cells.cdl"
    cells_cdl.write_text(tech.STDCELL_CDL.read_text() + "\n" + unique_subckts(
        [(REPO / "build" / c / f"{c}.cdl").read_text() for c in cells]))
    make = ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={REPO / 'blocks' / name / 'config.mk'}",
            f"WORK_HOME={p['work']}", f"FLOW_HOME={FLOW_HOME}", "NUM_CORES=2", f"CDL_FILE={cells_cdl}"]
    rc, out = _run(make, p["work"] / "flow.log", env=orfs_env(cells))
    if rc != 0 or not p["gds"].exists():
        return {"ok": False, "msg": f"ORFS failed (rc={rc}), see {p['work'] / 'flow.log'}"}
    rc, out = _run(make + [p["cdl"]], p["work"] / "cdl.log", env=orfs_env(cells))
    if rc != 0 or not p["cdl"].exists():
        return {"ok": False, "msg": f"ORFS write_cdl failed, see {p['work'] / 'cdl.log'}"}
    drt = (p["logs"] / "5_2_route.log").read_text()
    m = re.findall(r"Number of violations = (\d+)", drt)
    viol = int(m[-1]) if m else -1
    no_lib = sorted({m for log in p["logs"].glob("*.log")
                     for m in re.findall(r"LEF master (\S+) has no liberty cell", log.read_text())})
    placed = re.findall(r"- (\S+) (cedar_\S+) \+ PLACED \( (\d+) (\d+) \) (\S+)", (p["results"] / "6_final.def").read_text())
    rpt = p["work"] / "reports" / PLATFORM / name / "base" / "6_finish.rpt"
    rtxt = rpt.read_text() if rpt.exists() else ""
    wns = re.search(r"worst slack max (\S+)", rtxt)
    pmin = re.search(r"period_min = (\S+)", rtxt)
    return {"ok": viol == 0, "msg": f"detailed-route violations {viol}; ORFS final STA (RCX parasitics, "
            f"kit arcs only while cells lack Liberty): worst setup slack {wns.group(1) if wns else '?'} ns, "
            f"min period {pmin.group(1) if pmin else '?'} ns",
            "orfs_wns_max": float(wns.group(1)) if wns else None,
            "route_violations": viol,
            "cells_without_liberty": no_lib, "cedar_instances": len(placed),
            "cedar_masters": sorted({m for _, m, *_ in placed})}


def stage_drc(name: str, p: dict) -> dict:
    d = p["work"] / "drc"
    d.mkdir(parents=True, exist_ok=True)
    rc, text = _run([common.kit_python(), common.RUN_DRC, f"--path={p['gds']}", f"--topcell={name}",
                     f"--run_dir={d}", "--no_density", "--run_mode=deep", "--mp=2"], d / "run_drc.log", cwd=d)
    viol = dict(drc.lyrdb_counts(d))
    m = re.search(r"Violated rules are\s*:\s*(\{.*\})", text)
    if m:
        viol.setdefault("<log: " + m.group(1) + ">", 1)
    if not list(d.glob("*.lyrdb")):
        viol["<no lyrdb>"] = 1
    if "DRC Check Passed" not in text and not viol:
        viol[f"<no pass message, rc={rc}>"] = 1
    return {"ok": not viol, "msg": "clean" if not viol else f"violations {viol}", "violations": viol}


def stage_lvs(name: str, p: dict) -> dict:
    cdl = p["work"] / "lvs_netlist.cdl"
    cdl.write_text(p["cdl"].read_text() + "\n" + (p["work"] / "cells.cdl").read_text())
    ok, info = lvs.run(p["gds"], cdl, name, p["work"] / "lvs")
    return {"ok": ok, "msg": "Netlists match" if ok else "; ".join(info["messages"]), "circuits": info["status"]}


def liberties(cells: list[str], corner: str = "tt") -> tuple[list[Path], list[str]]:
    have = [LIB_DIR / f"{c}_{corner}.lib" for c in cells if (LIB_DIR / f"{c}_{corner}.lib").exists()]
    missing = [c for c in cells if not (LIB_DIR / f"{c}_{corner}.lib").exists()]
    return have, missing


def stage_sta(name: str, cells: list[str], p: dict) -> dict:
    libs, missing = liberties(cells)
    if missing:
        return {"ok": False, "msg": f"STA not possible: no typical Liberty views/lib/<cell>_tt.lib for {missing} "
                                    "(the routed block's paths through these cells are untimed)"}
    d = p["work"] / "sta"
    d.mkdir(parents=True, exist_ok=True)
    kit_lib = FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    tcl = d / "sta.tcl"
    through = " ".join(f"[get_pins -of_objects [get_cells -filter \"ref_name == {c}\" *] -filter \"direction == output\"]" for c in cells)
    tcl.write_text("\n".join([
        f"read_liberty {kit_lib}", *[f"read_liberty {l}" for l in libs],
        f"read_verilog {p['v']}", f"link_design {name}", f"read_sdc {p['sdc']}",
        f"read_spef {p['spef']}",
        "report_checks -path_delay max -digits 3", "report_checks -path_delay min -digits 3",
        f"report_checks -through [concat {through}] -digits 3 -format end",
        "puts \"WNS_MAX [sta::worst_slack_cmd max]\"", "puts \"WNS_MIN [sta::worst_slack_cmd min]\"",
        "report_clock_min_period", "exit"]) + "\n")
    rc, out = _run(["sta", "-no_init", "-no_splash", "-exit", tcl], d / "sta.log")
    wmax = re.search(r"WNS_MAX (\S+)", out)
    wmin = re.search(r"WNS_MIN (\S+)", out)
    if rc != 0 or not wmax or re.search(r"^Error", out, re.M):
        return {"ok": False, "msg": f"sta failed, see {d / 'sta.log'}"}
    smax, smin = float(wmax.group(1)), float(wmin.group(1))
    return {"ok": smax >= 0 and smin >= 0, "msg": f"worst slack setup {smax:.3f} ns, hold {smin:.3f} ns (RCX SPEF)",
            "wns_max": smax, "wns_min": smin}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    name = argv[0] if argv else "cedar_lib"
    # one run of a block at a time: `make test` of several engineers shares build/block/<name>
    import fcntl
    lock_path = REPO / "build" / "block" / f"{name}.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    lock = open(lock_path, "w")
    t_wait = time.monotonic()
    fcntl.flock(lock, fcntl.LOCK_EX)
    if time.monotonic() - t_wait > 1:
        print(f"[{name}] waited {time.monotonic() - t_wait:.0f} s for another run of this block", flush=True)
    cells = all_cells()
    p = paths(name)
    summary: dict = {"block": name, "cells": cells, "stages": {}}
    ok_all = True
    for stage, fn in (("flow", lambda: stage_flow(name, cells, p)), ("drc", lambda: stage_drc(name, p)),
                      ("lvs", lambda: stage_lvs(name, p)), ("sta", lambda: stage_sta(name, cells, p))):
        t0 = time.monotonic()
        if stage != "flow" and not summary["stages"]["flow"]["ok"] and not p["gds"].exists():
            r = {"ok": False, "msg": "skipped: no routed GDS"}
        else:
            r = fn()
        r["seconds"] = round(time.monotonic() - t0, 1)
        summary["stages"][stage] = r
        ok_all &= r["ok"]
        print(f"[{name}] {stage}: {'PASS' if r['ok'] else 'FAIL'} ({r['seconds']} s) {r['msg']}", flush=True)
    p["work"].mkdir(parents=True, exist_ok=True)
    (p["work"] / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return 0 if ok_all else 1


if __name__ == "__main__":
    sys.exit(main())
