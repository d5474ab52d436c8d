"""Shared fixtures: each cell as this run's `make cells pex` built it from source (build/<cell>/:
layout, xschem netlists, extraction), and the slow sign-off runs (kit DRC/LVS, damaged copies) started
together in a thread pool so the tests only wait."""
from __future__ import annotations

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from cedar.flow import arrays, common, drc, lvs  # noqa: E402
import damage  # noqa: E402
from damage import DBU_NM, LVS_LIMIT_CASES, device_cdl, swapped_ports_cdl  # noqa: E402



def _cells() -> list[str]:
    """The Makefile's CELLS (or $CELLS): the cells that are signed off. A missing cell fails."""
    if os.environ.get("CELLS"):
        return os.environ["CELLS"].split()
    text = (REPO / "Makefile").read_text()
    m = re.search(r"^CELLS\s*\??=\s*(.*)$", text, re.M)
    assert m, "no CELLS line in the Makefile"
    return m.group(1).split()


CELLS = _cells()


def build_cell(cell: str, out: Path) -> dict:
    """The cell's files from this run's `make cells pex` (build/<cell>/, rebuilt from source on a
    clean clone), and `out` for the sign-off runs; a missing step fails with the make target."""
    b = common.cell_build(cell)
    for stamp in ("gds.ok", "netlist.ok", "pex.ok"):
        assert (b / stamp).is_file(), f"{b / stamp} missing: make cells pex"
    out.mkdir(parents=True, exist_ok=True)
    return {"gds": b / f"{cell}.gds", "cdl": b / f"{cell}.cdl", "spice": b / f"{cell}.spice", "dir": out,
            "build": b}


def built_files(cell: str, *exts: str) -> list[Path]:
    """build/<cell>/<cell><ext> for each ext, as this run's `make cells` wrote them; a missing one fails."""
    files = [common.cell_build(cell) / f"{cell}{ext}" for ext in exts]
    for f in files:
        assert f.is_file(), f"{f} missing: make cells"
    return files


def assert_lvs_caught(result, what: str, expect: str = ""):
    """A damaged copy counts as caught by LVS only when the comparison ran to its end and found the
    difference (cedar.flow.lvs verdict 'mismatch'; `expect`, if given, a text its messages must hold).
    An LVS that could not run (verdict 'error': an unreadable layout, a crash) fails the test."""
    ok, info = result
    assert info["verdict"] != "error", f"LVS did not complete a comparison on {what}: {info['errors']}"
    assert info["verdict"] == "mismatch" and not ok, f"LVS did not catch {what}: {info}"
    assert expect in " ".join(info["messages"]), f"LVS on {what} does not say {expect!r}: {info['messages']}"


def _intact(result, cell):
    """(ok, {layout: violations}) of the intact cell and its abutment layouts from a combined DRC run."""
    ok, res = result
    return ok, {k: v for k, v in res.items() if k == cell or k in {f"{cell}_{n}" for n in arrays.VARIANTS}}


def _step_result(log: Path):
    """(ok, notes) of a step's log written by cedar.flow.common.Step."""
    lines = log.read_text().splitlines()
    return bool(lines) and ": PASS (" in lines[0], lines[1:]


class Signoff:
    """Futures of every slow check of one cell, keyed by name."""

    def __init__(self, cell: str, files: dict, pool: ThreadPoolExecutor):
        self.cell, self.files = cell, files
        d, gds, cdl = files["dir"], files["gds"], files["cdl"]
        self.notes: dict[str, object] = {}
        mdir = d / "mutants"
        mdir.mkdir(parents=True, exist_ok=True)
        # (a) a free Metal1 box one grid step under the kit's space (M1.b) or width (M1.a) -> DRC
        # names that rule at the box; both at their limits -> clean (damage.m1_limit_cases).  Checked
        # in the same kit DRC run as the intact cell and its abutment layouts (each its own key
        # <cell>_<name>, not counted for the cell's result)
        extra = {}
        for name, (width, space, _) in damage.m1_limit_cases().items():
            try:
                self.notes[name] = damage.m1_box(gds, cell, mdir / f"{name}.gds", width, space)
                extra[name] = mdir / f"{name}.gds"
            except Exception as e:  # noqa: BLE001 - reported by the test
                self.notes[name] = e
        self.futures = {
            "drc": pool.submit(drc.check_cell, cell, gds, d / "drc", extra),
            "lvs": pool.submit(lvs.run, gds, cdl, cell, d / "lvs"),
            "pex": pool.submit(_step_result, files["build"] / "pex.log"),
        }
        # (b) the only contact of a node removed -> LVS; (c) the Metal1 joining a node cut -> LVS.
        # Node X of the TSPC stage 1 from the generator's marks, else a gate's only contact.
        try:
            pts = damage.node_points(gds, cell)
            self.notes["node"] = pts["source"]
        except Exception as e:  # noqa: BLE001
            pts = {}
            self.notes["no_cont"] = self.notes["x_cut"] = e
        for name, fn, key in (("no_cont", damage.remove_cont, "cont"),
                              ("x_cut", damage.cut_m1, "m1")):
            if key not in pts:
                continue
            try:
                self.notes[name] = fn(gds, cell, mdir / f"{name}.gds", pts[key])
                self.futures[name] = pool.submit(lvs.run, mdir / f"{name}.gds", cdl, cell,
                                                 mdir / f"lvs_{name}")
            except Exception as e:  # noqa: BLE001
                self.notes[name] = e
        # (d) the schematic's first transistor's W or L one database unit off -> LVS; the same
        # values respelled -> match (LVS_LIMIT_CASES)
        for name, (param, sign) in [*LVS_LIMIT_CASES.items(), ("wl_respelled", ("w", 0))]:
            net = mdir / f"{name}.cdl"
            self.notes[name] = device_cdl(cdl, net, param, sign * DBU_NM)
            if name == "wl_respelled":
                self.notes[name] += "; " + device_cdl(net, net, "l")
            self.futures[name] = pool.submit(lvs.run, gds, net, cell, mdir / f"lvs_{name}")
        # (e) the schematic's first two ports swapped in its .subckt line -> LVS (port order)
        swapped_ports_cdl(cdl, cell, mdir / "ports.cdl")
        self.futures["ports"] = pool.submit(lvs.run, gds, mdir / "ports.cdl", cell, mdir / "lvs_ports")

    def result(self, name: str):
        note = self.notes.get(name)
        if isinstance(note, Exception):
            pytest.fail(f"{self.cell}: mutant {name} could not be made: {note}")
        if name == "drc":            # the intact layouts of the combined run
            return _intact(self.futures["drc"].result(), self.cell)
        if name.startswith("m1_"):   # a Metal1 damaged copy's own key in the same run
            v = self.futures["drc"].result()[1][f"{self.cell}_{name}"]
            return not v, v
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


# ---- damaged-copy ledger: every test that plants a mutant and asserts it is caught is recorded
# with its outcome in reports/mutants.md at the end of a whole run (a passing test = mutant caught).
# Under pytest-xdist the reports reach the controlling process, which alone writes the ledger; a run
# of a selection (-k, node ids) does not overwrite it.
_MUTANT_RE = re.compile(r"(catch|caught|damag|swapped|removed|without|bites|does_not|fails_lvs|halved|mutant|moved)", re.I)
_LEDGER: list = []


def pytest_runtest_logreport(report):
    if report.when == "call" and _MUTANT_RE.search(report.nodeid.split("::")[-1]):
        _LEDGER.append((report.nodeid, report.outcome))


def _first_doc_line(nodeid: str) -> str:
    """First docstring line of the test function of a node id, read from its file (no import)."""
    import ast
    path, _, rest = nodeid.partition("::")
    name = rest.split("[")[0].split("::")[-1]
    try:
        tree = ast.parse((REPO / path).read_text())
    except (OSError, SyntaxError):
        return ""
    for node in ast.walk(tree):
        if isinstance(node, ast.FunctionDef) and node.name == name:
            return ((ast.get_docstring(node) or "").strip().splitlines() or [""])[0]
    return ""


def _whole_run(config) -> bool:
    return (not config.option.keyword and not config.option.markexpr
            and all("::" not in a and not a.endswith(".py") for a in config.args))


def pytest_sessionfinish(session, exitstatus):
    if not _LEDGER or hasattr(session.config, "workerinput") or not _whole_run(session.config):
        return
    import datetime
    import subprocess

    def git(*args):
        return subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True).stdout.strip()
    commit = (git("rev-parse", "--short", "HEAD") or "of no git checkout") + \
        (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports/mutants.md") else "")
    rows = ["# Damaged copies tried and caught", "",
            "Written by `tests/conftest.py` at the end of the last whole `make test` run "
            f"({datetime.date.today().isoformat()}, commit {commit}): every test that plants a",
            "damaged copy (mutant) and asserts that a check catches it. *caught* = the test passed.", "",
            "| test | what is damaged / which check | result |", "|---|---|---|"]
    for nodeid, outcome in sorted(_LEDGER):
        rows.append(f"| `{nodeid}` | {_first_doc_line(nodeid)} | {'caught' if outcome == 'passed' else 'NOT CAUGHT (' + outcome + ')'} |")
    n_ok = sum(1 for _, o in _LEDGER if o == "passed")
    rows += ["", f"{n_ok} of {len(_LEDGER)} damaged copies caught."]
    (REPO / "reports").mkdir(exist_ok=True)
    (REPO / "reports" / "mutants.md").write_text("\n".join(rows) + "\n")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """Every collected test must run: one that did not (a missing tool, an empty set) is reported
    as a failure."""
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped:
        rep.outcome = "failed"
        rep.longrepr = f"a test that did not run is a failure in CEDAR (the project's test policy): {rep.longrepr}"
