"""OpenSTA check of a Liberty file: one instance of the cell, its arcs listed, paths timed, the
min_period check OpenSTA applies (cedar/views/sta_check.tcl)."""
from __future__ import annotations

import os as _os
import re
import subprocess as _sp
from pathlib import Path

from cedar.views.libbench import MINPER_LOAD_PF, SLEWS
from cedar.views.libfile import read

STA_TCL = Path(__file__).with_name("sta_check.tcl")


def sta_check(cell, lib_path, period_ns=None, slew_ns=None, load_pf=MINPER_LOAD_PF, workdir=None):
    """Run OpenSTA (cedar/views/sta_check.tcl) on a one-instance wrapper of `cell` with `lib_path`.
    Returns dict(ok, out, errors, arcs [(from, to, kind)], clock_min_period (ns, report_clock_min_period),
    min_period_check (ns, the Liberty min_period OpenSTA applies), paths {out: delay})."""
    import tempfile
    from cedar.views.lef import POWER, pin_directions
    dirs = {p: d for p, d in pin_directions(cell).items() if p not in POWER}
    lib = read(lib_path)
    c = lib.cell(cell)
    # the clock pin that carries min_period first (a dual-rail cell has several phase clock pins)
    clocks = sorted((g.args[0] for g in c.sub("pin") if g.get("clock") == "true"),
                    key=lambda n: c.one("pin", n).get("min_period") is None)
    wd = Path(workdir or tempfile.mkdtemp(prefix="sta_"))
    wd.mkdir(parents=True, exist_ok=True)
    ports = sorted(dirs)
    v = [f"module top ({', '.join(p.lower() for p in ports)});"]
    v += [f"  {'input' if dirs[p] == 'INPUT' else 'output'} {p.lower()};" for p in ports]
    v += [f"  {cell} u0 ({', '.join(f'.{p}({p.lower()})' for p in ports)});", "endmodule"]
    (wd / "top.v").write_text("\n".join(v) + "\n")
    env = dict(_os.environ, STA_LIB=str(Path(lib_path).resolve()), STA_VERILOG=str(wd / "top.v"),
               STA_CLOCK=clocks[0].lower() if clocks else "", STA_PERIOD=f"{period_ns or 10:g}",
               STA_SLEW=f"{slew_ns or SLEWS[0]:g}", STA_LOAD=f"{load_pf:g}")
    p = _sp.run(["sta", "-no_init", "-exit", str(STA_TCL)], capture_output=True, text=True, env=env, timeout=120)
    out = p.stdout + p.stderr
    errors = [l for l in out.splitlines() if re.search(r"\b(Error|Warning)\b", l)]
    arcs, cur = [], None
    sect = out.split("Timing arcs", 1)[1].split("STA_PATH_TO", 1)[0] if "Timing arcs" in out else ""
    for line in sect.splitlines():
        m = re.match(r"^ (\S+) -> (\S+)\s*$", line)
        if m:
            cur = (m.group(1), m.group(2))
        elif cur and re.match(r"^  [A-Za-z]", line) and "->" not in line:
            arcs.append((cur[0], cur[1], line.strip()))
    res = dict(ok=p.returncode == 0 and "STA_DONE" in out and not errors, out=out, errors=errors, arcs=arcs)
    m = re.search(r"period_min = ([\d.]+)", out)
    res["clock_min_period"] = float(m.group(1)) if m else None
    m = re.search(r"([\-\d.]+)\s+min period", out)
    res["min_period_check"] = -float(m.group(1)) if m else None
    paths = {}
    for blk in out.split("STA_PATH_TO ")[1:]:
        name = blk.split()[0]
        m = re.search(r"([\d.]+)\s+data arrival time", blk)
        paths[name] = float(m.group(1)) if m else None
    res["paths"] = paths
    return res
