"""Recorded characterisation runs: reports/record/<run>.json.

Why: the characterisation behind the reports (char.mk) takes about 77 CPU-minutes, which with the tests
and the block is more than CI's 60 minutes on two cores.  `make charrecord` runs every run of char.mk's
list CHAR_RECORDED once, each command under strace (char.mk's CHAR_TRACE prefix), and keeps per run (a
make target):

  inputs   sha256 of every file its commands and their ngspice / KLayout children opened for reading, in
           the repository or in the kit (cedar.views.librecord's rules: the GDS without its timestamps,
           files the run wrote left out), and char.mk itself, which holds the commands
  tools    ngspice, Python, KLayout and numpy versions
  outputs  every JSON file the run wrote under build/ (a path under the repository written as $REPO/)

`restore` checks every record of the list against the present tree (inputs, tools) and writes the
recorded outputs (and the target) only when all of them hold: a stale, missing or unreadable record
stops it with the problems named and nothing written.  CI restores the runs, re-simulates the fixed list
CHAR_RESIM (whose waveforms the tests read) and compares those fresh outputs with their records
(`compare`, tests/test_charrecord.py).

    python -m cedar.char.charrecord trace TARGET -- CMD...   run CMD under strace (appends to TARGET's trace)
    python -m cedar.char.charrecord write TARGET...          reports/record/ from the traces and outputs
    python -m cedar.char.charrecord restore TARGET...        check, then write the recorded outputs
    python -m cedar.char.charrecord compare TARGET...        this run's outputs equal the records
"""
from __future__ import annotations

import datetime
import functools
import json
import os
import shlex
import subprocess
import sys
import time
from pathlib import Path

from cedar.views.librecord import RecordError, digest, input_problems, key_of, path_of, rel, traced_inputs
from cedar.views import librecord

REPO = Path(__file__).resolve().parents[2]
RECORD_DIR = REPO / "reports" / "record"
TRACE_DIR = REPO / "build" / "charrecord"
BUILD = REPO / "build"
REPO_KEY = "$REPO/"
# the file holding the recorded commands (make's rules): an input of every record
RULES = "char.mk"
# output fields that are not figures: the run's own duration
UNTIMED = ("seconds",)


def key(target: str) -> str:
    """The record's file name of a make target (build/char/dpa/x.json -> dpa__x)."""
    t = Path(target)
    try:
        t = t.relative_to("build/char")
    except ValueError:
        raise RecordError(f"{target!r} is not a target under build/char") from None
    return t.with_suffix("").as_posix().replace("/", "__")


def record_path(target: str, record_dir: Path | None = None) -> Path:
    return Path(record_dir or RECORD_DIR) / f"{key(target)}.json"


@functools.cache
def tools() -> dict:
    import numpy
    return {**librecord.tools(), "numpy": numpy.__version__}


def _strings(x, fn):
    """A JSON value with fn applied to each of its strings."""
    if isinstance(x, str):
        return fn(x)
    if isinstance(x, list):
        return [_strings(v, fn) for v in x]
    if isinstance(x, dict):
        return {k: _strings(v, fn) for k, v in x.items()}
    return x


def _portable(x):
    """A JSON value with the repository's absolute path written as $REPO/ (records are read in other
    clones)."""
    root = str(REPO) + "/"
    return _strings(x, lambda s: REPO_KEY + s[len(root):] if s.startswith(root) else s)


def _local(x):
    """The inverse of _portable in this clone."""
    return _strings(x, lambda s: str(REPO / s[len(REPO_KEY):]) if s.startswith(REPO_KEY) else s)


def figures(x):
    """A JSON value without the run's durations (UNTIMED keys), for comparing two runs."""
    if isinstance(x, list):
        return [figures(v) for v in x]
    if isinstance(x, dict):
        return {k: figures(v) for k, v in x.items() if k not in UNTIMED}
    return x


# ---- tracing (make charrecord) ----

def trace(target: str, argv: list[str]) -> dict:
    """Run ARGV under strace; append its command, inputs and JSON outputs to TARGET's trace."""
    out = TRACE_DIR / f"{key(target)}.json"
    log = TRACE_DIR / f"{key(target)}.{os.getpid()}.strace"
    out.parent.mkdir(parents=True, exist_ok=True)
    cmd = ["strace", "-f", "--seccomp-bpf", "-qq", "-y", "-e", "trace=open,openat,creat", "-o", str(log), *argv]
    print(f"[charrecord] {target}: {shlex.join(argv)}", flush=True)
    start = time.time()
    rc = subprocess.run(cmd, cwd=REPO).returncode
    if rc != 0:
        raise RecordError(f"{target}: the run exited {rc}; nothing recorded")
    inputs, written = traced_inputs(log, start, target)
    outputs = sorted({key_of(p) for p in written if p.endswith(".json") and Path(p).is_file()} - {None})
    outputs = [o for o in outputs if o.startswith("build/") and not o.startswith(rel(TRACE_DIR) + "/")]
    if not outputs:
        raise RecordError(f"{target}: the run wrote no JSON under build/; nothing recorded")
    runs = json.loads(out.read_text())["runs"] if out.is_file() else []
    runs.append({"command": argv, "inputs": inputs, "outputs": outputs})
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps({"target": target, "runs": runs}, indent=1, sort_keys=True) + "\n")
    tmp.replace(out)
    log.unlink()
    print(f"[charrecord] {target}: {len(inputs)} inputs, outputs {' '.join(outputs)}", flush=True)
    return runs[-1]


def write(target: str) -> Path:
    """reports/record/<key>.json from TARGET's trace and the outputs its runs wrote; refused (nothing
    written) where the trace or an output is missing."""
    t = TRACE_DIR / f"{key(target)}.json"
    if not t.is_file():
        raise RecordError(f"{target}: no trace ({rel(t)}): make charrecord")
    tr = json.loads(t.read_text())
    if tr.get("target") != target or not tr.get("runs"):
        raise RecordError(f"{target}: trace {rel(t)} is not this target's")
    rules = REPO / RULES
    rec = {"target": target, "date": datetime.date.today().isoformat(), "commit": librecord.git("rev-parse", "HEAD"),
           "tools": tools(), "runs": [], "outputs": {}}
    for r in tr["runs"]:
        rec["runs"].append({"command": r["command"], "inputs": {**r["inputs"], RULES: digest(rules)}})
        for o in r["outputs"]:
            p = REPO / o
            if not p.is_file():
                raise RecordError(f"{target}: output {o} missing")
            rec["outputs"][o] = _portable(json.loads(p.read_text()))
    out = record_path(target)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    tmp.replace(out)
    return out


# ---- reading ----

def load(target: str, record_dir: Path | None = None) -> dict:
    p = record_path(target, record_dir)
    if not p.is_file():
        raise RecordError(f"no record {rel(p)} of {target}: make charrecord")
    try:
        rec = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise RecordError(f"{p.name}: unreadable record ({e})") from None
    if not isinstance(rec, dict) or rec.get("target") != target:
        raise RecordError(f"{p.name}: not the record of {target} (target field)")
    for k, kind in (("date", str), ("commit", str), ("tools", dict), ("runs", list), ("outputs", dict)):
        if not isinstance(rec.get(k), kind) or not rec[k]:
            raise RecordError(f"{p.name}: no {k}")
    return rec


def problems(target: str, record_dir: Path | None = None) -> list[str]:
    """Every problem of TARGET's record against the present tree: [] when its tools and every input of
    every run are today's and it holds outputs."""
    try:
        rec = load(target, record_dir)
        present = tools()
    except RecordError as e:
        return [str(e)]
    at = f"recorded {rec['date']} at {rec['commit'][:7]}: make charrecord"
    probs = []
    if rec["tools"] != present:
        probs.append(f"{target}: recorded tools {rec['tools']} are not today's {present}")
    for i, r in enumerate(rec["runs"]):
        tag = f"{target} run {i + 1}"
        if not isinstance(r, dict) or not isinstance(r.get("command"), list) or not isinstance(r.get("inputs"), dict):
            probs.append(f"{tag}: no command or inputs")
            continue
        ins = r["inputs"]
        if not any(k.endswith(".pex.spice") for k in ins) or RULES not in ins:
            probs.append(f"{tag}: record names no extracted netlist or no {RULES} among its inputs")
        probs += input_problems(tag, ins, at)
    for o, v in rec["outputs"].items():
        if not o.startswith("build/") or ".." in Path(o).parts:
            probs.append(f"{target}: output path {o!r} is not under build/")
        elif not isinstance(v, (dict, list)) or not v:
            probs.append(f"{target}: output {o} is empty")
    return probs


def restore(targets: list[str], record_dir: Path | None = None) -> list[str]:
    """Check every record of TARGETS; when none has a problem, write their outputs (a file already
    holding the same content is left as it is) and each target file (a make stamp); else write nothing
    and return the problems."""
    probs = [p for t in targets for p in problems(t, record_dir)]
    if probs:
        return probs
    for t in targets:
        rec = load(t, record_dir)
        wrote = False
        for o, v in rec["outputs"].items():
            p, want = REPO / o, _local(v)
            try:
                same = json.loads(p.read_text()) == want
            except (OSError, ValueError):
                same = False
            if not same:
                p.parent.mkdir(parents=True, exist_ok=True)
                p.write_text(json.dumps(want, indent=1) + "\n")
                wrote = True
        # the target (a stamp, or an output) newer than what the run read, so that make takes the run as
        # done; left as it is when nothing changed (a second restore makes nothing downstream run again)
        tp = REPO / t
        newest = max(path_of(k).stat().st_mtime for r in rec["runs"] for k in r["inputs"])
        if wrote or not tp.exists() or tp.stat().st_mtime <= newest:
            tp.parent.mkdir(parents=True, exist_ok=True)
            tp.touch()
    return []


def compare(target: str, record_dir: Path | None = None) -> list[str]:
    """This run's own outputs of TARGET (re-simulated) against its record: every recorded output
    present with the recorded figures (durations aside), and the record today's."""
    probs = problems(target, record_dir)
    if probs:
        return probs
    rec = load(target, record_dir)
    for o, v in sorted(rec["outputs"].items()):
        p = REPO / o
        if not p.is_file():
            probs.append(f"{target}: this run's output {o} missing")
            continue
        try:
            fresh = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            probs.append(f"{target}: this run's {o} unreadable ({e})")
            continue
        if figures(_portable(fresh)) != figures(v):
            probs.append(f"{target}: this run's {o} differs from the recorded one")
    return probs


def main(argv=None) -> int:
    import argparse
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    t = sub.add_parser("trace")
    t.add_argument("target")
    t.add_argument("cmd", nargs=argparse.REMAINDER)
    for name in ("write", "restore", "compare"):
        s = sub.add_parser(name)
        s.add_argument("targets", nargs="+")
    a = ap.parse_args(argv)
    try:
        if a.what == "trace":
            cmd = a.cmd[1:] if a.cmd[:1] == ["--"] else a.cmd
            if not cmd:
                raise RecordError("trace: no command after --")
            trace(a.target, cmd)
        elif a.what == "write":
            for t in a.targets:
                print(f"[charrecord] wrote {rel(write(t))}")
        else:
            if a.what == "restore":
                probs = restore(a.targets)
            else:
                probs = [p for t in a.targets for p in compare(t)]
            for p in probs:
                print(p)
            print(f"[charrecord] {a.what} of {len(a.targets)} run(s): {len(probs)} problem(s)"
                  + (", nothing written" if a.what == "restore" and probs else ""))
            return 1 if probs else 0
    except RecordError as e:
        print(f"charrecord: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
