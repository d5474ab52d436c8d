"""Shared fixtures: each cell rebuilt from source into a temporary directory, and the slow
sign-off runs (kit DRC/LVS, kpex) started together in a thread pool so the tests only wait."""
from __future__ import annotations

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from cedar.flow import common, drc, lvs, mutants, netlist, pex  # noqa: E402

# every cell with a schematic is signed off (a cell without layout.py fails, it is not skipped)
CELLS = sorted(p.parent.name for p in (REPO / "cells").glob("*/*.sch")
               if p.stem == p.parent.name)


def build_cell(cell: str, out: Path) -> dict:
    """Run the generator and xschem for `cell` into `out`; return the file paths."""
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{cell}.gds"
    env = common.tool_env()
    env["PYTHONPATH"] = str(REPO) + os.pathsep + env.get("PYTHONPATH", "")
    p = subprocess.run([sys.executable, str(REPO / "cells" / cell / "layout.py"), str(gds)],
                       cwd=REPO, env=env, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0 and gds.exists(), f"layout.py failed:\n{p.stdout}\n{p.stderr}"
    ok, msgs = netlist.build(cell, out)
    assert ok, msgs
    return {"gds": gds, "cdl": out / f"{cell}.cdl", "spice": out / f"{cell}.spice", "dir": out}


class Signoff:
    """Futures of every slow check of one cell, keyed by name."""

    def __init__(self, cell: str, files: dict, pool: ThreadPoolExecutor):
        self.cell, self.files = cell, files
        d, gds, cdl = files["dir"], files["gds"], files["cdl"]
        self.notes: dict[str, object] = {}
        self.futures = {
            "drc": pool.submit(drc.check_cell, cell, gds, d / "drc"),
            "lvs": pool.submit(lvs.run, gds, cdl, cell, d / "lvs"),
            "pex": pool.submit(pex.run, gds, cdl, files["spice"], cell, d / "pex"),
        }
        mdir = d / "mutants"
        mdir.mkdir(exist_ok=True)
        # (a) Metal1 0.1 um from another net -> DRC M1.b
        try:
            desc, box = mutants.m1_spacing(gds, cell, mdir / "m1_space.gds")
            self.notes["m1_space"] = (desc, box)
            self.futures["m1_space"] = pool.submit(drc.run, mdir / "m1_space.gds", cell,
                                                   mdir / "drc_m1_space")
        except Exception as e:  # noqa: BLE001 - reported by the test
            self.notes["m1_space"] = e
        try:
            marks = mutants.marks_for(gds)
        except FileNotFoundError as e:
            marks, self.notes["marks"] = {}, e
        # (b) the only contact of a node of X removed -> LVS
        # (c) Metal1 joining X's pieces cut -> LVS
        for name, fn, key in (("no_cont", mutants.remove_cont, "X_cont"),
                              ("x_cut", mutants.cut_m1, "X_m1")):
            try:
                if key not in marks:
                    raise KeyError(f"mark {key} missing from {gds.with_suffix('.marks.json')}")
                self.notes[name] = fn(gds, cell, mdir / f"{name}.gds", marks[key])
                self.futures[name] = pool.submit(lvs.run, mdir / f"{name}.gds", cdl, cell,
                                                 mdir / f"lvs_{name}")
            except Exception as e:  # noqa: BLE001
                self.notes[name] = e
        # (d) schematic with one transistor width changed -> LVS (device parameters compared)
        text = cdl.read_text().splitlines()
        i = next(i for i, l in enumerate(text) if l.startswith("M"))
        import re
        text[i] = re.sub(r"\bw=([0-9.]+)u", lambda m: f"w={float(m.group(1)) + 0.2:.2f}u", text[i])
        (mdir / "wide.cdl").write_text("\n".join(text) + "\n")
        self.futures["wide"] = pool.submit(lvs.run, gds, mdir / "wide.cdl", cell, mdir / "lvs_wide")

    def result(self, name: str):
        note = self.notes.get(name)
        if isinstance(note, Exception):
            pytest.fail(f"{self.cell}: mutant {name} could not be made: {note}")
        return self.futures[name].result()


@pytest.fixture(scope="session")
def pool():
    with ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 2)) as ex:
        yield ex


@pytest.fixture(scope="session")
def signoffs(tmp_path_factory, pool):
    cache: dict[str, Signoff] = {}

    def get(cell: str) -> Signoff:
        if cell not in cache:
            files = build_cell(cell, tmp_path_factory.mktemp(cell))
            cache[cell] = Signoff(cell, files, pool)
        return cache[cell]
    return get
