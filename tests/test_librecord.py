"""The recorded Liberty runs (views/lib/record, cedar.views.librecord, `make librecord`).

The tests of the Liberty files read each file's measurements from its record; this file shows that the
records may be read: every record's runs are views.mk's, every input it names (modules, templates,
docs/spec.md, the extracted netlists, the layout, the kit's models) has today's digest, its tools are
today's and the committed Liberty file is the one its regeneration wrote.  The files of views.mk's fixed
list LIB_RESIM are re-simulated in this run (`make libresim`) and their outputs must equal the records.
Each way a record can be wrong is planted in a copy (one item at a time) and must be named; a record
that is missing or unreadable is a problem, never a pass."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

import makevars  # noqa: E402 (tests/)
from cedar.views import librecord as R

REPO = Path(__file__).resolve().parents[1]
STEMS = makevars.words("LIB_STEMS")
RESIM = makevars.words("LIB_RESIM")


def runs_of(stem):
    return makevars.expand(f"$(call lib_runs,{stem})").split()


def test_lists_are_made():
    assert len(STEMS) == 24 and len(set(STEMS)) == 24, STEMS
    assert RESIM and set(RESIM) <= set(STEMS), RESIM


def test_every_record_is_a_file_of_the_list():
    on_disk = sorted(p.stem for p in R.RECORD_DIR.glob("*.json"))
    assert on_disk == sorted(STEMS)


@pytest.mark.parametrize("stem", STEMS)
def test_record_is_todays(stem):
    """Its inputs, tools, runs and Liberty file are today's: its measurements are this tree's."""
    assert R.check(stem, runs_of(stem)) == []


@pytest.mark.parametrize("stem", RESIM)
def test_resimulated_outputs_equal_record(stem):
    """Re-simulated in this run (make libresim): the Liberty file, measured.json and every bench's JSON
    are the recorded ones."""
    assert R.check(stem, runs_of(stem), fresh=True) == []


@pytest.mark.parametrize("stem", STEMS)
def test_trace_names_what_the_run_is_known_to_read(stem):
    """The traced inputs hold what each run is known to read: its own module, the cell's extracted
    netlist (and the generator's for a dual-rail cell), the kit's MOS model, and for the regeneration the
    cell's layout (its area) and docs/spec.md."""
    cell, _ = R.split_stem(stem)
    rec = R.load(stem)
    for run, r in rec["runs"].items():
        keys = set(r["inputs"])
        want = {R.MODULES[run].replace(".", "/") + ".py", f"build/{cell}/pex/{cell}.pex.spice",
                R.PDK_KEY + "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"}
        if cell.startswith(("cedar_tdpl", "cedar_crtdpl")):
            want.add("build/cedar_clkgen3/pex/cedar_clkgen3.pex.spice")
        if run == "liberty":
            want |= {f"build/{cell}/{cell}.gds", "docs/spec.md"}
        assert want <= keys, (run, sorted(want - keys))
        assert not [k for k in keys if k.startswith("build/lib/")], (run, "a file of the runs' own folders")


# ---- planted faults: each on a copy of one record, one item at a time ----

STEM = "cedar_tspc_div2_tt"


@pytest.fixture
def copy(tmp_path):
    shutil.copy(R.RECORD_DIR / f"{STEM}.json", tmp_path / f"{STEM}.json")
    runs = runs_of(STEM)
    assert R.check(STEM, runs, record_dir=tmp_path) == []   # the intact copy passes

    def edit(fn):
        p = tmp_path / f"{STEM}.json"
        rec = json.loads(p.read_text())
        fn(rec)
        p.write_text(json.dumps(rec))
        return R.check(STEM, runs, record_dir=tmp_path)
    return edit, tmp_path, runs


def _flip(sha):
    return ("0" if sha[0] != "0" else "1") + sha[1:]


@pytest.mark.parametrize("key", ["cedar/views/liberty.py", "build/cedar_tspc_div2/pex/cedar_tspc_div2.pex.spice",
                                 "build/cedar_tspc_div2/cedar_tspc_div2.gds", "docs/spec.md",
                                 R.PDK_KEY + "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"])
def test_one_changed_input_is_caught(copy, key):
    """Planted in a copy of the record: one input's digest of the regeneration changed (a module, the
    extracted netlist, the layout, the spec, a kit model); named alone."""
    edit, _, _ = copy
    probs = edit(lambda rec: rec["runs"]["liberty"]["inputs"].__setitem__(key, _flip(rec["runs"]["liberty"]["inputs"][key])))
    assert len(probs) == 1 and key in probs[0] and "changed" in probs[0], probs


def test_a_template_changed_is_caught(copy):
    """Planted in a copy of the record: the digest of a tests/cases bench template changed; named alone."""
    edit, _, _ = copy
    keys = [k for k in R.load(STEM)["runs"]["liberty"]["inputs"] if k.startswith("tests/cases/lib_")]
    assert keys, "no tests/cases template among the regeneration's inputs"
    key = keys[0]
    probs = edit(lambda r: r["runs"]["liberty"]["inputs"].__setitem__(key, _flip(r["runs"]["liberty"]["inputs"][key])))
    assert len(probs) == 1 and key in probs[0], probs


def test_a_bench_input_changed_is_caught(copy):
    """Planted in a copy of the record: the committed Liberty file a bench read is not today's; named alone."""
    edit, _, _ = copy
    key = "views/lib/cedar_tspc_div2_tt.lib"
    probs = edit(lambda r: r["runs"]["libxref"]["inputs"].__setitem__(key, _flip(r["runs"]["libxref"]["inputs"][key])))
    assert len(probs) == 1 and "libxref" in probs[0] and key in probs[0], probs


def test_missing_input_is_caught(copy):
    """Planted in a copy of the record: an input that no longer exists; named as missing."""
    edit, _, _ = copy

    def move(rec):
        i = rec["runs"]["leak"]["inputs"]
        i["cedar/views/no_such_module.py"] = i.pop("cedar/views/xref_leak.py")
    probs = edit(move)
    assert len(probs) == 1 and "no_such_module.py missing" in probs[0], probs


@pytest.mark.parametrize("bad", ["", "abc", "g" * 64, None])
def test_a_digest_that_is_not_one_is_caught(copy, bad):
    """Planted in a copy of the record: an input's digest empty, short, not hex or null; named."""
    edit, _, _ = copy
    probs = edit(lambda r: r["runs"]["liberty"]["inputs"].__setitem__("docs/spec.md", bad))
    assert len(probs) == 1 and "not a sha256" in probs[0], probs


def test_no_extracted_netlist_is_caught(copy):
    """Planted in a copy of the record: a run whose inputs hold no extracted netlist; named."""
    edit, _, _ = copy

    def drop(rec):
        i = rec["runs"]["limits"]["inputs"]
        for k in [k for k in i if k.endswith(".pex.spice")]:
            del i[k]
    probs = edit(drop)
    assert len(probs) == 1 and "no extracted netlist" in probs[0], probs


@pytest.mark.parametrize("tool", ["ngspice", "python", "klayout"])
def test_another_tool_version_is_caught(copy, tool):
    """Planted in a copy of the record: another ngspice, Python or KLayout version; named."""
    edit, _, _ = copy
    probs = edit(lambda r: r["runs"]["libxref"]["tools"].__setitem__(tool, "0.0"))
    assert len(probs) == 1 and "tools" in probs[0] and "libxref" in probs[0], probs


def test_a_liberty_file_other_than_the_recorded_one_is_caught(copy):
    """Planted in a copy of the record: the regenerated file's sha256 is not the committed file's; named."""
    edit, _, _ = copy
    probs = edit(lambda r: r["runs"]["liberty"].__setitem__("lib_sha256", _flip(r["runs"]["liberty"]["lib_sha256"])))
    assert len(probs) == 1 and "not the file the recorded run wrote" in probs[0], probs


def test_a_missing_and_an_extra_run_are_caught(copy):
    """Planted in a copy of the record: a run missing, and a run views.mk does not list; each named."""
    edit, tmp, runs = copy
    probs = edit(lambda r: r["runs"].pop("leak"))
    assert len(probs) == 1 and "leak: run missing" in probs[0], probs
    shutil.copy(R.RECORD_DIR / f"{STEM}.json", tmp / f"{STEM}.json")
    probs = R.check(STEM, [r for r in runs if r != "limits"], record_dir=tmp)
    assert len(probs) == 1 and "run limits in the record, not in the list" in probs[0], probs


def test_another_command_is_caught(copy):
    """Planted in a copy of the record: a run's command other than today's; named."""
    edit, _, _ = copy
    probs = edit(lambda r: r["runs"]["libxref"].__setitem__("command", r["runs"]["libxref"]["command"] + ["--x"]))
    assert len(probs) == 1 and "command" in probs[0], probs


@pytest.mark.parametrize("field", ["inputs", "tools", "output", "command"])
def test_a_run_without_a_field_is_caught(copy, field):
    """Planted in a copy of the record: a run without its inputs, tools, output or command; named."""
    edit, _, _ = copy
    probs = edit(lambda r: r["runs"]["leak"].pop(field))
    assert len(probs) == 1 and f"no {field}" in probs[0], probs


def test_missing_or_garbled_record_is_caught(tmp_path):
    """Planted: the record missing, cut, empty, not an object, of another stem or without its date; a
    problem, never a pass."""
    runs = runs_of(STEM)
    assert [p for p in R.check(STEM, runs, record_dir=tmp_path) if "no record" in p]
    text = (R.RECORD_DIR / f"{STEM}.json").read_text()
    for bad in (text[: len(text) // 2], "", "[]", text.replace(f'"stem": "{STEM}"', '"stem": "cedar_x_tt"'),
                text.replace('"date"', '"dat"')):
        (tmp_path / f"{STEM}.json").write_text(bad)
        probs = R.check(STEM, runs, record_dir=tmp_path)
        assert len(probs) == 1 and STEM in probs[0], probs
        with pytest.raises(R.RecordError):
            R.recorded(STEM, "liberty", record_dir=tmp_path)


def test_fresh_output_other_than_the_record_is_caught(tmp_path):
    """Planted in a copy of the record: one figure of a re-simulated bench output moved by 0.1 %; named
    (the same record intact passes, test_resimulated_outputs_equal_record)."""
    stem = RESIM[0]
    runs = runs_of(stem)
    rec = json.loads((R.RECORD_DIR / f"{stem}.json").read_text())
    assert R.check(stem, runs, fresh=True, record_dir=R.RECORD_DIR) == []
    out = rec["runs"]["leak"]["output"]

    def nudge(o):           # the first number found, times 1.001
        for k, v in (o.items() if isinstance(o, dict) else enumerate(o)):
            if isinstance(v, float):
                o[k] = v * 1.001
                return True
            if isinstance(v, (dict, list)) and nudge(v):
                return True
        return False
    assert nudge(out)
    (tmp_path / f"{stem}.json").write_text(json.dumps(rec))
    probs = R.check(stem, runs, fresh=True, record_dir=tmp_path)
    assert len(probs) == 1 and "leak" in probs[0] and "differs from the recorded one" in probs[0], probs


# ---- the parts: digests, trace reading, names ----

def test_digest_sees_one_byte(tmp_path):
    a, b = tmp_path / "a.cir", tmp_path / "b.cir"
    a.write_text("R1 a b 1k\n")
    b.write_text("R1 a b 2k\n")
    assert R.digest(a) != R.digest(b)


def _gds(path, dx=0):
    import klayout.db as kdb
    ly = kdb.Layout()
    c = ly.create_cell("top")
    c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000 + dx, 500))
    ly.write(str(path))


def test_gds_digest_skips_the_times_and_sees_one_dbu(tmp_path):
    a, b, c = tmp_path / "a.gds", tmp_path / "b.gds", tmp_path / "c.gds"
    _gds(a)
    data = bytearray(a.read_bytes())
    i = int.from_bytes(data[0:2], "big")            # HEADER, then BGNLIB with its 12 time fields
    assert data[i + 2] == 0x01
    data[i + 4:i + 28] = bytes(range(1, 25))
    b.write_bytes(bytes(data))
    assert R.digest(a) == R.digest(b) and a.read_bytes() != b.read_bytes()
    _gds(c, dx=1)
    assert R.digest(a) != R.digest(c)


def test_parse_trace():
    text = "\n".join([
        '11 openat(AT_FDCWD</w>, "/w/cedar/spec.py", O_RDONLY|O_CLOEXEC) = 3</w/cedar/spec.py>',
        '11 openat(AT_FDCWD</w>, "/w/out.json", O_WRONLY|O_CREAT|O_TRUNC|O_CLOEXEC, 0666) = 4</w/out.json>',
        '11 openat(AT_FDCWD</w>, "/w/none.py", O_RDONLY) = -1 ENOENT (No such file or directory)',
        '11 openat(AT_FDCWD</w>, "/w/cedar", O_RDONLY|O_NONBLOCK|O_CLOEXEC|O_DIRECTORY) = 5</w/cedar>',
        '12 openat(AT_FDCWD</w/run>, "bench.cir", O_RDONLY <unfinished ...>',
        '11 openat(AT_FDCWD</w>, "/w/x.pex.spice", O_RDONLY) = 6</w/x.pex.spice>',
        '12 <... openat resumed>) = 7</w/run/bench.cir>',
        '13 open("/w/old", O_RDWR) = 3</w/old>',
    ])
    reads, writes = R.parse_trace(text)
    assert reads == {"/w/cedar/spec.py", "/w/x.pex.spice", "/w/run/bench.cir"}
    assert writes == {"/w/out.json", "/w/old"}


def test_key_of(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert R.key_of(str(REPO / "cedar" / "views" / "__pycache__" / "libxref.cpython-311.pyc")) == "cedar/views/libxref.py"
    assert R.key_of(str(REPO / "docs" / "spec.md")) == "docs/spec.md"
    assert R.key_of(str(REPO / ".venv" / "lib" / "x.py")) is None
    assert R.key_of("/usr/lib/python3.11/json/__init__.py") is None
    assert R.key_of(str(tmp_path / "ihp-sg13g2" / "m.lib")) == R.PDK_KEY + "ihp-sg13g2/m.lib"


def test_command_and_stem_refuse_bad_names():
    with pytest.raises(R.RecordError):
        R.split_stem("nokit")
    with pytest.raises(R.RecordError):
        R.command(STEM, "nobench")


def test_cli_check_fails_on_a_missing_record(capsys):
    assert R.main(["check", "nokit_tt", "--runs", "liberty"]) == 1
    assert "no record" in capsys.readouterr().out


def test_write_refuses_and_writes_nothing(monkeypatch, tmp_path):
    """A record is written only from a whole set of traces whose regeneration is the committed file."""
    for name, sub in (("TRACE_DIR", "trace"), ("REGEN", "regen"), ("XREF", "xref"), ("RECORD_DIR", "record")):
        monkeypatch.setattr(R, name, tmp_path / sub)
    with pytest.raises(R.RecordError, match="no trace"):
        R.write(STEM, ["liberty"])
    t = tmp_path / "trace" / STEM
    t.mkdir(parents=True)
    (t / "liberty.json").write_text(json.dumps({"command": R.command(STEM, "liberty"), "inputs": {}, "tools": {}}))
    with pytest.raises(R.RecordError, match="output"):
        R.write(STEM, ["liberty"])
    out = R.output_path(STEM, "liberty")
    out.parent.mkdir(parents=True)
    out.write_text("{}")
    lib = tmp_path / "regen" / f"{STEM}.lib"
    lib.write_text((REPO / "views" / "lib" / f"{STEM}.lib").read_text() + " ")
    with pytest.raises(R.RecordError, match="differs from the committed"):
        R.write(STEM, ["liberty"])
    assert not (tmp_path / "record").exists()
