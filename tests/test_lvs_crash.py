"""Case c-lvs-crash (tests/cases/c-lvs-crash/README.md): a layout the kit's deck cannot read is no
damaged copy caught.  cedar.flow.lvs.run on cedar_tspc_div2's GDS cut short or replaced by a text
line gives the verdict 'error' naming the deck's reader error, and the assertion every LVS
damaged-copy test makes (conftest.assert_lvs_caught) fails on it; a missing layout stops before
anything is written; the kit DRC on the same files reports a problem of the run, no rule.  The
verdict itself: replayed logs and result files that do not make one completed comparison (a non-zero
exit, no verdict or two, no or an unreadable .lvsdb, a log that contradicts the cross-reference)
are errors, never a match nor a mismatch."""
from __future__ import annotations

import re
import shutil

import pytest

from cedar.flow import drc, lvs
from conftest import assert_lvs_caught, built_files
from damage import device_cdl

CELL = "cedar_tspc_div2"
GARBLED = b"this is not a GDS stream file\n"       # the case's garbled file
READER_ERROR = r"Unexpected end-of-file|Stream has unknown format"


def _built():
    return built_files(CELL, ".gds", ".cdl")


def _unreadable(kind: str, gds: bytes) -> bytes:
    return {"truncated_1200": gds[:1200],            # the case's truncated file
            "truncated_half": gds[:len(gds) // 2],
            "without_last_record": gds[:-4],         # ENDLIB
            "garbled": GARBLED,                      # the case's garbled file
            "empty": b""}[kind]


KINDS = ["truncated_1200", "truncated_half", "without_last_record", "garbled", "empty"]


@pytest.mark.parametrize("kind", KINDS)
def test_lvs_on_an_unreadable_layout_is_an_error_not_caught(kind, tmp_path):
    """Damaged copy the deck cannot read: LVS must say it did not compare, and the damaged-copy
    assertion must fail on it."""
    gds, cdl = _built()
    bad = tmp_path / f"{CELL}_{kind}.gds"
    bad.write_bytes(_unreadable(kind, gds.read_bytes()))
    ok, info = result = lvs.run(bad, cdl, CELL, tmp_path / "lvs")
    assert not ok and info["verdict"] == "error", info
    assert any(re.search(READER_ERROR, e) for e in info["errors"]), info["errors"]
    with pytest.raises(AssertionError, match="did not complete a comparison"):
        assert_lvs_caught(result, f"{CELL} {kind}")


@pytest.mark.parametrize("kind", ["truncated_1200", "garbled"])
def test_drc_on_an_unreadable_layout_is_a_run_problem(kind, tmp_path):
    """Damaged copy the deck cannot read: DRC reports a problem of the run and no rule (so no
    rule-named damaged-copy check counts it)."""
    gds, _ = _built()
    bad = tmp_path / f"{CELL}_{kind}.gds"
    bad.write_bytes(_unreadable(kind, gds.read_bytes()))
    ok, viol = drc.run(bad, CELL, tmp_path / "drc")
    assert not ok and viol and all(k.startswith("<run: ") for k in viol), viol


def test_lvs_on_a_missing_layout_stops_and_writes_nothing(tmp_path):
    _, cdl = _built()
    with pytest.raises(FileNotFoundError, match="LVS input missing"):
        lvs.run(tmp_path / "no_such.gds", cdl, CELL, tmp_path / "lvs")
    assert not (tmp_path / "lvs").exists()


# ---- the verdict from replayed deck output: the two real runs' logs and .lvsdb files, re-served
@pytest.fixture(scope="module")
def real_runs(tmp_path_factory):
    """One real match (the cell as built) and one real mismatch (the first schematic transistor 200 nm
    wider): their logs and .lvsdb files."""
    gds, cdl = _built()
    base = tmp_path_factory.mktemp("lvs_replay")
    device_cdl(cdl, base / "wide.cdl", "w", 200)
    out = {}
    for name, net, verdict in (("match", cdl, "match"), ("mismatch", base / "wide.cdl", "mismatch")):
        ok, info = lvs.run(gds, net, CELL, base / name)
        assert info["verdict"] == verdict, info
        out[name] = {"log": (base / name / "run_lvs.log").read_text(),
                     "lvsdb": next((base / name).glob("*.lvsdb"))}
    return gds, cdl, out


def _replay(monkeypatch, rc: int, text: str, lvsdb):
    """lvs.run with the deck replaced: it exits `rc`, prints `text` and leaves `lvsdb` (a path, bytes, or
    None for none) in the run folder."""
    def fake(cmd, log, cwd=None):
        if lvsdb is not None:
            dst = cwd / f"{CELL}.lvsdb"
            if isinstance(lvsdb, bytes):
                dst.write_bytes(lvsdb)
            else:
                shutil.copy(lvsdb, dst)
        log.write_text(text)
        return rc, text
    monkeypatch.setattr(lvs, "run_cmd", fake)


def _port_error(lvsdb) -> bytes:
    """The .lvsdb with the entry the kit deck's strict port check logs for two exchanged ports (as
    in a generator layout with PRE_B and DIS exchanged: "Port mismatch 'DIS' vs. 'PRE_B'") added to
    the top circuit's cross-reference; its status stays Match."""
    text = lvsdb.read_text()
    head = f"\nZ(\n X({CELL} {CELL.upper()} 1\n"
    assert head in text, "the cross-reference section is not where expected"
    entry = "  L(\n   M(E B('Port mismatch \\'CLK\\' vs. \\'Q\\''))\n  )\n"
    return text.replace(head, head + entry).encode()


@pytest.mark.parametrize("case, verdict", [
    ("match as run", "match"),
    ("mismatch as run", "mismatch"),
    ("match with exit status 1", "error"),
    ("mismatch with exit status 1", "error"),
    ("match log without .lvsdb", "error"),
    ("match log with the .lvsdb cut short", "error"),
    ("log with no verdict", "error"),
    ("log with both verdicts", "error"),
    ("match log with the mismatch .lvsdb", "error"),
    ("mismatch log with the match .lvsdb", "error"),
    ("mismatch log with a port error logged in the match .lvsdb", "mismatch"),
    ("match log with a port error logged in the match .lvsdb", "error"),
])
def test_lvs_verdict_needs_one_completed_comparison(case, verdict, real_runs, monkeypatch, tmp_path):
    gds, cdl, runs = real_runs
    m, x = runs["match"], runs["mismatch"]
    strip = lambda t: t.replace("Netlists match", "").replace("Netlists don't match", "")  # noqa: E731
    rc, text, db = {
        "match as run": (0, m["log"], m["lvsdb"]),
        "mismatch as run": (0, x["log"], x["lvsdb"]),
        "match with exit status 1": (1, m["log"], m["lvsdb"]),
        "mismatch with exit status 1": (1, x["log"], x["lvsdb"]),
        "match log without .lvsdb": (0, m["log"], None),
        "match log with the .lvsdb cut short": (0, m["log"], m["lvsdb"].read_bytes()[:400]),
        "log with no verdict": (0, strip(m["log"]), m["lvsdb"]),
        "log with both verdicts": (0, m["log"] + "\nNetlists don't match\n", m["lvsdb"]),
        "match log with the mismatch .lvsdb": (0, m["log"], x["lvsdb"]),
        "mismatch log with the match .lvsdb": (0, x["log"], m["lvsdb"]),
        "mismatch log with a port error logged in the match .lvsdb": (0, x["log"], _port_error(m["lvsdb"])),
        "match log with a port error logged in the match .lvsdb": (0, m["log"], _port_error(m["lvsdb"])),
    }[case]
    _replay(monkeypatch, rc, text, db)
    ok, info = lvs.run(gds, cdl, CELL, tmp_path / "lvs")
    assert info["verdict"] == verdict and ok == (verdict == "match"), info
    assert bool(info["errors"]) == (verdict == "error"), info
    if verdict == "mismatch" and "port error" in case:
        assert "Port mismatch 'CLK' vs. 'Q'" in " ".join(info["messages"]), info["messages"]
