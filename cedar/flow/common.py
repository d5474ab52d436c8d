"""Paths, environment and small helpers shared by the flow steps."""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"
BUILD = REPO / "build"

PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
PDK = "ihp-sg13g2"  # the only kit this project targets (the login shell says sky130A: ignore it)
KIT = PDK_ROOT / PDK
KLAYOUT_PATH = Path(os.environ.get("KLAYOUT_PATH") or KIT / "libs.tech" / "klayout")
KIT_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
XSCHEMRC = KIT / "libs.tech" / "xschem" / "xschemrc"
RUN_DRC = KLAYOUT_PATH / "tech" / "drc" / "run_drc.py"
RUN_LVS = KLAYOUT_PATH / "tech" / "lvs" / "run_lvs.py"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"


def kit_python() -> str:
    """Python with klayout + pandas used by the kit's run_drc.py / run_lvs.py."""
    for cand in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3", "/opt/eda/bin/python"):
        if cand and Path(cand).exists():
            return cand
    raise RuntimeError("kit python not found: set PYTHON_EXE")


def kpex_exe() -> Path:
    return Path(os.environ.get("KPEX") or REPO / ".venv-pex" / "bin" / "kpex")


def tool_env() -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(PDK_ROOT)
    env["PDK"] = PDK
    env["KLAYOUT_PATH"] = str(KLAYOUT_PATH)
    return env


def cell_build(cell: str) -> Path:
    d = BUILD / cell
    d.mkdir(parents=True, exist_ok=True)
    return d


def run(cmd, log: Path, cwd: Path | None = None, timeout: float = 1800) -> tuple[int, str]:
    """Run cmd, write stdout+stderr to log, return (returncode, output)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([str(c) for c in cmd], cwd=cwd, env=tool_env(), stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, timeout=timeout)
    log.write_text("$ " + " ".join(str(c) for c in cmd) + "\n" + p.stdout)
    return p.returncode, p.stdout


class Step:
    """Times a step, prints `[cell] step: PASS (t s)` and writes build/<cell>/<step>.log."""

    def __init__(self, cell: str, step: str, log_dir: Path | None = None):
        self.cell, self.step = cell, step
        self.log = (log_dir or cell_build(cell)) / f"{step}.log"
        self.lines: list[str] = []
        self.t0 = time.monotonic()

    def note(self, msg: str):
        self.lines.append(msg)

    def finish(self, ok: bool) -> int:
        dt = time.monotonic() - self.t0
        status = "PASS" if ok else "FAIL"
        head = f"[{self.cell}] {self.step}: {status} ({dt:.1f} s)"
        self.log.parent.mkdir(parents=True, exist_ok=True)
        self.log.write_text("\n".join([head, *self.lines]) + "\n")
        print(head, flush=True)
        if not ok:
            for line in self.lines:
                print(f"[{self.cell}]   {line}", flush=True)
        return 0 if ok else 1


def cell_arg(argv=None) -> str:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit(f"usage: python -m {sys.modules['__main__'].__spec__.name} <cell>")
    return argv[0]


_LAYERS: dict[str, tuple[int, int]] = {}


def kit_layer(name: str) -> tuple[int, int]:
    """(layer, datatype) of a kit layer from the kit's .lyp: 'Metal1' -> Metal1.drawing -> (8, 0)."""
    if not _LAYERS:
        import xml.etree.ElementTree as ET
        root = ET.parse(KLAYOUT_PATH / "tech" / "sg13g2.lyp").getroot()
        for p in root.iter("properties"):
            n, src = p.findtext("name"), p.findtext("source")
            if n and src and "/" in src:
                ld = src.split("@")[0].strip().split("/")
                try:
                    _LAYERS[n.strip()] = (int(ld[0]), int(ld[1]))
                except ValueError:
                    pass
    key = name if "." in name else name + ".drawing"
    if key not in _LAYERS:
        raise KeyError(f"layer {name} not in the kit .lyp")
    return _LAYERS[key]
