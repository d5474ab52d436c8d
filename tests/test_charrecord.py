"""The recorded characterisation runs (reports/record, cedar.char.charrecord, `make charrecord`).

The tests and report writers read the characterisation's JSON under build/; in this run the runs of
char.mk's list CHAR_RECORDED are written there from their records (`make charrestore`), except the fixed
list CHAR_RESIM, which is simulated again.  This file shows that what was written may be read: every
record is a run of the list, every input it names (modules, templates, char.mk, the extracted netlists,
the kit's models) has today's digest and its tools are today's; the re-simulated runs give the recorded
figures; the divide-by-N points simulated again (cedar.char.divn_spot, whose waveforms are read) repeat
the recorded searches.  Each way a record or a spot can be wrong is planted in a copy, one item at a
time, and must be named; a record that is missing or unreadable is a problem, never a pass."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

import makevars  # noqa: E402 (tests/)
from cedar.char import charrecord as R
from cedar.char import divn_spot as S

REPO = Path(__file__).resolve().parents[1]
RECORDED = makevars.words("CHAR_RECORDED")
RESIM = makevars.words("CHAR_RESIM")
SPOT = makevars.words("CHAR_SPOT")
RESTORED = [t for t in RECORDED if t not in RESIM]
RECORDS = R.RECORD_DIR


def test_lists_are_made():
    assert len(RECORDED) == len(set(RECORDED)) >= 40, RECORDED
    assert RESIM and set(RESIM) <= set(RECORDED), RESIM
    assert len(SPOT) == 4 and all(t.replace("/spot.json", ".json") in RECORDED for t in SPOT), SPOT


def test_every_record_is_a_run_of_the_list():
    on_disk = sorted(p.stem for p in R.RECORD_DIR.glob("*.json"))
    assert on_disk == sorted(R.key(t) for t in RECORDED)


@pytest.mark.parametrize("target", RECORDED)
def test_record_is_todays(target):
    """Its inputs and tools are today's: its figures are this tree's."""
    assert R.problems(target) == []


@pytest.mark.parametrize("target", RESTORED)
def test_what_the_tests_read_is_the_record(target):
    """The restored run's JSON under build/ (what the tests and reports read) holds the recorded figures."""
    rec = R.load(target)
    for o, v in rec["outputs"].items():
        assert json.loads((REPO / o).read_text()) == R._local(v), o


@pytest.mark.parametrize("target", RESIM)
def test_resimulated_outputs_equal_record(target):
    """Simulated again in this run (make char): every JSON it wrote holds the recorded figures."""
    assert R.compare(target) == []


@pytest.mark.parametrize("target", RECORDED)
def test_trace_names_what_the_run_is_known_to_read(target):
    """The traced inputs of each command hold its own module or script, an extracted netlist, the kit's
    MOS model and char.mk; none is a file of the characterisation's own outputs."""
    for r in R.load(target)["runs"]:
        keys = set(r["inputs"])
        cmd = r["command"]
        mod = cmd[cmd.index("-m") + 1].replace(".", "/") + ".py" if "-m" in cmd else cmd[1]
        want = {mod, R.RULES, "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"}
        assert want <= keys, (cmd, sorted(want - keys))
        assert any(k.endswith(".pex.spice") for k in keys), cmd
        assert not [k for k in keys if k.startswith(("build/char/", "build/charrecord/"))], cmd


# ---- planted faults: each on a copy of one record, one item at a time ----

TARGET = "build/char/dpa/cedar_crtdpl_inv_ss_10f.json"


@pytest.fixture
def copy(tmp_path):
    src = R.record_path(TARGET)
    shutil.copy(src, tmp_path / src.name)
    assert R.problems(TARGET, record_dir=tmp_path) == []     # the intact copy passes

    def edit(fn, what=R.problems):
        p = tmp_path / src.name
        rec = json.loads(p.read_text())
        fn(rec)
        p.write_text(json.dumps(rec))
        return what(TARGET, record_dir=tmp_path)
    return edit, tmp_path


def _flip(sha):
    return ("0" if sha[0] != "0" else "1") + sha[1:]


@pytest.mark.parametrize("key", ["cedar/char/dpa.py", "build/cedar_crtdpl_inv/pex/cedar_crtdpl_inv.pex.spice",
                                 "build/cedar_clkgen3/pex/cedar_clkgen3.pex.spice", "char.mk",
                                 "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"])
def test_one_changed_input_is_caught(copy, key):
    """Planted in a copy of the record: one input's digest changed (the module, an extracted netlist,
    char.mk, a kit model); named alone."""
    edit, _ = copy
    probs = edit(lambda rec: rec["runs"][0]["inputs"].__setitem__(key, _flip(rec["runs"][0]["inputs"][key])))
    assert len(probs) == 1 and key in probs[0] and "changed" in probs[0], probs


def test_missing_input_is_caught(copy):
    """Planted in a copy of the record: an input that no longer exists; named as missing."""
    edit, _ = copy

    def move(rec):
        i = rec["runs"][0]["inputs"]
        i["cedar/char/no_such_module.py"] = i.pop("cedar/char/dpa.py")
    probs = edit(move)
    assert len(probs) == 1 and "no_such_module.py missing" in probs[0], probs


@pytest.mark.parametrize("bad", ["", "abc", "g" * 64, None])
def test_a_digest_that_is_not_one_is_caught(copy, bad):
    """Planted in a copy of the record: an input's digest empty, short, not hex or null; named."""
    edit, _ = copy
    probs = edit(lambda r: r["runs"][0]["inputs"].__setitem__("char.mk", bad))
    assert len(probs) == 1 and "char.mk" in probs[0] and "not a sha256" in probs[0], probs


@pytest.mark.parametrize("tool", ["ngspice", "python", "klayout", "numpy"])
def test_another_tool_version_is_caught(copy, tool):
    """Planted in a copy of the record: one tool's version not today's; named."""
    edit, _ = copy
    probs = edit(lambda r: r["tools"].__setitem__(tool, r["tools"][tool] + ".0"))
    assert len(probs) == 1 and "tools" in probs[0], probs


@pytest.mark.parametrize("drop", [".pex.spice", "char.mk"])
def test_a_record_without_netlist_or_rules_is_caught(copy, drop):
    """Planted in a copy of the record: the extracted netlists (or char.mk) dropped from the inputs; named."""
    edit, _ = copy

    def cut(rec):
        i = rec["runs"][0]["inputs"]
        for k in [k for k in i if k.endswith(drop)]:
            del i[k]
    probs = edit(cut)
    assert len(probs) == 1 and "no extracted netlist or no char.mk" in probs[0], probs


@pytest.mark.parametrize("field", ["date", "commit", "tools", "runs", "outputs", "target"])
def test_a_record_missing_a_field_is_caught(copy, field):
    """Planted in a copy of the record: one field removed; the record is refused, named."""
    edit, _ = copy
    probs = edit(lambda r: r.pop(field))
    assert len(probs) == 1 and (f"no {field}" in probs[0] or "not the record" in probs[0]), probs


@pytest.mark.parametrize("path", ["/etc/passwd", "build/../cedar/char/dpa.py", "reports/study.md"])
def test_an_output_outside_build_is_caught(copy, path):
    """Planted in a copy of the record: an output path outside build/ (restore would write there); named."""
    edit, _ = copy
    probs = edit(lambda r: r["outputs"].__setitem__(path, {"x": 1}))
    assert len(probs) == 1 and "not under build/" in probs[0], probs


def test_an_empty_output_is_caught(copy):
    """Planted in a copy of the record: an output with no content; named."""
    edit, _ = copy
    probs = edit(lambda r: r["outputs"].__setitem__(next(iter(r["outputs"])), {}))
    assert len(probs) == 1 and "empty" in probs[0], probs


def test_a_missing_cut_or_foreign_record_is_caught(tmp_path):
    """No record, a record cut short, and another run's record under this name: each a problem."""
    assert "no record" in R.problems(TARGET, record_dir=tmp_path)[0]
    src = R.record_path(TARGET).read_text()
    (tmp_path / R.record_path(TARGET).name).write_text(src[: len(src) // 2])
    assert "unreadable" in R.problems(TARGET, record_dir=tmp_path)[0]
    other = R.record_path("build/char/dpa/cedar_tdpl_inv_ss_5f.json").read_text()
    (tmp_path / R.record_path(TARGET).name).write_text(other)
    assert "not the record" in R.problems(TARGET, record_dir=tmp_path)[0]


def test_a_fresh_output_off_by_a_thousandth_is_caught(copy):
    """Planted in a copy of a re-simulated run's record: one figure 0.1 % off; compare names the file.
    A changed duration alone is not a figure and passes."""
    edit, tmp = copy
    t = RESIM[-1]
    shutil.copy(R.record_path(t), tmp / R.record_path(t).name)
    assert R.compare(t, record_dir=tmp) == []
    p = tmp / R.record_path(t).name
    rec = json.loads(p.read_text())
    o = next(iter(rec["outputs"]))
    v = rec["outputs"][o]
    num = next(k for k, x in v.items() if isinstance(x, float) and x != 0 and k not in R.UNTIMED)
    v[num] *= 1.001
    p.write_text(json.dumps(rec))
    probs = R.compare(t, record_dir=tmp)
    assert len(probs) == 1 and o in probs[0] and "differs" in probs[0], probs
    v[num] /= 1.001
    v["seconds"] = 12345.0
    p.write_text(json.dumps(rec))
    assert R.compare(t, record_dir=tmp) == []


def test_restore_with_one_stale_record_writes_nothing(copy):
    """Planted: one stale record among intact ones; restore names it and writes no file (the restored
    outputs keep their content and time)."""
    edit, tmp = copy
    others = RESTORED[:3]
    for t in others:
        shutil.copy(R.record_path(t), tmp / R.record_path(t).name)
    edit(lambda r: r["runs"][0]["inputs"].__setitem__("char.mk", _flip(r["runs"][0]["inputs"]["char.mk"])))
    outs = [REPO / o for t in others + [TARGET] for o in R.load(t, tmp)["outputs"]]
    before = {p: (p.stat().st_mtime_ns, p.read_bytes()) for p in outs}
    probs = R.restore(others + [TARGET], record_dir=tmp)
    assert len(probs) == 1 and TARGET in probs[0] and "char.mk" in probs[0], probs
    assert {p: (p.stat().st_mtime_ns, p.read_bytes()) for p in outs} == before


def test_repository_paths_are_portable(tmp_path):
    """A path under the repository is recorded as $REPO/... and read back as this clone's path; other
    strings pass unchanged."""
    x = {"wave": str(REPO / "build" / "char" / "w.dat"), "n": [str(REPO) + "x/y", "/tmp/a", 1.5]}
    p = R._portable(x)
    assert p["wave"] == "$REPO/build/char/w.dat" and p["n"] == x["n"]
    assert R._local(p) == x


def test_the_command_line_refuses_bad_input(capsys):
    """No command after trace (exit 2); a target outside build/char to restore (exit 1, nothing written):
    an error naming it."""
    assert R.main(["trace", "build/char/x.json", "--"]) == 2
    assert "no command" in capsys.readouterr().err
    assert R.main(["restore", "views/lib/x.lib"]) == 1
    out = capsys.readouterr().out
    assert "not a target under build/char" in out and "nothing written" in out


# ---- the divide-by-N points simulated again (make charspot) ----

def _spot(target):
    res = json.loads((REPO / target.replace("/spot.json", ".json")).read_text())
    spot = json.loads((REPO / target).read_text())
    return res, spot


@pytest.mark.parametrize("target", SPOT)
def test_spot_repeats_the_search(target):
    """Each point of the search whose waveform is read (lowest frequency, 1 GHz, failmode's two failing
    points) simulated again: the same verdict, reason and energy; its waveform is where the search keeps it."""
    res, spot = _spot(target)
    assert S.problems(res, spot) == []
    assert len(spot["points"]) == len(S.spot_points(res["cell"], res)) >= 3
    d = (REPO / target).parent
    for p in spot["points"]:
        name = f"{'sweep' if p['check'] == 'full' else 'short'}_{int(round(p['f']))}.dat"
        assert (d / name).is_file(), name


@pytest.mark.parametrize("fault", ["energy", "verdict", "reason", "missing", "cell"])
def test_a_spot_that_differs_is_caught(fault):
    """Planted in a copy of a spot: a passing point's energy 0.1 % off, a verdict flipped, a failing
    point's reason changed, a point dropped, another cell's spot; each named."""
    res, spot = _spot(SPOT[-1])
    passing = next(p for p in spot["points"] if p["pass"])
    failing = next(p for p in spot["points"] if not p["pass"])
    if fault == "energy":
        passing["energy_fJ"] *= 1.001
    elif fault == "verdict":
        passing["pass"] = False
    elif fault == "reason":
        failing["reason"] += " (changed)"
    elif fault == "missing":
        spot["points"].remove(failing)
    else:
        spot["cell"] = "cedar_tspc_div2"
    probs = S.problems(res, spot)
    assert len(probs) == 1, probs


# ---- writing a record from a trace (make charrecord) ----

@pytest.fixture
def dirs(tmp_path, monkeypatch):
    monkeypatch.setattr(R, "TRACE_DIR", tmp_path / "trace")
    monkeypatch.setattr(R, "RECORD_DIR", tmp_path / "record")
    (tmp_path / "trace").mkdir()
    return tmp_path


def _trace(dirs, target, outputs, name=None):
    t = dirs / "trace" / f"{R.key(name or target)}.json"
    t.write_text(json.dumps({"target": target, "runs": [{"command": ["x"], "inputs": {}, "outputs": outputs}]}))


@pytest.mark.parametrize("fault", ["no trace", "another target's trace", "an output missing"])
def test_write_refuses_a_bad_trace_and_writes_nothing(dirs, fault):
    """No trace of the target, the trace of another target under its name, a traced output no longer
    there: write stops naming it, and no record is written."""
    target, out = TARGET, R.load(TARGET, RECORDS)["outputs"]
    if fault == "another target's trace":
        _trace(dirs, "build/char/dpa/cedar_tdpl_inv_ss_5f.json", list(out), name=target)
    elif fault == "an output missing":
        _trace(dirs, target, list(out) + ["build/char/dpa/no_such_output.json"])
    with pytest.raises(R.RecordError) as e:
        R.write(target)
    assert {"no trace": "no trace", "another target's trace": "not this target's",
            "an output missing": "no_such_output.json missing"}[fault] in str(e.value)
    assert not (dirs / "record").exists() or not list((dirs / "record").iterdir())


def test_write_adds_the_rules_and_makes_paths_portable(dirs):
    """A record written from a trace names char.mk with its digest among each run's inputs, and holds the
    outputs the trace names with the repository's path written as $REPO/."""
    out = list(R.load(TARGET, RECORDS)["outputs"])
    _trace(dirs, TARGET, out)
    rec = json.loads(R.write(TARGET).read_text())
    assert rec["runs"][0]["inputs"] == {R.RULES: R.digest(REPO / R.RULES)}
    assert sorted(rec["outputs"]) == sorted(out)
    assert not [s for s in json.dumps(rec["outputs"]).split('"') if s.startswith(str(REPO))]
