"""ngspice runs with the kit's models: a deck in a work folder beside a copy of the kit's .spiceinit,
PDK/PDK_ROOT set for it, one OpenMP thread (runs are parallel per make job).  Two ways to run:

    run(deck_text, workdir, tag)          batch (`ngspice -b`), PROGRESS lines forwarded to the log
    Session(deck_text, workdir, tag)      interactive (`ngspice -p`): one session, many analyses,
                                          the caller decides the next point from the last result

A failure raises SimError naming the tag (cell, corner) and the deck, never returns silently."""
import os
import shutil
import subprocess
import time
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
SPICEINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"
# ngspice's words for a run it stopped before its end (it can still exit 0): never a result
ABORTED = ("no convergence", "timestep too small", "simulation(s) aborted")


class SimError(RuntimeError):
    pass


def env():
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")


# ngspice-45 evaluates the OSDI device models on its own thread count (variable num_threads, 2 by
# default), whatever OMP_NUM_THREADS says: the second thread cost 28 % more CPU on a Liberty run here
# (172 -> 123 CPU-s, cedar_tspc_div2 tt) and changed no written figure.  Our runs are parallel per job.
SPICEINIT_EXTRA = "\n* CEDAR: one thread per ngspice (runs are parallel per make job / pytest worker)\nset num_threads=1\n"


def write_spiceinit(workdir):
    """The kit's .spiceinit (OSDI models, source paths) into workdir, with SPICEINIT_EXTRA appended."""
    if not SPICEINIT.is_file():
        raise SimError(f"kit .spiceinit not found: {SPICEINIT} (PDK_ROOT={PDK_ROOT})")
    Path(workdir, ".spiceinit").write_text(SPICEINIT.read_text() + SPICEINIT_EXTRA)


def prepare(deck_text, workdir, name="bench.cir", clean_glob=None):
    """Write the deck and the kit's .spiceinit into workdir; return the deck path."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    if clean_glob:
        for old in wd.glob(clean_glob):
            old.unlink()
    write_spiceinit(wd)
    deck = wd / name
    deck.write_text(deck_text)
    return deck


def run(deck_text, workdir, tag, name="bench.cir", log=print, timeout=7200, clean_glob=None):
    """Batch run; returns ngspice's output.  Lines 'PROGRESS ...' are logged with the tag."""
    deck = prepare(deck_text, workdir, name, clean_glob)
    if shutil.which("ngspice") is None:
        raise SimError(f"[{tag}] ngspice not on PATH")
    t0, out = time.time(), []
    p = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=env(),
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        for line in p.stdout:
            out.append(line)
            if line.startswith("PROGRESS"):
                log(f"[{tag}] {line.split(None, 1)[1].strip()} ({time.time() - t0:.0f} s)")
        rc = p.wait(timeout=timeout)
    finally:
        (deck.parent / "ngspice.log").write_text("".join(out))
    text = "".join(out)
    if rc != 0:
        raise SimError(f"[{tag}] ngspice failed (rc={rc}) on {deck}, see {deck.parent / 'ngspice.log'}")
    said = [m for m in ABORTED if m in text.lower()]
    if said:
        raise SimError(f"[{tag}] ngspice stopped the run ({said[0]}) on {deck}, see {deck.parent / 'ngspice.log'}")
    return text


class Session:
    """One interactive ngspice session on a deck (ngspice -p); `do(commands)` sends control commands
    and waits until they are done.  Used for searches that pick the next point from the last."""

    _MARK = "CEDAR_DONE"

    def __init__(self, deck_text, workdir, tag, name="bench.cir"):
        if shutil.which("ngspice") is None:
            raise SimError(f"[{tag}] ngspice not on PATH")
        self.deck = prepare(deck_text, workdir, name)
        self.tag, self.n = tag, 0
        self.logf = open(self.deck.parent / "ngspice.log", "w")
        self.p = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.deck.parent, env=env(),
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, bufsize=1)

    def do(self, commands):
        """Send control-language commands; return what ngspice printed for them."""
        self.n += 1
        mark = f"{self._MARK}_{self.n}"
        self.p.stdin.write("\n".join(commands) + f"\necho {mark}\n")
        self.p.stdin.flush()
        out = []
        for line in self.p.stdout:
            self.logf.write(line)
            if line.strip() == mark:
                break
            out.append(line)
        else:
            self.close()
            raise SimError(f"[{self.tag}] ngspice ended during {commands!r} on {self.deck}, "
                           f"see {self.deck.parent / 'ngspice.log'}")
        self.logf.flush()
        text = "".join(out)
        low = text.lower()
        said = [m for m in ABORTED if m in low]
        if said:
            raise SimError(f"[{self.tag}] ngspice stopped the run ({said[0]}) during {commands!r} on {self.deck}, "
                           f"see {self.deck.parent / 'ngspice.log'}")
        return text

    def close(self):
        if self.p.poll() is None:
            try:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.p.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.p.kill()
        self.logf.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
