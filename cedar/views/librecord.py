"""Recorded Liberty runs: views/lib/record/<cell>_<corner>.json.

Why: the Liberty regeneration (cedar.views.liberty) and the independent benches (cedar.views.libxref,
xref_limits, xref_leak, xref_constraint) of the 24 files take about 620 CPU-minutes, more than CI's
60 minutes on two cores allow.  `make librecord` runs every one of them once under strace and keeps, per
file, what each run read and what it gave:

  inputs   sha256 of every file the run and its ngspice / KLayout children opened for reading, in the
           repository (modules, templates, docs/spec.md, reports/floor.json, the committed Liberty file,
           the extracted netlists, the layout: a GDS digest skips its two timestamps) or in the kit
           ($PDK_ROOT: models, OSDI, .spiceinit); files the run itself wrote are not inputs
  tools    ngspice -v, Python and KLayout versions
  outputs  the regenerated Liberty file's sha256 and the recipe's measured.json (liberty), or the
           bench's JSON (the others)

`check` recomputes every input digest in the present tree and compares the tools and the committed
Liberty file with the record: any difference, a missing or unreadable record, a missing run or field is a
problem, named.  CI re-simulates a fixed list of files (views.mk LIB_RESIM) and compares their fresh
outputs with the record too (`check --fresh`); the tests read the other files' measurements from the
record (measured(), bench()), and fail where its check fails.

    python -m cedar.views.librecord trace STEM RUN -- MODULE ARGS...   run `python -m MODULE ARGS` under
                                               strace; build/lib/record/STEM/RUN.json (inputs, command)
    python -m cedar.views.librecord write STEM --runs RUN...   views/lib/record/STEM.json from the traces
                                               and the runs' outputs
    python -m cedar.views.librecord check STEM... --runs RUN... [--fresh]   problems, exit 1 if any
"""
from __future__ import annotations

import datetime
import functools
import hashlib
import json
import os
import re
import shlex
import struct
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
RECORD_DIR = REPO / "views" / "lib" / "record"
TRACE_DIR = REPO / "build" / "lib" / "record"
REGEN = REPO / "build" / "lib" / "regen"
XREF = REPO / "build" / "lib" / "xref"
PDK_KEY = "$PDK_ROOT/"
# each run's output file (stem = <cell>_<corner>); liberty's measured.json sits in its work folder
OUTPUTS = {
    "liberty": "{regen}/{stem}/measured.json",
    "libxref": "{xref}/{stem}.json",
    "limits": "{xref}/{stem}_limits.json",
    "leak": "{xref}/{stem}_leak.json",
    "constraint": "{xref}/{stem}_constraint.json",
}
MODULES = {"liberty": "cedar.views.liberty", "libxref": "cedar.views.libxref", "limits": "cedar.views.xref_limits",
           "leak": "cedar.views.xref_leak", "constraint": "cedar.views.xref_constraint"}
SHA = re.compile(r"^[0-9a-f]{64}$")


class RecordError(Exception):
    """A record that cannot be used: missing, unreadable, or without a field a check needs."""


def rel(p: Path) -> str:
    """A path as the messages and commands name it: repository-relative where it can be."""
    p = Path(p)
    return p.relative_to(REPO).as_posix() if p.is_absolute() and p.is_relative_to(REPO) else str(p)


def split_stem(stem: str) -> tuple[str, str]:
    cell, _, corner = stem.rpartition("_")
    if not cell or not corner:
        raise RecordError(f"{stem!r} is not <cell>_<corner>")
    return cell, corner


def command(stem: str, run: str) -> list[str]:
    """The run's command line (python -m ...), as views.mk's libregen / libxref rules give it."""
    cell, corner = split_stem(stem)
    if run not in MODULES:
        raise RecordError(f"unknown run {run!r}: {', '.join(MODULES)}")
    if run == "liberty":
        return ["-m", MODULES[run], cell, "--corners", corner, "--out-dir", rel(REGEN)]
    return ["-m", MODULES[run], cell, corner, "--out", rel(output_path(stem, run))]


def output_path(stem: str, run: str) -> Path:
    return Path(OUTPUTS[run].format(regen=REGEN, xref=XREF, stem=stem))


# ---- digests ----

def gds_digest(path: Path) -> str:
    """sha256 of a GDS stream with the modification / access times of BGNLIB and BGNSTR zeroed: KLayout
    writes the time of writing there, the layout is the rest."""
    data = bytearray(path.read_bytes())
    i = 0
    while i + 4 <= len(data):
        n, rtype = struct.unpack(">HB", data[i:i + 3])
        if n < 4:
            break                       # padding after ENDLIB
        if rtype in (0x01, 0x05):       # BGNLIB, BGNSTR: 12 two-byte time fields
            data[i + 4:i + n] = bytes(n - 4)
        i += n
    return hashlib.sha256(bytes(data)).hexdigest()


def digest(path: Path) -> str:
    if path.suffix.lower() == ".gds":
        return gds_digest(path)
    return hashlib.sha256(path.read_bytes()).hexdigest()


def key_of(path: str) -> str | None:
    """The record's name of an opened file: repository-relative, or $PDK_ROOT/-relative; None for any
    other file (the system, Python's own library and packages, temporary files: the tools' versions
    stand for them)."""
    p = Path(os.path.normpath(path))
    m = re.match(r"(.*)/__pycache__/([^./]+)\.[^/]*\.pyc$", str(p))
    if m:                               # a cached module stands for its source
        p = Path(m.group(1)) / f"{m.group(2)}.py"
    pdk = os.environ.get("PDK_ROOT")
    for root, prefix in ((REPO, ""), (Path(pdk).resolve() if pdk else None, PDK_KEY)):
        if root is None:
            continue
        try:
            rel = p.resolve().relative_to(root)
        except ValueError:
            continue
        if prefix == "" and rel.parts and rel.parts[0] in (".git", ".venv", ".venv-pex"):
            return None
        return prefix + rel.as_posix()
    return None


def path_of(key: str) -> Path:
    if key.startswith(PDK_KEY):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise RecordError("PDK_ROOT is not set: the kit's files of the record cannot be read")
        return Path(pdk) / key[len(PDK_KEY):]
    return REPO / key


@functools.cache
def tools() -> dict:
    """Versions of the programs behind a run (ngspice's as the Liberty headers write it); asked once per
    process."""
    import klayout.db as kdb
    from cedar.views.libbench import _ngspice_version
    ng = _ngspice_version()
    if ng == "ngspice":
        raise RecordError("ngspice -v gave no version")
    return {"ngspice": ng, "python": sys.version.split()[0], "klayout": kdb.__version__}


# ---- tracing ----

OPEN = re.compile(r'^(\d+)\s+(?:open|openat|creat)\((?:(?:AT_FDCWD|\d+)(?:<[^>]*>)?,\s*)?"((?:[^"\\]|\\.)*)",?\s*([A-Z_|]*)')
RESULT = re.compile(r"=\s*(-?\d+)(?:<([^>]*)>)?")


def parse_trace(text: str) -> tuple[set[str], set[str]]:
    """strace -f -y output -> (paths opened read-only, paths opened for writing), both absolute (the
    opened descriptor's path, which strace -y gives for relative names too); failed opens and
    directories are left out."""
    reads, writes, pending = set(), set(), {}
    for line in text.splitlines():
        m = OPEN.match(line)
        if m:
            pid, name, flags = m.groups()
            if "<unfinished ...>" in line:
                pending[pid] = (name, flags)
                continue
            rest = line[m.end():]
        else:
            r = re.match(r"^(\d+)\s+<\.\.\. (?:open|openat|creat) resumed>(.*)$", line)
            if not r or r.group(1) not in pending:
                continue
            name, flags = pending.pop(r.group(1))
            rest = r.group(2)
        res = RESULT.search(rest)
        if not res or int(res.group(1)) < 0 or "O_DIRECTORY" in flags:
            continue
        path = res.group(2) or name
        (writes if re.search(r"O_WRONLY|O_RDWR|O_CREAT|O_TRUNC|O_TMPFILE", flags) or "creat(" in line[:40]
         else reads).add(path)
    return reads, writes


def traced_inputs(log: Path, start: float, tag: str) -> tuple[dict, set[str]]:
    """({key: sha256} of the files a traced run read, the normalised paths it wrote) from its strace log
    (the run started at `start`); refused where an input was rewritten during the run or no extracted
    netlist was read."""
    reads, writes = parse_trace(log.read_text())
    written = {os.path.normpath(p) for p in writes}
    inputs = {}
    for p in sorted(reads):
        if os.path.normpath(p) in written or not Path(p).is_file():
            continue
        k = key_of(p)
        if k is not None:
            # the digest is taken after the run: an input rewritten meanwhile is not the one it read
            if path_of(k).stat().st_mtime >= start:
                raise RecordError(f"{tag}: input {k} was rewritten during the run; nothing recorded")
            inputs[k] = digest(path_of(k))
    if not any(k.endswith(".pex.spice") for k in inputs):
        raise RecordError(f"{tag}: the trace shows no extracted netlist read; nothing recorded")
    return inputs, written


def trace(stem: str, run: str, argv: list[str]) -> dict:
    """Run `python ARGV` (the run's command) under strace; its inputs and tools, as the record keeps them."""
    out = TRACE_DIR / stem / f"{run}.json"
    log = out.with_suffix(".strace")
    out.parent.mkdir(parents=True, exist_ok=True)
    cmd = ["strace", "-f", "--seccomp-bpf", "-qq", "-y", "-e", "trace=open,openat,creat", "-o", str(log), sys.executable, *argv]
    print(f"[librecord] {stem} {run}: {shlex.join(argv)}", flush=True)
    start = time.time()
    rc = subprocess.run(cmd, cwd=REPO).returncode
    if rc != 0:
        raise RecordError(f"{stem} {run}: the run exited {rc}; nothing recorded")
    inputs, _ = traced_inputs(log, start, f"{stem} {run}")
    rec = {"command": argv, "inputs": inputs, "tools": tools()}
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    tmp.replace(out)
    print(f"[librecord] {stem} {run}: {len(inputs)} inputs", flush=True)
    return rec


# ---- the record ----

def git(*args) -> str:
    r = subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else ""


def committed_lib(stem: str) -> Path:
    return REPO / "views" / "lib" / f"{stem}.lib"


def write(stem: str, runs: list[str]) -> Path:
    """views/lib/record/STEM.json from build/lib/record/STEM/<run>.json and the runs' outputs; refused
    (nothing written) where a trace or output is missing or the regenerated Liberty file is not the
    committed one."""
    rec = {"stem": stem, "date": datetime.date.today().isoformat(), "commit": git("rev-parse", "HEAD"),
           "runs": {}}
    for run in runs:
        t = TRACE_DIR / stem / f"{run}.json"
        if not t.is_file():
            raise RecordError(f"{stem}: no trace of run {run} ({rel(t)}): make librecord")
        r = json.loads(t.read_text())
        if r.get("command") != command(stem, run):
            raise RecordError(f"{stem} {run}: traced command {r.get('command')} is not {command(stem, run)}")
        o = output_path(stem, run)
        if not o.is_file():
            raise RecordError(f"{stem} {run}: output {rel(o)} missing")
        r["output"] = json.loads(o.read_text())
        if run == "liberty":
            lib = REGEN / f"{stem}.lib"
            if not lib.is_file():
                raise RecordError(f"{stem}: regenerated {rel(lib)} missing")
            if lib.read_bytes() != committed_lib(stem).read_bytes():
                raise RecordError(f"{stem}: regenerated {rel(lib)} differs from the committed "
                                  f"views/lib/{stem}.lib: commit the regenerated file first (make liberty)")
            r["lib_sha256"] = digest(lib)
        rec["runs"][run] = r
    RECORD_DIR.mkdir(parents=True, exist_ok=True)
    out = RECORD_DIR / f"{stem}.json"
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    tmp.replace(out)
    return out


def load(stem: str, record_dir: Path | None = None) -> dict:
    p = Path(record_dir or RECORD_DIR) / f"{stem}.json"
    if not p.is_file():
        raise RecordError(f"no record {rel(p)}: make librecord")
    try:
        rec = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise RecordError(f"{p.name}: unreadable record ({e})") from None
    if not isinstance(rec, dict) or rec.get("stem") != stem or not isinstance(rec.get("runs"), dict):
        raise RecordError(f"{p.name}: not the record of {stem} (stem or runs field)")
    for k in ("date", "commit"):
        if not isinstance(rec.get(k), str) or not rec[k]:
            raise RecordError(f"{p.name}: no {k}")
    return rec


def input_problems(tag: str, inputs: dict, recorded_at: str) -> list[str]:
    """Each recorded input {key: sha256} that is not a digest, is missing or is not today's file."""
    probs = []
    for k, sha in sorted(inputs.items()):
        if not isinstance(sha, str) or not SHA.match(sha):
            probs.append(f"{tag}: input {k}: {sha!r} is not a sha256")
            continue
        try:
            p = path_of(k)
        except RecordError as e:
            probs.append(f"{tag}: {e}")
            continue
        if not p.is_file():
            probs.append(f"{tag}: input {k} missing")
        elif digest(p) != sha:
            probs.append(f"{tag}: input {k} changed since the record ({recorded_at})")
    return probs


def _run_problems(stem: str, run: str, r, present_tools: dict, recorded_at: str) -> list[str]:
    tag = f"{stem} {run}"
    if not isinstance(r, dict):
        return [f"{tag}: run missing from the record"]
    probs = []
    for k in ("command", "inputs", "tools", "output"):
        if k not in r:
            probs.append(f"{tag}: record has no {k}")
    if probs:
        return probs
    if r["command"] != command(stem, run):
        probs.append(f"{tag}: recorded command {r['command']} is not today's {command(stem, run)}")
    if r["tools"] != present_tools:
        probs.append(f"{tag}: recorded tools {r['tools']} are not today's {present_tools}")
    inputs = r["inputs"]
    if not isinstance(inputs, dict) or not any(k.endswith(".pex.spice") for k in inputs):
        probs.append(f"{tag}: record names no extracted netlist among its inputs")
        return probs
    probs += input_problems(tag, inputs, recorded_at)
    if run == "liberty":
        sha = r.get("lib_sha256")
        lib = committed_lib(stem)
        if not isinstance(sha, str) or not SHA.match(sha):
            probs.append(f"{tag}: record has no Liberty sha256")
        elif not lib.is_file():
            probs.append(f"{tag}: views/lib/{stem}.lib missing")
        elif digest(lib) != sha:
            probs.append(f"{tag}: views/lib/{stem}.lib is not the file the recorded run wrote")
    return probs


def check(stem: str, runs: list[str], fresh: bool = False, record_dir: Path | None = None) -> list[str]:
    """Every problem of STEM's record against the present tree: [] when each of `runs` is recorded,
    its inputs and tools are today's and the committed Liberty file is the one it wrote.  fresh: this
    run's own outputs (build/lib/regen, build/lib/xref) must equal the recorded ones too."""
    try:
        rec = load(stem, record_dir)
        present = tools()
    except RecordError as e:
        return [str(e)]
    recorded_at = f"recorded {rec['date']} at {rec['commit'][:7]}: make librecord"
    probs = [f"{stem}: run {r} in the record, not in the list {runs}" for r in rec["runs"] if r not in runs]
    for run in runs:
        probs += _run_problems(stem, run, rec["runs"].get(run), present, recorded_at)
    if fresh and not probs:
        for run in runs:
            o = output_path(stem, run)
            if not o.is_file():
                probs.append(f"{stem} {run}: this run's output {rel(o)} missing")
            elif json.loads(o.read_text()) != rec["runs"][run]["output"]:
                probs.append(f"{stem} {run}: this run's {o.name} differs from the recorded one")
        lib = REGEN / f"{stem}.lib"
        if "liberty" in runs and (not lib.is_file() or digest(lib) != rec["runs"]["liberty"]["lib_sha256"]):
            probs.append(f"{stem} liberty: this run's {rel(lib)} missing or not the recorded file")
    return probs


def recorded(stem: str, run: str, record_dir: Path | None = None) -> dict:
    """A run's recorded output (the tests' reading of it; its check is a test of its own)."""
    rec = load(stem, record_dir)
    r = rec["runs"].get(run)
    if not isinstance(r, dict) or not isinstance(r.get("output"), dict):
        raise RecordError(f"{stem}: record has no output of run {run}")
    return r["output"]


def measured(cell: str, corner: str) -> dict:
    """The Liberty recipe's measured.json of <cell>_<corner>, as recorded."""
    return recorded(f"{cell}_{corner}", "liberty")


def bench(stem: str, run: str = "libxref") -> dict:
    """An independent bench's JSON of <cell>_<corner>, as recorded."""
    return recorded(stem, run)


def main(argv=None) -> int:
    import argparse
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    t = sub.add_parser("trace")
    t.add_argument("stem")
    t.add_argument("run", choices=list(MODULES))
    w = sub.add_parser("write")
    w.add_argument("stem")
    w.add_argument("--runs", nargs="+", required=True, choices=list(MODULES))
    c = sub.add_parser("check")
    c.add_argument("stems", nargs="+")
    c.add_argument("--runs", nargs="+", required=True, choices=list(MODULES))
    c.add_argument("--fresh", action="store_true", help="this run's outputs must equal the recorded ones")
    a = ap.parse_args(argv)
    try:
        if a.what == "trace":
            trace(a.stem, a.run, command(a.stem, a.run))
        elif a.what == "write":
            print(f"[librecord] wrote {rel(write(a.stem, a.runs))}")
        else:
            probs = [p for s in a.stems for p in check(s, a.runs, a.fresh)]
            for p in probs:
                print(p)
            print(f"[librecord] {' '.join(a.stems)}: {len(probs)} problem(s)")
            return 1 if probs else 0
    except RecordError as e:
        print(f"librecord: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
