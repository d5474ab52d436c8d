"""Place and route a block of blocks/<name>/ with OpenROAD-flow-scripts, then sign it off.

    .venv/bin/python blocks/run_block.py [name] [--variant V ...]     (make block BLOCK=name)

Variants: `base` plus every `ifeq ($(FLOW_VARIANT),V)` of blocks/<name>/config.mk (cedar_lib: `dense`,
a smaller core at a higher placement density), each run and signed off separately, side by side
(the CPUs this process may use are shared between them); --variant limits the run to the named ones.
Stages per variant (each timed, summary in build/block/<name>/summary.json):
  flow    ORFS (ihp-sg13g2) with WORK_HOME=build/block/<name>, FLOW_VARIANT=V (results never in git);
          CDL_FILE = kit CDL + our xschem CDLs; block netlist 6_final.cdl by ORFS in the same make
          call.  Pass: zero detailed-route violations and every library cell placed >= its count
          in the block Verilog.  Reported: core, utilisation, instance counts, ORFS step times.
  drc     kit run_drc.py --no_density --run_mode=deep --mp 2 on the merged 6_final.gds: zero violations
  lvs     kit run_lvs.py --run_mode=deep of 6_final.gds against 6_final.cdl + cell CDLs: match
  sta_tt  OpenSTA on the routed netlist with the RCX parasitics (6_final.spef) and kit typ Liberty +
          views/lib/<cell>_tt.lib; sta_ss the same with kit slow (1.08 V, 125 C) + <cell>_ss.lib
          (the SPEF is ORFS's single RCX corner).  Pass: setup and hold slack >= 0, no min-period /
          pulse-width / slew / capacitance violation, every output pin of our cells timed; fails if a
          cell of ours has no Liberty at that corner.
Exit status 0 only if every stage of every variant passes.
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
from gen_block import block_cells  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
PLATFORM = "ihp-sg13g2"
LIB_DIR = REPO / "views" / "lib"


def paths(name: str, variant: str = "base", tag: str = "") -> dict:
    """Output locations; a run with another library LEF (--lef) works in build/block/<name>-<lef stem>."""
    work = REPO / "build" / "block" / (f"{name}-{tag}" if tag else name)
    res = work / "results" / PLATFORM / name / variant
    return {"work": work, "variant": variant, "results": res, "gds": res / "6_final.gds",
            "cdl": res / "6_final.cdl", "v": res / "6_final.v", "spef": res / "6_final.spef",
            "sdc": res / "6_final.sdc", "def": res / "6_final.def",
            "logs": work / "logs" / PLATFORM / name / variant,
            "reports": work / "reports" / PLATFORM / name / variant,
            "own": work / variant}          # our stage outputs (flow.log, drc/, lvs/, sta_*/)


def variants(name: str) -> list[str]:
    """`base` and every FLOW_VARIANT the block's config.mk tests for."""
    text = (REPO / "blocks" / name / "config.mk").read_text()
    return ["base"] + [v for v in re.findall(r"^\s*ifeq\s*\(\$\(FLOW_VARIANT\),\s*(\w+)\)", text, re.M)
                       if v != "base"]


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
    # run from `make -j block`, the environment carries make's jobserver: ORFS would then run its
    # steps in parallel and miss files one step makes as a side effect of another ("No rule to make
    # target 2_1_floorplan.sdc"); ORFS's flow is sequential, its tools take NUM_CORES threads
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(k, None)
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


def _elapsed(log: Path) -> float | None:
    """Wall seconds of one ORFS step from the `Elapsed time: [h:]m:s` line its log ends with."""
    m = re.findall(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec", log.read_text(errors="replace"), re.M)
    if not m:
        return None
    h, mi, se = m[-1]
    return round(int(h or 0) * 3600 + int(mi) * 60 + float(se), 1)


def block_counts(v_text: str) -> dict[str, int]:
    """Instances per master in a structural Verilog netlist."""
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*(\w+)\s+\\?\S+\s*\(", v_text, re.M):
        if m.group(1) not in ("module", "input", "output", "wire", "inout", "assign"):
            counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def stage_flow(name: str, cells: list[str], p: dict, lef: Path | None = None, cores: int = 2) -> dict:
    for c in cells:
        for f in (REPO / "build" / c / f"{c}.gds", REPO / "build" / c / f"{c}.cdl"):
            if not f.exists():
                return {"ok": False, "msg": f"{f} missing: run `make cells`"}
    for d in (p["results"], p["logs"], p["reports"], p["own"],
              p["work"] / "objects" / PLATFORM / name / p["variant"]):
        if d.exists():
            shutil.rmtree(d)
    p["own"].mkdir(parents=True)
    cells_cdl = p["work"] / "cells.cdl"
    cfg = {"PLACE_DENSITY": None, "CORE_UTILIZATION": None, "PDN_TCL": None}
    # one make call for the flow and the CDL: the synthesis step copies the Verilog with `cp -p`
    # (old mtime), so a second make call would find 1_2_yosys.v stale and redo the whole flow
    make = ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={REPO / 'blocks' / name / 'config.mk'}",
            f"WORK_HOME={p['work']}", f"FLOW_HOME={FLOW_HOME}", f"FLOW_VARIANT={p['variant']}", f"NUM_CORES={cores}",
            f"CDL_FILE={cells_cdl}"]
    if lef is not None:
        make.append(f"ADDITIONAL_LEFS={lef}")
    rc, out = _run(make + ["finish", p["cdl"]], p["own"] / "flow.log", env=orfs_env(cells))
    if rc != 0 or not p["gds"].exists() or not p["cdl"].exists():
        return {"ok": False, "msg": f"ORFS failed (rc={rc}), see {p['own'] / 'flow.log'}"}
    _, out = _run(make + [f"print-{var}" for var in cfg], p["own"] / "print.log", env=orfs_env(cells))
    for var in cfg:
        m = re.search(rf"^{var}: (\S+)", out, re.M)
        cfg[var] = None if not m else m.group(1) if var == "PDN_TCL" else float(m.group(1))
    drt = (p["logs"] / "5_2_route.log").read_text()
    m = re.findall(r"Number of violations = (\d+)", drt)
    viol = int(m[-1]) if m else -1
    no_lib = sorted({m for log in p["logs"].glob("*.log")
                     for m in re.findall(r"LEF master (\S+) has no liberty cell", log.read_text())})
    deftext = p["def"].read_text()
    placed = re.findall(r"- (\S+) (cedar_\S+) \+ PLACED \( (-?\d+) (-?\d+) \) (\S+)", deftext)
    fixed = re.findall(r"- (\S+) (cedar_\S+) \+ (?:FIXED|COVER)", deftext)
    per_master = {c: sum(1 for _, m_, *_ in placed if m_ == c) for c in cells}
    orient = {o: sum(1 for *_, o_ in placed if o_ == o) for o in sorted({o for *_, o in placed})}
    want = block_counts((REPO / "blocks" / name / f"{name}.v").read_text())
    short = {c: (per_master[c], want.get(c, 0)) for c in cells if per_master[c] < max(want.get(c, 0), 1)}
    comps = re.findall(r"^\s*- \S+ (\S+) (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED)", deftext, re.M)
    kit = [c for c in comps if c.startswith("sg13g2_")]
    fill = [c for c in kit if c.startswith(("sg13g2_fill", "sg13g2_decap"))]
    fp = (p["logs"] / "2_1_floorplan.log").read_text()
    core = re.search(r"Core BBox: \( (\S+) (\S+) \) \( (\S+) (\S+) \)", fp)
    core_wh = (round(float(core.group(3)) - float(core.group(1)), 2),
               round(float(core.group(4)) - float(core.group(2)), 2)) if core else None
    util_txt = re.findall(r"Design area (\S+) um\^2 (\S+)% utilization", (p["logs"] / "6_report.log").read_text())
    gp_txt = re.findall(r"Design area (\S+) um\^2 (\S+)% utilization", (p["logs"] / "3_3_place_gp.log").read_text())
    rpt = p["reports"] / "6_finish.rpt"
    rtxt = rpt.read_text() if rpt.exists() else ""
    wns = re.search(r"worst slack max (\S+)", rtxt)
    pmin = re.search(r"period_min = (\S+)", rtxt)
    steps = {log.stem: _elapsed(log) for log in sorted(p["logs"].glob("*.log")) if _elapsed(log) is not None}
    util = float(util_txt[-1][1]) if util_txt else None
    per_txt = ", ".join(f"{c.removeprefix('cedar_')} {n}" for c, n in per_master.items())
    ok = viol == 0 and not short and not fixed
    msg = (f"detailed-route violations {viol}; core {core_wh[0] if core_wh else '?'} x {core_wh[1] if core_wh else '?'} um, "
           f"PLACE_DENSITY {cfg['PLACE_DENSITY']}, utilisation {util} % after routing "
           f"({gp_txt[-1][1] if gp_txt else '?'} % at global placement); {len(placed)} CEDAR instances "
           f"({per_txt}), "
           f"{len(kit) - len(fill)} kit cells + {len(fill)} fill; ORFS final STA (tt): worst setup slack "
           f"{wns.group(1) if wns else '?'} ns, min period {pmin.group(1) if pmin else '?'} ns")
    if short:
        msg += f"; library cells missing or short of their count (placed, wanted): {short}"
    if fixed:
        msg += f"; CEDAR instances FIXED (placement constraint): {fixed}"
    return {"ok": ok, "msg": msg, "orfs_wns_max": float(wns.group(1)) if wns else None,
            "route_violations": viol, "cells_without_liberty": no_lib,
            "cedar_instances": len(placed), "cedar_per_master": per_master, "cedar_orientations": orient,
            "cedar_masters": sorted({m_ for _, m_, *_ in placed}), "kit_instances": len(kit) - len(fill),
            "fill_instances": len(fill), "core_um": core_wh,
            "core_area_um2": round(core_wh[0] * core_wh[1], 1) if core_wh else None,
            "design_area_um2": float(util_txt[-1][0]) if util_txt else None, "utilisation_pct": util,
            "utilisation_global_place_pct": float(gp_txt[-1][1]) if gp_txt else None,
            "place_density": cfg["PLACE_DENSITY"], "core_utilization_target": cfg["CORE_UTILIZATION"],
            "pdn_tcl": cfg["PDN_TCL"],
            "orfs_step_seconds": steps}


def cedar_boxes(p: dict) -> list[tuple[str, str, float, float, float, float, str]]:
    """(instance, master, x1, y1, x2, y2, orient) in um of every CEDAR instance of the routed DEF."""
    from cedar.views.lef import parse_lef
    sizes = {m: v["size"] for m, v in parse_lef((REPO / "views" / "lef" / "cedar.lef").read_text()).items()
             if isinstance(v, dict) and "size" in v}
    deftext = p["def"].read_text()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", deftext).group(1))
    out = []
    for inst, m, x, y, o in re.findall(r"- (\S+) (cedar_\S+) \+ PLACED \( (-?\d+) (-?\d+) \) (\S+)", deftext):
        w, h = sizes.get(m, (0.0, 0.0))
        x, y = int(x) / dbu, int(y) / dbu
        if o in ("E", "W", "FE", "FW"):
            w, h = h, w
        out.append((inst, m, x, y, x + w, y + h, o))
    return out


def locate(p: dict, x: float, y: float) -> str:
    """Which CEDAR instance (if any) holds a point, with the point in the cell's own coordinates."""
    for inst, m, x1, y1, x2, y2, o in cedar_boxes(p):
        if x1 <= x <= x2 and y1 <= y <= y2:
            lx = x - x1 if o in ("N", "FS") else x2 - x
            ly = y - y1 if o in ("N", "FN") else y2 - y
            return f"in {inst} ({m}, {o}) at cell ({lx:.3f}, {ly:.3f})"
    return "outside our cells"


def stage_drc(name: str, p: dict, cores: int = 2) -> dict:
    d = p["own"] / "drc"
    d.mkdir(parents=True, exist_ok=True)
    rc, text = _run([common.kit_python(), common.RUN_DRC, f"--path={p['gds']}", f"--topcell={name}",
                     f"--run_dir={d}", "--no_density", "--run_mode=deep", f"--mp={cores}"], d / "run_drc.log", cwd=d)
    viol = dict(drc.lyrdb_counts(d))
    where = {rule: [f"({(b[0] + b[2]) / 2:.3f}, {(b[1] + b[3]) / 2:.3f}) " + locate(p, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
                    for b in drc.markers(d, rule)[:5]] for rule in viol}
    m = re.search(r"Violated rules are\s*:\s*(\{.*\})", text)
    if m:
        viol.setdefault("<log: " + m.group(1) + ">", 1)
    viol.update(drc.run_problems(rc, text, d))
    return {"ok": not viol, "msg": "clean" if not viol else f"violations {viol} at {where}",
            "violations": viol, "where": where}


def block_ports(name: str, p: dict) -> list[str]:
    """The block's port order for LVS (it has no symbol): its final Verilog's module ports, then the
    supplies VDD VSS, which that Verilog does not carry (OpenROAD writes both the Verilog and the CDL
    of the block; the CDL's `.subckt` line must agree with the Verilog)."""
    m = re.search(rf"^module\s+{re.escape(name)}\s*\(([^)]*)\)\s*;", p["v"].read_text(), re.M)
    if not m:
        raise ValueError(f"{p['v']}: no module {name} (ports)")
    return [s.strip() for s in m.group(1).split(",") if s.strip()] + ["VDD", "VSS"]


def stage_lvs(name: str, p: dict) -> dict:
    cdl = p["own"] / "lvs_netlist.cdl"
    cdl.write_text(p["cdl"].read_text() + "\n" + (p["work"] / "cells.cdl").read_text())
    ok, info = lvs.run(p["gds"], cdl, name, p["own"] / "lvs", top_ports=block_ports(name, p))
    return {"ok": ok, "msg": "Netlists match" if ok else "; ".join(info["errors"] + info["messages"]), "circuits": info["status"]}


KIT_LIB = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}


def liberties(cells: list[str], corner: str = "tt") -> tuple[list[Path], list[str]]:
    have = [LIB_DIR / f"{c}_{corner}.lib" for c in cells if (LIB_DIR / f"{c}_{corner}.lib").exists()]
    missing = [c for c in cells if not (LIB_DIR / f"{c}_{corner}.lib").exists()]
    return have, missing


def unconstrained_pins(out: str) -> list[str]:
    """CEDAR instance pins that STA leaves untimed, from the STA log: a pin (input or output) whose setup
    or hold slack is not a number or infinite (no arc through it reaches a check and no check ends on
    it), and every endpoint on a CEDAR instance that check_setup -unconstrained_endpoints names."""
    def bad(v):
        try:
            x = float(v)
        except ValueError:
            return True
        return x != x or abs(x) > 1e6        # NaN, infinite or OpenSTA's 1e30 "no path"
    pins = [pin for pin, _, smx, smn, nclk in re.findall(r"^CEDAR_(?:IN|OUT) (\S+) (\S+) (\S+) (\S+) (\d+)$", out, re.M)
            if bad(smx) or bad(smn)]
    block = out.split("UNCONSTRAINED_BEGIN", 1)[-1].split("UNCONSTRAINED_END", 1)[0] if "UNCONSTRAINED_BEGIN" in out else ""
    pins += [w for w in re.findall(r"^\s*(\S+)\s*$", block, re.M) if w.startswith("u_cedar_") and w not in pins]
    return pins


def clock_limits(cell: str, corner: str) -> dict:
    """{pin: (min_period, min pulse high, min pulse low) ns or None} of the cell's Liberty clock pins."""
    from cedar.views import libfile
    lib = libfile.read(LIB_DIR / f"{cell}_{corner}.lib")
    out = {}
    for pin in lib.cell(cell).sub("pin"):
        mp = pin.get("min_period")
        w = [t for t in pin.sub("timing") if t.get("timing_type") == "min_pulse_width"]
        val = lambda g: float(g.attrs["values"][0][0].strip('"'))
        hi = val(w[0].one("rise_constraint")) if w else None
        lo = val(w[0].one("fall_constraint")) if w else None
        if mp is not None or w:
            out[pin.args[0]] = (float(mp) if mp is not None else None, hi, lo)
    return out


def clock_limit_violations(out: str, corner: str, limits=clock_limits) -> tuple[int, list[str]]:
    """OpenSTA checks min_period / min_pulse_width only where a clock ends; a clock passing through a cell
    (the generator's CLK drives its phases) is never checked there.  So every CEDAR pin a clock reaches is
    checked here against its Liberty limits: period >= min_period, high >= min pulse high, low >= min
    pulse low (from the clock's waveform).  Returns (pins checked, violations)."""
    checked, bad, cache = 0, [], {}
    for pin, master, clk, period, r, f in re.findall(
            r"^CEDAR_CLK (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", out, re.M):
        lim = cache.setdefault(master, limits(master, corner)).get(pin.rsplit("/", 1)[-1])
        if not lim:
            continue
        checked += 1
        P = float(period)
        high = (float(f) - float(r)) * 1e9
        mp, hi, lo = lim
        for what, have, need in (("period", P, mp), ("high pulse", high, hi), ("low pulse", P - high, lo)):
            if need is not None and have < need:
                bad.append(f"{pin} ({master}, clock {clk}): {what} {have:.4g} ns < {need:.4g} ns")
    return checked, bad


def stage_sta(name: str, cells: list[str], p: dict, corner: str = "tt") -> dict:
    libs, missing = liberties(cells, corner)
    if missing:
        return {"ok": False, "msg": f"STA not possible: no Liberty views/lib/<cell>_{corner}.lib for {missing} "
                                    "(the routed block's paths through these cells are untimed)"}
    d = p["own"] / f"sta_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    kit_lib = FLOW_HOME / "platforms" / PLATFORM / "lib" / KIT_LIB[corner]
    tcl = d / "sta.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {kit_lib}", *[f"read_liberty {l}" for l in libs],
        f"read_verilog {p['v']}", f"link_design {name}", f"read_sdc {p['sdc']}",
        f"read_spef {p['spef']}",
        "report_checks -path_delay max -digits 3 -fields {slew cap}",
        "report_checks -path_delay min -digits 3 -fields {slew cap}",
        "set n_out 0",
        "foreach inst [get_cells -filter \"ref_name =~ cedar_*\" *] {",
        "  foreach pin [get_pins -of_objects $inst -filter \"direction == output\"] {",
        "    puts \"CEDAR_OUT [get_full_name $pin] [get_property $inst ref_name] "
        "[get_property $pin slack_max] [get_property $pin slack_min] [llength [get_property $pin clocks]]\"",
        "  }",
        "  foreach pin [get_pins -of_objects $inst -filter \"direction == input\"] {",
        "    puts \"CEDAR_IN [get_full_name $pin] [get_property $inst ref_name] "
        "[get_property $pin slack_max] [get_property $pin slack_min] [llength [get_property $pin clocks]]\"",
        "    foreach c [get_property $pin clocks] {",
        "      puts \"CEDAR_CLK [get_full_name $pin] [get_property $inst ref_name] [get_name $c] "
        "[get_property $c period] [join [$c waveform] { }]\"",
        "    }",
        "  }",
        "}",
        "puts \"UNCONSTRAINED_BEGIN\"",
        "check_setup -verbose -unconstrained_endpoints",
        "puts \"UNCONSTRAINED_END\"",
        "puts \"CHECKS_BEGIN\"",
        "report_check_types -min_period -min_pulse_width -max_slew -max_capacitance -violators -digits 3",
        "puts \"CHECKS_END\"",
        "puts \"WNS_MAX [sta::format_time [sta::worst_slack_cmd max] 4]\"",
        "puts \"WNS_MIN [sta::format_time [sta::worst_slack_cmd min] 4]\"",
        "report_clock_min_period", "exit"]) + "\n")
    rc, out = _run(["sta", "-no_init", "-no_splash", "-exit", tcl], d / "sta.log")
    wmax = re.search(r"WNS_MAX (\S+)", out)
    wmin = re.search(r"WNS_MIN (\S+)", out)
    if rc != 0 or not wmax or not wmin or re.search(r"^Error", out, re.M):
        return {"ok": False, "msg": f"sta failed (rc={rc}), see {d / 'sta.log'}"}
    smax, smin = float(wmax.group(1)), float(wmin.group(1))
    outs = [o[:4] for o in re.findall(r"^CEDAR_OUT (\S+) (\S+) (\S+) (\S+) (\d+)$", out, re.M)]

    def num(v):
        try:
            return float(v)
        except ValueError:
            return None
    untimed = [pin for pin, _, smx, smn in outs if num(smx) is None or abs(num(smx)) > 1e6]
    pins_in = re.findall(r"^CEDAR_IN (\S+) (\S+) (\S+) (\S+) (\d+)$", out, re.M)
    unconstrained = unconstrained_pins(out)
    clk_checked, clk_viol = clock_limit_violations(out, corner)
    worst = {}
    for pin, m, smx, smn in outs:
        if num(smx) is not None and abs(num(smx)) < 1e6:
            worst[m] = min(worst.get(m, 1e9), num(smx))
    checks = out.split("CHECKS_BEGIN", 1)[-1].split("CHECKS_END", 1)[0]
    check_viol = "VIOLATED" in checks
    pmin = re.search(r"period_min = (\S+)", out)
    ok = smax >= 0 and smin >= 0 and not untimed and not check_viol and bool(outs) and bool(pins_in) \
        and not unconstrained and not clk_viol
    msg = (f"worst slack setup {smax:.3f} ns, hold {smin:.3f} ns (RCX SPEF, {corner} Liberty); "
           f"min period {pmin.group(1) if pmin else '?'} ns; {len(outs)} CEDAR outputs timed")
    msg += f"; {len(pins_in) + len(outs) - len(unconstrained)} of {len(pins_in) + len(outs)} CEDAR pins constrained"
    if untimed:
        msg += f"; untimed CEDAR outputs: {untimed[:6]}"
    if unconstrained:
        msg += f"; unconstrained CEDAR pins ({len(unconstrained)}): {unconstrained[:6]}"
    msg += f"; {clk_checked} CEDAR clock pins checked against their Liberty min_period / min_pulse_width"
    if clk_viol:
        msg += f"; clock limits broken: {clk_viol[:4]}"
    if check_viol:
        msg += "; period/pulse-width/slew/cap violations: see " + str(d / "sta.log")
    return {"ok": ok, "msg": msg, "wns_max": smax, "wns_min": smin,
            "min_period": float(pmin.group(1)) if pmin else None,
            "cedar_outputs_timed": len(outs) - len(untimed), "cedar_outputs_untimed": untimed,
            "cedar_pins": len(pins_in) + len(outs), "cedar_pins_unconstrained": unconstrained,
            "cedar_clock_pins_checked": clk_checked, "cedar_clock_limit_violations": clk_viol,
            "cedar_worst_setup_slack_per_master": worst, "check_violations": check_viol}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("name", nargs="?", default="cedar_lib")
    ap.add_argument("--variant", action="append", help="run only these variants (default: all)")
    ap.add_argument("--lef", type=Path, help="library LEF to use instead of views/lef/cedar.lef "
                    "(trying a candidate view; results in build/block/<name>-<lef stem>/)")
    args = ap.parse_args(argv)
    name = args.name
    # one run of a block at a time: `make test` of several engineers shares build/block/<name>
    import fcntl
    tag = args.lef.stem if args.lef else ""
    lock_path = REPO / "build" / "block" / (f"{name}-{tag}.lock" if tag else f"{name}.lock")
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    lock = open(lock_path, "w")
    t_wait = time.monotonic()
    fcntl.flock(lock, fcntl.LOCK_EX)
    if time.monotonic() - t_wait > 1:
        print(f"[{name}] waited {time.monotonic() - t_wait:.0f} s for another run of this block", flush=True)
    t_all = time.monotonic()
    cells = block_cells()
    work = paths(name, tag=tag)["work"]
    runs = args.variant or variants(name)
    bad = [v for v in runs if v not in variants(name)]
    if bad:
        raise SystemExit(f"unknown variant(s) {bad}; {name} has {variants(name)}")
    work.mkdir(parents=True, exist_ok=True)
    summary_path = work / "summary.json"
    summary: dict = {"block": name, "cells": cells, "lef": str(args.lef or REPO / "views/lef/cedar.lef"),
                     "variants": {}}
    if args.variant and summary_path.exists():       # keep the other variants' last results
        old = json.loads(summary_path.read_text())
        summary["variants"] = {k: v for k, v in old.get("variants", {}).items() if k not in runs}
    (work / "cells.cdl").write_text(tech.STDCELL_CDL.read_text() + "\n" + unique_subckts(
        [(REPO / "build" / c / f"{c}.cdl").read_text() for c in cells if (REPO / "build" / c / f"{c}.cdl").exists()]))
    # variants run side by side, the machine's cores shared between them (2 cores: one each; the
    # detailed router gains ~1.3x from a second thread, two variants in parallel gain ~2x)
    cores = max(1, len(os.sched_getaffinity(0)) // len(runs))

    def run_variant(v: str) -> dict:
        p = paths(name, v, tag)
        stages: dict = {}
        t_v = time.monotonic()
        for stage, fn in (("flow", lambda: stage_flow(name, cells, p, args.lef, cores)),
                          ("drc", lambda: stage_drc(name, p, cores)), ("lvs", lambda: stage_lvs(name, p)),
                          ("sta_tt", lambda: stage_sta(name, cells, p, "tt")),
                          ("sta_ss", lambda: stage_sta(name, cells, p, "ss"))):
            t0 = time.monotonic()
            if stage != "flow" and not stages["flow"]["ok"] and not p["gds"].exists():
                r = {"ok": False, "msg": "skipped: no routed GDS"}
            else:
                try:
                    r = fn()
                except Exception as e:   # a stage that crashes is a failed stage, not a missing one
                    r = {"ok": False, "msg": f"{type(e).__name__}: {e}"}
            r["seconds"] = round(time.monotonic() - t0, 1)
            stages[stage] = r
            print(f"[{name}/{v}] {stage}: {'PASS' if r['ok'] else 'FAIL'} ({r['seconds']} s) {r['msg']}", flush=True)
        return {"stages": stages, "seconds": round(time.monotonic() - t_v, 1), "cores": cores,
                "ok": all(r["ok"] for r in stages.values())}

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        for v, res in zip(runs, pool.map(run_variant, runs)):
            summary["variants"][v] = res
    ok_all = all(summary["variants"][v]["ok"] for v in runs)
    summary["ok"] = all(x.get("ok") for x in summary["variants"].values())
    summary["seconds"] = round(time.monotonic() - t_all, 1)
    summary_path.write_text(json.dumps(summary, indent=1) + "\n")
    print(f"[{name}] {'PASS' if ok_all else 'FAIL'} ({summary['seconds']} s, variants {' '.join(runs)})", flush=True)
    return 0 if ok_all else 1


if __name__ == "__main__":
    sys.exit(main())
